import dataclasses

import numpy as np
import pytest

from decisionpipe import bench, characterise, convert, stage
from decisionpipe.bench import BenchError


def record(held, gain=2.0, cubic=-1.0, step=0.32, offsets=(0.0,), groups=None):
    held = np.asarray(held, dtype=float)
    groups = np.zeros(held.size, dtype=int) if groups is None else np.asarray(groups)
    decided = (held > 0).astype(int)
    residue = gain * held + cubic * held ** 3 - (2 * decided - 1) * step + np.asarray(offsets)[groups]
    common = np.full(held.size, 0.9)
    return stage.Record(held, residue, decided, common, common)


LEVELS = [0.27, -0.21, 0.09, -0.29, 0.17, -0.05, 0.31, -0.13, 0.21, -0.31]


# FIT

def test_fit_recovers_gain_cubic_step_and_offset():
    gain, offset, cubic, step = characterise.fit(record(LEVELS, 1.9, -0.8, 0.33, (2e-3,)), [0] * len(LEVELS))
    assert gain[0] == pytest.approx(1.9, rel=1e-9)
    assert cubic == pytest.approx(-0.8, rel=1e-9)
    assert step == pytest.approx(0.33, rel=1e-9)
    assert offset[0] == pytest.approx(2e-3, abs=1e-12)


def test_fit_keeps_each_segments_offset_apart():
    groups = [0] * 5 + [1] * 5
    _, offset, _, _ = characterise.fit(record(LEVELS, offsets=(-1e-3, 3e-3), groups=groups), groups)
    assert offset[0] == pytest.approx(-1e-3, abs=1e-12)
    assert offset[1] == pytest.approx(3e-3, abs=1e-12)


def test_fit_sees_a_swapped_decision_as_a_step_of_the_other_sign():
    swapped = record(LEVELS)
    swapped.decided = 1 - swapped.decided
    _, _, _, step = characterise.fit(swapped, [0] * len(LEVELS))
    assert step == pytest.approx(-0.32, rel=1e-9)


def test_fit_refuses_a_segment_with_one_decision():
    with pytest.raises(BenchError, match="one decision"):
        characterise.fit(record([0.1, 0.2, 0.3, 0.25]), [0, 0, 0, 0])


# BEST LINE

def test_best_line_gain_of_a_cubic_over_a_uniform_span():
    # The best line through G v + c v^3 over v spread evenly on +-a has the slope G + 3 c a^2 / 5.
    held = np.linspace(-0.32, 0.32, 20001)
    slope = np.polyfit(held, 2 * held - 1.5 * held ** 3, 1)[0]
    assert characterise.best_line_gain(2.0, -1.5, 0.32) == pytest.approx(slope, rel=1e-5)
    assert characterise.best_line_gain(2.0, 0.0, 0.32) == 2.0


# STAIRCASE

def test_staircase_holds_each_level_around_its_common_mode(tmp_path):
    path = tmp_path / "staircase.txt"
    stage.write_staircase(path, [0.2, -0.1], [0.9, 0.8])
    rows = np.loadtxt(path)
    at = [np.interp(stage.sample_time(n), rows[:, 0], rows[:, column]) for n in range(2) for column in (1, 2)]
    assert at == pytest.approx([1.0, 0.8, 0.75, 0.85])
    assert np.all(np.diff(rows[:, 0]) >= 0)


# CORRECTION
TIMES = np.linspace(0.96e-9, 1.56e-9, 256)
FIGURE = characterise.StageFigures(commons=(0.75, 0.81), gain=(1.836, 1.970), offset=(0.0, 0.0),
                                   output_common=(0.94, 0.874), output_common_square=0.0, cubic=0.0, step=0.32,
                                   offset_per_code=-1e-4)


def checked(*entries):
    """(gain code, offset code, gain, offset) of each check, the latest last."""
    return [(code, trim, characterise.Check(gain, offset, 0.32, 0.85)) for code, trim, gain, offset in entries]


def test_next_codes_takes_the_gain_as_proportional_to_tamp_after_one_check():
    code, trim = characterise.next_codes(FIGURE, checked((170, 24, 2.058, 0.0)), TIMES)
    assert code == int(np.argmin(np.abs(2.058 * TIMES / TIMES[170] - 2.0)))
    assert trim == 24


def test_next_codes_follows_a_sound_secant():
    history = checked((176, 24, 2.09, 0.0), (170, 24, 2.058, 0.0))
    code, _ = characterise.next_codes(FIGURE, history, TIMES)
    secant = (2.058 - 2.09) / (TIMES[170] - TIMES[176])
    assert code == int(np.argmin(np.abs(2.058 + (TIMES - TIMES[170]) * secant - 2.0)))


def test_next_codes_ignores_a_flat_secant():
    # Two close codes with nearly equal gains give a nearly flat secant, which followed sends the stage to the end
    # of its trim.
    history = checked((176, 24, 2.0585, 0.0), (170, 24, 2.058, 0.0))
    code, _ = characterise.next_codes(FIGURE, history, TIMES)
    assert 100 < code < 170


def test_next_codes_moves_the_offset_trim_against_the_offset():
    _, trim = characterise.next_codes(FIGURE, checked((128, 24, 2.0, 1e-3)), TIMES)
    assert trim == 24 + 10


# WHOLE CONVERTER

def pipeline_record(gains, levels, step=0.32, offsets=None, settling=0.0):
    """Inputs held by six stages when each stage k forms G_k v - s D + O_k, with decisions by sign, and from stage
    two on an error `settling` with the sign of the decision before."""
    offsets = offsets or [0.0] * len(gains)
    count = len(levels)
    inputs, decided = np.zeros((count, 6)), np.zeros((count, 6), dtype=int)
    inputs[:, 0] = levels
    for k in range(6):
        decided[:, k] = inputs[:, k] > 0
        if k < 5:
            sign = 2 * decided[:, k] - 1
            inputs[:, k + 1] = gains[k] * inputs[:, k] - sign * step + offsets[k]
            if k > 0:
                inputs[:, k + 1] += settling * (2 * decided[:, k - 1] - 1)
    commons = np.full((count, 6), 0.9)
    return inputs, commons, decided


def test_converter_levels_spread_over_the_span_in_scrambled_order():
    levels = np.array(characterise.converter_levels(32, 0.31))
    assert levels.min() >= -0.31 and levels.max() <= 0.31
    assert np.ptp(levels) > 0.6
    assert np.sum(np.diff(np.sign(levels)) != 0) > 10


def test_stage_checks_recover_each_stage_in_its_place():
    gains = [1.96, 2.03, 1.99, 2.01, 1.97]
    offsets = [1e-3, -2e-3, 0.0, 0.5e-3, 0.0]
    # Levels inside the range, so that every stage's input stays within +-0.32 V
    inputs, commons, decided = pipeline_record(gains, characterise.converter_levels(32, 0.15), 0.3, offsets)
    found = characterise.stage_checks(inputs, commons, decided)
    assert [item.gain for item in found] == pytest.approx(gains, rel=1e-9)
    assert [item.offset for item in found] == pytest.approx(offsets, abs=1e-12)
    assert [item.step for item in found] == pytest.approx([0.3] * 5, rel=1e-9)


def test_stage_checks_keep_the_decision_before_out_of_the_gain():
    # A DAC step not settled when the next stage integrates leaves an error with the sign of its decision; over the
    # whole span it is fitted apart, and the gain and what the fit leaves come out clean.
    gains = [2.0, 2.01, 1.99, 2.0, 2.02]
    levels = characterise.converter_levels(32, 0.31)
    inputs, commons, decided = pipeline_record(gains, levels, 0.31, settling=-0.012)
    found = characterise.stage_checks(inputs, commons, decided)
    assert [item.gain for item in found] == pytest.approx(gains, rel=1e-9)
    assert [item.settling for item in found] == pytest.approx([0.0] + [-0.012] * 4, abs=1e-12)
    assert max(item.residual for item in found) < 1e-12


def test_stage_checks_report_a_frozen_stage_by_its_gain():
    # A stage whose input collapsed holds one output and takes one decision on every sample.
    inputs, commons, decided = pipeline_record([2.0] * 5, characterise.converter_levels(32, 0.15))
    inputs[:, 3] = -0.31
    decided[:, 2] = 0
    found = characterise.stage_checks(inputs, commons, decided)
    assert found[2].decisions == 1
    assert found[2].gain == pytest.approx(0.0, abs=1e-9)
    assert found[1].decisions == 2 and found[1].gain == pytest.approx(2.0, rel=1e-9)


def test_converter_codes_move_a_low_stage_up_and_a_high_one_down():
    trims = bench.Trims(gain=[128] * 5, offset=[24] * 5)
    flat = dataclasses.replace(FIGURE, gain=(1.9, 1.9))
    gains = [1.9, 2.1, 2.0, 2.0, 2.0]
    checks = [characterise.Check(gain, 0.0, 0.32, 0.85, 0.9) for gain in gains]
    found = characterise.converter_codes([flat] * 5, checks, trims, TIMES, 1.2)
    assert found.gain[0] == int(np.argmin(np.abs(1.9 * TIMES / TIMES[128] - 2.0)))
    assert found.gain[1] == int(np.argmin(np.abs(2.1 * TIMES / TIMES[128] - 2.0)))
    assert found.gain[0] > 128 > found.gain[1]
    assert found.offset == [24] * 5


def test_converter_codes_follow_the_common_mode_that_stage_one_moves():
    # A longer integration in stage one lowers stage two's input common mode, where its gain is lower, and a
    # stage whose gain falls as its common mode rises moves the other way.
    trims = bench.Trims(gain=[128] * 5, offset=[24] * 5)
    gains = [1.9, 2.0, 2.0, 2.0, 2.0]
    for slope, moved in ((1.5, 1), (-1.5, -1)):
        checks = [characterise.Check(gain, 0.0, 0.32, 0.85, 0.9, common_slope=slope) for gain in gains]
        found = characterise.converter_codes([FIGURE] * 5, checks, trims, TIMES, 1.2)
        assert np.sign(found.gain[1] - 128) == moved


def test_stage_checks_take_the_gain_at_the_mean_common_mode():
    # Stage two's gain rises 1.5 per volt of input common mode about its mean; its best line there is 2.
    levels = np.array(characterise.converter_levels(32, 0.15))
    inputs, commons, decided = pipeline_record([2.0] * 5, levels)
    commons[:, 1] = 0.85 + 0.05 * np.cos(7 * np.arange(32))
    moved = commons[:, 1] - commons[:, 1].mean()
    sign = 2 * decided[:, 1] - 1
    inputs[:, 2] = 2.0 * inputs[:, 1] * (1 + 1.5 * moved) - sign * 0.32
    found = characterise.stage_checks(inputs, commons, decided)
    assert found[1].gain == pytest.approx(2.0, rel=1e-9)
    assert found[1].common_slope == pytest.approx(1.5, rel=1e-9)
    assert found[0].common_slope == 0.0


# PHASES IN THE CONVERTER

def phases(shift=0.5e-9, stop=60e-9):
    """PA high from `shift` after every sampling edge for 1.8 ns, PB the same 2 ns later, 10 ps a point."""
    time = np.arange(0, stop, 10e-12)
    since = (time - bench.FIRST_EDGE - shift) % bench.PERIOD
    pa = np.where(since < 1.8e-9, 1.2, 0.0)
    pb = np.where((since >= 2e-9) & (since < 3.8e-9), 1.2, 0.0)
    return time, pa, pb


def test_phase_starts_alternate_from_stage_one_in_phase_a():
    time, pa, pb = phases()
    starts = convert.phase_starts(time, pa, pb, 3, 0.6)
    first = bench.sample_time(0) + 0.5e-9
    assert starts[0] == pytest.approx([first + k * 2e-9 for k in range(6)], abs=11e-12)
    assert starts[2, 0] == pytest.approx(first + 2 * bench.PERIOD, abs=11e-12)


def test_phase_starts_fail_where_a_phase_stops():
    time, pa, pb = phases()
    pb[time > bench.sample_time(1)] = 0.0
    with pytest.raises(BenchError, match="no phase of stage 4"):
        convert.phase_starts(time, pa, pb, 3, 0.6)


def test_converter_codes_keep_a_settled_stage_until_one_before_it_moves():
    trims = bench.Trims(gain=[128] * 5, offset=[24] * 5)
    gains = [2.004, 2.003, 1.9, 2.004, 2.0]
    checks = [characterise.Check(gain, 0.0, 0.32, 0.85, 0.9, common_slope=1.5) for gain in gains]
    found = characterise.converter_codes([FIGURE] * 5, checks, trims, TIMES, 1.2)
    assert found.gain[:2] == [128, 128]
    assert found.gain[2] > 128
    # Stage three's longer integration lowers stage four's input common mode, so stage four is corrected too.
    assert found.gain[3] > 128


def test_converter_codes_take_the_power_of_tamp_from_the_round_before():
    # Stage one went from 1.95 at code 128 to 2.05 at a code whose Tamp is 2.5 % longer: twice the proportional move,
    # so it steps back by about half of that length, not by all of it.
    longer = int(np.argmin(np.abs(TIMES / TIMES[128] - 1.025)))
    earlier_trims = bench.Trims(gain=[128] * 5, offset=[24] * 5)
    trims = bench.Trims(gain=[longer] + [128] * 4, offset=[24] * 5)
    ratio = TIMES[longer] / TIMES[128]
    gain = 1.95 * ratio ** 2
    earlier = [characterise.Check(1.95, 0.0, 0.32, 0.85, 0.9)] + [characterise.Check(2.0, 0.0, 0.32, 0.85, 0.9)] * 4
    checks = [characterise.Check(gain, 0.0, 0.32, 0.85, 0.9)] + earlier[1:]
    found = characterise.converter_codes([FIGURE] * 5, checks, trims, TIMES, 1.2, (earlier_trims, earlier))
    assert found.gain[0] == int(np.argmin(np.abs(gain * (TIMES / TIMES[longer]) ** 2 - 2.0)))
    proportional = characterise.converter_codes([FIGURE] * 5, checks, trims, TIMES, 1.2)
    assert 128 < found.gain[0] < longer
    assert proportional.gain[0] < found.gain[0]


def test_tamp_power_stays_proportional_where_the_code_barely_moved():
    earlier = characterise.Check(1.95, 0.0, 0.32, 0.85, 0.9)
    found = characterise.Check(2.05, 0.0, 0.32, 0.85, 0.9)
    assert characterise.tamp_power(found, earlier, 129, 128, TIMES) == 1.0
    assert characterise.tamp_power(found, None, 200, 128, TIMES) == 1.0


def test_converter_codes_take_the_offset_slope_from_the_round_before():
    # Stage one's offset moved 0.44 mV a code between two rounds where its fixture gave 0.25 mV: the trim moves by
    # the slope that the rounds show, not by the fixture's.
    figure = dataclasses.replace(FIGURE, offset_per_code=2.5e-4)
    earlier_trims = bench.Trims(gain=[128] * 5, offset=[20] + [24] * 4)
    trims = bench.Trims(gain=[128] * 5, offset=[37] + [24] * 4)
    settled = characterise.Check(2.0, 0.0, 0.32, 0.85, 0.9)
    earlier = [characterise.Check(1.99, -4.62e-3, 0.32, 0.85, 0.9)] + [settled] * 4
    checks = [characterise.Check(1.99, 2.86e-3, 0.32, 0.85, 0.9)] + earlier[1:]
    found = characterise.converter_codes([figure] * 5, checks, trims, TIMES, 1.2, (earlier_trims, earlier))
    assert found.offset[0] == round(37 - 2.86e-3 / ((2.86e-3 + 4.62e-3) / 17))
    fixture_only = characterise.converter_codes([figure] * 5, checks, trims, TIMES, 1.2)
    assert fixture_only.offset[0] == round(37 - 2.86e-3 / 2.5e-4)


def test_converter_codes_keep_the_fixture_offset_slope_against_an_unsound_one():
    # Two rounds whose offsets moved against the trim give a slope of the wrong sign, which is not followed.
    figure = dataclasses.replace(FIGURE, offset_per_code=2.5e-4)
    earlier_trims = bench.Trims(gain=[128] * 5, offset=[20] + [24] * 4)
    trims = bench.Trims(gain=[128] * 5, offset=[37] + [24] * 4)
    earlier = [characterise.Check(1.99, 3e-3, 0.32, 0.85, 0.9)] + [characterise.Check(2.0, 0.0, 0.32, 0.85, 0.9)] * 4
    checks = [characterise.Check(1.99, 2e-3, 0.32, 0.85, 0.9)] + earlier[1:]
    found = characterise.converter_codes([figure] * 5, checks, trims, TIMES, 1.2, (earlier_trims, earlier))
    assert found.offset[0] == round(37 - 2e-3 / 2.5e-4)
