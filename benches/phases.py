"""Phase linearity at 500 MHz, read at the obuf outputs.

Both transients are code staircases that start with the bias held at its
operating point and push it to each later code's operating point at the step.
The search climbs codes 8, 24 and 40 and gives the fractional code where the
span from phase 0 to tap (0, 9) crosses one period. The second climbs the
codes around it. Every phase is interpolated between the waves of the two
neighbouring codes whose spans bracket one period, to the point where the span
equals T. Mismatch samples come from the header that signoff writes for each.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from common import BenchError, bits, environment, preamble, run_ngspice  # noqa: E402
from measure import edges, phases, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1.0 / FREQUENCY
LEVELS = ("spice/interp.sp", "spice/matrix.sp")
OPTIONS = "klu noopiter"
PHASE_TAPS = range(4, 36)
FEEDBACK_TAP = 36
# a 40 ps step moved the spans by 9 ps and single steps by up to 0.16 LSB against 20 ps
MAX_STEP = "20p"
SEARCH_CODES = (8, 24, 40)
SETTLED_PS = 5.0
MARGIN = 0.3
BRACKET_RUNS = 3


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


def band_sources(vdd, band):
    lines = []
    for index, level in enumerate(bits(band, 3)):
        lines.append(f"vb{index} b{index}_l 0 {level * vdd}")
        lines.append(f"xb{index} b{index} b{index}_l vdd 0 sg13g2_buf_4 $ 84 switch gates a line")
    return lines


def bias_hold(vdd, release):
    """vcp and vcn held at their operating point while the line starts, until release.

    The line's first waves kick both bias lines by a few mV, which the dac
    restores with a time constant of about 5 ns, so a free start needs five
    waves before the span stops moving. The hold takes the kick instead and
    lets go before the first timed wave.
    """
    return [
        f"vhold hold 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)",
        f".model holdswitch sw vt={vdd / 2} vh=0.05 ron=10 roff=1e13",
        "shp vcp vcp_hold hold 0 holdswitch",
        "chp vcp_hold vdd 10n",
        "shn vcn vcn_hold hold 0 holdswitch",
        "chn vcn_hold 0 10n",
    ]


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
        lines.append(f"xhc {names} vdd 0 hcheck_load")
    return lines


def hcheck_load(netlist):
    """hcheck without its samplers, which still puts its whole load on the phases.

    The phases see hcheck's 32 inverters, and the flip-flops sit behind those
    and the clock and data drivers. Without them the transient runs about a
    fifth faster.
    """
    found = re.search(r"^\.subckt\s+hcheck\s+(.*?)\n(.*?)^\.ends", netlist,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError("the netlist holds no hcheck")
    ports = found.group(1).split()
    wanted = [f"p{index}" for index in range(32)] + ["vdd", "vss"]
    if [port for port in ports if not port.startswith("pat")] != wanted:
        raise BenchError(f"hcheck ports changed: {' '.join(ports)}")
    kept, samplers = [], 0
    for text in found.group(2).splitlines():
        words = text.split("$")[0].split()
        if words and words[-1].lower() in ("sg13g2_dfrbp_1", "sg13g2_tiehi"):
            samplers += 1
        elif not (words and words[0].lower().startswith("c") and words[1].startswith("pat")):
            kept.append(text)
    if samplers != 9:
        raise BenchError(f"hcheck holds {samplers} flip-flops and tie cells, 9 expected")
    return [f".subckt hcheck_load {' '.join(wanted)}"] + kept + [".ends hcheck_load"]


def deck_head(env, title):
    return preamble(env, title, levels=LEVELS, options=OPTIONS, supply=True)


# staircase

def timeline(zero, count, waves):
    """Hold release, code steps and stop time from phase 0's first edge.

    Each code owns a run of waves. The first run starts with the bias held,
    and each later one with the wave that carries its step, which comes once
    the last wave's tap (0, 9) edge has passed.
    """
    release = zero + 0.6 * PERIOD
    steps = [zero + (waves * index + 0.15) * PERIOD for index in range(1, count)]
    stop = zero + (waves * count + 0.3) * PERIOD
    return release, steps, stop


def bias_force(vdd, steps):
    """vcp and vcn pushed to the next code's operating point for a short window at each step.

    Left free, the bias follows a one-code step with the same 5 ns time
    constant, so the timed wave after it would sit halfway between the codes.
    The window ends 0.4 T before the first wave that runs wholly at the new
    code, which leaves time for the bias's own kicks to come back.
    """
    points = ["0 0"]
    for when in steps:
        points.append(f"{when:.6e} 0 {when + 50e-12:.6e} {vdd} {when + 0.45 * PERIOD:.6e} {vdd} "
                      f"{when + 0.45 * PERIOD + 50e-12:.6e} 0")
    return [
        f"vforce force 0 pwl({' '.join(points)})",
        "vforcep forcep 0 0",
        "vforcen forcen 0 0",
        "sfp vcp forcep force 0 holdswitch",
        "sfn vcn forcen force 0 holdswitch",
    ]


def code_waves(vdd, codes, steps):
    """Code through kit buffers as at the top level, moving to codes[i + 1] at steps[i]."""
    lines = []
    for index in range(6):
        levels = [bits(code, 6)[index] * vdd for code in codes]
        points = [f"0 {levels[0]}"]
        for when, before, after in zip(steps, levels, levels[1:]):
            points.append(f"{when:.6e} {before} {when + 50e-12:.6e} {after}")
        lines.append(f"vc{index} c{index}_l 0 pwl({' '.join(points)})")
        lines.append(f"xc{index} c{index} c{index}_l vdd 0 sg13g2_buf_1")
    return lines


def force_levels(vdd, codes, steps):
    """Control lines that find each later code's operating point and load it into the force sources."""
    lines = []
    for index, code in enumerate(codes[1:], 1):
        lines += [f"alter @vc{bit}[pwl] = [ 0 {level * vdd} ]" for bit, level in
                  enumerate(bits(code, 6))]
        # vectors die with their plot, so the levels are kept as variables
        lines += ["op", "let level = v(vcp)", f'set forcep{index} = "$&level"', "let level = v(vcn)",
                  f'set forcen{index} = "$&level"', "destroy all"]
    if len(codes) > 1:
        for name in ("p", "n"):
            points = [f"0 $force{name}1"]
            for index, when in enumerate(steps[1:], 2):
                points.append(f"{when:.6e} $force{name}{index - 1} {when + 50e-12:.6e} "
                              f"$force{name}{index}")
            lines.append(f"alter @vforce{name}[pwl] = [ {' '.join(points)} ]")
    for line in code_waves(vdd, codes, steps)[::2]:
        lines.append(f"alter @{line.split()[0]}[pwl] = [ {line.split('pwl(')[1].rstrip(')')} ]")
    return lines


def staircase_deck(env, band, codes, zero, waves, data_file, hcheck):
    vdd = float(env["SIGNOFF_VDD"])
    release, steps, stop = timeline(zero, len(codes), waves)
    lines = deck_head(env, f"phases, band {band}, codes {' '.join(map(str, codes))}")
    lines += clock_source(vdd, PERIOD)
    lines += code_waves(vdd, codes, steps) + band_sources(vdd, band)
    if hcheck:
        lines += hcheck_load(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    lines += path_lines(vdd, hcheck) + bias_hold(vdd, release) + bias_force(vdd, steps)
    names = [f"p{index}" for index in range(32)] if hcheck else ["p0"]
    vectors = " ".join(f"v({name})" for name in names + ["fb"])
    lines += [".control"] + force_levels(vdd, codes, steps)
    lines += [
        f"save {vectors}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_edges(path, vdd, names):
    data = waves.read_wrdata(path)
    found = {}
    for name in names:
        vector = f"v({name})"
        if vector not in data:
            raise MeasureError(f"{path}: no vector {vector}")
        found[name] = edges.crossings(data["time"], data[vector], vdd / 2, "rise")
    return found


def staircase_run(env, work, band, codes, zero, waves, hcheck):
    vdd = float(env["SIGNOFF_VDD"])
    name = f"{'phases' if hcheck else 'search'}_b{band}_c{'_'.join(map(str, codes))}"
    deck = work / f"{name}.sp"
    deck.write_text(staircase_deck(env, band, codes, zero, waves, f"{name}.txt", hcheck))
    _, seconds = run_ngspice(deck, "phases")
    names = ([f"p{index}" for index in range(32)] if hcheck else ["p0"]) + ["fb"]
    return read_edges(work / f"{name}.txt", vdd, names), seconds


# search

def search_spans(env, work, band, codes):
    """Span at each code of a search staircase, two waves a code, the second timed.

    Phase 0's first edge is not known yet, so the steps are placed from a
    guess for band 0, which the waves tolerate up to 0.8 ns late. A slower
    band is run again from the edge that the first run found.
    """
    guess = first_fall(PERIOD) + 1.1e-9
    for _ in range(2):
        found, _ = staircase_run(env, work, band, codes, guess, 2, hcheck=False)
        zeros, closing = found["p0"], found["fb"]
        if guess - 0.15 * PERIOD <= zeros[0] <= guess + 0.4 * PERIOD:
            break
        guess = zeros[0] - 0.1 * PERIOD
    else:
        raise BenchError(f"phase 0 first rises at {zeros[0] * 1e9:.3f} ns, outside the search's "
                         f"window from {guess * 1e9:.3f} ns")
    spans = {}
    for index, code in enumerate(codes):
        if zeros.size < 2 * index + 2:
            raise BenchError(f"no timed wave of code {code} in the search")
        zero = zeros[2 * index + 1]
        later = closing[closing > zero + PERIOD / 2]
        if later.size == 0:
            raise BenchError(f"tap (0, 9) never rises after the wave of code {code}")
        spans[code] = later[0] - zero
    return spans, float(zeros[0])


def crossing_code(points):
    """Fractional code where the span reaches T, from two or three (code, span) points.

    The cell current falls about linearly with code, so 1/span is close to
    linear, and a third point takes up its curvature.
    """
    codes = np.array([code for code, _ in points], dtype=float)
    inverse = np.array([1 / span for _, span in points])
    polynomial = np.polyfit(codes, inverse - 1 / PERIOD, len(points) - 1)
    roots = [root.real for root in np.roots(polynomial)
             if abs(root.imag) < 1e-9 and codes.min() <= root.real <= codes.max()]
    if len(roots) != 1:
        raise BenchError("the search spans cross one period "
                         f"{len(roots)} times between codes {codes.min():.0f} and {codes.max():.0f}")
    return roots[0]


def search(env, work):
    """Band, the fractional code where the span crosses one period, the slope, phase 0's first edge."""
    for band in range(8):
        spans, zero = search_spans(env, work, band, list(SEARCH_CODES))
        if spans[SEARCH_CODES[-1]] >= PERIOD:
            break
        top, _ = search_spans(env, work, band, [63])
        spans.update(top)
        if top[63] >= PERIOD:
            break
    else:
        raise BenchError("no band reaches one period at code 63")
    if spans[SEARCH_CODES[0]] > PERIOD:
        bottom, _ = search_spans(env, work, band, [0])
        spans.update(bottom)
        if bottom[0] > PERIOD:
            raise BenchError(f"band {band} is longer than one period at code 0, "
                             f"{bottom[0] * 1e12:.1f} ps")

    codes = sorted(spans)
    low = max(code for code in codes if spans[code] <= PERIOD)
    high = min(code for code in codes if spans[code] > PERIOD)
    if codes == sorted(SEARCH_CODES):
        points = [(code, spans[code]) for code in codes]
    else:
        points = [(low, spans[low]), (high, spans[high])]
    estimate = crossing_code(points)
    slope = (spans[high] - spans[low]) / (high - low)
    print(f"phases search: band {band}, spans "
          + ", ".join(f"code {code} {spans[code] * 1e12:.1f} ps" for code in codes)
          + f", estimate {estimate:.2f}", file=sys.stderr)
    return band, estimate, slope, zero


# lock point

def lock_point(env, work, band, estimate, slope, zero):
    """Positions at span T, between two neighbouring codes whose spans bracket it.

    The staircase takes a third code where the estimate lies close to a
    whole code, because its error is a few tenths of a code. A run that
    misses places the next staircase from its own spans.
    """
    seconds = 0.0
    for _ in range(BRACKET_RUNS):
        first = min(max(math.floor(estimate - MARGIN), 0), 62)
        last = min(max(math.floor(estimate + MARGIN) + 1, first + 1), 63)
        codes = list(range(first, last + 1))
        found, spent = staircase_run(env, work, band, codes, zero, 3, hcheck=True)
        seconds += spent
        # a drift of 5 ps a wave bends the phases of one wave by about a ps
        states = phases.staircase(found, zero, len(codes), PERIOD, SETTLED_PS * 1e-12)
        print("phases: " + ", ".join(f"code {code} span {state.span * 1e12:.2f} ps"
                                     for code, state in zip(codes, states)), file=sys.stderr)
        for index in range(len(codes) - 1):
            low, high = states[index], states[index + 1]
            if low.span <= PERIOD <= high.span:
                positions = phases.at_span(low, high, PERIOD)
                # a settled lock repeats every period, while the measured next phase 0 of a
                # wave carries one period of the bias drift
                positions[-1] = PERIOD
                return codes[index], codes[index + 1], positions, low, high, seconds
        if states[-1].span > states[0].span:
            slope = (states[-1].span - states[0].span) / (len(codes) - 1)
        estimate = first + (PERIOD - states[0].span) / slope
    raise BenchError(f"no code pair brackets the period in {BRACKET_RUNS} runs")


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
