Loop with the transistor detector, pump and feedback divider

* The oscillator and the first two dividers are behavioural in this deck. They stand for vco,
* coil, cml_div2 and qdiv, which are not swapped in yet, and give ck400 to tspc_div8.

.param fref = 50meg
.param ndiv = 32
.param kvco = 42meg
.param vpreset = 0.85
.param fpreset = {1.003 * 1.6g}
.param tedge = 100p
.param refdelay = 10n
.csparam vmid = {vdd / 2}

* supply and tie cell
vsup vdd 0 {vdd}
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* reference from 50 ohm with 100 ps edges, first edge centred at refdelay
vref refsrc 0 pulse(0 {vdd} {refdelay - tedge / 2} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
rref refsrc ref_in 50
xref ref_in clk_ref vdd 0 ref_buf

* bias
* The four diodes stand for the inputs of the oscillator, the dividers and the comparator.
xbias tie_hi tie_hi tie_hi tie_lo ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias
xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xldiv ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlqdv ib_qdiv ib_qdiv 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcmp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* detector, pump and filter
xpfd clk_ref fb up upb dn dnb lock_err vdd 0 pfd
xlock lock_err 0 0 vdd vdd lock_seen sky130_fd_sc_hd__buf_2
xcp up upb dn dnb vcp tie_lo vpreset ib_cp vdd 0 cp
xlpf vcp vtune 0 lpf

* oscillator and dividers in the phase domain
* Behavioural stand-in, as in the behavioural loop: node excess holds the fb phase less
* fref * time, in fb cycles, so the tolerances act on the phase error.
bosc 0 excess i = 1e-9 * ((fpreset + kvco * (v(vtune) - vpreset)) / ndiv - fref)
cexcess excess 0 1n
* 1.2 pF stands for the varactor, measured at tt and 0.85 V while oscillating.
cvaractor vtune 0 1.2p

* shape ck400 as 100 ps ramps at eight times the fb phase, through a kit buffer
bck ckramp 0 v = vdd * min(max(0.5 + sin(2 * pi * 8 * (fref * time + v(excess))) / (2 * pi * 8 * fref * tedge), 0), 1)
xckbuf ckramp 0 0 vdd vdd ck400 sky130_fd_sc_hd__buf_2
xfbdiv ck400 fb vdd 0 tspc_div8

* wire load between blocks as in pll_top
cw_ck400 ck400 0 10f

* start at the preset level
.ic v(vcp) = {vpreset} v(vtune) = {vpreset} v(xlpf.zero) = {vpreset} v(excess) = 0.55

.options method = trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* find the first fb edge with the reference still
* The divider has no reset, so the ck400 edge on which fb first rises depends on its
* power-up state. The reference is then placed about 1 ns after that edge.
alterparam refdelay = 1
reset
tran 1p 30n 0 5p
let fbfirst = -1
let upfirst = -9
let dnfirst = -9
meas tran fbfirst when v(fb) = $&vmid rise = 1
if fbfirst < 1n
  echo error: no usable fb edge in the probe run
  quit 1
end
let before = fbfirst - 0.2n
meas tran upfirst find v(up) at = $&before
meas tran dnfirst find v(dn) at = $&before
if upfirst < -1 | dnfirst < -1 | upfirst > vmid | dnfirst > vmid
  echo error: the detector is not idle before the first fb edge
  quit 1
end
let refnext = fbfirst + 0.85n
echo first fb edge at $&fbfirst, reference centred at $&refnext
rusage trantime

* run 3 us from there at no more than 5 ps a step
alterparam refdelay = $&refnext
reset
save v(clk_ref) v(fb) v(excess) v(vtune)
tran 1p 3.005u 0 5p
rusage trantime tranpoints
wrdata swap_feedback.txt v(clk_ref) v(fb) v(excess) v(vtune)
.endc
