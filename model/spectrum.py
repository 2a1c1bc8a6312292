"""Noise spectra."""

import math

import numpy as np


class SpectrumError(ValueError):
    pass


def band_noise(frequency, density, low, high):
    """rms over low to high of a density in V/rtHz, a power law between points as ngspice integrates."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpectrumError("frequency does not rise from point to point")
    if np.any(density <= 0):
        raise SpectrumError("noise density is not positive")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    band = frequency[inside]
    power = density[inside] ** 2
    if len(band) < 2 or abs(band[0] / low - 1) > 1e-6 or abs(band[-1] / high - 1) > 1e-6:
        raise SpectrumError(f"spectrum has no points on both band edges, {low:.4g} and {high:.4g} Hz")

    total = 0.0
    for k in range(len(band) - 1):
        ratio = band[k + 1] / band[k]
        exponent = math.log(power[k + 1] / power[k]) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += power[k] * band[k] * math.log(ratio)
        else:
            total += power[k] * band[k] / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)
