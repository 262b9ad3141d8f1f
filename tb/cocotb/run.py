#!/usr/bin/env python3
"""Runs agoria_ctrl in Icarus under cocotb, closed around the loop model."""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import cases as case_lists  # noqa: E402
from closed_loop import N_CODES, load_tables  # noqa: E402

# the model bench measures the injection and replica paths at N = 12's width code alone
MEASURED_WIDTH_CODE = N_CODES[12]


def simulate(cases, out):
    """Builds the RTL once and runs the cases in one simulation; returns their results."""
    from cocotb_tools.runner import get_runner

    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases_path = out / "cases.json"
    results_path = out / "results.json"
    cases_path.write_text(json.dumps(cases, indent=1) + "\n")
    if results_path.exists():
        results_path.unlink()

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="agoria_ctrl",
                 build_dir=out / "sim_build", always=True, log_file=out / "build.log")
    runner.test(test_module="closed_loop", hdl_toplevel="agoria_ctrl", test_dir=out,
                build_dir=out / "sim_build", results_xml=str(out / "results.xml"), log_file=out / "sim.log",
                extra_env={"AGORIA_CASES": str(cases_path), "AGORIA_RESULTS": str(results_path),
                           "PYTHONPATH": f"{HERE}:{ROOT}"})
    if not results_path.exists():
        raise RuntimeError(f"the simulation wrote no results; see {out / 'sim.log'}")
    results = json.loads(results_path.read_text())
    if len(results) != len(cases):
        raise RuntimeError(f"{len(results)} of {len(cases)} cases finished; see {out / 'sim.log'}")
    return results


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def failed_checks(result):
    return [name for name, passed in result["checks"].items() if not passed]


def cold_start(arguments):
    case = case_lists.cold_start_case(arguments.tables, arguments.n, arguments.mode, corner=arguments.corner,
                                      seed=arguments.seed)
    result = simulate([case], arguments.out)[0]
    figures = result["figures"]
    for name, value in figures.items():
        print(f"# {name}: {value}")
    # only these end the run as a failure; the bench judges the others
    fatal = ("no unknown output", "lock declared", "no calibration or range failure")
    failed = [name for name in failed_checks(result) if name in fatal]
    for name in failed_checks(result):
        print(f"# {'FAIL' if name in failed else 'failed check (judged by the logic bench)'}: {name}")
    cpu = cpu_seconds()
    print(f"# cpu {cpu:.1f} s for {figures['cycles']} reference cycles ({1e3 * cpu / figures['cycles']:.2f} ms a cycle)")
    if failed or figures.get("lock_time_us") is None:
        return 1
    print(f"lock_time_us = {figures['lock_time_us']:.2f}")
    return 0


def bench(arguments):
    cases, tables_used = case_lists.bench_cases(arguments.subset)
    for corner, path in tables_used.items():
        print(f"# tables {corner}: {path}")
    misses = case_lists.known_misses()
    started = time.time()
    results = simulate(cases, arguments.out)
    failures = 0
    for result in results:
        failed = failed_checks(result)
        figures = ", ".join(f"{k} {v}" for k, v in result["figures"].items())
        listed = result["name"] in misses
        verdict = "pass" if not failed else ("listed miss" if listed else "FAIL")
        print(f"# {verdict}: {result['name']}: {figures}")
        for name in failed:
            print(f"#     failed check: {name}")
        if listed:
            print(f"#     listed miss: {misses[result['name']]}")
            if not failed:
                print("#     the listed miss passed in this run")
        else:
            failures += len(failed)
    # R12: the replica picks out the injected edge only if it lies within T_out/4 of it, at every corner and
    # at each N with its own width code; a width code without a measured offset fails
    replica_names = set()
    for corner, path in tables_used.items():
        tables = load_tables(ROOT / path, None if Path(path).stem.startswith("plant_") else corner)
        offsets = {str(MEASURED_WIDTH_CODE): tables.replica_ps, **tables.notes.get("replica_by_width_ps", {})}
        for n in (8, 10, 12):
            code = N_CODES[n]
            quarter = 1e12 / (n * tables.f_ref_hz) / 4
            offset = offsets.get(str(code))
            name = f"R12 replica offset at width code {code} (N={n}), {corner}"
            replica_names.add(name)
            inside = offset is not None and abs(offset) < quarter
            listed = name in misses
            verdict = "pass" if inside else ("listed miss" if listed else "FAIL")
            measured = f"{offset:+.1f} ps" if offset is not None else "no measured offset"
            print(f"# {verdict}: {name}: {measured} against T_out/4 = {quarter:.0f} ps")
            if listed:
                print(f"#     listed miss: {misses[name]}")
                if inside:
                    print("#     the listed miss passed in this run")
            elif not inside:
                failures += 1

    # pairs started on either side of the same lock point must end together (R1)
    by_name = {result["name"]: result for result in results}
    for case in cases:
        partner = by_name.get(case.get("pair_with", ""))
        if partner is None:
            continue
        own = by_name[case["name"]]["figures"].get("frequency_error_pct")
        other = partner["figures"].get("frequency_error_pct")
        agree = own is not None and other is not None and abs(own - other) <= 0.1
        name = case["pair_name"]
        verdict = "pass" if agree else ("listed miss" if name in misses else "FAIL")
        print(f"# {verdict}: {name}: {own} and {other} % (within 0.1 %)")
        if name in misses:
            print(f"#     listed miss: {misses[name]}")
        elif not agree:
            failures += 1
    for name in misses:
        pairs = {case.get("pair_name") for case in cases}
        if name not in {result["name"] for result in results} | pairs | replica_names and arguments.subset == "full":
            print(f"# listed miss not in the case list: {name}")
    print(f"# {len(results)} cases, {sum(len(r['checks']) for r in results)} checks")
    cycles = sum(result["figures"].get("cycles", 0) for result in results)
    cpu = cpu_seconds()
    print(f"# cpu {cpu:.1f} s for {cycles} reference cycles ({1e3 * cpu / max(cycles, 1):.2f} ms a cycle), "
          f"wall {time.time() - started:.0f} s")
    print(f"failures = {failures}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("cold-start", help="one cold start to lock; prints lock_time_us")
    command.add_argument("--tables", required=True)
    command.add_argument("--n", type=int, required=True, choices=(8, 10, 12))
    command.add_argument("--mode", required=True, choices=("optimal", "fallback"))
    command.add_argument("--out", required=True)
    command.add_argument("--corner", help="corner, when the file holds several tables")
    command.add_argument("--seed", type=int, default=1)
    command.set_defaults(handler=cold_start)

    command = commands.add_parser("bench", help="the logic bench's cases; prints failures")
    command.add_argument("--out", required=True)
    command.add_argument("--subset", choices=("full", "quick"), default="full")
    command.set_defaults(handler=bench)

    arguments = parser.parse_args()
    return arguments.handler(arguments)


if __name__ == "__main__":
    sys.exit(main())
