Loop model
==========

The loop model is a Python package (``model/``) that advances the whole loop once a reference period. It holds the DCO, divider, counter and detector as sampled equations (``model/loop.py``), a cycle model of the controller with both searches, the loop filter, the band handover and the lock detector, the linearised loop (``model/linear.py``) and the measurement library that the transistor testbenches share with it (``model/measure.py``). The controller's loop filter and lock rule below were chosen with it. Every figure in this document comes from the model, labelled as such, and was printed by ``python3 -m model`` at the default parameters (about 2.5 minutes on one core).

Sampled equations
-----------------

The reference period is T = 20 ns. The controller is clocked by reference edge k, and its outputs hold from edge k to edge k+1.

DCO frequency at band b, fine code c and temperature θ:

.. math::

   f(b, c, \theta) = f_0 \, \beta_b \, (1 + \lambda (c - 128)) \, (1 + \alpha (\theta - 27))

where λ is the fine LSB as a fraction, α the temperature coefficient at fixed codes, β\ :sub:`0` = 1 and β\ :sub:`b+1` = β\ :sub:`b` / (1 + s\ :sub:`b`), with the band step s\ :sub:`b` geometric from the fastest band to the slowest. The DCO phase φ (in DCO cycles) advances by f T in each reference period, plus a Gaussian term f σ_acc for the accumulated random jitter. The divider's feedback edge falls where φ crosses a multiple of N, interpolated within the period.

Phase error e is the feedback edge time less the nearest reference edge, positive when the feedback is late. One LSB held for one reference period moves the phase by g = λ T (24 ps at 0.12%).

Detector. The sampling flop takes the reference level at each feedback edge, shifted by the offset, and returns a random bit when the edge lies inside the metastable window. The retiming flop takes that on the falling reference edge, so the sign read at edge k reflects the feedback edge near k-1. Stopping the DCO freezes φ. A release restarts it from φ = 0 on the reference edge, late by the residual restart latency, so the first feedback edge comes N cycles later.

Counter. The count is the number of DCO rising edges (integer crossings of φ) while the gate is high, cleared by clear and held at 511. A window of 8 periods therefore reads 8N exactly at lock when the phase error stays within one DCO period, and 8N plus or minus 1 in the limit cycle.

Loop filter. With s\ :sub:`n` = +1 for a late sign and -1 for an early one, taken at the edge that the latency allows:

.. math::

   I_n = I_{n-1} + s_n, \qquad c_n = \mathrm{clamp}_{0..255}\Big(I_n + \sum_j a_j s_{n-j}\Big)

and Kp is the sum of the taps a\ :sub:`j`. Linearised with the detector gain K = √(2/π)/σ, where σ is the rms phase error at the detector in lock (limit cycle and random jitter together):

.. math::

   A(z) = \frac{K g \, z^{-L} \big(\sum_j a_j z^{-j} + 1/(1 - z^{-1})\big)}{z - 1}, \qquad H(z) = \frac{A}{1 + A}

with L the register stages from bb_late to the fine code. The tracking bandwidth is the -3 dB corner of \|H\| at 800 MHz.

Model parameters
----------------

These are placeholders until the block testbenches supply each corner's values.

========================================  ==================  ==========================================
Parameter                                 Default             Source later
========================================  ==================  ==========================================
frequency at band 2, fine 128, 27 C       800 MHz             DCO testbench
fine LSB                                  0.12%               DCO testbench
band step, fastest to slowest band        10% to 3%           DCO testbench
temperature coefficient at fixed codes    -0.15% per degree   DCO testbench at both temperature ends
accumulated random jitter a period        3 ps rms            DCO .noise and impulse sensitivity
detector offset                           0 ps                detector testbench
metastable window                         2 ps                detector testbench
residual restart latency                  50 ps               restart testbench
========================================  ==================  ==========================================

Chosen loop filter and acquisition settings
-------------------------------------------

=====================================  =========================================================
Setting                                Value
=====================================  =========================================================
latency, bb_late to fine               1 register stage
integral path                          1 LSB a cycle toward the sign
proportional path                      s_n + s_{n-1} + s_{n-4} LSBs (taps 1, 1, 0, 0, 1; Kp 3)
proportional values                    -3, -1, +1, +3
coarse search, keep a band bit when    count > 8N - floor(N/4)
=====================================  =========================================================

The proportional path needs a five-stage shift register of signs. The sign s_n is the one that the integral takes at the same edge.

A plain proportional path cannot meet the bandwidth row. The bang-bang gain is set by the loop's own limit cycle, whose phase swing grows with Kp, so the corner stays near 1.6 times the limit-cycle frequency whatever Kp is. The corner is lowered only by slowing the limit cycle, and each filter that does so raises the code swing. The comparison below (model, ``python3 -m model``, worst of eight lock points between two codes) shows the trade. "quiet" is the corner with no random jitter, an upper bound for a quieter DCO at another corner.

=======  ================  ==  ======  =====  =======  ========  =======  ======  ======  ======
latency  taps              Kp  bw MHz  quiet  peak dB  sigma ps  code pp  jit ps  period  \|e\| ps
=======  ================  ==  ======  =====  =======  ========  =======  ======  ======  ======
1        1                 1   --      --     --       --        --       --      --      --
1        2                 2   8.43    9.10   16.9     116       11       16.5    12.0    270
1        3                 3   10.60   12.62  14.5     117       11       16.5    8.5     249
1        4                 4   11.39   12.76  14.0     134       13       19.5    8.0     297
1        5                 5   12.34   12.80  17.8     141       14       21.0    8.0     326
1        6                 6   12.73   12.79  19.9     156       16       24.0    8.0     381
1        7                 7   12.88   12.81  20.0     176       18       27.0    8.0     419
1        8                 8   12.98   12.96  20.0     197       20       30.0    8.0     468
2        3                 3   3.78    3.88   20.5     396       21       31.5    28.0    915
2        4                 4   5.47    6.16   17.1     301       18       27.0    18.0    598
1        1, 1              2   5.94    6.06   19.5     184       14       21.0    18.0    460
1        0, 2              2   4.56    5.37   20.0     285       17       25.5    22.9    708
1        1, 0, 0, 1        2   3.46    3.59   23.1     391       19       28.5    28.0    915
1        1, 0, 0, 2        3   3.94    3.99   21.4     390       18       27.0    22.1    792
1        1, 1, 0, 0, 1     3   4.17    4.35   20.9     324       17       25.5    19.9    656
=======  ================  ==  ======  =====  =======  ========  =======  ======  ======  ======

With Kp 1 the integral dominates and the loop has no bounded limit cycle. Of the filters tried, the chosen one has the least code swing (17 LSBs, shared with taps 2, 0, 0, 2 at a 4.8 MHz corner) among those whose corner stays under 5 MHz without random jitter. It also holds the smallest phase error through the temperature ramp of those filters, and keeps one register stage of latency. The 3 MHz target is not reached without a code swing of 19 LSBs or more.

Limit cycle
-----------

Model, ``python3 -m model``, no random jitter, lock point at code 128 plus each eighth of an LSB.

==========  ======  =======  ===========  ===========  ==========  =====================
fraction    period  code pp  integral pp  phase pp ps  \|e\| ps    one period
==========  ======  =======  ===========  ===========  ==========  =====================
0           18.1    16       10           984          552         ++++++++--------++
1/8         18.0    16       10           1075         566         ++++++++++--------
1/4         19.9    17       11           1228         656         ++++++++++---------+
3/8         19.0    17       11           1208         605         +++++++++---------+
1/2         17.0    17       11           1161         622         +++++++++--------
5/8         19.2    17       11           1210         606         +++++++++---------+
3/4         19.9    17       11           1237         656         +++++++++---------++
7/8         18.1    16       10           1081         568         ++++++++---------+
==========  ======  =======  ===========  ===========  ==========  =====================

The loop settles into runs of eight to ten equal signs, a period of 17 to 20 reference cycles (2.5 to 2.9 MHz), with at most 12 equal signs in a row once random jitter is added. The code sent to the DAC swings 17 LSBs peak to peak, of which 11 are the integral. As a period change at 800 MHz this is 17 × 0.12% × 1250 ps = 25.5 ps, above the 23 ps share of the period-jitter budget. A fine LSB of 0.1% would bring it to 21 ps without moving the bandwidth, because the loop's behaviour in LSBs does not depend on the LSB.

Tracking bandwidth
------------------

Model, ``python3 -m model``, 3 ps rms accumulated DCO jitter a reference period.

====================================  ===========================
Figure                                Value
====================================  ===========================
rms phase error at the detector       324 ps (297 ps without random jitter)
detector gain                         2.46 per ns
-3 dB corner                          4.17 MHz (4.35 MHz without random jitter)
linearised peaking                    20.9 dB
====================================  ===========================

The corner is the same at every N, because one LSB moves the phase by λT whatever the DCO frequency. Simulated with the reference phase modulated sinusoidally, the transfer is +0.7, +3.5, +10.5, +5.2, +0.8, -4.6 and -18.2 dB at 0.5, 1, 2, 3, 4, 5 and 7 MHz with 200 ps of modulation, and peaks at +14.6 dB near 2 MHz with 50 ps, where the modulation falls inside the limit cycle. The peaking is what a bang-bang loop with this latency shows, and the datasheet must give it.

Lock rule
---------

The lock flag rises when all of these hold at an edge:

- the latest count over eight periods lies within 8N plus or minus 1;
- the sign changed at least once in the last 16 cycles;
- the integral code, less the handover steps applied in that time, spans at most 12 LSBs over the last 16 cycles.

Lock is lost after 32 equal signs in a row, or two successive counts off 8N by more than one. The count test is what rejects a false lock. A DCO 20% off wraps its phase every four to five cycles, the signs then alternate and the integral stays put, and without the count the flag rose about 9,300 times in 20,000 cycles.

Model, ``python3 -m model``, 1,000 starts for each row (seed 7), N 16:

===============================  ======  ==========================  ====================  ========================
Start                            Locked  Detection, cycles from      Flagged with \|e\|    Lost within 400 cycles
                                         tracking start (median,     above 1 ns
                                         max)
===============================  ======  ==========================  ====================  ========================
±2 LSB, ±0.3 ns                  1000    16, 16                      0                     0
±4 LSB, ±1 ns                    1000    16, 19                      83                    0
±8 LSB, ±1 ns                    1000    16, 48                      148                   0
===============================  ======  ==========================  ====================  ========================

The first row is the spread that the fine search leaves. From wider starts the flag can rise while the phase error still exceeds 1 ns. The loop pulls in without a slip, and none of those flags was lost.

With the DCO 20% fast or 20% slow, ten runs of 2,000 cycles each flagged no false lock (a flag raised more than 2% off target). In the slow case handovers later brought the loop within 2% and it locked truly five times.

Cold lock
---------

Model, ``python3 -m model``, N from 8 to 16, three DCO anchors within ±3%: tracking starts at cycle 101 (2 of initialisation, 50 of coarse search and 49 of fine search) and the lock flag rises by cycle 117 at worst, against the specification's 128. The fine search ended between codes 88 and 147, and no handover was needed before lock.

Temperature ramp
----------------

Model, ``python3 -m model``, N 16, 10 C/ms over -40 to 125 C at -0.15% per degree. The table error is the error of the handover step table before the learned scale corrects it.

===========  ============  ==========  =====  ==========  =========  ============
Table error  Direction     Peak \|e\|  Slips  Lock drops  Handovers  Learned scale
===========  ============  ==========  =====  ==========  =========  ============
0            -40 to 125    790 ps      0      0           2          0.971
0            125 to -40    959 ps      0      0           3          0.973
-10%         -40 to 125    1933 ps     0      0           2          1.103
-10%         125 to -40    2151 ps     0      0           3          1.092
+10%         -40 to 125    727 ps      0      0           2          0.888
+10%         125 to -40    832 ps      0      0           3          0.876
-20%         -40 to 125    4353 ps     0      1           2          1.231
-20%         125 to -40    5096 ps     0      1           3          1.222
+20%         -40 to 125    1009 ps     0      0           2          0.809
+20%         125 to -40    1257 ps     0      0           3          0.836
===========  ============  ==========  =====  ==========  =========  ============

A handover is made when the integral leaves 64..191, which happens at the peak of its limit-cycle swing, about 5 LSBs past its mean. A step that is too short adds to that offset and a step that is too long cancels it, so the table must not be short by more than about 10% (8 LSBs at a 9% band step) to hold the ramp row's 3 ns. A short step of 20% breaks it.

Windows for the transistor testbenches
--------------------------------------

==========================================  ==========================================================
Use                                         Window
==========================================  ==========================================================
in lock (raw phase error, last H cycles)    ±1000 ps (limit-cycle peak 656 ps)
settling (phase error averaged)             ±200 ps, averaged over 18 cycles (one limit-cycle period)
==========================================  ==========================================================

The averaged phase error in lock stays within about 190 ps. A 500 ps phase step is smaller than the limit cycle's swing, so the settling time depends on where the step falls and on the lock point's fraction of an LSB. Model, ``python3 -m model``: a 500 ps step applied at the first early sign after a late one settled in 18.0 to 23.0 cycles at seven of the eight lock points, and at the eighth (3/8 of an LSB) the averaged error never left the window. A comparison with the transistors must therefore start the model from the transistor run's own state.

Measurement library
-------------------

``model/measure.py`` is used by the model and by the transistor testbenches alike. Every function raises ``MeasureError`` (or ``FileNotFoundError``) on empty, missing or garbled input.

=================================  =================================================================
Function                           Result
=================================  =================================================================
``read_wrdata(path, names)``       ngspice ``wrdata`` text as {name: (time, value)}, with or without
                                   ``wr_vecnames`` and ``wr_singlescale``
``crossings(t, v, level, edge)``   rising or falling threshold crossings, interpolated in time
``periods(edges)``                 differences of successive edges
``phase_errors(ref, fb)``          each feedback edge against the nearest reference edge, seconds,
                                   positive when the feedback is late
``averaged(t, e, span)``           phase error averaged over span edges
``settling_time(t, e, w, span)``   time after which the averaged error stays within ±w, interpolated,
                                   or None when it has not settled
``locked(flag, t, e, w, cycles)``  lock flag high at the end and the last cycles errors within ±w
``period_jitter(edges, a, b)``     peak-to-peak spread of the periods inside [a, b]
=================================  =================================================================

The tests are ``tests/test_measure.py`` and ``tests/test_loop_model.py``, with their input files in ``tests/cases/``.

Limitations
-----------

The parameters are placeholders. The random-jitter figure of the specification is not estimated here, because it needs the DCO's noise from .noise and its impulse sensitivity. ``linear.integrated_jitter`` holds the equation for it. The controller model stands in for the RTL only in the model's own runs.
