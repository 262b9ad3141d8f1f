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
    # six nodes, h = 100 s/C, 1e-22 A^2/Hz one-sided: diffusion 3e-18 s^2/s, S(f) = 2 x 3e-18 / (2 pi f)^2
    grid = np.linspace(0, 1, 8, endpoint=False)
    psd = np.full((4, F.size), 1e-22)
    result, rate = jitter.ring_timing_psd(grid, np.full(8, 100.0), [0, 0.25, 0.5, 0.75], psd, F)
    assert rate == pytest.approx(3e-18)
    assert result == pytest.approx(6e-18 / (2 * np.pi * F) ** 2)


def test_sources_add_as_independent_groups():
    grid = np.linspace(0, 1, 8, endpoint=False)
    one, two = np.full((4, F.size), 1e-22), np.full((4, F.size), 3e-22)
    ring = jitter.ring_by_source(grid, np.full(8, 100.0), [0, 0.25, 0.5, 0.75], {"a": one, "b": two}, F)
    assert ring["rate_white"] == pytest.approx(12e-18)
    assert ring["diffusion"]["b"] == pytest.approx(3 * ring["diffusion"]["a"])
    assert ring["psd"] == pytest.approx(ring["sources"]["a"] + ring["sources"]["b"])
    with pytest.raises(ValueError):
        jitter.ring_by_source(grid, np.full(8, 100.0), [0.0], {}, F)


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


def test_edge_filters_at_the_ends_of_the_band():
    main, held = jitter.edge_filters(np.array([1.0, 50e6]), 100e6, 10, 0.5)
    assert main[0] == pytest.approx(0.0, abs=1e-12)
    assert held[0] == pytest.approx(1.0, rel=1e-6)
    # at f_ref / 2: L = beta / (2 - beta) = 1 / 3, and the hold over ten edges of a 1 GHz grid averages
    # e^(-j pi k / 10), |Q| = |1 - e^(-j pi)| / (10 |1 - e^(-j pi / 10)|) = 2 / (10 x 0.3129) = 0.6392
    assert held[1] == pytest.approx((0.6392 / 3) ** 2, rel=1e-3)


def test_effective_beta_with_skips():
    assert jitter.effective_beta(0.5, 4) == pytest.approx(1 - 0.5 ** 0.75)
    assert jitter.effective_beta(0.5, 4) < 0.5
    # past 1 the error turns sign each pulse and shrinks by |1 - beta|: a real number
    assert jitter.effective_beta(1.2, 4) == pytest.approx(1 - 0.2 ** 0.75)
    assert isinstance(jitter.effective_beta(1.2, 4), float)


def _edge_rms(edges, rate, band):
    from scipy import signal
    f, psd = signal.welch(edges, fs=rate, nperseg=2 ** 13, detrend="linear")
    inside = (f >= band[0]) & (f <= band[1])
    return math.sqrt(np.trapezoid(psd[inside], f[inside]))


def _model_rms(f, psd, band):
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 4000)
    return math.sqrt(np.trapezoid(np.interp(grid, f, psd), grid))


@pytest.mark.parametrize("beta", [0.45, 1.3])
def test_edge_spectrum_against_an_edge_by_edge_simulation(beta):
    # the ring's white walk of 1e-16 s^2/s at 0.8 GHz, pulses at 100 MHz; the output edges' spectrum
    # from the same recursion, 1 to 50 MHz, within 6 %; the spectrum of e[k] reads 1.3 times high
    n, f_ref, diffusion = 8, 100e6, 1e-16
    rate = n * f_ref
    increments = np.random.default_rng(3).normal(0.0, math.sqrt(diffusion / rate), 40000 * n)
    edges = jitter.simulate_edges(increments, n, beta)
    band = (1e6, 50e6)
    f = np.logspace(3, math.log10(rate), 600)
    ring = 2 * diffusion / (2 * np.pi * f) ** 2
    grid = np.logspace(3, math.log10(f_ref / 2), 600)
    model = _model_rms(grid, jitter.edge_psd(ring, f, grid, f_ref, n, beta), band)
    simulated = _edge_rms(edges, rate, band)
    assert model == pytest.approx(simulated, rel=0.06)
    z = np.exp(1j * 2 * np.pi * f / f_ref)
    before_pulse = ring * np.abs((1 - 1 / z) / (1 - (1 - beta) / z)) ** 2
    assert _model_rms(f, before_pulse, band) > 1.15 * simulated


def test_held_instant_against_an_edge_by_edge_simulation():
    # a white injection instant of 1 ps rms, no ring noise: low-passed and held over the N edges
    n, f_ref = 8, 100e6
    rng = np.random.default_rng(5)
    instants = rng.normal(0.0, 1e-12, 40000)
    edges = jitter.simulate_edges(np.zeros(40000 * n), n, 0.5, instants)
    band = (1e6, 50e6)
    f = np.logspace(3, math.log10(f_ref / 2), 600)
    model = _model_rms(f, jitter.held_psd(np.full(f.size, 2e-24 / f_ref), f, f_ref, n, 0.5), band)
    assert model == pytest.approx(_edge_rms(edges, n * f_ref, band), rel=0.06)


def test_edge_spectrum_needs_the_ring_to_half_the_output_rate():
    f = np.logspace(3, 8, 100)
    grid = np.logspace(3, math.log10(5e7), 100)
    with pytest.raises(ValueError):
        jitter.edge_psd(1e-30 / f ** 2, f, grid, 100e6, 10, 0.5)
    wide = np.logspace(3, 9, 100)
    with pytest.raises(ValueError):
        jitter.edge_psd(1e-30 / wide ** 2, wide, wide, 100e6, 10, 0.5)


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
    ring = {"f_hz": F, "psd": 6e-18 / (2 * np.pi * F) ** 2, "rate_white": 3e-18}
    result = jitter.estimate(tables, 10, ring, 500.0)
    parts = result["parts_ps"]
    random = [value for name, value in parts.items() if name != jitter.DITHER]
    assert result["random_ps"] ** 2 == pytest.approx(sum(value ** 2 for value in random), rel=0.02)
    louder = jitter.estimate(tables, 10, {**ring, "psd": 4 * ring["psd"]}, 500.0)
    assert louder["parts_ps"]["ring"] == pytest.approx(2 * parts["ring"], rel=1e-6)
    assert result["optimal_ps"] ** 2 == pytest.approx(result["random_ps"] ** 2 + result["pattern_optimal_ps"] ** 2
                                                      + result["dither_ps"] ** 2, rel=1e-9)
    assert sum(jitter.shares(parts).values()) == pytest.approx(100.0)


def test_estimate_by_source_keeps_each_group():
    tables = Tables.linear(beta=0.5)
    psd = 6e-18 / (2 * np.pi * F) ** 2
    ring = {"f_hz": F, "psd": 3 * psd, "rate_white": 9e-18, "sources": {"a": psd, "b": 2 * psd}}
    parts = jitter.estimate(tables, 10, ring, 500.0)["parts_ps"]
    assert parts["b"] ** 2 == pytest.approx(2 * parts["a"] ** 2, rel=1e-6)
    assert set(parts) == {"a", "b", jitter.REFERENCE, jitter.PATH, jitter.DITHER}


def test_dither_of_one_fine_code():
    # 0.5 MHz a code at 1 GHz: 0.4998 ps a period, N = 10 and beta_eff = 1 - 0.5^0.75 = 0.4054
    tables = Tables.linear(beta=0.5)
    peak, rms = jitter.dither_ps(tables, 10)
    assert peak == pytest.approx(10 * 0.4998 / 0.4054, rel=2e-3)
    assert rms == pytest.approx(peak / 2)


def test_detector_noise_of_a_white_walk():
    # white walk only, loops far slower than the injection: the delay loop's detector sees e[k], whose
    # variance is D T_ref / (1 - (1 - beta)^2), and the frequency loop's one more cycle's walk
    tables = Tables.linear(beta=0.5, dcdl_fine_ps=1e-3, fine_slope_hz=1e3)
    diffusion = 1e-15
    f = np.logspace(3, 9.5, 400)
    ring = {"f_hz": f, "psd": 2 * diffusion / (2 * np.pi * f) ** 2, "rate_white": diffusion}
    dll, ftl = jitter.detector_sigmas(tables, 10, ring, 0.0)
    beta = jitter.effective_beta(0.5)
    expected = diffusion * 1e-8 / (1 - (1 - beta) ** 2)
    assert dll == pytest.approx(1e12 * math.sqrt(expected), rel=0.03)
    assert ftl == pytest.approx(1e12 * math.sqrt(expected + diffusion * 1e-8), rel=0.03)


def test_detector_noise_rises_with_flicker():
    # flicker corner at 10 MHz: the walk's variance over a reference cycle rises by more than half
    tables = Tables.linear(beta=0.5, dcdl_fine_ps=1e-3)
    f = np.logspace(3, 9.5, 400)
    white = 2e-16 / (2 * np.pi * f) ** 2
    ring = {"f_hz": f, "psd": white, "rate_white": 1e-16}
    quiet = jitter.detector_sigmas(tables, 10, ring, 0.0)
    loud = jitter.detector_sigmas(tables, 10, {**ring, "psd": white * (1 + 1e7 / f)}, 0.0)
    assert loud[0] > 1.25 * quiet[0] and loud[1] > 1.25 * quiet[1]


def budget_parts(**changes):
    parts = {jitter.RING_DEVICES: 2.0, jitter.SOURCE_DAC: 0.3, jitter.BIAS_CHAIN: 0.4, jitter.PATH: 0.5,
             jitter.REFERENCE: 0.1, jitter.DITHER: 3.0}
    parts.update(changes)
    return parts


def test_budget_items_add_their_parts_as_independent():
    rows = {item: (value, budget) for item, value, budget in jitter.against_budget(budget_parts())}
    assert rows["ring devices"] == (pytest.approx(2.0), 2.5)
    assert rows["current source, fine DAC and bias chain"] == (pytest.approx(0.5), 1.5)
    assert rows["delay line and pulse generator"] == (pytest.approx(0.5), 1.0)
    assert rows["reference"] == (pytest.approx(0.1), 0.2)
    assert rows["frequency loop dither"] == (pytest.approx(3.0), 3.0)
    assert rows["total"] == (pytest.approx(math.sqrt(4 + 0.09 + 0.16 + 0.25 + 0.01 + 9)), 5.0)
    # the budget's own items add to 4.3 ps against the 5 ps goal
    assert math.sqrt(sum(budget ** 2 for _, _, budget in jitter.BUDGET_PS)) == pytest.approx(4.3, abs=0.05)


def test_the_random_part_is_led_by_its_largest_source_in_either_order():
    assert jitter.random_leader(budget_parts()) == jitter.RING_DEVICES
    assert jitter.random_leader(budget_parts(**{jitter.BIAS_CHAIN: 2.1})) == jitter.BIAS_CHAIN
    # the dither is a pattern, never the random part's leader
    assert jitter.random_leader(budget_parts(**{jitter.DITHER: 9.0})) == jitter.RING_DEVICES
    swapped = dict(reversed(list(budget_parts(**{jitter.SOURCE_DAC: 2.5}).items())))
    assert jitter.random_leader(swapped) == jitter.SOURCE_DAC


@pytest.mark.parametrize("parts", [
    {name: value for name, value in budget_parts().items() if name != jitter.REFERENCE},
    budget_parts(**{"supply": 1.0}),
    budget_parts(**{jitter.BIAS_CHAIN: math.nan}),
    budget_parts(**{jitter.RING_DEVICES: -1.0}),
    budget_parts(**{jitter.PATH: "0.5"}),
])
def test_budget_fails_on_missing_unknown_or_garbled_parts(parts):
    with pytest.raises(ValueError):
        jitter.against_budget(parts)
    with pytest.raises(ValueError):
        jitter.random_leader(parts)


def test_worst_n_in_either_order():
    assert jitter.worst_n({8: {"optimal_ps": 3.1}, 10: {"optimal_ps": 3.4}, 12: {"optimal_ps": 3.2}}) == 10
    assert jitter.worst_n({12: {"optimal_ps": 3.2}, 10: {"optimal_ps": 3.0}, 8: {"optimal_ps": 3.1}}) == 12
    assert jitter.worst_n({8: {"optimal_ps": 3.5}, 12: {"optimal_ps": 3.2}}) == 8


@pytest.mark.parametrize("estimates", [{}, {8: {"optimal_ps": math.nan}, 10: {"optimal_ps": 3.0}},
                                       {8: {"optimal_ps": 0.0}}, {8: {}}])
def test_worst_n_fails_on_missing_or_garbled_estimates(estimates):
    with pytest.raises(ValueError):
        jitter.worst_n(estimates)
