import re
import shutil
from pathlib import Path

import pytest

from boma.layout import magic, opamp_shared
from boma.opamp import topology

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells/opamp_shared.sizes.toml"


def write_tcl(sizes, tmp_path):
    tcl = tmp_path / "opamp_shared.tcl"
    code = opamp_shared.main(["--sizes", str(sizes), "--tcl", str(tcl), "--gds", str(tmp_path / "opamp_shared.gds"),
                              "--tcl-only"])
    assert code == 0
    return tcl.read_text()


def gate_heights(tcl, device):
    """Heights of the channel boxes drawn under the finger comments of one device."""
    heights, inside = [], False
    box = None
    for line in tcl.splitlines():
        if line.startswith("#"):
            inside = line.startswith(f"# {device} finger ")
        elif match := re.match(r"box values (-?\d+) (-?\d+) (-?\d+) (-?\d+)", line):
            box = [int(value) for value in match.groups()]
        elif inside and line in ("paint nmoslvt", "paint pmoslvt"):
            heights.append(round((box[3] - box[1]) * magic.GRID_UM, 3))
    return heights


def test_missing_sizes_file_fails_clearly(tmp_path, capsys):
    code = opamp_shared.main(["--sizes", str(tmp_path / "absent.toml"), "--tcl", str(tmp_path / "x.tcl"), "--tcl-only"])
    assert code == 1
    assert "absent.toml" in capsys.readouterr().err


def test_garbled_sizes_file_fails_clearly(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SIZES.read_text().replace("nf = 6", "nf = = 6", 1))
    code = opamp_shared.main(["--sizes", str(garbled), "--tcl", str(tmp_path / "x.tcl"), "--tcl-only"])
    assert code == 1
    assert "garbled.toml" in capsys.readouterr().err
    assert not (tmp_path / "x.tcl").exists()


def test_tcl_names_every_device_and_labels_every_port(tmp_path):
    cell = topology.load(SIZES)
    tcl = write_tcl(SIZES, tmp_path)
    comments = "\n".join(line for line in tcl.splitlines() if line.startswith("#"))
    for device in cell.devices:
        assert re.search(rf"# {device.name} (finger|segment|mim)", comments), device.name
    labels = re.findall(r"^label (\S+) center (metal\d)$", tcl, flags=re.M)
    assert sorted(text for text, _ in labels) == sorted(cell.ports)


def test_drawn_fingers_follow_the_sizes_file(tmp_path):
    cell = topology.load(SIZES)
    first = cell.device("m1a")
    assert gate_heights(write_tcl(SIZES, tmp_path), "m1a") == [first.w] * first.nf

    changed = tmp_path / "changed.toml"
    text = SIZES.read_text()
    block = re.search(r"\[device\.m1a\].*?(?=\n\[)", text, flags=re.S).group(0)
    new_block = re.sub(r"\nw = [^\n]+", "\nw = 3.5", re.sub(r"\nnf = [^\n]+", "\nnf = 5", block))
    changed.write_text(text.replace(block, new_block))
    assert gate_heights(write_tcl(changed, tmp_path), "m1a") == [3.5] * 5


def test_magic_writes_the_gds(tmp_path):
    assert shutil.which("magic"), "Magic is needed for the layout and is not on PATH"
    tcl, gds = tmp_path / "layout/opamp_shared.tcl", tmp_path / "gds/opamp_shared.gds"
    code = opamp_shared.main(["--sizes", str(SIZES), "--tcl", str(tcl), "--gds", str(gds)])
    assert code == 0
    assert gds.stat().st_size > 10000


def test_magic_failure_is_reported(tmp_path):
    assert shutil.which("magic"), "Magic is needed for the layout and is not on PATH"
    tcl = tmp_path / "broken.tcl"
    tcl.write_text("load broken\nbox values 0 0 10 10\npaint nosuchlayer\nquit -noprompt\n")
    with pytest.raises(magic.LayoutError):
        magic.run_magic(tcl, tmp_path / "broken.gds", tmp_path)
