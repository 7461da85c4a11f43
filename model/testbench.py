import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, Timer

from model import judge
from model.plant import DECISION_EDGE, Plant

SEARCH_FAILED = 1 << 3
TRIM_LIMIT = 1 << 4
RUNNING = 1 << 8
PCLK_RESET_CYCLES = 4
# phases 18 to 30 high at phase 0's edge
LOCKED_PATTERN = 0xF0


def unpack(state):
    """code, band, swap, trim, lock and flags from model_top's state vector."""
    return (state & 0x3F, (state >> 6) & 0x7, (state >> 9) & 0x1, (state >> 10) & 0x3F,
            (state >> 16) & 0x1, state >> 17)


class Session:
    """One simulator session that runs every case of a job, with a reset between cases."""

    def __init__(self, dut, params, registers):
        self.dut = dut
        self.params = params
        self.registers = registers
        self.reference = None
        self.period_ps = None
        self.high_ns = 0.0
        self.pclk = None
        self.pclk_ps = None
        self.apb_busy = False
        self.case_run = CaseRun

    # clocks
    def stop_reference(self):
        if self.reference is not None:
            self.reference.stop()
            self.reference = None
        self.dut.clk_div.value = 0

    def start_reference(self, freq_hz):
        self.stop_reference()
        self.period_ps = 1e12 / freq_hz
        period = round(8 * self.period_ps)
        self.high_ns = (period // 2) / 1000.0
        self.reference = Clock(self.dut.clk_div, period, "ps", impl="gpi",
                               period_high=period // 2)
        self.reference.start(start_high=False)

    def start_pclk(self, freq_hz):
        period = round(1e12 / freq_hz)
        if self.pclk is not None and period == self.pclk_ps:
            return
        if self.pclk is not None:
            self.pclk.stop()
        self.pclk_ps = period
        self.pclk = Clock(self.dut.pclk, period, "ps", impl="gpi", period_high=period // 2)
        self.pclk.start(start_high=False)

    # apb
    async def apb(self, address, data=None):
        dut = self.dut
        while self.apb_busy:
            await FallingEdge(dut.pclk)
        self.apb_busy = True
        await FallingEdge(dut.pclk)
        dut.paddr.value = address
        dut.pwrite.value = 0 if data is None else 1
        dut.pwdata.value = 0 if data is None else data
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(64):
            await ReadOnly()
            ready = int(dut.pready.value)
            value = dut.prdata.value.to_unsigned()
            error = int(dut.pslverr.value)
            await FallingEdge(dut.pclk)
            if ready:
                break
        else:
            raise RuntimeError(f"APB access to 0x{address:02x} got no pready in 64 pclk cycles")
        dut.psel.value = 0
        dut.penable.value = 0
        self.apb_busy = False
        if error:
            raise RuntimeError(f"APB access to 0x{address:02x} ended with pslverr")
        return value

    async def write(self, register, fields=None, value=None):
        value = self.registers.pack(register, fields or {}) if value is None else value
        await self.apb(self.registers.offset(register), value)

    async def read(self, register):
        value = await self.apb(self.registers.offset(register))
        return value, self.registers.unpack(register, value)

    async def preload(self):
        """One clk_div edge with a short decision and the pattern of a line at one period, as
        the transistor deck's start state leaves in the synchronizer."""
        dut = self.dut
        dut.drive.value = (LOCKED_PATTERN << 1) | 1
        await Timer(50, "ps")
        dut.clk_div.value = 1
        await Timer(50, "ps")
        dut.clk_div.value = 0
        await Timer(50, "ps")

    # one case
    async def reset(self):
        dut = self.dut
        self.stop_reference()
        dut.rst_n.value = 0
        dut.test_start.value = 0
        dut.drive.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        await Timer(2 * self.pclk_ps, "ps")

    async def run(self, case):
        dut = self.dut
        self.start_pclk(case.get("pclk_hz", 10e6))
        await self.reset()

        plant = Plant(case.get("params", self.params), case.get("bias_code", 0.0),
                      case.get("bias_band", case.get("band", 0)), case.get("seed", 1))
        run = self.case_run(self, case, plant)

        if case.get("start", "rst_n") == "test_start":
            dut.test_code.value = case["code"]
            dut.test_band.value = case["band"]
            dut.test_trim.value = case["trim"]
            dut.test_start.value = 1
        dut.rst_n.value = 1
        await Timer(1, "ps")
        for _ in range(case.get("preload", 0)):
            await self.preload()
        run.release_ns = get_sim_time("ns")
        if case.get("reference_at_start", True):
            self.start_reference(case["freq_hz"])
        run.drive_first(case["freq_hz"], self.reference is not None)
        if case.get("start", "rst_n") == "rst_n":
            await run.request_start()

        updates = cocotb.start_soon(run.updates())
        try:
            for action in case.get("events", []):
                if not await run.act(action):
                    break
        finally:
            run.script_done = True
        if self.reference is not None and not run.finished.is_set():
            await run.finished.wait()
        run.finished.set()
        if self.registers is not None:
            await run.poll()
        updates.cancel()
        self.stop_reference()
        return run.result()


class CaseRun:
    def __init__(self, session, case, plant):
        self.session = session
        self.case = case
        self.plant = plant
        self.max_updates = case["max_updates"]
        self.hold = case.get("hold_updates", 16)
        self.trace = []
        self.reads = []
        self.status = {}
        self.release_ns = 0.0
        self.held = 0
        self.script_done = False
        self.finished = Event()
        self.lock_held = Event()
        self.counted = Event()
        self.count_target = None
        self.exhausted = False
        self.halted = False
        self.following = case.get("bias_start", "release") == "release"
        self.first_state = None

    async def request_start(self):
        case = self.case
        for _ in range(PCLK_RESET_CYCLES):
            await FallingEdge(self.session.dut.pclk)
        fields = {"mode": 1 if case["mode"] == "preset" else 0, "start": 1}
        fields.update(case.get("ctrl", {}))
        if case["mode"] == "preset":
            await self.session.write("PRESET", {"code": case["code"], "band": case["band"],
                                                "trim": case["trim"]})
        if case["mode"] == "preset" or case.get("ctrl"):
            await self.session.write("CTRL", fields)

    def drive_first(self, freq_hz, reference):
        """dec and pattern left by the reference edges before the first clk_div edge.

        The clock starts low for half its period, so the last of those edges is 3 T after
        release."""
        period_ps = 1e12 / freq_hz
        code, band, swap, trim, _, _ = unpack(self.session.dut.state.value.to_unsigned())
        self.first_state = [code, band, trim, swap]
        if self.following:
            self.plant.set_code(self.release_ns, code, band)
        edge_ns = self.release_ns + (3 * period_ps / 1000.0 if reference else 0.0)
        dec, bits, _ = self.plant.edge(edge_ns, period_ps, trim, swap)
        self.session.dut.drive.value = (bits << 1) | dec

    async def updates(self):
        session = self.session
        dut = session.dut
        plant = self.plant
        trace = self.trace
        # the loop keeps running after the case ends, so the closing STATUS read sees a live loop
        while True:
            await FallingEdge(dut.clk_div)
            if session.reference is None:
                continue
            period_ps = session.period_ps
            rise_ns = get_sim_time("ns") - session.high_ns
            # a reference restarted at a new frequency can put this edge before the last decision
            start_ns = max(rise_ns, plant.bias.now_ns)
            code, band, swap, trim, lock, flags = unpack(dut.state.value.to_unsigned())
            self.following = self.following or bool(flags & RUNNING)
            if self.following:
                plant.set_code(start_ns, code, band)
            edge_ns = max(rise_ns + DECISION_EDGE * period_ps / 1000.0, start_ns)
            dec, bits, error = plant.edge(edge_ns, period_ps, trim, swap)
            dut.drive.value = (bits << 1) | dec
            if self.finished.is_set():
                continue
            trace.append([round(rise_ns, 3), code, band, trim, swap, round(error, 3), dec, lock,
                          flags])

            self.held = self.held + 1 if lock else 0
            if self.held >= self.hold:
                self.lock_held.set()
            if self.count_target is not None and len(trace) >= self.count_target:
                self.counted.set()
            if flags & (SEARCH_FAILED | TRIM_LIMIT):
                self.halted = True
            done = self.script_done and (self.held >= self.hold or self.halted)
            self.exhausted = not done and len(trace) >= self.max_updates
            if done or self.exhausted:
                self.lock_held.set()
                self.counted.set()
                self.finished.set()

    async def poll(self):
        _, self.status = await self.session.read("STATUS")

    async def act(self, action):
        """Run one scripted action and return False when the case ended before it."""
        session = self.session
        if "wait_updates" in action:
            if session.reference is None:
                raise ValueError("wait_updates needs a running reference")
            self.counted.clear()
            self.count_target = len(self.trace) + action["wait_updates"]
            await self.counted.wait()
            self.count_target = None
            return not self.finished.is_set()
        if "wait_lock" in action:
            self.lock_held.clear()
            if self.held >= self.hold:
                return True
            await self.lock_held.wait()
            return not self.finished.is_set()
        if "wait_ns" in action:
            await Timer(round(action["wait_ns"] * 1000), "ps")
            return True
        if "reference" in action:
            if action["reference"] == "stop":
                session.stop_reference()
            else:
                session.start_reference(action["reference"])
            return True
        if "write" in action:
            await session.write(action["write"], action.get("fields"), action.get("value"))
            self.reads.append({"t_ns": get_sim_time("ns"), "write": action["write"]})
            return True
        if "read" in action:
            value, fields = await session.read(action["read"])
            self.reads.append({"t_ns": get_sim_time("ns"), "read": action["read"],
                               "label": action.get("label", action["read"]),
                               "value": value, "fields": fields, "irq": int(session.dut.irq.value)})
            return True
        raise ValueError(f"unknown action {action!r}")

    def result(self):
        period_ps = self.session.period_ps or 1e12 / self.case["freq_hz"]
        last = self.trace[-1] if self.trace else [0.0, 0, 0, 0, 0, 0.0, 0, 0, 0]
        is_locked = bool(self.trace) and not self.exhausted \
            and judge.locked(self.trace, period_ps, self.hold)
        return {
            "name": self.case["name"],
            "locked": is_locked,
            "multiple": judge.multiple(self.trace, period_ps) if self.trace else 0,
            "lock_cycles": judge.lock_cycles(self.trace, period_ps, self.release_ns)
            if is_locked else -1,
            "search_failed": bool(last[judge.FLAGS] & SEARCH_FAILED),
            "trim_limit": bool(last[judge.FLAGS] & TRIM_LIMIT),
            "code": last[judge.CODE],
            "band": last[judge.BAND],
            "trim": last[judge.TRIM],
            "updates": len(self.trace),
            "exhausted": self.exhausted,
            "period_ps": period_ps,
            "release_ns": self.release_ns,
            "first_state": self.first_state,
            "status": self.status,
            "reads": self.reads,
            "trace": self.trace,
        }


@cocotb.test()
async def cases(dut):
    job = json.loads(Path(os.environ["TIDAL_MODEL_JOB"]).read_text())
    registers = None
    if job.get("registers"):
        from model.registers import Registers
        registers = Registers(job["registers"])
    session = Session(dut, job["params"], registers)
    results = []
    for case in job["cases"]:
        results.append(await session.run(case))
    Path(os.environ["TIDAL_MODEL_RESULTS"]).write_text(json.dumps(results))
