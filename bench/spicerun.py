"""Shared plumbing for the command benches: corner environment, decks and ngspice runs."""

import contextlib
import fcntl
import os
import re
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
# (run folder and name, CPU seconds, transient stop time in seconds or None) of every run()
RUNS = []
_CPU_LOCK = threading.Lock()
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SimulationError(RuntimeError):
    pass


# CPU budget of each bench a corner, in minutes, from the architecture's bench table (dco: 15 in all
# over three corners); the whole CI is planned at about 200 CPU minutes
CPU_BUDGET_MINUTES = {"loop": 20, "loop_fallback": 15, "injection": 8, "supply": 12, "timing": 8, "model": 6,
                      "dco": 5, "power": 3, "flow": 10}


def budget_line(bench, seconds):
    """The log line that sets a bench's CPU against its budget."""
    minutes = seconds / 60
    budget = CPU_BUDGET_MINUTES[bench]
    state = "over" if minutes > budget else "within"
    return f"# cpu budget: {minutes:.1f} CPU minutes against {budget} a corner, {state} the budget"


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


# A transient halted by the deck's own `stop when` breakpoint reports the condition, then "pause
# requested" and "tran simulation interrupted". With d_cosim in the deck ngspice at times reports the
# halt as "too many iterations without convergence" instead; nothing after the breakpoint is used.
STOPPED = "condition met: stop"
HALT_LINES = ("doanalyses: pause requested", "doanalyses: too many iterations without convergence",
              "tran simulation interrupted")


def _check(deck, log, returncode, stop=False):
    lines = log.read_text(errors="replace").splitlines()
    solved = next((index for index, line in enumerate(lines) if SOLVED in line.lower()), None)
    halt = next((index for index, line in enumerate(lines) if STOPPED in line.lower()), None) if stop else None
    bad = []
    for index, line in enumerate(lines):
        lower = line.lower().strip()
        # only the lines that directly follow the breakpoint
        if halt is not None and halt < index <= halt + 3 and (not lower or lower.startswith(HALT_LINES)):
            continue
        if any(word in lower for word in FATAL):
            bad.append(line.strip())
        elif lower.startswith("error") and (solved is None or index > solved) and not any(
                word in lower for word in HARMLESS):
            bad.append(line.strip())
    if returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}): {'; '.join(bad[:3])}")


@contextlib.contextmanager
def machine_slot():
    """One of the slots that AGORIA_SPICE_SLOTS (folder:count) shares between every bench that runs
    side by side, so that they keep to one count of ngspice processes between them; no limit unset.
    More processes than cores cost more than they give: eight copies of one run took 1.34 times the
    CPU of a lone run each, sixteen took 1.81 times and finished later in all. Benches started under
    nice ask for a free slot less often, so that the loop benches' chains of runs go first."""
    setting = os.environ.get("AGORIA_SPICE_SLOTS")
    if not setting:
        yield
        return
    folder, _, count = setting.rpartition(":")
    Path(folder).mkdir(parents=True, exist_ok=True)
    interval = 2.0 if os.nice(0) > 0 else 0.25
    while True:
        # a count file in the folder, where there is one, may raise the count while benches run
        override = Path(folder) / "count"
        if override.is_file():
            count = override.read_text().strip()
        for index in range(int(count)):
            handle = open(Path(folder) / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        threading.Event().wait(interval)


def spice_number(text):
    """A number as ngspice reads it: 20p, 1.5meg, 3e-07."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def transient_stop(deck_text):
    """Stop time of a deck's tran line, or None where it has none."""
    for line in deck_text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == "tran":
            return spice_number(fields[2])
    return None


class Queue:
    """Runs that take their ngspice process in a fixed order: run `index` waits until every run before
    it holds its process, or has ended without one."""

    def __init__(self):
        self._passed = set()
        self._condition = threading.Condition()

    def wait(self, index):
        with self._condition:
            self._condition.wait_for(lambda: all(earlier in self._passed for earlier in range(index)))

    def passed(self, index):
        with self._condition:
            self._passed.add(index)
            self._condition.notify_all()


def run(deck_text, folder, name, stop=False, queue=None, index=0):
    """Run one deck in batch mode, one thread; returns its CPU seconds. A failed run raises. With stop,
    the deck may halt its transient on a `stop when` breakpoint. With a queue, the run takes its process
    after the runs queued before it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    # one thread a run: several benches share the cores
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    log = folder / f"{name}.log"
    if queue:
        queue.wait(index)
    with PROCESSES, machine_slot():
        if queue:
            queue.passed(index)
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with _CPU_LOCK:
        CPU["seconds"] += seconds
        RUNS.append((f"{folder.name}/{name}", seconds, transient_stop(deck_text)))
    _check(deck, log, process.returncode, stop)
    return seconds


def run_strict(deck_text, folder, name):
    """One ngspice run in batch mode with the CPU time of its own process, so that runs may go side by
    side in threads. Any error line fails it, an operating-point search's too. A failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with machine_slot(), open(log, "w") as out:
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


def parallel(calls, workers=None):
    """Call each function of calls in its own thread, or in workers threads at most; returns their
    results in order. The first failure is raised once every call has ended."""
    with ThreadPoolExecutor(max_workers=max(1, workers or len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def waves(path):
    return measure.read_wrdata(path)
