import json
import math
from fractions import Fraction
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from ..files import read_object, write_atomic
from . import budget, caps, current, records, spectrum
from .ntf import HINF, LoopError, inband_noise_power
from .scale import peaks, rescale, tone
from .sim import Loop
from .topology import NONOVERLAP, Coefficients, Timing, realise

BAND_LOW = 20.0  # Hz
POINTS = 2 ** 16
SWEEP_DBFS = (-100, -90, -80, -70, -60, -50, -40, -30, -20, -16, -12, -10, -8, -7, -6, -5, -4, -3, -2, -1)
TONE = 0.3  # test tone as a fraction of the band edge
VREF = 1.2  # V, differential DAC level and input full scale, the supply across each capacitor pair
SWING = 0.5  # V, peak differential state after scaling
RANGE = 0.6  # V, peak differential output of the op-amp (1.2 Vpp at 1.2 V)


def _integer(name, value, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise LoopError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


def _band(fs, points, bw):
    try:
        first, last = spectrum.band_bins(fs, points, BAND_LOW, bw)
        signal_bin = spectrum.coherent_bin(TONE * bw, fs, points)
    except spectrum.SpectrumError as error:
        raise LoopError(f"no usable in-band bins: {error}") from None
    lobe = spectrum.LOBE["blackman_harris7"]
    if signal_bin - lobe < first or signal_bin + lobe > last or last - first + 1 <= 4 * lobe:
        raise LoopError(f"the band {BAND_LOW:g} Hz to {bw:g} Hz holds bins {first} to {last} of {points} points, "
                        f"too few for a test tone and its window; raise the band or lower the OSR")
    return first, last, signal_bin


def sweep(loop, amplitudes_dbfs, signal_bin, points, fs, bw):
    """Run every amplitude at once and analyse the output; returns per-amplitude figures and the state records."""
    amplitudes = 10 ** (np.asarray(amplitudes_dbfs, dtype=float) / 20)
    bits, states = loop.run(tone(amplitudes, signal_bin, points))
    figures = spectrum.analyse(bits, fs, signal_bin, band=(BAND_LOW, bw))
    found = peaks(states)
    stable = np.max(found, axis=0) < records.UNSTABLE
    return figures, found, stable, states


def stable_prefix(stable):
    """Amplitudes, lowest first, up to the first one at which the loop runs away."""
    usable = []
    for index, flag in enumerate(stable):
        if not flag:
            break
        usable.append(index)
    if not usable:
        raise LoopError("the loop runs away at the lowest amplitude of the sweep")
    return usable


def peak_index(values, usable):
    """The usable amplitude of highest SQNR; the lower amplitude wins a tie."""
    values = np.asarray(values, dtype=float)
    if not usable or not np.all(np.isfinite(values[usable])):
        raise LoopError("the sweep holds no finite SQNR to pick a peak from")
    return max(usable, key=lambda index: (values[index], -index))


def plan(order=4, osr=128, bw=20e3, shared_from=2, hinf=HINF, points=POINTS, vref=VREF, swing=SWING):
    """The loop plan: NTF, coefficients, capacitor ratios, scaled swings, peak SQNR and slot timing."""
    order = _integer("order", order, 2)
    osr = _integer("OSR", osr, 2)
    bw = _positive("band edge", bw)
    shared_from = _integer("--shared-from", shared_from, 0)
    points = _integer("points", points, 64)
    vref, swing = _positive("vref", vref), _positive("swing", swing)
    if swing > RANGE:
        raise LoopError(f"a swing of {swing:g} V lies outside the op-amp's {RANGE:g} V peak differential output")
    timing = Timing(order, shared_from)
    timing.check()
    fs = 2 * osr * bw
    first, last, signal_bin = _band(fs, points, bw)

    # NTF AND COEFFICIENTS
    raw, zeros, poles = realise(timing, osr, hinf)
    _, _, stable, _ = sweep(Loop(timing, raw), SWEEP_DBFS, signal_bin, points, fs, bw)
    ceiling = 0.0 if all(stable) else float(SWEEP_DBFS[stable_prefix(stable)[-1] + 1])

    # SCALING ON THE RECORD SET
    # The set's bits do not depend on the scaling, so the run-away search runs on the raw loop, and the set is run
    # again at the scaling amplitude on the scaled loop, where moves between stages of different scale are read.
    target = swing / vref
    record_set = records.record_set(first, last)
    survey, lost, at = records.search(Loop(timing, raw), record_set, ceiling, points)
    scale_dbfs = float(survey.amplitudes_dbfs[at])
    found, _ = records.largest(survey, "peaks", at)
    coefficients = rescale(raw, target / found)
    loop = Loop(timing, coefficients)
    radius = loop.check_stable()
    scaled = records.survey(loop, record_set, [scale_dbfs], points, locate=True)
    if scaled.runaway_count()[0]:
        raise LoopError(f"{scaled.runaway_count()[0]} records run away on the scaled loop at {scale_dbfs:g} dBFS")
    extremes = {name: records.largest(scaled, name, 0) for name in ("peaks", "steps", "moves", "moves_inverted")}

    # SQNR SWEEP
    figures, found, stable, _ = sweep(loop, SWEEP_DBFS, signal_bin, points, fs, bw)
    usable = [i for i in stable_prefix(stable) if SWEEP_DBFS[i] <= scale_dbfs]
    if not usable:
        raise LoopError(f"no amplitude of the SQNR sweep lies at or below the scaling amplitude {scale_dbfs:g} dBFS")
    best = peak_index(figures["sqnr_db"], usable)
    at_six = SWEEP_DBFS.index(-6)
    predicted = 10 * math.log10(0.125 / inband_noise_power(zeros, poles, osr))

    ts = 1 / fs
    slot = ts * timing.slot

    def where(name, index):
        values, chosen = extremes[name]
        sample = getattr(scaled, name + "_at")[0, chosen[index], index] if name != "peaks" else None
        return {"v": float(values[index] * vref), "record": record_set[chosen[index]].name,
                **({} if sample is None else {"sample": int(sample)})}

    stages = []
    for row in timing.describe():
        k = row["stage"]
        position = timing.shared.index(k) if k in timing.shared else None
        stages.append(dict(row, **{
            "cs_over_ci": coefficients.b if k == 1 else coefficients.c[k - 2],
            "cdac_over_ci": abs(coefficients.a[k - 1]),
            "dac_sign": 1 if coefficients.a[k - 1] >= 0 else -1,
            "cres_over_ci": coefficients.g.get(k),
            "swing_v": where("peaks", k - 1)["v"],
            "swing_record": where("peaks", k - 1)["record"],
            "swing_v_at_minus6dbfs": float(found[k - 1, at_six] * vref),
            "step": where("steps", k - 1),
            "move": None if position is None else where("moves", position),
            "move_inverted": None if position is None else where("moves_inverted", position),
        }))
    counts = survey.runaway_count()
    first_lost = [] if lost is None else [
        {"record": record_set[i].name, "sample": int(survey.runaway[lost, i])}
        for i in np.flatnonzero(~survey.bounded[lost])]

    return {
        "order": order, "osr": osr, "bw_hz": bw, "band_low_hz": BAND_LOW, "shared_from": shared_from,
        "quantizer_bits": 1,
        "clock": {
            "fs_hz": fs, "ts_ns": ts * 1e9,
            "slot_ns": slot * 1e9, "slot_ts": str(timing.slot),
            "switch_closed_ns": (slot - 2e-9) * 1e9,
            "own_op_amp_stages": timing.own, "own_window_ns": ts / 2 * 1e9,
            "shared_stages": timing.shared,
            "quantizer_sample_ts": str(timing.quantizer_sample),
            "decision_ts": [str(edge) for edge in timing.decision],
        },
        "ntf": {
            "hinf": hinf,
            "out_of_band_gain": float(np.max(np.abs(loop.ntf(np.exp(1j * np.linspace(1e-3, np.pi, 4096)))))),
            "zeros": [[float(z.real), float(z.imag)] for z in zeros],
            "poles": [[float(p.real), float(p.imag)] for p in poles],
            "largest_pole_radius": radius,
            "predicted_sqnr_db_at_minus6dbfs": predicted,
        },
        "coefficients": coefficients.as_dict(),
        "stages": stages,
        "scaling": {
            "vref_v": vref, "swing_target_v": swing, "op_amp_range_v": RANGE,
            "margin_v": RANGE - swing, "scaled_at_dbfs": scale_dbfs,
            "runaway_dbfs": None if lost is None else float(survey.amplitudes_dbfs[lost]),
            "backoff_db": records.BACKOFF_DB,
            "largest_swing_v": float(max(np.max(extremes["peaks"][0]), np.max(found[:, usable])) * vref),
            "set": {
                "inputs": f"DC of both signs and every odd bin from {first | 1} to {last - 1 + last % 2}",
                "histories": list(records.HISTORIES), "records": len(record_set), "points": points,
                "ceiling_dbfs": ceiling, "grid_db": records.GRID_DB,
                "amplitude_dbfs": [float(x) for x in survey.amplitudes_dbfs],
                "runaway_records": [int(x) for x in counts],
                "first_runaways": first_lost,
            },
        },
        "sweep": {
            "points": points, "window": "blackman_harris7", "signal_bin": signal_bin,
            "tone_hz": signal_bin * fs / points, "band_bins": [first, last],
            "amplitude_dbfs": list(SWEEP_DBFS),
            "sqnr_db": [round(float(x), 2) for x in figures["sqnr_db"]],
            "sndr_db": [round(float(x), 2) for x in figures["sndr_db"]],
            "stable": [bool(x) for x in stable],
            "peak_sqnr_db": float(figures["sqnr_db"][best]),
            "peak_sndr_db": float(figures["sndr_db"][best]),
            "peak_at_dbfs": SWEEP_DBFS[best],
            "sqnr_db_at_minus6dbfs": float(figures["sqnr_db"][at_six]),
            "max_stable_dbfs": float(survey.amplitudes_dbfs[0 if lost is None else lost + 1]),
        },
    }


# PLAN FILES

def write(data, path, command=None):
    """Write a plan atomically: a temporary file beside the target, then a rename."""
    path = Path(path)
    if command:
        data = {"generated_by": command, **data}
    return write_atomic(path, json.dumps(data, indent=1) + "\n")


REQUIRED = ("order", "osr", "bw_hz", "shared_from", "clock", "coefficients", "stages", "scaling")


def load(path):
    """Read a plan file and rebuild its timing and coefficients; a missing or garbled file raises LoopError."""
    path = Path(path)
    data = read_object(path, "plan", LoopError)
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise LoopError(f"plan file {path} lacks {', '.join(missing)}")
    timing = Timing(data["order"], data["shared_from"])
    if not isinstance(data["coefficients"], dict) or not isinstance(data["clock"], dict):
        raise LoopError(f"plan file {path} is garbled: clock and coefficients must be objects")
    coefficients = Coefficients.from_dict(data["coefficients"])
    if len(coefficients.a) != timing.order or len(coefficients.c) != timing.order - 1 \
            or set(coefficients.g) != set(timing.resonators):
        raise LoopError(f"plan file {path} is garbled: its coefficients do not fit order {timing.order}")
    if not all(math.isfinite(x) for x in [*coefficients.a, coefficients.b, *coefficients.c, *coefficients.g.values()]):
        raise LoopError(f"plan file {path} is garbled: a coefficient is not finite")
    try:
        slot = Fraction(str(data["clock"]["slot_ts"]))
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        slot = None
    if slot != timing.slot:
        raise LoopError(f"plan file {path} is garbled: its slot does not follow from order and --shared-from")
    return data, timing, coefficients


# REQUIREMENTS

SCALES = ((1.0, 1.0), (1.0, 0.75), (1.0, 0.5), (0.75, 1.0), (0.75, 0.75), (0.75, 0.5))  # of the last two stages
PREFERENCE = 0.01  # a candidate must lower the demand by more than this to displace a larger scale
QUANTIZER_CAP = 50e-15  # F per side, the quantizer's hold capacitor until the quantizer is sized
PLAN_KEYS = ("order", "osr", "bw_hz", "shared_from", "clock", "coefficients", "stages", "scaling", "sweep")


def _plan_parts(data):
    if not isinstance(data, dict):
        raise LoopError("the requirements step needs a loop plan, got no object")
    missing = [key for key in PLAN_KEYS if key not in data]
    if missing:
        raise LoopError(f"the requirements step needs a plan with coefficients and swings; it lacks {', '.join(missing)}")
    stages = data["stages"]
    if not isinstance(stages, list) or not stages or any(not isinstance(s, dict) or "swing_v" not in s for s in stages):
        raise LoopError("the requirements step needs the plan's swing of every stage")
    timing = Timing(data["order"], data["shared_from"])
    if not isinstance(data["coefficients"], dict):
        raise LoopError("the plan's coefficients are garbled")
    coefficients = Coefficients.from_dict(data["coefficients"])
    if len(coefficients.a) != timing.order or len(coefficients.c) != timing.order - 1:
        raise LoopError(f"the plan's coefficients do not fit order {timing.order}")
    if not coefficients.b > 0 or any(not x > 0 for x in coefficients.c):
        raise LoopError("the plan's input and interstage coefficients must be positive")
    try:
        scaling, sweep_data = data["scaling"], data["sweep"]
        first, last = (int(x) for x in sweep_data["band_bins"])
        figures = {name: float(value) for name, value in (
            ("vref", scaling["vref_v"]), ("swing", scaling["swing_target_v"]), ("range", scaling["op_amp_range_v"]),
            ("scaled_at", scaling["scaled_at_dbfs"]), ("stable", sweep_data["max_stable_dbfs"]),
            ("peak_sqnr", sweep_data["peak_sqnr_db"]), ("peak_at", sweep_data["peak_at_dbfs"]),
            ("points", sweep_data["points"]))}
    except (KeyError, TypeError, ValueError) as error:
        raise LoopError(f"the plan's scaling or sweep is garbled: {error}") from None
    return timing, coefficients, (first, last), figures


def _windows(timing, ts):
    edges = 2 * NONOVERLAP
    return {stage: (ts / 2 if stage in timing.own else ts * float(timing.slot)) - edges
            for stage in range(1, timing.order + 1)}


def _scaled(coefficients, order, f_before, f_last):
    factors = [1.0] * order
    factors[-1] = f_last
    if order >= 3:
        factors[-2] = f_before
    return rescale(coefficients, factors)


def requirements(data, ports, snr_db=caps.SNR_DB, shares=None, unit=caps.UNIT, tolerance=caps.TOLERANCE,
                 ceiling=caps.CEILING, quantizer_cap=QUANTIZER_CAP, scales=SCALES):
    """Capacitors, noise budget, polarity and scale, and per amplifier and slot the feedback factor, load, step,
    move, input kick, GBW, slew rate and gain that the op-amps are sized to; returns the plan's new sections."""
    timing, raw, (first, last), figures = _plan_parts(data)
    if not isinstance(ports, caps.Ports):
        raise LoopError("the requirements step needs the op-amp's port figures (Cin, Cout, noise)")
    _positive("quantizer hold capacitor", quantizer_cap)
    osr, bw, order = int(data["osr"]), float(data["bw_hz"]), timing.order
    fs = 2 * osr * bw
    ts = 1 / fs
    windows = _windows(timing, ts)
    vref, points, amplitude = figures["vref"], int(figures["points"]), figures["scaled_at"]
    record_set = records.record_set(first, last)
    quantization = caps.signal_power(vref, figures["peak_at"]) / 10 ** (figures["peak_sqnr"] / 10)
    shared = timing.shared

    # the noise budget is taken at the amplitude at which the swings are scaled, not at the largest stable one
    def sized(coefficients):
        return caps.size(Loop(timing, coefficients), osr, fs, bw, BAND_LOW, vref, amplitude, quantization,
                         ports, windows, budget.ALPHA, snr_db, shares, unit, tolerance, ceiling)

    def betas(stages):
        by = {s.stage: s for s in stages}
        return {k: budget.beta_of(by[k].farads("ci"), by[k].farads("cs"), by[k].farads("cdac"),
                                  by[k].farads("cres"), ports.cin) for k in range(1, order + 1)}

    # POLARITY AND SCALE
    candidates, reference = [], None
    for f_before, f_last in scales:
        coefficients = _scaled(raw, order, f_before, f_last)
        found = records.survey(Loop(timing, coefficients), record_set, [amplitude], points)
        if found.runaway_count()[0]:
            raise LoopError(f"records run away at {amplitude:g} dBFS with the last stages scaled {f_before:g}, {f_last:g}")
        same, _ = records.largest(found, "moves", 0)
        inverted, _ = records.largest(found, "moves_inverted", 0)
        slot_betas = {k: b for k, b in betas(sized(coefficients)[0]).items() if k in shared}
        for polarity in budget.patterns(shared):
            moves = budget.moves_for(polarity, shared, same * vref, inverted * vref)
            if reference is None:
                reference = budget.demand(slot_betas, moves, (1.0, 1.0))[1]
            value, _ = budget.demand(slot_betas, moves, reference)
            candidates.append({"scale": [f_before, f_last], "polarity": {str(k): v for k, v in polarity.items()},
                               "least_beta": min(slot_betas.values()),
                               "moves_v": {f"i{k}": m for k, m in moves.items()}, "demand": value})
    least = min(c["demand"] for c in candidates)
    chosen = next(c for c in candidates if c["demand"] <= least * (1 + PREFERENCE))
    polarity = {int(k): v for k, v in chosen["polarity"].items()}
    coefficients = _scaled(raw, order, *chosen["scale"])

    # CAPACITORS AND THE LOOP THEY DRAW
    stages, noise = sized(coefficients)
    loop, radius = caps.drawn_loop(timing, coefficients, stages)
    drawn = loop.coefficients
    found = records.survey(loop, record_set, [amplitude], points, locate=True)
    if found.runaway_count()[0]:
        raise LoopError(f"{found.runaway_count()[0]} records run away at {amplitude:g} dBFS on the drawn capacitor set")
    peaks_v, _ = records.largest(found, "peaks", 0)
    steps_v, _ = records.largest(found, "steps", 0)
    same, _ = records.largest(found, "moves", 0)
    inverted, _ = records.largest(found, "moves_inverted", 0)
    moves = budget.moves_for(polarity, shared, same * vref, inverted * vref)
    if max(peaks_v) * vref > figures["range"]:
        raise LoopError(f"the drawn loop swings {max(peaks_v) * vref:.3f} V, past the op-amp's {figures['range']:g} V")
    figures_built, _, stable_built, _ = sweep(loop, SWEEP_DBFS, *_band(fs, points, bw)[2:], points, fs, bw)

    # PER AMPLIFIER AND SLOT
    by = {s.stage: s for s in stages}
    slot_betas = betas(stages)
    weights, rows = {}, {}
    for stage in shared:
        s = by[stage]
        cnext = by[stage + 1].farads("cs") if stage < order else quantizer_cap
        beta = slot_betas[stage]
        cl = budget.load_of(s.farads("ci"), beta, cnext, ports.cout)
        step = float(steps_v[stage - 1] * vref)
        weights[f"i{stage}"] = budget.kick_weights(s.farads("ci"), s.farads("cs"), s.farads("cdac"), s.farads("cres"),
                                                   ports.cin, ports.cout, cnext)
        rows[f"i{stage}"] = {"stage": stage, "window_ns": windows[stage] * 1e9, "beta": beta, "cnext_f": cnext,
                             "cl_f": cl, "beta_cl_f": beta * cl, "cl_over_beta_f": cl / beta,
                             "dvo_v": step, "move_v": moves[stage], "band_v": budget.band_of(step),
                             "gbw_eq3_hz": budget.gbw_hz(beta, windows[stage])}
    found_starts = budget.starts(loop, record_set, amplitude, points, weights, polarity, vref,
                                 {slot: row["band_v"] for slot, row in rows.items()},
                                 {slot: row["beta"] for slot, row in rows.items()})
    for slot, row in rows.items():
        states = found_starts[slot]["states"]
        e0 = max(state["e0_v"] for state in states)
        slew_step = max(row["dvo_v"], row["move_v"])
        kick = found_starts[slot]["largest_kick_v"]
        figure = budget.settling(row["beta"], windows[row["stage"]], e0, row["band_v"], slew_step, kick)
        row.update({"e0_v": e0, "e0_state": f"{slot}_{[state['e0_v'] for state in states].index(e0) + 1}",
                    "ln_e0_band": figure["ln_e0_band"], "demand": figure["demand"],
                    "allowance_ns": figure["allowance_s"] * 1e9, "t_slew_ns": figure["t_slew_s"] * 1e9,
                    "t_lin_ns": figure["t_lin_s"] * 1e9, "gbw_hz": figure["gbw_hz"], "slew_dvo_v": slew_step,
                    "slew_v_per_s": figure["slew_v_per_s"], "kick_v": kick,
                    "kick_over_linear": figure["kick_over_linear"]})
    picks = budget.pick_worst(rows)
    a0 = budget.a0_min(osr)

    own = []
    for k in timing.own:
        beta = slot_betas[k]
        gbw = budget.gbw_hz(beta, windows[k])
        own.append({"stage": k, "window_ns": windows[k] * 1e9, "beta": beta,
                    "cl_f": budget.load_of(by[k].farads("ci"), beta, by[k + 1].farads("cs"), ports.cout),
                    "dvo_v": float(steps_v[k - 1] * vref), "gbw_eq3_hz": gbw,
                    "slew_step_v_per_s": budget.slew_v_per_s(gbw, beta, steps_v[k - 1] * vref)})
    loads = {row["stage"]: row["cl_f"] for row in own} | {row["stage"]: row["cl_f"] for row in rows.values()}
    ratio = {}
    for law in current.LAWS:
        found_current = current.integrator_current(timing, fs, law, "switch_closed",
                                                   [slot_betas[k] for k in range(1, order + 1)],
                                                   [loads[k] for k in range(1, order + 1)])
        ratio[law] = {"ours": found_current.ours, "conventional": found_current.conventional,
                      "ratio": found_current.ours / found_current.conventional}
    return {
        "ports": {"source": ports.source, "cin_f": ports.cin, "cout_f": ports.cout,
                  "noise_band_v2_per_hz": ports.noise_band, "noise_white_v2_per_hz": ports.noise_white},
        "polarity_scale": {"scales": [list(x) for x in scales], "candidates": candidates,
                           "chosen": chosen, "preference": PREFERENCE},
        "capacitors": {
            "unit_um": caps.UNIT_UM, "unit_f": unit, "unit_sigma": caps.UNIT_SIGMA, "tolerance": tolerance,
            "ceiling_f": ceiling, "quantizer_hold_f": quantizer_cap,
            "stages": [{"stage": s.stage, "unit_f": s.unit, "ci": s.ci, "cs": s.cs, "cdac": s.cdac, "cres": s.cres,
                        "ci_f": s.farads("ci"), "cs_f": s.farads("cs"), "cdac_f": s.farads("cdac"),
                        "cres_f": s.farads("cres")} for s in stages],
            "coefficients": drawn.as_dict(), "largest_pole_radius": radius,
            "resonators_left_out": [k for k, v in drawn.g.items() if v == 0],
        },
        "noise": noise,
        "drawn_loop": {"sqnr_db": [round(float(x), 2) for x in figures_built["sqnr_db"]],
                       "stable": [bool(x) for x in stable_built],
                       "peaks_v": [float(x * vref) for x in peaks_v]},
        "amplifiers": {
            "own": own,
            "shared": {"slots": rows, "worst": picks, "gbw_hz": rows[picks["gbw"]]["gbw_hz"],
                       "gbw_eq3_hz": rows[picks["gbw_eq3"]]["gbw_eq3_hz"],
                       "slew_v_per_s": rows[picks["slew"]]["slew_v_per_s"],
                       "allowance": budget.ALLOWANCE, "apart": budget.APART,
                       "a0_min": a0, "a0_min_db": 20 * math.log10(a0)},
            "alpha": budget.ALPHA, "a0_min": a0, "a0_min_db": 20 * math.log10(a0),
        },
        "start_states": {slot: value["states"] for slot, value in found_starts.items()},
        "current_model": ratio,
    }


def load_ports(path):
    """The op-amp's port figures from the file that `python -m boma.opamp.ports` writes."""
    from ..opamp.ports import PortsError, load_ports as read
    try:
        data = read(path)
    except PortsError as error:
        raise LoopError(str(error)) from None
    return caps.Ports(data["cin_f"], data["cout_f"], data["noise_band_v2_per_hz"], data["noise_white_v2_per_hz"],
                      source=str(path))
