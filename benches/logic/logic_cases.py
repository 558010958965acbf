import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from loop_checks import band_steps, cooling_for, handover_scales, lock_window, narrowed, reach_gap, reason, unknown_bits
from model.plant import REFERENCE_HZ, Analog, Dco, design_parameters

OUTPUTS = ("band", "fine", "n_div", "dco_run", "count_gate", "count_clear", "lock", "error", "reg_rdata")
CODES = ("band", "fine")
FIGURES = Path(os.environ.get("LOGIC_FIGURES", "figures.jsonl"))
PARAMETERS = os.environ.get("LOGIC_PARAMETERS")
TABLE = Path(__file__).resolve().parent.parent.parent / "rtl" / "band_steps.svh"

# limits of the specification
COLD_LOCK_CYCLES = 128
WAKE_LOCK_CYCLES = 64
RAMP_PHASE_S = 3e-9

# lock windows: the loop bench's phase rule, and the mean frequency of whole limit cycles
WINDOW_CYCLES = 128
LOCKED_PHASE_S = 1e-9
FREQUENCY_LIMIT = 1e-3

# twenty times the specification's 10 C/ms by default, to keep the run short
RAMP_C_PER_CYCLE = float(os.environ.get("LOGIC_RAMP_C_PER_MS", "200")) * 1e3 / REFERENCE_HZ

# the applied step is rounded to whole lsbs, so the learned one is held to one lsb
STEP_LIMIT_LSB = 1.0

# the bias is a whole number of lsbs, learned from the middle of a 12-lsb span
BIAS_LIMIT_LSB = 1.5

# status register: state in bits 3:0, and the error reason in bits 7:6 while error is set
STATUS = 0x6
CONTROL = 0x0
INIT = 2
ERROR = 9
END_OF_RANGE, BAD_RATIO, NO_LOCK = 1, 2, 3

# full acquisitions that time out before the error
ATTEMPTS = 4

# how far beyond the DCO's range the unreachable ratios are put
BEYOND = 1.09


def parameters():
    if PARAMETERS:
        return json.loads(Path(PARAMETERS).read_text())
    return design_parameters()


def stretched(values, factor):
    """The DCO with each band's fine law compressed about code 128, so that a band step spans factor times the codes."""
    centre = {(record["band"], record["temp_c"]): record["hz"] for record in values["dco"] if record["fine"] == 128}
    records = []
    for record in values["dco"]:
        base = centre[(record["band"], record["temp_c"])]
        records.append(dict(record, hz=base * (record["hz"] / base) ** (1.0 / factor)))
    return dict(values, dco=records)


class Stopped:
    """A DCO that does not oscillate."""

    def frequency(self, band, fine, temp_c):
        return 0.0


class Case:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.misses = []

    def check(self, condition, what):
        if not condition:
            self.misses.append(what)
        return condition

    def finish(self):
        with FIGURES.open("a") as stream:
            stream.write(json.dumps({"case": self.name, **self.figures, "misses": self.misses}) + "\n")
        assert not self.misses, "; ".join(self.misses)


class Loop:
    """The controller closed around the plant, one reference period a step."""

    def __init__(self, dut, temp_c=27.0, dco=None, scale=1.0, residual_s=None, seed=1, stretch=1.0, narrow=None):
        values = parameters()
        if narrow is not None:
            values = narrowed(values, *narrow)
        if scale != 1.0:
            values = dict(values, dco=[dict(record, hz=record["hz"] * scale) for record in values["dco"]])
        if stretch != 1.0:
            values = stretched(values, stretch)
        if residual_s is not None:
            values = dict(values, restart_residual=[dict(record, seconds=residual_s)
                                                    for record in values["restart_residual"]])
        self.dut = dut
        self.plant = Analog(values, 8, seed=seed, dco=dco)
        self.plant.temp_c = temp_c
        self.k = 0
        self.cycles = []
        self.count_unknowns = False
        self.unknowns = 0

    def read(self, names=OUTPUTS):
        values = {}
        for name in names:
            value = getattr(self.dut, name).value
            if self.count_unknowns:
                self.unknowns += unknown_bits(str(value))
            values[name] = int(value) if value.is_resolvable else None
        return values

    def drive(self, **inputs):
        for name, value in inputs.items():
            getattr(self.dut, name).value = value

    async def step(self):
        dut = self.dut
        await Timer(5, unit="ns")

        # band and fine are next codes, which the retiming flops take at this edge
        retimed = self.read(CODES)
        dut.clk_ref.value = 1
        await Timer(2, unit="ns")
        out = {**self.read(tuple(name for name in OUTPUTS if name not in CODES)), **retimed}

        # the plant follows the outputs of this edge, and n_div is the ratio it is told
        if out["n_div"]:
            self.plant.n = out["n_div"]
        codes = [out[name] for name in ("band", "fine", "dco_run", "count_gate", "count_clear")]
        if None in codes:
            if not self.count_unknowns:
                raise AssertionError(f"unknown controller output at edge {self.k}: {out}")
            codes = [code or 0 for code in codes]
        band, fine, run, gate, clear = codes
        late, count, edges = self.plant.cycle(self.k, band, fine, bool(run), bool(gate), bool(clear))
        hz = self.plant.dco.frequency(band, fine, self.plant.temp_c) if self.plant.running else 0.0
        self.cycles.append({**out, "hz": hz, "edges": edges, "temp_c": self.plant.temp_c})
        self.k += 1

        # the retiming flop changes on the falling edge, and the counter is read at the next rising one
        await Timer(8, unit="ns")
        dut.clk_ref.value = 0
        dut.bb_late.value = int(late)
        dut.count.value = count
        await Timer(5, unit="ns")
        return self.cycles[-1]

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        """Edges until condition holds on an edge's outputs, None past limit."""
        for took in range(1, limit + 1):
            if condition(await self.step()):
                return took
        return None

    async def reset(self, n):
        self.drive(clk_ref=0, rst_n=1, enable=0, standby=0, n_ratio=n, bb_late=0, count=0,
                   reg_addr=0, reg_wdata=0, reg_write=0)
        await Timer(1, unit="ns")
        self.dut.rst_n.value = 0
        await self.run(3)
        self.dut.rst_n.value = 1
        await self.run(4)

    async def cold_lock(self, n, limit=400):
        await self.reset(n)
        self.drive(enable=1)
        return await self.until(lambda out: out["lock"], limit)

    async def window(self, n, cycles=WINDOW_CYCLES, phase_limit=LOCKED_PHASE_S):
        """Runs cycles in lock and judges them on the plant's figures."""
        first = len(self.cycles)
        await self.run(cycles)
        held = all(cycle["lock"] for cycle in self.cycles[first:])
        figures = lock_window(self.cycles[first:], n, phase_limit, FREQUENCY_LIMIT)
        figures["ok"] = figures["ok"] and held
        figures["lock_held"] = held
        return figures

    async def fine_low_extreme(self, limit=200):
        """Steps until the fine code sits at the low extreme of its limit cycle."""
        start = len(self.cycles)
        await self.run(40)
        mean = sum(cycle["fine"] for cycle in self.cycles[start:]) / 40
        took = await self.until(lambda out: out["fine"] <= mean - 7, limit)
        return mean, self.cycles[-1]["fine"], took


def locked_figures(case, prefix, window):
    for name in ("peak_phase_ns", "frequency_error_pct", "slips"):
        case.figures[f"{prefix}{name}"] = round(window[name], 3)


@cocotb.test()
async def cold_start(dut):
    # the design dco, and one 15 % slower and one 15 % faster at every code
    case = Case("cold_start")
    runs = [(1.0, n) for n in (8, 12, 16)] + [(scale, n) for scale in (0.85, 1.15) for n in (8, 16)]
    for scale, n in runs:
        loop = Loop(dut, scale=scale)
        took = await loop.cold_lock(n)
        name = f"n{n}_" if scale == 1.0 else f"n{n}_dco{round(scale * 100)}_"
        case.figures[f"{name}lock_cycles"] = took
        case.check(took is not None and took <= COLD_LOCK_CYCLES, f"{name[:-1]}: lock after {took} cycles")
        window = await loop.window(n)
        locked_figures(case, name, window)
        case.check(window["ok"], f"{name[:-1]}: lock window {window}")
        case.check(not any(cycle["error"] for cycle in loop.cycles), f"{name[:-1]}: error raised")
    case.finish()


@cocotb.test()
async def restart_bias(dut):
    # a restart 300 ps late ends the fine search fast by the residual over four
    # reference periods, which the bias learned at lock must match
    case = Case("restart_bias")
    loop = Loop(dut, residual_s=300e-12)
    took = await loop.cold_lock(12)
    case.check(took is not None, "no lock at N 12")
    loop.drive(reg_addr=5)
    await loop.run(4)
    last = loop.cycles[-1]
    learned = last["reg_rdata"] & 0xFF
    learned = learned - 256 if learned > 127 else learned
    plant = loop.plant
    residual = plant.residual(last["band"], last["fine"], 12, plant.temp_c)
    lsb = plant.dco.fine_lsb(last["band"], last["fine"], plant.temp_c)
    expected = residual / (4 / REFERENCE_HZ * lsb)
    case.figures.update(learned_lsb=learned, plant_lsb=round(expected, 2), lock_cycles=took)
    case.check(abs(learned - expected) <= BIAS_LIMIT_LSB, f"bias {learned} against the plant's {expected:.2f}")
    case.finish()


@cocotb.test()
async def retarget(dut):
    case = Case("retarget")
    loop = Loop(dut)
    took = await loop.cold_lock(12)
    case.check(took is not None, "no lock at N 12")
    await loop.run(64)
    loop.drive(n_ratio=13)
    took = await loop.until(lambda out: out["lock"] and out["n_div"] == 13, 400)
    case.figures["lock_cycles"] = took
    case.check(took is not None and took <= COLD_LOCK_CYCLES, f"lock after {took} cycles at N 13")
    window = await loop.window(13)
    locked_figures(case, "", window)
    case.check(window["ok"], f"lock window {window}")
    case.finish()


@cocotb.test()
async def standby_wake(dut):
    case = Case("standby_wake")
    loop = Loop(dut)
    took = await loop.cold_lock(12)
    case.check(took is not None, "no lock at N 12")
    await loop.run(64)
    for drift in (20.0, -20.0):
        loop.drive(standby=1)
        await loop.run(20)
        stopped = not loop.cycles[-1]["dco_run"] and not loop.cycles[-1]["lock"]
        case.check(stopped, "standby leaves the dco running or lock set")
        loop.plant.temp_c += drift
        loop.drive(standby=0)
        took = await loop.until(lambda out: out["lock"], 300)
        name = f"drift_{'up' if drift > 0 else 'down'}_"
        case.figures[f"{name}lock_cycles"] = took
        case.check(took is not None and took <= WAKE_LOCK_CYCLES, f"{drift:+.0f} C: relock after {took} cycles")
        window = await loop.window(12)
        locked_figures(case, name, window)
        case.check(window["ok"], f"{drift:+.0f} C: lock window {window}")
    case.finish()


@cocotb.test()
async def temperature_ramp(dut):
    case = Case("temperature_ramp")
    loop = Loop(dut, temp_c=-40.0)
    took = await loop.cold_lock(8)
    case.check(took is not None, "no lock at N 8 and -40 C")
    await loop.run(64)
    loop.drive(reg_addr=5)
    first = len(loop.cycles)
    for target, rate in ((125.0, RAMP_C_PER_CYCLE), (-40.0, -RAMP_C_PER_CYCLE)):
        while (loop.plant.temp_c - target) * rate < 0:
            loop.plant.temp_c += rate
            await loop.step()
        await loop.run(100)
    ramp = loop.cycles[first:]
    window = lock_window(ramp, 8, RAMP_PHASE_S, FREQUENCY_LIMIT)
    bands = [cycle["band"] for cycle in ramp]
    handovers = sum(1 for a, b in zip(bands, bands[1:]) if a != b)
    held = all(cycle["lock"] for cycle in ramp)
    scales = handover_scales(ramp, loop.plant.dco, 8, band_steps(TABLE.read_text()))
    worst = max((abs(learned - true) * entry for _, _, learned, true, entry in scales), default=None)
    case.figures.update(cycles=len(ramp), handovers=handovers, lowest_band=min(bands), highest_band=max(bands),
                        peak_phase_ns=round(window["peak_phase_ns"], 3), slips=window["slips"], lock_held=held,
                        scales=" ".join(f"{a}-{b}:{learned:.3f}/{true:.3f}" for a, b, learned, true, _ in scales),
                        worst_step_error_lsb=None if worst is None else round(worst, 2))
    case.check(handovers >= 4, f"{handovers} handovers")
    case.check(worst is not None and worst <= STEP_LIMIT_LSB, f"learned step off the plant's by {worst} lsb")
    case.check(held, "lock dropped during the ramp")
    case.check(window["slips"] == 0 and window["edges"] >= len(ramp) - 1, f"{window['slips']} cycle slips")
    case.check(window["peak_phase_ns"] <= RAMP_PHASE_S * 1e9, f"peak phase error {window['peak_phase_ns']:.2f} ns")
    case.finish()


@cocotb.test()
async def first_handover(dut):
    # band steps 1.45 and 0.8 times the table's in fine codes, as far as the
    # corners move them, and the step scale at its reset value: warmed from
    # -40 C and cooled from 125 C through the first handover at N of 16
    case = Case("first_handover")
    for name, stretch, start_c, rate in (("long_", 1.45, -40.0, RAMP_C_PER_CYCLE),
                                         ("short_", 0.8, 125.0, -RAMP_C_PER_CYCLE)):
        loop = Loop(dut, temp_c=start_c, stretch=stretch)
        took = await loop.cold_lock(16)
        case.check(took is not None, f"{name[:-1]}: no lock at N 16 and {start_c:g} C")
        await loop.run(64)
        loop.drive(reg_addr=5)
        first = len(loop.cycles)
        band = loop.cycles[-1]["band"]
        while loop.cycles[-1]["band"] == band and -40.0 <= loop.plant.temp_c <= 125.0:
            loop.plant.temp_c += rate
            await loop.step()
        moved = len(loop.cycles) - 1
        await loop.run(200)
        ramp = loop.cycles[first:]
        window = lock_window(ramp, 16, RAMP_PHASE_S, FREQUENCY_LIMIT)
        held = all(cycle["lock"] for cycle in ramp)
        scales = handover_scales(ramp, loop.plant.dco, 16, band_steps(TABLE.read_text()))
        step = scales[0][3] * scales[0][4] if scales else None
        error = abs(scales[0][2] - scales[0][3]) * scales[0][4] if scales else None
        case.figures.update({f"{name}handover": f"{band}-{loop.cycles[moved]['band']}",
                             f"{name}plant_step_lsb": None if step is None else round(step, 1),
                             f"{name}table_step_lsb": scales[0][4] if scales else None,
                             f"{name}peak_phase_ns": round(window["peak_phase_ns"], 3),
                             f"{name}slips": window["slips"],
                             f"{name}learned_step_error_lsb": None if error is None else round(error, 2)})
        case.check(loop.cycles[moved]["band"] != band, f"{name[:-1]}: no handover")
        case.check(held, f"{name[:-1]}: lock dropped at the handover")
        case.check(window["slips"] == 0, f"{name[:-1]}: {window['slips']} cycle slips")
        case.check(window["peak_phase_ns"] <= RAMP_PHASE_S * 1e9,
                   f"{name[:-1]}: peak phase error {window['peak_phase_ns']:.2f} ns")
        case.check(error is not None and error <= STEP_LIMIT_LSB, f"{name[:-1]}: learned step off by {error} lsb")
    case.finish()


@cocotb.test()
async def unreachable_n(dut):
    # the DCO scaled so that N of 16 lies 9 % above band 0 at fine 255, and
    # so that band 31 at fine 0 lies 9 % above N of 8
    case = Case("unreachable_n")
    dco = Dco.from_parameters(parameters())
    for n, scale in ((16, 16 * REFERENCE_HZ / (BEYOND * dco.frequency(0, 255, 27.0))),
                     (8, BEYOND * 8 * REFERENCE_HZ / dco.frequency(31, 0, 27.0))):
        loop = Loop(dut, scale=scale)
        await loop.reset(n)
        loop.drive(enable=1, reg_addr=STATUS)
        took = await loop.until(lambda out: out["error"], 400)
        await loop.run(20)
        last = loop.cycles[-1]
        case.figures.update({f"n{n}_scale": round(scale, 3), f"n{n}_error_cycles": took,
                             f"n{n}_reason": reason(last["reg_rdata"])})
        case.check(took is not None, f"N {n}: no error")
        case.check(not any(cycle["lock"] for cycle in loop.cycles), f"N {n}: lock flag set")
        case.check(last["error"] and not last["dco_run"], f"N {n}: error not held or dco running")
        case.check(reason(last["reg_rdata"]) == END_OF_RANGE, f"N {n}: reason {reason(last['reg_rdata'])}")
    case.finish()


@cocotb.test()
async def ratio_out_of_range(dut):
    # every ratio outside 8 to 16 stops the loop on the edge that takes it,
    # on n_ratio and through the ratio override, and the dco never runs on it
    case = Case("ratio_out_of_range")
    for n in (7, 17, 0, 32, 63):
        loop = Loop(dut)
        await loop.reset(n)
        loop.drive(enable=1, reg_addr=STATUS)
        took = await loop.until(lambda out: out["error"], 400)
        await loop.run(100)
        last = loop.cycles[-1]
        case.figures.update({f"n{n}_error_cycles": took, f"n{n}_reason": reason(last["reg_rdata"])})
        case.check(took == 1, f"N {n}: error after {took} cycles")
        case.check(not any(cycle["lock"] or cycle["dco_run"] for cycle in loop.cycles), f"N {n}: dco run or lock")
        case.check(all(8 <= cycle["n_div"] <= 16 for cycle in loop.cycles), f"N {n}: n_div left 8 to 16")
        case.check(reason(last["reg_rdata"]) == BAD_RATIO, f"N {n}: reason {reason(last['reg_rdata'])}")

    # 17 through the override, then the override cleared back to N of 12
    loop = Loop(dut)
    await loop.reset(12)
    loop.drive(reg_addr=CONTROL, reg_wdata=0x40 | 17, reg_write=1)
    await loop.step()
    loop.drive(reg_write=0, reg_addr=STATUS, enable=1)
    took = await loop.until(lambda out: out["error"], 400)
    await loop.run(20)
    case.figures.update(override17_error_cycles=took, override17_reason=reason(loop.cycles[-1]["reg_rdata"]))
    case.check(took == 1 and reason(loop.cycles[-1]["reg_rdata"]) == BAD_RATIO, "override 17: no ratio error")
    loop.drive(reg_addr=CONTROL, reg_wdata=0, reg_write=1)
    await loop.step()
    loop.drive(reg_write=0, reg_addr=STATUS)
    took = await loop.until(lambda out: out["lock"], 400)
    case.figures["override_cleared_lock_cycles"] = took
    case.check(took is not None and took <= COLD_LOCK_CYCLES + 4, f"override cleared: lock after {took} cycles")
    window = await loop.window(12)
    locked_figures(case, "override_cleared_", window)
    case.check(window["ok"] and not loop.cycles[-1]["error"], f"override cleared: lock window {window}")
    case.finish()


@cocotb.test()
async def acquisition_retries(dut):
    # A fine range narrowed at -40 C leaves gaps between the bands there, and
    # N is the ratio of 8 to 16 farthest from any band, at least two counts of
    # 8N off. Each acquisition then ends at a code whose count is off 8N, so
    # the lock rule refuses it and pull-in times out, while the sar ends away
    # from the end bands. The fourth time-out must raise error.
    case = Case("acquisition_retries")
    for factor in (12.0, 24.0, 48.0, 96.0):
        narrow = (factor, -40.0)
        dco = Dco.from_parameters(narrowed(parameters(), *narrow))
        gaps = {n: reach_gap(dco, -40.0, n) for n in range(8, 17)}
        n = max((n for n in gaps if gaps[n] is not None), key=lambda n: gaps[n], default=None)
        if n is not None and gaps[n] > 2.0 / (8 * n):
            break
    case.figures.update(narrowed_by=factor, n=n, gap_pct=None if n is None else round(gaps[n] * 100, 2))
    if not case.check(n is not None and gaps[n] > 2.0 / (8 * n), f"no N of 8 to 16 off every band by 2 counts {gaps}"):
        case.finish()
    for temp_c in (-40.0, 27.0):
        loop = Loop(dut, temp_c=temp_c, narrow=narrow)
        await loop.reset(n)
        loop.drive(enable=1, reg_addr=STATUS)
        took = await loop.until(lambda out: out["error"] or out["lock"], 2000)
        await loop.run(20)
        states = [cycle["reg_rdata"] & 0xF for cycle in loop.cycles]
        starts = [k for k in range(1, len(states)) if states[k] == INIT and states[k - 1] != INIT]
        errors = [k for k, cycle in enumerate(loop.cycles) if cycle["error"]]
        last = loop.cycles[-1]
        name = f"{'cold' if temp_c < 0 else 'warm'}_"
        case.figures.update({f"{name}acquisitions": len(starts), f"{name}cycles": took,
                             f"{name}error": last["error"], f"{name}reason": reason(last["reg_rdata"])})
        if temp_c < 0:
            case.check(len(starts) == ATTEMPTS, f"{len(starts)} acquisitions at -40 C")
            case.check(errors and starts and errors[0] > starts[-1], "error before the last acquisition started")
            case.check(last["error"] and not last["dco_run"], "error not held or dco running at -40 C")
            case.check(reason(last["reg_rdata"]) == NO_LOCK, f"reason {reason(last['reg_rdata'])} at -40 C")
            case.check(not any(cycle["lock"] for cycle in loop.cycles), "lock flag set at -40 C")
        else:
            case.check(took is not None and took <= COLD_LOCK_CYCLES and last["lock"] and not errors,
                       f"no lock within {took} cycles at 27 C")
    case.finish()


@cocotb.test()
async def calibration_fails(dut):
    case = Case("calibration_fails")
    plants = (("stopped", {"dco": Stopped()}), ("too_fast", {"scale": 4.0}), ("too_slow", {"scale": 0.25}))
    for name, options in plants:
        loop = Loop(dut, **options)
        await loop.reset(12)
        loop.drive(enable=1)
        took = await loop.until(lambda out: out["error"], 400)
        await loop.run(100)
        case.figures[f"{name}_error_cycles"] = took
        case.check(took is not None, f"{name}: no error")
        case.check(not any(cycle["lock"] for cycle in loop.cycles), f"{name}: lock flag set")
        case.check(loop.cycles[-1]["error"], f"{name}: error not held")
    case.finish()


async def one_cycle_retarget(dut, case, toggle, at_end):
    loop = Loop(dut)
    took = await loop.cold_lock(12)
    case.check(took is not None, "no lock at N 12")
    await loop.run(50)
    if not at_end:
        loop.drive(n_ratio=13)
    loop.drive(**{toggle: 0 if toggle == "enable" else 1})
    await loop.step()
    loop.drive(n_ratio=13, enable=1, standby=0)
    took = await loop.until(lambda out: out["lock"], 400)
    name = f"{'end' if at_end else 'start'}_"
    case.figures[f"{name}lock_cycles"] = took
    case.check(took is not None and took <= COLD_LOCK_CYCLES + 4, f"N 13 set at the {name[:-1]}: lock after {took}")
    window = await loop.window(13)
    locked_figures(case, name, window)
    case.check(window["ok"], f"N 13 set at the {name[:-1]}: lock window {window}")


@cocotb.test()
async def one_cycle_enable_low(dut):
    case = Case("one_cycle_enable_low")
    await one_cycle_retarget(dut, case, "enable", at_end=False)
    case.finish()


@cocotb.test()
async def one_cycle_standby(dut):
    case = Case("one_cycle_standby")
    await one_cycle_retarget(dut, case, "standby", at_end=False)
    await one_cycle_retarget(dut, case, "standby", at_end=True)
    case.finish()


@cocotb.test()
async def mode_toggles(dut):
    # bursts of short enable, standby and ratio changes at random, each ended
    # with the loop enabled, which must then lock at the last ratio asked for
    case = Case("mode_toggles")
    draw = random.Random(7)
    loop = Loop(dut)
    n = 12
    took = await loop.cold_lock(n)
    case.check(took is not None, "no lock at N 12")
    times = []
    for trial in range(40):
        await loop.run(draw.randrange(20, 60))
        for _ in range(draw.randrange(1, 5)):
            event = draw.choice(("enable", "standby", "ratio"))
            if event == "ratio":
                n = draw.randrange(8, 17)
                loop.drive(n_ratio=n)
            else:
                loop.drive(**{event: 0 if event == "enable" else 1})
            await loop.run(draw.randrange(1, 4))
            loop.drive(enable=1, standby=0)
            await loop.run(draw.randrange(0, 3))
        took = await loop.until(lambda out: out["lock"], 400)
        times.append(took)
        if not case.check(took is not None, f"trial {trial}: no lock at N {n}"):
            break
        window = await loop.window(n, cycles=64)
        case.check(window["ok"], f"trial {trial}: lock window at N {n} {window}")
    locked = [took for took in times if took is not None]
    case.figures.update(trials=len(times), longest_lock_cycles=max(locked, default=None))
    case.finish()


@cocotb.test()
async def wake_window_edge(dut):
    # a dco 25.6 and 28.3 lsbs slower after standby, taken where the fine code is
    # at the low extreme of its limit cycle, so that the target lies near the top
    # of a window centred on one sample
    case = Case("wake_window_edge")
    for name, lsbs in (("drift_25_6_", 25.6), ("drift_28_3_", 28.3)):
        loop = Loop(dut)
        took = await loop.cold_lock(9)
        case.check(took is not None, "no lock at N 9")
        await loop.run(64)
        mean, fine, found = await loop.fine_low_extreme()
        case.check(found is not None, "fine code never reached its low extreme")
        loop.drive(standby=1)
        await loop.run(20)
        band = loop.cycles[-1]["band"]
        before = loop.plant.dco.frequency(band, round(mean), loop.plant.temp_c)
        lsb = loop.plant.dco.fine_lsb(band, round(mean), loop.plant.temp_c)
        loop.plant.temp_c -= cooling_for(loop.plant, band, round(mean), before * (1 + lsb) ** -lsbs)
        after = loop.plant.dco.frequency(band, round(mean), loop.plant.temp_c)
        loop.drive(standby=0)
        took = await loop.until(lambda out: out["lock"], 300)
        drift = round((after / before - 1) * 100, 2)
        case.figures.update({f"{name}fine_mean": round(mean, 1), f"{name}fine_at_standby": fine,
                             f"{name}drift_pct": drift, f"{name}lock_cycles": took})
        case.check(took is not None and took <= WAKE_LOCK_CYCLES, f"{lsbs} lsbs ({drift} %): relock after {took} cycles")
        window = await loop.window(9)
        locked_figures(case, name, window)
        case.check(window["ok"], f"{lsbs} lsbs ({drift} %): lock window {window}")
    case.finish()


@cocotb.test()
async def frequency_step(dut):
    case = Case("frequency_step")
    loop = Loop(dut)
    took = await loop.cold_lock(12)
    case.check(took is not None, "no lock at N 12")
    await loop.run(64)
    loop.plant.temp_c += 55.0
    dropped = await loop.until(lambda out: not out["lock"], 200)
    took = await loop.until(lambda out: out["lock"], 400) if dropped else None
    case.figures.update(lock_lost_cycles=dropped, relock_cycles=took)
    case.check(dropped is not None, "lock held through a 5 % step")
    case.check(took is not None and took <= COLD_LOCK_CYCLES + 4, f"relock after {took} cycles")
    window = await loop.window(12)
    locked_figures(case, "", window)
    case.check(window["ok"], f"lock window {window}")
    case.finish()


@cocotb.test()
async def reset(dut):
    # every output bit that is not 0 or 1 is counted, twice a cycle, from the
    # assertion of reset on, through a cold lock, every register address and a
    # second reset asserted between edges
    case = Case("reset")
    loop = Loop(dut)
    loop.drive(clk_ref=0, rst_n=1, enable=0, standby=0, n_ratio=12, bb_late=0, count=0,
               reg_addr=0, reg_wdata=0, reg_write=0)
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    loop.count_unknowns = True
    out = loop.read()
    case.check(out["band"] == 16 and out["fine"] == 128 and out["dco_run"] == 0 and out["lock"] == 0
               and out["error"] == 0, f"reset values {out}")

    await loop.run(3)
    dut.rst_n.value = 1
    await loop.run(4)
    loop.drive(enable=1)
    for edge in range(200):
        loop.drive(reg_addr=edge % 16)
        await loop.step()
        loop.read()
    case.check(any(cycle["lock"] for cycle in loop.cycles), "no lock after reset")

    await Timer(7, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    out = loop.read()
    case.check(out["dco_run"] == 0 and out["lock"] == 0 and out["band"] == 16, f"values after a second reset {out}")
    await loop.run(2)
    dut.rst_n.value = 1
    await loop.run(30)

    case.figures.update(unknown_bits=loop.unknowns, cycles=len(loop.cycles))
    case.check(loop.unknowns == 0, f"{loop.unknowns} unknown output bits")
    case.finish()
