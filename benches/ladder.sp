Window ladder: every code, steps and settling
* Code lines come from kit buffers fed by 100 ps edges. vrefp and vrefn each carry a 60 fF MIM
* load for the comparator's sampling capacitor and 20 fF for its switch.

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0
.param tswitch=20n
vdd vdd 0 {vdd}
vss vss 0 0

* set each code line, a static level in series with a step from code b to code a at tswitch
vl0 s0 l0 0
vb0 l0 0 pwl(0 {b0*vdd} {tswitch} {b0*vdd} {tswitch+100p} {a0*vdd})
vl1 s1 l1 0
vb1 l1 0 pwl(0 {b1*vdd} {tswitch} {b1*vdd} {tswitch+100p} {a1*vdd})
vl2 s2 l2 0
vb2 l2 0 pwl(0 {b2*vdd} {tswitch} {b2*vdd} {tswitch+100p} {a2*vdd})
vl3 s3 l3 0
vb3 l3 0 pwl(0 {b3*vdd} {tswitch} {b3*vdd} {tswitch+100p} {a3*vdd})
vl4 s4 l4 0
vb4 l4 0 pwl(0 {b4*vdd} {tswitch} {b4*vdd} {tswitch+100p} {a4*vdd})
vl5 s5 l5 0
vb5 l5 0 pwl(0 {b5*vdd} {tswitch} {b5*vdd} {tswitch+100p} {a5*vdd})
vl6 s6 l6 0
vb6 l6 0 pwl(0 {b6*vdd} {tswitch} {b6*vdd} {tswitch+100p} {a6*vdd})
vl7 s7 l7 0
vb7 l7 0 pwl(0 {b7*vdd} {tswitch} {b7*vdd} {tswitch+100p} {a7*vdd})
vl8 s8 l8 0
vb8 l8 0 pwl(0 {b8*vdd} {tswitch} {b8*vdd} {tswitch+100p} {a8*vdd})

* buffer the code
xbuf0 s0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 s1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 s2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 s3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 s4 vss vss vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf5 s5 vss vss vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf6 s6 vss vss vdd vdd c6 sky130_fd_sc_hd__buf_2
xbuf7 s7 vss vss vdd vdd c7 sky130_fd_sc_hd__buf_2
xbuf8 s8 vss vss vdd vdd c8 sky130_fd_sc_hd__buf_2

xdut c0 c1 c2 c3 c4 c5 c6 c7 c8 vrefp vrefn vdd vss ladder

* load with the comparator's sampling capacitors and switches
xcp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cswp vrefp vss 20f
cswn vrefn vss 20f

* probe the source impedance at vrefp
iprobe vss vrefp dc 0

.control
set num_threads=1
setplot const

* solve every code
let diff = vector(512)
let common = vector(512)
let current = vector(512)
let supply = 0
let vrefp_rest = 0
let vrefp_probe = 0
op
let const.supply = v(vdd)
setplot const
destroy all
let code = 0
while code < 512
  let i = 0
  while i < 9
    let bit = floor(code / 2^i) - 2 * floor(code / 2^(i + 1))
    let level = bit * const.supply
    alter vl$&i dc = $&level
    let i = i + 1
  end
  op
  let const.diff[code] = v(vrefp) - v(vrefn)
  let const.common[code] = (v(vrefp) + v(vrefn)) / 2 - v(vdd) / 2
  let const.current[code] = -i(vdd)
  setplot const
  destroy all
  let code = code + 1
end
echo "ladder: 512 codes solved"

* report the transfer in steps of the mean LSB
let lsb = (diff[511] - diff[0]) / 511
let lsb_mv = lsb * 1000
let span_pct = 100 * diff[511] / supply
let steps = (diff[1,511] - diff[0,510]) / lsb
let inl = (diff - diff[0] - lsb * vector(512)) / lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let inl_max_lsb = vecmax(abs(inl))
let step_256_lsb = steps[255]
let step_128_lsb = steps[127]
let step_384_lsb = steps[383]
let common_offset_mv = 1000 * common[256]
let power_uw = 1e6 * supply * current[256]
let power_max_uw = 1e6 * supply * vecmax(current)
print lsb_mv span_pct step_min_lsb step_max_lsb inl_max_lsb
print step_128_lsb step_256_lsb step_384_lsb common_offset_mv power_uw power_max_uw

* take vrefp's source impedance at mid code from a 1 uA probe
let i = 0
while i < 9
  let level = (i eq 8) * const.supply
  alter vl$&i dc = $&level
  let i = i + 1
end
op
let const.vrefp_rest = v(vrefp)
setplot const
destroy all
alter iprobe dc = 1e-6
op
let const.vrefp_probe = v(vrefp)
setplot const
destroy all
alter iprobe dc = 0
let i = 0
while i < 9
  alter vl$&i dc = 0
  let i = i + 1
end
let source_kohm = (vrefp_probe - vrefp_rest) / 1e-6 / 1000
print source_kohm

* step the code at 20 ns and time the settling to 0.1 LSB
compose steps_from values 255 0 271 264
compose steps_to values 256 511 272 265
let settle = vector(4)
let n = 0
while n < 4
  let from = steps_from[n]
  let to = steps_to[n]
  let i = 0
  while i < 9
    let bit = floor(from / 2^i) - 2 * floor(from / 2^(i + 1))
    let bitto = floor(to / 2^i) - 2 * floor(to / 2^(i + 1))
    alterparam b$&i = $&bit
    alterparam a$&i = $&bitto
    let i = i + 1
  end
  reset
  tran 20p 220n 0 20p
  let vd = v(vrefp) - v(vrefn)
  let final = vd[length(vd) - 1]
  let late = (abs(vd - final) gt 0.1 * const.lsb) * time
  let const.settle[n] = (vecmax(late) - 20e-9) * 1e9
  setplot const
  destroy all
  let n = n + 1
end
let settle_255_256_ns = settle[0]
let settle_0_511_ns = settle[1]
let settle_271_272_ns = settle[2]
let settle_264_265_ns = settle[3]
print settle_255_256_ns settle_0_511_ns settle_271_272_ns settle_264_265_ns

* report the run time
rusage all
.endc
.end
