"""Model bench: fit the loop model to the blocks at one corner, then run it.

The fits time the blocks through the corner's netlist: span against code in
every band (chains of drawn units on the dac at four codes, scaled by two
spans of the whole path), the bias step under the starving gates of as many
drawn units as the line has cells, the
detector's flip points, trim step and metastability window behind obufs, and
.noise at the switching points for the random-jitter figure. rj_rms_ps is an
estimate from .noise and kick sensitivities, because ngspice has no periodic
noise analysis and its devices are silent in a transient.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import random
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges  # noqa: E402
from model import fit, noise  # noqa: E402
from model.plant import DECISION_EDGE, Plant  # noqa: E402

# appended, so that benches/model.py cannot shadow the model package
sys.path.append(str(ROOT / "benches"))
from common import (BenchError, bits, control_failure, environment, figure, inner_net,  # noqa: E402
                    matrix_view, preamble, run_ngspice)

BANDS = 8
CODES = 64
CHAIN_CODES = (0, 21, 42, 63)
SCALE_POINTS = ((0, 8), (7, 55))
PATH_WAVES = 5
# the bias and the off band plates settle over several periods once the clock starts
PATH_SPREAD = 0.03
CHAIN_PERIOD = 4e-9
CHAIN_WAVES = 4
# off band plates settle over several periods through their small tie devices
CHAIN_SPREAD = 15e-12
BIAS_STEP = (23, 24)
MATRIX_CELLS = 48
PD_PERIOD = 2e-9
PD_TRIMS = (24, 40)
PD_COARSE_STEP = 12e-12
PD_TRIM_SETTLE = 10
PD_SWAP_SETTLE = 2
JITTER_FREQUENCY = 500e6
NOISE_LOW = 10e3
KICK_CHARGE = 0.25e-15
KICKS_PER_NODE = 4
# the line's off band plates and bias settle over about eight periods from rest
KICK_SETTLE_WAVES = 8
PARALLEL = 2
# plain Newton fails on the dac's operating point and falls back to gmin stepping after 100
# iterations, so every deck starts with gmin stepping
OPTIONS = "noopiter"
# KLU gave the chain and path decks identical spans in 8 to 12% less time. The detector and
# kick decks gained nothing, and .noise needs the default solver.
KLU_OPTIONS = OPTIONS + " klu"
LEVELS = ("spice/interp.sp",)
PRESET_FREQUENCIES = (250e6, 375e6, 500e6)
# a preset that loses its lock restarts as a whole auto search, so it gets the same count
PRESET_UPDATES = 1200
FULL_UPDATES = 1200
# the monitor's power-up hold takes up to about 55 updates before the 16 of the settle
SETTLE_UPDATES = 80


def word_lines(prefix, value, width, vdd, driver="sg13g2_buf_1", suffix=""):
    """Static logic word through kit buffers, nets {prefix}0.. ."""
    lines = []
    for i, level in enumerate(bits(value, width)):
        lines.append(f"v{prefix}{i}{suffix} {prefix}{i}{suffix}_l 0 {level * vdd}")
        lines.append(f"x{prefix}{i}{suffix} {prefix}{i}{suffix} {prefix}{i}{suffix}_l vdd 0 {driver}")
    return lines


def level_lines(prefix, value, width, vdd, suffix=""):
    """Static word from ideal sources, for inputs that only ever see a dc level."""
    return [f"v{prefix}{i}{suffix} {prefix}{i}{suffix} 0 {level * vdd}"
            for i, level in enumerate(bits(value, width))]


def band_lines(band, vdd, suffix=""):
    """Band word through the top's buffers, and its complement as interp and matrix make it."""
    lines = word_lines("b", band, 3, vdd, "sg13g2_buf_4", suffix)
    lines += [f"xbinv{i}{suffix} bb{i}{suffix} b{i}{suffix} vdd 0 sg13g2_inv_1" for i in range(3)]
    return lines


# A line cell is the drawn unit (a dcell with its tap wiring and one chain resistor), so that
# the chains, kicks and loads see the extracted cell. Its chain resistor ends on a net of its own.
LINE_CELL = "unit"


def cell_ports(env):
    """Port names of the line cell in the corner's netlist."""
    text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    found = re.search(rf"^\.subckt\s+{LINE_CELL}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError(f"no {LINE_CELL} in the netlist")
    return found.group(1).split()


def cell_line(env, name, node_in, node_out, suffix="", vcp="vcp", vcn="vcn"):
    nets = {"in": node_in, "tap": node_out, "chain": f"{name}_chain", "vcp": vcp, "vcn": vcn,
            "vdd": "vdd", "vss": "0"}
    nets.update({f"b{i}": f"b{i}{suffix}" for i in range(3)})
    nets.update({f"bb{i}": f"bb{i}{suffix}" for i in range(3)})
    ports = cell_ports(env)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{LINE_CELL} has ports the bench cannot connect: " + ", ".join(unknown))
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {LINE_CELL}"


def mid_alias(env, alias, instance):
    """A zero-volt source from a top-level net to the first stage output of a line cell.

    Kicks and noise probes go on the alias, because the extracted cell names that node
    xcell_mid and the schematic one xcell.mid."""
    text = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()
    return f"v{alias} {alias} {instance}.{inner_net(text, LINE_CELL, 'xcell', 'mid')} 0"


def clock_points(vdd, period, stop, edge=100e-12):
    """Corners of a clock whose first low phase lasts a whole period, as PWL text pairs."""
    points = [(0.0, 0.0)]
    rise = period
    while rise < stop:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                   (rise + period / 2 + edge, 0.0)]
        rise += period
    return [(f"{t:.6e}", f"{v:g}") for t, v in points]


def clock_pwl(name, node, vdd, period, stop, edge=100e-12):
    """Clock from a 50 ohm source."""
    text = " ".join(f"{t} {v}" for t, v in clock_points(vdd, period, stop, edge))
    return [f"v{name} {name}_src 0 pwl({text})", f"r{name} {name}_src {node} 50"]


def corners_after(points, moment, stop):
    """Corner times of clock_points from moment on and before stop."""
    return [float(t) for t, _ in points if moment * (1 - 1e-9) <= float(t) < stop]


def past_corner(corner):
    """Moment of a stop condition that pauses on the first time point after a corner.

    Each corner is a breakpoint of the run already. ngspice merges breakpoints closer than
    1e-10 step caps into the earlier one, and the control line and the netlist read a number
    to different last bits. A moment on the corner itself can so come out earlier and move the
    breakpoint, and every later step with it. One a few ulps later merges into the corner."""
    return f"{corner * (1 + 4e-15):.16e}"


def write_lines(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} " + " ".join(vectors)]


# ngspice runs, at most PARALLEL at once

class Runner:
    def __init__(self, work):
        self.work = pathlib.Path(work).resolve()
        self.wall = {}
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL)

    def _run(self, name, text):
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        log, self.wall[name] = run_ngspice(deck, "model bench")
        return log

    def submit(self, name, text):
        return self.pool.submit(self._run, name, text)

    def _session(self, name, text, steps, timed=True):
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        began = time.monotonic()
        session = Session(deck)
        try:
            steps(session)
        finally:
            status = session.close()
        seconds = time.monotonic() - began
        if timed:
            self.wall[name] = seconds
        log = deck.with_suffix(".log")
        failure = control_failure(session_log(log.read_text(errors="replace"), session.stops),
                                  STOPPED, f"{name}_done")
        if status != 0 or failure:
            raise BenchError(f"ngspice failed ({failure or status}), see {log}")
        print(f"model bench: {deck.name} took {seconds:.0f} s", file=sys.stderr)

    def submit_session(self, name, text, steps, timed=True):
        """A deck without a control block, whose commands steps(session) sends one step at a
        time. Its last step must echo '{name}_done = 1'. A session that times its own parts
        passes timed=False and fills wall itself."""
        return self.pool.submit(self._session, name, text, steps, timed)


# ngspice reports a stop condition met inside tran as an iteration limit, and one met after
# resume without the analysis name
STOPPED = re.compile(r"^\d+\s*: condition met: stop\s+when time > \S+\s*\n"
                     r"doAnalyses: (?:pause requested|Too many iterations without convergence)\s*\n"
                     r"\s*\n?(?:tran )?simulation interrupted\s*\n", re.MULTILINE)


def session_log(text, stops):
    """The log with all but one of the pauses that the session's stop conditions asked for."""
    return STOPPED.sub("", text, count=max(stops - 1, 0))


class Session:
    """ngspice in pipe mode, so that this process can read a paused run and alter it."""

    def __init__(self, deck):
        self.log = deck.with_suffix(".log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.steps = 0
        self.stops = 0

    def send(self, commands):
        """Runs the commands and returns once ngspice has finished them."""
        self.steps += 1
        marker = f"step {self.steps} done"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise BenchError(f"ngspice stopped before step {self.steps}, "
                             f"see {self.log.name}") from error
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return
        raise BenchError(f"ngspice stopped during step {self.steps}, see {self.log.name}")

    def run(self, start, moment, output):
        """start ('tran ...' or 'resume') up to the first time point past moment (text), or to
        the run's end for None, then output.

        A stop condition sets a breakpoint at its moment, so a moment other than an existing
        corner of the run must lie past every edge that the run still has to time."""
        commands = ["delete all"]
        if moment is not None:
            commands.append(f"stop when time > {moment}")
            self.stops += 1
        self.send(commands + [start] + output)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        status = self.process.wait()
        self.log.close()
        return status


def read(work, name):
    """wrdata columns by vector name, the first being time, frequency or a DC sweep.

    ngspice can write one time point more than once after a breakpoint, so only
    the last row of each time is kept.
    """
    path = work / name
    if not path.is_file():
        raise BenchError(f"{path}: no such wrdata file")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from error
    if (not names or names[0] not in ("time", "frequency", "v-sweep")
            or values.shape[1] != len(names)):
        raise BenchError(f"{path}: header does not match the data")
    step = np.diff(values[:, 0])
    if np.any(step < 0):
        raise BenchError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    return {key: values[keep, index] for index, key in enumerate(names)}


def rises(data, vector, vdd):
    return edges.crossings(data["time"], data[vector], vdd / 2, "rise")


# dac sweep

def dac_deck(env):
    """Every code in one DC sweep of a code voltage, decoded into bits by B sources."""
    vdd = float(env["SIGNOFF_VDD"])
    # tight tolerances, because a sweep point converges from its neighbour and a code step of
    # the bias is about 1 mV
    lines = preamble(env, "dac sweep", options=OPTIONS + " reltol=1e-5 vntol=1e-8",
                     supply=True)
    lines.append("vcode code 0 0")
    for i in range(6):
        # the half offset keeps every swept code between the steps of floor()
        lines.append(f"bc{i} c{i}_l 0 v = {vdd}*(floor((v(code) + 0.5)/{1 << i})"
                     f" - 2*floor((v(code) + 0.5)/{2 << i}))")
        lines.append(f"xc{i} c{i} c{i}_l vdd 0 sg13g2_buf_1")
    lines += ["xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac", ".control", f"dc vcode 0 {CODES - 1} 1"]
    lines += write_lines("dac.txt", ["vcp", "vcn"])
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_dac(work):
    data = read(work, "dac.txt")
    if list(np.round(data["v-sweep"]).astype(int)) != list(range(CODES)):
        raise BenchError("the dac sweep did not report every code once")
    return data["vcp"], data["vcn"]


# span: chains of line cells at a few codes, one dac each

def chain_nodes():
    return [f"k{index}b{band}" for index in range(len(CHAIN_CODES)) for band in range(BANDS)]


def chain_vectors():
    return [f"{node}n{stage}" for node in chain_nodes() for stage in (1, 2)]


def chain_deck(env):
    """The chains without a control block, the transient's stop and its clock corners."""
    vdd = float(env["SIGNOFF_VDD"])
    # the last wave reaches n2 about 1.4 ns after its clock edge at tt
    stop = CHAIN_WAVES * CHAIN_PERIOD + 2.5e-9
    clock = clock_points(vdd, CHAIN_PERIOD, stop)
    lines = preamble(env, "line cell chains at four codes", options=KLU_OPTIONS, supply=True)
    lines += clock_pwl("clk", "clk", vdd, CHAIN_PERIOD, stop)
    for band in range(BANDS):
        lines += band_lines(band, vdd, f"_{band}")
    for index, code in enumerate(CHAIN_CODES):
        lines += level_lines("c", code, 6, vdd, f"_{index}")
        control = " ".join(f"c{i}_{index}" for i in range(6))
        lines.append(f"xdac{index} {control} vcp{index} vcn{index} vdd 0 dac")
        for band in range(BANDS):
            node = f"k{index}b{band}"
            bias = {"suffix": f"_{band}", "vcp": f"vcp{index}", "vcn": f"vcn{index}"}
            lines += [
                f"xin_{node} {node}n0 clk vdd 0 sg13g2_buf_1",
                cell_line(env, f"xshape_{node}", f"{node}n0", f"{node}n1", **bias),
                cell_line(env, f"xcell_{node}", f"{node}n1", f"{node}n2", **bias),
                cell_line(env, f"xload_{node}", f"{node}n2", f"{node}n3", **bias),
                f"xob1_{node} {node}n1 {node}o1 vdd 0 obuf",
                f"xob2_{node} {node}n2 {node}o2 vdd 0 obuf",
            ]
    lines.append(".save " + " ".join(chain_vectors()))
    return "\n".join(lines + [".end"]) + "\n", stop, clock


def submit_chain(runner, env, work):
    """The chain run, ended where the last wave's clock falls.

    Every n2 has risen by then, and the corner is a breakpoint of its own, so the delays are
    those of a run to the whole stop. A chain too slow for that runs on to the stop."""
    vdd = float(env["SIGNOFF_VDD"])
    text, stop, clock = chain_deck(env)
    fall = corners_after(clock, CHAIN_WAVES * CHAIN_PERIOD + CHAIN_PERIOD / 2, stop)[0]
    output = write_lines("chain.txt", chain_vectors())

    def complete():
        data = read(work, "chain.txt")
        return all(rises(data, f"{node}n2", vdd).size >= CHAIN_WAVES for node in chain_nodes())

    def steps(session):
        session.run(f"tran 1p {stop:.4e} 0 {CHAIN_PERIOD / 50:.4e}", past_corner(fall), output)
        if not complete():
            session.run("resume", None, output)
        session.send(['echo "chain_done = 1"'])

    return runner.submit_session("chain", text, steps)


def read_chain(work, vdd):
    data = read(work, "chain.txt")
    delays = np.zeros((BANDS, len(CHAIN_CODES)))
    for index in range(len(CHAIN_CODES)):
        for band in range(BANDS):
            node = f"k{index}b{band}"
            delays[band, index] = fit.steady_span(rises(data, f"{node}n1", vdd),
                                                  [rises(data, f"{node}n2", vdd)],
                                                  skip=CHAIN_WAVES - 2, spread=CHAIN_SPREAD)
    return delays


# span of the whole path at a few points

PATH_VECTORS = [f"o{i}" for i in range(4, 37, 4)]


def path_setting(vdd, period, estimate):
    """Stop and clock corners of the whole path's transient at one point."""
    # rx, interpolator and column 0 come on top of the span
    stop = PATH_WAVES * period + 1.4 * estimate + 0.5e-9
    return stop, clock_points(vdd, period, stop)


def path_deck(env, points):
    """The whole path without a control block, set to the first of points [(band, code,
    period, estimate)]; path_alters sets the others."""
    vdd = float(env["SIGNOFF_VDD"])
    band, code, period, estimate = points[0]
    stop, _ = path_setting(vdd, period, estimate)
    taps = " ".join(f"t{i}" for i in range(40))
    title = "whole path at " + " and ".join(f"band {band}, code {code}"
                                           for band, code, _, _ in points)
    lines = preamble(env, title, LEVELS, options=KLU_OPTIONS, supply=True)
    lines += clock_pwl("clk", "clk_in", vdd, period, stop)
    lines += level_lines("c", code, 6, vdd)
    lines += word_lines("b", band, 3, vdd, "sg13g2_buf_4")
    lines += [
        "xrx clk_in clk_rx vdd 0 rx",
        "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
        f"xmatrix rin0 rin1 rin2 rin3 {taps} vcp vcn b0 b1 b2 vdd 0 matrix",
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
    ]
    for i in range(40):
        lines.append(f"xob{i} t{i} o{i} vdd 0 obuf")
        if 4 <= i <= 36:
            lines.append(f"xlane{i} o{i} vdd 0 lane")
    lines.append("xfbload fbx o36 vdd 0 sg13g2_buf_1")
    lines.append(".save " + " ".join(PATH_VECTORS))
    return "\n".join(lines + [".end"]) + "\n"


def path_alters(vdd, band, code, clock):
    lines = [f"alter vc{i} dc = {level * vdd}" for i, level in enumerate(bits(code, 6))]
    lines += [f"alter vb{i} dc = {level * vdd}" for i, level in enumerate(bits(band, 3))]
    lines.append("alter @vclk[pwl] = [ " + " ".join(f"{t} {v}" for t, v in clock) + " ]")
    return lines


def path_waves(work, band, code, vdd):
    """o4 rises and the spans of the steady waves that have crossed the path so far."""
    data = read(work, f"path_b{band}_c{code}.txt")
    names = PATH_VECTORS[1:]
    # hop one column at a time, each hop well under a period
    starts = rises(data, "o4", vdd)
    try:
        spans = fit.wave_spans(starts, [rises(data, name, vdd) for name in names],
                               skip=PATH_WAVES - 3, names=names)
    except fit.FitError:
        spans = np.array([])
    return starts, spans


def run_path(session, work, vdd, point, setting):
    """One point's transient, until two steady waves have crossed the path.

    The run pauses on clock corners, which are breakpoints already. Once the first wave has
    crossed, it pauses a period and a tenth after that wave's arrival, which puts the
    breakpoint of this stop condition past the second wave's last timed edge."""
    band, code, period, _ = point
    stop, clock = setting
    output = write_lines(f"path_b{band}_c{code}.txt", PATH_VECTORS)
    moments = [past_corner(t) for t in corners_after(clock, 4 * period, stop)]
    command = f"tran 1p {stop:.4e} 0 {period / 50:.4e}"
    aimed = False
    while moments:
        moment = moments.pop(0)
        session.run(command, moment, output)
        command = "resume"
        starts, spans = path_waves(work, band, code, vdd)
        if spans.size >= 2:
            return
        if spans.size == 1 and not aimed:
            aimed = True
            # five step caps past the second wave's arrival, which follows the first's by a
            # period within the spread of the spans
            due = float(starts[PATH_WAVES - 3] + spans[0]) + 1.1 * period
            if float(moment) + period / 50 < due < stop:
                moments = [f"{due:.6e}"] + [t for t in moments if float(t) > due]
    session.run(command, None, output)


def submit_paths(runner, env, work, points):
    """The whole path at every point in one session, which parses the netlist once."""
    vdd = float(env["SIGNOFF_VDD"])

    def steps(session):
        for index, point in enumerate(points):
            began = time.monotonic()
            band, code, period, estimate = point
            setting = path_setting(vdd, period, estimate)
            if index:
                session.send(path_alters(vdd, band, code, setting[1]))
            run_path(session, work, vdd, point, setting)
            runner.wall[f"path_b{band}_c{code}"] = time.monotonic() - began
        session.send(['echo "path_done = 1"'])

    return runner.submit_session("path", path_deck(env, points), steps, timed=False)


def read_path(work, band, code, vdd):
    data = read(work, f"path_b{band}_c{code}.txt")
    names = PATH_VECTORS[1:]
    # hop one column at a time, each hop well under a period
    starts = rises(data, "o4", vdd)
    spans = fit.wave_spans(starts, [rises(data, name, vdd) for name in names],
                           skip=PATH_WAVES - 3, names=names)
    if spans.size < 2:
        raise BenchError(f"{spans.size} steady waves crossed the path at band {band}, code {code}")
    if np.ptp(spans) > PATH_SPREAD * np.mean(spans):
        raise BenchError(f"path spans at band {band}, code {code} differ by "
                         f"{np.ptp(spans) * 1e12:.1f} ps, the line has not settled")
    return float(np.mean(spans[-2:])), float(spans[-1] - spans[-2])


# bias step under the matrix's starving gates

def load_cells(env, count):
    lines = []
    for k in range(count):
        # half the cells rest high and half low, as the line does between edges
        source = "0" if k % 2 == 0 else "vdd"
        lines.append(cell_line(env, f"xload{k}", source, f"load{k}"))
    return lines


def bias_deck(env, band, code):
    """The dac under the matrix load: a code step in a transient, then .noise at the lock
    point. Each source's dc value is the lock point, which only .noise uses, so both share
    one parse of the load."""
    vdd = float(env["SIGNOFF_VDD"])
    before, after = BIAS_STEP
    lines = preamble(env, "bias step and noise under the matrix load", options=OPTIONS,
                     supply=True)
    for i, (a, b, held) in enumerate(zip(bits(before, 6), bits(after, 6), bits(code, 6))):
        lines.append(f"vc{i} c{i}_l 0 dc {held * vdd} "
                     f"pwl(0 {a * vdd} 2n {a * vdd} 2.05n {b * vdd})")
        lines.append(f"xc{i} c{i} c{i}_l vdd 0 sg13g2_buf_1")
    for i, held in enumerate(bits(band, 3)):
        lines.append(f"vb{i} b{i}_l 0 dc {held * vdd} pwl(0 0 1n 0)")
        lines.append(f"xb{i} b{i} b{i}_l vdd 0 sg13g2_buf_4")
        lines.append(f"xbinv{i} bb{i} b{i} vdd 0 sg13g2_inv_1")
    lines += ["xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac"]
    lines += load_cells(env, MATRIX_CELLS)
    lines += ["ivcp 0 vcp dc 0 ac 1", "ivcn 0 vcn dc 0 ac 1"]
    lines += [".control", "tran 20p 42n 0 200p"]
    lines += write_lines("bias.txt", ["vcp", "vcn"])
    lines += noise_lines({"vcp": "vcp", "vcn": "vcn"})
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_bias(work):
    data = read(work, "bias.txt")
    return fit.bias_step(data["time"], data["vcp"], data["vcn"], 2.05e-9)


# detector

def steps(levels, edge=20e-12):
    """PWL text of a level that changes at the given moments and holds in between."""
    points = [(0.0, levels[0][1])]
    for moment, level in levels:
        points += [(moment, points[-1][1]), (moment + edge, level)]
    return " ".join(f"{moment:.6e} {level:g}" for moment, level in points[1:])


def pd_skews(center, half, step):
    count = int(round(2 * half / step)) + 1
    return center - half + step * np.arange(count)


def pd_deck(env, name, conditions):
    """conditions: list of (trim, swap, skews); one ref edge a period, fb offset by the skew."""
    vdd = float(env["SIGNOFF_VDD"])
    edge = 100e-12
    ref, fb, trim_points, swap_points = [(0.0, 0.0)], [(0.0, 0.0)], [], []
    schedule = []
    now = 2 * PD_PERIOD
    last_trim = None
    for trim, swap, skews in conditions:
        # a change waits for the last decision before it; a new trim settles longer, because
        # the tie of a unit just switched off takes several periods to bring its plate up
        trim_points.append((now, trim))
        swap_points.append((now, swap))
        # the first trim is already settled at the operating point
        settle = PD_SWAP_SETTLE if trim == last_trim or last_trim is None else PD_TRIM_SETTLE
        last_trim = trim
        # the settling periods run at the middle of the sweep, because the trim line keeps a
        # memory of the recent skews over many periods
        for _ in range(settle):
            schedule.append((now, None, skews[len(skews) // 2]))
            now += PD_PERIOD
        for skew in skews:
            schedule.append((now, skew, skew))
            now += PD_PERIOD
    stop = now + 0.5 * PD_PERIOD
    for start, _, shift in schedule:
        ref += [(start, 0.0), (start + edge, vdd), (start + PD_PERIOD / 2, vdd),
                (start + PD_PERIOD / 2 + edge, 0.0)]
        fb += [(start + shift, 0.0), (start + shift + edge, vdd),
               (start + shift + PD_PERIOD / 2, vdd), (start + shift + PD_PERIOD / 2 + edge, 0.0)]
    lines = preamble(env, "detector flip points", options=OPTIONS, supply=True)
    for label, points in (("ref", ref), ("fb", fb)):
        text = " ".join(f"{t:.7e} {v:g}" for t, v in points)
        lines += [f"v{label} {label}_src 0 pwl({text})", f"r{label} {label}_src {label}_in 50",
                  f"xdrv_{label} {label}_tap {label}_in vdd 0 sg13g2_buf_1",
                  f"cw_{label} {label}_tap 0 6f",
                  f"xob_{label} {label}_tap {label} vdd 0 obuf",
                  f"xlane_{label} {label} vdd 0 lane",
                  f"xhc_{label} {label}_x {label} vdd 0 sg13g2_buf_1"]
    for i in range(6):
        levels = [(moment, ((trim >> i) & 1) * vdd) for moment, trim in trim_points]
        lines.append(f"vtr{i} tr{i} 0 pwl({steps(levels)})")
    levels = [(moment, swap * vdd) for moment, swap in swap_points]
    lines.append(f"vswap swap 0 pwl({steps(levels)})")
    lines.append("xdut ref fb swap tr0 tr1 tr2 tr3 tr4 tr5 dec vdd 0 pd")
    lines.append("xsync dec_sync dec vdd 0 sg13g2_buf_1")
    vectors = ["dec", "xdut.clk", "xdut.out_d", "xdut.out_r"]
    lines += [".save " + " ".join(vectors), ".control",
              f"tran 1p {stop:.5e} 0 {PD_PERIOD / 100:.4e}"]
    lines += write_lines(f"{name}.txt", vectors)
    return "\n".join(lines + [".endc", ".end"]) + "\n", schedule


def read_pd(work, name, conditions, schedule, vdd):
    data = read(work, f"{name}.txt")
    time_axis = data["time"]
    clock = edges.crossings(time_axis, data["xdut.clk"], vdd / 2, "rise")
    # both latch outputs fall together at first, so the decision is their split
    split = np.abs(data["xdut.out_d"] - data["xdut.out_r"])
    falls = edges.crossings(time_axis, split, vdd / 2, "rise")
    results = []
    measured = iter([start for start, skew, _ in schedule if skew is not None])
    for trim, swap, skews in conditions:
        decisions, resolve = [], []
        for skew in skews:
            start = next(measured)
            level = float(np.interp(start + 0.9 * PD_PERIOD, time_axis, data["dec"]))
            decision = int(level > vdd / 2)
            decisions.append(1 - decision if swap else decision)
            sampled = clock[(clock > start) & (clock < start + PD_PERIOD / 2)]
            resolved = falls[falls > sampled[0]] if sampled.size else np.array([])
            resolve.append(resolved[0] - sampled[0] if resolved.size else np.nan)
        results.append((np.array(decisions), np.array(resolve)))
    return results


def pd_fit(runner, env, work):
    """Flip points at trim 32 with swap 0 and 1 and at two more trims, coarse then fine."""
    vdd = float(env["SIGNOFF_VDD"])
    wide = pd_skews(0.0, 108e-12, PD_COARSE_STEP)
    coarse = [(32, 0, wide), (32, 1, wide)] + [(trim, 0, wide) for trim in PD_TRIMS]
    text, schedule = pd_deck(env, "pd_coarse", coarse)
    runner.submit("pd_coarse", text).result()
    found = [fit.flip_point(skews, decisions)[0] for (_, _, skews), (decisions, _) in
             zip(coarse, read_pd(work, "pd_coarse", coarse, schedule, vdd))]
    # The fine sweep reaches a whole coarse step past the bracket, because a flip moves by
    # several ps with the skews of the sweeps before it.
    fine = [(trim, swap, pd_skews(flip, PD_COARSE_STEP, 1e-12))
            for (trim, swap, _), flip in zip(coarse, found)]
    text, schedule = pd_deck(env, "pd_fine", fine)
    runner.submit("pd_fine", text).result()
    measured = read_pd(work, "pd_fine", fine, schedule, vdd)
    flips = [fit.flip_point(skews, decisions)[0] for (_, _, skews), (decisions, _) in
             zip(fine, measured)]
    for (trim, swap, skews), flip in zip(fine, flips):
        if not skews[0] < flip < skews[-1]:
            raise BenchError(f"detector flip at trim {trim}, swap {swap} lies outside its sweep")
    # with swap 1 the decisions were inverted, so flips[1] is the flip in fb's frame
    offset = 0.5 * (flips[0] - flips[1])
    preswap = 0.5 * (flips[0] + flips[1])
    step = fit.slope(PD_TRIMS, flips[2:])
    # a decision still open half a period after the sampling edge counts as random
    window = max(fit.metastable_window(skews, resolve, PD_PERIOD / 2)
                 for (_, swap, skews), (_, resolve) in zip(fine, measured) if swap == 0)
    return {"offset": offset, "preswap": preswap, "step": step, "window": window,
            "flips": flips}


# noise at the switching points

STAGES = {
    "cell": {"input": "cell_in", "node": "cell_out", "inverting": False,
             "probes": {"cell_mid": "cut_mid", "cell_out": "cell_out"}},
    "rx": {"input": "rx_src", "node": "rx_out", "inverting": False,
           "probes": {"rx_mid": "xrx.mid", "rx_out": "rx_out"}},
    "int": {"input": "int_in", "node": "irin0", "inverting": True,
            "probes": {"int_mid": "xint.xcell_a.mid", "int_a": "xint.a", "int_rin0": "irin0"}},
}


def noise_lines(outputs):
    """One .noise a probe, each probe a zero current source at its node."""
    lines = []
    for name, node in outputs.items():
        # the spectra are in the plot before the integrated noise
        lines += [f"noise v({node}) i{name} dec 10 {NOISE_LOW / 10:g} 20g", "setplot previous"]
        lines += write_lines(f"noise_{name}.txt", ["onoise_spectrum", "inoise_spectrum"])
    return lines


def stage_noise_deck(env, stage, band, code):
    """One stage held at its switching point, with the noise current of its nodes."""
    vdd = float(env["SIGNOFF_VDD"])
    setting = STAGES[stage]
    source, node = setting["input"], setting["node"]
    lines = preamble(env, f"{stage} noise at band {band}, code {code}", ("spice/interp.sp",),
                     options=OPTIONS + " keepopinfo", supply=True)
    lines += level_lines("c", code, 6, vdd)
    lines += band_lines(band, vdd)
    lines.append("xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac")
    if stage == "cell":
        lines += [cell_line(env, "xcut", "cell_in", "cell_out"),
                  cell_line(env, "xcut_next", "cell_out", "cell_next"),
                  "xcut_ob cell_out cell_ob vdd 0 obuf",
                  mid_alias(env, "cut_mid", "xcut")]
    elif stage == "rx":
        lines += ["rrx rx_src rx_in 50", "xrx rx_in rx_out vdd 0 rx",
                  "xrx_load rx_out rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp"]
    else:
        lines.append("xint int_in irin0 irin1 irin2 irin3 vcp vcn b0 b1 b2 vdd 0 interp")
        lines += [cell_line(env, f"xint_col{r}", f"irin{r}", f"icol{r}") for r in range(4)]
    # A slow servo holds the stage at its switching point in one operating point, where a DC
    # sweep of the input lost convergence at ff. Its loop gain is below 1e-9 from 1 kHz up, so it
    # leaves the noise alone.
    sense = f"{node} target" if setting["inverting"] else f"target {node}"
    lines += [f"vtarget target 0 {vdd / 2}", f"ehold {source} 0 hold 0 1",
              f"ghold 0 hold {sense} 1n", "chold hold 0 1k"]
    lines += [f"i{name} 0 {probe} dc 0 ac 1" for name, probe in setting["probes"].items()]
    # every .noise solves its own operating point, and keepopinfo keeps the first one's, so the
    # stage needs no op of its own
    analyses = noise_lines(setting["probes"])
    first = len(analyses) // len(setting["probes"])
    lines += [".control"] + analyses[:first]
    lines += ["setplot op1", f"let reached = v({node})", f"let input = v({source})",
              f'echo "{stage}_level = $&reached"', f'echo "{stage}_input = $&input"']
    lines += analyses[first:]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_level(text, stage, vdd):
    """The servo's operating point, which must sit at the switching point."""
    level = figure(text, f"{stage}_level")
    if abs(level - vdd / 2) > 5e-3:
        raise BenchError(f"the {stage} stage settled at {level:.4f} V, not at its switching "
                         f"point {vdd / 2:.4f} V")
    return figure(text, f"{stage}_input")


def read_noise(work, name):
    data = read(work, f"noise_{name}.txt")
    return data["frequency"], data["onoise_spectrum"] ** 2, data["inoise_spectrum"] ** 2


# impulse sensitivity: kicks on the path's nodes, one kick a wave

KICK_NODES = {"rx_mid": ("xrx.mid", "rise"), "rx_out": ("clk_rx", "fall"),
              "int_mid": ("xinterp.xcell_a.mid", "rise"), "int_a": ("xinterp.a", "fall"),
              "int_rin0": ("rin0", "rise"), "cell_mid": ("line1_mid", "fall"),
              "cell_out": ("k1", "rise")}
KICK_PERIOD = 2e-9
# Two nodes share a wave where a node between them, two stages ahead of the second, reads the
# first kick's shift alone, so each node still gets its own kicks in fewer waves.
KICK_GROUPS = (("rx_mid", "int_rin0"), ("rx_out", "cell_mid"), ("int_mid", "cell_out"),
               ("int_a",))
KICK_SPLIT = {"int_rin0": "int_mid", "cell_mid": "int_a", "cell_out": "int_rin0"}
KICK_EDGE = 100e-12
KICK_WAVES = KICK_SETTLE_WAVES + KICKS_PER_NODE * len(KICK_GROUPS) + 2
KICK_VECTORS = ["clk_in"] + [node for node, _ in KICK_NODES.values()] + ["k2"]


def kick_deck(env, band, code, stop, hook):
    """rx, interpolator and a column of line cells on the dac, with a kick source on every node.

    Each kick source holds zero with a corner at hook, which the run passes as a breakpoint.
    A source altered before hook then passes on its own corners as breakpoints, which a source
    altered without that corner would skip."""
    vdd = float(env["SIGNOFF_VDD"])
    lines = preamble(env, f"kicked path at band {band}, code {code}", ("spice/interp.sp",),
                     options=OPTIONS, supply=True)
    lines += clock_pwl("clk", "clk_in", vdd, KICK_PERIOD, stop, edge=KICK_EDGE)
    lines += level_lines("c", code, 6, vdd)
    lines += band_lines(band, vdd)
    lines += [
        "xdac c0 c1 c2 c3 c4 c5 vcp vcn vdd 0 dac",
        "xrx clk_in clk_rx vdd 0 rx",
        "xinterp clk_rx rin0 rin1 rin2 rin3 vcp vcn b0 b1 b2 vdd 0 interp",
        cell_line(env, "xline1", "rin0", "k1"),
        cell_line(env, "xline2", "k1", "k2"),
        cell_line(env, "xline3", "k2", "k3"),
        "xob1 k1 o1 vdd 0 obuf",
        "xob2 k2 o2 vdd 0 obuf",
        mid_alias(env, "line1_mid", "xline1"),
    ]
    lines += [cell_line(env, f"xcol{r}", f"rin{r}", f"col{r}") for r in range(1, 4)]
    for label, (node, _) in KICK_NODES.items():
        lines.append(f"ik_{label} 0 {node} pwl({kick_points([], stop, hook)})")
    lines.append(".save " + " ".join(KICK_VECTORS))
    return "\n".join(lines + [".end"]) + "\n"


def kick_points(kicks, stop, hook):
    """PWL text of a kick source; kicks: [(time, charge)], all after hook."""
    points = [(0.0, 0.0), (hook, 0.0)]
    for moment, charge in kicks:
        # 15 ps of full current carries the charge
        current = charge / 15e-12
        points += [(moment - 10e-12, 0.0), (moment - 5e-12, current),
                   (moment + 5e-12, current), (moment + 10e-12, 0.0)]
    points.append((stop, 0.0))
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("kicks overlap or start before the run is altered")
    return " ".join(f"{t:.7e} {v:.6e}" for t, v in points)


def wave_starts(count):
    """Falling input edges, which make the taps' rising edges."""
    return np.array([(k + 1) * KICK_PERIOD + KICK_PERIOD / 2 + KICK_EDGE / 2
                     for k in range(count)])


def kick_record(work, name, count, vdd):
    data = read(work, f"{name}.txt")
    order = list(KICK_NODES.values()) + [("k2", "rise")]
    hops = [edges.crossings(data["time"], data[node], vdd / 2, edge) for node, edge in order]
    starts = wave_starts(count)
    arrivals = {}
    for (label, _), index in zip(list(KICK_NODES.items()) + [("k2", None)], range(len(order))):
        arrivals[label] = np.array([fit.follow_wave(start, hops[:index + 1]) for start in starts])
    return data, arrivals, starts


def place_kicks(work, vdd):
    """Kick moments on every node from the last settling wave, swept across its transition."""
    data, arrivals, starts = kick_record(work, "kick_reference", KICK_SETTLE_WAVES, vdd)
    if any(value is None for values in arrivals.values() for value in values):
        raise BenchError("a wave of the unkicked path did not reach the last cell")
    offsets, crossings = {}, {}
    for label, (node, edge) in KICK_NODES.items():
        # transition from 10 to 90% in the last unkicked wave
        arrival = arrivals[label][-1]
        crossings[label] = arrival - starts[-1]
        low = edges.crossings(data["time"], data[node], 0.1 * vdd, edge)
        high = edges.crossings(data["time"], data[node], 0.9 * vdd, edge)
        first, last = (low, high) if edge == "rise" else (high, low)
        first, last = first[first < arrival], last[last > arrival]
        if not first.size or not last.size:
            raise BenchError(f"the transition of {label} is not whole before the pause")
        begin, end = first[-1], last[0]
        offsets[label] = np.linspace(begin - arrival - 0.3 * (end - begin),
                                     end - arrival + 0.3 * (end - begin), KICKS_PER_NODE)
    for upstream, downstream in (group for group in KICK_GROUPS if len(group) == 2):
        between = crossings[KICK_SPLIT[downstream]]
        if not (crossings[upstream] + offsets[upstream][-1] < between
                < crossings[downstream] + offsets[downstream][0]):
            raise BenchError(f"{KICK_SPLIT[downstream]} does not cross between the kicks on "
                             f"{upstream} and {downstream}, so they cannot share a wave")
    kicks = {label: [] for label in KICK_NODES}
    waves = {}
    wave = KICK_SETTLE_WAVES
    for group in KICK_GROUPS:
        waves[group] = list(range(wave, wave + KICKS_PER_NODE))
        for index in range(KICKS_PER_NODE):
            begin = wave_starts(wave + 1)[-1]
            for label in group:
                kicks[label].append((begin + crossings[label] + offsets[label][index],
                                     KICK_CHARGE))
            wave += 1
    return {"kicks": kicks, "offsets": offsets, "waves": waves}


def kick_fit(runner, env, work, band, code):
    """Kicks on the path's nodes in one run. The run pauses after the settling waves, whose
    last wave places the kicks, and goes on with the kick sources altered."""
    vdd = float(env["SIGNOFF_VDD"])
    stop = (KICK_WAVES + 1.5) * KICK_PERIOD + 1.5e-9
    # the last settling wave has crossed the column well before the pause
    first_kicked = wave_starts(KICK_SETTLE_WAVES + 1)[-1]
    pause, hook = first_kicked - 0.2e-9, first_kicked - 0.1e-9
    clock = clock_points(vdd, KICK_PERIOD, stop, KICK_EDGE)
    output = write_lines("kick.txt", KICK_VECTORS)
    placed = {}

    def complete():
        _, arrivals, _ = kick_record(work, "kick", KICK_WAVES, vdd)
        return all(value is not None for value in arrivals["k2"])

    def steps(session):
        session.run(f"tran 1p {stop:.5e} 0 {KICK_PERIOD / 200:.4e}", f"{pause:.6e}",
                    write_lines("kick_reference.txt", KICK_VECTORS))
        placed.update(place_kicks(work, vdd))
        session.send([f"alter @ik_{label}[pwl] = [ {kick_points(kicks, stop, hook)} ]"
                      for label, kicks in placed["kicks"].items()])
        # The last wave is unkicked and reaches k2 as late as the last settling wave, so the
        # run ends on the first clock corner past that, which is a breakpoint already.
        _, arrivals, starts = kick_record(work, "kick_reference", KICK_SETTLE_WAVES, vdd)
        end = wave_starts(KICK_WAVES)[-1] + arrivals["k2"][-1] - starts[-1]
        for corner in corners_after(clock, end, stop):
            session.run("resume", past_corner(corner), output)
            if complete():
                break
        else:
            session.run("resume", None, output)
        session.send(['echo "kick_done = 1"'])

    runner.submit_session("kick", kick_deck(env, band, code, stop, hook), steps).result()
    return kick_sensitivities(work, vdd, placed)


def kick_sensitivities(work, vdd, placed):
    """Kick moments and sensitivities of every node from the kicked run, with the unkicked
    delay to the end of the path."""
    offsets, waves = placed["offsets"], placed["waves"]
    _, arrivals, starts = kick_record(work, "kick", KICK_WAVES, vdd)
    plain = [KICK_SETTLE_WAVES - 1, KICK_WAVES - 2, KICK_WAVES - 1]

    def shifts(label, chosen):
        """Delays to a node in the chosen waves, and the unkicked delay there, which still
        drifts a little and so is interpolated across the kicked waves."""
        delays = arrivals[label] - starts
        if np.any([value is None for value in delays]):
            raise BenchError("a kicked wave did not reach the last cell")
        delays = delays.astype(float)
        if np.ptp(delays[plain]) > 0.5e-12:
            raise BenchError(f"unkicked waves differ by {np.ptp(delays[plain]) * 1e12:.2f} ps "
                             f"at {label}, the path has not settled")
        return delays[chosen], np.interp(chosen, plain, delays[plain])

    sensitivity, moments = {}, {}
    for group in KICK_GROUPS:
        chosen = waves[group]
        kicked, reference = shifts("k2", chosen)
        if len(group) == 1:
            sensitivity[group[0]] = noise.kick_sensitivity(kicked, reference, KICK_CHARGE)
            moments[group[0]] = offsets[group[0]]
            continue
        upstream, downstream = group
        early_kicked, early_reference = shifts(KICK_SPLIT[downstream], chosen)
        end_shift, early = kicked - reference, early_kicked - early_reference
        sensitivity[upstream], sensitivity[downstream] = noise.paired_sensitivity(
            end_shift, early, KICK_CHARGE)
        moments[upstream] = offsets[upstream]
        # the upstream kick delays the downstream transition, so the downstream kick lands
        # that much earlier on it
        moments[downstream] = offsets[downstream] - early
    delays = (arrivals["k2"] - starts)[plain].astype(float)
    return moments, sensitivity, float(np.mean(delays))


# At its switching point a stage's second node also carries the first node's noise, amplified
# by the stage's gain, which the first node's own kicks already count. Above 5 GHz that part has
# rolled off, so a second node takes its first node's spectrum scaled by their ratio there.
FIRST_NODE = {"cell_out": "cell_mid", "rx_out": "rx_mid", "int_a": "int_mid",
              "int_rin0": "int_mid"}


def own_current(work, label):
    freq, _, current = read_noise(work, label)
    first = FIRST_NODE.get(label)
    if first is None:
        return freq, current
    freq_first, _, current_first = read_noise(work, first)
    ratio = (noise.white_level(freq, current, 5e9, 2e10)
             / noise.white_level(freq_first, current_first, 5e9, 2e10))
    return freq_first, current_first * ratio


CELL_NODES = ("cell_mid", "cell_out")
RX_INTERP_NODES = ("rx_mid", "rx_out", "int_mid", "int_a", "int_rin0")
ROW_CELLS = 10


def node_noise(work, label, moments, sensitivity, corner):
    """One node's per-edge jitter from its white noise current (s rms), its delay per steady
    current (s/A), and the spectrum of the current above the white level with the high-pass
    that acts on it."""
    freq, current = own_current(work, label)
    white = noise.white_level(freq, current, 200e6, 2e9)
    flat = np.full_like(moments[label], white)
    edge = noise.edge_jitter(moments[label], sensitivity[label], flat)
    excess = np.clip(current - white, 0.0, None)
    slow = abs(noise.slow_sensitivity(moments[label], sensitivity[label]))
    highpass = corner if label.startswith("cell") else 0.0
    return {"edge": edge, "slow": slow, "freq": freq, "excess": excess, "highpass": highpass}


def bias_gains(lock, dac_sweep, table):
    """Delay of tap (0, 9) per volt on vcp and on vcn (s/V) near the lock code; table in ps."""
    band, code = lock
    vcp_all, vcn_all = dac_sweep
    low, high = max(code - 2, 0), min(code + 2, CODES - 1)
    span_slope = (table[band][high] - table[band][low]) / (high - low) * 1e-12
    path = 11.0 / 8.0
    gains = {}
    for name, values in (("vcp", vcp_all), ("vcn", vcn_all)):
        slope_v = (values[high] - values[low]) / (high - low)
        if abs(slope_v) < 1e-6:
            raise BenchError(f"{name} does not move with code near code {code}")
        # each bias line carries half of a code step's delay
        gains[name] = path * span_slope / (2 * abs(slope_v))
    return gains


def jitter(work, moments, sensitivity, lock, dac_sweep, table, frequency):
    """Random-jitter estimate at tap (0, 9), with its parts."""
    corner = noise.loop_corner(frequency)
    nyquist = frequency / 2
    node_edge, node_slow = {}, {}
    for label in KICK_NODES:
        node = node_noise(work, label, moments, sensitivity, corner)
        node_edge[label] = node["edge"]
        node_slow[label] = node["slow"] * noise.psd_rms(node["freq"], node["excess"], NOISE_LOW,
                                                        nyquist, node["highpass"])

    def part(labels):
        return noise.combine([node_edge[label] for label in labels]
                             + [node_slow[label] for label in labels])

    cell = part(CELL_NODES)
    # every one of the ten cells in row 0 adds its own, with no credit for averaging
    cells = cell * np.sqrt(ROW_CELLS)
    rx_interp = part(RX_INTERP_NODES)

    parts = []
    for name, gain in bias_gains(lock, dac_sweep, table).items():
        freq, voltage, _ = read_noise(work, name)
        parts.append(gain * noise.psd_rms(freq, voltage, NOISE_LOW, nyquist, corner))
    # the two lines share the reference, so their parts add, not in quadrature
    bias = float(sum(parts))
    total = noise.combine([cells, bias, rx_interp])
    return {"cells": cells, "bias": bias, "rx_interp": rx_interp, "total": total,
            "cell_edge": cell, "corner": corner}


# span table and lock points

def span_table(chain, path_points, dac_sweep):
    """Span of tap (0, 9) against code in every band (s), with the scale's offset and gain."""
    vcp_all, vcn_all = dac_sweep
    coordinate = fit.bias_coordinate(vcp_all, vcn_all)
    chain_all = np.array([fit.span_against_code(CHAIN_CODES, chain[band], coordinate)
                          for band in range(BANDS)])
    x = [chain_all[band, code] for band, code in SCALE_POINTS]
    y = [path_points[(band, code)] for band, code in SCALE_POINTS]
    offset, gain, _ = fit.affine(x, y)
    return offset + gain * chain_all, offset, gain


def sorted_pairs(coordinate, chain, band):
    x = coordinate[list(CHAIN_CODES)]
    order = np.argsort(x)
    return x[order], chain[band][order]


def check_table(table):
    for band in range(BANDS):
        fall = fit.largest_fall(table[band])
        if fall > 0:
            raise BenchError(f"span falls by {fall * 1e12:.2f} ps with code in band {band}")


def lock_point(table, period):
    """Band and code the band search settles on, the lowest band locking at code 55 or
    below; None where no band does."""
    for band, row in enumerate(table):
        if row[0] <= period <= row[55]:
            code = int(np.searchsorted(row, period))
            return band, min(max(code, 1), CODES - 1)
    return None


def nearest_point(table, period):
    """Band and code whose span lies nearest to the period."""
    distance = np.abs(np.asarray(table) - period)
    band, code = np.unravel_index(np.argmin(distance), distance.shape)
    return int(band), int(max(code, 1))


def jitter_point(table):
    """Band and code of the jitter estimate, and whether a band locks at JITTER_FREQUENCY;
    where none does, the span nearest to its period stands in."""
    lock = lock_point(table, 1.0 / JITTER_FREQUENCY)
    if lock is not None:
        return lock, True
    return nearest_point(table, 1.0 / JITTER_FREQUENCY), False


def worst_step(table, low_hz=250e6, high_hz=500e6, points=251):
    """Largest code step at the lock point of any frequency in range, as a share of T,
    and the frequencies where no band locks."""
    worst, where, holes = 0.0, None, []
    for frequency in np.linspace(low_hz, high_hz, points):
        period = 1.0 / frequency
        point = lock_point(table, period)
        if point is None:
            holes.append(frequency)
            continue
        band, code = point
        row = table[band]
        step = max(row[code] - row[code - 1], row[min(code + 1, CODES - 1)] - row[code])
        if step / period > worst:
            worst, where = step / period, (frequency, band, code)
    return worst, where, holes


def band_edges(table):
    """Frequencies of every band's codes 0 and 63."""
    return sorted({1.0 / table[band][code] for band in range(BANDS) for code in (0, CODES - 1)})


# model runs

def start_cases(max_updates):
    cases = []
    for frequency in PRESET_FREQUENCIES:
        for band in range(BANDS):
            for code in range(CODES):
                cases.append({"name": f"preset_{frequency / 1e6:.0f}_b{band}_c{code}",
                              "mode": "preset", "freq_hz": frequency, "band": band,
                              "code": code, "trim": 32, "bias_code": code,
                              "start": "test_start", "max_updates": max_updates,
                              "seed": band * CODES + code})
    return cases


def edge_frequencies(table):
    """Just below and above every band edge inside the lock range."""
    chosen = []
    for edge in band_edges(table):
        for factor in (0.995, 1.005):
            frequency = edge * factor
            if 250e6 <= frequency <= 500e6:
                chosen.append(frequency)
    return chosen


def auto_case(frequency, max_updates, state=None):
    name = f"auto_{frequency / 1e6:.3f}"
    case = {"name": name, "mode": "auto", "freq_hz": frequency, "start": "rst_n",
            "pclk_hz": 10e6, "max_updates": max_updates, "seed": 1}
    if state is not None:
        band, code = state
        case.update({"name": f"{name}_b{band}_c{code}", "bias_band": band, "bias_code": code,
                     "bias_start": "running"})
    return case


class CountingRandom(random.Random):
    """The plant's generator, counting its draws, which only the detector's window makes."""

    def __init__(self, seed):
        super().__init__(seed)
        self.draws = 0

    def random(self):
        self.draws += 1
        return super().random()


def replay(params, case, result, trace=None):
    """The plant's drive at each update of a case, given the logic's states of a trace.

    Follows the testbench's update loop. Returns the drives as (dec, pattern, error) and the
    count of random draws."""
    trace = result["trace"] if trace is None else trace
    plant = Plant(params, case["bias_code"], case["bias_band"], case["seed"])
    plant.rng = CountingRandom(case["seed"])
    period_ps = 1e12 / case["freq_hz"]
    _, _, trim, swap = result["first_state"]
    drives = [plant.edge(result["release_ns"] + 3 * period_ps / 1000.0, period_ps, trim, swap)]
    following = False
    for row in trace:
        rise_ns, code, band, trim, swap = row[:5]
        start_ns = max(rise_ns, plant.bias.now_ns)
        following = following or bool(int(row[8]) & RUNNING)
        if following:
            plant.set_code(start_ns, code, band)
        edge_ns = max(rise_ns + DECISION_EDGE * period_ps / 1000.0, start_ns)
        drives.append(plant.edge(edge_ns, period_ps, trim, swap))
    return drives, plant.rng.draws


def first_drive(params, frequency, first_state, state):
    """dec and pattern that a bias state presents before the sequencer runs, None inside the
    detector's window."""
    band, code = state
    _, _, trim, swap = first_state
    plant = Plant(params, code, band, 1)
    plant.rng = CountingRandom(1)
    dec, pattern, _ = plant.edge(0.0, 1e12 / frequency, trim, swap)
    return None if plant.rng.draws else (dec, pattern)


def model_runs(params, frequencies, work):
    from model.harness import run_cases

    began = time.monotonic()
    presets = start_cases(PRESET_UPDATES)
    full = [auto_case(frequency, FULL_UPDATES) for frequency in frequencies]
    first = run_cases(params, presets + full, work / "model_runs")
    results = {"presets": first[:len(presets)], "full": first[len(presets):]}
    print(f"model bench: {len(presets)} presets and {len(full)} auto cases took "
          f"{time.monotonic() - began:.0f} s", file=sys.stderr)

    # Bias starting states. Auto mode holds band 0 and code 0 for 16 updates once the
    # sequencer runs, and the bias step settles well inside them, so a bias starting state runs
    # only to the end of that settle. Where its last settle update matches the full run's in
    # state and error, every later update is the full run's too, because the model's bias then
    # holds no trace of its start, and the full run's lock time stands for it.
    # The logic sees a starting state only through the plant's dec and pattern. One state of
    # every group that presents the same drive before the sequencer runs goes through the
    # logic, and the others are replayed on its states, where each drive must come out equal
    # to the one simulated. A state that differs or draws inside the window runs in the logic
    # itself.
    began = time.monotonic()
    states = [(band, code) for band in range(BANDS) for code in range(CODES)]
    groups = {}
    for frequency, base in zip(frequencies, results["full"]):
        for state in states:
            drive = first_drive(params, frequency, base["first_state"], state)
            key = (frequency, drive) if drive is not None else (frequency, state)
            groups.setdefault(key, []).append(auto_case(frequency, SETTLE_UPDATES, state))
    leaders = [members[0] for members in groups.values()]
    simulated = {result["name"]: result
                 for result in run_cases(params, leaders, work / "model_runs", build=False)}
    bias, again = [], []
    for members in groups.values():
        leader = simulated[members[0]["name"]]
        bias.append(leader)
        last = settle_index(leader["trace"])
        if last is None:
            again += members[1:]
            continue
        # only the updates up to the end of the settle are judged, so only they are replayed
        trace = leader["trace"][:last + 1]
        drives, draws = replay(params, members[0], leader, trace)
        if [(row[6], round(row[5], 3)) for row in trace] != \
                [(dec, round(error, 3)) for dec, _, error in drives[1:]]:
            raise BenchError(f"the replay of {leader['name']} does not match its simulation")
        for case in members[1:]:
            own, own_draws = replay(params, case, leader, trace)
            same = [drive[:2] for drive in own] == [drive[:2] for drive in drives]
            if draws or own_draws or not same:
                again.append(case)
                continue
            rows = [row[:5] + [round(error, 3), dec] + row[7:]
                    for row, (dec, _, error) in zip(trace, own[1:])]
            bias.append(dict(leader, name=case["name"], trace=rows))
    if again:
        bias += run_cases(params, again, work / "model_runs", build=False)
    results["bias"] = bias
    print(f"model bench: {len(bias)} bias states, {len(leaders)} leaders and {len(again)} more "
          f"in the logic, took {time.monotonic() - began:.0f} s", file=sys.stderr)
    return results


RUNNING = 1 << 8


def settle_index(trace):
    """Index of the last update of the 16-update settle after the sequencer starts running."""
    running = [i for i, row in enumerate(trace) if int(row[8]) & RUNNING]
    if not running or running[0] + 15 >= len(trace):
        return None
    return running[0] + 15


def settle_row(trace):
    index = settle_index(trace)
    return None if index is None else trace[index]


def judge_runs(results, full_updates):
    """Failed starts, worst lock time in reference cycles, and bias states that still show."""
    failed = [result["name"] for name in ("presets", "full") for result in results[name]
              if not result["locked"] or result["multiple"] != 1]
    worst = 0
    for result in results["full"]:
        cycles = result["lock_cycles"]
        # a run that never locked counts as longer than it ran
        worst = max(worst, cycles if cycles >= 0 else 8 * full_updates + 1)
    full = {result["name"]: result for result in results["full"]}
    still = []
    for result in results["bias"]:
        own = settle_row(result["trace"])
        base = full[result["name"].rsplit("_b", 1)[0]]
        # one session runs every case, so times count from each case's own release
        moment = None if own is None else own[0] - result["release_ns"]
        match = [row for row in base["trace"] if moment is not None
                 and abs(row[0] - base["release_ns"] - moment) < 1e-3]
        if (own is None or not match or list(match[0][1:5]) != list(own[1:5])
                or abs(match[0][5] - own[5]) > 0.01):
            still.append(result["name"])
    return failed, worst, still


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fits-only", action="store_true",
                        help="fit and print the parameters without the model runs")
    args = parser.parse_args(argv)
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    work = pathlib.Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    runner = Runner(work)
    began = time.monotonic()
    cpu_began = os.times()

    # fits that need nothing else
    chain_job = submit_chain(runner, env, work)
    dac_job = runner.submit("dac", dac_deck(env))
    orchestration = concurrent.futures.ThreadPoolExecutor(max_workers=2)
    pd_job = orchestration.submit(pd_fit, runner, env, work)

    dac_job.result()
    dac_sweep = read_dac(work)
    chain_job.result()
    chain = read_chain(work, vdd)
    coordinate = fit.bias_coordinate(*dac_sweep)
    points = []
    for band, code in SCALE_POINTS:
        estimate = 8 * float(np.interp(coordinate[code], *sorted_pairs(coordinate, chain, band)))
        # clock the whole path near its own lock frequency, since its bias load depends on it
        period = min(max(estimate, 1.6e-9), 4.5e-9)
        points.append((band, code, period, estimate))
    submit_paths(runner, env, work, points).result()
    path_points, path_drift = {}, {}
    for band, code in SCALE_POINTS:
        path_points[(band, code)], path_drift[(band, code)] = read_path(work, band, code, vdd)
    table, offset, gain = span_table(chain, path_points, dac_sweep)
    check_table(table)
    lock, locks = jitter_point(table)
    if not locks:
        print(f"model bench: no band locks at {JITTER_FREQUENCY / 1e6:.0f} MHz, the jitter is "
              f"estimated at band {lock[0]}, code {lock[1]}", file=sys.stderr)

    kick_job = orchestration.submit(kick_fit, runner, env, work, *lock)
    bias_job = runner.submit("bias", bias_deck(env, *lock))
    noise_jobs = {stage: runner.submit(f"noise_{stage}", stage_noise_deck(env, stage, *lock))
                  for stage in STAGES}
    bias_job.result()
    step = read_bias(work)
    detector = pd_job.result()
    inputs = {stage: check_level(noise_jobs[stage].result(), stage, vdd) for stage in STAGES}
    moments, sensitivity, _ = kick_job.result()
    rj = jitter(work, moments, sensitivity, lock, dac_sweep, table * 1e12,
                JITTER_FREQUENCY)
    fit_seconds = sum(os.times()[:4]) - sum(cpu_began[:4])

    params = {
        "run": f"model bench, {env['SIGNOFF_CORNER']}, {matrix_view(env)} matrix",
        "span_ps": [[float(value * 1e12) for value in row] for row in table],
        "bias_step": step,
        "pd_offset_ps": detector["offset"] * 1e12,
        "pd_trim_step_ps": detector["step"] * 1e12,
        "pd_window_ps": detector["window"] * 1e12,
        "phase_error_ps": [0.0] * 32,
        "duty": 0.5,
    }
    (work / "params.json").write_text(json.dumps(params, indent=1))

    for band in range(BANDS):
        for code in (0, 8, 55, 63):
            print(f"span_b{band}_c{code}_ps = {table[band][code] * 1e12:.1f}")
    share, where, holes = worst_step(table)
    print(f"code_step_share_t = {share:.5f}")
    if where:
        print(f"code_step_worst_mhz = {where[0] / 1e6:.1f}")
        print(f"code_step_worst_band = {where[1]}")
        print(f"code_step_worst_code = {where[2]}")
    print(f"lock_holes = {len(holes)}")
    if holes:
        print(f"model bench: no band locks at {len(holes)} of 251 frequencies from "
              f"{min(holes) / 1e6:.0f} to {max(holes) / 1e6:.0f} MHz", file=sys.stderr)
    print(f"span_scale_offset_ps = {offset * 1e12:.1f}")
    print(f"span_scale_gain = {gain:.4f}")
    for (band, code), value in path_points.items():
        print(f"path_b{band}_c{code}_ps = {value * 1e12:.1f}")
        print(f"path_b{band}_c{code}_last_step_ps = {path_drift[(band, code)] * 1e12:.1f}")
    print(f"bias_tau_ns = {fit.time_constant(step):.2f}")
    print(f"pd_offset_ps = {params['pd_offset_ps']:.2f}")
    print(f"pd_preswap_ps = {detector['preswap'] * 1e12:.2f}")
    print(f"pd_trim_step_ps = {params['pd_trim_step_ps']:.3f}")
    print(f"pd_window_ps = {params['pd_window_ps']:.3g}")
    for stage, level in inputs.items():
        print(f"{stage}_switch_v = {level:.6f}")
    print(f"rj_lock_band = {lock[0]}")
    print(f"rj_lock_code = {lock[1]}")
    print(f"rj_cells_ps = {rj['cells'] * 1e12:.3f}")
    print(f"rj_bias_ps = {rj['bias'] * 1e12:.3f}")
    print(f"rj_rx_interp_ps = {rj['rx_interp'] * 1e12:.3f}")
    print(f"rj_rms_ps = {rj['total'] * 1e12:.3f}")
    print("rj_rms_ps is an estimate from .noise at the switching points and kick sensitivities, "
          "not a noise transient")
    print(f"fit_cpu_s = {fit_seconds:.0f}")
    for name in sorted(runner.wall):
        print(f"model bench: {name} {runner.wall[name]:.1f} s wall", file=sys.stderr)
    if args.fits_only:
        return 0

    model_began = time.monotonic()
    frequencies = list(PRESET_FREQUENCIES) + edge_frequencies(table)
    results = model_runs(params, frequencies, work)
    failed, worst, unsettled = judge_runs(results, FULL_UPDATES)
    for name in failed[:20]:
        print(f"model bench: failed start {name}", file=sys.stderr)
    for name in unsettled[:20]:
        print(f"model bench: bias state {name} still shows after the settle", file=sys.stderr)
    counted = sum(len(results[name]) for name in ("presets", "full"))
    print(f"start_cases = {len(results['presets'])}")
    print(f"auto_cases = {counted - len(results['presets'])}")
    print(f"failed_starts = {len(failed) + len(unsettled)}")
    print(f"lock_cycles = {worst}")
    spent = os.times()
    # the ngspice runs and the simulator of the model runs are children of this process
    cpu = sum(spent[:4]) - sum(cpu_began[:4])
    print(f"model_cpu_s = {cpu - fit_seconds:.0f}")
    print(f"model_wall_s = {time.monotonic() - model_began:.0f}")
    print(f"bench_wall_s = {time.monotonic() - began:.0f}")
    print(f"bench_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    # fit, noise, measure and harness errors are all ValueError or RuntimeError
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
