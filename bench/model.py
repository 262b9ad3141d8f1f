#!/usr/bin/env python3
"""Model bench: block runs at the corner, the loop model built from them, cold start of the RTL, jitter."""

import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import model_runs as runs  # noqa: E402
import noise_sources  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

from model import jitter, linear  # noqa: E402
from model.loop import Tables, lock_point  # noqa: E402

F_REF = 100e6
N_VALUES = (8, 10, 12)
SWEEP_BANDS = list(range(16))
SLOPE_BANDS = (0, 8, 15)
# pulse timings over one ring period after a rising edge, closer near the lock point
PHASES = [-0.45, -0.3, -0.15, -0.05, 0.0, 0.05, 0.15, 0.25, 0.35, 0.45]
# fewer at N = 8 and 10, all after the anchor edge, since at N = 8 the runs hold no ring edge a period
# before it
PHASES_OTHER = [0.05, 0.2, 0.35, 0.55, 0.7, 0.85, 0.95]
# ngspice processes side by side
WORKERS = int(os.environ.get("AGORIA_MODEL_WORKERS", "2"))


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder
        self.cpu = {}
        self.views = netlist_views(corner.netlist)

    def note(self, name, cpu, seconds_simulated=None):
        self.cpu[name] = cpu
        cycles = f", {cpu / (seconds_simulated * F_REF):.2f} s a reference cycle" if seconds_simulated else ""
        print(f"# cpu {name}: {cpu:.1f} s{cycles}", flush=True)

    # oscillator tables

    def sweep(self):
        points = [(band, 128) for band in SWEEP_BANDS]
        points += [(band, fine) for band in SLOPE_BANDS for fine in (0, 255)]
        frequencies, cpu = runs.dco_sweep(self.corner, self.folder / "sweep", points)
        self.note(f"DCO sweep, {len(points)} points", cpu, runs.SWEEP_RUN * len(points))
        return dict(zip(points, frequencies))

    @staticmethod
    def band_fit(found):
        """f = f0 + slope fine for every band: the mid code of each band, and the fine gain as a share
        of f interpolated over the bands where it was measured."""
        relative = [(found[band, 255] - found[band, 0]) / 255 / found[band, 128] for band in SLOPE_BANDS]
        if min(relative) <= 0:
            raise SimulationError("the fine code does not raise the frequency")
        f0, slope = [], []
        for band in range(16):
            share = float(np.interp(band, SLOPE_BANDS, relative))
            middle = found[band, 128]
            slope.append(middle * share)
            f0.append(middle - 128 * middle * share)
        if any(b >= a for a, b in zip(f0, f0[1:])):
            raise SimulationError("band frequencies do not fall with the band code")
        return {"f0": f0, "slope": slope}

    @staticmethod
    def code_for(fit, target):
        """Band whose fine code for the target lies nearest mid-range, and that code."""
        best = None
        for band in range(16):
            fine = (target - fit["f0"][band]) / fit["slope"][band]
            if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
                best = (band, fine)
        if best is None:
            raise SimulationError(f"no band reaches {target / 1e9:.3f} GHz")
        return best[0], int(round(best[1]))

    # block runs side by side

    def injection_side(self, codes, n=12, phases=PHASES):
        folder = self.folder / f"injection_n{n}"
        settled = runs.settle_ring(self.corner, folder / "settle", n, codes)
        self.note(f"N = {n} settling, {settled['rounds']} runs at 3 fine steps", settled["cpu_s"],
                  settled["simulated_s"])
        response = runs.phase_response(self.corner, folder / "response", n, codes, settled["state"], phases)
        self.note(f"N = {n} phase response, {len(phases)} pulses", response["cpu_s"], response["simulated_s"])
        # the settled frequency at the fine step, from the run without a pulse
        settled["f_hz"] = response["f_hz"]
        return settled, response

    def block_side(self, ops):
        results = {}
        results["dcdl"], cpu = runs.dcdl_tables(self.corner, self.folder / "dcdl")
        self.note("delay line, 10 codes", cpu)
        results["paths"], cpu = runs.paths(self.corner, self.folder / "paths", 12)
        self.note("injection and replica paths", cpu, 7e-9)
        results["offset"], cpu = runs.detector_offset(self.corner, self.folder / "detector")
        self.note("detector offset sweep", cpu)
        points = [(band, min(255, max(0, fine + step))) for band, fine in ops.values() for step in (-40, 40)]
        frequencies, cpu, delays = runs.dco_sweep(self.corner, self.folder / "near", points, with_fb=True)
        self.note("DCO near the operating codes", cpu, runs.SWEEP_RUN * len(points))
        results["near"] = dict(zip(points, frequencies))
        results["fb_ps"] = float(np.mean(delays[-2:]))
        band, fine = ops[10]
        results["isf"], cpu = runs.isf_run(self.corner, self.folder / "isf", band, fine, 10)
        self.note(f"impulse sensitivity, N = 10, {len(results['isf']['phases'])} kicks", cpu,
                  results["isf"]["simulated_s"])
        results["noise"], cpu = runs.noise_run(self.corner, self.folder / "noise", band, fine,
                                               results["isf"]["cycle_states"])
        self.note(f".noise at {len(results['isf']['cycle_states'])} points of the cycle", cpu)
        return results

    # assembly

    def tables(self, fit, ops, settled, response, blocks, others):
        period12 = 1e12 / settled["f_hz"]
        e, w, first = model_terms(response, period12)
        lock = lock_point(e, w)
        # N = 8 and 10 in the same terms, against the injection instant that N = 12 places
        w_by_n, delta_by_n = {}, {}
        for n, (_, other) in others.items():
            e_n, w_n, first_n = model_terms(other, other["period_ps"], response["e_zero_ps"])
            w_by_n[str(n)] = {"e_ps": e_n, "w_ps": w_n}
            delta_by_n[str(n)] = {"e_ps": e_n, "delta_ps": first_n}

        # the DCO fit corrected by the settled run at N = 12, and its local slope near each operating code
        band12, fine12 = ops[12]
        fitted = fit["f0"][band12] + fit["slope"][band12] * fine12
        ratio = settled["f_hz"] / fitted
        f0 = [value * ratio for value in fit["f0"]]
        slope = [value * ratio for value in fit["slope"]]
        for n, (band, fine) in ops.items():
            low = blocks["near"][band, max(0, fine - 40)]
            high = blocks["near"][band, min(255, fine + 40)]
            local = (high - low) / (min(255, fine + 40) - max(0, fine - 40)) * ratio
            centre = (low + high) / 2 * ratio
            slope[band] = local
            f0[band] = centre - local * (max(0, fine - 40) + min(255, fine + 40)) / 2

        dcdl, paths = blocks["dcdl"], blocks["paths"]
        refi = paths["inj_ps"] - response["e_zero_ps"]
        # repinj against the ring's injected edge at fb, which sits at the lock point plus fb's delay
        replica = paths["repinj_ps"] - (refi + blocks["fb_ps"])
        return Tables(
            corner=self.corner.name, f_ref_hz=F_REF, dco_hz={"f0": f0, "slope": slope},
            w_table={"e_ps": e, "w_ps": w}, delta_table={"e_ps": e, "delta_ps": first},
            w_by_n=w_by_n, delta_by_n=delta_by_n,
            dcdl_base_ps=dcdl["base_ps"], dcdl_coarse_ps=dcdl["coarse_ps"], dcdl_fine_ps=dcdl["fine_ps"],
            refi_ps=round(refi, 2), pulse_ps=round(paths["inj_ps"], 2), replica_ps=round(replica, 2),
            bbpd_offset_ps=round(blocks["offset"], 2), fb_ps=round(blocks["fb_ps"], 2),
            source=f"written by bench/model.py at {self.corner.name} (block runs with {self.views})",
            notes={"lock_point_ps": round(lock, 2), "operating_codes": {str(n): list(code) for n, code in ops.items()},
                   "settled_f12_hz": settled["f_hz"], "settled_drift_pct": settled["drift_pct"],
                   "sweep_correction": ratio, "inj_width_ps": paths["inj_width_ps"],
                   "dcdl_fine_weights_ps": dcdl["fine_weights_ps"], "dcdl_coarse_step_ps": dcdl["coarse_step_ps"],
                   "refi_tap_ps": dcdl["refi_tap_ps"], "phase_response_period_ps": period12})


def netlist_views(netlist):
    """Which cells the netlist holds as extracted layout, from the header lines that signoff writes."""
    extracted = []
    for text in Path(netlist).read_text().splitlines()[:40]:
        match = re.match(r"^\*\s*(\w+), extracted\b", text)
        if match:
            extracted.append(match.group(1))
    return f"the {', '.join(extracted)} extracted and other cells schematic" if extracted else "schematic cells"


def model_terms(response, period_ps, zero_ps=None):
    """The injection runs' phase response in the model's terms, sorted by e, with e counted from the pulse
    less zero_ps (the run's own lock point if not given).

    Those runs give e as the pulse minus the ring's edge, centred on the lock point (positive = ring
    early), and delta as the whole shift of the first fb rise after the pulse starts. The model takes
    e as the ring's edge minus the lock instant and delta as the first edge's shift beyond w. Where the
    ring's edge came before the pulse, that fb rise is the unshifted edge's own, and the model's first
    edge after the pulse is the next one, taken to move by w alone."""
    pulse = response["e_zero_ps"] if zero_ps is None else zero_ps
    shift = pulse - response["e_zero_ps"]
    e = [(shift - value + period_ps / 2) % period_ps - period_ps / 2 for value in response["e_ps"]]
    w = list(response["w_ps"])
    first = [d - s if value >= pulse else 0.0 for value, d, s in zip(e, response["delta_ps"], w)]
    order = np.argsort(e)
    columns = [[round(float(column[i]), 2) for i in order] for column in (e, w, first)]
    return _unique(*columns)


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"cannot record {type(value)}")


def _unique(e, *columns):
    """Points with equal e averaged, so that the table's e increases."""
    kept = {}
    for index, value in enumerate(e):
        kept.setdefault(value, []).append(index)
    keys = sorted(kept)
    return [keys] + [[round(float(np.mean([column[i] for i in kept[key]])), 2) for key in keys]
                     for column in columns]


def cold_start(tables_path, folder, mode):
    """The RTL's cold start at N = 12 against the model, through the logic's cocotb runner. A run that ends
    without lock, and with no other fatal failure, gives its own length as a lower bound on the lock time."""
    command = [sys.executable, str(ROOT / "tb/cocotb/run.py"), "cold-start", "--tables", str(tables_path),
               "--n", "12", "--mode", mode, "--out", str(folder)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "run.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    for line in lines:
        if line.startswith("#"):
            print(f"# cold start {mode}: {line[1:].strip()}")
    return lock_time_from(lines, done.returncode, mode, folder), cpu


def lock_time_from(lines, returncode, mode, folder="."):
    values = [line.split("=", 1)[1] for line in lines if line.startswith("lock_time_us =")]
    if returncode == 0 and len(values) == 1:
        return float(values[0])
    fatal = [line for line in lines if line.startswith("# FAIL")]
    cycles = [line.split(":", 1)[1] for line in lines if line.startswith("# cycles:")]
    if fatal == ["# FAIL: lock declared"] and len(cycles) == 1:
        length = float(cycles[0]) / F_REF * 1e6
        print(f"# cold start {mode}: no lock in {length:.1f} us; the run's length is printed as its lock time")
        return length
    print(f"# cold start {mode}: runner exit {returncode}, no lock time; see {folder}/run.log")
    return None


def main():
    corner = spicerun.Corner.from_environment()
    bench = Bench(corner)
    print(f"# model bench at {corner.name}: block runs ({bench.views}), loop model, RTL cold start under cocotb")

    found = bench.sweep()
    fit = bench.band_fit(found)
    ops = {n: bench.code_for(fit, n * F_REF) for n in N_VALUES}
    for n, (band, fine) in ops.items():
        print(f"# N = {n}: band {band}, fine {fine} from the sweep")

    with ThreadPoolExecutor(WORKERS) as pool:
        injection_job = pool.submit(bench.injection_side, {"band": ops[12][0], "fine": ops[12][1]})
        block_job = pool.submit(bench.block_side, ops)
        other_jobs = {n: pool.submit(bench.injection_side, {"band": ops[n][0], "fine": ops[n][1]}, n, PHASES_OTHER)
                      for n in (8, 10)}
        settled, response = injection_job.result()
        blocks = block_job.result()
        others = {n: job.result() for n, job in other_jobs.items()}

    tables = bench.tables(fit, ops, settled, response, blocks, others)

    # the block runs' figures, kept beside the run's log
    record = {"sweep": {f"{band},{fine}": value for (band, fine), value in found.items()},
              "response": {key: response[key] for key in ("e_ps", "w_ps", "delta_ps", "e_zero_ps", "width_ps",
                                                          "refi_to_inj_ps", "period_ps")},
              "settled": {key: settled[key] for key in ("f_hz", "drift_pct")},
              "isf": {key: blocks["isf"][key] for key in ("phases", "shifts_s", "charge_c", "period_s")},
              "noise": {"phases": blocks["noise"]["phases"], "f_hz": blocks["noise"]["f_hz"],
                        "psd": blocks["noise"]["psd"], "sources": blocks["noise"]["sources"],
                        "gate": blocks["noise"]["gate"]},
              "responses": {str(n): {key: other[1][key] for key in ("e_ps", "w_ps", "delta_ps", "e_zero_ps",
                                                                    "period_ps")} for n, other in others.items()},
              "paths": blocks["paths"], "dcdl": blocks["dcdl"], "offset_ps": blocks["offset"]}
    (corner.folder / "measured.json").write_text(json.dumps(record, indent=1, default=_plain) + "\n")

    # ring noise, and the detector's input noise that the model's tables carry for the logic's bench
    isf, noise = blocks["isf"], blocks["noise"]
    report_gate(noise)
    h_phase, h_values = jitter.sensitivity(isf["phases"], isf["shifts_s"], isf["charge_c"])
    ring = jitter.ring_by_source(h_phase, h_values, noise["phases"], noise["sources"], noise["f_hz"])
    path_ps = blocks["paths"]["inj_ps"]
    diffusion = ", ".join(f"{name} {value * 1e15:.4g}" for name, value in ring["diffusion"].items())
    print(f"# ring: white timing diffusion {ring['rate_white'] * 1e15:.4g} ps^2 a ns of running ({diffusion}), "
          f"impulse sensitivity {1e12 * 1e-15 * np.min(h_values):.3f} to {1e12 * 1e-15 * np.max(h_values):.3f} ps a fC")
    sigmas = {n: jitter.detector_sigmas(tables, n, ring, path_ps) for n in N_VALUES}
    tables.notes["detector_sigma_ps"] = {str(n): round(sigmas[n][1], 3) for n in N_VALUES}
    tables.notes["detector_sigma_dll_ps"] = {str(n): round(sigmas[n][0], 3) for n in N_VALUES}

    path = corner.folder / f"plant_{corner.name}.json"
    tables.to_json(path)
    if os.environ.get("AGORIA_WRITE_CASES") == "1":
        tables.to_json(ROOT / "tests/cases" / f"plant_{corner.name}.json")
        print(f"# tables copied to tests/cases/plant_{corner.name}.json")
    print(f"# tables: {path}")
    report_tables(tables, blocks)

    # linear loops and jitter
    rows, estimates = [], {}
    for n in N_VALUES:
        sigma = sigmas[n]
        loop = linear.analyse(tables, n, sigma)
        estimate = jitter.estimate(tables, n, ring, path_ps, sigma)
        rows.append((n, loop, estimate))
        estimates[n] = estimate
        print(f"# N = {n}: beta {loop['beta']:.3f}, {loop['period_gain_ps']:.3f} ps a fine LSB, detector sigma "
              f"{sigma[0]:.2f} ps (DLL) and {sigma[1]:.2f} ps (FTL); FTL bandwidth {loop['bandwidth_mhz']:.3f} MHz "
              f"(crossover {loop['crossover_mhz']:.3f}), margin {loop['ftl_margin_deg']:.1f} deg; DLL bandwidth "
              f"{loop['dll_bandwidth_mhz']:.2f} MHz, margin {loop['dll_margin_deg']:.1f} deg")
        parts = ", ".join(f"{name} {value:.3f}" for name, value in estimate["parts_ps"].items())
        print(f"# N = {n}: jitter estimate {estimate['optimal_ps']:.3f} ps optimal, {estimate['fallback_ps']:.3f} ps "
              f"fallback; random {estimate['random_ps']:.3f} ps, dither {estimate['dither_ps']:.3f} ps rms "
              f"({estimate['dither_pp_ps']:.2f} ps peak-to-peak); skip pattern "
              f"{estimate['pattern_optimal_ps']:.3f} / {estimate['pattern_fallback_ps']:.3f} ps at period errors "
              f"{estimate['error_optimal_ps']:+.3f} / {estimate['error_fallback_ps']:+.3f} ps")
        shares = ", ".join(f"{name} {value:.3f} ps ({jitter.shares(estimate['parts_ps'])[name]:.1f} %)"
                           for name, value in estimate["parts_ps"].items())
        print(f"# N = {n}: by source, {shares}")
        if n == 10:
            jitter.write_spectrum(estimate, corner.folder / "phase_noise_n10.json",
                                  f"bench/model.py at {corner.name}, model estimate, .noise and block runs with "
                                  f"{bench.views}")

    report_budget(estimates)

    # cold start on the RTL
    lock_time, cpu = cold_start(path, corner.folder / "cold_optimal", "optimal")
    bench.note("cocotb cold start, optimal edge", cpu)
    lock_fallback, cpu = cold_start(path, corner.folder / "cold_fallback", "fallback")
    bench.note("cocotb cold start, fallback", cpu)

    own = resource.getrusage(resource.RUSAGE_SELF)
    bench.note("model and bench script", own.ru_utime + own.ru_stime)
    total = sum(bench.cpu.values())
    print(f"# cpu total {total:.1f} s ({total / 60:.1f} min)")
    print(f"# figures below are model estimates from block runs with {bench.views}")
    bandwidth, margin = linear.worst([loop for _, loop, _ in rows])
    print(f"bandwidth_mhz = {bandwidth:.4f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"jitter_ps = {max(estimate['optimal_ps'] for _, _, estimate in rows):.3f}")
    print(f"jitter_fallback_ps = {max(estimate['fallback_ps'] for _, _, estimate in rows):.3f}")
    if lock_fallback is not None:
        print(f"lock_time_fallback_us = {lock_fallback:.2f}")
    if lock_time is None:
        return 1
    print(f"lock_time_us = {lock_time:.2f}")
    return 0


def report_gate(noise):
    """The source gate's bias and filter as the .noise run saw them."""
    gate = noise["gate"]
    bias = np.mean(noise["sources"][jitter.BIAS_CHAIN], axis=0)
    ring = np.mean(noise["sources"][jitter.RING_DEVICES], axis=0)
    print(f"# source gate at {gate['gate_v']:.4f} V, vbp at {gate['vbp_v']:.4f} V (.noise operating point); "
          f"gate path in the DCO: {', '.join(gate['path']) or 'none'}")
    print(f"# bias chain's ring current noise falls {noise_sources.falloff(noise['f_hz'], bias):.0f} times "
          f"from 1 kHz to 1 MHz, the ring devices' {noise_sources.falloff(noise['f_hz'], ring):.0f} times")


def report_budget(estimates):
    """Each source's part of the estimate at the worst N, against its budget."""
    n = jitter.worst_n(estimates)
    estimate = estimates[n]
    parts = estimate["parts_ps"]
    share = jitter.shares(parts)
    print(f"# worst N = {n}, {estimate['optimal_ps']:.3f} ps (model estimate), by source:")
    for name, value in parts.items():
        print(f"#   {name}: {value:.3f} ps, {share[name]:.1f} % of the variance")
    print(f"#   skip pattern: {estimate['pattern_optimal_ps']:.3f} ps (deterministic, no budget item)")
    for item, value, budget in jitter.against_budget(parts):
        state = "within" if value <= budget else "over"
        print(f"# budget {item}: {value:.3f} ps against {budget:.1f} ps, {state}")
    print(f"# the random part ({estimate['random_ps']:.3f} ps) is led by the {jitter.random_leader(parts)}")


def report_tables(tables, blocks):
    dcdl = blocks["dcdl"]
    print(f"# delay line: base {tables.dcdl_base_ps:.1f} ps, coarse step {dcdl['coarse_step_ps']:.1f} ps, "
          f"fine weights {dcdl['fine_weights_ps']} ps, fine full scale {dcdl['fine_full_scale_ps']:.1f} ps")
    print(f"# paths: {blocks['paths']}")
    print(f"# detector offset {tables.bbpd_offset_ps:.2f} ps (fb against refd at the decision's turn)")
    print(f"# refi {tables.refi_ps:.1f} ps, replica {tables.replica_ps:.1f} ps, fb {tables.fb_ps:.1f} ps")
    print("# e_ps w_ps delta_ps (model sign: e > 0 ring late, w > 0 delays)")
    for e, w, d in zip(tables.w_table["e_ps"], tables.w_table["w_ps"], tables.delta_table["delta_ps"]):
        print(f"# {e:8.1f} {w:8.1f} {d:8.1f}")
    for n, table in sorted(tables.w_by_n.items()):
        print(f"# N = {n}, against the same injection instant: e_ps w_ps delta_ps")
        for e, w, d in zip(table["e_ps"], table["w_ps"], tables.delta_by_n[n]["delta_ps"]):
            print(f"# {e:8.1f} {w:8.1f} {d:8.1f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"# error: {error}")
        sys.exit(1)
