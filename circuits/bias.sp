* Bias generator
.subckt bias en ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd vss

* enable inverter
* minimum size, it drives one switch gate
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference divider, vref at 0.5 vdd
* The switch sits at the top so that every divider falls to vss when disabled. It is wide
* so that its 0.1 kohm moves the taps by under 0.3%.
xstr ntop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two equal 45 kohm halves, 20 uA, enough for a gate-only load
xrra ntop vref vss sky130_fd_pr__res_high_po w=1.41 l=194.2
xrrb vref vss vss sky130_fd_pr__res_high_po w=1.41 l=194.2

* preset divider, 0.4722 vdd from about 7 kohm
* It has its own string, so the load that the pump puts on vpreset during a precharge
* never reaches vref or the amplifier's tail. 14.6 and 13.3 kohm give the 7 kohm source.
xrpa ntop vpreset vss sky130_fd_pr__res_high_po w=1.41 l=62.5
xrpb vpreset vss vss sky130_fd_pr__res_high_po w=1.41 l=56.6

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
