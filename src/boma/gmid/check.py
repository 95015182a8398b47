import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from .table import TableError

TOLERANCE = 0.02
FIGURES = ("gm_id", "id_w", "gm_gds", "ft")
# signoff's start-up settings less hsa mode, which sets how ngspice bins a device of several fingers
WITHOUT_HSA = [line for line in kit.SPICEINIT if "ngbehavior" not in line]


@dataclass(frozen=True)
class Point:
    """A device and bias off the table's grid; vgs, or else gm_id, sets the gate."""
    device: str
    l: float
    w: float
    nf: int
    vds: float
    vsb: float
    vgs: float = None
    gm_id: float = None

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def label(self):
        bias = f"VGS {self.vgs:g} V" if self.vgs is not None else f"gm/ID {self.gm_id:g} /V"
        return (f"{self.device} L {self.l:g} W {self.w:g}/{self.nf} um, {bias}, VDS {self.vds:g} V, "
                f"VSB {self.vsb:g} V")


# off the grid in L, VGS, VDS and VSB; the first has several fingers of a width on the grid (design review, finding 10)
POINTS = (
    Point("nfet_01v8_lvt", 1.2, 20.0, 10, 0.6125, 0.1, vgs=0.6375),
    Point("pfet_01v8_lvt", 1.2, 20.0, 10, 0.6125, 0.1, vgs=0.6375),
    Point("nfet_01v8_lvt", 0.6, 8.0, 2, 0.3125, 0.3, gm_id=12.0),
    Point("pfet_01v8_lvt", 3.0, 2.8, 4, 0.4125, 0.5, gm_id=15.0),
    Point("nfet_01v8_lvt", 2.4, 2.1, 3, 0.9125, 0.0, vgs=0.5125),
    Point("pfet_01v8_lvt", 0.42, 16.0, 4, 0.2125, 0.2, vgs=0.8125),
)

# on the grid, where the table and a direct .op of several fingers must agree to the table's float precision
GRID_POINTS = (
    Point("nfet_01v8_lvt", 1.0, 20.0, 10, 0.6, 0.0, vgs=0.625),
    Point("pfet_01v8_lvt", 2.8, 2.8, 4, 0.4, 0.4, vgs=0.6),
    Point("nfet_01v8_lvt", 0.5, 4.0, 1, 0.9, 0.2, vgs=0.75),
    Point("pfet_01v8_lvt", 0.5, 0.7, 1, 0.3, 0.0, vgs=0.55),
)
# stored quantities, compared where the device is a single finger, so that its junctions are the table's;
# the .op prints them in the table's conventions, written out again here
STORED = {"gmb": "@{0}[gmbs]", "cgs": "-@{0}[cgs]", "cgd": "-@{0}[cgd]", "cdd": "@{0}[cdd] + @{0}[capbd]",
          "vth": "abs(@{0}[vth])", "vdsat": "abs(@{0}[vdsat])"}
GRID_TOLERANCE = 1e-5


def deck(point, vgs, corner):
    """A direct .op of one device of the kit at the point, printing ID, gm, gds, cgg and the stored quantities."""
    sign = 1 if point.device.startswith("n") else -1
    model = kit.device(point.device)
    stored = [f"let op_{name} = {expression.format(f'm.xm.m{model}')}" for name, expression in STORED.items()]
    return "\n".join([
        kit.header(corner).rstrip(),
        f"vd d 0 {sign * point.vds:.6g}", f"vg g 0 {sign * vgs:.9g}", f"vb b 0 {-sign * point.vsb:.6g}",
        kit.fet("xm", "d", "g", "0", "b", model, point.l, point.w, point.nf),
        ".control", "op",
        f"let op_id = abs(@m.xm.m{model}[id])", f"let op_gm = @m.xm.m{model}[gm]",
        f"let op_gds = @m.xm.m{model}[gds]", f"let op_cgg = @m.xm.m{model}[cgg]", "print op_id op_gm op_gds op_cgg",
        *stored, f"print {' '.join(f'op_{name}' for name in STORED)}", ".endc"]) + "\n"


def compare(tables, points, folder, hsa=True):
    """Table against a direct .op at each point; rows of (point, vgs, {figure: (table, op, relative error)})."""
    tasks, biases = [], []
    for index, point in enumerate(points):
        table = tables[point.device]
        vgs = point.vgs if point.vgs is not None else table.vgs_at(point.gm_id, point.l, point.finger,
                                                                  point.vds, point.vsb)
        corner = kit.Corner(table.process, table.temp, table.vdd)
        tasks.append((deck(point, vgs, corner), Path(folder) / f"point{index}", "op",
                      kit.SPICEINIT if hsa else WITHOUT_HSA))
        biases.append(vgs)
    rows = []
    for point, vgs, found in zip(points, biases, spice.run_many(tasks)):
        try:
            op_id, op_gm, op_gds, op_cgg = (found[name] for name in ("op_id", "op_gm", "op_gds", "op_cgg"))
        except KeyError as missing:
            raise spice.SpiceError(f"{point.label}: the .op printed no {missing}") from None
        if min(op_id, op_gm, op_gds, op_cgg) <= 0:
            raise spice.SpiceError(f"{point.label}: the .op gave ID {op_id:g}, gm {op_gm:g}, gds {op_gds:g}, "
                                   f"cgg {op_cgg:g}")
        direct = {"gm_id": op_gm / op_id, "id_w": op_id / point.w, "gm_gds": op_gm / op_gds,
                  "ft": op_gm / (2 * math.pi * op_cgg)}
        table = tables[point.device]
        names = FIGURES
        if point.nf == 1:
            try:
                direct.update({name: found[f"op_{name}"] for name in STORED})
            except KeyError as missing:
                raise spice.SpiceError(f"{point.label}: the .op printed no {missing}") from None
            names += tuple(STORED)
        figures = {}
        for name in names:
            value = table.look(name, point.l, point.finger, point.vds, point.vsb, vgs=vgs)
            figures[name] = (value, direct[name], value / direct[name] - 1)
        rows.append((point, vgs, figures))
    return rows


def misses(rows, tolerance=TOLERANCE):
    return [(point, name, error) for point, _, figures in rows for name, (_, _, error) in figures.items()
            if abs(error) > tolerance]


def worst(rows):
    """The row and figure with the largest relative error."""
    if not rows:
        raise TableError("no points were compared")
    return max(((abs(error), point, name) for point, _, figures in rows
                for name, (_, _, error) in figures.items()), key=lambda entry: entry[0])


def noise_deck(device, l, finger, vgs, vds, vsb, corner, gain=1000.0):
    """Drain noise of one device read through a current-controlled source into a noiseless 1 ohm load,
    at 1 Hz (flicker and thermal) and at 100 MHz (thermal, with the flicker part a thousandth of it)."""
    sign = 1 if device.startswith("n") else -1
    model = kit.device(device)
    return "\n".join([
        kit.header(corner).rstrip(),
        f"vd d 0 {sign * vds:.6g}", "vsense d dm 0", f"vg g 0 dc {sign * vgs:.6g} ac 1", f"vb b 0 {-sign * vsb:.6g}",
        kit.fet("xm", "dm", "g", "0", "b", model, l, finger),
        f"fcopy 0 out vsense {gain:g}", "rload out 0 1 noisy=0",
        ".control", "noise v(out) vg lin 1 1 1", f"let noise_1hz = (onoise_spectrum / {gain:g})^2", "print noise_1hz",
        "noise v(out) vg lin 1 1e8 1e8", f"let noise_100meg = (onoise_spectrum / {gain:g})^2", "print noise_100meg",
        ".endc"]) + "\n"


NOISE_FIGURES = {"noise_1hz": ("sth", "sfl"), "noise_100meg": ("sth",)}


def noise(table, l, finger, vgs, vds, vsb, folder):
    """The table's densities at a grid point against a second noise simulation: {figure: (table, direct)}."""
    corner = kit.Corner(table.process, table.temp, table.vdd)
    found = spice.run(noise_deck(table.device, l, finger, vgs, vds, vsb, corner), folder, "noise")
    pairs = {}
    for figure, parts in NOISE_FIGURES.items():
        if figure not in found:
            raise spice.SpiceError(f"the noise run printed no {figure}; see {Path(folder) / 'noise.log'}")
        pairs[figure] = (sum(table.look(name, l, finger, vds, vsb, vgs=vgs) for name in parts), found[figure])
    return pairs


def main(argv=None):
    import argparse

    from .table import load

    parser = argparse.ArgumentParser(
        prog="python -m boma.gmid.check",
        description="tt 27 C tables against direct operating points, with and without hsa mode")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--folder", default="build/runs/lut_check")
    arguments = parser.parse_args(argv)
    tables = {device: load(arguments.tables, device) for device in kit.DEVICES}
    status = 0
    for hsa in (True, False):
        rows = compare(tables, POINTS, Path(arguments.folder) / ("hsa" if hsa else "no_hsa"), hsa=hsa)
        print(f"{'with' if hsa else 'without'} hsa mode:")
        print("| point | VGS (V) | gm/ID | ID/W | gm/gds | fT |")
        print("|---|---|---|---|---|---|")
        for point, vgs, figures in rows:
            print(f"| {point.label} | {vgs:.4f} | " + " | ".join(f"{100 * figures[name][2]:+.2f} %" for name in FIGURES)
                  + " |")
        error, point, name = worst(rows)
        print(f"worst {100 * error:.2f} % ({name}, {point.label})\n")
        status |= bool(misses(rows)) if hsa else not misses(rows)
    rows = compare(tables, GRID_POINTS, Path(arguments.folder) / "grid")
    error, point, name = worst(rows)
    print(f"on the grid: worst relative error {error:.1e} ({name}, {point.label})")
    status |= bool(misses(rows, GRID_TOLERANCE))
    for device, table in tables.items():
        pairs = noise(table, 1.0, 2.0, 0.6, 0.6, 0.2, Path(arguments.folder) / f"noise_{device}")
        print(f"{device} L 1 um, 2 um finger, VGS 0.6 V, VDS 0.6 V, VSB 0.2 V: " + ", ".join(
            f"{figure} table {ours:.4e} against {direct:.4e} A^2/Hz ({100 * (ours / direct - 1):+.3f} %)"
            for figure, (ours, direct) in pairs.items()))
        status |= any(abs(ours / direct - 1) > TOLERANCE for ours, direct in pairs.values())
    return int(status)


if __name__ == "__main__":
    raise SystemExit(main())
