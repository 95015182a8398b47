import math
import re
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice
from .table import FINGER_ARRAYS, JUNCTION_COUNTS, QUANTITIES, UNDEFINED_AT_ZERO_VDS, Table, TableError, stencil

LENGTHS_UM = (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0, 2.8, 4.0)
FINGERS_UM = (0.7, 2.0, 4.0)  # one finger width in each width bin that the sizer draws
VSB_V = (0.0, 0.2, 0.4, 0.6)
TEMPS_C = (-40.0, 27.0, 85.0)
STEP_V = 0.025
COUNTS = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)  # finger counts of the threshold table
FINE_STEP_V = 0.005  # gate step of the finger-count sweep
GATE_MARGIN_V = 0.1  # the finger-count sweep runs this far past the table's VGS at each end, to cover the shift
ARGUMENTS_PER_LINE = 100  # ngspice refuses a save line with many more
# ngspice's time per device grows with the deck, so each table is swept in decks of a few lengths, which also
# spreads 18 tables evenly over the pool
LENGTHS_PER_DECK = 4

# device parameters read per point; cdd is the model's intrinsic drain capacitance, without the junction
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "capbd", "capbs", "vth", "vdsat")


@dataclass(frozen=True)
class Grid:
    vdd: float = 1.2
    lengths: tuple = LENGTHS_UM
    fingers: tuple = FINGERS_UM
    vsb: tuple = VSB_V
    step: float = STEP_V
    counts: tuple = COUNTS

    @property
    def voltages(self):
        return np.round(np.arange(round(self.vdd / self.step) + 1) * self.step, 9)

    @property
    def junction(self):
        """Junction voltages from 0 to the deepest reverse bias on the grid, VDS + VSB."""
        return np.round(np.arange(round((self.vdd + max(self.vsb)) / self.step) + 1) * self.step, 9)

    @property
    def gates(self):
        """Gate voltages of the finger-count sweep."""
        count = round((self.vdd + 2 * GATE_MARGIN_V) / FINE_STEP_V)
        return np.round(-GATE_MARGIN_V + np.arange(count + 1) * FINE_STEP_V, 9)

    @property
    def parts(self):
        """Length indices of each deck of the sweep."""
        return [tuple(range(start, min(start + LENGTHS_PER_DECK, len(self.lengths))))
                for start in range(0, len(self.lengths), LENGTHS_PER_DECK)]

    def check(self):
        for name in ("vdd", "step"):
            if not math.isfinite(getattr(self, name)):
                raise TableError(f"{name} {getattr(self, name):g} V is not a finite number")
        if self.step <= 0:
            raise TableError(f"step {self.step:g} V must be positive")
        for name in ("lengths", "fingers", "vsb"):
            for value in getattr(self, name):
                if not math.isfinite(value):
                    raise TableError(f"the {name} of the grid hold {value:g}, which is not a finite number")
        low, high = kit.VDD_RANGE
        if not low <= self.vdd <= high:
            raise TableError(f"vdd {self.vdd:g} V is outside {low:g} to {high:g} V")
        if abs(round(self.vdd / self.step) * self.step - self.vdd) > 1e-9:
            raise TableError(f"vdd {self.vdd:g} V is not a whole number of {self.step * 1e3:g} mV steps")
        if min(self.lengths) < kit.L_MIN_UM - 1e-12:
            raise TableError(f"L {min(self.lengths):g} um is below {kit.L_MIN_UM:g} um")
        for name, axis, shortest in (("lengths", self.lengths, 1), ("fingers", self.fingers, 1), ("vsb", self.vsb, 2)):
            if len(axis) < shortest:
                raise TableError(f"the grid needs at least {shortest} {name}, so that a lookup can interpolate "
                                 "between them")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise TableError(f"the {name} of the grid must rise strictly: {axis}")
        if max(self.vsb) > self.vdd:
            raise TableError(f"VSB {max(self.vsb):g} V is above vdd")
        if any(abs(round(vsb / self.step) * self.step - vsb) > 1e-9 for vsb in self.vsb):
            raise TableError(f"the VSB values {self.vsb} are not whole numbers of {self.step * 1e3:g} mV steps, "
                             "so the junction voltages would miss VDS + VSB")
        if self.counts[0] != 1 or any(b <= a for a, b in zip(self.counts, self.counts[1:])):
            raise TableError(f"the finger counts must rise strictly from 1: {self.counts}")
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
    for temp in temps:
        if not math.isfinite(temp):
            raise TableError(f"temperature {temp:g} C is not a finite number")
    return [Job(device, corner, float(temp)) for device in devices for corner in corners for temp in temps]


def _instances(grid, lengths):
    for il in lengths:
        for iw, finger in enumerate(grid.fingers):
            for ib in range(len(grid.vsb)):
                yield (il, iw, ib), grid.lengths[il], finger


def _probe(device, name):
    return f"m.{name}.m{kit.device(device)}"


def _lines(command, items):
    return [f"{command} {' '.join(items[start:start + ARGUMENTS_PER_LINE])}"
            for start in range(0, len(items), ARGUMENTS_PER_LINE)]


def deck(job, grid, lengths=None):
    """One ngspice deck for a device, corner and temperature: every finger width and VSB at the given length
    indices side by side on one gate and one drain, a nested DC sweep of VGS and VDS, and a noise run at every
    point of it."""
    lengths = tuple(range(len(grid.lengths))) if lengths is None else tuple(lengths)
    sign = 1 if job.device.startswith("n") else -1
    model = kit.device(job.device)
    volts = " ".join(f"{sign * v:.6g}" for v in grid.voltages)
    lines = [kit.header(kit.Corner(job.process, job.temp, grid.vdd)).rstrip(),
             "* BIAS",
             "vdrain d 0 0", "vsense d ds 0 ac 1", "hsense sense 0 vsense 1", "vgate g 0 0"]
    lines += [f"vbulk{j} b{j} 0 {-sign * vsb:.6g}" for j, vsb in enumerate(grid.vsb)]

    lines.append("* DEVICES")
    saved = []
    for index, ((il, iw, ib), length, finger) in enumerate(_instances(grid, lengths)):
        lines.append(kit.fet(f"x{index}", "ds", "g", "0", f"b{ib}", model, length, finger))
        saved += [f"@{_probe(job.device, f'x{index}')}[{name}]" for name in PARAMETERS]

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


def _finger_devices(grid):
    for il, length in enumerate(grid.lengths):
        for iw, finger in enumerate(grid.fingers):
            yield il, iw, length, finger


def fingers_deck(job, grid):
    """Devices of every length and finger width at each finger count of the grid, their gate swept in fine steps
    at half the supply on the drain and no body bias, and the junction capacitances of one and of three fingers
    against a reverse bias on both junctions at once (gate, drain and source on ground, the bulk swept)."""
    sign = 1 if job.device.startswith("n") else -1
    model = kit.device(job.device)
    lines = [kit.header(kit.Corner(job.process, job.temp, grid.vdd)).rstrip(),
             "* THRESHOLD AND CURRENT", f"vtdrain td 0 {sign * grid.vdd / 2:.6g}", "vtgate tg 0 0"]
    saved = []
    for il, iw, length, finger in _finger_devices(grid):
        for count in grid.counts:
            name = f"xt{il}_{iw}_{count}"
            lines.append(kit.fet(name, "td", "tg", "0", "0", model, length, finger * count, count))
            saved += [f"@{_probe(job.device, name)}[{part}]" for part in ("vth", "id")]

    lines += ["* JUNCTIONS", "vjunction jb 0 0"]
    for il, iw, length, finger in _finger_devices(grid):
        for count in JUNCTION_COUNTS:
            name = f"xj{il}_{iw}_{count}"
            lines.append(kit.fet(name, "0", "0", "0", "jb", model, length, finger * count, count))
            saved += [f"@{_probe(job.device, name)}[{part}]" for part in ("capbd", "capbs")]
    gates = grid.gates
    lines += [".control", *_lines("save", saved),
              f"dc vtgate {sign * gates[0]:.6g} {sign * gates[-1]:.6g} {sign * FINE_STEP_V:.6g}", "write threshold.raw",
              f"dc vjunction 0 {-sign * grid.junction[-1]:.6g} {-sign * grid.step:.6g}", "write junction.raw",
              "echo fingers_done = 1", ".endc"]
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


def assemble(job, grid, folder, lengths):
    """Arrays of every quantity on (L, finger, VGS, VDS, VSB) at the given length indices, from one finished
    deck's raw and noise files."""
    count = len(grid.voltages)
    rows = count * count
    dc = read_raw(Path(folder) / "dc.raw")
    for name in dc.values():
        if len(name) != rows:
            raise TableError(f"{folder}/dc.raw has {len(name)} points, not {rows}")
    noise = _read_noise(folder, rows)

    shape = (len(lengths), len(grid.fingers), count, count, len(grid.vsb))
    raw = {name: np.full(shape, np.nan) for name in PARAMETERS + ("sth", "sfl")}
    for index, ((il, iw, ib), _, _) in enumerate(_instances(grid, lengths)):
        probe = _probe(job.device, f"x{index}")
        il = lengths.index(il)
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
        "cgg": raw["cgg"], "cgs": -raw["cgs"], "cgd": -raw["cgd"], "cdd_intrinsic": raw["cdd"],
        "cjd": raw["capbd"], "cjs": raw["capbs"],
        "vth": np.abs(raw["vth"]), "vdsat": np.abs(raw["vdsat"]), "sth": raw["sth"], "sfl": raw["sfl"],
    }
    assert set(quantities) == set(QUANTITIES)
    for name, values in quantities.items():
        if not np.all(np.isfinite(values[:, :, :, 1:] if name in UNDEFINED_AT_ZERO_VDS else values)):
            raise TableError(f"{folder}: {name} has points that are not numbers")
    return quantities


def _log_cubic(points, nodes, values):
    """The logarithm of positive values interpolated through the four nearest nodes, at each of the points."""
    logs = np.log(values)
    result = []
    for point in points:
        index = int(np.clip(np.searchsorted(nodes, point, side="right") - 1, 0, len(nodes) - 2))
        chosen, weights = stencil(nodes, point, index)
        result.append(np.exp(np.dot(weights, logs[chosen])))
    return np.array(result)


def assemble_fingers(job, grid, folder):
    """From a finished fingers_deck run: the threshold against the finger count, the current of a finger of a
    device of several against that of one finger at the gate voltage less the threshold shift (on the table's
    VGS grid), and the junction capacitances per finger of one and of three fingers."""
    folder = Path(folder)
    threshold = read_raw(folder / "threshold.raw")
    junction = read_raw(folder / "junction.raw")
    gates, points = grid.gates, len(grid.junction)
    shape = (len(grid.lengths), len(grid.fingers))
    arrays = {"counts": np.array(grid.counts, float), "junction": grid.junction,
              "threshold": np.full(shape + (len(grid.counts),), np.nan),
              "current": np.full(shape + (len(grid.counts), len(grid.voltages)), np.nan),
              "junction_drain": np.full(shape + (len(JUNCTION_COUNTS), points), np.nan),
              "junction_source": np.full(shape + (len(JUNCTION_COUNTS), points), np.nan)}
    for il, iw, _, _ in _finger_devices(grid):
        currents = []
        for k, count in enumerate(grid.counts):
            probe = _probe(job.device, f"xt{il}_{iw}_{count}")
            for part in ("vth", "id"):
                if len(threshold.get(f"@{probe}[{part}]", ())) != len(gates):
                    raise TableError(f"{folder}/threshold.raw has no {len(gates)} points of @{probe}[{part}]")
            # the threshold does not move with the gate; the middle of the sweep stands for it
            arrays["threshold"][il, iw, k] = abs(threshold[f"@{probe}[vth]"][len(gates) // 2])
            currents.append(np.abs(threshold[f"@{probe}[id]"]) / count)
        for k in range(len(grid.counts)):
            shift = arrays["threshold"][il, iw, k] - arrays["threshold"][il, iw, 0]
            with np.errstate(divide="ignore", invalid="ignore"):
                arrays["current"][il, iw, k] = (_log_cubic(grid.voltages + shift, gates, currents[k])
                                                / _log_cubic(grid.voltages, gates, currents[0]))
        for k, count in enumerate(JUNCTION_COUNTS):
            for name, part in (("junction_drain", "capbd"), ("junction_source", "capbs")):
                key = f"@{_probe(job.device, f'xj{il}_{iw}_{count}')}[{part}]"
                if key not in junction or len(junction[key]) != points:
                    raise TableError(f"{folder}/junction.raw has no {points} points of {key}")
                arrays[name][il, iw, k] = junction[key] / count
    assert set(arrays) == set(FINGER_ARRAYS)
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{folder}: {name} has values that are not numbers")
    return arrays


def _clear(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("noise*.txt")) + list(folder.glob("*.raw")):
        stale.unlink()


def run_part(job, grid, folder, lengths):
    """Sweep one deck of a table; return its quantities at its lengths."""
    folder = Path(folder) / job.name / f"l{lengths[0]}"
    _clear(folder)
    found = spice.run(deck(job, grid, lengths), folder, "lut")
    if found.get("lut_done") != 1:
        raise spice.SpiceError(f"the noise loop did not finish; see {folder / 'lut.log'}")
    quantities = assemble(job, grid, folder, lengths)
    # the raw and noise files run to tens of megabytes, so only the deck and the log stay
    for bulky in ("dc.raw", "noise.txt", "noisenames.txt"):
        (folder / bulky).unlink()
    return quantities


def run_fingers(job, grid, folder):
    folder = Path(folder) / job.name / "fingers"
    _clear(folder)
    found = spice.run(fingers_deck(job, grid), folder, "fingers")
    if found.get("fingers_done") != 1:
        raise spice.SpiceError(f"the finger runs did not finish; see {folder / 'fingers.log'}")
    return assemble_fingers(job, grid, folder)


def write(job, grid, out, parts, fingers, command=""):
    """Join the decks of a table and write it; return its path."""
    if [index for lengths, _ in parts for index in lengths] != list(range(len(grid.lengths))):
        raise TableError(f"{job.name}: the decks do not cover the lengths of the grid once each")
    quantities = {name: np.concatenate([part[name] for _, part in parts]) for name in QUANTITIES}
    table = Table(device=job.device, process=job.process, temp=job.temp, vdd=grid.vdd,
                  l=np.array(grid.lengths, float), finger=np.array(grid.fingers, float),
                  vgs=grid.voltages, vds=grid.voltages, vsb=np.array(grid.vsb, float),
                  data=quantities, fingers=fingers, command=command)
    table.check()
    return table.write(Path(out) / f"{job.name}.npz")


def build(job, grid, out, folder, command=""):
    """Run every deck of one device, corner and temperature in turn and write its table."""
    parts = [(lengths, run_part(job, grid, folder, lengths)) for lengths in grid.parts]
    return write(job, grid, out, parts, run_fingers(job, grid, folder), command)


def build_all(todo, grid, out="build/lut", folder="build/runs/lut", command="", workers=None, report=print):
    """Build tables on a pool of BOMA_JOBS workers, the decks of every table as separate runs, with a progress
    line per finished table; failures are raised once the pool has drained."""
    grid.check()
    start = time.monotonic()
    done, failures, results = {}, {}, {job: {} for job in todo}
    runs = {job: [("part", lengths) for lengths in grid.parts] + [("fingers", None)] for job in todo}
    with ThreadPoolExecutor(workers or spice.jobs()) as pool:
        futures = {}
        for job in todo:
            for kind, lengths in runs[job]:
                task = (run_fingers, job, grid, folder) if kind == "fingers" else (run_part, job, grid, folder, lengths)
                futures[pool.submit(*task)] = (job, kind, lengths)
        for future in as_completed(futures):
            job, kind, lengths = futures[future]
            if job in failures:
                continue
            try:
                results[job][kind, lengths] = future.result()
                if len(results[job]) < len(runs[job]):
                    continue
                parts = [(lengths, results[job]["part", lengths]) for lengths in grid.parts]
                done[job] = write(job, grid, out, parts, results[job]["fingers", None], command)
                results[job] = None
            except (spice.SpiceError, TableError, OSError) as error:
                failures[job] = f"{job.name}: {error}"
                report(f"lut: {job.name} failed ({len(done) + len(failures)} of {len(todo)}): {error}")
                continue
            report(f"lut: {job.name} done at {time.monotonic() - start:.1f} s "
                   f"({len(done) + len(failures)} of {len(todo)}) -> {done[job]}")
    if failures:
        raise TableError("; ".join(failures[job] for job in todo if job in failures))
    return [done[job] for job in todo]
