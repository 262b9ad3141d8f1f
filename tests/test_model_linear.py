import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import linear  # noqa: E402
from model.loop import Tables  # noqa: E402


def test_detector_gain():
    assert linear.detector_gain(2.0) == pytest.approx(math.sqrt(2 / math.pi) / 2)
    with pytest.raises(ValueError):
        linear.detector_gain(0.0)


def test_beta_of_a_linear_injection():
    assert linear.injection_beta(Tables.linear(beta=0.4), 10) == pytest.approx(0.4)
    assert linear.injection_beta(Tables.linear(beta=0.7), 10) == pytest.approx(0.7)


def test_beta_needs_a_restoring_injection():
    quarter = 250.0
    pushing = {"e_ps": [-quarter, 0.0, quarter], "w_ps": [-100.0, 0.0, 100.0]}
    with pytest.raises(ValueError):
        linear.injection_beta(Tables.linear(w_table=pushing), 10)


def test_period_gain_of_the_fine_code():
    # f = 1 GHz + 0.5 MHz per LSB around mid code: T moves by 1e12 (1/f - 1/(f + 0.5 MHz)) = 0.4998 ps
    tables = Tables.linear(f_dco_hz=1.0e9, fine_slope_hz=0.5e6)
    assert linear.period_gain_ps(tables, 10) == pytest.approx(0.4998, rel=2e-3)


def test_margins_of_a_plain_integrator():
    # L = a z^-1 / (1 - z^-1): |L| = 1 at 2 sin(pi f / f_ref) = a, phase margin 90 - 180 f / f_ref
    f_ref, a = 100e6, 0.05
    frequencies = np.logspace(3, math.log10(f_ref / 2), 20000)
    z = np.exp(1j * 2 * np.pi * frequencies / f_ref)
    crossing, margin, _ = linear.margins(a / z / (1 - 1 / z), frequencies)
    expected = f_ref / math.pi * math.asin(a / 2)
    assert crossing == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(90 - 180 * expected / f_ref, abs=0.05)


def test_margins_without_crossing_fail():
    frequencies = np.logspace(3, 7, 100)
    with pytest.raises(ValueError):
        linear.margins(np.full(100, 0.5 + 0j), frequencies)


def continuous_crossover(tables, n, sigma):
    """The same loops in continuous time without latency, as a check on the sampled form."""
    f_ref = tables.f_ref_hz
    gain = linear.detector_gain(sigma)
    beta = linear.injection_beta(tables, n)
    a_dll = (linear.GATE - 2) / linear.GATE * linear.fine_step_ps(tables) * 2.0 ** -linear.DLL_SHIFT * gain
    a_ftl = 2.0 ** -linear.FTL_SHIFT * linear.period_gain_ps(tables, n) * gain / linear.GATE
    frequencies = np.logspace(3, 7.5, 20000)
    s = 1j * 2 * np.pi * frequencies / f_ref
    ring = n / (s + beta)
    seen = n + s / (s + a_dll) * (ring - 1)
    loop = a_ftl / s * seen
    return frequencies[np.flatnonzero(np.abs(loop) < 1)[0]]


@pytest.mark.parametrize("sigma", [1.0, 2.5])
@pytest.mark.parametrize("beta", [0.4, 0.8])
def test_crossover_against_continuous_time(sigma, beta):
    tables = Tables.linear(beta=beta)
    result = linear.analyse(tables, 10, sigma)
    assert result["crossover_mhz"] * 1e6 == pytest.approx(continuous_crossover(tables, 10, sigma), rel=0.1)
    assert 45 < result["ftl_margin_deg"] < 135
    assert result["phase_margin_deg"] == min(result["ftl_margin_deg"], result["dll_margin_deg"])


def test_delay_loop_margin_of_its_integrator_with_latency():
    # L = a z^-3 / (1 - z^-1) with a = share x step x gain: margin 90 - 3 x 360 f_c / f_ref + 180 f_c / f_ref
    tables = Tables.linear(beta=0.5)
    for sigma in (1.0, 4.0):
        result = linear.analyse(tables, 10, sigma)
        a = 0.5 * 5.0 * 2.0 ** -linear.DLL_SHIFT * linear.detector_gain(sigma)
        f_c = 100e6 / math.pi * math.asin(a / 2)
        assert result["dll_margin_deg"] == pytest.approx(90 - 900 * f_c / 100e6, abs=0.2)
    # a noisier detector lowers the delay loop's gain and raises its margin
    assert linear.analyse(tables, 10, 1.0)["phase_margin_deg"] < linear.analyse(tables, 10, 4.0)["phase_margin_deg"]


def test_each_loop_takes_its_own_detector_noise():
    tables = Tables.linear(beta=0.5)
    both = linear.analyse(tables, 10, (1.0, 4.0))
    assert both["dll_margin_deg"] == pytest.approx(linear.analyse(tables, 10, 1.0)["dll_margin_deg"], abs=1.0)
    assert both["dll_sigma_ps"] == 1.0 and both["ftl_sigma_ps"] == 4.0


def test_bandwidth_halves_with_twice_the_detector_noise():
    tables = Tables.linear(beta=0.5)
    narrow = linear.analyse(tables, 10, 4.0)
    wide = linear.analyse(tables, 10, 2.0)
    assert wide["crossover_mhz"] / narrow["crossover_mhz"] == pytest.approx(2.0, rel=0.08)
    assert wide["bandwidth_mhz"] > narrow["bandwidth_mhz"]


def test_bandwidth_follows_the_fine_gain():
    small = linear.analyse(Tables.linear(fine_slope_hz=0.25e6), 10, 2.0)
    large = linear.analyse(Tables.linear(fine_slope_hz=0.5e6), 10, 2.0)
    assert large["crossover_mhz"] > 1.6 * small["crossover_mhz"]


def test_worst_rows_in_both_orders():
    first = {"bandwidth_mhz": 0.3, "ftl_margin_deg": 80.0, "dll_margin_deg": 90.0}
    second = {"bandwidth_mhz": 0.5, "ftl_margin_deg": 70.0, "dll_margin_deg": 75.0}
    assert linear.worst([first, second]) == (0.5, 70.0)
    assert linear.worst([second, first]) == (0.5, 70.0)
    # the delay loop's margin is judged as well
    third = {"bandwidth_mhz": 0.2, "ftl_margin_deg": 95.0, "dll_margin_deg": 58.0}
    assert linear.worst([first, third]) == (0.3, 58.0)
    assert linear.worst([third, first]) == (0.3, 58.0)
    with pytest.raises(ValueError):
        linear.worst([])
    with pytest.raises(KeyError):
        linear.worst([{"bandwidth_mhz": 0.3, "phase_margin_deg": 80.0}])


def test_beta_fits_a_bent_response():
    # slope 0.8 before the lock point and 0.6 after it: the four nearest points are -200 to 100 ps,
    # whose least-squares slope is -0.74
    e = [-300.0, -200.0, -100.0, 0.0, 100.0, 200.0, 300.0]
    w = [0.8 * 300, 0.8 * 200, 0.8 * 100, 0.0, -60.0, -120.0, -180.0]
    tables = Tables.linear(w_table={"e_ps": e, "w_ps": w})
    assert 0.6 < linear.injection_beta(tables, 10) < 0.8
    assert linear.injection_beta(tables, 10) == pytest.approx(0.74, abs=1e-9)
