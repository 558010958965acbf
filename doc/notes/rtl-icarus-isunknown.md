# Controller testbench: unknown check

Seen: the reset check failed on Icarus Verilog 13 although every output was
known.

Cause: in that simulator `!$isunknown({...})` came out 0 for known values when
it was assigned to a variable or passed to a task, and a later `$isunknown`
call in the same block then returned 1. The same expression inside `$display`
gave the right value. The fault was not traced further.

Fix: the testbench tests a reduction xor of the outputs against `1'bx`, which
is unknown exactly when some bit is.
