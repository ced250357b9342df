CML divide-by-2 over the oscillator range

* supplies, cml_div2 on its own rail for its power
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* oscillator stand-in
* The swing runs from 1.0 to 1.6 V peak-to-peak a side around vdd/2. The tank's
* parallel resistance at resonance is Q wL = 11 x 24 ohm, about 265 ohm across,
* so each side goes through 130 ohm.
.param fosc=1.47e9 amp=0.5
vtp tp 0 sin({vdd/2} {amp} {fosc} 0 0 0)
vtn tn 0 sin({vdd/2} {amp} {fosc} 0 0 180)
rtp tp outp 130
rtn tn outn 130

* bias currents, each from its cell's rail
ibd vddd ib_div2 50u
ibq vddq ib_qdiv 50u

* dividers
xdiv2 outp outn d2p d2n ib_div2 vddd vss cml_div2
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
.options method=trap

.control

* 1.47 GHz, 1.0 V peak-to-peak a side
tran 2.5p 24n 0 2.5p
let vd = v(d2p) - v(d2n)
meas tran da_lo_small when vd=0 rise=1 td=10n
meas tran db_lo_small when vd=0 rise=9 td=10n
meas tran ia_lo_small avg i(vddd) from=10n to=20n
meas tran sw_lo_small pp v(d2p) from=10n to=20n
let ratio = (db_lo_small - da_lo_small)*1.47e+09/8

* 1.47 GHz, 1.6 V peak-to-peak a side
alterparam fosc=1.47e+09
alterparam amp=0.8
reset
tran 2.5p 24n 0 2.5p
let vd = v(d2p) - v(d2n)
meas tran da_lo_large when vd=0 rise=1 td=10n
meas tran db_lo_large when vd=0 rise=9 td=10n
meas tran ia_lo_large avg i(vddd) from=10n to=20n
meas tran sw_lo_large pp v(d2p) from=10n to=20n
let ratio = (db_lo_large - da_lo_large)*1.47e+09/8

* 1.73 GHz, 1.0 V peak-to-peak a side
alterparam fosc=1.73e+09
alterparam amp=0.5
reset
tran 2.5p 24n 0 2.5p
let vd = v(d2p) - v(d2n)
meas tran da_hi_small when vd=0 rise=1 td=10n
meas tran db_hi_small when vd=0 rise=9 td=10n
meas tran ia_hi_small avg i(vddd) from=10n to=20n
meas tran sw_hi_small pp v(d2p) from=10n to=20n
let ratio = (db_hi_small - da_hi_small)*1.73e+09/8

* 1.73 GHz, 1.6 V peak-to-peak a side
alterparam fosc=1.73e+09
alterparam amp=0.8
reset
tran 2.5p 24n 0 2.5p
let vd = v(d2p) - v(d2n)
meas tran da_hi_large when vd=0 rise=1 td=10n
meas tran db_hi_large when vd=0 rise=9 td=10n
meas tran ia_hi_large avg i(vddd) from=10n to=20n
meas tran sw_hi_large pp v(d2p) from=10n to=20n
let ratio = (db_hi_large - da_hi_large)*1.73e+09/8

* 1.60 GHz, 1.2 V peak-to-peak a side
alterparam fosc=1.6e+09
alterparam amp=0.6
reset
tran 2.5p 24n 0 2.5p
let vd = v(d2p) - v(d2n)
meas tran da_mid when vd=0 rise=1 td=10n
meas tran db_mid when vd=0 rise=9 td=10n
meas tran ia_mid avg i(vddd) from=10n to=20n
meas tran sw_mid pp v(d2p) from=10n to=20n
let ratio = (db_mid - da_mid)*1.6e+09/8
let pwr = -1e3*ia_mid*v(vddd)[0]

* input cycles per output cycle, which must be 2 in every case
let div2_ratio_min = min(min(min(tran1.ratio, tran2.ratio), min(tran3.ratio, tran4.ratio)), tran5.ratio)
let div2_ratio_max = max(max(max(tran1.ratio, tran2.ratio), max(tran3.ratio, tran4.ratio)), tran5.ratio)
let div2_swing_min_v = min(min(min(tran1.sw_lo_small, tran2.sw_lo_large), min(tran3.sw_hi_small, tran4.sw_hi_large)), tran5.sw_mid)
let div2_power_mw = tran5.pwr
print div2_ratio_min div2_ratio_max div2_swing_min_v div2_power_mw
rusage all
.endc
.end
