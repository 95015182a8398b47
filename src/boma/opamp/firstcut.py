import argparse
import math
import sys
from pathlib import Path

from .. import kit, spice
from . import netlist, oppoint, topology

FIRST_CUT = "tests/cases/opamp_shared_first_cut.sizes.toml"  # the hand-sized design that the sizer replaced
ALPHA = math.log(2 ** 12)
SLOT_CLOSED_S = 195.3125e-9 / 3 - 2e-9
CAPSETS = {"i2": (0.25e-12, 0.25e-12, 0.50e-12, 0.35e-12),
           "i3": (0.25e-12, 0.25e-12, 0.50e-12, 0.35e-12),
           "i4": (0.25e-12, 0.25e-12, 0.50e-12, 0.15e-12)}  # Cs, Cdac, Ci, next stage, per side
STEP_V = 0.3
MOVE_V = 1.0  # previous slot's output to this slot's final value, differential
CAPS = ("cgg", "cdd")
MIM_F_PER_UM2 = 2.0e-15
MIM_F_PER_UM = 0.38e-15


def required_gbw_hz(beta, closed_s=SLOT_CLOSED_S, alpha=ALPHA):
    return alpha / (2 * math.pi * beta * closed_s)


def required_sr_v_per_s(gbw_hz, beta, step_v):
    return 2 * math.pi * gbw_hz * beta * step_v


def mim_farads(device):
    return MIM_F_PER_UM2 * device.w * device.l + MIM_F_PER_UM * 2 * (device.w + device.l)


def deck(cell, netlist_text, corner):
    text = oppoint.deck(cell, netlist_text, corner)
    extra = []
    for device in cell.devices:
        if device.is_fet:
            for quantity in CAPS:
                extra.append(f"let {device.name}_{quantity} = {oppoint._probe(device)}[{quantity}]")
                extra.append(f"print {device.name}_{quantity}")
    return text.replace("let idd_ua", "\n".join(extra) + "\nlet idd_ua")


def predict(cell, values):
    def get(name, quantity):
        return abs(values[f"{name}_{quantity}"])

    cc = mim_farads(cell.device("cca"))
    gm1, gm6 = get("m1a", "gm"), get("m6a", "gm")
    tail, sink, fold = get("m5", "id"), get("m7a", "id"), get("m8a", "id")
    cin = get("m1a", "cgg")
    c1 = get("m6a", "cgg") + get("m4a", "cdd") + get("m9a", "cdd")
    sense = mim_farads(cell.device("csa"))
    cout = get("m6a", "cdd") + get("m7a", "cdd") + sense
    gbw = gm1 / (2 * math.pi * cc)
    rows = []
    for slot, (cs, cdac, ci, cnext) in CAPSETS.items():
        beta = ci / (ci + cs + cdac + cin)
        load = cnext + cout + (1 - beta) * ci
        # Cc returns to the fold node, so the cascode buffers it and no feedforward zero appears
        p2 = gm6 * cc / (2 * math.pi * c1 * (load + cc))
        slew = 2 * min(min(tail / 2, fold) / cc, sink / (load + cc))  # differential, both sides moving
        need_gbw = required_gbw_hz(beta)
        rows.append({
            "slot": slot, "beta": beta, "cl_pf": load * 1e12, "gbw_mhz": gbw / 1e6, "need_gbw_mhz": need_gbw / 1e6,
            "p2_mhz": p2 / 1e6, "p2_over_beta_gbw": p2 / (beta * gbw),
            "pm_deg": 90 - math.degrees(math.atan(beta * gbw / p2)),
            "sr_v_per_us": slew / 1e6, "need_sr_v_per_us": required_sr_v_per_s(need_gbw, beta, STEP_V) / 1e6,
            "t_slew_ns": MOVE_V / slew * 1e9,
            "tau_ns": 1e9 / (2 * math.pi * beta * gbw)})
    return {"gm1_us": gm1 * 1e6, "gm1_over_id": gm1 / (tail / 2), "gm6_us": gm6 * 1e6, "gm6_over_id": gm6 / sink,
            "cin_ff": cin * 1e15, "c1_ff": c1 * 1e15, "cout_ff": cout * 1e15, "cc_ff": cc * 1e15,
            "idd_ua": values["idd_ua"], "slots": rows}


def table(corners, folder):
    cell = topology.load(FIRST_CUT)
    text = "\n".join(netlist.lines(cell)) + "\n"
    tasks = [(deck(cell, text, corner), Path(folder) / corner.name, "hand") for corner in corners]
    results = spice.run_many(tasks)
    found = {}
    for corner, values in zip(corners, results):
        found[corner.name] = predict(cell, values)
        found[corner.name]["headroom_mv"] = oppoint.worst(oppoint.points(cell, values, corner.name)).margin * 1e3
    return found


def markdown(found):
    lines = ["| corner | gm1 (uS) | gm1/ID | gm6 (uS) | Cin (fF) | C1 (fF) | Cout (fF) | idd (uA) | worst Vds-Vdsat (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, one in found.items():
        lines.append(f"| {name} | {one['gm1_us']:.0f} | {one['gm1_over_id']:.1f} | {one['gm6_us']:.0f} | {one['cin_ff']:.0f} | "
                     f"{one['c1_ff']:.0f} | {one['cout_ff']:.0f} | {one['idd_ua']:.0f} | {one['headroom_mv']:.0f} |")
    lines += ["", "| corner | slot | beta | CL (pF) | GBW (MHz) | GBW needed (MHz) | p2 (MHz) | p2/(beta GBW) | PM (deg) | "
              "SR diff. (V/us) | SR needed (V/us) | slew of the move (ns) | tau (ns) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, one in found.items():
        for row in one["slots"]:
            lines.append(f"| {name} | {row['slot']} | {row['beta']:.3f} | {row['cl_pf']:.2f} | {row['gbw_mhz']:.1f} | "
                         f"{row['need_gbw_mhz']:.1f} | {row['p2_mhz']:.0f} | {row['p2_over_beta_gbw']:.2f} | {row['pm_deg']:.1f} | "
                         f"{row['sr_v_per_us']:.0f} | {row['need_sr_v_per_us']:.1f} | {row['t_slew_ns']:.1f} | {row['tau_ns']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.opamp.firstcut")
    parser.add_argument("--folder", default="build/runs/firstcut")
    arguments = parser.parse_args(argv)
    corners = [kit.signoff_corner(process, 27) for process in kit.PROCESSES]
    sys.stdout.write(markdown(table(corners, arguments.folder)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
