"""Makes doc/lock_transient.png from the loop bench's run folder.

Usage: python3 doc/plots.py [RUN_FOLDER]  (default: the tt folder of `make signoff`)
"""

import importlib.util
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, waves  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def settling(folder, vdd):
    data = waves.read_wrdata(folder / "settling.txt")
    divs = edges.crossings(data["time"], data["clk_div"], vdd / 2, "rise")
    middle = 0.5 * (divs[:-1] + divs[1:])
    code = np.interp(middle, data["time"], data["code"])
    lock = np.interp(middle, data["time"], data["lock"]) > vdd / 2
    error = np.interp(middle, data["time"], data["error"]) * 1e12
    return code, lock, error


def main(argv):
    folder = pathlib.Path(argv[1]) if len(argv) > 1 else (
        ROOT / "build/signoff/tidal_taps/spec/loop/tt")
    vdd = 1.2
    code, lock, error = settling(folder, vdd)
    transistor = waves.read_wrdata(folder / "transistor.txt")
    tr_errors, tr_codes, _, _ = bench.per_update(transistor, vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=False)
    updates = np.arange(code.size)
    top.step(updates, code, where="mid", label="code")
    top.fill_between(updates, code.min() - 1, code.max() + 1, where=lock, step="mid",
                     alpha=0.15, label="lock flag")
    top.set_ylabel("code")
    top.set_title("Settling run, logic in d_cosim around the line fitted at tt", fontsize=9)
    right = top.twinx()
    right.plot(updates, error, color="tab:red", lw=0.8, label="tap (0, 9) error")
    right.set_ylabel("error / ps", color="tab:red")
    top.legend(loc="lower right", fontsize=8)

    steps = np.arange(tr_codes.size)
    bottom.step(steps, tr_codes, where="mid", label="code")
    bottom.set_ylabel("code")
    bottom.set_xlabel("update (8 reference cycles)")
    bottom.set_title("Transistor run at tt, 500 MHz, preset four codes below the searched lock code",
                     fontsize=9)
    right = bottom.twinx()
    right.plot(steps, tr_errors * 1e12, "o-", color="tab:red", ms=3, lw=0.8)
    right.axhline(0, color="grey", lw=0.5)
    right.set_ylabel("error / ps", color="tab:red")
    figure.text(0.01, 0.005, "made by doc/plots.py from the loop bench run folder", fontsize=7,
                color="grey")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_transient.png", dpi=110)


if __name__ == "__main__":
    main(sys.argv)
