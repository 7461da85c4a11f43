"""Bring-up bench: the C bring-up code under cocotb, against the RTL register block and the model."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import judge  # noqa: E402
from model.firmware import FirmwareError, build  # noqa: E402
from model.harness import HarnessError, register_map, run_cases  # noqa: E402
from model.params import ParameterError, load  # noqa: E402
from model.registers import Registers  # noqa: E402

SETS = ("nominal", "short_line", "large_offset")
SIMULATOR = "icarus"
LOCK_LIMIT = 4000
UPDATES = 3000
# flag bits of the trace
TRIM_DONE = 1 << 2
RUNNING = 1 << 8
REGISTERS = Registers(register_map())


def status(value):
    return REGISTERS.unpack("STATUS", value)


def loop(value):
    return REGISTERS.unpack("LOOP", value)


def entry(result, label):
    return next((read for read in result["reads"] if read.get("label") == label), None)


def row_at(result, t_ns):
    rows = [row for row in result["trace"] if row[judge.TIME] <= t_ns]
    return rows[-1] if rows else None


def status_reads(step, after_ns=0.0):
    return [(t_ns, status(value)) for t_ns, kind, offset, value in step["accesses"]
            if kind == "r" and offset == REGISTERS.offset("STATUS") and t_ns > after_ns]


def claims(step, after_ns=0.0):
    return [t_ns for t_ns, fields in status_reads(step, after_ns)
            if fields["lock"] and not fields["stale"]]


def start_writes(step):
    return [t_ns for t_ns, kind, offset, value in step["accesses"]
            if kind == "w" and offset == REGISTERS.offset("CTRL") and value & 1]


def pclk_ns(case):
    return 1e9 / case.get("pclk_hz", 10e6)


def ran(result, label, expected):
    step = entry(result, label)
    if step is None:
        return None, [f"{label}: the step did not run"]
    if step["error"]:
        return step, [f"{label}: {step['error']}"]
    if step["result"] != expected:
        return step, [f"{label}: returned {step['result']}, not {expected}"]
    return step, []


# verdicts
def lock_claim(result, case, step, after_ns=0.0):
    """A lock that the C code claims must be the logic's lock, reached through the trim."""
    label = step["label"]
    found = claims(step, after_ns)
    if not found:
        return [f"{label}: no STATUS read with lock after {after_ns:.0f} ns"]
    claim = found[-1]
    misses = []
    row = row_at(result, claim)
    if row is None or not row[judge.LOCK] or not row[judge.FLAGS] & TRIM_DONE:
        misses.append(f"{label}: the logic is not locked with trim done at the claim ({row})")
    trimmed = [row for row in result["trace"]
               if after_ns < row[judge.TIME] < claim and row[judge.SWAP]]
    if not trimmed:
        misses.append(f"{label}: no trim update before the claim")
    fields = loop(step["report"]["loop"])
    if not 8 <= fields["code"] <= 55:
        misses.append(f"{label}: lock code {fields['code']} outside 8 to 55")
    if row is not None and (fields["band"] != row[judge.BAND] or fields["trim"] != row[judge.TRIM]
                            or abs(fields["code"] - row[judge.CODE]) > 1):
        misses.append(f"{label}: LOOP {fields} does not match the logic {row[1:4]}")
    params = case["params"]
    ideal = 32 - params["pd_offset_ps"] / params["pd_trim_step_ps"]
    if not 0 < fields["trim"] < 63 or abs(fields["trim"] - ideal) > 2:
        misses.append(f"{label}: trim {fields['trim']} is not near {ideal:.1f}")
    if step["report"]["lock_pclk"] > step["config"]["lock_timeout_pclk"]:
        misses.append(f"{label}: lock seen after {step['report']['lock_pclk']} pclk cycles, "
                      f"over its limit of {step['config']['lock_timeout_pclk']}")
    return misses


def held_lock(result, case):
    misses = []
    if result["exhausted"]:
        misses.append(f"ran out of its {case['max_updates']} updates")
    if not result["locked"] or result["multiple"] != 1:
        misses.append(f"the logic does not hold lock at one period (multiple {result['multiple']})")
    return misses


def no_lock_claimed(result, step, after_ns=0.0):
    misses = []
    if claims(step, after_ns):
        misses.append(f"{step['label']}: a STATUS read with lock")
    if any(row[judge.LOCK] for row in result["trace"]
           if after_ns < row[judge.TIME] <= step["t_ns"]):
        misses.append(f"the logic raised lock during {step['label']}")
    return misses


def reset_values(result, case):
    step, misses = ran(result, "reset", "ok")
    if step is None:
        return misses
    read = {offset: value for _, kind, offset, value in step["accesses"] if kind == "r"}
    for name in ("CTRL", "PRESET", "IRQ"):
        expected = REGISTERS.pack(name, {})
        if read.get(REGISTERS.offset(name)) != expected:
            misses.append(f"{name} read {read.get(REGISTERS.offset(name))}, reset is {expected}")
    first = status_reads(step)
    if not first or first[0][1]["lock"] or first[0][1]["state"] > 3:
        misses.append(f"STATUS at reset {first[:1]}")
    return misses


def search_lock(result, case):
    step, misses = ran(result, "power_up", "ok")
    if step is None:
        return misses
    misses += lock_claim(result, case, step)
    misses += held_lock(result, case)
    if not misses and not 0 <= result["lock_cycles"] <= LOCK_LIMIT:
        misses.append(f"lock after {result['lock_cycles']} cycles, over {LOCK_LIMIT}")
    if step["report"]["starts"]:
        misses.append(f"{step['report']['starts']} starts written, the search at reset locks")
    return misses


def trim_limit(result, case):
    step, misses = ran(result, "power_up", "trim_limit")
    if step is None:
        return misses
    misses += no_lock_claimed(result, step)
    if not result["trim_limit"] or result["trim"] not in (0, 63):
        misses.append(f"the logic ends at trim {result['trim']} without trim_limit")
    return misses


def search_fails(result, case):
    step, misses = ran(result, "power_up", "search_failed")
    if step is None:
        return misses
    misses += no_lock_claimed(result, step)
    if not result["search_failed"]:
        misses.append("the logic did not raise search_failed")
    retries = step["config"]["retries"]
    if step["report"]["starts"] != retries:
        misses.append(f"{step['report']['starts']} starts written, not {retries}")
    starts = start_writes(step)
    if starts and not any(row[judge.BAND] < 7 for row in result["trace"]
                          if starts[-1] < row[judge.TIME] <= step["t_ns"]):
        misses.append("search_failed was read before the retried search ran")
    return misses


def poll_time_out(result, case):
    step, misses = ran(result, "held", "lock_timeout")
    if step is None:
        return misses
    misses += no_lock_claimed(result, step)
    limit = step["config"]["lock_timeout_pclk"] * pclk_ns(case)
    # the last poll may start just before the limit and take one access and one wait
    spare = (step["config"]["poll_pclk"] + 8) * pclk_ns(case)
    took = step["t_ns"] - step["started_ns"]
    if not limit <= took <= limit + spare:
        misses.append(f"held: timed out after {took:.0f} ns, limit {limit:.0f} ns")
    released, more = ran(result, "released", "ok")
    misses += more
    if released is not None and not more:
        misses += lock_claim(result, case, released, step["t_ns"])
    return misses + held_lock(result, case)


def perturbed(result, case, losses, reference_losses):
    """A lock, a disturbance while the C code watches, and a lock again."""
    first, misses = ran(result, "power_up", "ok")
    watch, more = ran(result, "watch", "ok")
    misses += more
    before = entry(result, "before")
    if first is None or watch is None or before is None:
        return misses + ["a step or the read before the disturbance is missing"]
    if not status(before["value"])["lock"]:
        misses.append("not locked before the disturbance")
    report = watch["report"]
    if report["lock_losses"] < losses or report["reference_losses"] != reference_losses:
        misses.append(f"watch saw {report['lock_losses']} losses of lock and "
                      f"{report['reference_losses']} of the reference")
    misses += lock_claim(result, case, watch, before["t_ns"])
    return misses + held_lock(result, case), first, watch, before


def lock_loss(result, case):
    misses, first, watch, before = perturbed(result, case, 1, 0)
    return misses


def frequency_change(result, case):
    misses, first, watch, before = perturbed(result, case, 1, 0)
    if first is not None and watch is not None and not misses:
        bands = loop(first["report"]["loop"])["band"], loop(watch["report"]["loop"])["band"]
        if bands[0] == bands[1]:
            misses.append(f"relocked in band {bands[1]}, the band of the first lock")
    return misses


def restarted_from_band_0(result, after_ns):
    running = [row for row in result["trace"]
               if row[judge.TIME] > after_ns and row[judge.FLAGS] & RUNNING][:4]
    if not running or any(row[judge.BAND] or row[judge.CODE] for row in running):
        return [f"no restart from band 0 code 0 after the reference returned "
                f"({[row[judge.CODE:judge.BAND + 1] for row in running]})"]
    return []


def reference_loss(result, case):
    misses, first, watch, before = perturbed(result, case, 0, 1)
    back = entry(result, "back")
    if watch is None or back is None:
        return misses + ["the read at the reference's return is missing"]
    restarts = [t_ns for t_ns in start_writes(watch) if t_ns > before["t_ns"]]
    if not restarts or restarts[0] > back["t_ns"]:
        misses.append("no start written during the outage")
    if not status(back["value"])["ref_wait"]:
        misses.append("ref_wait low before the reference returned")
    if not any(t_ns > back["t_ns"] for t_ns in claims(watch)):
        misses.append("no lock claimed after the reference returned")
    return misses + restarted_from_band_0(result, back["t_ns"])


def reference_gone(result, case):
    first, misses = ran(result, "power_up", "ok")
    watch, more = ran(result, "watch", "no_reference")
    misses += more
    before = entry(result, "before")
    if watch is None or before is None:
        return misses
    # lock reads 1 from a fresh snapshot for the 64 pclk cycles before it turns stale
    lost = [t_ns for t_ns, fields in status_reads(watch, before["t_ns"]) if fields["ref_wait"]]
    if not lost:
        return misses + ["ref_wait never read high after the reference stopped"]
    misses += no_lock_claimed(result, watch, lost[0])
    limit = watch["config"]["reference_timeout_pclk"] * pclk_ns(case)
    if watch["t_ns"] - before["t_ns"] < limit:
        misses.append(f"gave up {watch['t_ns'] - before['t_ns']:.0f} ns after the reference "
                      f"stopped, before its limit of {limit:.0f} ns")
    return misses


def late_reference(result, case):
    step, misses = ran(result, "power_up", "ok")
    arrival = entry(result, "arrival")
    if step is None or arrival is None:
        return misses + ["the read at the reference's arrival is missing"]
    reads = status_reads(step)
    if not reads or not reads[0][1]["ref_wait"]:
        misses.append(f"STATUS at power-up without reference {reads[:1]}")
    if not status(arrival["value"])["ref_wait"]:
        misses.append("ref_wait low before the reference arrived")
    misses += lock_claim(result, case, step, arrival["t_ns"])
    return misses + held_lock(result, case)


# cases
def auto(name, params, freq_hz, events, library, **extra):
    case = {"name": name, "mode": "auto", "freq_hz": freq_hz, "max_updates": UPDATES, "seed": 1,
            "params": params, "events": events, "firmware_library": str(library)}
    case.update(extra)
    return case


def disturbed(change, polls, after_ns=2000):
    return [{"firmware": "power_up"},
            {"firmware": "watch", "polls": polls, "background": True},
            {"wait_ns": after_ns}, {"read": "STATUS", "label": "before"},
            *change, {"join": "watch"}]


def cases(sets, library):
    nominal = sets["nominal"]
    listed = []

    def add(verdict, case, about):
        listed.append((verdict, case, about))

    add(reset_values, auto("reset", nominal, 500e6, [{"firmware": "check_reset",
                                                       "label": "reset"}], library),
        "registers read their reset values and STATUS is sane after rst_n")
    for freq in (250e6, 375e6, 500e6):
        add(search_lock, auto(f"search_{freq / 1e6:.0f}", nominal, freq,
                              [{"firmware": "power_up"}], library),
            "power-up, band search and offset trim to a lock claimed by the C code")
    add(trim_limit, auto("trim_limit", sets["large_offset"], 500e6,
                         [{"firmware": "power_up"}], library),
        "a detector offset of 150 ps beyond the trim's reach is reported as trim_limit")
    add(search_fails, auto("search_short_line", sets["short_line"], 250e6,
                           [{"firmware": "power_up"}], library),
        "a line that never reaches one period at 250 MHz is reported as search_failed")
    add(search_fails, auto("search_150", nominal, 150e6, [{"firmware": "power_up"}], library),
        "every band short of one period at 150 MHz is reported as search_failed")
    add(poll_time_out, auto("poll_time_out", nominal, 500e6, [
        {"firmware": "wait_lock", "label": "held"},
        {"write": "CTRL", "fields": {"hold": 0}},
        {"firmware": "wait_lock", "label": "released"}], library, ctrl={"hold": 1}),
        "the lock poll times out on a held sequencer, then locks once hold is cleared")
    add(lock_loss, auto("lock_loss", nominal, 450e6, disturbed([{"reference": 410e6}], 40),
                        library),
        "a 9% frequency step breaks lock, and the C code sees the loss and the relock")
    add(frequency_change, auto("frequency_change", nominal, 500e6,
                               disturbed([{"reference": 375e6}], 120), library, pclk_hz=100e6,
                               max_updates=6000),
        "500 to 375 MHz while locked, relock in another band, pclk 100 MHz")
    for name, back in (("reference_loss", 500e6), ("reference_loss_375", 375e6)):
        add(reference_loss, auto(name, nominal, 500e6, disturbed([
            {"reference": "stop"}, {"wait_ns": 40000},
            {"read": "STATUS", "label": "back"}, {"reference": back}], 80), library),
            f"reference stopped for 40 us and back at {back / 1e6:.0f} MHz, restart and relock")
    add(reference_gone, auto("reference_gone", nominal, 500e6, disturbed([
        {"reference": "stop"}], 80), library),
        "a reference that never returns is reported as no_reference after its limit")
    add(late_reference, auto("powerup_no_reference", nominal, 375e6, [
        {"firmware": "power_up", "background": True}, {"wait_ns": 30000},
        {"read": "STATUS", "label": "arrival"}, {"reference": 375e6}, {"join": "power_up"}],
        library, reference_at_start=False),
        "power-up with no reference waits for it, then locks")
    return listed


def summary(result, case):
    steps = [f"{read['label']} {read['result']}" for read in result["reads"] if "firmware" in read]
    text = (f"{', '.join(steps)}; updates {result['updates']}, band {result['band']}, "
            f"code {result['code']}, trim {result['trim']}, lock_cycles {result['lock_cycles']}")
    step = entry(result, "power_up")
    found = claims(step) if step is not None else []
    if found:
        cycles = (found[0] - result["release_ns"]) * case["freq_hz"] / 1e9
        text += f", lock claimed {cycles:.0f} cycles after rst_n"
    return text


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup")).resolve()
    try:
        sets = {name: load(ROOT / "tests" / "cases" / f"model_{name}.json") for name in SETS}
        library = build(work / "firmware")
    except (ParameterError, FirmwareError) as error:
        print(f"bringup bench: {error}", file=sys.stderr)
        return 1
    listed = cases(sets, library)
    try:
        results = run_cases(sets["nominal"], [case for _, case, _ in listed], work / "cocotb",
                            simulator=os.environ.get("TIDAL_SIMULATOR", SIMULATOR),
                            test_module="model.bringup_testbench")
    except HarnessError as error:
        print(f"bringup bench: {error}", file=sys.stderr)
        return 1

    failures = 0
    for (verdict, case, about), result in zip(listed, results):
        misses = verdict(result, case)
        failures += bool(misses)
        state = "FAIL" if misses else "PASS"
        detail = "".join(f"; {miss}" for miss in misses)
        print(f"{state} {case['name']}: {about}; {summary(result, case)}{detail}")
    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
