# Reference receiver, feedback divider and detector

These three cells close the loop at 50 MHz. The reference receiver (ref_buf) turns the 50 ohm reference into clk_ref for the detector and the logic. The feedback divider (tspc_div8) divides ck400, phase 0 of the quadrature divider, by 8 to give fb. The detector (pfd) compares the rising edges of clk_ref and fb, drives the charge pump's differential switches through up, upb, dn and dnb, and flags each reference cycle whose phase error is outside the lock window on lock_err. All three are static or true single-phase CMOS at the supply and draw no bias current.

| Cell | Transistors | Budget | Power at tt | Budget |
|---|---|---|---|---|
| ref_buf | 8 | 8 | 15 uW | 0.2 mW |
| tspc_div8 | 35 | 36 | 23 uW | 0.3 mW |
| pfd | 59 | 60 | 27 uW | 0.2 mW |

Every figure in this note is from the schematic with its wire loads (cw_ capacitors) and the kit's models. Nothing is extracted yet.

## Reference receiver

ref_buf is four inverters with a taper of about 2.5 a stage. The first inverter has a P/N ratio of 2, which puts its threshold near vdd/2, so the 100 ps input edges give an even duty. It loads the 50 ohm line with about 2 fF of gate. The last inverter (8.0/4.0 um) drives about 50 fF: 30 fF of logic, the detector's ref input (about 8 fF) and cw_clk_ref. clk_ref is in phase with ref_in.

## Feedback divider

Each of the three stages is a nine-transistor positive-edge TSPC flop with its inverted output fed back to its data input. A minimum inverter after stage 1 and after stage 2 restores the dynamic output node and clocks the next stage with a static, sharp edge. Two inverters (0.84/0.42, then 2.52/1.26 um) drive fb into the detector and 100 um of route.

The divider has no reset. A TSPC divide-by-2 has no state that fails to toggle, so after power-up fb runs at ck400/8 from its second rising edge, at an arbitrary one of the eight phases of ck400. The loop does not care which. In a scratch run with the supply ramped from 0 to 1.8 V in 1 ns under a running 400 MHz clock (tt), fb gave one short first period of 3.7 input cycles and then exactly 8.

The clocked gates of stage 1 total 3.84 um. The benches measure 5.8 fF on ck400 at tt (5.7 to 5.9 fF over the corners), including 2 fF of cw_ck400. This is the charge into ck400 over one rising and one falling edge, divided by vdd, so it includes the Miller part of each gate.

Stages 2 and 3 hold a node dynamically for at most half of their own clock period (2.5 and 5 ns). In a scratch run at ss (1.71 V, 125 C) the divider still divided by exactly 8 with a 100 MHz clock, where those times are four times longer, and up to 1.2 GHz, so the 390 to 435 MHz range has a wide margin at both ends.

## Detector

### Flops and reset

Each flop has six transistors. Node x precharges high while its input is low, and the output node (upi_b or dni_b) falls on the rising input edge through an NMOS stack clocked by the input and gated by x. The reset (rst) discharges x, which pulls the output node high again. A PMOS driven by rst sits in series with each precharge PMOS, so a reset that arrives while the input is low does not fight the precharge.

The reset is the NOR of the two output nodes followed by two inverters. Its loop sets the shortest up and dn pulse. A scratch run at tt, with 15 fF on each output, split the loop as follows.

| Step | Delay at tt |
|---|---|
| later output node falls to NOR output rises | 75 ps |
| two inverters to rst | 80 ps |
| rst to x falls | 30 ps |
| x to output node rises | 57 ps |
| total, the output node's shortest low time | 242 ps |

The output drivers then shorten the pulse slightly, to 222 ps at up in that run.

Measured at the pump's inputs, the shorter pulse at zero offset is 229 ps at tt, 284 ps at ss and 189 ps at ff. In the scratch waveforms at tt, up and dn reach the full supply at zero offset, which keeps the pump out of a dead zone. A sweep of the pump's charge against small offsets was not run.

### Outputs

The pump switches differential pairs, so up and upb (and dn and dnb) must cross together. upb comes from upi_b through two inverters and up through an always-on transmission gate and one inverter, whose delay matches the first inverter. The drivers were matched on the pump's own inputs, which are unequal: up carries about twice the gate of upb, and dnb about three times the gate of dn. The larger side therefore has the larger driver. At tt the largest skew between an output and its complement at the 50% crossing is 3 ps, at most 8 ps over the three corners and 12 ps at ss with -40 C.

Note that in a scratch run at tt the up side was about 35 ps slower than the dn side for the same input edge, because it drives the heavier pump input. The loop absorbs this as a fixed phase offset between clk_ref and fb, which has no effect on the output phases.

### Lock window

Node either is high while up or dn is high (a NAND of the two output nodes). It charges a 28 kohm res_high_po resistor into a 22 fF MIM capacitor, and the inverter behind them trips only when the pulse lasts long enough. A pulse narrower than the window leaves the RC below the threshold, and it has 19 ns to discharge before the next cycle. The window is set about 300 ps beyond the reset pulse at tt.

| Corner | Shortest pulse | Wider pulse flagged from | Window beyond the shortest pulse | Phase error flagged (ref leads, fb leads) |
|---|---|---|---|---|
| tt | 210 to 230 ps | 500 to 525 ps | about 290 ps | about 325 ps, 225 ps |
| ss | 270 to 280 ps | 730 to 760 ps | about 465 ps | about 550 ps, 375 ps |
| ff | 160 to 190 ps | 350 to 390 ps | about 190 ps | about 225 ps, under 150 ps |

These figures come from scratch sweeps of the offset in 50 ps steps with 15 fF on each output (not the pump), so the offsets are those of that bench. The window is an RC and a gate delay, so it moves with the R times C corner and with the transistors. From the kit's parameters, R times C is about 1.44 times its tt value at ss and 0.70 at ff, counting the resistor's temperature coefficient. Every corner still passes the bench's checks, which are an offset of 100 ps inside and 700 ps outside. You must keep the loop's steady phase error well under the ff figure.

A set node (flag) is pulled high by a PMOS while the window's inverter is tripped, and cleared by a weak NMOS (l = 1) while clk_ref is low. A negative-edge TSPC flop samples flag on the falling edge of clk_ref, half a reference period after the comparison. The clear starts one slow inverter later (its PMOS has l = 0.5), which gives the flop its hold time. An inverter then drives lock_err as a static CMOS level, and a weak inverter (l = 2 and 4) fed back from lock_err keeps the sampler's output node from drifting while it floats. lock_err therefore changes about 10 ns before the next rising edge of clk_ref, where the logic samples it, and it reports the previous cycle. When fb leads by more than the window, flag is set while clk_ref is still low, and the set PMOS overpowers the weak clear until the pulse ends after the reference edge.

### Frequency detection

With ref at 50 MHz and fb at 40 MHz, up is on for about 50% of the time more than dn, on average over 200 ns, at every corner. With fb at 60 MHz, dn leads by the same amount. The detector never locks up, because each flop is set by its own edge and cleared only by the reset that needs both.

## Results

Benches benches/tspc_div8.sp, benches/ref_buf.sp and benches/pfd.sp, schematic, one run each at tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). Run them with `signoff sim CONFIG BENCH --corner tt` on a configuration that lists the cells tspc_div8, pfd, ref_buf, cp and bias.

### tspc_div8

ck400 comes from a kit inverter (sky130_fd_sc_hd__inv_2) fed by a 50 ohm source with 100 ps edges. fb drives the detector, whose outputs carry 15 fF each.

| Figure | tt | ss | ff |
|---|---|---|---|
| div_ratio at 400 MHz | 8 | 8 | 8 |
| div_ratio_390, div_ratio_435 | 8, 8 | 8, 8 | 8, 8 |
| div_ratio_350, div_ratio_510 | 8, 8 | 8, 8 | 8, 8 |
| fb_mhz | 50.0 | 50.0 | 50.0 |
| power_uw | 23.0 | 21.7 | 24.4 |
| fb_duty_pct | 49.7 | 49.7 | 49.8 |
| fb_rise_ps (10 to 90%) | 76 | 94 | 65 |
| ck400_rise_ps | 64 | 72 | 63 |
| ck400_cin_ff | 5.8 | 5.7 | 5.9 |

### ref_buf

ref_in comes from a 50 ohm source with 100 ps edges. clk_ref drives the detector (with 15 fF on each output) and 30 fF standing for the logic.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay_ps, rising | 179 | 229 | 143 |
| delay_fall_ps | 181 | 226 | 146 |
| duty_pct | 50.01 | 49.98 | 50.02 |
| rise_ps, fall_ps | 80, 54 | 95, 73 | 67, 41 |
| power_uw | 15.0 | 13.8 | 16.2 |

### pfd

ref and fb come from kit inverters fed by 50 ohm sources with 100 ps edges, fb delayed by a known offset. The outputs drive the charge pump (circuits/cp.sp) with its bias cell, and its output is held at 0.85 V. A kit buffer reads lock_err. Pulse widths are at 50% of vdd in the fourth reference cycle. The lock_err figures are the lowest level over two cycles outside the window (offsets of plus and minus 700 ps) and the highest level inside it (plus and minus 100 ps), in units of vdd.

| Figure | tt | ss | ff |
|---|---|---|---|
| up_ps_lag, dn_ps_lag (fb 500 ps late) | 684, 210 | 721, 267 | 648, 164 |
| up_ps_lead, dn_ps_lead (fb 500 ps early) | 235, 772 | 289, 849 | 194, 718 |
| up_ps_zero, dn_ps_zero | 229, 269 | 284, 347 | 189, 215 |
| reset_pulse_ps | 229 | 284 | 189 |
| sign | 1 | 1 | 1 |
| lock_err_out | 0.98 | 0.98 | 0.98 |
| lock_err_in | 0.008 | 0.010 | 0.007 |
| fd_slow_pct, fd_fast_pct | 49.9, -50.2 | 49.8, -50.3 | 49.9, -50.1 |
| up_skew_ps, dn_skew_ps | 3.1, 17.4 | 3.3, 17.8 | 4.9, 19.7 |
| power_uw | 28.3 | 26.4 | 30.7 |

These are the runs of 21 December, with the pump's lvt sink driver pull-ups (see the pump design note). Their gates at l = 0.35 load dnb more than the earlier pull-ups did, and dnb now rises 17 to 20 ps after dn falls at the end of a pulse, where the skew was 8 ps at most before. The output sink switch therefore opens after its replica switch has closed, which is the order that keeps nd driven. A dnb driver PMOS of 4.5 um in place of 3.0 um brought the skew back to 4 to 8 ps, but it ended the dn pulse sooner, moved the static phase offset from -15 to -34 ps at tt and widened its spread over the corners from 6 to 10 ps (scratch runs of the detector and pump with ref_buf and tspc_div8 driving them). The 3.0 um driver was kept.

### Crossings

Each bench was also run once at ss with -40 C (slow and cold) and at ff with 125 C and 1.71 V (fast and hot at low supply). Every cell works at both.

| Figure | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|
| tspc_div8 div_ratio, and at 350, 390, 435, 510 MHz | 8, all 8 | 8, all 8 |
| tspc_div8 power_uw | 20.1 | 22.0 |
| ref_buf delay_ps, duty_pct | 226, 50.02 | 172, 49.99 |
| pfd reset_pulse_ps | 309 | 220 |
| pfd sign, lock_err_out, lock_err_in | 1, 0.98, 0.007 | 1, 0.97, 0.008 |
| pfd up_skew_ps, dn_skew_ps | 10.3, 12.0 | 4.4, 5.6 |
| pfd fd_slow_pct, fd_fast_pct | 49.8, -50.3 | 49.8, -50.3 |
| pfd power_uw | 24.5 | 27.8 |

The skew of up and dn against their complements is largest at ss and -40 C, at 12 ps.

## Design failures

The first reset never fired, and up and dn stayed high after the first edges. The second PMOS of the reset NOR had its gate and source swapped in the netlist. The pin order was corrected, and the offset sweep now checks that both outputs return low every cycle.

A reset delay with a long-channel inverter (l = 0.5) gave a shortest pulse of 340 ps at tt, beyond the 150 to 250 ps aimed for. Minimum-length gates and a wider pull-up on each output node bring it to 230 ps.

The first lock window was driven through minimum NAND pull-ups (0.42 um), whose resistance at ss and 125 C added to the window's resistor. The window then flagged a 350 ps pulse at ff and missed a 750 ps pulse at ss. With 1.0 um pull-ups the RC alone sets the time, and the capacitor was resized to put the window about 300 ps beyond the reset pulse at tt. The remaining spread over the corners is that of R times C and is listed above.

The output drivers were first sized on 15 fF for every input, which matched each output to its complement within 5 ps. On the real pump, with its unequal inputs, up crossed 19 ps after upb. The up and dnb drivers were made larger and the first inverter of each pair rebalanced, which brought the skew to 3 ps at tt.

The sampler's output node floats low for half a reference period while clk_ref is high. At ff, 125 C and 1.71 V, leakage lifted it by 0.24 V, and on the falling clk_ref edge the last stage pulled it up briefly before its second stage had evaluated, so lock_err dipped to 0.93 vdd. A weak keeper inverter from lock_err back to that node holds it, and the detector bench now shows a dip of 3% of vdd at that crossing.

With the keeper in place, lock_err stuck high for a cycle after each flagged cycle at ff and at ss with -40 C, and flagged offsets of 100 ps. In the sampler's second stage the data PMOS sat next to the supply and the clocked PMOS next to the output. Their middle node, charged in a flagged cycle, shared its charge with the predischarged output node on the next falling clk_ref edge and lifted it to 0.4 V. This half turned on the last stage's NMOS, which with the keeper held the sampler's output low. The two PMOS were swapped, so the clocked one is at the supply as in the divider's flops.

At ss and -40 C the keeper, then with l = 1, still held the sampler's output at 0.6 V against the last stage's two series PMOS, and the detector drew 61 uW through that fight. The keeper's channels were lengthened to 2 um (PMOS) and 4 um (NMOS), and the series PMOS widened from 0.84 to 1.26 um. The detector now draws 24 uW there.

In a flagged cycle at ff, the second stage's output reached only 1.35 V, because the clear came one fast inverter after the sampling edge and turned the first stage over before the second had finished. The clear's inverter now has a slow pull-up, and that node reaches the full supply at every corner in scratch runs.

In the detector bench, a maximum step of 4 ps stopped ngspice with a timestep too small at some offsets, next to a source breakpoint (for example at 44 ns with a 150 ps offset). A maximum step of 3.9 ps, which does not divide the 20 ns period, avoids it.

## Not run

The benches were run at tt, ss and ff and at the two crossings above. The crossings were run with the earlier pump drivers and have not been rerun, so their pfd skews are those of the earlier pump. No mismatch run, extracted netlist or noise analysis exists for these cells. The detector runs in a closed loop in the loop and settle benches (see the loop design note). The lock window sweep, the reset loop's split, the divider's range beyond 350 to 510 MHz and its power-up come from scratch runs, not from the benches. The detector's output drivers are matched to the pump's input sizes at the time of these runs. If the pump's inputs change, the skew figures of benches/pfd.sp must be checked again.
