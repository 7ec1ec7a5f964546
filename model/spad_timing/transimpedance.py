"""Transimpedance from the SPAD current to the comparator input, as poles and residues."""
from dataclasses import dataclass

import numpy as np

from .records import RecordError

# frequencies are scaled to GHz inside the fit, to keep its matrices well conditioned
SCALE = 2 * np.pi * 1e9


@dataclass
class Transimpedance:
    """Z(s) = constant + sum of residue / (s - pole), poles in conjugate pairs or real."""

    poles: np.ndarray
    residues: np.ndarray
    constant: float

    def at(self, frequency):
        """Z in ohm at each frequency in Hz."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        terms = self.residues[None, :] / (s[:, None] - self.poles[None, :])
        return self.constant + terms.sum(axis=1)

    def ramp(self, time):
        """Response in V to a current rising 1 A/s from t = 0.

        Each term residue / (s - pole) answers a ramp with
        residue / pole^2 * (exp(pole t) - 1 - pole t), and the constant with constant * t.
        """
        t = np.maximum(np.asarray(time, dtype=float), 0.0)
        p, r = self.poles, self.residues
        pt = p[None, :] * t[:, None]
        # exp(x) - 1 - x loses its digits for small x; the series takes over there
        small = np.abs(pt) < 1e-4
        bend = np.where(small, pt ** 2 / 2 + pt ** 3 / 6, np.expm1(pt) - pt)
        response = (r[None, :] / p[None, :] ** 2 * bend).sum(axis=1).real
        return response + self.constant * t

    def event(self, time, peak, rise_time, hold_time=np.inf, fall_time=1e-9):
        """Response in V to the SPAD current: a ramp to `peak` A in `rise_time`, held for
        `hold_time`, then a ramp back to zero in `fall_time`."""
        time = np.asarray(time, dtype=float)
        response = peak / rise_time * (self.ramp(time) - self.ramp(time - rise_time))
        if np.isfinite(hold_time):
            fall = time - rise_time - hold_time
            response -= peak / fall_time * (self.ramp(fall) - self.ramp(fall - fall_time))
        return response


def _basis(s, poles):
    """Real basis of the partial fractions: one column per real pole, two per pair."""
    columns = []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag == 0:
            columns.append(1 / (s - pole))
            index += 1
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
            index += 2
    return np.array(columns).T


def _residues(coefficients, poles):
    """Complex residues from the real coefficients of the basis."""
    residues = np.empty(len(poles), dtype=complex)
    index = 0
    while index < len(poles):
        if poles[index].imag == 0:
            residues[index] = coefficients[index]
            index += 1
        else:
            residue = coefficients[index] + 1j * coefficients[index + 1]
            residues[index], residues[index + 1] = residue, np.conj(residue)
            index += 2
    return residues


def _stack(matrix, vector):
    """Real least-squares system from a complex one."""
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def fit_transimpedance(frequency, z, pairs=5, iterations=20, tolerance=0.02):
    """Fit poles and residues to a sampled Z(f) by vector fitting (Gustavsen and Semlyen).

    Starts from `pairs` complex pole pairs spread over the band, moves them to the zeros of
    the weighting function at each iteration, and finishes with the residues for the last
    poles. Raises RecordError when the fit misses the samples by more than `tolerance` of the
    largest |Z| (rms).
    """
    frequency = np.asarray(frequency, dtype=float)
    z = np.asarray(z, dtype=complex)
    if len(frequency) < 4 * pairs + 2 or len(frequency) != len(z):
        raise RecordError(f"transimpedance has {len(frequency)} points, too few to fit "
                          f"{2 * pairs} poles")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(z))):
        raise RecordError("transimpedance holds NaN or infinite values")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise RecordError("transimpedance frequencies do not rise from above zero")

    s = 2j * np.pi * frequency / SCALE
    weight = 1 / np.maximum(np.abs(z), 1e-3 * np.abs(z).max())

    # starting poles: lightly damped pairs, log-spaced over the band
    peaks = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), pairs) * 2 * np.pi / SCALE
    poles = np.ravel([[-peak / 100 + 1j * peak, -peak / 100 - 1j * peak] for peak in peaks])

    for _ in range(iterations):
        basis = _basis(s, poles)
        count = basis.shape[1]

        # sigma(s) f(s) = sum c phi + d, with sigma(s) = 1 + sum c~ phi
        matrix = np.hstack([basis, np.ones((len(s), 1)), -z[:, None] * basis]) * weight[:, None]
        a, b = _stack(matrix, z * weight)
        solution = np.linalg.lstsq(a, b, rcond=None)[0]
        sigma = solution[count + 1:]

        # new poles: zeros of sigma, the eigenvalues of A - b c~^T in real block form
        state = np.zeros((count, count))
        feed = np.zeros(count)
        index = 0
        while index < count:
            pole = poles[index]
            if pole.imag == 0:
                state[index, index] = pole.real
                feed[index] = 1
                index += 1
            else:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag],
                                                           [-pole.imag, pole.real]]
                feed[index] = 2
                index += 2
        zeros = np.linalg.eigvals(state - np.outer(feed, sigma))

        # unstable zeros are reflected into the left half plane
        zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
        poles = _sort_poles(zeros)

    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1))]) * weight[:, None]
    a, b = _stack(matrix, z * weight)
    coefficients = np.linalg.lstsq(a, b, rcond=None)[0]
    residues = _residues(coefficients[:-1], poles)

    # back to s in rad/s: residue and pole scale with the frequency, the constant does not
    fitted = Transimpedance(poles * SCALE, residues * SCALE, float(coefficients[-1]))
    error = np.sqrt(np.mean(np.abs(fitted.at(frequency) - z) ** 2)) / np.abs(z).max()
    if not error <= tolerance:
        raise RecordError(f"transimpedance fit misses by {100 * error:.2g} % rms of the largest "
                          f"|Z|, more than {100 * tolerance:g} %")
    fitted.error = error
    return fitted


def _sort_poles(values):
    """Real poles first, then each pair with its positive imaginary part ahead."""
    values = np.asarray(values, dtype=complex)
    scale = np.abs(values).max()
    real = np.sort(values[np.abs(values.imag) <= 1e-9 * scale].real).astype(complex)
    upper = values[values.imag > 1e-9 * scale]
    upper = upper[np.argsort(np.abs(upper))]
    pairs = np.ravel([[value, np.conj(value)] for value in upper]) if len(upper) else []
    return np.concatenate([real, np.asarray(pairs, dtype=complex)])
