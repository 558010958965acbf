.subckt buffer vdd vss in out

* input stage
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeps the dco load near 3 ff
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 2.4 times the nfet for equal edges

* taper
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2 $ fanout about 2.5
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2 $ fanout about 2.5
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2 $ fanout about 2.5
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2 $ fanout about 2.5
cw_n3 n3 vss 2f $ wire estimate

* clock root driver
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5 $ edges near 70 ps into 150 ff
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=5 m=5 $ edges near 70 ps into 150 ff

.ends buffer
