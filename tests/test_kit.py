import re

import pytest

from boma import kit, spice

PASSIVE_FILES = re.compile(r"parameters_(res|cap)_(\w+)\.spice|rescap/(res_\w+?__cap_\w+?)(?:__lin)?\.spice")


def passive_files(process):
    text = "\n".join(kit.model_lines(kit.signoff_corner(process, 27)))
    return {match[0].rsplit("/", 1)[-1] for match in PASSIVE_FILES.finditer(text)}


# PASSIVE CORNERS

@pytest.mark.parametrize("process, level", [("ss", "high"), ("ff", "low")])
def test_header_swaps_in_the_passive_corner(process, level):
    files = passive_files(process)
    assert files == {f"parameters_res_{level}.spice", f"parameters_cap_{level}.spice",
                     f"res_{level}__cap_{level}.spice", f"res_{level}__cap_{level}__lin.spice"}
    assert not any("nom" in name or "typical" in name for name in files)


def test_typical_header_keeps_the_nominal_passives():
    assert passive_files("tt") == {"parameters_res_nom.spice", "parameters_cap_nom.spice",
                                   "res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"}


def mim_capacitance(process, folder):
    corner = kit.signoff_corner(process, 27)
    deck = kit.header(corner) + """
Vac top 0 dc 0 ac 1
Xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1
.control
ac lin 1 1meg 1meg
let cap_pf = abs(imag(i(vac)))/(2*pi*1e6)*1e12
print cap_pf
.endc
"""
    return spice.run(deck, folder / process, "mim")["cap_pf"]


def test_mim_capacitor_follows_the_passive_corner(tmp_path):
    # signoff's ss corner has MIM capacitors 12.9 % larger than the typical ones
    typical, high, low = (mim_capacitance(process, tmp_path) for process in ("tt", "ss", "ff"))
    assert high / typical == pytest.approx(1.129, abs=0.01)
    assert low < typical


# BAD INPUT

def test_unknown_process_lists_the_known_ones():
    with pytest.raises(kit.KitError, match="nokit.*known: tt ss ff"):
        kit.signoff_corner("nokit", 27)


def test_mixed_passive_corner_is_refused():
    with pytest.raises(kit.KitError, match="together"):
        kit.model_lines(kit.Corner("ss", 27, 1.2, "high", "typ"))
