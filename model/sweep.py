#!/usr/bin/env python3
"""Long sweeps of the timing model (make sweep).

Usage: python3 model/sweep.py FOLDER

FOLDER holds CORNER/model.json for each corner, written by the model bench, and
checkpoints.txt, the transistors' delays at a few codes (CORNER CODE PEAK_MA DELAY_PS, one a
line). Writes delay.csv, walk.csv, jitter.csv, checkpoints.csv and summary.txt into FOLDER.
"""
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spad_timing import Channel, RecordError, jitter  # noqa: E402
from spad_timing.summary import spread, worst  # noqa: E402
from spad_timing.threshold import CODES  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PEAKS_MA = [0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0]

# limits of the specification, for the summary
JITTER_LIMIT_PS = 5.0
WALK_LIMIT_PS = 100.0
MODEL_LIMIT_PCT = 15.0


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_checkpoints(path):
    """Transistor delays: {(corner, code, peak in mA): delay in ps}."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise RecordError(f"{path}:{number}: four fields expected, not '{line}'")
        try:
            corner, code, peak, delay = fields[0], int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise RecordError(f"{path}:{number}: not CORNER CODE PEAK_MA DELAY_PS: '{line}'") from None
        if not np.isfinite(delay) or delay <= 0:
            raise RecordError(f"{path}:{number}: delay {delay} ps is no delay")
        points[(corner, code, peak)] = delay
    if not points:
        raise RecordError(f"{path}: no checkpoints")
    return points


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = pathlib.Path(sys.argv[1])
    channels = {corner: Channel.load(folder / corner / "model.json") for corner in CORNERS}
    codes = np.repeat(np.arange(CODES), len(PEAKS_MA))
    peaks = np.tile(np.array(PEAKS_MA) * 1e-3, CODES)

    delay_rows, jitter_rows, walk_rows = [], [], []
    missed = []
    for corner, channel in channels.items():
        inputs = channel.inputs(codes, peaks)
        delays = channel.edges(inputs)
        for code, peak, delay, (_, slope) in zip(codes, peaks, delays, channel.crossings(inputs)):
            sigma = jitter(channel.noise_rms, slope) if np.isfinite(slope) else np.nan
            delay_rows.append([corner, code, peak * 1e3, f"{delay * 1e12:.1f}"])
            jitter_rows.append([corner, code, peak * 1e3, f"{sigma * 1e12:.3f}"])
            if np.isnan(delay):
                missed.append(f"{corner} code {code} at {peak * 1e3:g} mA")
        table = delays.reshape(CODES, len(PEAKS_MA))
        low, high = PEAKS_MA.index(2.0), PEAKS_MA.index(10.0)
        for code in range(CODES):
            walk_rows.append([corner, code, f"{spread(table[code, low], table[code, high]) * 1e12:.1f}",
                              f"{(np.nanmax(table[code]) - np.nanmin(table[code])) * 1e12:.1f}"])

    write_csv(folder / "delay.csv", ["corner", "code", "peak_ma", "delay_ps"], delay_rows)
    write_csv(folder / "jitter.csv", ["corner", "code", "peak_ma", "jitter_ps"], jitter_rows)
    write_csv(folder / "walk.csv", ["corner", "code", "walk_2_10ma_ps", "walk_seen_ps"], walk_rows)

    # checkpoints against the transistors
    points = read_checkpoints(folder / "checkpoints.txt")
    checkpoint_rows, errors = [], {}
    for (corner, code, peak), transistor in sorted(points.items()):
        model = channels[corner].delay(code, peak * 1e-3) * 1e12
        error = 100 * (model - transistor) / transistor
        errors[f"{corner} code {code} {peak:g} mA"] = abs(error)
        checkpoint_rows.append([corner, code, peak, f"{transistor:.1f}", f"{model:.1f}", f"{error:.1f}"])
    write_csv(folder / "checkpoints.csv",
              ["corner", "code", "peak_ma", "transistor_ps", "model_ps", "error_pct"], checkpoint_rows)

    # worst figures
    lowest_jitter = {f"{row[0]} {row[2]:g} mA": float(row[3]) for row in jitter_rows
                     if row[1] == 0 and row[2] in (2.0, 10.0)}
    walk_lowest = {row[0]: float(row[2]) for row in walk_rows if row[1] == 0}
    walk_all = {f"{row[0]} code {row[1]}": float(row[2]) for row in walk_rows}
    lines = [
        "worst of the model sweep (model, fitted to the extracted leaves at each corner)",
        "jitter at the lowest code, 2 and 10 mA: {} {:.3f} ps (limit {} ps)".format(
            *worst(lowest_jitter), JITTER_LIMIT_PS),
        "walk 2 to 10 mA at the lowest code: {} {:.1f} ps (limit {} ps)".format(
            *worst(walk_lowest), WALK_LIMIT_PS),
        "walk 2 to 10 mA over all codes: {} {:.1f} ps".format(*worst(walk_all)),
        "checkpoint error: {} {:.1f} % (model row limit {} % at the lowest code, 2 mA)".format(
            *worst(errors), MODEL_LIMIT_PCT),
        f"events with no output edge: {len(missed)} of {len(delay_rows)}",
    ] + [f"  no edge: {text}" for text in missed]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        raise SystemExit(f"sweep: {error}")
