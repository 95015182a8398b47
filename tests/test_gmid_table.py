import json
import zipfile

import numpy as np
import pytest

from boma.gmid import GridError, Table, TableError

L = np.array([0.5, 1.0, 2.0])
FINGER = np.array([0.7, 2.0])
VGS = np.round(np.arange(0, 1.2001, 0.1), 6)
VDS = np.array([0.1, 0.6, 1.2])
VSB = np.array([0.0, 0.3])


def _table(id_of=None, scheme="linear"):
    """A table whose raw quantities are linear in every axis, so linear interpolation is exact."""
    l, finger, vgs, vds, vsb = np.meshgrid(L, FINGER, VGS, VDS, VSB, indexing="ij")
    data = {name: np.ones(l.shape) for name in ("gmb", "cgs", "cgd", "cdd", "vth", "vdsat", "sth", "sfl")}
    data["id"] = id_of(l, finger, vgs, vds, vsb) if id_of else 1e-6 * finger * (1 + vgs) * (1 + 0.1 * vds) / l
    data["gm"] = 1e-5 * (2 - vgs) + 1e-6 * l + 1e-6 * vsb
    data["gds"] = 1e-7 * (1 + vds + l)
    data["cgg"] = 1e-15 * (1 + l + vgs)
    data["vdsat"] = 0.1 + 0.2 * vgs - 0.05 * vsb
    return Table("nfet_01v8_lvt", "tt", 27.0, 1.2, L, FINGER, VGS, VDS, VSB, data, scheme=scheme)


def test_vgs_lookup_interpolates_inside_the_grid():
    table = _table()
    # vdsat is linear in every axis, so the interpolation is exact off the grid
    assert table.look("vdsat", 0.75, 2.0, 0.35, 0.15, vgs=0.55) == pytest.approx(0.1 + 0.2 * 0.55 - 0.05 * 0.15)
    assert table.look("vgs", 0.75, 2.0, 0.35, 0.15, vgs=0.55) == pytest.approx(0.55)
    # gm/gds is interpolated as a ratio on the grid, as the starter kit does
    gm = 1e-5 * (2 - 0.5) + 1e-6 * 1.0
    assert table.look("gm_gds", 1.0, 0.7, 0.6, 0.0, vgs=0.5) == pytest.approx(gm / (1e-7 * 2.6))


def test_id_per_width_divides_by_the_finger_width():
    table = _table()
    assert table.look("id_w", 1.0, 0.7, 0.6, 0.0, vgs=0.5) == pytest.approx(1e-6 * 1.5 * 1.06)
    assert table.look("ft", 1.0, 0.7, 0.6, 0.0, vgs=0.5) == pytest.approx(
        (1e-5 * 1.5 + 1e-6) / (2 * np.pi * 1e-15 * 2.5))


@pytest.mark.parametrize("axis, arguments", [
    ("L", (0.49, 2.0, 0.6, 0.0)), ("L", (2.01, 2.0, 0.6, 0.0)),
    ("VDS", (1.0, 2.0, 0.099, 0.0)), ("VDS", (1.0, 2.0, 1.201, 0.0)),
    ("VSB", (1.0, 2.0, 0.6, -0.001)), ("VSB", (1.0, 2.0, 0.6, 0.301)),
])
def test_a_query_just_past_each_end_is_refused(axis, arguments):
    with pytest.raises(GridError, match=rf"^{axis} = .* outside the grid.*never extrapolated"):
        _table().look("gm_id", *arguments, vgs=0.5)


@pytest.mark.parametrize("vgs", [-0.001, 1.201])
def test_a_gate_voltage_past_the_grid_is_refused(vgs):
    with pytest.raises(GridError, match="VGS = .* outside the grid"):
        _table().look("gm_id", 1.0, 2.0, 0.6, 0.0, vgs=vgs)


def test_the_ends_of_the_grid_are_inside():
    table = _table()
    assert table.look("vdsat", 2.0, 2.0, 1.2, 0.3, vgs=1.2) == pytest.approx(0.1 + 0.24 - 0.015)
    assert table.look("vdsat", 0.5, 0.7, 0.1, 0.0, vgs=0.0) == pytest.approx(0.1)


def test_a_finger_width_between_bins_is_refused():
    with pytest.raises(GridError, match=r"finger width 1 um is not in the table.*0.7, 2 um"):
        _table().look("gm_id", 1.0, 1.0, 0.6, 0.0, vgs=0.5)


def test_an_unknown_figure_is_refused():
    with pytest.raises(TableError, match="unknown figure 'gm_nokit'"):
        _table().look("gm_nokit", 1.0, 2.0, 0.6, 0.0, vgs=0.5)


def test_one_bias_must_be_given():
    with pytest.raises(TableError, match="exactly one"):
        _table().look("gm_id", 1.0, 2.0, 0.6, 0.0)
    with pytest.raises(TableError, match="exactly one"):
        _table().look("gm_id", 1.0, 2.0, 0.6, 0.0, vgs=0.5, gm_id=10)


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
    assert table.vgs_at(4.0, 1.0, 2.0, 0.6, 0.0) == pytest.approx(peak_vgs + 0.2)
    between = 0.1 + (1 / 0.15 - 5) / (1 / 0.15 - 4) * 0.1
    assert table.vgs_at(5.0, 1.0, 2.0, 0.6, 0.0) == pytest.approx(peak_vgs + between)
    assert table.look("gm_id", 1.0, 2.0, 0.6, 0.0, gm_id=5.0) == pytest.approx(5.0)


def test_gm_id_above_the_peak_is_refused():
    with pytest.raises(GridError, match="above the largest value, 20"):
        _peaked(0.3).vgs_at(20.5, 1.0, 2.0, 0.6, 0.0)


def test_gm_id_below_the_strongest_inversion_is_refused():
    with pytest.raises(GridError, match="below the smallest value on the grid"):
        _peaked(0.3).vgs_at(0.5, 1.0, 2.0, 0.6, 0.0)


def test_gm_id_where_no_current_flows_is_refused():
    table = _peaked(0.3)
    table.data["id"][:, :, :, 0, :] = 0.0
    with pytest.raises(GridError, match="not defined at VDS"):
        table.vgs_at(5.0, 1.0, 2.0, 0.1, 0.0)


def _power_law():
    """ID per width falls as 1/L and rises tenfold per 0.1 V of VGS, as in weak inversion."""
    def id_of(l, finger, vgs, vds, vsb):
        return 1e-9 * finger * 10 ** (vgs / 0.1) / l
    return _table(id_of, scheme="log")


def test_log_interpolation_follows_a_power_law_in_l_and_an_exponential_in_vgs():
    table = _power_law()
    assert table.look("id_w", 0.7, 2.0, 0.6, 0.0, vgs=0.45) == pytest.approx(1e-9 * 10 ** 4.5 / 0.7, rel=1e-9)


def test_linear_interpolation_misses_the_same_point():
    table = _power_law()
    table.scheme = "linear"
    # ID/W at VGS 0.45 V comes out halfway between 1e-5 and 1e-4, far above the true 3.2e-5
    assert table.look("id_w", 1.0, 2.0, 0.6, 0.0, vgs=0.45) == pytest.approx(5.5e-5, rel=1e-9)


def test_log_interpolation_falls_back_to_linear_where_a_value_is_zero():
    table = _power_law()
    table.data["id"][:, :, :, 0, :] = 0.0
    table._ratios.clear()
    value = table.look("id_w", 1.0, 2.0, 0.35, 0.0, vgs=0.5)
    assert value == pytest.approx(0.5 * 1e-9 * 10 ** 5, rel=1e-9)


def test_an_unknown_interpolation_is_refused():
    table = _table(scheme="nokit")
    with pytest.raises(TableError, match="unknown interpolation 'nokit'"):
        table.check()


# FILES
def test_a_written_table_loads_back(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    loaded = Table.load(path, scheme="linear")
    assert loaded.shape == (3, 2, 13, 3, 2)
    assert loaded.look("vdsat", 0.75, 2.0, 0.35, 0.15, vgs=0.55) == pytest.approx(0.1 + 0.11 - 0.0075, rel=1e-6)
    assert [p.name for p in tmp_path.iterdir()] == ["t.npz"]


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


def test_a_table_without_a_quantity_is_refused(tmp_path):
    path = _table().write(tmp_path / "t.npz")
    _rewrite(path, drop=("sfl",))
    with pytest.raises(TableError, match="lacks sfl"):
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


def test_a_failed_write_leaves_no_file(tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise zipfile.BadZipFile("disk full")
    monkeypatch.setattr(np, "savez", broken)
    with pytest.raises(zipfile.BadZipFile):
        _table().write(tmp_path / "t.npz")
    assert list(tmp_path.iterdir()) == []
