* Duty and phase monitor
.subckt monitor tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b selp0 selp1 selp2 selp3 seln0 seln1 seln2 seln3 mon_en vinp vinn vdd vss

* invert the select lines
xinvp0n selp0b selp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0p selp0b selp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp1n selp1b selp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1p selp1b selp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp2n selp2b selp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2p selp2b selp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvp3n selp3b selp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3p selp3b selp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0n seln0b seln0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0p seln0b seln0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1n seln1b seln1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1p seln1b seln1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2n seln2b seln2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2p seln2b seln2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3n seln3b seln3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3p seln3b seln3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* XOR gates of adjacent phases
* Each gate is a transmission-gate mux, so it draws no supply current and its output swings
* rail to rail from the taps. XOR(a, b) selects on b and XOR(b, a) on a, and the two drive one
* filter, so the select and data delays of a gate appear once in each edge and cancel to first
* order. Minimum devices keep the load on each tap near 20 fF.
* 0 and 90
xx01ab0n xor01_ab tap90b tap0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ab0p xor01_ab tap90 tap0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ab1n xor01_ab tap90 tap0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ab1p xor01_ab tap90b tap0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ba0n xor01_ba tap0b tap90 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ba0p xor01_ba tap0 tap90 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ba1n xor01_ba tap0 tap90b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx01ba1p xor01_ba tap0b tap90b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ab0n xnor01_ab tap90b tap0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ab0p xnor01_ab tap90 tap0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ab1n xnor01_ab tap90 tap0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ab1p xnor01_ab tap90b tap0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ba0n xnor01_ba tap0b tap90b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ba0p xnor01_ba tap0 tap90b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ba1n xnor01_ba tap0 tap90 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn01ba1p xnor01_ba tap0b tap90 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 90 and 180
xx12ab0n xor12_ab tap180b tap90 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ab0p xor12_ab tap180 tap90 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ab1n xor12_ab tap180 tap90b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ab1p xor12_ab tap180b tap90b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ba0n xor12_ba tap90b tap180 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ba0p xor12_ba tap90 tap180 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ba1n xor12_ba tap90 tap180b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx12ba1p xor12_ba tap90b tap180b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ab0n xnor12_ab tap180b tap90b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ab0p xnor12_ab tap180 tap90b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ab1n xnor12_ab tap180 tap90 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ab1p xnor12_ab tap180b tap90 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ba0n xnor12_ba tap90b tap180b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ba0p xnor12_ba tap90 tap180b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ba1n xnor12_ba tap90 tap180 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn12ba1p xnor12_ba tap90b tap180 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 180 and 270
xx23ab0n xor23_ab tap270b tap180 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ab0p xor23_ab tap270 tap180 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ab1n xor23_ab tap270 tap180b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ab1p xor23_ab tap270b tap180b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ba0n xor23_ba tap180b tap270 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ba0p xor23_ba tap180 tap270 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ba1n xor23_ba tap180 tap270b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx23ba1p xor23_ba tap180b tap270b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ab0n xnor23_ab tap270b tap180b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ab0p xnor23_ab tap270 tap180b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ab1n xnor23_ab tap270 tap180 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ab1p xnor23_ab tap270b tap180 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ba0n xnor23_ba tap180b tap270b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ba0p xnor23_ba tap180 tap270b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ba1n xnor23_ba tap180 tap270 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn23ba1p xnor23_ba tap180b tap270 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 270 and 0
xx30ab0n xor30_ab tap0b tap270 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ab0p xor30_ab tap0 tap270 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ab1n xor30_ab tap0 tap270b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ab1p xor30_ab tap0b tap270b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ba0n xor30_ba tap270b tap0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ba0p xor30_ba tap270 tap0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ba1n xor30_ba tap270 tap0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx30ba1p xor30_ba tap270b tap0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ab0n xnor30_ab tap0b tap270b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ab0p xnor30_ab tap0 tap270b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ab1n xnor30_ab tap0 tap270 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ab1p xnor30_ab tap0b tap270 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ba0n xnor30_ba tap270b tap0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ba0p xnor30_ba tap270 tap0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ba1n xnor30_ba tap270 tap0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn30ba1p xnor30_ba tap270b tap0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two-section averagers
* R1 = 100k, C1 = 1p, R2 = 50k and C2 = 2p give R1 C1 R2 C2 = 1e-14 s^2, so a
* tap's 1.15 V fundamental at 400 MHz leaves 18 uV of ripple. R1 is 50 times the tap driver's
* on-resistance, and C2 holds each average against the comparator's sampling capacitors.
* The slow pole is near 0.37 us.
xr1duty0 tap0 duty0_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty0 duty0_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty0 duty0_mid duty0 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty0 duty0 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty0b tap0b duty0b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty0b duty0b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty0b duty0b_mid duty0b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty0b duty0b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty90 tap90 duty90_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty90 duty90_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty90 duty90_mid duty90 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty90 duty90 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty90b tap90b duty90b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty90b duty90b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty90b duty90b_mid duty90b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty90b duty90b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty180 tap180 duty180_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty180 duty180_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty180 duty180_mid duty180 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty180 duty180 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty180b tap180b duty180b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty180b duty180b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty180b duty180b_mid duty180b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty180b duty180b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty270 tap270 duty270_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty270 duty270_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty270 duty270_mid duty270 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty270 duty270 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1duty270b tap270b duty270b_mid vss sky130_fd_pr__res_high_po w=0.35 l=99.39
xc1duty270b duty270b_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2duty270b duty270b_mid duty270b vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2duty270b duty270b vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* XOR averagers, each gate of a pair through 200k into the first section
xr1xor01ab xor01_ab xor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xor01ba xor01_ba xor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xor01 xor01_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor01 xor01_mid xor01 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor01 xor01 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor01ab xnor01_ab xnor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xnor01ba xnor01_ba xnor01_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xnor01 xnor01_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor01 xnor01_mid xnor01 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor01 xnor01 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor12ab xor12_ab xor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xor12ba xor12_ba xor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xor12 xor12_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor12 xor12_mid xor12 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor12 xor12 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor12ab xnor12_ab xnor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xnor12ba xnor12_ba xnor12_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xnor12 xnor12_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor12 xnor12_mid xnor12 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor12 xnor12 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor23ab xor23_ab xor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xor23ba xor23_ba xor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xor23 xor23_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor23 xor23_mid xor23 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor23 xor23 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor23ab xnor23_ab xnor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xnor23ba xnor23_ba xnor23_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xnor23 xnor23_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor23 xnor23_mid xnor23 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor23 xnor23 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xor30ab xor30_ab xor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xor30ba xor30_ba xor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xor30 xor30_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xor30 xor30_mid xor30 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xor30 xor30 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xr1xnor30ab xnor30_ab xnor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xr1xnor30ba xnor30_ba xnor30_mid vss sky130_fd_pr__res_high_po w=0.35 l=199.74
xc1xnor30 xnor30_mid vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xr2xnor30 xnor30_mid xnor30 vss sky130_fd_pr__res_high_po w=0.35 l=49.21
xc2xnor30 xnor30 vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* selectors
* The averages all lie near mid supply, where only the native device conducts well from a 1.71 V
* gate at every corner. Four 1/0.5 switches in series add about 10 kOhm to the source.
xptree0_0 duty0 selp0b p_level1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_1 duty0b selp0 p_level1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_2 duty90 selp0b p_level1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_3 duty90b selp0 p_level1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_4 duty180 selp0b p_level1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_5 duty180b selp0 p_level1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_6 duty270 selp0b p_level1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_7 duty270b selp0 p_level1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_8 xor01 selp0b p_level1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_9 xnor01 selp0 p_level1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_10 xor12 selp0b p_level1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_11 xnor12 selp0 p_level1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_12 xor23 selp0b p_level1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_13 xnor23 selp0 p_level1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_14 xor30 selp0b p_level1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree0_15 xnor30 selp0 p_level1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_0 p_level1_0 selp1b p_level2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_1 p_level1_1 selp1 p_level2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_2 p_level1_2 selp1b p_level2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_3 p_level1_3 selp1 p_level2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_4 p_level1_4 selp1b p_level2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_5 p_level1_5 selp1 p_level2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_6 p_level1_6 selp1b p_level2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree1_7 p_level1_7 selp1 p_level2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_0 p_level2_0 selp2b p_level3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_1 p_level2_1 selp2 p_level3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_2 p_level2_2 selp2b p_level3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree2_3 p_level2_3 selp2 p_level3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree3_0 p_level3_0 selp3b vinp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptree3_1 p_level3_1 selp3 vinp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_0 duty0 seln0b n_level1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_1 duty0b seln0 n_level1_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_2 duty90 seln0b n_level1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_3 duty90b seln0 n_level1_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_4 duty180 seln0b n_level1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_5 duty180b seln0 n_level1_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_6 duty270 seln0b n_level1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_7 duty270b seln0 n_level1_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_8 xor01 seln0b n_level1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_9 xnor01 seln0 n_level1_4 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_10 xor12 seln0b n_level1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_11 xnor12 seln0 n_level1_5 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_12 xor23 seln0b n_level1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_13 xnor23 seln0 n_level1_6 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_14 xor30 seln0b n_level1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree0_15 xnor30 seln0 n_level1_7 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_0 n_level1_0 seln1b n_level2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_1 n_level1_1 seln1 n_level2_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_2 n_level1_2 seln1b n_level2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_3 n_level1_3 seln1 n_level2_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_4 n_level1_4 seln1b n_level2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_5 n_level1_5 seln1 n_level2_2 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_6 n_level1_6 seln1b n_level2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree1_7 n_level1_7 seln1 n_level2_3 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_0 n_level2_0 seln2b n_level3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_1 n_level2_1 seln2 n_level3_0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_2 n_level2_2 seln2b n_level3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree2_3 n_level2_3 seln2 n_level3_1 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree3_0 n_level3_0 seln3b vinn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntree3_1 n_level3_1 seln3 vinn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
