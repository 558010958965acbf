#!/usr/bin/env python3
"""Highest clock frequency at which the counter still counts and saturates correctly."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, bisect, crossings, failed_log, read_wrdata  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

BITS = 9
FULL = 2 ** BITS - 1

# one copy counts across the carry into bit 8, the other runs into saturation
COUNT_START = 240
COUNT_EDGES = 22
SATURATE_START = 495
SATURATE_EDGES = 26

# inv_4 is about the DCO's output stage, and the divider and buffer pins and the wire share its net
CLOCK_LOAD = 20e-15

# the floor lies well under the DCO's range, so a counter too slow for the loop still gets its true figure
LOWEST = 0.2e9
HIGHEST = 4.0e9
STEPS = 7
STEPS_PER_PERIOD = 30
READ_DELAY = 2e-9
START = 1e-9

SIGNALS = ["v(clk_count)", "v(gate_count)", "v(clk_saturate)", "v(gate_saturate)", "count", "saturate"]


class BenchError(RuntimeError):
    pass


def stage_state(count):
    """Node voltages, as fractions of vdd, that hold the counter at count with gclk low.

    Stage 0 is the TSPC flop, whose only floating node is s0. Each stage k above it
    is a master-slave pair whose clock is the complement of bit k - 1, so its master
    follows the slave while that bit is 1 and holds the slave's complement while it is 0.
    """
    if not 0 <= count <= FULL:
        raise MeasureError(f"count {count} is outside 0 to {FULL}")
    bits = [(count >> k) & 1 for k in range(BITS)]
    state = {"s0": bits[0]}
    for k in range(1, BITS):
        clock_high = bits[k - 1] == 0
        state[f"sl{k}"] = 1 - bits[k]
        state[f"m{k}"] = bits[k] if clock_high else 1 - bits[k]
    return state


def write_deck(path, header, netlist, vdd, frequency):
    period = 1 / frequency
    stop = START + (max(COUNT_EDGES, SATURATE_EDGES) + 2) * period + READ_DELAY + 0.5e-9
    lines = [
        "counter highest frequency, one copy counting and one saturating",
        f".include {header}",
        f".include {CELLS}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vddc vddc 0 {vdd}",
        f"vclk clk_src 0 pulse({vdd} 0 {START} 100p 100p {0.5 * period - 100e-12:.6g} {period:.6g})",
    ]
    for name, edges, preset in (("count", COUNT_EDGES, COUNT_START), ("saturate", SATURATE_EDGES, SATURATE_START)):
        # the gate opens a third of a period before an edge and closes mid-period
        opens = START + 0.65 * period
        closes = opens + (edges - 0.15) * period
        lines += [
            "",
            f"xclk_{name} clk_src 0 0 vdd vdd clk_{name} sky130_fd_sc_hd__inv_4",
            f"cclk_{name} clk_{name} 0 {CLOCK_LOAD:g}",
            f"vgate_{name} gate_src_{name} 0 pwl(0 {vdd} {opens - 50e-12:.6g} {vdd} {opens + 50e-12:.6g} 0"
            f" {closes - 50e-12:.6g} 0 {closes + 50e-12:.6g} {vdd})",
            f"xgate_{name} gate_src_{name} 0 0 vdd vdd gate_{name} sky130_fd_sc_hd__inv_1",
            f"vclear_{name} clear_src_{name} 0 {vdd}",
            f"xclear_{name} clear_src_{name} 0 0 vdd vdd clear_{name} sky130_fd_sc_hd__inv_1",
            f"x{name} vddc 0 clk_{name} gate_{name} clear_{name} "
            + " ".join(f"q{k}_{name}" for k in reversed(range(BITS))) + " counter",
        ]
        lines += [f"xload{k}_{name} q{k}_{name} 0 0 vdd vdd l{k}_{name} sky130_fd_sc_hd__inv_1" for k in range(BITS)]
        lines += [".ic " + " ".join(f"v(x{name}.{node})={level * vdd:g}"
                                   for node, level in stage_state(preset).items())]
    code = {name: " + ".join(f"(v(q{k}_{name}) gt {vdd / 2:g})*{2 ** k}" for k in range(BITS))
            for name in ("count", "saturate")}
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / STEPS_PER_PERIOD:.6g} {stop:.6g} 0 {period / STEPS_PER_PERIOD:.6g}",
        f"let count = {code['count']}",
        f"let saturate = {code['saturate']}",
        "wrdata counter_run.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def window_edges(time, clock, gate, vdd):
    """Rising clk edges inside the gate window, with the times at which the gate opens and closes."""
    rises = crossings(time, gate, vdd / 2)
    falls = crossings(time, gate, vdd / 2, "falling")
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasureError(f"gate should open and close once, rose {rises.size} and fell {falls.size} times")
    edges = crossings(time, clock, vdd / 2)
    inside = int(np.sum((edges > rises[0]) & (edges < falls[0])))
    return inside, float(rises[0]), float(falls[0])


def code_at(time, code, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"read at {when * 1e9:.3f} ns lies outside the run")
    value = float(np.interp(when, time, code))
    if abs(value - round(value)) > 1e-6 or not 0 <= value <= FULL:
        raise MeasureError(f"count {value} at {when * 1e9:.3f} ns is not a {BITS}-bit code")
    return int(round(value))


def judge(signals, vdd):
    """Faults of one run: the counting copy within one of its edges, the other at 511."""
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise MeasureError(f"no signal {', '.join(missing)}")
    faults = []

    time, clock = signals["v(clk_count)"]
    edges, rise, fall = window_edges(time, clock, signals["v(gate_count)"][1], vdd)
    start = code_at(time, signals["count"][1], rise)
    got = code_at(time, signals["count"][1], fall + READ_DELAY)
    if start != COUNT_START:
        raise MeasureError(f"counting copy started at {start}, not at its preset {COUNT_START}")
    if abs(got - (COUNT_START + edges)) > 1:
        faults.append(f"counted {got - COUNT_START} for {edges} edges")

    time, clock = signals["v(clk_saturate)"]
    edges, rise, fall = window_edges(time, clock, signals["v(gate_saturate)"][1], vdd)
    if SATURATE_START + edges <= FULL:
        raise MeasureError(f"saturating copy saw only {edges} edges")
    start = code_at(time, signals["saturate"][1], rise)
    if start != SATURATE_START:
        raise MeasureError(f"saturating copy started at {start}, not at its preset {SATURATE_START}")
    held = code_at(time, signals["saturate"][1], fall + READ_DELAY)
    if held != FULL:
        faults.append(f"saturating copy read {held}, expected {FULL}")
    return faults


def run(header, netlist, folder, vdd, frequency):
    """Faults at one frequency, from one ngspice run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    wave = folder / "counter_run.txt"
    if wave.exists():
        wave.unlink()
    write_deck(folder / "deck.spice", Path(header).resolve(), Path(netlist).resolve(), vdd, frequency)
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0 or failed_log((folder / "ngspice.log").read_text(errors="replace")):
        raise BenchError(f"ngspice failed at {frequency / 1e9:.3f} GHz, see {folder / 'ngspice.log'}")
    return judge(read_wrdata(wave, SIGNALS), vdd)


def highest_frequency(header, netlist, workdir, vdd):
    """Highest clk frequency in Hz at which the counter counts within one and saturates at 511."""
    workdir = Path(workdir)

    def passes(frequency):
        return not run(header, netlist, workdir / f"f{frequency / 1e6:.0f}", vdd, frequency)

    return bisect(passes, LOWEST, HIGHEST, STEPS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", type=Path, help="corner header with models, .temp and vdd")
    parser.add_argument("netlist", type=Path, help="netlist holding the counter subcircuit")
    parser.add_argument("workdir", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--frequency", type=float, help="report the faults at this frequency only")
    args = parser.parse_args()
    if args.frequency:
        faults = run(args.header, args.netlist, args.workdir, args.vdd, args.frequency)
        print("\n".join(faults) if faults else "pass")
        return 1 if faults else 0
    print(f"highest frequency: {highest_frequency(args.header, args.netlist, args.workdir, args.vdd) / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
