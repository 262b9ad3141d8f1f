"""Linearised frequency and delay loops around the bang-bang detector, per reference cycle."""

import math

import numpy as np

from model.loop import lock_point

# the logic's reset values: one pulse in G skipped, FTL step 2^-4 LSB, DLL step 2^-3 fine LSB
GATE = 4
FTL_SHIFT = 4
DLL_SHIFT = 3
# decision to code change: the decision of cycle m is applied at edge m + 2 and seen at m + 3
LATENCY = 3


def detector_gain(sigma_ps):
    """Mean decision (+-1) per ps of timing error, for Gaussian timing noise of sigma_ps at the input."""
    if not sigma_ps > 0:
        raise ValueError(f"detector noise must be positive, got {sigma_ps}")
    return math.sqrt(2 / math.pi) / sigma_ps


def injection_beta(tables, n=None, points=4):
    """-dw/de at the lock point: the share of a timing error that one pulse removes. A least-squares
    slope over the points nearest the lock point, because w bends there and one pair of points would
    give a slope that depends on where the pulses happened to fall."""
    (e, w), _ = tables.response(n) if n else ((tables.w_table["e_ps"], tables.w_table["w_ps"]), None)
    zero = lock_point(e, w)
    e, w = np.asarray(e), np.asarray(w)
    upper = int(np.searchsorted(e, zero))
    if upper == 0 or upper >= e.size:
        raise ValueError("the lock point lies at the end of the w table")
    nearest = np.argsort(np.abs(e - zero))[:points]
    if e[nearest].min() >= zero or e[nearest].max() <= zero:
        nearest = np.array([upper - 1, upper])
    slope = np.polyfit(e[nearest], w[nearest], 1)[0]
    beta = -float(slope)
    if not 0 < beta < 2:
        raise ValueError(f"injection slope {beta:.3f} at the lock point is not restoring")
    return beta


def operating_code(tables, n):
    """Band whose fine code for N f_ref lies nearest mid-range, and that fractional code."""
    target = n * tables.f_ref_hz
    best = None
    for band in range(16):
        low, high = tables.f_dco(band, 0), tables.f_dco(band, 255)
        if high == low:
            continue
        fine = 255 * (target - low) / (high - low)
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (band, fine)
    if best is None:
        raise ValueError(f"no band reaches N = {n}")
    return best


def period_gain_ps(tables, n):
    """Change of the output period in ps for one fine LSB at the operating code (positive number)."""
    band, fine = operating_code(tables, n)
    lower, upper = int(math.floor(fine)), min(255, int(math.floor(fine)) + 1)
    if upper == lower:
        lower -= 1
    f_low, f_high = tables.f_dco(band, lower), tables.f_dco(band, upper)
    gain = 1e12 / f_low - 1e12 / f_high
    if gain <= 0:
        raise ValueError("the fine code does not shorten the period")
    return gain


def fine_step_ps(tables):
    steps = tables.dcdl_fine_ps
    return steps[-1] / (len(steps) - 1) if isinstance(steps, list) else steps


def responses(tables, n, sigma_ps, frequencies_hz, gate=GATE, ftl_shift=FTL_SHIFT, dll_shift=DLL_SHIFT):
    """Open-loop gains of the delay loop and of the frequency loop (with the delay loop closed inside it)
    at each frequency, per reference cycle. sigma_ps is the detector's timing noise, or a pair of it at the
    delay loop's decisions and at the frequency loop's."""
    f_ref = tables.f_ref_hz
    z = np.exp(1j * 2 * np.pi * np.asarray(frequencies_hz, dtype=float) / f_ref)
    dll_sigma, ftl_sigma = (sigma_ps, sigma_ps) if np.isscalar(sigma_ps) else sigma_ps
    beta = injection_beta(tables, n)

    # delay loop, stepping in (G - 2) of every G cycles
    dll_step = fine_step_ps(tables) * 2.0 ** -dll_shift
    dll_share = (gate - 2) / gate
    dll = dll_share * dll_step * detector_gain(dll_sigma) * z ** -LATENCY / (1 - z ** -1)
    closed_dll = dll / (1 + dll)

    # the ring's timing error at the pulse follows a period error through the injection
    ring = n * z ** -1 / (1 - (1 - beta) * z ** -1)
    # the optimal edge after a skip leads the DLL's edge by N periods' worth of error; the DLL's own
    # tracking error adds to it
    seen = n + (1 - closed_dll) * (ring - 1)
    ftl_step = 2.0 ** -ftl_shift * period_gain_ps(tables, n)
    ftl = ftl_step * detector_gain(ftl_sigma) / gate * z ** -LATENCY / (1 - z ** -1) * seen
    return dll, ftl


def margins(open_loop, frequencies_hz):
    """Unity-gain frequency, phase margin (deg) and closed-loop -3 dB frequency of an open loop."""
    magnitude = np.abs(open_loop)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError("the loop gain does not cross unity in the frequency range")
    index = below[0]
    ratio = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = math.exp(math.log(frequencies_hz[index - 1])
                        + ratio * (math.log(frequencies_hz[index]) - math.log(frequencies_hz[index - 1])))
    phase = np.unwrap(np.angle(open_loop))
    phase_at = phase[index - 1] + ratio * (phase[index] - phase[index - 1])
    margin = 180 + math.degrees(phase_at)
    closed = np.abs(open_loop / (1 + open_loop))
    cut = np.flatnonzero(closed < 1 / math.sqrt(2))
    bandwidth = float(frequencies_hz[cut[0]]) if cut.size else float(frequencies_hz[-1])
    return crossing, margin, bandwidth


def analyse(tables, n, sigma_ps, **settings):
    frequencies = np.logspace(2, math.log10(tables.f_ref_hz / 2), 3000)
    dll, ftl = responses(tables, n, sigma_ps, frequencies, **settings)
    dll_cross, dll_margin, dll_band = margins(dll, frequencies)
    ftl_cross, ftl_margin, ftl_band = margins(ftl, frequencies)
    dll_sigma, ftl_sigma = (sigma_ps, sigma_ps) if np.isscalar(sigma_ps) else sigma_ps
    return {"bandwidth_mhz": ftl_band / 1e6, "crossover_mhz": ftl_cross / 1e6,
            "phase_margin_deg": min(ftl_margin, dll_margin), "ftl_margin_deg": ftl_margin,
            "dll_bandwidth_mhz": dll_band / 1e6, "dll_margin_deg": dll_margin,
            "beta": injection_beta(tables, n), "period_gain_ps": period_gain_ps(tables, n),
            "dll_sigma_ps": float(dll_sigma), "ftl_sigma_ps": float(ftl_sigma),
            "detector_gain_per_ps": detector_gain(ftl_sigma)}


def worst(results):
    """Widest bandwidth and least phase margin, of the frequency and the delay loop alike, over a set of
    analyses."""
    if not results:
        raise ValueError("no loop analyses to judge")
    return (max(r["bandwidth_mhz"] for r in results),
            min(min(r["ftl_margin_deg"], r["dll_margin_deg"]) for r in results))
