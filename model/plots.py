#!/usr/bin/env python3
"""Datasheet plots from the model sweep (make plots, after make sweep).

Usage: python3 model/plots.py SWEEP_FOLDER DOC_FOLDER

Reads the sweep's tables and each corner's AC record, and writes small PNGs into DOC_FOLDER.
Each plot names the run that made it, from SWEEP_FOLDER/run.txt.
"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spad_timing import read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CODES = [0, 3, 7, 11, 15]
SIZE = (6.4, 3.6)


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def finish(figure, axes, note, path):
    """Grid, legend on the first axis, the run's note at the foot, and the PNG."""
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=7 if len(axes) > 1 else 5, ncol=1 if len(axes) > 1 else 2)
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)


def impedances(sweep, doc, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        table = read_table(sweep / corner / "response.txt",
                           ["frequency", "real(zsig)", "imag(zsig)", "real(zpin)", "imag(zpin)"],
                           rising="frequency")
        frequency = table["frequency"]
        left.loglog(frequency, np.abs(table["real(zsig)"] + 1j * table["imag(zsig)"]), label=corner)
        right.loglog(frequency, np.abs(table["real(zpin)"] + 1j * table["imag(zpin)"]), label=corner)
    left.set(xlabel="frequency (Hz)", ylabel="|sig / I_spad| (ohm)", title="transimpedance to sig",
             ylim=(1, 2000), xlim=(1e5, 2e10))
    right.axhline(40, color="k", linewidth=0.6, linestyle="--")
    right.set(xlabel="frequency (Hz)", ylabel="|Zin| (ohm)", title="input impedance at the pin",
              xlim=(1e5, 2e10))
    finish(figure, (left, right), f"extracted leaves, AC runs of the model bench; {run}",
           doc / "impedance.png")


def timing(sweep, doc, run):
    delay = rows(sweep / "delay.csv")
    checkpoints = rows(sweep / "checkpoints.csv")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for code in CODES:
        points = [(float(r["peak_ma"]), float(r["delay_ps"])) for r in delay
                  if r["corner"] == "tt" and int(r["code"]) == code]
        peak, value = np.array(points).T
        reference = value[np.argmin(np.abs(peak - 10))]
        line, = left.semilogx(peak, value, label=f"code {code}")
        right.semilogx(peak, value - reference, color=line.get_color())
        marks = [(float(r["peak_ma"]), float(r["transistor_ps"])) for r in checkpoints
                 if r["corner"] == "tt" and int(r["code"]) == code]
        if marks:
            x, y = np.array(marks).T
            left.plot(x, y, "o", color=line.get_color(), markersize=4, markerfacecolor="none")
    left.set(xlabel="peak current (mA)", ylabel="delay (ps)", title="delay, tt")
    right.set(xlabel="peak current (mA)", ylabel="delay - delay at 10 mA (ps)", title="walk, tt")
    finish(figure, (left, right),
           f"lines: model; circles: channel transients (extracted leaves); {run}",
           doc / "delay_walk.png")


def jitter(sweep, doc, run):
    table = rows(sweep / "jitter.csv")
    figure, axis = plt.subplots(figsize=(SIZE[0] * 0.6, SIZE[1]))
    for corner in CORNERS:
        for peak, style in (("2.0", "-"), ("10.0", "--")):
            points = [(int(r["code"]), float(r["jitter_ps"])) for r in table
                      if r["corner"] == corner and r["peak_ma"] == peak]
            code, value = np.array(points).T
            axis.plot(code, value, style, label=f"{corner} {float(peak):g} mA")
    axis.axhline(5, color="k", linewidth=0.6, linestyle=":")
    axis.set(xlabel="code", ylabel="jitter (ps rms)", title="jitter against code",
             xticks=range(0, 16, 3))
    finish(figure, (axis,), f"model; {run}", doc / "jitter.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    sweep, doc = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    run = (sweep / "run.txt").read_text().strip()
    impedances(sweep, doc, run)
    timing(sweep, doc, run)
    jitter(sweep, doc, run)


if __name__ == "__main__":
    main()
