import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 2e-9
VDD = 1.2


def square(time, delay, period, edge=50e-12):
    phase = np.mod(time - delay, period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return VDD * (rise - fall)


def record(errors_per_update, codes_per_update):
    """ref, fb late by T plus each update's error, clk_div every eight cycles."""
    updates = len(errors_per_update)
    stop = (updates * 8 + 4) * PERIOD
    time = np.arange(0, stop, 5e-12)
    ref = square(time, 0.3e-9, PERIOD)
    clk_in = square(time, 0.1e-9, PERIOD)
    clk_div = square(time, 0.2e-9, 8 * PERIOD)
    fb = np.zeros_like(time)
    code = np.zeros_like(time)
    for index, (error, value) in enumerate(zip(errors_per_update, codes_per_update)):
        start = 0.2e-9 + index * 8 * PERIOD
        inside = (time >= start) & (time < start + 8 * PERIOD)
        fb[inside] = square(time[inside], 0.3e-9 + PERIOD + error, PERIOD)
        code[inside] = value
    return {"time": time, "ref": ref, "fb": fb, "clk_in": clk_in, "clk_div": clk_div,
            "code": code}


# unwrap_span

@pytest.mark.parametrize("first, steady, expected", [
    (1.52e-9, 1.49e-9, 1.49e-9),
    (3.52e-9, 1.49e-9, 3.49e-9),
    (1.47e-9, 3.49e-9, 1.49e-9),
    (4.40e-9, 0.45e-9, 4.45e-9),
])
def test_unwrap_span(first, steady, expected):
    assert bench.unwrap_span(first, steady, PERIOD) == pytest.approx(expected)


def test_unwrap_span_keeps_the_sign():
    assert bench.unwrap_span(2.05e-9, 0.03e-9, PERIOD) == pytest.approx(2.03e-9)
    assert bench.unwrap_span(1.95e-9, -0.03e-9, PERIOD) == pytest.approx(1.97e-9)


# per_update

def test_per_update_errors_codes_and_count():
    errors = [-40e-12, -28e-12, -16e-12, -4e-12, 8e-12, -4e-12]
    codes = [16, 17, 18, 19, 20, 19]
    measured, seen, counts, divs = bench.per_update(record(errors, codes), VDD)
    assert divs.size >= len(errors)
    assert np.allclose(measured[:len(errors)], errors, atol=0.5e-12)
    assert list(seen[:len(codes)]) == codes
    assert np.all(counts[:len(errors)] == 8)


def test_per_update_sign_of_late_and_early():
    late, _, _, _ = bench.per_update(record([30e-12] * 3, [20] * 3), VDD)
    early, _, _, _ = bench.per_update(record([-30e-12] * 3, [20] * 3), VDD)
    assert late[0] == pytest.approx(30e-12, abs=0.5e-12)
    assert early[0] == pytest.approx(-30e-12, abs=0.5e-12)


def test_per_update_divider_that_does_not_run():
    data = record([0.0] * 3, [20] * 3)
    data["clk_div"] = np.zeros_like(data["time"])
    with pytest.raises(Exception):
        bench.per_update(data, VDD)


def test_per_update_garbled_input():
    data = record([0.0] * 3, [20] * 3)
    data["fb"] = data["fb"][:-1]
    with pytest.raises(Exception):
        bench.per_update(data, VDD)


# settling_tau

@pytest.mark.parametrize("tau, step", [(5e-9, 2e-3), (2.5e-9, 2e-3), (5e-9, -3e-3)])
def test_settling_tau_known_pole(tau, step):
    time = np.arange(0, 80e-9, 10e-12)
    values = 0.6 + np.where(time < 20e-9, 0.0, step * (1 - np.exp(-(time - 20e-9) / tau)))
    assert bench.settling_tau(time, values, 20e-9) == pytest.approx(tau, rel=0.01)


def test_settling_tau_reads_the_slow_tail():
    time = np.arange(0, 80e-9, 10e-12)
    fast = 0.8 * (1 - np.exp(-(time - 20e-9) / 0.2e-9))
    slow = 0.2 * (1 - np.exp(-(time - 20e-9) / 6e-9))
    values = 0.5 + 1e-3 * np.where(time < 20e-9, 0.0, fast + slow)
    # the slow fifth must fall below 10% of the whole step: 6 ns * ln(2)
    expected = 6e-9 * np.log(2) / np.log(10)
    assert bench.settling_tau(time, values, 20e-9) == pytest.approx(expected, rel=0.02)


def test_settling_tau_bad_records():
    time = np.arange(0, 80e-9, 10e-12)
    with pytest.raises(bench.BenchError):
        bench.settling_tau(time, np.full_like(time, 0.6), 20e-9)
    with pytest.raises(bench.BenchError):
        bench.settling_tau(time, np.linspace(0.6, 0.7, time.size), 90e-9)


# monotonic

def test_monotonic_keeps_a_rising_table():
    table = [(0, 1.8e-9), (19, 1.99e-9), (20, 2.0e-9), (63, 4.7e-9)]
    assert bench.monotonic(table) == table


def test_monotonic_pools_an_inverted_pair():
    table = [(0, 1.8e-9), (20, 2.01e-9), (22, 1.99e-9), (63, 4.7e-9)]
    fitted = dict(bench.monotonic(table))
    assert fitted[20] == pytest.approx(2.0e-9) and fitted[22] == pytest.approx(2.0e-9)
    assert fitted[0] == 1.8e-9 and fitted[63] == 4.7e-9


def test_monotonic_sorts_and_pools_a_run():
    table = [(63, 4.7e-9), (22, 1.96e-9), (0, 1.8e-9), (20, 2.0e-9), (21, 1.97e-9)]
    fitted = bench.monotonic(table)
    assert [code for code, _ in fitted] == [0, 20, 21, 22, 63]
    values = [value for _, value in fitted]
    assert values[1:4] == pytest.approx([1.9767e-9] * 3, rel=1e-4)
    assert all(a <= b for a, b in zip(values, values[1:]))


# slower_tau

def _two_lines(tau_p, tau_n):
    time = np.arange(0, 80e-9, 10e-12)
    after = time >= 20e-9
    vcp = 0.5 + np.where(after, 1e-3 * (1 - np.exp(-(time - 20e-9) / tau_p)), 0.0)
    vcn = 0.7 - np.where(after, 1e-3 * (1 - np.exp(-(time - 20e-9) / tau_n)), 0.0)
    return {"time": time, "vcp": vcp, "vcn": vcn}


@pytest.mark.parametrize("tau_p, tau_n, slowest", [(5e-9, 2e-9, "vcp"), (2e-9, 5e-9, "vcn")])
def test_slower_tau_both_orders(tau_p, tau_n, slowest):
    tau, name = bench.slower_tau(_two_lines(tau_p, tau_n), ("vcp", "vcn"), 20e-9)
    assert name == slowest
    assert tau == pytest.approx(5e-9, rel=0.01)


def test_slower_tau_missing_line():
    with pytest.raises(KeyError):
        bench.slower_tau(_two_lines(5e-9, 2e-9), ("vcp", "vbias"), 20e-9)
