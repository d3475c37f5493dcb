"""Waveforms written by ngspice's wrdata, and their edges."""

from pathlib import Path

import numpy as np

from .records import RecordError


def read_wave(path, names):
    """Read a wrdata file (one time column, vector names on the first line)."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            while header and header[0].startswith("#"):
                header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise RecordError(f"{path}: garbled ({error})") from error
    if not header or header[0] != "time":
        raise RecordError(f"{path}: first line must name the columns, starting with time")
    if data.shape[1] != len(header):
        raise RecordError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if data.shape[0] < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time is missing or runs backwards")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1), falling (-1) or both (0)."""
    above = value > level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    first, second = value[change], value[change + 1]
    share = (level - first) / (second - first)
    return time[change] + share * (time[change + 1] - time[change])


def sample(time, value, at):
    """Values at the given times, by linear interpolation."""
    return np.interp(at, time, value)


def window_margins(edges, opens, closes):
    """Signed margins of edges against windows that open at 'opens' and close at 'closes'.

    An edge inside a window gets the distance to the nearer of its two ends; an
    edge outside every window gets minus the distance to the nearer window end.
    Edges without an opening and a closing on both sides are left out.
    """
    ends = np.concatenate([opens, closes])
    kinds = np.concatenate([np.ones(opens.size), -np.ones(closes.size)])
    order = np.argsort(ends, kind="stable")
    ends, kinds = ends[order], kinds[order]
    margins = []
    for edge in edges:
        before = np.flatnonzero(ends <= edge)
        after = np.flatnonzero(ends > edge)
        if not before.size or not after.size:
            continue
        distance = min(edge - ends[before[-1]], ends[after[0]] - edge)
        inside = kinds[before[-1]] > 0
        margins.append(distance if inside else -distance)
    return np.array(margins)
