#!/usr/bin/env python3
"""Development measurements of the divider block on benches/blocks/divider.spice."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, bisect, crossings, failed_log, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "divider.spice"
NETLIST = ROOT / "spice" / "divider.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

RATIOS = [8, 9, 12, 13, 16, 17, 32]
SIGNALS = ["v(clk)", "v(fb)", "v(run)", "i(vdd_div)", "i(vclk_meter)"]

# corner: process, temperature, passives, lowest frequency every ratio must pass
CORNERS = {
    "tt": ("tt", 27, "typical", 1.6e9),
    "ss": ("ss", 125, "high", 1.25e9),
    "ff": ("ff", -40, "low", 1.6e9),
}
CORNER_VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
FREQUENCY_STEP = 1.05
MAX_STEPS = 16

POWER_FREQUENCY = 800e6
POWER_RATIO = 16

# fb edges looked at in each run of the deck: two before the stop, three after the restart
EDGES_BEFORE_STOP = 2
EDGES_AFTER_RESTART = 3

# highest_frequency: 16 sets the slowest path (bit 4 borrows on the edge after the load)
FAST_RATIOS = (16, 8)
FAST_PERIODS = 2
# inv_4 is about the DCO's output stage, and the counter and buffer pins and the wire share its net
FAST_CLOCK_LOAD = 16e-15
FAST_LOWEST = 0.8e9
FAST_HIGHEST = 4.0e9
FAST_STEPS = 6
FAST_STEPS_PER_PERIOD = 30
FAST_LEAD = 0.3e-9
FAST_START = 2e-9


class BenchError(RuntimeError):
    pass


# analysis

def release_segments(time, run, vdd):
    """(start, end) of each interval in which run is high; the last one ends at the end of the run."""
    rises = crossings(time, run, vdd / 2)
    falls = crossings(time, run, vdd / 2, "falling")
    segments = []
    for start in rises:
        later = falls[falls > start]
        segments.append((float(start), float(later[0]) if later.size else float(time[-1])))
    if not segments:
        raise MeasureError("run never rises")
    return segments


def edge_numbers(clk_edges, events):
    """Number of the last clk edge at or before each event, counting the first clk edge as 0.

    An event ahead of every clk edge gets -1.
    """
    clk_edges = np.asarray(clk_edges, dtype=float)
    return [int(np.searchsorted(clk_edges, event, side="right")) - 1 for event in events]


def check_segment(rise_numbers, fall_numbers, ratio, last):
    """Faults of one run segment whose clk edges are numbered 0 to last.

    fb must rise on edges ratio, 2 ratio ... up to last and on no other, and
    fall two edges after each rise (a pulse cut off by the segment's end is
    not judged on its width).
    """
    faults = []
    expected = list(range(ratio, last + 1, ratio))
    got = list(rise_numbers)
    if got != expected:
        faults.append(f"fb rose on clk edges {got}, expected {expected}")
    widths = []
    for rise in got:
        later = [fall for fall in fall_numbers if fall >= rise]
        widths.append(later[0] - rise if later else None)
    if any(width is not None and width != 2 for width in widths):
        faults.append(f"fb stayed high for {widths} clk edges, expected 2")
    return faults


def analyse(signals, ratio, vdd):
    """Checks one ratio's run and returns its faults, clk-to-fb delays and fb levels."""
    if not (isinstance(ratio, int) and ratio >= 2):
        raise MeasureError(f"ratio {ratio!r} is not a whole number of at least 2")
    missing = [name for name in ("v(clk)", "v(fb)", "v(run)") if name not in signals]
    if missing:
        raise MeasureError(f"no signal {', '.join(missing)}")
    time, clk = signals["v(clk)"]
    if any(not np.array_equal(signals[name][0], time) for name in ("v(fb)", "v(run)")):
        raise MeasureError("clk, fb and run are not on one time scale")
    _, fb = signals["v(fb)"]
    _, run = signals["v(run)"]
    half = vdd / 2
    clk_edges = crossings(time, clk, half)
    fb_rises = crossings(time, fb, half)
    fb_falls = crossings(time, fb, half, "falling")
    segments = release_segments(time, run, vdd)
    if len(segments) != 2:
        raise MeasureError(f"run rose {len(segments)} times, the deck releases it twice")

    faults = []
    delays = []
    for (start, end), count, name in zip(segments, (EDGES_BEFORE_STOP, EDGES_AFTER_RESTART),
                                         ("first run", "restart")):
        edges = clk_edges[(clk_edges > start) & (clk_edges < end)]
        rises = fb_rises[(fb_rises > start) & (fb_rises < end)]
        falls = fb_falls[(fb_falls > start) & (fb_falls < end)]
        if edges.size < ratio * count + 1:
            raise MeasureError(f"{name}: only {edges.size} clk edges")
        rise_numbers = edge_numbers(edges, rises)
        fall_numbers = edge_numbers(edges, falls)
        faults += [f"{name}: {text}"
                   for text in check_segment(rise_numbers, fall_numbers, ratio, edges.size - 1)]
        delays += [rise - edges[number] for rise, number in zip(rises, rise_numbers) if number >= 0]

    stopped = (fb_rises > segments[0][1]) & (fb_rises < segments[1][0])
    if np.any(stopped):
        faults.append(f"fb rose {int(np.sum(stopped))} times while run was low")
    if not delays:
        raise MeasureError("no fb edge to time")
    return {"faults": faults, "delays": np.array(delays), **fb_levels(time, fb, vdd)}


def fb_levels(time, fb, vdd, guard=150e-12):
    """Highest fb while low and lowest while high, more than guard away from its own edges."""
    time = np.asarray(time, dtype=float)
    fb = np.asarray(fb, dtype=float)
    edges = np.concatenate([crossings(time, fb, vdd / 2), crossings(time, fb, vdd / 2, "falling")])
    near = np.zeros(time.size, bool)
    for edge in edges:
        near |= np.abs(time - edge) < guard
    low = (fb < vdd / 2) & ~near
    high = (fb >= vdd / 2) & ~near
    if not low.any() or not high.any():
        raise MeasureError("fb never settles both low and high")
    return {"low_peak": float(fb[low].max()), "high_dip": float(fb[high].min())}


def rise_time(time, value, vdd):
    """Mean 10 to 90% time of the rising edges."""
    low = crossings(time, value, 0.1 * vdd)
    high = crossings(time, value, 0.9 * vdd)
    times = []
    for start in low:
        later = high[high > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError("no complete rising edge")
    return float(np.mean(times))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop.

    ngspice counts current into the source's positive node, so a load draws a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start:
        raise MeasureError("power window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("power window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return float(-np.trapezoid(np.interp(grid, time, current), grid) / (stop - start) * vdd)


def pin_capacitance(time, current, rising_edges, period, vdd):
    """Charge into a pin over each rising edge, within a quarter period either side, over vdd."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(rising_edges) == 0:
        raise MeasureError("no clk edge to measure the pin charge on")
    charges = []
    for edge in rising_edges:
        grid = np.linspace(edge - period / 4, edge + period / 4, 2001)
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise MeasureError("a charge window lies outside the run")
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return float(np.mean(charges) / vdd)


def highest_correct(results):
    """Highest frequency of a sweep below which every frequency passed.

    results maps frequency to pass (True) or fail (False). Returns None when
    the lowest frequency failed.
    """
    if not results:
        raise MeasureError("no frequency was run")
    best = None
    for frequency in sorted(results):
        if not results[frequency]:
            break
        best = frequency
    return best


# simulation

def library_section(path, name):
    """Cards of one section of the kit's model library, with the sections it calls written out."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", Path(path).read_text(), re.S | re.M)
    if not match:
        raise BenchError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_header(path, process, temperature, vdd, passives="typical"):
    """Writes a corner header as the sign-off tool builds it: models, passives, .temp and vdd."""
    text = "\n".join(library_section(PDK / "libs.tech/combined/sky130.lib.spice", process))
    if passives != "typical":
        if "res_nom" not in text:
            raise BenchError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    Path(path).write_text(f"{text}\n.temp {temperature}\n.param vdd={vdd}\n")
    return Path(path)


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    if not match:
        raise BenchError(f"no vdd in {header}")
    return float(match.group(1))


def write_deck(path, header, temperature, frequency, ratios, vdd):
    text = DECK.read_text()
    replacements = [
        (r"^\.include /tmp/dufsar_headers/tt\.spice$",
         f".include {header}\n.param vdd={vdd}"),
        (r"^\.temp 27$", f".temp {temperature}"),
        (r"^\.include \.\./\.\./spice/divider\.spice$", f".include {NETLIST}"),
        (r"^\.param fclk=1\.6g ", f".param fclk={frequency:.6g} "),
        (r"^foreach ratio 8 9 12 13 16 17 32$", "foreach ratio " + " ".join(str(r) for r in ratios)),
    ]
    for pattern, new in replacements:
        text, count = re.subn(pattern, lambda _: new, text, flags=re.M)
        if count != 1:
            raise BenchError(f"deck line {pattern!r} found {count} times")
    Path(path).write_text(text)


def start_run(folder, header, temperature, frequency, ratios, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for old in folder.glob("divider_*.txt"):
        old.unlink()
    write_deck(folder / "deck.spice", header, temperature, frequency, ratios, vdd)
    log = open(folder / "ngspice.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish_run(process, log, folder, ratios, vdd):
    code = process.wait()
    log.close()
    if code != 0:
        raise BenchError(f"ngspice exited with {code}, see {folder / 'ngspice.log'}")
    results = {}
    for ratio in ratios:
        signals = read_wrdata(folder / f"divider_{ratio}.txt", SIGNALS)
        results[ratio] = (signals, analyse(signals, ratio, vdd))
    return results


def run_frequencies(workdir, header, temperature, frequencies, ratios, vdd):
    """Runs each frequency in turn and returns {frequency: {ratio: (signals, analysis)}}."""
    results = {}
    for frequency in frequencies:
        folder = workdir / f"f{frequency / 1e6:.0f}"
        results[frequency] = finish_run(*start_run(folder, header, temperature, frequency, ratios, vdd),
                                        folder, ratios, vdd)
    return results


def report_frequency(frequency, results):
    passed = all(not analysis["faults"] for _, analysis in results.values())
    delays = np.concatenate([analysis["delays"] for _, analysis in results.values()])
    print(f"{frequency / 1e9:8.3f} GHz  {'pass' if passed else 'FAIL'}  "
          f"clk to fb {delays.mean() * 1e12:6.1f} ps (spread {np.ptp(delays) * 1e12:.1f} ps)")
    for ratio, (_, analysis) in results.items():
        for fault in analysis["faults"]:
            print(f"    N = {ratio}: {fault}")
    return passed


def search(workdir, header, temperature, vdd, start):
    """Steps up from start in steps of 5% until a ratio fails."""
    outcome = {}
    frequency = start
    for _ in range(MAX_STEPS // 2):
        pair = [frequency, frequency * FREQUENCY_STEP]
        for f, results in run_frequencies(workdir, header, temperature, pair, RATIOS, vdd).items():
            outcome[f] = report_frequency(f, results)
        if not all(outcome[f] for f in pair):
            break
        frequency = pair[1] * FREQUENCY_STEP
    if not outcome[start]:
        frequency = start
        for _ in range(MAX_STEPS):
            frequency /= FREQUENCY_STEP
            results = run_frequencies(workdir, header, temperature, [frequency], RATIOS, vdd)[frequency]
            outcome[frequency] = report_frequency(frequency, results)
            if outcome[frequency]:
                break
    return highest_correct(outcome)


def power_run(workdir, header, temperature, vdd):
    results = run_frequencies(workdir, header, temperature, [POWER_FREQUENCY], [POWER_RATIO], vdd)
    signals, analysis = results[POWER_FREQUENCY][POWER_RATIO]
    if analysis["faults"]:
        raise BenchError(f"power run miscounts: {analysis['faults']}")
    time, run = signals["v(run)"]
    _, fb = signals["v(fb)"]
    _, clk = signals["v(clk)"]
    restart = release_segments(time, run, vdd)[1][0]
    rises = crossings(time, fb, vdd / 2)
    rises = rises[rises > restart]
    power = average_power(time, signals["i(vdd_div)"][1], vdd, rises[0], rises[2])
    edges = crossings(time, clk, vdd / 2)
    edges = edges[(edges > rises[0]) & (edges < rises[2])]
    capacitance = pin_capacitance(time, signals["i(vclk_meter)"][1], edges, 1 / POWER_FREQUENCY, vdd)
    analysis["rise_time"] = rise_time(time, fb, vdd)
    return power, capacitance, analysis


# highest correct frequency, short runs

def fast_deck(path, header, netlist, vdd, frequency, ratios):
    """One release of run with a copy of the divider for each ratio, all clocked from one source."""
    period = 1 / frequency
    stop = FAST_START + (FAST_PERIODS * max(ratios) + 3) * period
    lines = [
        "divider highest frequency, one copy for each ratio",
        f".include {header}",
        f".include {CELLS}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {vdd}",
        f"vdd_div vdd_div 0 {vdd}",
        f"vclk clk_src 0 pulse({vdd} 0 {FAST_START - 50e-12:.6g} 100p 100p {0.5 * period - 100e-12:.6g} {period:.6g})",
        f"vrun run_src 0 pwl(0 {vdd} {FAST_START - FAST_LEAD - 50e-12:.6g} {vdd} {FAST_START - FAST_LEAD + 50e-12:.6g} 0)",
        "xrun run_src 0 0 vdd vdd run sky130_fd_sc_hd__inv_2",
        "crun_wire run 0 10f",
    ]
    for ratio in ratios:
        bits = [(ratio >> k) & 1 for k in range(6)]
        lines += [
            "",
            f"xclk_{ratio} clk_src 0 0 vdd vdd clk_{ratio} sky130_fd_sc_hd__inv_4",
            f"cclk_wire_{ratio} clk_{ratio} 0 {FAST_CLOCK_LOAD:g}",
        ]
        lines += [f"vn{k}_{ratio} n{k}_src_{ratio} 0 {vdd * (1 - bit)}" for k, bit in enumerate(bits)]
        lines += [f"xn{k}_{ratio} n{k}_src_{ratio} 0 0 vdd vdd n{k}_{ratio} sky130_fd_sc_hd__inv_1" for k in range(6)]
        lines += [
            f"xdiv_{ratio} vdd_div 0 clk_{ratio} run " + " ".join(f"n{k}_{ratio}" for k in reversed(range(6)))
            + f" fb_{ratio} divider",
            f"cfb_{ratio} fb_{ratio} 0 15f",
        ]
    step = period / FAST_STEPS_PER_PERIOD
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "wrdata divider_fast.txt v(run) " + " ".join(f"v(clk_{r}) v(fb_{r})" for r in ratios),
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def fast_faults(signals, ratios, vdd):
    """Faults of a short run: fb of each copy must rise on clk edges N, 2N and 3N only, two edges wide."""
    names = ["v(run)"] + [f"v({kind}_{r})" for r in ratios for kind in ("clk", "fb")]
    missing = [name for name in names if name not in signals]
    if missing:
        raise MeasureError(f"no signal {', '.join(missing)}")
    time, run = signals["v(run)"]
    release = crossings(time, run, vdd / 2)
    if release.size != 1:
        raise MeasureError(f"run rose {release.size} times, the deck releases it once")
    faults = []
    for ratio in ratios:
        _, clk = signals[f"v(clk_{ratio})"]
        _, fb = signals[f"v(fb_{ratio})"]
        edges = crossings(time, clk, vdd / 2)
        edges = edges[edges > release[0]]
        if edges.size < FAST_PERIODS * ratio + 1:
            raise MeasureError(f"N = {ratio}: only {edges.size} clk edges after the release")
        rises = edge_numbers(edges, crossings(time, fb, vdd / 2))
        falls = edge_numbers(edges, crossings(time, fb, vdd / 2, "falling"))
        faults += [f"N = {ratio}: {fault}" for fault in check_segment(rises, falls, ratio, edges.size - 1)]
    return faults


def fast_run(header, netlist, folder, vdd, frequency, ratios=FAST_RATIOS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    wave = folder / "divider_fast.txt"
    if wave.exists():
        wave.unlink()
    fast_deck(folder / "deck.spice", Path(header).resolve(), Path(netlist).resolve(), vdd, frequency, ratios)
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    if code != 0 or failed_log((folder / "ngspice.log").read_text(errors="replace")):
        raise BenchError(f"ngspice failed at {frequency / 1e9:.3f} GHz, see {folder / 'ngspice.log'}")
    names = ["v(run)"] + [f"v({kind}_{r})" for r in ratios for kind in ("clk", "fb")]
    return fast_faults(read_wrdata(wave, names), ratios, vdd)


def highest_frequency(header, netlist, workdir, vdd):
    """Highest clk frequency in Hz at which the divider fires on exactly the right edges for N = 16 and 8."""
    workdir = Path(workdir)

    def passes(frequency):
        return not fast_run(header, netlist, workdir / f"fast{frequency / 1e6:.0f}", vdd, frequency)

    return bisect(passes, FAST_LOWEST, FAST_HIGHEST, FAST_STEPS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--header", type=Path, help="corner header to use instead of one written for --corner")
    parser.add_argument("--temp", type=float, help="temperature, instead of the corner's own")
    parser.add_argument("--vdd", type=float, help="supply, instead of the corner's")
    parser.add_argument("--frequency", type=float, help="run once at this clock frequency, no search")
    parser.add_argument("--fast", action="store_true", help="only the short search of highest_frequency")
    parser.add_argument("--no-power", action="store_true", help="skip the 800 MHz power run")
    parser.add_argument("--workdir", type=Path, help="run folder (default: a new temporary folder)")
    args = parser.parse_args()

    process, temperature, passives, start = CORNERS[args.corner]
    if args.temp is not None:
        temperature = args.temp
    workdir = (args.workdir or Path(tempfile.mkdtemp(prefix="divider_"))).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if args.header:
        header = args.header.resolve()
        vdd = args.vdd if args.vdd is not None else header_vdd(header)
    else:
        vdd = args.vdd if args.vdd is not None else CORNER_VDD[args.corner]
        header = corner_header(workdir / f"{args.corner}.spice", process, temperature, vdd, passives)
    print(f"corner {args.corner}, {temperature:g} C, {vdd:g} V, run folder {workdir}")

    if args.fast:
        best = highest_frequency(header, NETLIST, workdir, vdd)
        print(f"highest correct frequency, N = {' and '.join(map(str, FAST_RATIOS))}: {best / 1e9:.3f} GHz")
        return 0
    if args.frequency:
        results = run_frequencies(workdir, header, temperature, [args.frequency], RATIOS, vdd)
        passed = report_frequency(args.frequency, results[args.frequency])
    else:
        best = search(workdir, header, temperature, vdd, start)
        passed = best is not None and best >= start
        print(f"highest correct frequency: {best / 1e9:.3f} GHz" if best else "no frequency passed")

    if not args.no_power:
        power, capacitance, analysis = power_run(workdir / "power", header, temperature, vdd)
        print(f"power at {POWER_FREQUENCY / 1e6:.0f} MHz, N = {POWER_RATIO}: {power * 1e3:.3f} mW")
        print(f"clk pin charge over a rising edge, as capacitance: {capacitance * 1e15:.2f} fF")
        print(f"clk to fb at {POWER_FREQUENCY / 1e6:.0f} MHz: {analysis['delays'].mean() * 1e12:.1f} ps, "
              f"fb rise time {analysis['rise_time'] * 1e12:.0f} ps, "
              f"fb low peak {analysis['low_peak'] * 1e3:.0f} mV, high dip {(vdd - analysis['high_dip']) * 1e3:.0f} mV")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
