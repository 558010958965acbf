import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.measure import MeasureError, crossings

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the sign-off tool's ngspice settings, for runs outside it
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

BANDS = 32
FINES = 256
BAND_PINS = tuple(f"band{bit}" for bit in range(4, -1, -1))
FINE_PINS = tuple(f"fine{bit}" for bit in range(7, -1, -1))
CODE_PINS = BAND_PINS + FINE_PINS
CELLS = ("bias", "dco", "divider", "counter", "buffer")
RING_NODES = ("n1", "n2", "n3")
STARVING_NETS = ("vbp", "vbn")

TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0
FINE_LAW_BANDS = (0, 16, 31)
FINE_LAW_CODES = (0, 64, 128, 192, 255)
TABLE_FINE = 128

LOAD_RATIO = 16
CLOCK_ROOT = 150e-15
CODE_EDGE = 50e-12
RUN_DELAY = 0.3e-9

STEPS_PER_CYCLE = 50
MEASURED_CYCLES = 3
SETTLE_TOLERANCE = 1e-2


class BlockError(RuntimeError):
    pass


# netlist

def subcircuits(text):
    """Ports of each .subckt in a netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def check_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"netlist {path}: {error}") from None
    found = subcircuits(text)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BlockError(f"{path} lacks the subcircuits {', '.join(missing)}")
    ports = found["dco"]
    absent = [pin for pin in ("run", "ibias", "out") + CODE_PINS if pin not in ports]
    if absent:
        raise BlockError(f"dco in {path} has no pins {', '.join(absent)}")
    return found


def code_bits(band, fine):
    if not (0 <= band < BANDS and 0 <= fine < FINES):
        raise BlockError(f"code out of range: band {band}, fine {fine}")
    bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
    bits += [(fine >> bit) & 1 for bit in range(7, -1, -1)]
    return dict(zip(CODE_PINS, bits))


def dco_instance(found):
    """The dco instance card, its pins in the subcircuit's own order."""
    named = {"vdd": "vdd", "vss": "0", "run": "run", "ibias": "ibias", "out": "out"}
    named.update({pin: pin for pin in CODE_PINS})
    ports = found["dco"]
    unknown = [port for port in ports if port not in named]
    if unknown:
        raise BlockError(f"dco has pins that no bench drives: {', '.join(unknown)}")
    return "xdut " + " ".join(named[port] for port in ports) + " dco"


def load_cards(vdd, full=True):
    """The output buffer and its clock root on the DCO output, and with full the divider and
    counter too, as the top level connects them."""
    lines = ["xbuffer vdd 0 out clk_out buffer", f"cclock_root clk_out 0 {CLOCK_ROOT:g}"]
    if not full:
        return lines
    ratio_bits = [(LOAD_RATIO >> bit) & 1 for bit in range(5, -1, -1)]
    lines += ["xdivider vdd 0 out run " + " ".join(f"ratio{bit}" for bit in range(5, -1, -1)) + " fb divider",
              "xcounter vdd 0 out gate clear " + " ".join(f"q{bit}" for bit in range(8, -1, -1)) + " counter"]
    for bit, value in zip(range(5, -1, -1), ratio_bits):
        lines.append(f"vratio{bit} ratio{bit}_n 0 {0 if value else vdd:g}")
        lines.append(f"xiratio{bit} ratio{bit}_n 0 0 vdd vdd ratio{bit} sky130_fd_sc_hd__inv_2")
    for pin in ("gate", "clear"):
        lines.append(f"v{pin} {pin}_n 0 {vdd:g}")
        lines.append(f"xi{pin} {pin}_n 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def code_sources(schedule, vdd):
    """Kit inverters on every code pin, their inputs stepped at each schedule time.

    schedule is a list of (time, band, fine), the first at time 0.
    """
    lines = []
    levels = {pin: [] for pin in CODE_PINS}
    for start, band, fine in schedule:
        for pin, bit in code_bits(band, fine).items():
            level = 0.0 if bit else vdd
            points = levels[pin]
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points.append((start, points[-1][1]))
                points.append((start + CODE_EDGE, level))
    for pin in CODE_PINS:
        lines.append(f"vcode_{pin} {pin}_n 0 {pwl(levels[pin])}")
        lines.append(f"xi_{pin} {pin}_n 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2")
    return lines


def deck_head(title, header, netlist, temp_c, vdd, found):
    return [
        title,
        f".include {Path(header).resolve()}",
        f".temp {temp_c:g}",
        f".include {KIT_CELLS}",
        f".include {Path(netlist).resolve()}",
        "",
        f"vsup vdd 0 {vdd:g}",
        "xbias vdd 0 ibias bias",
        dco_instance(found),
    ]


def run_source(vdd):
    return [f"vrun run_n 0 pwl(0 {vdd:g} {RUN_DELAY:g} {vdd:g} {RUN_DELAY + CODE_EDGE:g} 0)",
            "xirun run_n 0 0 vdd vdd run sky130_fd_sc_hd__inv_2"]


# ngspice

class Runner:
    """Runs decks, one ngspice process each, and adds up their CPU time."""

    def __init__(self, workdir):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.lock = threading.Lock()
        self.environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in self.environment:
            init = self.workdir / "spiceinit"
            init.mkdir(exist_ok=True)
            (init / ".spiceinit").write_text(SPICEINIT)
            self.environment["SPICE_USERINIT_DIR"] = str(init)

    def run(self, name, text, part):
        if shutil.which("ngspice") is None:
            raise BlockError("ngspice is not installed")
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.spice"
        deck.write_text(text)
        log = folder / f"{name}.log"
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=self.environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        with self.lock:
            self.cpu[part] = self.cpu.get(part, 0.0) + usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise BlockError(f"ngspice exited with {process.returncode}, see {log}")
        check_log(text, log)
        return folder, text


LOG_ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|too (few|many) parameters for subcircuit",
                        re.IGNORECASE | re.MULTILINE)


def check_log(text, name="log"):
    found = LOG_ERRORS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BlockError(f"{name}: {line.strip()}")


def analysis_temperatures(text):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def check_temperature(text, temp_c, name="log"):
    seen = analysis_temperatures(text)
    if not seen:
        raise BlockError(f"{name}: no analysis temperature in the log")
    wrong = [value for value in seen if abs(value - temp_c) > 1e-6]
    if wrong:
        raise BlockError(f"{name}: ran at {wrong[0]:g} C, not {temp_c:g} C")


def read_columns(path, names):
    """wrdata text of one scale and the named vectors (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if len(header) != data.shape[1] or data.shape[0] < 2:
        raise BlockError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: holds a value that is not a number")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise BlockError(f"{path}: no column for {', '.join(missing)}")
    return data[:, 0], {name: columns[name.lower()] for name in names}


# waveform arithmetic

def rising_edges(time, value, level):
    try:
        return crossings(time, value, level)
    except MeasureError as error:
        raise BlockError(f"waveform: {error}") from None


def window_frequency(time, value, level, start, stop, cycles=MEASURED_CYCLES,
                     steps=STEPS_PER_CYCLE, tolerance=SETTLE_TOLERANCE):
    """Frequency over the whole cycles between start and stop.

    Raises when fewer than cycles fit, when a cycle has fewer than steps time points, or
    when the first and second half of the window differ by more than tolerance.
    """
    edges = rising_edges(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < cycles + 1:
        raise BlockError(f"{edges.size} rising edges between {start:.4g} and {stop:.4g} s, "
                         f"{cycles + 1} needed")
    points = np.count_nonzero((np.asarray(time) >= edges[0]) & (np.asarray(time) < edges[-1]))
    count = edges.size - 1
    if points < steps * count:
        raise BlockError(f"{points / count:.1f} time steps a cycle, {steps} needed")
    half = count // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[-1 - half]) / half
    if abs(first - second) > tolerance * second:
        raise BlockError(f"period moved by {abs(first / second - 1):.2%} inside the window, not settled")
    return count / (edges[-1] - edges[0])


# dco table

class PeriodLaw:
    """Rough period against the codes, for run lengths and time steps.

    The period grows linearly with band (capacitance) and as 1 / (fine + offset) with the
    fine code (current). Refitted from each run, so only the first run of a chain relies
    on the starting values.
    """

    def __init__(self, fastest=0.75e-9, slope=0.08, offset=700.0):
        self.fastest = fastest
        self.slope = slope
        self.offset = offset

    def period(self, band, fine):
        return self.fastest * (1 + self.slope * band) * (FINES - 1 + self.offset) / (fine + self.offset)

    def fit(self, periods):
        by_band = {}
        for (band, fine), period in periods.items():
            by_band.setdefault(band, {})[fine] = period
        laws = [fines for fines in by_band.values() if len(fines) >= 3]
        if laws:
            fines = max(laws, key=len)
            codes = np.array(sorted(fines), dtype=float)
            slope, intercept = np.polyfit(codes, [1 / fines[code] for code in codes], 1)
            if slope > 0 and intercept > 0:
                self.offset = float(intercept / slope)
        bands, values = [], []
        for (band, fine), period in periods.items():
            bands.append(band)
            values.append(period * (fine + self.offset) / (FINES - 1 + self.offset))
        bands = np.array(bands, dtype=float)
        values = np.array(values)
        if np.ptp(bands) >= 3:
            slope, intercept = np.polyfit(bands, values, 1)
            if intercept > 0 and slope > 0:
                self.fastest, self.slope = float(intercept), float(slope / intercept)
                return
        self.fastest = float(np.median(values / (1 + self.slope * bands)))


TABLE_GROUPS = ((0, 4), (5, 10), (11, 17), (18, 24), (25, 31))
START_SETTLE = 14e-9
FINE_SETTLE = 10e-9
BAND_SETTLE_CYCLES = 2
MARGIN = 1.15

# the first run of a chain is timed by a short run of the fastest code, which is
# long enough for a period but not for the start to settle
PROBE_SKIP = 3e-9
PROBE_STOP = 8e-9
PROBE_STEP = 8e-12
LOAD_CHECK_POINTS = ((0, TABLE_FINE), (4, TABLE_FINE))
LOAD_TOLERANCE = 3e-3


def group_points(low, high):
    """The group's bands at fine 128, then its fine-law band at the other codes.

    The fine-law band comes last among the bands, so that the fine code changes only
    inside it; each fine change costs a slow settling of vbp and vbn.
    """
    law_bands = [band for band in FINE_LAW_BANDS if low <= band <= high]
    bands = [band for band in range(low, high + 1) if band not in law_bands]
    if law_bands and law_bands[0] == low:
        bands = bands[::-1]
    points = [(band, TABLE_FINE) for band in bands + law_bands]
    above = sorted(fine for fine in FINE_LAW_CODES if fine > TABLE_FINE)
    below = sorted((fine for fine in FINE_LAW_CODES if fine < TABLE_FINE), reverse=True)
    for band in law_bands:
        points += [(band, fine) for fine in above + below]
    return points


def table_schedule(points, law, margin, settle_scale=1.0):
    """Windows (band, fine, start, measured_from, stop) and the time step for one run."""
    windows = []
    time = 0.0
    previous = None
    for band, fine in points:
        period = law.period(band, fine) * margin
        if previous is None:
            settle = START_SETTLE
        elif fine != previous[1]:
            settle = FINE_SETTLE + BAND_SETTLE_CYCLES * period
        else:
            settle = BAND_SETTLE_CYCLES * period
        settle *= settle_scale
        measured_from = time + settle
        stop = measured_from + (MEASURED_CYCLES + 1) * period
        windows.append((band, fine, time, measured_from, stop))
        time = stop
        previous = (band, fine)
    step = min(law.period(band, fine) for band, fine in points) / (STEPS_PER_CYCLE * margin)
    return windows, step


def table_deck(header, netlist, found, vdd, temp_c, windows, step, wave, full_load=False):
    schedule = [(start, band, fine) for band, fine, start, _, _ in windows]
    lines = deck_head(f"dco table at {temp_c:g} C", header, netlist, temp_c, vdd, found)
    lines += run_source(vdd) + code_sources(schedule, vdd)
    lines += ["", "* loads on the output"] + load_cards(vdd, full_load)
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {windows[-1][4]:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(out)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def window_periods(time, value, level, windows):
    """Measured frequency of each window, and a rough period where the checks failed."""
    measured, rough, failed = {}, {}, {}
    edges = rising_edges(time, value, level)
    for band, fine, start, measured_from, stop in windows:
        try:
            measured[(band, fine)] = window_frequency(time, value, level, measured_from, stop)
        except BlockError as error:
            failed[(band, fine)] = str(error)
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size >= 3:
                rough[(band, fine)] = float(np.mean(np.diff(inside[1:])))
    return measured, rough, failed


def table_run(runner, name, header, netlist, found, vdd, temp_c, points, law, margin):
    """One group of points at one temperature; reruns once with a refitted law if a check failed."""
    settle_scale = 1.0
    for attempt in range(2):
        windows, step = table_schedule(points, law, margin, settle_scale)
        run_name = name if attempt == 0 else f"{name}_again"
        folder, text = runner.run(run_name, table_deck(header, netlist, found, vdd, temp_c, windows, step,
                                                       "wave.txt"), "dco_table")
        check_temperature(text, temp_c, run_name)
        time, columns = read_columns(folder / "wave.txt", ["v(out)"])
        measured, rough, failed = window_periods(time, columns["v(out)"], vdd / 2, windows)
        known = {point: 1 / hz for point, hz in measured.items()} | rough
        if known:
            law.fit(known)
        if not failed:
            return measured
        point, reason = next(iter(failed.items()))
        print(f"model.blocks: {run_name}, band {point[0]} fine {point[1]}: {reason}; run again",
              file=sys.stderr)
        margin = MARGIN
        if any("not settled" in reason for reason in failed.values()):
            settle_scale = 2.0
    point, reason = next(iter(failed.items()))
    raise BlockError(f"dco table at {temp_c:g} C, band {point[0]} fine {point[1]}: {reason}")


def table_temperatures(temp_c):
    return sorted({TEMPERATURE_LOW, float(temp_c), TEMPERATURE_HIGH})


def probe_period(runner, header, netlist, found, vdd, temperature):
    """Rough period of the fastest code, from a short run at a fine fixed step."""
    windows = [(0, FINES - 1, 0.0, PROBE_SKIP, PROBE_STOP)]
    name = f"probe_{temperature:g}C"
    folder, text = runner.run(name, table_deck(header, netlist, found, vdd, temperature, windows, PROBE_STEP,
                                               "wave.txt"), "dco_table")
    check_temperature(text, temperature, name)
    time, columns = read_columns(folder / "wave.txt", ["v(out)"])
    edges = rising_edges(time, columns["v(out)"], vdd / 2)
    edges = edges[edges >= PROBE_SKIP]
    if edges.size < 3:
        raise BlockError(f"{name}: {edges.size} rising edges after {PROBE_SKIP:g} s, the DCO does not run")
    return float(np.mean(np.diff(edges)))


def table_chain(runner, header, netlist, found, vdd, temperature):
    """Every table point at one temperature, group by group, each run timed by the one before."""
    law = PeriodLaw(fastest=probe_period(runner, header, netlist, found, vdd, temperature))
    results = {}
    for low, high in TABLE_GROUPS:
        name = f"table_{temperature:g}C_bands{low}to{high}"
        results.update(table_run(runner, name, header, netlist, found, vdd, temperature,
                                 group_points(low, high), law, MARGIN))
    return [{"band": band, "fine": fine, "temp_c": float(temperature), "hz": float(hz)}
            for (band, fine), hz in sorted(results.items())]


def load_difference(records, checked, temp_c):
    """Largest relative difference of the full-load frequencies from the table's."""
    at = {(record["band"], record["fine"]): record["hz"] for record in records if record["temp_c"] == temp_c}
    try:
        return max(abs(hz / at[point] - 1) for point, hz in checked.items())
    except KeyError as error:
        raise BlockError(f"no table record at {error} for the load check") from None
    except ValueError:
        raise BlockError("the load check measured no point") from None


def load_check(runner, header, netlist, found, vdd, temp_c, records):
    """Frequencies with the divider and counter on the output as well, against the table.

    The table runs carry the output buffer alone, because the divider and counter cost
    four times the CPU of the rest and, behind the DCO's own output stages, move the ring
    by less than a hundredth of a fine LSB. This run keeps that true for each netlist.
    """
    law = PeriodLaw(fastest=1 / max(record["hz"] for record in records if record["temp_c"] == temp_c))
    windows, step = table_schedule(list(LOAD_CHECK_POINTS), law, MARGIN)
    name = "load_check"
    folder, text = runner.run(name, table_deck(header, netlist, found, vdd, temp_c, windows, step, "wave.txt",
                                               full_load=True), "load_check")
    check_temperature(text, float(temp_c), name)
    time, columns = read_columns(folder / "wave.txt", ["v(out)"])
    measured, _, failed = window_periods(time, columns["v(out)"], vdd / 2, windows)
    if failed:
        point, reason = next(iter(failed.items()))
        raise BlockError(f"load check, band {point[0]} fine {point[1]}: {reason}")
    difference = load_difference(records, measured, float(temp_c))
    print(f"model.blocks: divider and counter move the DCO by {difference:.3%} at most", file=sys.stderr)
    if difference > LOAD_TOLERANCE:
        raise BlockError(f"the divider and counter move the DCO by {difference:.3%}, over {LOAD_TOLERANCE:.1%}; "
                         f"the table must carry them")
    return difference


def table_frequency(records, band, fine, temp_c):
    """Frequency at a code of a band whose fine law was measured, linear in fine code."""
    points = sorted((record["fine"], record["hz"]) for record in records
                    if record["band"] == band and record["temp_c"] == temp_c)
    if len(points) < 2:
        raise BlockError(f"no fine law measured at band {band}, {temp_c:g} C")
    codes, values = zip(*points)
    return float(np.interp(fine, codes, values))


def table_frequency_any(records, band, fine, temp_c):
    """Frequency at any band: its fine-128 point shaped by the nearest measured fine law."""
    at = {(record["band"], record["fine"]): record["hz"] for record in records if record["temp_c"] == temp_c}
    laws = sorted({law for law, code in at if code != TABLE_FINE})
    if (band, TABLE_FINE) not in at or not laws:
        raise BlockError(f"band {band} is not in the table at {temp_c:g} C")
    nearest = min(laws, key=lambda law: abs(law - band))
    shape = table_frequency(records, nearest, fine, temp_c) / table_frequency(records, nearest, TABLE_FINE, temp_c)
    return at[(band, TABLE_FINE)] * shape


def nearest_code(records, band, temp_c, target_hz):
    """Fine code of a fine-law band whose interpolated frequency is nearest target_hz."""
    errors = [abs(table_frequency(records, band, fine, temp_c) - target_hz) for fine in range(FINES)]
    return int(np.argmin(errors))



# phase noise

CARRIER_HZ = 800e6
KICKS_PER_NODE = 10
KICK_SPACING = 3
KICK_GUARD = 1.5
KICK_CHARGE = 2e-15
KICK_WIDTH = 1 / 25
BASE_CYCLES = 6
ISF_STEPS_PER_CYCLE = 60
# a few millivolts on the 1:1 vbn diode; 1 uA moved it by 0.2 mV, inside the window's scatter
INJECTED = 20e-6
NOISE_FREQUENCIES = (1e5, 3e7, 5)


def netlist_devices(text, cell):
    """Instance name and nodes of every kit device in one subcircuit."""
    body, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            if line.startswith("+") and body:
                body[-1] += " " + line[1:]
            else:
                body.append(line)
    devices = {}
    for line in body:
        words = line.lower().split()
        if words[0][0] != "x":
            continue
        model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is not None:
            devices[words[0]] = (words[model], words[1:model])
    return devices


def ring_devices(text):
    """FETs whose channel reaches a ring node without passing a supply."""
    devices = {name: nodes for name, (model, nodes) in netlist_devices(text, "dco").items() if "fet" in model}
    missing = [node for node in RING_NODES if not any(node in nodes for nodes in devices.values())]
    if missing:
        raise BlockError(f"dco has no ring nodes {', '.join(missing)}")
    reached, found, queue = set(RING_NODES), set(), list(RING_NODES)
    while queue:
        node = queue.pop()
        for name, nodes in devices.items():
            if len(nodes) < 3 or name in found or node not in (nodes[0], nodes[2]):
                continue
            found.add(name)
            other = nodes[2] if nodes[0] == node else nodes[0]
            if other not in ("vdd", "vss") + STARVING_NETS and other not in reached:
                reached.add(other)
                queue.append(other)
    return found


def kick_source(name, node, kicks, charge, width):
    """Triangular current pulses into node, charge each, centred on kicks."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in sorted(kicks):
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return f"{name} 0 {node} {pwl(points)}"


def step_source(name, node, windows, current):
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + CODE_EDGE, current), (stop, current), (stop + CODE_EDGE, 0.0)]
    return f"{name} 0 {node} {pwl(points)}"


def isf_plan(period):
    """Base window, kick times of each ring node, and the two bias injections.

    The kicked run stops after the kicks. The unkicked run goes on through a second base
    window into the injections, so that each injection is compared with the cycles just
    before it.
    """
    base = (START_SETTLE, START_SETTLE + BASE_CYCLES * period)
    time = base[1] + period
    kicks = {node: [] for node in RING_NODES}
    for index in range(KICKS_PER_NODE):
        for node in RING_NODES:
            phase = (index + 0.5 * RING_NODES.index(node) / len(RING_NODES)) / KICKS_PER_NODE
            kicks[node].append(time + phase * period)
            time += KICK_SPACING * period
    time += KICK_SPACING * period
    kicked_stop = time
    second_base = (time, time + BASE_CYCLES * period)
    time = second_base[1]
    injections = []
    for _ in STARVING_NETS:
        settle = time + FINE_SETTLE + BAND_SETTLE_CYCLES * period
        stop = settle + (MEASURED_CYCLES + 2) * period
        injections.append((time, settle, stop))
        time = stop
    return {"base": base, "kicks": kicks, "kicked_stop": kicked_stop, "second_base": second_base,
            "injections": injections}


def isf_deck(header, netlist, found, vdd, temp_c, band, fine, period, plan, kicked, wave):
    """The kicked run, or the unkicked one with the same source corners and the injections."""
    step = period / ISF_STEPS_PER_CYCLE
    what = "kicked" if kicked else "unkicked"
    lines = deck_head(f"dco impulse sensitivity, {what}, band {band} fine {fine}", header, netlist, temp_c,
                      vdd, found)
    lines += run_source(vdd) + code_sources([(0.0, band, fine)], vdd)
    lines += ["", "* output buffer on the output"] + load_cards(vdd, full=False)

    # the unkicked run keeps the kick sources at zero, so both runs break at the same times
    lines += ["", "* charge kicks and bias injections"]
    for node in RING_NODES:
        lines.append(kick_source(f"ikick_{node}", f"xdut.{node}", plan["kicks"][node],
                                 KICK_CHARGE if kicked else 0.0, KICK_WIDTH * period))
    stop = plan["kicked_stop"]
    if not kicked:
        for net, (start, _, end) in zip(STARVING_NETS, plan["injections"]):
            lines.append(step_source(f"iinject_{net}", f"xdut.{net}", [(start, end)], INJECTED))
        stop = plan["injections"][-1][2]
    probes = [f"v(xdut.{node})" for node in RING_NODES + STARVING_NETS]
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def phase_steps(times, offsets, kicks, guard):
    """Step in edge offset at each kick, by one least-squares fit of a staircase.

    offsets are the kicked run's edges less the unkicked run's, at times. Offsets within
    guard seconds after a kick are left out, because the kicked transition has not yet
    settled its amplitude.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if times.size < 3 or times.shape != offsets.shape:
        raise BlockError("too few edges for the phase fit")
    near = np.zeros(times.size, dtype=bool)
    for kick in kicks:
        near |= (times > kick) & (times < kick + guard)
    matrix = np.column_stack([np.ones(times.size)] + [(times > kick).astype(float) for kick in kicks])[~near]
    after = matrix[:, 1:]
    if np.any(after.sum(axis=0) == 0) or np.any(after.sum(axis=0) == after.shape[0]):
        raise BlockError("a kick has no fitted edge before or after it")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BlockError("phase fit is singular: two kicks with no edge between them")
    solution, *_ = np.linalg.lstsq(matrix, offsets[~near], rcond=None)
    return solution[1:]


def isf_points(reference, kicked, kicks, charge, guard_cycles=KICK_GUARD):
    """(phase in cycles after the kicked run's last edge, rad per coulomb) of each kick.

    reference holds the unkicked edges over the kicks, and each is matched with the
    nearest kicked edge. A kick that makes the edges come earlier advances the phase, so
    its sensitivity is positive.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 3 or kicked.size < 2:
        raise BlockError("too few edges for the impulse sensitivity")
    period = float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[index] - reference) < np.abs(kicked[index - 1] - reference),
                       kicked[index], kicked[index - 1])
    offsets = nearest - reference
    if np.abs(offsets).max() > period / 4:
        raise BlockError("the kicked run moved by more than a quarter cycle, edges no longer match")
    steps = phase_steps(reference, offsets, kicks, guard_cycles * period)
    points = []
    for kick, step in zip(np.sort(kicks), steps):
        before = kicked[kicked <= kick]
        if before.size == 0:
            raise BlockError("a kick came before the first edge")
        phase = ((kick - before[-1]) / period) % 1.0
        points.append((phase, -2 * math.pi * step / period / charge))
    return period, sorted(points)


def periodic_interpolation(points, phases):
    """Linear interpolation of (phase, value) points on a circle of one cycle."""
    known = sorted(points)
    x = np.array([phase for phase, _ in known])
    y = np.array([value for _, value in known])
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(phases, dtype=float) % 1.0, x, y)


def fit_noise(frequencies, density):
    """White and flicker parts (w, k) of a power density w + k / f, fitted on relative error."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.size < 3 or frequencies.shape != density.shape:
        raise BlockError("a noise fit needs three or more frequencies")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise BlockError("noise density holds a negative value or one that is not a number")
    if not np.any(density > 0):
        return 0.0, 0.0
    weight = 1 / np.maximum(density, density.max() * 1e-12)
    matrix = np.column_stack([np.ones_like(frequencies), 1 / frequencies]) * weight[:, None]
    target = density * weight
    white, flicker = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if white >= 0 and flicker >= 0:
        return float(white), float(flicker)

    # one part is not resolved in the band: fit the other alone
    alone = [np.linalg.lstsq(matrix[:, [column]], target, rcond=None)[0][0] for column in (0, 1)]
    errors = [np.sum((matrix[:, column] * max(alone[column], 0.0) - target) ** 2) for column in (0, 1)]
    if errors[0] <= errors[1]:
        return max(float(alone[0]), 0.0), 0.0
    return 0.0, max(float(alone[1]), 0.0)


def read_raw(path):
    """Vectors of an ngspice ascii raw file of real values."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BlockError(f"{path}: not an ngspice ascii raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if len(words) == 2 and len(numbers) % count == 0:
            words = words[1:]
        numbers += words
    try:
        data = np.array(numbers, dtype=float)
    except ValueError:
        raise BlockError(f"{path}: garbled number") from None
    if data.size != count * points:
        raise BlockError(f"{path}: {data.size} values, {count * points} expected")
    data = data.reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def device_densities(vectors):
    """Output power density of every device (its own total), keyed by instance path."""
    densities = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        parts = name[len("onoise") + 1:].split(".")
        if len(parts) < 3 or len(parts[0]) != 1 or not parts[-1].startswith(parts[0]):
            continue
        device = ".".join(parts[1:-1])
        densities[device] = np.asarray(values, dtype=float) ** 2
    if not densities:
        raise BlockError("noise output holds no device contributions")
    return densities



BIAS_POINTS = 10


def carrier_code(records, temp_c, target_hz=CARRIER_HZ):
    """Band, fine code and frequency nearest target_hz, the fine code nearest mid-range."""
    best = None
    bands = sorted({record["band"] for record in records if record["temp_c"] == temp_c})
    for band in bands:
        hz = np.array([table_frequency_any(records, band, fine, temp_c) for fine in range(FINES)])
        fine = int(np.argmin(np.abs(hz - target_hz)))
        if 0 < fine < FINES - 1 and (best is None or abs(fine - TABLE_FINE) < abs(best[1] - TABLE_FINE)):
            best = (band, fine, float(hz[fine]))
    if best is None:
        raise BlockError(f"no band reaches {target_hz / 1e6:.0f} MHz at {temp_c:g} C")
    return best


def noise_deck(header, netlist, found, vdd, temp_c, band, fine, forced, proxy, prefix):
    """.noise runs at frozen points of the cycle (forced ring nodes), or of the starving bias.

    forced is a list of {node: volts}, one a bias point, and each point gets one run for
    the current into each forced node. proxy is (kp, kn) in Hz/V: the output is then the
    frequency deviation that vbp and vbn carry, with the ring stopped.
    """
    lines = deck_head(f"dco noise at band {band} fine {fine}", header, netlist, temp_c, vdd, found)
    lines += code_sources([(0.0, band, fine)], vdd)
    lines += [f"vrun run_n 0 {vdd if proxy else 0:g}", "xirun run_n 0 0 vdd vdd run sky130_fd_sc_hd__inv_2",
              "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1meg"]
    runs = []
    control = ["set num_threads=1", "set filetype=ascii"]
    first, last, points = NOISE_FREQUENCIES
    if proxy:
        kp, kn = proxy
        source_gate, sink_gate = (f"v(xdut.{net})" for net in STARVING_NETS)
        lines.append(f"bproxy proxy 0 v = {kp:.6e} * {source_gate} + {kn:.6e} * {sink_gate}")
        control += [f"noise v(proxy) vnoise_in dec {points} {first:g} {last:g} 1", "setplot noise1",
                    f"write {prefix}_proxy.raw"]
        runs.append((None, None, f"{prefix}_proxy.raw"))
    else:
        for node in RING_NODES:
            lines.append(f"vforce_{node} xdut.{node} 0 dc {forced[0][node]:.6f}")
            lines.append(f"hsense_{node} sense_{node} 0 vforce_{node} 1")
        plot = 1
        for index, point in enumerate(forced):
            control += [f"alter vforce_{node} dc = {point[node]:.6f}" for node in RING_NODES]
            for node in RING_NODES:
                name = f"{prefix}_{index}_{node}.raw"
                control += [f"noise v(sense_{node}) vnoise_in dec {points} {first:g} {last:g} 1",
                            f"setplot noise{plot}", f"write {name}"]
                runs.append((index, node, name))
                plot += 2
    lines += ["", ".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines), runs


def injection_gains(base, windows):
    """Hz per volt on vbp and vbn, from the base and two windows of (hz, vbp, vbn)."""
    deltas = np.array([[vbp - base[1], vbn - base[2]] for _, vbp, vbn in windows])
    shifts = np.array([hz - base[0] for hz, _, _ in windows])
    if abs(np.linalg.det(deltas)) < 1e-12 * np.abs(deltas).max() ** 2 or np.abs(deltas).max() == 0:
        raise BlockError("the bias injections moved vbp and vbn together, no gains")
    kp, kn = np.linalg.solve(deltas, shifts)
    return float(kp), float(kn)


def ring_noise(isf, densities, frequencies):
    """White (rad^2 Hz) and flicker (rad^2 Hz^2) terms of the ring devices.

    isf maps node to its sensitivity in rad/C at each bias point. densities maps
    (point, node) to {device: power density of the current into that node}. White noise
    adds up in power over the cycle, while each device's flicker noise is one slow
    process whose level follows its bias, so it enters through the cycle mean of the
    sensitivity times its own amplitude.
    """
    points = sorted({point for point, _ in densities})
    white = 0.0
    flicker = {}
    for (point, node), devices in densities.items():
        weight = isf[node][points.index(point)]
        for device, density in devices.items():
            w, k = fit_noise(frequencies, density)
            white += weight ** 2 * w / len(points)
            flicker[(device, node)] = flicker.get((device, node), 0.0) + weight * math.sqrt(k) / len(points)
    scale = 1 / (4 * math.pi ** 2)
    return white * scale, sum(value ** 2 for value in flicker.values()) * scale



def window_means(time, columns, start, stop):
    inside = (time >= start) & (time <= stop)
    return {name: float(np.mean(values[inside])) for name, values in columns.items()}


def phase_noise(runner, header, netlist, found, vdd, temp_c, records):
    """Free-running phase noise of each source group near the carrier, from the ISF and .noise."""
    band, fine, _ = carrier_code(records, float(temp_c))
    period = 1 / table_frequency_any(records, band, fine, float(temp_c))
    plan = isf_plan(period)
    probes = [f"v(xdut.{node})" for node in RING_NODES + STARVING_NETS]
    level = vdd / 2

    def run(kicked):
        name = "isf_kicked" if kicked else "isf_unkicked"
        text = isf_deck(header, netlist, found, vdd, temp_c, band, fine, period, plan, kicked, "wave.txt")
        folder, log = runner.run(name, text, "phase_noise")
        check_temperature(log, float(temp_c), name)
        return read_columns(folder / "wave.txt", probes)

    kicked_run = run(True)
    time, columns = run(False)
    reference = columns[probes[0]]

    # carrier and bias points from the unkicked cycles
    base = plan["base"]
    carrier = window_frequency(time, reference, level, base[0], base[1], cycles=BASE_CYCLES - 2)
    edges = rising_edges(time, reference, level)
    start = edges[(edges >= base[0]) & (edges <= base[1])][-2]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    forced = [{node: float(np.interp(start + phase / carrier, time, columns[f"v(xdut.{node})"]))
               for node in RING_NODES} for phase in phases]

    # impulse sensitivity of each ring node
    span = (base[0], plan["kicked_stop"])
    kicked_edges = rising_edges(kicked_run[0], kicked_run[1][probes[0]], level)
    unkicked_edges = edges[(edges >= span[0]) & (edges < span[1])]
    every = sorted(kick for node in RING_NODES for kick in plan["kicks"][node])
    _, points = isf_points(unkicked_edges, kicked_edges, every, KICK_CHARGE)
    by_kick = dict(zip(every, points))
    isf = {node: periodic_interpolation([by_kick[kick] for kick in plan["kicks"][node]], phases)
           for node in RING_NODES}

    # frequency per volt on the starving bias, each injection against the cycles before it
    nets = {net: columns[f"v(xdut.{net})"] for net in STARVING_NETS}
    second = plan["second_base"]
    means = window_means(time, nets, second[0], second[1])
    base_point = (window_frequency(time, reference, level, second[0], second[1], cycles=BASE_CYCLES - 2),
                  means[STARVING_NETS[0]], means[STARVING_NETS[1]])
    windows = []
    for _, settle, stop in plan["injections"]:
        means = window_means(time, nets, settle, stop)
        windows.append((window_frequency(time, reference, level, settle, stop),
                        means[STARVING_NETS[0]], means[STARVING_NETS[1]]))
    gains = injection_gains(base_point, windows)

    # device noise at the frozen points and on the bias
    netlist_text = Path(netlist).read_text()
    ring = {f"xdut.{name}" for name in ring_devices(netlist_text)}
    text, runs = noise_deck(header, netlist, found, vdd, temp_c, band, fine, forced, None, "ring")
    folder, log = runner.run("noise_ring", text, "phase_noise")
    check_temperature(log, float(temp_c), "noise_ring")
    densities = {}
    frequencies = None
    for point, node, name in runs:
        vectors = read_raw(folder / name)
        frequencies = vectors["frequency"]
        devices = device_densities(vectors)
        densities[(point, node)] = {device: value for device, value in devices.items() if device in ring}
        if not densities[(point, node)]:
            raise BlockError(f"{name}: no ring device in the noise output")
    ring_white, ring_flicker = ring_noise(isf, densities, frequencies)

    text, runs = noise_deck(header, netlist, found, vdd, temp_c, band, fine, None, gains, "bias")
    folder, log = runner.run("noise_bias", text, "phase_noise")
    check_temperature(log, float(temp_c), "noise_bias")
    vectors = read_raw(folder / runs[0][2])
    groups = {"starving": np.zeros_like(vectors["frequency"]), "bias": np.zeros_like(vectors["frequency"])}
    for device, density in device_densities(vectors).items():
        if device in ring:
            continue
        groups["bias" if device.startswith("xbias.") else "starving"] += density
    starving = fit_noise(vectors["frequency"], groups["starving"])
    bias = fit_noise(vectors["frequency"], groups["bias"])
    for name, fit in (("starving", starving), ("bias", bias)):
        model = fit[0] + fit[1] / vectors["frequency"]
        worst = np.max(np.abs(model / np.maximum(groups[name], 1e-300) - 1))
        print(f"model.blocks: {name} noise fit within {worst:.0%} from {NOISE_FREQUENCIES[0]:g} to "
              f"{vectors['frequency'][-1]:.3g} Hz", file=sys.stderr)

    sources = {
        "ring_thermal": {"white": ring_white, "flicker": 0.0},
        "ring_flicker": {"white": 0.0, "flicker": ring_flicker},
        "starving_thermal": {"white": starving[0], "flicker": 0.0},
        "starving_flicker": {"white": 0.0, "flicker": starving[1]},
        "bias": {"white": bias[0], "flicker": bias[1]},
    }
    shown = ", ".join(f"{node} {np.abs(isf[node]).max():.3g}" for node in RING_NODES)
    print(f"model.blocks: largest isf {shown} rad/C, {gains[0]:.4g} Hz/V on {STARVING_NETS[0]} and "
          f"{gains[1]:.4g} Hz/V on {STARVING_NETS[1]}", file=sys.stderr)
    return {"carrier_hz": float(carrier), "band": band, "fine": fine, "sources": sources}


# measurements of the other blocks

BLOCK_FUNCTIONS = {
    "restart_residual": ("benches/detector.py", "restart_residual"),
    "static_offset": ("benches/detector.py", "static_offset"),
    "counter": ("benches/blocks/counter.py", "highest_frequency"),
    "divider": ("benches/blocks/divider.py", "highest_frequency"),
}
RESTART_BANDS = (0, 16, 31)
RESTART_TARGETS = ((800e6, 16), (400e6, 8))


def block_function(key):
    """The named function of a block bench, or None while that bench does not have it yet."""
    import importlib.util

    relative, name = BLOCK_FUNCTIONS[key]
    path = ROOT / relative
    if not path.exists():
        return None
    module_name = "bench_" + relative.replace("/", "_").removesuffix(".py")
    module = sys.modules.get(module_name)
    if module is None:
        spec = importlib.util.spec_from_file_location(module_name, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[module_name] = module
        try:
            spec.loader.exec_module(module)
        except BaseException:
            del sys.modules[module_name]
            raise
    return getattr(module, name, None)


def restart_points(records, temp_c):
    """Band, fine code and ratio of each restart run, the codes from the table at temp_c."""
    points = []
    for band in RESTART_BANDS:
        for target, ratio in RESTART_TARGETS:
            points.append((band, nearest_code(records, band, temp_c, target), ratio))
    return points


# standalone runs

def standalone(corner, workdir):
    """Header and netlist for a run outside the sign-off tool."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, vdd = loop.standalone_header(corner, workdir)
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(loop.source_of(cell).read_text()
                                 for cell in ("bias", "dco", "divider", "counter", "detector", "buffer")))
    temp_c = float(re.search(r"^\.temp\s+(\S+)", header.read_text(), re.MULTILINE)[1])
    return header, netlist, vdd, temp_c


# the model's parameters

def measure(header, netlist, workdir, vdd, temp_c, corner, jobs=1, settling=False):
    """The loop model's parameters at one corner, from block simulations.

    With settling set, only what a noiseless run at the corner's own temperature needs:
    the table at that temperature and the detector's offset. The restart residual then
    comes from the caller, and counter, divider, load check and phase noise are left out.
    """
    import resource

    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    started = children()
    workdir = Path(workdir)
    found = check_netlist(netlist)
    runner = Runner(workdir)
    parameters = {"corner": corner, "vdd": float(vdd), "temp_c": float(temp_c)}
    notes = []

    def restart(band, fine, ratio, temperature, period):
        folder = workdir / f"restart_{temperature:g}C_b{band}_f{fine}_n{ratio}"
        folder.mkdir(parents=True, exist_ok=True)
        seconds = functions["restart_residual"](header, netlist, folder, vdd, band, fine, ratio, period,
                                                temp_c=temperature)
        return {"band": band, "fine": fine, "ratio": ratio, "temp_c": temperature, "seconds": float(seconds)}

    def restarts(temperature, records):
        return [pool.submit(restart, band, fine, ratio, temperature,
                            1 / table_frequency(records, band, fine, temperature))
                for band, fine, ratio in restart_points(records, temperature)]

    def call(key):
        folder = workdir / key
        folder.mkdir(parents=True, exist_ok=True)
        return functions[key](header, netlist, folder, vdd)

    functions = {key: block_function(key) for key in BLOCK_FUNCTIONS}
    for key, function in functions.items():
        if function is None:
            notes.append(f"{BLOCK_FUNCTIONS[key][0]} has no {BLOCK_FUNCTIONS[key][1]} yet")

    # every task runs one ngspice process at a time, so jobs bounds the processes
    temperatures = [float(temp_c)] if settling else table_temperatures(temp_c)
    other_keys = ("static_offset",) if settling else ("static_offset", "counter", "divider")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        # the corner's own chain first, since the restart runs and the noise wait on it
        chains = {temperature: pool.submit(table_chain, runner, header, netlist, found, vdd, temperature)
                  for temperature in sorted(temperatures, key=lambda t: t != float(temp_c))}
        others = {key: pool.submit(call, key) for key in other_keys if functions[key]}
        own = chains[float(temp_c)].result()

        checked = noise = None
        residuals = []
        if not settling:
            checked = pool.submit(load_check, runner, header, netlist, found, vdd, temp_c, own)
            noise = pool.submit(phase_noise, runner, header, netlist, found, vdd, temp_c, own)
            if functions["restart_residual"]:
                for temperature, chain in chains.items():
                    residuals += restarts(temperature, chain.result())
        parameters["dco"] = [record for temperature in sorted(chains) for record in chains[temperature].result()]
        if residuals:
            parameters["restart_residual"] = [future.result() for future in residuals]
        if "counter" in others:
            parameters["counter_max_hz"] = float(others["counter"].result())
        if "divider" in others:
            parameters["divider_max_hz"] = float(others["divider"].result())
        if "static_offset" in others:
            offset, window = others["static_offset"].result()
            parameters["detector_offset_s"], parameters["detector_window_s"] = float(offset), float(window)
        if noise is not None:
            parameters["phase_noise"] = noise.result()
            checked.result()

    total = children() - started
    own = dict(runner.cpu)
    own["other blocks"] = max(0.0, total - sum(own.values()))
    parameters["cpu_seconds"] = total
    for note in notes:
        print(f"model.blocks: {note}, its keys are left out", file=sys.stderr)
    for part, seconds in own.items():
        print(f"model.blocks: {part} took {seconds:.0f} s of CPU", file=sys.stderr)
    return parameters


def table_figures(records, temp_c):
    """Span, band steps, fine LSB and temperature coefficient at fine 128, from the table."""
    at = {(record["band"], record["fine"], record["temp_c"]): record["hz"] for record in records}
    temperatures = sorted({record["temp_c"] for record in records})
    try:
        fine128 = np.array([at[(band, TABLE_FINE, temp_c)] for band in range(BANDS)])
        spans = [(at[(BANDS - 1, 0, temperature)], at[(0, FINES - 1, temperature)]) for temperature in temperatures]
        steps = fine128[:-1] / fine128[1:] - 1
        lsb = [(at[(band, 192, temp_c)] - at[(band, 64, temp_c)]) / 128 / at[(band, TABLE_FINE, temp_c)]
               for band in FINE_LAW_BANDS]
        low, high = temperatures[0], temperatures[-1]
        drift = [(at[(band, TABLE_FINE, high)] - at[(band, TABLE_FINE, low)]) / (high - low)
                 / at[(band, TABLE_FINE, temp_c)] for band in range(BANDS)]
    except KeyError as error:
        raise BlockError(f"table has no record for {error}") from None
    return {
        "lowest_hz": min(low for low, _ in spans),
        "highest_hz": max(high for _, high in spans),
        "band_step": (float(steps.min()), float(steps.max())),
        "fine_lsb": (min(lsb), max(lsb)),
        "per_degree": (min(drift), max(drift)),
    }


def noise_at(phase_noise, offset_hz=1e6):
    """S_phi of each source at offset_hz, in rad^2/Hz."""
    return {name: source["white"] / offset_hz ** 2 + source["flicker"] / offset_hz ** 3
            for name, source in phase_noise["sources"].items()}


def main(argv=None):
    import argparse
    import json

    parser = argparse.ArgumentParser(description="block measurements for the loop model, outside the sign-off tool")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--output", default=None, help="JSON file of the parameters")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir or ROOT / "build" / "blocks" / args.corner)
    header, netlist, vdd, temp_c = standalone(args.corner, workdir)
    parameters = measure(header, netlist, workdir, vdd, temp_c, args.corner, jobs=args.jobs)
    text = json.dumps(parameters, indent=1) + "\n"
    Path(args.output or workdir / "parameters.json").write_text(text)
    figures = table_figures(parameters["dco"], temp_c)
    print(f"dco table, {args.corner} (schematic): {figures['lowest_hz'] / 1e6:.1f} to "
          f"{figures['highest_hz'] / 1e6:.1f} MHz, band steps {figures['band_step'][0]:.2%} to "
          f"{figures['band_step'][1]:.2%}, fine lsb {figures['fine_lsb'][0]:.3%} to {figures['fine_lsb'][1]:.3%}, "
          f"{figures['per_degree'][0]:.3%} to {figures['per_degree'][1]:.3%} a degree at fine 128")
    noise = parameters["phase_noise"]
    for name, density in noise_at(noise).items():
        print(f"phase noise at 1 MHz, {name}: {density:.3g} rad^2/Hz ({10 * math.log10(density / 2):.1f} dBc/Hz) "
              f"at {noise['carrier_hz'] / 1e6:.1f} MHz, estimate from .noise and the ISF")
    print(f"cpu seconds {parameters['cpu_seconds']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
