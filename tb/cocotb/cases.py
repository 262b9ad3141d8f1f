"""Cases of the logic bench around the loop model."""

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

    # loss of lock and relock after the ring jumps one band
    for mode in ("optimal", "fallback"):
        cases.append(cold(tt, 10, mode, name=f"loss of lock and relock, {mode}", disturb=1, disturb_after=200,
                          max_cycles=2 * COLD_CYCLES))

    # S1: divider edge on the sampling edge for 30 count windows
    cases.append(cold(tt, 10, "optimal", name="S1 divider edge on the sampling edge", divider_on_sampling_edge=True,
                      hold_cycles=2000))

    # S4: true frequency between count boundaries, over starting phases of the ring and the divider
    for step in range(4):
        for phase in (0, 6):
            scale = 1.0 + 0.0006 * step + 0.00013
            cases.append(cold(tt, 12, "optimal", name=f"S4 frequency x{scale:.5f}, divider phase {phase}",
                              dco_scale=scale, divider_phase=phase, start_error_ps=-120.0 + 40 * step,
                              acquired_limit_pct=0.25, seed=20 + step))

    # R4: +-1 % at N = 12 with the fast corner's delay line, then 100 C of delay drift after lock
    ff = CORNERS[2]
    for error in (1.0, -1.0, 0.4, -0.4):
        cases.append(preload(ff, 12, "optimal", f"R4 preload {error:+g} % at N=12, {ff}", error_pct=error))
    for drift in (190.0, -190.0):
        cases.append(preload(ff, 8, "optimal", f"R4 drift of the edge by {drift:+.0f} ps after lock at N=8, {ff}",
                             drift={"total_ps": drift, "cycles": 2000}, hold_cycles=600))

    # a ring that slips between its edges is never declared locked; the lost count restarts acquisition
    # (at -0.8 % the typical corner's ring slips one period in 16 cycles, the slowest slip met)
    for corner, error in ((ff, -1.0), (ff, 1.5), (CORNERS[0], -0.8)):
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
                "cal_fail: repinj after", "range_fail: DCO too slow", "R1 preload +0.3 % optimal",
                "R1 preload -0.3 % fallback")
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
