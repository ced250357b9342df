comparator residual offset with autozero

* supplies, bias and kit clock drivers
.param vcm={vdd/2} dv=0 force=1e15 gate_level=1 rladder=100k cladder=20f rselect=10k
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
rap ap0 ap 50k
ran an0 an 50k
cap ap 0 2p
can an 0 2p
rsp ap vinp {rselect}
rsn an vinn {rselect}

* ladder taps, so that vinp - vinn - (vrefp - vrefn) = dv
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

.options method=trap
.control
set num_threads=1

* read gm and R7 at the autozero point
op
let gmn = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm])/2
let gmp = (@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[gm])/2
let r7 = 1/@m.xdut.xms7.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmn_us = gmn*1e6
let gmp_us = gmp*1e6
let r7_kohm = r7*1e-3
let gate_cm = (v(xdut.g1) + v(xdut.g2))/2
set gate_cm = "$&gate_cm"
echo "gmn_us = $&gmn_us"
echo "gmp_us = $&gmp_us"
echo "r7_kohm = $&r7_kohm"

* search with autozero, then measure the coupling 2 mV further from zero, then search without
* offset cancellation
* Each step starts from the operating point and reads the second decision, so the sampled
* reference has come through one real autozero from the input that the first decision left.
setplot const
let pass = 0
while pass < 2
  setplot const
  if pass = 1
    alterparam force = 1e15
    let coupling_input = $thr - 2m
    if $thr > 0
      let coupling_input = $thr + 2m
    end
    let coupling_input_mv = coupling_input*1e3
    echo "coupling_input_mv = $&coupling_input_mv"
    alterparam dv = $&coupling_input
    reset
    tran 5p 40n 0 10p
    let gate_d = v(xdut.g1) - v(xdut.g2)
    let plate_d = v(xdut.p) - v(xdut.q)
    meas tran gk_open find gate_d when v(xdut.g56)=0.9 fall=1 td=30n
    meas tran pk_open find plate_d when v(xdut.g56)=0.9 fall=1 td=30n
    meas tran gk_latch find gate_d when v(xdut.g7)=0.1 rise=1 td=30n
    meas tran pk_latch find plate_d when v(xdut.g7)=0.1 rise=1 td=30n
    let gk_open_mv = gk_open*1e3
    let pk_open_mv = pk_open*1e3
    let gk_latch_mv = gk_latch*1e3
    let pk_latch_mv = pk_latch*1e3
    echo "coupling_gate_open_mv = $&gk_open_mv"
    echo "coupling_plate_open_mv = $&pk_open_mv"
    echo "coupling_gate_latch_mv = $&gk_latch_mv"
    echo "coupling_plate_latch_mv = $&pk_latch_mv"
    setplot const
    alterparam force = 1
    alterparam gate_level = $gate_cm
  end
  let lo = -8m
  let hi = 8m
  let steps = 10
  if pass = 1
    let lo = -32m
    let hi = 32m
    let steps = 8
  end
  let n = 0
  while n < steps
    setplot const
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 5p 40n 0 10p
    let gate_d = v(xdut.g1) - v(xdut.g2)
    let plate_d = v(xdut.p) - v(xdut.q)
    meas tran said find v(outp) at=39.7n
    meas tran other find v(outn) at=39.7n
    meas tran pz find plate_d at=29.9n
    meas tran gz find gate_d at=29.9n
    meas tran pt find plate_d when v(xdut.g7)=0.1 rise=1 td=30n
    meas tran gt find gate_d when v(xdut.g7)=0.1 rise=1 td=30n
    set said = "$&said"
    set other = "$&other"
    set pz = "$&pz"
    set gz = "$&gz"
    set pt = "$&pt"
    set gt = "$&gt"
    setplot const
    if $said > $other
      let hi = mid
    else
      let lo = mid
    end
    let mid_mv = mid*1e3
    echo "pass $&pass step $&n: input $&mid_mv mV, outp $said, outn $other"
    let n = n + 1
  end
  let lo_mv = lo*1e3
  let hi_mv = hi*1e3
  if pass = 0
    let thr = (lo + hi)/2
    set thr = "$&thr"
    let pz_mv = 1e3*$pz
    let gz_mv = 1e3*$gz
    let pt_mv = 1e3*$pt
    let gt_mv = 1e3*$gt
    echo "autozero_low_mv = $&lo_mv"
    echo "autozero_high_mv = $&hi_mv"
    echo "last_input_mv = $&mid_mv"
    echo "gate_sample_mv = $&gz_mv"
    echo "plate_sample_mv = $&pz_mv"
    echo "gate_latch_mv = $&gt_mv"
    echo "plate_latch_mv = $&pt_mv"
  else
    echo "open_low_mv = $&lo_mv"
    echo "open_high_mv = $&hi_mv"
  end
  let pass = pass + 1
end
rusage all
.endc
.end
