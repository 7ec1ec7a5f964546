"""Timing model of the SPAD channel: delay, walk and jitter against the threshold code."""
from .channel import Channel, characterise
from .comparator import Comparator, fit_comparator
from .noise import integrated_noise, jitter
from .records import RecordError, read_table
from .threshold import threshold
from .transimpedance import Transimpedance, fit_transimpedance
from .waveform import crossing, slope_at

__all__ = [
    "Channel", "Comparator", "RecordError", "Transimpedance", "characterise", "crossing",
    "fit_comparator", "fit_transimpedance", "integrated_noise", "jitter", "read_table",
    "slope_at", "threshold",
]
