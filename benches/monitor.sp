Duty and phase monitor: readings against known taps
* Each tap is a kit inverter fed through 50 ohm by a source with 100 ps edges. vinp and vinn
* each carry a 60 fF MIM load for the comparator's sampling capacitor and 20 fF for its switch.

.param period=2.5n edge=100p start=1n
.param duty0=0.48 duty90=0.505 duty180=0.48 duty270=0.495
.param delay90={period/4+7p} delay180={period/2+10p} delay270={3*period/4-6p}
.param tsettle=1.5u dwell=0.6u swap=0.6u rest=0
vdd vdd 0 {vdd}
vtap vtap 0 {vdd}
vss vss 0 0

* drive the taps through kit inverters
vs0 s0 0 pulse({vdd} 0 {start} {edge} {edge} {duty0*period-edge} {period})
vs0b s0b 0 pulse(0 {vdd} {start} {edge} {edge} {duty0*period-edge} {period})
vs90 s90 0 pulse({vdd} 0 {start+delay90} {edge} {edge} {duty90*period-edge} {period})
vs90b s90b 0 pulse(0 {vdd} {start+delay90} {edge} {edge} {duty90*period-edge} {period})
vs180 s180 0 pulse({vdd} 0 {start+delay180} {edge} {edge} {duty180*period-edge} {period})
vs180b s180b 0 pulse(0 {vdd} {start+delay180} {edge} {edge} {duty180*period-edge} {period})
vs270 s270 0 pulse({vdd} 0 {start+delay270} {edge} {edge} {duty270*period-edge} {period})
vs270b s270b 0 pulse(0 {vdd} {start+delay270} {edge} {edge} {duty270*period-edge} {period})
rs0 s0 i0 50
rs0b s0b i0b 50
rs90 s90 i90 50
rs90b s90b i90b 50
rs180 s180 i180 50
rs180b s180b i180b 50
rs270 s270 i270 50
rs270b s270b i270b 50
xinv0 i0 vss vss vtap vtap drive0 sky130_fd_sc_hd__inv_2
xinv0b i0b vss vss vtap vtap drive0b sky130_fd_sc_hd__inv_2
xinv90 i90 vss vss vtap vtap drive90 sky130_fd_sc_hd__inv_2
xinv90b i90b vss vss vtap vtap drive90b sky130_fd_sc_hd__inv_2
xinv180 i180 vss vss vtap vtap drive180 sky130_fd_sc_hd__inv_2
xinv180b i180b vss vss vtap vtap drive180b sky130_fd_sc_hd__inv_2
xinv270 i270 vss vss vtap vtap drive270 sky130_fd_sc_hd__inv_2
xinv270b i270b vss vss vtap vtap drive270b sky130_fd_sc_hd__inv_2

* sense the current into each tap pin
vm0 drive0 tap0 0
vm0b drive0b tap0b 0
vm90 drive90 tap90 0
vm90b drive90b tap90b 0
vm180 drive180 tap180 0
vm180b drive180b tap180b 0
vm270 drive270 tap270 0
vm270b drive270b tap270b 0

* step the codes through kit buffers
* (selp, seln) is (0, 1) until tsettle, (8, 9) for one dwell, then the swap (9, 8). mon_en is
* high unless rest is 1.
.param tpair={tsettle} tswap={tsettle+dwell}
vp0 q0 0 pwl(0 0 {tswap} 0 {tswap+edge} {vdd})
vp3 q3 0 pwl(0 0 {tpair} 0 {tpair+edge} {vdd})
vn0 r0 0 pwl(0 {vdd} {tswap} {vdd} {tswap+edge} 0)
ven q4 0 {(1-rest)*vdd}
xbp0 q0 vss vss vdd vdd selp0 sky130_fd_sc_hd__buf_2
xbp3 q3 vss vss vdd vdd selp3 sky130_fd_sc_hd__buf_2
xbn0 r0 vss vss vdd vdd seln0 sky130_fd_sc_hd__buf_2
xbn3 q3 vss vss vdd vdd seln3 sky130_fd_sc_hd__buf_2
xben q4 vss vss vdd vdd mon_en sky130_fd_sc_hd__buf_2
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

xdut tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b selp0 tie_lo tie_lo selp3
+ seln0 tie_lo tie_lo seln3 mon_en vinp vinn vdd vss monitor

* start every average at its ideal value so that the run settles only the edge effects, or at
* vdd, where it rests while mon_en is low
.param x01={2*delay90/period+duty90-duty0} x12={2*(delay180-delay90)/period+duty180-duty90}
.param x23={2*(delay270-delay180)/period+duty270-duty180} x30={2*(period-delay270)/period+duty0-duty270}
.ic v(xdut.duty0)={rest*vdd+(1-rest)*duty0*vdd} v(xdut.duty0_mid)={rest*vdd+(1-rest)*duty0*vdd} v(xdut.duty0b)={rest*vdd+(1-rest)*(1-duty0)*vdd} v(xdut.duty0b_mid)={rest*vdd+(1-rest)*(1-duty0)*vdd}
+ v(xdut.duty90)={rest*vdd+(1-rest)*duty90*vdd} v(xdut.duty90_mid)={rest*vdd+(1-rest)*duty90*vdd} v(xdut.duty90b)={rest*vdd+(1-rest)*(1-duty90)*vdd} v(xdut.duty90b_mid)={rest*vdd+(1-rest)*(1-duty90)*vdd}
+ v(xdut.duty180)={rest*vdd+(1-rest)*duty180*vdd} v(xdut.duty180_mid)={rest*vdd+(1-rest)*duty180*vdd} v(xdut.duty180b)={rest*vdd+(1-rest)*(1-duty180)*vdd} v(xdut.duty180b_mid)={rest*vdd+(1-rest)*(1-duty180)*vdd}
+ v(xdut.duty270)={rest*vdd+(1-rest)*duty270*vdd} v(xdut.duty270_mid)={rest*vdd+(1-rest)*duty270*vdd} v(xdut.duty270b)={rest*vdd+(1-rest)*(1-duty270)*vdd} v(xdut.duty270b_mid)={rest*vdd+(1-rest)*(1-duty270)*vdd}
+ v(xdut.xor01)={rest*vdd+(1-rest)*x01*vdd} v(xdut.xor01_mid)={rest*vdd+(1-rest)*x01*vdd} v(xdut.xnor01)={rest*vdd+(1-rest)*(1-x01)*vdd} v(xdut.xnor01_mid)={rest*vdd+(1-rest)*(1-x01)*vdd}
+ v(xdut.xor12)={rest*vdd+(1-rest)*x12*vdd} v(xdut.xor12_mid)={rest*vdd+(1-rest)*x12*vdd} v(xdut.xnor12)={rest*vdd+(1-rest)*(1-x12)*vdd} v(xdut.xnor12_mid)={rest*vdd+(1-rest)*(1-x12)*vdd}
+ v(xdut.xor23)={rest*vdd+(1-rest)*x23*vdd} v(xdut.xor23_mid)={rest*vdd+(1-rest)*x23*vdd} v(xdut.xnor23)={rest*vdd+(1-rest)*(1-x23)*vdd} v(xdut.xnor23_mid)={rest*vdd+(1-rest)*(1-x23)*vdd}
+ v(xdut.xor30)={rest*vdd+(1-rest)*x30*vdd} v(xdut.xor30_mid)={rest*vdd+(1-rest)*x30*vdd} v(xdut.xnor30)={rest*vdd+(1-rest)*(1-x30)*vdd} v(xdut.xnor30_mid)={rest*vdd+(1-rest)*(1-x30)*vdd}
+ v(vinp)={rest*vdd+(1-rest)*duty0*vdd} v(vinn)={rest*vdd+(1-rest)*(1-duty0)*vdd}

* load with the comparator's sampling capacitors and switches
xcp vinp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcn vinn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cswp vinp vss 20f
cswn vinn vss 20f

.control
set num_threads=1

* run 200 steps a cycle to the end of the swapped read
tran 12.5p 2.7u 0 12.5p uic
echo "monitor: transient done"
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]
let period = 2.5e-9
let tread = 1.5e-6
let dwell = 0.6e-6
let swap = 0.6e-6
let wfrom = tread - 4 * period
let early = tread - 200e-9 - 4 * period
let eto = tread - 200e-9

* average every filter output over the last four cycles before the pair change
foreach node duty0 duty0b duty90 duty90b duty180 duty180b duty270 duty270b xor01 xnor01 xor12 xnor12 xor23 xnor23 xor30 xnor30
  meas tran m_$node avg v(xdut.$node) from=$&wfrom to=$&tread
end
meas tran m_vinp avg v(vinp) from=$&wfrom to=$&tread
meas tran m_vinn avg v(vinn) from=$&wfrom to=$&tread
meas tran e_vinp avg v(vinp) from=$&early to=$&eto
meas tran e_vinn avg v(vinn) from=$&early to=$&eto

* time the clock edges at the tap inverters' inputs
* A tap pair's differential average reads the instants where tap and complement cross,
* which are the input edges plus the mean inverter delay, so the input edges are the
* reference. The tap's own duty shows the asymmetry that the differential reading removes.
meas tran r0 when v(i0)=$&half fall=1 from=$&wfrom
meas tran f0 when v(i0)=$&half rise=1 from=$&r0
meas tran r90 when v(i90)=$&half fall=1 from=$&r0
meas tran f90 when v(i90)=$&half rise=1 from=$&r90
meas tran r180 when v(i180)=$&half fall=1 from=$&r0
meas tran f180 when v(i180)=$&half rise=1 from=$&r180
meas tran r270 when v(i270)=$&half fall=1 from=$&r0
meas tran f270 when v(i270)=$&half rise=1 from=$&r270
meas tran r0next when v(i0)=$&half fall=1 from=$&r270
meas tran tr0 when v(tap0)=$&half rise=1 from=$&wfrom
meas tran tf0 when v(tap0)=$&half fall=1 from=$&tr0

* reference duties and rising-edge spacings
let ref_duty0 = (f0 - r0) / period
let ref_duty90 = (f90 - r90) / period
let ref_duty180 = (f180 - r180) / period
let ref_duty270 = (f270 - r270) / period
let ref_rise90 = r90 - r0
let ref_spacing = r180 - r0
let ref_rise270 = r270 - r180
let ref_rise0 = r0next - r270
let tap0_duty_pct = 100 * (tf0 - tr0) / period

* readings from the differential averages
let rd0 = 0.5 + (m_duty0 - m_duty0b) / (2 * supply)
let rd90 = 0.5 + (m_duty90 - m_duty90b) / (2 * supply)
let rd180 = 0.5 + (m_duty180 - m_duty180b) / (2 * supply)
let rd270 = 0.5 + (m_duty270 - m_duty270b) / (2 * supply)
let rx01 = 0.5 + (m_xor01 - m_xnor01) / (2 * supply)
let rx12 = 0.5 + (m_xor12 - m_xnor12) / (2 * supply)
let rx23 = 0.5 + (m_xor23 - m_xnor23) / (2 * supply)
let rx30 = 0.5 + (m_xor30 - m_xnor30) / (2 * supply)
let read_rise90 = (rx01 + rd0 - rd90) * period / 2
let read_spacing = (rx01 + rx12 + rd0 - rd180) * period / 2
let read_rise270 = (rx23 + rd180 - rd270) * period / 2
let read_rise0 = (rx30 + rd270 - rd0) * period / 2

* report duties in percent and edges in ps
let duty0_ref_pct = 100 * ref_duty0
let duty0_read_pct = 100 * rd0
let duty0_err_pct = 100 * (rd0 - ref_duty0)
let duty90_err_pct = 100 * (rd90 - ref_duty90)
let duty180_err_pct = 100 * (rd180 - ref_duty180)
let duty270_err_pct = 100 * (rd270 - ref_duty270)
let rise90_err_ps = 1e12 * (read_rise90 - ref_rise90)
let spacing_err_ps = 1e12 * (read_spacing - ref_spacing)
let rise270_err_ps = 1e12 * (read_rise270 - ref_rise270)
let rise0_err_ps = 1e12 * (read_rise0 - ref_rise0)
print tap0_duty_pct duty0_ref_pct duty0_read_pct
print duty0_err_pct duty90_err_pct duty180_err_pct duty270_err_pct
print rise90_err_ps spacing_err_ps rise270_err_ps rise0_err_ps

* check the path to the comparator and its settling
let select_err_uv = 1e6 * ((m_vinp - m_vinn) - (m_duty0 - m_duty0b))
let drift_uv = 1e6 * ((m_vinp - m_vinn) - (e_vinp - e_vinn))
print select_err_uv drift_uv

* measure the ripple over the last cycle
let pfrom = tread - period
let dd = v(xdut.duty0) - v(xdut.duty0b)
meas tran dd_max max dd from=$&pfrom to=$&tread
meas tran dd_min min dd from=$&pfrom to=$&tread
meas tran vp_max max v(vinp) from=$&pfrom to=$&tread
meas tran vp_min min v(vinp) from=$&pfrom to=$&tread
let ripple_duty_uv = 1e6 * (dd_max - dd_min)
let ripple_vinp_uv = 1e6 * (vp_max - vp_min)
print ripple_duty_uv ripple_vinp_uv

* read (8, 9) at the end of the dwell and the swap (9, 8) at the end of its interval
let t2 = tread + dwell
let t2from = t2 - 4 * period
let t3 = t2 + swap
let t3from = t3 - 4 * period
meas tran m2_vinp avg v(vinp) from=$&t2from to=$&t2
meas tran m2_vinn avg v(vinn) from=$&t2from to=$&t2
meas tran m3_vinp avg v(vinp) from=$&t3from to=$&t3
meas tran m3_vinn avg v(vinn) from=$&t3from to=$&t3
let pair_change_err_uv = 1e6 * ((m2_vinp - m2_vinn) - (m_xor01 - m_xnor01))
let swap_err_uv = 1e6 * ((m3_vinp - m3_vinn) + (m_xor01 - m_xnor01))
print pair_change_err_uv swap_err_uv

* take the power from the monitor's supply and from its tap pins
meas tran i_mon avg i(vdd) from=$&wfrom to=$&tread
let monitor_power_uw = -1e6 * supply * i_mon
let pin = v(tap0) * i(vm0) + v(tap0b) * i(vm0b) + v(tap90) * i(vm90) + v(tap90b) * i(vm90b)
let pin = pin + v(tap180) * i(vm180) + v(tap180b) * i(vm180b) + v(tap270) * i(vm270) + v(tap270b) * i(vm270b)
meas tran p_taps avg pin from=$&wfrom to=$&tread
let tap_load_power_uw = 1e6 * p_taps
print monitor_power_uw tap_load_power_uw

* start again from rest with mon_en low and check that the buffers and XOR gates stay still
alterparam rest = 1
reset
tran 12.5p 20n 0 12.5p
let t4 = 20e-9
let t4from = 15e-9
meas tran gate_max max v(xdut.xor01_gate) from=$&t4from to=$&t4
meas tran gate_min min v(xdut.xor01_gate) from=$&t4from to=$&t4
meas tran buffer_max max v(xdut.s0) from=$&t4from to=$&t4
meas tran buffer_min min v(xdut.s0) from=$&t4from to=$&t4
meas tran i_idle avg i(vdd) from=$&t4from to=$&t4
let idle_xor_swing_mv = 1e3 * (gate_max - gate_min)
let idle_buffer_swing_mv = 1e3 * (buffer_max - buffer_min)
let idle_power_uw = -1e6 * v(vdd)[0] * i_idle
print idle_xor_swing_mv idle_buffer_swing_mv idle_power_uw

* report the run time
rusage all
.endc
.end
