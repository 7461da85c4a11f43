import os
import pathlib
import subprocess
import sys

import pytest

from flow import reports
from flow.reports import ReportError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STA = (CASES / "flow_sta.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def slack_table(*rows):
    lines = ["Group                                  Slack", "-" * 44]
    lines += [f"{group:<38}{slack:>6.3f}" for group, slack in rows]
    return lines


def drc_report(count):
    entry = ("  violation type: Short\n\tsrcs: net:_0001_ net:_0002_\n"
             "\tbbox = (1.0000, 2.0000) - (1.2000, 2.4000) on Layer Metal2\n")
    return entry * count


# timing

def test_sample_report_gives_known_slacks():
    found = reports.sections(STA)

    assert reports.worst_slack(reports.section(found, "setup")) == pytest.approx(-0.213)
    assert reports.worst_slack(reports.section(found, "hold")) == pytest.approx(0.087)


def test_worst_slack_in_either_order():
    late = slack_table(("clk_div", 1.250), ("pclk", -0.040))
    early = slack_table(("pclk", -0.040), ("clk_div", 1.250))

    assert reports.worst_slack(late) == pytest.approx(-0.040)
    assert reports.worst_slack(early) == pytest.approx(-0.040)


def test_group_names_with_spaces_are_read():
    assert reports.worst_slack(slack_table(("path delay", 0.512))) == pytest.approx(0.512)


def test_missing_section_fails():
    text = STA.replace("tidal section hold", "tidal section nothing")

    with pytest.raises(ReportError, match="section hold is missing"):
        reports.section(reports.sections(text), "hold")


def test_garbled_slack_line_fails():
    lines = slack_table(("clk_div", 1.250)) + ["pclk                                   1.2.3"]

    with pytest.raises(ReportError, match="unparsed line"):
        reports.worst_slack(lines)


def test_no_timed_paths_fails():
    with pytest.raises(ReportError, match="no timed paths"):
        reports.worst_slack(["No paths found."])


def test_empty_slack_table_fails():
    with pytest.raises(ReportError, match="no rows"):
        reports.worst_slack(slack_table())


def test_repeated_section_fails():
    with pytest.raises(ReportError, match="twice"):
        reports.sections(STA + "tidal section setup\n")


# power, area and cells

def test_sample_report_gives_power_area_and_cells():
    found = reports.sections(STA)

    assert reports.total_power_mw(reports.section(found, "power")) == pytest.approx(6.95, rel=1e-6)
    assert reports.design_area_um2(reports.section(found, "area")) == pytest.approx(81055)
    assert reports.cell_count(reports.section(found, "cells")) == 5395
    assert reports.die_area_um2(reports.section(found, "die")) == pytest.approx(416.81 ** 2)


def test_garbled_power_row_fails():
    found = reports.sections(STA.replace("6.95e-03 100.0%", "6.95e-03 total"))

    with pytest.raises(ReportError, match="Total row"):
        reports.total_power_mw(reports.section(found, "power"))


def test_missing_area_fails():
    found = reports.sections(STA.replace("Design area 81055 um^2 58% utilization.", ""))

    with pytest.raises(ReportError, match="Design area"):
        reports.design_area_um2(reports.section(found, "area"))


def test_garbled_cell_count_fails():
    with pytest.raises(ReportError, match="cells"):
        reports.cell_count(["cells 53x5"])


def test_garbled_or_empty_die_fails():
    with pytest.raises(ReportError, match="unparsed"):
        reports.die_area_um2(["die 416.81"])
    with pytest.raises(ReportError, match="by"):
        reports.die_area_um2(["die 0 416.81"])


# routing

def test_sample_route_gives_its_last_count():
    assert reports.route_violations(ROUTE, DRC) == 2


def test_route_takes_the_last_iteration_not_the_least():
    log = ROUTE.replace("= 2.", "= 63.")

    assert reports.route_violations(log, drc_report(63)) == 63


def test_clean_route_gives_zero():
    log = ROUTE.replace("= 2.", "= 0.")

    assert reports.route_violations(log, "") == 0


def test_route_log_without_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_route_log_and_report_disagreeing_fails():
    with pytest.raises(ReportError, match="lists 1"):
        reports.route_violations(ROUTE, drc_report(1))


def test_garbled_drc_line_fails():
    with pytest.raises(ReportError, match="unparsed DRC report line"):
        reports.route_violations(ROUTE, DRC + "  violation count 2\n")


# script

def flow_script(tmp_path, makefile):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    out = tmp_path / "out"
    env = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(out), FLOW_CORES="1",
               TMPDIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                          capture_output=True, text=True)


def test_failed_make_exits_without_figures(tmp_path):
    done = flow_script(tmp_path, "all:\n\t@echo routing broke; exit 2\n")

    assert done.returncode == 1
    assert "make failed with exit code 2" in done.stderr
    assert "routing broke" in done.stderr
    assert " = " not in done.stdout


def test_missing_reports_exit_without_figures(tmp_path):
    done = flow_script(tmp_path, "all:\n\t@echo done\n")

    assert done.returncode == 1
    assert "5_2_route.log is missing" in done.stderr
    assert " = " not in done.stdout
