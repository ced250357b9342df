Bias block currents, supply tracking, preset taps and shutdown
* Each output feeds a diode-connected NMOS like the pump's input device (w = 10, l = 1),
* in place of its block. en comes through a kit inverter from a 50 ohm source, and the
* start code through kit buffers.
* rtrack is a res_high_po of the loop filter's R2 (w = 1.41, about 16 kohm), so
* track_ratio = ib_cp R2 / vdd stays put when only the supply, the resistor corner or
* the temperature moves.

* supplies
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* enable, high in the DC runs, rising at 100 ns in the transient
vena ena 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rena ena enai 50
xien enai vss vss vddl vddl en sky130_fd_sc_hd__inv_2

* start code, 3 (the band search tap) until the tap sweep
vst0 st0 0 dc {vdd}
vst1 st1 0 dc {vdd}
vst2 st2 0 dc 0
xbst0 st0 vss vss vddl vddl start0 sky130_fd_sc_hd__buf_2
xbst1 st1 vss vss vddl vddl start1 sky130_fd_sc_hd__buf_2
xbst2 st2 vss vss vddl vddl start2 sky130_fd_sc_hd__buf_2

xbias en start0 start1 start2 ibcp ibvco ibdiv ibqdv ibcmp vpreset vddb vss bias

* receiving diodes, current probes in series
vmcp ibcp dcp 0
vmvco ibvco dvco 0
vmdiv ibdiv ddiv 0
vmqdv ibqdv dqdv 0
vmcmp ibcmp dcmp 0
xlcp dcp dcp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlvco dvco dvco vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldiv ddiv ddiv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlqdv dqdv dqdv vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcmp dcmp dcmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* resistor probes, 1 V across each
vrt rt 0 1
xrtrack rt vss vss sky130_fd_pr__res_high_po w=1.41 l=68.27
vrr rr 0 1
xrref rr vss vss sky130_fd_pr__res_high_po w=1.41 l=155.1

.control
set num_threads=1
option method=trap

* operating point at the corner's supply
op
let vsup = v(vddb)
set supply = "$&vsup"
let rtrack = 1/abs(i(vrt))
let rref = 1/abs(i(vrr))
let iref_ua = 1e6*v(xbias.x)/rref
let i_cp_ua = 1e6*i(vmcp)
let i_vco_ua = 1e6*i(vmvco)
let i_div2_ua = 1e6*i(vmdiv)
let i_qdiv_ua = 1e6*i(vmqdv)
let i_comp_ua = 1e6*i(vmcmp)
let outputs_ua = i_cp_ua + i_vco_ua + i_div2_ua + i_qdiv_ua + i_comp_ua
let p_bias_mw = -1e3*vsup*i(vddb)
let p_core_mw = p_bias_mw - 1e-3*vsup*outputs_ua
let track_ratio = 1e-6*i_cp_ua*rtrack/vsup
let vpreset_v = v(vpreset)
let vpreset_ratio = vpreset_v/vsup
let vref_v = v(xbias.vref)
let amp_offset_mv = 1e3*(v(xbias.x) - v(xbias.vref))
print iref_ua i_cp_ua i_vco_ua i_div2_ua i_qdiv_ua i_comp_ua
print p_bias_mw p_core_mw track_ratio vpreset_v vpreset_ratio vref_v amp_offset_mv

* low supply
alter vddb dc = 1.71
alter vddl dc = 1.71
op
let rtrack = 1/abs(i(vrt))
let i_cp_ua_171 = 1e6*i(vmcp)
let track_ratio_171 = 1e-6*i_cp_ua_171*rtrack/1.71
let vpreset_v_171 = v(vpreset)
print i_cp_ua_171 track_ratio_171 vpreset_v_171

* high supply
alter vddb dc = 1.89
alter vddl dc = 1.89
op
let rtrack = 1/abs(i(vrt))
let i_cp_ua_189 = 1e6*i(vmcp)
let track_ratio_189 = 1e-6*i_cp_ua_189*rtrack/1.89
let vpreset_v_189 = v(vpreset)
print i_cp_ua_189 track_ratio_189 vpreset_v_189

* preset taps through the selector, each code in turn, at the corner's supply
* The taps are kept in the constants plot, which every op run can reach.
alter vddb dc = $supply
alter vddl dc = $supply
setplot const
let taps = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let level0 = $supply*($code % 2)
  let level1 = $supply*(floor($code/2) % 2)
  let level2 = $supply*floor($code/4)
  alter vst0 dc = $&level0
  alter vst1 dc = $&level1
  alter vst2 dc = $&level2
  op
  let const.taps[$code] = v(vpreset)
end
let taps = const.taps
let tap0_v = taps[0]
let tap3_v = taps[3]
let tap7_v = taps[7]
let tap3_ratio = tap3_v/$supply
let steps = taps[1,7] - taps[0,6]
let tap_step_min_pct = 100*vecmin(steps)/$supply
let tap_step_max_pct = 100*vecmax(steps)/$supply
print taps
print tap0_v tap3_v tap7_v tap3_ratio tap_step_min_pct tap_step_max_pct
alter vst0 dc = $supply
alter vst1 dc = $supply
alter vst2 dc = 0

* disabled
alter @vena[dc] = $supply
op
let i_off_na = -1e9*i(vddb)
let vmax = max(v(ibcp), v(ibvco))
let vmax = max(vmax, v(ibdiv))
let vmax = max(vmax, v(ibqdv))
let v_off_max_mv = 1e3*max(vmax, v(ibcmp))
let i_out_off_na = 1e9*(i(vmcp) + i(vmvco) + i(vmdiv) + i(vmqdv) + i(vmcmp))
let vpreset_off_mv = 1e3*v(vpreset)
print i_off_na i_out_off_na v_off_max_mv vpreset_off_mv

* start-up after en rises
tran 0.5n 2u
meas tran ifinal find i(vmcp) at=1.99u
let ilow = 0.99*ifinal
meas tran tstart when i(vmcp)=ilow rise=1
let t_start_ns = 1e9*(tstart - 100e-9)
print t_start_ns
rusage all
.endc
.end
