"""Transistor runs of the injection: settled state, single-pulse phase response and held lock runs."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import injection  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
BAND_NETS = [f"band{i}" for i in range(4)]
FINE_NETS = [f"fine{i}" for i in range(8)]
# pulse width code for each N, as the logic drives pg_width
WIDTH_CODE = {8: 0, 10: 1, 12: 2}
# ring nodes that the output buffer taps, as in the top level
TAP_P, TAP_N = "o000", "o180"
# reference source edge to inj rise, through the kit buffer and the pulse generator, only to place the
# pulses; each run measures its own
SOURCE_TO_INJ = 400e-12
# the three stages' differential outputs, in phase order, for the first-edge shift at each
STAGES = {"stage0": ("o000", "o180"), "stage1": ("o060", "o240"), "stage2": ("o300", "o120")}
PROBES = "v(o000) v(o060) v(o120) v(o180) v(o240) v(o300) v(fb) v(inj) v(refi)"


def ring_blocks():
    """Bias, DCO, pulse generator and output buffer, wired and loaded as in the top level. The replica pulse
    generator and buffer touch the ring only through refi, so they stand as the replica's input stage on
    refi; the DCO's replica gate copy is held low."""
    return [
        "xbias vdd 0 enable vbp vbn bias",
        "xdco vdd 0 enable vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7",
        "+ inj inj_pd 0 o000 o060 o120 o180 o240 o300 dco",
        "xpg vdd 0 refi width0 width1 0 en_short en_pd inj injb inj_pd pulsegen",
        f"xob vdd 0 vbn {TAP_P} {TAP_N} clk_out fb outbuf",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "* replica pulse generator's input inverter",
        "xrepinn refb_rep refi 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
        "xrepinp refb_rep refi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        "crefb_rep refb_rep 0 6f",
        "* top-level wire loads, and the divider and detector inputs on fb",
        "cw_refi refi 0 20f",
        "cw_inj inj 0 10f",
        "cw_inj_pd inj_pd 0 10f",
        "cw_injb injb 0 5f",
        "cw_fb fb 0 15f",
        "cfb_load fb 0 6f",
    ]


def quiet_blocks():
    """Bias, DCO and output buffer, pulse inputs held low."""
    dropped = ("xpg", "xrep", "crefb_rep", "cw_injb", "cw_refi", "* replica")
    return [line for line in ring_blocks() if not line.startswith(dropped)] + ["rinj inj 0 1k", "rinj_pd inj_pd 0 1k"]


# nodes that the codes set; a state carried to other codes leaves them to the operating point
CODE_NODES = re.compile(r"^(band\d|fine\d|width\d|xdco\.(line|low|high|fineb|dac)\w*)$")
# band k switches on the capacitors of lines 1 to k, each a plate on every ring node
LINES = 15
PHASES = ("000", "060", "120", "180", "240", "300")
# nodes that a source drives, never given an initial condition: KLU has no matrix entry for one
DRIVEN = re.compile(r"^(vdd|enable|settle|en_pd|en_short|refsrc|band\d|fine\d|width\d)$")
# the source gate's hold while a ring starts from a kick (F)
GATE_HOLD = 1e-6
# reference delay of a run whose reference never rises
NEVER = 1.0


def reference(td, vdd, count=1000):
    """refi from a kit buffer, first rising edge at td, then every reference period."""
    return [
        f"vrefsrc refsrc 0 pulse(0 {vdd} {td:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g} {count})",
        "xrefbuf refsrc 0 0 vdd vdd refi sky130_fd_sc_hd__buf_4",
    ]


def enable_schedule(net, levels, first_edge, vdd):
    """A pulse-generator enable, level k set a quarter period before refi's k-th rising edge (in its low half)."""
    points = []
    for index, level in enumerate(levels):
        value = vdd if level else 0.0
        time = first_edge + (index - 0.25) * T_REF
        if index == 0:
            points.append(f"0 {value}")
        else:
            points.append(f"{time:.6g} {points[-1].split()[1]}")
            points.append(f"{time + 50e-12:.6g} {value}")
    return f"v{net} {net} 0 pwl({' '.join(points)})"


def base_lines(corner, codes, n, title, pulses=True):
    """The blocks at held codes. Without pulses the pulse generator and the replica's input stage are left
    out and inj is held low; the ring nodes keep their loads."""
    vdd = corner.vdd
    width = codes.get("width", WIDTH_CODE[n])
    return [
        f"* {title}", *spicerun.includes(corner, top=False, kit_cells=True),
        "vdd vdd 0 {vdd}",
        "ven enable 0 dc {vdd}",
        "* the source gate's filter in place, as after start-up",
        "vsettle settle 0 dc 0",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("width", ["width0", "width1"], width, vdd),
        "ven_pd en_pd 0 dc 0",
        *(ring_blocks() if pulses else quiet_blocks()),
    ]


def initial_lines(state):
    """.ic lines for every node of a settled state, a few nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def carried(state, band_from, band_to):
    """A settled state without the nodes that the codes set, to start a ring at other codes. A plate that
    the new band switches off would start near ground and take hundreds of nanoseconds to float up to the
    ring's mean level, so it starts from a plate that stays off; one switched on starts from a plate that
    stays on (the switch pulls it down at once either way)."""
    result = {node: value for node, value in state.items() if not CODE_NODES.match(node)}
    like = LINES if band_to < band_from else 1
    low, high = sorted((band_from, band_to))
    if low < like <= high:
        return result
    for line in range(low + 1, high + 1):
        for phase in PHASES:
            node, model = f"xdco.band{line}_{phase}", f"xdco.band{like}_{phase}"
            if node in result and model in result:
                result[node] = result[model]
    return result


def held_lines(state):
    """.ic lines of a state for the decks run with KLU, without the nodes that a source drives."""
    return initial_lines({node: value for node, value in state.items() if not DRIVEN.match(node)})


def band_of(state, vdd):
    if any(net not in state for net in BAND_NETS):
        raise SimulationError("the settled state has no band code")
    return sum(1 << bit for bit, net in enumerate(BAND_NETS) if state[net] > vdd / 2)


def idle_lines(corner, codes, n, title):
    """The blocks of the pulsed runs with the pulse generator enabled and refi held low. Settled states come
    from this deck, so that every later run starts with all of its nodes set and its operating point needs
    no gmin stepping, and the runs with and without a pulse share one deck up to the reference edge."""
    lines = base_lines(corner, codes, n, title)
    return lines + [*reference(NEVER, corner.vdd, count=1), "ven_short en_short 0 dc {vdd}"]


def control(commands, klu=False):
    return [".options method=trap" + (" klu" if klu else ""), ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9",
            *commands, "quit", ".endc", ".end"]


# Settled state

def read_state(path):
    """Node voltages at the last point of an ngspice ascii rawfile, by node name."""
    text = Path(path).read_text(errors="replace").splitlines()
    try:
        start = text.index("Variables:") + 1
        values_at = text.index("Values:")
    except ValueError as error:
        raise SimulationError(f"{path}: not an ascii rawfile") from error
    names = [line.split()[1] for line in text[start:values_at]]
    numbers = " ".join(text[values_at + 1:]).split()
    per_point = len(names) + 1
    if not names or len(numbers) < per_point or len(numbers) % per_point:
        raise SimulationError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    last = numbers[-per_point:]
    state = {}
    for name, value in zip(names, last[1:]):
        # node voltages only; branch currents and device-internal nodes are left to the solver
        if name == "time" or "#" in name or name.startswith("i(") or not name.startswith("v("):
            continue
        state[name[2:-1]] = float(value)
    if not state:
        raise SimulationError(f"{path}: no node voltages")
    return state


STATE_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")


def read_nodes(path):
    """Node voltages at the end of a run from its wrnodev file, by node name. wrnodev writes the same
    nodes as the rawfile's last point, to the six digits that the .ic lines carry, without storing and
    writing every vector of the run."""
    state = {}
    for text in Path(path).read_text(errors="replace").splitlines():
        if not text.startswith(".ic"):
            continue
        match = STATE_LINE.match(text)
        if not match:
            raise SimulationError(f"{path}: unreadable state line {text!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable state line {text!r}") from error
        # device-internal nodes are left to the solver, as in read_state
        if "#" not in match.group(1):
            state[match.group(1)] = value
    if not state:
        raise SimulationError(f"{path}: no node voltages")
    return state


def run(deck_text, folder, name):
    """One run, any error line fails it; so does an initial condition that KLU could not place, after
    which ngspice skips the analysis with a warning only."""
    cpu = spicerun.run_strict(deck_text, folder, name)
    if "cannot create a new element" in (folder / f"{name}.log").read_text(errors="replace"):
        raise SimulationError(f"{folder / name}: an initial condition on a node without a matrix entry")
    return cpu


def step_for(n):
    """About 52 time steps an output period."""
    return round(T_REF / n / 52, 13)


def settle(corner, folder, n, codes, t_stop=120e-9, window=50e-9, start=None, coarse=240e-9, hold=False):
    """Free-running ring run until the bias has settled, from a kick or from a settled state. Returns the node
    voltages at the end, the frequency over the last window, its drift against the window before and the
    ring's next rising edge after the end (in a run started from that state).

    From a kick, the bias first settles in a run at a coarse time step (a third of the fine one), whose
    frequency is not used, and the fine run then continues from its state. With hold, that first run holds
    the DCO's 14 pF source gate at its operating point on a 1 uF capacitor, which the fine run does not
    have: the ring's start would otherwise kick the gate, which the bias takes a few hundred nanoseconds to
    restore. The fine run's drift check judges the result either way."""
    cpu = 0.0
    if start is None:
        lines = idle_lines(corner, codes, n, "Coarse settling of the free-running ring")
        lines += [f".ic v(o000)=0 v(o180)={corner.vdd}"]
        if hold:
            lines += [f"chold xdco.gate 0 {GATE_HOLD:g}"]
        lines += control([f"tran {3 * step_for(n):.4g} {coarse:.6g} {coarse - 0.5e-9:.6g} {3 * step_for(n):.4g}",
                          "wrnodev coarse.ic"], klu=True)
        cpu += run("\n".join(lines) + "\n", folder, "coarse")
        start = read_nodes(folder / "coarse.ic")
    (result,), fine_cpu = settle_codes(corner, folder, [("settle", n, codes)], start, t_stop, window)
    result["cpu_s"] = cpu + fine_cpu
    return result


def settle_codes(corner, folder, points, start, t_stop, window):
    """Free-running runs at several codes in one process, each from the same settled state, for (name, N,
    codes) points. The ring keeps its bias, supply and phase from the state and only the nodes that the
    codes set start from the operating point, so a fine or band change needs no second settling from a
    kick. Returns one result a point as settle() does, and the process's CPU seconds."""
    lines = idle_lines(corner, points[0][2], points[0][1], "Settled states of the free-running ring")
    bands = {codes["band"] for _, _, codes in points}
    if len(bands) != 1:
        raise SimulationError(f"one settling process holds one band, not {sorted(bands)}")
    lines += held_lines(carried(start, band_of(start, corner.vdd), bands.pop()))
    commands = []
    for name, n, codes in points:
        step = step_for(n)
        commands += spicerun.alter_codes("band", BAND_NETS, codes["band"], corner.vdd)
        commands += spicerun.alter_codes("fine", FINE_NETS, codes["fine"], corner.vdd)
        commands += spicerun.alter_codes("width", ["width0", "width1"], codes.get("width", WIDTH_CODE[n]), corner.vdd)
        # the run keeps its two windows, and wrnodev writes the state at its last point
        commands += [f"tran {step:.4g} {t_stop:.6g} {max(0.0, t_stop - 2 * window - 1e-9):.6g} {step:.4g}",
                     f"wrdata {name}.dat v({TAP_P}) v({TAP_N})", f"wrnodev {name}.ic", "destroy all"]
    cpu = run("\n".join(lines + control(commands, klu=True)) + "\n", folder,
              points[0][0] if len(points) == 1 else "settle")
    results = []
    for name, _, _ in points:
        data = measure.read_wrdata(folder / f"{name}.dat")
        t, v = data["time"], data[f"v({TAP_P})"] - data[f"v({TAP_N})"]
        late = measure.frequency(t, v, 0.0, settle=t_stop - window)
        early = measure.frequency(t[t <= t_stop - window], v[t <= t_stop - window], 0.0, settle=t_stop - 2 * window)
        rises = measure.edges(t, v, 0.0)
        next_rise = rises[-1] + 1 / late - t[-1]
        results.append({"state": read_nodes(folder / f"{name}.ic"), "f_hz": late,
                        "drift_pct": 100 * (late - early) / early, "next_rise_s": float(next_rise)})
    return results, cpu


# Single pulses

def single_pulse(data, vdd, index):
    """Rising and falling edges of the one inj pulse of a pulse run."""
    inj_rise = measure.edges(data["time"], data["v(inj)"], vdd / 2)
    inj_fall = measure.edges(data["time"], data["v(inj)"], vdd / 2, rising=False)
    if inj_rise.size != 1 or inj_fall.size != 1:
        raise SimulationError(f"pulse run {index}: {inj_rise.size} inj pulses, expected one")
    return inj_rise, inj_fall


def ring_edges(data, rising=True):
    return measure.edges(data["time"], data[f"v({TAP_P})"] - data[f"v({TAP_N})"], 0.0, rising=rising)


def phase_response(corner, folder, n, codes, timings_ps, state=None, length=None, settled=None):
    """Single pulses fired into the settled ring, each run against the same run without the pulse.

    timings_ps places each pulse's inj rise after a rising ring edge of the run without the pulse. Returned
    e_ps is the measured inj rise minus that edge, shifted so that w(0) = 0 (e_zero_ps is the shift; positive
    e is a ring early at the pulse), w_ps the shift of the ring's late edges and delta_ps the shift of the
    first fb rise after the pulse (both positive when later).

    Given the settled result rather than its state alone, the pulses are placed on the settled ring's own
    edges and the run without a pulse shares the process with the pulsed runs."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    cpu = 0.0
    # room for the pulse a period and a half in, and four periods after the ring has settled from it
    length = length or 3.5e-9 + 4 * T_REF / n
    if state is None and settled is None:
        settled = settle(corner, folder / "settle", n, codes)
        cpu = settled["cpu_s"]
    if settled is not None:
        state = settled["state"]

    # Every run has the same deck up to its reference edge; the run without a pulse has none.
    first = 1.5e-9
    step = step_for(n)
    lines = idle_lines(corner, codes, n, "Phase response of single injection pulses") + held_lines(state)
    commands = [f"tran {step:.4g} {first + length:.6g} 0 {step:.4g}", f"wrdata free.dat {PROBES}", "destroy all"]
    earliest = first + SOURCE_TO_INJ - 0.3e-9
    if settled is None:
        cpu += run("\n".join(lines + control(commands, klu=True)) + "\n", folder, "free")
        free = measure.read_wrdata(folder / "free.dat")
        rises = ring_edges(free)
        anchor = rises[rises > earliest][0]
        commands = []
    else:
        period = 1 / settled["f_hz"]
        anchor = settled["next_rise_s"] + period * math.ceil((earliest - settled["next_rise_s"]) / period)

    sources = []
    for index, timing in enumerate(timings_ps):
        source = anchor + 1e-12 * timing - SOURCE_TO_INJ
        sources.append(source)
        commands += [f"alter @vrefsrc[pulse] = [ 0 {vdd} {source:.6g} 40p 40p {T_REF / 2 - 40e-12:.6g} {T_REF:.6g} 1 ]",
                     f"tran {step:.4g} {first + length:.6g} 0 {step:.4g}",
                     f"wrdata pulse{index}.dat {PROBES}", "destroy all"]
    cpu += run("\n".join(lines + control(commands, klu=True)) + "\n", folder, "pulses")
    free = measure.read_wrdata(folder / "free.dat")
    rises = ring_edges(free)

    free_fb = measure.edges(free["time"], free["v(fb)"], vdd / 2)
    e_raw, w, delta, width, delay, placed = [], [], [], [], [], []
    stage_delta = {stage: [] for stage in STAGES}
    for index in range(len(timings_ps)):
        data = measure.read_wrdata(folder / f"pulse{index}.dat")
        inj_rise, inj_fall = single_pulse(data, vdd, index)
        refi = measure.edges(data["time"], data["v(refi)"], vdd / 2)
        # from the reference edge on, the pulse's path can move an edge already in flight (fb at ff)
        since = refi[refi < inj_rise[0]][-1]
        shift = injection.pulse_shift(rises, ring_edges(data), inj_rise[0], settle=2.5e-9, since=since)
        first_fb = injection.first_edge_shift(free_fb, measure.edges(data["time"], data["v(fb)"], vdd / 2),
                                              inj_rise[0], since=since)
        e_raw.append(1e12 * injection.timing_error(rises, inj_rise[0]))
        w.append(1e12 * shift)
        delta.append(1e12 * first_fb)
        width.append(1e12 * (inj_fall[0] - inj_rise[0]))
        for stage, (plus, minus) in STAGES.items():
            edges_free = measure.edges(free["time"], free[f"v({plus})"] - free[f"v({minus})"], 0.0)
            edges_pulsed = measure.edges(data["time"], data[f"v({plus})"] - data[f"v({minus})"], 0.0)
            stage_delta[stage].append(1e12 * injection.first_edge_shift(edges_free, edges_pulsed, inj_rise[0],
                                                                        since=since))
        delay.append(1e12 * (inj_rise[0] - since))
        placed.append(1e12 * (inj_rise[0] - sources[index]))
    zero = injection.zero_crossing(e_raw, w)
    # the response repeats every ring period, so each error is taken within half a period of the lock point
    period = 1e12 * float(np.mean(np.diff(rises)))
    centred = [(value - zero + period / 2) % period - period / 2 for value in e_raw]
    return {"e_ps": centred, "w_ps": w, "delta_ps": delta, "e_zero_ps": zero,
            "e_raw_ps": e_raw, "width_ps": width, "refi_to_inj_ps": float(np.mean(delay)),
            "source_to_inj_ps": float(np.mean(placed)), "stage_delta_ps": stage_delta,
            "period_ps": period, "cpu_s": cpu}


# Held runs

def lock_edges(corner, folder, n, codes, settled, cycles, e_start_ps, source_to_inj_ps, skip=4, name="held"):
    """Injection with one pulse in `skip` skipped, from a settled state, for a count of reference cycles.
    The first pulse's inj rise lands e_start_ps after a rising ring edge (the raw timing error of the phase
    response). Returns the ring's rising edges, the inj rises, the first reference instant (refi's source
    edge) and the pattern."""
    vdd = corner.vdd
    # refi's first edge a few ring periods in, placed on the settled ring's own edges
    period = 1 / settled["f_hz"]
    ahead = settled["next_rise_s"] + period * math.ceil((1e-9 - settled["next_rise_s"]) / period)
    first = ahead + 1e-12 * (e_start_ps - source_to_inj_ps)
    pattern = [(k % skip) != skip - 1 for k in range(cycles)]
    lines = base_lines(corner, codes, n, "Injection held with one pulse in four skipped")
    lines += [*reference(first, vdd), enable_schedule("en_short", pattern, first, vdd),
              *held_lines(settled["state"])]
    # the phase is read at each reference instant, the last one at the start of the last cycle
    t_stop = first + (cycles - 1) * T_REF + 3 * period
    commands = [f"tran {step_for(n):.4g} {t_stop:.6g} 0 {step_for(n):.4g}",
                f"wrdata {name}.dat v({TAP_P}) v({TAP_N}) v(inj) v(refi)"]
    cpu = run("\n".join(lines + control(commands, klu=True)) + "\n", folder, name)
    data = measure.read_wrdata(folder / f"{name}.dat")
    return {"rises": ring_edges(data), "inj": measure.edges(data["time"], data["v(inj)"], vdd / 2),
            "refi": measure.edges(data["time"], data["v(refi)"], vdd / 2), "first": first, "pattern": pattern,
            "simulated_s": t_stop, "cpu_s": cpu}
