"""Agoria loop in the two-run form: block runs, settling run, then all-transistor runs from its state."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import presets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import ROOT, Corner, SimulationError, measure  # noqa: E402

F_REF = 100e6
N = 10
MODE = int(os.environ.get("AGORIA_MODE", "0"))
START_ERROR_PS = 200.0
GATE_LOG2 = 2
GATE = 1 << GATE_LOG2
FTL_SHIFT = 4
DLL_SHIFT = 3
N_SELECT = {8: 0, 10: 1, 12: 2}

# run lengths in reference cycles; the settling run stops once its codes have settled
# (see loop_settle_cosim), at the latest at SETTLE_CAP
SETTLE_CAP = 64
SETTLE_WINDOW = GATE
HELD_CYCLES = 4 * GATE
IC_CYCLES = 26
PRELUDE_CYCLES = 80

# step runs: a 100 ps reference phase step, and a 0.2 % reference frequency step, whose injection
# and delay-loop response (tens of ps) stands well above the walk that follows the hand-off; the
# frequency loop's fractional steps take it back only over some 300 cycles (make loop-step)
STEPS = os.environ.get("AGORIA_STEPS", "1") == "1"
STEP_CYCLE = 2
STEP_RUN_CYCLES = 12
PHASE_STEP_PS = 100.0
FREQUENCY_STEP = 2e-3
FREQUENCY_STEP_CYCLES = 24
FREQUENCY_JUDGED_CYCLES = 16
LONG_STEP = 2e-3
LONG_STEP_CYCLES = 280

# a decision counts for the sign check only beyond the detector's offset
SIGN_MARGIN_PS = 30.0
DRIFT_LIMIT_PCT = 0.1
COSIM_DELAY_PS = 10.0

# co-simulation output vector, bit 0 first
OUTPUTS = ([f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)] + [f"c{i}" for i in range(5)]
           + [f"f{i}" for i in range(6)] + ["width0", "width1", "en_short", "en_pd", "stretch", "sel", "n0", "n1",
                                           "enable", "lock", "lol", "cal_fail", "settle"])
RING_NODES = ["out000", "out060", "out120", "out180", "out240", "out300"]
SETTLE_OUTPUTS = OUTPUTS + RING_NODES + ["div", "settled"]
INPUTS = ["ref", "rst_n", "div", "early"]
SETTLE_INPUTS = ["ref", "rst_n", "early", "fb", "inj"]
# code lines that the logic drives into the blocks, each through a bridge and a kit buffer
TO_BLOCKS = OUTPUTS[:31] + ["settle"]
PORTS = (["vdd", "0", "ref", "enable", "settle"] + [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]
         + [f"c{i}" for i in range(5)] + [f"f{i}" for i in range(6)]
         + ["width0", "width1", "en_short", "en_pd", "stretch", "sel", "n0", "n1",
            "clk_out", "div", "early", "refd", "fb", "inj", "repinj"])


def msb_first(names):
    """d_cosim lists a vector's nodes from its top bit down."""
    return list(reversed(names))


# Logic state

def logic_state_paths():
    """Every register of the controller, as hierarchical paths below the co-simulation's logic block,
    found from the RTL: the targets of nonblocking assignments in each module, through its instances."""
    modules = {}
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        text = re.sub(r"//[^\n]*", "", path.read_text())
        for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            modules[match.group(1)] = match.group(2)
    if "agoria_ctrl" not in modules:
        raise SimulationError("rtl/ holds no agoria_ctrl")

    def registers(body):
        names = []
        for line in body.splitlines():
            target = re.match(r"\s*(\{[^}]*\}|\w+)\s*(?:\[[^\]]*\])?\s*<=", line)
            if not target:
                continue
            for name in re.findall(r"\w+", target.group(1)):
                if name not in names and name not in ("if", "else", "begin", "end", "case", "default"):
                    names.append(name)
        return names

    paths = []

    def walk(module, prefix):
        body = modules[module]
        paths.extend(f"{prefix}.{name}" for name in registers(body))
        pattern = r"^\s*(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*(\w+)\s*\("
        for match in re.finditer(pattern, body, re.M):
            child, name = match.groups()
            if child in modules:
                walk(child, f"{prefix}.{name}")

    walk("agoria_ctrl", "ctrl")
    return paths


def write_dump_include(folder, paths):
    lines = ['$fwrite(dump_file, "%0d", cycle);']
    lines += [f'$fwrite(dump_file, " %h", {path});' for path in paths]
    lines += ['$fwrite(dump_file, "\\n");', "$fflush(dump_file);"]
    (folder / "logic_dump.svh").write_text("\n".join(lines) + "\n")


def write_restore_include(folder, paths, row):
    lines = [f"localparam int RESTORED_CYCLE = {row['cycle']};", "", "task automatic restore_state;",
             f"  cycle = {row['cycle']};"]
    lines += [f"  {path} = 'h{row[path]};" for path in paths]
    lines.append("endtask")
    (folder / "logic_restore.svh").write_text("\n".join(lines) + "\n")


def read_states(folder, paths):
    rows = []
    path = folder / "logic_state.txt"
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if len(fields) != len(paths) + 1:
            raise SimulationError(f"{path}: line {number + 1} holds {len(fields)} fields for {len(paths) + 1}")
        rows.append({"cycle": int(fields[0]), **dict(zip(paths, fields[1:]))})
    if not rows:
        raise SimulationError(f"{path} holds no state")
    return rows


def value(row, path):
    text = row[path]
    if not re.fullmatch(r"[0-9a-fA-F]+", text):
        raise SimulationError(f"{path} is unknown ({text}) in cycle {row['cycle']}")
    return int(text, 16)


def compile_logic(folder, top, params, defines=(), ring=False, paths=None):
    """Compile the co-simulation's logic. paths, the register list that its dump and restore use, must
    still be the RTL's."""
    if paths is not None and logic_state_paths() != paths:
        raise SimulationError("the RTL's register list changed while the bench ran")
    command = ["iverilog", "-g2012", "-o", str(folder / "loop.vvp"), "-s", top, "-I", str(folder)]
    command += [f"-D{name}" for name in defines]
    command += [f"-P{top}.{name}={value}" for name, value in params.items()]
    sources = [ROOT / "bench/loop_cosim.sv", *sorted((ROOT / "rtl").glob("*.sv"))]
    if ring:
        sources.append(ROOT / "bench/behavioural/ring.sv")
    command += [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:600]}")


def logic_params(codes):
    return {"PRESET_BAND": codes["band"], "PRESET_FINE": codes["fine"], "PRESET_COARSE": codes["coarse"],
            "PRESET_DFINE": codes["dfine"], "MODE": MODE, "NSEL": N_SELECT[N], "GATE_LOG2": GATE_LOG2,
            "FTL_SHIFT": FTL_SHIFT, "DLL_SHIFT": DLL_SHIFT, "START_DELAY": 2}


def prelude(folder, codes, paths):
    """The logic alone through its register writes and the preloaded start's pull-down cycles; returns
    its state in the first tracking cycle."""
    folder.mkdir(parents=True, exist_ok=True)
    write_dump_include(folder, paths)
    compile_logic(folder, "loop_prelude", {**logic_params(codes), "CYCLES": PRELUDE_CYCLES}, ["LOOP_DUMP"],
                  paths=paths)
    done = subprocess.run(["vvp", "-n", "loop.vvp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"the logic prelude failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    rows = read_states(folder, paths)
    tracking = [row for row in rows if value(row, "ctrl.state") == 4]
    if not tracking:
        raise SimulationError("the logic never reached tracking in its prelude")
    return tracking[0]


# Decks

def bridges(vdd):
    return [
        f".model to_logic adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} input_load=1f "
        "t_rise=50p t_fall=50p)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["./loop.vvp"] delay={COSIM_DELAY_PS:g}p',
    ]


def sources(vdd, reference, fresh=False):
    reset = ["* a real reset edge, so that the logic's asynchronous resets fire",
             "vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})"] if fresh else [
             "* The run continues from a restored state, so reset stays released from the start.",
             "vrst rst_src 0 dc {vdd}"]
    return [
        "vdd vdd 0 {vdd}",
        "",
        "* reference with 50 ps edges through a kit buffer",
        reference,
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        *reset,
        "xrstbuf rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1",
        "* The analog side is enabled and settled from the start; the logic's enable is checked after the run.",
        "ven en_src 0 dc {vdd}",
        "xenbuf en_src 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1",
    ]


def reference_source(vdd, phase_step_s=0.0, step_cycle=None, period=1 / F_REF, new_period=None, cycles=400):
    """ref source: 50 ps edges from 2 ns, optionally moved by a phase step or a new period from a cycle on."""
    if step_cycle is None:
        return f"vrefsrc refsrc 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})"
    points = []
    start = 2e-9
    for cycle in range(cycles):
        if cycle >= step_cycle:
            shift = phase_step_s
            this_period = new_period or period
        else:
            shift, this_period = 0.0, period
        edge = start + shift
        points += [f"{edge:.9g} 0", f"{edge + 50e-12:.9g} {vdd}", f"{edge + this_period / 2:.9g} {vdd}",
                   f"{edge + this_period / 2 + 50e-12:.9g} 0"]
        start += this_period
    return f"vrefsrc refsrc 0 pwl({' '.join(points)})"


def subckt_lines(netlist, name):
    """Logical lines of one subcircuit of a netlist, continuations joined, without its .subckt line."""
    return presets.subckt_lines(netlist, name)[1:]


def gate_loads(netlist, block, gates, ports, depth):
    """The devices of a block whose gates hang on the given nets (and on nets that those devices drive
    inside the block), with every other terminal on its rail, and the wire loads of those nets: the
    load that the block puts on its inputs. Nets are renamed to the ports given."""
    lines = subckt_lines(netlist, block)
    devices = [line for line in lines if line[0].lower() == "x" and "fet" in line]
    loaded, chosen = set(gates), []
    for level in range(depth):
        driving = set(loaded)
        for line in devices:
            tokens = line.split()
            if tokens[2] in driving and line not in chosen:
                chosen.append(line)
                drain = tokens[1]
                if level + 1 < depth and not drain.startswith(("out", "vdd", "vss")):
                    loaded.add(drain)
    result = []
    for line in chosen:
        tokens = line.split()
        rail = "vdd" if "pfet" in tokens[5] else "vss"
        nodes = [ports.get(tokens[2], tokens[2]) if index == 2 else
                 (ports.get(node, node) if node in loaded else rail) for index, node in enumerate(tokens[1:5], 1)]
        result.append(" ".join([f"{tokens[0]}_{block}", *nodes, *tokens[5:]]))
    for line in lines:
        tokens = line.split()
        if tokens[0].lower().startswith("cw_") and tokens[1] in loaded:
            result.append(" ".join([f"{tokens[0]}_{block}", ports.get(tokens[1], tokens[1]), "vss", tokens[3]]))
    return result


def ring_loads(netlist):
    """Loads that the oscillator and the divider put on their neighbours in the whole loop: the
    injection inputs' gates and the divider's clock input on fb."""
    dco = gate_loads(netlist, "dco", {"inj", "inj_pd", "inj_rep"},
                     {"inj": "inj", "inj_pd": "inj_pd", "inj_rep": "rep_inj"}, 2)
    divider = gate_loads(netlist, "divider", {"clk"}, {"clk": "fb"}, 1)
    if not any(" inj " in f" {line} " for line in dco) or not divider:
        raise SimulationError("no injection or divider input devices found for the settling run's loads")
    # nets inside the loads get names of their own
    shared = {"inj", "inj_pd", "rep_inj", "fb", "vdd", "vss"}
    renamed = []
    for line in dco + divider:
        tokens = line.split()
        last = 2 if tokens[0].lower().startswith("cw_") else 4
        renamed.append(" ".join(tokens[:1] + [node if node in shared or index > last else f"load_{node}"
                                              for index, node in enumerate(tokens[1:], 1)]))
    return renamed


def settle_deck(corner, ring, t_stop):
    """Behavioural ring and divider in the co-simulation, every other block of the top level on
    transistors, flattened from the top level's own lines."""
    vdd = corner.vdd
    body = [line for line in presets.top_lines() if line.split()[0].lower() not in ("xdco", "xdiv")]
    used = {net for line in body for net in line.split()[1:]}
    driven = [node for node in RING_NODES if node in used]
    lines = ["* Agoria settling run: behavioural ring and divider, other blocks on transistors",
             *spicerun.includes(corner, top=False, kit_cells=True),
             *sources(vdd, reference_source(vdd)),
             "vvss vss 0 0",
             "", "* top level without the oscillator and the divider", *body,
             "* the oscillator's and the divider's input loads", *ring_loads(corner.netlist),
             "", "* logic, ring and divider", *bridges(vdd),
             f".model ring_bridge dac_bridge(out_low={ring['low_v']:.4g} out_high={ring['high_v']:.4g} "
             f"out_undef={0.5 * (ring['low_v'] + ring['high_v']):.4g} input_load=1f "
             f"t_rise={ring['edge_s']:.4g} t_fall={ring['edge_s']:.4g})",
             f"ain [{' '.join(SETTLE_INPUTS)}] [{' '.join('d_' + name for name in SETTLE_INPUTS)}] to_logic",
             f"actrl [{' '.join('d_' + name for name in msb_first(SETTLE_INPUTS))}] "
             f"[{' '.join('q_' + name for name in msb_first(SETTLE_OUTPUTS))}] ctrl"]
    # settle keeps its bridge and buffer, since its wire load stays on the top level and a floating
    # net there made the operating point singular and left the pulse generator stuck
    blocks = [name for name in TO_BLOCKS if not name.startswith(("band", "fine"))]
    lines += [f"aout [{' '.join('q_' + name for name in blocks)}] [{' '.join('a_' + name for name in blocks)}] "
              "from_logic"]
    lines += [f"xb_{name} a_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in blocks]
    lines += [f"aring [{' '.join('q_' + name for name in driven)}] [{' '.join(driven)}] ring_bridge",
              "adiv [q_div] [div] from_logic", "asettled [q_settled] [settled] from_logic"]
    lines += [f"rrest_{node} {node} 0 1meg" for node in RING_NODES if node not in driven and node in used]
    # The detector starts holding early = 1 (refd late, as the preset places it), which the first
    # tracking decision reads; its latch would otherwise start wherever the operating point leaves it.
    lines += [".ic v(xpd.set)={vdd} v(xpd.reset)=0"]
    lines += [
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* time to the femtosecond, so that close time points stay apart in the table",
        "set numdgt=12",
        "* the run ends once the logic reports settled codes, at the latest at its cap",
        f"stop when v(settled) > {0.5 * vdd:.4g}",
        f"tran 20p {t_stop:.6g} 0 20p",
        "wrdata settle.dat v(ref) v(refd) v(fb) v(inj) v(early) v(clk_out) v(settled)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# logic outputs and the registers that drive them
OUTPUT_REGISTERS = {"band": "ctrl.dco_code.band", "fine": "ctrl.dco_code.fine", "c": "ctrl.dcdl_code.coarse",
                    "f": "ctrl.dcdl_code.fine", "width": "ctrl.pg_width", "n": "ctrl.div_n",
                    "en_short": "ctrl.en_short", "en_pd": "ctrl.en_pd", "stretch": "ctrl.repinj_stretch",
                    "sel": "ctrl.bbpd_sel", "settle": "ctrl.settle"}


def code_lines(row, vdd):
    """Levels of the code lines to the blocks in a restored logic state, for the continued runs' start."""
    levels = {}
    for name in TO_BLOCKS:
        match = re.fullmatch(r"([a-z_]+?)(\d*)", name)
        register = OUTPUT_REGISTERS[match.group(1)]
        bit = int(match.group(2)) if match.group(2) else 0
        levels[name] = vdd * ((value(row, register) >> bit) & 1)
    return levels


def transistor_deck(corner, initial, t_stop, reference, fresh=False, codes=None):
    """Whole loop on transistors, from a restored state with every DCO and bias node from a settled run,
    or fresh from reset and preset codes."""
    vdd = corner.vdd
    title = "from preset codes" if fresh else "continued from the settling run"
    lines = [f"* Agoria whole loop on transistors, {title}",
             *spicerun.includes(corner, kit_cells=True), *sources(vdd, reference, fresh), "", "* logic",
             *bridges(vdd),
             f"ain [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] to_logic",
             f"actrl [{' '.join('d_' + name for name in msb_first(INPUTS))}] "
             f"[{' '.join('q_' + name for name in msb_first(OUTPUTS))}] ctrl",
             f"aout [{' '.join('q_' + name for name in OUTPUTS)}] [{' '.join('a_' + name for name in OUTPUTS)}] "
             "from_logic",
             "* each code line reaches its block through a kit buffer"]
    lines += [f"xb_{name} a_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in TO_BLOCKS]
    lines += ["", "* loop", f"xtop {' '.join(PORTS)} agoria", "* PHY load, 100 fF",
              "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7", "",
              "* kick the ring off its balanced point" if fresh else
              "* settled oscillator, bias, pulse generator and output buffer"]
    lines += [f".ic v({node})={volts:.6g}" for node, volts in sorted(initial.items())]
    if codes:
        # The bridges give 0 V until the logic's first event, and code lines that rise from 0 V kick the
        # fine DAC's gate line by tens of mV, which slows the ring by 3 % for over 100 ns. The operating
        # point therefore starts the code lines at the restored codes.
        lines += ["* code lines at the restored codes"]
        lines += [f".ic v(a_{name})={volts:.4g} v({name})={volts:.4g}" for name, volts in codes.items()]
    lines += [
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* time to the femtosecond, so that close time points stay apart in the table",
        "set numdgt=12",
        f"tran 20p {t_stop:.6g} 0 20p",
        "wrdata loop.dat v(ref) v(refd) v(fb) v(inj) v(clk_out) v(early) v(div) "
        + " ".join(f"v(a_{name})" for name in OUTPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Behavioural ring

EDGE_RUN_CYCLES = 30


def ring_model(fit, edge_offset_ps=0.0):
    """Behavioural ring parameters from the ring run: w(e) as a table over one cycle, extended by a
    period on both sides. edge_offset_ps moves the ring's edge (where e is counted from) later
    against its output events, so that fb keeps the transistor ring's timing."""
    period_ps = 1e12 / fit["f_free_hz"]
    pairs = sorted(zip(fit["e_ps"], fit["w_ps"]))
    table = ([(e - period_ps, w) for e, w in pairs] + pairs + [(e + period_ps, w) for e, w in pairs])
    return {"period_ps": period_ps, "table": table,
            "edge_ps": COSIM_DELAY_PS + 0.5e12 * fit["edge_s"] + edge_offset_ps}


def fb_loads(netlist):
    """The divider's clock input and the detector's fb input, as gate loads on fb."""
    loads = gate_loads(netlist, "divider", {"clk"}, {"clk": "fb"}, 1) + gate_loads(netlist, "bbpd", {"fb"},
                                                                                  {"fb": "fb"}, 1)
    if not loads:
        raise SimulationError("no divider or detector input devices found on fb")
    return loads


def edge_deck(corner, fit, data, start, stop):
    """Two output buffers with the whole loop's loads on fb and clk_out: one driven by the ring run's
    own out000 and out180, one by the behavioural ring's ramps (bridge swing and edge, 50 % duty)
    centred on the same out000 crossings."""
    t = data["time"]
    keep = (t >= start) & (t <= stop)
    shift = 1e-9 - start

    def recorded(name):
        return " ".join(f"{time + shift:.9g} {volts:.5g}" for time, volts in zip(t[keep], data[name][keep]))

    mid = 0.5 * (fit["low_v"] + fit["high_v"])
    rises = measure.edges(t, data["v(xtop.out000)"], mid)
    rises = rises[(rises > start + 0.5e-9) & (rises < stop - 1.5e-9)] + shift
    if len(rises) < 8:
        raise SimulationError(f"the ring run shows {len(rises)} out000 edges for the edge run")
    ramp = fit["edge_s"]

    def ideal(rising):
        low, high = (fit["low_v"], fit["high_v"]) if rising else (fit["high_v"], fit["low_v"])
        points = [f"0 {low:.5g}"]
        for this, after in zip(rises[:-1], rises[1:]):
            fall = 0.5 * (this + after)
            points += [f"{this - ramp / 2:.9g} {low:.5g}", f"{this + ramp / 2:.9g} {high:.5g}",
                       f"{fall - ramp / 2:.9g} {high:.5g}", f"{fall + ramp / 2:.9g} {low:.5g}"]
        return " ".join(points)

    body = presets.top_lines()
    loads = [line for line in body if line.lower().startswith("cw_") and line.split()[1] in ("fb", "clk_out")]
    lines = ["* Output buffer timing: transistor ring's waveforms against the behavioural ring's ramps",
             *spicerun.includes(corner, top=False, kit_cells=True),
             "vdd vdd 0 {vdd}", "vvss vss 0 0", "ven enable 0 dc {vdd}",
             presets.instance(body, "xbias"),
             ".subckt edge_copy vdd vss vbn inp inn",
             "xob vdd vss vbn inp inn clk_out fb outbuf", *loads, *fb_loads(corner.netlist),
             "xload clk_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7", ".ends edge_copy",
             "* the replica buffer's share of vbn",
             "xobrep vdd vss vbn vss vdd rep_out repinj outbuf",
             f"vring000 ring000 0 pwl(0 {data['v(xtop.out000)'][keep][0]:.5g} {recorded('v(xtop.out000)')})",
             f"vring180 ring180 0 pwl(0 {data['v(xtop.out180)'][keep][0]:.5g} {recorded('v(xtop.out180)')})",
             f"vbeh000 beh000 0 pwl({ideal(True)})", f"vbeh180 beh180 0 pwl({ideal(False)})",
             "xring vdd vss vbn ring000 ring180 edge_copy", "xbeh vdd vss vbn beh000 beh180 edge_copy",
             ".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 20p {stop + shift:.6g} 0 20p", "wrdata edge.dat v(xring.fb) v(xbeh.fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n", rises


def edge_offset(corner, folder, fit, cpu):
    """How much later fb follows an out000 crossing of the behavioural ring than one of the transistor
    ring, from the ring run's free-running cycles before its first pulse."""
    data = measure.read_wrdata(folder / "ring" / "fit.dat")
    stop = presets.FIT_SETTLE - 1e-9
    deck, rises = edge_deck(corner, fit, data, stop - EDGE_RUN_CYCLES / fit["f_free_hz"], stop)
    run = folder / "edge"
    cpu["edge run"] = spicerun.run(deck, run, "edge")
    edges = measure.read_wrdata(run / "edge.dat")
    level = corner.vdd / 2
    ring = measure.edges(edges["time"], edges["v(xring.fb)"], level)
    behavioural = measure.edges(edges["time"], edges["v(xbeh.fb)"], level)
    # the first edges wait for the buffers to leave their operating point
    ring, behavioural = ring[ring > rises[2]], behavioural[behavioural > rises[2]]
    if len(ring) < 6 or len(behavioural) < 6:
        raise SimulationError(f"the edge run shows {len(ring)} and {len(behavioural)} fb edges")
    # the ramps end a cycle before the recorded waveforms
    ring = ring[ring < behavioural[-1] + 0.5 / fit["f_free_hz"]]
    offsets = np.array([behavioural[np.abs(behavioural - edge).argmin()] - edge for edge in ring])
    spread = 1e12 * (offsets.max() - offsets.min())
    if spread > 20.0:
        raise SimulationError(f"the edge run's fb offsets spread over {spread:.1f} ps")
    offset = 1e12 * float(np.median(offsets))
    print(f"# edge run: fb of the behavioural ring's ramps {offset:.1f} ps after fb of the transistor ring's "
          f"waveforms (spread {spread:.1f} ps over {len(offsets)} edges); cpu {cpu['edge run']:.0f} s for "
          f"{len(rises)} ring cycles")
    return offset


def write_ring_include(folder, model):
    table = model["table"]
    lines = [f"localparam int FIT_POINTS = {len(table)};", f"real e_table [0:{len(table) - 1}];",
             f"real w_table [0:{len(table) - 1}];", "initial begin"]
    for index, (e, w) in enumerate(table):
        lines.append(f"  e_table[{index}] = {e:.4f}; w_table[{index}] = {w:.4f};")
    lines.append("end")
    (folder / "ring_fit.svh").write_text("\n".join(lines) + "\n")


# Per-cycle timing

def tracked_edges(fb, optimal):
    """The fb edges that the loops track: the optimal edges, or in fallback mode the fb edge two
    output periods after each."""
    if not MODE:
        return optimal
    index = np.searchsorted(fb, optimal) + 2
    return fb[index[index < len(fb)]]


def cycle_errors(t, data, level):
    """refd against the tracked edge in each reference cycle, in ps, with the cycle's reference edge."""
    ref = measure.edges(t, data["v(ref)"], level)
    refd = measure.edges(t, data["v(refd)"], level)
    fb = measure.edges(t, data["v(fb)"], level)
    inj = measure.edges(t, data["v(inj)"], level)
    optimal = tracked_edges(fb, measure.optimal_edges(fb, inj))
    rows = [(ref[index], edge, error) for index, edge, error in measure.cycle_errors(ref, refd, optimal)]
    return ref, refd, fb, inj, optimal, rows


def block_runs(corner, folder, cpu):
    """Oscillator code and delay line side by side, then the ring run; preset codes for START_ERROR_PS."""
    blocks = folder / "blocks"
    before = spicerun.CPU["seconds"]
    dco, steps = spicerun.parallel([
        lambda: presets.dco_code(corner, blocks / "dco", N * F_REF, settle=220e-9, window=50e-9, check=False),
        lambda: presets.dcdl_steps(corner, blocks / "dcdl"),
    ])
    codes = {"band": dco["band"], "fine": dco["fine"]}
    fit = presets.ring_fit(corner, blocks / "ring", N, codes, 1e12 / (N * F_REF))
    optimal_ps = steps["refi_ps"] + fit["optimal_from_refi_ps"]
    # the fallback edge follows the injected one, two periods after the optimal edge
    edge_ps = optimal_ps + (2 * 1e12 / (N * F_REF) if MODE else 0.0)
    targets = [edge_ps + START_ERROR_PS, edge_ps]
    ((coarse, dfine), lock_code), steps = presets.dcdl_code(corner, blocks / "dcdl", targets, steps)
    codes.update(coarse=coarse, dfine=dfine)
    cpu["block runs"] = spicerun.CPU["seconds"] - before
    offset = edge_offset(corner, blocks, fit, cpu)
    print("# block runs " + json.dumps({**codes, "fine_slope_hz": round(dco["fine_slope"]),
                                        "f_free_ghz": round(fit["f_free_hz"] / 1e9, 5), **steps,
                                        "optimal_ps": round(optimal_ps, 1), "lock_code": list(lock_code)}), flush=True)
    print(f"# ring fit: e_ps {[round(v, 1) for v in fit['e_ps']]}")
    print(f"# ring fit: w_ps {[round(v, 1) for v in fit['w_ps']]}")
    print(f"# ring fit: swing {fit['low_v']:.3f} to {fit['high_v']:.3f} V, edge {1e12 * fit['edge_s']:.1f} ps, "
          f"locked e {fit['lock_e_ps']:.1f} ps, injected edge {fit['inj_from_refi_ps']:.1f} ps after refi")

    # converged codes at each N: the injected edge stays, the optimal edge sits one output period
    # before it and the fallback edge one period after it
    injected_ps = optimal_ps + 1e12 / (N * F_REF)
    for n in (8, 10, 12):
        period_ps = 1e12 / (n * F_REF)
        for mode, target in (("optimal", injected_ps - period_ps), ("fallback", injected_ps + period_ps)):
            coarse, fine = presets.dcdl_estimate(steps, target)
            below, above = presets.dcdl_margins_ps(steps, target)
            print(f"# converged coarse code at N = {n}, {mode} edge: {coarse} (fine {fine}), {below:.0f} ps above "
                  f"code 0 and {above:.0f} ps below the last code, estimate from block runs")
    return {"dco": dco, "steps": steps, "fit": fit, "codes": codes, "edge_offset_ps": offset}


def settling_run(corner, folder, blocks, paths, cpu):
    codes, fit, steps, dco = blocks["codes"], blocks["fit"], blocks["steps"], blocks["dco"]
    model = ring_model(fit, blocks["edge_offset_ps"])
    settle = folder / "settle"
    settle.mkdir(parents=True, exist_ok=True)
    start_row = prelude(settle / "prelude", codes, paths)
    write_ring_include(settle, model)
    write_restore_include(settle, paths, start_row)
    write_dump_include(settle, paths)
    # the ring starts in injection lock: at the first pulse it sits at the locked timing error
    t_ref = 2e-9 + 1e-12 * steps["ref_lag_ps"]
    t_pulse_ps = 1e12 * t_ref + steps["refi_ps"] + fit["inj_from_refi_ps"]
    theta0 = ((fit["lock_e_ps"] + model["edge_ps"]) - t_pulse_ps) / model["period_ps"] % 1.0
    params = {**logic_params(codes), "N": N, "F_HZ": f"{fit['f_free_hz']:.6f}", "SLOPE_HZ": f"{dco['fine_slope']:.3f}",
              "FINE_REF": codes["fine"], "WINDOW_PS": "250.0", "EDGE_PS": f"{model['edge_ps']:.3f}",
              "THETA0": f"{theta0:.6f}", "SETTLE_WINDOW": SETTLE_WINDOW}
    compile_logic(settle, "loop_settle_cosim", params, ["LOOP_RESTORE", "LOOP_DUMP"], ring=True, paths=paths)
    cpu["settling run"] = spicerun.run(settle_deck(corner, fit, SETTLE_CAP / F_REF), settle, "settle", stop=True)
    rows = read_states(settle, paths)
    settle_report(settle, corner, rows)
    reversals = (settle / "settle.log").read_text(errors="replace").count("time reversal")
    print(f"# settling run: {reversals} time reversals reported by the co-simulation (each under one time step)")
    print(f"# cpu settling run {cpu['settling run']:.0f} s for {len(rows)} reference cycles, "
          f"{cpu['settling run'] / len(rows):.1f} s a cycle")
    return rows


def pulse_delay(folder, name, level):
    """Median delay from each reference edge to the injection pulse after it, in a finished run."""
    data = measure.read_wrdata(folder / name)
    ref = measure.edges(data["time"], data["v(ref)"], level)
    delays = measure.paired_delays(ref, measure.edges(data["time"], data["v(inj)"], level))
    delays = delays[delays < 0.5 / F_REF]
    if len(delays) < 2:
        raise SimulationError(f"{folder / name}: too few injection pulses")
    return float(np.median(delays))


def initial_state(corner, folder, blocks, rows, cpu):
    """Node voltages of the oscillator, bias, pulse generator and output buffer from a run at the final
    codes with injection on, in step with the settling run's skipped pulses and its pulse timing, 2 ns
    before the reference edge that the continued runs start with."""
    fit, steps = blocks["fit"], blocks["steps"]
    final = rows[-1]
    codes = {"band": value(final, "ctrl.dco_code.band"), "fine": value(final, "ctrl.dco_code.fine")}
    short = {index % GATE: value(row, "ctrl.en_short") for index, row in enumerate(rows) if index >= len(rows) - GATE}
    offset = len(rows) - IC_CYCLES
    inj_s = pulse_delay(folder / "settle", "settle.dat", corner.vdd / 2)
    t_ref = 2e-9 + 1e-12 * steps["ref_lag_ps"]
    # the pulses land as far after the reference edges as in the settling run, whose delay line and
    # pulse generators are on transistors
    refi_times = [t_ref + inj_s - 1e-12 * (fit["inj_from_refi_ps"] + fit["refi_lag_ps"]) + cycle / F_REF
                  for cycle in range(IC_CYCLES + 1)]
    # pull-downs first, so that out000 rises near the pulse as after the logic's priming
    prime = presets.PRIME_CYCLES
    schedule = [(0.0, 0)] + [(time - 4e-9, cycle >= prime and short[(offset + cycle) % GATE])
                             for cycle, time in enumerate(refi_times)]
    pd_schedule = [(0.0, 0)] + [(time - 4e-9, cycle < prime) for cycle, time in enumerate(refi_times)]
    t_snap = IC_CYCLES / F_REF
    ic_folder = folder / "ic"
    # A time step too small at one instant is retried on finer steps.
    for step in (20e-12, 15e-12, 10e-12):
        try:
            cpu["initial-condition run"] = spicerun.run(
                presets.ring_deck(corner, codes, N, refi_times, schedule, t_snap, ["wrdata ic.dat all"],
                                  start=t_snap - 2.1 / F_REF, pd_schedule=pd_schedule, step=step), ic_folder, "ic")
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == 10e-12:
                raise
            print(f"# initial-condition run at {1e12 * step:.0f} ps steps failed ({str(error)[-120:]}); retried")
    initial = {name: volts for name, volts in measure.last_row(ic_folder / "ic.dat").items()
               if name.startswith("xtop.") and "#" not in name}
    presets.check_stored(initial, "xtop.xdco.", "the initial-condition run")
    print(f"# pulse {1e12 * inj_s:.1f} ps after the reference edge in the settling run")
    print(f"# initial conditions: {len(initial)} nodes of the oscillator, bias, pulse generator and output buffer "
          f"from a run of {IC_CYCLES} cycles at band {codes['band']} fine {codes['fine']} with injection on")

    # the ring must hold the ring run's lock
    data = read_all(ic_folder / "ic.dat", ["xtop.out000", "xtop.inj"])
    period_ps = 1e12 / fit["f_free_hz"]
    rises = measure.edges(data["time"], data["xtop.out000"], 0.5 * (fit["low_v"] + fit["high_v"]))
    pulses = measure.edges(data["time"], data["xtop.inj"], corner.vdd / 2)
    errors = [1e12 * error for error in measure.timing_errors(pulses[pulses > rises[0]], rises, period_ps * 1e-12)]
    print(f"# initial-condition run: timing error at its last pulses {', '.join(f'{e:.1f}' for e in errors)} ps "
          f"against {fit['lock_e_ps']:.1f} ps in the ring run")
    if not errors or any(abs(measure.wrap(e - fit["lock_e_ps"], period_ps)) > period_ps / 4 for e in errors):
        raise SimulationError("the initial-condition run holds no lock near the ring run's")
    return initial


def continued_run(corner, folder, paths, restored, initial, cycles, reference, queue=None, index=0):
    folder.mkdir(parents=True, exist_ok=True)
    write_dump_include(folder, paths)
    write_restore_include(folder, paths, restored)
    codes = {"band": 0, "fine": 0, "coarse": 0, "dfine": 0}
    compile_logic(folder, "loop_cosim", logic_params(codes), ["LOOP_RESTORE", "LOOP_DUMP"], paths=paths)
    return spicerun.run(transistor_deck(corner, initial, cycles / F_REF, reference,
                                        codes=code_lines(restored, corner.vdd)), folder, "loop",
                        queue=queue, index=index)


FULL_CYCLES = 100


def full_form(corner, folder, blocks, paths, cpu):
    """The whole loop on transistors from preset codes and reset, for FULL_CYCLES cycles."""
    run = folder / "full"
    run.mkdir(parents=True, exist_ok=True)
    write_dump_include(run, paths)
    compile_logic(run, "loop_cosim", logic_params(blocks["codes"]), ["LOOP_DUMP"], paths=paths)
    kick = {"xtop.out000": 0.0, "xtop.out180": corner.vdd}
    cpu["whole-loop run"] = spicerun.run(
        transistor_deck(corner, kick, FULL_CYCLES / F_REF + 2e-9, reference_source(corner.vdd), fresh=True),
        run, "loop")
    data = measure.read_wrdata(run / "loop.dat")
    t = data["time"]
    if t[-1] < FULL_CYCLES / F_REF:
        raise SimulationError(f"the whole-loop run stopped at {t[-1]:.4g} s")
    ref, refd, fb, inj, optimal, errors = cycle_errors(t, data, corner.vdd / 2)
    rows = read_states(run, paths)
    write_trace(run / "loop_trace.csv", [(edge, error) for edge, _, error in errors], code_trace(rows))
    window = (ref[-HELD_CYCLES - 2], ref[-2])
    lock_error = measure.lock_error_ps(refd, optimal, window)
    out = measure.edges(t, data["v(clk_out)"], corner.vdd / 2)
    edges = out[out >= window[0]][:HELD_CYCLES * N + 1]
    spur, _, _ = spur_report(t, data, edges, inj)
    print("# whole-loop run errors_ps " + " ".join(f"{error:.0f}" for _, _, error in errors))
    last = code_trace(rows)[-1]
    print(f"# whole-loop run final codes: DCO fine {last['fine']}, DCDL coarse {last['coarse']} fine {last['dfine']}, "
          f"lock flag {last['lock']}")
    print(f"# cpu whole-loop run {cpu['whole-loop run']:.0f} s for {FULL_CYCLES} reference cycles, "
          f"{cpu['whole-loop run'] / FULL_CYCLES:.1f} s a cycle")
    return {"lock_error_ps": lock_error, "spur_dbc": spur, "checks": checks, "moves": moves}


def main(argv=None):
    global MODE
    parser = argparse.ArgumentParser(description="Agoria loop bench in the two-run form")
    parser.add_argument("--mode", choices=("optimal", "fallback"), default="fallback" if MODE else "optimal",
                        help="tracking mode: the optimal edge, or the edge after injection (held run only)")
    arguments = parser.parse_args(argv)
    MODE = int(arguments.mode == "fallback")
    steps = STEPS and not MODE
    corner = Corner.from_environment()
    folder = corner.folder
    started = time.process_time()
    cpu = {}
    paths = logic_state_paths()
    if MODE:
        print("# fallback mode: the loops track the edge two output periods after the optimal edge")

    form = os.environ.get("AGORIA_LOOP", "two-run")
    if form not in ("two-run", "full", "step"):
        raise SimulationError(f"AGORIA_LOOP={form}: expected two-run, full or step")
    blocks = block_runs(corner, folder, cpu)
    if form == "full":
        figures = full_form(corner, folder, blocks, paths, cpu)
        run_cpu_report()
        print(f"# cpu total {time.process_time() - started + sum(cpu.values()):.0f} s, every run of this bench")
        print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")
        return
    rows = settling_run(corner, folder, blocks, paths, cpu)
    initial = initial_state(corner, folder, blocks, rows, cpu)

    # whole loop on transistors, continued from the settling run's last cycle; the step runs side by side
    cycles = HELD_CYCLES + 1
    runs = [("held run", folder / "held", cycles, reference_source(corner.vdd))]
    if form == "step":
        runs = [("frequency step run", folder / "frequency_step", LONG_STEP_CYCLES,
                 reference_source(corner.vdd, step_cycle=STEP_CYCLE, new_period=1 / (F_REF * (1 + LONG_STEP)),
                                  cycles=LONG_STEP_CYCLES + 2))]
    elif STEPS:
        runs += [("phase step run", folder / "phase_step", STEP_RUN_CYCLES,
                  reference_source(corner.vdd, phase_step_s=PHASE_STEP_PS * 1e-12, step_cycle=STEP_CYCLE,
                                   cycles=STEP_RUN_CYCLES + 2)),
                 ("frequency step run", folder / "frequency_step", FREQUENCY_STEP_CYCLES,
                  reference_source(corner.vdd, step_cycle=STEP_CYCLE, new_period=1 / (F_REF * (1 + FREQUENCY_STEP)),
                                   cycles=FREQUENCY_STEP_CYCLES + 2))]
    # queued in list order, so that with fewer processes than runs the held run comes first
    queue = spicerun.Queue()

    def queued(order, run):
        try:
            return continued_run(corner, run[1], paths, rows[-1], initial, run[2], run[3], queue, order)
        finally:
            queue.passed(order)

    seconds = spicerun.parallel([lambda order=order, run=run: queued(order, run) for order, run in enumerate(runs)])
    cpu.update({run[0]: value for run, value in zip(runs, seconds)})
    for run, value in zip(runs, seconds):
        print(f"# cpu {run[0]} {value:.0f} s for {run[2]} reference cycles, {value / run[2]:.1f} s a cycle")
    if form == "step":
        run_cpu_report(len(rows))
        step_report(folder / "frequency_step", corner, blocks, paths, LONG_STEP_CYCLES, "frequency", LONG_STEP)
        return
    figures = held_report(folder / "held", corner, paths, rows[-1], cycles, cpu["held run"])
    combined_trace(folder)
    if MODE:
        print(f"# lock error against the fallback edge {figures['lock_error_ps']:.2f} ps (binds no row)")
    else:
        print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}", flush=True)

    # The step runs' counts and signs are the loop's own checks, so their failures fail the bench once
    # every figure is printed. The model comparison binds the optimal-edge mode only.
    checks, moves, faults = [("held run", figures["checks"])], [figures["moves"]], []
    if STEPS:
        for name, run, kind, step, length in (
                ("phase_step_error_pct", "phase_step", "phase", PHASE_STEP_PS, STEP_RUN_CYCLES),
                ("frequency_step_error_pct", "frequency_step", "frequency", FREQUENCY_STEP, FREQUENCY_STEP_CYCLES)):
            try:
                figure, run_checks, run_moves = step_report(folder / run, corner, blocks, paths, length, kind, step,
                                                            compare=not MODE)
            except SimulationError as error:
                print(f"# {kind} step run failed: {error}")
                faults.append(f"{kind} step run: {error}")
                continue
            checks.append((f"{kind} step run", run_checks))
            moves.append(run_moves)
            if figure is not None:
                print(f"{name} = {figure:.1f}")
    try:
        judge_signs(checks)
        judge_moves(moves)
    except SimulationError as error:
        faults.append(str(error))

    cpu_total = time.process_time() - started + sum(cpu.values())
    run_cpu_report(len(rows))
    for name, seconds in cpu.items():
        print(f"# cpu {name}: {seconds:.0f} s")
    print(f"# cpu total {cpu_total:.0f} s ({cpu_total / 60:.1f} min), every run of this bench")
    print(spicerun.budget_line("loop_fallback" if MODE else "loop", cpu_total))
    if faults:
        raise SimulationError("; ".join(faults))


# Checks of the correction's sign

def detector_checks(t, early, ref, refd, fb, level, first=0):
    """(refd - fb in ps, the detector's decision) for each reference cycle from `first` on whose refd
    edge lies more than SIGN_MARGIN_PS from its nearest fb edge. The decision is read 0.2 ns before the
    next reference edge and is right when it is high with refd after fb."""
    for name, values in (("time", t), ("ref", ref), ("refd", refd), ("fb", fb)):
        if len(values) and not np.all(np.diff(values) > 0):
            raise ValueError(f"detector_checks: {name} is not increasing")
    if len(early) != len(t):
        raise ValueError(f"detector_checks: {len(early)} early samples for {len(t)} time points")
    checks = []
    for edge, next_edge in zip(ref[first:-1], ref[first + 1:]):
        clock = refd[(refd > edge) & (refd < next_edge)]
        if not len(clock) or not len(fb):
            continue
        difference = 1e12 * (clock[0] - fb[np.abs(fb - clock[0]).argmin()])
        if abs(difference) > SIGN_MARGIN_PS:
            checks.append((float(difference), bool(np.interp(next_edge - 0.2e-9, t, early) > level)))
    return checks


def judge_signs(runs):
    """Every checked decision of every run right, and at least one checked with refd after fb and one
    with refd before it; runs is [(name, checks)]."""
    total = [check for _, run_checks in runs for check in run_checks]
    for name, run_checks in runs:
        right = sum(1 for difference, decision in run_checks if decision == (difference > 0))
        print(f"# correction sign, {name}: {right} of {len(run_checks)} decisions right where |refd - fb| > "
              f"{SIGN_MARGIN_PS:.0f} ps")
    wrong = [difference for difference, decision in total if decision != (difference > 0)]
    after = sum(1 for difference, _ in total if difference > 0)
    before = len(total) - after
    if wrong:
        raise SimulationError(f"{len(wrong)} detector decisions of the wrong sign (refd - fb "
                              f"{', '.join(f'{value:.1f}' for value in wrong[:4])} ps)")
    if not after or not before:
        raise SimulationError(f"the correction sign was checked on {after} decisions with refd after fb and {before} "
                              f"with refd before it, where one of each is needed")


def dll_moves(codes):
    """The delay loop's moves against the decision before them: (up after early, down after late, moves
    down, moves up). The decision is the detector's `early` of the state before the move."""
    against_early = against_late = down = up = 0
    for before, after in zip(codes[:-1], codes[1:]):
        old = (before["coarse"], before["dfine"], before["dfraction"])
        new = (after["coarse"], after["dfine"], after["dfraction"])
        if new < old:
            down += 1
            against_late += int(not before["early"])
        elif new > old:
            up += 1
            against_early += int(bool(before["early"]))
    return against_early, against_late, down, up


def judge_moves(runs):
    """No delay-loop move against its decision in either direction, and moves of both directions seen
    over the runs; runs holds dll_moves() of each run."""
    against_early, against_late, down, up = (sum(values) for values in zip(*runs))
    print(f"# delay loop: {down} moves down and {up} up, {against_early} up after an early decision, "
          f"{against_late} down after a late one")
    if against_early or against_late:
        raise SimulationError(f"delay-loop moves against the decision: {against_early} up after early, "
                              f"{against_late} down after late")
    if not down or not up:
        raise SimulationError(f"the delay loop's direction was seen {down} times down and {up} times up, "
                              f"where one of each is needed")


def run_cpu_report(settled_cycles=None):
    """CPU seconds a reference cycle of every ngspice run of this bench, by simulated time."""
    for name, seconds, stop in spicerun.RUNS:
        if name == "settle/settle" and settled_cycles:
            stop = settled_cycles / F_REF
        if stop:
            cycles = stop * F_REF
            print(f"# cpu run {name}: {seconds:.0f} s for {cycles:.1f} reference cycles, {seconds / cycles:.1f} s a cycle")
        else:
            print(f"# cpu run {name}: {seconds:.0f} s")


def read_all(path, names):
    """Time and the named vectors of a wrdata file written with 'all' (time repeats in it)."""
    with open(path) as stream:
        header = stream.readline().split()
        table = np.loadtxt(stream, ndmin=2)
    columns = {name: header.index(name) for name in names if name in header}
    if len(columns) != len(names) or table.shape[1] != len(header):
        raise SimulationError(f"{path}: missing vectors or a garbled table")
    return {"time": table[:, 0], **{name: table[:, column] for name, column in columns.items()}}


def code_trace(rows):
    """DLL position (coarse, fine and fraction) and FTL code (fine and fraction) of each cycle."""
    trace = []
    for row in rows:
        trace.append({
            "cycle": row["cycle"],
            "coarse": value(row, "ctrl.dcdl_code.coarse"), "dfine": value(row, "ctrl.dcdl_code.fine"),
            "dfraction": value(row, "ctrl.dcdl_code.fraction"), "fine": value(row, "ctrl.dco_code.fine"),
            "fraction": value(row, "ctrl.dco_code.fraction"), "en_short": value(row, "ctrl.en_short"),
            "ftl_gear": value(row, "ctrl.track.ftl_changes"), "dll_gear": value(row, "ctrl.track.dll_changes"),
            "lock": value(row, "ctrl.lock_detector.lock"), "early": value(row, "ctrl.early_q"),
        })
    return trace


def combined_trace(folder):
    """The settling run's trace followed by the held run's, cycles counted on, for the lock-transient plot."""
    lines = ["cycle,time_ns,error_ps,dcdl_coarse,dcdl_fine,dco_fine,run"]
    count = 0
    for run, name in (("settle", "settle_trace.csv"), ("held", "loop_trace.csv")):
        for line in (folder / run / name).read_text().splitlines()[1:]:
            fields = line.split(",")
            lines.append(",".join([str(count)] + fields[1:] + [run]))
            count += 1
    (folder / "loop_trace.csv").write_text("\n".join(lines) + "\n")


def write_trace(path, cycles, codes):
    with open(path, "w") as trace:
        trace.write("cycle,time_ns,error_ps,dcdl_coarse,dcdl_fine,dco_fine\n")
        for index, (edge, error) in enumerate(cycles):
            code = codes[min(index, len(codes) - 1)]
            text = "" if error is None else f"{error:.2f}"
            trace.write(f"{index},{edge * 1e9:.3f},{text},{code['coarse']},{code['dfine']},{code['fine']}\n")


def settle_report(folder, corner, rows):
    """Settling run's trace and final codes. The run must have stopped on the logic's settled flag, in
    the cycle after the last state that it wrote."""
    data = measure.read_wrdata(folder / "settle.dat")
    t = data["time"]
    codes = code_trace(rows)
    last = codes[-1]
    gears = f"FTL gear {last['ftl_gear']}, DLL gear {last['dll_gear']}"
    if data["v(settled)"][-1] < corner.vdd / 2:
        if t[-1] < SETTLE_CAP / F_REF - 1e-9:
            raise SimulationError(f"the settling run stopped at {t[-1]:.4g} s without settled codes")
        raise SimulationError(f"the settling run reached its cap of {SETTLE_CAP} cycles without settled codes "
                              f"({gears} in its last cycle)")
    ref = measure.edges(t, data["v(ref)"], corner.vdd / 2)
    if len(ref) != len(rows) or not ref[-1] < t[-1] < ref[-1] + 0.5 / F_REF:
        raise SimulationError(f"the settling run stopped at {t[-1]:.4g} s after {len(ref)} reference edges, "
                              f"with {len(rows)} states written")
    ref, refd, fb, inj, optimal, errors = cycle_errors(t, data, corner.vdd / 2)
    if len(errors) < len(rows) // 2:
        raise SimulationError(f"the settling run shows {len(errors)} cycles with an optimal edge")
    values = [error for _, _, error in errors]
    write_trace(folder / "settle_trace.csv", [(edge, error) for edge, _, error in errors], codes)
    try:
        settled = measure.settled_index(values, 10.0, 8)
    except ValueError:
        settled = None
    print(f"# settling run (behavioural ring and divider, other blocks on transistors): settled after {len(rows)} "
          f"cycles (cap {SETTLE_CAP}), first error {values[0]:.1f} ps, within 10 ps of its end from cycle {settled}")
    print("# settling run errors_ps " + " ".join(f"{value:.0f}" for value in values))
    print(f"# settling run final codes: DCO band {value(rows[-1], 'ctrl.dco_code.band')} fine {last['fine']} "
          f"+ {last['fraction']}/256, DCDL coarse {last['coarse']} fine {last['dfine']} + {last['dfraction']}/16, "
          f"FTL gear {last['ftl_gear']}, DLL gear {last['dll_gear']}, lock flag {last['lock']}")
    fine_codes = [code["fine"] * 256 + code["fraction"] for code in codes]
    positions = [code["coarse"] * 48 * 16 + code["dfine"] * 16 + code["dfraction"] for code in codes]
    print(f"# settling run code spread over the last {2 * GATE} cycles: FTL "
          f"{(max(fine_codes[-2 * GATE:]) - min(fine_codes[-2 * GATE:])) / 256:.3f} LSB, DLL "
          f"{(max(positions[-2 * GATE:]) - min(positions[-2 * GATE:])) / 16:.3f} LSB")


def spur_report(t, data, edges, inj):
    """Reference spur from clk_out's rising edges over whole gating periods, its sources, the spur at
    f_ref / G and the spectral sideband beside them."""
    periods = (len(edges) - 1) // N
    spur = measure.spur_dbc(edges, F_REF, N)
    spur_gate = measure.spur_at_dbc(edges, F_REF, N, F_REF / GATE)
    shares = measure.spur_shares(edges, inj, F_REF, N, GATE)
    spectral = measure.fft_sideband_dbc(t, data["v(clk_out)"], edges[0], F_REF, N, periods, F_REF)
    spectral_gate = measure.fft_sideband_dbc(t, data["v(clk_out)"], edges[0], F_REF, N, periods, F_REF / GATE)
    print(f"# spur from clk_out rising edges over {periods} reference periods: {spur:.2f} dBc at f_ref, "
          f"{spur_gate:.2f} dBc at f_ref/{GATE}")
    labels = {"delta": "delta", "dither": "FTL dither", "sawtooth": "biased-decision sawtooth", "rest": "rest"}
    print(f"# spur shares ({'fallback' if MODE else 'optimal-edge'} mode, dBc at f_ref): "
          + ", ".join(f"{labels[name]} {shares[name]:.1f}" for name in labels)
          + f"; skipping spur at f_ref/{GATE} {spur_gate:.1f}")
    print(f"# spectral sideband (FFT of clk_out over the same periods): {spectral:.2f} dBc at f_ref, "
          f"{spectral_gate:.2f} dBc at f_ref/{GATE}")
    return spur, spur_gate, spectral


def held_report(folder, corner, paths, restored, cycles, cpu):
    data = measure.read_wrdata(folder / "loop.dat")
    t = data["time"]
    vdd = corner.vdd
    level = vdd / 2
    if t[-1] < cycles / F_REF - 1e-9:
        raise SimulationError(f"the held run stopped at {t[-1]:.4g} s")
    ref, refd, fb, inj, optimal, errors = cycle_errors(t, data, level)
    if len(ref) < HELD_CYCLES + 1:
        raise SimulationError(f"the held run shows {len(ref)} reference edges")
    window = (ref[0], ref[HELD_CYCLES])
    lock_error = measure.lock_error_ps(refd, optimal, window)
    held = [(edge, error) for edge, _, error in errors if window[0] <= edge < window[1]]
    rows = read_states(folder, paths)
    codes = code_trace(rows)
    write_trace(folder / "loop_trace.csv", [(edge, error) for edge, _, error in errors], codes)

    # restored state as the run saw it
    first = code_trace([restored])[0]
    print(f"# restored state (cycle {restored['cycle']} of the settling run): DCO fine {first['fine']} + "
          f"{first['fraction']}/256, DCDL coarse {first['coarse']} fine {first['dfine']} + {first['dfraction']}/16, "
          f"gears FTL {first['ftl_gear']} DLL {first['dll_gear']}, skip slot {value(restored, 'ctrl.track.slot')}, "
          f"lock counters {value(restored, 'ctrl.lock_detector.updates')} updates, lock flag {first['lock']}")
    print("# held run errors_ps " + " ".join(f"{error:.1f}" for _, error in held))

    # counts: N fb edges a reference cycle, N fb edges a divider period
    fb_counts = measure.per_cycle_counts(fb, ref[:1 + HELD_CYCLES])
    # The divider starts from its operating point, not from a settled state, and its counter joins
    # the count within two of its clocks, so the periods before the second divider edge are left out.
    div = measure.edges(t, data["v(div)"], level)
    div = div[div >= ref[0]]
    all_counts = measure.per_cycle_counts(fb, div) if len(div) >= 2 else np.array([])
    div_counts = all_counts[1:]
    print(f"# fb edges a reference cycle {sorted(set(fb_counts.tolist()))}, fb edges a divider period "
          f"{div_counts.tolist()} (the first, from the operating point, {all_counts[:1].tolist()})")
    if len(div_counts) < 2 or not np.all(div_counts == N) or not np.all(fb_counts == N):
        raise SimulationError("the held run does not count N output periods a reference cycle")

    # correction sign and the delay loop's direction, judged with the step runs' in main()
    early = data["v(early)"]
    checks = detector_checks(t, early, ref[:HELD_CYCLES + 1], refd, fb, level)
    moves = dll_moves(codes)

    # frequency drift: the optimal edge after each skipped pulse carries N times the period error
    skipped = [index for index, code in enumerate(codes[:-1]) if not code["en_short"]]
    after_skip = []
    for index in skipped:
        if index + 1 < len(ref) - 1 and window[0] <= ref[index + 1] < window[1]:
            near = optimal[(optimal > ref[index + 1]) & (optimal < ref[index + 2])]
            if len(near):
                after_skip.append(near[0] - ref[index + 1])
    if len(after_skip) < 4:
        raise SimulationError(f"the held run shows {len(after_skip)} cycles after a skipped pulse")
    # the first gating period still holds the ring's step from the initial-condition run into the loop
    drift = 100 * (max(after_skip[1:]) - min(after_skip[1:])) * F_REF
    print(f"# frequency drift over the last {len(after_skip) - 1} gating periods: {drift:.3f} % "
          f"(optimal edge after each skip {', '.join(f'{1e12 * value:.1f}' for value in after_skip)} ps)")
    if drift > DRIFT_LIMIT_PCT:
        raise SimulationError(f"the ring's frequency drifts {drift:.3f} % over the held run")

    # spur over whole gating periods
    out = measure.edges(t, data["v(clk_out)"], level)
    edges = out[out >= ref[0]][:HELD_CYCLES * N + 1]
    spur, spur_gate, spectral = spur_report(t, data, edges, inj)
    cycles_run = (t[-1] - 0.0) * F_REF
    print(f"# cpu held run {cpu:.0f} s for {cycles_run:.0f} reference cycles, {cpu / cycles_run:.1f} s a cycle")
    return {"lock_error_ps": lock_error, "spur_dbc": spur, "checks": checks, "moves": moves}


# Step runs

def step_report(folder, corner, blocks, paths, cycles, kind, step, compare=True):
    """Response to a reference step in a continued run, compared cycle by cycle with the model's plant
    driven by the run's own codes from the run's first timing error. The figure is the rms difference
    over the cycles from the step on, in % of the response's size (the largest distance of refd from
    the optimal edge after the step, against its mean before it). Returns None where the model cannot
    be used."""
    data = measure.read_wrdata(folder / "loop.dat")
    t = data["time"]
    level = corner.vdd / 2
    if t[-1] < cycles / F_REF - 1e-9:
        raise SimulationError(f"the {kind} step run stopped at {t[-1]:.4g} s")
    ref, refd, fb, inj, optimal, errors = cycle_errors(t, data, level)
    measured = {int(np.searchsorted(ref, edge)): error for edge, _, error in errors}
    rows = read_states(folder, paths)
    write_trace(folder / "loop_trace.csv", [(edge, error) for edge, _, error in errors], code_trace(rows))
    label = f"{PHASE_STEP_PS:.0f} ps phase" if kind == "phase" else f"{100 * step:.3g} % frequency"
    print(f"# {kind} step run ({label} step of the reference at cycle {STEP_CYCLE}): errors_ps "
          + " ".join(f"{cycle}:{error:.1f}" for cycle, error in sorted(measured.items())))
    # A phase step moves the reference edges past fb edges that sit near them, so the count is taken
    # a divider period, leaving out the first period as the held run does.
    div = measure.edges(t, data["v(div)"], level)
    div_counts = measure.per_cycle_counts(fb, div[div >= ref[0]])[1:]
    print(f"# {kind} step run: fb edges a divider period {div_counts.tolist()}")
    if len(div_counts) < 2 or not np.all(div_counts == N):
        raise SimulationError(f"the {kind} step run does not count N output periods a divider period: "
                              f"{div_counts.tolist()}")

    # the detector's decisions and the delay loop's moves after the step
    checks = detector_checks(t, data["v(early)"], ref, refd, fb, level, first=STEP_CYCLE)
    moves = dll_moves(code_trace(rows)[STEP_CYCLE:])
    if not compare:
        return None, checks, moves

    # a plant that leaves its tables voids the comparison, and its row stays unmeasured
    try:
        tables = model_tables(blocks)
        predicted = model_replay(tables, blocks["fit"]["lock_e_ps"], data, rows, level,
                                 phase_step=(STEP_CYCLE, PHASE_STEP_PS) if kind == "phase" else None,
                                 period_scale=(STEP_CYCLE, 1 + step) if kind == "frequency" else None)
    except ValueError as error:
        print(f"# {kind} step: the loop model cannot be used ({error}); no comparison printed")
        return None, checks, moves
    common = sorted(cycle for cycle in measured if cycle in predicted and cycle >= STEP_CYCLE)
    before = [cycle for cycle in measured if cycle in predicted and cycle < STEP_CYCLE]
    if kind == "frequency":
        common = [cycle for cycle in common if cycle < STEP_CYCLE + FREQUENCY_JUDGED_CYCLES]
    # every cycle of the judged ones that holds a pulse, so all but the skipped ones
    needed = FREQUENCY_JUDGED_CYCLES * (GATE - 1) // GATE if kind == "frequency" else cycles // 2
    if len(common) < needed or not before:
        raise SimulationError(f"the {kind} step run leaves {len(common)} cycles to compare with the model")
    # same state: the model's refd is aligned with the run's over the cycles before the step, which
    # takes out the delay line's departure from its straight-line steps
    offset = float(np.mean([measured[cycle] - predicted[cycle] for cycle in before]))
    predicted = {cycle: error + offset for cycle, error in predicted.items()}
    if kind == "frequency":
        # The loops null refd against the optimal edge, so a frequency step's size is read from the
        # optimal edge against the reference, which carries the ring's whole error after each skip.
        placed = {int(np.searchsorted(ref, ref_edge)): 1e12 * (edge - ref_edge) for ref_edge, edge, _ in errors}
        size = response_size(placed, before, common)
    else:
        size = response_size(measured, before, common)
    print(f"# {kind} step model (plant driven by the run's codes): errors_ps "
          + " ".join(f"{cycle}:{predicted[cycle]:.1f}" for cycle in common))
    figure = measure.step_error_pct([measured[cycle] for cycle in common], [predicted[cycle] for cycle in common],
                                    size)
    print(f"# {kind} step agreement: rms difference over {len(common)} cycles, {figure:.1f} % of the response's "
          f"size {size:.1f} ps")
    return figure, checks, moves


def response_size(trace, before, judged):
    """Largest distance of a per-cycle trace ({cycle: ps}) from its mean over the cycles before a step,
    over the judged cycles after it; every one of those cycles must be in the trace."""
    missing = [cycle for cycle in list(before) + list(judged) if cycle not in trace]
    if missing or not before or not judged:
        raise ValueError(f"response_size: cycles {missing} missing, {len(before)} before and {len(judged)} judged")
    baseline = float(np.mean([trace[cycle] for cycle in before]))
    return max(abs(trace[cycle] - baseline) for cycle in judged)


# Model comparison

def model_tables(blocks):
    """The loop model's plant figures from this bench's block runs. The model's timing error is the
    ring's edge minus the injection instant, which we place at the ring run's locked timing, so that
    its lock point sits at zero."""
    sys.path.insert(0, str(ROOT))
    from model.loop import Tables

    fit, steps, dco, codes = blocks["fit"], blocks["steps"], blocks["dco"], blocks["codes"]
    lock = fit["lock_e_ps"]
    period = 1e12 / fit["f_free_hz"]
    pairs = sorted((measure.wrap(lock - e, period), w) for e, w in zip(fit["e_ps"], fit["w_ps"]))
    slope = dco["fine_slope"]
    f0 = fit["f_free_hz"] - slope * codes["fine"]
    return Tables(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"), f_ref_hz=F_REF,
        dco_hz={"f0": [f0] * 16, "slope": [slope] * 16},
        w_table={"e_ps": [e for e, _ in pairs], "w_ps": [w for _, w in pairs]},
        delta_table={"e_ps": [-500.0, 500.0], "delta_ps": [0.0, 0.0]},
        dcdl_base_ps=steps["d00_ps"], dcdl_coarse_ps=steps["coarse_step_ps"], dcdl_fine_ps=steps["fine_step_ps"],
        refi_ps=steps["refi_ps"] + fit["inj_from_refi_ps"] - lock, replica_ps=0.0, bbpd_offset_ps=0.0,
        fb_ps=fit["fb_from_ring_ps"], source="loop bench block runs")


def model_replay(tables, lock_e_ps, data, rows, level, phase_step=None, period_scale=None):
    """The model's plant driven by a transistor run's own code sequence from the run's first timing
    error. phase_step (cycle, ps) moves the reference later from that cycle on; period_scale (cycle,
    factor) scales the ring's period against the reference from that cycle on. Returns, by cycle
    index, the run's own refd against the model's optimal edge, each from its cycle's reference edge,
    so that the delay line's departure from straight-line steps stays out of the comparison."""
    from model.loop import Plant

    t = data["time"]
    ref = measure.edges(t, data["v(ref)"], level)
    refd = measure.edges(t, data["v(refd)"], level)
    fb = measure.edges(t, data["v(fb)"], level)
    inj = measure.edges(t, data["v(inj)"], level)
    # the injection instant as in the run itself, and the run's first timing error from its first
    # pulse and the fb edge that the ring's edge gives
    delays = measure.paired_delays(ref, inj)
    tables.refi_ps = 1e12 * float(np.median(delays[delays < 0.5 / F_REF])) - lock_e_ps
    instant = inj[0] - 1e-12 * lock_e_ps
    ring = fb[np.abs(fb - 1e-12 * tables.fb_ps - instant).argmin()] - 1e-12 * tables.fb_ps
    first_cycle = int(np.searchsorted(ref, inj[0]) - 1)
    plant = Plant(tables, N, seed=0, noise_ps=0.0, start_error_ps=1e12 * (ring - instant))
    plant.cycle_index = first_cycle
    plant.next_edge += first_cycle * plant.t_ref
    base_period = plant.period_ps
    # the ring's edges before the first cycle, so that its optimal edge has an edge before it
    first = code_trace([rows[first_cycle]])[0]
    period = plant.period_ps(value(rows[first_cycle], "ctrl.dco_code.band"), first["fine"])
    fb_model = [plant.next_edge - k * period + tables.fb_ps for k in (3, 2, 1)]
    pulses = []
    for cycle in range(first_cycle, min(len(rows), len(ref) - 1)):
        if phase_step and cycle == phase_step[0]:
            plant.next_edge -= phase_step[1]
            plant.fb_edges = [edge - phase_step[1] for edge in plant.fb_edges]
        if period_scale and cycle == period_scale[0]:
            plant.period_ps = lambda band, fine: base_period(band, fine) * period_scale[1]
        row = rows[cycle]
        code = code_trace([row])[0]
        codes = {"band": value(row, "ctrl.dco_code.band"), "fine": code["fine"], "dcdl_coarse": code["coarse"],
                 "dcdl_fine": code["dfine"], "en_short": code["en_short"], "en_pd": value(row, "ctrl.en_pd"),
                 "bbpd_sel": value(row, "ctrl.bbpd_sel"), "div_n": N_SELECT[N]}
        start = cycle * plant.t_ref
        outcome = plant.cycle(codes)
        fb_model += [start + edge for edge in outcome.fb_edges_ps]
        if outcome.injected:
            pulses.append(start + tables.refi_ps + lock_e_ps)
    optimal = measure.optimal_edges(np.unique(np.array(fb_model)), np.array(pulses))
    result = {}
    for cycle in range(first_cycle, min(len(rows), len(ref) - 1)):
        start = cycle * plant.t_ref
        near = optimal[(optimal > start) & (optimal < start + plant.t_ref)]
        clock = refd[(refd > ref[cycle]) & (refd < ref[cycle + 1])]
        if len(near) and len(clock):
            result[cycle] = 1e12 * (clock[0] - ref[cycle]) - (near[0] - start)
    return result


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
