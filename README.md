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
                 +------------------------ detector ------------------------+
 ref ----------->| buffer -> replica -> sampling flop -> retiming flop      |-- bb_late ----------+
                 |   +----> restart flop <--- dco_run                       |                     |
                 +------------------+---------------------------------------+                     v
                                    | run_local                                           +--------------+
 bias -- ibias --> DCO -------------+-> buffer -> clk_out                                 |  controller  |<- enable, standby,
                   ^  |-------------+-> divider (N, restart) -- fb -> detector            | (reference   |   n_ratio, register bus
                   |  +---------------> counter (gate, clear) -- count[8:0] ------------->|  clock)      |-> lock, error,
                   |                                                                      |              |   register data
                   +-- band, fine -- retiming flops (rising ref edge) <-- next codes -----+--------------+
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices
(spice/). The controller is synthesisable SystemVerilog (rtl/), co-simulated in
the transistor loop through ngspice's d_cosim and Verilator (cosim/). The loop
model (model/) is a sampled z-domain model in Python whose controller is the RTL
itself, compiled by Verilator and loaded with ctypes, and whose plant takes every
parameter from block simulations at the corner (model/blocks.py).

## Integration in a tile

The analog macro (subcircuit `dufsarclock`, spice/dufsarclock.spice) takes
two supplies and a ground. vdd, 1.8 V plus or minus 5%, feeds the DCO, bias,
divider, counter, detector and output buffer. vddl feeds the interface
inverters and the retiming flops, which stand where the controller's cells
meet the macro, and every bench so far holds it at vdd's level. The controller
(module `dufsarclock_ctrl`) is a sky130hd block on the tile's 1.8 V logic
supply, clocked by the 50 MHz reference and timed at the library corners of
1.60 V and 100 C and 1.95 V and -40 C.

| Signal | Use |
|---|---|
| `n_ratio` | N, 8 to 16, taken on a reference edge. A change in any running state stops the DCO for two cycles, loads the divider and starts a full acquisition. Lock and codes-valid stay low until the loop locks at the new N. An N outside 8 to 16 raises `error` on the edge that takes it, and the DCO does not start at it. |
| `enable` | High starts the acquisition. Low returns to idle and clears `error`. |
| `standby` | High stops the DCO and keeps both codes. Its fall reruns only a windowed fine search. |
| `lock` | High once the sign changes, the integral code's span and the last count show lock. Loss of lock starts a new acquisition. |
| `error` | High, with the loop stopped, when the searches or tracking run out of range in an end band, when N lies outside 8 to 16, or after four acquisitions in a row without lock. The reason is read in status bits 7:6 (doc/controller.rst). |

Times in reference cycles of 20 ns, from the edge that takes the input to the
lock flag (model, drawn DCO of 987ac33, filter 2 s(n) + s(n-4), the worst N
from 8 to 16 at tt and ss; at ff and 125 C N 8 does not lock, see
signoff/pending):

| Event | Time |
|---|---|
| Cold lock from `enable` | 126 cycles (2.52 us) |
| Retarget to a new N | 120 cycles (2.40 us), measured on the cell before |
| Wake after 20 C of drift in standby | 60 cycles (1.20 us) |

Area so far: the drawn DCO is 213.5 by 400.6 um (85,520 um2), and the
controller has 63,742 um2 of cells (6,689 cells) in a routed die of
139,360 um2 (flow on commit fa565e9). The bias, divider, counter, detector,
buffer and retiming flops are not drawn yet, so the macro's total area is not
known.

## Results

The DCO was drawn again at 987ac33 for a fine LSB near 0.06 % (third design review, E1), and the tracking filter was then chosen again on it in the loop model (2 s(n) + s(n-4)). A CI check run of commit fbe219b (`.ci/run` on a clean clone with an empty HOME) passed in 3,699 s of wall time and 366 CPU minutes, with one core also running `make loop-tt`: the drawn DCO's configuration ended SIGNOFF PASS and the models configuration SIGNOFF OPEN, with every failed row pending, the closed loop locked on transistors at tt, ss and ff, and the three faults caught. The rows below quote that run unless they name another. A CI check run of commit 696eef8 (the locked limits of the fourth review copied, the start-up bench added outside CI, and these documents; since fbe219b no circuit has changed, no bench's sign-off path has changed, and of the limits only the locked phase-step row) passed in 4,500 s of wall time and 478 CPU minutes on an otherwise idle machine: dco SIGNOFF PASS, models SIGNOFF OPEN with 25 of 31 spec items passed, the phase-step agreement now among them, and the three faults caught. Its figures equal fbe219b's to the digits quoted but for random jitter (17.89, 15.57 and 17.89 ps at tt, ss and ff) and the ramp's peak phase error (0.69 and 0.66 ns at tt and ss); the cause of that run-to-run difference is not analysed.

Release. `signoff run signoff/NAME.toml --release` ran on a clean clone of commit c47cc16 (the filter merged, before the run C fix of f99be24), both configurations side by side with development runs on the same cores (4,553 s of wall time and 365 CPU minutes). The drawn DCO's configuration ended SIGNOFF PASS. The models configuration ended SIGNOFF FAIL: at that commit run C's phase error left the 1 ns window at every corner, so lock_typical and lock_corners failed, and the pending rows that a release may not leave open failed with them. It was not run again on fbe219b, where the CI check run shows the lock rows met and the same pending rows open, so a release would still fail on them.

The corners are those of the locked limits: tt 1.8 V 27 C; ss 1.71 V 125 C with
high resistors and capacitors; ff 1.89 V -40 C with low ones. The DCO is drawn,
and every bench of the models configuration simulates its extracted netlist
(capacitance only, parallel units merged); the other analog blocks are
schematics with junction areas and estimated wire loads. Rows not met or not
built are listed in signoff/pending and printed by CI.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| Lowest frequency, band 31 fine 0 | at most 400 MHz | missed at ff and 125 C on the macro's own run driver (about 402.6 MHz, an estimate from the loop bench's ring shift of 0.94% at ff); 164.5 to 398.9 MHz on the dco bench's kit-inverter run driver, on which range_low passes | extracted, dco bench at tt, ss and ff, -40 and 125 C; signoff/pending, key dco_run_driver |
| Highest frequency, band 0 fine 255 | at least 800 MHz | 838.1 MHz (ss, -40 C) to 1414 MHz | extracted, same runs |
| Least overlap of adjacent bands | at least 0 MHz | 27.2 MHz (ss, -40 C) | extracted, same runs |
| Fine span in band steps | at least 3 | 3.20 (ss, 125 C) | extracted, same runs |
| Largest fine LSB over the lock points of N 8 to 16 (own row) | at most 0.075% | 0.0785% (ff, -40 C), 0.0752% (tt, 125 C), 0.0718% (ss), missed | extracted, same runs |
| Fine DAC's least step, codes 64 to 191 (own row) | at least 0.25 LSB | 0.78 to 0.93 LSB | extracted, dac bench, 20 mismatch samples at tt |
| Detector static offset | at most 30 ps | 7.4 (tt), 14.2 (ss), 9.9 ps (ff) | schematic, detector bench, worst of 20 mismatch samples at each corner, CI run of b887878 |
| Lock, typical corner and every corner | locked | locked at tt, ss and ff; run C's phase error 423, 293 and 523 ps pp over its whole limit-cycle window | settling run on a behavioural DCO, divider, counter and retiming flops fitted to the extracted DCO and scaled to the loop's own ring, run C with every block on transistors |
| Noiseless period jitter in lock | at most 50 ps | 13.6 (tt), 10.8 (ss), 12.8 ps (ff) | extracted DCO, loop bench, run C over a whole limit-cycle period at 800 MHz, every block on transistors, 200 steps a DCO cycle |
| Power at 800 MHz, tt | at most 9 mW | 4.97 mW (4.31 mW at ss, 5.58 mW at ff) | extracted DCO, loop bench, run C, analog supply with the output buffer |
| Cold lock | at most 128 cycles | 126 (tt), 124 (ss); at ff and 125 C N 8 does not lock, missed | model, model bench |
| Relock after 20 C in standby | at most 64 cycles | 60 cycles at tt, ss and ff, with the 128-code wake window | model, model bench |
| Ramp, peak phase error | at most 3 ns | 0.73 ns (tt), 0.67 ns (ss), not measured at ff (no band at 400 MHz and 125 C can start a handover) | model, model bench |
| Ramp, cycle slips and lock drops | none | none at tt and ss, not measured at ff | model, model bench |
| Integrated random jitter, estimate | at most 15 ps rms | 18.3 (tt), 15.7 (ss), 17.8 ps (ff), missed; linearised 12.8, 12.1 and 14.1 ps | model, device noise from .noise and the impulse sensitivity function injected into the loop model |
| Limit cycle in lock, noiseless, pp (plan's target 700 ps) | none | 513 (tt), 409 (ss), 496 ps (ff); 570, 568 and 697 ps with the filter before | model, model bench |
| Tracking bandwidth | at most 5 MHz | 4.40 (tt), 4.42 (ss), 4.35 MHz (ff), with 20 to 21 dB of peaking | model, model bench |
| Counter and divider headroom | at least 0% | 87% and 113% at ss, more elsewhere | model, model bench, from each block's highest correct frequency |
| Model against transistors, frequency step | within 20% | 0.03% (tt), 0.04% (ss), 0.23% (ff) | pull-in time, settling run (behavioural DCO) against the model restarted from it |
| Model against transistors, phase step | within 20% | 0.20% (tt), 0.12% (ss), 0.10% (ff) | mean recovery of four steps, same runs |
| Logic bench | no failure, at least 6 passed, no unknown output after reset | 0 failures, 16 passed, 0 unknown bits | RTL on Icarus around the loop model, whose design defaults follow the study's try 22 of the finer DCO |
| Flow slack and violations | no negative slack, no violation | setup +0.56 ns at the slow corner and +3.57 ns at the fast one; hold +0.32 and +0.13 ns; 0 route and 0 antenna violations | flow script on the RTL of this run, stock OpenROAD flow on four threads, 5% derate (doc/flow.rst) |

The tracking filter was chosen again on the drawn DCO from a scan of 3,124
proportional paths in the loop model (doc/loop_model.rst, section Filter on
the drawn finer DCO): 2 s(n) + s(n-4), written by the gain register's taps and
the new weight register at reset. The random-jitter estimate is set by the
loop's 18 to 21 dB of peaking around its limit cycle, which every filter
within the 5 MHz bandwidth keeps; the DCO's own noise through an ideal 4.75
MHz loop would give 2 to 3 ps. Three attempts on this DCO (unit taps, tap
weights, a later code) are in doc/notes/loop-filter-choice.md, and the row is
proposed as out of reach for the filter alone. The phase-step agreement is ill-conditioned
at the 200 ps window (see doc/notes/loop-agreement.md).

The DCO is drawn by layout/dco.tcl (`make layout`). The cell is 213.5 by 400.6 um
(85,520 um2) with 8,306 fF of wiring, passes DRC in the kit's KLayout deck and
Magic's full rules and matches the schematic in LVS (signoff/dco.toml on
987ac33), and its configuration of
kind analog (signoff/dco.toml) judges range_high on it at every corner and
both temperature ends (see doc/notes/dco-layout.md and the layout plot
doc/figures/dco_layout.png, which layout/plot.py generates from the script's
GDS). On the extracted ring the range held only about 3% of margin at each end,
and at ss and -40 C band 0 left the loop no tracking room above 800 MHz, so the
ramp found no band to start in (CI run of 062c701). The bias core was then
changed to give a current that falls 9% from -40 to 125 C against the ring's
own rise, which put the cell before (18e9e95) about 7% clear of both ends (see
doc/notes/dco-ramp-top-band.md and doc/notes/dco-bias-temperature-study.md).
The cell of 987ac33 keeps 4.8% at the high end and misses the low end at ff and
125 C on the macro's own run driver (datasheet, Output range).

The whole loop on transistors, with the controller co-simulated, takes longer
than the 30 CPU minutes a corner that the specification allows for it in CI, so
the loop bench runs the specification's two-run substitute at every corner: a
settling run with the DCO, divider, counter and retiming flops behavioural and
fitted to the DCO runs at that corner, scaled to the loop's own ring (bias and
detector on transistors), which starts eight fine LSBs off lock (run B) and
takes four 500 ps reference steps at four places of the limit cycle once locked
(run A); and run C, every block on transistors, which starts from run B's band
and mean fine code with the 50 MHz reference at N 16 and judges one whole
limit-cycle period at 200 steps a DCO cycle.

`make loop-tt` runs all three on transistors at tt. It ran once on the drawn
DCO, on commit 8d2cbc0 with the filter 2 s(n) + s(n-4), taking the extracted
netlist (E11), and locked. Run B locked 39 reference cycles after the release
from fine 124, 21 LSBs above the ring's own lock code, with no slip and a
frequency error of 0.05 LSB, and its phase error rang down from -1.7 ns over
about 3.5 us to the limit cycle (doc/figures/lock_transient.png). Run A
recovered from its four 500 ps steps in 125 ns on average with no slip. Run C
locked over a 30-cycle window with 460 ps pp of phase error, the right count
(128) and correction sign, 12.8 ps of period jitter and 4.97 mW. Against the
model the whole transistor run gave 78.7 % on the phase step and 51.2 % on the
frequency step, far outside the 20 % of the agreement rows, which the sign-off
run takes from the substitute runs; the difference was not analysed in this
run. It took 153 CPU minutes (run B 50, run A 83, run C 18) and 161 minutes of
wall time, on cores shared with the release runs, the CI check run and
development runs.

The controller closes timing in the stock flow since its sixteen-cycle sums
are registered beside the history and the next state is formed for both signs
ahead of bb_late (see doc/controller.rst and doc/flow.rst). It has 64,667 um2 of
cells (6,835 cells) and an estimated 3.5 mW at 50 MHz at one toggle in ten
(flow bench of the CI check run of fbe219b).

Band and fine leave the controller as next codes, and the retiming flops beside
the DCO (spice/retime.spice) take all thirteen bits on the rising reference
edge, so they are the register that drives the DCO. The codes reach the DCO's
pins 0.41, 0.53 and 0.32 ns after the ref pin at tt, ss and ff with 20.5, 24.6
and 28.8 ps of skew over the 13 outputs, and the cell needs them still from
0.06 ns before to 0.20 ns after the edge at worst (schematic cell into the
extracted DCO, retime bench on 2cee265). The flow holds the codes 1.0 ns after
the edge and settles them before it (doc/retime.rst, doc/flow.rst).

Other figures, not gated: the bias block's current falls 8.3 to 9.0% from -40
to 125 C at ss, tt and ff, and starts in under 2 us (schematic, bias
temperature study). Assert enable no sooner than 25 us after vdd and vddl are
within range, while the DCO's mirror gate settles through xr_ref: after a
10 ns supply ramp from 0 V it takes up to 23.5 us (ss, 125 C) to come within
the deviation that holds bands 0, 16 and 31 at fine 128 within 1% of their
settled frequency (start-up bench, `make startup`, on a clean clone of commit
fe233c1, extracted DCO with the bias schematic). With the bias block the DCO's
change per degree at band 16 and fine 128 is 0.062% at ss, 0.036% at tt and
0.006% at ff (extracted DCO, bias temperature study), inside the plan's 0.15%. The counter counts and saturates correctly to 2.28 GHz
at tt and 1.61 GHz at ss, and the divider divides correctly to 2.42 and 1.83 GHz
(schematic, highest_frequency of benches/blocks/counter.py and divider.py). The
tuning curves at tt are in doc/figures/dco_tuning.png and the phase noise by
source at 800 MHz in doc/figures/phase_noise.png (an estimate), both made
before the DCO was drawn, and the lock transient of the whole transistor loop on
the drawn DCO in doc/figures/lock_transient.png. The datasheet (doc/datasheet.rst) gives
ports, registers, operation and every figure with its source.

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

A release run (`signoff run signoff/NAME.toml --release`, which accepts no open
item) of the drawn DCO's configuration on a clean clone of commit 20c6eae ended
`SIGNOFF PASS`. The release run of the models configuration on a clean clone of
commit 7a7de38 ended `SIGNOFF FAIL` after 5,213 s: the lock check and the three
planted faults passed, and 27 of the 30 specification rows, and the three rows
of signoff/pending failed (random jitter and the two agreement rows of the loop
bench).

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
| dco | DCO tuning at -40 and 125 C | about 20 minutes |
| retime | the retiming flops alone into the DCO, skew, code delay and timing window | about 8.5 minutes |
| dac | fine DAC's least step, one mismatch sample a run | about 12 seconds a sample |
| detector | static offset by bisection, one mismatch sample a run | about 45 seconds a sample |
| model | block measurements, then cold lock, relock, ramps, bandwidth, random jitter and headrooms on the loop model | 20 to 28 minutes: 1,170 to 1,490 s of block measurement in up to six processes and 1.3 to 3.2 minutes of model in one (CI check run of 84eeb91) |
| loop | the DCO runs for the preset and the detector offset, run B, then runs A and C side by side, and the model's restarts | about 37 minutes in up to two processes (CI check run of 84eeb91) |
| logic | the controller on Icarus around the loop model (cocotb), once | about 40 seconds |
| flow | the controller through the stock OpenROAD flow, then one timing session a corner, once, on four threads | about 25 minutes on three threads, most of it in detailed routing (RTL of commit fa565e9) |

Run the tests (measurement code, bench figures, loop model, logic bench and the
controller smoke test):

```
make test
```

`make logic` runs the logic bench outside the sign-off tool, `make startup`
gives the least wait from power-up to enable at every corner and both
temperature ends (about 13.5 CPU minutes on seven cores, no row), `make loop-tt`
closes the whole loop on transistors at tt on the drawn DCO's extracted
netlist (`make layout`), as the sign-off configuration does, and prints which
DCO netlist it took (about an hour of one core), and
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
| spice/ | one subcircuit a block: dco, bias, divider, counter, detector, buffer, retime, and the top level dufsarclock |
| rtl/ | controller, one module a file |
| cosim/ | d_cosim wrapper of the controller |
| model/ | loop model (plant, the RTL controller through ctypes, rows), block measurements, and the measurement code that the benches share |
| benches/ | sign-off benches (dco, dac, retime, detector, model, loop, logic), the start-up bench, block development benches, behavioural stand-ins |
| signoff/ | sign-off configurations (the models one and the drawn DCO's), locked limits and the pending list |
| doc/ | datasheet, controller, loop model, retiming flops, flow, design review, design notes, figures |
| tests/ | tests of the measurement code and benches, the controller smoke test, test inputs (cases) and planted faults (faults) |
