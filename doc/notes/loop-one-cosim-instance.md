# Closed loop: one co-simulated instance a run

Seen: the first behavioural loop gave each stand-in block (DCO, divider,
counter, detector) its own Verilog model in d_cosim beside the controller, and
ngspice crashed with a segmentation fault before the first time step. Two
instances of any two co-simulated libraries crashed the same way, Verilator or
Icarus alike, while each one ran alone.

Cause: not traced into ngspice. The Verilator shim that ngspice builds frees
the simulation context at the end of its set-up call, so a second instance
reuses freed memory; the Icarus case was not looked into.

Fix: the controller is the only co-simulated instance in a run. The
behavioural stand-ins under benches/behavioural are XSPICE gates and flops
and B-sources: a quadrature oscillator for the DCO, a divide-by-16 ripple
counter for the divider (the loop bench's ratio), ripple toggles behind a
latch for the counter, and three flops for the detector.
