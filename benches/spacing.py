"""Phase spacing of the delay matrix alone, its row inputs a quarter cell apart."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from common import BenchError, child_seconds, environment, preamble, run_paused  # noqa: E402
from measure import edges, spacing, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

TARGET_SPAN = 2e-9
QUARTER = TARGET_SPAN / 32
ROWS = 4
TAPS = 40
PHASE_TAPS = range(4, 36)
END_TAP = 36
BAND = 0
# the tap loads are schematics of their own, not cells of the bench, which holds the matrix alone
LOADS = ("spice/obuf.sp", "spice/lane.sp")
OPTIONS = "klu noopiter"
MAX_STEP = "20p"

# row drive
# buf_2 rises in 81 ps at tt on a row input, where the interpolator's row 0, driven from one cell, takes 78
ROW_CELL = "sg13g2_buf_2"
SOURCE_EDGE = 100e-12
FALL_AT = 100e-12
LOW = 1.5e-9
RISE_AT = FALL_AT + LOW
# the timed wave must follow a low phase at least as long as at 500 MHz
LOW_BEFORE = TARGET_SPAN / 2

# bias search
# first current at each corner and the power of the span against it, fitted on the drawn matrix
START = {"tt": (615.8e-6, -0.57), "ss": (851.6e-6, -0.37), "ff": (543.9e-6, -0.71)}
SPAN_TOLERANCE = 0.005
MAX_RUNS = 5
DECK_END = "spacing_end"
# ngspice reports the pause of the stop condition inside tran as an iteration limit
FIRST_PAUSE = re.compile(r"^\d+: condition met: stop\s+when time > [-+0-9.e]+ when v\(t36\) > [0-9.]+\s*\n"
                         r"doAnalyses: Too many iterations without convergence\s*\n\s*\n?"
                         r"tran simulation interrupted\s*\n", re.MULTILINE)


def row_drive(vdd, row):
    """Kit buffer on a row input, its source falling out of rest and rising after a long low phase."""
    late = row * QUARTER
    points = [(0.0, vdd), (FALL_AT + late, vdd), (FALL_AT + late + SOURCE_EDGE, 0.0),
              (RISE_AT + late, 0.0), (RISE_AT + late + SOURCE_EDGE, vdd)]
    text = " ".join(f"{at:.6e} {level:g}" for at, level in points)
    return [f"vrow{row} row{row} 0 pwl({text})",
            f"xrow{row} rin{row} row{row} vdd 0 {ROW_CELL}",
            f"cwire_rin{row} rin{row} 0 5f"]


def bias_reference(current):
    """vcp and vcn from diodes sized as a cell's starving pair, so the bench current is the cell's."""
    return [
        f"iref_p vcp 0 dc {current:.6e}",
        "xdp vcp vcp vdd vdd sg13_lv_pmos w=16u l=0.26u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u",
        f"iref_n vdd vcn dc {current:.6e}",
        "xdn vcn vcn 0 0 sg13_lv_nmos w=8u l=0.26u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u",
        "* decoupling and bias routes as the dac's",
        "xcp vcp vdd cap_cmim w=37u l=37u",
        "xcn vcn 0 cap_cmim w=37u l=37u",
        "cwp vcp 0 50f",
        "cwn vcn 0 50f",
    ]


def band_drive(vdd):
    lines = []
    for index in range(3):
        level = (BAND >> index) & 1
        lines += [f"vb{index} b{index}_l 0 dc {level * vdd}",
                  f"xb{index} b{index} b{index}_l vdd 0 sg13g2_buf_4"]
    return lines


def tap_loads():
    """Every tap's obuf, lanes on the phases, and the replica lane on the detector tap.

    hcheck and the detector load only the obuf outputs and are left out.
    """
    lines = []
    for tap in range(TAPS):
        if tap in PHASE_TAPS:
            out = f"p{tap - PHASE_TAPS[0]}"
        elif tap == END_TAP:
            out = "fb"
        else:
            out = f"ob{tap}"
        lines.append(f"xob{tap} t{tap} {out} vdd 0 obuf")
    lines += [f"xlane{index} p{index} vdd 0 lane" for index in range(len(PHASE_TAPS))]
    lines += ["xlanefb fb vdd 0 lane", "xfbload fbx fb vdd 0 sg13g2_buf_1"]
    return lines


def tap_names():
    return [f"t{tap}" for tap in PHASE_TAPS] + [f"t{END_TAP}"]


def deck(env, current, data_file, options=OPTIONS, max_step=MAX_STEP):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"spacing, matrix alone, band {BAND}, {current * 1e6:.3f} uA",
                     levels=LOADS, options=options, supply=True)
    for row in range(ROWS):
        lines += row_drive(vdd, row)
    lines += band_drive(vdd) + bias_reference(current)
    taps = " ".join(f"t{tap}" for tap in range(TAPS))
    lines.append(f"xmatrix rin0 rin1 rin2 rin3 {taps} vcp vcn b0 b1 b2 vdd 0 matrix")
    lines += tap_loads()

    # the run stops at the first point after watch where tap (0, 9) is high again, which
    # comes after its timed rise for any span up to 3.25 ns
    watch = RISE_AT + 1.2 * TARGET_SPAN
    limit = RISE_AT + 2 * TARGET_SPAN
    names = [f"rin{row}" for row in range(ROWS)] + tap_names() + ["vcp", "vcn"]
    vectors = " ".join(f"v({name})" for name in names)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"stop when time > {watch:.6e} when v(t{END_TAP}) > {0.9 * vdd:.4f}",
        f"tran 1p {limit:.6e} 0 {max_step}",
        f"wrdata {data_file} {vectors}",
        f'echo "{DECK_END} = 1"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(env, work, index, current, solver):
    """One transient at the given bias current.

    Returns the edge times, the rise time of row 0, and vcp and vcn at the
    timed edge of phase 0.
    """
    vdd = float(env["SIGNOFF_VDD"])
    path = work / f"run{index}.sp"
    path.write_text(deck(env, current, f"run{index}.txt", *solver))
    run_paused(path, FIRST_PAUSE, DECK_END)
    data = waves.read_wrdata(work / f"run{index}.txt")
    if "v(rin0)" not in data:
        raise MeasureError(f"run {index} wrote no wave of row 0")
    rises = edges.crossings(data["time"], data["v(rin0)"], vdd / 2, "rise")
    after = rises[rises > FALL_AT + SOURCE_EDGE]
    if after.size == 0:
        raise MeasureError("row 0 does not rise after its fall")
    times = spacing.timed_rises(data, tap_names(), vdd / 2, after[0], LOW_BEFORE)
    rise_time = edges.edge_time(data["time"], data["v(rin0)"], 0.0, vdd, "rise")
    bias = []
    for name in ("vcp", "vcn"):
        if f"v({name})" not in data:
            raise MeasureError(f"run {index} wrote no wave of {name}")
        bias.append(float(np.interp(times[0], data["time"], data[f"v({name})"])))
    return times, float(rise_time[-1]), bias


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--current", type=float, help="bias current in A, no search")
    parser.add_argument("--options", default=OPTIONS, help="solver options, for a reference run")
    parser.add_argument("--max-step", default=MAX_STEP, help="largest time step, for a reference run")
    args = parser.parse_args(argv)
    solver = (args.options, args.max_step)
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    began = child_seconds()

    current, power = START.get(env["SIGNOFF_CORNER"], START["tt"])
    current = args.current or current
    points = []
    for index in range(MAX_RUNS):
        times, rise_time, bias = run(env, work, index, current, solver)
        span, result = spacing.spacing(times)
        points.append((current, span))
        print(f"spacing: run {index} at {current * 1e6:.3f} uA, span {span * 1e12:.2f} ps, "
              f"dnl {result.dnl:.4f} LSB, row 0 rise {rise_time * 1e12:.1f} ps", file=sys.stderr)
        if args.current or spacing.near(span, TARGET_SPAN, SPAN_TOLERANCE):
            break
        current = spacing.next_current(points, TARGET_SPAN, power)
    else:
        raise BenchError(f"no span within {SPAN_TOLERANCE:.1%} of {TARGET_SPAN * 1e9:g} ns "
                         f"after {MAX_RUNS} runs")

    print("spacing: steps (LSB) " + " ".join(f"{step:+.3f}" for step in result.steps),
          file=sys.stderr)
    print("spacing: integral (LSB) " + " ".join(f"{value:+.3f}" for value in result.integral),
          file=sys.stderr)
    print(f"bias_ua = {current * 1e6:.3f}")
    print(f"vcp_v = {bias[0]:.4f}")
    print(f"vcn_v = {bias[1]:.4f}")
    print(f"runs = {len(points)}")
    print(f"dnl_at = {result.dnl_at}")
    print(f"inl_at = {result.inl_at}")
    print(f"transient_seconds = {child_seconds() - began:.0f}")
    print(f"span_ns = {span * 1e9:.5f}")
    print(f"dnl_lsb = {result.dnl:.4f}")
    print(f"inl_lsb = {result.inl:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"spacing bench: {error}", file=sys.stderr)
        sys.exit(1)
