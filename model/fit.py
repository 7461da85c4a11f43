import numpy as np


class FitError(ValueError):
    """A record or table that cannot give a model parameter."""


def _rises(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise FitError(f"{name} is not a list of edge times")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise FitError(f"{name} edge times are not finite and increasing")
    return values


def follow_wave(start, hops):
    """Arrival of one wave at the last of a series of taps, hop by hop.

    Each hop takes the first edge at or after the one before, so it holds only
    while each hop is shorter than a period. Returns None when a tap has no
    edge left.
    """
    now = float(start)
    for hop in hops:
        index = np.searchsorted(hop, now, side="left")
        if index >= hop.size:
            return None
        now = float(hop[index])
    return now


def wave_spans(starts, hops, skip=2, names=None):
    """Time from each start edge to its wave's arrival at the last tap.

    The first skip waves are left out, because the first edge out of rest
    runs slow through a starved line and can arrive a period late.
    """
    starts = _rises(starts, "start")
    names = names or [f"tap {i + 1}" for i in range(len(hops))]
    hops = [_rises(hop, name) for hop, name in zip(hops, names)]
    if len(hops) == 0:
        raise FitError("a wave needs at least one tap after its start")
    spans = []
    for start in starts[skip:]:
        end = follow_wave(start, hops)
        if end is None:
            break
        spans.append(end - start)
    if not spans:
        raise FitError(f"no wave after the first {skip} reaches the last tap")
    return np.array(spans)


def steady_span(starts, hops, skip=2, spread=2e-12, names=None):
    """Mean of the wave spans, which must agree within spread (s)."""
    spans = wave_spans(starts, hops, skip, names)
    if spans.size < 2:
        raise FitError("one wave reached the last tap, a steady span needs two")
    if np.ptp(spans) > spread:
        raise FitError(f"wave spans differ by {np.ptp(spans) * 1e12:.2f} ps, "
                       f"more than {spread * 1e12:.2f} ps: the line has not settled")
    return float(np.mean(spans))


def monotonic(values):
    """Least-squares non-decreasing fit of a sequence, by pooling neighbours.

    Transient spans carry a few ps of time-step error, which can invert close
    codes; the model's line must not, or its loop would lock on a step that the
    transistors do not have.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("monotonic fit needs a finite sequence")
    merged = []
    for value in values:
        merged.append([float(value), 1])
        while len(merged) > 1 and merged[-2][0] > merged[-1][0]:
            high, low = merged.pop(), merged.pop()
            total = low[1] + high[1]
            merged.append([(low[0] * low[1] + high[0] * high[1]) / total, total])
    return np.array([value for value, weight in merged for _ in range(weight)])


def largest_fall(values):
    """Largest drop from any value to a later one (0 for a non-decreasing sequence)."""
    values = np.asarray(values, dtype=float)
    peak = np.maximum.accumulate(values)
    return float(np.max(peak - values))


def bias_coordinate(vcp, vcn):
    """One number along the bias curve that rises with the cells' current.

    The delay of a cell is split between its pmos-starved and its
    nmos-starved transition, so the two gate drives count alike.
    """
    vcp = np.asarray(vcp, dtype=float)
    vcn = np.asarray(vcn, dtype=float)
    if vcp.shape != vcn.shape or not (np.all(np.isfinite(vcp)) and np.all(np.isfinite(vcn))):
        raise FitError("vcp and vcn must be finite and of one shape")
    return vcn - vcp


def span_against_code(sampled_codes, sampled_delays, bias_all, limit=0.02):
    """Delay at every code, interpolated on the bias coordinate of every code.

    sampled_delays were timed at sampled_codes; bias_all holds the bias
    coordinate of every code from a DC sweep of the dac. The interpolation runs
    on the bias coordinate, so the dac's own steps, its carries included, reach
    the table. A sampled delay that rises with bias current by more than limit
    of its size is a measured fault and raises FitError.
    """
    codes = np.asarray(sampled_codes, dtype=int)
    delays = np.asarray(sampled_delays, dtype=float)
    bias_all = np.asarray(bias_all, dtype=float)
    if codes.size != delays.size or codes.size < 3:
        raise FitError("a span fit needs three or more sampled codes with a delay each")
    if np.any(codes < 0) or np.any(codes >= bias_all.size):
        raise FitError("sampled code outside the dac sweep")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise FitError("sampled delays must be positive")
    x = bias_all[codes]
    order = np.argsort(x)
    x, y = x[order], delays[order]
    if np.any(np.diff(x) <= 0):
        raise FitError("two sampled codes share one bias point")
    rise = largest_fall(y[::-1])
    if rise > limit * float(np.max(y)):
        raise FitError(f"delay rises by {rise * 1e12:.1f} ps with bias current")
    # delay falls as the bias current rises: fit -delay non-decreasing in x
    y = -monotonic(-y)
    return np.interp(bias_all, x, y)


def affine(x, y):
    """Least-squares y = a + b x, with the largest residual."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2:
        raise FitError("an affine fit needs two or more points")
    if np.ptp(x) <= 0:
        raise FitError("an affine fit needs two distinct x values")
    slope, offset = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(offset + slope * x - y)))
    return float(offset), float(slope), residual


def moving_mean(time_axis, values, width):
    """Mean over the last width seconds at each sample, which removes a ripple of that period."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1])
                                            * np.diff(time_axis))))
    earlier = np.interp(time_axis - width, time_axis, area)
    span = time_axis - np.maximum(time_axis - width, time_axis[0])
    with np.errstate(invalid="ignore", divide="ignore"):
        mean = (area - earlier) / span
    mean[0] = values[0]
    return mean


def step_fraction(time_axis, values, step_at, ripple_period=0.0):
    """Normalised response of one line to a step at step_at: 0 before, 1 at the end."""
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_axis.shape != values.shape or time_axis.size < 3:
        raise FitError("step record must hold time and values of one length")
    if ripple_period > 0:
        values = moving_mean(time_axis, values, ripple_period)
    before = values[time_axis <= step_at]
    if before.size == 0 or time_axis[-1] <= step_at:
        raise FitError("the record does not hold both sides of the step")
    start = float(before[-1])
    final = float(np.mean(values[time_axis >= time_axis[-1] - max(ripple_period, 1e-12)]))
    step = final - start
    if abs(step) < 1e-5:
        raise FitError(f"the step of {step * 1e3:.3g} mV is too small to time")
    after = time_axis >= step_at
    return time_axis[after] - step_at, (values[after] - start) / step


def bias_step(time_axis, vcp, vcn, step_at, ripple_period=0.0, points=40):
    """Span's normalised response to a code step, as [t_ns, fraction] pairs.

    The mean of the two lines' normalised responses stands for the span,
    because each cell's delay is split between its pmos-starved and
    nmos-starved transitions.
    """
    age_p, fraction_p = step_fraction(time_axis, vcp, step_at, ripple_period)
    age_n, fraction_n = step_fraction(time_axis, vcn, step_at, ripple_period)
    fraction = 0.5 * (fraction_p + fraction_n)
    end = float(age_p[-1])
    # settled where the response stays inside 2% of its step
    outside = np.flatnonzero(np.abs(fraction - 1.0) > 0.02)
    settle = float(age_p[outside[-1]]) if outside.size else 0.0
    if settle >= 0.8 * end:
        raise FitError(f"the bias has not settled {end * 1e9:.1f} ns after the step")
    grid = np.linspace(0.0, max(settle * 1.25, 4 * (age_p[1] - age_p[0])), points)
    values = np.interp(grid, age_p, fraction)
    values[0] = 0.0
    values[-1] = 1.0
    return [[float(t * 1e9), float(f)] for t, f in zip(grid, values)]


def time_constant(step):
    """Time (ns) at which a [t_ns, fraction] response first reaches 1 - 1/e."""
    times = np.array([point[0] for point in step])
    fractions = np.array([point[1] for point in step])
    reached = np.flatnonzero(fractions >= 1 - np.exp(-1))
    if reached.size == 0:
        raise FitError("the step response never reaches 63%")
    i = reached[0]
    if i == 0:
        return 0.0
    return float(np.interp(1 - np.exp(-1), fractions[i - 1:i + 1], times[i - 1:i + 1]))


def flip_point(skews, decisions):
    """Skew at which a detector's decision changes from 1 (fb early) to 0 (fb late).

    skews must rise. Every decision below the flip must be 1 and every one
    above it 0, apart from a band of mixed decisions, whose middle is returned
    with its width.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.size != decisions.size or skews.size < 2:
        raise FitError("a flip point needs skews and decisions of one length")
    if np.any(np.diff(skews) <= 0):
        raise FitError("skews must rise")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise FitError("decisions must be 0 or 1")
    ones = np.flatnonzero(decisions == 1)
    zeros = np.flatnonzero(decisions == 0)
    if ones.size == 0 or zeros.size == 0:
        raise FitError("the decision does not change over the skews swept")
    if zeros[0] < ones[0] and ones[-1] > zeros[-1]:
        raise FitError("decisions do not run from 1 to 0: the detector's sense is inverted")
    low, high = skews[zeros[0]], skews[ones[-1]]
    if ones[-1] < zeros[0]:
        low, high = skews[ones[-1]], skews[zeros[0]]
        return float(0.5 * (low + high)), 0.0
    return float(0.5 * (low + high)), float(high - low)


def slope(x, y):
    """Least-squares slope, signed."""
    offset, gradient, _ = affine(x, y)
    return gradient


def metastable_window(skews, resolve_times, limit):
    """Width of the skews whose decision takes longer than limit, from a sweep across the flip.

    Each edge of the window is interpolated on the logarithm of the resolve
    time, which a latch makes linear in the log of the distance from its flip
    point. A resolve time of nan (never resolved in the record) counts as long.
    """
    skews = np.asarray(skews, dtype=float)
    times = np.asarray(resolve_times, dtype=float)
    if skews.size != times.size or skews.size < 3:
        raise FitError("a window needs three or more skews with a resolve time each")
    if np.any(np.diff(skews) <= 0):
        raise FitError("skews must rise")
    if limit <= 0 or np.any(times[np.isfinite(times)] <= 0):
        raise FitError("resolve times and their limit must be positive")
    slow = ~np.isfinite(times) | (times > limit)
    if not np.any(slow):
        return 0.0
    first, last = np.flatnonzero(slow)[[0, -1]]
    if first == 0 or last == skews.size - 1:
        raise FitError("the slow decisions reach the end of the sweep")
    if not np.all(slow[first:last + 1]):
        raise FitError("slow decisions lie apart, the sweep crosses more than one flip")

    def edge(fast, slow_index):
        if not np.isfinite(times[slow_index]):
            return skews[slow_index]
        share = np.log(limit / times[fast]) / np.log(times[slow_index] / times[fast])
        return skews[fast] + share * (skews[slow_index] - skews[fast])

    return float(edge(last + 1, last) - edge(first - 1, first))
