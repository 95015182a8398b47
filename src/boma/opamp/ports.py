import argparse
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice
from ..bench.run import CELL, cell_text
from ..files import read_object, write_atomic
from .oppoint import IBIAS_A, VCM_V, VCMI_V

PROGRAM = "python -m boma.opamp.ports"
LOOP_F = {"cs": 0.25e-12, "cdac": 0.25e-12, "ci": 0.50e-12, "cnext": 0.35e-12}  # per side, slot i2 of the first cut
BAND_HZ = (20.0, 20e3)
SWEEP_STOP_HZ = 200e6
POINTS_PER_DECADE = 20
FLICKER_SHARE = 0.01  # of the white density, where the white floor is read
VOD_LIMIT_V = 0.05  # differential output at the DC solution
VOCM_LIMIT_V = 0.1  # output common mode away from vcm at the DC solution
NOISE_FILE = "noise.txt"

KINDS = {**{model: "fet" for model in kit.DEVICES.values()},
         kit.PASSIVES["cap_mim_m3_1"]: "mim",
         kit.PASSIVES["res_high_po_0p35"]: "res", kit.PASSIVES["res_xhigh_po_0p35"]: "res"}
TERMINALS = {"fet": ("d", "g", "s", "b"), "mim": ("c0", "c1"), "res": ("r0", "r1", "sub")}

# A terminal's capacitance with every other terminal held still. The model's intrinsic capacitances leave out
# the overlaps, so cgso, cgdo and cgbo are added.
TERMINAL_F = {"g": ("cgg", "cgso", "cgdo", "cgbo"), "d": ("cdd", "capbd", "cgdo"), "s": ("css", "capbs", "cgso")}
FET_QUANTITIES = ("gm", "gmbs", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "cdd", "css", "capbd", "capbs")

KEYS = ("generated_by", "cell", "netlist", "corner", "temp_c", "vdd_v", "bias", "loop_f",
        "cin_f", "cin_parts_f", "cin_miller", "cout_f", "cout_parts_f", "cout_excluded",
        "noise_band_v2_per_hz", "noise_band_hz", "noise_white_v2_per_hz", "noise_white_hz",
        "noise_white_flicker_share", "gm_s")
FIGURES = ("cin_f", "cout_f", "noise_band_v2_per_hz", "noise_white_v2_per_hz", "noise_white_hz")


class PortsError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str  # instance name as ngspice spells it, lower case
    kind: str
    model: str
    nets: dict

    @property
    def label(self):
        return self.name[1:]

    def on(self, node):
        return [terminal for terminal, net in self.nets.items() if net == node]


# NETLIST

def elements(text, source="netlist"):
    """The kit devices of the cell's subcircuit, read from its instance lines."""
    match = re.search(rf"^\s*\.subckt\s+{CELL}\b.*?$(.*?)^\s*\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise spice.SpiceError(f"{source} does not define subcircuit {CELL}")
    lines = []
    for line in match[1].split("\n"):
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("."):
            continue
        model = next((word for word in words[1:] if word in KINDS), None)
        if not words[0].startswith("x") or model is None:
            raise spice.SpiceError(f"{source}: {words[0]} is not a kit device, so its capacitances cannot be read")
        kind = KINDS[model]
        nets = words[1:words.index(model)]
        if len(nets) != len(TERMINALS[kind]):
            raise spice.SpiceError(f"{source}: {words[0]} has {len(nets)} nets, a {model} has {len(TERMINALS[kind])}")
        found.append(Element(words[0], kind, model, dict(zip(TERMINALS[kind], nets))))
    return found


def probe(element, quantity):
    if element.kind == "fet":
        return f"@m.xdut.{element.name}.m{element.model}[{quantity}]"
    if element.kind == "mim":
        return f"@c.xdut.{element.name}.c1[capacitance]"
    # the kit's poly resistor puts half its substrate capacitance at each end (xc0 at r0, xc1 at r1)
    return f"@c.xdut.{element.name}.x0.x{quantity}.c0[capacitance]"


def signal_path(found, node="inp"):
    """The input device on node, the node its drain drives and the first stage's output beyond the cascode."""
    gates = [element for element in found if element.kind == "fet" and element.nets["g"] == node]
    if not gates:
        raise spice.SpiceError(f"no transistor of {CELL} has its gate on {node}")
    fold = gates[0].nets["d"]
    cascodes = [element for element in found if element.kind == "fet" and element.nets["s"] == fold]
    first = cascodes[0].nets["d"] if len(cascodes) == 1 else fold
    return gates, fold, first


# DECK

def deck(cell, corner, body):
    """The op-amp closed around one slot's capacitors, with series sources at its inputs and ammeters at its
    outputs. The control lines of body run once the DC solution has landed at the common-mode point."""
    loop = " ".join(f"{name}={value:g}" for name, value in LOOP_F.items())
    lines = [kit.header(corner).rstrip(), "* CELL", cell.rstrip(),
             "* BIAS", f".param vcm={VCM_V:g} vcmi={VCMI_V:g} iref={IBIAS_A:g} nodeset_on=1", f".param {loop}",
             "* SUPPLIES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vcm vcm 0 {vcm}", "Vcmi vcmi 0 {vcmi}",
             "Iref vdd ibias {iref}",
             "* DEVICE UNDER TEST", f"xdut inp inn outp outn vcm ibias vdd vss {CELL}",
             "Vna inn xa dc 0 ac 0", "Vnb inp xb dc 0 ac 1", "Vop outp loadp 0", "Von outn loadn 0",
             "* SLOT NETWORK",
             "* The inductors close a unity servo at DC and resonate with the capacitors below 1 Hz.",
             "Cia xa loadp {ci}", "Cib xb loadn {ci}", "Csa xa vcmi {cs}", "Csb xb vcmi {cs}",
             "Cda xa vcmi {cdac}", "Cdb xb vcmi {cdac}", "Cna loadp vcmi {cnext}", "Cnb loadn vcmi {cnext}",
             "Ea sa vcmi loadp loadn 0.5", "Eb sb vcmi loadn loadp 0.5", "La xa sa 1t", "Lb xb sb 1t",
             ".nodeset v(outp)={nodeset_on*vcm} v(outn)={nodeset_on*vcm}",
             ".control",
             "* OPERATING POINT",
             "foreach nodeset 0 1", "  alterparam nodeset_on=$nodeset", "  reset", "  op",
             "  let vod_op = v(outp)-v(outn)", "  let vocm_op = (v(outp)+v(outn))/2-v(vcm)",
             f"  if abs(vod_op) < {VOD_LIMIT_V:g} and abs(vocm_op) < {VOCM_LIMIT_V:g}", "    break", "  end", "end",
             f"if abs(vod_op) >= {VOD_LIMIT_V:g} or abs(vocm_op) >= {VOCM_LIMIT_V:g}",
             '  echo "error: no DC solution at the common-mode point"',
             "else", *("  " + line for line in body), "end", ".endc"]
    return "\n".join(lines) + "\n"


def _print(name, expression):
    return [f"let {name} = {expression}", f"print {name}"]


def plan(found):
    """The control lines that read the operating point: every transistor's figures, and the capacitance of
    each passive on inp or outp."""
    lines = []
    for element in found:
        if element.kind == "fet":
            for quantity in FET_QUANTITIES:
                lines += _print(f"op_{element.label}_{quantity}", probe(element, quantity))
        elif element.kind == "mim" and element.on("outp") + element.on("inp"):
            lines += _print(f"op_{element.label}_c", probe(element, None))
        elif element.kind == "res":
            for terminal in element.on("outp") + element.on("inp"):
                if terminal == "sub":
                    raise spice.SpiceError(f"{element.label} has its substrate on a signal port")
                lines += _print(f"op_{element.label}_{terminal}", probe(element, "c" + terminal[1]))
    return lines


# FIGURES

def _get(values, name, log):
    try:
        return values[f"op_{name}"]
    except KeyError:
        raise spice.SpiceError(f"the operating point has no {name}; see {log}") from None


def terminal_f(element, terminal, values, log):
    if element.kind == "fet":
        if terminal not in TERMINAL_F:
            raise spice.SpiceError(f"{element.label} has its bulk on a signal port")
        return sum(_get(values, f"{element.label}_{quantity}", log) for quantity in TERMINAL_F[terminal])
    if element.kind == "mim":
        return _get(values, f"{element.label}_c", log)
    return _get(values, f"{element.label}_{terminal}", log)


def node_parts(found, node, values, log, skip=()):
    names = {"d": "drain", "g": "gate", "s": "source", "c0": "plate", "c1": "plate", "r0": "end", "r1": "end"}
    parts = {}
    for element in found:
        if element.name in skip:
            continue
        for terminal in element.on(node):
            parts[f"{element.label} {names.get(terminal, terminal)}"] = terminal_f(element, terminal, values, log)
    return parts


def conductance(found, node, values, log):
    """Small-signal conductance of a node with the cascode's drain held still: gm + gmbs + gds of every transistor
    whose source is there, and gds of every drain. Returns it with the names of both groups."""
    total, sources, drains = 0.0, [], []
    for element in found:
        if element.kind != "fet":
            continue
        if element.nets["s"] == node:
            total += sum(_get(values, f"{element.label}_{quantity}", log) for quantity in ("gm", "gmbs", "gds"))
            sources.append(element.label)
        if element.nets["d"] == node:
            total += _get(values, f"{element.label}_gds", log)
            drains.append(element.label)
    if total <= 0:
        raise spice.SpiceError(f"node {node} has no conductance in the operating point; see {log}")
    return total, sources, drains


def compensation(found, first):
    """The MIM capacitors on outp that return to the first-stage output, directly or through a nulling resistor."""
    nets = {first}
    for element in found:
        if element.kind == "res" and first in (element.nets["r0"], element.nets["r1"]):
            nets |= {element.nets["r0"], element.nets["r1"]}
    return sorted(element.name for element in found if element.kind == "mim" and element.on("outp")
                  and (nets - {"outp"}) & set(element.nets.values()))


def input_f(found, values, log):
    gates, fold, first = signal_path(found)
    parts = node_parts(found, "inp", values, log)
    miller = {}
    for element in gates:
        if fold in ("vdd", "vss"):
            continue
        gate_drain = _get(values, f"{element.label}_cgdo", log) - _get(values, f"{element.label}_cgd", log)
        followers = [other for other in found if other.kind == "fet" and other.nets["g"] == fold]
        if fold == first and followers:
            # the drain is the Miller node itself, which the compensation holds at gm1/gm6 (1 + CL/Cc) of the input
            # above the dominant pole
            compensating = compensation(found, first)
            if not compensating:
                raise spice.SpiceError(f"{CELL} has no compensation capacitor from outp to {first}")
            capacitor = next(other for other in found if other.name == compensating[0])
            cc = _get(values, f"{capacitor.label}_c", log)
            cin_loop = LOOP_F["ci"] / 2
            load = LOOP_F["cnext"] + LOOP_F["ci"] * (1 - LOOP_F["ci"] / (LOOP_F["ci"] + LOOP_F["cs"] + LOOP_F["cdac"]
                                                                       + cin_loop))
            second = followers[0]
            gain = -_get(values, f"{element.label}_gm", log) / _get(values, f"{second.label}_gm", log) * (1 + load / cc)
            basis = (f"-gm of {element.label} over gm of {second.label}, times 1 + CL/Cc with CL of the loop network "
                     f"and Cc of {capacitor.label}")
        else:
            total, sources, drains = conductance(found, fold, values, log)
            gain = -_get(values, f"{element.label}_gm", log) / total
            basis = (f"-gm of {element.label} over gm + gmbs + gds of {', '.join(sources) or 'none'} "
                     f"and gds of {', '.join(drains)}, with the cascode's drain held still")
        # cgd is dQg/dVd, negative in ngspice, and leaves out the overlap
        parts[f"{element.label} gate-drain, Miller"] = -gain * gate_drain
        miller[element.label] = {"node": fold, "gain": gain, "gate_drain_f": gate_drain, "basis": basis}
    return sum(parts.values()), parts, miller


def output_f(found, values, log):
    _, fold, first = signal_path(found)
    excluded = sorted(set(compensation(found, first)) | {
        element.name for element in found
        if element.kind == "mim" and element.on("outp") and {fold, first} & set(element.nets.values())})
    parts = node_parts(found, "outp", values, log, skip=excluded)
    if not parts:
        raise spice.SpiceError(f"no device of {CELL} is on outp")
    return sum(parts.values()), parts, [name[1:] for name in excluded]


# NOISE

def spectra(path):
    """Columns of a wrdata file of the noise plot: {vector: values}."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
        names = lines[0].split()
        numbers = np.array(" ".join(lines[1:]).split(), dtype=float)
    except (OSError, IndexError, ValueError) as error:
        raise spice.SpiceError(f"cannot read the noise spectra in {path}: {error}") from None
    if not names or numbers.size == 0 or numbers.size % len(names):
        raise spice.SpiceError(f"{path} holds {numbers.size} numbers, not rows of {len(names)} columns")
    table = numbers.reshape(-1, len(names))
    return {name: table[:, index] for index, name in enumerate(names)}


def band_integral(frequency, density, low, high):
    """The integral of a density between two grid points, each interval read as a power law, as ngspice does."""
    start = np.flatnonzero(np.isclose(frequency, low, rtol=1e-9))
    stop = np.flatnonzero(np.isclose(frequency, high, rtol=1e-9))
    if not start.size or not stop.size or start[0] >= stop[0]:
        raise spice.SpiceError(f"the noise sweep has no grid points at {low:g} Hz and {high:g} Hz")
    f, s = frequency[start[0]:stop[0] + 1], density[start[0]:stop[0] + 1]
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def noise_figures(columns, share=FLICKER_SHARE, band=BAND_HZ):
    """Input-referred densities: the band average, and the white floor at the first frequency where the
    flicker part is below share of the rest."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise spice.SpiceError(f"the noise spectra have no {name}")
    frequency = columns["frequency"]
    output, total = columns["onoise_spectrum"] ** 2, columns["inoise_spectrum"] ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise spice.SpiceError("the noise frequencies do not rise")
    if not np.all(np.isfinite(output)) or np.any(output <= 0) or not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise spice.SpiceError("a noise density is not a positive number")
    flicker_names = [name for name in columns if name.endswith("1overf")]
    if not flicker_names:
        raise spice.SpiceError("the noise spectra hold no flicker part of any device")
    flicker = sum(columns[name] ** 2 for name in flicker_names) * total / output
    white = total - flicker
    if np.any(white <= 0):
        raise spice.SpiceError("the flicker parts add up to more than the whole noise")
    below = np.flatnonzero(flicker < share * white)
    if not below.size:
        raise spice.SpiceError(f"flicker noise stays above {share:.0%} of the white noise up to {frequency[-1]:g} Hz")
    at = below[0]
    return {"noise_band_v2_per_hz": band_integral(frequency, total, *band) / (band[1] - band[0]),
            "noise_band_hz": list(band),
            "noise_white_v2_per_hz": float(white[at]), "noise_white_hz": float(frequency[at]),
            "noise_white_flicker_share": float(flicker[at] / white[at])}


# PORTS

def default_folder(corner):
    return Path("build/runs/ports") / corner.name


def ports(netlist, corner=kit.Corner(), folder=None):
    """Input and output capacitance per side and the input-referred differential noise of the cell, from one
    operating point in a closed loop."""
    text = cell_text(netlist)
    found = elements(text, str(netlist))
    folder = Path(folder) if folder else default_folder(corner)
    log = folder / "ports.log"
    stop = f"{SWEEP_STOP_HZ:g}"
    body = ["* DEVICES", *plan(found),
            "* NOISE", f"noise v(outp,outn) vnb dec {POINTS_PER_DECADE} {BAND_HZ[0]:g} {stop} 1",
            "setplot noise1", "set wr_singlescale", "set wr_vecnames", f"wrdata {NOISE_FILE} all"]
    (folder / NOISE_FILE).unlink(missing_ok=True)
    values = spice.run(deck(text, corner, body), folder, "ports")
    cin, cin_parts, miller = input_f(found, values, log)
    cout, cout_parts, excluded = output_f(found, values, log)
    result = {"cell": CELL, "netlist": Path(netlist).as_posix(), "corner": corner.process, "temp_c": corner.temp,
              "vdd_v": corner.vdd, "bias": {"vcm_v": VCM_V, "vcmi_v": VCMI_V, "iref_a": IBIAS_A},
              "loop_f": dict(LOOP_F),
              "cin_f": cin, "cin_parts_f": cin_parts, "cin_miller": miller,
              "cout_f": cout, "cout_parts_f": cout_parts, "cout_excluded": excluded}
    result.update(noise_figures(spectra(folder / NOISE_FILE)))
    result["gm_s"] = {element.label: _get(values, f"{element.label}_gm", log) for element in found if element.kind == "fet"}
    return result


def write(data, path, command):
    return write_atomic(path, json.dumps({"generated_by": command, **data}, indent=1) + "\n")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_ports(path):
    """Read a ports file; a missing or garbled file, a missing key or a figure that is not a positive number raises
    PortsError."""
    path = Path(path)
    data = read_object(path, "ports", PortsError)
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise PortsError(f"ports file {path} lacks {', '.join(missing)}")
    bad = [key for key in FIGURES if not _finite(data[key]) or data[key] <= 0]
    if bad:
        raise PortsError(f"ports file {path} is garbled: {', '.join(bad)} must be positive numbers")
    if data["corner"] not in kit.PROCESSES or not _finite(data["temp_c"]):
        raise PortsError(f"ports file {path} is garbled: corner {data['corner']!r} at {data['temp_c']!r} C")
    for key in ("cin_parts_f", "cout_parts_f", "gm_s"):
        if not isinstance(data[key], dict) or not all(_finite(value) for value in data[key].values()):
            raise PortsError(f"ports file {path} is garbled: {key} must map names to numbers")
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="input and output capacitance and input noise of "
                                     "the shared op-amp, from an ngspice operating point and noise run at tt, 27 C")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--folder", help=f"run folder (default {default_folder(kit.Corner()).as_posix()})")
    arguments = parser.parse_args(argv)
    try:
        found = ports(arguments.netlist, folder=arguments.folder)
    except (spice.SpiceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write(found, arguments.output, shlex.join([*PROGRAM.split(), *argv]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
