import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import pytest  # noqa: E402

import presets  # noqa: E402

STEPS = {"d00_ps": 800.0, "coarse_step_ps": 100.0, "fine_step_ps": 2.5}


def test_estimate_of_a_target_between_taps():
    assert presets.dcdl_estimate(STEPS, 800.0 + 3 * 100.0 + 20 * 2.5) == (3, 20)


def test_estimate_holds_at_the_line_ends():
    assert presets.dcdl_estimate(STEPS, 500.0) == (0, 0)
    assert presets.dcdl_estimate(STEPS, 9000.0) == (31, 63)


def test_margins_below_and_above_a_target():
    # the line spans 3100 + 157.5 ps above code (0, 0)
    below, above = presets.dcdl_margins_ps(STEPS, 1200.0)
    assert below == 400.0
    assert above == 800.0 + 3257.5 - 1200.0


def test_margins_of_targets_outside_the_line_are_negative():
    assert presets.dcdl_margins_ps(STEPS, 700.0)[0] == -100.0
    assert presets.dcdl_margins_ps(STEPS, 4157.5)[1] == -100.0


# DCO netlist: nodes that the codes set, and the slow nodes of a stored state

CASE = ROOT / "tests/cases/dco_split_case.spice"


def test_subckt_lines_start_with_the_ports_and_join_nothing_else():
    lines = presets.subckt_lines(CASE, "dco")
    assert lines[0].split()[:3] == [".subckt", "dco", "vdd"]
    assert len(lines) == 1 + 29
    assert not any(line.startswith("*") for line in lines)


def test_subckt_lines_fail_on_a_missing_subcircuit(tmp_path):
    with pytest.raises(presets.SimulationError):
        presets.subckt_lines(CASE, "nodco")
    cut = tmp_path / "cut.spice"
    cut.write_text(CASE.read_text().replace(".ends dco", ""))
    with pytest.raises(presets.SimulationError):
        presets.subckt_lines(cut, "dco")


def test_code_nets_are_the_drives_that_only_codes_set():
    found = presets.code_nets(presets.subckt_lines(CASE, "dco"))
    assert found == {"enb", "settleb", "fineb0", "lineb", "line1", "stack"}


def test_code_nets_keep_the_gate_dump_ring_unit_and_plate():
    found = presets.code_nets(presets.subckt_lines(CASE, "dco"))
    assert not found & {"gate", "dump", "ring", "unit0", "plate", "out000"}


def test_code_nets_reject_a_garbled_line():
    lines = presets.subckt_lines(CASE, "dco") + ["vbad gate 0 1"]
    with pytest.raises(presets.SimulationError):
        presets.code_nets(lines)


def test_check_stored_needs_the_gate_and_the_dump_node():
    presets.check_stored({"xdco.gate": 1.2, "xdco.dump": 1.3, "xdco.ring": 1.3}, "xdco.", "run")
    for missing in ("xdco.gate", "xdco.dump"):
        state = {"xdco.gate": 1.2, "xdco.dump": 1.3}
        del state[missing]
        with pytest.raises(presets.SimulationError, match=missing.replace(".", r"\.")):
            presets.check_stored(state, "xdco.", "run")
