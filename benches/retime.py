#!/usr/bin/env python3
"""Retiming flops: skew between the 13 code outputs and their delay from the rising reference edge."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from dco import BAND_PINS, CODE_PINS as OUTPUTS, STD_CELLS, code_bits as pin_levels  # noqa: E402

PERIOD = 20e-9
EDGE = 100e-12
FIRST_EDGE = 2e-9
CYCLES = 4
STEP = 10e-12

# The controller's codes are allowed to settle up to 2 ns after the rising edge, so
# the bench changes them that late and the cell must still take them at the same edge.
CODE_SETTLE = 2e-9

# every bit changes at every edge: fine 127 and 128, band 15 and 16
FINE_CODES = (127, 128)
BAND_CODES = (15, 16)

# codes must reach the dco within 5 ns of the rising edge that set them
LAUNCH_WINDOW = 5e-9


class RetimeError(RuntimeError):
    pass


def codes(cycle):
    """Band and fine that the controller sets at rising edge cycle."""
    return BAND_CODES[(cycle + 1) % 2], FINE_CODES[(cycle + 1) % 2]


def inverted(pin):
    return f"{pin[:-1]}_n{pin[-1]}"


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def build_deck(header, netlist, vdd, output):
    stop = FIRST_EDGE + CYCLES * PERIOD
    reference = [(0.0, vdd)]
    for cycle in range(CYCLES + 1):
        rise = FIRST_EDGE + cycle * PERIOD
        reference += [(rise, vdd), (rise + EDGE, 0.0), (rise + PERIOD / 2, 0.0), (rise + PERIOD / 2 + EDGE, vdd)]
    lines = [
        "retiming flops into the dco's pins",
        f".include {header}",
        f".include {STD_CELLS}",
        f".include {netlist}",
        "",
        f"vdrive vdrive 0 {vdd}",
        f"vretime vretime 0 {vdd}",
        f"vdco vdd 0 {vdd}",
        "",
        "* reference and controller outputs through kit inverters, so the pwl levels are inverted",
        f"vref_n ref_n 0 pwl({pwl(reference)})",
        "xref ref_n 0 0 vdrive vdrive ref sky130_fd_sc_hd__inv_2",
    ]
    start = pin_levels(*codes(-1))
    for pin in OUTPUTS:
        points = [(0.0, vdd * start[pin])]
        for cycle in range(CYCLES):
            change = FIRST_EDGE + cycle * PERIOD + CODE_SETTLE
            before, after = pin_levels(*codes(cycle - 1))[pin], pin_levels(*codes(cycle))[pin]
            points += [(change, vdd * before), (change + EDGE, vdd * after)]
        lines += [f"v{pin}_source {pin}_source 0 pwl({pwl(points)})",
                  f"x{pin}_driver {pin}_source 0 0 vdrive vdrive {inverted(pin)} sky130_fd_sc_hd__inv_1"]
    lines += [
        "",
        "xretime vretime 0 ref " + " ".join(inverted(pin) for pin in OUTPUTS) + " "
        + " ".join(OUTPUTS) + " retime",
        "",
        "* the dco stopped, as its pins' load",
        "xbias vdd 0 ibias bias",
        "xdco vdd 0 0 ibias " + " ".join(OUTPUTS) + " out dco",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} v(ref) i(vretime) " + " ".join(f"v({pin})" for pin in OUTPUTS),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def launches(signals, vdd, first_cycle=1):
    """{(output, edge index): code delay after the rising clock edge}, checking each new level.

    The codes set at rising edge k must reach every output within the launch
    window after edge k, and nowhere else.
    """
    time_end = signals["v(ref)"][0][-1]
    rising = measure.crossings(*signals["v(ref)"], vdd / 2, "rising")
    rising = rising[(rising > FIRST_EDGE + first_cycle * PERIOD - PERIOD / 4) & (rising + LAUNCH_WINDOW <= time_end)]
    if rising.size < 2:
        raise RetimeError(f"{rising.size} rising clock edges, too few")
    delays = {}
    for pin in OUTPUTS:
        time_axis, value = signals[f"v({pin})"]
        changes = np.sort(np.concatenate([measure.crossings(time_axis, value, vdd / 2, edge)
                                          for edge in ("rising", "falling")]))
        changes = changes[(changes > rising[0] - PERIOD / 4) & (changes <= rising[-1] + LAUNCH_WINDOW)]
        for index, edge in enumerate(rising):
            inside = changes[(changes >= edge) & (changes < edge + LAUNCH_WINDOW)]
            if inside.size != 1:
                raise RetimeError(f"{pin} changes {inside.size} times within {LAUNCH_WINDOW * 1e9:g} ns "
                                  f"of the rising edge at {edge * 1e9:.2f} ns")
            delays[(pin, index)] = float(inside[0] - edge)
        stray = changes[~np.any([(changes >= e) & (changes < e + LAUNCH_WINDOW) for e in rising], axis=0)]
        if stray.size:
            raise RetimeError(f"{pin} changes at {stray[0] * 1e9:.2f} ns, away from a rising clock edge")

        # the level after each edge is the code set at that same edge
        for edge in rising:
            cycle = int(round((edge - FIRST_EDGE) / PERIOD))
            level = np.interp(edge + LAUNCH_WINDOW, time_axis, value) > vdd / 2
            if level != bool(pin_levels(*codes(cycle))[pin]):
                raise RetimeError(f"{pin} holds the wrong level after the rising edge at {edge * 1e9:.2f} ns")
    return delays


def skew_figures(delays):
    """Worst spread of the outputs' delays at one edge (all outputs and fine alone), and the code delay."""
    edges = sorted({index for _, index in delays})
    if not edges:
        raise RetimeError("no retiming edges")
    spread, fine_spread = [], []
    for index in edges:
        try:
            every = np.array([delays[(pin, index)] for pin in OUTPUTS])
        except KeyError as error:
            raise RetimeError(f"no delay for {error.args[0]}") from None
        spread.append(every.max() - every.min())
        fine = every[len(BAND_PINS):]
        fine_spread.append(fine.max() - fine.min())
    values = np.array(list(delays.values()))
    return {
        "skew_ps": float(max(spread)) * 1e12,
        "fine_skew_ps": float(max(fine_spread)) * 1e12,
        "code_delay_ns": float(values.mean()) * 1e9,
        "code_delay_max_ns": float(values.max()) * 1e9,
    }


def supply_power(signals, vdd, first_cycle=1):
    start = FIRST_EDGE + first_cycle * PERIOD
    stop = FIRST_EDGE + CYCLES * PERIOD
    return -measure.mean_value(*signals["i(vretime)"], start, stop) * vdd


def run(header, netlist, workdir, vdd):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "retime.txt"
    if output.exists():
        output.unlink()
    deck = workdir / "retime.spice"
    deck.write_text(build_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, output.resolve()))
    log = workdir / "retime.log"
    before = os.times()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if status != 0 or measure.failed_log(log.read_text()):
        raise RetimeError(f"ngspice failed (exit {status}), see {log}")
    signals = measure.read_wrdata(output, ["v(ref)", "i(vretime)"] + [f"v({pin})" for pin in OUTPUTS])
    figures = skew_figures(launches(signals, vdd))
    figures["power_uw"] = supply_power(signals, vdd) * 1e6
    figures["cpu_seconds"] = cpu
    return figures


def main():
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
    except measure.MeasureError as error:
        print(f"retime bench: {error}", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, workdir, vdd)
    except (RetimeError, measure.MeasureError, OSError, KeyError) as error:
        print(f"retime bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
