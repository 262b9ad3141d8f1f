#!/usr/bin/env python3
"""DCO range bench: every band at the lowest and highest fine code, after the bias and the source gate have settled."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from model.measure import band_overlap_pct, frequency, read_wrdata  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError, budget_line  # noqa: E402

BANDS = tuple(range(16))
FINE_CODES = (0, 255)
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = "sky130_fd_sc_hd__buf_2"
CODE_PINS = [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(8)]
PORTS = ["vdd", "vss", "en", "vbp", "settle", *CODE_PINS, "inj", "inj_pd", "inj_rep",
         "out000", "out060", "out120", "out180", "out240", "out300"]
# the DCO's source gate, which sits behind its filter once settle is low, and the ring supply below the source
GATE = "gate"
RING = "ring"
PHASES = ("000", "060", "120", "180", "240", "300")
LINES = range(1, 16)
# A switched-off band capacitor's floating plate rides on its ring node at about this share of the node's
# swing, against its switch's junction, and leaks to its settled level only over microseconds. A plate
# that starts near ground pumps up over hundreds of nanoseconds and the ring speeds up meanwhile, so each
# run starts the plates of the lines that its first band leaves off at their share of the kick's levels.
PLATE_SHARE = 0.87

# Each run holds one fine code and steps through its bands. The first band is measured twice, with settle
# high and after settle has fallen, as in the product's start-up; once settle is low the gate filter holds
# any offset left on the source gate for tens of microseconds, so each window's gate offset is read and
# judged beside the frequency's drift between the window's halves. The ring supply moves from its
# operating point when the ring starts, which pulled the gate and vbp 0.06 mV down through the source's
# drain capacitance (ss_125C_1v71, 125 C, band 0, fine 255, schematic), and the bias restores the 250 pF
# gate only slowly. Each run therefore starts the ring supply at its mean while running, taken from the
# probe run, and the gate then stays within 0.002 mV of vbp until settle falls. A band step moves the
# ring supply by a few millivolts. A fine step moves the DAC's drains, so each fine code has a run of its
# own, and the two run side by side.
FIRST_LEAD_NS = 4.0
SETTLE_LEAD_NS = 6.0
EDGE_NS = 0.05
# After a band step the extracted ring's period overshoots by 0.2 % and settles within 0.01 % after
# about five periods (band 12, ss_125C_1v71, 125 C, 1.3 ns a period), so each window starts
# LEAD_PERIODS periods of its band after the step, and LEAD_NS at least.
LEAD_PERIODS = 6
LEAD_NS = 4.0
# Each window holds WINDOW_PERIODS periods of its band's expected frequency, so that either half has three
# rising edges, and USE_MIN_NS at least. The lowest band of the extracted ring runs near 0.44 GHz at
# tt_025C_1v80, -40 C, and a fixed window long enough there would cost the fast bands as much.
WINDOW_PERIODS = 7
USE_MIN_NS = 8.0
# largest change of frequency between the two halves of a measured window
DRIFT_LIMIT_PCT = 0.1
# When settle falls the bypass switches' charge leaves the gate high, more so where vbp is high: 0.01 mV
# at ss_125C_1v71, -40 C (vbp 0.85 V), 0.18 mV at tt_025C_1v80, 125 C and 0.26 mV at ff_n40C_1v89, 125 C
# (vbp 1.48 V), schematic. The filter holds that for tens of microseconds, and at 0.46 to 0.78 % a
# millivolt the ring reads up to 0.13 % slow until it has relaxed; the log prints each run's shift
# across settle's fall at its first band. The range rows keep 1.4 % of margin or more at the crossings,
# so a gate within 0.5 mV of vbp's operating point (under 0.4 % of f) serves them; further off, the gate
# has not settled.
GATE_LIMIT_MV = 0.5

# Time step and windows. Short probe runs find the first and last band of each run, its fastest and
# slowest. The run's step gives STEPS_A_PERIOD times STEP_MARGIN steps a period at the first; the margin
# covers the ring's drift from its first nanoseconds to its settled frequency (under 0.4 % from the
# kicked state). Each run checks that its settled fastest band still had STEPS_A_PERIOD. The bands between
# are expected on a geometric ladder between the two probes.
STEPS_A_PERIOD = 50
STEP_MARGIN = 1.03
PROBE_STEP_PS = 16.0
PROBE_NS = 12.0
PROBE_SETTLE_NS = 3.0
# ring supply of the probe's start, as a share of vdd
PROBE_RING = 0.7

# At ss_125C_1v71, 125 C, the extracted DCO's fine 255 run stopped at 13.6 ps on a vanishing time step at a
# band step (201.5 ns) with or without KLU and with buffered fine lines, and ran through at 13.5 ps, so a
# run that stops so is run once more with a step shorter by RETRY_PS.
RETRY_PS = 0.1

# vbp's operating point in the probe and the run of one sample, which hold the same bias and DCO
VBP_MATCH_V = 20e-6

# CPU allowed a sample in the mismatch mode, in minutes
EXTREMES_BUDGET_MINUTES = 1.0


@dataclass(frozen=True)
class Run:
    fine: int
    bands: tuple

    @property
    def name(self):
        return f"dco_f{self.fine:03d}_b{self.bands[0]:02d}"


# every band at both fine ends; band 0 at fine 255 alone (the drawn DCO's own bench); the lowest band at
# fine 0 and band 0 at fine 255, which are all that the range needs, for the mismatch samples
MODES = {
    "full": (Run(0, BANDS), Run(255, BANDS)),
    "highest": (Run(255, (0,)),),
    "extremes": (Run(0, (BANDS[-1],)), Run(255, (BANDS[0],))),
}


# Timeline

def periods_ns(expected_hz, periods, least):
    """A span of periods at expected_hz in ns, rounded up to 0.5 ns, and least at least."""
    if not np.isfinite(expected_hz) or expected_hz <= 0:
        raise ValueError(f"periods_ns: bad expected frequency {expected_hz}")
    return max(least, float(np.ceil(2e9 * periods / expected_hz) / 2))


def window_ns(expected_hz):
    """Length of a measured window for a band expected near expected_hz."""
    return periods_ns(expected_hz, WINDOW_PERIODS, USE_MIN_NS)


def lead_ns(expected_hz):
    """Time from a band step to its window for a band expected near expected_hz."""
    return periods_ns(expected_hz, LEAD_PERIODS, LEAD_NS)


def expected_ladder(bands, first_hz, last_hz):
    """Expected frequency of each band of a run, geometric between its first and last band's probes."""
    if len(bands) == 1:
        return [first_hz]
    span = bands[-1] - bands[0]
    return [first_hz * (last_hz / first_hz) ** ((band - bands[0]) / span) for band in bands]


@dataclass(frozen=True)
class Timeline:
    """A run's time plan from the length of each band's measured window and the lead from each band step to
    its window, in ns. The first band is measured over windows[0] with settle high and again after settle
    has fallen; leads[0] is not used."""
    windows: tuple
    leads: tuple = None

    def __post_init__(self):
        if self.leads is None:
            object.__setattr__(self, "leads", (LEAD_NS,) * len(self.windows))
        spans = tuple(self.windows) + tuple(self.leads)
        if not self.windows or len(self.leads) != len(self.windows) or any(not np.isfinite(w) or w <= 0
                                                                           for w in spans):
            raise ValueError(f"Timeline: bad windows {self.windows} or leads {self.leads}")

    @property
    def settle_low_ns(self):
        return FIRST_LEAD_NS + self.windows[0]

    def before_settle(self):
        return FIRST_LEAD_NS, self.settle_low_ns

    def window(self, position):
        """(start, end) of the measured window of the band at this position."""
        end = self.settle_low_ns + SETTLE_LEAD_NS + self.windows[0]
        if position == 0:
            return end - self.windows[0], end
        for index in range(1, position + 1):
            start = end + self.leads[index]
            end = start + self.windows[index]
        return start, end

    def band_start(self, position):
        return 0.0 if position == 0 else self.window(position - 1)[1]

    @property
    def stop_ns(self):
        return self.window(len(self.windows) - 1)[1]


def time_step_ps(expected_hz, steps=STEPS_A_PERIOD, margin=STEP_MARGIN):
    """Largest time step, in 0.1 ps, that leaves steps times margin steps in a period at expected_hz."""
    if not np.isfinite(expected_hz) or expected_hz <= 0:
        raise ValueError(f"time_step_ps: bad expected frequency {expected_hz}")
    return float(np.floor(1e13 / (expected_hz * steps * margin)) / 10)


# Decks

def kit_buffer(cells):
    """The kit buffer cell that drives the code and settle inputs, copied out of the cell library."""
    text = Path(cells).read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(f".subckt {BUFFER} "))
    end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
    return "\n".join(["* kit buffer cell copied from the standard-cell library", *text[start:end + 1]]) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}n {v:g}" for t, v in points) + ")"


def band_points(bands, bit, supply, timeline):
    points = []
    for position, band in enumerate(bands):
        level = supply if (band >> bit) & 1 else 0.0
        if position:
            start = timeline.band_start(position)
            points += [(start, points[-1][1]), (start + EDGE_NS, level)]
        else:
            points.append((0.0, level))
    return points


def settle_points(supply, timeline):
    low = timeline.settle_low_ns
    return [(0.0, supply), (low, supply), (low + EDGE_NS, 0.0)]


def blocks(header, netlist, buffer):
    """Bias and DCO first, so that every deck of a mismatch sample draws the same devices for them."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {buffer}",
        "",
        "* blocks",
        "Xbias vdd vss en vbp vbn bias",
        "Xdco " + " ".join(PORTS) + " dco",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en 0 {vdd}",
        "",
        "* output buffer inputs and bias load",
        "Cbuffer000 out000 vss 10f",
        "Cbuffer180 out180 vss 10f",
        "XMbuffer_bias vbn_load vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Vbuffer_bias vdd vbn_load 0",
        "",
        "* injection off",
        "Vinj inj 0 0",
        "Vinj_pd inj_pd 0 0",
        "Vinj_rep inj_rep 0 0",
    ]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            *lines, "quit", ".endc", "", ".end", ""]


def deck(header, netlist, buffer, run, supply, step_ps, ring_v, timeline):
    """One run: settle and the band lines through a kit buffer each, the fine code held."""
    lines = [f"* DCO range bench, fine code {run.fine}, bands {', '.join(map(str, run.bands))}",
             *blocks(header, netlist, buffer), "",
             "* settle, then the band lines, through a kit buffer each"]
    sources = [("settle", settle_points(supply, timeline))]
    sources += [(f"band{bit}", band_points(run.bands, bit, supply, timeline)) for bit in range(4)]
    for pin, points in sources:
        lines.append(f"V{pin} {pin}_source 0 {pwl(points)}")
        lines.append(f"Xbuffer_{pin} {pin}_source vss vss vdd vdd {pin} {BUFFER}")
    lines.append("* fine code")
    for bit in range(8):
        lines.append(f"Vfine{bit} fine{bit} 0 {supply if (run.fine >> bit) & 1 else 0:g}")
    stop = timeline.stop_ns
    lines += ["", "* the ring stopped in its running pattern, floating plates and the ring supply at their levels"]
    items = [f"v({node})={value:.5g}" for node, value in initial_state(run.bands[0], ring_v).items()]
    lines += [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    lines += [".options method=trap klu", ""]
    lines += control([f"tran {step_ps:g}p {stop:g}n 0 {step_ps:g}p",
                      f"wrdata {run.name}.txt v(out000) v(out180) v(vbp) v(xdco.{GATE}) v(xdco.{RING})"])
    return "\n".join(lines)


def initial_state(band, ring_v):
    """Half of the ring's phases low and half at the ring supply, the supply at ring_v and the floating plate
    of every band line that the band leaves off at its share of its node."""
    nodes = {f"out{phase}": 0.0 if phase in ("000", "240", "300") else ring_v for phase in PHASES}
    state = {**nodes, f"xdco.{RING}": ring_v}
    # band line k is switched on for band codes of k and above
    for line in LINES:
        if line > band:
            for phase in PHASES:
                state[f"xdco.band{line}_{phase}"] = PLATE_SHARE * nodes[f"out{phase}"]
    return state


def probe_deck(header, netlist, buffer, band, fine, supply):
    """One band at one fine code with settle high and the codes held, one short transient."""
    lines = [f"* DCO range bench, probe of band {band} at fine code {fine}",
             *blocks(header, netlist, buffer), "", "* settle high, codes held", f"Vsettle settle 0 {supply:g}"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {supply if (band >> bit) & 1 else 0:g}")
    for bit in range(8):
        lines.append(f"Vfine{bit} fine{bit} 0 {supply if (fine >> bit) & 1 else 0:g}")
    items = [f"v({node})={value:.5g}" for node, value in initial_state(band, PROBE_RING * supply).items()]
    lines += ["", *[".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)],
              ".options method=trap klu", ""]
    lines += control([f"tran {PROBE_STEP_PS:g}p {PROBE_NS:g}n 0 {PROBE_STEP_PS:g}p",
                      f"wrdata {probe_name(band, fine)}.txt v(out000) v(out180) v(vbp) v(xdco.{RING})"])
    return "\n".join(lines)


def probe_name(band, fine):
    return f"probe_f{fine:03d}_b{band:02d}"


# Measurements

def ring_frequency(wave, start_s, end_s):
    t = wave["time"]
    v = wave["v(out000)"] - wave["v(out180)"]
    inside = t <= end_s
    return frequency(t[inside], v[inside], 0.0, settle=start_s)


def probe_point(path):
    """The ring's frequency and the ring supply's mean over the end of a probe run."""
    wave = read_wrdata(path)
    ring = f"v(xdco.{RING})"
    if ring not in wave:
        raise ValueError(f"{path}: no {ring}")
    start, end = PROBE_SETTLE_NS * 1e-9, PROBE_NS * 1e-9
    f = ring_frequency(wave, start, end)
    inside = (wave["time"] >= start) & (wave["time"] <= end)
    return f, float(np.mean(wave[ring][inside])), float(wave["v(vbp)"][0])


def measure_bands(path, bands, timeline):
    """For each band of a run: frequency over the end of its hold, the change between the window's halves
    in %, and the source gate's mean offset in the window in mV from vbp's operating point, which is where
    the filter takes the gate in the end."""
    wave = read_wrdata(path)
    gate = f"v(xdco.{GATE})"
    if gate not in wave or "v(vbp)" not in wave:
        raise ValueError(f"{path}: no {gate} or v(vbp)")
    t = wave["time"]
    found = {}
    for position, band in enumerate(bands):
        start, end = (value * 1e-9 for value in timeline.window(position))
        middle = 0.5 * (start + end)
        if t[-1] < end - 1e-15:
            raise ValueError(f"{path}: ends at {t[-1] * 1e9:.2f} ns, before band {band}'s window ends")
        whole = ring_frequency(wave, start, end)
        first = ring_frequency(wave, start, middle)
        second = ring_frequency(wave, middle, end)
        inside = (t >= start) & (t <= end)
        offset = 1e3 * float(np.mean(wave[gate][inside]) - wave["v(vbp)"][0])
        found[band] = (whole, 100.0 * (second - first) / whole, offset)
    return found


def settle_shift_pct(path, timeline):
    """The first band's frequency after settle has fallen against its frequency just before, in %."""
    wave = read_wrdata(path)
    before = ring_frequency(wave, *(value * 1e-9 for value in timeline.before_settle()))
    after = ring_frequency(wave, *(value * 1e-9 for value in timeline.window(0)))
    return 100.0 * (after / before - 1)


def steps_a_period(table, steps_ps):
    """Time steps a period at the fastest band of each run, by fine code."""
    fastest = {}
    for (_, fine), values in table.items():
        fastest[fine] = max(fastest.get(fine, 0.0), values[0])
    return {fine: 1e12 / (f * steps_ps[fine]) for fine, f in fastest.items()}


def _checked(table):
    if not table:
        raise ValueError("no measured point")
    for point, values in table.items():
        f = values[0]
        if not np.isfinite(f) or f <= 0:
            raise ValueError(f"band {point[0]}, fine {point[1]}: bad frequency {f}")
    return {point: values[0] for point, values in table.items()}


def range_figures(table, bands=BANDS, fine_codes=FINE_CODES):
    """f_low and f_high in Hz over every band at both fine ends, and the least overlap of adjacent bands in
    %, from a table of (band, fine) -> (frequency, ...). A missing point fails."""
    f = _checked(table)
    missing = [(band, fine) for band in bands for fine in fine_codes if (band, fine) not in f]
    if missing:
        raise ValueError(f"range_figures: no measurement at (band, fine) {missing}")
    low = [min(f[band, fine] for fine in fine_codes) for band in bands]
    high = [max(f[band, fine] for fine in fine_codes) for band in bands]
    return {"f_low": min(low), "f_high": max(high), "overlap_pct": band_overlap_pct(low, high)}


def extreme_figures(table, lowest=(BANDS[-1], FINE_CODES[0]), highest=(BANDS[0], FINE_CODES[-1])):
    """f_low from the lowest band at the lowest fine code and f_high from band 0 at the highest, in Hz. The
    bands only add capacitance and the fine code only adds current, so these are the range's ends; a
    table where the one is not below the other fails."""
    f = _checked(table)
    for point in (lowest, highest):
        if point not in f:
            raise ValueError(f"extreme_figures: no measurement at band {point[0]}, fine {point[1]}")
    if not f[lowest] < f[highest]:
        raise ValueError(f"extreme_figures: the lowest point {f[lowest]:.6g} Hz is not below the highest "
                         f"{f[highest]:.6g} Hz")
    return {"f_low": f[lowest], "f_high": f[highest]}


def worst_settling(table):
    """The largest drift and the largest gate offset, each as (magnitude, band, fine)."""
    drift = max((abs(values[1]), band, fine) for (band, fine), values in table.items())
    gate = max((abs(values[2]), band, fine) for (band, fine), values in table.items())
    return drift, gate


# Bench

def supply_of(header):
    for line in Path(header).read_text().splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0].lower() == ".param" and parts[1].lower() == "vdd":
            return float(parts[2])
    raise SimulationError("no .param vdd in the header")


def dco_ports(netlist_text):
    """The port list of the dco subcircuit and the nets that its body names."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "dco":
            ports = fields[2:]
            body = index + 1
            while body < len(lines) and lines[body].startswith("+"):
                ports += lines[body][1:].split()
                body += 1
            end = next((i for i in range(body, len(lines)) if lines[i].lower().startswith(".ends")), len(lines))
            named = {field for line in lines[body:end] if not line.startswith("*") for field in line.split()}
            return ports, named
    raise SimulationError("the cells netlist holds no dco subcircuit")


def run_retried(text, step_ps, work, name, retry_ps=RETRY_PS):
    """Run the deck that text(step) gives; where ngspice stops on a vanishing time step, run it once more
    with a step shorter by retry_ps. Returns the step used and the CPU seconds of both runs."""
    try:
        return step_ps, spicerun.run(text(step_ps), work, name)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        spent = sum(seconds for folder, seconds, _ in spicerun.RUNS if folder.endswith(f"/{name}"))
        # the stopped run's log is kept; signoff would void the bench on its message in the bench's output
        log = work / f"{name}.log"
        if log.is_file():
            log.replace(work / f"{name}.stopped.log")
        print(f"# {name}: ngspice stopped on a vanishing time step at {step_ps:g} ps ({name}.stopped.log), "
              f"run again at {step_ps - retry_ps:g} ps", flush=True)
    return step_ps - retry_ps, spent + spicerun.run(text(step_ps - retry_ps), work, name)


def kit_multiplied(header, depth=4):
    """Names of the kit subcircuits that take a mult parameter, from the files that the header includes."""
    names, seen = set(), set()

    def visit(path, level):
        path = Path(os.path.expandvars(str(path)))
        if level > depth or path in seen or not path.is_file():
            return
        seen.add(path)
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".include":
                visit(path.parent / fields[1].strip("'\""), level + 1)
            elif len(fields) >= 2 and fields[0].lower() == ".subckt" and any(
                    field.lower().startswith("mult=") for field in fields[2:]):
                names.add(fields[1].lower())

    visit(Path(header), 0)
    return names


def with_mult(netlist_text, multiplied):
    """The netlist with mult set to m on every instance of a kit subcircuit in multiplied that has m and no
    mult. The kit scales each device's mismatch by 1 / sqrt(l w mult), while ngspice's m only repeats the
    device, so an instance of m units left at mult = 1 draws the mismatch of a single unit. Returns the
    netlist and the count of instances changed."""
    lines = netlist_text.splitlines()
    out, changed, index = [], 0, 0
    while index < len(lines):
        group = [lines[index]]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            group.append(lines[index])
            index += 1
        fields = " ".join(part.lstrip("+") for part in group).split()
        if fields and fields[0][:1] in "xX":
            bare = [field for field in fields[1:] if "=" not in field]
            params = {field.split("=", 1)[0].lower(): field.split("=", 1)[1] for field in fields if "=" in field}
            if bare and bare[-1].lower() in multiplied and "m" in params and "mult" not in params:
                group[-1] = f"{group[-1]} mult={params['m']}"
                changed += 1
        out += group
    return "\n".join(out) + "\n", changed


def required_nets():
    return [GATE, RING] + [f"band{line}_{phase}" for line in LINES for phase in PHASES]


def data_points(path):
    return sum(1 for _ in open(path)) - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--highest", action="store_true",
                       help="band 0 at fine 255 only, for f_high_ghz alone")
    group.add_argument("--extremes", action="store_true",
                       help="the lowest band at fine 0 and band 0 at fine 255 only, for f_low_ghz and f_high_ghz")
    arguments = parser.parse_args()
    mode = "highest" if arguments.highest else "extremes" if arguments.extremes else "full"
    runs = MODES[mode]

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    work.mkdir(parents=True, exist_ok=True)
    supply = supply_of(header)
    text = Path(netlist).read_text()
    ports, named = dco_ports(text)
    if [port.lower() for port in ports] != PORTS:
        raise SimulationError(f"the dco's ports {' '.join(ports)} differ from the bench's {' '.join(PORTS)}")
    missing = [net for net in required_nets() if net not in named]
    if missing:
        raise SimulationError(f"the dco subcircuit names no net {', '.join(missing[:4])}, which the bench reads "
                              f"or starts")
    view = "extracted layout" if "extracted by" in text else "schematic"
    # the cells with each multiplied kit device's mult set, so that a mismatch sample draws its m units
    text, multiplied = with_mult(text, kit_multiplied(header))
    netlist = work / "cells_mult.spice"
    netlist.write_text(text)
    (work / "kit_buffer.spice").write_text(kit_buffer(os.path.expandvars(CELLS)))
    buffer = work / "kit_buffer.spice"

    # probes of each run's first and last band: time step, windows and the ring supply's start
    points = sorted({(band, run.fine) for run in runs for band in (run.bands[0], run.bands[-1])})
    processes = max(1, int(os.environ.get("AGORIA_SPICE_PROCESSES", "2")))
    with ThreadPoolExecutor(max_workers=min(processes, len(points))) as pool:
        jobs = {point: pool.submit(spicerun.run, probe_deck(header, netlist, buffer, *point, supply), work,
                                   probe_name(*point)) for point in points}
        cpu = {("probe", *point): job.result() for point, job in jobs.items()}
    probed = {point: probe_point(work / f"{probe_name(*point)}.txt") for point in points}
    for band, fine in points:
        f, ring, _ = probed[band, fine]
        print(f"# probe: band {band}, fine {fine} near {f / 1e9:.4f} GHz, ring supply {ring:.4f} V")
    steps, timelines = {}, {}
    for run in runs:
        first, last = probed[run.bands[0], run.fine], probed[run.bands[-1], run.fine]
        steps[run] = time_step_ps(first[0])
        ladder = expected_ladder(run.bands, first[0], last[0])
        timelines[run] = Timeline(tuple(window_ns(f) for f in ladder), tuple(lead_ns(f) for f in ladder))
        print(f"# fine {run.fine} run: step {steps[run]:g} ps, leads and windows "
              + " ".join(f"{lead:g}+{window:g}" for lead, window in zip(timelines[run].leads[1:],
                                                                       timelines[run].windows[1:]))
              + f" ns after the first band's {timelines[run].windows[0]:g} ns")

    def simulate(run):
        def text(step_ps):
            return deck(header, netlist, buffer, run, supply, step_ps, probed[run.bands[0], run.fine][1],
                        timelines[run])
        used, seconds = run_retried(text, steps[run], work, run.name)
        steps[run] = used
        return seconds

    with ThreadPoolExecutor(max_workers=min(processes, len(runs))) as pool:
        jobs = {run: pool.submit(simulate, run) for run in runs}
        cpu.update({run: job.result() for run, job in jobs.items()})

    table, start_vbp, first_ring, shift = {}, {}, {}, {}
    for run in runs:
        path = work / f"{run.name}.txt"
        timeline = timelines[run]
        for band, values in measure_bands(path, run.bands, timeline).items():
            table[band, run.fine] = values
        wave = read_wrdata(path)
        start_vbp[run] = wave["v(vbp)"][0]
        # the probe and the run of a mismatch sample must draw the same bias and DCO
        probe_vbp = probed[run.bands[0], run.fine][2]
        if abs(start_vbp[run] - probe_vbp) > VBP_MATCH_V:
            raise SimulationError(f"vbp starts at {probe_vbp:.6f} V in the probe and {start_vbp[run]:.6f} V "
                                  f"in the fine {run.fine} run: the decks drew different devices")
        start, end = (value * 1e-9 for value in timeline.window(0))
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        first_ring[run] = float(np.mean(wave[f"v(xdco.{RING})"][inside]))
        shift[run] = settle_shift_pct(path, timeline)

    print(f"# mult set to m on {multiplied} multiplied kit devices of the cells netlist (cells_mult.spice)")
    print(f"# DCO tuning at {corner}, {view}, mismatch seed {seed}; each band measured over a window of "
          f"{WINDOW_PERIODS} periods or {USE_MIN_NS:g} ns, the first band from {SETTLE_LEAD_NS:g} ns after settle "
          f"falls, the others from {LEAD_PERIODS} periods or {LEAD_NS:g} ns after their band step")
    print("# band fine frequency_ghz drift_pct gate_offset_mv")
    rows = ["band,fine,frequency_ghz"]
    for run in runs:
        for band in run.bands:
            f, drift, offset = table[band, run.fine]
            rows.append(f"{band},{run.fine},{f / 1e9:.5f}")
            print(f"# {band} {run.fine} {f / 1e9:.6f} {drift:+.3f} {offset:+.4f}")
    (work / "dco_table.csv").write_text("\n".join(rows) + "\n")
    for run in runs:
        print(f"# fine {run.fine} run: vbp {start_vbp[run]:.6f} V at the start, ring supply started at "
              f"{probed[run.bands[0], run.fine][1]:.4f} V and {first_ring[run]:.4f} V in the first window, "
              f"settle's fall at {timelines[run].settle_low_ns:g} ns moved band {run.bands[0]} by {shift[run]:+.4f} %")
    total = sum(cpu.values())
    for band, fine in points:
        print(f"# cpu probe of band {band}, fine {fine}: {cpu['probe', band, fine]:.1f} s, "
              f"{data_points(work / f'{probe_name(band, fine)}.txt')} time points for {PROBE_NS:g} ns at "
              f"{PROBE_STEP_PS:g} ps")
    for run in runs:
        print(f"# cpu fine {run.fine} run: {cpu[run]:.1f} s, {data_points(work / f'{run.name}.txt')} time points "
              f"for {timelines[run].stop_ns:g} ns at {steps[run]:g} ps")
    print(f"# cpu total {total:.1f} s")
    if mode == "extremes":
        minutes = total / 60
        state = "over" if minutes > EXTREMES_BUDGET_MINUTES else "within"
        print(f"# cpu budget: {minutes:.2f} CPU minutes against {EXTREMES_BUDGET_MINUTES:g} a sample, {state} the budget")
    else:
        print(budget_line("dco", total))

    by_fine = {run.fine: steps[run] for run in runs}
    resolved = steps_a_period(table, by_fine)
    print("# time steps a period at the fastest band: "
          + ", ".join(f"{resolved[fine]:.1f} at fine {fine}" for fine in sorted(resolved)))
    drift, gate = worst_settling(table)
    print(f"# largest drift between the halves of a window: {drift[0]:.3f} % (band {drift[1]}, fine {drift[2]}); "
          f"largest gate offset from vbp: {gate[0]:.4f} mV (band {gate[1]}, fine {gate[2]})")
    failures = []
    if drift[0] > DRIFT_LIMIT_PCT:
        failures.append(f"band {drift[1]} at fine {drift[2]} drifts {drift[0]:.3f} % within its window, "
                        f"more than {DRIFT_LIMIT_PCT} %: not settled")
    if gate[0] > GATE_LIMIT_MV:
        failures.append(f"the source gate sits {gate[0]:.4f} mV off vbp at band {gate[1]}, fine {gate[2]}, "
                        f"more than {GATE_LIMIT_MV} mV: not settled")
    coarse = min(resolved, key=resolved.get)
    if resolved[coarse] < STEPS_A_PERIOD:
        failures.append(f"the fine {coarse} run had {resolved[coarse]:.1f} time steps a period at its fastest "
                        f"band, fewer than {STEPS_A_PERIOD}")
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    if mode == "highest":
        print(f"f_high_ghz = {table[0, 255][0] / 1e9:.4f}")
        return 0
    if mode == "extremes":
        figures = extreme_figures(table)
        print(f"f_low_ghz = {figures['f_low'] / 1e9:.5f}")
        print(f"f_high_ghz = {figures['f_high'] / 1e9:.5f}")
        return 0
    figures = range_figures(table)
    top = max(table, key=lambda point: table[point][0])
    print(f"# highest frequency at band {top[0]}, fine {top[1]}")
    print(f"f_low_ghz = {figures['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {figures['f_high'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
