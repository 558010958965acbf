# DCO: frequency not set by the starving current

With core devices at 0.3 um and the sinks fed 1.6 times the source current, the frequency rose only as the 0.5 power of the bias current at band 0. The fine LSB was then 30% smaller at band 0 than at band 31, and at ss and 125 C it fell by a further quarter, so the fine span dropped below three band steps there.

The sink current was triangular rather than flat: the pull-down was limited by the core nfet following its slow input ramp, not by the sink. The core switches were too weak for the starving current they had to pass.

The core switches are now minimum length (nfet 20 um, pfet 30 um, the NAND's series pair 40 um) and the sinks are sized for the same current as the sources. Both currents now have a flat top during each edge (about 0.57 mA up and 0.70 mA down at band 4, fine 128), the fine LSB varies by 11% from band 0 to band 31, and the least fine span at ss and 125 C is 3.3 band steps. The core pfet is a regular-threshold device, so that the core pair conducts together over a narrower input range and draws less crowbar current. Flicker noise is left to the sources and sinks, which stay at 0.5 um.
