Quadrature divider spacing at mid code

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* first divider stand-in
* cml_div2 switches 0.6 mA between two 1.47 kohm loads, so each output is a
* source swinging from vdd down 0.88 V behind 1.47 kohm. The source edges are
* fast, so the edge rate comes from that impedance and qdiv's own input.
.param tin=1.25n swing=0.88
vsp sp 0 pulse({vdd} {vdd-swing} 0 20p 20p {tin/2-20p} {tin})
vsn sn 0 pulse({vdd-swing} {vdd} 0 20p 20p {tin/2-20p} {tin})
rsp sp d2p 1.47k
rsn sn d2n 1.47k

* bias current
ibq vdd ib_qdiv 50u

* divider at code 32, one tie cell a phase
xqdiv d2p d2n clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ lo0 lo0 lo0 lo0 lo0 hi0 lo0 lo0 lo0 lo0 lo0 hi0
+ lo90 lo90 lo90 lo90 lo90 hi90 lo90 lo90 lo90 lo90 lo90 hi90
+ lo180 lo180 lo180 lo180 lo180 hi180 lo180 lo180 lo180 lo180 lo180 hi180
+ lo270 lo270 lo270 lo270 lo270 hi270 lo270 lo270 lo270 lo270 lo270 hi270
+ ib_qdiv vdd vss qdiv
xtie0 vss vss vdd vdd hi0 lo0 sky130_fd_sc_hd__conb_1
xtie90 vss vss vdd vdd hi90 lo90 sky130_fd_sc_hd__conb_1
xtie180 vss vss vdd vdd hi180 lo180 sky130_fd_sc_hd__conb_1
xtie270 vss vss vdd vdd hi270 lo270 sky130_fd_sc_hd__conb_1

* loads
* 200 fF a phase, the same MIM on ck400 as each phase's dummy, and one kit
* inverter on each tap for the monitor's input
cl0 clk0 vss 200f
cl90 clk90 vss 200f
cl180 clk180 vss 200f
cl270 clk270 vss 200f
xck400 ck400 vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xt0 tap0 vss vss vdd vdd nt0 sky130_fd_sc_hd__inv_1
xt0b tap0b vss vss vdd vdd nt0b sky130_fd_sc_hd__inv_1
xt90 tap90 vss vss vdd vdd nt90 sky130_fd_sc_hd__inv_1
xt90b tap90b vss vss vdd vdd nt90b sky130_fd_sc_hd__inv_1
xt180 tap180 vss vss vdd vdd nt180 sky130_fd_sc_hd__inv_1
xt180b tap180b vss vss vdd vdd nt180b sky130_fd_sc_hd__inv_1
xt270 tap270 vss vss vdd vdd nt270 sky130_fd_sc_hd__inv_1
xt270b tap270b vss vss vdd vdd nt270b sky130_fd_sc_hd__inv_1

* start the latches off balance, as noise would
.ic v(xqdiv.ip)={vdd} v(xqdiv.im)={vdd-0.1}

* 200 steps a cycle of the 800 MHz input
* At ss the extracted divider's coupling networks still drift at 30 ns (period 2.4994 ns
* from there), so eight cycles from 59 ns are judged.
.options method=trap
.tran 6.25p 85n 0 6.25p

* period over eight cycles, 2.5 ns once settled
.meas tran r0a when v(clk0)='vdd/2' rise=1 td=59n
.meas tran r0b when v(clk0)='vdd/2' rise=9 td=59n
.meas tran period_ns param='(r0b-r0a)/8*1e9'

* 0/180 spacing, averaged over the same eight cycles
.meas tran r180a when v(clk180)='vdd/2' rise=1 td=59n
.meas tran r180b when v(clk180)='vdd/2' rise=9 td=59n
.meas tran lead param='(r180a+r180b)/2-(r0a+r0b)/2'
.meas tran offset param='lead<0 ? lead+(r0b-r0a)/8 : lead'
.meas tran spacing_err_ps param='1e12*(offset-(r0b-r0a)/16)'
.meas tran spacing_abs_ps param='abs(spacing_err_ps)'
.end
