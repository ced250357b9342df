* Bias generator
.subckt bias en start0 start1 start2 ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd vss

* enable inverter
* minimum size, it drives one switch gate
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference divider, vref at 0.5 vdd
* The switch sits at the top so that every divider falls to vss when disabled. It is wide
* so that its 0.1 kohm drops only 8 mV.
xstr ntop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two equal 45 kohm halves, 20 uA, enough for a gate-only load
xrra ntop vref vss sky130_fd_pr__res_high_po w=1.41 l=194.2
xrrb vref vss vss sky130_fd_pr__res_high_po w=1.41 l=194.2

* preset string, eight taps from 0.306 to 0.694 vdd in steps of vdd/18
* It has its own string, so the load that the pump puts on vpreset during a precharge
* never reaches vref or the amplifier's tail. About 28 kohm in all, 64 uA, and tap 3
* sits at 0.472 vdd, the middle of the control window where band search runs.
* 8.56 kohm, 0.306 of the string
xrp0 tap0 vss vss sky130_fd_pr__res_high_po w=1.41 l=35.89
* 1.56 kohm a step, vdd/18 or about 0.3% of frequency at the oscillator's gain
xrp1 tap1 tap0 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp4 tap4 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp5 tap5 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp6 tap6 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
xrp7 tap7 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=5.54
* 8.34 kohm, 0.22 kohm short of 0.306 of the string because the enable switch drops 8 mV
xrp8 ntop tap7 vss sky130_fd_pr__res_high_po w=1.41 l=34.95

* start code inverters
* minimum size, because the code changes only while a tap is being settled
xs0p start0b start0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs0n start0b start0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p start1b start1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1n start1b start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p start2b start2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n start2b start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap selector, a tree of transmission gates, start0 first
* NMOS 8 and PMOS 16 um keep the three gates in series at 0.2 to 3 kohm over the taps
* and corners, small beside the string's 7 kohm and the filter's R2, which set how
* fast C1 follows a tap change.
xa0n sel01 start0b tap0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa0p sel01 start0 tap0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa1n sel01 start0 tap1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1p sel01 start0b tap1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2n sel23 start0b tap2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa2p sel23 start0 tap2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa3n sel23 start0 tap3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa3p sel23 start0b tap3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa4n sel45 start0b tap4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa4p sel45 start0 tap4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa5n sel45 start0 tap5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa5p sel45 start0b tap5 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa6n sel67 start0b tap6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa6p sel67 start0 tap6 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa7n sel67 start0 tap7 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa7p sel67 start0b tap7 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb0n sel03 start1b sel01 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb0p sel03 start1 sel01 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1n sel03 start1 sel23 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1p sel03 start1b sel23 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2n sel47 start1b sel45 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2p sel47 start1 sel45 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb3n sel47 start1 sel67 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb3p sel47 start1b sel67 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc0n vpreset start2b sel03 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc0p vpreset start2 sel03 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1n vpreset start2 sel47 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1p vpreset start2b sel47 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* error amplifier
* The tail is biased from vref rather than from the loop, so the loop has no zero-current state.
* lvt pair at l = 1 for a 0.9 V input with room for the tail, about 2 uA a side
xan1 na x tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan2 pbias vref tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap1 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap2 pbias na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 4 uA at 0.9 V on the gate; the loop works with anything from 1 to 20 uA
xatl tail vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pF to vdd keeps the loop's second pole at x clear of the crossover and pbias
* moving with vdd
xcc pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reference current, vref across the resistor
* 25 uA from 0.9 V on 36 kohm, w = 1.41 like the loop filter's R2
* l = 2 and lvt give the mirror a 0.85 V drain, close to the outputs' 1 V
xmst x pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrref x vss vss sky130_fd_pr__res_high_po w=1.41 l=155.1

* outputs, twice the reference
xocp ib_cp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xovc ib_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xodv ib_div2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xoqd ib_qdiv pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xocm ib_comp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* shutdown
* pulls pbias to vdd while en is low; minimum size because it fights nothing
xoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
