Controller
==========

The controller is synthesisable SystemVerilog clocked by the rising edge of the
50 MHz reference (``clk_ref``). It runs the two-step acquisition (a 5-bit coarse
SAR on the cycle counter, then an 8-bit fine SAR on the restarted detector sign)
and then a proportional-integral tracking loop with band handover, lock
detection and a small register block. Outputs are registered, so each one
changes just after a reference rising edge and never between edges.

Every register is reset by the output of a two-flop synchroniser. A low
``rst_n`` resets the whole controller at once, and its rise is passed on at the
second rising edge of ``clk_ref`` after it, so a register write must come at
least three rising edges after ``rst_n`` rises.

The modules are one a file in ``rtl/``:

================ ======================================================================
Module           Contents
================ ======================================================================
dufsarclock_ctrl top level, ratio override multiplexer
reset_sync       reset synchroniser
sequencer        state machine, output timing, count windows, n_div, error, codes-valid
sar              successive approximation register, used at 5 bits and at 8 bits
loop_filter      integral code, proportional path, fine output register
band_handover    band register, handover step, step-scale learning
lock_detector    lock rule, loss of lock, restart-bias learning
registers        register block
================ ======================================================================

``rtl/band_steps.svh`` holds the handover table. Entry ``b`` is the change of
integral code, in fine LSBs, that moving from band ``b`` to band ``b + 1``
needs. Entry 31 is never used. The values in the file assume a 4:1 tuning ratio
and 0.12 % a fine LSB, and must be replaced by values measured on the DCO bench.

Ports
-----

=============== ===== ===== =====================================================
Port            Dir   Width Meaning
=============== ===== ===== =====================================================
clk_ref         in    1     reference clock, rising edge active
rst_n           in    1     reset, low active, asserted asynchronously
enable          in    1     high runs the loop, low returns to idle
standby         in    1     high stops the DCO and keeps the codes
n_ratio         in    6     division ratio N
count           in    9     cycle counter output
bb_late         in    1     retimed detector sign, 1 when feedback is late
reg_addr        in    4     register address
reg_wdata       in    16    register write data
reg_write       in    1     write strobe, taken at a rising edge
band            out   5     DCO band, 0 is the fastest
fine            out   8     DCO fine code, 255 is the fastest
n_div           out   6     divider ratio
dco_run         out   1     run request to the detector's restart flop
count_gate      out   1     counter gate
count_clear     out   1     counter clear
lock            out   1     lock flag
error           out   1     N cannot be reached, the loop is stopped
reg_rdata       out   16    read data of the addressed register, combinational
=============== ===== ===== =====================================================

``enable``, ``standby``, ``n_ratio`` and the register bus are taken as
synchronous to ``clk_ref``. The controller has no synchronisers on them.

States
------

The state is readable in the status register.

==== ========== ========= =========================================================
Code State      dco_run   Activity
==== ========== ========= =========================================================
0    idle       0         waits for enable
1    stop       0         two cycles, so that n_div can take a new ratio
2    init       1         two cycles at band 16 and fine 128
3    coarse     1         coarse SAR, five bits of ten cycles
4    fine       pulsed    fine SAR, eight bits (or a wake window) of six cycles
5    preset     0 then 1  override codes loaded, DCO released as in a fine trial
6    pull-in    1         tracking, lock not yet found
7    locked     1         tracking with the lock flag set, handovers allowed
8    standby    0         codes kept
9    error      0         error flag set, loop stopped
10   open loop  1         codes follow the override register, counts kept running
==== ========== ========= =========================================================

A rising ``enable`` leaves idle for standby when ``standby`` is high, for open
loop when that control bit is set, for preset when the preset-tracking bit is
set, and for init otherwise. Leaving standby reruns the fine SAR over a window
when codes-valid is set, and a full acquisition (init) otherwise. Codes-valid
is set when lock is found and cleared by reset, by the error state, by a
pending retarget and by the start of any full acquisition.

``n_div`` is loaded with the effective ratio only at an edge where ``dco_run``
has been low for the two previous cycles, because the divider's run follows
``dco_run`` one edge later. The single low cycle of a fine trial therefore
never changes ``n_div``. A pending retarget is an effective ratio that differs
from ``n_div``, and it is cleared only by a stop of two cycles. Three rules
apply in every state and take priority over the sequence:

* ``enable`` low returns to idle and clears the error flag.
* A pending retarget leads through stop. In a running state and in error it
  starts a full acquisition. Leaving idle (except for standby) or standby with
  a retarget pending passes through stop and then goes on as it would have
  without one, except that codes-valid is clear. Open loop keeps its ratio.
* ``standby`` high enters standby from any state except error.

Lock and codes-valid are therefore never set while a retarget is pending, even
when ``enable`` or ``standby`` toggles for a single cycle as the ratio
changes.

Acquisition timing
------------------

Edge ``k`` is a rising edge of ``clk_ref``. Outputs change just after it and
inputs are sampled at it.

A coarse bit takes ten cycles. The trial band and ``count_clear`` are set at
edge ``c``. ``count_gate`` is high from ``c + 1`` to ``c + 9``, exactly eight
reference periods, and the count is read at ``c + 10``, where the next trial is
set. The trial bit is kept when the count is above 8N - floor(N/4), that is,
while the trial band at fine code 128 is no more than about 3 % slow. A plain
8N threshold would always leave the target below code 128 by up to a whole band
step, and at the fast bands below the handover window. With the margin the fine
SAR ends between codes 88 and 147 for N of 8 to 16.

A fine bit takes six cycles:

===== ======================================================================
Edge  Action
===== ======================================================================
a     ``dco_run`` low (the DCO stops at a + 1)
a + 1 previous bit decided, trial code applied, ``dco_run`` high, ``count_clear`` high
a + 2 DCO and divider released, ``count_clear`` low, ``count_gate`` high
a + 6 ``count_gate`` low, ``dco_run`` low for the next bit (a + 6 is its a)
a + 7 ``bb_late`` and ``count`` of this trial read, bit decided
===== ======================================================================

The bit is kept when the DCO is slow. The count decides when it differs from 4N
by more than one (below 4N is slow), and the sign decides otherwise (late is
slow). After the last bit the restart bias is subtracted from the SAR result,
the difference is clamped to 0 to 255 and loaded as both the integral code and
the fine output, and pull-in starts at the same edge with the DCO still running.

From the edge that samples ``enable``, init ends at edge 2, the coarse SAR at
edge 52 and the fine SAR at edge 101. The first tracking count is read at edge
111 and the lock flag can rise at edge 118, once sixteen signs have been
taken.

The fine SAR ends in the error state when its result is 0 or 255 in band 0 or
band 31. A windowed SAR that ends on either edge of its window starts a full
acquisition and clears codes-valid.

``count`` settles about 10 ns after the rising edge and ``bb_late`` about 1 ns
after the falling one. The sequencer therefore forms the trial code, the SAR
end code with the restart bias removed and the window and range checks for
both decisions of a fine bit, and the decision selects among them.

The wake window is ``2**window_bits`` codes wide (64 by default), centred on
the wake code plus the restart bias, and moved inward where it would pass 0 or
255. The wake code is the mean integral code of the last sixteen tracking
cycles, rounded, taken at every tracking edge and held once tracking ends. A
single sample is not used, because the integral swings about 11 LSBs in the
limit cycle.

Tracking
--------

At every edge in pull-in and locked the integral code moves one LSB toward the
sign read at that edge, or ``boost`` LSBs while a handover recovers (see below). With s(n) = +1 for a late sign and -1 for an early
one, the fine output is::

   fine(n) = clamp(I(n) + s(n) + s(n-1) + s(n-4), 0, 255)

where I(n) is the new integral code. The proportional part is therefore -3,
-1, +1 or +3 LSBs. A five-stage shift register holds the signs, and signs from
before the start of tracking count as zero, so the first four edges of
tracking use fewer terms. The ``taps`` field selects the terms (bit j adds s(n-j)), and its reset
value 0x13 gives the filter above. The latency from ``bb_late`` to ``fine`` is
the one register stage. The counter keeps counting eight-period windows, ten
cycles apart, for the lock rule and loss of lock.

``bb_late`` arrives about 1 ns after the falling reference edge, so the loop
filter forms the next integral code, fine code and position for both signs
from registered values, and the sign only selects one of each. The handover
gives its gain and recentring for both signs in the same way. The position is
a register of its own and is never computed from the integral code.

The terms one and four cycles back slow the limit cycle to 17 to 20
reference cycles, which lowers the tracking bandwidth to about 4 MHz. In lock the
fine code swings 16 to 17 LSBs peak to peak, of which about 11 are the
integral, and the phase error swings about 1.2 ns peak to peak.

Band handover is made only in the locked state, so that pull-in never carries a
step error. When the integral code is above 191 the band moves to ``band - 1``
and the integral code drops by the step. When it is below 64 the band moves to
``band + 1`` and the integral code rises by the step. The step is the table
entry for the pair of bands, times the learned scale (6 fraction bits, 64 is
1.0), rounded and limited to 255. Band and fine change at the same edge.
Nothing moves past band 0 or band 31.

The table is generated at tt, and at the other corners the true step differs
from it by -14 to +45 %. Before any scale has been learned, a handover can
therefore leave the loop 20 LSBs or more off, which at one LSB a cycle builds
several nanoseconds of phase error. Each handover is therefore followed by a
recovery:

* From the edge after the handover the integral code moves ``boost`` LSBs a
  cycle instead of one.
* The first whole sign run after the handover is timed. A run that starts on
  the handover edge counts, otherwise the run in progress is boosted and the
  next one is timed.
* At the edge that ends the timed run, the integral code is set to the
  midpoint of the run, moved back by 2 LSBs against the run's direction, and
  the integral gain returns to one.

Over a run that starts and ends at a zero crossing of the phase error the mean
frequency error is close to zero, and the integral code moves linearly, so
the midpoint is close to the code that the new band needs. The sign reaches
the integral two edges after the code that caused it, so the run ends two
boosted moves past its crossing, which the 2 LSBs remove. No handover is made
while a recovery runs, and a recovery that sees no sign change ends after 64
edges. A ``boost`` of 0 or 1 turns the recovery off. The recentring is part of
the integral path, so the position (below) follows it.

After a handover the scale is relearned from two means of the integral code
over sixteen cycles, kept in sixteenths of an LSB. The first is taken at the
handover edge over the cycles before it and moved by the applied step. The
second is taken at the first edge after the recovery, at least
``settle_cycles`` edges after the handover (and at least 16, so that it holds
no cycle from before the handover), where the
sign turns the same way as the integral turns at a handover: from early to
late after a move to a slower band, from late to early after a move to a
faster one. Both means then end at the same point of the limit cycle, whose
period of 16 to 20 cycles would otherwise put either mean up to an LSB off.
Without such a turn the second mean is taken 32 edges later, or at the end
of the recovery if that comes later. The difference of
the two means is the correction that the loop added to the applied step. The new scale is the true step (applied step
plus correction) divided by the table entry. The mean of every tracking edge
is registered, and the division starts one edge after the second mean from
that register. The serial divider then takes 15 cycles, so the new scale is
written 16 edges after the second mean. A second handover in the meantime restarts the
measurement. Loss of lock is not checked during ``settle_cycles`` after a
handover, so lock is held through it.

Both means come from the lock detector's position history, so a handover
inside the sixteen cycles does not disturb them. Cycles not yet seen since
tracking began count as the current position.

The wake code is read from the same register, rounded.

Recovery and scale learning stop at the edge after the one that leaves
tracking. A scale that would be learned on the edge that leaves tracking is
dropped.

Tracking ends in the error state when the integral code sits at 255 in band 0
with the sign still late, or at 0 in band 31 with the sign still early.

Lock
----

Lock is found when all of the following hold, over histories that restart at
each entry to pull-in:

* The latest count of eight periods taken since tracking began is within 8N
  plus or minus ``count_tolerance``. A good count is forgotten as soon as a
  newer one is off.
* The sign has changed at least ``changes_min`` times over the last sixteen
  signs.
* The position (integral code less every handover step since the SAR) spans at
  most ``span_max`` LSBs over the last sixteen cycles.

The rule is evaluated on the histories up to the previous edge and the flag is
registered, so it rises 17 edges after tracking starts at the earliest.

The detector does not scan the sixteen positions in one cycle. Beside the
history it registers the highest and lowest distance and the sum of distances
over the positions that the history will hold after the edge, relative to the
position of that edge. In the next cycle the last step of the position moves
these figures to the new position (the sum by the step times the number of
positions counted), and the current position, at distance zero, completes
the window. The result equals a scan of the history as long as the position
moves less than 128 LSBs in sixteen cycles. The histories clear on the first
edge after tracking, and the lock flag on the last edge of it.

Lock is lost when the sign stays the same for ``run_limit`` cycles, or when two
successive counts are off 8N by more than ``count_tolerance``. Either starts a
full acquisition. A pull-in that has not found lock within ``lock_timeout``
cycles clears codes-valid and starts a full acquisition.

When lock is found after a SAR, the restart bias is relearned as the SAR result
less the middle of the position range over the last sixteen cycles, clamped to
plus or minus 8 LSBs. Because handovers wait for lock and the position leaves
out their steps, a SAR that ends below code 64 still gives a true bias.

Preset tracking and open loop
-----------------------------

Preset tracking is meant for transistor benches that start near lock. On
``enable`` the band and fine code are loaded from the override register at the
sampling edge ``e`` with ``dco_run`` low, ``dco_run`` rises at ``e + 1``, the
DCO and divider are released at ``e + 2``, and pull-in starts at ``e + 3`` with
the integral code at the override fine code. The first sign is used at
``e + 4``. The lock detector, handover and loss-of-lock rules then act as after
a SAR, but the restart bias is not relearned.

In open loop the band and fine code follow the override register at every edge,
the DCO runs, and the counter windows keep the last count in the status
register. The ratio is not updated while open loop runs.

Registers
---------

Writes take effect at the rising edge where ``reg_write`` is high. Reads are
combinational from ``reg_addr``. A bus write to the calibration register wins
over a learned value at the same edge. Unlisted addresses read 0.

======= =========== ===== =============== ===== ====================================================
Address Register    Bits  Field           Reset Meaning
======= =========== ===== =============== ===== ====================================================
0x0     control     5:0   ratio_value     0     ratio used when ratio_override is set
0x0     control     6     ratio_override  0     use ratio_value instead of ``n_ratio``
0x0     control     7     preset_mode     0     preset-tracking mode
0x0     control     8     open_loop       0     open-loop mode
0x1     gain        4:0   taps            0x13  proportional terms, bit j adds s(n-j)
0x1     gain        7:5   window_bits     6     wake window of ``2**window_bits`` codes (0 acts as 1)
0x1     gain        15:8  lock_timeout    128   pull-in cycles allowed before a new acquisition
0x2     lock_rule   1:0   count_tolerance 1     allowed count error against 8N
0x2     lock_rule   4:2   changes_min     1     sign changes needed in sixteen signs
0x2     lock_rule   9:5   span_max        12    largest position span in sixteen cycles
0x2     lock_rule   15:10 run_limit       32    same-sign cycles that lose lock
0x3     handover    7:0   settle_cycles   48    least cycles from a handover to the scale update
0x3     handover    10:8  boost           5     integral gain while a handover recovers (0 and 1 turn it off)
0x4     override    7:0   override_fine   128   preset and open-loop fine code
0x4     override    12:8  override_band   16    preset and open-loop band
0x5     calibration 7:0   restart_bias    0     restart bias in fine LSBs, signed (see below)
0x5     calibration 15:8  step_scale      64    handover step scale, 64 is 1.0
0x6     status      3:0   state           0     state code (read only)
0x6     status      4     lock            0     lock flag
0x6     status      5     error           0     error flag
0x6     status      6     codes_valid     0     codes-valid
0x6     status      15:8  integral        128   integral code
0x7     codes       7:0   fine            128   fine output (read only)
0x7     codes       12:8  band            16    band output
0x8     count       8:0   last_count      0     last count read (read only)
======= =========== ===== =============== ===== ====================================================

The reset values of the whole registers are 0x0000, 0x80D3, 0x8185, 0x0530,
0x1080 and 0x4000 for addresses 0x0 to 0x5.

The reset value of ``restart_bias`` is the constant ``RESTART_BIAS_RESET`` in
``rtl/registers.sv``. It is 0 until the restart residual at tt is measured on
the detector's restart bench, and it is then set to that residual in fine
LSBs, so that the first fine SAR after reset carries no restart bias.

Co-simulation
-------------

``cosim/dufsarclock_cosim.v`` wraps the controller for ngspice's ``d_cosim``
through Verilator. ``make cosim`` builds ``build/cosim/dufsarclock_cosim.so``
with ngspice's ``vlnggen`` script. ``d_cosim`` handles ports of at most 32 bits,
so the wrapper has two inputs and two outputs, each of 17 to 32 bits, which
Verilator keeps in their declared order. ngspice sees them as one input list of
41 nodes and one output list of 40 nodes, most significant bit first:

===== ==================================================================
List  Nodes in order
===== ==================================================================
in    clk_ref rst_n enable standby n_ratio[5:0] count[8:0] bb_late
      reg_write reg_addr[3:0] reg_wdata[15:0]
out   band[4:0] fine[7:0] n_div[5:0] dco_run count_gate count_clear
      lock error reg_rdata[15:0]
===== ==================================================================

An instance reads, for example::

   .model controller d_cosim simulation="./dufsarclock_cosim.so" delay=300p
   actrl [clk rstn en stby n5 n4 n3 n2 n1 n0 q8 q7 q6 q5 q4 q3 q2 q1 q0 late
   +      wr a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
   +     [b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 m5 m4 m3 m2 m1 m0 run gate clear
   +      lock err r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] controller

Inputs enter through ``adc_bridge`` and outputs leave through ``dac_bridge``.
Verilator simulates two states, so an unknown input keeps its previous value,
and registers start at zero until reset is applied. Hold ``rst_n`` low over at
least one reference rising edge.

``make cosim-demo`` runs ``tests/rtl/cosim_demo.cir``. It clocks the library
from a pulse source, writes the override and control registers from a
``d_source`` vector file, starts preset tracking at band 5 and fine 100 with N
of 12, and drives a sign that is late for four cycles and early for four. The
deck prints ``band 5 fine 100 n_div 12 state 6 fine 97 to 103``. The integral
swings over four LSBs (98 to 102), and in this eight-cycle pattern s(n-4) is
always -s(n), so the proportional part reduces to s(n-1) and adds one LSB
either way.

Verification
------------

``make rtl-test`` runs the self-checking testbench in ``tests/rtl/`` on Icarus
Verilog. It closes the loop around a cycle-based ideal model fitted to the DCO
at tt and 27 C: the frequency is 1.09 GHz times 12 / (12 + band), times 1.0013
to the power of (fine - 128), so that 800 MHz falls in band 4 near fine 110 as
on transistors. The divider and counter are exact, the detector takes the
reference level at the feedback edge and retimes it on the falling edge, and
every restart is 290 ps early, the restart residual that the detector's restart
bench measures at tt. The model's band steps lie within 4 % of the table's.

================================================ ==========================================
Case                                             Result
================================================ ==========================================
cold lock at N of 8, 12 and 16                   lock at cycle 119, mean within 0.5 LSB
restart bias learned at lock                     -4 LSBs (reset value -1)
tracking                                         phase error -0.58 to +0.59 ns, fine 127 to
                                                 143, limit cycle about 19 cycles
drift through the first handover                 band 10 to 9, lock held, 0.84 ns
step scale after the handover                    1.016 against 1.023 in the model
wake after 3 % drift in standby                  lock 55 cycles after wake
wake after 6 % more drift in standby             window edge, full acquisition
5 % frequency jump in lock                       loss of lock, full acquisition
retarget from N of 12 to 13                      lock 121 cycles later
preset tracking from 8 LSBs off                  lock 20 cycles later, without a SAR
wake below code 64 in band 4                     N of 16, standby at code 71, SAR 50,
                                                 tracking from 54, lock 17 cycles later,
                                                 bias -3, handover to band 5 in lock
second standby and wake after that               lock 55 cycles after wake
standby during the coarse SAR                    full acquisition on wake
lock rule that cannot be met                     new acquisition after each timeout
N of 28, above the DCO's reach                   error at cycle 102, band 0 fine 255
tracking pinned at 255 in band 0 (N of 26)       error after 20 cycles
filter on every tracking edge                    fine equals I(n) + s(n) + s(n-1) + s(n-4)
reset, register defaults and read-back           outputs known, defaults read back
one cycle of enable low, N 12 to 13 as it starts lock at N of 13 after 121 cycles
one cycle of standby, N 12 to 13 as it starts    lock at N of 13 after 120 cycles
one cycle of standby, N 12 to 13 as it ends      lock at N of 13 after 121 cycles
wake at N of 9 after 3 % and 3.3 % drift, from   lock 55 cycles after wake in both
the low extreme of the swing
================================================ ==========================================

Because the model's steps now lie within 4 % of the table, the two scale checks
(limit 0.03) would also pass on a scale that learned nothing. The logic bench's
ramp, whose plant follows the measured DCO, checks the learned steps instead.

The checks on the locked frequency take the integral code's mean over 38
cycles, about two limit-cycle periods, because the integral alone swings about
11 LSBs. Their limit of 3 LSBs is unchanged, and so are the phase-error limits
(1 ns while tracking, 3 ns through the first handover) and the lock times (128
cycles cold, 64 cycles after a wake or a preset start). The fast-band wake
case fails when a handover is allowed in pull-in, because the band then changes
before lock. If in addition the bias is learned unclamped from the integral
code instead of the position, it comes out at -62 and the second wake fails.

The one-cycle retarget cases lock at N of 12 when a ratio change can pass
without a stop. The wake cases take standby where the integral sample lies 5
LSBs below its mean, and the 3.3 % case falls back to a full acquisition (lock
after 156 cycles) when the window is centred on that sample. The scale limit
is 0.03.

The model has no noise, no detector offset and no metastable window, so these
results check the sequence and the arithmetic, not the loop dynamics.

``make rtl-lint`` runs Verilator with ``-Wall`` and gives no warning.
``make rtl-synth`` synthesises the top with Yosys (``read_slang``) to about
6,500 generic cells and 500 flip-flops. The flow bench (doc/flow.rst) gives its
slack. The handover step is registered to keep the multiplier out of the path
from ``bb_late`` to ``fine``.

Logic bench
-----------

``benches/logic.py`` runs the controller on Icarus Verilog under cocotb, closed
around the loop model's plant (``Analog`` and ``Dco`` of ``model/plant.py``). It
builds and runs through cocotb's Python runner, and its cases are in
``benches/logic/logic_cases.py``. The plant takes the model's design
parameters, or a measured parameter dictionary given with ``--parameters``.
Each reference period the bench raises ``clk_ref``, reads the outputs, advances
the plant by one period with ``n_div`` as its divider ratio, and drives
``bb_late`` and ``count`` back at the falling edge, where the detector's
retiming flop changes. The counter is read by the controller at the next rising
edge. ``make logic``, ``python3 benches/logic.py`` or ``signoff sim
signoff/dufsarclock.toml logic`` runs it in about 40 s of one core, and
``--case`` runs some cases only.

Every case is judged on the plant's figures and the controller's ports, never
on internal signals. The learned bias and scale are read through the
calibration register. A lock window is 128 reference periods with the lock flag
up, no cycle slip (each feedback edge belongs to the reference edge after the
one before it), every feedback edge within 1 ns of its reference edge, and the
plant's mean DCO frequency within 0.1 % of N times 50 MHz. Lock must come
within 128 cycles of ``enable`` and within 64 cycles of a wake. A learned bias
must lie within 1.5 LSBs of the plant's restart residual divided by four
reference periods and by the relative fine LSB, and a learned step within 1 LSB of the plant's step at the handover,
because the applied step is rounded to whole LSBs. The ramp runs
at 200 C/ms, twenty times the specification's rate, to keep the run short.
``--ramp 10`` runs it at the specification's rate (1.65 million cycles, about
10 minutes of one core), which gave the same five handovers, a peak phase
error of 0.84 ns, no slip, lock held throughout and learned steps within 0.43
LSB of the plant's.

==================== ================================================ ==========================================
Case                 Stimulus                                         Result
==================== ================================================ ==========================================
cold_start           N of 8, 12 and 16 at 27 C, and N of 8 and 16     lock after 119 cycles, peak phase error
                     with the DCO 15 % slower and 15 % faster         0.47 to 0.68 ns, frequency within 0.03 %
restart_bias         N of 12, restarts 300 ps late                    bias 2 learned at lock, 3.08 LSBs in the
                                                                      plant
retarget             N from 12 to 13 in lock                          lock after 121 cycles at N of 13
standby_wake         N of 12, 20 C warmer, then 20 C cooler, during   lock 55 cycles after each wake
                     standby
temperature_ramp     N of 8, -40 C to 125 C and back                  5 handovers (bands 19 to 22), lock held,
                                                                      no slip, peak phase error 0.86 ns,
                                                                      learned steps within 0.44 LSB of the
                                                                      plant's
first_handover       N of 16, band steps 1.45 times the table's       lock held, no slip, peak phase error
                     warmed from -40 C, and 0.8 times cooled from     1.80 ns (76 LSBs against 54) and
                     125 C, each through its first handover at the    1.16 ns (39 against 47), learned steps
                     reset scale                                      within 0.76 LSB of the plant's
unreachable_n        N of 24 and of 5                                 error after 102 cycles, no lock
calibration_fails    a DCO that does not oscillate, and one 4 times   error after 102 cycles, no lock
                     too fast or too slow at every band
one_cycle_enable_low N from 12 to 13 in one cycle of enable low       lock at N of 13 after 121 cycles
one_cycle_standby    N from 12 to 13 as one cycle of standby starts,  lock at N of 13 after 120 and 121 cycles
                     and as it ends
mode_toggles         40 bursts of one to four random events (enable   every lock at the last N asked for, at
                     low or standby for 1 to 3 cycles, a new N of 8   most 120 cycles after the burst
                     to 16), each event ended with the loop enabled
wake_window_edge     N of 9, standby at the low extreme of the fine   lock 55 cycles after both wakes
                     code, 3.0 % and 3.3 % slower on wake
frequency_step       DCO 5 % faster in lock                           lock lost after 20 cycles, lock again
                                                                      119 cycles later at N of 12
reset                reset asserted at an edge, a cold lock while     no unknown output bit
                     every register is read, reset asserted again
                     between edges
==================== ================================================ ==========================================

The reset case counts every output bit that is neither 0 nor 1, twice a
cycle, from the assertion of reset on. The bench prints ``failures``,
``passed`` and ``reset_unknowns``, and names each failing case on stderr.

With the retarget hidden in one cycle of ``enable`` or ``standby`` handled as
before the pending-retarget rule, the two one-cycle cases lock at 600 MHz
(7.7 % low), and one of the 40 bursts ends in lock at 500 MHz for N of 9.
With the wake window centred on one integral sample, the 3.3 % wake takes 156
cycles. Without the recovery after a handover, the first handover of the long
steps peaks at 8.26 ns with 16 slips. With the scale learned from one sample, the ramp's
learned steps come out up to 8.2 LSBs long (a scale of 1.188 against the
plant's 0.929). With the fault
``tests/faults/logic_SLIP.patch`` (the handover moves the integral code the
same way as the band), the ramp loses lock and slips 243 cycles, the first
handovers slip 86 and 5 cycles, and the other cases pass. Leaving the fine register out of reset gives 64 unknown bits.
