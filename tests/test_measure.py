# Tests of the waveform measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import (band_overlap_pct, edges, frequency, lock_error_ps, mean_over, optimal_edges,  # noqa: E402
                           read_wrdata, settled_index, spur_at_dbc, spur_dbc)

CASES = ROOT / "tests" / "cases"
F_REF = 100e6


def square(t, period, high=1.8, edge=50e-12):
    """Trapezoid clock rising at each whole period, falling at half period."""
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return high * (rise - fall)


def clock_edges(n, periods, error=lambda nominal: 0.0 * nominal, start=3.7e-9):
    """Rising edges of a clock at n * F_REF over whole reference periods, with a time error."""
    nominal = np.arange(periods * n + 1) / (n * F_REF)
    return start + nominal + error(nominal)


# read_wrdata

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    np.testing.assert_array_equal(data["time"], [6.0e-10, 6.01e-10, 6.03e-10, 6.07e-10, 6.15e-10])
    assert data["v(in)"][1] == 1.764
    assert data["v(out)"][3] == 1.7766099304
    assert data["i(v1)"][0] == -1.5685539235e-05


@pytest.mark.parametrize("name", [
    "wrdata_missing_column.txt",
    "wrdata_text_in_number.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_time_back.txt",
    "wrdata_no_names.txt",
    "wrdata_absent.txt",
])
def test_read_wrdata_garbled(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_read_wrdata_nan_and_repeated_time(tmp_path):
    nan = tmp_path / "nan.txt"
    nan.write_text(" time v(a)\n 0 1\n 1e-12 nan\n")
    with pytest.raises(ValueError):
        read_wrdata(nan)

    # wr_singlescale unset writes time before every vector
    repeated = tmp_path / "repeated.txt"
    repeated.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-12 1 1e-12 2\n")
    with pytest.raises(ValueError):
        read_wrdata(repeated)

    # every row one field short
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 1\n 1e-12 1\n")
    with pytest.raises(ValueError):
        read_wrdata(short)


# edges

def test_edges_sine():
    f = 1e9
    t = np.linspace(0.0, 3e-9, 30001)
    v = np.sin(2 * np.pi * f * t)
    rising = edges(t, v, 0.5)
    falling = edges(t, v, 0.5, rising=False)
    np.testing.assert_allclose(rising, (np.arange(3) + 1 / 12) / f, atol=1e-15)
    np.testing.assert_allclose(falling, (np.arange(3) + 5 / 12) / f, atol=1e-15)


def test_edges_interpolation():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    np.testing.assert_allclose(edges(t, v, 0.25), [0.25, 2.25])
    np.testing.assert_allclose(edges(t, v, 0.25, rising=False), [1.75])


def test_edges_sample_on_level():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 1.0, 0.5, 0.0]
    np.testing.assert_allclose(edges(t, v, 0.5), [1.0])
    np.testing.assert_allclose(edges(t, v, 0.5, rising=False), [3.0])


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    (None, [0.0, 1.0]),
])
def test_edges_garbled(t, v):
    with pytest.raises(ValueError):
        edges(t, v, 0.5)


# frequency

def test_frequency_1ghz_square():
    t = np.arange(0.0, 20e-9, 1e-12)
    assert frequency(t, square(t, 1e-9), 0.9) == pytest.approx(1e9, rel=1e-9)
    assert frequency(t, square(t, 2e-9), 0.9) == pytest.approx(0.5e9, rel=1e-9)


def test_frequency_settle():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = np.where(t < 10e-9, square(t, 2e-9), square(t, 1e-9))
    assert frequency(t, v, 0.9, settle=10.01e-9) == pytest.approx(1e9, rel=1e-9)

    # 5 slow edges, then 10 fast ones from 10.025 ns to 19.025 ns
    assert frequency(t, v, 0.9) == pytest.approx(14 / 19e-9, rel=1e-9)


def test_frequency_too_few_edges():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = square(t, 1e-9)
    assert frequency(t, v, 0.9, settle=17.01e-9) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, settle=18.01e-9)
    with pytest.raises(ValueError):
        frequency(t, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError):
        frequency(t, v, 0.9, settle=float("nan"))


# band_overlap_pct

def test_overlap_both_orders():
    assert band_overlap_pct([1.0, 1.5], [2.0, 3.0]) == pytest.approx(100 / 3, rel=1e-12)
    assert band_overlap_pct([1.5, 1.0], [3.0, 2.0]) == pytest.approx(100 / 3, rel=1e-12)


def test_overlap_gap():
    assert band_overlap_pct([1.0, 2.2], [2.0, 3.0]) == pytest.approx(-100 * 0.2 / 2.2, rel=1e-12)


def test_overlap_worst_pair_either_end():
    assert band_overlap_pct([1.0, 1.9, 2.5], [2.0, 3.0, 4.0]) == pytest.approx(100 * 0.1 / 1.9, rel=1e-12)
    assert band_overlap_pct([1.0, 1.5, 2.9], [2.0, 3.0, 4.0]) == pytest.approx(100 * 0.1 / 2.9, rel=1e-12)


@pytest.mark.parametrize("f_lo, f_hi", [
    ([1.0], [2.0]),
    ([1.0, 1.5], [2.0]),
    ([1.0, 2.5], [2.0, 2.4]),
    ([1.0, float("nan")], [2.0, 3.0]),
    ([0.0, 1.5], [2.0, 3.0]),
])
def test_overlap_garbled(f_lo, f_hi):
    with pytest.raises(ValueError):
        band_overlap_pct(f_lo, f_hi)


# optimal_edges

def test_optimal_edges():
    fb = np.arange(0, 40) * 1e-9 + 0.3e-9
    # pulses start 0.4 ns before their injected fb edge
    pulses = np.array([9.9e-9, 19.9e-9, 29.9e-9])
    np.testing.assert_allclose(optimal_edges(fb, pulses), [9.3e-9, 19.3e-9, 29.3e-9])


def test_optimal_edges_drops_incomplete():
    fb = np.arange(0, 10) * 1e-9 + 0.3e-9
    pulses = np.array([0.1e-9, 5.9e-9, 9.5e-9])
    np.testing.assert_allclose(optimal_edges(fb, pulses), [5.3e-9])
    assert optimal_edges([], pulses).size == 0


def test_optimal_edges_rise_at_pulse_start():
    # an fb rise at the pulse start is not the injected one, which the buffer delays
    fb = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    np.testing.assert_allclose(optimal_edges(fb, [2.0e-9]), [2.0e-9])


@pytest.mark.parametrize("fb, pulses", [
    ([1e-9, 3e-9, 2e-9], [2.5e-9]),
    ([1e-9, 2e-9, 3e-9], [2.5e-9, 1.5e-9]),
    ([1e-9, float("nan"), 3e-9], [2.5e-9]),
])
def test_optimal_edges_garbled(fb, pulses):
    with pytest.raises(ValueError):
        optimal_edges(fb, pulses)


# lock_error_ps

def test_lock_error_worst_either_sign():
    optimal = np.array([9.3e-9, 19.3e-9, 29.3e-9])
    assert lock_error_ps(optimal + [3e-12, -7e-12, 2e-12], optimal, (0, 40e-9)) == pytest.approx(7.0)
    assert lock_error_ps(optimal + [-3e-12, 7e-12, -2e-12], optimal, (0, 40e-9)) == pytest.approx(7.0)
    assert lock_error_ps(optimal + [-7e-12, 3e-12, 2e-12], optimal, (0, 40e-9)) == pytest.approx(7.0)
    assert lock_error_ps(optimal + [2e-12, 3e-12, 7e-12], optimal, (0, 40e-9)) == pytest.approx(7.0)


def test_lock_error_swapped_sign():
    optimal = np.array([9.3e-9, 19.3e-9])
    assert lock_error_ps(optimal - 5e-12, optimal, (0, 40e-9)) == pytest.approx(5.0)
    assert lock_error_ps(optimal + 5e-12, optimal, (0, 40e-9)) == pytest.approx(5.0)


def test_lock_error_window_and_nearest():
    optimal = np.array([9.3e-9, 19.3e-9, 29.3e-9])
    refd = np.array([9.0e-9, 19.304e-9, 20.0e-9, 29.298e-9])
    assert lock_error_ps(refd, optimal, (15e-9, 40e-9)) == pytest.approx(4.0)
    assert lock_error_ps(refd, optimal, (0, 40e-9)) == pytest.approx(300.0)


@pytest.mark.parametrize("refd, window", [
    ([9.3e-9], (10e-9, 19e-9)),
    ([], (0, 40e-9)),
    ([9.3e-9], (40e-9, 0)),
    ([9.3e-9], (0, float("nan"))),
    ([9.3e-9], 40e-9),
])
def test_lock_error_garbled(refd, window):
    with pytest.raises(ValueError):
        lock_error_ps(refd, [9.3e-9, 19.3e-9], window)


# spur_dbc and spur_at_dbc

@pytest.mark.parametrize("periods", [2, 20])
@pytest.mark.parametrize("offset", [0.0, 0.7, math.pi / 2])
def test_spur_sine_modulation(periods, offset):
    n, a = 10, 0.01
    t_out = 1 / (n * F_REF)

    # phase modulation on a clock 0.01 % fast, which the fit removes
    def error(nominal):
        return -1e-4 * nominal + a / (2 * np.pi) * t_out * np.sin(2 * np.pi * F_REF * nominal + offset)

    edge_times = clock_edges(n, periods, error)
    assert spur_dbc(edge_times, F_REF, n) == pytest.approx(20 * math.log10(a / 2), abs=1e-3)
    assert spur_dbc(edge_times, F_REF, n) == pytest.approx(-46.02, abs=0.01)


@pytest.mark.parametrize("n", [8, 10, 12])
def test_spur_sawtooth(n):
    t_out = 1 / (n * F_REF)
    drift = 1e-12

    # time error grows by drift each output period and resets at each reference edge
    def error(nominal):
        return drift * (np.round(nominal / t_out) % n)

    edge_times = clock_edges(n, 20, error)
    first = drift / math.sin(math.pi / n)
    expected = 20 * math.log10(np.pi * first / t_out)
    assert spur_dbc(edge_times, F_REF, n) == pytest.approx(expected, abs=1e-3)

    # continuous sawtooth of eps = n drift: 20 log10(eps / T_out)
    assert spur_dbc(edge_times, F_REF, n) == pytest.approx(20 * math.log10(n * drift / t_out), abs=0.3)


def test_spur_ideal_clock():
    assert spur_dbc(clock_edges(10, 20), F_REF, 10) < -150


def test_spur_at_gating_offset():
    n, gate = 10, 4
    t_out = 1 / (n * F_REF)

    def error(nominal):
        return t_out / (2 * np.pi) * (0.01 * np.sin(2 * np.pi * F_REF * nominal)
                                      + 0.002 * np.cos(2 * np.pi * F_REF / gate * nominal + 0.3))

    edge_times = clock_edges(n, 20, error)
    assert spur_at_dbc(edge_times, F_REF, n, F_REF / gate) == pytest.approx(20 * math.log10(0.001), abs=1e-3)
    # the gating tone, not fitted here, tilts the line slightly
    assert spur_at_dbc(edge_times, F_REF, n, F_REF) == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert spur_dbc(edge_times, F_REF, n) == spur_at_dbc(edge_times, F_REF, n, F_REF)


def test_spur_garbled():
    whole = clock_edges(10, 20)
    with pytest.raises(ValueError):
        spur_dbc(whole[:-1], F_REF, 10)
    with pytest.raises(ValueError):
        spur_dbc(clock_edges(10, 1), F_REF, 10)
    with pytest.raises(ValueError):
        spur_dbc(whole[::-1], F_REF, 10)
    with pytest.raises(ValueError):
        spur_dbc(np.where(np.arange(whole.size) == 5, np.nan, whole), F_REF, 10)
    with pytest.raises(ValueError):
        spur_dbc([], F_REF, 10)
    with pytest.raises(ValueError):
        spur_dbc(whole, F_REF, 10.5)

    # a 0.9 GHz clock spans whole reference periods with the wrong count
    with pytest.raises(ValueError):
        spur_dbc(clock_edges(9, 20), F_REF, 10)

    # 20 reference periods are not whole periods of f_ref / 32
    with pytest.raises(ValueError):
        spur_at_dbc(whole, F_REF, 10, F_REF / 32)
    with pytest.raises(ValueError):
        spur_at_dbc(whole, F_REF, 10, 5 * F_REF)


# settled_index

def test_settled_index():
    values = [10.0, 8.0, 6.0, 4.0, 2.1, 1.95, 2.05, 2.0, 1.98, 2.02]
    assert settled_index(values, 0.1, 4) == 4
    assert settled_index([-v for v in values], 0.1, 4) == 4

    # measured from the mean of the last hold values (2.01), not the last value
    assert settled_index([3.0, 1.92, 1.95, 2.05, 1.95, 2.09], 0.1, 4) == 1


def test_settled_index_late_excursion():
    values = [5.0, 2.0, 2.0, 2.0, 2.0, 3.0, 2.0, 2.0, 2.0, 2.0]
    assert settled_index(values, 0.1, 3) == 6
    assert settled_index(values, 0.1, 4) == 6


@pytest.mark.parametrize("values, tolerance, hold", [
    ([0.0, 1.0] * 10, 0.1, 4),
    ([5.0, 2.0, 2.0, 2.0, 2.0, 3.0, 2.0, 2.0], 0.1, 3),
    ([2.0, 2.0], 0.1, 3),
    ([2.0, float("nan"), 2.0, 2.0], 0.1, 2),
    ([2.0, 2.0, 2.0], 0.1, 0),
    ([2.0, 2.0, 2.0], -0.1, 2),
])
def test_settled_index_garbled(values, tolerance, hold):
    with pytest.raises(ValueError):
        settled_index(values, tolerance, hold)


# mean_over

def test_mean_over_known():
    t = np.linspace(0.0, 10e-9, 2001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    # whole periods of the ripple leave the 1 mA mean
    assert mean_over(t, current, 2e-9, 7e-9) == pytest.approx(1e-3, rel=1e-4)
    # a ramp's mean is its value at the window's middle, wherever the samples fall
    ramp = 3.0 * t / 10e-9
    assert mean_over(t, ramp, 1.2345e-9, 8.0e-9) == pytest.approx(3.0 * 4.61725e-9 / 10e-9, rel=1e-6)
    # the sign follows the waveform
    assert mean_over(t, -current, 2e-9, 7e-9) == pytest.approx(-1e-3, rel=1e-4)


def test_mean_over_window_matters():
    t = np.linspace(0.0, 10e-9, 1001)
    step = np.where(t < 5e-9, 1.0, 3.0)
    assert mean_over(t, step, 0.0, 4e-9) == pytest.approx(1.0, rel=1e-3)
    assert mean_over(t, step, 6e-9, 10e-9) == pytest.approx(3.0, rel=1e-3)
    assert mean_over(t, step, 0.0, 10e-9) == pytest.approx(2.0, rel=2e-3)


@pytest.mark.parametrize("t, values, start, end", [
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0], 0.0, 1.0),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.5, 1.0),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5, 2.5),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 1.0),
])
def test_mean_over_garbled(t, values, start, end):
    with pytest.raises(ValueError):
        mean_over(t, values, start, end)


# Edge pairs and delays

from model.measure import (first_delay_ps, last_row, paired_delays, per_cycle_counts,  # noqa: E402
                           pulse_response, wrap)


def test_first_delay_ps_known_delay():
    t = np.linspace(0, 20e-9, 20001)
    reference = square(t - 1e-9, 10e-9)
    signal = square(t - 1.25e-9, 10e-9)
    assert first_delay_ps(t, reference, signal, 0.9) == pytest.approx(250.0, abs=0.5)


def test_first_delay_ps_ignores_signal_edge_before_reference():
    t = np.linspace(0, 20e-9, 20001)
    reference = square(t - 3e-9, 10e-9)
    signal = square(t - 2.5e-9, 5e-9)
    # the signal rises at 2.5, 7.5, 12.5 ns: the first after 3 ns is at 7.5 ns
    assert first_delay_ps(t, reference, signal, 0.9) == pytest.approx(4500.0, abs=0.5)


def test_first_delay_ps_missing_edges():
    t = np.linspace(0, 20e-9, 2001)
    flat = np.zeros_like(t)
    with pytest.raises(ValueError):
        first_delay_ps(t, flat, square(t, 10e-9), 0.9)
    with pytest.raises(ValueError):
        first_delay_ps(t, square(t - 1e-9, 10e-9), flat, 0.9)


def test_paired_delays_order_and_drop():
    delays = paired_delays([1.0, 3.0, 7.0], [1.5, 3.2, 4.0])
    np.testing.assert_allclose(delays, [0.5, 0.2])
    with pytest.raises(ValueError):
        paired_delays([5.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        paired_delays([2.0, 1.0], [3.0])


def test_wrap_both_sides():
    assert wrap(0.7, 1.0) == pytest.approx(-0.3)
    assert wrap(-0.7, 1.0) == pytest.approx(0.3)
    assert wrap(2.2, 1.0) == pytest.approx(0.2)
    assert wrap(-0.5, 1.0) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        wrap(0.1, 0.0)


def test_per_cycle_counts():
    counts = per_cycle_counts([0.5, 1.2, 1.4, 2.5, 2.6, 2.7], [0.0, 1.0, 2.0, 3.0])
    np.testing.assert_array_equal(counts, [1, 2, 3])
    with pytest.raises(ValueError):
        per_cycle_counts([0.5], [1.0])


# Phase response of single pulses

def shifted_clock(period, shifts, t_end):
    """Rising edges of a clock that each pulse (time, shift) moves by shift from then on."""
    rises, time, total = [], 0.0, 0.0
    while time < t_end:
        total = sum(shift for when, shift in shifts if when < time)
        rises.append(time + total)
        time += period
    return np.array(rises)


def test_pulse_response_delay_and_advance():
    period = 1e-9
    pulses = [10.3e-9, 20.8e-9]
    rises = shifted_clock(period, [(pulses[0], 40e-12), (pulses[1], -25e-12)], 30e-9)
    result = pulse_response(rises, pulses, before=5e-9, after=(2e-9, 8e-9))
    np.testing.assert_allclose(result["w_s"], [40e-12, -25e-12], atol=1e-15)
    # the first pulse comes 0.3 ns after a rise, the second 0.2 ns before one (moved 40 ps later)
    np.testing.assert_allclose(result["e_s"], [0.3e-9, -0.24e-9], atol=1e-15)
    np.testing.assert_allclose(result["period_s"], [period, period], rtol=1e-9)


def test_pulse_response_too_few_rises():
    rises = np.arange(0, 12e-9, 1e-9)
    with pytest.raises(ValueError):
        pulse_response(rises, [1.5e-9], before=5e-9, after=(2e-9, 8e-9))
    with pytest.raises(ValueError):
        pulse_response(rises, [6.5e-9], before=5e-9, after=(8e-9, 2e-9))


# Last row of a wrdata file written with 'all'

def test_last_row_scale_repeats(tmp_path):
    path = tmp_path / "all.dat"
    path.write_text(" time v(a) time x1.m\n 1e-9 0.5 1e-9 0.25\n 2e-9 0.75 2e-9 0.125\n")
    assert last_row(path) == {"v(a)": 0.75, "x1.m": 0.125}


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a) v(a)\n 1e-9 0.5 0.5\n",
    " time v(a)\n 1e-9 0.5 0.7\n",
    " time v(a)\n 1e-9 abc\n",
    " time v(a)\n 1e-9 nan\n",
])
def test_last_row_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        last_row(path)


def test_last_row_missing(tmp_path):
    with pytest.raises(ValueError):
        last_row(tmp_path / "absent.dat")


# Spur sources and spectral sideband

from model.measure import fft_sideband_dbc, spur_shares  # noqa: E402


def test_fft_sideband_matches_phase_modulation():
    n, periods = 10, 8
    amplitude = 5e-12
    t = np.linspace(0, periods / F_REF + 2e-9, 200001)
    phase = t - amplitude * np.sin(2 * np.pi * F_REF * t)
    clock = square(phase, 1 / (n * F_REF), edge=30e-12)
    expected = 20 * math.log10(math.pi * amplitude * n * F_REF)
    assert fft_sideband_dbc(t, clock, 1e-9, F_REF, n, 4, F_REF) == pytest.approx(expected, abs=0.5)
    # a tone twice as large reads 6 dB higher, not the same
    clock2 = square(t - 2 * amplitude * np.sin(2 * np.pi * F_REF * t), 1 / (n * F_REF), edge=30e-12)
    assert fft_sideband_dbc(t, clock2, 1e-9, F_REF, n, 4, F_REF) == pytest.approx(expected + 6.02, abs=0.5)


def test_fft_sideband_bad_window():
    t = np.linspace(0, 50e-9, 5001)
    clock = square(t, 1e-9)
    with pytest.raises(ValueError):
        fft_sideband_dbc(t, clock, 1e-9, F_REF, 10, 8, F_REF)
    with pytest.raises(ValueError):
        fft_sideband_dbc(t, clock, 1e-9, F_REF, 10, 4, 0.3 * F_REF)


def pulsed_edges(n, gate, groups, deviation, start=3.7e-9):
    """Edges over whole gating periods with a deviation(position in gating period, group) and one
    pulse 2.5 output periods into every reference period but the last of each gating period."""
    t_out = 1 / (n * F_REF)
    times, pulses = [], []
    for group in range(groups):
        for position in range(gate * n):
            k = group * gate * n + position
            times.append(start + k * t_out + deviation(position, group))
        for period in range(gate - 1):
            pulses.append(start + (group * gate + period) * n * t_out + 2.5 * t_out)
    times.append(start + groups * gate * n * t_out + deviation(0, groups))
    return np.array(times), np.array(pulses)


def test_spur_shares_separate_delta_and_dither():
    n, gate = 10, 4
    t_out = 1 / (n * F_REF)

    def tone(position, amplitude):
        return amplitude * math.sin(2 * math.pi * position / n)

    def deviation(position, group):
        moved = -8e-12 if position % n == 3 and position // n < gate - 1 else 0.0
        return moved + tone(position, {0: 4e-12, 1: -4e-12}.get(group, 0.0))

    times, pulses = pulsed_edges(n, gate, 4, deviation)
    shares = spur_shares(times, pulses, F_REF, n, gate)
    only_delta, _ = pulsed_edges(n, gate, 4, lambda p, g: -8e-12 if p % n == 3 and p // n < gate - 1 else 0.0)
    assert shares["delta"] == pytest.approx(spur_dbc(only_delta, F_REF, n), abs=1.0)
    assert shares["delta"] > shares["sawtooth"] + 10
    # the tone averages out over the gating periods, so it is all dither
    dither_only = np.array([3.7e-9 + k * t_out + tone(k, 4e-12) for k in range(gate * n + 1)])
    assert shares["dither"] == pytest.approx(spur_dbc(dither_only, F_REF, n), abs=1.0)


def test_spur_shares_sawtooth():
    n, gate = 10, 4

    def ramp(position, group):
        # ring 0.1 % slow: each edge since the last pulse 1 ps later than the one before
        since = (position - 3) % (n if position // n < gate - 1 or position % n < 3 else 2 * n)
        return 1e-12 * since

    times, pulses = pulsed_edges(n, gate, 4, ramp)
    shares = spur_shares(times, pulses, F_REF, n, gate)
    assert shares["sawtooth"] > shares["delta"] + 10
    assert shares["sawtooth"] > -60


def test_spur_shares_garbled():
    times, pulses = pulsed_edges(10, 4, 4, lambda p, g: 0.0)
    with pytest.raises(ValueError):
        spur_shares(times[:-3], pulses, F_REF, 10, 4)
    with pytest.raises(ValueError):
        spur_shares(times, [], F_REF, 10, 4)
    with pytest.raises(ValueError):
        spur_shares(times[:41], pulses, F_REF, 10, 4)


# Step response agreement

from model.measure import step_error_pct  # noqa: E402


def test_step_error_pct_known_answer():
    measured = [100.0, 60.0, 30.0, 10.0]
    predicted = [100.0, 50.0, 30.0, 20.0]
    # differences 0, 10, 0, -10: rms sqrt(50) = 7.07, against a 100 ps step
    assert step_error_pct(measured, predicted, 100.0) == pytest.approx(7.071, abs=0.01)
    assert step_error_pct(measured, predicted, -100.0) == pytest.approx(7.071, abs=0.01)
    assert step_error_pct(measured, predicted, 50.0) == pytest.approx(14.142, abs=0.01)
    assert step_error_pct(predicted, measured, 100.0) == pytest.approx(7.071, abs=0.01)


@pytest.mark.parametrize("measured, predicted, size", [
    ([1.0, 2.0], [1.0], 100.0),
    ([], [], 100.0),
    ([1.0, float("nan")], [1.0, 2.0], 100.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0, "x"], [1.0, 2.0], 100.0),
])
def test_step_error_pct_garbled(measured, predicted, size):
    with pytest.raises(ValueError):
        step_error_pct(measured, predicted, size)


# Per-cycle timing

from model.measure import cycle_errors, timing_errors  # noqa: E402


def test_cycle_errors_sign_and_skip():
    ref = [0.0, 10e-9, 20e-9, 30e-9]
    optimal = [2.0e-9, 22.0e-9]
    refd = [2.010e-9, 11.9e-9, 21.985e-9]
    rows = cycle_errors(ref, refd, optimal)
    # the second cycle holds no optimal edge; refd late by 10 ps, then early by 15 ps
    assert [row[0] for row in rows] == [0, 2]
    assert rows[0][2] == pytest.approx(10.0, abs=1e-6)
    assert rows[1][2] == pytest.approx(-15.0, abs=1e-6)


def test_cycle_errors_garbled():
    with pytest.raises(ValueError):
        cycle_errors([0.0, 10e-9], [], [2e-9])
    with pytest.raises(ValueError):
        cycle_errors([10e-9, 0.0], [2e-9], [2e-9])


def test_timing_errors_wrap_both_sides():
    rises = [0.0, 1e-9, 2e-9, 3e-9]
    errors = timing_errors([1.3e-9, 2.8e-9], rises, 1e-9)
    np.testing.assert_allclose(errors, [0.3e-9, -0.2e-9], atol=1e-18)
    with pytest.raises(ValueError):
        timing_errors([0.5e-9], [1e-9], 1e-9)


# ngspice runs and the loop bench's edge choice

sys.path.append(str(ROOT / "bench"))

import loop  # noqa: E402
import spicerun  # noqa: E402


def test_spice_number_reads_suffixes():
    assert spicerun.spice_number("20p") == pytest.approx(2e-11)
    assert spicerun.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spicerun.spice_number("3e-07") == pytest.approx(3e-7)
    assert spicerun.spice_number("300ns") == pytest.approx(3e-7)
    assert spicerun.transient_stop("* deck\ntran 20p 3.4e-07 0 20p\n.end\n") == pytest.approx(3.4e-7)
    assert spicerun.transient_stop("* no transient\n.end\n") is None
    with pytest.raises(ValueError):
        spicerun.spice_number("ten")


STOPPED_LOG = """Initial Transient Solution
1 : condition met: stop  when v(settled) > 0.9
doAnalyses: pause requested

tran simulation interrupted
"""


def test_halted_run_passes_only_where_allowed(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text(STOPPED_LOG)
    spicerun._check("settle.sp", log, 0, stop=True)
    with pytest.raises(spicerun.SimulationError):
        spicerun._check("settle.sp", log, 0)
    # an interruption without the deck's own breakpoint is a failure
    log.write_text("Initial Transient Solution\ntran simulation interrupted\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun._check("settle.sp", log, 0, stop=True)
    log.write_text(STOPPED_LOG + "Error: no such vector v(ref)\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun._check("settle.sp", log, 0, stop=True)
    # the halt as d_cosim decks at times report it, right after the breakpoint only
    halted = STOPPED_LOG.replace("pause requested", "Too many iterations without convergence")
    log.write_text(halted)
    spicerun._check("settle.sp", log, 0, stop=True)
    log.write_text("Initial Transient Solution\ndoAnalyses: Too many iterations without convergence\n\n"
                   "tran simulation interrupted\n1 : condition met: stop  when v(settled) > 0.9\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun._check("settle.sp", log, 0, stop=True)


def test_tracked_edge_is_two_periods_later_in_fallback(monkeypatch):
    fb = 1e-9 * np.arange(40.0) + 0.3e-9
    optimal = fb[[7, 17, 27, 38]]
    monkeypatch.setattr(loop, "MODE", 0)
    assert np.array_equal(loop.tracked_edges(fb, optimal), optimal)
    monkeypatch.setattr(loop, "MODE", 1)
    # the last optimal edge has no fb edge two periods after it in the run
    assert np.allclose(loop.tracked_edges(fb, optimal), fb[[9, 19, 29]])
