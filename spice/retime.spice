.subckt retime vddl vss clk band_n4 band_n3 band_n2 band_n1 band_n0
+ fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+ band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0

* reference input
xclk_in_nfet clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 ff on the reference
xclk_in_pfet clk_n clk vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 ff on the reference
xclk_buffer_nfet clk_buffered clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clk_y's three units are its only load
xclk_buffer_pfet clk_buffered clk_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, clk_y's three units are its only load

* clock phases
* ck_n is driven by an inverter and ck through an always-on transmission gate from the same node,
* so that both phases of every flop move within a few picoseconds of each other
xclk_y_nfet clk_y clk_buffered vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3 $ drives ck_n's inverter and all of ck through the gate
xclk_y_pfet clk_y clk_buffered vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3 $ drives ck_n's inverter and all of ck through the gate
xck_n_nfet ck_n clk_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ sized with the gate below for equal phase delays
xck_n_pfet ck_n clk_y vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ sized with the gate below for equal phase delays
xck_pass_nfet ck vddl clk_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2 $ always on, matches the inverter's delay
xck_pass_pfet ck vss clk_y vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ always on, matches the inverter's delay

* flops, rising edge of clk
* the master follows the code while clk is low and the slave passes it at the rising edge;
* the master holds while clk is high and the slave while it is low, both dynamic for one
* 10 ns half period, and the output inverter is static
* the slave and output of a band flop are repeated in proportion to its load, so that every
* output leaves within a few picoseconds of the others

* band4
xband4_master_pdata band4_master_pstack band_n4 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 $ 12 units like the slave, which keeps the setup below zero
xband4_master_pclock band4_master ck_n band4_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 $ 12 units like the slave, which keeps the setup below zero
xband4_master_nclock band4_master ck band4_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 $ 12 units like the slave, which keeps the setup below zero
xband4_master_ndata band4_master_nstack band_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 $ 12 units like the slave, which keeps the setup below zero
xband4_slave_pdata band4_slave_pstack band4_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=12 m=12 $ sets clock to output with the inverter below
xband4_slave_pclock band4_slave ck band4_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=12 m=12 $ sets clock to output with the inverter below
xband4_slave_nclock band4_slave ck_n band4_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=12 m=12 $ sets clock to output with the inverter below
xband4_slave_ndata band4_slave_nstack band4_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=12 m=12 $ sets clock to output with the inverter below
xband4_out_nfet band4 band4_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=12 m=12 $ 12 units for 48 bank switches
xband4_out_pfet band4 band4_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=12 m=12 $ 12 units for 48 bank switches

* band3
xband3_master_pdata band3_master_pstack band_n3 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units like the slave, which keeps the setup below zero
xband3_master_pclock band3_master ck_n band3_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units like the slave, which keeps the setup below zero
xband3_master_nclock band3_master ck band3_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units like the slave, which keeps the setup below zero
xband3_master_ndata band3_master_nstack band_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 units like the slave, which keeps the setup below zero
xband3_slave_pdata band3_slave_pstack band3_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=8 m=8 $ sets clock to output with the inverter below
xband3_slave_pclock band3_slave ck band3_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=8 m=8 $ sets clock to output with the inverter below
xband3_slave_nclock band3_slave ck_n band3_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8 $ sets clock to output with the inverter below
xband3_slave_ndata band3_slave_nstack band3_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8 $ sets clock to output with the inverter below
xband3_out_nfet band3 band3_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8 $ 8 units for 24 bank switches
xband3_out_pfet band3 band3_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=8 m=8 $ 8 units for 24 bank switches

* band2
xband2_master_pdata band2_master_pstack band_n2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units like the slave, which keeps the setup below zero
xband2_master_pclock band2_master ck_n band2_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units like the slave, which keeps the setup below zero
xband2_master_nclock band2_master ck band2_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units like the slave, which keeps the setup below zero
xband2_master_ndata band2_master_nstack band_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 units like the slave, which keeps the setup below zero
xband2_slave_pdata band2_slave_pstack band2_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=4 m=4 $ sets clock to output with the inverter below
xband2_slave_pclock band2_slave ck band2_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=4 m=4 $ sets clock to output with the inverter below
xband2_slave_nclock band2_slave ck_n band2_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4 $ sets clock to output with the inverter below
xband2_slave_ndata band2_slave_nstack band2_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4 $ sets clock to output with the inverter below
xband2_out_nfet band2 band2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4 $ 4 units for 12 bank switches
xband2_out_pfet band2 band2_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=4 m=4 $ 4 units for 12 bank switches

* band1
xband1_master_pdata band1_master_pstack band_n1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband1_master_pclock band1_master ck_n band1_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband1_master_nclock band1_master ck band1_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband1_master_ndata band1_master_nstack band_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband1_slave_pdata band1_slave_pstack band1_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=2 m=2 $ sets clock to output with the inverter below
xband1_slave_pclock band1_slave ck band1_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=2 m=2 $ sets clock to output with the inverter below
xband1_slave_nclock band1_slave ck_n band1_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ sets clock to output with the inverter below
xband1_slave_ndata band1_slave_nstack band1_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ sets clock to output with the inverter below
xband1_out_nfet band1 band1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ 2 units for 6 bank switches
xband1_out_pfet band1 band1_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=2 m=2 $ 2 units for 6 bank switches

* band0
xband0_master_pdata band0_master_pstack band_n0 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband0_master_pclock band0_master ck_n band0_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband0_master_nclock band0_master ck band0_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband0_master_ndata band0_master_nstack band_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 units like the slave, which keeps the setup below zero
xband0_slave_pdata band0_slave_pstack band0_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=2 m=2 $ sets clock to output with the inverter below
xband0_slave_pclock band0_slave ck band0_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=2 m=2 $ sets clock to output with the inverter below
xband0_slave_nclock band0_slave ck_n band0_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ sets clock to output with the inverter below
xband0_slave_ndata band0_slave_nstack band0_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ sets clock to output with the inverter below
xband0_out_nfet band0 band0_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2 $ 2 units for 3 bank switches, with their wire
xband0_out_pfet band0 band0_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 mult=2 m=2 $ 2 units for 3 bank switches, with their wire

* fine7
xfine7_master_pdata fine7_master_pstack fine_n7 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine7_master_pclock fine7_master ck_n fine7_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine7_master_nclock fine7_master ck fine7_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine7_master_ndata fine7_master_nstack fine_n7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine7_slave_pdata fine7_slave_pstack fine7_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine7_slave_pclock fine7_slave ck fine7_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine7_slave_nclock fine7_slave ck_n fine7_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine7_slave_ndata fine7_slave_nstack fine7_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine7_out_nfet fine7 fine7_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fine pins carry about 3 ff, p at 1.4 um so rising and falling outputs leave together
xfine7_out_pfet fine7 fine7_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fine pins carry about 3 ff, p at 1.4 um so rising and falling outputs leave together

* fine6
xfine6_master_pdata fine6_master_pstack fine_n6 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine6_master_pclock fine6_master ck_n fine6_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine6_master_nclock fine6_master ck fine6_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine6_master_ndata fine6_master_nstack fine_n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine6_slave_pdata fine6_slave_pstack fine6_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine6_slave_pclock fine6_slave ck fine6_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine6_slave_nclock fine6_slave ck_n fine6_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine6_slave_ndata fine6_slave_nstack fine6_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine6_out_nfet fine6 fine6_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine6_out_pfet fine6 fine6_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine5
xfine5_master_pdata fine5_master_pstack fine_n5 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine5_master_pclock fine5_master ck_n fine5_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine5_master_nclock fine5_master ck fine5_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine5_master_ndata fine5_master_nstack fine_n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine5_slave_pdata fine5_slave_pstack fine5_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine5_slave_pclock fine5_slave ck fine5_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine5_slave_nclock fine5_slave ck_n fine5_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine5_slave_ndata fine5_slave_nstack fine5_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine5_out_nfet fine5 fine5_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine5_out_pfet fine5 fine5_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine4
xfine4_master_pdata fine4_master_pstack fine_n4 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine4_master_pclock fine4_master ck_n fine4_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine4_master_nclock fine4_master ck fine4_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine4_master_ndata fine4_master_nstack fine_n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine4_slave_pdata fine4_slave_pstack fine4_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine4_slave_pclock fine4_slave ck fine4_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine4_slave_nclock fine4_slave ck_n fine4_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine4_slave_ndata fine4_slave_nstack fine4_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine4_out_nfet fine4 fine4_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine4_out_pfet fine4 fine4_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine3
xfine3_master_pdata fine3_master_pstack fine_n3 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine3_master_pclock fine3_master ck_n fine3_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine3_master_nclock fine3_master ck fine3_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine3_master_ndata fine3_master_nstack fine_n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine3_slave_pdata fine3_slave_pstack fine3_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine3_slave_pclock fine3_slave ck fine3_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine3_slave_nclock fine3_slave ck_n fine3_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine3_slave_ndata fine3_slave_nstack fine3_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine3_out_nfet fine3 fine3_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine3_out_pfet fine3 fine3_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine2
xfine2_master_pdata fine2_master_pstack fine_n2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine2_master_pclock fine2_master ck_n fine2_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine2_master_nclock fine2_master ck fine2_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine2_master_ndata fine2_master_nstack fine_n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine2_slave_pdata fine2_slave_pstack fine2_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine2_slave_pclock fine2_slave ck fine2_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine2_slave_nclock fine2_slave ck_n fine2_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine2_slave_ndata fine2_slave_nstack fine2_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine2_out_nfet fine2 fine2_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine2_out_pfet fine2 fine2_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine1
xfine1_master_pdata fine1_master_pstack fine_n1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine1_master_pclock fine1_master ck_n fine1_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine1_master_nclock fine1_master ck fine1_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine1_master_ndata fine1_master_nstack fine_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine1_slave_pdata fine1_slave_pstack fine1_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine1_slave_pclock fine1_slave ck fine1_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine1_slave_nclock fine1_slave ck_n fine1_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine1_slave_ndata fine1_slave_nstack fine1_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine1_out_nfet fine1 fine1_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine1_out_pfet fine1 fine1_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* fine0
xfine0_master_pdata fine0_master_pstack fine_n0 vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine0_master_pclock fine0_master ck_n fine0_master_pstack vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine0_master_nclock fine0_master ck fine0_master_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine0_master_ndata fine0_master_nstack fine_n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it turns one slave unit
xfine0_slave_pdata fine0_slave_pstack fine0_master vddl vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine0_slave_pclock fine0_slave ck fine0_slave_pstack vddl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets clock to output with the inverter below
xfine0_slave_nclock fine0_slave ck_n fine0_slave_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine0_slave_ndata fine0_slave_nstack fine0_master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets clock to output with the inverter below
xfine0_out_nfet fine0 fine0_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as fine7
xfine0_out_pfet fine0 fine0_slave vddl vddl sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as fine7

* routes to the dco's pins, equal for every output
cw_band4 band4 vss 2f $ wire estimate
cw_band3 band3 vss 2f $ wire estimate
cw_band2 band2 vss 2f $ wire estimate
cw_band1 band1 vss 2f $ wire estimate
cw_band0 band0 vss 2f $ wire estimate
cw_fine7 fine7 vss 2f $ wire estimate
cw_fine6 fine6 vss 2f $ wire estimate
cw_fine5 fine5 vss 2f $ wire estimate
cw_fine4 fine4 vss 2f $ wire estimate
cw_fine3 fine3 vss 2f $ wire estimate
cw_fine2 fine2 vss 2f $ wire estimate
cw_fine1 fine1 vss 2f $ wire estimate
cw_fine0 fine0 vss 2f $ wire estimate

.ends retime
