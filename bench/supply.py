#!/usr/bin/env python3
"""Supply-ripple bench: deterministic jitter with the codes held at lock and one pulse in four skipped."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import presets  # noqa: E402
import spicerun  # noqa: E402
import numpy as np  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

from model import supply  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
RIPPLE_HZ = 5e6
RIPPLE_PP = 10e-3
GATING = 4
N_VALUES = (8, 10, 12)
BAND_NETS = [f"band{i}" for i in range(4)]
FINE_NETS = [f"fine{i}" for i in range(8)]
COARSE_NETS = [f"c{i}" for i in range(5)]
DFINE_NETS = [f"f{i}" for i in range(6)]
WIDTH_CODE = {8: 0, 10: 1, 12: 2}
REF_DELAY = 2e-9
# clock-to-output of the logic's flip-flop that drives en_short
LOGIC_DELAY = 0.2e-9
# supply network of the digital neighbours: output resistance and decoupling
SOURCE_OHMS = 1.0
DECOUPLING = 200e-12

# lock runs: two for each N, each read over its last gating period and ending on a gating boundary so
# that the next run continues it. The first holds the scan's code for LOCK_FIRST cycles. The second
# continues it for LOCK_SECOND cycles at that code corrected by the error after the skip over
# LOCK_SLOPE times the scan's step a code, at least LOCK_OFFSET codes away. On the extracted DCO the
# lock runs read 1.0 to 1.3 times the scan's step, so the second code lands past lock. After a step
# of eight codes the ring's phase moved for five to six cycles (typical corner, N = 10), so the
# second run is read over its third gating period, as the first.
LOCK_FIRST = 12
LOCK_SECOND = 12
LOCK_SLOPE = 0.8
LOCK_OFFSET = 8

# held runs: the lock code continued from the nearer lock run's end without ripple, and moved until
# the settled error after the skip lies within half a code of zero. The first lock runs were still
# moving their edges by 40 ps between their second and third gating periods (typical corner), so
# their codes are a start only. The ring counts as settled when no edge of the last gating period
# lies more than SETTLED_DRIFT from its place in the gating period before it.
HELD_CYCLES = 12
HELD_MORE = 8
HELD_TRIES = 4
SETTLED_DRIFT = 4e-12
# refi in the lock and held runs against the delay line's own refi
REFI_TOLERANCE = 3e-12

# ripple runs: SETTLE_CYCLES with the ripple from the held run's end, then one whole ripple period
SETTLE_CYCLES = 2
RIPPLE_CYCLES = round(F_REF / RIPPLE_HZ)

# 50 steps an output cycle in the lock and ripple runs. At N = 8 (typical corner) one ripple run read
# 72.0, 62.2 and 58.8 ps at 25, 50 and 100 steps, so 50 steps reads a few picoseconds high.
STEPS_PER_CYCLE = 50
RETRY_STEPS = 60
# ngspice runs at once, one thread each
WORKERS = int(os.environ.get("AGORIA_SPICE_PROCESSES", "2"))

# DCO frequency scan, one run from band 15 down to band 0. A fine step kicks the DCO's source gate and
# takes over 100 ns to settle, while a band step settles within 10 ns. The scan holds band 15 at both
# fine codes first, then walks down the bands, so that its end state has the plates of every band
# capacitor that a lock run switches off already floating.
SCAN_FINE = (64, 192)
SCAN_SETTLE = 150e-9
SCAN_FINE_SETTLE = 80e-9
SCAN_HOLD = 10e-9
SCAN_USE = 6e-9
# 50 steps a cycle at 1.29 GHz, above the top band at every corner
SCAN_STEP = 15.5e-12

# delay line alone: refi and refd delays and the coarse step, over a few reference cycles
LINE_CYCLES = 3
LINE_STEP = 20e-12
# input buffer of the replica pulse generator, which the ripple runs leave out, on refi
REPLICA_INPUT = 6e-15
# where the copy of the lock runs' refi source crosses mid-supply in the delay line's run
FIXTURE_PROBE = 2.5e-9

# Supply paths, each rippled alone in a run of its own at the worst N, from the held state, without the
# delay line. The DCO is a bench-side copy of its subcircuit with its vdd pins split by what they feed
# (split_dco): the source and DAC units' sources and bulks, the pins on vdd that touch the source
# gate (its filter's capacitance and wiring to vdd, its pull-up and bypass devices), and the bulks of
# every other PMOS device. The bias gets a supply net of its own for vbp's path.
PATHS = {"source": "source and DAC units' sources and bulks", "gate": "source gate's own pins on vdd",
         "bias": "bias's supply", "well": "bulks of the DCO's other PMOS devices"}
SHARE_LABELS = {"source": "the source (ripple across the source and DAC units)", "gate": "the gate path",
                "bias": "vbp (the bias)", "well": "the n-well"}
SPLIT_PINS = ("vdd_source", "vdd_gate", "vdd_well")
PATH_PINS = {"source": "vdd_source", "gate": "vdd_gate", "well": "vdd_well"}
SPLIT_NAME = "dco_split"
# The path runs take 20 steps an output cycle, against the ripple runs' 50, to keep their five runs
# near 3 CPU minutes a corner (216 s with the schematic DCO at tt). A run with no pin rippled starts
# from the same state at the same step, and each share is its path run's fitted tone less that run's:
# the held state was made at 50 steps, and the ring's move to the coarser step read as 6.9 ps pp of
# tone in a path run whose pins carried almost nothing (schematic DCO, tt, N = 12, 25 steps). Paths
# that move the gate by a few microvolts still read 3 to 4 ps pp, which is the reading's floor.
PATH_STEPS = 20
BASELINE = "none"


# Decks

def oscillator_lines(supply_net, split=None, bias_net=None):
    """Bias, DCO and output buffer with its loads, all on one supply net. With split, a mapping of the
    split DCO copy's extra supply pins to nets, the DCO is that copy (split_dco); bias_net moves the
    bias to a supply net of its own."""
    pins = [supply_net] if split is None else [supply_net, *(split[pin] for pin in SPLIT_PINS)]
    return [
        f"xbias {bias_net or supply_net} 0 enable vbp vbn bias",
        f"xdco {' '.join(pins)} 0 enable vbp settle {' '.join(BAND_NETS)} {' '.join(FINE_NETS)}",
        f"+ inj inj_pd rep_inj out000 out060 out120 out180 out240 out300 {'dco' if split is None else SPLIT_NAME}",
        f"xob {supply_net} 0 vbn out000 out180 clk_out fb outbuf",
        "* PHY load, 100 fF",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "* 100 um of wire and the divider and detector inputs",
        "cw_fb fb 0 15f",
        "cfb_inputs fb 0 8f",
    ]


def scan_plan():
    """Band and fine code of each hold from time 0, and the measured window at the end of each hold:
    band 15 at the second and then the first fine code, then bands 14 to 0 at the first."""
    low, high = SCAN_FINE
    holds = [(0.0, 15, high), (SCAN_SETTLE, 15, low)]
    ends = [SCAN_SETTLE, SCAN_SETTLE + SCAN_FINE_SETTLE]
    for band in range(14, -1, -1):
        holds.append((ends[-1], band, low))
        ends.append(ends[-1] + SCAN_HOLD)
    return [(start, band, fine, (end - SCAN_USE, end)) for (start, band, fine), end in zip(holds, ends)]


def scan_deck(corner):
    plan = scan_plan()
    t_stop = plan[-1][3][1]
    lines = ["* DCO scan: free-running frequency of every band, band 15 at two fine codes",
             *spicerun.includes(corner, top=False)]
    lines += [
        "* the bench's supply network, so that the DCO's source gate settles where the lock runs need it",
        "vvdd_source vdd_source 0 dc {vdd}",
        f"rvdd_source vdd_source vdd {SOURCE_OHMS:g}",
        f"cvdd_decoupling vdd 0 {DECOUPLING:.4g}",
        "ven enable 0 dc {vdd}",
        "* the source gate's filter in place from the start, as after start-up",
        "vsettle settle 0 dc 0",
        "vinj inj 0 0",
        "vinj_pd inj_pd 0 0",
        "vrep_inj rep_inj 0 0",
        *oscillator_lines("vdd"),
        *spicerun.code_schedule("band", BAND_NETS, [(start, band) for start, band, _, _ in plan], corner.vdd),
        *spicerun.code_schedule("fine", FINE_NETS, [(start, fine) for start, _, fine, _ in plan], corner.vdd),
        ".ic v(out000)=0 v(out180)={vdd}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {SCAN_STEP:.4g} {t_stop:.6g} 0 {SCAN_STEP:.4g}",
        "wrdata scan.dat v(fb) v(vdd)",
        "wrnodev scan.ic",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def en_short_points(cycles, vdd):
    """en_short low in every fourth reference cycle from the first, changed just after the reference
    edge as the logic does, long before the pulse generator latches it at refi."""
    points, level = [f"0 {vdd}"], vdd
    for cycle in range(cycles):
        want = 0.0 if cycle % GATING == 0 else vdd
        if want != level:
            at = REF_DELAY + cycle * T_REF + LOGIC_DELAY
            points += [f"{at:.6g} {level}", f"{at + 50e-12:.6g} {want}"]
            level = want
    return points


def supply_lines(ripple, shared):
    """Supply network of the bench and the supply net of each group: 'ring' (bias, pulse generator,
    DCO, output buffer and the en_short driver) and 'line' (delay line). ripple is the set of groups
    that carry the ripple, and a shared supply is one node for both groups."""
    lines = ["* supply network: source, output resistance, decoupling"]
    if shared:
        if ripple not in (set(), {"ring", "line"}):
            raise ValueError(f"a shared supply ripples for every group or none, not {sorted(ripple)}")
        groups = {"ring": "vdd", "line": "vdd"}
        nets = [("vdd", bool(ripple))]
    else:
        groups = {"ring": "vdd_ring", "line": "vdd_line"}
        nets = [("vdd_ring", "ring" in ripple), ("vdd_line", "line" in ripple)]
    for net, rippled in nets:
        wave = f" sin({{vdd}} {RIPPLE_PP / 2:.4g} {RIPPLE_HZ:.6g})" if rippled else ""
        lines += [
            f"v{net}_source {net}_source 0 dc {{vdd}}{wave}",
            f"r{net}_source {net}_source {net} {SOURCE_OHMS:g}",
            f"c{net}_decoupling {net} 0 {DECOUPLING:.4g}",
        ]
    lines += ["vbench vbench 0 {vdd}",
              clock_source("refsrc", REF_DELAY),
              "* reference on a clean supply",
              "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4"]
    return lines, groups, [net for net, _ in nets]


def clock_source(net, rising):
    """A 100 MHz sine that rises through mid-supply at rising, for a kit buffer to square. A pulse
    source puts a breakpoint on every edge, and at ss_125C_1v71, N = 10 the time step collapsed at
    one of them, 132 ns into a ripple run, in two versions of the bench."""
    phase = -360.0 * ((F_REF * rising) % 1.0)
    return f"v{net} {net} 0 sin({{vdd / 2}} {{vdd / 2}} {F_REF:.6g} 0 0 {phase:.6g})"


def transient(step, t_stop, name, vectors):
    return [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.dat {' '.join(f'v({vector})' for vector in vectors)}",
        f"wrnodev {name}.ic",
        ".endc",
        ".end",
    ]


def line_deck(corner, kit, load_ohms):
    """Delay line at coarse 16 and fine 32 with the ripple runs' loads on refi, on the bench's supply
    network, and a copy of the lock runs' refi source with the same loads."""
    supply_net, _, _ = supply_lines(set(), True)
    vdd = corner.vdd
    lines = ["* Delay line alone: refi and refd delays and the coarse step, and the lock runs' refi source",
             *spicerun.includes(corner, top=False), f".include {kit}", *supply_net,
             "* draws the oscillator's supply current, which lowers the line's supply by a few millivolts",
             f"rload_oscillator vdd 0 {load_ohms:.6g}",
             *spicerun.code_sources("coarse", COARSE_NETS, 16, vdd),
             *spicerun.code_sources("dfine", DFINE_NETS, 32, vdd),
             *spicerun.code_sources("width", ["width0", "width1"], WIDTH_CODE[10], vdd),
             "ven_short en_short 0 dc {vdd}",
             f"xdcdl vdd 0 ref {' '.join(COARSE_NETS)} {' '.join(DFINE_NETS)} refd refi dcdl",
             "* detector clock",
             "crefd_input refd 0 10f",
             "cw_refd refd 0 15f",
             "* copy of the lock runs' refi source",
             clock_source("refksrc", REF_DELAY + FIXTURE_PROBE),
             "xrefkbuf refksrc 0 0 vbench vbench refk sky130_fd_sc_hd__buf_4"]
    for net, suffix in (("refi", ""), ("refk", "k")):
        lines += [
            f"* {net} loads: pulse generator, replica input and wire as in the ripple runs",
            f"xpg{suffix} vdd 0 {net} width0 width1 0 en_short 0 inj{suffix} injb{suffix} inj_pd{suffix} pulsegen",
            f"crep_input{suffix} {net} 0 {REPLICA_INPUT:.4g}",
            f"cw_{net} {net} 0 20f",
            "* the DCO's switch gates",
            f"cinj{suffix} inj{suffix} 0 30f",
            f"cinj_pd{suffix} inj_pd{suffix} 0 30f",
            f"cw_injb{suffix} injb{suffix} 0 5f",
        ]
    lines += guide_pulse_generator(("xpg", "xpgk"))
    return "\n".join(lines + transient(LINE_STEP, LINE_CYCLES * T_REF, "line",
                                        ["ref", "refi", "refd", "refk", "xdcdl.tap0", "xdcdl.tap31"])) + "\n"


def bench_deck(corner, kit, codes, n, cycles, step, ripple, shared=True, state=None, guide=False, refi=None,
               name="run", t_stop=None, path=None, split=None):
    """Bias, pulse generator, DCO and output buffer with the codes held, and the delay line. With refi,
    the delay line is left out and a kit buffer gives refi that many seconds after the reference.
    The replica pulse generator is left out and its input buffer's gates load refi. ripple and shared
    are as in supply_lines. With path (one of PATHS), the supply network carries no ripple and the
    ripple rides on that path's pins alone, through a source in series with the ring's supply, so that
    every pin keeps the held run's DC level; split is the split DCO copy's lines (split_dco)."""
    vdd = corner.vdd
    t_stop = t_stop or cycles * T_REF
    if path is not None and (ripple or (path not in PATHS and path != BASELINE) or split is None):
        raise ValueError(f"a path run ripples one of {sorted(PATHS)} alone, or none, with the split DCO, "
                         f"not {path!r}")
    supply_net, groups, nets = supply_lines(ripple, shared)
    ring, line_net = groups["ring"], groups["line"]
    lines = [f"* Supply ripple bench, N = {n}", *spicerun.includes(corner, top=False), f".include {kit}", *supply_net]
    pins, bias_net = None, None
    if path is not None:
        rippled = "vdd_path"
        lines += [f"* ripple on the {PATHS.get(path, 'no pin')} alone",
                  f"vripple_path {rippled} {ring} dc 0 sin(0 {RIPPLE_PP / 2:.4g} {RIPPLE_HZ:.6g})", *split]
        pins = {pin: (rippled if pin == PATH_PINS.get(path) else ring) for pin in SPLIT_PINS}
        bias_net = rippled if path == "bias" else None
        nets = [*nets, rippled]

    # en_short from the logic on the shared supply
    lines += [
        f"ven_short_logic en_short_logic 0 pwl({' '.join(en_short_points(cycles + 1, vdd))})",
        f"xen_short_buf en_short_logic 0 0 {ring} {ring} en_short sky130_fd_sc_hd__buf_2",
    ]

    # held codes, and the source gate's filter in place as in tracking
    lines += [
        "ven enable 0 dc {vdd}",
        "vsettle settle 0 dc 0",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *(spicerun.code_schedule("fine", FINE_NETS, codes["fine"], vdd) if isinstance(codes["fine"], list)
          else spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd)),
        *spicerun.code_sources("width", ["width0", "width1"], WIDTH_CODE[n], vdd),
        "vrep_inj rep_inj 0 0",
    ]

    # blocks
    if refi is None:
        lines += [
            *spicerun.code_sources("coarse", COARSE_NETS, codes["coarse"], vdd),
            *spicerun.code_sources("dfine", DFINE_NETS, codes["dfine"], vdd),
            f"xdcdl {line_net} 0 ref {' '.join(COARSE_NETS)} {' '.join(DFINE_NETS)} refd refi dcdl",
            "* detector clock",
            "crefd_input refd 0 10f",
            "cw_refd refd 0 15f",
        ]
    else:
        # where the delay line puts refi, so that en_short still changes ahead of it
        lines += [clock_source("refisrc", REF_DELAY + refi),
                  "xrefibuf refisrc 0 0 vbench vbench refi sky130_fd_sc_hd__buf_4"]
    lines += [
        "* en_pd low: in tracking the pulses drive the shorting switch only",
        f"xpg {ring} 0 refi width0 width1 0 en_short 0 inj injb inj_pd pulsegen",
        *oscillator_lines(ring, pins, bias_net),
        "* loads: replica pulse generator input, wires as in the top level",
        f"crep_input refi 0 {REPLICA_INPUT:.4g}",
        "cw_refi refi 0 20f",
        "cw_inj inj 0 10f",
        "cw_inj_pd inj_pd 0 10f",
        "cw_injb injb 0 5f",
    ]
    lines += state if state else [".ic v(out000)=0 v(out180)={vdd}"]
    if guide:
        lines += guide_pulse_generator()
    vectors = ["ref", "refi", "inj", "fb", "clk_out", "en_short", *nets, "vbp", "xdco.gate", "xdco.ring"]
    if refi is None:
        vectors += ["refd", "xdcdl.tap0", "xdcdl.tap31"]
    return "\n".join(lines + transient(step, t_stop, name, vectors)) + "\n"


def guide_pulse_generator(instances=("xpg",)):
    """Operating-point guesses for the pulse generator at rest (refi low, no stretch). Without them
    the operating point at the slow corner once put the pulse width ramp at -2.7 V with the stretch
    latch set, and the pulse generator never fired. On a supply ramp it starts at rest."""
    rest = {"drive": "{vdd}", "tap1": "{vdd}", "tap2": "{vdd}", "ramp": "{vdd}", "late": "0", "x": "{vdd}",
            "open": "{vdd}", "openb": "0", "hold_mem": "0", "hold_b": "{vdd}", "hold": "0"}
    return [f".nodeset v({instance}.{node})={value}" for instance in instances for node, value in rest.items()]


# Settled state

# nodes that a held code or a bench source sets
SOURCE_NODES = re.compile(r"^(band\d|fine\d|c\d|f\d|width\d|en_pd|enable|settle|refsrc|refisrc|en_short_logic|vbench"
                          r"|vdd\w*_source)$")
STATE_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")
# the DCO's nodes that only its codes set (presets.code_nets), which a run at other codes must not
# start from another code's level; filled from the netlist at the start of the bench
CODE_NODES = set()


def state_lines(path, keep=None, shared=True, skip=None):
    """.ic lines from a wrnodev file, without the nodes that sources set or that the DCO's codes set
    (skip, CODE_NODES by default). keep limits the nodes to those whose name starts with one of its
    prefixes. A split supply takes the shared node's voltage on both of its nodes. A state that holds
    DCO nodes must hold its source gate and dump node."""
    skip = CODE_NODES if skip is None else skip
    lines, kept = [], set()
    for text in Path(path).read_text().splitlines():
        if not text.startswith(".ic"):
            continue
        match = STATE_LINE.match(text)
        if not match:
            raise SimulationError(f"{path}: unreadable state line {text!r}")
        node, value = match.group(1), float(match.group(2))
        if SOURCE_NODES.match(node) or node in skip or (keep and not node.startswith(keep)):
            continue
        kept.add(node)
        names = [node] if shared or node != "vdd" else ["vdd_ring", "vdd_line"]
        lines += [f".ic v({name})={value:.9g}" for name in names]
    if not lines:
        raise SimulationError(f"{path}: no node voltages")
    if any(node.startswith("xdco.") for node in kept):
        presets.check_stored(kept, "xdco.", str(path))
    return lines


def split_dco(lines):
    """A bench-side copy of the DCO subcircuit (lines from presets.subckt_lines) named SPLIT_NAME, with
    its vdd pins split by path: vdd_source for the sources and bulks of the transistors whose gate is the
    source gate, vdd_gate for every other vdd terminal of an element that touches the source gate, and
    vdd_well for the bulks of the other PMOS devices; the rest stays on vdd. The extra pins follow vdd
    in the port list. Returns the lines and the count of elements moved to each pin."""
    header = lines[0].split()
    if len(header) < 3 or "vdd" not in header[2:]:
        raise SimulationError("split_dco: the DCO subcircuit has no vdd port")
    ports = header[2:]
    at = ports.index("vdd") + 1
    out = [" ".join([".subckt", SPLIT_NAME, *ports[:at], *SPLIT_PINS, *ports[at:]])]
    counts = dict.fromkeys(SPLIT_PINS, 0)
    touches_gate = False
    for line in lines[1:]:
        tokens = line.split()
        _, nodes, model = presets.element(line)
        moved = list(nodes)
        if model and "fet" in model and len(nodes) == 4:
            drain, gate, source, bulk = nodes
            if gate == "gate":
                pin = "vdd_source"
                touches_gate = True
            elif "gate" in (drain, source):
                pin = "vdd_gate"
            else:
                pin = None
            if pin:
                moved = [pin if node == "vdd" else node for node in nodes]
            elif "pfet" in model and bulk == "vdd":
                moved[3] = "vdd_well"
        elif "gate" in nodes:
            moved = ["vdd_gate" if node == "vdd" else node for node in nodes]
        for pin in SPLIT_PINS:
            counts[pin] += int(pin in moved)
        out.append(" ".join([tokens[0], *moved, *tokens[1 + len(nodes):]]))
    out.append(f".ends {SPLIT_NAME}")
    if not touches_gate or not counts["vdd_source"]:
        raise SimulationError("split_dco: no transistor of the DCO has the source gate as its gate and vdd as "
                              "its source")
    if not counts["vdd_well"]:
        raise SimulationError("split_dco: no PMOS bulk of the DCO is on vdd")
    return out, counts


# Runs

def kit_cells(folder):
    """The two kit buffer cells that the bench uses, copied out of the cell library."""
    text = spicerun.KIT_CELLS.read_text().splitlines()
    cells = []
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"):
        start = next(i for i, line in enumerate(text) if line.lower().startswith(f".subckt {name} "))
        end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
        cells += text[start:end + 1]
    path = folder / "kit_cells.spice"
    path.write_text("* kit buffer cells copied from the standard-cell library\n" + "\n".join(cells) + "\n")
    return path


# runs whose time step collapsed and were made again, for the log
RETRIED = []


def run_deck(deck, folder, name):
    """One run in its own folder, CPU from its own process, since runs go side by side. At the slow
    corner, N = 10, the time step collapsed at a source's breakpoint (a reference edge, an en_short
    change) in lock and ripple runs, on a different source's branch each time. Such a run is made once
    more with a finer step, which changes the step sequence there, and the log lists it."""
    try:
        return spicerun.run_strict(deck, folder, name)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        collapsed = re.search(r"time = (\S+?),", str(error))
    lines = deck.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    fields = lines[index].split()
    step = float(fields[1]) * STEPS_PER_CYCLE / RETRY_STEPS
    lines[index] = f"tran {step:.4g} {fields[2]} 0 {step:.4g}"
    cpu = spicerun.run_strict("\n".join(lines) + "\n", folder, name)
    at = f"{float(collapsed.group(1)) * 1e9:.1f} ns" if collapsed else "an unread time"
    RETRIED.append(f"{folder.name}/{name} again at {STEPS_PER_CYCLE}/{RETRY_STEPS} of its step; its time step "
                   f"collapsed at {at}")
    return cpu


# Block runs: scan, lock run, ripple run

def scan(corner, folder):
    """Free-running frequency of every band at both scan codes. The second code's frequency is
    measured in band 15 only and carried to the other bands as the same relative step."""
    cpu = run_deck(scan_deck(corner), folder, "scan")
    data = measure.read_wrdata(folder / "scan.dat")
    t, fb = data["time"], data["v(fb)"]
    found = [measure.frequency(t[t <= end], fb[t <= end], corner.vdd / 2, settle=start)
             for _, _, _, (start, end) in scan_plan()]
    step = found[0] / found[1]
    if step <= 1:
        raise SimulationError(f"the fine code does not raise the frequency in band 15 ({found[1] / 1e9:.4f} GHz at "
                              f"{SCAN_FINE[0]}, {found[0] / 1e9:.4f} GHz at {SCAN_FINE[1]})")
    bands = {band: (f, f * step) for (_, band, _, _), f in zip(scan_plan()[1:], found[1:])}
    start, end = scan_plan()[-1][3]
    held = (t >= start) & (t <= end)
    supply_v = float(np.mean(data["v(vdd)"][held]))
    return {"bands": bands, "state": folder / "scan.ic", "cpu": cpu, "t_stop": end,
            "supply_v": supply_v, "current_a": (corner.vdd - supply_v) / SOURCE_OHMS}


def first_codes(found, n):
    """Band whose interpolated fine code for N f_ref lies nearest mid-range, that fine code, and the
    relative frequency change a fine code there."""
    target = n * F_REF
    low_code, high_code = SCAN_FINE
    estimates = {}
    for band, (f_low, f_high) in found["bands"].items():
        per_code = (f_high - f_low) / (high_code - low_code)
        estimates[band] = (low_code + (target - f_low) / per_code, per_code / target)
    band = min(estimates, key=lambda b: abs(estimates[b][0] - 128))
    fine, slope = estimates[band]
    if not 0 <= fine <= 255:
        raise SimulationError(f"N = {n}: fine code {fine:.0f} in band {band} is outside the fine range")
    return {"band": band, "fine": round(fine), "coarse": 16, "dfine": 32}, slope


def edges_of(data, name, vdd):
    return measure.edges(data["time"], data[f"v({name})"], vdd / 2)


def line_figures(data, vdd):
    """refi and refd delays from the reference, the coarse step from the end taps, where refi rises in
    the reference period from the reference source's crossing, and the delay of the lock runs' refi
    source from its own crossing."""
    ref, refi, refd, copy, first_tap, last_tap = (edges_of(data, name, vdd) for name in
                                                  ("ref", "refi", "refd", "refk", "xdcdl.tap0", "xdcdl.tap31"))
    return {"refi_s": supply.median_delay(ref, refi), "refd_s": supply.median_delay(ref, refd),
            "coarse_step_s": supply.median_delay(first_tap, last_tap) / 31,
            "refi_at_s": source_delay(refi, REF_DELAY, T_REF),
            "fixture_s": source_delay(copy, REF_DELAY + FIXTURE_PROBE, T_REF)}


def source_delay(edges, origin, period):
    """Median time of the edges after the latest crossing of a clock that crosses at origin and every
    period after it, in [0, period). The delays are taken around the first one, so that a delay near
    a whole period does not split between both ends."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("source_delay: no edges")
    delays = np.mod(edges - origin, period)
    around = delays[0] + np.mod(delays - delays[0] + period / 2, period) - period / 2
    return float(np.mod(np.median(around), period))


def phase_offset(delay, target, period):
    """Signed distance from target to delay on a circle of one period."""
    return float(np.mod(delay - target + period / 2, period) - period / 2)


def refi_check(delay, target, where):
    """Signed distance of refi in a run without the delay line from the delay line's own refi. More
    than REFI_TOLERANCE voids the run, since the ripple run that follows would start off lock."""
    offset = phase_offset(delay, target, T_REF)
    if abs(offset) > REFI_TOLERANCE:
        raise SimulationError(f"{where}: refi lies {offset * 1e12:+.1f} ps from the delay line's, more than "
                              f"{REFI_TOLERANCE * 1e12:.0f} ps")
    return offset


def window_pp(edges, period, start, count):
    """Peak-to-peak time interval error of the count edges in [start, start + count periods) against
    an ideal clock of the period. A window with more or fewer edges fails."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < start + count * period)]
    if inside.size != count:
        raise ValueError(f"window_pp: {inside.size} edges in {count} periods from {start * 1e9:.2f} ns")
    error = supply.time_interval_error(inside, period)
    return float(error.max() - error.min())


def gating_drift(rows, first, gating=GATING):
    """Largest move of an edge (optimal, injected, after) between its place in the gating period from
    the reference cycle first and its place one gating period later, from cycle_edges rows. A ring that
    is still pulling in moves its edges from one gating period to the next."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise ValueError(f"gating_drift: expected (index, optimal, injected, after) rows, got shape {rows.shape}")
    table = {int(row[0]): row[1:] for row in rows}
    missing = [index for index in range(first, first + 2 * gating) if index not in table]
    if missing:
        raise ValueError(f"gating_drift: no edges for reference cycles {missing}")
    moves = np.array([table[index + gating] - table[index] for index in range(first, first + gating)])
    return float(np.max(np.abs(moves)))


def lock_figures(data, vdd, n, first_skip, last=None):
    """Tracking errors of both modes over the gating periods from first_skip to the reference cycle
    last, and the optimal edge against its refi edge."""
    t_out = T_REF / n
    ref, refi, fb, inj = (edges_of(data, name, vdd) for name in ("ref", "refi", "fb", "inj"))
    # the injected fb edge: first fb rise after each pulse
    delays = [fb[fb > pulse][0] - ref[ref < pulse][-1] for pulse in inj if (fb > pulse).any() and (ref < pulse).any()]
    if len(delays) < 2:
        raise SimulationError("the lock run shows fewer than two injected edges")
    anchor = float(np.median(delays))
    every = supply.cycle_edges(ref, fb, anchor, t_out)
    rows = every[(every[:, 0] >= first_skip - 1) & (every[:, 0] <= (last if last is not None else np.inf))]
    optimal, fallback, groups = supply.tracking_errors(rows, skipped=0)
    optimal_delay = float(np.median(rows[rows[:, 0] % GATING == GATING - 1, 1]))
    return {"optimal_s": optimal, "fallback_s": fallback, "groups": groups, "anchor_s": anchor,
            "optimal_edge_s": optimal_delay - supply.median_delay(ref, refi), "rows": every,
            "refi_at_s": source_delay(refi, REF_DELAY, T_REF)}


def en_short_margin(data, vdd):
    """Least time from an en_short change to the next rising edge of refi."""
    refi = edges_of(data, "refi", vdd)
    changes = np.sort(np.concatenate([measure.edges(data["time"], data["v(en_short)"], vdd / 2, rising=rising)
                                      for rising in (True, False)]))
    margins = [refi[refi > change][0] - change for change in changes if (refi > change).any()]
    if not margins:
        raise SimulationError("no en_short change before a refi edge")
    return min(margins)


def ripple_figures(data, vdd, n, start, supply_net):
    t_out = T_REF / n
    ripple_period = 1 / RIPPLE_HZ
    out, refi, inj = (edges_of(data, name, vdd) for name in ("clk_out", "refi", "inj"))
    # delay from refi to the clock edge that its pulse injects
    lag = float(np.median([out[out > pulse][0] - refi[refi < pulse][-1] for pulse in inj
                           if (out > pulse).any() and (refi < pulse).any()]))
    # Each window opens half a period before its first edge after start, so that the ripple cannot move an
    # edge across either end. At ss_125C_1v71, N = 10, clk_out edges sat on the boundary and one ripple
    # period from start held 201 of them.
    out_start = mid_period_start(out, t_out, start)
    refi_start = mid_period_start(refi, T_REF, start)
    figures = {
        "dj_s": supply.dj_pp(out, t_out, ripple_period, out_start),
        "refi_s": window_pp(refi, T_REF, refi_start, RIPPLE_CYCLES),
        "ring_s": supply.relative_pp(out, t_out, refi, T_REF, ripple_period, out_start, lag=lag),
        "ripple_v": supply.tone_pp(data["time"], data[f"v({supply_net})"], RIPPLE_HZ, start),
    }
    # ripple across the bias output, the DCO's source gate and the ring supply
    ring_supply = data["v(vdd)"] if "v(vdd)" in data else data["v(vdd_ring)"]
    for key, node in (("vbp_v", "vbp"), ("gate_v", "xdco.gate"), ("ring_v", "xdco.ring")):
        figures[key] = supply.tone_pp(data["time"], ring_supply - data[f"v({node})"], RIPPLE_HZ, start)
    figures["pattern_s"], figures["remainder_s"] = supply.pattern_split(out, t_out, GATING * n, ripple_period,
                                                                       out_start)
    figures["tone"] = supply.ripple_phasor(out, t_out, GATING * n, ripple_period, out_start)
    figures["refi_tone"] = supply.ripple_phasor(refi, T_REF, GATING, ripple_period, refi_start, periods=1)
    return figures


def mid_period_start(edges, period, start):
    """Half a period before the first edge at or after start."""
    later = edges[edges >= start]
    if later.size == 0:
        raise SimulationError(f"no edge after {start * 1e9:.1f} ns")
    return float(later[0] - period / 2)


def line_run(corner, kit, folder, load_ohms):
    cpu = run_deck(line_deck(corner, kit, load_ohms), folder, "line")
    return line_figures(measure.read_wrdata(folder / "line.dat"), corner.vdd), cpu


def lock_run(corner, kit, folder, n, codes, cycles, step, line, state=None, state_file=None):
    """Bias, pulse generator, DCO and output buffer with no ripple, and refi from a kit buffer where the
    delay line puts it, from the scan's state or a lock run's end. The error after the skip is read
    over the last gating period, and the edges' move over the last two."""
    if state_file:
        state = state_lines(state_file, keep=LOCK_STATE)
    # The kit buffer's own delay, which its loads set, is taken off where its source crosses. Without
    # it refi came 115 ps late (typical corner), and each ripple run began 100 ps from lock.
    source = line["refi_at_s"] - line["fixture_s"]
    deck = bench_deck(corner, kit, codes, n, cycles, step, set(), state=state, guide=not state_file, refi=source,
                      name="lock")
    cpu = run_deck(deck, folder, "lock")
    data = measure.read_wrdata(folder / "lock.dat")
    figures = lock_figures(data, corner.vdd, n, first_skip=cycles - GATING)
    figures["margin_s"] = en_short_margin(data, corner.vdd)
    figures["refi_offset_s"] = refi_check(figures["refi_at_s"], line["refi_at_s"], f"N = {n}, {folder.name}")
    figures["drift_s"] = gating_drift(figures["rows"], cycles - 2 * GATING) if cycles >= 2 * GATING else None
    return figures, cpu


def lock_pair(corner, kit, work, n, first, slope, scan_state, line):
    """Both lock runs of one N: [(fine, figures, CPU s, cycles, folder), ...]."""
    step = T_REF / n / STEPS_PER_CYCLE
    folder = work / f"lock_n{n}_f{first['fine']}"
    figures, cpu = lock_run(corner, kit, folder, n, first, LOCK_FIRST, step, line, state=scan_state)
    jump = round(figures["optimal_s"] / (LOCK_SLOPE * slope * T_REF))
    if abs(jump) < LOCK_OFFSET:
        jump = LOCK_OFFSET if jump >= 0 else -LOCK_OFFSET
    fine = max(0, min(255, first["fine"] + jump))
    if fine == first["fine"]:
        raise SimulationError(f"N = {n}: no second lock code inside the fine range from {fine} "
                              f"({figures['optimal_s'] * 1e12:+.1f} ps after the skip)")
    second = work / f"lock_n{n}_f{fine}"
    again, again_cpu = lock_run(corner, kit, second, n, {**first, "fine": fine}, LOCK_SECOND, step, line,
                                state_file=folder / "lock.ic")
    return [(first["fine"], figures, cpu, LOCK_FIRST, folder), (fine, again, again_cpu, LOCK_SECOND, second)]


def held_run(corner, kit, folder, n, codes, line, runs, key, visited=None):
    """The mode's code held without ripple until the ring has settled there, then moved by the settled
    error after the skip (key) over the slope (held_slope) until that error lies within half a code
    of zero. A run at a new code continues the run before it, or else the nearest settled held run or
    lock run, for HELD_CYCLES, and a run at the same code continues the one before for HELD_MORE. A
    run counts as settled when no edge moved by more than SETTLED_DRIFT between its last two gating
    periods; after a step of one code the first gating period still moved by 6 ps. Where the code
    would go back to one already settled, the one nearer lock is kept. More than HELD_TRIES runs void
    the bench, since a ripple run would read the pull-in with the ripple. visited maps settled codes
    to (figures, folder) and is returned with the new ones. Returns the held code, its figures and
    folder, the CPU seconds and cycles of the runs made, and visited."""
    visited = dict(visited or {})
    step = T_REF / n / STEPS_PER_CYCLE
    fine, seconds, cycles, made, state = codes["fine"], 0.0, 0, 0, None
    while True:
        if fine not in visited:
            if state is None:
                starts = [(abs(code - fine), 0, there / "lock.ic") for code, (_, there) in visited.items()]
                starts += [(abs(run[0] - fine), 1, run[4] / "lock.ic") for run in runs]
                state = min(starts, key=lambda start: start[:2])[2]
            length = HELD_CYCLES
            while True:
                if made == HELD_TRIES:
                    raise SimulationError(f"N = {n}: no settled lock code after {cycles} held cycles in {made} runs "
                                          f"from fine {codes['fine']}")
                here = folder if made == 0 else folder / f"more{made}"
                figures, cpu = lock_run(corner, kit, here, n, {**codes, "fine": fine}, length, step, line,
                                        state_file=state)
                made, seconds, cycles, state = made + 1, seconds + cpu, cycles + length, here / "lock.ic"
                length = HELD_MORE
                if figures["drift_s"] <= SETTLED_DRIFT:
                    break
                print(f"# N = {n} held run {os.path.relpath(here, folder.parent)} at fine {fine}: an edge moved "
                      f"{figures['drift_s'] * 1e12:.1f} ps between its last two gating periods, so the ring is "
                      f"still pulling in", flush=True)
            visited[fine] = (figures, here)
        figures, here = visited[fine]
        target = max(0, min(255, fine + round(-figures[key] / held_slope(visited, fine, key, codes["slope_s"]))))
        if target in visited:
            best = min((fine, target), key=lambda code: abs(visited[code][0][key]))
            return best, visited[best][0], visited[best][1], seconds, cycles, visited
        print(f"# N = {n} held run {os.path.relpath(here, folder.parent)} at fine {fine}: settled error after the skip "
              f"{figures[key] * 1e12:+.1f} ps, so the code moves to {target}", flush=True)
        fine, state = target, here / "lock.ic"


def held_slope(visited, fine, key, slope):
    """Error after the skip a code at fine: the secant to the nearest other settled code, or slope
    where there is none or the secant does not fall. At ss_125C_1v71, N = 12, the lock runs gave the
    fallback mode -1.6 ps a code, and two settled codes six apart read -3.1 ps a code."""
    others = [code for code in visited if code != fine]
    if not others:
        return slope
    other = min(others, key=lambda code: (abs(code - fine), code))
    secant = (visited[fine][0][key] - visited[other][0][key]) / (fine - other)
    return secant if secant < 0 else slope


# nodes that a ripple run takes from the held run's end: every node of the blocks that both hold
LOCK_STATE = ("xdco.", "xbias.", "xob.", "xpg.", "xen_short_buf.", "vbp", "vbn", "out", "clk_out", "fb", "inj",
              "en_short", "vdd")


def ripple_run(corner, kit, folder, n, codes, state_file, step, ripple=frozenset({"ring", "line"})):
    """The whole bench from the held run's end state at the held code, with the ripple from time 0.
    The edges are read over one ripple period after SETTLE_CYCLES."""
    shared = set(ripple) == {"ring", "line"}
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    state = state_lines(state_file, keep=LOCK_STATE, shared=shared)
    # up to the first clk_out edge after the window, which closes it
    t_stop = cycles * T_REF + 2 * T_REF / n
    deck = bench_deck(corner, kit, codes, n, cycles, step, set(ripple), shared=shared, state=state, name="ripple",
                      t_stop=t_stop)
    cpu = run_deck(deck, folder, "ripple")
    data = measure.read_wrdata(folder / "ripple.dat")
    start = SETTLE_CYCLES * T_REF
    figures = ripple_figures(data, corner.vdd, n, start, "vdd" if shared else ("vdd_line" if "line" in ripple else "vdd_ring"))
    figures["margin_s"] = en_short_margin(data, corner.vdd)
    lock = lock_figures(data, corner.vdd, n, first_skip=GATING)
    figures["optimal_s"], figures["fallback_s"] = lock["optimal_s"], lock["fallback_s"]
    return figures, cpu, t_stop / T_REF


def path_run(corner, kit, folder, n, codes, state_file, line, path, split):
    """Ring, pulse generator and output buffer without the delay line, from the held run's end state at
    the held code, with the ripple on one path's pins alone from time 0; refi from a kit buffer where
    the delay line puts it, as in the lock runs. Read as the ripple runs are."""
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES
    state = state_lines(state_file, keep=LOCK_STATE)
    t_stop = cycles * T_REF + 2 * T_REF / n
    step = T_REF / n / PATH_STEPS
    refi = line["refi_at_s"] - line["fixture_s"]
    deck = bench_deck(corner, kit, codes, n, cycles, step, set(), state=state, refi=refi, name="ripple", t_stop=t_stop,
                      path=path, split=split)
    cpu = run_deck(deck, folder, "ripple")
    data = measure.read_wrdata(folder / "ripple.dat")
    figures = ripple_figures(data, corner.vdd, n, SETTLE_CYCLES * T_REF, "vdd_path")
    return figures, cpu, t_stop / T_REF


def share_report(n, full, paths, line_run=None):
    """Log lines of each path's share of the supply figure at the worst N, in the order of the plan's
    budget, with how each was measured. paths holds the figures of each path run and of the run with
    no pin rippled (BASELINE), whose tone each path's is taken from."""
    whole, baseline = full["tone"], paths[BASELINE]["tone"]
    print(f"# supply figure by path at N = {n} (worst N): {full['dj_s'] * 1e12:.2f} ps pp in all, of which the "
          f"ripple's fitted tone is {2 * abs(whole) * 1e12:.2f} ps pp and the skipping pattern "
          f"{full['pattern_s'] * 1e12:.2f} ps pp")
    print(f"# path runs: the run with no pin rippled reads {2 * abs(baseline) * 1e12:.2f} ps pp of tone, taken "
          f"from each path's")
    rows = []
    for path in ("source", "gate", "bias", "well"):
        figures = paths[path]
        rows.append((SHARE_LABELS[path], figures["tone"] - baseline, f"ripple on the {PATHS[path]} alone (source "
                     f"gate {figures['gate_v'] * 1e3:.3f} mV pp, vbp {figures['vbp_v'] * 1e3:.3f} mV pp, each against "
                     f"the clean ring supply)"))
    if line_run is not None:
        rows.append(("the delay-line taps ahead of refi", line_run["tone"], "ripple on the delay line's supply alone"))
    else:
        rows.append(("the delay-line taps ahead of refi", full["refi_tone"],
                     "refi's own tone in the whole run, which the injection hands on to the ring"))
    for label, tone, how in rows:
        print(f"# share, {label}: {2 * abs(tone) * 1e12:.2f} ps pp, {supply.signed_share(tone, whole) * 1e12:+.2f} ps "
              f"along the whole run's tone; {how}")
    print(f"# share, the skipping pattern: {full['pattern_s'] * 1e12:.2f} ps pp, the part of the whole run's error "
          f"that repeats every gating period")
    rest = whole - sum(tone for _, tone, _ in rows)
    print(f"# the paths' tones leave {2 * abs(rest) * 1e12:.2f} ps pp of the whole run's tone to the rest (pulse "
          f"generator, output buffer, the DCO's other pins) and to what does not superpose; each path run holds "
          f"the ripple on its own pins with every other pin at the held DC level, from the held state without the "
          f"delay line, at {PATH_STEPS} steps an output cycle against the whole run's {STEPS_PER_CYCLE}, so the "
          f"shares need not add exactly to the whole", flush=True)


# Bench

def lock_codes(first, locks, line, n):
    """Fine codes at which each mode's tracking error is zero, on the line through the two lock runs,
    and the delay line's coarse code that puts refd on the optimal edge."""
    (code_a, lock_a), (code_b, lock_b) = locks
    optimal_edge = line["refi_s"] + lock_b["optimal_edge_s"]
    coarse = 16 + round((optimal_edge - line["refd_s"]) / line["coarse_step_s"])
    codes = {}
    for mode, key in (("optimal", "optimal_s"), ("fallback", "fallback_s")):
        slope = (lock_b[key] - lock_a[key]) / (code_b - code_a)
        fine = round(code_a - lock_a[key] / slope) if slope < 0 else None
        if fine is None or not 0 <= fine <= 255:
            text = (f"N = {n}: the {mode} mode's error reads {lock_a[key] * 1e12:+.1f} ps at fine {code_a} and "
                    f"{lock_b[key] * 1e12:+.1f} ps at fine {code_b}, so its lock code lies outside the fine range")
            # The fallback mode binds no row, so an N without its code is left out of the fallback figure.
            if mode == "fallback":
                print(f"# {text}")
                codes[mode] = None
                continue
            raise SimulationError(text)
        codes[mode] = {**first, "fine": fine, "coarse": max(0, min(31, coarse)), "slope_s": slope}
    return codes


def same_codes(first, second):
    """Whether two held code sets give the same deck."""
    return all(first[key] == second[key] for key in ("band", "fine", "coarse", "dfine"))


def netlist_views(netlist):
    """Which cells the netlist holds as extracted layout, from the header lines that signoff writes."""
    extracted = []
    for text in Path(netlist).read_text().splitlines()[:40]:
        match = re.match(r"^\*\s*(\w+), extracted\b", text)
        if match:
            extracted.append(match.group(1))
    return f"{', '.join(extracted)} extracted, other cells schematic" if extracted else "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps an output cycle in the ripple runs")
    parser.add_argument("--n", type=int, nargs="*", default=list(N_VALUES))
    parser.add_argument("--line-ripple", action="store_true",
                        help="one more ripple run at the worst N with the ripple on the delay line's supply alone")
    args = parser.parse_args()
    cpu = {}
    try:
        corner = spicerun.Corner.from_environment()
        work = corner.folder
        work.mkdir(parents=True, exist_ok=True)
        kit = kit_cells(work)
        dco_lines = presets.subckt_lines(corner.netlist, "dco")
        CODE_NODES.update(f"xdco.{net}" for net in presets.code_nets(dco_lines))
        split, split_counts = split_dco(dco_lines)

        # free-running scan, then the delay line alone with the oscillator's supply current
        found = scan(corner, work / "scan")
        cpu["scan, bias, DCO and output buffer"] = (found["cpu"], found["t_stop"] / T_REF)
        load_ohms = found["supply_v"] / found["current_a"]
        line, seconds = line_run(corner, kit, work / "line", load_ohms)
        cpu["delay line alone"] = (seconds, LINE_CYCLES)
        print(f"# supply bench at {corner.name}, {netlist_views(corner.netlist)}, {SOURCE_OHMS:g} ohm and "
              f"{DECOUPLING * 1e12:.0f} pF supply network")
        print(f"# scan at fine {SCAN_FINE[0]} (GHz), {SCAN_FINE[1]} carried from band 15: " + ", ".join(
            f"band {b} {low / 1e9:.4f} {high / 1e9:.4f}" for b, (low, high) in sorted(found["bands"].items())))
        print(f"# delay line alone at coarse 16, fine 32, with {found['current_a'] * 1e3:.2f} mA drawn from its "
              f"supply as the oscillator draws it: refi {line['refi_s'] * 1e12:.0f} ps and refd "
              f"{line['refd_s'] * 1e12:.0f} ps after the reference, coarse step {line['coarse_step_s'] * 1e12:.1f} ps; "
              f"refi {line['refi_at_s'] * 1e12:.0f} ps after the reference source's crossing, where the lock runs' "
              f"kit buffer, {line['fixture_s'] * 1e12:.0f} ps from its own source's crossing, puts it")
        print(f"# lock runs at {STEPS_PER_CYCLE} and ripple runs at {args.steps} steps an output cycle, trap; at 50 "
              f"steps a ripple run read 3.4 ps (6 %) above 100 steps (typical corner, N = 8)", flush=True)
        scan_state = state_lines(found["state"], keep=("xdco.", "xbias.", "xob.", "vbp", "vbn", "out", "clk_out", "fb"))

        first, slope = {}, {}
        for n in args.n:
            first[n], slope[n] = first_codes(found, n)
        codes, locks, held, visited = {}, {}, {}, {}
        full = frozenset({"ring", "line"})

        # held runs at the mode's code until it is settled at lock, each logged as it ends
        def settle(n, mode):
            if (n, mode) not in held:
                key = "optimal_s" if mode == "optimal" else "fallback_s"
                fine, figures, folder, seconds, cycles, visited[n] = held_run(
                    corner, kit, work / f"held_n{n}_{mode}", n, codes[n][mode], line, locks[n], key, visited.get(n))
                codes[n][mode] = {**codes[n][mode], "fine": fine}
                held[n, mode] = folder / "lock.ic"
                if cycles:
                    cpu[f"held N={n} {mode}"] = (seconds, cycles)
                print(f"# N = {n} held code {mode}: fine {fine} ({folder.relative_to(work)}), error after the skip "
                      f"{figures['optimal_s'] * 1e12:+.1f} ps at the optimal edge, {figures['fallback_s'] * 1e12:+.1f} ps "
                      f"at the first edge after injection; edges moved at most {figures['drift_s'] * 1e12:.1f} ps "
                      f"between its last two gating periods; refi {figures['refi_offset_s'] * 1e12:+.1f} ps from the "
                      f"delay line's; {cycles} held cycles run for it", flush=True)

        # a ripple run from the held state, logged as it ends
        def ripple(n, mode, groups, label, text):
            settle(n, mode)
            figures, seconds, cycles = ripple_run(corner, kit, work / f"ripple_n{n}_{label}", n, codes[n][mode],
                                                  held[n, mode], T_REF / n / args.steps, groups)
            cpu[f"ripple N={n} {label}"] = (seconds, cycles)
            report(n, text, figures)
            return figures

        # each N in turn: two lock runs, the second at a code corrected by the first, then its held and ripple runs
        def chain(n):
            locks[n] = lock_pair(corner, kit, work, n, first[n], slope[n], scan_state, line)
            for fine, lock, seconds, cycles, _ in locks[n]:
                cpu[f"lock N={n} fine {fine}"] = (seconds, cycles)
                print(f"# N = {n} lock run at band {first[n]['band']} fine {fine}: error after the skip "
                      f"{lock['optimal_s'] * 1e12:+.1f} ps at the optimal edge, {lock['fallback_s'] * 1e12:+.1f} ps "
                      f"at the first edge after injection; edges moved at most {lock['drift_s'] * 1e12:.1f} ps "
                      f"between its last two gating periods; en_short {lock['margin_s'] * 1e9:.2f} ns before refi, "
                      f"refi {lock['refi_offset_s'] * 1e12:+.1f} ps from the delay line's")
            codes[n] = lock_codes(first[n], [(fine, lock) for fine, lock, _, _, _ in locks[n]], line, n)
            fallback_text = ("none" if codes[n]["fallback"] is None else
                             f"{codes[n]['fallback']['fine']} ({codes[n]['fallback']['slope_s'] * 1e12:.2f} ps a code)")
            print(f"# N = {n} lock codes where each error crosses zero: optimal fine {codes[n]['optimal']['fine']} "
                  f"({codes[n]['optimal']['slope_s'] * 1e12:.2f} ps a code), fallback fine {fallback_text}; "
                  f"the free-running scan gives "
                  f"{slope[n] * T_REF * 1e12:.2f} ps a code. Delay line coarse {codes[n]['optimal']['coarse']}, fine 32: "
                  f"refd within half a coarse step of the optimal edge", flush=True)
            return ripple(n, "optimal", full, "optimal", "optimal-edge codes, shared supply rippled")

        # the highest N first, since its runs take the most time points
        order = sorted(args.n, reverse=True)
        by_n = dict(zip(order, spicerun.parallel([lambda n=n: chain(n) for n in order], WORKERS)))
        results = [by_n[n] for n in args.n]
        worst_n, worst_ps = supply.worst({n: figures["dj_s"] * 1e12 for n, figures in zip(args.n, results)})

        # fallback codes at the worst N that has them, and the delay line's supply alone where asked
        by_dj = sorted(zip(args.n, results), key=lambda item: -item[1]["dj_s"])
        fallback_n = next((n for n, _ in by_dj if codes[n]["fallback"] is not None), None)
        if fallback_n is None:
            raise SimulationError("no N has a fallback lock code inside the fine range")
        # a fallback code settled at the optimal-edge code gives the same deck, so its run is not made twice
        settle(fallback_n, "fallback")
        reuse = same_codes(codes[fallback_n]["fallback"], codes[fallback_n]["optimal"])
        calls = [] if reuse else [lambda: ripple(fallback_n, "fallback", full, "fallback",
                                                 "fallback codes, shared supply rippled")]
        if args.line_ripple:
            calls.append(lambda: ripple(worst_n, "optimal", frozenset({"line"}), "line",
                                        "optimal-edge codes, ripple on the delay line's supply only"))

        # each path's share at the worst N, side by side with the runs above
        def path_share(path):
            figures, seconds, cycles = path_run(corner, kit, work / f"path_n{worst_n}_{path}", worst_n,
                                                codes[worst_n]["optimal"], held[worst_n, "optimal"], line, path, split)
            cpu[f"path N={worst_n} {path}"] = (seconds, cycles)
            return figures

        moved = ", ".join(f"{count} elements on {pin}" for pin, count in split_counts.items())
        print(f"# split DCO copy for the path runs: {moved}", flush=True)
        runs = [BASELINE, *PATHS]
        calls += [lambda path=path: path_share(path) for path in runs]
        extra = spicerun.parallel(calls, WORKERS)
        shares = dict(zip(runs, extra[len(extra) - len(runs):]))
        line_share = extra[len(extra) - len(runs) - 1] if args.line_ripple else None
        if reuse:
            print(f"# N = {fallback_n}: the fallback code is the optimal-edge code, so its figure is that run's")
            fallback = results[args.n.index(fallback_n)]
        else:
            fallback = extra[0]
        share_report(worst_n, results[args.n.index(worst_n)], shares, line_share)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print_cpu(cpu)
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_cpu(cpu)
    added = sum(seconds for label, (seconds, _) in cpu.items() if label.startswith("path "))
    print(f"# cpu of the path runs, added for the shares: {added:.0f} s ({added / 60:.1f} min)")
    print(spicerun.budget_line("supply", sum(seconds for seconds, _ in cpu.values())))
    print(f"# worst N = {worst_n}; fallback figure at N = {fallback_n}, the worst N with a fallback lock code")
    print(f"dj_pp_ps = {worst_ps:.2f}")
    print(f"dj_fallback_pp_ps = {fallback['dj_s'] * 1e12:.2f}")
    return 0


def print_cpu(cpu):
    for text in RETRIED:
        print(f"# run made again: {text}")
    total = 0.0
    for label, (seconds, cycles) in cpu.items():
        total += seconds
        print(f"# cpu {label}: {seconds:.0f} s, {seconds / cycles:.1f} s a reference cycle over {cycles:g} cycles")
    print(f"# cpu total {total:.0f} s ({total / 60:.1f} min)")


def report(n, label, figures):
    print(f"# N = {n}, {label}: clk_out {figures['dj_s'] * 1e12:.2f} ps pp against the ideal clock, of which "
          f"{figures['pattern_s'] * 1e12:.2f} ps pp repeats every gating period (skipping) and "
          f"{figures['remainder_s'] * 1e12:.2f} ps pp remains (ripple); "
          f"refi {figures['refi_s'] * 1e12:.2f} ps pp (delay line taps ahead of the pulse generator); "
          f"clk_out against its refi edge {figures['ring_s'] * 1e12:.2f} ps pp (pulse generator, ring and output "
          f"buffer); ripple at the blocks {figures['ripple_v'] * 1e3:.2f} mV pp, across the source's gate "
          f"{figures['gate_v'] * 1e3:.3f} mV pp (vbp {figures['vbp_v'] * 1e3:.3f} mV pp at the bias), across the "
          f"source to the ring supply {figures['ring_v'] * 1e3:.2f} mV pp; "
          f"residual errors after the skip {figures['optimal_s'] * 1e12:+.1f} ps optimal, "
          f"{figures['fallback_s'] * 1e12:+.1f} ps first edge; en_short {figures['margin_s'] * 1e9:.2f} ns before refi",
          flush=True)


if __name__ == "__main__":
    sys.exit(main())
