Behavioural loop around the loop filter

* The oscillator, divider, detector and pump are behavioural, so this deck is a model of the loop
* around the kit's filter and not the IP. Ideal sources stand in for those blocks on purpose.

.param fref = 50meg
.param ndiv = 32
.param kvco = 42meg
.param vpreset = 0.85
.param fpreset = {1.003 * 1.6g}
.param icp = 400u
.param tedge = 100p
.param treset = 100p
.param tlatch = 5p

* drive the reference from 50 ohm with 100 ps edges, first edge centred at 10 ns
vref refsource 0 pulse(0 {vdd} {10n - tedge / 2} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsource ref 50
* input of the reference buffer, estimate
cref ref 0 10f

* run the oscillator and divider in the phase domain
* Node excess holds the fb phase less fref * time, in fb cycles, so it stays near zero and the
* tolerances act on the phase error rather than on thousands of cycles.
bosc 0 excess i = 1e-9 * ((fpreset + kvco * (v(vtune) - vpreset)) / ndiv - fref)
cexcess excess 0 1n
* fb rises as a 100 ps ramp at each whole cycle, like the reference
bfb fb 0 v = vdd * min(max(0.5 + sin(2 * pi * (fref * time + v(excess))) / (2 * pi * fref * tedge), 0), 1)

* compare phases in a tri-state detector
* Each flop is a master-slave pair of 0-to-1 state nodes with data tied high. The master opens
* only below 0.3 vdd and the slave above vdd/2, so the two never conduct at once. A holding latch
* regenerates to the nearer rail, so that a state never rests between 0 and 1 and pumps a
* steady current. The reset term wins, as in a flop with an asynchronous clear, and the reset
* reaches both flops treset after the AND.
.param glatch = {1p / tlatch}
.func high(x) {0.5 * (1 + tanh((x - vdd / 2) / 0.02))}
.func low(x) {0.5 * (1 - tanh((x - 0.3 * vdd) / 0.02))}
.func asserted(x) {0.5 * (1 + tanh((x - 0.5) / 0.02))}
.func latch(load, data, state, clear) {glatch * ((1 - clear) * (load * (data - state) + (1 - load) * (asserted(state) - state)) - clear * state)}
bmup 0 mup i = latch(low(v(ref)), 1, v(mup), asserted(v(rst)))
cmup mup 0 1p
bup 0 up i = latch(high(v(ref)), v(mup), v(up), asserted(v(rst)))
cup up 0 1p
bmdn 0 mdn i = latch(low(v(fb)), 1, v(mdn), asserted(v(rst)))
cmdn mdn 0 1p
bdn 0 dn i = latch(high(v(fb)), v(mdn), v(dn), asserted(v(rst)))
cdn dn 0 1p

* delay the reset in a matched line
band both 0 v = v(up) * v(dn)
tdelay both 0 rst 0 z0=50 td={treset}
rterm rst 0 50

* pump into the filter
bpump 0 vcp i = icp * (v(up) - v(dn))

* load the filter with the varactor
* 1.2 pF is the oscillator's vtune capacitance at 0.85 V, measured at tt while oscillating.
xlpf vcp vtune 0 lpf
cvaractor vtune 0 1.2p

* shift the clocks to cross zero at vdd/2 for the edge measures
brefmid refmid 0 v = v(ref) - vdd / 2
bfbmid fbmid 0 v = v(fb) - vdd / 2

* start at the preset voltage with fb 1 ns ahead of the reference
.ic v(vcp) = {vpreset} v(vtune) = {vpreset} v(xlpf.zero) = {vpreset} v(excess) = 0.55

.options method = trap
.control
set num_threads=1

* run 3 us at no more than 2 ps a step, 50 steps an edge
save v(refmid) v(fbmid) v(vtune)
tran 2p 3.005u 0 2p

* pair the reference and fb rising edges by count
* The error is measured as trig to targ, because a meas result keeps only seven digits and
* an absolute edge time near 3 us would then resolve no better than 1 ps.
let edges = 150
let reference_edge = vector(edges)
let error_ps = vector(edges)
let vtune_edge = vector(edges)
let index = 0
while index < edges
  let count = index + 1
  let tr = -1
  let skew = 1
  meas tran tr when v(refmid) = 0 rise = $&count
  meas tran skew trig v(refmid) val = 0 rise = $&count targ v(fbmid) val = 0 rise = $&count
  if tr < 0 | skew > 0.5
    echo error: edge $&count not found
    quit 1
  end
  let vt = -1
  meas tran vt find v(vtune) at = $&tr
  if vt < 0
    echo error: no control voltage at edge $&count
    quit 1
  end
  let reference_edge[$&index] = tr
  let error_ps[$&index] = skew * 1e12
  let vtune_edge[$&index] = vt
  let index = index + 1
end

* judge static error and lock over the last 20 cycles
let last = 20
let first_last = edges - last
let final = edges - 1
let tail = error_ps[$&first_last,$&final]
let static_error_ps = mean(tail)
let spread_ps = vecmax(abs(tail - $&static_error_ps))
let span = 1
let first_rise = first_last + 1
meas tran span trig v(refmid) val = 0 rise = $&first_rise targ v(refmid) val = 0 rise = $&edges
if span > 0.5
  echo error: reference span not found
  quit 1
end
let reference_period = span / (last - 1)
let fb_period = reference_period + (error_ps[$&final] - error_ps[$&first_last]) * 1e-12 / (last - 1)
let frequency_error_ppm = (reference_period / fb_period - 1) * 1e6
let locked = (spread_ps <= 10) & (abs(frequency_error_ppm) <= 50)

* find the first edge after which every error stays within 10 ps of the static error
let settle_index = 0
let index = 0
while index < edges
  let deviation = abs(error_ps[$&index] - static_error_ps)
  if deviation > 10
    let settle_index = index + 1
  end
  let index = index + 1
end
if settle_index >= edges
  echo error: the phase error never settled
  let settle_us = 1e3
else
  let settle_us = reference_edge[$&settle_index] * 1e6
end
let peak_error_ps = vecmax(abs(error_ps))
let vtune_final = vtune_edge[$&final]
print settle_us static_error_ps spread_ps frequency_error_ppm locked peak_error_ps vtune_final

* write control voltage and phase error at each reference edge
* The deck's one transient is plot tran1.
setplot new
let edge_time_us = tran1.reference_edge * 1e6
let vtune = tran1.vtune_edge
let phase_error_ps = tran1.error_ps
setscale edge_time_us
set wr_singlescale
set wr_vecnames
wrdata behav_loop.dat vtune phase_error_ps
rusage all
.endc
