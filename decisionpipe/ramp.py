import numpy as np

from . import bench, characterise, convert, measure

SAMPLES = 256
SPAN = 0.33


def sources(delay, samples=SAMPLES):
    """A differential ramp through -SPAN to +SPAN over the record, on 50 ohm sources, from `delay` into the record."""
    slope = 2 * SPAN / (samples * bench.PERIOD)
    end = bench.sample_time(samples + convert.LATENCY + 2)

    def level(time):
        return -SPAN + slope * (time - bench.sample_time(0) + delay)

    def pwl(sign):
        return f"pwl(0 {{vcm_in{sign * level(0) / 2:+.6f}}} {end:.6e} {{vcm_in{sign * level(end) / 2:+.6f}}})"

    return bench.input_sources(pwl(1), pwl(-1))


def main():
    context = bench.Context.from_environment()
    plan, _, _ = characterise.characterise(context)
    # align runs as logic here; its transistors are in the sine bench and in align's own bench at every corner.
    codes, _ = convert.run(context, "ramp", sources, SAMPLES, plan.trims, logic=True,
                           length=convert.RECORD_SEGMENT)
    np.savetxt(context.folder / "ramp_codes.txt", codes, fmt="%d")
    result = measure.ramp(codes, 6)
    print(f"missing_codes = {result.missing_codes}")
    print(f"backward_steps = {result.backward_steps}")
    print(f"largest_step = {result.largest_step}")


if __name__ == "__main__":
    main()
