import math
from pathlib import Path

import numpy as np
import pytest

from model import supply

T_OUT = 1e-9
RIPPLE = 200e-9


def modulated(amplitude, periods=2, start=3e-9, skew=0.0, phase=0.3):
    """Clock edges one output period apart with a sine phase modulation at the ripple frequency."""
    count = round(periods * RIPPLE / T_OUT) + 40
    ideal = start + skew + T_OUT * np.arange(count)
    return ideal + amplitude * np.sin(2 * np.pi * ideal / RIPPLE + phase)


# Ideal clock and whole ripple periods

def test_sine_phase_modulation_gives_twice_its_amplitude():
    edges = modulated(20e-12)
    assert supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9) == pytest.approx(40e-12, rel=1e-3)


def test_unmodulated_clock_with_offset_reads_zero():
    edges = modulated(0.0, skew=0.37e-9)
    assert supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9) == pytest.approx(0.0, abs=1e-18)


def test_clock_off_frequency_is_seen_as_a_ramp():
    # 0.1 % slow: 1 ps more each period, 199 ps across the 200 edges of one ripple period
    edges = 3e-9 + 1.001e-9 * np.arange(260)
    assert supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9) == pytest.approx(199e-12, rel=1e-6)


def test_one_edge_moved_shows_in_full():
    edges = modulated(0.0)
    edges[100] += 30e-12
    assert supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9) == pytest.approx(30e-12, rel=1e-6)


def test_window_takes_whole_ripple_periods_only():
    edges = modulated(5e-12, periods=2.5)
    inside, count = supply.whole_periods(edges, 10e-9, RIPPLE)
    assert count == 2
    assert inside.size == 400
    assert inside[-1] < 10e-9 + 2 * RIPPLE


def test_swapped_edges_fail():
    edges = modulated(10e-12)
    edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(ValueError, match="does not increase"):
        supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9)


def test_missing_edge_fails():
    edges = np.delete(modulated(10e-12), 120)
    with pytest.raises(ValueError):
        supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9)


def test_extra_edge_fails():
    edges = modulated(0.0)
    edges = np.sort(np.append(edges, edges[80] + 0.3e-9))
    with pytest.raises(ValueError):
        supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9)


def test_less_than_one_ripple_period_fails():
    edges = modulated(10e-12, periods=0.8)
    with pytest.raises(ValueError, match="need 1"):
        supply.dj_pp(edges, T_OUT, RIPPLE, 10e-9)


def test_ripple_period_not_a_whole_number_of_output_periods_fails():
    with pytest.raises(ValueError, match="whole number"):
        supply.dj_pp(modulated(0.0), 1.1e-9, RIPPLE, 10e-9)


@pytest.mark.parametrize("bad", [[], [1e-9, float("nan"), 3e-9], "garbled", [[1e-9, 2e-9]]])
def test_garbled_or_missing_edges_fail(bad):
    with pytest.raises(ValueError):
        supply.dj_pp(bad, T_OUT, RIPPLE, 0.0)


@pytest.mark.parametrize("period", [0.0, -1e-9, float("inf"), "x"])
def test_bad_period_fails(period):
    with pytest.raises(ValueError):
        supply.dj_pp(modulated(0.0), period, RIPPLE, 10e-9)


# Worst of several

def test_worst_picks_the_largest_in_either_order():
    assert supply.worst({8: 12.0, 10: 31.0, 12: 20.0}) == (10, 31.0)
    assert supply.worst({12: 20.0, 10: 31.0, 8: 12.0}) == (10, 31.0)
    assert supply.worst({"a": 31.0, "b": 12.0}) == ("a", 31.0)
    assert supply.worst({"b": 12.0, "a": 31.0}) == ("a", 31.0)


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(ValueError):
        supply.worst({})
    with pytest.raises(ValueError):
        supply.worst({8: "nan"})


# Edges around injection and the tracking errors

def locked_edges(late_after_skip=0.0, late_first=0.0, cycles=16, skipped=3, n=10):
    """fb edges of a ring locked at n times the reference: the injected edge 3 ns after each reference
    edge. In the cycle after each skip every edge up to the next injection is late_after_skip late,
    and in each skipped cycle the edges after the injection instant are late_first late."""
    t_ref = n * T_OUT
    ref = 1e-9 + t_ref * np.arange(cycles)
    fb = []
    for index, edge in enumerate(ref):
        for k in range(n):
            time = edge + 3e-9 + (k - n // 2) * T_OUT
            if index % 4 == skipped and k > n // 2 - 1:
                time += late_first
            if index % 4 == (skipped + 1) % 4 and k < n // 2:
                time += late_after_skip
            fb.append(time)
    return ref, np.array(sorted(fb))


def test_cycle_edges_finds_optimal_injected_and_after():
    ref, fb = locked_edges()
    rows = supply.cycle_edges(ref, fb, 3e-9, T_OUT)
    assert rows.shape[1] == 4
    assert rows[3, 1:] == pytest.approx([2e-9, 3e-9, 4e-9])


def test_optimal_error_has_the_sign_and_size_of_the_late_edge():
    ref, fb = locked_edges(late_after_skip=12e-12)
    rows = supply.cycle_edges(ref, fb, 3e-9, T_OUT)
    optimal, fallback, count = supply.tracking_errors(rows, skipped=3)
    assert optimal == pytest.approx(12e-12, abs=1e-15)
    assert fallback == pytest.approx(0.0, abs=1e-15)
    assert count >= 2


def test_fallback_error_has_the_sign_and_size_of_the_late_edge():
    ref, fb = locked_edges(late_first=-7e-12)
    rows = supply.cycle_edges(ref, fb, 3e-9, T_OUT)
    optimal, fallback, _ = supply.tracking_errors(rows, skipped=3)
    assert fallback == pytest.approx(-7e-12, abs=1e-15)
    assert optimal == pytest.approx(0.0, abs=1e-15)


def test_tracking_errors_need_a_whole_gating_period():
    ref, fb = locked_edges(cycles=3)
    rows = supply.cycle_edges(ref, fb, 3e-9, T_OUT)
    with pytest.raises(ValueError, match="no whole gating period"):
        supply.tracking_errors(rows, skipped=3)


def test_tracking_errors_reject_garbled_rows():
    with pytest.raises(ValueError):
        supply.tracking_errors([[1.0, 2.0]], skipped=3)


def test_cycle_edges_drops_a_cycle_without_its_edges():
    ref, fb = locked_edges()
    keep = np.abs(fb - (ref[5] + 3e-9)) > 0.1e-9
    rows = supply.cycle_edges(ref, fb[keep], 3e-9, T_OUT)
    assert 5 not in rows[:, 0]
    assert math.isclose(len(rows), 15)


# Share of the path after the reference edges

def test_relative_pp_removes_what_the_reference_edges_carry():
    references = 1e-9 + 10e-9 * np.arange(60)
    shift = 15e-12 * np.sin(2 * np.pi * references / RIPPLE)
    edges = np.sort(np.concatenate([references + shift + 2e-9 + k * T_OUT for k in range(10)]))
    assert supply.dj_pp(edges, T_OUT, RIPPLE, 5e-9) == pytest.approx(30e-12, rel=0.01)
    share = supply.relative_pp(edges, T_OUT, references + shift, 10 * T_OUT, RIPPLE, 5e-9, lag=1.5e-9)
    assert share == pytest.approx(0.0, abs=1e-15)
    # without the lag the last edge of each cycle is matched with the next reference edge
    assert supply.relative_pp(edges, T_OUT, references + shift, 10 * T_OUT, RIPPLE, 5e-9) > 5e-12
    extra = 4e-12 * np.sin(2 * np.pi * edges / RIPPLE * 3)
    share = supply.relative_pp(edges + extra, T_OUT, references + shift, 10 * T_OUT, RIPPLE, 5e-9, lag=1.5e-9)
    assert share == pytest.approx(8e-12, rel=0.05)


def test_relative_pp_needs_reference_edges():
    with pytest.raises(ValueError):
        supply.relative_pp(modulated(0.0), T_OUT, [], 10 * T_OUT, RIPPLE, 10e-9)


# Supply ripple at the blocks

def ripple_wave(amplitude_pp, periods=2.3, points=20000):
    t = np.linspace(0.0, periods * RIPPLE, points)
    wave = 1.8 + amplitude_pp / 2 * np.sin(2 * np.pi * t / RIPPLE + 0.7)
    return t, wave + 0.02 * np.sin(2 * np.pi * t * 1e9)


def test_tone_pp_reads_the_peak_to_peak_of_the_tone():
    t, v = ripple_wave(10e-3)
    assert supply.tone_pp(t, v, 1 / RIPPLE, 10e-9) == pytest.approx(10e-3, rel=0.01)
    t, v = ripple_wave(4e-3)
    assert supply.tone_pp(t, v, 1 / RIPPLE, 10e-9) == pytest.approx(4e-3, rel=0.02)


def test_tone_pp_needs_a_whole_period():
    t, v = ripple_wave(10e-3, periods=0.9)
    with pytest.raises(ValueError, match="no whole period"):
        supply.tone_pp(t, v, 1 / RIPPLE, 0.0)


def test_tone_pp_rejects_garbled_samples():
    t, v = ripple_wave(10e-3)
    v[5] = float("nan")
    with pytest.raises(ValueError):
        supply.tone_pp(t, v, 1 / RIPPLE, 0.0)
    with pytest.raises(ValueError):
        supply.tone_pp(t[::-1], v, 1 / RIPPLE, 0.0)


# Skipping pattern against ripple

def test_pattern_split_separates_a_repeating_pattern_from_the_ripple():
    edges = modulated(6e-12)
    group = 40
    pattern = np.zeros(edges.size)
    pattern[np.arange(edges.size) % group == 13] = 9e-12
    total = supply.dj_pp(edges + pattern, T_OUT, RIPPLE, 10e-9)
    repeat, ripple = supply.pattern_split(edges + pattern, T_OUT, group, RIPPLE, 10e-9)
    assert repeat == pytest.approx(9e-12, rel=0.01)
    assert ripple == pytest.approx(12e-12, rel=0.01)
    assert total > ripple


def test_pattern_split_needs_whole_groups():
    with pytest.raises(ValueError, match="whole groups"):
        supply.pattern_split(modulated(1e-12), T_OUT, 30, RIPPLE, 10e-9)


# Delays between edge lists

def test_median_delay_reads_the_delay_to_the_next_edge():
    starts = 1e-9 + 10e-9 * np.arange(6)
    stops = starts + np.array([0.30, 0.31, 0.29, 0.30, 0.90, 0.30]) * 1e-9
    assert supply.median_delay(starts, stops) == pytest.approx(0.30e-9, rel=1e-9)
    # swapped roles read the gap to the following start instead
    assert supply.median_delay(stops, starts) == pytest.approx(9.70e-9, rel=1e-9)


def test_median_delay_skips_a_start_without_a_stop_after_it():
    starts = np.array([1e-9, 11e-9, 21e-9])
    stops = np.array([1.4e-9, 11.4e-9])
    assert supply.median_delay(starts, stops) == pytest.approx(0.4e-9, rel=1e-9)


@pytest.mark.parametrize("starts, stops", [([5e-9], [1e-9]), ([], [1e-9]), ([1e-9, float("nan")], [2e-9]),
                                           ([2e-9, 1e-9], [3e-9])])
def test_median_delay_fails_without_a_pair(starts, stops):
    with pytest.raises(ValueError):
        supply.median_delay(starts, stops)


# Bench helpers

def bench_module():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import supply as bench
    return bench


def test_netlist_views_names_the_extracted_cells(tmp_path):
    bench = bench_module()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench supply\n* dco, extracted by the project\n* dco\n.subckt dco a b\n.ends\n")
    assert bench.netlist_views(netlist) == "dco extracted, other cells schematic"
    netlist.write_text("* The cells of bench supply\n* bias\n.subckt bias a b\n.ends\n")
    assert bench.netlist_views(netlist) == "schematic"


def test_netlist_views_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        bench_module().netlist_views(tmp_path / "missing.spice")


def test_same_codes_compares_every_held_code():
    bench = bench_module()
    codes = {"band": 6, "fine": 111, "coarse": 6, "dfine": 32, "slope_s": -4e-12}
    assert bench.same_codes(codes, {**codes, "slope_s": -3e-12})
    for key in ("band", "fine", "coarse", "dfine"):
        assert not bench.same_codes(codes, {**codes, key: codes[key] + 1})


def test_mid_period_start_opens_the_window_between_edges():
    bench = bench_module()
    edges = 20e-9 + 1e-12 + 1e-9 * np.arange(230)
    start = bench.mid_period_start(edges, 1e-9, 20e-9)
    assert start == pytest.approx(19.501e-9, abs=1e-15)
    # an edge just inside either end of the plain window would give 201 edges; the shifted window holds 200
    wobbled = edges.copy()
    wobbled[200] = 220e-9 - 1e-12
    assert supply.whole_periods(wobbled, start, RIPPLE)[0].size == 200


def test_mid_period_start_needs_an_edge_after_start():
    bench = bench_module()
    with pytest.raises(bench.SimulationError):
        bench.mid_period_start(np.array([1e-9, 2e-9]), 1e-9, 5e-9)


# Lock runs' refi against the delay line's

def test_source_delay_reads_the_delay_after_each_crossing():
    bench = bench_module()
    edges = 2e-9 + 10e-9 * np.arange(5) + np.array([2.83, 2.84, 2.82, 2.83, 2.90]) * 1e-9
    assert bench.source_delay(edges, 2e-9, 10e-9) == pytest.approx(2.83e-9, abs=1e-15)
    # a delay past a whole period reads as the same place in the period
    assert bench.source_delay(edges + 10e-9, 2e-9, 10e-9) == pytest.approx(2.83e-9, abs=1e-15)


def test_source_delay_near_a_whole_period_does_not_split():
    bench = bench_module()
    edges = 10e-9 * np.arange(1, 6) + np.array([-2, 1, -1, 2, -3]) * 1e-12
    assert bench.source_delay(edges, 0.0, 10e-9) == pytest.approx(10e-9 - 1e-12, abs=1e-16)


@pytest.mark.parametrize("edges", [[], [float("nan")], [[1e-9, 2e-9]]])
def test_source_delay_without_edges_fails(edges):
    with pytest.raises(ValueError):
        bench_module().source_delay(edges, 0.0, 10e-9)


def test_refi_check_passes_a_small_offset_of_either_sign():
    bench = bench_module()
    assert bench.refi_check(2.832e-9, 2.830e-9, "x") == pytest.approx(2e-12, abs=1e-16)
    assert bench.refi_check(2.828e-9, 2.830e-9, "x") == pytest.approx(-2e-12, abs=1e-16)
    # across the end of the period
    assert bench.refi_check(0.001e-9, 9.999e-9, "x") == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("delay", [2.9454e-9, 2.7146e-9, 2.834e-9, 2.826e-9])
def test_refi_check_voids_refi_off_the_delay_line(delay):
    # 115 ps late, as the kit buffer's delay counted twice put it, 115 ps early, and 4 ps either way
    bench = bench_module()
    with pytest.raises(bench.SimulationError, match="refi lies"):
        bench.refi_check(delay, 2.830e-9, "N = 10, lock")


# Pull-in at the held code

def held_rows(offset=0.0, decay=0.5, cycles=12, pattern=(2.0e-9, 2.1e-9, 2.05e-9, 2.02e-9)):
    """cycle_edges rows of a ring whose edges repeat every gating period, with a phase offset that
    shrinks by decay each reference cycle."""
    rows = []
    for index in range(cycles):
        shift = offset * decay ** index
        optimal = pattern[index % 4] + shift
        rows.append((index, optimal, optimal + 1e-9, optimal + 2e-9))
    return np.array(rows)


def test_gating_drift_of_a_settled_ring_is_zero():
    assert bench_module().gating_drift(held_rows(), 4) == pytest.approx(0.0, abs=1e-18)


def test_gating_drift_reads_the_largest_move_of_either_sign():
    bench = bench_module()
    # 64 ps at cycle 0, halved each cycle: cycle 4 at 4 ps and cycle 8 at 0.25 ps
    assert bench.gating_drift(held_rows(64e-12), 4) == pytest.approx(3.75e-12, rel=1e-6)
    assert bench.gating_drift(held_rows(-64e-12), 4) == pytest.approx(3.75e-12, rel=1e-6)
    assert bench.gating_drift(held_rows(64e-12), 0) == pytest.approx(60e-12, rel=1e-6)


def test_gating_drift_catches_one_edge_moving():
    rows = held_rows()
    rows[9, 3] += 5e-12
    assert bench_module().gating_drift(rows, 4) == pytest.approx(5e-12, rel=1e-6)


def test_gating_drift_needs_both_gating_periods():
    bench = bench_module()
    rows = held_rows()
    with pytest.raises(ValueError, match=r"\[10\]"):
        bench.gating_drift(np.delete(rows, 10, axis=0), 4)
    with pytest.raises(ValueError):
        bench.gating_drift(rows[:, :3], 4)


def fake_lock_runs(bench, monkeypatch, results):
    """lock_run replaced by one that gives the (drift, error after the skip) of results in turn and
    records each run's code, length and starting state."""
    calls = []

    def lock_run(corner, kit, folder, n, codes, cycles, step, line, state=None, state_file=None):
        drift, error = results[len(calls)]
        calls.append((codes["fine"], cycles, state_file, folder))
        return {"drift_s": drift, "optimal_s": error, "fallback_s": -error, "refi_offset_s": 0.0}, 10.0

    monkeypatch.setattr(bench, "lock_run", lock_run)
    return calls


def lock_runs(tmp_path):
    return [(113, None, 0, 12, tmp_path / "a"), (105, None, 0, 12, tmp_path / "b")]


def held(bench, tmp_path, fine, key="optimal_s", visited=None):
    return bench.held_run(None, None, tmp_path / "held", 10, {"fine": fine, "slope_s": -4e-12}, {},
                          lock_runs(tmp_path), key, visited)


def test_held_run_starts_from_the_nearer_lock_run_and_waits_until_settled(tmp_path, monkeypatch):
    bench = bench_module()
    calls = fake_lock_runs(bench, monkeypatch, [(9e-12, 0.0), (1e-12, 1.5e-12)])
    fine, figures, folder, seconds, cycles, visited = held(bench, tmp_path, 111)
    assert [call[:3] for call in calls] == [(111, bench.HELD_CYCLES, tmp_path / "a" / "lock.ic"),
                                            (111, bench.HELD_MORE, tmp_path / "held" / "lock.ic")]
    assert (fine, folder, seconds, cycles) == (111, tmp_path / "held" / "more1", 20.0,
                                               bench.HELD_CYCLES + bench.HELD_MORE)
    assert list(visited) == [111]
    # the later lock run where it is nearer
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 0.0)])
    held(bench, tmp_path, 107)
    assert calls[0][2] == tmp_path / "b" / "lock.ic"


def test_held_run_moves_the_code_by_the_settled_error(tmp_path, monkeypatch):
    bench = bench_module()
    # +5 ps at 110 and a slope of -4 ps a code: one code up, where -1 ps is within half a code
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 5e-12), (2e-12, -1e-12)])
    fine, figures, folder, _, _, visited = held(bench, tmp_path, 110)
    assert [call[:3] for call in calls] == [(110, bench.HELD_CYCLES, tmp_path / "a" / "lock.ic"),
                                            (111, bench.HELD_CYCLES, tmp_path / "held" / "lock.ic")]
    assert (fine, folder, figures["optimal_s"]) == (111, tmp_path / "held" / "more1", -1e-12)
    # the same settled runs give the fallback mode's code without a run, here from -fallback_s
    fine, figures, _, seconds, cycles, _ = held(bench, tmp_path, 111, "fallback_s", visited)
    assert (fine, seconds, cycles) == (111, 0.0, 0)


def test_held_run_keeps_the_nearer_of_two_codes_it_would_swing_between(tmp_path, monkeypatch):
    bench = bench_module()
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 2.2e-12), (1e-12, -2.1e-12)])
    fine, figures, folder, _, _, _ = held(bench, tmp_path, 110)
    assert [call[0] for call in calls] == [110, 111]
    assert (fine, folder) == (111, tmp_path / "held" / "more1")
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 2.1e-12), (1e-12, -2.2e-12)])
    fine, figures, folder, _, _, _ = held(bench, tmp_path, 110)
    assert (fine, folder) == (110, tmp_path / "held")


def test_held_run_takes_the_settled_codes_secant_once_it_has_two(tmp_path, monkeypatch):
    bench = bench_module()
    # the lock runs' -4 ps a code sends +10 ps at 110 to 112, where the settled runs' secant,
    # (-2 - 10) / 2 = -6 ps a code, puts lock at 112 - 2 / 6, so 112 is kept
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 10e-12), (1e-12, -2e-12)])
    fine, _, _, _, _, _ = held(bench, tmp_path, 110)
    assert ([call[0] for call in calls], fine) == ([110, 112], 112)
    # with -8 ps at 112 the secant is -9 ps a code and sends it back to 111
    calls = fake_lock_runs(bench, monkeypatch, [(1e-12, 10e-12), (1e-12, -8e-12), (1e-12, 1e-12)])
    fine, _, _, _, _, _ = held(bench, tmp_path, 110)
    assert ([call[0] for call in calls], fine) == ([110, 112, 111], 111)


def test_held_slope_needs_a_falling_secant():
    bench = bench_module()
    visited = {100: ({"optimal_s": 9e-12}, None), 106: ({"optimal_s": -9e-12}, None),
               120: ({"optimal_s": 5e-12}, None)}
    assert bench.held_slope(visited, 100, "optimal_s", -1.6e-12) == pytest.approx(-3e-12)
    assert bench.held_slope(visited, 106, "optimal_s", -1.6e-12) == pytest.approx(-3e-12)
    # the nearest other code to 120 is 106, where the error rises: the given slope stands
    assert bench.held_slope(visited, 120, "optimal_s", -1.6e-12) == -1.6e-12
    assert bench.held_slope({100: visited[100]}, 100, "optimal_s", -1.6e-12) == -1.6e-12


def test_held_run_voids_a_ring_that_keeps_pulling_in(tmp_path, monkeypatch):
    bench = bench_module()
    fake_lock_runs(bench, monkeypatch, [(20e-12, 0.0)] * bench.HELD_TRIES)
    with pytest.raises(bench.SimulationError, match="no settled lock code"):
        held(bench, tmp_path, 111)


def test_held_run_voids_a_code_that_keeps_moving(tmp_path, monkeypatch):
    bench = bench_module()
    fake_lock_runs(bench, monkeypatch, [(1e-12, 8e-12)] * bench.HELD_TRIES)
    with pytest.raises(bench.SimulationError, match="no settled lock code"):
        held(bench, tmp_path, 100)


# Window of a fixed number of edges

def test_window_pp_reads_a_sine_modulation():
    bench = bench_module()
    ideal = 4.83e-9 + 10e-9 * np.arange(25)
    edges = ideal + 7.5e-12 * np.sin(2 * np.pi * ideal / RIPPLE)
    start = 20e-9 + 4.83e-9 - 5e-9
    assert bench.window_pp(edges, 10e-9, start, 20) == pytest.approx(15e-12, rel=0.02)


def test_window_pp_fails_on_a_missing_edge():
    bench = bench_module()
    edges = np.delete(4.83e-9 + 10e-9 * np.arange(25), 7)
    with pytest.raises(ValueError, match="19 edges"):
        bench.window_pp(edges, 10e-9, 0.0, 20)


# Ripple tone of a path, with the skipping pattern and a drift taken out

GROUP = 8


def patterned(amplitude, phase=0.3, drift=0.0, pattern_pp=0.0, periods=1):
    """Edges with a sine phase modulation at the ripple frequency, a pattern that repeats every GROUP
    edges and a drift that grows by drift seconds a ripple period."""
    count = round(periods * RIPPLE / T_OUT) + 2 * GROUP
    ideal = 3e-9 + T_OUT * np.arange(count)
    pattern = pattern_pp * np.array([0.0, 0.5, 1.0, 0.2, -0.3, 0.1, 0.0, 0.4])[np.arange(count) % GROUP]
    return ideal + amplitude * np.sin(2 * np.pi * ideal / RIPPLE + phase) + pattern + drift * ideal / RIPPLE


def test_ripple_phasor_reads_the_tone_beside_a_pattern_and_a_drift():
    edges = patterned(6e-12, drift=15e-12, pattern_pp=30e-12)
    tone = supply.ripple_phasor(edges, T_OUT, GROUP, RIPPLE, 3e-9 - T_OUT / 2)
    assert 2 * abs(tone) == pytest.approx(12e-12, rel=2e-3)


def test_ripple_phasor_of_twice_the_modulation_is_twice_as_large():
    one = supply.ripple_phasor(patterned(5e-12), T_OUT, GROUP, RIPPLE, 2.5e-9)
    two = supply.ripple_phasor(patterned(10e-12), T_OUT, GROUP, RIPPLE, 2.5e-9)
    assert abs(two) / abs(one) == pytest.approx(2.0, rel=1e-3)


def test_ripple_phasor_keeps_the_phase_against_time_zero():
    # an edge late at the ripple's crest: sin(w t) in the edges is Re(-j exp(j w t))
    tone = supply.ripple_phasor(patterned(5e-12, phase=0.0), T_OUT, GROUP, RIPPLE, 2.5e-9)
    assert tone.real == pytest.approx(0.0, abs=1e-15)
    assert tone.imag == pytest.approx(-5e-12, rel=1e-3)
    early = supply.ripple_phasor(patterned(-5e-12, phase=0.0), T_OUT, GROUP, RIPPLE, 2.5e-9)
    assert early.imag == pytest.approx(5e-12, rel=1e-3)


def test_ripple_phasor_of_a_pattern_and_drift_alone_is_zero():
    tone = supply.ripple_phasor(patterned(0.0, drift=20e-12, pattern_pp=40e-12), T_OUT, GROUP, RIPPLE, 2.5e-9)
    assert abs(tone) < 1e-16


def test_ripple_phasor_fails_on_a_missing_edge_or_a_short_window():
    edges = np.delete(patterned(5e-12), 90)
    with pytest.raises(ValueError):
        supply.ripple_phasor(edges, T_OUT, GROUP, RIPPLE, 2.5e-9)
    with pytest.raises(ValueError, match="need 1"):
        supply.ripple_phasor(patterned(5e-12, periods=0.5), T_OUT, GROUP, RIPPLE, 2.5e-9)


def test_ripple_phasor_needs_whole_groups():
    with pytest.raises(ValueError, match="whole groups"):
        supply.ripple_phasor(patterned(5e-12), T_OUT, 7, RIPPLE, 2.5e-9)


@pytest.mark.parametrize("bad", [[], [1e-9, float("nan"), 3e-9], "edges"])
def test_ripple_phasor_rejects_garbled_edges(bad):
    with pytest.raises(ValueError):
        supply.ripple_phasor(bad, T_OUT, GROUP, RIPPLE, 0.0)


def test_signed_share_of_paths_in_and_against_phase():
    whole = complex(0.0, -5e-12)
    assert supply.signed_share(complex(0.0, -2e-12), whole) == pytest.approx(4e-12)
    assert supply.signed_share(complex(0.0, 1.5e-12), whole) == pytest.approx(-3e-12)
    assert supply.signed_share(complex(3e-12, 0.0), whole) == pytest.approx(0.0, abs=1e-20)


def test_signed_shares_of_superposed_paths_add_to_the_whole():
    parts = [complex(1e-12, -2e-12), complex(-0.5e-12, 0.7e-12), complex(2e-12, -1e-12)]
    whole = sum(parts)
    assert sum(supply.signed_share(part, whole) for part in parts) == pytest.approx(2 * abs(whole))


@pytest.mark.parametrize("part, whole", [(1e-12, 0.0), (complex(float("nan"), 0), 1e-12), ("a", 1e-12)])
def test_signed_share_fails_without_a_tone(part, whole):
    with pytest.raises(ValueError):
        supply.signed_share(part, whole)


# Split DCO copy and stored states

CASE = Path(__file__).resolve().parent / "cases" / "dco_split_case.spice"


def split_case():
    bench = bench_module()
    return bench, bench.split_dco(bench.presets.subckt_lines(CASE, "dco"))


def element_of(lines, name):
    return next(line.split() for line in lines if line.split()[0] == name)


def test_split_dco_adds_the_path_pins_after_vdd():
    _, (lines, _) = split_case()
    assert lines[0].split()[:6] == [".subckt", "dco_split", "vdd", "vdd_source", "vdd_gate", "vdd_well"]
    assert lines[-1] == ".ends dco_split"


def test_split_dco_puts_the_units_sources_and_bulks_on_the_source_pin():
    _, (lines, counts) = split_case()
    assert element_of(lines, "XMsource")[1:5] == ["ring", "gate", "vdd_source", "vdd_source"]
    assert element_of(lines, "XMunit0")[1:5] == ["unit0", "gate", "vdd_source", "vdd_source"]
    assert counts["vdd_source"] == 2


def test_split_dco_puts_what_touches_the_gate_on_the_gate_pin():
    _, (lines, counts) = split_case()
    assert element_of(lines, "XRfilter")[1:4] == ["gate", "vbp", "vdd_gate"]
    assert element_of(lines, "XMbypass")[1:5] == ["gate", "settleb", "vbp", "vdd_gate"]
    assert element_of(lines, "XMoff")[1:5] == ["gate", "en", "vdd_gate", "vdd_gate"]
    assert element_of(lines, "XCgate")[1:3] == ["gate", "vdd_gate"]
    assert element_of(lines, "C1")[1:4] == ["gate", "vdd_gate", "0.2f"]
    # coupling between the gate and a code line stays as it is
    assert element_of(lines, "C3")[1:3] == ["line1", "gate"]
    assert counts["vdd_gate"] == 5


def test_split_dco_puts_other_pmos_bulks_on_the_well_pin_and_leaves_their_sources():
    _, (lines, _) = split_case()
    assert element_of(lines, "XMp0")[1:5] == ["out000", "out180", "ring", "vdd_well"]
    assert element_of(lines, "XMinv0p")[1:5] == ["fineb0", "fine0", "vdd", "vdd_well"]
    assert element_of(lines, "XMinv0n")[1:5] == ["fineb0", "fine0", "vss", "vss"]
    assert element_of(lines, "XMsource")[5:] == ["sky130_fd_pr__pfet_01v8_lvt", "w=1.68", "l=4", "m=300"]


def test_split_dco_fails_without_source_units_or_vdd():
    bench = bench_module()
    lines = bench.presets.subckt_lines(CASE, "dco")
    without = [line for line in lines if not line.startswith(("XMsource", "XMunit0"))]
    with pytest.raises(bench.SimulationError, match="source gate"):
        bench.split_dco(without)
    with pytest.raises(bench.SimulationError, match="vdd port"):
        bench.split_dco([lines[0].replace(" vdd ", " vdda ")] + lines[1:])


def test_state_lines_drop_code_nodes_and_need_the_gate_and_dump(tmp_path):
    bench = bench_module()
    state = tmp_path / "run.ic"
    nodes = {"xdco.gate": 1.21, "xdco.dump": 1.33, "xdco.fineb0": 1.8, "xdco.ring": 1.35, "fine0": 0.0, "vbp": 1.2}
    state.write_text("".join(f".ic v({node})={value}\n" for node, value in nodes.items()))
    lines = bench.state_lines(state, keep=("xdco.", "vbp", "fine"), skip={"xdco.fineb0"})
    assert lines == [".ic v(xdco.gate)=1.21", ".ic v(xdco.dump)=1.33", ".ic v(xdco.ring)=1.35", ".ic v(vbp)=1.2"]
    state.write_text("".join(f".ic v({node})={value}\n" for node, value in nodes.items() if node != "xdco.dump"))
    with pytest.raises(bench.SimulationError, match="dump"):
        bench.state_lines(state, keep=("xdco.",), skip=set())


def test_bench_deck_ripples_one_path_through_a_series_source():
    bench, (split, _) = split_case()

    class Corner:
        header, netlist, vdd = Path("header.spice"), Path("cells.spice"), 1.8

    codes = {"band": 3, "fine": 100, "coarse": 16, "dfine": 32}
    deck = bench.bench_deck(Corner, "kit.spice", codes, 12, 22, 3e-12, set(), state=[".ic v(out000)=0"], refi=1e-9,
                            path="source", split=split)
    assert "vripple_path vdd_path vdd dc 0 sin(0 0.005 5e+06)" in deck
    assert "xdco vdd vdd_path vdd vdd 0 enable vbp settle" in deck
    assert "xbias vdd 0 enable vbp vbn bias" in deck
    assert "vsettle settle 0 dc 0" in deck
    deck = bench.bench_deck(Corner, "kit.spice", codes, 12, 22, 3e-12, set(), state=[".ic v(out000)=0"], refi=1e-9,
                            path="bias", split=split)
    assert "xbias vdd_path 0 enable vbp vbn bias" in deck
    assert "xdco vdd vdd vdd vdd 0 enable vbp settle" in deck
    with pytest.raises(ValueError):
        bench.bench_deck(Corner, "kit.spice", codes, 12, 22, 3e-12, {"ring"}, refi=1e-9, path="source", split=split)
    with pytest.raises(ValueError):
        bench.bench_deck(Corner, "kit.spice", codes, 12, 22, 3e-12, set(), refi=1e-9, path="ring", split=split)
    deck = bench.bench_deck(Corner, "kit.spice", codes, 12, 22, 3e-12, set(), state=[".ic v(out000)=0"], refi=1e-9,
                            path="none", split=split)
    assert "xdco vdd vdd vdd vdd 0 enable vbp settle" in deck and "xbias vdd 0 enable" in deck


def test_ripple_phasor_over_a_given_window_needs_no_edge_past_it():
    edges = patterned(6e-12)
    edges = edges[edges < 2.5e-9 + RIPPLE]
    tone = supply.ripple_phasor(edges, T_OUT, GROUP, RIPPLE, 2.5e-9, periods=1)
    assert 2 * abs(tone) == pytest.approx(12e-12, rel=2e-3)
    with pytest.raises(ValueError, match="expected 200"):
        supply.ripple_phasor(np.delete(edges, 50), T_OUT, GROUP, RIPPLE, 2.5e-9, periods=1)


def test_share_report_prints_each_path_signed_along_the_whole(capsys):
    bench = bench_module()
    whole = complex(0.0, -10e-12)
    full = {"dj_s": 30e-12, "pattern_s": 8e-12, "tone": whole, "refi_tone": complex(0.0, -4e-12)}
    # every path run carries the run with no pin rippled, 0.5 - 2 j ps, which the shares leave out
    offset = complex(0.5e-12, -2e-12)
    paths = {path: {"tone": offset + complex(0.0, sign * 1e-12), "gate_v": 1e-5, "vbp_v": 1e-4}
             for path, sign in zip([*bench.PATHS, bench.BASELINE], (-3, -1, 0.5, 1, 0))}
    bench.share_report(12, full, paths)
    text = capsys.readouterr().out
    assert "the source (ripple across the source and DAC units): 6.00 ps pp, +6.00 ps" in text
    assert "the n-well: 2.00 ps pp, -2.00 ps" in text
    assert "the delay-line taps ahead of refi: 8.00 ps pp, +8.00 ps" in text
    assert "the skipping pattern: 8.00 ps pp" in text
    # 10 ps of tone less 3 + 1 - 0.5 - 1 + 4 = 6.5 ps leaves 3.5 ps, 7 ps pp
    assert "leave 7.00 ps pp" in text
    for missing in ("well", bench.BASELINE):
        with pytest.raises(KeyError):
            bench.share_report(12, full, {path: value for path, value in paths.items() if path != missing})
