import json
import math
import os
import stat
import zipfile

import numpy as np
import pytest

from boma import cli, spice
from boma.gmid import GridError, Table, TableError, check

L = np.array([0.5, 1.0, 2.0])
FINGER = np.array([0.7, 2.0])
VGS = np.round(np.arange(0, 1.2001, 0.1), 6)
VDS = np.array([0.1, 0.6, 1.2])
VSB = np.array([0.0, 0.3])
COUNTS = np.array([1.0, 2.0, 4.0])
JUNCTION = np.round(np.arange(0, 1.5001, 0.1), 6)


def _fingers(vgs=VGS, threshold=(0.5, 0.5, 0.5), current=(1.0, 1.0, 1.0), drain=(2e-15, 1.5e-15),
             source=(2e-15, 1.5e-15)):
    """Finger arrays of a table: the threshold and current factor per count, and junction capacitances per
    finger of one and three fingers that fall with the junction voltage as 1 / (1 + V)."""
    shape = (len(L), len(FINGER))
    arrays = {"counts": COUNTS.copy(), "junction": JUNCTION.copy(),
              "threshold": np.broadcast_to(np.array(threshold, float), shape + (len(COUNTS),)).copy(),
              "current": np.broadcast_to(np.array(current, float)[:, None], shape + (len(COUNTS), len(vgs))).copy()}
    for name, pair in (("junction_drain", drain), ("junction_source", source)):
        arrays[name] = np.broadcast_to(np.array(pair)[:, None] / (1 + JUNCTION), shape + (2, len(JUNCTION))).copy()
    return arrays


def _table(id_of=None, scheme="linear", vds=VDS, vsb=VSB, **fingers):
    """A table whose raw quantities are linear in every axis, so linear interpolation is exact."""
    l, finger, vgs, vds_, vsb_ = np.meshgrid(L, FINGER, VGS, vds, vsb, indexing="ij")
    data = {name: np.ones(l.shape) for name in ("gmb", "cgs", "cgd", "cdd_intrinsic", "vth", "vdsat", "sth", "sfl")}
    data["cjd"] = 2e-15 / (1 + vds_ + vsb_)
    data["cjs"] = 2e-15 / (1 + vsb_)
    data["id"] = id_of(l, finger, vgs, vds_, vsb_) if id_of else 1e-6 * finger * (1 + vgs) * (1 + 0.1 * vds_) / l
    data["gm"] = 1e-5 * (2 - vgs) + 1e-6 * l + 1e-6 * vsb_
    data["gds"] = 1e-7 * (1 + vds_ + l)
    data["cgg"] = 1e-15 * (1 + l + vgs)
    data["vdsat"] = 0.1 + 0.2 * vgs - 0.05 * vsb_
    data["vth"] = 0.4 + 0.1 * vsb_
    data["cdd_intrinsic"] = 1e-16 * (1 + vgs)
    return Table("nfet_01v8_lvt", "tt", 27.0, 1.2, L, FINGER, VGS, np.array(vds, float), np.array(vsb, float), data,
                 _fingers(**fingers), scheme=scheme)


def test_vgs_lookup_interpolates_inside_the_grid():
    table = _table()
    # vdsat is linear in every axis, so the interpolation is exact off the grid
    assert table.look("vdsat", 1.0, 2.0, 1, 0.35, 0.15, vgs=0.55) == pytest.approx(0.1 + 0.2 * 0.55 - 0.05 * 0.15)
    assert table.look("vgs", 1.0, 2.0, 1, 0.35, 0.15, vgs=0.55) == pytest.approx(0.55)
    # gm/gds is interpolated as a ratio on the grid, as the starter kit does
    gm = 1e-5 * (2 - 0.5) + 1e-6 * 1.0
    assert table.look("gm_gds", 1.0, 0.7, 1, 0.6, 0.0, vgs=0.5) == pytest.approx(gm / (1e-7 * 2.6))


def test_id_per_width_divides_by_the_finger_width():
    table = _table()
    assert table.look("id_w", 1.0, 0.7, 1, 0.6, 0.0, vgs=0.5) == pytest.approx(1e-6 * 1.5 * 1.06)
    assert table.look("ft", 1.0, 0.7, 1, 0.6, 0.0, vgs=0.5) == pytest.approx(
        (1e-5 * 1.5 + 1e-6) / (2 * np.pi * 1e-15 * 2.5))


@pytest.mark.parametrize("length", [0.75, 0.999, 1.001, 2.5])
def test_a_length_that_is_not_in_the_table_is_refused_with_the_lengths_listed(length):
    with pytest.raises(GridError, match=rf"L {length:g} um is not a length of the table.*never interpolated in L; "
                                        r"choose one of 0.5, 1, 2 um"):
        _table().look("gm_id", length, 2.0, 1, 0.6, 0.0, vgs=0.5)


@pytest.mark.parametrize("axis, arguments", [
    ("VDS", (1.0, 2.0, 1, 0.099, 0.0)), ("VDS", (1.0, 2.0, 1, 1.201, 0.0)),
    ("VSB", (1.0, 2.0, 1, 0.6, -0.001)), ("VSB", (1.0, 2.0, 1, 0.6, 0.301)),
])
def test_a_query_just_past_each_end_is_refused(axis, arguments):
    with pytest.raises(GridError, match=rf"^{axis} = .* outside the grid.*never extrapolated"):
        _table().look("gm_id", *arguments, vgs=0.5)


@pytest.mark.parametrize("vgs", [-0.001, 1.201])
def test_a_gate_voltage_past_the_grid_is_refused(vgs):
    with pytest.raises(GridError, match="VGS = .* outside the grid"):
        _table().look("gm_id", 1.0, 2.0, 1, 0.6, 0.0, vgs=vgs)


def test_the_ends_of_the_grid_are_inside():
    table = _table()
    assert table.look("vdsat", 2.0, 2.0, 1, 1.2, 0.3, vgs=1.2) == pytest.approx(0.1 + 0.24 - 0.015)
    assert table.look("vdsat", 0.5, 0.7, 1, 0.1, 0.0, vgs=0.0) == pytest.approx(0.1)


def test_a_finger_width_between_bins_is_refused():
    with pytest.raises(GridError, match=r"finger width 1 um is not in the table.*0.7, 2 um"):
        _table().look("gm_id", 1.0, 1.0, 1, 0.6, 0.0, vgs=0.5)


def test_an_unknown_figure_is_refused():
    with pytest.raises(TableError, match="unknown figure 'gm_nokit'"):
        _table().look("gm_nokit", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.5)


def test_one_bias_must_be_given():
    with pytest.raises(TableError, match="exactly one"):
        _table().look("gm_id", 1.0, 2.0, 1, 0.6, 0.0)
    with pytest.raises(TableError, match="exactly one"):
        _table().look("gm_id", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.5, gm_id=10)


def _peaked(peak_vgs):
    """gm/ID rises to a peak at peak_vgs and falls after it (gm = 1 and ID follows)."""
    def id_of(l, finger, vgs, vds, vsb):
        return 0.05 + np.abs(vgs - peak_vgs)
    table = _table(id_of)
    table.data["gm"] = np.ones_like(table.data["id"])
    return table


@pytest.mark.parametrize("peak_vgs", [0.0, 0.3])
def test_gm_id_lookup_reads_the_branch_above_the_peak(peak_vgs):
    table = _peaked(peak_vgs)
    # gm/ID = 1/(0.05 + vgs - peak) on the strong side: 4 /V on the grid point 0.2 V above the peak, and 5 /V
    # between the points 0.1 and 0.2 V above it, where gm/ID is 6.67 and 4 /V
    assert table.vgs_at(4.0, 1.0, 2.0, 1, 0.6, 0.0) == pytest.approx(peak_vgs + 0.2)
    between = 0.1 + (1 / 0.15 - 5) / (1 / 0.15 - 4) * 0.1
    assert table.vgs_at(5.0, 1.0, 2.0, 1, 0.6, 0.0) == pytest.approx(peak_vgs + between)
    assert table.look("gm_id", 1.0, 2.0, 1, 0.6, 0.0, gm_id=5.0) == pytest.approx(5.0)


def test_gm_id_above_the_peak_is_refused():
    with pytest.raises(GridError, match="above the largest value, 20"):
        _peaked(0.3).vgs_at(20.5, 1.0, 2.0, 1, 0.6, 0.0)


def test_gm_id_below_the_strongest_inversion_is_refused():
    with pytest.raises(GridError, match="below the smallest value on the grid"):
        _peaked(0.3).vgs_at(0.5, 1.0, 2.0, 1, 0.6, 0.0)


def test_gm_id_where_no_current_flows_is_refused():
    table = _peaked(0.3)
    table.data["id"][:, :, :, 0, :] = 0.0
    with pytest.raises(GridError, match="not defined at VDS"):
        table.vgs_at(5.0, 1.0, 2.0, 1, 0.1, 0.0)


# LOGARITHMIC INTERPOLATION
VDS_FINE = np.round(np.arange(0.1, 1.2001, 0.1), 6)
VSB_FINE = np.array([0.0, 0.1, 0.2, 0.3])


def _exponential(scheme="log"):
    """ID whose logarithm is linear in VGS (ten times per 0.1 V, as in weak inversion) and in VDS and quadratic in
    VSB, so that a cubic through four points of its logarithm is exact."""
    def id_of(l, finger, vgs, vds, vsb):
        return 1e-9 * finger * 10 ** (vgs / 0.1) * np.exp(0.2 * vds - vsb ** 2) / l
    return _table(id_of, scheme=scheme, vds=VDS_FINE, vsb=VSB_FINE)


def _exact(vgs, vds, vsb):
    return 1e-9 * 10 ** (vgs / 0.1) * np.exp(0.2 * vds - vsb ** 2)


def test_log_interpolation_follows_an_exponential_in_every_axis():
    table = _exponential()
    expected = _exact(0.45, 0.63, 0.21)
    assert table.look("id_w", 1.0, 2.0, 1, 0.63, 0.21, vgs=0.45) == pytest.approx(expected, rel=1e-9, abs=0)


def test_linear_interpolation_misses_the_same_point():
    table = _exponential("linear")
    # ID/W at VGS 0.45 V comes out halfway between the neighbours, far above the true value
    assert table.look("id_w", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.45) == pytest.approx(
        0.5 * (_exact(0.4, 0.6, 0.0) + _exact(0.5, 0.6, 0.0)), rel=1e-9, abs=0)


def test_log_interpolation_falls_back_to_linear_where_a_value_is_zero():
    table = _exponential()
    table.data["id"][:, :, 5, :, :] = 0.0
    value = table.look("id_w", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.45)
    assert value == pytest.approx(0.5 * _exact(0.4, 0.6, 0.0), rel=1e-9, abs=0)


def test_an_unknown_interpolation_is_refused():
    table = _table(scheme="nokit")
    with pytest.raises(TableError, match="unknown interpolation 'nokit'"):
        table.check()


# SEVERAL FINGERS
def _shifted():
    """Thresholds 0.5, 0.51 and 0.515 V at 1, 2 and 4 fingers, and a current factor of 1.02 and 1.03."""
    return _table(threshold=(0.5, 0.51, 0.515), current=(1.0, 1.02, 1.03))


def test_several_fingers_read_one_finger_at_the_shifted_gate_voltage():
    table = _shifted()
    one = _table()
    assert table.shift(1.0, 2.0, 4) == pytest.approx(0.015)
    for name in ("gm_id", "gm_gds", "vdsat"):
        assert table.look(name, 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(
            one.look(name, 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635)), name
    assert table.look("vth", 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(0.415)


def test_the_current_factor_scales_the_currents_of_the_whole_device():
    table = _shifted()
    one = _table()
    assert table.look("id", 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(
        4 * 1.03 * one.look("id", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635))
    assert table.look("id_w", 1.0, 2.0, 2, 0.6, 0.0, vgs=0.65) == pytest.approx(
        1.02 * one.look("id_w", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.64))
    assert table.look("cgg", 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(
        4 * one.look("cgg", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635), rel=1e-9, abs=0)


def test_a_gm_id_query_gives_the_gate_voltage_of_the_drawn_device():
    table, one = _shifted(), _table()
    assert table.vgs_at(8.0, 1.0, 2.0, 4, 0.6, 0.0) == pytest.approx(one.vgs_at(8.0, 1.0, 2.0, 1, 0.6, 0.0) + 0.015)


def test_a_count_between_the_table_counts_is_read_in_one_over_the_width():
    # 1/3 lies two thirds of the way from 1/2 to 1/4
    assert _shifted().shift(1.0, 2.0, 3) == pytest.approx(0.01 + 0.005 * 2 / 3)


@pytest.mark.parametrize("count, message", [(5, "5 fingers is past the threshold table"), (0, "whole number from 1"),
                                            (2.5, "whole number from 1"), (True, "whole number from 1")])
def test_a_finger_count_off_the_table_is_refused(count, message):
    with pytest.raises(GridError, match=message):
        _shifted().look("id", 1.0, 2.0, count, 0.6, 0.0, vgs=0.6)


def _noisy(table):
    """Noise densities that rise with VGS, so that the shifted gate voltage shows; their scale is that of a
    figure near one, because pytest.approx passes anything within 1e-12 of the expected value."""
    vgs = np.broadcast_to(table.vgs[None, None, :, None, None], table.shape)
    table.data["sth"] = 1 + vgs
    table.data["sfl"] = 3 + 2 * vgs
    return table


def test_thermal_noise_of_several_fingers_carries_the_current_factor():
    table, one = _noisy(_shifted()), _noisy(_table())
    assert table.look("sth", 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(
        4 * 1.03 * one.look("sth", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635))
    assert table.look("sth", 1.0, 2.0, 2, 0.6, 0.0, vgs=0.65) == pytest.approx(
        2 * 1.02 * one.look("sth", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.64))


def test_flicker_noise_of_several_fingers_is_the_count_times_one_finger():
    table, one = _noisy(_shifted()), _noisy(_table())
    assert table.look("sfl", 1.0, 2.0, 4, 0.6, 0.0, vgs=0.65) == pytest.approx(
        4 * one.look("sfl", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635))


def test_junctions_follow_the_share_of_fingers_that_own_a_strip():
    table = _table()
    # 2 fF per finger at one finger and 1.5 fF at three; two fingers own one drain strip and two source strips
    assert table.strips(1.0, 2.0, 1, 0.1, 0.0) == pytest.approx({"cjd": 1.0, "cjs": 1.0})
    assert table.strips(1.0, 2.0, 3, 0.1, 0.0) == pytest.approx({"cjd": 0.75, "cjs": 0.75})
    assert table.strips(1.0, 2.0, 2, 0.1, 0.0) == pytest.approx({"cjd": (2 + 1.5 * (1.5 - 2)) / 2, "cjs": 1.0})
    assert table.look("cjd", 1.0, 2.0, 2, 0.1, 0.0, vgs=0.5) == pytest.approx(2 * 0.625 * 2e-15 / 1.1, rel=1e-9, abs=0)
    assert table.look("cjs", 1.0, 2.0, 3, 0.1, 0.0, vgs=0.5) == pytest.approx(3 * 0.75 * 2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("vds, vsb", [(0.6, 0.3), (0.3, 0.1)])
def test_the_drain_junction_sees_vds_plus_vsb_and_the_source_vsb(vds, vsb):
    # per finger of three, the ratio to one finger is 0.75 at every voltage; a table whose three-finger values
    # fall faster with the voltage shows which voltage each junction is read at
    table = _table(drain=(2e-15, 1.5e-15), source=(2e-15, 1.5e-15))
    table.fingers["junction_drain"][:, :, 1] *= 1 / (1 + table.fingers["junction"])
    table.fingers["junction_source"][:, :, 1] *= 1 / (1 + table.fingers["junction"])
    ratios = table.strips(1.0, 2.0, 3, vds, vsb)
    assert ratios["cjd"] == pytest.approx(0.75 / (1 + vds + vsb)) and ratios["cjs"] == pytest.approx(0.75 / (1 + vsb))


def test_the_drain_capacitance_is_the_intrinsic_part_and_the_junction():
    table = _table()
    drain = table.look("cjd", 1.0, 2.0, 3, 0.6, 0.0, vgs=0.5)
    assert drain == pytest.approx(3 * 0.75 * 2e-15 / 1.6, rel=1e-9, abs=0)
    assert table.look("cdd", 1.0, 2.0, 3, 0.6, 0.0, vgs=0.5) == pytest.approx(3 * 1.5e-16 + drain, rel=1e-9, abs=0)


# NOISE CHECK
def _noise(monkeypatch, printed, decks=None):
    def run(deck, folder, name):
        if decks is not None:
            decks.append(deck)
        return printed
    monkeypatch.setattr(spice, "run", run)
    return check.noise(_noisy(_shifted()), 1.0, 2.0, 0.65, 0.6, 0.0, "noise", fingers=4)


def test_the_noise_check_sets_the_table_of_the_drawn_device_against_the_run(monkeypatch):
    decks = []
    pairs = _noise(monkeypatch, {"noise_1hz": 3e-20, "noise_100meg": 7e-24}, decks)
    one = _noisy(_table())
    sth = 4 * 1.03 * one.look("sth", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635)
    sfl = 4 * one.look("sfl", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.635)
    assert pairs == {"noise_1hz": (pytest.approx(sth + sfl), 3e-20), "noise_100meg": (pytest.approx(sth), 7e-24)}
    assert " l=1 w=8 nf=4 " in decks[0]


def test_a_noise_run_without_a_figure_fails(monkeypatch):
    with pytest.raises(spice.SpiceError, match="printed no noise_100meg"):
        _noise(monkeypatch, {"noise_1hz": 3e-20})


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-24])
def test_a_noise_run_with_a_density_that_is_not_positive_fails(monkeypatch, value):
    with pytest.raises(spice.SpiceError, match="must be a positive number"):
        _noise(monkeypatch, {"noise_1hz": 3e-20, "noise_100meg": value})


@pytest.mark.parametrize("ours, missed", [(1.0201, True), (0.9799, True), (1.0199, False), (0.9801, False)])
def test_a_noise_density_just_past_the_tolerance_misses(ours, missed):
    assert check.noise_misses({"noise_1hz": (ours, 1.0)}) == (["noise_1hz"] if missed else [])


def test_a_noise_density_that_is_not_a_number_misses():
    assert check.noise_misses({"noise_1hz": (math.nan, 1.0), "noise_100meg": (1.0, 1.0)}) == ["noise_1hz"]


# NUMBERS THAT ARE NOT FINITE
@pytest.mark.parametrize("arguments, message", [
    (["--vds", "0.6", "--gm-id", "nan"], "--gm-id nan is not a finite number"),
    (["--vds", "0.6", "--gm-id", "inf"], "--gm-id inf is not a finite number"),
    (["--vds", "nan", "--vgs", "0.6"], "--vds nan is not a finite number"),
    (["--vds", "0.6", "--vsb", "nan", "--vgs", "0.6"], "--vsb nan is not a finite number"),
    (["--vds", "0.6", "--vgs", "inf"], "--vgs inf is not a finite number"),
])
def test_lookup_of_a_number_that_is_not_finite_exits_2_and_names_it(tmp_path, capsys, arguments, message):
    path = _table().write(tmp_path / "t.npz")
    assert cli.main(["lookup", str(path), "--l", "1", "--finger", "2", "--fingers", "1", *arguments]) == 2
    assert f"error: {message}" in capsys.readouterr().err


def test_a_gm_id_that_is_not_a_number_is_refused():
    with pytest.raises(GridError, match="gm/ID = nan /V is not a finite number"):
        _peaked(0.3).vgs_at(math.nan, 1.0, 2.0, 1, 0.6, 0.0)


@pytest.mark.parametrize("keywords, message", [
    ({"vgs": math.nan}, "VGS = nan"), ({"vgs": 0.5, "vds": math.inf}, "VDS = inf"),
    ({"vgs": 0.5, "vsb": math.nan}, "VSB = nan")])
def test_a_lookup_at_a_voltage_that_is_not_a_number_is_refused(keywords, message):
    where = {"vds": 0.6, "vsb": 0.0, **keywords}
    with pytest.raises(GridError, match=f"{message} is not a finite number"):
        _table().look("gm_id", 1.0, 2.0, 1, where.pop("vds"), where.pop("vsb"), **where)


# FILES
def test_a_written_table_loads_back(tmp_path):
    path = _shifted().write(tmp_path / "t.npz")
    loaded = Table.load(path, scheme="linear")
    assert loaded.shape == (3, 2, 13, 3, 2)
    assert loaded.look("vdsat", 1.0, 2.0, 1, 0.35, 0.15, vgs=0.55) == pytest.approx(0.1 + 0.11 - 0.0075, rel=1e-6)
    assert loaded.shift(1.0, 2.0, 4) == pytest.approx(0.015)
    assert [p.name for p in tmp_path.iterdir()] == ["t.npz"]


@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_a_table_is_written_with_the_users_umask(tmp_path, mask, mode):
    previous = os.umask(mask)
    try:
        path = _table().write(tmp_path / "t.npz")
    finally:
        os.umask(previous)
    assert stat.S_IMODE(path.stat().st_mode) == mode


def test_a_missing_table_is_named(tmp_path):
    with pytest.raises(TableError, match="no table .*none.npz"):
        Table.load(tmp_path / "none.npz")


def test_a_truncated_table_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="t.npz is not a readable table"):
        Table.load(path)


def _rewrite(path, drop=(), **changes):
    with np.load(path) as stored:
        contents = {key: stored[key] for key in stored.files if key not in drop}
    contents.update(changes)
    np.savez(path, **contents)


def _meta(**changes):
    meta = {"format": "boma-gmid-table 2", "device": "nfet_01v8_lvt", "process": "tt", "temp": 27.0, "vdd": 1.2}
    meta.update(changes)
    return np.array(json.dumps(meta))


def test_a_table_without_a_quantity_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    _rewrite(path, drop=("sfl",))
    with pytest.raises(TableError, match="lacks sfl"):
        Table.load(path)


def test_a_table_without_its_finger_arrays_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    _rewrite(path, drop=("threshold", "junction_source"))
    with pytest.raises(TableError, match="lacks threshold, junction_source"):
        Table.load(path)


def test_a_garbled_header_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    _rewrite(path, meta=np.array("{not json"))
    with pytest.raises(TableError, match="garbled header"):
        Table.load(path)


def test_another_format_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    _rewrite(path, meta=np.array(json.dumps({"format": "nokit 9"})))
    with pytest.raises(TableError, match="format 'nokit 9'"):
        Table.load(path)


def _random_bytes(path):
    path.write_bytes(np.random.default_rng(5).bytes(4096))


def _single_array(path):
    with open(path, "wb") as stream:
        np.save(stream, np.ones(3))


BAD_TABLES = {
    "unknown device": (lambda path: _rewrite(path, meta=_meta(device="nofet")), "unknown device 'nofet'"),
    "unknown corner": (lambda path: _rewrite(path, meta=_meta(process="nokit")), "unknown corner 'nokit'"),
    "text temperature": (lambda path: _rewrite(path, meta=_meta(temp="hot")), "temp is 'hot', not a number"),
    "list header": (lambda path: _rewrite(path, meta=np.array(json.dumps(["boma-gmid-table 2"]))),
                    "garbled header .a JSON list, not an object"),
    "no supply": (lambda path: _rewrite(path, meta=np.array(json.dumps({"format": "boma-gmid-table 2",
                                                                          "device": "nfet_01v8_lvt"}))),
                  "garbled header .no process, temp, vdd"),
    "negative drain current": (lambda path: _rewrite(path, id=-np.ones((3, 2, 13, 3, 2), np.float32)),
                               "id holds negative values"),
    "random bytes": (_random_bytes, "not a readable table .not a NumPy .npz archive"),
    "single array": (_single_array, "a single array, not a table"),
    "short threshold": (lambda path: _rewrite(path, threshold=np.ones((3, 2, 2))), r"threshold is \(3, 2, 2\)"),
    "short junction": (lambda path: _rewrite(path, junction=np.arange(0, 1.0, 0.1)), "below VDS \\+ VSB"),
    "text array": (lambda path: _rewrite(path, vds=np.array(["0.1", "0.6", "high"])), "an array that is not numbers"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_a_bad_table_is_refused_with_a_message(tmp_path, case):
    garble, message = BAD_TABLES[case]
    path = _table().write(tmp_path / "t.npz")
    garble(path)
    with pytest.raises(TableError, match=message):
        Table.load(path)


@pytest.mark.parametrize("case", BAD_TABLES)
def test_lookup_of_a_bad_table_exits_2(tmp_path, capsys, case):
    garble, message = BAD_TABLES[case]
    path = _table().write(tmp_path / "t.npz")
    garble(path)
    assert cli.main(["lookup", str(path), "--l", "1", "--finger", "2", "--fingers", "1", "--vds", "0.6",
                     "--vgs", "0.6"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "Traceback" not in error


def test_a_table_with_holes_is_refused(tmp_path):
    table = _table()
    table.data["gm"][0, 0, 0, 0, 0] = np.nan
    path = table.write(tmp_path / "t.npz")
    with pytest.raises(TableError, match="gm holds values that are not numbers"):
        Table.load(path)


def test_a_falling_axis_is_refused(tmp_path):
    table = _table()
    table.vds = table.vds[::-1].copy()
    with pytest.raises(TableError, match="axis vds must rise"):
        table.check()


def test_a_repeated_length_is_refused(tmp_path):
    table = _table()
    table.l = np.array([0.5, 1.0, 1.0])
    with pytest.raises(TableError, match="axis l must rise strictly"):
        table.check()


def test_a_failed_write_leaves_no_file(tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise zipfile.BadZipFile("disk full")
    monkeypatch.setattr(np, "savez", broken)
    with pytest.raises(zipfile.BadZipFile):
        _table().write(tmp_path / "t.npz")
    assert list(tmp_path.iterdir()) == []
