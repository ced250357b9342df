* Quadrature clock PLL top level

.subckt pll_top
+ ref_in en preset band0 band1 band2 band3 tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tf0_0 tf0_1 tf0_2
+ tf0_3 tf0_4 tf0_5 tr90_0 tr90_1 tr90_2 tr90_3 tr90_4 tr90_5 tf90_0 tf90_1 tf90_2 tf90_3 tf90_4
+ tf90_5 tr180_0 tr180_1 tr180_2 tr180_3 tr180_4 tr180_5 tf180_0 tf180_1 tf180_2 tf180_3 tf180_4
+ tf180_5 tr270_0 tr270_1 tr270_2 tr270_3 tr270_4 tr270_5 tf270_0 tf270_1 tf270_2 tf270_3 tf270_4
+ tf270_5 code0 code1 code2 code3 code4 code5 code6 code7 code8 selp0 selp1 selp2 selp3 seln0
+ seln1 seln2 seln3 comp_clk comp_clkb clk0 clk90 clk180 clk270 clk_ref fb lock_err compp compn
+ start0 start1 start2 mon_en vdd vss

* bias and preset level
xbias en start0 start1 start2 ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd vss bias

* reference path and detector
xref ref_in clk_ref vdd vss ref_buf
xpfd clk_ref fb up upb dn dnb lock_err vdd vss pfd

* pump and filter
xcp up upb dn dnb vcp preset vpreset ib_cp vdd vss cp
xlpf vcp vtune vss lpf

* oscillator with its coil
xvco outp outn vtune band0 band1 band2 band3 ib_vco vdd vss vco
xcoil outp outn vss coil

* dividers
xdiv2 outp outn d2p d2n ib_div2 vdd vss cml_div2
xqdiv
+ d2p d2n clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tf0_0 tf0_1 tf0_2 tf0_3 tf0_4 tf0_5 tr90_0 tr90_1 tr90_2
+ tr90_3 tr90_4 tr90_5 tf90_0 tf90_1 tf90_2 tf90_3 tf90_4 tf90_5 tr180_0 tr180_1 tr180_2 tr180_3
+ tr180_4 tr180_5 tf180_0 tf180_1 tf180_2 tf180_3 tf180_4 tf180_5 tr270_0 tr270_1 tr270_2 tr270_3
+ tr270_4 tr270_5 tf270_0 tf270_1 tf270_2 tf270_3 tf270_4 tf270_5 ib_qdiv vdd vss
+ qdiv
xfbdiv ck400 fb vdd vss tspc_div8

* monitor and its converter
xmon tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b
+ selp0 selp1 selp2 selp3 seln0 seln1 seln2 seln3 mon_en vinp vinn vdd vss monitor
xladder code0 code1 code2 code3 code4 code5 code6 code7 code8 vrefp vrefn vdd vss ladder
xcomp vinp vinn vrefp vrefn comp_clk comp_clkb compp compn ib_comp vdd vss comp

* wire loads between blocks
* vtune, fb and clk_ref are not loaded here, because lpf, tspc_div8 and ref_buf already
* carry their routes.
cw_d2p d2p vss 15f
cw_d2n d2n vss 15f
cw_ck400 ck400 vss 10f
.ends pll_top
