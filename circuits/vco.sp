* LC oscillator, 1.6 GHz

.subckt vco outp outn vtune band0 band1 band2 band3 ibias vdd vss

* cross-coupled NMOS
* Low-threshold and 360 um, so that gm per current at rest gives a start-up margin of 2 at ss
* in band 15. L = 0.18 lowers the pair's output conductance for a small loss of gm.
xmn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.18 ad=104.4 as=104.4 pd=720.58 ps=720.58
xmn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.18 ad=104.4 as=104.4 pd=720.58 ps=720.58

* cross-coupled PMOS
* 720 um gives 14 mS at rest at ss. The tank sits at 0.91 V at rest and 1.16 V in oscillation.
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.18 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.18 ad=208.8 as=208.8 pd=1440.58 ps=1440.58

* tail source
* 50 uA in the diode gives 3.1 mA at rest and about 3.4 mA in oscillation at tt, which with
* the bias levels below is as much as the 6.5 mW budget allows, because ibias falls by a
* fifth at ss and the hot coil loses a quarter of its Q there. The width ratio is 69.
xmdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=345 l=0.5 ad=100.05 as=100.05 pd=690.58 ps=690.58

* fixed tank capacitance
* 1.97 pF puts band 7 near 1.6 GHz at 0.85 V with the 2.4 nH coil
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=31.23 l=31.23

* varactor group a, gates at vlow behind 1.2 pF
* 32 fingers a side, with group b sized for a span of about 2.9 band steps
xccap outp gap sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xccan outn gan sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* 3.2 kOhm settles the gates in about 5 ns and costs the tank about 2.5% of its Q at tt.
xrgap gap vlow vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrgan gan vlow vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xvap gap vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32
xvan gan vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=32

* varactor group b, gates at vhigh behind 1.2 pF
* Its C-V step sits about 0.65 V above group a, which flattens Kvco over the control window.
xccbp outp gbp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xccbn outn gbn sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrgbp gbp vhigh vss sky130_fd_pr__res_high_po w=0.35 l=2.5
xrgbn gbn vhigh vss sky130_fd_pr__res_high_po w=0.35 l=2.5
* 34 fingers a side, the first design's ratio of 24 to group a's 23
xvbp gbp vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=34
xvbn gbn vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=34

* varactor bias levels
* Both levels are gate-source voltages above vss, so neither follows vdd. That keeps the
* varactors' bias, and with it the frequency, off the supply.
* 7 uA at tt, less than the width ratio gives because of the narrow device
xmcopy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 um against 2 um, about 50 uA into the stack
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsource vhigh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* vhigh near 1.5 V, low-threshold and wide so that it stays low in impedance
xmhigh vhigh vhigh vlow vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vlow near 0.85 V
xmlow vlow vlow vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 30 pF of gate capacitance on each level absorbs the charge that the tank's common-mode
* step pushes through the coupling capacitors at start-up. Without it the levels rise by
* 50 mV and take over 80 ns to settle.
xmcaph vss vhigh vss vss sky130_fd_pr__nfet_01v8 w=100 l=18 ad=29 as=29 pd=200.58 ps=200.58 m=2
xmcapl vss vlow vss vss sky130_fd_pr__nfet_01v8 w=100 l=18 ad=29 as=29 pd=200.58 ps=200.58 m=2

* band bit inverters, vlow while a bit is off and 0 V while it is on
* The PMOS is low-threshold and runs from vlow in its own well, so that an off bit holds its
* plates near mid supply. They drive only the plate bias resistors and carry no DC current.
xmi0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi0p bandb0 band0 vlow vlow sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi1p bandb1 band1 vlow vlow sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2p bandb2 band2 vlow vlow sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3p bandb3 band3 vlow vlow sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band line decoupling
* An on switch couples the tank's common mode onto its gate, which the driving buffer holds
* only through its output resistance. 1 pF on each line keeps the gate within about 60 mV
* of the supply at start-up.
xcbd0 band0 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbd1 band1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbd2 band2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbd3 band3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switched bank, bit k has 2^k units
* A unit is two 9.35 um plates (180 fF each) in series through a 40 um switch (19 ohm at tt,
* Q near 58). The plates sit at vlow through 40 kOhm while off, so that the switch's
* junctions stay reverse biased through the swing and its gate sees the swing about mid
* supply, and at 0 V while on.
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
cw_vhigh vhigh vss 5f
cw_vlow vlow vss 5f

.ends vco
