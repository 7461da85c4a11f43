import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("jitter_plot", ROOT / "doc" / "jitter.py")
jitter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter)
bench = jitter.bench

FREQUENCY = 500e6
NYQUIST = FREQUENCY / 2
CURRENT = 1e-24
VOLTAGE = 1e-16
SENSITIVITY = 4e3
MOMENTS = np.linspace(-50e-12, 50e-12, 4)
# vcp falls and vcn rises by 5 mV a code, and the span rises by 10 ps a code
GAIN = 11.0 / 8.0 * 10e-12 / (2 * 5e-3)


def write_noise(path, voltage, current):
    freq = 10.0 ** (np.arange(20, 104) / 10)
    rows = np.column_stack([freq, np.sqrt(voltage(freq)), np.sqrt(current(freq))])
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n"
                    + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def noise_folder(folder, flicker=0.0, bias_scale=1.0):
    """Noise records of every kicked node and both bias lines, white with an optional 1/f
    corner, with the inputs that the bench passes to its jitter estimate."""
    for label in bench.KICK_NODES:
        write_noise(folder / f"noise_{label}.txt", lambda f: np.full_like(f, 1e-12),
                    lambda f: CURRENT * (1 + flicker / f))
    for name in ("vcp", "vcn"):
        write_noise(folder / f"noise_{name}.txt", lambda f: bias_scale * VOLTAGE * (1 + flicker / f),
                    lambda f: np.full_like(f, 1e-30))
    moments = {label: MOMENTS.copy() for label in bench.KICK_NODES}
    sensitivity = {label: np.full(MOMENTS.size, SENSITIVITY) for label in bench.KICK_NODES}
    codes = np.arange(64)
    dac_sweep = (0.6 - 5e-3 * codes, 0.4 + 5e-3 * codes)
    table = np.array([[2000.0 + 250 * band + 10.0 * code for code in codes] for band in range(8)])
    return moments, sensitivity, (0, 12), dac_sweep, table


def integrals(folder, *inputs):
    edges, density = jitter.spectra(folder, *inputs, FREQUENCY)
    return {key: jitter.integrated(edges, values) for key, values in density.items()}


# band densities and phase noise

def test_white_density_integrates_to_its_band():
    freq = np.geomspace(1e3, 1e9, 61)
    edges = jitter.band_edges(1e4, NYQUIST)
    density = jitter.band_density(freq, np.full_like(freq, 4e-24), edges)

    assert density == pytest.approx(np.full(edges.size - 1, 4e-24), rel=1e-6)
    assert jitter.integrated(edges, density) == pytest.approx(math.sqrt(4e-24 * (NYQUIST - 1e4)),
                                                              rel=1e-6)


def test_twice_the_density_gives_root_two():
    freq = np.geomspace(1e3, 1e9, 61)
    edges = jitter.band_edges(1e4, NYQUIST)
    single = jitter.integrated(edges, jitter.band_density(freq, 1e-24 * (1 + 1e6 / freq), edges))
    double = jitter.integrated(edges, jitter.band_density(freq, 2e-24 * (1 + 1e6 / freq), edges))

    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_phase_noise_of_a_known_density():
    assert jitter.phase_noise([4e-33], FREQUENCY)[0] == pytest.approx(-137.047, abs=0.001)
    assert (jitter.phase_noise([8e-33], FREQUENCY)[0] - jitter.phase_noise([4e-33], FREQUENCY)[0]
            == pytest.approx(3.0103, abs=1e-4))
    with pytest.raises(jitter.JitterError, match="positive"):
        jitter.phase_noise([0.0], FREQUENCY)


def test_garbled_densities_fail():
    edges = jitter.band_edges(1e4, 1e6)
    with pytest.raises(jitter.JitterError, match="one value between"):
        jitter.integrated(edges, np.ones(edges.size))
    with pytest.raises(jitter.JitterError, match="negative"):
        jitter.integrated(edges, -np.ones(edges.size - 1))


# spectra against the bench's own estimate

def test_white_sources_give_the_known_parts(tmp_path):
    inputs = noise_folder(tmp_path)
    parts = integrals(tmp_path, *inputs)

    edge = SENSITIVITY * math.sqrt(CURRENT / 2 * np.ptp(MOMENTS))
    corner = FREQUENCY / 8 * 0.25 / (2 * math.pi)
    band = (NYQUIST - 1e4) - corner * (math.atan(NYQUIST / corner) - math.atan(1e4 / corner))
    assert parts["cells"] == pytest.approx(edge * math.sqrt(10 * 2), rel=1e-3)
    assert parts["rx_interp"] == pytest.approx(edge * math.sqrt(5), rel=1e-3)
    assert parts["bias"] == pytest.approx(2 * GAIN * math.sqrt(VOLTAGE * band), rel=1e-3)


def test_spectra_integrate_to_the_bench_parts(tmp_path):
    inputs = noise_folder(tmp_path, flicker=1e8)
    parts = integrals(tmp_path, *inputs)
    printed = bench.jitter(tmp_path, *inputs, FREQUENCY)

    # the flicker must reach the figure, or this compares white noise alone
    edge = SENSITIVITY * math.sqrt(CURRENT / 2 * np.ptp(MOMENTS))
    assert printed["rx_interp"] > 1.1 * edge * math.sqrt(5)
    assert printed["bias"] > 1.2 * 2 * GAIN * math.sqrt(VOLTAGE * NYQUIST)
    for key in jitter.SOURCES:
        assert parts[key] == pytest.approx(printed[key], rel=0.005), key
    assert jitter.check_parts(parts, {key: printed[key] for key in jitter.SOURCES}) == []


def test_twice_the_bias_density_shows_as_root_two(tmp_path):
    single = integrals(tmp_path, *noise_folder(tmp_path, flicker=3e6))["bias"]
    double = integrals(tmp_path, *noise_folder(tmp_path, flicker=3e6, bias_scale=2.0))["bias"]

    assert double / single == pytest.approx(math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("factor", [1.05, 0.95])
def test_a_part_off_by_five_percent_fails_either_way(factor):
    parts = {"cells": 0.4e-12, "bias": 0.5e-12, "rx_interp": 0.2e-12, "total": 0.67e-12}
    printed = dict(parts, bias=parts["bias"] * factor)

    assert jitter.check_parts(parts, printed) == ["bias"]
    assert jitter.check_parts(parts, dict(parts)) == []


def test_missing_noise_file_fails(tmp_path):
    inputs = noise_folder(tmp_path)
    (tmp_path / "noise_vcn.txt").unlink()
    with pytest.raises(bench.BenchError, match="noise_vcn.txt: no such wrdata file"):
        jitter.spectra(tmp_path, *inputs, FREQUENCY)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("onoise_spectrum ", ""), "header does not match"),
    (lambda text: text.replace("e-06", "e-0x", 1), "noise_cell_mid.txt"),
])
def test_garbled_noise_file_fails(tmp_path, damage, message):
    inputs = noise_folder(tmp_path)
    path = tmp_path / "noise_cell_mid.txt"
    path.write_text(damage(path.read_text()))
    with pytest.raises(bench.BenchError, match=message):
        jitter.spectra(tmp_path, *inputs, FREQUENCY)


# run folder

def test_printed_parts_read_the_bench_output():
    text = ("model bench: kick.sp took 300 s\nrj_lock_band = 0\nrj_lock_code = 12\n"
            "rj_cells_ps = 0.386\nrj_bias_ps = 0.464\nrj_rx_interp_ps = 0.168\nrj_rms_ps = 0.626\n")
    parts, lock = jitter.printed_parts(text)

    assert parts["bias"] == pytest.approx(0.464e-12)
    assert parts["total"] == pytest.approx(0.626e-12)
    assert lock == (0, 12)
    with pytest.raises(bench.BenchError, match="no figure rj_bias_ps"):
        jitter.printed_parts(text.replace("rj_bias_ps", "rj_bias"))


@pytest.mark.parametrize("printed", [(0, 13), (1, 12)])
def test_the_refitted_point_must_be_the_printed_one(printed):
    jitter.same_point((0, 12), (0, 12))
    with pytest.raises(jitter.JitterError, match="the fit gives band 0, code 12"):
        jitter.same_point((0, 12), printed)


def test_run_folder_must_hold_one_model_bench_of_its_corner(tmp_path):
    with pytest.raises(jitter.JitterError, match="0 model bench folders"):
        jitter.bench_folder(tmp_path)
    work = tmp_path / "spec" / "model" / "ss"
    work.mkdir(parents=True)
    (work / "command.log").write_text("")
    assert jitter.bench_folder(tmp_path) == (work, "ss")
    (work / "params.json").write_text('{"run": "model bench, tt, extracted matrix"}')
    with pytest.raises(jitter.JitterError, match="is not the model bench at ss"):
        jitter.run_name(work, "ss")
    (work / "params.json").write_text('{"run": "model bench, ss, extracted matrix"}')
    assert jitter.run_name(work, "ss") == "extracted"


def test_supply_comes_from_the_header(tmp_path):
    with pytest.raises(jitter.JitterError, match="no such file"):
        jitter.supply(tmp_path)
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n.param vdd=1.14\n")
    assert jitter.supply(tmp_path) == pytest.approx(1.14)
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n")
    with pytest.raises(jitter.JitterError, match="no single vdd"):
        jitter.supply(tmp_path)


def test_figure_is_small(tmp_path):
    edges = jitter.band_edges(1e4, NYQUIST)
    density = {key: np.full(edges.size - 1, 4e-33) for key in jitter.SOURCES}
    estimate = {"corner": "tt", "view": "extracted", "lock": (0, 12), "locks": True,
                "edges": edges, "density": density, "folder": "build/model_tt",
                "printed": {key: 0.5e-12 for key in jitter.SOURCES}}
    path = tmp_path / "jitter.png"
    jitter.draw([estimate, dict(estimate, corner="ss", locks=False)], path)

    assert 10e3 < path.stat().st_size < 150e3
