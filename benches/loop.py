#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = RATIO * REFERENCE_HZ
PHASE_STEP = 500e-12
EDGE = 100e-12
BLOCKS = ("bias", "dco", "divider", "counter", "detector", "buffer")
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build" / "cosim" / "dufsarclock_cosim.so"
BEHAVIOURAL = ROOT / "benches" / "behavioural"


# reference cycles of the run
RESET_CYCLES = 1
ENABLE_CYCLE = 4
STEP_CYCLE = 8
SETTLE_CYCLES = 48
HOLD_CYCLES = 16
JITTER_CYCLES = 12

# windows from the loop model's limit cycle: raw phase error in lock, and its
# average over one limit-cycle period for settling
LOCK_WINDOW = 1000e-12
SETTLE_WINDOW = 200e-12
LIMIT_CYCLE_SPAN = 18

# registers of the controller
CONTROL, OVERRIDE = 0x0, 0x4
PRESET_MODE = 1 << 7


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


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


def behavioural_netlist(blocks, workdir):
    text = []
    for block in BLOCKS:
        if block in blocks:
            source = (BEHAVIOURAL / f"{block}.spice").read_text()
            text.append(source)
        else:
            text.append((ROOT / "spice" / f"{block}.spice").read_text())
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(text))
    return netlist


# codes for the target

def behavioural_frequency(band, fine):
    return 1.44e9 / (1 + 0.10 * band) * (1 + 0.0012 * (fine - 128))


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


def transistor_codes(header, netlist, workdir, vdd):
    """Search the bands at fine 128 as the coarse SAR does, then interpolate the fine code."""
    sys.path.insert(0, str(ROOT / "benches"))
    import dco

    measured = {}

    def frequency(band, fine):
        if (band, fine) not in measured:
            folder = workdir / f"dco_{band}_{fine}"
            measured[(band, fine)] = dco.measure_frequencies([(band, fine)], header, netlist, folder, vdd)[(band, fine)] * 1e6
        return measured[(band, fine)]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if frequency(trial, 128) > TARGET_HZ:
            band = trial
    candidates = [b for b in (band, band + 1) if b < 32]
    band = min(candidates, key=lambda b: abs(frequency(b, 128) - TARGET_HZ))
    low, high = frequency(band, 112), frequency(band, 144)
    if not high > low:
        raise BenchError(f"fine code does not tune band {band}")
    fine = int(round(112 + (TARGET_HZ - low) / (high - low) * 32))
    if not 0 <= fine <= 255:
        raise BenchError(f"no fine code reaches {TARGET_HZ / 1e6:.0f} MHz in band {band}")
    return band, fine


# stimulus

def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def register_writes(band, fine):
    return [
        (OVERRIDE, (band << 8) | fine),
        (CONTROL, PRESET_MODE),
    ]


def bus_file(writes, path):
    """d_source vectors: reg_write, reg_addr[3:0], reg_wdata[15:0], changed at falling reference edges."""
    lines = [f"0 {' '.join(['0s'] * 21)}"]
    cycle = RESET_CYCLES + 1
    for address, data in writes:
        states = [1] + bits(address, 4) + bits(data, 16)
        lines.append(f"{(cycle + 0.5) * REFERENCE_PERIOD:.6e} {' '.join(f'{s}s' for s in states)}")
        cycle += 1
    lines.append(f"{(cycle + 0.5) * REFERENCE_PERIOD:.6e} {' '.join(['0s'] * 21)}")
    if cycle > ENABLE_CYCLE:
        raise BenchError("register writes run into the enable")
    path.write_text("\n".join(lines) + "\n")


def reference_edges(stop_cycle):
    """Rising edges of the reference, with the phase step from STEP_CYCLE on."""
    return [k * REFERENCE_PERIOD + (PHASE_STEP if k >= STEP_CYCLE else 0.0) for k in range(1, stop_cycle + 1)]


def reference_source(edges, vdd):
    # the source drives the inverted reference into a kit inverter
    points = [(0.0, vdd)]
    for rise in edges:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise, vdd), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, vdd)]
    return "vref_source ref_n 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def deck(header, netlist, workdir, vdd, edges, stop, step, probes):
    count_nodes = " ".join(f"~d_count_n{i}" for i in reversed(range(9)))
    analog_counts = " ".join(f"count_n{i}" for i in reversed(range(9)))
    digital_counts = " ".join(f"d_count_n{i}" for i in reversed(range(9)))
    band = [f"band_n{i}" for i in reversed(range(5))]
    fine = [f"fine_n{i}" for i in reversed(range(8))]
    ratio = [f"n_n{i}" for i in reversed(range(6))]
    controls = band + fine + ratio + ["run_n", "gate_n", "clear_n"]
    bus = ["d_write"] + [f"d_addr{i}" for i in reversed(range(4))] + [f"d_data{i}" for i in reversed(range(16))]
    rdata = [f"d_rdata{i}" for i in reversed(range(16))]
    ratio_inputs = " ".join("d_high" if b else "d_low" for b in bits(RATIO, 6))
    top_ports = " ".join(controls) + " " + analog_counts + " late_n clk_out"
    return f"""dufsarclock closed loop at one corner
.include {header}
.include {KIT_CELLS}
.include {netlist}
.include {ROOT / 'spice' / 'dufsarclock.spice'}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
{reference_source(edges, vdd)}
xreference ref_n 0 0 vddl vddl ref sky130_fd_sc_hd__inv_2
xpll vdd vddl 0 ref {top_ports} dufsarclock
cclock_root clk_out 0 150f

* controller
vreset reset 0 pwl(0 0 {RESET_CYCLES * REFERENCE_PERIOD + REFERENCE_PERIOD / 2:.6e} 0 {RESET_CYCLES * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + EDGE:.6e} {vdd})
venable enable 0 pwl(0 0 {(ENABLE_CYCLE + 0.5) * REFERENCE_PERIOD:.6e} 0 {(ENABLE_CYCLE + 0.5) * REFERENCE_PERIOD + EDGE:.6e} {vdd})
vlow low 0 0
vhigh high 0 {vdd}
ainputs [ref reset enable low high late_n {analog_counts}] [d_ref d_reset d_enable d_low d_high d_late_n {digital_counts}] to_digital
abus [{' '.join(bus)}] bus
actrl [d_ref d_reset d_enable d_low {ratio_inputs} {count_nodes} ~d_late_n {' '.join(bus)}]
+ [{' '.join('~d_' + n for n in controls)} d_lock d_error {' '.join(rdata)}] controller
aoutputs [{' '.join('d_' + n for n in controls)} d_lock] [{' '.join(controls)} lock] to_analog
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model controller d_cosim(simulation="{COSIM}" delay=300p)
.model bus d_source(input_file="{workdir / 'bus.txt'}")

.options method=trap
.control
set num_threads=1
save {' '.join(probes)}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
set wr_singlescale
set wr_vecnames
wrdata {workdir / 'loop.txt'} {' '.join(probes)}
.endc
.end
"""


# figures

def code_value(signals, names, vdd):
    total = None
    for weight, name in zip(reversed(range(len(names))), names):
        time_axis, value = signals[f"v({name})"]
        bit = (value < vdd / 2).astype(int) << weight
        total = bit if total is None else total + bit
    return time_axis, total


FINE_NAMES = [f"fine_n{i}" for i in reversed(range(8))]
BAND_NAMES = [f"band_n{i}" for i in reversed(range(5))]


def probes(compared):
    names = ["v(ref)", f"v({compared})", "v(xpll.fb)", "v(xpll.dco_out)", "v(xpll.run_local)", "v(lock)", "i(vdd)"]
    return list(dict.fromkeys(names + [f"v({n})" for n in FINE_NAMES + BAND_NAMES]))


def analyse(path, vdd, compared):
    """Figures of one run; the phase error is taken where the sampling flop compares."""
    signals = measure.read_wrdata(path, probes(compared))
    half = vdd / 2

    reference = measure.crossings(*signals[f"v({compared})"], half, "rising")
    feedback = measure.crossings(*signals["v(xpll.fb)"], half, "rising")
    release = measure.crossings(*signals["v(xpll.run_local)"], half, "rising")
    dco = measure.crossings(*signals["v(xpll.dco_out)"], half, "rising")
    if release.size == 0:
        raise BenchError("the DCO was never released")
    release = release[-1]
    feedback = feedback[feedback > release]
    if feedback.size < SETTLE_CYCLES:
        raise BenchError(f"only {feedback.size} feedback edges after the release")
    times, errors = measure.phase_errors(reference, feedback)

    step_time = STEP_CYCLE * REFERENCE_PERIOD
    settle = measure.settling_time(times, errors, SETTLE_WINDOW, LIMIT_CYCLE_SPAN, start=step_time)
    flag_time, flag = signals["v(lock)"]
    is_locked = measure.locked(flag_time, flag, times, errors, LOCK_WINDOW, HOLD_CYCLES)

    # restart latency left after the replica: the first feedback edge against the
    # compared edge of the reference edge that released the DCO, less N periods
    pins = measure.crossings(*signals["v(ref)"], half, "rising")
    released_by = pins[pins <= release][-1]
    compared_edge = reference[reference >= released_by][0]
    first_periods = measure.periods(dco[(dco > feedback[0]) & (dco <= feedback[1])])
    residual = feedback[0] - compared_edge - RATIO * float(first_periods.mean())

    # lock interval: last JITTER_CYCLES reference cycles
    stop = reference[-1]
    start = stop - JITTER_CYCLES * REFERENCE_PERIOD
    jitter = measure.period_jitter(dco, start, stop)
    time_axis, current = signals["i(vdd)"]
    inside = (time_axis >= start) & (time_axis <= stop)
    supply = -float(sum((current[inside][1:] + current[inside][:-1]) / 2 * (time_axis[inside][1:] - time_axis[inside][:-1])) / (stop - start))

    fine_time, fine_code = code_value(signals, FINE_NAMES, vdd)
    _, band_code = code_value(signals, BAND_NAMES, vdd)
    last = fine_time >= start
    return {
        "locked": int(is_locked),
        "settled": int(settle is not None),
        "phase_error_last_ps": float(errors[-1] * 1e12),
        "phase_error_pp_lock_ps": float((errors[-HOLD_CYCLES:].max() - errors[-HOLD_CYCLES:].min()) * 1e12),
        "period_jitter_pp_ps": jitter * 1e12,
        "power_mw": supply * vdd * 1e3,
        "restart_residual_ps": residual * 1e12,
        "fine_min": int(fine_code[last].min()),
        "fine_max": int(fine_code[last].max()),
        "band": int(band_code[-1]),
    } | ({} if settle is None else {"settle_ns": settle * 1e9})


def plot(path, vdd, compared, figure):
    """Phase error and fine code of one run, for the datasheet."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    signals = measure.read_wrdata(path, probes(compared))
    reference = measure.crossings(*signals[f"v({compared})"], vdd / 2, "rising")
    feedback = measure.crossings(*signals["v(xpll.fb)"], vdd / 2, "rising")
    release = measure.crossings(*signals["v(xpll.run_local)"], vdd / 2, "rising")[-1]
    times, errors = measure.phase_errors(reference, feedback[feedback > release])
    fine_time, fine_code = code_value(signals, FINE_NAMES, vdd)
    flag_time, flag = signals["v(lock)"]

    axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))[1]
    axes[0].plot(times * 1e6, errors * 1e12, ".-")
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(fine_time * 1e6, fine_code, label="fine code")
    axes[1].plot(flag_time * 1e6, 128 + 8 * (flag > vdd / 2), label="lock flag")
    axes[1].set_ylabel("fine code")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="lower right")
    axes[1].set_xlim((release - REFERENCE_PERIOD) * 1e6, flag_time[-1] * 1e6)
    shown = fine_time >= release
    axes[1].set_ylim(fine_code[shown].min() - 12, fine_code[shown].max() + 12)
    axes[0].set_title("closed loop, transistors, tt, N 16, 500 ps phase step (generated by benches/loop.py)", fontsize=8)
    plt.tight_layout()
    plt.savefig(figure, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks to take from benches/behavioural, or all")
    parser.add_argument("--corner", default="tt", help="corner when run outside the sign-off tool")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--plot", default=None, help="figure of the run, written as PNG")
    args = parser.parse_args()
    blocks = BLOCKS if args.behavioural == "all" else tuple(b for b in args.behavioural.split(",") if b)
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise BenchError(f"unknown blocks {sorted(unknown)}")

    inside_signoff = "SIGNOFF_DIR" in os.environ
    if inside_signoff:
        workdir = Path(setting("SIGNOFF_DIR"))
        header = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        vdd = float(setting("SIGNOFF_VDD"))
        if blocks:
            raise BenchError("behavioural blocks are never used under the sign-off tool")
    else:
        workdir = Path(args.workdir or ROOT / "build" / "loop" / (args.behavioural.replace(",", "_") or "transistors"))
        workdir.mkdir(parents=True, exist_ok=True)
        header, vdd = standalone_header(args.corner, workdir)
        netlist = behavioural_netlist(blocks, workdir)
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim")

    started = time.time()
    if "dco" in blocks:
        band, fine = choose_codes(behavioural_frequency)
    else:
        band, fine = transistor_codes(header, netlist, workdir, vdd)
    print(f"preset band {band} fine {fine}", file=sys.stderr)

    bus_file(register_writes(band, fine), workdir / "bus.txt")
    stop_cycle = STEP_CYCLE + SETTLE_CYCLES
    edges = reference_edges(stop_cycle + 1)
    stop = stop_cycle * REFERENCE_PERIOD + PHASE_STEP + REFERENCE_PERIOD / 4
    step = 1 / TARGET_HZ / 50
    compared = "ref" if "detector" in blocks else "xpll.xdetector.replica_out"
    (workdir / "loop.cir").write_text(deck(header, netlist, workdir, vdd, edges, stop, step, probes(compared)))
    with open(workdir / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(workdir / "loop.cir")], stdout=log, stderr=subprocess.STDOUT,
                                cwd=workdir)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed, see {workdir / 'loop.log'}")
    figures = analyse(workdir / "loop.txt", vdd, compared)
    if args.plot:
        plot(workdir / "loop.txt", vdd, compared, args.plot)
    figures["preset_band"] = band
    figures["preset_fine"] = fine
    figures["cpu_minutes"] = (time.time() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
