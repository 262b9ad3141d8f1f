import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def path_blocks(text):
    """Units header and the report's paths, one block each."""
    head, *paths = text.split("Startpoint:")
    return head, ["Startpoint:" + path for path in paths]


# Setup and hold slack

def test_slacks_known_report():
    # worst max path -2.1519 ns, worst min path -0.0041 ns
    setup, hold = flow.path_slacks(case("flow_timing_typical.txt"))
    assert setup == pytest.approx(-2.1519, abs=1e-6)
    assert hold == pytest.approx(-0.0041, abs=1e-6)


def test_slacks_follow_the_path_type():
    text = case("flow_timing_typical.txt")
    swapped = (text.replace("Path Type: max", "Path Type: tmp")
               .replace("Path Type: min", "Path Type: max")
               .replace("Path Type: tmp", "Path Type: min"))
    setup, hold = flow.path_slacks(swapped)
    assert setup == pytest.approx(-0.0041, abs=1e-6)
    assert hold == pytest.approx(-2.1519, abs=1e-6)


def test_slacks_any_path_order():
    head, paths = path_blocks(case("flow_timing_typical.txt"))
    setup, hold = flow.path_slacks(head + "".join(reversed(paths)))
    assert (setup, hold) == pytest.approx((-2.1519, -0.0041), abs=1e-6)


def test_slacks_without_hold_paths_fail():
    head, paths = path_blocks(case("flow_timing_typical.txt"))
    with pytest.raises(flow.ReportError, match="hold"):
        flow.path_slacks(head + "".join(path for path in paths if "Path Type: max" in path))


@pytest.mark.parametrize("old, new", [
    ("-2.1519   slack (VIOLATED)", "-2.15#9   slack (VIOLATED)"),
    ("-2.1519   slack (VIOLATED)", "2.1519   slack (VIOLATED)"),
    ("Path Type: max", "Path Type: maximum"),
])
def test_slacks_garbled_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.path_slacks(case("flow_timing_typical.txt").replace(old, new))


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Path Type: max\n"])
def test_slacks_empty_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.path_slacks(text)


def test_time_unit():
    flow.check_time_unit(case("flow_timing_typical.txt"))
    with pytest.raises(flow.ReportError):
        flow.check_time_unit(case("flow_timing_typical.txt").replace(" time 1ns", " time 1ps"))
    with pytest.raises(flow.ReportError):
        flow.check_time_unit("Path Type: max\n")


# Worst of the four

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_either_order(order):
    items = [("setup_slow", 0.8), ("hold_slow", 0.3), ("setup_fast", 2.5), ("hold_fast", 0.12)]
    name, value = flow.worst_slack(dict(items[::order]))
    assert (name, value) == ("hold_fast", 0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_negative_wins(order):
    items = [("setup_slow", -1.5), ("hold_fast", 0.02)]
    assert flow.worst_slack(dict(items[::order])) == ("setup_slow", -1.5)


def test_worst_slack_of_nothing_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack({})


# Power

def test_power_known_report():
    assert flow.total_power(case("flow_power_typical.txt")) == pytest.approx(2.164448e-3, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("1.706896e-03 4.575429e-04", "3.413792e-03 4.575429e-04"),
    ("Total                1.706896e-03", "Total                1.70#896e-03"),
    ("Power (Watts)", "Power"),
])
def test_power_garbled_report_fails(old, new):
    with pytest.raises(flow.ReportError):
        flow.total_power(case("flow_power_typical.txt").replace(old, new))


def test_power_without_total_fails():
    text = "\n".join(line for line in case("flow_power_typical.txt").splitlines()
                     if not line.startswith("Total"))
    with pytest.raises(flow.ReportError):
        flow.total_power(text)


# Routing and DRC

def test_route_violations_last_iteration():
    assert flow.route_violations(case("flow_route_log.txt")) == 0


def test_route_violations_counted():
    text = case("flow_route_log.txt")
    last = text.rindex("Number of violations = ")
    text = text[:last] + text[last:].replace("Number of violations = 0", "Number of violations = 7", 1)
    assert flow.route_violations(text) == 7


def test_route_log_incomplete_fails():
    text = case("flow_route_log.txt").replace("Complete detail routing", "Stopped")
    with pytest.raises(flow.ReportError):
        flow.route_violations(text)
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_violations_last_check():
    text = case("flow_route_log.txt")
    assert flow.antenna_violations(text) == 0
    last = text.rindex("Found 0 net violations")
    assert flow.antenna_violations(text[:last] + text[last:].replace("Found 0", "Found 3", 1)) == 3


def test_antenna_check_missing_fails():
    text = "\n".join(line for line in case("flow_route_log.txt").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(text)


def test_drc_markers_known_report():
    assert flow.drc_markers(case("flow_drc_two.lyrdb")) == 2


def test_drc_clean_report_reads_zero():
    assert flow.drc_markers(case("flow_drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("text", [
    "",
    "<report-database><categories><category/></categories>",
    "<report-database><categories><category/></categories></report-database>",
    "<other><categories><category/></categories><items/></other>",
])
def test_drc_report_garbled_fails(text):
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text)


# Constraint coverage

def test_setup_warnings_found():
    text = "check_setup -verbose\nWarning: There is 1 input port missing set_input_delay.\n  rst_n\n"
    assert flow.setup_warnings(text) == ["Warning: There is 1 input port missing set_input_delay."]
    assert flow.setup_warnings(case("flow_timing_typical.txt")) == []
