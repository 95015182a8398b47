import argparse
import math
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

from .ntf import LoopError
from .topology import NONOVERLAP

CI = 1e-12  # F, every integrating capacitor
GAIN = 1e8  # op-amp VCVS gain
EDGE = 0.1e-9  # s, clock rise and fall
PERIODS = 300
DBFS = -6.0


def _wrap(window):
    start, end = window
    shift = math.floor(start)
    return start - shift, end - shift


class Network:
    """The plan's loop as an ideal switched-capacitor netlist: VCVS op-amps, ideal switches and a clocked comparator."""

    def __init__(self, timing, coefficients, vref, ts):
        self.timing, self.coefficients, self.vref, self.ts = timing, coefficients, vref, ts
        self.clocks = {}
        self.lines = []
        self.switches = 0
        self.inverted = set()

    # CLOCKS

    def clock(self, window):
        """Clock node that is high while a switch of this window is closed, 1 ns inside each edge."""
        start, end = _wrap(window)
        if not 0 < end - start < 1:
            raise LoopError(f"switch window {start} to {end} of Ts is not inside one period")
        name = f"ck{len(self.clocks)}"
        key = (start, end)
        if key not in self.clocks:
            self.clocks[key] = name
        return self.clocks[key]

    def clock_sources(self):
        lines = []
        for (start, end), name in self.clocks.items():
            delay = float(start) * self.ts + NONOVERLAP - EDGE / 2
            width = float(end - start) * self.ts - 2 * NONOVERLAP - EDGE
            lines.append(f"v{name} {name} 0 pulse(0 1 {delay:.6e} {EDGE:.1e} {EDGE:.1e} {width:.6e} {self.ts:.6e})")
        return lines

    def switch(self, a, b, window, model="swm"):
        self.switches += 1
        clock = self.clock(window)
        self.lines.append(f"s{self.switches} {a} {b} {clock} 0 {model}")

    # STAGES

    def output(self, stage):
        return f"o{stage}" if stage in self.timing.own else "osh"

    def ground(self, stage):
        return f"g{stage}" if stage in self.timing.own else "gsh"

    def sample_window(self, source, destination):
        """Where a capacitor into destination takes source's result: during the source's window, or after it while
        an own op-amp holds it."""
        timing = self.timing
        start, end = timing.window(destination)
        if source is None:
            return Fraction(0), Fraction(1, 2)
        source_start, source_end = timing.window(source)
        if source in timing.shared:
            return source_start, source_end
        gap_end = start if start >= source_end else start + 1
        if gap_end > source_end:
            return source_end, gap_end
        return source_start, source_end

    def branch(self, name, destination, source, value):
        """A sampled capacitor from source (a stage, or None for the input) into destination, with the sign of value."""
        if value == 0:
            return
        node = "in" if source is None else self.output(source)
        sample = self.sample_window(source, destination)
        dump = self.timing.window(destination)
        if _overlaps(sample, dump):
            raise LoopError(f"capacitor {name} would sample and integrate at once")
        if value < 0:
            # A negative branch samples an inverted copy of its source. Swapping the plates at the virtual ground
            # instead would leave the open sampling switch across source and virtual ground, and its off resistance
            # leaks about 1e-7 V into the integrator every period.
            inverted = f"{node}n"
            if inverted not in self.inverted:
                self.inverted.add(inverted)
                self.lines.append(f"e{inverted} {inverted} 0 {node} 0 -1")
            node = inverted
        top, bottom = f"{name}t", f"{name}b"
        self.lines.append(f"c{name} {top} {bottom} {abs(value) * CI:.6e}")
        self.switch(top, node, sample)
        self.switch(bottom, "0", sample)
        self.switch(top, "0", dump)
        self.switch(bottom, self.ground(destination), dump)

    def dac(self, stage, value):
        if value == 0:
            return
        name = f"d{stage}"
        dump = self.timing.window(stage)
        rest = (dump[1], dump[0] + 1)
        self.lines.append(f"c{name} {name}t {name}b {abs(value) * CI:.6e}")
        self.lines.append(f"b{name} {name}v 0 v = {math.copysign(self.vref, value):.6e} * (2 * u(v(bit)) - 1)")
        self.switch(f"{name}t", f"{name}v", dump)
        self.switch(f"{name}b", self.ground(stage), dump)
        self.switch(f"{name}t", "0", rest)
        self.switch(f"{name}b", "0", rest)

    def build(self, amplitude, frequency):
        timing, coefficients = self.timing, self.coefficients
        order = timing.order
        lines = self.lines
        # The input is held for each period at its value at the end of phi1, so the sampling switch's RC lag does
        # not enter the comparison.
        instant = f"(floor(time / {self.ts:.6e}) * {self.ts:.6e} + {self.ts / 2 - NONOVERLAP:.6e})"
        lines.append(f"bin in 0 v = {amplitude * self.vref:.6e} * sin({2 * math.pi * frequency:.6e} * {instant})")

        # OP-AMPS AND INTEGRATING CAPACITORS
        for stage in timing.own:
            lines.append(f"e{stage} o{stage} 0 0 g{stage} {GAIN:g}")
            lines.append(f"ci{stage} g{stage} o{stage} {CI:.6e}")
        lines.append(f"esh osh 0 0 gsh {GAIN:g}")
        for stage in timing.shared:
            lines.append(f"ci{stage} a{stage} b{stage} {CI:.6e}")
            self.switch(f"a{stage}", "gsh", timing.window(stage))
            self.switch(f"b{stage}", "osh", timing.window(stage))

        # SAMPLED BRANCHES
        for stage in range(1, order + 1):
            if stage == 1:
                self.branch("s1", 1, None, coefficients.b)
            else:
                self.branch(f"s{stage}", stage, stage - 1, coefficients.c[stage - 2])
            if stage in coefficients.g:
                self.branch(f"r{stage}", stage, stage + 1, -coefficients.g[stage])
            self.dac(stage, coefficients.a[stage - 1])

        # QUANTIZER
        # The comparator holds stage L's result from the end of its slot and the bit changes only in the gap after
        # phi1c, when no switch is closed.
        self.switch("qh", "osh", timing.window(order))
        lines.append("cq qh 0 1e-13")
        lines.append("bdec dec 0 v = 2 * u(v(qh)) - 1")
        latch = float(timing.decision[1] % 1) * self.ts
        delay = (latch - NONOVERLAP / 2) % self.ts
        lines.append(f"vlat lat 0 pulse(0 1 {delay:.6e} {EDGE:.1e} {EDGE:.1e} {NONOVERLAP - EDGE:.6e} {self.ts:.6e})")
        self.switches += 1
        lines.append(f"s{self.switches} bit dec lat 0 swl")
        lines.append("cbit bit 0 1e-12")
        return lines

    def states(self):
        names = []
        for stage in range(1, self.timing.order + 1):
            names.append(f"v(o{stage})" if stage in self.timing.own else f"v(b{stage})-v(a{stage})")
        return names


def _overlaps(first, second):
    a0, a1 = _wrap(first)
    b0, b1 = _wrap(second)
    for shift in (-1, 0, 1):
        if a0 < b1 + shift and b0 + shift < a1:
            return True
    return False


def deck(data, timing, coefficients, periods=PERIODS, dbfs=DBFS, source=None):
    """The second simulation's deck for a loaded plan; returns (text, sample times)."""
    ts = data["clock"]["ts_ns"] * 1e-9
    vref = data["scaling"]["vref_v"]
    network = Network(timing, coefficients, vref, ts)
    frequency = 1 / (256 * ts)
    body = network.build(10 ** (dbfs / 20), frequency)
    stop = (periods + 2) * ts
    title = f"* ideal switched-capacitor loop of {source or 'a loop plan'}, written by boma.loop.deck"
    lines = [title, ".option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9", ".model swm sw vt=0.5 vh=0 ron=100 roff=1e12",
             ".model swl sw vt=0.5 vh=0 ron=100 roff=1e12", ".ic v(bit)=1 v(qh)=1", *network.clock_sources(), *body]
    lines += [".control", f"tran 0.5n {stop:.6e} 0 1n uic"]
    for index, name in enumerate(network.states(), 1):
        lines.append(f"let x{index} = {name}")
    states = " ".join(f"x{index}" for index in range(1, timing.order + 1))
    lines += [f"wrdata waves.txt {states} v(bit)", ".endc", ".end"]
    return "\n".join(lines) + "\n", {"ts": ts, "periods": periods, "dbfs": dbfs, "frequency": frequency,
                                     "latch": float(timing.decision[1]), "vref": vref}


def read_waves(path, columns):
    """ngspice's wrdata table: a time and a value column for every vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the second simulation's waves {path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise LoopError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, not {2 * columns} columns")
    return table[:, 0], table[:, 1::2]


def second_simulation(data, timing, coefficients, folder, periods=PERIODS, source=None):
    """Run the ideal network in ngspice, replay its bits into the numpy loop and compare the states at every sample."""
    from .. import spice
    from .sim import Loop

    text, info = deck(data, timing, coefficients, periods=periods, source=source)
    folder = Path(folder)
    spice.run(text.split("\n", 1)[1], folder, name="loop")
    time, waves = read_waves(folder / "waves.txt", timing.order + 1)

    ts, vref = info["ts"], info["vref"]
    n = np.arange(periods)
    state_times = (n + 1) * ts - NONOVERLAP / 2
    bit_times = (n + info["latch"]) * ts + 0.7 * NONOVERLAP
    if bit_times[-1] > time[-1]:
        raise LoopError("the second simulation ended before its last bit")
    spice_states = np.column_stack([np.interp(state_times, time, waves[:, k]) for k in range(timing.order)]) / vref
    bits = np.interp(bit_times, time, waves[:, -1])
    if np.any(np.abs(np.abs(bits) - 1) > 0.01):
        raise LoopError(f"the comparator's bit is not +-1 at every sample; see {folder}")
    bits = np.sign(bits)

    amplitude = 10 ** (info["dbfs"] / 20)
    u = amplitude * np.sin(2 * np.pi * info["frequency"] * (n * ts + ts / 2 - NONOVERLAP))
    loop = Loop(timing, coefficients)
    full_scale = data["scaling"]["swing_target_v"]

    # one period of the numpy loop from ngspice's previous states and bits, at every sample
    history = np.ones((loop.depth, periods))
    for d in range(loop.depth):
        history[d, d + 1:] = bits[: periods - d - 1]
    previous = np.vstack((np.zeros(timing.order), spice_states[:-1])).T
    step = (loop.X @ previous + loop.V @ history + loop.U[:, None] * u).T
    step_difference = np.abs(step - spice_states) * vref

    # the whole record from the bits alone; tiny per-period errors grow through the open integrator chain
    _, states = loop.run(u, bits=bits)
    replay_difference = np.abs(states - spice_states) * vref
    over = np.flatnonzero(replay_difference.max(axis=1) > 0.02 * full_scale)
    return {
        "periods": periods, "full_scale_v": full_scale,
        "step_worst_v": [float(x) for x in step_difference.max(axis=0)],
        "step_worst_fraction": float(step_difference.max() / full_scale),
        "replay_worst_v": [float(x) for x in replay_difference.max(axis=0)],
        "replay_worst_fraction": float(replay_difference.max() / full_scale),
        "replay_periods_within_2pct": int(over[0]) if over.size else periods,
        "largest_state_v": [float(x) for x in np.max(np.abs(spice_states), axis=0) * vref],
        "bits_high": int(np.sum(bits > 0)),
    }


def main(argv=None):
    from .plan import load

    parser = argparse.ArgumentParser(prog="python -m boma.loop.deck",
                                     description="write the second simulation's ngspice deck for a loop plan")
    parser.add_argument("plan")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        data, timing, coefficients = load(arguments.plan)
        text, _ = deck(data, timing, coefficients, source=arguments.plan)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
