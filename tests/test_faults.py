import shutil
import sys
import subprocess
import tomllib
from pathlib import Path

import pytest

from boma import kit
from boma.bench import run_bench
from boma.opamp import netlist

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
SIZES = "cells/opamp_shared.sizes.toml"
FF_HOT = kit.signoff_corner("ff", 85)
SS_HOT = kit.signoff_corner("ss", 85)


def limit(row, bound):
    rows = tomllib.loads((ROOT / "signoff/opamp_shared.limits.toml").read_text())["spec"]
    return next(entry[bound] for entry in rows if entry["name"] == row)


def patched_schematic(folder, patch):
    """The schematic of a copy of the sizes file with one planted fault applied."""
    (folder / "cells").mkdir(parents=True)
    shutil.copy(ROOT / SIZES, folder / SIZES)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return netlist.write(folder / SIZES, folder / "opamp_shared.spice")


def pm_i2(folder, schematic):
    return run_bench(ROOT / "benches/opamp_shared/phases.sp", schematic, FF_HOT, folder=folder / "phases")["pm_deg_i2"]


# SECOND-STAGE PAIR

@pytest.mark.xfail(strict=True, reason="listed miss: the sized design keeps pm_i2 far above 55 deg after extraction, and six "
                   "times the pair still gives 83.7 deg at ff 85 C on the schematic, because the nulling resistor's "
                   "zero and not the pair's gate sets the margin")
def test_enlarged_pair_misses_the_margin_by_several_degrees(tmp_path):
    margin = pm_i2(tmp_path, patched_schematic(tmp_path, "large_second_pair.patch"))
    assert margin < limit("pm_i2", "min") - 5


def test_shrunk_pair_misses_the_margin(tmp_path):
    margin = pm_i2(tmp_path, patched_schematic(tmp_path, "small_second_pair.patch"))
    assert margin < limit("pm_i2", "min")


def test_shrunk_pair_misses_the_gain(tmp_path):
    schematic = patched_schematic(tmp_path, "small_second_pair.patch")
    gain = run_bench(ROOT / "benches/opamp_shared/dcgain.sp", schematic, SS_HOT, folder=tmp_path / "dcgain")["gain_db"]
    assert gain < limit("dc_gain", "min")


def test_unpatched_pair_meets_the_margin(tmp_path):
    assert pm_i2(tmp_path, ROOT / "cells/opamp_shared.spice") >= limit("pm_i2", "min")


# GBW FORMULA

def test_dropped_two_pi_fails_the_gbw_rows(tmp_path):
    """The check's predictions come from the sizer in a patched copy of the source; the measures are the same."""
    shutil.copytree(ROOT / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "gbw_2pi.patch")], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    script = ("import json, sys; from boma.opamp import gbwcheck; from boma.gmid import sizer; "
              "from boma.loop import load; "
              f"report = json.loads(open({str(ROOT / 'cells/opamp_shared.sizing.json')!r}).read()); "
              f"rules = sizer.rules_from_plan(load({str(ROOT / 'plans/audio4.json')!r})[0]); "
              f"print(json.dumps(gbwcheck.predicted(gbwcheck.design_of(report), rules, {str(ROOT / 'build/lut')!r})))")
    import json
    import os
    faulty = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "PYTHONPATH": str(tmp_path / "src")})
    assert faulty.returncode == 0, faulty.stderr
    from boma.opamp import gbwcheck
    predictions = json.loads(faulty.stdout)
    measures = gbwcheck.measured(ROOT / "cells/opamp_shared.spice", _rules(), tmp_path / "runs")
    rows = gbwcheck.compare(predictions, measures)
    gbw = [row for row in rows if row[1] == "gbw_hz"]
    assert gbw and not any(row[-1] for row in gbw)
    assert all(abs(row[4] * 2 * 3.141592653589793 - 1) < 0.15 for row in gbw)


def _rules():
    from boma.gmid import sizer
    from boma.loop import load
    return sizer.rules_from_plan(load(ROOT / "plans/audio4.json")[0])


def test_every_patch_says_it_is_a_deliberate_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower(), patch.name
