# Retiming bench: every output stuck high

Seen: the first run of the retiming bench at tt failed with band4 never changing after a falling edge, and ngspice warned of a singular matrix at node fine_n3.

Cause: the deck's kit inverters drove nodes named ``fine3_n`` while the cell's inputs were ``fine_n3``, so every input floated.

Fix: one function names the inverted pins for both, and a test checks that each driver's output is the cell's input.
