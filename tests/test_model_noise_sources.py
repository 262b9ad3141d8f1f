import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import noise_sources  # noqa: E402

NETLIST = """* cells
.subckt dco vdd vss en vbp out000 out180
X1 ring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=4500
X0 dac6 gate ring vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 m=160
X300 dac6 fineb6 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15
X65 out000 out180
+ ring vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15
X45 out000 band10_000 sky130_fd_pr__cap_mim_m3_1 l=2.59 w=2.59
.ends
.subckt other a b
X9 a gate b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def write_raw(path, vectors, points=3):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def spectra(scale=1.0):
    ring = np.array([1.0, 2.0, 3.0])
    source = np.array([2.0, 2.0, 2.0])
    switch = np.array([0.5, 0.5, 0.5])
    bias = np.array([4.0, 1.0, 0.5])
    resistor = np.array([1.0, 1.0, 1.0])
    total = np.sqrt(ring ** 2 + source ** 2 + switch ** 2 + bias ** 2 + resistor ** 2) * scale
    return {"frequency": np.array([1e3, 1e4, 1e5]), "inoise_spectrum": total, "onoise_spectrum": total,
            "onoise.m.xdco.x65.msky130_fd_pr__pfet_01v8": ring,
            "onoise.m.xdco.x65.msky130_fd_pr__pfet_01v8.1overf": 0.9 * ring,
            "onoise.m.xdco.x1.msky130_fd_pr__pfet_01v8_lvt": source,
            "onoise.m.xdco.x300.msky130_fd_pr__pfet_01v8": switch,
            "onoise.m.xbias.xmcore1.msky130_fd_pr__nfet_01v8": bias,
            "onoise_r.xbias.xrcore0.x0.rbody": resistor,
            "onoise_r.xbias.xrcore0.x0.rbody_thermal": resistor}


def test_groups_by_the_transistors_nets(tmp_path):
    raw, netlist = tmp_path / "noise0.raw", tmp_path / "cells.spice"
    write_raw(raw, spectra())
    netlist.write_text(NETLIST)
    terminals = noise_sources.dco_terminals(netlist)
    assert terminals["x65"] == ("out000", "out180", "ring")
    assert "x9" not in terminals
    groups = noise_sources.grouped(noise_sources.read_raw(raw), terminals)
    assert groups[noise_sources.RING] == pytest.approx([1.0, 4.0, 9.0])
    assert groups[noise_sources.SOURCE] == pytest.approx([4.25, 4.25, 4.25])
    assert groups[noise_sources.BIAS] == pytest.approx([17.0, 2.0, 1.25])


def test_groups_that_do_not_add_up_fail(tmp_path):
    raw, netlist = tmp_path / "noise0.raw", tmp_path / "cells.spice"
    write_raw(raw, spectra(scale=1.1))
    netlist.write_text(NETLIST)
    with pytest.raises(ValueError):
        noise_sources.grouped(noise_sources.read_raw(raw), noise_sources.dco_terminals(netlist))


def test_an_unknown_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    terminals = noise_sources.dco_terminals(netlist)
    with pytest.raises(ValueError):
        noise_sources.group_of("onoise.m.xdco.x77.msky130_fd_pr__pfet_01v8", terminals)
    with pytest.raises(ValueError):
        noise_sources.group_of("onoise.m.xpg.x1.msky130_fd_pr__pfet_01v8", terminals)


def test_cut_or_text_rawfile_fails(tmp_path):
    raw = tmp_path / "noise0.raw"
    write_raw(raw, spectra())
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(ValueError):
        noise_sources.read_raw(raw)
    raw.write_text("Title: test\nValues:\n")
    with pytest.raises(ValueError):
        noise_sources.read_raw(raw)


def test_netlist_without_a_dco_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nX9 a gate b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(ValueError):
        noise_sources.dco_terminals(netlist)
