* Phase-frequency detector testbench

* supplies, the detector on its own source for power
vdd vdd 0 {vdd}
vddut vddd 0 {vdd}
vss vss 0 0
.csparam vmid={vdd/2}
.csparam vsupply={vdd}

* ref and fb from 50 ohm sources with 100 ps edges through kit inverters
* the sources are inverted, so ref rises at 4 ns and fb at 4 ns + dfb
.param dfb=0 pfb=20n
vref sref 0 pulse({vdd} 0 4n 100p 100p 9.9n 20n)
rref sref refin 50
xiref refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vfb sfb 0 pulse({vdd} 0 {4n+dfb} 100p 100p {pfb/2-100p} {pfb})
rfb sfb fbin 50
xifb fbin vss vss vdd vdd fb sky130_fd_sc_hd__inv_2

xdut ref fb up upb dn dnb lock_err vddd vss pfd

* pump with its bias, output held at the middle of the window
xtie vss vss vdd vdd en tielo sky130_fd_sc_hd__conb_1
xbias en en en tielo ibias ibvco ibdiv ibqdv ibcmp vpreset vdd vss bias
xlvco ibvco ibvco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldiv ibdiv ibdiv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlqdv ibqdv ibqdv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcmp ibcmp ibcmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp up upb dn dnb vcp tielo vpreset ibias vdd vss cp
vhold vcp 0 0.85

* logic input on lock_err
xlog lock_err vss vss vdd vdd lock_seen sky130_fd_sc_hd__buf_2

.options method=trap
.control
set num_threads=1

* The maximum step is 3.9 ps, not 4 ps. A step that divides the 20 ns period
* lands next to a source breakpoint and ngspice stops with a timestep too small.

* measure one offset, pulses in the fourth cycle, lock_err over two cycles
foreach offset 500p -500p 0 100p -100p 700p -700p
  alterparam dfb=$offset
  reset
  tran 1p 90n 0 3.9p
  meas tran w_up trig v(up) val=$&vmid rise=4 targ v(up) val=$&vmid fall=4
  meas tran w_dn trig v(dn) val=$&vmid rise=4 targ v(dn) val=$&vmid fall=4
  meas tran err_low min v(lock_err) from=45n to=85n
  meas tran err_high max v(lock_err) from=45n to=85n
  let up_ps = w_up*1e12
  let dn_ps = w_dn*1e12
  let err_min = err_low/vsupply
  let err_max = err_high/vsupply
  echo "offset $offset: up $&up_ps ps, dn $&dn_ps ps, lock_err $&err_min to $&err_max of vdd"
  if $offset = 500p
    set up_lag = $&up_ps
    set dn_lag = $&dn_ps
  end
  if $offset = -500p
    set up_lead = $&up_ps
    set dn_lead = $&dn_ps
  end
  if $offset = 0
    meas tran iavg avg i(vddut) from=24n to=84n
    meas tran t_up_on when v(up)=$&vmid rise=4
    meas tran t_up_off when v(up)=$&vmid fall=4
    meas tran t_upb_on when v(upb)=$&vmid fall=4
    meas tran t_upb_off when v(upb)=$&vmid rise=4
    meas tran t_dn_on when v(dn)=$&vmid rise=4
    meas tran t_dn_off when v(dn)=$&vmid fall=4
    meas tran t_dnb_on when v(dnb)=$&vmid fall=4
    meas tran t_dnb_off when v(dnb)=$&vmid rise=4
    let skew_up = abs(t_up_on-t_upb_on)*1e12
    if abs(t_up_off-t_upb_off)*1e12 > skew_up
      let skew_up = abs(t_up_off-t_upb_off)*1e12
    end
    let skew_dn = abs(t_dn_on-t_dnb_on)*1e12
    if abs(t_dn_off-t_dnb_off)*1e12 > skew_dn
      let skew_dn = abs(t_dn_off-t_dnb_off)*1e12
    end
    set up_skew = $&skew_up
    set dn_skew = $&skew_dn
    let power = -iavg*vsupply*1e6
    set power_uw = $&power
    set up_zero = $&up_ps
    set dn_zero = $&dn_ps
  end
  if $offset = 100p
    set in_lag = $&err_max
  end
  if $offset = -100p
    set in_lead = $&err_max
  end
  if $offset = 700p
    set out_lag = $&err_min
  end
  if $offset = -700p
    set out_lead = $&err_min
  end
end

* frequency detection, fb at 40 MHz then 60 MHz against ref at 50 MHz
foreach period 25n 16.667n
  alterparam dfb=0
  alterparam pfb=$period
  reset
  tran 1p 230n 0 3.9p
  meas tran avg_up avg v(up) from=25n to=225n
  meas tran avg_dn avg v(dn) from=25n to=225n
  let net = (avg_up-avg_dn)/vsupply*100
  echo "fb period $period: up minus dn duty $&net %"
  if $period = 25n
    set fd_slow = $&net
  end
  if $period = 16.667n
    set fd_fast = $&net
  end
end

* pulse widths
echo "up_ps_lag = $up_lag"
echo "dn_ps_lag = $dn_lag"
echo "up_ps_lead = $up_lead"
echo "dn_ps_lead = $dn_lead"
echo "up_ps_zero = $up_zero"
echo "dn_ps_zero = $dn_zero"
let reset_pulse = $up_zero
if $dn_zero < $up_zero
  let reset_pulse = $dn_zero
end
echo "reset_pulse_ps = $&reset_pulse"

* sign, +1 when up is wider with ref leading and dn wider with fb leading
let sign = -1
if $up_lag > $dn_lag
  if $dn_lead > $up_lead
    let sign = 1
  end
end
echo "sign = $&sign"

* lock_err, lowest level outside the window and highest inside, in units of vdd
let out = $out_lag
if $out_lead < $out_lag
  let out = $out_lead
end
let in = $in_lag
if $in_lead > $in_lag
  let in = $in_lead
end
echo "lock_err_out = $&out"
echo "lock_err_in = $&in"

* frequency detection, up minus dn duty in percent
echo "fd_slow_pct = $fd_slow"
echo "fd_fast_pct = $fd_fast"

* largest 50% crossing skew of each output against its complement
echo "up_skew_ps = $up_skew"
echo "dn_skew_ps = $dn_skew"
echo "power_uw = $power_uw"
rusage all
.endc
.end
