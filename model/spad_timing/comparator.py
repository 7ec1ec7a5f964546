"""Comparator delay against overdrive and input slope: a gain stage and an integrator."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .records import RecordError
from .waveform import crossing

# a fit that misses an event by more than this fails
FIT_TOLERANCE = 0.10

# the fit starts from a comparator of this kind and stops after this many evaluations
START = {"gain": 15.0, "time_constant": 200e-12, "rate": 5e9, "limit": 0.5,
         "fixed_delay": 200e-12}
EVALUATIONS = 200


@dataclass
class Comparator:
    """A first stage tau dy1/dt = gain x - y1, then an integrator dy2/dt = rate y1, both held
    within +-limit; the output edge comes `fixed_delay` after y2 crosses zero.

    x is the comparator input, sig - vth. At rest below the threshold the integrator sits at
    -limit, so an event must first pull the first stage out of clipping and then charge the
    integrator across its whole swing: a small overdrive is slow, a fast ramp quick.
    """

    gain: float
    time_constant: float
    rate: float
    limit: float
    fixed_delay: float

    def edges(self, time, inputs):
        """Output edge time for each row of `inputs`, sampled at `time` (uniform step)."""
        time = np.asarray(time, dtype=float)
        inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
        step = time[1] - time[0]
        if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
            raise ValueError("the comparator's input must be sampled at a uniform step")

        # the first stage closes this share of its gap to gain times x in one step
        share = -np.expm1(-step / self.time_constant)
        first = np.clip(self.gain * inputs[:, 0], -self.limit, self.limit)
        second = np.full(len(inputs), -self.limit)
        edges = np.full(len(inputs), np.nan)
        for index in range(1, len(time)):
            first = np.clip(first + (self.gain * inputs[:, index] - first) * share,
                            -self.limit, self.limit)
            previous = second
            second = np.clip(second + self.rate * first * step, -self.limit, self.limit)
            rising = np.isnan(edges) & (previous < 0) & (second >= 0)
            if rising.any():
                fraction = -previous[rising] / (second[rising] - previous[rising])
                edges[rising] = time[index - 1] + fraction * step
        return edges + self.fixed_delay


def fit_comparator(events, supply):
    """Fit the comparator to block runs.

    `events` is a list of (time, input, delay): the input sig - vth of one event on a uniform
    time grid, and the delay from its rising zero crossing to the output edge that the
    transistors gave. Raises RecordError when the fit misses an event by more than
    FIT_TOLERANCE. No stage may swing beyond the supply.
    """
    if len(events) < 6:
        raise RecordError(f"{len(events)} comparator events, six or more are needed")
    length = min(len(event[0]) for event in events)
    time = events[0][0][:length]
    inputs = np.array([event[1][:length] for event in events])
    delays = np.array([event[2] for event in events])
    starts = np.array([crossing(time, row) for row in inputs])
    if not np.all(delays > 0):
        raise RecordError("a comparator event has no positive delay")

    names = ("gain", "time_constant", "rate", "limit")

    def unpack(vector):
        return Comparator(*np.exp(vector[:4]), vector[4] * 1e-12)

    def misses(vector):
        edges = unpack(vector).edges(time, inputs)
        edges = np.where(np.isnan(edges), time[-1] + 1e-9, edges)
        return (edges - starts - delays) / delays

    first = [np.log(START[name]) for name in names] + [START["fixed_delay"] * 1e12]
    lower = [np.log(2), np.log(1e-12), np.log(1e7), np.log(0.01), -1000]
    upper = [np.log(1000), np.log(10e-9), np.log(1e13), np.log(supply), 1000]
    result = least_squares(misses, first, bounds=(lower, upper), x_scale=[1, 1, 1, 1, 100],
                           max_nfev=EVALUATIONS, ftol=1e-4, xtol=1e-4)
    fitted = unpack(result.x)
    fitted.misses = misses(result.x)
    worst = np.max(np.abs(fitted.misses))
    if not worst <= FIT_TOLERANCE:
        raise RecordError(f"comparator fit misses an event by {100 * worst:.3g} %")
    return fitted
