"""Makes doc/lock_transient.png from the run folder of make loop-full.

Usage: python3 doc/plots.py RUN_FOLDER [CORNER]
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, waves  # noqa: E402

PERIOD = 2e-9
VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}
RECORD = "full.txt"


def word(data, prefix, width, vdd):
    return sum((1 << index) * data[f"v({prefix}{index}_a)"] for index in range(width)) / vdd


def read_run(folder, vdd):
    data = waves.read_wrdata(folder / RECORD)
    signals = {
        "clk_in": data["v(clk_in)"], "clk_div": data["v(clk_div)"], "ref": data["v(p0)"],
        "fb": data["v(xdut.fb)"], "dec": data["v(dec)"], "code": word(data, "code", 6, vdd),
        "trim": word(data, "trim", 6, vdd), "swap": data["v(swap_a)"],
        "lock": data["v(v_lock)"],
    }
    updates = loop.updates(data["time"], signals, vdd, PERIOD)
    gain = loop.flag_levels("gain_fine", data["time"], data["v(v_gain_fine)"], updates, vdd)
    middles = 0.5 * (updates.starts + updates.ends)
    bands = np.rint(np.interp(middles, data["time"], word(data, "band", 3, vdd))).astype(int)
    return updates, gain, bands


def matrix_view(folder):
    """Whether the run simulated the extracted matrix, from its netlist's cell notes."""
    with open(folder / "cells.spice") as netlist:
        notes = [next(netlist, "") for _ in range(4)]
    return "extracted" if any("matrix, extracted" in note for note in notes) else "schematic"


def held(values):
    """Per-update values with the last one repeated, for steps drawn to the record's end."""
    return np.append(values, values[-1])


def spans(levels):
    """First and last index of every run of ones."""
    edges = np.diff(np.concatenate(([0], np.asarray(levels, dtype=int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def shade(axis, updates, levels, color, label):
    for number, (first, last) in enumerate(spans(levels)):
        axis.axvspan(updates.starts[first] / PERIOD, updates.ends[last] / PERIOD, color=color,
                     alpha=0.18, lw=0, label=label if number == 0 else None)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "tt"
    updates, gain, bands = read_run(folder, VDD[corner])
    view = matrix_view(folder)

    cycles = np.append(updates.starts, updates.ends[-1]) / PERIOD

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.2]})
    top.plot(updates.edge_times / PERIOD, updates.edge_errors * 1e12, ".", ms=1.0,
             color="grey", label="each edge")
    top.step(cycles, held(updates.errors * 1e12), where="post", color="tab:red", lw=1.0,
             label="update mean")
    top.axhline(0, color="black", lw=0.5)
    top.set_ylabel("tap (0, 9) error (ps)")

    bottom.step(cycles, held(updates.codes), where="post", label="code")
    bottom.step(cycles, held(updates.trims), where="post", color="tab:green", label="trim")
    bottom.step(cycles, held(bands), where="post", color="tab:purple", label="band")
    # swap alternates while the trim runs, so its whole span is shaded
    swapped = np.flatnonzero(updates.swaps)
    trimming = np.zeros(len(updates), dtype=int)
    if swapped.size:
        trimming[swapped[0]:swapped[-1] + 1] = 1
    for axis in (top, bottom):
        labelled = axis is bottom
        shade(axis, updates, trimming, "tab:orange", "trim running" if labelled else None)
        shade(axis, updates, gain, "tab:grey", "gain shift 2" if labelled else None)
        shade(axis, updates, updates.lock, "tab:blue", "lock flag" if labelled else None)
    low, high = top.get_ylim()
    top.set_ylim(low, high + 0.25 * (high - low))
    top.legend(loc="upper right", fontsize=6.5, ncol=2)
    highest = max(updates.codes.max(), updates.trims.max())
    bottom.set_ylim(-2, highest + 12)
    bottom.set_ylabel("code, trim, band")
    bottom.set_xlabel("reference cycles (8 an update)")
    bottom.legend(loc="upper right", fontsize=6.5, ncol=6)

    top.set_title(f"Whole transistor loop at {corner}, 500 MHz, {view} matrix, logic in d_cosim\n"
                  "preset start four codes below lock, trim from the settling part", fontsize=8.5)
    figure.text(0.01, 0.005, f"make loop-full CORNER={corner}, run folder {folder}, "
                             "drawn by doc/plots.py", fontsize=6.5, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(ROOT / "doc" / "lock_transient.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
