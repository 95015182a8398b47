import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from boma import cli

ROOT = Path(__file__).resolve().parents[1]


def _run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_unknown_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["nokit"])
    assert stop.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


def test_no_command_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([])
    assert stop.value.code == 2
    assert "required" in capsys.readouterr().err


def test_unknown_option_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["netlist", "--nokit"])
    assert stop.value.code == 2
    assert "--nokit" in capsys.readouterr().err


@pytest.mark.parametrize("command", sorted(cli.PENDING))
def test_later_command_exits_2(command, capsys):
    assert cli.main([command, "--order", "4"]) == 2
    message = capsys.readouterr().err
    assert "not built yet" in message
    assert cli.PENDING[command][1] in message


def test_pending_rows_are_listed():
    listed = set(re.findall(r"^(\S+)\s", (ROOT / "signoff/pending").read_text(), re.M))
    assert {row for _, row in cli.PENDING.values()} <= listed


def test_netlist_writes_schematic(tmp_path):
    target = tmp_path / "opamp_shared.spice"
    assert cli.main(["netlist", str(ROOT / "cells/opamp_shared.sizes.toml"), "-o", str(target)]) == 0
    assert ".subckt opamp_shared " in target.read_text()


def test_netlist_missing_sizes_fails(tmp_path, capsys):
    target = tmp_path / "opamp_shared.spice"
    assert cli.main(["netlist", str(tmp_path / "missing.toml"), "-o", str(target)]) != 0
    assert "missing.toml" in capsys.readouterr().err
    assert not target.exists()


def test_exit_status_from_shell():
    result = _run("-m", "boma.cli", "verify")
    assert result.returncode == 2
    assert "boma:verify" in result.stderr


def test_layout_is_imported_lazily():
    result = _run("-c", "import sys, boma.cli; print(any(name.startswith('boma.layout') for name in sys.modules))")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


# LOOP

@pytest.mark.parametrize("order, shared_from, slot_ns", [
    (4, 2, 65.104), (4, 3, 97.656), (4, 4, 97.656), (2, 2, 97.656), (3, 2, 97.656)])
def test_loop_writes_a_plan_with_the_slot_of_its_sharing(tmp_path, order, shared_from, slot_ns):
    output = tmp_path / "plan.json"
    done = _run("-m", "boma.cli", "loop", "--order", str(order), "--shared-from", str(shared_from), "-o", str(output))
    assert done.returncode == 0, done.stderr
    import json
    data = json.loads(output.read_text())
    assert data["clock"]["slot_ns"] == pytest.approx(slot_ns, abs=1e-3)
    assert data["clock"]["own_op_amp_stages"] == list(range(1, shared_from))
    assert data["generated_by"].startswith("boma-sizer loop --order")


@pytest.mark.parametrize("arguments, message", [
    (["--order", "1"], "order"), (["--shared-from", "1"], "--shared-from"), (["--shared-from", "5"], "--shared-from"),
    (["--order", "3", "--shared-from", "4"], "--shared-from"), (["--osr", "100000"], "no usable in-band bins"),
    (["--bw", "10"], "no usable in-band bins"), (["--hinf", "0.5"], "out-of-band gain")])
def test_loop_bad_input_fails_without_touching_the_output(tmp_path, arguments, message, capsys):
    output = tmp_path / "plan.json"
    output.write_text("earlier plan\n")
    assert cli.main(["loop", *arguments, "-o", str(output)]) == 2
    assert message in capsys.readouterr().err
    assert output.read_text() == "earlier plan\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["plan.json"]


@pytest.mark.parametrize("text", [None, "{", '{"order": 4, "osr": 128}'])
def test_second_sim_of_a_missing_or_garbled_plan_fails(tmp_path, text, capsys):
    path = tmp_path / "plan.json"
    if text is not None:
        path.write_text(text)
    assert cli.main(["loop", "--second-sim", str(path), "--folder", str(tmp_path / "run")]) == 2
    assert "error: plan file" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_loop_order_that_is_not_a_number_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["loop", "--order", "four"])
    assert stop.value.code == 2
    assert "invalid int value" in capsys.readouterr().err


def test_loop_into_a_folder_that_cannot_be_made_fails(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert cli.main(["loop", "-o", str(tmp_path / "file" / "plan.json")]) == 2
    assert "cannot write" in capsys.readouterr().err
