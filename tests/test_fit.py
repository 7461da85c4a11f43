import shutil

import numpy as np
import pytest

from model import fit

PERIOD = 2e-9
SPAN = 2.3e-9
HOPS = 8


def line_record(slow_first=True, waves=6):
    """Start edges and hop arrivals of a line whose span exceeds a period.

    The first wave out of rest runs slow and dies before the last tap, as a
    pulse from rest can in a starved line.
    """
    starts = PERIOD * np.arange(1, waves + 1)
    hops = []
    for hop in range(HOPS):
        arrivals = []
        for wave, start in enumerate(starts):
            delay = (hop + 1) * SPAN / HOPS
            if wave == 0 and slow_first:
                if hop == HOPS - 1:
                    continue
                delay *= 1.3
            arrivals.append(start + delay)
        hops.append(np.array(sorted(arrivals)))
    return starts, hops


def test_steady_span_ignores_a_late_first_edge():
    starts, hops = line_record()
    assert fit.steady_span(starts, hops) == pytest.approx(SPAN, abs=1e-15)


def test_pairing_the_kth_edges_would_read_a_period_long():
    starts, hops = line_record()
    naive = hops[-1][1] - starts[1]
    assert naive == pytest.approx(SPAN + PERIOD, abs=1e-15)
    assert fit.steady_span(starts, hops) != pytest.approx(naive, abs=1e-12)


def test_steady_span_rejects_waves_that_disagree():
    starts, hops = line_record()
    hops[-1] = hops[-1] + np.linspace(0, 5e-12, hops[-1].size)
    with pytest.raises(fit.FitError, match="has not settled"):
        fit.steady_span(starts, hops)


def test_steady_span_needs_a_wave_that_arrives():
    starts, hops = line_record(waves=3)
    hops[-1] = hops[-1][:1]
    with pytest.raises(fit.FitError, match="no wave after the first 2"):
        fit.steady_span(starts, hops)


def test_garbled_edge_times_fail():
    starts, hops = line_record()
    hops[3] = hops[3][::-1]
    with pytest.raises(fit.FitError, match="tap 4 edge times are not finite and increasing"):
        fit.steady_span(starts, hops)
    with pytest.raises(fit.FitError, match="start edge times"):
        fit.steady_span([1e-9, np.nan, 3e-9], hops)


def test_monotonic_pools_an_inversion_only():
    assert fit.monotonic([1, 3, 2, 4]) == pytest.approx([1, 2.5, 2.5, 4])
    assert fit.monotonic([1, 2, 3, 4]) == pytest.approx([1, 2, 3, 4])
    with pytest.raises(fit.FitError, match="finite sequence"):
        fit.monotonic([1, np.nan])


def test_largest_fall_in_both_orders():
    assert fit.largest_fall([1, 5, 2]) == pytest.approx(3)
    assert fit.largest_fall([2, 5, 1]) == pytest.approx(4)
    assert fit.largest_fall([1, 2, 3]) == 0


def test_span_against_code_follows_the_dac_steps():
    # bias coordinate falls with code, with a carry step at code 32
    coordinate = np.linspace(0.3, 0.1, 64)
    coordinate[32:] -= 0.01
    codes = (0, 21, 42, 63)
    delays = [200e-12 + 1e-9 * (0.3 - coordinate[code]) for code in codes]
    table = fit.span_against_code(codes, delays, coordinate)
    expected = 200e-12 + 1e-9 * (0.3 - coordinate)
    assert table == pytest.approx(expected, abs=1e-16)
    assert table[32] - table[31] == pytest.approx(1e-9 * (0.2 / 63 + 0.01), rel=1e-6)


def test_span_against_code_rejects_a_delay_that_rises_with_current():
    coordinate = np.linspace(0.3, 0.1, 64)
    delays = [300e-12, 250e-12, 200e-12, 150e-12]
    with pytest.raises(fit.FitError, match="rises by 150.0 ps"):
        fit.span_against_code((0, 21, 42, 63), delays, coordinate)


def test_span_against_code_rejects_missing_points():
    coordinate = np.linspace(0.3, 0.1, 64)
    with pytest.raises(fit.FitError, match="three or more"):
        fit.span_against_code((0, 63), [1e-10, 2e-10], coordinate)
    with pytest.raises(fit.FitError, match="outside the dac sweep"):
        fit.span_against_code((0, 21, 64), [1e-10, 2e-10, 3e-10], coordinate)


def test_affine_recovers_a_line():
    offset, gain, residual = fit.affine([1, 2, 4], [5, 7, 11])
    assert (offset, gain) == pytest.approx((3, 2))
    assert residual == pytest.approx(0, abs=1e-12)
    with pytest.raises(fit.FitError, match="two distinct"):
        fit.affine([1, 1], [2, 3])


def exponential_step(tau, ripple=0.0):
    time_axis = np.linspace(0, 60e-9, 6001)
    rise = np.where(time_axis > 2e-9, 1 - np.exp(-(time_axis - 2e-9) / tau), 0.0)
    wobble = ripple * np.sin(2 * np.pi * time_axis / 2e-9)
    vcp = 0.55 + 2e-3 * rise + wobble
    vcn = 0.65 - 3e-3 * rise - wobble
    return time_axis, vcp, vcn


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_bias_step_has_the_known_time_constant(tau):
    time_axis, vcp, vcn = exponential_step(tau)
    step = fit.bias_step(time_axis, vcp, vcn, 2e-9)
    assert step[0] == [0.0, 0.0]
    assert step[-1][1] == 1.0
    assert fit.time_constant(step) == pytest.approx(tau * 1e9, rel=0.02)


def test_bias_step_removes_the_clock_ripple():
    time_axis, vcp, vcn = exponential_step(3e-9, ripple=0.5e-3)
    step = fit.bias_step(time_axis, vcp, vcn, 2e-9, ripple_period=2e-9)
    # the moving mean lags by half a ripple period
    assert fit.time_constant(step) == pytest.approx(4.0, rel=0.05)


def test_bias_step_fails_on_bad_records():
    time_axis, vcp, vcn = exponential_step(3e-9)
    with pytest.raises(fit.FitError, match="too small to time"):
        fit.bias_step(time_axis, np.full_like(vcp, 0.5), vcn, 2e-9)
    with pytest.raises(fit.FitError, match="both sides"):
        fit.bias_step(time_axis, vcp, vcn, 70e-9)
    time_axis, vcp, vcn = exponential_step(40e-9)
    with pytest.raises(fit.FitError, match="has not settled"):
        fit.bias_step(time_axis, vcp, vcn, 2e-9)


def test_flip_point_in_the_middle_of_the_change():
    skews = np.arange(-5, 6) * 1e-12
    decisions = (skews < 1.5e-12).astype(int)
    flip, width = fit.flip_point(skews, decisions)
    assert flip == pytest.approx(1.5e-12, rel=1e-6)
    assert width == 0


def test_flip_point_of_a_mixed_band():
    skews = np.arange(6) * 1e-12
    flip, width = fit.flip_point(skews, [1, 1, 0, 1, 0, 0])
    assert flip == pytest.approx(2.5e-12, rel=1e-6)
    assert width == pytest.approx(1e-12, rel=1e-6)


def test_flip_point_rejects_an_inverted_or_flat_sweep():
    skews = np.arange(4) * 1e-12
    with pytest.raises(fit.FitError, match="sense is inverted"):
        fit.flip_point(skews, [0, 0, 1, 1])
    with pytest.raises(fit.FitError, match="does not change"):
        fit.flip_point(skews, [1, 1, 1, 1])
    with pytest.raises(fit.FitError, match="0 or 1"):
        fit.flip_point(skews, [1, 2, 0, 0])
    with pytest.raises(fit.FitError, match="skews must rise"):
        fit.flip_point(skews[::-1], [1, 1, 0, 0])


def test_trim_step_keeps_its_sign():
    assert fit.slope([24, 40], [-10e-12, 30e-12]) == pytest.approx(2.5e-12, rel=1e-6)
    assert fit.slope([24, 40], [30e-12, -10e-12]) == pytest.approx(-2.5e-12, rel=1e-6)


def test_metastable_window_from_resolve_times():
    # a latch with 10 ps of regeneration time constant and its flip at 0.03 ps
    skews = np.arange(-30, 31) * 0.1e-12
    resolve = 200e-12 - 10e-12 * np.log(np.abs(skews - 0.03e-12) / 1e-12)
    expected = 2 * np.exp(-0.5) * 1e-12
    found = fit.metastable_window(skews, resolve, 205e-12)
    assert found == pytest.approx(expected, rel=0.05)
    assert fit.metastable_window(skews, resolve, 1e-9) == 0.0


def test_metastable_window_counts_an_unresolved_decision_as_slow():
    skews = np.arange(5) * 1e-12
    resolve = np.array([100e-12, 200e-12, np.nan, 150e-12, 100e-12])
    assert fit.metastable_window(skews, resolve, 1e-9) == pytest.approx(1e-12, rel=1e-6)


def test_metastable_window_rejects_bad_sweeps():
    skews = np.arange(5) * 1e-12
    with pytest.raises(fit.FitError, match="end of the sweep"):
        fit.metastable_window(skews, [2e-9, 1e-10, 1e-10, 1e-10, 1e-10], 1e-9)
    with pytest.raises(fit.FitError, match="more than one flip"):
        fit.metastable_window(skews, [1e-10, 2e-9, 1e-10, 2e-9, 1e-10], 1e-9)
    with pytest.raises(fit.FitError, match="three or more"):
        fit.metastable_window(skews[:2], [1e-10, 1e-10], 1e-9)


def bench_module():
    import importlib.util
    import pathlib
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_result(name, locked=True, multiple=1, cycles=2000, release=100.0, rows=None):
    rows = rows or [[release + 16.0 * i, 0, 0, 32, 0, -500.0, 1, 0, 256] for i in range(40)]
    return {"name": name, "locked": locked, "multiple": multiple, "lock_cycles": cycles,
            "release_ns": release, "trace": rows}


def test_judge_counts_failures_and_the_worst_lock_time():
    bench = bench_module()
    results = {"presets": [run_result("preset_a"), run_result("preset_b", multiple=2)],
               "full": [run_result("auto_250.000", cycles=3100),
                        run_result("auto_500.000", cycles=1800)],
               "bias": [run_result("auto_500.000_b3_c40", release=900.0,
                                   rows=[[900.0 + 16.0 * i, 0, 0, 32, 0, -500.0, 1, 0, 256]
                                         for i in range(20)])]}
    failed, worst, still = bench.judge_runs(results, 1200)
    assert failed == ["preset_b"]
    assert worst == 3100
    assert still == []
    results["full"].reverse()
    assert bench.judge_runs(results, 1200)[1] == 3100


def test_judge_counts_a_run_that_never_locked_as_too_long():
    bench = bench_module()
    results = {"presets": [], "full": [run_result("auto_500.000", locked=False, cycles=-1)],
               "bias": []}
    failed, worst, _ = bench.judge_runs(results, 1200)
    assert failed == ["auto_500.000"]
    assert worst > 4000


def test_judge_reports_a_bias_state_that_still_shows():
    bench = bench_module()
    rows = [[900.0 + 16.0 * i, 0, 0, 32, 0, -500.0, 1, 0, 256] for i in range(20)]
    rows[15][5] = -480.0
    results = {"presets": [], "full": [run_result("auto_500.000")],
               "bias": [run_result("auto_500.000_b7_c63", release=900.0, rows=rows)]}
    assert bench.judge_runs(results, 1200)[2] == ["auto_500.000_b7_c63"]
    short = {"presets": [], "full": [run_result("auto_500.000")],
             "bias": [run_result("auto_500.000_b7_c63", rows=rows[:10])]}
    assert bench.judge_runs(short, 1200)[2] == ["auto_500.000_b7_c63"]


def test_worst_step_finds_the_largest_share_and_the_holes():
    bench = bench_module()
    codes = np.arange(64)
    # band b spans 1.5 to 3.0 ns plus 0.4 ns a band, with a large step at code 40 in band 1
    table = np.array([1.5e-9 + 0.4e-9 * band + 1.5e-9 * codes / 63 for band in range(8)])
    table[1, 41:] += 30e-12
    share, (frequency, band, code), holes = bench.worst_step(table)
    assert band == 1 and code in (40, 41)
    assert share == pytest.approx((1.5e-9 / 63 + 30e-12) * frequency, rel=1e-6)
    assert holes == []
    share, _, holes = bench.worst_step(table[:1])
    assert min(holes) == pytest.approx(250e6)
    assert max(holes) < 1 / table[0][55] < 500e6


def test_wrdata_reader_keeps_the_last_of_repeated_times(tmp_path):
    bench = bench_module()
    (tmp_path / "good.txt").write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n 1e-9 0.3\n 2e-9 0.4\n")
    data = bench.read(tmp_path, "good.txt")
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["v(a)"]) == [0.1, 0.3, 0.4]


def test_wrdata_reader_rejects_garbled_and_missing_files(tmp_path):
    bench = bench_module()
    (tmp_path / "garbled.txt").write_text(" time v(a)\n 0 0.1\n 1e-9 x\n")
    with pytest.raises(bench.BenchError, match="garbled.txt"):
        bench.read(tmp_path, "garbled.txt")
    (tmp_path / "backwards.txt").write_text(" time v(a)\n 2e-9 0.1\n 1e-9 0.2\n")
    with pytest.raises(bench.BenchError, match="time runs backwards"):
        bench.read(tmp_path, "backwards.txt")
    (tmp_path / "headless.txt").write_text(" 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(bench.BenchError, match="header does not match"):
        bench.read(tmp_path, "headless.txt")
    with pytest.raises(bench.BenchError, match="no such wrdata file"):
        bench.read(tmp_path, "missing.txt")


def test_dac_sweep_must_report_every_code(tmp_path):
    bench = bench_module()
    rows = [f" {code} {0.3 + code * 1e-3} {0.7 - code * 1e-3}" for code in range(64)]
    (tmp_path / "dac.txt").write_text(" v-sweep vcp vcn\n" + "\n".join(rows) + "\n")
    vcp, vcn = bench.read_dac(tmp_path)
    assert vcp[63] == pytest.approx(0.363, rel=1e-9)
    assert vcn[0] == pytest.approx(0.7, rel=1e-9)
    del rows[40]
    (tmp_path / "dac.txt").write_text(" v-sweep vcp vcn\n" + "\n".join(rows) + "\n")
    with pytest.raises(bench.BenchError, match="every code once"):
        bench.read_dac(tmp_path)


def test_switching_level_must_sit_at_half_supply():
    bench = bench_module()
    assert bench.check_level("int_level = 0.6001\nint_input = 0.5983\n", "int", 1.2) == 0.5983
    with pytest.raises(bench.BenchError, match="not at its switching point"):
        bench.check_level("int_level = 1.19\nint_input = 0.5983\n", "int", 1.2)
    with pytest.raises(bench.BenchError, match="no figure int_input"):
        bench.check_level("int_level = 0.6\n", "int", 1.2)


def replay_params():
    return {"run": "written by hand as a test case",
            "span_ps": [[1500.0 + 10.0 * code + 300.0 * band for code in range(64)]
                        for band in range(8)],
            "bias_step": [[0.0, 0.0], [2.0, 0.5], [4.0, 1.0]],
            "pd_offset_ps": 0.0, "pd_trim_step_ps": 2.5, "pd_window_ps": 0.0,
            "phase_error_ps": [0.0] * 32, "duty": 0.5}


def test_replay_follows_the_bias_from_its_starting_state():
    bench = bench_module()
    params = replay_params()
    # 500 MHz, bias state band 7 code 63 (4.23 ns), the sequencer runs from the fourth update
    # at band 0 code 0 (1.5 ns), and the bias step is over 4 ns after it
    case = bench.auto_case(500e6, 20, (7, 63))
    rows = [[100.0 + 16.0 * i, 0, 0, 32, 0, 0.0, 0, 0, 256 if i >= 3 else 0] for i in range(8)]
    result = {"first_state": [0, 0, 32, 0], "release_ns": 90.0, "trace": rows}
    drives, draws = bench.replay(params, case, result)
    assert draws == 0
    assert len(drives) == 9
    errors = [error for _, _, error in drives]
    assert errors[:4] == pytest.approx([2230.0] * 4)
    assert errors[5:] == pytest.approx([-500.0] * 4)
    # a long line reads late (dec 0) and a short one early (dec 1)
    assert [dec for dec, _, _ in drives] == [0] * 4 + [1] * 5


def test_first_drive_groups_states_and_leaves_the_window_out():
    bench = bench_module()
    params = replay_params()
    first = [0, 0, 32, 0]
    # codes 0 and 10 of band 0 both read short of 2 ns with one pattern
    assert bench.first_drive(params, 500e6, first, (0, 0)) == \
        bench.first_drive(params, 500e6, first, (0, 10))
    assert bench.first_drive(params, 500e6, first, (0, 0)) != \
        bench.first_drive(params, 500e6, first, (7, 63))
    params["pd_window_ps"] = 50.0
    # band 0 code 50 is exactly one period long, inside the window
    assert bench.first_drive(params, 500e6, first, (0, 50)) is None


def test_kick_points_carry_the_charge_after_the_hook():
    bench = bench_module()
    text = bench.kick_points([(2e-9, 0.25e-15), (4e-9, 0.5e-15)], 6e-9, 1e-9)
    values = np.array([float(word) for word in text.split()]).reshape(-1, 2)
    assert list(values[:2, 0]) == [0.0, 1e-9]
    assert values[-1, 0] == pytest.approx(6e-9)
    assert np.all(values[[0, 1, -1], 1] == 0.0)
    first, second = values[2:6], values[6:10]
    for corners, charge in ((first, 0.25e-15), (second, 0.5e-15)):
        area = np.sum(np.diff(corners[:, 0]) * (corners[1:, 1] + corners[:-1, 1]) / 2)
        assert area == pytest.approx(charge, rel=1e-5)
    assert first[:, 0].mean() == pytest.approx(2e-9)
    with pytest.raises(bench.BenchError, match="before the run is altered"):
        bench.kick_points([(1.005e-9, 0.25e-15)], 6e-9, 1e-9)
    with pytest.raises(bench.BenchError, match="overlap"):
        bench.kick_points([(2e-9, 0.25e-15), (2.01e-9, 0.25e-15)], 6e-9, 1e-9)


def test_stop_inside_tran_is_forgiven_once():
    from common import control_failure
    bench = bench_module()
    pause = ("1 : condition met: stop  when time > 1.885e-08\n"
             "doAnalyses: Too many iterations without convergence\n\n"
             "tran simulation interrupted\n")
    done = "kick_done = 1\n"
    assert control_failure(pause + done, bench.STOPPED, "kick_done") is None
    assert control_failure(pause + "Error: no such vector\n" + done, bench.STOPPED,
                           "kick_done") is not None
    assert control_failure(pause + pause + done, bench.STOPPED, "kick_done") is not None
    assert control_failure(pause, bench.STOPPED, "kick_done") == \
        "the control block did not finish"


RC_DECK = "* kicked rc\nik 0 n pwl({points})\nr1 n 0 1k\nc1 n 0 1p\n"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_session_alters_a_paused_run_with_the_kick_as_breakpoints(tmp_path):
    bench = bench_module()
    stop, hook, kick = 6e-9, 2.9e-9, [(3e-9, 1e-12)]
    runner = bench.Runner(tmp_path)

    def steps(session):
        session.send(["stop when time > 2e-9", "tran 1p 6n 0 50p"])
        session.send(["delete all", f"alter @ik[pwl] = [ {bench.kick_points(kick, stop, hook)} ]",
                      "resume"])
        session.send(["let peak = maximum(v(n))", 'echo "peak = $&peak"',
                      'echo "rc_done = 1"'])

    runner.submit_session("rc", RC_DECK.format(points=bench.kick_points([], stop, hook))
                          + ".end\n", steps).result()
    altered = bench.figure((tmp_path / "rc.log").read_text(), "peak")
    whole = tmp_path / "whole.sp"
    whole.write_text(RC_DECK.format(points=bench.kick_points(kick, stop, hook))
                     + '.control\ntran 1p 6n 0 50p\nlet peak = maximum(v(n))\n'
                       'echo "peak = $&peak"\n.endc\n.end\n')
    text, _ = bench.run_ngspice(whole)
    # 1 pC into 1 pF, less the decay through 1 kohm over the 15 ps pulse
    assert altered == pytest.approx(0.99, abs=0.01)
    assert altered == pytest.approx(bench.figure(text, "peak"), rel=1e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_session_that_does_not_finish_fails(tmp_path):
    bench = bench_module()
    runner = bench.Runner(tmp_path)
    deck = RC_DECK.format(points="0 0 1n 0") + ".end\n"
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        runner.submit_session("rc", deck, lambda session: session.send(["op"])).result()
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        runner.submit_session("bad", deck, lambda session: session.send(
            ["alter @nothere[pwl] = [ 0 0 ]", 'echo "bad_done = 1"'])).result()


KICK_CROSSINGS = {"xrx.mid": 55.8e-12, "clk_rx": 139.8e-12, "xinterp.xcell_a.mid": 246.5e-12,
                  "xinterp.a": 404.0e-12, "rin0": 509.3e-12, "line1_mid": 613.7e-12,
                  "k1": 744.7e-12, "k2": 991.0e-12}


def kick_reference(path, bench, ramp=100e-12, end=None):
    """Settling waves in which every node crosses half supply at its own delay after the
    wave's start, on linear ramps of the given 0 to 100% time."""
    starts = bench.wave_starts(bench.KICK_SETTLE_WAVES)
    end = end or starts[-1] + 1.8e-9
    time_axis = np.arange(0.0, end, 1e-12)
    senses = {node: edge for node, edge in bench.KICK_NODES.values()}
    columns = []
    for node, delay in KICK_CROSSINGS.items():
        level = np.zeros_like(time_axis)
        for start in starts:
            up = np.clip((time_axis - (start + delay - ramp / 2)) / ramp, 0, 1)
            down = np.clip((time_axis - (start + delay + bench.KICK_PERIOD / 2 - ramp / 2))
                           / ramp, 0, 1)
            level += up - down
        columns.append(1.2 * (1 - level) if senses.get(node) == "fall" else 1.2 * level)
    header = " time " + " ".join(KICK_CROSSINGS) + "\n"
    rows = np.column_stack([time_axis] + columns)
    path.write_text(header + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_kicks_sweep_each_transition_of_the_last_settling_wave(tmp_path):
    bench = bench_module()
    kick_reference(tmp_path / "kick_reference.txt", bench)
    placed = bench.place_kicks(tmp_path, 1.2)
    # 10 to 90% spans 80 ps of the ramp, widened by 30% of it on each side
    assert placed["offsets"]["int_a"] == pytest.approx(
        np.linspace(-64e-12, 64e-12, bench.KICKS_PER_NODE), abs=0.1e-12)
    first = bench.wave_starts(bench.KICK_SETTLE_WAVES + 1)[-1]
    moments = [moment for moment, _ in placed["kicks"]["rx_mid"]]
    assert moments[0] == pytest.approx(first + 55.8e-12 - 64e-12, abs=0.1e-12)
    assert np.diff(moments) == pytest.approx(bench.KICK_PERIOD + 128e-12 / 3, abs=0.1e-12)
    assert placed["waves"][("rx_mid", "int_rin0")] == [8, 9, 10, 11]
    assert placed["waves"][("int_a",)] == [20, 21, 22, 23]
    assert [moment for moment, _ in placed["kicks"]["int_rin0"]][0] == \
        pytest.approx(first + 509.3e-12 - 64e-12, abs=0.1e-12)


def test_kicks_refuse_a_cut_record_and_overlapping_windows(tmp_path):
    bench = bench_module()
    last = bench.wave_starts(bench.KICK_SETTLE_WAVES)[-1]
    kick_reference(tmp_path / "kick_reference.txt", bench, end=last + 0.7e-9)
    with pytest.raises(bench.BenchError, match="did not reach the last cell"):
        bench.place_kicks(tmp_path, 1.2)
    kick_reference(tmp_path / "kick_reference.txt", bench, ramp=300e-12)
    with pytest.raises(bench.BenchError, match="cannot share a wave"):
        bench.place_kicks(tmp_path, 1.2)
    (tmp_path / "kick_reference.txt").unlink()
    with pytest.raises(bench.BenchError, match="no such wrdata file"):
        bench.place_kicks(tmp_path, 1.2)


# line cells of the model bench

UNIT_NETLIST = """* unit, extracted by Magic
.subckt unit in tap chain vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd vss
X0 xcell_mid in xcell_sn1 vss sg13_lv_nmos w=4u l=0.13u
.ends
"""


def test_line_cell_connects_its_tap_and_a_chain_end_of_its_own(tmp_path):
    bench = bench_module()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(UNIT_NETLIST)
    env = {"SIGNOFF_NETLIST": str(netlist)}
    line = bench.cell_line(env, "xline1", "rin0", "k1", "_3", vcn="vcn2")
    assert line == "xline1 rin0 k1 xline1_chain vcp vcn2 b0_3 b1_3 b2_3 bb0_3 bb1_3 bb2_3 vdd 0 unit"
    assert bench.mid_alias(env, "line1_mid", "xline1") == "vline1_mid line1_mid xline1.xcell_mid 0"
    netlist.write_text(UNIT_NETLIST.replace(" chain ", " spare "))
    with pytest.raises(bench.BenchError, match="spare"):
        bench.cell_line(env, "xline1", "rin0", "k1")
    netlist.write_text(UNIT_NETLIST.replace("unit", "dcell"))
    with pytest.raises(bench.BenchError):
        bench.cell_line(env, "xline1", "rin0", "k1")
