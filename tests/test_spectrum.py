import math

import numpy as np
import pytest

from boma.loop import spectrum
from boma.loop.spectrum import SpectrumError, analyse, band_bins, coherent_bin

HALF_DB = 20 * math.log10(0.5)


def sine(points, signal_bin, amplitude=1.0, order=1):
    return amplitude * np.sin(2 * np.pi * order * signal_bin * np.arange(points) / points)


def expected_sqnr_db(amplitude, sigma, points, mask):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * mask.sum() / (points / 2)))


def masks(fs, points, signal_bin, window="blackman_harris7", harmonics=5):
    first, last = band_bins(fs, points, 20.0, 20e3)
    return spectrum.noise_masks(points, signal_bin, first, last, spectrum.LOBE[window], harmonics)


# WINDOWS

@pytest.mark.parametrize("window", sorted(spectrum.WINDOWS))
def test_half_scale_sine_reads_minus_six_db(window):
    fs, points = 96e3, 4096
    signal_bin = coherent_bin(1e3, fs, points)
    noise = 1e-6 * np.random.default_rng(1).standard_normal(points)
    result = analyse(sine(points, signal_bin, 0.5) + noise, fs, signal_bin, window=window)
    assert result["signal_db"].shape == ()
    assert abs(result["signal_db"] - HALF_DB) < 0.01
    assert abs(analyse(sine(points, signal_bin) + noise, fs, signal_bin, window=window)["signal_db"]) < 0.01


def test_blackman_harris7_far_sidelobes():
    points, oversample = 4096, 16
    weights = spectrum.WINDOWS["blackman_harris7"](points)
    magnitude = np.abs(np.fft.rfft(weights, oversample * points))
    far = magnitude[spectrum.LOBE["blackman_harris7"] * oversample + 1:]
    assert 20 * np.log10(far.max() / magnitude[0]) < -170


def test_windows_peak_at_one():
    for window in spectrum.WINDOWS.values():
        assert window(64)[32] == pytest.approx(1.0, abs=1e-12)


# SQNR AND SNDR

def test_white_noise_sqnr_matches_its_variance():
    fs, points, amplitude, sigma = 96e3, 16384, 0.5, 1e-3
    signal_bin = coherent_bin(1e3, fs, points)
    record = sine(points, signal_bin, amplitude) + sigma * np.random.default_rng(2).standard_normal(points)
    result = analyse(record, fs, signal_bin)
    expected = expected_sqnr_db(amplitude, sigma, points, masks(fs, points, signal_bin)[1])
    assert abs(result["sqnr_db"] - expected) < 0.5
    assert result["noise_db"] == pytest.approx(result["signal_db"] - result["sqnr_db"])


def window_sqnr(record, fs, signal_bin):
    return {window: float(analyse(record, fs, signal_bin, window=window)["sqnr_db"]) for window in spectrum.WINDOWS}


def high_pass_noise(rng, points, cutoff):
    # Cut a slice out of a longer record, so the noise is not periodic in the window and leaks as it would.
    spectrum_long = np.fft.rfft(rng.standard_normal(4 * points))
    spectrum_long[:4 * cutoff] = 0
    return np.fft.irfft(spectrum_long, 4 * points)[points:2 * points]


def test_noise_rising_past_the_band_needs_blackman_harris7():
    fs, points, amplitude = 2.56e6, 8192, 0.5
    signal_bin = coherent_bin(8.4e3, fs, points)
    last = band_bins(fs, points, 20.0, 20e3)[1]
    rng = np.random.default_rng(3)

    # unit noise from 1.5 times the band edge up, white floor 160 dB under the signal
    mask = masks(fs, points, signal_bin)[1]
    sigma = math.sqrt(amplitude ** 2 / 2 / 10 ** 16 / (mask.sum() / (points / 2)))
    record = sine(points, signal_bin, amplitude) + high_pass_noise(rng, points, 3 * last // 2)
    record += sigma * rng.standard_normal(points)

    sqnr = window_sqnr(record, fs, signal_bin)
    assert sqnr["blackman_harris7"] > sqnr["hann"] + 10
    assert sqnr["hann"] > sqnr["rectangular"] + 10
    assert abs(sqnr["blackman_harris7"] - expected_sqnr_db(amplitude, sigma, points, mask)) < 3


@pytest.mark.xfail(strict=True, reason="(1 - z^-1)^4 noise is still large in the top of the band, which hides "
                                       "Hann's leakage, so Hann reads within about 5 dB of blackman_harris7")
def test_fourth_order_noise_needs_blackman_harris7():
    fs, points, amplitude = 2.56e6, 16384, 0.5
    signal_bin = coherent_bin(6e3, fs, points)
    shaped = np.convolve(np.random.default_rng(8).standard_normal(points + 4), [1, -4, 6, -4, 1], mode="valid")
    sqnr = window_sqnr(sine(points, signal_bin, amplitude) + shaped, fs, signal_bin)
    assert sqnr["hann"] > sqnr["rectangular"] + 10
    assert sqnr["blackman_harris7"] > sqnr["hann"] + 10


def test_third_harmonic_counts_in_sndr_only():
    fs, points, amplitude, sigma, third = 96e3, 16384, 0.5, 1e-3, 2e-3
    signal_bin = coherent_bin(1e3, fs, points)
    rng = np.random.default_rng(4)
    record = sine(points, signal_bin, amplitude) + sine(points, signal_bin, third, order=3)
    record += sigma * rng.standard_normal(points)
    result = analyse(record, fs, signal_bin)

    sndr_mask, sqnr_mask = masks(fs, points, signal_bin)
    noise = sigma ** 2 / (points / 2)
    expected = 10 * math.log10((sndr_mask.sum() * noise + third ** 2 / 2) / (sqnr_mask.sum() * noise))
    assert result["sndr_db"] < result["sqnr_db"]
    assert abs(result["sqnr_db"] - result["sndr_db"] - expected) < 0.5


def test_harmonics_fold_about_nyquist_and_dc():
    points = 1024
    sndr, sqnr = spectrum.noise_masks(points, 301, 1, 511, 7, 3)
    for folded in (points - 2 * 301, points - 3 * 301):
        assert not sqnr[folded - 7:folded + 8].any()
        assert sndr[folded - 7:folded + 8].all()

    # the third harmonic of bin 341 lands one bin off DC and keeps bins 1 to 8 out
    sndr, sqnr = spectrum.noise_masks(points, 341, 1, 511, 7, 3)
    assert not sqnr[1:9].any() and sqnr[9]
    assert sndr[1:9].all()


# RECORDS

def test_columns_match_single_records_in_either_order():
    fs, points = 96e3, 4096
    signal_bin = coherent_bin(3e3, fs, points)
    rng = np.random.default_rng(5)
    columns = np.stack([sine(points, signal_bin, amplitude) for amplitude in (0.9, 0.1, 0.5)], axis=1)
    columns += 1e-4 * rng.standard_normal(columns.shape)

    single = [analyse(columns[:, j], fs, signal_bin) for j in range(3)]
    for order in ([0, 1, 2], [2, 1, 0]):
        result = analyse(columns[:, order], fs, signal_bin)
        for key, values in result.items():
            assert values.shape == (3,)
            np.testing.assert_allclose(values, [single[j][key] for j in order], rtol=0, atol=1e-9)
    assert len(set(np.round(analyse(columns, fs, signal_bin)["signal_db"], 3))) == 3


# ERRORS

def small_case(points=64):
    return sine(points, 9) + 1e-3 * np.random.default_rng(6).standard_normal(points)


def test_short_record():
    assert np.isfinite(analyse(small_case(64), 64.0, 9, band=(1.0, 32.0))["sqnr_db"])
    with pytest.raises(SpectrumError, match="too short"):
        analyse(small_case(63), 63.0, 9, band=(1.0, 31.0))


@pytest.mark.parametrize("record, reason", [
    (np.array([]), "too short"), (np.zeros((64, 0)), "too short"), (np.zeros((64, 2, 2)), "1-D"),
    (np.float64(1.0), "1-D"), (None, "1-D"), (["a"] * 64, "not numeric"), ([[1.0, 2.0], [3.0]], "not numeric")])
def test_empty_or_garbled_record(record, reason):
    with pytest.raises(SpectrumError, match=reason):
        analyse(record, 64.0, 9, band=(1.0, 32.0))


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_sample(bad):
    record = small_case()
    record[17] = bad
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(record, 64.0, 9, band=(1.0, 32.0))
    columns = np.stack([small_case(), record], axis=1)
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(columns, 64.0, 9, band=(1.0, 32.0))


def test_silent_record():
    with pytest.raises(SpectrumError, match="no power"):
        analyse(np.zeros(64), 64.0, 9, band=(1.0, 32.0))


def test_unknown_window_lists_the_known_ones():
    with pytest.raises(SpectrumError, match="blackman_harris7, hann, rectangular"):
        analyse(small_case(), 64.0, 9, band=(1.0, 32.0), window="kaiser")
    with pytest.raises(SpectrumError, match="unknown window"):
        analyse(small_case(), 64.0, 9, band=(1.0, 32.0), window=["hann"])


@pytest.mark.parametrize("signal_bin, fits", [(8, True), (7, False), (57, True), (58, False)])
def test_signal_lobe_at_the_band_edges(signal_bin, fits):
    record = small_case(256) + sine(256, signal_bin)
    if fits:
        assert np.isfinite(analyse(record, 256.0, signal_bin, band=(1.0, 64.0))["sqnr_db"])
    else:
        with pytest.raises(SpectrumError, match="leave the band"):
            analyse(record, 256.0, signal_bin, band=(1.0, 64.0))


@pytest.mark.parametrize("signal_bin, harmonics, reason", [
    (9.0, 5, "signal_bin"), (True, 5, "signal_bin"), ("9", 5, "signal_bin"), (9, 0, "harmonics"), (9, 2.0, "harmonics")])
def test_bad_bin_or_harmonic_count(signal_bin, harmonics, reason):
    with pytest.raises(SpectrumError, match=reason):
        analyse(small_case(), 64.0, signal_bin, band=(1.0, 32.0), harmonics=harmonics)


@pytest.mark.parametrize("band, reason", [
    (None, "not numeric"), ((1.0,), "not numeric"), (("low", "high"), "low must be"), ((32.0, 1.0), "empty"),
    ((1.0, 32.5), "above fs/2"), ((np.nan, 32.0), "low must be")])
def test_bad_band(band, reason):
    with pytest.raises(SpectrumError, match=reason):
        analyse(small_case(), 64.0, 9, band=band)


def test_band_with_no_noise_bin_left():
    points = 4096
    record = sine(points, 17) + 1e-3 * np.random.default_rng(7).standard_normal(points)
    assert np.isfinite(analyse(record, 4096.0, 17, band=(10.0, 25.0))["sqnr_db"])
    with pytest.raises(SpectrumError, match="no noise bin"):
        analyse(record, 4096.0, 17, band=(10.0, 24.0))


# BINS

def test_band_bins_edges():
    assert band_bins(96e3, 4096, 20.0, 20e3) == (1, 853)
    assert band_bins(96e3, 4096, 50.0, 20e3)[0] == 3
    assert band_bins(1.0, 100, 0.07, 0.2) == (7, 20)  # 0.07 * 100 is a hair above 7 in float
    assert band_bins(64.0, 64, 1.0, 32.0) == (1, 32)
    assert band_bins(64.0, 64, 1e-12, 8.0) == (1, 8)


@pytest.mark.parametrize("fs, points, low, high, reason", [
    (5.12e6, 1024, 20.0, 2000.0, "no bin"), (64.0, 64, 1.0, 32.5, "above fs/2"), (64.0, 64, 8.0, 8.0, "empty"),
    (64.0, 64, 9.0, 8.0, "empty"), (64.0, 64, 0.0, 8.0, "low must be"), (64.0, 64, -1.0, 8.0, "low must be"),
    (0.0, 64, 1.0, 8.0, "fs must be"), (64.0, 0, 1.0, 8.0, "points must be"), (64.0, 64.0, 1.0, 8.0, "points must be"),
    (np.nan, 64, 1.0, 8.0, "fs must be"), (64.0, 64, 1.0, np.inf, "high must be")])
def test_band_bins_rejects(fs, points, low, high, reason):
    with pytest.raises(SpectrumError, match=reason):
        band_bins(fs, points, low, high)


def test_coherent_bin_is_odd_and_nearest():
    fs, points = 96e3, 4096
    for frequency in np.linspace(10.0, 47e3, 997):
        chosen = coherent_bin(frequency, fs, points)
        assert chosen % 2 == 1
        assert abs(chosen - frequency * points / fs) <= 1 + 1e-9
    assert coherent_bin(5.9, 64.0, 64) == 5
    assert coherent_bin(6.1, 64.0, 64) == 7
    assert coherent_bin(0.3, 64.0, 64) == 1


def test_coherent_bin_ties():
    fs, points = 96e3, 4096
    for even in (2, 4, 100, 852):
        assert coherent_bin(even * fs / points, fs, points) == even - 1
        assert coherent_bin((even + 1e-6) * fs / points, fs, points) == even + 1
        assert coherent_bin((even - 1e-6) * fs / points, fs, points) == even - 1


def test_coherent_bin_limits():
    assert coherent_bin(31.0, 64.0, 64) == 31
    assert coherent_bin(32.0, 64.0, 64) == 31
    with pytest.raises(SpectrumError, match="outside"):
        coherent_bin(32.5, 64.0, 64)

    # Nyquist falls on an odd bin when points / 2 is odd
    assert coherent_bin(32.0, 66.0, 66) == 31
    with pytest.raises(SpectrumError, match="outside"):
        coherent_bin(33.0, 66.0, 66)


@pytest.mark.parametrize("frequency, fs, points, reason", [
    (0.0, 64.0, 64, "frequency"), (-3.0, 64.0, 64, "frequency"), (np.nan, 64.0, 64, "frequency"),
    (np.inf, 64.0, 64, "frequency"), ("3", 64.0, 64, "frequency"), (None, 64.0, 64, "frequency"),
    (3.0, 0.0, 64, "fs"), (3.0, np.inf, 64, "fs"), (3.0, 64.0, 0, "points"), (3.0, 64.0, 64.0, "points")])
def test_coherent_bin_rejects(frequency, fs, points, reason):
    with pytest.raises(SpectrumError, match=reason):
        coherent_bin(frequency, fs, points)
