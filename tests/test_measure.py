import math

import numpy as np
import pytest

from decisionpipe import measure


def quantised_sine(samples, cycles, amplitude, bits=6):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    volts = amplitude * np.sin(phase + 0.3)
    return np.clip(np.floor((volts + 1) / 2 * 2**bits), 0, 2**bits - 1)


# SPECTRUM

def test_quantised_sine_reaches_ideal_sndr():
    # A full-scale 6-bit sine: 6.02 * 6 + 1.76 = 37.88 dB. 4096 samples and a bin coprime with them spread the
    # quantisation error evenly, so the record lands within 0.3 dB of it.
    result = measure.spectrum(quantised_sine(4096, 1021, 0.999))
    assert result.signal_bin == 1021
    assert result.sndr_db == pytest.approx(37.88, abs=0.3)
    assert result.enob == pytest.approx(6.0, abs=0.05)


def test_half_amplitude_costs_six_db():
    samples = np.sin(2 * np.pi * 61 * np.arange(1024) / 1024)
    noise = np.random.default_rng(1).normal(0, 1e-3, 1024)
    full = measure.spectrum(samples + noise).sndr_db
    half = measure.spectrum(samples / 2 + noise).sndr_db
    assert full - half == pytest.approx(6.02, abs=0.05)


def test_tone_at_minus_forty_dbc_sets_sfdr():
    n = np.arange(128)
    record = np.sin(2 * np.pi * 63 * n / 128) + 0.01 * np.sin(2 * np.pi * 21 * n / 128)
    result = measure.spectrum(record)
    assert result.signal_bin == 63
    assert result.sfdr_db == pytest.approx(40.0, abs=0.1)
    assert result.sndr_db == pytest.approx(40.0, abs=0.1)


def test_given_signal_bin_is_used():
    n = np.arange(128)
    record = np.sin(2 * np.pi * 63 * n / 128) + 0.01 * np.sin(2 * np.pi * 21 * n / 128)
    assert measure.spectrum(record, signal_bin=21).sndr_db == pytest.approx(-40.0, abs=0.1)


def test_coherent_bin_known_answers():
    assert measure.coherent_bin(128, 250e6, 125e6) == 63
    assert measure.coherent_bin(128, 250e6, 120e6) == 61
    assert measure.coherent_bin(4096, 250e6, 123e6) == 2015


@pytest.mark.parametrize("record", [None, [], [1.0] * 8, [2.0] * 64, [0.0] * 63 + [math.nan], "abc"])
def test_spectrum_refuses_bad_records(record):
    with pytest.raises(ValueError):
        measure.spectrum(record)


# LINES

def test_best_line_finds_outlier_with_its_sign():
    x = np.linspace(-0.32, 0.32, 33)
    y = 2 * x + 0.1
    y[5] -= 0.033
    line = measure.best_line(x, y)
    assert line.slope == pytest.approx(2.0, abs=0.01)
    # The fit pulls towards the outlier by its leverage 1/33 + 0.22**2 / 1.1968 = 0.0707.
    assert line.deviation == pytest.approx(-0.033 * (1 - 0.0707), rel=1e-3)
    assert line.deviation_input == pytest.approx(line.deviation / line.slope)
    assert line.deviation_input < 0


@pytest.mark.parametrize("x, y", [(None, [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2], [1, math.inf])])
def test_best_line_refuses_bad_input(x, y):
    with pytest.raises(ValueError):
        measure.best_line(x, y)


# HISTOGRAMS AND RAMPS

def test_wide_code_gives_dnl_of_one():
    codes = np.repeat(np.arange(64), 4)
    codes = np.concatenate([codes, [20] * 4])
    dnl, inl = measure.dnl_inl(codes, 6)
    expected = 8 / (4 * 62 + 4) * 62 - 1
    assert dnl[19] == pytest.approx(expected)
    assert dnl[19] > 0.9
    assert inl[-1] == pytest.approx(0, abs=1e-9)


def test_perfect_ramp():
    result = measure.ramp(np.repeat(np.arange(64), 4), 6)
    assert result.missing == [] and result.missing_codes == 0
    assert result.backward_steps == 0
    assert result.largest_step == 1


def test_swapped_codes_are_one_backward_step():
    codes = list(range(64))
    codes[15], codes[16] = 16, 15
    result = measure.ramp(codes, 6)
    assert result.backward_steps == 1
    assert result.missing_codes == 0


def test_missing_code_is_named():
    codes = [c for c in range(64) if c != 31]
    result = measure.ramp(codes, 6)
    assert result.missing == [31]
    assert result.largest_step == 2


def test_falling_ramp():
    codes = list(range(63, -1, -1))
    assert measure.ramp(codes, 6, rising=False).backward_steps == 0
    assert measure.ramp(codes, 6, rising=True).backward_steps == 63


@pytest.mark.parametrize("codes", [None, [], [1.5, 2], [64, 1], [-1, 2], [1, math.nan]])
def test_ramp_refuses_bad_codes(codes):
    with pytest.raises(ValueError):
        measure.ramp(codes, 6)


def test_code_weights_first_stage_most():
    decisions = [[1, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 1], [1, 1, 1, 1, 1, 1], [0, 1, 1, 1, 1, 1]]
    assert measure.code(decisions).tolist() == [32, 1, 63, 31]


@pytest.mark.parametrize("decisions", [None, [1, 0], [[2, 0]], [[0.5, 1]]])
def test_code_refuses_bad_decisions(decisions):
    with pytest.raises(ValueError):
        measure.code(decisions)


# WORST

@pytest.mark.parametrize("values, expected", [([1, -3], -3), ([-3, 1], -3), ([3, -1], 3), ([-1, 3], 3)])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [None, [], [math.nan, 1]])
def test_worst_refuses_bad_values(values):
    with pytest.raises(ValueError):
        measure.worst(values)
