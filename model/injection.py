"""Injection measurements from edge times: phase response of one pulse, slips and flips, lock range."""

import math

import numpy as np

# a ring whose phase moved by this much of a period against the reference has left its lock point, unless
# the measured basin says otherwise
LOST_CYCLES = 0.25
# steady state: each slot of the last skip pattern repeats the one before within this much of a period
REPEAT_CYCLES = 0.02
# a run still settling counts as held only if each pattern's change is below this share of the one before
CONTRACTING = 0.5
# edges of two runs from one initial state agree before the pulse within this (s); the runs' time steps differ
SAME_EDGE = 2e-12
# an edge this close before inj's mid-rise already feels the pulse (s)
GUARD = 30e-12


def _times(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name}: need at least {least} times, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name}: times do not increase")
    return array


def _finite(value, name):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


# Phase response of one pulse

def timing_error(rises, t_pulse):
    """The pulse's time minus the nearest rising ring edge: positive when the ring is early at the pulse."""
    rises = _times(rises, "rises", least=2)
    t_pulse = _finite(t_pulse, "t_pulse")
    if not rises[0] <= t_pulse <= rises[-1]:
        raise ValueError("t_pulse lies outside the ring's edges")
    nearest = rises[np.argmin(np.abs(rises - t_pulse))]
    return float(t_pulse - nearest)


def _matched(base, pulsed, t_pulse, since=None):
    base = _times(base, "base edges", least=2)
    pulsed = _times(pulsed, "pulsed edges", least=2)
    # the reference edge ahead of the pulse generator can already move an edge in flight
    boundary = t_pulse - GUARD if since is None else min(_finite(since, "since"), t_pulse - GUARD)
    before_base = base[base < boundary]
    before_pulsed = pulsed[pulsed < boundary]
    count = min(before_base.size, before_pulsed.size)
    # a pulse can only move edges after it, so both runs share the edges before it
    if count and np.max(np.abs(before_base[:count] - before_pulsed[:count])) > SAME_EDGE:
        raise ValueError("the two runs differ before the pulse: not the same initial state")
    return base, pulsed


def pulse_shift(base, pulsed, t_pulse, settle, since=None):
    """Mean shift (pulsed minus base, positive = later) of the ring edges more than settle after the pulse,
    matched by index from the start of both runs. Edges before since (the pulse's reference edge, if given)
    must agree in both runs."""
    base, pulsed = _matched(base, pulsed, t_pulse, since)
    settle = _finite(settle, "settle")
    count = min(base.size, pulsed.size)
    late = np.flatnonzero(base[:count] > t_pulse + settle)
    if late.size < 2:
        raise ValueError(f"only {late.size} edges later than {settle} s after the pulse")
    shifts = pulsed[late] - base[late]
    if np.ptp(shifts) > 0.25 * np.mean(np.diff(base)):
        raise ValueError("the late edges do not share one shift: the ring has not settled after the pulse")
    return float(np.mean(shifts))


def first_edge_shift(base, pulsed, t_pulse, since=None):
    """Shift of the first edge after the pulse start (pulsed minus base run, same index). Edges before since
    (the pulse's reference edge, if given) must agree in both runs."""
    base, pulsed = _matched(base, pulsed, t_pulse, since)
    index = int(np.searchsorted(base, t_pulse - GUARD))
    if index >= base.size or index >= pulsed.size:
        raise ValueError("no edge after the pulse")
    return float(pulsed[index] - base[index])


def zero_crossing(e, w):
    """e at which a restoring w(e) (rising through zero) crosses zero, by linear interpolation; the
    crossing nearest the middle of the e range if there are several."""
    e = np.asarray(e, dtype=float)
    w = np.asarray(w, dtype=float)
    if e.shape != w.shape or e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)) \
            or not np.all(np.isfinite(w)):
        raise ValueError("zero_crossing: e and w must be equal-length finite sequences of two or more")
    order = np.argsort(e)
    e, w = e[order], w[order]
    found = [e[i] - w[i] * (e[i + 1] - e[i]) / (w[i + 1] - w[i])
             for i in range(e.size - 1) if w[i] < 0 <= w[i + 1]]
    if not found:
        raise ValueError("w(e) has no restoring zero crossing in the measured range")
    middle = 0.5 * (e[0] + e[-1])
    return float(min(found, key=lambda value: abs(value - middle)))


# Held runs

def ring_phase(rises, instants):
    """The ring's phase in whole periods at each instant, counted from its first rising edge."""
    rises = _times(rises, "rises", least=2)
    instants = _times(instants, "instants")
    if instants[0] < rises[0] or instants[-1] >= rises[-1]:
        raise ValueError("an instant lies outside the ring's edges")
    index = np.searchsorted(rises, instants, side="right") - 1
    return index + (instants - rises[index]) / (rises[index + 1] - rises[index])


def phase_offsets(rises, first, t_ref, n, cycles):
    """The ring's phase at each reference instant less N periods a cycle, from the first instant (periods)."""
    t_ref = _finite(t_ref, "t_ref")
    instants = _finite(first, "first") + t_ref * np.arange(int(cycles))
    phase = ring_phase(rises, instants)
    return phase - phase[0] - int(n) * np.arange(int(cycles))


def judge(offsets, skip, low=-LOST_CYCLES, high=LOST_CYCLES, start=0.0):
    """held, slip, flip or drifting, from the phase offsets of a held run whose ring starts `start` periods
    from the lock point (positive: early). The ring is lost once its error leaves (low, high), the lock
    point's basin in periods; it has flipped if it then settles half a period away, and slipped otherwise."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 * skip or not np.all(np.isfinite(offsets)):
        raise ValueError(f"judge: need two skip patterns of finite offsets, got {offsets.size}")
    if not low < 0 < high:
        raise ValueError("judge: the basin must contain the lock point")
    moved = offsets - offsets[0] + _finite(start, "start")
    last, before = moved[-skip:], moved[-2 * skip:-skip]
    repeats = np.max(np.abs(last - before)) < REPEAT_CYCLES
    if np.min(moved) <= low or np.max(moved) >= high:
        final = moved[-1]
        return "flip" if repeats and abs(final - round(final)) > LOST_CYCLES else "slip"
    if repeats:
        return "held"
    # still settling: held if the change from pattern to pattern shrinks and its sum stays in the basin
    if offsets.size >= 3 * skip:
        change = last - before
        earlier = before - moved[-3 * skip:-2 * skip]
        # the first pattern's first edge is the start itself, so that slot is left out of the ratio
        ratio = np.max(np.abs(change[1:])) / max(np.max(np.abs(earlier[1:])), 1e-12)
        if ratio < CONTRACTING:
            limit = last + change * ratio / (1 - ratio)
            if low < np.min(limit) and np.max(limit) < high:
                return "held"
    return "drifting"


# Lock range from the phase response

def error_step_ps(error_pct, t_ref):
    """N dT: the timing error that one reference cycle adds for a free-running error in percent
    (positive for a fast ring, which runs early)."""
    ratio = _finite(error_pct, "error_pct") / 100
    return _finite(t_ref, "t_ref") * 1e12 * ratio / (1 + ratio)


def basin(e_table, w_table):
    """The lock point's basin: from the nearest non-restoring zero of w (falling through zero, where the ring
    turns onto its other edge) or the table's end below zero, to the same above it."""
    e_table = np.asarray(e_table, dtype=float)
    w_table = np.asarray(w_table, dtype=float)
    if e_table.shape != w_table.shape or e_table.ndim != 1 or e_table.size < 3 \
            or not np.all(np.isfinite(e_table)) or not np.all(np.isfinite(w_table)):
        raise ValueError("basin: e and w must be equal-length finite sequences of three or more")
    order = np.argsort(e_table)
    e_table, w_table = e_table[order], w_table[order]
    if not np.all(np.diff(e_table) > 0):
        raise ValueError("basin: repeated e points")
    if not e_table[0] < 0 < e_table[-1]:
        raise ValueError("basin: the table does not span the lock point at e = 0")
    falling = [e_table[i] - w_table[i] * (e_table[i + 1] - e_table[i]) / (w_table[i + 1] - w_table[i])
               for i in range(e_table.size - 1) if w_table[i] >= 0 > w_table[i + 1]]
    low = max([value for value in falling if value < 0], default=e_table[0])
    high = min([value for value in falling if value > 0], default=e_table[-1])
    return e_table, w_table, low, high


def iterate(e_table, w_table, step_ps, skip, cycles=2000):
    """Timing error before each pulse from e[k+1] = e[k] - w(e[k]) + N dT, with every skip-th pulse left
    out. Returns the errors, or None once the error leaves the lock point's basin."""
    e_table, w_table, low, high = basin(e_table, w_table)
    error, trace = 0.0, []
    for k in range(cycles):
        if not low < error < high:
            return None
        trace.append(error)
        injected = (k % skip) != skip - 1
        error = error - (np.interp(error, e_table, w_table) if injected else 0.0) + step_ps
    return trace


def predicted_limit(e_table, w_table, t_ref, sign, skip=4, resolution=0.005, most=5.0):
    """Largest free-running error in percent (of the given sign) that the iteration holds."""
    if sign not in (1, -1):
        raise ValueError("sign must be +1 or -1")
    held, lost = 0.0, None
    error = resolution
    # coarse walk, then halving between the last held and first lost error
    while error <= most:
        if iterate(e_table, w_table, error_step_ps(sign * error, t_ref), skip) is None:
            lost = error
            break
        held, error = error, error * 1.5
    if lost is None:
        return most
    while lost - held > resolution:
        middle = 0.5 * (held + lost)
        if iterate(e_table, w_table, error_step_ps(sign * middle, t_ref), skip) is None:
            lost = middle
        else:
            held = middle
    return held


def lock_range(limits):
    """The smaller side of a lock range given as {sign: percent}; both signs are needed."""
    if set(limits) != {1, -1}:
        raise ValueError("lock_range: need the limit at both signs")
    values = [_finite(limits[sign], f"limit at {sign:+d}") for sign in (1, -1)]
    if min(values) < 0:
        raise ValueError("lock_range: a limit is negative")
    return min(values)
