import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import injection_runs as runs  # noqa: E402
from spicerun import SimulationError  # noqa: E402

RAW = """Title: state
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdco.ring)\tvoltage
\t2\tv(m.xdco.xmsource.msky130_fd_pr__pfet_01v8_lvt#body)\tvoltage
\t3\ti(vdd)\tcurrent
\t4\tv(fine3)\tvoltage
Values:
 0\t1.0e-09
\t1.10
\t1.80
\t-1.0e-03
\t0.0
 1\t2.0e-09
\t1.25
\t1.80
\t-2.0e-03
\t1.8
"""


# settled state

def test_read_state_last_point_node_voltages_only(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert runs.read_state(path) == {"xdco.ring": pytest.approx(1.25), "fine3": pytest.approx(1.8)}


def test_read_state_truncated_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(SimulationError):
        runs.read_state(path)


def test_read_state_not_a_rawfile_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("time v(out)\n0 1\n")
    with pytest.raises(SimulationError):
        runs.read_state(path)


NODES = """* Intermediate Transient Solution
* Recorded at simulation time: 6.5e-08
.ic v(xdco.ring) = 1.25
.ic v(m.xdco.xmsource.msky130_fd_pr__pfet_01v8_lvt#body) = 1.8
.ic v(fine3) = 0
.ic v(xbias.enb) = 4.97548e-07
"""


def test_read_nodes_of_a_wrnodev_file(tmp_path):
    path = tmp_path / "state.ic"
    path.write_text(NODES)
    assert runs.read_nodes(path) == {"xdco.ring": pytest.approx(1.25), "fine3": 0.0,
                                     "xbias.enb": pytest.approx(4.97548e-07)}


@pytest.mark.parametrize("text", ["", "* no values\n", NODES.replace("= 1.25", "= 1.2x5"),
                                  NODES.replace(".ic v(fine3) = 0", ".ic v(fine3) 0")])
def test_read_nodes_empty_or_garbled_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(SimulationError):
        runs.read_nodes(path)


def test_read_nodes_gives_the_rawfile_state(tmp_path):
    raw, nodes = tmp_path / "state.raw", tmp_path / "state.ic"
    raw.write_text(RAW)
    nodes.write_text(".ic v(xdco.ring) = 1.25\n.ic v(fine3) = 1.8\n")
    assert runs.initial_lines(runs.read_nodes(nodes)) == runs.initial_lines(runs.read_state(raw))


# state carried to other codes

def test_carried_leaves_code_nodes_to_the_operating_point():
    state = {"band0": 1.8, "fine7": 0.0, "width1": 1.8, "xdco.fineb3": 1.8, "xdco.dac5": 1.79,
             "xdco.line14": 0.0, "xdco.line14_stack": 0.9, "xdco.low2b": 1.8, "xdco.high3": 0.0,
             "xdco.dump": 1.21, "xdco.dump_mid": 0.62}
    kept = {"o000": 1.1, "xdco.ring": 1.2, "xdco.gate": 1.29, "xdco.band10_000": 0.54, "vbp": 1.18,
            "xpg.hold": 0.0, "en_short": 1.8}
    assert runs.carried({**state, **kept}, 3, 3) == kept


def plates(on, level=0.95):
    return {f"xdco.band{line}_{phase}": (0.0 if line <= on else level) + int(phase) / 1e4
            for line in range(1, 16) for phase in runs.PHASES}


def test_carried_plates_switched_off_start_from_an_off_plate():
    state = plates(5)
    carried = runs.carried(state, 5, 2)
    for phase in runs.PHASES:
        assert carried[f"xdco.band4_{phase}"] == pytest.approx(0.95 + int(phase) / 1e4)
        assert carried[f"xdco.band2_{phase}"] == pytest.approx(int(phase) / 1e4)
        assert carried[f"xdco.band6_{phase}"] == state[f"xdco.band6_{phase}"]


def test_carried_plates_switched_on_start_from_an_on_plate():
    carried = runs.carried(plates(2), 2, 5)
    assert carried["xdco.band5_120"] == pytest.approx(0.012)
    assert carried["xdco.band6_120"] == pytest.approx(0.962)


def test_carried_same_band_keeps_the_plates():
    assert runs.carried(plates(7), 7, 7) == plates(7)


def test_initial_lines_hold_every_node():
    state = {f"n{index}": index / 10 for index in range(8)}
    lines = runs.initial_lines(state)
    assert all(line.startswith(".ic ") for line in lines)
    assert sum(line.count("v(") for line in lines) == 8
    assert "v(n7)=0.7" in lines[-1]


# code step in lock

def test_fine_drivers_step_through_kit_buffers():
    lines = runs.fine_drivers([(0.0, 91), (80e-9, 92), (160e-9, 91)], 1.8)
    sources = [line for line in lines if line.startswith("vfinesrc")]
    buffers = [line for line in lines if line.startswith("xfinebuf")]
    assert len(sources) == len(buffers) == 8
    assert all(line.endswith("sky130_fd_sc_hd__buf_1") and f" fine{line[8]} " in line for line in buffers)
    # 91 to 92 turns bits 0 and 1 off and bit 2 on, each with a 50 ps edge; bit 3 stays on
    assert sources[0] == "vfinesrc0 finesrc0 0 pwl(0 1.8 8e-08 1.8 8.005e-08 0 1.6e-07 0 1.6005e-07 1.8)"
    assert sources[2] == "vfinesrc2 finesrc2 0 pwl(0 0 8e-08 0 8.005e-08 1.8 1.6e-07 1.8 1.6005e-07 0)"
    assert "pwl(0 1.8 8e-08 1.8 8.005e-08 1.8" in sources[3]
