import pytest

from model import controller as registers
from model import studies
from model.controller import Controller, ControllerError, decode


def released():
    controller = Controller()
    controller.set(rst_n=1)
    for _ in range(3):
        controller.edge(0, 0)
    return controller


def test_reset_values():
    controller = released()
    outputs = controller.outputs()
    assert (outputs.band, outputs.fine) == (16, 128)
    assert outputs.dco_run == outputs.lock == outputs.error == 0
    assert outputs.state == registers.IDLE
    assert controller.read(registers.GAIN) & 0x1F == studies.CHOSEN_TAPS == studies.CHOSEN.taps
    assert controller.read(registers.WEIGHT) == studies.CHOSEN.lead_weight == 1
    assert controller.read(registers.OVERRIDE) == (16 << 8) | 128
    assert controller.read(registers.CALIBRATION) >> 8 == registers.SCALE_ONE
    assert controller.read(registers.HANDOVER) == (5 << 8) | 48
    assert controller.read(registers.CONTROL) == 0


def test_register_write_taken_at_the_next_edge():
    controller = released()
    controller.write(registers.OVERRIDE, (5 << 8) | 77)
    assert controller.read(registers.OVERRIDE) == (16 << 8) | 128
    controller.edge(0, 0)
    assert controller.read(registers.OVERRIDE) == (5 << 8) | 77
    controller.write(registers.GAIN, 0x8003)
    controller.edge(0, 0)
    controller.edge(0, 0)
    assert controller.read(registers.GAIN) == 0x8003
    assert controller.read(registers.OVERRIDE) == (5 << 8) | 77


def test_weight_register_keeps_one_bit():
    controller = released()
    controller.write(registers.WEIGHT, 0xFFFE)
    controller.edge(0, 0)
    assert controller.read(registers.WEIGHT) == 0
    controller.write(registers.WEIGHT, 0x0003)
    controller.edge(0, 0)
    assert controller.read(registers.WEIGHT) == 1


def test_handover_register_keeps_eleven_bits():
    controller = released()
    controller.write(registers.HANDOVER, 0xFFFF)
    controller.edge(0, 0)
    assert controller.read(registers.HANDOVER) == 0x07FF


def test_reset_clears_a_written_register():
    controller = released()
    controller.write(registers.OVERRIDE, 0x0101)
    controller.edge(0, 0)
    controller.set(rst_n=0)
    assert controller.read(registers.OVERRIDE) == (16 << 8) | 128


def test_two_instances_are_independent():
    first, second = released(), released()
    first.write(registers.OVERRIDE, 0x0203)
    first.edge(0, 0)
    second.edge(0, 0)
    assert first.read(registers.OVERRIDE) == 0x0203
    assert second.read(registers.OVERRIDE) == (16 << 8) | 128


def test_acquisition_sequence():
    controller = released()
    controller.set(enable=1)
    states = [decode(controller.edge(0, 0)).state for _ in range(60)]
    assert states[0] == states[1] == registers.INIT
    assert states[2] == states[51] == registers.COARSE
    assert states[52] == registers.FINE


def test_decode_fields():
    packed = 21 | 200 << 5 | 13 << 13 | 1 << 19 | 1 << 22 | (0xAB << 8 | 1 << 6 | 7) << 32
    outputs = decode(packed)
    assert (outputs.band, outputs.fine, outputs.n_div) == (21, 200, 13)
    assert (outputs.dco_run, outputs.count_gate, outputs.count_clear, outputs.lock, outputs.error) == (1, 0, 0, 1, 0)
    assert (outputs.state, outputs.codes_valid, outputs.integral) == (7, 1, 0xAB)


def test_decode_error_reason():
    # bits 7:6 are the reason with the error bit set, and bit 6 is codes-valid without it
    failed = decode((0x12 << 8 | registers.NO_LOCK << 6 | 1 << 5 | registers.ERROR) << 32 | 1 << 23)
    assert (failed.error, failed.state, failed.reason, failed.codes_valid) == (1, registers.ERROR, 3, 0)
    assert failed.integral == 0x12
    ranged = decode((registers.END_OF_RANGE << 6 | 1 << 5 | registers.ERROR) << 32)
    assert (ranged.reason, ranged.codes_valid) == (1, 0)
    valid = decode((1 << 6 | registers.LOCKED) << 32)
    assert (valid.reason, valid.codes_valid) == (registers.NO_ERROR, 1)


@pytest.mark.parametrize("ratio", [7, 17, 0, 63])
def test_ratio_outside_8_to_16_raises_error_at_once(ratio):
    # released at N 16, which n_div keeps
    controller = released()
    controller.set(n_ratio=ratio, enable=1)
    outputs = decode(controller.edge(0, 0))
    assert (outputs.error, outputs.state, outputs.reason, outputs.dco_run) == (1, registers.ERROR, 2, 0)
    for _ in range(10):
        outputs = decode(controller.edge(0, 0))
    assert (outputs.error, outputs.dco_run, outputs.n_div) == (1, 0, 16)


@pytest.mark.parametrize("ratio", [8, 16])
def test_ratio_at_either_limit_starts_acquisition(ratio):
    controller = released()
    controller.set(n_ratio=ratio, enable=1)
    outputs = [decode(controller.edge(0, 0)) for _ in range(8)]
    assert outputs[-1].state == registers.COARSE and not any(output.error for output in outputs)
    assert outputs[-1].n_div == ratio


def test_ratio_out_of_range_fails():
    with pytest.raises(ControllerError):
        released().set(n_ratio=64)
