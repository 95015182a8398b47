import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

from .budget import _number
from .ntf import LoopError
from .sim import update

BOLTZMANN = 1.380649e-23  # J/K
HOT_C = 85.0  # noise is sized at the hottest signed-off temperature

# CAP_MIM_M3_1
# The kit widens every side by 0.15 um, gives 2 fF/um2 and a mismatch of 0.47 % um over the root of the area. A
# 2 um square unit has a sigma of 0.22 %, a tenth of the coefficient tolerance, and keeps the shared op-amp's load
# light. Stage 1 uses its sampling capacitor as its unit, because kT/C makes it far larger than the matching unit.
MIM_DENSITY = 2e-15  # F/um2
MIM_WIDEN_UM = 0.15
MIM_MISMATCH = 0.0047  # um
UNIT_UM = 2.0
TOLERANCE = 0.02  # largest relative error of a realised coefficient
MOST_UNITS = 256  # of the integrating capacitor of one stage
CEILING = 100e-12  # F, largest capacitor that the plan draws

# NOISE BUDGET
SNR_DB = 92.0
# Stage 2's noise reaches the input through b c1 and one integrator only, so it takes a fifth of the in-band noise;
# every later stage is shaped once more and takes 1 %. Stage 1 takes what is left.
SECOND_SHARE = 0.2
LATER_SHARE = 0.01
OPAMP_FRACTION = 1 / 3  # of each stage's share left to its op-amp's noise; kT/C takes the rest


def default_shares(order):
    return {stage: SECOND_SHARE if stage == 2 else LATER_SHARE for stage in range(2, order + 1)}


def mim(width_um, length_um=None):
    """Capacitance and mismatch sigma of one cap_mim_m3_1 of the given drawn size."""
    length_um = width_um if length_um is None else length_um
    area = (width_um + MIM_WIDEN_UM) * (length_um + MIM_WIDEN_UM)
    return MIM_DENSITY * area, MIM_MISMATCH / math.sqrt(area)


UNIT, UNIT_SIGMA = mim(UNIT_UM)


def thermal(temp_c=HOT_C):
    return BOLTZMANN * (temp_c + 273.15)


def ktc_differential(capacitance, temp_c=HOT_C):
    """Differential noise variance that one sampling phase leaves on a capacitor pair of this size per side."""
    return 2 * thermal(temp_c) / capacitance


# TRANSFER FROM A STAGE TO THE INPUT

def injection(timing, coefficients, stage):
    """State change of one period for a unit added to stage `stage`'s integration; later stages of the same
    period read it at once."""
    order = timing.order
    return np.array(update(timing, coefficients, [0.0] * order, [0.0] * order, 0.0, inject={stage: 1.0}))


def input_referred_gain(loop, stage, osr, points=400):
    """Mean over the band of |(stage input to output) / (modulator input to output)|^2, for noise added to the
    stage's state in its own units. The loop's denominator and the quantizer gain cancel in the ratio."""
    w = np.linspace(math.pi / osr / points, math.pi / osr, points)
    z = np.exp(1j * w)
    vector = injection(loop.timing, loop.coefficients, stage)
    identity = np.eye(loop.order)
    ratio = np.empty(points)
    for i, point in enumerate(z):
        system = identity - loop.X / point
        from_stage = np.linalg.solve(system, vector)[-1]
        from_input = np.linalg.solve(system, loop.U)[-1]
        ratio[i] = abs(from_stage / from_input) ** 2
    return float(np.mean(ratio))


# CAPACITOR COUNTS

@dataclass(frozen=True)
class Stage:
    """Capacitors of one stage as whole numbers of its unit; a resonator count of zero is not drawn."""

    stage: int
    unit: float
    ci: int
    cs: int
    cdac: int
    cres: int = 0

    def farads(self, name):
        return getattr(self, name) * self.unit

    def ratio(self, name):
        return getattr(self, name) / self.ci

    @property
    def switched(self):
        return (self.cs + self.cdac + self.cres) * self.unit


def counts(ratios, tolerance=TOLERANCE, most=MOST_UNITS, start=1):
    """The smallest integrating count from `start` at which every branch rounds to at least one unit within
    tolerance of its ratio to Ci."""
    for ci in range(start, most + 1):
        found = {name: round(ratio * ci) for name, ratio in ratios.items()}
        if all(n >= 1 and abs(n / ci - ratios[name]) <= tolerance * ratios[name] for name, n in found.items()):
            return ci, found
    raise LoopError(f"no integrating capacitor of up to {most} units realises "
                    + ", ".join(f"{name}/Ci = {value:.4g}" for name, value in ratios.items())
                    + f" within {tolerance:.1%}")


def stage_counts(stage, ratios, tolerance=TOLERANCE, most=MOST_UNITS):
    """Counts of one stage for its ratios (cs, cdac and, where it has one, cres); a resonator branch that needs
    more than `most` units of Ci is left out, which moves its pair of NTF zeros to DC."""
    for name in ("cs", "cdac"):
        _number(f"stage {stage} {name}/Ci", ratios[name])
    main = {name: ratios[name] for name in ("cs", "cdac")}
    ci, found = counts(main, tolerance, most)
    cres = 0
    if ratios.get("cres"):
        try:
            ci, found = counts(dict(main, cres=_number(f"stage {stage} cres/Ci", ratios["cres"])), tolerance, most, ci)
            cres = found.pop("cres")
        except LoopError:
            pass
    return ci, found["cs"], found["cdac"], cres


# NOISE

@dataclass(frozen=True)
class Ports:
    """Figures of the op-amp that the plan takes as input until the sizer closes the loop (per side, SI units)."""

    cin: float
    cout: float
    noise_band: float  # V2/Hz, input-referred, differential, mean over the band
    noise_white: float  # V2/Hz, the thermal floor
    source: str = ""

    def __post_init__(self):
        for name in ("cin", "cout", "noise_band", "noise_white"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0:
                raise LoopError(f"op-amp figure {name} must be a finite number of at least zero, got {value!r}")


def signal_power(vref, amplitude_dbfs):
    return (vref * 10 ** (amplitude_dbfs / 20)) ** 2 / 2


def noise_bandwidth(window, alpha):
    """Noise bandwidth of a closed loop that settles alpha time constants in the window: pi/2 beta GBW."""
    return alpha / (4 * window)


@dataclass(frozen=True)
class StageNoise:
    """In-band noise of one stage, referred to the modulator input, for its ratios and an integrating capacitor."""

    ratios: dict
    gain: float  # mean in-band power gain from the stage's state to the input
    osr: int
    bw: float
    band_low: float
    window: float
    alpha: float
    cin: float
    temp_c: float = HOT_C

    def opamp_factor(self, ci):
        """Op-amp input noise to the state: the shunt of the summing node over Ci."""
        return sum(self.ratios.values()) + self.cin / ci

    def ktc(self, ci):
        # two phases, two sides: 4 kT C / Ci^2 per period in the state, white up to fs/2
        return self.gain * 4 * thermal(self.temp_c) * sum(self.ratios.values()) / ci / self.osr

    def opamp(self, ci, white, band):
        """In-band noise of an op-amp of this white floor and band mean (V2/Hz): the floor sampled over the loop's
        noise bandwidth, and the flicker above it taken in band."""
        sampled = white * noise_bandwidth(self.window, self.alpha) / self.osr
        flicker = max(band - white, 0.0) * (self.bw - self.band_low)
        return self.gain * self.opamp_factor(ci) ** 2 * (sampled + flicker)

    def opamp_limit(self, ci, allowance):
        """White floor (V2/Hz, no flicker in band) at which the op-amp fills its allowance."""
        return allowance / (self.gain * self.opamp_factor(ci) ** 2 * noise_bandwidth(self.window, self.alpha) / self.osr)

    def smallest_ci(self, allowance, what, ceiling=CEILING):
        """The smallest Ci whose kT/C fits the allowance; raises when it passes the ceiling."""
        ci = self.gain * 4 * thermal(self.temp_c) * sum(self.ratios.values()) / self.osr / allowance
        if ci > ceiling:
            raise LoopError(f"{what}: the noise budget needs an integrating capacitor of {ci * 1e12:.3g} pF, above the "
                            f"{ceiling * 1e12:g} pF ceiling")
        return ci


def ratios_of(coefficients, stage):
    k = stage - 1
    found = {"cs": coefficients.b if stage == 1 else coefficients.c[k - 1], "cdac": abs(coefficients.a[k])}
    if coefficients.g.get(stage):
        found["cres"] = abs(coefficients.g[stage])
    return found


def size(loop, osr, fs, bw, band_low, vref, amplitude_dbfs, quantization_v2, ports, windows, alpha,
         snr_db=SNR_DB, shares=None, unit=UNIT, tolerance=TOLERANCE, ceiling=CEILING, temp_c=HOT_C):
    """Capacitors of every stage and the noise that each op-amp may add: the later stages from their noise shares
    and the matching unit, stage 1 from what is left of the in-band budget. windows maps stage to its
    switch-closed window."""
    timing, coefficients = loop.timing, loop.coefficients
    shares = dict(default_shares(timing.order) if shares is None else shares)
    _number("unit capacitor", unit)
    _number("ceiling", ceiling)
    if not 0 < tolerance < 0.5:
        raise LoopError(f"coefficient tolerance must lie between 0 and 50 %, got {tolerance!r}")
    if set(shares) != set(range(2, timing.order + 1)) or any(not 0 < x < 1 for x in shares.values()) \
            or sum(shares.values()) >= 1:
        raise LoopError(f"noise shares must name stages 2 to {timing.order}, each in (0, 1), summing below 1")
    signal = signal_power(vref, amplitude_dbfs)
    total = signal / 10 ** (snr_db / 10)
    if not quantization_v2 < total:
        raise LoopError(f"quantization noise alone ({quantization_v2:.3g} V2) misses a {snr_db:g} dB SNR")
    left = total - quantization_v2

    stages, table = {}, {}
    for stage in range(1, timing.order + 1):
        share = (left - sum(shares.values()) * total) if stage == 1 else shares[stage] * total
        what = "stage 1" if stage == 1 else f"stage {stage} (share {shares[stage]:.1%})"
        ratios = ratios_of(coefficients, stage)
        ci, cs, cdac, cres = stage_counts(stage, ratios, tolerance)
        drawn = {"cs": cs / ci, "cdac": cdac / ci, **({"cres": cres / ci} if cres else {})}
        noise = StageNoise(drawn, input_referred_gain(loop, stage, osr), osr, bw, band_low, windows[stage], alpha,
                           ports.cin, temp_c)
        smallest = noise.smallest_ci(share * (1 - OPAMP_FRACTION), what, ceiling)
        found = Stage(stage, max(unit, smallest / ci), ci, cs, cdac, cres)
        largest = max(found.farads(name) for name in ("ci", "cs", "cdac", "cres"))
        if largest > ceiling:
            raise LoopError(f"{what}: a capacitor of {largest * 1e12:.3g} pF passes the {ceiling * 1e12:g} pF ceiling")
        stages[stage] = found
        farads = found.farads("ci")
        table[stage] = {"share_v2": share, "gain": noise.gain, "smallest_ci_f": smallest,
                        "ktc_v2": noise.ktc(farads), "opamp_allowance_v2": share * OPAMP_FRACTION,
                        "opamp_white_limit_v2_per_hz": noise.opamp_limit(farads, share * OPAMP_FRACTION),
                        "opamp_measured_v2": noise.opamp(farads, ports.noise_white, ports.noise_band)}
    budgeted = quantization_v2 + sum(row["ktc_v2"] + row["opamp_allowance_v2"] for row in table.values())
    measured = quantization_v2 + table[1]["ktc_v2"] + table[1]["opamp_allowance_v2"] + sum(
        row["ktc_v2"] + row["opamp_measured_v2"] for stage, row in table.items() if stage != 1)
    return [stages[k] for k in sorted(stages)], {
        "snr_db": snr_db, "amplitude_dbfs": amplitude_dbfs, "signal_v2": signal, "total_v2": total,
        "quantization_v2": quantization_v2, "temp_c": temp_c, "opamp_fraction": OPAMP_FRACTION,
        "shares": {str(k): v for k, v in sorted(shares.items())},
        "stages": {str(k): table[k] for k in sorted(table)},
        "predicted_snr_db": 10 * math.log10(signal / budgeted),
        "predicted_snr_db_with_measured_shared_opamp": 10 * math.log10(signal / measured),
    }


def built(coefficients, stages):
    """Coefficients that the drawn counts give; a resonator left out becomes zero."""
    from .topology import Coefficients
    by_stage = {s.stage: s for s in stages}
    a = [math.copysign(by_stage[k + 1].ratio("cdac"), coefficients.a[k]) for k in range(len(coefficients.a))]
    c = [by_stage[k + 2].ratio("cs") for k in range(len(coefficients.c))]
    g = {stage: math.copysign(by_stage[stage].ratio("cres"), value) for stage, value in coefficients.g.items()}
    return Coefficients(a, by_stage[1].ratio("cs"), c, g, coefficients.quantizer_gain)


def drawn_loop(timing, coefficients, stages):
    """The loop that the drawn counts give, refused when a pole lies on or outside the unit circle."""
    from .sim import Loop
    loop = Loop(timing, built(coefficients, stages))
    try:
        return loop, loop.check_stable()
    except LoopError as error:
        raise LoopError(f"the drawn capacitor set cannot hold the loop: {error}") from None
