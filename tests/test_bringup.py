import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "firmware"))
sys.path.insert(0, str(ROOT / "benches"))

import bringup as bench  # noqa: E402
import gen_regs  # noqa: E402
from gen_regs import DescriptionError  # noqa: E402
from model import judge  # noqa: E402
from model.firmware import Driver, FirmwareError, build  # noqa: E402
from model.harness import register_map  # noqa: E402
from model.params import load  # noqa: E402
from model.registers import Registers  # noqa: E402

REGISTERS = Registers(register_map())
STATUS = REGISTERS.offset("STATUS")
CTRL = REGISTERS.offset("CTRL")
IRQ = REGISTERS.offset("IRQ")
ACCESS_PCLK = 3
PCLK_HZ = 10e6
SETTLE, RAMP, TRACK, TRIM, FINAL, LOCKED, HALT = range(1, 8)
LOCK_LOOP = REGISTERS.pack("LOOP", {"code": 30, "band": 2, "trim": 25, "pattern": 0xF0})


def status(state, **fields):
    return REGISTERS.pack("STATUS", dict(fields, state=state))


def locked_status():
    return status(LOCKED, lock=1, gain_fine=1, trim_done=1)


class FakeBlock:
    """The register block seen by the C code, with STATUS played from a timeline.

    timeline holds (pclk cycle, STATUS word) steps counted from the last start written, or from
    t = 0 before the first. Every access takes ACCESS_PCLK cycles."""

    def __init__(self, timeline, loop=LOCK_LOOP, restart=None):
        self.timeline = timeline
        self.restart = restart or timeline
        self.loop = loop
        self.time = 0
        self.started = 0
        self.values = {offset: REGISTERS.pack(name, {}) for name, (offset, _)
                       in REGISTERS.registers.items()}
        self.writes = []

    def status(self):
        word = self.timeline[0][1]
        for cycle, value in self.timeline:
            if self.time - self.started >= cycle:
                word = value
        return word

    def read(self, offset):
        self.time += ACCESS_PCLK
        if offset == STATUS:
            return self.status()
        if offset == REGISTERS.offset("LOOP"):
            return self.loop
        return self.values[offset]

    def write(self, offset, value):
        self.time += ACCESS_PCLK
        self.writes.append((self.time, offset, value))
        if offset == IRQ:
            self.values[IRQ] &= ~value
        elif offset == CTRL:
            self.values[CTRL] = value & ~1
            if value & 1:
                self.started = self.time
                self.timeline = self.restart

    def now(self):
        return self.time

    def wait(self, cycles):
        self.time += cycles

    def starts(self):
        return [time for time, offset, value in self.writes if offset == CTRL and value & 1]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return build(tmp_path_factory.mktemp("firmware"))


def run(library, block, step, polls=0, **config):
    driver = Driver(library, block.read, block.write, block.now, block.wait)
    return driver.call(step, driver.config(PCLK_HZ, **config), polls)


def search(lock_at=100):
    return [(0, status(SETTLE)), (20, status(RAMP)), (40, status(TRACK)), (60, status(TRIM)),
            (80, status(FINAL, gain_fine=1, trim_done=1)), (lock_at, locked_status())]


# generated header
def test_header_matches_description():
    assert gen_regs.TARGET.read_text() == gen_regs.generate()


def test_header_known_fields():
    text = gen_regs.generate()
    assert text.splitlines()[0] == gen_regs.FIRST_LINE
    defines = dict(re.findall(r"^#define (\w+)\s+(\w+)$", text, re.MULTILINE))
    assert defines["TIDAL_STATUS"] == "0x04u"
    assert defines["TIDAL_STATUS_STATE_SHIFT"] == "12u"
    assert defines["TIDAL_STATUS_STATE_MASK"] == "0x00007000u"
    assert defines["TIDAL_CTRL_RESET"] == "0x00000028u"
    assert defines["TIDAL_LOOP_TRIM_MASK"] == "0x003f0000u"
    assert defines["TIDAL_PRESET_RESET"] == "0x00200000u"


def description(**changes):
    field = {"name": "code", "bits": [5, 0], "access": "ro", "reset": 0}
    field.update(changes.pop("field", {}))
    register = {"name": "LOOP", "offset": 0x08, "field": [field]}
    register.update(changes)
    return {"access": {"ro": "read only"}, "register": [register]}


def test_description_renders_its_field():
    text = gen_regs.render(description(field={"bits": [10, 8], "reset": 5}))
    assert "TIDAL_LOOP_CODE_SHIFT                    8u" in text
    assert "TIDAL_LOOP_CODE_MASK                     0x00000700u" in text
    assert "TIDAL_LOOP_RESET                         0x00000500u" in text


@pytest.mark.parametrize("table, message", [
    (description(field={"bits": [0, 5]}), r"bits \[0, 5\] are not inside"),
    (description(field={"bits": [32, 30]}), r"bits \[32, 30\] are not inside"),
    (description(field={"reset": 64}), "reset 64 does not fit 6 bits"),
    (description(field={"access": "rw"}), "access 'rw' is not described"),
    (description(field={"bit": [5, 0]}), "unknown field key bit"),
    (description(offset=0x06), "offset 6 is not a word"),
    (description(offset=0x20), "offset 32 is not a word"),
    (description(name="2LOOP"), "is not an identifier"),
    ({"access": {"ro": "read only"}, "register": []}, "holds no register"),
])
def test_garbled_description_fails(table, message):
    with pytest.raises(DescriptionError, match=message):
        gen_regs.render(table)


def test_overlapping_fields_fail_in_either_order():
    low = {"name": "code", "bits": [5, 0], "access": "ro", "reset": 0}
    high = {"name": "band", "bits": [6, 5], "access": "ro", "reset": 0}
    for fields in ([low, high], [high, low]):
        table = description()
        table["register"][0]["field"] = fields
        with pytest.raises(DescriptionError, match="overlaps"):
            gen_regs.render(table)


def test_field_without_reset_fails():
    table = description()
    del table["register"][0]["field"][0]["reset"]
    with pytest.raises(DescriptionError, match="a field has no reset"):
        gen_regs.render(table)


def test_missing_or_unparsable_description_fails(tmp_path, capsys):
    with pytest.raises(DescriptionError, match="cannot read"):
        gen_regs.generate(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[register]\nname = 'CTRL'\n")
    header = tmp_path / "regs.h"
    assert gen_regs.main([str(garbled), str(header)]) == 1
    assert not header.exists()
    assert "gen_regs:" in capsys.readouterr().err


# default limits
def test_default_limits_count_slowest_reference_cycles(library):
    block = FakeBlock([(0, status(SETTLE))])
    driver = Driver(library, block.read, block.write, block.now, block.wait)
    slow = driver.config(10e6)
    fast = driver.config(100e6)
    assert (slow.poll_pclk, slow.lock_timeout_pclk, slow.start_timeout_pclk) == (3, 160, 27)
    assert (fast.poll_pclk, fast.lock_timeout_pclk, fast.start_timeout_pclk) == (26, 1600, 119)
    assert slow.retries == 1 and slow.tracking_gain == 2


# lock poll
def test_poll_claims_lock_when_status_locks(library):
    block = FakeBlock(search(lock_at=100))
    result, report = run(library, block, "wait_lock")
    assert result == "ok"
    assert 100 <= report["lock_pclk"] <= 100 + 3 + 2 * ACCESS_PCLK
    assert report["loop"] == LOCK_LOOP


def test_poll_times_out_on_status_that_never_locks(library):
    block = FakeBlock([(0, status(TRACK))])
    result, report = run(library, block, "wait_lock")
    assert result == "lock_timeout"
    assert 160 <= block.time <= 160 + 3 + 2 * ACCESS_PCLK


def test_poll_fails_on_lock_bit_stuck_high(library):
    block = FakeBlock([(0, status(SETTLE, lock=1)), (60, status(TRACK, lock=1))])
    result, _ = run(library, block, "wait_lock")
    assert result == "status_inconsistent"


def test_poll_fails_on_inverted_lock_bit(library):
    inverted = [(cycle, word ^ 1) for cycle, word in search(lock_at=100)]
    result, _ = run(library, FakeBlock(inverted), "wait_lock")
    assert result == "status_inconsistent"


def test_poll_never_claims_a_lock_it_did_not_see_reached(library):
    result, _ = run(library, FakeBlock([(0, locked_status())]), "wait_lock")
    assert result == "lock_timeout"


def test_poll_fails_on_reserved_status_bits(library):
    result, _ = run(library, FakeBlock([(0, status(TRACK) | 1 << 20)]), "wait_lock")
    assert result == "status_inconsistent"


def test_claimed_lock_with_trim_at_its_end_fails(library):
    loop = REGISTERS.pack("LOOP", {"code": 30, "band": 2, "trim": 63})
    result, _ = run(library, FakeBlock(search(), loop=loop), "wait_lock")
    assert result == "trim_limit"


# search outcomes
def test_failed_search_is_reported_after_one_retry(library):
    failed = [(0, status(RAMP)), (60, status(HALT, search_failed=1))]
    block = FakeBlock(failed)
    result, report = run(library, block, "bringup")
    assert result == "search_failed"
    assert len(block.starts()) == 2 and report["starts"] == 2


def test_failed_search_before_the_start_is_not_taken_for_this_search(library):
    old = [(0, status(HALT, search_failed=1))]
    block = FakeBlock(old, restart=[(0, status(HALT, search_failed=1)), (20, status(SETTLE))]
                      + search()[1:])
    result, report = run(library, block, "bringup")
    assert result == "ok" and report["starts"] == 1


def test_trim_limit_is_reported_without_retry(library):
    block = FakeBlock([(0, status(TRIM)), (60, status(HALT, trim_limit=1))])
    result, report = run(library, block, "bringup")
    assert result == "trim_limit" and report["starts"] == 1


def test_power_up_locks_on_the_search_at_reset(library):
    block = FakeBlock([(0, status(0, stale=1, ref_wait=1)), (20, status(0))] + search()[1:])
    result, report = run(library, block, "power_up")
    assert result == "ok" and block.starts() == []
    assert REGISTERS.unpack("CTRL", block.values[CTRL])["restart_on_loss"] == 1


# reset values
def test_reset_values_pass(library):
    result, _ = run(library, FakeBlock([(0, status(0, stale=1, ref_wait=1))]), "check_reset")
    assert result == "ok"


def test_wrong_reset_value_is_named(library):
    block = FakeBlock([(0, status(0))])
    block.values[CTRL] ^= 1 << 3
    result, report = run(library, block, "check_reset")
    assert result == "reset_value" and report["failed_offset"] == CTRL


@pytest.mark.parametrize("word", [locked_status(), status(SETTLE, search_failed=1),
                                  status(HALT), status(SETTLE, start_pending=1)])
def test_status_at_reset_must_be_clear(library, word):
    result, report = run(library, FakeBlock([(0, word)]), "check_reset")
    assert result == "reset_value" and report["failed_offset"] == STATUS


# reference
def test_missing_reference_times_out(library):
    block = FakeBlock([(0, status(0, ref_wait=1))])
    result, _ = run(library, block, "bringup")
    assert result == "no_reference"
    assert 4096 <= block.time <= 4096 + 3 + 4 * ACCESS_PCLK


def test_watch_restarts_during_outage_and_relocks(library):
    outage = [(0, locked_status()), (30, status(LOCKED, stale=1, lock=1, gain_fine=1)),
              (60, status(LOCKED, stale=1, ref_wait=1, ref_lost=1, loss_of_lock=1))]
    block = FakeBlock(outage, restart=[(0, status(0, ref_wait=1, start_pending=1)),
                                       (300, status(0, start_pending=1)), (310, status(0))]
                      + [(300 + cycle, word) for cycle, word in search()[1:]])
    result, report = run(library, block, "watch", polls=40)
    assert result == "ok"
    assert report["reference_losses"] == 1 and report["lock_losses"] == 0
    assert len(block.starts()) == 1 and block.starts()[0] < 300


def test_watch_waits_for_the_logic_to_relock_after_a_loss(library):
    loss = [(0, locked_status()), (30, status(SETTLE, loss_of_lock=1))] + \
        [(cycle + 30, word) for cycle, word in search()[1:]]
    block = FakeBlock(loss)
    result, report = run(library, block, "watch", polls=100)
    assert result == "ok"
    assert report["lock_losses"] == 1 and block.starts() == []


def test_failing_access_raises(library):
    block = FakeBlock([(0, status(TRACK))])

    def broken(offset):
        raise RuntimeError("pslverr")

    driver = Driver(library, broken, block.write, block.now, block.wait)
    with pytest.raises(FirmwareError, match="pslverr"):
        driver.call("wait_lock", driver.config(PCLK_HZ))


def test_broken_source_fails_to_build(tmp_path):
    (tmp_path / "tidal.c").write_text("int broken(void) { return }\n")
    (tmp_path / "host.c").write_text("")
    with pytest.raises(FirmwareError, match="gcc failed"):
        build(tmp_path / "out", sources=tmp_path)


# bench verdicts on records
NOMINAL = load(ROOT / "tests" / "cases" / "model_nominal.json")
CASE = {"name": "record", "params": NOMINAL, "max_updates": 1000, "freq_hz": 500e6}


def trace(count=200, lock_from=150, code=30, band=2, trim=25):
    rows = []
    for i in range(count):
        lock = int(i >= lock_from)
        flags = 1 << 8 | (1 << 2 if i >= lock_from - 10 else 0)
        swap = int(100 <= i < lock_from - 10 and i % 2)
        rows.append([16.0 * i, code + i % 2, band, trim, swap, -1.0 + 2 * (i % 2), i % 2, lock,
                     flags])
    return rows


def power_up_step(claim_ns, loop=LOCK_LOOP, result="ok", lock_pclk=40):
    return {"label": "power_up", "firmware": "power_up", "result": result, "error": None,
            "started_ns": 0.0, "t_ns": claim_ns + 300, "config": {"lock_timeout_pclk": 160},
            "report": {"loop": loop, "lock_pclk": lock_pclk, "starts": 0},
            "accesses": [[100.0, "r", STATUS, status(TRACK)],
                         [claim_ns, "r", STATUS, locked_status()]]}


def record(step, rows=None):
    rows = trace() if rows is None else rows
    return {"reads": [step], "trace": rows, "locked": True, "multiple": 1, "exhausted": False,
            "lock_cycles": 1200, "trim_limit": False, "search_failed": False, "trim": 25}


def test_search_verdict_passes_a_good_record():
    assert bench.search_lock(record(power_up_step(16.0 * 160)), CASE) == []


def test_search_verdict_fails_a_claim_before_the_logic_locks():
    misses = bench.search_lock(record(power_up_step(16.0 * 120)), CASE)
    assert any("not locked with trim done" in miss for miss in misses)


def test_search_verdict_fails_a_code_out_of_range():
    loop = REGISTERS.pack("LOOP", {"code": 60, "band": 2, "trim": 25})
    rows = trace(code=60)
    misses = bench.search_lock(record(power_up_step(16.0 * 160, loop=loop), rows), CASE)
    assert misses == ["power_up: lock code 60 outside 8 to 55"]


def test_search_verdict_fails_a_lock_without_trim():
    rows = [row[:4] + [0] + row[5:] for row in trace()]
    misses = bench.search_lock(record(power_up_step(16.0 * 160), rows), CASE)
    assert misses == ["power_up: no trim update before the claim"]


def test_search_verdict_fails_a_trim_far_from_the_offset():
    loop = REGISTERS.pack("LOOP", {"code": 30, "band": 2, "trim": 32})
    rows = trace(trim=32)
    misses = bench.search_lock(record(power_up_step(16.0 * 160, loop=loop), rows), CASE)
    assert misses == ["power_up: trim 32 is not near 24.6"]


def test_search_verdict_fails_a_slow_lock_poll():
    misses = bench.search_lock(record(power_up_step(16.0 * 160, lock_pclk=161)), CASE)
    assert misses == ["power_up: lock seen after 161 pclk cycles, over its limit of 160"]


def test_failure_verdict_fails_a_claimed_lock():
    step = power_up_step(16.0 * 160, result="search_failed")
    step["config"]["retries"] = 1
    step["report"]["starts"] = 1
    result = dict(record(step), search_failed=True)
    misses = bench.search_fails(result, CASE)
    assert "power_up: a STATUS read with lock" in misses
    assert "the logic raised lock during power_up" in misses


def test_failure_verdict_fails_a_lock_result():
    step = power_up_step(16.0 * 160)
    step["config"]["retries"] = 1
    step["report"]["starts"] = 1
    misses = bench.search_fails(dict(record(step), search_failed=True), CASE)
    assert misses[0] == "power_up: returned ok, not search_failed"


def test_time_out_verdict_fails_an_early_time_out():
    step = dict(power_up_step(0.0, result="lock_timeout"), label="held", t_ns=10000.0)
    step["accesses"] = [[100.0, "r", STATUS, status(SETTLE)]]
    step["config"] = {"lock_timeout_pclk": 160, "poll_pclk": 3}
    rows = [row[:judge.LOCK] + [0, row[judge.FLAGS]] for row in trace()]
    misses = bench.poll_time_out(record(step, rows), CASE)
    assert "held: timed out after 10000 ns, limit 16000 ns" in misses


def test_failure_verdict_fails_a_result_read_before_the_retry_ran():
    step = power_up_step(16.0 * 160, result="search_failed")
    step["config"]["retries"] = 1
    step["report"]["starts"] = 1
    step["accesses"] = [[100.0, "r", STATUS, status(HALT, search_failed=1)],
                        [16.0 * 150, "w", CTRL, 0x29],
                        [16.0 * 160, "r", STATUS, status(HALT, search_failed=1)]]
    rows = [row[:judge.BAND] + [7] + row[judge.BAND + 1:judge.LOCK] + [0, 1 << 3]
            for row in trace()]
    misses = bench.search_fails(dict(record(step, rows), search_failed=True), CASE)
    assert misses == ["search_failed was read before the retried search ran"]


def relocked(band=2, count=400):
    rows = trace(count=count, band=band)
    for row in rows[200:300]:
        row[judge.LOCK] = 0
        row[judge.FLAGS] = 1 << 8 | (1 << 2 if row[judge.TIME] >= 16.0 * 290 else 0)
        row[judge.SWAP] = int(16.0 * 240 <= row[judge.TIME] < 16.0 * 290 and row[judge.CODE] % 2)
    for row in rows[:200]:
        row[judge.BAND] = 1
    return rows


def watched(result="ok", lock_losses=1, reference_losses=0, extra=()):
    step = dict(power_up_step(16.0 * 320, result=result), label="watch", firmware="watch")
    step["report"].update(lock_losses=lock_losses, reference_losses=reference_losses)
    step["accesses"] = sorted([[16.0 * 195, "r", STATUS, locked_status()],
                               [16.0 * 210, "r", STATUS, status(SETTLE, loss_of_lock=1)],
                               [16.0 * 320, "r", STATUS, locked_status()], *extra])
    first = power_up_step(16.0 * 160, loop=REGISTERS.pack("LOOP", {"code": 30, "band": 1,
                                                                   "trim": 25}))
    before = {"label": "before", "t_ns": 16.0 * 190, "value": locked_status()}
    return dict(record(first, relocked()), reads=[first, before, step])


def test_loss_verdict_passes_a_good_record():
    assert bench.lock_loss(watched(), CASE) == []
    assert bench.frequency_change(watched(), CASE) == []


def test_loss_verdict_fails_an_unseen_loss():
    misses = bench.lock_loss(watched(lock_losses=0), CASE)
    assert misses == ["watch saw 0 losses of lock and 0 of the reference"]


def test_frequency_verdict_fails_a_relock_in_the_same_band():
    result = watched()
    result["reads"][0]["report"]["loop"] = LOCK_LOOP
    misses = bench.frequency_change(result, CASE)
    assert misses == ["relocked in band 2, the band of the first lock"]


def outage(start_ns):
    result = watched(lock_losses=0, reference_losses=1,
                     extra=[[start_ns, "w", CTRL, 0x29]])
    back = {"label": "back", "t_ns": 16.0 * 230, "value": status(0, ref_wait=1)}
    result["reads"].append(back)
    for row in result["trace"][200:260]:
        row[judge.CODE], row[judge.BAND] = 0, 0
    return result


def test_reference_verdict_passes_a_good_record():
    assert bench.reference_loss(outage(16.0 * 212), CASE) == []


def test_reference_verdict_fails_a_start_after_the_outage():
    misses = bench.reference_loss(outage(16.0 * 240), CASE)
    assert misses == ["no start written during the outage"]


def gone(t_ns, claim=False):
    step = dict(power_up_step(0.0, result="no_reference"), label="watch", t_ns=t_ns)
    step["config"]["reference_timeout_pclk"] = 4096
    step["accesses"] = [[16.0 * 195, "r", STATUS, status(LOCKED, ref_wait=1, ref_lost=1)]]
    if claim:
        step["accesses"].append([16.0 * 196, "r", STATUS, locked_status()])
    before = {"label": "before", "t_ns": 16.0 * 190, "value": locked_status()}
    first = power_up_step(16.0 * 160)
    # clk_div stops with the reference
    return dict(record(first, trace(count=191)), reads=[first, before, step])


def test_gone_verdict_fails_early_give_up_and_a_claim():
    assert bench.reference_gone(gone(16.0 * 190 + 409600.0), CASE) == []
    assert bench.reference_gone(gone(16.0 * 190 + 409000.0), CASE) == [
        "gave up 409000 ns after the reference stopped, before its limit of 409600 ns"]
    assert bench.reference_gone(gone(16.0 * 190 + 409600.0, claim=True), CASE)[0] == \
        "watch: a STATUS read with lock"


def test_late_reference_verdict_fails_without_ref_wait_at_power_up():
    step = power_up_step(16.0 * 160)
    arrival = {"label": "arrival", "t_ns": 16.0 * 50, "value": status(0, ref_wait=1)}
    step["accesses"].insert(0, [10.0, "r", STATUS, status(0, ref_wait=1)])
    assert bench.late_reference(dict(record(step), reads=[step, arrival]), CASE) == []
    step["accesses"][0][3] = status(0)
    misses = bench.late_reference(dict(record(step), reads=[step, arrival]), CASE)
    assert misses[0].startswith("STATUS at power-up without reference")


def test_reset_verdict_fails_a_wrong_ctrl():
    step = {"label": "reset", "firmware": "check_reset", "result": "ok", "error": None,
            "accesses": [[10.0, "r", STATUS, status(0)], [20.0, "r", CTRL, 0x28],
                         [30.0, "r", REGISTERS.offset("PRESET"), 0x200000], [40.0, "r", IRQ, 0]]}
    assert bench.reset_values(record(step), CASE) == []
    step["accesses"][1][3] = 0x20
    assert bench.reset_values(record(step), CASE) == ["CTRL read 32, reset is 40"]


def test_trim_limit_verdict_fails_a_trim_inside_its_range():
    step = dict(power_up_step(16.0 * 160, result="trim_limit"))
    step["accesses"] = [[100.0, "r", STATUS, status(HALT, trim_limit=1)]]
    rows = [row[:judge.LOCK] + [0, row[judge.FLAGS]] for row in trace()]
    good = dict(record(step, rows), trim_limit=True, trim=0)
    assert bench.trim_limit(good, CASE) == []
    assert bench.trim_limit(dict(good, trim=30), CASE) == [
        "the logic ends at trim 30 without trim_limit"]
