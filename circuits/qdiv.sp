* Quadrature divider with edge trim

.subckt qdiv inp inn clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tf0_0 tf0_1 tf0_2 tf0_3 tf0_4 tf0_5
+ tr90_0 tr90_1 tr90_2 tr90_3 tr90_4 tr90_5 tf90_0 tf90_1 tf90_2 tf90_3 tf90_4 tf90_5
+ tr180_0 tr180_1 tr180_2 tr180_3 tr180_4 tr180_5 tf180_0 tf180_1 tf180_2 tf180_3 tf180_4 tf180_5
+ tr270_0 tr270_1 tr270_2 tr270_3 tr270_4 tr270_5 tf270_0 tf270_1 tf270_2 tf270_3 tf270_4 tf270_5
+ ibias vdd vss

* bias
* 50 uA reference, L = 0.5 for a steady mirror ratio
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The trim sources need about 30 times the reference, so they hang off their own
* small diode (W/L = 2), fed with a 50 uA copy through a PMOS mirror.
xmbt1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt3 vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbt4 vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 206 fF holds vbt while eight trim sources switch
xcbt vbt vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock and converter bias, 0.65 and 0.56 vdd from a 36 kohm divider (50 uA)
xrd1 vdd vck vss sky130_fd_pr__res_high_po w=0.35 l=13
xrd2 vck vbc vss sky130_fd_pr__res_high_po w=0.35 l=2.6
xrd3 vbc vss vss sky130_fd_pr__res_high_po w=0.35 l=21
xcdk vck vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdc vbc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clock coupling
* cml_div2's output sits too high for a clock pair under the data pair, so the
* clock is AC-coupled onto vck. 135 fF against about 25 fF of gate keeps 85% of
* the swing, and 20 kohm puts the high-pass corner near 60 MHz.
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrcp vck ckp vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcn vck ckn vss sky130_fd_pr__res_high_po w=0.35 l=20

* master latch, transparent while ckp is high, inverting, gives I
* tail 10 x 50 uA = 0.5 mA
xtm tm ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* low-Vt clock pair, 8 um switches fully on 0.5 V differential
xckm1 sm ckp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xckm2 hm ckn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-Vt data pair, 6 um so that the three-high stack fits at ss
xdm1 ip qp sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdm2 im qm sm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pair, loop gain near 3 with the loads
xhm1 ip im hm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhm2 im ip hm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* slave latch, transparent while ckn is high, gives Q a quarter period after I
xts ts ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcks1 ss ckn ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcks2 hs ckp ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xds1 qm ip ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xds2 qp im ss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs1 qp qm hs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhs2 qm qp hs vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch loads, 1.28 kohm (body and heads) x 0.5 mA = 0.64 V swing
xrip vdd ip vss sky130_fd_pr__res_high_po w=0.69 l=1.6
xrim vdd im vss sky130_fd_pr__res_high_po w=0.69 l=1.6
xrqp vdd qp vss sky130_fd_pr__res_high_po w=0.69 l=1.6
xrqm vdd qm vss sky130_fd_pr__res_high_po w=0.69 l=1.6

* converter coupling
* The latch outputs sit near vdd, where a converter pair's common source would stay
* above the inverter threshold, so each output is AC-coupled onto vbc. About
* 65 kohm with 54 fF gives 3.5 ns, which passes the 400 MHz edges and settles in 30 ns.
xccip ip cip sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccim im cim sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccqp qp cqp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccqm qm cqm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrcip vbc cip vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xrcim vbc cim vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xrcqp vbc cqp vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xrcqm vbc cqm vss sky130_fd_pr__res_xhigh_po w=0.35 l=10

* phase 0 converter
* tail 3 x 50 uA. The drawn co carries 10 fF of wiring beside 8 fF of gates, and
* at 2 x 50 uA its slow edges moved the duty by 3.4% between ss and ff.
xct0 cs0 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* low-Vt pair, steers all of it on 0.5 V differential
xc10 cd0 cim cs0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc20 co0 cip cs0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small mirror, its pole adds under 15 ps to the rising output
xc30 cd0 cd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc40 co0 cd0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* restores the edge and drives the trim input, 30 fF of gates and 17 fF of wiring
xpcv0 w0 co0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncv0 w0 co0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ck400 tap ahead of the trim stage, the same inverter on every phase
xpiso0 ck400 co0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xniso0 ck400 co0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 0 rising-edge trim
* drives the fall stage, the NOR reset and the AOI select, 40 fF of gates and 30 fF
* of wiring, so that the fall path gains no more gate delay than the rise path
xpwb0 wb0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwb0 wb0 w0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Node x falls at the constant current of xsx, so each unit capacitor adds
* C V / I whatever the corner's drive. I is a copy of vdd over the bias block's
* res_high_po, so the step tracks R times C and not the MIM alone.
* recharges up to 280 fF within the half period
xpx0 x0 w0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* switch, about 0.2 V at the source current
xnx0 x0 w0 mx0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source, 27 x the trim diode = 1.35 mA
xsx0 mx0 vbt vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
* 6-bit DAC, unit 1 x 1 um MIM (2.65 fF at tt) with a 0.42 um switch a unit
xcr0_0 x0 r0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsr0_0 r0_0 tr0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcr0_1 x0 r0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsr0_1 r0_1 tr0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcr0_2 x0 r0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsr0_2 r0_2 tr0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcr0_3 x0 r0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsr0_3 r0_3 tr0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcr0_4 x0 r0_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsr0_4 r0_4 tr0_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcr0_5 x0 r0_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsr0_5 r0_5 tr0_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
* 24 fixed units and the node's 45 fF of wiring (about 17 units) set 48% high
* time at mid code
xcrx0 x0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=24
* NOR of wb and x, so that a rises late and falls at once
* wide series pull-up and a weak x pull-down trip early on the ramp of x
xpa0 na0 wb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 a0 x0 na0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* resets a within 40 ps of wb rising
xna0 a0 wb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb0 a0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 0 falling-edge trim
* starved stage as for x, driven from wb
xpy0 y0 wb0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xny0 y0 wb0 my0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* source, 30 x the trim diode
xsy0 my0 vbt vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcf0_0 y0 f0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsf0_0 f0_0 tf0_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcf0_1 y0 f0_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsf0_1 f0_1 tf0_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcf0_2 y0 f0_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsf0_2 f0_2 tf0_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcf0_3 y0 f0_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsf0_3 f0_3 tf0_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcf0_4 y0 f0_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsf0_4 f0_4 tf0_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcf0_5 y0 f0_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsf0_5 f0_5 tf0_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
* Keep y falling after a at code 0 with 16 fixed units and the node's 44 fF of
* wiring, or the falling edge would follow a and the DAC would lose its lowest
* codes. With 8 units the span below mid code fell to 34.7 ps at ff.
xcfx0 y0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
* AOI: bb = not (a or (y and wb)). The y term is enabled by wb only, so
* the recharge of y on the rising edge cannot reach the output.
* pull-up sized near a 2 um inverter through two in series
xpc0 nb0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd0 bb0 y0 nb0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe0 bb0 wb0 nb0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down balanced against the pull-up
xnc0 bb0 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd0 bb0 y0 nd0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xne0 nd0 wb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 0 output buffer and monitor taps
* taper of about 3.5 into 200 fF
xpb10 p10 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb10 p10 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb20 p20 p10 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb20 p20 p10 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb30 clk0 p20 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb30 clk0 p20 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Each tap inverter sees the same edges from opposite sides (p2 and clk),
* so its own rise and fall difference cancels in tap minus tapb. What remains in the
* duty reading is half the last inverter's rise and fall difference, which is larger at ff.
* narrower than tapb's PMOS, so tap rises late enough to centre the drawn divider's duty reading between ss and ff
xpt0 tap0 p20 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 3 um, since a 0.42 um NMOS moved its tap edge by up to 50 ps with mismatch
xnt0 tap0 p20 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 6/3 um, a fast edge into the monitor's 20 fF buffer
xptb0 tap0b clk0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntb0 tap0b clk0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 90 converter, sized as phase 0
xct90 cs90 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc190 cd90 cqm cs90 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc290 co90 cqp cs90 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc390 cd90 cd90 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc490 co90 cd90 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcv90 w90 co90 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncv90 w90 co90 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpiso90 dum90 co90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xniso90 dum90 co90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy ck400 load, 17 fF for the TSPC input and its route
xcdum90 dum90 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* phase 90 rising-edge trim, sized as phase 0
xpwb90 wb90 w90 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwb90 wb90 w90 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx90 x90 w90 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnx90 x90 w90 mx90 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsx90 mx90 vbt vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcr90_0 x90 r90_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsr90_0 r90_0 tr90_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcr90_1 x90 r90_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsr90_1 r90_1 tr90_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcr90_2 x90 r90_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsr90_2 r90_2 tr90_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcr90_3 x90 r90_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsr90_3 r90_3 tr90_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcr90_4 x90 r90_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsr90_4 r90_4 tr90_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcr90_5 x90 r90_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsr90_5 r90_5 tr90_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcrx90 x90 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=24
xpa90 na90 wb90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb90 a90 x90 na90 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna90 a90 wb90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb90 a90 x90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 90 falling-edge trim, sized as phase 0
xpy90 y90 wb90 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xny90 y90 wb90 my90 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy90 my90 vbt vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcf90_0 y90 f90_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsf90_0 f90_0 tf90_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcf90_1 y90 f90_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsf90_1 f90_1 tf90_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcf90_2 y90 f90_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsf90_2 f90_2 tf90_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcf90_3 y90 f90_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsf90_3 f90_3 tf90_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcf90_4 y90 f90_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsf90_4 f90_4 tf90_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcf90_5 y90 f90_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsf90_5 f90_5 tf90_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcfx90 y90 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xpc90 nb90 a90 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd90 bb90 y90 nb90 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe90 bb90 wb90 nb90 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc90 bb90 a90 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd90 bb90 y90 nd90 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xne90 nd90 wb90 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 90 output buffer and monitor taps, sized as phase 0
xpb190 p190 bb90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb190 p190 bb90 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb290 p290 p190 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb290 p290 p190 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb390 clk90 p290 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb390 clk90 p290 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt90 tap90 p290 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnt90 tap90 p290 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptb90 tap90b clk90 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntb90 tap90b clk90 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 180 converter, sized as phase 0
xct180 cs180 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1180 cd180 cip cs180 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2180 co180 cim cs180 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3180 cd180 cd180 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4180 co180 cd180 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcv180 w180 co180 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncv180 w180 co180 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpiso180 dum180 co180 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xniso180 dum180 co180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdum180 dum180 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* phase 180 rising-edge trim, sized as phase 0
xpwb180 wb180 w180 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwb180 wb180 w180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx180 x180 w180 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnx180 x180 w180 mx180 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsx180 mx180 vbt vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcr180_0 x180 r180_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsr180_0 r180_0 tr180_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcr180_1 x180 r180_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsr180_1 r180_1 tr180_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcr180_2 x180 r180_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsr180_2 r180_2 tr180_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcr180_3 x180 r180_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsr180_3 r180_3 tr180_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcr180_4 x180 r180_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsr180_4 r180_4 tr180_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcr180_5 x180 r180_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsr180_5 r180_5 tr180_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcrx180 x180 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=24
xpa180 na180 wb180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb180 a180 x180 na180 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna180 a180 wb180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb180 a180 x180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 180 falling-edge trim, sized as phase 0
xpy180 y180 wb180 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xny180 y180 wb180 my180 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy180 my180 vbt vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcf180_0 y180 f180_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsf180_0 f180_0 tf180_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcf180_1 y180 f180_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsf180_1 f180_1 tf180_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcf180_2 y180 f180_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsf180_2 f180_2 tf180_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcf180_3 y180 f180_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsf180_3 f180_3 tf180_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcf180_4 y180 f180_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsf180_4 f180_4 tf180_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcf180_5 y180 f180_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsf180_5 f180_5 tf180_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcfx180 y180 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xpc180 nb180 a180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd180 bb180 y180 nb180 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe180 bb180 wb180 nb180 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc180 bb180 a180 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd180 bb180 y180 nd180 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xne180 nd180 wb180 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 180 output buffer and monitor taps, sized as phase 0
xpb1180 p1180 bb180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1180 p1180 bb180 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2180 p2180 p1180 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb2180 p2180 p1180 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb3180 clk180 p2180 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb3180 clk180 p2180 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt180 tap180 p2180 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnt180 tap180 p2180 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptb180 tap180b clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntb180 tap180b clk180 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* phase 270 converter, sized as phase 0
xct270 cs270 ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc1270 cd270 cqp cs270 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2270 co270 cqm cs270 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3270 cd270 cd270 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4270 co270 cd270 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcv270 w270 co270 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xncv270 w270 co270 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpiso270 dum270 co270 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xniso270 dum270 co270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdum270 dum270 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* phase 270 rising-edge trim, sized as phase 0
xpwb270 wb270 w270 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwb270 wb270 w270 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpx270 x270 w270 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnx270 x270 w270 mx270 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsx270 mx270 vbt vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
xcr270_0 x270 r270_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsr270_0 r270_0 tr270_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcr270_1 x270 r270_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsr270_1 r270_1 tr270_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcr270_2 x270 r270_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsr270_2 r270_2 tr270_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcr270_3 x270 r270_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsr270_3 r270_3 tr270_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcr270_4 x270 r270_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsr270_4 r270_4 tr270_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcr270_5 x270 r270_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsr270_5 r270_5 tr270_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcrx270 x270 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=24
xpa270 na270 wb270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb270 a270 x270 na270 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna270 a270 wb270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb270 a270 x270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 270 falling-edge trim, sized as phase 0
xpy270 y270 wb270 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xny270 y270 wb270 my270 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsy270 my270 vbt vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcf270_0 y270 f270_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1
xsf270_0 f270_0 tf270_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xcf270_1 y270 f270_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
xsf270_1 f270_1 tf270_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xcf270_2 y270 f270_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4
xsf270_2 f270_2 tf270_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xcf270_3 y270 f270_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8
xsf270_3 f270_3 tf270_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcf270_4 y270 f270_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xsf270_4 f270_4 tf270_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xcf270_5 y270 f270_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32
xsf270_5 f270_5 tf270_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xcfx270 y270 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16
xpc270 nb270 a270 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd270 bb270 y270 nb270 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpe270 bb270 wb270 nb270 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc270 bb270 a270 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd270 bb270 y270 nd270 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xne270 nd270 wb270 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* phase 270 output buffer and monitor taps, sized as phase 0
xpb1270 p1270 bb270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1270 p1270 bb270 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2270 p2270 p1270 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb2270 p2270 p1270 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb3270 clk270 p2270 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb3270 clk270 p2270 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpt270 tap270 p2270 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnt270 tap270 p2270 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xptb270 tap270b clk270 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xntb270 tap270b clk270 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends qdiv
