import argparse
import sys
from datetime import date
from pathlib import Path

from boma import kit, spice
from boma.gmid import check, load

# device, corner, temperature, L, finger width, finger counts, VGS, VDS, VSB
CASES = (
    ("pfet_01v8_lvt", "ff", -40.0, 0.5, 4.0, (7, 32), 0.428, 0.971, 0.221),
    ("nfet_01v8_lvt", "ss", 27.0, 0.5, 4.0, (8, 32), 0.578, 0.910, 0.343),
    ("pfet_01v8_lvt", "ss", -40.0, 1.0, 4.0, (7, 32), 0.700, 0.600, 0.100),
    ("pfet_01v8_lvt", "ff", -40.0, 0.4, 0.7, (7, 20), 0.600, 1.100, 0.400),
    ("pfet_01v8_lvt", "tt", 27.0, 0.5, 4.0, (7, 32), 0.600, 0.600, 0.000),
)
FIGURES = ("id_w", "ft", "gm_id", "gm_gds")


def _one_finger(table, name, l, finger, count, vds, vsb, vgs, shift):
    """A figure of one finger without the current factor, at VGS less the threshold shift if asked."""
    offset = table.shift(l, finger, count) if shift else 0.0
    return table.look(name, l, finger, 1, vds, vsb, vgs=vgs - offset)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lookups of several fingers against a direct .op, for doc/lut.md")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--folder", default="build/runs/lut_fingers")
    arguments = parser.parse_args(argv)
    print(f"python doc/figures/lut_fingers.py --tables {arguments.tables}, run of {date.today().isoformat()}\n")

    points, tables = [], {}
    for device, process, temp, l, finger, counts, vgs, vds, vsb in CASES:
        tables[device, process, temp] = load(arguments.tables, device, process, temp)
        points += [check.Point(device, l, finger * count, count, vds, vsb, vgs=vgs, process=process, temp=temp)
                   for count in counts]
    tasks = [(check.deck(point, point.vgs, kit.Corner(point.process, point.temp)), Path(arguments.folder) / f"p{index}",
              "op") for index, point in enumerate(points)]
    found = spice.run_many(tasks)

    print("| point | shift (mV) | figure | one finger | shift only | shift and factor |")
    print("|---|---|---|---|---|---|")
    for point, result in zip(points, found):
        direct = check._figures(point, result)
        table = tables[point.table]
        shift = table.shift(point.l, point.finger, point.nf)
        for name in FIGURES:
            plain = _one_finger(table, name, point.l, point.finger, point.nf, point.vds, point.vsb, point.vgs, False)
            shifted = _one_finger(table, name, point.l, point.finger, point.nf, point.vds, point.vsb, point.vgs, True)
            full = table.look(name, point.l, point.finger, point.nf, point.vds, point.vsb, vgs=point.vgs)
            errors = [100 * (value / direct[name] - 1) for value in (plain, shifted, full)]
            print(f"| {point.label} | {1e3 * shift:+.2f} | {name} | " + " | ".join(f"{e:+.2f} %" for e in errors) + " |")

    print("\n| point | Cdd direct (fF) | one finger times nf (fF) | table (fF) |")
    print("|---|---|---|---|")
    for point, result in zip(points, found):
        direct = check._figures(point, result)["cdd"]
        table = tables[point.table]
        single = point.nf * table.look("cdd", point.l, point.finger, 1, point.vds, point.vsb,
                                       vgs=point.vgs - table.shift(point.l, point.finger, point.nf))
        ours = table.look("cdd", point.l, point.finger, point.nf, point.vds, point.vsb, vgs=point.vgs)
        print(f"| {point.label} | {1e15 * direct:.2f} | {1e15 * single:.2f} ({100 * (single / direct - 1):+.1f} %) | "
              f"{1e15 * ours:.2f} ({100 * (ours / direct - 1):+.2f} %) |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
