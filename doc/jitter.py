"""Generates doc/jitter_by_source.png from model bench run folders (the --out folder of
signoff sim signoff/tidal_taps.toml model --corner C).

The figure is the random jitter at tap (0, 9) by source and its phase noise against offset,
rebuilt from the .noise spectra and kick records that the bench left in its folder, through the
bench's own functions. Each source's spectrum integrated over the bench's band must agree with
the part that the bench printed, or the script exits with 1. It exits with 2 when a folder
cannot be read.

Usage: python3 doc/jitter.py FOLDER [FOLDER ...] [--png doc/jitter_by_source.png]
"""

import argparse
import importlib.util
import json
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SOURCES = {"cells": "cells", "bias": "dac bias", "rx_interp": "rx and interpolator",
           "total": "total"}
PRINTED = {"cells": "rj_cells_ps", "bias": "rj_bias_ps", "rx_interp": "rj_rx_interp_ps",
           "total": "rj_rms_ps"}
BINS_PER_DECADE = 30
TOLERANCE = 0.03
RUN = re.compile(r"^model bench, (\w+), (extracted|schematic) matrix$")


class JitterError(ValueError):
    """A run folder or spectrum that cannot give the figure."""


# run folder

def bench_folder(folder):
    """The bench's own folder inside a run folder, and its corner."""
    folder = pathlib.Path(folder)
    if (folder / "command.log").is_file():
        found = [folder]
    else:
        found = sorted(path.parent for path in folder.glob("spec/model/*/command.log"))
    if len(found) != 1:
        raise JitterError(f"{folder}: {len(found)} model bench folders, one expected")
    return found[0], found[0].name


def supply(work):
    header = work / "header.spice"
    if not header.is_file():
        raise JitterError(f"{header}: no such file")
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header.read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise JitterError(f"{header}: no single vdd parameter")
    return float(found[0])


def printed_parts(text):
    """The jitter parts the bench printed (s), and its band and code."""
    parts = {key: bench.figure(text, name) * 1e-12 for key, name in PRINTED.items()}
    lock = (int(bench.figure(text, "rj_lock_band")), int(bench.figure(text, "rj_lock_code")))
    return parts, lock


def run_name(work, corner):
    path = work / "params.json"
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    try:
        run = json.loads(path.read_text())["run"]
    except (ValueError, KeyError, TypeError) as error:
        raise JitterError(f"{path}: no run name ({error})") from error
    match = RUN.match(str(run))
    if not match or match.group(1) != corner:
        raise JitterError(f"{path}: run {run!r} is not the model bench at {corner}")
    return match.group(2)


# spectra by source

def band_edges(low, high):
    count = max(int(round(BINS_PER_DECADE * np.log10(high / low))), 1)
    return np.geomspace(low, high, count + 1)


def band_density(freq, psd, edges, highpass=0.0):
    """Mean of a one-sided PSD in each band between edges, through noise.psd_rms."""
    return np.array([noise.psd_rms(freq, psd, low, high, highpass) ** 2 / (high - low)
                     for low, high in zip(edges[:-1], edges[1:])])


def spectra(work, moments, sensitivity, lock, dac_sweep, table, frequency):
    """Timing-jitter density (s^2/Hz, one-sided) of tap (0, 9) by source, as band means from
    the bench's low noise limit to half the edge rate. table is the span table in ps, as
    the bench passes it to its jitter estimate.

    A node's per-edge white jitter spreads evenly up to half the edge rate. The two bias
    lines add in amplitude, because the bench takes them as fully correlated. Added band by
    band they come out a little below the bench's sum of the two lines' rms values, which
    they equal only where both spectra have one shape."""
    corner = noise.loop_corner(frequency)
    nyquist = frequency / 2
    edges = band_edges(bench.NOISE_LOW, nyquist)
    node = {}
    for label in bench.KICK_NODES:
        part = bench.node_noise(work, label, moments, sensitivity, corner)
        slow = band_density(part["freq"], part["excess"], edges, part["highpass"])
        node[label] = part["slow"] ** 2 * slow + 2 * part["edge"] ** 2 / frequency

    amplitude = np.zeros(edges.size - 1)
    for name, gain in bench.bias_gains(lock, dac_sweep, table).items():
        freq, voltage, _ = bench.read_noise(work, name)
        amplitude += gain * np.sqrt(band_density(freq, voltage, edges, corner))

    density = {
        "cells": bench.ROW_CELLS * sum(node[label] for label in bench.CELL_NODES),
        "bias": amplitude ** 2,
        "rx_interp": sum(node[label] for label in bench.RX_INTERP_NODES),
    }
    density["total"] = density["cells"] + density["bias"] + density["rx_interp"]
    return edges, density


def integrated(edges, density):
    """RMS of band-mean densities over their bands."""
    edges = np.asarray(edges, dtype=float)
    density = np.asarray(density, dtype=float)
    if edges.ndim != 1 or density.shape != (edges.size - 1,) or np.any(np.diff(edges) <= 0):
        raise JitterError("a density needs one value between each pair of rising band edges")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise JitterError("a density is negative or not finite")
    return float(np.sqrt(np.sum(density * np.diff(edges))))


def phase_noise(density, carrier):
    """Single-sideband phase noise (dBc/Hz) of a timing-jitter density (s^2/Hz)."""
    density = np.asarray(density, dtype=float)
    if carrier <= 0 or np.any(density <= 0):
        raise JitterError("phase noise needs a positive carrier and density")
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * density / 2)


def check_parts(integrals, printed):
    """Sources whose integrated spectrum differs from the printed part by more than TOLERANCE."""
    missing = sorted(set(printed) - set(integrals))
    if missing:
        raise JitterError("no spectrum for " + ", ".join(missing))
    return [key for key, value in printed.items()
            if value <= 0 or abs(integrals[key] / value - 1) > TOLERANCE]


def same_point(lock, printed_lock):
    if tuple(lock) != tuple(printed_lock):
        raise JitterError(f"the fit gives band {lock[0]}, code {lock[1]}, and the bench printed "
                          f"band {printed_lock[0]}, code {printed_lock[1]}")


def corner_estimate(folder):
    work, corner = bench_folder(folder)
    vdd = supply(work)
    text = (work / "command.log").read_text(errors="replace")
    printed, printed_lock = printed_parts(text)
    view = run_name(work, corner)

    dac_sweep = bench.read_dac(work)
    chain = bench.read_chain(work, vdd)
    points = {point: bench.read_path(work, *point, vdd)[0] for point in bench.SCALE_POINTS}
    table, _, _ = bench.span_table(chain, points, dac_sweep)
    lock, locks = bench.jitter_point(table)
    same_point(lock, printed_lock)
    placed = bench.place_kicks(work, vdd)
    moments, sensitivity, _ = bench.kick_sensitivities(work, vdd, placed)
    edges, density = spectra(work, moments, sensitivity, lock, dac_sweep, table * 1e12,
                             bench.JITTER_FREQUENCY)
    integrals = {key: integrated(edges, values) for key, values in density.items()}
    return {"corner": corner, "view": view, "lock": lock, "locks": locks, "edges": edges,
            "density": density, "integrals": integrals, "printed": printed}


# figure

def title_lines(estimates):
    corners = [estimate["corner"] for estimate in estimates]
    listed = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    views = sorted({estimate["view"] for estimate in estimates})
    return ("Random jitter at tap (0, 9), 500 MHz: an estimate from .noise and kick sensitivities, "
            "because ngspice has no\nperiodic noise analysis and its devices are silent in "
            f"transient. Model bench at {listed}, {' and '.join(views)} matrix")


def label(estimate):
    band, code = estimate["lock"]
    text = f"{estimate['corner']}\nband {band}, code {code}"
    if not estimate["locks"]:
        text += "\nnearest, no lock\nat 500 MHz"
    return text


def draw(estimates, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colors = {"cells": "tab:blue", "bias": "tab:orange", "rx_interp": "tab:green",
              "total": "black"}
    styles = ["-", "--", ":", "-."]
    figure, (bars, spectrum) = plt.subplots(1, 2, figsize=(10, 4.0), dpi=90, layout="constrained",
                                            gridspec_kw={"width_ratios": (1, 1.6)})
    width = 0.8 / len(SOURCES)
    for index, estimate in enumerate(estimates):
        for offset, key in enumerate(SOURCES):
            value = estimate["printed"][key] * 1e12
            x = index + (offset - (len(SOURCES) - 1) / 2) * width
            bars.bar(x, value, width, color=colors[key],
                     label=SOURCES[key] if index == 0 else None)
            bars.text(x, value, f"{value:.2f}", ha="center", va="bottom", fontsize=6)
    bars.axhline(3.0, color="red", linewidth=0.8, linestyle="--", label="3 ps limit")
    bars.set_xticks(range(len(estimates)), [label(estimate) for estimate in estimates], fontsize=6)
    bars.set_ylabel("rms jitter from 10 kHz up (ps)")
    bars.set_title("rms jitter by source", fontsize=8)
    bars.legend(fontsize=6, loc="upper left")

    for estimate, style in zip(estimates, styles):
        edges = estimate["edges"]
        centres = np.sqrt(edges[:-1] * edges[1:])
        for key in SOURCES:
            spectrum.semilogx(centres, phase_noise(estimate["density"][key],
                                                   bench.JITTER_FREQUENCY),
                              color=colors[key], linestyle=style, linewidth=1)
        spectrum.plot([], [], color="grey", linestyle=style, linewidth=1,
                      label=estimate["corner"])
    spectrum.set_xlabel("offset frequency (Hz)")
    spectrum.set_ylabel("phase noise at 500 MHz (dBc/Hz)")
    spectrum.set_title("phase noise by source, colours as on the left", fontsize=8)
    spectrum.grid(True, which="both", linewidth=0.3)
    spectrum.legend(fontsize=6, loc="upper right")

    figure.suptitle(title_lines(estimates), fontsize=7.5)
    figure.text(0.01, 0.005, "generated by doc/jitter.py from "
                + ", ".join(str(estimate["folder"]) for estimate in estimates),
                fontsize=5.5, color="grey")
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.savefig(path, metadata={"Description": "generated by doc/jitter.py"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="random jitter by source from model bench runs")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--png", default=str(ROOT / "doc" / "jitter_by_source.png"))
    args = parser.parse_args(argv)
    estimates = []
    try:
        for folder in args.folders:
            estimate = corner_estimate(folder)
            estimate["folder"] = folder
            estimates.append(estimate)
    except (JitterError, RuntimeError, ValueError, OSError) as error:
        print(f"jitter plot: {error}", file=sys.stderr)
        return 2
    failed = 0
    for estimate in estimates:
        for key in SOURCES:
            print(f"{estimate['corner']}: {PRINTED[key]} printed "
                  f"{estimate['printed'][key] * 1e12:.3f}, spectrum gives "
                  f"{estimate['integrals'][key] * 1e12:.3f}")
        off = check_parts(estimate["integrals"], estimate["printed"])
        for key in off:
            print(f"{estimate['corner']}: {PRINTED[key]} and its spectrum differ by more than "
                  f"{TOLERANCE:.0%}")
        failed += len(off)
    draw(estimates, args.png)
    print(f"wrote {args.png}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
