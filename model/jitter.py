"""Integrated jitter estimate from the ring's impulse sensitivity, device noise and the injection's filtering.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is
an estimate: the ring's sensitivity comes from charge kicks in one transient, its noise currents from
.noise with the ring held at points of its cycle, and the rest from the stated profiles below.
"""

import json
import math

import numpy as np

from model.linear import GATE, fine_step_ps, injection_beta
from model.loop import lock_point

BAND_HZ = (10e3, 50e6)
RING_NODES = 6

# Reference: a 100 MHz crystal oscillator, dBc/Hz against offset (Hz), taken as a typical
# low-noise part; the estimate is only as good as this assumption.
REFERENCE_PROFILE = ((1e2, -100.0), (1e3, -128.0), (1e4, -148.0), (1e5, -158.0), (1e6, -162.0),
                     (1e8, -162.0))


def _positive(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected finite numbers")
    return array


def reference_dbc(f_hz):
    f, level = zip(*REFERENCE_PROFILE)
    return np.interp(np.log10(f_hz), np.log10(f), level)


# impulse sensitivity

def sensitivity(kick_phases, shifts_s, charge_c, points=24):
    """h(phase) in s/C on a grid of phases in [0, 1), averaged over kicks in each bin and filled by
    periodic interpolation where a bin is empty."""
    phases = _positive(kick_phases, "kick phases") % 1.0
    shifts = _positive(shifts_s, "shifts")
    if phases.size != shifts.size or phases.size < 8:
        raise ValueError("need at least 8 kicks with a phase and a shift each")
    if not charge_c > 0:
        raise ValueError("kick charge must be positive")
    grid = (np.arange(points) + 0.5) / points
    values = np.full(points, np.nan)
    for index in range(points):
        inside = (phases >= index / points) & (phases < (index + 1) / points)
        if inside.any():
            values[index] = shifts[inside].mean() / charge_c
    known = np.flatnonzero(np.isfinite(values))
    if known.size < points // 3:
        raise ValueError(f"kicks cover only {known.size} of {points} phase bins")
    wrapped_x = np.concatenate((grid[known] - 1, grid[known], grid[known] + 1))
    wrapped_y = np.tile(values[known], 3)
    return grid, np.interp(grid, wrapped_x, wrapped_y)


def ring_timing_psd(h_phase, h_values, noise_phases, noise_psd, frequencies_hz, white_from_hz=300e6):
    """One-sided PSD (s^2/Hz) of the free-running ring's timing from the noise currents of its nodes.

    noise_psd[j][i] is the current noise (A^2/Hz) into one ring node at cycle phase noise_phases[j] and
    frequency frequencies_hz[i]. The white part weighs h^2 over the cycle, the flicker part the square of the
    cycle's mean of h sqrt(S), so a symmetric waveform upconverts little flicker. All six nodes alike."""
    f = _positive(frequencies_hz, "frequencies")
    psd = np.asarray(noise_psd, dtype=float)
    if psd.ndim != 2 or psd.shape[1] != f.size or psd.shape[0] != len(noise_phases):
        raise ValueError("noise_psd must hold one spectrum a cycle phase")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("noise spectra must be finite and not negative")
    grid_x = np.concatenate((h_phase - 1, h_phase, h_phase + 1))
    h = np.interp(np.asarray(noise_phases) % 1.0, grid_x, np.tile(h_values, 3))
    white = np.array([np.interp(white_from_hz, f, row) for row in psd])
    flicker = np.clip(psd - white[:, None], 0, None)
    rate_white = RING_NODES * np.mean(h ** 2 * white)
    rate_flicker = RING_NODES * np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (rate_white + rate_flicker) / (2 * np.pi * f) ** 2, rate_white


# injection filtering

def effective_beta(beta, gate=GATE):
    """Mean correction a cycle with one pulse in gate skipped."""
    return 1 - (1 - beta) ** ((gate - 1) / gate)


def filters(f_hz, f_ref, beta):
    z = np.exp(1j * 2 * np.pi * np.asarray(f_hz) / f_ref)
    high = (1 - 1 / z) / (1 - (1 - beta) / z)
    low = beta / z / (1 - (1 - beta) / z)
    return np.abs(high) ** 2, np.abs(low) ** 2


def integrate_ps(f_hz, psd, points=4000):
    """rms in ps of a one-sided timing PSD (s^2/Hz) over BAND_HZ, interpolated on log f."""
    f_hz, psd = np.asarray(f_hz, dtype=float), np.asarray(psd, dtype=float)
    if f_hz[0] > BAND_HZ[0] or f_hz[-1] < BAND_HZ[1]:
        raise ValueError("the spectrum does not span the integration band")
    grid = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), points)
    values = np.interp(np.log(grid), np.log(f_hz), psd)
    return 1e12 * math.sqrt(np.trapezoid(values, grid))


# deterministic pattern from skipping

def skip_pattern(tables, n, period_error_ps, gate=GATE, cycles=400):
    """Steady per-cycle errors e (before each pulse), the shift applied and delta, pulse skipped at the
    last slot of each gating period."""
    (e_table, w_table), (d_table_e, d_table) = tables.response(n)
    lock = lock_point(e_table, w_table)
    e = lock
    history = []
    for cycle in range(cycles):
        injected = (cycle % gate) != gate - 1
        w = float(np.interp(e, e_table, w_table)) if injected else 0.0
        delta = float(np.interp(e, d_table_e, d_table)) if injected else 0.0
        history.append((e, w, delta, injected))
        e = e + w + n * period_error_ps
        if abs(e - lock) > 1e12 / (n * tables.f_ref_hz) / 4:
            raise ValueError(f"the ring leaves its lock point at a period error of {period_error_ps:.3f} ps")
    return history[-gate:]


def first_after_pulse(tables, e):
    """0 when the edge nearest the injection instant comes after the pulse's start (and so carries
    delta), 1 when it came before and delta falls on the next edge."""
    return 0 if e >= tables.pulse_ps - tables.refi_ps else 1


def edge_deviations(tables, pattern, n, period_error_ps):
    """Every output edge's deviation from the ideal grid over one gating period."""
    deviations = []
    for e, w, delta, injected in pattern:
        moved = first_after_pulse(tables, e)
        for edge in range(n):
            shift = w if edge >= moved else 0.0
            deviations.append(e + shift + edge * period_error_ps + (delta if edge == moved and injected else 0.0))
    return np.asarray(deviations)


def mode_error(tables, n, mode, gate=GATE):
    """Period error (ps) at which the frequency loop's decision balances against the delay loop's edge.
    Optimal edge: the edge before the pulse after a skip. Fallback: the edge after the injected one, found by
    searching up from half a period past it, against the same edge after a skipped pulse."""
    period = 1e12 / (n * tables.f_ref_hz)

    def imbalance(error):
        pattern = skip_pattern(tables, n, error, gate)
        # slots: 0 .. gate-2 injected, gate-1 skipped; the cycle after the skip is slot 0
        if mode == "optimal":
            tracked = [slot[0] - error for slot in pattern]
            ftl, dll = tracked[0], [tracked[slot] for slot in range(2, gate)]
        else:
            # the edge after the injected one, with delta where the injected edge came before the pulse
            tracked = [slot[0] + slot[1] + (slot[2] if first_after_pulse(tables, slot[0]) else 0.0)
                       for slot in pattern]
            ftl, dll = tracked[gate - 1], [tracked[slot] for slot in range(1, gate - 1)]
        return ftl - float(np.median(dll))

    # the widest period errors on each side that the injection still holds
    def held(error):
        try:
            return imbalance(error)
        except ValueError:
            return None

    ends = []
    for sign in (-1, 1):
        inner, outer = 0.0, 0.02 * period * sign
        if held(outer) is None:
            for _ in range(30):
                middle = 0.5 * (inner + outer)
                if held(middle) is None:
                    outer = middle
                else:
                    inner = middle
            outer = inner
        ends.append(outer)
    low, high = ends
    f_low, f_high = imbalance(low), imbalance(high)
    if f_low * f_high > 0:
        raise ValueError(f"{mode}: the frequency loop finds no balance while the injection holds the ring")
    for _ in range(60):
        middle = 0.5 * (low + high)
        f_middle = imbalance(middle)
        if f_low * f_middle <= 0:
            high = middle
        else:
            low, f_low = middle, f_middle
    return 0.5 * (low + high)


def deterministic_ps(tables, n, mode, gate=GATE):
    error = mode_error(tables, n, mode, gate)
    deviations = edge_deviations(tables, skip_pattern(tables, n, error, gate), n, error)
    spectrum = np.fft.rfft(deviations - deviations.mean()) / deviations.size
    f_out = n * tables.f_ref_hz
    frequencies = np.arange(spectrum.size) * f_out / deviations.size
    inside = (frequencies >= BAND_HZ[0]) & (frequencies <= BAND_HZ[1])
    power = 2 * np.abs(spectrum[inside]) ** 2
    return math.sqrt(float(power.sum())), error


# estimate

def estimate(tables, n, ring, path_ps, frequency_loop=None, gate=GATE):
    """Jitter in ps rms over BAND_HZ for both modes, with the spectrum of each source.

    ring: dict with f_hz, psd (s^2/Hz) and rate_white (s^2/s) of the free-running ring.
    path_ps: insertion delay of the delay line and pulse generator ahead of the injection, taken to add
    white jitter at the ring's own white rate per unit of delay.
    frequency_loop: the FTL's open-loop gain on f_hz, whose correction of the ring's frequency adds a
    second high-pass on the ring's noise below its bandwidth; none if not given."""
    f = np.asarray(ring["f_hz"], dtype=float)
    f_ref = tables.f_ref_hz
    beta = effective_beta(injection_beta(tables, n), gate)
    high, low = filters(f, f_ref, beta)
    if frequency_loop is not None:
        high = high * np.abs(1 / (1 + np.asarray(frequency_loop))) ** 2
    ring_psd = np.asarray(ring["psd"]) * high
    reference_psd = 2 * 10 ** (reference_dbc(f) / 10) / (2 * np.pi * f_ref) ** 2 * low
    path_variance = ring["rate_white"] * path_ps * 1e-12
    path_psd = np.full(f.size, 2 * path_variance / f_ref) * low
    total = ring_psd + reference_psd + path_psd
    random = integrate_ps(f, total)
    optimal, optimal_error = deterministic_ps(tables, n, "optimal", gate)
    fallback, fallback_error = deterministic_ps(tables, n, "fallback", gate)
    return {"random_ps": random, "optimal_ps": math.hypot(random, optimal), "f_out_hz": n * f_ref,
            "fallback_ps": math.hypot(random, fallback), "pattern_optimal_ps": optimal,
            "pattern_fallback_ps": fallback, "error_optimal_ps": optimal_error,
            "error_fallback_ps": fallback_error, "beta_effective": beta, "f_hz": f,
            "sources": {"ring": ring_psd, "reference": reference_psd, "delay line and pulse generator": path_psd},
            "parts_ps": {"ring": integrate_ps(f, ring_psd), "reference": integrate_ps(f, reference_psd),
                         "delay line and pulse generator": integrate_ps(f, path_psd)}}


def detector_sigma_ps(tables, n, ring, path_ps):
    """rms timing noise at the detector for the decision after a skip: the ring's white walk over 2N - 1
    periods, the delay line's own jitter on refd and the injection path's, and the DLL's dither between
    whole fine codes."""
    period = 1 / (n * tables.f_ref_hz)
    walk = ring["rate_white"] * (2 * n - 1) * period
    paths = 2 * ring["rate_white"] * path_ps * 1e-12
    dither = (fine_step_ps(tables) * 1e-12) ** 2 / 12
    return 1e12 * math.sqrt(walk + paths + dither)


def write_spectrum(result, path, label):
    """Phase noise by source (dBc/Hz at the output) for the plot script."""
    f = result["f_hz"]
    f_out = result["f_out_hz"]
    data = {"run": label, "f_hz": list(map(float, f)), "f_out_hz": f_out,
            "random_ps": result["random_ps"], "parts_ps": result["parts_ps"], "sources": {}}
    for name, psd in result["sources"].items():
        phase = (2 * np.pi * f_out) ** 2 * np.asarray(psd) / 2
        data["sources"][name] = [float(10 * math.log10(max(value, 1e-30))) for value in phase]
    with open(path, "w") as stream:
        json.dump(data, stream, indent=1)
