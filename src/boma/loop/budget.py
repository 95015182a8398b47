import itertools
import math
from numbers import Real

import numpy as np

from .ntf import LoopError
from .records import UNSTABLE, inputs

BITS = 12
ALPHA = math.log(2 ** BITS)  # time constants of 12-bit settling
# Share of the switch window kept back from the sizer's linear settling for what its slowest-point GBW does not
# see: the passive corners, a second pole that the picked slot does not set, and the parasitics of extraction.
ALLOWANCE = 0.2
APART = 0.05  # start states within this of each other both in kick and in e0 are one state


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


def band_of(step):
    """Settle band of a slot: 2^-BITS of its largest step."""
    return _number("step", step) / 2 ** BITS


def settling_demand(e0, band, beta):
    """Settling demand of a start state, ln(e0/band) / beta; nothing to settle inside the band."""
    return math.log(e0 / band) / beta if e0 > band else 0.0


def settling(beta, window, e0, band, dvo, kick=0.0, allowance=ALLOWANCE):
    """The sizer's GBW figure of a slot, ln(e0/band) / (2 pi beta T_lin), with its slew floor and time budget.

    T_lin is the window less the allowance and less the slewing time. At the slew floor of eq. (4),
    2 pi GBW beta dVo, the input pair's linear range is beta dVo, so an input kick past it slews the output for
    (kick / beta - dVo) / SR. Both terms scale with the closed loop's time constant tau = 1 / (2 pi beta GBW),
    which makes the figure a closed form."""
    beta = _number("beta", beta, high=1.0)
    window = _number("window", window)
    e0, band, dvo = _number("e0", e0), _number("band", band), _number("dVo", dvo)
    allowance = _number("allowance", allowance, high=1.0, closed_high=False)
    if isinstance(kick, bool) or not isinstance(kick, Real) or not math.isfinite(kick):
        raise LoopError(f"the input kick must be a finite number, got {kick!r}")
    if not e0 > band:
        raise LoopError(f"e0 of {e0:g} V lies inside the settle band of {band:g} V, so there is nothing to settle")
    logarithm = math.log(e0 / band)
    beyond = max(0.0, abs(kick) / (beta * dvo) - 1)
    tau = window * (1 - allowance) / (logarithm + beyond)
    gbw = 1 / (2 * math.pi * beta * tau)
    return {"ln_e0_band": logarithm, "allowance_s": window * allowance, "t_slew_s": tau * beyond,
            "t_lin_s": tau * logarithm, "gbw_hz": gbw, "slew_v_per_s": slew_v_per_s(gbw, beta, dvo),
            "demand": settling_demand(e0, band, beta), "kick_over_linear": abs(kick) / (beta * dvo)}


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
    "gbw_eq3": ("beta", False, "least feedback factor, the paper's eq. (3) floor"),
    "gbw": ("gbw_hz", True, "largest GBW figure of the sizer"),
    "slew": ("slew_v_per_s", True, "largest slew floor, eq. (4) with the larger of step and move"),
    "phase_margin": ("beta_cl_f", True, "largest beta x CL"),
    "settling": ("demand", True, "largest settling demand, ln(e0/band) / beta"),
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
        # the delays are fixed per stage, so they are read once here and not at every sample
        forward = timing.forward_delay(stage)
        resonator = timing.resonator_delay(stage) if coefficients.g.get(stage) else None

        def state(new, old, history, k=k, p=p, previous=previous, index=index, delay=delay, stage=stage,
                  forward=forward, resonator=resonator):
            xprev = polarity[previous] * (old[previous - 1] if index == 0 else new[previous - 1])
            source = new[k - 1] if forward == 0 else old[k - 1]
            xres = 0.0 * new[k]
            if resonator is not None:
                partner = new[k + 1] if resonator == 0 else old[k + 1]
                xres = -p * math.copysign(1, coefficients.g[stage]) * partner
            xnext = p * old[k] if stage == order else 0.0 * new[k]
            return [vref * x for x in (xprev, p * old[k], p * source,
                                       -p * math.copysign(1, coefficients.a[k]) * history[delay - 1],
                                       xres, xnext)]
        found[f"i{stage}"] = state
    return found


def _apart(one, other, apart):
    def distance(a, b):
        return abs(abs(a) - abs(b)) / max(abs(a), abs(b), 1e-30)
    return distance(one["kick_v"], other["kick_v"]) > apart or distance(one["e0_v"], other["e0_v"]) > apart


def choose(by_demand, by_kick, keep=3, apart=APART):
    """The exported start states of a slot: the worst by settling demand, then the worst by input kick and on down
    that ranking. A state within `apart` of an earlier one both in kick and in e0 is the same start and is skipped,
    which also drops the mirror image of a kept state."""
    demand = sorted(by_demand, key=lambda row: -row["demand"])
    kick = sorted(by_kick, key=lambda row: -abs(row["kick_v"]))
    if not demand or not kick:
        raise LoopError("no start states to choose from")
    chosen = [dict(demand[0], ranked_by="demand")]
    for row in kick:
        if len(chosen) == keep:
            break
        if all(_apart(row, other, apart) for other in chosen):
            chosen.append(dict(row, ranked_by="kick"))
    if len(chosen) < keep:
        raise LoopError(f"only {len(chosen)} start states differ by more than {apart:.0%} in kick or e0, not {keep}")
    return chosen


NAMES = ("xprev", "xheld", "xin", "xdac", "xres", "xnext")


def starts(loop, records, amplitude_dbfs, points, weights, polarity, vref, bands, betas, keep=3):
    """Start states of every shared slot, from every record's sample of largest |input kick| and of largest e0,
    the distance from the previous slot's output to the final value. weights maps slot to kick_weights(...), bands
    and betas map slot to its settle band and feedback factor. Returns per slot the largest kick and e0 and the
    `keep` states that choose() exports.

    The output just after the switches close is kept with each state but is no start for e0, because the charge
    balance leaves the compensation capacitor off the output node and so overstates the jump."""
    timing = loop.timing
    order, depth = loop.order, loop.depth
    width = len(records)
    table, pick, scale = inputs(records, amplitude_dbfs, points)
    x = np.zeros((order, width))
    history = np.tile([r.history for r in records], (depth, 1)).astype(float)
    states = slot_states(loop, polarity, vref)
    best = {slot: {rank: np.full(width, -1.0) for rank in ("kick", "e0")} for slot in states}
    held = {slot: {rank: np.zeros((7, width)) for rank in ("kick", "e0")} for slot in states}
    at = {slot: {rank: np.zeros(width, dtype=int) for rank in ("kick", "e0")} for slot in states}
    lost = np.zeros(width, dtype=bool)
    for n in range(points):
        u = scale * table[n, pick]
        new = loop.X @ x + loop.V @ history + loop.U[:, None] * u
        lost |= np.abs(new).max(axis=0) > UNSTABLE
        for slot, state in states.items():
            values = state(new, x, history)
            stage = int(slot[1:])
            final = vref * polarity[stage] * new[stage - 1]
            kick = np.abs(sum(w * v for w, v in zip(weights[slot][0], values)))
            e0 = np.abs(final - values[0])
            for rank, figure in (("kick", kick), ("e0", e0)):
                larger = figure > best[slot][rank]
                if larger.any():
                    best[slot][rank] = np.where(larger, figure, best[slot][rank])
                    for row, value in enumerate([*values, final]):
                        held[slot][rank][row] = np.where(larger, value, held[slot][rank][row])
                    at[slot][rank] = np.where(larger, n, at[slot][rank])
        history[1:] = history[:-1].copy()
        history[0] = np.where(new[order - 1] >= 0, 1.0, -1.0)
        x = new
    if lost.any():
        raise LoopError(f"{int(lost.sum())} records run away at {amplitude_dbfs:g} dBFS while their kicks are read")

    found = {}
    for slot in states:
        band, beta = bands[slot], betas[slot]
        ranked = {}
        for rank in ("kick", "e0"):
            rows = []
            for index in range(width):
                row = {name: float(held[slot][rank][i, index]) + 0.0 for i, name in enumerate(NAMES + ("final",))}
                vector = [row[name] for name in NAMES]
                e0 = abs(row["final"] - row["xprev"])
                rows.append({"record": records[index].name, "sample": int(at[slot][rank][index]),
                             "kick_v": float(weights[slot][0] @ vector),
                             "output_after_close_v": float(weights[slot][1] @ vector),
                             "e0_v": e0, "demand": settling_demand(e0, band, beta),
                             "step_v": row["final"] - row["xheld"], "move_v": row["final"] - row["xprev"], **row})
            ranked[rank] = rows
        found[slot] = {"largest_kick_v": float(best[slot]["kick"].max()), "largest_e0_v": float(best[slot]["e0"].max()),
                       "states": choose(ranked["e0"], ranked["kick"], keep)}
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

