Quadrature divider trim DAC of phase 0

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
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tf0_0 tf0_1 tf0_2 tf0_3 tf0_4 tf0_5
+ lo90 lo90 lo90 lo90 lo90 hi90 lo90 lo90 lo90 lo90 lo90 hi90
+ lo180 lo180 lo180 lo180 lo180 hi180 lo180 lo180 lo180 lo180 lo180 hi180
+ lo270 lo270 lo270 lo270 lo270 hi270 lo270 lo270 lo270 lo270 lo270 hi270
+ ib_qdiv vddq vss qdiv

* phase 0 codes through kit buffers, the other phases tied at 32
.param rc0=0 rc1=0 rc2=0 rc3=0 rc4=0 rc5=1
.param fc0=0 fc1=0 fc2=0 fc3=0 fc4=0 fc5=1
vrc0 rc0 0 {rc0*vdd}
xbr0 rc0 vss vss vdd vdd tr0_0 sky130_fd_sc_hd__buf_2
vrc1 rc1 0 {rc1*vdd}
xbr1 rc1 vss vss vdd vdd tr0_1 sky130_fd_sc_hd__buf_2
vrc2 rc2 0 {rc2*vdd}
xbr2 rc2 vss vss vdd vdd tr0_2 sky130_fd_sc_hd__buf_2
vrc3 rc3 0 {rc3*vdd}
xbr3 rc3 vss vss vdd vdd tr0_3 sky130_fd_sc_hd__buf_2
vrc4 rc4 0 {rc4*vdd}
xbr4 rc4 vss vss vdd vdd tr0_4 sky130_fd_sc_hd__buf_2
vrc5 rc5 0 {rc5*vdd}
xbr5 rc5 vss vss vdd vdd tr0_5 sky130_fd_sc_hd__buf_2
vfc0 fc0 0 {fc0*vdd}
xbf0 fc0 vss vss vdd vdd tf0_0 sky130_fd_sc_hd__buf_2
vfc1 fc1 0 {fc1*vdd}
xbf1 fc1 vss vss vdd vdd tf0_1 sky130_fd_sc_hd__buf_2
vfc2 fc2 0 {fc2*vdd}
xbf2 fc2 vss vss vdd vdd tf0_2 sky130_fd_sc_hd__buf_2
vfc3 fc3 0 {fc3*vdd}
xbf3 fc3 vss vss vdd vdd tf0_3 sky130_fd_sc_hd__buf_2
vfc4 fc4 0 {fc4*vdd}
xbf4 fc4 vss vss vdd vdd tf0_4 sky130_fd_sc_hd__buf_2
vfc5 fc5 0 {fc5*vdd}
xbf5 fc5 vss vss vdd vdd tf0_5 sky130_fd_sc_hd__buf_2
vhalf half 0 {vdd/2}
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
.options method=trap

.control

* rise code 32, fall code 32
tran 3p 34n 0 3p
let vh = v(half)[0]
set vth = "$&vh"
meas tran kr_m when v(ck400)=$vth rise=2 td=25n
meas tran ra_m when v(clk0)=$vth rise=2 td=25n
meas tran kf_m when v(ck400)=$vth fall=2 td=25n
meas tran fa_m when v(clk0)=$vth fall=2 td=25n
* the input is exactly 1.6 GHz, so each delay is taken modulo 2.5 ns
let dr = (ra_m - kr_m) - 2.5e-9*floor((ra_m - kr_m)/2.5e-9)
let df = (fa_m - kf_m) - 2.5e-9*floor((fa_m - kf_m)/2.5e-9)

* rise code 0, fall code 32
alterparam rc0=0
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=0
alterparam fc0=0
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_r0 when v(ck400)=$vth rise=2 td=25n
meas tran ra_r0 when v(clk0)=$vth rise=2 td=25n
meas tran kf_r0 when v(ck400)=$vth fall=2 td=25n
meas tran fa_r0 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_r0 - kr_r0) - 2.5e-9*floor((ra_r0 - kr_r0)/2.5e-9)
let df = (fa_r0 - kf_r0) - 2.5e-9*floor((fa_r0 - kf_r0)/2.5e-9)

* rise code 31, fall code 32
alterparam rc0=1
alterparam rc1=1
alterparam rc2=1
alterparam rc3=1
alterparam rc4=1
alterparam rc5=0
alterparam fc0=0
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_r31 when v(ck400)=$vth rise=2 td=25n
meas tran ra_r31 when v(clk0)=$vth rise=2 td=25n
meas tran kf_r31 when v(ck400)=$vth fall=2 td=25n
meas tran fa_r31 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_r31 - kr_r31) - 2.5e-9*floor((ra_r31 - kr_r31)/2.5e-9)
let df = (fa_r31 - kf_r31) - 2.5e-9*floor((fa_r31 - kf_r31)/2.5e-9)

* rise code 33, fall code 32
alterparam rc0=1
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=1
alterparam fc0=0
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_r33 when v(ck400)=$vth rise=2 td=25n
meas tran ra_r33 when v(clk0)=$vth rise=2 td=25n
meas tran kf_r33 when v(ck400)=$vth fall=2 td=25n
meas tran fa_r33 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_r33 - kr_r33) - 2.5e-9*floor((ra_r33 - kr_r33)/2.5e-9)
let df = (fa_r33 - kf_r33) - 2.5e-9*floor((fa_r33 - kf_r33)/2.5e-9)

* rise code 63, fall code 32
alterparam rc0=1
alterparam rc1=1
alterparam rc2=1
alterparam rc3=1
alterparam rc4=1
alterparam rc5=1
alterparam fc0=0
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_r63 when v(ck400)=$vth rise=2 td=25n
meas tran ra_r63 when v(clk0)=$vth rise=2 td=25n
meas tran kf_r63 when v(ck400)=$vth fall=2 td=25n
meas tran fa_r63 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_r63 - kr_r63) - 2.5e-9*floor((ra_r63 - kr_r63)/2.5e-9)
let df = (fa_r63 - kf_r63) - 2.5e-9*floor((fa_r63 - kf_r63)/2.5e-9)

* rise code 32, fall code 0
alterparam rc0=0
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=1
alterparam fc0=0
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=0
reset
tran 3p 34n 0 3p
meas tran kr_f0 when v(ck400)=$vth rise=2 td=25n
meas tran ra_f0 when v(clk0)=$vth rise=2 td=25n
meas tran kf_f0 when v(ck400)=$vth fall=2 td=25n
meas tran fa_f0 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_f0 - kr_f0) - 2.5e-9*floor((ra_f0 - kr_f0)/2.5e-9)
let df = (fa_f0 - kf_f0) - 2.5e-9*floor((fa_f0 - kf_f0)/2.5e-9)

* rise code 32, fall code 31
alterparam rc0=0
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=1
alterparam fc0=1
alterparam fc1=1
alterparam fc2=1
alterparam fc3=1
alterparam fc4=1
alterparam fc5=0
reset
tran 3p 34n 0 3p
meas tran kr_f31 when v(ck400)=$vth rise=2 td=25n
meas tran ra_f31 when v(clk0)=$vth rise=2 td=25n
meas tran kf_f31 when v(ck400)=$vth fall=2 td=25n
meas tran fa_f31 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_f31 - kr_f31) - 2.5e-9*floor((ra_f31 - kr_f31)/2.5e-9)
let df = (fa_f31 - kf_f31) - 2.5e-9*floor((fa_f31 - kf_f31)/2.5e-9)

* rise code 32, fall code 33
alterparam rc0=0
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=1
alterparam fc0=1
alterparam fc1=0
alterparam fc2=0
alterparam fc3=0
alterparam fc4=0
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_f33 when v(ck400)=$vth rise=2 td=25n
meas tran ra_f33 when v(clk0)=$vth rise=2 td=25n
meas tran kf_f33 when v(ck400)=$vth fall=2 td=25n
meas tran fa_f33 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_f33 - kr_f33) - 2.5e-9*floor((ra_f33 - kr_f33)/2.5e-9)
let df = (fa_f33 - kf_f33) - 2.5e-9*floor((fa_f33 - kf_f33)/2.5e-9)

* rise code 32, fall code 63
alterparam rc0=0
alterparam rc1=0
alterparam rc2=0
alterparam rc3=0
alterparam rc4=0
alterparam rc5=1
alterparam fc0=1
alterparam fc1=1
alterparam fc2=1
alterparam fc3=1
alterparam fc4=1
alterparam fc5=1
reset
tran 3p 34n 0 3p
meas tran kr_f63 when v(ck400)=$vth rise=2 td=25n
meas tran ra_f63 when v(clk0)=$vth rise=2 td=25n
meas tran kf_f63 when v(ck400)=$vth fall=2 td=25n
meas tran fa_f63 when v(clk0)=$vth fall=2 td=25n
let dr = (ra_f63 - kr_f63) - 2.5e-9*floor((ra_f63 - kr_f63)/2.5e-9)
let df = (fa_f63 - kf_f63) - 2.5e-9*floor((fa_f63 - kf_f63)/2.5e-9)

* steps and spans in ps, each run's edges kept in its own plot (tran1 to tran9)
let rise_m = tran1.dr
let rise_r0 = tran2.dr
let rise_r31 = tran3.dr
let rise_r33 = tran4.dr
let rise_r63 = tran5.dr
let fall_m = tran1.df
let fall_f0 = tran6.df
let fall_f31 = tran7.df
let fall_f33 = tran8.df
let fall_f63 = tran9.df
let dac_step_rise_ps = 1e12*max(max(rise_m-rise_r31, rise_r33-rise_m), (rise_r63-rise_r0)/63)
let dac_span_rise_ps = 1e12*min(rise_m-rise_r0, rise_r63-rise_m)
let dac_step_fall_ps = 1e12*max(max(fall_m-fall_f31, fall_f33-fall_m), (fall_f63-fall_f0)/63)
let dac_span_fall_ps = 1e12*min(fall_m-fall_f0, fall_f63-fall_m)

* each DAC must leave the other edge alone
let rise_from_fall_ps = 1e12*max(abs(tran6.dr-rise_m), abs(tran9.dr-rise_m))
let fall_from_rise_ps = 1e12*max(abs(tran2.df-fall_m), abs(tran5.df-fall_m))
print dac_step_rise_ps dac_span_rise_ps dac_step_fall_ps dac_span_fall_ps
print rise_from_fall_ps fall_from_rise_ps
rusage all
.endc
.end
