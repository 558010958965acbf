import argparse
import json

from . import plant, rows, studies
from .plant import REFERENCE_PERIOD
from .rows import LOCK_LIMIT


def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def candidates(parameters, temp_c):
    print("Proportional taps of the gain register at N 16 (bw, sigma and the estimated rj with random jitter, "
          "the other columns without)")
    print(f"{'taps':<34} {'Kp':>2} {'bw MHz':>7} {'quiet':>6} {'peak dB':>7} {'sigma ps':>8} {'code pp':>7} "
          f"{'jit ps':>6} {'period':>6} {'|e| ps':>6} {'rj ps':>6}")
    for taps in studies.CANDIDATE_TAPS:
        try:
            noisy = studies.limit_cycle(parameters, temp_c=temp_c, taps=taps)
            quiet = studies.limit_cycle(parameters, temp_c=temp_c, taps=taps, jitter=False)
        except studies.RowError as error:
            print(f"{studies.describe_taps(taps):<34} {bin(taps).count('1'):>2}  {error}")
            continue
        corner, peaking = studies.corner(noisy)
        quiet_corner, _ = studies.corner(quiet)
        print(f"{studies.describe_taps(taps):<34} {bin(taps).count('1'):>2} {corner / 1e6:7.2f} "
              f"{quiet_corner / 1e6:6.2f} {peaking:7.1f} {ps(noisy.sigma_s):>8} {quiet.code_swing:>7} "
              f"{studies.period_jitter(quiet) * 1e12:6.1f} {quiet.period:6.1f} {ps(quiet.phase_peak_s):>6} "
              f"{studies.random_jitter(parameters, noisy) * 1e12:6.1f}")
    print()


def chosen(parameters, temp_c):
    noisy = studies.limit_cycle(parameters, temp_c=temp_c)
    quiet = studies.limit_cycle(parameters, temp_c=temp_c, jitter=False)
    corner, peaking = studies.corner(noisy)
    quiet_corner, _ = studies.corner(quiet)
    print(f"Chosen filter {studies.CHOSEN}, N 16 at {temp_c:g} C")
    print(f"  limit cycle without random jitter: period {quiet.period:.1f} cycles, code {quiet.code_swing} LSB pp, "
          f"integral {quiet.integral_swing} LSB pp, phase {ps(quiet.phase_swing_s)} ps pp, |e| {ps(quiet.phase_peak_s)} ps")
    print(f"  period change from the code swing: {studies.period_jitter(quiet) * 1e12:.1f} ps at 800 MHz")
    print(f"  sigma at the detector {ps(noisy.sigma_s)} ps ({ps(quiet.sigma_s)} ps without random jitter), "
          f"corner {corner / 1e6:.2f} MHz ({quiet_corner / 1e6:.2f} MHz), peaking {peaking:.1f} dB")
    print()


def settling(parameters, temp_c):
    steps = [studies.phase_step(parameters, temp_c=temp_c, seed=seed) for seed in range(1, 9)]
    shown = ", ".join("not settled" if s is None else f"{s:.1f}" for s in steps)
    print(f"500 ps reference step at the first early sign, settling cycles (200 ps window, 18-cycle mean), "
          f"eight seeds: {shown}")
    for error in (0.2, -0.2):
        false, flags = studies.false_lock(parameters, error, temp_c=temp_c)
        print(f"DCO started {error:+.0%} off in preset tracking, three runs of 2000 cycles: "
              f"false lock flags {false} of {flags}")
    print()


def screen(parameters, filters):
    print(f"Filters at N 16, corner {parameters['corner']} (bw and peaking at the noisy sigma, lin the linearised "
          "rj, pp the noiseless limit cycle)")
    print(f"{'filter':<34} {'temp C':>6} {'bw MHz':>7} {'peak dB':>7} {'lin ps':>6} {'pp ps':>6}")
    for chosen in filters:
        for temp_c in rows.corner_temperatures(parameters):
            try:
                figures = studies.screen(parameters, temp_c, chosen)
            except studies.RowError as error:
                print(f"{str(chosen):<34} {temp_c:6g}  {error}")
                continue
            print(f"{str(chosen):<34} {temp_c:6g} {figures.corner_hz / 1e6:7.2f} {figures.peaking_db:7.1f} "
                  f"{figures.linear_s * 1e12:6.1f} {ps(figures.noiseless_pp_s):>6}")
    print()


def filters(parameters, taps):
    print("Worst figures of the model bench's rows with the filter written after reset "
          f"(corner {parameters['corner']}, {LOCK_LIMIT} cycles means no lock)")
    print(f"{'taps':<34} {'cold':>5} {'relock':>6} {'ramp ns':>7} {'slips':>5} {'drops':>5} {'bw MHz':>7} "
          f"{'peak dB':>7} {'rj ps':>6}")
    for value in taps:
        try:
            figures = studies.filter_rows(parameters, value)
        except studies.RowError as error:
            print(f"{str(studies.as_filter(value)):<34} {error}")
            continue
        print(f"{str(figures.filter):<34} {figures.cold_lock:5d} {figures.relock:6d} "
              f"{figures.ramp_peak_s * 1e9:7.2f} {figures.ramp_slips:5d} {figures.ramp_drops:5d} "
              f"{figures.bandwidth_hz / 1e6:7.2f} {figures.peaking_db:7.1f} {figures.rj_s * 1e12:6.1f}")
    print()


def parse_filter(text):
    """Gain-register taps at unit weights, or five weights in LSBs for s(n) to s(n-4)."""
    try:
        if "," in text:
            return studies.Filter(tuple(int(part) for part in text.split(",")))
        return studies.Filter.of_taps(int(text, 0))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text}: {error}") from None


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model design figures")
    parser.add_argument("--parameters", metavar="JSON", help="parameter dictionary (default: design defaults)")
    parser.add_argument("--quick", action="store_true", help="leave out the filter candidates")
    parser.add_argument("--rows", metavar="FILTER", type=parse_filter, nargs="+",
                        help="also run the model bench's rows on these filters (taps 0b01011 or weights 4,0,0,0,3)")
    parser.add_argument("--screen", metavar="FILTER", type=parse_filter, nargs="+",
                        help="bandwidth, linearised jitter and limit cycle of these filters at the three temperatures")
    arguments = parser.parse_args()

    if arguments.parameters:
        with open(arguments.parameters) as handle:
            parameters = json.load(handle)
    else:
        parameters = plant.design_parameters()
    temp_c = float(parameters["temp_c"])
    print(f"Loop model on the RTL controller, corner {parameters['corner']}, {temp_c:g} C, "
          f"reference {1e-6 / REFERENCE_PERIOD:.0f} MHz ({parameters.get('generated_by', 'measured')})")
    print()
    if not arguments.quick:
        candidates(parameters, temp_c)
    chosen(parameters, temp_c)
    settling(parameters, temp_c)
    if arguments.screen:
        screen(parameters, arguments.screen)
    if arguments.rows:
        filters(parameters, arguments.rows)


if __name__ == "__main__":
    main()
