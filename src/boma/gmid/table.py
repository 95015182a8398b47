import io
import json
import math
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..files import write_atomic

FORMAT = "boma-gmid-table 2"
AXES = ("l", "finger", "vgs", "vds", "vsb")
# one finger of each length and width on the whole bias grid; cdd_intrinsic is the model's cdd, without the
# drain junction cjd
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd_intrinsic", "cjd", "cjs", "vth", "vdsat", "sth",
              "sfl")
# drawn devices of several fingers: the threshold against the finger count, the current of one of their fingers
# against a single finger at the same gate overdrive (over VGS), and the junction capacitances per finger
# against the junction voltage for the counts in JUNCTION_COUNTS
FINGER_ARRAYS = ("counts", "threshold", "current", "junction", "junction_drain", "junction_source")
JUNCTION_COUNTS = (1, 3)
FIGURES = ("gm_id", "id_w", "gm_gds", "ft", "vdsat", "vth", "vgs", "cdd", "cjd", "cjs")
# figures of the whole device, which grow with the finger count
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd_intrinsic", "sth", "sfl", "cdd", "cjd", "cjs")
# figures that carry the current factor of several fingers
# sfl is left unscaled and misses by several per cent for many narrow fingers at ff and ss. In direct noise runs
# it moved as the factor to a power of 2 to 2.8 that changes with the bias, and no fixed power fits it.
CURRENTS = ("id", "gm", "gds", "gmb", "id_w", "ft", "sth")
UNITS = {"l": "um", "finger": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A", "gm": "S", "gds": "S",
         "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd_intrinsic": "F", "cjd": "F", "cjs": "F", "vth": "V",
         "vdsat": "V", "sth": "A^2/Hz", "sfl": "A^2/Hz at 1 Hz", "gm_id": "1/V", "id_w": "A/um", "gm_gds": "",
         "ft": "Hz", "cdd": "F", "threshold": "V", "junction": "V", "junction_drain": "F", "junction_source": "F"}
EDGE = 1e-9  # a query this close to a grid's end is on it
ON_GRID_UM = 1e-6  # a length or finger width this close to a table's value is that value
# with no drain current the flicker density of BSIM4 can come out as 0/0 (seen at -40 C, VGS = 0); it stays NaN
UNDEFINED_AT_ZERO_VDS = ("sfl", "sth")
# log: the logarithm of a positive figure is interpolated through the four nearest grid points in each of VGS,
# VDS and VSB, which follows the exponential and square-root shapes of the current; linear is the starter kit's
# and pygmid's interpolation, between the two nearest points
SCHEMES = ("log", "linear")


class TableError(ValueError):
    pass


class GridError(TableError):
    pass


def stencil(axis, value, index):
    """The four grid points nearest a value that lies between axis[index] and axis[index + 1] (two on a short
    axis) and their Lagrange weights."""
    if len(axis) < 4:
        start, size = index, 2
    else:
        start, size = int(np.clip(index - 1, 0, len(axis) - 4)), 4
    nodes = list(range(start, start + size))
    weights = np.ones(size)
    for i in range(size):
        for j in range(size):
            if i != j:
                weights[i] *= (value - axis[nodes[j]]) / (axis[nodes[i]] - axis[nodes[j]])
    return nodes, weights


@dataclass
class Table:
    """gm/ID table of one device, corner and temperature on (L, finger width, VGS, VDS, VSB), with the threshold
    and current against the finger count and the junction capacitances per finger. pfet voltages and currents are
    magnitudes."""
    device: str
    process: str
    temp: float
    vdd: float
    l: np.ndarray
    finger: np.ndarray
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    data: dict
    fingers: dict
    command: str = ""
    path: str = ""
    scheme: str = "log"
    _ratios: dict = field(default_factory=dict, repr=False)

    @property
    def name(self):
        return f"{self.device}_{self.process}_{self.temp:g}C"

    @property
    def shape(self):
        return tuple(len(getattr(self, axis)) for axis in AXES)

    # FILE
    def write(self, path):
        meta = {"format": FORMAT, "device": self.device, "process": self.process, "temp": self.temp,
                "vdd": self.vdd, "units": UNITS, "generated_by": self.command or "boma-sizer lut"}
        buffer = io.BytesIO()
        arrays = {axis: np.asarray(getattr(self, axis), float) for axis in AXES}
        arrays.update({name: np.asarray(self.data[name], np.float32) for name in QUANTITIES})
        arrays.update({name: np.asarray(self.fingers[name], float) for name in FINGER_ARRAYS})
        np.savez(buffer, meta=np.array(json.dumps(meta)), **arrays)
        return write_atomic(path, buffer.getvalue())

    @classmethod
    def load(cls, path, scheme="log"):
        path = Path(path)
        try:
            stored = np.load(path, allow_pickle=False)
            contents = None
            if isinstance(stored, np.lib.npyio.NpzFile):
                with stored:
                    contents = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TableError(f"no table {path}") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            # numpy takes any file that is not an archive or an array for pickled data
            raise TableError(f"{path} is not a readable table (not a NumPy .npz archive: "
                             f"{error.__class__.__name__})") from None
        if contents is None:
            raise TableError(f"{path} is a single array, not a table")
        missing = [key for key in ("meta",) + AXES + QUANTITIES + FINGER_ARRAYS if key not in contents]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        try:
            meta = json.loads(str(contents["meta"]))
        except json.JSONDecodeError as error:
            raise TableError(f"{path} has a garbled header ({error})") from None
        if not isinstance(meta, dict):
            raise TableError(f"{path} has a garbled header (a JSON {type(meta).__name__}, not an object)")
        if meta.get("format") != FORMAT:
            raise TableError(f"{path} is format {meta.get('format')!r}, not {FORMAT!r}")
        absent = [key for key in ("device", "process", "temp", "vdd") if key not in meta]
        if absent:
            raise TableError(f"{path} has a garbled header (no {', '.join(absent)})")
        try:
            kit.device(meta["device"])
            kit.check_process(meta["process"])
        except (kit.KitError, TypeError) as error:
            raise TableError(f"{path}: {error}") from None
        numbers = {}
        for key in ("temp", "vdd"):
            value = meta[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError(f"{path} has a garbled header ({key} is {value!r}, not a number)")
            numbers[key] = float(value)
        try:
            arrays = {key: contents[key].astype(float) for key in AXES + QUANTITIES + FINGER_ARRAYS}
        except (ValueError, TypeError) as error:
            raise TableError(f"{path} holds an array that is not numbers ({error})") from None
        table = cls(meta["device"], meta["process"], numbers["temp"], numbers["vdd"],
                    *(arrays[axis] for axis in AXES),
                    data={name: arrays[name] for name in QUANTITIES},
                    fingers={name: arrays[name] for name in FINGER_ARRAYS},
                    command=str(meta.get("generated_by", "")), path=str(path), scheme=scheme)
        table.check()
        return table

    def check(self):
        where = self.path or self.name
        if self.scheme not in SCHEMES:
            raise TableError(f"unknown interpolation {self.scheme!r}; known: {' '.join(SCHEMES)}")
        for axis in AXES:
            values = getattr(self, axis)
            shortest = 1 if axis in ("l", "finger") else 2
            if values.ndim != 1 or len(values) < shortest or np.any(np.diff(values) <= 0):
                raise TableError(f"{where}: axis {axis} must rise strictly")
        for name in QUANTITIES:
            if self.data[name].shape != self.shape:
                raise TableError(f"{where}: {name} is {self.data[name].shape}, not {self.shape}")
            values = self.data[name][:, :, :, 1:] if name in UNDEFINED_AT_ZERO_VDS else self.data[name]
            if not np.all(np.isfinite(values)):
                raise TableError(f"{where}: {name} holds values that are not numbers")
        for name in ("id", "cgg", "cjd", "cjs", "vdsat"):
            if np.any(self.data[name] < 0):
                raise TableError(f"{where}: {name} holds negative values, which a magnitude never has")

        counts, junction = self.fingers["counts"], self.fingers["junction"]
        if (counts.ndim != 1 or not len(counts) or counts[0] != 1 or np.any(np.diff(counts) <= 0)
                or np.any(counts != np.round(counts))):
            raise TableError(f"{where}: the finger counts must be whole numbers rising from 1")
        if junction.ndim != 1 or len(junction) < 2 or junction[0] != 0 or np.any(np.diff(junction) <= 0):
            raise TableError(f"{where}: the junction voltages must rise strictly from 0")
        reach = self.vds[-1] + self.vsb[-1]
        if junction[-1] < reach - EDGE:
            raise TableError(f"{where}: the junction voltages end at {junction[-1]:g} V, below VDS + VSB = {reach:g} V")
        expected = {"threshold": (len(self.l), len(self.finger), len(counts)),
                    "current": (len(self.l), len(self.finger), len(counts), len(self.vgs)),
                    "junction_drain": (len(self.l), len(self.finger), len(JUNCTION_COUNTS), len(junction)),
                    "junction_source": (len(self.l), len(self.finger), len(JUNCTION_COUNTS), len(junction))}
        for name, shape in expected.items():
            values = self.fingers[name]
            if values.shape != shape:
                raise TableError(f"{where}: {name} is {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{where}: {name} holds values that are not numbers")
            if name != "threshold" and np.any(values <= 0):
                raise TableError(f"{where}: {name} holds values that are not positive")
        return self

    # GRID
    def _ratio(self, name):
        if name not in self._ratios:
            d = self.data
            with np.errstate(divide="ignore", invalid="ignore"):
                ratio = {"gm_id": lambda: d["gm"] / d["id"],
                         "id_w": lambda: d["id"] / self.finger[None, :, None, None, None],
                         "gm_gds": lambda: d["gm"] / d["gds"],
                         "ft": lambda: d["gm"] / (2 * math.pi * d["cgg"]),
                         "vgs": lambda: np.broadcast_to(self.vgs[None, None, :, None, None], self.shape)}
                if name in ratio:
                    self._ratios[name] = ratio[name]()
                elif name in QUANTITIES:
                    self._ratios[name] = d[name]
                else:
                    raise TableError(f"unknown figure {name!r}; known: {' '.join(FIGURES + QUANTITIES)}")
        return self._ratios[name]

    @staticmethod
    def _index(axis, value, message):
        match = np.flatnonzero(np.abs(axis - value) < ON_GRID_UM)
        if len(match) != 1:
            raise GridError(f"{message}{', '.join(f'{entry:g}' for entry in axis)} um")
        return int(match[0])

    def finger_index(self, finger):
        return self._index(self.finger, finger, f"finger width {finger:g} um is not in the table of {self.name}; "
                                                "it holds ")

    def length_index(self, l):
        return self._index(self.l, l, f"L {l:g} um is not a length of the table of {self.name}, which is never "
                                      "interpolated in L; choose one of ")

    def count(self, fingers):
        counts = self.fingers["counts"]
        if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 1:
            raise GridError(f"the finger count must be a whole number from 1, not {fingers!r}")
        if fingers > counts[-1]:
            raise GridError(f"{fingers} fingers is past the threshold table of {self.name}, which ends at "
                            f"{counts[-1]:g}; it is never extrapolated")
        return int(fingers)

    @staticmethod
    def _bracket(axis, value, name):
        if not math.isfinite(value):
            raise GridError(f"{name} = {value:g} is not a finite number")
        if not axis[0] - EDGE <= value <= axis[-1] + EDGE:
            raise GridError(f"{name} = {value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g}); "
                            "the tables are never extrapolated")
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        return index, float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0, 1))

    def curve(self, name, l, finger, vds, vsb):
        """The figure of one finger over the VGS grid at a table length, interpolated in VDS and VSB."""
        values = self._ratio(name)[self.length_index(l), self.finger_index(finger)]
        iv, tv = self._bracket(self.vds, vds, "VDS")
        ib, tb = self._bracket(self.vsb, vsb, "VSB")
        linear = sum(wv * wb * values[:, iv + dv, ib + db]
                     for dv, wv in ((0, 1 - tv), (1, tv)) for db, wb in ((0, 1 - tb), (1, tb)) if wv * wb)
        if self.scheme != "log":
            return linear
        nodes_v, weights_v = stencil(self.vds, vds, iv)
        nodes_b, weights_b = stencil(self.vsb, vsb, ib)
        block = values[:, nodes_v][:, :, nodes_b]
        positive = np.all((block > 0) & np.isfinite(block), axis=(1, 2))
        with np.errstate(divide="ignore", invalid="ignore"):
            logs = np.log(np.where(positive[:, None, None], block, 1.0))
        cubic = np.exp(np.einsum("gij,i,j->g", logs, weights_v, weights_b))
        return np.where(positive, cubic, linear)

    def _along_vgs(self, curve, vgs):
        index, t = self._bracket(self.vgs, vgs, "VGS")
        linear = (1 - t) * curve[index] + t * curve[index + 1] if t else curve[index]
        if self.scheme != "log":
            return float(linear)
        nodes, weights = stencil(self.vgs, vgs, index)
        values = curve[nodes]
        if not np.all((values > 0) & np.isfinite(values)):
            return float(linear)
        return float(np.exp(np.dot(weights, np.log(values))))

    # SEVERAL FINGERS
    def shift(self, l, finger, fingers):
        """How much higher the threshold of a device of several fingers is than that of one finger. The corner's
        threshold shift of the lvt models grows with 1/W of the total width, so the table is read linearly
        in 1/W between the counts that bracket it."""
        n = self.count(fingers)
        threshold = self.fingers["threshold"][self.length_index(l), self.finger_index(finger)]
        inverse = 1 / self.fingers["counts"][::-1]
        return float(np.interp(1 / n, inverse, threshold[::-1]) - threshold[0])

    def strips(self, l, finger, fingers, vds, vsb):
        """Drain and source junction capacitance per finger of the device against that of a single finger. Per
        finger each is linear in the share of fingers that own a drain (or a source) strip, (nf + 1) // 2 / nf and
        (nf + 2) // 2 / nf as the layout draws them, so it follows from one finger and three fingers, whose shares
        are 1 and 2/3; the drain junction sees VDS + VSB, the source junction VSB."""
        n = self.count(fingers)
        il, iw = self.length_index(l), self.finger_index(finger)
        voltages = self.fingers["junction"]
        ratios = {}
        for name, array, voltage, strips in (("cjd", "junction_drain", vds + vsb, (n + 1) // 2),
                                             ("cjs", "junction_source", vsb, (n + 2) // 2)):
            self._bracket(voltages, voltage, f"{name} voltage")
            one, three = (np.interp(voltage, voltages, self.fingers[array][il, iw, k]) for k in range(2))
            ratios[name] = float((one + (1 - strips / n) * 3 * (three - one)) / one)
        return ratios

    # LOOKUP
    def vgs_at(self, gm_id, l, finger, fingers, vds, vsb):
        """VGS where gm/ID falls to gm_id, on the strong-inversion side of its peak."""
        if not math.isfinite(gm_id):
            raise GridError(f"gm/ID = {gm_id:g} /V is not a finite number")
        x = self.curve("gm_id", l, finger, vds, vsb)
        offset = self.shift(l, finger, fingers)
        if not np.all(np.isfinite(x)):
            raise GridError(f"gm/ID is not defined at VDS = {vds:g} V in {self.name} (no drain current)")
        peak = int(np.argmax(x))
        if gm_id > x[peak] + 1e-12:
            raise GridError(f"gm/ID = {gm_id:g} /V is above the largest value, {x[peak]:.3g} /V, at L = {l:g} um, "
                            f"VDS = {vds:g} V, VSB = {vsb:g} V in {self.name}")
        for j in range(peak, len(x) - 1):
            if x[j] >= gm_id >= x[j + 1]:
                low, high = float(self.vgs[j]), float(self.vgs[j + 1])
                if x[j] == gm_id or x[j] == x[j + 1]:
                    return low + offset
                # bisection on the interpolated curve, which passes through both grid points
                for _ in range(48):
                    middle = 0.5 * (low + high)
                    if self._along_vgs(x, middle) >= gm_id:
                        low = middle
                    else:
                        high = middle
                return 0.5 * (low + high) + offset
        raise GridError(f"gm/ID = {gm_id:g} /V is below the smallest value on the grid, {x[-1]:.3g} /V at VGS = "
                        f"{self.vgs[-1] + offset:g} V, at L = {l:g} um in {self.name}")

    def factor(self, l, finger, fingers, vgs):
        """Current of one finger of the device against a single finger read at VGS less the threshold shift; the
        models' mobility follows the threshold too, so the shift alone leaves a few per cent at narrow fingers."""
        n = self.count(fingers)
        current = self.fingers["current"][self.length_index(l), self.finger_index(finger)]
        index, t = self._bracket(self.vgs, vgs, "VGS")
        at_counts = (1 - t) * current[:, index] + t * current[:, index + 1]
        return float(np.interp(1 / n, 1 / self.fingers["counts"][::-1], at_counts[::-1]))

    def look(self, name, l, finger, fingers, vds, vsb, vgs=None, gm_id=None):
        """A figure of a device of `fingers` fingers at a table length and finger width, at (VDS, VSB) and either
        VGS or gm/ID. One finger is read at VGS less the threshold shift of the finger count, its currents and
        thermal noise scaled by the current factor; figures in EXTENSIVE are of the whole device."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_at(gm_id, l, finger, fingers, vds, vsb)
        offset = self.shift(l, finger, fingers)
        if name == "cdd":
            return sum(self.look(part, l, finger, fingers, vds, vsb, vgs=vgs) for part in ("cdd_intrinsic", "cjd"))
        if name == "vgs":
            self._bracket(self.vgs, vgs - offset, "VGS")
            return float(vgs)
        value = self._along_vgs(self.curve(name, l, finger, vds, vsb), vgs - offset)
        if not math.isfinite(value):
            raise GridError(f"{name} is not defined at VGS = {vgs:g} V, VDS = {vds:g} V in {self.name}")
        if name == "vth":
            value += offset
        if name in CURRENTS:
            value *= self.factor(l, finger, fingers, vgs - offset)
        if name in ("cjd", "cjs"):
            value *= self.strips(l, finger, fingers, vds, vsb)[name]
        return float(value * fingers if name in EXTENSIVE else value)

    def point(self, l, finger, fingers, vds, vsb, vgs=None, gm_id=None):
        if gm_id is not None and vgs is None:
            vgs = self.vgs_at(gm_id, l, finger, fingers, vds, vsb)
        return {name: self.look(name, l, finger, fingers, vds, vsb, vgs=vgs) for name in FIGURES}


def path_for(folder, device, process, temp):
    return Path(folder) / f"{device}_{process}_{float(temp):g}C.npz"


def load(folder, device, process="tt", temp=27.0):
    return Table.load(path_for(folder, device, process, temp))
