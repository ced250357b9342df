Quadrature divider phases at mid code

* supplies, qdiv on its own rail for its power
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vss vss 0 0

* oscillator stand-in
* 1.2 V peak-to-peak a side around vdd/2. The tank's parallel resistance at
* resonance is Q wL = 11 x 24 ohm, about 265 ohm across, so each side goes
* through 130 ohm.
.param fosc=1.6e9
vtp tp 0 sin({vdd/2} 0.6 {fosc} 0 0 0)
vtn tn 0 sin({vdd/2} 0.6 {fosc} 0 0 180)
rtp tp outp 130
rtn tn outn 130

* bias currents, each from its cell's rail
ibd vdd ib_div2 50u
ibq vddq ib_qdiv 50u

* dividers
xdiv2 outp outn d2p d2n ib_div2 vdd vss cml_div2
cw_d2p d2p vss 15f
cw_d2n d2n vss 15f
xqdiv d2p d2n clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ lo0 lo0 lo0 lo0 lo0 hi0 lo0 lo0 lo0 lo0 lo0 hi0
+ lo90 lo90 lo90 lo90 lo90 hi90 lo90 lo90 lo90 lo90 lo90 hi90
+ lo180 lo180 lo180 lo180 lo180 hi180 lo180 lo180 lo180 lo180 lo180 hi180
+ lo270 lo270 lo270 lo270 lo270 hi270 lo270 lo270 lo270 lo270 lo270 hi270
+ ib_qdiv vddq vss qdiv

* trim codes at 32, one tie cell a phase
xtie0 vss vss vdd vdd hi0 lo0 sky130_fd_sc_hd__conb_1
xtie90 vss vss vdd vdd hi90 lo90 sky130_fd_sc_hd__conb_1
xtie180 vss vss vdd vdd hi180 lo180 sky130_fd_sc_hd__conb_1
xtie270 vss vss vdd vdd hi270 lo270 sky130_fd_sc_hd__conb_1

* loads
* 200 fF clock trees, the TSPC divide-by-8 on ck400, and 20 fF on each tap
* standing in for the monitor's averager and XOR inputs
cl0 clk0 vss 200f
cl90 clk90 vss 200f
cl180 clk180 vss 200f
cl270 clk270 vss 200f
xfb ck400 fb vdd vss tspc_div8
cw_ck400 ck400 vss 10f
ct0 tap0 vss 20f
ct0b tap0b vss 20f
ct90 tap90 vss 20f
ct90b tap90b vss 20f
ct180 tap180 vss 20f
ct180b tap180b vss 20f
ct270 tap270 vss 20f
ct270b tap270b vss 20f

* start both dividers off balance, as noise would
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.3} v(xqdiv.ip)={vdd} v(xqdiv.im)={vdd-0.1}

* 3 ps steps, 200 a cycle of the 1.6 GHz input
.options method=trap
.tran 3p 55n 0 3p

* period and power over the last eight 400 MHz cycles, 20 ns exactly
.meas tran ta when v(clk0)='vdd/2' rise=1 td=30n
.meas tran tb when v(clk0)='vdd/2' rise=9 td=30n
.meas tran tper param='(tb-ta)/8'
.meas tran iq avg i(vddq) from=30n to=50n
.meas tran id avg i(vdd) from=30n to=50n
.meas tran power_mw param='-iq*vdd*1e3'
.meas tran bench_power_mw param='-(iq+id)*vdd*1e3'
.meas tran ka when v(ck400)='vdd/2' rise=1 td=30n
.meas tran kb when v(ck400)='vdd/2' rise=9 td=30n
.meas tran ck400_mhz param='8e-6/(kb-ka)'

* edges of one cycle late in the run, each taken after r0
.meas tran r0 when v(clk0)='vdd/2' rise=6 td=30n
.meas tran f0a when v(clk0)='vdd/2' fall=6 td=30n
.meas tran f0b when v(clk0)='vdd/2' fall=7 td=30n
.meas tran r90a when v(clk90)='vdd/2' rise=6 td=30n
.meas tran r90b when v(clk90)='vdd/2' rise=7 td=30n
.meas tran r180a when v(clk180)='vdd/2' rise=6 td=30n
.meas tran r180b when v(clk180)='vdd/2' rise=7 td=30n
.meas tran f180a when v(clk180)='vdd/2' fall=6 td=30n
.meas tran f180b when v(clk180)='vdd/2' fall=7 td=30n
.meas tran f180c when v(clk180)='vdd/2' fall=8 td=30n
.meas tran r270a when v(clk270)='vdd/2' rise=6 td=30n
.meas tran r270b when v(clk270)='vdd/2' rise=7 td=30n
.meas tran f0 param='f0a>r0 ? f0a : f0b'
.meas tran r90 param='r90a>r0 ? r90a : r90b'
.meas tran r180 param='r180a>r0 ? r180a : r180b'
.meas tran r270 param='r270a>r0 ? r270a : r270b'
.meas tran f180 param='f180a>r180 ? f180a : (f180b>r180 ? f180b : f180c)'
.meas tran duty0_pct param='100*(f0-r0)/tper'
.meas tran duty180_pct param='100*(f180-r180)/tper'
.meas tran spacing_err_ps param='1e12*(r180-r0-tper/2)'
.meas tran gap_a param='r180-f0'
.meas tran gap_b param='r0+tper-f180'
.meas tran gap_ps param='1e12*min(gap_a, gap_b)'
.meas tran q1 param='360*(r90-r0)/tper-90'
.meas tran q2 param='360*(r180-r90)/tper-90'
.meas tran q3 param='360*(r270-r180)/tper-90'
.meas tran q4 param='360*(r0+tper-r270)/tper-90'
.meas tran quad_err_deg param='max(max(abs(q1), abs(q2)), max(abs(q3), abs(q4)))'
.end
