* CML divide-by-2

.subckt cml_div2 inp inn outp outn ibias vdd vss

* bias mirror
* 50 uA at Vgs near 0.95 V, L = 0.5 for a steady ratio
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input coupling
* The tank's common mode (near vdd/2) leaves no room for the clock pair over its
* tail, so the input is AC-coupled and the clock gates sit at 0.65 vdd.
* 100 fF against about 20 fF on each clock node passes 0.84 of the swing and
* loads the tank with 17 fF a side.
xcp inp ckp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn inn ckn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kohm with 120 fF, high-pass corner near 65 MHz
xrbp vck ckp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrbn vck ckn vss sky130_fd_pr__res_high_po w=0.35 l=20

* clock bias, 0.65 vdd from a 36 kohm divider (50 uA)
xrd1 vdd vck vss sky130_fd_pr__res_high_po w=0.35 l=13
xrd2 vck vss vss sky130_fd_pr__res_high_po w=0.35 l=24
* about 206 fF holds vck against the gates' kickback
xcd vck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* master latch, transparent while inp is high
* tail 12 x 50 uA = 0.6 mA, wide so that it keeps most of its current at 0.2 V
xtm tm ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* low-Vt clock pair, 8 um so that a small clock steers most of the tail
xckm1 sm ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xckm2 hm ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* data pair from the slave, low-Vt and 6 um so that the three-high stack fits at ss
xdm1 mn outp sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdm2 mp outn sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair, wider than the data pair
* A weak hold lets the two latches run as a ring near 4 GHz whenever the clock
* steers the tails only partly, which costs most of the input sensitivity at ss.
xhm1 mp mn hm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhm2 mn mp hm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* slave latch, transparent while inn is high, inverting for the divide
xts ts ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcks1 ss ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcks2 hs ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xds1 outp mp ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xds2 outn mn ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs1 outp outn hs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhs2 outn outp hs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads
* 1.47 kohm (body and heads) x 0.6 mA gives about 0.9 V, so that qdiv's clock
* pair still switches fully behind its coupling capacitors
xrm1 vdd mp vss sky130_fd_pr__res_high_po w=0.69 l=2
xrm2 vdd mn vss sky130_fd_pr__res_high_po w=0.69 l=2
xrs1 vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=2
xrs2 vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=2

* wire loads, about 30 to 50 um of local route a net
cw_ckp ckp vss 3f
cw_ckn ckn vss 3f
cw_mp mp vss 5f
cw_mn mn vss 5f
cw_outp outp vss 5f
cw_outn outn vss 5f
.ends cml_div2
