.subckt dco vdd vss run ibias band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out

* current reference
xmn_in ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60 $ 60 units share 20 uA, 333 nA each
xr_ref ibias vref vss sky130_fd_pr__res_xhigh_po_0p35 l=9 $ about 50 kohm into the array's 90 pF of gates, so the bias block's and the diode's noise stops near 35 kHz
xmn_fix fix vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1050 m=1050 $ 1050 units against the dac's 255 put the lsb near 0.06% and the fine span near 4 band steps
xmn_fixcas vbp vcas fix vss sky130_fd_pr__nfet_01v8 w=183.75 l=0.5 nf=20 ad=26.6437 as=29.3081 pd=97.675 ps=107.442 $ same current density as the dac cascodes
xmp_sum vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.875 l=0.5 nf=7 ad=3.625 as=3.625 pd=14.82 ps=14.82 $ 7 of a source's 16 fingers
xmp_copy vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.04 l=0.5 nf=8 ad=2.4708 as=3.0885 pd=10.84 ps=13.55 $ the share of the sinks' current that no band switches off
xmn_copy vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=2 nf=12 ad=7.308 as=8.526 pd=28.68 ps=33.46 $ l=2 for flicker, since its noise reaches all three sinks at once

* band share of the sinks' current
* each band bit cuts a binary share of the copy, so the sinks slow the low bands in steps
* that grow with the band while the bank's steps shrink, and the band step stays near 4%
xmp_share0 share0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.03 l=0.5 ad=0.2987 as=0.2987 pd=1.61 ps=1.61 $ a little under half a finger of the copy's 2.13 um, trimmed so that bit 0 steps like half of bit 1 at the top bands
xmp_bandsw0 vbn band0 share0 vdd sky130_fd_pr__pfet_01v8 w=2.13 l=0.15 ad=0.6177 as=0.6177 pd=2.71 ps=2.71 $ about twice its share, off while the band bit is high
xmp_share1 share1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.13 l=0.5 ad=0.6177 as=0.6177 pd=2.71 ps=2.71 $ 2 half fingers
xmp_bandsw1 vbn band1 share1 vdd sky130_fd_pr__pfet_01v8 w=4.26 l=0.15 ad=1.2354 as=1.2354 pd=4.84 ps=4.84 $ twice its share, off while the band bit is high
xmp_share2 share2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.26 l=0.5 nf=2 ad=0.6177 as=1.2354 pd=2.71 ps=5.42 $ 4 half fingers
xmp_bandsw2 vbn band2 share2 vdd sky130_fd_pr__pfet_01v8 w=8.52 l=0.15 nf=2 ad=1.2354 as=2.4708 pd=4.84 ps=9.68 $ twice its share, off while the band bit is high
xmp_share3 share3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.52 l=0.5 nf=4 ad=1.2354 as=1.8531 pd=5.42 ps=8.13 $ 8 half fingers
xmp_bandsw3 vbn band3 share3 vdd sky130_fd_pr__pfet_01v8 w=17.04 l=0.15 nf=4 ad=2.4708 as=3.7062 pd=9.68 ps=14.52 $ twice its share, off while the band bit is high
xmp_share4 share4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.04 l=0.5 nf=8 ad=2.4708 as=3.0885 pd=10.84 ps=13.55 $ 16 half fingers
xmp_bandsw4 vbn band4 share4 vdd sky130_fd_pr__pfet_01v8 w=34.08 l=0.15 nf=8 ad=4.9416 as=6.177 pd=19.36 ps=24.2 $ twice its share, off while the band bit is high

* cascode bias
xmn_cbref cbp vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=10 m=10 $ 10 units, 3.3 uA for the cascode bias
xmp_cb cbp cbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, any size
xmp_cbcopy vcasd cbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy
xmn_casb vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, vcas near 1.05 V
xr_vcas vcasd vcas vss sky130_fd_pr__res_xhigh_po_0p35 l=70 $ about 400 kohm with the cap puts the pole near 200 kHz, because the small diodes' flicker led at 1 MHz
xc_vcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ filter cap, and no dc load on the cascode gates

* fine dac
* each bit is cascoded so that its switched node is small, because the array's drain
* capacitance swinging between vbp and the dump level kicked vbp on every code change.
* the dump diode keeps that swing small too, and each dummy takes back on vbp the gate
* charge of its steering switch. the steering gates take the fine pins directly.
xmp_dump dump dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ near vbp for the dumped current at mid code
xmn_dac7 src7 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=128 m=128 $ 128 units, binary weight; l=16 holds a unit's spread near 1.5%, so the 127 to 128 step stays positive
xmn_cas7 dac7 vcas src7 vss sky130_fd_pr__nfet_01v8 w=22.4 l=0.5 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96 $ 8 units to 1.4 um, l=0.5 so that a cascode's threshold spread cannot starve its units
xmn_steer7 vbp fine7 dac7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, carries 46 uA at tt and 40 uA at ss
xmn_dump7 dump off7 dac7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as its steering twin
xmn_dummy7 vbp off7 vbp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the steering switch, cancels its gate charge on vbp
xmn_dac6 src6 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 $ 64 units, binary weight
xmn_cas6 dac6 vcas src6 vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56 $ 8 units to 1.4 um
xmn_steer6 vbp fine6 dac6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries 23 uA at tt and 20 uA at ss
xmn_dump6 dump off6 dac6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy6 vbp off6 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac5 src5 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 $ 32 units, binary weight
xmn_cas5 dac5 vcas src5 vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 8 units to 1.4 um
xmn_steer5 vbp fine5 dac5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump5 dump off5 dac5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy5 vbp off5 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac4 src4 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 $ 16 units, binary weight
xmn_cas4 dac4 vcas src4 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 8 units to 1.4 um
xmn_steer4 vbp fine4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump4 dump off4 dac4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy4 vbp off4 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac3 src3 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 $ 8 units, binary weight
xmn_cas3 dac3 vcas src3 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 8 units to 1.4 um
xmn_steer3 vbp fine3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump3 dump off3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy3 vbp off3 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac2 src2 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 $ 4 units, binary weight
xmn_cas2 dac2 vcas src2 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as bit 3, for its matching
xmn_steer2 vbp fine2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump2 dump off2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy2 vbp off2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac1 src1 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 $ 2 units, binary weight
xmn_cas1 dac1 vcas src1 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as bit 3, for its matching
xmn_steer1 vbp fine1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump1 dump off1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy1 vbp off1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp
xmn_dac0 src0 vref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit, binary weight
xmn_cas0 dac0 vcas src0 vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as bit 3, for its matching
xmn_steer0 vbp fine0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, at most 17 uA
xmn_dump0 dump off0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as its steering twin
xmn_dummy0 vbp off0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the steering switch, cancels its gate charge on vbp

* steering drive
xmp_off7 off7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off7 off7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off6 off6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off6 off6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off5 off5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off5 off5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off4 off4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off4 off4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off3 off3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off3 off3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off2 off2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off2 off2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off1 off1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off1 off1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy
xmp_off0 off0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, drives the dump switch and the dummy
xmn_off0 off0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives the dump switch and the dummy

* stage 1
xmp_src1 up1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47 $ wide for a low vsg, which leaves the dac's cascodes their headroom
xmp_core1 n1 n3 up1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ strong switch, high vt cuts crowbar current
xmn_core1 n1 n3 dn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.8667 pd=21.74 ps=28.9867 $ strong switch, delay set by the sink
xmn_sink1 dn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=12 ad=2.61 as=3.045 pd=12.48 ps=14.56 $ half the old width for a higher overdrive and less thermal noise, the copy halved with it
xc1_4 n1 cb1_4 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 mult=5 m=5 $ bit 4 spread over the three nodes, 2 um being the least mim
xmn_band1_4 cb1_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ one a unit
xc1_3 n1 cb1_3 sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21 mult=3 m=3 $ bit 3, spread as bit 4
xmn_band1_3 cb1_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=3 m=3 $ one a unit
xc1_2 n1 cb1_2 sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31 $ bit 2, spread as bit 4
xmn_band1_2 cb1_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one a unit
xc1_1 n1 cb1_1 sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22 $ bit 1 on the first two nodes, trimmed for its extracted wiring
xmn_band1_1 cb1_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one a unit

* stage 2
xmp_src2 up2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47 $ wide for a low vsg, which leaves the dac's cascodes their headroom
xmp_core2 n2 n1 up2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ strong switch, high vt cuts crowbar current
xmn_core2 n2 n1 dn2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.8667 pd=21.74 ps=28.9867 $ strong switch, delay set by the sink
xmn_sink2 dn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=12 ad=2.61 as=3.045 pd=12.48 ps=14.56 $ half the old width for a higher overdrive and less thermal noise, the copy halved with it
xc2_4 n2 cb2_4 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 mult=5 m=5 $ bit 4 spread over the three nodes, 2 um being the least mim
xmn_band2_4 cb2_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=5 m=5 $ one a unit
xc2_3 n2 cb2_3 sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21 mult=3 m=3 $ bit 3, spread as bit 4
xmn_band2_3 cb2_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=3 m=3 $ one a unit
xc2_2 n2 cb2_2 sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31 mult=2 m=2 $ bit 2, spread as bit 4
xmn_band2_2 cb2_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ one a unit
xc2_1 n2 cb2_1 sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22 $ bit 1 on the first two nodes, trimmed for its extracted wiring
xmn_band2_1 cb2_1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one a unit

* stage 3, nand with run
xmp_src3 up3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=16 ad=7.25 as=8.156 pd=54.64 ps=61.47 $ wide for a low vsg, which leaves the dac's cascodes their headroom
xmp_core3 n3 n2 up3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48 $ strong switch, high vt cuts crowbar current
xmp_run n3 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds n3 high when stopped
xmn_core3 n3 n2 x3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=14 ad=5.8 as=6.6286 pd=44.06 ps=50.3543 $ twice stage 1, two in series
xmn_run x3 run dn3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=14 ad=5.8 as=6.6286 pd=44.06 ps=50.3543 $ twice stage 1, two in series
xmn_sink3 dn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=12 ad=2.61 as=3.045 pd=12.48 ps=14.56 $ half the old width for a higher overdrive and less thermal noise, the copy halved with it
xc3_4 n3 cb3_4 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24 mult=6 m=6 $ bit 4 spread over the three nodes, 2 um being the least mim
xmn_band3_4 cb3_4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=6 m=6 $ one a unit
xc3_3 n3 cb3_3 sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21 mult=2 m=2 $ bit 3, spread as bit 4
xmn_band3_3 cb3_3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ one a unit
xc3_2 n3 cb3_2 sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31 $ bit 2, spread as bit 4
xmn_band3_2 cb3_2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one a unit
xc3_0 n3 cb3_0 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ bit 0 on n3 alone, larger for its own wiring share
xmn_band3_0 cb3_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one a unit

* output buffer, three stages so that out is low when stopped
xmp_buf1 buf1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, light load on the ring
xmn_buf1 buf1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, light load on the ring
xmp_buf2 buf2 buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper of two
xmn_buf2 buf2 buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper of two
xmp_buf3 out buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 40 fF of clock inputs
xmn_buf3 out buf2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF of clock inputs
.ends dco
