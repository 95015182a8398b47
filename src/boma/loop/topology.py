import math
from dataclasses import dataclass, field
from fractions import Fraction

import numpy as np

from .ntf import LoopError, gain_at, synthesize, zero_angles
from .sim import Loop

NONOVERLAP = 1e-9  # s at each edge of a switch phase


@dataclass(frozen=True)
class Timing:
    """The clock plan of a loop whose stages shared_from..order share one op-amp; times are fractions of Ts."""

    order: int
    shared_from: int

    def __post_init__(self):
        if isinstance(self.order, bool) or not isinstance(self.order, int) or self.order < 2:
            raise LoopError(f"order {self.order!r} is not supported: the loop needs an order of at least 2")
        if isinstance(self.shared_from, bool) or not isinstance(self.shared_from, int) \
                or not 2 <= self.shared_from <= self.order:
            raise LoopError(f"--shared-from {self.shared_from!r} is outside 2 to {self.order} for order {self.order}")

    # SLOTS

    @property
    def shared(self):
        return list(range(self.shared_from, self.order + 1))

    @property
    def own(self):
        return list(range(1, self.shared_from))

    @property
    def slot(self):
        return Fraction(1, max(2, len(self.shared)))

    def window(self, stage):
        """Integration window (start, end) of a stage within its period."""
        if stage in self.own:
            return Fraction(1, 2), Fraction(1)
        index = stage - self.shared_from
        return index * self.slot, (index + 1) * self.slot

    @property
    def quantizer_sample(self):
        return self.window(self.order)[1]

    @property
    def decision(self):
        """phi1c, the slot after stage L's, in which the comparator regenerates; the bit is latched at its end."""
        start = self.quantizer_sample
        return start, start + self.slot

    # DELAYS IN PERIODS

    def forward_delay(self, stage):
        """Periods between stage-1's result and the sample of it that this stage integrates."""
        return 0 if self.window(stage - 1)[1] <= self.window(stage)[0] else 1

    def bit_delay(self, stage):
        return max(1, math.ceil(self.decision[1] - self.window(stage)[0]))

    def resonator_delay(self, stage):
        """Periods between stage+1's result and its sample fed back into this stage."""
        return 0 if self.window(stage + 1)[1] <= self.window(stage)[0] else 1

    @property
    def resonators(self):
        """First stage of each resonator pair: (1, 2), (3, 4) for an even order, (2, 3), (4, 5) for an odd one."""
        first = 1 if self.order % 2 == 0 else 2
        return list(range(first, self.order, 2))

    @property
    def sequence(self):
        """Stages in the order that their windows open within a period."""
        return sorted(range(1, self.order + 1), key=lambda stage: (self.window(stage)[0], stage))

    def check(self):
        done = set()
        for stage in self.sequence:
            if stage > 1 and self.forward_delay(stage) == 0 and stage - 1 not in done:
                raise LoopError(f"stage {stage} reads stage {stage - 1} before it is integrated")
            if stage in self.resonators and self.resonator_delay(stage) == 0 and stage + 1 not in done:
                raise LoopError(f"stage {stage} reads stage {stage + 1} before it is integrated")
            done.add(stage)

    def describe(self):
        rows = []
        for stage in range(1, self.order + 1):
            start, end = self.window(stage)
            rows.append({
                "stage": stage,
                "op_amp": "own" if stage in self.own else "shared",
                "window_ts": [str(start), str(end)],
                "input_delay": None if stage == 1 else self.forward_delay(stage),
                "bit_delay": self.bit_delay(stage),
                "resonator_delay": self.resonator_delay(stage) if stage in self.resonators else None,
            })
        return rows


@dataclass
class Coefficients:
    """x_k[n] = x_k[n-1] + c_(k-1) x_(k-1) - a_k v - g_k x_(k+1), with b u in place of the first term of stage 1.

    The NTF holds for a quantizer of gain quantizer_gain on x_L, which the scaling of stage L moves away from 1.
    """

    a: list
    b: float
    c: list
    g: dict = field(default_factory=dict)
    quantizer_gain: float = 1.0

    def as_dict(self):
        return {"a": [float(x) for x in self.a], "b": float(self.b), "c": [float(x) for x in self.c],
                "g": {str(stage): float(value) for stage, value in sorted(self.g.items())},
                "quantizer_gain": float(self.quantizer_gain)}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls([float(x) for x in data["a"]], float(data["b"]), [float(x) for x in data["c"]],
                       {int(stage): float(value) for stage, value in data.get("g", {}).items()},
                       float(data["quantizer_gain"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LoopError(f"coefficients are garbled: {error}") from error


# REALISATION

def resonator_gains(timing, osr):
    """Product c_j g_j of each resonator and the NTF zeros that it places."""
    angles = zero_angles(timing.order, osr)
    gains, zeros = {}, [] if timing.order % 2 == 0 else [1.0 + 0j]
    for stage, angle in zip(timing.resonators, angles):
        delay = timing.forward_delay(stage + 1) + timing.resonator_delay(stage)
        if delay == 1:
            gains[stage] = 2 - 2 * math.cos(angle)
            pair = complex(math.cos(angle), math.sin(angle))
        else:
            gains[stage] = math.tan(angle) ** 2
            pair = complex(1, math.tan(angle))
        zeros += [pair, pair.conjugate()]
    return gains, zeros


def realise(timing, osr, hinf):
    """Coefficients of the clock plan's loop for the optimised NTF; c_k = 1 before scaling, b = a_1."""
    gains, zeros = resonator_gains(timing, osr)
    poles = synthesize(zeros, hinf)
    order = timing.order
    ones = [1.0] * (order - 1)

    points = 1.3 * np.exp(1j * np.linspace(0.3, 2.8, 2 * order))
    columns = []
    for k in range(order):
        unit = Coefficients([1.0 if i == k else 0.0 for i in range(order)], 0.0, ones, dict(gains))
        columns.append(Loop(timing, unit).filter_response(points)[0][-1])
    target = 1 - 1 / gain_at(zeros, poles, points)
    matrix = np.vstack((np.column_stack(columns).real, np.column_stack(columns).imag))
    a, *_ = np.linalg.lstsq(matrix, np.concatenate((target.real, target.imag)), rcond=None)

    coefficients = Coefficients([float(x) for x in a], float(a[0]), ones, dict(gains))
    loop = Loop(timing, coefficients)
    circle = np.exp(1j * np.linspace(0.01, np.pi, 512))
    error = np.max(np.abs(loop.ntf(circle) - gain_at(zeros, poles, circle)) / np.abs(gain_at(zeros, poles, circle) + 1e-30))
    if not error < 1e-6:
        raise LoopError(f"the clock plan cannot realise the NTF (relative error {error:.2e})")
    loop.check_stable()
    return coefficients, zeros, poles
