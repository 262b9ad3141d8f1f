# Edge timing against an ideal clock, for the supply-ripple bench

import math

import numpy as np

from model.measure import _increasing, _number


def whole_periods(edges, start, span):
    """Edges in [start, start + k span) for the largest whole k that the edges cover, and k."""
    edges = _increasing(edges, "edges")
    start = _number(start, "start")
    span = _number(span, "span", positive=True)
    if edges.size == 0:
        raise ValueError("edges: none")
    count = math.floor((edges[-1] - start) / span + 1e-9)
    if count < 1:
        raise ValueError(f"edges: {(edges[-1] - start) / span:.3f} periods of {span:.4g} s after {start:.4g} s, need 1")
    end = start + count * span
    return edges[(edges >= start) & (edges < end)], count


def time_interval_error(edges, period):
    """Each edge's distance from an ideal clock of the given period whose phase is fitted to the edges
    (mean zero). The edges must follow one another one period apart each, so a missing, extra or
    swapped edge fails."""
    edges = _increasing(edges, "edges")
    period = _number(period, "period", positive=True)
    if edges.size < 2:
        raise ValueError(f"edges: {edges.size} edges, need 2")
    gaps = np.diff(edges) / period
    if np.any((gaps < 0.5) | (gaps > 1.5)):
        index = int(np.flatnonzero((gaps < 0.5) | (gaps > 1.5))[0])
        raise ValueError(f"edges: gap {gaps[index]:.3f} periods after edge {index}, not one period")
    error = edges - edges[0] - period * np.arange(edges.size)
    return error - error.mean()


def dj_pp(edges, period, ripple_period, start):
    """Peak-to-peak deterministic jitter in seconds: the spread of the edges' time interval error
    against an ideal clock, over whole ripple periods from start. The ideal clock's period is given
    (the locked output's, T_ref / N), and its phase is fitted over the same whole periods."""
    period = _number(period, "period", positive=True)
    ripple_period = _number(ripple_period, "ripple_period", positive=True)
    ratio = ripple_period / period
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise ValueError(f"ripple_period: {ratio:.6f} output periods, not a whole number")
    inside, count = whole_periods(edges, start, ripple_period)
    expected = round(ratio) * count
    if inside.size != expected:
        raise ValueError(f"edges: {inside.size} edges in {count} ripple periods, expected {expected}")
    error = time_interval_error(inside, period)
    return float(error.max() - error.min())


def worst(figures):
    """Largest figure of a {label: value} mapping, with its label."""
    if not figures:
        raise ValueError("worst: no figures")
    values = {label: _number(value, f"figure {label}") for label, value in figures.items()}
    label = max(values, key=values.get)
    return label, values[label]


def cycle_edges(ref, fb, anchor, period):
    """For each reference edge, the fb rising edges nearest anchor - period, anchor and anchor + period
    after it: the optimal edge, the injected edge and the first edge after injection. Rows with an
    edge missing are dropped. Times are relative to their reference edge."""
    ref = _increasing(ref, "ref")
    fb = _increasing(fb, "fb")
    anchor = _number(anchor, "anchor")
    period = _number(period, "period", positive=True)
    rows = []
    for index, edge in enumerate(ref):
        row = []
        for offset in (-period, 0.0, period):
            target = edge + anchor + offset
            nearest = np.searchsorted(fb, target)
            choices = [i for i in (nearest - 1, nearest) if 0 <= i < fb.size]
            if not choices:
                break
            best = min(choices, key=lambda i: abs(fb[i] - target))
            if abs(fb[best] - target) > 0.5 * period:
                break
            row.append(fb[best] - edge)
        if len(row) == 3:
            rows.append((index, *row))
    return np.array(rows).reshape(-1, 4)


def tracking_errors(rows, skipped, gating=4):
    """Mean errors that the two tracking modes null, from cycle_edges rows (index, optimal, injected,
    after). skipped is the index of a skipped reference cycle. Optimal-edge mode compares the optimal
    edge in the cycle after the skip with the mean of its position in the skipped cycle and the cycle
    before it (the delay loop's decisions). The fallback mode compares the first edge after the skipped
    pulse with the mean of its position two and three cycles after the skip. Positive means late, so the
    ring runs slow."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise ValueError(f"rows: expected (index, optimal, injected, after) rows, got shape {rows.shape}")
    gating = int(gating)
    table = {int(row[0]): row[1:] for row in rows}
    optimal, fallback = [], []
    for index in sorted(table):
        if (index - skipped) % gating:
            continue
        need = [index - 1, index, index + 1, index + 2, index + 3]
        if not all(i in table for i in need):
            continue
        before, skip, after, second, third = (table[i] for i in need)
        optimal.append(after[0] - 0.5 * (skip[0] + before[0]))
        fallback.append(skip[2] - 0.5 * (second[2] + third[2]))
    if not optimal:
        raise ValueError("tracking_errors: no whole gating period with its neighbours")
    return float(np.mean(optimal)), float(np.mean(fallback)), len(optimal)


def relative_pp(edges, period, reference, reference_period, ripple_period, start, lag=0.0):
    """Peak-to-peak spread of each edge's time interval error less that of the latest reference edge at
    least lag before it, over whole ripple periods from start: the part of the jitter that the path
    from the reference edges to the clock adds. lag is the path's delay, so that an edge is matched
    with the reference edge that set it."""
    lag = _number(lag, "lag")
    inside, count = whole_periods(edges, start, ripple_period)
    references = _increasing(reference, "reference")
    references = references[(references >= start) & (references < start + count * ripple_period)]
    error = time_interval_error(inside, period)
    reference_error = time_interval_error(references, reference_period)
    index = np.searchsorted(references, inside - lag, side="right") - 1
    kept = index >= 0
    if kept.sum() < 2:
        raise ValueError("relative_pp: fewer than two edges after a reference edge")
    difference = error[kept] - reference_error[index[kept]]
    return float(difference.max() - difference.min())


def tone_pp(t, v, frequency, start, samples_per_period=1000):
    """Peak-to-peak amplitude of the tone at frequency in a sampled waveform, over whole periods from
    start."""
    t = _increasing(t, "t")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise ValueError("v: not a finite waveform of the same length as t")
    frequency = _number(frequency, "frequency", positive=True)
    start = _number(start, "start")
    periods = math.floor((t[-1] - start) * frequency + 1e-9)
    if periods < 1 or start < t[0]:
        raise ValueError(f"tone_pp: the waveform holds no whole period of {frequency:.4g} Hz from {start:.4g} s")
    count = periods * samples_per_period
    grid = start + np.arange(count) / (samples_per_period * frequency)
    samples = np.interp(grid, t, v)
    coefficient = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(2.0 * abs(coefficient))


def pattern_split(edges, period, group, ripple_period, start):
    """Split the time interval error over whole ripple periods into a pattern that repeats every group
    edges (the skipping pattern, averaged position by position over the window) and what remains (the
    ripple's share). Returns the peak-to-peak of each. The ripple period must hold a whole number of
    groups, so that the ripple itself averages out of the pattern."""
    group = int(group)
    inside, _ = whole_periods(edges, start, ripple_period)
    if group < 1 or inside.size % group or inside.size // group < 2:
        raise ValueError(f"pattern_split: {inside.size} edges do not make two or more whole groups of {group}")
    error = time_interval_error(inside, period)
    pattern = error.reshape(-1, group).mean(axis=0)
    remainder = error - np.tile(pattern, inside.size // group)
    return float(pattern.max() - pattern.min()), float(remainder.max() - remainder.min())


def median_delay(starts, stops):
    """Median delay from each start edge to the first stop edge after it. Start edges with no stop edge
    after them are left out; none at all fails."""
    starts = _increasing(starts, "starts")
    stops = _increasing(stops, "stops")
    index = np.searchsorted(stops, starts, side="right")
    kept = index < stops.size
    if not kept.any():
        raise ValueError("median_delay: no stop edge after a start edge")
    return float(np.median(stops[index[kept]] - starts[kept]))


def ripple_phasor(edges, period, group, ripple_period, start, periods=None):
    """The ripple's tone in the time interval error over whole ripple periods from start, as a complex
    amplitude A in seconds (the tone is Re(A exp(j 2 pi t / ripple_period)), so its peak-to-peak is
    2 |A|). The fit also takes out a pattern that repeats every group edges (the skipping pattern) and a
    straight line (a ring that still drifts), so that neither reads as ripple. The phase is referred to
    time 0, where every bench run starts its ripple. With periods, the window holds that many ripple
    periods and exactly as many edges as clock periods, where the edges need not go past its end."""
    group = int(group)
    ripple_period = _number(ripple_period, "ripple_period", positive=True)
    if periods is None:
        inside, _ = whole_periods(edges, start, ripple_period)
    else:
        edges = _increasing(edges, "edges")
        start = _number(start, "start")
        span = int(periods) * ripple_period
        inside = edges[(edges >= start) & (edges < start + span)]
        expected = round(span / _number(period, "period", positive=True))
        if int(periods) < 1 or inside.size != expected:
            raise ValueError(f"edges: {inside.size} edges in {periods} ripple periods, expected {expected}")
    if group < 1 or inside.size % group or inside.size // group < 2:
        raise ValueError(f"ripple_phasor: {inside.size} edges do not make two or more whole groups of {group}")
    error = time_interval_error(inside, period)
    omega = 2 * np.pi / ripple_period
    position = np.arange(inside.size) % group
    columns = [(position == k).astype(float) for k in range(group)]
    columns += [(inside - inside.mean()) / ripple_period, np.cos(omega * inside), np.sin(omega * inside)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("ripple_phasor: the window cannot tell the tone from the pattern and the drift")
    solution = np.linalg.lstsq(design, error, rcond=None)[0]
    cosine, sine = solution[-2], solution[-1]
    return complex(cosine, -sine)


def signed_share(part, whole):
    """Peak-to-peak of a path's tone projected on the whole run's tone: positive where the path adds to
    the whole, negative where it takes from it. Projections of paths that superpose add up to the
    whole's own peak-to-peak, 2 |whole|."""
    part, whole = complex(part), complex(whole)
    if not (np.isfinite(part.real) and np.isfinite(part.imag) and np.isfinite(whole.real) and np.isfinite(whole.imag)):
        raise ValueError("signed_share: not a finite tone")
    if abs(whole) == 0:
        raise ValueError("signed_share: the whole run has no tone to project on")
    return float(2 * (part * whole.conjugate()).real / abs(whole))
