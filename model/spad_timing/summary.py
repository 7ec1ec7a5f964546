"""Picking the worst of a set of figures."""
import math


def worst(figures):
    """Name and value of the largest figure; a NaN is the worst of all, since it is no figure."""
    if not figures:
        raise ValueError("no figures to pick the worst from")
    for name, value in figures.items():
        if value is None or math.isnan(value):
            return name, value
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def spread(first, second):
    """Difference between two delays, whichever is the longer."""
    return abs(first - second)
