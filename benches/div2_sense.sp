CML divide-by-2 input sensitivity at 1.6 GHz

* supplies, cml_div2 on its own rail
vdd vdd 0 {vdd}
vddq vddq 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* oscillator stand-in
* vpk is the peak differential amplitude, half of it on each side. Each side goes
* through 130 ohm, half the tank's parallel resistance at resonance.
.param fosc=1.6e9 vpk=0.64
vtp tp 0 sin({vdd/2} {vpk/2} {fosc} 0 0 0)
vtn tn 0 sin({vdd/2} {vpk/2} {fosc} 0 0 180)
rtp tp outp 130
rtn tn outn 130

* bias currents from res_high_po to each rail, 50 uA at tt
* They move with supply and resistor corner as the bias block's outputs do.
xribd vddd ib_div2 vss sky130_fd_pr__res_high_po w=0.35 l=20.5
xribq vddq ib_qdiv vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* dividers
xdiv2 outp outn d2p d2n ib_div2 vddd vss cml_div2
cw_d2p d2p vss 15f
cw_d2n d2n vss 15f
xqdiv d2p d2n clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ lo0 lo0 lo0 lo0 lo0 hi0 lo0 lo0 lo0 lo0 lo0 hi0
+ lo90 lo90 lo90 lo90 lo90 hi90 lo90 lo90 lo90 lo90 lo90 hi90
+ lo180 lo180 lo180 lo180 lo180 hi180 lo180 lo180 lo180 lo180 lo180 hi180
+ lo270 lo270 lo270 lo270 lo270 hi270 lo270 lo270 lo270 lo270 lo270 hi270
+ ib_qdiv vddq vss qdiv

* trim codes at 32, one tie cell a phase
xtie0 vss vss vdd vdd hi0 lo0 sky130_fd_sc_hd__conb_1
xtie90 vss vss vdd vdd hi90 lo90 sky130_fd_sc_hd__conb_1
xtie180 vss vss vdd vdd hi180 lo180 sky130_fd_sc_hd__conb_1
xtie270 vss vss vdd vdd hi270 lo270 sky130_fd_sc_hd__conb_1

* loads
cl0 clk0 vss 200f
cl90 clk90 vss 200f
cl180 clk180 vss 200f
cl270 clk270 vss 200f
xfb ck400 fb vdd vss tspc_div8
cw_ck400 ck400 vss 10f
ct0 tap0 vss 20f
ct0b tap0b vss 20f
ct90 tap90 vss 20f
ct90b tap90b vss 20f
ct180 tap180 vss 20f
ct180b tap180b vss 20f
ct270 tap270 vss 20f
ct270b tap270b vss 20f

* start both dividers off balance, as noise would
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.3} v(xqdiv.ip)={vdd} v(xqdiv.im)={vdd-0.1}
.options method=trap

.control
set num_threads=1

* Search by halving between 0 and 0.64 V. A run divides when 16 output periods from
* 10 ns span 32 input periods within 0.1%, so a free-running or slipping divider fails.
* A failed measure leaves the sentinel below in place, which counts as no division.
let low = 0
let high = 0.64
let step = 0
while step < 7
  if step = 0
    let amplitude = high
  else
    let amplitude = (low + high)/2
  end
  alterparam vpk = $&amplitude
  reset
  tran 2.5p 32n 0 2.5p
  let vd = v(d2p) - v(d2n)
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 td=10n
  meas tran last when vd=0 rise=17 td=10n
  let ratio = (last - first)*1.6e9/16
  let divides = 0
  if first > 0
    if abs(ratio - 2) < 2e-3
      let divides = 1
    end
  end
  echo "amplitude $&amplitude V, divides $&divides, ratio $&ratio"
  if step = 0
    if divides = 0
      echo "error: cml_div2 does not divide at the top of the search"
      quit 1
    end
  else
    if divides = 1
      let high = amplitude
    else
      let low = amplitude
    end
  end
  let step = step + 1
end

* report the smallest peak differential amplitude that divides
let sense_v = high
print sense_v
rusage all
.endc
.end
