import ctypes
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIRMWARE = ROOT / "firmware"
SOURCES = ("tidal.c", "host.c")
LIBRARY = "libtidal.so"
CFLAGS = ("-O2", "-std=c11", "-Wall", "-Wextra", "-Wpedantic", "-Werror", "-fPIC", "-shared")

READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_uint32, ctypes.c_uint32)
NOW = ctypes.CFUNCTYPE(ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_uint32)


class FirmwareError(RuntimeError):
    """The bring-up code cannot be built, loaded or run."""


class Config(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in (
        "pclk_hz", "poll_pclk", "start_timeout_pclk", "lock_timeout_pclk",
        "reference_timeout_pclk", "tracking_gain", "irq_enable", "retries")]


class Report(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in (
        "status", "loop", "events", "states", "lock_pclk", "polls", "starts", "lock_losses",
        "reference_losses", "failed_offset", "failed_value")]


def _fields(structure):
    return {name: getattr(structure, name) for name, _ in structure._fields_}


def build(folder, sources=FIRMWARE):
    """Compile the bring-up code into a shared library in folder and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / LIBRARY
    command = ["gcc", *CFLAGS, f"-I{sources}", "-o", str(target),
               *(str(Path(sources) / name) for name in SOURCES)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise FirmwareError(f"cannot run gcc: {error.strerror}") from None
    if done.returncode != 0:
        raise FirmwareError(f"gcc failed:\n{done.stderr}")
    return target


STEPS = {
    "check_reset": lambda library, config, report, _: library.tidal_check_reset(report),
    "bringup": lambda library, config, report, _: library.tidal_bringup(config, report),
    "power_up": lambda library, config, report, _: library.tidal_power_up(config, report),
    "wait_lock": lambda library, config, report, _: library.tidal_wait_lock(config, report),
    "watch": lambda library, config, report, polls: library.tidal_watch(config, report, polls),
}


class Driver:
    """The bring-up code, with its register accesses and pclk time served by Python callables.

    A callable that raises ends the run: every later access returns 0 and every wait returns at
    once, so the C code runs into a time-out, and call() raises the first error."""

    def __init__(self, library, read, write, now, wait):
        self.library = ctypes.CDLL(str(library))
        for name in ("tidal_check_reset", "tidal_bringup", "tidal_power_up", "tidal_wait_lock",
                     "tidal_watch"):
            getattr(self.library, name).restype = ctypes.c_int
        for name in ("tidal_config_size", "tidal_report_size"):
            getattr(self.library, name).restype = ctypes.c_uint32
        self.library.tidal_result_name.restype = ctypes.c_char_p
        self.library.tidal_result_name.argtypes = [ctypes.c_int]
        if self.library.tidal_config_size() != ctypes.sizeof(Config) \
                or self.library.tidal_report_size() != ctypes.sizeof(Report):
            raise FirmwareError("struct tidal_config or tidal_report differs from model/firmware.py")
        self.read, self.write, self.now, self.wait = read, write, now, wait
        self.error = None
        self.clock = 0
        self.callbacks = (READ(self._read), WRITE(self._write), NOW(self._now), WAIT(self._wait))

    def _guard(self, action, *arguments):
        if self.error is not None:
            return None
        try:
            return action(*arguments)
        except Exception as error:
            self.error = error
            return None

    def _read(self, offset):
        value = self._guard(self.read, offset)
        return 0 if value is None else value & 0xFFFFFFFF

    def _write(self, offset, value):
        self._guard(self.write, offset, value)

    def _now(self):
        value = self._guard(self.now)
        # a failed run must still reach its time-outs
        self.clock = self.clock + (1 << 20) if value is None else value
        return self.clock & 0xFFFFFFFF

    def _wait(self, cycles):
        self._guard(self.wait, cycles)

    def config(self, pclk_hz, **changes):
        config = Config()
        self.library.tidal_default_config(ctypes.byref(config), ctypes.c_uint32(round(pclk_hz)))
        if config.pclk_hz != round(pclk_hz):
            raise FirmwareError("struct tidal_config is laid out unlike model/firmware.py")
        for name, value in changes.items():
            if not hasattr(config, name):
                raise FirmwareError(f"struct tidal_config has no {name}")
            setattr(config, name, value)
        return config

    def call(self, step, config, polls=0):
        """Run one step of the bring-up code: (result name, report fields)."""
        if step not in STEPS:
            raise FirmwareError(f"no bring-up step {step!r}")
        self.error = None
        self.library.tidal_host_bind(*self.callbacks)
        report = Report()
        result = STEPS[step](self.library, ctypes.byref(config), ctypes.byref(report),
                             ctypes.c_uint32(polls))
        if self.error is not None:
            raise FirmwareError(f"{step}: a register access failed: {self.error}") from self.error
        return self.library.tidal_result_name(result).decode(), _fields(report)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.firmware FOLDER")
    try:
        print(build(sys.argv[1]))
    except FirmwareError as error:
        sys.exit(f"firmware: {error}")
