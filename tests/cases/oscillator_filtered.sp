* oscillator with a filtered tail gate and two varactor levels
.subckt osc outp outn vtune ibias_in vdd vss
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.18
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18
xdiode ibias_in ibias_in vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
xsink tail gate vss vss sky130_fd_pr__nfet_01v8 w=500 l=1
* filter in two pieces, with a short across it
xr1 ibias_in middle vss sky130_fd_pr__res_high_po w=0.35 l=2000
xr2 middle gate vss sky130_fd_pr__res_high_po w=0.35 l=2000
xshort gate rest ibias_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
* level stack from the filtered gate
xcopy pbias gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2
xsource high pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2
xhigh high high low vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
xlow low low vss vss sky130_fd_pr__nfet_01v8 w=6 l=1
* varactors behind coupling capacitors
xcap outp ga sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcan outn gb sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrga ga low vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrgb gb high vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xva ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
xvb gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
cw_tail tail vss 5f
.ends osc
