"""Shared plumbing for the command benches: corner environment, decks and ngspice runs."""

import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# at most three ngspice processes at once, whichever thread starts them
PROCESSES = threading.BoundedSemaphore(int(os.environ.get("AGORIA_SPICE_PROCESSES", "3")))
CPU = {"seconds": 0.0}
_CPU_LOCK = threading.Lock()


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"missing input {path}")
        return cls(os.environ["SIGNOFF_CORNER"], header, netlist, Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_TEMP", "25")))


def includes(corner, top=True, kit_cells=False):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    if top:
        lines.append(f".include {ROOT / 'spice/agoria.spice'}")
    if kit_cells:
        lines.append(f".include {KIT_CELLS}")
    lines.append(f".param vdd={corner.vdd}")
    return lines


def code_sources(prefix, nets, value, vdd):
    """Static code lines as DC levels, LSB first."""
    return [f"v{prefix}{bit} {net} 0 dc {vdd if (value >> bit) & 1 else 0}" for bit, net in enumerate(nets)]


def code_schedule(prefix, nets, schedule, vdd, edge=50e-12):
    """Code lines stepped at given times: schedule is [(time, code), ...] from time 0."""
    lines = []
    for bit, net in enumerate(nets):
        points = []
        for index, (start, code) in enumerate(schedule):
            level = vdd if (code >> bit) & 1 else 0
            if index:
                points.append(f"{start:.6g} {points[-1].split()[1]}")
                points.append(f"{start + edge:.6g} {level}")
            else:
                points.append(f"0 {level}")
        lines.append(f"v{prefix}{bit} {net} 0 pwl({' '.join(points)})")
    return lines


def alter_codes(prefix, nets, value, vdd):
    return [f"alter v{prefix}{bit} dc={vdd if (value >> bit) & 1 else 0}" for bit in range(len(nets))]


# ngspice lines that void a run. An error printed while the operating point is searched (gmin or
# source stepping) does not, once the transient's initial solution is found.
# The Icarus shim of d_cosim reports a time reversal when ngspice rejects a time point after the
# co-simulation has run past it; the event is kept, which moves it by less than a time step.
HARMLESS = ("time reversal",)
FATAL = ("simulation interrupted", "timestep too small", "run simulation(s) aborted", "fatal",
         "doanalyses", "cannot open", "could not find", "unknown subckt", "unknown parameter")
SOLVED = "initial transient solution"


def _check(deck, log, returncode):
    lines = log.read_text(errors="replace").splitlines()
    solved = next((index for index, line in enumerate(lines) if SOLVED in line.lower()), None)
    bad = []
    for index, line in enumerate(lines):
        lower = line.lower().strip()
        if any(word in lower for word in FATAL):
            bad.append(line.strip())
        elif lower.startswith("error") and (solved is None or index > solved) and not any(
                word in lower for word in HARMLESS):
            bad.append(line.strip())
    if returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}): {'; '.join(bad[:3])}")


def run(deck_text, folder, name):
    """Run one deck in batch mode, one thread; returns its CPU seconds. A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # one thread a run: several benches share the cores
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    log = folder / f"{name}.log"
    with PROCESSES:
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with _CPU_LOCK:
        CPU["seconds"] += seconds
    _check(deck, log, process.returncode)
    return seconds


def run_strict(deck_text, folder, name):
    """One ngspice run in batch mode with the CPU time of its own process, so that runs may go side by
    side in threads. Any error line fails it, an operating-point search's too. A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if process.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {process.returncode}): {'; '.join(bad[:3])}")
    return usage.ru_utime + usage.ru_stime


def parallel(calls):
    """Call each function of calls in its own thread; returns their results in order. The first
    failure is raised once every call has ended."""
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def waves(path):
    return measure.read_wrdata(path)
