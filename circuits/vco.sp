* LC oscillator, 1.6 GHz

.subckt vco outp outn vtune band0 band1 band2 band3 ibias vdd vss

* cross-coupled NMOS
* Low-threshold and 90 um, so that the pair leaves the tail headroom at 1.7 mA a side
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58

* cross-coupled PMOS
* Regular threshold puts the tank near 0.92 V at rest. 200 um keeps gm near 9 mS at ss.
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 ad=58 as=58 pd=400.58 ps=400.58

* tail source
* 50 uA in the diode gives 3.4 mA at tt, as much as the power budget allows, because
* ibias falls by a fifth at ss and the hot coil loses a quarter of its Q there. The
* width ratio is 72 and the current ratio near 69, because the tail's drain sits well
* below the diode's 0.8 V.
xmdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58

* fixed tank capacitance
* 2.77 pF puts band 7 near 1.6 GHz at 0.85 V with the 2.4 nH coil
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=37.05 l=37.05

* varactor group a, gates on the tank
* 23 fingers a side, with group b sized for a span of about 2.8 band steps
xvap outp vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=23
xvan outn vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=23

* varactor group b, gates biased at vdd
* Its C-V step sits 0.8 V above group a, which flattens Kvco over the control window.
* 2.5 pF coupling, 4.7 times the group's largest capacitance
xccbp outp gbp sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xccbn outn gbn sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* 3.2 kOhm settles the gates in 9 ns and costs the tank an estimated 3 percent of its Q.
xrgbp gbp vdd vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrgbn gbn vdd vss sky130_fd_pr__res_high_po w=0.35 l=2.5
* 24 fingers a side, one more than group a for the loss across the coupling
xvbp gbp vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=24
xvbn gbn vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=24

* band bit inverters
* minimum size, they only drive the plate bias resistors
xmi0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switched bank, bit k has 2^k units
* A unit is two 9.35 um plates (180 fF each) in series through a 40 um switch (19 ohm at tt,
* Q near 58). Its plates sit at vdd through 40 kOhm while off, so that the switch and its
* junctions stay reverse biased through the swing, and at 0 V while on.
xcb0p outp pl0p sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xcb0n outn pl0n sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35
xms0 pl0p band0 pl0n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrb0p pl0p bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrb0n pl0n bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=43

xcb1p outp pl1p sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=2
xcb1n outn pl1n sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=2
xms1 pl1p band1 pl1n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrb1p pl1p bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrb1n pl1n bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=43

xcb2p outp pl2p sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=4
xcb2n outn pl2n sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=4
xms2 pl2p band2 pl2n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58
xrb2p pl2p bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrb2n pl2n bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=43

xcb3p outp pl3p sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=8
xcb3n outn pl3n sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35 m=8
xms3 pl3p band3 pl3n vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=640.58 ps=640.58
xrb3p pl3p bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=43
xrb3n pl3n bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=43

* wire loads, about 200 um to the coil and divider, 50 um elsewhere
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_tail tail vss 5f
cw_vtune vtune vss 5f

.ends vco
