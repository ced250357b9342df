* Autozeroed comparator
.subckt comp vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss

* bias
* 50 uA into 20/2 keeps the diode at 0.19 V overdrive, and every NMOS mirror below is at l = 2 and
* sets its current by width
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 80 uA tail, wide enough to hold its current with 0.2 V across it
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 22 uA into the PMOS diode that biases N1, N2 and the g56 ramp. Both are 4 um wide or more, so
* their mismatch and the narrow-width shift leave the current of M3 and M4 a spread of 4%.
xmpbn pb ibias vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.78 as=2.78 pd=19.78 ps=19.78
xmpbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate at 0.69 vdd, which keeps M1 and M2 at least 0.2 V above their source
xrc1 vdd vc vss sky130_fd_pr__res_high_po w=0.35 l=60
xrc2 vc vss vss sky130_fd_pr__res_high_po w=0.35 l=134
xcc vc vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* S1 to S4
* Native devices, because only the native NMOS conducts across the 0.64 to 1.18 V window from
* a 1.71 V gate. Minimum size, since each one charges only a follower gate.
xms1 vinp g56b sample_p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 vinn g56b sample_q vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms3 vrefp g3 sample_p vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms4 vrefn g3 sample_q vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* plate followers
* The input and the reference both pass through the same follower, so its offset cancels. The
* sources see only the follower gate and the switches, about 4 fF, instead of C1, and the 74 kohm
* tap charges it with a time constant of 1.8 ns. Native 4/0.9 at 20 uA gives a gain near 0.84 and
* drives C1 in series with the gate with a time constant of 0.45 ns.
xmfp vdd sample_p p vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfq vdd sample_q q vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA sinks
xmfps p ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfqs q ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C1 and C2
* 167 fF against about 145 fF on each gate, so the plates couple 0.54 of their step onto the gates
xc1 p g1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xc2 q g2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* M1 to M4
* 40/0.5 in weak to moderate inversion at 38 uA gives gmN near 750 uS and 0.9 mV of threshold
* mismatch
xm1 d1 g1 tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 d2 g2 tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascodes keep most of the swing of X and Y off the gates of M1 and M2
xmc1 x vc d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 y vc d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Low threshold 1.4/0.7 sets X and Y near 0.98 V with 9 uA and gmP near 43 uS. Its gate is
* small, so X and Y settle with a time constant near 1 ns, and l = 0.7 keeps gds under 1.5 uS.
xm3 x y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.7 ad=0.41 as=0.41 pd=3.38 ps=3.38
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.7 ad=0.41 as=0.41 pd=3.38 ps=3.38

* N1 and N2 loads
* 29 uA each and never switched, so the offset that autozero stores is the one that regenerates.
* M3 and M4 carry a quarter of the current, which puts gmN/gmP near 17.
xmn1 x pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 ad=1.6 as=1.6 pd=11.58 ps=11.58
xmn2 y pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 ad=1.6 as=1.6 pd=11.58 ps=11.58

* X and Y equalizer at the start of autozero
* The outer devices switch on g56b, after S5 and S6 have opened, so their charge never reaches
* the gates. 1.5 um pulls a decided latch together before S5 and S6 close.
xmq1 x g56b e1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmq2 e1 clk e2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmq3 e2 g56b y vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* S5 and S6
* 0.84 um lets the autozero loop settle within the phase, and the 0.42 um dummies on the gates
* take back the clock feedthrough as g56b rises
xms5 g1 g56 x vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xms6 g2 g56 y vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd5 g1 g56b g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd6 g2 g56b g2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S7 and R7
* R7 is two 16 kohm poly halves with the switch between them, so the switch charge reaches X and
* Y alike. Poly reads high at ss, where gmP is low, and low at ff, where gmP is high, which holds
* gmP R7 near 1.5 at every corner. A MOS R7 tracked neither supply nor temperature.
xr7x x x7 vss sky130_fd_pr__res_high_po w=0.35 l=15.5
xr7y y7 y vss sky130_fd_pr__res_high_po w=0.35 l=15.5
* native 2/0.5 with its gate at vdd is 1.2 kohm, under a twentieth of R7
xms7 x7 g7b y7 vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch gates
* g56 falls first at the end of autozero and, from a 1/1.4 source on pb, reaches 1.5 V 1.3 ns
* after clk rises
xm56p g56 clkb d56 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm56s d56 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm56n g56 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm56bp g56b g56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm56bn g56b g56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* S1 and S2 switch on g56b and S3 and S4 on its inverse g3, so S1 closes just before S3 opens
* and the follower gates never float. S3 then leaves its charge on the input, whose 10 kohm
* clears it in 0.1 ns, rather than dipping the follower and the gates. At the start of autozero
* S1 opens before S3 closes.
xm3p g3 g56b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm3n g3 g56b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* t7 falls through a 1.2/2 mirror into a 1.8 um MIM, and S7 opens 3.6 ns into the decision at tt,
* when the switch steps at its start have mostly died away in X and Y. The ramp is slowest with ss
* devices in the cold (4.6 ns), where regeneration is slowest too, so keep the capacitor small:
* at 2.0 um the 0.5 mV decisions there were still unresolved when read. Two inverters square the
* ramp, so g7b falls in 0.15 ns.
xmt7p t7 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmt7n t7 clkb dt7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt7s dt7 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98
xct7 t7 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xmd7p g7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd7n g7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd8p g7b g7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd8n g7b g7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output latch
* A 1.26 um PMOS sets an output once its X or Y falls below 0.8 V and overpowers the 0.42/1.5
* keeper. At ff X falls only to 0.5 V, where a 0.84 um PMOS left outp at 0.67 V. The latch holds
* the decision through autozero.
xmsp outp x vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmsn outn y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmkpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmkpn outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmknp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmknn outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, about 20 um on X, Y, P, Q and the switch gates, 10 um on G1, G2, g7, g7b and
* the follower gates
cw_x x vss 2f
cw_y y vss 2f
cw_g1 g1 vss 1f
cw_g2 g2 vss 1f
cw_p p vss 2f
cw_q q vss 2f
cw_sp sample_p vss 1f
cw_sq sample_q vss 1f
cw_g56 g56 vss 2f
cw_g56b g56b vss 2f
cw_g3 g3 vss 2f
cw_g7 g7 vss 1f
cw_g7b g7b vss 1f
.ends
