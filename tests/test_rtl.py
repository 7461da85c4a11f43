import re
import subprocess
import sys
import tomllib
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


def test_reset_probe_counts_an_unknown_output(build):
    passed, failed, output = run.run_bench("tb_reset", build / "probe", ("+unknown_probe",))
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.MULTILINE)
    assert failed > 0 and len(found) == 1 and int(found[0]) > 0, output


def register_map():
    with open(ROOT / "rtl" / "registers.toml", "rb") as file:
        return tomllib.load(file)


def test_register_fields_fit_and_do_not_overlap():
    description = register_map()
    offsets = [register["offset"] for register in description["register"]]
    assert offsets == [0x00, 0x04, 0x08, 0x0C, 0x10, 0x14]
    for register in description["register"]:
        used = 0
        for field in register["field"]:
            msb, lsb = field["bits"]
            assert 31 >= msb >= lsb >= 0, field
            mask = ((1 << (msb - lsb + 1)) - 1) << lsb
            assert not used & mask, field
            assert field["access"] in description["access"], field
            assert 0 <= field["reset"] < 1 << (msb - lsb + 1), field
            used |= mask


def test_reset_reads_match_register_description(results):
    _, _, output = results["tb_apb"]
    read = {int(offset, 16): int(value, 16)
            for offset, value in re.findall(r"^reset 0x(\w+) = 0x(\w+)$", output, re.MULTILINE)}
    expected = {register["offset"]: sum(field["reset"] << field["bits"][1]
                                        for field in register["field"])
                for register in register_map()["register"]}
    assert read == expected, output


@pytest.mark.parametrize("top", ["tidal_logic", "tidal_cosim"])
def test_yosys_synthesises_without_latches(top):
    result = subprocess.run(
        ["yosys", "-p", f"read_slang --top {top} rtl/*.sv; synth -top {top}; check -assert; stat"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = result.stdout[result.stdout.rindex("Printing statistics"):]
    assert "DLATCH" not in cells and "$mem" not in cells, cells


@pytest.mark.parametrize("top", ["tidal_logic", "tidal_cosim"])
def test_verilator_lint(top):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                             *run.sources()], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


# smoke checker on printouts with a known answer
GOOD = [20, 20, 20] + list(range(21, 39))
UPDATES = [0, 0] + [1] * 18


def printout(codes=GOOD, updates=UPDATES, running=1, band=5, trim=40, flags=0):
    lines = [f"code_{edge} = {code}" for edge, code in enumerate(codes)]
    lines += [f"update_{edge} = {update}" for edge, update in enumerate(updates, start=1)]
    lines += [f"running = {running}", f"band = {band}", f"trim = {trim}", f"flags = {flags}"]
    return "\n".join(lines) + "\n"


def test_smoke_checker_accepts_good_run():
    assert run.check_smoke(printout())[0] == []


@pytest.mark.parametrize("codes", [
    [20, 20, 21] + list(range(22, 40)),
    [20, 20, 20, 20] + list(range(21, 38)),
    [0, 20, 20] + list(range(21, 39)),
    [20, 20, 20] + list(range(19, 1, -1)),
    [20, 20, 20] + list(range(22, 58, 2)),
    [0] * 21,
])
def test_smoke_checker_rejects_wrong_codes(codes):
    assert run.check_smoke(printout(codes=codes))[0]


def test_smoke_checker_rejects_wrong_fields():
    assert run.check_smoke(printout(updates=[0, 0, 0] + [1] * 17))[0]
    assert run.check_smoke(printout(running=0))[0]
    assert run.check_smoke(printout(band=2))[0]
    assert run.check_smoke(printout(trim=5))[0]
    assert run.check_smoke(printout(flags=2))[0]


def test_smoke_checker_rejects_missing_or_garbled_input():
    assert run.check_smoke("")[0] == ["code or update missing"]
    assert run.check_smoke(printout(codes=GOOD[:12]))[0] == ["code or update missing"]
    assert run.check_smoke(printout().replace("code_9 = 27", "code_9 = nan?"))[0] == [
        "code or update missing"]
    assert run.check_smoke(printout().replace("band = 5\n", ""))[0] == ["band missing"]


PRIMED = [40, 41, 42] + list(range(41, 23, -1))


def test_primed_checker_accepts_good_run():
    assert run.check_smoke(printout(codes=PRIMED, updates=[1] * 20), 40, True)[0] == []


@pytest.mark.parametrize("codes, updates", [
    # no preload: the code waits for the pipeline and then falls
    ([40, 40, 40] + list(range(39, 21, -1)), [0, 0] + [1] * 18),
    # one decision preloaded
    ([40, 41, 40] + list(range(39, 21, -1)), [1] * 20),
    # the preloaded decisions read long
    ([40, 39, 38] + list(range(37, 19, -1)), [1] * 20),
    # the held dec is taken as short
    ([40, 41, 42] + list(range(43, 61)), [1] * 20),
])
def test_primed_checker_rejects_a_wrong_start(codes, updates):
    assert run.check_smoke(printout(codes=codes, updates=updates), 40, True)[0]
