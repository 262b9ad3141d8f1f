"""Block runs behind the loop model: each returns its figures and the CPU seconds it took."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection_runs  # noqa: E402
import noise_sources  # noqa: E402
import presets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import injection  # noqa: E402

F_REF = 100e6
BAND_NETS = [f"band{i}" for i in range(4)]
FINE_NETS = [f"fine{i}" for i in range(8)]
COARSE_NETS = [f"c{i}" for i in range(5)]
DFINE_NETS = [f"f{i}" for i in range(6)]
N_BITS = {8: 0, 10: 1, 12: 2}
KIT_BUFFER = "sky130_fd_sc_hd__buf_4"
# ref's first edge in the delay line and path runs, which start from their operating point
LEAD = 0.3e-9
# the delay line's tap that leaves the block as refi
REFI_TAP = 18


def run(deck_text, folder, name, stop=False):
    """One ngspice run in batch mode with its own CPU seconds, so that runs may go side by side. With stop,
    the deck may pause its transients on `stop when` breakpoints."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    with spicerun.machine_slot(), open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    bad = void_lines(log.read_text(errors="replace"), stop)
    if process.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {process.returncode}): {'; '.join(bad[:3])}")
    return usage.ru_utime + usage.ru_stime


# pause lines after a breakpoint
HALT_LINES = ("doanalyses: pause requested", "tran simulation interrupted", "simulation interrupted")


def void_lines(text, stop=False):
    """Log lines that void a run. Errors printed inside a gmin or source stepping that then
    completes are the operating-point search recovering, and do not. With stop, neither do the
    pause lines that directly follow a breakpoint's own line."""
    bad, stepping, halted = [], None, -10
    for index, line in enumerate(text.splitlines()):
        lower = line.lower().strip()
        if stop and "condition met: stop" in lower:
            halted = index
            continue
        if halted < index <= halted + 3 and lower.startswith(HALT_LINES):
            continue
        if lower.startswith("note: starting") and "stepping" in lower:
            stepping = stepping or []
            continue
        if "stepping completed" in lower:
            stepping = None
            continue
        failed = lower.startswith(("error", "fatal")) or "simulation interrupted" in lower \
            or "timestep too small" in lower
        if failed and stepping is not None and not ("timestep too small" in lower or "interrupted" in lower):
            stepping.append(line)
        elif failed:
            bad.append(line)
    if stepping:
        bad += stepping
    return bad


def _deck(title, corner, body, control, kit_cells=False):
    lines = [f"* {title}", *spicerun.includes(corner, top=False, kit_cells=kit_cells), *body,
             ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", *control,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _edges(data, name, level):
    return measure.edges(data["time"], data[name], level)


def _ring_rises(data):
    """out000 rising through out180, the ring's own differential crossing."""
    return measure.edges(data["time"], data["v(o000)"] - data["v(o180)"], 0.0)


# oscillator: bias, DCO and output buffer with the divider's and detector's loads

OSCILLATOR = [
    "vdd vdd 0 {vdd}",
    "ven enable 0 dc {vdd}",
    "vsettle settle 0 dc 0",
    "xbias vdd 0 enable vbp vbn bias",
    "xdco vdd 0 enable vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7",
    "+ 0 0 0 o000 o060 o120 o180 o240 o300 dco",
    "xob vdd 0 vbn o000 o180 out fb outbuf",
    "* PHY load, 100 fF",
    "xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    "* divider and detector inputs with 100 um of wire",
    "cfb fb 0 20f",
]
KICK_OFF = ".ic v(o000)=0 v(o180)={vdd}"
# 7 ns after the settling time holds three periods of a band at 0.43 GHz; the lowest band runs at 0.53 GHz
# at ss_125C_1v71, where 5 ns left too few fb edges after the ring's
SWEEP_RUN = 8.5e-9


def dco_sweep(corner, folder, points, t_stop=SWEEP_RUN, settle=1.5e-9, step=20e-12, with_fb=False):
    """Frequency at each (band, fine) point, short runs in one process, and with with_fb the delay from each
    ring rise to the next fb rise. Each starts from the kick with every band plate at its share of its node
    (those of lines switched on drop to ground in the first ps), so that the ring runs near its settled
    frequency from the start."""
    body = [*OSCILLATOR, *injection_runs.initial_lines(kick_state(0)),
            *spicerun.code_sources("band", BAND_NETS, points[0][0], corner.vdd),
            *spicerun.code_sources("fine", FINE_NETS, points[0][1], corner.vdd)]
    control = []
    for index, (band, fine) in enumerate(points):
        control += spicerun.alter_codes("band", BAND_NETS, band, corner.vdd)
        control += spicerun.alter_codes("fine", FINE_NETS, fine, corner.vdd)
        control += [f"tran {step:.3g} {t_stop:.4g} 0 {step:.3g}", f"wrdata sweep{index}.dat v(o000) v(o180) v(fb)",
                    "destroy all"]
    cpu = run(_deck("DCO frequency sweep", corner, body, control), folder, "sweep")
    result, delays = [], []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"sweep{index}.dat")
        rises = _ring_rises(data)
        rises = rises[rises > settle]
        if rises.size < 3:
            raise SimulationError(f"DCO sweep point {points[index]}: {rises.size} ring edges after settling")
        result.append(float((rises.size - 1) / (rises[-1] - rises[0])))
        if with_fb:
            delays.append(ring_to_fb_ps(rises, _edges(data, "v(fb)", corner.vdd / 2)))
    if with_fb:
        return result, cpu, delays
    return result, cpu


def ring_to_fb_ps(rises, fb):
    """Mean delay from each ring rise to the next fb rise."""
    following = np.searchsorted(fb, rises)
    kept = following < fb.size
    if kept.sum() < 3:
        raise SimulationError("no fb edges follow the ring's edges")
    return float(1e12 * np.mean(fb[following[kept]] - rises[kept]))


# delay line alone

def delay_line(corner, folder, points, step=10e-12):
    """refd delay in ps after ref's first rising edge, at each (coarse, fine) point."""
    period = 1 / F_REF
    body = [
        "vdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {LEAD * 1e9:g}n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        f"xrefbuf refsrc 0 0 vdd vdd ref {KIT_BUFFER}",
        "xdcdl vdd 0 ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi dcdl",
        "* detector clock and both pulse-generator inputs, with their wires",
        "crefd refd 0 18f",
        "crefi refi 0 30f",
        *spicerun.code_sources("coarse", COARSE_NETS, points[0][0], corner.vdd),
        *spicerun.code_sources("dfine", DFINE_NETS, points[0][1], corner.vdd),
    ]
    # each run ends once refd and refi are both high after ref's edge, at the latest at its stop time
    high = 0.8 * corner.vdd
    control = [f"stop when v(refd) > {high:.4g} when v(refi) > {high:.4g}"]
    for index, (coarse, fine) in enumerate(points):
        control += spicerun.alter_codes("coarse", COARSE_NETS, coarse, corner.vdd)
        control += spicerun.alter_codes("dfine", DFINE_NETS, fine, corner.vdd)
        # a coarse cell takes up to 260 ps at the slow corner, and refi must rise too
        t_stop = LEAD + 1.5e-9 + 0.3e-9 * max(coarse, REFI_TAP)
        control += [f"tran {step:.3g} {t_stop:.4g} 0 {step:.3g}", f"wrdata delay{index}.dat v(ref) v(refd) v(refi)",
                    "destroy all"]
    cpu = run(_deck("Delay line refd delay at chosen codes", corner, body, control, kit_cells=True),
              folder, "delay_line", stop=True)
    result, taps = [], []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"delay{index}.dat")
        level = corner.vdd / 2
        ref = _edges(data, "v(ref)", level)
        refd = _edges(data, "v(refd)", level)
        refi = _edges(data, "v(refi)", level)
        if not len(ref):
            raise SimulationError("delay line run: no ref edge")
        later = refd[refd > ref[0]]
        tap = refi[refi > ref[0]]
        if not len(later) or not len(tap):
            raise SimulationError(f"no refd or refi edge after ref at code {points[index]}")
        result.append(1e12 * (later[0] - ref[0]))
        taps.append(1e12 * (tap[0] - ref[0]))
    return result, taps, cpu


def dcdl_tables(corner, folder):
    """Coarse delays at both ends and the middle, and fine delays from the six bit weights."""
    coarse_codes = [0, 16, 31]
    fine_codes = [0, 1, 2, 4, 8, 16, 32, 63]
    points = [(code, 0) for code in coarse_codes] + [(16, code) for code in fine_codes]
    delays, taps, cpu = delay_line(corner, folder, points)
    coarse = delays[:len(coarse_codes)]
    fine = delays[len(coarse_codes):]
    base = coarse[0]
    coarse_table = [round(float(np.interp(code, coarse_codes, coarse) - base), 2) for code in range(32)]
    weights = [fine[index + 1] - fine[0] for index in range(6)]
    fine_table = [round(float(sum(weights[bit] for bit in range(6) if (code >> bit) & 1)), 2) for code in range(64)]
    return {"base_ps": round(float(base), 2), "coarse_ps": coarse_table, "fine_ps": fine_table,
            "fine_weights_ps": [round(float(value), 2) for value in weights],
            "fine_full_scale_ps": round(float(fine[-1] - fine[0]), 2), "refi_tap_ps": round(float(np.mean(taps)), 2),
            "coarse_step_ps": round(float(coarse[-1] - coarse[0]) / 31, 2)}, cpu


# injection path and replica: delay line, both pulse generators, the replica's output buffer, the
# detector, and the DCO held off so that its injection gates load the pulse generators

def paths(corner, folder, n, coarse=16, fine=0, step=10e-12):
    vdd = corner.vdd
    period = 1 / F_REF
    width = N_BITS[n]
    body = [
        "vdd vdd 0 {vdd}",
        "ven enable 0 dc {vdd}",
        "vdcoen dcoen 0 dc 0",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {LEAD * 1e9:g}n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        f"xrefbuf refsrc 0 0 vdd vdd ref {KIT_BUFFER}",
        "xbias vdd 0 enable vbp vbn bias",
        "xdco vdd 0 dcoen vbp 0 0 0 0 0 0 0 0 0 0 0 0 0 inj inj_pd rep_inj o000 o060 o120 o180 o240 o300 dco",
        "xdcdl vdd 0 ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi dcdl",
        "xpg vdd 0 refi width0 width1 0 en_short 0 inj injb inj_pd pulsegen",
        "xpgrep vdd 0 refi width0 width1 stretch vdd 0 rep_inj rep_injb rep_pd pulsegen",
        "xobrep vdd 0 vbn rep_inj rep_injb rep_out repinj outbuf",
        "xcrep rep_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "xpd vdd 0 refd fbn repinj 0 early bbpd",
        "vfb fbn 0 dc 0",
        "ven_short en_short 0 dc {vdd}",
        "vstretch stretch 0 dc {vdd}",
        *spicerun.code_sources("coarse", COARSE_NETS, coarse, vdd),
        *spicerun.code_sources("dfine", DFINE_NETS, fine, vdd),
        *spicerun.code_sources("width", ["width0", "width1"], width, vdd),
        "* wire loads as at the top level",
        "cw_refi refi 0 20f",
        "cw_refd refd 0 15f",
        "cw_inj inj 0 10f",
        "cw_inj_pd inj_pd 0 10f",
        "cw_rep_inj rep_inj 0 10f",
        "cw_injb injb 0 5f",
        "cw_rep_injb rep_injb 0 5f",
        "cw_rep_pd rep_pd 0 3f",
        "cw_repinj repinj 0 15f",
    ]
    t_stop = LEAD + 0.6 * period
    # the run ends once refi, repinj and refd are high and the pulse on inj has ended, at the latest at t_stop
    high, low = 0.8 * vdd, 0.2 * vdd
    control = [f"stop when v(refd) > {high:.4g} when v(refi) > {high:.4g} when v(repinj) > {high:.4g} "
               f"when v(inj) < {low:.4g}",
               f"tran {step:.3g} {t_stop:.6g} 0 {step:.3g}",
               "wrdata paths.dat v(ref) v(refi) v(inj) v(repinj) v(refd)"]
    cpu = run(_deck("Injection and replica paths", corner, body, control, kit_cells=True), folder, "paths",
              stop=True)
    data = measure.read_wrdata(folder / "paths.dat")
    level = vdd / 2
    ref = _edges(data, "v(ref)", level)
    found = {}
    for name in ("refi", "inj", "repinj", "refd"):
        rises = _edges(data, f"v({name})", level)
        falls = measure.edges(data["time"], data[f"v({name})"], level, rising=False)
        after = rises[rises > ref[0]] if ref.size else rises[:0]
        if not after.size:
            raise SimulationError(f"paths run: no {name} edge after ref")
        found[f"{name}_ps"] = round(float(1e12 * (after[0] - ref[0])), 2)
        if name == "inj":
            fall = falls[falls > after[0]]
            if not fall.size:
                raise SimulationError("paths run: the injection pulse does not end")
            found["inj_width_ps"] = round(float(1e12 * (fall[0] - after[0])), 2)
    return found, cpu


# detector offset: fb slides past refd by a fixed step a cycle

def detector_offset(corner, folder, span_ps=36.0, step_ps=1.5, after=6):
    """The fb-against-refd skew at which the detector's decision turns from early to late. The sweep ends
    `after` cycles past the first late decision, since only the decisions at the turn set the figure."""
    vdd = corner.vdd
    period = 10e-9
    cycles = int(round(2 * span_ps / step_ps)) + 1
    # Sine sources into kit buffers: pulse sources put breakpoints a few ps apart when the skew is
    # small, and ngspice then stops with a time step too small. fb runs slow by step_ps a cycle.
    f_fb = 1 / (period + step_ps * 1e-12)
    start = 2e-9
    fb_phase = 360.0 * span_ps * 1e-12 / period
    body = [
        "vdd vdd 0 {vdd}",
        f"vrefdsrc refdsrc 0 sin({vdd / 2} {vdd / 2} {1 / period:.9g} 0 0 0)",
        f"vfbsrc fbsrc 0 sin({vdd / 2} {vdd / 2} {f_fb:.12g} 0 0 {fb_phase:.9g})",
        "* kit buffers give both inputs real edges; refd drives the latch through the same buffer",
        f"xrefdbuf refdsrc 0 0 vdd vdd refd {KIT_BUFFER}",
        f"xfbbuf fbsrc 0 0 vdd vdd fb {KIT_BUFFER}",
        "vrepsrc repsrc 0 dc 0",
        "vselsrc selsrc 0 dc {vdd}",
        f"xrepbuf repsrc 0 0 vdd vdd repinj {KIT_BUFFER}",
        f"xselbuf selsrc 0 0 vdd vdd sel {KIT_BUFFER}",
        "xpd vdd 0 refd fb repinj sel early bbpd",
        "cw_refd refd 0 15f",
        "cw_fb fb 0 15f",
        "cw_early early 0 5f",
    ]
    t_stop = start + cycles * period
    # a 40 ps step moves the turn by several ps at the slow corner
    control = [f"stop when v(early) < {vdd / 2:.4g} when time > {start + period:.6g}",
               f"tran 5p {t_stop:.6g} 0 20p",
               "delete all",
               f"* on from the first fall of early for {after} more decisions, each read half a period later",
               "let last = time[length(time) - 1]",
               f"if last < {t_stop - 1e-12:.6g}",
               f"let until = last + {(after + 0.6) * period:.6g}",
               "stop when time > $&until",
               "resume",
               "end",
               "wrdata detector.dat v(refd) v(fb) v(early)"]
    cpu = run(_deck("Detector offset, fb sliding past refd", corner, body, control, kit_cells=True),
              folder, "detector", stop=True)
    data = measure.read_wrdata(folder / "detector.dat")
    level = vdd / 2
    refd = _edges(data, "v(refd)", level)
    fb = _edges(data, "v(fb)", level)
    t, early = data["time"], data["v(early)"]
    decisions = []
    for edge in refd[(refd > start) & (refd < t[-1] - period / 2)]:
        sample = float(np.interp(edge + period / 2, t, early)) > level
        nearest = fb[np.argmin(np.abs(fb - edge))]
        decisions.append((1e12 * (nearest - edge), sample))
    return flip_point(decisions), cpu


def flip_point(decisions):
    """Skew (fb minus refd, ps) at which early turns to late, from (skew, early) pairs."""
    decisions = sorted(decisions)
    if not decisions or not decisions[0][1] or decisions[-1][1]:
        raise SimulationError("detector run: the sweep does not cross from early to late")
    # midpoint of the last early and first late decision, or of the mixed region if they overlap
    last_early = max(skew for skew, early in decisions if early)
    first_late = min(skew for skew, early in decisions if not early)
    return 0.5 * (last_early + first_late)


# impulse sensitivity: small charge kicks into out000 of the free-running ring

RING = ("o000", "o060", "o120", "o180", "o240", "o300")


def kick_times(start, period, kicks, seed=2):
    """Kick instants four nominal periods apart, each moved by its own share of a period from a fixed
    permutation of evenly spaced shares. Evenly spaced kicks fell on five phases of a ring whose period
    was 0.5 % short of nominal (3.382 periods a kick read as 3.4), and a scrambled offset keeps the
    phases spread for any period within 20 % of nominal, with at least 3.45 periods between kicks."""
    shares = (np.random.default_rng(seed).permutation(kicks) + 0.5) / kicks - 0.5
    return [start + period * (4 * k + float(shares[k])) for k in range(kicks)]


def isf_run(corner, folder, band, fine, n, kicks=20, charge=5e-15, start=6e-9, points=12):
    """Shift of the ring's later edges from each kick, against the ring's phase at the kick, and the ring
    nodes' voltages at points of one undisturbed cycle."""
    period = 1 / (n * F_REF)
    width = 20e-12
    peak = 2 * charge / width
    times = kick_times(start, period, kicks)
    pwl = ["0 0"]
    for t in times:
        pwl += [f"{t - width / 2:.6g} 0", f"{t:.6g} {peak:.6g}", f"{t + width / 2:.6g} 0"]
    t_stop = times[-1] + 4 * period
    step = period / 200
    body = [*OSCILLATOR, KICK_OFF,
            *spicerun.code_sources("band", BAND_NETS, band, corner.vdd),
            *spicerun.code_sources("fine", FINE_NETS, fine, corner.vdd),
            f"* {charge * 1e15:g} fC kicks, 20 ps triangles, into out000",
            "ikick 0 o000 pwl(" + " ".join(pwl) + ")"]
    control = [f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g}",
               "wrdata isf.dat " + " ".join(f"v({node})" for node in RING)]
    cpu = run(_deck("Impulse sensitivity of the ring, charge kicks", corner, body, control), folder, "isf")
    data = measure.read_wrdata(folder / "isf.dat")
    rises = _ring_rises(data)
    intervals = np.diff(rises)
    middles = rises[:-1] + intervals / 2
    phases, shifts = [], []
    for index, t in enumerate(times):
        clean = intervals[(np.abs(middles - t) < 10 * period)
                          & np.array([np.all(np.abs(np.array(times) - m) > 0.8 * period) for m in middles])]
        before = rises[(rises < t - 0.3 * period) & (rises > (times[index - 1] + 1.5 * period if index else 0))]
        if clean.size < 4 or not before.size:
            continue
        local = float(np.median(clean))
        last = before[-1]
        following = rises[rises > t][:3]
        if following.size < 3:
            continue
        count = np.round((following - last) / local)
        shift = (following - last - count * local)[1:3]
        phases.append(((t - last) / local) % 1.0)
        shifts.append(float(np.mean(shift)))
    if len(phases) < kicks * 3 // 4:
        raise SimulationError(f"impulse sensitivity: only {len(phases)} usable kicks of {kicks}")

    # node voltages over the cycle before the first kick
    t = data["time"]
    edge = rises[rises < times[0] - 1.3 * period][-1]
    local = float(np.median(intervals[middles < times[0]]))
    states = []
    for point in range(points):
        instant = edge + local * point / points
        states.append({node: float(np.interp(instant, t, data[f"v({node})"])) for node in RING})
    return {"phases": phases, "shifts_s": shifts, "charge_c": charge, "period_s": local,
            "cycle_states": states, "simulated_s": t_stop}, cpu


def noise_run(corner, folder, band, fine, states, start_hz=1e3, stop_hz=1e9, per_decade=8):
    """Noise current into out000 (A^2/Hz) with the ring held at each state, sparse solver."""
    body = [*OSCILLATOR,
            *spicerun.code_sources("band", BAND_NETS, band, corner.vdd),
            *spicerun.code_sources("fine", FINE_NETS, fine, corner.vdd)]
    for node in RING:
        body.append(f"vh{node} {node} 0 dc {states[0][node]:.6g}")
    body += ["* the held node's current as a voltage, 1 V a A", "hsense sense 0 vho000 1",
             "* input-referred noise is not used, but the analysis needs an input source",
             "vnoisein nin 0 dc 0 ac 1", ".options sparse"]
    dco = noise_sources.dco_terminals(corner.netlist)
    # every device's own spectrum (a summary each point) goes to a binary rawfile for the split by source;
    # the operating point first shows the source gate against vbp through the gate filter
    control = ["set filetype=binary", "op", f"print v(vbp) v(xdco.{dco.gate})", "destroy all"]
    for index, state in enumerate(states):
        for node in RING:
            control.append(f"alter vh{node} dc={state[node]:.6g}")
        control += [f"noise v(sense) vnoisein dec {per_decade} {start_hz:.4g} {stop_hz:.4g} 1",
                    f"wrdata noise{index}.dat noise{2 * index + 1}.onoise_spectrum",
                    f"setplot noise{2 * index + 1}", f"write noise{index}.raw"]
    text = _deck("Noise currents of the ring held at points of its cycle", corner, body, control)
    text = text.replace(".options method=trap\n", "")
    cpu = run(text, folder, "noise")
    log = (folder / "noise.log").read_text(errors="replace")
    try:
        gate = noise_sources.gate_bias(log, dco.gate)
    except ValueError as error:
        raise SimulationError(f"noise run: {error}") from error
    spectra, frequencies = [], None
    by_source = {group: [] for group in noise_sources.GROUPS}
    for index in range(len(states)):
        try:
            groups = noise_sources.grouped(noise_sources.read_raw(folder / f"noise{index}.raw"), dco)
        except (OSError, ValueError) as error:
            raise SimulationError(f"noise run {index}: {error}") from error
        for group, values in groups.items():
            by_source[group].append(values)
        data = measure.read_wrdata(folder / f"noise{index}.dat")
        names = [name for name in data if name != "frequency" and name != "time"]
        scale = data.get("frequency", data.get("time"))
        if scale is None or len(names) != 1:
            raise SimulationError(f"noise run {index}: unexpected vectors {list(data)}")
        values = data[names[0]] ** 2
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise SimulationError(f"noise run {index}: negative, zero or NaN noise")
        frequencies = scale
        spectra.append(values)
    return {"phases": [index / len(states) for index in range(len(states))], "f_hz": frequencies,
            "psd": np.array(spectra), "sources": {group: np.array(rows) for group, rows in by_source.items()},
            "gate": {**gate, "path": noise_sources.gate_path(dco)}}, cpu


# settled ring at the operating codes, and single injection pulses into it

# the bias counts as settled when the frequency drifts less than this over SETTLE_SPAN
SETTLE_DRIFT_PCT = 0.5
SETTLE_SPAN = 300e-9
# ring supply level for the kick
KICK_HIGH = 1.2
# a switched-off band capacitor's floating plate rides on its ring node at about this share of the
# node's swing (against the switch's junction), and leaks to its settled level only over microseconds
PLATE_SHARE = 0.87
PHASE_NODES = ("o000", "o060", "o120", "o180", "o240", "o300")


def ring_deck(corner, codes, n, title, first, enabled):
    """Ring, pulse generator and output buffer at held codes with one refi edge at first. The settling runs
    use the same deck with the edge past their end, so that their state holds every node of the pulse runs."""
    return [*injection_runs.base_lines(corner, codes, n, title),
            *injection_runs.reference(first, corner.vdd, count=1),
            f"ven_short en_short 0 dc {corner.vdd if enabled else 0}"]


def kick_state(band):
    """The ring stopped in its running pattern, half of the phases low and half high, with the floating
    plate of every switched-off band capacitor at its share of its node's voltage."""
    kick = {node: (0.0 if node in ("o240", "o300", "o000") else KICK_HIGH) for node in PHASE_NODES}
    state = dict(kick)
    # band line k is switched on for band codes of k and above
    for line in range(band + 1, 16):
        for node, value in kick.items():
            state[f"xdco.band{line}_{node[1:]}"] = PLATE_SHARE * value
    return state


def settle_ring(corner, folder, n, codes, length=140e-9, window=40e-9, rounds=4):
    """Free-running ring from the kick at three times the fine time step, run on from its own state in
    shorter runs until its frequency drift between the last two windows, taken over SETTLE_SPAN, is below
    SETTLE_DRIFT_PCT. Returns every node voltage at the end, the drift, the runs and the CPU seconds."""
    step = 3 * injection_runs.step_for(n)
    state, cpu, simulated = kick_state(codes["band"]), 0.0, 0.0
    for index in range(rounds):
        name = f"settle{index}"
        t_stop = length if index == 0 else 2 * window + 10e-9
        lines = ring_deck(corner, codes, n, "Settling of the free-running ring", 1e-6, False)
        lines += injection_runs.initial_lines(state)
        lines += injection_runs.control([f"tran {step:.4g} {t_stop:.6g} {t_stop - 2 * window - 1e-9:.6g} {step:.4g}",
                                         f"wrdata {name}.dat v(o000) v(o180)", f"wrnodev {name}.ic"])
        cpu += run("\n".join(lines) + "\n", folder, name)
        simulated += t_stop
        data = measure.read_wrdata(folder / f"{name}.dat")
        drift = window_drift_pct(data["time"], data["v(o000)"] - data["v(o180)"], t_stop, window)
        state = injection_runs.read_nodes(folder / f"{name}.ic")
        presets.check_stored(state, "xdco.", f"{folder.name}/{name}")
        print(f"# settling run {index + 1}: drift {drift:+.4f} % in {window * 1e9:.0f} ns", flush=True)
        if abs(drift) * SETTLE_SPAN / window < SETTLE_DRIFT_PCT:
            return {"state": state, "drift_pct": drift, "rounds": index + 1, "simulated_s": simulated, "cpu_s": cpu}
    raise SimulationError(f"the ring has not settled in {rounds} runs")


def window_drift_pct(t, v, end, window):
    """Frequency over the last window against the window before it, in %."""
    late = measure.frequency(t, v, 0.0, settle=end - window)
    kept = t <= end - window
    early = measure.frequency(t[kept], v[kept], 0.0, settle=end - 2 * window)
    return 100 * (late - early) / early


def phase_response(corner, folder, n, codes, state, phases, first=1e-9):
    """Single pulses fired into the settled ring, each run against the run without a pulse, all from the
    settled state (the pulses in one process after that run). phases place each pulse's inj rise after a rising ring edge of the run
    without the pulse, as a share of its period. Returns the phase response in the injection runs' terms
    (e_ps centred on the lock point, positive = ring early; w_ps the late edges' shift and delta_ps the first
    fb rise's, positive = later) and the settled frequency from the run without a pulse."""
    vdd = corner.vdd
    step = injection_runs.step_for(n)
    # the pulse lands within a period and a half after first, and its late edges come 2.5 ns after it
    t_stop = first + 2.5e-9 + 5 * injection_runs.T_REF / n
    # en_short is a source, raised for the pulses, so it takes no initial condition
    held = {node: value for node, value in state.items() if node != "en_short"}
    presets.check_stored(held, "xdco.", f"{folder.name}, the settled state")
    lines = ring_deck(corner, codes, n, "Phase response of single injection pulses", first, False)
    lines += injection_runs.initial_lines(held)
    tran = f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g}"
    cpu = run("\n".join(lines + injection_runs.control([tran, f"wrdata free.dat {injection_runs.PROBES}"])) + "\n",
              folder, "free")
    free = measure.read_wrdata(folder / "free.dat")
    rises = injection_runs.ring_edges(free)
    source_to_inj = injection_runs.SOURCE_TO_INJ
    anchor = rises[rises > first + source_to_inj - 0.3e-9][0]
    period = float(np.mean(np.diff(rises[rises > 1e-9])))

    commands, sources = [f"alter ven_short dc={vdd}"], []
    for index, phase in enumerate(phases):
        source = anchor + phase * period - source_to_inj
        sources.append(source)
        commands += [f"alter @vrefsrc[pulse] = [ 0 {vdd} {source:.6g} 40p 40p "
                     f"{injection_runs.T_REF / 2 - 40e-12:.6g} {injection_runs.T_REF:.6g} 1 ]",
                     tran, f"wrdata pulse{index}.dat {injection_runs.PROBES}", "destroy all"]
    cpu += run("\n".join(lines + injection_runs.control(commands)) + "\n", folder, "pulses")

    free_fb = measure.edges(free["time"], free["v(fb)"], vdd / 2)
    e_raw, w, delta, width, delay = [], [], [], [], []
    for index in range(len(phases)):
        data = measure.read_wrdata(folder / f"pulse{index}.dat")
        inj_rise, inj_fall = injection_runs.single_pulse(data, vdd, index)
        e_raw.append(1e12 * injection.timing_error(rises, inj_rise[0]))
        w.append(1e12 * injection.pulse_shift(rises, injection_runs.ring_edges(data), inj_rise[0], settle=2.5e-9))
        delta.append(1e12 * injection.first_edge_shift(free_fb, measure.edges(data["time"], data["v(fb)"], vdd / 2),
                                                       inj_rise[0]))
        width.append(1e12 * (inj_fall[0] - inj_rise[0]))
        refi = measure.edges(data["time"], data["v(refi)"], vdd / 2)
        delay.append(1e12 * (inj_rise[0] - refi[refi < inj_rise[0]][-1]))
    zero = injection.zero_crossing(e_raw, w)
    period_ps = 1e12 * period
    centred = [(value - zero + period_ps / 2) % period_ps - period_ps / 2 for value in e_raw]
    return {"e_ps": centred, "w_ps": w, "delta_ps": delta, "e_zero_ps": zero, "e_raw_ps": e_raw, "width_ps": width,
            "refi_to_inj_ps": float(np.mean(delay)), "period_ps": period_ps, "f_hz": 1 / period,
            "simulated_s": (len(phases) + 1) * t_stop, "cpu_s": cpu}
