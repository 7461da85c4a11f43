import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))

import run  # noqa: E402


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("rtl")


@pytest.fixture(scope="module")
def results(build):
    return {name: run.run_bench(name, build) for name in run.BENCHES}


@pytest.mark.parametrize("name", run.BENCHES)
def test_testbench(name, results):
    passed, failed, output = results[name]
    assert failed == 0 and passed > 0, output


def test_reset_leaves_no_unknown_output(results):
    _, _, output = results["tb_reset"]
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert found == ["0"], output


def test_cosim_smoke(build):
    failures, output = run.run_smoke(build)
    assert not failures, output


def test_yosys_reads_rtl():
    result = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/*.sv; synth -top tidal_cosim"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


def test_verilator_lint():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "tidal_cosim",
                             *run.sources()], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


# smoke checker on printouts with a known answer
def printout(codes, band=5, trim=40, flags=0):
    lines = [f"code_{edge} = {code}" for edge, code in enumerate(codes, start=1)]
    lines += [f"band = {band}", f"trim = {trim}", f"flags = {flags}"]
    return "\n".join(lines) + "\n"


GOOD = [0, 0, 0, 0, 20, 20, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33]


def test_smoke_checker_accepts_good_run():
    assert run.check_smoke(printout(GOOD))[0] == []


@pytest.mark.parametrize("codes", [
    [0, 0, 0, 0, 20, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34],
    [0, 0, 0, 0, 20, 20, 20, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32],
    [0, 0, 0, 0, 20, 20, 20, 19, 18, 17, 16, 15, 14, 13, 12, 11, 10, 9, 8, 7],
    [0, 0, 0, 0, 20, 20, 20, 22, 24, 26, 28, 30, 32, 34, 36, 38, 40, 42, 44, 46],
    [0] * 20,
])
def test_smoke_checker_rejects_wrong_codes(codes):
    assert run.check_smoke(printout(codes))[0]


def test_smoke_checker_rejects_wrong_fields():
    assert run.check_smoke(printout(GOOD, band=2))[0]
    assert run.check_smoke(printout(GOOD, trim=5))[0]
    assert run.check_smoke(printout(GOOD, flags=2))[0]


def test_smoke_checker_rejects_missing_or_garbled_input():
    assert run.check_smoke("")[0]
    assert run.check_smoke(printout(GOOD[:12]))[0]
    assert run.check_smoke(printout(GOOD).replace("code_9 = 22", "code_9 = nan?"))[0]
    assert run.check_smoke(printout(GOOD).replace("band = 5\n", ""))[0]
