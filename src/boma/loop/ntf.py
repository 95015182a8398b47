import math

import numpy as np

HINF = 1.5
POLE_SEARCH_STEPS = 200  # bisection steps on the pole spread, log scale


class LoopError(ValueError):
    pass


def optimal_zero_positions(order):
    """Zeros that minimise the in-band noise, as fractions of the band edge (the roots of the Legendre polynomial)."""
    roots = np.polynomial.legendre.legroots([0] * order + [1])
    return np.sort(np.round(roots, 15))


def zero_angles(order, osr):
    """Positive zero angles in rad per sample, one per resonator, lowest first; a DC zero is left out."""
    positions = optimal_zero_positions(order)
    return [float(x * math.pi / osr) for x in positions if x > 1e-12]


def _poles(spread, order):
    # Butterworth-like spread about z = 1, reflected inside the unit circle
    half = -0.5 * spread ** (2.0 / order)
    angles = (2 * np.arange(1, order + 1) - 1) * np.pi / order
    centre = 1 + half * np.exp(1j * angles)
    poles = centre - np.sqrt(centre * centre - 1)
    outside = np.abs(poles) > 1
    poles[outside] = 1 / poles[outside]
    return poles


def gain_at(zeros, poles, z):
    z = np.asarray(z, dtype=complex)
    numerator = np.prod([z - zero for zero in zeros], axis=0) if len(zeros) else np.ones_like(z)
    denominator = np.prod([z - pole for pole in poles], axis=0) if len(poles) else np.ones_like(z)
    return numerator / denominator


def out_of_band_gain(zeros, poles, points=8192):
    z = np.exp(1j * np.linspace(0, np.pi, points))
    return float(np.max(np.abs(gain_at(zeros, poles, z))))


def synthesize(zeros, hinf=HINF):
    """Poles for the given zeros so that |NTF| at z = -1 equals hinf; returns the poles, real pairs conjugate."""
    zeros = np.asarray(zeros, dtype=complex)
    order = len(zeros)
    if order < 1:
        raise LoopError("the NTF needs at least one zero")
    if not (1 < hinf < 2 ** order):
        raise LoopError(f"out-of-band gain {hinf:g} is outside (1, {2 ** order:g}) for order {order}")

    def excess(spread):
        return abs(gain_at(zeros, _poles(spread, order), -1.0)) - hinf

    low, high = math.log(1e-12), math.log(1e6)
    if excess(math.exp(high)) < 0:
        raise LoopError(f"no pole set reaches an out-of-band gain of {hinf:g}")
    for _ in range(POLE_SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if excess(math.exp(middle)) < 0:
            low = middle
        else:
            high = middle
    poles = _poles(math.exp(high), order)
    return np.sort_complex(np.where(np.abs(poles.imag) < 1e-14, poles.real, poles))


def inband_noise_power(zeros, poles, osr, points=20000, error_power=1 / 3):
    """Quantisation noise in the band, error_power spread evenly from DC to fs/2, through |NTF|^2."""
    w = np.linspace(0, math.pi / osr, points)
    density = np.abs(gain_at(zeros, poles, np.exp(1j * w))) ** 2
    return float(error_power * np.trapezoid(density, w) / math.pi)
