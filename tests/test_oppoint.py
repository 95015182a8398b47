import pytest

from boma import kit, spice
from boma.opamp import oppoint

NINE = [kit.signoff_corner(process, temp) for process in kit.PROCESSES for temp in (-40, 27, 85)]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return oppoint.run("cells/opamp_shared.sizes.toml", "cells/opamp_shared.spice", NINE, tmp_path_factory.mktemp("op"))


def test_every_device_has_headroom_at_nine_points(schematic):
    assert len(schematic) == 9
    found = [point for points in schematic.values() for point in points]
    cell = oppoint.topology.load("cells/opamp_shared.sizes.toml")
    assert len(found) == 9 * sum(device.is_fet for device in cell.devices)
    missed = [f"{point.device} at {point.corner}: {point.margin * 1e3:.1f} mV" for point in oppoint.misses(found)]
    assert not missed, "Vds - Vdsat below 50 mV: " + ", ".join(missed)


def test_margin_just_past_the_limit():
    inside = oppoint.Point("m1", "tt", 0.3501, 0.3)
    outside = oppoint.Point("m2", "tt", -0.3499, -0.3)
    assert oppoint.misses([inside, outside]) == [outside]
    assert oppoint.misses([outside, inside]) == [outside]


def test_worst_in_both_orders():
    low = oppoint.Point("m1", "ss_rhigh_chigh_-40C", 0.2, 0.12)
    high = oppoint.Point("m2", "ff_rlow_clow_85C", 0.4, 0.1)
    assert oppoint.worst([low, high]) is low
    assert oppoint.worst([high, low]) is low
    with pytest.raises(ValueError):
        oppoint.worst([])


def test_missing_quantity_fails():
    cell = oppoint.topology.load("cells/opamp_shared.sizes.toml")
    with pytest.raises(spice.SpiceError):
        oppoint.points(cell, {"mb_vds": 0.6}, "tt_27C")


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt opamp_shared inp inn outp outn vcm ibias vdd vss\nXm1 a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        oppoint.run("cells/opamp_shared.sizes.toml", broken, NINE[:1], tmp_path)
