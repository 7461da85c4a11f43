import importlib.util
import pathlib

import pytest

# loaded by path, because benches/ holds model.py, which would hide the model package
SPEC = importlib.util.spec_from_file_location(
    "common", pathlib.Path(__file__).resolve().parent.parent / "benches" / "common.py")
common = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(common)


def test_figure_takes_the_last_value():
    assert common.figure("a = 1\nspan_ps = 2.5e2\nspan_ps = 125\n", "span_ps") == 125.0


def test_figure_missing_or_garbled_fails():
    with pytest.raises(common.BenchError):
        common.figure("span = 3\n", "span_ps")
    with pytest.raises(common.BenchError):
        common.figure("span_ps = 1.2.3\n", "span_ps")
    with pytest.raises(common.BenchError):
        common.figure("span_ps = 12 ps\n", "span_ps")


def test_failure_lines():
    assert common.log_failure("doAnalyses: TRAN:  Timestep too small; trial\n") is not None
    assert common.log_failure("Error: no such vector\n") is not None
    assert common.log_failure("run simulation(s) aborted\n") is not None
    assert common.log_failure("Note: no errors\nspan_ps = 3\n") is None


def test_pause_of_a_stop_condition_is_no_failure():
    paused = "1 : condition met: stop  when v(b) > 0.5\ndoAnalyses: pause requested\n\nsimulation interrupted\n"
    assert common.log_failure(paused) is None
    assert common.log_failure("simulation interrupted\n") is not None
    assert common.log_failure("doAnalyses: pause requested\n\nsimulation interrupted\n") is not None
    assert common.log_failure(paused + "doAnalyses: TRAN:  Timestep too small\n") is not None


def test_bits_lsb_first():
    assert common.bits(6, 4) == [0, 1, 1, 0]
    assert common.bits(1, 3) != common.bits(4, 3)


def test_environment_missing_fails(monkeypatch):
    for name in common.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(common.BenchError):
        common.environment()


def test_run_ngspice_fails_on_error_line(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad deck\nr1 a 0 1k\n.control\nprint v(nothere)\n.endc\n.end\n")
    with pytest.raises(common.BenchError):
        common.run_ngspice(deck)


def test_control_failure_forgives_one_pause_and_needs_the_end():
    import re
    first = re.compile(r"^paused here\n", re.MULTILINE)
    assert common.control_failure("paused here\nrun_end = 1\n", first, "run_end") is None
    assert common.control_failure("paused here\n", first, "run_end") == "the control block did not finish"
    assert common.control_failure("paused here\nError: no vector\nrun_end = 1\n", first, "run_end") is not None
    assert common.control_failure("simulation interrupted\nrun_end = 1\n", first, "run_end") is not None


# nets inside extracted and schematic cells

EXTRACTED = """* unit, extracted by Magic
.subckt unit in tap chain vcp vdd vss
X0 xcell_mid in xcell_sn1 vss sg13_lv_nmos w=4u l=0.13u
X1 tap xcell_mid xcell_sn2 vss sg13_lv_nmos w=4u l=0.13u
Cw0 xcell_mid vss 1e-15
.ends
"""
SCHEMATIC = """.subckt unit in tap chain vcp vdd vss
xcell in tap vcp vdd vss dcell
.ends unit
"""


def test_inner_net_is_flat_in_an_extracted_cell():
    assert common.inner_net(EXTRACTED, "unit", "xcell", "mid") == "xcell_mid"


def test_inner_net_keeps_the_instance_in_a_schematic_cell():
    assert common.inner_net(SCHEMATIC, "unit", "xcell", "mid") == "xcell.mid"


def test_inner_net_missing_fails():
    with pytest.raises(common.BenchError):
        common.inner_net(EXTRACTED, "unit", "xcell", "out")
    with pytest.raises(common.BenchError):
        common.inner_net(EXTRACTED, "matrix", "xcell", "mid")
    with pytest.raises(common.BenchError):
        common.inner_net("", "unit", "xcell", "mid")


@pytest.mark.parametrize("text, view", [
    (EXTRACTED.replace("unit", "matrix"), "extracted"),
    (SCHEMATIC.replace("unit", "matrix"), "schematic"),
])
def test_matrix_view(tmp_path, text, view):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace("vss dcell", "vss vcp vcn dcell"))
    assert common.matrix_view({"SIGNOFF_NETLIST": str(netlist)}) == view


def test_matrix_view_without_a_matrix_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(common.BenchError):
        common.matrix_view({"SIGNOFF_NETLIST": str(netlist)})
    netlist.write_text(".subckt matrix a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(common.BenchError):
        common.matrix_view({"SIGNOFF_NETLIST": str(netlist)})
