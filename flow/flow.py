#!/usr/bin/env python3
"""The controller through the stock OpenROAD flow on sky130hd, then one timing session a corner."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
sys.path.insert(0, str(FLOW))

from reports import LIBRARIES, ReportError, figures  # noqa: E402

DESIGN = "dufsarclock_ctrl"
PLATFORM = "sky130hd"


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise ReportError(f"{' '.join(map(str, command[:3]))} failed with exit code {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--threads", type=int, default=1)
    arguments = parser.parse_args()

    start = time.monotonic()
    work = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise ReportError("FLOW_HOME does not hold the OpenROAD flow scripts")
        if not pdk_root:
            raise ReportError("PDK_ROOT is not set")

        # every run starts from synthesis
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        # abc hangs under a long TMPDIR
        environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(arguments.threads))
        tail = Path(PLATFORM, DESIGN, "base")
        results = work / "results" / tail
        final_log = work / "logs" / tail / "6_report.log"
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             f"NUM_CORES={arguments.threads}", str(final_log)], work / "flow.log", environment)

        library_folder = Path(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        texts = {}
        for corner, library in LIBRARIES.items():
            report = work / f"corner_{corner}.rpt"
            session = dict(environment, FLOW_CORNER=corner, FLOW_RESULTS=str(results),
                           FLOW_LIBERTY=str(library_folder / f"{library}.lib"),
                           FLOW_SDC=str(FLOW / "constraint.sdc"))
            run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(arguments.threads),
                 str(FLOW / "corner.tcl")], report, session)
            texts[corner] = report.read_text()

        route = work / "reports" / tail / "5_route_drc.rpt"
        metrics = work / "logs" / tail / "5_2_route.json"
        values = figures(texts, route.read_text() if route.is_file() else None,
                         metrics.read_text() if metrics.is_file() else None)
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"# cpu {cpu_seconds() / 60:.1f} min, wall {(time.monotonic() - start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
