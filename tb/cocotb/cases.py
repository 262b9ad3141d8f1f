"""Cases of the logic bench around the loop model."""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89")
MISSES = ROOT / "tb" / "known_misses.txt"

COLD_CYCLES = 8000      # 80 us, twice the specification's lock time
PRELOAD_CYCLES = 3000


def corner_tables(corner):
    """The model bench's tables for the corner, typed in from its block runs."""
    return {"tables": f"tests/cases/plant_{corner}.json"}


def cold_start_case(tables, n, mode, corner=None, seed=1):
    case = {"name": f"cold start {mode} N={n}", "tables": str(Path(tables).resolve()), "n": n, "mode": mode,
            "start": "cold", "expect": "lock", "max_cycles": COLD_CYCLES, "hold_cycles": 300, "seed": seed}
    if corner:
        case["corner"] = corner
    return case


def cold(corner, n, mode, name=None, **extra):
    case = {"name": name or f"cold start {corner} N={n} {mode}", **corner_tables(corner), "n": n, "mode": mode,
            "start": "cold", "expect": "lock", "max_cycles": COLD_CYCLES, "hold_cycles": 300, "seed": n}
    case.update(extra)
    return case


def preload(corner, n, mode, name, **extra):
    case = {"name": name, **corner_tables(corner), "n": n, "mode": mode, "start": "preload", "expect": "lock",
            "max_cycles": PRELOAD_CYCLES, "hold_cycles": 400, "seed": 3}
    case.update(extra)
    return case


def end_band_scales(corner):
    """Scales of the corner's DCO ladder that put N = 8 at band 15's fine code 40 and N = 12 at band 0's
    fine code 215, and each 30 codes past the end of that band's fine range."""
    data = json.loads((ROOT / corner_tables(corner)["tables"]).read_text())["dco_hz"]

    def frequency(band, fine):
        return data["f0"][band] + data["slope"][band] * fine

    return {"inside_15": 8e8 / frequency(15, 40), "inside_0": 1.2e9 / frequency(0, 215),
            "past_15": 8e8 / frequency(15, -30), "past_0": 1.2e9 / frequency(0, 285)}


def bench_cases(subset="full"):
    cases = []
    dcdl_presets = [(0, 0), (16, 32), (31, 63)]

    # cold start at every corner, N and mode; the DCDL starts from codes 0, 16 and 31 in turn (R6)
    for index, (corner, n, mode) in enumerate((c, n, m) for c in CORNERS for n in (8, 10, 12)
                                              for m in ("optimal", "fallback")):
        preset = dcdl_presets[index % 3]
        cases.append(cold(corner, n, mode, dcdl_preset=preset, acquired_limit_pct=0.25,
                          name=f"cold start {corner} N={n} {mode}, DCDL from code {preset[0]}"))

    tt = CORNERS[0]

    # calibration and band search that cannot succeed
    cases.append(cold(tt, 10, "optimal", name="cal_fail: repinj after the DCDL's range", expect="cal_fail",
                      set_ps={"replica_ps": 9000.0}))
    cases.append(cold(tt, 10, "optimal", name="cal_fail: repinj before DCDL code 0", expect="cal_fail",
                      set_ps={"replica_ps": -2900.0}))
    cases.append(cold(tt, 10, "optimal", name="range_fail: DCO too slow for every band", expect="range_fail",
                      dco_scale=0.5))
    cases.append(cold(tt, 10, "optimal", name="range_fail: DCO too fast for every band", expect="range_fail",
                      dco_scale=1.6))

    # the end bands: a target inside band 15's or band 0's fine range locks there, one past it by about 30
    # fine codes stops with range_fail (scales on the typical corner's ladder)
    end_scales = end_band_scales(tt)
    cases.append(cold(tt, 8, "optimal", name="end band: N = 8 inside band 15's fine range",
                      dco_scale=end_scales["inside_15"], expect_band=15, acquired_limit_pct=0.25))
    cases.append(cold(tt, 12, "optimal", name="end band: N = 12 inside band 0's fine range",
                      dco_scale=end_scales["inside_0"], expect_band=0, acquired_limit_pct=0.25))
    cases.append(cold(tt, 8, "optimal", name="range_fail: N = 8 below band 15's fine range", expect="range_fail",
                      dco_scale=end_scales["past_15"]))
    cases.append(cold(tt, 12, "optimal", name="range_fail: N = 12 above band 0's fine range", expect="range_fail",
                      dco_scale=end_scales["past_0"]))

    # loss of lock and relock after the ring jumps one band
    for mode in ("optimal", "fallback"):
        cases.append(cold(tt, 10, mode, name=f"loss of lock and relock, {mode}", disturb=1, disturb_after=200,
                          max_cycles=2 * COLD_CYCLES))

    # S1: divider edge on the sampling edge for 30 count windows, then at the start of every acquisition count
    cases.append(cold(tt, 10, "optimal", name="S1 divider edge on the sampling edge", divider_on_sampling_edge=True,
                      hold_cycles=2000))
    for corner, n in ((tt, 12), (CORNERS[2], 8)):
        cases.append(cold(corner, n, "optimal", name=f"S1 divider edge on the sampling edge in acquisition, {corner} N={n}",
                          divider_on_acquisition_edge=True, acquired_limit_pct=0.25))

    # L24: steady slips after lock, two a 64-cycle window at N = 12, so a count reads one low or high in six
    # windows. The divider loses or gains the edges while the ring stays locked, as a slipping ring looks to
    # the lock detector once its decisions alternate. Two lost counts take up to 13 windows.
    for sign, verb in ((-1, "loses"), (1, "gains")):
        cases.append(preload(tt, 12, "optimal", f"L24 steady slips after lock, the divider {verb} an edge every 32 cycles",
                             slips={"sign": sign, "every": 32, "after": 300}, loss_within=13 * 64, hold_cycles=1500))

    # L24: the edge runs away from refd at 1 ps a cycle, faster than the delay loop's fine gear follows,
    # so its decisions run one way until refd would settle on the next edge
    for rate in (1.0, -1.0):
        cases.append(preload(tt, 12, "optimal", f"L24 edge runs away from refd at {rate:+g} ps a cycle after lock",
                             runaway={"ps_per_cycle": rate, "after": 300}, loss_within=400, hold_cycles=1100))

    # the loop bench's 100 ps reference phase step after lock, pulled in without loss of lock
    for corner, n in ((tt, 12), (CORNERS[2], 8)):
        for step in (100.0, -100.0):
            cases.append(preload(corner, n, "optimal", f"reference phase step of {step:+.0f} ps after lock, {corner} N={n}",
                                 phase_step={"ps": step, "after": 300}, hold_cycles=800))

    # L24: gate lowered from 16 to 4 in tracking, with the slot counter past the new gate's last slot
    cases.append(preload(tt, 12, "optimal", "L24 gate lowered from 16 to 4 in tracking", gate_log2=4,
                         gate_change={"gate_log2": 2, "at_slot": 9, "after": 100}, hold_cycles=800))

    # S4: true frequency between count boundaries, over starting phases of the ring and the divider, at every
    # corner and N; both divider phases at each step at tt and N = 12, one in turn elsewhere
    for corner in CORNERS:
        for n in (8, 10, 12):
            for step in range(4):
                scale = 1.0 + 0.0006 * step + 0.00013
                where = (corner, n) == (tt, 12)
                for phase in (0, 6) if where else ((0, 6)[step % 2],):
                    name = f"S4 frequency x{scale:.5f}, divider phase {phase}" + ("" if where else f", {corner} N={n}")
                    cases.append(cold(corner, n, "optimal", name=name, dco_scale=scale, divider_phase=phase,
                                      start_error_ps=-120.0 + 40 * step, acquired_limit_pct=0.25, seed=20 + step))

    # R4: +-1 % at N = 12 with the fast corner's delay line
    ff = CORNERS[2]
    for error in (1.0, -1.0, 0.4, -0.4):
        cases.append(preload(ff, 12, "optimal", f"R4 preload {error:+g} % at N=12, {ff}", error_pct=error))

    # R4 and L23: 100 C of delay drift after lock at N = 8, where the tracked edge lies nearest an end of
    # the delay line, at every corner and in both modes. -190 ps is a lock made hot and then cooled. A slow
    # corner's coarse step (220 ps) is longer than the drift, so there the fine stage may take it alone.
    for corner in CORNERS:
        for mode in ("optimal", "fallback"):
            for drift in (190.0, -190.0):
                label = "" if mode == "optimal" else "fallback, "
                cases.append(preload(corner, 8, mode,
                                     f"R4 drift of the edge by {drift:+.0f} ps after lock at N=8, {label}{corner}",
                                     drift={"total_ps": drift, "cycles": 2000, "carry": corner != CORNERS[1]},
                                     hold_cycles=600))

    # a ring that slips between its edges is never declared locked; the lost count restarts acquisition
    # (at -0.8 % the typical corner's ring slips one period in 16 cycles, the slowest slip met)
    # The model read over the whole period holds the ring at these three preloads, so their flips no
    # longer come (listed misses); the last three lie beyond the injection's measured lock range.
    for corner, error in ((ff, -1.0), (ff, 1.5), (CORNERS[0], -0.8), (ff, -2.0), (ff, 2.5), (CORNERS[0], -1.5)):
        cases.append(preload(corner, 12, "optimal", f"false lock: preload {error:+g} % at N=12, {corner}, no lock "
                             "while the ring flips", error_pct=error, expect="no_false_lock", max_cycles=4500,
                             hold_cycles=300))

    # R6: search started +-15 ps from the injected edge, in both modes; the detector's offset moved by +-15 ps
    for mode in ("optimal", "fallback"):
        for shift in (15.0, -15.0):
            cases.append(cold(tt, 12, mode, name=f"R6 search started {shift:+.0f} ps from the injected edge, {mode}",
                              keep_shift_ps=shift))
    for offset in (15.0, -15.0):
        cases.append(cold(tt, 12, "optimal", name=f"detector offset moved by {offset:+.0f} ps",
                          add_ps={"bbpd_offset_ps": offset}))

    # R12: replica at the ends of its T_out/4 window
    for n in (8, 12):
        quarter = 1e12 / (n * 100e6) / 4
        for sign in (1, -1):
            cases.append(cold(tt, n, "optimal", name=f"R12 replica {sign * 0.9:+.1f} T_out/4 from the ring's edge, N={n}",
                              set_ps={"replica_ps": sign * 0.9 * quarter}))

    # R1: +-0.3 % in both modes from a preloaded start
    for mode in ("optimal", "fallback"):
        for error in (0.3, -0.3):
            cases.append(preload(tt, 10, mode, f"R1 preload {error:+.1f} % {mode}", error_pct=error,
                                 phase_ps=100.0 if error > 0 else -100.0))
        cases[-1]["pair_with"] = cases[-2]["name"]
        cases[-1]["pair_name"] = f"R1 preload +-0.3 % {mode}, both starts end together"

    if subset == "quick":
        keep = ("cold start tt_025C_1v80 N=12 optimal", "cold start tt_025C_1v80 N=8 fallback",
                "cal_fail: repinj after", "range_fail: DCO too slow", "end band: N = 8", "R1 preload +0.3 % optimal",
                "R1 preload -0.3 % fallback", "L24 gate lowered", "L24 edge runs away from refd at +1")
        cases = [case for case in cases if case["name"].startswith(keep)]

    tables_used = {}
    for case in cases:
        corner = case.get("corner") or Path(case["tables"]).stem.removeprefix("plant_")
        tables_used.setdefault(corner, case["tables"])
    return cases, tables_used


def known_misses():
    """Cases that fail today, each with its reason: NAME | REASON a line."""
    misses = {}
    if not MISSES.exists():
        return misses
    for line in MISSES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, separator, reason = line.partition("|")
        if not separator or not reason.strip():
            raise ValueError(f"{MISSES}: expected 'case | reason' in {line!r}")
        misses[name.strip()] = reason.strip()
    return misses
