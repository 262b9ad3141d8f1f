#!/usr/bin/env python3
"""Injection timing after calibration: refd against the ring's injected fb edge at the detector."""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
# bias settling of the free-running ring, at three times the fine time step
SETTLE = 130e-9
# then at the fine time step, frequency over the last window
SETTLE_FINE = 25e-9
SETTLE_WINDOW = 20e-9
# scan points from the operating point, frequency after the first few nanoseconds
SCAN_STOP = 9e-9
SCAN_SETTLE = 3e-9
# first reference edge, and where each cycle ends: just before the next edge, when the logic moves the
# codes, because then the rising edge has not reached tap 0 and the low taps are all low
FIRST_EDGE = 1e-9
CYCLE_END = 0.2e-9
# injected cycles at coarse tap 16, fine 0 in the first and 63 after it, until the injected fb edge moves
# less than the tolerance from one cycle to the next; they also give the seed code
LOCK_TOLERANCE = 3e-12
LOCK_LIMIT = 10
SEED_TAP = 16
# In a run without noise the logic's 16-cycle dither alternates between the two codes either side of
# the detector's threshold, so two decisions give the code that the logic keeps.
DITHER = 2
DECISIONS = 14
WORKERS = 2
PROBES = ["v(ref)", "v(refd)", "v(fb)", "v(inj)", "v(early)", "v(xtop.refi)"] + \
    [f"v(xtop.xdcdl.tap{tap})" for tap in range(32)]


def ring_core():
    """Bias, DCO and output buffer of the top level, under its instance names and in its order, so that
    a mismatch sample draws the same bias and DCO here as in the whole top level (ngspice draws a
    device's mismatch in the order in which the deck instantiates it)."""
    body = presets.top_lines()
    used = [presets.instance(body, name) for name in ("xbias", "xdco", "xob")]
    return [f".subckt ring_core vdd vss enable {' '.join(BAND_NETS + FINE_NETS)} rep_inj clk_out fb", *used,
            "* the pulse generators' outputs at rest", "rinj inj vss 1k", "rinj_pd inj_pd vss 1k",
            "* divider, detector and wire on fb", "cfb fb vss 20f", ".ends ring_core"]


def core_lines(corner, codes, title):
    """The ring core as the deck's first instance, with the top level's loads on its outputs."""
    return [
        f"* {title}", *spicerun.includes(corner, top=False, kit_cells=True),
        f"xtop vdda 0 enable {' '.join(BAND_NETS + FINE_NETS)} 0 clk_out fb ring_core", *ring_core(),
        "vdda vdda 0 {vdd}",
        "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], corner.vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], corner.vdd),
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    ]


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
    cpu = runs.run("\n".join(lines + runs.control(commands)) + "\n", folder, "scan")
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
    """Band and fine code near N f_ref, from the band scan and the fine code's gain."""
    target = n * F_REF
    order = sorted(bands)
    logf = np.log([bands[band] for band in order])
    if np.any(np.diff(logf) >= 0):
        raise SimulationError(f"the band scan is not monotonic: {bands}")
    if not logf[-1] <= np.log(target) <= logf[0]:
        raise SimulationError(f"{target / 1e9:.2f} GHz lies outside the band scan {bands}")
    band = int(round(np.interp(-np.log(target), -logf, order)))
    estimate = float(np.exp(np.interp(band, order, logf)))
    fine = int(round(MID_FINE + (target / estimate - 1) / gain))
    if not 0 <= fine <= 255:
        raise SimulationError(f"N = {n}: band {band} needs fine code {fine}")
    return {"band": band, "fine": fine}


def settle(corner, folder, n, codes, start=None):
    """Node voltages of the free-running ring core after the bias has settled, from a kick or from a state,
    and its frequency over the last nanoseconds at the fine time step."""
    step = runs.step_for(n)
    lines = core_lines(corner, codes, "Settling of the free-running ring")
    lines += runs.initial_lines(start) if start else [f".ic v(xtop.out000)=0 v(xtop.out180)={corner.vdd}"]
    lines += runs.control([f"tran {3 * step:.4g} {SETTLE:.6g} {SETTLE - 0.5e-9:.6g} {3 * step:.4g}",
                           "set filetype=ascii", "write coarse.raw"])
    cpu = runs.run("\n".join(lines) + "\n", folder, "coarse")
    lines = core_lines(corner, codes, "Settled ring at the fine time step")
    lines += runs.initial_lines(runs.read_state(folder / "coarse.raw"))
    lines += runs.control([f"tran {step:.4g} {SETTLE_FINE:.6g} 0 {step:.4g}", "wrdata fine.dat v(fb)",
                           "set filetype=ascii", "write settled.raw"])
    cpu += runs.run("\n".join(lines) + "\n", folder, "fine")
    data = measure.read_wrdata(folder / "fine.dat")
    frequency = measure.frequency(data["time"], data["v(fb)"], corner.vdd / 2, settle=SETTLE_FINE - SETTLE_WINDOW)
    state = {node: value for node, value in runs.read_state(folder / "settled.raw").items()
             if (node.startswith("xtop.") and node != "xtop.inj") or node in ("fb", "clk_out")}
    if sum(node.startswith("xtop.out") for node in state) != 6:
        raise SimulationError("the settled state lacks ring nodes")
    return state, frequency, cpu


def deck(corner, n, codes, state):
    """The top level with the ring's codes held, injection every cycle and the delay line's code lines
    from sources that the run alters between cycles, each through a kit buffer."""
    vdd = corner.vdd
    ports = ["vdda", "0", "ref", "enable", *BAND_NETS, *FINE_NETS, *COARSE_NETS, *DFINE_NETS, "width0", "width1",
             "en_short", "en_pd", "stretch", "sel", "n0", "n1", "clk_out", "div", "early", "refd", "fb", "inj",
             "repinj"]
    lines = [
        "* Injection timing after calibration on the ring's edge", *spicerun.includes(corner, kit_cells=True),
        f"xtop {' '.join(ports)} agoria",
        "vdd vdd 0 {vdd}",
        "* the blocks' own supply, so that the bench's buffers stay out of it",
        "vdda vdda 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("coarse", [f"{net}_in" for net in COARSE_NETS], SEED_TAP, vdd),
        *spicerun.code_sources("dfine", [f"{net}_in" for net in DFINE_NETS], 0, vdd),
        *[f"xcode{net} {net}_in 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_1" for net in COARSE_NETS + DFINE_NETS],
        *spicerun.code_sources("width", ["width0", "width1"], N_CODE[n], vdd),
        *spicerun.code_sources("n", ["n0", "n1"], N_CODE[n], vdd),
        "ven_short en_short 0 dc {vdd}",
        "ven_pd en_pd 0 dc 0",
        "vstretch stretch 0 dc {vdd}",
        "* detector on fb",
        "vsel sel 0 dc {vdd}",
        "* PHY load, and the logic's inputs on early and div",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "xearly early 0 0 vdd vdd early_logic sky130_fd_sc_hd__buf_1",
        "xdiv div 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_1",
        *runs.initial_lines(state),
        # Both pulse generators at rest, as a guess for the operating point: at ss_125C_1v71 gmin
        # stepping otherwise ended with the width ramp at 1e15 V and the run stopped at its first step.
        *[f".nodeset v(xtop.{pg}.{node})={level}" for pg in ("xpg", "xpgrep")
          for node, level in (("drive", vdd), ("tap1", vdd), ("tap2", vdd), ("ramp", vdd), ("late", 0))],
        ".save " + " ".join(PROBES),
        ".options method=trap",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode, stopped at the end of every reference cycle so that the codes
    can follow the detector's decisions. Its whole output goes to a log."""

    FATAL = ("fatal", "timestep too small", "aborted", "cannot open", "could not find", "unknown subckt",
             "unknown parameter")
    # A stop that falls inside a time point's iterations is reported as that time point's failure to
    # converge. The run is paused all the same and goes on at the next resume, so that line is taken
    # as the pause only right after the stop's own line.
    PAUSE = "too many iterations without convergence"

    def __init__(self, folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "timing.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        self.log = open(folder / "timing.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "timing.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env={**os.environ, "OMP_NUM_THREADS": "1"})
        self.solved = False
        self.stops = 0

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

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        remainder = self.process.stdout.read()
        self.log.write(remainder)
        self.log.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        return usage.ru_utime + usage.ru_stime


def set_codes(session, coarse, fine, vdd):
    for line in spicerun.alter_codes("coarse", COARSE_NETS, coarse, vdd) + \
            spicerun.alter_codes("dfine", DFINE_NETS, fine, vdd):
        session.command(line)


def cycle_end(k):
    return FIRST_EDGE + k * T_REF - CYCLE_END


def edges_of(path, vdd):
    data = measure.read_wrdata(path)
    t = data["time"]
    return {name: measure.edges(t, data[name], vdd / 2) for name in data if name != "time"}


def calibrate(corner, folder, n, codes, state):
    """Lock cycles, then the pull onto fb's injected edge by the detector's decisions; returns the kept
    code and the timing error of the cycles run at it."""
    vdd = corner.vdd
    period = 1 / (n * F_REF)
    cycles = LOCK_LIMIT + DECISIONS
    session = Session(folder, deck(corner, n, codes, state))
    record = " ".join(PROBES)
    try:
        session.command("set wr_singlescale")
        session.command("set wr_vecnames")
        session.command("option numdgt=9")
        for k in range(1, cycles + 1):
            session.command(f"stop when time = {cycle_end(k):.6g}")
        step = runs.step_for(n)
        session.command(f"tran {step:.4g} {cycle_end(cycles) + 0.1e-9:.6g} 0 {step:.4g}")
        history = [(SEED_TAP, 0)]

        # Lock cycles on the seed tap, fine 0 in the first and 63 after it, until the injected fb edge
        # stays put against ref
        set_codes(session, SEED_TAP, timing.FINE_TOP, vdd)
        placed = []
        while True:
            session.command("resume")
            history.append((SEED_TAP, timing.FINE_TOP))
            session.command(f"wrdata lock.dat {record}")
            found = edges_of(folder / "lock.dat", vdd)
            begin = cycle_end(len(history) - 1)
            ref = timing.one_in(found["v(ref)"], begin, begin + T_REF, "ref")
            inj = timing.one_in(found["v(inj)"], begin, begin + T_REF, "inj")
            target = timing.injected_edge(found["v(fb)"], inj, period)
            placed.append(target - ref)
            if len(placed) >= 2 and abs(placed[-1] - placed[-2]) < LOCK_TOLERANCE:
                break
            if len(history) >= LOCK_LIMIT:
                raise SimulationError(f"N = {n}: the injected fb edge still moves after {LOCK_LIMIT} cycles: "
                                      + " ".join(f"{1e12 * value:.1f}" for value in placed) + " ps after ref")
        print(f"# N = {n}: injected fb edge after ref in the lock cycles (ps): "
              + " ".join(f"{1e12 * value:.1f}" for value in placed), flush=True)
        begin = cycle_end(len(history) - 1)
        refd_high = timing.one_in(found["v(refd)"], begin, begin + T_REF, "refd") - ref
        taps = [timing.one_in(found[f"v(xtop.xdcdl.tap{tap})"], begin, begin + T_REF, f"tap{tap}") - ref
                for tap in range(32)]
        refd_low = timing.one_in(found["v(refd)"], cycle_end(0), cycle_end(1), "refd") - \
            timing.one_in(found["v(ref)"], cycle_end(0), cycle_end(1), "ref")
        coarse, fine, lsb = timing.seed_code(refd_low, refd_high, taps, SEED_TAP, placed[-1])
        print(f"# N = {n}: fine LSB {1e12 * lsb:.2f} ps, seed code {coarse}/{fine}", flush=True)

        # pull onto the edge
        search = timing.EdgeCalibration(fine, dither=DITHER, limit=DECISIONS)
        code = fine
        set_codes(session, coarse, code, vdd)
        k = len(history)
        while code is not None:
            session.command("resume")
            k += 1
            history.append((coarse, code))
            early = timing.decision(session.value("v(early)"), vdd)
            code = search.decide(early)
            if code is not None:
                set_codes(session, coarse, code, vdd)
        if session.stops != k:
            raise SimulationError(f"{session.stops} stops for {k} cycles")
    finally:
        # the waveforms so far, also of a run that failed, for its log
        if session.process.poll() is None:
            try:
                session.command(f"wrdata timing.dat {record}")
            except SimulationError:
                pass
        cpu = session.close()
    if session.process.returncode != 0:
        raise SimulationError(f"ngspice exited with {session.process.returncode}")

    # the latest cycle at the kept code
    found = edges_of(folder / "timing.dat", vdd)
    used = [index for index, (tap, value) in enumerate(history) if tap == coarse and value == search.kept]
    if not used:
        raise SimulationError(f"the kept code {search.kept} was never run")
    start = cycle_end(used[-1])
    refd = timing.one_in(found["v(refd)"], start, start + T_REF, "refd")
    inj = timing.one_in(found["v(inj)"], start, start + T_REF, "inj")
    error = timing.timing_error_ps(refd, found["v(fb)"], inj, period)
    # every cycle's error, to show how the ring settled into lock
    errors = []
    for index in range(len(history)):
        begin = cycle_end(index)
        # a code change that glitched refd would show as a second rise in its cycle
        refd_k = timing.one_in(found["v(refd)"], begin, begin + T_REF, "refd")
        try:
            inj_k = timing.one_in(found["v(inj)"], begin, begin + T_REF, "inj")
            errors.append(timing.timing_error_ps(refd_k, found["v(fb)"], inj_k, period))
        except ValueError:
            errors.append(None)
    return {"codes": codes, "coarse": coarse, "kept": search.kept, "decisions": search.decisions,
            "fine_codes": search.codes, "error_ps": error, "cycle_errors_ps": errors, "cycles": k,
            "lsb_ps": 1e12 * lsb, "cpu_s": cpu}


def report(n, result):
    print(f"# N = {n}: band {result['codes']['band']}, fine {result['codes']['fine']}; delay line coarse "
          f"{result['coarse']}, fine codes " + " ".join(str(code) for code in result["fine_codes"])
          + ", decisions " + "".join("E" if value else "L" for value in result["decisions"])
          + f", kept {result['kept']}")
    print(f"# N = {n}: refd minus the injected fb edge, each cycle (ps): "
          + " ".join("-" if value is None else f"{value:.1f}" for value in result["cycle_errors_ps"]))
    print(f"# N = {n}: error at the kept code {result['error_ps']:+.2f} ps (fine LSB {result['lsb_ps']:.2f} ps)")
    print(f"# cpu n{n} calibration: {result['cpu_s']:.1f} s, {result['cycles'] + 0.1:.1f} reference cycles, "
          f"{result['cpu_s'] / (result['cycles'] + 0.1):.1f} s a cycle", flush=True)


def main():
    corner = spicerun.Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"# timing bench at {corner.name}, mismatch seed {seed}; bias, dcdl, both pulsegens, bbpd, dco, both "
          f"outbufs and the divider on transistors, as {corner.netlist.name} gives them")
    bands, gain, cpu_scan = scan(corner, folder / "scan")
    print(f"# cpu band scan: {cpu_scan:.1f} s; bands at fine {MID_FINE}: "
          + ", ".join(f"{band}: {f / 1e9:.4f} GHz" for band, f in bands.items())
          + f"; fine gain {100 * gain:.4f} % a code", flush=True)

    def per_n(n):
        codes = codes_for(n, bands, gain)
        state, frequency, cpu_settle = settle(corner, folder / f"n{n}" / "settle", n, codes)
        # The scan read the ring before its bias settled. The code moves by the settled error, as
        # acquisition's last count would, and the ring settles once more at the new code, because
        # a step of a few percent of the fine range kicks the bias.
        fine = codes["fine"] + int(round((n * F_REF / frequency - 1) / gain))
        if not 0 <= fine <= 255:
            raise SimulationError(f"N = {n}: the settled ring needs fine code {fine}")
        print(f"# N = {n}: settled at band {codes['band']}, fine {codes['fine']}: {frequency / 1e9:.5f} GHz "
              f"({100 * (frequency / (n * F_REF) - 1):+.3f} %), fine code {fine} kept")
        codes = {**codes, "fine": fine}
        state, frequency, cpu = settle(corner, folder / f"n{n}" / "resettle", n, codes, start=state)
        cpu_settle += cpu
        print(f"# N = {n}: settled again at fine {fine}: {frequency / 1e9:.5f} GHz "
              f"({100 * (frequency / (n * F_REF) - 1):+.3f} %)")
        print(f"# cpu n{n} settling: {cpu_settle:.1f} s, {2 * (SETTLE + SETTLE_FINE) / T_REF:.1f} reference cycles",
              flush=True)
        result = calibrate(corner, folder / f"n{n}" / "calibrate", n, codes, state)
        result["cpu_settle_s"] = cpu_settle
        report(n, result)
        return result

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(N_VALUES, pool.map(per_n, N_VALUES)))

    total = cpu_scan + sum(result["cpu_s"] + result["cpu_settle_s"] for result in results.values())
    print(f"# cpu total {total:.0f} s ({total / 60:.1f} min)")
    (folder / "timing.json").write_text(json.dumps({"corner": corner.name, "seed": seed, "bands_hz": bands,
                                                     "fine_gain": gain, "n": results}, indent=1) + "\n")
    worst = timing.worst_ps([result["error_ps"] for result in results.values()])
    print(f"inj_error_ps = {abs(worst):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, timing.CalibrationFailed, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
