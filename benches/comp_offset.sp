comparator residual offset with autozero

* supplies, bias and kit clock drivers
.param vcm={vdd/2} dv=0 force=1e15 gate_level=1 hold=1e15
.param raverage=50k caverage=2p rselect=10k rladder=74k cladder=20f
vdd vdd 0 {vdd}
vss vss 0 0
vck vck 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 50u
vsrc src0 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
rsrc src0 src 50
xck src vss vss vck vck clk sky130_fd_sc_hd__inv_2
xckb src vss vss vck vck clkb sky130_fd_sc_hd__buf_2

* monitor average, last filter section and selector
vip ap0 0 {vcm}
vin an0 0 {vcm}
rap ap0 ap {raverage}
ran an0 an {raverage}
cap ap 0 {caverage}
can an 0 {caverage}
rsp ap vinp {rselect}
rsn an vinn {rselect}

* ladder taps at mid scale, 64 kohm of string and 10 kohm of tree, so that
* vinp - vinn - (vrefp - vrefn) = dv
vrp rp0 0 {vcm-dv/2}
vrn rn0 0 {vcm+dv/2}
rrp rp0 vrefp {rladder}
rrn rn0 vrefn {rladder}
crp vrefp 0 {cladder}
crn vrefn 0 {cladder}

* comparator and the logic inputs it drives
xdut vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss comp
xlp outp vss vss vck vck bp sky130_fd_sc_hd__buf_2
xln outn vss vss vck vck bn sky130_fd_sc_hd__buf_2

* gate reset for the threshold without offset cancellation
* The ideal switches hold both gates at one level while g56 is high and let go just after S5
* and S6 open, so each decision starts from equal gates and the S5, S6 charge is not counted.
* With force at 1e15 they are open and the comparator runs as drawn.
vgc gc 0 {gate_level}
sg1 xdut.g1 gf1 xdut.g56 0 gate_reset
sg2 xdut.g2 gf2 xdut.g56 0 gate_reset
rg1 gf1 gc {force}
rg2 gf2 gc {force}
.model gate_reset sw vt={0.75*vdd} vh=0.05 ron=1 roff=1e13

* S7 hold for the settled preamplifier
* With hold at 1 ohm, g7 stays low, so S7 stays closed and X - Y settles to what the gates ask
* for. With hold at 1e15 the comparator runs as drawn.
rh7 xdut.g7 0 {hold}

.options method=trap
.control
set num_threads=1

* read gm and R7 at the autozero point
* R7 is the two poly halves and the switch between them. The kit's poly body carries its
* temperature coefficients in its model, which the element's resistance leaves out, so they are
* applied here.
op
let gmn = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm])/2
let gmp = (@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let dtb = @r.xdut.xr7x.rbody[temp] - @xdut.xr7x:rbody_model[tnom]
let dth = @r.xdut.xr7x.rhead[temp] - @xdut.xr7x:rhead_model[tnom]
let kb = 1 + @xdut.xr7x:rbody_model[tc1]*dtb + @xdut.xr7x:rbody_model[tc2]*dtb*dtb
let kh = 1 + @xdut.xr7x:rhead_model[tc1]*dth + @xdut.xr7x:rhead_model[tc2]*dth*dth
let rpoly = (@r.xdut.xr7x.rbody[resistance] + @r.xdut.xr7y.rbody[resistance])*kb
let rpoly = rpoly + (@r.xdut.xr7x.rhead[resistance] + @r.xdut.xr7y.rhead[resistance])*kh
let rswitch = 1/@m.xdut.xms7.msky130_fd_pr__nfet_03v3_nvt[gds]
let gmn_us = gmn*1e6
let gmp_us = gmp*1e6
let r7_kohm = (rpoly + rswitch)*1e-3
let rswitch_kohm = rswitch*1e-3
let gate_cm = (v(xdut.g1) + v(xdut.g2))/2
set gate_cm = "$&gate_cm"
echo "gmn_us = $&gmn_us"
echo "gmp_us = $&gmp_us"
echo "r7_kohm = $&r7_kohm"
echo "rswitch_kohm = $&rswitch_kohm"

* search with autozero
* Each step starts from the operating point and reads the second decision, so the sampled
* reference has come through one real autozero from the input that the first decision left. The
* decision is the sign of X - Y at the end of the low phase, which the output latch copies.
setplot const
let lo = -4m
let hi = 4m
let n = 0
while n < 9
  setplot const
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 5p 40n 0 10p
  let split_d = v(xdut.x) - v(xdut.y)
  meas tran split find split_d at=39.7n
  meas tran said find v(outp) at=39.7n
  set split = "$&split"
  set said = "$&said"
  setplot const
  if $split < 0
    let hi = mid
  else
    let lo = mid
  end
  let mid_mv = mid*1e3
  echo "autozero step $&n: input $&mid_mv mV, x - y $split V, outp $said V"
  let n = n + 1
end
let thr = (lo + hi)/2
let autozero_low_mv = lo*1e3
let autozero_high_mv = hi*1e3
echo "autozero_low_mv = $&autozero_low_mv"
echo "autozero_high_mv = $&autozero_high_mv"

* measure the switch steps 0.5 mV either side of the threshold
* S7 is still closed as g7 rises through 0.1 V and has opened once g7b has fallen through 0.3 V.
* X - Y is read again 0.3 ns later, after M3 and M4 have about doubled it. The second pair of
* runs holds S7 closed and reads X - Y at the end of the low phase.
let run = 0
while run < 4
  setplot const
  let side = run - 2*floor(run/2)
  let input = thr - 0.5m + side*1m
  let input_mv = input*1e3
  alterparam dv = $&input
  if run = 2
    alterparam hold = 1
  end
  reset
  tran 5p 40n 0 10p
  let gate_d = v(xdut.g1) - v(xdut.g2)
  let plate_d = v(xdut.p) - v(xdut.q)
  let split_d = v(xdut.x) - v(xdut.y)
  if run < 2
    meas tran gate_end find gate_d at=29.9n
    meas tran plate_end find plate_d at=29.9n
    meas tran gate_open find gate_d when v(xdut.g7)=0.1 rise=1 td=30n
    meas tran plate_open find plate_d when v(xdut.g7)=0.1 rise=1 td=30n
    meas tran split_open find split_d when v(xdut.g7)=0.1 rise=1 td=30n
    meas tran opened when v(xdut.g7b)=0.3 fall=1 td=30n
    let late = opened + 0.3n
    meas tran split_off find split_d at=$&late
    let gate_end_mv = gate_end*1e3
    let plate_end_mv = plate_end*1e3
    let gate_open_mv = gate_open*1e3
    let plate_open_mv = plate_open*1e3
    let split_open_mv = split_open*1e3
    let split_off_mv = split_off*1e3
    if side = 0
      echo "below_input_mv = $&input_mv"
      echo "below_gate_end_mv = $&gate_end_mv"
      echo "below_plate_end_mv = $&plate_end_mv"
      echo "below_gate_open_mv = $&gate_open_mv"
      echo "below_plate_open_mv = $&plate_open_mv"
      echo "below_split_open_mv = $&split_open_mv"
      echo "below_split_off_mv = $&split_off_mv"
    else
      echo "above_input_mv = $&input_mv"
      echo "above_gate_end_mv = $&gate_end_mv"
      echo "above_plate_end_mv = $&plate_end_mv"
      echo "above_gate_open_mv = $&gate_open_mv"
      echo "above_plate_open_mv = $&plate_open_mv"
      echo "above_split_open_mv = $&split_open_mv"
      echo "above_split_off_mv = $&split_off_mv"
    end
  else
    meas tran split_held find split_d at=39.7n
    let split_held_mv = split_held*1e3
    if side = 0
      echo "below_held_input_mv = $&input_mv"
      echo "below_split_held_mv = $&split_held_mv"
    else
      echo "above_held_input_mv = $&input_mv"
      echo "above_split_held_mv = $&split_held_mv"
    end
  end
  setplot const
  let run = run + 1
end
alterparam hold = 1e15

* search without offset cancellation
setplot const
alterparam force = 1
alterparam gate_level = $gate_cm
let lo = -16m
let hi = 16m
let n = 0
while n < 7
  setplot const
  let mid = (lo + hi)/2
  alterparam dv = $&mid
  reset
  tran 5p 40n 0 10p
  let split_d = v(xdut.x) - v(xdut.y)
  meas tran split find split_d at=39.7n
  set split = "$&split"
  setplot const
  if $split < 0
    let hi = mid
  else
    let lo = mid
  end
  let mid_mv = mid*1e3
  echo "open step $&n: input $&mid_mv mV, x - y $split V"
  let n = n + 1
end
let open_low_mv = lo*1e3
let open_high_mv = hi*1e3
echo "open_low_mv = $&open_low_mv"
echo "open_high_mv = $&open_high_mv"
rusage all
.endc
.end
