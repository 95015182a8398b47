import re
import tomllib
from pathlib import Path

import pytest

from boma import kit
from boma.opamp import netlist, topology

ROOT = Path(__file__).resolve().parents[1]
SIZES = "cells/opamp_shared.sizes.toml"


def _probe(tmp_path, kind="nfet", l=1.0, w=2.0, nf="2"):
    path = tmp_path / "probe.sizes.toml"
    path.write_text(f"""cell = "probe"
ports = ["d", "g", "s"]

[device.m1]
kind = "{kind}"
d = "d"
g = "g"
s = "s"
b = "s"
l = {l}
w = {w}
nf = {nf}
""")
    return path


@pytest.fixture(scope="module")
def generated():
    return netlist.lines(topology.load(ROOT / SIZES))


# SIZES FILE
def test_missing_sizes_file(tmp_path):
    with pytest.raises(topology.SizingError, match="missing.toml"):
        topology.load(tmp_path / "missing.toml")


def test_garbled_sizes_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('cell = "probe\n[device.m1\nkind = nfet\n')
    with pytest.raises(topology.SizingError):
        topology.load(path)


def test_sizes_file_without_devices(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('cell = "probe"\nports = ["d"]\n')
    with pytest.raises(topology.SizingError, match="no \\[device"):
        topology.load(path)


# OPEN FAULTS
def test_device_that_is_not_a_table(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('cell = "probe"\nports = ["d"]\n\n[device]\nm1 = 3\n')
    with pytest.raises(topology.SizingError):
        topology.load(path)


def test_boolean_finger_count(tmp_path):
    with pytest.raises(topology.SizingError, match="nf"):
        topology.load(_probe(tmp_path, nf="true"))


# LIMITS
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_length_limit(tmp_path, kind):
    with pytest.raises(topology.SizingError, match="below 0.35 um"):
        topology.load(_probe(tmp_path, kind, l=0.34))
    assert topology.load(_probe(tmp_path, kind, l=0.35)).device("m1").l == 0.35


def test_nfet_finger_limit(tmp_path):
    with pytest.raises(topology.SizingError, match="below 0.42 um"):
        topology.load(_probe(tmp_path, w=0.41))
    assert topology.load(_probe(tmp_path, w=0.42)).device("m1").w == 0.42


def test_unknown_kind(tmp_path):
    with pytest.raises(topology.SizingError, match="nokit") as error:
        topology.load(_probe(tmp_path, kind="nokit"))
    assert all(kind in str(error.value) for kind in topology.MODELS)


# KIT NAMES
@pytest.mark.parametrize("call, known", [
    (lambda: kit.check_process("nokit"), kit.PROCESSES),
    (lambda: kit.signoff_corner("nokit", 27), kit.PROCESSES),
    (lambda: kit.device("nokit"), kit.DEVICES),
    (lambda: kit.model_lines(kit.Corner("nokit")), kit.PROCESSES),
    (lambda: kit.model_lines(kit.Corner("ss", res="nokit", cap="nokit")), kit.PASSIVE_CORNERS),
])
def test_unknown_name_lists_known(call, known):
    with pytest.raises(kit.KitError, match="nokit") as error:
        call()
    assert all(name in str(error.value) for name in known)


def test_slow_corner_takes_high_passives():
    lines = "\n".join(kit.model_lines(kit.signoff_corner("ss", -40)))
    assert "parameters_res_high.spice" in lines
    assert "parameters_cap_high.spice" in lines
    assert "res_nom" not in lines and "cap_nom" not in lines


def test_typical_corner_keeps_nominal_passives():
    lines = "\n".join(kit.model_lines(kit.signoff_corner("tt", 27)))
    assert "parameters_res_nom.spice" in lines
    assert "res_high" not in lines


# A mixed pair such as typ and high has no rescap file in the kit, so it must be refused or applied, never dropped.
def test_capacitor_corner_alone_is_not_dropped():
    try:
        lines = "\n".join(kit.model_lines(kit.Corner("tt", res="typ", cap="high")))
    except kit.KitError:
        return
    assert "parameters_cap_high.spice" in lines


# GENERATED SCHEMATIC
def test_subckt_ports_in_order(generated):
    ports = tomllib.loads((ROOT / SIZES).read_text())["ports"]
    signed = tomllib.loads((ROOT / "signoff/opamp_shared.toml").read_text())["cell"][0]["ports"]
    assert generated[0] == ".subckt opamp_shared " + " ".join(ports)
    assert " ".join(ports) == signed
    assert generated[-1] == ".ends opamp_shared"


def test_no_multiplier(generated):
    assert not [line for line in generated if re.search(r"(?<![\w])m\s*=", line, re.I)]


def test_no_ideal_element(generated):
    body = [line for line in generated if line and line[0] not in "*.+"]
    assert body
    assert not [line for line in body if line[0].upper() in "RCLVIEGHFB"]
    models = set(topology.MODELS.values())
    assert all(line.split()[0].startswith("X") and models & set(line.split()) for line in body)


def test_committed_schematic_is_generated(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    target = netlist.write(SIZES, tmp_path / "opamp_shared.spice")
    assert target.read_text() == (ROOT / "cells/opamp_shared.spice").read_text()
