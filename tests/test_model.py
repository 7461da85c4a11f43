import copy
import math
import random
from pathlib import Path

import numpy as np
import pytest

from model import judge
from model.detector import decide, fold
from model.harness import CaseError, check_case
from model.line import Bias, pattern, span_at
from model.params import ParameterError, check, load
from model.plant import Plant

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2000.0


def params(**changes):
    base = {
        "run": "written by hand as a test case",
        "span_ps": [[1500.0 + 10.0 * code + 300.0 * band for code in range(64)]
                    for band in range(8)],
        "bias_step": [[0.0, 0.0], [2.0, 0.5], [4.0, 0.75], [8.0, 1.0]],
        "pd_offset_ps": 0.0,
        "pd_trim_step_ps": 2.5,
        "pd_window_ps": 0.0,
        "phase_error_ps": [0.0] * 32,
        "duty": 0.5,
    }
    base.update(changes)
    return check(base)


# line and bias
def test_span_exactly_one_period_reads_no_error():
    flat = params(span_ps=[[PERIOD] * 64] * 8)
    plant = Plant(flat, bias_code=20)
    _, _, error = plant.edge(100.0, PERIOD, 32, 0)
    assert error == 0.0


def test_span_follows_code_and_band():
    row = params()["span_ps"][2]
    assert span_at(row, 10.0) == 2200.0
    assert span_at(row, 10.5) == 2205.0
    assert span_at(row, -3.0) == 2100.0
    assert span_at(row, 70.0) == 2730.0


def test_bias_step_reaches_target():
    bias = Bias(params()["bias_step"], 0)
    bias.set_code(10.0, 8)
    assert bias.code_at(10.0) == 0.0
    assert bias.code_at(12.0) == pytest.approx(4.0)
    assert bias.code_at(14.0) == pytest.approx(6.0)
    assert bias.code_at(18.0) == 8.0
    assert bias.code_at(100.0) == 8.0


def test_bias_superposes_steps():
    bias = Bias(params()["bias_step"], 20)
    bias.set_code(0.0, 28)
    bias.set_code(2.0, 24)
    assert bias.code_at(4.0) == pytest.approx(20 + 8 * 0.75 - 4 * 0.5)
    assert bias.code_at(20.0) == 24.0


def test_bias_rejects_time_running_back():
    bias = Bias(params()["bias_step"], 0)
    bias.code_at(5.0)
    with pytest.raises(ValueError, match="after 5.0 ns"):
        bias.set_code(4.0, 3)


# detector
def test_swap_inverts_decision():
    quiet = params()
    rng = random.Random(1)
    assert decide(-10.0, 0, 32, PERIOD, quiet, rng) == 1
    assert decide(+10.0, 0, 32, PERIOD, quiet, rng) == 0
    assert decide(-10.0, 1, 32, PERIOD, quiet, rng) == 0
    assert decide(+10.0, 1, 32, PERIOD, quiet, rng) == 1


def test_offset_and_trim_move_the_threshold():
    offset = params(pd_offset_ps=20.0, pd_trim_step_ps=2.5)
    rng = random.Random(1)
    assert decide(19.0, 0, 32, PERIOD, offset, rng) == 1
    assert decide(21.0, 0, 32, PERIOD, offset, rng) == 0
    assert decide(21.0, 0, 34, PERIOD, offset, rng) == 1
    assert decide(26.0, 0, 34, PERIOD, offset, rng) == 0
    assert decide(-21.0, 1, 32, PERIOD, offset, rng) == 0
    assert decide(-19.0, 1, 32, PERIOD, offset, rng) == 1


def test_window_is_random_inside_and_seeded():
    noisy = params(pd_window_ps=4.0)
    rng_a, rng_b, rng_c = random.Random(7), random.Random(7), random.Random(8)
    first = [decide(1.0, 0, 32, PERIOD, noisy, rng_a) for _ in range(200)]
    second = [decide(1.0, 0, 32, PERIOD, noisy, rng_b) for _ in range(200)]
    other = [decide(1.0, 0, 32, PERIOD, noisy, rng_c) for _ in range(200)]
    assert first == second
    assert first != other
    assert 60 < sum(first) < 140
    rng = random.Random(7)
    assert {decide(-2.5, 0, 32, PERIOD, noisy, rng) for _ in range(200)} == {1}
    assert {decide(+2.5, 0, 32, PERIOD, noisy, rng) for _ in range(200)} == {0}


def test_whole_period_reads_as_none():
    quiet = params()
    rng = random.Random(1)
    assert fold(PERIOD + 5.0, PERIOD, 0.5) == pytest.approx(5.0)
    assert decide(PERIOD + 5.0, 0, 32, PERIOD, quiet, rng) == 0
    assert decide(PERIOD - 5.0, 0, 32, PERIOD, quiet, rng) == 1
    assert decide(-0.6 * PERIOD, 0, 32, PERIOD, quiet, rng) == 0


# harmonic pattern
def test_phase_delay_is_its_share_of_the_span():
    from model.line import phase_delay
    errors = [0.0] * 32
    errors[0], errors[16] = 3.0, 10.0
    assert phase_delay(16, PERIOD, [0.0] * 32) == PERIOD / 2
    assert phase_delay(16, PERIOD, errors) == PERIOD / 2 + 7.0
    assert phase_delay(4, 2 * PERIOD, [0.0] * 32) == PERIOD / 4


def test_pattern_at_one_period():
    bits = pattern(PERIOD, PERIOD, [0.0] * 32, 0.5)
    assert [(bits >> i) & 1 for i in range(8)] == [0, 0, 0, 0, 1, 1, 1, 1]
    assert bits == 0xF0


def test_pattern_at_two_periods_differs():
    bits = pattern(2 * PERIOD, PERIOD, [0.0] * 32, 0.5)
    assert [(bits >> i) & 1 for i in range(8)] == [0, 0, 1, 1, 0, 0, 1, 1]


def test_pattern_follows_phase_error():
    errors = [0.0] * 32
    errors[14] = +0.07 * PERIOD
    errors[18] = -0.07 * PERIOD
    bits = pattern(PERIOD, PERIOD, errors, 0.5)
    assert [(bits >> i) & 1 for i in range(8)] == [0, 0, 0, 1, 0, 1, 1, 1]


# parameters
def test_nominal_case_set_loads():
    loaded = load(ROOT / "tests" / "cases" / "model_nominal.json")
    assert len(loaded["span_ps"]) == 8


@pytest.mark.parametrize("key", ["span_ps", "bias_step", "pd_offset_ps", "duty", "run"])
def test_missing_parameter_is_named(key):
    base = copy.deepcopy(params())
    del base[key]
    with pytest.raises(ParameterError, match=f"missing parameter {key}"):
        check(base)


@pytest.mark.parametrize("change, message", [
    ({"span_ps": [[1000.0] * 63] + [[1000.0] * 64] * 7}, r"span_ps\[0\] must hold 64"),
    ({"span_ps": [[1000.0] * 64] * 7}, "span_ps must hold 8 bands"),
    ({"span_ps": [[1000.0 - code for code in range(64)]] * 8}, r"span_ps\[0\] falls"),
    ({"pd_offset_ps": "20"}, "pd_offset_ps is not a number"),
    ({"pd_window_ps": math.nan}, "pd_window_ps is not finite"),
    ({"phase_error_ps": [0.0] * 31}, "phase_error_ps must hold 32"),
    ({"bias_step": [[1.0, 0.0], [5.0, 1.0]]}, "must start at t = 0"),
    ({"bias_step": [[0.0, 0.0], [5.0, 0.5]]}, "from fraction 0 to 1"),
    ({"bias_step": [[0.0, 0.0], [0.0, 1.0]]}, "times must rise"),
    ({"duty": 1.5}, "duty must lie between 0 and 1"),
    ({"pd_trim_step_ps": 0.0}, "pd_trim_step_ps must not be zero"),
])
def test_garbled_parameter_is_named(change, message):
    base = copy.deepcopy(params())
    base.update(change)
    with pytest.raises(ParameterError, match=message):
        check(base)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "set.json"
    path.write_text('{"run": "x", ')
    with pytest.raises(ParameterError, match="is not JSON"):
        load(path)
    with pytest.raises(ParameterError, match="cannot read"):
        load(tmp_path / "absent.json")


def test_case_without_update_count_fails():
    with pytest.raises(CaseError, match="missing max_updates"):
        check_case({"name": "a", "mode": "auto", "freq_hz": 5e8}, 0)
    with pytest.raises(CaseError, match="preset band missing"):
        check_case({"name": "b", "mode": "preset", "freq_hz": 5e8, "max_updates": 9,
                    "code": 3, "trim": 32}, 0)
    with pytest.raises(CaseError, match="c: preset code must be an integer from 0 to 63"):
        check_case({"name": "c", "mode": "preset", "freq_hz": 5e8, "max_updates": 9,
                    "band": 1, "code": 64, "trim": 32}, 0)
    with pytest.raises(CaseError, match="d: freq_hz must be a positive number"):
        check_case({"name": "d", "mode": "auto", "freq_hz": "5e8", "max_updates": 9}, 0)


def test_case_numbers_become_plain():
    class Wide(int):
        pass
    case = check_case({"name": "e", "mode": "preset", "freq_hz": 500_000_000, "max_updates": 9,
                       "band": Wide(1), "code": 3, "trim": 32, "bias_code": 3}, 0)
    assert type(case["band"]) is int and type(case["freq_hz"]) is float
    assert type(case["bias_code"]) is float


# judgements
def record(errors, decisions, locks, swaps=None, start_ns=0.0):
    swaps = swaps or [0] * len(errors)
    return [[start_ns + 16.0 * i, 20, 0, 32, swap, error, dec, lock, 0]
            for i, (error, dec, lock, swap) in enumerate(zip(errors, decisions, locks, swaps))]


def dithering(count, lock_from):
    errors = [(-4.0 if i % 4 < 2 else 4.0) for i in range(count)]
    decisions = [1 if error < 0 else 0 for error in errors]
    locks = [1 if i >= lock_from else 0 for i in range(count)]
    return record(errors, decisions, locks)


def test_good_lock_is_judged_locked():
    trace = dithering(64, 20)
    assert judge.locked(trace, PERIOD, 16)
    assert judge.multiple(trace, PERIOD) == 1
    assert judge.lock_cycles(trace, PERIOD, 0.0) == round(20 * 16.0 * 1000 / PERIOD)


def test_stuck_decision_is_not_locked():
    trace = dithering(64, 20)
    for row in trace:
        row[judge.DEC] = 1
    assert not judge.locked(trace, PERIOD, 16)


def test_inverted_decision_is_not_locked():
    count = 64
    errors = [-50.0 - 12.0 * i for i in range(count)]
    decisions = [0] * count
    trace = record(errors, decisions, [1] * count)
    for i, row in enumerate(trace):
        row[judge.DEC] = i % 2
    assert not judge.locked(trace, PERIOD, 16)


def test_lock_at_two_periods_is_not_locked():
    trace = dithering(64, 20)
    for row in trace:
        row[judge.ERROR] += PERIOD
    assert judge.multiple(trace, PERIOD) == 2
    assert not judge.locked(trace, PERIOD, 16)


def test_lock_cycles_counts_the_last_lock():
    trace = dithering(300, 20)
    for row in trace[40:260]:
        row[judge.LOCK] = 0
    assert judge.lock_cycles(trace, PERIOD, 0.0) == round(260 * 16.0 * 1000 / PERIOD)
    trace[-1][judge.LOCK] = 0
    assert judge.lock_cycles(trace, PERIOD, 0.0) == -1
    assert not judge.locked(trace, PERIOD, 16)


def test_lock_dropped_inside_hold_is_not_locked():
    trace = dithering(64, 20)
    trace[-5][judge.LOCK] = 0
    assert not judge.locked(trace, PERIOD, 16)


def test_malformed_trace_fails():
    with pytest.raises(judge.RecordError, match="empty trace"):
        judge.locked([], PERIOD, 16)
    with pytest.raises(judge.RecordError, match="has 6 columns"):
        judge.multiple([[0.0, 1, 0, 32, 0, 3.0]], PERIOD)


# harness around the logic, in Icarus
@pytest.fixture(scope="module")
def harness_results(tmp_path_factory):
    from model.harness import run_cases
    nominal = load(ROOT / "tests" / "cases" / "model_nominal.json")
    short = dict(nominal, span_ps=[[1500.0] * 64] * 8)
    cases = [
        {"name": "near_lock", "mode": "preset", "start": "test_start", "freq_hz": 500e6,
         "band": 1, "code": 33, "trim": 32, "bias_code": 33, "max_updates": 400, "seed": 3},
        {"name": "always_short", "mode": "preset", "start": "test_start", "freq_hz": 500e6,
         "band": 1, "code": 33, "trim": 32, "max_updates": 400, "seed": 3, "params": short},
        {"name": "too_few_updates", "mode": "preset", "start": "test_start", "freq_hz": 500e6,
         "band": 1, "code": 33, "trim": 32, "max_updates": 20, "seed": 3},
        {"name": "bias_held", "mode": "auto", "freq_hz": 500e6, "bias_code": 63, "bias_band": 7,
         "bias_start": "running", "max_updates": 80, "seed": 3},
        {"name": "primed", "mode": "preset", "start": "test_start", "freq_hz": 500e6,
         "band": 1, "code": 33, "trim": 32, "bias_code": 33, "max_updates": 6, "seed": 3,
         "preload": 2},
    ]
    work = tmp_path_factory.mktemp("harness")
    results = run_cases(nominal, cases, work, simulator="icarus")
    return {result["name"]: result for result in results}


def test_harness_locks_near_lock(harness_results):
    result = harness_results["near_lock"]
    assert result["locked"] and result["multiple"] == 1 and not result["exhausted"]
    assert 0 < result["lock_cycles"] < 4000
    first = result["trace"][0]
    assert first[judge.CODE] == 33 and first[judge.BAND] == 1
    assert first[judge.ERROR] == pytest.approx(span_at(load(
        ROOT / "tests" / "cases" / "model_nominal.json")["span_ps"][1], 33) - PERIOD, abs=0.01)


def test_harness_pipeline_is_three_edges(harness_results):
    trace = harness_results["near_lock"]["trace"]
    assert [row[judge.CODE] for row in trace[:4]] == [33, 33, 34, 35]
    assert trace[0][judge.DEC] == 1


def test_harness_preloaded_decisions_act_at_the_first_two_edges(harness_results):
    # the short decision taken at code 33 acts three edges after it, as in near_lock
    primed = [row[judge.CODE] for row in harness_results["primed"]["trace"][:4]]
    plain = [row[judge.CODE] for row in harness_results["near_lock"]["trace"][:4]]
    assert primed == [34, 35, 36, 37] and plain == [33, 33, 34, 35]


def test_preload_needs_a_test_start():
    with pytest.raises(CaseError, match="only a test_start run preloads decisions"):
        check_case({"name": "p", "mode": "auto", "freq_hz": 5e8, "max_updates": 9,
                    "preload": 2}, 0)
    with pytest.raises(CaseError, match="preload must be an integer from 0 to 2"):
        check_case({"name": "q", "mode": "preset", "start": "test_start", "freq_hz": 5e8,
                    "max_updates": 9, "band": 1, "code": 3, "trim": 32, "preload": 3}, 0)


def test_harness_never_locks_a_short_line(harness_results):
    result = harness_results["always_short"]
    assert not result["locked"] and result["lock_cycles"] == -1
    assert result["search_failed"]
    assert not any(row[judge.LOCK] for row in result["trace"])


def test_harness_holds_the_bias_until_the_logic_runs(harness_results):
    spans = load(ROOT / "tests" / "cases" / "model_nominal.json")["span_ps"]
    trace = harness_results["bias_held"]["trace"]
    first = next(i for i, row in enumerate(trace) if row[judge.FLAGS] >> 8 & 1)
    assert first > 20
    assert trace[first - 1][judge.ERROR] == pytest.approx(spans[7][63] - PERIOD, abs=0.01)
    assert trace[first + 2][judge.ERROR] == pytest.approx(spans[0][0] - PERIOD, abs=0.5)


def test_harness_counts_out_a_short_run(harness_results):
    result = harness_results["too_few_updates"]
    assert result["exhausted"] and not result["locked"] and result["updates"] == 20


# logic bench verdicts
def load_bench(name, file):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / file)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load_bench("logic_bench", "logic.py")


def bench_result(trace, **changes):
    result = {"locked": True, "multiple": 1, "lock_cycles": 2000, "exhausted": False,
              "search_failed": False, "trim_limit": False, "code": 30, "band": 1, "trim": 26,
              "updates": len(trace), "reads": [], "trace": trace}
    result.update(changes)
    return result


def running(trace, code=30, band=1):
    for row in trace:
        row[judge.FLAGS] |= 1 << 8
        row[judge.CODE], row[judge.BAND] = code, band
    return trace


CASE = {"name": "c", "max_updates": 1000, "code": 30, "band": 1, "freq_hz": 500e6}


def test_bench_passes_a_good_lock(bench):
    assert bench.locked_in_range(bench_result(dithering(64, 20)), CASE) == []


@pytest.mark.parametrize("change, message", [
    ({"exhausted": True}, "ran out"),
    ({"locked": False}, "not locked"),
    ({"multiple": 2}, "2 periods"),
    ({"lock_cycles": 4100}, "over 4000"),
    ({"code": 58}, "outside 8 to 55"),
])
def test_bench_lock_verdict_fails(bench, change, message):
    misses = bench.locked_in_range(bench_result(dithering(64, 20), **change), CASE)
    assert any(message in miss for miss in misses)


def test_bench_search_verdict_fails_on_a_claimed_lock(bench):
    result = bench_result(dithering(64, 20), search_failed=True)
    assert any("lock claimed" in miss for miss in bench.search_fails(result, CASE))
    quiet = dithering(64, 200)
    failed = bench_result(quiet, search_failed=True, locked=False, lock_cycles=-1)
    assert bench.search_fails(failed, CASE) == []
    searching = bench_result(quiet, locked=False, lock_cycles=-1)
    assert any("not raised" in miss for miss in bench.search_fails(searching, CASE))


def test_bench_trim_limit_verdict_fails_inside_the_range(bench):
    result = bench_result(dithering(64, 200), trim_limit=True, trim=40)
    assert any("not at a range end" in miss for miss in bench.trim_ends(result, CASE))


def test_bench_held_mean_verdict_fails_on_a_moving_trim(bench):
    trace = dithering(64, 20)
    for i, row in enumerate(trace):
        row[judge.SWAP] = i % 2 if i < 40 else 0
        row[judge.TRIM] = 25 + i % 3 if i < 40 else 25 + i % 2
        row[judge.FLAGS] |= (1 << 2) if i >= 40 else 0
    case = dict(CASE, params={"pd_offset_ps": 20.0, "pd_trim_step_ps": 2.7})
    assert any("moves after trim_done" in miss
               for miss in bench.trim_held_mean(bench_result(trace), case))
    for row in trace[40:]:
        row[judge.TRIM] = 25
    assert bench.trim_held_mean(bench_result(trace), case) == []


def test_bench_preset_verdict_fails_on_an_auto_start(bench):
    assert bench.preset_lock(bench_result(running(dithering(64, 20))), CASE) == []
    auto = bench_result(running(dithering(64, 20), code=0, band=0))
    assert any("did not start from the preset" in miss for miss in bench.preset_lock(auto, CASE))


def test_bench_outage_verdict_fails_on_a_frozen_lock(bench):
    reads = [{"label": "before", "t_ns": 10.0, "irq": 0, "fields": {"lock": 1, "ref_lost": 0}},
             {"label": "outage", "t_ns": 20.0, "irq": 1,
              "fields": {"lock": 1, "ref_lost": 1, "loss_of_lock": 1, "ref_wait": 1}},
             {"label": "events", "t_ns": 21.0, "irq": 1,
              "fields": {"lock": 1, "ref_lost": 1, "loss_of_lock": 1}}]
    result = bench_result(running(dithering(64, 20), code=0, band=0), reads=reads)
    misses = bench.reference_loss(result, CASE)
    assert misses == ["STATUS in the outage: lock 1 not 0"]


# register description
def test_register_fields_pack_with_reset_values():
    from model.harness import register_map
    from model.registers import RegisterError, Registers
    registers = Registers(register_map())
    assert registers.offset("STATUS") == 0x04
    assert registers.pack("CTRL", {"mode": 1, "start": 1}) == 0x2B
    assert registers.unpack("LOOP", 0xF01A0523) == {"code": 0x23, "band": 5, "trim": 0x1A,
                                                    "pattern": 0xF0}
    with pytest.raises(RegisterError, match="CTRL has no field go"):
        registers.pack("CTRL", {"go": 1})
    with pytest.raises(RegisterError, match="no register SPEED"):
        registers.offset("SPEED")
    with pytest.raises(ValueError, match="does not fit 3 bits"):
        registers.pack("PRESET", {"band": 8})


def test_harness_reports_a_broken_build(tmp_path):
    from model.harness import HarnessError, run_cases
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "tidal_logic.sv").write_text("module tidal_logic (input logic clk_div\n")
    case = {"name": "a", "mode": "preset", "start": "test_start", "freq_hz": 5e8,
            "band": 1, "code": 33, "trim": 32, "max_updates": 10}
    with pytest.raises(HarnessError, match="icarus build failed"):
        run_cases(params(), [case], tmp_path / "work", simulator="icarus", rtl=rtl)


def test_harness_needs_registers_for_an_rst_n_start(tmp_path):
    from model.harness import run_cases
    case = {"name": "a", "mode": "auto", "freq_hz": 5e8, "max_updates": 10}
    with pytest.raises(CaseError, match="need rtl/registers.toml"):
        run_cases(params(), [case], tmp_path, registers=tmp_path / "absent.toml")


def test_harness_reuses_only_a_build_of_its_own(tmp_path):
    from model.harness import HarnessError, run_cases
    case = {"name": "a", "mode": "preset", "start": "test_start", "freq_hz": 5e8,
            "band": 1, "code": 33, "trim": 32, "max_updates": 10}
    with pytest.raises(HarnessError, match="no icarus build"):
        run_cases(params(), [case], tmp_path, simulator="icarus", build=False)


def test_harness_reports_the_state_at_release(harness_results):
    # code, band, trim and swap, with the preset already in force
    assert harness_results["near_lock"]["first_state"] == [33, 1, 32, 0]


# model bench decks and paused runs
@pytest.fixture(scope="module")
def model_bench():
    return load_bench("model_bench", "model.py")


def test_clock_corners_are_the_deck_text(model_bench):
    lines = model_bench.clock_pwl("clk", "clk_in", 1.2, 4e-9, 10e-9)
    assert lines[0] == ("vclk clk_src 0 pwl(0.000000e+00 0 4.000000e-09 0 4.100000e-09 1.2 "
                        "6.000000e-09 1.2 6.100000e-09 0 8.000000e-09 0 8.100000e-09 1.2 "
                        "1.000000e-08 1.2 1.010000e-08 0)")
    points = model_bench.clock_points(1.2, 4e-9, 10e-9)
    assert model_bench.corners_after(points, 6e-9, 10e-9) == [6e-9, 6.1e-9, 8e-9, 8.1e-9]


def test_pause_past_a_corner_merges_into_it(model_bench):
    for corner, step_cap in ((1.8e-8, 80e-12), (5.4e-8, 10e-12), (2.7e-8, 36e-12)):
        moment = float(model_bench.past_corner(corner))
        # later than the corner by many ulps, inside ngspice's minimum break of 1e-10 caps
        assert corner < moment < corner + 1e-10 * step_cap
        assert moment - corner > 8 * math.ulp(corner)


PAUSE = ("1 : condition met: stop  when time > 1.885e-08\n"
         "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n")
# a pause after resume names no analysis
RESUMED = ("2 : condition met: stop  when time > 5.4e-08\n"
           "doAnalyses: Too many iterations without convergence\nsimulation interrupted\n")


def test_session_log_forgives_the_pauses_it_asked_for(model_bench):
    from common import control_failure
    text = PAUSE + RESUMED + RESUMED + "kick_done = 1\n"
    assert control_failure(model_bench.session_log(text, 3), model_bench.STOPPED,
                           "kick_done") is None
    assert control_failure(model_bench.session_log(text, 2), model_bench.STOPPED,
                           "kick_done") is not None


class PathRun:
    """A stand-in for ngspice that writes the taps of a path up to each pause."""

    def __init__(self, work, arrivals, stop):
        self.work = work
        self.moments = []
        self.time = np.arange(0.0, stop, 5e-12)
        self.taps = {}
        for index, name in enumerate(["o4", "o8", "o12", "o16", "o20", "o24", "o28", "o32", "o36"]):
            level = np.zeros_like(self.time)
            for start, span in arrivals:
                rise = start + span * index / 8
                level[(self.time >= rise) & (self.time < rise + 0.8e-9)] = 1.2
            self.taps[name] = level

    def run(self, start, moment, output):
        self.moments.append(moment)
        end = self.time.size if moment is None else np.searchsorted(self.time, float(moment)) + 1
        name = output[-1].split()[1]
        columns = [self.time[:end]] + [self.taps[tap][:end] for tap in self.taps]
        np.savetxt(self.work / name, np.column_stack(columns),
                   header=" ".join(["time"] + list(self.taps)), comments="")


def test_path_run_pauses_just_past_the_second_steady_wave(model_bench, tmp_path):
    period, estimate = 2e-9, 2e-9
    setting = model_bench.path_setting(1.2, period, estimate)
    # o4 rises 1.2 ns after each falling clock edge, and a wave crosses in 2.1 ns
    arrivals = [((k + 1.5) * period + 1.2e-9, 2.1e-9) for k in range(6)]
    run = PathRun(tmp_path, arrivals, setting[0])
    model_bench.run_path(run, tmp_path, 1.2, (0, 8, period, estimate), setting)
    starts, spans = model_bench.path_waves(tmp_path, 0, 8, 1.2)
    assert spans == pytest.approx([2.1e-9, 2.1e-9], abs=5e-12)
    # clock corners until the first wave is in, then a period and a tenth after it
    assert float(run.moments[-1]) == pytest.approx(8.2e-9 + 2.1e-9 + 1.1 * period, abs=5e-12)
    assert all(float(moment) >= 4 * period for moment in run.moments)
    assert None not in run.moments


def test_path_run_goes_on_when_the_second_wave_is_late(model_bench, tmp_path):
    period, estimate = 2e-9, 2e-9
    setting = model_bench.path_setting(1.2, period, estimate)
    arrivals = [((k + 1.5) * period + 1.2e-9, 2.1e-9 + (0.5e-9 if k == 3 else 0.0))
                for k in range(6)]
    run = PathRun(tmp_path, arrivals, setting[0])
    model_bench.run_path(run, tmp_path, 1.2, (0, 8, period, estimate), setting)
    _, spans = model_bench.path_waves(tmp_path, 0, 8, 1.2)
    assert spans.size == 2 and float(run.moments[-1]) > 8.2e-9 + 2.1e-9 + 1.1 * period


def test_stage_noise_takes_its_level_from_the_first_noise(model_bench):
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "header.spice",
           "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt"}
    lines = model_bench.stage_noise_deck(env, "rx", 0, 12).splitlines()
    assert "op" not in lines
    assert any(line.startswith(".options") and "keepopinfo" in line for line in lines)
    noises = [index for index, line in enumerate(lines) if line.startswith("noise ")]
    assert noises[0] < lines.index("setplot op1") < noises[1]
    assert lines.index('echo "rx_input = $&input"') < noises[1]
