"""The channel: SPAD current to a, the output stage to sig, sig against vth, the comparator."""
import json
import pathlib
from dataclasses import dataclass

import numpy as np

from .comparator import Comparator, fit_comparator
from .noise import integrated_noise, jitter
from .output_stage import OutputStage, fit_pole
from .records import RecordError, read_table
from .threshold import threshold
from .transimpedance import Transimpedance, fit_transimpedance
from .waveform import crossing, slope_at

# SPAD current of the specification's bench
RISE_TIME = 0.5e-9
HOLD_TIME = 3e-9
FALL_TIME = 1e-9

# the model's time grid, from ramp start
STEP = 1e-12
SPAN = 6e-9

FIT_LOW = 1e6

# events of the comparator run: start of each and its window
COMPARATOR_STARTS = [5e-9 + 10e-9 * index for index in range(10)]
COMPARATOR_WINDOW = (-0.5e-9, 3.5e-9)
COMPARATOR_STEP = 2e-12


@dataclass
class Channel:
    """Timing of one corner: delay, walk and jitter for any code and peak current."""

    front: Transimpedance
    output_stage: OutputStage
    comparator: Comparator
    idle_front: float
    idle_sig: float
    supply: float
    noise_rms: float

    @property
    def idle_drop(self):
        return self.supply - self.idle_sig

    def time(self):
        return np.arange(0.0, SPAN, STEP)

    def inputs(self, codes, peaks):
        """sig - vth from ramp start, one row for each pair of code and peak current."""
        time = self.time()

        # a: the input stage's transimpedance, linear over the swing that reaches a, so one
        # response to a 1 A event scales to every peak
        unit = self.front.event(time, 1.0, RISE_TIME, HOLD_TIME, FALL_TIME)
        front = self.idle_front + np.asarray(peaks, dtype=float)[:, None] * unit[None, :]

        # sig: the output stage's change from its idle level, on the channel's own idle sig
        change = self.output_stage.respond(time, front) - self.output_stage.static(self.idle_front)
        sig = self.idle_sig + change

        # vth: held at its idle level, threshold above sig, while the event lasts
        levels = np.array([self.idle_sig + threshold(code, self.idle_drop) for code in codes])
        return sig - levels[:, None]

    def edges(self, inputs):
        """Delay in s from ramp start to the output edge for each row of inputs(); NaN where
        the event is not seen."""
        return self.comparator.edges(self.time(), inputs)

    def delays(self, codes, peaks):
        codes, peaks = np.broadcast_arrays(np.asarray(codes), np.asarray(peaks, dtype=float))
        return self.edges(self.inputs(codes.ravel(), peaks.ravel()))

    def delay(self, code, peak):
        return float(self.delays([code], [peak])[0])

    def crossings(self, inputs):
        """Time and slope of the rising zero crossing of each row of inputs(); NaN for a row
        that does not cross."""
        time = self.time()
        result = []
        for row in inputs:
            try:
                when = crossing(time, row)
            except RecordError:
                result.append((np.nan, np.nan))
                continue
            result.append((when, slope_at(time, row, when)))
        return result

    def jitter(self, code, peak):
        """rms jitter in s: integrated noise of sig - vth over its slope at the crossing."""
        (when, slope), = self.crossings(self.inputs([code], [peak]))
        if np.isnan(when):
            return np.nan
        return jitter(self.noise_rms, slope)

    def sig_response(self, frequency):
        """Small-signal transimpedance to sig: to a, then the output stage's gain at idle over
        the pole of the sig node."""
        frequency = np.asarray(frequency, dtype=float)
        gain = self.output_stage.gain(self.idle_front)
        return self.front.at(frequency) * gain / (1 + 2j * np.pi * frequency
                                                  * self.output_stage.time_constant)

    def to_dict(self):
        return {
            "front": {"poles": [[p.real, p.imag] for p in self.front.poles],
                      "residues": [[r.real, r.imag] for r in self.front.residues],
                      "constant": self.front.constant},
            "output_stage": {"front": self.output_stage.front.tolist(),
                             "sig": self.output_stage.sig.tolist(),
                             "time_constant": self.output_stage.time_constant},
            "comparator": {name: float(getattr(self.comparator, name))
                           for name in ("gain", "time_constant", "rate", "limit", "fixed_delay")},
            "idle_front": self.idle_front, "idle_sig": self.idle_sig, "supply": self.supply,
            "noise_rms": self.noise_rms,
        }

    @classmethod
    def from_dict(cls, data):
        front = data["front"]
        return cls(
            Transimpedance(np.array([complex(*p) for p in front["poles"]]),
                           np.array([complex(*r) for r in front["residues"]]),
                           float(front["constant"])),
            OutputStage(**data["output_stage"]),
            Comparator(**data["comparator"]),
            data["idle_front"], data["idle_sig"], data["supply"], data["noise_rms"],
        )

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
        try:
            return cls.from_dict(json.loads(path.read_text()))
        except (ValueError, KeyError, TypeError) as error:
            raise RecordError(f"{path}: not a fitted channel ({error})") from None


def read_idle(folder):
    table = read_table(pathlib.Path(folder) / "idle.txt", ["front", "sig", "vth", "supply"])
    if len(table["sig"]) != 1:
        raise RecordError(f"{folder}/idle.txt: one row of idle levels expected")
    return {name: float(values[0]) for name, values in table.items()}


def comparator_events(folder):
    """Input and delay of each event of the comparator run, on the model's uniform grid."""
    table = read_table(pathlib.Path(folder) / "comparator.txt", ["time", "input", "output", "supply"],
                       rising="time")
    time, wave, output = table["time"], table["input"], table["output"]
    half = np.mean(table["supply"]) / 2
    events = []
    for start in COMPARATOR_STARTS:
        low, high = start + COMPARATOR_WINDOW[0], start + COMPARATOR_WINDOW[1]
        if time[-1] < high:
            raise RecordError(f"{folder}/comparator.txt ends at {time[-1]:.3g} s, before the "
                              f"event at {start:.3g} s is over (truncated)")
        begin = crossing(time, wave, 0.0, after=low, before=high)
        edge = crossing(time, output, half, after=begin, before=high)
        grid = np.arange(low, high, COMPARATOR_STEP)
        events.append((grid - low, np.interp(grid, time, wave), edge - begin))
    return events


def characterise(folder):
    """Fit the channel to the block runs written in `folder` at one corner."""
    folder = pathlib.Path(folder)
    idle = read_idle(folder)

    response = read_table(folder / "response.txt",
                          ["frequency", "real(zfront)", "imag(zfront)", "real(zsig)", "imag(zsig)"],
                          rising="frequency")
    # the fit starts at 1 MHz, above which the servo's corners leave a few poles to fit
    band = response["frequency"] >= FIT_LOW
    frequency = response["frequency"][band]
    front = (response["real(zfront)"] + 1j * response["imag(zfront)"])[band]
    sig = (response["real(zsig)"] + 1j * response["imag(zsig)"])[band]

    transfer = read_table(folder / "output_stage.txt", ["front", "sig"], rising="front")
    gain = np.interp(idle["front"], transfer["front"], np.gradient(transfer["sig"], transfer["front"]))
    output_stage = OutputStage(transfer["front"], transfer["sig"],
                               fit_pole(frequency, front, sig, gain))

    noise = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"], rising="frequency")
    noise_rms = integrated_noise(noise["frequency"], noise["onoise_spectrum"])

    channel = Channel(fit_transimpedance(frequency, front), output_stage,
                      fit_comparator(comparator_events(folder), idle["supply"]),
                      idle["front"], idle["sig"], idle["supply"], noise_rms)
    channel.response = (frequency, front, sig)
    return channel
