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

RESULTS_TABLE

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
typical corner (about CPU_MINUTES minutes on one core):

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
