Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. They worked cases through it by hand and with a
cycle-by-cycle model of the loop and reported each fault with its failing
case. A second reading of the plan added five more cases (S1 to S5). The
loop that first locked at the typical corner was then reviewed in three
parts (analog netlists and benches, controller and model, closed-loop runs),
from its netlists, RTL, model and benches and from short runs, which gave
D1 to D14. M1 was found by the model bench once it read the blocks. The
table keeps each finding, its fix and what covers it in this
project today. Where nothing covers a finding yet, the table says so, and
the item stands in signoff/pending.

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
     - The restart residual is measured at every corner by
       benches/detector.py (restart_residual, bands 0, 16 and 31) and read
       by the loop model, whose cold_lock row holds it (118 cycles at tt).
       The smoke test and the logic bench relearn the bias (see D4).
   * - R3
     - At ss with N 17 to 20 the coarse SAR ends at band 0, the sign of the
       fourth feedback edge aliases, and the fine SAR ends mid-range with no
       error and then a false lock.
     - serious
     - The counter counts during each fine trial, and a count off 4N by
       more than one decides the bit, so an unreachable N drives the SAR to
       its rail and raises the error.
     - Controller smoke test, case N = 28 (error raised). Logic bench
       cases unreachable_n (N 24 and 5) and calibration_fails (a DCO that
       does not oscillate, or runs four times too fast or too slow), each
       ending in error with no lock.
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
     - model/measure.py and its tests (a synthetic step with a known
       settling time), and the agreement rows of the loop bench. The
       frequency-step row agrees (1.1% at tt), the phase-step row does not
       (see D13), and stands in signoff/pending.
   * - R7
     - At Kp 4 with one cycle of latency the linearised corner is 7 to
       12 MHz with 13 to 17 dB of peaking.
     - serious
     - Kp, the proportional path and the latency are chosen in the loop
       model against bandwidth, ramp, lock and period jitter together.
     - The tracking_bandwidth row of the model bench at every corner
       (4.09 MHz at tt). The linearised transfer peaks by about 20 dB, which
       raises the random-jitter estimate (row random_jitter, pending).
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
     - The detector_offset row: benches/detector.py with 20 fixed-seed
       mismatch samples at tt, ss and ff (worst 7.4, 14.2 and 9.9 ps), and
       the fault detector_slip (replica left out of the reference path).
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
     - The cell (spice/retime.spice) takes the controller's next codes on
       the rising reference edge beside the DCO. Clocked on the falling edge
       it had added half a period of latency, and on a delayed rising edge
       it needed codes that the routed controller could not deliver at the
       slow corner. Run C of the loop bench holds it on transistors and
       crosses fine 127 and 128 in lock: 23.0, 24.6 and 23.0 ps of period
       jitter at tt, ss and ff against 50 (development runs on c415c2f,
       extracted DCO). The flow closes the code outputs' constraint (flow
       bench on 3b26afa).
   * - S5
     - The ramp rows can pass at one N while the first handover drops lock
       at another, or hold no handover at all.
     - serious
     - The ramp runs at every N and in both directions with the step scale
       reset to 1 and a start that forces a handover, reports the worst
       figure, and fails when no handover happened.
     - The ramp rows of the model bench, which fail when a ramp holds no
       handover. They hold at tt, ss and ff on the schematic DCO (see
       the last row), and at ss on the extracted DCO once the bias
       resistor gave band 0 its tracking room (see D3).
   * - D1
     - The kit's FET subcircuits use mult only in the mismatch term, so an
       array written with m= alone drew one unit's deviation for all its
       units, and the DAC's MSB step came out with a sigma of 10.9 LSB.
     - serious
     - Every kit device with m= carries the same mult=.
     - The dac_monotonic row's 20 samples (sigma of the least step
       0.094 LSB) and the detector_offset row's.
   * - D2
     - With mult set, the fine DAC's 127 to 128 step had a sigma of
       1.3 LSB and was negative in 8 of 30 seeds, at the codes that
       tracking crosses all the time.
     - serious
     - DAC units of 0.5 by 16 um and DAC cascodes of 0.5 um length.
     - The row dac_monotonic of the project's configuration: least step
       over codes 64 to 191, 20 samples at tt, 0.76 to 0.94 LSB against a
       least of 0.25 (CI run of b887878).
   * - D3
     - Band 0 at fine 191 reached 783 MHz at ss and -40 C against the
       plan's 840 MHz, and ff at 125 C kept 16% of margin at the low end.
     - serious
     - The fixed MIM units of the first two stages are removed, the
       reference and fixed parts resized, and the wire loads estimated from
       the planned cell.
     - The dco bench at tt, ss and ff at both temperature ends, and a run
       of the two middle-half codes: 890 MHz at ss and -40 C against 840,
       368 MHz at ff and 125 C against 380 (schematic). On the drawn DCO
       the bias core was changed so that its current falls 9% from -40 to
       125 C: the extracted ring gives 858.6 MHz at band 0 and fine 185 at
       ss and -40 C (above 840 from fine 185 up) and 371.7 MHz at band 31
       and fine 0 at ff and 125 C, 7% clear of both ends, but about 416 MHz
       at fine 64 against 380 (study runs of the extracted DCO with the bias
       schematic, doc/notes/dco-ramp-top-band.md and the bias temperature
       study). The low end's middle-half target needs a wider band span,
       so the cell must be drawn again.
   * - D4
     - The restart replica matched the DCO's release only at band 16 and
       tt, so the first fine search carried a bias of 2 to 3 LSBs at ss,
       and the bias register reset to 0.
     - serious
     - The replica's run load equals the DCO's run device. The residual
       that remains is measured at each corner and read by the model, and
       the restart-bias register resets to -1 LSB, the tt residual of
       -108 ps at the 800 MHz codes of the DCO with the 1:1 vbn mirror. A
       replica that follows band and corner needs new detector ports and is
       not built.
     - benches/detector.py restart_residual at tt, ss and ff, the model's
       cold_lock row, the smoke test's relearned bias (-4 to -2 LSBs) and
       the logic bench's restart_bias case.
   * - D5
     - About 865 FETs in the loop, some doing no work, each costing every
       step of every run.
     - minor
     - Counter 296 to 198 (static stages above bit 0), divider 204 to 200,
       detector 121 to 115, DCO 118 to 102, top-level inverters 108 to 68.
     - The counter and divider benches and highest_frequency at every
       corner and crossing, the detector and dco benches at every corner.
   * - D6
     - Lock at N 12, then enable low or standby for one cycle with n_ratio
       13: the loop locked again at 599.6 MHz (29 of 300 random trials).
     - serious
     - A ratio that differs from n_div is a pending retarget that every
       exit passes through the stop state for, and lock and codes-valid are
       never set while it lasts.
     - Smoke-test cases of one-cycle toggles, and the logic bench cases
       one_cycle_enable_low, one_cycle_standby and mode_toggles (40 bursts
       of random mode and ratio changes).
   * - D7
     - The wake window was centred on one integral sample, so a wake at N 9
       after -3% drift relocked after 156 cycles against 64.
     - serious
     - The window is centred on the mean integral of the last 16 tracking
       cycles, held from standby entry.
     - Smoke-test wakes at -3.0% and -3.3% from the swing's low extreme
       (55 cycles), and the logic bench case wake_window_edge.
   * - D8
     - The learned handover scale drifted high (1.094 to 1.188 against
       1.045), because its reference was one sample at the swing's extreme.
     - minor
     - Sixteen-cycle means before the handover and at the same limit-cycle
       turn after it.
     - Smoke test (1.031 against 1.023) and the logic bench's temperature
       ramp (learned steps within 0.83 LSB of the plant's). The smoke
       test's model now has steps within 3% of the table, so its scale
       check would also pass on an unlearned scale.
   * - D9
     - Every flop was reset by the raw reset, so a release near an edge
       could advance the state with n_div held.
     - minor
     - A two-flop reset synchroniser, asserted at once and released on the
       clock.
     - The smoke test's reset check and the logic bench's reset test (no
       unknown output bit in any cycle).
   * - D10
     - The smoke test checked the filter against its own integral and the
       bias against the RTL's own register.
     - minor
     - The logic bench (cocotb on Icarus around the loop model) judges the
       controller by the plant's figures and its ports only.
     - The logic bench's 13 cases and the fault logic_slip.
   * - D11
     - The model read no bench, its handover table was 9 to 18% longer than
       the measured steps, and its Python controller differed from the RTL.
     - serious
     - The RTL, compiled by Verilator and loaded with ctypes, is the
       model's controller. model/blocks.py measures the DCO table at three
       temperatures, the restart residual, the counter's and divider's
       highest frequencies, the detector's offset and the phase noise by
       source at each corner, and benches/band_steps.py generates the
       handover table from DCO runs at tt.
     - The model bench at every corner, tests/test_model_*.py and
       tests/test_dco_bench.py.
   * - D12
     - At ss the operating point converged only through the transient-op
       fallback, which lost the d_source register writes, so the loop ran
       a full acquisition and never locked.
     - serious
     - Every bus bit is a PWL level through the adc_bridge, and the bench
       fails unless the codes at release equal the preset.
     - The loop bench at ss (locked, preset band 2 fine 128).
   * - D13
     - The 500 ps step fell during pull-in, and settle_ns came out 0.
     - serious
     - The stimulus applies the step after lock at the first cycle after
       the retimed sign turns from late to early, and settling is averaged
       over the limit-cycle period seen before the step.
     - tests/test_measure.py (a synthetic step with a known settling
       time). The phase-step agreement is still missed (71% at tt): after
       the step the averaged error leaves the 200 ps window by only tens of
       picoseconds, so the measure is ill-conditioned, and the row stands
       in signoff/pending.
   * - D14
     - cpu_minutes was wall time and included the DCO runs.
     - minor
     - Each ngspice run's own CPU time from its rusage, printed apart.
     - The loop bench's cpu figures.
   * - M1
     - The handover table is generated at tt, and at ss the true steps are
       8 to 45% longer, so the first handover of a ramp, before any scale
       is learned, is short: 9.9 ns of peak phase error and 27 slips at
       N 15. A table of the longest step over the corners fails tt instead
       (9.8 ns, 21 slips).
     - serious
     - After each handover the integral moves 5 LSBs a cycle until the
       first whole sign run ends, and is then set to that run's midpoint
       (handover register bits 10:8). The ramp starts in preset tracking,
       so no coarse count is there to scale the first handover from.
     - The model bench's ramp rows at tt, ss and ff (1.30, 1.77 and
       1.55 ns, no slip or lock drop, schematic DCO, gain 4; 1.43 ns at ss
       on the extracted DCO with the bias resistor at l=143 in a development
       run, where the CI run of 062c701 found no band to start the ramp
       in), and the
       logic bench's case first_handover (band steps 1.45 and 0.8 times
       the table's), which needs the gain of 5 on the extracted DCO's
       uneven table (2.98 ns against 3). With the table generated again
       for the falling-current bias core that case missed its learned-step
       limit by 0.02 LSB until the scale was learned over whole limit-cycle
       periods, and it now passes at 2.85 ns with learned steps 0.27 and
       0.38 LSB off (logic bench on commit 3eacacb).
