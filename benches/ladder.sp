Window ladder: codes, steps and settling
* Code lines come from kit buffers fed by 100 ps edges. vrefp and vrefn each
* carry a 0.2 pF MIM load in place of the comparator's sampling capacitors.

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0
.param tswitch=20n
vdd vdd 0 {vdd}
vss vss 0 0

* step each code line from code b to code a at tswitch
vb0 s0 0 pwl(0 {b0*vdd} {tswitch} {b0*vdd} {tswitch+100p} {a0*vdd})
vb1 s1 0 pwl(0 {b1*vdd} {tswitch} {b1*vdd} {tswitch+100p} {a1*vdd})
vb2 s2 0 pwl(0 {b2*vdd} {tswitch} {b2*vdd} {tswitch+100p} {a2*vdd})
vb3 s3 0 pwl(0 {b3*vdd} {tswitch} {b3*vdd} {tswitch+100p} {a3*vdd})
vb4 s4 0 pwl(0 {b4*vdd} {tswitch} {b4*vdd} {tswitch+100p} {a4*vdd})
vb5 s5 0 pwl(0 {b5*vdd} {tswitch} {b5*vdd} {tswitch+100p} {a5*vdd})
vb6 s6 0 pwl(0 {b6*vdd} {tswitch} {b6*vdd} {tswitch+100p} {a6*vdd})
vb7 s7 0 pwl(0 {b7*vdd} {tswitch} {b7*vdd} {tswitch+100p} {a7*vdd})
vb8 s8 0 pwl(0 {b8*vdd} {tswitch} {b8*vdd} {tswitch+100p} {a8*vdd})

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

* load with the comparator's sampling capacitors
xcp vrefp vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn vrefn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
setplot const

* list the static codes and the settling steps
compose codes values 0 1 15 16 31 32 255 256 510 511
compose steps_from values 255 0 271 264
compose steps_to values 256 511 272 265
let diff = vector(10)
let common = vector(10)
let supply = vector(10)
let current = vector(10)
let settle = vector(4)
let drift = vector(4)

* solve each static code
let n = 0
while n < 10
  let code = codes[n]
  let i = 0
  while i < 9
    let bit = floor(code / 2^i) - 2 * floor(code / 2^(i + 1))
    alterparam b$&i = $&bit
    alterparam a$&i = $&bit
    let i = i + 1
  end
  reset
  op
  let const.diff[n] = v(vrefp) - v(vrefn)
  let const.common[n] = (v(vrefp) + v(vrefn)) / 2 - v(vdd) / 2
  let const.supply[n] = v(vdd)
  let const.current[n] = -i(vdd)
  setplot const
  destroy all
  let n = n + 1
end

* report the transfer
let lsb = (diff[9] - diff[0]) / 511
let lsb_mv = lsb * 1000
let span_pct = 100 * diff[9] / supply[9]
let diff_0_mv = diff[0] * 1000
let diff_255_mv = diff[6] * 1000
let diff_256_mv = diff[7] * 1000
let diff_511_mv = diff[9] * 1000
let step_1_lsb = (diff[1] - diff[0]) / lsb
let step_16_lsb = (diff[3] - diff[2]) / lsb
let step_32_lsb = (diff[5] - diff[4]) / lsb
let step_256_lsb = (diff[7] - diff[6]) / lsb
let step_511_lsb = (diff[9] - diff[8]) / lsb
let common_offset_mv = 1000 * common[7]
let power_uw = 1e6 * supply[7] * current[7]
print lsb_mv span_pct diff_0_mv diff_255_mv diff_256_mv diff_511_mv
print step_1_lsb step_16_lsb step_32_lsb step_256_lsb step_511_lsb common_offset_mv power_uw

* step the code at 20 ns and time the settling to 0.1 LSB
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
  tran 20p 620n 0 20p
  let vd = v(vrefp) - v(vrefn)
  let last = length(vd) - 1
  let final = vd[last]
  let late = (abs(vd - final) gt 0.1 * const.lsb) * time
  let const.settle[n] = (vecmax(late) - 20e-9) * 1e9
  let const.drift[n] = (final - vd[length(vd) - 1 - 1000]) / const.lsb
  setplot const
  destroy all
  let n = n + 1
end
let settle_255_256_ns = settle[0]
let settle_0_511_ns = settle[1]
let settle_271_272_ns = settle[2]
let settle_264_265_ns = settle[3]
print settle_255_256_ns settle_0_511_ns settle_271_272_ns settle_264_265_ns
let drift_max_lsb = vecmax(abs(drift))
print drift_max_lsb
.endc
.end
