"""Noise currents of the held ring by group of devices, from .noise's per-device output spectra."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.jitter import BIAS_CHAIN as BIAS  # noqa: E402
from model.jitter import RING_DEVICES as RING  # noqa: E402
from model.jitter import SOURCE_DAC as SOURCE  # noqa: E402

GROUPS = (RING, SOURCE, BIAS)
# the summed groups must give .noise's own total within this share
SUM_TOLERANCE = 0.01
# a kit device's model name, which ends its terminal list
KIT_MODEL = re.compile(r"^sky130_fd_pr__(?P<kind>[a-z]+)")
# the source gate sits on vbp through the gate path, which carries no DC current
GATE_OFFSET_V = 0.01
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                  "f": 1e-15}


def read_raw(path):
    """Vectors of a real binary rawfile, by name."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise ValueError(f"{path}: not a binary rawfile")
    header = data[:at].decode(errors="replace")
    if "Flags: real" not in header:
        raise ValueError(f"{path}: not a real rawfile")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points or "Variables:\n" not in header:
        raise ValueError(f"{path}: no variable count, point count or list")
    count, length = int(variables.group(1)), int(points.group(1))
    lines = header.split("Variables:\n", 1)[1].splitlines()
    names = [line.split()[1] for line in lines[:count]]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[at + len(marker):]
    if len(body) < 8 * count * length:
        raise ValueError(f"{path}: data cut short")
    values = np.frombuffer(body, dtype="<f8", count=count * length).reshape(length, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's own output noise density: the onoise vectors that no other one extends by a generator
    suffix (.id, .1overf, _thermal and so on)."""
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in "._" and index > len("onoise.")]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = vectors[name]
    return totals


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2) or "", 1.0)


@dataclass
class Dco:
    """The dco subcircuit's noisy devices and the nets that place them: each transistor's (drain, gate,
    source) and each resistor's terminals by lower-case instance name, the source gate (the gate of the
    widest transistor, the ring's current source), the ring supply (that transistor's drain) and vbp."""
    transistors: dict
    resistors: dict
    ports: list
    gate: str = ""
    ring: str = ""
    steered: set = field(default_factory=set)
    dumps: set = field(default_factory=set)

    @property
    def vdd(self):
        return self.ports[0]

    @property
    def vss(self):
        return self.ports[1]

    @property
    def vbp(self):
        return self.ports[3]


def dco_terminals(netlist):
    """The dco subcircuit's transistors and resistors, with the nets that set their groups."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    inside, transistors, resistors, ports, widths = False, {}, {}, None, {}
    for line in text.splitlines():
        words = line.split("$", 1)[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "dco"
            if inside:
                ports = [word.lower() for word in words[2:] if "=" not in word]
            continue
        if first.startswith(".ends"):
            inside = False
            continue
        if not inside or not first.startswith(("x", "r")):
            continue
        at = next((index for index, word in enumerate(words[1:], 1) if KIT_MODEL.match(word.lower())), None)
        if first.startswith("r") or (at is not None and KIT_MODEL.match(words[at].lower())["kind"] == "res"):
            nets = tuple(word.lower() for word in words[1:at if at else 3])
            resistors[first] = nets[:2] if first.startswith("r") else nets
        elif at == 5 and "fet" in words[5].lower():
            transistors[first] = tuple(word.lower() for word in words[1:4])
            values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            widths[first] = _number(values.get("w", "1")) * _number(values.get("m", "1")) \
                * _number(values.get("nf", "1"))
    if not transistors or ports is None or len(ports) < 4:
        raise ValueError(f"{netlist}: no transistors in a dco subcircuit with vdd, vss, en and vbp")
    dco = Dco(transistors, resistors, ports)
    source = max(widths, key=widths.get)
    drain, dco.gate, other = transistors[source]
    channel = {drain, other} - {dco.vdd}
    if len(channel) != 1:
        raise ValueError(f"{netlist}: the widest transistor, {source}, is not a current source from vdd")
    (dco.ring,) = channel
    # the units on the source gate and the nets that their current is steered through
    for drain, gate, other in transistors.values():
        if gate == dco.gate:
            dco.steered |= {drain, other} - {dco.vdd, dco.ring, dco.gate}
    # and the nets that the steered current flows on to, down the dump's stack
    rails = {dco.vdd, dco.vss, dco.ring, dco.gate}
    while True:
        reached = set()
        for drain, gate, other in transistors.values():
            if {drain, other} & (dco.steered | dco.dumps):
                reached |= {drain, other} - dco.steered - dco.dumps - rails
        if not reached:
            return dco
        dco.dumps |= reached


def dco_group(name, dco):
    """The group of one device of the dco subcircuit.

    Units whose gate is the source gate carry the ring current, and the switches and dump loads on their
    drains steer it, so both go with the current source. Every other device on the source gate or vbp
    (the filter's resistor, the settle bypass, the pull-up for a disabled DCO) and the settle line's driver
    reach the ring only through the gate, as the bias core's noise does, so they go with the bias chain."""
    path = {dco.gate, dco.vbp}
    if name in dco.resistors:
        if path & set(dco.resistors[name]):
            return BIAS
        raise ValueError(f"{name}: a resistor in the dco outside the source gate's path")
    nets = dco.transistors.get(name)
    if nets is None:
        raise ValueError(f"{name}: no such transistor or resistor in the dco subcircuit")
    drain, gate, other = nets
    channel = {drain, other}
    if gate == dco.gate:
        return SOURCE
    if channel & path or gate.startswith("settle"):
        return BIAS
    if channel & (dco.steered | dco.dumps) or gate.startswith("fine"):
        return SOURCE
    return RING


def group_of(name, dco):
    """The group of one device's output noise vector, from its instance path."""
    path = name[len("onoise."):].split(".")
    if len(path) < 3:
        raise ValueError(f"unexpected noise vector {name}")
    top = path[1]
    if top == "xbias":
        return BIAS
    if top == "xob":
        # the output buffer's inputs load the ring
        return RING
    if top == "xdco":
        return dco_group(path[2], dco)
    raise ValueError(f"{name}: a noise source outside the bias, the DCO and the output buffer")


def gate_bias(log, gate):
    """vbp and the source gate (V) from the noise run's operating-point print, after checking that every
    analysis ran on the sparse solver (KLU gives wrong .noise output)."""
    solvers = set(re.findall(r"Using (\S+)[^\n]* as Direct Linear Solver", log))
    if not solvers:
        raise ValueError("the log names no linear solver")
    if {solver.upper() for solver in solvers} != {"SPARSE"}:
        raise ValueError(f"the noise run used {', '.join(sorted(solvers))}, not the sparse solver alone")
    values = {}
    for name, key in (("vbp", "vbp_v"), (f"xdco.{gate}", "gate_v")):
        found = re.findall(rf"^v\({re.escape(name)}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise ValueError(f"{len(found)} values of v({name}) in the log, one expected")
        values[key] = _number(found[0])
    if abs(values["gate_v"] - values["vbp_v"]) > GATE_OFFSET_V:
        raise ValueError(f"the source gate sits at {values['gate_v']:.4f} V against vbp at {values['vbp_v']:.4f} V")
    return values


def gate_path(dco):
    """The dco's resistors and transistors that the bias chain's noise passes on its way to the source gate."""
    names = [name for name in dco.resistors if dco_group(name, dco) == BIAS]
    names += [name for name in dco.transistors if dco_group(name, dco) == BIAS]
    return sorted(names)


def grouped(vectors, dco):
    """Output noise power density (V^2/Hz, 1 V a A) of each group, checked against .noise's total."""
    totals = device_totals(vectors)
    if "onoise_spectrum" not in vectors or not totals:
        raise ValueError("no output noise spectra")
    groups = {group: np.zeros(vectors["onoise_spectrum"].size) for group in GROUPS}
    for name, density in totals.items():
        groups[group_of(name, dco)] += density ** 2
    total = vectors["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise ValueError("the total noise is not finite and positive")
    if np.max(np.abs(sum(groups.values()) - total) / total) > SUM_TOLERANCE:
        raise ValueError("the devices' noise does not add up to the total")
    return groups


def falloff(f_hz, psd, low_hz=1e3, high_hz=1e6):
    """How many times a noise current's amplitude at low_hz exceeds its amplitude at high_hz, from a
    power spectrum interpolated on log f. A flicker current falls about 32 times over those three decades
    on its own, and a first-order filter with its corner near 10 kHz adds about 100 times more."""
    f = np.asarray(f_hz, dtype=float)
    values = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.size != values.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("expected a spectrum on rising frequencies")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("the spectrum is not finite and positive")
    if low_hz < f[0] or high_hz > f[-1] or not low_hz < high_hz:
        raise ValueError("the spectrum does not span both frequencies")
    at = np.exp(np.interp(np.log([low_hz, high_hz]), np.log(f), np.log(values)))
    return float(np.sqrt(at[0] / at[1]))
