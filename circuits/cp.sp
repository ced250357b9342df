* Current-steering charge pump
.subckt cp up upb dn dnb vcp preset vpreset ibias vdd vss

* sink mirror, 50 uA units
* l = 1 and w = 10 keep the unit near 0.15 V overdrive, so the sink is saturated at 0.38 V.
xdin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The pump current is m units. Each unit is 4% wider than the diode because the sink runs
* at 0.38 V against the diode's 0.75 V; change m (here and on xsrc) to scale the pump.
* m = 8 gives 400 uA, scaled against the oscillator's measured Kvco (42 MHz/V at tt) to
* centre the loop bandwidth over the corners.
xsink nd ibias vss vss sky130_fd_pr__nfet_01v8 w=10.41 l=1 ad=3.0189 as=3.0189 pd=21.4 ps=21.4 m=8

* source mirror, 50 uA units
xcopy pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* l = 2 gives the sharpest knee of the kit's PMOS at 0.4 V, which the window's top end needs.
xdip pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
* 3% wider than the diode, trimmed at tt so that up matches down at 0.85 V
xsrc pd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=103.3 l=2 ad=29.957 as=29.957 pd=207.18 ps=207.18 m=8

* steering switches
* An on switch has its gate at vlo or vcn rather than at a rail, so it works as the cascode
* of its source and holds pd and nd about 0.4 V from their rails over most of the window.
* 20 um at the shortest length keeps the gate near 50 fF for 200 ps pulses and still
* leaves the source 0.3 V at the top of the window
xsuo pd gpo vcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsur pd gpr vrep vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.1 V drop at 500 uA when vcp is at the bottom of the window
xsdo nd gno vcp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdr nd gnr vrep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink cascode level vcn, a tenth-size switch at one unit, an eighth of the pump's current,
* on 0.38 V, so the replica runs 25% denser than the output switch
xvcns vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xvcnd vcn vcn vcns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 7.6 kohm, so the drop follows the bias current and with it the supply
xrvcn vcns vss vss sky130_fd_pr__res_high_po w=1.41 l=31.8
xcvcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* source cascode level vlo, likewise a tenth-size switch at an eighth of the current, on 0.42 V
xvlos vlo ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvlod vlo vlo vlos vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrvlo vdd vlos vss sky130_fd_pr__res_high_po w=1.41 l=35.3
* 4 pF, because every falling edge of a source switch gate dumps charge into vlo
xcvlo vlo vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* preset inverter
xpip presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source switch drivers, swinging from vlo to vdd
* The pull-downs are strong and the pull-ups weak, so that an output switch closes before
* its replica switch opens and pd never rises between them. Without this the current
* overshot by 20% at the start of every up pulse. xgpo1 and xgpo2 at 2.2 um set the end of
* the up pulse so that equal up and dn pulses leave no net charge at tt.
* gpo = nand(up, presetb)
xgpo1 gpo up vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xgpo2 gpo presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xgpo3 gpo up gpos vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgpo4 gpos presetb vlo vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gpr = not(upb)
xgpr1 gpr upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xgpr2 gpr upb vlo vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink switch drivers, swinging from vss to vcn
* The same order, with the output switch's gate rising fast through wide series PMOS.
* The pull-ups are lvt with their well on vcn. Regular PMOS with the well on vdd had only
* about 0.2 V of overdrive from vcn, so the sink turned on about 110 ps after dnb at every
* corner while the source side scaled with the corner, and the static phase offset spread
* over 40 ps between ff and ss.
* gno = nor(dnb, preset)
xgno1 gnos dnb vcn vcn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgno2 gno preset gnos vcn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgno3 gno dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgno4 gno preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gnr = not(dn)
xgnr1 gnr dn vcn vcn sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgnr2 gnr dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica buffer, two single-stage amplifiers sharing the output vrep
* The NMOS pair follows vcp above about 0.7 V and the PMOS pair below about 0.9 V.
* one unit, 50 uA, for each tail
xbtn bnt ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbn1 bna vcp bnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 vrep vrep bnt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp1 bna bna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp2 vrep bna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtp bpt pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xbp3 bnb vcp bpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp4 vrep vrep bpt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbn3 bnb bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn4 vrep bnb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 pF holds vrep within 0.1 V while a one-sided 1 ns pulse takes 0.5 pC from it
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset switch
* about 0.3 kohm, small against the 7 kohm of vpreset
xtgn vcp preset vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp vcp presetb vpreset vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads
* 50 um across the block on each output-side net
cw_vcp vcp vss 5f
cw_vrep vrep vss 5f
cw_pd pd vss 5f
cw_nd nd vss 5f
.ends cp
