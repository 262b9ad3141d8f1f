#!/usr/bin/env python3
"""Flow bench: agoria_ctrl through the stock OpenROAD flow on sky130hd, timed and powered after routing."""

import hashlib
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from spicerun import budget_line  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "agoria_ctrl"
PLATFORM = "sky130hd"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}
TIMING_CORNERS = ("slow", "fast")
DERATE = 0.05


class ReportError(Exception):
    """A report that is missing, incomplete or not in the expected form."""


# Report parsing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type:\s+(\S+)\s*$")
POWER_TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$")
DRT_VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")


def check_time_unit(text):
    """Require OpenSTA's report_units to give times in ns."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if not units:
        raise ReportError("no time unit in the report")
    if set(units) != {"1ns"}:
        raise ReportError(f"time unit {units[0]}, not 1ns")


def setup_warnings(text):
    """Lines of check_setup's warnings in an OpenSTA log."""
    return [line for line in text.splitlines() if line.startswith("Warning: There")]


def path_slacks(text):
    """Worst setup and hold slack (ns) of a report_checks -path_delay min_max report."""
    if "No paths found" in text:
        raise ReportError("report_checks found no paths")
    worst = {}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        type_match = PATH_TYPE_LINE.match(line)
        if type_match:
            if type_match.group(1) not in ("max", "min"):
                raise ReportError(f"line {number}: path type {type_match.group(1)}")
            path_type = type_match.group(1)
            continue
        if "slack (" not in line:
            continue
        slack_match = SLACK_LINE.match(line)
        if not slack_match:
            raise ReportError(f"line {number}: unread slack line: {line.strip()}")
        if path_type is None:
            raise ReportError(f"line {number}: slack without a path type")
        slack = float(slack_match.group(1))
        if (slack < 0) != (slack_match.group(2) == "VIOLATED"):
            raise ReportError(f"line {number}: slack {slack} marked {slack_match.group(2)}")
        worst[path_type] = min(slack, worst.get(path_type, slack))
        path_type = None
    missing = [name for name, kind in (("setup", "max"), ("hold", "min")) if kind not in worst]
    if missing:
        raise ReportError(f"no {' or '.join(missing)} path in the report")
    return worst["max"], worst["min"]


def worst_slack(slacks):
    """(name, slack) of the smallest slack in a {name: slack} table."""
    if not slacks:
        raise ReportError("no slack to compare")
    name = min(slacks, key=lambda key: slacks[key])
    return name, slacks[name]


def total_power(text):
    """Total power (W) from OpenSTA's report_power."""
    if "Power (Watts)" not in text:
        raise ReportError("no power table in the report")
    totals = [POWER_TOTAL_LINE.match(line) for line in text.splitlines() if line.startswith("Total")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} total power lines in the report")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-15:
        raise ReportError("power columns do not add up to the total")
    if total <= 0:
        raise ReportError(f"total power {total} W")
    return total


def route_violations(log_text):
    """Violations left by the detailed router, from its last iteration's count."""
    if "Complete detail routing" not in log_text:
        raise ReportError("detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(DRT_VIOLATIONS_LINE.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the routing log")
    return counts[-1]


def antenna_violations(log_text):
    """Nets that break the antenna rule in the router's last check."""
    counts = [int(match.group(1)) for match in map(ANTENNA_LINE.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError("no antenna check in the routing log")
    return counts[-1]


def drc_markers(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report unreadable: {error}") from error
    if root.tag != "report-database":
        raise ReportError(f"DRC report holds {root.tag}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError("DRC report without categories or items")
    if not list(categories):
        raise ReportError("DRC report lists no rules")
    return len(items.findall("item"))


# Runs

def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def run_logged(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    return result.returncode


def sta_run(script, liberty, folders, log_path):
    environment = dict(os.environ)
    environment.update({
        "AGORIA_LIBERTY": str(liberty),
        "AGORIA_DATABASE": str(folders["results"] / "6_final.odb"),
        "AGORIA_SPEF": str(folders["results"] / "6_final.spef"),
        "AGORIA_SDC": str(FLOW / "constraint.sdc"),
    })
    for key in ("AGORIA_DATABASE", "AGORIA_SPEF"):
        if not Path(environment[key]).is_file():
            raise ReportError(f"missing {environment[key]}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / script)]
    code = run_logged(command, log_path, environment)
    text = read(log_path)
    if code != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise ReportError(f"OpenROAD failed on {script} with exit code {code}, see {log_path}")
    return text


def timing_at(corner, liberty, folders, work):
    text = sta_run("timing.tcl", liberty, folders, work / f"timing_{corner}.log")
    check_time_unit(text)
    warnings = setup_warnings(text)
    if warnings:
        raise ReportError(f"check_setup at the {corner} corner: {warnings[0]}")
    if text.count("Path Type:") == 0:
        raise ReportError(f"no timed path at the {corner} corner")
    return path_slacks(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow-bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folders = {name: orfs / name / PLATFORM / DESIGN / "base" for name in ("results", "logs", "reports")}

    # Stock flow
    start = time.monotonic()
    code = run_logged(["bash", str(FLOW / "run.sh"), str(orfs)], work / "flow.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu flow {usage.ru_utime + usage.ru_stime:.0f} s, wall {wall:.0f} s, detailed routing on every core")
    if code != 0:
        print(f"# the flow stopped with exit code {code}, see {work / 'flow.log'}")
        return 1
    sources = orfs / "rtl.sha256"
    if sources.is_file():
        print(f"# rtl {hashlib.sha256(sources.read_bytes()).hexdigest()[:12]}, files in {sources}")

    try:
        # Setup and hold, one corner loaded at a time
        slacks = {}
        for corner in TIMING_CORNERS:
            setup, hold = timing_at(corner, library / LIBERTY[corner], folders, work)
            slacks[f"setup_{corner}"] = setup
            slacks[f"hold_{corner}"] = hold
            print(f"# {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, "
                  f"{100 * DERATE:.0f} % derate, {LIBERTY[corner]}")
        worst_name, worst_value = worst_slack(slacks)
        print(f"# worst: {worst_name}")

        # Routing and DRC
        route_log = read(folders["logs"] / "5_2_route.log")
        routing = route_violations(route_log)
        antenna = antenna_violations(route_log)
        drc = drc_markers(read(folders["reports"] / "6_drc.lyrdb"))
        print(f"# detailed routing violations {routing}, antenna nets {antenna}, KLayout DRC markers {drc}")

        # Power at the reference rate
        power_text = sta_run("power.tcl", library / LIBERTY["typical"], folders, work / "power_typical.log")
        check_time_unit(power_text)
        power_mw = 1e3 * total_power(power_text)
        print(f"# power at 100 MHz, {LIBERTY['typical']}, default input activity")
    except ReportError as error:
        print(f"# {error}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu total {usage.ru_utime + usage.ru_stime:.0f} s")
    print(budget_line("flow", usage.ru_utime + usage.ru_stime))
    print(f"worst_slack_ns = {worst_value:.4f}")
    print(f"route_violations = {routing + antenna + drc}")
    print(f"logic_power_mw = {power_mw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
