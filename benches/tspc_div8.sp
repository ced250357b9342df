* TSPC divide-by-8 testbench

* supplies, the divider on its own source for power
vdd vdd 0 {vdd}
vddut vddd 0 {vdd}
vss vss 0 0
.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsupply={vdd}

* clock, 50 ohm source with 100 ps edges, into a kit inverter
.param per=2.5n
vclk src 0 pulse(0 {vdd} 0.5n 100p 100p {per/2-100p} {per})
rsrc src ckin 50
xdrv ckin vss vss vdd vdd ckdrv sky130_fd_sc_hd__inv_2

* zero-volt sense source for the ck400 input charge
vsense ckdrv ck400 0

xdut ck400 fb vddd vss tspc_div8

* fb load, the detector with a 50 MHz ref and the pump's stated 15 fF inputs
vref sref 0 pulse({vdd} 0 3n 100p 100p 9.9n 20n)
rref sref refin 50
xiref refin vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
xpfd ref fb up upb dn dnb lock_err vdd vss pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f

.options method=trap
.control
set num_threads=1

* check the ratio at 400 MHz, the ends of the range and beyond them
foreach period 2.5n 2.564n 2.299n 2.857n 1.961n
  alterparam per=$period
  reset
  tran 2p 140n 0 8p

  * time 16 ck400 periods and two fb periods after 40 ns of start-up
  meas tran tck0 when v(ck400)=$&vmid rise=20
  meas tran tck1 when v(ck400)=$&vmid rise=36
  meas tran tfb0 when v(fb)=$&vmid rise=1 from=40n
  meas tran tfb1 when v(fb)=$&vmid rise=3 from=40n
  let period_ck = (tck1-tck0)/16
  let period_fb = (tfb1-tfb0)/2
  let ratio = period_fb/period_ck
  let fmhz = 1e-6/period_ck
  echo "clock $&fmhz MHz: ratio $&ratio"

  if $period = 2.5n
    meas tran iavg avg i(vddut) from=$&tfb0 to=$&tfb1
    meas tran tfall when v(fb)=$&vmid fall=1 from=$&tfb0
    meas tran rise_fb trig v(fb) val=$&vlow rise=2 from=40n targ v(fb) val=$&vhigh rise=2 from=40n
    meas tran rise_ck trig v(ck400) val=$&vlow rise=20 targ v(ck400) val=$&vhigh rise=20
    meas tran t_up when v(ck400)=$&vmid rise=20
    meas tran t_down when v(ck400)=$&vmid fall=20
    let up_from = t_up-300e-12
    let up_to = t_up+400e-12
    let down_from = t_down-300e-12
    let down_to = t_down+400e-12
    meas tran q_up integ i(vsense) from=$&up_from to=$&up_to
    meas tran q_down integ i(vsense) from=$&down_from to=$&down_to
    let cin = (q_up-q_down)/2/vsupply*1e15
    let power_uw = -iavg*vsupply*1e6
    let duty = (tfall-tfb0)/period_fb*100
    let fb_mhz = 1e-6/period_fb
    let fb_rise = rise_fb*1e12
    let ck_rise = rise_ck*1e12
    echo "div_ratio = $&ratio"
    echo "fb_mhz = $&fb_mhz"
    echo "power_uw = $&power_uw"
    echo "fb_duty_pct = $&duty"
    echo "fb_rise_ps = $&fb_rise"
    echo "ck400_rise_ps = $&ck_rise"
    echo "ck400_cin_ff = $&cin"
  end
  if $period = 2.564n
    echo "div_ratio_390 = $&ratio"
  end
  if $period = 2.299n
    echo "div_ratio_435 = $&ratio"
  end
  if $period = 2.857n
    echo "div_ratio_350 = $&ratio"
  end
  if $period = 1.961n
    echo "div_ratio_510 = $&ratio"
  end
end
rusage all
.endc
.end
