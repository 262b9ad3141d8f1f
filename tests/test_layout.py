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
    assert (source.kind, source.lvt, source.l) == ("p", True, 1.0)
    assert source.m > 1000
    assert next(d for d in devices if d.name == "XMn0a").kind == "n"
    ring_cap = next(cap for cap in caps if cap[0] == "XCring")
    assert ring_cap[1:3] == ("ring", "vss")


def test_schematic_missing():
    with pytest.raises(FileNotFoundError):
        dco_layout.read_schematic(ROOT / "tests/cases/no_such_dco.spice")


def test_fingers_keep_width():
    devices, _ = dco_layout.read_schematic(ROOT / "spice/dco.spice")
    for device in devices:
        shape = dco_layout.unit_array(device)
        if shape:
            assert shape[0] * shape[1] == device.m and shape[0] <= 30, device.name
            assert device.w == 0.42 and device.l == 1.0
            continue
        count, width = dco_layout.fingers(device)
        total = device.w * device.m
        assert abs(count * width - total) <= 0.01 * total, device.name
        assert abs(width / 0.005 - round(width / 0.005)) < 1e-6
        assert width <= (20.0 if device.l >= 0.5 else 10.0) + 1e-9
    unit = dco_layout.Device("XMunit", "pfet_01v8_lvt", ["d", "g", "s", "b"], {"w": "0.42", "l": "1", "m": "3600"})
    assert dco_layout.unit_array(unit) == (30, 120)
    assert dco_layout.fingers(unit) == (120, 21.3)
    wide = dco_layout.Device("XMwide", "pfet_01v8_lvt", ["d", "g", "s", "b"], {"w": "1.0", "l": "1", "m": "40"})
    assert dco_layout.unit_array(wide) is None and dco_layout.fingers(wide) == (2, 20.0)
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
