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

def steady_edges(e_table, w_table, delta_table, step_ps, skip, cycles=2000):
    """Steady state of the per-cycle recursion at a free-running error of step_ps a reference cycle, by
    skip slot (slot k % skip, the last slot skipped). Returns the ring's error before each slot's pulse and
    the position of the edge after it, -e + delta(e) where the slot is injected and -e where it is skipped
    (ps, positive later). The edge before the injection sits at -e."""
    e_sorted, w_sorted, _, _ = injection.basin(e_table, w_table)
    delta = _times(delta_table, "delta", least=3)
    if delta.shape != np.asarray(e_table).shape:
        raise ValueError("delta: not one value an e point")
    delta_sorted = delta[np.argsort(np.asarray(e_table, dtype=float))]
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


# Judging the step

def code_step(offsets_ps, control_ps, skip, up, down, steady_ps, cycles=CYCLES, agree_ps=AGREE_PS):
    """Largest move of a per-cycle edge beyond the steady move between two codes, after a step up at cycle
    up and back down at cycle down (the first cycles after each step, counted from the run's first cycle,
    slot k % skip). The control run holds the first code throughout, so that the ring's own drift in lock
    drops out, and it must agree with the stepped run before the step within agree_ps. steady_ps is the
    steady move of each slot from the first code to the second. Returns the signed worst deviation after
    each step (ps, positive later) and the cycle where it fell."""
    offsets = _times(offsets_ps, "offsets")
    control = _times(control_ps, "control offsets")
    skip = int(skip)
    steady = _times(steady_ps, "steady move", least=1)
    if skip < 1 or steady.size != skip:
        raise ValueError(f"steady move: {steady.size} values for a skip pattern of {skip}")
    up, down, cycles = int(up), int(down), int(cycles)
    if cycles < 1:
        raise ValueError("cycles: need one or more")
    if up < skip:
        raise ValueError(f"step up at cycle {up}: a skip pattern must come before it")
    if down < up + cycles:
        raise ValueError(f"step down at cycle {down}: the step up is judged until cycle {up + cycles}")
    for values, name in ((offsets, "stepped run"), (control, "control run")):
        if values.size < down + cycles:
            raise ValueError(f"{name}: {values.size} cycles, the step down is judged until cycle {down + cycles}")
    apart = np.max(np.abs(offsets[:up] - control[:up]))
    if apart > agree_ps:
        raise ValueError(f"the runs differ by {apart:.2f} ps before the step: not the same start")

    def worst(first, move):
        cycle = np.arange(first, first + cycles)
        deviation = offsets[cycle] - control[cycle] - move[cycle % skip]
        index = int(np.argmax(np.abs(deviation)))
        return {"ps": float(deviation[index]), "cycle": int(cycle[index])}

    result = {"up": worst(up, steady), "down": worst(down, np.zeros(skip))}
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
