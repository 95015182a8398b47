import math

import numpy as np
import pytest

from boma.gmid import sizer
from boma.opamp import gbwcheck, iterate

TT = ("tt", 27.0)
FF = ("ff", -40.0)


def slot_rules(slots):
    return sizer.Rules(gbw_hz=40e6, noise_v2_per_hz=3e-16, a0_db=62.0, slots=slots)


def figures(point, pm_by_slot, gbw=50e6):
    one = sizer.PointFigures(point, {}, {}, 1e-12, 2e3, 50e-15, gbw_hz=gbw, slew_first=100e6, gain_db=65.0,
                             headroom={"m1": 0.02}, swing_v=1.4, noise=2e-16)
    one.slots = {name: {"pm_deg": pm, "p2_ratio": 3.0, "slew_second": 100e6, "beta": 0.7, "cl_f": 1e-12,
                        "crossover_hz": 40e6, "p2_hz": 120e6} for name, pm in pm_by_slot.items()}
    return one


# PICKER

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    values = [("a", 61.0), ("b", 58.0)]
    picked = dict(values[k] for k in order)
    assert sizer.worst(picked, "min") == (58.0, "b")
    assert sizer.worst(picked, "max") == (61.0, "a")


@pytest.mark.parametrize("swap", [False, True])
def test_margin_slot_is_the_model_s_not_the_largest_load(swap):
    """Largest CL in i3, largest beta x CL in i2 and largest beta in i4: the phase-margin row follows the solved
    margins, which put the worst in i4 (or i2 when swapped), whatever the loads say."""
    slots = [sizer.Slot("i2", 3.8e-12, 0.6e-12, 0.3e-12, 0.1e-12, 60e6),
             sizer.Slot("i3", 0.2e-12, 1.0e-12, 0.5e-12, 0.9e-12, 40e6),
             sizer.Slot("i4", 0.5e-12, 0.01e-12, 0.01e-12, 0.05e-12, 35e6)]
    loads = {slot.name: slot.load(60e-15) for slot in slots}
    betas = {slot.name: slot.beta(60e-15) for slot in slots}
    assert max(loads, key=loads.get) == "i3"
    assert max(betas, key=betas.get) == "i4"
    assert max(loads, key=lambda name: loads[name] * betas[name]) == "i2"
    pm = {"i2": 70.0, "i3": 75.0, "i4": 62.0}
    if swap:
        pm = {"i2": 62.0, "i3": 75.0, "i4": 70.0}
    found = {TT: figures(TT, {k: v + 5 for k, v in pm.items()}), FF: figures(FF, pm)}
    rows = sizer.margins(found, sizer.Design(30e-6, 1.0, 5, 70e-6, 0.35, 10, 18.0, 1.5), slot_rules(slots))
    worst_slot = "i2" if swap else "i4"
    assert rows[f"pm_{worst_slot}"][:3] == (62.0, 60.0, FF)
    assert all(rows[name][3] for name in rows)


def test_rules_just_past_each_limit():
    slots = [sizer.Slot("i2", 1e-12, 0.2e-12, 0.2e-12, 0.1e-12, 60e6)]
    design = sizer.Design(30e-6, 1.0, 5, 70e-6, 0.35, 10, 18.0, 1.5)
    inside = {FF: figures(FF, {"i2": 60.01})}
    outside = {FF: figures(FF, {"i2": 59.99})}
    assert sizer.margins(inside, design, slot_rules(slots))["pm_i2"][3]
    assert not sizer.margins(outside, design, slot_rules(slots))["pm_i2"][3]
    assert sizer.failed(sizer.margins(outside, design, slot_rules(slots))) == ["pm_i2"]


# MODEL AGAINST HAND CALCULATION

def two_stage():
    nothing = {"gds": 0.0, "gmb": 0.0, "cdb": 0.0, "cgd": 0.0, "cgs": 0.0, "cjs": 0.0}
    return {"m1": {**nothing, "gm": 400e-6, "gds": 4e-6, "cdb": 5e-15},
            "m3": {**nothing, "gds": 10e-6, "cdb": 10e-15},
            "m3c": {**nothing, "gm": 500e-6, "gds": 20e-6, "cgs": 20e-15},
            "m6": {**nothing, "gm": 1e-3, "gds": 20e-6, "cgs": 30e-15},
            "m7": {**nothing, "gds": 10e-6, "cdb": 10e-15}}


def test_unity_gain_frequency_is_gm1_over_2_pi_cc():
    dev = two_stage()
    cc = 1e-12
    gain, poles = sizer.response(dev, cc, 1.0 / dev["m6"]["gm"], 0.5e-12, 0.0)
    frequency = sizer.FREQUENCIES
    k = np.searchsorted(frequency, 2e6)
    hand = dev["m1"]["gm"] / (2 * math.pi * cc)
    assert abs(gain[k]) * frequency[k] == pytest.approx(hand, rel=0.05)
    assert abs(gain[k]) * frequency[k] != pytest.approx(hand / (2 * math.pi), rel=0.5)
    # DC gain: the first stage's gm over its output conductance, the cascode multiplying the load's resistance
    first = dev["m1"]["gm"] / (dev["m1"]["gds"] + dev["m3"]["gds"] * dev["m3c"]["gds"] / dev["m3c"]["gm"])
    second = dev["m6"]["gm"] / (dev["m6"]["gds"] + dev["m7"]["gds"])
    assert abs(gain[0]) == pytest.approx(first * second, rel=0.05)
    assert poles[0] == pytest.approx(hand / (first * second), rel=0.1)


def test_phase_margin_of_a_known_loop():
    frequency = sizer.FREQUENCIES
    s = 2j * np.pi * frequency
    p1, p2 = 2 * np.pi * 1e4, 2 * np.pi * 100e6
    gain = 1e4 / ((1 + s / p1) * (1 + s / p2))
    crossover, pm = sizer.loop_margins(gain, 0.5)
    w = 2 * np.pi * crossover
    assert abs(0.5 * 1e4 / ((1 + 1j * w / p1) * (1 + 1j * w / p2))) == pytest.approx(1, rel=0.02)
    assert pm == pytest.approx(180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)), abs=0.5)
    with pytest.raises(sizer.SizingError):
        sizer.loop_margins(gain * 1e-9, 0.5)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(Exception, match="nokit|no such|not found|No such|missing|cannot"):
        sizer.Devices(tmp_path, points=(TT,))


# GBW AND SLEW CHECK

@pytest.mark.parametrize("scale,within", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_check_edges_in_both_directions(scale, within):
    predicted = {"i2": {"gbw_hz": 50e6, "slew_v_per_s": 80e6}}
    measured = {"i2": {"gbw_hz": 50e6 * scale, "slew_v_per_s": 80e6}}
    rows = gbwcheck.compare(predicted, measured)
    assert rows[0][-1] is within and rows[1][-1] is True


@pytest.mark.parametrize("measured", [{"i2": {"gbw_hz": 50e6}}, {"i2": {"gbw_hz": float("nan"), "slew_v_per_s": 1.0}},
                                      {"i3": {"gbw_hz": 50e6, "slew_v_per_s": 80e6}}, {}])
def test_check_refuses_missing_or_garbled_measures(measured):
    with pytest.raises(gbwcheck.CheckError):
        gbwcheck.compare({"i2": {"gbw_hz": 50e6, "slew_v_per_s": 80e6}}, measured)


def test_run_without_a_measure_fails():
    slot = sizer.Slot("i2", 1e-12, 0.2e-12, 0.2e-12, 0.1e-12, 60e6)
    values = {"f_cross": 40e6, "loop_low": 7.0, "vd_start": 0.0, "vd_end": -0.6, "t_low": 21e-9}
    with pytest.raises(gbwcheck.CheckError, match="t_high"):
        gbwcheck.figures(values, slot)
    found = gbwcheck.figures({**values, "t_high": 25e-9}, slot)
    feedback = 1 / 1.4
    assert found["gbw_hz"] == pytest.approx(7.0 / feedback * 4e6)
    assert found["slew_v_per_s"] == pytest.approx(0.4 * 0.6 / 4e-9)


# PLAN ITERATION

@pytest.mark.parametrize("flip", [False, True])
def test_largest_move_in_both_orders(flip):
    before = {"i2": (0.78, 1.00e-12), "i3": (0.65, 0.42e-12)}
    after = {"i2": (0.79, 1.00e-12), "i3": (0.65, 0.45e-12)}
    if flip:
        before, after = after, before
    move, where = iterate.largest_move(before, after)
    assert where == ("i3", "CL")
    assert move == pytest.approx(abs(after["i3"][1] / before["i3"][1] - 1))


def test_plans_with_other_slots_fail():
    with pytest.raises(iterate.IterationError):
        iterate.largest_move({"i2": (0.7, 1e-12)}, {"i3": (0.7, 1e-12)})


# COMMITTED DESIGN AGAINST NGSPICE

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def committed_rows(tmp_path_factory):
    import json

    from boma.loop import load
    report = json.loads((ROOT / "cells/opamp_shared.sizing.json").read_text())
    rules = sizer.rules_from_plan(load(ROOT / "plans/audio4.json")[0])
    folder = tmp_path_factory.mktemp("gbwcheck")
    predicted = gbwcheck.predicted(gbwcheck.design_of(report), rules, ROOT / "build/lut",
                                   sizer.passive_factors(folder / "passives"))
    return {(row[0], row[1]): row for row in gbwcheck.compare(predicted, gbwcheck.measured(
        ROOT / "cells/opamp_shared.spice", rules, folder / "runs"))}


@pytest.mark.parametrize("slot", ["i2", "i3", "i4"])
def test_predicted_gbw_within_15_percent(committed_rows, slot):
    assert committed_rows[(slot, "gbw_hz")][-1], committed_rows[(slot, "gbw_hz")]


def test_predicted_slew_of_i2_within_15_percent(committed_rows):
    assert committed_rows[("i2", "slew_v_per_s")][-1], committed_rows[("i2", "slew_v_per_s")]


@pytest.mark.xfail(strict=True, reason="listed miss: the step's slope in i3 and i4 is 1.46 and 1.60 times the predicted "
                   "Itail/Cc, because the CMFB drives the tail and raises its current while the outputs slew apart")
@pytest.mark.parametrize("slot", ["i3", "i4"])
def test_predicted_slew_of_i3_and_i4_within_15_percent(committed_rows, slot):
    assert committed_rows[(slot, "slew_v_per_s")][-1], committed_rows[(slot, "slew_v_per_s")]


# MACRO-MODEL

def macro_values(**changes):
    values = {f"t_settle_ns_i{k}_{j}": 30.0 + k + j for k in (2, 3, 4) for j in (1, 2, 3)}
    values |= {f"slew_ns_i{k}_{j}": float(j) for k in (2, 3, 4) for j in (1, 2, 3)}
    values.update(changes)
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_macro_results_take_the_slowest_state_in_both_orders(order):
    from boma.opamp import macro
    values = macro_values(t_settle_ns_i2_1=50.0 if order == 1 else 20.0, t_settle_ns_i2_3=20.0 if order == 1 else 50.0)
    found = macro.results(values, 63.1e-9)
    assert found["i2"]["settle_ns"] == 50.0
    assert found["i3"]["slew_share"] == pytest.approx(3.0 / 63.1)


@pytest.mark.parametrize("broken", [{"t_settle_ns_i3_2": None}, {"slew_ns_i4_1": float("nan")}])
def test_macro_results_refuse_missing_or_garbled_figures(broken):
    from boma.opamp import macro
    values = macro_values(**{key: value for key, value in broken.items() if value is not None})
    for key, value in broken.items():
        if value is None:
            del values[key]
    with pytest.raises(macro.MacroError):
        macro.results(values, 63.1e-9)


def test_macro_model_against_the_settle_bench(tmp_path):
    """The macro-model's settling at the slowest point against the settle bench on the sized schematic, the second
    simulation of the same states, within 10 % in every slot."""
    import json

    from boma import kit
    from boma.bench import run_bench
    from boma.loop import load
    from boma.opamp import macro
    report = json.loads((ROOT / "cells/opamp_shared.sizing.json").read_text())
    plan = load(ROOT / "plans/audio4.json")[0]
    rules = sizer.rules_from_plan(plan)
    design = gbwcheck.design_of(report)
    devices = sizer.Devices(ROOT / "build/lut", points=(sizer.SLOWEST,))
    one = sizer.evaluate_point(devices, sizer.SLOWEST, design, rules, sizer.passive_factors(tmp_path / "passives"))
    predicted = macro.settle(one, design, tmp_path / "macro", plan["clock"]["switch_closed_ns"] * 1e-9)
    bench = run_bench(ROOT / "benches/opamp_shared/settle.sp", ROOT / "cells/opamp_shared.spice",
                      kit.signoff_corner(*sizer.SLOWEST), folder=tmp_path / "bench")
    for slot in macro.SLOTS:
        assert predicted[slot]["settle_ns"] == pytest.approx(bench[f"t_settle_ns_{slot}"], rel=0.10), slot
        assert predicted[slot]["settle_ns"] != pytest.approx(2 * bench[f"t_settle_ns_{slot}"], rel=0.10), slot
        assert predicted[slot]["slew_share"] <= macro.SLEW_SHARE_MAX
