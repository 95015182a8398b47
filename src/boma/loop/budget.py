import itertools
import math
from numbers import Real

import numpy as np

from .ntf import LoopError
from .records import UNSTABLE, inputs

BITS = 12
ALPHA = math.log(2 ** BITS)  # time constants of 12-bit settling
MIRROR_V = 1e-3  # states closer than this to a kept one or its mirror image are the same start


def _number(name, value, low=0.0, high=math.inf, closed_high=True):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) \
            or not (low < value and (value <= high if closed_high else value < high)):
        raise LoopError(f"{name} must lie in ({low:g}, {high:g}{']' if closed_high else ')'}, got {value!r}")
    return float(value)


# REQUIREMENT FORMULAS

def gbw_hz(beta, window, alpha=ALPHA):
    """Single-pole GBW, in Hz, that settles alpha time constants within the window at feedback factor beta."""
    return _number("alpha", alpha) / (2 * math.pi * _number("beta", beta, high=1.0) * _number("window", window))


def slew_v_per_s(gbw, beta, step):
    """Slew rate at which a single-pole loop of this GBW (Hz) and beta starts on a step: 2 pi GBW beta step."""
    return 2 * math.pi * _number("GBW", gbw) * _number("beta", beta, high=1.0) * abs(float(step))


def a0_min(osr):
    return 10.0 * osr


def beta_of(ci, cs, cdac, cres, cin):
    total = ci + cs + cdac + cres + cin
    if not all(math.isfinite(x) and x >= 0 for x in (ci, cs, cdac, cres, cin)) or not ci > 0:
        raise LoopError(f"capacitors must be finite, at least zero, with Ci above zero; got Ci {ci!r}, Cs {cs!r}, "
                        f"Cdac {cdac!r}, Cres {cres!r}, Cin {cin!r}")
    return ci / total


def load_of(ci, beta, cnext, cout):
    """Load of the op-amp in its slot: the next stage's capacitor, its own output, and Ci in series with the input
    side."""
    return cnext + cout + (1 - beta) * ci


# WORST SLOT

def worst(values, largest=True):
    """The slot of the largest (or least) value; the first slot in order wins a tie."""
    if not values:
        raise LoopError("no slots to pick a worst from")
    chosen = found = None
    for slot, value in values.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise LoopError(f"slot {slot} has no finite value to compare ({value!r})")
        if found is None or (value > found if largest else value < found):
            chosen, found = slot, value
    return chosen


PICKS = {
    "gbw": ("beta", False, "least feedback factor"),
    "slew": ("slew_kick_v_per_s", True, "largest slew from the input kick"),
    "phase_margin": ("beta_cl_f", True, "largest beta x CL"),
    "settling": ("cl_over_beta_f", True, "heaviest capacitor set, largest CL / beta"),
}


def pick_worst(slots):
    """The worst slot of every requirement, from per-slot rows keyed by slot name."""
    return {name: worst({slot: row[key] for slot, row in slots.items()}, largest)
            for name, (key, largest, _) in PICKS.items()}


# INPUT KICK

def kick_weights(ci, cs, cdac, cres, cin, cout, cnext):
    """Weights of (xprev, xheld, xin, xdac, xres, xnext) in the op-amp's differential input and output just after
    the switches close, by charge conservation on both nodes with the op-amp delivering no charge yet.

    Before: the input at zero, Ci holding xheld, the bottom plates of Cs, Cdac and Cres at xin, xdac and xres,
    the output and Cout at xprev and the next capacitor at xnext. After: the bottom plates at zero."""
    shunt = cs + cdac + cres + cin
    a = np.array([[shunt + ci, -ci], [-ci, ci + cout + cnext]])
    rhs = np.array([[0.0, -ci, -cs, -cdac, -cres, 0.0],
                    [cout, ci, 0.0, 0.0, 0.0, cnext]])
    return np.linalg.solve(a, rhs)


# SCANS OF THE RECORD SET

def slot_states(loop, polarity, vref):
    """For every shared slot, functions of (new, old, history) giving the start state in volts: xprev, xheld,
    xin, xdac, xres, xnext. polarity maps each shared stage to +1 or -1."""
    timing, coefficients = loop.timing, loop.coefficients
    shared, order = timing.shared, timing.order
    found = {}
    for index, stage in enumerate(shared):
        k = stage - 1
        p = polarity[stage]
        previous = shared[index - 1]
        delay = timing.bit_delay(stage)

        def state(new, old, history, k=k, p=p, previous=previous, index=index, delay=delay, stage=stage):
            xprev = polarity[previous] * (old[previous - 1] if index == 0 else new[previous - 1])
            source = new[k - 1] if timing.forward_delay(stage) == 0 else old[k - 1]
            xres = 0.0 * new[k]
            if coefficients.g.get(stage):
                partner = new[k + 1] if timing.resonator_delay(stage) == 0 else old[k + 1]
                xres = -p * math.copysign(1, coefficients.g[stage]) * partner
            xnext = p * old[k] if stage == order else 0.0 * new[k]
            return [vref * x for x in (xprev, p * old[k], p * source,
                                       -p * math.copysign(1, coefficients.a[k]) * history[delay - 1],
                                       xres, xnext)]
        found[f"i{stage}"] = state
    return found


def kicks(loop, records, amplitude_dbfs, points, weights, polarity, vref, keep=3):
    """Largest |input kick| of every record in every shared slot, and the `keep` worst records per slot with
    their start states, steps and samples. weights maps slot to kick_weights(...)."""
    timing = loop.timing
    order, depth = loop.order, loop.depth
    width = len(records)
    table, pick, scale = inputs(records, amplitude_dbfs, points)
    x = np.zeros((order, width))
    history = np.tile([r.history for r in records], (depth, 1)).astype(float)
    states = slot_states(loop, polarity, vref)
    best = {slot: np.full(width, -1.0) for slot in states}
    held = {slot: np.zeros((7, width)) for slot in states}
    at = {slot: np.zeros(width, dtype=int) for slot in states}
    lost = np.zeros(width, dtype=bool)
    for n in range(points):
        u = scale * table[n, pick]
        new = loop.X @ x + loop.V @ history + loop.U[:, None] * u
        lost |= np.abs(new).max(axis=0) > UNSTABLE
        for slot, state in states.items():
            values = state(new, x, history)
            kick = sum(w * v for w, v in zip(weights[slot][0], values))
            larger = np.abs(kick) > best[slot]
            if larger.any():
                best[slot] = np.where(larger, np.abs(kick), best[slot])
                stage = int(slot[1:])
                final = vref * polarity[stage] * new[stage - 1]
                for row, value in enumerate([*values, final]):
                    held[slot][row] = np.where(larger, value, held[slot][row])
                at[slot] = np.where(larger, n, at[slot])
        history[1:] = history[:-1].copy()
        history[0] = np.where(new[order - 1] >= 0, 1.0, -1.0)
        x = new
    if lost.any():
        raise LoopError(f"{int(lost.sum())} records run away at {amplitude_dbfs:g} dBFS while their kicks are read")

    names = ("xprev", "xheld", "xin", "xdac", "xres", "xnext", "final")
    found = {}
    for slot in states:
        rows, kept = [], []
        for index in np.argsort(-best[slot], kind="stable"):
            if len(rows) == keep:
                break
            # a record of the opposite sign gives the mirror image of a state already kept, which a
            # differential op-amp settles alike
            vector = held[slot][:6, index]
            if any(np.allclose(vector, sign * other, atol=MIRROR_V) for other in kept for sign in (1, -1)):
                continue
            kept.append(vector)
            row = {name: float(held[slot][i, index]) + 0.0 for i, name in enumerate(names)}
            output = float(weights[slot][1] @ [row[name] for name in names[:6]])
            rows.append({"record": records[index].name, "sample": int(at[slot][index]),
                         "kick_v": float(weights[slot][0] @ [row[name] for name in names[:6]]),
                         "output_after_close_v": output, "step_v": row["final"] - row["xheld"],
                         "move_v": row["final"] - row["xprev"], **row})
        found[slot] = {"largest_kick_v": float(best[slot].max()), "states": rows}
    return found


# POLARITY AND SCALE

def patterns(shared):
    """Output polarity of every shared stage, the first one positive: the sign of the whole loop is free."""
    for signs in itertools.product((1, -1), repeat=len(shared) - 1):
        yield {shared[0]: 1, **dict(zip(shared[1:], signs))}


def moves_for(polarity, shared, same, inverted):
    """Largest move per slot for a polarity pattern, from the survey's moves of equal and of opposite sign."""
    found = {}
    for index, stage in enumerate(shared):
        previous = shared[index - 1]
        found[stage] = float(same[index] if polarity[stage] == polarity[previous] else inverted[index])
    return found


def demand(betas, moves, reference):
    """Settling demand relative to a reference: the larger of the least beta's GBW and the largest move's slew,
    each over the reference's. GBW goes as 1/beta, and the slew that a move needs as move/T, which beta leaves
    out."""
    gbw = max(1 / b for b in betas.values())
    slew = max(abs(m) for m in moves.values())
    return max(gbw / reference[0], slew / reference[1]), (gbw, slew)

