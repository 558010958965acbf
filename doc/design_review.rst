Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked cases through it by hand and with a
cycle-by-cycle model of the loop and reported each fault with its failing
case. A second reading of the plan added five more cases (S1 to S5). The
table keeps each finding, its fix and what covers it in this project today.
Where nothing covers a finding yet, the table says which part of the work
will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one cycle of sign latency and Kp 4 the loop settles into
       ++++----, so a rule of three sign changes in eight cycles never
       fires, and at 20% frequency error the phase wraps every four to five
       cycles and the same rule flags a false lock.
     - serious
     - The lock rule is derived from the limit cycle of the loop model
       (doc/loop_model.rst) and its thresholds are register fields.
     - tests/test_loop_model.py (random near-lock starts, no false lock at
       20% off), the controller smoke test (make rtl-test, cold lock at
       N 8, 12 and 16), and the lock flag of the transistor loop bench.
   * - R2
     - The restart latency (clock insertion, clock-to-output, NAND release,
       divider output) biases the fine SAR by 15 LSBs at tt and 26 at ss,
       so pull-in takes up to 130 cycles.
     - serious
     - The restart flop sits in the detector, clocked by its own buffered
       reference, and the reference reaches the sampling flop through a
       replica of the restart path. A restart-bias register is subtracted
       from each fine SAR result and relearned at lock.
     - The loop bench prints the restart latency left at its corner
       (restart_latency_ps). The smoke test relearns the bias. Its effect
       on cold lock is judged by the model bench, not built yet.
   * - R3
     - At ss with N 17 to 20 the coarse SAR ends at band 0, the sign of the
       fourth feedback edge aliases, and the fine SAR ends mid-range with no
       error and then a false lock.
     - serious
     - The counter counts during each fine trial, and a count off 4N by
       more than one decides the bit, so an unreachable N drives the SAR to
       its rail and raises the error.
     - Controller smoke test, case N = 24 (error raised). The cocotb case
       of an unreachable N comes with the logic bench.
   * - R4
     - Standby during the first coarse trial, or a change of n_ratio during
       the fine SAR, leaves the loop beyond pull-in.
     - serious
     - A codes-valid bit set at lock decides between a windowed fine SAR
       and a full acquisition. A change of n_ratio always starts a full
       acquisition. n_div changes only while the DCO is stopped.
     - Controller smoke test, cases standby before lock and retarget from
       12 to 13.
   * - R5
     - A band handover moves the integral code by 24 to 73 LSBs, beyond the
       range test of the lock rule, so the flag falls at every handover.
     - serious
     - The range test leaves out the handover step, and lock is held
       through a handover.
     - Controller smoke test, drift through the first handover with lock
       held. The ramp row of the model bench, not built yet.
   * - R6
     - The settling count after a 500 ps step moved from 1 to 14 cycles with
       the residual frequency and the step's place in the limit cycle.
     - serious
     - Steps are applied at a fixed point of the limit cycle and settling
       is measured on the phase error averaged over one limit-cycle period,
       interpolated, by the same code for model and transistors.
     - model/measure.py and its tests. The agreement rows are not built
       yet.
   * - R7
     - At Kp 4 with one cycle of latency the linearised corner is 7 to
       12 MHz with 13 to 17 dB of peaking.
     - serious
     - Kp, the proportional path and the latency are chosen in the loop
       model against bandwidth, ramp, lock and period jitter together.
     - python3 -m model and tests/test_loop_model.py. The bandwidth row of
       the model bench is not built yet.
   * - R8
     - A beta multiplier with a poly resistor moves its current 1.7 to 4.5
       times from -40 to 125 C, beyond the wake window and the tuning range.
     - serious
     - The bias resistor is chosen for a DCO temperature coefficient of at
       most 0.15% per degree, and the reach targets sit at the middle-half
       edges of the fine range.
     - The dco bench at both temperature ends of every corner (range rows)
       and the bias development bench. The coefficient itself is reported,
       not gated.
   * - R9
     - The kit's width correction makes a small MIM unit 21% larger at the
       high cap corner, so a 3.5-step fine span becomes 2.9 steps at ss.
     - serious
     - Fine span target of four band steps at the worst corner and an LSB
       of at most 0.15%.
     - The fine_span row of the dco bench at every corner and both
       temperature ends.
   * - R10
     - A flop decides about one data-stage delay before its clock edge,
       which leaves a systematic offset near the 30 ps limit.
     - serious
     - The feedback path carries a replica of the sampling flop's data
       stage.
     - The detector development bench measures the static offset. The
       detector bench with mismatch samples is not built yet.
   * - R11
     - The code swings about 12 LSBs in lock, so the period jitter budget
       was short.
     - minor
     - The swing is budgeted from the model's limit cycle.
     - period_jitter_pp_ps of the transistor loop bench.
   * - R12
     - Starting eight LSBs off, settling ends near cycle 40 and its hold
       needs 56 cycles, more than the 50 budgeted.
     - minor
     - Settling runs take 64 reference cycles.
     - The loop bench runs 64 cycles after the phase step.
   * - S1
     - A handover during pull-in after a wake corrupts the learned restart
       bias by a whole band step, after which no acquisition can lock.
     - serious
     - Handovers happen only in lock, the learned bias leaves out handover
       steps made since the SAR, and it is clamped to plus or minus 8 LSBs.
     - Controller smoke test, fast-band wake at N 16: after the wake the
       loop locks, the learned bias stays within 8 LSBs and a second wake
       locks. The case fails when handovers are allowed in pull-in.
   * - S2
     - With the DCO more than about 3% off after a supply step the sign
       still flips every few cycles, so loss of lock is never flagged.
     - serious
     - The eight-period count runs in lock, and two successive counts off
       8N by more than one drop lock and start a full acquisition.
     - Controller smoke test, frequency jump in lock.
   * - S3
     - A wake after a large temperature change ends the windowed SAR at the
       window's edge and can hang with neither lock nor error.
     - serious
     - A windowed SAR that ends at an edge of its window, or a pull-in that
       has not locked within a set number of cycles, clears codes-valid and
       starts a full acquisition.
     - Controller smoke test, wake beyond the window and pull-in timeout.
   * - S4
     - Skew between the fine-code bits at the DAC, crossing 127 to 128 in
       the limit cycle, adds up to 48 ps to one period, and the
       co-simulation changes every bit at the same instant.
     - serious
     - Retime band and fine in matched flops beside the DCO, clocked by the
       buffered reference, and measure period jitter across the 127 to 128
       crossing.
     - Not built yet, and listed as pending.
   * - S5
     - The ramp rows can pass at one N while the first handover drops lock
       at another, or hold no handover at all.
     - serious
     - The ramp runs at every N and in both directions with the step scale
       reset to 1 and a start that forces a handover, reports the worst
       figure, and fails when no handover happened.
     - Not built yet. It is part of the model bench, listed as pending.
