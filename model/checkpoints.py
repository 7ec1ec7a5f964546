#!/usr/bin/env python3
"""Channel transient delays for the sweep's checkpoints, from what `signoff sim ... walk --at
code=...` printed.

Usage: python3 model/checkpoints.py WALK_OUTPUT "CORNER ..." CODE,CODE,...

Writes CORNER CODE PEAK_MA DELAY_PS, one a line, and fails unless every corner and code that
is asked for printed both delays.
"""
import re
import sys

LINE = re.compile(r"^walk (\S+) code=([0-9.]+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
PEAKS = ("2", "10")


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    corners = sys.argv[2].split()
    codes = [int(code) for code in sys.argv[3].split(",")]
    found = {}
    for line in open(sys.argv[1]):
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, code = match.group(1), int(float(match.group(2)))
        figures = dict(FIGURE.findall(match.group(3)))
        for peak in PEAKS:
            name = f"delay_{peak}ma_ps"
            if name not in figures:
                raise SystemExit(f"checkpoints: no {name} in '{line.strip()}'")
            found[(corner, code, peak)] = float(figures[name])

    missing = [f"{corner} code {code} {peak} mA" for corner in corners for code in codes
               for peak in PEAKS if (corner, code, peak) not in found]
    if missing:
        raise SystemExit(f"checkpoints: no delay for {', '.join(missing)} in {sys.argv[1]}")
    print("# corner code peak_ma delay_ps, channel transients on the extracted leaves")
    for corner in corners:
        for code in codes:
            for peak in PEAKS:
                print(f"{corner} {code} {peak} {found[(corner, code, peak)]:.2f}")


if __name__ == "__main__":
    main()
