import numpy as np

from measure.waves import MeasureError


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("at least two edges are needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not finite and increasing")
    return edges


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return value


def time_error(edges, period, origin):
    """Error of every edge against ideal edges at origin + n T, with the mean delay removed.

    Each edge is paired with the ideal edge one whole number of periods
    before it, counted from the first edge's delay. A missing or extra edge
    (an interval more than half a period off T) fails.
    """
    edges = _edges(edges)
    period = _positive(period, "period")
    intervals = np.diff(edges)
    bad = np.flatnonzero(np.abs(intervals - period) > period / 2)
    if bad.size:
        raise MeasureError(f"edge interval of {intervals[bad[0]] * 1e12:.1f} ps after "
                           f"{edges[bad[0]] * 1e9:.4f} ns, a missing or extra edge")
    count = np.arange(edges.size)
    delay = edges - origin - count * period
    return delay - np.mean(delay)


def peak_to_peak(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("peak-to-peak needs at least two finite values")
    return float(np.max(errors) - np.min(errors))


def tone(times, values, frequency):
    """Amplitude of the component at frequency, by a least-squares fit with an offset.

    The samples must cover at least one whole period of that frequency.
    """
    times = _edges(times)
    values = np.asarray(values, dtype=float)
    frequency = _positive(frequency, "frequency")
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise MeasureError("times and values differ in shape or hold a value that is not finite")
    if (times[-1] - times[0]) * frequency < 1:
        raise MeasureError(f"samples cover {(times[-1] - times[0]) * 1e9:.1f} ns, less than "
                           f"one period of {1e9 / frequency:.1f} ns")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(sine, cosine))


def sensitivity(times, errors, frequency, ripple_pp):
    """Delay change per supply change: the fitted delay swing over the ripple's swing."""
    ripple_pp = _positive(ripple_pp, "ripple peak-to-peak")
    return 2 * tone(times, errors, frequency) / ripple_pp


def quiet(errors, limit):
    """Peak-to-peak of a run without ripple, which fails unless it is below limit."""
    spread = peak_to_peak(errors)
    if not spread < limit:
        raise MeasureError(f"{spread * 1e12:.2f} ps pp without ripple, the bench resolves "
                           f"{limit * 1e12:.2f} ps at most")
    return spread
