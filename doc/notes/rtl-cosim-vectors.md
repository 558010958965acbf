# Controller co-simulation: port width

Seen: a trial wrapper with one 41-bit input vector and one 40-bit output vector
built and ran in `d_cosim`, but driving input bit 39 alone set output bits 39
and 7.

Cause: ngspice's Verilator shim sets and tests port bits with `1 << bit` on a
plain int, so every bit above 31 of a 64-bit port lands on the wrong bit, and
bit 31 sign-extends into the upper word.

Fix: the wrapper groups the pins into two inputs (20 and 21 bits) and two
outputs (22 and 18 bits). Ports of 17 to 32 bits all fall in Verilator's same
width class, which it emits in declaration order, so ngspice still sees one
input list and one output list, most significant bit first. `make cosim`
checks the generated port order.
