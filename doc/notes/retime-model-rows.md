# Loop model: ramp and jitter rows worse with the retiming latency

Seen: on the same saved tt parameters (``tests/cases/model_tt.json``, ``python3 benches/model.py --parameters``), the model rows before and after the plant took band and fine at the retiming edge were:

| Figure | Codes at the rising edge | Codes at the retiming edge |
|---|---|---|
| cold_lock_cycles | 118 | 118 |
| relock_cycles | 54 | 54 |
| ramp_phase_error_ns | 4.57 | 9.99 |
| ramp_cycle_slips | 0 | 758 |
| ramp_lock_drops | 0 | 36 |
| bandwidth_mhz (peaking) | 4.14 (20.5 dB) | 3.13 (23.0 dB) |
| rj_ps (estimate) | 28.8 | 41.0 |
| code swing in lock at 27 C | 17 | 21 |

Three ramps of the second run held no handover (the first at N 14, -40 to 125 C), so the bench's ramp row fails on that as well.

Cause: the codes reach the DCO 0.475 of a period later, and the filter taps were chosen for a latency of one period. The limit cycle grows, the rms phase error at the detector rises from 403 to 680 ps, the bang-bang gain falls with it, and the ramps slip.

Fix: the cell is kept out of the loop. The top level drives the DCO's pins from the controller's inverters again, and the plant's code delay is zero. Before the cell goes in, either the taps are chosen again on the loop with its real latency, or the flops are clocked by an edge closer to the controller's, such as the rising edge delayed by a few nanoseconds, which keeps the codes settled and adds about a tenth of a period instead of a half.

Study: the model on the saved tt parameters (``python3 benches/model.py --parameters tests/cases/model_tt.json``), with the plant's code delay set in a scratch script and the linearised loop's latency set to match. The delay is counted from the sampling flop's reference edge, which lies about 0.85 ns after the ref pin at tt, so flops on the rising reference edge delayed by d at the ref pin, with their 0.36 ns of clock to output, give a code delay of about d - 0.5 ns. The 9.5 ns column is the run in the table above. Each run took 255 to 287 s of CPU.

| Code delay (ns) | 0 | 2 | 3 | 4 | 5 | 9.5 |
|---|---|---|---|---|---|---|
| Latency (periods) | 1 | 1.1 | 1.15 | 1.2 | 1.25 | 1.475 |
| cold_lock_cycles | 118 | 118 | 118 | 118 | 118 | 118 |
| relock_cycles | 54 | 54 | 54 | 54 | 54 | 54 |
| ramp_phase_error_ns | 4.57 | 3.40 | 3.37 | 3.31 | 9.77 | 9.99 |
| ramp_cycle_slips | 0 | 0 | 0 | 0 | 19 | 758 |
| ramp_lock_drops | 0 | 0 | 0 | 0 | 1 | 36 |
| bandwidth_mhz (peaking dB) | 4.14 (20.5) | 3.93 (21.2) | 3.88 (22.2) | 3.83 (23.5) | 3.66 (22.7) | 3.13 (23.0) |
| rj_ps (estimate) | 28.8 | 31.1 | 33.2 | 35.9 | 35.8 | 41.0 |
| code swing in lock at 27 C | 17 | 17 | 19 | 19 | 19 | 21 |
| model CPU (s) | 241 | 287 | 264 | 255 | 286 | not recorded |

Every ramp held a handover at delays of 0 to 5 ns. Up to 4 ns the ramps keep no slip and no lock drop, and their worst peak error is no larger than at zero delay. At 5 ns the ramps slip again. The bandwidth falls and the random jitter rises steadily with the delay, by 7.1 ps at 4 ns, and rj_ps and ramp_phase_error_ns are over their limits on these parameters at every delay. Flops on the rising reference edge delayed by about 3 ns at the ref pin (a code delay near 2.5 ns) would keep the ramp rows at tt with some margin to the 5 ns cliff, at a cost of about 3 ps of random jitter. The delay line's spread over the corners has to stay inside that margin, and the study was run at tt only.

Follow-up: the cell now takes the rising reference edge through an RC delay line, with a code delay of 2.97 ns at the cell's clock pin at tt (a plant code delay of about 2.1 ns). The figures per corner are in the retiming flops manual, section Bench. The cell is still out of the loop.

Later: the delay line was dropped. The cell takes the controller's next codes on the undelayed rising edge and puts them on the DCO's pins 0.3 to 0.5 ns after the ref pin, before the detector's replica edge, so the plant's code delay stays zero (note on the retiming flops on the undelayed edge).
