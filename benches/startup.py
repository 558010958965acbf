#!/usr/bin/env python3
"""Start-up bench: the least wait from power-up to enable, outside the sign-off tool.

It judges no row. It gives the wait that the datasheet states, from two runs at
each corner and temperature:

1. the bias block into the stopped DCO (the drawn cell's extraction), the
   supply ramped from 0 V in 10 ns with no initial condition, reading the DCO's
   mirror gate vref against time; its settled value is the operating point's;
2. the DCO alone with its ibias pin held at the settled vref and at fractions
   below it, at bands 0, 16 and 31 and fine 128, through the dco bench's own
   deck and measure. Held at ibias, vref settles to the same voltage at the
   operating point, since the gates draw no current through xr_ref.

The tolerance is the largest deviation of vref that keeps every one of those
codes within FREQUENCY_LIMIT of its settled frequency, and the wait is the time
after which vref stays inside that deviation, taken alike on both sides.
"""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco  # noqa: E402
import detector  # noqa: E402
from model import measure  # noqa: E402

# a quarter of a band step of about 4 %, the criterion that the datasheet states
FREQUENCY_LIMIT = 0.01
CODES = [(0, 128), (16, 128), (31, 128)]
# fractions of the settled vref below it; the coarse ones bracket the limit at any corner
DEVIATIONS = [0.0, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01]
RAMP = 10e-9
STOP = 100e-6
MAX_STEP = 50e-9

# the corners at their own temperatures, then at the other temperature ends
CONDITIONS = [("tt", 27), ("ss", 125), ("ff", -40), ("tt", -40), ("tt", 125), ("ss", -40), ("ff", 125)]


class BenchError(measure.MeasureError):
    pass


def tolerance(deviations, errors, limit=FREQUENCY_LIMIT):
    """Largest deviation of vref, a fraction, at which no code's frequency error exceeds limit.

    deviations: ascending fractions, the first 0. errors: for each deviation, the
    frequency errors (fractions, any sign) of every code there; the worst code counts.
    Linear between the last deviation inside limit and the first beyond it.
    """
    deviations = measure._series(deviations, "deviations")
    if deviations[0] != 0 or np.any(np.diff(deviations) <= 0):
        raise BenchError("deviations must start at 0 and rise")
    try:
        rows = [measure._series(row, "errors") for row in errors]
    except TypeError as error:
        raise BenchError("errors must hold one row of codes for each deviation") from error
    if len(rows) != deviations.size or len({row.size for row in rows}) != 1:
        raise BenchError("errors must hold one row of codes for each deviation")
    worst = np.array([np.max(np.abs(row)) for row in rows])
    if worst[0] > limit:
        raise BenchError("the settled point itself is beyond the limit")
    beyond = np.nonzero(worst > limit)[0]
    if beyond.size == 0:
        raise BenchError(f"no deviation up to {deviations[-1]:g} reaches the limit of {limit:g}")
    j = beyond[0]
    a, b = worst[j - 1], worst[j]
    return float(deviations[j - 1] + (limit - a) / (b - a) * (deviations[j] - deviations[j - 1]))


def settle_time(time, value, final, fraction):
    """Time after which value stays within fraction of final, either side."""
    time, value = measure._waveform(time, value)
    measure._positive(final, "final value")
    result = measure.settling_time(time, value / final - 1, fraction, 1)
    if result is None:
        raise BenchError(f"still outside {fraction:.3%} of the settled value at the end of the run")
    return result


def header_for(corner, temp, path):
    process, res, cap, rescap, vdd, _ = detector.CORNERS[corner]
    detector.corner_header(path, process, res, cap, rescap, temp, vdd)
    return vdd


def code_drivers(band, fine):
    """Kit inverters that drive each code pin, their inputs tied to a rail as the bench's vcode sources."""
    bits = dco.code_bits(band, fine)
    return [f"xi_{pin} {'0' if bits[pin] else 'vdd'} 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2"
            for pin in dco.CODE_PINS]


def power_up_deck(header, cells, vdd, wave):
    lines = [
        "bias start-up into the stopped dco",
        f".include {header}",
        f".include {dco.STD_CELLS}",
        f".include {cells}",
        "",
        f"vsup vdd 0 dc {vdd} pwl(0 0 {RAMP:g} {vdd})",
        "* run held low by a kit inverter, so the ring is stopped",
        "xirun vdd 0 0 vdd vdd run sky130_fd_sc_hd__inv_2",
        *code_drivers(16, 128),
        "xbias vdd 0 ibias bias",
        "xdut vdd 0 run ibias " + " ".join(dco.CODE_PINS) + " out dco",
        "xload0 out 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1",
        "xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1",
        "xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1",
        "cw_out out 0 10f",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "op",
        'echo "vref_op = $&v(xdut.vref)"',
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(xdut.vref)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(folder, name, text):
    """The detector bench's ngspice run (its settings, exit and log checks), and an error line fails too."""
    log = detector.run_ngspice(text, folder, name)
    if measure.failed_log(log):
        raise BenchError(f"ngspice reported an error, see {folder / name}.log")
    return log


def operating_vref(log):
    values = [line.split("=", 1)[1].strip() for line in log.splitlines() if line.startswith("vref_op =")]
    if len(values) != 1:
        raise BenchError("the operating point's vref is missing from the log")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"the operating point's vref is not a number: {values[0]!r}") from None
    return measure._positive(value, "operating point's vref")


def held_bias(folder, volts):
    """The DCO's cells with a stand-in bias block that holds ibias at volts."""
    path = folder / "cells_held.spice"
    path.write_text(dco.cell_source("dco").read_text()
                    + f"\n.subckt bias vdd vss ibias\nvhold ibias vss {volts:.9g}\n.ends bias\n")
    return path


def condition(corner, temp, workdir):
    folder = Path(workdir) / f"{corner}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    vdd = header_for(corner, temp, header)
    cells = detector.standalone_netlist(folder / "cells.spice", ["dco", "bias"])

    log = run_deck(folder, "power_up", power_up_deck(header.resolve(), cells.resolve(), vdd, "vref.txt"))
    detector.check_temperature(log, temp, "power_up.spice")
    final = operating_vref(log)
    time, vref = measure.read_wrdata(folder / "vref.txt", ["v(xdut.vref)"])["v(xdut.vref)"]

    mhz = []
    for index, deviation in enumerate(DEVIATIONS):
        part = folder / f"held{index}"
        part.mkdir(exist_ok=True)
        (part / ".spiceinit").write_text(detector.SPICEINIT)
        netlist = held_bias(part, final * (1 - deviation))
        results = dco.measure_frequencies(CODES, header.resolve(), netlist, part, vdd)
        mhz.append([results[code] for code in CODES])
    mhz = np.array(mhz)
    errors = mhz / mhz[0] - 1
    fraction = tolerance(DEVIATIONS, errors)
    end_error = abs(vref[-1] / final - 1)
    if end_error > fraction / 4:
        raise BenchError(f"{corner} {temp:g} C: vref ends {end_error:.3%} from the operating point's")
    wait = settle_time(time, vref, final, fraction)
    return {"corner": corner, "temp": temp, "vref": final, "mhz": mhz[0], "errors": errors,
            "fraction": fraction, "wait": wait}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default="build/startup")
    parser.add_argument("--workers", type=int, default=1, help="conditions at once, one ngspice run each")
    parser.add_argument("--only", nargs="*", metavar="CORNER:TEMP", help="these conditions, such as tt:27")
    args = parser.parse_args(argv)
    if not dco.EXTRACTED_DCO.exists():
        raise BenchError(f"{dco.EXTRACTED_DCO} is missing: run make layout")
    conditions = CONDITIONS
    if args.only:
        conditions = [(item.split(":")[0], float(item.split(":")[1])) for item in args.only]

    with ThreadPoolExecutor(max(1, args.workers)) as pool:
        results = list(pool.map(lambda item: condition(*item, args.workdir), conditions))
    codes = ", ".join(f"band {band} fine {fine}" for band, fine in CODES)
    print(f"criterion: {codes} within {FREQUENCY_LIMIT:.0%} of the settled frequency")
    for result in results:
        worst = np.max(np.abs(result["errors"]), axis=1)
        table = ", ".join(f"{d:.1%} {e:.2%}" for d, e in zip(DEVIATIONS[1:], worst[1:]))
        print(f"{result['corner']} {result['temp']:g} C: vref {result['vref']:.4f} V, settled "
              + ", ".join(f"{f:.1f}" for f in result["mhz"]) + " MHz; "
              f"worst frequency error at vref low by {table}; "
              f"tolerance {result['fraction']:.3%}; wait {result['wait'] * 1e6:.1f} us")
    slowest = max(results, key=lambda result: result["wait"])
    print(f"slowest: {slowest['corner']} {slowest['temp']:g} C, {slowest['wait'] * 1e6:.1f} us")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, detector.BenchError, measure.MeasureError, dco.MeasurementError, OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
