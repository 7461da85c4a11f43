import numpy as np
import pytest

from measure import loop
from measure.waves import MeasureError

PERIOD = 2e-9
UPDATE = 8 * PERIOD
VDD = 1.2
EDGE = 60e-12
STEP_PS = 10.0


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


# transistor judgement

LOCK = 20


def primed(flip=LOCK + 0.5, count=None, stuck=None, inverted=False, lag=3, offset_ps=0.0):
    """Record of a run from one code below LOCK with two short decisions preloaded.

    Decisions say short below flip, and each moves the code lag edges after it was taken.
    Without a count the record ends one update after the turn, or at 13 updates."""
    codes = [LOCK - 1, LOCK, LOCK + 1]
    decisions = []
    signs = set()
    turn = None
    for index in range(40):
        code = codes[index]
        dec = int(code < flip) if stuck is None else stuck
        if inverted:
            dec = 1 - dec
        decisions.append(dec)
        signs.add(dec)
        if turn is None and len(signs) == 2:
            turn = index + lag
        while len(codes) < index + lag + 1:
            codes.append(codes[-1])
        codes[index + lag:] = [value + (1 if dec else -1) for value in codes[index + lag:]]
        length = count or (turn + 1 if turn is not None else 13)
        if len(decisions) >= length and len(codes) >= length:
            break
    codes = np.array(codes[:length])
    return settled(codes, np.array(decisions[:length]), flip, offset_ps)


def settled(codes, decisions, flip, offset_ps=0.0, lag_ps=0.0, counts=None):
    """Record whose tap error is (code - flip) steps, with lag_ps on all but the last four
    fb edges of every update."""
    count = len(codes)
    errors_ps = (codes - flip) * STEP_PS + offset_ps
    starts = np.arange(count) * UPDATE
    edge_times = (starts[:, None] + (np.arange(8) + 0.5) * PERIOD).ravel()
    edge_errors = np.repeat(errors_ps, 8).reshape(count, 8)
    edge_errors[:, :4] += lag_ps
    return loop.Updates(
        starts=starts, ends=starts + UPDATE,
        counts=np.full(count, 8) if counts is None else np.asarray(counts),
        decisions=np.asarray(decisions), codes=codes, trims=np.full(count, 32),
        swaps=np.zeros(count, int), lock=np.zeros(count, int),
        errors=edge_errors.mean(axis=1) * 1e-12, edge_times=edge_times,
        edge_errors=edge_errors.ravel() * 1e-12)


def test_primed_run_turns_at_the_fifth_edge():
    updates = primed()
    verdict = loop.judge_transistor(updates, PERIOD)

    assert verdict.passed, verdict.reason
    assert list(updates.codes) == [19, 20, 21, 22, 23, 22]
    assert verdict.approach == (1, 4)
    assert verdict.dither == (5, 5)
    assert verdict.flip == (20, 21)
    assert np.array(verdict.ends) * 1e12 == pytest.approx([-5.0, 5.0])
    assert verdict.error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("offset", [7.0, -3.0])
def test_static_phase_error_is_the_mean_at_the_two_codes(offset):
    verdict = loop.judge_transistor(primed(offset_ps=offset), PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.error * 1e12 == pytest.approx(offset)


@pytest.mark.parametrize("lag_ps", [8.0, -8.0])
def test_static_phase_error_is_read_at_the_settled_end(lag_ps):
    updates = primed()
    settled_record = settled(updates.codes, updates.decisions, LOCK + 0.5, 2.0, lag_ps)
    verdict = loop.judge_transistor(settled_record, PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.error * 1e12 == pytest.approx(2.0)
    assert loop.slew(settled_record, verdict.approach) * 1e12 == pytest.approx(STEP_PS)


def test_alternating_edges_cancel_in_the_settled_error():
    updates = primed()
    updates.edge_errors = updates.edge_errors + np.tile([1.5e-12, -1.5e-12],
                                                        updates.edge_errors.size // 2)
    verdict = loop.judge_transistor(updates, PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.error == pytest.approx(0.0, abs=1e-18)
    assert np.array(verdict.ends) * 1e12 == pytest.approx([-5.0, 5.0])


@pytest.mark.parametrize("flip, turn", [(LOCK - 1.5, 8), (LOCK + 2.5, 7)])
def test_lock_code_a_few_codes_off_lengthens_the_run(flip, turn):
    updates = primed(flip=flip)
    verdict = loop.judge_transistor(updates, PERIOD)
    assert verdict.passed, verdict.reason
    assert verdict.dither[0] == turn and len(updates) == turn + 1
    assert verdict.flip == (int(np.floor(flip)), int(np.ceil(flip)))
    assert verdict.error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("stuck", [1, 0])
def test_stuck_detector_fails(stuck):
    verdict = loop.judge_transistor(primed(stuck=stuck), PERIOD)
    assert not verdict.passed
    assert f"only dec = {stuck} acted" in verdict.reason or "ps off one period" in verdict.reason


def test_stuck_high_fails_on_its_sign():
    verdict = loop.judge_transistor(primed(stuck=1, count=6), PERIOD)
    assert not verdict.passed
    assert verdict.reason == "only dec = 1 acted in 3 decisions of the phase loop"


def test_inverted_detector_fails():
    # the preloaded decisions carry the code over the flip, where the inverted detector says
    # short, so decisions of both signs act but in the wrong order
    updates = primed(inverted=True)
    assert list(updates.codes) == [19, 20, 21, 20, 19, 20]
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert verdict.reason == "code 21 said short and code 19 long"


def test_decision_against_the_error_fails():
    updates = primed()
    updates.decisions = updates.decisions.copy()
    updates.edge_errors = updates.edge_errors.copy()
    # update 0 reads 40 ps long but its decision said short
    updates.edge_errors[:8] = 40e-12
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert verdict.reason == "dec = 1 in update 0 with tap (0, 9) +40.0 ps off one period"


def test_decision_with_swap_moves_the_trim():
    updates = primed(count=8)
    updates.swaps = np.zeros(8, int)
    updates.swaps[4] = 1
    updates.trims = np.full(8, 32)
    updates.trims[7:] = 32 - (1 if updates.decisions[4] else -1)
    updates.codes = updates.codes.copy()
    updates.codes[7:] -= 1 if updates.decisions[4] else -1
    verdict = loop.judge_transistor(updates, PERIOD)
    assert verdict.passed, verdict.reason
    updates.trims[7:] = 32 + (1 if updates.decisions[4] else -1)
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert "moved the trim by" in verdict.reason


@pytest.mark.parametrize("cycles", [7, 9])
def test_update_of_wrong_length_fails(cycles):
    updates = primed()
    updates.counts = updates.counts.copy()
    updates.counts[3] = cycles
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert verdict.reason == f"update 3 holds {cycles} reference cycles, 8 expected"


def test_first_update_count_is_not_judged():
    updates = primed()
    updates.counts = updates.counts.copy()
    updates.counts[0] = 3
    assert loop.judge_transistor(updates, PERIOD).passed


def test_no_decision_of_one_sign_within_12_updates_fails():
    # the first long decision is taken at code 29 in update 10 and acts at edge 13
    updates = primed(flip=LOCK + 8.5)
    assert len(updates) == 14 and updates.codes[10] == 29
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert verdict.reason == "decisions of both signs acted only by edge 13, 12 at most"
    assert loop.judge_transistor(primed(flip=LOCK + 7.5), PERIOD).passed
    verdict = loop.judge_transistor(primed(flip=LOCK + 8.5, count=13), PERIOD)
    assert verdict.reason == "only dec = 1 acted in 10 decisions of the phase loop"


@pytest.mark.parametrize("lag", [2, 4])
def test_correction_off_by_one_edge_fails(lag):
    verdict = loop.judge_transistor(primed(lag=lag), PERIOD)
    assert not verdict.passed
    assert "moved the code by" in verdict.reason


def test_record_must_hold_the_update_after_the_turn():
    verdict = loop.judge_transistor(primed(count=5), PERIOD)
    assert not verdict.passed
    assert verdict.reason == "only dec = 1 acted in 2 decisions of the phase loop"
    updates = primed()
    cut = settled(updates.codes[:5], updates.decisions[:5], LOCK + 0.5)
    cut.codes = np.array([19, 20, 21, 22, 23])
    verdict = loop.judge_transistor(cut, PERIOD)
    assert not verdict.passed


def test_decisions_out_of_order_fail():
    # code 21 says short after code 20 said long
    decisions = np.array([1, 0, 1, 0, 0, 0])
    codes = np.array([19, 20, 21, 22, 21, 22])
    updates = settled(codes, decisions, LOCK + 0.5)
    updates.edge_errors = np.zeros_like(updates.edge_errors)
    verdict = loop.judge_transistor(updates, PERIOD)
    assert not verdict.passed
    assert verdict.reason == "code 21 said short and code 20 long"


def test_record_without_decisions_fails():
    verdict = loop.judge_transistor(settled(np.array([19, 20, 21]), np.array([1, 1, 1]),
                                            LOCK + 0.5), PERIOD)
    assert not verdict.passed
    assert "no decision" in verdict.reason


def test_missing_fb_edges_at_an_update_end_fail():
    updates = primed()
    keep = ~((updates.edge_times > updates.ends[2] - 4 * PERIOD)
             & (updates.edge_times <= updates.ends[2]))
    updates.edge_times = updates.edge_times[keep]
    updates.edge_errors = updates.edge_errors[keep]
    with pytest.raises(MeasureError, match="update 2 holds no fb edge in its last 4"):
        loop.judge_transistor(updates, PERIOD)


@pytest.mark.parametrize("scale", [1.0, 2.0, -1.0])
def test_slew_over_the_approach(scale):
    updates = primed()
    updates.errors = updates.errors * scale
    verdict = loop.judge_transistor(updates, PERIOD)
    assert loop.slew(updates, verdict.approach) * 1e12 == pytest.approx(STEP_PS * scale)


def test_window_without_fb_edge_fails():
    updates = primed()
    updates.errors[4] = np.nan
    with pytest.raises(MeasureError, match="update 4 holds no fb edge"):
        loop.mean_error(updates, (3, 5))
    with pytest.raises(MeasureError, match="no window"):
        loop.mean_error(updates, None)


def test_power_over_the_last_two_updates():
    updates = primed()
    window = (len(updates) - 2, len(updates) - 1)
    time = np.linspace(0, len(updates) * UPDATE, 5001)
    current = np.where(time < updates.starts[window[0]], -10e-3, -7.5e-3)
    power = loop.window_power(updates, window, time, VDD, current)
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
    updates = primed()
    verdict = loop.judge_transistor(updates, PERIOD)
    assert loop.approach_from_codes(updates.codes) == verdict.approach
    assert loop.approach_from_codes(primed(flip=LOCK + 2.5).codes) == (1, 6)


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
