"""Waveform measurements on ngspice wrdata files: crossings, delays, slews, charge and energy."""

import numpy as np

from judcel.characterize.model import CharacterizeError


class MeasureError(CharacterizeError):
    pass


def read_wrdata(path, names):
    """Time and one array per name from an ngspice wrdata file; every line must parse."""
    columns = 2 * len(names)
    rows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {columns} were expected: {line[:80]!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line[:80]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if not all(np.array_equal(time, data[:, 2 * k]) for k in range(len(names))):
        raise MeasureError(f"{path}: the columns have different time points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossing(time, values, level, rising, start=None, stop=None):
    """Time of the first crossing of level in the given direction within [start, stop], interpolated."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {stop:.4g} s")
    t, v = time[index], values[index]
    above = v >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"no {sense} through {level:.4g} V between {start:.4g} s and {stop:.4g} s "
                           f"(the signal spans {v.min():.4g} V to {v.max():.4g} V)")
    k = edges[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def delay(time, source, target, vdd, source_rising, target_rising, start, stop, threshold=0.5):
    """From the source's crossing of threshold x vdd to the target's, both searched in [start, stop]."""
    level = threshold * vdd
    return (crossing(time, target, level, target_rising, start, stop)
            - crossing(time, source, level, source_rising, start, stop))


def slew(time, values, low, high, rising, start, stop, lower=0.2, upper=0.8):
    """Time between the lower and upper thresholds of the swing from low to high."""
    if not high > low:
        raise MeasureError(f"swing from {low:.4g} V to {high:.4g} V is empty")
    first, second = low + lower * (high - low), low + upper * (high - low)
    if rising:
        begin = crossing(time, values, first, True, start, stop)
        return crossing(time, values, second, True, begin, stop) - begin
    begin = crossing(time, values, second, False, start, stop)
    return crossing(time, values, first, False, begin, stop) - begin


def settled(time, values, level, tolerance, at, what):
    """The value at time `at` lies within tolerance of level."""
    value = float(np.interp(at, time, values))
    if abs(value - level) > tolerance:
        raise MeasureError(f"{what} is at {value:.4g} V at {at:.4g} s, not settled at {level:.4g} V")
    return value


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t))

