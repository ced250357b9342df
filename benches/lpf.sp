Loop filter element values

* drive vcp with vtune at ac ground through vtie
xlpf vcp vtune 0 lpf
vcp vcp 0 dc 0 ac 1
vtie vtune 0 dc 0 ac 0

.control
set num_threads=1

* read R3, which alone carries dc from vcp to vtune
dc vcp 0.1 0.1 0.1
let r3 = 0.1 / i(vtie)
set r3 = "$&r3"

* read C1 + C2 at 1 kHz, with vtune shorted and R3 taken out
* Y = 1/(R2 + 1/sC1) + sC2 + 1/R3
ac lin 1 1k 1k
let ctotal = imag(-i(vcp) - 1/$r3) / (2*pi*frequency)
set ctotal = "$&ctotal"

* read R2 and C2 at 300 MHz, where C1 is nearly a short
ac lin 1 300meg 300meg
let omega = 2*pi*frequency
let yhigh = -i(vcp) - 1/$r3
let r2 = 1 / real(yhigh)
let c2 = (imag(yhigh) - 1/(omega*r2*r2*$ctotal)) / omega
set r2 = "$&r2"
set c2 = "$&c2"

* read C3 from vtune with vcp shorted
alter vcp ac = 0
alter vtie ac = 1
ac lin 1 1k 1k
let c3 = imag(-i(vtie)) / (2*pi*frequency)
set c3 = "$&c3"

let r2_kohm = $r2 / 1e3
let c1_pf = ($ctotal - $c2) / 1e-12
let c2_pf = $c2 / 1e-12
let r3_kohm = $r3 / 1e3
let c3_pf = $c3 / 1e-12
print r2_kohm c1_pf c2_pf r3_kohm c3_pf
.endc
