#!/usr/bin/env python3
"""Build and run the logic testbenches and the d_cosim smoke deck."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ("tb_lock", "tb_loop", "tb_trim", "tb_search", "tb_monitor", "tb_apb", "tb_reset")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def run_bench(name, build, plusargs=()):
    """Compile one testbench with Icarus and return (passed, failed, output)."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{name}.vvp"
    folder = ROOT / "tests" / "rtl"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-o", str(image), "-s", name, *sources(),
         str(folder / f"{name}.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        return 0, 1, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                            timeout=600)
    output = result.stdout + result.stderr
    counts = CLOSING.findall(output)
    if result.returncode != 0 or not counts:
        return 0, 1, output
    passed, failed = counts[-1]
    return int(passed), int(failed), output


def check_smoke(output, start=20, primed=False):
    """Return the failed checks of a smoke deck's printout and the codes it read.

    The plain deck holds dec high from a test start at code 20, the primed one holds dec low
    from code 40 after two short decisions were preloaded."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))

    def number(name):
        try:
            return round(float(values[name]))
        except (KeyError, ValueError):
            return None

    failures = []
    codes = [number(f"code_{edge}") for edge in range(21)]
    updates = [number(f"update_{edge}") for edge in range(1, 21)]
    if None in codes or None in updates:
        failures.append("code or update missing")
        return failures, codes
    if primed:
        # the preloaded decisions act at edges 1 and 2, the held dec = 0 from edge 3 on
        if codes[:3] != [start, start + 1, start + 2]:
            failures.append("preloaded decisions do not raise the code at edges 1 and 2")
        if codes[3:] != [start + 1 - index for index in range(18)]:
            failures.append("code does not fall one per edge from edge 3")
        if updates != [1] * 20:
            failures.append("phase_update not high from edge 1 on")
    else:
        # test start: the test code from t = 0, held for the three-edge pipeline, then one per
        # edge
        if codes[:3] != [start] * 3:
            failures.append("test code not held from t = 0 to edge 2")
        if codes[3:] != list(range(start + 1, start + 19)):
            failures.append("code does not rise one per edge from edge 3")
        if updates != [0, 0] + [1] * 18:
            failures.append("phase_update not high from edge 3 on")
    for name, expected in (("running", 1), ("band", 5), ("trim", 40), ("flags", 0)):
        found = number(name)
        if found is None:
            failures.append(f"{name} missing")
        elif found != expected:
            failures.append(f"{name} is {found}, not {expected}")
    return failures, codes


SMOKE_DECKS = (("cosim_smoke.sp", {}), ("cosim_primed.sp", {"start": 40, "primed": True}))


def run_smoke(build):
    """Build the d_cosim library and run the smoke decks in its folder."""
    folder = build / "cosim"
    made = subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(folder)],
                          capture_output=True, text=True, timeout=900)
    if made.returncode != 0:
        return ["cosim build failed"], made.stdout + made.stderr
    failures, outputs = [], []
    for name, expected in SMOKE_DECKS:
        deck = ROOT / "tests" / "rtl" / name
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        output = result.stdout + result.stderr
        missed, codes = check_smoke(output, **expected)
        if result.returncode != 0:
            missed.append(f"ngspice exited with {result.returncode}")
        failures += [f"{name}: {miss}" for miss in missed]
        outputs.append(output + f"\n{name} codes {codes}\n")
    return failures, "".join(outputs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl")
    parser.add_argument("--no-cosim", action="store_true")
    args = parser.parse_args()
    build = args.build.resolve()

    passed = failed = 0
    for name in BENCHES:
        good, bad, output = run_bench(name, build)
        print(output.rstrip())
        passed += good
        failed += bad

    if not args.no_cosim:
        failures, output = run_smoke(build)
        for failure in failures:
            print(f"FAIL cosim smoke: {failure}")
        print(output.splitlines()[-1])
        passed += 0 if failures else 1
        failed += 1 if failures else 0

    print(f"rtl: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
