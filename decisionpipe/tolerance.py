import numpy as np

from . import bench, characterise, convert, ngspice, ramp

# The segment through mid-scale, where stage one's decision changes
FIRST = ramp.SAMPLES // 2 - convert.SEGMENT // 2


def main():
    context = bench.Context.from_environment()
    plan, _, _ = characterise.characterise(context)
    sources = ramp.sources(FIRST * bench.PERIOD)
    runs = ngspice.parallel([
        lambda: convert.segment(context, "loose", sources, convert.SEGMENT, plan.trims, logic=True),
        lambda: convert.segment(context, "tight", sources, convert.SEGMENT, plan.trims, logic=True,
                                options=".option reltol=1e-4"),
    ], 2)
    loose, tight = (codes for codes, _ in runs)
    np.savetxt(context.folder / "tolerance_codes.txt", np.column_stack([loose, tight]), fmt="%d")
    print(f"samples = {len(loose)}")
    print(f"codes_differing = {int(np.sum(loose != tight))}")
    print(f"largest_difference_lsb = {int(np.max(np.abs(loose - tight)))}")


if __name__ == "__main__":
    main()
