"""What every Python bench shares: the signoff environment, the deck head, one ngspice run, its figures."""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
# a line that ngspice prints when a run is not to be trusted, whatever its exit status
FAILURE = re.compile(r"^\s*Error|simulation interrupted|simulation aborted|aborted|timestep too small|"
                     r"singular matrix|cannot open|failed!?\s*$", re.MULTILINE | re.IGNORECASE)
# a deck's own stop condition pauses the run, and ngspice reports the pause as an interruption
PAUSE = re.compile(r"^.*condition met: stop\s+when .*\ndoAnalyses: pause requested\s*\n\s*(tran )?simulation interrupted\s*$",
                   re.MULTILINE | re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in ENVIRONMENT}


def bits(value, width):
    """LSB first."""
    return [(value >> index) & 1 for index in range(width)]


def preamble(env, title, levels=(), options=None, supply=False):
    """Deck head: the corner's header and netlist, the levels above the listed cells, solver options, vdd."""
    lines = [f"* {title} at {env['SIGNOFF_CORNER']}", f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT / level}" for level in levels]
    if options:
        lines.append(f".options {options}")
    if supply:
        lines.append(f"vdd vdd 0 {env['SIGNOFF_VDD']}")
    return lines


def subckt_body(text, name):
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found.group(1)


def inner_net(text, subckt, instance, net):
    """A net of an instance inside a subcircuit, as ngspice names it below that subcircuit.

    An extracted cell is flat, with the net named instance_net, and a schematic one keeps
    the instance, so the net is instance.net."""
    body = subckt_body(text, subckt)
    if re.search(rf"(?<![\w.]){re.escape(instance)}_{re.escape(net)}(?![\w.])", body):
        return f"{instance}_{net}"
    if re.search(rf"^{re.escape(instance)}\s", body, re.MULTILINE | re.IGNORECASE):
        return f"{instance}.{net}"
    raise BenchError(f"{subckt} holds neither {instance}_{net} nor an instance {instance}")


def matrix_view(env):
    """'extracted' or 'schematic', after the matrix that the corner's netlist holds."""
    body = subckt_body(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), "matrix")
    if re.search(r"\sdcell\s*$", body, re.MULTILINE | re.IGNORECASE):
        return "schematic"
    if re.search(r"\ssg13_lv_[np]mos\s", body, re.IGNORECASE):
        return "extracted"
    raise BenchError("the matrix holds neither dcells nor transistors")


def log_failure(text):
    found = FAILURE.search(PAUSE.sub("", text))
    return found.group(0).strip() if found else None


def control_failure(text, first_pause, end_marker):
    """Failure of a run whose control block pauses on its own stop condition, or None.

    The first pause that matches first_pause is forgiven once. The block must print
    'end_marker = 1' as its last step.
    """
    rest = first_pause.sub("", text, count=1)
    failure = log_failure(rest)
    if failure:
        return failure
    if not re.search(rf"^{re.escape(end_marker)} = 1\s*$", rest, re.MULTILINE):
        return "the control block did not finish"
    return None


def run_ngspice(deck_path, title=None):
    """One batch ngspice run of one thread; fails on a non-zero exit or any failure line. Returns (log, seconds)."""
    deck_path = pathlib.Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    began = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    failure = log_failure(text)
    if result.returncode != 0 or failure:
        raise BenchError(f"ngspice failed ({failure or result.returncode}), see {log_path}")
    seconds = time.monotonic() - began
    if title:
        print(f"{title}: {deck_path.name} took {seconds:.0f} s", file=sys.stderr)
    return text, seconds


def figure(text, name):
    """The last 'name = number' line of an ngspice log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no figure {name} in ngspice output")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"figure {name} is not a number: {found[-1]}") from error


def child_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_paused(deck_path, first_pause, end_marker, title=None):
    """One ngspice run whose control block pauses on its own stop condition. Returns (log, CPU seconds)."""
    deck_path = pathlib.Path(deck_path)
    began = child_seconds()
    try:
        run_ngspice(deck_path, title)
    except BenchError as error:
        # an exit status without a failure line is not the pause's
        if re.search(r"ngspice failed \(-?\d+\)", str(error)):
            raise
    text = deck_path.with_suffix(".log").read_text(errors="replace")
    failure = control_failure(text, first_pause, end_marker)
    if failure:
        raise BenchError(f"ngspice failed ({failure}), see {deck_path.with_suffix('.log')}")
    return text, child_seconds() - began
