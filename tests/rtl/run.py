#!/usr/bin/env python3
"""Build and run the logic testbenches and the d_cosim smoke deck."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ("tb_loop", "tb_reset")
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def run_bench(name, build):
    """Compile one testbench with Icarus and return (passed, failed, output)."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{name}.vvp"
    bench = ROOT / "tests" / "rtl" / f"{name}.sv"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", name, *sources(), str(bench)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        return 0, 1, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    counts = CLOSING.findall(output)
    if result.returncode != 0 or not counts:
        return 0, 1, output
    passed, failed = counts[-1]
    return int(passed), int(failed), output


def check_smoke(output):
    """Return the failed checks of the smoke deck's printout."""
    values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    failures = []
    codes = []
    for edge in range(1, 21):
        try:
            codes.append(round(float(values[f"code_{edge}"])))
        except (KeyError, ValueError):
            failures.append(f"code_{edge} missing")
            return failures, codes
    if 20 not in codes:
        failures.append("preset code 20 never loaded")
        return failures, codes
    load = codes.index(20)
    if any(code != 0 for code in codes[:load]):
        failures.append("code not 0 before the load")
    if codes[load:load + 3] != [20, 20, 20]:
        failures.append("code not held for the three-edge pipeline")
    rising = codes[load + 2:]
    if len(rising) < 8 or any(b - a != 1 for a, b in zip(rising, rising[1:])):
        failures.append("code does not rise one per edge")
    for name, expected in (("band", 5), ("trim", 40), ("flags", 0)):
        try:
            if round(float(values[name])) != expected:
                failures.append(f"{name} is {values[name]}, not {expected}")
        except (KeyError, ValueError):
            failures.append(f"{name} missing")
    return failures, codes


def run_smoke(build):
    """Build the d_cosim library and run the smoke deck in its folder."""
    folder = build / "cosim"
    made = subprocess.run(["bash", str(ROOT / "cosim" / "build.sh"), str(folder)],
                          capture_output=True, text=True, timeout=900)
    if made.returncode != 0:
        return ["cosim build failed"], made.stdout + made.stderr
    deck = ROOT / "tests" / "rtl" / "cosim_smoke.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    failures, codes = check_smoke(output)
    if result.returncode != 0:
        failures.append(f"ngspice exited with {result.returncode}")
    return failures, output + f"\ncodes {codes}\n"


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
