"""Generates doc/tuning_curves.png from model bench run folders (--model-runs), the span from phase 0
to tap (0, 9) against code in every band at tt, ss and ff. Without them it runs the schematic tuning
bench, draws build/tuning/tuning_schematic.png and checks the code step at every lock point from 250
to 500 MHz.

In the schematic mode the spans come from the tuning bench (benches/tuning.sp): a chain of six cells through the
real dac, with each tap loaded as in the matrix. It times the cell delay at nine codes in every band and
reads the dac current at all 64 codes. The delay at every code follows from the delay against current,
interpolated in log-log, so that the dac's own steps show. The span is eight cell delays, which is
within 1% of the bands bench at band 0, code 8 (tt and ff).

A lock point is the code at which the span crosses the period, in the lowest band whose lock code is
at most 55, as the band search places it. Its step is the change of the span from that code to the
next, and the check is step <= T/160. The script exits with 1 when a check fails, and with 2 when a
run fails or prints too little.

A model bench run folder is the --out folder of signoff sim signoff/tidal_taps.toml model --corner C.
The bench's fits time the extracted matrix and print the span of every band at a few codes
(span_b{band}_c{code}_ps). Those codes are drawn, joined by straight lines, with no simulation and no
step check.

Usage: python3 doc/tuning.py [--out build/tuning] [--corners tt,ss,ff] [--jobs 3]
       python3 doc/tuning.py --model-runs FOLDER [FOLDER ...]
"""

import argparse
import json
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


SPAN_LINE = re.compile(r"^span_b(\d+)_c(\d+)_ps\s*=\s*(\S+)$")
MODEL_RUN = re.compile(r"^model bench, (\w+), (extracted|schematic) matrix$")


def read_model_spans(text, corner):
    """{band: {code: span in ps}} from the span lines that the model bench printed."""
    table = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("span_b"):
            continue
        match = SPAN_LINE.match(line)
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise RunError(f"model bench at {corner}: garbled span line {line!r}")
        band, code = int(match.group(1)), int(match.group(2))
        if band not in BANDS or not 0 <= code < 64:
            raise RunError(f"model bench at {corner}: no band {band}, code {code} in the line")
        if code in table.setdefault(band, {}):
            raise RunError(f"model bench at {corner}: band {band}, code {code} printed twice")
        table[band][code] = value
    missing = [band for band in BANDS if band not in table]
    if missing:
        raise RunError(f"model bench at {corner} printed no span for bands {missing}")
    codes = {tuple(sorted(row)) for row in table.values()}
    if len(codes) != 1 or len(codes.pop()) < 2:
        raise RunError(f"model bench at {corner} printed spans at other codes in other bands")
    return table


def model_run(folder):
    """Corner, matrix view and span table of one model bench run folder."""
    folder = pathlib.Path(folder)
    found = sorted(path.parent for path in folder.glob("spec/model/*/command.log"))
    if len(found) != 1:
        raise RunError(f"{folder}: {len(found)} model bench folders, one expected")
    work = found[0]
    corner = work.name
    try:
        run = json.loads((work / "params.json").read_text())["run"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RunError(f"{work}: no run name in params.json ({error})") from error
    match = MODEL_RUN.match(str(run))
    if not match or match.group(1) != corner:
        raise RunError(f"{work}: run {run!r} is not the model bench at {corner}")
    table = read_model_spans((work / "command.log").read_text(errors="replace"), corner)
    return corner, match.group(2), table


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


def curve(row):
    """Codes and spans of one band, from a row of every code or a dict of some."""
    if isinstance(row, dict):
        codes = sorted(row)
        return codes, [row[code] for code in codes]
    return list(range(len(row))), list(row)


def plot(tables, path, title=None, note=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    height = 3.0 if title is None else 3.4
    figure, axes = plt.subplots(1, len(tables), figsize=(3.2 * len(tables) + 0.8, height), sharey=True, dpi=100,
                                layout="constrained")
    if len(tables) == 1:
        axes = [axes]
    for axis, (corner, table) in zip(axes, tables.items()):
        for band in BANDS:
            codes, values = curve(table[band])
            marker = "o" if len(codes) < 64 else None
            axis.plot(codes, [span / 1000 for span in values], label=f"band {band}", linewidth=1,
                      marker=marker, markersize=2.5)
        for period in (2.0, 4.0):
            axis.axhline(period, color="gray", linewidth=0.6, linestyle="--")
        for code in (8, 55):
            axis.axvline(code, color="gray", linewidth=0.6, linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("code")
    axes[0].set_ylabel("span (ns)")
    figure.legend(*axes[-1].get_legend_handles_labels(), fontsize=6, loc="outside right upper")
    if title:
        figure.suptitle(title, fontsize=8)
    if note:
        figure.text(0.01, 0.005, note, fontsize=5.5, color="grey")
        figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": "generated by doc/tuning.py"})
    plt.close(figure)


def draw_model_runs(folders, path):
    runs = [model_run(folder) for folder in folders]
    tables = {corner: table for corner, _, table in runs}
    if len(tables) != len(runs):
        raise RunError("two run folders hold the same corner")
    corners = list(tables)
    listed = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    views = " and ".join(sorted({view for _, view, _ in runs}))
    codes = ", ".join(str(code) for code in curve(runs[0][2][0])[0])
    title = (f"Span from phase 0 to tap (0, 9), model bench fits on the {views} matrix at {listed}, "
             f"codes {codes}\ndashed: 2 ns (500 MHz) and 4 ns (250 MHz), dotted: codes 8 and 55")
    plot(tables, path, title, "generated by doc/tuning.py from " + ", ".join(str(folder) for folder in folders))
    for corner, table in tables.items():
        for band in BANDS:
            codes, values = curve(table[band])
            print(f"{corner}: band {band} spans " + ", ".join(f"{value:.1f}" for value in values)
                  + " ps at codes " + ", ".join(str(code) for code in codes))


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of the delay matrix")
    parser.add_argument("--out", default="build/tuning")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--png", help="default doc/tuning_curves.png with --model-runs, "
                        "else build/tuning/tuning_schematic.png")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--model-runs", nargs="+", metavar="FOLDER",
                        help="draw the spans printed by these model bench runs, simulating nothing")
    args = parser.parse_args(argv)
    if args.png is None:
        args.png = str(ROOT / ("doc/tuning_curves.png" if args.model_runs else "build/tuning/tuning_schematic.png"))
    if args.model_runs:
        try:
            draw_model_runs(args.model_runs, args.png)
        except RunError as error:
            print(error)
            return 2
        print(f"wrote {args.png}")
        return 0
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
