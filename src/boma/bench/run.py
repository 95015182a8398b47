import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, spice
from ..spice import SpiceError

CELL = "opamp_shared"
PORTS = "inp inn outp outn vcm ibias vdd vss"
CONFIG = Path("signoff/opamp_shared.toml")

# figures of the specification and of the project's own rows, by deck
FIGURES = {
    "dcgain": ("gain_db",),
    "settle": ("t_settle_ns_i2", "t_settle_ns_i3", "t_settle_ns_i4"),
    "phases": ("pm_deg_i2", "pm_deg_i3", "pm_deg_i4"),
    "swing": ("vpp_diff",),
    "cm": ("cm_err_mv_i2", "cm_err_mv_i3", "cm_err_mv_i4", "t_cm_ns_i2", "t_cm_ns_i3", "t_cm_ns_i4"),
    "cmloop": ("pm_cm_deg_i2", "pm_cm_deg_i3", "pm_cm_deg_i4"),
    "idd": ("idd_ua",),
    "startup": ("t_out_us", "t_idd_us"),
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


def run_bench(deck, cell_netlist, corner, seed=None, folder=None, figures=None, config=None):
    """Run one bench deck on a cell netlist at a corner, then its post step if signoff has one; return every figure, or raise SpiceError."""
    deck = Path(deck)
    text = compose(deck, cell_netlist, corner, seed)
    folder = Path(folder) if folder else default_folder(deck, corner, seed)
    command, root = post_command(deck, config)
    found = spice.run(text, folder, deck.stem)
    log = folder / (deck.stem + ".log")
    if command:
        log = folder / "post.log"
        found.update(run_post(command, root, folder, corner, seed, log))
    wanted = FIGURES.get(deck.stem, ()) if figures is None else figures
    missing = [name for name in wanted if name not in found]
    if missing or not found:
        raise SpiceError(f"{deck.stem} printed no {' '.join(missing) or 'figure'}; see {log}")
    return found


def find_config(deck):
    """The signoff configuration of the project that holds the deck, else of the project that holds this package."""
    for folder in [*Path(deck).resolve().parents, *Path(__file__).resolve().parents]:
        if (folder / CONFIG).is_file():
            return folder / CONFIG
    raise SpiceError(f"no {CONFIG} above {deck} or {Path(__file__).parent}")


def post_command(deck, config=None):
    """The post command of the signoff bench entry whose deck this is, and the project root where it runs.

    Paths in the configuration are taken from the folder above its own (signoff/), where signoff runs.
    """
    config = Path(config) if config else find_config(deck)
    try:
        entries = tomllib.loads(config.read_text()).get("bench", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the bench entries of {config}: {error}") from error
    root = config.resolve().parent.parent
    target = Path(deck).resolve()
    commands = {entry.get("post") for entry in entries if isinstance(entry, dict) and "deck" in entry and (root / entry["deck"]).resolve() == target}
    if len(commands) > 1:
        raise SpiceError(f"{config}: the benches of {deck} have different post steps")
    command = commands.pop() if commands else None
    if command is not None and (not isinstance(command, str) or not command.strip()):
        raise SpiceError(f"{config}: the post step of {deck} is not a command")
    return command, root


def run_post(command, root, folder, corner, seed, log):
    """Run a post step as signoff does: bash in the project root, told the run folder and the corner; return its figures."""
    told = {"DIR": Path(folder).resolve(), "CORNER": corner.name, "PROCESS": corner.process, "VDD": f"{corner.vdd:g}",
            "TEMP": f"{corner.temp:g}", "RES": corner.res, "CAP": corner.cap, "SEED": "" if seed is None else seed}
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", **{f"SIGNOFF_{name}": str(value) for name, value in told.items()})
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"bash is not on PATH ({error})") from error
    Path(log).write_text(done.stdout)
    errors = [line.strip() for line in done.stdout.split("\n") if spice.ERROR.search(line)]
    if done.returncode != 0:
        raise SpiceError(f"post step exited {done.returncode}{': ' + errors[0][:160] if errors else ''}; see {log}")
    if errors:
        raise SpiceError(f"post step: {errors[0][:160]}; see {log}")
    try:
        return spice.values(done.stdout)
    except SpiceError as error:
        raise SpiceError(f"post step: {error}; see {log}") from error


def run_benches(tasks, workers=None):
    """Run run_bench keyword sets on a pool; each result is the figures or the exception that the run raised."""
    def one(task):
        try:
            return run_bench(**task)
        except (SpiceError, kit.KitError) as error:
            return error

    with ThreadPoolExecutor(workers or spice.jobs()) as pool:
        return list(pool.map(one, tasks))
