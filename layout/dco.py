#!/usr/bin/env python3
"""Draws the DCO (spice/dco.spice) on SKY130 with klayout.db and writes build/layout/dco.gds."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# drawing layers of the kit (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}

GRID = 0.005
SD = 0.29           # source or drain region between gates: contact 0.17 and 0.06 to each gate
TRACK = 0.3         # channel track height, holds via1 and via2
TRACK_PITCH = 0.5
RISER = 0.34        # met3 riser width, holds via2 with 0.07 each side
RISER_PITCH = 0.8
ROW_GAP = 0.1       # between neighbouring devices of a row
WIDE_TRACK = {"vdd": 0.8, "vss": 0.8, "ring": 0.8}
UNIT_GAP = 0.3      # between the diffusion rows of a unit array
UNIT_HEIGHT = 210.0 # tallest unit array
TIER_HEIGHT = 24.0  # diffusion rows between two well-tie rows: every diffusion within 15 um of a tie
TIER_GAP = 1.74     # endcap, tie row and the next tier's gate bar

# the source gate and vbp run alone between vdd shields in the channel between the two rows
MIDDLE_NETS = ("gate", "vbp")
RING_NODES = ["out000", "out180", "out240", "out060", "out120", "out300"]

# band bank cell
CELL_X = 4.5        # at least; the largest band capacitor with 1.34 um to the next
CAP_X = 2.25        # cap centre in its cell
PLATE_Y = 4.0       # bottom plate's lower edge in its cell, at least
SWITCH_X = 1.6      # switch diffusion's left edge
LINE_Y = 3.1        # band line rail, at least
PAD_Y = 3.6         # drain pad under the bottom plate's tab, at least
TRUNK = 0.8         # ring node trunk on met4 over a column


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        import klayout.db as db
        self.db = db
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(self.db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(self.db.DText(text, snap(x), snap(y)))

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.16, y - 0.19, x + 0.16, y + 0.19)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# schematic

class Device:
    def __init__(self, name, model, pins, params):
        self.name = name
        self.model = model
        self.pins = pins
        self.w = float(params["w"])
        self.l = float(params["l"])
        self.m = int(float(params.get("m", 1)))
        self.drain_first = False

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


class Resistor:
    """Kit poly resistor between pins[0] and pins[1], body pins[2], drawn straight."""

    kind = "n"
    lvt = False
    m = 1

    def __init__(self, name, model, pins, params):
        self.name = name
        self.model = model
        self.pins = pins
        self.l = float(params["l"])
        found = re.search(r"_(\d+)p(\d+)$", model)
        self.w = float(params["w"]) if "w" in params else float(f"{found.group(1)}.{found.group(2)}")


def read_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+\S+\s+([^\n]*)", text, re.M | re.I)
    return found.group(1).split()


def read_schematic(path):
    devices, caps = [], []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].replace("sky130_fd_pr__", "")
        if model.startswith("cap_mim"):
            count = int(float(params.get("m", 1)))
            for index in range(count):
                name = words[0] if count == 1 else f"{words[0]}_{index}"
                caps.append((name, nodes[0], nodes[1], float(params["w"]), float(params["l"])))
        elif model.startswith("res_"):
            devices.append(Resistor(words[0], model, nodes[:3], params))
        else:
            devices.append(Device(words[0], model, nodes[:4], params))
    return devices, caps


# transistors

def tier_rows(device):
    return max(1, int((TIER_HEIGHT + UNIT_GAP + 1e-9) // (device.w + UNIT_GAP)))


def tier_sizes(device, rows, gate_side=-1):
    """Rows of each tier from the bottom. The tier at the gate bars has a tie row on one side
    only, so it holds half as many rows."""
    per = tier_rows(device)
    sizes, left = [], rows
    first = max(1, per // 2)
    while left:
        size = min(left, first if not sizes else per)
        sizes.append(size)
        left -= size
    return sizes if gate_side < 0 else sizes[::-1]


def array_height(device, rows):
    tiers = len(tier_sizes(device, rows))
    return snap(rows * device.w + (rows - tiers) * UNIT_GAP + (tiers - 1) * TIER_GAP)


def unit_array(device):
    """Rows and columns for a mirror-unit device (the bias unit), or None.

    Such a device keeps its unit width in layout: a wide finger has another threshold
    from the bias diode's unit, and mirrored a different current at each corner. A tall
    array is cut into tiers with a well-tie row between them, which needs a vdd strip."""
    if not isinstance(device, Device) or device.l < 0.5 or device.w > 2.0 + 1e-9 or device.m < 2:
        return None
    tall = "vdd" in (device.pins[0], device.pins[2])
    fits = [r for r in range(1, device.m + 1) if device.m % r == 0
            and array_height(device, r) <= UNIT_HEIGHT and (tall or r <= tier_rows(device) // 2)]
    rows = max(fits)
    return rows, device.m // rows


def fingers(device):
    """Finger count and finger width (for a unit array, columns and array height)."""
    if isinstance(device, Resistor):
        return 1, device.w
    shape = unit_array(device)
    if shape:
        rows, columns = shape
        return columns, array_height(device, rows)
    total = device.w * device.m
    widest = 20.0 if device.l >= 0.5 else 10.0
    count = max(1, math.ceil(total / widest - 1e-9))
    return count, snap(total / count)


def draw_mos(draw, device, x0, y0, facing):
    """One multi-finger device facing its row's channel (facing -1: below, +1: above).

    The gate bar and the source and drain stubs turn the other way, toward the middle channel,
    where their nets run there (MIDDLE_NETS). A tall unit array has a gate bar under each tier
    and a well-tie row between tiers, tied through its vdd strips. Returns the device's width and
    its terminals as (net, x, y_edge, side) stubs, y_edge being where the met1 stub leaves the
    device and side "row" or "middle"."""
    count, width = fingers(device)
    length = device.l
    span = count * length + (count + 1) * SD
    bottom, top = (y0, y0 + width)
    gate_side = -facing if device.pins[1] in MIDDLE_NETS else facing
    strips_middle = bool({device.pins[0], device.pins[2]} & set(MIDDLE_NETS))
    if strips_middle and not {device.pins[0], device.pins[2]} <= set(MIDDLE_NETS) | {"vdd"}:
        raise ValueError(f"{device.name} joins the middle channel to other nets")
    strip_side = -facing if strips_middle else facing

    shape = unit_array(device)
    tiers = []
    if shape:
        y = bottom
        for size in tier_sizes(device, shape[0], gate_side):
            bands = [(y + k * (device.w + UNIT_GAP), y + k * (device.w + UNIT_GAP) + device.w) for k in range(size)]
            tiers.append(bands)
            y = bands[-1][1] + TIER_GAP
    else:
        tiers = [[(bottom, top)]]
    implant = "psdm" if device.kind == "p" else "nsdm"
    gate_ys = []
    for bands in tiers:
        tier_bottom, tier_top = bands[0][0], bands[-1][1]
        for band_bottom, band_top in bands:
            draw.box("diff", x0, band_bottom, x0 + span, band_top)
        draw.box(implant, x0 - 0.125, tier_bottom - 0.125, x0 + span + 0.125, tier_top + 0.125)
        if device.lvt:
            draw.box("lvtn", x0 - 0.18, tier_bottom - 0.18, x0 + span + 0.18, tier_top + 0.18)

        # gates and their bar
        near = tier_bottom if gate_side < 0 else tier_top
        far = tier_top if gate_side < 0 else tier_bottom
        bar_inner = near + gate_side * 0.27
        bar_outer = near + gate_side * 0.6
        endcap = far - gate_side * 0.13
        for index in range(count):
            gx = x0 + SD + index * (length + SD)
            draw.box("poly", gx, bar_inner, gx + length, endcap)
        draw.box("poly", x0 - 0.6, bar_inner, x0 + span - SD, bar_outer)
        gate_y = near + gate_side * 0.435
        draw.square("licon", x0 - 0.435, gate_y, 0.17)
        draw.square("npc", x0 - 0.435, gate_y, 0.37)
        draw.square("li", x0 - 0.435, gate_y, 0.33)
        draw.square("mcon", x0 - 0.435, gate_y, 0.17)
        gate_ys.append(gate_y)
    gate_x = x0 - 0.435
    outer = min(gate_ys) if gate_side < 0 else max(gate_ys)
    draw.box("met1", gate_x - 0.13, min(gate_ys) - 0.145 - 0.055 * (gate_side < 0),
             gate_x + 0.13, max(gate_ys) + 0.145 + 0.055 * (gate_side > 0))
    stubs = [(device.pins[1], gate_x, outer + gate_side * 0.2, "row" if gate_side == facing else "middle")]

    # source and drain strips, contacts along the finger
    ys, cut_ys = [], []
    for band_bottom, band_top in [band for bands in tiers for band in bands]:
        band = band_top - band_bottom
        rows = max(1, int((band - 0.16 + 0.17 + 1e-6) // 0.34))
        first = snap(band_bottom + (band - (rows * 0.34 - 0.17)) / 2 + 0.085)
        cuts = max(1, int((band - 0.16 + 0.19 + 1e-6) // 0.36))
        first_cut = snap(band_bottom + (band - (cuts * 0.36 - 0.19)) / 2 + 0.085)
        ys += [first + row * 0.34 for row in range(rows)]
        cut_ys += [first_cut + row * 0.36 for row in range(cuts)]
    strip_x = []
    for index in range(count + 1):
        cx = snap(x0 + SD / 2 + index * (length + SD))
        for y in ys:
            draw.square("licon", cx, y, 0.17)
        for y in cut_ys:
            draw.square("mcon", cx, y, 0.17)
        draw.box("li", cx - 0.085, min(ys[0], cut_ys[0]) - 0.165, cx + 0.085, max(ys[-1], cut_ys[-1]) + 0.165)
        low, high = cut_ys[0] - 0.145, cut_ys[-1] + 0.145
        edge = low if strip_side < 0 else high
        draw.box("met1", cx - 0.13, low, cx + 0.13, high)
        net = device.pins[2] if (index % 2 == 0) != device.drain_first else device.pins[0]
        strip_x.append((net, cx))
        stubs.append((net, cx, edge, "middle" if strips_middle else "row"))

    # well-tie rows between tiers, contacted under the vdd strips' li
    tie = "tap"
    tie_implant = "nsdm" if device.kind == "p" else "psdm"
    for lower, upper in zip(tiers, tiers[1:]):
        tie_y = lower[-1][1] + 0.635 if gate_side < 0 else upper[0][0] - 0.635
        draw.box(tie, x0, tie_y - 0.205, x0 + span, tie_y + 0.205)
        draw.box(tie_implant, x0 - 0.125, tie_y - 0.33, x0 + span + 0.125, tie_y + 0.33)
        for net, cx in strip_x:
            if net == "vdd":
                draw.square("licon", cx, tie_y, 0.17)
    return span, stubs


def draw_resistor(draw, resistor, x0, y0, facing):
    """Straight kit poly resistor along x, as the kit's own generator draws it: 2.08 um heads with a
    0.19 x 2.0 um contact, the resistor marker over the body alone, implant and sheet markers round
    it. Stubs leave both heads toward the middle channel when a terminal runs there."""
    length, width = resistor.l, resistor.w
    head = 2.08
    px0 = x0 + 0.8
    px1 = px0 + length + 2 * head
    y_centre = y0 + width / 2
    draw.box("poly", px0, y0, px1, y0 + width)
    draw.box("polyres", px0 + head, y0, px1 - head, y0 + width)
    draw.box("psdm", px0 - 0.11, y_centre - width / 2 - 0.11, px1 + 0.11, y_centre + width / 2 + 0.11)
    draw.box("npc", px0 - 0.095, y_centre - width / 2 - 0.095, px1 + 0.095, y_centre + width / 2 + 0.095)
    marker = "urpm" if "xhigh" in resistor.model else "rpm"
    draw.box(marker, px0 - 0.2, y_centre - width / 2 - 0.46, px1 + 0.2, y_centre + width / 2 + 0.46)
    middle = bool(set(resistor.pins[:2]) & set(MIDDLE_NETS))
    side = -facing if middle else facing
    stubs = []
    for net, body_end, direction in ((resistor.pins[0], px0 + head, -1), (resistor.pins[1], px1 - head, +1)):
        inner = body_end + direction * 0.0
        draw.box("licon", inner, y_centre - 0.095, inner + direction * 2.0, y_centre + 0.095)
        draw.box("li", inner - direction * 0.08, y_centre - width / 2, inner + direction * head, y_centre + width / 2)
        for k in range(6):
            draw.square("mcon", inner + direction * (0.095 + 0.36 * k), y_centre, 0.17)
        draw.box("met1", inner - direction * 0.055, y_centre - 0.125, inner + direction * 2.05, y_centre + 0.125)
        centre = inner + direction * 1.0
        stubs.append((net, snap(centre), y_centre + side * 0.125, "middle" if middle else "row"))
    return px1 + 0.8 - x0, stubs


def draw_island(draw, device, x0, y0, facing):
    """A pmos device among the nmos devices, in its own n-well tied to its body through a tap column
    at its right end."""
    span, stubs = draw_mos(draw, device, x0, y0, facing)
    _, width = fingers(device)
    tap_x0 = x0 + span + 0.27
    tap_x1 = tap_x0 + 0.41
    draw.box("tap", tap_x0, y0, tap_x1, y0 + width)
    draw.box("nsdm", tap_x0 - 0.125, y0 - 0.125, tap_x1 + 0.125, y0 + width + 0.125)
    cx = (tap_x0 + tap_x1) / 2
    count = max(1, int((width - 0.2) // 0.5))
    for index in range(count):
        y = y0 + 0.2 + (index + 0.5) * (width - 0.4) / count
        draw.square("licon", cx, y, 0.17)
        draw.square("mcon", cx, y, 0.17)
    draw.box("li", cx - 0.085, y0 + 0.1, cx + 0.085, y0 + width - 0.1)
    draw.box("met1", cx - 0.13, y0 + 0.05, cx + 0.13, y0 + width - 0.05)
    draw.box("nwell", x0 - 0.4, y0 - 0.3, tap_x1 + 0.3, y0 + width + 0.3)
    edge = y0 + 0.05 if facing < 0 else y0 + width - 0.05
    stubs.append((device.pins[3], cx, edge, "row"))
    return tap_x1 + 0.3 + 0.4 - x0, stubs


class Row:
    """Devices of one type side by side, facing their channel, inside a guard ring."""

    def __init__(self, kind, facing):
        self.kind = kind
        self.facing = facing
        self.items = []     # device, resistor, gap or section name
        self.placed = []    # (device, x, y) as drawn

    def add(self, device):
        self.items.append(device)

    def gap(self, size):
        self.items.append(size)

    def height(self, sections=None):
        """Tallest device, of the given sections or of all."""
        heights, section = [0.0], None
        for item in self.items:
            if isinstance(item, str):
                section = item
            elif isinstance(item, (Device, Resistor)) and (sections is None or section in sections):
                heights.append(fingers(item)[1])
        return max(heights)

    def span(self, item):
        if isinstance(item, Resistor):
            return item.l + 2 * 2.08 + 1.6
        count, _ = fingers(item)
        span = count * item.l + (count + 1) * SD
        if item.kind != self.kind:
            span += 1.4 + 1.5
        return span

    def draw(self, draw, x0, y0, starts=None, tops=None):
        """Draws the row from y0; an nmos row's devices line up at y0, a pmos row's at the top of
        their section (tops, or y0 + height()). Sections begin at the given starts, or as early as
        they can when draw is None (a dry run). Returns stubs, section starts and the extent."""
        stubs, found_starts = [], {}
        x = x0
        lvt = None
        section = None
        for item in self.items:
            if isinstance(item, str):
                x = max(x, (starts or {}).get(item, x))
                found_starts[item] = x
                section = item
                lvt = None
                continue
            if not isinstance(item, (Device, Resistor)):
                x += item
                continue
            if lvt is not None and item.lvt != lvt:
                x += 0.6
            lvt = item.lvt
            x += 0.7
            island = isinstance(item, Device) and item.kind != self.kind
            if island:
                x += 1.5
            _, width = fingers(item)
            if draw is not None:
                top = (tops or {}).get(section, y0 + self.height())
                y = y0 if self.facing < 0 else top - width
                if isinstance(item, Resistor):
                    stubs += draw_resistor(draw, item, x, y, self.facing)[1]
                elif island:
                    stubs += draw_island(draw, item, x, y, self.facing)[1]
                else:
                    stubs += draw_mos(draw, item, x, y, self.facing)[1]
                self.placed.append((item, x, y))
            x += self.span(item) - (1.5 if island else 0.0) + ROW_GAP
        return stubs, found_starts, x


def guard_ring(draw, kind, x1, y1, x2, y2, strap_sides, crossings=()):
    """Tap ring (ptap to vss or ntap to vdd) with li all round and met1 only on the given sides;
    a strap leaves gaps where met1 stubs cross it (crossings: x of each stub, bottom or top side)."""
    implant = "nsdm" if kind == "n" else "psdm"
    t = 0.41
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)):
        draw.box("tap", bx1, by1, bx2, by2)
    draw.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + t + 0.125)
    draw.box(implant, x1 - 0.125, y2 - t - 0.125, x2 + 0.125, y2 + 0.125)
    draw.box(implant, x1 - 0.125, y1 - 0.125, x1 + t + 0.125, y2 + 0.125)
    draw.box(implant, x2 - t - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    c = t / 2
    li = 0.33
    draw.box("li", x1 + c - li / 2, y1 + c - li / 2, x2 - c + li / 2, y1 + c + li / 2)
    draw.box("li", x1 + c - li / 2, y2 - c - li / 2, x2 - c + li / 2, y2 - c + li / 2)
    draw.box("li", x1 + c - li / 2, y1 + c - li / 2, x1 + c + li / 2, y2 - c + li / 2)
    draw.box("li", x2 - c - li / 2, y1 + c - li / 2, x2 - c + li / 2, y2 - c + li / 2)

    def segments(xa, xb):
        """Pieces of a horizontal strap between xa and xb clear of the crossing stubs."""
        pieces, start = [], xa
        for x in sorted(crossings):
            if x - 0.3 > start:
                pieces.append((start, x - 0.3))
            start = max(start, x + 0.3)
        if xb > start:
            pieces.append((start, xb))
        return [(a, b) for a, b in pieces if b - a >= 0.5]

    sides = {
        "bottom": (x1 + c + 0.3, y1 + c, x2 - c - 0.3, y1 + c),
        "top": (x1 + c + 0.3, y2 - c, x2 - c - 0.3, y2 - c),
        "left": (x1 + c, y1 + c + 0.3, x1 + c, y2 - c - 0.3),
        "right": (x2 - c, y1 + c + 0.3, x2 - c, y2 - c - 0.3),
    }
    for name, (xa, ya, xb, yb) in sides.items():
        strapped = name in strap_sides
        pieces = segments(x1 + c, x2 - c) if strapped and name in ("bottom", "top") else None
        length = max(abs(xb - xa), abs(yb - ya))
        count = max(1, int(length // 0.5))
        for index in range(count):
            f = (index + 0.5) / count
            x, y = snap(xa + f * (xb - xa)), snap(ya + f * (yb - ya))
            draw.square("licon", x, y, 0.17)
            if strapped and (pieces is None or any(a + 0.2 <= x <= b - 0.2 for a, b in pieces)):
                draw.square("mcon", x, y, 0.17)
        if not strapped:
            continue
        if pieces is None:
            xa, ya, xb, yb = {"left": (x1 + c, y1 + c, x1 + c, y2 - c), "right": (x2 - c, y1 + c, x2 - c, y2 - c)}[name]
            draw.box("met1", xa - 0.145, ya - 0.145, xb + 0.145, yb + 0.145)
        else:
            for a, b in pieces:
                draw.box("met1", a - 0.145 * (a == x1 + c), ya - 0.145, b + 0.145 * (b == x2 - c), ya + 0.145)


# channels

def pack_tracks(spans, order):
    """Left-edge packing: nets whose spans do not overlap share a track line. Returns net -> slot."""
    slots, ends = {}, []
    for net in order:
        left, right = spans[net]
        height = WIDE_TRACK.get(net, TRACK)
        need = int(round(height / TRACK_PITCH + 0.49)) if height > TRACK else 1
        if net in RING_NODES:
            need = 2
        for slot in range(len(ends) + need):
            window = range(slot, slot + need)
            if all(s >= len(ends) or ends[s] < left - 0.6 for s in window):
                for s in window:
                    while s >= len(ends):
                        ends.append(-1e9)
                    ends[s] = right
                slots[net] = (slot, need)
                break
    return slots, len(ends)


def via_stack(draw, x, y, top):
    """met1 up to met3 (top 3) or met4 (top 4) at one point."""
    draw.via1(x, y)
    draw.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    draw.via2(x, y)
    draw.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == 4:
        draw.via3(x, y)


def draw_gate_caps(draw, caps, prow, vdd_y):
    """MIM capacitors on the source gate, tiled over the source array: bottom plates joined on met3,
    top plates on met4. The gate reaches its plates through a stack on the array's gate spine, left
    of the plates; vdd through a met3 strap up to its track in the channel over the array."""
    source, x0, y0 = next((d, x, y) for d, x, y in prow.placed if isinstance(d, Device) and d.name == "XMsource")
    count, height = fingers(source)
    span = count * source.l + (count + 1) * SD
    top_net, bottom_net = caps[0][1], caps[0][2]
    assert all((cap[1], cap[2]) == (top_net, bottom_net) for cap in caps)
    assert {top_net, bottom_net} == {source.pins[1], "vdd"}, "a gate capacitor goes from the gate to vdd"
    spine = snap(x0 - 0.435)
    width, length = caps[0][3], caps[0][4]
    left, right = x0 + 1.5, x0 + span - 2.0
    pitch_x, pitch_y = width + 0.28 + 1.5, length + 0.28 + 1.5
    columns = int((right - left + 1.5) // pitch_x)
    rows = -(-len(caps) // max(1, columns))
    if columns < 1 or rows * pitch_y - 1.5 > height - 2.5:
        raise ValueError(f"{len(caps)} gate capacitors of {width} x {length} um do not fit over the source array")
    plates = []
    for index in range(len(caps)):
        px = left + (index % columns) * pitch_x
        py = y0 + 2.0 + (index // columns) * pitch_y
        capm = (px + 0.14, py + 0.14, px + 0.14 + width, py + 0.14 + length)
        draw.box("capm", *capm)
        draw.box("met3", px, py, capm[2] + 0.14, capm[3] + 0.14)
        nx, ny = int((width - 0.28 + 0.2) // 0.4), int((length - 0.28 + 0.2) // 0.4)
        for i in range(nx):
            for j in range(ny):
                draw.square("via3", capm[0] + 0.25 + i * 0.4, capm[1] + 0.25 + j * 0.4, 0.2)
        draw.box("met4", capm[0], capm[1], capm[2], capm[3])
        plates.append((px, py, capm[2] + 0.14, capm[3] + 0.14))
    # bottom plates joined on met3 and top plates on met4, along each row and down the left column
    for px, py, qx, qy in plates:
        if qx + 1.5 < max(p[2] for p in plates if p[1] == py):
            mid = (py + qy) / 2
            draw.box("met3", qx - 0.5, mid - 0.5, qx + 2.0, mid + 0.5)
            draw.box("met4", qx - 0.5, mid - 0.5, qx + 2.0, mid + 0.5)
    y_first, y_last = plates[0][1], max(p[3] for p in plates)
    draw.box("met3", left, y_first, left + 1.0, y_last)
    draw.box("met4", left + 0.14, y_first + 0.14, left + 1.0, y_last - 0.14)
    # the gate through a stack on its spine left of the plates, vdd up a strap to its track
    gate_plate = "met3" if bottom_net != "vdd" else "met4"
    vdd_plate = "met4" if gate_plate == "met3" else "met3"
    y = y_first + 0.5
    via_stack(draw, spine, y, 3 if gate_plate == "met3" else 4)
    if gate_plate == "met4":
        draw.box("met4", spine - 0.2, y - 0.2, left + 0.5, y + 0.2)
    else:
        draw.box("met3", spine - 0.25, y - 0.25, left + 0.5, y + 0.25)
    strap_x = left + 0.5
    if vdd_plate == "met3":
        draw.box("met3", strap_x - 0.25, y_last - 0.5, strap_x + 0.25, vdd_y + 0.25)
        draw.via2(strap_x, vdd_y)
    else:
        draw.box("met4", strap_x - 0.25, y_last - 0.5, strap_x + 0.25, vdd_y + 0.25)
        draw.via3(strap_x, vdd_y)
        draw.box("met3", strap_x - 0.25, vdd_y - 0.25, strap_x + 0.25, vdd_y + 0.25)
        draw.via2(strap_x, vdd_y)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=str(ROOT / "spice/dco.spice"))
    parser.add_argument("--output", default=str(ROOT / "build/layout/dco.gds"))
    args = parser.parse_args(argv)

    import klayout.db as db

    devices, caps = read_schematic(args.schematic)
    ports = read_ports(args.schematic)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco")
    draw = Drawing(layout, top)

    # device groups, left to right: band decoder and ring under a short pmos row; source arrays,
    # the switches and logic of the fine DAC under a tall one
    by_name = {device.name: device for device in devices}
    bank = [device for device in devices if device.name.startswith("XMband")]
    decoder = [d for d in devices if re.match(r"XM(high|low|line)", d.name)]
    ring_names = []
    for stage in range(3):
        half_a = [f"XMn{stage}a", f"XMln{stage}a", f"XMp{stage}a", f"XMlp{stage}a"]
        half_b = [f"XMln{stage}b", f"XMn{stage}b", f"XMlp{stage}b", f"XMp{stage}b"]
        ring_names += half_a + half_b
    injection = [d for d in devices if re.match(r"XM(inj|rep|pull)", d.name)]
    ring = [by_name[name] for name in ring_names] + injection
    used = {d.name for d in bank + decoder + ring}

    def on_middle(device):
        return bool(set(device.pins[:3]) & set(MIDDLE_NETS))

    source = [d for d in devices if d.name not in used and on_middle(d)]
    # A DAC array goes one column a piece, each piece with its drain strip on one side of its
    # finger, so that a drain's wiring to the gate grows with its units and cancels in a carry.
    pieces = []
    for device in source:
        shape = unit_array(device)
        if shape and device.pins[0] not in ("ring", "vdd"):
            for index in range(shape[1]):
                piece = Device(f"{device.name}_{index}", device.model, device.pins,
                               {"w": device.w, "l": device.l, "m": shape[0]})
                piece.drain_first = True
                pieces.append(piece)
        else:
            pieces.append(device)
    source = pieces
    switch = [d for d in devices if d.name not in used and not on_middle(d)]
    # unit arrays first, so the lines that drive the switches on the gate never pass over them
    source.sort(key=lambda d: (unit_array(d) is None, d.name != "XMsource", d.name))
    switch.sort(key=lambda d: (d.lvt, d.name))
    for device in devices:
        if isinstance(device, Device) and device.kind == "p" and device not in switch + source:
            assert device.pins[3] == "vdd", device.name
        if isinstance(device, Device) and device.kind == "n":
            assert device.pins[3] == "vss", device.name

    nrow, prow = Row("n", -1), Row("p", +1)
    sections = (("decoder", decoder), ("ring", ring), ("source", source), ("switch", switch))
    for section, group in sections:
        nrow.items.append(section)
        prow.items.append(section)
        for device in group:
            in_p = isinstance(device, Device) and device.kind == "p" and device.pins[3] == "vdd"
            (prow if in_p else nrow).add(device)
        # the two pmos rows' well ties need room between ring and source
        nrow.gap(3.5 if section == "ring" else 1.5)
        prow.gap(3.5 if section == "ring" else 1.5)
    short, tall = ("decoder", "ring"), ("source", "switch")

    # rows: nmos row facing channel N below, pmos rows facing channels PA (short) and PB (tall)
    # above; the middle channel between them holds the source gate and vbp between vdd shields
    n_height = nrow.height()
    heights = {"A": prow.height(short), "B": prow.height(tall)}

    def bars_to_middle(row):
        return any(isinstance(item, Device) and item.pins[1] in MIDDLE_NETS for item in row.items)

    islands = any(isinstance(item, Device) and item.kind == "p" for item in nrow.items)
    n_inner = (1.31 if bars_to_middle(nrow) else 0.71) + (0.6 if islands else 0.0)
    p_inner = 1.31 if bars_to_middle(prow) else 0.71
    n_y = 0.0
    middle_y = n_y + n_height + n_inner + 0.5
    middle_slots = ["vdd", "vbp", "gate", "vdd"]
    p_y = middle_y + len(middle_slots) * TRACK_PITCH - (TRACK_PITCH - TRACK) + 0.5 + p_inner
    tops = {name: p_y + heights["A" if name in short else "B"] for name in short + tall}
    x_start = 1.5
    starts = {}
    for _ in range(3):
        for row in (nrow, prow):
            found = row.draw(None, x_start, 0.0, starts)[1]
            for name, x in found.items():
                starts[name] = max(starts.get(name, x), x)

    # bank cells wide enough for the largest band capacitor and Magic's 1.34 um MIM spacing
    global CELL_X, CAP_X, LINE_Y, PAD_Y, PLATE_Y
    CELL_X = max(4.5, snap(max(cap[3] for cap in caps if re.match(r"XC(band|fixed)", cap[0])) + 0.28 + 1.5))
    CAP_X = snap(CELL_X / 2)
    # band line rail, drain pad and plate above the widest switch's gate contact
    lift = max(0.0, snap(0.75 + max(fingers(d)[1] for d in bank) + 0.8 - LINE_Y))
    LINE_Y, PAD_Y, PLATE_Y = LINE_Y + lift, PAD_Y + lift, PLATE_Y + lift

    # band bank above channel PA over the ring section, its capacitors' stack above it; the tall
    # row starts clear of both
    x = starts["ring"]
    for item in prow.items[prow.items.index("ring") + 1:]:
        if isinstance(item, str):
            break
        if isinstance(item, (Device, Resistor)):
            x += 0.7 + prow.span(item) + ROW_GAP
    bank_x0 = snap((starts["ring"] + x) / 2 - 3 * CELL_X)
    spine_x = bank_x0 + 6 * CELL_X + 1.0
    starts["source"] = max(starts["source"], spine_x + 4.0 + 3.0)
    for _ in range(3):
        for row in (nrow, prow):
            found = row.draw(None, x_start, 0.0, starts)[1]
            for name, found_x in found.items():
                starts[name] = max(starts.get(name, found_x), found_x)

    n_all, _, n_end = nrow.draw(draw, x_start, n_y, starts)
    p_all, _, p_end = prow.draw(draw, x_start, p_y, starts, tops)
    width = max(n_end, p_end) + 1.0
    boundary = starts["source"] - 0.6
    region_of = lambda x: "B" if x > boundary else "A"
    n_stubs = [(net, x, edge) for net, x, edge, side in n_all if side == "row"]
    p_stubs = [(net, x, edge) for net, x, edge, side in p_all if side == "row"]
    middle_stubs = [(n, x, e, +1) for n, x, e, s in n_all if s == "middle"] + \
                   [(n, x, e, -1) for n, x, e, s in p_all if s == "middle"]

    # ring section's x range
    ring_x = [x for (net, x, _) in n_stubs + p_stubs if net in RING_NODES]
    ring_left, ring_right = min(ring_x) - 0.5, max(ring_x) + 0.5

    # guard rings: ptap round the nmos row, ntap in the n-well round each pmos row
    n_ring = (x_start - 0.6, n_y - 0.6 - 0.3 - 0.41, width, n_y + n_height + n_inner)
    p_rings = {
        "A": (x_start - 0.6, p_y - p_inner, boundary - 0.8, tops["ring"] + 0.6 + 0.3 + 0.41),
        "B": (boundary, p_y - p_inner, width, tops["source"] + 0.6 + 0.3 + 0.41),
    }
    guard_ring(draw, "p", *n_ring, strap_sides=("top", "left", "right"),
               crossings=[x for _, x, _, side in middle_stubs if side > 0])
    for name, box in p_rings.items():
        guard_ring(draw, "n", *box, strap_sides=("bottom", "left", "right"),
                   crossings=[x for _, x, _, side in middle_stubs if side < 0 and box[0] < x < box[2]])
        # one n-well under both rows
        right = p_rings["B"][0] if name == "A" else box[2]
        draw.box("nwell", box[0] - 0.3, box[1] - 0.3, right + 0.3, box[3] + 0.3)
    # ring straps into the channels, at both ends of each row; the pmos rings' also reach both shields
    for x in (n_ring[0] + 0.205, n_ring[2] - 0.205):
        n_stubs.append(("vss", x, n_ring[1] + 0.3))
        draw.box("met1", x - 0.13, n_ring[1] + 0.06, x + 0.13, n_ring[3] - 0.06)
    middle_track = {}
    for slot, net in enumerate(middle_slots):
        y1 = middle_y + slot * TRACK_PITCH
        middle_track.setdefault(net, []).append((y1, y1 + TRACK))
    shield_y = middle_track["vdd"][0][0]
    for box in p_rings.values():
        for x in (box[0] + 0.205, box[2] - 0.205):
            p_stubs.append(("vdd", x, box[3] - 0.3))
            draw.box("met1", x - 0.13, shield_y - 0.06, x + 0.13, box[3] - 0.06)
            for y1, y2 in middle_track["vdd"]:
                draw.via1(x, (y1 + y2) / 2)

    # middle channel: the shields run the whole row, gate and vbp from their first to last pin
    for net, tracks in middle_track.items():
        xs = [x for n, x, _, _ in middle_stubs if n == net]
        if net == "vdd":
            left, right = p_rings["A"][0] + 0.205 - 0.2, p_rings["B"][2] - 0.205 + 0.2
        elif xs:
            left, right = min(xs) - 0.3, max(xs) + 0.3
        else:
            continue
        for y1, y2 in tracks:
            draw.box("met2", left, y1, right, y2)
        middle_track[net] = [(left, right, y1, y2) for y1, y2 in tracks]
    for net, x, edge, side in middle_stubs:
        # a stub from below meets the nearest track of its net, one from above the farthest-up
        y1, y2 = sorted(middle_track[net], key=lambda t: t[2])[0 if side > 0 else -1][2:]
        y = (y1 + y2) / 2
        if side > 0:
            draw.box("met1", x - 0.13, edge, x + 0.13, y + 0.16)
        else:
            draw.box("met1", x - 0.13, y - 0.16, x + 0.13, edge)
        draw.via1(x, y)

    # band bank, one column per ring node
    column_x = {node: bank_x0 + index * CELL_X + CAP_X for index, node in enumerate(RING_NODES)}
    lines = {}
    for device in bank:
        row = int(re.match(r"XMband(\d+)_", device.name).group(1))
        lines[row] = device.pins[1]
    # row 0 holds the fixed capacitors where the schematic has them
    bank_rows = ([0] if any(cap[0].startswith("XCfixed") for cap in caps) else []) + sorted(lines)
    place = {row: index for index, row in enumerate(bank_rows)}
    gate_caps = [cap for cap in caps if {cap[1], cap[2]} & set(MIDDLE_NETS)]
    extra_caps = [cap for cap in caps if not re.match(r"XC(band|fixed)", cap[0]) and cap not in gate_caps]
    # row pitch: the next row's drain tab keeps 1.34 um from the largest capacitor
    cell_y = snap(max(cap[3] for cap in caps if cap not in extra_caps + gate_caps) + 2.0)

    # channels: N under the nmos row, PA and PB over the pmos rows; each stub to its own
    channel_stubs = {"N": n_stubs, "PA": [], "PB": []}
    for net, x, edge in p_stubs:
        channel_stubs["P" + region_of(x)].append((net, x, edge))
    region_channel = {"A": "PA", "B": "PB"}

    # risers: met3 from channel N to PA or PB within that row's region; ring nodes and band lines up
    # to the bank, vss up the bank's spine, the extra capacitors' nets up to their plates
    taken = []
    # no riser crosses the gate or vbp track, nor runs over the source gate's poly
    keep_out = [(track[0][0] - 5.0, track[0][1] + 5.0) for net, track in middle_track.items() if net in MIDDLE_NETS]
    bounds = {"A": (x_start, boundary - 1.0), "B": (boundary + 1.0, width - 1.0)}

    def free_x(x, region):
        low, high = bounds[region]
        x = min(max(x, low), high)
        step = 0
        while True:
            for candidate in (x + step, x - step):
                if not low <= candidate <= high or any(left < candidate < right for left, right in keep_out):
                    continue
                if all(abs(candidate - other) >= RISER_PITCH for other in taken):
                    taken.append(candidate)
                    return snap(candidate)
            step += 0.1
            if step > 2000:
                raise RuntimeError(f"no room for a riser near {x:.1f} in region {region}")

    risers = []     # (net, x, channels, y_top)
    stub_x = {}
    for channel, stubs in channel_stubs.items():
        for net, x, _ in stubs:
            stub_x.setdefault((net, channel), []).append(x)
    nets_in = {}
    for (net, channel) in stub_x:
        nets_in.setdefault(net, set()).add(channel)
    line_nets = [lines[row] for row in sorted(lines)]
    decoder_right = max(x for net, x, _ in n_stubs + p_stubs if net in line_nets)
    bank_top_nets = set(RING_NODES) | set(line_nets) | {"vss"} | {cap[1] for cap in extra_caps}
    for net, channels in sorted(nets_in.items()):
        if net in ("vdd",):
            continue
        uppers = sorted(c for c in channels if c != "N")
        if len(uppers) == 2 or (uppers and "N" in channels) or net in bank_top_nets:
            for upper in uppers:
                if net in bank_top_nets and upper == "PA":
                    continue
                region = upper[1]
                xs = stub_x[net, upper] + stub_x.get((net, "N"), [])
                xs = [x for x in xs if region_of(x) == region] or stub_x[net, upper]
                risers.append((net, free_x(sum(xs) / len(xs), region), ("N", upper), None))
    riser_x = {}
    for node in RING_NODES:
        riser_x[node] = free_x(column_x[node], "A")
    keep_out.append((bank_x0 - 1.5, bank_x0 + 6 * CELL_X + 0.6))
    for net in line_nets:
        riser_x[net] = free_x(min(decoder_right + 1.0, bank_x0 - 2.0), "A")
    riser_x["vss"] = free_x(spine_x, "A")
    for cap in extra_caps:
        if cap[1] not in riser_x:
            riser_x[cap[1]] = free_x(spine_x + 1.6, "A")
    for net, x in riser_x.items():
        risers.append((net, x, ("N", "PA"), "bank"))

    # channel spans: pins and risers; ring nodes span the ring section alike
    spans = {}
    for channel, stubs in channel_stubs.items():
        found = {}
        for net, x, _ in stubs:
            left, right = found.get(net, (x, x))
            found[net] = (min(left, x), max(right, x))
        spans[channel] = found
    for net, x, channels, _ in risers:
        for channel in channels:
            if channel == "N" or net in nets_in and channel in nets_in[net] or channel == "PA" and net in ("ring",):
                if channel != "N" and (net, channel) not in stub_x:
                    continue
                left, right = spans[channel].get(net, (x, x))
                spans[channel][net] = (min(left, x), max(right, x))
    for channel in ("N", "PA"):
        for node in RING_NODES:
            if node in spans[channel]:
                left, right = spans[channel][node]
                spans[channel][node] = (min(left, ring_left), max(right, ring_right))
    spans = {channel: {net: (left - 0.3, right + 0.3) for net, (left, right) in found.items()}
             for channel, found in spans.items()}
    # supplies next to the rows, so the many source stubs stay short; ring nodes a slot apart
    order = lambda found: sorted(found, key=lambda net: (net not in WIDE_TRACK, net not in RING_NODES, found[net][0], net))
    packed = {channel: pack_tracks(found, order(found)) for channel, found in spans.items()}
    bases = {"N": (n_ring[1] - 0.5, -1), "PA": (p_rings["A"][3] + 0.5, +1), "PB": (p_rings["B"][3] + 0.5, +1)}

    track = {}
    for channel, found in spans.items():
        slots, _ = packed[channel]
        base, direction = bases[channel]
        for net, (left, right) in found.items():
            slot, need = slots[net]
            if net in RING_NODES:
                need = 1
            low = base + direction * slot * TRACK_PITCH
            high = base + direction * ((slot + need - 1) * TRACK_PITCH + TRACK)
            y1, y2 = min(low, high), max(low, high)
            track[net, channel] = (y1, y2)
            draw.box("met2", left, y1, right, y2)

    # stubs into the channels
    for channel, stubs in channel_stubs.items():
        for net, x, edge in stubs:
            y1, y2 = track[net, channel]
            y = (y1 + y2) / 2
            if channel == "N":
                draw.box("met1", x - 0.13, y - 0.16, x + 0.13, edge)
            else:
                draw.box("met1", x - 0.13, edge, x + 0.13, y + 0.16)
            draw.via1(x, y)

    pa_top = bases["PA"][0] + packed["PA"][1] * TRACK_PITCH
    bank_y0 = pa_top + 3.0

    def riser(net, x, channels, y_top=None):
        ends = [(track[net, c][0] + track[net, c][1]) / 2 for c in channels if (net, c) in track]
        y1 = min(ends + ([y_top] if y_top is not None else []))
        y2 = max(ends + ([y_top] if y_top is not None else []))
        draw.box("met3", x - RISER / 2, y1 - 0.2, x + RISER / 2, y2 + 0.2)
        for y in ends:
            draw.via2(x, y)

    for net, x, channels, to in risers:
        if to is None:
            riser(net, x, channels)

    for net, x in riser_x.items():
        if net in RING_NODES:
            riser(net, x, ("N", "PA"), bank_y0 + 1.0)
            draw.via3(x, bank_y0 + 1.0)
            cx = column_x[net]
            draw.box("met4", min(x, cx - TRUNK / 2) - 0.165, bank_y0 + 0.835, max(x, cx + TRUNK / 2) + 0.165, bank_y0 + 1.165)
        elif net in line_nets:
            rows = [row for row in lines if lines[row] == net]
            y = bank_y0 + place[rows[0]] * cell_y + LINE_Y + 0.15
            riser(net, x, ("N", "PA"), y)
            draw.via2(x, y)
            draw.box("met2", x - 0.2, y - 0.15, bank_x0 + 0.1, y + 0.15)

    # band bank
    cap_by_name = {name: (top_net, bottom_net, w, l) for name, top_net, bottom_net, w, l in caps}
    bank_devices = {d.name: d for d in bank}
    column_top = {}
    for row in bank_rows:
        y0 = bank_y0 + place[row] * cell_y
        row_x1, row_x2 = bank_x0, bank_x0 + 6 * CELL_X
        # substrate tie and vss rail
        draw.box("tap", row_x1, y0, row_x2, y0 + 0.41)
        draw.box("psdm", row_x1 - 0.125, y0 - 0.125, row_x2 + 0.125, y0 + 0.535)
        draw.box("li", row_x1, y0 + 0.04, row_x2, y0 + 0.37)
        spine = riser_x["vss"]
        draw.box("met1", row_x1, y0, spine + 0.2, y0 + 0.41)
        for index in range(int((row_x2 - row_x1 - 0.3) // 0.5)):
            x = row_x1 + 0.3 + index * 0.5
            draw.square("licon", x, y0 + 0.205, 0.17)
            draw.square("mcon", x, y0 + 0.205, 0.17)
        draw.via1(spine, y0 + 0.205)
        draw.box("met2", spine - 0.2, y0 + 0.055, spine + 0.2, y0 + 0.355)
        draw.via2(spine, y0 + 0.205)
        if row:
            draw.box("met2", row_x1 - 0.1, y0 + LINE_Y, row_x2 - 0.2, y0 + LINE_Y + 0.3)
        for index, node in enumerate(RING_NODES):
            x0 = bank_x0 + index * CELL_X
            suffix = node[3:]
            name = f"XCfixed_{suffix}" if row == 0 else f"XCband{row}_{suffix}"
            top_net, bottom_net, cap_w, cap_l = cap_by_name[name]
            assert top_net == node
            cx = x0 + CAP_X
            plate_bottom = y0 + PLATE_Y
            capm = (cx - cap_w / 2, plate_bottom + 0.14, cx + cap_w / 2, plate_bottom + 0.14 + cap_l)
            draw.box("capm", *capm)
            draw.box("met3", capm[0] - 0.14, capm[1] - 0.14, capm[2] + 0.14, capm[3] + 0.14)
            nx = int((min(cap_w - 0.28, TRUNK - 0.13) + 0.2) // 0.4)
            ny = int((cap_l - 0.28 + 0.2) // 0.4)
            for i in range(nx):
                for j in range(ny):
                    vx = cx - (nx - 1) * 0.2 + i * 0.4
                    vy = (capm[1] + capm[3]) / 2 - (ny - 1) * 0.2 + j * 0.4
                    draw.square("via3", vx, vy, 0.2)
            column_top[node] = capm[3]
            # drain pad: tab of the bottom plate, via2, met2, via1
            dx = x0 + SWITCH_X + SD / 2 + 0.15 + SD
            draw.box("met3", dx - 0.19, y0 + PAD_Y - 0.04, dx + 0.19, plate_bottom + 0.01)
            draw.via2(dx, y0 + PAD_Y + 0.15)
            draw.box("met2", dx - 0.19, y0 + PAD_Y, dx + 0.19, y0 + PAD_Y + 0.3)
            draw.via1(dx, y0 + PAD_Y + 0.15)
            if row == 0:
                assert bottom_net == "vss"
                draw.box("met1", dx - 0.13, y0 + 0.2, dx + 0.13, y0 + PAD_Y + 0.31)
                continue
            switch = bank_devices[f"XMband{row}_{suffix}"]
            assert switch.pins[0] == bottom_net and switch.pins[2] == "vss"
            sx = x0 + SWITCH_X
            span, stubs = draw_mos(draw, switch, sx, y0 + 0.75, +1)
            for net, x, edge, _ in stubs:
                if net == "vss":
                    draw.box("met1", x - 0.13, y0 + 0.2, x + 0.13, edge)
                elif net == bottom_net:
                    draw.box("met1", x - 0.13, edge - 0.1, x + 0.13, y0 + PAD_Y + 0.31)
                else:
                    draw.box("met1", x - 0.13, edge - 0.1, x + 0.13, y0 + LINE_Y + 0.31)
                    draw.via1(x, y0 + LINE_Y + 0.15)
    for node in RING_NODES:
        cx = column_x[node]
        draw.box("met4", cx - TRUNK / 2, bank_y0 + 0.835, cx + TRUNK / 2, column_top[node])

    # extra capacitors stacked over the bank: bottom plates on the vss spine, top plates up their
    # own risers
    cap_y = max(column_top.values()) + 2.0
    spine = riser_x["vss"]
    for name, top_net, bottom_net, cap_w, cap_l in extra_caps:
        assert bottom_net == "vss", name
        cx1 = bank_x0 + 0.5
        capm = (cx1 + 0.14, cap_y + 0.14, cx1 + 0.14 + cap_w, cap_y + 0.14 + cap_l)
        draw.box("capm", *capm)
        draw.box("met3", cx1, cap_y, max(capm[2] + 0.14, spine + 0.2), capm[3] + 0.14)
        nx, ny = int((cap_w - 0.28 + 0.2) // 0.4), int((cap_l - 0.28 + 0.2) // 0.4)
        for i in range(nx):
            for j in range(ny):
                draw.square("via3", capm[0] + 0.25 + i * 0.4, capm[1] + 0.25 + j * 0.4, 0.2)
        draw.box("met4", capm[0], capm[1], capm[2], capm[3])
        x = riser_x[top_net]
        y_via = cap_y - 1.2
        riser(top_net, x, ("N", "PA"), y_via)
        draw.via3(x, y_via)
        inner = (capm[0] + capm[2]) / 2
        draw.box("met4", min(x, inner) - 0.165, y_via - 0.165, max(x, inner) + 0.165, y_via + 0.165)
        draw.box("met4", inner - 0.165, y_via - 0.165, inner + 0.165, capm[1] + 0.5)
        cap_y = capm[3] + 0.14 + 3.0
    riser("vss", spine, ("N",), cap_y - 3.0 - 0.5)

    if gate_caps:
        y1, y2 = track["vdd", "PB"]
        draw_gate_caps(draw, gate_caps, prow, (y1 + y2) / 2)

    # port labels on the channel tracks, at their left ends
    for port in ports:
        if port in MIDDLE_NETS:
            left, _, y1, y2 = middle_track[port][0]
            draw.label("met2", port, left + 0.2, (y1 + y2) / 2)
            continue
        for channel in ("N", "PA", "PB"):
            if (port, channel) in track:
                y1, y2 = track[port, channel]
                draw.label("met2", port, spans[channel][port][0] + 0.2, (y1 + y2) / 2)
                break
        else:
            sys.exit(f"port {port} has no track")

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    box = top.dbbox()
    print(f"wrote {args.output}: {box.width():.1f} x {box.height():.1f} um, {len(devices)} devices, {len(caps)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
