import io
import json
import math
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..files import write_atomic

FORMAT = "boma-gmid-table 1"
AXES = ("l", "finger", "vgs", "vds", "vsb")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "sth", "sfl")
FIGURES = ("gm_id", "id_w", "gm_gds", "ft", "vdsat", "vth", "vgs")
UNITS = {"l": "um", "finger": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A", "gm": "S", "gds": "S",
         "gmb": "S", "cgg": "F", "cgs": "F", "cgd": "F", "cdd": "F", "vth": "V", "vdsat": "V",
         "sth": "A^2/Hz", "sfl": "A^2/Hz at 1 Hz", "gm_id": "1/V", "id_w": "A/um", "gm_gds": "", "ft": "Hz"}
EDGE = 1e-9  # a query this close to a grid's end is on it
# with no drain current the flicker density of BSIM4 can come out as 0/0 (seen at -40 C, VGS = 0); it stays NaN
UNDEFINED_AT_ZERO_VDS = ("sfl", "sth")
# log: the logarithm of a positive figure is interpolated against log L, VGS, VDS and VSB, which follows
# ID/W across L and VGS far better than a straight line; linear is the starter kit's and pygmid's interpolation
SCHEMES = ("log", "linear")


class TableError(ValueError):
    pass


class GridError(TableError):
    pass


@dataclass
class Table:
    """gm/ID table of one device, corner and temperature on (L, finger width, VGS, VDS, VSB).
    pfet voltages and currents are magnitudes."""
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
        np.savez(buffer, meta=np.array(json.dumps(meta)), **arrays)
        return write_atomic(path, buffer.getvalue())

    @classmethod
    def load(cls, path, scheme="log"):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as stored:
                contents = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TableError(f"no table {path}") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable table ({error.__class__.__name__}: {error})") from None
        missing = [key for key in ("meta",) + AXES + QUANTITIES if key not in contents]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}")
        try:
            meta = json.loads(str(contents["meta"]))
            if meta.get("format") != FORMAT:
                raise TableError(f"{path} is format {meta.get('format')!r}, not {FORMAT!r}")
            table = cls(meta["device"], meta["process"], float(meta["temp"]), float(meta["vdd"]),
                        *(contents[axis].astype(float) for axis in AXES),
                        data={name: contents[name].astype(float) for name in QUANTITIES},
                        command=meta.get("generated_by", ""), path=str(path), scheme=scheme)
        except (KeyError, TypeError, json.JSONDecodeError) as error:
            raise TableError(f"{path} has a garbled header ({error})") from None
        table.check()
        return table

    def check(self):
        if self.scheme not in SCHEMES:
            raise TableError(f"unknown interpolation {self.scheme!r}; known: {' '.join(SCHEMES)}")
        for axis in AXES:
            values = getattr(self, axis)
            shortest = 1 if axis == "finger" else 2
            if values.ndim != 1 or len(values) < shortest or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path or self.name}: axis {axis} must rise strictly")
        for name in QUANTITIES:
            if self.data[name].shape != self.shape:
                raise TableError(f"{self.path or self.name}: {name} is {self.data[name].shape}, not {self.shape}")
            values = self.data[name][:, :, :, 1:] if name in UNDEFINED_AT_ZERO_VDS else self.data[name]
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path or self.name}: {name} holds values that are not numbers")
        return self

    # LOOKUP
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

    def finger_index(self, finger):
        match = np.flatnonzero(np.abs(self.finger - finger) < 1e-6)
        if len(match) != 1:
            raise GridError(f"finger width {finger:g} um is not in the table of {self.name}; "
                            f"it holds {', '.join(f'{w:g}' for w in self.finger)} um")
        return int(match[0])

    @staticmethod
    def _bracket(axis, value, name):
        if not axis[0] - EDGE <= value <= axis[-1] + EDGE:
            raise GridError(f"{name} = {value:g} lies outside the grid ({axis[0]:g} to {axis[-1]:g}); "
                            "the tables are never extrapolated")
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        return index, float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0, 1))

    def curve(self, name, l, finger, vds, vsb):
        """The figure over the VGS grid, interpolated in L, VDS and VSB."""
        values = self._ratio(name)[:, self.finger_index(finger)]
        logarithmic = self.scheme == "log"
        il, tl = self._bracket(self.l, l, "L")
        if logarithmic:
            tl = math.log(l / self.l[il]) / math.log(self.l[il + 1] / self.l[il]) if tl else 0.0
        iv, tv = self._bracket(self.vds, vds, "VDS")
        ib, tb = self._bracket(self.vsb, vsb, "VSB")
        corners = [(wl * wv * wb, values[il + dl, :, iv + dv, ib + db])
                   for dl, wl in ((0, 1 - tl), (1, tl)) for dv, wv in ((0, 1 - tv), (1, tv))
                   for db, wb in ((0, 1 - tb), (1, tb)) if wl * wv * wb]
        linear = sum(weight * value for weight, value in corners)
        if not logarithmic:
            return linear
        positive = np.all([value > 0 for _, value in corners], axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = np.exp(sum(weight * np.log(value) for weight, value in corners))
        return np.where(positive, geometric, linear)

    def _between(self, low, high, t):
        if self.scheme == "log" and low > 0 and high > 0:
            return math.exp((1 - t) * math.log(low) + t * math.log(high))
        return (1 - t) * low + t * high

    def vgs_at(self, gm_id, l, finger, vds, vsb):
        """VGS where gm/ID falls to gm_id, on the strong-inversion side of its peak."""
        x = self.curve("gm_id", l, finger, vds, vsb)
        if not np.all(np.isfinite(x)):
            raise GridError(f"gm/ID is not defined at VDS = {vds:g} V in {self.name} (no drain current)")
        peak = int(np.argmax(x))
        if gm_id > x[peak] + 1e-12:
            raise GridError(f"gm/ID = {gm_id:g} /V is above the largest value, {x[peak]:.3g} /V, at L = {l:g} um, "
                            f"VDS = {vds:g} V, VSB = {vsb:g} V in {self.name}")
        for j in range(peak, len(x) - 1):
            if x[j] >= gm_id >= x[j + 1]:
                if x[j] == x[j + 1]:
                    return float(self.vgs[j])
                if self.scheme == "log" and x[j + 1] > 0 and gm_id > 0:
                    t = math.log(x[j] / gm_id) / math.log(x[j] / x[j + 1])
                else:
                    t = (x[j] - gm_id) / (x[j] - x[j + 1])
                return float(self.vgs[j] + t * (self.vgs[j + 1] - self.vgs[j]))
        raise GridError(f"gm/ID = {gm_id:g} /V is below the smallest value on the grid, {x[-1]:.3g} /V at VGS = "
                        f"{self.vgs[-1]:g} V, at L = {l:g} um in {self.name}")

    def look(self, name, l, finger, vds, vsb, vgs=None, gm_id=None):
        """A figure at (L, finger width, VDS, VSB) and either VGS or gm/ID, by linear interpolation inside the grid."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_at(gm_id, l, finger, vds, vsb)
        curve = self.curve(name, l, finger, vds, vsb)
        index, t = self._bracket(self.vgs, vgs, "VGS")
        value = self._between(curve[index], curve[index + 1], t) if t else curve[index]
        if not math.isfinite(value):
            raise GridError(f"{name} is not defined at VGS = {vgs:g} V, VDS = {vds:g} V in {self.name}")
        return float(value)

    def point(self, l, finger, vds, vsb, vgs=None, gm_id=None):
        if gm_id is not None and vgs is None:
            vgs = self.vgs_at(gm_id, l, finger, vds, vsb)
        return {name: self.look(name, l, finger, vds, vsb, vgs=vgs) for name in FIGURES}


def path_for(folder, device, process, temp):
    return Path(folder) / f"{device}_{process}_{float(temp):g}C.npz"


def load(folder, device, process="tt", temp=27.0):
    return Table.load(path_for(folder, device, process, temp))
