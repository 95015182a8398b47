import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice
from .sweep import TEMPS_C
from .table import GridError, TableError, path_for

TOLERANCE = 0.02
FIGURES = ("gm_id", "id_w", "gm_gds", "ft", "cdd")  # held to TOLERANCE; cdd is the whole drain capacitance
# signoff's start-up settings less hsa mode, which sets how ngspice bins a device of several fingers
WITHOUT_HSA = [line for line in kit.SPICEINIT if "ngbehavior" not in line]
CORNER_SEED = 4417
POINTS_PER_TABLE = 12
VGS_RANGE = (0.3, 1.1)
VDS_RANGE = (0.05, 1.15)
VSB_RANGE = (0.0, 0.55)
COUNT_RANGE = (2, 40)
GM_ID_RANGE = (3.0, 28.0)  # drawn points outside it are drawn again, so that every point is in use as a bias


@dataclass(frozen=True)
class Point:
    """A device and bias at one corner and temperature; vgs, or else gm_id, sets the gate. w is the total width."""
    device: str
    l: float
    w: float
    nf: int
    vds: float
    vsb: float
    vgs: float = None
    gm_id: float = None
    process: str = "tt"
    temp: float = 27.0

    @property
    def finger(self):
        return self.w / self.nf

    @property
    def table(self):
        return self.device, self.process, float(self.temp)

    @property
    def label(self):
        bias = f"VGS {self.vgs:.4g} V" if self.vgs is not None else f"gm/ID {self.gm_id:g} /V"
        return (f"{self.device} {self.process} {self.temp:g} C L {self.l:g} um {self.nf} x {self.finger:g} um, "
                f"{bias}, VDS {self.vds:.4g} V, VSB {self.vsb:.4g} V")


# on the table's lengths and off the grid in VGS, VDS, VSB and finger count (design review, finding 10)
POINTS = (
    Point("nfet_01v8_lvt", 1.0, 20.0, 10, 0.6125, 0.1, vgs=0.6375),
    Point("pfet_01v8_lvt", 1.4, 20.0, 10, 0.6125, 0.1, vgs=0.6375),
    Point("nfet_01v8_lvt", 0.7, 8.0, 2, 0.3125, 0.3, gm_id=12.0),
    Point("pfet_01v8_lvt", 2.8, 2.8, 4, 0.4125, 0.5, gm_id=15.0),
    Point("nfet_01v8_lvt", 2.0, 2.1, 3, 0.9125, 0.0, vgs=0.5125),
    Point("pfet_01v8_lvt", 0.45, 16.0, 4, 0.2125, 0.2, vgs=0.8125),
)

# on the grid, where the table and a direct .op must agree to the table's float precision
GRID_POINTS = (
    Point("nfet_01v8_lvt", 1.0, 20.0, 10, 0.6, 0.0, vgs=0.625),
    Point("pfet_01v8_lvt", 2.8, 2.8, 4, 0.4, 0.4, vgs=0.6),
    Point("nfet_01v8_lvt", 0.5, 4.0, 1, 0.9, 0.2, vgs=0.75),
    Point("pfet_01v8_lvt", 0.4, 0.7, 1, 0.3, 0.0, vgs=0.55),
)
# further figures printed by the .op in the table's conventions, compared on the grid
STORED = {"gmb": "@{0}[gmbs]", "cgs": "-@{0}[cgs]", "cgd": "-@{0}[cgd]", "cdd_intrinsic": "@{0}[cdd]",
          "cjd": "@{0}[capbd]", "cjs": "@{0}[capbs]", "vth": "abs(@{0}[vth])", "vdsat": "abs(@{0}[vdsat])"}
GRID_TOLERANCE = 1e-5
# several fingers scale the junctions by strip ratios from a sweep with no current, while in the device the drop
# across the source and drain resistances differs from that of one finger by a fraction of a millivolt
JUNCTIONS = ("cdd", "cjd", "cjs")
GRID_JUNCTION_TOLERANCE = 1e-4


def deck(point, vgs, corner):
    """A direct .op of one device of the kit at the point, printing ID, gm, gds, cgg, the drain capacitance and
    the stored quantities."""
    sign = 1 if point.device.startswith("n") else -1
    model = kit.device(point.device)
    probe = f"m.xm.m{model}"
    stored = [f"let op_{name} = {expression.format(probe)}" for name, expression in STORED.items()]
    return "\n".join([
        kit.header(corner).rstrip(),
        f"vd d 0 {sign * point.vds:.9g}", f"vg g 0 {sign * vgs:.9g}", f"vb b 0 {-sign * point.vsb:.9g}",
        kit.fet("xm", "d", "g", "0", "b", model, point.l, point.w, point.nf),
        ".control", "op",
        f"let op_id = abs(@{probe}[id])", f"let op_gm = @{probe}[gm]",
        f"let op_gds = @{probe}[gds]", f"let op_cgg = @{probe}[cgg]", f"let op_cdd = @{probe}[cdd] + @{probe}[capbd]",
        "print op_id op_gm op_gds op_cgg op_cdd",
        *stored, f"print {' '.join(f'op_{name}' for name in STORED)}", ".endc"]) + "\n"


def _figures(point, found):
    try:
        op = {name: found[f"op_{name}"] for name in ("id", "gm", "gds", "cgg", "cdd") + tuple(STORED)}
    except KeyError as missing:
        raise spice.SpiceError(f"{point.label}: the .op printed no {missing}") from None
    least = min(op["id"], op["gm"], op["gds"], op["cgg"], op["cdd"])
    if least <= 0:
        raise spice.SpiceError(f"{point.label}: the .op gave ID {op['id']:g}, gm {op['gm']:g}, gds {op['gds']:g}, "
                               f"cgg {op['cgg']:g}, cdd {op['cdd']:g}; each must be positive")
    direct = {"gm_id": op["gm"] / op["id"], "id_w": op["id"] / point.w, "gm_gds": op["gm"] / op["gds"],
              "ft": op["gm"] / (2 * math.pi * op["cgg"]), "cdd": op["cdd"]}
    direct.update({name: op[name] for name in STORED})
    return direct


def compare(tables, points, folder, hsa=True):
    """Table against a direct .op at each point; rows of (point, vgs, {figure: (table, op, relative error)}).
    tables maps (device, process, temp) to a table."""
    tasks, biases = [], []
    for index, point in enumerate(points):
        table = tables[point.table]
        vgs = point.vgs if point.vgs is not None else table.vgs_at(point.gm_id, point.l, point.finger, point.nf,
                                                                  point.vds, point.vsb)
        corner = kit.Corner(table.process, table.temp, table.vdd)
        tasks.append((deck(point, vgs, corner), Path(folder) / f"point{index}", "op",
                      kit.SPICEINIT if hsa else WITHOUT_HSA))
        biases.append(vgs)
    rows = []
    for point, vgs, found in zip(points, biases, spice.run_many(tasks)):
        direct = _figures(point, found)
        table = tables[point.table]
        figures = {}
        for name in FIGURES + tuple(STORED):
            value = table.look(name, point.l, point.finger, point.nf, point.vds, point.vsb, vgs=vgs)
            figures[name] = (value, direct[name], value / direct[name] - 1 if direct[name] else math.inf)
        rows.append((point, vgs, figures))
    return rows


def misses(rows, tolerance=TOLERANCE, names=FIGURES):
    return [(point, name, error) for point, _, figures in rows for name, (_, _, error) in figures.items()
            if name in names and abs(error) > tolerance]


def grid_misses(rows):
    """Misses of points on the grid: every figure within GRID_TOLERANCE, but the junctions of several fingers
    within GRID_JUNCTION_TOLERANCE."""
    found = []
    for row in rows:
        point = row[0]
        for names, tolerance in ((FIGURES + tuple(STORED), GRID_TOLERANCE), (JUNCTIONS, GRID_JUNCTION_TOLERANCE)):
            if point.nf > 1 and names != JUNCTIONS:
                names = [name for name in names if name not in JUNCTIONS]
            elif point.nf == 1 and names == JUNCTIONS:
                continue
            found += misses([row], tolerance, names)
    return found


def worst(rows, names=FIGURES):
    """The row and figure with the largest relative error among the named figures."""
    entries = [(abs(error), point, name) for point, _, figures in rows
               for name, (_, _, error) in figures.items() if name in names]
    if not entries:
        raise TableError("no points were compared")
    return max(entries, key=lambda entry: entry[0])


def draw(tables, seed=CORNER_SEED, per_table=POINTS_PER_TABLE, gm_id_range=GM_ID_RANGE):
    """Fixed random points for every table: a table length and finger width, 2 to 40 fingers, and VGS, VDS and
    VSB drawn off the grid, kept where the table's gm/ID lies in gm_id_range."""
    generator = np.random.default_rng(seed)
    points = []
    for key in sorted(tables):
        table = tables[key]
        kept = 0
        for _ in range(100 * per_table):
            if kept == per_table:
                break
            l = float(generator.choice(table.l))
            finger = float(generator.choice(table.finger))
            nf = int(generator.integers(COUNT_RANGE[0], COUNT_RANGE[1] + 1))
            vgs, vds, vsb = (round(float(generator.uniform(*span)), 4) for span in (VGS_RANGE, VDS_RANGE, VSB_RANGE))
            try:
                gm_id = table.look("gm_id", l, finger, nf, vds, vsb, vgs=vgs)
            except GridError:
                continue
            if gm_id_range[0] <= gm_id <= gm_id_range[1]:
                points.append(Point(table.device, l, round(finger * nf, 6), nf, vds, vsb, vgs=vgs,
                                    process=table.process, temp=table.temp))
                kept += 1
        if kept < per_table:
            raise TableError(f"only {kept} of {per_table} drawn points of {table.name} lie in gm/ID "
                             f"{gm_id_range[0]:g} to {gm_id_range[1]:g} /V")
    return points


def noise_deck(device, l, finger, vgs, vds, vsb, corner, gain=1000.0, fingers=1):
    """Drain noise of one device of `fingers` fingers read through a current-controlled source into a noiseless
    1 ohm load, at 1 Hz (flicker and thermal) and at 100 MHz (thermal, with the flicker part below 1 % at the
    check's points)."""
    sign = 1 if device.startswith("n") else -1
    model = kit.device(device)
    return "\n".join([
        kit.header(corner).rstrip(),
        f"vd d 0 {sign * vds:.6g}", "vsense d dm 0", f"vg g 0 dc {sign * vgs:.6g} ac 1", f"vb b 0 {-sign * vsb:.6g}",
        kit.fet("xm", "dm", "g", "0", "b", model, l, round(finger * fingers, 9), fingers),
        f"fcopy 0 out vsense {gain:g}", "rload out 0 1 noisy=0",
        ".control", "noise v(out) vg lin 1 1 1", f"let noise_1hz = (onoise_spectrum / {gain:g})^2", "print noise_1hz",
        "noise v(out) vg lin 1 1e8 1e8", f"let noise_100meg = (onoise_spectrum / {gain:g})^2", "print noise_100meg",
        ".endc"]) + "\n"


NOISE_FIGURES = {"noise_1hz": ("sth", "sfl"), "noise_100meg": ("sth",)}
# one finger of each device on the grid, and many narrow fingers at the fast cold corner, where the current
# factor is largest
NOISE_POINTS = (
    Point("nfet_01v8_lvt", 1.0, 2.0, 1, 0.6, 0.2, vgs=0.6),
    Point("pfet_01v8_lvt", 1.0, 2.0, 1, 0.6, 0.2, vgs=0.6),
    Point("pfet_01v8_lvt", 0.5, 7.0, 10, 0.6, 0.2, vgs=0.53, process="ff", temp=-40.0),
    Point("pfet_01v8_lvt", 0.5, 25.9, 37, 0.6, 0.2, vgs=0.53, process="ff", temp=-40.0),
)


def noise(table, l, finger, vgs, vds, vsb, folder, fingers=1):
    """The table's densities of a device of `fingers` fingers against a second noise simulation of the drawn
    device: {figure: (table, direct)}."""
    corner = kit.Corner(table.process, table.temp, table.vdd)
    found = spice.run(noise_deck(table.device, l, finger, vgs, vds, vsb, corner, fingers=fingers), folder, "noise")
    pairs = {}
    for figure, parts in NOISE_FIGURES.items():
        if figure not in found:
            raise spice.SpiceError(f"the noise run printed no {figure}; see {Path(folder) / 'noise.log'}")
        if not math.isfinite(found[figure]) or found[figure] <= 0:
            raise spice.SpiceError(f"the noise run gave {figure} = {found[figure]:g} A^2/Hz, which must be a positive "
                                   f"number; see {Path(folder) / 'noise.log'}")
        pairs[figure] = (sum(table.look(name, l, finger, fingers, vds, vsb, vgs=vgs) for name in parts),
                         found[figure])
    return pairs


def noise_misses(pairs, tolerance=TOLERANCE):
    """Figures of one noise point whose table and direct densities differ by more than the tolerance."""
    return [figure for figure, (ours, direct) in pairs.items() if not abs(ours / direct - 1) <= tolerance]


def _table_rows(rows, names=FIGURES):
    lines = ["| point | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for point, _, figures in rows:
        lines.append(f"| {point.label} | " + " | ".join(f"{100 * figures[name][2]:+.2f} %" for name in names) + " |")
    return lines


def summary(rows, names=FIGURES):
    """Worst error per figure and corner and temperature: {(process, temp): {figure: (error, point)}}."""
    found = {}
    for point, _, figures in rows:
        entry = found.setdefault((point.process, point.temp), {})
        for name in names:
            error = figures[name][2]
            if name not in entry or abs(error) > abs(entry[name][0]):
                entry[name] = (error, point)
    return found


def load_tables(folder, keys):
    from .table import Table
    return {key: Table.load(path_for(folder, *key)) for key in keys}


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(
        prog="python -m boma.gmid.check",
        description="tables against direct operating points: fixed points at tt 27 C with and without hsa mode, "
                    "grid points, noise, and random points at every corner and temperature given")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--folder", default="build/runs/lut_check")
    parser.add_argument("--corners", nargs="+", default=list(kit.PROCESSES))
    parser.add_argument("--temps", nargs="+", type=float, default=list(TEMPS_C))
    parser.add_argument("--points", type=int, default=POINTS_PER_TABLE, help="random points per table")
    parser.add_argument("--seed", type=int, default=CORNER_SEED)
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        typical = load_tables(arguments.tables, [(device, "tt", 27.0) for device in kit.DEVICES])
        corners = load_tables(arguments.tables, [(device, process, float(temp)) for device in kit.DEVICES
                                                 for process in arguments.corners for temp in arguments.temps])
        noisy = load_tables(arguments.tables, sorted({point.table for point in NOISE_POINTS}))
    except (TableError, kit.KitError) as error:
        print(f"error: {error}")
        return 2
    status = 0

    for hsa in (True, False):
        rows = compare(typical, POINTS, folder / ("hsa" if hsa else "no_hsa"), hsa=hsa)
        print(f"{'with' if hsa else 'without'} hsa mode:")
        print("\n".join(_table_rows(rows)))
        error, point, name = worst(rows)
        print(f"worst {100 * error:.2f} % ({name}, {point.label})\n")
        status |= bool(misses(rows)) if hsa else not misses(rows)

    rows = compare(typical, GRID_POINTS, folder / "grid")
    single = [row for row in rows if row[0].nf == 1]
    several = [row for row in rows if row[0].nf > 1]
    exact = [name for name in FIGURES + tuple(STORED) if name not in JUNCTIONS]
    for label, part, names in (("one finger", single, FIGURES + tuple(STORED)), ("several fingers", several, exact),
                               ("junctions of several fingers", several, JUNCTIONS)):
        error, point, name = worst(part, names)
        print(f"on the grid, {label}: worst relative error {error:.1e} ({name}, {point.label})")
    status |= bool(grid_misses(rows))
    print()

    for index, point in enumerate(NOISE_POINTS):
        pairs = noise(noisy[point.table], point.l, point.finger, point.vgs, point.vds, point.vsb,
                      folder / f"noise{index}", point.nf)
        print(f"{point.label}: " + ", ".join(
            f"{figure} table {ours:.4e} against {direct:.4e} A^2/Hz ({100 * (ours / direct - 1):+.3f} %)"
            for figure, (ours, direct) in pairs.items()))
        for figure in noise_misses(pairs):
            print(f"miss: {figure} {100 * (pairs[figure][0] / pairs[figure][1] - 1):+.2f} % at {point.label}")
            status = 1

    points = draw(corners, arguments.seed, arguments.points)
    rows = compare(corners, points, folder / "corners")
    print(f"\n{len(points)} random points (seed {arguments.seed}), {arguments.points} per table:")
    print("\n".join(_table_rows(rows)))
    print("\nworst per corner and temperature:")
    print("| corner | " + " | ".join(FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for (process, temp), entry in sorted(summary(rows).items()):
        print(f"| {process} {temp:g} C | " + " | ".join(f"{100 * entry[name][0]:+.2f} %" for name in FIGURES) + " |")
    print("\nworst per figure:")
    for name in FIGURES:
        error, point, _ = worst(rows, (name,))
        signed = next(figures[name][2] for found, _, figures in rows if found == point)
        print(f"{name}: {100 * signed:+.2f} % at {point.label}")
    missed = misses(rows)
    for point, name, error in missed:
        print(f"miss: {name} {100 * error:+.2f} % at {point.label}")
    status |= bool(missed)
    return int(status)


if __name__ == "__main__":
    raise SystemExit(main())
