import argparse
import io
import math
import sys
import time
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import SpiceError
from .caps import thermal
PERIOD = 195.3125e-9  # s, one clock period at 5.12 MHz
BITS = 12
SWITCH_R = 1e3  # ohm; with 3 pF, 12-bit settling takes 25 ns of the 97.7 ns half period
TEMP = 27.0  # C
SEED = 7

# .NOISE BAND AND TRANSIENT RECORD, IN RC CORNERS AND TIME CONSTANTS
BAND = (1e-3, 100.0)
POINTS_PER_DECADE = 50
STEPS_PER_RC = 20  # NT = RC/20; trnoise's sinc^4 roll-off then takes 2.3 % of the variance
OUTPUTS_PER_RC = 4
WARMUP_RC = 50
RECORD_RC = 8000  # independent samples, so the ratio's sigma is 1.6 % and the limit lies 5.3 sigma away
LIMIT = 0.10  # in power

GENERATORS = ("trnoise", "trrandom")
SOURCES = ("switch", "opamp")


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


def _not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be a finite number of at least 0, got {value!r}")
    return float(value)


def _generator(name):
    if name not in GENERATORS:
        raise ValueError(f"unknown noise generator {name!r}; known: {' '.join(GENERATORS)}")
    return name


def ktc_v2(capacitance, temp_c=TEMP):
    """kT/C of one sampling capacitor in V^2."""
    kt = thermal(float(temp_c))
    if not math.isfinite(kt) or kt <= 0:
        raise ValueError(f"temperature {temp_c!r} C is not above absolute zero")
    return kt / _positive("capacitance", capacitance)


def resistor_for(density, temp_c=TEMP):
    """The resistance whose thermal noise 4kTR has the given one-sided density in V^2/Hz."""
    return _positive("density", density) / (4 * thermal(float(temp_c)))


def settle_time(r, c, bits=BITS):
    return bits * math.log(2) * _positive("switch resistance", r) * _positive("capacitance", c)


def check_settling(r, c, bits=BITS):
    settle = settle_time(r, c, bits)
    if settle > PERIOD / 2:
        raise ValueError(f"R {r:g} ohm with {c:g} F needs {settle * 1e9:.2f} ns for {bits}-bit settling, "
                         f"more than the {PERIOD / 2 * 1e9:.2f} ns half period, so the static case would not stand for the sampler")
    return settle


def corner(r, c):
    return 1 / (2 * math.pi * r * c)


def band(r, c):
    return BAND[0] * corner(r, c), BAND[1] * corner(r, c)


def band_fraction():
    """The share of a one-pole RC's total noise that falls inside the .noise band."""
    return 2 / math.pi * (math.atan(BAND[1]) - math.atan(BAND[0]))


def amplitude(density, nt):
    """trnoise's rms amplitude NA for a one-sided density in V^2/Hz at sample step NT.

    ngspice draws NA times a unit Gaussian at every multiple of NT and interpolates linearly in between,
    so the one-sided density is 2 NA^2 NT well below 1/NT, rolled off by sinc(f NT)^4.
    """
    return math.sqrt(_not_negative("density", density) / (2 * _positive("NT", nt)))


def shaping(steps_per_rc=STEPS_PER_RC, generator="trnoise"):
    """The variance behind an RC from the generator's roll-off, over that of white noise of the same low-frequency density.

    Linear interpolation (trnoise) rolls off as sinc^4, steps held for NT (trrandom) as sinc^2.
    """
    power = {"trnoise": 4, "trrandom": 2}[_generator(generator)]
    u = np.concatenate(([0.0], np.geomspace(1e-6, 400.0 * steps_per_rc, 400001)))  # f RC
    density = np.sinc(u / steps_per_rc) ** power / (1 + (2 * math.pi * u) ** 2)
    return float(4 * np.sum((density[1:] + density[:-1]) * np.diff(u)) / 2)


# .NOISE RUN

def noise_deck(cs, s_opamp, r=SWITCH_R, temp_c=TEMP):
    """The static case for .noise: the switch resistance charging Cs, in series with the op-amp's input noise,
    brought in as the thermal noise of a resistor through a noiseless unity-gain VCVS."""
    low, high = band(r, cs)
    lines = [f".temp {temp_c:g}", "vin in 0 dc 0 ac 1"]
    if s_opamp > 0:
        lines += [f"rop nop 0 {resistor_for(s_opamp, temp_c):.9g}", "eop x in nop 0 1"]
    else:
        lines += ["vshort x in 0"]
    lines += [f"rs x top {r:.9g}", f"cs top 0 {cs:.9g}",
              ".control", "set sqrnoise",
              f"noise v(top) vin dec {POINTS_PER_DECADE} {low:.9g} {high:.9g} 1",
              "let noise_v2 = onoise_total", "print noise_v2",
              "setplot noise1",
              # both sources see the same gain at the lowest point, which is 1 within a millionth
              "let gain2 = onoise_spectrum[0] / inoise_spectrum[0]",
              "let s_switch = onoise_rs[0] / gain2", "print s_switch"]
    if s_opamp > 0:
        lines += ["let s_opamp = onoise_rop[0] / gain2", "print s_opamp"]
    return "\n".join(lines + [".endc"]) + "\n"


def noise_figure(found, name, log):
    if name not in found:
        raise SpiceError(f"the noise run printed no {name}; see {log}")
    value = found[name]
    if not math.isfinite(value) or value <= 0:
        raise SpiceError(f"the noise run printed {name} = {value!r}, not a positive number; see {log}")
    return value


def noise(cs, s_opamp, r=SWITCH_R, temp_c=TEMP, folder="build/runs/noise/noise"):
    """Run .noise on the static case; returns each source's density (V^2/Hz) and the band's integral of v(Cs) (V^2)."""
    cs, r = _positive("Cs", cs), _positive("switch resistance", r)
    s_opamp = _not_negative("op-amp density", s_opamp)
    found = spice.run(noise_deck(cs, s_opamp, r, temp_c), folder, "noise")
    log = Path(folder) / "noise.log"
    return {"s_switch": noise_figure(found, "s_switch", log),
            "s_opamp": noise_figure(found, "s_opamp", log) if s_opamp > 0 else 0.0,
            "noise_v2": noise_figure(found, "noise_v2", log),
            "band_hz": band(r, cs)}


# TRANSIENT RUN

def source_line(name, plus, minus, na, nt, generator):
    if generator == "trnoise":
        return f"{name} {plus} {minus} dc 0 trnoise({na:.9g} {nt:.9g} 0 0)"
    return f"{name} {plus} {minus} dc 0 trrandom(2 {nt:.9g} 0 {na:.9g} 0)"


def transient_deck(cs, r, amplitudes, seed=SEED, generator="trnoise", record_rc=RECORD_RC):
    """The static case with each density replaced by a noise source; the resistor is made noiseless, although
    ngspice 45 puts no device noise into a transient anyway."""
    rc = r * cs
    nt = rc / STEPS_PER_RC
    stop = (WARMUP_RC + record_rc) * rc
    return "\n".join([
        source_line("vop", "x1", "0", amplitudes["opamp"], nt, generator),
        source_line("vsw", "x", "x1", amplitudes["switch"], nt, generator),
        f"rs x top {r:.9g} noisy=0", f"cs top 0 {cs:.9g}",
        f".tran {rc / OUTPUTS_PER_RC:.9g} {stop:.9g}",
        # setseed fixes trrandom only; trnoise draws from a pool that ngspice fills from its process id at start-up
        ".control", f"setseed {seed}", "run", "linearize v(top)", "wrdata record.txt v(top)", ".endc"]) + "\n"


def read_record(path, start, least):
    """v(Cs) from the start time on, as wrdata wrote it; raises unless it holds at least `least` finite samples."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no record {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SpiceError(f"record {path} is empty")
    try:
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise SpiceError(f"record {path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise SpiceError(f"record {path} does not hold finite time and voltage columns")
    kept = data[data[:, 0] >= start, 1]
    if kept.size < least:
        raise SpiceError(f"record {path} holds {kept.size} samples after {start:g} s, fewer than {least}")
    return kept


def transient(cs, densities, r=SWITCH_R, seed=SEED, generator="trnoise", scales=None, record_rc=RECORD_RC,
              folder="build/runs/noise/tran"):
    """Variance of v(Cs) in a transient whose noise sources are sized from the densities, one scale per source."""
    cs, r = _positive("Cs", cs), _positive("switch resistance", r)
    _generator(generator)
    scales = {**{name: 1.0 for name in SOURCES}, **(scales or {})}
    if set(scales) != set(SOURCES):
        raise ValueError(f"scales name unknown sources: {sorted(set(scales) - set(SOURCES))}")
    if isinstance(record_rc, bool) or not isinstance(record_rc, Integral) or record_rc < 10:
        raise ValueError(f"record_rc must be an integer of at least 10 time constants, got {record_rc!r}")
    rc = r * cs
    nt = rc / STEPS_PER_RC
    amplitudes = {name: _not_negative(f"{name} scale", scales[name]) * amplitude(densities[f"s_{name}"], nt)
                  for name in SOURCES}

    folder = Path(folder)
    record = folder / "record.txt"
    # a record left by an earlier run must never stand in for this one
    record.unlink(missing_ok=True)
    spice.run(transient_deck(cs, r, amplitudes, seed, generator, record_rc), folder, "tran")
    samples = read_record(record, WARMUP_RC * rc, int(0.99 * record_rc * OUTPUTS_PER_RC))
    return {"transient_v2": float(np.var(samples)), "samples": int(samples.size), "independent": record_rc,
            "sigma": math.sqrt(2 / record_rc), "nt_s": nt, "record_s": record_rc * rc,
            **{f"na_{name}": value for name, value in amplitudes.items()}}


# COMPARISON

def compare(transient_v2, noise_v2, limit=LIMIT):
    for name, value in (("transient variance", transient_v2), ("noise integral", noise_v2)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} must be a finite positive number, got {value!r}")
    ratio = transient_v2 / noise_v2
    return {"ratio": ratio, "passed": abs(ratio - 1) <= limit}


def check(cs, s_opamp, r=SWITCH_R, temp_c=TEMP, seed=SEED, generator="trnoise", scales=None, record_rc=RECORD_RC,
          folder="build/runs/noise"):
    """The band's .noise integral of v(Cs) against the variance of a transient with noise sources sized from it."""
    settle = check_settling(r, cs)
    folder = Path(folder)
    began = time.perf_counter()
    found = noise(cs, s_opamp, r, temp_c, folder / "noise")
    noise_s = time.perf_counter() - began
    began = time.perf_counter()
    record = transient(cs, found, r, seed, generator, scales, record_rc, folder / "tran")
    transient_s = time.perf_counter() - began
    result = compare(record["transient_v2"], found["noise_v2"])

    # expected figures
    total = found["s_switch"] + found["s_opamp"]
    scaled = sum((scales or {}).get(name, 1.0) ** 2 * found[f"s_{name}"] for name in SOURCES)
    expected = shaping(STEPS_PER_RC, generator) / band_fraction() * scaled / total
    hand = band_fraction() * (ktc_v2(cs, temp_c) + found["s_opamp"] * math.pi / 2 * corner(r, cs))
    return {**found, **record, **result, "ktc_v2": ktc_v2(cs, temp_c), "hand_v2": hand, "settle_s": settle,
            "expected_ratio": expected, "margin_sigma": (LIMIT - abs(expected - 1)) / record["sigma"],
            "noise_run_s": noise_s, "transient_run_s": transient_s, "generator": generator}


# COMMAND LINE

def report(result, cs, s_opamp, r):
    low, high = result["band_hz"]
    margin = result["margin_sigma"]
    rows = [
        ("Cs", f"{cs * 1e12:g} pF"), ("switch resistance", f"{r:g} ohm"),
        ("12-bit settling", f"{result['settle_s'] * 1e9:.2f} ns of {PERIOD / 2 * 1e9:.2f} ns"),
        ("band", f"{low / 1e3:.4g} kHz to {high / 1e9:.4g} GHz"),
        ("kT/C", f"{result['ktc_v2']:.4e} V^2"),
        ("switch density (.noise)", f"{result['s_switch']:.4e} V^2/Hz"),
        ("op-amp density (.noise)", f"{result['s_opamp']:.4e} V^2/Hz (given {s_opamp:.4e})"),
        ("generator, NT", f"{result['generator']}, {result['nt_s'] * 1e12:.4g} ps"),
        ("NA switch, op-amp", f"{result['na_switch']:.4e} V, {result['na_opamp']:.4e} V"),
        ("record", f"{result['record_s'] * 1e6:.4g} us, {result['independent']} independent samples, {result['samples']} points"),
        (".noise integral", f"{result['noise_v2']:.4e} V^2 (by hand {result['hand_v2']:.4e})"),
        ("transient variance", f"{result['transient_v2']:.4e} V^2"),
        ("ratio", f"{result['ratio']:.4f} (expected {result['expected_ratio']:.4f}, sigma {result['sigma']:.4f})"),
        ("limit", f"+-{LIMIT:.0%} in power, " + (f"{margin:.1f} sigma beyond the expected ratio" if margin > 0
                                                    else f"{-margin:.1f} sigma short of the expected ratio")),
        ("run time", f".noise {result['noise_run_s']:.2f} s, transient {result['transient_run_s']:.2f} s"),
    ]
    lines = ["| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines) + f"\n\n{'PASS' if result['passed'] else 'FAIL'}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m boma.loop.noise")
    parser.add_argument("--plan", help="take Cs1 and the op-amp's white noise density from a loop plan")
    parser.add_argument("--cs", type=float, default=3e-12, help="sampling capacitor of one side, F")
    parser.add_argument("--opamp-v2-per-hz", type=float, help="op-amp input noise density, V^2/Hz")
    parser.add_argument("--r", type=float, default=SWITCH_R, help="switch resistance, ohm")
    parser.add_argument("--temp", type=float, default=TEMP, help="temperature, C")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--generator", choices=GENERATORS, default="trnoise")
    parser.add_argument("--double", choices=SOURCES, help="double this source's amplitude; the check must then fail")
    parser.add_argument("--folder", default="build/runs/noise")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plan:
            from .plan import load
            data, _, _ = load(arguments.plan)
            try:
                # the first op-amp is not drawn yet, so its source carries the plan's limit on its white floor
                arguments.cs = data["capacitors"]["stages"][0]["cs_f"]
                arguments.opamp_v2_per_hz = data["noise"]["stages"]["1"]["opamp_white_limit_v2_per_hz"]
                arguments.temp = data["noise"]["temp_c"]
            except (KeyError, IndexError, TypeError):
                raise ValueError(f"plan {arguments.plan} holds no capacitors or op-amp noise") from None
        if arguments.opamp_v2_per_hz is None:
            raise ValueError("give --opamp-v2-per-hz or --plan")
        result = check(arguments.cs, arguments.opamp_v2_per_hz, arguments.r, arguments.temp, arguments.seed,
                       arguments.generator, {arguments.double: 2.0} if arguments.double else None, folder=arguments.folder)
    except (SpiceError, ValueError) as error:
        print(f"error: {error}")
        return 2
    sys.stdout.write(report(result, arguments.cs, arguments.opamp_v2_per_hz, arguments.r))
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
