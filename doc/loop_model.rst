Loop model
==========

The loop model advances the whole loop once a reference period. Its plant (``model/plant.py``) is the DCO, divider, counter and detector as sampled equations whose every parameter comes from block simulations at the corner, read from one parameter dictionary. Its controller is the RTL itself (``rtl/``, top ``dufsarclock_ctrl``), compiled by Verilator into a shared library that ``model/controller.py`` loads with ctypes, so the model runs exactly the logic that is signed off. ``model/loop.py`` closes the two, ``model/linear.py`` holds the linearised loop, ``model/rows.py`` the runs behind the model bench, and ``model/studies.py`` the studies that chose the filter taps. The measurement library that the transistor testbenches share with the model is ``model/measure.py``.

Every figure in this document is a model figure. Unless marked otherwise it was taken on ``tests/cases/model_tt.json``, the parameters that ``model.blocks.measure`` gave on the schematics at tt (1.8 V, 27 C) in the sign-off tool's run of the model bench. ``plant.design_parameters()`` is a dictionary typed in from the typical schematic's notes, which the tests use and no figure here.

Plant
-----

The reference period is T = 20 ns. Reference edge k lies at kT as the sampling flop sees it. The controller is clocked by edge k, and its outputs hold from edge k to edge k+1. Band and fine reach the DCO at edge k, because the top level drives the DCO's code pins through the controller's own inverters. The plant's ``CODE_DELAY`` is zero. A study can set it to hold the codes of edge k-1 that much longer, and the linearised loop then counts a latency of ``1 + CODE_DELAY / T`` periods.

DCO. The frequency f(b, c, θ) at band b, fine code c and temperature θ is read from the measured records. At each measured temperature, band b runs at its own fine-128 frequency times the fine law's ratio f(c)/f(128). The ratio is taken from the measured fine-law bands on either side of b, weighted linearly by band, or from the nearest one outside them, and is linear in c between measured codes. Between measured temperatures the frequency is linear in θ, and beyond the outer ones it is extrapolated from the nearest pair. The plant refuses a table in which a band is missing at fine 128, a fine law does not rise, or a band is not slower than the one before it.

The DCO phase φ (in DCO cycles) advances by f T in each reference period, plus a Gaussian term f σ\ :sub:`acc` for the accumulated random jitter. σ\ :sub:`acc` comes from the white-FM terms of the measured noise sources. A phase random walk with the one-sided spectrum a/f\ :sup:`2` gathers a time error of √(aT/2)/f\ :sub:`0` over one period at the carrier f\ :sub:`0`. The divider's feedback edge falls where φ crosses a multiple of N, interpolated within the period. N follows the controller's ``n_div``.

Phase error e is the feedback edge time less the nearest reference edge, positive when the feedback is late.

Restart. Stopping the DCO freezes φ. The restart flop takes ``dco_run`` at one edge and releases the ring at the next. The release at edge k restarts φ from zero at kT + r, where r is the measured restart residual, so the fourth feedback edge falls at kT + r + 4N/f. r is interpolated linearly in band between the measured bands, and at each measured band the record nearest in ratio, then in fine code, is used.

Detector. The sampling flop takes the reference level at each feedback edge, shifted by the measured static offset, and returns a random bit when the edge lies inside the measured metastable window. The retiming flop takes that on the falling reference edge, so the sign read at edge k reflects the feedback edge near k-1.

Counter. The count is the number of DCO rising edges (integer crossings of φ) while the gate is high, cleared by clear and held at 511. The plant records every period in which the counter counts above its measured highest frequency, or the divider runs above its own.

Controller
----------

``make model`` compiles ``rtl/*.sv`` with Verilator (``-O3``, no assertions) and links it with ``model/controller.cpp`` into ``build/model/controller.so``. ``model/controller.py`` runs ``make model`` when the library is missing. Rebuild after every change of the RTL.

============================================  =====================================================================
C function                                    Action
============================================  =====================================================================
``controller_create()``                       new instance, reset asserted
``controller_inputs(h, rst_n, enable, ...)``  levels of ``rst_n``, ``enable``, ``standby`` and ``n_ratio``
``controller_write(h, address, data)``        bus write taken at the next rising edge
``controller_read(h, address)``               combinational read of a register
``controller_edge(h, bb_late, count)``        one reference period (rising and falling edge), packed outputs
``controller_destroy(h)``                     frees the instance
============================================  =====================================================================

The packed result holds ``band`` in bits 4:0, ``fine`` in 12:5, ``n_div`` in 18:13, ``dco_run`` in 19, ``count_gate`` in 20, ``count_clear`` in 21, ``lock`` in 22, ``error`` in 23 and the status register in 47:32, so a period costs one call.

The registers are reset on a falling ``rst_n``, so a new instance is created with ``rst_n`` high and then pulled low. The reset synchroniser releases the logic two edges after ``rst_n`` rises, and a bus write at either of those edges is lost. ``Loop`` therefore clocks three edges after the release before the first step.

Loop interface
--------------

``Loop(parameters, n, seed=1, temp_c=None, jitter=True, hold_reset=False)`` builds the plant from the dictionary and a controller instance, released from reset.

===========================================  ============================================================================
Member                                       Use
===========================================  ============================================================================
``set(rst_n, enable, standby, n_ratio)``     input levels, taken at the next edge
``write(address, data)``, ``read(address)``  register bus (addresses in ``model/controller.py``)
``enable()``                                 raises ``enable``
``preset(band, fine)``                       writes OVERRIDE and CONTROL (preset mode) at the next two edges, then enables
``step_reference(size_s, edge)``             moves every reference edge from ``edge`` on later by ``size_s``
``temp_c``, ``temperature``                  plant temperature, or a function of the step number
``step()``, ``run(n)``, ``run_until(f, n)``  one reference period, n periods, or until ``f(loop)`` holds
``phase_error``                              {reference edge: phase error of the nearest feedback edge}
``signs``, ``codes``, ``bands``, ``locks``   each step's retimed sign (+1 late), fine code, band and lock flag
``integrals``, ``states``                    integral code and state from the status register
``hook``                                     called as ``hook(loop, edges)`` after every step
===========================================  ============================================================================

A run of the transistor loop bench maps onto ``Loop`` edge for edge, as its docstring sets out. The settling time of both is measured by ``model/measure.py``.

Parameter dictionary
--------------------

``model/blocks.py`` measures the blocks at one corner and returns one JSON-serialisable dictionary, which the plant reads. The model bench saves it with ``--save``, and ``tests/cases/model_tt.json`` holds the typical corner's.

=========================================  ==========================================================================
Key                                        Contents
=========================================  ==========================================================================
``corner``, ``vdd``, ``temp_c``            corner name, supply in volts, the corner's own temperature in C
``dco``                                    records {band, fine, temp_c, hz}: every band at fine 128 at -40 C, the
                                           corner's temperature and 125 C, and the fine law (codes 0 to 255) at a
                                           few bands at each temperature
``restart_residual``                       records {band, fine, ratio, seconds}: fourth feedback edge after a
                                           release, less the release edge as the sampling flop sees it, less 4N DCO
                                           periods
``counter_max_hz``, ``divider_max_hz``     highest correct input frequency (the counter's saturation included)
``detector_offset_s``                      static offset of the sampling flop, positive when fb must be late
``detector_window_s``                      metastable window
``phase_noise``                            {carrier_hz, band, fine, sources: {name: {white, flicker}}}, the free-
                                           running DCO's S\ :sub:`φ`\ (f) = a/f\ :sup:`2` + b/f\ :sup:`3` in rad\ :sup:`2`/Hz
``cpu_seconds``                            CPU time of the measurement's ngspice runs
=========================================  ==========================================================================

A missing or garbled key raises ``ParameterError``. The plant cannot run without ``dco``, ``restart_residual`` and the detector's two keys. The bench refuses each row whose keys are missing, prints why, and exits 1, so the row fails.

Model bench
-----------

``benches/model.py`` is the sign-off bench ``model``. It calls ``model.blocks.measure`` on the corner's header and netlist, writes the dictionary to ``parameters.json`` in the run folder, and runs the rows below. ``--parameters FILE`` runs the model on a saved dictionary instead, and ``--plot FILE`` writes the phase noise by source (``doc/figures/phase_noise.png``).

======================  ======================================================================================
Figure                  Run
======================  ======================================================================================
cold_lock_cycles        enable to lock flag, every N from 8 to 16, at -40 C, the corner's temperature and 125 C
relock_cycles           wake to lock flag, every N, after 20 C of drift each way in standby (kept within -40 to
                        125 C), cold lock and 200 locked cycles before standby
ramp_phase_error_ns     peak \|e\| through a 10 C/ms ramp over -40 to 125 C (825,000 cycles), every N, both ways
ramp_cycle_slips        feedback edges that skip or repeat a reference edge in the same ramps
ramp_lock_drops         falls of the lock flag in the same ramps
bandwidth_mhz           linearised jitter-transfer corner at N 16 with K = √(2/π)/σ, widest of the three temperatures
rj_ps                   estimate, 100 kHz to 25 MHz at 800 MHz, worst of the three temperatures
counter_headroom_pct    counter's highest frequency over the fastest it counts in a search
divider_headroom_pct    divider's highest frequency over the fastest the fine search can visit
======================  ======================================================================================

Each ramp writes the handover scale to 1.0 (the restart bias kept) and starts in preset tracking at -40 C or 125 C, and the ramp begins at the first lock. The band is the one whose code for N × 50 MHz lies nearest inside the edge of the handover window that the ramp drives the code to, at least 6 LSBs inside, among the bands that the ramp carries at least 2 LSBs past that edge. Where no band qualifies (a DCO that moves less than a band step over the range), the band whose code lies nearest outside the window is taken, so that the first handover comes at the first lock. Either way the first handover is made before any scale has been learned. The bench fails when a ramp holds no handover.

σ is the rms phase error at the detector over 4,000 locked cycles, limit cycle and random jitter together, less the detector offset. The fine LSB is taken at the mean integral code of the same cycles.

The random jitter is an estimate. The measured noise sources, scaled to 800 MHz, are shaped by \|1 - H\|\ :sup:`2` of the linearised loop and integrated in log frequency:

.. math::

   \sigma_t = \frac{1}{2\pi f_0} \sqrt{\int_{100\,\mathrm{kHz}}^{25\,\mathrm{MHz}} |1 - H(f)|^2 \, S_\phi(f) \, df}

For the headrooms the acquisition is run at every N from -40 to 125 C in 5 C steps. Every period in which the counter's gate is high before tracking counts for the counter. The fine search can visit any code of the band that the coarse search chose, so code 255 of that band at that temperature counts for both blocks.

The model's own runs take about 4 minutes of one core at a corner, nearly all of it in the ramps. On the extracted DCO the block measurement took 34 minutes of ngspice at tt, run three processes at a time (development run of the model bench on commit ca63e7d).

Results (model on schematic block measurements). The tt column runs on ``tests/cases/model_tt.json``, which the sign-off tool's run of the bench measured. The ss and ff columns run on dictionaries that ``python3 -m model.blocks --corner ss`` (and ``ff``) measured outside the tool on the standalone headers, which are not kept.

======================  =====  ===============================  ============================  ===========================
Figure                  Limit  tt (1.8 V, 27 C)                 ss (1.71 V, 125 C)            ff (1.89 V, -40 C)
======================  =====  ===============================  ============================  ===========================
cold_lock_cycles        128    118                              118                           118
relock_cycles           64     54                               54                            54
ramp_phase_error_ns     3      1.19 (N 13, -40 to 125 C)        9.95 (N 15, 125 to -40 C)     1.16 (N 11, 125 to -40 C)
ramp_cycle_slips        0      0                                27                            0
ramp_lock_drops         0      0                                1                             0
bandwidth_mhz           5      4.19 (27 C), peaking 21.1 dB     4.14 (125 C), 20.5 dB         4.13 (125 C), 20.4 dB
rj_ps (estimate)        15     65.4                             47.1                          73.4
counter_headroom_pct    0      134 (2243 against 957 MHz)       67 (1618 against 968 MHz)     220 (3033 against 948 MHz)
divider_headroom_pct    0      153                              90                            228
======================  =====  ===============================  ============================  ===========================

Cold lock and relock take the same number of cycles at every N and temperature, because the acquisition's length is fixed and the lock flag rises after sixteen signs of pull-in. The stretch row's 48 cycles of relock is missed everywhere. Every ramp made one to three handovers. The learned scale (the true step over the table's entry) ended between 0.91 and 1.09 at tt, 1.08 and 1.28 at ss, and 0.77 and 1.00 at ff.

The ramp row fails at ss. The handover table was generated from DCO runs at tt, and at ss the band steps are 8 to 28% longer in fine LSBs than its entries, so the first handover, made before any learning, is short. In the ramps from 125 C down to -40 C the peak phase error reaches 1.7 to 9.9 ns, and at N 15 the loop slips 27 cycles and drops lock once. The table must hold steps that are never short at any corner, because a short step adds to the integral's offset at the handover while a long one cancels it.

The random jitter misses its row at every corner. At tt the starving sources of the DCO dominate: alone, their thermal noise gives 43 ps and their flicker noise 47 ps of the 65 ps (at 27 C), the ring's own devices 11 and 9 ps and the bias 7 ps. The free-running DCO integrates to 185 ps over the band. A first-order high-pass at the same 4.2 MHz would leave 14 ps, so the loop's linearised peaking near the limit-cycle frequency (a factor of 10 on \|1 - H\| at 2.5 MHz) makes up the rest. No setting of the taps brings the estimate under 48 ps (see Loop filter below). The DCO's noise must fall by about 12 dB, or the peaking by a filter that the register does not offer.

Loop filter
-----------

The proportional path is set by the ``taps`` field of the gain register (bit j adds s(n-j)), and its latency is one register stage. The filter ``s(n) + s(n-1) + s(n-4)`` (taps 0x13) was chosen with the model. A plain proportional path cannot meet the bandwidth row. The bang-bang gain is set by the loop's own limit cycle, whose phase swing grows with Kp, so the corner stays near 1.6 times the limit-cycle frequency whatever Kp is. The corner is lowered only by slowing the limit cycle, and each filter that does so raises the code swing.

``python3 -m model --parameters tests/cases/model_tt.json``, N 16 at 27 C. "bw", "sigma" and "rj" include the DCO's random jitter, and "quiet" is the corner without it. The other columns are taken without random jitter.

==================================  ==  ======  =====  =======  ========  =======  ======  ======  ======  =====
Taps                                Kp  bw MHz  quiet  peak dB  sigma ps  code pp  jit ps  period  \|e\| ps  rj ps
==================================  ==  ======  =====  =======  ========  =======  ======  ======  ======  =====
s(n)                                1   1.22    1.30   45.5     2199      64       104.6   31.3    9885    1699
s(n)+s(n-1)                         2   5.59    6.39   18.5     218       11       18.0    12.8    314     50.2
s(n)+s(n-2)                         2   4.29    4.27   21.0     313       15       24.5    18.4    588     66.4
s(n)+s(n-3)                         2   3.40    3.52   22.7     440       17       27.8    21.9    773     84.1
s(n)+s(n-4)                         2   2.87    2.95   24.7     569       19       31.1    25.8    990     104.8
s(n)+s(n-1)+s(n-2)                  3   5.67    5.68   17.7     263       15       24.5    14.3    513     48.2
s(n)+s(n-1)+s(n-3)                  3   4.83    4.82   19.4     306       15       24.5    16.2    547     56.4
s(n)+s(n-1)+s(n-4)                  3   4.19    4.34   21.2     351       17       27.8    17.2    653     65.6
s(n)+s(n-2)+s(n-4)                  3   3.84    3.87   21.2     426       17       27.8    20.0    743     72.1
all five                            5   4.48    4.49   19.2     450       19       31.1    17.1    756     57.6
==================================  ==  ======  =====  =======  ========  =======  ======  ======  ======  =====

With Kp 1 the integral dominates and the phase error is not bounded by a limit cycle. The chosen filter keeps the corner 0.8 MHz under 5 MHz with random jitter (0.7 MHz without), with the least code swing of those that do (17 LSBs, shared with three others), and holds lock through the ramp. The estimated random jitter falls as the corner rises, so the bandwidth row and the random-jitter row pull the taps in opposite directions. Filters with a longer tap reach a lower corner at a larger code swing. "jit" is the period change from the code swing at 800 MHz, the swing times the fine LSB times 1250 ps.

Limit cycle and bandwidth
-------------------------

``python3 -m model --parameters tests/cases/model_tt.json``, N 16 at 27 C. Without random jitter the loop settles into a limit cycle of 17 reference cycles (2.9 MHz). The code sent to the DAC swings 17 LSBs peak to peak, of which 11 are the integral, and the phase error swings 1297 ps peak to peak, 653 ps at most from the offset. As a period change at 800 MHz the code swing is 27.8 ps. With random jitter σ is 351 ps, the detector gain 2.27 per ns and the corner 4.19 MHz, with 21.2 dB of linearised peaking. The corner is nearly the same at every N, because one LSB moves the phase by the fine LSB times T whatever the DCO frequency. The peaking is what a bang-bang loop with this latency shows, and the datasheet must give it.

Lock rule
---------

The lock rule, loss of lock, band handover and the learning of the restart bias and handover scale are the RTL's and are described in the controller document (sections Tracking and Lock). With the DCO started 20% fast or 20% slow in preset tracking, three runs of 2,000 cycles each flagged no lock while the integral code's frequency was more than 2% off target (``python3 -m model``).

Windows for the transistor testbenches
--------------------------------------

==========================================  ==========================================================
Use                                         Window
==========================================  ==========================================================
in lock (raw phase error, last H cycles)    ±1000 ps (limit-cycle peak 653 ps)
settling (phase error averaged)             ±200 ps, averaged over 18 cycles (one limit-cycle period)
==========================================  ==========================================================

A 500 ps step is smaller than the limit cycle's swing, so the settling time depends on where the step falls in the limit cycle and on the random jitter. Applied at the first early sign after a late one, with eight seeds, it settled in 6.2 to 32.8 cycles (``python3 -m model``). The comparison with the transistors therefore uses the measures of the next section for the step, not this window.

Agreement with the transistors
------------------------------

The loop bench compares the model with its settling run on two figures, each measured by the same code of ``model/settling.py`` on both sides. Both sides start eight fine LSBs above their own lock with the same restart residual, and the model is driven edge for edge as the settling run.

Pull-in (``pull_in_b_ns``, row ``settle_error_frequency_pct``) is the time from the release until the phase error, once it has left ±200 ps, first comes back through zero. The crossing is interpolated between feedback edges. The model is restarted from the settling run's state at the first edge outside ±200 ps, as described below for the steps, because the first errors after the release can lie within the detectors' offsets of zero, and one sign taken the other way there moves the integral by two LSBs.

Step recovery (``recovery_a_ns``, row ``settle_error_phase_pct``) is the mean over the steps of the time from the first moved reference edge until the phase error first comes back through the limit cycle's centre, the mean error over one limit-cycle period before the step. The crossing is interpolated, a step whose error is already past the centre at the first moved edge recovers in 0, and the search ends at the next step or 32 periods on. The settling run takes four steps of 500 ps by the rule of ``StepPlan``:

=====================  ==========================================================================
Item                   Rule
=====================  ==========================================================================
arm edge of step i     arm_edge + 64 i, the settling run's arm edge being 64 cycles after release
turn                   first edge k from the arm edge on, after step i - 1, at which the sign
                       taken at k - 1 was late, the sign taken at k is early and the lock flag
                       set at k - 1 is up
first moved edge       k + 1 + d\ :sub:`i`, with d = 5, 0, 10, 15
size                   +500, -500, +500, -500 ps (positive moves the reference later)
end of the run         last arm edge + 64
=====================  ==========================================================================

The deck builds each step from one turn flop, a chain of d\ :sub:`i` flops clocked by the reference and a parity gate, and the last flop of the chain toggles the selection between the two references a quarter period after its edge. The places cover 0 to 15 cycles of limit cycles of 17 to 28 cycles.

At each step the model is restarted from the settling run's state. Its controller is driven from reset by the settling run's own retimed signs up to the edge before the step, so it holds the same codes, integral and lock state, and the restart stops with an error when its fine code there differs from the settling run's. Its DCO phase is then set from the settling run's phase error at that edge, the loop is closed and the step is taken. Because the codes are the settling run's, the model's DCO law is moved to lock at the settling run's lock code. A model that runs on its own from the common start reaches each step in another state of its limit cycle, and the recovery turns on that state.

The measures were tested for conditioning with the model alone. A run by the step rule plays the part of the settling run, and each figure is taken again with the DCO law moved by 0.3 fine LSB either way. ``python3 -m model.settling_study`` prints the largest change, in percent, on the extracted DCO's measured parameters (``tests/cases/settling_tt.json``, ``_ss`` and ``_ff``, from the model bench at commit c78366d), at the fine LSB of the lock point (0.127% at tt, 0.095% at ss and 0.142% at ff) and with it scaled to 0.075% about the lock code. A restarted figure is compared with the restarted model on the unmoved law. "Eight steps" takes each of the four places once each way, "from 0" marks a figure of 0 on one law only, and "never settles" an average still outside the window at the next step.

======================================  =============  ======  ======  ============  ============  =============
Measure                                 tt             ss      ff      tt at 0.075%  ss at 0.075%  ff at 0.075%
======================================  =============  ======  ======  ============  ============  =============
one step, average against 200 ps        124.1          118.5   from 0  68.2          45.0          63.6
eight steps, return of their mean       7.5            6.6     14.0    16.1          12.3          16.2
eight steps, exponential fit            6.3            11.5    17.6    17.7          13.8          14.3
four steps, mean recovery               43.6           39.1    23.2    12.6          8.8           6.3
four restarted, average against 200 ps  never settles  45.6    0.0     3.2           50.8          never settles
four restarted, mean recovery           1.1            0.1     2.0     0.7           0.2           0.4
eight restarted, mean recovery          0.3            0.2     0.6     0.2           0.3           0.2
start, average against 200 ps           104.8          from 0  from 0  100.0         100.0         0.0
start, average against 400 ps           from 0         from 0  0.0     0.0           0.0           0.0
start, pull-in                          3.7            3.5     4.1     3.8           3.5           4.2
start restarted, pull-in                3.5            3.3     3.5     3.3           3.3           3.4
======================================  =============  ======  ======  ============  ============  =============

Only the restarted recovery and the two pull-in figures stay under 10% at every corner and both LSBs. The restarted recovery is 53.7, 66.9 and 40.9 ns at tt, ss and ff (108.0, 88.2 and 92.5 ns at 0.075%), and the pull-in 292.9, 307.2 and 281.0 ns. The restarted recovery follows the loop gain. With the restarted model's fine LSB 0.8 times the run's it rises by 19.9, 21.3 and 31.1%, and with 1.2 times it falls by 15.4, 14.9 and 21.3%. The pull-in hardly sees it (+1.8 to +2.9% and -1.3 to -2.1%), because the start and the integral's walk back are counted in LSBs. The order of the places matters. In the order 0, 5, 10 and 15 the restarted recovery moved by 0.8% at most for the law shifts, but by only 6.2 to 11.2% for the 20% errors of the fine LSB. In the chosen order one step at tt and one at ff recover in under 10 ns. Four places were taken rather than eight (each place each way), which condition as well when restarted, because every step adds 64 cycles to the settling run.

The bench's side was checked outside the sign-off tool on behavioural blocks at tt (``python3 benches/loop.py --behavioural all --runs settling --model none --part-cycles 240``, on the step plan of commit 49a849d, 3.9 CPU minutes, 691,663 points). The settling run took its four steps from 263 cycles after the release, with a limit cycle of 20 cycles. It recovered in 99.1, 0, 25.2 and 44.8 ns (mean 42.3 ns) and pulled in in 414.5 ns. The model restarted from that run on the behavioural DCO's law gave 98.2, 0, 26.1 and 44.8 ns (42.3 ns) and 413.3 ns. The model run on its own from the same start and restart residual pulled in in 331.8 ns, because the second feedback edge after the release fell 18 ps early and the two detectors took its sign opposite ways. ``tests/cases/settling_record.json`` keeps that run's record for the tests. The same run with the steps at 0, 5, 10 and 15 cycles (deck of commit 5a175d1, 3.8 CPU minutes) gave 67.4 ns on the bench and 67.0 ns restarted.

=======================================================  ==========================================================================
Function (``model/settling.py``)                         Use
=======================================================  ==========================================================================
``StepPlan(arm_edge)``                                   the step rule, ``stop_edge``, ``steps(signs, locks)`` on a record
``recoveries(t, e, steps, span)``                        each step's recovery in seconds, or None, steps given as (time, sign)
``step_figures(t, e, steps, span)``                      ``recovery_a_ns``, ``recovery_aI_ns`` and ``steps_recovered``
``pull_in(t, e, start)``                                 pull-in in seconds, or None
``agreement(transistors, model)``                        percent of the transistor figure, or None
``run_model(parameters, temp_c, writes, plan)``          the model by the rule from the bench's writes, and the edges of its steps
``Record``, ``record_of(loop, writes, steps, span)``     a run's signs, errors and codes by edge, its steps and span
``model_steps(parameters, temp_c, record, dco)``         run A figures of the model restarted at the record's steps
``model_pull_in(parameters, temp_c, record, dco)``       pull-in of the model restarted at the record's pull-off, ns
``restart(...)``, ``replay_model(...)``                  the model restarted from a record at one edge, or before each step
``AlteredDco(dco, shift_lsb, scale, centre)``            a DCO law moved in code and with its fine LSB scaled about ``centre``
=======================================================  ==========================================================================

The bench's side is in ``benches/loop.py``: ``step_stimulus`` builds the steps, ``settling_figures`` measures them, ``step_record`` reads the settling run's record (the sign a quarter period before each reference edge, the code on the DCO's pins half a period after it), and ``restarted_figures`` runs the restarted model.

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

Tests
-----

================================  ================================================================================
File                              Contents
================================  ================================================================================
tests/test_model_plant.py         DCO interpolation on known tables (a factor of 2, a swapped band order), restart
                                  residual, white jitter, detector, counter and missing or garbled dictionaries
tests/test_model_controller.py    the compiled RTL: reset values, register writes read back, the acquisition's
                                  state sequence
tests/test_model_rows.py          the rows' arithmetic (lock cycles, slips, headroom, the jitter integral of a
                                  white-FM source through a first-order high-pass against its closed form)
tests/test_loop_model.py          loop timing, cold lock and wake, the studies and the linear equations
tests/test_settling.py            recovery and pull-in on known answers (a factor of 2, swapped signs, garbled
                                  input), the step rule, the stepped plant, the restart, conditioning on the
                                  measured parameters of tt, ss and ff (without the restart as a listed miss), and
                                  a behavioural settling run of the loop bench: its steps against the rule, and the
                                  model restarted from it
================================  ================================================================================

Limitations
-----------

The DCO's temperature law is linear between the measured temperatures, and the fine law's shape at a band between measured bands is interpolated. The restart residual is measured at the corner's own temperature and used at every temperature. The phase noise is measured at one code near 800 MHz and scaled to 800 MHz for the jitter estimate. The linearised corner rests on the bang-bang gain at the rms phase error in lock, which is only an approximation for a loop whose phase error is a limit cycle. ngspice has no periodic noise analysis, so the random-jitter figure is an estimate from .noise and the impulse sensitivity function and is labelled so wherever it is printed.
