import math
import re
import tomllib
from pathlib import Path

import pytest

from boma import kit
from boma.bench import run_bench, run_benches
from boma.spice import SpiceError
from casework import variant

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/opamp_shared/startup.sp"
CASES = ROOT / "tests/cases"
TT = kit.Corner()
WORKERS = 2

ROWS = {row["figure"]: row for row in tomllib.loads((ROOT / "signoff/opamp_shared.toml").read_text())["spec"]}
LIMIT_US = ROWS["startup.t_out_us"]["max"]
assert ROWS["startup.t_idd_us"]["max"] == LIMIT_US
FIGURES = ("vout_err_mv", "t_out_us", "idd_err_pct", "t_idd_us", "idd_op_ua")


# DECK SETTINGS

def deck_param(name):
    match = re.search(rf"^\.param\b.*?\b{name}=(\S+)", DECK.read_text(), re.M)
    scale = {"u": 1e-6, "m": 1e-3, "": 1}
    number, unit = re.fullmatch(r"([\d.]+)(u|m)?", match[1]).groups()
    return float(number) * scale[unit or ""]


RAMP = deck_param("tramp")
STOP = deck_param("tstop")
BAND = deck_param("vout_band")
TOLERANCE = deck_param("idd_tol")
VCM = 0.55
IREF = 10e-6
ISUP = 300e-6
IDD = ISUP + IREF


# CLOSED FORMS
# A first-order lag of a ramp from 0 to 1 over RAMP trails the final value by
# tau/RAMP (exp(RAMP/tau) - 1) exp(-t/tau) once the ramp is over.

def lag_error(tau, time):
    assert time >= RAMP
    return tau / RAMP * math.expm1(RAMP / tau) * math.exp(-time / tau)


def exit_time(tau, error):
    """When the lag's trailing error falls to `error` (of full scale), after the ramp."""
    time = tau * math.log(tau / RAMP * math.expm1(RAMP / tau) / error)
    assert time >= RAMP
    return time


def output_us(tau, offset=0.0):
    return 1e6 * exit_time(tau, (BAND + offset) / VCM)


def supply_us(tau):
    return 1e6 * exit_time(tau, TOLERANCE * IDD / ISUP)


def tau_for(settle, target_us):
    low, high = 0.05e-6, 20e-6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if settle(middle) < target_us else (low, middle)
    return high


def tau_for_final(scale, final):
    """The lag whose trailing error at the end of the run is `final` (of full scale `scale`)."""
    low, high = 0.5e-6, 100e-6
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if scale * lag_error(middle, STOP) < final else (low, middle)
    return high


# MACRO MODELS

FAST = 0.3e-6
TAU_OUT = {"fast": tau_for(output_us, LIMIT_US - 0.1), "slow": tau_for(output_us, LIMIT_US + 0.1)}
TAU_IDD = {"fast": tau_for(supply_us, LIMIT_US - 0.1), "slow": tau_for(supply_us, LIMIT_US + 0.1)}
OFFSETS = {"offset_p": (9.9e-3, -3e-3), "offset_n": (-3e-3, 9.9e-3)}
PAST = {"past_p": (10.1e-3, 0.0), "past_n": (0.0, -10.1e-3)}
OUT_FINAL = {"out_end_in": 0.99 * BAND, "out_end_out": 1.01 * BAND}
IDD_FINAL = {"idd_end_in": 0.99 * TOLERANCE * IDD, "idd_end_out": 1.01 * TOLERANCE * IDD}


def cases(folder):
    runs = [
        # the slow output is outp in one run and outn in the other
        ("lag_fast", variant(folder, "startup_lag", "lag_fast", taup=TAU_OUT["fast"], taun=FAST, taui=TAU_IDD["fast"])),
        ("lag_slow", variant(folder, "startup_lag", "lag_slow", taup=FAST, taun=TAU_OUT["slow"], taui=TAU_IDD["slow"])),
    ]
    for key, (offp, offn) in {**OFFSETS, **PAST}.items():
        runs.append((key, variant(folder, "startup_lag", key, offp=offp, offn=offn)))
    for key, final in OUT_FINAL.items():
        runs.append((key, variant(folder, "startup_lag", key, taup=tau_for_final(VCM, final))))
    for key, final in IDD_FINAL.items():
        runs.append((key, variant(folder, "startup_lag", key, taui=tau_for_final(ISUP, final))))
    runs.append(("latch_bias_off", variant(folder, "startup_latch", "latch_bias_off", ifix=0.0, icm=ISUP)))
    runs.append(("latch_bias_on", variant(folder, "startup_latch", "latch_bias_on", ifix=ISUP, icm=0.0)))
    runs.append(("cm_off", variant(folder, "startup_lag", "cm_off", offp=0.2, offn=0.2)))
    return runs


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    runs = cases(folder)
    tasks = [dict(deck=DECK, cell_netlist=netlist, corner=TT, folder=folder / key, figures=FIGURES) for key, netlist in runs]
    found = run_benches(tasks, workers=WORKERS)
    return {key: (result, folder / key / "startup.log") for (key, _), result in zip(runs, found)}


def figures(results, key):
    result, _ = results[key]
    if isinstance(result, Exception):
        raise result
    return result


def log_errors(results, key):
    result, log = results[key]
    assert isinstance(result, SpiceError)
    return [line.strip() for line in log.read_text().splitlines() if line.startswith("error:")]


# START-UP TIMES

@pytest.mark.parametrize("speed", ["fast", "slow"])
def test_lag_either_side_of_the_limit(results, speed):
    found = figures(results, f"lag_{speed}")
    out_us = output_us(TAU_OUT[speed])
    idd_us = supply_us(TAU_IDD[speed])
    assert out_us > output_us(FAST) + 1
    assert found["t_out_us"] == pytest.approx(out_us, abs=0.01)
    assert found["t_idd_us"] == pytest.approx(idd_us, abs=0.01)
    assert found["idd_op_ua"] == pytest.approx(1e6 * IDD, abs=1e-3)
    assert (found["t_out_us"] <= LIMIT_US) == (speed == "fast")
    assert (found["t_idd_us"] <= LIMIT_US) == (speed == "fast")


@pytest.mark.parametrize("key", OFFSETS)
def test_worst_output_in_both_orders(results, key):
    found = figures(results, key)
    assert found["vout_err_mv"] == pytest.approx(9.9, abs=0.01)
    # the output offset away from its approach leaves the band last
    assert found["t_out_us"] == pytest.approx(output_us(FAST, -3e-3), abs=0.01)
    assert output_us(FAST, -3e-3) > output_us(FAST, 9.9e-3) + 0.1


@pytest.mark.parametrize("key", PAST)
def test_output_just_outside_the_band_fails(results, key):
    errors = log_errors(results, key)
    assert errors == ["error: the outputs end outside the band around vcm"]


def test_output_that_arrives_late_fails_the_row(results):
    found = figures(results, "out_end_in")
    tau = tau_for_final(VCM, OUT_FINAL["out_end_in"])
    assert found["vout_err_mv"] == pytest.approx(1000 * OUT_FINAL["out_end_in"], abs=0.01)
    assert found["t_out_us"] == pytest.approx(output_us(tau), abs=0.05)
    assert found["t_out_us"] > LIMIT_US


def test_output_that_never_arrives_fails(results):
    assert log_errors(results, "out_end_out") == ["error: the outputs end outside the band around vcm"]


def test_supply_that_arrives_late_fails_the_row(results):
    found = figures(results, "idd_end_in")
    tau = tau_for_final(ISUP, IDD_FINAL["idd_end_in"])
    assert found["idd_err_pct"] == pytest.approx(100 * IDD_FINAL["idd_end_in"] / IDD, abs=1e-3)
    assert found["t_idd_us"] == pytest.approx(supply_us(tau), abs=0.05)
    assert found["t_idd_us"] > LIMIT_US


def test_supply_that_never_arrives_fails(results):
    errors = log_errors(results, "idd_end_out")
    assert errors == ["error: the supply current ends away from the reference operating point"]


# SECOND STABLE STATE

def test_outputs_latched_with_the_bias_off_fail_both_checks(results):
    errors = log_errors(results, "latch_bias_off")
    assert errors == ["error: the outputs end outside the band around vcm",
                      "error: the supply current ends away from the reference operating point"]
    log = results["latch_bias_off"][1].read_text()
    # the reference is the intended point, not the latched one that the run reaches
    assert float(re.search(r"^idd_op_ua = (\S+)", log, re.M)[1]) == pytest.approx(1e6 * IDD, abs=1e-3)
    assert float(re.search(r"^vout_err_mv = (\S+)", log, re.M)[1]) > 500


def test_outputs_latched_with_the_bias_on_fail(results):
    errors = log_errors(results, "latch_bias_on")
    assert errors == ["error: the outputs end outside the band around vcm"]
    log = results["latch_bias_on"][1].read_text()
    # only the reference current ramps, so the supply is within tolerance once it is 1 % short
    expected_us = 1e6 * RAMP * (1 - TOLERANCE * IDD / IREF)
    assert float(re.search(r"^t_idd_us = (\S+)", log, re.M)[1]) == pytest.approx(expected_us, abs=0.01)


# BAD INPUT

def test_reference_off_the_common_mode_point_fails(results):
    assert log_errors(results, "cm_off") == ["error: no DC solution at the common-mode point"]


def test_deck_starts_from_zero():
    text = DECK.read_text()
    assert not re.search(r"^\s*\.ic\b", text, re.M | re.I)
    control = text[text.index(".control"):]
    tran = re.search(r"^\s*tran\b.*$", control, re.M)
    assert tran and tran[0].split()[-1] == "uic"
    # the only nodeset is back at zero, and reloaded, when the run starts
    before = control[: tran.start()]
    assert re.findall(r"alterparam nodeset_on=(\S+)", before)[-1] == "0"
    assert before.rindex("reset") > before.rindex("alterparam")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SpiceError, match="no cell netlist"):
        run_bench(DECK, tmp_path / "absent.spice", TT, folder=tmp_path / "run", figures=FIGURES)


@pytest.mark.parametrize("damage", ["truncated", "unbalanced"])
def test_garbled_netlist_raises(tmp_path, damage):
    text = (CASES / "startup_lag.spice").read_text()
    text = {"truncated": text[: len(text) // 2], "unbalanced": text.replace("{taup/1k}", "{taup/1k")}[damage]
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError):
        run_bench(DECK, netlist, TT, folder=tmp_path / "run", figures=FIGURES)
