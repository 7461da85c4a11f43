import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError

PERIOD = 2e-9
UPDATE = 8 * PERIOD
VDD = 1.2
EDGE = 60e-12
STEP_PS = 10.0


def tracking(lock_code=20, start=16, count=14, lag=3, inverted=False, stuck=None):
    """Codes and decisions of a bang-bang loop with a pipeline of lag edges."""
    codes = [start] * count
    decisions = []
    for index in range(count):
        dec = int(codes[index] < lock_code) if stuck is None else stuck
        decisions.append(dec)
        step = (1 if dec else -1) * (-1 if inverted else 1)
        for later in range(index + lag, count):
            codes[later] += step
    return np.array(codes), np.array(decisions)


def record(codes, decisions, lock_code=20, swaps=None, trims=None, lock=None, offset_ps=0.0,
           counts=None):
    count = len(codes)
    codes = np.asarray(codes)
    errors_ps = (codes - lock_code + 0.5) * STEP_PS + offset_ps
    starts = np.arange(count) * UPDATE
    edge_times = (starts[:, None] + (np.arange(8) + 0.5) * PERIOD).ravel()
    return loop.Updates(
        starts=starts, ends=starts + UPDATE,
        counts=np.full(count, 8) if counts is None else np.asarray(counts),
        decisions=np.asarray(decisions), codes=codes,
        trims=np.full(count, 32) if trims is None else np.asarray(trims),
        swaps=np.zeros(count, int) if swaps is None else np.asarray(swaps),
        lock=np.zeros(count, int) if lock is None else np.asarray(lock),
        errors=errors_ps * 1e-12, edge_times=edge_times,
        edge_errors=np.repeat(errors_ps * 1e-12, 8))


def delayed(lag):
    """Record whose code follows each decision lag edges after it was taken."""
    codes, _ = tracking(lag=lag)
    decisions = (codes < 20).astype(int)
    return record(codes, decisions)


# transistor judgement

def test_tracking_from_four_below_passes():
    codes, decisions = tracking()
    verdict = loop.judge_transistor(record(codes, decisions))

    assert verdict.passed, verdict.reason
    assert list(codes[:10]) == [16, 16, 16, 17, 18, 19, 20, 21, 22, 21]
    assert verdict.approach == (3, 8)
    assert verdict.dither == (9, 13)


def test_tracking_from_above_passes():
    codes, decisions = tracking(start=24)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert verdict.passed, verdict.reason
    assert codes[3] == 23


def test_stuck_high_fails():
    codes, decisions = tracking(stuck=1)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert not verdict.passed
    assert "only dec = 1 reached the filter" in verdict.reason


def test_stuck_low_fails():
    codes, decisions = tracking(start=24, stuck=0)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert not verdict.passed
    assert "only dec = 0" in verdict.reason


def test_inverted_loop_fails():
    codes, decisions = tracking(inverted=True)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert not verdict.passed
    assert "moved the code by -1 at edge 3, +1 expected" in verdict.reason


@pytest.mark.parametrize("lag", [2, 4])
def test_correction_off_by_one_edge_fails(lag):
    verdict = loop.judge_transistor(delayed(lag))

    assert not verdict.passed
    assert "moved the code by" in verdict.reason


def test_correction_in_three_edges_passes():
    assert loop.judge_transistor(delayed(3)).passed


def test_decision_with_swap_moves_the_trim():
    codes, decisions = tracking(count=16)
    swaps = np.zeros(16, int)
    swaps[11] = 1
    codes = codes.copy()
    codes[14:] -= 1 if decisions[11] else -1
    trims = np.full(16, 32)
    trims[14:] = 31 if decisions[11] else 33
    verdict = loop.judge_transistor(record(codes, decisions, swaps=swaps, trims=trims))
    assert verdict.passed, verdict.reason

    wrong = trims.copy()
    wrong[14:] = 33 if decisions[11] else 31
    verdict = loop.judge_transistor(record(codes, decisions, swaps=swaps, trims=wrong))
    assert not verdict.passed
    assert "moved the trim by" in verdict.reason


def test_three_dither_updates_are_too_few():
    codes, decisions = tracking(count=12)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert not verdict.passed
    assert "3 updates of dither" in verdict.reason
    codes, decisions = tracking(count=13)
    assert loop.judge_transistor(record(codes, decisions)).passed


# ff transistor run: the bias lags the code, so decisions flip at 24.5 rising
# and near 23.5 after that
FF_CODES = [23, 23, 23, 24, 25, 26, 27, 26, 25, 24, 23, 22, 21, 22, 23, 24, 25, 26, 25]
FF_DECISIONS = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]


def following(decisions, start=16):
    """Codes that follow each decision exactly three edges after it was taken."""
    codes = [start] * len(decisions)
    for index, dec in enumerate(decisions):
        for later in range(index + 3, len(codes)):
            codes[later] += 1 if dec else -1
    return np.array(codes)


def test_dither_about_the_flip_point():
    codes, decisions = tracking()
    verdict = loop.judge_transistor(record(codes, decisions))

    assert verdict.passed, verdict.reason
    assert verdict.flip == pytest.approx(19.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_lagging_dither_passes_both_ways(sign):
    codes = sign * np.array(FF_CODES)
    decisions = np.array(FF_DECISIONS) if sign > 0 else 1 - np.array(FF_DECISIONS)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert verdict.passed, verdict.reason
    assert verdict.flip == pytest.approx(sign * (24.5 + 23.5 + 23.5) / 3)
    assert verdict.dither == (7, 18)


@pytest.mark.parametrize("late, passed", [(0, True), (2, True), (4, False)])
def test_dither_that_runs_off_fails(late, passed):
    # decisions that hold on past the flip by late updates widen the swing
    decisions = [1] * 5 + [0] * (6 + late) + [1] * 6 + [0] * 3
    codes = following(decisions)
    verdict = loop.judge_transistor(record(codes, decisions))

    assert verdict.passed == passed, verdict.reason
    if not passed:
        assert "from the decisions' flip point" in verdict.reason


def test_flip_point_needs_a_change_of_sign():
    codes, decisions = tracking(stuck=1)
    with pytest.raises(MeasureError, match="never change sign"):
        loop.flip_point(record(codes, decisions), list(range(len(codes))))


@pytest.mark.parametrize("cycles", [7, 9])
def test_update_of_wrong_length_fails(cycles):
    codes, decisions = tracking()
    counts = np.full(codes.size, 8)
    counts[5] = cycles
    verdict = loop.judge_transistor(record(codes, decisions, counts=counts))

    assert not verdict.passed
    assert f"update 5 holds {cycles} reference cycles" in verdict.reason


def test_first_update_count_is_not_judged():
    codes, decisions = tracking()
    counts = np.full(codes.size, 8)
    counts[0] = 3
    assert loop.judge_transistor(record(codes, decisions, counts=counts)).passed


def test_record_without_decisions_fails():
    verdict = loop.judge_transistor(record([16, 16, 16], [1, 1, 1]))
    assert not verdict.passed
    assert "no decision" in verdict.reason


# figures over the windows

def test_static_phase_error_over_the_dither():
    codes, decisions = tracking()
    for offset in (0.0, 7.0, -7.0):
        updates = record(codes, decisions, offset_ps=offset)
        verdict = loop.judge_transistor(updates)
        # codes 21, 20, 19, 18, 17 over the dither
        expected = np.mean((codes[9:] - 19.5) * STEP_PS) + offset
        assert loop.mean_error(updates, verdict.dither) * 1e12 == pytest.approx(expected)
    assert expected == pytest.approx(-7.0 - 5.0)


@pytest.mark.parametrize("scale", [1.0, 2.0, -1.0])
def test_slew_over_the_approach(scale):
    codes, decisions = tracking()
    updates = record(codes, decisions)
    updates.errors = updates.errors * scale
    verdict = loop.judge_transistor(updates)

    assert loop.slew(updates, verdict.approach) * 1e12 == pytest.approx(STEP_PS * scale)


def test_window_without_fb_edge_fails():
    codes, decisions = tracking()
    updates = record(codes, decisions)
    updates.errors[10] = np.nan
    verdict = loop.judge_transistor(updates)
    with pytest.raises(MeasureError, match="update 10 holds no fb edge"):
        loop.mean_error(updates, verdict.dither)
    with pytest.raises(MeasureError, match="no window"):
        loop.mean_error(updates, None)


def test_power_over_the_window():
    codes, decisions = tracking()
    updates = record(codes, decisions)
    verdict = loop.judge_transistor(updates)
    time = np.linspace(0, 14 * UPDATE, 5001)
    current = np.where(time < updates.starts[verdict.dither[0]], -10e-3, -7.5e-3)
    power = loop.window_power(updates, verdict.dither, time, VDD, current)
    assert power == pytest.approx(VDD * 7.5e-3, rel=1e-3)


# settling judgement

def held(count=40, lock_from=20):
    codes = np.array([20 + (index % 2) for index in range(count)])
    lock = (np.arange(count) >= lock_from).astype(int)
    return record(codes, (codes < 21).astype(int), lock_code=21, lock=lock)


def test_settling_holds_lock():
    verdict = loop.judge_settling(held(), PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.dither == (24, 39)


@pytest.mark.parametrize("lock_from, passed", [(24, True), (25, False)])
def test_settling_needs_sixteen_updates(lock_from, passed):
    verdict = loop.judge_settling(held(lock_from=lock_from), PERIOD)
    assert verdict.passed == passed
    if not passed:
        assert "lock flag low in update 24" in verdict.reason


def test_settling_rejects_moving_trim_and_swap():
    updates = held()
    updates.trims = updates.trims.copy()
    updates.trims[30] = 33
    assert "trim moves" in loop.judge_settling(updates, PERIOD).reason
    updates = held()
    updates.swaps = updates.swaps.copy()
    updates.swaps[35] = 1
    assert "swap high" in loop.judge_settling(updates, PERIOD).reason


@pytest.mark.parametrize("offset, passed", [(60.0, True), (63.0, False), (-63.0, False)])
def test_settling_mean_error(offset, passed):
    updates = held()
    updates.edge_errors = updates.edge_errors + offset * 1e-12
    verdict = loop.judge_settling(updates, PERIOD)
    assert verdict.passed == passed
    if not passed:
        assert "not under T/32" in verdict.reason


@pytest.mark.parametrize("cycles", [7, 9])
def test_settling_update_of_wrong_length(cycles):
    updates = held()
    updates.counts = updates.counts.copy()
    updates.counts[12] = cycles
    assert f"update 12 holds {cycles}" in loop.judge_settling(updates, PERIOD).reason


# waveforms to updates

def pulses(time, rises, width):
    corners_t, corners_v = [time[0]], [0.0]
    for rise in rises:
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2,
                      rise + width + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return np.interp(time, corners_t, corners_v)


def levels(time, edges, values, scale):
    index = np.searchsorted(edges, time, side="right")
    return np.asarray(values, dtype=float)[index] * scale


def waves(errors_ps, codes, decisions, lengths=None, late_first=False):
    count = len(codes)
    lengths = [8] * count if lengths is None else lengths
    cycles = sum(lengths) + 4
    time = np.arange(0, cycles * PERIOD, 5e-12)
    inputs = 0.5e-9 + PERIOD * np.arange(cycles)
    divs = inputs[np.cumsum(lengths)[:-1]] + 0.2e-9
    divs = np.concatenate(([inputs[0] + 3 * PERIOD + 0.2e-9], divs + 3 * PERIOD))
    refs = inputs + 0.4e-9
    owner = np.searchsorted(divs, refs[:-1] + PERIOD, side="right")
    shift = np.asarray(errors_ps, dtype=float)[np.clip(owner, 0, count - 1)] * 1e-12
    fbs = refs[:-1] + PERIOD + shift
    if late_first:
        fbs = fbs[1:]
    dec_edges = divs - 0.6e-9
    return time, {
        "clk_in": pulses(time, inputs, PERIOD / 2),
        "clk_div": pulses(time, divs, 4 * PERIOD),
        "ref": pulses(time, refs, PERIOD / 2),
        "fb": pulses(time, fbs, PERIOD / 2),
        "dec": levels(time, dec_edges, [decisions[0]] + list(decisions), VDD),
        "code": levels(time, divs, list(codes) + [codes[-1]], 1.0),
        "trim": np.full_like(time, 32.0),
        "swap": np.zeros_like(time),
        "lock": np.zeros_like(time),
    }


def test_updates_from_waveforms():
    codes = [16, 16, 16, 17, 18, 19]
    errors = [-35.0, -35.0, -35.0, -25.0, -15.0, 8.0]
    decisions = [1, 1, 0, 1, 0, 1]
    time, signals = waves(errors, codes, decisions)
    result = loop.updates(time, signals, VDD, PERIOD)

    assert list(result.codes[:6]) == codes
    assert list(result.decisions[:6]) == decisions
    assert list(result.counts[1:6]) == [8] * 5
    assert result.errors[1:6] * 1e12 == pytest.approx(errors[1:6], abs=0.05)


@pytest.mark.parametrize("cycles", [7, 9])
def test_update_counts_from_waveforms(cycles):
    codes = [16] * 6
    time, signals = waves([0.0] * 6, codes, [1] * 6, lengths=[8, 8, cycles, 8, 8, 8])
    result = loop.updates(time, signals, VDD, PERIOD)

    assert cycles in list(result.counts)
    assert f"holds {cycles} reference cycles" in loop.count_failure(result)


@pytest.mark.parametrize("error", [30.0, -30.0])
def test_late_first_edge_reads_its_offset(error):
    time, signals = waves([error] * 5, [16] * 5, [1] * 5, late_first=True)
    result = loop.updates(time, signals, VDD, PERIOD)

    assert result.edge_errors * 1e12 == pytest.approx(error, abs=0.05)


def test_tap_errors_swapped_edges_change_sign():
    refs = np.arange(6) * PERIOD
    _, late = loop.tap_errors(refs, refs[1:] + 20e-12, PERIOD)
    _, early = loop.tap_errors(refs, refs[1:] - 20e-12, PERIOD)
    assert late * 1e12 == pytest.approx([20.0] * 5)
    assert early * 1e12 == pytest.approx([-20.0] * 5)


# garbled input

def test_missing_signal():
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    del signals["dec"]
    with pytest.raises(MeasureError, match="no signal dec"):
        loop.updates(time, signals, VDD, PERIOD)


def test_short_or_bad_signal():
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    signals["fb"] = signals["fb"][:-1]
    with pytest.raises(MeasureError, match="fb has shape"):
        loop.updates(time, signals, VDD, PERIOD)
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    signals["code"][100] = np.nan
    with pytest.raises(MeasureError, match="code holds a value that is not finite"):
        loop.updates(time, signals, VDD, PERIOD)


@pytest.mark.parametrize("name", ["clk_div", "clk_in", "ref", "fb"])
def test_flat_clock(name):
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    signals[name] = np.zeros_like(time)
    with pytest.raises(MeasureError, match=f"{name}: no rise"):
        loop.updates(time, signals, VDD, PERIOD)


@pytest.mark.parametrize("scale, shift", [(1.0, 0.5), (2.0, 0.3), (1.0, 60.0)])
def test_code_that_is_no_code(scale, shift):
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    signals["code"] = signals["code"] * scale + shift
    with pytest.raises(MeasureError, match="code: .* is not a whole number from 0 to 63"):
        loop.updates(time, signals, VDD, PERIOD)


def test_bad_period_and_supply():
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    with pytest.raises(MeasureError, match="period"):
        loop.updates(time, signals, VDD, float("nan"))
    with pytest.raises(MeasureError, match="vdd"):
        loop.updates(time, signals, -1.2, PERIOD)


def test_missing_ref_edges():
    time, signals = waves([0.0] * 4, [16] * 4, [1] * 4)
    signals["ref"][(time > 20e-9) & (time < 27e-9)] = 0.0
    with pytest.raises(MeasureError, match="more than a period apart"):
        loop.updates(time, signals, VDD, PERIOD)


# code traces of the model

def test_approach_from_codes_matches_the_record():
    codes, decisions = tracking()
    verdict = loop.judge_transistor(record(codes, decisions))
    assert loop.approach_from_codes(codes) == verdict.approach
    assert loop.approach_from_codes(tracking(start=24)[0]) == (3, 9)


@pytest.mark.parametrize("codes, message", [([16] * 6, "never moves"),
                                             ([16, 16, 16, 17, 18, 19], "never turns"),
                                             ([16, 16, 17, 16, 15], "fewer than two")])
def test_approach_from_codes_rejects(codes, message):
    with pytest.raises(MeasureError, match=message):
        loop.approach_from_codes(codes)


@pytest.mark.parametrize("step", [10.0, 20.0, -10.0])
def test_trace_slew(step):
    errors = [0.0, 0.0, 0.0] + [step * index for index in range(6)] + [99.0]
    assert loop.trace_slew(errors, (3, 8)) == pytest.approx(step)
    with pytest.raises(MeasureError, match="outside"):
        loop.trace_slew(errors, (3, 10))


# whole dither cycles

def test_dither_cycle_spans_both_sides():
    codes, decisions = tracking(count=22)
    updates = record(codes, decisions)
    verdict = loop.judge_transistor(updates)
    assert list(codes[8:20]) == [22, 21, 20, 19, 18, 17, 18, 19, 20, 21, 22, 21]
    assert loop.dither_cycle(updates, verdict.dither) == (9, 18)
    # a cycle about the lock point between codes 19 and 20 has a mean error of zero
    assert loop.mean_error(updates, (9, 18)) * 1e12 == pytest.approx(0.0, abs=1e-9)
    assert loop.mean_error(updates, (9, 11)) * 1e12 == pytest.approx(5.0)


def test_dither_cycle_from_above():
    codes, decisions = tracking(start=24, count=22)
    updates = record(codes, decisions)
    verdict = loop.judge_transistor(updates)
    first, last = loop.dither_cycle(updates, verdict.dither)
    assert codes[first] > codes[first - 1] and codes[last + 1] > codes[last]


def test_dither_cycle_needs_a_whole_cycle():
    codes, decisions = tracking(count=16)
    updates = record(codes, decisions)
    verdict = loop.judge_transistor(updates)
    with pytest.raises(MeasureError, match="no whole dither cycle in updates 9 to 15"):
        loop.dither_cycle(updates, verdict.dither)
    with pytest.raises(MeasureError, match="no dither"):
        loop.dither_cycle(updates, None)


# whole run to a held lock

def full(count=40, gain_from=14, lock_from=20):
    updates = held(count=count, lock_from=lock_from)
    updates.swaps = np.array([int(index < gain_from and index % 2) for index in range(count)])
    updates.trims = np.where(np.arange(count) < gain_from, 30 + np.arange(count) % 3, 31)
    return updates, (np.arange(count) >= gain_from).astype(int)


def test_full_run_locks_and_holds():
    updates, gain = full()
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.dither == (20, 35)
    assert loop.mean_error(updates, verdict.dither) == pytest.approx(0.0, abs=1e-15)


def test_full_run_that_never_locks_fails():
    updates, gain = full(lock_from=40)
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert not verdict.passed
    assert verdict.reason == "the lock flag never rises in 40 updates"


@pytest.mark.parametrize("low", [21, 27, 35])
def test_full_run_that_loses_lock_fails(low):
    updates, gain = full()
    updates.lock = updates.lock.copy()
    updates.lock[low] = 0
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert verdict.reason == f"lock flag low in update {low}, {low - 20} updates after it rose"


def test_full_run_needs_sixteen_held_updates():
    updates, gain = full(count=35)
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert not verdict.passed
    assert "15 updates after the lock flag rose, 16 needed" in verdict.reason
    updates, gain = full(count=36)
    assert loop.judge_full(updates, gain, PERIOD).passed


def test_full_run_lock_before_gain_shift_fails():
    updates, gain = full()
    verdict = loop.judge_full(updates, np.zeros_like(gain), PERIOD)
    assert verdict.reason == "the lock flag rises in update 20 without gain shift 2"
    updates, gain = full(gain_from=24)
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert verdict.reason == "the lock flag rises in update 20, before gain shift 2 in update 24"


def test_full_run_gain_shift_dropped_fails():
    updates, gain = full()
    gain[30] = 0
    assert "gain shift 2 left in update 30" in loop.judge_full(updates, gain, PERIOD).reason


def test_full_run_trim_and_swap_held_after_gain_shift():
    updates, gain = full()
    updates.trims = updates.trims.copy()
    updates.trims[16] = 32
    assert loop.judge_full(updates, gain, PERIOD).reason == "trim moves after gain shift 2"
    updates, gain = full()
    updates.swaps = updates.swaps.copy()
    updates.swaps[33] = 1
    assert loop.judge_full(updates, gain, PERIOD).reason == "swap high after gain shift 2"


@pytest.mark.parametrize("offset, passed", [(60.0, True), (-60.0, True), (63.0, False),
                                            (-63.0, False)])
def test_full_run_mean_error(offset, passed):
    updates, gain = full()
    updates.edge_errors = updates.edge_errors + offset * 1e-12
    verdict = loop.judge_full(updates, gain, PERIOD)
    assert verdict.passed == passed
    if not passed:
        assert f"mean error {offset:.1f} ps" in verdict.reason


def test_full_run_update_of_wrong_length():
    updates, gain = full()
    updates.counts = updates.counts.copy()
    updates.counts[5] = 9
    assert "update 5 holds 9" in loop.judge_full(updates, gain, PERIOD).reason


def test_full_run_garbled_flags():
    updates, gain = full()
    with pytest.raises(MeasureError, match="gain_fine holds 39 updates, the record 40"):
        loop.judge_full(updates, gain[1:], PERIOD)
    gain[3] = 2
    with pytest.raises(MeasureError, match="logic levels"):
        loop.judge_full(updates, gain, PERIOD)


def test_flag_levels_at_the_middle_of_each_update():
    updates, _ = full(count=4)
    time = np.linspace(0.0, 4 * UPDATE, 401)
    values = np.where(time > 1.2 * UPDATE, VDD, 0.0)
    assert list(loop.flag_levels("gain_fine", time, values, updates, VDD)) == [0, 1, 1, 1]
    assert list(loop.flag_levels("gain_fine", time, VDD - values, updates, VDD)) == [1, 0, 0, 0]
    with pytest.raises(MeasureError, match="gain_fine has shape"):
        loop.flag_levels("gain_fine", time, values[1:], updates, VDD)
    values[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        loop.flag_levels("gain_fine", time, values, updates, VDD)
