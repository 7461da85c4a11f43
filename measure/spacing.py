import numpy as np

from measure import edges
from measure.phases import PHASES, linearity
from measure.waves import MeasureError


def timed_rises(data, names, level, after, low_before):
    """First rising edge of each named wave after the time after.

    data maps "time" and "v(NAME)" to arrays, as measure.waves.read_wrdata
    returns them. Each edge must follow a low phase of at least low_before,
    so that a wave still falling out of the operating point is never timed.
    """
    if "time" not in data:
        raise MeasureError("no time vector")
    times = []
    for name in names:
        vector = f"v({name})"
        if vector not in data:
            raise MeasureError(f"no vector {vector}")
        try:
            rises = edges.crossings(data["time"], data[vector], level, "rise")
            falls = edges.crossings(data["time"], data[vector], level, "fall")
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        rises = rises[rises > after]
        if rises.size == 0:
            raise MeasureError(f"{name} does not rise after {after * 1e9:.3f} ns")
        falls = falls[falls < rises[0]]
        if falls.size == 0 or rises[0] - falls[-1] < low_before:
            low = rises[0] - falls[-1] if falls.size else 0.0
            raise MeasureError(f"{name} rises at {rises[0] * 1e9:.3f} ns after a low phase of "
                               f"{low * 1e12:.0f} ps, at least {low_before * 1e12:.0f} ps expected")
        times.append(float(rises[0]))
    return np.array(times)


def spacing(times):
    """Span and linearity of one wave of 33 edges, phase 0 to phase 31 and then tap (0, 9).

    The LSB is the measured span over 32, so the step into tap (0, 9) is the
    last of the 32 steps, and the integral error is taken against the line
    through phase 0 and tap (0, 9).
    """
    times = np.asarray(times, dtype=float)
    if times.shape != (PHASES + 1,):
        raise MeasureError(f"{times.size} edges, {PHASES + 1} expected "
                           "(phases 0 to 31 and tap (0, 9))")
    if not np.all(np.isfinite(times)):
        raise MeasureError("an edge time is not finite")
    span = times[-1] - times[0]
    if not span > 0:
        raise MeasureError("tap (0, 9) does not follow phase 0")
    return float(span), linearity(times - times[0], span)


def next_current(points, target, power=-0.7):
    """Bias current expected to give the target span, from the (current, span) points so far.

    The span is taken as a power of the current through the last two
    points. The given power serves until there are two, or where the two
    give one outside -0.3 to -3.
    """
    if not points:
        raise MeasureError("no bias point yet")
    for current, span in points:
        if not (np.isfinite(current) and np.isfinite(span) and current > 0 and span > 0):
            raise MeasureError(f"bias point ({current!r}, {span!r}) is not positive")
    if not target > 0:
        raise MeasureError(f"target span {target!r} is not positive")
    current, span = points[-1]
    if len(points) > 1:
        earlier, earlier_span = points[-2]
        if earlier != current and earlier_span != span:
            fitted = np.log(span / earlier_span) / np.log(current / earlier)
            if -3.0 <= fitted <= -0.3:
                power = fitted
    return float(current * (target / span) ** (1.0 / power))


def near(span, target, tolerance):
    """True where span lies within the relative tolerance of target."""
    if not (np.isfinite(span) and span > 0):
        raise MeasureError(f"span {span!r} is not positive")
    return abs(span / target - 1) <= tolerance
