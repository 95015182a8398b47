import math
from dataclasses import dataclass
from numbers import Real

from . import budget
from .ntf import LoopError
from .topology import NONOVERLAP, Timing

LAWS = ("square", "gmid")
WINDOWS = ("ideal", "switch_closed")


@dataclass(frozen=True)
class Currents:
    """Integrator currents in units of the first op-amp's, for the clock plan and for one op-amp per stage."""

    ours: float
    conventional: float
    gbw_hz: dict  # per amplifier of the plan: "own k" and "shared"
    windows_ns: dict

    @property
    def ratio(self):
        return self.ours / self.conventional


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} {value!r} must be a positive finite number")
    return float(value)


def _current(gbw, load, law):
    drive = gbw * load
    return drive * drive if law == "square" else drive


def _per_stage(name, values, order):
    if values is None:
        return [1.0] * order
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__") or len(values) != order:
        raise LoopError(f"{name} needs one value per stage ({order}), got {values!r}")
    return [_positive(f"{name} of stage {k}", value) for k, value in enumerate(values, 1)]


def integrator_current(timing, fs, law="square", window="ideal", beta=None, load=None):
    """Total integrator current of the clock plan and of a conventional modulator, in first op-amp units.

    beta and load hold one value per stage. The shared op-amp is biased for its worst slot, and each op-amp of the
    conventional modulator integrates in Ts/2 with its own stage's beta and load.
    """
    if not isinstance(timing, Timing):
        raise LoopError(f"{timing!r} is not a Timing")
    if law not in LAWS:
        raise LoopError(f"law {law!r} is not one of {', '.join(LAWS)}")
    if window not in WINDOWS:
        raise LoopError(f"window {window!r} is not one of {', '.join(WINDOWS)}")
    ts = 1 / _positive("fs", fs)
    order = timing.order
    betas = _per_stage("beta", beta, order)
    loads = _per_stage("load", load, order)
    edges = 2 * NONOVERLAP if window == "switch_closed" else 0.0

    def closed(length):
        if not length - edges > 0:
            raise LoopError(f"a window of {length * 1e9:.4g} ns leaves no time with the switches closed "
                            f"at fs = {1 / ts:.6g} Hz")
        return length - edges

    # CLOCK PLAN
    widths, gbws, currents = {}, {}, {}
    for stage in range(1, order + 1):
        start, end = timing.window(stage)
        widths[stage] = closed(float(end - start) * ts)
        gbws[stage] = budget.gbw_hz(betas[stage - 1], widths[stage])
        currents[stage] = _current(gbws[stage], loads[stage - 1], law)
    worst = max(timing.shared, key=lambda stage: currents[stage])
    ours = sum(currents[stage] for stage in timing.own) + currents[worst]

    # ONE OP-AMP PER STAGE
    half = closed(ts / 2)
    conventional = sum(_current(budget.gbw_hz(betas[k], half), loads[k], law) for k in range(order))

    unit = currents[1]
    gbw_hz = {f"own {stage}": gbws[stage] for stage in timing.own}
    gbw_hz["shared"] = gbws[worst]
    return Currents(ours / unit, conventional / unit, gbw_hz,
                    {"own": half * 1e9, "slot": widths[timing.shared[0]] * 1e9})

