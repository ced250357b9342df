* oscillator whose filtered tail gate reaches no input
.subckt osc outp outn vtune ibias_in vdd vss
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xdiode ibias_in ibias_in vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xsink tail gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1
xcgate gate ibias_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xshort gate rest ibias_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends osc
