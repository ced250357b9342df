* oscillator whose tail gate is its bias input
.subckt osc outp outn vtune ibias vdd vss
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xsink tail ibias vss vss sky130_fd_pr__nfet_01v8 w=500 l=1
xlow low low vss vss sky130_fd_pr__nfet_01v8 w=6 l=1
xrl low vdd vss sky130_fd_pr__res_high_po w=0.35 l=100
xrga ga low vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrgb gb low vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xva ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
xvb gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
.ends osc
