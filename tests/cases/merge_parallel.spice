* parallel devices for the merge
.subckt cell a b g vdd vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=0.42 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.42 l=0.15 M=2
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X5 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X6 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X7 b a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X8 a
+ b sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X9 vdd a vss sky130_fd_pr__res_high_po w=0.35 l=2
X10 vdd a vss sky130_fd_pr__res_high_po w=0.35 l=2
C1 a b 1e-15
.ends cell
