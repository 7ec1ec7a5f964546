"""Runs a known-answer deck in ngspice and reads the figures that it prints as `name = value`."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")


def run(deck):
    """Run a case by its name in tests/cases, or a deck by its full path."""
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text
