import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# appended, so that the model package wins over benches/model.py
sys.path.append(str(ROOT / "benches"))

import cell_ratio  # noqa: E402
import common  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

VDD = 1.2


def square(t, first_rise, period, edge=20e-12):
    corners_t, corners_v = [t[0]], [0.0]
    start = first_rise
    while start + period / 2 < t[-1]:
        corners_t += [start - edge / 2, start + edge / 2, start + period / 2 - edge / 2, start + period / 2 + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
        start += period
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def shifted_waves(delay):
    """Taps of columns 1 and 2, row r a quarter cell late, column 2 one delay behind."""
    t = np.linspace(0, 9e-9, 9001)
    data = {"time": t}
    for row in range(4):
        start = 0.5e-9 + row * 50e-12
        data[f"v(t{row}_1)"] = square(t, start, 2e-9)
        data[f"v(t{row}_2)"] = square(t, start + delay, 2e-9)
    return data


# delay measure

def test_equal_edges_give_the_delay():
    data = shifted_waves(250e-12)
    assert cell_ratio.cell_delay(data, VDD, settle=2e-9) == pytest.approx(250e-12, abs=0.5e-12)


def test_rise_and_fall_are_averaged_in_both_orders():
    t = np.linspace(0, 9e-9, 9001)
    for rise, fall in ((100e-12, 300e-12), (300e-12, 100e-12)):
        data = {"time": t}
        for row in range(4):
            before = square(t, 0.5e-9, 2e-9)
            # a pulse narrowed or widened by the fall, so both edges move apart
            after = np.interp(t, *zip(*pulses(t, 0.5e-9 + rise, 0.5e-9 + 1e-9 + fall)))
            data[f"v(t{row}_1)"] = before
            data[f"v(t{row}_2)"] = after
        assert cell_ratio.cell_delay(data, VDD, settle=2e-9) == pytest.approx(200e-12, abs=0.5e-12)


def pulses(t, rise, fall, period=2e-9, edge=20e-12):
    points = [(t[0], 0.0)]
    while fall + edge < t[-1]:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD), (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
        rise += period
        fall += period
    points.append((t[-1], 0.0))
    return points


def test_a_missing_tap_fails():
    data = shifted_waves(250e-12)
    del data["v(t2_2)"]
    with pytest.raises(MeasureError, match="no wave of t2_2"):
        cell_ratio.cell_delay(data, VDD, settle=2e-9)


def test_no_edge_after_settling_fails():
    data = shifted_waves(250e-12)
    with pytest.raises(MeasureError, match="no rise of row 0"):
        cell_ratio.cell_delay(data, VDD, settle=8.9e-9)


# decks

def environment(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2"}


def test_schematic_netlist_is_refused(tmp_path):
    env = environment(tmp_path, "* dcell\n.subckt unit in tap chain\n.ends unit\n")
    with pytest.raises(cell_ratio.BenchError, match="no extracted unit"):
        cell_ratio.deck(env, "extracted", 8, 0)


def test_chain_snakes_into_the_next_column(tmp_path):
    env = environment(tmp_path, cell_ratio.EXTRACTED_MARK + "\n")
    text = cell_ratio.deck(env, "extracted", 8, 0)
    assert "xu3_1 t3_0 t3_1 t0_2 " in text
    assert "xu1_2 t1_1 t1_2 t2_2 " in text
    assert "xu0_0 rin0 t0_0 t1_0 " in text
    assert " unit_schematic" not in text and "cw0_1" not in text


def test_schematic_deck_carries_the_tap_estimate(tmp_path):
    env = environment(tmp_path, cell_ratio.EXTRACTED_MARK + "\n")
    text = cell_ratio.deck(env, "schematic", 8, 0)
    assert "cw2_3 t2_3 0 6e-15" in text
    assert ".subckt unit_schematic" in text
    bare = cell_ratio.deck(env, "bare", 8, 0)
    assert ".subckt unit_schematic" in bare and "cw2_3" not in bare


def test_band_complements_follow_the_band(tmp_path):
    env = environment(tmp_path, cell_ratio.EXTRACTED_MARK + "\n")
    text = cell_ratio.deck(env, "extracted", 8, 5)
    assert "vb0 b0_a 0 1.2" in text and "vbb0 bb0_a 0 0.0" in text
    assert "vb1 b1_a 0 0.0" in text and "vbb1 bb1_a 0 1.2" in text
    assert "vc3 c3_a 0 1.2" in text and "vc2 c2_a 0 0.0" in text


def test_unit_without_subcircuit_is_refused():
    with pytest.raises(cell_ratio.BenchError, match="no single .subckt unit"):
        cell_ratio.schematic_unit("* nothing here\n")


def test_failed_simulation_fails(monkeypatch, tmp_path):
    def fake(command, cwd, stdout, stderr):
        stdout.write("Error: no such model\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(common.subprocess, "run", fake)
    with pytest.raises(cell_ratio.BenchError, match="ngspice failed .*extracted.log"):
        cell_ratio.simulate(tmp_path, "extracted", "title\n.end\n")
