Loop gain and bandwidth, phase domain

* This deck is a linear model of the loop, not the IP, so ideal sources stand for the detector,
* pump, oscillator and divider around the kit's filter. Node voltages are phases in radians.

.param kvco = 42e6
.param ndiv = 32
.param tref = 20n
.param icp = 400u
.param cvaractor = 1.2p

* scale the pump current with a replica of R2
* The bias sets the pump current with a fixed fraction of vdd across res_high_po of R2's width,
* so Icp follows vdd / R at the corner. The replica has R2's geometry, and 15.501 kohm is its tt value.
xrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=66.1
vrep rep 0 {icp * 15.501k * vdd / 1.8}

* drive the reference phase
vref ref 0 dc 0 ac 1

* convert phase error to pump current, Icp / 2 pi per radian
bpump 0 vcp i = -i(vrep) * (v(ref) - v(fbdelay)) / (2 * pi)

* load the filter with the varactor
* The oscillator loads vtune with 1.2 pF at 0.85 V (tt, oscillating), and with 0.7 to 1.5 pF
* over the corners and the middle of the control window. The sweep below covers that range.
xlpf vcp vtune 0 lpf
cvaractor vtune 0 {cvaractor}

* integrate 2 pi Kvco vtune into the output phase
goscillator 0 out vtune 0 {2 * 3.14159265358979 * kvco}
cintegrate out 0 1
rleak out 0 1e15

* divide by N
efb fb 0 out 0 {1 / ndiv}

* delay fb by the detector's half-period sampling delay in a matched lossless line
tdelay fb 0 fbdelay 0 z0=50 td={tref / 2}
rterm fbdelay 0 50

* give vcp a dc path for the operating point
rdc_vcp vcp 0 1e15

.control
set num_threads=1

* read the pump current at the corner
op
let icp_ua = -i(vrep) / 1e-6
set icp_ua = "$&icp_ua"
let icp_a = -i(vrep)
set icp_a = "$&icp_a"

* sweep Kvco and the varactor load, nominal first
set fcs = ( )
set pms = ( )
set bws = ( )
set peaks = ( )
set ripples = ( )
foreach load 1.2p 0.7p 1.5p
  foreach scale 1 0.8 1.2
    let kv = 42e6 * $scale
    set kv = "$&kv"
    alterparam kvco = $kv
    alterparam cvaractor = $load
    reset
    ac dec 200 1k 1g

    * take the open loop from the closed loop, G = fb delayed / error
    let gain = v(fbdelay) / (v(ref) - v(fbdelay))
    let gain_db = db(gain)
    let gain_deg = 180 / pi * cph(gain)
    meas ac fc_hz when gain_db = 0 fall = 1
    meas ac phase_deg find gain_deg when gain_db = 0 fall = 1

    * compare the closed-loop output phase with its low-frequency value
    let closed_db = db(v(out)) - db(v(out)[0])
    meas ac bw_hz when closed_db = -3 fall = 1
    meas ac peak_db max closed_db

    * read the filter's transimpedance from pump current to vtune at the reference frequency
    let ripple_ohm = mag(v(vtune) / (v(ref) - v(fbdelay))) * 2 * pi / $icp_a
    meas ac ripple_at_fref find ripple_ohm at = 50meg

    * A failed measure leaves no vector in this pass's plot, so the lines below stop the run.
    let margin = 180 + phase_deg
    set fcs = ( $fcs $&fc_hz )
    set pms = ( $pms $&margin )
    set bws = ( $bws $&bw_hz )
    set peaks = ( $peaks $&peak_db )
    set ripples = ( $ripples $&ripple_at_fref )
    echo Kvco $kv Hz/V, varactor $load: crossover $&fc_hz Hz, margin $&margin deg, bandwidth $&bw_hz Hz
  end
end

* report nominal and worst cases
compose fc values $fcs
compose pm values $pms
compose bw values $bws
compose peak values $peaks
compose ripple values $ripples
let fc_mhz = fc[0] / 1e6
let pm_deg = pm[0]
let bw_mhz = bw[0] / 1e6
let peak_db = peak[0]
let bw_min_mhz = vecmin(bw) / 1e6
let bw_max_mhz = vecmax(bw) / 1e6
let pm_min_deg = vecmin(pm)
let peak_max_db = vecmax(peak)
let ripple_max_kohm = vecmax(ripple) / 1e3
print fc_mhz pm_deg bw_mhz peak_db bw_min_mhz bw_max_mhz pm_min_deg peak_max_db ripple_max_kohm
echo icp_ua = $icp_ua
rusage all
.endc
