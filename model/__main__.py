import argparse
import math
import statistics
from dataclasses import replace

from . import linear, studies
from .loop import REFERENCE_PERIOD, Dco, Settings

SETTLE_SPAN = 18
SETTLE_WINDOW = 200e-12
CANDIDATES = [(1, (kp,)) for kp in range(1, 9)] + [
    (2, (3,)), (2, (4,)),
    (1, (1, 1)), (1, (0, 2)), (1, (1, 0, 1)), (1, (1, 0, 0, 1)), (1, (1, 0, 0, 2)), (1, (1, 1, 0, 0, 1)),
]


def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def period_jitter(code_swing, dco):
    return code_swing * dco.fine_lsb / dco.anchor_hz


def candidates(dco):
    print("Filter candidates (worst lock point over eighths of an LSB)")
    print(f"{'latency':>7} {'taps':<16} {'Kp':>2} {'bw MHz':>7} {'quiet':>6} {'peak dB':>7} "
          f"{'sigma ps':>8} {'code pp':>7} {'jit ps':>6} {'period':>6} {'|e| ps':>6}")
    for latency, taps in CANDIDATES:
        row = studies.candidate(latency, taps, dco)
        if row.sigma_s > 2e-9:
            print(f"{latency:>7} {str(taps):<16} {sum(taps):>2}  no bounded limit cycle")
            continue
        print(f"{latency:>7} {str(taps):<16} {sum(taps):>2} {row.bandwidth_hz / 1e6:7.2f} "
              f"{row.noiseless_bandwidth_hz / 1e6:6.2f} {row.peaking_db:7.1f} {ps(row.sigma_s):>8} "
              f"{row.code_swing:>7} {period_jitter(row.code_swing, dco) * 1e12:6.1f} {row.period:6.1f} "
              f"{ps(row.phase_peak_s):>6}")
    print()


def limit_cycle(settings, dco):
    quiet = replace(dco, jitter_s=0.0)
    cycles = studies.worst_limit_cycle(settings, quiet)
    print("Limit cycle, no random jitter, lock point at code 128 plus each eighth of an LSB")
    print(f"{'fraction':>8} {'period':>6} {'code pp':>7} {'integral pp':>11} {'phase pp ps':>11} "
          f"{'|e| max ps':>10}  pattern")
    for fraction, cycle in zip(studies.FRACTIONS, cycles):
        print(f"{fraction:8.3f} {cycle.period:6.1f} {cycle.code_swing:>7} {cycle.integral_swing:>11} "
              f"{ps(cycle.phase_swing_s):>11} {ps(cycle.phase_peak_s):>10}  {cycle.pattern[:40]}")
    worst = max(c.code_swing for c in cycles)
    print(f"period jitter from the code swing: {worst} LSB x {dco.fine_lsb:.2%} x "
          f"{1e12 / dco.anchor_hz:.0f} ps = {period_jitter(worst, dco) * 1e12:.1f} ps")
    print()
    return cycles


def bandwidth(settings, dco):
    taps, latency = settings.filter.proportional_taps, settings.filter.latency
    corner, peaking, sigma, fraction = studies.tracking_bandwidth(settings, dco)
    quiet = studies.tracking_bandwidth(settings, replace(dco, jitter_s=0.0))
    print(f"Tracking bandwidth, DCO random jitter {ps(dco.jitter_s)} ps rms a reference period")
    print(f"  sigma at the detector {ps(sigma)} ps, detector gain {linear.detector_gain(sigma) * 1e-9:.2f} /ns, "
          f"corner {corner / 1e6:.2f} MHz, peaking {peaking:.1f} dB (worst at fraction {fraction:.3f})")
    print(f"  without random jitter: sigma {ps(quiet[2])} ps, corner {quiet[0] / 1e6:.2f} MHz")
    for amplitude in (50e-12, 200e-12):
        frequencies = [0.5e6, 1e6, 2e6, 3e6, 4e6, 5e6, 7e6, 10e6]
        gains = studies.simulated_transfer(settings, dco, frequencies, amplitude)
        shown = ", ".join(f"{f / 1e6:g} MHz {20 * math.log10(g):+.1f}" for f, g in zip(frequencies, gains))
        print(f"  simulated transfer at {ps(amplitude)} ps modulation (dB): {shown}")
    print()


def ramp(settings, dco):
    print("Temperature ramp, 10 C/ms over -40 to 125 C, DCO at -0.15 %/C, N 16")
    print(f"{'table error':>11} {'direction':>12} {'peak ps':>8} {'slips':>5} {'drops':>5} {'handovers':>9} {'scale':>6}")
    for error in (0.0, -0.1, 0.1, -0.2, 0.2):
        for start, stop in ((-40, 125), (125, -40)):
            result = studies.ramp(replace(settings, table_error=error), dco, start, stop)
            print(f"{error:>+11.0%} {f'{start} to {stop}':>12} {ps(result.peak_error_s):>8} {result.slips:>5} "
                  f"{result.lock_drops:>5} {result.handovers:>9} {result.scale:6.3f}")
    print()


def lock_rule(settings, dco, starts):
    rule = settings.lock
    print(f"Lock rule: window {rule.window}, sign changes >= {rule.min_changes}, integral range <= "
          f"{rule.max_integral_range} LSB, last count within 8N +-{rule.count_tolerance}, "
          f"loss after {rule.unlock_run} equal signs or two counts off")
    for code_range, phase_range in ((2.0, 0.3e-9), (4.0, 1e-9), (8.0, 1e-9)):
        result = studies.near_lock_starts(settings, dco, starts=starts, code_range=code_range,
                                          phase_range_s=phase_range, window_s=1e-9)
        times = sorted(result.times)
        print(f"  starts within +-{code_range:g} LSB and +-{phase_range * 1e9:g} ns: locked {result.locked}/{result.starts}, "
              f"detection median {statistics.median(times)} max {times[-1]} cycles, "
              f"flagged with |e| > 1 ns {result.early}, lost within 400 cycles {result.dropped}")
    for error in (0.2, -0.2):
        false, flags = studies.false_lock(settings, dco, error)
        without = studies.false_lock(replace(settings, lock=replace(rule, use_count=False)), dco, error)
        print(f"  DCO {error:+.0%} off, 10 runs of 2000 cycles: false flags {false} (of {flags} flags); "
              f"without the count test {without[0]}")
    print()


def cold_lock(settings, dco):
    runs = studies.cold_lock(settings, dco)
    worst = max(runs, key=lambda run: run[2] if run[2] is not None else 10**6)
    print("Cold lock, enable to lock flag, N 8 to 16, three DCO anchors within +-3 %")
    print(f"  tracking starts at cycle {runs[0][3]}, lock flag at worst cycle {worst[2]} (N {worst[0]}), "
          f"handovers in tracking {max(run[5] for run in runs)}, SAR codes {min(r[4] for r in runs)} to {max(r[4] for r in runs)}")
    print()


def windows(settings, dco, cycles):
    peak = max(c.phase_peak_s for c in cycles)
    print("Windows for the transistor benches")
    print(f"  in-lock window +-1000 ps on the raw phase error (limit cycle peak {ps(peak)} ps)")
    print(f"  settling: phase error averaged over {SETTLE_SPAN} cycles, window +-{ps(SETTLE_WINDOW)} ps")
    steps = [studies.phase_step(settings, dco, window_s=SETTLE_WINDOW, span=SETTLE_SPAN, fraction=f)
             for f in studies.FRACTIONS]
    shown = ", ".join("not settled" if s is None else f"{s:.1f}" for s in steps)
    print(f"  500 ps phase step at the first early sign, settling cycles at each eighth of an LSB: {shown}")
    print()


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model design figures")
    parser.add_argument("--quick", action="store_true", help="leave out the filter candidates and the ramp")
    parser.add_argument("--starts", type=int, default=1000, help="random near-lock starts")
    arguments = parser.parse_args()

    dco = Dco()
    settings = Settings()
    taps = settings.filter.proportional_taps
    print(f"Loop model at {dco.anchor_hz / 1e6:.0f} MHz, N {settings.n}, reference {1e-6 / REFERENCE_PERIOD:.0f} MHz, "
          f"fine LSB {dco.fine_lsb:.2%} ({ps(dco.lsb_phase())} ps a reference cycle)")
    print(f"Filter: latency {settings.filter.latency} register stage, integral 1 LSB a cycle, "
          f"proportional taps {taps} on the signs (Kp {settings.filter.kp})")
    print()
    if not arguments.quick:
        candidates(dco)
    cycles = limit_cycle(settings, dco)
    bandwidth(settings, dco)
    lock_rule(settings, dco, arguments.starts)
    cold_lock(settings, dco)
    windows(settings, dco, cycles)
    if not arguments.quick:
        ramp(settings, dco)


if __name__ == "__main__":
    main()
