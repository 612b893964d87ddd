"""Edge times, periods, counts and crossings of ngspice waveforms."""

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform is missing, garbled or does not hold what was asked of it."""


# WAVEFORM FILES

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header is not 'time' and distinct vector names")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a sample is not a number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not all have {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} among {', '.join(sorted(waves))}") from None


# EDGES

def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times at which value crosses level on the given edge, linearly interpolated.

    An edge counts only once the signal has been beyond level -/+ hysteresis on the far side, so
    ringing at the threshold gives one edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two samples at least")
    if edge == "fall":
        value, level = -value, -level
    low, armed, found = level - hysteresis, False, []
    for index in range(1, time.size):
        if value[index - 1] <= low:
            armed = True
        if armed and value[index - 1] < level <= value[index]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def count_edges(edges, start, stop):
    """Edges with start < t <= stop."""
    if stop < start:
        raise MeasureError(f"window ends ({stop:g}) before it starts ({start:g})")
    edges = np.asarray(edges, float)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def periods(edges, skip=0):
    """Intervals between successive edges, after the first skip edges."""
    edges = np.asarray(edges, float)[skip:]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges after skipping {skip}: a period needs two")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise MeasureError("edges are not in time order")
    return intervals


def mean_period(edges, skip=0):
    return float(np.mean(periods(edges, skip)))


def fastest_frequency(edges, skip=0):
    """The highest frequency of any single period, the figure that a maximum-frequency limit bounds."""
    return float(1.0 / np.min(periods(edges, skip)))


def value_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def first_after(edges, when):
    later = [edge for edge in np.asarray(edges, float) if edge > when]
    if not later:
        raise MeasureError(f"no edge after {when:g} s")
    return float(later[0])


def swing(value, start_index=0):
    """(lowest, highest) of the waveform from a sample on."""
    value = np.asarray(value, float)[start_index:]
    if value.size == 0:
        raise MeasureError("no samples in the window")
    return float(np.min(value)), float(np.max(value))


def bits_to_code(levels, threshold):
    """An unsigned integer from logic levels given least significant bit first."""
    code = 0
    for weight, level in enumerate(levels):
        if not np.isfinite(level):
            raise MeasureError(f"bit {weight} has no level")
        code |= int(level > threshold) << weight
    return code


def level_crossing(x, y, target):
    """The x at which y(x), monotonic over the samples, equals target (linear between samples)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape:
        raise MeasureError("a crossing needs two samples of x and y at least")
    order = np.argsort(x)
    x, y = x[order], y[order]
    step = np.diff(y)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("y is not monotonic in x, so the crossing is not unique")
    if not min(y[0], y[-1]) <= target <= max(y[0], y[-1]):
        raise MeasureError(f"{target:g} lies outside {min(y):g} to {max(y):g}")
    if step[0] < 0:
        x, y = x[::-1], y[::-1]
    return float(np.interp(target, y, x))
