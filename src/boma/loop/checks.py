import math

import numpy as np

from . import spectrum
from .ntf import HINF
from .plan import BAND_LOW, POINTS, TONE
from .scale import tone
from .sim import Loop
from .topology import Timing, realise

OSRS = (32, 64, 128, 256)
SLOPE_TOLERANCE = 3.0  # dB per octave


def sqnr_against_osr(order=4, osrs=OSRS, bw=20e3, shared_from=2, dbfs=-6.0, points=POINTS, hinf=HINF):
    """SQNR at one input level for NTFs synthesised at each OSR, and the slope of a straight-line fit per octave."""
    timing = Timing(order, shared_from)
    figures = []
    for osr in osrs:
        fs = 2 * osr * bw
        signal_bin = spectrum.coherent_bin(TONE * bw, fs, points)
        coefficients, _, _ = realise(timing, osr, hinf)
        bits, _ = Loop(timing, coefficients).run(tone(10 ** (dbfs / 20), signal_bin, points)[:, 0])
        figures.append(float(spectrum.analyse(bits, fs, signal_bin, band=(BAND_LOW, bw))["sqnr_db"]))
    octaves = np.log2(np.asarray(osrs, dtype=float))
    slope = float(np.polyfit(octaves, figures, 1)[0]) if len(osrs) > 1 else math.nan
    return {"osr": list(osrs), "sqnr_db": figures, "slope_db_per_octave": slope,
            "ideal_slope_db_per_octave": (2 * order + 1) * 10 * math.log10(2)}


def slope_within(result, tolerance=SLOPE_TOLERANCE):
    slope = result["slope_db_per_octave"]
    return bool(np.isfinite(slope) and abs(slope - result["ideal_slope_db_per_octave"]) <= tolerance)
