* Autozeroed comparator
.subckt comp vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss

* bias
* 50 uA into 10/1 keeps the diode at 0.19 V overdrive, and every mirror below sets its current by area
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 80 uA tail, wide enough to hold its current with 0.2 V across it
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6 uA into the PMOS diode that biases N1, N2 and the g56 ramp
xmpbn pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.35 as=0.35 pd=3.18 ps=3.18
xmpbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gate at 0.69 vdd, which keeps M1 and M2 at least 0.2 V above their source
xrc1 vdd vc vss sky130_fd_pr__res_high_po w=0.35 l=60
xrc2 vc vss vss sky130_fd_pr__res_high_po w=0.35 l=134
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* S1 to S4
* Native devices, because only the native NMOS conducts across the 0.64 to 1.18 V window from
* a 1.71 V gate. S1 and S2 at 2/0.5 settle P on the 10 kohm selector within 1.5 ns. S3 and S4
* are minimum, since the 100 kohm tap and not the switch sets their settling.
xms1 vinp gsb p vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 vinn gsb q vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3 vrefp g3 p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 vrefn g3 q vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S3 and S4 close after S1 and S2 have opened, so their channel charge comes out of P and the
* tap, in proportion to the level. These dummies on g3b give back half of it, which is the share
* that the tap does not replace before the end of autozero.
xmd3 p g3b p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd4 q g3b q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C1 and C2
* 40 fF. Each decision moves C1 times the gate swing through S1 into the monitor average, so a
* smaller C1 lets the average recover sooner, and the 100 kohm tap still charges P 60% of the way.
xc1 p g1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2 q g2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* M1 to M4
* 20/0.5 in moderate inversion at 37 uA gives gmN near 630 uS and 1.2 mV of threshold mismatch
xm1 d1 g1 tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 d2 g2 tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascodes keep most of the swing of X and Y off the gates of M1 and M2
xmc1 x vc d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 y vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low threshold 2.2/1 sets X and Y near 0.94 V with 11 uA, gmP near 53 uS
xm3 x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98

* N1 and N2 loads
* 26 uA each and never switched, so the offset that autozero stores is the one that regenerates.
* M3 and M4 carry a third of the current, which puts gmN/gmP near 12.
xmn1 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmn2 y pb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* X and Y equalizer at the start of autozero
* The outer devices switch on g56b, after S5 and S6 have opened, so their charge never reaches
* the gates. 3 um pulls a decided latch together before S5 and S6 close.
xmq1 x g56b e1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq2 e1 clk e2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq3 e2 g56b y vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S5 to S7
* S5 and S6 at 0.84 um let the autozero loop settle before S1 and S2 open, and the 0.42 um
* dummies on the gates take back the clock feedthrough as g56b rises.
xms5 g1 g56 x vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms6 g2 g56 y vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd5 g1 g56b g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd6 g2 g56b g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A low threshold PMOS with its gate at 0 V sees X as gate drive, so R7 follows the overdrive of
* M3 and M4. 2/1 gives R7 near 27 kohm and gmP R7 near 1.4 at tt and 1.2 at ss and ff, which
* leaves room for the spread of about 10% that mismatch gives it below 2.
xms7 x g7 y vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch gates
* g56 falls first at the end of autozero and rises over 1.4 ns from a 1/1.4 source on pb
xm56p g56 clkb d56 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm56s d56 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm56n g56 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm56bp g56b g56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm56bn g56b g56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gsb rises fast and falls through a 1.3/1 mirror into 20 fF, so S1 and S2 hold P for 4 ns
* of autozero while the latch and the autozero loop settle
xmgbp gsb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgbn gsb clk dgs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgbs dgs ibias vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcgs gsb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* g3 rises when gsb has fallen to 0.75 V, about 1.3 ns after S1 and S2 have opened
xm3p g3 gsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3n g3 gsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3bp g3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3bn g3b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* t7 falls through a 0.9/1 mirror into 13 fF and g7 opens S7 3.3 ns into the decision, when the
* preamplifier has settled from the switch steps at the start of the decision
xmt7p t7 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmt7n t7 clkb dt7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt7s dt7 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=1 ad=0.26 as=0.26 pd=2.38 ps=2.38
xct7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xmd7p g7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd7n g7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output latch
* A 0.84 um PMOS sets an output once its X or Y falls below 0.8 V and overpowers the 0.42/1
* keeper. The latch holds the decision through autozero.
xmsp outp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn outn y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmkpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmknp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmknn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, about 20 um on X, Y, P, Q and the switch gates, 10 um on G1, G2 and g7
cw_x x vss 2f
cw_y y vss 2f
cw_g1 g1 vss 1f
cw_g2 g2 vss 1f
cw_p p vss 2f
cw_q q vss 2f
cw_g56 g56 vss 2f
cw_g56b g56b vss 2f
cw_gsb gsb vss 2f
cw_g3 g3 vss 2f
cw_g7 g7 vss 1f
.ends
