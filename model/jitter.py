"""Integrated jitter estimate from the ring's impulse sensitivity, device noise and the injection's filtering.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is
an estimate: the ring's sensitivity comes from charge kicks in one transient, its noise currents from
.noise with the ring held at points of its cycle, and the rest from the stated profiles below.
"""

import json
import math

import numpy as np

from model.linear import GATE, fine_step_ps, injection_beta, period_gain_ps, responses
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
    """One-sided PSD (s^2/Hz) of the free-running ring's timing from the noise currents of its nodes, and
    the white part's diffusion rate (s^2/s, the variance that one second of running adds).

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
    # a one-sided current PSD S gives h^2 S / 2 of diffusion, and a walk of diffusion D has 2 D / (2 pi f)^2
    diffusion = RING_NODES * np.mean(h ** 2 * white) / 2
    rate_flicker = RING_NODES * np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return (2 * diffusion + rate_flicker) / (2 * np.pi * f) ** 2, diffusion


def ring_by_source(h_phase, h_values, noise_phases, sources, frequencies_hz):
    """The ring's timing PSD and diffusion from each group of devices, with the groups taken as independent:
    sources maps a group's name to its noise currents as ring_timing_psd takes them."""
    if not sources:
        raise ValueError("no noise sources")
    parts, diffusion = {}, {}
    for name, psd in sources.items():
        parts[name], diffusion[name] = ring_timing_psd(h_phase, h_values, noise_phases, psd, frequencies_hz)
    return {"f_hz": np.asarray(frequencies_hz, dtype=float), "psd": sum(parts.values()),
            "rate_white": float(sum(diffusion.values())), "sources": parts, "diffusion": diffusion}


# injection filtering

def effective_beta(beta, gate=GATE):
    """Mean correction a cycle with one pulse in gate skipped. Past beta = 1 the error turns sign at each
    pulse and shrinks by |1 - beta|."""
    return 1 - abs(1 - beta) ** ((gate - 1) / gate)


def sampled(psd, f_hz, rate):
    """A walk's one-sided PSD seen in samples taken at rate, its images folded in (exact for a white walk,
    whose images sum to (pi f / rate)^2 / sin^2(pi f / rate) times the first)."""
    x = np.pi * np.asarray(f_hz, dtype=float) / rate
    return np.asarray(psd) * (x / np.sin(x)) ** 2


def _loglog(f_new, f_hz, psd):
    return np.exp(np.interp(np.log(f_new), np.log(f_hz), np.log(np.maximum(psd, 1e-300))))


def edge_filters(f_hz, f_ref, n, beta):
    """Transfers of the periodic recursion to the output edges, at f below f_ref / 2.

    Every reference cycle the pulse takes beta of the ring's error off the ring, and the N output edges
    that follow carry the ring's free-running walk since the pulse. So the correction c[k] = (1 - beta)
    c[k-1] + beta (x[kN] - a[k]) is the ring's walk x and the injection instant a, sampled, low-passed by
    L = beta / (1 - (1 - beta) z^-1) and held over N edges by Q, and the edges carry x - c. Returns
    |1 - Q L|^2 for the ring's walk at f, |Q L|^2 for each of its N - 1 images f - m f_ref and for the
    injection instant."""
    f = np.asarray(f_hz, dtype=float)
    f_out = n * f_ref
    z = np.exp(1j * 2 * np.pi * f / f_ref)
    low = beta / (1 - (1 - beta) / z)
    hold = np.mean([np.exp(-1j * 2 * np.pi * f * edge / f_out) for edge in range(n)], axis=0)
    return np.abs(1 - hold * low) ** 2, np.abs(hold * low) ** 2


def edge_psd(ring_psd, ring_f_hz, f_hz, f_ref, n, beta, frequency_loop=None):
    """One-sided PSD (s^2/Hz) at the output edges, at f_hz up to f_ref / 2, from the free-running ring's
    timing PSD (s^2/Hz on ring_f_hz, which must reach N f_ref / 2). frequency_loop, the frequency loop's
    open-loop gain on f_hz, takes its correction of the ring's frequency off the walk near f."""
    ring_f = np.asarray(ring_f_hz, dtype=float)
    psd = np.asarray(ring_psd, dtype=float)
    f = np.asarray(f_hz, dtype=float)
    f_out = n * f_ref
    if ring_f[-1] < f_out / 2 or ring_f[0] > f[0]:
        raise ValueError("the ring's spectrum does not span the band and half the output rate")
    if f[-1] > f_ref / 2 * (1 + 1e-9):
        raise ValueError("the output edges' spectrum is taken up to half the reference rate")
    main, image = edge_filters(f, f_ref, n, beta)
    walk = sampled(_loglog(f, ring_f, psd), f, f_out)
    if frequency_loop is not None:
        walk = walk * np.abs(1 / (1 + np.asarray(frequency_loop))) ** 2
    images = np.zeros(f.size)
    for m in range(1, n):
        shifted = np.abs((f - m * f_ref + f_out / 2) % f_out - f_out / 2)
        images += sampled(_loglog(shifted, ring_f, psd), shifted, f_out)
    return main * walk + image * images


def held_psd(instant_psd, f_hz, f_ref, n, beta):
    """One-sided PSD at the output edges of the injection instant's timing (s^2/Hz at f_hz below f_ref / 2)."""
    return edge_filters(f_hz, f_ref, n, beta)[1] * np.asarray(instant_psd, dtype=float)


def simulate_edges(increments_s, n, beta, instants_s=None):
    """Edge-by-edge time simulation of the same recursion: the ring's walk from its per-period increments,
    a pulse on the first edge of every reference cycle taking beta of its error against the injection
    instant (instants_s, one a cycle, 0 if not given). Returns every output edge's timing error (s)."""
    increments = np.asarray(increments_s, dtype=float)
    cycles = increments.size // n
    walk = np.cumsum(increments[:cycles * n])
    instants = np.zeros(cycles) if instants_s is None else np.asarray(instants_s, dtype=float)[:cycles]
    edges = np.empty(cycles * n)
    correction = 0.0
    for k in range(cycles):
        error = walk[k * n] - correction - instants[k]
        correction += beta * error
        edges[k * n:(k + 1) * n] = walk[k * n:(k + 1) * n] - correction
    return edges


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

# parts of the estimate besides the ring's device groups
PATH = "delay line and pulse generator"
REFERENCE = "reference"
DITHER = "dither"


def dither_ps(tables, n, gate=GATE):
    """The frequency loop's dither between whole fine codes: a period step of one fine LSB moves the held
    error by N dT / beta_eff. Returns its peak-to-peak and its rms taken as a square wave of even duty, the
    most that a toggle between two codes gives."""
    beta = effective_beta(injection_beta(tables, n), gate)
    peak = n * period_gain_ps(tables, n) / beta
    return peak, peak / 2


def estimate(tables, n, ring, path_ps, sigma_ps=None, gate=GATE, points=600):
    """Jitter in ps rms over BAND_HZ for both modes, with the spectrum of each source.

    ring: dict with f_hz, psd (s^2/Hz) and rate_white (the diffusion, s^2/s) of the free-running ring, and
    optionally sources, the psd of each group of devices.
    path_ps: insertion delay of the delay line and pulse generator ahead of the injection, taken to add
    white jitter at the ring's own diffusion rate per unit of delay.
    sigma_ps: the detectors' noise, which sets the frequency loop's gain; its correction of the ring's
    frequency adds a second high-pass on the ring's noise below its bandwidth; none if not given."""
    f_ref = tables.f_ref_hz
    f = np.logspace(math.log10(ring["f_hz"][0]), math.log10(f_ref / 2), points)
    f[-1] = f_ref / 2
    beta = effective_beta(injection_beta(tables, n), gate)
    frequency_loop = None if sigma_ps is None else responses(tables, n, sigma_ps, f, gate=gate)[1]
    sources = {}
    for name, psd in ring.get("sources", {"ring": ring["psd"]}).items():
        sources[name] = edge_psd(psd, ring["f_hz"], f, f_ref, n, beta, frequency_loop)
    reference = 2 * 10 ** (reference_dbc(f) / 10) / (2 * np.pi * f_ref) ** 2
    sources[REFERENCE] = held_psd(reference, f, f_ref, n, beta)
    path_variance = ring["rate_white"] * path_ps * 1e-12
    sources[PATH] = held_psd(np.full(f.size, 2 * path_variance / f_ref), f, f_ref, n, beta)
    total = sum(sources.values())
    random = integrate_ps(f, total)
    dither_pp, dither = dither_ps(tables, n, gate)
    optimal, optimal_error = deterministic_ps(tables, n, "optimal", gate)
    fallback, fallback_error = deterministic_ps(tables, n, "fallback", gate)
    parts = {name: integrate_ps(f, psd) for name, psd in sources.items()}
    parts[DITHER] = dither
    return {"random_ps": random, "optimal_ps": math.sqrt(random ** 2 + optimal ** 2 + dither ** 2),
            "f_out_hz": n * f_ref, "fallback_ps": math.sqrt(random ** 2 + fallback ** 2 + dither ** 2),
            "pattern_optimal_ps": optimal, "pattern_fallback_ps": fallback, "error_optimal_ps": optimal_error,
            "error_fallback_ps": fallback_error, "beta_effective": beta, "f_hz": f, "dither_pp_ps": dither_pp,
            "dither_ps": dither, "sources": sources, "parts_ps": parts}


def shares(parts):
    """Each part's share of the summed variance, in %."""
    total = sum(value ** 2 for value in parts.values())
    if not total > 0:
        raise ValueError("no jitter to share")
    return {name: 100 * value ** 2 / total for name, value in parts.items()}


# budget by source (ps rms, 10 kHz to 50 MHz), each item with the parts of the estimate that it covers
RING_DEVICES = "ring devices"
SOURCE_DAC = "current source and fine DAC"
BIAS_CHAIN = "bias chain through the gate filter"
BUDGET_PS = (
    ("ring devices", (RING_DEVICES,), 2.5),
    ("current source, fine DAC and bias chain", (SOURCE_DAC, BIAS_CHAIN), 1.5),
    ("delay line and pulse generator", (PATH,), 1.0),
    ("reference", (REFERENCE,), 0.2),
    ("frequency loop dither", (DITHER,), 3.0),
)
GOAL_PS = 5.0


def _checked_parts(parts):
    known = {name for _, names, _ in BUDGET_PS for name in names}
    if set(parts) != known:
        raise ValueError(f"parts {sorted(parts)} do not match the budget's {sorted(known)}")
    for name, value in parts.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name}: {value!r} is no jitter figure")
    return parts


def against_budget(parts):
    """(item, ps, budget ps) for each budget item, its parts added as independent, and the total of the
    random parts and dither against the goal last."""
    _checked_parts(parts)
    rows = [(item, math.sqrt(sum(parts[name] ** 2 for name in names)), budget) for item, names, budget in BUDGET_PS]
    rows.append(("total", math.sqrt(sum(value ** 2 for value in parts.values())), GOAL_PS))
    return rows


def random_leader(parts):
    """The part with the largest variance among the random ones (every part but the dither)."""
    random = {name: value for name, value in _checked_parts(parts).items() if name != DITHER}
    return max(random, key=random.get)


def worst_n(estimates):
    """The N whose estimate (optimal-edge mode) is largest, from {N: estimate}."""
    if not estimates:
        raise ValueError("no estimates to judge")
    figures = {n: result.get("optimal_ps") for n, result in estimates.items()}
    for n, value in figures.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"N = {n}: {value!r} is no jitter figure")
    return max(figures, key=figures.get)


# detector noise, consistent with the loops it sets

def detector_variances(tables, n, ring, path_ps, dll, ftl, grid, gate=GATE):
    """Timing variances (s^2) at the delay loop's detector and at the frequency loop's, for the loops' open
    gains dll and ftl on grid (Hz, up to f_ref / 2).

    Both see the ring's edge before the pulse, e[k] = (1 - beta) e[k-1] + the walk over a reference cycle,
    with the ring's flicker and the frequency loop's correction in the walk, against refd, which carries
    the delay line's own jitter. The delay loop takes its tracking off that and adds its dither between
    whole fine codes. The frequency loop's edge follows a skipped pulse, so it adds one more cycle's walk."""
    f_ref = tables.f_ref_hz
    beta = effective_beta(injection_beta(tables, n), gate)
    f = np.asarray(ring["f_hz"], dtype=float)
    walk = _loglog(grid, f, ring["psd"]) * np.abs(1 / (1 + ftl)) ** 2
    z = np.exp(1j * 2 * np.pi * grid / f_ref)
    high = np.abs((1 - 1 / z) / (1 - (1 - beta) / z)) ** 2
    low = np.abs(beta / z / (1 - (1 - beta) / z)) ** 2
    path = 2 * ring["rate_white"] * path_ps * 1e-12 / f_ref
    reference = 2 * 10 ** (reference_dbc(grid) / 10) / (2 * np.pi * f_ref) ** 2
    seen = sampled(walk, grid, f_ref) * high + path * (1 + low) + reference * high
    dll_variance = np.trapezoid(seen * np.abs(1 / (1 + dll)) ** 2, grid) + (fine_step_ps(tables) * 1e-12) ** 2 / 12
    # one more reference cycle of walk, over the whole spectrum and its white tail above it
    wide = np.logspace(math.log10(f[0]), math.log10(f[-1]), 4000)
    step = _loglog(wide, f, ring["psd"]) * 4 * np.sin(np.pi * wide / f_ref) ** 2
    at_grid = np.interp(wide, grid, np.abs(1 / (1 + ftl)) ** 2, right=1.0)
    cycle = np.trapezoid(step * at_grid, wide) + ring["rate_white"] / (np.pi ** 2 * f[-1])
    return dll_variance, dll_variance + cycle


def detector_sigmas(tables, n, ring, path_ps, gate=GATE, tolerance=1e-4, rounds=200):
    """rms timing noise (ps) at the delay loop's and the frequency loop's detectors, iterated with the
    loops' gains, which those figures set, until both agree within tolerance."""
    f_ref = tables.f_ref_hz
    grid = np.logspace(math.log10(ring["f_hz"][0]), math.log10(f_ref / 2), 3000)
    period = 1 / (n * f_ref)
    # start from the white walk over two output periods
    sigma = (1e12 * math.sqrt(2 * ring["rate_white"] * period),) * 2
    for _ in range(rounds):
        dll, ftl = responses(tables, n, sigma, grid, gate=gate)
        found = tuple(1e12 * math.sqrt(value) for value in
                      detector_variances(tables, n, ring, path_ps, dll, ftl, grid, gate))
        if all(abs(a - b) <= tolerance * b for a, b in zip(sigma, found)):
            return found
        sigma = tuple(math.sqrt(a * b) for a, b in zip(sigma, found))
    raise ValueError(f"N = {n}: the detector noise and the loop gains do not settle in {rounds} rounds")


def write_spectrum(result, path, label):
    """Phase noise by source (dBc/Hz at the output) for the plot script."""
    f = result["f_hz"]
    f_out = result["f_out_hz"]
    data = {"run": label, "f_hz": list(map(float, f)), "f_out_hz": f_out, "random_ps": result["random_ps"],
            "optimal_ps": result["optimal_ps"], "dither_pp_ps": result["dither_pp_ps"],
            "parts_ps": result["parts_ps"], "sources": {}}
    for name, psd in result["sources"].items():
        phase = (2 * np.pi * f_out) ** 2 * np.asarray(psd) / 2
        data["sources"][name] = [float(10 * math.log10(max(value, 1e-30))) for value in phase]
    with open(path, "w") as stream:
        json.dump(data, stream, indent=1)
