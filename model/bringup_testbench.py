import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

from model.firmware import Driver, FirmwareError
from model.registers import Registers
from model.testbench import CaseRun, Session


class FirmwareRun(CaseRun):
    """A case whose script can also run steps of the C bring-up code.

    The C code runs in a bridge thread, and each of its register accesses and waits blocks that
    thread until the simulation has served it. One step runs at a time."""

    def __init__(self, session, case, plant):
        super().__init__(session, case, plant)
        self.accesses = []
        self.tasks = {}
        self.driver = None
        if "firmware_library" in case:
            self.driver = Driver(case["firmware_library"], resume(self._read),
                                 resume(self._write), resume(self._now), resume(self._wait))

    # services of the access layer
    async def _read(self, offset):
        value = await self.session.apb(offset)
        self.accesses.append([round(get_sim_time("ns"), 3), "r", offset, value])
        return value

    async def _write(self, offset, value):
        await self.session.apb(offset, value)
        self.accesses.append([round(get_sim_time("ns"), 3), "w", offset, value])

    async def _now(self):
        return int(get_sim_time("ps") // self.session.pclk_ps) & 0xFFFFFFFF

    async def _wait(self, cycles):
        if cycles:
            await Timer(cycles * self.session.pclk_ps, "ps")

    async def firmware(self, action):
        step = action["firmware"]
        label = action.get("label", step)
        entry = {"firmware": step, "label": label, "started_ns": get_sim_time("ns"),
                 "result": None, "report": {}, "error": None}
        first = len(self.accesses)
        try:
            if self.driver is None:
                raise FirmwareError("the case names no firmware_library")
            config = self.driver.config(self.case.get("pclk_hz", 10e6), **action.get("config", {}))
            entry["config"] = {name: getattr(config, name) for name, _ in config._fields_}
            entry["result"], entry["report"] = await bridge(self.driver.call)(
                step, config, action.get("polls", 0))
        except FirmwareError as error:
            entry["error"] = str(error)
        entry["t_ns"] = get_sim_time("ns")
        entry["accesses"] = self.accesses[first:]
        self.reads.append(entry)

    async def act(self, action):
        if "firmware" in action:
            if action.get("background"):
                self.tasks[action.get("label", action["firmware"])] = \
                    cocotb.start_soon(self.firmware(action))
            else:
                await self.firmware(action)
            return True
        if "join" in action:
            await self.tasks.pop(action["join"])
            return True
        return await super().act(action)


@cocotb.test()
async def bringup_cases(dut):
    job = json.loads(Path(os.environ["TIDAL_MODEL_JOB"]).read_text())
    session = Session(dut, job["params"], Registers(job["registers"]))
    session.case_run = FirmwareRun
    results = []
    for case in job["cases"]:
        results.append(await session.run(case))
    Path(os.environ["TIDAL_MODEL_RESULTS"]).write_text(json.dumps(results))
