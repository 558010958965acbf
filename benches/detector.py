#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the sign-off tool's own ngspice settings, which a command bench does not inherit
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

REFERENCE_PERIOD = 20e-9
EDGE = 100e-12

# offset run: a warm-up reference pulse at REF_START and the trial edge WARMUP_PERIOD
# later, held high for half a reference period. fb rises once before the warm-up edge,
# while every data input is low, so the sampling flop starts from an early decision, then
# once near the replica edge of the trial edge. bb_late is read after the trial's falling
# reference edge. The warm-up cycle is half a reference period long to save run time,
# and every node has settled long before the trial edge.
REF_START = 2e-9
WARMUP_PERIOD = REFERENCE_PERIOD / 2
PRECONDITION_FB = 1e-9
PRECONDITION_WIDTH = 3e-9
FB_WIDTH = 5e-9
TRIAL_EDGE = REF_START + WARMUP_PERIOD
CHECK = TRIAL_EDGE - 0.2e-9
READ = TRIAL_EDGE + REFERENCE_PERIOD / 2 + 1.5e-9
STOP = READ + 0.5e-9

# bisection of the skew at the sampling flop, fixed count
TRAN_STEP = 5e-12
TRAN_MAX = 10e-12
REPLICA_TOLERANCE = 1e-12
# the mismatch samples of a sign-off run fell within -10 to +14 ps, so +-125 ps holds the
# threshold with room, and eight halvings keep the 1 ps bracket of the former +-500 ps
SKEW_SPAN = 0.125e-9
BISECTION_STEPS = 8
WIDE_SPAN = 2.5e-9
WIDE_STEPS = 8

# the metastable window is the span of fb skew over which the sampling flop's master node
# takes longer than WINDOW_FRACTION of the half reference period to leave the band from
# 10% to 90% of vdd, extrapolated from the logarithmic growth of that time toward the threshold
WINDOW_FRACTION = 0.25
WINDOW_STEPS = 24
WINDOW_BAND = 0.1
WINDOW_SPAN = 4e-9

# restart run: dco_run rises RUN_DELAY after reference edge 0, so the restart flop
# releases the DCO and divider on reference edge 1
RUN_DELAY = 0.4e-9
STEPS_PER_CYCLE = 50
RESTART_PERIODS = 4
PROBE_SPAN = 16e-9
LSB_PHASE = 4 * REFERENCE_PERIOD * 0.0012
BLOCKS = ("bias", "dco", "divider", "detector")


class BenchError(RuntimeError):
    pass


# ngspice

def run_ngspice(text, workdir, name):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.spice"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                                timeout=1800)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice is not installed: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past 30 minutes on {deck}") from None
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    check_log(log, deck)
    return log


def check_log(log, deck):
    for marker in ("Timestep too small", "simulation(s) aborted", "doAnalyses:"):
        if marker in log:
            raise BenchError(f"ngspice stopped ({marker}) on {deck}")
    failed = set(re.findall(r"^\s*meas\w*\s+tran\s+(\w+)\s.*failed", log, re.I | re.M))
    failed |= set(re.findall(r"measure\s+(\w+)\s*\S*\s*:\s*out of interval", log, re.I))
    if failed:
        raise BenchError(f"measures failed in {deck}: {', '.join(sorted(failed))}")


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"{value:.3f} V is not a logic level")


# offset deck

def run_local_load(node="run_local"):
    return [
        "* run_local loads: the dco run nfet and hold pfet, the divider run inverter and hold pfets",
        f"xload_dco_run 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=14 ad=5.8 as=6.6286 pd=44.06 ps=50.3543",
        f"xload_dco_hold vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        f"xload_divider_pfet vdd {node} vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=8.68 ps=8.68",
        f"xload_divider_nfet 0 {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        f"cload_run_wire {node} 0 11f",
    ]


def offset_deck(header, netlist, vdd, fall, wave=None):
    """One trial: fb rises before the warm-up edge, which leaves the sampling flop early, then when
    fb_source falls at fall."""
    half = vdd / 2
    edges = [(0, vdd), (PRECONDITION_FB, vdd), (PRECONDITION_FB + EDGE, 0),
             (PRECONDITION_FB + PRECONDITION_WIDTH, 0), (PRECONDITION_FB + PRECONDITION_WIDTH + EDGE, vdd),
             (fall, vdd), (fall + EDGE, 0), (fall + FB_WIDTH, 0), (fall + FB_WIDTH + EDGE, vdd)]
    reference = [(0, vdd), (REF_START, vdd), (REF_START + EDGE, 0), (REF_START + WARMUP_PERIOD / 2, 0),
                 (REF_START + WARMUP_PERIOD / 2 + EDGE, vdd), (TRIAL_EDGE, vdd), (TRIAL_EDGE + EDGE, 0),
                 (TRIAL_EDGE + REFERENCE_PERIOD / 2, 0), (TRIAL_EDGE + REFERENCE_PERIOD / 2 + EDGE, vdd)]
    lines = [
        "detector offset at the sampling flop",
        f".include {header}",
        f".include {KIT_CELLS}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        "vref ref_source 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in reference) + ")",
        "xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "vfb fb_source 0 pwl(" + " ".join(f"{t:.15g} {v:g}" for t, v in edges) + ")",
        "xfb_drive fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
        "cfb_wire fb 0 7f",
        "vrun run_source 0 0",
        "xrun_drive run_source 0 0 vdd vdd run_in sky130_fd_sc_hd__inv_2",
        "",
        "xdet vdd 0 ref fb run_in bb_late run_local detector",
        "",
        *run_local_load(),
        "xlate_load bb_late 0 0 vdd vdd late_load sky130_fd_sc_hd__inv_1",
        "clate_wire bb_late 0 2f",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(bb_late) v(xdet.replica_out) v(xdet.sample_master) v(xdet.sample_slave_n)",
        f"tran {TRAN_STEP:.6g} {STOP:.6g} 0 {TRAN_MAX:.6g}",
        f"meas tran t_replica when v(xdet.replica_out)={half:.6g} rise=1 td={TRIAL_EDGE:.6g}",
        f"meas tran t_feedback when v(fb)={half:.6g} rise=2",
        f"meas tran before find v(xdet.sample_slave_n) at={CHECK:.6g}",
        f"meas tran bb_late find v(bb_late) at={READ:.6g}",
    ]
    if wave:
        lines += ["set wr_singlescale", f"wrdata {wave} v(xdet.sample_master)"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_measures(log, names=("t_replica", "t_feedback", "before", "bb_late")):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled measure line: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"measures missing from the log: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"measures that are not numbers: {', '.join(bad)}")
    return values


class OffsetBench:
    """Bisection of the fb skew at the sampling flop, one ngspice run a trial.

    Every run of one object sees the same mismatch draw, because the header and its seed
    are the same. The replica edge does not depend on fb, so runs that disagree on it
    point at a changed draw or a broken run and are refused.
    """

    def __init__(self, header, netlist, workdir, vdd):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.records = []

    def trial(self, fall, wave=False):
        name = f"trial_{len(self.records):02d}"
        wave_file = f"{name}.txt" if wave else None
        log = run_ngspice(offset_deck(self.header, self.netlist, self.vdd, fall, wave_file), self.workdir, name)
        record = parse_measures(log)
        # sample_slave_n is high after an early decision
        if logic_level(record["before"], self.vdd) != 1:
            raise BenchError(f"{name}: the early fb edge did not leave the sampling flop early")
        record["late"] = logic_level(record["bb_late"], self.vdd)
        record["fall"] = fall
        record["skew"] = record["t_feedback"] - record["t_replica"]
        if wave_file:
            record["wave"] = self.workdir / wave_file
        if self.records and abs(record["t_replica"] - self.records[0]["t_replica"]) > REPLICA_TOLERANCE:
            raise BenchError(f"{name}: replica_out moved by "
                             f"{(record['t_replica'] - self.records[0]['t_replica']) * 1e12:.2f} ps between runs")
        self.records.append(record)
        return record

    def bisect(self, steps=BISECTION_STEPS, window_steps=0):
        probe = self.trial(TRIAL_EDGE + 1e-9)
        base = probe["t_replica"] - (probe["t_feedback"] - probe["fall"])
        # the wide span is tried only where the narrow one holds no threshold, and an offset
        # that large needs no 1 ps bracket to fail its limit
        for span, halvings in ((SKEW_SPAN, steps), (WIDE_SPAN, WIDE_STEPS)):
            early = self.trial(base - span)
            late = self.trial(base + span)
            if early["late"] != late["late"]:
                break
        else:
            raise BenchError(f"bb_late is {early['late']} at both ends of +-{WIDE_SPAN * 1e12:.0f} ps of skew")
        if late["late"] != 1:
            raise BenchError("fb late by the whole span was reported early")
        result = bracket(lambda fall, wave: self.trial(fall, wave), early, late, halvings, window_steps)
        result["base"] = base
        return result


def bracket(trial, early, late, steps, window_steps=0):
    """Halve the fb edge between an early and a late record; return the final pair and the offset.

    The offset is the fb pin edge less the replica_out edge, both at mid-supply, at which
    bb_late flips: positive when fb must come that much after replica_out to be called late.
    """
    low, high = early, late
    deep = []
    for step in range(steps + window_steps):
        record = trial(0.5 * (low["fall"] + high["fall"]), step >= steps)
        if step >= steps:
            deep.append(record)
        if record["late"]:
            high = record
        else:
            low = record
        if step == steps - 1:
            final_low, final_high = low, high
    if steps == 0:
        final_low, final_high = early, late
    if not final_low["skew"] < final_high["skew"]:
        raise BenchError("the measured skews of the final bracket are out of order")
    return {"offset": 0.5 * (final_low["skew"] + final_high["skew"]), "low": final_low, "high": final_high,
            "resolution": final_high["skew"] - final_low["skew"], "deep": deep,
            "threshold": 0.5 * (low["fall"] + high["fall"])}


def measure_offset(header, netlist, workdir, vdd):
    bench = OffsetBench(header, netlist, workdir, vdd)
    result = bench.bisect()
    result["records"] = bench.records
    return result


# metastable window

def resolution_time(times, values, start, vdd, span=WINDOW_SPAN, band=WINDOW_BAND):
    """Time from start until the node leaves the band from band*vdd to (1-band)*vdd for good."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise BenchError("waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BenchError("waveform holds a value that is not a number")
    end = start + span
    if times[0] > start or times[-1] < end:
        raise BenchError("waveform does not cover the resolution window")
    low, high = band * vdd, (1 - band) * vdd
    inside = (times >= start) & (times <= end) & (values > low) & (values < high)
    if not inside.any():
        return 0.0
    last = int(np.nonzero(inside)[0][-1])
    if times[last] >= end:
        raise BenchError("node is still between the levels at the end of the window")
    v0, v1 = values[last], values[last + 1]
    level = low if v1 <= low else high
    return float(times[last] + (level - v0) / (v1 - v0) * (times[last + 1] - times[last]) - start)


def fit_window(distances, resolutions, limit):
    """Fit resolution = a - tau * ln(distance); return tau and the width with resolution above limit."""
    distances = np.asarray(distances, dtype=float)
    resolutions = np.asarray(resolutions, dtype=float)
    if distances.size < 3 or distances.shape != resolutions.shape:
        raise BenchError("at least three resolution points are needed")
    if np.any(distances <= 0) or not np.all(np.isfinite(resolutions)):
        raise BenchError("distances must be positive and resolutions finite")
    x = np.log(distances)
    if np.ptp(x) == 0:
        raise BenchError("distances are all equal")
    slope, intercept = np.polyfit(x, resolutions, 1)
    tau = -slope
    if tau <= 0:
        raise BenchError("resolution time does not grow toward the threshold")
    return float(tau), float(2 * math.exp((intercept - limit) / tau))


def read_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise BenchError(f"{path} does not hold two columns of data")
    return data[:, 0], data[:, 1]


def metastability(header, netlist, workdir, vdd):
    """Offset, regeneration time constant and metastable window, all in s.

    The bisection goes on far below the offset's resolution, and the resolution time of
    the master node at each of those runs gives the window by the fit above.
    """
    bench = OffsetBench(header, netlist, workdir, vdd)
    result = bench.bisect(window_steps=WINDOW_STEPS)
    distances, resolutions = [], []
    for record in result["deep"]:
        times, values = read_wave(record["wave"])
        settled = resolution_time(times, values, record["t_feedback"], vdd)
        distance = abs(record["fall"] - result["threshold"])
        if distance > 0 and settled > 0:
            distances.append(distance)
            resolutions.append(settled)
    tau, window = fit_window(distances, resolutions, WINDOW_FRACTION * REFERENCE_PERIOD / 2)
    return {"offset": result["offset"], "tau": tau, "window": window, "slowest": max(resolutions),
            "closest": min(distances)}


def static_offset(header, netlist, workdir, vdd):
    """Nominal offset and metastable window in s, from the header's corner without mismatch."""
    result = metastability(header, netlist, workdir, vdd)
    return result["offset"], result["window"]


# restart residual

def code_sources(name, value, width, vdd):
    """DC sources for a controller code, driven through kit inverters as in the top level."""
    lines = []
    for bit in reversed(range(width)):
        level = 0 if (value >> bit) & 1 else vdd
        lines.append(f"v{name}_n{bit} {name}_n{bit} 0 {level:g}")
        lines.append(f"xi{name}{bit} {name}_n{bit} 0 0 vdd vdd {name}{bit} sky130_fd_sc_hd__inv_2")
    return lines


def restart_deck(header, netlist, vdd, band, fine, ratio, stop, step, wave, temp_c=None):
    half = vdd / 2
    release_edge = REF_START + REFERENCE_PERIOD
    run = [(0, vdd), (REF_START + RUN_DELAY, vdd), (REF_START + RUN_DELAY + EDGE, 0)]
    lines = [
        "detector restart residual with the dco and divider",
        f".include {header}",
        *([] if temp_c is None else [f".temp {temp_c:g}"]),
        f".include {KIT_CELLS}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vref ref_source 0 pulse({vdd} 0 {REF_START:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{REFERENCE_PERIOD / 2 - EDGE:.6g} {REFERENCE_PERIOD:.6g})",
        "xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "vrun run_n 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in run) + ")",
        "xirun run_n 0 0 vdd vdd dco_run sky130_fd_sc_hd__inv_2",
        *code_sources("band", band, 5, vdd),
        *code_sources("fine", fine, 8, vdd),
        *code_sources("n", ratio, 6, vdd),
        "",
        "xbias vdd 0 ibias bias",
        "xdco vdd 0 run_local ibias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0"
        " dco_out dco",
        "xdivider vdd 0 dco_out run_local n5 n4 n3 n2 n1 n0 fb divider",
        "xdetector vdd 0 ref fb dco_run bb_late run_local detector",
        "* counter and buffer clock inputs",
        "xcounter_load dco_out 0 0 vdd vdd counter_load sky130_fd_sc_hd__inv_1",
        "xbuffer_load dco_out 0 0 vdd vdd buffer_load sky130_fd_sc_hd__inv_1",
        "cdco_wire dco_out 0 10f",
        "xlate_load bb_late 0 0 vdd vdd late_load sky130_fd_sc_hd__inv_1",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(ref) v(run_local) v(dco_out) v(fb) v(xdetector.replica_out)",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(run_local) v(dco_out) v(fb) v(xdetector.replica_out)",
        f"meas tran t_release when v(run_local)={half:.6g} rise=1 td={release_edge:.6g}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


RESTART_PROBES = ["v(ref)", "v(run_local)", "v(dco_out)", "v(fb)", "v(xdetector.replica_out)"]


def residual_from_edges(reference, release, replica, feedback, dco, ratio, periods=RESTART_PERIODS):
    """Residual restart latency in s, from rising edges in s.

    The feedback edge that ends the given count of reference periods after the release,
    less the replica edge of the reference edge that released the DCO, less that many
    times N settled DCO periods, taken over the last N periods before that feedback edge.
    """
    reference, replica, feedback, dco = (np.asarray(edges, dtype=float)
                                         for edges in (reference, replica, feedback, dco))
    if ratio < 2:
        raise BenchError(f"ratio {ratio} is below 2")
    released_by = reference[reference < release]
    if released_by.size == 0:
        raise BenchError("no reference edge before the release")
    edge = released_by[-1]
    compared = replica[replica > edge]
    if compared.size == 0:
        raise BenchError("no replica edge after the reference edge that released the DCO")
    feedback = feedback[feedback > release]
    if feedback.size < periods:
        raise BenchError(f"{feedback.size} feedback edges after the release, {periods} needed")
    last = feedback[periods - 1]
    settled = dco[dco < last][-ratio - 1:]
    if settled.size < ratio + 1 or settled[0] <= release:
        raise BenchError("too few DCO edges before the last feedback edge")
    period = float(np.mean(np.diff(settled)))
    return float(last - compared[0] - periods * ratio * period), period


def check_temperature(log, temp_c, deck):
    seen = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not seen:
        raise BenchError(f"no analysis temperature in the log of {deck}")
    wrong = [value for value in seen if abs(value - temp_c) > 1e-6]
    if wrong:
        raise BenchError(f"{deck} ran at {wrong[0]:g} C, not {temp_c:g} C")


def restart_residual(header, netlist, workdir, vdd, band, fine, ratio, period=None, temp_c=None):
    """Residual restart latency in s at the fourth feedback edge after a release.

    The run stops just after the fourth feedback edge, so it needs the DCO period at the
    code: the caller's (from a frequency table of the same netlist) or else a short first run's.
    temp_c overrides the header's temperature.
    """
    if not (0 <= band < 32 and 0 <= fine < 256 and 2 <= ratio < 64):
        raise BenchError(f"code out of range: band {band}, fine {fine}, ratio {ratio}")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    text = netlist.read_text().lower()
    missing = [block for block in BLOCKS if f".subckt {block} " not in text]
    if missing:
        raise BenchError(f"{netlist} lacks the subcircuits {', '.join(missing)}")
    workdir = Path(workdir)
    release_edge = REF_START + REFERENCE_PERIOD
    name = f"restart_b{band}_f{fine}_n{ratio}"

    # period estimate from the first cycles
    if period is None:
        stop = release_edge + PROBE_SPAN
        wave = f"{name}_probe.txt"
        log = run_ngspice(restart_deck(header, netlist, vdd, band, fine, ratio, stop, 10e-12, wave, temp_c),
                          workdir, f"{name}_probe")
        if temp_c is not None:
            check_temperature(log, temp_c, f"{name}_probe")
        signals = measure.read_wrdata(workdir / wave, RESTART_PROBES)
        dco = measure.crossings(*signals["v(dco_out)"], vdd / 2, "rising")
        if dco.size < 4:
            raise BenchError(f"band {band}, fine {fine}: fewer than four DCO edges in "
                             f"{PROBE_SPAN * 1e9:.0f} ns after the release")
        period = float(np.mean(np.diff(dco[1:])))
    elif not 0.5e-9 < period < 5e-9:
        raise BenchError(f"band {band}, fine {fine}: a DCO period of {period:g} s is out of range")

    stop = release_edge + 1.5e-9 + 1.1 * RESTART_PERIODS * ratio * period
    wave = f"{name}.txt"
    log = run_ngspice(restart_deck(header, netlist, vdd, band, fine, ratio, stop, period / STEPS_PER_CYCLE, wave,
                                   temp_c), workdir, name)
    if temp_c is not None:
        check_temperature(log, temp_c, name)
    signals = measure.read_wrdata(workdir / wave, RESTART_PROBES)
    edges = {probe: measure.crossings(*signals[probe], vdd / 2, "rising") for probe in RESTART_PROBES}
    release = edges["v(run_local)"]
    release = release[release > release_edge]
    if release.size == 0:
        raise BenchError("run_local never rose after the release edge")
    residual, _ = residual_from_edges(edges["v(ref)"], release[0], edges["v(xdetector.replica_out)"],
                                      edges["v(fb)"], edges["v(dco_out)"], ratio)
    return residual


# sign-off bench

def signoff_main():
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
    except measure.MeasureError as error:
        print(f"detector bench: {error}", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        result = measure_offset(header, netlist, workdir, vdd)
    except (BenchError, OSError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        return 1
    print(f"abs_offset_ps = {abs(result['offset']) * 1e12:.3f}")
    print(f"offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"bracket_ps = {result['resolution'] * 1e12:.3f}")
    print(f"replica_delay_ps = {(result['low']['t_replica'] - TRIAL_EDGE) * 1e12:.1f}")
    cpu = time.process_time() - started + children_cpu()
    print(f"cpu_s = {cpu:.1f}")
    return 0


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# standalone runs, outside the sign-off tool

CORNERS = {
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 1.8, 27),
    "ss": ("ss", "high", "high", "res_high__cap_high", 1.71, 125),
    "ff": ("ff", "low", "low", "res_low__cap_low", 1.89, -40),
    # crossings of the ranges, outside the sign-off corners
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", 1.71, -40),
    "ff_hot_low": ("ff", "low", "low", "res_low__cap_low", 1.71, 125),
    "ff_rc_high": ("ff", "high", "high", "res_high__cap_high", 1.89, -40),
    "ss_rc_low": ("ss", "low", "low", "res_low__cap_low", 1.71, 125),
}


def corner_header(path, process, res, cap, rescap, temp, vdd, seed=None):
    """A header like the sign-off tool's, with mismatch when a seed is given."""
    models = PDK_ROOT / "sky130A/libs.tech/combined"
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {models / name}" for name in files]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def standalone_netlist(path, cells):
    sys.path.insert(0, str(ROOT / "benches"))
    import dco

    Path(path).write_text("\n".join(dco.cell_source(cell).read_text() for cell in cells))
    return Path(path)


def standalone(corner, workdir, cells, seed=None):
    process, res, cap, rescap, vdd, temp = CORNERS[corner]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = corner_header(workdir / "header.spice", process, res, cap, rescap, temp, vdd, seed)
    netlist = standalone_netlist(workdir / "cells.spice", cells)
    return header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), help="run outside the sign-off tool at this corner")
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--static", action="store_true", help="nominal offset and metastable window")
    parser.add_argument("--residual", action="store_true", help="restart residual at bands 0, 16, 31, N 16 and 8")
    parser.add_argument("--bands", type=int, nargs="*", default=[0, 16, 31])
    parser.add_argument("--ratios", type=int, nargs="*", default=[16, 8])
    parser.add_argument("--fine", type=int, default=128)
    parser.add_argument("--workdir", default="build/detector")
    args = parser.parse_args(argv)
    if args.corner is None:
        return signoff_main()

    workdir = Path(args.workdir) / (args.corner if args.seed is None else f"{args.corner}_seed{args.seed}")
    if args.residual:
        header, netlist, vdd = standalone(args.corner, workdir, BLOCKS)
        for band in args.bands:
            for ratio in args.ratios:
                residual = restart_residual(header, netlist, workdir, vdd, band, args.fine, ratio)
                print(f"residual_ps band {band} fine {args.fine} n {ratio} = {residual * 1e12:.1f}"
                      f" ({residual / LSB_PHASE:+.2f} fine lsb at n 16)", flush=True)
    elif args.static:
        header, netlist, vdd = standalone(args.corner, workdir, ["detector"])
        result = metastability(header, netlist, workdir, vdd)
        print(f"offset_ps = {result['offset'] * 1e12:.3f}")
        print(f"window_s = {result['window']:.3g}")
        print(f"tau_ps = {result['tau'] * 1e12:.1f}")
        print(f"slowest_resolution_ps = {result['slowest'] * 1e12:.0f} at {result['closest']:.2g} s")
    else:
        header, netlist, vdd = standalone(args.corner, workdir, ["detector"], args.seed)
        result = measure_offset(header, netlist, workdir, vdd)
        print(f"offset_ps = {result['offset'] * 1e12:.3f}")
        print(f"bracket_ps = {result['resolution'] * 1e12:.3f}")
    print(f"cpu_s = {children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"detector bench: {error}", file=sys.stderr)
        sys.exit(1)
