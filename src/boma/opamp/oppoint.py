from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from . import topology

MARGIN_V = 0.05
VCM_V = 0.55
VCMI_V = 0.9
IBIAS_A = 10e-6
QUANTITIES = ("id", "vds", "vdsat", "gm", "gds")


@dataclass
class Point:
    device: str
    corner: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return abs(self.vds) - abs(self.vdsat)


def _probe(device):
    polarity = "nfet" if device.kind == "nfet" else "pfet"
    return f"@m.xdut.x{device.name}.msky130_fd_pr__{polarity}_01v8_lvt"


def deck(cell, netlist_text, corner):
    lines = [kit.header(corner), netlist_text,
             "* SUPPLIES AND REFERENCES",
             f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0", f"vcm vcm 0 {VCM_V:g}", f"iref vdd ibias {IBIAS_A:g}",
             f"vinp inp 0 {VCMI_V:g}", f"vinn inn 0 {VCMI_V:g}",
             f"xdut {' '.join(cell.ports)} {cell.name}",
             ".control", "op"]
    for device in cell.devices:
        if device.is_fet:
            for quantity in QUANTITIES:
                lines.append(f"let {device.name}_{quantity} = {_probe(device)}[{quantity}]")
                lines.append(f"print {device.name}_{quantity}")
    lines += ["let idd_ua = -i(vdd)*1e6", "print idd_ua", ".endc"]
    return "\n".join(lines) + "\n"


def points(cell, values, corner_name):
    found = []
    for device in cell.devices:
        if not device.is_fet:
            continue
        try:
            found.append(Point(device.name, corner_name, values[f"{device.name}_vds"], values[f"{device.name}_vdsat"]))
        except KeyError as missing:
            raise spice.SpiceError(f"{corner_name}: no {missing} in the operating point") from None
    return found


def misses(found, margin=MARGIN_V):
    return [point for point in found if point.margin < margin]


def worst(found):
    if not found:
        raise ValueError("no operating points")
    return min(found, key=lambda point: point.margin)


def run(sizes, netlist, corners, folder):
    cell = topology.load(sizes)
    text = Path(netlist).read_text()
    tasks = [(deck(cell, text, corner), Path(folder) / corner.name, "op") for corner in corners]
    return {corner.name: points(cell, values, corner.name) for corner, values in zip(corners, spice.run_many(tasks))}
