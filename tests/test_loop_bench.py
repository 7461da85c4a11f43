import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 2e-9


# span fits

def test_monotonic_keeps_a_rising_table():
    table = [(0, 1.8e-9), (19, 1.99e-9), (20, 2.0e-9), (63, 4.7e-9)]
    assert bench.monotonic(table) == table


def test_monotonic_pools_an_inverted_pair():
    table = [(0, 1.8e-9), (20, 2.01e-9), (22, 1.99e-9), (63, 4.7e-9)]
    fitted = dict(bench.monotonic(table))
    assert fitted[20] == pytest.approx(2.0e-9) and fitted[22] == pytest.approx(2.0e-9)
    assert fitted[0] == 1.8e-9 and fitted[63] == 4.7e-9


def line(code):
    return 1.8e-9 + 10e-12 * code + 0.05e-12 * code * code


@pytest.mark.parametrize("start", [[16, 32], [40, 50], [0, 4]])
def test_search_brackets_one_period(start):
    table = {code: line(code) for code in start}
    for _ in range(12):
        guess = bench.next_guess(sorted(table.items()), PERIOD)
        if guess is None:
            break
        table[guess] = line(guess)
    else:
        pytest.fail("the search did not converge")
    code = bench.lock_code(sorted(table.items()), PERIOD)
    assert line(code - 1) < PERIOD <= line(code + 1)
    assert abs(line(code) - PERIOD) <= min(abs(line(code - 1) - PERIOD),
                                           abs(line(code + 1) - PERIOD))


def test_lock_code_needs_a_bracket():
    with pytest.raises(bench.BenchError, match="do not bracket"):
        bench.lock_code([(16, 1.9e-9), (32, 1.95e-9)], PERIOD)
    with pytest.raises(bench.BenchError, match="do not bracket"):
        bench.lock_code([(16, 2.1e-9), (32, 2.3e-9)], PERIOD)


def test_next_guess_at_the_rails():
    assert bench.next_guess([(0, 2.1e-9), (10, 2.2e-9)], PERIOD) is None
    assert bench.next_guess([(50, 1.8e-9), (63, 1.9e-9)], PERIOD) is None


def points_for(codes):
    return {code: (0.50 + 0.002 * code, 0.65 - 0.002 * code) for code in codes}


def test_bias_tables_follow_the_code():
    spans = [(16, 1.95e-9), (21, 2.0e-9), (26, 2.06e-9)]
    by_vcp, by_vcn = bench.bias_tables(spans, points_for([16, 21, 26]))
    assert by_vcp == [(pytest.approx(0.532), 1.95e-9), (pytest.approx(0.542), 2.0e-9),
                      (pytest.approx(0.552), 2.06e-9)]
    assert [span for _, span in by_vcn] == [2.06e-9, 2.0e-9, 1.95e-9]


def test_bias_tables_reject_a_bias_that_folds():
    points = points_for([16, 21, 26])
    points[21] = (0.542, 0.66)
    with pytest.raises(bench.BenchError, match="vcn does not change monotonically"):
        bench.bias_tables([(16, 1.95e-9), (21, 2.0e-9), (26, 2.06e-9)], points)


def test_bias_points_parse():
    text = "\n".join(f"bias {code} {0.5 + code / 1000} {0.6}" for code in range(64))
    points = bench.bias_points(text)
    assert points[10] == (pytest.approx(0.51), pytest.approx(0.6))
    with pytest.raises(bench.BenchError, match="63 codes"):
        bench.bias_points("\n".join(text.splitlines()[:-1]))


# stand-ins

def evaluate(expression, at):
    python = expression.replace("time", repr(at))
    return eval(python, {"floor": math.floor, "min": min, "max": max})


@pytest.mark.parametrize("rise, fall", [(100e-12, 100e-12), (200e-12, 120e-12)])
def test_square_crosses_mid_level_at_its_edges(rise, fall):
    expression = bench.square("1e-09", PERIOD, rise, fall, 1.2)
    for cycle in range(3):
        edge = 1e-9 + cycle * PERIOD
        assert evaluate(expression, edge) == pytest.approx(0.6, abs=1e-6)
        assert evaluate(expression, edge + PERIOD / 2) == pytest.approx(0.6, abs=1e-6)
        assert evaluate(expression, edge + PERIOD / 4) == pytest.approx(1.2)
        assert evaluate(expression, edge - PERIOD / 4) == pytest.approx(0.0)
    # 20 to 80% in the given rise time
    low = evaluate(expression, 1e-9 - 0.5 * rise)
    high = evaluate(expression, 1e-9 + 0.5 * rise)
    assert low == pytest.approx(0.24) and high == pytest.approx(0.96)


def test_settling_clock_starts_low():
    fit = {"clock_s": 0.35e-9, "divider_ps": 856.0}
    first = bench.settling_first_edge(fit)
    expression = bench.square(f"{first:.6e}", 8 * PERIOD, 60e-12, 60e-12, 1.2)
    assert evaluate(expression, 0.0) == pytest.approx(0.0)
    assert evaluate(expression, first) == pytest.approx(0.6, abs=1e-6)


def test_clock_source_long_first_high():
    lines = bench.clock_source(1.2, 3, True)
    values = [float(token) for token in re.search(r"pwl\((.*)\)", lines[1]).group(1).split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[:4] == [(0.0, 0.0), (1e-10, 1.2), (PERIOD, 1.2), (PERIOD + 1e-10, 0.0)]
    assert points[4] == (pytest.approx(1.5 * PERIOD), 0.0)
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))


# loads and logic

DCELL = """.subckt dcell in out vcp vcn b0 b1 b2 vdd vss
xps1 sp1 vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1 $ starving
xp1 mid in sp1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xns1 sn1 vcn vss vss sg13_lv_nmos w=5u l=0.26u ng=1
xps2 sp2 vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1
xns2 sn2 vcn vss vss sg13_lv_nmos w=5u l=0.26u ng=1
.ends dcell
"""
MATRIX = "xcell_0_0 rin0 t0 vcp vcn b0 b1 b2 vdd vss dcell\nxcell_1_0 rin1 t1 vcp vcn b0 b1 b2 vdd vss dcell\n"


def test_starving_loads_copy_the_cell():
    count, lines = bench.starving_loads(DCELL, [MATRIX, "xcell_a in a vcp vcn b0 b1 b2 vdd vss dcell"])
    assert count == 3
    assert lines == [
        "xps1_load load_p vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1 m=3",
        "xns1_load load_n vcn vss vss sg13_lv_nmos w=5u l=0.26u ng=1 m=3",
        "xps2_load load_p vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1 m=3",
        "xns2_load load_n vcn vss vss sg13_lv_nmos w=5u l=0.26u ng=1 m=3",
    ]


def test_starving_loads_need_both_lines():
    cell = "\n".join(line for line in DCELL.splitlines() if "vcn" not in line.split()[2:3])
    with pytest.raises(bench.BenchError, match="no starving device"):
        bench.starving_loads(cell, [MATRIX])
    with pytest.raises(bench.BenchError, match="no dcell instance"):
        bench.starving_loads(DCELL, ["* empty"])


def logic_vectors(code, band, trim, primed=False):
    inputs = {"clk_div": "clk_div", "dec": "dec",
              **{f"pattern{index}": f"pat{index}" for index in range(8)}}
    lines = bench.logic_lines(1.2, "lib.so", code, band, trim, inputs, primed=primed)
    logic = next(line for line in lines if line.startswith("alogic"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", logic)
    return inputs.split(), outputs.split()


def test_logic_vectors_follow_the_bit_map():
    inputs, outputs = logic_vectors(0b000101, 0b010, 0b100000)
    # the vectors are written from the top bit down
    bit = {index: name for index, name in enumerate(reversed(inputs))}
    assert len(inputs) == 30 and len(outputs) == 27
    assert (bit[0], bit[1], bit[2], bit[3], bit[10], bit[11], bit[12]) == (
        "d_clk_div", "d_rst_n", "d_dec", "d_pattern0", "d_pattern7", "d_pclk", "d_one")
    assert [bit[index] for index in range(13, 19)] == [
        "d_one", "d_zero", "d_one", "d_zero", "d_zero", "d_zero"]
    assert [bit[index] for index in range(19, 22)] == ["d_zero", "d_one", "d_zero"]
    assert [bit[index] for index in range(22, 28)] == ["d_zero"] * 5 + ["d_one"]
    assert (bit[28], bit[29]) == ("d_zero", "d_zero")
    out = {index: name for index, name in enumerate(reversed(outputs))}
    assert (out[0], out[9], out[16], out[23], out[26]) == (
        "d_code0", "d_swap", "d_lock", "d_phase_update", "d_running")


def test_primed_logic_samples_the_prime_sources():
    inputs, _ = logic_vectors(20, 0, 32, primed=True)
    bit = {index: name for index, name in enumerate(reversed(inputs))}
    assert (bit[28], bit[29]) == ("d_prime_clock", "d_prime_hold")
    inputs = {"clk_div": "clk_div", "dec": "dec",
              **{f"pattern{index}": f"pat{index}" for index in range(8)}}
    lines = bench.logic_lines(1.2, "lib.so", 20, 0, 32, inputs, primed=True)
    clock = next(line for line in lines if line.startswith("vprime_clock"))
    hold = next(line for line in lines if line.startswith("vprime_hold"))
    points = [float(token) for token in re.search(r"pwl\((.*)\)", clock).group(1).split()]
    times, levels = points[0::2], points[1::2]
    rises = [at for at, before, after in zip(times[1:], levels, levels[1:]) if after > before]
    assert len(rises) == 2
    held = [float(token) for token in re.search(r"pwl\((.*)\)", hold).group(1).split()]
    # dec stays high over both edges and drops before the deck's first clk_div edge
    assert held[1] == 1.2 and held[-1] == 0.0 and held[-2] > max(rises) + 50e-12
    assert held[-2] < 1e-9


def test_logic_power_up_resets_the_pclk_domain():
    inputs = {"clk_div": "clk_div", "dec": "dec",
              **{f"pattern{index}": f"pat{index}" for index in range(8)}}
    lines = bench.logic_lines(1.2, "lib.so", 20, 0, 32, inputs)
    sample = next(line for line in lines if line.startswith("asample"))
    assert "rst_n_a" in sample and "pclk_a" in sample
    reset = next(line for line in lines if line.startswith("vrstn"))
    levels = [float(token) for token in re.search(r"pwl\((.*)\)", reset).group(1).split()[1::2]]
    assert levels == [1.2, 1.2, 0.0, 0.0, 1.2]


def test_update_time_follows_the_divider():
    assert bench.update_time(11e-9, 1) == pytest.approx(11.5e-9)
    assert bench.update_time(11e-9, 4) == pytest.approx(11e-9 + 3 * 16e-9 + 0.5e-9)


STOP_LOG = """Initial Transient Solution
33: condition met: stop  when v(held) > 16.5
doAnalyses: pause requested

tran simulation interrupted
Total elapsed time (seconds) = 884.790
deck_end = 1
"""


def test_stop_log_is_trusted():
    assert bench.stop_failure(STOP_LOG) is None
    assert bench.stop_failure(STOP_LOG.replace("pause requested",
                                               "Too many iterations without convergence")) is None
    assert bench.stop_failure("Total elapsed time (seconds) = 3\ndeck_end = 1\n") is None


def test_stop_log_failures():
    crashed = STOP_LOG.replace("33: condition met: stop  when v(held) > 16.5\n", "")
    assert bench.stop_failure(crashed) == "simulation interrupted"
    late = STOP_LOG + "doAnalyses: TRAN:  Timestep too small; time = 3.58e-07\n"
    assert bench.stop_failure(late) == "Timestep too small"
    assert bench.stop_failure(STOP_LOG.replace("deck_end = 1", "")) == \
        "the control block did not finish"


def test_run_to_stop_passes_a_stopped_run(tmp_path):
    deck = tmp_path / "stop.sp"
    deck.write_text("* stop\nv1 a 0 pulse(0 1 0 1n 1n 4n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\n"
                    "stop when v(b) > 0.5\ntran 10p 100n\necho \"deck_end = 1\"\n.endc\n.end\n")
    text, _ = bench.run_to_stop(deck)
    assert "condition met" in text


@pytest.mark.parametrize("body", ["xbad a 0 nosuchcell\n.control\ntran 1n 10n\n",
                                  "r1 a 0 1k\n.control\ntran 1n 10n\nquit\n"])
def test_run_to_stop_fails_a_broken_deck(tmp_path, body):
    deck = tmp_path / "broken.sp"
    deck.write_text(f"* broken\n{body}echo \"deck_end = 1\"\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_to_stop(deck)


def evaluate_source(expression, values):
    """Value of a B-source expression with v(name) taken from values."""
    python = re.sub(r"v\((\w+)\)", lambda found: repr(values[found.group(1)]), expression)
    return eval(python.replace("time", repr(values.get("time", 0.0))), {})


def latch_trace(decisions, after_update=2):
    """Update at which each turn latch sets for a list of applied phase decisions, with the
    latches open from after_update on."""
    after = 1e-9
    lines = bench.turn_lines(1.2, after)
    sources = {line.split()[2]: line.split("i=", 1)[1] for line in lines if line.startswith("b")}
    state = {name: 0.0 for name in sources}
    set_at = {}
    for update, decision in enumerate(decisions):
        time = 2 * after if update >= after_update else 0.0
        for _ in range(3):
            values = {**state, "v_phase_update": 1.2, "v_applied_dec": 1.2 * decision,
                      "time": time}
            for name, expression in sources.items():
                if evaluate_source(expression, values) > 0:
                    state[name] = 1.0
                    set_at.setdefault(name, update)
    return set_at


def test_turn_latches_leave_out_the_preloaded_decisions():
    assert latch_trace([1, 1, 1, 1, 0, 0]) == {"raised": 2, "lowered": 4}
    assert latch_trace([1, 1, 0, 0, 1]) == {"lowered": 2, "raised": 4}


def test_turn_latches_wait_for_both_signs():
    assert latch_trace([1] * 12) == {"raised": 2}
    assert latch_trace([1, 1] + [0] * 10) == {"lowered": 2}


TOP = """.subckt tidal_taps clk_in p0 dec vdd vss
* control word from the logic
xc0 c0_a c0 vdd vss sg13g2_buf_1
xrx clk_in clk_rx vdd vss rx
xdiv clk_rx clk_div rst_a vdd vss div8
xinterp clk_rx rin0 vcp vcn b0_a vdd vss interp
xmatrix rin0 t0 t1 vcp vcn b0_a vdd vss matrix
xdac c0_a vcp vcn vdd vss dac
xob0 t0 p0 vdd vss obuf
xlane fb vdd vss lane
xpd p0 fb dec vdd vss pd
xhc p0 pat0 vdd vss hcheck ; eight flops
.ends tidal_taps
"""


def test_split_supply_moves_only_the_supply_nets():
    split = bench.split_supply(TOP)
    head = split.splitlines()[0].split()
    assert head[:2] == [".subckt", "tidal_taps_split"]
    assert head[2:5] == ["clk_in", "p0", "dec"] and head[-1] == "vss"
    assert head[5:-1] == [f"vdd_{group}" for group in bench.GROUPS]
    lines = {line.split()[0]: line for line in split.splitlines()[1:-1] if line.startswith("x")}
    assert lines["xc0"].split()[3] == "vdd_buffers"
    assert lines["xlane"].split()[2] == "vdd_obuf"
    assert lines["xhc"].endswith("; eight flops")
    # back on one supply the top is the original
    joined = [" ".join("vdd" if token.startswith("vdd_") else token
                       for token in line.partition(";")[0].split())
              for line in split.splitlines()[1:-1] if line.startswith("x")]
    original = [" ".join(line.partition(";")[0].split()) for line in TOP.splitlines()
                if line.startswith("x")]
    assert joined == original


@pytest.mark.parametrize("change, message", [
    (("xrx clk_in clk_rx vdd vss rx", "xrx clk_in clk_rx vdd vss rx2"), "no supply group"),
    (("xpd p0 fb dec vdd vss pd", "* no detector"), "without a block"),
    (("xdac c0_a vcp vcn vdd vss dac", "rleak vdd vss 1meg"), "not a block"),
    (("xob0 t0 p0 vdd vss obuf", "xob0 t0 p0 vdd vdd vss obuf"), "single vdd"),
])
def test_split_supply_refuses_a_top_it_cannot_split(change, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.split_supply(TOP.replace(*change))


def test_pulse_matches_square():
    first, rise, fall = 2.3e-9, 175e-12, 145e-12
    tokens = re.search(r"pulse\((.*)\)", bench.pulse(first, PERIOD, rise, fall, 1.2)).group(1)
    low, high, delay, rise_full, fall_full, width, period = map(float, tokens.split())
    expression = bench.square(f"{first:.6e}", PERIOD, rise, fall, 1.2)
    for at in np.linspace(0.0, 3 * PERIOD, 601):
        phase = (at - delay) % period if at >= delay else None
        if phase is None:
            level = low
        elif phase < rise_full:
            level = high * phase / rise_full
        elif phase < rise_full + width:
            level = high
        elif phase < rise_full + width + fall_full:
            level = high * (1 - (phase - rise_full - width) / fall_full)
        else:
            level = low
        assert level == pytest.approx(evaluate(expression, float(at)), abs=1e-6)


@pytest.mark.parametrize("active", [2, 3, 7])
def test_detector_window_holds_the_last_edges(active):
    phase0, divided = 2.36e-9, 3.16e-9
    opening, length = bench.detector_window(phase0, divided, active)
    assert length == pytest.approx(active * PERIOD)
    for update in range(3):
        start = opening + update * 8 * PERIOD
        edge = divided + update * 8 * PERIOD
        rising = [phase0 + k * PERIOD for k in range(-10, 40)
                  if start < phase0 + k * PERIOD < start + length]
        assert len(rising) == active
        assert rising[-1] < edge < start + length < rising[-1] + PERIOD
        # both taps are low when the window switches
        for at in (start, start + length):
            assert evaluate(bench.square(f"{phase0:.6e}", PERIOD, 175e-12, 145e-12, 1.2),
                            at) == pytest.approx(0.0)


# decks

def fake_fit():
    points = {code: (0.50 + 0.002 * code, 0.65 - 0.002 * code) for code in range(64)}
    return {"points": points, "divided_s": 11.2e-9, "clock_s": 0.35e-9, "divider_ps": 856.0,
            "delay_ps": 955.0, "rise_ps": 198.0, "fall_ps": 166.0, "cells": 3,
            "by_vcp": [(0.53, 1.95e-9), (0.55, 2.05e-9)], "by_vcn": [(0.61, 2.05e-9), (0.63, 1.95e-9)],
            "loads": ["xps1_load load_p vcp vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1 m=3"]}


ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
       "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}


def environment(folder):
    return {**ENV, "SIGNOFF_DIR": str(folder)}


def test_transistor_deck_starts_at_the_preset(tmp_path):
    options = {"xtrtol": 2, "reltol": 2e-3, "updates": 13}
    text = bench.transistor_deck(environment(tmp_path), "lib.so", 0, 17, 30, fake_fit(), options)
    assert ".ic v(xdut.vcp)=0.534000 v(xdut.vcn)=0.616000" in text
    assert "set xtrtol=2" in text and ".options klu rshunt=1e12 noopiter" in text
    assert "stop when v(closing) > 1.05" in text
    assert re.search(r"^\.save .*v\(closing\)", text, re.MULTILINE)
    assert re.search(r"^bclosing 0 closing i=.*\(v\(raised\) > 0\.5\) \* "
                     r"\(v\(lowered\) > 0\.5\)", text, re.MULTILINE)
    # the turn latches open after the third clk_div edge, past the two preloaded decisions
    opening = float(re.search(r"^braised .*\(time > (\S+)\)", text, re.MULTILINE).group(1))
    assert 11.2e-9 + 2 * 16e-9 < opening < 11.2e-9 + 2.5 * 16e-9
    assert re.search(r"^vprime_clock prime_clock_a 0 pwl", text, re.MULTILINE)
    stop = float(re.search(r"^tran 5p (\S+) 0 40p$", text, re.MULTILINE).group(1))
    assert stop == pytest.approx(bench.update_time(11.2e-9, 13))
    assert re.search(r"^echo \"deck_end = 1\"$", text, re.MULTILINE)


def test_transistor_deck_gives_every_block_a_supply(tmp_path):
    options = {"xtrtol": 2, "reltol": 2e-3, "updates": 13}
    text = bench.transistor_deck(environment(tmp_path), "lib.so", 0, 17, 30, fake_fit(), options)
    for group in bench.GROUPS:
        assert re.search(rf"^vsup_{group} vdd_{group} 0 1\.2$", text, re.MULTILINE)
        assert re.search(rf"^wrdata .*i\(vsup_{group}\)", text, re.MULTILINE)
    assert f".include {tmp_path / 'tidal_taps_split.sp'}" in text
    dut = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert dut.split()[-1] == "tidal_taps_split"
    assert dut.split()[-11:-1] == [f"vdd_{group}" for group in bench.GROUPS] + ["0"]
    assert "xlane0 p0 vdd_obuf 0 lane" in text
    split = (tmp_path / "tidal_taps_split.sp").read_text()
    assert split.startswith(".subckt tidal_taps_split ")


def test_transistor_clock_covers_the_count_limit(tmp_path):
    options = {"xtrtol": 2, "reltol": 2e-3, "updates": 40}
    text = bench.transistor_deck(environment(tmp_path), "lib.so", 0, 17, 30, fake_fit(), options)
    times = [float(token) for token in re.search(r"^vclk clk_src 0 pwl\((.*)\)", text,
                                                  re.MULTILINE).group(1).split()[::2]]
    assert times[-1] > bench.update_time(11.2e-9, 40)


def test_full_deck_stops_on_held_lock(tmp_path):
    options = {"xtrtol": 2, "reltol": 2e-3, "updates": 150}
    text = bench.transistor_deck(environment(tmp_path), "lib.so", 0, 17, 30, fake_fit(), options,
                                 output="full.txt", until_held=True)
    assert "stop when v(held) > 16.5" in text
    assert re.search(r"^bheld 0 held i=.*\(v\(v_lock\) > 0\.6\)", text, re.MULTILINE)
    assert "closing" not in text and "braised" not in text and "vprime" not in text
    assert re.search(r"^wrdata full\.txt .*v\(v_gain_fine\).*i\(vsup_buffers\)$", text,
                     re.MULTILINE)
    stop = float(re.search(r"^tran 5p (\S+) 0 40p$", text, re.MULTILINE).group(1))
    assert stop == pytest.approx(bench.update_time(11.2e-9, 150))


def test_held_code_is_the_mean_over_the_hold():
    codes = np.array([30] * 10 + [35, 36, 36, 35, 36, 36])
    empty = np.zeros(codes.size)
    updates = bench.judge.Updates(
        starts=empty, ends=empty, counts=empty, decisions=empty, codes=codes, trims=empty,
        swaps=empty, lock=empty, errors=empty, edge_times=empty, edge_errors=empty)
    settling = {"verdict": bench.judge.Verdict(True, "lock held", dither=(10, 15)),
                "record": updates}
    assert bench.held_code(settling) == 36
    settling["verdict"] = bench.judge.Verdict(True, "lock held", dither=(4, 9))
    assert bench.held_code(settling) == 30


@pytest.mark.parametrize("active", [3, 8])
def test_settling_deck_counts_held_lock(active):
    options = {"reltol": 2e-3, "max_step": "200p", "active_cycles": active}
    text = bench.settling_deck(ENV, "lib.so", 0, 17, 32, fake_fit(), options)
    assert "xtrtol" not in text
    assert "stop when v(held) > 16.5" in text
    assert re.search(r"^tran 5p \S+ 0 200p$", text, re.MULTILINE)
    assert "xpd p0 fb swap trim0 trim1 trim2 trim3 trim4 trim5 dec vdd 0 pd" in text
    assert "xps1_load load_p vcp" in text
    assert re.search(r"^vdiv clk_div 0 pulse\(", text, re.MULTILINE)
    taps = [line for line in text.splitlines() if line.startswith(("btap0", "btap9"))]
    assert len(taps) == 2
    if active < 8:
        assert all(line.endswith("* (v(window) + (time < 3.805000e-09))") for line in taps)
        assert re.search(r"^vwindow window 0 pulse\(0 1 ", text, re.MULTILINE)
    else:
        assert all(line.endswith("* 1") for line in taps) and "vwindow" not in text


def test_model_params_hold_the_fitted_band():
    spans = [(16, 1.95e-9), (21, 2.0e-9), (26, 2.06e-9)]
    points = fake_fit()["points"]
    step = [[0.0, 0.0], [5.0, 0.9], [10.0, 1.0]]
    params = bench.model_params("tt", 0, spans, points, step, 28)
    row = params["span_ps"][0]
    assert len(params["span_ps"]) == 8 and len(row) == 64
    assert row[21] == pytest.approx(2000.0)
    assert params["pd_offset_ps"] + params["pd_trim_step_ps"] * (28 - 32) == 0


def test_bias_deck_writes_its_own_file():
    text = bench.bias_deck(ENV)
    assert re.search(r'^  echo "bias \$&code \$&bias_p \$&bias_n" >> bias\.txt$', text,
                     re.MULTILINE)
    assert re.search(r"^dc vcode 0 63 1$", text, re.MULTILINE)
    assert re.search(r"^\.options .*reltol=1e-6 vntol=1e-9", text, re.MULTILINE)
    with pytest.raises(bench.BenchError, match="63 codes"):
        bench.bias_points("bias 2Note: Starting dynamic gmin stepping\n" + "\n".join(
            f"bias {code} 0.5 0.6" for code in range(64) if code != 2))


def test_stand_in_inputs_out_of_range():
    with pytest.raises(bench.BenchError, match="active cycles"):
        bench.detector_window(2.36e-9, 3.16e-9, 0)
    with pytest.raises(bench.BenchError, match="active cycles"):
        bench.detector_window(2.36e-9, 3.16e-9, 8)
    with pytest.raises(bench.BenchError, match="do not fit"):
        bench.pulse(1e-9, PERIOD, 700e-12, 700e-12, 1.2)


def bit_levels(text, code):
    levels = []
    for index in range(6):
        line = next(line for line in text.splitlines() if line.startswith(f"bc{index} "))
        expression = line.split("v=", 1)[1].replace("v(code_in)", repr(float(code)))
        levels.append(eval(expression, {"floor": math.floor}))
    return levels


@pytest.mark.parametrize("code", [0, 1, 31, 32, 45, 63])
def test_bias_deck_bits_follow_the_swept_code(code):
    text = bench.bias_deck(ENV)
    assert bit_levels(text, code) == [1.2 * ((code >> index) & 1) for index in range(6)]
    # the sweep's own rounding must not move a bit
    assert bit_levels(text, code - 1e-9) == bit_levels(text, code + 1e-9)


def test_span_deck_runs_every_code_in_one_parse():
    text = bench.span_deck(ENV, [20, 45], 0)
    control = text.split(".control", 1)[1]
    runs = control.split("tran 5p")
    assert len(runs) == 3
    for code, before in zip((20, 45), runs[:2]):
        levels = dict(re.findall(r"^alter (vc\d) dc = (\S+)$", before, re.MULTILINE))
        assert levels == {f"vc{index}": str(1.2 * ((code >> index) & 1)) for index in range(6)}
    assert re.search(r'^echo "span_ps_c20 = \$&span_ps"$', runs[1], re.MULTILINE)
    assert re.search(r'^echo "span_ps_c45 = \$&span_ps"$', runs[2], re.MULTILINE)
    # stale measures of one code must never stand in for the next
    between = runs[1].splitlines()
    assert between.index("destroy all") > max(index for index, text in enumerate(between)
                                                if text.startswith("echo"))
    assert between.index("destroy all") < min(index for index, text in enumerate(between)
                                                if text.startswith("alter"))


def fake_span_run(runs, settle_ps=0.0):
    def fake_run(deck):
        text = deck.read_text()
        codes = [int(code) for code in re.findall(r"^echo \"span_ps_c(\d+) =", text,
                                                  re.MULTILINE)]
        runs.append((codes, "settled_ps" in text))
        lines = []
        for code in codes:
            lines += [f"span_ps_c{code} = {line(code) * 1e12}", f"delay_ps_c{code} = {900 + code}",
                      f"rise_ps_c{code} = 160", f"fall_ps_c{code} = 130",
                      f"vcp_c{code} = 0.4", f"vcn_c{code} = 0.6"]
            if "settled_ps" in text:
                lines += [f"settled_ps_c{code} = {line(code) * 1e12 + settle_ps}",
                          f"vcp_settled_c{code} = 0.41", f"vcn_settled_c{code} = 0.59"]
        # a figure of another code with no suffix must not be read
        lines.append("span_ps = 1")
        return "\n".join(lines) + "\n", 1.0
    return fake_run


def test_fit_line_reads_each_code_from_its_own_figures(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(bench, "run_ngspice", fake_span_run(runs))
    code, spans, edges, settled = bench.fit_line(ENV, tmp_path, 0)
    assert runs[0] == ([20, 40], False)
    assert line(code - 1) < PERIOD <= line(code + 1)
    assert dict(spans)[code] == pytest.approx(line(code))
    assert edges["delay_ps"] == 900 + code
    assert all(len(set(codes)) == len(codes) for codes, _ in runs)
    # one settled run at the lock code, after the others
    assert runs[-1] == ([code], True) and not any(long for _, long in runs[:-1])
    assert sorted(sum((codes for codes, _ in runs[:-1]), [])) == sorted(dict(spans))
    assert settled == {"code": code, "shift_s": pytest.approx(0.0), "vcp": 0.41, "vcn": 0.59}


@pytest.mark.parametrize("settle_ps", [27.0, -27.0])
def test_fit_line_shifts_every_span_to_the_settled_wave(monkeypatch, tmp_path, settle_ps):
    plain, shifted = [], []
    monkeypatch.setattr(bench, "run_ngspice", fake_span_run(plain))
    code, spans, _, _ = bench.fit_line(ENV, tmp_path, 0)
    monkeypatch.setattr(bench, "run_ngspice", fake_span_run(shifted, settle_ps))
    moved, moved_spans, _, settled = bench.fit_line(ENV, tmp_path, 0)
    assert settled["shift_s"] == pytest.approx(settle_ps * 1e-12)
    assert [span for _, span in moved_spans] == pytest.approx(
        [span + settle_ps * 1e-12 for _, span in spans])
    # a longer settled span moves the lock code down, a shorter one up
    assert (moved < code) if settle_ps > 0 else (moved > code)
    assert line(moved - 1) + settle_ps * 1e-12 < PERIOD <= line(moved + 1) + settle_ps * 1e-12


def test_settled_span_deck_times_a_late_wave():
    text = bench.span_deck(ENV, [24], 0, settled=True)
    assert f"rise={bench.SETTLED_WAVE}" in text
    stop = float(re.search(r"^tran 5p (\S+) 0", text, re.MULTILINE).group(1))
    assert stop > (bench.SETTLED_WAVE + 1) * PERIOD
    assert 'echo "settled_ps_c24 = $&settled_ps"' in text
    assert "settled" not in bench.span_deck(ENV, [24], 0)


def test_fit_line_fails_on_a_missing_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_ngspice",
                        lambda deck: ("span_ps_c20 = 1877\nspan_ps = 2100\n", 1.0))
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.fit_line(ENV, tmp_path, 0)


def test_lock_code_interpolates_between_fitted_codes():
    table = [(10, 1.98e-9), (20, 2.08e-9), (30, 2.2e-9)]
    assert bench.lock_code(table, PERIOD) == 12
    assert bench.lock_code([(10, 1.90e-9), (20, 2.01e-9)], PERIOD) == 19


def test_divider_deck_runs_past_two_clk_div_edges():
    text = bench.divider_deck(ENV)
    release = float(re.search(r"^vrst rst_a 0 pwl\(0 \S+ (\S+)n", text, re.MULTILINE).group(1))
    stop = float(re.search(r"^tran 5p (\S+) 0", text, re.MULTILINE).group(1))
    # div8 rises about four reference periods after its release and again eight later
    assert stop - release * 1e-9 >= 13 * PERIOD
    times = [float(token) for token in re.search(r"^vclk clk_src 0 pwl\((.*)\)", text,
                                                  re.MULTILINE).group(1).split()[::2]]
    assert times[-1] >= release * 1e-9 + 12 * PERIOD
