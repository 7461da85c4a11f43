"""Figures of the logic read from OpenROAD's reports of the routed design."""

import re

MARKER = re.compile(r"^tidal section (\w+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
POWER_ROW = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$")
AREA_ROW = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")
CELLS_ROW = re.compile(r"^cells (\d+)$")
DIE_ROW = re.compile(rf"^die ({NUMBER}) ({NUMBER})$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?$", re.MULTILINE)
DRC_LINES = ("violation type:", "srcs:", "bbox =", "congestion")


class ReportError(Exception):
    pass


def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        marker = MARKER.match(line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise ReportError(f"section {name} appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"section {name} is missing")
    return [line.strip() for line in found[name] if line.strip()]


def worst_slack(lines, name="slack"):
    """Worst slack of a report_checks -format slack_only table, in ns."""
    if any(line == "No paths found." for line in lines):
        raise ReportError(f"{name}: no timed paths")
    if len(lines) < 2 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError(f"{name}: no slack table")
    slacks = {}
    for line in lines[2:]:
        row = SLACK_ROW.match(line)
        if not row:
            raise ReportError(f"{name}: unparsed line {line!r}")
        slacks[row.group(1)] = float(row.group(2))
    if not slacks:
        raise ReportError(f"{name}: the slack table has no rows")
    return min(slacks.values())


def total_power_mw(lines):
    rows = [POWER_ROW.match(line) for line in lines if line.startswith("Total")]
    if len(rows) != 1 or rows[0] is None:
        raise ReportError("power: no single parsable Total row")
    return float(rows[0].group(4)) * 1e3


def design_area_um2(lines):
    rows = [AREA_ROW.match(line) for line in lines if line.startswith("Design area")]
    if len(rows) != 1 or rows[0] is None:
        raise ReportError("area: no single parsable Design area line")
    return float(rows[0].group(1))


def cell_count(lines):
    rows = [CELLS_ROW.match(line) for line in lines]
    if len(lines) != 1 or rows[0] is None:
        raise ReportError(f"cells: unparsed {lines!r}")
    return int(rows[0].group(1))


def die_area_um2(lines):
    rows = [DIE_ROW.match(line) for line in lines]
    if len(lines) != 1 or rows[0] is None:
        raise ReportError(f"die: unparsed {lines!r}")
    width, height = float(rows[0].group(1)), float(rows[0].group(2))
    if width <= 0 or height <= 0:
        raise ReportError(f"die: {width} by {height} um")
    return width * height


def route_violations(log_text, drc_text):
    """Violations after the last iteration of detailed routing, checked against its DRC report."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("route: the detailed routing log has no violation count")
    listed = 0
    for line in drc_text.splitlines():
        text = line.strip()
        if not text:
            continue
        if not text.startswith(DRC_LINES):
            raise ReportError(f"route: unparsed DRC report line {text!r}")
        listed += text.startswith("violation type:")
    final = int(counts[-1])
    if final != listed:
        raise ReportError(f"route: the log ends with {final} violations, the DRC report lists {listed}")
    return final
