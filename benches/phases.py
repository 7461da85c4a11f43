"""Phase linearity at 500 MHz, read at the obuf outputs.

The lock point is found from two bracketing codes in one transient. The
operating point holds one code and the line runs until its span has settled,
then the code steps up twice, one code at a time. Every phase is interpolated
between the waves of the two neighbouring codes whose spans bracket one
period, to the point where the span from phase 0 to tap (0, 9) equals T.
Mismatch samples come from the header that signoff writes for each.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, phases, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1.0 / FREQUENCY
LEVELS = ("spice/interp.sp", "spice/matrix.sp")
PHASE_TAPS = range(4, 36)
FEEDBACK_TAP = 36
SEARCH_STEP = "20p"
MAIN_STEP = "20p"
SETTLE_WAVES = 4
SETTLED_PS = 5.0
STAIRS = 2
MAIN_RUNS = 2


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def run_ngspice(deck_path, title):
    began = time.monotonic()
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted|"
                                           r"timestep too small|failed!?\s*$", text,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed, see {log_path}")
    seconds = time.monotonic() - began
    print(f"{title}: {deck_path.name} took {seconds:.0f} s", file=sys.stderr)
    return text, seconds


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no figure {name} in ngspice output")
    return float(found[-1])


# deck of the delay path

def clock_source(vdd, period):
    """Forwarded clock through 50 ohm, resting low and held high for a whole period.

    The path from clk_in to the taps inverts, so the input's rise at 100 ps is
    the first edge out of rest and runs slow. It is never timed. Phases rise
    on the input's falling edges, the first at T + 50 ps.
    """
    return [
        f"vclk clk_src 0 pwl(0 0 100p {vdd} {period:.6e} {vdd} {period + 100e-12:.6e} 0 "
        f"{1.5 * period:.6e} 0 {1.5 * period + 100e-12:.6e} {vdd} {2 * period:.6e} {vdd} "
        f"r={period:.6e})",
        "rclk clk_src clk_in 50",
    ]


def first_fall(period):
    """Time at which the source's first timed falling edge crosses half supply."""
    return period + 50e-12


def code_sources(vdd, codes, step_times=()):
    """Code through kit buffers as at the top level, moving to codes[i + 1] at step_times[i]."""
    lines = []
    for index in range(6):
        levels = [bits(code, 6)[index] * vdd for code in codes]
        if len(set(levels)) == 1:
            lines.append(f"vc{index} c{index}_l 0 {levels[0]}")
        else:
            points = [f"0 {levels[0]}"]
            for when, before, after in zip(step_times, levels, levels[1:]):
                points.append(f"{when:.6e} {before} {when + 50e-12:.6e} {after}")
            lines.append(f"vc{index} c{index}_l 0 pwl({' '.join(points)})")
        lines.append(f"xc{index} c{index} c{index}_l vdd 0 sg13g2_buf_1")
    return lines


def band_sources(vdd, band):
    lines = []
    for index, level in enumerate(bits(band, 3)):
        lines.append(f"vb{index} b{index}_l 0 {level * vdd}")
        lines.append(f"xb{index} b{index} b{index}_l vdd 0 sg13g2_buf_4 $ 84 switch gates a line")
    return lines


def path_lines(vdd, hcheck=True):
    """rx, interp, matrix, dac and the 40 obufs, loaded as at the top level."""
    taps = " ".join(f"t{index}" for index in range(40))
    lines = [
        "xrx clk_in clk_rx vdd 0 rx",
        f"vrst rst_l 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
        "xrst rst rst_l vdd 0 sg13g2_buf_1",
        "xdiv clk_rx clk_div rst vdd 0 div8",
        "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
        f"xmatrix rin0 rin1 rin2 rin3 {taps} vcp vcn b0 b1 b2 vdd 0 matrix",
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
    ]
    for tap in range(40):
        if tap in PHASE_TAPS:
            out = f"p{tap - PHASE_TAPS[0]}"
        elif tap == FEEDBACK_TAP:
            out = "fb"
        else:
            out = f"ob{tap}"
        lines.append(f"xob{tap} t{tap} {out} vdd 0 obuf")

    lines.append("* lanes, and the replica lane on the detector tap")
    lines += [f"xlane{index} p{index} vdd 0 lane" for index in range(32)]
    lines += [
        "xlanefb fb vdd 0 lane",
        "xfbload fbx fb vdd 0 sg13g2_buf_1",
        "* detector inputs, swap at 0",
        "vswap swap 0 0",
        "xmuxclk clk_mux p0 fb swap vdd 0 sg13g2_mux2_2",
        "xmuxdata data_mux fb p0 swap vdd 0 sg13g2_mux2_2",
        "cmuxclk clk_mux 0 2f",
        "cmuxdata data_mux 0 2f",
    ]
    if hcheck:
        names = " ".join(f"p{index}" for index in range(32))
        pattern = " ".join(f"pat{index}" for index in range(8))
        lines.append(f"xhc {names} {pattern} vdd 0 hcheck")
    return lines


def preamble(env, title, options="klu"):
    lines = [f"* {title} at {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    if options:
        lines.append(f".options {options}")
    return lines


# lock point

def span_deck(env, band, codes):
    """Span of one settled wave at each code, one short transient a code."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"span search, band {band}")
    lines += [".param code=0", f"vdd vdd 0 {vdd}"] + clock_source(vdd, PERIOD)
    for index in range(6):
        weight = 2 ** index
        lines.append(f"vc{index} c{index}_l 0 {{{vdd}*(floor(code/{weight}) - "
                     f"2*floor(code/{2 * weight}))}}")
        lines.append(f"xc{index} c{index} c{index}_l vdd 0 sg13g2_buf_1")
    # hcheck loads only the obuf outputs, which the span search can do without
    lines += band_sources(vdd, band) + path_lines(vdd, hcheck=False)
    lines += [".control", "save v(p0) v(fb)"]
    wave = SETTLE_WAVES + 1
    for code in codes:
        # phase 0 of the first timed wave comes about T + 1.3 ns in
        stop = wave * PERIOD + 1.6e-9 + (2.0 if code == 63 else 1.1) * PERIOD
        lines += [
            f"alterparam code = {code}",
            "reset",
            f"tran 1p {stop:.6e} 0 {SEARCH_STEP}",
            f"meas tran zero when v(p0)={vdd / 2} rise={wave}",
            f"meas tran close when v(fb)={vdd / 2} rise={wave}",
            "let span = close - zero",
            f'echo "span{code} = $&span"',
            f'echo "zero{code} = $&zero"',
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spans_at(env, work, band, codes, known, zeros):
    wanted = [code for code in codes if (band, code) not in known]
    if wanted:
        deck = work / f"span_b{band}_c{'_'.join(map(str, wanted))}.sp"
        deck.write_text(span_deck(env, band, wanted))
        text, _ = run_ngspice(deck, "phases search")
        for code in wanted:
            known[(band, code)] = figure(text, f"span{code}")
            zeros[band] = figure(text, f"zero{code}")
    return [known[(band, code)] for code in codes]


def crossing_code(low, high):
    """Fractional code where the span reaches T, with 1/span taken as linear in code.

    The cell current falls linearly with code, so the reciprocal of the span is
    close to linear between two codes.
    """
    (code_low, span_low), (code_high, span_high) = low, high
    share = (1 / span_low - 1 / PERIOD) / (1 / span_low - 1 / span_high)
    return code_low + share * (code_high - code_low)


def search(env, work):
    """Band, and the fractional code where the span crosses one period."""
    known, zeros = {}, {}
    # codes 8 and 40 usually bracket 500 MHz in band 0, and a narrow bracket keeps the
    # estimate close
    for band in range(8):
        low, high = spans_at(env, work, band, [8, 40], known, zeros)
        if high >= PERIOD:
            break
        (top,) = spans_at(env, work, band, [63], known, zeros)
        if top >= PERIOD:
            break
    else:
        raise BenchError("no band reaches one period at code 63")
    if low > PERIOD:
        (bottom,) = spans_at(env, work, band, [0], known, zeros)
        if bottom > PERIOD:
            raise BenchError(f"band {band} is longer than one period at code 0, "
                             f"{bottom * 1e12:.1f} ps")

    codes = sorted(code for (each, code) in known if each == band)
    below = max(code for code in codes if known[(band, code)] <= PERIOD)
    above = min(code for code in codes if known[(band, code)] > PERIOD)
    slope = (known[(band, above)] - known[(band, below)]) / (above - below)
    estimate = crossing_code((below, known[(band, below)]), (above, known[(band, above)]))
    print(f"phases search: band {band}, spans "
          + ", ".join(f"code {code} {value * 1e12:.1f} ps" for (each, code), value in
                      sorted(known.items()) if each == band)
          + f", estimate {estimate:.2f}", file=sys.stderr)
    return band, estimate, slope, zeros[band]


# code staircase

def step_deck(env, band, codes, step_times, stop, data_file):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"phases, band {band}, codes {' '.join(map(str, codes))}")
    lines += [f"vdd vdd 0 {vdd}"] + clock_source(vdd, PERIOD)
    lines += code_sources(vdd, codes, step_times) + band_sources(vdd, band)
    lines += path_lines(vdd)
    vectors = " ".join(f"v(p{index})" for index in range(32)) + " v(fb)"
    lines += [
        ".control",
        f"save {vectors}",
        f"tran 1p {stop:.6e} 0 {MAIN_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_edges(path, vdd):
    data = waves.read_wrdata(path)
    names = [f"p{index}" for index in range(32)] + ["fb"]
    found = {}
    for name in names:
        vector = f"v({name})"
        if vector not in data:
            raise MeasureError(f"{path}: no vector {vector}")
        found[name] = edges.crossings(data["time"], data[vector], vdd / 2, "rise")
    return found


def step_run(env, work, band, codes, zero, run):
    """One wave at each code of a staircase, the first settled.

    zero is phase 0's edge in the search's settled wave, the first after
    SETTLE_WAVES. Two waves from there are timed at codes[0]. Each step then
    comes once a wave has ended, and the second whole wave after it is timed.
    """
    vdd = float(env["SIGNOFF_VDD"])
    step_times = [zero + (2.15 + 3 * index) * PERIOD for index in range(len(codes) - 1)]
    stop = zero + (3 * len(codes) - 0.8) * PERIOD
    name = f"step{run}_c{'_'.join(map(str, codes))}"
    deck = work / f"{name}.sp"
    deck.write_text(step_deck(env, band, codes, step_times, stop, f"{name}.txt"))
    _, seconds = run_ngspice(deck, "phases")
    found = read_edges(work / f"{name}.txt", vdd)

    zeros = found["p0"]
    early = phases.wave(found, zeros[SETTLE_WAVES], PERIOD)
    first = phases.wave(found, zeros[SETTLE_WAVES + 1], PERIOD)
    if max(first.span, first.positions[-1]) > step_times[0] - first.zero:
        raise BenchError(f"the last wave before the step ends after it, at "
                         f"{step_times[0] * 1e9:.2f} ns")
    # the bias settles slowest at ff, and a drift of 5 ps a wave bends the phases of one wave
    # by about a ps, which the interpolation between measured spans leaves in the INL alone
    phases.settled(early, first, SETTLED_PS * 1e-12)
    states = [first]
    for when in step_times:
        after = zeros[zeros > when]
        if after.size < 2:
            raise BenchError(f"fewer than two whole waves after the step at {when * 1e9:.2f} ns")
        states.append(phases.wave(found, after[1], PERIOD))
    return states, seconds


def lock_point(env, work, band, estimate, slope, zero):
    """Positions at span T, between the neighbouring codes of a staircase that bracket it.

    The search's spans come from other transients and can be a code off, and
    its estimate runs low where the span is more convex than its model, so
    the staircase climbs from below the estimate. A run that misses gives the
    settled span of its first code, which places the next staircase.
    """
    seconds = 0.0
    for run in range(MAIN_RUNS):
        start = min(max(math.floor(estimate), 0), 63 - STAIRS)
        codes = list(range(start, start + STAIRS + 1))
        states, spent = step_run(env, work, band, codes, zero, run)
        seconds += spent
        print("phases: " + ", ".join(f"code {code} span {state.span * 1e12:.2f} ps"
                                     for code, state in zip(codes, states)), file=sys.stderr)
        for index in range(STAIRS):
            low, high = states[index], states[index + 1]
            if min(low.span, high.span) <= PERIOD <= max(low.span, high.span):
                positions = phases.at_span(low, high, PERIOD)
                # a settled lock repeats every period, while the measured next phase 0 of a
                # wave after a step carries one period of the bias drift
                positions[-1] = PERIOD
                return codes[index], codes[index + 1], positions, low, high, seconds
        estimate = start + (PERIOD - states[0].span) / slope
    raise BenchError(f"no code pair brackets the period in {MAIN_RUNS} runs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    band, estimate, slope, zero = search(env, work)
    below, above, positions, short, long, seconds = lock_point(env, work, band, estimate, slope,
                                                               zero)
    result = phases.linearity(positions, PERIOD)

    print(f"band = {band}")
    print(f"code_below = {below}")
    print(f"code_above = {above}")
    print(f"span_below_ps = {short.span * 1e12:.3f}")
    print(f"span_above_ps = {long.span * 1e12:.3f}")
    print("phases: steps (LSB) " + " ".join(f"{step:+.3f}" for step in result.steps),
          file=sys.stderr)
    print("phases: integral (LSB) " + " ".join(f"{value:+.3f}" for value in result.integral),
          file=sys.stderr)
    print(f"wrap_step_lsb = {result.steps[31]:.4f}")
    print(f"dnl_at = {result.dnl_at}")
    print(f"inl_at = {result.inl_at}")
    print(f"transient_seconds = {seconds:.0f}")
    print(f"dnl_lsb = {result.dnl:.4f}")
    print(f"inl_lsb = {result.inl:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"phases bench: {error}", file=sys.stderr)
        sys.exit(1)
