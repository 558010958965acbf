#!/usr/bin/env python3
import argparse
import json
import math
import os
import resource
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, settling  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = RATIO * REFERENCE_HZ
PHASE_STEP = 500e-12
FREQUENCY_STEP_LSB = 8
EDGE = 100e-12
BLOCKS = ("bias", "dco", "divider", "counter", "detector", "buffer")
CELLS = BLOCKS + ("retime",)
SUBSTITUTE = ("dco", "divider", "counter", "buffer", "retime")
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "cosim" / "dufsarclock_cosim.so"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# reference edges of the stimulus. The reference runs at FAST_PERIOD up to the
# edge that releases the DCO, because a cycle with the DCO stopped costs as many
# time steps as one in lock.
FAST_PERIOD = 5e-9
RESET_RELEASE = 1.5
FIRST_WRITE_EDGE = 5
RELEASE_DELAY = 2

# reference cycles of the runs
PART_CYCLES = 64
RUN_B_CYCLES = 187
RUN_A_ARM = 72
PRESET_SETTLE_CYCLES = 8
HOLD_CYCLES = 16
STEPS_SETTLING = 50
STEPS_JITTER = 200

# the dco's law for runs B and A is scaled to the ring with the detector on its run
# pin: reference edges that clear and release the restart flop, and the largest
# shift from the dco bench's own deck that the measurement may show
FIXTURE_CLEAR = 0.2e-9
FIXTURE_RELEASE = 1.5e-9
FIXTURE_EDGES = 4
FIXTURE_SHIFT_LIMIT = 0.03

# Run C covers this many cycles where run B gives no limit-cycle period, the
# longest seen at any corner (32 at ss).
LIMIT_CYCLE_COVER = 32

# lock judged on the edges counted from the lock flag on, and on the slope of
# the span-averaged phase error once settled, over at least LOCK_SPANS periods
FREQUENCY_LIMIT_LSB = 0.1
LOCK_SPANS = 2

# windows from the loop model's limit cycle: raw phase error in lock, and its
# average over one limit-cycle period for settling (the period is measured in
# each run, the model's 18 cycles only draw a run that gives none)
LOCK_WINDOW = 1000e-12
SETTLE_WINDOW = 200e-12
LIMIT_CYCLE_SPAN = 18

# retimed signs inside the detector's offset limit may go either way
SIGN_DEAD_ZONE = 30e-12
COUNT_TOLERANCE = 1

# a code at the dco's pins is read this long before the period that it sets
CODE_SETTLE = 0.2e-9

# registers of the controller
CONTROL, OVERRIDE = 0x0, 0x4
PRESET_MODE = 1 << 7

FINE_NAMES = [f"fine_n{i}" for i in reversed(range(8))]
BAND_NAMES = [f"band_n{i}" for i in reversed(range(5))]
DCO_FINE_NAMES = [f"xpll.fine{i}" for i in reversed(range(8))]
COUNT_NAMES = [f"count_n{i}" for i in reversed(range(9))]
BUS_NAMES = ["bus_write"] + [f"bus_addr{i}" for i in reversed(range(4))] + [f"bus_data{i}" for i in reversed(range(16))]


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    netlist: Path
    band: int
    fine: int
    writes: list
    steps: int
    stop_edge: int
    arm_edge: int | None = None
    compared: str = "xpll.xdetector.replica_out"
    top: Path = ROOT / "spice" / "dufsarclock.spice"
    reference_period: float = REFERENCE_PERIOD
    figures: dict = field(default_factory=dict)
    began: float = 0.0
    retried: bool = False


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def enable_edge(writes):
    return FIRST_WRITE_EDGE + len(writes)


def release_edge(writes):
    return enable_edge(writes) + RELEASE_DELAY


def edge_time(k, fast_edges, period=REFERENCE_PERIOD):
    if k <= fast_edges:
        return k * FAST_PERIOD
    return fast_edges * FAST_PERIOD + (k - fast_edges) * period


def half_before(k, fast_edges, period=REFERENCE_PERIOD):
    """Time of the falling reference edge before rising edge k."""
    return edge_time(k, fast_edges, period) - (FAST_PERIOD if k <= fast_edges else period) / 2


def spiceinit(folder):
    # run folders below the sign-off tool's own get its settings too, because
    # without ngbehavior=hsa the ring runs about 6% fast
    folder.mkdir(parents=True, exist_ok=True)
    lines = SPICEINIT
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir and (Path(signoff_dir) / ".spiceinit").exists():
        lines = (Path(signoff_dir) / ".spiceinit").read_text().splitlines()
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


CORNER_TEMPERATURES = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


def standalone_header(corner, workdir):
    corners = {
        "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 1.8, 27),
        "ss": ("ss", "high", "high", "res_high__cap_high", 1.71, 125),
        "ff": ("ff", "low", "low", "res_low__cap_low", 1.89, -40),
    }
    process, res, cap, rescap, vdd, temp = corners[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
    ]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {models / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header, vdd


def cell_netlist(blocks, path, transistors=None, dco_law=None):
    """Netlist of the leaf cells, with the named blocks taken from benches/behavioural.

    transistors is a netlist of every leaf cell of the top level, such as the
    sign-off tool's. The cells that a stand-in replaces keep their text under
    another name, so any subcircuit that they share stays defined.
    """
    if transistors is None:
        text = [source_of(cell).read_text() for cell in CELLS]
    else:
        text = [Path(transistors).read_text()]
    text = [retire(source, blocks) for source in text]
    for block in blocks:
        source = (BEHAVIOURAL / f"{block}.spice").read_text()
        if block == "dco" and dco_law is not None:
            fast, step, lsb = dco_law
            fitted = f".param f_fast={fast / 1e9:.6f} band_step={step:.6f} fine_lsb={lsb:.7f}"
            source = source.replace(".param f_fast=1.44 band_step=0.10 fine_lsb=0.0012", fitted)
            if fitted not in source:
                raise BenchError("the behavioural DCO's parameter line has changed")
        text.append(source)
    path.write_text("\n".join(text) + "\n")
    return path


def source_of(cell):
    """A cell's netlist outside the sign-off tool, as the dco bench gives it."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco

    try:
        return dco.cell_source(cell)
    except dco.MeasurementError as error:
        raise BenchError(str(error)) from None


def retire(text, blocks):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".subckt", ".ends") and words[1].lower() in blocks:
            line = line.replace(words[1], f"{words[1]}_replaced", 1)
        lines.append(line)
    return "\n".join(lines)


# codes for the target

def behavioural_frequency(band, fine, law=(1.44e9, 0.10, 0.0012)):
    fast, step, lsb = law
    return fast / (1 + step * band) * (1 + lsb * (fine - 128))


def choose_codes(frequency):
    """Band whose code for the target lies nearest mid-range, and that code."""
    best = None
    for band in range(32):
        low, high = frequency(band, 64), frequency(band, 192)
        if not low <= TARGET_HZ <= high:
            continue
        fine = 64 + (TARGET_HZ - low) / (high - low) * 128
        if best is None or abs(fine - 128) < abs(best[1] - 128):
            best = (band, fine)
    if best is None:
        raise BenchError("no band reaches the target between fine codes 64 and 192")
    return best[0], int(round(best[1]))


def lock_code(frequency, band):
    """Fine code, as a real number, at which the band runs at the target."""
    values = [frequency(band, fine) for fine in range(256)]
    for fine in range(255):
        low, high = values[fine], values[fine + 1]
        if low <= TARGET_HZ <= high:
            return fine + (TARGET_HZ - low) / (high - low)
    raise BenchError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz at any fine code")


def measured_law(band, measured):
    """Frequency through the transistor DCO's points at fine 112 and 144 of the band."""
    low, high = measured[(band, 112)], measured[(band, 144)]
    return lambda b, fine: low + (high - low) * (fine - 112) / 32


def loop_fixture(vdd):
    """The dco bench's deck with the dco's run pin driven by the detector's restart flop, as in the loop.

    The first reference edge clears the flop while run_in is low and the next
    releases the ring. The output keeps the dco bench's load, which moves the
    ring by under 0.01%.
    """
    import dco

    clear, release = FIXTURE_CLEAR, FIXTURE_RELEASE
    if not clear + EDGE < dco.RUN_DELAY < release - 2 * EDGE:
        raise BenchError("run_in must rise between the clearing and the releasing reference edge")
    points = [(0.0, 0.0), (clear, 0.0), (clear + EDGE, vdd), (dco.RUN_DELAY - EDGE, vdd), (dco.RUN_DELAY, 0.0)]
    for k in range(FIXTURE_EDGES):
        rise = release + k * REFERENCE_PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + REFERENCE_PERIOD / 2, vdd),
                   (rise + REFERENCE_PERIOD / 2 + EDGE, 0.0)]
    _, load, _ = dco.bench_fixture(vdd)
    run = [
        f"vrun run_n 0 pulse({vdd} 0 {dco.RUN_DELAY:g} 100p 100p 1 2)",
        "xirun run_n 0 0 vdd vdd run_in sky130_fd_sc_hd__inv_2",
        f"vreference ref 0 {pwl(points)}",
        "vfb fb 0 0",
        "xdetector vdd 0 ref fb run_in late run detector",
    ]
    return run, load, release


def transistor_codes(header, netlist, workdir, vdd):
    """Band by the coarse SAR's search at fine 128, then the fine code, on the ring as the loop runs it.

    Every point is measured on the dco bench's deck, and the chosen band at
    fine 128 once more with the loop's run driver (loop_fixture) and run C's
    time step. Every point is then scaled by that one's ratio, which must
    differ from 1 by under FIXTURE_SHIFT_LIMIT. Returns the band, the code,
    the scaled points and the shift.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import dco

    searched = {}

    def frequencies(points):
        missing = [point for point in points if point not in searched]
        if missing:
            folder = workdir / "dco_{}_{}".format(*missing[0])
            spiceinit(folder)
            for point, mhz in dco.measure_frequencies(missing, header, netlist, folder, vdd).items():
                searched[point] = mhz * 1e6
        return [searched[point] for point in points]

    def frequency(band, fine):
        return frequencies([(band, fine)])[0]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if frequency(trial, 128) > TARGET_HZ:
            band = trial
    candidates = [b for b in (band, band + 1) if b < 32]
    band = min(candidates, key=lambda b: abs(frequency(b, 128) - TARGET_HZ))
    frequencies([(band, 112), (band, 144)])

    # the chosen band in the loop's fixture, at run C's steps a dco cycle
    folder = workdir / f"dco_loop_{band}_128"
    spiceinit(folder)
    point = (band, 128)
    loop_mhz = dco.measure_frequencies([point], header, netlist, folder, vdd, periods={point: 1 / searched[point]},
                                       fixture=loop_fixture(vdd), divisor=STEPS_JITTER)[point]
    shift = loop_mhz * 1e6 / searched[point] - 1
    if not abs(shift) < FIXTURE_SHIFT_LIMIT:
        raise BenchError(f"band {band} at fine 128 runs {100 * shift:+.2f}% off the dco bench with the loop's "
                         "run driver, more than the driver explains")
    measured = {code: hz * (1 + shift) for code, hz in searched.items()}

    low, high = measured[(band, 112)], measured[(band, 144)]
    if not high > low:
        raise BenchError(f"fine code does not tune band {band}")
    fine = int(round(112 + (TARGET_HZ - low) / (high - low) * 32))
    if not 0 <= fine <= 255:
        raise BenchError(f"no fine code reaches {TARGET_HZ / 1e6:.0f} MHz in band {band}")
    return band, fine, measured, shift


def fitted_law(band, measured):
    """Behavioural DCO law through the transistor DCO's points at the preset band and its neighbour."""
    middle = measured[(band, 128)]
    lsb = (measured[(band, 144)] - measured[(band, 112)]) / 32 / middle
    neighbours = [b for b in (band + 1, band - 1) if (b, 128) in measured and b != band]
    if not neighbours:
        raise BenchError(f"no neighbour of band {band} was measured")
    other = neighbours[0]
    ratio = middle / measured[(other, 128)]
    step = (ratio - 1) / (other - ratio * band)
    if not (step > 0 and lsb > 0):
        raise BenchError(f"fit of band {band} gives band step {step:.4f} and LSB {lsb:.5f}")
    return middle * (1 + step * band), step, lsb


# stimulus

def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def register_writes(band, fine):
    return [
        (OVERRIDE, (band << 8) | fine),
        (CONTROL, PRESET_MODE),
    ]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def level_source(name, node, changes, vdd):
    """A logic level from a PWL source, changed at the given (time, bit) pairs with EDGE ramps."""
    points, level = [(0.0, 0.0)], 0
    for time, bit in changes:
        if bit != level:
            points += [(time, level * vdd), (time + EDGE, bit * vdd)]
            level = bit
    return f"{name} {node} 0 {pwl(points)}"


def bus_sources(writes, vdd):
    """Register bus as PWL levels, each write held from the falling edge before its sampling edge."""
    if FIRST_WRITE_EDGE - RESET_RELEASE < 3:
        raise BenchError("the first register write must come three cycles after reset")
    slots = [[1] + bits(address, 4) + bits(data, 16) for address, data in writes]
    fast = release_edge(writes)
    lines = []
    for index, node in enumerate(BUS_NAMES):
        changes = [(half_before(FIRST_WRITE_EDGE + k, fast), slot[index]) for k, slot in enumerate(slots)]
        changes.append((half_before(FIRST_WRITE_EDGE + len(slots), fast), 0))
        lines.append(level_source(f"v{node}", node, changes, vdd))
    return lines


def reference_source(name, node, count, fast_edges, vdd, delay=0.0, period=REFERENCE_PERIOD):
    # the source drives the inverted reference into a kit inverter
    points = [(0.0, vdd)]
    for k in range(1, count + 1):
        rise = edge_time(k, fast_edges, period) + delay
        fall = half_before(k + 1, fast_edges, period) + delay
        points += [(rise, vdd), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, vdd)]
    return f"{name} {node} 0 {pwl(points)}"


def step_stimulus(run, vdd):
    """Two references PHASE_STEP apart and the flops that toggle between them by the step plan's rule.

    Step i fires at the first reference edge, from its arm edge on and after
    step i - 1, at which the retimed sign has turned from late to early with
    the lock flag up. Its level then passes through one flop a delay edge,
    and the last flop toggles the selection a quarter period after its edge,
    while both references are high.
    """
    plan = settling.StepPlan(run.arm_edge)
    fast = release_edge(run.writes)
    edges = run.stop_edge + 1
    arms = [f"arm{i}" for i in range(len(plan.delays))]
    lines = [
        "* phase steps",
        reference_source("vref_early", "ref_early_n", edges, fast, vdd),
        reference_source("vref_late", "ref_late_n", edges, fast, vdd, PHASE_STEP),
        *[level_source(f"v{arm}", arm, [(half_before(plan.arm(i), fast), 1)], vdd) for i, arm in enumerate(arms)],
        f"bref ref_n 0 v = v(ref_early_n) + v(select) / {vdd} * (v(ref_late_n) - v(ref_early_n))",
        f"astep_in [{' '.join(arms)}] [{' '.join('d_' + arm for arm in arms)}] to_digital",
        "aprevious ~d_late_n d_ref null null d_late_previous null step_flop",
    ]
    toggles = []
    for i, delay in enumerate(plan.delays):
        ready = "d_high" if i == 0 else f"d_fired{i - 1}"
        lines += [
            f"aturn{i} [d_lock d_arm{i} d_late_previous d_late_n {ready}] d_turn{i} step_and",
            f"aset{i} [d_turn{i} d_fired{i}] d_fire{i} step_or",
            f"afired{i} d_fire{i} d_ref null null d_fired{i} null {'select_flop' if delay == 0 else 'step_flop'}",
        ]
        level = f"d_fired{i}"
        for j in range(delay):
            lines.append(f"adelay{i}_{j} {level} d_ref null null d_delay{i}_{j} null "
                         + ("select_flop" if j == delay - 1 else "step_flop"))
            level = f"d_delay{i}_{j}"
        toggles.append(level)
    selected = toggles[0]
    for i, level in enumerate(toggles[1:]):
        lines.append(f"aparity{i} [{selected} {level}] d_parity{i} step_xor")
        selected = f"d_parity{i}"
    lines += [
        f"astep_out [{selected}] [select] to_analog",
        ".model step_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)",
        ".model step_and d_and(rise_delay=10p fall_delay=10p)",
        ".model step_or d_or(rise_delay=10p fall_delay=10p)",
        ".model step_xor d_xor(rise_delay=10p fall_delay=10p)",
        "* the selection moves a quarter period after the edge, while both references are high",
        f".model select_flop d_dff(clk_delay={REFERENCE_PERIOD / 4:.3e} set_delay=10p reset_delay=10p "
        "rise_delay=10p fall_delay=10p)",
    ]
    return "\n".join(lines) + "\n"


def probes(run):
    names = ["v(ref)", f"v({run.compared})", "v(xpll.fb)", "v(xpll.dco_out)", "v(xpll.run_local)", "v(lock)",
             "v(late_n)", "v(xpll.count_gate)", "i(vdd)"]
    names += [f"v({n})" for n in FINE_NAMES + BAND_NAMES + COUNT_NAMES + DCO_FINE_NAMES]
    if run.arm_edge is not None:
        names.append("v(select)")
    return list(dict.fromkeys(names))


def deck(run, header, vdd):
    count_nodes = " ".join(f"~d_{n}" for n in COUNT_NAMES)
    analog_counts = " ".join(COUNT_NAMES)
    digital_counts = " ".join(f"d_{n}" for n in COUNT_NAMES)
    ratio = [f"n_n{i}" for i in reversed(range(6))]
    codes = BAND_NAMES + FINE_NAMES
    controls = codes + ratio + ["run_n", "gate_n", "clear_n"]
    bus = " ".join(f"d_{n}" for n in BUS_NAMES)
    rdata = [f"d_rdata{i}" for i in reversed(range(16))]
    ratio_inputs = " ".join("d_high" if b else "d_low" for b in bits(RATIO, 6))
    top_ports = " ".join(controls) + " " + analog_counts + " late_n clk_out"
    fast = release_edge(run.writes)
    enable_time = half_before(enable_edge(run.writes), fast)
    stop = edge_time(run.stop_edge, fast, run.reference_period) + PHASE_STEP + run.reference_period / 4
    step = run.reference_period / RATIO / run.steps
    if run.arm_edge is None:
        reference = reference_source("vref_source", "ref_n", run.stop_edge + 1, fast, vdd,
                                     period=run.reference_period)
    else:
        reference = step_stimulus(run, vdd)
    return f"""dufsarclock closed loop, {run.name}
.include {header}
.include {KIT_CELLS}
.include {run.netlist}
.include {run.top}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
xreference ref_n 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
xpll vdd vddl 0 ref {top_ports} dufsarclock
cclock_root clk_out 0 150f

{reference}
* controller
{level_source("vreset", "reset", [(RESET_RELEASE * FAST_PERIOD, 1)], vdd)}
{level_source("venable", "enable", [(enable_time, 1)], vdd)}
vlow low 0 0
vhigh high 0 {vdd}
{chr(10).join(bus_sources(run.writes, vdd))}

* the bus enters like reset and enable, because d_source events are lost when
* ngspice falls back to a transient operating point
ainputs [ref reset enable low high late_n {analog_counts} {' '.join(BUS_NAMES)}]
+ [d_ref d_reset d_enable d_low d_high d_late_n {digital_counts} {bus}] to_digital
actrl [d_ref d_reset d_enable d_low {ratio_inputs} {count_nodes} ~d_late_n {bus}]
+ [{' '.join(('~d_early_' if n in codes else '~d_') + n for n in controls)} d_lock d_error {' '.join(rdata)}] controller
aoutputs [{' '.join('d_' + n for n in controls)} d_lock] [{' '.join(controls)} lock] to_analog

* the next codes move 1.8 ns after the edge, the routed controller's earliest at
* the typical corner, once the retiming flops have taken the last ones
{chr(10).join(f'a{n}_leave d_early_{n} d_{n} code_leave' for n in codes)}
.model code_leave d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model controller d_cosim(simulation="{COSIM}" delay=300p)

.options method=trap klu
.control
set num_threads=1
save {' '.join(probes(run))}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {run.folder / 'loop.txt'} {' '.join(probes(run))}
.endc
.end
"""


# figures

def code_at(signals, names, vdd, times, inverted=True):
    """Code on pins (most significant first) at each of the given times, inverted as the controller drives them."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    total = np.zeros(times.size, dtype=int)
    for weight, name in zip(reversed(range(len(names))), names):
        time_axis, value = signals[f"v({name})"]
        index = np.clip(np.searchsorted(time_axis, times, side="right") - 1, 0, time_axis.size - 1)
        high = value[index] > vdd / 2
        total += (~high if inverted else high).astype(int) << weight
    return total


def edges(signals, name, vdd, edge="rising"):
    return measure.crossings(*signals[name], vdd / 2, edge)


def release_time(signals, vdd):
    released = edges(signals, "v(xpll.run_local)", vdd)
    if released.size == 0:
        raise BenchError("the DCO was never released")
    return float(released[-1])


def check_preset(signals, vdd, release, band, fine):
    """The codes at the release must be the preset, or the register writes were lost."""
    seen_band = int(code_at(signals, BAND_NAMES, vdd, release)[0])
    seen_fine = int(code_at(signals, FINE_NAMES, vdd, release)[0])
    if (seen_band, seen_fine) != (band, fine):
        raise BenchError(f"codes at the release are band {seen_band} fine {seen_fine}, not the preset band {band} "
                         f"fine {fine}: the controller did not take the register writes")


def restart_residual(signals, vdd, compared, release, feedback):
    """First feedback edge against the compared edge of the reference edge that released the DCO, less N periods."""
    reference = edges(signals, f"v({compared})", vdd)
    pins = edges(signals, "v(ref)", vdd)
    dco = edges(signals, "v(xpll.dco_out)", vdd)
    released_by = pins[pins <= release]
    if released_by.size == 0 or feedback.size < 2:
        return None
    compared_edge = reference[reference >= released_by[-1]][0]
    first = dco[(dco > feedback[0]) & (dco <= feedback[1])]
    if first.size < 2:
        return None
    return float(feedback[0] - compared_edge - RATIO * measure.periods(first).mean())


def mean_peak(times, errors, span, start):
    """Largest magnitude of the span-averaged phase error from start on."""
    mean_times, means = measure.averaged(times, errors, span)
    after = means[mean_times >= start]
    return float(np.abs(after).max()) if after.size else 0.0


def counted_slips(reference, feedback, start):
    """Feedback edges less reference edges from start to the end, both counted, not paired.

    The count runs between midpoints of reference periods, from the first one
    after start to the last one, so that a feedback edge within half a period
    of its reference edge is counted with it. A missing feedback edge gives -1
    and an extra one +1.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size == 0:
        raise measure.MeasureError("slips need reference and feedback edges")
    middles = (reference[1:] + reference[:-1]) / 2
    middles = middles[middles >= start]
    if middles.size < 2:
        raise measure.MeasureError("no whole reference period after the start of the slip count")
    low, high = middles[0], middles[-1]
    references = np.count_nonzero((reference >= low) & (reference < high))
    feedbacks = np.count_nonzero((feedback >= low) & (feedback < high))
    return int(feedbacks - references)


def frequency_error(times, errors, span, lsb):
    """Frequency error in fine LSBs, positive when fast, from the slope of the span-averaged phase error.

    The average needs at least one whole span of averages, two limit-cycle
    periods of edges. A feedback edge that arrives later each cycle means a
    slow DCO, so the sign of the slope is turned.
    """
    if not lsb > 0:
        raise measure.MeasureError(f"the fine LSB must be positive, not {lsb}")
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * span:
        raise measure.MeasureError(f"{errors.size} phase errors, fewer than two limit-cycle periods of {span}")
    mean_times, means = measure.averaged(times, errors, span)
    slope = np.polyfit(mean_times - mean_times[0], means, 1)[0]
    return float(-slope / lsb)


def lock_lsb(frequency, band, code):
    """Relative frequency step of one fine LSB at a fractional code."""
    low = min(max(int(math.floor(code)), 0), 254)
    here = frequency(band, low) + (code - low) * (frequency(band, low + 1) - frequency(band, low))
    return (frequency(band, low + 1) - frequency(band, low)) / here


def lock_judgement(times, errors, reference, feedback, flag_rise, span, lsb, steady=None):
    """Slips from the lock flag on, and the frequency error over the averages that lie wholly after steady.

    steady is the flag's first rise where not given or earlier. The slope is
    taken over the whole interval, because the limit cycle wanders between
    modes and moves its own average by about 100 ps over a few periods. A
    figure that cannot be measured is left out, which fails the lock.
    """
    if not lsb > 0:
        raise BenchError(f"the fine LSB at the lock code must be positive, not {lsb}")
    figures = {}
    try:
        figures["slips"] = counted_slips(reference, feedback, flag_rise)
    except measure.MeasureError:
        pass
    steady = flag_rise if steady is None else max(steady, flag_rise)
    judged = times > steady
    if np.count_nonzero(judged) >= LOCK_SPANS * span:
        figures["frequency_error_lsb"] = frequency_error(times[judged], errors[judged], span, lsb)
        figures["frequency_cycles"] = int(np.count_nonzero(judged))
    figures["lock_ok"] = int(figures.get("slips") == 0
                             and abs(figures.get("frequency_error_lsb", math.inf)) < FREQUENCY_LIMIT_LSB)
    return figures


def settling_figures(signals, vdd, compared, band, fine, armed, lsb, span=None):
    """Settling from the release (run B) or from the phase step (run A), and the lock decision.

    Run A takes run B's limit-cycle period as span where it shows no whole
    period of its own in lock before the step.
    """
    release = release_time(signals, vdd)
    check_preset(signals, vdd, release, band, fine)
    reference = edges(signals, f"v({compared})", vdd)
    feedback = edges(signals, "v(xpll.fb)", vdd)
    feedback = feedback[feedback > release]
    figures = {"feedback_edges": int(feedback.size)}
    if feedback.size < HOLD_CYCLES:
        return figures | {"locked": 0}
    times, errors = measure.phase_errors(reference, feedback)

    flag_time, flag = signals["v(lock)"]
    flag_rises = measure.crossings(flag_time, flag, vdd / 2, "rising")
    flag_rises = flag_rises[flag_rises > release]
    if flag_rises.size:
        figures["lock_flag_cycles"] = float((flag_rises[0] - release) / REFERENCE_PERIOD)
    is_locked = measure.locked(flag_time, flag, times, errors, LOCK_WINDOW, HOLD_CYCLES, threshold=vdd / 2)

    steps = []
    if armed:
        steps = selection_steps(signals, vdd, reference)
        figures["steps_taken"] = len(steps)
        figures["stepped"] = int(bool(steps))
        if steps:
            figures["step_cycles"] = float((steps[0][0] - release) / REFERENCE_PERIOD)
        is_locked = is_locked and bool(steps)

    # run B up to the first step, on the limit cycle seen in lock before it
    before = times < steps[0][0] - REFERENCE_PERIOD / 2 if steps else np.ones(times.size, dtype=bool)
    if span is None and flag_rises.size:
        try:
            span = measure.limit_cycle_span(errors[before & (times > flag_rises[0])])
            figures["limit_cycle_cycles"] = span
        except measure.MeasureError:
            pass
    pull = settling.pull_in(times[before], errors[before], release)
    if pull is not None:
        figures["pull_in_b_ns"] = pull * 1e9
    if span is not None and np.count_nonzero(before) > span:
        figures["mean_peak_b_ps"] = mean_peak(times[before], errors[before], span, release) * 1e12
        settle = measure.settling_time(times[before], errors[before], SETTLE_WINDOW, span, start=release)
        figures["settled_b"] = int(settle is not None)
        if settle is not None:
            figures["settle_b_ns"] = settle * 1e9

    # run A, the recovery from each step
    if span is not None and steps:
        figures |= settling.step_figures(times, errors, steps, span)

    # lock: flag and band, then slips from the flag on and the frequency once the average
    # has settled, or from one period after the last step, because a ringing pull-in or a
    # step's recovery is not a frequency error
    if flag_rises.size and span is not None:
        steady = steps[-1][0] + span * REFERENCE_PERIOD if steps else None
        if not steps and figures.get("settle_b_ns") is not None:
            steady = release + figures["settle_b_ns"] * 1e-9
        judgement = lock_judgement(times, errors, reference, feedback, flag_rises[0], span, lsb, steady)
        is_locked = is_locked and bool(judgement["lock_ok"])
        figures |= judgement
    else:
        is_locked = False

    residual = restart_residual(signals, vdd, compared, release, feedback)
    last = errors[-HOLD_CYCLES:]
    codes = code_at(signals, FINE_NAMES, vdd, times[-HOLD_CYCLES:])
    figures |= {
        "locked": int(is_locked),
        "phase_error_last_ps": float(errors[-1] * 1e12),
        "phase_error_pp_lock_ps": float((last.max() - last.min()) * 1e12),
        "fine_min": int(codes.min()),
        "fine_max": int(codes.max()),
        "band": int(code_at(signals, BAND_NAMES, vdd, times[-1])[0]),
    }
    if span is not None and np.count_nonzero(before) >= span:
        held = code_at(signals, FINE_NAMES, vdd, times[before][-span:])
        figures["end_fine_mean"] = float(held.mean())
    if residual is not None:
        figures["restart_residual_ps"] = residual * 1e12
    return figures


def code_timing(signals, names, vdd, edges, period=REFERENCE_PERIOD):
    """Largest spread of the pins' changes after one reference edge, and their mean delay from it.

    Each edge owns the changes up to the next edge or half a period, whichever
    comes first. Either figure is None where no pin changes, and the spread
    needs two changes after one edge.
    """
    changes = [np.concatenate([measure.crossings(*signals[f"v({name})"], vdd / 2, direction)
                               for direction in ("rising", "falling")]) for name in names]
    changes = np.sort(np.concatenate(changes))
    spreads, delays = [], []
    for edge, following in zip(edges, np.append(edges[1:], np.inf)):
        owned = changes[(changes >= edge) & (changes < min(following, edge + period / 2))]
        delays += list(owned - edge)
        if owned.size > 1:
            spreads.append(owned[-1] - owned[0])
    spread = float(max(spreads)) if spreads else None
    delay = float(np.mean(delays)) if delays else None
    return spread, delay


def lock_check_figures(signals, vdd, compared, band, fine, span, lsb):
    """Run C: period jitter and power over the last limit-cycle period, the count, and the sign of the correction."""
    release = release_time(signals, vdd)
    check_preset(signals, vdd, release, band, fine)
    reference = edges(signals, f"v({compared})", vdd)
    feedback = edges(signals, "v(xpll.fb)", vdd)
    feedback = feedback[feedback > release]
    dco = edges(signals, "v(xpll.dco_out)", vdd)
    if feedback.size < 3 or dco.size < 3:
        raise BenchError(f"run C has {feedback.size} feedback edges after the release")
    times, errors = measure.phase_errors(reference, feedback)
    period = REFERENCE_PERIOD

    # window: the last limit-cycle period
    stop = reference[-1]
    start = stop - span * period
    if start <= release + period:
        raise BenchError(f"run C holds fewer than {span} reference cycles after the release")
    jitter = measure.period_jitter(dco, start, stop)
    power = -measure.mean_value(*signals["i(vdd)"], start, stop) * vdd
    window = (times >= start) & (times <= stop)
    slips = counted_slips(reference, feedback, start - period / 2)
    bounded = bool(np.all(np.abs(errors[window]) <= LOCK_WINDOW))

    # count of the first gate window after the release
    closed = edges(signals, "v(xpll.count_gate)", vdd, "falling")
    closed = closed[closed > release]
    if closed.size == 0:
        raise BenchError("run C ended before the counter's gate closed")
    count = int(code_at(signals, COUNT_NAMES, vdd, closed[0] + period / 2)[0])

    # the retimed sign at the next reference edge against the measured phase error,
    # leaving out a last edge whose sign is retimed after the run ends
    retimed = times + 0.75 * period
    late = code_at(signals, ["late_n"], vdd, retimed) == 1
    clear = (np.abs(errors) > SIGN_DEAD_ZONE) & (retimed <= signals["v(late_n)"][0][-1])
    wrong = int(np.count_nonzero(late[clear] != (errors[clear] > 0)))

    # dco period against the fine code at the dco's own pins, taken just before each period
    # starts: the period must shorten as the code rises
    periods = measure.periods(dco)
    middles = (dco[1:] + dco[:-1]) / 2
    tracked = middles > release + 2 * period
    codes = code_at(signals, DCO_FINE_NAMES, vdd, dco[:-1][tracked] - CODE_SETTLE, inverted=False)
    if tracked.sum() < 2 or np.ptp(codes) == 0:
        raise BenchError("the fine code did not move in run C, so the sign of the correction is undecided")
    slope = np.polyfit(codes, periods[tracked], 1)[0]
    right = wrong == 0 and slope < 0 and int(np.count_nonzero(clear)) > 0

    # fine code at the dco's pins in the window, and how its bits leave the retiming flops
    held = dco[(dco >= start) & (dco <= stop)]
    held_codes = code_at(signals, DCO_FINE_NAMES, vdd, held - CODE_SETTLE, inverted=False)
    pins = edges(signals, "v(ref)", vdd)
    pins = pins[(pins >= start - period) & (pins + period / 2 <= signals["v(ref)"][0][-1])]
    skew, delay = code_timing(signals, DCO_FINE_NAMES, vdd, pins, period)
    figures = {
        "cycles": int(round((stop - release) / period)),
        "window_cycles": span,
        "period_jitter_pp_ps": jitter * 1e12,
        "power_mw": power * 1e3,
        "window_slips": slips,
        "window_phase_error_pp_ps": float(np.ptp(errors[window]) * 1e12),
        "in_lock": int(slips == 0 and bounded),
        "count": count,
        "count_ok": int(abs(count - 8 * RATIO) <= COUNT_TOLERANCE),
        "sign_errors": wrong,
        "signs_judged": int(np.count_nonzero(clear)),
        "period_per_lsb_fs": float(slope * 1e15),
        "correction_ok": int(right),
        "phase_error_pp_ps": float((errors.max() - errors.min()) * 1e12),
        "fine_min": int(held_codes.min()),
        "fine_max": int(held_codes.max()),
        "crosses_127_128": int(held_codes.min() <= 127 < held_codes.max()),
        "output_mhz": float(RATIO / np.mean(np.diff(reference[reference > release])) / 1e6),
    }
    if skew is not None:
        figures["fine_skew_ps"] = skew * 1e12
    if delay is not None:
        figures["code_delay_ns"] = delay * 1e9
    try:
        figures["limit_cycle_cycles"] = measure.limit_cycle_span(errors[times > release + PRESET_SETTLE_CYCLES * period])
    except measure.MeasureError:
        pass

    # lock flag and, where the run holds a lock interval, the same judgement as the settling runs
    flag_time, flag = signals["v(lock)"]
    rises = measure.crossings(flag_time, flag, vdd / 2, "rising")
    rises = rises[rises > release]
    if rises.size:
        figures["lock_flag_cycles"] = float((rises[0] - release) / period)
        judgement = lock_judgement(times, errors, reference, feedback, rises[0], span, lsb)
        figures |= {name: value for name, value in judgement.items() if name != "lock_ok"}
    return figures


def plot(signals, vdd, run, figure, label, span=LIMIT_CYCLE_SPAN, step=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    release = release_time(signals, vdd)
    reference = edges(signals, f"v({run.compared})", vdd)
    feedback = edges(signals, "v(xpll.fb)", vdd)
    times, errors = measure.phase_errors(reference, feedback[feedback > release])
    codes = code_at(signals, FINE_NAMES, vdd, times)
    flag_time, flag = signals["v(lock)"]
    shown = flag_time >= release - REFERENCE_PERIOD

    axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))[1]
    axes[0].plot(times * 1e6, errors * 1e12, ".-", markersize=3)
    if len(times) > span:
        mean_times, means = measure.averaged(times, errors, span)
        axes[0].plot(mean_times * 1e6, means * 1e12, label=f"mean over {span} cycles")
        axes[0].legend(loc="lower right", fontsize=7)
    if step is not None:
        for axis in axes:
            axis.axvline(step * 1e6, color="grey", linewidth=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].step(times * 1e6, codes, where="post", label="fine code")
    axes[1].plot(flag_time[shown] * 1e6, codes.min() - 4 + 3 * (flag[shown] > vdd / 2), label="lock flag")
    axes[1].set_ylabel("fine code")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[0].set_title(label, fontsize=8)
    plt.tight_layout()
    plt.savefig(figure, dpi=90)


# the model on the same stimulus

def selection_steps(signals, vdd, reference):
    """(time, sign) of each step, the first compared edge after a toggle of the selection and +1 towards the late source."""
    toggles = sorted([(time, 1) for time in edges(signals, "v(select)", vdd)]
                     + [(time, -1) for time in edges(signals, "v(select)", vdd, "falling")])
    steps = []
    for time, sign in toggles:
        later = reference[reference > time]
        if later.size:
            steps.append((float(later[0]), sign))
    return steps


def step_record(signals, vdd, compared, writes):
    """The settling run's signs, phase errors and fine codes by reference edge, and its steps, for the model.

    Rising edge k of the reference pin is edge k of the model. The sign taken
    at an edge is the retimed sign a quarter period before it, the code set at
    it is read on the DCO's pins half a period after it (the controller's own
    pins carry the next code), and each feedback edge belongs to the edge
    whose compared edge is nearest.
    """
    release = release_time(signals, vdd)
    pins = edges(signals, "v(ref)", vdd)
    reference = edges(signals, f"v({compared})", vdd)
    feedback = edges(signals, "v(xpll.fb)", vdd)
    times, errors = measure.phase_errors(reference, feedback[feedback > release])
    end = signals["v(late_n)"][0][-1]
    numbered = [(k, pin) for k, pin in enumerate(pins, start=1) if pin + REFERENCE_PERIOD / 2 <= end]
    late = code_at(signals, ["late_n"], vdd, [pin - REFERENCE_PERIOD / 4 for _, pin in numbered]) == 1
    codes = code_at(signals, DCO_FINE_NAMES, vdd, [pin + REFERENCE_PERIOD / 2 for _, pin in numbered], inverted=False)
    nearest = np.abs(reference[:, None] - times[None, :]).argmin(axis=0)
    owner = np.searchsorted(pins, reference[nearest] - REFERENCE_PERIOD / 2) + 1
    selected = selection_steps(signals, vdd, reference)
    steps = [(int(np.searchsorted(pins, time - REFERENCE_PERIOD / 2)) + 1, sign) for time, sign in selected]
    flag_time, flag = signals["v(lock)"]
    rises = measure.crossings(flag_time, flag, vdd / 2, "rising")
    rises = rises[rises > release]
    if not steps or not rises.size:
        raise BenchError("the settling run took no step in lock, so the model has nothing to restart from")
    before = (times > rises[0]) & (times < selected[0][0] - REFERENCE_PERIOD / 2)
    return settling.Record(list(writes), {k: 1 if is_late else -1 for (k, _), is_late in zip(numbered, late)},
                           {int(k): float(e) for k, e in zip(owner, errors)},
                           {k: int(code) for (k, _), code in zip(numbered, codes)}, steps,
                           measure.limit_cycle_span(errors[before]))


def model_run(parameters, temp_c, writes, arm_edge, stop_edge):
    """The loop model driven edge for edge as the settling run, its steps taken by the same rule.

    Returns the loop and the (edge, sign) of each step, edge being the first
    reference edge moved.
    """
    return settling.run_model(parameters, temp_c, writes, settling.StepPlan(arm_edge), stop_edge)


def restarted_figures(parameters, temp_c, record, lock_shift=0.0):
    """Runs A and B of the model restarted from the settling run's codes and phase error.

    Run A restarts at each step, run B where the phase error first leaves
    the pull-off window. The restart holds the settling run's codes, so the
    model's DCO law is moved by lock_shift fine LSBs, its own lock code less
    the settling run's, to lock at the same code.
    """
    from model.plant import Dco

    law = settling.AlteredDco(Dco.from_parameters(parameters), lock_shift)
    figures = settling.model_steps(parameters, temp_c, record, law)
    pull = settling.model_pull_in(parameters, temp_c, record, law)
    if pull is not None:
        figures["pull_in_b_ns"] = pull
    return figures


def aligned(parameters, residual_s, fine):
    """The model's parameters with the restart residual that the settling run showed, so that both start alike."""
    if residual_s is None:
        return parameters
    records = [{"band": band, "fine": fine, "ratio": RATIO, "seconds": residual_s} for band in (0, 31)]
    return parameters | {"restart_residual": records}


def model_figures(loop, steps, writes, restarted=None):
    """Runs B and A of the model, measured as the bench measures the transistors.

    Run A's figures are the restarted ones where given, and otherwise the
    model's own steps by the rule.
    """
    release = release_edge(writes)
    times, errors = settling.model_series(loop, release)
    figures = {"locked": int(bool(loop.lock))}
    if loop.first_lock is None:
        return figures
    figures["lock_flag_cycles"] = loop.first_lock - release
    figures["steps_taken"] = len(steps)
    figures["stepped"] = int(bool(steps))
    if steps:
        figures["step_cycles"] = steps[0][0] - release
    before = times < (steps[0][0] - 0.5) * REFERENCE_PERIOD if steps else np.ones(times.size, dtype=bool)
    pull = settling.pull_in(times[before], errors[before], release * REFERENCE_PERIOD)
    if pull is not None:
        figures["pull_in_b_ns"] = pull * 1e9
    try:
        span = measure.limit_cycle_span(errors[before & (times > loop.first_lock * REFERENCE_PERIOD)])
    except measure.MeasureError:
        return figures
    figures["limit_cycle_cycles"] = span
    if np.count_nonzero(before) > span:
        start = release * REFERENCE_PERIOD
        figures["mean_peak_b_ps"] = mean_peak(times[before], errors[before], span, start) * 1e12
        settle = measure.settling_time(times[before], errors[before], SETTLE_WINDOW, span, start=start)
        figures["settled_b"] = int(settle is not None)
        if settle is not None:
            figures["settle_b_ns"] = settle * 1e9
    if restarted is not None:
        figures |= restarted
    elif steps:
        figures |= settling.step_figures(times, errors, [(edge * REFERENCE_PERIOD, sign) for edge, sign in steps], span)
    return figures


def agreement(transistors, model):
    """Model against transistors in percent of the transistor figure: recovery from the steps and pull-in.

    A part that either side did not give, or a transistor figure of 0, gives
    no percentage.
    """
    figures = {}
    for key, name in (("recovery_a_ns", "settle_error_phase_pct"), ("pull_in_b_ns", "settle_error_frequency_pct")):
        value = settling.agreement(transistors.get(key), model.get(key))
        if value is not None:
            figures[name] = value
    return figures


def law_records(law, temp_c):
    """DCO records of the model that follow the behavioural DCO's law at one temperature."""
    return [{"band": band, "fine": fine, "temp_c": float(temp_c), "hz": behavioural_frequency(band, fine, law)}
            for band in range(32) for fine in (0, 64, 128, 192, 255)]


class Parameters(threading.Thread):
    """The model's parameters at the corner, measured from the blocks beside the loop runs.

    With source fitted the model's DCO is the settling runs' own behavioural
    DCO, so only the detector's offset and window are simulated.
    """

    def __init__(self, source, header, netlist, workdir, vdd, temp_c, corner, law=None):
        super().__init__()
        self.arguments = (source, header, netlist, workdir, vdd, temp_c, corner, law)
        self.result = None
        self.error = None
        self.cpu_minutes = 0.0
        self.wall_minutes = 0.0

    def run(self):
        source, header, netlist, workdir, vdd, temp_c, corner, law = self.arguments
        began = time.monotonic()
        try:
            workdir.mkdir(parents=True, exist_ok=True)
            if source == "design":
                from model.plant import design_parameters
                self.result = design_parameters(corner, temp_c)
            elif source == "fitted":
                from model.blocks import block_function
                spiceinit(workdir / "static_offset")
                offset, window = block_function("static_offset")(header, netlist, workdir / "static_offset", vdd)
                fast, step, lsb = law
                self.result = {
                    "corner": corner, "vdd": float(vdd), "temp_c": float(temp_c),
                    "dco": law_records(law, temp_c),
                    "dco_law": {"f_fast_hz": fast, "band_step": step, "fine_lsb": lsb},
                    "detector_offset_s": float(offset), "detector_window_s": float(window),
                    "generated_by": "benches/loop.py: the settling runs' fitted DCO law and the detector's "
                                    "static offset at the corner",
                }
            else:
                from model import blocks
                spiceinit(workdir)
                self.result = blocks.measure(header, netlist, workdir, vdd, temp_c, corner, jobs=1, settling=True)
        except Exception as error:  # noqa: BLE001  the loop figures stand without the model
            self.error = error
        self.wall_minutes = (time.monotonic() - began) / 60


# runs

def start(run, header, vdd):
    spiceinit(run.folder)
    (run.folder / "loop.cir").write_text(deck(run, header, vdd))
    log = open(run.folder / "loop.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "loop.cir"], stdout=log, stderr=subprocess.STDOUT, cwd=run.folder)
    run.began = run.began or time.monotonic()
    return process, log


def wait(process):
    """Exit code and CPU minutes of one child process."""
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), (usage.ru_utime + usage.ru_stime) / 60


def finish(run, process, log, header=None, vdd=None):
    """Waits for one ngspice run and keeps its own CPU time.

    ngspice can stop with "Timestep too small" where two events of the
    co-simulated and XSPICE parts fall within rounding of each other. Given
    the header and supply, such a run is made once more with one step more a
    DCO cycle, its first log kept as loop_first.log, and its CPU and wall time
    cover both.
    """
    process.returncode, minutes = wait(process)
    log.close()
    run.figures["cpu_minutes"] = run.figures.get("cpu_minutes", 0.0) + minutes
    run.figures["wall_minutes"] = (time.monotonic() - run.began) / 60
    if process.returncode != 0:
        stalled = "Timestep too small" in (run.folder / "loop.log").read_text(errors="replace")
        if stalled and header is not None and not run.retried:
            print(f"loop bench: {run.name} stopped on a time step too small, run again with {run.steps + 1} steps "
                  "a DCO cycle", file=sys.stderr)
            (run.folder / "loop.log").replace(run.folder / "loop_first.log")
            run.retried, run.steps = True, run.steps + 1
            run.figures["retried"] = 1
            return finish(run, *start(run, header, vdd), header, vdd)
        raise BenchError(f"ngspice failed in {run.name}, see {run.folder / 'loop.log'}")
    signals = measure.read_wrdata(run.folder / "loop.txt")
    run.figures["points"] = int(next(iter(signals.values()))[0].size)
    return signals


def report(prefix, figures):
    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        print(f"{prefix}{name} = {text}")


def children_minutes():
    usage = os.times()
    return (usage.children_user + usage.children_system) / 60


def thread_minutes():
    usage = resource.getrusage(resource.RUSAGE_THREAD)
    return (usage.ru_utime + usage.ru_stime) / 60


def model_side(parameters, temp_c, runs, settling_frequency, own_dco, vdd, compared):
    """Model runs B and A, each from its transistor run's preset writes and restart residual.

    Run A's recovery comes from the model restarted at each of the transistor
    run's steps from its codes and phase error there, and run B's pull-in
    from the model's own run.
    """
    from model.plant import Dco

    figures = {}
    used = None
    for key, run, run_figures, signals in runs:
        residual = run_figures.get("restart_residual_ps")
        if residual is None:
            print(f"loop bench: no model {run.name}, the transistor run gave no restart residual", file=sys.stderr)
            continue
        writes, fine, shift = run.writes, run.fine, 0.0
        if own_dco:
            # a measured table interpolates the fine law between bands, so the model starts
            # as many of its own LSBs off its own lock as the transistor run did
            model_dco = Dco.from_parameters(parameters)
            model_lock = lock_code(lambda b, f: model_dco.frequency(b, f, temp_c), run.band)
            shift = model_lock - lock_code(settling_frequency, run.band)
            fine = min(255, max(0, int(round(run.fine + shift))))
            writes = register_writes(run.band, fine)
            figures[f"{key}_start_fine"] = fine
        given = aligned(parameters, residual * 1e-12, fine)
        arm = run.arm_edge if run.arm_edge is not None else run.stop_edge + 1
        loop, steps = model_run(given, temp_c, writes, arm, run.stop_edge)
        restarted = None
        if signals is not None:
            record = step_record(signals, vdd, compared, run.writes)
            restarted = {name: value for name, value in restarted_figures(given, temp_c, record, shift).items()
                         if name != "pull_in_b_ns"}
        own = model_figures(loop, steps, writes, restarted)
        figures |= {f"{key}_{name}": value for name, value in own.items()}
        if used is None:
            used = given
        else:
            used = used | {f"restart_residual_{key}": given.get("restart_residual")}
    return figures, used


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks from benches/behavioural in every run, or all")
    parser.add_argument("--substitute", action="store_true",
                        help="runs B and A on the behavioural DCO, divider and counter fitted at the corner")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off tool")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--b-cycles", type=int, default=RUN_B_CYCLES, help="reference cycles of run B")
    parser.add_argument("--c-window", type=int, default=None,
                        help="run C's judged cycles in place of run B's limit-cycle period, while developing")
    parser.add_argument("--plot", default=None, help="figure of run B, written as PNG")
    parser.add_argument("--runs", default="b,a,c", help="runs to make while developing: b, a, c; a and c follow b")
    parser.add_argument("--model", default="fitted", choices=("fitted", "measured", "design", "none"),
                        help="parameters of the model compared with runs B and A")
    args = parser.parse_args()
    blocks = CELLS if args.behavioural == "all" else tuple(b for b in args.behavioural.split(",") if b)
    unknown = set(blocks) - set(CELLS)
    if unknown:
        raise BenchError(f"unknown blocks {sorted(unknown)}")

    runs = set(args.runs.split(","))
    if not runs or runs - {"b", "a", "c"} or "b" not in runs:
        raise BenchError(f"unknown runs {args.runs}: b, a and c, with b always")
    top = ROOT / "spice" / "dufsarclock.spice"
    if "SIGNOFF_DIR" in os.environ:
        workdir = Path(setting("SIGNOFF_DIR")).resolve()
        header = Path(setting("SIGNOFF_HEADER")).resolve()
        netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
        vdd = float(setting("SIGNOFF_VDD"))
        corner = setting("SIGNOFF_CORNER")
        temp_c = float(setting("SIGNOFF_TEMP"))
        dco_source = "the sign-off tool's, the extracted one where its configuration names it"
        if (blocks or runs != {"b", "a", "c"} or args.model != "fitted" or args.c_window is not None
                or args.b_cycles != RUN_B_CYCLES):
            raise BenchError("the sign-off tool runs every run, whole, on the blocks it names")
    else:
        corner = args.corner
        temp_c = CORNER_TEMPERATURES[corner]
        workdir = Path(args.workdir or ROOT / "build" / "loop" / f"{corner}-{args.behavioural or 'transistors'}").resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        header, vdd = standalone_header(corner, workdir)
        netlist = cell_netlist(blocks, workdir / "cells.spice")
        dco_source = f"extracted, {source_of('dco').relative_to(ROOT)}"
        print(f"loop bench: dco from {source_of('dco')}", file=sys.stderr)
        top = workdir / "dufsarclock.spice"
        top.write_text((ROOT / "spice" / "dufsarclock.spice").read_text())
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim")
    began = time.monotonic()

    # preset codes
    before = children_minutes()
    law, fixture_shift = None, None
    if "dco" in blocks:
        law = (1.44e9, 0.10, 0.0012)
        settling_frequency = behavioural_frequency
        band, fine = choose_codes(behavioural_frequency)
    else:
        band, fine, measured, fixture_shift = transistor_codes(header, netlist, workdir, vdd)
        settling_frequency = measured_law(band, measured)
        law = fitted_law(band, measured)
        if args.substitute:
            settling_frequency = lambda b, f: behavioural_frequency(b, f, law)  # noqa: E731
            band, fine = choose_codes(settling_frequency)
    parts = {"dco": (children_minutes() - before, (time.monotonic() - began) / 60)}

    settling_blocks = tuple(sorted(set(blocks) | set(SUBSTITUTE))) if args.substitute else blocks
    on = "behavioural " + ", ".join(settling_blocks) if settling_blocks else "transistors"
    short = "behavioural DCO and dividers" if args.substitute else ("behavioural" if blocks else "transistors")
    settling_netlist = netlist
    if args.substitute:
        settling_netlist = cell_netlist(settling_blocks, workdir / "settling_cells.spice", netlist, law)
    compared = "ref" if "detector" in blocks else "xpll.xdetector.replica_out"

    # the model's parameters beside the runs
    before = children_minutes()
    parameters = None
    if args.model != "none":
        parameters = Parameters(args.model, header, netlist, workdir / "model", vdd, temp_c, corner, law)
        parameters.start()

    # run B alone: eight LSBs above the lock code, until locked with its limit cycle measured
    settle_fine = fine + FREQUENCY_STEP_LSB
    writes_b = register_writes(band, settle_fine)
    run_b = Run("run B", workdir / "run_b", settling_netlist, band, settle_fine, writes_b, STEPS_SETTLING,
                release_edge(writes_b) + args.b_cycles, None, compared, top)
    signals_b = finish(run_b, *start(run_b, header, vdd), header, vdd)
    lsb_b = lock_lsb(settling_frequency, band, lock_code(settling_frequency, band))
    run_b.figures |= settling_figures(signals_b, vdd, compared, band, settle_fine, armed=False, lsb=lsb_b)
    run_b.figures |= {"lock_lsb_pct": 100 * lsb_b}

    # runs A and C side by side from run B's end: its band, its mean fine code over the
    # last limit-cycle period, and that period
    if "end_fine_mean" in run_b.figures and "limit_cycle_cycles" in run_b.figures:
        end_band, end_fine = run_b.figures["band"], int(round(run_b.figures["end_fine_mean"]))
        span, from_b = run_b.figures["limit_cycle_cycles"], 1
    else:
        print("loop bench: run B gave no end state in lock, so runs A and C start at the fitted lock code "
              f"and run C covers {LIMIT_CYCLE_COVER} cycles", file=sys.stderr)
        end_band, end_fine = band, int(round(lock_code(settling_frequency, band)))
        span, from_b = LIMIT_CYCLE_COVER, 0
    window = span if args.c_window is None else args.c_window
    writes_end = register_writes(end_band, end_fine)
    lsb_end = lock_lsb(settling_frequency, end_band, lock_code(settling_frequency, end_band))
    arm_a = release_edge(writes_end) + RUN_A_ARM
    run_a = Run("run A", workdir / "run_a", settling_netlist, end_band, end_fine, writes_end, STEPS_SETTLING,
                settling.StepPlan(arm_a).stop_edge, arm_a, compared, top)
    run_c = Run("run C", workdir / "run_c", netlist, end_band, end_fine, writes_end, STEPS_JITTER,
                release_edge(writes_end) + PRESET_SETTLE_CYCLES + window + 1, None, compared, top)
    chosen = [run for run, key in ((run_a, "a"), (run_c, "c")) if key in runs]
    started = [(run, *start(run, header, vdd)) for run in chosen]

    # the model while the transistors run
    model, used, model_minutes = {}, None, 0.0
    if parameters is not None:
        parameters.join()
        if parameters.error is not None:
            print(f"loop bench: no model comparison, the model's parameters failed: {parameters.error}", file=sys.stderr)
        else:
            (workdir / "model").mkdir(parents=True, exist_ok=True)
    signals = {}
    for run, process, log in started:
        signals[run.name] = finish(run, process, log, header, vdd)
        if run is run_a:
            run_a.figures |= settling_figures(signals[run.name], vdd, compared, end_band, end_fine, armed=True,
                                              lsb=lsb_end)
            if "limit_cycle_cycles" not in run_a.figures:
                run_a.figures |= settling_figures(signals[run.name], vdd, compared, end_band, end_fine, armed=True,
                                                  lsb=lsb_end, span=span)
    if parameters is not None and parameters.error is None:
        used_before = thread_minutes()
        model_runs = [("b", run_b, run_b.figures, None)]
        if "a" in runs:
            model_runs.append(("a", run_a, run_a.figures, signals[run_a.name]))
        model, used = model_side(parameters.result, temp_c, model_runs, settling_frequency,
                                 args.model != "fitted", vdd, compared)
        model_minutes = thread_minutes() - used_before
        (workdir / "model" / "parameters.json").write_text(
            json.dumps(used if used is not None else parameters.result, indent=1, default=str))
    if "c" in runs:
        run_c.figures |= lock_check_figures(signals[run_c.name], vdd, compared, end_band, end_fine, window, lsb_end)
    if parameters is not None:
        loops = sum(run.figures["cpu_minutes"] for run in [run_b] + chosen)
        parts["model_parameters"] = (max(0.0, children_minutes() - before - loops), parameters.wall_minutes)
    parts["run_b"] = (run_b.figures["cpu_minutes"], run_b.figures["wall_minutes"])
    for run, key in ((run_a, "run_a"), (run_c, "run_c")):
        if run in chosen:
            parts[key] = (run.figures["cpu_minutes"], run.figures["wall_minutes"])
    parts["model_runs"] = (model_minutes, model_minutes)

    if args.plot:
        plot(signals_b, vdd, run_b, args.plot, f"run B, {short}, {corner}, N {RATIO} (generated by benches/loop.py)",
             run_b.figures.get("limit_cycle_cycles", LIMIT_CYCLE_SPAN))

    print(f"# dco netlist: {dco_source}")
    print(f"# runs B and A: {on}; run C: "
          + ("behavioural " + ", ".join(blocks) if blocks else "transistors, output buffer included"))
    figures = {"settling_on_transistors": int(not settling_blocks), "run_c_on_transistors": int(not blocks),
               "preset_band": band, "preset_fine": fine, "run_c_band": end_band, "run_c_fine": end_fine,
               "run_c_from_run_b": from_b, "limit_cycle_cycles": span}
    if fixture_shift is not None:
        figures["dco_fixture_shift_pct"] = 100 * fixture_shift
    for name in ("frequency_error_lsb", "slips"):
        if name in run_b.figures:
            figures[name] = run_b.figures[name]
    if runs == {"b", "a", "c"}:
        locked = (run_b.figures["locked"] and run_c.figures["count_ok"] and run_c.figures["correction_ok"]
                  and run_c.figures["in_lock"])
        figures |= {"locked": int(locked), "period_jitter_pp_ps": run_c.figures["period_jitter_pp_ps"],
                    "power_mw": run_c.figures["power_mw"], "run_c_cycles": run_c.figures["cycles"]}
    for part, (cpu, wall) in parts.items():
        figures[f"cpu_minutes_{part}"] = round(cpu, 4)
        figures[f"wall_minutes_{part}"] = round(wall, 4)
    figures["cpu_minutes"] = sum(cpu for cpu, _ in parts.values())
    figures["wall_minutes"] = (time.monotonic() - began) / 60
    transistors = {name: run.figures[name] for run, name in ((run_b, "pull_in_b_ns"), (run_a, "recovery_a_ns"))
                   if name in run.figures}
    modelled = {name: model[f"{part}_{name}"] for part, name in (("b", "pull_in_b_ns"), ("a", "recovery_a_ns"))
                if f"{part}_{name}" in model}
    figures |= agreement(transistors, modelled)
    report("", figures)
    report("b_", run_b.figures)
    report("a_", run_a.figures)
    report("c_", run_c.figures)
    report("model_", model)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
