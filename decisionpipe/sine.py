import sys

import numpy as np

from . import bench, characterise, convert, measure

SAMPLES = 128
NEAR = 0.5
AMPLITUDE = 0.31


def sources(bin_, delay, samples=SAMPLES):
    """A coherent sine on 50 ohm sources, phased so that the first counted edge takes the record at `delay`."""
    frequency = bin_ / (samples * bench.PERIOD)
    phase = 360 * frequency * (delay - bench.sample_time(0))
    positive = f"sin({{vcm_in}} {AMPLITUDE / 2} {frequency:.9e} 0 0 {phase % 360:.6f})"
    negative = f"sin({{vcm_in}} {-AMPLITUDE / 2} {frequency:.9e} 0 0 {phase % 360:.6f})"
    return bench.input_sources(positive, negative)


def main():
    # With --logic align runs as logic, for configurations that judge the SNDR alone; power needs its transistors.
    if sys.argv[1:] not in ([], ["--logic"]):
        raise SystemExit(f"unknown arguments {' '.join(sys.argv[1:])}; the only one is --logic")
    logic = sys.argv[1:] == ["--logic"]
    context = bench.Context.from_environment()
    plan, _, _ = characterise.characterise(context)
    trims = plan.trims
    bin_ = measure.coherent_bin(SAMPLES, 1 / bench.PERIOD, NEAR / bench.PERIOD)
    codes, power = convert.run(context, "sine", lambda delay: sources(bin_, delay), SAMPLES, trims, logic=logic,
                               length=convert.RECORD_SEGMENT)
    np.savetxt(context.folder / "sine_codes.txt", codes, fmt="%d")
    result = measure.spectrum(codes, signal_bin=bin_)
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    if not logic:
        print(f"power_mw = {power * 1e3:.4f}")
    for k, item in enumerate(plan.checks, 1):
        print(f"checked_gain_{k} = {item.gain:.5f}")


if __name__ == "__main__":
    main()
