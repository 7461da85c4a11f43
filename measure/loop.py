from dataclasses import dataclass

import numpy as np

from measure.edges import average_power, crossings
from measure.waves import MeasureError

CYCLES_PER_UPDATE = 8
PIPELINE = 3
# the preloaded decisions act at edges 1 and 2, the first taken in the run at edge 3
TURN_LIMIT = 12
# The dac settles in about one update, so a decision's error is read at its update's end.
# Successive fb edges alternate by about 3 ps, so the count is even.
SETTLED_CYCLES = 4
# code spread allowed while the settling part holds lock
DITHER_CODES = 5
HOLD_UPDATES = 16
CODE_MAX = 63


@dataclass
class Updates:
    """One entry an update: the interval from one clk_div rising edge to the next.

    Entry 0 runs from the start of the record to the first clk_div edge, so its
    reference count is not judged. decisions holds dec at the clk_div edge that
    closes the update, which is the decision that the first synchronizer flop
    captures. errors holds the mean error of tap (0, 9) against one period over
    the fb edges inside the update (nan where there is none).
    """
    starts: np.ndarray
    ends: np.ndarray
    counts: np.ndarray
    decisions: np.ndarray
    codes: np.ndarray
    trims: np.ndarray
    swaps: np.ndarray
    lock: np.ndarray
    errors: np.ndarray
    edge_times: np.ndarray
    edge_errors: np.ndarray

    def __len__(self):
        return self.codes.size


@dataclass
class Verdict:
    passed: bool
    reason: str
    approach: tuple = None  # first and last update of the approach
    dither: tuple = None  # first and last update of the dither, or from the turn on
    flip: tuple = None  # highest code that said short and lowest that said long
    ends: tuple = None  # settled errors at those two codes, in seconds
    error: float = None  # static phase error, in seconds


def _levels(name, values, time, at, vdd, whole, top):
    levels = np.interp(at, time, values)
    if not whole:
        return (levels > vdd / 2).astype(int)
    numbers = np.rint(levels)
    wrong = (np.abs(levels - numbers) > 0.25) | (numbers < 0) | (numbers > top)
    if np.any(wrong):
        first = int(np.flatnonzero(wrong)[0])
        raise MeasureError(f"{name}: {levels[first]:.3g} at {at[first] * 1e9:.3f} ns is not a "
                           f"whole number from 0 to {top}")
    return numbers.astype(int)


def _rising(name, time, values, level):
    try:
        return crossings(time, values, level, "rise")
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def tap_errors(ref_edges, fb_edges, period):
    """Error of every fb edge against the nearest phase 0 edge, in (-T/2, T/2].

    Both taps are timed edge against edge, so an fb edge that comes a whole
    period late (the first edge out of rest) reads its true offset and never
    a period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("ref: fewer than two rising edges")
    inside = (fb_edges > ref_edges[0] - period / 2) & (fb_edges <= ref_edges[-1] + period / 2)
    fb_edges = fb_edges[inside]
    if fb_edges.size == 0:
        raise MeasureError("fb: no rising edge among the ref edges")
    after = np.clip(np.searchsorted(ref_edges, fb_edges), 1, ref_edges.size - 1)
    late = fb_edges - ref_edges[after - 1]
    early = fb_edges - ref_edges[after]
    errors = np.where(late <= -early, late, early)
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("ref edges are more than a period apart")
    return fb_edges, errors


def updates(time, signals, vdd, period):
    """Per-update record of a closed-loop transient.

    signals holds clk_in, clk_div, ref (phase 0 at its obuf), fb (tap (0, 9)
    at its obuf) and dec as voltages from 0 to vdd, code and trim as voltages
    equal to their numbers, and swap and lock as logic levels.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd {vdd!r} must be a positive number")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be a positive number of seconds")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) \
            or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not one finite, increasing array")
    names = ("clk_in", "clk_div", "ref", "fb", "dec", "code", "trim", "swap", "lock")
    values = {}
    for name in names:
        if name not in signals:
            raise MeasureError(f"no signal {name}")
        array = np.asarray(signals[name], dtype=float)
        if array.shape != time.shape:
            raise MeasureError(f"{name} has shape {array.shape}, time has {time.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a value that is not finite")
        values[name] = array
    half = vdd / 2

    divs = _rising("clk_div", time, values["clk_div"], half)
    if divs.size < 2:
        raise MeasureError(f"clk_div: {divs.size} rising edge, at least 2 needed")
    inputs = _rising("clk_in", time, values["clk_in"], half)
    ref_edges = _rising("ref", time, values["ref"], half)
    fb_edges = _rising("fb", time, values["fb"], half)
    edge_times, edge_errors = tap_errors(ref_edges, fb_edges, period)

    starts = np.concatenate(([time[0]], divs[:-1]))
    ends = divs
    counts = np.searchsorted(inputs, ends) - np.searchsorted(inputs, starts)
    middle = 0.5 * (starts + ends)
    first = np.searchsorted(edge_times, starts)
    last = np.searchsorted(edge_times, ends)
    totals = np.concatenate(([0.0], np.cumsum(edge_errors)))
    with np.errstate(invalid="ignore", divide="ignore"):
        errors = (totals[last] - totals[first]) / (last - first)
    return Updates(
        starts=starts, ends=ends, counts=counts,
        decisions=_levels("dec", values["dec"], time, ends, vdd, False, 1),
        codes=_levels("code", values["code"], time, middle, vdd, True, CODE_MAX),
        trims=_levels("trim", values["trim"], time, middle, vdd, True, CODE_MAX),
        swaps=_levels("swap", values["swap"], time, middle, vdd, False, 1),
        lock=_levels("lock", values["lock"], time, middle, vdd, False, 1),
        errors=errors, edge_times=edge_times, edge_errors=edge_errors)


def count_failure(record):
    """Reason why a whole update does not hold 8 reference cycles, or None."""
    for index in range(1, len(record)):
        if record.counts[index] != CYCLES_PER_UPDATE:
            return (f"update {index} holds {record.counts[index]} reference cycles, "
                    f"{CYCLES_PER_UPDATE} expected")
    return None


def decision_failure(record, index):
    """Reason why decision index did not move the loop by one step at edge index + 3."""
    after, before = index + PIPELINE, index + PIPELINE - 1
    code_step = int(record.codes[after] - record.codes[before])
    trim_step = int(record.trims[after] - record.trims[before])
    sign = 1 if record.decisions[index] else -1
    if record.swaps[index]:
        expected, moved, held = (0, -sign), ("code", "trim"), (code_step, trim_step)
    else:
        expected, moved, held = (sign, 0), ("code", "trim"), (code_step, trim_step)
    for name, want, got in zip(moved, expected, held):
        if got != want:
            return (f"dec = {record.decisions[index]} with swap = {record.swaps[index]} taken "
                    f"in update {index} moved the {name} by {got:+d} at edge {after}, "
                    f"{want:+d} expected")
    return None


def judge_transistor(record, period):
    """Judge a transistor run started one code below lock with two short decisions preloaded.

    The preloaded decisions move the code at the first two edges and are not judged. Every
    decision taken in the run that reached the filter must move the code (or, with swap high,
    the trim) by one step its own way exactly three clk_div edges later, and must agree in
    sign with tap (0, 9)'s error at the end of its update wherever that error is over T/64.
    Decisions of both signs must have acted by edge TURN_LIMIT, every short one at a lower
    code than every long one, and the record must hold the whole update after the turn. The
    approach runs from the first code step to the update before the turn. The static phase
    error is the mean of the settled errors at the highest code that said short and at the
    lowest that said long.
    """
    failure = count_failure(record)
    if failure:
        return Verdict(False, failure)
    judged = len(record) - PIPELINE
    if judged < 1:
        return Verdict(False, f"{len(record)} updates hold no decision that reached the filter")
    for index in range(judged):
        failure = decision_failure(record, index)
        if failure:
            return Verdict(False, failure)

    ends = [settled_error(record, index, period) for index in range(judged)]
    for index in range(judged):
        if record.swaps[index] or not abs(ends[index]) > period / 64:
            continue
        if bool(record.decisions[index]) != (ends[index] < 0):
            return Verdict(False, f"dec = {record.decisions[index]} in update {index} with tap "
                                  f"(0, 9) {ends[index] * 1e12:+.1f} ps off one period")

    phase = [index for index in range(judged) if not record.swaps[index]]
    short = [index for index in phase if record.decisions[index]]
    long = [index for index in phase if not record.decisions[index]]
    if not short or not long:
        sign = 1 if short else 0
        return Verdict(False, f"only dec = {sign} acted in {len(phase)} decisions of the phase "
                              f"loop")
    other = max(short[0], long[0])
    turn = other + PIPELINE
    if turn > TURN_LIMIT:
        return Verdict(False, f"decisions of both signs acted only by edge {turn}, "
                              f"{TURN_LIMIT} at most")
    if len(record) < turn + 1:
        return Verdict(False, f"the record ends before the update after the turn at edge {turn}")
    highest = max(short, key=lambda index: (record.codes[index], index))
    lowest = min(long, key=lambda index: (record.codes[index], -index))
    if record.codes[highest] >= record.codes[lowest]:
        return Verdict(False, f"code {record.codes[highest]} said short and code "
                              f"{record.codes[lowest]} long")
    moved = np.flatnonzero(record.codes != record.codes[0])
    if moved.size == 0 or moved[0] >= turn - 1:
        return Verdict(False, "fewer than two updates of approach before the turn")
    pair = (ends[highest], ends[lowest])
    return Verdict(True, "both signs acted in three edges", (int(moved[0]), turn - 1),
                   (turn, len(record) - 1),
                   (int(record.codes[highest]), int(record.codes[lowest])),
                   pair, 0.5 * (pair[0] + pair[1]))


def settled_error(record, index, period):
    """Mean error of tap (0, 9) over the fb edges of the last SETTLED_CYCLES of an update."""
    inside = (record.edge_times > record.ends[index] - SETTLED_CYCLES * period) \
        & (record.edge_times <= record.ends[index])
    if not np.any(inside):
        raise MeasureError(f"update {index} holds no fb edge in its last {SETTLED_CYCLES} "
                           "reference cycles")
    return float(np.mean(record.edge_errors[inside]))


def approach_from_codes(codes):
    """First and last update of the approach in a code trace: from the first code step
    to the update before the code first steps the other way."""
    codes = np.asarray(codes)
    steps = np.diff(codes)
    moved = np.flatnonzero(steps)
    if moved.size == 0:
        raise MeasureError("the code never moves")
    first = int(moved[0]) + 1
    direction = np.sign(steps[moved[0]])
    back = np.flatnonzero(np.sign(steps[first - 1:]) == -direction)
    if back.size == 0:
        raise MeasureError("the code never turns")
    last = first - 1 + int(back[0])
    if last - first < 1:
        raise MeasureError("an approach of fewer than two updates")
    return first, last


def trace_slew(errors, window):
    """Least-squares slope of per-update errors over an inclusive window, in their unit an update."""
    errors = np.asarray(errors, dtype=float)
    first, last = window
    if not (0 <= first < last < errors.size):
        raise MeasureError(f"window {first} to {last} is outside {errors.size} updates")
    part = errors[first:last + 1]
    if not np.all(np.isfinite(part)):
        raise MeasureError("an error in the window is not finite")
    index = np.arange(part.size, dtype=float) - (part.size - 1) / 2
    return float(np.sum(index * (part - part.mean())) / np.sum(index * index))


def _window_errors(record, window):
    if window is None:
        raise MeasureError("no window to measure over")
    first, last = window
    inside = (record.edge_times >= record.starts[first]) & (record.edge_times < record.ends[last])
    if not np.any(inside):
        raise MeasureError(f"no fb edge in updates {first} to {last}")
    empty = [index for index in range(first, last + 1) if not np.isfinite(record.errors[index])]
    if empty:
        raise MeasureError(f"update {empty[0]} holds no fb edge")
    return record.edge_errors[inside]


def mean_error(record, window):
    """Mean error of tap (0, 9) over every fb edge of the window, in seconds."""
    return float(np.mean(_window_errors(record, window)))


def slew(record, window):
    """Least-squares slope of the per-update error over the window, in seconds an update."""
    _window_errors(record, window)
    first, last = window
    if last <= first:
        raise MeasureError("a slope needs two updates")
    index = np.arange(first, last + 1, dtype=float)
    errors = record.errors[first:last + 1]
    index -= index.mean()
    return float(np.sum(index * (errors - errors.mean())) / np.sum(index * index))


def window_power(record, window, time, vdd, current):
    """Mean supply power over the updates of the window, in watts."""
    if window is None:
        raise MeasureError("no window to measure over")
    return average_power(time, vdd, current, record.starts[window[0]], record.ends[window[1]])


def judge_settling(record, period):
    """Judge a run that must reach and hold lock with the lock flag raised.

    The last 16 updates must all hold the lock flag, swap low and one trim,
    the code must stay within four codes, and the mean error of tap (0, 9)
    over them must be under a phase step (T/32).
    """
    failure = count_failure(record)
    if failure:
        return Verdict(False, failure)
    if len(record) < HOLD_UPDATES + 1:
        return Verdict(False, f"{len(record)} updates, lock must hold for {HOLD_UPDATES}")
    window = (len(record) - HOLD_UPDATES, len(record) - 1)
    tail = slice(window[0], None)
    if not np.all(record.lock[tail]):
        low = window[0] + int(np.flatnonzero(record.lock[tail] == 0)[-1])
        return Verdict(False, f"lock flag low in update {low}, of the last {HOLD_UPDATES}",
                       dither=window)
    if np.any(record.swaps[tail]):
        return Verdict(False, "swap high while lock is held", dither=window)
    if np.ptp(record.trims[tail]) != 0:
        return Verdict(False, "trim moves while lock is held", dither=window)
    spread = int(np.ptp(record.codes[tail]))
    if spread > DITHER_CODES:
        return Verdict(False, f"code spans {spread} while lock is held, at most {DITHER_CODES}",
                       dither=window)
    error = mean_error(record, window)
    if not abs(error) < period / 32:
        return Verdict(False, f"mean error {error * 1e12:.1f} ps while lock is held is not "
                              "under T/32", dither=window)
    return Verdict(True, "lock held", dither=window)


def flag_levels(name, time, values, record, vdd):
    """Logic level of a flag at the middle of every update of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(f"{name} has shape {values.shape}, time has {time.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return _levels(name, values, time, 0.5 * (record.starts + record.ends), vdd, False, 1)


def judge_full(record, gain_fine, period):
    """Judge a whole run from a preset start that must lock at gain shift 2 and hold.

    The lock flag must first rise in an update that already runs at gain shift
    2 (gain_fine), and hold for the 16 updates from that one with gain_fine
    set, swap low and the trim held at its value from gain shift 2 on. The
    mean error of tap (0, 9) over them must be under a phase step (T/32).
    """
    gain_fine = np.asarray(gain_fine)
    if gain_fine.shape != record.codes.shape:
        raise MeasureError(f"gain_fine holds {gain_fine.size} updates, the record "
                           f"{len(record)}")
    if not np.all(np.isin(gain_fine, (0, 1))) or not np.all(np.isin(record.lock, (0, 1))):
        raise MeasureError("gain_fine and lock must be logic levels")
    failure = count_failure(record)
    if failure:
        return Verdict(False, failure)
    locked = np.flatnonzero(record.lock)
    if locked.size == 0:
        return Verdict(False, f"the lock flag never rises in {len(record)} updates")
    first = int(locked[0])
    fine = np.flatnonzero(gain_fine)
    if fine.size == 0:
        return Verdict(False, f"the lock flag rises in update {first} without gain shift 2")
    if fine[0] > first:
        return Verdict(False, f"the lock flag rises in update {first}, before gain shift 2 "
                              f"in update {fine[0]}")
    window = (first, first + HOLD_UPDATES - 1)
    held = slice(first, window[1] + 1)
    dropped = np.flatnonzero(record.lock[held] == 0)
    if dropped.size:
        return Verdict(False, f"lock flag low in update {first + int(dropped[0])}, "
                              f"{int(dropped[0])} updates after it rose", dither=window)
    if window[1] >= len(record):
        return Verdict(False, f"{len(record) - first} updates after the lock flag rose, "
                              f"{HOLD_UPDATES} needed", dither=window)
    since = slice(int(fine[0]), window[1] + 1)
    if not np.all(gain_fine[since]):
        late = int(fine[0]) + int(np.flatnonzero(gain_fine[since] == 0)[0])
        return Verdict(False, f"gain shift 2 left in update {late}", dither=window)
    if np.any(record.swaps[since]):
        return Verdict(False, "swap high after gain shift 2", dither=window)
    if np.ptp(record.trims[since]) != 0:
        return Verdict(False, "trim moves after gain shift 2", dither=window)
    error = mean_error(record, window)
    if not abs(error) < period / 32:
        return Verdict(False, f"mean error {error * 1e12:.1f} ps while lock is held is not "
                              "under T/32", dither=window)
    return Verdict(True, "lock held at gain shift 2", dither=window)
