import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from common import BenchError, environment, run_ngspice  # noqa: E402
from measure.edges import crossings, delays  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

ROWS = 4
COLUMNS = 5
MEASURED = 2
PERIOD = 2e-9
CYCLES = 4
EXTRACTED_MARK = "* unit, extracted by Magic"


def schematic_unit(text):
    """layout/unit.sp under another name, so that it can sit beside the extracted unit."""
    renamed, count = re.subn(r"^(\.subckt|\.ends)\s+unit\b", r"\1 unit_schematic", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 2:
        raise BenchError("layout/unit.sp holds no single .subckt unit")
    return renamed


# The schematic unit carries the tap estimate that the matrix schematic held before the matrix
# was drawn, because that schematic set the range target. The bare run without it is printed as well.
TAP_ESTIMATE = 6e-15


def clock(vdd):
    # first high phase a whole period long, so the taps leave the operating point low
    edge = 100e-12
    points = [(0.0, 0.0), (edge, vdd), (PERIOD, vdd), (PERIOD + edge, 0.0)]
    for cycle in range(1, CYCLES):
        start = PERIOD * (cycle + 0.5)
        points += [(start, 0.0), (start + edge, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + edge, 0.0)]
    text = " ".join(f"{at:.5e} {level:g}" for at, level in points)
    return [f"vclk clk_src 0 pwl({text})", "rclk clk_src clk_in 50"]


def controls(vdd, code, band):
    lines = []
    for index in range(6):
        lines += [f"vc{index} c{index}_a 0 {((code >> index) & 1) * vdd}", f"xc{index} c{index} c{index}_a vdd 0 sg13g2_buf_1"]
    for index in range(3):
        bit = (band >> index) & 1
        lines += [f"vb{index} b{index}_a 0 {bit * vdd}", f"xb{index} b{index} b{index}_a vdd 0 sg13g2_buf_4",
                  f"vbb{index} bb{index}_a 0 {(1 - bit) * vdd}", f"xbb{index} bb{index} bb{index}_a vdd 0 sg13g2_buf_1"]
    return lines


def tap(row, column):
    return f"t{row}_{column}"


def deck(env, variant, code, band):
    vdd = float(env["SIGNOFF_VDD"])
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    if EXTRACTED_MARK not in netlist:
        raise BenchError("the netlist holds no extracted unit; run without --schematic")
    lines = [f"cell ratio, {variant} unit at {env['SIGNOFF_CORNER']}, band {band}, code {code}",
             f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'spice' / 'interp.sp'}"]
    model = "unit"
    if variant != "extracted":
        lines.append(schematic_unit((ROOT / "layout" / "unit.sp").read_text()))
        model = "unit_schematic"
    lines += [f"vdd vdd 0 {vdd}"] + clock(vdd) + controls(vdd, code, band)
    lines += ["xrx clk_in clk_rx vdd 0 rx",
              "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
              "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac"]

    # 4 x 5 piece of the matrix, chain (r, c) -> (r + 1, c) and (3, c) -> (0, c + 1), every tap with its obuf and lane
    for column in range(COLUMNS):
        for row in range(ROWS):
            source = f"rin{row}" if column == 0 else tap(row, column - 1)
            if row < ROWS - 1:
                neighbour = tap(row + 1, column)
            elif column < COLUMNS - 1:
                neighbour = tap(0, column + 1)
            else:
                neighbour = "chain_end"
            if variant == "schematic":
                lines.append(f"cw{row}_{column} {tap(row, column)} 0 {TAP_ESTIMATE:.4g}")
            lines += [f"xu{row}_{column} {source} {tap(row, column)} {neighbour} vcp vcn b0 b1 b2 bb0 bb1 bb2 vdd 0 {model}",
                      f"xo{row}_{column} {tap(row, column)} o{row}_{column} vdd 0 obuf",
                      f"xl{row}_{column} o{row}_{column} vdd 0 lane"]

    probes = " ".join(f"v({tap(row, column)})" for column in (MEASURED - 1, MEASURED) for row in range(ROWS))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {PERIOD * (CYCLES + 0.5):.4e}",
              f"wrdata {variant}.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(work, name, text):
    path = work / f"{name}.sp"
    path.write_text(text)
    run_ngspice(path)
    return work / f"{name}.txt"


def wave(data, node):
    name = f"v({node})"
    if name not in data:
        raise MeasureError(f"no wave of {node} in the simulation output")
    return data[name]


def cell_delay(data, vdd, settle):
    """Mean delay of the measured column, over its four rows and both edges, after settle."""
    level = vdd / 2
    values = []
    for row in range(ROWS):
        before = wave(data, tap(row, MEASURED - 1))
        after = wave(data, tap(row, MEASURED))
        for edge in ("rise", "fall"):
            trig = crossings(data["time"], before, level, edge)
            targ = crossings(data["time"], after, level, edge)
            trig = trig[trig > settle]
            if trig.size == 0:
                raise MeasureError(f"no {edge} of row {row} after {settle * 1e9:g} ns")
            values.append(float(np.mean(delays(trig, targ))))
    return float(np.mean(values))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--band", type=int, default=0)
    args = parser.parse_args(argv)
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    results = {}
    for variant in ("schematic", "bare", "extracted"):
        wave = simulate(work, variant, deck(env, variant, args.code, args.band))
        results[variant] = cell_delay(read_wrdata(wave), vdd, settle=2 * PERIOD)
    for variant, value in results.items():
        print(f"delay_{variant}_ps = {value * 1e12:.2f}")
    print(f"ratio = {results['extracted'] / results['schematic']:.4f}")
    print(f"ratio_bare = {results['extracted'] / results['bare']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, FileNotFoundError) as error:
        print(f"cell_ratio: {error}", file=sys.stderr)
        sys.exit(1)
