import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from boma import kit
from boma.bench import run_bench, run_benches
from boma.spice import SpiceError
from casework import deck_params, figures, variant

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/opamp_shared"
CASES = ROOT / "tests/cases"
TT = kit.Corner()
SLOTS = ("i2", "i3", "i4")
WORKERS = 2

# the project's own rows
OWN_ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff/opamp_shared.toml").read_text())["spec"]}
PM_CM_MIN = OWN_ROWS["cmloop.pm_cm_deg_i2"]["min"]
T_CM_MAX = OWN_ROWS["cm.t_cm_ns_i2"]["max"]
BAND = 10e-3


# DECK PARAMETERS

CAPS = deck_params(BENCHES / "capsets.inc")
STATES = deck_params(BENCHES / "cm.sp")
TEDGE = deck_params(BENCHES / "bias.inc")["tedge"]


def cm_load(slot, cin):
    """Capacitance on each output in common mode: Cnext, and Ci in series with the summing node's own."""
    ci = CAPS[f"ci_{slot}"]
    shunt = CAPS[f"cs_{slot}"] + CAPS[f"cdac_{slot}"] + cin
    return CAPS[f"cnext_{slot}"] + ci * shunt / (ci + shunt)


# CLOSED FORMS

def cm_loop(acm, pc1, pc2, rc1=1, polarity=1, r2=1, cin=10e-15, slot="i2"):
    """Return ratio of tests/cases/cm_loop.spice: the divider's 2/3, the pole (or right-half-plane pole) at pc1,
    the pole at pc2 and the output resistance into the slot's load."""
    load = cm_load(slot, cin)
    return lambda f: polarity * (2 / 3) * acm / ((1 / rc1 + 1j * f / pc1) * (1 + 1j * f / pc2)
                                                 * (1 + 2j * math.pi * f * r2 * load))


def last_fall(loop):
    grid = np.logspace(3, 10, 70001)
    above = np.abs(loop(grid)) > 1
    index = np.nonzero(above[:-1] & ~above[1:])[0][-1]
    low, high = math.log(grid[index]), math.log(grid[index + 1])
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(loop(math.exp(middle))) > 1 else (low, middle)
    return math.exp(high)


def cm_margin(loop):
    """180 deg plus the phase at the last fall through unity, in [-180, 180) as the bench gives it."""
    crossing = last_fall(loop)
    return math.degrees(np.angle(loop(crossing))) % 360 - 180, crossing


def pc2_for_margin(acm, pc1, target):
    low, high = 1e6, 1e11
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if cm_margin(cm_loop(acm, pc1, middle))[0] < target else (low, middle)
    return high


def kick(found, slot, kcm):
    """Common-mode error just after the switch closes: the residual before it plus kcm times the output's step."""
    step = found[f"vod_end_{slot}"] - found[f"vod_start_{slot}"]
    return found[f"vocm_start_{slot}"], kcm * step


def decay_recovery_ns(found, slot, kcm, tau):
    residual, jump = kick(found, slot, kcm)
    error = residual * math.exp(-TEDGE / tau) + jump
    return error, 1e9 * tau * math.log(abs(error) / BAND) if abs(error) > BAND else 0.0


def ring_error(kcm, step, fring, qring, time):
    """Voltage across the inductor of a series RLC after a step of kcm times the output's step."""
    w0 = 2 * math.pi * fring
    sigma = w0 / (2 * qring)
    wd = math.sqrt(w0**2 - sigma**2)
    return kcm * step * np.exp(-sigma * time) * (np.cos(wd * time) - sigma / wd * np.sin(wd * time))


def kcm_for_recovery(target_ns, tau):
    """Kick gain that brings integrator 3's error back into the band target_ns after its switch closes."""
    step = STATES["x0_i3"] - STATES["x0_i2"]
    return BAND * math.exp(target_ns * 1e-9 / tau) / abs(step)


# MACRO MODELS

ACM, PC1 = 1.5e3, 1e4
PM_CM = {"cm_pm_low": 44.0, "cm_pm_high": 46.0}
LOADED = dict(acm=ACM, pc1=PC1, pc2=1e9, r2=30e3)
RHP = dict(acm=ACM, pc1=1e5, pc2=40e6, rc1=-1)
POSITIVE = dict(acm=ACM, pc1=PC1, pc2=100e6, polarity=-1)
TAU = 15e-9
RECOVERY_NS = {"recover_fast": T_CM_MAX - 1, "recover_slow": T_CM_MAX + 1}
RING = dict(kcm=0.1, fring=40e6, qring=1.5)
NEVER = dict(kcm=0.2, tau=100e-9)
OFFSET = {"offset_inside": 9.9e-3, "offset_outside": -10.1e-3}


def cases(folder):
    """Every bench run of this file as (key, deck, netlist), so that one pool runs them all."""
    runs = []
    for key, target in PM_CM.items():
        pc2 = pc2_for_margin(ACM, PC1, target)
        runs.append((key, "cmloop", variant(folder, "cm_loop", key, acm=ACM, pc1=PC1, pc2=pc2)))
    runs.append(("cm_pm_loaded", "cmloop", variant(folder, "cm_loop", "cm_pm_loaded", **LOADED)))
    runs.append(("cm_pm_rhp", "cmloop", variant(folder, "cm_loop", "cm_pm_rhp", **RHP)))
    runs.append(("cm_pm_positive", "cmloop", variant(folder, "cm_loop", "cm_pm_positive", **POSITIVE)))
    runs.append(("cm_pm_none", "cmloop", variant(folder, "cm_loop", "cm_pm_none", acm=1.2)))
    runs.append(("cm_pm_flat", "cmloop", variant(folder, "cm_loop", "cm_pm_flat", pc1=1e12, pc2=1e12)))
    runs.append(("cm_pm_no_cmn", "cmloop", CASES / "opamp_poles.spice"))
    for key, target in RECOVERY_NS.items():
        kcm = kcm_for_recovery(target, TAU)
        runs.append((key, "cm", variant(folder, "cm_decay", key, kcm=kcm, tau=TAU)))
    runs.append(("recover_ring", "cm", variant(folder, "cm_ring", "recover_ring", **RING)))
    runs.append(("recover_never", "cm", variant(folder, "cm_decay", "recover_never", **NEVER)))
    for key, offset in OFFSET.items():
        runs.append((key, "cm", variant(folder, "opamp_poles", key, cmoff=offset)))
    runs.append(("bistable", "cm", CASES / "cm_bistable.spice"))
    return runs


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb")
    runs = cases(folder)
    tasks = [dict(deck=BENCHES / f"{deck}.sp", cell_netlist=netlist, corner=TT, folder=folder / key, figures=())
             for key, deck, netlist in runs]
    return {key: result for (key, _, _), result in zip(runs, run_benches(tasks, workers=WORKERS))}


# COMMON-MODE LOOP

@pytest.mark.parametrize("key", PM_CM)
def test_cm_margin_either_side_of_the_limit(results, key):
    found = figures(results, key)
    expected, crossing = cm_margin(cm_loop(ACM, PC1, pc2_for_margin(ACM, PC1, PM_CM[key])))
    for slot in SLOTS:
        margin = found[f"pm_cm_deg_{slot}"]
        assert margin == pytest.approx(expected, abs=0.1)
        assert found[f"f_cm_mhz_{slot}"] == pytest.approx(crossing / 1e6, rel=0.005)
        assert (margin >= PM_CM_MIN) == (key == "cm_pm_high")


def test_cm_margin_follows_each_slots_load(results):
    found = figures(results, "cm_pm_loaded")
    margins = {slot: cm_margin(cm_loop(slot=slot, **LOADED))[0] for slot in SLOTS}
    assert margins["i4"] - margins["i2"] > 3
    for slot in SLOTS:
        assert found[f"pm_cm_deg_{slot}"] == pytest.approx(margins[slot], abs=0.1)


def test_cm_margin_of_a_loop_that_starts_at_minus_180_deg(results):
    # like the cell, whose common mode also feeds back positively through the input pair's tail
    found = figures(results, "cm_pm_rhp")
    loop = cm_loop(**RHP)
    assert abs(math.degrees(np.angle(loop(1e3)))) > 170
    expected, crossing = cm_margin(loop)
    assert 30 < expected < 80
    for slot in SLOTS:
        assert found[f"pm_cm_deg_{slot}"] == pytest.approx(expected, abs=0.1)
        assert found[f"f_cm_mhz_{slot}"] == pytest.approx(crossing / 1e6, rel=0.005)


def test_positive_feedback_gives_a_negative_margin(results):
    found = figures(results, "cm_pm_positive")
    expected, _ = cm_margin(cm_loop(**POSITIVE))
    assert expected < -90
    for slot in SLOTS:
        assert found[f"pm_cm_deg_{slot}"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("key", ["cm_pm_none", "cm_pm_flat"])
def test_cm_loop_without_a_unity_crossing_fails(results, key):
    with pytest.raises(SpiceError, match="no unity crossing"):
        figures(results, key)


def test_cm_loop_of_a_cell_without_cmn_fails(results):
    with pytest.raises(SpiceError):
        figures(results, "cm_pm_no_cmn")


# RECOVERY

# On the plan's i2 set (Ci 3.39 pF) the closed form, which leaves out the switches' 50 ohm, reads 0.13 ns late.
RECOVERY_MISS = pytest.mark.xfail(strict=True, reason="listed miss: on the plan's capacitor sets the closed form reads "
                                  "34.44 and 36.44 ns where the bench reads 34.31 and 36.31 ns (tolerance 0.1 ns)")


@pytest.mark.parametrize("key", [pytest.param(key, marks=RECOVERY_MISS) for key in RECOVERY_NS])
def test_recovery_either_side_of_the_limit(results, key):
    found = figures(results, key)
    kcm = kcm_for_recovery(RECOVERY_NS[key], TAU)
    errors = {}
    for slot in SLOTS:
        errors[slot], expected_ns = decay_recovery_ns(found, slot, kcm, TAU)
        assert found[f"t_cm_ns_{slot}"] == pytest.approx(expected_ns, abs=0.1)

        # the switch's own transient adds a few percent to the peak of the kick
        assert abs(errors[slot]) <= found[f"cm_jump_mv_{slot}"] / 1000 < 1.1 * abs(errors[slot])
    assert (found["t_cm_ns_i3"] <= T_CM_MAX) == (key == "recover_fast")

    # kicks of both signs, so the jump is read as a magnitude
    assert errors["i2"] > BAND and errors["i3"] < -BAND


def test_recovery_takes_the_last_exit_from_the_band(results):
    found = figures(results, "recover_ring")
    time = np.linspace(0, 63e-9, 630001)
    for slot in SLOTS:
        step = found[f"vod_end_{slot}"] - found[f"vod_start_{slot}"]
        error = ring_error(step=step, time=time, **RING)
        outside = np.abs(error) > BAND
        last_ns, first_ns = 1e9 * time[np.nonzero(outside)[0][-1]], 1e9 * time[np.nonzero(~outside)[0][0]]
        assert last_ns - first_ns > 5
        assert found[f"t_cm_ns_{slot}"] == pytest.approx(last_ns, abs=0.3)


def test_an_error_still_outside_the_band_at_the_slots_end_fails(results):
    found = figures(results, "recover_never")
    for slot in SLOTS:
        assert found[f"cm_err_mv_{slot}"] > 1000 * BAND
        assert found[f"t_cm_ns_{slot}"] > T_CM_MAX


@pytest.mark.parametrize("key", OFFSET)
def test_a_steady_offset_just_either_side_of_the_band(results, key):
    found = figures(results, key)
    for slot in SLOTS:
        assert found[f"cm_jump_mv_{slot}"] == pytest.approx(1000 * abs(OFFSET[key]), abs=0.01)
        assert (found[f"t_cm_ns_{slot}"] == 0) == (key == "offset_inside")
        assert (found[f"t_cm_ns_{slot}"] <= T_CM_MAX) == (key == "offset_inside")


# DC SOLUTION

def test_a_start_in_the_wrong_common_mode_state_is_tried_again(results):
    # the zero start of cm_bistable lands 0.4 V low with the right differential output
    found = figures(results, "bistable")
    cmoff = 1000 * deck_params(CASES / "cm_bistable.spice")["cmoff"]
    for slot in SLOTS:
        assert found[f"vod_end_{slot}"] == pytest.approx(STATES[f"x0_{slot}"], abs=2e-3)
        assert found[f"cm_err_mv_{slot}"] == pytest.approx(cmoff, abs=0.05)


# INPUTS

@pytest.mark.parametrize("deck", ["cm", "cmloop"])
def test_a_missing_or_garbled_cell_fails(tmp_path, deck):
    with pytest.raises(SpiceError):
        run_bench(BENCHES / f"{deck}.sp", tmp_path / "none.spice", TT, folder=tmp_path / "none")

    text = (CASES / "cm_loop.spice").read_text()
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(SpiceError):
        run_bench(BENCHES / f"{deck}.sp", truncated, TT, folder=tmp_path / "truncated")

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("Rc1 cmn vss {rc1}", "Rc1 cmn vss {rc1"))
    with pytest.raises(SpiceError):
        run_bench(BENCHES / f"{deck}.sp", garbled, TT, folder=tmp_path / "garbled")


def test_every_slot_has_the_same_own_rows():
    for slot in SLOTS:
        assert OWN_ROWS[f"cmloop.pm_cm_deg_{slot}"]["min"] == PM_CM_MIN
        assert OWN_ROWS[f"cm.t_cm_ns_{slot}"]["max"] == T_CM_MAX
        assert OWN_ROWS[f"cm.t_cm_ns_{slot}"]["at"] == {"temp": [-40, 27, 85]}
