import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import jitter  # noqa: E402
from model.loop import Tables  # noqa: E402

F = np.logspace(3, 9, 61)


def test_sensitivity_bins_kicks():
    phases = (np.arange(40) + 0.5) / 40
    shifts = 1e-12 * np.sin(2 * np.pi * phases)
    grid, h = jitter.sensitivity(phases, shifts, 5e-15, points=20)
    assert h == pytest.approx(np.sin(2 * np.pi * grid) * 1e-12 / 5e-15, abs=0.05 * 1e-12 / 5e-15)
    # a kick that delays the ring gives a positive sensitivity
    assert h[np.argmin(np.abs(grid - 0.25))] > 0


@pytest.mark.parametrize("phases, shifts, charge", [
    ([0.1, 0.2], [1e-12, 2e-12], 5e-15),
    (np.linspace(0, 0.2, 12), np.ones(12) * 1e-12, 5e-15),
    (np.linspace(0, 1, 12, endpoint=False), np.ones(12) * 1e-12, 0.0),
    (np.linspace(0, 1, 12, endpoint=False), [math.nan] * 12, 5e-15),
])
def test_sensitivity_rejects_bad_input(phases, shifts, charge):
    with pytest.raises(ValueError):
        jitter.sensitivity(phases, shifts, charge)


def test_white_noise_with_constant_sensitivity():
    # six nodes, h = 100 s/C, 1e-22 A^2/Hz: diffusion 6e-18 s^2/s and S(f) = 6e-18 / (2 pi f)^2
    grid = np.linspace(0, 1, 8, endpoint=False)
    psd = np.full((4, F.size), 1e-22)
    result, rate = jitter.ring_timing_psd(grid, np.full(8, 100.0), [0, 0.25, 0.5, 0.75], psd, F)
    assert rate == pytest.approx(6e-18)
    assert result == pytest.approx(6e-18 / (2 * np.pi * F) ** 2)


def test_flicker_cancels_with_a_symmetric_sensitivity():
    grid = np.linspace(0, 1, 24, endpoint=False)
    h = 100.0 * np.sin(2 * np.pi * grid)
    phases = np.linspace(0, 1, 12, endpoint=False)
    flicker = 1e-16 * (1e3 / F)
    psd = np.tile(1e-22 + flicker, (12, 1))
    symmetric, _ = jitter.ring_timing_psd(grid, h, phases, psd, F)
    lopsided, _ = jitter.ring_timing_psd(grid, np.abs(h), phases, psd, F)
    assert lopsided[0] > 100 * symmetric[0]


def test_negative_noise_fails():
    with pytest.raises(ValueError):
        jitter.ring_timing_psd(np.array([0.0, 0.5]), np.array([1.0, 1.0]), [0.0], -np.ones((1, F.size)), F)


def test_injection_filters():
    high, low = jitter.filters(np.array([1.0, 50e6]), 100e6, 0.5)
    assert high[0] == pytest.approx(0.0, abs=1e-12)
    assert low[0] == pytest.approx(1.0, rel=1e-9)
    # at f_ref / 2, z = -1: |2 / (2 - beta)|^2 and |beta / (2 - beta)|^2
    assert high[1] == pytest.approx((2 / 1.5) ** 2)
    assert low[1] == pytest.approx((0.5 / 1.5) ** 2)


def test_effective_beta_with_skips():
    assert jitter.effective_beta(0.5, 4) == pytest.approx(1 - 0.5 ** 0.75)
    assert jitter.effective_beta(0.5, 4) < 0.5


def test_integration_of_a_flat_spectrum():
    f = np.logspace(3, 9, 2001)
    value = jitter.integrate_ps(f, np.full(f.size, 1e-30))
    assert value == pytest.approx(1e12 * math.sqrt(1e-30 * (50e6 - 10e3)), rel=1e-3)


def test_reference_profile_points():
    assert jitter.reference_dbc(1e4) == pytest.approx(-148.0)
    assert jitter.reference_dbc(3e7) == pytest.approx(-162.0)


def test_optimal_edge_balances_at_zero_error():
    tables = Tables.linear(beta=0.5, delta_ps=-30.0)
    assert jitter.mode_error(tables, 10, "optimal") == pytest.approx(0.0, abs=1e-3)


def test_fallback_edge_after_the_injected_one_carries_no_delta():
    # the pulse starts 200 ps before the injection instant, so the injected edge takes delta and the
    # fallback edge after it does not: no period error in either sign of delta
    for delta in (-30.0, 30.0):
        tables = Tables.linear(beta=0.5, delta_ps=delta, pulse_ps=2300.0)
        assert jitter.mode_error(tables, 10, "fallback") == pytest.approx(0.0, abs=1e-3)


def test_fallback_carries_delta_when_the_injected_edge_leads_the_pulse():
    # pulse at the injection instant: an early ring puts delta on the fallback edge, and the FTL settles
    # with the ring early, a period error of the same sign as delta
    once = jitter.mode_error(Tables.linear(beta=0.5, delta_ps=-30.0), 10, "fallback")
    twice = jitter.mode_error(Tables.linear(beta=0.5, delta_ps=-60.0), 10, "fallback")
    assert once < -0.5
    assert twice < 1.5 * once


def test_skip_pattern_of_a_known_error():
    # beta 0.5, N dT = 10 ps: injected cycles e -> e/2 + 10, skip adds 10
    tables = Tables.linear(beta=0.5)
    pattern = jitter.skip_pattern(tables, 10, 1.0)
    errors = [slot[0] for slot in pattern]
    for (e, w, _, injected), following in zip(pattern, errors[1:]):
        assert following == pytest.approx(e + (w if injected else 0) + 10.0)
    assert not pattern[-1][3] and all(slot[3] for slot in pattern[:-1])


def test_skip_pattern_slips_when_the_error_is_too_large():
    with pytest.raises(ValueError):
        jitter.skip_pattern(Tables.linear(beta=0.5), 10, 40.0)


def test_deterministic_part_grows_with_delta():
    small, _ = jitter.deterministic_ps(Tables.linear(beta=0.5, delta_ps=-10.0), 10, "optimal")
    large, _ = jitter.deterministic_ps(Tables.linear(beta=0.5, delta_ps=-20.0), 10, "optimal")
    assert large == pytest.approx(2 * small, rel=0.02)
    assert jitter.deterministic_ps(Tables.linear(beta=0.5), 10, "optimal")[0] == pytest.approx(0.0, abs=1e-9)


def test_estimate_adds_sources_and_stays_positive():
    tables = Tables.linear(beta=0.5)
    ring = {"f_hz": F, "psd": 6e-18 / (2 * np.pi * F) ** 2, "rate_white": 6e-18}
    result = jitter.estimate(tables, 10, ring, 500.0)
    parts = result["parts_ps"]
    assert result["random_ps"] ** 2 == pytest.approx(sum(value ** 2 for value in parts.values()), rel=0.02)
    louder = jitter.estimate(tables, 10, {**ring, "psd": 4 * ring["psd"]}, 500.0)
    assert louder["parts_ps"]["ring"] == pytest.approx(2 * parts["ring"], rel=1e-6)


def test_detector_sigma_of_a_known_walk():
    tables = Tables.linear(dcdl_fine_ps=1e-6)
    ring = {"rate_white": 1e-16}
    # 19 periods of 1 ns at 1e-16 s^2/s: 1.9e-24 s^2, no path, no dither
    assert jitter.detector_sigma_ps(tables, 10, ring, 0.0) == pytest.approx(math.sqrt(1.9), rel=1e-4)
