import pathlib
import re
import sys

import numpy as np
import pytest

from measure.spacing import near, next_current, spacing, timed_rises
from measure.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

import spacing as bench  # noqa: E402

SPAN = 2e-9
LSB = SPAN / 32
VDD = 1.2
NAMES = [f"t{tap}" for tap in range(4, 37)]
START = 2e-9


def even(span=SPAN):
    return START + np.arange(33) * span / 32


def tap_data(rises, falls=None, names=NAMES, step=1e-12, edge=20e-12):
    """Taps that start high, fall, and rise again at the given half-supply times."""
    falls = np.asarray(rises) - 1.5e-9 if falls is None else falls
    time = np.arange(0, START + 5e-9, step)
    data = {"time": time}
    for name, fall, rise in zip(names, falls, rises):
        points = [0, fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2, time[-1]]
        data[f"v({name})"] = np.interp(time, points, [VDD, VDD, 0, 0, VDD, VDD])
    return data


def measured(rises, **keywords):
    return spacing(timed_rises(tap_data(rises, **keywords), NAMES, VDD / 2, START - 0.2e-9,
                               1e-9))


# edges

def test_even_taps_give_zero():
    span, result = measured(even())

    assert span == pytest.approx(SPAN, abs=1e-14)
    assert result.dnl == pytest.approx(0, abs=1e-3)
    assert result.inl == pytest.approx(0, abs=1e-3)


def test_late_phase_gives_known_steps():
    rises = even()
    rises[6] += 0.4 * LSB
    span, result = measured(rises)

    assert span == pytest.approx(SPAN, abs=1e-14)
    assert result.steps[5] == pytest.approx(0.4, abs=1e-3)
    assert result.steps[6] == pytest.approx(-0.4, abs=1e-3)
    assert result.dnl == pytest.approx(0.4, abs=1e-3)
    assert result.dnl_at == 5
    assert result.integral[6] == pytest.approx(0.4, abs=1e-3)
    assert result.inl == pytest.approx(0.4, abs=1e-3)
    assert result.inl_at == 6


def test_early_end_tap_is_the_last_step():
    rises = even()
    rises[32] -= 0.32 * LSB
    span, result = measured(rises)

    # the LSB shrinks with the span, so every other step grows by 0.01
    assert span == pytest.approx(SPAN - 0.32 * LSB, abs=1e-14)
    assert result.steps[31] == pytest.approx(-0.3131, abs=1e-3)
    assert result.steps[0] == pytest.approx(0.0101, abs=1e-3)
    assert result.dnl_at == 31


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_of_two_in_both_orders(first, second):
    rises = even()
    rises[8] += first * LSB
    rises[20] -= second * LSB
    _, result = measured(rises)

    assert result.dnl == pytest.approx(max(first, second), abs=1e-3)
    assert result.dnl_at in ((7, 8) if first > second else (19, 20))
    assert result.inl == pytest.approx(max(first, second), abs=1e-3)
    assert result.inl_at == (8 if first > second else 20)


def test_swapped_taps_show():
    rises = even()
    rises[[10, 11]] = rises[[11, 10]]
    _, result = measured(rises)

    assert result.steps[9] == pytest.approx(1, abs=1e-3)
    assert result.steps[10] == pytest.approx(-2, abs=1e-3)
    assert result.dnl == pytest.approx(2, abs=1e-3)
    assert result.dnl_at == 10


def test_twice_the_span_shows():
    span, result = measured(even(2 * SPAN))

    assert span == pytest.approx(2 * SPAN, abs=1e-14)
    assert result.dnl == pytest.approx(0, abs=1e-3)
    assert not near(span, SPAN, bench.SPAN_TOLERANCE)


def test_missing_tap_fails():
    data = tap_data(even())
    del data["v(t20)"]
    with pytest.raises(MeasureError, match="t20"):
        timed_rises(data, NAMES, VDD / 2, START - 0.2e-9, 1e-9)


def test_tap_without_a_timed_rise_fails():
    rises = even()
    data = tap_data(rises)
    data["v(t36)"] = np.where((data["time"] > 0.3e-9) & (data["time"] < 0.6e-9), 0.0, VDD)
    with pytest.raises(MeasureError, match="t36 does not rise"):
        timed_rises(data, NAMES, VDD / 2, START - 0.2e-9, 1e-9)


def test_short_low_phase_fails():
    rises = even()
    falls = rises - 1.5e-9
    falls[12] = rises[12] - 0.5e-9
    with pytest.raises(MeasureError, match="t16 rises .* low phase of 500 ps"):
        timed_rises(tap_data(rises, falls), NAMES, VDD / 2, START - 0.2e-9, 1e-9)


def test_tap_that_never_fell_fails():
    data = tap_data(even())
    data["v(t8)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError, match="t8: no rise crossing"):
        timed_rises(data, NAMES, VDD / 2, START - 0.2e-9, 1e-9)


@pytest.mark.parametrize("times", [np.arange(32) * LSB, np.append(np.arange(32) * LSB, np.nan),
                                   np.zeros(33)])
def test_garbled_edges_fail(times):
    with pytest.raises(MeasureError):
        spacing(times)


def test_no_time_vector_fails():
    data = tap_data(even())
    del data["time"]
    with pytest.raises(MeasureError, match="time"):
        timed_rises(data, NAMES, VDD / 2, START - 0.2e-9, 1e-9)


# bias search

def test_first_step_uses_the_given_power():
    assert next_current([(400e-6, 2.2e-9)], SPAN, power=-1) == pytest.approx(440e-6)
    assert next_current([(400e-6, 1.8e-9)], SPAN, power=-1) == pytest.approx(360e-6)


def test_second_step_fits_the_power():
    def law(current):
        return SPAN * (current / 450e-6) ** -0.6

    points = [(400e-6, law(400e-6)), (420e-6, law(420e-6))]
    assert next_current(points, SPAN) == pytest.approx(450e-6, rel=1e-9)
    assert next_current(points[::-1], SPAN) == pytest.approx(450e-6, rel=1e-9)


def test_flat_points_fall_back_to_the_given_power():
    points = [(400e-6, 2.2e-9), (420e-6, 2.2e-9)]
    assert next_current(points, SPAN, power=-1) == pytest.approx(420e-6 * 1.1)


@pytest.mark.parametrize("points", [[], [(0.0, SPAN)], [(400e-6, -SPAN)], [(400e-6, np.nan)]])
def test_bad_bias_points_fail(points):
    with pytest.raises(MeasureError):
        next_current(points, SPAN)


def test_near():
    assert near(SPAN * 1.004, SPAN, 0.005)
    assert not near(SPAN * 1.006, SPAN, 0.005)
    assert not near(SPAN * 0.994, SPAN, 0.005)
    with pytest.raises(MeasureError):
        near(0.0, SPAN, 0.005)


# deck

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
       "SIGNOFF_DIR": "/run", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}


def test_deck_holds_the_matrix_and_its_loads_only():
    text = bench.deck(ENV, 446e-6, "run0.txt")

    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert f".include {ROOT / 'spice' / 'obuf.sp'}" in text
    assert f".include {ROOT / 'spice' / 'lane.sp'}" in text
    assert len(re.findall(r"^xob\d+ t\d+ \S+ vdd 0 obuf$", text, re.MULTILINE)) == 40
    assert len(re.findall(r"^xlane\S* p\d+ vdd 0 lane$", text, re.MULTILINE)) == 32
    assert re.search(r"^xlanefb fb vdd 0 lane$", text, re.MULTILINE)
    assert re.search(r"^xob36 t36 fb ", text, re.MULTILINE)
    assert re.search(r"^xob4 t4 p0 ", text, re.MULTILINE)
    for block in ("dac", "interp", "rx", "hcheck", "pd"):
        assert not re.search(rf"\s{block}$", text, re.MULTILINE)
    assert "iref_p vcp 0 dc 4.460000e-04" in text
    assert "iref_n vdd vcn dc 4.460000e-04" in text


def test_rows_a_quarter_cell_apart():
    starts = []
    for row in range(4):
        source = bench.row_drive(1.2, row)[0]
        times = [float(value) for value in re.search(r"pwl\((.*)\)", source).group(1).split()[::2]]
        starts.append(times[3])
    assert np.diff(starts) == pytest.approx([SPAN / 32] * 3, abs=1e-15)


# search

def fake_runs(monkeypatch, tmp_path, law):
    for name, value in ENV.items():
        monkeypatch.setenv(name, str(tmp_path) if name == "SIGNOFF_DIR" else value)
    currents = []

    def run(env, work, index, current, solver):
        currents.append(current)
        return even(law(current)), 80e-12, [0.3, 0.7]

    monkeypatch.setattr(bench, "run", run)
    return currents


def test_search_stops_near_the_target(monkeypatch, tmp_path, capsys):
    currents = fake_runs(monkeypatch, tmp_path, lambda current: SPAN * (current / 500e-6) ** -0.6)
    assert bench.main([]) == 0
    printed = capsys.readouterr().out

    span = float(re.search(r"^span_ns = (\S+)$", printed, re.MULTILINE).group(1))
    assert span == pytest.approx(2.0, rel=bench.SPAN_TOLERANCE)
    assert len(currents) <= 3
    assert currents[-1] == pytest.approx(500e-6, rel=0.01)
    assert re.search(r"^dnl_lsb = 0\.0000$", printed, re.MULTILINE)


def test_search_that_never_reaches_the_target_fails(monkeypatch, tmp_path):
    currents = fake_runs(monkeypatch, tmp_path, lambda current: 1.25 * SPAN)
    with pytest.raises(bench.BenchError, match="no span within"):
        bench.main([])
    assert len(currents) == bench.MAX_RUNS
