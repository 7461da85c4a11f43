import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.edges import average_power, crossings
from measure.waves import MeasureError, read_wrdata

WINDOW = 16
CODE_SPAN = 3
CODE_MAX = 63
PERIOD_TOLERANCE = 0.05


@dataclass
class LoopResult:
    errors: np.ndarray  # per-update mean, s
    codes: np.ndarray
    lock: np.ndarray
    locked: int
    reason: str
    spe_ps: float
    slew_ps_per_update: float
    updates: int
    window: tuple  # span of the judged updates, s


def _rising(name, time, values, level):
    try:
        return crossings(time, values, level, "rise")
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def _inputs(time, signals, vdd_level, period):
    if not (np.isfinite(vdd_level) and vdd_level > 0):
        raise MeasureError(f"vdd level {vdd_level!r} must be a positive number")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be a positive number of seconds")

    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be one array of at least two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not finite and increasing")

    arrays = {}
    for name, values in signals.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{name} has shape {values.shape}, time has {time.shape}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a value that is not finite")
        arrays[name] = values
    return time, arrays


def _slew(errors):
    # approach runs up to and including the first update of the other sign
    nonzero = np.flatnonzero(errors)
    end = errors.size
    if nonzero.size:
        start = nonzero[0]
        turned = np.flatnonzero(errors[start:] * np.sign(errors[start]) < 0)
        if turned.size:
            end = start + turned[0] + 1
    approach = errors[:end]

    index = np.arange(approach.size, dtype=float)
    index -= index.mean()
    return float(np.sum(index * (approach - approach.mean())) / np.sum(index * index))


def _judge(errors, codes, lock, lock_at_end, period):
    if not lock[-1]:
        return 0, "lock is low in the last update"
    if not lock_at_end:
        return 0, "lock fell after the last complete update"

    held = lock.size - (np.flatnonzero(~lock)[-1] + 1 if np.any(~lock) else 0)
    if held < WINDOW:
        return 0, f"only {held} updates after lock rose, {WINDOW} needed"

    steps = np.diff(codes[-WINDOW:])
    if not (np.any(steps > 0) and np.any(steps < 0)):
        return 0, f"code did not move both up and down in the last {WINDOW} updates"
    span = int(codes[-WINDOW:].max() - codes[-WINDOW:].min())
    if span > CODE_SPAN:
        return 0, f"code spans {span} steps in the last {WINDOW} updates, at most {CODE_SPAN}"
    mean = float(np.mean(errors[-WINDOW:]))
    if not abs(mean) < period / 32:
        return 0, f"mean error {mean * 1e12:.1f} ps is not below period/32"
    return 1, "locked"


def judge_updates(errors, codes, lock, period):
    """Judge per-update records: mean error (s), code and lock flag of each update.

    The same rule as analyse, for a run that gives per-update values directly.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    lock = np.asarray(lock)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasureError("errors must be one array of at least two updates")
    if codes.shape != errors.shape or lock.shape != errors.shape:
        raise MeasureError("errors, codes and lock must have one value an update each")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an update error is not finite")
    if not np.all((codes >= 0) & (codes <= CODE_MAX) & (codes == np.rint(codes))):
        raise MeasureError(f"codes must be whole numbers from 0 to {CODE_MAX}")
    if not np.all((lock == 0) | (lock == 1)):
        raise MeasureError("lock must hold 0 or 1 an update")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} must be a positive number of seconds")
    lock = lock.astype(bool)
    return _judge(errors, codes.astype(int), lock, bool(lock[-1]), period)


def approach_slew(errors, codes, preset):
    """Slope of the per-update error in ps an update while the code leaves the preset.

    The fit starts at the last update that holds the preset code before the code
    first moves, and ends with the first update whose error has the other sign.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.shape != codes.shape or errors.ndim != 1:
        raise MeasureError("errors and codes must have one value an update each")
    held = np.flatnonzero(codes == preset)
    if held.size == 0:
        raise MeasureError(f"the code never holds the preset {preset}")
    moved = np.flatnonzero((codes != preset) & (np.arange(codes.size) > held[0]))
    if moved.size == 0:
        raise MeasureError(f"the code never leaves the preset {preset}")
    start = moved[0] - 1
    tail = errors[start:] * 1e12
    if tail.size < 2:
        raise MeasureError("fewer than two updates after the code moved")
    return _slew(tail)


def analyse(time, ref, fb, clk_div, code, lock, vdd_level, period):
    """Judge a closed-loop transient of the DLL.

    ref and fb are the outputs of the phase 0 and tap (0, 9) buffers,
    clk_div the logic clock and lock the lock flag, all as voltages from 0
    to vdd_level, sampled at time. code is the decoded DAC code, one value
    a sample (a voltage equal to the code number). period is the reference
    period in seconds.

    Every fb rising edge gives an error against the nearest ref rising
    edge, positive when fb is late (the line is long). An update runs from
    one clk_div rising edge to the next, and code and lock are read in its
    middle. locked is 1 when the last 16 updates all follow the last rise
    of lock, their code moves both up and down within 4 codes, their mean
    error is below period/32 in magnitude and lock is still high at the
    end. slew_ps_per_update is the least-squares slope of the per-update
    error from the first update up to and including the first one of
    opposite sign (all updates if the sign never changes).

    A short or unlocked record gives locked = 0 and a reason. Raises
    MeasureError on a missing or garbled input, or on fewer than 2 updates.
    """
    time, signals = _inputs(
        time, {"ref": ref, "fb": fb, "clk_div": clk_div, "code": code, "lock": lock},
        vdd_level, period)
    half = vdd_level / 2

    # reference edges
    ref_edges = _rising("ref", time, signals["ref"], half)
    if ref_edges.size < 2:
        raise MeasureError("ref: one rising crossing, its period cannot be checked")
    # a wrong period would move the period/32 limit, so ref must agree with it
    ref_period = float(np.median(np.diff(ref_edges)))
    if abs(ref_period / period - 1) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"ref period {ref_period * 1e9:.4g} ns does not match the given "
            f"period {period * 1e9:.4g} ns")

    # error of every fb edge against its nearest ref edge
    fb_edges = _rising("fb", time, signals["fb"], half)
    fb_edges = fb_edges[(fb_edges >= ref_edges[0]) & (fb_edges <= ref_edges[-1])]
    if fb_edges.size == 0:
        raise MeasureError("fb: no rising crossing between the first and last ref edges")
    after = np.clip(np.searchsorted(ref_edges, fb_edges), 1, ref_edges.size - 1)
    late = fb_edges - ref_edges[after - 1]
    early = fb_edges - ref_edges[after]
    edge_errors = np.where(late <= -early, late, early)

    # per-update means
    div_edges = _rising("clk_div", time, signals["clk_div"], half)
    updates = div_edges.size - 1
    if updates < 2:
        raise MeasureError(f"clk_div: {div_edges.size} rising crossings, at least 3 needed")
    bounds = np.searchsorted(fb_edges, div_edges, side="left")
    counts = np.diff(bounds)
    if np.any(counts == 0):
        empty = int(np.flatnonzero(counts == 0)[0])
        raise MeasureError(f"update {empty} holds no fb edge")
    totals = np.concatenate(([0.0], np.cumsum(edge_errors)))
    errors = (totals[bounds[1:]] - totals[bounds[:-1]]) / counts

    # code and lock at mid-update
    middle = 0.5 * (div_edges[:-1] + div_edges[1:])
    levels = np.interp(middle, time, signals["code"])
    codes = np.rint(levels)
    invalid = (np.abs(levels - codes) > 0.25) | (codes < 0) | (codes > CODE_MAX)
    if np.any(invalid):
        bad = int(np.flatnonzero(invalid)[0])
        raise MeasureError(
            f"code: {levels[bad]:.3g} in update {bad} is not a code from 0 to {CODE_MAX}")
    codes = codes.astype(int)
    lock_high = np.interp(middle, time, signals["lock"]) > half
    lock_at_end = bool(signals["lock"][-1] > half)

    # figures
    judged = min(WINDOW, updates)
    locked, reason = _judge(errors, codes, lock_high, lock_at_end, period)
    return LoopResult(
        errors=errors,
        codes=codes,
        lock=lock_high,
        locked=locked,
        reason=reason,
        spe_ps=abs(float(np.mean(errors[-judged:]))) * 1e12,
        slew_ps_per_update=_slew(errors * 1e12),
        updates=updates,
        window=(float(div_edges[-judged - 1]), float(div_edges[-1])),
    )


def _vector(data, name):
    for key in (name, f"v({name})"):
        if key in data:
            return data[key]
    raise MeasureError(f"no vector {name!r} in the file (has {', '.join(sorted(data))})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Judge a closed-loop wrdata file with vectors ref, fb, clk_div, "
                    "code (a voltage equal to the code number), lock and i_vdd (the "
                    "ngspice current of the supply source, negative while it supplies).")
    parser.add_argument("file")
    parser.add_argument("--period", type=float, required=True, help="reference period, s")
    parser.add_argument("--vdd", type=float, required=True, help="supply level, V")
    arguments = parser.parse_args(argv)

    try:
        data = read_wrdata(arguments.file)
        result = analyse(
            data["time"], _vector(data, "ref"), _vector(data, "fb"),
            _vector(data, "clk_div"), _vector(data, "code"), _vector(data, "lock"),
            arguments.vdd, arguments.period)
        power = average_power(data["time"], arguments.vdd, _vector(data, "i_vdd"),
                              *result.window)
    except (OSError, MeasureError) as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")

    # a load never returns power, so a negative figure means i_vdd has the wrong sign
    if power <= 0:
        parser.exit(2, f"{parser.prog}: error: mean supply power {power * 1e3:.4g} mW "
                       "is not positive (i_vdd must be the ngspice source current)\n")

    print(f"locked = {result.locked}")
    print(f"spe_ps = {result.spe_ps:.4f}")
    print(f"slew_ps_per_update = {result.slew_ps_per_update:.4f}")
    print(f"updates = {result.updates}")
    print(f"power_mw = {power * 1e3:.4f}")
    if not result.locked:
        print(f"not locked: {result.reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
