"""Makes doc/lock_transient.png from a loop bench run folder.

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


def word(data, prefix, width, vdd):
    return sum((1 << index) * data[f"v({prefix}{index}_a)"] for index in range(width)) / vdd


def record(path, vdd, fb):
    data = waves.read_wrdata(path)
    signals = {
        "clk_in": data["v(clk_in)"], "clk_div": data["v(clk_div)"], "ref": data["v(p0)"],
        "fb": data[fb], "dec": data["v(dec)"], "code": word(data, "code", 6, vdd),
        "trim": word(data, "trim", 6, vdd), "swap": data["v(swap_a)"],
        "lock": data["v(v_lock)"],
    }
    return loop.updates(data["time"], signals, vdd, PERIOD)


def panel(axis, updates, title, show_trim):
    index = np.arange(len(updates))
    axis.step(index, updates.codes, where="mid", label="code")
    if show_trim:
        axis.step(index, updates.trims, where="mid", color="tab:green", label="trim")
    axis.fill_between(index, 0, 63, where=updates.lock.astype(bool), step="mid", alpha=0.15,
                      color="tab:blue", label="lock flag")
    low = min(updates.codes.min(), updates.trims.min() if show_trim else 63) - 2
    high = max(updates.codes.max(), updates.trims.max() if show_trim else 0) + 2
    axis.set_ylim(low, high)
    axis.set_ylabel("code")
    axis.set_title(title, fontsize=9)
    axis.legend(loc="upper left", fontsize=7)
    right = axis.twinx()
    right.plot(index, updates.errors * 1e12, "o-", color="tab:red", ms=2.5, lw=0.8)
    right.axhline(0, color="grey", lw=0.5)
    right.set_ylabel("tap (0, 9) error / ps", color="tab:red")


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "tt"
    vdd = VDD[corner]
    settling = record(folder / "settling.txt", vdd, "v(fb)")
    transistor = record(folder / "transistor.txt", vdd, "v(xdut.fb)")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6))
    panel(top, settling, f"Settling part at {corner}, 500 MHz: pd and dac on transistors, "
                         "line and div8 fitted stand-ins", True)
    panel(bottom, transistor, f"Transistor part at {corner}, 500 MHz: whole deck, "
                              "started at the preset", False)
    bottom.set_xlabel("update (8 reference cycles)")
    figure.text(0.01, 0.005, f"schematic, loop bench run folder {folder}, made by doc/plots.py",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(ROOT / "doc" / "lock_transient.png", dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
