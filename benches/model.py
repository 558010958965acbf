#!/usr/bin/env python3
"""Model bench: the blocks measured at the corner, then the loop model's rows."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import linear, noise, plant, rows  # noqa: E402
from model.noise import EstimateError  # noqa: E402
from model.plant import ParameterError  # noqa: E402
from model.rows import RowError  # noqa: E402

ESTIMATE = "estimate from .noise and the impulse sensitivity function"


class Bench:
    def __init__(self, parameters):
        self.parameters = parameters
        self.failed = []
        self.states = {}
        self.injected = {}

    def needs(self, row, *keys):
        try:
            plant.require(self.parameters, *plant.ANALOG_KEYS, *keys)
        except ParameterError as error:
            self.refuse(row, f"not judged, {error}")
            return False
        return True

    def refuse(self, row, reason):
        self.failed.append(row)
        print(f"{row}: {reason}", file=sys.stderr)

    def cold_lock(self):
        if not self.needs("cold_lock_cycles"):
            return
        worst = None
        for temp_c in rows.corner_temperatures(self.parameters):
            results = [(rows.cold_lock(self.parameters, n, temp_c), n) for n in rows.RATIOS]
            shown = " ".join(f"{n}:{'none' if c is None else c}" for c, n in results)
            print(f"cold lock at {temp_c:g} C, N:cycles {shown}")
            for cycles, n in results:
                cycles = rows.LOCK_LIMIT if cycles is None else cycles
                if worst is None or cycles > worst[0]:
                    worst = (cycles, n, temp_c)
        print(f"cold_lock_cycles = {worst[0]}")
        print(f"  worst at N {worst[1]}, {worst[2]:g} C (model, {rows.LOCK_LIMIT} means no lock)")

    def relock(self):
        if not self.needs("relock_cycles"):
            return
        worst = None
        for start_c, stop_c in rows.drift_pairs(self.parameters):
            results = [(rows.relock(self.parameters, n, start_c, stop_c), n) for n in rows.RATIOS]
            shown = " ".join(f"{n}:{'none' if c is None else c}" for c, n in results)
            print(f"relock from {start_c:g} C to {stop_c:g} C, N:cycles {shown}")
            for cycles, n in results:
                cycles = rows.LOCK_LIMIT if cycles is None else cycles
                if worst is None or cycles > worst[0]:
                    worst = (cycles, n, start_c, stop_c)
        print(f"relock_cycles = {worst[0]}")
        print(f"  worst at N {worst[1]}, {worst[2]:g} to {worst[3]:g} C (model)")

    def ramp(self):
        if not self.needs("ramp"):
            return
        results = []
        print("ramp at 10 C/ms, N, direction, start codes, peak |e| ns, slips, lock drops, handovers, scale at end")
        for n in rows.RATIOS:
            for start_c, stop_c in ((rows.TEMPERATURE_LOW, rows.TEMPERATURE_HIGH),
                                    (rows.TEMPERATURE_HIGH, rows.TEMPERATURE_LOW)):
                result = rows.ramp(self.parameters, n, start_c, stop_c)
                results.append(result)
                print(f"  {n:2d} {start_c:4g} to {stop_c:4g} C  band {result.band:2d} fine {result.fine:3d}  "
                      f"{result.peak_error_s * 1e9:6.3f} {result.slips:3d} {result.lock_drops:3d} "
                      f"{result.handovers:3d} {result.scale / 64:6.3f}")
        print(f"ramp_phase_error_ns = {max(r.peak_error_s for r in results) * 1e9:.4g}")
        print(f"ramp_cycle_slips = {max(r.slips for r in results)}")
        print(f"ramp_lock_drops = {max(r.lock_drops for r in results)}")
        empty = [r for r in results if r.handovers == 0]
        if empty:
            self.refuse("ramp", f"{len(empty)} ramps held no handover (first at N {empty[0].n}, "
                                f"{empty[0].start_c:g} to {empty[0].stop_c:g} C)")

    def tracking(self):
        if not self.needs("bandwidth_mhz and rj_ps", "phase_noise"):
            return None
        states = [rows.tracking(self.parameters, temp_c) for temp_c in rows.corner_temperatures(self.parameters)]
        linearised = {}
        for state in states:
            self.states[state.temp_c] = state
            linearised[state.temp_c] = rows.random_jitter(self.parameters, state)
            print(f"in lock at 800 MHz, {state.temp_c:g} C: sigma at the detector {state.sigma_s * 1e12:.0f} ps, "
                  f"fine lsb {state.lsb:.3%}, code swing {state.code_swing}, corner {state.corner_hz / 1e6:.2f} MHz, "
                  f"peaking {state.peaking_db:.1f} dB, random jitter {linearised[state.temp_c] * 1e12:.2f} "
                  f"ps (linearised, {ESTIMATE})")
        widest = max(states, key=lambda state: state.corner_hz)
        print(f"bandwidth_mhz = {widest.corner_hz / 1e6:.4g}")
        print(f"bandwidth_peaking_db = {max(state.peaking_db for state in states):.3g}")

        started = time.process_time()
        print(f"random jitter, part of the output phase error linearly driven by the injected device noise (model, "
              f"RTL controller, N 16, {noise.CYCLES} reference cycles after lock, seeds "
              f"{' '.join(map(str, noise.SEEDS))}), 100 kHz to 25 MHz at 800 MHz")
        for state in states:
            result = noise.random_jitter(self.parameters, state.temp_c)
            self.injected[state.temp_c] = result
            seeds = " ".join(f"{run.random_s * 1e12:.2f}" for run in result.runs)
            print(f"  {state.temp_c:g} C: {seeds} ps, mean {result.random_s * 1e12:.2f} ps (standard error "
                  f"{result.random_error_s * 1e12:.2f} ps), linearised "
                  f"{linearised[state.temp_c] * 1e12:.2f} ps; in-band total {result.total_s * 1e12:.0f} ps, "
                  f"noiseless {result.quiet.total_s * 1e12:.0f} ps; limit cycle {result.quiet.swing_s * 1e12:.0f} "
                  f"ps pp noiseless, {result.swing_s * 1e12:.0f} ps with noise (median over {noise.WINDOW} cycles)")
        results = self.injected.values()
        print("worst of the temperatures above, each figure on its own")
        print(f"rj_ps = {max(result.random_s for result in results) * 1e12:.4g}")
        print(f"rj_linear_ps = {max(linearised.values()) * 1e12:.4g}")
        print(f"inband_total_ps = {max(result.total_s for result in results) * 1e12:.4g}")
        print(f"inband_noiseless_ps = {max(result.quiet.total_s for result in results) * 1e12:.4g}")
        print(f"limit_cycle_pp_ps = {max(result.quiet.swing_s for result in results) * 1e12:.4g}")
        print(f"limit_cycle_noisy_pp_ps = {max(result.swing_s for result in results) * 1e12:.4g}")
        print(f"  injected noise: {time.process_time() - started:.1f} s of CPU")
        return widest

    def headroom(self):
        counter = self.needs("counter_headroom_pct", "counter_max_hz")
        divider = self.needs("divider_headroom_pct", "divider_max_hz")
        if not (counter or divider):
            return
        found = rows.search_frequencies(self.parameters, rows.temperature_grid())
        if counter:
            n, temp_c, band, fine = found.counted_at
            print(f"fastest counted {found.counted_hz / 1e6:.1f} MHz (N {n}, {temp_c:g} C, band {band}, fine {fine}), "
                  f"counter correct to {self.parameters['counter_max_hz'] / 1e6:.1f} MHz")
            print(f"counter_headroom_pct = {rows.headroom_pct(self.parameters['counter_max_hz'], found.counted_hz):.4g}")
        if divider:
            n, temp_c, band, fine = found.divided_at
            print(f"fastest divided {found.divided_hz / 1e6:.1f} MHz (N {n}, {temp_c:g} C, band {band}, fine {fine}), "
                  f"divider correct to {self.parameters['divider_max_hz'] / 1e6:.1f} MHz")
            print(f"divider_headroom_pct = {rows.headroom_pct(self.parameters['divider_max_hz'], found.divided_hz):.4g}")

    PARTS = ("cold_lock", "relock", "ramp", "tracking", "headroom")

    def run(self):
        self.clean = 0
        for part in (getattr(self, name) for name in self.PARTS):
            started = time.process_time()
            before = len(self.failed)
            try:
                part()
            except (RowError, ParameterError, EstimateError) as error:
                self.refuse(part.__name__, str(error))
            self.clean += len(self.failed) == before
            print(f"  {part.__name__.replace('_', ' ')}: {time.process_time() - started:.1f} s of CPU")
        return self.failed


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def measure_corner():
    try:
        from model import blocks
    except ImportError as error:
        raise ParameterError(f"the block measurement cannot be loaded: {error}") from None
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        raise ParameterError(f"sign-off environment incomplete: {error}") from None
    # six ngspice runs at a time: the sign-off tool runs only two corners of a fault's bench
    # at once, so the third waits for one of them to end
    parameters = blocks.measure(header, netlist, workdir, vdd, temp_c, corner, jobs=6)
    parameters["generated_by"] = f"benches/model.py under signoff sim, corner {corner}, model.blocks.measure"
    (Path(workdir) / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def load(path):
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    plant.require(parameters, "corner", "temp_c")
    return parameters


def plot(parameters, state, injected, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    plant.require(parameters, "phase_noise")
    noise = parameters["phase_noise"]
    sources = noise["sources"]
    carrier = float(noise["carrier_hz"])
    frequency = np.geomspace(1e4, 25e6, 400)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name in sorted(sources):
        spectrum = linear.free_running_noise(frequency, {name: sources[name]}, carrier)
        axes.semilogx(frequency, 10 * np.log10(spectrum / 2), label=name)
    total = linear.free_running_noise(frequency, sources, carrier)
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", label="free-running DCO, all sources")
    if state is not None:
        shaping = linear.error_transfer(linear.detector_gain(state.sigma_s), state.lsb * plant.REFERENCE_PERIOD,
                                        state.taps, linear.LATENCY)
        axes.semilogx(frequency, 10 * np.log10(np.abs(shaping(frequency)) ** 2 * total / 2), "k--",
                      label=f"in the loop at {state.temp_c:g} C (linearised)")
    if injected is not None:
        # bins averaged over tenths of a decade inside the band, because single bins scatter and can be
        # negative, and below the band the scatter outgrows the loop's own suppression
        edges = np.geomspace(rows.JITTER_LOW_HZ, rows.JITTER_HIGH_HZ, 25)
        centres, levels = [], []
        for low, high in zip(edges[:-1], edges[1:]):
            inside = (injected.frequency >= low) & (injected.frequency < high)
            level = np.mean(injected.linear[inside]) if inside.any() else 0.0
            if level > 0:
                centres.append(np.sqrt(low * high))
                levels.append(level * (2 * np.pi * rows.JITTER_CARRIER_HZ) ** 2 / 2)
        axes.semilogx(centres, 10 * np.log10(levels), "C3", marker=".", lw=1,
                      label=f"in the loop at {injected.temp_c:g} C (injected, linearly driven part)")
    axes.axvspan(rows.JITTER_LOW_HZ, rows.JITTER_HIGH_HZ, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 800 MHz (dBc/Hz)")
    axes.set_title(f"DCO phase noise by source and in the loop, {parameters['corner']} "
                   f"(estimate, generated by benches/model.py --plot)", fontsize=9)
    axes.grid(True, which="both", color="0.85")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", metavar="JSON", help="run the model on a saved parameter dictionary")
    parser.add_argument("--save", metavar="JSON", help="write the parameter dictionary")
    parser.add_argument("--plot", metavar="PNG", help="write the phase noise by source at 800 MHz")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        parameters = load(args.parameters) if args.parameters else measure_corner()
    except ParameterError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    measured_own, _ = cpu_seconds()
    if args.save:
        Path(args.save).write_text(json.dumps(parameters, indent=1) + "\n")

    print(f"model bench at corner {parameters['corner']}, {parameters.get('vdd')} V, {parameters['temp_c']:g} C")
    bench = Bench(parameters)
    failed = bench.run()
    if args.plot:
        own_c = float(parameters["temp_c"])
        try:
            plot(parameters, bench.states.get(own_c), bench.injected.get(own_c), args.plot)
        except ParameterError as error:
            bench.refuse("plot", str(error))

    own, _ = cpu_seconds()
    spice = parameters.get("cpu_seconds")
    spice = "not given" if spice is None else f"{spice:.0f} s"
    where = f"from {args.parameters}" if args.parameters else "here"
    print(f"CPU time: measurement {spice} of ngspice ({where}), model {own - measured_own:.0f} s, "
          f"wall {time.time() - started:.0f} s")
    print(f"model_cpu_s = {own - measured_own:.4g}")
    if failed:
        print(f"model bench: not judged or failed: {', '.join(failed)}", file=sys.stderr)
    # a part that failed prints no figure, so the sign-off tool fails its rows as not measured;
    # exiting 1 for it would throw away the figures of every other row at the corner
    return 0 if bench.clean and "plot" not in failed else 1


if __name__ == "__main__":
    sys.exit(main())
