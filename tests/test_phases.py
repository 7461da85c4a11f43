import pathlib
import shutil
import sys

import numpy as np
import pytest

from measure.phases import (Visit, Wave, at_span, code_waves, linearity, near_period, next_code,
                            replay, settled, settled_visits, toward_period, wave)
from measure.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
# appended, so that the model package wins over benches/model.py
sys.path.append(str(ROOT / "benches"))

import phases as bench  # noqa: E402
from common import BenchError  # noqa: E402

PERIOD = 2e-9
LSB = PERIOD / 32


def even(period=PERIOD):
    return np.arange(33) * period / 32


def edges_of(positions, zero, span, periods=3):
    """Rising edges of p0 to p31 and fb for a few periods of one wave shape."""
    edges = {}
    for index in range(32):
        edges[f"p{index}"] = zero + positions[index] + PERIOD * np.arange(periods)
    edges["fb"] = zero + span + PERIOD * np.arange(periods)
    return edges


# linearity

def test_even_phases_give_zero():
    result = linearity(even(), PERIOD)

    assert result.dnl == pytest.approx(0, abs=1e-12)
    assert result.inl == pytest.approx(0, abs=1e-12)


def test_half_lsb_late_phase():
    positions = even()
    positions[5] += LSB / 2
    result = linearity(positions, PERIOD)

    assert result.steps[4] == pytest.approx(0.5)
    assert result.steps[5] == pytest.approx(-0.5)
    assert result.integral[5] == pytest.approx(0.5)
    assert result.dnl == pytest.approx(0.5)
    assert result.dnl_at == 4
    assert result.inl == pytest.approx(0.5)
    assert result.inl_at == 5
    assert np.count_nonzero(np.abs(result.steps) > 1e-9) == 2


def test_early_phase_has_negative_sign():
    positions = even()
    positions[9] -= 0.3 * LSB
    result = linearity(positions, PERIOD)

    assert result.steps[8] == pytest.approx(-0.3)
    assert result.integral[9] == pytest.approx(-0.3)


def test_lsb_is_a_thirty_second_of_the_period():
    positions = even()
    positions[12] += 0.25 * LSB

    assert linearity(positions, PERIOD).dnl == pytest.approx(0.25)
    assert linearity(even(PERIOD / 2) * 2, PERIOD).dnl == pytest.approx(0, abs=1e-12)
    assert linearity(even(), 2 * PERIOD).dnl == pytest.approx(0.5)


def test_wrap_step_counts():
    # 31 short steps and a wrap step of 1.5 LSB
    positions = np.append(np.arange(32) * (PERIOD - 1.5 * LSB) / 31, PERIOD)
    result = linearity(positions, PERIOD)

    assert result.dnl == pytest.approx(0.5)
    assert result.dnl_at == 31
    assert result.inl == pytest.approx(0.5)
    assert result.inl_at == 31


def test_swapped_phases_are_measured():
    positions = even()
    positions[[3, 4]] = positions[[4, 3]]
    result = linearity(positions, PERIOD)

    assert result.steps[2:5] == pytest.approx([1, -2, 1])
    assert result.dnl == pytest.approx(2)
    assert result.dnl_at == 3
    assert result.integral[3:5] == pytest.approx([1, -1])


@pytest.mark.parametrize("first, second", [(2, 20), (20, 2)])
def test_worst_is_picked_in_either_order(first, second):
    positions = even()
    positions[first] += 0.4 * LSB
    positions[second] -= 0.2 * LSB
    result = linearity(positions, PERIOD)

    assert result.dnl == pytest.approx(0.4)
    assert result.inl == pytest.approx(0.4)
    assert result.inl_at == first
    assert result.dnl_at == first - 1


def test_linearity_rejects_bad_records():
    with pytest.raises(MeasureError, match="33 expected"):
        linearity(even()[:32], PERIOD)
    garbled = even()
    garbled[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        linearity(garbled, PERIOD)
    backwards = even()
    backwards[32] = 0
    with pytest.raises(MeasureError, match="does not follow"):
        linearity(backwards, PERIOD)
    with pytest.raises(MeasureError, match="positive"):
        linearity(even(), 0)


# waves from edge records

def test_wave_reads_positions_and_span():
    positions = even()
    positions[3] += 0.1 * LSB
    edges = edges_of(positions, 1e-9, PERIOD + 5e-12)
    found = wave(edges, 1e-9 + PERIOD, PERIOD)

    assert found.zero == pytest.approx(1e-9 + PERIOD)
    assert found.positions == pytest.approx(positions, abs=1e-16)
    assert found.span == pytest.approx(PERIOD + 5e-12)


def test_wave_rejects_missing_and_garbled_records():
    edges = edges_of(even(), 1e-9, PERIOD)
    missing = dict(edges)
    del missing["p17"]
    with pytest.raises(MeasureError, match="no edges of p17"):
        wave(missing, 1e-9, PERIOD)
    no_feedback = dict(edges)
    del no_feedback["fb"]
    with pytest.raises(MeasureError, match="no edges of fb"):
        wave(no_feedback, 1e-9, PERIOD)
    garbled = dict(edges)
    garbled["p4"] = garbled["p4"][::-1]
    with pytest.raises(MeasureError, match="p4 are not finite and increasing"):
        wave(garbled, 1e-9, PERIOD)
    with pytest.raises(MeasureError, match="no edge of p0 within"):
        wave(edges, 1.3e-9, PERIOD)
    lost = dict(edges)
    lost["p8"] = lost["p8"] + PERIOD / 2
    with pytest.raises(MeasureError, match="no edge of p8 within"):
        wave(lost, 1e-9, PERIOD)
    swapped = dict(edges)
    swapped["p3"], swapped["p4"] = edges["p4"], edges["p3"]
    assert wave(swapped, 1e-9, PERIOD).positions[3] == pytest.approx(4 * LSB)
    # the last wave has no next phase 0
    with pytest.raises(MeasureError, match="no edge of p0 within"):
        wave(edges, 1e-9 + 2 * PERIOD, PERIOD)


# interpolation to one period

def test_interpolation_to_one_period():
    short = Wave(0.0, even() * 0.99, PERIOD - 10e-12)
    long = Wave(0.0, even() * 1.01, PERIOD + 30e-12)

    assert at_span(short, long, PERIOD) == pytest.approx(even() * 0.995, abs=1e-16)
    assert at_span(long, short, PERIOD) == pytest.approx(even() * 0.995, abs=1e-16)


def test_interpolation_needs_a_bracket():
    short = Wave(0.0, even(), PERIOD - 10e-12)
    shorter = Wave(0.0, even(), PERIOD - 20e-12)

    with pytest.raises(MeasureError, match="do not bracket"):
        at_span(short, shorter, PERIOD)


def test_settled_check_fails_on_drift():
    earlier = Wave(0.0, even(), PERIOD - 2e-12)

    assert settled(earlier, Wave(0.0, even(), PERIOD + 1e-12), 5e-12) == pytest.approx(3e-12)
    assert settled(earlier, Wave(0.0, even(), PERIOD - 6e-12), 5e-12) == pytest.approx(-4e-12)
    with pytest.raises(MeasureError, match="still moves by 6.00 ps"):
        settled(earlier, Wave(0.0, even(), PERIOD + 4e-12), 5e-12)
    with pytest.raises(MeasureError, match="still moves by -6.00 ps"):
        settled(earlier, Wave(0.0, even(), PERIOD - 8e-12), 5e-12)
    with pytest.raises(MeasureError, match="still moves"):
        settled(earlier, Wave(0.0, even(), np.nan), 5e-12)


# waves of each code

def staircase_edges(spans, zero=3.3e-9, shape=None):
    """Rising edges of a run of waves, wave k starting at zero + k T with span spans[k]."""
    positions = even() if shape is None else shape
    starts = zero + PERIOD * np.arange(len(spans) + 1)
    edges = {f"p{index}": starts + positions[index] for index in range(32)}
    edges["fb"] = starts[:-1] + np.asarray(spans)
    return edges


def test_code_waves_take_the_listed_waves_and_the_waves_before():
    spans = PERIOD + 1e-12 * np.array([-30, -10, -9, 40, 1, 0, 40, 12, 11])
    pairs = code_waves(staircase_edges(spans), 3.3e-9, [3, 6, 9], PERIOD)

    assert [timed.span for _, timed in pairs] == pytest.approx(list(spans[[2, 5, 8]]), abs=1e-16)
    assert [earlier.span for earlier, _ in pairs] == pytest.approx(list(spans[[1, 4, 7]]),
                                                                   abs=1e-16)
    assert pairs[1][1].zero == pytest.approx(3.3e-9 + 5 * PERIOD)


def test_first_wave_has_no_wave_before():
    spans = PERIOD + 1e-12 * np.array([60, 70, 40, 1, 0])
    pairs = code_waves(staircase_edges(spans), 3.3e-9, [1, 3, 5], PERIOD)

    assert pairs[0][0] is None
    assert pairs[0][1].span == pytest.approx(spans[0], abs=1e-16)
    assert [timed.span for _, timed in pairs[1:]] == pytest.approx(list(spans[[2, 4]]),
                                                                   abs=1e-16)
    assert pairs[2][0].span == pytest.approx(spans[3], abs=1e-16)


def test_code_waves_fail_on_a_moved_start_or_too_few_waves():
    steady = np.full(9, PERIOD)
    with pytest.raises(MeasureError, match="3.300 ns expected"):
        code_waves(staircase_edges(steady, zero=3.9e-9), 3.3e-9, [3, 6], PERIOD)
    with pytest.raises(MeasureError, match="10 edges of phase 0, 13 needed"):
        code_waves(staircase_edges(steady), 3.3e-9, [3, 6, 9, 12], PERIOD)
    with pytest.raises(MeasureError, match="not counted from 1"):
        code_waves(staircase_edges(steady), 3.3e-9, [0, 3], PERIOD)
    with pytest.raises(MeasureError, match="no edges of p0"):
        code_waves({"fb": [1e-9]}, 3.3e-9, [3], PERIOD)


def test_far_codes_are_timed_once_and_near_codes_twice():
    visits = [Visit(0, 32, PERIOD + 105e-12), Visit(0, 18, PERIOD + 1e-12),
              Visit(0, 17, PERIOD - 5e-12)]
    assert settled_visits(visits, [1, 4, 7], PERIOD, 30e-12) == [False, True, True]
    assert settled_visits(visits, [3, 6, 9], PERIOD, 30e-12) == [True, True, True]
    far = [visits[0], Visit(0, 10, PERIOD - 60e-12), visits[1]]
    assert settled_visits(far, [1, 3, 6], PERIOD, 30e-12) == [False, False, True]


def test_wave_order_off_the_search_fails():
    visits = [Visit(0, 32, PERIOD + 105e-12), Visit(0, 18, PERIOD + 1e-12)]
    with pytest.raises(MeasureError, match="code 18 is \\+1.00 ps off the period and was timed once"):
        settled_visits(visits, [1, 3], PERIOD, 30e-12)
    with pytest.raises(MeasureError, match="code 32 is \\+29.00 ps"):
        settled_visits([Visit(0, 32, PERIOD + 29e-12)], [1], PERIOD, 30e-12)
    with pytest.raises(MeasureError, match="code 18 was timed on wave 5"):
        settled_visits(visits, [1, 5], PERIOD, 30e-12)
    with pytest.raises(MeasureError, match="code 32 was timed on wave 2"):
        settled_visits(visits, [2, 5], PERIOD, 30e-12)
    with pytest.raises(MeasureError, match="2 codes and 1 timed waves"):
        settled_visits(visits, [1], PERIOD, 30e-12)
    with pytest.raises(MeasureError, match="timed once"):
        settled_visits([Visit(0, 32, np.nan)], [1], PERIOD, 30e-12)


# search rule

STEP = 9e-12


def linear(code, crossing=24.4, band=0):
    return Visit(band, code, PERIOD + (code - crossing) * STEP)


def walk(span_of, start=(0, 32), limit=8):
    visits = [span_of(*start)]
    while len(visits) < limit:
        following = next_code(visits, PERIOD, STEP)
        if following is None:
            break
        visits.append(span_of(*following))
    return visits


def test_search_brackets_a_linear_line_in_three_codes():
    visits = walk(lambda band, code: linear(code, band=band))

    assert [visit.code for visit in visits] == [32, 24, 25]
    assert replay(visits, PERIOD, STEP, (0, 32), 8) == (0, 24, 25)


def test_search_uses_the_measured_slope():
    # a line twice as steep as the guess lands on the pair in the second step
    def steep(band, code):
        return Visit(band, code, PERIOD + (code - 28.3) * 2 * STEP)

    visits = walk(steep)
    assert [visit.code for visit in visits] == [32, 25, 28, 29]
    assert replay(visits, PERIOD, STEP, (0, 32), 8) == (0, 28, 29)


def test_search_closes_a_pair_from_either_side():
    assert next_code([linear(25), linear(24)], PERIOD, STEP) is None
    assert next_code([linear(24), linear(25)], PERIOD, STEP) is None
    assert next_code([linear(26), linear(24)], PERIOD, STEP) == (0, 25)
    # a short code never moves down, nor a long one up
    assert next_code([linear(24, crossing=40)], PERIOD, STEP)[1] > 24
    assert next_code([linear(33, crossing=33.2)], PERIOD, STEP) == (0, 34)
    assert next_code([linear(33, crossing=32.9)], PERIOD, STEP) == (0, 32)


def test_search_steps_the_band_above_the_top_code():
    def two_bands(band, code):
        return Visit(band, code, PERIOD + (code - (80 if band == 0 else 40.4)) * STEP)

    visits = walk(two_bands)
    assert [(visit.band, visit.code) for visit in visits] == [(0, 32), (0, 63), (1, 32), (1, 40),
                                                               (1, 41)]
    assert replay(visits, PERIOD, STEP, (0, 32), 8) == (1, 40, 41)


def test_search_that_never_brackets_fails_after_its_limit():
    # a line too short in every band climbs two codes a band
    def short(band, code):
        return Visit(band, code, PERIOD - 300e-12 + code * 1e-12)

    visits = walk(short)
    assert [(visit.band, visit.code) for visit in visits][-3:] == [(1, 63), (2, 32), (2, 62)]
    with pytest.raises(MeasureError, match="no two codes bracket the period after 8 codes"):
        replay(visits, PERIOD, STEP, (0, 32), 8)
    with pytest.raises(MeasureError, match="stopped after 3 codes without a bracket"):
        replay(visits[:3], PERIOD, STEP, (0, 32), 8)


def test_search_fails_at_the_ends_of_the_range():
    with pytest.raises(MeasureError, match="longer than one period at code 0"):
        next_code([linear(0, crossing=-3)], PERIOD, STEP)
    with pytest.raises(MeasureError, match="no band reaches"):
        next_code([linear(63, crossing=70, band=7)], PERIOD, STEP)


def test_replay_rejects_a_search_off_its_rule():
    visits = walk(lambda band, code: linear(code, band=band))
    with pytest.raises(MeasureError, match="step 2 went to band 0 code 23"):
        replay([visits[0], linear(23)] + visits[2:], PERIOD, STEP, (0, 32), 8)
    with pytest.raises(MeasureError, match="not at"):
        replay(visits, PERIOD, STEP, (0, 31), 8)
    with pytest.raises(MeasureError, match="went on after step 3"):
        replay(visits + [linear(26)], PERIOD, STEP, (0, 32), 8)
    with pytest.raises(MeasureError, match="no step"):
        replay([], PERIOD, STEP, (0, 32), 8)
    with pytest.raises(MeasureError, match="span at code 24"):
        next_code([Visit(0, 24, float("nan"))], PERIOD, STEP)


def test_frozen_code_must_bracket_the_period():
    assert near_period(PERIOD + 4e-12, PERIOD, 9e-12) == pytest.approx(4e-12)
    assert near_period(PERIOD - 9e-12, PERIOD, -9e-12) == pytest.approx(-9e-12)
    with pytest.raises(MeasureError, match="-12.0 ps off the period"):
        near_period(PERIOD - 12e-12, PERIOD, 9e-12)
    with pytest.raises(MeasureError, match="more than one code step"):
        near_period(np.nan, PERIOD, 9e-12)



def test_frozen_code_steps_toward_the_period():
    # a short span needs a longer line, the next code up, and a long one the code below
    assert toward_period(12, PERIOD - 11.1e-12, PERIOD, 10.5e-12) == 13
    assert toward_period(12, PERIOD + 11.1e-12, PERIOD, -10.5e-12) == 11
    assert toward_period(12, PERIOD - 10.4e-12, PERIOD, 10.5e-12) is None
    assert toward_period(12, PERIOD + 0.2e-12, PERIOD, 10.5e-12) is None
    with pytest.raises(MeasureError, match="end of the range"):
        toward_period(63, PERIOD - 30e-12, PERIOD, 10.5e-12)
    with pytest.raises(MeasureError, match="end of the range"):
        toward_period(0, PERIOD + 30e-12, PERIOD, 10.5e-12)
    with pytest.raises(MeasureError, match="off the period"):
        toward_period(12, np.nan, PERIOD, 10.5e-12)
    with pytest.raises(MeasureError, match="code step"):
        toward_period(12, PERIOD, PERIOD, 0.0)


# hcheck load of the bench

def test_hcheck_load_keeps_every_inverter_and_drops_the_samplers():
    text = (ROOT / "spice" / "hcheck.sp").read_text()
    lines = bench.hcheck_load(text)
    body = "\n".join(lines)

    assert lines[0].split()[2:] == [f"p{index}" for index in range(32)] + ["vdd", "vss"]
    assert sum(line.startswith("xinv") for line in lines) == 32
    assert "xclock clock inverted0" in body and "xdata7 data7 inverted30" in body
    assert "dfrbp" not in body and "tiehi" not in body and "cpat" not in body


def test_hcheck_load_refuses_a_changed_hcheck():
    text = (ROOT / "spice" / "hcheck.sp").read_text()
    with pytest.raises(BenchError, match="8 flip-flops and tie cells, 9 expected"):
        bench.hcheck_load(text.replace("xflop7 pat7 patn7 clock data7 high vdd vss sg13g2_dfrbp_1", ""))
    with pytest.raises(BenchError, match="ports changed"):
        bench.hcheck_load(text.replace(" p31 pat0", " pat0"))
    with pytest.raises(BenchError, match="no hcheck"):
        bench.hcheck_load(".subckt obuf in out vdd vss\n.ends obuf\n")


# control block of the search on a stand-in path

def stand_in(tmp_path, span):
    """Deck whose tap (0, 9) follows phase 0 by span, an expression of code and band."""
    code = " + ".join(f"{2 ** index} * v(c{index})" for index in range(6))
    band = " + ".join(f"{2 ** index} * v(b{index})" for index in range(3))
    lines = ["* search on a stand-in path", "vhold hold 0 dc 1.2", "vforce force 0 dc 0",
             "vforcep forcep 0 dc 0", "vforcen forcen 0 dc 0", "vvcp vcp 0 dc 0.38",
             "vvcn vcn 0 dc 0.66"]
    lines += [f"vc{index} c{index} 0 dc {level * 1.2}"
              for index, level in enumerate(bench.bits(32, 6))]
    lines += [f"vb{index} b{index} 0 dc 0" for index in range(3)]
    lines += [f"bcode setting 0 v = ({code}) / 1.2", f"bband layer 0 v = ({band}) / 1.2",
              "bp0 p0 0 v = 0.6 + 0.6 * tanh(8 * sin(2 * pi * (time - 1.3n) / 2n))",
              f"bfb fb 0 v = 0.6 + 0.6 * tanh(8 * sin(2 * pi * (time - 1.3n - ({span})) / 2n))",
              ".control"]
    lines += bench.search_control(1.2, "v(p0) v(fb) v(vcp) v(vcn)", "search.txt",
                                  [(0.38, 0.66)] * 64)
    lines += [".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@needs_ngspice
def test_control_block_brackets_in_one_transient(tmp_path):
    deck = stand_in(tmp_path, "2n + 9p * (v(setting) - 24.4)")
    text, _ = bench.run_search(deck)
    visits, timed, zero = bench.read_visits(text)

    assert [visit.code for visit in visits] == [32, 23, 24, 25]
    assert [visit.span for visit in visits] == pytest.approx(
        [2068.4e-12, 1987.4e-12, 1996.4e-12, 2005.4e-12], abs=0.25e-12)
    # the start code is far and steps after its first wave, every later code is near
    assert timed == [1, 4, 7, 10]
    assert zero == pytest.approx(1.3e-9, abs=1e-12)
    assert bench.phases.replay(visits, PERIOD, bench.SLOPE_GUESS, (0, 32), 8) == (0, 24, 25)
    assert "bracket = 0 25" in text


@needs_ngspice
def test_control_block_times_a_near_start_code_on_its_third_wave(tmp_path):
    deck = stand_in(tmp_path, "2n + 12p * (v(setting) - 31.6)")
    text, _ = bench.run_search(deck)
    visits, timed, _ = bench.read_visits(text)

    assert [visit.code for visit in visits] == [32, 31]
    assert timed == [3, 6]
    assert bench.phases.replay(visits, PERIOD, bench.SLOPE_GUESS, (0, 32), 8) == (0, 31, 32)


@needs_ngspice
def test_control_block_that_never_brackets_stops_at_its_limit(tmp_path):
    deck = stand_in(tmp_path, "1.7n + 1p * v(setting) - 50p * v(layer)")
    text, _ = bench.run_search(deck)
    visits, timed, _ = bench.read_visits(text)

    assert len(visits) == bench.MAX_CODES
    assert [(visit.band, visit.code) for visit in visits][-3:] == [(2, 63), (3, 32), (3, 63)]
    assert timed == [1 + 2 * index for index in range(bench.MAX_CODES)]
    assert "bracket" not in text
    with pytest.raises(MeasureError, match="after 8 codes"):
        bench.phases.replay(visits, PERIOD, bench.SLOPE_GUESS, (0, 32), bench.MAX_CODES)


def test_search_log_is_read_or_refused():
    text = ("zero = 3.28183E-09\nvisit = 0 32 2.00832E-09 3\nvisit = 0 31 1.99921E-09 6\n"
            "bracket = 0 31\n")
    visits, timed, zero = bench.read_visits(text)
    assert visits == [Visit(0, 32, 2.00832e-9), Visit(0, 31, 1.99921e-9)]
    assert timed == [3, 6]
    assert zero == pytest.approx(3.28183e-9)

    with pytest.raises(BenchError, match="does not parse"):
        bench.read_visits(text.replace("0 31 1.99921E-09", "0 31 nan"))
    with pytest.raises(BenchError, match="does not parse"):
        bench.read_visits(text.replace("1.99921E-09 6", "1.99921E-09"))
    with pytest.raises(BenchError, match="no first edge"):
        bench.read_visits(text.replace("zero", "origin"))
    with pytest.raises(BenchError, match="band 0 code 40 is longer than 1.15 T"):
        bench.read_visits(text + "long = 0 40\n")


def test_bracket_takes_the_last_settled_visit_of_each_code():
    def state(span):
        return Wave(0.0, even(), span)

    visits = [Visit(0, 32, PERIOD + 90e-12), Visit(0, 17, PERIOD - 3e-12),
              Visit(0, 18, PERIOD + 4e-12)]
    pairs = [(None, state(PERIOD + 90e-12)), (state(PERIOD - 4e-12), state(PERIOD - 3e-12)),
             (state(PERIOD + 5e-12), state(PERIOD + 4e-12))]
    short, long = bench.bracket_waves(visits, pairs, [False, True, True], 0, (17, 18))
    assert (short.span, long.span) == (PERIOD - 3e-12, PERIOD + 4e-12)

    with pytest.raises(BenchError, match="code 17 brackets the period but was timed once"):
        bench.bracket_waves(visits, pairs, [False, False, True], 0, (17, 18))
    moving = pairs[:2] + [(state(PERIOD - 2e-12), state(PERIOD + 4e-12))]
    with pytest.raises(MeasureError, match="still moves by 6.00 ps"):
        bench.bracket_waves(visits, moving, [False, True, True], 0, (17, 18))
    again = visits + [Visit(0, 17, PERIOD - 2e-12)]
    settled_again = pairs + [(state(PERIOD - 2e-12), state(PERIOD - 2e-12))]
    short, _ = bench.bracket_waves(again, settled_again, [False, False, True, True], 0, (17, 18))
    assert short.span == PERIOD - 2e-12


def test_first_pause_alone_is_forgiven():
    pause = ("38: condition met: stop  when v(p0) < 0.6\n"
             "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
    end = f"{bench.DECK_END} = 1\n"
    assert bench.search_failure(pause + end) is None
    assert bench.search_failure(pause + end.replace("1", "0")) == "the control block did not finish"
    assert bench.search_failure(pause + pause + end) is not None
    assert bench.search_failure("doAnalyses: Too many iterations without convergence\n\n"
                                "tran simulation interrupted\n" + end) is not None


def test_dac_levels_are_interpolated_on_the_grid():
    text = "".join(f"level = {code} {0.3 + code * 1e-3:.6f} {0.7 - code * 2e-3:.6f}\n"
                   for code in bench.DAC_GRID)
    levels = bench.interpolate_levels(bench.read_levels(text))

    assert len(levels) == 64
    assert levels[21] == pytest.approx((0.321, 0.658))
    with pytest.raises(BenchError, match="expected"):
        bench.read_levels(text.replace("level = 40", "level = 41"))
    with pytest.raises(BenchError, match="does not parse"):
        bench.read_levels(text.replace("level = 8 0.308000", "level = 8 x"))
