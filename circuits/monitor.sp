* Duty and phase monitor
.subckt monitor tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b selp0 selp1 selp2 selp3 seln0 seln1 seln2 seln3 mon_en vinp vinn vdd vss

* buffer the taps
* Each tap drives one inverter of about 20 fF, and the inverters drive the averagers. Their
* common footer is cut while mon_en is low and the footer node is pulled to vdd, so every buffer
* output rests high and the XOR gates and averagers behind them stop. At any instant four outputs
* are low, so the footer's drop is the same for every low level and cancels in each reading.
* 16/0.15 keeps the footer near 30 ohm under the 80 uA of eight averager loads
xfoot ground mon_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* a minimum PMOS holds the footer node at vdd only while mon_en is low
xpark ground mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF holds the footer node through each edge
xcfoot ground vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* With the footer at vdd, a buffer whose input is high has both devices off, and its output
* would float. A minimum PMOS on each output, on only while mon_en is low, holds it at vdd,
* so that every node behind the buffers has a level at rest. Each adds about 1 fF to an output
* that drives 9 uA into an averager while enabled.
xpark0 s0 mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark0b s0b mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark90 s90 mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark90b s90b mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark180 s180 mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark180b s180b mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark270 s270 mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark270b s270b mon_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3.36/0.15 and 6.72/0.15, four times what an averager's 9 uA needs, keep the buffer delays of
* the eight taps within about 1 ps of each other with mismatch (0.84/1.68 spread them by 9 ps)
xbuf0n s0 tap0b ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf0p s0 tap0b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf0bn s0b tap0 ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf0bp s0b tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf90n s90 tap90b ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf90p s90 tap90b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf90bn s90b tap90 ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf90bp s90b tap90 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf180n s180 tap180b ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf180p s180 tap180b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf180bn s180b tap180 ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf180bp s180b tap180 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf270n s270 tap270b ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf270p s270 tap270b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xbuf270bn s270b tap270 ground vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xbuf270bp s270b tap270 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* XOR gates of adjacent phases
* XOR(a, b) = b ? not a : a selects on b, and its complement XNOR(b, a) = a ? b : not b selects on
* a. A reading takes their difference, in which the select and data delays of a gate appear once
* for each phase and cancel. 0.84/0.15 NMOS and 1.26/0.15 PMOS pass an averager's 9 uA with
* about 10 mV lost at either rail. Gates three and four times wider, or twice as long, each read
* the spacing of at least one mismatch sample worse, so these sizes stay.
* 0 and 90
xx01an xor01_gate s90 s0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx01ap xor01_gate s90b s0b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx01bn xor01_gate s90b s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx01bp xor01_gate s90 s0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn01an xnor01_gate s0 s90 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn01ap xnor01_gate s0b s90 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn01bn xnor01_gate s0b s90b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn01bp xnor01_gate s0 s90b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 90 and 180
xx12an xor12_gate s180 s90b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx12ap xor12_gate s180b s90b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx12bn xor12_gate s180b s90 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx12bp xor12_gate s180 s90 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn12an xnor12_gate s90 s180 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn12ap xnor12_gate s90b s180 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn12bn xnor12_gate s90b s180b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn12bp xnor12_gate s90 s180b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 180 and 270
xx23an xor23_gate s270 s180b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx23ap xor23_gate s270b s180b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx23bn xor23_gate s270b s180 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx23bp xor23_gate s270 s180 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn23an xnor23_gate s180 s270 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn23ap xnor23_gate s180b s270 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn23bn xnor23_gate s180b s270b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn23bp xnor23_gate s180 s270b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 270 and 0
xx30an xor30_gate s0 s270b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx30ap xor30_gate s0b s270b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xx30bn xor30_gate s0b s270 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xx30bp xor30_gate s0 s270 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn30an xnor30_gate s270 s0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn30ap xnor30_gate s270b s0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn30bn xnor30_gate s270b s0b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn30bp xnor30_gate s270 s0b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* two-section averagers
* R1 = 100k, C1 = 1p, R2 = 50k and C2 = 2p give R1 C1 R2 C2 = 1e-14 s^2, so a 1.15 V
* fundamental at 400 MHz leaves 18 uV of ripple. C2 holds each average against the comparator's
* sampling capacitor. The slow pole is near 0.37 us.
xr1duty0 s0 duty0_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty0 duty0_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty0 duty0_mid duty0 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty0 duty0 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty0b s0b duty0b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty0b duty0b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty0b duty0b_mid duty0b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty0b duty0b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty90 s90 duty90_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty90 duty90_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty90 duty90_mid duty90 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty90 duty90 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty90b s90b duty90b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty90b duty90b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty90b duty90b_mid duty90b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty90b duty90b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty180 s180 duty180_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty180 duty180_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty180 duty180_mid duty180 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty180 duty180 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty180b s180b duty180b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty180b duty180b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty180b duty180b_mid duty180b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty180b duty180b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty270 s270 duty270_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty270 duty270_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty270 duty270_mid duty270 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty270 duty270 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty270b s270b duty270b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty270b duty270b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty270b duty270b_mid duty270b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty270b duty270b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor01 xor01_gate xor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xor01 xor01_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor01 xor01_mid xor01 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor01 xor01 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor01 xnor01_gate xnor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xnor01 xnor01_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor01 xnor01_mid xnor01 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor01 xnor01 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor12 xor12_gate xor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xor12 xor12_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor12 xor12_mid xor12 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor12 xor12 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor12 xnor12_gate xnor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xnor12 xnor12_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor12 xnor12_mid xnor12 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor12 xnor12 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor23 xor23_gate xor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xor23 xor23_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor23 xor23_mid xor23 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor23 xor23 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor23 xnor23_gate xnor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xnor23 xnor23_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor23 xnor23_mid xnor23 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor23 xnor23 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor30 xor30_gate xor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xor30 xor30_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor30 xor30_mid xor30 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor30 xor30 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor30 xnor30_gate xnor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1xnor30 xnor30_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor30 xnor30_mid xnor30 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor30 xnor30 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* invert the select lines
xinvselp1n selp1b selp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvselp1p selp1b selp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvselp2n selp2b selp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvselp2p selp2b selp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvselp3n selp3b selp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvselp3p selp3b selp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvselp0n selp0b selp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvselp0p selp0b selp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvseln0n seln0b seln0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvseln0p seln0b seln0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pair selectors
* selp3..1 pick a channel and its complement, which differ in bit 0. One tree carries the even
* member and one the odd member, and a crossbar on selp0 and seln0 hands them to vinp and vinn.
* The averages lie near mid supply, where only the native device conducts well from a 1.71 V
* gate at every corner. Four 1/0.5 switches in series add about 10 kOhm.
xeven1_0 duty0 selp1b even1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_1 duty90 selp1 even1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_2 duty180 selp1b even1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_3 duty270 selp1 even1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_4 xor01 selp1b even1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_5 xor12 selp1 even1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_6 xor23 selp1b even1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven1_7 xor30 selp1 even1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven2_0 even1_0 selp2b even2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven2_1 even1_1 selp2 even2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven2_2 even1_2 selp2b even2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven2_3 even1_3 selp2 even2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven3_0 even2_0 selp3b even vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeven3_1 even2_1 selp3 even vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_0 duty0b selp1b odd1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_1 duty90b selp1 odd1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_2 duty180b selp1b odd1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_3 duty270b selp1 odd1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_4 xnor01 selp1b odd1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_5 xnor12 selp1 odd1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_6 xnor23 selp1b odd1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd1_7 xnor30 selp1 odd1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd2_0 odd1_0 selp2b odd2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd2_1 odd1_1 selp2 odd2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd2_2 odd1_2 selp2b odd2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd2_3 odd1_3 selp2 odd2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd3_0 odd2_0 selp3b odd vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodd3_1 odd2_1 selp3 odd vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossp0 even selp0b vinp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossp1 odd selp0 vinp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn0 even seln0b vinn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn1 odd seln0 vinn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, 50 um tap routes and 100 um routes to the comparator
cw_tap0 tap0 vss 5f
cw_tap0b tap0b vss 5f
cw_tap90 tap90 vss 5f
cw_tap90b tap90b vss 5f
cw_tap180 tap180 vss 5f
cw_tap180b tap180b vss 5f
cw_tap270 tap270 vss 5f
cw_tap270b tap270b vss 5f
cw_vinp vinp vss 10f
cw_vinn vinn vss 10f
.ends monitor
