#!/usr/bin/env python3
"""Development measurements of the divider block on benches/blocks/divider.spice."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, crossings, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "divider.spice"
NETLIST = ROOT / "spice" / "divider.spice"
HEADERS = Path("/tmp/dufsar_headers")

RATIOS = [8, 9, 12, 13, 16, 17, 32]
SIGNALS = ["v(clk)", "v(fb)", "v(run)", "i(vdd_div)", "i(vclk_meter)"]

# corner: header, temperature, lowest frequency every ratio must pass
CORNERS = {
    "tt": ("tt", 27, 1.6e9),
    "ss": ("ss", 125, 1.25e9),
    "ff": ("ff", -40, 1.6e9),
}
FREQUENCY_STEP = 1.05
MAX_STEPS = 16

POWER_FREQUENCY = 800e6
POWER_RATIO = 16

# fb edges looked at in each run of the deck: two before the stop, three after the restart
EDGES_BEFORE_STOP = 2
EDGES_AFTER_RESTART = 3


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
    """Runs up to two frequencies at once and returns {frequency: {ratio: (signals, analysis)}}."""
    runs = []
    for frequency in frequencies:
        folder = workdir / f"f{frequency / 1e6:.0f}"
        runs.append((frequency, folder, *start_run(folder, header, temperature, frequency, ratios, vdd)))
    return {frequency: finish_run(process, log, folder, ratios, vdd)
            for frequency, folder, process, log in runs}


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
    """Steps up from start in steps of 5% until a ratio fails, two frequencies at a time."""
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature, instead of the corner's own")
    parser.add_argument("--vdd", type=float, help="supply, instead of the header's")
    parser.add_argument("--frequency", type=float, help="run once at this clock frequency, no search")
    parser.add_argument("--no-power", action="store_true", help="skip the 800 MHz power run")
    parser.add_argument("--workdir", type=Path, help="run folder (default: a new temporary folder)")
    args = parser.parse_args()

    name, temperature, start = CORNERS[args.corner]
    header = HEADERS / f"{name}.spice"
    if args.temp is not None:
        temperature = args.temp
    vdd = args.vdd if args.vdd is not None else header_vdd(header)
    workdir = args.workdir or Path(tempfile.mkdtemp(prefix="divider_"))
    print(f"corner {args.corner}, {temperature:g} C, {vdd:g} V, run folder {workdir}")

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
