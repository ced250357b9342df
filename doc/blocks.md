# Block interfaces

Every analog block is one subcircuit in circuits/, named as its file. The ports below are in the order of the `.subckt` line, and pll_top wires them by that order. Supplies are `vdd` (1.8 V, 1.71 to 1.89 V) and `vss`. Logic levels are CMOS, 0 V and vdd. A logic input of a block is driven by a kit cell in every deck, never by a source or a digital bridge.

## Ports

| Cell | Ports | Notes |
|---|---|---|
| bias | en start0 start1 start2 ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd vss | Each `ib_` output sources 50 uA at tt into a diode-connected NMOS of its block. The current is a fixed fraction of vdd across a res_high_po resistor. vpreset is one of eight taps of a res_high_po divider, chosen by the start code on start2..start0, in steps of vdd/18 from 0.55 V (tap 0) to 1.25 V (tap 7) at tt. Tap 3 (0.85 V) is the middle of the control window. |
| ref_buf | ref_in clk_ref vdd vss | ref_in comes from a 50 ohm source with 100 ps edges. |
| pfd | ref fb up upb dn dnb lock_err vdd vss | Rising edges compare. up is high while ref leads. lock_err is high for a cycle whose up or dn pulse exceeds the lock window. |
| cp | up upb dn dnb vcp preset vpreset ibias vdd vss | up sources current into vcp. While preset is high, the pump is off and vcp is tied to vpreset. |
| lpf | vcp vtune vss | C1 in series with R2 and C2 across them on vcp, then R3 into C3 on vtune. |
| coil | p n vss | Pi model with Q of 11 at 1.6 GHz. It is not a cell and stays outside every drawn block. |
| vco | outp outn vtune band0 band1 band2 band3 ibias_in vdd vss | outp and outn are the tank nodes and take the coil between them. Frequency rises with vtune. The band code counts the unit capacitors switched in, so code 0 is the fastest band and code 15 the slowest. |
| cml_div2 | inp inn outp outn ibias vdd vss | Divides the 1.6 GHz tank swing by two, CML out. |
| qdiv | inp inn clk0 clk90 clk180 clk270 ck400 tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b tr0_0 .. tr0_5 tf0_0 .. tf0_5 tr90_0 .. tf90_5 tr180_0 .. tf180_5 tr270_0 .. tf270_5 ibias vdd vss | clk90 rises a quarter period after clk0. Each clk output drives 200 fF outside the block. ck400 is phase 0 ahead of its trim stage. tapK and tapKb are the monitor tap's phase and complement. trK is the rising-edge trim code of phase K and tfK the falling-edge code, bit 0 first. A larger code delays its edge, and code 32 is the middle. |
| tspc_div8 | ck400 fb vdd vss | fb is ck400 divided by 8. |
| monitor | tap0 tap0b tap90 tap90b tap180 tap180b tap270 tap270b selp0 selp1 selp2 selp3 seln0 seln1 seln2 seln3 mon_en vinp vinn vdd vss | Sixteen RC averages in eight pairs of a channel and its complement. selp3..selp1 choose the pair, selp0 the member on vinp and seln0 the member on vinn. seln3..seln1 are not used and are driven equal to selp3..selp1. mon_en low stops the tap buffers and XOR gates. |
| ladder | code0 code1 code2 code3 code4 code5 code6 code7 code8 vrefp vrefn vdd vss | vrefp is step k of 512 and vrefn step 511 minus k of two R-2R strings, spanning plus or minus 0.25 vdd differentially. |
| comp | vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss | Autozero while clk is high, decision while clk is low. outp is high when vinp minus vinn exceeds vrefp minus vrefn. |

## Conventions

Every MOSFET carries its junction areas and perimeters. For a single finger of width W (um) the drain and source are 0.29 um long, so ad = as = 0.29 W and pd = ps = 2 (W + 0.29). Wire loads are plain capacitors named `cw_NET`, an estimate from the expected route length at about 0.1 fF/um, with a short comment. Resistors and capacitors are the kit's (res_high_po, cap_mim_m3_1, cap_var_lvt). The coil is the only ideal L, R and C network.

Sizes are in um. A subcircuit carries no `m=`, so a repeated device is written as repeated instances.

## Budgets

The transistor counts are those of the subcircuits in circuits/. The loop deck also holds the kit cells that drive the logic inputs.

| Cell | Transistors | Budget | Power budget at tt |
|---|---|---|---|
| bias | 49 | 50 | 0.3 mW |
| ref_buf | 8 | 8 | 0.2 mW |
| pfd | 59 | 60 | 0.2 mW |
| cp | 39 | 40 | 2.0 mW |
| vco | 29 | 30 | 6.5 mW |
| cml_div2 | 15 | 20 | 3.5 mW |
| qdiv | 215 | 220 | 8.0 mW |
| tspc_div8 | 35 | 36 | 0.3 mW |
| monitor | 100 | 100 | 0.3 mW |
| ladder | 36 | 40 | 0.05 mW |
| comp | 48 | 50 | 0.5 mW |

The idle monitor, ladder and comparator still cost the loop deck about as much run time as the rest of it, because the deck's time follows its size (doc/design/monitor.md gives the profile runs).
