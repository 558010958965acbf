# Handover table short at ss

Seen: at ss, with the band-step table generated from DCO runs at tt, the learned scale ended between 1.08 and 1.28 in the model bench's ramps. In the ramps from 125 C down to -40 C the peak phase error reached 1.7 to 9.9 ns against the specification's 3 ns, and at N 15 the loop slipped 27 cycles and dropped lock once. tt and ff hold the row (1.19 and 1.16 ns).

Cause: at ss the band step is 8 to 28% longer in fine LSBs than the table's entries (the fine LSB at 800 MHz, for one, is 0.10% at ss and 125 C against 0.13% at tt and 27 C), so the first handover, made before any scale is learned, is short. A short step adds to the integral's offset at the handover, and the integral then needs tens of cycles at one LSB a cycle to recover the frequency.

Fix: not in the model. The table in rtl/band_steps.svh must hold steps that are never short at any corner (the longest over the corners, since a long step cancels the offset instead of adding to it), or the first handover must use a scale learned from the SAR.
