# Loop bench: one more edge of code latency loses lock

Seen: the first loop bench runs with the retiming cell in the top level (development runs of the loop bench at tt, ss and ff on commit c415c2f) locked at no corner. The settling run's limit cycle was 40 to 44 reference cycles against 20 to 23 before, and its phase error swung 1.37 ns at tt and 3.04 ns at ss in lock against the 1.0 ns window. Run C on transistors, which lasts only 14 cycles, still met period jitter (23.1 ps at tt).

Cause: the co-simulation library in build/cosim had not been rebuilt since the controller's code ports changed, so it still drove its registered codes. The retiming flops took those one edge late, and the loop ran with two periods of latency. A sign that turned at the falling edge of cycle 67 moved the DCO's code only at edge 69.

Fix: the runs were repeated after `make all`. A sign change now moves the DCO's code at the next edge, as the model assumes. The runs show that one more period of latency in the code path doubles the limit cycle and loses lock, which is why the cell takes the next codes on the undelayed edge. CI builds the library from a clean clone.
