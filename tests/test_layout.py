import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dco_layout", ROOT / "layout/dco.py")
dco_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dco_layout)


def overlapping(a, b):
    return a[0] < b[1] + 0.6 and b[0] < a[1] + 0.6


def test_schematic_read():
    devices, caps = dco_layout.read_schematic(ROOT / "spice/dco.spice")
    names = {device.name for device in devices}
    assert {"XMsource", "XMn0a", "XMp2b", "XMband15_300"} <= names
    source = next(device for device in devices if device.name == "XMsource")
    assert (source.kind, source.lvt) == ("p", True) and source.l >= 1.0
    assert source.m > 1000
    assert next(d for d in devices if d.name == "XMn0a").kind == "n"
    ring_cap = next(cap for cap in caps if cap[0] == "XCring")
    assert ring_cap[1:3] == ("ring", "vss")
    assert dco_layout.read_ports(ROOT / "spice/dco.spice")[:4] == ["vdd", "vss", "en", "vbp"]


def test_resistor_read(tmp_path):
    deck = tmp_path / "r.spice"
    deck.write_text(".subckt r a b vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=13.5\n"
                    "XR2 a b vss sky130_fd_pr__res_high_po w=0.69 l=2\n.ends\n")
    devices, _ = dco_layout.read_schematic(deck)
    assert [(d.w, d.l, d.pins) for d in devices] == [(0.35, 13.5, ["a", "b", "vss"]), (0.69, 2.0, ["a", "b", "vss"])]
    assert dco_layout.fingers(devices[0]) == (1, 0.35)


def test_schematic_missing():
    with pytest.raises(FileNotFoundError):
        dco_layout.read_schematic(ROOT / "tests/cases/no_such_dco.spice")


def test_fingers_keep_width():
    devices, _ = dco_layout.read_schematic(ROOT / "spice/dco.spice")
    for device in devices:
        if isinstance(device, dco_layout.Resistor):
            continue
        shape = dco_layout.unit_array(device)
        if shape:
            assert shape[0] * shape[1] == device.m, device.name
            assert dco_layout.array_height(device, shape[0]) <= dco_layout.UNIT_HEIGHT
            continue
        count, width = dco_layout.fingers(device)
        total = device.w * device.m
        assert abs(count * width - total) <= 0.01 * total, device.name
        assert abs(width / 0.005 - round(width / 0.005)) < 1e-6
        assert width <= (20.0 if device.l >= 0.5 else 10.0) + 1e-9
    unit = dco_layout.Device("XMunit", "pfet_01v8_lvt", ["ring", "gate", "vdd", "vdd"], {"w": "1.68", "l": "4", "m": "5000"})
    # 100 rows: a half tier of 6 at the gate bars, then tiers of 12, with a tie row between tiers
    assert dco_layout.tier_sizes(unit, 100) == [6] + [12] * 7 + [10]
    assert dco_layout.unit_array(unit) == (100, 50)
    assert dco_layout.fingers(unit) == (50, round(100 * 1.68 + 91 * 0.3 + 8 * 1.74, 3))
    # without a vdd strip to tie the well there are no tiers, so half a tier at most
    floating = dco_layout.Device("XMdac", "pfet_01v8_lvt", ["ring", "gate", "dac0", "vdd"], {"w": "1.68", "l": "4", "m": "24"})
    assert dco_layout.unit_array(floating) == (6, 4)
    wide = dco_layout.Device("XMwide", "pfet_01v8_lvt", ["d", "g", "s", "b"], {"w": "2.5", "l": "1", "m": "40"})
    assert dco_layout.unit_array(wide) is None and dco_layout.fingers(wide) == (5, 20.0)
    short = dco_layout.Device("XMshort", "nfet_01v8", ["d", "g", "s", "b"], {"w": "20", "l": "0.15"})
    assert dco_layout.fingers(short) == (2, 10.0)


def test_tracks_never_share_overlapping_spans():
    spans = {"a": (0.0, 10.0), "b": (5.0, 20.0), "c": (12.0, 30.0), "vss": (0.0, 40.0), "out000": (1.0, 2.0)}
    for order in (sorted(spans), sorted(spans, reverse=True)):
        slots, count = dco_layout.pack_tracks(spans, order)
        used = {}
        for net, (slot, need) in slots.items():
            for s in range(slot, slot + need):
                for other in used.get(s, []):
                    assert not overlapping(spans[net], spans[other]), (net, other)
                used.setdefault(s, []).append(net)
        assert slots["vss"][1] == 2 and slots["out000"][1] == 2
        assert count <= 7
    slots, _ = dco_layout.pack_tracks(spans, ["a", "c", "b"])
    assert slots["a"][0] == slots["c"][0] != slots["b"][0]


MERGE_SPEC = importlib.util.spec_from_file_location("merge_units", ROOT / "layout/merge_units.py")
merge_units = importlib.util.module_from_spec(MERGE_SPEC)
MERGE_SPEC.loader.exec_module(merge_units)


def test_merge_folds_parallel_units_in_either_orientation():
    lines = [
        ".subckt dco vdd ring gate\n",
        "X0 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 as=0.3 pd=1 ps=3 w=0.42 l=1\n",
        "X1 vdd gate ring vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 as=0.1 pd=2 ps=1 w=0.42 l=1\n",
        "X2 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1 as=0.1 pd=1 ps=1 w=0.84 l=1\n",
        "C0 ring vdd 1.5f\n",
        ".ends\n",
    ]
    out = merge_units.merge(lines)
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 2
    assert devices[0].startswith("X0 ring gate vdd vdd") and devices[0].endswith("w=0.42 l=1 m=2")
    # drain is ring in both after ordering: X1's source junction (0.1) joins X0's drain (0.1)
    assert "ad=0.1 as=0.25 pd=1 ps=2.5" in devices[0]
    assert "m=" not in devices[1]
    assert "C0 ring vdd 1.5f" in out


def test_merge_reads_suffixes_and_refuses_multipliers():
    assert merge_units.number("3.7959k") == pytest.approx(3795.9)
    assert merge_units.number("2m") == pytest.approx(0.002)
    with pytest.raises(ValueError):
        merge_units.number("1.2x")
    with pytest.raises(ValueError):
        merge_units.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=1 ps=1 w=1 l=1 m=2\n"])


def test_merge_needs_a_subcircuit(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert merge_units.main([str(source), str(tmp_path / "out.spice")]) == 1


class Recorder:
    def __init__(self):
        self.shapes = []

    def box(self, layer, *corners):
        self.shapes.append((layer, corners))

    def square(self, layer, x, y, size):
        self.shapes.append((layer, (x, y, size)))


def test_gate_and_vbp_pins_turn_to_the_middle_channel():
    source = dco_layout.Device("XMsource", "pfet_01v8_lvt", ["ring", "gate", "vdd", "vdd"], {"w": "0.42", "l": "1", "m": "60"})
    _, stubs = dco_layout.draw_mos(Recorder(), source, 0.0, 0.0, +1)
    sides = {(net, side) for net, _, _, side in stubs}
    assert sides == {("gate", "middle"), ("ring", "row"), ("vdd", "row")}
    # a pmos row faces up, so the gate stub leaves below the device and the strips above
    gate_edge = next(edge for net, _, edge, _ in stubs if net == "gate")
    strip_edges = [edge for net, _, edge, _ in stubs if net != "gate"]
    assert gate_edge < 0 < min(strip_edges)

    switch = dco_layout.Device("XMbypassn", "nfet_01v8_lvt", ["gate", "settle", "vbp", "vss"], {"w": "4", "l": "0.15"})
    _, stubs = dco_layout.draw_mos(Recorder(), switch, 0.0, 0.0, -1)
    assert {(net, side) for net, _, _, side in stubs} == {("settle", "row"), ("gate", "middle"), ("vbp", "middle")}

    mixed = dco_layout.Device("XMmixed", "pfet_01v8", ["gate", "en", "ring", "vdd"], {"w": "1", "l": "0.15"})
    with pytest.raises(ValueError):
        dco_layout.draw_mos(Recorder(), mixed, 0.0, 0.0, +1)


def test_resistor_body_and_markers():
    for model, marker in (("res_xhigh_po_0p35", "urpm"), ("res_high_po_0p35", "rpm")):
        resistor = dco_layout.Resistor("XR", model, ["gate", "vbp", "vss"], {"l": "13.5"})
        recorder = Recorder()
        _, stubs = dco_layout.draw_resistor(recorder, resistor, 0.0, 0.0, -1)
        boxes = {}
        for layer, corners in recorder.shapes:
            boxes.setdefault(layer, []).append(corners)
        # Magic takes l from the body marker (66/13) and w from the poly under it
        (x1, y1, x2, y2), = boxes["polyres"]
        assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (13.5, 0.35)
        assert marker in boxes and ({"urpm", "rpm"} - {marker}).isdisjoint(boxes)
        # head contacts are 0.19 x 2.0 um slots
        assert sorted((round(abs(b[2] - b[0]), 3), round(abs(b[3] - b[1]), 3)) for b in boxes["licon"]) == [(2.0, 0.19)] * 2
        assert [(net, side) for net, _, _, side in stubs] == [("gate", "middle"), ("vbp", "middle")]


def test_capacitor_units_drawn_apart(tmp_path):
    deck = tmp_path / "c.spice"
    deck.write_text(".subckt c gate vdd\nXCgate gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=10 m=3\n.ends\n")
    _, caps = dco_layout.read_schematic(deck)
    assert caps == [(f"XCgate_{index}", "gate", "vdd", 20.0, 10.0) for index in range(3)]
