#!/usr/bin/env python3
"""Start-up bench: enable through start-up and the band search, with the logic in d_cosim."""

import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import presets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import Corner, SimulationError  # noqa: E402

from model import measure  # noqa: E402

ROOT = spicerun.ROOT
N_SELECT = {8: 0, 10: 1, 12: 2}
F_REF = 100e6
COSIM_DELAY_PS = 10.0

# The run ends a few cycles after the band search has loaded its band. The search ends near cycle
# 605 (3 us start-up, four 72-cycle band counts), so CAP_CYCLES bounds a run that never gets there.
CAP_CYCLES = 660
AFTER_BANDS = 5

# 50 time steps a period at 1.2 GHz. A step of 20 ps, which divides the reference's breakpoints, ran
# onto a breakpoint with the oscillator still off and stopped on a 2.5e-23 s time step.
STEP_S = 16e-12

# The DCO's source gate, the node behind its filter
GATE = "gate"

# Judged before the bypass opens and across it. The architecture leaves 0.1 % for bias drift after
# the last count; the filter's 22 us carries an error at the fall into every later count.
WINDOW_S = 100e-9
# the first count holds divider edges from 13 cycles after settle falls
CLEAR_S = 130e-9
DRIFT_LIMIT_PCT = 0.05
STEP_LIMIT_PCT = 0.1

# blocks of the top level that the run holds: bias, oscillator, output buffer and its replica (for
# vbn's load), divider, and the detector as fb's load
INSTANCES = ["xbias", "xdco", "xob", "xobrep", "xcrep", "xdiv", "xpd"]

# co-simulation output vector, bit 0 first
OUTPUTS = ([f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)] + [f"c{i}" for i in range(5)]
           + [f"f{i}" for i in range(6)] + ["width0", "width1", "en_short", "en_pd", "stretch", "sel", "n0", "n1",
                                           "enable", "lock", "lol", "cal_fail", "settle", "searched"])
INPUTS = ["ref", "rst_n", "div", "early"]
TO_BLOCKS = [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)] + ["sel", "n0", "n1", "enable", "settle"]

TRACE_COLUMNS = ["cycle", "state", "phase", "enable", "settle", "band", "fine", "window_end", "window_count"]
STATE_STARTUP = 1
STATE_ACQUIRE = 2
STATE_STOPPED = 5


# Logic trace

def read_logic_trace(path):
    """The co-simulated logic's trace, one dict of integers a reference cycle."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != TRACE_COLUMNS:
        raise SimulationError(f"{path}: not a start-up logic trace")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS) or not all(field.isdigit() for field in fields):
            raise SimulationError(f"{path}:{number}: unreadable row {line!r}")
        rows.append(dict(zip(TRACE_COLUMNS, map(int, fields))))
    if not rows:
        raise SimulationError(f"{path}: no cycles")
    return rows


def search_summary(rows):
    """Cycles of enable, of settle's fall and of acquisition's start, the band search's counts as
    (band, count) and the band it ended on."""
    def first(condition, start=0):
        return next((row["cycle"] for row in rows[start:] if condition(row)), None)

    enabled = first(lambda row: row["enable"])
    if enabled is None:
        raise SimulationError("the logic never enabled the analog side")
    begin = next(index for index, row in enumerate(rows) if row["cycle"] == enabled)
    fall = first(lambda row: not row["settle"], begin)
    acquire = first(lambda row: row["state"] == STATE_ACQUIRE, begin)
    stopped = any(row["state"] == STATE_STOPPED for row in rows)
    if fall is None or acquire is None:
        raise SimulationError("the run ended before acquisition began")
    if not all(row["settle"] for row in rows[begin:] if row["cycle"] < fall):
        raise SimulationError("settle was not high from enable to its fall")
    if fall > acquire or any(row["settle"] for row in rows if row["cycle"] > fall):
        raise SimulationError("settle fell after acquisition began or rose again after its fall")
    counts = [(row["band"], row["window_count"]) for row in rows
              if row["state"] == STATE_ACQUIRE and row["phase"] == 0 and row["window_end"]]
    # a band search that ends at either end stops with a range failure, on its last trial band
    searched = [row for row in rows if row["state"] in (STATE_ACQUIRE, STATE_STOPPED) and row["phase"] != 0]
    if len(counts) != 4 or not searched:
        raise SimulationError(f"the band search made {len(counts)} counts of 4 and "
                              f"{'ended' if searched else 'did not end'}")
    return {"enable_cycle": enabled, "fall_cycle": fall, "acquire_cycle": acquire, "counts": counts,
            "band": None if stopped else searched[-1]["band"], "fine": searched[-1]["fine"],
            "stopped": stopped, "last_cycle": rows[-1]["cycle"]}


# Band table

def read_band_table(path):
    """{band: (f at fine 0, f at fine 255)} in Hz from the DCO bench's dco_table.csv."""
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                band, fine, ghz = int(row["band"]), int(row["fine"]), float(row["frequency_ghz"])
            except (KeyError, TypeError, ValueError) as error:
                raise SimulationError(f"{path}: unreadable row {row}") from error
            table.setdefault(band, {})[fine] = ghz * 1e9
    if sorted(table) != list(range(16)) or any(sorted(codes) != [0, 255] for codes in table.values()):
        raise SimulationError(f"{path}: expected every band 0 to 15 at fine 0 and 255")
    return {band: (codes[0], codes[255]) for band, codes in table.items()}


def holding_bands(table, target):
    """Bands whose fine range holds the target frequency."""
    return [band for band, (low, high) in sorted(table.items()) if min(low, high) <= target <= max(low, high)]


def fine_for(table, band, target):
    """Fine code that brings the band to the target, on a straight line between its ends."""
    low, high = table[band]
    return 255 * (target - low) / (high - low)


# Waveforms

def window_frequencies(rises, start, stop, width):
    """Mean frequency in each window of the given width from start to stop, from rising edges."""
    result = []
    edge = start
    while edge + width <= stop + 1e-15:
        inside = rises[(rises >= edge) & (rises < edge + width)]
        if inside.size < 3:
            raise SimulationError(f"{inside.size} rising edges between {edge:.4g} and {edge + width:.4g} s")
        result.append((edge + width / 2, (inside.size - 1) / (inside[-1] - inside[0])))
        edge += width
    return result


def settle_figures(t, gate, vbp, rises, fall, code_change, window=WINDOW_S, clear=CLEAR_S):
    """The gate and the ring around settle's fall: the ring's change over the last two windows before
    the fall, its step from the last window before the fall to the window from which the first count
    holds divider edges (clear after the fall), and the gate against vbp at the fall. The codes must
    hold until that window ends."""
    if not t[0] < fall - 2 * window or not fall + clear + window <= min(code_change, t[-1]):
        raise SimulationError("the run does not hold two windows before settle's fall and one at the first "
                              "count's start at the same code")
    before = window_frequencies(rises, fall - 2 * window, fall, window)
    after = window_frequencies(rises, fall + clear, fall + clear + window, window)
    at_fall = float(np.interp(fall, t, gate))
    return {"drift_pct": 100 * (before[1][1] / before[0][1] - 1),
            "step_pct": 100 * (after[0][1] / before[1][1] - 1),
            "f_before_hz": before[1][1],
            "gate_v": at_fall,
            "gate_minus_vbp_mv": 1e3 * (at_fall - float(np.interp(fall, t, vbp))),
            "gate_move_mv": 1e3 * (at_fall - float(np.interp(fall - 2 * window, t, gate))),
            "vbp_move_mv": 1e3 * float(np.interp(fall, t, vbp) - np.interp(fall - 2 * window, t, vbp))}


def code_change_cycle(rows, cycle):
    """First cycle after the given one at which the band or fine code differs from its code there."""
    at = next(row for row in rows if row["cycle"] == cycle)
    return next((row["cycle"] for row in rows if row["cycle"] > cycle
                 and (row["band"], row["fine"]) != (at["band"], at["fine"])), None)


# Deck

def top_instances():
    body = presets.top_lines()
    lines = [presets.instance(body, name) for name in INSTANCES]
    nets = {net for line in lines for net in presets.nets_of(line)}
    loads = [line for line in body if line.lower().startswith("cw_") and line.split()[1] in nets]
    return lines, loads


def bridges(vdd):
    return [
        f".model to_logic adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4g} input_load=1f "
        "t_rise=50p t_fall=50p)",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["./startup.vvp"] delay={COSIM_DELAY_PS:g}p',
    ]


def deck(corner, t_stop):
    vdd = corner.vdd
    instances, loads = top_instances()
    period = 1 / F_REF
    lines = ["* Agoria start-up: bias, DCO, output buffers, divider and detector on transistors, logic in d_cosim",
             *spicerun.includes(corner, top=False, kit_cells=True),
             "vdd vdd 0 {vdd}", "vvss vss 0 0", "",
             "* reference with 50 ps edges through a kit buffer",
             f"vrefsrc refsrc 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
             "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
             "* a real reset edge, so that the logic's asynchronous resets fire",
             "vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})",
             "xrstbuf rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1", "",
             "* blocks of the top level", *instances, *loads,
             "* PHY load, 100 fF", "xload clk_out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
             "* The pulse generators and the delay line are left out. With injection off their outputs rest",
             "* low (the replica's complement high); the replica's pulses on the DCO's inj_rep are left out.",
             "rinj inj vss 1k", "rinj_pd inj_pd vss 1k", "rrep_inj rep_inj vss 1k", "rrep_injb rep_injb vdd 1k",
             "rrefd refd vss 1k", "",
             "* logic", *bridges(vdd),
             f"ain [{' '.join(INPUTS)}] [{' '.join('d_' + name for name in INPUTS)}] to_logic",
             f"actrl [{' '.join('d_' + name for name in reversed(INPUTS))}] "
             f"[{' '.join('q_' + name for name in reversed(OUTPUTS))}] ctrl",
             f"aout [{' '.join('q_' + name for name in TO_BLOCKS)}] [{' '.join('a_' + name for name in TO_BLOCKS)}] "
             "from_logic",
             "asearched [q_searched] [searched] from_logic",
             "* each line reaches its block through a kit buffer"]
    lines += [f"xb_{name} a_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in TO_BLOCKS]
    lines += [
        "* The oscillator is off at the operating point. A kick on one pair keeps it off its balanced point.",
        ".ic v(out000)=0 v(out180)={vdd}",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "* the run ends a few cycles after the band search, at the latest at its cap",
        f"stop when v(searched) > {0.5 * vdd:.4g}",
        f"tran {STEP_S * 1e12:g}p {t_stop:.6g} 0 {STEP_S * 1e12:g}p",
        f"wrdata startup.dat v(ref) v(enable) v(settle) v(vbp) v(xdco.{GATE}) v(fb) v(searched)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder, n):
    command = ["iverilog", "-g2012", "-o", str(folder / "startup.vvp"), "-s", "startup_cosim",
               f"-Pstartup_cosim.NSEL={N_SELECT[n]}", f"-Pstartup_cosim.AFTER_BANDS={AFTER_BANDS}",
               str(ROOT / "bench/startup_cosim.sv"), *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SimulationError(f"iverilog failed: {done.stderr.strip()[:600]}")


def dco_view(netlist):
    """Which view of the DCO the netlist holds, and whether its subcircuit has the gate node."""
    lines = subckt_lines(netlist, "dco")
    nodes = {token for line in lines for token in line.split()[1:]}
    if GATE not in nodes:
        raise SimulationError(f"the DCO in {netlist} has no node {GATE}")
    text = Path(netlist).read_text()
    return "extracted layout" if "extracted by" in text else "schematic"


def subckt_lines(netlist, name):
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        lower = raw.strip().lower()
        if lower.startswith(".subckt") and lower.split()[1] == name:
            inside = True
        elif inside and lower.startswith(".ends"):
            return lines
        elif inside and raw.strip() and not raw.strip().startswith("*"):
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].strip()
            else:
                lines.append(raw.split("$")[0].strip())
    raise SimulationError(f"{netlist} holds no subcircuit {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=os.environ.get("AGORIA_DCO_TABLE"),
                        help="the DCO bench's dco_table.csv at the same corner (or AGORIA_DCO_TABLE)")
    parser.add_argument("--n", type=int, choices=sorted(N_SELECT),
                        default=int(os.environ.get("AGORIA_STARTUP_N", "12")),
                        help="multiplication ratio (or AGORIA_STARTUP_N)")
    parser.add_argument("--report", action="store_true",
                        help="measure the run already in the run folder rather than simulate again")
    arguments = parser.parse_args(argv)
    n = arguments.n
    if not arguments.table or not Path(arguments.table).is_file():
        raise SimulationError(f"no DCO band table at {arguments.table}; the band search cannot be judged")
    table = read_band_table(arguments.table)
    corner = Corner.from_environment()
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    view = dco_view(corner.netlist)
    started = time.process_time()

    if arguments.report:
        cpu = float("nan")
        print(f"# measured again from the run in {folder}, whose CPU is in its own log")
    else:
        compile_logic(folder, n)
        cpu = spicerun.run(deck(corner, CAP_CYCLES / F_REF), folder, "startup", stop=True)

    data = measure.read_wrdata(folder / "startup.dat")
    t = data["time"]
    level = corner.vdd / 2
    rows = read_logic_trace(folder / "startup_logic.txt")
    summary = search_summary(rows)
    if data["v(searched)"][-1] < level:
        raise SimulationError(f"the run reached its cap of {CAP_CYCLES} cycles before the band search ended")
    enable = measure.edges(t, data["v(enable)"], level)
    fall = measure.edges(t, data["v(settle)"], level, rising=False)
    if enable.size != 1 or fall.size != 1:
        raise SimulationError(f"enable rose {enable.size} times and settle fell {fall.size} times")
    rises = measure.edges(t, data["v(fb)"], level)
    ref = measure.edges(t, data["v(ref)"], level)
    change = code_change_cycle(rows, summary["fall_cycle"])
    if change is None or change >= ref.size or summary["acquire_cycle"] >= ref.size:
        raise SimulationError("no reference edge for acquisition's start or the first code change")
    acquire_edge = ref[summary["acquire_cycle"]]
    figures = settle_figures(t, data[f"v(xdco.{GATE})"], data["v(vbp)"], rises, fall[0], ref[change])

    target = n * F_REF
    bands = holding_bands(table, target)
    band = summary["band"]
    ended = f"stopped with a range failure after band {summary['counts'][-1][0]}" if band is None else \
        f"ended on band {band} at fine {summary['fine']}"
    print(f"# start-up at {corner.name} ({corner.vdd} V, {corner.temp:g} C), DCO {view}, N = {n}, "
          f"{t.size} time points to {t[-1] * 1e6:.3f} us, cpu {cpu:.0f} s "
          f"({cpu / (t[-1] * F_REF):.1f} s a reference cycle)")
    print(f"# enable at {enable[0] * 1e9:.1f} ns, settle fell at {fall[0] * 1e9:.1f} ns "
          f"({(fall[0] - enable[0]) * 1e6:.3f} us later), acquisition from cycle {summary['acquire_cycle']} "
          f"({acquire_edge * 1e9:.1f} ns)")
    print(f"# before the fall: ring {figures['f_before_hz'] / 1e9:.5f} GHz, {figures['drift_pct']:+.4f} % over the "
          f"last {WINDOW_S * 1e9:.0f} ns (limit {DRIFT_LIMIT_PCT} %), gate {figures['gate_v']:.4f} V, "
          f"{figures['gate_minus_vbp_mv']:+.2f} mV from vbp, gate moved {figures['gate_move_mv']:+.2f} mV and vbp "
          f"{figures['vbp_move_mv']:+.2f} mV over the last {2 * WINDOW_S * 1e9:.0f} ns")
    print(f"# across the fall: ring {figures['step_pct']:+.4f} % from the last window before it to the window "
          f"{CLEAR_S * 1e9:.0f} ns after it, where the first count starts (limit {STEP_LIMIT_PCT} %)")
    for trial, count in summary["counts"]:
        low, high = table[trial]
        print(f"# band {trial} at fine 100: count {count} of 64 (table: {low / 1e9:.4f} to {high / 1e9:.4f} GHz)")
    needs = "" if band is None else f"; that band needs fine {fine_for(table, band, target):.0f}"
    print(f"# band search {ended}; bands holding {target / 1e9:.2f} GHz in the table: {bands}{needs}")
    print(f"# cpu total {time.process_time() - started + cpu:.0f} s")
    print(f"startup_drift_pct = {figures['drift_pct']:.4f}")
    print(f"startup_step_pct = {figures['step_pct']:.4f}")
    print(f"startup_band = {-1 if band is None else band}")

    failures = []
    if abs(figures["drift_pct"]) > DRIFT_LIMIT_PCT:
        failures.append(f"the ring still moved {figures['drift_pct']:+.4f} % before settle fell")
    if abs(figures["step_pct"]) > STEP_LIMIT_PCT:
        failures.append(f"the ring stepped {figures['step_pct']:+.4f} % when the bypass opened")
    if band is None:
        failures.append("the band search stopped with a range failure")
    elif band not in bands:
        failures.append(f"band {band} does not hold {target / 1e9:.2f} GHz")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
