"""Output stage: its DC transfer from a to sig, then the pole of the sig node."""
from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter, lfilter_zi

from .records import RecordError


@dataclass
class OutputStage:
    """sig follows the stage's DC transfer sig(a) through one pole, time_constant."""

    front: np.ndarray
    sig: np.ndarray
    time_constant: float

    def __post_init__(self):
        self.front = np.asarray(self.front, dtype=float)
        self.sig = np.asarray(self.sig, dtype=float)
        if len(self.front) < 10 or not np.all(np.diff(self.front) > 0):
            raise RecordError("the output stage's transfer needs ten or more rising levels of a")
        if not self.time_constant > 0:
            raise RecordError(f"output stage time constant {self.time_constant} s is not positive")

    def static(self, front):
        """DC level of sig for each level of a; a beyond the swept range holds the end value."""
        return np.interp(front, self.front, self.sig)

    def gain(self, front):
        """Small-signal gain dsig/da at a level of a."""
        return float(np.interp(front, self.front, np.gradient(self.sig, self.front)))

    def respond(self, time, front):
        """sig for a waveform of a on a uniform grid, starting settled at its first level.

        The sig node's pole, tau dsig/dt = sig(a) - sig, is taken exactly over each step.
        """
        time = np.asarray(time, dtype=float)
        step = time[1] - time[0]
        share = -np.expm1(-step / self.time_constant)
        target = self.static(front)

        # each step holds the level of a that it starts from
        numerator, denominator = [0.0, share], [1.0, share - 1]
        start = lfilter_zi(numerator, denominator) * target[..., :1]
        return lfilter(numerator, denominator, target, axis=-1, zi=start)[0]


def fit_pole(frequency, front, sig, gain, high=3e9):
    """Time constant of sig/a = gain / (1 + s tau), from the AC responses up to `high`.

    Taken from the imaginary part of gain * a / sig - 1 = j w tau, averaged over 100 MHz to
    `high`, where the stage's own pole stands clear of the servo's corner.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= 100e6) & (frequency <= high)
    if band.sum() < 5:
        raise RecordError("the AC responses do not cover 100 MHz to 3 GHz")
    ratio = gain * np.asarray(front)[band] / np.asarray(sig)[band] - 1
    tau = float(np.mean(ratio.imag / (2 * np.pi * frequency[band])))
    if not tau > 0:
        raise RecordError(f"output stage pole from the AC runs is not a lag (tau {tau:.3g} s)")
    return tau
