# Tests of the injection-timing measurement and the calibration it runs

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.timing import (CalibrationFailed, EdgeCalibration, TurnSearch, decision, injected_edge,  # noqa: E402
                          one_in, seed_code, timing_error_ps, worst_ps)

PERIOD = 1.25e-9


def detector(threshold):
    """A detector without noise: early once the code passes the threshold (refd after fb's rise)."""
    return lambda code: code > threshold


def run(calibration, decide):
    code = calibration.code
    while code is not None:
        code = calibration.decide(decide(code))
    return calibration


# decision

def test_decision_levels():
    assert decision(1.75, 1.8) is True
    assert decision(0.02, 1.8) is False


@pytest.mark.parametrize("voltage", [0.9, float("nan"), "high", None])
def test_decision_without_a_level_fails(voltage):
    with pytest.raises(ValueError):
        decision(voltage, 1.8)


# calibration

def test_calibration_keeps_the_upper_code_of_the_dither():
    calibration = run(EdgeCalibration(20, dither=8), detector(25.5))
    assert calibration.kept == 26
    # 4-LSB steps until the turn, then single steps
    assert calibration.codes[:4] == [20, 24, 28, 27]


def test_calibration_from_above():
    calibration = run(EdgeCalibration(40, dither=2), detector(30.5))
    assert calibration.kept == 31
    assert calibration.codes[:3] == [40, 36, 32]


def test_short_dither_keeps_the_logic_code():
    for start in (5, 17, 30, 58):
        long = run(EdgeCalibration(start, dither=8), detector(23.5))
        short = run(EdgeCalibration(start, dither=2), detector(23.5))
        assert long.kept == short.kept == 24


def test_calibration_out_of_range_fails():
    with pytest.raises(CalibrationFailed):
        run(EdgeCalibration(3, dither=2), detector(-10))
    with pytest.raises(CalibrationFailed):
        run(EdgeCalibration(60, dither=2), detector(100))


def test_calibration_limit_fails():
    with pytest.raises(CalibrationFailed):
        run(EdgeCalibration(0, dither=2, limit=5), detector(50.5))


@pytest.mark.parametrize("value", [1, 0, "early", None])
def test_calibration_takes_only_decisions(value):
    with pytest.raises(ValueError):
        EdgeCalibration(10).decide(value)


def test_calibration_start_outside_range_fails():
    with pytest.raises(ValueError):
        EdgeCalibration(64)


# search from a start near the kept code

def test_search_from_below_and_above_keeps_the_upper_code():
    below = run(TurnSearch(22), detector(25.5))
    assert below.kept == 26
    assert below.codes == [22, 23, 24, 25, 26]
    above = run(TurnSearch(29), detector(25.5))
    assert above.kept == 26
    assert above.codes == [29, 28, 27, 26, 25]


def test_search_next_to_the_turn_takes_two_decisions():
    assert run(TurnSearch(26), detector(25.5)).codes == [26, 25]
    assert run(TurnSearch(25), detector(25.5)).codes == [25, 26]


def test_search_keeps_the_code_of_the_logic():
    for threshold in (3.5, 23.5, 40.5, 58.5):
        for start in range(max(0, int(threshold) - 9), min(63, int(threshold) + 10)):
            logic = run(EdgeCalibration(start, dither=8, limit=64), detector(threshold))
            for step in (1, 4):
                assert run(TurnSearch(start, step=step, limit=64), detector(threshold)).kept == logic.kept


def test_search_with_wide_steps():
    search = run(TurnSearch(20, step=4), detector(25.5))
    assert search.codes == [20, 24, 28, 27, 26, 25]
    assert search.kept == 26


def test_search_out_of_range_or_past_its_limit_fails():
    with pytest.raises(CalibrationFailed):
        run(TurnSearch(2), detector(-10))
    with pytest.raises(CalibrationFailed):
        run(TurnSearch(61), detector(100))
    with pytest.raises(CalibrationFailed):
        run(TurnSearch(10, limit=4), detector(30.5))


@pytest.mark.parametrize("value", [1, 0, "early", None])
def test_search_takes_only_decisions(value):
    with pytest.raises(ValueError):
        TurnSearch(10).decide(value)


def test_search_ends_once():
    search = run(TurnSearch(26), detector(25.5))
    with pytest.raises(CalibrationFailed):
        search.decide(True)
    with pytest.raises(ValueError):
        TurnSearch(64)


# seed code

def test_seed_code_known_answer():
    # taps 100 ps apart from 500 ps, refd 80 ps after its tap, fine LSB 2 ps
    taps = 500e-12 + 100e-12 * np.arange(32)
    low = taps[16] + 80e-12
    high = low + 63 * 2e-12
    tap, fine, lsb = seed_code(low, high, taps, 16, taps[10] + 80e-12 + 64e-12)
    assert lsb == pytest.approx(2e-12)
    assert (tap, fine) == (10, 32)


def test_seed_code_fine_scale_reversed_fails():
    taps = 500e-12 + 100e-12 * np.arange(32)
    with pytest.raises(ValueError):
        seed_code(2e-9, 1.9e-9, taps, 16, 1.5e-9)


def test_seed_code_garbled_taps_fail():
    with pytest.raises(ValueError):
        seed_code(1e-9, 1.1e-9, [1e-9, 0.9e-9, 1.2e-9], 1, 1e-9)
    with pytest.raises(ValueError):
        seed_code(1e-9, 1.1e-9, "taps", 1, 1e-9)


# timing error

def test_timing_error_known_answer_and_sign():
    fb = np.array([1.0e-9, 2.25e-9, 3.5e-9, 4.75e-9])
    inj = 3.44e-9
    assert injected_edge(fb, inj, PERIOD) == pytest.approx(3.5e-9)
    assert timing_error_ps(3.512e-9, fb, inj, PERIOD) == pytest.approx(12.0)
    assert timing_error_ps(3.494e-9, fb, inj, PERIOD) == pytest.approx(-6.0)


def test_timing_error_against_the_injected_edge_not_the_nearest():
    # refd one output period late sits on the next fb edge, which is not the injected one
    fb = np.array([1.0e-9, 2.25e-9, 3.5e-9, 4.75e-9])
    assert timing_error_ps(4.75e-9, fb, 3.44e-9, PERIOD) == pytest.approx(1250.0)


def test_timing_error_without_an_injected_edge_fails():
    with pytest.raises(ValueError):
        injected_edge([1.0e-9, 2.0e-9], 2.5e-9, PERIOD)
    with pytest.raises(ValueError):
        injected_edge([1.0e-9, 4.0e-9], 2.5e-9, PERIOD)
    with pytest.raises(ValueError):
        injected_edge([2.0e-9, 1.0e-9], 0.5e-9, PERIOD)


def test_worst_picked_in_both_orders():
    assert worst_ps([3.0, -11.5]) == -11.5
    assert worst_ps([-11.5, 3.0]) == -11.5
    assert worst_ps([9.0, -2.0]) == 9.0
    assert worst_ps([-2.0, 9.0]) == 9.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], ["x"]])
def test_worst_of_garbled_input_fails(values):
    with pytest.raises(ValueError):
        worst_ps(values)


def test_one_edge_a_cycle():
    assert one_in([1e-9, 11e-9, 21e-9], 10e-9, 20e-9, "refd") == pytest.approx(11e-9)
    with pytest.raises(ValueError):
        one_in([1e-9, 11e-9, 12e-9], 10e-9, 20e-9, "refd")
    with pytest.raises(ValueError):
        one_in([1e-9, 21e-9], 10e-9, 20e-9, "refd")


def ramp(t, start, edge=60e-12, high=1.8, width=0.4e-9):
    """A pulse rising at start and falling width later, with linear edges."""
    rise = np.clip((t - start) / edge, 0.0, 1.0)
    fall = np.clip((t - start - width) / edge, 0.0, 1.0)
    return high * (rise - fall)


def test_measured_cycle_from_waveforms():
    """refd crosses 7 ps after the injected fb edge, sampled every 16 ps as a run is."""
    from model.measure import edges
    t = np.arange(0, 10e-9, 16e-12)
    fb = sum(ramp(t, 0.37e-9 + k * PERIOD, width=PERIOD / 2) for k in range(7))
    inj = ramp(t, 2.80e-9, width=0.25e-9)
    refd = ramp(t, 2.87e-9 + 7e-12, width=5e-9)
    fb_rises = edges(t, fb, 0.9)
    refd_rise = one_in(edges(t, refd, 0.9), 0, 10e-9, "refd")
    inj_rise = one_in(edges(t, inj, 0.9), 0, 10e-9, "inj")
    assert timing_error_ps(refd_rise, fb_rises, inj_rise, PERIOD) == pytest.approx(7.0, abs=0.05)


# codes for N f_ref from the band scan

def bench_module():
    sys.path.insert(0, str(ROOT / "bench"))
    import timing as bench
    return bench


BANDS = {0: 1.40e9, 3: 1.26e9, 6: 1.12e9, 9: 1.00e9, 12: 0.88e9, 15: 0.78e9}


def test_codes_known_answer():
    bench = bench_module()
    # 1.0 GHz sits on band 9 at fine 128; 0.8 GHz lies below the slowest band and needs a lower fine code
    assert bench.codes_for(10, BANDS, 0.0004) == {"band": 9, "fine": 128}
    assert bench.codes_for(8, {**BANDS, 15: 0.82e9}, 0.0004) == {"band": 15, "fine": 67}


def test_codes_out_of_reach_or_garbled_scan_fails():
    bench = bench_module()
    with pytest.raises(bench.SimulationError):
        bench.codes_for(12, {0: 1.0e9, 15: 0.5e9}, 0.0004)
    with pytest.raises(bench.SimulationError):
        bench.codes_for(10, {0: 0.8e9, 15: 1.2e9}, 0.0004)
