"""Waveforms written by ngspice's wrdata, and edges found in them."""

import numpy as np


class MeasureError(Exception):
    """A record is missing, garbled or lacks the events a figure needs."""


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into {name: (time, value)}.

    wrdata writes a time and a value column for every vector, so a file of
    n vectors has 2n numbers on every line.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: {data.shape[1]} columns in {data.shape[0]} rows, "
            f"expected {2 * len(names)} for {', '.join(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not numbers")
    waves = {}
    for index, name in enumerate(names):
        time = data[:, 2 * index]
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{path}: time of {name} runs backwards")
        waves[name] = (time, data[:, 2 * index + 1])
    return waves


def crossings(time, value, level, sense):
    """Times at which value crosses level, rising (sense +1) or falling (-1)."""
    above = value >= level
    if sense > 0:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[where], value[where + 1]
    t0, t1 = time[where], time[where + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def full_edges(time, value, low, high):
    """Edges that swing from below low to above high, or back.

    Returns a list of (time, sense): the time at which the far level is
    reached, sense +1 for a rising and -1 for a falling edge. A wiggle that
    turns back before the far level is no edge, and a record that starts
    between the levels gives its first edge only after a full swing.
    """
    if value[0] >= high:
        state = 1
    elif value[0] <= low:
        state = -1
    else:
        state = 0
    events = sorted([(t, 1) for t in crossings(time, value, high, 1)]
                    + [(t, -1) for t in crossings(time, value, low, -1)])
    edges = []
    for moment, sense in events:
        if sense != state:
            if state != 0:
                edges.append((moment, sense))
            state = sense
    return edges
