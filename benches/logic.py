"""Logic bench: the RTL under cocotb around the model, on parameter sets written as test cases."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import judge  # noqa: E402
from model.harness import HarnessError, run_cases  # noqa: E402
from model.line import pattern, span_at  # noqa: E402
from model.params import ParameterError, load  # noqa: E402

SETS = ("nominal", "band_edges", "wide_bands", "short_line", "large_offset", "harmonic_margin",
        "ss_schematic")
LOCK_LIMIT = 4000
STATIC_ERROR_PS = 16.0
AUTO_UPDATES = 1000
# a few thousand updates, so icarus's one-second build beats verilator's thirty
SIMULATOR = "icarus"
# pattern bits of phases 2, 14, 18, 30 and of phases 6, 10, 22, 26
NEAR_BITS = (0, 3, 4, 7)
JUDGED_BITS = (1, 2, 5, 6)


def lock_frequency(params, band, code):
    return 1e12 / span_at(params["span_ps"][band], code)


def ever_locked(result):
    return any(row[judge.LOCK] for row in result["trace"])


def read(result, label):
    for entry in result["reads"]:
        if entry.get("label") == label:
            return entry
    return None


# verdicts
def locked_once(result, case):
    misses = []
    if result["exhausted"]:
        misses.append(f"ran out of its {case['max_updates']} updates")
    if not result["locked"]:
        flag = result["trace"][-1][judge.LOCK] if result["trace"] else "-"
        misses.append(f"not locked (lock flag {flag}, multiple {result['multiple']})")
    if result["multiple"] != 1:
        misses.append(f"line ends at {result['multiple']} periods")
    return misses


def locked_in_time(result, case):
    misses = locked_once(result, case)
    if not misses and not 0 <= result["lock_cycles"] <= LOCK_LIMIT:
        misses.append(f"lock after {result['lock_cycles']} cycles, over {LOCK_LIMIT}")
    return misses


def locked_in_range(result, case):
    misses = locked_in_time(result, case)
    if not misses and not 8 <= result["code"] <= 55:
        misses.append(f"lock code {result['code']} outside 8 to 55")
    return misses


def half_period_hazard(result, case):
    misses = locked_in_range(result, case)
    period = 1e12 / case["freq_hz"]
    trace = result["trace"]
    short = any(row[judge.BAND] == 1 and row[judge.DEC] for row in trace)
    below = any(row[judge.BAND] == 2 and row[judge.CODE] == 0 and row[judge.ERROR] < -period / 2
                for row in trace)
    if not (short and below):
        misses.append("the search never met band 2 below half a period after band 1 read short")
    return misses


def search_fails(result, case):
    misses = []
    if not result["search_failed"]:
        misses.append("search_failed not raised")
    if ever_locked(result) or result["locked"]:
        misses.append("lock claimed")
    if result["exhausted"]:
        misses.append(f"ran out of its {case['max_updates']} updates")
    return misses


def trim_ends(result, case):
    misses = []
    if not result["trim_limit"]:
        misses.append("trim_limit not raised")
    if result["trim"] not in (0, 63):
        misses.append(f"trim ends at {result['trim']}, not at a range end")
    if ever_locked(result):
        misses.append("lock claimed")
    if result["exhausted"]:
        misses.append(f"ran out of its {case['max_updates']} updates")
    return misses


def trim_held_mean(result, case):
    misses = locked_once(result, case)
    if misses:
        return misses
    trace = result["trace"]
    done = next((i for i, row in enumerate(trace) if row[judge.FLAGS] >> 2 & 1), None)
    if done is None:
        return ["trim_done never raised"]
    dither = [row[judge.TRIM] for row in trace[:done] if row[judge.SWAP]][-16:]
    held = {row[judge.TRIM] for row in trace[done:]}
    mean = sum(dither) / max(len(dither), 1)
    if len(held) != 1:
        misses.append(f"trim moves after trim_done: {sorted(held)}")
    elif abs(held.pop() - mean) > 1.0:
        misses.append(f"held trim {trace[-1][judge.TRIM]} is not the mean {mean:.2f} "
                      "of its last 16 values")
    params = case["params"]
    ideal = 32 - params["pd_offset_ps"] / params["pd_trim_step_ps"]
    if abs(trace[-1][judge.TRIM] - ideal) > 1.5:
        misses.append(f"held trim {trace[-1][judge.TRIM]} is not near {ideal:.1f}")
    hold = trace[-case.get("hold_updates", 16):]
    error = sum(row[judge.ERROR] for row in hold) / len(hold)
    if abs(error) > STATIC_ERROR_PS:
        misses.append(f"static error {error:.1f} ps")
    return misses


def harmonic_margin(result, case):
    misses = locked_once(result, case)
    params = case["params"]
    period = 1e12 / case["freq_hz"]
    bits = pattern(period, period, params["phase_error_ps"], params["duty"])
    good = pattern(period, period, [0.0] * 32, 0.5)
    if any((bits ^ good) >> i & 1 for i in JUDGED_BITS):
        misses.append(f"judged phases disturbed in the set itself (pattern 0x{bits:02x})")
    if not any((bits ^ good) >> i & 1 for i in NEAR_BITS):
        misses.append(f"no near phase flipped (pattern 0x{bits:02x}), the case tests nothing")
    return misses


def locked_in_band(band, point):
    """Lock in the given band within three codes of the lock point."""
    def verdict(result, case):
        misses = locked_in_time(result, case)
        if not misses and result["band"] != band:
            misses.append(f"locked in band {result['band']}, not {band}")
        if not misses and abs(result["code"] - point) > 3:
            misses.append(f"lock code {result['code']} not within 3 of {point}")
        return misses
    return verdict


def stepped_to(band):
    """Lock in the next band, inside the search's code range."""
    def verdict(result, case):
        misses = locked_in_range(result, case)
        if not misses and result["band"] != band:
            misses.append(f"locked in band {result['band']}, not {band}")
        return misses
    return verdict


def expect(entry, label, **fields):
    if entry is None:
        return [f"{label}: no read"]
    wrong = [f"{name} {entry['fields'].get(name)} not {value}"
             for name, value in fields.items() if entry["fields"].get(name) != value]
    return [f"{label}: {', '.join(wrong)}"] if wrong else []


def restarted_from_band_0(result, after_ns):
    running = [row for row in result["trace"]
               if row[judge.TIME] > after_ns and row[judge.FLAGS] >> 8 & 1][:4]
    if not running or any(row[judge.BAND] or row[judge.CODE] for row in running):
        return [f"no restart from band 0 code 0 after the reference returned "
                f"({[row[judge.CODE:judge.BAND + 1] for row in running]})"]
    return []


def reference_loss(result, case):
    misses = locked_once(result, case)
    before = read(result, "before")
    misses += expect(before, "STATUS before the outage", lock=1, ref_lost=0)
    outage = read(result, "outage")
    misses += expect(outage, "STATUS in the outage", lock=0, ref_lost=1, loss_of_lock=1, ref_wait=1)
    misses += expect(read(result, "events"), "IRQ in the outage", lock=1, ref_lost=1,
                     loss_of_lock=1)
    if outage is not None and not outage["irq"]:
        misses.append("irq low in the outage")
    if outage is not None:
        misses += restarted_from_band_0(result, outage["t_ns"])
    return misses


def powerup_without_reference(result, case):
    misses = locked_once(result, case)
    misses += expect(read(result, "waiting"), "STATUS without reference",
                     lock=0, ref_wait=1, state=0)
    return misses


def from_preset(result, case):
    running = [row for row in result["trace"] if row[judge.FLAGS] >> 8 & 1][:4]
    if not any(row[judge.BAND] == case["band"] and abs(row[judge.CODE] - case["code"]) <= 3
               for row in running):
        first = [row[judge.CODE:judge.BAND + 1] for row in running]
        return [f"the run did not start from the preset (code, band of the first updates {first})"]
    return []


def preset_lock(result, case):
    return locked_once(result, case) + from_preset(result, case)


def start_before_reference(result, case):
    misses = preset_lock(result, case)
    misses += expect(read(result, "pending"), "STATUS before the reference", start_pending=1)
    misses += expect(read(result, "taken"), "STATUS after the reference", start_pending=0)
    return misses


def registers(result, case):
    misses = locked_once(result, case)
    loop = read(result, "loop")
    if loop is None:
        misses.append("LOOP: no read")
    else:
        row = next((row for row in reversed(result["trace"]) if row[judge.TIME] <= loop["t_ns"]),
                   None)
        fields = loop["fields"]
        matched = row is not None and fields["band"] == row[judge.BAND] \
            and abs(fields["code"] - row[judge.CODE]) <= 1 and fields["trim"] == row[judge.TRIM]
        if not matched:
            misses.append(f"LOOP {fields} does not match the loop {row and row[1:4]}")
        if fields["pattern"] != 0xF0:
            misses.append(f"LOOP pattern 0x{fields['pattern']:02x} not 0xf0")
    misses += expect(read(result, "locked"), "STATUS in lock", lock=1, stale=0, trim_done=1,
                     gain_fine=1, state=6)
    misses += expect(read(result, "preset"), "PRESET read back", code=41, band=5, trim=17)
    frequency = read(result, "freq")
    expected = case["freq_hz"] / 8 * 4096 / 16 / case.get("pclk_hz", 10e6)
    if frequency is None or frequency["fields"]["valid"] != 1 \
            or abs(frequency["fields"]["count"] - expected) > 0.02 * expected:
        misses.append(f"FREQ {frequency and frequency['fields']} not about {expected:.0f}")
    misses += expect(read(result, "stale"), "STATUS after 10 us without reference", stale=1)
    misses += expect(read(result, "events"), "IRQ after the outage", ref_lost=1)
    misses += expect(read(result, "cleared"), "IRQ after write one to clear", ref_lost=0)
    return misses


# cases
def auto(name, params, freq_hz, **extra):
    case = {"name": name, "mode": "auto", "freq_hz": freq_hz, "max_updates": AUTO_UPDATES,
            "seed": 1, "params": params}
    case.update(extra)
    return case


def preset(name, params, freq_hz, band, code, trim=32, **extra):
    return auto(name, params, freq_hz, mode="preset", band=band, code=code, trim=trim, **extra)


def cases(sets):
    nominal = sets["nominal"]
    edges = sets["band_edges"]
    listed = []

    def add(verdict, case, about):
        listed.append((verdict, case, about))

    for freq in (250e6, 375e6, 500e6):
        add(locked_in_range, auto(f"auto_{freq / 1e6:.0f}", nominal, freq),
            "auto lock from rst_n through the monitor, pclk 10 MHz")

    add(search_fails, auto("search_150", nominal, 150e6),
        "every band short of one period, search fails")
    add(search_fails, auto("search_short_line", sets["short_line"], 250e6),
        "a line that never reaches one period at 250 MHz")

    two_periods = next(code for code in range(64) if span_at(nominal["span_ps"][6], code) >= 4000)
    for start in ("rst_n", "test_start"):
        add(preset_lock, preset(f"preset_b7_c63_{start}", nominal, 500e6, 7, 63, start=start),
            f"R4: preset at the longest delay, 2.5 T, started by {start}")
        add(preset_lock, preset(f"preset_2t_{start}", nominal, 500e6, 6, two_periods, start=start),
            f"R4: preset right at 2 T, started by {start}")

    for code in (50, 54, 58, 62):
        freq = lock_frequency(edges, 0, code)
        add(locked_in_range, auto(f"edge_b0_c{code}", edges, freq),
            f"S1, L6, P2: band 0 would lock at code {code}")
    freq = lock_frequency(edges, 3, 63)
    add(locked_in_range, auto("edge_b3_top", edges, freq * 1.002),
        "band 3's top just inside the band")
    add(locked_in_range, auto("edge_b3_over", edges, freq * 0.998), "just past band 3's top")
    # Q2: the untrimmed decision at the named code says short and the next one long, so the
    # detector's offset at mid trim is taken off the span
    for band in (3, 7):
        for code in range(52, 59):
            period = span_at(nominal["span_ps"][band], code + 0.5) - nominal["pd_offset_ps"]
            freq = 1e12 / period
            name = f"top_b{band}_c{code}"
            if code <= 56:
                add(locked_in_band(band, code + 0.5), auto(name, nominal, freq),
                    f"Q2: band {band} locks at code {code}, inside its band")
            elif band < 7:
                add(stepped_to(band + 1), auto(name, nominal, freq),
                    f"Q2: band {band} would lock at code {code}, so the band steps")
            else:
                add(search_fails, auto(name, nominal, freq),
                    f"Q2: band 7 would lock at code {code}, past its top")
    add(half_period_hazard, auto("half_period_step", sets["wide_bands"], 250e6),
        "S3: band 2 starts below half a period after band 1 read short")

    add(harmonic_margin, auto("harmonic_margin", sets["harmonic_margin"], 500e6),
        "S2: duty 0.48, INL on the judged phases, near phases flipped")
    add(trim_ends, auto("trim_limit", sets["large_offset"], 500e6),
        "offset of 150 ps beyond the trim's reach")
    add(trim_held_mean, preset("trim_mean", nominal, 500e6, 1, 33, start="test_start",
                               hold_updates=24),
        "S5: trim holds the mean of its dither")
    add(locked_in_range, preset("preset_low_point", sets["ss_schematic"], 250e6, 7, 10,
                                bias_code=10, start="test_start"),
        "band 7 at ss balances near code 0 at 250 MHz, so the preset hands over to the search")

    for name, freq, back in (("ref_loss_same", 500e6, 500e6), ("ref_loss_double", 250e6, 500e6)):
        add(reference_loss, auto(name, nominal, freq, events=[
            {"write": "CTRL", "fields": {"irq_enable": 1}},
            {"wait_lock": True}, {"wait_ns": 1000}, {"read": "STATUS", "label": "before"},
            {"reference": "stop"}, {"wait_ns": 40000},
            {"read": "STATUS", "label": "outage"}, {"read": "IRQ", "label": "events"},
            {"reference": back}]),
            f"R3: reference lost at {freq / 1e6:.0f} MHz and back at {back / 1e6:.0f} MHz")
    add(locked_once, auto("frequency_doubled", nominal, 250e6, events=[
        {"wait_lock": True}, {"reference": 500e6}, {"wait_updates": 64}]),
        "R4: frequency doubled while locked, no outage")
    add(powerup_without_reference, auto("powerup_no_reference", nominal, 375e6,
                                        reference_at_start=False, events=[
        {"wait_ns": 60000}, {"read": "STATUS", "label": "waiting"}, {"reference": 375e6}]),
        "R3: power-up with no reference, then the reference arrives")

    for pclk in (10e6, 100e6):
        for freq, band, code in ((250e6, 6, 46), (500e6, 1, 33)):
            add(start_before_reference, preset(
                f"start_early_p{pclk / 1e6:.0f}_f{freq / 1e6:.0f}", nominal, freq, band, code,
                pclk_hz=pclk, reference_at_start=False, events=[
                    {"wait_ns": 2000}, {"read": "STATUS", "label": "pending"},
                    {"reference": freq}, {"wait_updates": 64},
                    {"read": "STATUS", "label": "taken"}]),
                "R9: start written before the reference")

    add(registers, auto("registers", nominal, 500e6, pclk_hz=100e6, max_updates=5000, events=[
        {"wait_lock": True}, {"wait_ns": 1000}, {"read": "LOOP", "label": "loop"},
        {"read": "STATUS", "label": "locked"},
        {"wait_ns": 45000}, {"read": "FREQ", "label": "freq"},
        {"write": "PRESET", "fields": {"code": 41, "band": 5, "trim": 17}},
        {"read": "PRESET", "label": "preset"},
        {"reference": "stop"}, {"wait_ns": 10000}, {"read": "STATUS", "label": "stale"},
        {"wait_ns": 30000}, {"read": "IRQ", "label": "events"},
        {"write": "IRQ", "fields": {"ref_lost": 1}}, {"read": "IRQ", "label": "cleared"},
        {"reference": 500e6}]), "register reads and writes, stale snapshot, write one to clear")
    return listed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        sets = {name: load(ROOT / "tests" / "cases" / f"model_{name}.json") for name in SETS}
    except ParameterError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    listed = cases(sets)
    try:
        results = run_cases(sets["nominal"], [case for _, case, _ in listed], work / "cocotb",
                            simulator=os.environ.get("TIDAL_SIMULATOR", SIMULATOR))
    except HarnessError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = 0
    for (verdict, case, about), result in zip(listed, results):
        misses = verdict(result, case)
        failures += bool(misses)
        summary = (f"updates {result['updates']}, band {result['band']}, code {result['code']}, "
                   f"trim {result['trim']}, lock_cycles {result['lock_cycles']}")
        state = "FAIL" if misses else "PASS"
        detail = "".join(f"; {miss}" for miss in misses)
        print(f"{state} {case['name']}: {about}; {summary}{detail}")
    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
