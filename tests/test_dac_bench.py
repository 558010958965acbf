import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dac.py"
spec = importlib.util.spec_from_file_location("dac_bench", BENCH)
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def ramp(step=65e-9, start=120e-6):
    return {code: start + step * code for code in range(256)}


def bend(currents, code, size):
    """Makes the step from code - 1 to code equal to size times the normal step."""
    extra = (size - 1) * (currents[code] - currents[code - 1])
    return {c: value + (extra if c >= code else 0.0) for c, value in currents.items()}


# least step

def test_least_step_of_an_even_ramp_is_one():
    assert dac.least_step(ramp()) == pytest.approx(1.0)


def test_least_step_known_answer():
    currents = bend(ramp(), 128, 0.3)
    # the mean step over 128 steps shrinks by 0.7 of one step
    assert dac.least_step(currents) == pytest.approx(0.3 / (1 - 0.7 / 128))


def test_least_step_negative_when_not_monotonic():
    currents = bend(ramp(), 128, -0.5)
    assert dac.least_step(currents) == pytest.approx(-0.5 / (1 - 1.5 / 128))


def test_least_step_falling_current_reads_the_same():
    rising = bend(ramp(), 96, 0.4)
    falling = {code: -value for code, value in rising.items()}
    assert dac.least_step(falling) == pytest.approx(dac.least_step(rising))


def test_least_step_worst_in_both_orders():
    for worse, better in ((100, 160), (160, 100)):
        currents = bend(bend(ramp(), worse, 0.2), better, 0.6)
        assert dac.least_step(currents) == pytest.approx(0.2 / (1 - 1.2 / 128))


def test_least_step_ignores_codes_outside_the_window():
    currents = bend(bend(ramp(), 40, -3.0), 200, -3.0)
    assert dac.least_step(currents) == pytest.approx(1.0)
    assert dac.least_step(bend(ramp(), 64, 0.5)) < 0.6
    assert dac.least_step(bend(ramp(), 191, 0.5)) < 0.6


def test_least_step_missing_or_bad_input_raises():
    currents = ramp()
    del currents[150]
    with pytest.raises(dac.DacError):
        dac.least_step(currents)
    currents = ramp()
    currents[150] = float("nan")
    with pytest.raises(dac.DacError):
        dac.least_step(currents)
    with pytest.raises(dac.DacError):
        dac.least_step({code: 1e-4 for code in range(256)})


# log and deck

def log_text(currents):
    lines = ["Circuit: fine dac steps", "Note: something on stdout", ""]
    for code, value in currents.items():
        lines += [f"code {code}", f"i(vmeas) = {value:.12e}", ""]
    return "\n".join(lines)


def test_parse_log_reads_every_code():
    currents = {code: 1e-4 + code * 1e-9 for code in dac.sweep_codes()}
    parsed = dac.parse_log(log_text(currents), dac.sweep_codes())
    assert parsed == pytest.approx(currents)


def test_parse_log_missing_or_garbled_code_raises():
    currents = {code: 1e-4 for code in dac.sweep_codes()}
    text = log_text(currents)
    with pytest.raises(dac.DacError):
        dac.parse_log(text.replace("code 150\n", "code 15O\n"), dac.sweep_codes())
    with pytest.raises(dac.DacError):
        dac.parse_log(text.replace("i(vmeas) = 1.000000000000e-04\n\ncode 151", "i(vmeas) = 1.0e-0x\n\ncode 151"),
                      dac.sweep_codes())
    with pytest.raises(dac.DacError):
        dac.parse_log("", dac.sweep_codes())


def test_sweep_covers_the_middle_half_and_the_code_below():
    codes = dac.sweep_codes()
    assert codes[0] == 63 and codes[-1] == 191 and len(codes) == 129


def test_fine_bits_msb_first():
    bits = dac.fine_bits(0b10000001)
    assert [bits[pin] for pin in dac.FINE_PINS] == [1, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        dac.fine_bits(256)


def test_deck_holds_the_ring_stopped_and_drives_codes_through_inverters():
    deck = dac.build_deck("header.spice", "cells.spice", 1.8, [127, 128])
    assert "set num_threads=1" in deck
    assert "vrun run_n 0 1.8" in deck
    assert "xirun run_n 0 0 vdd vdd run sky130_fd_sc_hd__inv_2" in deck
    assert "xbias vdd 0 ibias bias" in deck
    assert deck.count("\nop\n") == 2
    first, second = deck.split("\nop\n")[:2]
    # a code bit of 1 is a low source, inverted by its kit inverter
    assert "alter vcode_fine7 dc = 1.8" in first and "alter vcode_fine0 dc = 0" in first
    assert "alter vcode_fine7 dc = 0" in second and "alter vcode_fine0 dc = 1.8" in second
    assert np.all([f"xi_{pin} " in deck for pin in dac.FINE_PINS + dac.BAND_PINS])
