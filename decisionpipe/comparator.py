import dataclasses

import numpy as np

from . import bench, ngspice
from .bench import BenchError

CYCLES = 3
# Decisions are read on the StrongARM outputs late in the last evaluation, because at a slow corner a small input
# may be decided after the DAC edge has closed the output latch.
READ = (CYCLES - 1) * bench.PERIOD + 2e-9 + 1.7e-9
RANGE = 31


def decisions(context, name, cases):
    """One comparator for each case (common mode, differential input, signed trim): the decision each takes."""
    lines = ["VDD supply 0 {vdd}",
             "VCLK clk_source 0 pulse(0 {vdd} {tperiod/2+0.15n} {tedge} {tedge} {tperiod/2-0.2n} {tperiod})",
             "RCLK clk_source clkc 100",
             "VEDGE edge_source 0 pulse(0 {vdd} {tperiod/2+0.65n} {tedge} {tedge} {tperiod/2-0.7n} {tperiod})",
             "REDGE edge_source edge 100"]
    for index, (common, difference, trim) in enumerate(cases):
        pins = bench.bits(f"TC{index}", bench.comparator_code(trim), 6)
        lines.append(f"VP{index} inp{index} 0 {common + difference / 2:.6f}")
        lines.append(f"VN{index} inn{index} 0 {common - difference / 2:.6f}")
        lines.append(bench.pin_sources(pins, prefix=f"V{index}_"))
        trims = " ".join(f"TC{index}_{bit}" for bit in range(6))
        lines.append(f"XC{index} inp{index} inn{index} clkc edge dp{index} dn{index} {trims} supply 0 comparator")
        # Load of the residue DAC's gates and a flip-flop on each output
        lines.append(f"CLP{index} dp{index} 0 8f")
        lines.append(f"CLN{index} dn{index} 0 8f")
    vectors = " ".join(f"v(xc{index}.outp) v(xc{index}.outn)" for index in range(len(cases)))
    body = "\n".join(lines) + f"""
.tran 50p {READ + 0.2e-9:.4e}
.control
save {vectors}
run
{chr(10).join(f'meas tran p{index} find v(xc{index}.outp) at={READ:.4e}{chr(10)}meas tran n{index} find v(xc{index}.outn) at={READ:.4e}' for index in range(len(cases)))}
.endc
"""
    log = ngspice.run(context.deck(f"{name}: comparator decisions", body, ()), context.folder / name, name)
    names = [f"{side}{index}" for index in range(len(cases)) for side in "pn"]
    found = ngspice.require(log, names)
    difference = np.array([found[f"n{index}"] - found[f"p{index}"] for index in range(len(cases))])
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


def search(context, trims=None, commons=None):
    """Comparator trims by direct search: the trim next to each comparator's own threshold, at its stage's common mode."""
    trims = trims or bench.Trims()
    commons = commons or [bench.level("vcm_in")] * bench.COMPARATORS
    low, high = boundary(context, "comparator_trim", commons)
    return dataclasses.replace(trims, comparator=[int(value) for value in high])
