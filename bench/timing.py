#!/usr/bin/env python3
"""Injection timing after calibration: refd against the ring's injected fb edge at the detector."""

import contextlib
import json
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection_runs as runs  # noqa: E402
import presets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import timing  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
N_VALUES = (12, 8)
N_CODE = {8: 0, 10: 1, 12: 2}
BAND_NETS = [f"band{i}" for i in range(4)]
FINE_NETS = [f"fine{i}" for i in range(8)]
COARSE_NETS = [f"c{i}" for i in range(5)]
DFINE_NETS = [f"f{i}" for i in range(6)]
SCAN_BANDS = (0, 3, 6, 9, 12, 15)
GAIN_BAND = 6
GAIN_CODES = (64, 192)
MID_FINE = 128
# scan points from the operating point, frequency after the first few nanoseconds
SCAN_STOP = 9e-9
SCAN_SETTLE = 3e-9
# the settled start: coarse steps, then fine steps, frequency over the last window against the window
# before
START_COARSE = 30e-9
START_FINE = 40e-9
START_WINDOW = 20e-9
START_DRIFT_PCT = 0.05
# The top level's blocks in the order that the timing deck instantiates them. A mismatch sample is drawn
# device by device in deck order, so the free-running runs, which hold the first three, and the
# injection-locked run, which holds all but the detector, draw the same devices as the timing deck.
ORDER = ("xbias", "xdco", "xob", "xpg", "xdcdl", "xpgrep", "xobrep", "xpd")
# the divider's clock input with its wire, 11 to 12 fC an edge at 1.8 V in a run of the divider alone
DIVIDER_INPUT = "6.5f"
BLOCKS = ("bias", "dco", "pulsegen", "dcdl", "bbpd", "divider", "outbuf")
# Injection-locked runs: the first pulse lands RING_AFTER_INJ before a rising ring edge of the settled
# state, near the extracted ring's lock point at the typical corner, and no earlier than EARLIEST. Each cycle
# ends LOCK_CYCLE_END before the next reference source edge. At least LOCK_MIN cycles, until the injected fb
# edge of the last LOCK_HELD cycles stays within LOCK_TOLERANCE of the last one's place after inj's rise.
# Three cycles held at the turn of an edge that overshot and went on drifting (ss_125C_1v71, sample 3).
RING_AFTER_INJ = 90e-12
EARLIEST = 0.5e-9
LOCK_CYCLE_END = 0.6e-9
LOCK_MIN = 4
LOCK_HELD = 4
LOCK_LIMIT = 16
LOCK_TOLERANCE = 1.5e-12
# the timing deck's decisions start once the edge moves less than LOCK_TOLERANCE a cycle, and none may
# see it move by HOLD_TOLERANCE or more
HOLD_TOLERANCE = 3e-12
# timing deck: first reference edge, and where each cycle ends: just before the next edge, when the logic
# moves the codes, because then the rising edge has not reached tap 0 and the low taps are all low
FIRST_EDGE = 0.5e-9
CYCLE_END = 0.2e-9
# the delay line's fine step is measured on this tap, at fine 0 and 63
LSB_TAP = 0
# the reference path's own run, to place the locked run's first pulse
DELAY_RUN = 8e-9
DECISIONS = 12
WORKERS = 2
TAPS = [f"v(xtop.xdcdl.tap{tap})" for tap in range(32)]
PROBES = ["v(ref)", "v(refd)", "v(fb)", "v(inj)", "v(early)", "v(xtop.refi)"] + TAPS
# nodes that a source drives, never given an initial condition
DRIVEN = re.compile(r"^(vdd|vdda|enable|en_pd|en_short|refsrc|ref|band\d|fine\d|width\d)$")
PRINT = threading.Lock()
# the ngspice processes of this bench, pipe-mode sessions included
PROCESSES = threading.BoundedSemaphore(int(os.environ.get("AGORIA_SPICE_PROCESSES", "2")))


def say(text):
    with PRINT:
        print(text, flush=True)


# Decks

def top_ports():
    text = (spicerun.ROOT / "spice/agoria.spice").read_text()
    match = re.search(r"^\.subckt\s+agoria\s+(.*?)\n(?!\+)", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError("no agoria subcircuit in the top level")
    return match.group(1).replace("\n+", " ").split()


def timing_top():
    """The top level's blocks in the bench's order, with its wire loads, and the divider's clock input in
    place of the divider, which the timing row does not use."""
    body = presets.top_lines()
    blocks = [line for line in body if presets.nets_of(line) and line.split()[-1] in BLOCKS]
    names = {line.split()[0].lower() for line in blocks}
    if names != set(ORDER) | {"xdiv"}:
        raise SimulationError(f"the top level's blocks {sorted(names)} differ from the bench's "
                              f"{sorted(set(ORDER) | {'xdiv'})}")
    loads = [line for line in body if line not in blocks]
    return [f".subckt timing_top {' '.join(top_ports())}", *[presets.instance(body, name) for name in ORDER],
            *loads, "* the divider's clock input", f"cdiv fb vss {DIVIDER_INPUT}", ".ends timing_top"]


def ring_core():
    """Bias, DCO and output buffer of the top level, under its instance names and in the timing deck's order."""
    body = presets.top_lines()
    used = [presets.instance(body, name) for name in ORDER[:3]]
    return [f".subckt ring_core vdd vss enable settle {' '.join(BAND_NETS + FINE_NETS)} rep_inj clk_out fb", *used,
            "* the pulse generators' outputs at rest", "rinj inj vss 1k", "rinj_pd inj_pd vss 1k",
            "* divider, detector and wire on fb", "cfb fb vss 25f", ".ends ring_core"]


def ring_lock():
    """The top level's blocks but the detector, in the timing deck's order, so with the same mismatch,
    with the loads of their nets and the detector's and the divider's inputs as their gate loads. The
    locked ring then carries every load and disturbance that it carries in the timing deck."""
    body = presets.top_lines()
    used = [presets.instance(body, name) for name in ORDER[:-1]]
    nets = {net for line in used for net in presets.nets_of(line)} | {"vss"}
    loads = [line for line in body if line not in used and line.split()[0].lower() not in ORDER + ("xdiv",)
             and set(presets.nets_of(line) if line.lower().startswith("x") else line.split()[1:3]) <= nets]
    ports = ["vdd", "vss", "ref", "enable", "settle", *BAND_NETS, *FINE_NETS, *COARSE_NETS, *DFINE_NETS, "width0",
             "width1", "en_short", "en_pd", "stretch", "clk_out", "fb", "inj", "refd"]
    return [f".subckt ring_lock {' '.join(ports)}", *used, *loads,
            "* the detector's inputs on fb, refd and repinj, and the divider's clock input",
            "cfb_detector fb vss 3f", "crefd_detector refd vss 3f", "crepinj_detector repinj vss 3f",
            f"cdiv fb vss {DIVIDER_INPUT}", ".ends ring_lock"]


def core_lines(corner, codes, title):
    """The ring core as the deck's first instance, with the top level's loads on its outputs."""
    return [
        f"* {title}", *spicerun.includes(corner, top=False, kit_cells=True),
        f"xtop vdda 0 enable 0 {' '.join(BAND_NETS + FINE_NETS)} 0 clk_out fb ring_core", *ring_core(),
        "vdda vdda 0 {vdd}",
        "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], corner.vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], corner.vdd),
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    ]


def initial_lines(state):
    presets.check_stored(state, "xtop.xdco.", "the timing bench's stored state")
    return runs.initial_lines({node: value for node, value in state.items() if not DRIVEN.match(node)})


def carried(state, band_from, band_to):
    """A ring state for other codes: without the nodes that the codes set, and with the band plates that
    change state started from a plate that stays in the new state (see injection_runs.carried)."""
    local = {node[len("xtop.xdco."):]: value for node, value in state.items() if node.startswith("xtop.xdco.")}
    moved = runs.carried({f"xdco.{node}": value for node, value in local.items()}, band_from, band_to)
    others = {node: value for node, value in state.items() if not node.startswith("xtop.xdco.")
              and not runs.CODE_NODES.match(node)}
    return {**others, **{f"xtop.{node}": value for node, value in moved.items()}}


# Runs

def run(deck_text, folder, name):
    with PROCESSES:
        return runs.run(deck_text, folder, name)


def scan(corner, folder):
    """Free-running frequency at each scan point, from the operating point, in one process."""
    points = [(band, MID_FINE) for band in SCAN_BANDS] + [(GAIN_BAND, code) for code in GAIN_CODES]
    lines = core_lines(corner, {"band": points[0][0], "fine": points[0][1]}, "Band scan")
    lines += [f".ic v(xtop.out000)=0 v(xtop.out180)={corner.vdd}"]
    commands = []
    for index, (band, fine) in enumerate(points):
        commands += spicerun.alter_codes("band", BAND_NETS, band, corner.vdd)
        commands += spicerun.alter_codes("fine", FINE_NETS, fine, corner.vdd)
        commands += [f"tran 20p {SCAN_STOP:.4g} 0 20p", f"wrdata point{index}.dat v(fb)", "destroy all"]
    cpu = run("\n".join(lines + runs.control(commands)) + "\n", folder, "scan")
    found = []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"point{index}.dat")
        found.append(measure.frequency(data["time"], data["v(fb)"], corner.vdd / 2, settle=SCAN_SETTLE))
    bands = dict(zip(SCAN_BANDS, found[:len(SCAN_BANDS)]))
    gain = (found[-1] / found[-2] - 1) / (GAIN_CODES[1] - GAIN_CODES[0])
    if gain <= 0:
        raise SimulationError("the fine code does not raise the frequency")
    return bands, gain, cpu


def codes_for(n, bands, gain):
    """Band and fine code near N f_ref, from the band scan and the fine code's gain. Below the slowest
    scanned band the fine code reaches further."""
    target = n * F_REF
    order = sorted(bands)
    logf = np.log([bands[band] for band in order])
    if np.any(np.diff(logf) >= 0):
        raise SimulationError(f"the band scan is not monotonic: {bands}")
    band = int(round(np.interp(-np.log(target), -logf, order)))
    estimate = float(np.exp(np.interp(band, order, logf)))
    fine = int(round(MID_FINE + (target / estimate - 1) / gain))
    if not 0 <= fine <= 255:
        raise SimulationError(f"N = {n}: band {band} needs fine code {fine} ({bands})")
    return {"band": band, "fine": fine}


def scanned(bands, gain, codes):
    order = sorted(bands)
    estimate = float(np.exp(np.interp(codes["band"], order, np.log([bands[band] for band in order]))))
    return estimate * (1 + (codes["fine"] - MID_FINE) * gain)


def settled_start(corner, folder, bands, gain, n):
    """A free-running ring at N settled from a kick. A first run with coarse steps reads the ring at the
    scan's codes; the codes move by its error against the scan, and a second such run and a run at fine
    steps settle the ring there, floating band plates included, so that the runs at N start close to
    their own codes. The source gate needs no hold: it starts at vbp from the operating point and its
    filter (about 22 us) keeps it there over these runs. Returns the state, its codes and frequency, the
    scan's error and the frequency's drift."""
    step = 3 * runs.step_for(n)
    codes = codes_for(n, bands, gain)
    lines = core_lines(corner, codes, "Free-running ring from a kick")
    lines += [f".ic v(xtop.out000)=0 v(xtop.out180)={corner.vdd}"]
    lines += runs.control([f"tran {step:.4g} {START_COARSE:.6g} {START_COARSE - START_WINDOW - 1e-9:.6g} {step:.4g}",
                           "wrdata kick.dat v(fb)", "wrnodev kick.ic"])
    cpu = run("\n".join(lines) + "\n", folder, "kick")
    data = measure.read_wrdata(folder / "kick.dat")
    ratio = measure.frequency(data["time"], data["v(fb)"], corner.vdd / 2,
                              settle=START_COARSE - START_WINDOW) / scanned(bands, gain, codes)
    moved = codes_for(n, {band: f * ratio for band, f in bands.items()}, gain)
    state = carried(runs.read_nodes(folder / "kick.ic"), codes["band"], moved["band"])
    codes = moved

    lines = core_lines(corner, codes, "Free-running ring at new codes")
    lines += initial_lines(state)
    lines += runs.control([f"tran {step:.4g} {START_COARSE:.6g} {START_COARSE - 0.5e-9:.6g} {step:.4g}",
                           "wrnodev coarse.ic"])
    cpu += run("\n".join(lines) + "\n", folder, "coarse")
    step = runs.step_for(n)
    lines = core_lines(corner, codes, "Settled free-running ring")
    lines += initial_lines(runs.read_nodes(folder / "coarse.ic"))
    lines += runs.control([f"tran {step:.4g} {START_FINE:.6g} {START_FINE - 2 * START_WINDOW - 1e-9:.6g} {step:.4g}",
                           "wrdata fine.dat v(fb) v(xtop.out000) v(xtop.out180)", "wrnodev fine.ic"])
    cpu += run("\n".join(lines) + "\n", folder, "fine")
    data = measure.read_wrdata(folder / "fine.dat")
    t, v = data["time"], data["v(fb)"]
    late = measure.frequency(t, v, corner.vdd / 2, settle=START_FINE - START_WINDOW)
    early_part = t <= START_FINE - START_WINDOW
    early = measure.frequency(t[early_part], v[early_part], corner.vdd / 2, settle=START_FINE - 2 * START_WINDOW)
    drift = 100 * (late / early - 1)
    if abs(drift) > START_DRIFT_PCT:
        raise SimulationError(f"the free-running ring drifts {drift:+.3f} % between its last two windows")
    state = runs.read_nodes(folder / "fine.ic")
    if sum(node.startswith("xtop.out") for node in state) != 6:
        raise SimulationError("the settled state lacks ring nodes")
    fb = measure.edges(t, v, corner.vdd / 2)
    ring = measure.edges(t, data["v(xtop.out000)"] - data["v(xtop.out180)"], 0.0)
    ring = ring[ring < fb[-1]][-5:]
    buffer_delay = float(np.mean([fb[fb > edge][0] - edge for edge in ring]))
    return {"state": state, "codes": codes, "f_hz": late, "drift_pct": drift, "cpu_s": cpu,
            "kick_ratio": ratio, "ratio": late / scanned(bands, gain, codes), "buffer_delay": buffer_delay,
            "next_fb": float(fb[-1] + 1 / late - t[-1])}


def delay_line(corner, folder):
    """The reference path on its own: the timing deck's reference buffer, the delay line and the injection
    pulse generator with their loads, from the reference source's edge to inj's rise. The deck draws its
    own mismatch, so the figure only places the locked run's first pulse."""
    vdd = corner.vdd
    lines = [
        "* Reference path on its own", *spicerun.includes(corner, top=False, kit_cells=True),
        "xtop vdda 0 ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi dcdl",
        "xpg vdda 0 refi width0 width0 0 vdda 0 inj injb inj_pd pulsegen", "cinj inj 0 30f", "cinj_pd inj_pd 0 26f",
        "* the replica pulse generator's input and the wire on refi, the detector's clock input and the wire on refd",
        "crefi refi 0 27f", "crefd refd 0 19f",
        "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "vwidth width0 0 dc 0",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        *spicerun.code_sources("c", COARSE_NETS, LSB_TAP, vdd),
        *spicerun.code_sources("f", DFINE_NETS, 0, vdd),
        *[f".nodeset v(xpg.{node})={level}" for node, level in
          (("drive", vdd), ("tap1", vdd), ("tap2", vdd), ("ramp", vdd), ("late", 0))],
    ]
    stop = FIRST_EDGE + DELAY_RUN
    commands = [f"tran 20p {stop:.4g} 0 20p", "wrdata line.dat v(inj)"]
    cpu = run("\n".join(lines + runs.control(commands)) + "\n", folder, "delay_line")
    data = measure.read_wrdata(folder / "line.dat")
    inj = timing.one_in(measure.edges(data["time"], data["v(inj)"], vdd / 2), 0, stop, "inj")
    return {"source_to_inj": inj - FIRST_EDGE, "cpu_s": cpu}


class Session:
    """One ngspice process in pipe mode, stopped at the end of every cycle so that the bench can read the
    cycle and set the codes for the next. Its whole output goes to a log; it holds one of the machine's
    ngspice slots while it runs."""

    FATAL = ("fatal", "timestep too small", "aborted", "cannot open", "could not find", "unknown subckt",
             "unknown parameter", "cannot create a new element")
    # A stop that falls inside a time point's iterations is reported as that time point's failure to
    # converge. The run is paused all the same and goes on at the next resume, so that line is taken
    # as the pause only right after the stop's own line.
    PAUSE = "too many iterations without convergence"

    def __init__(self, folder, name, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        self.folder = folder
        self.stack = contextlib.ExitStack()
        self.stack.enter_context(PROCESSES)
        self.stack.enter_context(spicerun.machine_slot())
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.solved = False
        self.stops = 0
        for line in ("set wr_singlescale", "set wr_vecnames", "option numdgt=9"):
            self.command(line)

    def command(self, text):
        self.process.stdin.write(f"{text}\necho @@end\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if line.strip() == "@@end":
                break
            lines.append(line)
        self.check(lines, text)
        return lines

    def check(self, lines, text):
        stopped = False
        for line in lines:
            lower = line.strip().lower()
            if not lower:
                continue
            if "initial transient solution" in lower:
                self.solved = True
            if "condition met" in lower:
                self.stops += 1
                stopped = True
                continue
            if stopped and self.PAUSE in lower:
                stopped = False
                continue
            if any(word in lower for word in self.FATAL) or self.PAUSE in lower or \
                    (lower.startswith("error") and self.solved):
                raise SimulationError(f"ngspice failed during '{text}': {line.strip()}")

    def value(self, vector):
        for line in self.command(f"print {vector}[length({vector})-1]"):
            if line.strip().startswith(f"{vector}["):
                return float(line.split("=")[1])
        raise SimulationError(f"no value printed for {vector}")

    def rises(self, vectors, vdd):
        """Rising crossings of each vector so far."""
        self.command(f"wrdata now.dat {' '.join(vectors)}")
        data = measure.read_wrdata(self.folder / "now.dat")
        return {name: measure.edges(data["time"], data[name], vdd / 2) for name in data if name != "time"}

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            remainder = self.process.stdout.read()
            self.log.write(remainder)
            self.log.close()
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            self.stack.close()
        return usage.ru_utime + usage.ru_stime


def injected(rises, begin, period):
    """inj's rise in the cycle from begin and fb's injected edge after it."""
    inj = timing.one_in(rises["v(inj)"], begin, begin + T_REF, "inj")
    return inj, timing.injected_edge(rises["v(fb)"], inj, period)


def lock(corner, folder, n, codes, start, first):
    """The injection-locked ring from the settled free-running state, with refi and refd from the delay
    line, cycle by cycle until the injected fb edge holds its place after inj's rise. A further cycle at
    fine 63 gives the fine step, and with the taps and refd at fine 0 the seed code. The run goes on at
    the seed code until the edge holds its place again, and then to FIRST_EDGE before the next reference
    edge, where its state is written for the timing deck. Returns the state, the injected edge's place
    after inj in each cycle and the seed code."""
    vdd = corner.vdd
    period = 1 / (n * F_REF)
    step = runs.step_for(n)
    ports = ["ref", "enable", "0", *BAND_NETS, *FINE_NETS, *COARSE_NETS, *DFINE_NETS, "width0", "width1",
             "en_short", "en_pd", "stretch", "clk_out", "fb", "inj", "refd"]
    lines = [
        "* Injection-locked ring", *spicerun.includes(corner, top=False, kit_cells=True),
        f"xtop vdda 0 {' '.join(ports)} ring_lock", *ring_lock(),
        "vdda vdda 0 {vdd}", "vdd vdd 0 {vdd}", "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("c", COARSE_NETS, LSB_TAP, vdd),
        *spicerun.code_sources("f", DFINE_NETS, 0, vdd),
        *spicerun.code_sources("width", ["width0", "width1"], N_CODE[n], vdd),
        "ven_short en_short 0 dc {vdd}", "ven_pd en_pd 0 dc 0", "vstretch stretch 0 dc {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        *initial_lines(start),
        # Both pulse generators at rest, as a guess for the operating point: at ss_125C_1v71 gmin stepping
        # otherwise ended with the width ramp at 1e15 V and the run stopped at its first step.
        *[f".nodeset v(xtop.{pg}.{node})={level}" for pg in ("xpg", "xpgrep") for node, level in
          (("drive", vdd), ("tap1", vdd), ("tap2", vdd), ("ramp", vdd), ("late", 0))],
        ".save " + " ".join(PROBES[:4] + TAPS), ".options method=trap", ".end",
    ]
    session = Session(folder, "lock", "\n".join(lines) + "\n")
    placed = []
    try:
        # each cycle from LOCK_CYCLE_END before its reference source edge
        ends = [first + k * T_REF - LOCK_CYCLE_END for k in range(1, LOCK_LIMIT + 2)]
        for end in ends:
            session.command(f"stop when time = {end:.6g}")
        stage, seed = "lock", None
        for k in range(LOCK_LIMIT):
            # the transient runs to the first stop, and each resume to the next
            session.command(f"tran {step:.4g} {ends[-1] + T_REF:.6g} 0 {step:.4g}" if k == 0 else "resume")
            rises = session.rises(PROBES[:4] + TAPS, vdd)
            begin = ends[k] - T_REF
            inj, edge = injected(rises, begin, period)
            ref = timing.one_in(rises["v(ref)"], begin, ends[k], "ref")
            refd = timing.one_in(rises["v(refd)"], begin, ends[k], "refd") - ref
            placed.append(edge - inj)
            held = len(placed) >= LOCK_MIN and all(abs(placed[-1] - value) < LOCK_TOLERANCE
                                                   for value in placed[-LOCK_HELD:-1])
            if stage == "lock" and held:
                # the delay line's taps and refd at fine 0 in a locked cycle, then a cycle at fine 63
                low = refd
                taps = [timing.one_in(rises[tap], begin, ends[k], tap) - ref for tap in TAPS]
                target = edge - ref
                set_lines(session, LSB_TAP, timing.FINE_TOP, vdd, ("c", "f"))
                stage = "lsb"
            elif stage == "lsb":
                seed = timing.seed_code(low, refd, taps, LSB_TAP, target)
                set_lines(session, seed[0], seed[1], vdd, ("c", "f"))
                stage = "seed"
                if held:
                    break
            elif stage == "seed" and held:
                break
        else:
            raise SimulationError(f"N = {n}: the injected fb edge still moves after {LOCK_LIMIT} locked cycles: "
                                  + " ".join(f"{1e12 * value:.1f}" for value in placed) + " ps after inj")
        coarse, fine, lsb = seed
        # A condition set while the run is paused has no breakpoint of its own, so it is a crossing, met
        # at the first time point past it; the timing deck's reference edge moves by the difference.
        stop = float(f"{ends[k] + LOCK_CYCLE_END - FIRST_EDGE:.12g}")
        session.command(f"stop when time > {stop:.12g}")
        session.command("resume")
        session.command("wrnodev lock.ic")
        final = session.value("time")
    finally:
        cpu = session.close()
    # the printed time carries ten digits
    if not stop * (1 - 1e-9) <= final <= stop + step:
        raise SimulationError(f"N = {n}: the state was written at {final:.6g} s, not within a step after {stop:.6g} s")
    state = {node: value for node, value in runs.read_nodes(folder / "lock.ic").items()
             if node.startswith("xtop.") or node in ("fb", "clk_out", "inj", "refd")}
    return {"state": state, "placed": placed, "seed": (coarse, fine), "lsb": lsb, "late_s": final - stop,
            "cycles": len(placed), "simulated_s": final, "cpu_s": cpu}


def deck(corner, n, codes, seed, state, first):
    """The top level with the ring's codes held, injection every cycle and the delay line's code lines
    from sources that the run alters between cycles, each through a kit buffer, from the locked state."""
    vdd = corner.vdd
    ports = ["vdda", "0", "ref", "enable", "0", *BAND_NETS, *FINE_NETS, *COARSE_NETS, *DFINE_NETS, "width0",
             "width1", "en_short", "en_pd", "stretch", "sel", "n0", "n1", "clk_out", "div", "early", "refd", "fb",
             "inj", "repinj"]
    if len(ports) != len(top_ports()):
        raise SimulationError("the top level's ports differ from the timing deck's")
    lines = [
        "* Injection timing after calibration on the ring's edge",
        *spicerun.includes(corner, top=False, kit_cells=True),
        f"xtop {' '.join(ports)} timing_top", *timing_top(),
        "vdd vdd 0 {vdd}",
        "* the blocks' own supply, so that the bench's buffers stay out of it",
        "vdda vdda 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("coarse", [f"{net}_in" for net in COARSE_NETS], seed[0], vdd),
        *spicerun.code_sources("dfine", [f"{net}_in" for net in DFINE_NETS], seed[1], vdd),
        *[f"xcode{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1" for net in COARSE_NETS + DFINE_NETS],
        *spicerun.code_sources("width", ["width0", "width1"], N_CODE[n], vdd),
        *spicerun.code_sources("n", ["n0", "n1"], N_CODE[n], vdd),
        "ven_short en_short 0 dc {vdd}",
        "ven_pd en_pd 0 dc 0",
        "vstretch stretch 0 dc {vdd}",
        "* detector on fb",
        "vsel sel 0 dc {vdd}",
        "* PHY load, and the logic's input on early",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "xearly early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_1",
        "rdiv div 0 1meg",
        *initial_lines(state),
        ".save " + " ".join(PROBES),
        ".options method=trap",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def set_lines(session, coarse, fine, vdd, prefixes=("coarse", "dfine")):
    for line in spicerun.alter_codes(prefixes[0], COARSE_NETS, coarse, vdd) + \
            spicerun.alter_codes(prefixes[1], DFINE_NETS, fine, vdd):
        session.command(line)


def cycle_end(first, k):
    return first + k * T_REF - CYCLE_END


def calibrate(corner, folder, n, codes, locked):
    """The timing deck from the locked state: a first cycle at the seed code, whose refd against the
    injected edge moves the code, then the pull onto fb's injected edge by the detector's decisions.
    Every cycle's injected edge must hold the locked run's place after inj. Returns the kept code and
    the timing error of the cycle run at it."""
    vdd = corner.vdd
    period = 1 / (n * F_REF)
    coarse, fine = locked["seed"]
    lsb = locked["lsb"]
    first = FIRST_EDGE - locked["late_s"]
    session = Session(folder, "timing", deck(corner, n, codes, (coarse, fine), locked["state"], first))
    history, cycles = [], []
    search = None
    try:
        limit = DECISIONS + 4
        for k in range(1, limit + 1):
            session.command(f"stop when time = {cycle_end(first, k):.6g}")
        step = runs.step_for(n)
        code = fine
        while True:
            session.command("resume" if history else
                            f"tran {step:.4g} {cycle_end(first, limit) + 0.1e-9:.6g} 0 {step:.4g}")
            k = len(history) + 1
            history.append((coarse, code))
            rises = session.rises(PROBES, vdd)
            begin = cycle_end(first, k - 1)
            ref = timing.one_in(rises["v(ref)"], begin, begin + T_REF, "ref")
            refd = timing.one_in(rises["v(refd)"], begin, begin + T_REF, "refd")
            inj, edge = injected(rises, begin, period)
            early = timing.decision(session.value("v(early)"), vdd)
            cycle = {"code": (coarse, code), "placed_ps": 1e12 * (edge - inj), "error_ps": 1e12 * (refd - edge),
                     "early": early}
            before = cycles[-1]["placed_ps"] if cycles else 1e12 * locked["placed"][-1]
            cycle["moved_ps"] = cycle["placed_ps"] - before
            cycles.append(cycle)
            if search is not None and abs(cycle["moved_ps"]) >= 1e12 * HOLD_TOLERANCE:
                raise SimulationError(f"N = {n}: the injected fb edge moved {cycle['moved_ps']:+.1f} ps "
                                      f"in cycle {k}, during the decisions")
            if search is None and abs(cycle["moved_ps"]) >= 1e12 * LOCK_TOLERANCE:
                if k >= 4:
                    raise SimulationError(f"N = {n}: the injected fb edge still moves after {k} cycles: "
                                          + " ".join(f"{item['moved_ps']:+.1f}" for item in cycles) + " ps")
            if search is None:
                # The pull starts where this cycle's own refd, taps and fb edge place refd on the edge; at
                # the code run here its decision is the pull's first.
                taps = [timing.one_in(rises[tap], begin, begin + T_REF, tap) - ref for tap in TAPS]
                low = refd - ref - code * lsb
                placed = timing.seed_code(low, low + timing.FINE_TOP * lsb, taps, coarse, edge - ref)[:2]
                locked_now = abs(cycle["moved_ps"]) < 1e12 * LOCK_TOLERANCE
                if not locked_now or placed != (coarse, code):
                    coarse, code = placed
                    if locked_now:
                        search = timing.TurnSearch(code, limit=DECISIONS)
                    set_lines(session, coarse, code, vdd)
                    continue
                search = timing.TurnSearch(code, limit=DECISIONS)
            code = search.decide(early)
            if code is None:
                break
            set_lines(session, coarse, code, vdd)
        if session.stops != len(history):
            raise SimulationError(f"{session.stops} stops for {len(history)} cycles")
    finally:
        cpu = session.close()
    if session.process.returncode != 0:
        raise SimulationError(f"ngspice exited with {session.process.returncode}")
    kept = [cycle for cycle in cycles[-2:] if cycle["code"] == (coarse, search.kept)]
    if len(kept) != 1:
        raise SimulationError(f"the kept code {search.kept} is not among the last two cycles")
    return {"codes": codes, "seed": (history[0][0], history[0][1]), "coarse": coarse, "kept": search.kept,
            "error_ps": kept[0]["error_ps"], "cycles": cycles, "lsb_ps": 1e12 * lsb, "cpu_s": cpu}


def report(n, result):
    locked = result["locked"]
    say(f"# N = {n}: band {result['codes']['band']}, fine {result['codes']['fine']}; locked run "
        f"{locked['cycles']} cycles, injected fb edge after inj (ps) "
        + " ".join(f"{1e12 * value:.1f}" for value in locked["placed"]))
    say(f"# N = {n}: seed {result['seed'][0]}/{result['seed'][1]} from the locked run, fine LSB "
        f"{result['lsb_ps']:.2f} ps; each cycle: code, injected edge after inj and its move (ps), refd minus "
        "the injected edge (ps), decision")
    for cycle in result["cycles"]:
        say(f"#   {cycle['code'][0]}/{cycle['code'][1]:<3d} {cycle['placed_ps']:8.1f} {cycle['moved_ps']:+6.1f} "
            f"{cycle['error_ps']:+8.2f} {'E' if cycle['early'] else 'L'}")
    say(f"# N = {n}: kept {result['coarse']}/{result['kept']}, error {result['error_ps']:+.2f} ps")
    say(f"# cpu n{n}: locked run {locked['cpu_s']:.1f} s ({locked['simulated_s'] / T_REF:.1f} reference cycles), "
        f"timing deck {result['cpu_s']:.1f} s ({len(result['cycles'])} cycles, "
        f"{result['cpu_s'] / len(result['cycles']):.1f} s a cycle)")


def main():
    corner = spicerun.Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    seed = os.environ.get("SIGNOFF_SEED", "none")
    say(f"# timing bench at {corner.name}, mismatch seed {seed}; bias, dcdl, both pulsegens, bbpd, dco, both "
        f"outbufs on transistors, as {corner.netlist.name} gives them")
    (bands, gain, cpu_scan), line = spicerun.parallel(
        [lambda: scan(corner, folder / "scan"), lambda: delay_line(corner, folder / "delay_line")], WORKERS)
    say(f"# cpu band scan: {cpu_scan:.1f} s; bands at fine {MID_FINE}: "
        + ", ".join(f"{band}: {f / 1e9:.4f} GHz" for band, f in bands.items())
        + f"; fine gain {100 * gain:.4f} % a code")
    say(f"# cpu reference path: {line['cpu_s']:.1f} s; inj {1e12 * line['source_to_inj']:.0f} ps after the source's edge")

    # The scan reads the ring before its bias settles, so its table is scaled by a settled ring's own
    # frequency, which also starts every later run.
    start = settled_start(corner, folder / "start", bands, gain, 12)
    start_codes = start["codes"]
    table = {band: f * start["ratio"] for band, f in bands.items()}
    say(f"# cpu settled start: {start['cpu_s']:.1f} s; the scan's codes ran {100 * (start['kick_ratio'] - 1):+.3f} % "
        f"off it from a kick; band {start_codes['band']}, fine {start_codes['fine']} settled at "
        f"{start['f_hz'] / 1e9:.5f} GHz, {100 * (start['ratio'] - 1):+.3f} % against the scan, drift "
        f"{start['drift_pct']:+.3f} %, output buffer {1e12 * start['buffer_delay']:.0f} ps")

    def per_n(n):
        codes = codes_for(n, table, gain)
        state = carried(start["state"], start_codes["band"], codes["band"])
        # the first pulse RING_AFTER_INJ before a rising ring edge of the state
        phase = ((start["next_fb"] - start["buffer_delay"]) * start["f_hz"]) % 1
        period = 1 / (n * F_REF)
        first = phase * period - RING_AFTER_INJ - line["source_to_inj"]
        first += period * np.ceil((EARLIEST - first) / period)
        locked = lock(corner, folder / f"n{n}" / "lock", n, codes, state, first)
        result = calibrate(corner, folder / f"n{n}" / "calibrate", n, codes, locked)
        result["locked"] = locked
        report(n, result)
        return result

    results = dict(zip(N_VALUES, spicerun.parallel([lambda n=n: per_n(n) for n in N_VALUES], WORKERS)))

    total = cpu_scan + line["cpu_s"] + start["cpu_s"] + sum(result["cpu_s"] + result["locked"]["cpu_s"]
                                                            for result in results.values())
    say(f"# cpu total {total:.0f} s ({total / 60:.1f} min)")
    # the locked states stay in the runs' own folders
    for result in results.values():
        result["locked"] = {key: value for key, value in result["locked"].items() if key != "state"}
    (folder / "timing.json").write_text(json.dumps({"corner": corner.name, "seed": seed, "bands_hz": bands,
                                                     "fine_gain": gain, "n": results, "cpu_s": total},
                                                    indent=1) + "\n")
    worst = timing.worst_ps([result["error_ps"] for result in results.values()])
    say(f"inj_error_ps = {abs(worst):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, timing.CalibrationFailed, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
