import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.005

# RULE VALUES (um)
SD_UM = 0.29  # source and drain length of a finger, as the kit's generator draws it
CONTACT_UM = 0.17
ENDCAP_UM = 0.13
BAR_GAP_UM = 0.34  # poly endcap plus poly spacing, so a bar clears fingers that end short of it
BAR_UM = 0.33
DIFF_BREAK_UM = 0.4
STRIP_UM = 0.26
LANE_UM = 0.32
LANE_PITCH_UM = 0.7
COLUMN_UM = 0.4
COLUMN_PITCH_UM = 0.9
VIA1_UM = 0.26
VIA2_UM = 0.28
VIA3_UM = 0.32

# MAGIC TYPES
MOS_TYPES = {
    "nfet": {"diff": "ndiff", "gate": "nmoslvt", "contact": "ndiffc"},
    "pfet": {"diff": "pdiff", "gate": "pmoslvt", "contact": "pdiffc"},
}
TAP_TYPES = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}
RES_BODY = {"res_high": "ppolyres", "res_xhigh": "xpolyres"}


class LayoutError(RuntimeError):
    pass


def units(value):
    return int(round(value / GRID_UM))


def snap(value):
    return units(value) * GRID_UM


@dataclass
class Lane:
    """A horizontal metal2 track of one net."""
    net: str
    y: float
    x1: float
    x2: float

    def cover(self, x):
        self.x1, self.x2 = min(self.x1, x), max(self.x2, x)


@dataclass
class Column:
    """A vertical metal3 track of one net."""
    net: str
    x: float
    y1: float = None
    y2: float = None
    top: float = None  # a column that rises to a capacitor ends here
    plate: float = None  # and runs on in metal4 to this height

    def cover(self, y):
        self.y1 = y if self.y1 is None else min(self.y1, y)
        self.y2 = y if self.y2 is None else max(self.y2, y)


@dataclass
class Layout:
    name: str
    lines: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    extent: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])
    touched: bool = False

    def comment(self, text):
        self.lines.append(f"# {text}")

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((units(x1), units(x2)))
        y1, y2 = sorted((units(y1), units(y2)))
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"empty {layer} box at {x1 * GRID_UM:.3f} {y1 * GRID_UM:.3f}")
        self.lines.append(f"box values {x1} {y1} {x2} {y2}")
        self.lines.append(f"paint {layer}")
        box = [x1 * GRID_UM, y1 * GRID_UM, x2 * GRID_UM, y2 * GRID_UM]
        if not self.touched:
            self.extent, self.touched = box, True
        else:
            self.extent = [min(self.extent[0], box[0]), min(self.extent[1], box[1]),
                           max(self.extent[2], box[2]), max(self.extent[3], box[3])]

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def label(self, text, layer, x1, y1, x2, y2):
        self.lines.append(f"box values {units(x1)} {units(y1)} {units(x2)} {units(y2)}")
        self.lines.append(f"label {text} center {layer}")

    # VIAS
    def via1(self, x, y):
        self.square("via1", x, y, VIA1_UM)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2_UM)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3_UM)

    # TRACKS
    def lane(self, net, y, x1, x2):
        lane = Lane(net, y, min(x1, x2), max(x1, x2))
        self.lanes.append(lane)
        return lane

    def column(self, net, x):
        column = Column(net, x)
        self.columns.append(column)
        return column

    def tcl(self, gds):
        head = ["drc off", "snap internal", f"load {self.name}"]
        tail = ["box values 0 0 0 0", "select top cell", f"save {self.name}",
                f"gds write {gds}", 'puts "GDS WRITTEN"', "quit -noprompt"]
        return "\n".join(head + self.lines + tail) + "\n"


# DEVICE ROWS
@dataclass
class Finger:
    device: str  # "" for a dummy
    gate: str
    left: str
    right: str
    w: float
    l: float


def fingers_of(device, count=None, flip=False):
    """Alternating fingers of one device, starting from its source unless flipped."""
    count = device.nf if count is None else count
    source, drain = device.nets["s"], device.nets["d"]
    first, second = (drain, source) if flip else (source, drain)
    found = []
    for index in range(count):
        left, right = (first, second) if index % 2 == 0 else (second, first)
        found.append(Finger(device.name, device.nets["g"], left, right, device.w, device.l))
    return found


def common_centroid(a, b):
    """Units of two fingers sharing a drain, ordered ABBA ABBA ... so both halves share one centroid."""
    units_a = [fingers_of(a, 2)] * (a.nf // 2) + ([fingers_of(a, 1)] if a.nf % 2 else [])
    units_b = [fingers_of(b, 2)] * (b.nf // 2) + ([fingers_of(b, 1)] if b.nf % 2 else [])
    order, turn = [], 0
    while units_a or units_b:
        pick = "ABBA"[turn % 4]
        turn += 1
        source = units_a if (pick == "A" and units_a) or not units_b else units_b
        order.extend(source.pop(0))
    return order


@dataclass
class Row:
    """One diffusion row of fingers, gate bars above and below, and metal2 lanes."""
    kind: str
    fingers: list
    top_gates: tuple = ()

    def with_dummies(self):
        first, last = self.fingers[0], self.fingers[-1]
        left = Finger("", first.left, first.left, first.left, first.w, first.l)
        right = Finger("", last.right, last.right, last.right, last.w, last.l)
        return [left, *self.fingers, right]


def draw_row(layout, row, x0, y0):
    """Draw a row with its lower left diffusion corner at (x0, y0). Returns the row's box and lanes by net."""
    types = MOS_TYPES[row.kind]
    fingers = row.with_dummies()
    wmax = max(finger.w for finger in fingers)

    # PLACE REGIONS AND GATES
    regions, gates, pieces = [], [], []
    x = x0
    piece_start = x
    for index, finger in enumerate(fingers):
        if index == 0:
            regions.append((x, fingers[0].left, finger.w))
            x += SD_UM
        else:
            previous = fingers[index - 1]
            if previous.right != finger.left or previous.w != finger.w:
                pieces.append((piece_start, x, previous.w))
                x += DIFF_BREAK_UM
                piece_start = x
                regions.append((x, finger.left, finger.w))
                x += SD_UM
        gates.append((x, finger))
        x += finger.l
        regions.append((x, finger.right, finger.w))
        x += SD_UM
    pieces.append((piece_start, x, fingers[-1].w))
    x_end = x

    # DIFFUSION
    for left, right, w in pieces:
        layout.rect(types["diff"], left, y0, right, y0 + w)

    # GATE LAYOUT
    top_bar = (y0 + wmax + BAR_GAP_UM, y0 + wmax + BAR_GAP_UM + BAR_UM)
    bottom_bar = (y0 - BAR_GAP_UM - BAR_UM, y0 - BAR_GAP_UM)
    runs = []  # [side, net, left, right] for each unbroken run of fingers sharing a gate bar
    previous = None
    for gx, finger in gates:
        if not finger.device:
            previous = None
            continue
        side = "top" if finger.gate in row.top_gates else "bottom"
        tops = [run for run in runs if run[0] == "top"]
        if side == "top" and tops:
            tops[-1][3] = gx + finger.l
        elif side == "bottom" and previous and previous[0] == "bottom" and previous[1] == finger.gate:
            previous[3] = gx + finger.l
        else:
            runs.append([side, finger.gate, gx, gx + finger.l])
        previous = runs[-1] if side == "bottom" else None
    if len({run[1] for run in runs if run[0] == "top"}) > 1:
        raise LayoutError("a row can take only one gate net on its top side")

    # FINGERS
    for gx, finger in gates:
        layout.comment(f"{finger.device or 'dummy'} finger w {finger.w} l {finger.l} gate {finger.gate}")
        top = y0 + finger.w + ENDCAP_UM
        bottom = y0 - ENDCAP_UM
        if not finger.device:
            bottom = bottom_bar[0]
        elif finger.gate in row.top_gates:
            top = top_bar[1]
        else:
            bottom = bottom_bar[0]
        layout.rect("poly", gx, bottom, gx + finger.l, top)
        layout.rect(types["gate"], gx, y0, gx + finger.l, y0 + finger.w)

    # SOURCE AND DRAIN CONTACTS
    for rx, net, w in regions:
        center = rx + SD_UM / 2
        layout.rect(types["contact"], center - CONTACT_UM / 2, y0 + 0.06, center + CONTACT_UM / 2, y0 + w - 0.06)
        layout.rect("locali", center - CONTACT_UM / 2, y0 - 0.02, center + CONTACT_UM / 2, y0 + w + 0.02)
        layout.rect("viali", center - CONTACT_UM / 2, y0 + 0.06, center + CONTACT_UM / 2, y0 + w - 0.06)

    # DUMMY GATES
    # Each dummy gate is tied in local interconnect to its outer diffusion, so that drain, gate and source share one net.
    for gx, finger in gates:
        if finger.device:
            continue
        outer = gx - SD_UM / 2 if gx < (x0 + x_end) / 2 else gx + finger.l + SD_UM / 2
        poly_bar(layout, gx, gx + finger.l, bottom_bar)
        near, far = sorted((outer, gx + finger.l / 2))
        layout.rect("locali", outer - CONTACT_UM / 2, bottom_bar[0] + 0.08, outer + CONTACT_UM / 2, y0)
        layout.rect("locali", near - CONTACT_UM / 2, bottom_bar[0] + 0.08, far + CONTACT_UM / 2, bottom_bar[1] - 0.08)

    # LANES
    sd_nets = sorted({net for _, net, _ in regions}, key=lambda net: [r[1] for r in regions].index(net))
    top_nets = sd_nets + sorted({run[1] for run in runs if run[0] == "top"})
    bottom_nets = list(dict.fromkeys(run[1] for run in runs if run[0] == "bottom"))
    top_lanes = {net: layout.lane(net, y0 + wmax + 1.2 + index * LANE_PITCH_UM, x_end, x0)
                 for index, net in enumerate(top_nets)}
    bottom_lanes = {net: layout.lane(net, y0 - 1.2 - index * LANE_PITCH_UM, x_end, x0)
                    for index, net in enumerate(bottom_nets)}

    # STRIPS TO THE TOP LANES
    for rx, net, w in regions:
        center = rx + SD_UM / 2
        lane = top_lanes[net]
        layout.rect("metal1", center - STRIP_UM / 2, y0, center + STRIP_UM / 2, lane.y + LANE_UM / 2)
        layout.via1(center, lane.y)

    # GATE BARS
    for side, net, left, right in runs:
        lane = (top_lanes if side == "top" else bottom_lanes)[net]
        if side == "bottom":
            poly_bar(layout, left, right, bottom_bar)
            layout.rect("viali", left + 0.08, bottom_bar[0] + 0.08, right - 0.08, bottom_bar[1] - 0.08)
            layout.rect("metal1", left + 0.05, bottom_bar[0] + 0.015, right - 0.05, bottom_bar[1] - 0.015)
            drops = []
            for drop in (snap((left + right) / 2), snap(left + 0.3), snap(right - 0.3)):
                if all(abs(drop - other) > 0.7 for other in drops):
                    drops.append(drop)
            for drop in drops:
                layout.rect("metal1", drop - 0.15, lane.y - LANE_UM / 2, drop + 0.15, bottom_bar[1] - 0.015)
                layout.via1(drop, lane.y)
        else:
            left, right = x0 - 1.1, x_end + 1.1
            poly_bar(layout, left, right, top_bar)
            for pad in (left + 0.1, right - 0.6):
                layout.rect("viali", pad + 0.08, top_bar[0] + 0.08, pad + 0.42, top_bar[1] - 0.08)
                layout.rect("metal1", pad, top_bar[0] + 0.02, pad + 0.5, lane.y + LANE_UM / 2)
                layout.via1(pad + 0.25, lane.y)
            lane.cover(left)
            lane.cover(right)

    lanes = [*top_lanes.values(), *bottom_lanes.values()]
    lowest = min([lane.y - LANE_UM / 2 for lane in lanes] + [bottom_bar[0]])
    highest = max(lane.y for lane in lanes) + LANE_UM / 2
    return (x0 - 1.1, lowest, x_end + 1.1, highest), lanes


def poly_bar(layout, left, right, bar):
    """A horizontal poly strap with a contact and local interconnect along its length."""
    layout.rect("poly", left, bar[0], right, bar[1])
    layout.rect("polycont", left + 0.08, bar[0] + 0.08, right - 0.08, bar[1] - 0.08)
    layout.rect("locali", left, bar[0] + 0.08, right, bar[1] - 0.08)


def row_width(row):
    fingers = row.with_dummies()
    width = SD_UM
    for index, finger in enumerate(fingers):
        if index and (fingers[index - 1].right != finger.left or fingers[index - 1].w != finger.w):
            width += DIFF_BREAK_UM + SD_UM
        width += finger.l + SD_UM
    return width


# TAPS
def tap_ring(layout, kind, box, width=0.6):
    """A closed tap ring whose outer edge is box, contacted up to metal1."""
    diff, contact = TAP_TYPES[kind]
    x1, y1, x2, y2 = box
    inset = (width - CONTACT_UM) / 2
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        layout.rect(diff, sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides:
        layout.rect(contact, sx1 + inset, sy1 + inset, sx2 - inset, sy2 - inset)
        layout.rect("locali", sx1 + inset - 0.08, sy1 + inset - 0.08, sx2 - inset + 0.08, sy2 - inset + 0.08)
        layout.rect("viali", sx1 + inset, sy1 + inset, sx2 - inset, sy2 - inset)
        layout.rect("metal1", sx1, sy1, sx2, sy2)


def tap_strip(layout, kind, x1, x2, y, height=0.5):
    """A straight tap strip centred on y, contacted up to metal1."""
    diff, contact = TAP_TYPES[kind]
    inset = (height - CONTACT_UM) / 2
    layout.rect(diff, x1, y - height / 2, x2, y + height / 2)
    layout.rect(contact, x1 + 0.2, y - CONTACT_UM / 2, x2 - 0.2, y + CONTACT_UM / 2)
    layout.rect("locali", x1 + 0.12, y - CONTACT_UM / 2, x2 - 0.12, y + CONTACT_UM / 2)
    layout.rect("viali", x1 + 0.2, y - CONTACT_UM / 2, x2 - 0.2, y + CONTACT_UM / 2)
    layout.rect("metal1", x1, y - height / 2 + inset - 0.06, x2, y + height / 2 - inset + 0.06)


# PASSIVES
RES_CONTACT_UM = 2.16  # the kit generator's end contact length


def resistor(layout, kind, x_left, y, l):
    """A straight horizontal poly resistor of drawn length l centred on y. Returns the x of both end contacts."""
    body = l - 0.16
    half = 0.175
    xl_end = x_left + RES_CONTACT_UM
    xr_end = xl_end + body
    layout.rect("xpolycontact", x_left, y - half, xl_end, y + half)
    layout.rect(RES_BODY[kind], xl_end, y - half, xr_end, y + half)
    layout.rect("xpolycontact", xr_end, y - half, xr_end + RES_CONTACT_UM, y + half)
    for start, end in ((x_left + 0.09, xl_end - 0.085), (xr_end + 0.085, xr_end + RES_CONTACT_UM - 0.09)):
        layout.rect("viali", start, y - 0.095, end, y + 0.095)
        layout.rect("metal1", start - 0.06, y - 0.125, end + 0.06, y + 0.125)
    return (x_left + xl_end) / 2, (xr_end + xr_end + RES_CONTACT_UM) / 2


def resistor_length(l):
    return l - 0.16 + 2 * RES_CONTACT_UM


def mim(layout, x1, y1, w, l, tab_side):
    """A MIM capacitor w x l with its corner at (x1, y1); the bottom plate has a tab on tab_side for its own column.
    Returns the x of the bottom plate tab and of the top plate centre."""
    x2, y2 = x1 + w, y1 + l
    tab = 2.0
    plate = [x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2]
    if tab_side == "left":
        plate[0] = x1 - tab
    else:
        plate[2] = x2 + tab
    layout.rect("metal3", *plate)
    layout.rect("mimcap", x1, y1, x2, y2)
    layout.rect("mimcapcontact", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    layout.rect("metal4", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    tab_x = x1 - tab + 0.45 if tab_side == "left" else x2 + tab - 0.45
    return snap(tab_x), snap((x1 + x2) / 2), plate


# MAGIC
def run_magic(tcl_path, gds_path, work_dir, timeout=900):
    """Run the Tcl in batch Magic and insist that the GDS comes out."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"no Magic startup file at {rcfile}")
    gds_path = Path(gds_path)
    if gds_path.exists():
        gds_path.unlink()
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)

    # Magic loads a saved cell of the same name and would paint over it, so clear earlier output first.
    for old in work_dir.glob("*.mag"):
        old.unlink()
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(tcl_path).resolve())]
    try:
        done = subprocess.run(command, cwd=work_dir, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic took more than {timeout} s") from error
    log = done.stdout + done.stderr
    (work_dir / "magic.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.startswith(("Error", "Unrecognized layer")) or "error parsing" in line.lower()]
    if done.returncode != 0 or errors or "GDS WRITTEN" not in log:
        raise LayoutError(f"magic failed (exit {done.returncode}): " + " | ".join(errors[:5] or log.splitlines()[-5:]))
    if not gds_path.is_file() or gds_path.stat().st_size == 0:
        raise LayoutError(f"magic wrote no GDS at {gds_path}")
    return log
