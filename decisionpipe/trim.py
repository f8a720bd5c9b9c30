import dataclasses
import re

import numpy as np

from . import bench, ngspice
from .bench import PERIOD, STAGES, BenchError

FULL_SCALE = 0.32
FIRST_EDGE = 2e-9
WARMUP = 2
# Staircase of held inputs, in volts: both signs of every stage's decision, and a spread of residues behind them.
STAIRCASE = [0.05, -0.21, 0.27, -0.09, 0.15, -0.29, 0.01, 0.23, -0.15, 0.31, -0.03, -0.25, 0.19, 0.09, -0.31, 0.29,
             -0.17, 0.12, -0.06, 0.21, -0.27, 0.03, -0.12, 0.25]
INPUT_LIMIT = 0.34
RESIDUE_LIMIT = 0.40
OFFSET_PROBE = 8
GAIN_TOLERANCE = 0.003
OFFSET_TOLERANCE = 0.6e-3
PASSES = 4


@dataclasses.dataclass
class StageFit:
    gain: float
    step: float
    offset: float
    common_mode: float


def sample_time(n):
    return FIRST_EDGE + (WARMUP + n) * PERIOD


def staircase_sources(levels):
    """PWL inputs that step to each level 0.5 ns after the previous sampling edge, and hold it through the next one."""
    sequence = [0.0] * WARMUP + list(levels) + [0.0] * 4
    points = [(0.0, sequence[0])]
    for n in range(1, len(sequence)):
        change = FIRST_EDGE + (n - 1) * PERIOD + 0.5e-9
        points += [(change, sequence[n - 1]), (change + 50e-12, sequence[n])]

    def pwl(sign):
        return "pwl(" + " ".join(f"{time:.4e} {{vcm_in{sign * level / 2:+.6f}}}" for time, level in points) + ")"

    return bench.input_sources(pwl(1), pwl(-1))


def read_times(k, n):
    """When stage k's held input of sample n is read, and when its decision is."""
    start = sample_time(n) + 2 * (k - 1) * PERIOD / 4
    return start + 0.1e-9, start + 1.6e-9


def pipeline_run(context, name, trims, levels=STAIRCASE):
    """The whole pipeline on a staircase: every stage's held input and decision, sample by sample."""
    vectors = [f"v(xadc.v{k}p)" for k in range(1, 7)] + [f"v(xadc.v{k}n)" for k in range(1, 7)] + [f"v(draw{k})" for k in range(1, 7)]
    stop = sample_time(len(levels) + 3)
    body = bench.supplies() + staircase_sources(levels) + bench.converter(trims.levels(), "pipeline") + f"""
{bench.LONG_RUN}
.tran 50p {stop:.4e}
.control
save {' '.join(vectors)}
run
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    ngspice.run(context.deck(f"{name}: pipeline on a staircase", body, ("pipeline",)), context.folder / name, name)
    time, data = ngspice.table(context.folder / name / f"{name}.txt", len(vectors))
    held = np.zeros((len(levels), 6))
    common = np.zeros((len(levels), 6))
    decided = np.zeros((len(levels), 6), dtype=int)
    for n in range(len(levels)):
        for k in range(1, 7):
            at_input, at_decision = read_times(k, n)
            positive = np.interp(at_input, time, data[:, k - 1])
            negative = np.interp(at_input, time, data[:, k + 5])
            held[n, k - 1] = positive - negative
            common[n, k - 1] = (positive + negative) / 2
            level = np.interp(at_decision, time, data[:, k + 11])
            if abs(level - context.vdd / 2) < 0.3 * context.vdd:
                raise BenchError(f"{name}: decision {k} of sample {n} is undecided ({level:.3f} V)")
            decided[n, k - 1] = int(level > context.vdd / 2)
    return held, decided, common


def fit_stages(held, decided, common):
    """Each stage's gain, DAC step and output offset: V(k+1) = G V(k) - s D + O, with s = 2 d - 1.

    Samples whose input or residue lies outside the range are left out, because there the next stage clips.
    """
    fits = []
    for k in range(STAGES):
        inside = (np.abs(held[:, k]) < INPUT_LIMIT) & (np.abs(held[:, k + 1]) < RESIDUE_LIMIT)
        sign = 2 * decided[inside, k] - 1
        if inside.sum() < 6 or len(set(sign)) < 2:
            raise BenchError(f"stage {k + 1} has {inside.sum()} samples in range, too few with both decisions to fit")
        matrix = np.column_stack([held[inside, k], -sign, np.ones(len(sign))])
        (gain, step, offset), *_ = np.linalg.lstsq(matrix, held[inside, k + 1], rcond=None)
        fits.append(StageFit(gain, step, offset, float(np.mean(common[:, k]))))
    return fits


def targets(fits):
    """The gains that make each stage's residue span the next one's range: 2 D1 / full scale, then 2 Dk / Dk-1."""
    wanted = [2 * fits[0].step / FULL_SCALE]
    wanted += [2 * fits[k].step / fits[k - 1].step for k in range(1, STAGES)]
    return wanted


COPIES = 4


def tamp_sweep(context, name="tamp_sweep"):
    """Tamp at every gain code: four copies of the cell, each taking a quarter of the codes."""
    per = 256 // COPIES
    lines = ["VDD supply 0 {vdd}",
             "VSTART start_source 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tperiod/2-tedge} {tperiod})",
             "RSTART start_source start 100",
             ".param code=0"]
    for copy in range(COPIES):
        for bit in range(8):
            value = f"{{vdd*(floor((code+{copy * per})/{2**bit})-2*floor((code+{copy * per})/{2**(bit + 1)}))}}"
            lines.append(f"VTG{copy}_{bit} tg{copy}_{bit} 0 {value}")
        pins = " ".join(f"tg{copy}_{bit}" for bit in range(8))
        lines.append(f"XT{copy} start {pins} clka{copy} preb{copy} clkx{copy} clkxb{copy} supply 0 tamp")
        lines.append(f"CA{copy} clka{copy} 0 15f")
        lines.append(f"CP{copy} preb{copy} 0 20f")
    measures = "\n".join(f"  meas tran t{copy} trig v(start) val=0.6 rise=1 targ v(clka{copy}) val=0.6 fall=1\n"
                         f"  let code = count + {copy * per}\n  echo \"tamp $&code $&t{copy}\"" for copy in range(COPIES))
    body = "\n".join(lines) + f"""
.tran 50p 2.2n
.control
let count = 0
while count < {per}
  alterparam code = $&count
  reset
  run
{measures}
  let count = count + 1
end
.endc
"""
    log = ngspice.run(context.deck(f"{name}: integration time against the gain code", body, ()), context.folder / name, name)
    found = {int(float(code)): float(value) for code, value in re.findall(r"(?m)^tamp (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(range(256)) or min(found.values()) <= 0:
        raise BenchError(f"{name}: {len(found)} of 256 integration times, or one that is not positive")
    return np.array([found[code] for code in range(256)])


def closest_code(times, code, gain, goal):
    """The gain code whose Tamp scales the gain measured at `code` nearest to the goal, gain being taken as
    proportional to the integration time."""
    predicted = gain * times / times[code]
    return int(np.argmin(np.abs(predicted - goal)))


def search(context, trims=None, report=False):
    """Gain and amplifier offset codes by direct search on the pipeline's own stage figures."""
    trims = trims or bench.Trims()
    first = dataclasses.replace(trims, gain=[128] * STAGES, offset=[32] * STAGES)
    second = dataclasses.replace(trims, gain=[128] * STAGES, offset=[32 + OFFSET_PROBE] * STAGES)
    times, run_a, run_b = ngspice.parallel([lambda: tamp_sweep(context),
                                            lambda: pipeline_run(context, "trim_a", first),
                                            lambda: pipeline_run(context, "trim_b", second)], 3)
    fit_a, fit_b = fit_stages(*run_a), fit_stages(*run_b)
    offset_slope = [(b.offset - a.offset) / OFFSET_PROBE for a, b in zip(fit_a, fit_b)]
    if any(abs(slope) < 1e-5 for slope in offset_slope):
        raise BenchError(f"a stage's offset does not move with its offset code: {offset_slope}")
    current, fits, common = first, fit_a, run_a[2]
    for attempt in range(PASSES):
        wanted = targets(fits)
        gain = [closest_code(times, code, fit.gain, goal) for code, fit, goal in zip(current.gain, fits, wanted)]
        offset = [int(np.clip(round(code - fit.offset / slope), 0, 63))
                  for code, fit, slope in zip(current.offset, fits, offset_slope)]
        current = dataclasses.replace(current, gain=gain, offset=offset)
        held, decided, common = pipeline_run(context, f"trim_{attempt + 1}", current)
        fits = fit_stages(held, decided, common)
        wanted = targets(fits)
        if all(abs(fit.gain / goal - 1) < GAIN_TOLERANCE and abs(fit.offset / fit.gain) < OFFSET_TOLERANCE
               for fit, goal in zip(fits, wanted)):
            break
    commons = [float(value) for value in common.mean(axis=0)]
    return (current, fits, commons, times) if report else (current, fits, commons)
