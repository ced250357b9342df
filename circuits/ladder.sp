* Window ladder
.subckt ladder code0 code1 code2 code3 code4 code5 code6 code7 code8 vrefp vrefn vdd vss

* drive the legs
* Two inverters a bit, the first for the vrefn leg and the second for the vrefp leg. The leg
* current flows through them, so 2/0.15 and 8/0.15 give 390 and 405 ohm, which the leg
* resistors absorb. The part that moves with the corner shifts the mid-scale step by about
* 0.05 LSB.
xdn0 code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp0 code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn0 code0t code0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp0 code0t code0b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn1 code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1 code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn1 code1t code1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp1 code1t code1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn2 code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp2 code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn2 code2t code2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp2 code2t code2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn3 code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp3 code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn3 code3t code3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp3 code3t code3b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4 code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp4 code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn4 code4t code4b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp4 code4t code4b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn5 code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp5 code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn5 code5t code5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp5 code5t code5b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn6 code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp6 code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn6 code6t code6b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp6 code6t code6b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn7 code7b code7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp7 code7b code7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn7 code7t code7b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp7 code7t code7b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn8 code8b code8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp8 code8b code8 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn8 code8t code8b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp8 code8t code8b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vrefp R-2R, tap k
* R = 150 kOhm and 2R = 300 kOhm in 0.69 um poly. Each leg is short by the driver's 400 ohm,
* so leg and termination match.
xpterm vss p0 vss sky130_fd_pr__res_high_po w=0.69 l=633.94
xpleg0 code0t p0 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser0 p0 p1 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg1 code1t p1 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser1 p1 p2 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg2 code2t p2 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser2 p2 p3 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg3 code3t p3 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser3 p3 p4 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg4 code4t p4 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser4 p4 p5 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg5 code5t p5 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser5 p5 p6 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg6 code6t p6 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser6 p6 p7 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg7 code7t p7 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xpser7 p7 vrefp vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xpleg8 code8t vrefp vss sky130_fd_pr__res_high_po w=0.69 l=633.09

* vrefp window
* 2/3 of R to each rail scales the R-2R output by 1/4 about vdd/2, so the tap spans
* 0.375 to 0.625 vdd with a source impedance of R/4.
xpup vdd vrefp vss sky130_fd_pr__res_high_po w=0.69 l=210.57
xpdown vrefp vss vss sky130_fd_pr__res_high_po w=0.69 l=210.57

* vrefn R-2R, tap 511 - k
xnterm vss n0 vss sky130_fd_pr__res_high_po w=0.69 l=633.94
xnleg0 code0b n0 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser0 n0 n1 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg1 code1b n1 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser1 n1 n2 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg2 code2b n2 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser2 n2 n3 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg3 code3b n3 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser3 n3 n4 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg4 code4b n4 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser4 n4 n5 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg5 code5b n5 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser5 n5 n6 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg6 code6b n6 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser6 n6 n7 vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg7 code7b n7 vss sky130_fd_pr__res_high_po w=0.69 l=633.09
xnser7 n7 vrefn vss sky130_fd_pr__res_high_po w=0.69 l=316.41
xnleg8 code8b vrefn vss sky130_fd_pr__res_high_po w=0.69 l=633.09

* vrefn window
xnup vdd vrefn vss sky130_fd_pr__res_high_po w=0.69 l=210.57
xndown vrefn vss vss sky130_fd_pr__res_high_po w=0.69 l=210.57

* wire loads, 100 um routes to the comparator
cw_vrefp vrefp vss 10f
cw_vrefn vrefn vss 10f
.ends ladder
