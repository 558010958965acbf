# Loop bench

benches/loop.py closes the whole loop at one corner in ngspice, with the controller co-simulated through d_cosim and Verilator (build/cosim/dufsarclock_cosim.so). It finds the band and fine code for 800 MHz (N 16) from its own DCO runs, the coarse search done as the coarse SAR does it at fine 128 and the fine code interpolated between fines 112 and 144. The controller is then put into preset tracking with those codes through its register bus, released, and left to track. Two ngspice runs are started side by side. The settling run holds runs B and A, and run C starts in lock.

## Runs

| Run | Blocks | Preset | Length | Steps a DCO cycle | Gives |
|---|---|---|---|---|---|
| B | as chosen below | 8 fine LSBs above the lock code | release to the arm edge, 64 cycles | 50 | settling from a frequency error |
| A | same transient as B | state at the step | 64 cycles after the step at least | 50 | settling after a 500 ps phase step |
| C | every block on transistors, output buffer included | lock code | 14 cycles after release | 200 | period jitter, power, count, sign of the correction |

Under the sign-off tool the bench runs with `--substitute`. The whole transistor loop takes more than 30 CPU minutes a corner, so the settling run uses the behavioural DCO, divider and counter of benches/behavioural (the output buffer too, which is outside the loop), and the bias and detector stay on transistors. The behavioural DCO is fitted at the corner to the transistor DCO runs that found the preset: its frequency at fine 128 in the preset band and the next band, and its fine LSB from fines 112 and 144. Run C is the ten reference cycles on transistors alone, started in lock, that show the right count and a correction of the right sign. `make loop-tt` runs the whole loop on transistors at tt.

## Stimulus

The reference comes from a PWL source with 100 ps edges through a kit inverter. It runs at a 5 ns period up to the edge that releases the DCO and at 20 ns from then on, because a cycle with the DCO stopped costs as many time steps as one in lock.

| Reference edge | Event |
|---|---|
| 1.5 | reset released |
| 5, 6 | register writes: override (band, fine), then control (preset mode) |
| 7 | enable sampled, preset state entered |
| 8 | dco_run raised |
| 9 | DCO and divider released by the detector's restart flop |
| 9 + 64 | arm level up |

Every bit of the register bus is a PWL level that enters the controller through the adc_bridge, like reset and enable, because d_source events are lost when ngspice falls back to a transient operating point (see the note on the register bus). The first write comes three cycles after reset to clear the controller's two-flop reset synchroniser. The bench reads band and fine at the release and fails, with both codes in the message, unless they are the preset.

The phase step is made by the stimulus itself. Two reference sources 500 ps apart are mixed into the inverter's input by a behavioural source under a select level. XSPICE flops clocked by the reference set the select at the first reference edge after the retimed sign turns from late to early, with the lock flag up and the arm level high. The select moves a quarter period after that edge, while both sources are high, so the reference edges stay clean and the next edge is the first one late. The step is therefore applied at the same point of the limit cycle in every run.

## Figures

Phase error is taken between fb and the replica's output (xdetector.replica_out), the two edges that the sampling flop compares, positive when fb is late. Settling is the time from the start (the release for B, the first delayed edge for A) after which the phase error averaged over one limit-cycle period stays inside 200 ps, interpolated between averages. The period is measured in lock before the step as twice the mean run of equal signs (model/measure.py, limit_cycle_span), so that the average holds no swing of the limit cycle.

| Figure | Run | Meaning |
|---|---|---|
| locked | B, A and C | 1 when the settling run is locked at its end with the step made, and run C shows the right count and sign |
| period_jitter_pp_ps | C | peak-to-peak DCO period over the last 12 reference cycles |
| power_mw | C | analog supply over the same cycles, output buffer included |
| settling_on_transistors, run_c_on_transistors | B and A, C | 1 where every block of the run is on transistors |
| cpu_minutes | all | ngspice CPU time of the DCO runs (cpu_minutes_dco) and of both loop runs, each from its own rusage |
| b_a_locked | B and A | lock flag up at the end and the last 16 phase errors within 1 ns |
| b_a_lock_flag_cycles | B | reference cycles from the release to the lock flag |
| b_a_step_cycles | A | reference cycles from the release to the first delayed edge |
| b_a_limit_cycle_cycles | B | limit-cycle period in lock, in reference cycles |
| b_a_settle_b_ns, b_a_settle_a_ns | B, A | settling times, given when the average ends inside the window |
| b_a_mean_peak_b_ps, b_a_mean_peak_a_ps | B, A | largest averaged phase error after each start |
| b_a_restart_residual_ps | B | first feedback edge against its compared reference edge, less N DCO periods |
| c_count, c_count_ok | C | count of the first gate window after the release, and whether it is 8N within 1 |
| c_sign_errors | C | retimed signs that disagree with the measured phase error where it exceeds 30 ps |
| c_period_per_lsb_fs | C | slope of DCO period against fine code, negative for a correction of the right sign |
| c_correction_ok | C | no sign errors and a negative slope |

| settle_error_phase_pct, settle_error_frequency_pct | A, B and the model | model against the settling run, in percent of the settling run's figure |
| model_* | model | the model's own lock, step and settling figures |

A loop that does not lock prints its figures with locked = 0. The bench exits non-zero only when a simulation fails, the preset is not taken, or a figure cannot be decided (a run C in which the fine code never moves).

## Model comparison

Beside the two ngspice runs the bench measures the loop model's parameters at the corner with model.blocks.measure, on one core. The model (model.loop.Loop, on the RTL controller) is then driven edge for edge as the settling run was: reset, the same two register writes, enable, and the phase step at the first edge after a late-to-early turn of the sign with the lock flag up and the arm edge passed. Its restart residual is set to the one that the settling run showed, so that both sides start from the same phase. Its phase errors are measured with the same functions of model/measure.py, its limit-cycle period taken from its own run. The measured parameters are kept in the run folder as model/parameters.json. The agreement figures are given only where both sides settled and the transistor figure is above zero, because a percentage of zero means nothing.

## Running

```
signoff sim signoff/dufsarclock.toml loop --corner tt -j 1 --out build/sim/loop-tt
python3 benches/loop.py --substitute --corner ss
make loop-tt
make loop-behavioural
```

The standalone bench writes the models header for its corner and a .spiceinit with the sign-off tool's settings (ng_nomodcheck, ngbehavior=hsa) into every run folder. `--runs settling` or `--runs c` makes one run alone while developing, and `--plot FILE` draws the settling run.
