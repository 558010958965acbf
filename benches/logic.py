#!/usr/bin/env python3
"""Logic bench: the controller RTL on Icarus, closed around the loop model by cocotb."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"

# the runner hands sys.path to the simulator's python, where the script's own
# folder would make benches/model.py shadow the model package
sys.path[0:1] = [str(CASES), str(ROOT)]

from loop_checks import BenchError, read_figures, read_results, summary  # noqa: E402

TOP = "dufsarclock_ctrl"
EXPECTED = ("cold_start", "restart_bias", "retarget", "standby_wake", "temperature_ramp", "first_handover",
            "unreachable_n", "ratio_out_of_range", "acquisition_retries", "calibration_fails",
            "one_cycle_enable_low", "one_cycle_standby", "mode_toggles", "wake_window_edge", "frequency_step",
            "reset")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(folder, cases, parameters, ramp):
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.jsonl"
    results = folder / "results.xml"
    for stale in (figures, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), includes=[ROOT / "rtl"], hdl_toplevel=TOP,
                 build_dir=folder / "sim", timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")

    environment = {"LOGIC_FIGURES": str(figures)}
    if parameters:
        environment["LOGIC_PARAMETERS"] = str(Path(parameters).resolve())
    if ramp:
        environment["LOGIC_RAMP_C_PER_MS"] = str(ramp)
    runner.test(test_module="logic_cases", hdl_toplevel=TOP, test_dir=folder, build_dir=folder / "sim",
                testcase=list(cases), seed=1, extra_env=environment, results_xml=str(results),
                log_file=folder / "test.log")
    return read_results(results), read_figures(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--parameters", help="model parameter dictionary (JSON) in place of the design defaults")
    parser.add_argument("--case", action="append", choices=EXPECTED, help="run only these cases")
    parser.add_argument("--ramp", type=float, help="temperature ramp in C/ms (default 200)")
    args = parser.parse_args()

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    cases = args.case or EXPECTED
    start = time.monotonic()
    try:
        results, figures = run(folder, cases, args.parameters, args.ramp)
        missing = [name for name in cases if name not in results]
        if missing:
            raise BenchError(f"cases that did not run: {', '.join(missing)}")
        totals = None if args.case else summary(results, figures, EXPECTED)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name in cases:
        values = {key: value for key, value in figures.get(name, {}).items() if key != "misses"}
        text = ", ".join(f"{key} {value}" for key, value in values.items())
        print(f"# {name}: {results[name]}{', ' + text if text else ''}")
        for miss in figures.get(name, {}).get("misses", []):
            print(f"#   {miss}")
    for name in cases:
        if results[name] != "pass":
            print(f"logic bench: case {name} failed", file=sys.stderr)
    print(f"# cpu {cpu_seconds():.1f} s, wall {time.monotonic() - start:.1f} s")
    if totals is None:
        print("# some cases only, so no figures")
        return 0
    print(f"failures = {totals['failures']}")
    print(f"passed = {totals['passed']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
