"""A fine-code step in injection lock: how far the injected edge moves beyond the step's own share."""

import math

import numpy as np

from model import injection

# cycles judged after each step
CYCLES = 8
# the stepped and the control run, one deck up to the step, agree before it within this (ps)
AGREE_PS = 0.5
# the model's steady state repeats its skip pattern within this (ps)
STEADY_PS = 1e-3


def _times(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from error
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name}: need at least {least} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def _increasing(values, name, least=1):
    array = _times(values, name, least)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name}: times do not increase")
    return array


def _positive(value, name):
    number = float(value)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name}: must be positive and finite, got {value!r}")
    return number


# Edges of the run

def injected_lag(fb_rises, anchors, inj_rises):
    """Median delay from a reference cycle's anchor (its refi rise) to the first fb rise after that cycle's
    inj rise, over the cycles given by inj_rises. Each inj rise belongs to the last anchor before it."""
    fb_rises = _increasing(fb_rises, "fb rises", least=2)
    anchors = _increasing(anchors, "anchors", least=1)
    inj_rises = _increasing(inj_rises, "inj rises", least=1)
    if inj_rises[0] < anchors[0]:
        raise ValueError("an inj rise comes before the first anchor")
    owner = anchors[np.searchsorted(anchors, inj_rises, side="right") - 1]
    after = np.searchsorted(fb_rises, inj_rises, side="right")
    if after[-1] >= fb_rises.size:
        raise ValueError("no fb rise after the last inj rise")
    return float(np.median(fb_rises[after] - owner))


def edge_offsets(fb_rises, anchors, lag, period):
    """For each anchor, the time from it to the fb rise nearest anchor + lag, and the count of fb rises in
    each reference cycle, counted between points half a ring period before anchor + lag. An edge more than
    half a period from anchor + lag fails, since the ring has then left the edge it was locked on."""
    fb_rises = _increasing(fb_rises, "fb rises", least=2)
    anchors = _increasing(anchors, "anchors", least=2)
    period = _positive(period, "period")
    lag = float(lag)
    if not math.isfinite(lag):
        raise ValueError("lag: not finite")
    targets = anchors + lag
    index = np.clip(np.searchsorted(fb_rises, targets), 1, fb_rises.size - 1)
    nearest = np.where(np.abs(fb_rises[index - 1] - targets) <= np.abs(fb_rises[index] - targets),
                       index - 1, index)
    offsets = fb_rises[nearest] - anchors
    far = np.abs(offsets - lag) > period / 2
    if np.any(far):
        raise ValueError(f"no fb rise within half a period of cycle {int(np.flatnonzero(far)[0])}'s edge")
    bounds = targets - period / 2
    counts = np.diff(np.searchsorted(fb_rises, bounds, side="left"))
    return offsets, counts


# The step's own share

def _tables(e_table, w_table, delta_table):
    e_sorted, w_sorted, low, high = injection.basin(e_table, w_table)
    delta = _times(delta_table, "delta", least=3)
    if delta.shape != np.asarray(e_table).shape:
        raise ValueError("delta: not one value an e point")
    return e_sorted, w_sorted, delta[np.argsort(np.asarray(e_table, dtype=float))], low, high


def steady_edges(e_table, w_table, delta_table, step_ps, skip, cycles=2000):
    """Steady state of the per-cycle recursion at a free-running error of step_ps a reference cycle, by
    skip slot (slot k % skip, the last slot skipped). Returns the ring's error before each slot's pulse and
    the position of the edge after it, -e + delta(e) where the slot is injected and -e where it is skipped
    (ps, positive later). The edge before the injection sits at -e."""
    e_sorted, w_sorted, delta_sorted, _, _ = _tables(e_table, w_table, delta_table)
    trace = injection.iterate(e_sorted, w_sorted, step_ps, skip, cycles)
    if trace is None:
        raise ValueError(f"the recursion leaves the basin at {step_ps:+.2f} ps a cycle")
    trace = np.asarray(trace)
    if np.max(np.abs(trace[-skip:] - trace[-2 * skip:-skip])) > STEADY_PS:
        raise ValueError("the recursion has not reached its steady state")
    # trace index k is slot k % skip
    error = np.roll(trace[-skip:], (trace.size - skip) % skip)
    injected = np.arange(skip) != skip - 1
    after = -error + np.where(injected, np.interp(error, e_sorted, delta_sorted), 0.0)
    return {"error_ps": error, "edge_ps": after}


def rates(pulses, t_up, t_down):
    """Share of each interval between consecutive pulse instants that the ring spends at the second code,
    between the step up at t_up and the step down at t_down. Interval k runs from pulse k to pulse k + 1,
    and the last pulse closes the last interval."""
    pulses = _increasing(pulses, "pulse instants", least=2)
    t_up, t_down = float(t_up), float(t_down)
    if not (math.isfinite(t_up) and math.isfinite(t_down) and t_up < t_down):
        raise ValueError("the step up must come before the step down")
    start, stop = pulses[:-1], pulses[1:]
    inside = np.clip(np.minimum(stop, t_down) - np.maximum(start, t_up), 0.0, None)
    return inside / (stop - start)


def step_share(e_table, w_table, delta_table, before_ps, after_ps, skip, rate):
    """The step's own share: the move of the edges of each cycle when the ring's per-cycle error goes from
    before_ps to after_ps for the share rate[k] of interval k, from the recursion at its steady state at
    before_ps (cycle 0 is slot 0). Returns the move of the edge after each pulse (-e + delta(e), -e where
    the slot is skipped) and of the edge before it (-e), against the ring that stays at before_ps, over
    len(rate) + 1 cycles (ps, positive later)."""
    e_sorted, w_sorted, delta_sorted, low, high = _tables(e_table, w_table, delta_table)
    rate = _times(rate, "rate")
    if np.any((rate < 0) | (rate > 1)):
        raise ValueError("rate: shares lie between 0 and 1")
    skip = int(skip)
    start = steady_edges(e_table, w_table, delta_table, before_ps, skip)["error_ps"][0]

    def trace(shares):
        error = [start]
        for k, share in enumerate(shares):
            injected = (k % skip) != skip - 1
            value = error[-1] - (np.interp(error[-1], e_sorted, w_sorted) if injected else 0.0) \
                + before_ps + share * (after_ps - before_ps)
            if not low < value < high:
                raise ValueError(f"the recursion leaves the basin at cycle {k + 1}")
            error.append(value)
        error = np.asarray(error)
        injected = np.arange(error.size) % skip != skip - 1
        return error, -error + np.where(injected, np.interp(error, e_sorted, delta_sorted), 0.0)

    stepped, held = trace(rate), trace(np.zeros(rate.size))
    return {"edge_ps": stepped[1] - held[1], "before_ps": -(stepped[0] - held[0])}


# Judging the step

def code_step(offsets_ps, control_ps, skip, up, down, share_ps, cycles=CYCLES, agree_ps=AGREE_PS):
    """Largest move of a per-cycle edge beyond the step's own share, after a step up before cycle up and
    back down before cycle down (the first cycles after each step, counted from the run's first cycle).
    The control run holds the first code throughout, so that the ring's own drift in lock drops out, and
    it must agree with the stepped run before the step within agree_ps. share_ps is the step's own move
    of the edge at each cycle. Returns the signed worst deviation after each step (ps, positive later) and
    the cycle where it fell."""
    offsets = _times(offsets_ps, "offsets")
    control = _times(control_ps, "control offsets")
    share = _times(share_ps, "share")
    skip = int(skip)
    up, down, cycles = int(up), int(down), int(cycles)
    if cycles < 1 or skip < 1:
        raise ValueError("cycles and skip: need one or more")
    if up < skip:
        raise ValueError(f"step up at cycle {up}: a skip pattern must come before it")
    if down < up + cycles:
        raise ValueError(f"step down at cycle {down}: the step up is judged until cycle {up + cycles}")
    for values, name in ((offsets, "stepped run"), (control, "control run"), (share, "share")):
        if values.size < down + cycles:
            raise ValueError(f"{name}: {values.size} cycles, the step down is judged until cycle {down + cycles}")
    apart = np.max(np.abs(offsets[:up] - control[:up]))
    if apart > agree_ps:
        raise ValueError(f"the runs differ by {apart:.2f} ps before the step: not the same start")

    def worst(first):
        cycle = np.arange(first, first + cycles)
        deviation = offsets[cycle] - control[cycle] - share[cycle]
        index = int(np.argmax(np.abs(deviation)))
        return {"ps": float(deviation[index]), "cycle": int(cycle[index])}

    result = {"up": worst(up), "down": worst(down)}
    result["worst_ps"] = max(abs(result["up"]["ps"]), abs(result["down"]["ps"]))
    return result


def worst_of(results):
    """The largest magnitude over a mapping of code_step results, with its key and step."""
    if not results:
        raise ValueError("no code-step results")
    key, step = max(((key, step) for key in results for step in ("up", "down")),
                    key=lambda item: abs(results[item[0]][item[1]]["ps"]))
    return abs(results[key][step]["ps"]), key, step


def slip(counts, n, ring_error, low, high):
    """Why the run slipped, or None: a reference cycle without exactly n fb rises, or the ring's error at a
    reference instant (periods) outside the lock point's basin (low, high)."""
    counts = _times(counts, "counts")
    error = _times(ring_error, "ring error")
    if not low < 0 < high:
        raise ValueError("the basin must contain the lock point")
    wrong = np.flatnonzero(counts != int(n))
    if wrong.size:
        return f"cycle {int(wrong[0])} holds {int(counts[wrong[0]])} fb rises, not {int(n)}"
    out = np.flatnonzero((error <= low) | (error >= high))
    if out.size:
        return (f"the ring's error at cycle {int(out[0])} is {error[out[0]]:+.3f} periods, outside the basin "
                f"({low:+.3f}, {high:+.3f})")
    return None
