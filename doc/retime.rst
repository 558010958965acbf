Retiming flops
==============

Band and fine reach the DCO through thirteen routed paths, so without retiming the bits arrive at different times. In lock the limit cycle crosses fine codes 127 and 128, where all eight fine bits switch, and a bit that arrives early holds the DAC at a far code for the length of its skew. The retiming cell (``spice/retime.spice``) sits beside the DCO and is the code register for band and fine. The controller exports its next codes, the D side of its own code register, and the cell's thirteen flops take them on the rising reference edge. The codes therefore reach the DCO's pins together, a fraction of a nanosecond after the edge, with the one edge of latency that the registered codes had.

The top level (``spice/dufsarclock.spice``) holds the cell as ``xretime``, clocked from its ``ref`` pin, between the controller's inverted next codes on ``band_n`` and ``fine_n`` and the DCO's code pins.

Design
------

Each bit is a C2MOS master-slave flop with a static output inverter, ten FETs. The master follows the inverted code while ``clk`` is low and closes at its rising edge, and the slave passes the code on while ``clk`` is high. Both storage nodes are dynamic. The master holds through the high half period and the slave through the low half, 10 ns each.

The reference enters through a minimum inverter, about 2 fF of load, and a second minimum inverter restores its polarity into ``clk_y``. The two clock phases come from that one node. ``ck_n`` is driven through an inverter and ``ck`` through an always-on transmission gate, so that the slave's pull-up and pull-down paths open within a few picoseconds of each other. With ``ck`` one inverter later than ``ck_n`` the rising and falling outputs were 58 ps apart at tt (note on the retiming clock phases).

The band bits drive 3 to 48 bank switches. The master, slave and output stage of each band flop are scaled in proportion to its load (12, 8, 4, 2 and 2 units for band4 to band0), so that every output leaves at the same time. The scaled masters keep the setup time below zero. A development run of the retime bench at tt with minimum band masters (commit 2cee265 with the masters' multipliers removed, schematic cell into the extracted DCO) measured a setup time of 0.875 ns, and 16.7 ps of skew (12.1 ps over the fine bits) and 80.9 uW with 28 fewer units on the clock phases. Every output carries the same 2 fF route estimate.

The cell has 140 FETs and runs on ``vddl``. It replaced the thirteen kit inverters that drove the DCO's code pins.

=========  =========  ==============================================
Port       Direction  Use
=========  =========  ==============================================
clk        in         reference, about 2 fF of load
band_n4:0  in         controller's next band, inverted
fine_n7:0  in         controller's next fine code, inverted
band4:0    out        band at the DCO, retimed
fine7:0    out        fine code at the DCO, retimed
=========  =========  ==============================================

Timing
------

The code delay is the time from the rising reference edge at the cell's ``clk`` pin to the 50% crossing at the DCO's pins. It is the clock path and the flops' clock to output, 0.32 to 0.53 ns over the corners (Results below). The loop model's plant applies the codes at the sampling flop's edge (``CODE_DELAY`` zero), which lies about 0.85 ns after the ref pin at tt, so the cell delivers them about 0.45 ns ahead of the model's assumption.

The next codes must not change inside the cell's timing window around the rising edge. ``setup_ns`` is how long before the edge the inputs must have settled, and ``hold_ns`` is the earliest time after the edge at which they may change again. Both are taken at the input pins' 50% crossings against the ``clk`` pin's, over every input and both directions of change. A negative setup means that the inputs may still settle that long after the edge. In the results below the window is 0.10 to 0.13 ns wide and lies between 0.06 and 0.21 ns after the edge at every corner.

The controller's next codes change no earlier than 1.0 ns after the rising edge at the cell's ``clk`` pin, and they settle before the next rising edge. The bench drives the codes with exactly that timing. The 1.0 ns leaves 0.8 ns beyond the worst hold time (ss) for the difference in top-level wire between the reference at the controller and at the cell.

Bench
-----

``benches/retime.py`` (sign-off bench ``retime``) drives the cell's inputs from kit inverters, clocks it from a kit inverter with 100 ps edges, and loads it with the drawn DCO, stopped, and the bias. The code alternates between fine 127 and 128 and band 15 and 16, so every output changes at every rising edge. The code that the flops take at rising edge k + 1 reaches the inputs 1.0 ns after edge k.

The first run covers four reference cycles after the first edge. It fails when an output changes more than 1.5 ns after a rising edge or away from one, or holds any level other than the code taken at that edge, or leaves its rail by more than 10% of the supply at the end of the high or the low half period, where the dynamic nodes have held longest. The same run gives the code delay, the skew and the power, and it measures each input driver's delay against the reference driver's.

The timing window comes from further runs to the falling edge after edge 4, each of which holds four probes on their own edges. Setup is probed at edges 1 and 2, with the code settling a chosen time before the edge, and hold at edges 3 and 4, with the next code arriving a chosen time after it. The two edges of each kind change every bit in opposite directions, and the driver delays of the first run place every input's crossing at the chosen offset from the ``clk`` pin's. A probe passes when every output takes its edge's code within 1.5 ns, changes no more than once and stays on its rail until the falling edge. Setup is searched from 1.0 ns after the edge (failing) to 1.0 ns before it (passing), hold from 1.0 ns before the edge (failing) to 1.0 ns after it (passing). A run at each end checks the verdicts, and seven halvings follow, so the four searches take nine runs together and resolve 15.6 ps. Each figure is the measured offset of the worst input at the passing end of its search, and the worse of its two directions. A check that cannot run, such as a missing vector, an input that does not make its change or an end that gives the wrong verdict, fails the bench.

==========================  =====================================================================
Figure                      Meaning
==========================  =====================================================================
skew_ps                     largest spread of the 13 outputs' delays at one edge
fine_skew_ps                the same over the fine bits alone
code_delay_ns               mean delay from the rising edge at the ``clk`` pin to the outputs
code_delay_max_ns           largest of those delays
setup_ns                    how long before the edge the inputs must settle, negative after it
hold_ns                     earliest change of the inputs after the edge that leaves its code intact
power_uw                    the cell's own supply, every bit switching every cycle
runs                        ngspice runs of the bench
cpu_seconds                 their CPU time
==========================  =====================================================================

Results
-------

Schematic of the cell into the extracted DCO, runs ``signoff sim signoff/dufsarclock.toml retime --corner CORNER --out build/signoff/sim-retime-CORNER`` on commit 2cee265:

============================  ==============  ==============  ==============
Figure                        tt              ss              ff
============================  ==============  ==============  ==============
skew_ps                       20.5            24.6            28.8
fine_skew_ps                  17.3            12.2            25.8
code_delay_ns                 0.405           0.526           0.320
code_delay_max_ns             0.418           0.533           0.338
setup_ns                      -0.063          -0.078          -0.062
hold_ns                       0.173           0.204           0.158
power_uw                      86.6            80.8            93.4
runs                          10              10              10
cpu_seconds                   502             518             495
============================  ==============  ==============  ==============

The cell on the delayed edge measured 20.3, 24.8 and 27.4 ps of skew and 130, 121 and 140 uW on the same bench (runs on commit e4bb9a0). The skew is nearly unchanged, and without the delay line the power fell by 40 to 47 uW.

The cell was first clocked on the falling reference edge, which added half a period of loop latency, and then on the rising edge delayed by an RC line, which needed the controller's registered codes 2.0 ns after the edge. The routed controller could not meet that at the flow's slow corner, and the note on the undelayed edge gives the reason for the present scheme.

In the loop
-----------

The flow constrains band and fine to settle before the rising edge at the ``clk_ref`` pin (maximum output delay 0 ns) and to hold 1.0 ns after it (minimum output delay -1.0 ns). The routed controller meets both, with the codes settled 19.47 ns after the edge at the slow corner and changing no earlier than 1.17 ns after it at the fast one (flow bench on commit 3b26afa). The loop bench lets the co-simulated controller's codes leave 1.8 ns after the edge, its earliest change at the typical corner.

Run C holds the cell on transistors and locks at fine 128 in the band nearest 800 MHz there, with the reference at that band's fine-128 frequency over N, so that the limit cycle crosses 127 and 128. The settling run uses a stand-in of ``d_dff`` flops with the tt code delay (``benches/behavioural/retime.spice``). Development runs of the loop bench on commit c415c2f (extracted DCO):

============================  ==============  ==============  ==============
Figure                        tt              ss              ff
============================  ==============  ==============  ==============
locked                        1               1               1
period jitter (ps)            23.0            24.6            23.0
output (MHz)                  807.2           782.2           807.9
fine codes in lock            118 to 132      120 to 132      119 to 132
fine skew at the DCO (ps)     13.4            50.6            21.7
code delay (ns)               0.41            0.54            0.33
power (mW)                    5.44            4.50            6.51
============================  ==============  ==============  ==============

The fine skew in the loop is the largest spread of the fine pins' crossings after one edge, with the DCO running beside the cell.
