import json
import time
from pathlib import Path

from ..gmid import sizer
from ..loop import caps
from ..loop.plan import requirements
from . import netlist, ports, sizing, topology

TOLERANCE = 0.02  # largest relative move of any slot's beta or CL between two plans
MOST = 5  # plans before the loop gives up


class IterationError(RuntimeError):
    pass


def slot_figures(data):
    return {name: (slot["beta"], slot["cl_f"]) for name, slot in data["amplifiers"]["shared"]["slots"].items()}


def largest_move(before, after):
    """The largest relative change of beta or CL over the slots, and where; a slot in one plan only is garbled."""
    if set(before) != set(after):
        raise IterationError(f"the plans have different slots: {sorted(before)} against {sorted(after)}")
    moves = {(name, label): abs(after[name][k] / before[name][k] - 1)
             for name in before for k, label in enumerate(("beta", "CL"))}
    where = max(moves, key=moves.get)
    return moves[where], where


def converge(data, tables, folder="build/runs/sizer", log=print, most=MOST, devices=None, factors=None):
    """Size, read the sized schematic's ports and redo the plan's requirements until the design sized on a plan is
    the one whose ports made that plan, and no slot's beta or CL moved by more than TOLERANCE on the way. Near a
    grid step two designs can each produce the other's plan; then the least-current one that meets every rule on
    both plans is kept, so that a second run from the written plan ends where the first did. Returns the design,
    its figures and rule rows, the plan made from its ports, a record per step and its ports."""
    devices = devices or sizer.Devices(tables)
    factors = factors or sizer.passive_factors(f"{folder}/passives")
    steps, history = [], []
    for step in range(1, most + 1):
        start = time.perf_counter()
        rules = sizer.rules_from_plan(data)
        design, found, rows = sizer.size(rules=rules, factors=factors, devices=devices)
        if history and design == history[-1]["design"] and history[-1]["move"] < TOLERANCE:
            log(f"iteration {step}: the plan gives back the same design, {design.current * 1e6:.1f} uA")
            steps.append({"step": step, "current_a": design.current, "same_design": True,
                          "seconds": time.perf_counter() - start})
            last = history[-1]
            return design, found, rows, last["updated"], steps, last["ports"]
        if len(history) >= 2 and design == history[-2]["design"] and history[-1]["move"] < TOLERANCE:
            kept = _settle_cycle(history[-2:], devices, factors)
            log(f"iteration {step}: the two designs of {history[-2]['design'].current * 1e6:.1f} and "
                f"{history[-1]['design'].current * 1e6:.1f} uA give each other's plan; keeping "
                f"{kept['design'].current * 1e6:.1f} uA, which meets every rule on both")
            steps.append({"step": step, "current_a": design.current, "cycle_kept_a": kept["design"].current,
                          "seconds": time.perf_counter() - start})
            return kept["design"], kept["found"], kept["rows"], kept["updated"], steps, kept["ports"]
        sizes = Path(folder) / f"step{step}" / "opamp_shared.sizes.toml"
        sizes.parent.mkdir(parents=True, exist_ok=True)
        sizes.write_text(sizing.sizes_text(design, "boma.opamp.iterate"))
        spice_path = sizes.with_suffix("").with_suffix(".spice")
        netlist.write(sizes, spice_path)
        found_ports = ports.ports(spice_path, folder=Path(folder) / f"step{step}" / "ports")
        read = caps.Ports(found_ports["cin_f"], found_ports["cout_f"], found_ports["noise_band_v2_per_hz"],
                          found_ports["noise_white_v2_per_hz"], source=str(spice_path))
        updated = {**data, **requirements(data, read)}
        move, where = largest_move(slot_figures(data), slot_figures(updated))
        steps.append({"step": step, "current_a": design.current, "cin_f": read.cin, "cout_f": read.cout,
                      "noise_white_v2_per_hz": read.noise_white, "largest_move": move,
                      "at": f"{where[1]} of {where[0]}", "seconds": time.perf_counter() - start})
        log(f"iteration {step}: {design.current * 1e6:.1f} uA, Cin {read.cin * 1e15:.1f} fF, Cout "
            f"{read.cout * 1e15:.1f} fF, white noise {read.noise_white:.3g} V2/Hz, largest move {move:.2%} "
            f"({where[1]} of {where[0]}), {steps[-1]['seconds']:.1f} s")
        history.append({"design": design, "found": found, "rows": rows, "plan": data, "updated": updated,
                        "ports": found_ports, "move": move})
        data = updated
    raise IterationError(f"the design still changes after {most} plans (largest move {move:.1%}, {where[1]} of "
                         f"{where[0]})")


def _settle_cycle(pair, devices, factors):
    """Of two designs that give each other's plan, the least-current one that meets every rule on both plans."""
    fits = []
    for entry in pair:
        ok = True
        for other in pair:
            rules = sizer.rules_from_plan(other["plan"])
            found = sizer.evaluate(devices, entry["design"], rules, factors)
            ok &= not sizer.failed(sizer.margins(found, entry["design"], rules))
        if ok:
            fits.append(entry)
    if not fits:
        raise IterationError("two designs give each other's plan and neither meets every rule on both")
    return min(fits, key=lambda entry: (entry["design"].current, entry["design"].i1))
