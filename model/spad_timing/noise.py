"""Noise of the comparator input and the jitter that it makes."""
import numpy as np

from .records import RecordError

# band of the specification's jitter estimate
LOW = 10e6
HIGH = 10e9

# a density in V/sqrt(Hz) at a node of this channel lies well inside this range; a column in
# V^2/Hz (about 1e-17) or in nV/sqrt(Hz) (about 10) falls outside it
DENSITY_RANGE = (1e-12, 1e-5)


def integrated_noise(frequency, density, low=LOW, high=HIGH):
    """rms noise in V from a density in V/sqrt(Hz), integrated from low to high.

    The power density is taken as a power law between points, as ngspice's own total does.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise RecordError("noise density needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise RecordError("noise density holds NaN or infinite values")
    if not np.all(np.diff(frequency) > 0):
        raise RecordError("noise frequencies do not rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise RecordError(f"noise density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not the band {low:.3g} to {high:.3g} Hz (truncated)")
    if density.min() < DENSITY_RANGE[0] or density.max() > DENSITY_RANGE[1]:
        raise RecordError(f"noise density from {density.min():.3g} to {density.max():.3g} is not "
                          "in V/sqrt(Hz)")

    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[band]
    power = density[band] ** 2

    # power law between points: integral of p0 (f/f0)^k from f0 to f1
    exponent = np.log(power[1:] / power[:-1]) / np.log(f[1:] / f[:-1])
    flat = np.abs(exponent + 1) < 1e-9
    safe = np.where(flat, 0.0, exponent + 1)
    pieces = np.where(
        flat,
        power[:-1] * f[:-1] * np.log(f[1:] / f[:-1]),
        power[:-1] * f[:-1] / np.where(flat, 1.0, safe) * ((f[1:] / f[:-1]) ** safe - 1),
    )
    return float(np.sqrt(np.sum(pieces)))


def jitter(noise_rms, slope):
    """Timing jitter in s: the rms noise in V over the rising slope in V/s at the crossing."""
    if not noise_rms >= 0:
        raise ValueError(f"rms noise {noise_rms} V is negative or NaN")
    if not slope > 0:
        raise ValueError(f"slope {slope} V/s at the crossing is not rising")
    return noise_rms / slope
