import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model_runs  # noqa: E402
from spicerun import SimulationError  # noqa: E402


def test_flip_point_between_last_early_and_first_late():
    decisions = [(skew, skew < -11.3) for skew in np.arange(-30, 30, 1.5)]
    assert model_runs.flip_point(decisions) == pytest.approx(-11.25)
    # order of the sweep does not matter
    assert model_runs.flip_point(decisions[::-1]) == pytest.approx(-11.25)


def test_flip_point_of_a_late_offset():
    decisions = [(skew, skew < 8.0) for skew in np.arange(-30, 30, 2.0)]
    assert model_runs.flip_point(decisions) == pytest.approx(7.0)


@pytest.mark.parametrize("decisions", [
    [],
    [(skew, True) for skew in range(-5, 5)],
    [(skew, False) for skew in range(-5, 5)],
    [(skew, skew > 0) for skew in range(-5, 5)],
])
def test_flip_point_needs_a_crossing(decisions):
    with pytest.raises(SimulationError):
        model_runs.flip_point(decisions)


def test_void_lines_keep_recovered_stepping_errors_out():
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Error: 2e174, 2 out of range for ^",
                     "Note: Starting true gmin stepping", "Error: 9e197, 2 out of range for ^",
                     "Note: True gmin stepping completed", "Initial Transient Solution"])
    assert model_runs.void_lines(log) == []


def test_void_lines_catch_real_failures():
    assert model_runs.void_lines("Error: no such vector v(x)") == ["Error: no such vector v(x)"]
    failed_stepping = "Note: Starting true gmin stepping\nError: singular matrix\n"
    assert model_runs.void_lines(failed_stepping) == ["Error: singular matrix"]
    too_small = "Note: Starting true gmin stepping\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(model_runs.void_lines(too_small)) == 1


PAUSED = ("1 : condition met: stop  when v(refd) > 1.44 when v(refi) > 1.44\ndoAnalyses: pause requested\n\n"
          "tran simulation interrupted\n")


def test_void_lines_pass_a_breakpoint_pause_with_stop_only():
    assert model_runs.void_lines(PAUSED, stop=True) == []
    assert len(model_runs.void_lines(PAUSED)) == 1
    resumed = PAUSED + "2 : condition met: stop  when time > 2.26e-07\ndoAnalyses: pause requested\n\n" \
        "simulation interrupted\n"
    assert model_runs.void_lines(resumed, stop=True) == []


def test_void_lines_catch_an_interruption_away_from_a_breakpoint():
    late = PAUSED + "Initial Transient Solution\nnode 1.8\nnode 0\ntran simulation interrupted\n"
    assert model_runs.void_lines(late, stop=True) == ["tran simulation interrupted"]
    assert model_runs.void_lines("doAnalyses: TRAN:  Timestep too small\n", stop=True) != []


def test_ring_to_fb_delay():
    rises = np.arange(10) * 1e-9
    fb = rises + 250e-12
    assert model_runs.ring_to_fb_ps(rises, fb) == pytest.approx(250.0)
    with pytest.raises(SimulationError):
        model_runs.ring_to_fb_ps(rises, fb[:1] - 1e-6)


def load_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_lock_time_read_from_the_runner():
    model_bench = load_bench()
    assert model_bench.lock_time_from(["# cycles: 3166", "lock_time_us = 28.66"], 0, "optimal") == 28.66
    # a clean run without lock gives its length
    assert model_bench.lock_time_from(["# cycles: 8000", "# FAIL: lock declared"], 1, "optimal") == 80.0
    # any other fatal failure gives nothing
    assert model_bench.lock_time_from(["# cycles: 8000", "# FAIL: lock declared",
                                       "# FAIL: no unknown output"], 1, "optimal") is None
    assert model_bench.lock_time_from(["lock_time_us = 28.66"], 1, "optimal") is None
    assert model_bench.lock_time_from([], 1, "optimal") is None


def sweep_points(scale=1.0):
    """Bands 5 % apart, 0.05 % of f a fine code, at the sweep's codes."""
    found = {}
    for band in range(16):
        middle = scale * 1.5e9 / 1.05 ** band
        for fine in (0, 128, 255):
            found[band, fine] = middle * (1 + 5e-4 * (fine - 128))
    return found


def test_band_fit_and_code():
    bench = load_bench()
    fit = bench.Bench.band_fit(sweep_points())
    assert fit["f0"][3] + 128 * fit["slope"][3] == pytest.approx(1.5e9 / 1.05 ** 3)
    assert fit["slope"][3] == pytest.approx(5e-4 * 1.5e9 / 1.05 ** 3)
    band, fine = bench.Bench.code_for(fit, 1.2e9)
    assert fit["f0"][band] + fine * fit["slope"][band] == pytest.approx(1.2e9, rel=3e-4)
    assert abs(fine - 128) < 60


def test_band_fit_rejects_a_falling_fine_gain():
    bench = load_bench()
    found = sweep_points()
    for band in (0, 8, 15):
        found[band, 0], found[band, 255] = found[band, 255], found[band, 0]
    with pytest.raises(SimulationError):
        bench.Bench.band_fit(found)


def test_code_for_an_unreachable_frequency_fails():
    bench = load_bench()
    with pytest.raises(SimulationError):
        bench.Bench.code_for(bench.Bench.band_fit(sweep_points()), 3e9)


def test_unique_averages_repeated_errors():
    bench = load_bench()
    e, w = bench._unique([-1.0, 2.0, 2.0, 5.0], [10.0, 20.0, 30.0, 40.0])
    assert e == [-1.0, 2.0, 5.0]
    assert w == [10.0, 25.0, 40.0]


def test_phase_response_in_model_terms():
    bench = load_bench()
    # the injection runs' sign: e > 0 ring early, centred on the lock point 30 ps after the pulse's
    # start (e_zero -30), w restoring with a rising slope, delta the first fb rise's whole shift
    response = {"e_ps": [-200.0, -50.0, 50.0, 200.0], "w_ps": [-100.0, -25.0, 25.0, 100.0],
                "delta_ps": [-90.0, -20.0, 25.0, 100.0], "e_zero_ps": -30.0}
    e, w, first = bench.model_terms(response, 1000.0)
    assert e == [-200.0, -50.0, 50.0, 200.0]
    # ring early (model e < 0) is delayed: w > 0 there
    assert w == [100.0, 25.0, -25.0, -100.0]
    # edges after the pulse's start take delta minus w; the one 200 ps early came before the pulse
    assert first == [0.0, 0.0, 5.0, 10.0]


def test_phase_response_against_another_lock_point():
    # an N whose own lock point sits 20 ps nearer the pulse than the injection instant that N = 12 places:
    # its e reads 20 ps later, and only the edges after the pulse's start (e >= -10) take delta minus w
    bench = load_bench()
    response = {"e_ps": [-200.0, -50.0, 50.0, 200.0], "w_ps": [-100.0, -25.0, 25.0, 100.0],
                "delta_ps": [-90.0, -20.0, 25.0, 100.0], "e_zero_ps": -30.0}
    e, w, first = bench.model_terms(response, 1000.0, zero_ps=-10.0)
    assert e == [-180.0, -30.0, 70.0, 220.0]
    assert w == [100.0, 25.0, -25.0, -100.0]
    assert first == [0.0, 0.0, 5.0, 10.0]


def test_phase_response_wraps_into_one_period():
    bench = load_bench()
    response = {"e_ps": [-450.0, 480.0], "w_ps": [10.0, -10.0], "delta_ps": [0.0, 0.0], "e_zero_ps": 0.0}
    e, w, _ = bench.model_terms(response, 1000.0)
    assert e == [-480.0, 450.0]
    assert w == [-10.0, 10.0]


def chirp(f_early, f_late, end=80e-9, window=40e-9, step=2e-12):
    """A sine at f_early until end - window, then at f_late, phase continuous."""
    t = np.arange(0.0, end, step)
    rate = np.where(t < end - window, f_early, f_late)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    return t, np.sin(phase + 0.3)


def test_window_drift_of_a_falling_frequency():
    t, v = chirp(1.2e9, 1.19e9)
    drift = model_runs.window_drift_pct(t, v, 80e-9, 40e-9)
    assert drift == pytest.approx(100 * (1.19 - 1.2) / 1.2, abs=2e-3)


def test_window_drift_of_a_rising_frequency():
    t, v = chirp(1.19e9, 1.2e9)
    assert model_runs.window_drift_pct(t, v, 80e-9, 40e-9) == pytest.approx(100 * (1.2 - 1.19) / 1.19, abs=2e-3)


def test_window_drift_needs_edges_in_both_windows():
    t, v = chirp(1.2e9, 1.2e9)
    with pytest.raises(ValueError):
        model_runs.window_drift_pct(t[t < 30e-9], v[t < 30e-9], 80e-9, 40e-9)
    with pytest.raises(ValueError):
        model_runs.window_drift_pct(t, np.zeros_like(t), 80e-9, 40e-9)


def test_kick_state_sets_the_plates_of_the_lines_switched_off():
    state = model_runs.kick_state(2)
    assert state["o000"] == 0.0 and state["o180"] == model_runs.KICK_HIGH
    assert "xdco.band2_000" not in state and "xdco.band3_000" in state and "xdco.band15_300" in state
    assert state["xdco.band3_060"] == pytest.approx(model_runs.PLATE_SHARE * model_runs.KICK_HIGH)
    assert state["xdco.band9_240"] == 0.0
    assert not any(node.startswith("xdco.band") for node in model_runs.kick_state(15))
    assert len(model_runs.kick_state(0)) == 6 + 15 * 6


def test_netlist_views_name_the_extracted_cells(tmp_path):
    model_bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* bias\n.subckt bias vdd vss\n.ends\n* dco, extracted by Magic\n.subckt dco vdd vss\n.ends\n")
    assert model_bench.netlist_views(netlist) == "the dco extracted and other cells schematic"
    netlist.write_text("* bias\n.subckt bias vdd vss\n.ends\n* dco\n.subckt dco vdd vss\n.ends\n")
    assert model_bench.netlist_views(netlist) == "schematic cells"
    with pytest.raises(OSError):
        model_bench.netlist_views(tmp_path / "missing.spice")


def estimate_with(parts, optimal, random=1.0, pattern=0.5):
    return {"parts_ps": parts, "optimal_ps": optimal, "random_ps": random, "pattern_optimal_ps": pattern}


def test_budget_report_at_the_worst_n(capsys):
    from model import jitter
    model_bench = load_bench()
    small = {jitter.RING_DEVICES: 1.0, jitter.SOURCE_DAC: 0.2, jitter.BIAS_CHAIN: 0.3, jitter.PATH: 0.1,
             jitter.REFERENCE: 0.05, jitter.DITHER: 3.0}
    large = dict(small, **{jitter.BIAS_CHAIN: 1.6})
    for order in ((8, 12), (12, 8)):
        estimates = {8: estimate_with(small, 3.2), 12: estimate_with(large, 3.6)}
        model_bench.report_budget({n: estimates[n] for n in order})
        text = capsys.readouterr().out
        assert "worst N = 12, 3.600 ps" in text
        assert "bias chain through the gate filter: 1.600 ps" in text
        assert "budget current source, fine DAC and bias chain: 1.612 ps against 1.5 ps, over" in text
        assert "budget ring devices: 1.000 ps against 2.5 ps, within" in text
        assert "led by the bias chain through the gate filter" in text
    with pytest.raises(ValueError):
        model_bench.report_budget({8: estimate_with({jitter.RING_DEVICES: 1.0}, 3.2)})


def kick_bins(times, period, bins=24):
    return len({int((t / period % 1.0) * bins) for t in times})


def test_kicks_spread_over_the_cycle_whatever_the_ring_period():
    nominal = 1e-9
    times = model_runs.kick_times(6e-9, nominal, 20)
    assert len(times) == 20
    assert min(np.diff(times)) == pytest.approx(3.45 * nominal)
    # evenly spaced kicks of 3.382 periods cover fewer than the 8 bins that the sensitivity needs on a
    # ring 0.5 % fast
    even = [6e-9 + k * 3.382 * nominal for k in range(20)]
    assert kick_bins(even, 0.995 * nominal) < 8
    assert kick_bins(times, 0.995 * nominal) >= 10
    assert kick_bins(times, nominal) == 20
    assert min(kick_bins(times, ratio * nominal) for ratio in np.linspace(0.8, 1.25, 2001)) >= 9
