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
built loop, with the drawn DCO, was reviewed from a clean-clone CI run, its
netlists, RTL, model and loop bench, and from runs of the loop model with
seeded device noise, which gave E1 to E11. The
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
     - Controller smoke test, N 16 on a loop model slowed by 43% and by
       38.5% (error with the end-of-range reason). Logic bench cases
       unreachable_n (N 16 and N 8 on the plant's own DCO scaled 9% out of
       reach) and calibration_fails (a DCO that does not oscillate, or runs
       four times too fast or too slow), each ending in error with no lock.
       An N outside 8 to 16 is now refused at once (E6).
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
   * - E1
     - On the extracted DCO one fine LSB at the lock points for N 16 is
       0.095 to 0.136% of the frequency, 19 to 27 ps of phase a reference
       cycle, so with the one-LSB integral step the loop settles into a
       limit cycle of about 1 ns pp. Bandwidth, peaking and the linearised
       jitter do not depend on the phase per LSB, and the limit cycle is
       proportional to it.
     - serious
     - A DCO whose fine LSB is at most 0.075% at every lock point, and the
       filter chosen again in the model on it.
     - In part. The drawn DCO of 987ac33 has 1050 fixed units, a band
       share of the sinks' current and a bank spread over the three nodes
       (note "DCO: a finer fine LSB with even band steps"). The dco bench's fine_lsb_pct, the
       largest LSB over the lock points of N 8 to 16, gives 0.0718 % at ss,
       0.0752 % at tt and 0.0785 % at ff, so the project's row fine_lsb
       stands in signoff/pending. The model bench gives a noiseless limit
       cycle of 570, 568 and 697 ps pp at tt, ss and ff (a5a4416), against
       1,211, 1,180 and 1,329 ps on the cell before. The filter was then
       chosen again in the model on this DCO's parameters: 2 s(n) + s(n-4),
       with a noiseless limit cycle of 512, 409 and 496 ps pp and a
       bandwidth of 4.44, 4.42 and 4.35 MHz (model bench outside the tool
       on 50d4c9c, note "Loop filter on the drawn finer DCO").
   * - E2
     - The random-jitter figure came from the loop linearised at its rms
       phase error, which leaves out how the noise drives the limit
       cycle: injected device noise gave 20.1 ps at tt against a
       linearised 18.1 ps.
     - serious
     - rj_ps is the part of the phase error that device noise injected
       into the RTL-controller model drives linearly (2\ :sup:`21`
       reference cycles, three seeds, cross-spectrum, no bin clipped). The
       linearised figure, the in-band total and the limit cycle print
       beside it.
     - tests/test_model_noise.py (a linear detector in the same loop
       against the linearised figure, 19.03 against 18.92 ps; the
       estimator on a known filter; clipped bins read 2.6 times high), and
       the model bench: 20.1, 21.3 and 23.6 ps at tt, ss and ff on the
       drawn DCO of 987ac33 (a5a4416; 26.3, 23.1 and 33.3 ps on the cell
       before), so random_jitter stays in signoff/pending. The DCO's noise
       fell 1.2 to 2.5 dB of the 4 dB aimed at (note "DCO noise: random jitter led by
       the starving bias", key dco_noise). With the filter chosen again,
       2 s(n) + s(n-4), it is 18.1, 15.4 and 17.7 ps (50d4c9c). Three
       attempts on this DCO (unit taps, tap weights, a later code) found
       no filter within the bandwidth row under 16.0 ps, while the DCO's
       own noise through an ideal 4.75 MHz loop gives 2 to 3 ps, so the
       relay's peaking sets the figure (note "Loop filter on the drawn
       finer DCO").
   * - E3
     - One 500 ps step at one place of a limit cycle about twice its size
       gave a settling time that moved by tens of percent with a fraction
       of an LSB of DCO law (27.7, 116.4 and 0 cycles for shifts of 0,
       0.15 and 0.3 LSB) and was 0 at 2 of 8 step places.
     - serious
     - Run A takes four 500 ps steps of alternating sign at four places
       of the limit cycle. At each step the model is restarted from the
       settling run's own state (its controller driven by the run's
       signs, its DCO phase set from the run's phase error), and the
       figure is the mean time for the phase error to come back through
       the limit cycle's centre. The start eight LSBs off lock is
       measured as the pull-in time, the model restarted at the pull-off.
     - tests/test_settling.py: known answers (a factor of 2, swapped
       signs, garbled input) and conditioning on the extracted DCO's
       parameters, a 0.3 LSB law shift moving the figure 1.1, 0.1 and
       2.0% at tt, ss and ff (3.5, 3.3 and 3.5% for the pull-in); the
       same measure without the restart moves 43.6, 39.1 and 23.2% and
       stays in as a listed miss. The loop bench prints both agreement
       figures with it (README, results).
   * - E4
     - Run C judged 11 or 12 reference cycles against limit cycles of 20
       to 32 cycles, at the start code's own frequency (782.2 MHz at ss).
     - serious
     - Run B runs alone, then runs A and C start side by side from its
       end state (band and mean fine code over its last limit-cycle
       period) with the 50 MHz reference at N 16. Run C runs 8 cycles to
       settle, then run B's limit-cycle period and one cycle more, at 200
       steps a DCO cycle on transistors.
     - tests/test_loop_bench.py (the window follows the period, the
       fitted law scaled to the loop's own ring), and the loop bench: run
       C locked over windows of 17, 20 and 17 cycles at tt, ss and ff with
       423, 293 and 523 ps pp (``signoff sim`` on f99be24). On the drawn
       DCO run C had first left the 1 ns window at ss and ff, because the
       fitted law came from DCO runs whose run pin a kit inverter drove,
       and the loop's ring ran 0.66 to 0.94 % faster (note "Loop bench:
       run C's ring faster than the fitted DCO").
   * - E5
     - The lock decision (the flag and a 1 ns band over 16 cycles) passed
       4 LSB of frequency error, and nearest-edge pairing hid a slip.
     - serious
     - Lock also needs the frequency error from the slope of the
       period-averaged phase error under 0.1 LSB over the settled
       interval, and no slip from the flag to the end, with edges
       counted between reference midpoints.
     - tests/test_loop_bench.py (4 LSB fails either way, one missing or
       extra edge fails, missing input fails, a clean lock passes), and
       the loop bench: -0.006 and 0.001 LSB and no slip at tt and ff.
   * - E6
     - An N outside the DCO's reach at one temperature end can alias the
       detector, so that lock is refused and acquisition repeats for ever
       with the error flag low. N 7 and 17 locked at 350 and 850 MHz with
       no flag.
     - serious
     - An N outside 8 to 16 raises the error at once and never reaches
       n_div, and the fourth failed acquisition in a row raises it. The
       reason is read in the status register.
     - Controller smoke test (N 7, 17, 0, 32 and 63, the override at 17,
       three and four time-outs) and the logic bench's cases
       ratio_out_of_range and acquisition_retries (four acquisitions, then
       the error after 921 cycles, on a DCO that cannot reach N 16 at
       -40 C), 0 failures in 16.
   * - E7
     - At ff and 125 C band 31 at fine 64 gives about 416 MHz against the
       plan's 380 MHz, so at N 8 the loop locks outside the middle half of
       the fine range in the last band.
     - minor
     - With the DCO's new band plan.
     - Not yet, and worse on the drawn DCO of 987ac33: band 31 at fine 64
       gives 425 MHz and at fine 0 398.9 MHz, so at ff and 125 C N 8 does
       not lock and the ramp finds no band to start in (model bench on
       a5a4416). signoff/pending lists cold_lock, the ramp rows and
       dco_reach_middle_half.
   * - E8
     - The restart residual was measured at the corner's temperature only
       and used at every temperature.
     - minor
     - The residual is measured at -40 C, the corner's temperature and
       125 C, and the model interpolates it in temperature.
     - tests/test_model_plant.py and tests/test_model_blocks.py, and the
       model bench at tt (the residual moves by up to 474 ps over the range
       at ss; cold lock and relock stay at 118 and 54 cycles).
   * - E9
     - The fine DAC's least step was judged at tt only, and bit 7's comment
       gave 34 uA against 42.7.
     - minor
     - One DAC run at ss, 125 C and 1.71 V, recorded in the note on the
       fine DAC, and the comment mended.
     - The dac bench at ss: 2 of 20 samples below 0.25 LSB (0.121 LSB at
       the 63 to 64 carry), listed in signoff/pending (dac_monotonic_ss)
       for the DCO's redesign.
   * - E10
     - tests/cases/model_tt.json held the schematic DCO while the handover
       table came from the extracted one.
     - minor
     - The file is regenerated from the extracted DCO by
       tests/cases/make_model_tt.py, and the loop and model benches keep
       the parameters of each run in its folder.
     - tests/test_model_rows.py (the file is the extracted set).
   * - E11
     - Outside the sign-off tool the loop bench builds the DCO from its
       bare schematic, so ``make loop-tt`` simulates a ring far faster
       than the drawn one.
     - serious
     - The loop bench outside the tool takes the extracted DCO
       (``make layout``) and prints which netlist it took. The dco,
       detector, band-step and model block runs outside the tool take it
       from the same place (``cell_source`` of benches/dco.py).
     - tests/test_loop_bench.py (outside the tool the DCO is the extracted
       netlist, and a missing one fails), and one ``make loop-tt`` on the
       drawn DCO (commit 8d2cbc0): locked at tt, 12.8 ps of period jitter,
       4.97 mW, 153 CPU minutes (README, results).
   * - F1, F8
     - Documents read the low end as met at ff and 125 C and gave no enable
       wait.
     - minor
     - Datasheet and README state the miss and a 25 us wait.
     - benches/startup.py, 23.5 us at ss, 125 C; F1 and F8 otherwise open.
