"""Reading ngspice wrdata tables and finding edges in them."""
import math
import pathlib

import numpy as np


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: name -> array."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no waveform table {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: first column must be time, found {header[:1]}")
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise ValueError(f"{path}: unreadable row ({err})") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    table = {name: data[:, i] for i, name in enumerate(header)}
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return table


def crossings(time, value, level, rising=True, start=-math.inf, stop=math.inf):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times[(times >= start) & (times < stop)]


def first(time, value, level, rising, start, stop=math.inf):
    found = crossings(time, value, level, rising, start, stop)
    return float(found[0]) if len(found) else None


def last_edge(time, value, level, start, stop):
    """The last crossing of level either way in [start, stop), or None."""
    found = np.concatenate([crossings(time, value, level, True, start, stop),
                            crossings(time, value, level, False, start, stop)])
    return float(found.max()) if len(found) else None


def at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise ValueError(f"time {when:.4g} s is outside the simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(when, time, value))
