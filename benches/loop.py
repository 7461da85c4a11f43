"""Closed loop at one corner, 500 MHz, preset four codes below lock.

The whole transistor loop needs about 320 reference cycles to declare and hold
lock, about 87 minutes a corner, so the specification's two runs stand in its
place: a transistor run of the whole deck for 64 cycles after the preset loads,
and a settling run of the same logic around a delay line, bias and divider
fitted to transistor runs at the same corner.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, waves  # noqa: E402
from measure import loop as loop_measure  # noqa: E402

FREQUENCY = 500e6
PERIOD = 1.0 / FREQUENCY
CYCLES_PER_UPDATE = 8
CODE_OFFSET = 4
TRANSISTOR_CYCLES = 64
SETTLING_UPDATES = 80
MAX_STEP = "40p"
RESET_NS = 5.0
LEVELS = ("spice/interp.sp", "spice/matrix.sp", "spice/tidal_taps.sp")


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


def run_ngspice(deck_path, log_path):
    began = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = pathlib.Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted|"
                                           r"timestep too small", text,
                                           re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed, see {log_path}")
    seconds = time.monotonic() - began
    print(f"loop bench: {deck_path.name} took {seconds:.0f} s", file=sys.stderr)
    return text, seconds


def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no figure {name} in ngspice output")
    return float(found[-1])


def preamble(env, title):
    return [f"* {title} at {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}"]


def clock_lines(vdd):
    high = PERIOD / 2 - 100e-12
    return [
        "* forwarded clock, 50 ohm source with 100 ps edges",
        f"vclk clk_src 0 pulse(0 {vdd} 0.3n 100p 100p {high:.4e} {PERIOD:.4e})",
        "rclk clk_src clk_in 50",
    ]


# lock code, from the delay path alone

def span_deck(env, code, band):
    """rx, interp, matrix, dac and every tap buffer, with the code and band held."""
    vdd = float(env["SIGNOFF_VDD"])
    taps = " ".join(f"t{i}" for i in range(40))
    lines = preamble(env, f"span at band {band}, code {code}")
    lines += [f".include {ROOT / level}" for level in LEVELS[:2]]
    lines += [f"vdd vdd 0 {vdd}"] + clock_lines(vdd)
    lines += [f"vc{i} c{i} 0 {level * vdd}" for i, level in enumerate(bits(code, 6))]
    lines += [f"vb{i} b{i} 0 {level * vdd}" for i, level in enumerate(bits(band, 3))]
    lines += [
        "xrx clk_in clk_rx vdd 0 rx",
        "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
        f"xmatrix rin0 rin1 rin2 rin3 {taps} vcp vcn b0 b1 b2 vdd 0 matrix",
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
    ]
    for i in range(40):
        lines.append(f"xob{i} t{i} o{i} vdd 0 obuf")
        if 4 <= i <= 36:
            lines.append(f"xlane{i} o{i} vdd 0 lane")
    stop = 6 * PERIOD
    lines += [
        ".control",
        f"tran 5p {stop:.4e} 0 {MAX_STEP}",
        f"meas tran tref1 when v(o4)={vdd / 2} rise=1",
        f"meas tran tfb1 when v(o36)={vdd / 2} rise=1",
        f"meas tran tref when v(o4)={vdd / 2} rise=4",
        f"meas tran tfb when v(o36)={vdd / 2} rise=1 td=$&tref",
        "let first_ps = (tfb1 - tref1) * 1e12",
        "let steady_ps = (tfb - tref) * 1e12",
        'echo "first_ps = $&first_ps"',
        'echo "steady_ps = $&steady_ps"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def unwrap_span(first, steady, period):
    """Steady span, taken to the period count that the first edge's span shows.

    The k-th edges of phase 0 and tap (0, 9) need not be one input edge once the
    line is longer than a period, so the steady figure is known only modulo the
    period; the first edge out of rest fixes the count.
    """
    turns = round((first - steady) / period)
    return steady + turns * period


def span(env, work, code, band, cache):
    if (band, code) in cache:
        return cache[(band, code)]
    deck = work / f"span_b{band}_c{code}.sp"
    deck.write_text(span_deck(env, code, band))
    text, _ = run_ngspice(deck, deck.with_suffix(".log"))
    value = unwrap_span(figure(text, "first_ps") * 1e-12, figure(text, "steady_ps") * 1e-12,
                        PERIOD)
    cache[(band, code)] = value
    return value


def find_lock(env, work, first_band):
    """Band and code whose span brackets one period, by interpolated bisection."""
    cache = {}
    for band in range(first_band, 8):
        if span(env, work, 63, band, cache) >= PERIOD:
            break
    else:
        raise BenchError("no band reaches one period at code 63")
    low, high = 0, 63
    if span(env, work, low, band, cache) > PERIOD:
        raise BenchError(f"band {band} is longer than one period at code 0")
    step = 0
    while high - low > 1:
        span_low, span_high = cache[(band, low)], cache[(band, high)]
        guess = low + (PERIOD - span_low) / (span_high - span_low) * (high - low)
        # the span is convex in code, so interpolation alone creeps up from below
        if step % 2:
            guess = 0.5 * (guess + (low + high) / 2)
        step += 1
        middle = int(min(max(round(guess), low + 1), high - 1))
        if span(env, work, middle, band, cache) < PERIOD:
            low = middle
        else:
            high = middle
    table = sorted((code, value) for (each, code), value in cache.items() if each == band)
    return band, low, table


# bias settling, from the dac alone

def bias_deck(env, code):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, "bias step")
    lines += [f"vdd vdd 0 {vdd}"]
    for i, (before, after) in enumerate(zip(bits(code, 6), bits(code + 1, 6))):
        lines.append(f"vc{i} c{i}_in 0 pwl(0 {before * vdd} 20n {before * vdd} 20.05n "
                     f"{after * vdd})")
        lines.append(f"xc{i} c{i} c{i}_in vdd 0 sg13g2_buf_1")
    lines += [
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
        "* starving gates of the 48 cells",
        "xload_n d_n vcn 0 0 sg13_lv_nmos w=3u l=0.26u ng=1 m=96",
        "xload_p d_p vcp vdd vdd sg13_lv_pmos w=14u l=0.26u ng=1 m=96",
        "vd_n d_n 0 0.1",
        f"vd_p d_p 0 {vdd - 0.1}",
        ".control",
        "tran 20p 80n",
        "set wr_singlescale",
        "set wr_vecnames",
        "let vcp = v(vcp)",
        "let vcn = v(vcn)",
        "wrdata bias.txt vcp vcn",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_tau(time_axis, values, step_at, band=0.1):
    """Single-pole time constant that settles a step into a +-band of its size.

    The level before step_at and the last sample give the step; the time of the
    last sample outside the band, divided by ln(1/band), is the time constant.
    """
    before = values[time_axis < step_at]
    if before.size == 0 or time_axis[-1] <= step_at:
        raise BenchError("the record does not hold both sides of the step")
    start, final = float(before[-1]), float(values[-1])
    step = final - start
    if abs(step) < 1e-6:
        raise BenchError(f"the step of {step * 1e3:.3g} mV is too small to time")
    after = time_axis >= step_at
    outside = np.abs(values[after] - final) > band * abs(step)
    if not np.any(outside):
        return 0.0
    last = time_axis[after][np.flatnonzero(outside)[-1]]
    return float((last - step_at) / np.log(1 / band))


def slower_tau(data, names, step_at):
    """Time constant of the slowest of the named lines, with the name that set it."""
    taus = {name: settling_tau(data["time"], data[name], step_at) for name in names}
    slowest = max(taus, key=taus.get)
    return taus[slowest], slowest


def bias_tau(env, work, code):
    deck = work / "bias.sp"
    deck.write_text(bias_deck(env, code))
    run_ngspice(deck, work / "bias.log")
    data = waves.read_wrdata(work / "bias.txt")
    # the slower of the two bias lines sets the span's response
    tau, _ = slower_tau(data, ("vcp", "vcn"), 20.05e-9)
    if not 0 < tau < 200e-9:
        raise BenchError(f"bias time constant {tau * 1e9:.3g} ns is not plausible")
    return tau


# logic in d_cosim, shared by both runs

def logic_lines(vdd, library, preset_code, preset_band, preset_trim, clock):
    half = vdd / 2
    pattern = " ".join(f"d_pat{i}" for i in reversed(range(8)))
    presets = (["one" if bit else "zero" for bit in reversed(bits(preset_trim, 6))]
               + ["one" if bit else "zero" for bit in reversed(bits(preset_band, 3))]
               + ["one" if bit else "zero" for bit in reversed(bits(preset_code, 6))])
    # digital names must differ from the vectors that wrdata writes
    outputs = ("d_loss d_gain d_lock d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_swap "
               "d_band2 d_band1 d_band0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0")
    analog = ("v_loss v_gain v_lock tr5_in tr4_in tr3_in tr2_in tr1_in tr0_in swap_in "
              "b2_in b1_in b0_in c5_in c4_in c3_in c2_in c1_in c0_in")
    return [
        "* logic levels and reset",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vrstn rstn_a 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {vdd})",
        "alevels [high low rstn_a] [one zero rst_n] tobits",
        f".model tobits adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
        "* into the logic",
        "asample [" + " ".join(f"pat{i}" for i in reversed(range(8))) + f" dec {clock}] ["
        + pattern + " d_dec d_clk] sampler",
        f".model sampler adc_bridge in_low={half} in_high={half} rise_delay=10p fall_delay=10p",
        "alogic [" + pattern + " " + " ".join(presets) + " one d_dec rst_n d_clk] [" + outputs
        + "] tidal",
        f'.model tidal d_cosim simulation="{library}" delay=10p',
        "* out of the logic",
        f"adrive [{outputs}] [{analog}] todrive",
        f".model todrive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]


def code_expression(vdd):
    return "(" + "+".join(f"{1 << i}*v(c{i}_in)" for i in range(6)) + f")/{vdd}"


def build_logic(work):
    target = work / "cosim"
    subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(target)], check=True,
                   stdout=subprocess.DEVNULL)
    library = target / "tidal_cosim.so"
    if not library.is_file():
        raise BenchError(f"no logic library at {library}")
    return library


# transistor run

def transistor_deck(env, library, preset_code, band, trim, stop):
    vdd = float(env["SIGNOFF_VDD"])
    phases = " ".join(f"p{k}" for k in range(32))
    patterns = " ".join(f"pat{i}" for i in range(8))
    control = " ".join([f"c{i}_in" for i in range(6)] + [f"b{i}_in" for i in range(3)]
                       + ["swap_in"] + [f"tr{i}_in" for i in range(6)])
    lines = preamble(env, "closed loop on transistors")
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [f"vdd vdd 0 {vdd}"] + clock_lines(vdd)
    lines += ["* lane loads"] + [f"xlane{k} p{k} vdd 0 lane" for k in range(32)]
    lines.append(f"vdivrst rst 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)")
    lines += logic_lines(vdd, library, preset_code, band, trim, "clk_div")
    lines.append(f"xdut clk_in {phases} {control} dec {patterns} clk_div rst vdd 0 tidal_taps")
    lines += [
        "* a looser relative tolerance saves about a quarter of the time of this long run",
        ".option reltol=2e-3",
        ".control",
        "save v(p0) v(xdut.fb) v(clk_div) v(clk_in) v(v_lock) i(vdd) v(dec) "
        + " ".join(f"v(c{i}_in)" for i in range(6)),
        f"tran 5p {stop:.4e} 0 {MAX_STEP}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "let ref = v(p0)",
        "let fb = v(xdut.fb)",
        "let clk_div = v(clk_div)",
        "let clk_in = v(clk_in)",
        "let dec = v(dec)",
        f"let code = {code_expression(vdd)}",
        "let lock = v(v_lock)",
        "let i_vdd = i(vdd)",
        "wrdata transistor.txt ref fb clk_div clk_in dec code lock i_vdd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def per_update(data, vdd):
    """Per-update mean error of tap (0, 9), code and the reference count of each update."""
    half = vdd / 2
    time_axis = data["time"]
    refs = edges.crossings(time_axis, data["ref"], half, "rise")
    fbs = edges.crossings(time_axis, data["fb"], half, "rise")
    inputs = edges.crossings(time_axis, data["clk_in"], half, "rise")
    divs = edges.crossings(time_axis, data["clk_div"], half, "rise")
    if divs.size < 3:
        raise BenchError(f"clk_div rose {divs.size} times, the divider does not run")
    fbs = fbs[(fbs > refs[0]) & (fbs < refs[-1])]
    index = np.clip(np.searchsorted(refs, fbs), 1, refs.size - 1)
    late = fbs - refs[index - 1]
    early = fbs - refs[index]
    errors_each = np.where(late <= -early, late, early)
    errors, codes, counts = [], [], []
    for start, stop in zip(divs[:-1], divs[1:]):
        inside = (fbs >= start) & (fbs < stop)
        if not np.any(inside):
            continue
        errors.append(float(np.mean(errors_each[inside])))
        codes.append(int(round(float(np.interp(0.5 * (start + stop), time_axis, data["code"])))))
        counts.append(int(np.count_nonzero((inputs >= start) & (inputs < stop))))
    return np.array(errors), np.array(codes), np.array(counts), divs


def transistor_run(env, work, library, preset_code, band, trim):
    vdd = float(env["SIGNOFF_VDD"])
    # the preset loads on the third clk_div edge after reset
    stop = RESET_NS * 1e-9 + (3 * CYCLES_PER_UPDATE + TRANSISTOR_CYCLES + 6) * PERIOD
    deck = work / "transistor.sp"
    deck.write_text(transistor_deck(env, library, preset_code, band, trim, stop))
    _, seconds = run_ngspice(deck, work / "transistor.log")
    data = waves.read_wrdata(work / "transistor.txt")
    errors, codes, counts, divs = per_update(data, vdd)
    start, end = divs[-5], divs[-1]
    power = edges.average_power(data["time"], vdd, data["i_vdd"], start, end)
    slew = loop_measure.approach_slew(errors, codes, preset_code)
    settled_counts = counts[1:]
    return {
        "errors": errors, "codes": codes, "counts": counts, "slew": slew, "power": power,
        "seconds": seconds, "cycles": stop / PERIOD,
        "count_ok": int(settled_counts.size > 0 and np.all(settled_counts == CYCLES_PER_UPDATE)),
        # the code must rise from the preset while the line is short
        "correction_ok": int(codes.max() > preset_code and slew > 0),
    }


# settling run

def monotonic(table):
    """Least-squares non-decreasing fit of (code, span) points, by pooling neighbours.

    The spans come from transient runs whose edge timing carries 10 to 20 ps of
    time-step error, which can invert neighbouring codes; the behavioural line
    must not, or its loop would lock on a step that the transistors do not have.
    """
    points = sorted(table)
    blocks = [[value, 1] for _, value in points]
    merged = []
    for value, weight in blocks:
        merged.append([value, weight])
        while len(merged) > 1 and merged[-2][0] > merged[-1][0]:
            high, low = merged.pop(), merged.pop()
            total = low[1] + high[1]
            merged.append([(low[0] * low[1] + high[0] * high[1]) / total, total])
    values = [value for value, weight in merged for _ in range(weight)]
    return [(code, value) for (code, _), value in zip(points, values)]


def settling_deck(env, library, preset_code, band, trim, table, tau, stop):
    vdd = float(env["SIGNOFF_VDD"])
    points = ", ".join(f"{code}, {value * 1e9:.6f}" for code, value in monotonic(table))
    lines = [f"* settling run at {env['SIGNOFF_CORNER']}, behavioural delay line and bias"]
    lines += logic_lines(vdd, library, preset_code, band, trim, "clk_div")
    lines += [
        "* divider: the reference divided by 8",
        "vcntl cntl 0 0",
        "adivider cntl clk_div_d divclock",
        f".model divclock d_osc cntl_array=[-1 1] freq_array=[{FREQUENCY / 8:.6e} "
        f"{FREQUENCY / 8:.6e}] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p",
        "adiv [clk_div_d] [clk_div] divout",
        f".model divout dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        "* harmonic pattern of a one-period lock",
        *[f"vpat{i} pat{i} 0 {vdd if i >= 4 else 0}" for i in range(8)],
        "* bias: the code's span reached through the bias time constant",
        f"bcode code 0 v={code_expression(vdd)}",
        f"btarget target 0 v=pwl(v(code), {points})",
        f"rbias target span {tau / 1e-12:.6e}",
        "cbias span 0 1p",
        "* detector: dec is high while the line is short of one period",
        f"bdec dec 0 v={vdd}*0.5*(1+tanh((({PERIOD * 1e9:.6f})-v(span))*2000))",
        ".control",
        f"tran 50p {stop:.4e} 0 200p",
        "set wr_singlescale",
        "set wr_vecnames",
        "let clk_div = v(clk_div)",
        "let code = v(code)",
        "let lock = v(v_lock)",
        f"let error = (v(span) - {PERIOD * 1e9:.6f}) * 1e-9",
        "wrdata settling.txt clk_div code lock error",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_run(env, work, library, preset_code, band, trim, table, tau):
    vdd = float(env["SIGNOFF_VDD"])
    stop = RESET_NS * 1e-9 + (SETTLING_UPDATES + 3) * CYCLES_PER_UPDATE * PERIOD
    deck = work / "settling.sp"
    deck.write_text(settling_deck(env, library, preset_code, band, trim, table, tau, stop))
    run_ngspice(deck, work / "settling.log")
    data = waves.read_wrdata(work / "settling.txt")
    divs = edges.crossings(data["time"], data["clk_div"], vdd / 2, "rise")
    middle = 0.5 * (divs[:-1] + divs[1:])
    errors = np.interp(middle, data["time"], data["error"])
    codes = np.rint(np.interp(middle, data["time"], data["code"])).astype(int)
    lock = (np.interp(middle, data["time"], data["lock"]) > vdd / 2).astype(int)
    locked, reason = loop_measure.judge_updates(errors, codes, lock, PERIOD)
    first = np.flatnonzero(lock)
    return {"locked": locked, "reason": reason, "errors": errors, "codes": codes,
            "lock_update": int(first[0]) if first.size else -1}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int, default=0, help="first band of the lock search")
    parser.add_argument("--trim", type=int, default=32)
    args = parser.parse_args(argv)
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    band, lock_code, table = find_lock(env, work, args.band)
    preset = lock_code - CODE_OFFSET
    if preset < 1:
        raise BenchError(f"lock code {lock_code} leaves no room four codes below it")
    print(f"lock_band = {band}")
    print(f"lock_code = {lock_code}")
    print(f"preset_code = {preset}")
    for code, value in table:
        print(f"span_c{code}_ps = {value * 1e12:.2f}")
    tau = bias_tau(env, work, preset)
    print(f"bias_tau_ns = {tau * 1e9:.3f}")

    library = build_logic(work)
    transistor = transistor_run(env, work, library, preset, band, args.trim)
    settling = settling_run(env, work, library, preset, band, args.trim, table, tau)

    print(f"tr_cycles = {transistor['cycles']:.0f}")
    print(f"tr_seconds_per_cycle = {transistor['seconds'] / transistor['cycles']:.2f}")
    print(f"tr_count_ok = {transistor['count_ok']}")
    print(f"tr_correction_ok = {transistor['correction_ok']}")
    print(f"tr_code_first = {transistor['codes'][0]}")
    print(f"tr_code_last = {transistor['codes'][-1]}")
    print(f"slew_ps_per_update = {transistor['slew']:.3f}")
    print(f"tr_error_last_ps = {transistor['errors'][-1] * 1e12:.2f}")
    print(f"power_mw = {transistor['power'] * 1e3:.4f}")
    print(f"settling_locked = {settling['locked']}")
    print(f"settling_lock_update = {settling['lock_update']}")
    locked = int(settling["locked"] and transistor["count_ok"] and transistor["correction_ok"])
    print(f"locked = {locked}")
    if not settling["locked"]:
        print(f"loop bench: settling run not locked, {settling['reason']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, waves.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
