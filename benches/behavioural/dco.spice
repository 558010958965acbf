.subckt dco vdd vss run ibias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out
.param f_fast=1.44 band_step=0.10 fine_lsb=0.0012
rload ibias vss 30k

* code to frequency in GHz
bband band vss v = (v(band4)>0.9?16:0) + (v(band3)>0.9?8:0) + (v(band2)>0.9?4:0) + (v(band1)>0.9?2:0) + (v(band0)>0.9?1:0)
bfine fine vss v = (v(fine7)>0.9?128:0) + (v(fine6)>0.9?64:0) + (v(fine5)>0.9?32:0) + (v(fine4)>0.9?16:0)
+ + (v(fine3)>0.9?8:0) + (v(fine2)>0.9?4:0) + (v(fine1)>0.9?2:0) + (v(fine0)>0.9?1:0)
bfrequency frequency vss v = f_fast / (1 + band_step*v(band)) * (1 + fine_lsb*(v(fine) - 128))

* phase in cycles, integrated from the frequency, so that trap adds no frequency error
* (a quadrature pair ran about 0.1% slow at 50 steps a cycle); while stopped it is
* parked 30 degrees before the next rising edge
cphase phase vss 1n
bphase vss phase i = v(run) > 0.9 ? v(frequency) : 10*(floor(v(phase) + 0.5833) - 0.0833 - v(phase))
bout out vss v = 0.9 + 0.9*tanh(20*sin(6.2832*v(phase)))
.ic v(phase)=-0.0833
.ends dco
