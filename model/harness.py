import json
import numbers
import os
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb_tools.runner
from cocotb_tools.runner import get_runner

from model.params import check

ROOT = Path(__file__).resolve().parents[1]
# verilator builds in about 30 s of CPU and then runs about four times faster than icarus,
# which pays off beyond roughly 100,000 updates (the model bench's corners)
SIMULATOR = "verilator"
BUILD_JOBS = 2
# runners that hold a build, by build folder, for later sessions on it
_BUILT = {}


class CaseError(ValueError):
    """A case cannot be run as written."""


class HarnessError(RuntimeError):
    """The simulator did not run every case to its end."""


def _integer(case, key, low, high, name, label=None):
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
            or not low <= value <= high:
        raise CaseError(f"{name}: {label or key} must be an integer from {low} to {high}")
    return int(value)


def _positive(case, key, name):
    value = case[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not value > 0:
        raise CaseError(f"{name}: {key} must be a positive number")
    return float(value)


def check_case(case, index):
    """A clean copy of one case with plain numbers, or CaseError naming the fault."""
    if not isinstance(case, dict):
        raise CaseError(f"case {index} is not a dict")
    name = case.get("name", f"case {index}")
    for key in ("name", "mode", "freq_hz", "max_updates"):
        if key not in case:
            raise CaseError(f"{name}: missing {key}")
    case = dict(case)
    if case["mode"] not in ("preset", "auto"):
        raise CaseError(f"{name}: mode must be preset or auto, not {case['mode']!r}")
    start = case.get("start", "rst_n")
    if start not in ("rst_n", "test_start"):
        raise CaseError(f"{name}: start must be rst_n or test_start, not {start!r}")
    if start == "test_start" and case["mode"] != "preset":
        raise CaseError(f"{name}: test_start runs preset mode only")
    if case.get("bias_start", "release") not in ("release", "running"):
        raise CaseError(f"{name}: bias_start must be release or running")
    if case.get("preload", 0) and start != "test_start":
        raise CaseError(f"{name}: only a test_start run preloads decisions")

    if case["mode"] == "preset":
        for key, high in (("band", 7), ("code", 63), ("trim", 63)):
            if key not in case:
                raise CaseError(f"{name}: preset {key} missing")
            case[key] = _integer(case, key, 0, high, name, f"preset {key}")
    case["max_updates"] = _integer(case, "max_updates", 1, 10**7, name)
    for key, low, high in (("hold_updates", 2, 10**6), ("seed", 0, 2**63), ("bias_band", 0, 7),
                           ("preload", 0, 2)):
        if key in case:
            case[key] = _integer(case, key, low, high, name)
    for key in ("freq_hz", "pclk_hz"):
        if key in case:
            case[key] = _positive(case, key, name)
    if "bias_code" in case:
        value = case["bias_code"]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 <= value <= 63:
            raise CaseError(f"{name}: bias_code must be a number from 0 to 63")
        case["bias_code"] = float(value)
    if "params" in case:
        case["params"] = check(case["params"])
    return case


def register_map(path=None):
    """Register offsets and fields from the logic's description, or None when it has none."""
    path = Path(path) if path else ROOT / "rtl" / "registers.toml"
    if not path.exists():
        return None
    return tomllib.loads(path.read_text())


def _build(runner, sources, build_dir, simulator):
    # the runner compiles on up to four cores, more than a shared machine can spare
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    arguments = ["-Wno-fatal", "-O3"] if simulator == "verilator" else ["-g2012"]
    runner.build(sources=sources, hdl_toplevel="model_top", build_dir=build_dir,
                 build_args=arguments, timescale=("1ns", "1ps"), always=True,
                 log_file=build_dir / "build.log")


def run_cases(params, cases, work, simulator=None, rtl=None, registers=None, build=True,
              test_module="model.testbench"):
    """Run every case around the logic in one simulator session and return one result a case.

    build=False reuses the simulator built by an earlier call with the same work folder."""
    params = check(params)
    cases = [check_case(case, i) for i, case in enumerate(cases)]
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise CaseError("case names must be unique")
    table = register_map(registers)
    if table is None and any(case.get("start", "rst_n") == "rst_n" for case in cases):
        raise CaseError("cases started by rst_n need rtl/registers.toml to write CTRL")

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    job = work / "job.json"
    results = work / "results.json"
    results.unlink(missing_ok=True)
    job.write_text(json.dumps({"params": params, "cases": cases, "registers": table}))

    simulator = simulator or os.environ.get("TIDAL_SIMULATOR", SIMULATOR)
    rtl = Path(rtl) if rtl else ROOT / "rtl"
    sources = sorted(rtl.glob("*.sv")) + [ROOT / "model" / "model_top.sv"]
    build_dir = work / f"build_{simulator}"
    if build:
        runner = get_runner(simulator)
        build_dir.mkdir(parents=True, exist_ok=True)
        try:
            _build(runner, sources, build_dir, simulator)
        except RuntimeError as error:
            raise HarnessError(f"the {simulator} build failed ({error}); "
                               f"see {build_dir / 'build.log'}")
        _BUILT[build_dir] = runner
    elif build_dir in _BUILT:
        runner = _BUILT[build_dir]
    else:
        raise HarnessError(f"no {simulator} build in {build_dir} to reuse")

    environment = {
        "TIDAL_MODEL_JOB": str(job),
        "TIDAL_MODEL_RESULTS": str(results),
        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])),
        "COCOTB_RANDOM_SEED": "1",
    }
    try:
        xml = runner.test(test_module=test_module, hdl_toplevel="model_top",
                          build_dir=build_dir, test_dir=work, extra_env=environment,
                          results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    except RuntimeError as error:
        raise HarnessError(f"the simulator stopped ({error}); see {work / 'sim.log'}")
    failures = ElementTree.parse(xml).getroot().iter("failure")
    if any(True for _ in failures) or not results.exists():
        raise HarnessError(f"the cocotb run did not finish; see {work / 'sim.log'}")
    output = json.loads(results.read_text())
    if [result["name"] for result in output] != names:
        raise HarnessError("the cocotb run returned a different set of cases")
    return output
