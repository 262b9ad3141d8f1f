#!/usr/bin/env python3
"""DCO range bench: every band at the lowest and highest fine code, after the bias has settled."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import band_overlap_pct, frequency, read_wrdata  # noqa: E402
from spicerun import budget_line, machine_slot  # noqa: E402

BANDS = range(16)
FINE_CODES = (0, 255)
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
CODE_PINS = [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]

# One run for each fine code, one after the other, steps through the bands. The source gate and the
# bias take about 150 ns to settle from the operating point (the ring drifts 0.5 % meanwhile), so
# band 0 is held that long. A band step moves neither and settles within 10 ns. A fine step kicks
# the source gate for over 100 ns, which is why the fine code never changes within a run. Holding the
# source gate while the ring starts does not shorten band 0's hold: the ring still rises 0.15 % from
# 20 to 150 ns.
SETTLE_NS = 150.0
HOLD_NS = 18.0
USE_NS = 14.0
# at least 50 steps a period at the fastest band of each run, which each run checks
STEP_PS = {0: 15.5, 255: 14.0}
STEPS_A_PERIOD = 50
# largest change of frequency between the two halves of a measured window
DRIFT_LIMIT_PCT = 0.1
# The bands only add capacitance and the fine code only adds current, so the highest frequency is band 0 at
# the highest fine code, measured at the end of band 0's hold as in the full run.
HIGHEST = (0, 255)


def band_start_ns(band):
    return 0.0 if band == 0 else SETTLE_NS + (band - 1) * HOLD_NS


def band_end_ns(band):
    return SETTLE_NS + band * HOLD_NS


def data_name(fine):
    return f"dco_f{fine:03d}.txt"


def kit_buffer(cells):
    """The kit buffer cell that drives the code inputs, copied out of the cell library."""
    text = Path(cells).read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(f".subckt {BUFFER} "))
    end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
    return "\n".join(["* kit buffer cell copied from the standard-cell library", *text[start:end + 1]]) + "\n"


def band_source(pin, bit, supply):
    """Band line stepped at each band's start, through the run."""
    points = []
    for band in BANDS:
        level = supply if (band >> bit) & 1 else 0.0
        start = band_start_ns(band)
        if band:
            points += [f"{start:g}n {points[-1].split()[1]}", f"{start + 0.05:g}n {level:g}"]
        else:
            points.append(f"0 {level:g}")
    return f"V{pin} {pin}_source 0 pwl({' '.join(points)})"


def deck(header, netlist, buffer, fine, supply, last_band=BANDS[-1]):
    lines = [
        f"* DCO range bench, fine code {fine}",
        f".include {header}",
        f".include {netlist}",
        f".include {buffer}",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "",
        "* band lines step through a kit buffer each, the other inputs are held",
    ]
    for pin in CODE_PINS + ["en", "inj", "inj_pd", "inj_rep"]:
        if pin.startswith("band"):
            lines.append(band_source(pin, int(pin[4:]), supply))
            lines.append(f"Xbuffer_{pin} {pin}_source vss vss vdd vdd {pin} {BUFFER}")
        else:
            on = pin == "en" or (pin.startswith("fine") and (fine >> int(pin[4:])) & 1)
            lines.append(f"V{pin} {pin} 0 {'{vdd}' if on else '0'}")
    lines += [
        "",
        "* blocks",
        "Xbias vdd vss en vbp vbn bias",
        "Xdco vdd vss en vbp " + " ".join(CODE_PINS)
        + " inj inj_pd inj_rep out000 out060 out120 out180 out240 out300 dco",
        "",
        "* output buffer inputs and bias load",
        "Cbuffer000 out000 vss 10f",
        "Cbuffer180 out180 vss 10f",
        "XMbuffer_bias vbn_load vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vbuffer_bias vdd vbn_load 0",
        "",
        "* kick the ring off its balanced point",
        ".ic v(out000)=0 v(out180)={vdd}",
        ".options method=trap klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {STEP_PS[fine]:g}p {band_end_ns(last_band):g}n 0 {STEP_PS[fine]:g}p",
        f"wrdata {data_name(fine)} v(out000) v(out180)",
        "quit",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(work, fine, text):
    """One run; returns its CPU seconds, or raises on a failed run."""
    name = f"dco_f{fine:03d}"
    (work / f"{name}.sp").write_text(text)
    (work / data_name(fine)).unlink(missing_ok=True)
    with machine_slot(), open(work / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code} on {name}.sp")
    return usage.ru_utime + usage.ru_stime


def measure_bands(path, bands=BANDS):
    """Frequency of each band over the end of its hold, and the change between the window's halves."""
    wave = read_wrdata(path)
    t = wave["time"]
    v = wave["v(out000)"] - wave["v(out180)"]
    found = {}
    for band in bands:
        end = band_end_ns(band) * 1e-9
        start = end - USE_NS * 1e-9
        middle = 0.5 * (start + end)
        whole = frequency(t[t <= end], v[t <= end], 0.0, settle=start)
        first = frequency(t[t <= middle], v[t <= middle], 0.0, settle=start)
        second = frequency(t[t <= end], v[t <= end], 0.0, settle=middle)
        found[band] = (whole, 100.0 * (second - first) / whole)
    return found


def steps_a_period(table):
    """Time steps a period at the fastest band of each run, by fine code."""
    fastest = {}
    for (_, fine), (f, _) in table.items():
        fastest[fine] = max(fastest.get(fine, 0.0), f)
    return {fine: 1e12 / (f * STEP_PS[fine]) for fine, f in fastest.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--highest", action="store_true",
                        help="band 0 at fine 255 only, up to the end of its window, for f_high_ghz alone")
    highest = parser.parse_args().highest
    bands = BANDS[:HIGHEST[0] + 1] if highest else BANDS
    fine_codes = (HIGHEST[1],) if highest else FINE_CODES

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n")

    supply = None
    for line in Path(header).read_text().splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0].lower() == ".param" and parts[1].lower() == "vdd":
            supply = float(parts[2])
    if supply is None:
        print("error: no .param vdd in the header", file=sys.stderr)
        return 1
    buffer = work / "kit_buffer.spice"
    buffer.write_text(kit_buffer(os.path.expandvars(CELLS)))

    table, cpu = {}, {}
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            jobs = {fine: pool.submit(simulate, work, fine, deck(header, netlist, buffer, fine, supply, bands[-1]))
                    for fine in fine_codes}
            cpu = {fine: job.result() for fine, job in jobs.items()}
        for fine in fine_codes:
            for band, value in measure_bands(work / data_name(fine), bands).items():
                table[band, fine] = value
    except (KeyError, ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = ["band,fine,frequency_ghz"]
    view = "extracted layout" if "extracted by" in Path(netlist).read_text() else "schematic"
    print(f"# DCO tuning at {corner}, {view}, each band measured over its last {USE_NS:g} ns, "
          f"{SETTLE_NS:g} ns after start for band 0 and {HOLD_NS:g} ns after its band step for the others")
    print("# band fine frequency_ghz drift_pct")
    for band in bands:
        for fine in fine_codes:
            f, drift = table[band, fine]
            rows.append(f"{band},{fine},{f / 1e9:.5f}")
            print(f"# {band} {fine} {f / 1e9:.5f} {drift:+.3f}")
    (work / "dco_table.csv").write_text("\n".join(rows) + "\n")
    worst = max((abs(drift), band, fine) for (band, fine), (_, drift) in table.items())
    print(f"# largest drift between the halves of a window: {worst[0]:.3f} % (band {worst[1]}, fine {worst[2]})")
    for fine in fine_codes:
        print(f"# cpu fine {fine} run: {cpu[fine]:.0f} s for {band_end_ns(bands[-1]):g} ns")
    print(f"# cpu total {sum(cpu.values()):.0f} s")
    print(budget_line("dco", sum(cpu.values())))
    steps = steps_a_period(table)
    print("# time steps a period at the fastest band: "
          + ", ".join(f"{steps[fine]:.1f} at fine {fine}" for fine in fine_codes))
    if worst[0] > DRIFT_LIMIT_PCT:
        print(f"error: band {worst[1]} at fine {worst[2]} drifts {worst[0]:.3f} % within its window, "
              f"more than {DRIFT_LIMIT_PCT} %: not settled", file=sys.stderr)
        return 1
    coarse = min(steps, key=steps.get)
    if steps[coarse] < STEPS_A_PERIOD:
        print(f"error: the fine {coarse} run had {steps[coarse]:.1f} time steps a period at its fastest band, "
              f"fewer than {STEPS_A_PERIOD}", file=sys.stderr)
        return 1

    if highest:
        print(f"f_high_ghz = {table[HIGHEST][0] / 1e9:.4f}")
        return 0

    low = [min(table[band, f][0] for f in FINE_CODES) for band in BANDS]
    high = [max(table[band, f][0] for f in FINE_CODES) for band in BANDS]
    top = max(table, key=lambda point: table[point][0])
    print(f"# highest frequency at band {top[0]}, fine {top[1]}")
    print(f"f_low_ghz = {min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_pct = {band_overlap_pct(low, high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
