"""Reading the tables that the model's decks write (ngspice wrdata with wr_vecnames, or echo)."""
import pathlib

import numpy as np


class RecordError(ValueError):
    """A record of a block run is missing, empty, truncated or not what was asked for."""


def read_table(path, columns, rising=None):
    """Read a whitespace table whose first line names its columns (lines starting # are notes).

    Returns a dict of float arrays, one for each of `columns`. Every row must have every
    column and a finite value in it. `rising` names a column (the time or frequency scale)
    that must increase strictly from row to row.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: empty")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    rows = lines[1:]
    if not rows:
        raise RecordError(f"{path}: no rows under the column names")

    # rows are counted under the column names, notes left out
    for number, row in enumerate(rows, start=1):
        if len(row) != len(names):
            raise RecordError(f"{path}: row {number} has {len(row)} fields where the header has "
                              f"{len(names)} (truncated or garbled)")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: a field is not a number ({error})") from None
    if not np.all(np.isfinite(values)):
        row = int(np.argwhere(~np.isfinite(values))[0][0]) + 1
        raise RecordError(f"{path}: row {row} holds a NaN or infinite value")

    table = {name: values[:, names.index(name)] for name in columns}
    if rising is not None:
        scale = values[:, names.index(rising)]
        if len(scale) > 1 and not np.all(np.diff(scale) > 0):
            raise RecordError(f"{path}: {rising} does not rise from row to row")
    return table
