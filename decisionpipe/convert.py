import numpy as np

from . import bench, ngspice, trim
from .bench import PERIOD, BenchError

LATENCY = 3
# The output register takes a sample on the rising edge of PA three cycles after sampling; read it 1.8 ns later.
READ_DELAY = LATENCY * PERIOD + 1.8e-9
SEGMENT = 32


def output_time(n):
    return trim.sample_time(n) + READ_DELAY


def segment(context, name, sources, samples, trims):
    """One transient of the whole converter: output codes of `samples` conversions and the average power they took.

    `sources(delay)` gives the input sources for a record whose first sample lies `delay` seconds into the input
    waveform, so that segments of one record can run side by side.
    """
    stop = output_time(samples - 1) + 0.5e-9
    start, end = trim.sample_time(0), trim.sample_time(samples)
    vectors = [f"v(d{bit})" for bit in range(6)]
    body = bench.supplies() + sources + bench.converter(trims.levels()) + f"""
{bench.LONG_RUN}
.tran 50p {stop:.4e}
.control
save {' '.join(vectors)} i(vdd) i(vrefp) i(vrefn)
run
meas tran supply_current avg i(vdd) from={start:.4e} to={end:.4e}
meas tran refp_current avg i(vrefp) from={start:.4e} to={end:.4e}
meas tran refn_current avg i(vrefn) from={start:.4e} to={end:.4e}
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    log = ngspice.run(context.deck(f"{name}: whole converter", body, ("pipeline", "adc_top")), context.folder / name, name)
    found = ngspice.require(log, ["supply_current", "refp_current", "refn_current"])
    time, data = ngspice.table(context.folder / name / f"{name}.txt", 6)
    codes = np.zeros(samples, dtype=int)
    for n in range(samples):
        for bit in range(6):
            level = np.interp(output_time(n), time, data[:, bit])
            if abs(level - context.vdd / 2) < 0.3 * context.vdd:
                raise BenchError(f"{name}: output bit {bit} of sample {n} is not at a logic level ({level:.3f} V)")
            codes[n] += int(level > context.vdd / 2) << bit
    power = -(found["supply_current"] * context.vdd + found["refp_current"] * bench.level("vrefp_level")
              + found["refn_current"] * bench.level("vrefn_level"))
    return codes, power


def run(context, name, sources, samples, trims, workers=4):
    """A record of `samples` conversions, cut into segments that run side by side, and its average power."""
    starts = list(range(0, samples, SEGMENT))
    jobs = [lambda first=first: segment(context, f"{name}_{first:03d}", sources(first * PERIOD),
                                        min(SEGMENT, samples - first), trims) for first in starts]
    results = ngspice.parallel(jobs, workers)
    codes = np.concatenate([codes for codes, _ in results])
    lengths = [len(codes) for codes, _ in results]
    power = sum(power * length for (_, power), length in zip(results, lengths)) / samples
    return codes, power
