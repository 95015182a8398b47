import json
import math
from pathlib import Path

import numpy as np
import pytest

from boma.cli import main
from boma.loop import LoopError, budget, caps, capsets, load, load_ports, requirements
from boma.loop.plan import _scaled
from boma.loop.records import record_set
from boma.loop.sim import Loop
from boma.loop.topology import Coefficients, Timing
from casework import deck_params

ROOT = Path(__file__).resolve().parents[1]
AUDIO4 = ROOT / "plans/audio4.json"
PORTS = ROOT / "plans/opamp_shared_ports.json"
CAPSETS = ROOT / "benches/opamp_shared/capsets.inc"
SLOTS = ("i2", "i3", "i4")


@pytest.fixture(scope="module")
def audio4():
    return load(AUDIO4)


# HAND VALUES

def test_gbw_and_slew_hand_values():
    # alpha = ln 4096 = 8.3178; 8.3178 / (2 pi x 0.5 x 63.1 ns) = 41.96 MHz; 2 pi x 41.96 MHz x 0.5 x 0.3 V = 39.5 V/us
    gbw = budget.gbw_hz(0.5, 63.1e-9)
    assert gbw == pytest.approx(41.96e6, rel=0.01)
    assert budget.slew_v_per_s(gbw, 0.5, 0.3) == pytest.approx(39.5e6, rel=0.01)
    assert budget.ALPHA == pytest.approx(8.318, abs=1e-3)


def test_settling_figure_by_hand():
    # e0 = dVo = 0.3 V, band 0.3/4096: ln(e0/band) = 8.318 time constants in 0.8 x 63.1 ns, so 41.96 / 0.8 MHz,
    # and eq. (4) gives 2 pi x 52.45 MHz x 0.5 x 0.3 V = 49.4 V/us
    found = budget.settling(0.5, 63.1e-9, 0.3, 0.3 / 4096, 0.3, kick=0.0, allowance=0.2)
    assert found["ln_e0_band"] == pytest.approx(8.318, abs=1e-3)
    assert found["gbw_hz"] == pytest.approx(52.45e6, rel=0.002)
    assert found["slew_v_per_s"] == pytest.approx(49.4e6, rel=0.002)
    assert found["t_slew_s"] == 0 and found["t_lin_s"] == pytest.approx(0.8 * 63.1e-9)
    assert found["allowance_s"] == pytest.approx(0.2 * 63.1e-9)
    assert found["demand"] == pytest.approx(8.318 / 0.5, abs=2e-3)


def test_a_kick_within_the_linear_range_costs_no_time():
    quiet = budget.settling(0.5, 63.1e-9, 0.3, 0.3 / 4096, 0.3, kick=0.15)
    assert quiet["t_slew_s"] == 0 and quiet["kick_over_linear"] == pytest.approx(1.0)
    assert quiet["gbw_hz"] == pytest.approx(budget.settling(0.5, 63.1e-9, 0.3, 0.3 / 4096, 0.3)["gbw_hz"])


@pytest.mark.parametrize("kick", [0.3, -0.3])
def test_a_kick_twice_the_linear_range_slews_one_time_constant(kick):
    # at the eq. (4) floor the pair is linear up to beta dVo = 0.15 V, so 0.3 V slews for (0.6 - 0.3) / SR = tau
    found = budget.settling(0.5, 63.1e-9, 0.3, 0.3 / 4096, 0.3, kick=kick)
    tau = 0.8 * 63.1e-9 / (math.log(4096) + 1)
    assert found["t_slew_s"] == pytest.approx(tau) and found["t_lin_s"] == pytest.approx(tau * math.log(4096))
    assert found["gbw_hz"] == pytest.approx(1 / (2 * math.pi * 0.5 * tau))
    assert found["t_slew_s"] == pytest.approx((abs(kick) / 0.5 - 0.3) / found["slew_v_per_s"])


def test_a_larger_move_needs_more_gbw_than_the_step():
    step = budget.settling(0.6, 63.1e-9, 0.2, 0.2 / 4096, 0.2)
    move = budget.settling(0.6, 63.1e-9, 0.4, 0.2 / 4096, 0.4)
    assert move["gbw_hz"] / step["gbw_hz"] == pytest.approx((math.log(4096) + math.log(2)) / math.log(4096))
    assert move["slew_v_per_s"] > 2 * step["slew_v_per_s"]


@pytest.mark.parametrize("arguments", [
    dict(e0=0.3 / 4096), dict(e0=0.3 / 8192), dict(allowance=1.0), dict(allowance=-0.1), dict(kick=math.nan),
    dict(beta=1.01), dict(e0=math.nan), dict(band=0.0), dict(dvo=0.0), dict(kick="0.1"),
])
def test_settling_refuses_what_has_no_figure(arguments):
    values = dict(beta=0.5, window=63.1e-9, e0=0.3, band=0.3 / 4096, dvo=0.3) | arguments
    with pytest.raises(LoopError):
        budget.settling(**values)


def test_band_is_two_to_the_minus_twelve_of_the_step():
    assert budget.band_of(0.4096) == pytest.approx(1e-4)
    with pytest.raises(LoopError):
        budget.band_of(math.inf)


# START STATES

def _state(kick, e0, demand, name):
    return {"kick_v": kick, "e0_v": e0, "demand": demand, "record": name}


@pytest.mark.parametrize("flip", [False, True])
def test_demand_and_kick_rankings_pick_different_states(flip):
    rows = [_state(-0.07, 0.33, 11.3, "moves far"), _state(0.62, 0.30, 11.2, "kicks hard"),
            _state(0.50, 0.20, 10.7, "kicks less"), _state(0.10, 0.25, 11.0, "in between")]
    rows = rows[::-1] if flip else rows
    chosen = budget.choose(rows, rows)
    assert [row["record"] for row in chosen] == ["moves far", "kicks hard", "kicks less"]
    assert [row["ranked_by"] for row in chosen] == ["demand", "kick", "kick"]


@pytest.mark.parametrize("flip", [False, True])
def test_the_worst_state_of_both_rankings_is_taken_once(flip):
    rows = [_state(0.62, 0.33, 11.3, "worst of both"), _state(0.60, 0.30, 11.2, "next"),
            _state(0.40, 0.20, 10.7, "last")]
    rows = rows[::-1] if flip else rows
    assert [row["record"] for row in budget.choose(rows, rows)] == ["worst of both", "next", "last"]


@pytest.mark.parametrize("flip", [False, True])
def test_near_equal_states_are_merged(flip):
    # within 5 % in both figures is one state (the mirror image too); 5.5 % in e0 alone is another
    rows = [_state(-0.07, 0.33, 11.3, "demand"), _state(0.62, 0.30, 11.2, "kick"),
            _state(-0.619, 0.30, 11.2, "mirror"), _state(0.61, 0.29, 11.1, "near"),
            _state(0.6, 0.30 * 1.055, 11.0, "apart in e0")]
    kicks = rows[::-1] if flip else rows
    assert [row["record"] for row in budget.choose(rows, kicks)] == ["demand", "kick", "apart in e0"]


def test_states_just_inside_the_merge_limit_are_one():
    rows = [_state(0.0, 0.5, 12.0, "demand"), _state(1.0, 0.3, 11.0, "kick"),
            _state(1.0 * 0.951, 0.3 * 0.951, 10.9, "just inside"), _state(0.949, 0.3, 10.8, "just past")]
    assert [row["record"] for row in budget.choose(rows, rows)] == ["demand", "kick", "just past"]


@pytest.mark.parametrize("rows", [[], [_state(0.6, 0.3, 11.0, "one"), _state(-0.6, 0.3, 11.0, "its mirror")]])
def test_too_few_distinct_states_are_refused(rows):
    with pytest.raises(LoopError):
        budget.choose(rows, rows)


def test_gain_floor_is_ten_times_the_osr():
    assert 20 * math.log10(budget.a0_min(128)) == pytest.approx(62.14, abs=0.01)


def test_ktc_of_one_capacitor_by_hand():
    # k T at 85 C = 1.380649e-23 x 358.15 = 4.9448e-21 J; two sides of 1 pF give 9.89e-9 V2 per sampling
    assert caps.ktc_differential(1e-12) == pytest.approx(9.89e-9, rel=0.05)


def test_input_referred_ktc_of_the_first_stage_by_hand(audio4):
    # Cs1 = Cdac1 = 3 pF: two phases and two sides, 4 kT (Cs + Cdac) / Cs^2 / OSR = 8 x 4.9448e-21 / 3e-12 / 128
    _, timing, coefficients = audio4
    b = coefficients.b
    noise = caps.StageNoise({"cs": b, "cdac": b}, caps.input_referred_gain(Loop(timing, coefficients), 1, 128), 128,
                            20e3, 20.0, 95.66e-9, budget.ALPHA, 0.0)
    assert noise.ktc(3e-12 / b) == pytest.approx(1.030e-10, rel=0.05)


def test_first_stage_gain_is_the_inverse_square_of_b(audio4):
    _, timing, coefficients = audio4
    assert caps.input_referred_gain(Loop(timing, coefficients), 1, 128) == pytest.approx(coefficients.b ** -2, rel=1e-9)


def test_later_stages_are_shaped_more(audio4):
    _, timing, coefficients = audio4
    loop = Loop(timing, coefficients)
    gains = [caps.input_referred_gain(loop, stage, 128) for stage in (1, 2, 3, 4)]
    assert gains == sorted(gains, reverse=True)


# WORST SLOT

@pytest.mark.parametrize("values, largest, expected", [
    ({"i2": 0.3, "i3": 0.5, "i4": 0.4}, True, "i3"),
    ({"i2": 0.4, "i3": 0.5, "i4": 0.3}, True, "i3"),
    ({"i2": 0.5, "i3": 0.3, "i4": 0.4}, False, "i3"),
    ({"i2": 0.4, "i3": 0.3, "i4": 0.5}, False, "i3"),
    ({"i2": 0.5, "i3": 0.5, "i4": 0.1}, True, "i2"),
])
def test_worst_picks_in_both_orders(values, largest, expected):
    assert budget.worst(values, largest) == expected


@pytest.mark.parametrize("values", [{}, {"i2": math.nan}, {"i2": 1.0, "i3": None}, {"i2": True}])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(LoopError):
        budget.worst(values)


def _rows(betas, loads, gbws, slews, demands):
    rows = {}
    for slot, beta, cl, gbw, slew, demand in zip(SLOTS, betas, loads, gbws, slews, demands):
        rows[slot] = {"beta": beta, "beta_cl_f": beta * cl, "gbw_hz": gbw, "slew_v_per_s": slew, "demand": demand}
    return rows


@pytest.mark.parametrize("betas, loads", [
    ((0.45, 0.59, 0.59), (0.72e-12, 0.66e-12, 0.41e-12)),
    ((0.59, 0.59, 0.45), (0.41e-12, 0.66e-12, 0.72e-12)),
])
def test_phase_margin_slot_is_the_largest_beta_times_load(betas, loads):
    # design review finding 2: the largest load and the largest beta x CL fall in different slots
    picks = budget.pick_worst(_rows(betas, loads, (1, 2, 3), (1, 2, 3), (1, 2, 3)))
    assert picks["phase_margin"] == "i3"
    assert max(zip(loads, SLOTS))[1] != "i3"


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_every_pick_follows_its_own_figure(order):
    betas = [(0.5, 0.6, 0.7)[i] for i in order]
    loads = [(0.3e-12, 0.5e-12, 0.2e-12)[i] for i in order]
    gbws = [(3.0, 1.0, 2.0)[i] for i in order]
    slews = [(1.0, 3.0, 2.0)[i] for i in order]
    demands = [(2.0, 1.0, 3.0)[i] for i in order]
    picks = budget.pick_worst(_rows(betas, loads, gbws, slews, demands))
    assert picks["gbw_eq3"] == SLOTS[order.index(0)]
    assert picks["gbw"] == SLOTS[order.index(0)]
    assert picks["slew"] == SLOTS[order.index(1)]
    assert picks["settling"] == SLOTS[order.index(2)]
    products = [b * c for b, c in zip(betas, loads)]
    assert picks["phase_margin"] == SLOTS[products.index(max(products))]


def test_demand_takes_the_larger_of_gbw_and_slew_growth():
    reference = budget.demand({2: 0.5, 3: 0.6}, {2: 0.4, 3: 0.2}, (1.0, 1.0))[1]
    assert reference == pytest.approx((2.0, 0.4))
    assert budget.demand({2: 0.4, 3: 0.6}, {2: 0.4, 3: 0.2}, reference)[0] == pytest.approx(1.25)
    assert budget.demand({2: 0.5, 3: 0.6}, {2: 0.2, 3: 0.6}, reference)[0] == pytest.approx(1.5)


def test_polarity_patterns_and_their_moves():
    found = list(budget.patterns([2, 3, 4]))
    assert len(found) == 4 and all(p[2] == 1 for p in found)
    moves = budget.moves_for({2: 1, 3: -1, 4: -1}, [2, 3, 4], [0.1, 0.2, 0.3], [0.9, 0.8, 0.7])
    assert moves == {2: 0.9, 3: 0.8, 4: 0.3}


# INPUT KICK

CELL = dict(ci=0.5e-12, cs=0.25e-12, cdac=0.25e-12, cres=0.0, cin=0.0, cout=0.0, cnext=0.35e-12)


def test_kick_of_an_empty_and_a_precharged_next_capacitor_by_hand():
    # design review finding 13's slot: previous +0.45 V, held +0.02 V, a 0.48 V step from Cs and Cdac.
    # Input node: vi (Cs + Cdac + Ci) - Ci vo = -0.24 pC/pF - Ci xheld; output node: Ci (vo - vi) + Cn vo = Ci xheld + Cn xnext.
    # Empty: vi = -0.2441 / 0.7059 = -0.3458 V. Precharged to 0.45 V: vi = -0.1515 / 0.7059 = -0.2146 V.
    weights = budget.kick_weights(**CELL)
    empty = weights[0] @ [0.45, 0.02, 0.48, 0.48, 0.0, 0.0]
    precharged = weights[0] @ [0.45, 0.02, 0.48, 0.48, 0.0, 0.45]
    assert empty == pytest.approx(-0.3458, abs=1e-3)
    assert precharged == pytest.approx(-0.2146, abs=1e-3)


def test_a_stiff_output_leaves_only_the_input_side():
    weights = budget.kick_weights(**dict(CELL, cout=1.0))
    expected = (0.5 * (0.45 - 0.02) - 0.25 * 0.48 - 0.25 * 0.48) / 1.0
    assert weights[0] @ [0.45, 0.02, 0.48, 0.48, 0.0, 0.0] == pytest.approx(expected, rel=1e-6)
    assert weights[1] @ [0.45, 0.02, 0.48, 0.48, 0.0, 0.0] == pytest.approx(0.45, rel=1e-6)


BANDS = {"i2": 1e-4, "i3": 5e-5, "i4": 5e-5}
BETAS = {"i2": 0.8, "i3": 0.6, "i4": 0.65}


def test_ranked_states_are_the_worst_by_demand_and_kick_and_end_where_the_loop_does(audio4):
    data, timing, coefficients = audio4
    loop = Loop(timing, coefficients)
    every = record_set(1, 40)
    chosen = [r for r in every if r.signal_bin == 0] + [r for r in every if r.signal_bin][:6]
    sets = {f"i{k}": dict(CELL, ci=1e-12, cs=coefficients.c[k - 2] * 1e-12, cdac=abs(coefficients.a[k - 1]) * 1e-12,
                          cres=abs(coefficients.g.get(k, 0.0)) * 1e-12) for k in (2, 3, 4)}
    weights = {slot: budget.kick_weights(**values) for slot, values in sets.items()}
    found = budget.starts(loop, chosen, -6.0, 3000, weights, {2: 1, 3: 1, 4: 1}, 1.2, BANDS, BETAS)
    for slot, values in sets.items():
        states = found[slot]["states"]
        assert [state["ranked_by"] for state in states] == ["demand", "kick", "kick"]
        assert states[0]["e0_v"] == pytest.approx(found[slot]["largest_e0_v"])
        kicks = [abs(state["kick_v"]) for state in states[1:]]
        assert kicks == sorted(kicks, reverse=True) and kicks[0] == pytest.approx(found[slot]["largest_kick_v"])
        for state in states:
            assert state["e0_v"] == pytest.approx(abs(state["final"] - state["xprev"]))
            assert state["demand"] == pytest.approx(math.log(state["e0_v"] / BANDS[slot]) / BETAS[slot])
            # the charge that Cs, Cdac and Cres give lands on Ci: the loop's next state, as the bench will see it
            moved = values["cs"] * state["xin"] + values["cdac"] * state["xdac"] + values["cres"] * state["xres"]
            assert state["final"] == pytest.approx(state["xheld"] + moved / values["ci"], abs=1e-9)
            assert state["kick_v"] == pytest.approx(weights[slot][0] @ [state[name] for name in (
                "xprev", "xheld", "xin", "xdac", "xres", "xnext")])
    assert found["i4"]["states"][0]["xnext"] == found["i4"]["states"][0]["xheld"]
    assert found["i2"]["states"][0]["xnext"] == 0
    assert abs(found["i3"]["states"][0]["xres"]) > 0

    # DC of both signs from mirrored histories gives mirror images, and only one of each pair is kept
    names = ("xprev", "xheld", "xin", "xdac", "xnext")
    for slot in SLOTS:
        vectors = [np.array([state[name] for name in names]) for state in found[slot]["states"]]
        for i, one in enumerate(vectors):
            for other in vectors[i + 1:]:
                assert not np.allclose(one, -other, atol=1e-3) and not np.allclose(one, other, atol=1e-3)


# CAPACITOR COUNTS

def test_counts_hold_every_ratio_within_the_tolerance():
    ci, found = caps.counts({"cs": 0.16849, "cdac": 0.08976}, 0.02)
    assert all(abs(found[name] / ci - ratio) <= 0.02 * ratio for name, ratio in (("cs", 0.16849), ("cdac", 0.08976)))
    smaller = [c for c in range(1, ci) if all(round(r * c) >= 1 and abs(round(r * c) / c - r) <= 0.02 * r
                                              for r in (0.16849, 0.08976))]
    assert smaller == []


def test_ratio_just_past_the_tolerance_needs_another_count():
    # 1 of 5 is 0.2: a ratio of 0.2039 is 1.9 % off and fits, 0.2041 is 2.0 % off and does not
    assert caps.counts({"cs": 0.2039}, 0.02)[0] == 5
    assert caps.counts({"cs": 0.2041}, 0.02)[0] != 5


def test_counts_refuse_ratios_that_no_count_reaches():
    with pytest.raises(LoopError, match="no integrating capacitor"):
        caps.counts({"cs": 0.001}, 0.02, most=64)


def test_a_resonator_below_one_unit_is_left_out():
    ci, cs, cdac, cres = caps.stage_counts(3, {"cs": 0.3618, "cdac": 0.1546, "cres": 0.00098})
    assert cres == 0 and ci < caps.MOST_UNITS
    ci, cs, cdac, cres = caps.stage_counts(3, {"cs": 0.3618, "cdac": 0.1546, "cres": 0.05})
    assert cres >= 1 and abs(cres / ci - 0.05) <= caps.TOLERANCE * 0.05


# BAD INPUT

@pytest.fixture(scope="module")
def ports():
    return caps.Ports(30e-15, 40e-15, 1e-16, 6e-17)


def _size(audio4, ports, **options):
    _, timing, coefficients = audio4
    ts = 1 / 5.12e6
    windows = {1: ts / 2 - 2e-9, 2: ts / 3 - 2e-9, 3: ts / 3 - 2e-9, 4: ts / 3 - 2e-9}
    vref = 1.2
    return caps.size(Loop(timing, coefficients), 128, 5.12e6, 20e3, 20.0, vref, -4.5, 1e-16, ports, windows,
                     budget.ALPHA, **options)


def test_noise_target_past_the_ceiling_is_refused(audio4, ports):
    # on the plan's coefficients 92 dB needs Ci1 of 59 pF; every further dB multiplies it by 1.26, so 94 dB needs
    # 94 pF and 95 dB 118 pF, past the 100 pF ceiling
    assert _size(audio4, ports, snr_db=94.0)[0][0].farads("ci") < caps.CEILING
    with pytest.raises(LoopError, match="ceiling"):
        _size(audio4, ports, snr_db=95.0)


def test_first_op_amp_noise_limit_by_hand(audio4):
    # with the state gain 1/b^2, an op-amp factor g = 2b (Cs = Cdac, no Cin) and a noise bandwidth of
    # ln 4096 / (4 x 95.66 ns) = 21.74 MHz, a 1e-11 V2 allowance at OSR 128 gives
    # 1e-11 / (4 x 21.74e6 / 128) = 1.472e-17 V2/Hz
    _, timing, coefficients = audio4
    b = coefficients.b
    noise = caps.StageNoise({"cs": b, "cdac": b}, caps.input_referred_gain(Loop(timing, coefficients), 1, 128), 128,
                            20e3, 20.0, 95.66e-9, budget.ALPHA, 0.0)
    assert noise.opamp_limit(1e-12, 1e-11) == pytest.approx(1.472e-17, rel=0.01)
    assert noise.opamp(1e-12, 1.472e-17, 1.472e-17) == pytest.approx(1e-11, rel=0.01)
    # flicker above the floor counts in band: a band mean twice the floor adds floor x (bw - 20 Hz) x g^2 / b^2
    assert noise.opamp(1e-12, 1e-17, 2e-17) - noise.opamp(1e-12, 1e-17, 1e-17) == pytest.approx(4 * 1e-17 * 19980,
                                                                                                 rel=1e-6)


def test_every_capacitor_is_a_whole_number_of_its_stage_unit(audio4, ports):
    stages, noise = _size(audio4, ports)
    for stage in stages:
        assert stage.unit >= caps.UNIT
        for name in ("ci", "cs", "cdac", "cres"):
            assert float(getattr(stage, name)).is_integer()
    assert noise["predicted_snr_db"] >= 92.0 - 1e-6


def test_noise_budget_is_taken_where_the_swings_are_scaled(audio4):
    # design review finding 29: at -4.5 dBFS the first stage would be sized 0.5 dB above the scaling amplitude
    data = audio4[0]
    assert data["noise"]["amplitude_dbfs"] == data["scaling"]["scaled_at_dbfs"] == -5.0
    assert data["noise"]["signal_v2"] == pytest.approx(caps.signal_power(data["scaling"]["vref_v"], -5.0))


def test_drawn_set_with_a_pole_outside_is_refused(audio4):
    # the plan's own counts hold the loop; three times stage 4's DAC capacitor still does (radius 0.996), four
    # times does not (1.39)
    data, timing, coefficients = audio4
    scaled = _scaled(coefficients, timing.order, *data["polarity_scale"]["chosen"]["scale"])
    stages = [caps.Stage(r["stage"], r["unit_f"], r["ci"], r["cs"], r["cdac"], r["cres"])
              for r in data["capacitors"]["stages"]]
    assert caps.drawn_loop(timing, scaled, stages)[1] == pytest.approx(data["capacitors"]["largest_pole_radius"])
    last = stages[-1]
    assert caps.drawn_loop(timing, scaled, stages[:-1] + [caps.Stage(4, last.unit, last.ci, last.cs, 3 * last.cdac)])[1] < 1
    with pytest.raises(LoopError, match="cannot hold the loop"):
        caps.drawn_loop(timing, scaled, stages[:-1] + [caps.Stage(4, last.unit, last.ci, last.cs, 4 * last.cdac)])


@pytest.mark.parametrize("values", [dict(ci=0.0, cs=1e-13, cdac=1e-13, cres=0.0, cin=1e-14),
                                    dict(ci=1e-13, cs=-1e-13, cdac=1e-13, cres=0.0, cin=1e-14),
                                    dict(ci=1e-13, cs=1e-13, cdac=math.inf, cres=0.0, cin=1e-14)])
def test_beta_of_an_impossible_set_is_refused(values):
    with pytest.raises(LoopError):
        budget.beta_of(**values)


@pytest.mark.parametrize("beta", [0.0, -0.1, 1.0001, math.nan])
def test_gbw_of_an_impossible_beta_is_refused(beta):
    with pytest.raises(LoopError):
        budget.gbw_hz(beta, 63.1e-9)


@pytest.mark.parametrize("drop", ["coefficients", "stages", "scaling", "sweep"])
def test_requirements_refuse_a_plan_without_its_parts(audio4, ports, drop):
    data = {key: value for key, value in audio4[0].items() if key != drop}
    with pytest.raises(LoopError, match="lacks"):
        requirements(data, ports)


def test_requirements_refuse_a_plan_without_swings(audio4, ports):
    data = dict(audio4[0], stages=[{key: value for key, value in stage.items() if key != "swing_v"}
                                   for stage in audio4[0]["stages"]])
    with pytest.raises(LoopError, match="swing"):
        requirements(data, ports)


@pytest.mark.parametrize("text", [None, "{", "[1, 2]", '{"cin_f": 1e-14}',
                                  '{"cin_f": "x", "cout_f": 1e-14, "noise_band_v2_per_hz": 1e-16, '
                                  '"noise_white_v2_per_hz": 1e-16}',
                                  '{"cin_f": -1e-14, "cout_f": 1e-14, "noise_band_v2_per_hz": 1e-16, '
                                  '"noise_white_v2_per_hz": 1e-16}'])
def test_missing_or_garbled_ports_file_is_refused(tmp_path, text):
    path = tmp_path / "ports.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError):
        load_ports(path)


def test_capsets_from_a_plan_without_requirements_write_nothing(tmp_path, capsys):
    plain = {key: value for key, value in json.loads(AUDIO4.read_text()).items()
             if key not in ("capacitors", "amplifiers", "start_states")}
    source = tmp_path / "plan.json"
    source.write_text(json.dumps(plain))
    target = tmp_path / "capsets.inc"
    assert main(["loop", "--plan", str(source), "--capsets", str(target)]) == 2
    assert "error:" in capsys.readouterr().err and not target.exists()


def test_noise_past_the_ceiling_leaves_no_file_behind(tmp_path, capsys):
    plan_file, sets = tmp_path / "plan.json", tmp_path / "capsets.inc"
    status = main(["loop", "--ports", str(PORTS), "--snr-db", "95", "-o", str(plan_file), "--capsets", str(sets)])
    assert status == 2 and "ceiling" in capsys.readouterr().err
    assert not plan_file.exists() and not sets.exists() and list(tmp_path.iterdir()) == []


# THE COMMITTED PLAN AND ITS INCLUDE

def test_committed_slots_follow_the_formulas(audio4):
    data = audio4[0]
    shared = data["amplifiers"]["shared"]
    for slot, row in shared["slots"].items():
        window = row["window_ns"] * 1e-9
        assert row["gbw_eq3_hz"] == pytest.approx(budget.ALPHA / (2 * math.pi * row["beta"] * window))
        assert row["band_v"] == pytest.approx(row["dvo_v"] / 4096)
        assert row["e0_v"] == max(state["e0_v"] for state in data["start_states"][slot])
        assert row["ln_e0_band"] == pytest.approx(math.log(row["e0_v"] / row["band_v"]))
        assert row["t_lin_ns"] + row["t_slew_ns"] == pytest.approx(0.8 * row["window_ns"])
        assert row["gbw_hz"] == pytest.approx(row["ln_e0_band"] / (2 * math.pi * row["beta"] * row["t_lin_ns"] * 1e-9))
        assert row["slew_dvo_v"] == max(row["dvo_v"], row["move_v"])
        assert row["slew_v_per_s"] == pytest.approx(2 * math.pi * row["gbw_hz"] * row["beta"] * row["slew_dvo_v"])
        assert row["window_ns"] == pytest.approx(63.104, abs=1e-3)
    assert shared["worst"]["gbw_eq3"] == min(shared["slots"], key=lambda s: shared["slots"][s]["beta"])
    assert shared["gbw_hz"] == max(row["gbw_hz"] for row in shared["slots"].values())
    assert shared["allowance"] == 0.2
    assert data["amplifiers"]["own"][0]["window_ns"] == pytest.approx(95.656, abs=1e-3)
    assert shared["a0_min_db"] == pytest.approx(62.14, abs=0.01)


def test_committed_capsets_are_the_plan_written_out(audio4):
    data = audio4[0]
    assert CAPSETS.read_text() == capsets.text(data, "plans/audio4.json")
    found = deck_params(CAPSETS)
    stages = {row["stage"]: row for row in data["capacitors"]["stages"]}
    for slot, row in data["amplifiers"]["shared"]["slots"].items():
        assert found[f"ci_{slot}"] == pytest.approx(stages[row["stage"]]["ci_f"], rel=1e-6)
        assert found[f"dvo_{slot}"] == pytest.approx(row["dvo_v"], abs=1e-5)
        for index in (1, 2, 3):
            assert found[f"xprev_{slot}_{index}"] == pytest.approx(data["start_states"][slot][index - 1]["xprev"],
                                                                   abs=1e-6)


def test_capsets_refuse_a_resonator_in_a_shared_slot(audio4):
    data = json.loads(json.dumps(audio4[0]))
    data["capacitors"]["stages"][2]["cres"] = 1
    with pytest.raises(LoopError, match="resonator"):
        capsets.text(data, "plans/audio4.json")


def test_capsets_refuse_a_slot_without_three_states(audio4):
    data = json.loads(json.dumps(audio4[0]))
    data["start_states"]["i3"] = data["start_states"]["i3"][:2]
    with pytest.raises(LoopError, match="not 3"):
        capsets.text(data, "plans/audio4.json")


def test_mirror_image_of_a_kept_state_is_left_out(audio4):
    _, timing, coefficients = audio4
    every = record_set(1, 40)
    mirrored = [r for r in every if r.signal_bin == 0 and r.sign * r.history == 1]
    chosen = mirrored + [r for r in every if r.signal_bin and r.history == 1][:4]
    assert len(mirrored) == 2
    weights = {slot: budget.kick_weights(**CELL) for slot in SLOTS}
    found = budget.starts(Loop(timing, coefficients), chosen, -6.0, 3000, weights, {2: 1, 3: 1, 4: 1}, 1.2, BANDS,
                          BETAS)
    for slot in SLOTS:
        records = [state["record"] for state in found[slot]["states"]]
        assert len(records) == 3 and not {"DC+ from +1", "DC- from -1"} <= set(records)
    # the two records give a worst-kick and a worst-e0 sample each, mirror images of the other record's
    with pytest.raises(LoopError, match="only 2"):
        budget.starts(Loop(timing, coefficients), mirrored, -6.0, 3000, weights, {2: 1, 3: 1, 4: 1}, 1.2, BANDS,
                      BETAS)
