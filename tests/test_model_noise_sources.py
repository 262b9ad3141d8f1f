import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import noise_sources  # noqa: E402

RING, SOURCE, BIAS = noise_sources.RING, noise_sources.SOURCE, noise_sources.BIAS

# source gate straight on vbp through a switch, DAC switched at its units' sources
SWITCHED = """* cells
.subckt dco vdd vss en vbp out000 out180
X1 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=4500
X0 dac6 gate ring vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=160
X300 dac6 fineb6 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15
X5050 gate en vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X65 out000 out180
+ ring vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
X45 out000 band10_000 sky130_fd_pr__cap_mim_m3_1 l=2.59 w=2.59
.ends
.subckt other a b
X9 a gate b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

# source gate filtered: kit resistor from vbp with a settle bypass, DAC steered at its units' drains
FILTERED = """* cells
.subckt dco vdd vss en vbp settle fine6 out000 out180
XRgate gate vbp vdd sky130_fd_pr__res_xhigh_po_0p35 l=10
XMsettlen settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMbypassn gate settle vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XMbypassp gate settleb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 $ off while settle is low
XMgateoff gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCgate gate vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMsource ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=4500
XMdac6 dac6 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=160
XMfine6n fineb6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMsteer6 ring fineb6 dac6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=160
XMdump6 dump fine6 dac6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=160
XMdumpp dump_mid dump_mid dump dump sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35
XMdumpload dump_mid dump_mid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2
XMp0a out000 out180 ring vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15
.ends
"""

# the same as a layout extraction writes it: numbered instances, drain and source swapped on some
# transistors, the resistor as the generic kit device
EXTRACTED = """* dco, extracted
.subckt dco vdd vss en vbp settle fine6 out000 out180
X7 vbp gate vdd sky130_fd_pr__res_xhigh_po w=0.35 l=10
X1 vdd gate ring vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=4500
X2 vdd gate dac6 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 m=160
X3 dac6 fineb6 ring vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=160
X4 dac6 fine6 dump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=160
X5 vbp settle gate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 out000 out180 ring vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4
Cw1 gate fine6 0.2f
.ends
"""


def write_raw(path, vectors, points=3):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def with_total(devices, parts, scale=1.0):
    """The devices' own spectra, the generators' spectra that .noise lists under them and the total."""
    total = np.sqrt(sum(value ** 2 for value in devices.values())) * scale
    return {"frequency": np.array([1e3, 1e4, 1e5]), "inoise_spectrum": total, "onoise_spectrum": total,
            **devices, **parts}


def switched_spectra(scale=1.0):
    return with_total({
        "onoise.m.xdco.x65.msky130_fd_pr__pfet_01v8": np.array([1.0, 2.0, 3.0]),
        "onoise.m.xdco.x1.msky130_fd_pr__pfet_01v8_lvt": np.array([2.0, 2.0, 2.0]),
        "onoise.m.xdco.x300.msky130_fd_pr__pfet_01v8": np.array([0.5, 0.5, 0.5]),
        "onoise.m.xdco.x5050.msky130_fd_pr__nfet_01v8_lvt": np.array([0.25, 0.25, 0.25]),
        "onoise.m.xbias.xmcore1.msky130_fd_pr__nfet_01v8": np.array([4.0, 1.0, 0.5]),
        "onoise_r.xbias.xrcore0.x0.rbody": np.array([1.0, 1.0, 1.0])}, {
        "onoise.m.xdco.x65.msky130_fd_pr__pfet_01v8.1overf": np.array([0.9, 1.8, 2.7]),
        "onoise_r.xbias.xrcore0.x0.rbody_thermal": np.array([1.0, 1.0, 1.0])}, scale)


def filtered_spectra(scale=1.0):
    # each device its own power of two, so that one misplaced device moves its group's sum visibly
    densities = {
        "onoise_r.xdco.xrgate.x0.rend1": 1, "onoise_r.xdco.xrgate.x0.rend2": 2,
        "onoise.m.xdco.xmsettlen.msky130_fd_pr__nfet_01v8": 4,
        "onoise.m.xdco.xmbypassn.msky130_fd_pr__nfet_01v8_lvt": 8,
        "onoise.m.xdco.xmbypassp.msky130_fd_pr__pfet_01v8": 16,
        "onoise.m.xdco.xmgateoff.msky130_fd_pr__pfet_01v8": 32,
        "onoise.m.xdco.xmsource.msky130_fd_pr__pfet_01v8_lvt": 64,
        "onoise.m.xdco.xmdac6.msky130_fd_pr__pfet_01v8_lvt": 128,
        "onoise.m.xdco.xmfine6n.msky130_fd_pr__nfet_01v8": 256,
        "onoise.m.xdco.xmsteer6.msky130_fd_pr__pfet_01v8": 512,
        "onoise.m.xdco.xmdump6.msky130_fd_pr__pfet_01v8": 1024,
        "onoise.m.xdco.xmdumpload.msky130_fd_pr__nfet_01v8": 2048,
        "onoise.m.xdco.xmp0a.msky130_fd_pr__pfet_01v8": 4096,
        "onoise.m.xob.xmin.msky130_fd_pr__nfet_01v8": 8192,
        "onoise.m.xbias.xmcore1.msky130_fd_pr__nfet_01v8": 16384,
    }
    devices = {name: np.sqrt(np.full(3, float(power))) for name, power in densities.items()}
    parts = {"onoise_r.xdco.xrgate.x0.rend1_thermal": devices["onoise_r.xdco.xrgate.x0.rend1"],
             "onoise.m.xdco.xmsource.msky130_fd_pr__pfet_01v8_lvt.1overf": np.full(3, 7.0)}
    return with_total(devices, parts, scale)


def test_switched_gate_groups_by_the_transistors_nets(tmp_path):
    raw, netlist = tmp_path / "noise0.raw", tmp_path / "cells.spice"
    write_raw(raw, switched_spectra())
    netlist.write_text(SWITCHED)
    dco = noise_sources.dco_terminals(netlist)
    assert dco.transistors["x65"] == ("out000", "out180", "ring")
    assert "x9" not in dco.transistors
    assert (dco.gate, dco.ring, dco.vbp, dco.steered) == ("gate", "ring", "vbp", {"dac6"})
    groups = noise_sources.grouped(noise_sources.read_raw(raw), dco)
    assert groups[RING] == pytest.approx([1.0, 4.0, 9.0])
    assert groups[SOURCE] == pytest.approx([4.25, 4.25, 4.25])
    # the series switch from vbp to the gate goes with the bias chain
    assert groups[BIAS] == pytest.approx([17.0625, 2.0625, 1.3125])


def test_filtered_gate_groups_resistor_and_bypass_with_the_bias_chain(tmp_path):
    raw, netlist = tmp_path / "noise0.raw", tmp_path / "cells.spice"
    write_raw(raw, filtered_spectra())
    netlist.write_text(FILTERED)
    dco = noise_sources.dco_terminals(netlist)
    assert dco.resistors["xrgate"] == ("gate", "vbp", "vdd")
    assert (dco.gate, dco.ring, dco.steered, dco.dumps) == ("gate", "ring", {"dac6"}, {"dump", "dump_mid"})
    groups = noise_sources.grouped(noise_sources.read_raw(raw), dco)
    assert groups[BIAS] == pytest.approx(np.full(3, 1 + 2 + 4 + 8 + 16 + 32 + 16384))
    assert groups[SOURCE] == pytest.approx(np.full(3, 64 + 128 + 256 + 512 + 1024 + 2048))
    assert groups[RING] == pytest.approx(np.full(3, 4096 + 8192))
    assert noise_sources.gate_path(dco) == ["xmbypassn", "xmbypassp", "xmgateoff", "xmsettlen", "xrgate"]


def test_extracted_netlist_finds_the_same_nets(tmp_path):
    netlist = tmp_path / "dco_extracted.spice"
    netlist.write_text(EXTRACTED)
    dco = noise_sources.dco_terminals(netlist)
    assert (dco.gate, dco.ring, dco.steered, dco.dumps) == ("gate", "ring", {"dac6"}, {"dump"})
    expected = {"x7": BIAS, "x5": BIAS, "x1": SOURCE, "x2": SOURCE, "x3": SOURCE, "x4": SOURCE, "x6": RING}
    assert {name: noise_sources.dco_group(name, dco) for name in expected} == expected


def test_groups_that_do_not_add_up_fail(tmp_path):
    raw, netlist = tmp_path / "noise0.raw", tmp_path / "cells.spice"
    netlist.write_text(FILTERED)
    for scale in (1.1, 0.9):
        write_raw(raw, filtered_spectra(scale=scale))
        with pytest.raises(ValueError):
            noise_sources.grouped(noise_sources.read_raw(raw), noise_sources.dco_terminals(netlist))


def test_an_unknown_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SWITCHED)
    dco = noise_sources.dco_terminals(netlist)
    with pytest.raises(ValueError):
        noise_sources.group_of("onoise.m.xdco.x77.msky130_fd_pr__pfet_01v8", dco)
    with pytest.raises(ValueError):
        noise_sources.group_of("onoise.m.xpg.x1.msky130_fd_pr__pfet_01v8", dco)


def test_a_resistor_off_the_gate_path_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTERED.replace(".ends", "XRstray out000 out180 vss sky130_fd_pr__res_xhigh_po_0p35 l=2\n.ends"))
    dco = noise_sources.dco_terminals(netlist)
    with pytest.raises(ValueError):
        noise_sources.group_of("onoise_r.xdco.xrstray.x0.rend1", dco)


def test_cut_or_text_rawfile_fails(tmp_path):
    raw = tmp_path / "noise0.raw"
    write_raw(raw, switched_spectra())
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(ValueError):
        noise_sources.read_raw(raw)
    raw.write_text("Title: test\nValues:\n")
    with pytest.raises(ValueError):
        noise_sources.read_raw(raw)


@pytest.mark.parametrize("text", [
    ".subckt other a b\nX9 a gate b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt dco vdd vss\nX1 ring gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n",
    ".subckt dco vdd vss en vbp\nX1 ring gate vss vss sky130_fd_pr__nfet_01v8 w=9 l=1\n.ends\n",
])
def test_netlist_without_a_fed_dco_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        noise_sources.dco_terminals(netlist)


LOG = """Using SPARSE 1.3 as Direct Linear Solver
v(vbp) = 1.177786e+00
v(xdco.gate) = 1.177787e+00
Using SPARSE 1.3 as Direct Linear Solver
"""


def test_gate_bias_from_the_log():
    assert noise_sources.gate_bias(LOG, "gate") == {"vbp_v": pytest.approx(1.177786), "gate_v": pytest.approx(1.177787)}


@pytest.mark.parametrize("log", [
    LOG.replace("SPARSE 1.3", "KLU", 1),
    LOG.replace("Using SPARSE 1.3 as Direct Linear Solver\n", ""),
    LOG.replace("v(xdco.gate) = 1.177787e+00", "v(xdco.gate) = 1.6"),
    LOG.replace("v(xdco.gate) = 1.177787e+00\n", ""),
    LOG.replace("1.177786e+00", "nan"),
    LOG + "v(vbp) = 1.2\n",
])
def test_gate_bias_fails_on_a_wrong_solver_gate_or_garbled_log(log):
    with pytest.raises(ValueError):
        noise_sources.gate_bias(log, "gate")


def test_falloff_of_flicker_and_of_a_filtered_flicker():
    f = np.logspace(3, 9, 49)
    flicker = 1e-16 * 1e3 / f
    assert noise_sources.falloff(f, flicker) == pytest.approx(np.sqrt(1e3), rel=1e-6)
    filtered = flicker / (1 + (f / 1e4) ** 2)
    assert noise_sources.falloff(f, filtered) == pytest.approx(np.sqrt(1e3 * (1 + 100 ** 2) / 1.01), rel=1e-3)
    # rising noise falls off by less than one
    assert noise_sources.falloff(f, 1e-20 * f) == pytest.approx(np.sqrt(1e-3), rel=1e-6)


@pytest.mark.parametrize("f, psd", [
    (np.logspace(4, 9, 5), np.ones(5)),
    (np.logspace(3, 5, 5), np.ones(5)),
    (np.logspace(3, 9, 5)[::-1], np.ones(5)),
    (np.logspace(3, 9, 5), np.array([1.0, 1.0, np.nan, 1.0, 1.0])),
    (np.logspace(3, 9, 5), np.array([1.0, 1.0, 0.0, 1.0, 1.0])),
    (np.logspace(3, 9, 5), np.ones(4)),
])
def test_falloff_fails_on_a_short_or_garbled_spectrum(f, psd):
    with pytest.raises(ValueError):
        noise_sources.falloff(f, psd)
