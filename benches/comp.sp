comparator decisions at plus and minus 0.5, 2 and 200 mV

* supplies, bias and kit clock drivers
.param vcm={vdd/2} vdin=0.02
vdd vdd 0 {vdd}
vss vss 0 0
vck vck 0 {vdd}
vbs vbs 0 {vdd}
ib vbs ibias 50u
vsrc src0 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
rsrc src0 src 50
xck src vss vss vck vck clk sky130_fd_sc_hd__inv_2
xckb src vss vss vck vck clkb sky130_fd_sc_hd__buf_2

* monitor average, 50 kohm and 2 pF, behind a 10 kohm selector
vip ap0 0 {vcm+vdin/2}
vin an0 0 {vcm-vdin/2}
rap ap0 ap 50k
ran an0 an 50k
cap ap 0 2p
can an 0 2p
rsp ap vinp 10k
rsn an vinn 10k

* ladder taps at mid scale, 64 kohm of string and 10 kohm of tree, 20 fF, new code at each
* falling clk edge
.param d0=2 d1=2 d2=-2 d3=-2 d4=0.5 d5=0.5 d6=-0.5 d7=-0.5 d8=200 d9=-0.5
.param d10=-0.5 d11=0.5 d12=-200 d13=0.5 d14=0.5 d15=-0.5 d16=2 d17=-2 d18=0.5 d19=-0.5
vrp rp0 0 PWL(
+ 0 {vcm+(vdin-d0*1m)/2}
+ 10n {vcm+(vdin-d0*1m)/2} 10.1n {vcm+(vdin-d1*1m)/2}
+ 30n {vcm+(vdin-d1*1m)/2} 30.1n {vcm+(vdin-d2*1m)/2}
+ 50n {vcm+(vdin-d2*1m)/2} 50.1n {vcm+(vdin-d3*1m)/2}
+ 70n {vcm+(vdin-d3*1m)/2} 70.1n {vcm+(vdin-d4*1m)/2}
+ 90n {vcm+(vdin-d4*1m)/2} 90.1n {vcm+(vdin-d5*1m)/2}
+ 110n {vcm+(vdin-d5*1m)/2} 110.1n {vcm+(vdin-d6*1m)/2}
+ 130n {vcm+(vdin-d6*1m)/2} 130.1n {vcm+(vdin-d7*1m)/2}
+ 150n {vcm+(vdin-d7*1m)/2} 150.1n {vcm+(vdin-d8*1m)/2}
+ 170n {vcm+(vdin-d8*1m)/2} 170.1n {vcm+(vdin-d9*1m)/2}
+ 190n {vcm+(vdin-d9*1m)/2} 190.1n {vcm+(vdin-d10*1m)/2}
+ 210n {vcm+(vdin-d10*1m)/2} 210.1n {vcm+(vdin-d11*1m)/2}
+ 230n {vcm+(vdin-d11*1m)/2} 230.1n {vcm+(vdin-d12*1m)/2}
+ 250n {vcm+(vdin-d12*1m)/2} 250.1n {vcm+(vdin-d13*1m)/2}
+ 270n {vcm+(vdin-d13*1m)/2} 270.1n {vcm+(vdin-d14*1m)/2}
+ 290n {vcm+(vdin-d14*1m)/2} 290.1n {vcm+(vdin-d15*1m)/2}
+ 310n {vcm+(vdin-d15*1m)/2} 310.1n {vcm+(vdin-d16*1m)/2}
+ 330n {vcm+(vdin-d16*1m)/2} 330.1n {vcm+(vdin-d17*1m)/2}
+ 350n {vcm+(vdin-d17*1m)/2} 350.1n {vcm+(vdin-d18*1m)/2}
+ 370n {vcm+(vdin-d18*1m)/2} 370.1n {vcm+(vdin-d19*1m)/2})
vrn rn0 0 PWL(
+ 0 {vcm-(vdin-d0*1m)/2}
+ 10n {vcm-(vdin-d0*1m)/2} 10.1n {vcm-(vdin-d1*1m)/2}
+ 30n {vcm-(vdin-d1*1m)/2} 30.1n {vcm-(vdin-d2*1m)/2}
+ 50n {vcm-(vdin-d2*1m)/2} 50.1n {vcm-(vdin-d3*1m)/2}
+ 70n {vcm-(vdin-d3*1m)/2} 70.1n {vcm-(vdin-d4*1m)/2}
+ 90n {vcm-(vdin-d4*1m)/2} 90.1n {vcm-(vdin-d5*1m)/2}
+ 110n {vcm-(vdin-d5*1m)/2} 110.1n {vcm-(vdin-d6*1m)/2}
+ 130n {vcm-(vdin-d6*1m)/2} 130.1n {vcm-(vdin-d7*1m)/2}
+ 150n {vcm-(vdin-d7*1m)/2} 150.1n {vcm-(vdin-d8*1m)/2}
+ 170n {vcm-(vdin-d8*1m)/2} 170.1n {vcm-(vdin-d9*1m)/2}
+ 190n {vcm-(vdin-d9*1m)/2} 190.1n {vcm-(vdin-d10*1m)/2}
+ 210n {vcm-(vdin-d10*1m)/2} 210.1n {vcm-(vdin-d11*1m)/2}
+ 230n {vcm-(vdin-d11*1m)/2} 230.1n {vcm-(vdin-d12*1m)/2}
+ 250n {vcm-(vdin-d12*1m)/2} 250.1n {vcm-(vdin-d13*1m)/2}
+ 270n {vcm-(vdin-d13*1m)/2} 270.1n {vcm-(vdin-d14*1m)/2}
+ 290n {vcm-(vdin-d14*1m)/2} 290.1n {vcm-(vdin-d15*1m)/2}
+ 310n {vcm-(vdin-d15*1m)/2} 310.1n {vcm-(vdin-d16*1m)/2}
+ 330n {vcm-(vdin-d16*1m)/2} 330.1n {vcm-(vdin-d17*1m)/2}
+ 350n {vcm-(vdin-d17*1m)/2} 350.1n {vcm-(vdin-d18*1m)/2}
+ 370n {vcm-(vdin-d18*1m)/2} 370.1n {vcm-(vdin-d19*1m)/2})
rrp rp0 vrefp 74k
rrn rn0 vrefn 74k
crp vrefp 0 20f
crn vrefn 0 20f

* comparator and the logic inputs it drives
xdut vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss comp
xlp outp vss vss vck vck bp sky130_fd_sc_hd__buf_2
xln outn vss vss vck vck bn sky130_fd_sc_hd__buf_2

.options method=trap
.control
set num_threads=1


* run the decision sequence
tran 10p 400n 0 10p
let vsup = v(vdd)[0]
let vh = vsup/2
let split = abs(v(xdut.x) - v(xdut.y))
compose expect values 1 1 0 0 1 1 0 0 1 0 0 1 0 1 1 0 1 0 1 0
* mark all but the three decisions after each 200 mV step
compose settled values 1 1 1 1 1 1 1 1 1 0 0 0 1 0 0 0 1 1 1 1
let right = 0
let right_settled = 0
let worst = 0
let k = 0
while k < 20
  let t0 = 20n*k + 10n
  let tread = t0 + 9.7n
  let tc0 = t0 - 1n
  meas tran vp find v(outp) at=$&tread
  meas tran vn find v(outn) at=$&tread
  meas tran tck when v(clk)=$&vh fall=1 td=$&tc0
  meas tran tsplit when split=0.5 rise=1 td=$&t0
  let said = 0
  if vp > vh
    let said = 1
  end
  let other = 0
  if vn > vh
    let other = 1
  end
  if (said eq expect[k]) and (other ne said)
    let right = right + 1
    let right_settled = right_settled + settled[k]
  end
  let delay = tsplit - tck
  if delay > worst
    let worst = delay
  end
  echo "decision $&k: outp $&vp outn $&vn, delay $&delay"
  let k = k + 1
end
* time the switches in the second decision and the autozero after it
meas tran clock_fall when v(clk)=$&vh fall=2
meas tran clock_rise when v(clk)=$&vh rise=2
meas tran s5_opens when v(xdut.g56)=1.5 fall=2
meas tran s1_closes when v(xdut.g56b)=1.05 rise=2
meas tran s3_opens when v(xdut.g3)=1.05 fall=2
meas tran s7_opens when v(xdut.g7b)=0.9 fall=2
meas tran s7_closes when v(xdut.g7b)=0.9 rise=2
meas tran s5_closes when v(xdut.g56)=1.5 rise=2
meas tran s1_opens when v(xdut.g56b)=1.05 fall=2
meas tran s3_closes when v(xdut.g3)=1.05 rise=2
let s5_open_ns = (s5_opens - clock_fall)*1e9
let s1_close_ns = (s1_closes - clock_fall)*1e9
let s3_open_ns = (s3_opens - clock_fall)*1e9
let s7_open_ns = (s7_opens - clock_fall)*1e9
let s7_close_ns = (s7_closes - clock_rise)*1e9
let s5_close_ns = (s5_closes - clock_rise)*1e9
let s1_open_ns = (s1_opens - clock_rise)*1e9
let s3_close_ns = (s3_closes - clock_rise)*1e9
echo "s5_open_ns = $&s5_open_ns"
echo "s1_close_ns = $&s1_close_ns"
echo "s3_open_ns = $&s3_open_ns"
echo "s7_open_ns = $&s7_open_ns"
echo "s7_close_ns = $&s7_close_ns"
echo "s5_close_ns = $&s5_close_ns"
echo "s1_open_ns = $&s1_open_ns"
echo "s3_close_ns = $&s3_close_ns"

let pwr = -mean(i(vdd))*vsup
echo "decisions_ok = $&right"
echo "decisions_total = 20"
echo "decisions_settled_ok = $&right_settled"
echo "decisions_settled_total = 14"
let delay_ns = worst*1e9
echo "decision_delay_ns = $&delay_ns"
let power_uw = pwr*1e6
echo "power_uw = $&power_uw"
rusage all
.endc
.end
