# Loop bench

benches/loop.py closes the whole loop at one corner in ngspice, with the controller co-simulated through d_cosim and Verilator (build/cosim/dufsarclock_cosim.so). It finds the band and fine code for 800 MHz (N 16) from its own DCO runs, the coarse search done as the coarse SAR does it at fine 128 and the fine code interpolated between fines 112 and 144. These runs use the DCO bench's deck, and the chosen band at fine 128 is run once more with the DCO's run pin driven by the detector's restart flop, as in the loop, at 200 steps a DCO cycle. Every point is scaled by the ratio of the two, printed as dco_fixture_shift_pct, which must lie within 3%. The controller is put into preset tracking through its register bus, released, and left to track. Three ngspice runs follow. Run B is made alone, from eight fine LSBs off lock until the loop is locked and its limit-cycle period is measured. Runs A and C are then started side by side, both from the state that run B reached.

## Runs

| Run | Blocks | Preset | Length after the release | Steps a DCO cycle | Gives |
|---|---|---|---|---|---|
| B | as chosen below | the preset band, 8 fine LSBs above its lock code | 187 reference cycles | 50 | settling from a frequency error, limit-cycle period, lock, end state |
| A | as run B | run B's band and mean fine code over its last limit-cycle period | arm after 72 cycles, then four steps 64 cycles apart (the step plan's stop edge) | 50 | recovery from 500 ps phase steps |
| C | every block on transistors, retiming flops and output buffer included | as run A | 8 cycles, then run B's limit-cycle period and one cycle more | 200 | period jitter, power, count, sign of the correction, slips |

Under the sign-off tool the bench runs with `--substitute`. The whole transistor loop takes about 58 CPU minutes a corner, so runs B and A use the behavioural DCO, divider, counter and retiming flops of benches/behavioural (the output buffer too, which is outside the loop), and the bias and detector stay on transistors. The behavioural DCO is fitted at the corner to the scaled transistor DCO runs that found the preset: its frequency at fine 128 in the preset band and the next band, and its fine LSB from fines 112 and 144. Without the scaling the transistor ring of run C runs 0.7 to 0.9% faster than the fitted law, 13 to 19 fine LSBs (see the note on run C's fast ring).

Run C starts from the band and fine code that run B held in lock, with the 50 MHz reference and N 16, so it runs at 800 MHz. The mean fine code over one whole limit-cycle period is the code at which the loop's mean frequency is the target, so run C starts on its limit cycle and needs only the restart's few cycles to settle. It is judged over the last limit-cycle period that run B measured. Where run B gives no period or no end state in lock, runs A and C start at the fitted law's lock code and run C covers 32 cycles, the longest period seen at any corner.

## Stimulus

The reference comes from a PWL source with 100 ps edges through a kit inverter. It runs at a 5 ns period up to the edge that releases the DCO and at 20 ns from then on, because a cycle with the DCO stopped costs as many time steps as one in lock.

| Reference edge | Event |
|---|---|
| 1.5 | reset released |
| 5, 6 | register writes: override (band, fine), then control (preset mode) |
| 7 | enable sampled, preset state entered |
| 8 | dco_run raised |
| 9 | DCO and divider released by the detector's restart flop |
| 9 + 72 | arm level up (run A) |

Every bit of the register bus is a PWL level that enters the controller through the adc_bridge, like reset and enable, because d_source events are lost when ngspice falls back to a transient operating point (see the note on the register bus). The first write comes three cycles after reset to clear the controller's two-flop reset synchroniser. The bench reads band and fine at the release of every run and fails, with both codes in the message, unless they are the preset.

The phase steps of run A are made by the stimulus itself. Two reference sources 500 ps apart are mixed into the inverter's input by a behavioural source under a select level. For each of the four steps of the plan (model/settling.py, StepPlan), XSPICE flops clocked by the reference wait for the step's arm edge, the lock flag up and a late-to-early turn of the retimed sign, count the step's place (5, 0, 10 and 15 edges after the turn) and toggle the select, so the steps alternate +500 and -500 ps. The select moves a quarter period after its edge, while both sources are high, so the reference edges stay clean.

## Lock

Phase error is taken between fb and the replica's output (xdetector.replica_out), the two edges that the sampling flop compares, positive when fb is late. The limit-cycle period is measured in lock as twice the mean run of equal signs (model/measure.py, limit_cycle_span).

Run B is locked when all of the following hold:

- the lock flag is up at the end and the last 16 phase errors lie within 1 ns;
- the frequency error, from the slope of a least-squares line through the phase error averaged over one limit-cycle period, is under 0.1 fine LSB, taken over every average that lies wholly after the settling time (or after the flag's first rise, if that is later or the run never settles), of which there must be at least two periods;
- no feedback edge is missing or extra from the flag's first rise to the end.

The slope is taken over the whole settled interval because the limit cycle wanders between modes of different amplitude, which moves its one-period average by about 100 ps over a few periods (see the note on the lock decision). A ringing pull-in is not a frequency error either, and at ss the flag rises long before the average settles. Run B is 187 cycles long so that over 100 cycles remain after settling at every corner. In run A the interval starts one period after the step, because the recovery from a phase step is not a frequency error. The LSB is the fitted law's relative step at the lock code of the band. Slips are found by counting edges, not by pairing them: feedback and reference edges are counted between midpoints of reference periods, and any difference is a slip. Nearest-edge pairing would drop a missing edge without a trace. A check that cannot be made (no flag, fewer than two periods after it) fails the lock.

The top-level `locked` is 1 when run B is locked and run C shows the right count, a correction of the right sign, no slip and a phase error within 1 ns over its window.

## Figures

The frequency step is measured as the pull-in time of run B: from the release to the first return of the phase error through zero after it has left 200 ps. The phase step is measured on run A as the mean, over its four steps, of the time from each step until the phase error first comes back through the limit cycle's centre (the mean over one limit-cycle period before the step). Both measures, their known answers and their conditioning are described in the loop model manual (section Agreement) and the note on the phase-step agreement. Run A arms 72 cycles after its release, so that it and the model see more than one limit-cycle period in lock before the first step.

| Figure | Run | Meaning |
|---|---|---|
| locked | B and C | lock as above |
| period_jitter_pp_ps | C | peak-to-peak DCO period over the window |
| power_mw | C | analog supply over the window, output buffer included |
| limit_cycle_cycles | B | limit-cycle period in lock, in reference cycles, and run C's window |
| run_c_cycles | C | reference cycles from the release to the last compared edge |
| frequency_error_lsb, slips | B | lock checks, positive frequency error when fast, positive slips for extra feedback edges |
| b_frequency_cycles | B | feedback edges over which the frequency error was taken |
| run_c_band, run_c_fine, run_c_from_run_b | A and C | preset of runs A and C, and 1 where it came from run B |
| dco_fixture_shift_pct | DCO runs | the ring with the detector on its run pin against the DCO bench's deck, at fine 128 of the preset band |
| settling_on_transistors, run_c_on_transistors | B and A, C | 1 where every block of the run is on transistors |
| cpu_minutes_*, wall_minutes_* | each part | CPU and wall time of the DCO runs, runs B, A and C, the model's parameters and the model runs |
| cpu_minutes, wall_minutes | all | their sum, and the bench's wall time |
| b_*, a_* | B, A | settling, lock and restart figures of each run |
| b_end_fine_mean | B | mean fine code over the last limit-cycle period |
| c_window_cycles, c_window_slips, c_window_phase_error_pp_ps, c_in_lock | C | the window and its checks |
| c_count, c_count_ok | C | count of the first gate window after the release, and whether it is 8N within 1 |
| c_sign_errors, c_period_per_lsb_fs, c_correction_ok | C | retimed signs against the phase error beyond 30 ps, slope of DCO period against fine code, and both right |
| c_lock_flag_cycles, c_slips, c_frequency_error_lsb | C | the lock flag and, where two periods follow it, the checks of run B |
| settle_error_phase_pct, settle_error_frequency_pct | A, B and the model | model against transistors, in percent of the transistor figure |
| model_b_*, model_a_* | model | the model's own figures on each run's stimulus |

A loop that does not lock prints its figures with locked = 0. A run that ngspice stops with "Timestep too small" is made once more with one step more a DCO cycle, its first log kept as loop_first.log, and prints retried = 1 with the CPU time of both attempts. The bench exits non-zero when a simulation fails, the preset is not taken, or a figure cannot be decided (a run C in which the fine code never moves, or one shorter than its window).

## Model comparison

The model (model.loop.Loop, on the RTL controller) takes as its DCO the law of the behavioural DCO that runs B and A simulate, so the same register writes start both sides at the same code. Beside run B the bench measures the one other parameter that a noiseless run needs, the detector's static offset and window (benches/detector.py, static_offset). The parameters used are kept in the run folder as model/parameters.json. `--model measured` measures the DCO table at the corner's temperature instead.

For run B the model is driven edge for edge as the run was (reset, the two register writes, enable) and restarted at the pull-off from the run's own state. For run A it is restarted at the edge before each step: its controller is driven from reset by run A's own retimed signs, so it holds the same codes, integral and lock state, and its DCO phase is set from run A's phase error there. The model then takes the same step, and the same code measures both sides.

Note that the settling runs' DCO, divider and counter are the very law the model runs, so the agreement rows compare the model with runs in which only the bias, the detector and the co-simulated controller are transistors or RTL. The transistor DCO enters through the fitted law and through run C, which is not compared with the model.
