import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

MODELS = {
    "nfet": kit.DEVICES["nfet_01v8_lvt"],
    "pfet": kit.DEVICES["pfet_01v8_lvt"],
    "mim": kit.PASSIVES["cap_mim_m3_1"],
    "res_high": kit.PASSIVES["res_high_po_0p35"],
    "res_xhigh": kit.PASSIVES["res_xhigh_po_0p35"],
}
TERMINALS = {"nfet": ("d", "g", "s", "b"), "pfet": ("d", "g", "s", "b"), "mim": ("top", "bottom"),
             "res_high": ("p", "n", "b"), "res_xhigh": ("p", "n", "b")}
NFET_MIN_FINGER_UM = 0.42
MIM_MIN_UM = 2.0
RES_WIDTH_UM = 0.35


class SizingError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    l: float
    w: float = 0.0
    nf: int = 1
    segments: int = 1
    extra: dict = field(default_factory=dict)

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def is_fet(self):
        return self.kind in ("nfet", "pfet")

    @property
    def total_width(self):
        return self.w * self.nf


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    source: Path

    def device(self, name):
        for one in self.devices:
            if one.name == name:
                return one
        raise KeyError(name)


def _number(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def load(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from error
    if not isinstance(table.get("device"), dict) or not table["device"]:
        raise SizingError(f"{path}: no [device.*] tables")
    devices = []
    for name, entry in table["device"].items():
        where = f"{path}: device {name}"
        if not isinstance(entry, dict):
            raise SizingError(f"{where}: must be a table")
        kind = entry.get("kind")
        if kind not in MODELS:
            raise SizingError(f"{where}: unknown kind {kind!r}; known: {' '.join(MODELS)}")
        missing = [terminal for terminal in TERMINALS[kind] if not isinstance(entry.get(terminal), str)]
        if missing:
            raise SizingError(f"{where}: no net for {' '.join(missing)}")
        nets = {terminal: entry[terminal] for terminal in TERMINALS[kind]}
        device = Device(name, kind, nets, _number(entry, "l", where))
        if device.is_fet:
            device.w = _number(entry, "w", where)
            device.nf = entry.get("nf", 1)
            if not isinstance(device.nf, int) or isinstance(device.nf, bool) or device.nf < 1:
                raise SizingError(f"{where}: nf must be a whole number of fingers")
            if device.l < kit.L_MIN_UM:
                raise SizingError(f"{where}: L = {device.l} um is below {kit.L_MIN_UM} um")
            if kind == "nfet" and device.w < NFET_MIN_FINGER_UM:
                raise SizingError(f"{where}: a finger of {device.w} um is below {NFET_MIN_FINGER_UM} um, which has no model")
        elif kind == "mim":
            device.w = _number(entry, "w", where)
            if min(device.w, device.l) < MIM_MIN_UM:
                raise SizingError(f"{where}: a MIM capacitor is at least {MIM_MIN_UM} um on a side")
        else:
            device.w = RES_WIDTH_UM
            device.segments = entry.get("segments", 1)
            if not isinstance(device.segments, int) or isinstance(device.segments, bool) or device.segments < 1:
                raise SizingError(f"{where}: segments must be a whole number")
        devices.append(device)
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports:
        raise SizingError(f"{path}: no ports")
    used = {net for device in devices for net in device.nets.values()}
    if unused := [port for port in ports if port not in used]:
        raise SizingError(f"{path}: ports {' '.join(unused)} reach no device")
    return Cell(table.get("cell", path.stem), ports, devices, path)
