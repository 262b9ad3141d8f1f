"""agoria_ctrl in Icarus, closed around model.loop.Plant one reference cycle at a time."""

import bisect
import dataclasses
import json
import os
import random
import statistics
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.loop import N_CODES, Plant, Tables  # noqa: E402

T_REF_PS = 10_000
HALF_PS = T_REF_PS // 2
DIVIDER_DELAY_PS = 300.0
FALSE_LOCK_SPAN_CYCLES = 200

# The DCO's bypass must be open this long before the first divider edge that acquisition counts, so
# that the switch's kick has reached the ring (four times the 28 ns of the slowest gate step met).
SETTLE_CLEAR_CYCLES = 12
# settle may fall at most this many cycles before acquisition begins
SETTLE_EARLY_CYCLES = 16
# a count window's start takes the divider count from three reference edges earlier
SYNC_LAG_CYCLES = 3

STATE_IDLE = 0
STATE_STARTUP = 1
STATE_ACQUIRE = 2
STATE_CALIBRATE = 3
STATE_TRACK = 4
STATE_STOPPED = 5
STATE_PRIME = 6

OUTPUTS = ("reg_rdata", "band", "fine", "dcdl_coarse", "dcdl_fine", "pg_width", "en_short", "en_pd",
           "repinj_stretch", "bbpd_sel", "div_n", "enable", "settle", "lock", "lol", "cal_fail")
CODES = ("band", "fine", "dcdl_coarse", "dcdl_fine", "en_short", "en_pd", "repinj_stretch", "bbpd_sel", "div_n")


def load_tables(path, corner=None):
    """One corner's tables from a Tables JSON file, or from a file holding several under 'tables'."""
    data = json.loads(Path(path).read_text())
    if "tables" in data:
        entries = data["tables"]
        if corner is None:
            if len(entries) != 1:
                raise ValueError(f"{path} holds {sorted(entries)}; name the corner")
            corner = next(iter(entries))
        return Tables(**entries[corner])
    return Tables.from_json(path)


def scaled_dco(tables, factor):
    table = tables.dco_hz
    if isinstance(table, dict):
        scaled = {"f0": [f * factor for f in table["f0"]], "slope": [s * factor for s in table["slope"]]}
    else:
        scaled = [[f * factor for f in row] for row in table]
    return dataclasses.replace(tables, dco_hz=scaled)


def case_tables(case):
    tables = load_tables(ROOT / case["tables"], case.get("corner"))
    if case.get("dco_scale", 1.0) != 1.0:
        tables = scaled_dco(tables, case["dco_scale"])
    changes = {}
    for name, value in case.get("add_ps", {}).items():
        changes[name] = getattr(tables, name) + value
    for name, value in case.get("set_ps", {}).items():
        changes[name] = value
    return dataclasses.replace(tables, **changes) if changes else tables


def expected_residual(tables, n, mode):
    """Frequency error that the mode settles to: none at the optimal edge, while in the fallback mode the
    tracked edge carries the pulse's shift delta of the first edge, which the FTL spreads over T_ref."""
    if mode != "fallback":
        return 0.0
    plant_delta = Plant(tables, n, noise_ps=0.0).delta(0.0)
    return -plant_delta / (1e12 / tables.f_ref_hz)


def preset_codes(tables, n, error_pct):
    """Band and fine code nearest N f_ref, then the fine code moved by error_pct."""
    target = n * tables.f_ref_hz
    best = None
    for band in range(16):
        for fine in range(256):
            error = tables.f_dco(band, fine) / target - 1.0
            score = abs(error) + (0.01 if not 40 <= fine <= 215 else 0.0)
            if best is None or score < best[0]:
                best = (score, band, fine)
    _, band, fine = best
    wanted = target * (1.0 + error_pct / 100.0)
    fine = min(range(256), key=lambda code: abs(tables.f_dco(band, code) - wanted))
    return band, fine


def split_code(tables, delay_ps):
    """DCDL code whose refd lies nearest delay_ps, the fine code kept between 8 and 55."""
    best = None
    for coarse in range(32):
        for fine in range(8, 56):
            distance = abs(tables.refd_ps(coarse, fine) - delay_ps)
            if best is None or distance < best[0]:
                best = (distance, coarse, fine)
    return best[1], best[2]


class Loop:
    """Clock, register port, divider and plant around the controller."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.n = case["n"]
        self.mode = 1 if case["mode"] == "fallback" else 0
        self.tables = case_tables(case)
        self.plant = Plant(self.tables, self.n, seed=case.get("seed", 1), noise_ps=case.get("noise_ps", 2.0),
                           start_error_ps=case.get("start_error_ps"))
        self.rng = random.Random(case.get("seed", 1) + 1000)
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.time = 0.0          # ps from the case start, at the current reference edge
        self.cycle = 0
        self.pending = []        # (time, name, value) in ps from the case start
        self.register_write = None
        self.unknowns = 0
        self.fb_count = case.get("divider_phase", 0)
        self.divider_delay = DIVIDER_DELAY_PS
        self.divider_jitter = 0.0
        self.band_offset = 0
        self.last = {}
        self.outcome = None
        self.align_divider = False   # next rising edge of the divider on the next reference edge
        self.settle_trace = []       # (cycle, enable, settle, state, count gap) at every edge

    # clock edges and scheduled events
    async def wait_until(self, target):
        now = self.time + self.offset
        if round(target - now) >= 1:
            await Timer(round(target - now), "ps")
            self.offset = target - self.time

    def schedule(self, when, name, value):
        self.pending.append((when, name, value))

    async def run_events(self, until):
        self.pending.sort(key=lambda event: event[0])
        while self.pending and self.pending[0][0] < until:
            when, name, value = self.pending.pop(0)
            await self.wait_until(when)
            getattr(self.dut, name).value = value

    async def step(self):
        """One reference cycle: rising edge, outputs read, plant stepped, events, falling edge."""
        self.offset = 0.0
        self.dut.clk_ref.value = 1
        await Timer(1, "ps")
        self.offset = 1.0
        values = self.read_outputs()
        self.last = values
        if values is not None:
            self.settle_trace.append((self.cycle, values["enable"], values["settle"], self.inner("state"),
                                      self.inner("counter.gap_left")))
            self.plant_cycle(values)
        await self.run_events(self.time + HALF_PS)
        await self.wait_until(self.time + HALF_PS)
        self.dut.clk_ref.value = 0
        if self.register_write is not None:
            address, data = self.register_write
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = 1
            self.register_write = None
        else:
            self.dut.reg_we.value = 0
        await self.run_events(self.time + T_REF_PS)
        await self.wait_until(self.time + T_REF_PS)
        self.time += T_REF_PS
        self.cycle += 1

    def read_outputs(self):
        values = {}
        bad = 0
        for name, handle in self.handles.items():
            value = handle.value
            if not value.is_resolvable:
                bad += sum(1 for bit in str(value) if bit not in "01")
                continue
            values[name] = int(value)
        if bad:
            self.unknowns += bad
            return None
        return values

    def plant_cycle(self, values):
        codes = {name: values[name] for name in CODES}
        if self.band_offset:
            codes["band"] = max(0, min(15, codes["band"] + self.band_offset))
        if codes["div_n"] != N_CODES[self.n]:
            self.outcome = None
            return
        self.outcome = self.plant.cycle(codes)

        # detector output at its decision instant
        decision = self.tables.refd_ps(codes["dcdl_coarse"], codes["dcdl_fine"]) + self.tables.bbpd_offset_ps
        decision = min(max(decision, 20.0), T_REF_PS - 200.0)
        self.schedule(self.time + decision, "early", int(self.outcome.early))

        # divider: one rising edge every N fb edges, falling N/2 edges later
        if not values["enable"]:
            return
        if self.align_divider and self.outcome.fb_edges_ps:
            last = len(self.outcome.fb_edges_ps) - 1
            self.fb_count = (self.fb_count // self.n + 1) * self.n - last
            self.divider_delay = T_REF_PS - self.outcome.fb_edges_ps[last]
            self.divider_jitter = 20.0
            self.align_divider = False
        for edge in self.outcome.fb_edges_ps:
            position = self.fb_count % self.n
            jitter = self.rng.uniform(-self.divider_jitter, self.divider_jitter) if self.divider_jitter else 0.0
            when = self.time + edge + self.divider_delay + jitter
            if position == 0:
                self.schedule(when, "clk_div", 1)
            elif position == self.n // 2:
                self.schedule(when, "clk_div", 0)
            self.fb_count += 1

    async def cycles(self, count):
        for _ in range(count):
            await self.step()

    async def write(self, address, data):
        self.register_write = (address, data)
        await self.step()
        await self.step()

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.clk_div.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        await self.cycles(3)
        dut.rst_n.value = 1
        await self.cycles(3)

    def inner(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        return int(handle.value)

    # the edge refd is meant to track in this mode, from this cycle's fb edges
    def tracked_edge(self):
        if self.outcome is None or not self.outcome.fb_edges_ps:
            return None
        edges = self.outcome.fb_edges_ps
        nominal = self.tables.refi_ps + self.tables.fb_ps
        index = min(range(len(edges)), key=lambda i: abs(edges[i] - nominal))
        index += 1 if self.mode else -1
        if not 0 <= index < len(edges):
            return None
        return edges[index]

    def decision_error(self, reference):
        decision = self.tables.refd_ps(self.last["dcdl_coarse"], self.last["dcdl_fine"]) + self.tables.bbpd_offset_ps
        return decision - reference


async def run_case(dut, case):
    loop = Loop(dut, case)
    await loop.reset()
    tables, n = loop.tables, loop.n
    result = {"name": case["name"], "checks": {}, "figures": {}}
    checks, figures = result["checks"], result["figures"]

    # registers: LOOP, PRESET, codes, CTRL, then CTRL with start
    n_select = N_CODES[n]
    residual = expected_residual(tables, n, case["mode"])
    band, fine = preset_codes(tables, n, case.get("error_pct", 0.0) + 100 * residual)
    preload = case["start"] == "preload"
    if preload:
        t_out = 1e12 / (n * tables.f_ref_hz)
        nominal = tables.refi_ps + tables.fb_ps + (t_out if loop.mode else -t_out)
        coarse, dcdl_fine = split_code(tables, nominal - tables.bbpd_offset_ps + case.get("phase_ps", 0.0))
    else:
        coarse, dcdl_fine = case.get("dcdl_preset", (16, 32))
    gate_log2 = case.get("gate_log2", 2)
    ctrl = 1 | (loop.mode << 1) | (n_select << 2) | (int(case.get("auto_relock", 1)) << 4)
    await loop.write(1, gate_log2 | (4 << 3) | (2 << 7))
    await loop.write(2, int(preload))
    await loop.write(3, (fine << 4) | band)
    await loop.write(4, (dcdl_fine << 5) | coarse)
    await loop.write(0, ctrl)
    await loop.cycles(case.get("settle_cycles", 5))
    loop.register_write = (0, ctrl | (1 << 5))
    await loop.step()
    started = loop.cycle

    expect = case["expect"]
    limit = case["max_cycles"]
    hold = case.get("hold_cycles", 400)
    lock_cycle = None
    fail_cycle = None
    acquired_error = None
    acquired_codes = None
    flips = 0
    lol_seen = False
    drift = case.get("drift")
    base_delay = tables.refi_ps
    base_pulse = tables.pulse_ps
    disturb = case.get("disturb")
    disturbed_cycle = None
    relock_cycle = None
    lol_cycle = None
    held = []           # (frequency error, decision error, tracked edge nearest) in held clean cycles
    skipped_recent = [True, True]
    state_previous = None
    stop_cycle = None
    coarse_moves = set()
    calibration_errors = []
    kept_before = False
    flip_cycles = []
    lock_cycles = []
    tracked = False
    reacquired_cycle = None
    dll_run_locked = 0
    slips = case.get("slips")
    runaway = case.get("runaway")
    phase_step = case.get("phase_step")
    gate_change = case.get("gate_change")
    stress_cycle = None
    gate_changed_cycle = None
    injected_run = 0
    longest_injected_run = 0
    trace = open(os.environ["AGORIA_TRACE"], "w") if os.environ.get("AGORIA_TRACE") else None

    while loop.cycle - started < limit:
        await loop.step()
        values = loop.last
        if values is None:
            continue
        elapsed = loop.cycle - started
        state = loop.inner("state")
        if trace and loop.outcome is not None:
            trace.write(f"{elapsed} {state} {loop.inner('status_state')} {values['band']} {values['fine']} "
                        f"{values['dcdl_coarse']} {values['dcdl_fine']} {values['en_short']} {values['bbpd_sel']} "
                        f"{int(loop.outcome.early)} {loop.outcome.error_ps:.1f} {int(loop.outcome.flipped)} "
                        f"{values['lock']}\n")

        # calibrated code held on the injected edge
        keeping = state == STATE_CALIBRATE and loop.inner("calibrate.phase") == 2 and loop.inner("calibrate.stage") == 3
        entered_keep = keeping and not kept_before
        kept_before = keeping
        if entered_keep and loop.outcome is not None and loop.outcome.fb_edges_ps:
            nominal = tables.refi_ps + tables.fb_ps
            injected_edge = min(loop.outcome.fb_edges_ps, key=lambda edge: abs(edge - nominal))
            calibration_errors.append(loop.decision_error(injected_edge))
            if case.get("keep_shift_ps") and len(calibration_errors) == 1:
                shift_kept_code(loop, case["keep_shift_ps"])

        if state_previous == STATE_ACQUIRE and state == STATE_CALIBRATE and acquired_error is None:
            acquired_error = tables.f_dco(values["band"], values["fine"]) / (n * tables.f_ref_hz) - 1.0
            acquired_codes = [values["band"], values["fine"]]
        if case.get("divider_on_sampling_edge") and state == STATE_TRACK and state_previous != STATE_TRACK:
            place_divider_on_sampling_edge(loop)
        # the divider edge that an acquisition window's start samples: the next cycle's last edge, which
        # lands on the reference edge after it, three edges before the start is taken
        if (case.get("divider_on_acquisition_edge") and state == STATE_ACQUIRE
                and loop.inner("counter.gap_left") == 5):
            loop.align_divider = True
        state_previous = state

        settled = disturbed_cycle is None or relock_cycle is not None
        if state == STATE_TRACK and settled and loop.outcome is not None and loop.outcome.flipped:
            flips += 1
        if values["lol"]:
            if not lol_seen:
                lol_cycle = elapsed
            lol_seen = True
        if values["lock"]:
            dll_run_locked = max(dll_run_locked, loop.inner("lock_detector.dll_run"))

        # a slipping ring: every flip and every locked cycle, then the lock after acquisition restarts
        if expect == "no_false_lock":
            if state == STATE_TRACK and loop.outcome is not None and loop.outcome.flipped:
                flip_cycles.append(elapsed)
            if values["lock"]:
                lock_cycles.append(elapsed)
            tracked = tracked or state == STATE_TRACK
            if tracked and state == STATE_ACQUIRE and reacquired_cycle is None:
                reacquired_cycle = elapsed
            if reacquired_cycle is not None and values["lock"] and lock_cycle is None:
                lock_cycle = elapsed
                stop_cycle = elapsed + hold
            if stop_cycle is not None and elapsed >= stop_cycle:
                break
            continue

        if expect in ("cal_fail", "range_fail"):
            flag = values["cal_fail"] if expect == "cal_fail" else loop.inner("range_fail")
            if flag and fail_cycle is None:
                fail_cycle = elapsed
                stop_cycle = elapsed + 40
            if stop_cycle is not None and elapsed >= stop_cycle:
                break
            continue

        if state == STATE_STOPPED:
            figures["stopped"] = "cal_fail" if values["cal_fail"] else "range_fail"
            break

        if values["lock"] and lock_cycle is None:
            lock_cycle = elapsed
            stop_cycle = elapsed + hold + (case.get("disturb_after", 0) if disturb else 0)
            if drift:
                stop_cycle += drift["cycles"]

        # 100 C of drift after lock: the injection and the ring's edges move against refd, the
        # pulse's start with the injection instant
        if drift and lock_cycle is not None:
            ramp = elapsed - lock_cycle - hold // 2
            if 0 <= ramp <= drift["cycles"]:
                moved = base_delay + drift["total_ps"] * ramp / drift["cycles"] - tables.refi_ps
                tables.refi_ps += moved
                tables.pulse_ps += moved
            coarse_moves.add(values["dcdl_coarse"])

        # disturbance: the ring jumps by band steps, then relocks
        if disturb and lock_cycle is not None and disturbed_cycle is None and elapsed >= lock_cycle + case["disturb_after"]:
            loop.band_offset = disturb
            disturbed_cycle = elapsed
            stop_cycle = None
        if disturbed_cycle is not None and relock_cycle is None and lol_seen and values["lock"]:
            relock_cycle = elapsed
            stop_cycle = elapsed + hold

        # steady slips: the divider loses or gains one ring edge every few cycles
        if slips and lock_cycle is not None and elapsed >= lock_cycle + slips["after"]:
            stress_cycle = elapsed if stress_cycle is None else stress_cycle
            if (elapsed - stress_cycle) % slips["every"] == 0:
                loop.fb_count += slips["sign"]

        # reference phase step: the reference moves later, so the ring's edges start early against it
        if phase_step and lock_cycle is not None and elapsed == lock_cycle + phase_step["after"]:
            loop.plant.next_edge -= phase_step["ps"]
            loop.plant.fb_edges = [edge - phase_step["ps"] for edge in loop.plant.fb_edges]

        # the injection and the ring run away from refd faster than the delay loop can follow
        if runaway and lock_cycle is not None and elapsed >= lock_cycle + runaway["after"]:
            stress_cycle = elapsed if stress_cycle is None else stress_cycle
            moved = runaway["ps_per_cycle"] * (elapsed - stress_cycle)
            tables.refi_ps = base_delay + moved
            tables.pulse_ps = base_pulse + moved
        if case.get("loss_within") is not None and lol_cycle is not None and stop_cycle is not None:
            stop_cycle = min(stop_cycle, lol_cycle + 20)

        # gate lowered in tracking while the slot counter is past the new gate's last slot
        if (gate_change and lock_cycle is not None and gate_changed_cycle is None
                and elapsed >= lock_cycle + gate_change["after"] and loop.inner("track.slot") == gate_change["at_slot"]):
            loop.register_write = (1, gate_change["gate_log2"] | (4 << 3) | (2 << 7))
            gate_changed_cycle = elapsed + 2
        if gate_changed_cycle is not None and elapsed >= gate_changed_cycle:
            injected_run = injected_run + 1 if values["en_short"] else 0
            longest_injected_run = max(longest_injected_run, injected_run)

        in_hold = lock_cycle is not None and (disturbed_cycle is None or relock_cycle is not None)
        in_hold = in_hold and not (case.get("loss_within") is not None and stress_cycle is not None)
        # the tracked edge carries the skip's error in the two cycles after it (and, in the fallback
        # mode, in the skipped cycle itself)
        injected = bool(values["en_short"])
        clean = not any(skipped_recent) and (injected or not loop.mode)
        skipped_recent = [not injected, skipped_recent[0]]
        if in_hold and clean and state == STATE_TRACK:
            edge = loop.tracked_edge()
            band = max(0, min(15, values["band"] + loop.band_offset))
            error = tables.f_dco(band, values["fine"]) / (n * tables.f_ref_hz) - 1.0 - residual
            if edge is not None:
                decision = loop.decision_error(edge)
                nearest = min(loop.outcome.fb_edges_ps, key=lambda e: abs(loop.decision_error(e)))
                held.append((error, decision, nearest == edge))
            else:
                held.append((error, None, False))

        if stop_cycle is not None and elapsed >= stop_cycle:
            break

    # checks
    settle_checks(loop, started, preload, checks, figures)
    figures["cycles"] = loop.cycle - started
    figures["dll_run_locked"] = dll_run_locked
    checks["no unknown output"] = loop.unknowns == 0
    figures["unknown_bits"] = loop.unknowns
    if expect in ("cal_fail", "range_fail"):
        final = loop.last or {}
        checks[f"{expect} raised"] = fail_cycle is not None
        checks["stopped with injection off"] = (loop.inner("state") == STATE_STOPPED and not final.get("en_short")
                                                and not final.get("en_pd") and not final.get("lock"))
        other = loop.inner("range_fail") if expect == "cal_fail" else final.get("cal_fail", 1)
        checks["no other failure flag"] = not other
        figures["fail_us"] = fail_cycle / 100.0 if fail_cycle is not None else None
        return result

    if expect == "no_false_lock":
        near = FALSE_LOCK_SPAN_CYCLES
        checks["the ring flipped before it locked"] = bool(flip_cycles)
        checks["no lock within 2 us of a flip"] = not any(
            bisect.bisect_right(flip_cycles, cycle + near) > bisect.bisect_left(flip_cycles, cycle - near)
            for cycle in lock_cycles)
        checks["the slip restarted acquisition"] = reacquired_cycle is not None
        checks["lock declared after acquisition"] = lock_cycle is not None
        checks["no flip once locked"] = lock_cycle is not None and all(cycle < lock_cycle for cycle in flip_cycles)
        figures["flips"] = len(flip_cycles)
        figures["first_lock_us"] = lock_cycles[0] / 100.0 if lock_cycles else None
        figures["reacquire_us"] = reacquired_cycle / 100.0 if reacquired_cycle is not None else None
        figures["lock_time_us"] = lock_cycle / 100.0 if lock_cycle is not None else None
        return result

    if case["start"] == "cold":
        checks["calibration ends on the injected edge within 15 ps"] = (
            bool(calibration_errors) and max(abs(error) for error in calibration_errors) <= 15.0)
        if calibration_errors:
            figures["calibration_error_ps"] = round(max(calibration_errors, key=abs), 2)
    checks["lock declared"] = lock_cycle is not None
    figures["lock_time_us"] = lock_cycle / 100.0 if lock_cycle is not None else None
    checks["no calibration or range failure"] = not values_flag(loop, "cal_fail") and not loop.inner("range_fail")
    checks["ring stayed on its rising edge"] = flips == 0
    figures["flips"] = flips
    if acquired_error is not None:
        figures["acquired_error_pct"] = round(100 * acquired_error, 4)
        figures["acquired_codes"] = acquired_codes
    if case.get("expect_band") is not None:
        checks["acquired in the expected band"] = acquired_error is not None and acquired_codes[0] == case["expect_band"]
    if case.get("acquired_limit_pct") is not None:
        checks["acquisition residual within limit"] = (acquired_error is not None
                                                       and abs(100 * acquired_error) <= case["acquired_limit_pct"])
    if disturb:
        checks["loss of lock raised"] = lol_cycle is not None and disturbed_cycle is not None and lol_cycle >= disturbed_cycle
        checks["relocked"] = relock_cycle is not None
        figures["relock_us"] = (relock_cycle - disturbed_cycle) / 100.0 if relock_cycle is not None else None
    elif case.get("loss_within") is not None:
        raised = lol_cycle is not None and stress_cycle is not None and lol_cycle >= stress_cycle
        checks["loss of lock raised"] = raised
        checks[f"loss of lock within {case['loss_within']} cycles"] = (
            raised and lol_cycle - stress_cycle <= case["loss_within"])
        figures["loss_after_cycles"] = lol_cycle - stress_cycle if raised else None
    else:
        checks["no loss of lock"] = not lol_seen
    if drift:
        if drift.get("carry", True):
            checks["drift moved the coarse code"] = len(coarse_moves) > 1
        figures["coarse_codes"] = sorted(coarse_moves)
    if gate_change:
        last_slot = 2 ** gate_change["gate_log2"] - 1
        checks["gate changed in tracking"] = gate_changed_cycle is not None
        checks["no run of injected cycles past the new gate"] = (gate_changed_cycle is not None
                                                               and longest_injected_run <= last_slot)
        figures["longest_injected_run"] = longest_injected_run

    if loop.last:
        figures["dcdl_code"] = [loop.last["dcdl_coarse"], loop.last["dcdl_fine"]]
    measured = [entry for entry in held if entry[1] is not None]
    checks["held long enough"] = len(held) >= case.get("min_held", 50)
    if measured:
        mean_error = statistics.fmean(entry[0] for entry in held)
        decisions = [entry[1] for entry in measured]
        figures["frequency_error_pct"] = round(100 * (mean_error + residual), 4)
        figures["expected_residual_pct"] = round(100 * residual, 4)
        figures["decision_median_ps"] = round(statistics.median(decisions), 2)
        figures["decision_worst_ps"] = round(max(decisions, key=abs), 2)
        checks["tracked edge chosen (S2)"] = all(entry[2] for entry in measured) and len(measured) == len(held)
        # In the fallback mode the pulse's shift of the first edge lands on the tracked edge or on the
        # injected one, depending on the sign of the ring's error, so the residual lies between 0 and r.
        if loop.mode == 0:
            low, high = -0.0005, 0.0005
        else:
            low, high = min(0.0, -residual) - 0.001, max(0.0, -residual) + 0.001
        checks["frequency error within the mode's residual"] = low <= mean_error <= high
        checks["refd on the tracked edge within 15 ps (median)"] = abs(statistics.median(decisions)) <= 15.0
    else:
        checks["tracked edge chosen (S2)"] = False
    return result


def settle_checks(loop, started, preload, checks, figures):
    """The DCO's filter bypass: high from enable through start-up, open well before the first count,
    and low while the analog side is off, from a preloaded start and once acquisition begins."""
    trace = loop.settle_trace
    after = [entry for entry in trace if entry[0] >= started]
    checks["settle low while the analog side is off"] = all(not settle for _, enable, settle, _, _ in trace
                                                            if not enable)
    enabled = [entry for entry in trace if entry[0] < started and entry[1]]
    checks["settle high from enable to the start"] = bool(enabled) and all(entry[2] for entry in enabled)
    checks["settle low after start-up"] = bool(after) and not any(
        settle for _, _, settle, state, _ in after if state not in (STATE_IDLE, STATE_STARTUP))
    if preload:
        primed = [entry for entry in after if entry[3] == STATE_PRIME]
        checks["settle low from a preloaded start"] = bool(primed) and not any(
            entry[2] for entry in after[next(i for i, e in enumerate(after) if e[3] != STATE_IDLE):])
        return

    # cold start: settle held from the start to a few cycles before acquisition
    begin = next((i for i, entry in enumerate(after) if entry[3] == STATE_STARTUP), None)
    acquire = next((i for i, entry in enumerate(after) if entry[3] == STATE_ACQUIRE), None)
    if begin is None or acquire is None:
        checks["settle high through start-up"] = False
        checks["bypass open before the first count"] = False
        return
    fall = next((i for i in range(begin, len(after)) if not after[i][2]), None)
    opened = next((i for i in range(acquire, len(after)) if after[i][3] == STATE_ACQUIRE and after[i][4] == 0),
                  None)
    checks["settle high through start-up"] = (fall is not None and acquire - SETTLE_EARLY_CYCLES <= fall <= acquire
                                              and all(entry[2] for entry in after[begin:fall]))
    lead = None if fall is None or opened is None else after[opened][0] - SYNC_LAG_CYCLES - after[fall][0]
    checks["bypass open before the first count"] = lead is not None and lead >= SETTLE_CLEAR_CYCLES
    figures["startup_us"] = (after[acquire][0] - after[begin][0]) / 100.0
    figures["settle_lead_cycles"] = lead


def values_flag(loop, name):
    return bool(loop.last.get(name)) if loop.last else True


def shift_kept_code(loop, shift_ps):
    """Moves the calibrated fine code by about shift_ps, so that the search starts off the injected edge."""
    coarse, fine = loop.last["dcdl_coarse"], loop.last["dcdl_fine"]
    step = loop.tables.refd_ps(coarse, 32) - loop.tables.refd_ps(coarse, 31)
    moved = max(0, min(63, fine + round(shift_ps / step)))
    loop.dut.dcdl_code.fine.value = moved


def place_divider_on_sampling_edge(loop):
    """Move the divider so that its rising edge falls on the reference edge, with +-20 ps jitter."""
    edges = loop.outcome.fb_edges_ps if loop.outcome else []
    if not edges:
        return
    last = len(edges) - 1
    loop.fb_count = (loop.fb_count // loop.n + 1) * loop.n - last
    loop.divider_delay = T_REF_PS - edges[last]
    loop.divider_jitter = 20.0


@cocotb.test()
async def closed_loop(dut):
    cases = json.loads(Path(os.environ["AGORIA_CASES"]).read_text())
    results_path = Path(os.environ["AGORIA_RESULTS"])
    results = []
    for case in cases:
        dut._log.info("case %s", case["name"])
        result = await run_case(dut, case)
        results.append(result)
        results_path.write_text(json.dumps(results, indent=1) + "\n")
