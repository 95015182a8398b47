import argparse
import json
import math
import sys
from pathlib import Path

from .. import kit, spice
from ..bench.run import cell_text
from ..gmid import sizer
from ..loop import load as load_plan

TOLERANCE = 0.15
POINT = sizer.NOISE_POINT
STEP_V = 2.4  # differential, on the bottom plates of Cs and Cdac
WINDOW = (0.2, 0.6)  # of the output's move, where the slope is read while the op-amp slews
RISE_S = 1e-9
STOP_S = 300e-9


class CheckError(RuntimeError):
    pass


def design_of(report):
    try:
        entry = report["design"]
        return sizer.Design(entry["i1_a"], entry["l1_um"], entry["nf1"], entry["i6_a"], entry["l6_um"], entry["nf6"],
                            entry["cc_um"], entry["rz_um"])
    except (KeyError, TypeError) as error:
        raise CheckError(f"the sizing report has no design ({error})") from None


def predicted(design, rules, tables, factors=None):
    """The sizer's GBW and differential slew rate of every slot at tt 27 C."""
    devices = sizer.Devices(tables, points=(POINT,))
    factors = factors or sizer.passive_factors()
    one = sizer.evaluate_point(devices, POINT, design, rules, factors)
    return {slot: {"gbw_hz": one.gbw_hz, "slew_v_per_s": min(one.slew_first, figures["slew_second"])}
            for slot, figures in one.slots.items()}


def deck(cell, slot, corner):
    """The op-amp in one slot's network: an AC sweep of the loop broken at the input by voltage injection, then a
    transient of a large step on the bottom plates of Cs and Cdac with the loop closed."""
    network = (f".param ci={slot.ci:g} cs={slot.cs:g} cdac={slot.cdac:g} cn={slot.cnext:g} step={STEP_V / 2:g}")
    lines = [kit.header(corner).rstrip(), "* CELL", cell.rstrip(), "* SLOT NETWORK", network,
             ".param vcm=0.55 vcmi=0.9 iref=10u",
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {vcm}", "Vcmi vcmi 0 {vcmi}", "Iref vdd ibias {iref}",
             "xamp inp inn outp outn vcm ibias vdd 0 opamp_shared",
             "Cia xa outp {ci}", "Cib xb outn {ci}",
             "Csa xa ba {cs}", "Csb xb bb {cs}", "Cda xa ba {cdac}", "Cdb xb bb {cdac}",
             "Cna outp vcmi {cn}", "Cnb outn vcmi {cn}",
             f"Vba ba vcmi dc 0 pwl(0 0 20n 0 {20e-9 + RISE_S:g} {{step}})",
             f"Vbb bb vcmi dc 0 pwl(0 0 20n 0 {20e-9 + RISE_S:g} {{-step}})",
             "* The inductors close a unity servo at DC and are open at every frequency of the runs.",
             "Ea sa vcmi outp outn 0.5", "Eb sb vcmi outn outp 0.5", "La xa sa 1g", "Lb xb sb 1g",
             "Vva ja xa dc 0 ac -0.5", "Vvb jb xb dc 0 ac 0.5", "Vma ja inn 0", "Vmb jb inp 0",
             ".nodeset v(outp)={vcm} v(outn)={vcm}",
             ".control",
             "op",
             "if abs(v(outp)-v(outn)) > 0.05 or abs((v(outp)+v(outn))/2-v(vcm)) > 0.1",
             '  echo "error: no DC solution at the common-mode point"',
             "else",
             "  ac dec 100 1k 10g",
             "  let loop_mag = mag((v(xb)-v(xa))/(v(jb)-v(ja)))",
             "  meas ac f_cross when loop_mag=1 fall=last",
             "  let f_low = f_cross/10",
             "  meas ac loop_low find loop_mag at=$&f_low",
             "  print f_cross loop_low",
             "  alter vva acmag=0",
             "  alter vvb acmag=0",
             f"  tran 0.05n {STOP_S:g}",
             "  let vd = v(outp)-v(outn)",
             "  meas tran vd_start find vd at=19n",
             f"  meas tran vd_end find vd at={STOP_S * 0.95:g}",
             f"  let vd_low = vd_start+{WINDOW[0]:g}*(vd_end-vd_start)",
             f"  let vd_high = vd_start+{WINDOW[1]:g}*(vd_end-vd_start)",
             "  meas tran t_low when vd=$&vd_low cross=1",
             "  meas tran t_high when vd=$&vd_high cross=1",
             "  print vd_start vd_end t_low t_high",
             "end",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(values, slot):
    """GBW as the open-loop gain times frequency a decade below the loop's crossover, and the slope of the step."""
    try:
        f_cross, loop_low = values["f_cross"], values["loop_low"]
        start, end, low, high = (values[name] for name in ("vd_start", "vd_end", "t_low", "t_high"))
    except KeyError as error:
        raise CheckError(f"slot {slot.name}: the run printed no {error}") from None
    numbers = (f_cross, loop_low, start, end, low, high)
    if not all(isinstance(x, float) and math.isfinite(x) for x in numbers) or f_cross <= 0 or loop_low <= 0:
        raise CheckError(f"slot {slot.name}: a measure is not a positive finite number: {numbers}")
    if not high > low:
        raise CheckError(f"slot {slot.name}: the step's output does not rise through its window ({low:g}, {high:g})")
    feedback = slot.ci / (slot.ci + slot.cs + slot.cdac)
    return {"gbw_hz": loop_low / feedback * f_cross / 10,
            "slew_v_per_s": (WINDOW[1] - WINDOW[0]) * abs(end - start) / (high - low)}


def measured(netlist, rules, folder="build/runs/gbwcheck"):
    cell = cell_text(netlist)
    corner = kit.signoff_corner(*POINT)
    tasks = [(deck(cell, slot, corner), f"{folder}/{slot.name}", "gbwcheck") for slot in rules.slots]
    results = spice.run_many(tasks)
    return {slot.name: figures(values, slot) for slot, values in zip(rules.slots, results)}


def compare(predictions, measures, tolerance=TOLERANCE):
    """Rows of (slot, figure, predicted, measured, ratio, within); a slot or figure on one side only fails."""
    if set(predictions) != set(measures) or not predictions:
        raise CheckError(f"slots differ: predicted {sorted(predictions)}, measured {sorted(measures)}")
    rows = []
    for slot in sorted(predictions):
        for name in ("gbw_hz", "slew_v_per_s"):
            try:
                guess, found = float(predictions[slot][name]), float(measures[slot][name])
            except (KeyError, TypeError, ValueError):
                raise CheckError(f"slot {slot}: {name} is missing or not a number") from None
            if not (math.isfinite(guess) and math.isfinite(found) and guess > 0 and found > 0):
                raise CheckError(f"slot {slot}: {name} must be positive and finite ({guess!r}, {found!r})")
            ratio = found / guess
            rows.append((slot, name, guess, found, ratio, abs(ratio - 1) <= tolerance))
    return rows


def table(rows):
    lines = ["| slot | figure | predicted | measured | measured/predicted | within 15 % |", "|---|---|---|---|---|---|"]
    for slot, name, guess, found, ratio, within in rows:
        scale, unit = (1e6, "MHz") if name == "gbw_hz" else (1e6, "V/us")
        label = "GBW" if name == "gbw_hz" else "slew rate, differential"
        lines.append(f"| {slot} | {label} | {guess / scale:.2f} {unit} | {found / scale:.2f} {unit} | {ratio:.3f} | "
                     f"{'yes' if within else 'no'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.opamp.gbwcheck",
                                     description="the sizer's GBW and slew rate against ngspice at tt 27 C")
    parser.add_argument("--netlist", default="cells/opamp_shared.spice")
    parser.add_argument("--report", default="cells/opamp_shared.sizing.json")
    parser.add_argument("--plan", default="plans/audio4.json")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--folder", default="build/runs/gbwcheck")
    arguments = parser.parse_args(argv)
    try:
        report = json.loads(Path(arguments.report).read_text())
        rules = sizer.rules_from_plan(load_plan(arguments.plan)[0])
        rows = compare(predicted(design_of(report), rules, arguments.tables), measured(arguments.netlist, rules,
                                                                                      arguments.folder))
    except (CheckError, OSError, ValueError, KeyError, spice.SpiceError, sizer.SizingError) as error:
        print(f"gbwcheck: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    passed = all(row[-1] for row in rows)
    print("GBW AND SLEW CHECK " + ("PASS" if passed else "FAIL"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
