"""Preset codes for the whole-loop run, found by block runs at the run's corner."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

F_REF = 100e6
BAND_NETS = [f"band{i}" for i in range(4)]
FINE_NETS = [f"fine{i}" for i in range(8)]
COARSE_NETS = [f"c{i}" for i in range(5)]
DFINE_NETS = [f"f{i}" for i in range(6)]
N_BITS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}
WIDTH_BITS = N_BITS


# free-running bias, DCO and output buffer with its loads, enabled from the start
OSCILLATOR_CELLS = [
    "vdd vdd 0 {vdd}",
    "ven enable 0 dc {vdd}",
    "* the source gate's filter in place, as after start-up",
    "vsettle settle 0 dc 0",
    "xbias vdd 0 enable vbp vbn bias",
    "xdco vdd 0 enable vbp settle band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7",
    "+ 0 0 0 o000 o060 o120 o180 o240 o300 dco",
    "xob vdd 0 vbn o000 o180 out fb outbuf",
    "xload out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
    "cfb fb 0 15f",
]


def oscillator_deck(corner, points, t_stop):
    """Free-running bias, DCO and output buffer at each (band, fine) point, in one ngspice process."""
    lines = ["* DCO free-running frequency at chosen codes", *spicerun.includes(corner, top=False)]
    lines += [
        *OSCILLATOR_CELLS,
        *spicerun.code_sources("band", BAND_NETS, points[0][0], corner.vdd),
        *spicerun.code_sources("fine", FINE_NETS, points[0][1], corner.vdd),
        ".ic v(o000)=0 v(o180)={vdd}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (band, fine) in enumerate(points):
        lines += spicerun.alter_codes("band", BAND_NETS, band, corner.vdd)
        lines += spicerun.alter_codes("fine", FINE_NETS, fine, corner.vdd)
        lines += [f"tran 10p {t_stop:.4g} 0 10p", f"wrdata osc{index}.dat v(fb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def oscillator(corner, folder, points, t_stop=40e-9, settle=15e-9):
    spicerun.run(oscillator_deck(corner, points, t_stop), folder, "oscillator")
    result = []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"osc{index}.dat")
        result.append(measure.frequency(data["time"], data["v(fb)"], corner.vdd / 2, settle=settle))
    return result


def settled_deck(corner, band, schedule, t_stop):
    """One long free-running transient at a band, with the fine code stepped at the given times."""
    lines = ["* DCO frequency after the bias has settled", *spicerun.includes(corner, top=False)]
    lines += [
        *OSCILLATOR_CELLS,
        *spicerun.code_sources("band", BAND_NETS, band, corner.vdd),
        *spicerun.code_schedule("fine", FINE_NETS, schedule, corner.vdd),
        ".ic v(o000)=0 v(o180)={vdd}",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {t_stop:.4g} 0 20p",
        "wrdata settled.dat v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_frequencies(corner, folder, band, schedule, windows):
    """Frequency over each (start, end) window of one run. A window must come late enough for the bias
    to settle: the ring's mean current pulls vbp by a fraction of a millivolt over a few hundred
    nanoseconds, which moves the frequency by about 0.5 %."""
    t_stop = max(end for _, end in windows) + 1e-9
    spicerun.run(settled_deck(corner, band, schedule, t_stop), folder, "settled")
    data = measure.read_wrdata(folder / "settled.dat")
    t, fb = data["time"], data["v(fb)"]
    return [measure.frequency(t[t <= end], fb[t <= end], corner.vdd / 2, settle=start) for start, end in windows]


def dco_code(corner, folder, target, settle=300e-9, window=60e-9, check=True):
    """Band whose mid fine code is nearest the target, then the fine code from two settled codes and,
    with check, one correction."""
    # binary search for the band, highest band code (lowest frequency) whose mid code is at or above
    # the target, then the nearer of it and its neighbour
    bands = {}

    def mid_frequency(band):
        if band not in bands:
            (bands[band],) = oscillator(corner, folder / f"band{band}", [(band, 128)], t_stop=25e-9, settle=8e-9)
        return bands[band]

    low, high = 0, 15
    while low < high:
        middle = (low + high + 1) // 2
        if mid_frequency(middle) >= target:
            low = middle
        else:
            high = middle - 1
    near = [b for b in (low, low + 1) if b <= 15]
    band = min(near, key=lambda b: abs(mid_frequency(b) - target))
    # separate runs, side by side: a fine step kicks the bias, and the ring takes tens of nanoseconds
    # to follow
    (low,), (high,) = spicerun.parallel([
        lambda: settled_frequencies(corner, folder / "fine_low", band, [(0, 64)], [(settle - window, settle)]),
        lambda: settled_frequencies(corner, folder / "fine_high", band, [(0, 192)], [(settle - window, settle)]),
    ])
    slope = (high - low) / 128
    if slope <= 0:
        raise SimulationError(f"fine code does not raise the frequency in band {band}")
    fine = max(0, min(255, round(64 + (target - low) / slope)))
    result = {"band": band, "fine": fine, "f_band_mid": {b: round(f / 1e9, 4) for b, f in sorted(bands.items())},
              "fine_slope": slope, "f_fine_64": low, "f_fine_192": high}
    if check:
        (measured,) = settled_frequencies(corner, folder / "check", band, [(0, fine)], [(settle - window, settle)])
        result["fine"] = max(0, min(255, round(fine + (target - measured) / slope)))
        result["f_check"] = measured
    return result


def injection_deck(corner, codes, n, t_stop):
    """The whole top level with codes held and injection every cycle. The blocks have a supply of their
    own (vdda), so that the bench's buffers stay out of their current."""
    vdd = corner.vdd
    period = 1 / F_REF
    lines = ["* Open-loop injection run at held codes", *spicerun.includes(corner, kit_cells=True)]
    lines += [
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        "ven enable 0 dc {vdd}",
        "vsettle settle 0 dc 0",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("coarse", COARSE_NETS, codes["coarse"], vdd),
        *spicerun.code_sources("dfine", DFINE_NETS, codes["dfine"], vdd),
        *spicerun.code_sources("width", ["width0", "width1"], N_BITS[n][0] + 2 * N_BITS[n][1], vdd),
        *spicerun.code_sources("n", ["n0", "n1"], N_BITS[n][0] + 2 * N_BITS[n][1], vdd),
        "ven_short en_short 0 dc {vdd}",
        "ven_pd en_pd 0 dc 0",
        "vstretch stretch 0 dc 0",
        "vsel sel 0 dc {vdd}",
    ]
    ports = " ".join(["vdda", "0", "ref", "enable", "settle", *BAND_NETS, *FINE_NETS, *COARSE_NETS, *DFINE_NETS,
                      "width0", "width1", "en_short", "en_pd", "stretch", "sel", "n0", "n1",
                      "clk_out", "div", "early", "refd", "fb", "inj", "repinj"])
    lines += [
        f"xtop {ports} agoria",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ".ic v(xtop.out000)=0 v(xtop.out180)={vdd}",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20p {t_stop:.6g} 0 20p",
        "wrdata injection.dat v(ref) v(refd) v(fb) v(inj) v(repinj) i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def place_edges(corner, folder, codes, n, cycles=12, use=5):
    """Delay from ref's rising edge to the optimal fb edge, the output period and the blocks' mean
    supply current, over the last cycles."""
    spicerun.run(injection_deck(corner, codes, n, cycles / F_REF + 2e-9), folder, "injection")
    data = measure.read_wrdata(folder / "injection.dat")
    t, level = data["time"], corner.vdd / 2
    ref = measure.edges(t, data["v(ref)"], level)
    fb = measure.edges(t, data["v(fb)"], level)
    inj = measure.edges(t, data["v(inj)"], level)
    optimal = measure.optimal_edges(fb, inj)[-use:]
    if len(optimal) < use:
        raise SimulationError("the injection run shows too few optimal edges")
    delays = [edge - ref[ref < edge][-1] for edge in optimal]
    counts = measure.per_cycle_counts(fb, ref[-1 - use:])
    if not (counts == n).all():
        raise SimulationError(f"the ring is not locked to injection at the preset code: {counts.tolist()} edges "
                              "a cycle")
    period = (fb[-1] - fb[-1 - 5 * n]) / (5 * n)
    # whole reference cycles; ngspice gives a source's current flowing into its positive node
    current = -measure.mean_over(t, data["i(vdda)"], ref[-1 - use], ref[-1])
    return {"optimal_ps": 1e12 * sum(delays) / len(delays), "period_ps": 1e12 * period, "current_a": current}


def delay_line_deck(corner, points, t_stop):
    """The delay line alone, ref through a kit buffer, refd delay at each (coarse, fine) point."""
    period = 1 / F_REF
    lines = ["* Delay line refd delay at chosen codes", *spicerun.includes(corner, top=False, kit_cells=True)]
    lines += [
        "vdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        "xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4",
        "xdcdl vdd 0 ref c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 refd refi dcdl",
        "* detector clock; refi's tap wire (20 fF) and both pulse generators' inputs",
        "crefd refd 0 10f",
        "crefi refi 0 34f",
        *spicerun.code_sources("coarse", COARSE_NETS, points[0][0], corner.vdd),
        *spicerun.code_sources("dfine", DFINE_NETS, points[0][1], corner.vdd),
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, (coarse, fine) in enumerate(points):
        lines += spicerun.alter_codes("coarse", COARSE_NETS, coarse, corner.vdd)
        lines += spicerun.alter_codes("dfine", DFINE_NETS, fine, corner.vdd)
        lines += [f"tran 10p {t_stop:.4g} 0 10p", f"wrdata delay{index}.dat v(ref) v(refd) v(refi)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_line(corner, folder, points, t_stop=11e-9, refi=None):
    """refd delay in ps after ref's first rising edge, at each point. A list given as refi receives
    refi's delay at each point."""
    spicerun.run(delay_line_deck(corner, points, t_stop), folder, "delay_line")
    result = []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"delay{index}.dat")
        level = corner.vdd / 2
        result.append(measure.first_delay_ps(data["time"], data["v(ref)"], data["v(refd)"], level))
        if refi is not None:
            refi.append(measure.first_delay_ps(data["time"], data["v(ref)"], data["v(refi)"], level))
    return result


def dcdl_steps(corner, folder):
    """Coarse and fine steps, refi's delay and ref's lag behind its source from the delay line's end
    points."""
    refi = []
    ends = delay_line(corner, folder / "ends", [(0, 0), (31, 0), (16, 0), (16, 63)], t_stop=11e-9, refi=refi)
    data = measure.read_wrdata(folder / "ends" / "delay0.dat")
    # the source starts its 50 ps ramp at 1 ns
    ref_lag = 1e12 * (measure.edges(data["time"], data["v(ref)"], corner.vdd / 2)[0] - 1e-9)
    coarse_step = (ends[1] - ends[0]) / 31
    fine_step = (ends[3] - ends[2]) / 63
    if coarse_step <= 0 or fine_step <= 0:
        raise SimulationError("the delay line's delay does not grow with its code")
    return {"coarse_step_ps": round(coarse_step, 3), "fine_step_ps": round(fine_step, 4),
            "d00_ps": round(ends[0], 2), "refi_ps": round(sum(refi) / len(refi), 2), "ref_lag_ps": round(ref_lag, 2)}


def dcdl_code(corner, folder, targets_ps, steps=None):
    """Codes whose refd delay meets each target: both coarse ends and the fine span, then one correction."""
    steps = steps or dcdl_steps(corner, folder)
    coarse_step, fine_step, d00 = steps["coarse_step_ps"], steps["fine_step_ps"], steps["d00_ps"]

    # a coarse code that leaves the fine code near mid-range, for the delay loop's carry
    def estimate(target):
        coarse = int(max(0, min(31, round((target - d00 - 32 * fine_step) / coarse_step))))
        fine = round((target - d00 - coarse * coarse_step) / fine_step)
        if not 0 <= fine <= 63:
            raise SimulationError(f"a refd delay of {target:.0f} ps is outside the delay line's range")
        return coarse, fine

    first = [estimate(target) for target in targets_ps]
    measured = delay_line(corner, folder / "check", first, t_stop=11e-9)
    codes = []
    for target, (coarse, fine), delay in zip(targets_ps, first, measured):
        fine = round(fine + (target - delay) / fine_step)
        if not 0 <= fine <= 63:
            raise SimulationError(f"a refd delay of {target:.0f} ps needs fine code {fine}")
        codes.append((coarse, fine))
    return codes, {**steps, "check_ps": [round(value, 1) for value in measured]}


def dcdl_estimate(steps, target_ps):
    """Coarse and fine code whose refd delay is nearest a target, from the end-point steps alone."""
    position = (target_ps - steps["d00_ps"]) / steps["coarse_step_ps"]
    coarse = int(max(0, min(31, math.floor(position))))
    fine = int(max(0, min(63, round((target_ps - steps["d00_ps"] - coarse * steps["coarse_step_ps"])
                                   / steps["fine_step_ps"]))))
    return coarse, fine


def dcdl_margins_ps(steps, target_ps):
    """Delay-line range below a refd target, down to code (0, 0), and above it, up to code (31, 63),
    from the end-point steps. A target outside the line gives a negative margin."""
    top = steps["d00_ps"] + 31 * steps["coarse_step_ps"] + 63 * steps["fine_step_ps"]
    return target_ps - steps["d00_ps"], top - target_ps


# Ring runs: bias, DCO, injection pulse generator and output buffer, wired as in the top level

def top_lines():
    """Logical lines of the top level's body (continuations joined), without the subckt lines."""
    lines = []
    for raw in (spicerun.ROOT / "spice/agoria.spice").read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    body = [line for line in lines if line and not line.startswith("*")
            and not line.lower().startswith((".subckt", ".ends"))]
    return body


def instance(lines, name):
    found = [line for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise SimulationError(f"the top level has {len(found)} instances named {name}")
    return found[0]


def nets_of(line):
    """Nets of a subcircuit instance line: every token between the name and the subcircuit."""
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[1:-1]


RING_PORTS = ["vdd", "vss", "refi", "enable", "settle", *BAND_NETS, *FINE_NETS, "width0", "width1", "en_short", "en_pd",
              "clk_out", "fb"]


def ring_subckt():
    """The top level's bias, DCO, injection pulse generator and output buffer with the wire loads of
    their nets, under the top level's net names, so that a node of this run names the same node of
    the whole loop."""
    lines = top_lines()
    used = [instance(lines, name) for name in ("xbias", "xdco", "xpg", "xob")]
    nets = {net for line in used for net in nets_of(line)}
    loads = [line for line in lines if line.lower().startswith("cw_") and line.split()[1] in nets
             and line.split()[1] != "refi"]
    # the replica pulse generator is not in this run: its gate-load input rests at vss
    ties = [f"rtie_{net} {net} vss 1k" for net in ("rep_inj",) if net in nets]
    return [f".subckt agoria_ring {' '.join(RING_PORTS)}", *used, *loads, *ties,
            "* divider clock and detector inputs on fb",
            "cfb_inputs fb vss 5f", ".ends agoria_ring"]


def level_schedule(schedule, vdd):
    """PWL points of a logic level stepped at given times: schedule is [(time, level), ...] from 0."""
    points = []
    for index, (time, level) in enumerate(schedule):
        value = vdd if level else 0
        if index:
            points += [f"{time:.6g} {points[-1].split()[1]}", f"{time + 50e-12:.6g} {value}"]
        else:
            points.append(f"0 {value}")
    return " ".join(points)


def ring_deck(corner, codes, n, refi_times, short_schedule, t_stop, record, start=0.0, refi_high=5e-9,
              pd_schedule=((0.0, 0),), step=20e-12):
    """Ring run with refi pulses through a kit buffer at the given source times, en_short and en_pd
    stepped by their schedules [(time, level), ...]."""
    vdd = corner.vdd
    points = ["0 0"]
    for time in refi_times:
        points += [f"{time:.6g} 0", f"{time + 50e-12:.6g} {vdd}", f"{time + refi_high:.6g} {vdd}",
                   f"{time + refi_high + 50e-12:.6g} 0"]
    lines = ["* Ring with injection at held codes", *spicerun.includes(corner, top=False, kit_cells=True)]
    lines += ring_subckt()
    lines += [
        "vdd vdd 0 {vdd}",
        "ven enable 0 dc {vdd}",
        "vsettle settle 0 dc 0",
        f"vrefi refi_src 0 pwl({' '.join(points)})",
        "xrefibuf refi_src 0 0 vdd vdd refi sky130_fd_sc_hd__buf_4",
        "* tap wire and the replica pulse generator's input",
        "cw_refi refi 0 20f",
        "crefi_replica refi 0 7f",
        f"vshort en_short 0 pwl({level_schedule(short_schedule, vdd)})",
        f"ven_pd en_pd 0 pwl({level_schedule(pd_schedule, vdd)})",
        *spicerun.code_sources("band", BAND_NETS, codes["band"], vdd),
        *spicerun.code_sources("fine", FINE_NETS, codes["fine"], vdd),
        *spicerun.code_sources("width", ["width0", "width1"], N_BITS[n][0] + 2 * N_BITS[n][1], vdd),
        f"xtop {' '.join(net if net != 'vss' else '0' for net in RING_PORTS)} agoria_ring",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
        ".ic v(xtop.out000)=0 v(xtop.out180)={vdd}",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {t_stop:.6g} {start:.6g} {step:.4g}",
        *record,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


FIT_SETTLE = 200e-9
FIT_PULSES = 14
FIT_SPACING = 8e-9
FIT_STEP = 0.37
FIT_LOCKED = 16
# pull-down cycles ahead of the short, so that out000 rises at the pulse as after the logic's priming
PRIME_CYCLES = 4


def ring_fit(corner, folder, n, codes, period_ps):
    """Free-running frequency, the correction w(e) of single pulses and the injection-locked edges, in
    one run. After FIT_SETTLE without pulses, FIT_PULSES single pulses sweep the ring's cycle, then
    FIT_LOCKED reference cycles inject with one pulse in four skipped, as tracking does."""
    period = period_ps * 1e-12
    # A pulse that restarts the ring leaves it at the same timing error each time, so the spacing
    # itself steps a further fraction of a period from pulse to pulse.
    pulses = [FIT_SETTLE]
    for k in range(1, FIT_PULSES):
        pulses.append(pulses[-1] + FIT_SPACING + (k * FIT_STEP % 1.0) * period)
    locked_start = math.ceil((pulses[-1] + FIT_SPACING) / 10e-9) * 10e-9
    locked = [locked_start + k / F_REF for k in range(FIT_LOCKED)]
    # pull-downs first, then skip every fourth pulse; the enables move while refi is low
    schedule = [(0.0, 1)] + [(time - 4e-9, index >= PRIME_CYCLES and (index % 4) != 3)
                             for index, time in enumerate(locked)]
    pd_schedule = [(0.0, 0)] + [(time - 4e-9, index < PRIME_CYCLES) for index, time in enumerate(locked)]
    t_stop = locked[-1] + 1 / F_REF
    record = ["wrdata fit.dat v(xtop.out000) v(xtop.out180) v(refi) v(xtop.inj) v(fb)"]
    cpu = spicerun.run(ring_deck(corner, codes, n, pulses + locked, schedule, t_stop, record, refi_high=3e-9,
                                 pd_schedule=pd_schedule), folder, "fit")
    data = measure.read_wrdata(folder / "fit.dat")
    t = data["time"]
    out000 = data["v(xtop.out000)"]
    settled = (t > FIT_SETTLE - 40e-9) & (t < FIT_SETTLE)
    low, high = float(out000[settled].min()), float(out000[settled].max())
    mid = 0.5 * (low + high)
    rises = measure.edges(t, out000, mid)
    inj = measure.edges(t, data["v(xtop.inj)"], corner.vdd / 2)
    refi = measure.edges(t, data["v(refi)"], corner.vdd / 2)
    fb = measure.edges(t, data["v(fb)"], corner.vdd / 2)

    # single pulses
    response = measure.pulse_response(rises, inj[:FIT_PULSES], before=5e-9, after=(2.5e-9, FIT_SPACING - 0.3e-9))
    frequency = 1.0 / float(sum(response["period_s"][-4:]) / 4)

    # edge shape of out000, 20 to 80 % of its swing
    rise_20 = measure.edges(t[settled], out000[settled], low + 0.2 * (high - low))
    rise_80 = measure.edges(t[settled], out000[settled], low + 0.8 * (high - low))
    edge_s = float(measure.paired_delays(rise_20, rise_80).mean()) / 0.6

    # injection-locked cycles: ref-equivalent times are refi's crossings
    locked_refi = refi[refi >= locked_start - 0.1e-9]
    locked_inj = inj[inj >= locked_start - 0.1e-9]
    optimal = measure.optimal_edges(fb, locked_inj)
    used = [edge for edge in optimal if edge > locked_refi[PRIME_CYCLES + 3]]
    if len(used) < 4:
        raise SimulationError("the ring run shows too few injection-locked optimal edges")
    optimal_from_refi = [edge - locked_refi[np.abs(locked_refi - edge).argmin()] for edge in used]
    delays = measure.paired_delays(locked_refi, locked_inj)
    inj_from_refi = float(delays[delays < 2e-9].mean())
    # pulses of the short once the ring has followed it for three cycles
    short_inj = locked_inj[locked_inj > locked_refi[PRIME_CYCLES + 3]]
    lock_e = measure.timing_errors(short_inj, rises, 1 / frequency)
    ring_to_fb = measure.paired_delays(rises[rises > locked_start], fb)
    return {
        "cpu_s": cpu, "f_free_hz": frequency, "low_v": low, "high_v": high, "edge_s": edge_s,
        "e_ps": [1e12 * value for value in response["e_s"]], "w_ps": [1e12 * value for value in response["w_s"]],
        "optimal_from_refi_ps": 1e12 * float(sum(optimal_from_refi) / len(optimal_from_refi)),
        "inj_from_refi_ps": 1e12 * inj_from_refi, "lock_e_ps": 1e12 * float(sum(lock_e) / len(lock_e)),
        "refi_lag_ps": 1e12 * float(sum(refi[k] - pulses[k] for k in range(FIT_PULSES)) / FIT_PULSES),
        "fb_from_ring_ps": 1e12 * float(np.median(ring_to_fb)),
        "kick_rises_s": [float(value) for value in rises[rises < 30e-9]],
    }


# DCO netlist: stored states and the supply bench's split copy

# internal DCO nodes that every run from a stored state must carry: the source gate behind its slow
# filter and the fine DAC's dump node, which would otherwise restart from the operating point
STORED_DCO_NODES = ("gate", "dump")
# DCO inputs that the codes and enables set
CODE_PORTS = re.compile(r"^(band\d|fine\d|settle|en)$")


def subckt_lines(netlist, name):
    """Logical lines of one subcircuit of a netlist, continuations joined and comments dropped; the
    .subckt line comes first."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        text = raw.split("$")[0].strip()
        lower = text.lower()
        if lower.startswith(".subckt") and len(lower.split()) > 1 and lower.split()[1] == name:
            inside = True
            lines.append(text)
            continue
        if not inside or not text or text.startswith("*"):
            continue
        if lower.startswith(".ends"):
            return lines
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    raise SimulationError(f"{netlist} holds no complete subcircuit {name}")


def element(line):
    """(name, nodes, model) of an instance or capacitor line; model is None for a plain capacitor."""
    tokens = [token for token in line.split() if "=" not in token]
    if not tokens or tokens[0][0].lower() not in "xcr":
        raise SimulationError(f"unexpected DCO netlist line: {line!r}")
    if tokens[0][0].lower() == "x":
        if len(tokens) < 4:
            raise SimulationError(f"unexpected DCO netlist line: {line!r}")
        return tokens[0], tokens[1:-1], tokens[-1].lower()
    if len(tokens) != 4:
        raise SimulationError(f"unexpected DCO netlist line: {line!r}")
    return tokens[0], tokens[1:3], None if tokens[0][0].lower() == "c" else "resistor"


def code_nets(lines):
    """Internal nets of a subcircuit that only its code inputs set: every transistor whose drain or source
    is on the net has its gate on a code input or on such a net, and nothing else but gates and plain
    (parasitic) capacitors touches it. Decoder lines, stack nodes and switch drives are such nets; a
    band plate (a capacitor), a unit's drain (a transistor on the source gate), the ring, the dump node
    and the source gate are not."""
    ports = set(lines[0].split()[2:])
    elements = [element(line) for line in lines[1:]]
    nets = {node for _, nodes, _ in elements for node in nodes} - ports
    code = {port for port in ports if CODE_PORTS.match(port)}
    found = set()
    while True:
        known = code | found
        more = set()
        for net in nets - found:
            driven = False
            for _, nodes, model in elements:
                if net not in nodes:
                    continue
                if model is None:
                    continue
                if "fet" in model and len(nodes) == 4:
                    drain, gate, source, _ = nodes
                    if net in (drain, source):
                        if gate not in known:
                            break
                        driven = True
                    continue
                break
            else:
                if driven:
                    more.add(net)
        if not more:
            return found
        found |= more


def check_stored(state, prefix, where):
    """A stored state must hold the DCO's slow nodes (STORED_DCO_NODES) under the DCO's instance prefix."""
    missing = [f"{prefix}{node}" for node in STORED_DCO_NODES if f"{prefix}{node}" not in state]
    if missing:
        raise SimulationError(f"{where}: the stored state lacks {', '.join(missing)}, which the slow gate "
                              "filter needs")
