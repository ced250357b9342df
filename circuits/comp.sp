* Autozeroed comparator
.subckt comp vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss

* bias mirror
* 50 uA in 8/1 keeps the diode in moderate inversion, so the 5/1 tail holds about 20 uA at 0.1 V
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 6 uA leg for the PMOS bias of N1, N2 and the gs ramp
xmpbn pb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=1 ad=0.28 as=0.28 pd=2.5 ps=2.5
xmpbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.3 pF holds pb when pbs is switched back onto it
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* S1 to S4
* Transmission gates, because the ladder spans 0.675 to 1.125 V and neither half alone
* conducts at both ends at ss. S1 and S2 are small to limit their charge kick on P and Q.
xms1n vinp gsb p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1p vinp gs p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n vinn gsb q vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2p vinn gs q vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3n vrefp gs p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3p vrefp gsb p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4n vrefn gs q vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4p vrefn gsb q vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1 and C2
* 60 fF, so the 100 kohm ladder tap settles P with an 8 ns time constant. The bottom plate
* sits on the driven side.
xc1 p g1 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xc2 q g2 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

* M1 to M4
* 8/0.5 low threshold keeps M1 and M2 in weak inversion at 10 uA (gm near 190 uS)
xm1 x g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 y g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2/1 sets X and Y near 0.67 V in autozero and carries 2 uA there (gm near 21 uS)
xm3 x y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N1 and N2 loads
* 8.5 uA each carries most of the current in autozero, so M3 and M4 keep a low gm
xmn1 x pbs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y pbs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N1 and N2 off while regenerating
* They follow g7, so the whole tail current moves into M3 and M4 as S7 opens.
xmpsn pbs g7 pb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpsp pbs g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* S5 to S7
* S5 and S6 at 1 um let G1 and G2 recover within 1 ns of the start of autozero
xms5 g1 g56 x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 g2 g56 y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/1.7 gives R7 near 32 kohm, gmP R7 near 0.67 at tt and below 2 at ss
xms7 x g7 y vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.7 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch gates
* mck is a local complement of clk, so the order below does not depend on the skew of clkb
xmcp mck clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmcn mck clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* g56 rises through a weak 0.42/0.5 PMOS, so the equalizer acts before S5 and S6 close
xm56p g56 mck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm56n g56 mck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* gs falls fast and rises over about 3 ns from a 3/0.5 source on pb. S1 and S2 stay
* closed until G1 and G2 have recovered, then S3 and S4 take over.
xmgsp ds mck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgss gs pb ds vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgsn gs mck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgbp gsb gs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgbn gsb gs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* X and Y equalizer at the start of autozero
* Three devices keep X and Y loaded alike. 4 um pulls the latch together in 0.1 ns.
xmq1 x clk e1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq2 e1 gsb e2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmq3 e2 clk y vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S7 gate driver
* fast rise, then a fall starved to about 10 uA so S7 opens about 0.4 ns after S1 closes
xmd7p g7 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd7n g7 clkb d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd7s d7 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* N3 and N4 sense
* A long NMOS puts the trip near 1 V, well above the 0.67 V reset level of X and Y
xmn3a sx x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn3b sx x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn4a sy y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn4b sy y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch
* minimum NAND pair, holds the decision through autozero
xml1p outp sy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml2p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml1n outp sy l1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml2n l1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml3p outn sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml4p outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml3n outn sx l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xml4n l2 outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, about 20 um on X, Y, P, Q and gs, 10 um elsewhere
cw_x x vss 2f
cw_y y vss 2f
cw_g1 g1 vss 1f
cw_g2 g2 vss 1f
cw_p p vss 2f
cw_q q vss 2f
cw_gs gs vss 2f
cw_g7 g7 vss 1f
cw_g56 g56 vss 1f
.ends
