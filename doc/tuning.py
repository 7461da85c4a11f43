"""Generates doc/tuning_curves.png, the span from phase 0 to tap (0, 9) against code in every band at tt,
ss and ff, and checks the code step at every lock point from 250 to 500 MHz.

The spans come from the tuning bench (benches/tuning.sp, schematic): a chain of six cells through the
real dac, with each tap loaded as in the matrix. It times the cell delay at nine codes in every band and
reads the dac current at all 64 codes. The delay at every code follows from the delay against current,
interpolated in log-log, so that the dac's own steps show. The span is eight cell delays, which is
within 1% of the bands bench at band 0, code 8 (tt and ff).

A lock point is the code at which the span crosses the period, in the lowest band whose lock code is
at most 55, as the band search places it. Its step is the change of the span from that code to the
next, and the check is step <= T/160. The script exits with 1 when a check fails, and with 2 when a
run fails or prints too little.

Usage: python3 doc/tuning.py [--out build/tuning] [--corners tt,ss,ff] [--jobs 3]
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = [0, 8, 16, 24, 32, 40, 48, 55, 63]
BANDS = range(8)
CELLS_PER_SPAN = 8


class RunError(Exception):
    pass


def run_corner(corner, out):
    folder = out / corner
    command = ["signoff", "sim", "signoff/tidal_taps.toml", "tuning", "--corner", corner, "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = list(folder.glob("spec/tuning/*/run.log"))
    if done.returncode != 0 or not logs:
        raise RunError(f"tuning bench failed at {corner}: {done.stdout[-500:]} {done.stderr[-500:]}")
    return parse(logs[0].read_text(), corner)


def parse(text, corner):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    current = [figures.get(f"i_c{code}_ua") for code in range(64)]
    delay = {(band, code): figures.get(f"d_b{band}_c{code}_ps") for band in BANDS for code in CODES}
    missing = [code for code, value in enumerate(current) if value is None]
    missing += [key for key, value in delay.items() if value is None]
    if missing:
        raise RunError(f"tuning bench at {corner} printed no figure for {missing[:5]}")
    return current, delay


def spans(current, delay):
    """Span in ps at every code of every band, interpolated in log delay against log current."""
    table = {}
    for band in BANDS:
        points = sorted((math.log(current[code]), math.log(delay[(band, code)])) for code in CODES)
        xs = [p[0] for p in points]
        ys = [p[1] for p in points]
        row = []
        for code in range(64):
            x = math.log(current[code])
            row.append(CELLS_PER_SPAN * math.exp(interpolate(x, xs, ys)))
        table[band] = row
    return table


def interpolate(x, xs, ys):
    if x <= xs[0]:
        k = 0
    elif x >= xs[-1]:
        k = len(xs) - 2
    else:
        k = max(i for i in range(len(xs) - 1) if xs[i] <= x)
    t = (x - xs[k]) / (xs[k + 1] - xs[k])
    return ys[k] + t * (ys[k + 1] - ys[k])


def lock_points(table, low_mhz=250, high_mhz=500, step_mhz=1):
    """(frequency, band, code, step_ps, period_ps) for every lock point, None where no band locks."""
    points = []
    for mhz in range(low_mhz, high_mhz + 1, step_mhz):
        period = 1e6 / mhz
        found = None
        for band in BANDS:
            row = table[band]
            below = [code for code in range(63) if row[code] <= period < row[code + 1]]
            if below and below[0] <= 55:
                code = below[0]
                found = (mhz, band, code, row[code + 1] - row[code], period)
                break
        points.append(found if found else (mhz, None, None, None, period))
    return points


def check(corner, points):
    failures = 0
    worst = max((p[3] / p[4], p) for p in points if p[1] is not None) if any(p[1] is not None for p in points) else (None, None)
    for mhz, band, code, step, period in points:
        if band is None:
            print(f"{corner}: no band locks {mhz} MHz with a lock code of 55 or less")
            failures += 1
        elif step > period / 160:
            failures += 1
    codes = [p[2] for p in points if p[2] is not None]
    if worst[0] is not None:
        mhz, band, code, step, period = worst[1]
        print(f"{corner}: worst step {step:.2f} ps at {mhz} MHz, band {band}, code {code}, "
              f"T/{period / step:.0f} against T/160; lock codes {min(codes)} to {max(codes)}; "
              f"{failures} lock points fail")
    low = [p for p in points if p[2] is not None and p[2] < 8]
    if low:
        print(f"{corner}: {len(low)} lock points below code 8, first at {low[0][0]} MHz")
    return failures


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.0), sharey=True, dpi=100)
    if len(tables) == 1:
        axes = [axes]
    for axis, (corner, table) in zip(axes, tables.items()):
        for band in BANDS:
            axis.plot(range(64), [span / 1000 for span in table[band]], label=f"band {band}", linewidth=1)
        for period in (2.0, 4.0):
            axis.axhline(period, color="gray", linewidth=0.6, linestyle="--")
        for code in (8, 55):
            axis.axvline(code, color="gray", linewidth=0.6, linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("code")
    axes[0].set_ylabel("span (ns)")
    axes[-1].legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of the delay matrix")
    parser.add_argument("--out", default="build/tuning")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--png", default=str(ROOT / "doc" / "tuning_curves.png"))
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    corners = args.corners.split(",")
    try:
        with ThreadPoolExecutor(max(1, min(args.jobs, len(corners)))) as pool:
            results = dict(zip(corners, pool.map(lambda corner: run_corner(corner, out), corners)))
    except RunError as error:
        print(error)
        return 2
    tables = {corner: spans(*results[corner]) for corner in corners}
    failures = 0
    for corner in corners:
        failures += check(corner, lock_points(tables[corner]))
    plot(tables, args.png)
    print(f"wrote {args.png}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
