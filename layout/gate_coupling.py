#!/usr/bin/env python3
"""Kick on the DCO's source gate from the code lines that one code step switches, from an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

SUPPLY = 1.8
FINE_BITS = 8
BAND_BITS = 4
# held during every code step
HELD = {"en": 1, "settle": 0}

# kit figures at the typical corner: pfet_01v8_lvt toxe 4.23 nm, MIM 2.00 fF/um2 and 0.19 fF/um of edge
COX_F_PER_UM2 = 3.9 * 8.854e-12 / 4.23e-9 * 1e-12
MIM_AREA_F_PER_UM2 = 2.00e-15
MIM_EDGE_F_PER_UM = 0.19e-15


class NetlistError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


class Netlist:
    def __init__(self):
        self.ports = []
        self.devices = []       # (name, [d, g, s, b], model, params)
        self.capacitors = []    # (name, a, b, farads)
        self.mims = []          # (name, top, bottom, w, l, m)


def read_netlist(path):
    """Ports, transistors, MIM capacitors and wiring capacitors of one flat subcircuit."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist = Netlist()
    inside = ended = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended:
                raise NetlistError("more than one subcircuit")
            inside = True
            netlist.ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside, ended = False, True
            continue
        if not inside:
            raise NetlistError(f"line outside the subcircuit: {line}")
        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                nodes.append(word)
        if head.startswith("c") and len(nodes) == 3 and not params:
            netlist.capacitors.append((words[0], nodes[0], nodes[1], number(nodes[2])))
        elif head.startswith("x") and len(nodes) == 5 and "fet" in nodes[4]:
            try:
                for key in ("w", "l"):
                    params[key] = number(params[key])
                params["m"] = number(params.get("m", "1"))
            except KeyError as missing:
                raise NetlistError(f"transistor without {missing}: {line}") from None
            netlist.devices.append((words[0], nodes[:4], nodes[4], params))
        elif head.startswith("x") and len(nodes) == 3 and "cap_mim" in nodes[2]:
            try:
                netlist.mims.append((words[0], nodes[0], nodes[1], number(params["w"]), number(params["l"]),
                                     number(params.get("m", "1"))))
            except KeyError as missing:
                raise NetlistError(f"capacitor without {missing}: {line}") from None
        elif head.startswith("x") and len(nodes) == 4 and "res_" in nodes[3]:
            continue
        else:
            raise NetlistError(f"unread line: {line}")
    if not ended:
        raise NetlistError(f"{path}: no complete subcircuit")
    if not netlist.devices or not netlist.capacitors:
        raise NetlistError(f"{path}: no transistors or no wiring capacitors")
    return netlist


# logic states

def code_inputs(band, fine):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(BAND_BITS)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(FINE_BITS)})
    return levels


def logic_levels(netlist, inputs):
    """Switch-level state: each net pulled to vdd only (1), to vss only (0), or neither (None).

    Transistors conduct when their gate holds a known level (nfet at 1, pfet at 0); a net pulled
    both ways is an error, since the code logic is static CMOS."""
    fixed = {"vdd": 1, "vss": 0}
    fixed.update(inputs)
    edges = []
    for name, (drain, gate, source, _), model, _ in netlist.devices:
        if drain != source:
            edges.append((drain, gate, source, "pfet" in model))
    levels = dict(fixed)
    while True:
        links = {}
        for drain, gate, source, is_p in edges:
            level = levels.get(gate)
            if level is None or level == is_p:
                continue
            links.setdefault(drain, []).append(source)
            links.setdefault(source, []).append(drain)
        reach = {}
        for rail, value in (("vdd", 1), ("vss", 0)):
            seen, stack = {rail}, [rail]
            while stack:
                net = stack.pop()
                for other in links.get(net, []):
                    if other not in seen and other not in fixed:
                        seen.add(other)
                        stack.append(other)
            for net in seen - set(fixed):
                reach.setdefault(net, set()).add(value)
        new = dict(fixed)
        for net, values in reach.items():
            if len(values) == 2:
                raise NetlistError(f"net {net} is pulled to both rails at {inputs}")
            new[net] = values.pop()
        if new == levels:
            return levels
        levels = new


def steps():
    """Every one-LSB fine step at the lowest and highest band and every band step at the lowest and
    highest fine code, as (name, code before, code after), upward; a downward step kicks the other way."""
    found = []
    for band in (0, 2 ** BAND_BITS - 1):
        for fine in range(2 ** FINE_BITS - 1):
            found.append((f"fine {fine} to {fine + 1} (band {band})", (band, fine), (band, fine + 1)))
    for fine in (0, 2 ** FINE_BITS - 1):
        for band in range(2 ** BAND_BITS - 1):
            found.append((f"band {band} to {band + 1} (fine {fine})", (band, fine), (band + 1, fine)))
    return found


def swing(before, after):
    """Range of a net's voltage change, in supplies: exact between known levels, the whole possible
    range where the net floats on one side only, none where it floats on both (it keeps its charge)."""
    if before is None and after is None:
        return 0, 0
    low_before, high_before = (before, before) if before is not None else (0, 1)
    low_after, high_after = (after, after) if after is not None else (0, 1)
    return low_after - high_before, high_after - low_before


# gate capacitance and the fine LSB

def gate_capacitance(netlist, gate):
    """Wiring to every net, channel of every transistor whose gate it is, MIM plates on it."""
    wiring = sum(c for _, a, b, c in netlist.capacitors if gate in (a, b) and a != b)
    channel = sum(COX_F_PER_UM2 * p["w"] * p["l"] * p["m"] for _, pins, _, p in netlist.devices if pins[1] == gate)
    mim = sum((MIM_AREA_F_PER_UM2 * w * l + MIM_EDGE_F_PER_UM * 2 * (w + l)) * m
              for _, top, bottom, w, l, m in netlist.mims if gate in (top, bottom))
    return wiring, channel, mim


def source_units(netlist, gate, ring, supply="vdd"):
    """Gate area of the always-on source (channel between ring and vdd) and of the fine DAC (every
    other transistor on the gate), in units of the source's own w x l."""
    source = dac = 0.0
    unit = None
    for _, (drain, g, source_net, _), _, p in netlist.devices:
        if g != gate:
            continue
        area = p["w"] * p["l"] * p["m"]
        if {drain, source_net} == {ring, supply}:
            source += area
            unit = p["w"] * p["l"]
        else:
            dac += area
    if not source or not dac:
        raise NetlistError(f"no source or no fine DAC on {gate}")
    return source / unit, dac / unit


def lsb_gate_volts(source, dac, overdrive):
    """Gate voltage that moves the ring current by one mean fine step: I ~ (Vgs - Vth)^2, so
    dI / I = 2 dV / (Vgs - Vth), and a step is dac / 255 of source + dac."""
    return dac / (2 ** FINE_BITS - 1) / (source + dac) * overdrive / 2


# the check

class Result:
    def __init__(self):
        self.gate_farads = 0.0
        self.parts = (0.0, 0.0, 0.0)
        self.units = (0.0, 0.0)
        self.lsb_volts = 0.0
        self.worst = None           # (name, kick volts, [(net, farads, swing low, swing high)])
        self.events = {}            # held line -> kick volts (reported only)
        self.lines = {}             # code-driven net -> coupling to the gate, farads
        self.driven = set()         # nets that the code inputs drive to a rail in some state
        self.steered = None         # (name, farads): DAC drains that move between ring and dump


def kick(coupling, before, after, gate_farads):
    low = high = 0.0
    terms = []
    for net, farads in coupling.items():
        swing_low, swing_high = swing(before.get(net), after.get(net))
        if swing_low == swing_high == 0:
            continue
        low += farads * SUPPLY * min(swing_low, swing_high)
        high += farads * SUPPLY * max(swing_low, swing_high)
        terms.append((net, farads, swing_low, swing_high))
    worst = high if abs(high) >= abs(low) else low
    return worst / gate_farads, terms


def check(netlist, overdrive, gate="gate", ring="ring"):
    nets = {net for _, a, b, _ in netlist.capacitors for net in (a, b)}
    for _, pins, _, _ in netlist.devices:
        nets.update(pins)
    missing = {gate, ring, "vdd", "vss", "en"} - nets
    missing |= {f"fine{bit}" for bit in range(FINE_BITS)} - nets
    missing |= {f"band{bit}" for bit in range(BAND_BITS)} - nets
    if missing:
        raise NetlistError(f"nets missing: {' '.join(sorted(missing))}")

    result = Result()
    result.parts = gate_capacitance(netlist, gate)
    result.gate_farads = sum(result.parts)
    result.units = source_units(netlist, gate, ring)
    result.lsb_volts = lsb_gate_volts(*result.units, overdrive)

    coupling = {}
    for _, a, b, farads in netlist.capacitors:
        if a == b or gate not in (a, b):
            continue
        other = b if a == gate else a
        coupling[other] = coupling.get(other, 0.0) + farads

    held = {line: level for line, level in HELD.items() if line in nets}
    states = {}

    def state(code, extra=None):
        key = (code, tuple(sorted((extra or {}).items())))
        if key not in states:
            inputs = dict(held)
            inputs.update(code_inputs(*code))
            inputs.update(extra or {})
            states[key] = logic_levels(netlist, inputs)
        return states[key]

    for name, before, after in steps():
        volts, terms = kick(coupling, state(before), state(after), result.gate_farads)
        if result.worst is None or abs(volts) > abs(result.worst[1]):
            result.worst = (name, volts, terms)
    # settle falls once, as the bypass lets go of the gate, which then floats behind its filter
    # as after a code step
    if "settle" in held:
        volts, terms = kick(coupling, state((0, 0), {"settle": 1}), state((0, 0)), result.gate_farads)
        if abs(volts) > abs(result.worst[1]):
            result.worst = ("settle falls", volts, terms)
    for code in states:
        for net, level in states[code].items():
            if level is None or net in ("vdd", "vss"):
                continue
            result.driven.add(net)
            if net in coupling:
                result.lines[net] = coupling[net]

    # DAC drains move by the ring-to-dump difference, which the code does not set: reported only
    drains = {pin for _, (drain, g, source_net, _), _, _ in netlist.devices if g == gate
              for pin in (drain, source_net) if pin not in (ring, "vdd")}
    if drains:
        def on_ring(levels):
            links = {}
            for _, (drain, g, source_net, _), model, _ in netlist.devices:
                level = levels.get(g)
                if level is not None and level != ("pfet" in model):
                    links.setdefault(drain, set()).add(source_net)
                    links.setdefault(source_net, set()).add(drain)
            return {net for net in drains if ring in links.get(net, ())}

        for name, before, after in steps():
            was, now = on_ring(state(before)), on_ring(state(after))
            farads = sum(coupling.get(net, 0.0) for net in now - was) - sum(coupling.get(net, 0.0) for net in was - now)
            if result.steered is None or abs(farads) > abs(result.steered[1]):
                result.steered = (name, farads)

    # the enable edge comes while settle drives the gate: reported only
    for line, level in held.items():
        if line == "settle":
            continue
        base = state((0, 0))
        flipped = state((0, 0), {line: 1 - level})
        result.events[line] = kick(coupling, base, flipped, result.gate_farads)[0]
    return result


def report(result):
    wiring, channel, mim = result.parts
    name, volts, terms = result.worst
    lines = [
        f"gate {result.gate_farads * 1e12:.3f} pF (wiring {wiring * 1e15:.1f} fF, channel {channel * 1e12:.3f} pF, "
        f"MIM {mim * 1e12:.3f} pF)",
        f"source {result.units[0]:.0f} units, fine DAC {result.units[1]:.0f} units, "
        f"fine LSB {result.lsb_volts * 1e6:.2f} uV of gate voltage",
        f"worst step {name}: kick {volts * 1e6:+.3f} uV, {volts / result.lsb_volts:+.4f} LSB (limit 0.1)",
    ]
    for net, farads, low, high in sorted(terms, key=lambda term: -term[1]):
        shown = f"{low:+d}" if low == high else f"{low:+d} to {high:+d}"
        lines.append(f"  {net:14s} {farads * 1e15:8.3f} fF  swing {shown} x {SUPPLY} V")
    if result.steered:
        step, farads = result.steered
        per_mv = farads * 1e-3 / result.gate_farads
        lines.append(f"DAC drains (not judged): worst step {step}, {farads * 1e15:+.2f} fF net toward ring, "
                     f"{per_mv / result.lsb_volts:+.5f} LSB per mV of ring above dump")
    for line, event in result.events.items():
        lines.append(f"{line} edge (while settle drives the gate, not judged): {event * 1e6:+.3f} uV, "
                     f"{event / result.lsb_volts:+.3f} LSB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/layout/dco_extracted.spice")
    parser.add_argument("--overdrive", type=float, required=True, help="source Vgs - Vth at tt, volts")
    args = parser.parse_args(argv)
    try:
        result = check(read_netlist(args.netlist), args.overdrive)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0 if abs(result.worst[1]) <= 0.1 * result.lsb_volts else 1


if __name__ == "__main__":
    sys.exit(main())
