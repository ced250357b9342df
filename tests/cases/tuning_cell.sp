* small oscillator cell for the device parser

.subckt cell outp outn tail vdd vss vt
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5
xmthick bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
xvar outp vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=4
xcap outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xres bias vdd vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends cell
