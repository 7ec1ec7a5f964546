#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model fitted to them, and its delay against the
transistors' at the lowest code.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Prints `name = value` figures and exits non-zero when a run or a fit fails.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from spad_timing import (RecordError, characterise, crossing, read_table, slope_at,  # noqa: E402
                         threshold)
from spad_timing.noise import jitter  # noqa: E402
from spad_timing.summary import spread, worst  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# events of benches/model/channel.sp
EVENTS = {"2ma": (10e-9, 2e-3), "10ma": (110e-9, 10e-3)}


def simulate(deck, folder, parameters=""):
    """Run a deck of benches/model in `folder` on the configured models and cells."""
    lines = (DECKS / deck).read_text().splitlines()
    text = "\n".join([lines[0],
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      parameters] + lines[1:]) + "\n"
    name = pathlib.Path(deck).stem
    (folder / f"{name}.cir").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text()
    failed = [line for line in log_text.splitlines()
              if line.startswith("Error") or "simulation(s) aborted" in line
              or "doAnalyses" in line]
    if result.returncode != 0 or failed:
        raise RecordError(f"ngspice failed on {deck} (exit {result.returncode}): "
                          + "; ".join(failed[:3]))


def transistor_reference(folder, noise_rms):
    """Delay, crossing slope and jitter of each event of the channel transient."""
    table = read_table(folder / "transient.txt", ["time", "input", "output", "supply"],
                       rising="time")
    time = table["time"]
    half = np.mean(table["supply"]) / 2
    figures = {}
    for name, (start, _) in EVENTS.items():
        when = crossing(time, table["input"], 0.0, after=start, before=start + 3e-9)
        edge = crossing(time, table["output"], half, after=when, before=start + 5e-9)
        slope = slope_at(time, table["input"], when)
        figures[name] = (edge - start, jitter(noise_rms, slope))
    return figures


def main():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            raise SystemExit(f"model bench: {variable} is not set (run it through signoff)")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    try:
        # channel first: its idle levels set the comparator's and the output stage's runs
        simulate("channel.sp", folder)
        idle = read_table(folder / "idle.txt", ["front", "sig", "vth"])
        front, sig, vth = (float(idle[name][0]) for name in ("front", "sig", "vth"))
        simulate("output_stage.sp", folder, f".param front_level={front!r}")
        simulate("comparator.sp", folder,
                 f".param vth_level={vth!r} underdrive={vth - sig!r}")

        channel = characterise(folder)
        channel.save(folder / "model.json")
        reference = transistor_reference(folder, channel.noise_rms)
    except RecordError as error:
        raise SystemExit(f"model bench: {error}")

    peaks = [peak for _, peak in EVENTS.values()]
    delays = dict(zip(EVENTS, channel.delays([0] * len(peaks), peaks)))
    if not all(np.isfinite(list(delays.values()))):
        raise SystemExit("model bench: the model gives no output edge at the lowest code")
    model_jitter = {name: channel.jitter(0, peak) for name, (_, peak) in EVENTS.items()}
    frequency, _, sig_response = channel.response
    model_sig = channel.sig_response(frequency)
    band = (frequency >= 30e6) & (frequency <= 10e9)
    sig_error = np.sqrt(np.mean(np.abs(model_sig[band] - sig_response[band]) ** 2)) \
        / np.abs(sig_response[band]).max()

    transistor_delay = reference["2ma"][0]
    figures = {
        "delay_error_pct": 100 * abs(delays["2ma"] - transistor_delay) / transistor_delay,
        "model_delay_ps": delays["2ma"] * 1e12,
        "transistor_delay_ps": transistor_delay * 1e12,
        "model_delay_10ma_ps": delays["10ma"] * 1e12,
        "transistor_delay_10ma_ps": reference["10ma"][0] * 1e12,
        "model_walk_ps": spread(delays["2ma"], delays["10ma"]) * 1e12,
        "transistor_walk_ps": spread(reference["2ma"][0], reference["10ma"][0]) * 1e12,
        "model_jitter_ps": worst(model_jitter)[1] * 1e12,
        "transistor_jitter_ps": worst({name: value[1] for name, value in reference.items()})[1] * 1e12,
        "threshold_mv": threshold(0, channel.idle_drop) * 1e3,
        "noise_rms_mv": channel.noise_rms * 1e3,
        "front_fit_error_pct": 100 * channel.front.error,
        "sig_fit_error_pct": 100 * sig_error,
        "comparator_fit_error_pct": 100 * worst(dict(enumerate(np.abs(channel.comparator.misses))))[1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
