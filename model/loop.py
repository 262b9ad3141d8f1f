"""Sampled loop model of the ring, injection, delay line and detector, one reference cycle a step."""

import json
import math
import random
from dataclasses import asdict, dataclass, field
from pathlib import Path

from model.injection import basin

N_CODES = {8: 0, 10: 1, 12: 2}


class TablesError(ValueError):
    pass


def _numbers(values, name, length=None, increasing=False):
    if not isinstance(values, (list, tuple)) or not values:
        raise TablesError(f"{name}: expected a non-empty list")
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TablesError(f"{name}: {value!r} is not a finite number")
        out.append(float(value))
    if length is not None and len(out) != length:
        raise TablesError(f"{name}: {len(out)} values, expected {length}")
    if increasing and any(b <= a for a, b in zip(out, out[1:])):
        raise TablesError(f"{name}: values must increase")
    return out


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TablesError(f"{name}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise TablesError(f"{name}: must be positive, got {value}")
    return float(value)


def interpolate(x, xs, ys):
    """Piecewise-linear, held at the end values outside the table."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    fraction = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + fraction * (ys[high] - ys[low])


@dataclass
class Tables:
    """One corner's plant figures, times in ps, frequencies in Hz.

    Sign conventions: e is the ring's rising edge minus the injection instant (positive = ring late),
    w is the shift of every ring edge after the pulse's start (positive = delays the ring), so a restoring
    injection has w falling through zero. delta is the further shift of the first edge after the pulse's
    start. refi_ps is the injection instant after the reference edge, which measured tables place at the
    lock point, where w = 0. pulse_ps is the pulse's start (inj rising at the ring), refi_ps if not given.
    dco_hz is either 16 lists of 256 frequencies or {"f0": [16], "slope": [16]} for
    f = f0[band] + slope[band] * fine. dcdl_coarse_ps and dcdl_fine_ps are either a step or a list of
    delays per code counted from code 0.
    """

    corner: str
    f_ref_hz: float
    dco_hz: object
    w_table: dict
    delta_table: dict
    dcdl_base_ps: float
    dcdl_coarse_ps: object
    dcdl_fine_ps: object
    refi_ps: float
    replica_ps: float
    bbpd_offset_ps: float
    fb_ps: float
    w_by_n: dict = field(default_factory=dict)
    delta_by_n: dict = field(default_factory=dict)
    source: str = ""
    notes: dict = field(default_factory=dict)
    pulse_ps: float = None

    def __post_init__(self):
        self.f_ref_hz = _number(self.f_ref_hz, "f_ref_hz", positive=True)
        for name in ("dcdl_base_ps", "refi_ps", "replica_ps", "bbpd_offset_ps", "fb_ps"):
            setattr(self, name, _number(getattr(self, name), name))
        self.pulse_ps = self.refi_ps if self.pulse_ps is None else _number(self.pulse_ps, "pulse_ps")
        if abs(self.refi_ps - self.pulse_ps) >= 1e12 / self.f_ref_hz / 8:
            raise TablesError("pulse_ps: the pulse must start within an eighth of a reference period of the "
                              "injection instant")
        self._check_dco()
        self._check_response(self.w_table, "w_table", "w_ps")
        self._check_response(self.delta_table, "delta_table", "delta_ps")
        for key, table in self.w_by_n.items():
            self._check_response(table, f"w_by_n[{key}]", "w_ps")
        for key, table in self.delta_by_n.items():
            self._check_response(table, f"delta_by_n[{key}]", "delta_ps")
        self._check_steps(self.dcdl_coarse_ps, "dcdl_coarse_ps", 32)
        self._check_steps(self.dcdl_fine_ps, "dcdl_fine_ps", 64)

    def _check_dco(self):
        table = self.dco_hz
        if isinstance(table, dict):
            if set(table) != {"f0", "slope"}:
                raise TablesError("dco_hz: a fit needs exactly f0 and slope")
            for value in _numbers(table["f0"], "dco_hz.f0", 16):
                if value <= 0:
                    raise TablesError("dco_hz.f0: frequencies must be positive")
            _numbers(table["slope"], "dco_hz.slope", 16)
        elif isinstance(table, list) and len(table) == 16:
            for band, row in enumerate(table):
                if min(_numbers(row, f"dco_hz[{band}]", 256)) <= 0:
                    raise TablesError(f"dco_hz[{band}]: frequencies must be positive")
        else:
            raise TablesError("dco_hz: expected 16 x 256 frequencies or a per-band fit")

    @staticmethod
    def _check_response(table, name, key):
        if not isinstance(table, dict) or set(table) != {"e_ps", key}:
            raise TablesError(f"{name}: expected e_ps and {key}")
        e = _numbers(table["e_ps"], f"{name}.e_ps", increasing=True)
        _numbers(table[key], f"{name}.{key}", len(e))

    @staticmethod
    def _check_steps(value, name, length):
        if isinstance(value, list):
            delays = _numbers(value, name, length)
            if delays[0] != 0:
                raise TablesError(f"{name}: a delay list starts at 0 for code 0")
        else:
            _number(value, name, positive=True)

    @classmethod
    def linear(cls, beta=0.5, f_dco_hz=1.0e9, fine_slope_hz=0.5e6, n=10, corner="synthetic", delta_ps=0.0,
               dcdl_coarse_ps=150.0, dcdl_fine_ps=5.0, **changes):
        """Tables with a linear injection w = -beta e over +-T_out/4 and every band alike, for tests."""
        quarter = 1e12 / f_dco_hz / 4
        e = [-quarter, 0.0, quarter]
        fields = dict(corner=corner, f_ref_hz=100e6,
                      dco_hz={"f0": [f_dco_hz - 128 * fine_slope_hz] * 16, "slope": [fine_slope_hz] * 16},
                      w_table={"e_ps": e, "w_ps": [-beta * x for x in e]},
                      delta_table={"e_ps": e, "delta_ps": [delta_ps] * 3},
                      dcdl_base_ps=400.0, dcdl_coarse_ps=dcdl_coarse_ps, dcdl_fine_ps=dcdl_fine_ps,
                      refi_ps=2500.0, replica_ps=0.0, bbpd_offset_ps=0.0, fb_ps=100.0,
                      source=f"synthetic: linear injection, beta {beta}")
        fields.update(changes)
        return cls(**fields)

    # lookups
    def f_dco(self, band, fine):
        if not (0 <= band <= 15 and 0 <= fine <= 255):
            raise TablesError(f"DCO code out of range: band {band}, fine {fine}")
        if isinstance(self.dco_hz, dict):
            return self.dco_hz["f0"][band] + self.dco_hz["slope"][band] * fine
        return self.dco_hz[band][fine]

    def refd_ps(self, coarse, fine):
        """refd delay after the reference edge."""
        if not (0 <= coarse <= 31 and 0 <= fine <= 63):
            raise TablesError(f"DCDL code out of range: coarse {coarse}, fine {fine}")
        return self.dcdl_base_ps + _step_delay(self.dcdl_coarse_ps, coarse) + _step_delay(self.dcdl_fine_ps, fine)

    def response(self, n):
        w = self.w_by_n.get(str(n), self.w_table)
        delta = self.delta_by_n.get(str(n), self.delta_table)
        return (w["e_ps"], w["w_ps"]), (delta["e_ps"], delta["delta_ps"])

    # storage
    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise TablesError(f"{path}: not JSON ({error})") from error
        if not isinstance(data, dict):
            raise TablesError(f"{path}: expected an object")
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known
        if unknown:
            raise TablesError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            return cls(**data)
        except TypeError as error:
            raise TablesError(f"{path}: {error}") from error


def _step_delay(steps, code):
    return steps[code] if isinstance(steps, list) else steps * code


def lock_point(e_ps, w_ps):
    """The restoring zero of w (falling through zero) nearest e = 0."""
    zeros = []
    for (e0, w0), (e1, w1) in zip(zip(e_ps, w_ps), zip(e_ps[1:], w_ps[1:])):
        if w0 > 0 >= w1 or (w0 == 0 and w1 < 0):
            zeros.append(e0 + (e1 - e0) * w0 / (w0 - w1))
    if not zeros:
        raise TablesError("w has no restoring zero: the injection cannot hold the ring")
    return min(zeros, key=abs)


def basin_ps(e_ps, w_ps, lock_ps):
    """The lock point's measured basin as offsets from it: out to the nearest non-restoring zero of w on
    each side (rising through zero, where the ring turns onto another edge), or to the table's ends."""
    # the injection runs' convention has e of the other sign, and the basin in it
    _, _, low, high = basin([lock_ps - value for value in e_ps], w_ps)
    return -high, -low


@dataclass
class Outcome:
    early: bool
    fb_edges_ps: list
    error_ps: float
    injected: bool = False
    flipped: bool = False


class Plant:
    """The ring, injection path, delay line and detector, stepped one reference cycle a call.

    Times inside are absolute ps from the first reference edge, and each cycle's outputs are
    given from that cycle's reference edge. The ring's rising edge at out000 is tracked as
    an absolute time, so a slip of a whole period shows as a count of N - 1 or N + 1 fb edges.
    """

    def __init__(self, tables, n, seed=0, noise_ps=2.0, start_error_ps=None):
        if n not in N_CODES:
            raise TablesError(f"N must be 8, 10 or 12, got {n}")
        self.tables = tables
        self.n = n
        self.noise_ps = float(noise_ps)
        self.random = random.Random(seed)
        self.t_ref = 1e12 / tables.f_ref_hz
        (self.w_e, self.w_w), (self.delta_e, self.delta_d) = tables.response(n)
        self.lock_ps = lock_point(self.w_e, self.w_w)
        self.basin_ps = basin_ps(self.w_e, self.w_w, self.lock_ps)
        self.cycle_index = 0
        # ring starts at an arbitrary phase unless told
        period = self.t_ref / n
        offset = self.random.uniform(-period / 2, period / 2) if start_error_ps is None else start_error_ps
        self.next_edge = tables.refi_ps + offset
        self.fb_edges = []
        self.last_error_ps = offset

    # injection correction, read over one period of the ring
    def w(self, e_ps, period=None):
        if period is None:
            return interpolate(e_ps, self.w_e, self.w_w)
        return self._periodic(e_ps, self.w_e, self.w_w, period)

    def delta(self, e_ps, period=None):
        if period is None:
            return interpolate(e_ps, self.delta_e, self.delta_d)
        return self._periodic(e_ps, self.delta_e, self.delta_d, period)

    def wrap(self, error, period):
        """Error at which to read w and delta, and whether the ring has left the lock point's basin.

        The error is taken within half a period of the lock point and the tables are read over the
        whole period around it, across the unmeasured gap between their ends by interpolation to the
        other end one period on. Only an error outside the measured basin counts as a flip."""
        offset = (error - self.lock_ps + period / 2) % period - period / 2
        low, high = self.basin_ps
        return self.lock_ps + offset, not low < offset < high

    def _periodic(self, e_ps, e_table, values, period):
        first = e_table[0]
        x = first + (e_ps - first) % period
        if x <= e_table[-1] or e_table[-1] - first >= period:
            return interpolate(x, e_table, values)
        # the gap between the table's ends, one period round
        fraction = (x - e_table[-1]) / (first + period - e_table[-1])
        return values[-1] + fraction * (values[0] - values[-1])

    def period_ps(self, band, fine):
        return 1e12 / self.tables.f_dco(band, fine)

    def _ring_edges(self, end, period):
        """Ring rising edges from the next one up to end, leaving next_edge at the first after it."""
        edges = []
        while self.next_edge < end:
            edges.append(self.next_edge)
            self.next_edge += period
        return edges

    def cycle(self, codes):
        tables, n = self.tables, self.n
        if int(codes.get("div_n", N_CODES[n])) != N_CODES[n]:
            raise TablesError(f"div_n {codes.get('div_n')} does not select N = {n}")
        period = self.period_ps(int(codes["band"]), int(codes["fine"]))
        start = self.cycle_index * self.t_ref
        end = start + self.t_ref
        injection = start + tables.refi_ps
        short, pull_down = bool(int(codes.get("en_short", 0))), bool(int(codes.get("en_pd", 0)))

        # timing error of the rising edge nearest the injection instant
        pulse = start + tables.pulse_ps
        edges = self._ring_edges(pulse, period)
        candidates = (edges[-2:] if edges else [self.next_edge - period]) + [self.next_edge + k * period
                                                                              for k in range(3)]
        nearest = min(candidates, key=lambda edge: abs(edge - injection))
        error = nearest - injection

        # one pulse
        flipped = False
        if short or pull_down:
            if pull_down:
                # the pull-downs make out000 rise at the pulse from anywhere in the period
                shift, first = -error, 0.0
            else:
                local, flipped = self.wrap(error, period)
                shift, first = self.w(local, period), self.delta(local, period)
            self.next_edge += shift
            after = self._ring_edges(end, period)
            if after:
                after[0] += first
            edges += after
        else:
            edges += self._ring_edges(end, period)
        self.last_error_ps = error

        # fb edges, kept across cycles because fb lags the ring
        self.fb_edges = [edge for edge in self.fb_edges if edge >= start - 2 * period]
        self.fb_edges += [edge + tables.fb_ps for edge in edges]

        # detector: samples the level of its selected input at refd
        refd = start + tables.refd_ps(int(codes["dcdl_coarse"]), int(codes["dcdl_fine"]))
        decision = refd + tables.bbpd_offset_ps
        if self.noise_ps:
            decision += self.random.gauss(0.0, self.noise_ps)
        if int(codes.get("bbpd_sel", 1)):
            rises = [edge for edge in self.fb_edges if edge <= decision]
            early = bool(rises) and decision - rises[-1] < period / 2
        else:
            rise = injection + tables.fb_ps + tables.replica_ps
            # stretched, the replica pulse lasts until refi falls, half a reference period after it rose
            fall = rise + self.t_ref / 2 if int(codes.get("repinj_stretch", 1)) else rise + period / 4
            early = rise <= decision < fall
        self.cycle_index += 1
        local_edges = [edge - start for edge in self.fb_edges if start <= edge < end]
        return Outcome(early=early, fb_edges_ps=local_edges, error_ps=error,
                       injected=short or pull_down, flipped=flipped)
