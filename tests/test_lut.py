import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pygmid
import pytest

from boma import cli, spice
from boma.gmid import GridError, Table, TableError, benchmark, check, path_for, starter, sweep

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/lut"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
TYPICAL = [(device, "tt", 27.0) for device in DEVICES]
# the tables that make lutci builds, by the commands there
SLICE = {("nfet_01v8_lvt", "pfet_01v8_lvt"): ("tt", 27), ("pfet_01v8_lvt",): ("ff", -40), ("nfet_01v8_lvt",): ("ss", 27)}
CORNER_POINTS_SEED = 2412
CASES = ROOT / "tests/cases"


def _current(path):
    try:
        table = Table.load(path)
    except TableError:
        return False
    grid = sweep.Grid()
    return table.shape == (len(grid.lengths), len(grid.fingers), len(grid.voltages), len(grid.voltages),
                           len(grid.vsb)) and np.allclose(table.l, grid.lengths)


@pytest.fixture(scope="session")
def slice_tables():
    """The tables of make lutci, built from source by boma-sizer lut when build/lut lacks them; keyed by
    (device, corner, temperature)."""
    found = {}
    for devices, (corner, temp) in SLICE.items():
        paths = [path_for(TABLES, device, corner, temp) for device in devices]
        if not all(_current(path) for path in paths):
            done = subprocess.run([sys.executable, "-m", "boma.cli", "lut", "--vdd", "1.2", "--devices", *devices,
                                   "--corners", corner, "--temps", str(temp), "-o", str(TABLES),
                                   "--folder", str(ROOT / "build/runs/lut")],
                                  cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                                  capture_output=True, text=True)
            assert done.returncode == 0, done.stderr
            for device in devices:
                assert f"lut: {device}_{corner}_{temp:g}C done at" in done.stdout
        found.update({(device, corner, float(temp)): Table.load(path) for device, path in zip(devices, paths)})
    return found


@pytest.fixture(scope="session")
def tables(slice_tables):
    """The tt 27 C tables by device."""
    return {device: slice_tables[device, "tt", 27.0] for device in DEVICES}


def test_the_tables_hold_the_whole_grid(slice_tables):
    for table in slice_tables.values():
        assert table.shape == (12, 3, 49, 49, 4)
        assert list(table.l) == [0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0, 2.8, 4.0]
        assert list(table.finger) == [0.7, 2.0, 4.0]
        assert table.vgs[1] - table.vgs[0] == pytest.approx(0.025)
        assert list(table.fingers["counts"]) == list(sweep.COUNTS)
        assert table.fingers["junction"][-1] == pytest.approx(1.8)


def test_the_slice_holds_a_slow_and_a_fast_corner(slice_tables):
    assert {process for _, process, _ in slice_tables} == {"tt", "ss", "ff"}


# CHECK AGAINST DIRECT OPERATING POINTS
def test_the_table_agrees_with_direct_operating_points(slice_tables, tmp_path):
    rows = check.compare(slice_tables, check.POINTS, tmp_path)
    error, point, name = check.worst(rows)
    assert error < check.TOLERANCE, f"{point.label}: {name} {100 * error:.2f} %"
    assert not check.misses(rows)


def test_on_the_grid_the_table_is_the_operating_point(slice_tables, tmp_path):
    rows = check.compare(slice_tables, check.GRID_POINTS, tmp_path)
    assert {point.nf for point, _, _ in rows} > {1}
    assert not check.grid_misses(rows), check.worst(rows, check.FIGURES + tuple(check.STORED))


def test_without_hsa_mode_the_several_finger_points_disagree(slice_tables, tmp_path):
    points = [point for point in check.POINTS if point.nf == 10]
    assert len(points) == 2
    rows = check.compare(slice_tables, points, tmp_path, hsa=False)
    for point, _, figures in rows:
        assert max(abs(error) for _, _, error in figures.values()) > check.TOLERANCE, point.label


def test_random_points_at_every_corner_of_the_slice_agree(slice_tables, tmp_path):
    points = check.draw(slice_tables, seed=CORNER_POINTS_SEED, per_table=6)
    assert {point.table for point in points} == set(slice_tables)
    assert all(point.nf > 1 and point.vgs * 40 % 1 and point.vds * 40 % 1 for point in points)
    rows = check.compare(slice_tables, points, tmp_path)
    error, point, name = check.worst(rows)
    assert not check.misses(rows), f"{point.label}: {name} {100 * error:.2f} %"


def _review_cases():
    with open(CASES / "lut_review.toml", "rb") as stream:
        return tomllib.load(stream)["case"]


@pytest.mark.parametrize("case", _review_cases(), ids=lambda case: case["name"])
def test_the_review_points_agree_at_the_nearest_table_length(slice_tables, tmp_path, case):
    point = check.Point(case["device"], case["l"], case["w"], case["nf"], case["vds"], case["vsb"], vgs=case["vgs"],
                        process=case["process"], temp=case["temp"])
    # the review's length lies between the table's lengths, which a lookup refuses
    with pytest.raises(GridError, match=f"L {case['review_l']:g} um is not a length"):
        slice_tables[point.table].look("id_w", case["review_l"], point.finger, point.nf, point.vds, point.vsb,
                                       vgs=point.vgs)
    (_, _, figures), = check.compare(slice_tables, [point], tmp_path)
    for name, (_, _, error) in figures.items():
        if name in check.FIGURES:
            assert abs(error) < check.TOLERANCE, f"{name} {100 * error:+.2f} % (review: {case['review']})"


@pytest.fixture(scope="module")
def noise_pairs(slice_tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    return [check.noise(slice_tables[point.table], point.l, point.finger, point.vgs, point.vds, point.vsb,
                        folder / f"noise{index}", point.nf) for index, point in enumerate(check.NOISE_POINTS)]


def _noise_id(index):
    point = check.NOISE_POINTS[index]
    return f"{point.device[:4]}_{point.process}_{point.nf}x{point.finger:g}"


FLICKER_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the 1 Hz density of many narrow fingers at pfet ff "
                                 "-40 C is mostly flicker noise, which the table reads without the current factor and "
                                 "6.3 % (10 fingers) and 6.8 % (37 fingers) low; no fixed power of the factor fits it")


def _noise_cases():
    for index, point in enumerate(check.NOISE_POINTS):
        for figure in check.NOISE_FIGURES:
            flicker = figure == "noise_1hz" and point.nf > 1
            yield pytest.param(index, figure, id=f"{_noise_id(index)}-{figure}", marks=[FLICKER_MISS] if flicker else [])


@pytest.mark.parametrize(("index", "figure"), list(_noise_cases()))
def test_noise_densities_match_a_second_noise_simulation(noise_pairs, index, figure):
    ours, direct = noise_pairs[index][figure]
    assert not check.noise_misses({figure: (ours, direct)}), \
        f"{check.NOISE_POINTS[index].label}: table {100 * (ours / direct - 1):+.2f} % against the direct run"


def test_the_noise_check_holds_many_narrow_fingers_at_the_fast_cold_corner():
    assert any(point.table == ("pfet_01v8_lvt", "ff", -40.0) and point.nf >= 10 and point.finger == pytest.approx(0.7)
               for point in check.NOISE_POINTS)


def _case_points(name):
    with open(CASES / "lut_check_points.toml", "rb") as stream:
        return tuple(check.Point(**entry) for entry in tomllib.load(stream)[name])


@pytest.mark.parametrize("name", ["points", "grid_points", "noise_points"])
def test_the_check_runs_the_points_of_its_case_file(name):
    assert getattr(check, name.upper()) == _case_points(name)


def test_the_log_lookup_is_a_cubic_through_four_points_of_the_logarithm(tables):
    # a second computation of the default interpolation, by numpy's polynomial fit along each axis in turn
    table = tables["pfet_01v8_lvt"]
    il, iw = table.length_index(0.45), table.finger_index(2.0)
    with np.errstate(divide="ignore"):
        values = np.log(table._ratio("id_w")[il, iw])
    vgs, vds, vsb = 0.6137, 0.3312, 0.2871

    def cubic(axis, value, column):
        index = int(np.clip(np.searchsorted(axis, value) - 2, 0, len(axis) - 4))
        nodes = slice(index, index + 4)
        return np.polyval(np.polyfit(axis[nodes], column(nodes), 3), value)

    expected = math.exp(cubic(table.vgs, vgs, lambda g: np.array([
        cubic(table.vds, vds, lambda d: np.array([cubic(table.vsb, vsb, lambda b: values[j, k, b])
                                                  for k in range(len(table.vds))])[d])
        for j in range(len(table.vgs))])[g]))
    assert table.look("id_w", 0.45, 2.0, 1, vds, vsb, vgs=vgs) == pytest.approx(expected, rel=1e-9, abs=0)


def _row(label, error):
    point = check.Point("nfet_01v8_lvt", 1.0, 2.0, 1, 0.6, 0.0, vgs=0.6)
    return (check.Point(point.device, point.l, point.w, point.nf, point.vds, point.vsb, vgs=label), label,
            {"gm_id": (1.0, 1.0, 0.0), "id_w": (1.0, 1.0, error), "gm_gds": (1.0, 1.0, 0.0)})


@pytest.mark.parametrize("errors", [(0.015, -0.018), (-0.018, 0.015)])
def test_worst_takes_the_largest_error_in_either_order(errors):
    rows = [_row(0.5 + index / 10, error) for index, error in enumerate(errors)]
    error, point, name = check.worst(rows)
    assert error == pytest.approx(0.018) and name == "id_w" and point.vgs == rows[errors.index(-0.018)][1]


@pytest.mark.parametrize("errors", [(0.015, -0.018), (-0.018, 0.015)])
def test_the_summary_keeps_the_largest_error_per_corner_in_either_order(errors):
    rows = [_row(0.5 + index / 10, error) for index, error in enumerate(errors)]
    entry = check.summary(rows, ("id_w",))[("tt", 27.0)]
    assert entry["id_w"][0] == pytest.approx(-0.018)


def _grid_row(nf, name, error):
    point = check.Point("nfet_01v8_lvt", 1.0, 2.0 * nf, nf, 0.6, 0.0, vgs=0.6)
    figures = {figure: (1.0, 1.0, 0.0) for figure in check.FIGURES + tuple(check.STORED)}
    figures[name] = (1.0, 1.0, error)
    return point, 0.6, figures


@pytest.mark.parametrize("nf, name, error, missed", [
    (1, "cjd", 1.01e-5, True), (1, "cjd", 0.99e-5, False), (1, "gm_id", -1.01e-5, True),
    (4, "cjd", 1.01e-4, True), (4, "cjs", -0.99e-4, False), (4, "cdd", -1.01e-4, True), (4, "id_w", 1.01e-5, True),
])
def test_grid_points_hold_their_limits_just_past_each(nf, name, error, missed):
    assert bool(check.grid_misses([_grid_row(nf, name, error)])) == missed


def test_an_error_just_past_the_tolerance_misses():
    assert check.misses([_row(0.5, 0.0201)]) and check.misses([_row(0.5, -0.0201)])
    assert not check.misses([_row(0.5, 0.0199)])


def test_no_rows_is_not_a_pass():
    with pytest.raises(TableError, match="no points"):
        check.worst([])


PRINTED = {"op_id": 1e-6, "op_gm": 1e-5, "op_gds": 1e-7, "op_cgg": 1e-15, "op_cdd": 1e-15, "op_gmb": 1e-6,
           "op_cgs": 1e-15, "op_cgd": 1e-16, "op_cdd_intrinsic": 1e-17, "op_cjd": 1e-15, "op_cjs": 1e-15,
           "op_vth": 0.5, "op_vdsat": 0.1}


def test_an_operating_point_without_a_figure_fails(tables, tmp_path, monkeypatch):
    printed = {name: value for name, value in PRINTED.items() if name != "op_gds"}
    monkeypatch.setattr(spice, "run_many", lambda tasks: [printed for _ in tasks])
    with pytest.raises(spice.SpiceError, match="printed no 'op_gds'"):
        check.compare({key: tables[key[0]] for key in TYPICAL}, check.POINTS[:1], tmp_path)


@pytest.mark.parametrize("name", ["op_id", "op_gm", "op_gds", "op_cgg", "op_cdd"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_an_operating_point_with_a_figure_not_above_zero_fails(tables, tmp_path, monkeypatch, name, value):
    printed = dict(PRINTED, **{name: value})
    monkeypatch.setattr(spice, "run_many", lambda tasks: [printed for _ in tasks])
    with pytest.raises(spice.SpiceError, match="each must be positive"):
        check.compare({key: tables[key[0]] for key in TYPICAL}, check.POINTS[:1], tmp_path)


def test_a_point_drawn_where_no_table_reaches_fails(tables):
    with pytest.raises(TableError, match="only 0 of 3 drawn points"):
        check.draw({TYPICAL[0]: tables["nfet_01v8_lvt"]}, per_table=3, gm_id_range=(60.0, 70.0))


# PYGMID

# on the table's lengths and off the grid in every other axis but the finger width
QUERIES = [(1.4, 0.6125, 0.1, 0.6375), (0.7, 0.3125, 0.3, 0.5412), (2.8, 1.0875, 0.55, 0.9031)]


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
            assert table.look(ours, l, finger, 1, vds, vsb, vgs=vgs) == pytest.approx(expected, rel=1e-9, abs=0), ours
        for gm_id in (8.0, 14.0):
            for ours, theirs in (("id_w", "ID_W"), ("gm_gds", "GM_GDS")):
                expected = float(lookup.look_up(theirs, GM_ID=gm_id, METHOD="linear", **where))
                assert table.look(ours, l, finger, 1, vds, vsb, gm_id=gm_id) == pytest.approx(expected, rel=1e-9,
                                                                                               abs=0)


def test_the_export_holds_the_whole_drain_capacitance_of_one_finger(tables, tmp_path):
    table = tables["nfet_01v8_lvt"]
    fields = starter.fields(table, 2.0)
    il, iv, id_, ib = 3, 20, 24, 2
    assert fields["CDD"][il, iv, id_, ib] == pytest.approx(
        table.look("cdd", table.l[il], 2.0, 1, table.vds[id_], table.vsb[ib], vgs=table.vgs[iv]), rel=1e-6, abs=0)


# COMMAND LINE
@pytest.fixture
def no_ngspice(monkeypatch):
    """Bad input must be refused before any run starts."""
    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(sweep, "build_all", refuse)
    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(spice, "run_many", refuse)


@pytest.mark.parametrize("arguments, message", [
    (["--devices", "nfet_01v8_nokit"], "unknown device 'nfet_01v8_nokit'; known: nfet_01v8_lvt pfet_01v8_lvt"),
    (["--corners", "tt", "nokit"], "unknown corner 'nokit'; known: tt ss ff"),
    (["--vdd", "0.89"], "vdd 0.89 V is outside 0.9 to 1.95 V"),
    (["--vdd", "1.96"], "vdd 1.96 V is outside 0.9 to 1.95 V"),
    (["--vdd", "1.21"], "not a whole number of 25 mV steps"),
    (["--lengths", "0.34", "1"], "L 0.34 um is below 0.35 um"),
    (["--lengths", "1", "0.5"], "lengths of the grid must rise"),
    (["--lengths", "1", "1"], "lengths of the grid must rise strictly"),
    (["--lengths", "0.5", "1", "1"], "lengths of the grid must rise strictly"),
    (["--temps", "nan"], "temperature nan C is not a finite number"),
    (["--temps", "27", "inf"], "temperature inf C is not a finite number"),
    (["--lengths", "nan"], "the lengths of the grid hold nan, which is not a finite number"),
    (["--lengths", "inf"], "the lengths of the grid hold inf, which is not a finite number"),
    (["--lengths", "0.5", "inf"], "the lengths of the grid hold inf, which is not a finite number"),
    (["--vdd", "nan"], "vdd nan V is not a finite number"),
])
def test_bad_input_to_lut_exits_2_and_writes_nothing(tmp_path, capsys, no_ngspice, arguments, message):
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
    assert re.search(rf"see {tmp_path / 'runs/nfet_01v8_lvt_tt_27C'}/(l\d+/lut|fingers/fingers)\.log", done.stderr)
    assert not out.exists() or list(out.iterdir()) == []


def test_progress_lines_name_every_table(tmp_path, monkeypatch):
    def part(job, grid, folder, lengths):
        if job.process == "ss":
            raise spice.SpiceError("deliberate test failure; see lut.log")
        return lengths
    monkeypatch.setattr(sweep, "run_part", part)
    monkeypatch.setattr(sweep, "run_fingers", lambda job, grid, folder: None)
    monkeypatch.setattr(sweep, "write", lambda job, grid, out, parts, fingers, command: Path(out) / f"{job.name}.npz")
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
        sweep.assemble(job, sweep.Grid(), tmp_path, (0, 1))


def test_a_finger_run_without_its_files_is_not_a_table(tmp_path):
    job = sweep.jobs(["nfet_01v8_lvt"], ["tt"], [27])[0]
    with pytest.raises(TableError, match="cannot read .*threshold.raw"):
        sweep.assemble_fingers(job, sweep.Grid(), tmp_path)


def test_decks_that_leave_out_a_length_are_not_a_table(tmp_path):
    job = sweep.jobs(["nfet_01v8_lvt"], ["tt"], [27])[0]
    with pytest.raises(TableError, match="do not cover the lengths of the grid once each"):
        sweep.write(job, sweep.Grid(lengths=(0.5, 1.0, 2.0)), tmp_path, [((0, 1), {}), ((1,), {})], {})


@pytest.mark.parametrize("lengths", [(1.0, 1.0), (0.5, 1.0, 1.0), (1.0, 0.5)])
def test_a_grid_with_a_repeated_or_falling_length_is_refused(lengths):
    with pytest.raises(TableError, match="lengths of the grid must rise strictly"):
        sweep.Grid(lengths=lengths).check()


@pytest.mark.parametrize("axis, values", [
    ("fingers", (0.7, math.nan)), ("fingers", (math.inf,)), ("vsb", (0.0, math.nan)), ("vsb", (math.nan, 0.2)),
    ("vsb", (0.0, -math.inf))])
def test_a_grid_value_that_is_not_a_finite_number_is_refused(no_ngspice, axis, values):
    with pytest.raises(TableError, match=rf"the {axis} of the grid hold -?(nan|inf), which is not a finite number"):
        sweep.Grid(**{axis: values}).check()


# the largest VSB is just past vdd and the least below it
@pytest.mark.parametrize("vsb", [(0.0, 1.225), (0.0, 0.6, 1.225)])
def test_a_vsb_just_above_vdd_is_refused(vsb):
    with pytest.raises(TableError, match="VSB 1.225 V is above vdd"):
        sweep.Grid(1.2, vsb=vsb).check()


def test_a_falling_vsb_axis_is_refused():
    with pytest.raises(TableError, match="vsb of the grid must rise strictly"):
        sweep.Grid(1.2, vsb=(1.225, 0.0)).check()


def test_a_vsb_at_vdd_is_accepted():
    assert sweep.Grid(1.2, vsb=(0.0, 1.2)).check()


def _specification_temps():
    limits = tomllib.loads((ROOT / "signoff/opamp_shared.limits.toml").read_text())
    temps = {float(corner["temp"]) for corner in limits["corner"]}
    temps |= {float(temp) for row in limits["spec"] for temp in row.get("at", {}).get("temp", ())}
    return tuple(sorted(temps))


def test_the_sweep_runs_at_the_temperatures_of_the_specification():
    assert sweep.TEMPS_C == _specification_temps()


def _built(monkeypatch):
    found = []
    monkeypatch.setattr(sweep, "build_all", lambda todo, *arguments, **keywords: found.extend(todo))
    return found


def test_lut_without_temperatures_builds_those_of_the_sweep(tmp_path, monkeypatch):
    built = _built(monkeypatch)
    assert cli.main(["lut", "--devices", "nfet_01v8_lvt", "--corners", "tt", "-o", str(tmp_path / "lut"),
                     "--folder", str(tmp_path / "runs")]) == 0
    assert tuple(job.temp for job in built) == sweep.TEMPS_C


def test_the_benchmark_builds_the_tables_that_it_loads(tmp_path, monkeypatch):
    built = _built(monkeypatch)
    assert cli.main(benchmark.lut_arguments(tmp_path / "lut", tmp_path / "runs")) == 0
    assert built == benchmark.whole_grid()
    assert sorted({job.temp for job in built}) == list(sweep.TEMPS_C)


def test_the_check_defaults_to_the_temperatures_of_the_sweep(tmp_path, monkeypatch, capsys):
    asked = []

    def load(folder, keys):
        asked.append(keys)
        if len(asked) == 2:
            raise TableError("no table (test)")
        return {}
    monkeypatch.setattr(check, "load_tables", load)
    assert check.main(["--tables", str(tmp_path), "--folder", str(tmp_path), "--corners", "tt"]) == 2
    assert sorted({temp for _, _, temp in asked[1]}) == list(sweep.TEMPS_C)


def test_the_decks_split_the_lengths_evenly():
    assert sweep.Grid().parts == [(0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11)]
    assert sweep.Grid(lengths=(0.5, 1.0)).parts == [(0, 1)]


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
    assert cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "1", "--finger", "2", "--fingers", "8",
                     "--vds", "0.6", "--gm-id", "12"]) == 0
    output = capsys.readouterr().out
    assert "gm/ID 12.000 /V" in output and "ID/W" in output and "fT" in output and "8 fingers of 2 um" in output
    vth = tables["nfet_01v8_lvt"].look("vth", 1.0, 2.0, 8, 0.6, 0.0, gm_id=12.0)
    assert f"Vth {vth * 1e3:.1f} mV" in output


def test_lookup_outside_the_grid_exits_2(tables, capsys):
    assert cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "1", "--finger", "2", "--fingers", "1",
                     "--vds", "1.3", "--vgs", "0.6"]) == 2
    assert "VDS = 1.3 lies outside the grid" in capsys.readouterr().err


def test_lookup_between_the_lengths_exits_2_and_lists_them(tables, capsys):
    assert cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "0.411", "--finger", "4", "--fingers", "7",
                     "--vds", "0.6", "--vgs", "0.6"]) == 2
    assert "L 0.411 um is not a length" in capsys.readouterr().err


def test_lookup_without_a_finger_count_is_refused(tables, capsys):
    with pytest.raises(SystemExit):
        cli.main(["lookup", tables["nfet_01v8_lvt"].path, "--l", "1", "--finger", "2", "--vds", "0.6", "--vgs", "0.6"])
    assert "--fingers" in capsys.readouterr().err


def test_lookup_of_a_truncated_table_exits_2(tables, tmp_path, capsys):
    data = Path(tables["nfet_01v8_lvt"].path).read_bytes()
    (tmp_path / "cut.npz").write_bytes(data[: len(data) // 3])
    assert cli.main(["lookup", str(tmp_path / "cut.npz"), "--l", "1", "--finger", "2", "--fingers", "1",
                     "--vds", "0.6", "--vgs", "0.6"]) == 2
    assert "is not a readable table" in capsys.readouterr().err


def test_gm_id_above_what_the_device_reaches_is_refused(tables):
    with pytest.raises(GridError, match="above the largest value"):
        tables["nfet_01v8_lvt"].vgs_at(60.0, 1.0, 2.0, 1, 0.6, 0.0)


@pytest.fixture(scope="module")
def check_run(tables, tmp_path_factory):
    """Exit status and output of the check command on the tt, 27 C tables."""
    folder = tmp_path_factory.mktemp("check")
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = check.main(["--tables", str(TABLES), "--folder", str(folder), "--corners", "tt", "--temps", "27",
                             "--points", "3"])
    return status, output.getvalue()


@FLICKER_MISS
def test_the_check_command_passes_on_the_tables(check_run):
    assert check_run[0] == 0


def test_the_check_command_prints_every_section_and_misses_only_the_flicker_of_many_fingers(check_run):
    status, output = check_run
    assert "with hsa mode" in output and "without hsa mode" in output and "noise_100meg" in output
    assert "6 random points" in output and "| tt 27 C |" in output
    misses = [line for line in output.splitlines() if line.startswith("miss:")]
    assert status == 1 and len(misses) == 2
    assert all(line.startswith("miss: noise_1hz ") and "pfet_01v8_lvt ff -40 C" in line for line in misses)


def test_the_check_command_fails_on_a_missing_table(tables, tmp_path, capsys):
    (tmp_path / "lut").mkdir()
    for table in tables.values():
        (tmp_path / "lut" / Path(table.path).name).symlink_to(table.path)
    assert check.main(["--tables", str(tmp_path / "lut"), "--folder", str(tmp_path / "runs"), "--corners", "ss",
                       "--temps", "85"]) == 2
    assert "no table" in capsys.readouterr().out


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
