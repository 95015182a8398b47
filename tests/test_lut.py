import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pygmid
import pytest

from boma import cli, spice
from boma.gmid import GridError, Table, TableError, benchmark, check, path_for, starter, sweep

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/lut"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")


def _current(path):
    try:
        table = Table.load(path)
    except TableError:
        return False
    grid = sweep.Grid()
    return table.shape == (len(grid.lengths), len(grid.fingers), len(grid.voltages), len(grid.voltages),
                           len(grid.vsb)) and np.allclose(table.l, grid.lengths)


@pytest.fixture(scope="session")
def tables():
    """The tt 27 C tables of both devices, built from source by boma-sizer lut when build/lut lacks them."""
    paths = [path_for(TABLES, device, "tt", 27) for device in DEVICES]
    if not all(_current(path) for path in paths):
        done = subprocess.run([sys.executable, "-m", "boma.cli", "lut", "--vdd", "1.2", "--devices", *DEVICES,
                               "--corners", "tt", "--temps", "27", "-o", str(TABLES),
                               "--folder", str(ROOT / "build/runs/lut")],
                              cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        for device in DEVICES:
            assert f"lut: {device}_tt_27C done at" in done.stdout
    return {device: Table.load(path) for device, path in zip(DEVICES, paths)}


def test_the_tables_hold_the_whole_grid(tables):
    for table in tables.values():
        assert table.shape == (8, 3, 49, 49, 4)
        assert table.l[0] == 0.35 and table.l[-1] == 4.0
        assert list(table.finger) == [0.7, 2.0, 4.0]
        assert table.vgs[1] - table.vgs[0] == pytest.approx(0.025)


# CHECK AGAINST DIRECT OPERATING POINTS
def test_the_table_agrees_with_direct_operating_points(tables, tmp_path):
    rows = check.compare(tables, check.POINTS, tmp_path)
    error, point, name = check.worst(rows)
    assert error < check.TOLERANCE, f"{point.label}: {name} {100 * error:.2f} %"
    assert not check.misses(rows)


def test_on_the_grid_the_table_is_the_operating_point(tables, tmp_path):
    rows = check.compare(tables, check.GRID_POINTS, tmp_path)
    assert not check.misses(rows, check.GRID_TOLERANCE), check.worst(rows)


def test_without_hsa_mode_the_several_finger_points_disagree(tables, tmp_path):
    points = [point for point in check.POINTS if point.nf == 10]
    assert len(points) == 2
    rows = check.compare(tables, points, tmp_path, hsa=False)
    for point, _, figures in rows:
        assert max(abs(error) for _, _, error in figures.values()) > check.TOLERANCE, point.label


@pytest.mark.parametrize("device", DEVICES)
def test_noise_densities_match_a_second_noise_simulation(tables, tmp_path, device):
    pairs = check.noise(tables[device], 1.0, 2.0, 0.6, 0.6, 0.2, tmp_path)
    for figure, (ours, direct) in pairs.items():
        assert ours == pytest.approx(direct, rel=0.02), figure


def _row(label, error):
    point = check.Point("nfet_01v8_lvt", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.6)
    return (check.Point(point.device, point.l, point.w, point.nf, point.vds, point.vsb, vgs=label), label,
            {"gm_id": (1.0, 1.0, 0.0), "id_w": (1.0, 1.0, error), "gm_gds": (1.0, 1.0, 0.0)})


@pytest.mark.parametrize("errors", [(0.015, -0.018), (-0.018, 0.015)])
def test_worst_takes_the_largest_error_in_either_order(errors):
    rows = [_row(0.5 + index / 10, error) for index, error in enumerate(errors)]
    error, point, name = check.worst(rows)
    assert error == pytest.approx(0.018) and name == "id_w" and point.vgs == rows[errors.index(-0.018)][1]


def test_an_error_just_past_the_tolerance_misses():
    assert check.misses([_row(0.5, 0.0201)]) and check.misses([_row(0.5, -0.0201)])
    assert not check.misses([_row(0.5, 0.0199)])


def test_no_rows_is_not_a_pass():
    with pytest.raises(TableError, match="no points"):
        check.worst([])


def test_an_operating_point_without_a_figure_fails(tables, tmp_path, monkeypatch):
    printed = {"op_id": 1e-6, "op_gm": 1e-5, "op_cgg": 1e-15}
    monkeypatch.setattr(spice, "run_many", lambda tasks: [printed for _ in tasks])
    with pytest.raises(spice.SpiceError, match="printed no 'op_gds'"):
        check.compare(tables, check.POINTS[:1], tmp_path)


# PYGMID

# off the grid in every axis but the finger width
QUERIES = [(1.2, 0.6125, 0.1, 0.6375), (0.6, 0.3125, 0.3, 0.5412), (3.3, 1.0875, 0.55, 0.9031)]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("finger", [0.7, 2.0])
def test_pygmid_reads_the_export_and_interpolates_as_the_linear_lookup(tables, tmp_path, device, finger):
    table = Table.load(tables[device].path, scheme="linear")
    lookup = pygmid.Lookup(str(starter.write_mat(table, finger, tmp_path / "starter.mat")))
    assert lookup["W"] == finger
    for l, vds, vsb, vgs in QUERIES:
        where = {"L": l, "VDS": vds, "VSB": vsb}
        for ours, theirs in (("id", "ID"), ("gm_id", "GM_ID"), ("gm_gds", "GM_GDS"), ("id_w", "ID_W")):
            expected = float(lookup.look_up(theirs, VGS=vgs, **where))
            assert table.look(ours, l, finger, vds, vsb, vgs=vgs) == pytest.approx(expected, rel=1e-9), ours
        for gm_id in (8.0, 14.0):
            for ours, theirs in (("id_w", "ID_W"), ("gm_gds", "GM_GDS")):
                expected = float(lookup.look_up(theirs, GM_ID=gm_id, METHOD="linear", **where))
                assert table.look(ours, l, finger, vds, vsb, gm_id=gm_id) == pytest.approx(expected, rel=1e-9)


def _log_export(table, finger, path):
    """The table in the log scheme's coordinates, ln L and the logarithm of each figure, for pygmid's linear
    interpolation. pygmid reads the branch above the peak only for a ratio named GM_ID, so GM holds ln(gm/ID)
    and ID holds ones."""
    from scipy.io import savemat
    index = table.finger_index(finger)
    with np.errstate(divide="ignore", invalid="ignore"):
        data = {f"LN{name.replace('_', '').upper()}": np.log(table._ratio(name)[:, index])
                for name in ("id_w", "gm_gds", "ft")}
        data["GM"] = np.log(table._ratio("gm_id")[:, index])
    data.update({"ID": np.ones_like(data["GM"]), "ONE": np.ones_like(data["GM"]), "L": np.log(table.l),
                 "VGS": table.vgs, "VDS": table.vds, "VSB": table.vsb, "W": 1.0, "TEMP": 300.15})
    savemat(path, {"nch": data})
    return str(path)


@pytest.mark.parametrize("device", DEVICES)
def test_pygmid_on_log_coordinates_reproduces_the_log_lookup(tables, tmp_path, device):
    table = tables[device]
    lookup = pygmid.Lookup(_log_export(table, 2.0, tmp_path / "log.mat"))
    for l, vds, vsb, vgs in QUERIES:
        where = {"L": math.log(l), "VDS": vds, "VSB": vsb}
        for name in ("id_w", "gm_gds", "ft"):
            expected = math.exp(float(lookup.look_up(f"LN{name.replace('_', '').upper()}", VGS=vgs, **where)))
            assert table.look(name, l, 2.0, vds, vsb, vgs=vgs) == pytest.approx(expected, rel=1e-9), name
        expected = math.exp(float(lookup.look_up("GM_ID", VGS=vgs, **where)))
        assert table.look("gm_id", l, 2.0, vds, vsb, vgs=vgs) == pytest.approx(expected, rel=1e-9)
        for gm_id in (8.0, 14.0):
            expected = math.exp(float(lookup.look_up("LNIDW_ONE", GM_ID=math.log(gm_id), METHOD="linear", **where)))
            assert table.look("id_w", l, 2.0, vds, vsb, gm_id=gm_id) == pytest.approx(expected, rel=1e-9)


# COMMAND LINE
@pytest.mark.parametrize("arguments, message", [
    (["--devices", "nfet_01v8_nokit"], "unknown device 'nfet_01v8_nokit'; known: nfet_01v8_lvt pfet_01v8_lvt"),
    (["--corners", "tt", "nokit"], "unknown corner 'nokit'; known: tt ss ff"),
    (["--vdd", "0.89"], "vdd 0.89 V is outside 0.9 to 1.95 V"),
    (["--vdd", "1.96"], "vdd 1.96 V is outside 0.9 to 1.95 V"),
    (["--vdd", "1.21"], "not a whole number of 25 mV steps"),
    (["--lengths", "0.34", "1"], "L 0.34 um is below 0.35 um"),
    (["--lengths", "1", "0.5"], "lengths of the grid must rise"),
    (["--lengths", "1"], "needs at least 2 lengths"),
])
def test_bad_input_to_lut_exits_2_and_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "lut"
    assert cli.main(["lut", *arguments, "-o", str(out), "--folder", str(tmp_path / "runs")]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_failed_ngspice_run_names_its_log_and_leaves_no_table(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: deliberate test failure'\nexit 1\n")
    (fake / "ngspice").chmod(0o755)
    out = tmp_path / "lut"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PATH=f"{fake}:{os.environ['PATH']}")
    done = subprocess.run([sys.executable, "-m", "boma.cli", "lut", "--devices", "nfet_01v8_lvt", "--corners", "tt",
                           "--temps", "27", "-o", str(out), "--folder", str(tmp_path / "runs")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert f"see {tmp_path / 'runs/nfet_01v8_lvt_tt_27C/lut.log'}" in done.stderr
    assert not out.exists() or list(out.iterdir()) == []


def test_progress_lines_name_every_run(tmp_path, monkeypatch):
    def fake(job, grid, out, folder, command=""):
        if job.process == "ss":
            raise spice.SpiceError("deliberate test failure; see lut.log")
        return Path(out) / f"{job.name}.npz"
    monkeypatch.setattr(sweep, "build", fake)
    lines = []
    todo = sweep.jobs(["nfet_01v8_lvt"], ["tt", "ss"], [27])
    with pytest.raises(TableError, match="nfet_01v8_lvt_ss_27C: deliberate test failure"):
        sweep.build_all(todo, sweep.Grid(), tmp_path, tmp_path, workers=1, report=lines.append)
    assert len(lines) == 2
    assert any("nfet_01v8_lvt_tt_27C done at" in line and "of 2" in line for line in lines)
    assert any("nfet_01v8_lvt_ss_27C failed" in line for line in lines)


def test_a_run_without_its_noise_file_is_not_a_table(tmp_path):
    job = sweep.jobs(["nfet_01v8_lvt"], ["tt"], [27])[0]
    with pytest.raises(TableError, match="cannot read .*dc.raw"):
        sweep.assemble(job, sweep.Grid(), tmp_path)


def test_a_garbled_noise_file_is_refused(tmp_path):
    (tmp_path / "noisenames.txt").write_text(" frequency onoise_spectrum\n 1 2\n")
    (tmp_path / "noise.txt").write_text(" 1 2.5e-20\n 1 2.5e-2O\n")
    with pytest.raises(TableError, match="noise.txt: could not convert"):
        sweep._read_noise(tmp_path, 2)


def test_a_short_noise_file_is_refused(tmp_path):
    (tmp_path / "noisenames.txt").write_text(" frequency onoise_spectrum\n 1 2\n")
    (tmp_path / "noise.txt").write_text(" 1 2.5e-20\n")
    with pytest.raises(TableError, match="holds 2 numbers, not 2 rows of 2"):
        sweep._read_noise(tmp_path, 2)


def test_a_garbled_raw_file_is_refused(tmp_path):
    (tmp_path / "dc.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ta\tv\nBinary:\n")
    with pytest.raises(TableError, match="garbled header"):
        sweep.read_raw(tmp_path / "dc.raw")


def test_lookup_prints_the_figures(tables, capsys):
    assert cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "1", "--finger", "2", "--vds", "0.6",
                     "--gm-id", "12"]) == 0
    output = capsys.readouterr().out
    assert "gm/ID 12.000 /V" in output and "ID/W" in output and "fT" in output


def test_lookup_outside_the_grid_exits_2(tables, capsys):
    assert cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "5", "--finger", "2", "--vds", "0.6",
                     "--vgs", "0.6"]) == 2
    assert "L = 5 lies outside the grid" in capsys.readouterr().err


def test_lookup_of_a_truncated_table_exits_2(tables, tmp_path, capsys):
    data = Path(tables["nfet_01v8_lvt"].path).read_bytes()
    (tmp_path / "cut.npz").write_bytes(data[: len(data) // 3])
    assert cli.main(["lookup", str(tmp_path / "cut.npz"), "--l", "1", "--finger", "2", "--vds", "0.6",
                     "--vgs", "0.6"]) == 2
    assert "is not a readable table" in capsys.readouterr().err


def test_gm_id_above_what_the_device_reaches_is_refused(tables):
    with pytest.raises(GridError, match="above the largest value"):
        tables["nfet_01v8_lvt"].vgs_at(60.0, 1.0, 2.0, 0.6, 0.0)


def test_the_check_command_passes_on_the_tables(tables, tmp_path, capsys):
    assert check.main(["--tables", str(TABLES), "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "with hsa mode" in output and "without hsa mode" in output and "noise_100meg" in output


# BENCHMARK
SMALL = sweep.Grid(0.9, lengths=(1.0, 2.0), fingers=(2.0,), vsb=(0.0, 0.3))


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """A small table and the same grid run one ngspice process per L and VSB point."""
    folder = tmp_path_factory.mktemp("small")
    job = sweep.jobs(["nfet_01v8_lvt"], ["tt"], [27])[0]
    path = sweep.build(job, SMALL, folder / "tables", folder / "runs")
    _, _, count = benchmark.per_point([job], SMALL, folder / "per_point", 2)
    assert count == 4
    return job, folder / "per_point", path


def test_the_per_point_structure_gives_the_same_table(small):
    job, folder, path = small
    assert benchmark.agreement(job, SMALL, folder, Table.load(path)) < 1e-6


@pytest.mark.parametrize("factors", [(1.03, 1.05), (1.05, 1.03)])
def test_agreement_reports_the_largest_difference_in_either_order(small, factors):
    job, folder, path = small
    table = Table.load(path)
    table.data["id"][0, 0, 30, 10, 0] *= factors[0]
    table.data["gm"][0, 0, 20, 30, 1] *= factors[1]
    assert benchmark.agreement(job, SMALL, folder, table) == pytest.approx(0.05, rel=1e-4)


def test_agreement_without_the_runs_fails(small, tmp_path):
    job, _, path = small
    with pytest.raises(TableError, match="cannot read .*dc.raw"):
        benchmark.agreement(job, SMALL, tmp_path, Table.load(path))
