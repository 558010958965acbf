# dufsarclock

dufsarclock is an all-digital PLL for SKY130 that gives each tile of an
accelerator its own 400 to 800 MHz clock. It multiplies a 50 MHz reference by
an integer N from 8 to 16 and is retargeted often, for dynamic voltage and
frequency scaling, so it acquires fast: a 5-bit successive-approximation search
of the DCO band on a cycle counter, then an 8-bit search of the fine code on the
sign of a bang-bang detector, taken four reference periods after the DCO and the
divider are stopped and restarted together on a reference edge. A
proportional-integral digital filter then tracks. Standby stops the DCO and
keeps both codes, and a wake reruns only the fine search.

```
             +-------------------------- detector --------------------------+
 ref ------->| buffer -> replica -> sampling flop -> retiming flop          |-- bb_late --+
             |   +----> restart flop <--- dco_run                           |             |
             +------------------+-------------------------------------------+             v
                                | run_local                                      +--------------+
 bias -- ibias -->  DCO --------+-> buffer -> clk_out                            |  controller  |<- enable, standby,
       band, fine ->     |------+-> divider (N, restart) -- fb -> detector       | (reference   |   n_ratio, register bus
                         +--------> counter (gate, clear) -- count[8:0] -------->|  clock)      |-> lock, error,
                                                                                 +--------------+   register data
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices
(spice/). The controller is synthesisable SystemVerilog (rtl/), co-simulated in
the transistor loop through ngspice's d_cosim and Verilator (cosim/). The loop
model (model/) is a sampled z-domain model in Python whose controller is the RTL
itself, compiled by Verilator and loaded with ctypes, and whose plant takes every
parameter from block simulations at the corner (model/blocks.py).

## Results

The corners are those of the locked limits: tt 1.8 V 27 C; ss 1.71 V 125 C with
high resistors and capacitors; ff 1.89 V -40 C with low ones. Every figure is
from schematics with junction areas and estimated wire loads, or from the loop
model on parameters measured on those schematics at the same corner, before the
DCO was drawn. The figures are those of the `signoff run` that `.ci/run` made on
a clean clone of commit b887878 (87 minutes of wall time on 8 cores shared with other runs, 353 CPU minutes, verdict
SIGNOFF OPEN with every failed item on the pending list). Rows not met or not built are
listed in signoff/pending and printed by CI.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| Lowest frequency, band 31 fine 0 | at most 400 MHz | 150.4 to 327.4 MHz | schematic, dco bench at tt, ss and ff, -40 and 125 C |
| Highest frequency, band 0 fine 255 | at least 800 MHz | 907 MHz (ss, -40 C) to 1678 MHz | schematic, same runs |
| Least overlap of adjacent bands | at least 0 MHz | 74.1 MHz (ss, -40 C) | schematic, same runs |
| Fine span in band steps | at least 3 | 3.66 (ss, 125 C) | schematic, same runs |
| Fine DAC's least step, codes 64 to 191 (own row) | at least 0.25 LSB | 0.76 to 0.94 LSB | schematic, dac bench, 20 mismatch samples at tt |
| Detector static offset | at most 30 ps | 7.4 (tt), 14.2 (ss), 9.9 ps (ff) | schematic, detector bench, worst of 20 mismatch samples at each corner |
| Lock, typical corner and every corner | locked | locked at tt, ss and ff | schematic, loop bench (two-run substitute, see below) |
| Noiseless period jitter in lock | at most 50 ps | 16.7 (tt), 20.9 (ss), 18.1 ps (ff) | schematic, loop bench, run C, every block on transistors, 200 steps a DCO cycle |
| Power at 800 MHz, tt | at most 9 mW | 3.90 mW | schematic, loop bench, run C, analog supply with the output buffer |
| Cold lock | at most 128 cycles | 118 cycles at tt, ss and ff | model, model bench |
| Relock after 20 C in standby | at most 64 cycles | 54 cycles at tt, ss and ff | model, model bench |
| Ramp, peak phase error | at most 3 ns | 1.30 ns (tt), 1.79 ns (ss), 1.55 ns (ff) | model, model bench, every N in both directions |
| Ramp, cycle slips and lock drops | none | none at tt, ss and ff | model, model bench |
| Integrated random jitter, estimate | at most 15 ps rms | 28.7 (tt), 29.3 (ss), 31.3 ps (ff) | model, estimate from .noise and the impulse sensitivity function |
| Tracking bandwidth | at most 5 MHz | 4.14 to 4.19 MHz, with about 21 dB of peaking | model, model bench |
| Counter and divider headroom | at least 0% | 63% and 86% at ss, more elsewhere | model, model bench, from each block's highest correct frequency |
| Model against transistors, frequency step | within 20% | 17.2% (tt), 18.0% (ss), no figure at ff (the settling run read 0 ns) | settling run of the loop bench against the model |
| Model against transistors, phase step | within 20% | 100% (tt), 92.4% (ss), 100% (ff) | same runs |
| Logic bench | no failure, at least 6 passed, no unknown output after reset | 0 failures, 14 passed, 0 unknown bits | RTL on Icarus around the loop model, logic bench |
| Flow slack and violations | no negative slack, no violation | setup -35.35 ns at the slow corner (missed), +2.52 ns at the fast one; hold +0.30 and +0.15 ns; 0 route and 0 antenna violations | flow bench, stock OpenROAD flow on rtl/ of commit 059cc08, 5% derate (doc/flow.rst) |

The random-jitter estimate is led by the thermal noise of the DCO's fixed part
and mirrors and raised by the loop's peaking, after three attempts on the
starving bias (see doc/notes/dco-noise.md). The phase-step agreement is ill-conditioned
at the 200 ps window (see doc/notes/loop-agreement.md).

The DCO is now drawn (layout/dco.tcl, `make layout`), and from commit 33349fa
every bench of the models configuration simulates its extracted netlist, with
capacitance only and the parallel units merged. The cell is 203.5 by 283.9 um
(57,771 um2) with 5,173 fF of wiring, passes DRC in the kit's KLayout deck and
Magic's full rules and matches the schematic in LVS, and its configuration of
kind analog (signoff/dco.toml) gives range_high of 845.5 MHz at worst (ss,
-40 C). On the extracted DCO at tt the model bench gave cold lock 118, relock
54, ramp 1.24 ns, bandwidth 4.25 MHz and a random-jitter estimate of 20.1 ps
(development run before the handover boost went to 5), and the dco bench gave
168.9 to 362.5 MHz at band 31 fine 0 and 845.5 to 1465 MHz at band 0 fine 255
over the corners and temperature ends, with a fine span of at least 4.08 band
steps (see doc/notes/dco-layout.md and the layout plot doc/figures/dco_layout.png,
which layout/plot.py generates from the script's GDS). The loop bench has not
yet run on the extracted DCO.

The whole loop on transistors, with the controller co-simulated, takes about
58 CPU minutes at tt (one settling run on the blocks of the evening before the
DCO and top-level changes of commit b17297d and 57f9513: locked 25 cycles after
the release, 193,156 accepted points), over the 30 CPU minutes a corner that the
specification allows for it in CI. The loop bench therefore runs the
specification's two-run substitute at every corner: a settling run with the
DCO, divider and counter behavioural and fitted to the DCO runs at that corner
(bias and detector on transistors), which starts eight fine LSBs off lock (run
B) and takes a 500 ps reference step at a fixed point of the limit cycle once
locked (run A); and run C, every block on transistors, started in lock, 14
reference cycles at 200 steps a DCO cycle, which shows the right count (127 in
the first window of run C at each corner) and corrections of the right sign
(no wrong sign in 12 to 13 judged). In the CI run the loop bench took 38.5 to
41.2 CPU minutes a corner: 10.2 to 10.6 for the settling run, 10.3 to 11.5 for run
C, 0.5 to 0.6 for the DCO runs that find the preset, and the rest for the model's block
measurements. `make loop-tt` runs the whole loop on transistors at tt.

Other figures, not gated: the bias block holds its current within 1.6% from -40
to 125 C where the passives follow the process, and within 5.1% at the crossed
corners (schematic, benches/blocks/bias.spice). The DCO's change per degree at
fine 128, averaged from -40 to 125 C, is 0.111 to 0.129% at tt, 0.147 to 0.174%
at ss and 0.075 to 0.082% at ff over the 32 bands (model/blocks.py tables of the
CI run), so the plan's 0.15% budget is exceeded at ss since the vbn mirror went
to 1:1 (see doc/notes/dco-temperature-coefficient.md); relock, which the budget
serves, is met at every corner. The counter counts and saturates correctly to
2.28 GHz at tt and 1.61 GHz at ss, and the divider divides correctly to 2.42
and 1.83 GHz (schematic, highest_frequency of benches/blocks/counter.py and
divider.py). The DCO draws 1.48 mA at 800 MHz at tt (band 4, fine 110), on a
development deck. The tuning curves at tt are in doc/figures/dco_tuning.png, the lock transient of the
whole transistor loop in doc/figures/lock_transient.png and the phase noise by
source at 800 MHz in doc/figures/phase_noise.png (an estimate).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus
Verilog 12 or later, a C++ compiler, Python 3.11 with the packages of
requirements.txt (numpy, matplotlib, pytest and cocotb), Magic and netgen for
the DCO's layout, the OpenROAD flow scripts (sky130hd) for the controller's flow,
the SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command of the team's flow.
`signoff run` judges each configuration in signoff/ against the specification's
limits, and only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends `SIGNOFF OPEN` has failed only on items that signoff/pending lists as
not met or not built yet.

## Running

`make all` lints the RTL, builds the co-simulation library of the transistor
loop (build/cosim) and the controller library of the loop model (build/model),
and draws and extracts the DCO (build/layout).
One bench runs at one corner with, for example:

```
make all
signoff sim signoff/dufsarclock.toml model --corner tt
```

| Bench | Runs | CPU at one corner |
|---|---|---|
| dco | DCO tuning at -40 and 125 C | about 11 minutes |
| dac | fine DAC's least step, one mismatch sample a run | about 12 seconds a sample |
| detector | static offset by bisection, one mismatch sample a run | about 45 seconds a sample |
| model | block measurements, then cold lock, relock, ramps, bandwidth, random jitter and headrooms on the loop model | about 20 minutes |
| loop | block measurements, the settling run, run C and the model's rerun | about 35 minutes in three processes |
| logic | the controller on Icarus around the loop model (cocotb), once | about 40 seconds |
| flow | the controller through the stock OpenROAD flow, then one timing session a corner, once | about 70 minutes on two threads |

Run the tests (measurement code, bench figures, loop model, logic bench and the
controller smoke test):

```
make test
```

`make logic` runs the logic bench outside the sign-off tool, `make loop-tt`
closes the whole loop on transistors at tt (about an hour of one core), and
`make loop-behavioural` closes it on the behavioural stand-ins of
benches/behavioural. `python3 benches/band_steps.py` regenerates the
controller's handover table (rtl/band_steps.svh) from DCO runs at tt. `bash
.ci/run` installs the Python packages, builds, tests and runs `signoff run` on
every configuration.

## Contents

| Folder | Contents |
|---|---|
| layout/ | the DCO's drawing script (Magic), the merge of its extracted units and its plot |
| flow/ | the controller's OpenROAD configuration, constraints and flow bench |
| spice/ | one subcircuit a block: dco, bias, divider, counter, detector, buffer, and the top level dufsarclock |
| rtl/ | controller, one module a file |
| cosim/ | d_cosim wrapper of the controller |
| model/ | loop model (plant, the RTL controller through ctypes, rows), block measurements, and the measurement code that the benches share |
| benches/ | sign-off benches (dco, dac, detector, model, loop, logic), block development benches, behavioural stand-ins |
| signoff/ | sign-off configurations (the models one and the drawn DCO's), locked limits and the pending list |
| doc/ | controller, loop model, flow, design review, design notes, figures |
| tests/ | tests of the measurement code and benches, the controller smoke test, test inputs (cases) and planted faults (faults) |
