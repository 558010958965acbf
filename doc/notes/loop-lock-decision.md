# Loop bench: lock decision blind to frequency error and slips

Seen: the settling run was judged locked on the controller's lock flag and a 1 ns band over the last 16 phase errors. A phase error that sweeps across that band in 16 cycles passes it, which is about 0.6% of frequency error, 4 to 5 fine LSBs. The phase error pairs each feedback edge with its nearest reference edge, so a missing or extra feedback edge leaves no trace in it.

Cause: the band was sized for the limit cycle's swing, and nothing looked at the mean frequency or counted edges.

Fix: the frequency error is the slope of a least-squares line through the phase error averaged over one limit-cycle period, over the whole interval from the settling time (or from the flag's first rise where that is later or the run never settles) to the end, at least two periods, in fine LSBs at the lock code of the fitted law, and it must be under 0.1 LSB. The whole settled interval is used because the limit cycle wanders between modes of different amplitude. Run B of `python3 benches/loop.py --substitute --corner tt --c-window 4` at 25c89e0 (schematic DCO, outside the sign-off tool) read -0.39 LSB over its last two periods and -0.012 LSB over its 93 cycles of lock. At ss (signoff sim at 2b79fb1, extracted DCO) the flag rose 23 cycles after the release while the averaged phase error rang until 66 cycles, and judged from the flag run B read -0.13 LSB. Run B now lasts 192 cycles, so that over 100 cycles follow the settling time. Feedback and reference edges are counted between midpoints of reference periods from the flag's first rise to the end, and they must be equal. A check that cannot be made fails the lock. Tests on synthetic waveforms cover a clean lock, 4 LSB of frequency error either way, one missing and one extra edge, and missing input.
