"""Closed loop at one corner, 500 MHz: settling part, then transistor part."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# after the root, so that model/ is found before benches/model.py
sys.path.insert(1, str(ROOT / "benches"))

from common import (BenchError, bits, child_seconds, control_failure, environment,  # noqa: E402
                    figure, preamble, run_ngspice, run_paused, subckt_body)
from measure import loop as judge  # noqa: E402
from measure import waves  # noqa: E402
from model import fit as fit_model  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1.0 / FREQUENCY
CYCLES_PER_UPDATE = 8
SETTLING_OFFSET = 4
# the whole run starts four codes below the settling part's lock code, the transistor part one
FULL_OFFSET = 4
TRANSISTOR_OFFSET = 1
MID_TRIM = 32
STEP_AT = 20e-9
FIT_REACH = 5
SETTLING_LIMIT = 320
# decisions of both signs must have acted within 12 whole updates
TRANSISTOR_LIMIT = 13
# The logic needs about 100 updates from four below lock: 16 to lock, at least 48 of trim,
# 16 to lock again at gain shift 2 and 16 held.
FULL_LIMIT = 150
# The record must close the update that follows the turn. The count starts about 0.6 ns after
# the clk_div edge that applies the turn, so the run stops about 1.4 ns after the edge that
# closes that update.
CLOSING_UPDATES = 1.05
# prime edges of the start state, before the first clk_div edge of the deck
PRIME_EDGES = (150e-12, 250e-12)
PRIME_HOLD = 350e-12
MAX_STEP = "40p"
# The settling part keeps XSPICE's trtol of 1, because at 2 the detector's latch at ff ran into
# "Timestep too small" while it resolved a decision at the flip point (trapezoidal ringing).
# Between the detector's active cycles nothing switches, so the step may grow.
SETTLING_MAX_STEP = "200p"
DECK_END = "deck_end"
BIAS_FILE = "bias.txt"
# The line takes about ten periods to settle out of the operating point, while the bias
# lines' mean moves by less than 0.3 mV, so the span of the second wave reads short (27 ps at
# code 24 at ff, 1998.6 against 2024.9 ps by the eighth wave and 2026.2 by the fourteenth).
# The fit times one run at the lock code to its eighth wave and shifts every span by the
# difference, and in the transistor deck div8 leaves reset late enough that the first update
# holds 12 periods.
SETTLED_WAVE = 8
DIVIDER_RESET_NS = 15.0
CLOCK_START = 0.3e-9
LEVELS = ("spice/interp.sp", "spice/tidal_taps.sp")
# the bias step's gate load counts the schematic's cells, because the drawn matrix holds the
# same starving devices
LINE_SCHEMATICS = ("spice/interp.sp", "spice/matrix.sp")
# The operating point went through a singular-matrix warning (a band plate of an off band,
# a PSP noise node) into gmin stepping anyway. rshunt and noopiter go there without it, and
# moved no span of the fit by more than 0.01 ps at tt and ff.
SOLVER = "klu rshunt=1e12 noopiter"
ACTIVE_CYCLES = 3
# XSPICE lowers trtol to 1 for the whole deck. At 2 the tap (0, 9) error moved by 2.5 ps
# (4 ps at most) against trtol 1 and the run took a third less; at 7 it moved by 7 ps.
XTRTOL = 2


# fits: span of the line, divider delay, bias points

def clock_source(vdd, cycles, long_first_high):
    """Forwarded clock through 50 ohm with 100 ps edges, rising at CLOCK_START + k T.

    With long_first_high the clock rises at 0 and stays high for a whole
    period. The interpolator inverts, so the taps then fall out of the
    operating point and stay low for a period before their first rise.
    """
    edge = 100e-12
    if long_first_high:
        points = [(0.0, 0.0), (edge, vdd), (PERIOD, vdd), (PERIOD + edge, 0.0)]
        starts = [PERIOD * (cycle + 0.5) for cycle in range(1, cycles)]
    else:
        points = [(0.0, 0.0)]
        starts = [CLOCK_START + PERIOD * cycle for cycle in range(cycles)]
    for start in starts:
        points += [(start, 0.0), (start + edge, vdd), (start + PERIOD / 2, vdd),
                   (start + PERIOD / 2 + edge, 0.0)]
    text = " ".join(f"{at:.5e} {level:g}" for at, level in points)
    return ["* forwarded clock, 50 ohm source with 100 ps edges",
            f"vclk clk_src 0 pwl({text})", "rclk clk_src clk_in 50"]


def control_lines(vdd, code, band):
    lines = ["* control word through kit buffers, as at the top level"]
    for index, level in enumerate(bits(code, 6)):
        lines += [f"vc{index} c{index}_a 0 {level * vdd}",
                  f"xc{index} c{index} c{index}_a vdd 0 sg13g2_buf_1"]
    for index, level in enumerate(bits(band, 3)):
        lines += [f"vb{index} b{index}_a 0 {level * vdd}",
                  f"xb{index} b{index} b{index}_a vdd 0 sg13g2_buf_4"]
    return lines


def span_deck(env, codes, band, settled=False):
    """rx, interp, matrix, dac and 40 obufs with lane loads, band held, one transient a code.

    The span is timed from tap (0, 1) to tap (0, 9) on their second rising
    edges. Both follow a whole low period, because the first edge out of the
    operating point runs slow. The codes share one parse of the netlist, and
    every figure carries its code. settled runs on to wave SETTLED_WAVE and
    also times it, with the bias lines' mean over its last four periods.
    """
    vdd = float(env["SIGNOFF_VDD"])
    taps = " ".join(f"t{index}" for index in range(40))
    half = vdd / 2
    title = f"span at band {band}, code " + ", ".join(str(code) for code in codes)
    lines = preamble(env, title, LEVELS[:1], SOLVER, supply=True)
    waves_run = SETTLED_WAVE + 2 if settled else 4
    lines += clock_source(vdd, waves_run + 1, True) + control_lines(vdd, codes[0], band)
    lines += [
        "xrx clk_in clk_rx vdd 0 rx",
        "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
        f"xmatrix rin0 rin1 rin2 rin3 {taps} vcp vcn b0 b1 b2 vdd 0 matrix",
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
    ]
    for index in range(40):
        lines += [f"xob{index} t{index} o{index} vdd 0 obuf", f"xlane{index} o{index} vdd 0 lane"]
    stop = waves_run * PERIOD + 0.2e-9
    lines.append(".control")
    for code in codes:
        lines += [f"alter vc{index} dc = {level * vdd}"
                  for index, level in enumerate(bits(code, 6))]
        lines += [
            f"tran 5p {stop:.4e} 0 {MAX_STEP}",
            f"meas tran clock when v(clk_in)={half} fall=2",
            f"meas tran first when v(t4)={half} rise=2",
            f"meas tran last when v(t36)={half} rise=2",
            f"meas tran low when v(t36)={0.2 * vdd} rise=2",
            f"meas tran high when v(t36)={0.8 * vdd} rise=2",
            f"meas tran high_f when v(t36)={0.8 * vdd} fall=2",
            f"meas tran low_f when v(t36)={0.2 * vdd} fall=2",
            f"meas tran vcp_mean avg v(vcp) from={2 * PERIOD:.4e} to={4 * PERIOD:.4e}",
            f"meas tran vcn_mean avg v(vcn) from={2 * PERIOD:.4e} to={4 * PERIOD:.4e}",
            "let span_ps = (last - first) * 1e12",
            "let delay_ps = (first - clock) * 1e12",
            "let rise_ps = (high - low) * 1e12",
            "let fall_ps = (low_f - high_f) * 1e12",
            f'echo "span_ps_c{code} = $&span_ps"',
            f'echo "delay_ps_c{code} = $&delay_ps"',
            f'echo "rise_ps_c{code} = $&rise_ps"',
            f'echo "fall_ps_c{code} = $&fall_ps"',
            f'echo "vcp_c{code} = $&vcp_mean"',
            f'echo "vcn_c{code} = $&vcn_mean"',
        ]
        if settled:
            late = f"{(waves_run - 4) * PERIOD:.4e}"
            lines += [
                f"meas tran first_settled when v(t4)={half} rise={SETTLED_WAVE}",
                f"meas tran last_settled when v(t36)={half} rise={SETTLED_WAVE}",
                f"meas tran vcp_settled avg v(vcp) from={late} to={stop - 0.2e-9:.4e}",
                f"meas tran vcn_settled avg v(vcn) from={late} to={stop - 0.2e-9:.4e}",
                "let settled_ps = (last_settled - first_settled) * 1e12",
                f'echo "settled_ps_c{code} = $&settled_ps"',
                f'echo "vcp_settled_c{code} = $&vcp_settled"',
                f'echo "vcn_settled_c{code} = $&vcn_settled"',
            ]
        lines += [
            # a failed measure of the next code must not find this one's vectors
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_deck(env):
    """rx into div8, loaded as at the top level, for the divider's delay from clk_in."""
    vdd = float(env["SIGNOFF_VDD"])
    half = vdd / 2
    lines = preamble(env, "divider delay", options=SOLVER, supply=True)
    cycles = int(DIVIDER_RESET_NS * 1e-9 / PERIOD) + 13
    lines += clock_source(vdd, cycles, False)
    lines += [
        f"vrst rst_a 0 pwl(0 {vdd} {DIVIDER_RESET_NS}n {vdd} {DIVIDER_RESET_NS + 0.1}n 0)",
        "xrst rst rst_a vdd 0 sg13g2_buf_1",
        "xrx clk_in clk_rx vdd 0 rx",
        "xdiv clk_rx clk_div rst vdd 0 div8",
        "* the logic's clock input and wire",
        "xload clk_div_b clk_div vdd 0 sg13g2_buf_1",
        ".control",
        f"tran 5p {(cycles + 1) * PERIOD:.4e} 0 {MAX_STEP}",
        f"meas tran clock when v(clk_in)={half} rise=1",
        f"meas tran divided when v(clk_div)={half} rise=1",
        f"meas tran later when v(clk_div)={half} rise=2",
        'echo "clock_s = $&clock"',
        'echo "divided_s = $&divided"',
        "let update = later - divided",
        'echo "update_s = $&update"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(env):
    """DC bias points of the dac at every code, code bits through kit buffers.

    One DC sweep steps through all 64 codes, and every point starts from the
    last one, so only the first needs gmin stepping. The sweep runs at tight
    Newton tolerances, because at the default ones a point that starts from its
    neighbour lands up to 0.5 mV from the operating point that a run of its own
    finds.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, "bias points", options=f"{SOLVER} reltol=1e-6 vntol=1e-9",
                     supply=True)
    lines += ["* code as a voltage, its bits through kit buffers", "vcode code_in 0 0"]
    for index in range(6):
        lines += [f"bc{index} c{index}_a 0 v={vdd} * (floor((v(code_in) + 0.5) / {1 << index}) - "
                  f"2 * floor((v(code_in) + 0.5) / {2 << index}))",
                  f"xc{index} c{index} c{index}_a vdd 0 sg13g2_buf_1"]
    lines += ["xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
              ".control", "dc vcode 0 63 1", "let code = 0", "while code < 64",
              "  let bias_p = v(vcp)[code]", "  let bias_n = v(vcn)[code]",
              # a file of its own, because the gmin-stepping notes on stderr split lines of the log
              f'  echo "bias $&code $&bias_p $&bias_n" >> {BIAS_FILE}',
              "  let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_points(text):
    found = re.findall(r"^bias\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", text, re.MULTILINE)
    points = {int(code): (float(vcp), float(vcn)) for code, vcp, vcn in found}
    if sorted(points) != list(range(64)):
        raise BenchError(f"bias points for {len(points)} codes, 64 expected")
    return points


def monotonic(table):
    """(code, span) points with the spans made non-decreasing by the model's least-squares fit."""
    points = sorted(table)
    values = fit_model.monotonic([span for _, span in points])
    return [(code, float(value)) for (code, _), value in zip(points, values)]


def next_guess(table, period):
    """Code to simulate next, or None once two neighbouring codes bracket the period."""
    points = monotonic(table)
    below = [(code, span) for code, span in points if span < period]
    above = [(code, span) for code, span in points if span >= period]
    if not below:
        code, _ = points[0]
        return max(code - 16, 0) if code > 0 else None
    if not above:
        code, _ = points[-1]
        return min(code + 16, 63) if code < 63 else None
    (low, span_low), (high, span_high) = below[-1], above[0]
    if high - low <= 1:
        return None
    guess = low + (period - span_low) / (span_high - span_low) * (high - low)
    return int(min(max(round(guess), low + 1), high - 1))


def lock_code(table, period):
    """Code nearest the point where the fitted span, straight between fitted codes, is one
    period."""
    points = monotonic(table)
    if points[0][1] >= period or points[-1][1] < period:
        raise BenchError(f"codes {points[0][0]} to {points[-1][0]} do not bracket one period")
    above = next(index for index, (_, span) in enumerate(points) if span >= period)
    (low, span_low), (high, span_high) = points[above - 1], points[above]
    return int(round(low + (period - span_low) / (span_high - span_low) * (high - low)))


def bias_tables(spans, points):
    """Span against vcp and against vcn, each sorted by voltage, from the fitted codes."""
    fitted = monotonic(spans)
    tables = []
    for index, name in enumerate(("vcp", "vcn")):
        steps = np.diff([points[code][index] for code, _ in fitted])
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise BenchError(f"{name} does not change monotonically with code")
        tables.append(sorted((points[code][index], span) for code, span in fitted))
    return tuple(tables)


def fit_line(env, work, band):
    """Spans around the lock code of the band, and the stand-in's edge figures."""
    spans, figures = {}, {}

    def measure(codes):
        codes = [code for code in dict.fromkeys(codes) if code not in spans]
        if not codes:
            return
        deck = work / f"span_b{band}_c{'_'.join(str(code) for code in codes)}.sp"
        deck.write_text(span_deck(env, codes, band))
        text, _ = run_ngspice(deck)
        for code in codes:
            spans[code] = figure(text, f"span_ps_c{code}") * 1e-12
            figures[code] = {name: figure(text, f"{name}_c{code}")
                             for name in ("delay_ps", "rise_ps", "fall_ps", "vcp", "vcn")}


    measure([20, 40])
    while (guess := next_guess(sorted(spans.items()), PERIOD)) is not None:
        measure([guess])
    code = lock_code(sorted(spans.items()), PERIOD)
    reach = [min(max(code + step, 0), 63) for step in (-FIT_REACH, FIT_REACH)]
    measure([each for each in reach if all(abs(each - known) > 1 for known in spans)])

    deck = work / f"settled_b{band}_c{code}.sp"
    deck.write_text(span_deck(env, [code], band, settled=True))
    text, _ = run_ngspice(deck)
    shift = (figure(text, f"settled_ps_c{code}") - figure(text, f"span_ps_c{code}")) * 1e-12
    settled = {"code": code, "shift_s": shift, "vcp": figure(text, f"vcp_settled_c{code}"),
               "vcn": figure(text, f"vcn_settled_c{code}")}
    spans = sorted((each, span + shift) for each, span in spans.items())
    code = lock_code(spans, PERIOD)
    return code, spans, figures[min(figures, key=lambda each: abs(each - code))], settled


def starving_loads(dcell_text, line_texts):
    """Gate loads of the line on the bias lines: every starving device of every cell.

    The devices whose gate is vcp or vcn are copied from the cell with the
    number of cells as their multiplier, and their drains are held at the
    levels they sit at in a conducting cell.
    """
    body = dcell_text.split(".subckt dcell", 1)
    if len(body) < 2:
        raise BenchError("no dcell subcircuit")
    cell = body[1].split(".ends", 1)[0]
    count = sum(len(re.findall(r"^x\S+\s.*\bdcell\s*$", text, re.MULTILINE | re.IGNORECASE))
                for text in line_texts)
    if count == 0:
        raise BenchError("no dcell instance in the line")
    lines = []
    for line in cell.splitlines():
        tokens = line.split("$")[0].split()
        if len(tokens) < 6 or not tokens[0].lower().startswith("x"):
            continue
        drain, gate, source, bulk, model = tokens[1:6]
        if gate not in ("vcp", "vcn"):
            continue
        parameters = [token for token in tokens[6:] if not token.startswith("m=")]
        sink = "load_p" if gate == "vcp" else "load_n"
        lines.append(f"{tokens[0]}_load {sink} {gate} {source} {bulk} {model} "
                     + " ".join(parameters) + f" m={count}")
    if not any(line.split()[2] == "vcp" for line in lines) or \
            not any(line.split()[2] == "vcn" for line in lines):
        raise BenchError("the dcell has no starving device on vcp or on vcn")
    return count, lines


# logic in d_cosim

INPUTS = (["clk_div", "rst_n", "dec"] + [f"pattern{index}" for index in range(8)]
          + ["pclk", "test_start"] + [f"test_code{index}" for index in range(6)]
          + [f"test_band{index}" for index in range(3)] + [f"test_trim{index}" for index in range(6)]
          + ["prime_clock", "prime_hold"])
OUTPUTS = ([f"code{index}" for index in range(6)] + [f"band{index}" for index in range(3)]
           + ["swap"] + [f"trim{index}" for index in range(6)]
           + ["lock", "gain_fine", "loss_of_lock", "trim_done", "search_failed", "trim_limit",
              "irq", "phase_update", "trim_update", "applied_dec", "running"])
DRIVEN = [f"code{index}" for index in range(6)] + [f"band{index}" for index in range(3)] \
    + ["swap"] + [f"trim{index}" for index in range(6)]
RECORDED = ["lock", "gain_fine", "loss_of_lock", "trim_done", "running", "phase_update",
            "applied_dec"]


def prime_lines(vdd):
    """Two clock edges with dec held high, which leave two short decisions in the synchronizer."""
    edge = 10e-12
    clock = ["0 0"]
    for at in PRIME_EDGES:
        clock += [f"{at:.4e} 0", f"{at + edge:.4e} {vdd}", f"{at + 4 * edge:.4e} {vdd}",
                  f"{at + 5 * edge:.4e} 0"]
    return ["* start state: two short decisions preloaded in the synchronizer",
            f"vprime_clock prime_clock_a 0 pwl({' '.join(clock)})",
            f"vprime_hold prime_hold_a 0 pwl(0 {vdd} {PRIME_HOLD:.4e} {vdd} "
            f"{PRIME_HOLD + edge:.4e} 0)"]


def logic_lines(vdd, library, code, band, trim, analog_inputs, primed=False):
    """d_cosim logic started through test_start, with bridges to and from the analog side.

    analog_inputs maps clk_div, dec and pattern0 to pattern7 to analog nodes.
    Driven outputs come out on <name>_a nodes, recorded ones on v_<name>. primed preloads
    two short decisions.
    """
    half = vdd / 2
    fixed = {"test_start": 1, "prime_clock": 0, "prime_hold": 0}
    if "rst_n" not in analog_inputs:
        analog_inputs = {**analog_inputs, "rst_n": "rst_n_a"}
    analog_inputs = {**analog_inputs, "pclk": "pclk_a"}
    if primed:
        analog_inputs.update({"prime_clock": "prime_clock_a", "prime_hold": "prime_hold_a"})
    fixed.update({f"test_code{index}": level for index, level in enumerate(bits(code, 6))})
    fixed.update({f"test_band{index}": level for index, level in enumerate(bits(band, 3))})
    fixed.update({f"test_trim{index}": level for index, level in enumerate(bits(trim, 6))})
    sampled = [name for name in INPUTS if name in analog_inputs]
    inputs = [f"d_{name}" if name in analog_inputs else ("d_one" if fixed[name] else "d_zero")
              for name in INPUTS]
    outputs = [f"d_{name}" for name in OUTPUTS]
    bridged = DRIVEN + RECORDED
    analog_out = [f"{name}_a" if name in DRIVEN else f"v_{name}" for name in bridged]
    power_up = []
    if analog_inputs["rst_n"] == "rst_n_a":
        # Verilator starts every flop at zero, and a reset that is low from t = 0 makes no
        # edge, so the pclk domain is released by two pclk edges and reset by a short rst_n
        # pulse, which puts CTRL at its reset values (tracking gain 2) before clk_div starts
        power_up = [f"vrstn rst_n_a 0 pwl(0 {vdd} 60p {vdd} 70p 0 90p 0 100p {vdd})"]
    power_up.append(f"vpclk pclk_a 0 pwl(0 0 10p 0 15p {vdd} 20p {vdd} 25p 0 30p 0 35p {vdd} "
                    f"40p {vdd} 45p 0)")
    if primed:
        power_up += prime_lines(vdd)
    return [
        "* logic, started at the preset's operating point through test_start",
        *power_up,
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        "alevels [high low] [d_one d_zero] levels",
        f".model levels adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
        "asample [" + " ".join(analog_inputs[name] for name in sampled) + "] ["
        + " ".join(f"d_{name}" for name in sampled) + "] sampler",
        f".model sampler adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
        # vlnggen orders a vector from its top bit down
        "alogic [" + " ".join(reversed(inputs)) + "] [" + " ".join(reversed(outputs))
        + "] tidal",
        f'.model tidal d_cosim simulation="{library}" delay=10p',
        "adrive [" + " ".join(f"d_{name}" for name in bridged) + "] [" + " ".join(analog_out)
        + "] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def build_logic(work):
    target = work / "cosim"
    done = subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(target)],
                          capture_output=True, text=True)
    library = target / "tidal_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"no logic library: {done.stderr.strip()[-300:]}")
    return library


def word(data, prefix, width, vdd):
    return sum((1 << index) * data[f"v({prefix}{index}_a)"] for index in range(width)) / vdd


def record_signals(data, vdd, ref, fb):
    return {
        "clk_in": data["v(clk_in)"], "clk_div": data["v(clk_div)"], "ref": data[ref],
        "fb": data[fb], "dec": data["v(dec)"], "code": word(data, "code", 6, vdd),
        "trim": word(data, "trim", 6, vdd), "swap": data["v(swap_a)"],
        "lock": data["v(v_lock)"],
    }


SAVED = (["v(clk_in)", "v(clk_div)", "v(dec)", "v(swap_a)"]
         + [f"v(code{index}_a)" for index in range(6)] + [f"v(trim{index}_a)" for index in range(6)]
         + [f"v(band{index}_a)" for index in range(3)] + [f"v(v_{name})" for name in RECORDED])


# settling part

def square(start, period, rise, fall, vdd):
    """B-source expression of a clock whose rising edges cross mid-level at start + k period.

    The edges are linear ramps of the given 20 to 80% times.
    """
    rise_full, fall_full = rise / 0.6, fall / 0.6
    phase = f"((time - ({start})) / {period:.6e} + {rise_full / 2 / period:.6e})"
    fraction = f"({phase} - floor({phase}))"
    up = f"min(1, max(0, {fraction} * {period / rise_full:.6e}))"
    down = (f"min(1, max(0, ({fraction} - {0.5 + (rise_full - fall_full) / 2 / period:.6e})"
            f" * {period / fall_full:.6e}))")
    return f"{vdd} * ({up} - {down})"


def pulse(first, period, rise, fall, vdd):
    """PULSE source with the same edges as square(), low until its first rising edge.

    Its corners are breakpoints, after each of which the time step starts small
    again, so it is kept for clocks that the logic reads.
    """
    rise_full, fall_full = rise / 0.6, fall / 0.6
    delay = (first - rise_full / 2) % period
    width = period / 2 - (rise_full + fall_full) / 2
    if not (rise > 0 and fall > 0 and width > 0):
        raise BenchError(f"edges of {rise * 1e12:.0f} and {fall * 1e12:.0f} ps do not fit a "
                         f"period of {period * 1e12:.0f} ps")
    return (f"pulse(0 {vdd:g} {delay:.6e} {rise_full:.6e} {fall_full:.6e} {width:.6e} "
            f"{period:.6e})")


def detector_window(phase0, divided, active):
    """Opening time of the first window of active reference cycles and its length.

    The window closes at the middle of the first low phase of phase 0 after each
    clk_div rising edge and opens active periods earlier, so both taps are low
    whenever it switches.
    """
    if not 0 < active < CYCLES_PER_UPDATE:
        raise BenchError(f"{active} active cycles of {CYCLES_PER_UPDATE}")
    middle_low = phase0 - PERIOD / 4
    close = middle_low + math.ceil((divided - middle_low) / PERIOD) * PERIOD
    return close - active * PERIOD, active * PERIOD


def settling_first_edge(fit):
    """First rise of the stand-in clk_div, in the second reference cycle.

    clk_div must start low, or the logic would take its first level for a
    rising edge at t = 0.
    """
    return fit["clock_s"] + PERIOD + fit["divider_ps"] * 1e-12


def start_bias(prefix, bias):
    """Hold the bias lines at the preset's DC point while the operating point is found.

    XSPICE outputs are still low when the operating point is solved, so
    without it the run would start from code 0's bias and spend its first
    ten cycles settling.
    """
    return [f".ic v({prefix}vcp)={bias[0]:.6f} v({prefix}vcn)={bias[1]:.6f}"]


def stop_lines(saved, output, monitor, limit, options):
    """Control block that stops the transient where the monitor passes its mark, or at limit."""
    settings = [f"set xtrtol={options['xtrtol']}"] if options.get("xtrtol") else []
    return [".control", "set wr_singlescale", "set wr_vecnames", *settings,
            f"stop when {monitor}", f"tran 5p {limit:.6e} 0 {options.get('max_step', MAX_STEP)}",
            f"wrdata {output} {' '.join(saved)}", "rusage all", f'echo "{DECK_END} = 1"', ".endc",
            ".end"]


# ngspice reports its own stop condition as an interrupted run
STOPPED = re.compile(r"^.*condition met: stop\s+when .*\n(?:doAnalyses: (?:pause requested|"
                     r"Too many iterations without convergence)\s*\n)?"
                     r"\s*\n?tran simulation interrupted\s*\n", re.MULTILINE)


def stop_failure(text):
    """Reason why the log of a run with a stop condition is not to be trusted, or None."""
    return control_failure(text, STOPPED, DECK_END)



def run_to_stop(deck_path):
    """One ngspice run that ends on its stop condition or at its time limit.

    Returns the log and the run's CPU seconds.
    """
    return run_paused(deck_path, STOPPED, DECK_END)


def update_counter(name, enable):
    """Node that counts clk_div updates while enable holds and resets when it drops.

    It only decides where the run stops, and the waveforms are judged after.
    """
    rate = 1e-12 / (CYCLES_PER_UPDATE * PERIOD)
    return [f"b{name} 0 {name} i={rate:.6e} * ({enable}) - 1e-3 * v({name}) * (1 - ({enable}))",
            f"c{name} {name} 0 1p", f"r{name} {name} 0 1g"]


def settling_deck(env, library, band, code, trim, fit, options):
    """pd and dac on transistors, logic in d_cosim, line and div8 as stand-ins.

    Phase 0 and tap (0, 9) are clocks with the fitted tap edges, tap (0, 9)
    later by the span that the fit gives for the dac's live vcp and vcn. Each
    edge sees the span of about half a span before it, so the span reaches the
    tap through a lag of half a period, as an edge that crosses the line
    averages the bias over its flight.

    The logic reads the detector once an update, so the taps switch only in
    the last active cycles before each clk_div edge and rest low between. The
    detector resets every cycle, and its flip point with three active cycles
    matched the one of a run with eight to 0.05 ps at tt.
    """
    vdd = float(env["SIGNOFF_VDD"])
    by_vcp, by_vcn = fit["by_vcp"], fit["by_vcn"]
    table_p = ", ".join(f"{voltage:.6f}, {span * 1e9:.6f}" for voltage, span in by_vcp)
    table_n = ", ".join(f"{voltage:.6f}, {span * 1e9:.6f}" for voltage, span in by_vcn)
    rise, fall = fit["rise_ps"] * 1e-12, fit["fall_ps"] * 1e-12
    clock = f"{fit['clock_s']:.6e}"
    # phase 0 rises after a falling edge of clk_in, because the interpolator inverts
    phase0 = fit["clock_s"] + PERIOD / 2 + fit["delay_ps"] * 1e-12
    divided = settling_first_edge(fit)
    update = CYCLES_PER_UPDATE * PERIOD
    active = options.get("active_cycles", ACTIVE_CYCLES)
    pattern = {}
    lines = preamble(env, "settling part", options=options.get("solver", SOLVER),
                     supply=True)
    lines += [f".option reltol={options['reltol']}"] + start_bias("", fit["points"][code])
    lines += [
        "* reference clock and divided clock (stand-in for rx and div8)",
        f"bclk clk_in 0 v={square(clock, PERIOD, 60e-12, 60e-12, vdd)}",
        f"vdiv clk_div 0 {pulse(divided, update, 60e-12, 60e-12, vdd)}",
        "* span from the live bias, through half a period of lag",
        f"bspan span_live 0 v=0.5 * (pwl(v(vcp), {table_p}) + pwl(v(vcn), {table_n}))",
        "rlag span_live span 1k",
        f"clag span 0 {PERIOD / 2 / 1e3:.4e}",
    ]
    gate = "1"
    if active < CYCLES_PER_UPDATE:
        opening, length = detector_window(phase0, divided, active)
        # the detector only has to decide in the last cycles before each clk_div edge
        lines += [f"* taps switch in the last {active} reference cycles of every update",
                  f"vwindow window 0 pulse(0 1 {opening % update:.6e} 10p 10p "
                  f"{length - 10e-12:.6e} {update:.6e})"]
        gate = f"(v(window) + (time < {opening + length:.6e}))" if opening < 0 else "v(window)"
    lines += [
        "* phase 0 and tap (0, 9), stand-ins for rx, interp and matrix",
        f"btap0 tap0 0 v={square(f'{phase0:.6e}', PERIOD, rise, fall, vdd)} * {gate}",
        f"btap9 tap9 0 v={square(f'({phase0:.6e} + v(span) * 1e-9)', PERIOD, rise, fall, vdd)}"
        f" * {gate}",
        "xob0 tap0 p0 vdd 0 obuf",
        "xob9 tap9 fb vdd 0 obuf",
        "xlane0 p0 vdd 0 lane",
        "xlane9 fb vdd 0 lane",
        "* the top level's extra load on fb, on both taps so that they match",
        "xload0 p0_load p0 vdd 0 sg13g2_buf_1",
        "xload9 fb_load fb vdd 0 sg13g2_buf_1",
        "* harmonic pattern from the same span",
    ]
    for index in range(8):
        k = 2 + 4 * index
        # phase k is high at phase 0's rising edge when its delay modulo T is over T/2
        lines.append(f"bpat{index} pat{index} 0 v={vdd} * (0.5 + 0.5 * tanh(50 * sin("
                     f"2 * pi * ({k} * v(span) * 1e-9 / 32 / {PERIOD:.6e}) - pi)))")
        pattern[f"pattern{index}"] = f"pat{index}"
    lines += [
        "* detector and bias on transistors",
        "xpd p0 fb swap trim0 trim1 trim2 trim3 trim4 trim5 dec vdd 0 pd",
        "xdac code0 code1 code2 code3 code4 code5 vcp vcn vdd 0 dac",
        f"* starving gates of the line's {fit['cells']} cells",
        f"vload_p load_p 0 {vdd - 0.1:g}",
        "vload_n load_n 0 0.1",
        *fit["loads"],
        "* logic outputs through kit buffers",
    ]
    for name in DRIVEN:
        if not name.startswith("band"):
            lines.append(f"x{name} {name} {name}_a vdd 0 sg13g2_buf_1")
    inputs = {"clk_div": "clk_div", "dec": "dec", **pattern}
    lines += logic_lines(vdd, library, code, band, trim, inputs)
    lines += ["* updates with the lock flag raised"]
    lines += update_counter("held", f"v(v_lock) > {vdd / 2}")
    saved = SAVED + ["v(p0)", "v(fb)", "v(span)", "v(vcp)", "v(vcn)"]
    limit = update_time(settling_first_edge(fit), SETTLING_LIMIT)
    lines += [".save " + " ".join(saved + ["v(held)"])]
    lines += stop_lines(saved, "settling.txt", f"v(held) > {judge.HOLD_UPDATES + 0.5}", limit,
                        options)
    return "\n".join(lines) + "\n"


def update_time(first_edge, count):
    """Time just after the clk_div edge that closes record entry count - 1."""
    return first_edge + (count - 1) * CYCLES_PER_UPDATE * PERIOD + 0.5e-9


def read_record(path, vdd, ref, fb):
    data = waves.read_wrdata(path)
    return data, judge.updates(data["time"], record_signals(data, vdd, ref, fb), vdd, PERIOD)


def held_levels(data, name, vdd):
    return bool(np.all(data[f"v(v_{name})"][data["time"] > 0.2e-9] > vdd / 2))


def settling_part(env, work, library, band, code, fit, options):
    vdd = float(env["SIGNOFF_VDD"])
    deck = work / "settling.sp"
    deck.write_text(settling_deck(env, library, band, code, MID_TRIM, fit, options))
    _, seconds = run_to_stop(deck)
    data, record = read_record(work / "settling.txt", vdd, "v(p0)", "v(fb)")
    verdict = judge.judge_settling(record, PERIOD)
    band_codes = np.rint(word(data, "band", 3, vdd)).astype(int)
    if verdict.passed and np.any(band_codes[data["time"] > 1e-9] != band):
        verdict = judge.Verdict(False, "the band left the fitted band", dither=verdict.dither)
    if verdict.passed and not held_levels(data, "running", vdd):
        verdict = judge.Verdict(False, "the clk_div domain was not running from the start")
    return {"verdict": verdict, "record": record, "data": data, "seconds": seconds,
            "cycles": data["time"][-1] / PERIOD, "trim": int(record.trims[-1]),
            "updates": len(record)}


# transistor part

# supply group of every block of the analog top, by the subcircuit an instance calls; kit
# cells (the logic's buffers and the fb load) share one
SUPPLY_GROUPS = {"rx": "rx", "interp": "interp", "matrix": "matrix", "dac": "dac",
                 "obuf": "obuf", "lane": "obuf", "hcheck": "hcheck", "pd": "pd", "div8": "div8"}
KIT_GROUP = "buffers"
GROUPS = ("rx", "interp", "matrix", "dac", "obuf", "hcheck", "pd", "div8", KIT_GROUP)
SPLIT_TOP = "tidal_taps_split"


def split_supply(text):
    """The analog top as tidal_taps_split, each block on the supply port of its group.

    Only the supply nets change, so every block and every signal net stays as drawn.
    """
    found = re.search(r"^\.subckt\s+tidal_taps\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError("no subcircuit tidal_taps")
    ports = found.group(1).split()
    if ports[-2:] != ["vdd", "vss"]:
        raise BenchError("tidal_taps does not end its ports with vdd vss")
    lines, used = [], set()
    for line in subckt_body(text, "tidal_taps").splitlines():
        netlist, _, comment = line.partition(";")
        tokens = netlist.split()
        if not tokens or tokens[0].startswith("*"):
            lines.append(line)
            continue
        if not tokens[0].lower().startswith("x"):
            raise BenchError(f"tidal_taps holds a device that is not a block: {line.strip()}")
        cell = tokens[-1]
        group = SUPPLY_GROUPS.get(cell, KIT_GROUP if cell.startswith("sg13g2_") else None)
        if group is None:
            raise BenchError(f"no supply group for {cell} in tidal_taps")
        if tokens[1:-1].count("vdd") != 1:
            raise BenchError(f"{tokens[0]} in tidal_taps has no single vdd pin")
        used.add(group)
        tokens = [f"vdd_{group}" if token == "vdd" else token for token in tokens]
        lines.append(" ".join(tokens) + (f" ;{comment}" if comment else ""))
    if used != set(GROUPS):
        raise BenchError(f"supply groups without a block: {sorted(set(GROUPS) - used)}")
    head = [f".subckt {SPLIT_TOP} " + " ".join(ports[:-2] + [f"vdd_{group}" for group in GROUPS]
                                                + ["vss"])]
    return "\n".join(head + lines + [f".ends {SPLIT_TOP}"]) + "\n"


def turn_lines(vdd, after):
    """Latches set by the first applied phase decision of each sign after time after, which
    leaves out the two preloaded decisions."""
    half = vdd / 2
    applied = f"(v(v_phase_update) > {half}) * (time > {after:.4e})"
    lines = ["* first transistor decision of each sign applied"]
    for name, sign in (("raised", f"(v(v_applied_dec) > {half})"),
                       ("lowered", f"(v(v_applied_dec) < {half})")):
        lines += [f"b{name} 0 {name} i=1e-3 * {applied} * {sign} * (v({name}) < 1)",
                  f"c{name} {name} 0 1p", f"r{name} {name} 0 1g"]
    return lines


def transistor_deck(env, library, band, code, trim, fit, options, release=None,
                    output="transistor.txt", until_held=False):
    """Whole transistor deck with every block on a supply source of its own.

    The transistor part starts with two short decisions preloaded and stops one update after
    transistor decisions of both signs have acted. until_held runs from a plain preset start
    until lock holds.
    """
    vdd = float(env["SIGNOFF_VDD"])
    phases = " ".join(f"p{k}" for k in range(32))
    patterns = " ".join(f"pat{index}" for index in range(8))
    control = " ".join([f"code{index}_a" for index in range(6)]
                       + [f"band{index}_a" for index in range(3)] + ["swap_a"]
                       + [f"trim{index}_a" for index in range(6)])
    supplies = " ".join(f"vdd_{group}" for group in GROUPS)
    split = pathlib.Path(env["SIGNOFF_DIR"]) / f"{SPLIT_TOP}.sp"
    split.write_text(split_supply((ROOT / "spice/tidal_taps.sp").read_text()))
    lines = preamble(env, "whole loop on transistors", LEVELS, options.get("solver", SOLVER))
    lines += [f".include {split}", "* a supply source for every block"]
    lines += [f"vsup_{group} vdd_{group} 0 {vdd}" for group in GROUPS]
    lines += [f".option reltol={options['reltol']}"] + start_bias("xdut.", fit["points"][code])
    lines += clock_source(vdd, options["updates"] * CYCLES_PER_UPDATE + 16, False)
    lines += ["* lane loads"] + [f"xlane{k} p{k} vdd_obuf 0 lane" for k in range(32)]
    lines += [f"vrst rst 0 pwl(0 {vdd} {DIVIDER_RESET_NS}n {vdd} {DIVIDER_RESET_NS + 0.1}n 0)",
              f"xdut clk_in {phases} {control} dec {patterns} clk_div rst {supplies} 0 "
              f"{SPLIT_TOP}"]
    inputs = {"clk_div": "clk_div", "dec": "dec",
              **{f"pattern{index}": f"pat{index}" for index in range(8)}}
    if release is not None:
        # the logic held in reset until release, for comparison with a start at t = 0
        lines.append(f"vrstn rst_n 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {vdd})")
        inputs["rst_n"] = "rst_n"
    first = fit["divided_s"]
    while release is not None and first < release:
        first += CYCLES_PER_UPDATE * PERIOD
    update = CYCLES_PER_UPDATE * PERIOD
    lines += logic_lines(vdd, library, code, band, trim, inputs, primed=not until_held)
    if until_held:
        lines += ["* updates with the lock flag raised"]
        lines += update_counter("held", f"v(v_lock) > {vdd / 2}")
        counter, monitor = "v(held)", f"v(held) > {judge.HOLD_UPDATES + 0.5}"
    else:
        # the preloaded decisions act at the first two edges, so the latches open after the third
        lines += turn_lines(vdd, first + 2 * update + 0.5e-9)
        lines += update_counter("closing", "(v(raised) > 0.5) * (v(lowered) > 0.5)")
        counter, monitor = "v(closing)", f"v(closing) > {CLOSING_UPDATES}"
    saved = SAVED + ["v(p0)", "v(xdut.fb)"] + [f"i(vsup_{group})" for group in GROUPS]
    limit = update_time(first, options["updates"])
    lines += [".save " + " ".join(saved + [counter])]
    lines += stop_lines(saved, output, monitor, limit, options)
    return "\n".join(lines) + "\n"


def block_power(record, window, data, vdd):
    """Mean power of every supply group over the window, in watts."""
    return {group: judge.window_power(record, window, data["time"], vdd,
                                      data[f"i(vsup_{group})"])
            for group in GROUPS}


def transistor_part(env, work, library, band, code, trim, fit, options):
    vdd = float(env["SIGNOFF_VDD"])
    deck = work / "transistor.sp"
    deck.write_text(transistor_deck(env, library, band, code, trim, fit, options))
    _, seconds = run_to_stop(deck)
    data, record = read_record(work / "transistor.txt", vdd, "v(p0)", "v(xdut.fb)")
    verdict = judge.judge_transistor(record, PERIOD)
    if verdict.passed and not held_levels(data, "running", vdd):
        verdict = judge.Verdict(False, "the clk_div domain was not running from the start")
    result = {"verdict": verdict, "record": record, "seconds": seconds,
              "cycles": data["time"][-1] / PERIOD, "updates": len(record)}
    if verdict.passed:
        result["spe"] = verdict.error
        result["slew"] = judge.slew(record, verdict.approach)
        window = (len(record) - 2, len(record) - 1)
        result["blocks"] = block_power(record, window, data, vdd)
        result["power"] = sum(result["blocks"].values())
    return result


def held_code(settling):
    """Lock code L of the settling part: its mean code over the updates that held lock."""
    window = settling["verdict"].dither
    return int(round(float(np.mean(settling["record"].codes[window[0]:window[1] + 1]))))


def full_part(env, work, library, band, code, trim, fit, options):
    """Whole transistor deck from a preset start, run until lock holds after gain shift 2."""
    vdd = float(env["SIGNOFF_VDD"])
    deck = work / "full.sp"
    deck.write_text(transistor_deck(env, library, band, code, trim, fit, options,
                                    output="full.txt", until_held=True))
    _, seconds = run_to_stop(deck)
    data, record = read_record(work / "full.txt", vdd, "v(p0)", "v(xdut.fb)")
    gain = judge.flag_levels("gain_fine", data["time"], data["v(v_gain_fine)"], record, vdd)
    verdict = judge.judge_full(record, gain, PERIOD)
    if verdict.passed and not held_levels(data, "running", vdd):
        verdict = judge.Verdict(False, "the clk_div domain was not running from the start")
    result = {"verdict": verdict, "record": record, "seconds": seconds, "gain": gain,
              "cycles": data["time"][-1] / PERIOD, "updates": len(record)}
    if verdict.passed:
        result["spe"] = judge.mean_error(record, verdict.dither)
        result["blocks"] = block_power(record, verdict.dither, data, vdd)
        result["power"] = sum(result["blocks"].values())
    return result


def print_full(full):
    record, verdict = full["record"], full["verdict"]
    print(f"full_updates = {full['updates']}")
    print(f"full_cycles = {full['cycles']:.0f}")
    print(f"full_cpu_seconds = {full['seconds']:.0f}")
    print(f"full_cpu_seconds_per_cycle = {full['seconds'] / full['cycles']:.2f}")
    trimming = np.flatnonzero(record.swaps)
    if trimming.size:
        print(f"full_trim_update = {trimming[0]}")
    for name, levels in (("gain", full["gain"]), ("lock", record.lock)):
        raised = np.flatnonzero(levels)
        if raised.size:
            print(f"full_{name}_update = {raised[0]}")
    print(f"full_final_trim = {record.trims[-1]}")
    print(f"full_locked = {int(verdict.passed)}")
    if verdict.passed:
        first, last = verdict.dither
        print(f"full_hold_code_spread = {int(np.ptp(record.codes[first:last + 1]))}")
        print(f"full_mean_error_ps = {full['spe'] * 1e12:.3f}")
        print(f"full_spe_ps = {abs(full['spe']) * 1e12:.3f}")
        print(f"full_power_mw = {full['power'] * 1e3:.4f}")
        for group, power in full["blocks"].items():
            print(f"full_power_{group}_mw = {power * 1e3:.4f}")
    else:
        print(f"loop bench: full run, {verdict.reason}", file=sys.stderr)


# model from the same start state

def step_deck(env, code, loads):
    """dac with the line's starving gates, one code step up at STEP_AT."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"bias step from code {code}", options=SOLVER, supply=True)
    for index, (before, after) in enumerate(zip(bits(code, 6), bits(code + 1, 6))):
        lines += [f"vc{index} c{index}_a 0 pwl(0 {before * vdd} {STEP_AT:.4e} {before * vdd} "
                  f"{STEP_AT + 50e-12:.4e} {after * vdd})",
                  f"xc{index} c{index} c{index}_a vdd 0 sg13g2_buf_1"]
    lines += ["xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
              f"vload_p load_p 0 {vdd - 0.1:g}", "vload_n load_n 0 0.1", *loads,
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {STEP_AT + 80e-9:.4e}",
              "* the last time point repeats in this run, so the record is resampled",
              "linearize v(vcp) v(vcn)", "wrdata step.txt v(vcp) v(vcn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_params(corner, band, spans, points, step, trim):
    """Model parameters from this bench's own fits, with the detector at its trimmed threshold.

    The comparison starts in tracking, where the trim does not move, so the
    detector enters at the threshold that the settling part's trim left
    (zero) and its trim step only sets the scale of that trim.
    """
    codes = [code for code, _ in spans]
    coordinate = fit_model.bias_coordinate([points[code][0] for code in range(64)],
                                           [points[code][1] for code in range(64)])
    row = fit_model.span_against_code(codes, [span for _, span in spans], coordinate)
    return {
        "run": f"loop bench, {corner}, band {band} fitted and used in every band",
        "span_ps": [[float(value) * 1e12 for value in row]] * 8,
        "bias_step": step,
        "pd_offset_ps": -(trim - MID_TRIM) * 1.0,
        "pd_trim_step_ps": 1.0,
        "pd_window_ps": 0.0,
        "phase_error_ps": [0.0] * 32,
        "duty": 0.5,
    }


def model_slew(work, params, band, code, trim, updates):
    from model.harness import run_cases

    case = {"name": "loop", "mode": "preset", "freq_hz": FREQUENCY, "band": band, "code": code,
            "trim": trim, "bias_code": code, "max_updates": updates, "start": "test_start",
            "preload": 2, "seed": 1}
    # a few updates, so icarus's one-second build beats verilator's thirty
    result = run_cases(params, [case], work / "model", simulator="icarus")[0]
    trace = np.array(result["trace"], dtype=float)
    window = judge.approach_from_codes(trace[:, 1])
    return judge.trace_slew(trace[:, 5] * 1e-12, window), window


def fits(env, work, offset):
    began = child_seconds()
    band = 0
    code, spans, edges, settled = fit_line(env, work, band)
    cells, loads = starving_loads((ROOT / "spice/dcell.sp").read_text(),
                                  [(ROOT / level).read_text() for level in LINE_SCHEMATICS])
    bias = work / "bias.sp"
    bias.write_text(bias_deck(env))
    (work / BIAS_FILE).unlink(missing_ok=True)
    divider = work / "divider.sp"
    divider.write_text(divider_deck(env))
    step = work / "step.sp"
    step.write_text(step_deck(env, code - offset, loads))
    (divider_text, _), _, _ = [run_ngspice(deck) for deck in (divider, bias, step)]
    data = waves.read_wrdata(work / "step.txt")
    response = fit_model.bias_step(data["time"], data["v(vcp)"], data["v(vcn)"], STEP_AT)
    points = bias_points((work / BIAS_FILE).read_text())
    by_vcp, by_vcn = bias_tables(spans, points)
    clock, divided = figure(divider_text, "clock_s"), figure(divider_text, "divided_s")
    if abs(figure(divider_text, "update_s") / (CYCLES_PER_UPDATE * PERIOD) - 1) > 0.01:
        raise BenchError("div8 does not divide the reference by 8")
    kick = (settled["vcp"] - points[settled["code"]][0],
            settled["vcn"] - points[settled["code"]][1])
    fit = {"by_vcp": by_vcp, "by_vcn": by_vcn, "cells": cells, "loads": loads, "points": points,
           "clock_s": clock, "divided_s": divided, "settled": settled, "kick": kick,
           "divider_ps": ((divided - clock) % PERIOD) * 1e12, "bias_step": response, **edges}
    return band, code, spans, points, fit, child_seconds() - began


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--part", choices=("both", "settling", "transistor", "full"),
                        default="both",
                        help="full runs the whole transistor deck to a held lock after the "
                             "settling part")
    parser.add_argument("--trim", type=int, help="trim of a transistor part run alone")
    parser.add_argument("--lock-code", type=int, help="lock code of a transistor part run alone")
    parser.add_argument("--xtrtol", type=float, default=XTRTOL,
                        help="trtol of the transistor part")
    parser.add_argument("--reltol", type=float, default=2e-3)
    parser.add_argument("--active-cycles", type=int, default=ACTIVE_CYCLES,
                        help="reference cycles an update in which the settling part's taps switch")
    parser.add_argument("--updates", type=int, default=TRANSISTOR_LIMIT,
                        help="count limit of the transistor part")
    args = parser.parse_args(argv)
    if args.part == "transistor" and (args.trim is None or args.lock_code is None):
        parser.error("a transistor part run alone needs --trim and --lock-code")
    env = environment()
    corner = env["SIGNOFF_CORNER"]
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    offset = TRANSISTOR_OFFSET
    band, code, spans, points, fit, fit_seconds = fits(env, work, offset)
    print(f"fit_band = {band}")
    print(f"fit_lock_code = {code}")
    for each, span in spans:
        print(f"fit_span_c{each}_ps = {span * 1e12:.2f}")
    print(f"fit_vcp_lock = {points[code][0]:.4f}")
    print(f"fit_vcn_lock = {points[code][1]:.4f}")
    print(f"fit_divider_ps = {fit['divider_ps']:.1f}")
    print(f"fit_settle_ps = {fit['settled']['shift_s'] * 1e12:.2f}")
    print(f"fit_vcp_kick_mv = {fit['kick'][0] * 1e3:.2f}")
    print(f"fit_vcn_kick_mv = {fit['kick'][1] * 1e3:.2f}")
    print(f"fit_cpu_seconds = {fit_seconds:.0f}")
    library = build_logic(work)

    settling = None
    if args.part != "transistor":
        options = {"reltol": args.reltol, "max_step": SETTLING_MAX_STEP,
                   "active_cycles": args.active_cycles}
        settling = settling_part(env, work, library, band, code - SETTLING_OFFSET, fit, options)
        print(f"st_start_code = {code - SETTLING_OFFSET}")
        print(f"st_updates = {settling['updates']}")
        print(f"st_locked = {int(settling['verdict'].passed)}")
        print(f"st_trim = {settling['trim']}")
        print(f"st_cycles = {settling['cycles']:.0f}")
        print(f"st_cpu_seconds = {settling['seconds']:.0f}")
        print(f"st_cpu_seconds_per_cycle = {settling['seconds'] / settling['cycles']:.3f}")
        if not settling["verdict"].passed:
            print(f"loop bench: settling part, {settling['verdict'].reason}", file=sys.stderr)
        if args.part == "settling":
            return 0
    trim = settling["trim"] if settling else args.trim

    if args.part == "full":
        if not settling["verdict"].passed:
            raise BenchError("the settling part did not hold lock, so the full run has no start")
        start = held_code(settling) - FULL_OFFSET
        print(f"full_lock_code = {start + FULL_OFFSET}")
        print(f"full_start_code = {start}")
        print(f"full_trim = {trim}")
        options = {"reltol": args.reltol, "xtrtol": args.xtrtol, "max_step": MAX_STEP,
                   "updates": FULL_LIMIT}
        print_full(full_part(env, work, library, band, start, trim, fit, options))
        return 0

    if settling is not None and not settling["verdict"].passed:
        print("locked = 0")
        return 0
    lock = held_code(settling) if settling else args.lock_code
    start = lock - TRANSISTOR_OFFSET
    options = {"reltol": args.reltol, "xtrtol": args.xtrtol, "max_step": MAX_STEP,
               "updates": args.updates}
    transistor = transistor_part(env, work, library, band, start, trim, fit, options)
    record, verdict = transistor["record"], transistor["verdict"]
    print(f"tr_lock_code = {lock}")
    print(f"tr_start_code = {start}")
    print(f"tr_trim = {trim}")
    print(f"tr_updates = {transistor['updates']}")
    for index in range(1, len(record)):
        print(f"tr_update{index}_cycles = {record.counts[index]}")
    print(f"tr_passed = {int(verdict.passed)}")
    print(f"tr_cycles = {transistor['cycles']:.0f}")
    print(f"tr_cpu_seconds = {transistor['seconds']:.0f}")
    print(f"tr_cpu_seconds_per_cycle = {transistor['seconds'] / transistor['cycles']:.2f}")
    if verdict.passed:
        print(f"tr_turn_update = {verdict.dither[0]}")
        print(f"tr_short_code = {verdict.flip[0]}")
        print(f"tr_long_code = {verdict.flip[1]}")
        print(f"tr_error_short_ps = {verdict.ends[0] * 1e12:.3f}")
        print(f"tr_error_long_ps = {verdict.ends[1] * 1e12:.3f}")
        print(f"tr_slew_ps_per_update = {transistor['slew'] * 1e12:.3f}")
        print(f"tr_mean_error_ps = {transistor['spe'] * 1e12:.3f}")
        print(f"spe_ps = {abs(transistor['spe']) * 1e12:.3f}")
        print(f"power_mw = {transistor['power'] * 1e3:.4f}")
        for group, power in transistor["blocks"].items():
            print(f"power_{group}_mw = {power * 1e3:.4f}")
    else:
        print(f"loop bench: transistor part, {verdict.reason}", file=sys.stderr)
    if verdict.passed:
        # a model that cannot run leaves model_error_pct unprinted, so its row fails
        try:
            params = model_params(corner, band, spans, points, fit["bias_step"], trim)
            slew, window = model_slew(work, params, band, start, trim, len(record) + 2)
        except (ImportError, ValueError, RuntimeError) as error:
            print(f"loop bench: model comparison, {error}", file=sys.stderr)
        else:
            print(f"model_slew_ps_per_update = {slew * 1e12:.3f}")
            print(f"model_approach_updates = {window[1] - window[0] + 1}")
            print(f"model_error_pct = {abs(slew / transistor['slew'] - 1) * 100:.2f}")
    if settling:
        print(f"locked = {int(verdict.passed)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
