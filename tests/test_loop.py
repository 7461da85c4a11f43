import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loop
from measure.loop import analyse, main
from measure.waves import MeasureError

PERIOD = 2e-9
VDD = 1.2
EDGE = 60e-12
STEP = 7e-12
CYCLES = 8
ROOT = Path(__file__).resolve().parents[1]


def pulses(t, rises, width):
    corners_t, corners_v = [t[0]], [0.0]
    for rise in rises:
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2,
                      rise + width + EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def steps(t, edges, values):
    corners_t = [t[0]]
    corners_v = [values[0]]
    for edge, before, after in zip(edges[1:], values[:-1], values[1:]):
        corners_t += [edge - EDGE / 2, edge + EDGE / 2]
        corners_v += [before, after]
    corners_t.append(t[-1])
    corners_v.append(values[-1])
    return np.interp(t, corners_t, corners_v)


# fb edges in update j sit errors_ps[j] off one period, and the supply current
# steps from supply_ma[0] to supply_ma[1] where the last 16 updates begin
def build(errors_ps, codes, lock=None, supply_ma=(10.0, 7.5)):
    updates = len(errors_ps)
    lock = np.ones(updates) if lock is None else np.asarray(lock, dtype=float)
    cycles = CYCLES * (updates + 1) + 3
    t = np.arange(0, (cycles + 1) * PERIOD, STEP)

    ref_edges = 1e-9 + PERIOD * np.arange(cycles)
    divider = ref_edges[1::CYCLES][:updates + 1] + 0.8e-9

    # fb edge at ref edge m lies in the update that holds m
    owner = np.searchsorted(divider, ref_edges[1:], side="right") - 1
    shift = np.asarray(errors_ps, dtype=float)[np.clip(owner, 0, updates - 1)] * 1e-12
    fb_edges = ref_edges[1:] + shift

    window = divider[max(updates - 16, 0)]
    return {
        "time": t,
        "ref": pulses(t, ref_edges, PERIOD / 2),
        "fb": pulses(t, fb_edges, PERIOD / 2),
        "clk_div": pulses(t, divider, CYCLES * PERIOD / 2),
        "code": steps(t, divider[:-1], np.asarray(codes, dtype=float)),
        "lock": steps(t, divider[:-1], lock * VDD),
        "i_vdd": np.where(t < window, -supply_ma[0], -supply_ma[1]) * 1e-3,
    }


def run(record, vdd=VDD, period=PERIOD):
    return analyse(record["time"], record["ref"], record["fb"], record["clk_div"],
                   record["code"], record["lock"], vdd, period)


def approach(first_ps, step_ps, count):
    return [first_ps + step_ps * k for k in range(count)]


def dither(high, low, count):
    return [high if k % 2 == 0 else low for k in range(count)]


# an approach of 6 updates from -54 ps in 12 ps steps, then a dither about +3 ps
NOMINAL_ERRORS = approach(-54, 12, 6) + dither(9, -3, 34)
NOMINAL_CODES = approach(28, 1, 6) + dither(34, 33, 34)
NOMINAL_LOCK = [0] * 12 + [1] * 28


@pytest.fixture(scope="module")
def nominal():
    return build(NOMINAL_ERRORS, NOMINAL_CODES, NOMINAL_LOCK)


@pytest.fixture(scope="module")
def nominal_file(nominal, tmp_path_factory):
    return write_wrdata(tmp_path_factory.mktemp("loop") / "loop.txt", nominal)


def test_nominal_lock(nominal):
    result = run(nominal)

    assert result.locked == 1, result.reason
    assert result.updates == 40
    assert result.errors * 1e12 == pytest.approx(NOMINAL_ERRORS, abs=1e-3)
    assert list(result.codes) == NOMINAL_CODES
    assert list(result.lock) == [bool(level) for level in NOMINAL_LOCK]
    assert result.spe_ps == pytest.approx(3.0, abs=1e-3)
    assert result.slew_ps_per_update == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize("first, step, slew", [(-54, 12, 12.0), (-51, 6, 6.0),
                                                (54, -12, -12.0), (51, -6, -6.0)])
def test_slew_size_and_sign(first, step, slew):
    count = int(abs(first) // abs(step)) + 2
    errors = approach(first, step, count)
    errors += dither(4, -4, 24)
    codes = approach(20, 1 if step > 0 else -1, count) + dither(30, 31, 24)
    result = run(build(errors, codes))

    assert result.slew_ps_per_update == pytest.approx(slew, abs=1e-3)


def test_slew_ends_with_first_update_of_other_sign():
    # the fit takes -40 to +20 ps (slope 14) and leaves out the runaway after it
    errors = [-40, -30, -20, -10, 20, 60, 100, 140]
    result = run(build(errors, [30] * 8))

    assert result.slew_ps_per_update == pytest.approx(14.0, abs=1e-3)


@pytest.mark.parametrize("high, low, spe", [(9, -3, 3.0), (3, -9, 3.0), (14, -2, 6.0)])
def test_spe_is_magnitude_of_mean(high, low, spe):
    errors = approach(-54, 12, 6) + dither(high, low, 20)
    codes = approach(28, 1, 6) + dither(34, 33, 20)
    result = run(build(errors, codes))

    assert result.spe_ps == pytest.approx(spe, abs=1e-3)
    assert result.locked == 1


@pytest.mark.parametrize("offset, locked", [(60, 1), (65, 0), (-60, 1), (-65, 0)])
def test_mean_error_against_period_over_32(offset, locked):
    errors = approach(-54, 12, 6) + dither(offset + 6, offset - 6, 20)
    codes = approach(28, 1, 6) + dither(34, 33, 20)
    result = run(build(errors, codes))

    assert result.locked == locked
    if not locked:
        assert "period/32" in result.reason


@pytest.mark.parametrize("tail, locked", [
    ([30, 31, 32, 33] * 4, 1),
    ([33, 32, 31, 30] * 4, 1),
    ([30, 31, 32, 34] * 4, 0),
    ([34, 32, 31, 30] * 4, 0),
])
def test_code_window(tail, locked):
    errors = approach(-54, 12, 6) + dither(6, -6, 16)
    result = run(build(errors, approach(24, 1, 6) + tail))

    assert result.locked == locked
    if not locked:
        assert "spans 4" in result.reason


@pytest.mark.parametrize("tail", [list(range(30, 46)), list(range(45, 29, -1)), [32] * 16])
def test_code_must_move_both_ways(tail):
    errors = approach(-54, 12, 6) + dither(6, -6, 16)
    codes = approach(24, 1, 6) + [min(max(code, 0), 63) for code in tail]
    result = run(build(errors, codes))

    assert result.locked == 0
    assert "both up and down" in result.reason


@pytest.mark.parametrize("held, locked", [(16, 1), (15, 0), (4, 0)])
def test_updates_after_lock(held, locked):
    lock = [0] * (40 - held) + [1] * held
    result = run(build(NOMINAL_ERRORS, NOMINAL_CODES, lock))

    assert result.locked == locked
    if not locked:
        assert f"only {held} updates" in result.reason


def test_short_record_is_not_locked():
    errors = approach(-35, 10, 5) + dither(-5, 5, 5)
    codes = approach(28, 1, 5) + dither(32, 31, 5)
    result = run(build(errors, codes))

    assert result.locked == 0
    assert result.updates == 10
    assert "only 10 updates" in result.reason
    assert result.slew_ps_per_update == pytest.approx(10.0, abs=1e-3)


def test_lock_lost_and_regained():
    lock = [1] * 10 + [0] * 5 + [1] * 25
    assert run(build(NOMINAL_ERRORS, NOMINAL_CODES, lock)).locked == 1

    lock = [1] * 20 + [0] * 5 + [1] * 15
    result = run(build(NOMINAL_ERRORS, NOMINAL_CODES, lock))
    assert result.locked == 0
    assert "only 15 updates" in result.reason


def test_lock_low_at_end(nominal):
    record = dict(nominal)
    record["lock"] = nominal["lock"].copy()
    record["lock"][-1] = 0.0
    result = run(record)
    assert result.locked == 0
    assert "fell" in result.reason

    lock = [1] * 39 + [0]
    result = run(build(NOMINAL_ERRORS, NOMINAL_CODES, lock))
    assert result.locked == 0
    assert "low in the last update" in result.reason


# garbled inputs

def garbled(nominal, name, values):
    record = dict(nominal)
    record[name] = values
    return record


def test_wrong_period_or_level(nominal):
    with pytest.raises(MeasureError, match="does not match"):
        run(nominal, period=2 * PERIOD)
    with pytest.raises(MeasureError, match="does not match"):
        run(nominal, period=PERIOD / 2)
    with pytest.raises(MeasureError, match="vdd level"):
        run(nominal, vdd=-1.2)
    with pytest.raises(MeasureError, match="period"):
        run(nominal, period=float("nan"))


@pytest.mark.parametrize("name, message", [
    ("ref", "ref: no rise"), ("fb", "fb: no rise"), ("clk_div", "clk_div: no rise")])
def test_flat_signal(nominal, name, message):
    record = garbled(nominal, name, np.zeros_like(nominal["time"]))
    with pytest.raises(MeasureError, match=message):
        run(record)


def test_missing_fb_edges(nominal):
    fb = nominal["fb"].copy()
    fb[(nominal["time"] > 300e-9) & (nominal["time"] < 340e-9)] = 0.0
    with pytest.raises(MeasureError, match="holds no fb edge"):
        run(garbled(nominal, "fb", fb))


def test_short_or_bad_arrays(nominal):
    with pytest.raises(MeasureError, match="code has shape"):
        run(garbled(nominal, "code", nominal["code"][:-1]))
    fb = nominal["fb"].copy()
    fb[1000] = np.nan
    with pytest.raises(MeasureError, match="fb holds a value that is not finite"):
        run(garbled(nominal, "fb", fb))
    time = nominal["time"].copy()
    time[500] = time[499]
    with pytest.raises(MeasureError, match="time is not finite and increasing"):
        run(garbled(nominal, "time", time))


def test_too_few_updates(nominal):
    clk_div = nominal["clk_div"].copy()
    clk_div[nominal["time"] > 25e-9] = 0.0
    with pytest.raises(MeasureError, match="at least 3 needed"):
        run(garbled(nominal, "clk_div", clk_div))


@pytest.mark.parametrize("scale, shift, message", [
    (1.0, 0.5, "is not a code"), (1.0, -40.0, "is not a code"), (2.0, 0.0, "is not a code")])
def test_garbled_code(nominal, scale, shift, message):
    record = garbled(nominal, "code", nominal["code"] * scale + shift)
    with pytest.raises(MeasureError, match=message):
        run(record)


# command line

def write_wrdata(path, record):
    names = ["time", "ref", "fb", "clk_div", "code", "lock", "i_vdd"]
    table = np.column_stack([record[name] for name in names])
    np.savetxt(path, table, fmt="% .8e", header=" ".join(names), comments=" ")
    return path


def figures(text):
    pairs = (line.split(" = ") for line in text.strip().splitlines())
    return {name: float(value) for name, value in pairs}


def test_command_line(nominal_file, capsys):
    assert main([str(nominal_file), "--period", "2e-9", "--vdd", "1.2"]) == 0

    output = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in output.splitlines()] == [
        "locked", "spe_ps", "slew_ps_per_update", "updates", "power_mw"]
    values = figures(output)
    assert values["locked"] == 1
    assert values["spe_ps"] == pytest.approx(3.0, abs=0.01)
    assert values["slew_ps_per_update"] == pytest.approx(12.0, abs=0.01)
    assert values["updates"] == 40
    assert values["power_mw"] == pytest.approx(1.2 * 7.5, rel=1e-3)


def test_command_line_as_module(nominal_file):
    path = nominal_file
    done = subprocess.run(
        [sys.executable, "-m", "measure.loop", str(path), "--period", "2e-9", "--vdd", "1.2"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["locked"] == 1

    done = subprocess.run(
        [sys.executable, "-m", "measure.loop", str(path), "--period", "4e-9", "--vdd", "1.2"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "does not match" in done.stderr
    assert done.stdout == ""


def test_command_line_bad_input(tmp_path, nominal, capsys):
    arguments = ["--period", "2e-9", "--vdd", "1.2"]
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent.txt")] + arguments)
    assert stop.value.code != 0
    assert "no such wrdata file" in capsys.readouterr().err

    names = ["time", "ref", "fb", "clk_div", "code", "lock"]
    path = tmp_path / "no_supply.txt"
    np.savetxt(path, np.column_stack([nominal[name] for name in names]),
               fmt="% .8e", header=" ".join(names), comments=" ")
    with pytest.raises(SystemExit) as stop:
        main([str(path)] + arguments)
    assert stop.value.code != 0
    assert "no vector 'i_vdd'" in capsys.readouterr().err

    reversed_supply = dict(nominal, i_vdd=-nominal["i_vdd"])
    path = write_wrdata(tmp_path / "reversed.txt", reversed_supply)
    with pytest.raises(SystemExit) as stop:
        main([str(path)] + arguments)
    assert stop.value.code != 0
    assert "not positive" in capsys.readouterr().err

    with pytest.raises(SystemExit) as stop:
        main([str(path), "--vdd", "1.2"])
    assert stop.value.code != 0


def test_command_line_reports_reason(tmp_path, capsys):
    lock = [0] * 30 + [1] * 10
    path = write_wrdata(tmp_path / "late.txt", build(NOMINAL_ERRORS, NOMINAL_CODES, lock))
    assert main([str(path), "--period", "2e-9", "--vdd", "1.2"]) == 0

    captured = capsys.readouterr()
    assert figures(captured.out)["locked"] == 0
    assert "only 10 updates after lock rose" in captured.err


# per-update judgement and approach slew

def _dithered(lock_at, length, centre=20):
    codes = np.full(length, centre)
    codes[lock_at::2] = centre + 1
    errors = np.where(codes > centre, 8e-12, -6e-12)
    lock = (np.arange(length) >= lock_at).astype(int)
    return errors, codes, lock


def test_judge_updates_locked():
    errors, codes, lock = _dithered(10, 30)
    assert loop.judge_updates(errors, codes, lock, 2e-9) == (1, "locked")


@pytest.mark.parametrize("offset, locked", [(60e-12, 1), (70e-12, 0), (-70e-12, 0)])
def test_judge_updates_error_limit(offset, locked):
    errors, codes, lock = _dithered(10, 30)
    assert loop.judge_updates(errors + offset, codes, lock, 2e-9)[0] == locked


def test_judge_updates_short_lock():
    errors, codes, lock = _dithered(16, 30)
    result, reason = loop.judge_updates(errors, codes, lock, 2e-9)
    assert result == 0 and "14 updates" in reason


@pytest.mark.parametrize("field", ["errors", "codes", "lock"])
def test_judge_updates_garbled(field):
    values = dict(zip(("errors", "codes", "lock"), _dithered(10, 30)))
    values[field] = values[field][:-1] if field != "lock" else values[field] * 2
    with pytest.raises(MeasureError):
        loop.judge_updates(values["errors"], values["codes"], values["lock"], 2e-9)


def test_approach_slew_sign_and_size():
    codes = np.array([0, 0, 16, 16, 16, 17, 18, 19, 20, 21, 20])
    step = 12e-12
    errors = (codes - 20.5) * step
    assert loop.approach_slew(errors, codes, 16) == pytest.approx(12.0, rel=0.01)
    assert loop.approach_slew(-errors, 40 - codes, 24) == pytest.approx(-12.0, rel=0.01)


def test_approach_slew_factor_two():
    codes = np.array([16, 16, 17, 18, 19, 20, 21])
    assert loop.approach_slew((codes - 20.5) * 24e-12, codes, 16) == pytest.approx(
        2 * loop.approach_slew((codes - 20.5) * 12e-12, codes, 16))


@pytest.mark.parametrize("codes", [[15, 15, 15], [16, 16, 16]])
def test_approach_slew_needs_movement(codes):
    with pytest.raises(MeasureError):
        loop.approach_slew(np.zeros(3), np.array(codes), 16)
