Retiming flops
==============

Band and fine leave the controller just after the rising reference edge, each bit through its own routed path, so the bits reach the DCO at different times. In lock the limit cycle crosses fine codes 127 and 128, where all eight fine bits switch, and a bit that arrives early holds the DAC at a far code for the length of its skew. The retiming cell (``spice/retime.spice``) is meant to sit beside the DCO and take all thirteen bits again on one clock edge, so that they reach the DCO's pins together.

The cell is built and benched on its own, but it is not in the loop yet. The top level (``spice/dufsarclock.spice``) still drives the DCO's band and fine pins from the controller through kit inverters, neither the loop bench nor the loop model includes the cell, and the plant's ``CODE_DELAY`` is zero. Wiring it in is described under Latency below.

Design
------

Each bit is a C2MOS master-slave flop with a static output inverter, ten FETs. The flops take the rising reference edge after a designed delay of about 2.5 ns at the ref pin. The controller sets band and fine on the same rising edge, and its codes must have settled 2.0 ns after it (see Timing below), so the master follows the new code while the delayed clock is low and closes on its rising edge, and the slave passes the code on. Both storage nodes are dynamic and hold for one half period.

The delay line is an RC stage. A minimum inverter takes the reference (about 2 fF of load) and drives an n-diffusion resistor (``res_generic_nd``, 0.42 um wide and 49.5 um long, about 13.6 kohm) into a 10 um by 10 um MIM capacitor. A minimum inverter restores the slow edge and drives nothing else, so that its crowbar current stays small, and two more minimum inverters sharpen the edge into ``clk_y``. The resistor's linear coefficient (+0.14% per degree) is applied by ngspice, unlike that of the high-resistance poly first used, and it spreads less over the corners than a generic poly resistor (+14% at ss and 125 C, -9% at ff and -40 C), so the delayed edge moves least where the controller's margin is thinnest (note on the retiming delay resistor).

The two clock phases come from one node (``clk_y``). ``ck_n`` is driven through an inverter and ``ck`` through an always-on transmission gate, so that the slave's pull-up and pull-down paths open within a few picoseconds of each other. With ``ck`` one inverter later than ``ck_n`` the rising and falling outputs were 58 ps apart at tt.

The band bits drive 3 to 48 bank switches. The master, slave and output stage of each band flop are scaled in proportion to its load (12, 8, 4, 2 and 2 units for band4 to band0), so that every output leaves at the same time. The master must be scaled as well, because it has only the few hundred picoseconds between the code's settling and the delayed edge to turn the slave's gates. Every output carries the same 2 fF route estimate.

The cell has 144 FETs, one resistor and one capacitor, and runs on ``vddl``. Once in the loop it replaces the thirteen kit inverters that drive the DCO's code pins.

=========  =========  ==============================================
Port       Direction  Use
=========  =========  ==============================================
clk        in         reference, about 2 fF of load
band_n4:0  in         controller's band, inverted
fine_n7:0  in         controller's fine code, inverted
band4:0    out        band at the DCO, retimed
fine7:0    out        fine code at the DCO, retimed
=========  =========  ==============================================

Timing
------

The code delay is the time from the rising reference edge at the cell's ``clk`` pin to the 50% crossing at the DCO's pins. It is the delay line, the clock phases and the flops' clock to output. The ramp rows of the loop model (note "Loop model: ramp and jitter rows worse with the retiming latency") held for plant code delays of 0 to 4 ns on the saved tt parameters and broke at 5 ns. The plant counts its delay from the sampling flop's edge, which lies about 0.85 ns after the ref pin at tt, so a code delay of D at the cell is a plant ``CODE_DELAY`` of about D - 0.85 ns.

The controller's band and fine must have settled 2.0 ns after the rising edge at the ref pin. This is the controller's own clock insertion, clock to output and the top-level wire, which together take about 1 to 2 ns, and it is not yet a constraint of the flow (today band and fine may settle up to 5 ns after the edge). The bench changes the codes at exactly 2.0 ns and checks that every output takes the code of the same edge, at every corner.

The cell was first built on the falling reference edge. That put the codes half a period less 0.5 ns after the plant's edge (a ``CODE_DELAY`` of 9.5 ns), the loop's latency grew from one period to 1.475, and on the saved tt parameters the ramps slipped 758 cycles with 36 lock drops. The delayed rising edge adds about a tenth of a period instead.

Wiring the cell in
~~~~~~~~~~~~~~~~~~

The following changes go together:

- In ``spice/dufsarclock.spice`` the thirteen kit inverters ``xib4`` to ``xif0`` are replaced by one instance ``xretime vddl vss ref band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 retime``, and the cell's deck is included.
- The plant's ``CODE_DELAY`` is set to the measured code delay at tt less 0.85 ns, that is 2.1 ns.
- In the flow's constraints band and fine leave the analog outputs' group and get their own maximum output delay of 18.0 ns against ``clk_ref`` (settled 2.0 ns after the edge). The minimum stays 0 ns, because the master is open until the delayed edge.

Bench
-----

``benches/retime.py`` (sign-off bench ``retime``) drives the cell from kit inverters, clocks it from a kit inverter with 100 ps edges, and loads it with the drawn DCO, stopped, and the bias. The code alternates between fine 127 and 128 and band 15 and 16, so every output changes at every rising edge, and each new code reaches the cell's inputs 2.0 ns after the edge. The bench fails when an output changes more than 5 ns after a rising edge or away from one, or holds any level other than the code set at that edge.

==========================  =====================================================================
Figure                      Meaning
==========================  =====================================================================
skew_ps                     largest spread of the 13 outputs' delays at one edge
fine_skew_ps                the same over the fine bits alone
code_delay_ns               mean delay from the rising edge at the ``clk`` pin to the outputs
code_delay_max_ns           largest of those delays
power_uw                    the cell's own supply, every bit switching every cycle
==========================  =====================================================================

Results (schematic of the cell into the extracted DCO, runs ``signoff sim signoff/dufsarclock.toml retime --corner CORNER`` on commit e4bb9a0, with the top level still without the cell):

============================  ==============  ==============  ==============
Figure                        tt              ss              ff
============================  ==============  ==============  ==============
skew_ps                       20.3            24.8            27.4
fine_skew_ps                  16.8            12.5            24.3
code_delay_ns                 2.97            3.50            2.47
code_delay_max_ns             2.98            3.52            2.48
power_uw                      130             121             140
============================  ==============  ==============  ==============

Development runs that delivered the codes later than the bench's 2.0 ns found the latest time at which each corner still takes them: 2.5 ns at tt, 2.9 ns at ss and 2.1 ns at ff (missed at 2.7, 3.1 and 2.2 ns).

On the falling-edge cell the same bench measured 16.4 ps of skew (11.5 ps over the fine bits) and 86.7 uW at tt. The delayed edge costs about 4 ps of skew, which by the bench's 19 ps of period change for 100 ps of skew on the fine MSB is under 1 ps of period, and the scaled band masters and the capacitor cost about 40 uW.

The code delay stays between 2.47 ns (ff) and 3.50 ns (ss), which is a plant ``CODE_DELAY`` of about 1.6 to 2.7 ns and inside the range over which the model kept its ramp rows. The margin for the controller is thinnest at ff, 0.1 ns beyond the 2.0 ns the bench gives it. A timing session on the controller as last routed, read with band and fine constrained to settle 2.0 ns after the edge, put them 3.26 to 3.92 ns after it at the flow's slow corner (worst slack -1.92 ns) and within 1.46 ns at the fast corner (note on the retiming constraint at the slow corner). The cell therefore stays out of the top level until the controller's code outputs or the delay line are changed to close that gap.
