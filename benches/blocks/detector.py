#!/usr/bin/env python3
"""Development measurements of the detector block on benches/blocks/detector.spice."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "blocks" / "detector.spice"
NETLIST = ROOT / "spice" / "detector.spice"
HEADERS = Path("/tmp/dufsar_headers")
CORNERS = {"tt": 27, "ss": 125, "ff": -40}

# bench timing, matching the .param line of the deck
TREF = 1e-9
PERIOD = 20e-9
PRECONDITION = {"early": -3e-9, "late": 3e-9}
MEASURES = [
    "t_ref0", "t_ref1", "t_ref2", "t_fb2", "t_replica2", "t_buffer2", "t_run_in",
    "run_after0", "run_before1", "run_after1", "run_after2",
    "bb_first", "bb_second", "supply", "q_ref", "q_fb",
]
RESTART_MEASURES = ["t_run_local", "t_replica_run"]


class BenchError(RuntimeError):
    pass


class TimestepError(BenchError):
    pass


def parse_measures(text, names):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    failed = [name for name in names if re.search(rf"\b{name}\b.*failed", text)]
    missing = [name for name in names if name not in values]
    if failed or missing:
        raise BenchError(f"measures failed {failed} or missing {missing}")
    for name in names:
        if not math.isfinite(values[name]):
            raise BenchError(f"measure {name} is not finite")
    return {name: values[name] for name in names}


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(header).read_text(), re.M)
    if not match:
        raise BenchError(f"no vdd in {header}")
    return float(match.group(1))


def control_block(vdd, wave_file=None):
    half = vdd / 2
    lines = [
        ".control",
        "set num_threads=1",
        "tran 10p 54n",
        f"meas tran t_ref0 when v(ref)={half} rise=1",
        f"meas tran t_ref1 when v(ref)={half} rise=2",
        f"meas tran t_ref2 when v(ref)={half} rise=3",
        f"meas tran t_fb2 when v(fb)={half} rise=2",
        f"meas tran t_replica2 when v(xdet.replica_out)={half} rise=1 td=40n",
        f"meas tran t_buffer2 when v(xdet.ref_buf)={half} rise=1 td=40n",
        f"meas tran t_run_in when v(run_in)={half} rise=1",
        f"meas tran t_run_local when v(run_local)={half} rise=1 td=20n",
        f"meas tran t_replica_run when v(xdet.replica_run)={half} rise=1 td=20n",
        "meas tran run_after0 find v(run_local) at=3n",
        "meas tran run_before1 find v(run_local) at=20.9n",
        "meas tran run_after1 find v(run_local) at=23n",
        "meas tran run_after2 find v(run_local) at=43n",
        "meas tran bb_first find v(bb_late) at=33.5n",
        "meas tran bb_second find v(bb_late) at=53.5n",
        "meas tran supply avg i(vdd_det) from=21n to=41n",
        "meas tran q_ref integ i(vref_meter) from=40.6n to=41.8n",
        "meas tran q_fb integ i(vfb_meter) from={0} to={1}",
    ]
    if wave_file:
        lines.append(f"wrdata {wave_file} v(fb) v(xdet.sample_master)")
    lines += [".endc", ".end"]
    return lines


def make_deck(template, netlist, header, temp, params, seed=None, wave_file=None):
    vdd = header_vdd(header)
    out = []
    found = {"header": 0, "temp": 0, "netlist": 0, "params": 0, "control": 0}
    in_control = False
    for line in template.splitlines():
        if line.startswith(".control"):
            in_control = True
            found["control"] += 1
            continue
        if in_control:
            if line.startswith(".endc"):
                in_control = False
            continue
        if line.startswith(".end"):
            continue
        if re.match(r"^\.include\s+\S*dufsar_headers/\w+\.spice", line):
            found["header"] += 1
            out.append(f".include {header}")
            if seed is not None:
                out.append(".param MC_MM_SWITCH=1")
                out.append(f".option seed={int(seed)}")
        elif line.startswith(".temp"):
            found["temp"] += 1
            out.append(f".temp {temp:g}")
        elif re.match(r"^\.include\s+\S*detector\.spice", line):
            found["netlist"] += 1
            out.append(f".include {netlist}")
        elif line.startswith(".param tref="):
            found["params"] += 1
            out.append(".param " + " ".join(f"{key}={value:.15g}" for key, value in params.items()))
        else:
            out.append(line)
    wrong = [key for key, count in found.items() if count != 1]
    if wrong or in_control:
        raise BenchError(f"deck template does not have exactly one of {wrong}")
    fb_edge = TREF + 2 * PERIOD + params["fb_second"]
    control = [line.format(f"{fb_edge - 0.4e-9:.15g}", f"{fb_edge + 0.8e-9:.15g}") if "q_fb" in line else line
               for line in control_block(vdd, wave_file)]
    return "\n".join(out + control) + "\n"


def run_deck(text, workdir, tag):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{tag}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=workdir, timeout=900)
    (workdir / f"{tag}.log").write_text(result.stdout + result.stderr)
    if "Timestep too small" in result.stdout + result.stderr:
        raise TimestepError(f"timestep too small in {deck}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}")
    return result.stdout + result.stderr


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise BenchError(f"output at {value:.3f} V is not a logic level")


def bisect(decide, low, high, resolution, max_steps=40):
    """Narrow [low, high] to at most resolution around the point where decide() changes."""
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high:
        raise BenchError(f"no change of decision between {low:g} and {high:g}")
    for _ in range(max_steps):
        if high - low <= resolution:
            return low, high, at_low, at_high
        middle = 0.5 * (low + high)
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    raise BenchError("bisection did not converge in its step count")


def crossing(times, values, level, rising, after=0.0):
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        v0, v1 = values[k - 1], values[k]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            return times[k - 1] + (level - v0) / (v1 - v0) * (times[k] - times[k - 1])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g}")


def resolution_time(times, values, start, end, vdd, band=0.1):
    """Time from start until the node leaves the band (band*vdd to (1-band)*vdd) for good."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("waveform is empty or garbled")
    if times[0] > start or times[-1] < end:
        raise BenchError("waveform does not cover the window")
    low, high = band * vdd, (1 - band) * vdd
    last = None
    for k, (t, v) in enumerate(zip(times, values)):
        if start <= t <= end and low < v < high:
            last = k
    if last is None:
        return 0.0
    if times[last] >= end or last + 1 >= len(times):
        raise BenchError("node still unresolved at the end of the window")
    v0, v1 = values[last], values[last + 1]
    level = low if v1 <= low else high
    exit_time = times[last] + (level - v0) / (v1 - v0) * (times[last + 1] - times[last])
    if exit_time > end:
        raise BenchError("node still unresolved at the end of the window")
    return exit_time - start


def fit_window(distances, resolutions, limit):
    """Fit resolution = a - tau*ln(distance) and give tau and the width with resolution above limit."""
    points = [(math.log(d), r) for d, r in zip(distances, resolutions) if d > 0]
    if len(points) < 2 or len(points) != len(distances):
        raise BenchError("need at least two positive distances")
    mean_x = sum(p[0] for p in points) / len(points)
    mean_y = sum(p[1] for p in points) / len(points)
    sxx = sum((p[0] - mean_x) ** 2 for p in points)
    if sxx == 0:
        raise BenchError("distances are all equal")
    slope = sum((p[0] - mean_x) * (p[1] - mean_y) for p in points) / sxx
    tau = -slope
    if tau <= 0:
        raise BenchError("resolution time does not grow toward the threshold")
    intercept = mean_y - slope * mean_x
    return tau, 2 * math.exp((intercept - limit) / tau)


def load_wave(path):
    times, values = [], []
    for line in Path(path).read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 4:
            raise BenchError(f"garbled line in {path}: {line!r}")
        times.append(float(fields[2]))
        values.append(float(fields[3]))
    if not times:
        raise BenchError(f"{path} is empty")
    return times, values


class Bench:
    def __init__(self, corner, netlist, workdir, seed=None):
        self.corner = corner
        self.header = HEADERS / f"{corner}.spice"
        self.temp = CORNERS[corner]
        self.vdd = header_vdd(self.header)
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve() / (corner if seed is None else f"{corner}_seed{seed}")
        self.seed = seed
        self.template = DECK.read_text()
        self.count = 0

    def run(self, fb_first=3e-9, fb_second=0.6e-9, run_first=0.4e-9, run_second=0.4e-9, wave=False,
            restart=True):
        # ngspice now and then stops with "timestep too small" where a source breakpoint
        # falls within rounding of another, so the fb edge is moved by 1e-18 s and run once more
        for attempt in range(2):
            self.count += 1
            tag = f"run{self.count:03d}"
            params = {"tref": TREF, "fb_first": fb_first, "fb_second": fb_second + attempt * 1e-18,
                      "run_first": run_first, "run_second": run_second}
            wave_file = f"{tag}.wave" if wave else None
            text = make_deck(self.template, self.netlist, self.header, self.temp, params, self.seed, wave_file)
            try:
                log = run_deck(text, self.workdir, tag)
                break
            except TimestepError:
                if attempt:
                    raise
        names = MEASURES + (RESTART_MEASURES if restart else [])
        result = parse_measures(log, names)
        result["fb_second"] = params["fb_second"]
        result["late"] = logic_level(result["bb_second"], self.vdd)
        result["fb_minus_replica"] = result["t_fb2"] - result["t_replica2"]
        if wave:
            result["wave"] = self.workdir / wave_file
        return result

    def decide(self, fb_second, precondition, wave=False):
        result = self.run(fb_first=PRECONDITION[precondition], fb_second=fb_second, wave=wave)
        expected = 1 if precondition == "late" else 0
        if logic_level(result["bb_first"], self.vdd) != expected:
            raise BenchError(f"precondition {precondition} did not set bb_late to {expected}")
        return result

    def threshold(self, precondition, resolution=1e-12):
        probe = self.decide(0.6e-9, precondition)
        guess = 0.6e-9 - probe["fb_minus_replica"]
        runs = {}

        def decide(delay):
            runs[delay] = self.decide(delay, precondition)
            return runs[delay]["late"]

        low, high, at_low, at_high = bisect(decide, guess - 150e-12, guess + 150e-12, resolution)
        offset = 0.5 * (runs[low]["fb_minus_replica"] + runs[high]["fb_minus_replica"])
        pin = 0.5 * (runs[low]["t_fb2"] + runs[high]["t_fb2"]) - runs[high]["t_ref2"]
        return {"low": low, "high": high, "late_above": at_high == 1, "offset": offset,
                "pin_delay": pin, "run": runs[high]}

    def metastability(self, low, high, precondition="early", steps=20, limit=1e-9):
        """Continue the bisection far below 1 ps, then fit resolution time against distance."""
        runs = {}

        def decide(delay):
            runs[delay] = self.decide(delay, precondition, wave=True)
            return runs[delay]["late"]

        low, high, _, _ = bisect(decide, low, high, (high - low) / 2 ** steps, max_steps=steps + 2)
        threshold = 0.5 * (low + high)
        distances, resolutions, inconsistent = [], [], 0
        for delay, result in sorted(runs.items()):
            times, values = load_wave(result["wave"])
            start = result["t_fb2"]
            settled = resolution_time(times, values, start, start + 4e-9, self.vdd)
            master_late = values[max(k for k, t in enumerate(times) if t <= start + 4e-9)] < self.vdd / 2
            if master_late != bool(result["late"]):
                inconsistent += 1
            distance = abs(result["fb_second"] - threshold)
            if distance > 0 and settled > 0:
                distances.append(distance)
                resolutions.append(settled)
        tau, width = fit_window(distances, resolutions, limit)
        return {"tau": tau, "width": width, "closest": min(distances),
                "slowest": max(resolutions), "inconsistent": inconsistent}

    def restart(self, arrivals=(0.3e-9, 0.45e-9, 0.6e-9)):
        """run_local must follow run_in one reference edge later, for run_in changes after the edge."""
        checks = []
        for arrival in arrivals:
            result = self.run(run_first=arrival, run_second=arrival)
            levels = [logic_level(result[k], self.vdd)
                      for k in ("run_after0", "run_before1", "run_after1", "run_after2")]
            checks.append((result["t_run_in"] - result["t_ref0"], levels == [0, 0, 1, 0], result))
        return checks

    def latest_fb(self, resolution=5e-12):
        """Latest fb edge after the reference rising edge that is still reported late in the same cycle."""
        runs = {}

        def reported(delay):
            runs[delay] = self.decide(delay, "early")
            return runs[delay]["late"]

        low, high, at_low, _ = bisect(reported, 5e-9, 10.5e-9, resolution)
        if at_low != 1:
            raise BenchError("an fb edge 5 ns late was not reported late")
        result = runs[low]
        return result["t_fb2"] - result["t_ref2"]

    def hold_limit(self, resolution=2e-12):
        runs = {}

        def same_edge(arrival):
            runs[arrival] = self.run(run_first=arrival, run_second=0.4e-9, restart=False)
            return logic_level(runs[arrival]["run_after0"], self.vdd)

        low, high, _, _ = bisect(same_edge, -0.4e-9, 0.3e-9, resolution)
        result = runs[high]
        return result["t_run_in"] - result["t_ref0"]


def report(name, value, unit=""):
    print(f"{name} = {value:.4g}{(' ' + unit) if unit else ''}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--workdir", default="/tmp/work_detector/bench")
    parser.add_argument("--seed", type=int, help="mismatch on, with this seed")
    parser.add_argument("--parts", nargs="*", default=["offset", "late", "restart", "metastability", "latest"],
                        choices=["offset", "late", "restart", "metastability", "latest"])
    args = parser.parse_args(argv)
    bench = Bench(args.corner, args.netlist, args.workdir, args.seed)

    if {"offset", "late", "metastability"} & set(args.parts):
        early = bench.threshold("early")
        report("offset_early_ps", early["offset"] * 1e12, "ps")
        report("threshold_fb_after_ref_pin_ps", early["pin_delay"] * 1e12, "ps")
        run = early["run"]
        report("replica_delay_ps", (run["t_replica2"] - run["t_ref2"]) * 1e12, "ps")
        report("buffer_delay_ps", (run["t_buffer2"] - run["t_ref2"]) * 1e12, "ps")
        report("power_uw", -run["supply"] * bench.vdd * 1e6, "uW")
        report("ref_input_ff", run["q_ref"] / bench.vdd * 1e15, "fF")
        report("fb_input_ff", run["q_fb"] / bench.vdd * 1e15, "fF")

    if "late" in args.parts:
        late = bench.threshold("late")
        report("offset_late_ps", late["offset"] * 1e12, "ps")
        report("hysteresis_ps", (late["offset"] - early["offset"]) * 1e12, "ps")

    if "restart" in args.parts:
        for number, (arrival, ok, result) in enumerate(bench.restart()):
            report(f"run_in_after_ref_{number}_ps", arrival * 1e12, "ps")
            report(f"restart_ok_{number}", int(ok))
        report("clock_to_run_local_ps", (result["t_run_local"] - result["t_ref1"]) * 1e12, "ps")
        report("replica_run_minus_run_local_ps", (result["t_replica_run"] - result["t_run_local"]) * 1e12, "ps")
        limit = bench.hold_limit()
        report("hold_limit_ps", limit * 1e12, "ps")
        report("hold_margin_ps", (0.3e-9 - limit) * 1e12, "ps")

    if "latest" in args.parts:
        report("latest_fb_reported_ps", bench.latest_fb() * 1e12, "ps")

    if "metastability" in args.parts:
        meta = bench.metastability(early["low"], early["high"])
        report("regeneration_tau_ps", meta["tau"] * 1e12, "ps")
        report("metastable_window_1ns_s", meta["width"], "s")
        report("closest_simulated_s", meta["closest"], "s")
        report("slowest_resolution_ps", meta["slowest"] * 1e12, "ps")
        report("inconsistent_decisions", meta["inconsistent"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
