* oscillator with a varactor gate that no resistor biases
.subckt osc outp outn vtune ibias vdd vss
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xsink tail ibias vss vss sky130_fd_pr__nfet_01v8 w=500 l=1
xcap outp ga sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xva ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
.ends osc
