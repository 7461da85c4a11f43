import numpy as np
import pytest

from measure.jitter import peak_to_peak, quiet, sensitivity, time_error, tone
from measure.waves import MeasureError

PERIOD = 2e-9
RIPPLE = 10e6


def modulated(amplitude, delay=3.1e-9, cycles=60, origin=2.05e-9, phase=0.3):
    ideal = origin + PERIOD * np.arange(cycles)
    return ideal, ideal + delay + amplitude * np.sin(2 * np.pi * RIPPLE * ideal + phase)


def test_steady_edges_give_zero():
    ideal, edges = modulated(0.0)
    errors = time_error(edges, PERIOD, ideal[0])

    assert errors == pytest.approx(np.zeros_like(errors), abs=1e-18)
    assert peak_to_peak(errors) == pytest.approx(0, abs=1e-18)


def test_sine_modulation_gives_twice_its_amplitude():
    ideal, edges = modulated(6e-12)
    errors = time_error(edges, PERIOD, ideal[0])

    assert peak_to_peak(errors) == pytest.approx(12e-12, rel=0.01)
    assert tone(edges, errors, RIPPLE) == pytest.approx(6e-12, rel=1e-3)
    assert np.mean(errors) == pytest.approx(0, abs=1e-18)


def test_delay_is_removed_whatever_its_size():
    ideal, edges = modulated(2e-12, delay=7.3e-9)
    errors = time_error(edges, PERIOD, ideal[0])

    assert peak_to_peak(errors) == pytest.approx(4e-12, rel=0.02)


def test_sensitivity_in_ps_per_mv():
    ideal, edges = modulated(7.5e-12)
    errors = time_error(edges, PERIOD, ideal[0])

    # 15 ps pp of delay for 20 mV pp of supply
    assert sensitivity(edges, errors * 1e12, RIPPLE, 20) == pytest.approx(0.75, rel=1e-3)


def test_late_edge_shows_with_its_sign():
    ideal, edges = modulated(0.0, cycles=20)
    edges[7] += 3e-12
    errors = time_error(edges, PERIOD, ideal[0])

    assert int(np.argmax(errors)) == 7
    assert errors[7] - errors[6] == pytest.approx(3e-12)
    assert peak_to_peak(errors) == pytest.approx(3e-12)


def test_missing_or_garbled_edges_fail():
    ideal, edges = modulated(1e-12)
    with pytest.raises(MeasureError, match="missing or extra edge"):
        time_error(np.delete(edges, 10), PERIOD, ideal[0])
    with pytest.raises(MeasureError, match="missing or extra edge"):
        time_error(np.sort(np.append(edges, edges[5] + 0.5e-9)), PERIOD, ideal[0])
    garbled = edges.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        time_error(garbled, PERIOD, ideal[0])
    with pytest.raises(MeasureError, match="at least two"):
        time_error(edges[:1], PERIOD, ideal[0])
    with pytest.raises(MeasureError, match="at least two"):
        peak_to_peak([1.0])


def test_tone_needs_one_whole_ripple_period():
    ideal, edges = modulated(1e-12, cycles=40)
    errors = time_error(edges, PERIOD, ideal[0])

    with pytest.raises(MeasureError, match="less than one period"):
        tone(edges, errors, RIPPLE)
    with pytest.raises(MeasureError, match="positive"):
        sensitivity(edges, errors, RIPPLE, 0)


def test_null_run_must_stay_below_its_limit():
    ideal, edges = modulated(0.5e-12)
    errors = time_error(edges, PERIOD, ideal[0])

    assert quiet(errors, 2e-12) == pytest.approx(1e-12, rel=0.01)
    with pytest.raises(MeasureError, match="without ripple"):
        quiet(errors * 3, 2e-12)
    # exactly at the limit is not below it
    with pytest.raises(MeasureError, match="without ripple"):
        quiet(np.array([-1e-12, 0.0, 1e-12]), 2e-12)
