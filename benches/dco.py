#!/usr/bin/env python3
"""DCO tuning bench: frequency against band and fine code, from one ngspice run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
EXTRACTED_DCO = ROOT / "build" / "layout" / "dco_extracted.spice"
STD_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BANDS = 32
FINES = 256
BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FINE_PINS = [f"fine{bit}" for bit in range(7, -1, -1)]
CODE_PINS = BAND_PINS + FINE_PINS

# edges skipped after run rises, cycles measured after them, least time steps a cycle
SKIP_EDGES = 3
MEASURED_CYCLES = 11
STEPS_PER_CYCLE = 50

# the transient step and length follow the previous point's period with some margin,
# because the next point may be a few percent faster or slower
STEP_DIVISOR = 56
RUN_CYCLES = SKIP_EDGES + MEASURED_CYCLES + 3
RUN_DELAY = 0.5e-9

# lock targets of N = 8 to 16 at the 50 MHz reference, the fine codes of each band's
# tuning law, and the half width of the window that measures the fine lsb
TARGETS_MHZ = [50.0 * n for n in range(8, 17)]
LAW_FINES = (0, 128, 255)
LSB_WINDOW = 8


class MeasurementError(measure.MeasureError):
    pass


def code_bits(band, fine):
    if not (0 <= band < BANDS and 0 <= fine < FINES):
        raise ValueError(f"code out of range: band {band}, fine {fine}")
    bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(7, -1, -1)]
    return dict(zip(CODE_PINS, bits))


def sweep_order(points):
    """Fastest first, so that each point is close in frequency to the one before.

    The order comes from a rough tuning law (fixed current of 450 fine LSBs, a band unit of
    10% of the node capacitance); where it is wrong a point is only run again.
    """
    def speed(point):
        band, fine = point
        return (450 + fine) / (1 + 0.1 * band)
    return sorted(set(points), key=speed, reverse=True)


def rising_edges(time, voltage, level):
    try:
        return measure.crossings(time, voltage, level, "rising")
    except measure.MeasureError as error:
        raise MeasurementError(f"waveform: {error}") from None


def measure_wave(time, voltage, current, vdd,
                 skip=SKIP_EDGES, cycles=MEASURED_CYCLES, steps=STEPS_PER_CYCLE):
    """Frequency in Hz and mean supply current in A over the measured cycles."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform time does not increase")
    edges = rising_edges(time, voltage, vdd / 2)
    if len(edges) < skip + cycles + 1:
        raise MeasurementError(f"only {len(edges)} rising edges, {skip + cycles + 1} needed")
    edges = edges[skip:skip + cycles + 1]
    span = edges[-1] - edges[0]
    window = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(window) < steps * cycles:
        raise MeasurementError(f"fewer than {steps} time steps a cycle")
    current = np.asarray(current, dtype=float)
    if current.shape != np.asarray(time).shape or not np.all(np.isfinite(current)):
        raise MeasurementError("supply current is missing or not a number")
    charge = np.trapezoid(current[window], time[window])
    return cycles / span, charge / span


def read_wave(path):
    """time, v(out) and the supply current from the bench's wrdata file."""
    try:
        signals = measure.read_wrdata(path, ["out", "supply"])
    except (OSError, measure.MeasureError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    (time, voltage), (current_time, current) = signals["out"], signals["supply"]
    if len(time) < 2 or not np.array_equal(time, current_time):
        raise MeasurementError(f"{path} does not hold one time column for both signals")
    return time, voltage, current


def frequency(mhz, band, fine):
    try:
        value = float(mhz[(band, fine)])
    except KeyError:
        raise MeasurementError(f"no frequency for band {band}, fine {fine}") from None
    except (TypeError, ValueError):
        raise MeasurementError(f"bad frequency {mhz[(band, fine)]!r} for band {band}, fine {fine}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"bad frequency {value} for band {band}, fine {fine}")
    return value


def tuning_figures(mhz):
    """The four sign-off figures from f(band, fine) in MHz at fine 0, 128 and 255 of every band."""
    def f(band, fine):
        return frequency(mhz, band, fine)

    overlap = []
    span = []
    for band in range(BANDS - 1):
        overlap.append(f(band + 1, 255) - f(band, 0))
        step = f(band, 128) - f(band + 1, 128)
        if step <= 0:
            raise MeasurementError(f"band {band + 1} is not slower than band {band} at fine 128")
        span.append((f(band, 255) - f(band, 0)) / step)
    return {
        "fmin_mhz": f(BANDS - 1, 0),
        "fmax_mhz": f(0, 255),
        "overlap_min_mhz": min(overlap),
        "fine_span_steps": min(span),
    }


# fine lsb at the lock points

def band_law(mhz, band):
    """f at fine 0, 128 and 255 of one band, which must rise with the code."""
    law = [frequency(mhz, band, fine) for fine in LAW_FINES]
    if not law[0] < law[1] < law[2]:
        raise MeasurementError(f"band {band} does not rise with the fine code: {law}")
    return law


def law_code(law, target):
    """Fine code of target on the broken line through the band's three points, clamped
    so that the window around it stays inside the fine range.

    A quadratic through the same points can turn over inside the range where the DAC
    runs out of headroom, whereas the broken line has one code for every frequency.
    Its error of a few codes is small against the window it places.
    """
    (low, middle, high), (start, centre, end) = law, LAW_FINES
    if target <= middle:
        code = start + (centre - start) * (target - low) / (middle - low)
    else:
        code = centre + (end - centre) * (target - middle) / (high - middle)
    return int(min(max(round(code), LSB_WINDOW), FINES - 1 - LSB_WINDOW))


def law_frequency(law, code):
    (low, middle, high), (start, centre, end) = law, LAW_FINES
    if code <= centre:
        return low + (middle - low) * (code - start) / (centre - start)
    return middle + (high - middle) * (code - centre) / (end - centre)


def lock_points(mhz, targets=TARGETS_MHZ):
    """(target, band, fine code) of every lock point, and the targets out of range.

    The coarse search may end on either band that straddles the target at fine 128,
    so both are lock points. Above band 0 or below band 31 at fine 128 the end band
    alone reaches the target.
    """
    centre = LAW_FINES[1]
    for band in range(BANDS - 1):
        if frequency(mhz, band + 1, centre) >= frequency(mhz, band, centre):
            raise MeasurementError(f"band {band + 1} is not slower than band {band} at fine 128")
    lowest = frequency(mhz, BANDS - 1, 0)
    highest = frequency(mhz, 0, FINES - 1)

    locks = []
    skipped = []
    for target in targets:
        if target < lowest or target > highest:
            skipped.append(target)
            continue
        if target > frequency(mhz, 0, centre):
            bands = [0]
        elif target <= frequency(mhz, BANDS - 1, centre):
            bands = [BANDS - 1]
        else:
            upper = next(band for band in range(BANDS - 1)
                         if frequency(mhz, band + 1, centre) < target <= frequency(mhz, band, centre))
            bands = [upper, upper + 1]
        for band in bands:
            locks.append((target, band, law_code(band_law(mhz, band), target)))
    if not locks:
        raise MeasurementError(f"no lock point: every target lies outside {lowest:.4g} to {highest:.4g} MHz")
    return locks, skipped


def lsb_points(locks, mhz):
    """Window points of every lock point, with a period estimate in s for each."""
    periods = {}
    for _, band, code in locks:
        law = band_law(mhz, band)
        for fine in (code - LSB_WINDOW, code + LSB_WINDOW):
            periods[(band, fine)] = 1e-6 / law_frequency(law, fine)
    return periods


def fine_lsbs(locks, mhz):
    """Fine LSB in percent of frequency at each (band, code): the mean step from code - 8
    to code + 8 over the mean of the two frequencies."""
    lsbs = {}
    for _, band, code in locks:
        low = frequency(mhz, band, code - LSB_WINDOW)
        high = frequency(mhz, band, code + LSB_WINDOW)
        if high <= low:
            raise MeasurementError(f"band {band} does not rise with the fine code around {code}")
        lsbs[(band, code)] = 100 * (high - low) / (2 * LSB_WINDOW) / ((high + low) / 2)
    if not lsbs:
        raise MeasurementError("no lock point to measure the fine LSB at")
    return lsbs


def fine_lsb_pct(locks, mhz):
    """The largest fine LSB in percent, and the (band, code) where it lies."""
    lsbs = fine_lsbs(locks, mhz)
    worst = max(lsbs, key=lsbs.get)
    return lsbs[worst], worst


def signoff_points():
    return [(band, fine) for band in range(BANDS) for fine in (0, 128, 255)]


def bench_fixture(vdd):
    """Run pin from a kit inverter, and the output loaded as by the divider, counter and buffer inputs.

    Returns the run lines, the load lines and the time at which the ring starts.
    """
    run = [
        f"vrun run_n 0 pulse({vdd} 0 {RUN_DELAY:g} 100p 100p 1 2)",
        "xirun run_n 0 0 vdd vdd run sky130_fd_sc_hd__inv_2",
    ]
    load = [
        "* divider, counter and buffer inputs",
        "xload0 out 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1",
        "xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1",
        "xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1",
        "cw_out out 0 10f",
    ]
    return run, load, RUN_DELAY


def build_deck(points, header, netlist, vdd, wave_prefix, periods=None, fixture=None, divisor=STEP_DIVISOR):
    """periods: known periods in s for some points, which then need no estimate.

    fixture gives the run and load lines around the dco and the ring's start, the
    bench's own where not given.
    """
    periods = periods or {}
    run, load, start = fixture or bench_fixture(vdd)
    lines = [
        "dco tuning against band and fine code",
        f".include {header}",
        f".include {STD_CELLS}",
        f".include {netlist}",
        "",
        f"vsup vdd 0 {vdd}",
        "vmeas vdd vdco 0",
        "xbias vdd 0 ibias bias",
        "xdut vdco 0 run ibias " + " ".join(CODE_PINS) + " out dco",
        "",
        *run,
    ]
    for pin in CODE_PINS:
        lines.append(f"vcode_{pin} {pin}_n 0 {vdd}")
        lines.append(f"xi_{pin} {pin}_n 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2")
    lines += [
        "",
        *load,
        "",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set period = 2e-9",
    ]
    level = vdd / 2

    def set_codes(point):
        bits = code_bits(*point)
        return [f"alter vcode_{pin} dc = {0 if bits[pin] else vdd}" for pin in CODE_PINS]

    if points[0] not in periods:
        lines += ["", "* first period estimate at a fine fixed step"]
        lines += set_codes(points[0])
        lines += [
            "tran 8p 8n",
            f"meas tran edge_a when v(out)={level:g} rise=1",
            f"meas tran edge_b when v(out)={level:g} rise=3",
            "let estimate = (edge_b - edge_a) / 2",
            'set period = "$&estimate"',
            "destroy all",
        ]
    for index, point in enumerate(points):
        lines += ["", f"* band {point[0]}, fine {point[1]}"]
        lines += set_codes(point)
        if point in periods:
            period = periods[point]
            step = period / divisor
            lines.append(f"tran {step:.4g} {period * RUN_CYCLES + start:.4g} 0 {step:.4g}")
        else:
            lines += [
                f"let step = $period / {divisor}",
                f"let stop = $period * {RUN_CYCLES} + {start:g}",
                "tran $&step $&stop 0 $&step",
            ]
        lines += [
            f"wrdata {wave_prefix}{index}.txt v(out) i(vmeas)",
            f"meas tran edge_a when v(out)={level:g} rise={SKIP_EDGES + 1}",
            f"meas tran edge_b when v(out)={level:g} rise={SKIP_EDGES + 11}",
            "let estimate = (edge_b - edge_a) / 10",
            'set period = "$&estimate"',
            "destroy all",
        ]
    lines += ["", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def rough_period(time, voltage, vdd):
    """Period from whatever rising edges a short or coarse run gave, else None."""
    try:
        edges = rising_edges(time, voltage, vdd / 2)
    except MeasurementError:
        return None
    edges = edges[1:]
    if len(edges) < 2:
        return None
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def run_ngspice(points, header, netlist, workdir, vdd, name, periods=None, fixture=None, divisor=STEP_DIVISOR):
    prefix = f"{name}_wave_"
    for old in workdir.glob(prefix + "*.txt"):
        old.unlink()
    deck = workdir / f"{name}.spice"
    deck.write_text(build_deck(points, Path(header).resolve(), Path(netlist).resolve(), vdd, prefix, periods,
                               fixture, divisor))
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasurementError(f"ngspice exited with {status}, see {log}")
    return [workdir / f"{prefix}{index}.txt" for index in range(len(points))]


def measure_points(points, header, netlist, workdir, vdd=1.8, name="dco_tuning", periods=None, fixture=None,
                   divisor=STEP_DIVISOR):
    """Run every (band, fine) point in one ngspice process; return {point: (MHz, supply uA)}.

    A point whose period moved too far from the one before it for the step estimate is
    run again in a second process with the period that its first run showed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ordered = sweep_order(points)
    if not ordered:
        raise ValueError("no code points to measure")
    results = {}
    retry = {}
    files = run_ngspice(ordered, header, netlist, workdir, vdd, name, periods, fixture, divisor)
    for point, path in zip(ordered, files):
        try:
            time, voltage, current = read_wave(path)
        except MeasurementError as error:
            raise MeasurementError(f"band {point[0]}, fine {point[1]}: {error}") from None
        try:
            hz, amps = measure_wave(time, voltage, current, vdd)
            results[point] = (hz / 1e6, amps * 1e6)
        except MeasurementError as error:
            period = rough_period(time, voltage, vdd)
            if period is None:
                raise MeasurementError(f"band {point[0]}, fine {point[1]}: {error}") from None
            retry[point] = period
    if retry:
        again = list(retry)
        files = run_ngspice(again, header, netlist, workdir, vdd, f"{name}_retry", retry, fixture, divisor)
        for point, path in zip(again, files):
            try:
                hz, amps = measure_wave(*read_wave(path), vdd)
            except MeasurementError as error:
                raise MeasurementError(f"band {point[0]}, fine {point[1]}: {error}") from None
            results[point] = (hz / 1e6, amps * 1e6)
    return results


def measure_frequencies(points, header, netlist, workdir, vdd=1.8, name="dco_tuning", periods=None, fixture=None,
                        divisor=STEP_DIVISOR):
    """Frequency in MHz for each (band, fine)."""
    results = measure_points(points, header, netlist, workdir, vdd, name, periods, fixture, divisor)
    return {point: mhz for point, (mhz, _) in results.items()}


def with_bias(netlist, workdir):
    """The netlist, with the bias block's schematic added when the sign-off tool gave the DCO alone."""
    text = Path(netlist).read_text()
    if re.search(r"^\s*\.subckt\s+bias\s", text, flags=re.M | re.I):
        return netlist
    combined = Path(workdir) / "dco_with_bias.spice"
    combined.write_text(text + "\n" + (ROOT / "spice/bias.spice").read_text())
    return combined


def signoff_main(fmax_only=False):
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
        netlist = with_bias(netlist, workdir)
    except (measure.MeasureError, OSError) as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 2
    try:
        if fmax_only:
            mhz = measure_frequencies([(0, FINES - 1)], header, netlist, workdir, vdd)
            print(f"fmax_mhz = {mhz[(0, FINES - 1)]:.4g}")
            return 0
        mhz = measure_frequencies(signoff_points(), header, netlist, workdir, vdd)
        figures = tuning_figures(mhz)

        # second pass, the windows around the lock points that the first left out
        locks, skipped = lock_points(mhz)
        for target in skipped:
            print(f"dco bench: {target:g} MHz is outside the range at this corner, no lock point", file=sys.stderr)
        periods = {point: period for point, period in lsb_points(locks, mhz).items() if point not in mhz}
        if periods:
            mhz.update(measure_frequencies(list(periods), header, netlist, workdir, vdd, "dco_lsb", periods))
        figures["fine_lsb_pct"], (band, code) = fine_lsb_pct(locks, mhz)
    except MeasurementError as error:
        print(f"dco bench: {error}", file=sys.stderr)
        return 1
    print(f"dco bench: largest fine lsb at band {band}, fine {code}", file=sys.stderr)
    for name in ("fmin_mhz", "fmax_mhz", "overlap_min_mhz", "fine_span_steps", "fine_lsb_pct"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


def typical_header(path):
    # same model set as the sign-off tool's typical corner
    combined = PDK_ROOT / "sky130A/libs.tech/combined"
    parts = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{part}.spice" for part in parts]
    lines += [f".include {combined}/corners/tt.spice",
              f".include {combined}/corners/tt/specialized_cells.spice",
              f".include {combined}/rescap/res_typical__cap_typical.spice",
              f".include {combined}/rescap/res_typical__cap_typical__lin.spice",
              ".param vdd=1.8", ".temp 27", ""]
    Path(path).write_text("\n".join(lines))


def cell_source(cell):
    """A cell's netlist outside the sign-off tool: the drawn dco's extraction, as sign-off simulates it."""
    if cell != "dco":
        return ROOT / "spice" / f"{cell}.spice"
    if not EXTRACTED_DCO.exists():
        raise MeasurementError(f"{EXTRACTED_DCO} is missing: run make layout")
    return EXTRACTED_DCO


def typical_setup(workdir, netlist=None):
    """Header, ngspice settings and cells for a run at tt, 27 C outside the sign-off tool."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "tt_27.spice"
    typical_header(header)
    # the sign-off tool's own ngspice settings; without ng_nomodcheck the model checks
    # clamp some parameters and the ring runs about 6% faster
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                        "set numdgt=10\nset ngbehavior=hsa\n")
    if netlist is None:
        netlist = workdir / "cells.spice"
        netlist.write_text(cell_source("dco").read_text() + cell_source("bias").read_text())
    return header, netlist


def measure_typical(points, workdir, netlist=None, workers=1):
    """measure_points at tt, 27 C, the sweep split into one ngspice process a worker."""
    from concurrent.futures import ThreadPoolExecutor

    ordered = sweep_order(points)
    size = -(-len(ordered) // max(1, workers))
    parts = [ordered[start:start + size] for start in range(0, len(ordered), size)]

    def run(index):
        folder = Path(workdir) / f"part{index}"
        header, cells = typical_setup(folder, netlist)
        return measure_points(parts[index], header, cells, folder)

    results = {}
    with ThreadPoolExecutor(len(parts)) as pool:
        for part in pool.map(run, range(len(parts))):
            results.update(part)
    return results


def plot_main(figure, netlist, workdir, workers=1):
    fines = [0, 32, 64, 96, 128, 160, 191, 224, 255]
    results = measure_typical([(b, f) for b in range(BANDS) for f in fines], workdir, netlist, workers)
    with open(Path(workdir) / "tuning.csv", "w") as table:
        table.write("band,fine,mhz,supply_ua\n")
        for (band, fine), (mhz, supply) in sorted(results.items()):
            table.write(f"{band},{fine},{mhz:.3f},{supply:.1f}\n")
    draw_tuning({point: value for point, (value, _) in results.items()}, figure)


def draw_tuning(mhz, figure):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fines = sorted({fine for _, fine in mhz})
    fig, ax = plt.subplots(figsize=(7, 5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        ax.plot(fines, [mhz[(band, f)] for f in fines], color=colours[band], lw=1)
        if band % 4 == 0 or band == BANDS - 1:
            ax.annotate(f"band {band}", (255, mhz[(band, 255)]), fontsize=7, xytext=(4, 0),
                        textcoords="offset points", va="center")
    for level in (400, 800):
        ax.axhline(level, color="0.5", lw=0.8, ls="--")
    for code in (64, 191):
        ax.axvline(code, color="0.5", lw=0.8, ls=":")
    ax.set_xlim(0, 295)
    ax.set_xticks([0, 64, 128, 191, 255])
    ax.set_xlabel("fine code (dotted: middle half)")
    ax.set_ylabel("frequency (MHz), dashed: 400 and 800")
    ax.set_title("DCO tuning, schematic with bias block, tt 1.8 V 27 C", fontsize=10)
    fig.text(0.01, 0.01, "generated by benches/dco.py --plot", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(figure, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", metavar="PNG", help="write the tuning curves at tt, 27 C")
    parser.add_argument("--netlist", help="dco and bias subcircuits, by default the drawn dco's extraction "
                        "(make layout) and spice/bias.spice")
    parser.add_argument("--workdir", default="build/dco_plot")
    parser.add_argument("--workers", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--fmax", action="store_true", help="band 0 at the top fine code only")
    args = parser.parse_args(argv)
    if args.plot:
        plot_main(args.plot, args.netlist, args.workdir, args.workers)
        return 0
    return signoff_main(args.fmax)


if __name__ == "__main__":
    sys.exit(main())
