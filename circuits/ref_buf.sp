* Reference receiver
* ad/as = 0.29 W, pd/ps = 2 (W + 0.29)

.subckt ref_buf ref_in clk_ref vdd vss

* input stage, small to keep the 50 ohm line lightly loaded
* p/n of 2 puts the threshold near vdd/2 for an even duty
xmp1 n1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 n1 ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taper of about 2.5 a stage into 50 fF
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, 30 fF of logic, the detector's ref input and the route
xmp4 clk_ref n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 clk_ref n3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, 0.1 fF/um
* pad route to the receiver, about 50 um
cw_ref_in ref_in vss 5f
* clk_ref to the detector and the logic, about 100 um
cw_clk_ref clk_ref vss 10f

.ends ref_buf
