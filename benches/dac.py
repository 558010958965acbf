#!/usr/bin/env python3
"""Fine DAC bench: the DCO's supply current at every fine code from 63 to 191, ring stopped."""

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
STD_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FINE_PINS = [f"fine{bit}" for bit in range(7, -1, -1)]
BAND_PINS = [f"band{bit}" for bit in range(4, -1, -1)]
FIRST_CODE = 64
LAST_CODE = 191


class DacError(RuntimeError):
    pass


def sweep_codes():
    return list(range(FIRST_CODE - 1, LAST_CODE + 1))


def fine_bits(code):
    if not 0 <= code <= 255:
        raise ValueError(f"fine code out of range: {code}")
    return {pin: (code >> (7 - index)) & 1 for index, pin in enumerate(FINE_PINS)}


def build_deck(header, netlist, vdd, codes):
    lines = [
        "fine dac steps from the dco supply current",
        f".include {header}",
        f".include {STD_CELLS}",
        f".include {netlist}",
        "",
        f"vsup vdd 0 {vdd}",
        "vmeas vdd vdco 0",
        "xbias vdd 0 ibias bias",
        "xdut vdco 0 run ibias " + " ".join(BAND_PINS + FINE_PINS) + " out dco",
        "",
        "* ring stopped, band 0",
        f"vrun run_n 0 {vdd}",
        "xirun run_n 0 0 vdd vdd run sky130_fd_sc_hd__inv_2",
    ]
    for pin in BAND_PINS + FINE_PINS:
        lines.append(f"vcode_{pin} {pin}_n 0 {vdd}")
        lines.append(f"xi_{pin} {pin}_n 0 0 vdd vdd {pin} sky130_fd_sc_hd__inv_2")
    lines += [
        "xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_1",
        "",
        "* one lsb is about 1e-3 of the supply current, far below the default tolerances",
        ".options reltol=1e-7 abstol=1e-15 vntol=1e-12",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    for code in codes:
        bits = fine_bits(code)
        lines += [f"alter vcode_{pin} dc = {0 if bits[pin] else vdd}" for pin in FINE_PINS]
        lines += ["op", f"echo code {code}", "print i(vmeas)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text, codes):
    """{code: supply current in A} from the echo and print pairs of the log."""
    found = re.findall(r"^code (\d+)\s*\n\s*i\(vmeas\)\s*=\s*(\S+)", text, flags=re.M)
    currents = {}
    for code, value in found:
        try:
            currents[int(code)] = float(value)
        except ValueError:
            raise DacError(f"code {code}: unreadable current {value!r}") from None
    missing = [code for code in codes if code not in currents]
    if missing:
        raise DacError(f"no current for codes {missing[:5]}{' and more' if len(missing) > 5 else ''}")
    return currents


def least_step(currents, first=FIRST_CODE, last=LAST_CODE):
    """Least step from code c - 1 to c, c from first to last, over the mean step there."""
    try:
        values = np.array([currents[code] for code in range(first - 1, last + 1)], dtype=float)
    except KeyError as error:
        raise DacError(f"no current for code {error.args[0]}") from None
    if not np.all(np.isfinite(values)):
        raise DacError("a current is not a number")
    steps = np.diff(values)
    mean = steps.mean()
    if mean == 0:
        raise DacError("the current does not move with the code")
    return float((steps / mean).min())


def run(header, netlist, workdir, vdd):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    codes = sweep_codes()
    deck = workdir / "dac.spice"
    deck.write_text(build_deck(Path(header).resolve(), Path(netlist).resolve(), vdd, codes))
    # the solver's notes go to stderr and would split the printed values
    log = workdir / "dac.log"
    with open(log, "w") as handle, open(workdir / "dac.err", "w") as notes:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=notes).returncode
    if status != 0:
        raise DacError(f"ngspice exited with {status}, see {log}")
    return least_step(parse_log(log.read_text(), codes))


def main():
    try:
        header, netlist, workdir, vdd = measure.signoff_environment()
    except measure.MeasureError as error:
        print(f"dac bench: {error}", file=sys.stderr)
        return 2
    try:
        step = run(header, netlist, workdir, vdd)
    except (DacError, OSError) as error:
        print(f"dac bench: {error}", file=sys.stderr)
        return 1
    print(f"min_step_lsb = {step:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
