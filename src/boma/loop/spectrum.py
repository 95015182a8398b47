import math
from numbers import Integral, Real

import numpy as np

BLACKMAN_HARRIS7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                    0.01081174209837, 0.00077658482522, 0.00001388721735)
MIN_POINTS = 64


class SpectrumError(ValueError):
    pass


def cosine_window(coefficients):
    def window(n):
        phase = 2 * np.pi * np.arange(n) / n
        return sum((-1) ** m * a * np.cos(m * phase) for m, a in enumerate(coefficients))
    return window


WINDOWS = {
    "blackman_harris7": cosine_window(BLACKMAN_HARRIS7),
    "hann": cosine_window((0.5, 0.5)),
    "rectangular": cosine_window((1.0,)),
}
LOBE = {"blackman_harris7": 7, "hann": 2, "rectangular": 0}  # main-lobe half width, bins


# INPUT CHECKS

def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise SpectrumError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def bin_position(name, frequency, fs, points):
    # Drop the last float digits, so a position meant to be whole (an even bin, a band edge on a bin) reads as whole.
    return round(positive(name, frequency) * count("points", points, 1) / positive("fs", fs), 9)


# BINS

def coherent_bin(frequency, fs, points):
    position = bin_position("frequency", frequency, fs, points)
    lower = 2 * math.floor((position - 1) / 2) + 1
    chosen = lower if position - lower <= lower + 2 - position else lower + 2
    if chosen < 1 or chosen >= points / 2:
        raise SpectrumError(f"{frequency} Hz is bin {chosen} of {points} points, outside 1 to below {points / 2:g}")
    return chosen


def band_bins(fs, points, low, high):
    low_position, high_position = bin_position("low", low, fs, points), bin_position("high", high, fs, points)
    if low >= high:
        raise SpectrumError(f"band {low} to {high} Hz is empty")
    if high > fs / 2:
        raise SpectrumError(f"band edge {high} Hz lies above fs/2 = {fs / 2} Hz")
    first, last = max(1, math.ceil(low_position)), math.floor(high_position)
    if last < first:
        raise SpectrumError(f"band {low} to {high} Hz holds no bin of {points} points at {fs} Hz")
    return first, last


def noise_masks(points, signal_bin, first, last, lobe, harmonics):
    """In-band noise bins of the one-sided spectrum, as (sndr, sqnr) masks."""
    if signal_bin - lobe < first or signal_bin + lobe > last:
        raise SpectrumError(f"signal bins {signal_bin - lobe} to {signal_bin + lobe} leave the band bins {first} to {last}")
    index = np.arange(points // 2 + 1)
    band = (index >= first) & (index <= last)
    offsets = np.arange(-lobe, lobe + 1)
    sndr = band.copy()
    sndr[signal_bin + offsets] = False

    # harmonics fold about fs/2 and DC
    sqnr = sndr.copy()
    for order in range(2, harmonics + 1):
        lobe_bins = (order * signal_bin + offsets) % points
        sqnr[np.minimum(lobe_bins, points - lobe_bins)] = False
    return sndr, sqnr


# ANALYSIS

def analyse(v, fs, signal_bin, band=(20.0, 20e3), window="blackman_harris7", harmonics=5):
    """Figures in dB per record, with noise_db taken over the SQNR's noise bins."""
    try:
        record = np.asarray(v, dtype=float)
        low, high = band
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record or band is not numeric: {error}") from error
    if record.ndim not in (1, 2):
        raise SpectrumError(f"record must be 1-D or (points, records), got shape {record.shape}")
    points = record.shape[0]
    if points < MIN_POINTS or record.size == 0:
        raise SpectrumError(f"record of shape {record.shape} is too short, at least {MIN_POINTS} points are needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a non-finite value")
    if not isinstance(window, str) or window not in WINDOWS:
        raise SpectrumError(f"unknown window {window!r}, known: {', '.join(sorted(WINDOWS))}")
    signal_bin = count("signal_bin", signal_bin, 1)
    harmonics = count("harmonics", harmonics, 1)

    # bin sets
    first, last = band_bins(fs, points, low, high)
    lobe = LOBE[window]
    sndr_mask, sqnr_mask = noise_masks(points, signal_bin, first, last, lobe, harmonics)
    if not sqnr_mask.any():
        raise SpectrumError(f"band bins {first} to {last} hold no noise bin once the signal and harmonics are left out")

    # A coherent tone's lobe adds up to (A/2)^2 * N * sum(w^2) for a cosine-sum window, so that is the scale
    # rather than the coherent gain sum(w)^2, which holds for the peak bin alone.
    weights = WINDOWS[window](points)
    columns = record.reshape(points, -1)
    power = np.abs(np.fft.rfft(columns * weights[:, None], axis=0)) ** 2
    power *= 4 / (points * np.sum(weights ** 2))
    signal = power[signal_bin - lobe:signal_bin + lobe + 1].sum(axis=0)
    distortion = power[sndr_mask].sum(axis=0)
    noise = power[sqnr_mask].sum(axis=0)
    if not np.all(signal > 0) or not np.all(noise > 0):
        raise SpectrumError("a record has no power in the signal or noise bins, so its ratios are undefined")

    shape = record.shape[1:]
    return {
        "signal_db": (10 * np.log10(signal)).reshape(shape),
        "sndr_db": (10 * np.log10(signal / distortion)).reshape(shape),
        "sqnr_db": (10 * np.log10(signal / noise)).reshape(shape),
        "noise_db": (10 * np.log10(noise)).reshape(shape),
    }
