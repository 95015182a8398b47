import argparse
import sys
from pathlib import Path

from ..opamp import topology
from . import magic
from .magic import (COLUMN_PITCH_UM, COLUMN_UM, LANE_UM, Layout, LayoutError, Row, common_centroid, draw_row,
                    fingers_of, mim, resistor, resistor_length, snap, tap_ring, tap_strip)

ROW_GAP_UM = 2.2  # room for a tap strip between rows
ROW_LIMIT_UM = 60.0
WELL_MARGIN_UM = 0.8
RING_UM = 0.6
RES_PITCH_UM = 2.8
RES_SLOTS_UM = (0.55, 1.05, 1.55, 2.05)
RES_COLUMN_GAP_UM = 3.0
CAP_GAP_UM = 2.0
CAP_CLEARANCE_UM = 1.7  # metal3 of another net keeps 1.34 um from a MIM cap
SUPPLIES = ("vdd", "vss")


def twins(devices):
    """Pairs named STEMa and STEMb of one kind and size, the a side first."""
    by_name = {device.name: device for device in devices}
    found = []
    for device in devices:
        other = by_name.get(device.name[:-1] + "b")
        if not device.name.endswith("a") or not other:
            continue
        if (other.kind, other.l, other.w, other.nf, other.segments) == (device.kind, device.l, device.w, device.nf,
                                                                        device.segments):
            found.append((device, other))
    return found


def differential_pairs(fets):
    """Two equal devices sharing a source that is not a supply, with different gates."""
    found, used = [], set()
    for one in fets:
        for other in fets:
            if one is other or one.name in used or other.name in used:
                continue
            if (one.kind, one.l, one.w, one.nf) == (other.kind, other.l, other.w, other.nf) and \
                    one.nets["s"] == other.nets["s"] not in SUPPLIES and one.nets["g"] != other.nets["g"]:
                pair = (one, other) if one.name < other.name else (other, one)
                found.append(pair)
                used.update((one.name, other.name))
    return found


def chunks(count, most):
    """Split count fingers into near-equal parts of at most most."""
    parts = max(1, -(-count // max(1, most)))
    return [count // parts + (index < count % parts) for index in range(parts)]


def finger_pitch(device):
    return device.l + magic.SD_UM


def rows_of(cell, limit=ROW_LIMIT_UM):
    """Rows of NMOS and PMOS fingers: each differential pair on its own common-centroid row, then the rest packed
    with twins mirrored about the centre, singles in the middle, and devices of one gate and length kept together."""
    fets = [device for device in cell.devices if device.is_fet]
    pairs = differential_pairs(fets)
    in_pairs = {device.name for pair in pairs for device in pair}
    mirrored_twins = [(a, b) for a, b in twins(fets) if a.name not in in_pairs]
    in_twins = {device.name for pair in mirrored_twins for device in pair}
    items = []
    for a, b in mirrored_twins:
        for size in chunks(a.nf, int((limit / 2 - 2) // finger_pitch(a))):
            items.append(("twin", a, b, size))
    for device in fets:
        if device.name not in in_pairs and device.name not in in_twins:
            for size in chunks(device.nf, int((limit - 4) // finger_pitch(device))):
                items.append(("single", device, None, size))
    items.sort(key=lambda item: (item[1].l, item[1].nets["g"], item[0] == "single"))
    rows = {"nfet": [], "pfet": []}
    for a, b in pairs:
        rows[a.kind].append((f"{a.name} {b.name}", Row(a.kind, common_centroid(a, b), top_gates=(a.nets["g"],))))
    for kind in rows:
        packed, width = [], 0.0
        for item in (item for item in items if item[1].kind == kind):
            size = (item[3] * finger_pitch(item[1]) + 0.7) * (2 if item[0] == "twin" else 1)
            if packed and width + size > limit:
                rows[kind].append(assemble(kind, packed))
                packed, width = [], 0.0
            packed.append(item)
            width += size
        if packed:
            rows[kind].append(assemble(kind, packed))
    return rows["nfet"], rows["pfet"]


def assemble(kind, items):
    left, middle, right = [], [], []
    for form, a, b, size in items:
        if form == "twin":
            left = fingers_of(a, size) + left
            right = right + fingers_of(b, size, flip=size % 2 == 1)
        else:
            middle += fingers_of(a, size)
    title = " ".join(dict.fromkeys(item[1].name + (" " + item[2].name if item[2] else "") for item in items))
    return title, Row(kind, left + middle + right)


def place_rows(layout, rows, y):
    boxes, strips = [], []
    for title, row in rows:
        layout.comment(f"ROW {title.upper()}")
        probe = Layout("probe")
        box, _ = draw_row(probe, row, 0.0, 0.0)
        x0 = snap(-magic.row_width(row) / 2)
        y0 = snap(y - box[1])
        box, _ = draw_row(layout, row, x0, y0)
        if boxes:
            strips.append(snap((boxes[-1][3] + box[1]) / 2))
        boxes.append(box)
        y = box[3] + ROW_GAP_UM
    return boxes, strips


def resistor_bank(layout, cell, y, width):
    """Straight segments in side by side stacks, each device folded up its own stack and joined end to end in metal1.
    Twins take the outer stacks at equal heights, and singles fill the lowest stack."""
    resistors = [device for device in cell.devices if device.kind.startswith("res")]
    y += RES_PITCH_UM  # the channel under the first line may take lanes too
    step = max(resistor_length(device.l) for device in resistors) + RES_COLUMN_GAP_UM
    count = max(3, int(width // step))
    stacks = [[] for _ in range(count)]
    heights = [0] * count

    def put(stack, device):
        if stacks[stack] and stacks[stack][-1].kind != device.kind:
            heights[stack] += 1
        stacks[stack].append(device)
        start = heights[stack]
        heights[stack] += device.segments
        return start

    starts = {}
    pairs = twins(resistors)
    in_pairs = {device.name for pair in pairs for device in pair}
    for a, b in pairs:
        line = max(heights[0], heights[-1])
        heights[0] = heights[-1] = line
        starts[a.name] = (0, put(0, a))
        starts[b.name] = (count - 1, put(count - 1, b))
        heights[0] = heights[-1] = max(heights[0], heights[-1])
    for device in sorted((device for device in resistors if device.name not in in_pairs), key=lambda d: -d.segments):
        stack = min(range(count), key=lambda index: (heights[index], abs(index - count // 2)))
        starts[device.name] = (stack, put(stack, device))

    # SEGMENTS
    lanes_used = {}
    terminals = []
    joins = {}
    for device in resistors:
        stack, start = starts[device.name]
        length = resistor_length(device.l)
        x_left = snap((stack - (count - 1) / 2) * step - length / 2)
        ends = []
        for segment in range(device.segments):
            line_y = snap(y + (start + segment) * RES_PITCH_UM)
            layout.comment(f"{device.name} segment {segment + 1} of {device.segments} l {device.l}")
            left, right = resistor(layout, device.kind, x_left, line_y, device.l)
            ends.append((left, right, line_y))
        for segment in range(device.segments - 1):
            left, right, y1 = ends[segment]
            x = right if segment % 2 == 0 else left
            layout.rect("metal1", x - 0.15, y1 - 0.125, x + 0.15, ends[segment + 1][2] + 0.125)
            joins.setdefault(device.name, []).append((segment, x))
        joins.setdefault(device.name, [])
        last = device.segments - 1
        free = ends[last][1] if last % 2 == 0 else ends[last][0]
        terminals.append((device.nets["p"], ends[0][0], start))
        terminals.append((device.nets["n"], free, start + last))

    # TERMINAL LANES
    # A channel is the space above a line. A jog to a lane must not share its channel and x with a join or another jog.
    taken = {(starts[device.name][1] + segment, round(x, 3)) for device in resistors for segment, x in joins[device.name]}
    for net, x, line in terminals:
        for channel in (line, line - 1):
            slot = lanes_used.get(channel, 0)
            if slot < len(RES_SLOTS_UM) and (channel, round(x, 3)) not in taken:
                break
        else:
            raise LayoutError(f"no free lane for the resistor end at line {line}")
        lanes_used[channel] = slot + 1
        taken.add((channel, round(x, 3)))
        line_y = snap(y + line * RES_PITCH_UM)
        lane_y = snap(y + channel * RES_PITCH_UM + RES_SLOTS_UM[slot])
        layout.rect("metal1", x - 0.15, min(line_y, lane_y) - LANE_UM / 2, x + 0.15, max(line_y, lane_y) + LANE_UM / 2)
        layout.via1(x, lane_y)
        layout.lane(net, lane_y, x - 0.3, x + 0.3)
    return y + max(heights) * RES_PITCH_UM + 1.0


def capacitor_band(layout, cell, y):
    """Caps in one line, mirrored about the centre, each with its own bottom plate tab and top plate drop."""
    caps = [device for device in cell.devices if device.kind == "mim"]
    pairs = twins(caps)
    in_pairs = {device.name for pair in pairs for device in pair}
    order = [(a, "left") for a, _ in pairs] + [(device, "right") for device in caps if device.name not in in_pairs]
    order += [(b, "right") for _, b in reversed(pairs)]
    tab = 2.2
    widths = [one.w + tab + 0.2 for one, _ in order]
    x = -(sum(widths) + CAP_GAP_UM * (len(order) - 1)) / 2
    bottom = snap(y + CAP_CLEARANCE_UM + 0.5)
    reserved = []
    for (one, side), width in zip(order, widths):
        layout.comment(f"{one.name} mim w {one.w} l {one.l}")
        x1 = snap(x + (tab if side == "left" else 0.2))
        tab_x, top_x, plate = mim(layout, x1, bottom, one.w, one.l, side)
        reserved.append((one.nets["bottom"], tab_x, plate[1] + 0.5, None))
        reserved.append((one.nets["top"], top_x, bottom - CAP_CLEARANCE_UM, bottom + 0.5))
        x += width + CAP_GAP_UM
    return reserved, bottom + max(one.l for one, _ in order) + 0.2


def net_pairs(cell):
    """Nets that twin devices hold on the same terminal, such as the two drains of a mirrored pair."""
    found = []
    for a, b in twins(cell.devices):
        for terminal, net in a.nets.items():
            pair = (net, b.nets[terminal])
            if pair[0] != pair[1] and pair not in found and not {*pair} & {net for known in found for net in known}:
                found.append(pair)
    return found


def allocate_columns(layout, fixed, pairs):
    """Home columns on a fixed pitch, pairs mirrored about x = 0, clear of the capacitor columns."""
    taken = [x for _, x, _, _ in fixed]
    columns = {}
    for net, x, top, plate in fixed:
        column = layout.column(net, x)
        column.top, column.plate = top, plate
        columns.setdefault(net, []).append(column)

    def free(x):
        return all(abs(x - other) >= COLUMN_PITCH_UM - 1e-6 for other in taken)

    def take(net, x):
        taken.append(x)
        columns.setdefault(net, []).append(layout.column(net, x))

    centres = {}
    for lane in layout.lanes:
        centres.setdefault(lane.net, []).append((lane.x1 + lane.x2) / 2)
    for a, b in pairs:
        if a not in centres or b not in centres or a in columns:
            continue
        want = abs(sum(centres[a]) / len(centres[a]) - sum(centres[b]) / len(centres[b])) / 2
        start = max(1, round(want / COLUMN_PITCH_UM))
        for step in range(400):
            for slot in (start + step, start - step):
                if slot >= 1 and free(slot * COLUMN_PITCH_UM) and free(-slot * COLUMN_PITCH_UM):
                    side = -1 if sum(centres[a]) <= sum(centres[b]) else 1
                    take(a, side * slot * COLUMN_PITCH_UM)
                    take(b, -side * slot * COLUMN_PITCH_UM)
                    break
            else:
                continue
            break
    for net in sorted(centres):
        if net in columns:
            continue
        want = round(sum(centres[net]) / len(centres[net]) / COLUMN_PITCH_UM)
        for step in range(400):
            slot = next((slot for slot in (want + step, want - step) if free(slot * COLUMN_PITCH_UM)), None)
            if slot is not None:
                take(net, slot * COLUMN_PITCH_UM)
                break
    return columns


def route(layout, columns, p_ring, n_ring):
    """Run every lane over every column of its net, and tie the rails to their rings."""
    for lane in layout.lanes:
        if lane.net not in columns:
            raise LayoutError(f"net {lane.net} has no column")
        for column in columns[lane.net]:
            lane.cover(column.x - 0.3)
            lane.cover(column.x + 0.3)
            column.cover(lane.y)
    rings = {"vss": p_ring, "vdd": n_ring}
    for lane in layout.lanes:
        ring = rings.get(lane.net)
        if ring and ring[1] < lane.y < ring[3]:
            for x in (ring[0] + RING_UM / 2, ring[2] - RING_UM / 2):
                lane.cover(x - 0.3)
                lane.cover(x + 0.3)
                layout.via1(x, lane.y)
        layout.rect("metal2", lane.x1, lane.y - LANE_UM / 2, lane.x2, lane.y + LANE_UM / 2)
    for net in sorted(columns):
        for column in columns[net]:
            top = max(column.y2 + 0.2, column.y1 + 0.6)  # at least the metal3 minimum area
            if column.top is not None:
                top = max(top, column.top)
            layout.rect("metal3", column.x - COLUMN_UM / 2, column.y1 - 0.2, column.x + COLUMN_UM / 2, top)
            for lane in layout.lanes:
                if lane.net == net:
                    layout.via2(column.x, lane.y)
            if column.plate is not None:
                layout.via3(column.x, column.top - 0.2)
                layout.rect("metal4", column.x - 0.3, column.top - 0.4, column.x + 0.3, column.plate)


def build(cell):
    layout = Layout(cell.name)
    layout.comment(f"DEVICES {' '.join(device.name for device in cell.devices)}")
    nmos, pmos = rows_of(cell)

    # NMOS ROWS
    nboxes, nstrips = place_rows(layout, nmos, 0.0)

    # PMOS ROWS IN THEIR WELL
    well_y = max(box[3] for box in nboxes) + 1.5
    ring_y = well_y + 0.25
    pboxes, pstrips = place_rows(layout, pmos, ring_y + RING_UM + WELL_MARGIN_UM)
    half = max(max(abs(box[0]), abs(box[2])) for box in pboxes) + WELL_MARGIN_UM + RING_UM
    n_ring = (snap(-half), ring_y, snap(half), snap(max(box[3] for box in pboxes) + WELL_MARGIN_UM + RING_UM))
    layout.comment("N TAP RING AND WELL")
    tap_ring(layout, "n", n_ring, RING_UM)
    for strip in pstrips:
        tap_strip(layout, "n", n_ring[0] + 0.1, n_ring[2] - 0.1, strip)
    layout.rect("nwell", n_ring[0] - 0.25, n_ring[1] - 0.25, n_ring[2] + 0.25, n_ring[3] + 0.25)

    # PASSIVES
    layout.comment("RESISTORS")
    top = resistor_bank(layout, cell, n_ring[3] + 2.5, n_ring[2] - n_ring[0])
    layout.comment("CAPACITORS")
    fixed, top = capacitor_band(layout, cell, top)

    # ROUTING
    columns = allocate_columns(layout, fixed, net_pairs(cell))
    xs = [column.x for net in columns for column in columns[net]]
    x1 = min([layout.extent[0]] + xs) - 1.5
    x2 = max([layout.extent[2]] + xs) + 1.5
    width = max(-x1, x2)
    p_ring = (snap(-width - RING_UM), snap(layout.extent[1] - 1.5 - RING_UM), snap(width + RING_UM), snap(top + 1.5 + RING_UM))
    layout.comment("P TAP RING")
    tap_ring(layout, "p", p_ring, RING_UM)
    for strip in nstrips:
        tap_strip(layout, "p", p_ring[0] + 0.1, p_ring[2] - 0.1, strip)
    layout.comment("LANES AND COLUMNS")
    route(layout, columns, p_ring, n_ring)

    # PORT LABELS
    for port in cell.ports:
        if port == "vss":
            layout.label(port, "metal1", p_ring[0], p_ring[1], p_ring[0] + RING_UM, p_ring[1] + RING_UM)
        elif port == "vdd":
            layout.label(port, "metal1", n_ring[0], n_ring[1], n_ring[0] + RING_UM, n_ring[1] + RING_UM)
        else:
            column = min(columns[port], key=lambda column: column.y1)
            layout.label(port, "metal3", column.x - COLUMN_UM / 2, column.y1 - 0.2, column.x + COLUMN_UM / 2, column.y1 + 0.2)
    return layout, p_ring


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.layout.opamp_shared",
                                     description="Draw opamp_shared in Magic from its sizes file and write the GDS.")
    parser.add_argument("--sizes", default="cells/opamp_shared.sizes.toml")
    parser.add_argument("--tcl", default="build/layout/opamp_shared.tcl")
    parser.add_argument("--gds", default="build/gds/opamp_shared.gds")
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl and do not run Magic")
    args = parser.parse_args(argv)
    try:
        cell = topology.load(args.sizes)
        layout, ring = build(cell)
        tcl, gds = Path(args.tcl), Path(args.gds).resolve()
        tcl.parent.mkdir(parents=True, exist_ok=True)
        gds.parent.mkdir(parents=True, exist_ok=True)
        tcl.write_text(layout.tcl(gds))
        print(f"wrote {tcl}; cell {ring[2] - ring[0]:.2f} x {ring[3] - ring[1]:.2f} um")
        if not args.tcl_only:
            magic.run_magic(tcl, gds, tcl.parent)
            print(f"wrote {args.gds}")
    except (topology.SizingError, LayoutError, KeyError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
