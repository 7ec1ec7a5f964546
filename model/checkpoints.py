#!/usr/bin/env python3
"""Channel transient delays for the sweep's checkpoints, from what `signoff sim ... walk --at
code=...` printed.

Usage: python3 model/checkpoints.py WALK_OUTPUT > checkpoints.txt

Writes CORNER CODE PEAK_MA DELAY_PS, one a line, and fails when a line that names the walk bench
carries no delays.
"""
import re
import sys

LINE = re.compile(r"^walk (\S+) code=([0-9.]+): (.*)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    count = 0
    print("# corner code peak_ma delay_ps, channel transients on the extracted leaves")
    for line in open(sys.argv[1]):
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, code = match.group(1), int(float(match.group(2)))
        figures = dict(FIGURE.findall(match.group(3)))
        for peak in ("2", "10"):
            name = f"delay_{peak}ma_ps"
            if name not in figures:
                raise SystemExit(f"checkpoints: no {name} in '{line.strip()}'")
            print(f"{corner} {code} {peak} {float(figures[name]):.2f}")
            count += 1
    if count == 0:
        raise SystemExit(f"checkpoints: no walk figures in {sys.argv[1]}")


if __name__ == "__main__":
    main()
