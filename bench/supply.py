#!/usr/bin/env python3
"""Supply-ripple bench: deterministic jitter with the codes held at lock and one pulse in four skipped."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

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

# runs: a lock run ends on a gating boundary so that the ripple runs continue it
LOCK_CYCLES = 12
SETTLE_CYCLES = 4
RIPPLE_CYCLES = round(F_REF / RIPPLE_HZ)
LOCK_STEPS = 50
LOCK_OFFSET = 8
# 50 steps an output cycle, not the 200 a jitter run takes: the whole bench holds about 1000
# devices at about 30 ms a time point, and 200 steps would take four times the 40 CPU minutes
WORKERS = 2
STEPS_PER_CYCLE = 50

# DCO frequency scan: every band at two fine codes, one run each. A fine step kicks the DCO's source
# gate and takes over 100 ns to settle, while a band step settles within 10 ns.
SCAN_FINE = (64, 192)
SCAN_SETTLE = 150e-9
SCAN_HOLD = 10e-9
SCAN_USE = 6e-9
SCAN_STEP = 12e-12


# Decks

def oscillator_lines(supply_net):
    """Bias, DCO and output buffer with its loads, all on one supply net."""
    return [
        f"xbias {supply_net} 0 enable vbp vbn bias",
        f"xdco {supply_net} 0 enable vbp {' '.join(BAND_NETS)} {' '.join(FINE_NETS)}",
        "+ inj inj_pd rep_inj out000 out060 out120 out180 out240 out300 dco",
        f"xob {supply_net} 0 vbn out000 out180 clk_out fb outbuf",
        "* PHY load, 100 fF",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        "* 100 um of wire and the divider and detector inputs",
        "cw_fb fb 0 15f",
        "cfb_inputs fb 0 8f",
    ]


def scan_windows():
    """(start, end) of the measured window of each band, band 0 first after the settling time."""
    ends = [SCAN_SETTLE + band * SCAN_HOLD for band in range(16)]
    return [(end - SCAN_USE, end) for end in ends]


def scan_deck(corner, fine):
    starts = [0.0] + [SCAN_SETTLE + band * SCAN_HOLD for band in range(15)]
    t_stop = scan_windows()[-1][1]
    lines = [f"* DCO scan: free-running frequency of every band at fine code {fine}",
             *spicerun.includes(corner, top=False)]
    lines += [
        "* the bench's supply network, so that the DCO's source gate settles where the lock runs need it",
        "vvdd_source vdd_source 0 dc {vdd}",
        f"rvdd_source vdd_source vdd {SOURCE_OHMS:g}",
        f"cvdd_decoupling vdd 0 {DECOUPLING:.4g}",
        "ven enable 0 dc {vdd}",
        "vinj inj 0 0",
        "vinj_pd inj_pd 0 0",
        "vrep_inj rep_inj 0 0",
        *oscillator_lines("vdd"),
        *spicerun.code_schedule("band", BAND_NETS, list(zip(starts, range(16))), corner.vdd),
        *spicerun.code_sources("fine", FINE_NETS, fine, corner.vdd),
        ".ic v(out000)=0 v(out180)={vdd}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {SCAN_STEP:.4g} {t_stop:.6g} 0 {SCAN_STEP:.4g}",
        "wrdata scan.dat v(fb)",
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


def bench_deck(corner, kit, codes, n, cycles, step, ripple, shared=True, state=None, guide=False, name="run"):
    """Bias, delay line, both pulse generators, DCO and output buffer with the codes held. ripple is the
    set of supply groups that carry the ripple: 'ring' (bias, pulse generators, DCO, output buffer and
    the en_short driver) and 'line' (delay line). A shared supply is one node for both groups."""
    vdd = corner.vdd
    t_stop = cycles * T_REF
    lines = [f"* Supply ripple bench, N = {n}", *spicerun.includes(corner, top=False),
             f".include {kit}"]

    # supplies
    lines.append("* supply network: source, output resistance, decoupling")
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
    lines.append("vbench vbench 0 {vdd}")
    ring, line = groups["ring"], groups["line"]

    # reference on a clean supply, en_short from the logic on the shared one
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_DELAY:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xrefbuf refsrc 0 0 vbench vbench ref sky130_fd_sc_hd__buf_4",
        f"ven_short_logic en_short_logic 0 pwl({' '.join(en_short_points(cycles + 1, vdd))})",
        f"xen_short_buf en_short_logic 0 0 {ring} {ring} en_short sky130_fd_sc_hd__buf_2",
    ]

    # held codes
    lines += [
        "ven enable 0 dc {vdd}",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("coarse", COARSE_NETS, codes["coarse"], vdd),
        *spicerun.code_sources("dfine", DFINE_NETS, codes["dfine"], vdd),
        *spicerun.code_sources("width", ["width0", "width1"], WIDTH_CODE[n], vdd),
        "ven_pd en_pd 0 dc 0",
    ]

    # blocks
    lines += [
        f"xdcdl {line} 0 ref {' '.join(COARSE_NETS)} {' '.join(DFINE_NETS)} refd refi dcdl",
        f"xpg {ring} 0 refi width0 width1 0 en_short en_pd inj injb inj_pd pulsegen",
        f"xpgrep {ring} 0 refi width0 width1 0 {ring} 0 rep_inj rep_injb rep_pd pulsegen",
        *oscillator_lines(ring),
        "* loads: detector clock, replica output buffer inputs, wires as in the top level",
        "crefd_input refd 0 10f",
        "cw_refd refd 0 15f",
        "cw_refi refi 0 20f",
        "cw_inj inj 0 10f",
        "cw_inj_pd inj_pd 0 10f",
        "cw_rep_inj rep_inj 0 10f",
        "crep_inj_input rep_inj 0 13f",
        "crep_injb_input rep_injb 0 13f",
        "cw_injb injb 0 5f",
        "cw_rep_injb rep_injb 0 5f",
        "cw_rep_pd rep_pd 0 3f",
    ]
    lines += state if state else [".ic v(out000)=0 v(out180)={vdd}"]
    if guide:
        lines += guide_pulse_generators()
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.dat v(ref) v(refi) v(inj) v(fb) v(clk_out) v(en_short) v(refd) "
        + " ".join(f"v({net})" for net, _ in nets) + " v(xdcdl.tap0) v(xdcdl.tap31)",
        f"wrnodev {name}.ic",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def guide_pulse_generators():
    """Operating-point guesses for both pulse generators at rest (refi low, no stretch). Without them
    the operating point at the slow corner once put the pulse width ramp at -2.7 V with the stretch
    latch set, and the pulse generator never fired."""
    rest = {"drive": "{vdd}", "tap1": "{vdd}", "tap2": "{vdd}", "ramp": "{vdd}", "late": "0", "x": "{vdd}",
            "open": "{vdd}", "openb": "0", "hold_mem": "0", "hold_b": "{vdd}", "hold": "0"}
    return [f".nodeset v({instance}.{node})={value}" for instance in ("xpg", "xpgrep") for node, value in rest.items()]


# Settled state

# nodes that a held code or a bench source sets, and the fine DAC's switch nodes, which follow the code
SOURCE_NODES = re.compile(r"^(band\d|fine\d|c\d|f\d|width\d|en_pd|enable|refsrc|en_short_logic|vbench|vdd\w*_source"
                          r"|xdco\.fineb\d|xdco\.dac\d)$")
STATE_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")


def state_lines(path, keep=None, shared=True):
    """.ic lines from a wrnodev file, without the nodes that sources set. keep limits the nodes to those
    whose name starts with one of its prefixes. A split supply takes the shared node's voltage on both
    of its nodes."""
    lines = []
    for text in Path(path).read_text().splitlines():
        if not text.startswith(".ic"):
            continue
        match = STATE_LINE.match(text)
        if not match:
            raise SimulationError(f"{path}: unreadable state line {text!r}")
        node, value = match.group(1), float(match.group(2))
        if SOURCE_NODES.match(node) or (keep and not node.startswith(keep)):
            continue
        names = [node] if shared or node != "vdd" else ["vdd_ring", "vdd_line"]
        lines += [f".ic v({name})={value:.9g}" for name in names]
    if not lines:
        raise SimulationError(f"{path}: no node voltages")
    return lines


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


# one run in its own folder, CPU from its own process, since runs go side by side
run_deck = spicerun.run_strict


# Block runs: scan, lock run, ripple run

def scan_run(corner, folder, fine):
    cpu = run_deck(scan_deck(corner, fine), folder, "scan")
    data = measure.read_wrdata(folder / "scan.dat")
    t, fb = data["time"], data["v(fb)"]
    found = [measure.frequency(t[t <= end], fb[t <= end], corner.vdd / 2, settle=start) for start, end in scan_windows()]
    return found, cpu


def scan(corner, folder):
    """Free-running frequency of every band at both scan codes."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(scan_run, corner, folder / f"fine{fine}", fine) for fine in SCAN_FINE]
        (low, low_cpu), (high, high_cpu) = (job.result() for job in jobs)
    bands = {band: (low[band], high[band]) for band in range(16)}
    for band, (f_low, f_high) in bands.items():
        if f_high <= f_low:
            raise SimulationError(f"the fine code does not raise the frequency in band {band}")
    return {"bands": bands, "state": folder / f"fine{SCAN_FINE[0]}" / "scan.ic", "cpu": low_cpu + high_cpu}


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


def lock_figures(data, vdd, n, first_skip):
    """Tracking errors of both modes over the gating periods from first_skip, the optimal edge and
    refd against the reference, and the delay line's coarse step from its end taps."""
    t_out = T_REF / n
    ref, fb, inj = (edges_of(data, name, vdd) for name in ("ref", "fb", "inj"))
    # the injected fb edge: first fb rise after each pulse
    delays = [fb[fb > pulse][0] - ref[ref < pulse][-1] for pulse in inj if (fb > pulse).any() and (ref < pulse).any()]
    if len(delays) < 2:
        raise SimulationError("the lock run shows fewer than two injected edges")
    anchor = float(np.median(delays))
    rows = supply.cycle_edges(ref, fb, anchor, t_out)
    optimal, fallback, groups = supply.tracking_errors(rows[rows[:, 0] >= first_skip - 1], skipped=0)
    refd = edges_of(data, "refd", vdd)
    refd_delay = float(np.median([edge - ref[ref < edge][-1] for edge in refd if (ref < edge).any()]))
    first_tap, last_tap = (edges_of(data, name, vdd) for name in ("xdcdl.tap0", "xdcdl.tap31"))
    coarse_step = float(np.median([last_tap[last_tap > edge][0] - edge for edge in first_tap
                                   if (last_tap > edge).any()])) / 31
    optimal_delay = float(np.median(rows[rows[:, 0] % GATING == GATING - 1, 1]))
    return {"optimal_s": optimal, "fallback_s": fallback, "groups": groups, "anchor_s": anchor,
            "refd_s": refd_delay, "optimal_edge_s": optimal_delay, "coarse_step_s": coarse_step}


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
    figures = {
        "dj_s": supply.dj_pp(out, t_out, ripple_period, start),
        "refi_s": supply.dj_pp(refi, T_REF, ripple_period, start),
        "ring_s": supply.relative_pp(out, t_out, refi, T_REF, ripple_period, start, lag=lag),
        "ripple_v": supply.tone_pp(data["time"], data[f"v({supply_net})"], RIPPLE_HZ, start),
    }
    figures["pattern_s"], figures["remainder_s"] = supply.pattern_split(out, t_out, GATING * n, ripple_period, start)
    return figures


def lock_run(corner, kit, folder, n, codes, state, step):
    deck = bench_deck(corner, kit, codes, n, LOCK_CYCLES, step, set(), state=state, guide=True, name="lock")
    cpu = run_deck(deck, folder, "lock")
    data = measure.read_wrdata(folder / "lock.dat")
    figures = lock_figures(data, corner.vdd, n, first_skip=LOCK_CYCLES - GATING)
    figures["margin_s"] = en_short_margin(data, corner.vdd)
    return figures, cpu


def ripple_run(corner, kit, folder, n, codes, state_file, step, ripple=frozenset({"ring", "line"})):
    shared = set(ripple) == {"ring", "line"}
    cycles = SETTLE_CYCLES + RIPPLE_CYCLES + 1
    state = state_lines(state_file, shared=shared)
    deck = bench_deck(corner, kit, codes, n, cycles, step, set(ripple), shared=shared, state=state, name="ripple")
    cpu = run_deck(deck, folder, "ripple")
    data = measure.read_wrdata(folder / "ripple.dat")
    start = SETTLE_CYCLES * T_REF
    figures = ripple_figures(data, corner.vdd, n, start, "vdd" if shared else ("vdd_line" if "line" in ripple else "vdd_ring"))
    figures["margin_s"] = en_short_margin(data, corner.vdd)
    lock = lock_figures(data, corner.vdd, n, first_skip=GATING)
    figures["optimal_s"], figures["fallback_s"] = lock["optimal_s"], lock["fallback_s"]
    return figures, cpu, cycles


# Bench

def lock_codes(first, locks, n):
    """Fine codes at which each mode's tracking error is zero, on the line through the two lock runs,
    and the delay line's coarse code that puts refd on the optimal edge."""
    (code_a, lock_a), (code_b, lock_b) = locks
    codes = {}
    for mode, key in (("optimal", "optimal_s"), ("fallback", "fallback_s")):
        slope = (lock_b[key] - lock_a[key]) / (code_b - code_a)
        if slope >= 0:
            raise SimulationError(f"N = {n}: the {mode} mode's error does not fall as the fine code rises "
                                  f"({lock_a[key] * 1e12:+.1f} ps at {code_a}, {lock_b[key] * 1e12:+.1f} ps at {code_b})")
        fine = round(code_a - lock_a[key] / slope)
        if not 0 <= fine <= 255:
            raise SimulationError(f"N = {n}: the {mode} mode's lock code {fine} is outside the fine range")
        coarse = first["coarse"] + round((lock_b["optimal_edge_s"] - lock_b["refd_s"]) / lock_b["coarse_step_s"])
        codes[mode] = {**first, "fine": fine, "coarse": max(0, min(31, coarse)), "slope_s": slope}
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps an output cycle in the ripple runs")
    parser.add_argument("--n", type=int, nargs="*", default=list(N_VALUES))
    args = parser.parse_args()
    try:
        corner = spicerun.Corner.from_environment()
        work = corner.folder
        work.mkdir(parents=True, exist_ok=True)
        kit = kit_cells(work)
        cpu = {}

        # free-running scan
        found = scan(corner, work / "scan")
        cpu["scan"] = found["cpu"]
        print(f"# supply bench at {corner.name}, schematic, {SOURCE_OHMS:g} ohm and {DECOUPLING * 1e12:.0f} pF supply network")
        print(f"# scan at fine {SCAN_FINE[0]} and {SCAN_FINE[1]} (GHz): " + ", ".join(
            f"band {b} {low / 1e9:.4f} {high / 1e9:.4f}" for b, (low, high) in found["bands"].items()))
        scan_state = state_lines(found["state"], keep=("xdco.", "xbias.", "xob.", "vbp", "vbn", "out", "clk_out", "fb"))

        # two lock runs for each N, at the first code and a few codes above it
        first, slope = {}, {}
        for n in args.n:
            first[n], slope[n] = first_codes(found, n)
        runs = [(n, first[n]["fine"] + offset) for n in args.n for offset in (0, LOCK_OFFSET)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {(n, fine): pool.submit(lock_run, corner, kit, work / f"lock_n{n}_f{fine}", n,
                                           {**first[n], "fine": fine}, scan_state, T_REF / n / LOCK_STEPS)
                    for n, fine in runs}
            locks = {key: job.result() for key, job in jobs.items()}
        codes = {}
        for n in args.n:
            pair = []
            for fine in (first[n]["fine"], first[n]["fine"] + LOCK_OFFSET):
                lock, seconds = locks[n, fine]
                cpu[f"lock N={n} fine {fine}"] = (seconds, LOCK_CYCLES)
                pair.append((fine, lock))
                print(f"# N = {n} lock run at band {first[n]['band']} fine {fine}: error after the skip "
                      f"{lock['optimal_s'] * 1e12:+.1f} ps at the optimal edge, {lock['fallback_s'] * 1e12:+.1f} ps "
                      f"at the first edge after injection; en_short {lock['margin_s'] * 1e9:.2f} ns before refi")
            codes[n] = lock_codes(first[n], pair, n)
            print(f"# N = {n} lock codes where each error crosses zero: optimal fine {codes[n]['optimal']['fine']} "
                  f"({codes[n]['optimal']['slope_s'] * 1e12:.2f} ps a code), fallback fine {codes[n]['fallback']['fine']} "
                  f"({codes[n]['fallback']['slope_s'] * 1e12:.2f} ps a code); the free-running scan gives "
                  f"{slope[n] * T_REF * 1e12:.2f} ps a code. Delay line coarse {codes[n]['optimal']['coarse']}, fine 32: "
                  f"refd within half a coarse step ({pair[1][1]['coarse_step_s'] * 1e12:.0f} ps) of the optimal edge")

        # ripple runs at the optimal-edge codes
        def ripple(n, mode, groups, label):
            return ripple_run(corner, kit, work / f"ripple_n{n}_{label}", n, codes[n][mode],
                              work / f"lock_n{n}_f{first[n]['fine'] + LOCK_OFFSET}" / "lock.ic",
                              T_REF / n / args.steps, groups)

        full = frozenset({"ring", "line"})
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {n: pool.submit(ripple, n, "optimal", full, "optimal") for n in args.n}
            results = {n: job.result() for n, job in jobs.items()}
        dj = {}
        for n, (figures, seconds, cycles) in results.items():
            cpu[f"ripple N={n}"] = (seconds, cycles)
            dj[n] = figures["dj_s"] * 1e12
            report(n, "optimal-edge codes, shared supply rippled", figures)
        worst_n, worst_ps = supply.worst(dj)

        # fallback codes and the delay line alone, at the worst N
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            fallback_job = pool.submit(ripple, worst_n, "fallback", full, "fallback")
            line_job = pool.submit(ripple, worst_n, "optimal", frozenset({"line"}), "line")
            fallback, seconds, cycles = fallback_job.result()
            cpu[f"ripple N={worst_n} fallback"] = (seconds, cycles)
            line, seconds, cycles = line_job.result()
            cpu[f"ripple N={worst_n} delay line only"] = (seconds, cycles)
        report(worst_n, "fallback codes, shared supply rippled", fallback)
        report(worst_n, "optimal-edge codes, ripple on the delay line's supply only", line)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    total = 0.0
    for label, value in cpu.items():
        seconds, cycles = value if isinstance(value, tuple) else (value, None)
        total += seconds
        per = f", {seconds / cycles:.1f} s a reference cycle" if cycles else ""
        print(f"# cpu {label}: {seconds:.0f} s{per}")
    print(f"# cpu total {total:.0f} s ({total / 60:.1f} min)")
    print(f"# worst N = {worst_n}; fallback figure at that N")
    print(f"dj_pp_ps = {worst_ps:.2f}")
    print(f"dj_fallback_pp_ps = {fallback['dj_s'] * 1e12:.2f}")
    return 0


def report(n, label, figures):
    print(f"# N = {n}, {label}: clk_out {figures['dj_s'] * 1e12:.2f} ps pp against the ideal clock, of which "
          f"{figures['pattern_s'] * 1e12:.2f} ps pp repeats every gating period (skipping) and "
          f"{figures['remainder_s'] * 1e12:.2f} ps pp remains (ripple); "
          f"refi {figures['refi_s'] * 1e12:.2f} ps pp (delay line); clk_out against its refi edge "
          f"{figures['ring_s'] * 1e12:.2f} ps pp (ring path); ripple at the blocks {figures['ripple_v'] * 1e3:.2f} mV pp; "
          f"residual errors after the skip {figures['optimal_s'] * 1e12:+.1f} ps optimal, "
          f"{figures['fallback_s'] * 1e12:+.1f} ps first edge; en_short {figures['margin_s'] * 1e9:.2f} ns before refi")


if __name__ == "__main__":
    sys.exit(main())
