"""The logic through the kit's stock OpenROAD flow, with its figures read from the routed design."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import reports  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBRARIES = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
STAGES = ("ihp-sg13g2", "tidal_logic", "base")


class FlowError(Exception):
    pass


def core_count():
    cores = os.environ.get("FLOW_CORES")
    if cores:
        return int(cores)
    return len(os.sched_getaffinity(0))


def run(command, cwd, log, env=None):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} failed with exit code {done.returncode}, log {log}:\n{tail}")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def report(results, liberty, log):
    env = dict(os.environ, FLOW_LIBERTY=str(liberty), FLOW_RESULTS=str(results))
    text = run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")],
               results, log, env)
    return reports.sections(text)


def figures(work, out):
    results = work.joinpath("results", *STAGES)
    logs = work.joinpath("logs", *STAGES)
    found = {}
    found["drc_violations"] = reports.route_violations(
        read(logs / "5_2_route.log"), read(work.joinpath("reports", *STAGES, "5_route_drc.rpt")))

    for corner, liberty in CORNERS.items():
        sections = report(results, LIBRARIES / liberty, out / f"sta_{corner}.log")
        found[f"setup_slack_{corner}_ns"] = reports.worst_slack(
            reports.section(sections, "setup"), f"setup at {corner}")
        found[f"hold_slack_{corner}_ns"] = reports.worst_slack(
            reports.section(sections, "hold"), f"hold at {corner}")

    sections = report(results, LIBRARIES / TYPICAL, out / "sta_typical.log")
    found["logic_power_mw"] = reports.total_power_mw(reports.section(sections, "power"))
    found["logic_area_um2"] = reports.design_area_um2(reports.section(sections, "area"))
    found["cells"] = reports.cell_count(reports.section(sections, "cells"))
    found["die_area_um2"] = reports.die_area_um2(reports.section(sections, "die"))
    return found


def keep(work, out):
    for folder in ("logs", "reports"):
        if work.joinpath(folder, *STAGES).is_dir():
            shutil.copytree(work.joinpath(folder, *STAGES), out / folder, dirs_exist_ok=True)
    gds = work.joinpath("results", *STAGES, "6_final.gds")
    if gds.is_file():
        shutil.copy2(gds, out / "6_final.gds")


def picture(gds, png):
    klayout = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = dict(os.environ, KLAYOUT_PATH=str(klayout), LAYOUT_GDS=str(gds),
               LAYOUT_PNG=str(Path(png).resolve()), LAYOUT_LAYERS="routing", LAYOUT_WIDTH="600")
    run(["klayout", "-zz", "-r", str(ROOT / "layout" / "png.py")], ROOT,
        gds.parent / "png.log", env)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--png", help="also draw the routed logic into this PNG")
    args = parser.parse_args()

    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="tidal_flow_", dir=os.environ.get("TMPDIR", "/tmp")))
    cores = core_count()
    print(f"flow: {work}, {cores} cores")

    # results, logs and objects go to the work folder, which stays outside the project
    try:
        run(["make", "-f", str(FLOW_HOME / "Makefile"),
             f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"NUM_CORES={cores}"],
            work, out / "make.log")
        found = figures(work, out)
        keep(work, out)
        if args.png:
            picture(out / "6_final.gds", args.png)
    except (FlowError, reports.ReportError) as error:
        keep(work, out)
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(work, ignore_errors=True)

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
