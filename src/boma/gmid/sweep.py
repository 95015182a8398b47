import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice
from .table import QUANTITIES, UNDEFINED_AT_ZERO_VDS, Table, TableError

LENGTHS_UM = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
FINGERS_UM = (0.7, 2.0, 4.0)  # one finger width in each width bin that the sizer draws
VSB_V = (0.0, 0.2, 0.4, 0.6)
TEMPS_C = (-40.0, 27.0, 85.0)
STEP_V = 0.025
ARGUMENTS_PER_LINE = 100  # ngspice refuses a save line with many more

# device parameters read per point; cdd gets the drain junction (capbd) added, as the starter kit's CDD has it
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "capbd", "vth", "vdsat")


@dataclass(frozen=True)
class Grid:
    vdd: float = 1.2
    lengths: tuple = LENGTHS_UM
    fingers: tuple = FINGERS_UM
    vsb: tuple = VSB_V
    step: float = STEP_V

    @property
    def voltages(self):
        return np.round(np.arange(round(self.vdd / self.step) + 1) * self.step, 9)

    def check(self):
        low, high = kit.VDD_RANGE
        if not low <= self.vdd <= high:
            raise TableError(f"vdd {self.vdd:g} V is outside {low:g} to {high:g} V")
        if abs(round(self.vdd / self.step) * self.step - self.vdd) > 1e-9:
            raise TableError(f"vdd {self.vdd:g} V is not a whole number of {self.step * 1e3:g} mV steps")
        if min(self.lengths) < kit.L_MIN_UM - 1e-12:
            raise TableError(f"L {min(self.lengths):g} um is below {kit.L_MIN_UM:g} um")
        for name, axis, shortest in (("lengths", self.lengths, 2), ("fingers", self.fingers, 1), ("vsb", self.vsb, 2)):
            if len(axis) < shortest:
                raise TableError(f"the grid needs at least {shortest} {name}, so that a lookup can interpolate "
                                 "between them")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise TableError(f"the {name} of the grid must rise strictly: {axis}")
        if max(self.vsb) > self.vdd:
            raise TableError(f"VSB {max(self.vsb):g} V is above vdd")
        return self


@dataclass(frozen=True)
class Job:
    device: str
    process: str
    temp: float

    @property
    def name(self):
        return f"{self.device}_{self.process}_{self.temp:g}C"


def jobs(devices, corners, temps):
    for device in devices:
        kit.device(device)
    for corner in corners:
        kit.check_process(corner)
    return [Job(device, corner, float(temp)) for device in devices for corner in corners for temp in temps]


def _instances(grid):
    for il, length in enumerate(grid.lengths):
        for iw, finger in enumerate(grid.fingers):
            for ib in range(len(grid.vsb)):
                yield (il, iw, ib), length, finger


def _probe(device, index):
    return f"m.x{index}.m{kit.device(device)}"


def _lines(command, items):
    return [f"{command} {' '.join(items[start:start + ARGUMENTS_PER_LINE])}"
            for start in range(0, len(items), ARGUMENTS_PER_LINE)]


def deck(job, grid):
    """One ngspice deck for a device, corner and temperature: every L, finger width and VSB side by side on one
    gate and one drain, a nested DC sweep of VGS and VDS, and a noise run at every point of it."""
    sign = 1 if job.device.startswith("n") else -1
    model = kit.device(job.device)
    volts = " ".join(f"{sign * v:.6g}" for v in grid.voltages)
    lines = [kit.header(kit.Corner(job.process, job.temp, grid.vdd)).rstrip(),
             "* BIAS",
             "vdrain d 0 0", "vsense d ds 0 ac 1", "hsense sense 0 vsense 1", "vgate g 0 0"]
    lines += [f"vbulk{j} b{j} 0 {-sign * vsb:.6g}" for j, vsb in enumerate(grid.vsb)]

    lines.append("* DEVICES")
    saved = []
    for index, ((il, iw, ib), length, finger) in enumerate(_instances(grid)):
        lines.append(kit.fet(f"x{index}", "ds", "g", "0", f"b{ib}", model, length, finger))
        saved += [f"@{_probe(job.device, index)}[{name}]" for name in PARAMETERS]

    # wrdata with named vectors looks each one up at a cost of about a millisecond, so every vector of the
    # noise plot is written and the columns are named once, from a first run at the sweep's first point
    stop, step = f"{sign * grid.vdd:.6g}", f"{sign * grid.step:.6g}"
    lines += [".control", *_lines("save", saved),
              f"dc vgate 0 {stop} {step} vdrain 0 {stop} {step}",
              "write dc.raw", "delete all",
              "set wr_singlescale", "set wr_vecnames",
              "noise v(sense) vsense lin 1 1 1 1", "wrdata noisenames.txt all", "destroy all",
              "unset wr_vecnames", "set appendwrite",
              f"foreach vd {volts}", "alter vdrain $vd", f"foreach vg {volts}", "alter vgate $vg",
              "noise v(sense) vsense lin 1 1 1 1", "wrdata noise.txt all", "destroy all", "end", "end",
              "echo lut_done = 1", ".endc"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """The variables of a real binary ngspice raw file as {name: values}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary raw file")
    names, points, count = [], None, None
    for line in data[:marker].decode(errors="replace").split("\n"):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("\t") and count is not None:
            # ngspice wraps some saved device parameters in i() or v()
            names.append(re.sub(r"^[iv]\((@.*)\)$", r"\1", line.split("\t")[2].lower()))
    if count is None or points is None or len(names) != count:
        raise TableError(f"{path} has a garbled header")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * points * count:
        raise TableError(f"{path} holds {len(body)} bytes of data, not {8 * points * count}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def _read_noise(folder, rows):
    """Columns of the noise loop's text file as {vector: values}, named from the first run's header line."""
    folder = Path(folder)
    try:
        names = (folder / "noisenames.txt").read_text().split("\n")[0].split()
        body = (folder / "noise.txt").read_text()
    except OSError as error:
        raise TableError(f"cannot read the noise files in {folder}: {error}") from None
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise TableError(f"{folder}/noise.txt: {error}") from None
    if not names or values.size != rows * len(names):
        raise TableError(f"{folder}/noise.txt holds {values.size} numbers, not {rows} rows of {len(names)}")
    values = values.reshape(rows, len(names))
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def assemble(job, grid, folder):
    """Arrays of every quantity on (L, finger, VGS, VDS, VSB) from a finished run's raw and noise files."""
    count = len(grid.voltages)
    rows = count * count
    dc = read_raw(Path(folder) / "dc.raw")
    for name in dc.values():
        if len(name) != rows:
            raise TableError(f"{folder}/dc.raw has {len(name)} points, not {rows}")
    instances = list(_instances(grid))
    noise = _read_noise(folder, rows)

    shape = (len(grid.lengths), len(grid.fingers), count, count, len(grid.vsb))
    raw = {name: np.full(shape, np.nan) for name in PARAMETERS + ("sth", "sfl")}
    for index, ((il, iw, ib), _, _) in enumerate(instances):
        probe = _probe(job.device, index)
        for name in PARAMETERS:
            key = f"@{probe}[{name}]"
            if key not in dc:
                raise TableError(f"{folder}/dc.raw has no {key}")
            # rows run over VGS fastest, then over VDS
            raw[name][il, iw, :, :, ib] = dc[key].reshape(count, count).T
        for name, part in (("sth", "id"), ("sfl", "1overf")):
            key = f"onoise.{probe}.{part}"
            if key not in noise:
                raise TableError(f"{folder}/noise.txt has no {key}")
            # ngspice gives each contribution as a density in V/sqrt(Hz) at the 1 ohm sense output
            raw[name][il, iw, :, :, ib] = noise[key].reshape(count, count).T ** 2

    quantities = {
        "id": np.abs(raw["id"]), "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
        "cgg": raw["cgg"], "cgs": -raw["cgs"], "cgd": -raw["cgd"], "cdd": raw["cdd"] + raw["capbd"],
        "vth": np.abs(raw["vth"]), "vdsat": np.abs(raw["vdsat"]), "sth": raw["sth"], "sfl": raw["sfl"],
    }
    assert set(quantities) == set(QUANTITIES)
    for name, values in quantities.items():
        if not np.all(np.isfinite(values[:, :, :, 1:] if name in UNDEFINED_AT_ZERO_VDS else values)):
            raise TableError(f"{folder}: {name} has points that are not numbers")
    return quantities


def build(job, grid, out, folder, command=""):
    """Run one device, corner and temperature and write its table; return the table's path."""
    folder = Path(folder) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("noise*.txt")) + list(folder.glob("*.raw")):
        stale.unlink()
    text = deck(job, grid)
    found = spice.run(text, folder, "lut")
    if found.get("lut_done") != 1:
        raise spice.SpiceError(f"the noise loop did not finish; see {folder / 'lut.log'}")
    quantities = assemble(job, grid, folder)
    # the raw and noise files run to tens of megabytes, so only the deck and the log stay
    for bulky in ("dc.raw", "noise.txt", "noisenames.txt"):
        (folder / bulky).unlink()
    table = Table(device=job.device, process=job.process, temp=job.temp, vdd=grid.vdd,
                  l=np.array(grid.lengths, float), finger=np.array(grid.fingers, float),
                  vgs=grid.voltages, vds=grid.voltages, vsb=np.array(grid.vsb, float),
                  data=quantities, command=command)
    return table.write(Path(out) / f"{job.name}.npz")


def build_all(todo, grid, out="build/lut", folder="build/runs/lut", command="", workers=None, report=print):
    """Build tables on a pool of BOMA_JOBS workers with a progress line per finished run; failures are raised
    once the pool has drained."""
    grid.check()
    start = time.monotonic()
    done, failures = {}, []
    with ThreadPoolExecutor(workers or spice.jobs()) as pool:
        futures = {pool.submit(build, job, grid, out, folder, command): job for job in todo}
        for future in as_completed(futures):
            job = futures[future]
            try:
                done[job] = future.result()
            except (spice.SpiceError, TableError, OSError) as error:
                failures.append(f"{job.name}: {error}")
                report(f"lut: {job.name} failed ({len(done) + len(failures)} of {len(todo)}): {error}")
                continue
            report(f"lut: {job.name} done at {time.monotonic() - start:.1f} s "
                   f"({len(done) + len(failures)} of {len(todo)}) -> {done[job]}")
    if failures:
        raise TableError("; ".join(failures))
    return [done[job] for job in todo]
