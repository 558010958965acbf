# Counter: ripple too slow for the read

## Seen

At ss and 125 C, windows at 801.9 MHz read 0 instead of 128. The count was 127 when the gate closed, and the carry into bit 7 arrived 2.1 ns after the last counted edge, after the read at 2 ns.

## Cause

Each stage's next-stage clock sb was driven by a minimum inverter into about 8 fF (the next stage's clock devices, the q buffer, the keeper and the all-ones gate). Its rising edge took about 250 ps a stage at ss.

## Fix

The sb inverter is now 0.64 um and 1.26 um, and the output stage that drives it has a 0.84 um pfet and 0.64 um nfets. The same windows, and windows at 1.6031 GHz that end on the carry from 255 to 256, then read correctly 2 ns after the gate closes at ss and 125 C.

The static stages that later replaced stages 1 to 8 pass the ripple through q(k), an inverter of the same 0.64 um and 1.26 um, and a copy counting from 240 across the carry into bit 8 read correctly 2 ns after its gate closed at ss and 125 C up to 1.66 GHz.
