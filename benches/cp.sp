Charge pump currents, matching, static charge and preset
* The pump takes ib_cp from the bias block. The other four bias outputs each feed a
* diode-connected NMOS like the pump's own input device, in place of their blocks.
* Logic inputs come through kit inverters from 50 ohm sources with 50 ps edges, because
* 100 ps edges would leave little of a 200 ps pulse.

* supplies
vddcp vddcp 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* bias block at start code 3, the band search tap, from a tie cell
xtie vss vss vddl vddl en tielo sky130_fd_sc_hd__conb_1
xbias en en en tielo ibias ibvco ibdiv ibqdv ibcmp vpreset vddb vss bias
xlvco ibvco ibvco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldiv ibdiv ibdiv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlqdv ibqdv ibqdv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcmp ibcmp ibcmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* detector-like drive, 200 ps pulses at 50 MHz on up and dn together
* DC values hold up and dn low and preset low; the sweeps below change them.
vupa upa 0 dc {vdd} pulse({vdd} 0 5n 50p 50p 150p 20n)
vupb upbs 0 dc 0 pulse(0 {vdd} 5n 50p 50p 150p 20n)
vdna dna 0 dc {vdd} pulse({vdd} 0 5n 50p 50p 150p 20n)
vdnb dnbs 0 dc 0 pulse(0 {vdd} 5n 50p 50p 150p 20n)
vpra pra 0 dc {vdd} pwl(0 0 1.5u 0 1.5001u {vdd})
rupa upa upai 50
rupb upbs upbi 50
rdna dna dnai 50
rdnb dnbs dnbi 50
rpra pra prai 50
xiup upai vss vss vddl vddl up sky130_fd_sc_hd__inv_2
xiupb upbi vss vss vddl vddl upb sky130_fd_sc_hd__inv_2
xidn dnai vss vss vddl vddl dn sky130_fd_sc_hd__inv_2
xidnb dnbi vss vss vddl vddl dnb sky130_fd_sc_hd__inv_2
xipr prai vss vss vddl vddl preset sky130_fd_sc_hd__inv_2

* pump
xcp up upb dn dnb vcp preset vpreset ibias vddcp vss cp

* output held for the sweeps, released to the 40 pF load for the transient
rsense vcp vhold 10
vhold vhold 0 0.85
vload vcp nload 0
xcload nload vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

.ic v(vcp)=0

.control
set num_threads=1
option method=trap

* leakage and power with both switches off
op
let vsup = v(vddcp)
set supply = "$&vsup"
let leak_na = 1e9*i(vhold)
let p_cp_mw = -1e3*vsup*i(vddcp)
print leak_na p_cp_mw
dc vhold 0.35 1.35 0.01
let leakage = abs(1e9*i(vhold))
meas dc leak_max_na max leakage

* up current over the window
alter @vupa[dc] = 0
alter @vupb[dc] = $supply
dc vhold 0.35 1.35 0.01
let iup = i(vhold)

* down current over the window
alter @vupa[dc] = $supply
alter @vupb[dc] = 0
alter @vdna[dc] = 0
alter @vdnb[dc] = $supply
dc vhold 0.35 1.35 0.01
let idn = -i(vhold)
let iup = dc2.iup
let mismatch = 100*abs(iup - idn)/((iup + idn)/2)
let iup_ua = 1e6*iup
let idn_ua = 1e6*idn
meas dc i_up_ua find iup_ua at=0.85
meas dc i_dn_ua find idn_ua at=0.85
meas dc mismatch_pct_085 find mismatch at=0.85
meas dc mismatch_pct_window max mismatch from=0.35 to=1.35
meas dc mismatch_pct_mid max mismatch from=0.55 to=1.15
meas dc i_up_min_ua min iup_ua
meas dc i_dn_min_ua min idn_ua
set pump_ua = "$&i_up_ua"

* preset from 0 V, then pulses into the load
alter @vdna[dc] = $supply
alter @vdnb[dc] = 0
alter rsense resistance = 1e12
* A 20 ps limit lands time points on the pulse breakpoints and ngspice stops there with a
* timestep too small, so the limit is 19 ps.
tran 19p 2.1u 0 19p
meas tran vpreset_v find v(vpreset) at=1.49u
meas tran vcp_preset_v find v(vcp) at=1.49u
let vtarget = vpreset_v - 0.01
meas tran tsettle when v(vcp)=vtarget rise=1
let t_preset_ns = 1e9*tsettle
print t_preset_ns

* net charge over 20 cycles of equal up and dn pulses
meas tran qnet integ i(vload) from=1.605u to=2.005u
let q_static_fc = 1e15*qnet/20
set static_fc = "$&q_static_fc"
let t_offset_ps = 1e12*qnet/20/(1e-6*$pump_ua)
print q_static_fc t_offset_ps
meas tran vcp_end_v find v(vcp) at=2.1u
meas tran vrep_min_v min v(xcp.vrep) from=1.6u to=2.1u
meas tran vrep_max_v max v(xcp.vrep) from=1.6u to=2.1u

* up 100 ps wider than dn, which must add 100 ps of pump current a cycle
alter @vupa[pulse] = [ $supply 0 5n 50p 50p 250p 20n ]
alter @vupb[pulse] = [ 0 $supply 5n 50p 50p 250p 20n ]
tran 19p 2.1u 0 19p
meas tran qwide integ i(vload) from=1.605u to=2.005u
let q_wide_fc = 1e15*qwide/20
let pulse_gain_pct = 100*(q_wide_fc - $static_fc)/(1e9*$pump_ua*100e-12)
print q_wide_fc pulse_gain_pct
rusage all
.endc
.end
