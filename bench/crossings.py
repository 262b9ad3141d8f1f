#!/usr/bin/env python3
"""Short block benches for the corner crossings: pulse generator and injection, delay line, detector, divider,
and the logic's cold start against the crossing's DCO ladder."""

import csv
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import injection as injection_bench  # noqa: E402
import injection_runs  # noqa: E402
import model_runs  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

from model import injection  # noqa: E402

ROOT = HERE.parent
F_REF = 100e6
T_REF = 1 / F_REF
N = 12
SKIP = 4
# divider clocked at the top of the range and at its margin
DIVIDER_CLOCKS_HZ = (1.2e9, 1.4e9)
DIVIDER_N = (8, 10, 12)
# divider periods judged after the counter has joined its count
DIVIDER_SKIP = 2
DIVIDER_PERIODS = 4


# measurements

def largest_step(table):
    """Largest change between adjacent codes of a delay table, either sign."""
    values = np.asarray(table, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("largest_step: need two or more finite delays")
    return float(np.max(np.abs(np.diff(values))))


def range_in_steps(full_scale, step):
    """A fine range counted in coarse steps."""
    if not np.isfinite(full_scale) or not np.isfinite(step) or step <= 0:
        raise ValueError(f"range_in_steps: bad full scale {full_scale} or step {step}")
    return float(full_scale / step)


def divider_miscounts(clock_rises, div_rises, n, skip=DIVIDER_SKIP, periods=DIVIDER_PERIODS):
    """Divider periods after the first `skip` that do not hold n clock edges, and those missing of `periods`."""
    div_rises = np.asarray(div_rises, dtype=float)
    if n < 1 or periods < 1:
        raise ValueError("divider_miscounts: n and periods must be positive")
    boundaries = div_rises[skip:skip + periods + 1]
    if boundaries.size < 2:
        return periods
    counts = measure.per_cycle_counts(clock_rises, boundaries)
    return int(np.sum(counts != n)) + periods - counts.size


def replica_offset_ps(paths, e_zero_ps, fb_ps):
    """repinj against the ring's injected edge at fb, both from ref's rise: the ring's edge at lock sits
    e_zero_ps before inj's rise (the phase response's zero), and fb follows it by fb_ps."""
    for name in ("inj_ps", "repinj_ps"):
        if not np.isfinite(paths[name]):
            raise ValueError(f"replica_offset_ps: {name} is not a number")
    return float(paths["repinj_ps"] - (paths["inj_ps"] - e_zero_ps + fb_ps))


def dco_view(cells):
    """Which view of the DCO a bench's cells netlist holds: signoff heads a drawn cell's netlist with
    'extracted by Magic' or, for the project's own extraction, 'extracted by the project'."""
    lines = [line.strip().lower() for line in cells.splitlines()]
    if not any(line.split()[:2] == [".subckt", "dco"] for line in lines):
        raise ValueError("dco_view: the cells netlist holds no dco subcircuit")
    return "extracted DCO" if any(line.startswith("* dco, extracted by") for line in lines) else "schematic"


def band_near(table, target):
    """The injection bench's band pick from a scan at the mid fine code, carried past the fastest and the
    slowest scanned band, where the fine code has to make up the difference: the extracted DCO at fast
    devices with high passives needs that for 1.2 GHz."""
    bands = sorted(table)
    frequencies = np.array([table[band] for band in bands], dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) >= 0):
        raise ValueError(f"band_near: the band scan does not fall from band to band: {table}")
    if target > frequencies[0]:
        return bands[0], float(frequencies[0])
    if target < frequencies[-1]:
        return bands[-1], float(frequencies[-1])
    return injection_bench.pick_band(table, target)


def codes_near(table, target, gain, mid=injection_bench.MID_FINE):
    """Band and fine code near target, with the fine code's gain as a share of frequency a code."""
    if not gain > 0:
        raise ValueError(f"codes_near: the fine gain {gain} is not positive")
    band, estimate = band_near(table, target)
    fine = int(round(mid + (target / estimate - 1) / gain))
    if not 0 <= fine <= 255:
        raise ValueError(f"codes_near: {target / 1e9:.4f} GHz needs fine code {fine} in band {band}")
    return {"band": int(band), "fine": fine}


def rescaled_codes(table, target, gain, codes, settled_hz, mid=injection_bench.MID_FINE):
    """Codes near target again, with the band scan scaled by the settled ring's frequency against the
    scan's estimate at the codes it ran: the scan reads the ring before its bias settles."""
    band, fine = codes["band"], codes["fine"]
    bands = sorted(table)
    if not bands[0] <= band <= bands[-1] or not np.isfinite(settled_hz) or settled_hz <= 0:
        raise ValueError(f"rescaled_codes: band {band} is outside the scan, or a bad settled frequency {settled_hz}")
    # between scanned bands as the injection bench's band pick interpolates
    scanned = np.exp(np.interp(band, bands, np.log([table[key] for key in bands])))
    estimate = scanned * (1 + gain * (fine - mid))
    ratio = settled_hz / estimate
    return codes_near({key: value * ratio for key, value in table.items()}, target, gain, mid)


# pulse generator and injection

def note_cpu(name, cpu, simulated_s=None):
    cycles = f", {cpu / (simulated_s * F_REF):.2f} s a reference cycle" if simulated_s else ""
    print(f"# cpu {name}: {cpu:.1f} s{cycles}", flush=True)
    return cpu


def pulse(corner):
    folder = corner.folder
    total = 0.0

    # band and fine code for N f_ref, as the injection bench finds them
    bands = injection_bench.SCAN_BANDS
    frequencies, cpu = injection_bench.scan(corner, folder / "bands",
                                            [(band, injection_bench.MID_FINE) for band in bands], "bands")
    total += note_cpu("band scan", cpu, len(bands) * 12e-9)
    table = dict(zip(bands, frequencies))
    print("# band scan at fine 128: " + ", ".join(f"{band}: {f / 1e9:.4f} GHz" for band, f in table.items()))
    band, _ = band_near(table, N * F_REF)
    codes = injection_bench.GAIN_CODES
    (low, high), cpu = injection_bench.scan(corner, folder / "fine", [(band, codes[0]), (band, codes[1])], "fine")
    total += note_cpu("fine scan", cpu, 24e-9)
    gain = (high / low - 1) / (codes[1] - codes[0])
    if gain <= 0:
        raise SimulationError("the fine code does not raise the frequency")
    codes = codes_near(table, N * F_REF, gain)
    print(f"# N = {N}: band {codes['band']}, fine {codes['fine']} (fine gain {100 * gain:.4f} % a code)")

    # settled ring and its phase response
    settled = injection_runs.settle(corner, folder / "settle", N, codes)
    total += note_cpu("settled ring", settled["cpu_s"], 360e-9)
    error = 100 * (settled["f_hz"] / (N * F_REF) - 1)
    print(f"# settled at {settled['f_hz'] / 1e9:.5f} GHz ({error:+.3f} % from N f_ref), drift "
          f"{settled['drift_pct']:+.3f} %")

    # the settled ring runs a few percent off the scan, so the codes are set again from it
    again = rescaled_codes(table, N * F_REF, gain, codes, settled["f_hz"])
    if again != codes:
        codes = again
        settled = injection_runs.settle(corner, folder / "settle_again", N, codes, start=settled["state"])
        total += note_cpu("settled ring at the new codes", settled["cpu_s"], 120e-9)
        error = 100 * (settled["f_hz"] / (N * F_REF) - 1)
        print(f"# N = {N}: band {codes['band']}, fine {codes['fine']}, settled at {settled['f_hz'] / 1e9:.5f} GHz "
              f"({error:+.3f} % from N f_ref), drift {settled['drift_pct']:+.3f} %")
    if abs(settled["drift_pct"]) > injection_bench.DRIFT_PCT:
        raise SimulationError(f"the ring has not settled ({settled['drift_pct']:+.3f} %)")
    period_ps = 1e12 / settled["f_hz"]
    timings = [round(phase * period_ps, 1) for phase in np.arange(-0.5, 0.5, 1 / injection_bench.PULSES[N])]
    response = injection_runs.phase_response(corner, folder / "response", N, codes, timings,
                                             state=settled["state"])
    total += note_cpu(f"phase response, {len(timings)} pulses", response["cpu_s"],
                      (len(timings) + 1) * (4e-9 + 6 * T_REF / N))
    for e, w in sorted(zip(response["e_ps"], response["w_ps"])):
        print(f"# e {e:8.1f} ps  w {w:8.1f} ps")
    limits = {sign: injection.predicted_limit(response["e_ps"], response["w_ps"], T_REF, sign, skip=SKIP)
              for sign in (1, -1)}
    print(f"# most delay {max(response['w_ps']):.1f} ps, most advance {-min(response['w_ps']):.1f} ps a pulse; "
          f"predicted lock range +{limits[1]:.3f} % / -{limits[-1]:.3f} %")

    # injection and replica paths; fb's delay from the ring's edge in the response's run without a pulse
    paths, cpu = model_runs.paths(corner, folder / "paths", N)
    total += note_cpu("injection and replica paths", cpu, 7e-9)
    free = measure.read_wrdata(folder / "response" / "free.dat")
    fb_ps = model_runs.ring_to_fb_ps(injection_runs.ring_edges(free),
                                     measure.edges(free["time"], free["v(fb)"], corner.vdd / 2))
    replica = replica_offset_ps(paths, response["e_zero_ps"], fb_ps)
    print(f"# paths from ref: refi {paths['refi_ps']:.1f}, inj {paths['inj_ps']:.1f}, repinj {paths['repinj_ps']:.1f} ps; "
          f"ring edge at lock {-response['e_zero_ps']:.1f} ps after inj's rise, fb {fb_ps:.1f} ps after the ring")
    print(f"# cpu total {total:.1f} s")

    print(f"inj_width_ps = {paths['inj_width_ps']:.2f}")
    print(f"refi_to_inj_ps = {response['refi_to_inj_ps']:.2f}")
    print(f"replica_offset_ps = {replica:.2f}")
    print(f"replica_error_ps = {abs(replica):.2f}")
    print(f"advance_ps = {-min(response['w_ps']):.2f}")
    print(f"predicted_lock_range_pct = {injection.lock_range(limits):.3f}")


# delay line, detector and divider

def divider_deck(corner, points):
    """Divider alone, clock through a kit buffer, one transient at each (clock, n) point."""
    vdd = corner.vdd
    buffer = model_runs.KIT_BUFFER
    first_hz, first_n = points[0]
    body = [
        "vdd vdd 0 {vdd}",
        f"vclksrc clksrc 0 pulse(0 {{vdd}} 1n 40p 40p {0.5 / first_hz - 40e-12:.6g} {1 / first_hz:.6g})",
        f"xclkbuf clksrc 0 0 vdd vdd clk {buffer}",
        "venable enablesrc 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "xenbuf enablesrc 0 0 vdd vdd enable sky130_fd_sc_hd__buf_1",
        *spicerun.code_sources("n", ["n0", "n1"], model_runs.N_BITS[first_n], vdd),
        "xdiv vdd 0 enable clk n0 n1 div divider",
        "* the Gray counter's clock input and 100 um of wire",
        "xdivload div load_d enable 0 0 vdd vdd load_q sky130_fd_sc_hd__dfrtp_1",
        "vload_d load_d 0 dc 0",
        "cw_clk clk 0 15f",
        "cw_div div 0 10f",
    ]
    control = []
    for index, (clock_hz, n) in enumerate(points):
        period = 1 / clock_hz
        step = period / 50
        t_stop = 1.5e-9 + (DIVIDER_SKIP + DIVIDER_PERIODS + 2.5) * n * period
        control += spicerun.alter_codes("n", ["n0", "n1"], model_runs.N_BITS[n], vdd)
        control += [f"alter @vclksrc[pulse] = [ 0 {vdd} 1n 40p 40p {period / 2 - 40e-12:.6g} {period:.6g} ]",
                    f"tran {step:.4g} {t_stop:.6g} 0 {step:.4g}", f"wrdata divider{index}.dat v(clk) v(div)",
                    "destroy all"]
    lines = [f"* Divider counts at {', '.join(f'{f / 1e9:g}' for f in DIVIDER_CLOCKS_HZ)} GHz",
             *spicerun.includes(corner, top=False, kit_cells=True), *body,
             ".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames", *control,
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def blocks(corner):
    folder = corner.folder
    total = 0.0

    dcdl, cpu = model_runs.dcdl_tables(corner, folder / "dcdl")
    total += note_cpu("delay line, 11 codes", cpu)
    fine_step = largest_step(dcdl["fine_ps"])
    fine_range = range_in_steps(dcdl["fine_full_scale_ps"], dcdl["coarse_step_ps"])
    print(f"# delay line: base {dcdl['base_ps']:.1f} ps, coarse step {dcdl['coarse_step_ps']:.2f} ps, fine weights "
          + " ".join(f"{value:.2f}" for value in dcdl["fine_weights_ps"]) + " ps, "
          f"fine full scale {dcdl['fine_full_scale_ps']:.2f} ps, refi tap {dcdl['refi_tap_ps']:.1f} ps")

    offset, cpu = model_runs.detector_offset(corner, folder / "detector")
    total += note_cpu("detector offset sweep", cpu, 49 * 10e-9)

    points = [(clock, n) for clock in DIVIDER_CLOCKS_HZ for n in DIVIDER_N]
    cpu = model_runs.run(divider_deck(corner, points), folder / "divider", "divider")
    simulated = sum(1.5e-9 + (DIVIDER_SKIP + DIVIDER_PERIODS + 2.5) * n / clock for clock, n in points)
    total += note_cpu(f"divider, {len(points)} runs", cpu, simulated)
    misses = 0
    for index, (clock, n) in enumerate(points):
        data = measure.read_wrdata(folder / "divider" / f"divider{index}.dat")
        level = corner.vdd / 2
        clock_rises = measure.edges(data["time"], data["v(clk)"], level)
        div_rises = measure.edges(data["time"], data["v(div)"], level)
        missed = divider_miscounts(clock_rises, div_rises, n)
        counts = measure.per_cycle_counts(clock_rises, div_rises) if div_rises.size >= 2 else []
        print(f"# divider at {clock / 1e9:g} GHz, N = {n}: clock edges a div period {list(map(int, counts))}, "
              f"{missed} of {DIVIDER_PERIODS} judged periods off")
        misses += missed
    print(f"# cpu total {total:.1f} s")

    print(f"dcdl_coarse_step_ps = {dcdl['coarse_step_ps']:.2f}")
    print(f"dcdl_fine_step_ps = {fine_step:.2f}")
    print(f"dcdl_fine_range_steps = {fine_range:.3f}")
    print(f"detector_offset_ps = {offset:.2f}")
    print(f"divider_miscounts = {misses}")


# cold start against the crossing's DCO ladder

COLD_N = (8, 10, 12)
# the locked corner of the same devices, whose block tables stand in for everything but the DCO
PLANT_BY_PROCESS = {"tt": "tt_025C_1v80", "ss": "ss_125C_1v71", "ff": "ff_n40C_1v89"}


def ladder_fit(rows, bands=range(16), ends=(0, 255)):
    """The model's per-band line f = f0 + slope fine, in Hz, through the dco bench's two fine ends of each
    band, from rows of (band, fine, frequency in GHz). A missing or non-positive point, or a band whose top
    code does not run faster than its bottom one, fails."""
    found = {}
    for band, fine, f_ghz in rows:
        value = float(f_ghz)
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"ladder_fit: bad frequency {f_ghz} at band {band}, fine {fine}")
        found[int(band), int(fine)] = value * 1e9
    missing = [(band, fine) for band in bands for fine in ends if (band, fine) not in found]
    if missing:
        raise ValueError(f"ladder_fit: no point at (band, fine) {missing}")
    low, high = ends
    f0, slope = [], []
    for band in bands:
        rise = (found[band, high] - found[band, low]) / (high - low)
        if rise <= 0:
            raise ValueError(f"ladder_fit: band {band} runs no faster at fine {high} than at fine {low}")
        slope.append(rise)
        f0.append(found[band, low] - rise * low)
    return {"f0": f0, "slope": slope}


def read_ladder(path):
    """Rows of the dco bench's dco_table.csv (band, fine, frequency_ghz)."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "fine", "frequency_ghz"]:
            raise ValueError(f"{path}: expected the columns band, fine, frequency_ghz, not {reader.fieldnames}")
        return [(row["band"], row["fine"], row["frequency_ghz"]) for row in reader]


def cold_start_outcome(lines, returncode):
    """(locked, lock time in us or None, reason) from the cocotb runner's cold-start output. Lock counts only
    where the runner passed and printed one lock time; otherwise its FAIL lines give the reason."""
    times = [line.split("=", 1)[1].strip() for line in lines if line.startswith("lock_time_us =")]
    fails = [line[len("# FAIL:"):].strip() for line in lines if line.startswith("# FAIL:")]
    if returncode == 0 and len(times) == 1 and not fails:
        return True, float(times[0]), "locked"
    reason = ", ".join(fails) if fails else f"runner exit {returncode} without a lock time"
    return False, None, reason


def crossing_dco_table(corner):
    """The dco bench's whole ladder at this corner, run in a folder of its own, or the table that
    AGORIA_DCO_TABLE names."""
    given = os.environ.get("AGORIA_DCO_TABLE")
    if given:
        print(f"# DCO ladder from {given}")
        return Path(given)
    folder = corner.folder / "dco"
    folder.mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, str(HERE / "dco.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "dco.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("# cpu total"):
            print(f"# dco bench: {line[2:]}")
        elif not line.startswith("#") and "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            print(f"# dco bench: {name} {value}")
    if done.returncode != 0:
        raise SimulationError(f"the dco bench failed (exit {done.returncode}); see {folder / 'dco.log'}")
    return folder / "dco_table.csv"


def cold_starts(corner):
    process = os.environ.get("SIGNOFF_PROCESS", corner.name[:2])
    if process not in PLANT_BY_PROCESS:
        raise SimulationError(f"no locked corner's tables for process {process}")
    table_path = crossing_dco_table(corner)
    fit = ladder_fit(read_ladder(table_path))
    plant = ROOT / "tests/cases" / f"plant_{PLANT_BY_PROCESS[process]}.json"
    tables = json.loads(plant.read_text())
    tables["dco_hz"] = fit
    tables["corner"] = corner.name
    tables["source"] = (f"{tables['source']}; DCO ladder from the dco bench at {corner.name} ({table_path}), "
                        f"a line through fine 0 and 255 of each band")
    path = corner.folder / f"plant_{corner.name}.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    print(f"# tables: {plant.name} with the DCO ladder of this corner, band 15 at fine 0 "
          f"{fit['f0'][15] / 1e9:.4f} GHz, band 0 at fine 255 {(fit['f0'][0] + 255 * fit['slope'][0]) / 1e9:.4f} GHz")

    unlocked, times = 0, {}
    for n in COLD_N:
        folder = corner.folder / f"cold_n{n}"
        command = [sys.executable, str(ROOT / "tb/cocotb/run.py"), "cold-start", "--tables", str(path), "--n", str(n),
                   "--mode", "optimal", "--out", str(folder)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        lines = done.stdout.splitlines()
        locked, lock_time, reason = cold_start_outcome(lines, done.returncode)
        figures = {line[2:].split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines
                   if line.startswith("# ") and ":" in line}
        codes = ", ".join(f"{key} {figures[key]}" for key in ("acquired_codes", "stopped", "acquired_error_pct")
                          if key in figures)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        state = f"lock at {lock_time:.2f} us" if locked else f"no lock ({reason})"
        print(f"# N = {n}: {state}{'; ' + codes if codes else ''}; {cpu:.1f} CPU s")
        if locked:
            times[n] = lock_time
        else:
            unlocked += 1
    print(f"unlocked = {unlocked}")
    if 12 in times:
        print(f"lock_time_us = {times[12]:.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("pulse", "blocks", "coldstart"):
        print("usage: crossings.py pulse|blocks|coldstart", file=sys.stderr)
        return 2
    corner = spicerun.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    view = dco_view(corner.netlist.read_text())
    print(f"# {sys.argv[1]} at {corner.name}, {view}")
    {"pulse": pulse, "blocks": blocks, "coldstart": cold_starts}[sys.argv[1]](corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"crossings bench failed: {error}", file=sys.stderr)
        sys.exit(1)
