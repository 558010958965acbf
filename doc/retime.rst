Retiming flops
==============

Band and fine leave the controller just after the rising reference edge, each bit through its own routed path, so the bits reach the DCO at different times. In lock the limit cycle crosses fine codes 127 and 128, where all eight fine bits switch, and a bit that arrives early holds the DAC at a far code for the length of its skew. The retiming cell (``spice/retime.spice``) is meant to sit beside the DCO and take all thirteen bits again on one clock edge, so that they reach the DCO's pins together.

The cell is built and benched on its own, but it is not in the loop. The top level (``spice/dufsarclock.spice``) still drives the DCO's band and fine pins from the controller through kit inverters, and neither the loop bench nor the loop model includes the cell. The reason is the latency that the falling clock edge adds (see Latency below).

Design
------

Each bit is a C2MOS master-slave flop with a static output inverter, ten FETs. The flops run on the falling edge of the reference, half a period after the controller sets the codes, so the codes have settled for about 9 ns and there is no hold race against the controller's own clock. The master follows the code while the reference is high, and the slave passes it at the falling edge. Both storage nodes are dynamic and hold for one half period.

The two clock phases come from one node (``clk_y``). ``ck_n`` is driven through an inverter and ``ck`` through an always-on transmission gate, so that the slave's pull-up and pull-down paths open within a few picoseconds of each other. With ``ck`` one inverter later than ``ck_n`` the rising and falling outputs were 58 ps apart at tt.

The band bits drive 3 to 48 bank switches. The slave and output stage of each band flop are scaled in proportion to its load (12, 8, 4, 2 and 2 units for band4 to band0), so that every output leaves at the same time. Every output carries the same 2 fF route estimate.

The cell has 138 FETs and runs on ``vddl``. Once in the loop it would replace the thirteen kit inverters that drive the DCO's code pins.

=========  =========  ==============================================
Port       Direction  Use
=========  =========  ==============================================
clk        in         reference, about 2 fF of load
band_n4:0  in         controller's band, inverted
fine_n7:0  in         controller's fine code, inverted
band4:0    out        band at the DCO, retimed
fine7:0    out        fine code at the DCO, retimed
=========  =========  ==============================================

Latency
-------

A code set at rising edge k would reach the DCO at the falling edge of the same period, plus the flops' clock-to-output delay (0.36 ns at tt). On the loop model's time axis, whose edges are the sampling flop's and lie about 0.85 ns after the ref pin at tt, that is half a period less 0.5 ns after edge k. The loop's latency grows from one reference period to 1.475, and the filter taps were chosen for one.

The loop model was run with that delay (plant ``CODE_DELAY`` of 9.5 ns). On the design parameters its limit cycle swung 20 codes over 24.9 cycles instead of at most 18 over at most 24. On the parameters saved from the schematics at tt (``python3 benches/model.py --parameters tests/cases/model_tt.json``) the rows became:

=========================  ================  ==================
Model row                  Codes at edge k   Codes at 9.5 ns
=========================  ================  ==================
ramp_phase_error_ns        4.57              9.99
ramp_cycle_slips           0                 758
ramp_lock_drops            0                 36
bandwidth_mhz (peaking)    4.14 (20.5 dB)    3.13 (23.0 dB)
rj_ps (estimate)           28.8              41.0
=========================  ================  ==================

The acquisition rows did not change, because the controller sets every trial code at least one edge before the counter's gate opens or the DCO is released. The cycle-slip and lock-drop rows go from met to failed, and the ramp's phase error and the random jitter, already over their limits on these parameters, get much worse. The cell therefore stays out of the loop until either the flops take a clock closer to the controller's edge or the taps are chosen again on the longer latency. The model's ``CODE_DELAY`` is zero in the design, and the delay is set only in studies.

Bench
-----

``benches/retime.py`` (sign-off bench ``retime``) drives the cell from kit inverters, clocks it from a kit inverter with 100 ps edges, and loads it with the drawn DCO, stopped, and the bias. The code alternates between fine 127 and 128 and band 15 and 16, so every output changes at every falling edge. The bench fails when an output changes away from a falling edge or holds the wrong level after one.

==========================  =====================================================================
Figure                      Meaning
==========================  =====================================================================
skew_ps                     largest spread of the 13 outputs' delays at one edge
fine_skew_ps                the same over the fine bits alone
clock_to_output_ps          mean delay from the falling edge at the ref pin to the outputs
clock_to_output_max_ps      largest of those delays
power_uw                    the cell's own supply, every bit switching every cycle
==========================  =====================================================================

Results (schematic of the cell into the extracted DCO):

============================  ==============  ==============  ==============
Figure                        tt              ss              ff
============================  ==============  ==============  ==============
skew_ps                       16.4            not run         not run
fine_skew_ps                  11.5            not run         not run
clock_to_output_ps            361             not run         not run
clock_to_output_max_ps        369             not run         not run
power_uw                      86.7            not run         not run
============================  ==============  ==============  ==============

The tt column is the run ``signoff sim signoff/dufsarclock.toml retime --corner tt`` on the top level without the cell (65 s of ngspice CPU). Before the route estimates were added, the same flops measured 11.9, 21.8 and 17.7 ps of skew at tt, ss and ff in a development deck on the same load, the fine bits within 9, 16 and 17 ps in one transition. By the bench's 19 ps of period change for 100 ps of skew on the fine MSB, 12 ps of skew moves one period by about 2 ps.

Limitations
-----------

The storage nodes are dynamic, so the codes are held only while the reference runs. A stopped reference lets them drift within microseconds. The controller does nothing without the reference, but the DCO's frequency is undefined until the first falling edge after the reference returns.
