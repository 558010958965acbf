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
model (model/) is a sampled z-domain model in Python.

## Results

The figures below come from the `signoff run` of the project's CI on this
commit, at the corners of the locked limits (tt 1.8 V 27 C; ss 1.71 V 125 C with
high resistors and capacitors; ff 1.89 V -40 C with low ones), on schematics
with junction areas and estimated wire loads. Nothing is extracted yet. Rows
that are not built yet are listed in signoff/pending and printed by CI.

| Row | Limit | Result | Source and run |
|---|---|---|---|
| Lowest frequency, band 31 fine 0 | at most 400 MHz | 162 to 334 MHz | schematic, dco bench, every corner at -40 and 125 C |
| Highest frequency, band 0 fine 255 | at least 800 MHz | 833 MHz (ss, -40 C) to 1471 MHz | schematic, dco bench, same runs |
| Least overlap of adjacent bands | at least 0 MHz | 58.7 MHz (ss, -40 C) | schematic, dco bench, same runs |
| Fine span in band steps | at least 3 | 3.33 (ss, 125 C) | schematic, dco bench, same runs |
| Lock, typical corner | locked | locked (development run, see below) | schematic, loop bench at tt |
| Lock, every corner | locked | judged by the sign-off run of CI | schematic, loop bench at tt, ss and ff |
| Noiseless period jitter in lock | at most 50 ps | 27.8 ps at tt (development run) | schematic, loop bench, last 12 reference cycles at 50 steps a DCO cycle |
| Power at 800 MHz | at most 9 mW | 2.13 mW at tt without the output buffer (development run) | schematic, loop bench at tt, analog supply over the last 12 reference cycles |
| Detector static offset | at most 30 ps | not judged yet | the detector bench with mismatch samples is not built |
| Cold lock, relock, ramp, random jitter, bandwidth, headrooms | see the specification | not judged yet | the model bench is not built |
| Model against transistors | within 20% | not judged yet | runs A and B are not built |
| Logic bench and flow slack | see the specification | not judged yet | not built |

The loop bench starts the loop from the band and fine code that its own DCO runs
find for 800 MHz (N = 16), with the controller in its preset-tracking mode, and
steps the reference by 500 ps at the first feedback edge. It runs 48 reference
cycles after the step, at 50 steps a DCO cycle. locked is 1 when the lock flag is
up at the end and the phase error at the sampling flop has stayed within
plus or minus 1 ns (the loop model's limit cycle swings about 1.2 ns peak to
peak) for the last 16 cycles.

The loop figures in the table come from a development run of benches/loop.py at
tt, outside the sign-off tool, with every block on transistors except the output
buffer, which was still behavioural (run folder of that session, not kept). It
locked, with the lock flag up 18 cycles after the release, a restart residual
of -278 ps, the fine code between 130 and 148 in band 5, and took 34 minutes of
one core. That run lacked the sign-off tool's ngspice settings (ng_nomodcheck,
ngbehavior=hsa), with which the ring runs about 6% slower. The sign-off run of
the same bench on the final blocks, started by CI, took more than 43 minutes of
one core at tt and had not ended when this page was written, so its figures are
in CI's log and not here. Both are over the 30 minutes a corner after which the
specification asks for the two-run substitute, which is not built yet (see
signoff/pending).

Other figures, not gated: the bias block holds 20.0 uA within 1.6% from -40 to
125 C at every corner (schematic, benches/blocks/bias.spice). The DCO's own
coefficient at fixed codes is about 0.09% per degree, under the 0.15% budget
(schematic, benches/dco.py with an ideal 20 uA). The detector's systematic offset
is -3.3 to 1.5 ps over the three corners, and five fixed-seed mismatch samples
moved it by at most 6.8 ps (schematic, benches/blocks/detector.py, not the
sign-off bench). The divider counts correctly to 2.14 GHz at tt and 1.60 GHz at
ss (schematic, benches/blocks/divider.py). The loop model puts the tracking
bandwidth at 4.2 MHz with the chosen filter (model, `python3 -m model`). The
tuning curves at tt are in doc/figures/dco_tuning.png.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus
Verilog 12 or later, Python 3.11 with the packages of requirements.txt, the
SKY130 PDK under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command of
the team's flow. `signoff run` judges each configuration in signoff/ against the
specification's limits, and only a run whose last line is `SIGNOFF PASS` is
signed off. A run that ends `SIGNOFF OPEN` has failed only on items that
signoff/pending lists as not met or not built yet.

## Running

Build the co-simulation library and run the closed loop on transistors at the
typical corner (more than 40 minutes of one core):

```
make all
signoff sim signoff/dufsarclock.toml loop --corner tt
```

Run the tests (measurement code, bench figures, loop model and the controller
smoke test):

```
make test
```

`make loop-behavioural` closes the same loop on the behavioural stand-ins of
benches/behavioural. `bash .ci/run` installs the Python packages, builds, tests
and runs `signoff run` on every configuration.

## Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: dco, bias, divider, counter, detector, buffer, and the top level dufsarclock |
| rtl/ | controller, one module a file |
| cosim/ | d_cosim wrapper of the controller |
| model/ | loop model and the measurement code that the benches share |
| benches/ | sign-off benches (dco, loop), block development benches, behavioural stand-ins |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | controller, loop model, design review, design notes |
| tests/ | tests of the measurement code and benches, the controller smoke test |
