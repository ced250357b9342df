* Kit inverters for the wrdata reader
* The rows from 1.56 to 1.68 ns of wave_sky130_inverters.txt, with its header, form the reader's fixture.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inv

vdd vdd 0 1.8
vss vss 0 0

* pulse through 50 ohm into an inverter pair
vref src 0 pulse(0 1.8 0.2n 100p 100p 0.525n 1.25n)
rsrc src ref 50
xi1 ref outn vdd vss inv
xi2 outn outp vdd vss inv
cp outp 0 20f
cn outn 0 20f

* five-stage ring near 1.5 GHz
xr1 r5 r1 vdd vss inv
xr2 r1 r2 vdd vss inv
xr3 r2 r3 vdd vss inv
xr4 r3 r4 vdd vss inv
xr5 r4 r5 vdd vss inv
cr1 r1 0 10f
cr2 r2 0 10f
cr3 r3 0 10f
cr4 r4 0 10f
cr5 r5 0 10f
.ic v(r1)=0 v(r2)=1.8 v(r3)=0 v(r4)=1.8 v(r5)=0

* 1 ps steps give over 600 points a ring cycle
.options method=trap
.control
set num_threads=1
tran 1p 6n uic
set wr_singlescale
set wr_vecnames
wrdata wave_sky130_inverters.txt v(ref) v(outp) v(outn) v(r5)
quit
.endc
.end
