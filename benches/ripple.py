"""Supply-ripple jitter at 500 MHz with the code frozen at the lock code.

The code is the nearer of the two that the phases bench finds to bracket
the period, and the span it gives in the null window must lie within one
code step of it; where it lies further off, the neighbouring code on the
period's side runs once in its place. One transient starts with the bias held, runs a null window with a
clean supply, then 20 mV pp at 10 MHz for a little over one ripple period.
Tap (0, 9)'s obuf output is timed against the ideal input edges, with the
mean delay removed.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import phases as line  # noqa: E402
from common import BenchError, environment, preamble, run_ngspice  # noqa: E402
from measure import edges, jitter, phases, waves  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

PERIOD = line.PERIOD
RIPPLE_HZ = 10e6
RIPPLE_PP = 20e-3
NULL_FROM = 9
NULL_CYCLES = 6
RIPPLE_CYCLES = 52
MAX_STEP = "20p"
NULL_LIMIT_PS = 2.0


def ripple_deck(env, band, code, release, ripple_at, stop, data_file):
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"ripple, band {band}, code {code}", levels=line.LEVELS,
                     options=line.OPTIONS)
    lines += [f"vdd vdd 0 dc {vdd} sin({vdd} {RIPPLE_PP / 2} {RIPPLE_HZ:.6e} {ripple_at:.6e})"]
    lines += line.clock_source(vdd, PERIOD)
    lines += line.code_sources(vdd, code) + line.band_sources(vdd, band)
    lines += line.path_lines(vdd, hcheck=False) + line.bias_hold(vdd, release)
    lines += [
        ".control",
        "save v(fb) v(p0)",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(fb) v(p0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frozen_run(env, work, band, code, zero):
    """One transient at a frozen code: the span from the middle of the null window, the null
    window's errors, and the ripple window's jitter and path sensitivity."""
    vdd = float(env["SIGNOFF_VDD"])
    # tap (0, 9) of wave k rises about k periods after phase 0's first edge, and the ripple
    # starts just before one of them
    release = zero + 0.6 * PERIOD
    null_start = zero + (NULL_FROM - 0.5) * PERIOD
    ripple_at = null_start + (NULL_CYCLES + 0.4) * PERIOD
    stop = ripple_at + (RIPPLE_CYCLES - 0.7) * PERIOD
    deck = work / f"ripple_c{code}.sp"
    deck.write_text(ripple_deck(env, band, code, release, ripple_at, stop, f"ripple_c{code}.txt"))
    _, seconds = run_ngspice(deck, "ripple")

    data = waves.read_wrdata(work / f"ripple_c{code}.txt")
    for vector in ("v(fb)", "v(p0)"):
        if vector not in data:
            raise MeasureError(f"ripple_c{code}.txt: no vector {vector}")
    rises = edges.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    zeros = edges.crossings(data["time"], data["v(p0)"], vdd / 2, "rise")
    origin = line.first_fall(PERIOD)
    # the windows are placed from phase 0's first edge in the search, at its start code
    if abs(zeros[0] - zero) > PERIOD / 4:
        raise MeasureError(f"phase 0 first rises at {zeros[0] * 1e9:.3f} ns, {zero * 1e9:.3f} ns "
                           "in the search")

    # span at the frozen code, from the middle of the null window
    middle = zeros[zeros > null_start][NULL_CYCLES // 2]
    span = rises[np.argmin(np.abs(rises - middle - PERIOD))] - middle

    quiet = rises[(rises > null_start) & (rises < ripple_at)]
    if quiet.size != NULL_CYCLES:
        raise MeasureError(f"{quiet.size} edges in the null window, {NULL_CYCLES} needed")
    null_errors = jitter.time_error(quiet, PERIOD, origin)

    loud = rises[rises >= ripple_at]
    if loud.size < RIPPLE_CYCLES or loud[-1] - loud[0] < 1 / RIPPLE_HZ:
        raise MeasureError(f"{loud.size} edges cover less than one ripple period")
    errors = jitter.time_error(loud, PERIOD, origin) * 1e12
    return {"span": span, "null_errors": null_errors, "dj_pp": jitter.peak_to_peak(errors),
            "path": jitter.sensitivity(loud, errors, RIPPLE_HZ, RIPPLE_PP * 1e3),
            "seconds": seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)

    # lock code as in the phases bench, the nearer of the two that bracket the period
    band, low_code, high_code, low, high, zero, _, search_seconds = line.lock_point(env, work)
    code = low_code if abs(low.span - PERIOD) <= abs(high.span - PERIOD) else high_code
    slope = high.span - low.span
    print(f"search_code = {code}")

    run = frozen_run(env, work, band, code, zero)
    seconds = run["seconds"]
    # The search pushes the bias to each code's level and times it before the dac has
    # fully settled, so its spans can read a few ps off the live line's. Where the frozen
    # code's own span is more than a step off, its neighbour on the period's side runs once.
    moved = phases.toward_period(code, run["span"], PERIOD, slope)
    if moved is not None:
        print(f"search_code_span_error_ps = {(run['span'] - PERIOD) * 1e12:.2f}")
        code = moved
        run = frozen_run(env, work, band, code, zero)
        seconds += run["seconds"]

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"span_error_ps = {(run['span'] - PERIOD) * 1e12:.2f}")
    print(f"code_step_ps = {slope * 1e12:.2f}")
    print(f"null_pp_ps = {jitter.peak_to_peak(run['null_errors']) * 1e12:.3f}")
    print(f"path_ps_per_mv = {run['path']:.4f}")
    print(f"search_seconds = {search_seconds:.0f}")
    print(f"transient_seconds = {seconds:.0f}")
    phases.near_period(run["span"], PERIOD, slope)
    jitter.quiet(run["null_errors"], NULL_LIMIT_PS * 1e-12)
    print(f"dj_pp_ps = {run['dj_pp']:.3f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"ripple bench: {error}", file=sys.stderr)
        sys.exit(1)
