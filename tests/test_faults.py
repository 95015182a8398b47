import shutil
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
SS_COLD = kit.signoff_corner("ss", -40)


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

def test_enlarged_pair_misses_the_margin_by_several_degrees(tmp_path):
    margin = pm_i2(tmp_path, patched_schematic(tmp_path, "large_second_pair.patch"))
    assert margin < limit("pm_i2", "min") - 5


@pytest.mark.xfail(reason="listed miss: the second pole follows the pair's gm over its gate capacitance, which a smaller pair raises")
def test_shrunk_pair_misses_the_margin(tmp_path):
    margin = pm_i2(tmp_path, patched_schematic(tmp_path, "small_second_pair.patch"))
    assert margin < limit("pm_i2", "min")


def test_shrunk_pair_misses_the_gain(tmp_path):
    schematic = patched_schematic(tmp_path, "small_second_pair.patch")
    gain = run_bench(ROOT / "benches/opamp_shared/dcgain.sp", schematic, SS_COLD, folder=tmp_path / "dcgain")["gain_db"]
    assert gain < limit("dc_gain", "min")


@pytest.mark.xfail(strict=True, reason="listed miss: on the plan's capacitor sets the first cut's pm_i2 is 33.6 deg at "
                   "ff 85 C on the schematic against 55 deg, because i2's beta x CL grew from 0.35 to 0.75 pF")
def test_unpatched_pair_meets_the_margin(tmp_path):
    assert pm_i2(tmp_path, ROOT / "cells/opamp_shared.spice") >= limit("pm_i2", "min")


def test_every_patch_says_it_is_a_deliberate_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower(), patch.name
