import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, spice
from ..spice import SpiceError

CELL = "opamp_shared"
PORTS = "inp inn outp outn vcm ibias vdd vss"

# figures of the locked specification, by deck
FIGURES = {
    "dcgain": ("gain_db",),
    "settle": ("t_settle_ns_i2", "t_settle_ns_i3", "t_settle_ns_i4"),
    "phases": ("pm_deg_i2", "pm_deg_i3", "pm_deg_i4"),
    "swing": ("vpp_diff",),
    "cm": ("cm_err_mv_i2", "cm_err_mv_i3", "cm_err_mv_i4"),
    "idd": ("idd_ua",),
}

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.I)
REFUSED = re.compile(r"^\s*\.(lib|temp)\b", re.I)
SUBCKT = re.compile(rf"^\s*\.subckt\s+{CELL}\s+(.*?)\s*$", re.I | re.M)


def default_folder(deck, corner, seed=None):
    sample = "" if seed is None else f"_s{seed}"
    return Path("build/runs/bench") / f"{Path(deck).stem}_{corner.name}{sample}"


def compose(deck, cell_netlist, corner, seed=None):
    """The deck's body as signoff runs it: kit header, the given cell, then the deck with its own includes inlined."""
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"no bench deck {deck}")
    cell = cell_text(cell_netlist)
    title, _, body = deck.read_text().partition("\n")
    # spice.run writes its own title line, so the deck's becomes a comment
    lines = [f"* {title.strip()}", kit.header(corner, seed).rstrip(), f"* CELL {Path(cell_netlist).name}", cell.rstrip()]
    lines += expand(body, deck.parent, deck, depth=0)
    return "\n".join(lines) + "\n"


def cell_text(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no cell netlist {path}")
    text = path.read_text(errors="replace")
    match = SUBCKT.search(text)
    if not match:
        raise SpiceError(f"{path} does not define subcircuit {CELL}")
    if match[1].split() != PORTS.split():
        raise SpiceError(f"{path}: {CELL} has ports '{match[1]}', not '{PORTS}'")
    if not re.search(r"^\s*\.ends\b", text[match.end():], re.I | re.M):
        raise SpiceError(f"{path}: subcircuit {CELL} has no .ends")
    lines = []
    for line in text.split("\n"):
        if REFUSED.match(line):
            raise SpiceError(f"{path}: the kit header loads models and sets the temperature, not the cell ({line.strip()})")
        include = INCLUDE.match(line)
        # the cell's own includes keep working from the run folder
        lines.append(f".include {(path.parent / include[1]).resolve()}" if include else line)
    return "\n".join(lines)


def expand(text, folder, source, depth):
    if depth > 4:
        raise SpiceError(f"{source}: includes nested too deep")
    lines = []
    for line in text.split("\n"):
        if REFUSED.match(line):
            raise SpiceError(f"{source}: a bench loads no models and sets no temperature ({line.strip()})")
        include = INCLUDE.match(line)
        if not include:
            lines.append(line)
            continue
        path = (folder / include[1]).resolve()
        if path.parent.name == "cells" or path.stem == CELL:
            continue
        if not path.is_file():
            raise SpiceError(f"{source}: include {include[1]} not found")
        lines.append(f"* INCLUDE {include[1]}")
        lines += expand(path.read_text(), path.parent, path, depth + 1)
    return lines


def run_bench(deck, cell_netlist, corner, seed=None, folder=None, figures=None):
    """Run one bench deck on a cell netlist at a corner; return every printed figure, or raise SpiceError."""
    deck = Path(deck)
    text = compose(deck, cell_netlist, corner, seed)
    folder = Path(folder) if folder else default_folder(deck, corner, seed)
    found = spice.run(text, folder, deck.stem)
    wanted = FIGURES.get(deck.stem, ()) if figures is None else figures
    missing = [name for name in wanted if name not in found]
    if missing or not found:
        raise SpiceError(f"{deck.stem} printed no {' '.join(missing) or 'figure'}; see {folder / (deck.stem + '.log')}")
    return found


def run_benches(tasks, workers=None):
    """Run run_bench keyword sets on a pool; each result is the figures or the exception that the run raised."""
    def one(task):
        try:
            return run_bench(**task)
        except (SpiceError, kit.KitError) as error:
            return error

    with ThreadPoolExecutor(workers or spice.jobs()) as pool:
        return list(pool.map(one, tasks))
