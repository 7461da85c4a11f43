import pathlib
import sys

import numpy as np
import pytest

from measure.phases import Wave, at_span, linearity, near_period, settled, staircase, wave
from measure.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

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


# staircase

def staircase_edges(spans, zero=3.3e-9, shape=None):
    """Rising edges of a run of waves, wave k starting at zero + k T with span spans[k]."""
    positions = even() if shape is None else shape
    starts = zero + PERIOD * np.arange(len(spans) + 1)
    edges = {f"p{index}": starts + positions[index] for index in range(32)}
    edges["fb"] = starts[:-1] + np.asarray(spans)
    return edges


def test_staircase_times_the_last_wave_of_each_code():
    spans = PERIOD + 1e-12 * np.array([-30, -10, -9, 40, 1, 0, 40, 12, 11])
    timed = staircase(staircase_edges(spans), 3.3e-9, 3, PERIOD, 5e-12)

    assert [state.span for state in timed] == pytest.approx(list(spans[[2, 5, 8]]), abs=1e-16)
    assert timed[1].zero == pytest.approx(3.3e-9 + 5 * PERIOD)


def test_staircase_fails_on_drift_or_a_moved_start():
    spans = PERIOD + 1e-12 * np.array([-30, -10, -9, 40, 7, 0, 40, 12, 11])
    with pytest.raises(MeasureError, match="still moves by -7.00 ps"):
        staircase(staircase_edges(spans), 3.3e-9, 3, PERIOD, 5e-12)

    steady = np.full(9, PERIOD)
    with pytest.raises(MeasureError, match="3.300 ns expected"):
        staircase(staircase_edges(steady, zero=3.9e-9), 3.3e-9, 3, PERIOD, 5e-12)
    with pytest.raises(MeasureError, match="10 edges of phase 0, 13 needed"):
        staircase(staircase_edges(steady), 3.3e-9, 4, PERIOD, 5e-12)
    with pytest.raises(MeasureError, match="no edges of p0"):
        staircase({"fb": [1e-9]}, 3.3e-9, 3, PERIOD, 5e-12)


def test_frozen_code_must_bracket_the_period():
    assert near_period(PERIOD + 4e-12, PERIOD, 9e-12) == pytest.approx(4e-12)
    assert near_period(PERIOD - 9e-12, PERIOD, -9e-12) == pytest.approx(-9e-12)
    with pytest.raises(MeasureError, match="-12.0 ps off the period"):
        near_period(PERIOD - 12e-12, PERIOD, 9e-12)
    with pytest.raises(MeasureError, match="more than one code step"):
        near_period(np.nan, PERIOD, 9e-12)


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


def test_crossing_code_takes_up_the_curvature():
    def span(code):
        return 1 / (1 / PERIOD + (20 - code) * 2e6 + (20 - code) ** 2 * 3e4)

    points = [(code, span(code)) for code in (8, 24, 40)]
    assert bench.crossing_code(points) == pytest.approx(20, abs=1e-6)
    # two points see no curvature and land off the crossing
    assert abs(bench.crossing_code(points[::2]) - 20) > 0.5
    with pytest.raises(BenchError, match="0 times"):
        bench.crossing_code([(8, 0.9 * PERIOD), (40, 0.95 * PERIOD)])
