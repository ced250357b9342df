* Tri-state phase-frequency detector

.subckt pfd ref fb up upb dn dnb lock_err vdd vss

* up flop
* Node xu precharges while ref is low and upi_b falls on the rising ref edge.
* The rst PMOS in series with the precharge avoids a fight when rst arrives while ref is low.
* precharge pair 0.84, xu only loads upi_b's pull-up and the n stack
xmpu1 nu rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpu2 xu ref nu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* discharges xu within 30 ps of rst
xmnu1 xu rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* 2.0 ends the pulse 57 ps after xu falls, against about 15 fF on upi_b
xmpu3 upi_b xu vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack of 1.0 starts the pulse 70 ps after ref, clock device next to the output
xmnu2 upi_b ref mu vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnu3 mu xu vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn flop, sized as the up flop
xmpd1 nd rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd2 xd fb nd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd1 xd rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmpd3 dni_b xd vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd2 dni_b fb md vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd3 md xd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset delay
* The loop upi_b, both, rstb, rst, xu, upi_b takes about 240 ps at tt, which sets the
* shortest up or dn pulse. Every gate in it is a plain minimum-length gate.
* nor pull-up 1.26 in series, rises 75 ps after the later input
xmpr1 nr1 upi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpr2 both dni_b nr1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* minimum, both only needs to fall before the next edge
xmnr1 both upi_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr2 both dni_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two stages, 40 ps each, the second drives 3 um of gate and cw_rst
xmpr3 rstb both vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmnr3 rstb both vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmpr4 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr4 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up and upb
* upb comes through two inverters and up through an always-on pass gate and one
* inverter, so both cross within a few ps. The sizes were matched on the pump's
* inputs, where up carries about twice the gate of upb.
* first inverter of upb, p 1.25 and n 0.64 balance the pass gate's rise and fall
xmpu4 upn upi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmnu4 upn upi_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* upb driver for about 10 fF of pump gate and cw_upb
xmpu5 upb upn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnu5 upb upn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate, the wide PMOS speeds the rising upp behind the larger up driver
xmpu6 upp vss upi_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnu6 upp vdd upi_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* up driver for about 20 fF of pump gate, n 2.6 so the falling edge keeps up with upb
xmpu7 up upp vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnu7 up upp vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* dn and dnb
* Here dnb carries about three times the gate of dn, so the two-inverter side is the larger.
* first inverter of dnb, sized to drive the larger dnb driver on time
xmpd4 dnn dni_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xmnd4 dnn dni_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dnb driver for about 15 fF of pump gate
xmpd5 dnb dnn vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd5 dnb dnn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* pass gate, small because the dn driver is small
xmpd6 dnp vss dni_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnd6 dnp vdd dni_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn driver for about 6 fF of pump gate and cw_dn
xmpd7 dn dnp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd7 dn dnp vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lock window
* Node either is high while up or dn is. Its RC (about 28 kohm and 22 fF) reaches the
* threshold of the next inverter only for a pulse wider than about 520 ps at tt.
* nand pull-ups 1.0, small against the resistor so the RC sets the time
xmpw1 either upi_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpw2 either dni_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, the RC has 19 ns to discharge
xmnw1 either upi_b nw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnw2 nw dni_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.35 x 26 high-po, about 28 kohm
xrw either slow vss sky130_fd_pr__res_high_po w=0.35 l=26
* 3.2 x 3.2 MIM, about 22 fF, sets the window
xcw slow vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* threshold inverter, minimum so it adds little to the 22 fF
xmpw3 wide_b slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnw3 wide_b slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flag, set by a wide pulse and cleared while ref is low
* set PMOS 0.84 against a clear NMOS of l = 1, so a set during the clear wins
xmpw4 flag wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnw4 flag refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* refb rises slowly (l = 0.5) so the clear starts after the sampler has taken flag
xmpw5 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnw5 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampler
* A negative-edge TSPC flop samples flag on the falling ref edge, half a reference
* period after the comparison, and the clear starts one inverter later.
* near-minimum devices, 50 MHz and a few fF a node
xmns1 s1 flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns2 sa ref s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps1 sa flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns3 sb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked PMOS at the supply, so that s2 never shares its charge with a low sb
xmps3 s2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmps2 sb sa s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns4 sq sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps4 sq ref s3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmps5 s3 sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* output inverter, static drive for a kit input and 100 um of route
xmpo lock_err sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmno lock_err sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper on sq, which floats for half a reference period while ref is high
* Without it, leakage lifts a low sq by 0.24 V at ff, 125 C. Long channels keep it
* weak enough for the sampler's own stages to overturn at ss, -40 C.
xmpk sq lock_err vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnk sq lock_err vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, 0.1 fF/um
* outputs to the pump, about 50 um each
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
* rst spans both flops, about 20 um
cw_rst rst vss 2f
* lock_err to the logic, about 100 um
cw_lock_err lock_err vss 10f

.ends pfd
