# Loop bench: register writes lost at ss

Seen: at ss the closed loop never locked. The waveforms showed a full acquisition from band 16 and fine 128 (bands 16, 8, 4, 2 and 1, ten cycles each) after the enable, where the bench had asked for preset tracking. The same deck at tt with the transient operating point forced did the same.

Cause: the register bus came from a d_source. At ss the operating point converges only through ngspice's fallback to a transient operating point, and the d_source events scheduled before it are lost, so the controller never saw the preset mode or the codes.

Fix: every bus bit is a PWL level entering the controller through the adc_bridge, as reset and enable do. The bench reads band and fine at the release of the DCO and fails, naming both codes, unless they equal the preset. The first write comes three reference cycles after reset because the controller's reset synchroniser holds reset for two more edges.
