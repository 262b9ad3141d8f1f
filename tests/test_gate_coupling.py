import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("gate_coupling", ROOT / "layout/gate_coupling.py")
gate_coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gate_coupling)

# Source Vgs - Vth at tt_025C_1v80, band 0, fine 128, from an operating point of the bias and the DCO
# schematic with the l = 4 source (Vsg 0.622 V, Vth 0.423 V). The bias on the l = 4 unit gives 0.245 V
# (Vsg 0.668 V); the smaller figure makes the tighter bound.
SOURCE_OVERDRIVE_V = 0.200
EXTRACTED = ROOT / "build/layout/dco_extracted.spice"

# written cases: 745 source and 255 DAC units, 0.2 V overdrive, so one LSB is 100 uV of gate voltage;
# gate 20.076 pF of MIM, 10 um2 of channel and the listed wiring
CASE_LSB_V = 100e-6


def run_case(name):
    return gate_coupling.check(gate_coupling.read_netlist(CASES / name), 0.2)


def test_carry_with_its_complements():
    result = run_case("coupling_carry.spice")
    assert result.lsb_volts == pytest.approx(CASE_LSB_V, rel=1e-6)
    assert result.gate_farads == pytest.approx(20.2279e-12, rel=1e-4)
    name, volts, terms = result.worst
    assert name == "fine 127 to 128 (band 0)"
    # fine7 rises and fineb6 rises while fine6 falls: 0.3 fF x 1.8 V
    assert volts == pytest.approx(0.3e-15 * 1.8 / 20.2279e-12, rel=1e-3)
    swings = {net: (low, high) for net, _, low, high in terms}
    assert swings == {"fine7": (1, 1), "fineb6": (1, 1)}
    assert volts / result.lsb_volts > 0.1


@pytest.mark.parametrize("case, step, farads", [
    ("coupling_band_first.spice", "band 1 to 2 (fine 0)", 0.25e-15),
    ("coupling_carry_first.spice", "fine 127 to 128 (band 0)", 0.2e-15),
])
def test_worst_step_in_either_order(case, step, farads):
    name, volts, _ = run_case(case).worst
    assert name == step
    assert volts == pytest.approx(farads * 1.8 / 20.228e-12, rel=1e-3)


def test_complement_cancels_its_line():
    result = run_case("coupling_balanced.spice")
    name, volts, _ = result.worst
    # fine0 0.05 fF up and fineb0 0.04 fF down at every step; enb is held
    assert volts == pytest.approx(0.01e-15 * 1.8 / 20.233e-12, rel=1e-3)
    assert abs(volts) < 0.1 * result.lsb_volts
    assert result.events["en"] == pytest.approx(5e-15 * 1.8 / 20.233e-12, rel=1e-3)
    assert gate_coupling.main([str(CASES / "coupling_balanced.spice"), "--overdrive", "0.2"]) == 0
    assert gate_coupling.main([str(CASES / "coupling_carry.spice"), "--overdrive", "0.2"]) == 1


def test_swing_of_floating_nets():
    assert gate_coupling.swing(0, 1) == (1, 1)
    assert gate_coupling.swing(1, 0) == (-1, -1)
    assert gate_coupling.swing(1, None) == (-1, 0)
    assert gate_coupling.swing(None, 1) == (0, 1)
    assert gate_coupling.swing(None, None) == (0, 0)


def test_logic_pulled_both_ways():
    netlist = gate_coupling.Netlist()
    netlist.devices = [
        ("XMn", ["y", "a", "vss", "vss"], "sky130_fd_pr__nfet_01v8", {}),
        ("XMp", ["y", "b", "vdd", "vdd"], "sky130_fd_pr__pfet_01v8", {}),
    ]
    assert gate_coupling.logic_levels(netlist, {"a": 1, "b": 1})["y"] == 0
    assert gate_coupling.logic_levels(netlist, {"a": 0, "b": 0})["y"] == 1
    assert gate_coupling.logic_levels(netlist, {"a": 0, "b": 1}).get("y") is None
    with pytest.raises(gate_coupling.NetlistError):
        gate_coupling.logic_levels(netlist, {"a": 1, "b": 0})


@pytest.mark.parametrize("case", ["coupling_garbled.spice", "coupling_truncated.spice", "coupling_no_gate.spice"])
def test_bad_netlist_fails(case):
    with pytest.raises(gate_coupling.NetlistError):
        run_case(case)
    assert gate_coupling.main([str(CASES / case), "--overdrive", "0.2"]) == 2


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        run_case("no_such_netlist.spice")
    assert gate_coupling.main([str(CASES / "no_such_netlist.spice"), "--overdrive", "0.2"]) == 2


def test_extracted_dco_code_steps_leave_the_gate_alone():
    result = gate_coupling.check(gate_coupling.read_netlist(EXTRACTED), SOURCE_OVERDRIVE_V)
    complements = {f"fineb{bit}" for bit in range(8)}
    assert complements <= result.driven and len(result.driven) > 30
    assert abs(result.worst[1]) <= 0.1 * result.lsb_volts, gate_coupling.report(result)


def test_dac_drains_reported_apart():
    result = run_case("coupling_steered.spice")
    # the drains float through their switches, so the judged kick is the balanced case's
    assert result.worst[1] == pytest.approx(0.01e-15 * 1.8 / 20.2345e-12, rel=1e-3)
    assert result.steered[0] == "fine 3 to 4 (band 0)"
    assert result.steered[1] == pytest.approx(-1.5e-15, rel=1e-6)
    assert "tail0" not in result.driven


def test_settle_falling_is_judged():
    result = run_case("coupling_settle.spice")
    name, volts, _ = result.worst
    assert name == "settle falls"
    assert volts == pytest.approx(0.2e-15 * 1.8 / 20.228e-12, rel=1e-3)
    assert "settle" not in result.events
