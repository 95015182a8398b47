import math

import numpy as np
import pytest

from boma.loop import spectrum
from boma.loop.checks import sqnr_against_osr, slope_within
from boma.loop.scale import tone
from boma.loop.sim import Loop
from boma.loop.topology import Timing, realise

FS = 5.12e6
POINTS = 2 ** 16


@pytest.fixture(scope="module")
def against_osr():
    return sqnr_against_osr()


@pytest.fixture(scope="module")
def audio_bits():
    timing = Timing(4, 2)
    coefficients, zeros, poles = realise(timing, 128, 1.5)
    signal_bin = spectrum.coherent_bin(6e3, FS, POINTS)
    bits, _ = Loop(timing, coefficients).run(tone(0.5, signal_bin, POINTS)[:, 0])
    return bits, signal_bin, zeros, poles


# SQNR AGAINST OSR

def test_sqnr_slope_against_osr(against_osr):
    assert against_osr["ideal_slope_db_per_octave"] == pytest.approx(27.09, abs=0.01)
    assert slope_within(against_osr)


def test_slope_check_limits():
    ideal = 9 * 10 * math.log10(2)
    assert slope_within({"slope_db_per_octave": ideal + 2.99, "ideal_slope_db_per_octave": ideal})
    assert slope_within({"slope_db_per_octave": ideal - 2.99, "ideal_slope_db_per_octave": ideal})
    assert not slope_within({"slope_db_per_octave": ideal + 3.01, "ideal_slope_db_per_octave": ideal})
    assert not slope_within({"slope_db_per_octave": ideal - 3.01, "ideal_slope_db_per_octave": ideal})
    assert not slope_within({"slope_db_per_octave": float("nan"), "ideal_slope_db_per_octave": ideal})


def _inband_integral_sqnr(zeros, poles, osr, amplitude=0.5):
    # midpoint rule over the band, NTF from its roots, error power 1/3 spread evenly over 0 to pi
    steps = 50000
    w = (np.arange(steps) + 0.5) * (math.pi / osr) / steps
    point = np.exp(1j * w)
    magnitude = np.abs(np.polyval(np.poly(zeros), point) / np.polyval(np.poly(poles), point)) ** 2
    noise = (1 / 3) * magnitude.sum() * (math.pi / osr / steps) / math.pi
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def test_inband_integral_by_hand():
    # first-order NTF 1 - 1/z: |H|^2 = 4 sin^2(w/2), in-band noise (1/3)(pi^2/3)/OSR^3 for a large OSR
    osr = 64
    expected = 10 * math.log10(0.125 / ((1 / 3) * math.pi ** 2 / 3 / osr ** 3))
    assert _inband_integral_sqnr([1.0], [0.0], osr) == pytest.approx(expected, abs=0.01)


@pytest.mark.xfail(reason="listed miss: the loop reads 131.9 dB at OSR 128 against 123.8 dB from the NTF integral with "
                          "an error power of 1/3; the 1-bit quantizer's effective gain of about 1.7 lowers the in-band "
                          "noise below the unity-gain estimate")
def test_sqnr_at_osr_128_matches_the_ntf_integral(against_osr, audio_bits):
    _, _, zeros, poles = audio_bits
    measured = against_osr["sqnr_db"][against_osr["osr"].index(128)]
    assert abs(measured - _inband_integral_sqnr(zeros, poles, 128)) <= 3.0


# WINDOW CHOICE

def test_rectangular_window_reads_far_below_blackman_harris(audio_bits):
    bits, signal_bin, _, _ = audio_bits
    read = {name: float(spectrum.analyse(bits, FS, signal_bin, window=name)["sqnr_db"])
            for name in ("blackman_harris7", "rectangular")}
    assert read["blackman_harris7"] > 120
    assert read["rectangular"] < read["blackman_harris7"] - 30


def test_symmetric_hann_window_reads_far_below_blackman_harris(audio_bits):
    bits, signal_bin, _, _ = audio_bits
    bh7 = float(spectrum.analyse(bits, FS, signal_bin, window="blackman_harris7")["sqnr_db"])
    # numpy's Hann is zero at both ends, so it is not periodic in the record and its far sidelobes stay high
    power = np.abs(np.fft.rfft(bits * np.hanning(bits.size))) ** 2
    noise = np.zeros(power.size, dtype=bool)
    noise[1:257] = True
    noise[signal_bin - 2:signal_bin + 3] = False
    hann = 10 * math.log10(power[signal_bin - 2:signal_bin + 3].sum() / power[noise].sum())
    assert hann < bh7 - 15


@pytest.mark.xfail(reason="listed miss: at 2^16 points and -6 dBFS the periodic Hann window reads 131.0 dB against "
                          "131.9 dB with the 7-term Blackman-Harris on this loop; only the symmetric Hann "
                          "(111.3 dB) shows the leakage that the design review reports")
def test_hann_window_reads_below_blackman_harris(audio_bits):
    bits, signal_bin, _, _ = audio_bits
    bh7 = float(spectrum.analyse(bits, FS, signal_bin, window="blackman_harris7")["sqnr_db"])
    hann = float(spectrum.analyse(bits, FS, signal_bin, window="hann")["sqnr_db"])
    assert hann < bh7 - 10
