# Waveform measurements for the benches

import math
import warnings

import numpy as np


# Input checks

def _samples(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _increasing(values, name):
    array = _samples(values, name)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        index = int(np.flatnonzero(np.diff(array) <= 0)[0]) + 1
        raise ValueError(f"{name}: does not increase at index {index}")
    return array


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {value!r}")
    return number


def _count(value, name):
    number = _number(value, name, positive=True)
    if number != round(number):
        raise ValueError(f"{name}: must be a whole number, got {value!r}")
    return int(round(number))


# ngspice wrdata

def read_wrdata(path):
    """Vectors of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name; time comes first."""
    try:
        with open(path, encoding="ascii") as stream:
            header = stream.readline()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error

    names = header.split()
    if not names:
        raise ValueError(f"{path}: empty file or no vector names")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: first line holds numbers, not vector names (wr_vecnames unset?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} (wr_singlescale unset?)")
    if len(names) < 2:
        raise ValueError(f"{path}: no vector besides {names[0]}")

    # loadtxt reports the row of a wrong field count or a non-number
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None, dtype=float,
                               encoding="ascii")
    except (ValueError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from error
    if table.shape[0] == 0:
        raise ValueError(f"{path}: no data rows")
    if table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[1]} fields a row for {len(names)} vector names")
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise ValueError(f"{path}: NaN or infinity in data row {row + 1}")
    steps = np.diff(table[:, 0])
    if not np.all(steps > 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise ValueError(f"{path}: time does not increase at data row {row + 1}")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


# Crossings and frequency

def edges(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between samples."""
    t = _increasing(t, "t")
    v = _samples(v, "v")
    level = _number(level, "level")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size}, {v.size})")

    # a sample equal to level counts as above it
    above = v >= level
    if rising:
        before = np.flatnonzero(~above[:-1] & above[1:])
    else:
        before = np.flatnonzero(above[:-1] & ~above[1:])
    after = before + 1
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def frequency(t, v, level, settle=0.0):
    """Mean frequency in Hz from the rising crossings later than settle (absolute time, s)."""
    settle = _number(settle, "settle")
    rises = edges(t, v, level, rising=True)
    rises = rises[rises > settle]
    if rises.size < 3:
        raise ValueError(f"frequency: {rises.size} rising edges after {settle} s, need 3")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


# Band overlap

def band_overlap_pct(f_lo, f_hi):
    """Least overlap in % between adjacent bands in code order; negative for a gap."""
    f_lo = _samples(f_lo, "f_lo")
    f_hi = _samples(f_hi, "f_hi")
    if f_lo.size != f_hi.size:
        raise ValueError(f"f_lo and f_hi differ in length ({f_lo.size}, {f_hi.size})")
    if f_lo.size < 2:
        raise ValueError(f"band_overlap_pct: {f_lo.size} bands, need 2")
    if np.any(f_lo <= 0):
        raise ValueError("f_lo: frequencies must be positive")
    if np.any(f_lo > f_hi):
        band = int(np.flatnonzero(f_lo > f_hi)[0])
        raise ValueError(f"band {band}: lowest frequency above highest")

    floor = np.maximum(f_lo[:-1], f_lo[1:])
    ceiling = np.minimum(f_hi[:-1], f_hi[1:])
    return float(np.min(100.0 * (ceiling - floor) / floor))


# Optimal edge and lock error

def optimal_edges(fb_rise, inj_rise):
    """For each injection pulse, the fb rise just before the first fb rise after the pulse starts."""
    fb_rise = _increasing(fb_rise, "fb_rise")
    inj_rise = _increasing(inj_rise, "inj_rise")

    injected = np.searchsorted(fb_rise, inj_rise, side="right")
    kept = (injected >= 1) & (injected < fb_rise.size)
    return fb_rise[injected[kept] - 1]


def lock_error_ps(refd_rise, optimal, window):
    """Worst |refd - optimal| in ps over the optimal edges in window, each against its nearest refd rise."""
    refd_rise = _increasing(refd_rise, "refd_rise")
    optimal = _increasing(optimal, "optimal")
    try:
        start, end = window
    except (TypeError, ValueError) as error:
        raise ValueError(f"window: expected (t_start, t_end), got {window!r}") from error
    start = _number(start, "window start")
    end = _number(end, "window end")
    if end <= start:
        raise ValueError(f"window: end {end} not after start {start}")

    inside = optimal[(optimal >= start) & (optimal <= end)]
    if inside.size == 0 or refd_rise.size == 0:
        raise ValueError(f"lock_error_ps: no optimal and refd edge pair in {window}")

    # nearest refd rise on either side
    later = np.clip(np.searchsorted(refd_rise, inside), 0, refd_rise.size - 1)
    earlier = np.clip(later - 1, 0, refd_rise.size - 1)
    error = np.minimum(np.abs(refd_rise[later] - inside), np.abs(refd_rise[earlier] - inside))
    return float(np.max(error) * 1e12)


# Spurs

def _spur(edge_times, f_ref, n, f_spur):
    times = _increasing(edge_times, "edge_times")
    f_ref = _number(f_ref, "f_ref", positive=True)
    n = _count(n, "n")
    f_spur = _number(f_spur, "f_spur", positive=True)
    t_ref = 1.0 / f_ref
    t_out = t_ref / n
    if times.size < 2:
        raise ValueError(f"edge_times: {times.size} edges")

    # whole reference periods, one edge each output period
    span = times[-1] - times[0]
    periods = int(round(span / t_ref))
    if periods < 2:
        raise ValueError(f"edge_times: span {span:.4g} s covers {span / t_ref:.3f} reference periods, need 2")
    if abs(span - periods * t_ref) > 0.05 * t_out:
        raise ValueError(f"edge_times: span {span / t_ref:.4f} reference periods, not a whole number")
    if times.size - 1 != periods * n:
        raise ValueError(f"edge_times: {times.size - 1} output periods over {periods} reference "
                         f"periods, expected {periods * n}")

    # whole periods of the offset, below the edge rate's Nyquist limit
    if f_spur >= 0.5 / t_out:
        raise ValueError(f"f_spur: {f_spur:.4g} Hz not below half the output frequency")
    cycles = int(round(span * f_spur))
    if cycles < 1 or abs(span - cycles / f_spur) > 0.05 * t_out:
        raise ValueError(f"edge_times: span {span * f_spur:.4f} periods of {f_spur:.4g} Hz, "
                         "not a whole number")

    # The line is fitted together with every harmonic of f_spur below the Nyquist limit. Over a
    # few periods a periodic error (a sawtooth, a tone) correlates with the ramp, and a line
    # fitted alone would tilt and take part of the tone with it.
    index = np.arange(times.size)
    nominal = index * t_out
    deviation = (times - times[0] - nominal) / t_out
    columns = [np.ones(times.size), index / index[-1]]
    nyquist = 0.5 / t_out
    harmonic = 1
    while harmonic * f_spur < nyquist * (1.0 + 1e-9):
        angle = 2.0 * np.pi * harmonic * f_spur * nominal
        columns.append(np.cos(angle))
        if harmonic * f_spur < nyquist * (1.0 - 1e-9):
            columns.append(np.sin(angle))
        harmonic += 1
    coefficients = np.linalg.lstsq(np.column_stack(columns), deviation, rcond=None)[0]
    amplitude = 2.0 * np.pi * math.hypot(coefficients[2], coefficients[3])
    if amplitude == 0.0:
        return -math.inf
    return 20.0 * math.log10(amplitude / 2.0)


def spur_dbc(edge_times, f_ref, n):
    """Reference spur in dBc of a clock at n * f_ref from its rising-edge times over whole reference periods."""
    return _spur(edge_times, f_ref, n, f_ref)


def spur_at_dbc(edge_times, f_ref, n, f_spur):
    """Sideband in dBc at offset f_spur; the edges also span whole periods of f_spur."""
    return _spur(edge_times, f_ref, n, f_spur)


# Settling

def settled_index(values, tolerance, hold):
    """First index from which every later value stays within +-tolerance of the mean of the last hold values,
    with at least hold values from it to the end."""
    values = _samples(values, "values")
    tolerance = _number(tolerance, "tolerance")
    if tolerance < 0:
        raise ValueError(f"tolerance: negative ({tolerance})")
    hold = _count(hold, "hold")
    if values.size < hold:
        raise ValueError(f"settled_index: {values.size} values, fewer than hold = {hold}")

    final = float(np.mean(values[-hold:]))
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if values.size - start < hold:
        raise ValueError(f"settled_index: never within {tolerance} of {final} for {hold} values")
    return start


# Supply current

def mean_over(t, values, start, end):
    """Time average of a sampled waveform over [start, end], by the trapezoid rule on the samples."""
    t = _increasing(t, "t")
    values = _samples(values, "values")
    if t.size != values.size:
        raise ValueError(f"mean_over: {t.size} times against {values.size} values")
    start = _number(start, "start")
    end = _number(end, "end")
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"mean_over: window {start}..{end} is empty or outside {t[0]}..{t[-1]}")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    samples = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(end, t, values)]))
    return float(np.trapezoid(samples, times) / (end - start))


# Edge pairs and delays

def first_delay_ps(t, reference, signal, level):
    """Delay in ps from the first rising crossing of reference to the next rising crossing of signal."""
    starts = edges(t, reference, level)
    stops = edges(t, signal, level)
    if starts.size == 0:
        raise ValueError("first_delay_ps: no rising reference edge")
    later = stops[stops > starts[0]]
    if later.size == 0:
        raise ValueError("first_delay_ps: no rising signal edge after the reference edge")
    return float((later[0] - starts[0]) * 1e12)


def paired_delays(starts, stops):
    """For each start, the delay to the first stop after it; a start with none after it is dropped."""
    starts = _increasing(starts, "starts")
    stops = _increasing(stops, "stops")
    index = np.searchsorted(stops, starts, side="right")
    kept = index < stops.size
    if not np.any(kept):
        raise ValueError("paired_delays: no stop after any start")
    return stops[index[kept]] - starts[kept]


def wrap(value, period):
    """value moved by whole periods into [-period / 2, period / 2)."""
    period = _number(period, "period", positive=True)
    value = _number(value, "value")
    return float(value - period * math.floor(value / period + 0.5))


def per_cycle_counts(edge_times, boundaries):
    """Number of edges in each interval [boundaries[k], boundaries[k + 1])."""
    edge_times = _increasing(edge_times, "edge_times")
    boundaries = _increasing(boundaries, "boundaries")
    if boundaries.size < 2:
        raise ValueError("per_cycle_counts: need two boundaries")
    return np.diff(np.searchsorted(edge_times, boundaries, side="left"))


# Phase response of single injection pulses

def pulse_response(rises, pulses, before, after):
    """Shift of a free-running clock by each pulse, from its rising edges. A line fitted to the rises
    in [p - before, p) predicts the later ones; w is the mean lateness of the rises in
    [p + after[0], p + after[1]] against it (positive: the pulse delays the clock), and e is the
    pulse's time after the predicted rise nearest it, in [-T/2, T/2). Times in s."""
    rises = _increasing(rises, "rises")
    pulses = _increasing(pulses, "pulses")
    before = _number(before, "before", positive=True)
    try:
        after_start, after_end = (_number(value, "after") for value in after)
    except (TypeError, ValueError) as error:
        raise ValueError(f"after: expected (start, end), got {after!r}") from error
    if after_end <= after_start or after_start < 0:
        raise ValueError(f"after: empty or negative window {after!r}")

    e_values, w_values, periods = [], [], []
    for pulse in pulses:
        early = rises[(rises >= pulse - before) & (rises < pulse)]
        late = rises[(rises >= pulse + after_start) & (rises <= pulse + after_end)]
        if early.size < 3 or late.size < 2:
            raise ValueError(f"pulse_response: {early.size} rises before and {late.size} after the pulse at {pulse}")
        period, intercept = np.polyfit(np.arange(early.size), early, 1)
        if period <= 0:
            raise ValueError(f"pulse_response: rises before the pulse at {pulse} do not advance")
        index = np.round((late - early[0]) / period)
        w_values.append(float(np.mean(late - (intercept + period * index))))
        nearest = intercept + period * np.round((pulse - intercept) / period)
        e_values.append(wrap(pulse - nearest, period))
        periods.append(float(period))
    return {"e_s": e_values, "w_s": w_values, "period_s": periods}


# Operating point from a run

def last_row(path):
    """Every vector's value in the last row of an ngspice wrdata file written with 'all'. Scale
    columns (time) may repeat; any other repeated name is an error."""
    try:
        with open(path, encoding="ascii") as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    if not names or not rows:
        raise ValueError(f"{path}: no vector names or no data rows")
    last = rows[-1]
    if len(last) != len(names):
        raise ValueError(f"{path}: {len(last)} fields in the last row for {len(names)} names")
    result = {}
    for name, field in zip(names, last):
        try:
            number = float(field)
        except ValueError as error:
            raise ValueError(f"{path}: {field!r} under {name} is not a number") from error
        if not math.isfinite(number):
            raise ValueError(f"{path}: {name} is not finite")
        if name == "time":
            continue
        if name in result:
            raise ValueError(f"{path}: repeated vector name {name}")
        result[name] = number
    return result


# Spur sources and spectral sideband

def fft_sideband_dbc(t, v, start, f_ref, n, periods, f_offset):
    """Larger sideband at +-f_offset around the carrier n * f_ref, in dBc, from an FFT of v over
    whole reference periods from start (uniformly resampled, no window)."""
    t = _increasing(t, "t")
    v = _samples(v, "v")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size}, {v.size})")
    f_ref = _number(f_ref, "f_ref", positive=True)
    n = _count(n, "n")
    periods = _count(periods, "periods")
    start = _number(start, "start")
    span = periods / f_ref
    if start < t[0] or start + span > t[-1]:
        raise ValueError(f"fft_sideband_dbc: {periods} periods from {start} s leave the record {t[0]}..{t[-1]} s")
    offset = _number(f_offset, "f_offset", positive=True) * span
    if abs(offset - round(offset)) > 1e-6 or round(offset) < 1:
        raise ValueError(f"f_offset: {f_offset} Hz is not a whole number of cycles over {periods} periods")
    samples = periods * n * 64
    grid = start + np.arange(samples) * (span / samples)
    signal = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(signal - signal.mean()))
    carrier, bins = periods * n, int(round(offset))
    if carrier - bins < 1:
        raise ValueError(f"f_offset: {f_offset} Hz is not below the carrier")
    side = max(spectrum[carrier - bins], spectrum[carrier + bins])
    if spectrum[carrier] == 0.0:
        raise ValueError("fft_sideband_dbc: no carrier")
    return float(20.0 * math.log10(max(side, 1e-300) / spectrum[carrier]))


def spur_shares(edge_times, pulse_times, f_ref, n, gate):
    """Reference spur in dBc of each source of edge-time error, over whole gating periods. The edges'
    deviation from a straight line is averaged over the gating periods; between one pulse and the
    next, a line through all but the first edge is the sawtooth, the first edge's distance from it
    is the injection's own disturbance (delta), and what changes from one gating period to the next
    is the dither, taken in the gating period where its tone is largest. Returns dBc for delta,
    sawtooth, dither and the rest."""
    times = _increasing(edge_times, "edge_times")
    pulses = _increasing(pulse_times, "pulse_times")
    n = _count(n, "n")
    gate = _count(gate, "gate")
    per = gate * n
    total = times.size - 1
    if total < 2 * per or total % per:
        raise ValueError(f"spur_shares: {total} output periods are not whole gating periods of {per}, at least 2")
    groups = total // per
    index = np.arange(times.size)
    slope, intercept = np.polyfit(index, times, 1)
    ideal = intercept + slope * index
    residual = times - ideal
    matrix = residual[:-1].reshape(groups, per)
    pattern = matrix.mean(axis=0)
    dither = np.append((matrix - pattern).ravel(), residual[-1] - pattern[0])

    # first edge after each pulse, as a position in the gating period
    inside = pulses[(pulses >= times[0]) & (pulses < times[-1])]
    first = sorted({int(np.searchsorted(times, pulse) % per) for pulse in inside})
    if not first:
        raise ValueError("spur_shares: no pulse among the edges")
    delta, sawtooth = np.zeros(per), np.zeros(per)
    for number, start in enumerate(first):
        stop = first[number + 1] if number + 1 < len(first) else first[0] + per
        positions = np.arange(start, stop) % per
        values = pattern[positions]
        x = np.arange(positions.size, dtype=float)
        if positions.size < 3:
            continue
        line_slope, line_intercept = np.polyfit(x[1:], values[1:], 1)
        line = line_intercept + line_slope * x
        sawtooth[positions] = line - line.mean()
        delta[start] = values[0] - line[0]
    rest = pattern - delta - sawtooth

    def tiled(part):
        return np.append(np.tile(part, groups), part[0])

    return {"delta": spur_dbc(ideal + tiled(delta), f_ref, n),
            "sawtooth": spur_dbc(ideal + tiled(sawtooth), f_ref, n),
            "dither": max(spur_dbc(ideal[group * per:(group + 1) * per + 1]
                                   + dither[group * per:(group + 1) * per + 1], f_ref, n)
                          for group in range(groups)),
            "rest": spur_dbc(ideal + tiled(rest - rest.mean()), f_ref, n)}


# Step response agreement

def step_error_pct(measured, predicted, size):
    """rms of the cycle-by-cycle difference between two responses, in % of the step's size."""
    measured = _samples(measured, "measured")
    predicted = _samples(predicted, "predicted")
    if measured.size != predicted.size or measured.size == 0:
        raise ValueError(f"step_error_pct: {measured.size} measured against {predicted.size} predicted cycles")
    size = _number(size, "size")
    if size == 0:
        raise ValueError("step_error_pct: the step's size is zero")
    return float(100.0 * math.sqrt(np.mean((measured - predicted) ** 2)) / abs(size))


# Per-cycle timing

def cycle_errors(ref_rise, refd_rise, optimal):
    """For each reference cycle that holds an optimal edge: (cycle index, optimal edge, refd minus that
    edge in ps), refd taken as its rise nearest the edge."""
    ref_rise = _increasing(ref_rise, "ref_rise")
    refd_rise = _increasing(refd_rise, "refd_rise")
    optimal = _increasing(optimal, "optimal")
    if refd_rise.size == 0:
        raise ValueError("cycle_errors: no refd edge")
    rows = []
    for index, (edge, next_edge) in enumerate(zip(ref_rise[:-1], ref_rise[1:])):
        near = optimal[(optimal > edge) & (optimal < next_edge)]
        if near.size:
            nearest = refd_rise[np.abs(refd_rise - near[0]).argmin()]
            rows.append((index, float(near[0]), float(1e12 * (nearest - near[0]))))
    return rows


def timing_errors(pulses, rises, period):
    """Each pulse's time after the last rise before it, moved into [-period / 2, period / 2)."""
    pulses = _increasing(pulses, "pulses")
    rises = _increasing(rises, "rises")
    result = []
    for pulse in pulses:
        before = rises[rises < pulse]
        if before.size == 0:
            raise ValueError(f"timing_errors: no rise before the pulse at {pulse}")
        result.append(wrap(pulse - before[-1], period))
    return result
