Loop with the transistor detector and pump

* The oscillator and the dividers are behavioural in this deck. They stand for vco, coil,
* cml_div2, qdiv and tspc_div8, which are not swapped in yet.

.param fref = 50meg
.param ndiv = 32
.param kvco = 42meg
.param vpreset = 0.85
.param fpreset = {1.003 * 1.6g}
.param tedge = 100p

* supply and tie cell
vsup vdd 0 {vdd}
xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* reference from 50 ohm with 100 ps edges, first edge centred at 10 ns
vref refsrc 0 pulse(0 {vdd} {10n - tedge / 2} {tedge} {tedge} {0.5 / fref - tedge} {1 / fref})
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

* oscillator and divider in the phase domain
* Behavioural stand-in, as in the behavioural loop: node excess holds the fb phase less
* fref * time, in fb cycles, so the tolerances act on the phase error.
bosc 0 excess i = 1e-9 * ((fpreset + kvco * (v(vtune) - vpreset)) / ndiv - fref)
cexcess excess 0 1n
* 1.2 pF stands for the varactor, measured at tt and 0.85 V while oscillating.
cvaractor vtune 0 1.2p

* shape fb as a 100 ps ramp and pass it through a kit buffer
bfb fbramp 0 v = vdd * min(max(0.5 + sin(2 * pi * (fref * time + v(excess))) / (2 * pi * fref * tedge), 0), 1)
xfbbuf fbramp 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* fb's route, which tspc_div8 carries in the full loop
cw_fb fb 0 10f

* start at the preset level with fb about 1 ns ahead of the reference
.ic v(vcp) = {vpreset} v(vtune) = {vpreset} v(xlpf.zero) = {vpreset} v(excess) = 0.55

.options method = trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* run 3 us at no more than 5 ps a step
save v(clk_ref) v(fb) v(excess) v(vtune) v(up) v(dn)
tran 1p 3.005u 0 5p
rusage trantime tranpoints
wrdata swap_detector.txt v(clk_ref) v(fb) v(excess) v(vtune)
.endc
