import json
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from boma.loop import LoopError, load, load_ports, plan, requirements, write
from boma.loop.ntf import gain_at, optimal_zero_positions, out_of_band_gain, synthesize
from boma.loop.scale import rescale
from boma.loop.sim import Loop, update
from boma.loop.topology import Coefficients, Timing, realise

ROOT = Path(__file__).resolve().parents[1]
AUDIO4 = ROOT / "plans/audio4.json"


@pytest.fixture(scope="module")
def audio4():
    return load(AUDIO4)


# NTF

def test_optimal_zeros_of_order_4():
    positions = optimal_zero_positions(4)
    inner = math.sqrt(3 / 7 - math.sqrt(9 / 49 - 3 / 35))
    outer = math.sqrt(3 / 7 + math.sqrt(9 / 49 - 3 / 35))
    assert np.allclose(positions, [-outer, -inner, inner, outer], atol=1e-12)


@pytest.mark.parametrize("hinf", [1.3, 1.5, 2.0])
def test_poles_reach_the_out_of_band_gain(hinf):
    zeros = [np.exp(1j * a) for a in (0.01, -0.01, 0.02, -0.02)]
    poles = synthesize(zeros, hinf)
    assert np.max(np.abs(poles)) < 1
    assert out_of_band_gain(zeros, poles) == pytest.approx(hinf, rel=1e-3)


@pytest.mark.parametrize("hinf", [1.0, 16.0, float("nan")])
def test_out_of_band_gain_outside_its_range_is_refused(hinf):
    with pytest.raises(LoopError, match="out-of-band gain"):
        synthesize([1, 1, 1, 1], hinf)


# CLOCK PLAN

@pytest.mark.parametrize("order, shared_from, slot, own", [
    (4, 2, Fraction(1, 3), [1]), (4, 3, Fraction(1, 2), [1, 2]), (4, 4, Fraction(1, 2), [1, 2, 3]),
    (2, 2, Fraction(1, 2), [1]), (3, 2, Fraction(1, 2), [1]), (5, 2, Fraction(1, 4), [1])])
def test_slot_follows_the_shared_stages(order, shared_from, slot, own):
    timing = Timing(order, shared_from)
    assert timing.slot == slot
    assert timing.own == own
    assert timing.shared == list(range(shared_from, order + 1))


@pytest.mark.parametrize("order, shared_from", [(1, 2), (0, 2), (4, 1), (4, 5), (2, 3), (4, 2.0), (True, 2)])
def test_order_and_sharing_outside_their_range_are_refused(order, shared_from):
    with pytest.raises(LoopError):
        Timing(order, shared_from)


def test_quantizer_samples_stage_4_at_the_end_of_its_slot_and_decides_in_the_next():
    timing = Timing(4, 2)
    assert timing.window(4) == (Fraction(2, 3), Fraction(1))
    assert timing.quantizer_sample == timing.window(4)[1]
    assert timing.decision == (Fraction(1), Fraction(4, 3))


def test_delays_of_the_audio_clock_plan():
    timing = Timing(4, 2)
    assert [timing.forward_delay(k) for k in (2, 3, 4)] == [1, 0, 0]
    assert [timing.bit_delay(k) for k in (1, 2, 3, 4)] == [1, 2, 1, 1]
    assert timing.resonators == [1, 3]
    assert [timing.resonator_delay(k) for k in (1, 3)] == [0, 1]


def test_update_is_the_architecture_difference_equations():
    timing = Timing(4, 2)
    a, b, c = [0.3, -0.2, 0.5, 0.7], 0.4, [1.1, 0.9, 1.3]
    coefficients = Coefficients(a, b, c, {1: 0.0, 3: 0.0})
    rng = np.random.default_rng(7)
    x_prev, bits, u = rng.normal(size=4), [1.0, -1.0], 0.3
    x1 = x_prev[0] + b * u - a[0] * bits[0]
    x2 = x_prev[1] + c[0] * x_prev[0] - a[1] * bits[1]
    x3 = x_prev[2] + c[1] * x2 - a[2] * bits[0]
    x4 = x_prev[3] + c[2] * x3 - a[3] * bits[0]
    assert np.allclose(update(timing, coefficients, x_prev, bits, u), [x1, x2, x3, x4])


def test_ntf_denominator_of_the_architecture():
    a, c = [0.05, 0.2, 0.6, 0.9], [1.2, 0.8, 1.5]
    loop = Loop(Timing(4, 2), Coefficients(a, a[0], c, {1: 0.0, 3: 0.0}))
    k3, k2, k1 = c[2] * a[2], c[2] * c[1] * a[1], c[2] * c[1] * c[0] * a[0]
    z = np.exp(1j * np.array([0.1, 0.7, 2.0]))
    w = 1 - 1 / z
    denominator = w ** 4 + a[3] / z * w ** 3 + k3 / z * w ** 2 + k2 / z ** 2 * w + k1 / z ** 2
    assert np.allclose(loop.ntf(z), w ** 4 / denominator, rtol=1e-9)


@pytest.mark.parametrize("order, shared_from", [(4, 2), (4, 3), (4, 4), (2, 2), (3, 2), (3, 3), (5, 2)])
def test_realised_ntf_is_the_synthesised_one(order, shared_from):
    timing = Timing(order, shared_from)
    coefficients, zeros, poles = realise(timing, 128, 1.5)
    z = np.exp(1j * np.linspace(0.001, np.pi, 200))
    assert np.allclose(Loop(timing, coefficients).ntf(z), gain_at(zeros, poles, z), rtol=1e-7)
    assert np.max(np.abs(poles)) < 1


def test_unstable_realisation_is_refused():
    # no DAC into stages 3 and 4 and no feed-forward: no choice of the other two reaches a stable NTF
    timing = Timing(4, 2)
    for a1 in (1e-3, 1e-2, 0.1, 1.0):
        for a2 in (1e-3, 1e-2, 0.1, 1.0):
            with pytest.raises(LoopError, match=r"\|z\| = .* >= 1"):
                Loop(timing, Coefficients([a1, a2, 0.0, 0.0], a1, [1.0, 1.0, 1.0], {1: 0.0, 3: 0.0})).check_stable()


# SCALING

def test_scaling_keeps_the_ntf_and_the_bits():
    timing = Timing(4, 2)
    raw, _, _ = realise(timing, 128, 1.5)
    scaled = rescale(raw, [5.0, 0.5, 2.0, 0.3])
    z = np.exp(1j * np.linspace(0.01, 3, 50))
    assert np.allclose(Loop(timing, raw).ntf(z), Loop(timing, scaled).ntf(z), rtol=1e-9)
    u = 0.5 * np.sin(2 * np.pi * 77 * np.arange(400) / 65536)
    bits_raw, states_raw = Loop(timing, raw).run(u)
    bits_scaled, states_scaled = Loop(timing, scaled).run(u)
    assert np.array_equal(bits_raw, bits_scaled)
    assert np.allclose(states_scaled, states_raw * [5.0, 0.5, 2.0, 0.3])


@pytest.mark.parametrize("factors", [[1, 1, 0, 1], [1, -2, 1, 1], [1, 1, 1, float("inf")]])
def test_scale_factors_must_be_positive(factors):
    raw, _, _ = realise(Timing(4, 2), 128, 1.5)
    with pytest.raises(LoopError, match="positive"):
        rescale(raw, factors)


# PLAN

def test_plan_swings_meet_the_target_with_margin(audio4):
    data, _, _ = audio4
    swings = [stage["swing_v"] for stage in data["stages"]]
    assert swings == pytest.approx([data["scaling"]["swing_target_v"]] * 4, rel=0.01)
    assert data["scaling"]["largest_swing_v"] <= data["scaling"]["op_amp_range_v"] - 0.05
    assert data["scaling"]["op_amp_range_v"] == 0.6


def test_plan_clock_of_the_audio_modulator(audio4):
    clock = audio4[0]["clock"]
    assert clock["fs_hz"] == 5.12e6
    assert clock["ts_ns"] == pytest.approx(195.3125)
    assert clock["slot_ns"] == pytest.approx(65.104, abs=1e-3)
    assert clock["switch_closed_ns"] == pytest.approx(63.104, abs=1e-3)
    assert clock["own_op_amp_stages"] == [1]


def test_committed_plan_is_what_the_command_writes(tmp_path, monkeypatch):
    committed = json.loads(AUDIO4.read_text())
    assert committed["generated_by"] == ("boma-sizer loop --order 4 --osr 128 --bw 20e3 --shared-from 2 "
                                         "--ports plans/opamp_shared_ports.json -o plans/audio4.json")
    fresh = plan(order=4, osr=128, bw=20e3, shared_from=2)
    monkeypatch.chdir(ROOT)
    fresh.update(requirements(fresh, load_ports("plans/opamp_shared_ports.json")))
    write(fresh, tmp_path / "plan.json", committed["generated_by"])
    _assert_close(json.loads((tmp_path / "plan.json").read_text()), committed, "")


# The NTF repeats to rounding. The sweep and the scaling come from a chaotic 1-bit loop, whose bits can part after a
# last-digit difference in a BLAS product, so their figures are held to a tolerance instead (dB, V or relative).
# Which record of the set sets a figure, at which sample, and how many records run away at each amplitude are
# compared by type alone.
SWEEP_TOLERANCE = {"sqnr_db": 1.0, "sndr_db": 1.0, "peak_sqnr_db": 1.0, "peak_sndr_db": 1.0,
                   "sqnr_db_at_minus6dbfs": 1.0, "swing_v": 0.01, "swing_v_at_minus6dbfs": 0.01,
                   "largest_swing_v": 0.01, "v": 0.01}
SCALED = {"coefficients", "cs_over_ci", "cdac_over_ci", "cres_over_ci"}
# The requirements follow from the scaled coefficients and from the largest steps, moves and kicks of the set, so
# their figures carry the coefficients' tolerance; the start states are compared by type.
REQUIREMENTS = {"ports", "polarity_scale", "capacitors", "noise", "drawn_loop", "amplifiers", "current_model"}
CHAOTIC = {"record", "sample", "swing_record", "first_runaways", "runaway_records", "start_states"}


def _assert_close(fresh, committed, path, tolerance=None):
    if path.rsplit(".", 1)[-1] in CHAOTIC:
        assert type(fresh) is type(committed), path
    elif isinstance(committed, dict):
        assert isinstance(fresh, dict) and fresh.keys() == committed.keys(), path
        for key in committed:
            _assert_close(fresh[key], committed[key], f"{path}.{key}",
                          "scaled" if key in SCALED or (not path and key in REQUIREMENTS)
                          else SWEEP_TOLERANCE.get(key, tolerance))
    elif isinstance(committed, list):
        assert isinstance(fresh, list) and len(fresh) == len(committed), path
        for index, (new, old) in enumerate(zip(fresh, committed)):
            _assert_close(new, old, f"{path}[{index}]", tolerance)
    elif isinstance(committed, float) and tolerance == "scaled":
        assert fresh == pytest.approx(committed, rel=0.02), path
    elif isinstance(committed, float) and not isinstance(fresh, bool):
        assert fresh == pytest.approx(committed, rel=1e-7, abs=tolerance or 1e-12), path
    else:
        assert fresh == committed, path


def test_api_plan_for_later_sharing():
    data = plan(order=4, osr=128, bw=20e3, shared_from=3)
    assert data["clock"]["slot_ts"] == "1/2"
    assert data["clock"]["own_op_amp_stages"] == [1, 2]
    assert data["ntf"]["largest_pole_radius"] < 1


@pytest.mark.parametrize("arguments, message", [
    ({"order": 1}, "order"), ({"shared_from": 1}, "--shared-from"), ({"shared_from": 5}, "--shared-from"),
    ({"osr": 100000}, "no usable in-band bins"), ({"bw": 15.0}, "no usable in-band bins"),
    ({"osr": 4096}, "too few"), ({"bw": -1.0}, "band edge"), ({"osr": 64.5}, "OSR")])
def test_bad_plan_input_is_refused(arguments, message):
    with pytest.raises(LoopError, match=message):
        plan(**arguments)


def test_band_of_exactly_four_window_lobes_is_refused():
    # 20 Hz to 20 kHz at 360 kHz and 512 points is bins 1 to 28, four lobes of the 7-term window
    from boma.loop.plan import _band
    with pytest.raises(LoopError, match="too few"):
        _band(360e3, 512, 20e3)
    with pytest.raises(LoopError, match="too few"):
        plan(order=2, osr=9, points=512)
    assert _band(360e3, 512, 20.5e3) == (1, 29, 9)


def test_missing_plan_file(tmp_path):
    with pytest.raises(LoopError, match="does not exist"):
        load(tmp_path / "none.json")


@pytest.mark.parametrize("text, message", [
    ("{", "garbled"), ("[]", "garbled"), ('{"order": 4}', "lacks"), ("\x00\xff", "garbled")])
def test_garbled_plan_file(tmp_path, text, message):
    path = tmp_path / "plan.json"
    path.write_text(text)
    with pytest.raises(LoopError, match=message):
        load(path)


@pytest.mark.parametrize("change", [
    lambda data: data["coefficients"]["a"].pop(),
    lambda data: data["coefficients"].update(b="x"),
    lambda data: data["coefficients"]["c"].__setitem__(0, float("nan")),
    lambda data: data["clock"].update(slot_ts="1/2"),
    lambda data: data.update(shared_from=7)])
def test_plan_file_with_a_broken_field(tmp_path, change):
    data = json.loads(AUDIO4.read_text())
    change(data)
    path = tmp_path / "plan.json"
    path.write_text(json.dumps(data).replace("NaN", "NaN"))
    with pytest.raises(LoopError):
        load(path)


# PICKS

def test_stable_prefix_stops_at_the_first_runaway():
    from boma.loop.plan import stable_prefix
    assert stable_prefix([True, True, False, True]) == [0, 1]
    assert stable_prefix([True, True, True]) == [0, 1, 2]
    with pytest.raises(LoopError, match="lowest amplitude"):
        stable_prefix([False, True])


def test_peak_index_in_both_orders():
    from boma.loop.plan import peak_index
    assert peak_index([90.0, 120.0, 110.0], [0, 1, 2]) == 1
    assert peak_index([110.0, 120.0, 90.0], [0, 1, 2]) == 1
    assert peak_index([130.0, 120.0], [0, 1]) == 0
    assert peak_index([120.0, 130.0], [0, 1]) == 1
    assert peak_index([120.0, 150.0, 140.0], [0]) == 0  # a runaway amplitude never counts
    with pytest.raises(LoopError):
        peak_index([float("nan"), 1.0], [0, 1])
