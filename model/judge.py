TIME, CODE, BAND, TRIM, SWAP, ERROR, DEC, LOCK, FLAGS = range(9)


class RecordError(ValueError):
    """A trace is too short or malformed to be judged."""


def _rows(trace):
    if not trace:
        raise RecordError("empty trace")
    for i, row in enumerate(trace):
        if len(row) <= LOCK:
            raise RecordError(f"trace row {i} has {len(row)} columns, fewer than {LOCK + 1}")
    return trace


def multiple(trace, period_ps):
    """Period multiple that the line ends at, from the last update's error."""
    row = _rows(trace)[-1]
    return round((row[ERROR] + period_ps) / period_ps)


def locked(trace, period_ps, hold):
    """Lock flag held over the last hold updates, at one period, with the phase loop dithering.

    The dither test rejects a flag that rides on a stuck detector, and the error test a
    flag held while the code runs away."""
    rows = _rows(trace)
    if hold < 2:
        raise RecordError(f"hold of {hold} updates cannot show a dither")
    if len(rows) < hold:
        return False
    held = rows[-hold:]
    if not all(row[LOCK] for row in held):
        return False
    if multiple(rows, period_ps) != 1:
        return False
    phase = [row[DEC] for row in held if not row[SWAP]]
    if 0 not in phase or 1 not in phase:
        return False
    mean = sum(row[ERROR] for row in held) / len(held)
    return abs(mean) <= period_ps / 32.0


def lock_cycles(trace, period_ps, release_ns):
    """Reference cycles from release to the lock flag's last rise, -1 unless it lasts to the end."""
    rows = _rows(trace)
    if not rows[-1][LOCK]:
        return -1
    first = len(rows) - 1
    while first > 0 and rows[first - 1][LOCK]:
        first -= 1
    return round((rows[first][TIME] - release_ns) * 1000.0 / period_ps)
