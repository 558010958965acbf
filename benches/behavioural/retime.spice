.subckt retime vddl vss clk band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
ain [clk band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0]
+ [dclk dband_n4 dband_n3 dband_n2 dband_n1 dband_n0 dfine_n7 dfine_n6 dfine_n5 dfine_n4 dfine_n3 dfine_n2 dfine_n1 dfine_n0] to_digital

* one flop a bit, the inverted output restoring the code
aband4 dband_n4 dclk null null null dband4 flop
aband3 dband_n3 dclk null null null dband3 flop
aband2 dband_n2 dclk null null null dband2 flop
aband1 dband_n1 dclk null null null dband1 flop
aband0 dband_n0 dclk null null null dband0 flop
afine7 dfine_n7 dclk null null null dfine7 flop
afine6 dfine_n6 dclk null null null dfine6 flop
afine5 dfine_n5 dclk null null null dfine5 flop
afine4 dfine_n4 dclk null null null dfine4 flop
afine3 dfine_n3 dclk null null null dfine3 flop
afine2 dfine_n2 dclk null null null dfine2 flop
afine1 dfine_n1 dclk null null null dfine1 flop
afine0 dfine_n0 dclk null null null dfine0 flop

aout [dband4 dband3 dband2 dband1 dband0 dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0]
+ [band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] to_analog
* the transistor cell's code delay at tt
.model flop d_dff(clk_delay=0.4n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends retime
