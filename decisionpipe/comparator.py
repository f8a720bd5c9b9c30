import dataclasses

import numpy as np

from . import bench, deck, ngspice
from .bench import BenchError

RANGE = 31
COUNT = 6


def decisions(context, name, cases):
    """For each of the six comparators a case (common mode, differential input, signed trim): the decision taken."""
    if len(cases) != COUNT:
        raise BenchError(f"{name}: {len(cases)} cases for {COUNT} comparators")
    values = {}
    for index, (common, difference, trim) in enumerate(cases, 1):
        bench.comparator_code(trim)
        values |= {f"common{index}": f"{common:.6f}", f"input{index}": f"{difference:.6e}", f"trim{index}": int(trim)}
    log = ngspice.run(deck.assemble(context, "comparator_trim.sp", values), context.folder / name, name)
    found = ngspice.require(log, [f"{side}{index}" for index in range(1, COUNT + 1) for side in "pn"])
    difference = np.array([found[f"n{index}"] - found[f"p{index}"] for index in range(1, COUNT + 1)])
    if np.any(np.abs(difference) < 0.5 * context.vdd):
        raise BenchError(f"{name}: a comparator has not resolved: {np.round(difference, 3)}")
    return (difference > 0).astype(int)


def boundary(context, name, commons, difference=None):
    """For each comparator, the pair of adjacent trims between which its decision on a zero input flips."""
    count = len(commons)
    difference = difference or [0.0] * count
    low = np.full(count, -RANGE)
    high = np.full(count, RANGE)
    at_low = decisions(context, f"{name}_low", list(zip(commons, difference, low)))
    at_high = decisions(context, f"{name}_high", list(zip(commons, difference, high)))
    if np.any(at_low == at_high):
        raise BenchError(f"{name}: the trim range does not reach the offset of comparators {np.flatnonzero(at_low == at_high) + 1}")
    step = 0
    while np.any(high - low > 1):
        middle = (low + high) // 2
        found = decisions(context, f"{name}_{step}", list(zip(commons, difference, middle)))
        moved = found == at_low
        low = np.where(moved & (high - low > 1), middle, low)
        high = np.where(~moved & (high - low > 1), middle, high)
        step += 1
    return low, high


def search(context, trims=None, commons=None, name="comparator_trim"):
    """Comparator trims by direct search: the trim next to each comparator's own threshold, at its stage's common mode."""
    trims = trims or bench.Trims()
    commons = commons or [bench.level("vcm_in")] * bench.COMPARATORS
    low, high = boundary(context, name, commons)
    return dataclasses.replace(trims, comparator=[int(value) for value in high])
