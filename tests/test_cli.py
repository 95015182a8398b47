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
