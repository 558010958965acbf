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
