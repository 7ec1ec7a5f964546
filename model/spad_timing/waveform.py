"""Crossings and slopes of sampled waveforms."""
import numpy as np

from .records import RecordError


def crossing(time, wave, level=0.0, after=None, before=None):
    """Time of the first upward crossing of `level` in [after, before], by linear interpolation.

    A wave that only falls through the level, or never reaches it, is an error: every crossing
    that the model times is a rising one.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    window = np.ones(len(time), dtype=bool)
    if after is not None:
        window &= time >= after
    if before is not None:
        window &= time <= before
    index = np.flatnonzero(window)
    if len(index) < 2:
        raise RecordError("no samples in the window of the crossing")
    t, w = time[index], wave[index]
    upward = np.flatnonzero((w[:-1] < 0) & (w[1:] >= 0))
    if len(upward) == 0:
        downward = np.flatnonzero((w[:-1] >= 0) & (w[1:] < 0))
        if len(downward):
            raise RecordError(f"the wave falls through {level:g} at {t[downward[0]]:.4g} s "
                              "where a rising crossing is due")
        raise RecordError(f"the wave does not cross {level:g} between {t[0]:.4g} s and "
                          f"{t[-1]:.4g} s")
    i = upward[0]
    return t[i] + (0 - w[i]) / (w[i + 1] - w[i]) * (t[i + 1] - t[i])


def slope_at(time, wave, when):
    """Slope of the wave at time `when`, from the two samples around it."""
    time = np.asarray(time, dtype=float)
    i = int(np.searchsorted(time, when))
    if i <= 0 or i >= len(time):
        raise RecordError(f"{when:.4g} s is outside the wave")
    return (wave[i] - wave[i - 1]) / (time[i] - time[i - 1])
