import math

import numpy as np
import pytest
from scipy import signal

from boma import spice
from boma.loop import noise
from boma.spice import SpiceError

CS = 3e-12
S_OPAMP = 5e-17  # V^2/Hz, about 7 nV/rtHz
DENSITIES = {"s_switch": 1.66e-17, "s_opamp": S_OPAMP}
SHORT = 200  # time constants, enough to tell two records apart


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("noise")


@pytest.fixture(scope="module")
def densities(folder):
    return noise.noise(CS, S_OPAMP, folder=folder / "noise")


@pytest.fixture(scope="module")
def passing(folder):
    return noise.check(CS, S_OPAMP, folder=folder / "check")


def _record(folder, generator, seed):
    noise.transient(CS, DENSITIES, seed=seed, generator=generator, record_rc=SHORT, folder=folder)
    return np.loadtxt(folder / "record.txt")


# .NOISE AGAINST HAND FIGURES

def test_ktc_by_hand():
    assert noise.ktc_v2(3e-12, 27) == pytest.approx(1.380649e-23 * 300.15 / 3e-12, rel=1e-12)
    assert math.sqrt(noise.ktc_v2(3e-12, 27)) == pytest.approx(37.17e-6, rel=1e-3)


def test_noise_integral_of_the_rc_alone_against_ktc(folder):
    found = noise.noise(CS, 0.0, folder=folder / "rc")
    assert found["noise_v2"] == pytest.approx(noise.ktc_v2(CS), rel=0.05)
    # the band holds 99.30 % of a one-pole RC's noise
    assert found["noise_v2"] == pytest.approx(noise.band_fraction() * noise.ktc_v2(CS), rel=1e-3)


def test_densities_read_back_from_noise(densities):
    assert densities["s_switch"] == pytest.approx(4 * 1.380649e-23 * 300.15 * noise.SWITCH_R, rel=1e-4)
    assert densities["s_opamp"] == pytest.approx(S_OPAMP, rel=1e-4)
    assert densities["noise_v2"] == pytest.approx(
        noise.band_fraction() * (noise.ktc_v2(CS) + S_OPAMP * math.pi / 2 * noise.corner(noise.SWITCH_R, CS)), rel=1e-3)


def test_trnoise_density_is_two_na_squared_nt(folder):
    nt, density = 1e-9, 1e-12
    deck = (f"vn a 0 dc 0 trnoise({noise.amplitude(density, nt):.9g} {nt:g} 0 0)\nra a 0 1k noisy=0\n"
            f".tran {nt / 2:g} {65536 * nt:g}\n.control\nrun\nlinearize v(a)\nwrdata record.txt v(a)\n.endc\n")
    spice.run(deck, folder / "density", "density")
    v = noise.read_record(folder / "density" / "record.txt", 0.0, 131072)
    f, p = signal.welch(v, fs=2 / nt, nperseg=256)
    low = (f > 0) & (f <= 0.1 / nt)
    assert np.mean(p[low] / (density * np.sinc(f[low] * nt) ** 4)) == pytest.approx(1, abs=0.05)


def test_transient_resistor_adds_no_noise(folder):
    deck = "vin x 0 0\nrs x top 1k\ncs top 0 3p\n.tran 1n 1u\n.control\nrun\nlinearize v(top)\nwrdata record.txt v(top)\n.endc\n"
    spice.run(deck, folder / "quiet", "quiet")
    assert np.all(noise.read_record(folder / "quiet" / "record.txt", 0.0, 1000) == 0)


# TRANSIENT AGAINST .NOISE

def test_transient_reproduces_the_noise_integral(passing):
    assert passing["passed"], f"ratio {passing['ratio']:.4f}"
    assert passing["independent"] == 8000


@pytest.mark.parametrize("source", noise.SOURCES)
def test_a_doubled_amplitude_fails(folder, source):
    result = noise.check(CS, S_OPAMP, scales={source: 2.0}, folder=folder / f"double_{source}")
    assert not result["passed"]
    assert result["ratio"] > 1.5


def test_fixed_seed_generator_reproduces_the_noise_integral(folder):
    result = noise.check(CS, S_OPAMP, generator="trrandom", folder=folder / "trrandom")
    assert result["passed"], f"ratio {result['ratio']:.4f}"


# SEEDS

@pytest.mark.xfail(strict=True, reason="trnoise_seed: ngspice 45 fills the Gaussian pool that trnoise draws from with its "
                                       "process id at start-up, and setseed, rndseed and .option seed leave that record unchanged")
def test_trnoise_record_is_fixed_by_its_seed(tmp_path):
    assert np.array_equal(_record(tmp_path / "a", "trnoise", 7), _record(tmp_path / "b", "trnoise", 7))


@pytest.mark.parametrize("generator", noise.GENERATORS)
def test_two_seeds_give_two_records(tmp_path, generator):
    first, second = _record(tmp_path / "a", generator, 7), _record(tmp_path / "b", generator, 8)
    assert first.shape == second.shape
    assert not np.array_equal(first[:, 1], second[:, 1])


def test_trrandom_record_is_fixed_by_its_seed(tmp_path):
    assert np.array_equal(_record(tmp_path / "a", "trrandom", 7), _record(tmp_path / "b", "trrandom", 7))


# COMPARISON LIMITS

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_limit_either_way(ratio, passed):
    assert noise.compare(ratio * 4e-9, 4e-9)["passed"] is passed


@pytest.mark.parametrize("transient_v2, noise_v2", [(0.0, 1e-9), (1e-9, 0.0), (-1e-9, 1e-9), (math.nan, 1e-9), (1e-9, math.inf)])
def test_a_garbled_figure_cannot_be_compared(transient_v2, noise_v2):
    with pytest.raises(ValueError):
        noise.compare(transient_v2, noise_v2)


def test_settling_just_past_the_half_period_is_refused(monkeypatch, tmp_path):
    limit = noise.PERIOD / 2 / (noise.BITS * math.log(2) * CS)
    assert noise.check_settling(0.999 * limit, CS) < noise.PERIOD / 2
    with pytest.raises(ValueError, match="half period"):
        noise.check_settling(1.001 * limit, CS)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: pytest.fail("ngspice ran on a refused case"))
    with pytest.raises(ValueError, match="half period"):
        noise.check(CS, S_OPAMP, r=1.001 * limit, folder=tmp_path)


# MISSING OR GARBLED OUTPUT

@pytest.mark.parametrize("found, name", [
    ({"s_switch": 1.66e-17, "s_opamp": 5e-17}, "noise_v2"),
    ({"noise_v2": 5.5e-9, "s_opamp": 5e-17}, "s_switch"),
    ({"noise_v2": 5.5e-9, "s_switch": 1.66e-17}, "s_opamp"),
    ({"noise_v2": 5.5e-9, "s_switch": 0.0, "s_opamp": 5e-17}, "s_switch"),
])
def test_an_unparsed_noise_figure_raises(monkeypatch, tmp_path, found, name):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: found)
    with pytest.raises(SpiceError, match=name):
        noise.noise(CS, S_OPAMP, folder=tmp_path)


def test_a_missing_record_raises_even_with_a_stale_one(monkeypatch, tmp_path):
    (tmp_path / "record.txt").write_text("0 0\n" * 40000)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {})
    with pytest.raises(SpiceError, match="wrote no record"):
        noise.transient(CS, DENSITIES, folder=tmp_path)


@pytest.mark.parametrize("text, match", [
    ("time v(top)\n0 0\n", "not a table"),
    ("0 0 0\n1e-9 0 0\n", "finite time and voltage"),
    ("0 nan\n1e-9 0\n", "finite time and voltage"),
    ("0 0\n1e-9 1e-5\n", "fewer than"),
    ("", "empty"),
])
def test_a_garbled_record_raises(tmp_path, text, match):
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(SpiceError, match=match):
        noise.read_record(tmp_path / "record.txt", 0.0, 100)


def test_no_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        noise.noise(CS, S_OPAMP, folder=tmp_path / "noise")
