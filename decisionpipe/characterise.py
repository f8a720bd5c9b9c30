import dataclasses
import re

import numpy as np

from . import bench, comparator, convert, deck, ngspice, stage
from .bench import STAGES, BenchError

FULL_SCALE = 0.32
TG_PROBE = 128
TA_PROBE = (24, 40)
# Three segments of four held inputs: both decisions and a spread of residues in each. The first runs at the lower
# common mode, the other two at the upper one, the third with the offset trim moved.
SEGMENTS = ([0.27, -0.21, 0.09, -0.29],
            [-0.25, 0.05, 0.31, -0.13],
            [0.15, -0.31, 0.21, -0.07])
SPREAD = 0.06
# Expected stage input common mode below VDD, from the amplifiers' common-mode drop.
DROP = 0.32
CHECK_LEVELS = [0.27, -0.21, 0.09, -0.29, 0.17, -0.05, 0.31, -0.13]
# The probes and checks only start the converter rounds, which settle the codes. At trtol 3 a probe's gains lay within
# 0.35 % of those at trtol 1, for 74 to 79 % of its CPU time (stages two and five at tt).
FIXTURE_TRTOL = 3
# Every stage aims at gain 2, and the residue DACs are made equal, so that one DAC step weighs the same in every
# stage.
TARGET = 2.0
# About two steps of the offset trim
OFFSET_BOUND = 1e-3
# A check this close to the target in gain, with its offset within OFFSET_BOUND, keeps its codes.
GAIN_SETTLED = 2.5e-3
SECANT_SPREAD = 2.0

# The gains are settled in the whole converter, because a fixture holds its stage's input common mode and loads
# CS(k) from a bench switch, and read stages up to 1.3 % from their gain in conversion. Held levels spread over
# +-CONVERTER_SPAN in golden-ratio order give every stage inputs over its whole range. Sixteen levels leave ten
# degrees of freedom to the conversion fit's six terms; they run as one segment, which repeats the warm-up and the
# latency once: 88 ns of simulation a round, against 208 ns for 32 levels in four segments of eight.
CONVERTER_SAMPLES = 16
CONVERTER_SEGMENT = 16
CONVERTER_SPAN = 0.31
CONVERTER_ROUNDS = 3
# A stage this close to gain 2 keeps its codes in the next round while the stages before it keep theirs, because at
# ss_cold a correction moves the common mode, and with it the gain, of every stage after it.
CONVERTER_KEEP = 5e-3
# Where a stage's code moved by at least this much of Tamp since the round before, its gain's power of Tamp is taken
# from the two rounds, within the bounds below. At ss_cold stage one's gain moved twice as much as Tamp, and at tt
# about half as much, so a proportional correction swung or crept.
SECANT_SHORTEST = 0.01
POWER_BOUNDS = (0.5, 2.5)
# At trtol 20, where the ramp and the sine run, the stage gains moved by up to 1.2 % against trtol 1; at trtol 3 by
# 0.1 % at most, for three quarters of the cost. Against trtol 3, trtol 7 moved each stage's transfer on eight held
# levels at tt by at most 0.18 % in gain and 0.8 mV, at 79 % of the CPU time; trtol 12 by up to 0.84 % and trtol 20
# by up to 0.82 %.
CONVERTER_RUN = ".option reltol=1e-3 trtol=7"
# Lowest input common mode at which a comparator still resolves at every corner
COMPARATOR_LOWEST = 0.5


@dataclasses.dataclass
class StageFigures:
    """One stage at the probe gain code: figures at two input common modes, the offset trim's slope and D."""

    commons: tuple
    gain: tuple
    offset: tuple
    output_common: tuple
    output_common_square: float
    cubic: float
    step: float
    offset_per_code: float

    def at(self, common):
        """Gain, offset and output common mode at the probe codes, interpolated to an input common mode."""
        low, high = self.commons
        share = 0.0 if high == low else (common - low) / (high - low)
        return [a + share * (b - a) for a, b in zip((self.gain[0], self.offset[0], self.output_common[0]),
                                                   (self.gain[1], self.offset[1], self.output_common[1]))]


def fit(record, groups):
    """Gain and offset for each group of samples, with one DAC step and one cubic term for all:
    V(k+1) = G V(k) + c V(k)^3 - s D + O, s = 2 d - 1."""
    sign = 2 * record.decided - 1
    columns = []
    for group in range(max(groups) + 1):
        inside = (np.asarray(groups) == group).astype(float)
        if len(set(sign[inside == 1])) < 2:
            raise BenchError(f"segment {group} of the staircase took one decision on every sample")
        columns += [record.held * inside, inside]
    matrix = np.column_stack(columns + [record.held ** 3, -sign])
    solution, *_ = np.linalg.lstsq(matrix, record.residue, rcond=None)
    return solution[0:-2:2], solution[1:-2:2], solution[-2], solution[-1]


def probe(context, k, commons):
    """Stage k in its fixture at the probe codes, at two input common modes."""
    levels = [level for segment in SEGMENTS for level in segment]
    size = len(SEGMENTS[0])
    per_sample = [commons[0]] * size + [commons[1]] * 2 * size
    record = stage.run(context, f"stage{k}_probe", k, levels, per_sample, tg=TG_PROBE, ta=TA_PROBE[0],
                       ta_late=TA_PROBE[1], switch=2 * size, trtol=FIXTURE_TRTOL)
    groups = [n // size for n in range(len(levels))]
    gain, offset, cubic, step = fit(record, groups)
    low, high = (np.array(groups) == 0), (np.array(groups) == 1)
    squares = np.column_stack([np.ones(len(levels)), record.held ** 2, (np.array(groups) == 0).astype(float)])
    (_, square, _), *_ = np.linalg.lstsq(squares, record.output_common, rcond=None)
    return StageFigures(commons=tuple(float(np.mean(record.input_common[mask])) for mask in (low, high)),
                        gain=(gain[0], gain[1]), offset=(offset[0], offset[1]),
                        output_common=(float(np.mean(record.output_common[low])), float(np.mean(record.output_common[high]))),
                        output_common_square=float(square), cubic=float(cubic), step=float(step),
                        offset_per_code=float((offset[2] - offset[1]) / (TA_PROBE[1] - TA_PROBE[0])))


def tamp_sweep(context, name="tamp_sweep"):
    """The integration time, CLKA's width at half VDD, at every gain code."""
    folder = context.folder / name
    log = ngspice.run(deck.assemble(context, "tamp.sp", {}), folder, name)
    found = {int(float(code)): float(value) for code, value in re.findall(r"(?m)^tamp (\S+) (\S+)\s*$", log)}
    if sorted(found) != list(range(256)) or min(found.values()) <= 0:
        raise BenchError(f"{name}: {len(found)} of 256 integration times, or one that is not positive")
    return np.array([found[code] for code in range(256)])


@dataclasses.dataclass
class Plan:
    """Trim codes with the input common mode and the checked figures of every stage."""

    trims: bench.Trims
    commons: list
    checks: list
    fixture_checks: list = dataclasses.field(default_factory=list)
    rounds: int = 0
    retrimmed: bool = False


def best_line_gain(gain, cubic, span):
    """Slope of the best line through G v + c v^3 over inputs spread evenly on +-span."""
    return gain + 0.6 * cubic * span ** 2


def expected_commons(context):
    """Input common modes at which each stage is probed."""
    upper = context.vdd - DROP
    first = bench.level("vcm_in")
    return [(first - SPREAD, first)] + [(upper - SPREAD, upper + SPREAD / 2)] * (STAGES - 1)


def first_codes(item, common, span, times):
    """Gain and offset codes from a stage's probes, interpolated to its input common mode, with the gain
    proportional to the integration time."""
    gain, offset, _ = item.at(common)
    gain = best_line_gain(gain, item.cubic, span) * times / times[TG_PROBE]
    # A target beyond the trim's reach leaves the code at its end, and the check reports the gain it gives.
    code = int(np.argmin(np.abs(gain - TARGET)))
    trim = int(np.clip(round(TA_PROBE[0] - offset / item.offset_per_code), 0, 63))
    return code, trim


def next_codes(item, history, times):
    """Codes corrected from the checks of one stage at one common mode, the latest last. The gain is taken as
    proportional to the integration time from the latest checked code, or on the line through the last two codes
    where that line's slope lies near the proportional one."""
    (code, trim, found) = history[-1]
    predict = found.gain * times / times[code]
    per_code = item.offset_per_code * times[code] / times[TG_PROBE]
    if len(history) > 1:
        before, trim_before, seen = history[-2]
        if before != code:
            secant = (found.gain - seen.gain) / (times[code] - times[before])
            # Two close codes can give a secant of any size, which would send the stage to the end of its trim.
            if within(secant, found.gain / times[code]):
                predict = found.gain + (times - times[code]) * secant
        if trim_before != trim:
            # The bank's bits are not exactly binary, so the slope between the two checked codes serves better.
            slope = offset_slope(found, code, trim, seen, before, trim_before, times)
            per_code = slope if slope * item.offset_per_code > 0 else per_code
    return (int(np.argmin(np.abs(predict - TARGET))),
            int(np.clip(round(trim - found.offset / per_code), 0, 63)))


def offset_slope(found, code, trim, seen, seen_code, seen_trim, times):
    """Offset per offset code between two checks at different offset codes, the earlier offset moved to the later
    check's integration time."""
    return (found.offset - seen.offset * times[code] / times[seen_code]) / (trim - seen_trim)


def trim_stage(context, k, item, common, span, times):
    """Stage k checked once in its fixture, at the common mode that the stage before it passes on, and its codes
    corrected once from that check unless it landed within GAIN_SETTLED and OFFSET_BOUND. In the CI run of commit
    9871669 the second check, at the corrected codes, lay within 0.25 % of the target at tt and ff_hot and within
    1.9 % at ss_cold, while the first converter round read the stages 1.2 to 4 % from their fixture gains; so the
    converter rounds settle the codes, and the corrected codes are not checked in the fixture again. Gives the codes
    and the check, whose output common mode is moved to the corrected gain code with the amplifier's drop below VDD
    taken as proportional to the integration time."""
    code, trim = first_codes(item, common, span, times)
    found = check_one(context, k, code, trim, common, span, "check1")
    if abs(found.gain / TARGET - 1) <= GAIN_SETTLED and abs(found.offset) <= OFFSET_BOUND:
        return code, trim, found
    new, new_trim = next_codes(item, [(code, trim, found)], times)
    moved = context.vdd - (context.vdd - found.output_common) * times[new] / times[code]
    return new, new_trim, dataclasses.replace(found, output_common=moved)


def characterise(context, workers=bench.WORKERS):
    """Every stage probed side by side and Tamp swept; then stage by stage from stage one up, each checked once and
    corrected at the common mode that the trimmed stage before it gives; then the comparators trimmed at the common
    modes of the chain, and the codes settled in the whole converter."""
    jobs = [lambda: tamp_sweep(context)]
    jobs += [lambda k=k, commons=commons: probe(context, k, commons)
             for k, commons in enumerate(expected_commons(context), 1)]
    times, *figures = ngspice.parallel(jobs, workers)
    common = bench.level("vcm_in")
    span = figures[0].step
    gains, offsets, commons, checks = [], [], [], []
    for k, item in enumerate(figures, 1):
        code, trim, found = trim_stage(context, k, item, common, span, times)
        gains.append(code)
        offsets.append(trim)
        commons.append(common)
        checks.append(found)
        common, span = found.output_common, found.step
    commons.append(common)
    plan = Plan(bench.Trims(gain=gains, offset=offsets), commons, checks)
    plan.trims = comparator.search(context, plan.trims, plan.commons)
    plan.fixture_checks = plan.checks
    plan.trims, plan.checks, plan.rounds = converter_trim(context, plan.trims, figures, times)
    # The comparators are trimmed again at the common modes of conversion with the final gains. A converter whose
    # stage inputs have left the comparators' range keeps the trims of the fixture chain, and its gains show why.
    commons = [item.input_common for item in plan.checks] + [plan.checks[-1].output_common]
    plan.retrimmed = all(COMPARATOR_LOWEST <= common <= context.vdd for common in commons)
    if plan.retrimmed:
        plan.commons = commons
        plan.trims = comparator.search(context, plan.trims, plan.commons, "comparator_retrim")
    write_parameters(context, figures, times, plan)
    return plan, figures, times


def write_parameters(context, figures, times, plan):
    """Block figures of this run, one 'name = value' a line, for the model and the datasheet."""
    lines = [f"corner = {context.corner}", f"vdd = {context.vdd}"]
    for k, item in enumerate(figures, 1):
        for index, common in enumerate(item.commons):
            lines += [f"stage{k}.common_{index} = {common:.6f}", f"stage{k}.gain_{index} = {item.gain[index]:.6f}",
                      f"stage{k}.offset_{index} = {item.offset[index]:.7f}",
                      f"stage{k}.output_common_{index} = {item.output_common[index]:.6f}"]
        lines += [f"stage{k}.gain_code_probe = {TG_PROBE}", f"stage{k}.offset_code_probe = {TA_PROBE[0]}",
                  f"stage{k}.offset_per_code = {item.offset_per_code:.8f}", f"stage{k}.cubic = {item.cubic:.6f}",
                  f"stage{k}.dac_step = {item.step:.6f}",
                  f"stage{k}.output_common_square = {item.output_common_square:.6f}"]
    lines += [f"tamp_{code} = {value:.6e}" for code, value in enumerate(times)]
    for k in range(1, STAGES + 1):
        lines += [f"stage{k}.gain_code = {plan.trims.gain[k - 1]}", f"stage{k}.offset_code = {plan.trims.offset[k - 1]}"]
    for k, (common, code) in enumerate(zip(plan.commons, plan.trims.comparator), 1):
        lines += [f"comparator{k}.common = {common:.6f}", f"comparator{k}.code = {code}"]
    (context.folder / "parameters.txt").write_text("\n".join(lines) + "\n")


@dataclasses.dataclass
class Check:
    """A stage at its trimmed codes: best-line gain over its input range, output offset and DAC step."""

    gain: float
    offset: float
    step: float
    output_common: float
    input_common: float = float("nan")
    decisions: int = 2
    common_slope: float = 0.0
    common_gain: float = 0.0
    # Output error with the sign of the stage before's decision, and the rms of what the conversion fit leaves
    settling: float = 0.0
    residual: float = 0.0


def check_one(context, k, code, trim, common, span, name):
    """Stage k in its fixture at its trimmed codes, on levels spread over its input range +-span."""
    levels = [level * span / FULL_SCALE for level in CHECK_LEVELS]
    record = stage.run(context, f"stage{k}_{name}", k, levels, common, tg=code, ta=trim, trtol=FIXTURE_TRTOL)
    gain, offset, cubic, step = fit(record, [0] * len(levels))
    return Check(best_line_gain(gain[0], cubic, span), float(offset[0]), float(step),
                 float(np.mean(record.output_common)))


def within(slope, proportional, spread=SECANT_SPREAD):
    """Whether a secant slope has the sign of the proportional one and lies within a factor `spread` of it."""
    return proportional != 0 and 1 / spread <= slope / proportional <= spread


# WHOLE CONVERTER

def converter_levels(count=CONVERTER_SAMPLES, span=CONVERTER_SPAN):
    """Held inputs spread evenly over +-span, each a golden-ratio step from the one before."""
    return [span * (2 * ((0.3 + n * 0.6180339887) % 1.0) - 1) for n in range(count)]


def conversion_fit(record, common_term, previous=None):
    """One stage's transfer in conversion, V(k+1) = G V + b V (cm - mean cm) + c V^3 - s D + e p + O, with the
    common-mode term where `common_term` is set, without the step where the stage took one decision on every sample,
    and with the term in p = 2 d - 1 of the stage before (`previous`) where the other columns do not hold it. What is
    left of that stage's DAC step and of its references' recovery when this stage integrates gives an input error
    with the sign of that decision, and on a few dozen levels such an error left out of the fit is partly taken as
    gain. Gives G, O, c, D (None without the step), b / G, e (0 without the term) and the rms of what the fit
    leaves."""
    held, sign = record.held, 2 * record.decided - 1
    columns = [held, np.ones(len(held)), held ** 3]
    stepped = len(set(sign)) > 1
    if stepped:
        columns.append(-sign)
    if common_term:
        columns.append(held * (record.input_common - np.mean(record.input_common)))
    # The term is left out where the decision before is one on every sample, or follows this stage's own.
    rank = np.linalg.matrix_rank
    settling = previous is not None and rank(np.column_stack(columns + [previous])) > rank(np.column_stack(columns))
    if settling:
        columns.append(2 * np.asarray(previous) - 1.0)
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, record.residue, rcond=None)
    left = record.residue - matrix @ solution
    gain, offset, cubic = solution[:3]
    step = solution[3] if stepped else None
    slope = solution[3 + stepped] / gain if common_term else 0.0
    return (gain, offset, cubic, step, slope, solution[-1] if settling else 0.0,
            float(np.sqrt(np.mean(left ** 2))))


def stage_checks(inputs, commons, decided):
    """Every stage's figures from the inputs that the converter held, sample by sample: the best-line gain over
    +-span, with span the DAC step of the stage before it (its own for stage one). From stage two on, each stage's
    input common mode moves with the signal by up to about 0.1 V and its gain with it, so the gain is taken at its
    mean input common mode, with that dependence fitted apart, and free of the stage before's decision. Stage one's
    input common mode is the bench's. The output common mode is fitted against the input's, beside the square of the
    input, for its common-mode gain."""
    found = []
    span = None
    for k in range(STAGES):
        record = stage.Record(inputs[:, k], inputs[:, k + 1], decided[:, k], commons[:, k], commons[:, k + 1])
        gain, offset, cubic, step, slope, settling, left = conversion_fit(record, k > 0,
                                                                          decided[:, k - 1] if k > 0 else None)
        step = step if step is not None else (span if span is not None else FULL_SCALE)
        span = step if span is None else span
        moved = record.input_common - np.mean(record.input_common)
        matrix = np.column_stack([np.ones(len(moved)), moved, record.held ** 2])
        (_, common_gain, _), *_ = np.linalg.lstsq(matrix, record.output_common, rcond=None)
        found.append(Check(best_line_gain(gain, cubic, span), float(offset), float(step),
                           float(np.mean(commons[:, k + 1])), float(np.mean(commons[:, k])),
                           len(set(record.decided)), float(slope), float(common_gain) if k > 0 else 0.0,
                           float(settling), left))
        span = step
    return found


def converter_check(context, name, trims):
    """The five stages in the whole converter at `trims`, on CONVERTER_SAMPLES held levels."""
    levels = converter_levels()
    inputs, commons, decided = convert.held_record(context, name, convert.held_sources(levels), len(levels), trims,
                                                   length=CONVERTER_SEGMENT, options=CONVERTER_RUN)
    return stage_checks(inputs, commons, decided)


def settled(checks):
    return all(abs(item.gain / TARGET - 1) <= GAIN_SETTLED for item in checks)


def tamp_power(found, earlier, code, earlier_code, times):
    """The power of Tamp that a stage's gain followed between two rounds, with the earlier gain moved to this
    round's input common mode; 1 where the code barely moved."""
    if earlier is None or found.gain <= 0 or earlier.gain <= 0:
        return 1.0
    moved = np.log(times[code] / times[earlier_code])
    if abs(moved) < SECANT_SHORTEST:
        return 1.0
    earlier_gain = earlier.gain * (1 + found.common_slope * (found.input_common - earlier.input_common))
    if earlier_gain <= 0:
        return 1.0
    return float(np.clip(np.log(found.gain / earlier_gain) / moved, *POWER_BOUNDS))


def converter_codes(figures, checks, trims, times, vdd, earlier=None):
    """Codes corrected from one round in the converter, from stage one up. Each gain is taken as a power of the
    integration time, proportional unless the round before (`earlier`, its trims and checks) shows another, and as
    moving with its input common mode at the slope that the round itself shows. The offset trim moves by the
    offset's slope between the two rounds where they used different offset codes and that slope lies near the
    fixture's. The common mode that a stage passes on moves with its common-mode gain in the round and with its
    drop below VDD, which is taken as proportional to the integration time. A stage within CONVERTER_KEEP whose
    input common mode does not move keeps its codes."""
    gains, offsets = [], []
    shift = 0.0
    before = zip(earlier[0].gain, earlier[0].offset, earlier[1]) if earlier else [(None, None, None)] * len(checks)
    for item, found, code, trim, (earlier_code, earlier_trim, earlier_found) in zip(figures, checks, trims.gain,
                                                                                     trims.offset, before):
        if shift == 0.0 and abs(found.gain / TARGET - 1) <= CONVERTER_KEEP:
            gains.append(code)
            offsets.append(trim)
            continue
        slope, common_gain = found.common_slope, found.common_gain
        power = tamp_power(found, earlier_found, code, earlier_code, times)
        predict = found.gain * (1 + slope * shift) * (times / times[code]) ** power
        new = int(np.argmin(np.abs(predict - TARGET)))
        per_code = item.offset_per_code * times[code] / times[TG_PROBE]
        if earlier_found is not None and earlier_trim != trim:
            # In conversion stage one's offset moved 1.7 times as much a code as in its fixture at ss_cold, which
            # swung its trim, and its gain with it, from round to round; the slope between two rounds serves better.
            measured = offset_slope(found, code, trim, earlier_found, earlier_code, earlier_trim, times)
            per_code = measured if within(measured, per_code) else per_code
        gains.append(new)
        offsets.append(int(np.clip(round(trim - found.offset / per_code), 0, 63)))
        shift = common_gain * shift - (vdd - found.output_common) * (times[new] / times[code] - 1)
    return dataclasses.replace(trims, gain=gains, offset=offsets)


def converter_trim(context, trims, figures, times):
    """Gain codes settled in the whole converter: each round checks all five stages at once and corrects their gain
    and offset codes, until every gain lies within GAIN_SETTLED or CONVERTER_ROUNDS are spent. The round whose worst
    stage lies nearest the target is kept. Offsets within a few trim steps cost nothing measurable at the input, so
    they call for no round of their own."""
    history = []
    for round_ in range(1, CONVERTER_ROUNDS + 1):
        checks = converter_check(context, f"converter{round_}", trims)
        history.append((trims, checks, round_))
        if settled(checks) or round_ == CONVERTER_ROUNDS:
            break
        corrected = converter_codes(figures, checks, trims, times, context.vdd,
                                    history[-2][:2] if len(history) > 1 else None)
        if corrected == trims:
            break
        trims = corrected
    return min(history, key=lambda entry: max(abs(item.gain / TARGET - 1) for item in entry[1]))
