import math
from pathlib import Path

from .. import kit, spice
from ..bench.run import compose
from ..gmid import sizer

SETTLE = Path("benches/opamp_shared/settle.sp")
SLEWING = math.atanh(0.9)  # the first stage slews while its pair steers more than 90 % of the tail
SLOTS = ("i2", "i3", "i4")
STATES = (1, 2, 3)
SLEW_SHARE_MAX = 0.30


class MacroError(RuntimeError):
    pass


def subckt(figures, design, parasitic=sizer.PARASITIC_F):
    """A two-stage macro-model of the sized op-amp at one point: a tanh pair into the Miller node, the nulling
    resistor and Cc, and a second stage that sinks freely but sources at most its PMOS current. The common mode
    is held by an ideal servo, so only the differential settling is modelled. Ideal elements are its purpose;
    it is never a cell."""
    dev = figures.devices
    m1, m3, m3c, m6, m7 = (dev[name] for name in ("m1", "m3", "m3c", "m6", "m7"))
    g1 = m1["gds"] + m3["gds"] * m3c["gds"] / (m3c["gm"] + m3c["gmb"] + m3c["gds"])
    c1 = m1["cdb"] + m1["cgd"] + m3c["cgd"] + m3c["cdb"] + m6["cgs"] + parasitic
    cout = m6["cdb"] + m7["cdb"] + m7["cgd"] + figures.csense + parasitic
    gout = m6["gds"] + m7["gds"]
    i1, i6, gm1, gm6 = design.i1, design.i6, m1["gm"], m6["gm"]
    arg = f"{gm1:.6g}*(v(inp)-v(inn))/{2 * i1:.6g}"
    lines = [f"* two-stage macro-model of the sized design at {figures.point[0]} {figures.point[1]:g} C",
             ".subckt opamp_shared inp inn outp outn vcm ibias vdd vss",
             "Rbias ibias vss 1e6", f"Cina inp vss {m1['cgg']:.6g}", f"Cinb inn vss {m1['cgg']:.6g}",
             "Vbias v0 vss 0.6",
             f"Bda s1n vss i={i1:.6g}*tanh({arg})", f"Bdb s1p vss i=-{i1:.6g}*tanh({arg})",
             f"R1a s1n v0 {1 / g1:.6g}", f"R1b s1p v0 {1 / g1:.6g}",
             f"C1a s1n vss {c1:.6g}", f"C1b s1p vss {c1:.6g}",
             f"Rza s1n za {figures.rz:.6g}", f"Rzb s1p zb {figures.rz:.6g}",
             f"Cca za outp {figures.cc:.6g}", f"Ccb zb outn {figures.cc:.6g}",
             f"Cgda s1n outp {m6['cgd']:.6g}", f"Cgdb s1p outn {m6['cgd']:.6g}",
             f"B6a outp vss i=max({gm6:.6g}*(v(s1n)-0.6),-{i6:.6g})",
             f"B6b outn vss i=max({gm6:.6g}*(v(s1p)-0.6),-{i6:.6g})",
             f"Roa outp vcm {1 / gout:.6g}", f"Rob outn vcm {1 / gout:.6g}",
             f"Coa outp vss {cout:.6g}", f"Cob outn vss {cout:.6g}",
             "Bcma outp vss i=0.01*((v(outp)+v(outn))/2-v(vcm))",
             "Bcmb outn vss i=0.01*((v(outp)+v(outn))/2-v(vcm))",
             "* seconds spent slewing, as a voltage",
             f"Bslew vss slewing i=u(abs({arg})-{SLEWING:.6g})", "Cslew slewing vss 1", "Rslew slewing vss 1e15",
             ".ends opamp_shared"]
    return "\n".join(lines) + "\n"


def measures():
    lines = []
    for k in (2, 3, 4):
        for j in STATES:
            lines += [f"let topen = tstart{j}+tslot-2n",
                      f"meas tran slew_a_i{k}_{j} find v(xamp{k}.slewing) at=$&tstart{j}",
                      f"meas tran slew_b_i{k}_{j} find v(xamp{k}.slewing) at=$&topen",
                      f"let slew_ns_i{k}_{j} = (slew_b_i{k}_{j}-slew_a_i{k}_{j})*1e9",
                      f"print slew_ns_i{k}_{j}"]
    return lines


def deck(macro_path, corner):
    text = compose(SETTLE, macro_path, corner)
    head, found, tail = text.rpartition(".endc")
    if not found:
        raise MacroError(f"{SETTLE} has no control block")
    return head + "\n".join(measures()) + "\n.endc" + tail


def results(values, window_s):
    """Per slot, the slowest state's settling and the largest share of the slot spent slewing."""
    out = {}
    for slot in SLOTS:
        try:
            settle = max(values[f"t_settle_ns_{slot}_{j}"] for j in STATES)
            slewing = max(values[f"slew_ns_{slot}_{j}"] for j in STATES)
        except KeyError as error:
            raise MacroError(f"the macro-model run printed no {error}") from None
        if not all(math.isfinite(x) and x >= 0 for x in (settle, slewing)):
            raise MacroError(f"slot {slot}: settling {settle!r} ns or slewing {slewing!r} ns is not a figure")
        out[slot] = {"settle_ns": settle, "slewing_ns": slewing, "slew_share": slewing * 1e-9 / window_s}
    return out


def settle(figures, design, folder, window_s):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "macro.spice"
    path.write_text(subckt(figures, design))
    values = spice.run(deck(path, kit.Corner()), folder, "macro")
    return results(values, window_s)
