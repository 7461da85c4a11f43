from collections import namedtuple

import numpy as np

from measure.waves import MeasureError

PHASES = 32

Wave = namedtuple("Wave", "zero positions span")
Linearity = namedtuple("Linearity", "steps integral dnl dnl_at inl inl_at")


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, got {value!r}")
    return value


def _edges(edges, name):
    if name not in edges:
        raise MeasureError(f"no edges of {name}")
    times = np.asarray(edges[name], dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError(f"no edges of {name}")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError(f"edge times of {name} are not finite and increasing")
    return times


def _nearest(times, name, expected, tolerance):
    index = int(np.argmin(np.abs(times - expected)))
    if abs(times[index] - expected) > tolerance:
        raise MeasureError(f"no edge of {name} within {tolerance * 1e12:.0f} ps of "
                           f"{expected * 1e9:.4f} ns")
    return float(times[index])


def wave(edges, zero, period, phase_names=None, feedback="fb"):
    """One rising wave of the 32 phases that starts at phase 0's edge zero.

    edges maps each phase name (p0 to p31 unless given) and the feedback tap
    to its rising edge times. Phase k is the edge nearest zero + k T/32, and
    the wave ends at the next edge of phase 0. Positions are taken from zero,
    33 of them, and span runs from phase 0 to the feedback edge nearest one
    period later.
    """
    period = _positive(period, "period")
    names = phase_names or [f"p{index}" for index in range(PHASES)]
    if len(names) != PHASES:
        raise MeasureError(f"{len(names)} phase names, {PHASES} expected")
    lsb = period / PHASES

    # an edge more than a quarter period from its place is a broken wave, not a phase error
    tolerance = period / 4
    first = _edges(edges, names[0])
    zero = _nearest(first, names[0], zero, lsb / 2)
    times = [zero]
    for index, name in enumerate(names[1:], 1):
        times.append(_nearest(_edges(edges, name), name, zero + index * lsb, tolerance))
    times.append(_nearest(first, names[0], zero + period, tolerance))
    closing = _nearest(_edges(edges, feedback), feedback, zero + period, tolerance)
    return Wave(zero, np.array(times) - zero, closing - zero)


def at_span(first, second, period):
    """Positions interpolated between two waves to the point where the span is one period.

    The two spans must bracket the period, so the result is never an
    extrapolation.
    """
    period = _positive(period, "period")
    low, high = first.span, second.span
    if not (min(low, high) <= period <= max(low, high)):
        raise MeasureError(f"spans {low * 1e12:.2f} and {high * 1e12:.2f} ps do not bracket "
                           f"the period of {period * 1e12:.2f} ps")
    if high == low:
        return np.array(first.positions, dtype=float)
    share = (period - low) / (high - low)
    return first.positions + share * (second.positions - first.positions)


def linearity(positions, period):
    """DNL and INL in LSB of T/32 from 33 positions, phase 0 to the next phase 0.

    steps[k] is the error of the step from phase k to phase k + 1, and steps[31]
    is the wrap step from phase 31 to the next phase 0. integral[k] is the
    error of phase k against k LSB after phase 0. The worst values are
    magnitudes, each with the index where it first occurs. Phases out of
    order are a result (a step below zero), not an error.
    """
    period = _positive(period, "period")
    positions = np.asarray(positions, dtype=float)
    if positions.shape != (PHASES + 1,):
        raise MeasureError(f"{positions.size} positions, {PHASES + 1} expected "
                           "(phases 0 to 31 and the next phase 0)")
    if not np.all(np.isfinite(positions)):
        raise MeasureError("a position is not finite")
    if positions[-1] <= positions[0]:
        raise MeasureError("the next phase 0 does not follow phase 0")

    lsb = period / PHASES
    steps = np.diff(positions) / lsb - 1
    integral = (positions[:PHASES] - positions[0]) / lsb - np.arange(PHASES)
    dnl_at = int(np.argmax(np.abs(steps)))
    inl_at = int(np.argmax(np.abs(integral)))
    return Linearity(steps, integral, float(abs(steps[dnl_at])), dnl_at,
                     float(abs(integral[inl_at])), inl_at)


def settled(earlier, later, limit):
    """Fails unless the span moved by at most limit from one wave to the next."""
    drift = later.span - earlier.span
    if not abs(drift) <= limit:
        raise MeasureError(f"the span still moves by {drift * 1e12:.2f} ps a wave, "
                           f"more than {limit * 1e12:.2f} ps")
    return drift


def code_waves(edges, zero, timed, period):
    """Timed wave of each code of a run whose phase 0 first rises at zero, and the wave before.

    Waves are counted from 1 at zero, and timed lists the wave on which each
    code was timed. Returns (earlier, timed) pairs, one a code, where earlier
    is None for wave 1.
    """
    period = _positive(period, "period")
    zeros = _edges(edges, "p0")
    if abs(zeros[0] - zero) > period / 4:
        raise MeasureError(f"phase 0 first rises at {zeros[0] * 1e9:.3f} ns, "
                           f"{zero * 1e9:.3f} ns expected")
    timed = [int(index) for index in timed]
    if not timed or min(timed) < 1:
        raise MeasureError(f"timed waves {timed} are not counted from 1")
    needed = max(timed) + 1
    if zeros.size < needed:
        raise MeasureError(f"{zeros.size} edges of phase 0, {needed} needed")
    pairs = []
    for index in timed:
        earlier = wave(edges, zeros[index - 2], period) if index > 1 else None
        pairs.append((earlier, wave(edges, zeros[index - 1], period)))
    return pairs


def settled_visits(visits, timed, period, far, first=(1, 3), probe=2):
    """Which codes of a search were timed twice, checked against the wave order of the run.

    A code is first timed on its first clean wave (first[0] for the start
    code, probe waves after the last timed wave for a later one). One whose
    span lies more than far from the period steps at once, and any other is
    timed on the next clean wave (first[1], or probe + 1 waves on). Returns
    one flag a code, True where the code was timed twice.
    """
    period = _positive(period, "period")
    far = _positive(far, "far")
    if len(timed) != len(visits) or not visits:
        raise MeasureError(f"{len(visits)} codes and {len(timed)} timed waves")
    flags = []
    for index, (visit, wave_index) in enumerate(zip(visits, timed)):
        if index == 0:
            steps = {first[0]: False, first[1]: True}
            key = wave_index
        else:
            steps = {probe: False, probe + 1: True}
            key = wave_index - timed[index - 1]
        if key not in steps:
            raise MeasureError(f"code {visit.code} was timed on wave {wave_index}, off the "
                               "order of the search")
        twice = steps[key]
        if not twice and not abs(visit.span - period) > far:
            raise MeasureError(f"code {visit.code} is {(visit.span - period) * 1e12:+.2f} ps "
                               "off the period and was timed once")
        flags.append(twice)
    return flags


Visit = namedtuple("Visit", "band code span")


def next_code(visits, period, slope, top=63):
    """Band and code of the search's next step after visits, or None once two codes bracket.

    The next code lies at the crossing of the secant through the band's last
    two spans (slope until the band has two), at least one code on from the
    last, so that a pair closes around the crossing. Above the top code the
    band steps and the search starts again at mid code.
    """
    if not visits:
        raise MeasureError("the search has no span yet")
    last = visits[-1]
    if not np.isfinite(last.span) or last.span <= 0:
        raise MeasureError(f"span at code {last.code} is {last.span!r}")
    same = {visit.code: visit.span for visit in visits if visit.band == last.band}
    longer = last.span > period
    partner = last.code - 1 if longer else last.code + 1
    if partner in same and (same[partner] <= period) == longer:
        return None

    earlier = [visit for visit in visits[:-1]
               if visit.band == last.band and visit.code != last.code]
    if earlier and earlier[-1].span != last.span:
        slope = (last.span - earlier[-1].span) / (last.code - earlier[-1].code)
    # the control block takes the magnitude, at least 1 ps a code
    slope = max(abs(slope), 1e-12)
    estimate = int(np.floor(last.code + (period - last.span) / slope + 0.5))
    if longer:
        if last.code == 0:
            raise MeasureError(f"band {last.band} is longer than one period at code 0")
        return last.band, max(min(estimate, last.code - 1), 0)
    if last.code == top:
        if last.band == 7:
            raise MeasureError("no band reaches one period at the top code")
        return last.band + 1, (top + 1) // 2
    return last.band, min(max(estimate, last.code + 1), top)


def replay(visits, period, slope, start, limit):
    """Checks a logged search against next_code and returns the bracketing (band, low, high).

    A search that has not closed a pair within limit codes fails.
    """
    if not visits:
        raise MeasureError("the search logged no step")
    if (visits[0].band, visits[0].code) != start:
        raise MeasureError(f"the search started at band {visits[0].band} code "
                           f"{visits[0].code}, not at {start}")
    for index in range(len(visits)):
        following = next_code(visits[:index + 1], period, slope)
        if following is None:
            if index != len(visits) - 1:
                raise MeasureError(f"the search went on after step {index + 1} had closed a pair")
            last = visits[index]
            low = last.code if last.span <= period else last.code - 1
            return last.band, low, low + 1
        if index == len(visits) - 1:
            break
        if (visits[index + 1].band, visits[index + 1].code) != following:
            raise MeasureError(f"step {index + 2} went to band {visits[index + 1].band} code "
                               f"{visits[index + 1].code}, the rule gives {following}")
    if len(visits) >= limit:
        raise MeasureError(f"no two codes bracket the period after {len(visits)} codes")
    raise MeasureError(f"the search stopped after {len(visits)} codes without a bracket")


def near_period(span, period, step):
    """Fails unless span lies within one code step of the period.

    Only such a code is one of the two that bracket the period, between
    which a locked loop dithers.
    """
    step = abs(float(step))
    error = float(span) - _positive(period, "period")
    if not abs(error) <= step:
        raise MeasureError(f"span is {error * 1e12:+.1f} ps off the period, more than one "
                           f"code step of {step * 1e12:.1f} ps")
    return error


def toward_period(code, span, period, step, top=63):
    """The neighbouring code on the period's side when span lies more than one code step
    from it, or None when span is within a step.

    The span grows with the code. A frozen code whose own span is more than a step off
    does not bracket the period, and its neighbour on the period's side is the nearer.
    """
    step = abs(float(step))
    error = float(span) - _positive(period, "period")
    if not step > 0:
        raise MeasureError(f"code step of {step * 1e12:.1f} ps")
    if abs(error) <= step:
        return None
    if not abs(error) > step:
        raise MeasureError(f"span is {error * 1e12:+.1f} ps off the period")
    moved = code + 1 if error < 0 else code - 1
    if not 0 <= moved <= top:
        raise MeasureError(f"code {code} is {error * 1e12:+.1f} ps off the period at the end "
                           f"of the range")
    return moved

