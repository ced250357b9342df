* small hierarchy with a known transistor count
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv

.subckt chain a y vdd vss
x1 a m1 vdd vss inv
x2 m1 m2 vdd vss inv
x3 m2 y vdd vss
+ inv
* a capacitor and a resistor are not transistors
xc y vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr m1 y vss sky130_fd_pr__res_high_po w=1.41 l=10
cw_y y vss 2f ; wire
.ends chain

.subckt top a y vdd vss
xchain a b vdd vss chain
xlast b y vdd vss inv
m1 y a vss vss plainmodel w=1u l=1u
.ends top
