import numpy as np

from .ntf import LoopError
from .topology import Coefficients


def tone(amplitudes, signal_bin, points):
    """Coherent sines, one column per amplitude."""
    phase = 2 * np.pi * signal_bin * np.arange(points) / points
    return np.outer(np.sin(phase), np.atleast_1d(np.asarray(amplitudes, dtype=float)))


def peaks(states):
    """Largest |x_k| over the record, per stage (and per record for 3-D input)."""
    return np.max(np.abs(states), axis=0)


def rescale(coefficients, factors):
    """Coefficients after x_k is replaced by factors[k-1] x_k; the bits and the NTF do not change."""
    factors = [float(x) for x in factors]
    if any(not np.isfinite(x) or x <= 0 for x in factors):
        raise LoopError(f"scale factors must be positive and finite, got {factors}")
    order = len(coefficients.a)
    a = [coefficients.a[k] * factors[k] for k in range(order)]
    c = [coefficients.c[k] * factors[k + 1] / factors[k] for k in range(order - 1)]
    g = {stage: value * factors[stage - 1] / factors[stage] for stage, value in coefficients.g.items()}
    return Coefficients(a, coefficients.b * factors[0], c, g, coefficients.quantizer_gain / factors[-1])
