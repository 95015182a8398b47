import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kit

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|could not find a valid modelname|^Too (few|many) parameters for subcircuit", re.M)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$", re.I | re.M)
VALUE = re.compile(r"^\s*(?:[a-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|-?inf)(?![\w.])(?!\s*bytes)", re.M | re.I)
RUN_STEPS = 200000  # ngspice's own limit on time steps is the count below, never a wall clock


class SpiceError(RuntimeError):
    pass


def jobs():
    return max(1, int(os.environ.get("BOMA_JOBS") or os.cpu_count() or 1))


def run(body, folder, name="run", init=kit.SPICEINIT):
    """Run a deck body (no title line) in batch mode in its own folder; return {figure: value} of its 'name = number' lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    body = body.rstrip()
    path.write_text(f"* boma-sizer run {name}\n{body}\n" + ("" if body.lower().endswith(".end") else ".end\n"))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpiceError(f"ngspice is not on PATH ({error})") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode}; see {log}")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise SpiceError(f"ngspice: {errors[0][:160]}; see {log}")
    failed = [next(filter(None, match.groups())) for match in FAILED.finditer(text)]
    if failed:
        raise SpiceError(f"measure {failed[0]} failed; see {log}")
    return values(text)


def values(text):
    found = {}
    for match in VALUE.finditer(text):
        value = float(match[2])
        if not math.isfinite(value):
            raise SpiceError(f"{match[1]} is not a number")
        found[match[1].lower()] = value
    return found


def run_many(tasks, workers=None):
    """Run (deck, folder, name) tuples on a pool of BOMA_JOBS workers, one ngspice thread each."""
    with ThreadPoolExecutor(workers or jobs()) as pool:
        return list(pool.map(lambda task: run(*task), tasks))
