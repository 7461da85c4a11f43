"""Phase linearity at 500 MHz, read at the obuf outputs.

One transient searches for the lock point. It starts at code 32 with the
bias held at its operating point and times the span from phase 0 to tap
(0, 9) on the first clean wave of each code. A code whose span lies more
than 30 ps from one period steps at once, and a nearer one is timed again
on the next wave, which is checked against the first. Each step goes to the
code where the secant through the last two spans crosses one period, with
the bias pushed to the new code's operating point at the step. The search
stops once two neighbouring codes bracket the period, and every phase is
interpolated between the timed waves of those two codes to the point where
the span equals T. Mismatch samples come from the header that signoff
writes for each.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from common import (BenchError, bits, child_seconds, control_failure, environment,  # noqa: E402
                    preamble, run_ngspice, run_paused)
from measure import edges, phases, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1.0 / FREQUENCY
LEVELS = ("spice/interp.sp",)
OPTIONS = "klu noopiter"
PHASE_TAPS = range(4, 36)
FEEDBACK_TAP = 36
# a 40 ps step moved the spans by 9 ps and single steps by up to 0.16 LSB against 20 ps
MAX_STEP = "20p"
SETTLED_PS = 5.0
START_CODE = 32
DAC_GRID = (0, 8, 16, 24, 32, 40, 48, 56, 63)
# the wave that carries a step is partly at the old code and moved 5.3 ps at ff for a one-code
# step, so a later code is first timed on the second wave after its step and, when near, again
# on the third; the start code is first timed on wave 1 under the hold and, when near, again on
# wave 3, because wave 2 dips by up to 10 ps after the release
FIRST_PROBE = 1
FIRST_TIMED = 3
PROBE_WAVES = 2
# beyond a code step (at most 17 ps) and the drift of a first clean wave (6 ps), so a code this
# far off can never be one of the bracketing pair
FAR_PS = 30.0
# at ss, where the mismatch samples run, the span falls by 7.1 to 7.5 ps a code on average from
# code 32 to the lock codes, so the first step lands on one of the bracketing pair there
SLOPE_GUESS = 7.2e-12
MAX_CODES = 8
# the search pauses well before this, which only bounds a run whose control block fails
STOP_LIMIT = 100e-9
SAME_SPAN = 0.5e-12
DECK_END = "search_end"
# the first pause comes from within the tran command, and ngspice reports it as an iteration
# limit, while the later ones come from resume and read as pauses
FIRST_PAUSE = re.compile(r"^\d+: condition met: stop\s+when v\(p0\) < [0-9.]+\s*\n"
                         r"doAnalyses: Too many iterations without convergence\s*\n\s*\n?"
                         r"tran simulation interrupted\s*\n", re.MULTILINE)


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


# adaptive search

def code_sources(vdd, code):
    lines = []
    for index, level in enumerate(bits(code, 6)):
        lines.append(f"vc{index} c{index}_l 0 dc {level * vdd}")
        lines.append(f"xc{index} c{index} c{index}_l vdd 0 sg13g2_buf_1")
    return lines


def band_sources(vdd, band):
    lines = []
    for index, level in enumerate(bits(band, 3)):
        lines.append(f"vb{index} b{index}_l 0 dc {level * vdd}")
        lines.append(f"xb{index} b{index} b{index}_l vdd 0 sg13g2_buf_4 $ 84 switch gates a line")
    return lines


def bias_hold(vdd, release=None):
    """vcp and vcn held at their operating point while the line starts.

    The line's first waves kick both bias lines by a few mV, which the dac
    restores with a time constant of about 5 ns, so a free start needs five
    waves before the span stops moving. The hold takes the kick instead and
    lets go at release, or where the control block turns vhold off.
    """
    if release is None:
        source = f"vhold hold 0 dc {vdd}"
    else:
        source = f"vhold hold 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)"
    return [
        source,
        f".model holdswitch sw vt={vdd / 2} vh=0.05 ron=10 roff=1e13",
        "shp vcp vcp_hold hold 0 holdswitch",
        "chp vcp_hold vdd 10n",
        "shn vcn vcn_hold hold 0 holdswitch",
        "chn vcn_hold 0 10n",
    ]


def bias_force():
    """vcp and vcn pushed to the next code's operating point for 0.45 T at each step.

    Left free, the bias follows a one-code step with the same 5 ns time
    constant, so the timed wave would sit between the codes. An operating
    point of the whole path costs 6 s and cannot be solved inside a paused
    transient, and a replica dac settles as slowly as the real one through
    its own 2 pF. The control block therefore takes the bias one period
    before the force ends, where the line's kicks put it in the same place,
    and moves it by the dac's own change between the two codes, taken from a
    run of the dac alone.
    """
    return [
        "vforce force 0 dc 0",
        "vforcep forcep 0 dc 0",
        "vforcen forcen 0 dc 0",
        "sfp vcp forcep force 0 holdswitch",
        "sfn vcn forcen force 0 holdswitch",
    ]


def dac_deck(env):
    """The dac alone, solved at every code of the grid.

    A DC sweep would be cheaper, but its first point warns of a singular
    matrix at a PSP noise node, so each code gets its own operating point.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, "phases, dac operating points", options=OPTIONS, supply=True)
    lines += code_sources(vdd, 0)
    lines += ["xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac", ".control"]
    for code in DAC_GRID:
        lines += [f"alter vc{index} dc = {level * vdd}"
                  for index, level in enumerate(bits(code, 6))]
        lines += ["op", "let vp = v(vcp)", "let vn = v(vcn)", f'echo "level = {code} $&vp $&vn"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_levels(env, work):
    """vcp and vcn of the dac alone at every code, interpolated from the grid."""
    deck = work / "dac.sp"
    deck.write_text(dac_deck(env))
    text, _ = run_ngspice(deck)
    return interpolate_levels(read_levels(text))


def read_levels(text):
    found = re.findall(r"^level = (\d+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(found) != len(re.findall(r"^level =", text, re.MULTILINE)):
        raise BenchError("a dac level line does not parse")
    if [int(code) for code, _, _ in found] != list(DAC_GRID):
        raise BenchError(f"dac levels at codes {' '.join(code for code, _, _ in found)}, "
                         f"{' '.join(map(str, DAC_GRID))} expected")
    return [(float(positive), float(negative)) for _, positive, negative in found]


def interpolate_levels(grid_levels):
    """64 (vcp, vcn) pairs, linear between the grid codes.

    Against a solution at every code this was within 0.4 mV on the first tt
    mismatch sample, about a third of a code step, which the dac settles
    after the force window.
    """
    codes = range(64)
    positive = np.interp(codes, DAC_GRID, [level for level, _ in grid_levels])
    negative = np.interp(codes, DAC_GRID, [level for _, level in grid_levels])
    return list(zip(positive, negative))


def code_alters(vdd, source, name, width):
    lines = []
    for index in range(width):
        bit = f"floor({name} / {2 ** index}) - 2 * floor({name} / {2 ** (index + 1)})"
        lines += [f"  let level = {vdd} * ({bit})", f"  alter {source}{index} dc = $&level"]
    return lines


def search_control(vdd, vectors, data_file, levels):
    """Control block of the search: pause at every step, time the last wave, pick the next code.

    It follows measure.phases.next_code, which the bench replays on the
    logged spans. Every pause and resume keeps one transient.
    """
    half = vdd / 2
    lines = [
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let period = {PERIOD:.6e}",
        "let band = 0",
        f"let code = {START_CODE}",
        "let spans = vector(530) * 0",
        "let visits = 0",
        "let found = 0",
        "let last = -1",
        "let lastspan = 0",
        f"let slope = {SLOPE_GUESS:.6e}",
        f"let timed = {FIRST_PROBE}",
        "let probe = 1",
        "compose tablep values " + " ".join(f"{positive:.6e}" for positive, _ in levels),
        "compose tablen values " + " ".join(f"{negative:.6e}" for _, negative in levels),
        "",
        "* phase 0 falls out of rest and rises at zero",
        f"stop when v(p0) < {half}",
        f"tran 1p {STOP_LIMIT:.6e} 0 {MAX_STEP}",
        "delete all",
        f"stop when v(p0) > {half}",
        "resume",
        "delete all",
        f"meas tran zero when v(p0)={half} rise=1",
        'echo "zero = $&zero"',
        "let at = zero + 0.6 * period",
        "stop when time > $&at",
        "resume",
        "delete all",
        "alter vhold dc = 0",
        "",
        f"while visits < {MAX_CODES}",
        "  let at = zero + (timed + 0.15) * period",
        "  stop when time > $&at",
        "  resume",
        "  delete all",
        "",
        "  * timed wave",
        "  let from = zero + (timed - 1.25) * period",
        f"  meas tran start when v(p0)={half} rise=1 td=$&from",
        "  let from = start + 0.5 * period",
        f"  meas tran top max v(fb) from=$&from to=$&at",
        f"  if top < {half}",
        '    echo "long = $&band $&code"',
        "    break",
        "  end",
        f"  meas tran close when v(fb)={half} rise=1 td=$&from",
        "  let span = close - start",
        "",
        "  * a near code waits for its next wave",
        f"  if probe & (abs(span - period) <= {FAR_PS * 1e-12:.6e})",
        "    let probe = 0",
        f"    if timed = {FIRST_PROBE}",
        f"      let timed = {FIRST_TIMED}",
        "    else",
        "      let timed = timed + 1",
        "    end",
        "    continue",
        "  end",
        "  let visits = visits + 1",
        '  echo "visit = $&band $&code $&span $&timed"',
        "  let spans[band * 65 + code + 1] = span",
        "",
        "  * pair closed",
        "  if span > period",
        "    let other = spans[band * 65 + code]",
        "    if other > 0 & other <= period",
        "      let found = 1",
        "    end",
        "  else",
        "    let other = spans[band * 65 + code + 2]",
        "    if other > period",
        "      let found = 1",
        "    end",
        "  end",
        "  if found",
        '    echo "bracket = $&band $&code"',
        "    break",
        "  end",
        "",
        "  * next code from the secant",
        "  let previous = code",
        "  if last >= 0 & lastspan <> span",
        "    let slope = (span - lastspan) / (code - last)",
        "  end",
        "  if slope <= 0",
        "    let slope = abs(slope)",
        "  end",
        "  if slope < 1e-12",
        "    let slope = 1e-12",
        "  end",
        "  let estimate = floor(code + (period - span) / slope + 0.5)",
        "  let last = code",
        "  let lastspan = span",
        "  if span > period",
        "    if code = 0",
        '      echo "long = $&band $&code"',
        "      break",
        "    end",
        "    let code = estimate",
        "    if code > last - 1",
        "      let code = last - 1",
        "    end",
        "    if code < 0",
        "      let code = 0",
        "    end",
        "  else",
        "    let code = estimate",
        "    if code < last + 1",
        "      let code = last + 1",
        "    end",
        "    if code > 63",
        "      let code = 63",
        "    end",
        "    if last = 63",
        "      if band = 7",
        '        echo "short = $&band $&last"',
        "        break",
        "      end",
        "      let band = band + 1",
        "      let code = 32",
        "      let last = -1",
        f"      let slope = {SLOPE_GUESS:.6e}",
        "    end",
        "  end",
        "",
        "  * step with the bias pushed",
        "  let from = at - 0.55 * period",
        "  meas tran heldp find v(vcp) at=$&from",
        "  meas tran heldn find v(vcn) at=$&from",
        "  let level = heldp + tablep[code] - tablep[previous]",
        "  alter vforcep dc = $&level",
        "  let level = heldn + tablen[code] - tablen[previous]",
        "  alter vforcen dc = $&level",
    ]
    lines += code_alters(vdd, "vc", "code", 6) + code_alters(vdd, "vb", "band", 3)
    lines += [
        f"  alter vforce dc = {vdd}",
        "  let at = at + 0.45 * period",
        "  stop when time > $&at",
        "  resume",
        "  delete all",
        "  alter vforce dc = 0",
        f"  let timed = timed + {PROBE_WAVES}",
        "  let probe = 1",
        "end",
        f"wrdata {data_file} {vectors}",
        f'echo "{DECK_END} = 1"',
    ]
    return lines


def search_deck(env, data_file, levels):
    vdd = float(env["SIGNOFF_VDD"])
    lines = deck_head(env, f"phases, adaptive code search from code {START_CODE}")
    lines += clock_source(vdd, PERIOD)
    lines += code_sources(vdd, START_CODE) + band_sources(vdd, 0)
    lines += hcheck_load(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    lines += path_lines(vdd) + bias_hold(vdd) + bias_force()
    names = [f"p{index}" for index in range(32)] + ["fb"]
    vectors = " ".join(f"v({name})" for name in names) + " v(vcp) v(vcn)"
    lines += [".control"] + search_control(vdd, vectors, data_file, levels) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_failure(text):
    """Reason why the log of a search is not to be trusted, or None."""
    return control_failure(text, FIRST_PAUSE, DECK_END)


def run_search(deck):
    """The search's one ngspice run, its log and CPU seconds."""
    return run_paused(deck, FIRST_PAUSE, DECK_END, "phases")



def read_visits(text):
    """Steps of the search as the control block logged them, their timed waves, and phase 0's first edge."""
    found = re.findall(r"^visit = (\d+) (\d+) ([-+0-9.eE]+) (\d+)\s*$", text, re.MULTILINE)
    if len(found) != len(re.findall(r"^visit =", text, re.MULTILINE)):
        raise BenchError("a search step line does not parse")
    visits = [phases.Visit(int(band), int(code), float(span)) for band, code, span, _ in found]
    timed = [int(index) for *_, index in found]
    for name, words in (("long", "longer than 1.15 T"), ("short", "short of one period")):
        found = re.search(rf"^{name} = (\d+) (\d+)\s*$", text, re.MULTILINE)
        if found:
            raise BenchError(f"the span at band {found.group(1)} code {found.group(2)} is {words}")
    zero = re.search(r"^zero = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not zero:
        raise BenchError("the search logged no first edge of phase 0")
    return visits, timed, float(zero.group(1))


def read_edges(path, vdd, names):
    data = waves.read_wrdata(path)
    found = {}
    for name in names:
        vector = f"v({name})"
        if vector not in data:
            raise MeasureError(f"{path}: no vector {vector}")
        found[name] = edges.crossings(data["time"], data[vector], vdd / 2, "rise")
    return found


def drift_text(pairs):
    return ", ".join(f"{(timed.span - earlier.span) * 1e12:+.2f}" for earlier, timed in pairs)


def lock_point(env, work):
    """Band, the two codes that bracket the period, their timed waves, and CPU seconds.

    One transient searches and holds every wave. The bench replays the
    search's own log against measure.phases.next_code and times the waves
    again from the written data, and only the bracketing pair must have
    been timed twice and settled.
    """
    vdd = float(env["SIGNOFF_VDD"])
    began = child_seconds()
    deck = work / "search.sp"
    deck.write_text(search_deck(env, "search.txt", dac_levels(env, work)))
    text, _ = run_search(deck)
    seconds = child_seconds() - began
    visits, timed, zero = read_visits(text)
    band, low, high = phases.replay(visits, PERIOD, SLOPE_GUESS, (0, START_CODE), MAX_CODES)
    twice = phases.settled_visits(visits, timed, PERIOD, FAR_PS * 1e-12,
                                  (FIRST_PROBE, FIRST_TIMED), PROBE_WAVES)

    names = [f"p{index}" for index in range(32)] + ["fb"]
    found = read_edges(work / "search.txt", vdd, names)
    pairs = phases.code_waves(found, zero, timed, PERIOD)
    print("phases: " + ", ".join(f"band {visit.band} code {visit.code} span "
                                 f"{pair[1].span * 1e12:.2f} ps on wave {index}"
                                 for visit, pair, index in zip(visits, pairs, timed)),
          file=sys.stderr)
    checked = [pair for pair, flag in zip(pairs, twice) if flag]
    print(f"phases: drift of the codes timed twice (ps) {drift_text(checked)}", file=sys.stderr)
    for visit, (_, wave) in zip(visits, pairs):
        if abs(wave.span - visit.span) > SAME_SPAN:
            raise BenchError(f"code {visit.code}: the control block timed "
                             f"{visit.span * 1e12:.2f} ps, the data {wave.span * 1e12:.2f} ps")
    short, long = bracket_waves(visits, pairs, twice, band, (low, high))
    return band, low, high, short, long, zero, len(visits), seconds


def bracket_waves(visits, pairs, twice, band, codes):
    """Timed waves of the bracketing codes from their last visits, which must have settled."""
    latest = {(visit.band, visit.code): (pair, flag)
              for visit, pair, flag in zip(visits, pairs, twice)}
    found = []
    for code in codes:
        (earlier, wave), flag = latest[band, code]
        if not flag:
            raise BenchError(f"code {code} brackets the period but was timed once")
        # a drift of 5 ps a wave bends the phases of one wave by about a ps
        phases.settled(earlier, wave, SETTLED_PS * 1e-12)
        found.append(wave)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    band, below, above, short, long, _, steps, seconds = lock_point(env, work)
    positions = phases.at_span(short, long, PERIOD)
    # a settled lock repeats every period, while the measured next phase 0 of a wave
    # carries one period of the bias drift
    positions[-1] = PERIOD
    result = phases.linearity(positions, PERIOD)

    print(f"band = {band}")
    print(f"code_below = {below}")
    print(f"code_above = {above}")
    print(f"search_codes = {steps}")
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
