import math
from dataclasses import dataclass

import numpy as np


def _record(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, not {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _codes(codes, bits, minimum=1):
    array = _record(codes, "codes", minimum)
    if bits is None or int(bits) != bits or bits < 1:
        raise ValueError(f"bits must be a positive whole number, not {bits!r}")
    if np.any(array != np.round(array)) or array.min() < 0 or array.max() > 2**bits - 1:
        raise ValueError(f"codes must be whole numbers from 0 to {2**bits - 1}")
    return array.astype(int)


# SPECTRUM

@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    power: np.ndarray


def coherent_bin(samples, fs, near):
    """The odd bin, coprime with the record length, nearest to a wanted input frequency."""
    if samples is None or int(samples) != samples or samples < 16:
        raise ValueError(f"samples must be a whole number of at least 16, not {samples!r}")
    if not (fs > 0 and 0 < near <= fs / 2):
        raise ValueError(f"the wanted frequency {near!r} must lie between 0 and fs/2 = {fs / 2!r}")
    samples = int(samples)
    wanted = near * samples / fs
    choices = [m for m in range(1, samples // 2) if m % 2 and math.gcd(m, samples) == 1]
    return min(choices, key=lambda m: (abs(m - wanted), m))


def spectrum(x, signal_bin=None):
    """SNDR and SFDR of a coherently sampled record, with no window."""
    record = _record(x, "record", 16)
    if np.ptp(record) == 0:
        raise ValueError("the record is constant")
    samples = record.size
    power = np.abs(np.fft.rfft(record - record.mean()) / samples) ** 2
    power[1:] *= 2
    if samples % 2 == 0:
        power[-1] /= 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power[1:]) + 1)
    elif not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} lies outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if signal <= 0 or others.sum() <= 0:
        raise ValueError("the record has no noise or no signal to compare")
    sndr = 10 * math.log10(signal / others.sum())
    sfdr = 10 * math.log10(signal / others.max())
    return Spectrum(sndr, sfdr, (sndr - 1.76) / 6.02, signal_bin, power)


# LINES AND HISTOGRAMS

@dataclass
class Line:
    slope: float
    intercept: float
    residuals: np.ndarray
    deviation: float
    deviation_input: float


def best_line(x, y):
    """Least-squares line, with the residual of largest magnitude, also divided by the slope."""
    x = _record(x, "x", 2)
    y = _record(y, "y", 2)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} values and y has {y.size}")
    if np.ptp(x) == 0:
        raise ValueError("x is constant, so no line can be fitted")
    slope, intercept = np.polyfit(x, y, 1)
    residuals = y - (slope * x + intercept)
    deviation = float(worst(residuals))
    if slope == 0:
        raise ValueError("the best line is flat, so no error can be referred to the input")
    return Line(float(slope), float(intercept), residuals, deviation, deviation / slope)


def histogram(codes, bits):
    return np.bincount(_codes(codes, bits), minlength=2**bits)


def dnl_inl(codes, bits):
    """DNL and INL in LSB from a ramp's histogram, the two end codes left out."""
    counts = histogram(codes, bits)[1:-1].astype(float)
    if counts.sum() == 0:
        raise ValueError("no code falls between the two end codes")
    dnl = counts / counts.mean() - 1
    return dnl, np.cumsum(dnl)


# RAMP

@dataclass
class Ramp:
    missing: list
    missing_codes: int
    backward_steps: int
    largest_step: int


def ramp(codes, bits, rising=True):
    """Missing codes and steps against the direction of a ramp that spans the whole range."""
    values = _codes(codes, bits, 2)
    missing = sorted(set(range(2**bits)) - set(values.tolist()))
    steps = np.diff(values) * (1 if rising else -1)
    return Ramp(missing, len(missing), int(np.sum(steps < 0)), int(np.max(np.abs(steps))))


def code(decisions):
    """Output codes from decisions d1, d2, ... (one row a sample), d1 the most significant."""
    if decisions is None:
        raise ValueError("decisions are missing")
    array = np.asarray(decisions, dtype=float)
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] < 1:
        raise ValueError(f"decisions must be a samples x stages table, not of shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("every decision must be 0 or 1")
    weights = 2 ** np.arange(array.shape[1] - 1, -1, -1)
    return (array.astype(int) * weights).sum(axis=1)


def worst(values):
    """The value of largest magnitude, its sign kept."""
    array = _record(values, "values")
    return float(array[np.argmax(np.abs(array))])
