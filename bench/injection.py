#!/usr/bin/env python3
"""Injection lock range with one pulse in four skipped, from the phase response and held runs."""

import json
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import injection_runs as runs  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, measure  # noqa: E402

sys.path.insert(0, str(spicerun.ROOT))
from model import code_step, injection  # noqa: E402

N_VALUES = (12, 10, 8)
SCAN_BANDS = (0, 3, 6, 9, 12, 15)
MID_FINE = 128
GAIN_CODES = (64, 192)
# settling from a kick: coarse steps, then fine steps with the frequency over the
# last window (s). Rings at other codes settle as long from that state: a code change still moves the ring
# a little for some 20 ns, which the two windows leave out. The drift limit is for 30 ns windows and scales
# with the window.
SETTLE_COARSE = 30e-9
SETTLE_FINE = 65e-9
SETTLE_WINDOW = 20e-9
DRIFT_PCT = 0.05
DRIFT_WINDOW = 30e-9
SKIP = 4
HELD_CYCLES = 12
# held runs at these fractions of the predicted limit
INSIDE, OUTSIDE, FALLBACK = 0.8, 1.1, 0.5
# pulses over one ring period, as fractions of it after a rising ring edge; N = 8 and 10 are predicted
# from fewer
PULSES = {12: 12, 10: 8, 8: 8}
# code step in lock: N values, then cycles locked before the step up and held after each step. The first
# pulse lands at its slot's steady error and the control run takes out what settling is left, so one skip
# pattern of lock is enough.
STEP_N = (12, 8)
STEP_LOCK = 4
STEP_HOLD = 8
WORKERS = 2
# one line at a time from the worker threads
PRINT = threading.Lock()


def say(text):
    with PRINT:
        print(text, flush=True)


def scan(corner, folder, points, name):
    """Free-running frequency at a few (band, fine) points, in one process, each from the operating point, so
    that all share the same unsettled bias."""
    lines = runs.base_lines(corner, {"band": points[0][0], "fine": points[0][1]}, 12, "Code scan", pulses=False)
    lines += [f".ic v(o000)=0 v(o180)={corner.vdd}"]
    commands = []
    for index, (band, fine) in enumerate(points):
        commands += spicerun.alter_codes("band", runs.BAND_NETS, band, corner.vdd)
        commands += spicerun.alter_codes("fine", runs.FINE_NETS, fine, corner.vdd)
        commands += ["tran 20p 12n 0 20p", f"wrdata point{index}.dat v(o000) v(o180)", "destroy all"]
    cpu = runs.run("\n".join(lines + runs.control(commands, klu=True)) + "\n", folder, name)
    result = []
    for index in range(len(points)):
        data = measure.read_wrdata(folder / f"point{index}.dat")
        result.append(measure.frequency(data["time"], data["v(o000)"] - data["v(o180)"], 0.0, settle=4e-9))
    return result, cpu


def pick_band(table, target):
    bands = np.array(sorted(table))
    logf = np.log([table[band] for band in bands])
    if np.any(np.diff(logf) >= 0):
        raise SimulationError(f"band scan is not monotonic: {table}")
    if not logf[-1] <= np.log(target) <= logf[0]:
        raise SimulationError(f"{target / 1e9:.3f} GHz lies outside the band scan {table}")
    band = int(round(np.interp(-np.log(target), -logf, bands)))
    return band, float(np.exp(np.interp(band, bands, logf)))


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.folder = corner.folder
        self.cpu = {}
        self.step_cpu = {}

    def note_cpu(self, name, cpu, cycles, points=None, step=False):
        self.cpu[name] = cpu
        if step:
            self.step_cpu[name] = cpu
        say(f"# cpu {name}: {cpu:.1f} s, {cycles:.1f} reference cycles, {cpu / cycles:.2f} s a cycle"
            + ("" if points is None else f", {points} time points"))

    def check_settled(self, name, n, result, window):
        limit = DRIFT_PCT * window / DRIFT_WINDOW
        error = 100 * (result["f_hz"] / (n * runs.F_REF) - 1)
        say(f"# {name}: {result['f_hz'] / 1e9:.5f} GHz ({error:+.3f} % from N f_ref), drift "
            f"{result['drift_pct']:+.3f} % against the {1e9 * window:.0f} ns before")
        if abs(result["drift_pct"]) > limit:
            raise SimulationError(f"{name}: the ring has not settled ({result['drift_pct']:+.3f} %)")

    def settled_start(self, codes):
        """A free-running ring at N = 12 settled from a kick, whose state starts every later run."""
        result = runs.settle(self.corner, self.folder / "start", 12, codes, coarse=SETTLE_COARSE, t_stop=SETTLE_FINE,
                             window=SETTLE_WINDOW)
        self.note_cpu(f"start settle at band {codes['band']}, fine {codes['fine']}", result["cpu_s"],
                      (SETTLE_COARSE + SETTLE_FINE) / runs.T_REF)
        self.check_settled("start", 12, result, SETTLE_WINDOW)
        return result

    def settled(self, folder, points, start, stop=SETTLE_FINE, window=SETTLE_WINDOW, step_points=0):
        """Free-running rings at (name, N, codes) points, one process, from the settled start. The last
        step_points points serve the code step alone, and their share of the CPU is booked to it."""
        results, cpu = runs.settle_codes(self.corner, self.folder / folder, points, start["state"], stop, window)
        self.note_cpu(f"{folder} settle at " + ", ".join(f"band {codes['band']} fine {codes['fine']}"
                                                         for _, _, codes in points),
                      cpu, len(points) * stop / runs.T_REF)
        if step_points:
            self.step_cpu[f"{folder} settle, share of the code step"] = cpu * step_points / len(points)
        for (name, n, _), result in zip(points, results):
            self.check_settled(f"{folder}/{name}", n, result, window)
        return results

    def codes_for(self, n, table):
        """Band and fine code near N f_ref from the band scan and the fine code's nominal gain."""
        target = n * runs.F_REF
        band, estimate = pick_band(table, target)
        fine = int(round(MID_FINE + (target / estimate - 1) / self.gain))
        if not 0 <= fine <= 255:
            raise SimulationError(f"N = {n}: band {band} needs fine code {fine}")
        return {"band": band, "fine": fine}

    def response(self, n, codes, settled):
        period_ps = 1e12 / settled["f_hz"]
        timings = [round(phase * period_ps, 1) for phase in np.arange(-0.5, 0.5, 1 / PULSES[n])]
        folder = self.folder / f"n{n}" / "response"
        result = runs.phase_response(self.corner, folder, n, codes, timings, settled=settled)
        self.note_cpu(f"n{n} phase response (a run without a pulse and {len(timings)} pulses)", result["cpu_s"],
                      (len(timings) + 1) * (5e-9 + 4 * runs.T_REF / n) / runs.T_REF)
        order = np.argsort(result["e_ps"])
        stages = result["stage_delta_ps"]
        limits = {sign: injection.predicted_limit(result["e_ps"], result["w_ps"], runs.T_REF, sign, skip=SKIP)
                  for sign in (1, -1)}
        lines = [f"# N = {n}: phase response, pulse {np.mean(result['width_ps']):.0f} ps wide, refi to inj "
                 f"{result['refi_to_inj_ps']:.0f} ps, ring edge at lock {-result['e_zero_ps']:.1f} ps after inj's rise",
                 "# e_ps w_ps delta_ps (e > 0: ring early at the pulse; w, delta > 0: later), then the first-edge "
                 "shift of stages 0, 1 and 2 (ps)"]
        lines += [f"# {result['e_ps'][index]:8.1f} {result['w_ps'][index]:8.1f} {result['delta_ps'][index]:8.1f}   "
                  + " ".join(f"{stages[stage][index]:8.1f}" for stage in ("stage0", "stage1", "stage2"))
                  for index in order]
        lines += [f"# N = {n}: most delay {max(result['w_ps']):.1f} ps, most advance {-min(result['w_ps']):.1f} ps "
                  "a pulse",
                  f"# N = {n}: predicted lock range +{limits[1]:.3f} % / -{limits[-1]:.3f} % "
                  f"(smaller {injection.lock_range(limits):.3f} %)"]
        say("\n".join(lines))
        return result, limits

    def held_codes(self, codes, settled, error_pct, name):
        """Codes that set the ring error_pct off 12 f_ref by its fine code, from the settled ring at N = 12."""
        target = 12 * runs.F_REF
        gain = self.gain * settled["f_hz"]
        fine = int(round(codes["fine"] + ((1 + error_pct / 100) * target - settled["f_hz"]) / gain))
        if not 0 <= fine <= 255:
            raise SimulationError(f"{name}: fine code {fine} out of range")
        return {**codes, "fine": fine}

    def held(self, codes, state, response, name):
        """A held run at N = 12 from its own settled state; returns the measured free-running error and the
        outcome."""
        n = 12
        measured = 100 * (state["f_hz"] / (n * runs.F_REF) - 1)
        run = runs.lock_edges(self.corner, self.folder / f"n{n}" / name, n, codes, state, HELD_CYCLES,
                              response["e_zero_ps"], response["source_to_inj_ps"], skip=SKIP)
        self.note_cpu(f"n{n}/{name} held run", run["cpu_s"], run["simulated_s"] / runs.T_REF)
        offsets = injection.phase_offsets(run["rises"], run["first"], runs.T_REF, n, HELD_CYCLES)
        # the ring's error at the first pulse, from the lock point of the phase response
        start = (1e12 * injection.timing_error(run["rises"], run["inj"][0]) - response["e_zero_ps"]) \
            / response["period_ps"]
        _, _, low, high = injection.basin(response["e_ps"], response["w_ps"])
        outcome = injection.judge(offsets, SKIP, low / response["period_ps"], high / response["period_ps"], start)
        injected = int(np.sum(run["pattern"]))
        if run["inj"].size != injected:
            raise SimulationError(f"{name}: {run['inj'].size} inj pulses, the pattern has {injected}")
        say(f"# {name}: fine {codes['fine']}, free-running error {measured:+.3f} %, {outcome}; error at the first "
            f"pulse {start:+.3f} periods, ring error at each reference edge (periods) "
            + " ".join(f"{value - offsets[0] + start:+.3f}" for value in offsets))
        return measured, outcome

    def held_side(self, codes, settled, response, plans, folder):
        """The held runs of one side: their settled states in one process, then one run each."""
        points = [(name, 12, self.held_codes(codes, settled, error, name)) for _, error, name in plans]
        states = self.settled(folder, points, settled)
        return [self.held(point[2], state, response, point[0]) for point, state in zip(points, states)]

    def step_plan(self, n, settled, settled_up, response):
        """Free-running errors at both codes, the steady move between them from the phase response, and the
        first pulse's timing."""
        error = {name: 100 * (state["f_hz"] / (n * runs.F_REF) - 1)
                 for name, state in (("code", settled), ("up", settled_up))}
        steady = {name: code_step.steady_edges(response["e_ps"], response["w_ps"], response["delta_ps"],
                                               injection.error_step_ps(value, runs.T_REF), SKIP)
                  for name, value in error.items()}
        # the first pulse at the steady error of its slot
        return {"error": error, "steady": steady["up"]["edge_ps"] - steady["code"]["edge_ps"],
                "e_start": response["e_zero_ps"] + steady["code"]["error_ps"][0]}

    def step_run(self, n, codes, settled, response, plan, stepped):
        """The stepped run, or the control run that holds the code, from one deck up to the step."""
        name = "step" if stepped else "control"
        run = runs.step_edges(self.corner, self.folder / f"n{n}" / "code_step", n, codes, settled,
                              codes["fine"] + 1 if stepped else codes["fine"], STEP_LOCK, STEP_HOLD,
                              plan["e_start"], response["source_to_inj_ps"], skip=SKIP, name=name)
        self.note_cpu(f"n{n}/code_step/{name} run", run["cpu_s"], run["simulated_s"] / runs.T_REF,
                      run["time_points"], step=True)
        return run

    def step_edges(self, n, run, response, name):
        """Injected edges and the edges before them at each reference cycle, or the reason for a slip."""
        period = response["period_ps"]
        cycles = run["cycles"]
        injected = int(np.sum(run["pattern"]))
        if run["inj"].size != injected or run["refi"].size < cycles:
            raise SimulationError(f"{name}: {run['inj'].size} inj pulses for {injected} in the pattern, "
                                  f"{run['refi'].size} refi rises for {cycles} cycles")
        anchors = run["refi"][:cycles]
        locked = [k for k in range(STEP_LOCK - SKIP, STEP_LOCK) if run["pattern"][k]]
        inj_of_cycle = np.cumsum(run["pattern"]) - 1
        lag = code_step.injected_lag(run["fb"], anchors, run["inj"][inj_of_cycle[locked]])
        # each cycle's pulse instant, where a skipped cycle would have had its pulse
        pulses = anchors + np.median(run["inj"] - anchors[np.flatnonzero(run["pattern"])])
        edges, counts = code_step.edge_offsets(run["fb"], anchors, lag, 1e-12 * period)
        before, _ = code_step.edge_offsets(run["fb"], anchors, lag - 1e-12 * period, 1e-12 * period)

        # slips: the count of fb rises and the ring's error against the single pulses' basin
        ring = injection.phase_offsets(run["rises"], run["first"], runs.T_REF, n, cycles)
        start = (1e12 * injection.timing_error(run["rises"], run["inj"][0]) - response["e_zero_ps"]) / period
        _, _, low, high = injection.basin(response["e_ps"], response["w_ps"])
        reason = code_step.slip(counts, n, ring - ring[0] + start, low / period, high / period)
        if reason:
            say(f"# {name}: slipped, {reason}")
        return {"lag_ps": 1e12 * lag, "injected_ps": 1e12 * edges, "before_ps": 1e12 * before, "pulses": pulses,
                "slip": reason}

    def code_step(self, n, codes, response, plan, stepped, control):
        """One LSB up and back in lock from the settled state at N's code, judged against the control run.
        Returns the figures of both steps, or the reason for a slip."""
        name = f"n{n}/code_step"
        error = plan["error"]
        say(f"# {name}: fine {codes['fine']} to {codes['fine'] + 1} at cycle {stepped['up']} and back at cycle "
            f"{stepped['down']}, free-running error {error['code']:+.3f} % and {error['up']:+.3f} % (one LSB "
            f"{error['up'] - error['code']:+.4f} %)")
        edges = {run_name: self.step_edges(n, run, response, f"{name}/{run_name}")
                 for run_name, run in (("step", stepped), ("control", control))}
        reasons = [f"{run_name} run {result['slip']}" for run_name, result in edges.items() if result["slip"]]
        if reasons:
            return {"slip": "slipped, " + "; ".join(reasons)}
        step, held = edges["step"], edges["control"]
        up, down, cycles = stepped["up"], stepped["down"], stepped["cycles"]
        # the step's own share: the recursion with the measured w(e) and delta(e), its per-cycle error
        # stepped between the settled rings' at both codes for the part of each cycle after the step
        rate = code_step.rates(step["pulses"], *stepped["steps_s"])
        share = code_step.step_share(response["e_ps"], response["w_ps"], response["delta_ps"],
                                     *(injection.error_step_ps(error[key], runs.T_REF) for key in ("code", "up")),
                                     SKIP, rate)
        say(f"# {name}: injected fb edge {step['lag_ps']:.0f} ps after refi; steady move between the codes by slot "
            + " ".join(f"{value:+.1f}" for value in plan["steady"]) + " ps")
        say(f"# {name}: the step's own share of the injected edge, cycles 0 to {cycles - 1} (ps) "
            + " ".join(f"{value:+.1f}" for value in share["edge_ps"]))
        result = code_step.code_step(step["injected_ps"], held["injected_ps"], SKIP, up, down, share["edge_ps"])
        cycle = np.arange(cycles)
        for label, measured, key in (("injected edge", "injected_ps", "edge_ps"),
                                     ("edge before the injection", "before_ps", "before_ps")):
            beyond = step[measured] - held[measured] - share[key]
            say(f"# {name}: {label} less the control run and the step's share, cycles 0 to {cycles - 1} (ps) "
                + " ".join(f"{value:+.1f}" for value in beyond))
            drift = held[measured] - held[measured][up - SKIP:up][(cycle - up) % SKIP]
            say(f"# {name}: control run's {label} against its cycle {up - SKIP} slot (ps) "
                + " ".join(f"{value:+.1f}" for value in drift))
        for direction in ("up", "down"):
            say(f"# {name}: step {direction}, injected edge beyond the step's share {result[direction]['ps']:+.1f} ps "
                f"at cycle {result[direction]['cycle']}")
        return result


def confirmed_range(runs_at_sign, sign):
    """Largest error of the sign held in a run, with every run of smaller error held too."""
    ordered = sorted(runs_at_sign, key=lambda item: abs(item[0]))
    best = 0.0
    for error, outcome in ordered:
        if error * sign <= 0:
            raise SimulationError(f"a held run meant for sign {sign:+d} measured {error:+.3f} %")
        if outcome != "held":
            break
        best = abs(error)
    return best


def main():
    corner = spicerun.Corner.from_environment()
    bench = Bench(corner)
    corner.folder.mkdir(parents=True, exist_ok=True)
    say(f"# injection bench at {corner.name}, schematic (bias, dco, pulsegen, outbuf on transistors)")

    frequencies, cpu = scan(corner, corner.folder / "bands", [(band, MID_FINE) for band in SCAN_BANDS], "bands")
    table = dict(zip(SCAN_BANDS, frequencies))
    bench.note_cpu("band scan", cpu, len(SCAN_BANDS) * 1.2)
    say("# band scan at fine 128: " + ", ".join(f"{band}: {f / 1e9:.4f} GHz" for band, f in table.items()))

    # the fine code's gain, and beside it a ring at N = 12 settled from a kick, which starts every later run
    band, estimate = pick_band(table, 12 * runs.F_REF)
    start_codes = {"band": band, "fine": MID_FINE}
    ((low, high), cpu), start = spicerun.parallel(
        [lambda: scan(corner, corner.folder / "fine", [(band, GAIN_CODES[0]), (band, GAIN_CODES[1])], "fine"),
         lambda: bench.settled_start(start_codes)], WORKERS)
    bench.note_cpu("fine scan", cpu, 2.4)
    gain = (high / low - 1) / (GAIN_CODES[1] - GAIN_CODES[0])
    if gain <= 0:
        raise SimulationError("the fine code does not raise the frequency")
    say(f"# fine gain in band {band}: {100 * gain:.4f} % a code (fine {GAIN_CODES[0]} to {GAIN_CODES[1]})")
    bench.gain = gain

    # The scan reads the ring before its bias settles, and the settled ring can run a few percent slower,
    # so the codes come from the scan scaled by the settled ring's own frequency.
    ratio = start["f_hz"] / estimate
    say(f"# settled start against the band scan: {100 * (ratio - 1):+.3f} %")
    scanned, table = table, {band: f * ratio for band, f in table.items()}

    def per_n(n):
        codes = bench.codes_for(n, table)
        points = [("settle", n, codes)]
        # the code step's upper code settles in the same process, for the step's own share
        if n in STEP_N:
            if codes["fine"] + 1 > 255:
                raise SimulationError(f"N = {n}: no fine code above {codes['fine']} for the code step")
            points.append(("settle_up", n, {**codes, "fine": codes["fine"] + 1}))
        settled, *above = bench.settled(f"n{n}", points, start, step_points=len(points) - 1)
        response, limits = bench.response(n, codes, settled)
        return codes, settled, response, limits, (above[0] if above else None)

    found = dict(zip(N_VALUES, spicerun.parallel([lambda n=n: per_n(n) for n in N_VALUES], WORKERS)))

    codes, settled, response, limits, _ = found[12]
    side = {1: "fast", -1: "slow"}

    def held(sign, plans, tag):
        return bench.held_side(codes, settled, response, plans, f"n12/settle_{side[sign]}{tag}")

    plans = {sign: [(sign, sign * INSIDE * limits[sign], f"held_{side[sign]}_inside"),
                    (sign, sign * OUTSIDE * limits[sign], f"held_{side[sign]}_outside")] for sign in (1, -1)}
    # the held runs of both sides, and the code steps' stepped and control runs, share the workers
    calls = [lambda sign=sign: held(sign, plans[sign], "") for sign in (1, -1)]
    step_plans = {n: bench.step_plan(n, found[n][1], found[n][4], found[n][2]) for n in STEP_N}
    step_calls = [(n, stepped) for n in STEP_N for stepped in (True, False)]
    calls += [lambda n=n, stepped=stepped: bench.step_run(n, found[n][0], found[n][1], found[n][2], step_plans[n],
                                                          stepped) for n, stepped in step_calls]
    *held_results, = spicerun.parallel(calls, WORKERS)
    outcomes = dict(zip((1, -1), held_results[:2]))
    step_runs = dict(zip(step_calls, held_results[2:]))
    steps = {}
    for n in STEP_N:
        # a step that cannot be judged fails the bench after the lock range is printed
        try:
            steps[n] = bench.code_step(n, found[n][0], found[n][2], step_plans[n], step_runs[n, True],
                                       step_runs[n, False])
        except (SimulationError, ValueError) as error:
            say(f"# n{n}/code_step: not judged, {error}")
            steps[n] = {"slip": f"not judged: {error}"}
    # a ring lost inside the prediction gets one more run, further in
    again = {sign: [(sign, sign * FALLBACK * limits[sign], f"held_{side[sign]}_further")] for sign in (1, -1)
             if outcomes[sign][0][1] != "held"}
    if again:
        more = spicerun.parallel([lambda sign=sign: held(sign, again[sign], "_further") for sign in again], WORKERS)
        for sign, results in zip(again, more):
            plans[sign] += again[sign]
            outcomes[sign] += results

    measured = outcomes
    confirmed = {sign: confirmed_range(measured[sign], sign) for sign in (1, -1)}
    for sign in (1, -1):
        agree = all((outcome == "held") == (abs(error) <= limits[sign]) for error, outcome in measured[sign])
        say(f"# N = 12, {'fast' if sign > 0 else 'slow'} ring: predicted {limits[sign]:.3f} %, held runs "
            + ", ".join(f"{error:+.3f} % {outcome}" for error, outcome in measured[sign])
            + ("" if agree else " (held runs disagree with the prediction)"))
    for n in N_VALUES[1:]:
        say(f"# N = {n}: lock range +{found[n][3][1]:.3f} % / -{found[n][3][-1]:.3f} %, predicted from the "
            "phase response only")
    say(f"# N = 12: lock range held in runs +{confirmed[1]:.3f} % / -{confirmed[-1]:.3f} %")
    slipped = {n: step["slip"] for n, step in steps.items() if "slip" in step}
    for n, step in steps.items():
        if n not in slipped:
            say(f"# N = {n}: code step up {step['up']['ps']:+.1f} ps, down {step['down']['ps']:+.1f} ps beyond "
                "the step's own share")
    total = sum(bench.cpu.values())
    step_total = sum(bench.step_cpu.values())
    say(f"# cpu total {total:.0f} s ({total / 60:.1f} min), of it the code step {step_total:.0f} s "
        f"({step_total / 60:.1f} min)")
    say(spicerun.budget_line("injection", total))
    summary = {"corner": corner.name, "cpu_s": bench.cpu, "band_scan_hz": scanned,
               "fine_gain_pct": 100 * gain, "start": {"codes": start_codes, "f_hz": start["f_hz"]},
               "n": {n: {"codes": found[n][0], "f_hz": found[n][1]["f_hz"],
                         "response": {key: value for key, value in found[n][2].items() if key != "cpu_s"},
                         "predicted_pct": {"fast": found[n][3][1], "slow": found[n][3][-1]}} for n in N_VALUES},
               "held": [{"plan_pct": plan[1], "name": plan[2], "error_pct": result[0], "outcome": result[1]}
                        for sign in (1, -1) for plan, result in zip(plans[sign], outcomes[sign])],
               "code_step": steps}
    (corner.folder / "injection.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    say(f"lock_range_pct = {injection.lock_range(confirmed):.3f}")
    if slipped:
        for n, reason in slipped.items():
            print(f"error: N = {n}: code step, {reason}", file=sys.stderr)
        return 1
    worst, n, step = code_step.worst_of(steps)
    say(f"# code step: worst at N = {n}, step {step}")
    say(f"code_step_ps = {worst:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
