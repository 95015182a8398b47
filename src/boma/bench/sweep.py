"""Every bench of opamp_shared on one netlist at the nine signed-off points, worst figure per row.

python -m boma.bench.sweep [--netlist cells/opamp_shared.spice] prints a Markdown table of the
binding rows of the locked specification with the worst value, where it was found and how many
points miss the limit. It runs the schematic before layout; signoff runs the extracted netlist.
"""
import argparse
import sys
import tomllib
from pathlib import Path

from .. import kit
from ..spice import SpiceError
from .run import FIGURES, run_benches

LIMITS = "signoff/opamp_shared.limits.toml"
TEMPS = (-40, 27, 85)


class SweepError(Exception):
    pass


def binding_rows(limits_path=LIMITS):
    """Rows of the specification that run over corners and temperatures (mismatch and stretch rows aside)."""
    try:
        rows = tomllib.loads(Path(limits_path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read the specification's rows from {limits_path}: {error}") from error
    found = []
    for row in rows:
        if row.get("stretch") or row.get("samples"):
            continue
        if ("min" in row) == ("max" in row):
            raise SweepError(f"row {row.get('name')} needs exactly one of min and max")
        bench, _, figure = row["figure"].partition(".")
        if figure not in FIGURES.get(bench, ()):
            raise SweepError(f"row {row['name']}: no bench prints {row['figure']}")
        found.append({"name": row["name"], "bench": bench, "figure": figure, "unit": row.get("unit", ""),
                      "sense": "min" if "min" in row else "max", "limit": row.get("min", row.get("max"))})
    return found


def worst(values, sense):
    """The worst (point, value) of a {point: value} map: the least for a min row, the greatest for a max row."""
    if sense not in ("min", "max"):
        raise SweepError(f"unknown sense {sense!r}")
    if not values:
        raise SweepError("no value to judge")
    pick = min if sense == "min" else max
    return pick(values.items(), key=lambda item: item[1])


def misses(values, sense, limit):
    return sum(1 for value in values.values() if (value < limit if sense == "min" else value > limit))


def sweep(netlist, folder, limits_path=LIMITS, workers=None):
    rows = binding_rows(limits_path)
    points = [kit.signoff_corner(process, temp) for process in kit.PROCESSES for temp in TEMPS]
    benches = sorted({row["bench"] for row in rows})
    tasks = [dict(deck=f"benches/opamp_shared/{bench}.sp", cell_netlist=netlist, corner=point,
                  folder=Path(folder) / f"{bench}_{point.name}") for bench in benches for point in points]
    results = run_benches(tasks, workers)
    figures = {}
    for task, result in zip(tasks, results):
        if isinstance(result, Exception):
            raise SweepError(f"{Path(task['deck']).stem} at {task['corner'].name}: {result}")
        figures[(Path(task["deck"]).stem, f"{task['corner'].process} {task['corner'].temp:g} C")] = result
    table = []
    for row in rows:
        values = {point: found[row["figure"]] for (bench, point), found in figures.items() if bench == row["bench"]}
        where, value = worst(values, row["sense"])
        table.append({**row, "worst": value, "at": where, "misses": misses(values, row["sense"], row["limit"]),
                      "points": len(values)})
    return table


def markdown(table):
    lines = ["| row | limit | worst | at | points out |", "|---|---|---|---|---|"]
    for row in table:
        bound = "at least" if row["sense"] == "min" else "at most"
        lines.append(f"| {row['name']} | {bound} {row['limit']:g} {row['unit']} | {row['worst']:.4g} {row['unit']} | "
                     f"{row['at']} | {row['misses']} of {row['points']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.bench.sweep")
    parser.add_argument("--netlist", default="cells/opamp_shared.spice")
    parser.add_argument("--folder", default="build/runs/sweep")
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args(argv)
    try:
        table = sweep(arguments.netlist, arguments.folder, arguments.limits)
    except (SweepError, SpiceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
