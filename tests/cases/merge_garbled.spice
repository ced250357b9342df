* garbled netlist
.subckt cell a b g vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=zero ps=3 w=0.42 l=0.15
.ends cell
