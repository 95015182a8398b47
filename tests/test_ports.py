import json
import math
from pathlib import Path

import numpy as np
import pytest

from boma import kit, spice
from boma.bench.run import cell_text
from boma.opamp import ports
from casework import variant

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "cells/opamp_shared.spice"
COMMITTED = ROOT / "plans/opamp_shared_ports.json"
COMMAND = "python -m boma.opamp.ports cells/opamp_shared.spice -o plans/opamp_shared_ports.json"
BOLTZMANN = 1.380649e-23

# A slot settles with a time constant of about 5.4 ns inside 63.1 ns, so its charge moves at about 3 to
# 30 MHz, below the loop's crossover. Both admittances are flat there: Im(Y)/omega moves by less than 0.3 %
# from 0.3 to 10 MHz.
CHECK_HZ = 10e6
CAPACITANCE_TOLERANCE = 0.15
NOISE_TOLERANCE = 0.30

# Excess-noise factors of the kit's models, not the long-channel 2/3: the gm/ID tables at tt, 27 C give
# sth/(4kT gm) of 1.5 to 2.1 for nfet_01v8_lvt and 0.5 to 0.9 for pfet_01v8_lvt over L 0.5 to 2 um and
# gm/ID 8 to 20.
GAMMA = {"nfet": 1.8, "pfet": 0.8}
FIRST_STAGE = {"m1a": "nfet", "m3a": "pfet"}  # input pair, load under its cascode


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ports")
    output = folder / "ports.json"
    argv = [NETLIST, "-o", str(output), "--folder", str(folder / "run")]
    assert ports.main(argv) == 0
    return output, argv


@pytest.fixture(scope="module")
def figures(written):
    return ports.load_ports(written[0])


def held_cell():
    """The cell with its compensation capacitors read through ammeters and the first stage's outputs held."""
    text = cell_text(ROOT / NETLIST)
    for capacitor, plate, output, cut in (("Xcca", "za", "outp", "ccp"), ("Xccb", "zb", "outn", "ccn")):
        assert text.count(f"{capacitor} {plate} {output} ") == 1, f"{capacitor} is not {plate} to {output}"
        text = text.replace(f"{capacitor} {plate} {output} ", f"V{capacitor[1:]} {output} {cut} 0\n{capacitor} {plate} {cut} ")
    assert text.count(".ends opamp_shared") == 1
    return text.replace(".ends opamp_shared", "Cholda s1n vss 1\nCholdb s1p vss 1\n.ends opamp_shared")


@pytest.fixture(scope="module")
def admittances(tmp_path_factory):
    folder = tmp_path_factory.mktemp("admittance")
    corner = kit.Corner()
    measure = [f"ac lin 1 {CHECK_HZ:g} {CHECK_HZ:g}"]
    cin = ["alter vnb acmag=0.5", "alter vna acmag=-0.5", *measure,
           "let cin_ac = imag((i(vna)-i(vnb))/(v(inp)-v(inn)))/(2*pi*real(frequency))", "print cin_ac"]
    cout = ["alter vnb acmag=0", "alter vop acmag=0.5", "alter von acmag=-0.5", *measure,
            "let own = (i(v.xdut.vccb)+i(von))-(i(v.xdut.vcca)+i(vop))",
            "let cout_ac = imag(own/(v(outp)-v(outn)))/(2*pi*real(frequency))", "print cout_ac"]
    tasks = [(ports.deck(cell_text(ROOT / NETLIST), corner, cin), folder / "cin", "cin"),
             (ports.deck(held_cell(), corner, cout), folder / "cout", "cout")]
    first, second = spice.run_many(tasks, workers=2)
    return {**first, **second}


# CURRENT CELL

def test_input_capacitance_against_the_input_admittance(figures, admittances):
    assert figures["cin_f"] == pytest.approx(admittances["cin_ac"], rel=CAPACITANCE_TOLERANCE, abs=0)


def test_output_capacitance_against_the_held_output_node(figures, admittances):
    assert figures["cout_excluded"] == ["cca"]
    assert figures["cout_f"] == pytest.approx(admittances["cout_ac"], rel=CAPACITANCE_TOLERANCE, abs=0)


def white_noise_by_hand(gm, temp_c):
    """Differential input-referred thermal noise of the first stage, input pair and loads, both sides."""
    kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
    gm1 = gm["m1a"]
    return 2 * sum(kt4 * GAMMA[kind] * gm[name] / gm1 ** 2 for name, kind in FIRST_STAGE.items())


def test_white_noise_against_the_hand_calculation(figures):
    hand = white_noise_by_hand(figures["gm_s"], figures["temp_c"])
    assert figures["noise_white_v2_per_hz"] == pytest.approx(hand, rel=NOISE_TOLERANCE, abs=0)
    assert figures["noise_white_flicker_share"] < ports.FLICKER_SHARE


def test_hand_calculation_catches_a_factor_of_two(figures):
    hand = white_noise_by_hand(figures["gm_s"], figures["temp_c"])
    for wrong in (hand / 2, hand * 2):
        assert figures["noise_white_v2_per_hz"] != pytest.approx(wrong, rel=NOISE_TOLERANCE, abs=0)


def test_band_average_holds_the_white_floor_and_flicker(figures):
    assert figures["noise_band_v2_per_hz"] > figures["noise_white_v2_per_hz"]


def test_command_writes_every_key_with_its_command_line_first(written):
    output, argv = written
    data = json.loads(output.read_text())
    assert list(data) == list(ports.KEYS)
    assert data["generated_by"] == " ".join(["python", "-m", "boma.opamp.ports", *argv])
    assert (data["corner"], data["temp_c"]) == ("tt", 27.0)


def test_committed_file_is_what_the_command_writes(figures):
    committed = ports.load_ports(COMMITTED)
    assert committed["generated_by"] == COMMAND
    for key in ports.FIGURES:
        assert committed[key] == pytest.approx(figures[key], rel=1e-6, abs=0), key


# MISSING OR GARBLED INPUT

def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(spice.SpiceError, match="no cell netlist"):
        ports.ports(tmp_path / "none.spice", folder=tmp_path / "run")
    output = tmp_path / "ports.json"
    assert ports.main([str(tmp_path / "none.spice"), "-o", str(output), "--folder", str(tmp_path / "run")]) == 2
    assert "no cell netlist" in capsys.readouterr().err and not output.exists()


def test_netlist_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt opamp_other inp inn outp outn vcm ibias vdd vss\n.ends\n")
    with pytest.raises(spice.SpiceError, match="does not define subcircuit opamp_shared"):
        ports.ports(other, folder=tmp_path / "run")


def test_element_that_is_not_a_kit_device_fails():
    text = ".subckt opamp_shared inp inn outp outn vcm ibias vdd vss\nR1 inp outp 1k\n.ends\n"
    with pytest.raises(spice.SpiceError, match="r1 is not a kit device"):
        ports.elements(text)
    text = ".subckt opamp_shared inp inn outp outn vcm ibias vdd vss\nXm1 a inp b sky130_fd_pr__nfet_01v8_lvt l=1 w=1\n.ends\n"
    with pytest.raises(spice.SpiceError, match="has 3 nets"):
        ports.elements(text)


def test_garbled_ports_file_fails(tmp_path):
    path = tmp_path / "ports.json"
    path.write_text('{"cin_f": 6.4e-14,')
    with pytest.raises(ports.PortsError, match="garbled"):
        ports.load_ports(path)
    path.write_text("[1, 2]")
    with pytest.raises(ports.PortsError, match="no JSON object"):
        ports.load_ports(path)
    with pytest.raises(ports.PortsError, match="does not exist"):
        ports.load_ports(tmp_path / "none.json")


@pytest.mark.parametrize("key", ports.KEYS)
def test_file_missing_a_key_fails(written, tmp_path, key):
    data = json.loads(written[0].read_text())
    del data[key]
    path = tmp_path / "ports.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ports.PortsError, match=f"lacks {key}"):
        ports.load_ports(path)


@pytest.mark.parametrize("value", [0.0, -6.4e-14, True, "64f", None])
def test_figure_that_is_not_a_positive_number_fails(written, tmp_path, value):
    data = json.loads(written[0].read_text())
    data["cin_f"] = value
    path = tmp_path / "ports.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ports.PortsError, match="cin_f must be positive"):
        ports.load_ports(path)


# DC LANDING

@pytest.mark.parametrize("values, lands", [({"dcm": 0.99 * ports.VOCM_LIMIT_V}, True),
                                           ({"dcm": 1.01 * ports.VOCM_LIMIT_V}, False),
                                           ({"dcm": -1.01 * ports.VOCM_LIMIT_V}, False),
                                           ({"vos": 0.99 * ports.VOD_LIMIT_V}, True),
                                           ({"vos": 1.01 * ports.VOD_LIMIT_V}, False),
                                           ({"vos": -1.01 * ports.VOD_LIMIT_V}, False)])
def test_deck_refuses_a_dc_solution_off_the_common_mode(tmp_path, values, lands):
    path = variant(tmp_path, "ports_offset", "cell", **values)
    body = ports.deck(cell_text(path), kit.Corner(), ["let landed = 1", "print landed"])
    if lands:
        assert spice.run(body, tmp_path / "run", "dc")["landed"] == 1
    else:
        with pytest.raises(spice.SpiceError, match="no DC solution"):
            spice.run(body, tmp_path / "run", "dc")


# NOISE FIGURES

def spectrum(frequency, white, flicker):
    """Columns as the noise run writes them, with a noise gain of 2 from the input source to the output."""
    frequency = np.asarray(frequency, dtype=float)
    white, flicker = np.asarray(white, dtype=float), np.asarray(flicker, dtype=float)
    gain = 2.0
    return {"frequency": frequency, "inoise_spectrum": np.sqrt(white + flicker),
            "onoise_spectrum": gain * np.sqrt(white + flicker),
            "onoise.m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt.1overf": gain * np.sqrt(flicker / 2),
            "onoise.m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt.1overf": gain * np.sqrt(flicker / 2),
            "onoise.m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt.id": gain * np.sqrt(white)}


def grid(low=20.0, high=2e6):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * ports.POINTS_PER_DECADE + 1) / ports.POINTS_PER_DECADE)


def test_white_floor_just_past_the_flicker_share():
    frequency = [1e5, 2e5, 3e5, 4e5]
    white = np.full(4, 1e-16)
    found = ports.noise_figures(spectrum(frequency, white, white * [0.0101, 0.0101, 0.0099, 0.001]), band=(1e5, 4e5))
    assert found["noise_white_hz"] == 3e5
    assert found["noise_white_v2_per_hz"] == pytest.approx(1e-16, rel=1e-12, abs=0)
    assert found["noise_white_flicker_share"] == pytest.approx(0.0099, rel=1e-9, abs=0)


@pytest.mark.parametrize("shares", [(0.005, 0.008), (0.008, 0.005)])
def test_white_floor_is_read_at_the_lowest_frequency_below_the_share(shares):
    frequency = [1e5, 2e5, 3e5, 4e5]
    white = np.array([1e-16, 3e-16, 2e-16, 2e-16])
    flicker = white * [0.02, shares[0], shares[1], 0.0]
    found = ports.noise_figures(spectrum(frequency, white, flicker), band=(1e5, 4e5))
    assert found["noise_white_hz"] == 2e5
    assert found["noise_white_v2_per_hz"] == pytest.approx(3e-16, rel=1e-12, abs=0)


def test_band_average_of_flicker_and_white_noise():
    frequency = grid()
    for white, corner in ((1e-16, 0.0), (0.0, 1e-12), (1e-16, 1e-12)):
        density = white + corner / frequency
        exact = (white * (20e3 - 20) + corner * math.log(1000)) / (20e3 - 20)
        average = ports.band_integral(frequency, density, 20, 20e3) / (20e3 - 20)
        assert average == pytest.approx(exact, rel=1e-12 if 0.0 in (white, corner) else 1e-3, abs=0)


def test_noise_figures_refuse_garbled_spectra():
    frequency = grid()
    good = spectrum(frequency, np.full(frequency.size, 1e-16), 1e-12 / frequency)
    assert ports.noise_figures(good)["noise_white_hz"] > 20e3
    cases = {
        "no inoise_spectrum": {key: value for key, value in good.items() if key != "inoise_spectrum"},
        "no flicker part": {key: value for key, value in good.items() if not key.endswith("1overf")},
        "do not rise": {**good, "frequency": good["frequency"][::-1]},
        "not a positive number": {**good, "inoise_spectrum": np.where(frequency > 1e3, np.nan, good["inoise_spectrum"])},
        "stays above": spectrum(frequency, np.full(frequency.size, 1e-16), np.full(frequency.size, 1e-17)),
    }
    for message, columns in cases.items():
        with pytest.raises(spice.SpiceError, match=message):
            ports.noise_figures(columns)
    with pytest.raises(spice.SpiceError, match="no grid points at 20.5 Hz"):
        ports.noise_figures(good, band=(20.5, 20e3))


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    with pytest.raises(spice.SpiceError, match="cannot read"):
        ports.spectra(path)
    path.write_text("frequency onoise_spectrum\n1 2 3\n")
    with pytest.raises(spice.SpiceError, match="not rows of 2 columns"):
        ports.spectra(path)
    path.write_text("frequency onoise_spectrum\n1 x\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        ports.spectra(path)
