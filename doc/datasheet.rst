dufsarclock datasheet
=====================

dufsarclock is an integer-N all-digital PLL on SKY130 that gives one tile of
an accelerator its own 400 to 800 MHz clock. It multiplies a 50 MHz reference
by N from 8 to 16 and runs from 1.8 V plus or minus 5 % over -40 to 125 C.
Because the tiles change frequency often, the loop acquires by a two-step
successive approximation: a 5-bit search of the DCO band on a cycle counter,
then an 8-bit search of the fine code on the sign of a bang-bang detector,
each fine trial read four reference periods after the DCO and the divider are
restarted together on a reference edge. A proportional-integral digital
filter then tracks, and a band handover keeps the fine code in the middle half
of its range. Standby stops the DCO and keeps both codes, and a wake reruns
only a windowed fine search.

The analog blocks are hand-written SPICE subcircuits on the PDK's devices, and
the DCO is drawn in Magic and extracted. The controller is synthesisable
SystemVerilog clocked by the reference.

=========== ============================ =========================================================
Block       Source                       Contents
=========== ============================ =========================================================
DCO         ``spice/dco.spice``,         three-stage current-starved ring whose third stage is a
            ``layout/dco.tcl``           NAND with run, a 5-bit bank of switched MIM units on each
                                         node, a fixed starving current plus an 8-bit binary
                                         current DAC mirrored from ibias
bias        ``spice/bias.spice``         beta-multiplier reference of 20 uA with a start-up latch
divider     ``spice/divider.spice``      TSPC divide-by-N, held in its load state while stopped
counter     ``spice/counter.spice``      9-bit cycle counter behind a clock gate, saturating at 511
detector    ``spice/detector.spice``     reference buffer, restart flop, replica of the restart
                                         path, sampling flop and retiming flop
buffer      ``spice/buffer.spice``       four-stage inverter chain for a 150 fF clock root
retime      ``spice/retime.spice``       thirteen matched flops beside the DCO that take band and
                                         fine on the rising reference edge
controller  ``rtl/``                     sequencer, SAR, loop filter, band handover, lock
                                         detector and register block
=========== ============================ =========================================================

Ports
-----

The analog macro is the subcircuit ``dufsarclock`` (``spice/dufsarclock.spice``).
Its digital pins pass through kit inverters that stand for the controller's own
output and input cells, so each pin carries the complement of the controller
port of the same name.

=========== ===== ===== ===========================================================
Pin         Dir   Width Meaning
=========== ===== ===== ===========================================================
vdd         power       analog supply, 1.8 V
vddl        power       supply of the interface inverters
vss         power       ground
ref         in    1     50 MHz reference
band_n      in    5     complement of ``band``
fine_n      in    8     complement of ``fine``
n_n         in    6     complement of ``n_div``
run_n       in    1     complement of ``dco_run``
gate_n      in    1     complement of ``count_gate``
clear_n     in    1     complement of ``count_clear``
count_n     out   9     complement of the counter output, to ``count``
late_n      out   1     complement of the retimed detector sign, to ``bb_late``
clk_out     out   1     tile clock, rated for a 150 fF clock root
=========== ===== ===== ===========================================================

The controller is the module ``dufsarclock_ctrl`` (``rtl/dufsarclock_ctrl.sv``).
``enable``, ``standby``, ``n_ratio`` and the register bus are taken as
synchronous to ``clk_ref`` and have no synchronisers.

=============== ===== ===== =====================================================
Port            Dir   Width Meaning
=============== ===== ===== =====================================================
clk_ref         in    1     reference clock, rising edge active
rst_n           in    1     reset, low active, asserted asynchronously
enable          in    1     high runs the loop, low returns to idle
standby         in    1     high stops the DCO and keeps the codes
n_ratio         in    6     division ratio N, 8 to 16
count           in    9     cycle counter output
bb_late         in    1     retimed detector sign, 1 when feedback is late
reg_addr        in    4     register address
reg_wdata       in    16    register write data
reg_write       in    1     write strobe, taken at a rising edge
band            out   5     next DCO band, 0 is the fastest, taken by the retiming flops
fine            out   8     next DCO fine code, 255 is the fastest, taken likewise
n_div           out   6     divider ratio
dco_run         out   1     run request to the detector's restart flop
count_gate      out   1     counter gate
count_clear     out   1     counter clear
lock            out   1     lock flag
error           out   1     the loop is stopped, reason in the status register
reg_rdata       out   16    read data of the addressed register, combinational
=============== ===== ===== =====================================================

Registers
---------

Writes take effect at the rising edge where ``reg_write`` is high, and reads
are combinational. A bus write to the calibration register wins over a value
learned at the same edge. Unlisted addresses read 0. The reset release passes
a two-flop synchroniser, so the first write must come at least three rising
edges after ``rst_n`` rises.

======= =========== ===== =============== ===== ====================================================
Address Register    Bits  Field           Reset Meaning
======= =========== ===== =============== ===== ====================================================
0x0     control     5:0   ratio_value     0     ratio used when ratio_override is set
0x0     control     6     ratio_override  0     use ratio_value instead of ``n_ratio``
0x0     control     7     preset_mode     0     preset tracking, for benches that start near lock
0x0     control     8     open_loop       0     codes follow the override register
0x1     gain        4:0   taps            0x11  proportional terms, bit j adds s(n-j)
0x1     gain        7:5   window_bits     7     wake window of ``2**window_bits`` codes
0x1     gain        15:8  lock_timeout    128   pull-in cycles allowed before a new acquisition
0x2     lock_rule   1:0   count_tolerance 1     allowed count error against 8N
0x2     lock_rule   4:2   changes_min     1     sign changes needed in sixteen signs
0x2     lock_rule   9:5   span_max        12    largest position span in sixteen cycles
0x2     lock_rule   15:10 run_limit       32    same-sign cycles that lose lock
0x3     handover    7:0   settle_cycles   48    least cycles from a handover to its learning window
0x3     handover    10:8  boost           5     integral gain while a handover recovers
0x4     override    7:0   override_fine   128   preset and open-loop fine code
0x4     override    12:8  override_band   16    preset and open-loop band
0x5     calibration 7:0   restart_bias    -1    restart bias in fine LSBs, signed, learned at lock
0x5     calibration 15:8  step_scale      64    handover step scale, 64 is 1.0, learned
0x6     status      3:0   state           0     state code (read only)
0x6     status      4     lock            0     lock flag
0x6     status      5     error           0     error flag
0x6     status      6     codes_valid     0     stored codes may be used by a wake, while error is clear
0x6     status      7:6   error_reason    0     while error is set: 1 end of range, 2 N outside 8 to 16, 3 four acquisitions without lock
0x6     status      15:8  integral        128   integral code
0x7     codes       7:0   fine            128   fine output (read only)
0x7     codes       12:8  band            16    band output
0x8     count       8:0   last_count      0     last count read (read only)
0x9     weight      0     lead_weight     1     s(n) counts two LSBs instead of one
======= =========== ===== =============== ===== ====================================================

As whole words the registers reset to 0x0000, 0x80F1, 0x8185, 0x0530, 0x1080 and
0x40FF at addresses 0x0 to 0x5, and 0x0001 at 0x9. The state codes are 0 idle, 1 stop, 2 init,
3 coarse, 4 fine, 5 preset, 6 pull-in, 7 locked, 8 standby, 9 error and
10 open loop.

Operation
---------

Times are given in reference cycles of 20 ns, counted from the rising edge of
``clk_ref`` that samples the input.

Enable and acquisition
~~~~~~~~~~~~~~~~~~~~~~

A rising ``enable`` starts init, which runs the DCO at band 16 and fine 128
for two cycles. The coarse search then tries each band bit for ten cycles: the
counter is cleared, counts DCO cycles for exactly eight reference periods, and
the bit is kept when the count is above 8N - floor(N/4). The margin below 8N
leaves the fine search ending between codes 88 and 147.

The fine search tries each fine bit for six cycles. ``dco_run`` falls for one
cycle, the trial code is applied, and the detector's restart flop releases the
DCO and the divider together on a reference edge. The retimed sign at the
fourth feedback edge decides the bit (late is slow), unless the count over the
same four periods differs from 4N by more than one, in which case the count
decides. The restart-bias register is subtracted from the result, which is
loaded as the integral code, and pull-in starts with the DCO still running.

Assert enable no sooner than 25 us after vdd and vddl are within range, while
the DCO's mirror gate vref settles through xr_ref. An acquisition started
earlier searches on a DCO that is still slow and speeds up under the codes it
found. With vref held below its settled value, the worst of bands 0, 16 and 31
at fine 128 runs 1 % slow at 0.17 to 0.32 % below it over the corners and
temperature ends, and after a 10 ns supply ramp from 0 V vref comes within
that deviation and stays there 18.8 to 23.5 us later, slowest at ss and 125 C
(extracted DCO with the bias schematic, startup fe233c1).

The coarse search ends at cycle 52 and the fine search at cycle 101, and the
lock flag can rise at cycle 118 at the earliest. The acquisition has a fixed
length, so cold lock takes the same number of cycles at every N.

Tracking and lock
~~~~~~~~~~~~~~~~~

At every cycle the integral code moves one LSB toward the sign, and the fine
output is the integral code plus 2 s(n) + s(n-4), where s is +1 for a
late sign and -1 for an early one. On the drawn DCO the loop settles into a
limit cycle of about 16 reference cycles in which the fine code swings 16 to 17 LSBs.

Lock is flagged when the last count is within 8N plus or minus 1, the sign has
changed in the last sixteen cycles, and the integral code less every handover
step has spanned at most 12 LSBs over the last sixteen cycles. Lock is lost
after 32 cycles of the same sign or two successive counts off 8N, and either
starts a new acquisition. At lock the restart bias is relearned from the SAR
result, clamped to plus or minus 8 LSBs.

Band and fine leave the controller as the codes for the next period, and the
retiming flops beside the DCO take all thirteen bits on the rising reference
edge. The codes therefore reach the DCO's pins together, 0.3 to 0.5 ns after
the edge at the ``ref`` pin with under 30 ps of skew, and the DCO sees the
controller's code registers with no added latency. This matters most in lock,
where the limit cycle can cross fine codes 127 and 128 and every fine bit
switches.

Retarget
~~~~~~~~

A change of ``n_ratio`` in any running state passes through the stop state for
two cycles, where ``n_div`` takes the new ratio with the DCO stopped, and then
starts a full acquisition. Lock and codes-valid stay low while a retarget is
pending, even when ``enable`` or ``standby`` toggles for one cycle as the
ratio changes.

Standby and wake
~~~~~~~~~~~~~~~~

``standby`` high stops the DCO and keeps band and fine. A wake with
codes-valid set reruns the fine search over a window of 128 codes centred on
the mean integral code of the last sixteen tracking cycles plus the restart
bias, which covers 20 C of drift. A window search that ends on an edge of its
window, a wake with codes-valid clear, and a pull-in that has not locked
within ``lock_timeout`` cycles each start a full acquisition. The fourth such
time-out in a row raises the error instead (Error below).

Band handover
~~~~~~~~~~~~~

In lock, when the integral code rises above 191, the band moves to the next
faster band and the integral code drops by the band step, and when it falls
below 64 the band moves to the next slower band and the integral code rises by
the step. The step is the entry of a 32-entry table (``rtl/band_steps.svh``, generated by
``benches/band_steps.py`` from the extracted DCO at tt) times the learned
scale. Band and fine change at the same edge, and lock is held. After the
handover the integral moves ``boost`` LSBs a cycle until the first whole sign
run ends and is then set to that run's midpoint, and the scale is relearned
from the integral's means over whole limit-cycle periods before and after.
Nothing moves past band 0 or band 31.

Error
~~~~~

The error state stops the DCO (``dco_run`` low), clears codes-valid and raises
``error``. The reason is kept with the flag and read in bits 7:6 of the status
register while the flag is set.

====== ============ ==================================================================
Reason Name         Cause
====== ============ ==================================================================
1      end of range the fine search ends on code 0 or 255 in band 0 or band 31, or
                    tracking pins the fine code at its end in an end band
2      bad ratio    the ratio in use (``n_ratio``, or ``ratio_value`` under
                    ``ratio_override``) lies outside 8 to 16
3      no lock      four pull-ins in a row end at ``lock_timeout`` without lock
====== ============ ==================================================================

A bad ratio is checked at every edge with ``enable`` high, in every state
including standby and open loop, and raises the error on the edge that samples
it. ``n_div`` takes only ratios of 8 to 16 and keeps the last of them, so the
divider and the DCO never run on a bad ratio. The error holds while the ratio
stays outside the range. A ratio back in range leaves the error through stop
and goes on as a start from idle would, also when it equals the ratio that
``n_div`` kept.

A DCO that cannot reach N at the present temperature can alias the detector,
so that the integral code wanders without reaching a rail and the count keeps
the lock rule from passing. The pull-in time-outs are therefore counted in a
row, after a full search or a preset start alike. The first three each start
a new acquisition, and the fourth raises the error. The count clears at lock,
at reset, with ``enable`` low and on every pass through stop, so a new ratio
always gets four attempts. Standby neither counts nor clears it, and a window
edge after a wake does not count. A loop that finds lock and loses it again is
never flagged.

Reasons 1 and 3 hold until ``enable`` falls or a retarget passes through stop,
and either clears the flag and the reason. ``standby`` does not leave the
error.

Results
-------

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and
capacitors) and ff (1.89 V, -40 C, low resistors and capacitors), each also
simulated at -40 and 125 C where the row asks for both temperature ends.
Every figure names its source: the model (the loop model, on parameters
measured at the corner), the schematic (transistor blocks with junction areas
and estimated wire loads), or the extracted layout (the drawn DCO's extracted
netlist, with the other blocks on their schematics). The DCO has been
extracted since commit 33349fa, so a schematic figure belongs to the DCO
before layout.

The runs named are:

============= ==========================================================================
Run           Description
============= ==========================================================================
CI b887878    ``signoff run`` on a clean clone of commit b887878, schematic DCO
CI 062c701    ``signoff run`` on a clean clone of commit 062c701, extracted DCO, bias core
              before its change (flat current, xr_core at l=150)
dev d683ad9   ``signoff sim signoff/dufsarclock.toml BENCH --corner C`` on commit d683ad9,
              one bench at one corner, extracted DCO with the falling-current bias core
              (dco and model at tt, ss and ff, loop at ss)
model tt      ``signoff sim signoff/dufsarclock.toml model --corner tt`` on commit
              bd23f30 with one thread, extracted DCO, bias core before its change
flow fa565e9  ``python3 flow/flow.py --threads 3`` on the RTL of commit fa565e9, with
              the ratio and time-out errors (24.7 CPU minutes), on a shared machine
retime        ``signoff sim signoff/dufsarclock.toml retime --corner C`` at tt, ss and ff
              on commit 2cee265, schematic cell into the extracted DCO
dev 9fd28cd   ``signoff sim signoff/dufsarclock.toml dco --corner tt`` on commit 9fd28cd,
              extracted DCO with the falling-current bias core
CI 84eeb91    ``.ci/run`` on a clean clone of commit 84eeb91 with an empty HOME, a check
              run with the drawn DCO of 987ac33 (3,649 s of wall time and 387 CPU
              minutes, development runs sharing the cores for its first quarter hour)
CI 35548ab    ``.ci/run`` on a clean clone of commit 35548ab with an empty HOME, a check
              run on an otherwise idle 8-core machine (3,169 s of wall time and 332 CPU
              minutes), extracted DCO
dev 35548ab   ``signoff sim signoff/dufsarclock.toml loop --corner C -j 1`` on commit
              35548ab at tt and ff, side by side on an otherwise quiet machine
dev 914e434   ``signoff sim signoff/dufsarclock.toml dco --corner C`` on commit 914e434
              at tt, ss and ff, drawn DCO of 987ac33
dev a5a4416   ``signoff sim signoff/dufsarclock.toml model --corner C`` on commit a5a4416
              at tt, ss and ff, drawn DCO of 987ac33, three corners side by side
CI fbe219b    ``.ci/run`` on a clean clone of commit fbe219b with an empty HOME, a check
              run with the drawn DCO of 987ac33 and the filter 2 s(n) + s(n-4)
              (wall and CPU time in the README)
model 50d4c9c ``python3 benches/model.py --parameters FILE`` on commit 50d4c9c at tt, ss
              and ff, on the parameters that the model bench of the CI check run of
              66a705c measured on the drawn DCO of 987ac33 (filter scan)
model cc85fc8 ``python3 benches/model.py --parameters FILE`` on commit cc85fc8, on the
              extracted DCO's parameters that the model bench measured under ``signoff
              sim`` on commit c78366d (``tests/cases/model_tt.json`` at tt)
startup       ``make startup`` (``python3 benches/startup.py --workers 7``) on a clean
fe233c1       clone of commit fe233c1: the bias schematic into the stopped, extracted
              DCO from 0 V, at tt, ss and ff, each at -40 and 125 C, and tt at 27 C
              (13.5 CPU minutes, 2 minutes of wall time)
============= ==========================================================================

.. list-table::
   :header-rows: 1
   :widths: 26 12 30 12 20

   * - Figure
     - Limit
     - Result
     - Source
     - Run
   * - Output range, band overlap, fine span
     - see below
     - high end, overlap and span met at every corner and both temperature
       ends; low end missed at ff and 125 C on the macro's own run driver,
       met on the dco bench's kit inverter (table Output range)
     - extracted
     - dev 914e434
   * - Fine LSB, largest over the lock points of N 8 to 16
     - at most 0.075 %
     - unmet: 0.0785 % at ff and -40 C, 0.0752 % at tt and 125 C, met at ss
       (0.0718 %); 0.146 % on the cell before (dev 9fd28cd)
     - extracted
     - dev 914e434
   * - Fine DAC's least step, codes 64 to 191, 20 mismatch samples at tt
     - at least 0.25 LSB
     - 0.78 to 0.93 LSB
     - extracted
     - CI 84eeb91
   * - Cold lock, every N from 8 to 16
     - at most 128 cycles
     - 126 (tt) and 124 cycles (ss); at ff and 125 C N 8 does not lock and
       N 9 to 11 take 133 to 138 cycles, unmet (118 at every corner on the
       cell before)
     - model
     - CI fbe219b
   * - Retarget to every N
     -
     - 120 cycles (2.40 us) at every N, from N - 1 and from N + 1
     - model
     - script on the parameters of model tt (Times per N)
   * - Relock from standby after 20 C of drift
     - at most 64 cycles (stretch 48)
     - 60 cycles (1.20 us) at tt, ss and ff with the 128-code wake window,
       so the stretch row is missed
     - model
     - CI fbe219b
   * - Ramp of 10 C/ms over -40 to 125 C, peak phase error
     - at most 3 ns
     - 0.73 (tt), 0.67 ns (ss); not measured at ff, where no band at 400 MHz
       and 125 C can start a handover
     - model
     - CI fbe219b
   * - Ramp, cycle slips and lock drops
     - none
     - none at tt and ss, not measured at ff
     - model
     - CI fbe219b
   * - Random jitter, 100 kHz to 25 MHz at 800 MHz, estimate from device
       noise (.noise and the impulse sensitivity function) injected into the
       loop model with the RTL controller, 2\ :sup:`21` reference cycles,
       mean of three seeds, worst of -40 C, the corner's and 125 C
     - at most 15 ps rms (stretch 12)
     - unmet: 18.3 (tt), 15.7 (ss), 17.8 ps (ff) with the filter 2 s(n) +
       s(n-4); the loop linearised at its rms phase error gives 12.8, 12.1
       and 14.1 ps (21.0, 20.6 and 23.5 ps with the filter before, CI
       84eeb91; 28.1, 22.2 and 32.5 ps on the cell before, CI 35548ab)
     - model
     - CI fbe219b
   * - Tracking bandwidth, N 16
     - at most 5 MHz
     - 4.40 (tt), 4.42 (ss), 4.35 MHz (ff), with 19.9 to 20.7 dB of
       linearised peaking
     - model
     - CI fbe219b
   * - Noiseless period jitter in lock, peak to peak, 800 MHz
     - at most 50 ps
     - 13.6 (tt), 10.8 (ss), 12.8 ps (ff), over one whole limit-cycle
       period from the state that run B reached in lock, at 200 steps a DCO
       cycle (26.8, 20.6 and 27.0 ps on the cell before)
     - extracted
     - CI fbe219b, loop bench run C
   * - Lock of the closed loop on transistors
     - locked at tt and every corner
     - locked at tt, ss and ff: run B's frequency error under 0.02 fine LSB
       with no slip, and run C's phase error 423, 293 and 523 ps pp over
       its whole limit-cycle window of 17, 20 and 17 cycles
     - extracted
     - CI fbe219b, loop bench: run B on a behavioural DCO, divider, counter
       and retiming flops fitted to the extracted DCO at the corner and
       scaled to the loop's own ring, and run C on transistors
   * - Power at 800 MHz, tt, analog supply with the output buffer
     - at most 9 mW
     - 4.97 mW (4.31 mW at ss, 5.58 mW at ff)
     - extracted
     - CI fbe219b, loop bench run C
   * - Detector static offset, worst of 20 mismatch samples
     - at most 30 ps
     - 7.4 (tt), 14.2 (ss), 9.9 ps (ff)
     - schematic
     - CI b887878
   * - Counter and divider headroom
     - at least 0 %
     - 154.1 % and 179.2 % (tt), 86.6 % and 113.1 % (ss), 194.9 % and
       254.6 % (ff)
     - model
     - CI fbe219b
   * - Model against transistors, frequency step: pull-in time from eight
       fine LSBs off lock, the model restarted from the run where the phase
       error first leaves 200 ps
     - within 20 %
     - 0.03 % (tt), 0.04 % (ss), 0.23 % (ff)
     - model and settling run on the fitted law of the extracted DCO
     - CI fbe219b, loop bench run B
   * - Model against transistors, phase step: mean recovery of four 500 ps
       steps at four places of the limit cycle, the model restarted from
       the run at each step
     - within 20 %
     - 0.20 % (tt), 0.12 % (ss), 0.10 % (ff)
     - model and settling run on the fitted law of the extracted DCO
     - CI fbe219b, loop bench run A
   * - Logic bench
     - no failure, no unknown output after reset
     - 0 failures, 16 passed, 0 unknown bits, on design defaults that follow
       the study's try 22 of the finer DCO
     - RTL
     - CI fbe219b
   * - Controller setup slack, 5 % derate
     - at least 0 ns
     - +0.56 ns at the slow corner, +3.57 ns at the fast one
     - RTL, routed
     - CI fbe219b, flow bench
   * - Controller hold slack, route and antenna violations
     - at least 0 ns, none
     - +0.32 ns (slow), +0.13 ns (fast), 0 and 0
     - RTL, routed
     - CI fbe219b, flow bench
   * - Retiming flops, skew over the 13 outputs, code delay after the
       rising edge at the ref pin, and the window in which the codes must
       stay still
     -
     - 20.5, 24.6 and 28.8 ps; 0.41, 0.53 and 0.32 ns; -0.06 to 0.17,
       -0.08 to 0.20 and -0.06 to 0.16 ns (tt, ss, ff)
     - schematic cell, extracted DCO as load
     - retime

Output range
~~~~~~~~~~~~

This table holds every figure of the DCO's range, so it is the one place to
refresh after a change of the DCO. The figures are from the dco bench on the
drawn DCO of 987ac33, extracted, with the bias block's schematic (dev 914e434).
The limits are at most 400 MHz at band 31 and fine 0, at least 800 MHz at band
0 and fine 255, an overlap of at least 0 MHz between adjacent bands, a fine
span of at least 3 band steps and a fine LSB of at most 0.075 % at the lock
points of N 8 to 16. The fine LSB is taken at each lock point, in both bands
that straddle the target at fine 128, as the mean step from eight codes below
to eight codes above the lock code.

======= =========== =============== ================ ============= ========= =========
Corner  Temperature Band 31, fine 0 Band 0, fine 255 Least overlap Fine span Fine LSB
======= =========== =============== ================ ============= ========= =========
tt      -40 C       235.9 MHz       1086 MHz         36.9 MHz      3.24      0.0746 %
tt      125 C       291.6 MHz       1161 MHz         41.5 MHz      3.34      0.0752 %
ss      -40 C       164.5 MHz       838.1 MHz        27.2 MHz      3.24      0.0718 %
ss      125 C       215.6 MHz       935.3 MHz        31.1 MHz      3.20      0.0694 %
ff      -40 C       331.4 MHz       1395 MHz         50.6 MHz      3.32      0.0785 %
ff      125 C       398.9 MHz       1414 MHz         52.3 MHz      3.66      0.0737 %
======= =========== =============== ================ ============= ========= =========

The range's high end is met: 838.1 MHz at ss and -40 C is 4.8 % clear of
800 MHz. The low end is missed at ff and 125 C. The table's 398.9 MHz there is
taken with a kit inverter on the DCO's run pin, as the dco bench drives it, so
the sign-off row range_low passes on it. In the macro the detector's restart
flop drives the run pin, and with it band 31 at fine 0 runs above 400 MHz at
ff and 125 C: the loop bench measured the ring 0.94 % faster on that driver at
ff and -40 C, which puts it at about 402.6 MHz (an estimate, signoff/pending,
key dco_run_driver). N 8 then lies outside the macro's range there. Band 0 at
fine 191 gives 810 MHz at ss and -40 C and band 31 at fine 64 gives 425 MHz at
ff and 125 C, against the plan's 840 and 380 MHz (trim sweep of 987ac33
outside the sign-off tool, note "DCO layout: trim of the extracted cell").
In the model bench's DCO table, taken on the kit inverter, 400 MHz lies at the
end of the fine range at ff and 125 C, N 8 does not lock there and the ramp
finds no band to start in (model bench on a5a4416), which signoff/pending
lists. The cell before, drawn at 18e9e95, had 7 % of room at both ends with a
fine LSB of 0.12 to 0.15 %.

Times per N
~~~~~~~~~~~

Lock times in reference cycles of 20 ns, from the edge that samples
``enable``, the new ``n_ratio`` or the fall of ``standby`` to the edge that
raises the lock flag (model, extracted DCO at tt, model tt, with the bias
core before its change; dev d683ad9 gave the same cold lock and wake counts at
tt, ss and ff and ramp peaks of at most 1.45, 1.45 and 2.39 ns).

=== ======= ========= ============= ============ ========== ===============
N   Output  Cold lock Retarget      Retarget     Wake after Ramp peak (ns),
                      from N - 1    from N + 1   20 C drift up and down
=== ======= ========= ============= ============ ========== ===============
8   400 MHz 118       120 (from 16) 120          54         1.595 and 1.405
9   450 MHz 118       120           120          54         1.432 and 1.204
10  500 MHz 118       120           120          54         1.319 and 0.926
11  550 MHz 118       120           120          54         1.324 and 1.274
12  600 MHz 118       120           120          54         1.390 and 1.370
13  650 MHz 118       120           120          54         1.446 and 1.021
14  700 MHz 118       120           120          54         0.998 and 1.264
15  750 MHz 118       120           120          54         1.357 and 0.922
16  800 MHz 118       120           120 (from 8) 54         1.289 and 1.448
=== ======= ========= ============= ============ ========== ===============

Cold lock is the model bench's run at -40 C, 27 C and 125 C, which gave the
same count at each. Wake is the relock row: cold lock and 200 locked cycles at
27 C, then 40 cycles of standby with the temperature moved to 47 C or 7 C
after the first 20, then the wake.
Retarget is a short script on the model's ``Loop`` (cold lock at the first
ratio, 200 locked cycles, then the new ratio) run for this datasheet on the
parameters that model tt measured (0.4 s of CPU). The new ratio passes
through two cycles of stop, so a retarget takes two cycles more than a cold
lock. The ramp columns are the model bench's ramps at 10 C/ms, -40 to 125 C
and back, each with two to five handovers.

Phase noise by source
~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so phase noise and random jitter are
estimates. Each source's noise comes from .noise at points of the DCO's cycle,
weighted by the impulse sensitivity function from small charge kicks in one
transient, and the loop shapes the sum through its linearised error transfer.
The columns give each source alone through the loop from 100 kHz to 25 MHz at
800 MHz, N 16, and the free-running DCO's level at 1 MHz. The sources add in
power.

================== ======================== ========================
Source             Extracted DCO (model tt) Schematic DCO
================== ======================== ========================
bias block         2.78 ps, -105.2 dBc/Hz   4.61 ps, -101.0 dBc/Hz
ring, flicker      4.24 ps, -101.5 dBc/Hz   6.51 ps, -98.0 dBc/Hz
ring, thermal      6.05 ps, -102.3 dBc/Hz   10.17 ps, -98.1 dBc/Hz
starving, flicker  11.59 ps, -92.8 dBc/Hz   16.05 ps, -90.2 dBc/Hz
starving, thermal  11.55 ps, -96.6 dBc/Hz   19.77 ps, -92.3 dBc/Hz
all sources        18.17 ps, -90.5 dBc/Hz   28.55 ps, -87.2 dBc/Hz
================== ======================== ========================

The ring sources are the ring's own devices, and the starving sources are the
fixed part, the DAC and the mirrors that set the ring's current. Both columns
are model figures at 27 C, computed for this datasheet by a short script that
settles the loop with ``model.studies.limit_cycle`` and calls
``model.rows.random_jitter`` with one source at a time (0.1 s of CPU). The
extracted column takes the parameters that model tt measured, and the
schematic column the schematic DCO's parameters that
``tests/cases/model_tt.json`` held up to commit c78366d. The totals differ a
little from the model bench's row, which takes the worst of three
temperatures over a longer run (18.28 ps at 27 C and 20.11 ps at 125 C in
model tt).

Power by block
~~~~~~~~~~~~~~

No bench measures the blocks apart inside the loop. The total comes from run C
of the loop bench, and each block's own figure from its block testbench at
800 MHz and tt, on the schematic.

=================== ========== ============================================================
Block               Power      Source and run
=================== ========== ============================================================
whole analog macro  5.39 mW    extracted, CI 35548ab, loop bench run C at 800 MHz (3.90 mW
                               in CI b887878 on the schematic DCO)
DCO                 not        the schematic DCO before layout drew 1.48 mA (2.66 mW) at band
                    measured   4, fine 110 on a development deck. The drawn cell runs its
                               unit currents 1.52 times higher, and the difference of run C
                               and the rows below is about 3.9 mW, which is not a measurement
output buffer       0.71 mW    schematic, buffer block testbench, 150 fF load included
divider             0.28 mW    schematic, divider block testbench, N 16
bias                0.11 mW    schematic, bias block testbench, 20 uA delivered included
counter             0.09 mW    schematic, counter block testbench, counting (below 1 uW with
                               the gate low)
detector            0.07 mW    schematic, detector block testbench, 50 MHz reference with a
                               restart
retiming flops      0.09 mW    schematic, retime bench at tt, every bit switching every cycle
controller          3.51 mW    CI fbe219b flow bench, typical library at 50 MHz, an estimate at an
                               activity of 0.1 on every data pin and not from a simulation, on
                               the logic supply and apart from the macro
=================== ========== ============================================================

Area
~~~~

=========== ================================== ================================================
Block       Area                               Source and run
=========== ================================== ================================================
DCO         213.5 x 400.6 um (85,520 um2)      drawn cell (``layout/dco.tcl``), no DRC error
                                               in the PDK's KLayout deck or Magic's full rules
                                               and an LVS match (``signoff/dco.toml``, 987ac33)
controller  64,667 um2 of cells (6,835 cells)  CI fbe219b flow bench, routed on sky130hd in a
                                               die of 140,993 um2, timing closed at the slow and fast
                                               corners
=========== ================================== ================================================

The bias, divider, counter, detector and buffer are not drawn and have no
area yet.

Other figures
~~~~~~~~~~~~~

These are not rows of the specification.

* The bias current falls by 8.3 to 9.0 % from -40 to 125 C at ss, tt and ff,
  against the ring's own rise (schematic, bias temperature study).
* The DCO's change per degree at band 16 and fine 128, from -40 to 125 C, is
  0.062 % at ss, 0.036 % at tt and 0.006 % at ff (extracted DCO with the bias
  schematic, bias temperature study), against a design budget of 0.15 %.
* The counter counts correctly to 2.28 GHz at tt and 1.61 GHz at ss, and the
  divider to 2.42 and 1.83 GHz (schematic, block testbenches).
* The output buffer's duty-cycle distortion is -0.7 to 7.6 ps over the corners
  (schematic, buffer block testbench).
* In lock the limit cycle lasts 17, 20 and 17 reference cycles at tt, ss and
  ff (loop bench run B on the fitted law of the drawn DCO, CI fbe219b). Run C
  settles 8 cycles and then judges that period.
* Without device noise the limit cycle's phase error is 513, 409 and 496 ps
  peak to peak at tt, ss and ff at the worst temperature, against 570, 568
  and 697 ps with the filter before and 1,211, 1,180 and 1,329 ps on the cell
  before (model, CI fbe219b). Device noise widens it to 541, 499 and 601 ps.

Unmet rows
~~~~~~~~~~

These rows and items stay open in the sign-off run, each with its figure
(signoff/pending holds the full reasons).

* Random jitter: 18.3, 15.7 and 17.8 ps at tt, ss and ff against 15 ps (model,
  drawn DCO of 987ac33, filter 2 s(n) + s(n-4), CI fbe219b), where the
  linearised loop gives 12.8, 12.1 and 14.1 ps. The filter was chosen again on
  the finer DCO from a scan of 3,124 proportional paths (loop model document,
  section Filter on the drawn finer DCO). Within the 5 MHz bandwidth every
  filter keeps 18 to 21 dB of peaking around its limit cycle, which sets the
  figure, while the DCO's own noise through an ideal 4.75 MHz loop gives 2 to
  3 ps. Three attempts on this DCO (unit taps, tap weights, a later code) are
  recorded in the design note on the filter choice.
* Output range, low end: missed at ff and 125 C in the macro. The detector's
  restart flop drives the DCO's run pin there, and the ring runs 0.66, 0.72
  and 0.94 % faster at tt, ss and ff than with the kit inverter on which the
  dco bench and the model bench take the output range, the fine LSB and the
  model's DCO law. Band 31 at fine 0 at ff and 125 C runs above 400 MHz, at
  about 402.6 MHz by that shift (an estimate), where the dco bench gives
  398.9 MHz and the sign-off row range_low passes (signoff/pending, key
  dco_run_driver). The loop bench scales its fitted law by the shift.
* Fine LSB: 0.0785 % at ff and -40 C and 0.0752 % at tt and 125 C against
  0.075 % (extracted, CI 84eeb91), in the slow bands where 400 MHz lies.
* Cold lock and the ramp at ff: at 125 C the model bench's DCO table, taken
  on the dco bench's kit-inverter run driver, ends at 398.9 MHz, so N 8 does
  not lock and the ramp finds no band that can start a handover; on the
  macro's own run driver the range ends above 400 MHz there. N 9 to 11 take
  133 to 138 cycles at ff and 125 C because the slow bands' restart residual
  grew to 0.75 to 0.96 ns.
* The whole transistor loop at tt (``make loop-tt`` on 8d2cbc0) locked, but
  the model's settling differed from it by 78.7 % after the phase steps and
  51.2 % on the pull-in, against the 0.20 and 0.03 % of the substitute runs
  that the agreement rows judge. It is not analysed yet.
* Fine DAC's least step at ss, 125 C and 1.71 V: 0.121 LSB in 2 of 20
  mismatch samples on the cell before (dac bench at ss on commit 8ffb291),
  not run at ss on the drawn DCO of 987ac33.
* The DCO's phase noise (1.2 to 2.5 dB lower than the cell of 18e9e95 against
  4 dB), its reach at the middle-half edges (810 and 425 MHz against 840 and
  380 MHz), its temperature coefficient in the slow bands at ss (0.16 % a
  degree against 0.15 %), the model's two-term noise fit, and the handover
  scale's resolution at the new band steps.

The stretch rows are missed as well. Relock takes 60 cycles against 48, and
random jitter is above 12 ps at every corner (CI fbe219b).

Not yet measured
~~~~~~~~~~~~~~~~

* Power of each block inside the loop, and the area of every block but the DCO
  and the controller.

Figures
-------

.. figure:: figures/dco_tuning.png

   DCO tuning curves at tt, 1.8 V and 27 C, every band over the fine range.
   Schematic DCO of commit dabdd64 with the bias block, before layout.
   Generated by ``python3 benches/dco.py --plot``.

.. figure:: figures/lock_transient.png

   Phase error, fine code and lock flag of the whole loop on transistors at
   tt, N 16, run B of ``make loop-tt`` on commit 8d2cbc0: the drawn DCO's
   extracted netlist with the other blocks on their schematics, the filter
   2 s(n) + s(n-4), started at fine 124, 21 LSBs above the ring's own lock
   code. Generated by ``python3 benches/loop.py --corner tt --plot``
   (``make loop-tt``, README, results).

.. figure:: figures/phase_noise.png

   Phase noise at 800 MHz of the free-running DCO by source, and in the loop
   at 27 C, linearised and as the part that injected device noise drives
   linearly, an estimate from .noise and the impulse sensitivity function.
   Model on the extracted DCO's parameters at tt (model cc85fc8), which
   ``tests/cases/make_model_tt.py`` writes to ``tests/cases/model_tt.json``
   from the model bench's run at tt on commit c78366d. Generated by
   ``python3 benches/model.py --parameters tests/cases/model_tt.json --plot
   doc/figures/phase_noise.png`` on commit cc85fc8.

.. figure:: figures/dco_layout.png

   Layout of the DCO cell, 213.5 by 400.6 um. Generated by
   ``python3 layout/plot.py`` from the GDS that ``layout/dco.tcl`` writes.
