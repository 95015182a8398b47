import math
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from boma import kit
from boma.bench import compose, run_bench, run_benches
from boma.spice import SpiceError, jobs
from casework import deck_params, figures, variant

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/opamp_shared"
CASES = ROOT / "tests/cases"
TT = kit.Corner()
SLOTS = ("i2", "i3", "i4")
STATES = (1, 2, 3)
PREVIOUS = {"i2": "i4", "i3": "i2", "i4": "i3"}
WORKERS = 3


# SPECIFICATION AND CAPACITOR SETS

def limit(figure, bound):
    rows = tomllib.loads((ROOT / "signoff/opamp_shared.limits.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["figure"] == figure)


CAPS = deck_params(BENCHES / "capsets.inc")
PROVISIONAL = deck_params(CASES / "settle_provisional.inc")
UNEQUAL = deck_params(CASES / "capsets_unequal.inc")
NEXT_EMPTY = deck_params(CASES / "settle_next_empty.inc")
CM_STATES = deck_params(BENCHES / "cm.sp")
VCM, VCMI, TEDGE = (deck_params(BENCHES / "bias.inc")[name] for name in ("vcm", "vcmi", "tedge"))
TSLOT = 195.3125e-9 / 3
SETTLE_MAX = limit("settle.t_settle_ns_i2", "max")


def cap(name, slot, sets):
    return sets[f"{name}_{slot}"]


def state(name, slot, j, sets):
    return sets[f"{name}_{slot}_{j}"]


def beta(slot, cin, sets):
    ci = cap("ci", slot, sets)
    return ci / (ci + cap("cs", slot, sets) + cap("cdac", slot, sets) + cin)


def band(slot, sets):
    return abs(cap("dvo", slot, sets)) / 4096


def with_sets(folder, bench, sets_file):
    """A copy of a bench that reads its capacitor sets and slot states from sets_file."""
    target = Path(folder) / f"{bench}_{Path(sets_file).stem}"
    target.mkdir(exist_ok=True)
    for name in (f"{bench}.sp", "bias.inc"):
        shutil.copy(BENCHES / name, target / name)
    shutil.copy(sets_file, target / "capsets.inc")
    return target / f"{bench}.sp"


def renumbered(folder, sets_file, order):
    """A copy of a sets file whose state j is the given file's state order[j - 1]."""
    number = {str(old): str(new) for new, old in enumerate(order, 1)}
    text = re.sub(r"\b(x[a-z]+_i\d)_([123])=", lambda match: f"{match[1]}_{number[match[2]]}=", Path(sets_file).read_text())
    path = Path(folder) / f"{Path(sets_file).stem}_{''.join(map(str, order))}.inc"
    path.write_text(text)
    return path


def precharged_sets(sets):
    return {**sets, **{name.replace("xprev", "xnext"): value for name, value in sets.items() if name.startswith("xprev_")}}


def precharged(folder, sets_file):
    """A copy of a sets file whose next-stage capacitors start at the previous output instead."""
    values = precharged_sets(deck_params(Path(sets_file)))
    text = re.sub(r"\b(xnext_i\d_[123])=\S+", lambda match: f"{match[1]}={values[match[1]]!r}", Path(sets_file).read_text())
    path = Path(folder) / f"{Path(sets_file).stem}_precharged.inc"
    path.write_text(text)
    return path


# CLOSED FORMS

def step(slot, j, sets):
    """Output move from the charge that Cs and Cdac push onto Ci as their bottom plates go to vcm.

    Every state is differential, side a (outp, inn) minus side b, so a bottom plate above vcm on side a moves outp up."""
    moved = cap("cs", slot, sets) * state("xin", slot, j, sets) + cap("cdac", slot, sets) * state("xdac", slot, j, sets)
    return moved / cap("ci", slot, sets)


def settled_value(a0, slot, j, cin, start, sets):
    """Charge conservation on the summing nodes with a finite gain, from the held output `start`."""
    ideal = state("xheld", slot, j, sets) + step(slot, j, sets)
    return (ideal + cin / cap("ci", slot, sets) * start / a0) / (1 + 1 / (a0 * beta(slot, cin, sets)))


def one_pole_settle_ns(a0, p1, slot, j, cin, start, sets):
    tau = 1 / (2 * math.pi * p1 * (1 + a0 * beta(slot, cin, sets)))
    return 1e9 * tau * math.log(abs(start - settled_value(a0, slot, j, cin, start, sets)) / band(slot, sets))


def ota_settling(gm, ro, co, cin, slot, j, sets, start=None):
    """Output once the charges have shared, final value and settling time of an OTA whose outputs carry the slot's whole load.

    The switches close onto the held charges, which share at once, and one pole then takes the output to its final value."""
    ci, cs, cdac, cn = (cap(name, slot, sets) for name in ("ci", "cs", "cdac", "cnext"))
    xheld, xin, xdac, xnext = (state(name, slot, j, sets) for name in ("xheld", "xin", "xdac", "xnext"))
    start = state("xprev", slot, j, sets) if start is None else start
    a0, shunt = gm * ro, cin + ci + cs + cdac
    vid0 = start / a0

    def shared(sign):
        held = VCM + sign * xheld / 2
        charges = [co * (VCM + sign * start / 2) + cn * (VCM + sign * xnext / 2) + ci * (held - VCMI),
                   cin * (VCMI - sign * vid0 / 2) + ci * (VCMI - held) + cs * (VCMI - sign * xin / 2) + cdac * (VCMI - sign * xdac / 2)]
        return np.linalg.solve([[co + cn + ci, -ci], [-ci, shunt]], charges)[0]

    first = shared(1) - shared(-1)
    final = a0 * (cin * vid0 + ci * xheld + cs * xin + cdac * xdac) / (shunt + a0 * ci)
    load = co + cn + ci * (1 - ci / shunt)
    tau = load / (gm * ci / shunt + 1 / ro)
    return first, final, 1e9 * tau * math.log(abs(first - final) / band(slot, sets))


def two_pole_error(a0, p1, p2, slot, j, cin, start, time, sets):
    """Step error of the closed two-pole loop, starting at rest (no slope) from the held output."""
    w1, w2 = 2 * math.pi * p1, 2 * math.pi * p2
    sigma = (w1 + w2) / 2
    wd = math.sqrt(w1 * w2 * (1 + a0 * beta(slot, cin, sets)) - sigma**2)
    e0 = start - settled_value(a0, slot, j, cin, start, sets)
    return e0 * np.exp(-sigma * time) * (np.cos(wd * time) + sigma / wd * np.sin(wd * time)), math.pi / wd


def two_pole_settle_ns(a0, p1, p2, slot, j, cin, start, sets):
    time = np.linspace(0, 250e-9, 2_000_001)
    error, _ = two_pole_error(a0, p1, p2, slot, j, cin, start, time, sets)
    last = np.nonzero(np.abs(error) > band(slot, sets))[0][-1]
    return 1e9 * time[last]


def previous_slot_start(a0, p1, slot, j, cin, sets):
    """Where state j (2 or 3) starts after one pole has pulled the output from state j - 1's end toward xprev.

    The copy of the previous slot closes the loop 1 ns after the earlier slot ends and opens 2 ns before the switch
    closes. The output runs on at the same rate until the start is read, tedge before the switch closes, which is close
    to an exponential over tslot - tedge."""
    before = PREVIOUS[slot]
    ci = cap("ci", before, sets)
    loop_beta = ci / (ci + cap("cs", before, sets) + cap("cdac", before, sets) + cin)
    tau = 1 / (2 * math.pi * p1 * (1 + a0 * loop_beta))
    earlier = settled_value(a0, slot, j - 1, cin, state("xprev", slot, j - 1, sets), sets)
    target = state("xprev", slot, j, sets) / (1 + 1 / (a0 * loop_beta))
    return target + (earlier - target) * math.exp(-(TSLOT - TEDGE) / tau)


def start_misses(a0, p1, cin, sets):
    return {(slot, j): abs(previous_slot_start(a0, p1, slot, j, cin, sets) - state("xprev", slot, j, sets))
            for slot in SLOTS for j in STATES[1:]}


def unity_falls(loop):
    """Frequencies where |loop| falls through one, each refined by bisection on a log scale."""
    grid = np.logspace(3, 10, 70001)
    above = np.abs(loop(grid)) > 1
    falls = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        low, high = math.log(grid[index]), math.log(grid[index + 1])
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if abs(loop(math.exp(middle))) > 1 else (low, middle)
        falls.append(math.exp(high))
    return falls


def phase_margin(loop, phase_deg=None):
    """180 + phase at the last fall through unity; phase_deg gives the unwrapped phase where it passes -180."""
    crossing = unity_falls(loop)[-1]
    return 180 + (phase_deg(crossing) if phase_deg else math.degrees(np.angle(loop(crossing))))


def stiff_two_pole_loop(a0, p1, p2, slot, cin, sets=PROVISIONAL):
    return lambda f: beta(slot, cin, sets) * a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def output_resistance_loop(a0, p1, r2, slot, cin, sets=PROVISIONAL):
    """Single pole behind r2, loaded by the next stage's Cs and by Ci in series with the summing node."""
    ci, shunt = cap("ci", slot, sets), cap("cs", slot, sets) + cap("cdac", slot, sets) + cin
    load = cap("cnext", slot, sets) + ci * shunt / (ci + shunt)
    return lambda f: beta(slot, cin, sets) * a0 / ((1 + 1j * f / p1) * (1 + 2j * math.pi * f * r2 * load))


def resonant_loop(a0, p1, f2, q2, slot, cin, sets=PROVISIONAL):
    loop = lambda f: beta(slot, cin, sets) * a0 / ((1 + 1j * f / p1) * (1 - (f / f2) ** 2 + 1j * f / (q2 * f2)))
    phase = lambda f: -math.degrees(math.atan(f / p1)) - math.degrees(math.atan2(f / (q2 * f2), 1 - (f / f2) ** 2))
    return loop, phase


def p2_for_margin(a0, p1, slot, cin, target):
    low, high = 1e6, 1e11
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase_margin(stiff_two_pole_loop(a0, p1, middle, slot, cin)) < target else (low, middle)
    return high


def p1_for_settle(a0, slot, cin, target_ns, sets):
    """The first pole at which the slowest of the slot's states settles in target_ns, each from its own xprev."""
    spans = [abs(state("xprev", slot, j, sets) - settled_value(a0, slot, j, cin, state("xprev", slot, j, sets), sets)) for j in STATES]
    tau = target_ns * 1e-9 / math.log(max(spans) / band(slot, sets))
    return 1 / (2 * math.pi * tau * (1 + a0 * beta(slot, cin, sets)))


def p1_for_start_miss(a0, cin, sets, miss):
    """The first pole at which the worst start after a copy of the previous slot is miss away from its xprev."""
    low, high = 1e2, 1e5
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if max(start_misses(a0, middle, cin, sets).values()) > miss else (low, middle)
    return high


def gm_between(ota, slot, j, sets, bound):
    """The OTA transconductance at which the empty and the precharged next stage settle equally far either side of bound."""
    low, high = 1e-5, 1e-2
    for _ in range(80):
        middle = math.sqrt(low * high)
        times = [ota_settling(middle, slot=slot, j=j, sets=each, **ota)[2] for each in (sets, precharged_sets(sets))]
        low, high = (middle, high) if sum(times) / 2 > bound else (low, middle)
    return high


def ringing_poles(a0, slot, cin, zeta, fn, sets):
    wn = 2 * math.pi * fn
    w2 = 2 * zeta * wn
    w1 = wn**2 / (w2 * (1 + a0 * beta(slot, cin, sets)))
    return w1 / (2 * math.pi), w2 / (2 * math.pi)


# MACRO MODELS

A0 = 1e4
CIN = 10e-15
SETTLE_NS = {"settle_fast": 62.6, "settle_slow": 63.6}
START_MISS = {"settle_start_near": 8e-3, "settle_start_off": 12e-3}
PM_DEG = {"pm_low": 54.0, "pm_high": 56.0}
RING = dict(zeta=0.42, fn=84e6)
LOADED = dict(a1=A0, p1=1e4, r2=3.4e3, cin=200e-15)
RESONANT = dict(p1=1e4, f2=200e6, q2=6)
GAIN_DB = {"gain_low": 61.9, "gain_high": 62.1}
SWING = {"swing_low": (0.95, 1.19 * math.sqrt(2) - 0.95, 5e-3), "swing_high": (1.21 * math.sqrt(2) - 0.95, 0.95, -5e-3)}
CM_MV = {"cm_low": 9.9e-3, "cm_high": -10.1e-3}
CM_SLOPE = dict(cmoff=2e-3, cmslope=0.02)
IDD_UA = {"idd_low": 339e-6, "idd_high": 341e-6}
OTA = dict(gm=0.5e-3, ro=20e6, co=50e-15, cin=10e-15)
NEXT_OTA = dict(ro=20e6, co=50e-15, cin=10e-15)
NEXT_GM = gm_between(NEXT_OTA, "i2", 1, NEXT_EMPTY, SETTLE_MAX)
FAST_P1 = p1_for_settle(A0, "i2", CIN, SETTLE_NS["settle_fast"], PROVISIONAL)
CM_OFF = 0.2


def cases(folder):
    """Every bench run of this file as (key, deck, netlist), so that one pool runs them all."""
    runs = []
    provisional = with_sets(folder, "settle", CASES / "settle_provisional.inc")
    for key, target in SETTLE_NS.items():
        p1 = p1_for_settle(A0, "i2", CIN, target, PROVISIONAL)
        runs.append((key, provisional, variant(folder, "opamp_poles", key, a1=A0, p1=p1, cin=CIN)))
    p1, p2 = ringing_poles(A0, "i2", CIN, **RING, sets=PROVISIONAL)
    runs.append(("settle_ring", provisional, variant(folder, "opamp_poles", "settle_ring", a1=A0, p1=p1, p2=p2, cin=CIN)))
    runs.append(("settle_out_of_reach", provisional, variant(folder, "opamp_clip", "settle_out_of_reach", vhigh=0.4, vlow=0.4)))
    unequal = with_sets(folder, "settle", CASES / "capsets_unequal.inc")
    reversed_states = with_sets(folder, "settle", renumbered(folder, CASES / "capsets_unequal.inc", (3, 2, 1)))
    fast = variant(folder, "opamp_poles", "settle_fast_pole", a1=A0, p1=FAST_P1, cin=CIN)
    runs.append(("settle_unequal", unequal, fast))
    runs.append(("settle_reversed", reversed_states, fast))
    runs.append(("settle_plan", "settle", fast))
    runs.append(("settle_loaded", unequal, variant(folder, "opamp_ota", "settle_loaded", **OTA)))
    next_ota = variant(folder, "opamp_ota", "settle_next", gm=NEXT_GM, **NEXT_OTA)
    runs.append(("settle_next_empty", with_sets(folder, "settle", CASES / "settle_next_empty.inc"), next_ota))
    runs.append(("settle_next_precharged", with_sets(folder, "settle", precharged(folder, CASES / "settle_next_empty.inc")), next_ota))
    for key, miss in START_MISS.items():
        p1 = p1_for_start_miss(A0, CIN, UNEQUAL, miss)
        runs.append((key, unequal, variant(folder, "opamp_poles", key, a1=A0, p1=p1, cin=CIN)))
    phases = with_sets(folder, "phases", CASES / "settle_provisional.inc")
    for key, target in PM_DEG.items():
        p2 = p2_for_margin(A0, 1e4, "i2", CIN, target)
        runs.append((key, phases, variant(folder, "opamp_poles", key, a1=A0, p1=1e4, p2=p2, cin=CIN)))
    runs.append(("pm_loaded", phases, variant(folder, "opamp_poles", "pm_loaded", **LOADED)))
    runs.append(("pm_resonant", phases, variant(folder, "opamp_resonant", "pm_resonant", a1=A0, **RESONANT)))
    runs.append(("pm_none", phases, variant(folder, "opamp_poles", "pm_none", a1=1.5)))
    for key, gain_db in GAIN_DB.items():
        a1 = 10 ** (gain_db / 20)
        runs.append((key, "dcgain", variant(folder, "opamp_clip", key, a1=a1, vos=5e-3, vhigh=1.0, vlow=1.0)))
    for key, (vhigh, vlow, vos) in SWING.items():
        runs.append((key, "swing", variant(folder, "opamp_clip", key, vhigh=vhigh, vlow=vlow, vos=vos)))
    runs.append(("swing_none", "swing", variant(folder, "opamp_clip", "swing_none", vhigh=1e3, vlow=1e3)))
    for key, offset in CM_MV.items():
        runs.append((key, "cm", variant(folder, "opamp_poles", key, cmoff=offset)))
    runs.append(("cm_slope", "cm", variant(folder, "opamp_poles", "cm_slope", **CM_SLOPE)))
    for key, current in IDD_UA.items():
        runs.append((key, "idd", variant(folder, "opamp_poles", key, isup=current)))
    for deck in ("dcgain", "idd"):
        runs.append((f"{deck}_cm_off", deck, variant(folder, "opamp_poles", f"{deck}_cm_off", cmoff=CM_OFF)))
    return runs


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    runs = cases(folder)
    tasks = [dict(deck=deck if isinstance(deck, Path) else BENCHES / f"{deck}.sp", cell_netlist=netlist, corner=TT, folder=folder / key)
             for key, deck, netlist in runs]
    return {key: result for (key, _, _), result in zip(runs, run_benches(tasks, workers=min(WORKERS, jobs())))}


# DC GAIN

@pytest.mark.parametrize("key", GAIN_DB)
def test_gain_through_an_offset_that_would_rail_the_open_loop(results, key):
    a0 = 10 ** (GAIN_DB[key] / 20)
    vod = 5e-3 * a0 / (1 + a0)
    expected = 20 * math.log10(a0 * (1 - vod**2))
    gain_db = figures(results, key)["gain_db"]
    assert gain_db == pytest.approx(expected, abs=0.01)
    assert (gain_db >= limit("dcgain.gain_db", "min")) == (key == "gain_high")


# SETTLING

def state_figures(found, slot, sets, expected, rel=0):
    """Check every state's start, final value and settling time against expected(j, start) = (final, time); return the times."""
    times = {}
    for j in STATES:
        start = found[f"vod_start_{slot}_{j}"]
        final, times[j] = expected(j, start)
        assert start == pytest.approx(state("xprev", slot, j, sets), abs=1e-3)
        assert found[f"vod_final_{slot}_{j}"] == pytest.approx(final, abs=20e-6)
        assert found[f"t_settle_ns_{slot}_{j}"] == pytest.approx(times[j], rel=rel, abs=0.3)
    return times


def one_pole(p1, slot, sets):
    return lambda j, start: (settled_value(A0, slot, j, CIN, start, sets), one_pole_settle_ns(A0, p1, slot, j, CIN, start, sets))


@pytest.mark.parametrize("key", SETTLE_NS)
def test_one_pole_settling_either_side_of_the_limit(results, key):
    found = figures(results, key)
    p1 = p1_for_settle(A0, "i2", CIN, SETTLE_NS[key], PROVISIONAL)
    for slot in SLOTS:
        times = state_figures(found, slot, PROVISIONAL, one_pole(p1, slot, PROVISIONAL))
        settle_ns = found[f"t_settle_ns_{slot}"]
        assert settle_ns == pytest.approx(max(times.values()), abs=0.3)
        assert (settle_ns <= limit(f"settle.t_settle_ns_{slot}", "max")) == (key == "settle_fast")


def test_ringing_settling_takes_the_last_exit_from_the_band(results):
    found = figures(results, "settle_ring")
    p1, p2 = ringing_poles(A0, "i2", CIN, **RING, sets=PROVISIONAL)
    for slot in SLOTS:
        expected = {}
        for j in STATES:
            start = found[f"vod_start_{slot}_{j}"]
            expected[j] = two_pole_settle_ns(A0, p1, p2, slot, j, CIN, start, PROVISIONAL)

            # the case is well posed only if the peaks either side of the last exit are clear of the band
            _, half_period = two_pole_error(A0, p1, p2, slot, j, CIN, start, np.zeros(1), PROVISIONAL)
            peaks, _ = two_pole_error(A0, p1, p2, slot, j, CIN, start, np.arange(1, 400) * half_period, PROVISIONAL)
            last = np.nonzero(np.abs(peaks) > band(slot, PROVISIONAL))[0][-1]
            assert abs(peaks[last]) > 1.5 * band(slot, PROVISIONAL) and abs(peaks[last + 1]) < 0.7 * band(slot, PROVISIONAL)

            # the error first dips into the band near its first zero, several periods before the exit
            time = np.linspace(0, 250e-9, 250_001)
            error, _ = two_pole_error(A0, p1, p2, slot, j, CIN, start, time, PROVISIONAL)
            first_ns = 1e9 * time[np.nonzero(np.abs(error) < band(slot, PROVISIONAL))[0][0]]
            assert expected[j] - first_ns > 4e9 * half_period

            assert found[f"t_settle_ns_{slot}_{j}"] == pytest.approx(expected[j], abs=0.5)
        assert found[f"t_settle_ns_{slot}"] == pytest.approx(max(expected.values()), abs=0.5)


def test_each_slot_reads_its_own_step_and_states(results):
    found = figures(results, "settle_unequal")
    worst = {}
    for slot in SLOTS:
        times = state_figures(found, slot, UNEQUAL, one_pole(FAST_P1, slot, UNEQUAL))
        assert min(abs(times[a] - times[b]) for a, b in ((1, 2), (2, 3), (1, 3))) > 1
        worst[slot] = max(times.values())
    assert min(abs(worst[a] - worst[b]) for a, b in (("i2", "i3"), ("i3", "i4"), ("i2", "i4"))) > 1
    finals = sorted(found[f"vod_final_{slot}_{j}"] for slot in SLOTS for j in STATES)
    assert min(np.diff(finals)) > 5e-3


def test_final_value_follows_the_sign_of_each_bottom_plate(results):
    # xin and xdac are side a minus side b, and a bottom plate that falls to vcm on side a raises outp
    found = figures(results, "settle_unequal")
    swapped = {}
    for slot in SLOTS:
        ci, cs, cdac = (cap(name, slot, UNEQUAL) for name in ("ci", "cs", "cdac"))
        for j in STATES:
            xheld, xin, xdac = (state(name, slot, j, UNEQUAL) for name in ("xheld", "xin", "xdac"))
            final = found[f"vod_final_{slot}_{j}"]
            assert final == pytest.approx(xheld + (cs * xin + cdac * xdac) / ci, abs=1e-3)
            assert abs(final - (xheld - (cs * xin + cdac * xdac) / ci)) > 5e-3
            assert abs(final - (xheld + (cs * xin - cdac * xdac) / ci)) > 5e-3
            assert abs(final - (xheld + (-cs * xin + cdac * xdac) / ci)) > 5e-3
            swapped[slot, j] = abs(final - (xheld + (cdac * xin + cs * xdac) / ci))
    assert max(swapped.values()) > 5e-3


def test_slot_figure_is_the_worst_of_its_states_in_any_order(results):
    forward, backward = figures(results, "settle_unequal"), figures(results, "settle_reversed")
    positions = {}
    for key, found in (("forward", forward), ("backward", backward)):
        for slot in SLOTS:
            times = [found[f"t_settle_ns_{slot}_{j}"] for j in STATES]
            assert found[f"t_settle_ns_{slot}"] == pytest.approx(max(times), abs=1e-6)
            positions[key, slot] = 1 + times.index(max(times))

    # the slowest state comes first and last in each run, and a state settles alike wherever it runs
    assert {positions["forward", "i2"], positions["forward", "i3"]} == {1, 3}
    assert {positions["backward", "i2"], positions["backward", "i3"]} == {1, 3}
    for slot in SLOTS:
        for j in STATES:
            assert backward[f"t_settle_ns_{slot}_{4 - j}"] == pytest.approx(forward[f"t_settle_ns_{slot}_{j}"], abs=0.3)
            assert backward[f"vod_final_{slot}_{4 - j}"] == pytest.approx(forward[f"vod_final_{slot}_{j}"], abs=5e-6)


def test_the_bench_runs_its_own_sets(results):
    # The closed form leaves out the switches' 50 ohm, which with a Ci of a few pF shortens the settling by up to
    # 2 % (0.7 ns of 35.9 ns at 3.4 pF).
    found = figures(results, "settle_plan")
    for slot in SLOTS:
        state_figures(found, slot, CAPS, one_pole(FAST_P1, slot, CAPS), rel=0.03)
        assert found[f"t_settle_ns_{slot}"] == pytest.approx(max(found[f"t_settle_ns_{slot}_{j}"] for j in STATES), abs=1e-6)


def test_steps_beside_the_states_follow_the_bench_convention():
    # the plan writes each state's step from its own loop model, and the bench's charge must give the same
    text = (BENCHES / "capsets.inc").read_text()
    stated = {(slot, int(j)): float(value) for slot, j, value in re.findall(r"^\* (i\d)_(\d): .*\bstep ([-+]?[\d.]+) V", text, re.M)}
    assert sorted(stated) == [(slot, j) for slot in SLOTS for j in STATES]
    for (slot, j), value in stated.items():
        assert step(slot, j, CAPS) == pytest.approx(value, abs=1e-3)


def test_each_slot_settles_its_own_load(results):
    found = figures(results, "settle_loaded")
    worst, told_apart = {}, []
    for slot in SLOTS:
        def expected(j, start):
            _, final, settle_ns = ota_settling(slot=slot, j=j, sets=UNEQUAL, start=start, **OTA)
            parked = ota_settling(slot=slot, j=j, sets=precharged_sets(UNEQUAL), start=start, **OTA)[2]
            told_apart.append(abs(parked - settle_ns))
            return final, settle_ns

        worst[slot] = max(state_figures(found, slot, UNEQUAL, expected).values())
        assert found[f"t_settle_ns_{slot}"] == pytest.approx(worst[slot], abs=0.3)

    # a bench that parked the next stage's capacitor at the previous output would be told apart
    assert max(told_apart) > 1
    assert min(abs(worst[a] - worst[b]) for a, b in (("i2", "i3"), ("i3", "i4"), ("i2", "i4"))) > 1


def test_empty_next_stage_fails_where_a_precharged_one_passes(results):
    passes = {}
    for key, sets in (("settle_next_empty", NEXT_EMPTY), ("settle_next_precharged", precharged_sets(NEXT_EMPTY))):
        found = figures(results, key)
        for slot in SLOTS:
            def expected(j, start):
                return ota_settling(NEXT_GM, slot=slot, j=j, sets=sets, start=start, **NEXT_OTA)[1:]

            times = state_figures(found, slot, sets, expected)
            assert max(times, key=times.get) == 1 and abs(times[1] - SETTLE_MAX) > 1
            settle_ns = found[f"t_settle_ns_{slot}"]
            assert settle_ns == pytest.approx(times[1], abs=0.3)
            passes[key, slot] = settle_ns <= limit(f"settle.t_settle_ns_{slot}", "max")
    for slot in SLOTS:
        assert not passes["settle_next_empty", slot] and passes["settle_next_precharged", slot]


@pytest.mark.parametrize("key", START_MISS)
def test_state_must_start_at_the_previous_output(results, key):
    p1 = p1_for_start_miss(A0, CIN, UNEQUAL, START_MISS[key])
    misses = start_misses(A0, p1, CIN, UNEQUAL)
    assert all(abs(miss - 10e-3) > 1.5e-3 for miss in misses.values())
    if key == "settle_start_near":
        found = figures(results, key)
        for slot, j in misses:
            start = found[f"vod_start_{slot}_{j}"]
            assert start == pytest.approx(previous_slot_start(A0, p1, slot, j, CIN, UNEQUAL), abs=0.5e-3)
    else:
        slot, j = next(pair for pair, miss in misses.items() if miss > 10e-3)
        with pytest.raises(SpiceError, match=f"integrator {slot[1]} state {j} does not start from the previous slot"):
            figures(results, key)


def test_first_state_out_of_reach_is_no_dc_solution(results):
    # outputs clipped at 0.4 V cannot hold the first state's previous output
    assert state("xprev", "i2", 1, PROVISIONAL) > 0.4 + 10e-3
    with pytest.raises(SpiceError, match="no DC solution"):
        figures(results, "settle_out_of_reach")


@pytest.mark.parametrize("damage, absent", [("missing", "xnext_i4_3"), ("old_format", "xprev_i2_1")])
def test_sets_without_every_state_raise(tmp_path, damage, absent):
    text = (BENCHES / "capsets.inc").read_text()
    if damage == "missing":
        text, count = re.subn(r" xnext_i4_3=\S+", "", text)
        assert count == 1
    else:
        text = re.sub(r"^\.param xprev_i\d_[23]\b.*\n", "", text, flags=re.M)
        text = re.sub(r"\b(x[a-z]+_i\d)_1=", r"\1=", text)
    sets = tmp_path / f"capsets_{damage}.inc"
    sets.write_text(text)
    with pytest.raises(SpiceError):
        run_bench(with_sets(tmp_path, "settle", sets), CASES / "opamp_poles.spice", TT, folder=tmp_path / "run")
    assert f"Undefined parameter [{absent}]" in (tmp_path / "run/settle.log").read_text()


# PHASE MARGIN

@pytest.mark.parametrize("key", PM_DEG)
def test_two_pole_margin_either_side_of_the_limit(results, key):
    found = figures(results, key)
    p2 = p2_for_margin(A0, 1e4, "i2", CIN, PM_DEG[key])
    for slot in SLOTS:
        margin = found[f"pm_deg_{slot}"]
        assert margin == pytest.approx(phase_margin(stiff_two_pole_loop(A0, 1e4, p2, slot, CIN)), abs=0.3)
        assert (margin >= limit(f"phases.pm_deg_{slot}", "min")) == (key == "pm_high")


def test_margin_follows_each_slots_load_and_input_capacitance(results):
    found = figures(results, "pm_loaded")
    a0, p1, r2, cin = LOADED["a1"], LOADED["p1"], LOADED["r2"], LOADED["cin"]
    margins = {slot: phase_margin(output_resistance_loop(a0, p1, r2, slot, cin)) for slot in SLOTS}
    assert margins["i4"] - margins["i2"] > 3
    for slot in SLOTS:
        assert found[f"pm_deg_{slot}"] == pytest.approx(margins[slot], abs=0.3)


def test_margin_is_taken_at_the_last_unity_crossing(results):
    found = figures(results, "pm_resonant")
    for slot in SLOTS:
        loop, phase = resonant_loop(A0, slot=slot, cin=CIN, **RESONANT)
        falls = unity_falls(loop)
        assert len(falls) == 2 and 180 + phase(falls[0]) > 55 > 180 + phase(falls[1])
        assert found[f"f_cross_mhz_{slot}"] == pytest.approx(falls[-1] / 1e6, rel=0.005)
        assert found[f"pm_deg_{slot}"] == pytest.approx(phase_margin(loop, phase), abs=0.5)


def test_loop_without_a_unity_crossing_fails(results):
    with pytest.raises(SpiceError):
        figures(results, "pm_none")


# SWING

@pytest.mark.parametrize("key", SWING)
def test_asymmetric_clipping_in_both_orders(results, key):
    vhigh, vlow, _ = SWING[key]
    found = figures(results, key)
    assert found["vod_high"] == pytest.approx(vhigh / math.sqrt(2), abs=2e-3)
    assert found["vod_low"] == pytest.approx(-vlow / math.sqrt(2), abs=2e-3)
    assert found["vpp_diff"] == pytest.approx((vhigh + vlow) / math.sqrt(2), abs=3e-3)
    assert (found["vpp_diff"] >= limit("swing.vpp_diff", "min")) == (key == "swing_high")


def test_swing_without_clipping_fails(results):
    with pytest.raises(SpiceError, match="stays above half"):
        figures(results, "swing_none")


# COMMON MODE

@pytest.mark.parametrize("key", CM_MV)
def test_cm_error_either_side_of_the_limit(results, key):
    found = figures(results, key)
    for slot in SLOTS:
        error_mv = found[f"cm_err_mv_{slot}"]
        assert error_mv == pytest.approx(1000 * abs(CM_MV[key]), abs=0.05)
        assert (error_mv <= limit(f"cm.cm_err_mv_{slot}", "max")) == (key == "cm_low")


def test_cm_error_is_read_at_the_end_of_each_slot(results):
    found = figures(results, "cm_slope")
    for slot in SLOTS:
        vod = found[f"vod_end_{slot}"]
        assert vod == pytest.approx(CM_STATES[f"x0_{slot}"], abs=2e-3)
        expected = 1000 * abs(CM_SLOPE["cmoff"] + CM_SLOPE["cmslope"] * vod)
        assert found[f"cm_err_mv_{slot}"] == pytest.approx(expected, abs=0.05)
    assert len({round(found[f"cm_err_mv_{slot}"], 1) for slot in SLOTS}) == 3


# SUPPLY CURRENT

@pytest.mark.parametrize("key", IDD_UA)
def test_supply_current_either_side_of_the_limit(results, key):
    idd_ua = figures(results, key)["idd_ua"]
    assert idd_ua == pytest.approx(1e6 * IDD_UA[key] + 10, abs=0.01)
    assert (idd_ua <= limit("idd.idd_ua", "max")) == (key == "idd_low")


# DC SOLUTION

@pytest.mark.parametrize("deck", ["dcgain", "idd"])
def test_a_common_mode_off_target_is_no_dc_solution(results, deck):
    with pytest.raises(SpiceError, match="no DC solution"):
        figures(results, f"{deck}_cm_off")


# BAD INPUT

def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SpiceError, match="no cell netlist"):
        run_bench(BENCHES / "idd.sp", tmp_path / "absent.spice", TT, folder=tmp_path / "run")


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SpiceError, match="no bench deck"):
        run_bench(BENCHES / "absent.sp", CASES / "opamp_poles.spice", TT, folder=tmp_path / "run")


@pytest.mark.parametrize("damage", ["truncated", "unbalanced", "renamed", "ports"])
def test_garbled_netlist_raises(tmp_path, damage):
    text = (CASES / "opamp_poles.spice").read_text()
    text = {
        "truncated": text[: len(text) // 2],
        "unbalanced": text.replace("+{vos})", "+{vos}"),
        "renamed": text.replace(".subckt opamp_shared", ".subckt nokit"),
        "ports": text.replace("vcm ibias vdd vss", "vcm vdd vss"),
    }[damage]
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError):
        run_bench(BENCHES / "idd.sp", netlist, TT, folder=tmp_path / "run")


def test_unknown_process_raises(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        run_bench(BENCHES / "idd.sp", CASES / "opamp_poles.spice", kit.Corner("nokit"), folder=tmp_path / "run")


def test_deck_that_loads_models_is_refused(tmp_path):
    deck = tmp_path / "idd.sp"
    deck.write_text((BENCHES / "idd.sp").read_text().replace(".include bias.inc", f".include {BENCHES / 'bias.inc'}\n.lib sky130.lib.spice tt"))
    with pytest.raises(SpiceError, match="loads no models"):
        compose(deck, CASES / "opamp_poles.spice", TT)


def test_composed_deck_swaps_the_cell_and_inlines_includes():
    text = compose(BENCHES / "settle.sp", CASES / "opamp_poles.spice", TT)
    assert "cells/opamp_shared.spice" not in text
    assert text.count(".subckt opamp_shared") == 1
    assert ".model swi sw" in text and ".param cs_i2=" in text
    assert re.search(r"^\.temp 27$", text, re.M) and not re.search(r"^\.lib\b", text, re.M)


def test_cell_included_from_another_folder_is_swapped_too(tmp_path):
    # a layout folder's copy of the cell must give way to the netlist under test, whatever the folder is called
    (tmp_path / "layout").mkdir()
    shutil.copy(CASES / "opamp_poles.spice", tmp_path / "layout/opamp_shared.spice")
    deck = tmp_path / "benches/idd.sp"
    deck.parent.mkdir()
    deck.write_text((BENCHES / "idd.sp").read_text().replace(".include bias.inc", f".include {BENCHES / 'bias.inc'}")
                    .replace("../../cells/opamp_shared.spice", "../layout/opamp_shared.spice"))
    assert "../layout/opamp_shared.spice" in deck.read_text()
    text = compose(deck, CASES / "opamp_poles.spice", TT)
    assert len(re.findall(r"^\s*\.subckt\s+opamp_shared\b", text, re.I | re.M)) == 1
