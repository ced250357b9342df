* Reference receiver testbench

* supplies, the receiver on its own source for power
vdd vdd 0 {vdd}
vddut vddd 0 {vdd}
vss vss 0 0
.csparam vmid={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsupply={vdd}

* 50 MHz reference, 50 ohm source with 100 ps edges
vsrc src 0 pulse(0 {vdd} 4n 100p 100p 9.9n 20n)
rsrc src ref_in 50

xdut ref_in clk_ref vddd vss ref_buf

* loads, the detector and 30 fF of logic (stated)
vfb sfb 0 pulse({vdd} 0 4n 100p 100p 9.9n 20n)
rfb sfb fbin 50
xifb fbin vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
xpfd clk_ref fb up upb dn dnb lock_err vdd vss pfd
cup up 0 15f
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
clogic clk_ref 0 30f

.options method=trap
.control
set num_threads=1
tran 1p 90n 0 3.9p

* delays and edges in the fourth cycle
meas tran t_in_rise when v(ref_in)=$&vmid rise=4
meas tran t_in_fall when v(ref_in)=$&vmid fall=4
meas tran t_out_rise when v(clk_ref)=$&vmid rise=4
meas tran t_out_fall when v(clk_ref)=$&vmid fall=4
meas tran t_out_next when v(clk_ref)=$&vmid rise=5
meas tran rise_time trig v(clk_ref) val=$&vlow rise=4 targ v(clk_ref) val=$&vhigh rise=4
meas tran fall_time trig v(clk_ref) val=$&vhigh fall=4 targ v(clk_ref) val=$&vlow fall=4
meas tran iavg avg i(vddut) from=24n to=84n
let delay_rise = (t_out_rise-t_in_rise)*1e12
let delay_fall = (t_out_fall-t_in_fall)*1e12
let duty = (t_out_fall-t_out_rise)/(t_out_next-t_out_rise)*100
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let power = -iavg*vsupply*1e6
echo "delay_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "duty_pct = $&duty"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power"
rusage all
.endc
.end
