import itertools
import math
from dataclasses import dataclass, field, replace

import numpy as np

from .. import kit
from ..loop import caps
from . import table

# SPECIFICATION POINTS
POINTS = tuple((process, temp) for process in kit.PROCESSES for temp in (-40.0, 27.0, 85.0))
SLOWEST = ("ss", 85.0)
FASTEST = ("ff", -40.0)
NOISE_POINT = ("tt", 27.0)  # where the ports file reads the noise back

# BENCH CONDITIONS
VDD = 1.2
VCMI = 0.9
VCM = 0.55
SWING_V = 0.3  # per side, 1.2 Vpp differential
IREF = 10e-6

# RULES
HEADROOM_V = 0.05
PM_MIN_DEG = 60.0
SLEW_MARGIN = 1.1
NOISE_MARGIN = 0.9
GAIN_MARGIN_DB = 1.0
P2_OVER_CROSSOVER = 2.5
CURRENT_MAX = 350e-6
PARASITIC_F = 20e-15  # wiring on the first-stage output and the output, an allowance for extraction
NODE_F = 5e-15  # between the nulling resistor and Cc
OVERLAP_F_PER_UM = {"nfet": 0.284e-15, "pfet": 0.1e-15}  # cgdo + cgdl of the kit's models; the tables hold intrinsic parts

# MIRROR UNITS
# Every current comes from ibias through L = 2 um fingers of 2 um: 2.5 uA per NMOS finger (mb), 5/6 uA per PMOS
# finger (mbp at 5 uA in 6), so the signal path's currents are whole multiples of 2.5 uA.
NMOS_UNIT_A = 2.5e-6
PMOS_UNIT_A = 5e-6 / 6
STEP_A = 2.5e-6
MIRROR_L = 2.0
UNIT_FINGER = 2.0
CASCODE_L = 0.35  # the PMOS cascodes, at the density of mbpc
CASCODE_FINGER = 4.0  # the load cascodes in fingers of 4 um: a twin row of more than 32 short fingers is split, and
                      # the gate contacts where the two parts meet break npc.2
OVERHEAD_A = IREF + 10e-6 + 5e-6 + 5e-6 + 10e-6 + 50e-6  # reference, vbpc, vbp, vbnc and CMFB tail branches, CMFB loads
TAIL_L = 1.0

# SEARCH GRID
INPUT_LENGTHS = (0.5, 0.7, 1.0, 1.4)
INPUT_GM_ID = (12.0, 14.0, 16.0, 18.0, 20.0)
SECOND_LENGTHS = (0.35, 0.4, 0.45, 0.5)
SECOND_GM_ID = (8.0, 10.0, 12.0, 14.0, 16.0)
FIRST_CURRENTS = tuple(STEP_A * k for k in range(4, 25))
SECOND_CURRENTS = tuple(STEP_A * k for k in range(8, 61))
FREQUENCIES = np.logspace(3, 10, 211)  # 30 a decade; the crossing is interpolated between them
MIM_STEP_UM = 0.1
NULLING = (1.5, 2.0, 2.5, 3.0)  # Rz gm6 at tt 27 C: the zero moves into the left half-plane, past the crossover
RZ_MIN_UM = 1.5  # shorter bodies bring the end contacts' nitride cuts closer than npc.2 allows


class SizingError(RuntimeError):
    """No design meets the rules; the message names the binding one."""


# DEVICE CURVES

class Devices:
    """Figures of whole devices at a given drain current, read from the gm/ID tables of one finger along VGS and
    shifted by the threshold offset of the finger count."""

    def __init__(self, folder, points=POINTS):
        self.tables = {}
        for process, temp in points:
            for kind, name in (("nfet", "nfet_01v8_lvt"), ("pfet", "pfet_01v8_lvt")):
                self.tables[kind, process, temp] = table.load(folder, name, process, temp)
        self._curves = {}
        self.stages = {}

    def _curve(self, kind, point, l, finger, vds, vsb):
        key = (kind, point, l, finger, round(vds, 2), round(vsb, 2))
        if key not in self._curves:
            grid = self.tables[(kind, *point)]
            vds = float(np.clip(round(vds, 2), grid.vds[1], grid.vds[-1]))
            vsb = float(np.clip(round(vsb, 2), grid.vsb[0], grid.vsb[-1]))
            names = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd_intrinsic", "cjd", "cjs", "vdsat", "sth")
            self._curves[key] = {name: np.asarray(grid.curve(name, l, finger, vds, vsb)) for name in names}
            self._curves[key]["vgs"] = grid.vgs
        return self._curves[key]

    def at(self, kind, point, l, finger, fingers, current, vds, vsb=0.0):
        """One device carrying current: VGS (magnitude), gm, gds, gmb, capacitances and noise of all its fingers."""
        curve = self._curve(kind, point, l, finger, vds, vsb)
        per_finger = current / fingers
        ids = curve["id"]
        if not ids[0] < per_finger < ids[-1]:
            raise SizingError(f"{kind} L {l:g} um at {per_finger * 1e6:.3g} uA per finger lies off the table "
                              f"at {point[0]} {point[1]:g} C")
        vgs = float(np.interp(math.log(per_finger), np.log(ids), curve["vgs"]))
        shift = self.tables[(kind, *point)].shift(l, finger, min(fingers, 64))
        out = {name: float(np.interp(vgs, curve["vgs"], curve[name])) * fingers
               for name in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd_intrinsic", "cjd", "cjs", "sth")}
        overlap = OVERLAP_F_PER_UM[kind] * finger * fingers
        out["cgd"] += overlap
        out["cgs"] += overlap
        out["cgg"] += 2 * overlap
        out["vdsat"] = float(np.interp(vgs, curve["vgs"], curve["vdsat"]))
        out["vgs"] = vgs + shift
        out["cdb"] = out["cdd_intrinsic"] - out["cgd"] + out["cjd"]
        out["id"] = current
        return out


def passive_factors(folder="build/runs/sizer/passives"):
    """cap_mim_m3_1 at the high and low passive corners against typical, and the resistance of res_high_po_0p35 per
    um and at its ends at every point, from one ngspice run each."""
    from .. import spice
    tasks = []
    for corner in ("typ", "high", "low"):
        body = "\n".join([kit.header(kit.Corner("tt", 27.0, VDD, corner, corner)).rstrip(),
                          "Vt t 0 dc 0 ac 1", "Xc t 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1",
                          ".control", "ac lin 1 1meg 1meg", "let c_f = mag(i(vt))/(2*pi*1e6)", "print c_f", ".endc"])
        tasks.append((body + "\n.end\n", f"{folder}/mim_{corner}", "mim"))
    for process, temp in POINTS:
        corner = kit.signoff_corner(process, temp, VDD)
        body = "\n".join([kit.header(corner).rstrip(), "Va a 0 dc 0.1", "Vb b 0 dc 0.1",
                          "Xra a 0 0 sky130_fd_pr__res_high_po_0p35 l=2 mult=1",
                          "Xrb b 0 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1",
                          ".control", "op", "let ra = 0.1/abs(i(va))", "let rb = 0.1/abs(i(vb))", "print ra rb", ".endc"])
        tasks.append((body + "\n.end\n", f"{folder}/res_{corner.name}", "res"))
    values = spice.run_many(tasks)
    mim = [one["c_f"] for one in values[:3]]
    factors = {"typ": 1.0, "high": mim[1] / mim[0], "low": mim[2] / mim[0]}
    for point, one in zip(POINTS, values[3:]):
        per_um = (one["rb"] - one["ra"]) / 8
        factors[point] = (per_um, one["ra"] - 2 * per_um)
    return factors


def resistor_ohms(factors, point, length_um):
    per_um, ends = factors[point]
    return ends + per_um * length_um


def resistor_length(factors, ohms, point=NOISE_POINT):
    per_um, ends = factors[point]
    return (ohms - ends) / per_um


def point_cap(point):
    return kit.SIGNOFF_PASSIVES[point[0]][1]


# DESIGN

@dataclass(frozen=True)
class Design:
    i1: float  # per side; the tail carries twice this
    l1: float
    nf1: int
    i6: float  # per side
    l6: float
    nf6: int
    cc_um: float  # side of the square compensation MIM
    rz_um: float = 0.0  # length of the nulling resistor

    @property
    def current(self):
        return OVERHEAD_A + 2 * self.i1 + 2 * self.i6

    @property
    def nf3(self):
        return round(self.i1 / PMOS_UNIT_A)

    @property
    def nf3c(self):
        return -(-self.nf3 // 2)

    @property
    def nf5(self):
        return round(2 * self.i1 / NMOS_UNIT_A)  # at the density of the CMFB diode mc7

    @property
    def nf7(self):
        return round(self.i6 / PMOS_UNIT_A)


@dataclass
class Slot:
    name: str
    ci: float
    cs: float
    cdac: float
    cnext: float
    slew: float  # eq. (4) floor, differential V/s

    def beta(self, cin):
        return self.ci / (self.ci + self.cs + self.cdac + cin)

    def load(self, cin):
        return self.cnext + (1 - self.beta(cin)) * self.ci


@dataclass
class Rules:
    gbw_hz: float
    noise_v2_per_hz: float
    a0_db: float
    slots: list
    pm_deg: float = PM_MIN_DEG
    p2_ratio: float = P2_OVER_CROSSOVER
    current: float = CURRENT_MAX
    parasitic_f: float = PARASITIC_F


def rules_from_plan(plan):
    shared = plan["amplifiers"]["shared"]
    stages = {one["stage"]: one for one in plan["capacitors"]["stages"]}
    slots = []
    for name, slot in shared["slots"].items():
        stage = stages[slot["stage"]]
        slots.append(Slot(name, stage["ci_f"], stage["cs_f"], stage["cdac_f"], slot["cnext_f"], slot["slew_v_per_s"]))
    return Rules(gbw_hz=shared["gbw_hz"], noise_v2_per_hz=plan["noise"]["stages"]["2"]["opamp_white_limit_v2_per_hz"],
                 a0_db=shared["a0_min_db"], slots=slots)


# MODEL

@dataclass
class PointFigures:
    point: tuple
    devices: dict
    nodes: dict
    cc: float
    rz: float
    csense: float
    gbw_hz: float
    slew_first: float
    gain_db: float = 0.0
    headroom: dict = field(default_factory=dict)
    swing_v: float = 0.0
    noise: float = 0.0
    slots: dict = field(default_factory=dict)


def bias_nodes(devices, point):
    """vbpc, vbx and vbp of the first cut's bias network, which the design keeps."""
    mbc = devices.at("pfet", point, 1.0, UNIT_FINGER, 4, 10e-6, 0.6)
    vbpc = VDD - mbc["vgs"]
    mbp = devices.at("pfet", point, MIRROR_L, UNIT_FINGER, 6, 5e-6, 0.3)
    vbp = VDD - mbp["vgs"]
    vbx = VDD - 0.3
    for _ in range(3):
        cascode = devices.at("pfet", point, CASCODE_L, UNIT_FINGER, 5, 5e-6, max(vbx - vbp, 0.05), VDD - vbx)
        vbx = vbpc + cascode["vgs"]
    return {"vbpc": vbpc, "vbx": vbx, "vbp": vbp}


def first_stage(devices, point, design):
    key = ("first", point, design.i1, design.l1, design.nf1)
    if key not in devices.stages:
        devices.stages[key] = _first_stage(devices, point, design)
    dev, nodes = devices.stages[key]
    return dict(dev), dict(nodes)


def _first_stage(devices, point, design):
    bias = bias_nodes(devices, point)
    vsb = 0.25
    for _ in range(3):
        m1 = devices.at("nfet", point, design.l1, UNIT_FINGER, design.nf1, design.i1, 0.3, vsb)
        vsb = max(VCMI - m1["vgs"], 0.0)
    tail = VCMI - m1["vgs"]
    m5 = devices.at("nfet", point, TAIL_L, UNIT_FINGER, design.nf5, 2 * design.i1, max(tail, 0.05))
    m3 = devices.at("pfet", point, MIRROR_L, UNIT_FINGER, design.nf3, design.i1, VDD - bias["vbx"])
    m3c = devices.at("pfet", point, CASCODE_L, CASCODE_FINGER, design.nf3c, design.i1, 0.3, VDD - bias["vbx"])
    ya = bias["vbpc"] + m3c["vgs"]
    return {"m1": m1, "m5": m5, "m3": m3, "m3c": m3c}, {"tail": tail, "ya": ya, **bias}


def second_stage(devices, point, design):
    key = ("second", point, design.i6, design.l6, design.nf6)
    if key not in devices.stages:
        devices.stages[key] = _second_stage(devices, point, design)
    return dict(devices.stages[key])


def _second_stage(devices, point, design):
    m6 = devices.at("nfet", point, design.l6, UNIT_FINGER, design.nf6, design.i6, VCM)
    m7 = devices.at("pfet", point, MIRROR_L, UNIT_FINGER, design.nf7, design.i6, VDD - VCM)
    return {"m6": m6, "m7": m7}


def mim_f(side_um, factor=1.0):
    return caps.mim(side_um)[0] * factor


def response(dev, cc, rz, load, parasitic, frequencies=FREQUENCIES):
    """Differential half circuit driven at the input gate with 1 V: nodes s1 (first-stage output), y (source of the
    load cascode), z (between the nulling resistor and Cc) and out. Returns the output over frequency and the
    magnitudes of the poles in Hz, smallest first."""
    m1, m3, m3c, m6, m7 = (dev[name] for name in ("m1", "m3", "m3c", "m6", "m7"))
    g = np.zeros((4, 4))
    c = np.zeros((4, 4))
    s1, y, z, out = range(4)

    def couple(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    # INPUT DEVICE, drain s1
    g[s1, s1] += m1["gds"]
    couple(c, s1, None, m1["cdb"] + m1["cgd"])

    # LOAD CASCODE, drain s1, source y
    gy = m3c["gm"] + m3c["gmb"] + m3c["gds"]
    g[s1, s1] += m3c["gds"]
    g[s1, y] -= gy
    g[y, y] += gy
    g[y, s1] -= m3c["gds"]
    g[y, y] += m3["gds"]
    couple(c, y, None, m3c["cgs"] + m3c["cjs"] + m3["cdb"] + m3["cgd"])
    couple(c, s1, None, m3c["cgd"] + m3c["cdb"] + m6["cgs"] + parasitic)

    # SECOND STAGE
    g[out, s1] += m6["gm"]
    g[out, out] += m6["gds"] + m7["gds"]
    couple(c, s1, out, m6["cgd"])
    couple(c, out, None, m6["cdb"] + m7["cdb"] + m7["cgd"] + load + parasitic)

    # COMPENSATION
    couple(g, s1, z, 1 / rz)
    couple(c, z, out, cc)
    couple(c, z, None, NODE_F)

    w = 2j * np.pi * frequencies
    matrix = g[None] + w[:, None, None] * c[None]
    drive = np.zeros((len(frequencies), 4, 1), complex)
    drive[:, s1, 0] = -m1["gm"] + w * m1["cgd"]
    volts = np.linalg.solve(matrix, drive)[..., 0]
    poles = np.linalg.eigvals(-np.linalg.solve(c, g))
    return volts[:, out], np.sort(np.abs(poles)) / (2 * np.pi)


def loop_margins(gain, beta, frequencies=FREQUENCIES):
    """Crossover (last fall through unity) and phase margin of the loop gain beta A."""
    loop = beta * gain
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not falls.size:
        raise SizingError("the loop gain never falls through unity in the sweep")
    k = falls[-1]
    t = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossover = frequencies[k] * (frequencies[k + 1] / frequencies[k]) ** t
    return crossover, 180 + phase[k] + t * (phase[k + 1] - phase[k])


def evaluate_point(devices, point, design, rules, factors):
    factor = factors[point_cap(point)]
    cc = mim_f(design.cc_um, factor)
    rz = resistor_ohms(factors, point, design.rz_um)
    csense = mim_f(5.0, factor)
    first, nodes = first_stage(devices, point, design)
    second = second_stage(devices, point, design)
    dev = {**first, **second}
    nodes["s1"] = dev["m6"]["vgs"]
    m1 = dev["m1"]
    cin = m1["cgg"]
    figures = PointFigures(point, dev, nodes, cc, rz, csense, gbw_hz=m1["gm"] / (2 * math.pi * cc),
                           slew_first=2 * design.i1 / cc)
    # headroom, the output devices at the swing's ends
    figures.headroom = {
        "m5": nodes["tail"] - dev["m5"]["vdsat"] - HEADROOM_V,
        "m1": nodes["s1"] - nodes["tail"] - m1["vdsat"] - HEADROOM_V,
        "m3c": nodes["ya"] - nodes["s1"] - dev["m3c"]["vdsat"] - HEADROOM_V,
        "m3": VDD - nodes["ya"] - dev["m3"]["vdsat"] - HEADROOM_V,
        "m6": VCM - SWING_V - dev["m6"]["vdsat"] - HEADROOM_V,
        "m7": VDD - VCM - SWING_V - dev["m7"]["vdsat"] - HEADROOM_V}
    high = VDD - dev["m7"]["vdsat"] - HEADROOM_V
    low = dev["m6"]["vdsat"] + HEADROOM_V
    figures.swing_v = 2 * (min(high, VCM + (high - low) / 2) - max(low, VCM - (high - low) / 2))
    figures.noise = 2 * (m1["sth"] + dev["m3"]["sth"]) / m1["gm"] ** 2
    for slot in rules.slots:
        beta = slot.beta(cin)
        load = slot.load(cin) + csense
        gain, poles = response(dev, cc, rz, load, rules.parasitic_f)
        crossover, pm = loop_margins(gain, beta)
        cout = dev["m6"]["cdb"] + dev["m7"]["cdb"] + dev["m7"]["cgd"] + csense + rules.parasitic_f
        figures.slots[slot.name] = {
            "beta": beta, "cl_f": slot.load(cin) + cout, "crossover_hz": crossover, "pm_deg": pm,
            "p2_hz": poles[1], "p2_ratio": poles[1] / crossover,
            "slew_second": 2 * design.i6 / (slot.load(cin) + cout + cc)}
        figures.gain_db = 20 * math.log10(abs(gain[0]))
    return figures


def evaluate(devices, design, rules, factors, points=POINTS):
    return {point: evaluate_point(devices, point, design, rules, factors) for point in points}


# RULE CHECK

def worst(values, sense):
    """(value, key) of the least or greatest entry of a dict; ties keep the first key."""
    pick = min if sense == "min" else max
    key = pick(values, key=lambda name: values[name])
    return values[key], key


def margins(found, design, rules):
    """Each rule's worst value over the points (and slots) against its limit, as (value, limit, where, met)."""
    rows = {}

    def add(name, values, sense, limit):
        value, where = worst(values, sense)
        met = value >= limit if sense == "min" else value <= limit
        rows[name] = (value, limit, where, met)

    if SLOWEST in found:
        add("gbw_slowest_hz", {SLOWEST: found[SLOWEST].gbw_hz}, "min", rules.gbw_hz)
    add("slew_first", {point: one.slew_first for point, one in found.items()}, "min",
        SLEW_MARGIN * max(slot.slew for slot in rules.slots))
    add("gain_db", {point: one.gain_db for point, one in found.items()}, "min", rules.a0_db + GAIN_MARGIN_DB)
    add("headroom_v", {(point, name): value for point, one in found.items() for name, value in one.headroom.items()},
        "min", 0.0)
    if NOISE_POINT in found:
        add("noise_v2_per_hz", {NOISE_POINT: found[NOISE_POINT].noise}, "max", NOISE_MARGIN * rules.noise_v2_per_hz)
    for slot in rules.slots:
        name = slot.name
        add(f"pm_{name}", {point: one.slots[name]["pm_deg"] for point, one in found.items()}, "min", rules.pm_deg)
        add(f"p2_{name}", {point: one.slots[name]["p2_ratio"] for point, one in found.items()}, "min", rules.p2_ratio)
        add(f"slew_second_{name}", {point: one.slots[name]["slew_second"] for point, one in found.items()}, "min",
            SLEW_MARGIN * slot.slew)
    rows["current_a"] = (design.current, rules.current, "supply", design.current <= rules.current)
    return rows


def failed(rows):
    return [name for name, (_, _, _, met) in rows.items() if not met]


# SEARCH

def fingers_for(devices, kind, l, gm_id, current):
    """Finger count of a device that carries current at gm_id at tt 27 C, on the strong-inversion side of the
    gm/ID peak of one finger."""
    key = ("fingers", kind, l, gm_id, current)
    if key not in devices.stages:
        curve = devices._curve(kind, NOISE_POINT, l, UNIT_FINGER, 0.3, 0.25 if kind == "nfet" else 0.0)
        ratio = curve["gm"] / curve["id"]
        peak = int(np.argmax(ratio))
        falling, ids = ratio[peak:][::-1], curve["id"][peak:][::-1]
        if not falling[0] <= gm_id <= falling[-1]:
            raise SizingError(f"gm/ID {gm_id:g} is outside {falling[0]:.3g} to {falling[-1]:.3g} for {kind} L {l:g} um")
        density = float(np.exp(np.interp(gm_id, falling, np.log(ids))))
        devices.stages[key] = max(1, round(current / density))
    return devices.stages[key]


def cc_for(devices, design, rules, factors):
    """The largest square MIM that still holds the GBW at the slowest point and the first stage's slew at every
    point: a larger Cc only lowers the loop crossover against the second pole."""
    high = factors["high"]
    m1 = devices.at("nfet", SLOWEST, design.l1, UNIT_FINGER, design.nf1, design.i1, 0.3, 0.25)
    by_gbw = m1["gm"] / (2 * math.pi * rules.gbw_hz) / high
    by_slew = 2 * design.i1 / (SLEW_MARGIN * max(slot.slew for slot in rules.slots)) / max(factors[corner] for corner in kit.PASSIVE_CORNERS)
    target = min(by_gbw, by_slew)
    side = math.floor((math.sqrt(target / caps.MIM_DENSITY) - caps.MIM_WIDEN_UM) / MIM_STEP_UM) * MIM_STEP_UM
    return round(side, 3)


def candidates(devices):
    """Grid designs of the two stages, paired cheapest first."""
    firsts = [(i1, l1, fingers_for(devices, "nfet", l1, g1, i1)) for i1 in FIRST_CURRENTS
              for l1 in INPUT_LENGTHS for g1 in INPUT_GM_ID]
    seconds = [(i6, l6, fingers_for(devices, "nfet", l6, g6, i6)) for i6 in SECOND_CURRENTS
               for l6 in SECOND_LENGTHS for g6 in SECOND_GM_ID]
    firsts = list(dict.fromkeys(firsts))
    seconds = list(dict.fromkeys(seconds))
    return sorted(itertools.product(firsts, seconds), key=lambda pair: (pair[0][0] + pair[1][0], pair[0][0]))


def score(rows):
    """The least relative margin of the rules that carry one."""
    parts = []
    for name, (value, limit, _, _) in rows.items():
        if name == "headroom_v":
            parts.append(value / HEADROOM_V)
        elif name.startswith("pm_"):
            parts.append((value - limit) / 10)
        elif name == "gain_db":
            parts.append((value - limit) / 3)
        elif name in ("noise_v2_per_hz", "current_a"):
            parts.append(limit / value - 1)
        else:
            parts.append(value / limit - 1)
    return min(parts)


def screen_first(devices, key, rules, factors):
    """The first stage alone: its Cc, or the rule that it cannot meet whatever follows it."""
    i1, l1, nf1 = key
    design = Design(i1, l1, nf1, 50e-6, 0.5, 10, 10.0)
    try:
        cc_um = cc_for(devices, design, rules, factors)
        m1 = devices.at("nfet", NOISE_POINT, l1, UNIT_FINGER, nf1, i1, 0.3, 0.25)
        m3 = devices.at("pfet", NOISE_POINT, MIRROR_L, UNIT_FINGER, round(i1 / PMOS_UNIT_A), i1, 0.3)
    except SizingError as error:
        return str(error).split(" at ")[0]
    if cc_um < 2.0:
        return "Cc below the smallest MIM"
    if 2 * (m1["sth"] + m3["sth"]) / m1["gm"] ** 2 > NOISE_MARGIN * rules.noise_v2_per_hz:
        return "noise_v2_per_hz"
    return cc_um


def screen_second(devices, design, rules, factors):
    """The second stage's slew and output devices at the slowest point, before any loop is solved."""
    try:
        second = second_stage(devices, SLOWEST, design)
    except SizingError as error:
        return str(error).split(" at ")[0]
    cc = mim_f(design.cc_um, factors["high"])
    cout = second["m6"]["cdb"] + second["m7"]["cdb"] + mim_f(5.0, factors["high"]) + rules.parasitic_f
    for slot in rules.slots:
        if 2 * design.i6 / (slot.load(0.0) + cout + cc) < SLEW_MARGIN * slot.slew:
            return f"slew_second_{slot.name}"
    return None


def size(tables="build/lut", plan=None, rules=None, factors=None, devices=None, log=None):
    """The least-current design of the grid that meets every rule at every point, with its figures."""
    rules = rules or rules_from_plan(plan)
    factors = factors or passive_factors()
    devices = devices or Devices(tables)
    stage_one, blocked = {}, {}
    best, level, tried = None, None, 0

    def block(reason):
        blocked[reason] = blocked.get(reason, 0) + 1

    # the fastest point and the heaviest slot first, where the second pole is nearest the crossover
    heaviest = replace(rules, slots=[max(rules.slots, key=lambda slot: slot.load(0.0))])

    for (i1, l1, nf1), (i6, l6, nf6) in candidates(devices):
        total = OVERHEAD_A + 2 * i1 + 2 * i6
        if total > rules.current + 1e-12 or (best and total > level + 1e-12):
            break
        key = (i1, l1, nf1)
        if key not in stage_one:
            stage_one[key] = screen_first(devices, key, rules, factors)
        if isinstance(stage_one[key], str):
            block(stage_one[key])
            continue
        design = Design(i1, l1, nf1, i6, l6, nf6, stage_one[key])
        reason = screen_second(devices, design, rules, factors)
        if reason:
            block(reason)
            continue
        gm6 = second_stage(devices, NOISE_POINT, design)["m6"]["gm"]
        for kz in NULLING:
            rz_um = round(max(resistor_length(factors, kz / gm6), RZ_MIN_UM), 2)
            one = replace(design, rz_um=rz_um)
            tried += 1
            try:
                quick = {FASTEST: evaluate_point(devices, FASTEST, one, heaviest, factors)}
                missed = failed(margins(quick, one, heaviest))
                if missed:
                    block(missed[0])
                    if any(name.startswith("p2_") for name in missed):
                        break
                    continue
                found = evaluate(devices, one, rules, factors)
            except SizingError as error:
                block(str(error).split(" at ")[0])
                continue
            rows = margins(found, one, rules)
            if failed(rows):
                block(failed(rows)[0])
                continue
            if best is None or score(rows) > best[2]:
                best, level = (one, found, score(rows), rows), total
    if best is None:
        common = max(blocked, key=blocked.get) if blocked else "no candidate"
        raise SizingError(f"no design within {rules.current * 1e6:.0f} uA meets every rule; the rule that stops most "
                          f"candidates is {common} ({blocked.get(common, 0)} of them)")
    design, found, _, rows = best
    if log:
        log(f"sizer: {tried} designs solved, least current {design.current * 1e6:.1f} uA")
    return design, found, rows
