"""Noise currents of the held ring by group of devices, from .noise's per-device output spectra."""

import re
from pathlib import Path

import numpy as np

RING = "ring devices"
SOURCE = "current source and fine DAC"
BIAS = "bias core and mirrors"
GROUPS = (RING, SOURCE, BIAS)
# the summed groups must give .noise's own total within this share
SUM_TOLERANCE = 0.01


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


def dco_terminals(netlist):
    """Drain, gate and source of every transistor in the dco subcircuit, by lower-case instance name."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text(errors="replace"))
    inside, found = False, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "dco"
        elif first == ".ends":
            inside = False
        elif inside and first.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            found[first] = tuple(word.lower() for word in words[1:4])
    if not found:
        raise ValueError(f"{netlist}: no transistors in a dco subcircuit")
    return found


def group_of(name, terminals):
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
        nets = terminals.get(path[2])
        if nets is None:
            raise ValueError(f"{name}: no such transistor in the dco subcircuit")
        drain, gate, source = nets
        if "gate" in nets or drain.startswith("dac") or source.startswith("dac") or gate.startswith("fine"):
            return SOURCE
        return RING
    raise ValueError(f"{name}: a noise source outside the bias, the DCO and the output buffer")


def grouped(vectors, terminals):
    """Output noise power density (V^2/Hz, 1 V a A) of each group, checked against .noise's total."""
    totals = device_totals(vectors)
    if "onoise_spectrum" not in vectors or not totals:
        raise ValueError("no output noise spectra")
    groups = {group: np.zeros(vectors["onoise_spectrum"].size) for group in GROUPS}
    for name, density in totals.items():
        groups[group_of(name, terminals)] += density ** 2
    total = vectors["onoise_spectrum"] ** 2
    if np.max(np.abs(sum(groups.values()) - total) / total) > SUM_TOLERANCE:
        raise ValueError("the devices' noise does not add up to the total")
    return groups
