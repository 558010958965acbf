dufsarclock controller in d_cosim, preset-tracking start

* run from build/cosim, where make cosim leaves the library
.model logic_in adc_bridge in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p
.model controller d_cosim simulation="./dufsarclock_cosim.so" delay=300p
.model bus d_source input_file="../../tests/rtl/cosim_demo_bus.txt"

* reference, reset, enable, a sign that is late for four cycles and early for four
vref ref 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
vrst rst 0 pwl(0 0 55n 0 55.1n 1.8)
ven en 0 pwl(0 0 250n 0 250.1n 1.8)
vlate late 0 pulse(0 1.8 355n 100p 100p 79.9n 160n)
vlow low 0 0
vhigh high 0 1.8
abridge [ref rst en late low high] [d_ref d_rst d_en d_late d_low d_high] logic_in
abus [w a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] bus

* loop_in: clk_ref rst_n enable standby n_ratio[5:0] count[8:0] bb_late
* bus_in: reg_write reg_addr[3:0] reg_wdata[15:0]
* loop_out: band[4:0] fine[7:0] n_div[5:0] dco_run count_gate count_clear
* status_out: lock error reg_rdata[15:0]
actrl [d_ref d_rst d_en d_low
+      d_low d_low d_high d_high d_low d_low
+      d_low d_low d_low d_low d_low d_low d_low d_low d_low d_late
+      w a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+     [b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 n5 n4 n3 n2 n1 n0 run gate clear
+      lock err r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] controller

* band and fine are next codes, taken by the retiming flops at the rising edge
ab4_retime b4 d_ref null null b4_retimed null retime_flop
ab3_retime b3 d_ref null null b3_retimed null retime_flop
ab2_retime b2 d_ref null null b2_retimed null retime_flop
ab1_retime b1 d_ref null null b1_retimed null retime_flop
ab0_retime b0 d_ref null null b0_retimed null retime_flop
af7_retime f7 d_ref null null f7_retimed null retime_flop
af6_retime f6 d_ref null null f6_retimed null retime_flop
af5_retime f5 d_ref null null f5_retimed null retime_flop
af4_retime f4 d_ref null null f4_retimed null retime_flop
af3_retime f3 d_ref null null f3_retimed null retime_flop
af2_retime f2 d_ref null null f2_retimed null retime_flop
af1_retime f1 d_ref null null f1_retimed null retime_flop
af0_retime f0 d_ref null null f0_retimed null retime_flop
.model retime_flop d_dff clk_delay=400p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

aout [b4_retimed b3_retimed b2_retimed b1_retimed b0_retimed f7_retimed f6_retimed f5_retimed f4_retimed f3_retimed f2_retimed f1_retimed f0_retimed n5 n4 n3 n2 n1 n0 run r3 r2 r1 r0]
+    [vb4 vb3 vb2 vb1 vb0 vf7 vf6 vf5 vf4 vf3 vf2 vf1 vf0 vn5 vn4 vn3 vn2 vn1 vn0 vrun vr3 vr2 vr1 vr0] logic_out

.control
set num_threads=1
tran 1n 1.2u
let band = (16*v(vb4) + 8*v(vb3) + 4*v(vb2) + 2*v(vb1) + v(vb0)) / 1.8
let fine = (128*v(vf7) + 64*v(vf6) + 32*v(vf5) + 16*v(vf4) + 8*v(vf3) + 4*v(vf2) + 2*v(vf1) + v(vf0)) / 1.8
let ndiv = (32*v(vn5) + 16*v(vn4) + 8*v(vn3) + 4*v(vn2) + 2*v(vn1) + v(vn0)) / 1.8
let state = (8*v(vr3) + 4*v(vr2) + 2*v(vr1) + v(vr0)) / 1.8
meas tran band_preset find band at=300n
meas tran fine_preset find fine at=300n
meas tran ratio_loaded find ndiv at=300n
meas tran state_tracking find state at=600n
meas tran fine_highest max fine from=400n to=1.2u
meas tran fine_lowest min fine from=400n to=1.2u
echo cosim demo: band $&band_preset fine $&fine_preset n_div $&ratio_loaded state $&state_tracking fine $&fine_lowest to $&fine_highest
.endc
.end
