* LC oscillator, 1.6 GHz

.subckt vco outp outn vtune band0 band1 band2 band3 ibias_in vdd vss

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
* 50 uA in the diode gives 3.2 mA at rest and about 3.4 mA in oscillation at tt, which with
* the bias levels below is as much as the 6.5 mW budget allows, because ibias falls by a
* fifth at ss and the hot coil loses a quarter of its Q there. The width ratio is 69.
* L = 1 cuts the tail's own flicker noise by about 40%, and that noise moves the frequency
* through the swing.
xmdiode ibias_in ibias_in vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=692 l=1 ad=200.68 as=200.68 pd=1384.58 ps=1384.58

* tail gate filter
* 4 MOhm into the tail's own 4 pF of gate puts the corner near 10 kHz, far below the
* loop's 2 MHz, so the noise of the diode and of the bias block no longer reaches the tail.
* Its time constant is about 17 us, so the two switches below short it whenever the
* oscillator is not running. The filtered gate keeps the net name ibias, because the noise
* bench holds the tail source's gate at the top-level ibias net, so the port is ibias_in.
xrtail ibias_in ibias vss sky130_fd_pr__res_high_po w=0.35 l=4000

* filter short after power-up or bias enable
* On while vhigh is still low, off once vhigh passes about 0.42 V. Its gate then sits
* 0.7 V above its source. 40 um passes the gate charge within the ibias ramp.
xmbypass ibias vhigh ibias_in ibias_in sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* filter short while the oscillator rests
* The tail node sits below 0.31 V at rest and above 0.49 V on average in oscillation at every
* corner. The sense device then discharges rest, which xcrest otherwise holds with vdd.
* Without this short, the tail gate keeps the charge that it had at rest, and the start of
* oscillation lifts it by about 18 mV through the tail's gate-drain capacitance for 17 us.
xmshort ibias rest ibias_in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low-threshold 1 by 0.5 um, so that it beats the pull-up at the oscillating mean at ff and
* loses to it at rest at ss
xmsense rest tail vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 30 to 56 nA from ff to ss with its gate on vlow, and strong while vlow is low after power-up
xmpull rest vlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.35 pF to vdd carries rest up with the supply ramp and keeps the short on for about
* 0.1 us after the start, while the start's step drains into the input diode
xcrest rest vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26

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
* The stack's current noise moves both levels, and so the frequency, four times as much per
* ampere as the tail's. The mirror therefore runs from the filtered tail gate, at 26 uA,
* with devices of L = 2 whose flicker noise is small.
xmcopy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.47 as=2.47 pd=17.58 ps=17.58
* 80 um against 40 um, about 51 uA into the stack
xmpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsource vhigh pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
* vhigh near 1.5 V, low-threshold and wide so that it stays low in impedance
xmhigh vhigh vhigh vlow vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* vlow near 0.85 V, L = 1 for less flicker noise than the first 4 by 0.5 um
xmlow vlow vlow vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 ad=1.68 as=1.68 pd=12.18 ps=12.18
* About 30 pF of gate capacitance on each level absorbs the charge that the tank's common-mode
* step pushes through the coupling capacitors at start-up. Without it the levels rise by
* 50 mV and take over 80 ns to settle.
xmcaph vss vhigh vss vss sky130_fd_pr__nfet_01v8 w=200 l=18 ad=58 as=58 pd=400.58 ps=400.58
xmcapl vss vlow vss vss sky130_fd_pr__nfet_01v8 w=200 l=18 ad=58 as=58 pd=400.58 ps=400.58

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
cw_ibias ibias vss 5f
cw_rest rest vss 2f
cw_vtune vtune vss 5f
cw_vhigh vhigh vss 5f
cw_vlow vlow vss 5f

.ends vco
