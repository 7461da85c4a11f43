from pathlib import Path

import numpy as np
import pytest

from measure.edges import average_power, crossings, delays, duty, edge_time, period
from measure.waves import MeasureError, read_wrdata

CASE = Path(__file__).parent / "cases" / "rc_wrdata.txt"


def trapezoid(t, rises, falls, edge):
    corners_t, corners_v = [t[0]], [0.0]
    for rise, fall in zip(rises, falls):
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


@pytest.fixture
def rc():
    return read_wrdata(CASE)


# crossings

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.0, 2.0])

    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 3.125])
    assert crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_of_ngspice_pulse(rc):
    t = rc["time"]
    assert crossings(t, rc["v(in)"], 0.6, "rise") == pytest.approx([1.05e-9, 5.05e-9, 9.05e-9])
    assert crossings(t, rc["v(in)"], 0.6, "fall") == pytest.approx([2.05e-9, 6.05e-9])


def test_touching_level_gives_rise_and_fall():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    assert crossings(t, v, 1.0, "rise") == pytest.approx([2.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([2.0])


def test_crossings_errors():
    t = np.arange(4.0)
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings(t, [0, 1, 0, 1], 0.5, "rising")
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossings(t, [0, 0, 1, 1], 0.5, "fall")
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossings(t, [0.1, 0.2, 0.3, 0.4], 0.5, "rise")
    with pytest.raises(MeasureError, match="shapes differ"):
        crossings(t, [0, 1, 0], 0.5, "rise")
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, [0, np.nan, 0, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="does not increase"):
        crossings([0, 2, 1, 3], [0, 1, 0, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="two samples"):
        crossings([0.0], [1.0], 0.5, "rise")


# delays

def test_delays_pair_first_target_at_or_after():
    trig = [1.0, 5.0, 9.0]
    targ = [0.5, 1.0, 3.0, 7.5]

    assert delays(trig, targ) == pytest.approx([0.0, 2.5])


def test_delay_of_rc(rc):
    t = rc["time"]
    trig = crossings(t, rc["v(in)"], 0.6, "rise")
    targ = crossings(t, rc["v(out)"], 0.6, "rise")

    # 1 kohm and 1 pF driven by a 100 ps ramp from rest
    tau, ramp = 1e-9, 1e-10
    expected = ramp / 2 + tau * np.log(2 * tau / ramp * (1 - np.exp(-ramp / tau)))
    assert delays(trig, targ)[0] == pytest.approx(expected, abs=1e-12)


def test_delays_errors():
    with pytest.raises(MeasureError, match="no target"):
        delays([5.0, 6.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="trigger holds no edge"):
        delays([], [1.0])
    with pytest.raises(MeasureError, match="target edge times"):
        delays([1.0], [3.0, 2.0])
    with pytest.raises(MeasureError, match="trigger edge times"):
        delays([1.0, np.nan], [3.0])


# period and duty

def test_period_and_duty_of_ngspice_pulse(rc):
    t, v = rc["time"], rc["v(in)"]

    assert period(t, v, 0.6) == pytest.approx(4e-9)
    assert period(t, v, 0.6, "fall") == pytest.approx(4e-9)
    assert duty(t, v, 0.6) == pytest.approx(0.25)


@pytest.mark.parametrize("high_time", [0.7e-9, 1.3e-9])
def test_duty_both_ways(high_time):
    t = np.arange(0, 12e-9, 7e-12)
    rises = np.arange(1e-9, 11e-9, 2e-9)
    v = trapezoid(t, rises, rises + high_time, 50e-12)

    assert period(t, v, 0.6) == pytest.approx(2e-9)
    assert duty(t, v, 0.6) == pytest.approx(high_time / 2e-9)


def test_duty_counts_whole_periods_only():
    t = np.arange(0, 12e-9, 7e-12)
    rises = np.array([1e-9, 3e-9, 5e-9])
    falls = np.array([1.5e-9, 3.5e-9, 10e-9])
    v = trapezoid(t, rises, falls, 50e-12)

    assert duty(t, v, 0.6) == pytest.approx(0.25)


def test_period_and_duty_errors():
    t = np.arange(0, 6e-9, 10e-12)
    single = trapezoid(t, [1e-9], [2e-9], 50e-12)
    with pytest.raises(MeasureError, match="period needs two"):
        period(t, single, 0.6)
    with pytest.raises(MeasureError, match="duty needs two"):
        duty(t, single, 0.6)
    with pytest.raises(MeasureError, match="no rise"):
        duty(t, np.zeros_like(t), 0.6)
    with pytest.raises(MeasureError, match="unknown edge"):
        period(t, single, 0.6, "both")


# edge times

@pytest.mark.parametrize("rise, fall", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_edge_time_rise_and_fall(rise, fall):
    t = np.arange(0, 8e-9, 3e-12)
    corners_t = [0, 1e-9, 1e-9 + rise / 0.6, 3e-9, 3e-9 + fall / 0.6,
                 5e-9, 5e-9 + rise / 0.6, 8e-9]
    corners_v = [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2]
    v = np.interp(t, corners_t, corners_v)

    assert edge_time(t, v, 0, 1.2, "rise") == pytest.approx([rise, rise], abs=1e-15)
    assert edge_time(t, v, 0, 1.2, "fall") == pytest.approx([fall], abs=1e-15)


def test_edge_time_of_ngspice_pulse(rc):
    t, v = rc["time"], rc["v(in)"]
    assert edge_time(t, v, 0, 1.2, "rise") == pytest.approx([60e-12] * 3, abs=1e-15)
    assert edge_time(t, v, 0, 1.2, "fall") == pytest.approx([60e-12] * 2, abs=1e-15)


def test_edge_time_errors(rc):
    t = rc["time"]
    with pytest.raises(MeasureError, match="no rise crossing of 0.96"):
        edge_time(t, rc["v(out)"], 0, 1.2, "rise")
    with pytest.raises(MeasureError, match="not above"):
        edge_time(t, rc["v(in)"], 1.2, 0, "rise")
    with pytest.raises(MeasureError, match="unknown edge"):
        edge_time(t, rc["v(in)"], 0, 1.2, "up")

    # a runt that turns back before 80% and then a full edge
    runt = np.interp(np.arange(0, 4.0, 0.01), [0, 1, 1.2, 1.4, 2, 2.5, 4],
                     [0, 0, 0.6, 0, 0, 1.2, 1.2])
    with pytest.raises(MeasureError, match="starts again"):
        edge_time(np.arange(0, 4.0, 0.01), runt, 0, 1.2, "rise")


# supply power

def test_power_sign():
    t = np.array([0.0, 1e-9, 2e-9])
    drawn = np.full(3, -2e-3)

    assert average_power(t, 1.2, drawn, 0, 2e-9) == pytest.approx(2.4e-3)
    assert average_power(t, 1.2, -drawn, 0, 2e-9) == pytest.approx(-2.4e-3)


def test_power_window_interpolates():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, -1e-3, -3e-3, -3e-3])
    voltage = np.array([1.0, 1.0, 2.0, 2.0])

    # v * i is 0, -1, -6, -6 mW at the samples
    energy = 0.5 * (0.5 + 1) / 2 + 1 * (1 + 6) / 2 + 0.5 * 6
    assert average_power(t, voltage, current, 0.5e-9, 2.5e-9) == pytest.approx(
        energy / 2 * 1e-3)
    assert average_power(t, voltage, current, 2e-9, 3e-9) == pytest.approx(6e-3)


def test_power_of_rc_charge(rc):
    t = rc["time"]
    power = average_power(t, rc["v(in)"], rc["i(v1)"], 1.1e-9, 2.0e-9)

    # source at 1.2 V charges 1 pF, and the ramp leaves v(out) at 1.2 * (1 - 10 * (1 - exp(-0.1)))
    settled = 10 * (1 - np.exp(-0.1))
    rise = 1.2 * settled * (1 - np.exp(-0.9))
    assert power == pytest.approx(1.2 * 1e-12 * rise / 0.9e-9, rel=1e-3)
    assert power > 0


def test_power_errors():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.full(3, -1e-3)
    with pytest.raises(MeasureError, match="outside"):
        average_power(t, 1.2, current, 0, 3e-9)
    with pytest.raises(MeasureError, match="empty"):
        average_power(t, 1.2, current, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        average_power(t, [1.2, np.nan, 1.2], current, 0, 2e-9)
    with pytest.raises(MeasureError, match="shapes differ"):
        average_power(t, 1.2, current[:2], 0, 2e-9)
