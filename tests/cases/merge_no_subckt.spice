* netlist with no subcircuit
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=3 w=0.42 l=0.15
