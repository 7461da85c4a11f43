import numpy as np

from measure.waves import MeasureError

EDGES = ("rise", "fall")


def _edge_name(edge):
    if edge not in EDGES:
        raise MeasureError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    return edge


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and signal shapes differ ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} holds no edge times")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edge times are not finite and increasing")
    return values


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, linearly interpolated.

    A sample exactly at the level counts as above it, so a waveform that
    touches the level and turns back gives one rise and one fall.
    """
    edge = _edge_name(edge)
    t, v = _waveform(t, v)

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def delays(trig, targ):
    """Delay from each trigger to the first target at or after it.

    Triggers after the last target have no partner and are left out.
    """
    trig = _times(trig, "trigger")
    targ = _times(targ, "target")

    index = np.searchsorted(targ, trig, side="left")
    paired = index < targ.size
    if not np.any(paired):
        raise MeasureError("no target at or after any trigger")
    return targ[index[paired]] - trig[paired]


def period(t, v, level, edge="rise"):
    """Mean period between the first and last crossing on the given edge."""
    times = crossings(t, v, level, edge)
    if times.size < 2:
        raise MeasureError(f"one {edge} crossing of {level:g}, a period needs two")
    return (times[-1] - times[0]) / (times.size - 1)


def duty(t, v, level):
    """Fraction of time above level, over whole periods from rise to rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"one rise crossing of {level:g}, duty needs two")

    # exactly one fall inside every period
    first = np.searchsorted(falls, rises[:-1], side="right")
    last = np.searchsorted(falls, rises[1:], side="left")
    if np.any(last - first != 1):
        raise MeasureError("rise and fall crossings do not alternate")

    high = falls[first] - rises[:-1]
    return float(np.sum(high) / (rises[-1] - rises[0]))


def edge_time(t, v, low, high, edge):
    """20 to 80% transition time of every complete edge, in seconds."""
    edge = _edge_name(edge)
    if not high > low:
        raise MeasureError(f"high level {high:g} is not above low level {low:g}")
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)

    if edge == "rise":
        start = crossings(t, v, lower, "rise")
        end = crossings(t, v, upper, "rise")
    else:
        start = crossings(t, v, upper, "fall")
        end = crossings(t, v, lower, "fall")

    # each edge must finish before the next one starts
    index = np.searchsorted(end, start, side="left")
    complete = index < end.size
    start, index = start[complete], index[complete]
    if start.size == 0:
        raise MeasureError(f"no complete {edge} edge between {lower:g} and {upper:g}")
    finish = end[index]
    if np.any(finish[:-1] >= start[1:]):
        raise MeasureError(f"{edge} edge starts again before it reaches the far level")
    return finish - start


def average_power(t, v, i, t0, t1):
    """Mean power drawn from a supply source over [t0, t1], in watts.

    i is the ngspice branch current of the source, which flows from its
    positive node through the source, so it is negative while the source
    delivers power. The result is -mean(v * i) and is positive for a load.
    v may be a waveform or a constant.
    """
    t, i = _waveform(t, i)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    if not np.all(np.isfinite(v)):
        raise MeasureError("supply voltage holds a value that is not finite")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(
            f"window {t0:g} to {t1:g} s is empty or outside {t[0]:g} to {t[-1]:g} s")

    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    power = np.interp(grid, t, v * i)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(-energy / (t1 - t0))
