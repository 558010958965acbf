#!/usr/bin/env python3
"""Retiming flops: code delay and skew from the rising reference edge, and the inputs' timing window."""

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

# the controller's next codes change no earlier than this after a rising edge, which the
# flow's hold constraint on band and fine guarantees, and the flops take them at the next edge
CHANGE = 1e-9

# every bit changes at every edge: fine 127 and 128, band 15 and 16
FINE_CODES = (127, 128)
BAND_CODES = (15, 16)

# codes must reach the dco within this of the rising edge that takes them
LAUNCH_WINDOW = 1.5e-9

# a held output lies within this fraction of the supply from its rail
RAIL_BAND = 0.1

# level check just before the next edge, after the slave has held for the low half period
HELD_CHECK = PERIOD - 0.2e-9

# timing window probes, each on its own edge of one trial run, so that the four searches
# share their runs and setup and hold are each taken in both directions of the code
PROBES = {
    "setup_up": ("setup", 1),
    "setup_down": ("setup", 2),
    "hold_down": ("hold", 3),
    "hold_up": ("hold", 4),
}
PROBE_EDGES = 4
WINDOW_SPAN = 1e-9
HALVINGS = 7


class RetimeError(RuntimeError):
    pass


def codes(edge):
    """Band and fine that the flops take at rising edge number edge."""
    return BAND_CODES[edge % 2], FINE_CODES[edge % 2]


def inverted(pin):
    return f"{pin[:-1]}_n{pin[-1]}"


VECTORS = (["v(ref)", "i(vretime)"] + [f"v({pin})" for pin in OUTPUTS]
           + [f"v({inverted(pin)})" for pin in OUTPUTS])


def input_level(pin, edge):
    """Level at the cell's input pin for the code taken at edge, which the driver inverts."""
    return 1 - pin_levels(*codes(edge))[pin]


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def signal(signals, name):
    try:
        return signals[name]
    except KeyError:
        raise RetimeError(f"no {name} in the simulation output") from None


def edge_time(edge):
    """Start of the rising reference edge number edge at the source."""
    return FIRST_EDGE + edge * PERIOD


def normal_schedule(count=CYCLES):
    """Change k brings the code of edge k, CHANGE after edge k - 1."""
    return {change: (change - 1, CHANGE) for change in range(1, count + 1)}


def probe_schedule(points):
    """Input changes of one trial run, from the probes' offsets after (hold) or before (setup) their edges."""
    schedule = {}
    for name, value in points.items():
        kind, edge = PROBES[name]
        if kind == "setup":
            schedule[edge] = (edge, -value)
        else:
            schedule[edge + 1] = (edge, value)

    # changes no probe uses move to the low half period, well clear of both neighbours
    for change in range(1, PROBE_EDGES + 2):
        schedule.setdefault(change, (change - 1, PERIOD / 2 + CHANGE))
    return schedule


def build_deck(header, netlist, vdd, output, schedule=None, stop=None, lead=None):
    """Deck for one run: schedule maps change k to (edge, offset) at the pins, lead maps
    (input, level) to how much earlier the pin crosses than the ref pin for the same source time."""
    schedule = schedule or normal_schedule()
    stop = stop or edge_time(CYCLES)
    lead = lead or {}
    reference = [(0.0, vdd)]
    edge = 0
    while edge_time(edge) < stop:
        rise = edge_time(edge)
        reference += [(rise, vdd), (rise + EDGE, 0.0), (rise + PERIOD / 2, 0.0), (rise + PERIOD / 2 + EDGE, vdd)]
        edge += 1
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
    for pin in OUTPUTS:
        source_level = pin_levels(*codes(0))[pin]
        points = [(0.0, vdd * source_level)]
        for change in sorted(schedule):
            edge, offset = schedule[change]
            new = pin_levels(*codes(change))[pin]
            start = edge_time(edge) + offset + lead.get((inverted(pin), 1 - new), 0.0)
            if start <= points[-1][0] + EDGE:
                raise RetimeError(f"change {change} of {pin} at {start * 1e9:.3f} ns overlaps the one before")
            points += [(start, vdd * source_level), (start + EDGE, vdd * new)]
            source_level = new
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
        f"wrdata {output} " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_edges(signals, vdd):
    """{edge number: time the ref pin rises through mid-supply}."""
    rising = measure.crossings(*signal(signals, "v(ref)"), vdd / 2, "rising")
    edges = {}
    for time in rising:
        edge = int(round((time - FIRST_EDGE) / PERIOD))
        if edge in edges or abs(time - edge_time(edge)) > PERIOD / 4:
            raise RetimeError(f"ref rises at {time * 1e9:.2f} ns, away from its schedule")
        edges[edge] = float(time)
    return edges


def pin_changes(signals, name, vdd):
    time_axis, value = signal(signals, name)
    return np.sort(np.concatenate([measure.crossings(time_axis, value, vdd / 2, edge)
                                   for edge in ("rising", "falling")]))


def held(signals, pin, time, level, vdd):
    """True when the output sits within RAIL_BAND of the rail for level at time."""
    value = np.interp(time, *signal(signals, f"v({pin})"))
    return value > vdd * (1 - RAIL_BAND) if level else value < vdd * RAIL_BAND


def launches(signals, vdd, first_cycle=1):
    """{(output, edge number): code delay after the ref pin's rising edge}, checking each new level.

    Every output changes once within the launch window after each edge, nowhere else, to
    the code taken at that edge, and holds it until the next edge.
    """
    time_end = signal(signals, "v(ref)")[0][-1]
    edges = {edge: time for edge, time in reference_edges(signals, vdd).items()
             if edge >= first_cycle and time + HELD_CHECK <= time_end}
    if len(edges) < 2:
        raise RetimeError(f"{len(edges)} rising clock edges, too few")
    first, last = min(edges.values()), max(edges.values())
    delays = {}
    for pin in OUTPUTS:
        changes = pin_changes(signals, f"v({pin})", vdd)
        changes = changes[(changes > first - PERIOD / 4) & (changes <= last + HELD_CHECK)]
        for edge, rise in edges.items():
            inside = changes[(changes >= rise) & (changes < rise + LAUNCH_WINDOW)]
            if inside.size != 1:
                raise RetimeError(f"{pin} changes {inside.size} times within {LAUNCH_WINDOW * 1e9:g} ns "
                                  f"of the rising edge at {rise * 1e9:.2f} ns")
            delays[(pin, edge)] = float(inside[0] - rise)
        stray = changes[~np.any([(changes >= rise) & (changes < rise + LAUNCH_WINDOW) for rise in edges.values()],
                                axis=0)]
        if stray.size:
            raise RetimeError(f"{pin} changes at {stray[0] * 1e9:.2f} ns, away from a rising clock edge")

        for edge, rise in edges.items():
            level = pin_levels(*codes(edge))[pin]
            now = np.interp(rise + LAUNCH_WINDOW, *signal(signals, f"v({pin})")) > vdd / 2
            if now != bool(level):
                raise RetimeError(f"{pin} holds the wrong level after the rising edge at {rise * 1e9:.2f} ns")
            for check in (PERIOD / 2, HELD_CHECK):
                if not held(signals, pin, rise + check, level, vdd):
                    raise RetimeError(f"{pin} leaves its rail {check * 1e9:.1f} ns after the rising edge "
                                      f"at {rise * 1e9:.2f} ns")
    return delays


def skew_figures(delays):
    """Worst spread of the outputs' delays at one edge (all outputs and fine alone), and the code delay."""
    edges = sorted({edge for _, edge in delays})
    if not edges:
        raise RetimeError("no retiming edges")
    spread, fine_spread = [], []
    for edge in edges:
        try:
            every = np.array([delays[(pin, edge)] for pin in OUTPUTS])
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


def input_crossing(signals, pin, near, vdd):
    """The input pin's one mid-supply crossing within a quarter period of near."""
    changes = pin_changes(signals, f"v({pin})", vdd)
    inside = changes[np.abs(changes - near) < PERIOD / 4]
    if inside.size != 1:
        raise RetimeError(f"{pin} crosses mid-supply {inside.size} times near {near * 1e9:.2f} ns")
    return float(inside[0])


def input_leads(signals, schedule, vdd):
    """{(input, level): how much earlier the pin crosses than the ref pin, for equal source times}.

    The ref pin's own delay is taken from each edge, so the trials can place every input's
    crossing at a chosen offset from the ref pin's.
    """
    edges = reference_edges(signals, vdd)
    found = {}
    for change, (edge, offset) in schedule.items():
        if edge not in edges:
            raise RetimeError(f"no rising clock edge {edge} for input change {change}")
        reference_delay = edges[edge] - (edge_time(edge) + EDGE / 2)
        for pin in OUTPUTS:
            name = inverted(pin)
            source = edge_time(edge) + offset + EDGE / 2
            crossing = input_crossing(signals, name, source, vdd)
            found.setdefault((name, input_level(pin, change)), []).append(reference_delay - (crossing - source))
    missing = [(inverted(pin), level) for pin in OUTPUTS for level in (0, 1) if (inverted(pin), level) not in found]
    if missing:
        raise RetimeError(f"no change of {missing[0][0]} to {missing[0][1]} in the run")
    return {key: float(np.mean(values)) for key, values in found.items()}


def supply_power(signals, vdd, first_cycle=1):
    start = FIRST_EDGE + first_cycle * PERIOD
    stop = FIRST_EDGE + CYCLES * PERIOD
    return -measure.mean_value(*signal(signals, "i(vretime)"), start, stop) * vdd


def probe_taken(signals, edge, vdd, edges=None):
    """True when every output takes the code of this edge cleanly: once past mid-supply within
    the launch window, no other change in the high half period, and on its rail at its end."""
    edges = edges or reference_edges(signals, vdd)
    if edge not in edges:
        raise RetimeError(f"no rising clock edge {edge} in the trial")
    rise = edges[edge]
    for pin in OUTPUTS:
        level = pin_levels(*codes(edge))[pin]
        changes = pin_changes(signals, f"v({pin})", vdd)
        if np.count_nonzero((changes > rise) & (changes < rise + PERIOD / 2)) > 1:
            return False
        if (np.interp(rise + LAUNCH_WINDOW, *signal(signals, f"v({pin})")) > vdd / 2) != bool(level):
            return False
        if not held(signals, pin, rise + PERIOD / 2, level, vdd):
            return False
    return True


def probe_margin(signals, name, vdd, edges=None):
    """The probe's measured offset at the pins, over the worst input.

    Hold is the latest input change after the ref pin's rising edge, setup the earliest
    input settling before it, so the figure covers every input of the run.
    """
    kind, edge = PROBES[name]
    edges = edges or reference_edges(signals, vdd)
    rise = edges[edge]
    change = edge if kind == "setup" else edge + 1
    crossings = []
    for pin in OUTPUTS:
        input_name = inverted(pin)
        time_axis, value = signal(signals, f"v({input_name})")
        changes = pin_changes(signals, f"v({input_name})", vdd)
        changes = changes[np.abs(changes - rise) < PERIOD / 4]
        if changes.size != 1 or (np.interp(changes[0] + EDGE, time_axis, value) > vdd / 2) != bool(
                input_level(pin, change)):
            raise RetimeError(f"{input_name} does not make the change of probe {name} once")
        crossings.append(changes[0])
    if kind == "setup":
        return float(rise - min(crossings))
    return float(max(crossings) - rise)


def search(trial, brackets, halvings):
    """Halve every probe's (failing, passing) bracket together, one trial a halving.

    trial maps {probe: value} to {probe: passed}. Both ends are tried first and must give
    their verdicts, and either end may be the larger.
    """
    for side, wanted in ((0, False), (1, True)):
        verdicts = trial({name: ends[side] for name, ends in brackets.items()})
        wrong = [name for name in brackets if bool(verdicts[name]) != wanted]
        if wrong:
            end = "failing" if side == 0 else "passing"
            raise RetimeError(f"{', '.join(wrong)} {'passed' if not wanted else 'failed'} at the {end} end "
                              f"of the search")
    brackets = dict(brackets)
    for _ in range(halvings):
        middles = {name: 0.5 * (failing + passing) for name, (failing, passing) in brackets.items()}
        verdicts = trial(middles)
        brackets = {name: (failing, middles[name]) if verdicts[name] else (middles[name], passing)
                    for name, (failing, passing) in brackets.items()}
    return brackets


def window_brackets():
    """Failing and passing ends: hold from an input change before the edge to the controller's
    earliest change, setup from that change to a code settled well before the edge."""
    brackets = {}
    for name, (kind, _) in PROBES.items():
        brackets[name] = (-WINDOW_SPAN, CHANGE) if kind == "hold" else (-CHANGE, WINDOW_SPAN)
    return brackets


class Runner:
    def __init__(self, header, netlist, workdir, vdd):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.cpu = 0.0
        self.runs = 0

    def simulate(self, name, schedule=None, stop=None, lead=None):
        output = self.workdir / f"{name}.txt"
        if output.exists():
            output.unlink()
        deck = self.workdir / f"{name}.spice"
        deck.write_text(build_deck(self.header, self.netlist, self.vdd, output.resolve(), schedule, stop, lead))
        log = self.workdir / f"{name}.log"
        before = os.times()
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.runs += 1
        if status != 0 or measure.failed_log(log.read_text()):
            raise RetimeError(f"ngspice failed (exit {status}), see {log}")
        return measure.read_wrdata(output, VECTORS)


def timing_window(simulate, vdd):
    """Setup and hold at the pins, each the worse of its two probes at the passing end of its search.

    simulate maps an input schedule and a stop time to the run's signals.
    """
    stop = edge_time(PROBE_EDGES) + PERIOD / 2 + 0.5e-9
    margins = {}

    def trial(points):
        signals = simulate(probe_schedule(points), stop)
        edges = reference_edges(signals, vdd)
        verdicts = {}
        for name, value in points.items():
            verdicts[name] = probe_taken(signals, PROBES[name][1], vdd, edges)
            margins[(name, value)] = probe_margin(signals, name, vdd, edges)
        return verdicts

    brackets = search(trial, window_brackets(), HALVINGS)
    passing = {name: margins[(name, ends[1])] for name, ends in brackets.items()}
    return {
        "setup_ns": max(value for name, value in passing.items() if PROBES[name][0] == "setup") * 1e9,
        "hold_ns": max(value for name, value in passing.items() if PROBES[name][0] == "hold") * 1e9,
    }


def run(header, netlist, workdir, vdd):
    runner = Runner(header, netlist, workdir, vdd)
    signals = runner.simulate("retime")
    figures = skew_figures(launches(signals, vdd))
    figures["power_uw"] = supply_power(signals, vdd) * 1e6
    lead = input_leads(signals, normal_schedule(), vdd)
    figures.update(timing_window(
        lambda schedule, stop: runner.simulate(f"window{runner.runs}", schedule, stop, lead), vdd))
    figures["runs"] = runner.runs
    figures["cpu_seconds"] = runner.cpu
    return figures


def main():
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
    except measure.MeasureError as error:
        print(f"retime bench: {error}", file=sys.stderr)
        return 2
    try:
        figures = run(header, netlist, workdir, vdd)
    except (RetimeError, measure.MeasureError, OSError) as error:
        print(f"retime bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
