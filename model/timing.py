# Injection Edge Calibration on the ring's fb edge and the timing error that it leaves

import numpy as np

from model.measure import _number as _finite

FINE_TOP = 63
WIDE_STEP = 4




def _times(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numbers ({error})") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: expected a 1-D sequence of finite times")
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name}: times do not increase")
    return array


def decision(voltage, vdd):
    """The detector's early output read as a logic level; a level between 20 and 80 % of vdd is no
    decision and fails."""
    voltage, vdd = _finite(voltage, "early"), _finite(vdd, "vdd")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if voltage > 0.8 * vdd:
        return True
    if voltage < 0.2 * vdd:
        return False
    raise ValueError(f"early at {voltage:.3f} V is no logic level (vdd {vdd:.3f} V)")


def start_code(start):
    """A search's first fine code, checked against the fine range."""
    start = int(start)
    if not 0 <= start <= FINE_TOP:
        raise ValueError(f"start code {start} outside 0 to {FINE_TOP}")
    return start


def checked_decision(early):
    """One detector decision, which must be True or False."""
    if not isinstance(early, (bool, np.bool_)):
        raise ValueError(f"a decision is True or False, got {early!r}")
    return bool(early)


class CalibrationFailed(RuntimeError):
    pass


class EdgeCalibration:
    """The pull onto fb's rising edge as the logic makes it, one decision at a time: 4-LSB steps until
    the decisions turn, 1-LSB steps until they turn again, then a dither whose codes give the kept
    code, rounded half up. early = True puts refd after fb's rise, so refd moves earlier."""

    def __init__(self, start, dither=8, limit=32):
        start = start_code(start)
        if dither < 2 or limit < 1:
            raise ValueError("a dither of two decisions or more and a positive limit are needed")
        self.code = start
        self.dither = int(dither)
        self.limit = int(limit)
        self.stage = "wide"
        self.last = None
        self.codes = []
        self.decisions = []
        self.dither_codes = []
        self.kept = None

    def decide(self, early):
        """Take the decision made at the current code; returns the next code, or None once the kept
        code is known."""
        if self.kept is not None:
            raise CalibrationFailed("calibration has already ended")
        early = checked_decision(early)
        self.codes.append(self.code)
        self.decisions.append(early)
        turned = self.last is not None and early != self.last
        self.last = early

        if self.stage == "dither":
            self.dither_codes.append(self.code)
            if len(self.dither_codes) == self.dither:
                self.kept = (sum(self.dither_codes) + self.dither // 2) // self.dither
                return None
        size = WIDE_STEP if self.stage == "wide" and not turned else 1
        if turned and self.stage == "wide":
            self.stage = "lsb"
        elif turned and self.stage == "lsb":
            self.stage = "dither"
        if len(self.decisions) >= self.limit:
            raise CalibrationFailed(f"no kept code after {self.limit} decisions, codes {self.codes}")
        following = self.code - size if early else self.code + size
        if not 0 <= following <= FINE_TOP:
            raise CalibrationFailed(f"the fine code ran out of range at {self.code} (codes {self.codes})")
        self.code = following
        return following


class TurnSearch:
    """The code that the logic keeps, found from a start near it. Steps of `step` codes until the decisions
    turn, then single steps back until they turn again (at once for single steps). Without noise the logic's
    dither then alternates between the last two codes and keeps the upper one (its midpoint rounded half
    up), so the turn gives EdgeCalibration's kept code in fewer cycles."""

    def __init__(self, start, step=1, limit=32):
        start = start_code(start)
        if step < 1 or limit < 2:
            raise ValueError("a step of one code or more and a limit of two decisions or more are needed")
        self.code = start
        self.step = int(step)
        self.limit = int(limit)
        self.wide = self.step > 1
        self.codes = []
        self.decisions = []
        self.kept = None

    def decide(self, early):
        """Take the decision made at the current code; returns the next code, or None once the kept code is
        known."""
        if self.kept is not None:
            raise CalibrationFailed("the search has already ended")
        early = checked_decision(early)
        turned = bool(self.decisions) and early != self.decisions[-1]
        self.codes.append(self.code)
        self.decisions.append(early)
        if turned and not self.wide:
            self.kept = max(self.codes[-2:])
            return None
        if turned:
            self.wide = False
        if len(self.decisions) >= self.limit:
            raise CalibrationFailed(f"no kept code after {self.limit} decisions, codes {self.codes}")
        size = self.step if self.wide else 1
        following = self.code - size if early else self.code + size
        if not 0 <= following <= FINE_TOP:
            raise CalibrationFailed(f"the fine code ran out of range at {self.code} (codes {self.codes})")
        self.code = following
        return following


def seed_code(refd_low, refd_high, taps, coarse, target, low=8, high=56):
    """Coarse and fine code whose refd edge is nearest target, from refd at fine 0 (refd_low) and at
    fine 63 (refd_high) on one coarse tap and the rising crossings of every tap in that cycle. The
    coarse tap is chosen so that the fine code lands between low and high when it can."""
    refd_low, refd_high = _finite(refd_low, "refd_low"), _finite(refd_high, "refd_high")
    target = _finite(target, "target")
    taps = _times(taps, "taps")
    if not 0 <= coarse < taps.size:
        raise ValueError(f"coarse code {coarse} outside the {taps.size} taps")
    lsb = (refd_high - refd_low) / FINE_TOP
    if lsb <= 0:
        raise ValueError("refd does not move later with the fine code")
    choices = []
    for tap in range(taps.size):
        fine = (target - (refd_low + taps[tap] - taps[coarse])) / lsb
        if 0 <= fine <= FINE_TOP:
            choices.append((0 if low <= fine <= high else 1, abs(fine - FINE_TOP / 2), tap, int(round(fine))))
    if not choices:
        raise ValueError("no tap and fine code reaches the target")
    _, _, tap, fine = min(choices)
    return tap, fine, lsb


def injected_edge(fb_rises, inj_rise, period):
    """The fb rise that the injection pulse starting at inj_rise makes: the first one after it, within an
    output period."""
    fb_rises = _times(fb_rises, "fb_rises")
    inj_rise, period = _finite(inj_rise, "inj_rise"), _finite(period, "period")
    later = fb_rises[fb_rises > inj_rise]
    if not later.size or later[0] - inj_rise > period:
        raise ValueError("no fb rise within an output period after the injection pulse")
    return float(later[0])


def timing_error_ps(refd_rise, fb_rises, inj_rise, period):
    """refd's rise minus the injected fb edge, in ps (positive: refd late)."""
    refd_rise = _finite(refd_rise, "refd_rise")
    return 1e12 * (refd_rise - injected_edge(fb_rises, inj_rise, period))


def worst_ps(errors):
    """The largest magnitude among the errors, with its sign."""
    values = [_finite(value, "error") for value in errors]
    if not values:
        raise ValueError("no timing errors")
    return max(values, key=abs)


def one_in(times, start, stop, name):
    """The single crossing of times inside [start, stop); none or several fail."""
    times = _times(times, name)
    inside = times[(times >= start) & (times < stop)]
    if inside.size != 1:
        raise ValueError(f"{name}: {inside.size} rising edges in the cycle from {start:.4g} s, expected one")
    return float(inside[0])
