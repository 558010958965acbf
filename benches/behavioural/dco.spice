.subckt dco vdd vss run ibias band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out
.param f_fast=1.44 band_step=0.10 fine_lsb=0.0012
rload ibias vss 30k

* code to frequency in GHz
bband band vss v = (v(band4)>0.9?16:0) + (v(band3)>0.9?8:0) + (v(band2)>0.9?4:0) + (v(band1)>0.9?2:0) + (v(band0)>0.9?1:0)
bfine fine vss v = (v(fine7)>0.9?128:0) + (v(fine6)>0.9?64:0) + (v(fine5)>0.9?32:0) + (v(fine4)>0.9?16:0)
+ + (v(fine3)>0.9?8:0) + (v(fine2)>0.9?4:0) + (v(fine1)>0.9?2:0) + (v(fine0)>0.9?1:0)
bfrequency frequency vss v = f_fast / (1 + band_step*v(band)) * (1 + fine_lsb*(v(fine) - 128))

* phase as a unit vector (x, y), parked at -30 degrees while stopped
cx x vss 1n
cy y vss 1n
bx vss x i = v(run) > 0.9 ? 6.2832*v(frequency)*(-v(y) + 0.02*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) : 10*(0.866 - v(x))
by vss y i = v(run) > 0.9 ? 6.2832*v(frequency)*(v(x) + 0.02*(1 - v(x)*v(x) - v(y)*v(y))*v(y)) : 10*(-0.5 - v(y))
bout out vss v = 0.9 + 0.9*tanh(20*v(y))
.ic v(x)=0.866 v(y)=-0.5
.ends dco
