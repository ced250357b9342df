# Monitor comparator

The comparator follows the fully differential autozeroed comparator of "A 6-bit 800 MSample/s A/D Converter Design for Hard Disk Drive Read Channels", section 3 (Figure 4, equations 1 and 2). While clk is high, the input sides P and Q of C1 and C2 are charged to vrefp and vrefn and the offset of the regenerative stage M1 to M4 is stored on C1 and C2 through S5 and S6. While clk is low, P and Q are switched to vinp and vinn, S7 opens and M3, M4 regenerate. A sense inverter on each of X and Y sets a NAND latch, so outp and outn are CMOS levels that hold the decision until the next regeneration. outp is high when vinp - vinn > vrefp - vrefn. All figures below are schematic simulations.

## Ports and timing

| Port | Use |
|---|---|
| vinp, vinn | monitor average through the selector, sampled while clk is low |
| vrefp, vrefn | ladder taps, sampled while clk is high |
| clk, clkb | autozero while clk is high, decision while clk is low |
| outp, outn | decision, valid from 9 ns after the falling clk edge (worst case at tt) until 1 ns after the next falling edge |
| ibias | 50 uA into a diode-connected NMOS |

The decision is held through the whole high phase, so you can sample it at the rising clk edge that ends the low phase. The ladder code must not change during the high phase, because the tap then charge-shares with the old code on C1 through 100 kohm and the error is not a fraction of the input. Change the code at the falling clk edge. If clk is driven as the complement of clk_ref, the logic samples and sets the code on the rising edge of clk_ref, and a code set on one edge is decided by the next low phase and sampled on the edge after it.

## Switch sequence

Every gate is derived from clk and clkb with no delay cell. The order comes from thresholds on a few gate nodes whose edges are shaped by device size.

- g56 (S5, S6) follows clk through a local inverter and falls first.
- gs and gsb (S1 to S4) fall fast but rise through a 3/0.5 PMOS fed from pb, so at the start of autozero S1 and S2 stay closed for about 3 ns and S3, S4 close only after G1 and G2 have recovered.
- g7 (S7 and the N1, N2 cut-off) rises fast from clkb and falls through a starved NMOS, so S7 opens last.
- A three-device equalizer (clk, gsb, clk) shorts X to Y at the start of autozero until gs rises. Without it S5 and S6 connect the gates to rail-level X and Y.

Switch conductance at tt around the falling clk edge at 50 ns, from a direct ngspice run of the same circuit, sources and clock drivers with each switch's gds saved (this run is not part of the signoff bench). Times are after clk crosses vdd/2.

| Event | 10 uS crossing | 1 uS crossing |
|---|---|---|
| S5, S6 open | +70 ps | +70 ps |
| S1, S2 close | +120 ps | +110 ps |
| S3, S4 open | +140 ps | +150 ps |
| S7 opens | +500 ps | +710 ps |

S5 and S6 open first, S7 opens last, and S1 closes before S7 opens as the paper requires. S3 and S4 are still at 33 uS when S1 reaches 10 uS, so the two pairs overlap by about 20 ps at tt. The charge this moves between source and ladder is below 0.01 fC for a 1 V difference, which is negligible.

## Sizing

Equation 2 gives A_d = gmN R7 / (2 - gmP R7). The gain needs gmN well above gmP, so N1 and N2 (PMOS sources of 8.5 uA each) carry most of the X and Y current in autozero and M3, M4 only 2 uA. M1 and M2 (8/0.5, low threshold) run in weak inversion at 10 uA for gmN near 190 uS, against gmP near 21 uS. S7 (0.42/1.7, low threshold) gives R7 near 32 kohm at tt. R7 moves by a factor of 4 from ff to ss while gmP moves by 1.4, so gmP R7 was kept at 0.67 at tt to stay below 2 at ss (1.25). For regeneration N1 and N2 are switched off with S7, so the whole 20 uA tail flows in M3 and M4.

C1 = C2 = 60 fF instead of 0.2 pF. The ladder tap (up to 100 kohm) charges P through S3 while clk is high. With 0.2 pF the time constant is 22 ns and P covers only 36% of the step in 10 ns. With 60 fF and 20 fF on the tap it is about 8.5 ns, and with S3 closed for the last 6.5 ns of autozero P covers 53% of the step from vin to vref. Because P starts each autozero at vin, this is a gain of about 0.5 on vin - vref and does not move the threshold. The cost is kT/C noise of 0.26 mV rms on each capacitor (not simulated) and a larger step from switch charge.

## Source assumptions

| Input | Model in the bench |
|---|---|
| vinp, vinn | 20 kohm from an ideal source into 2 pF (the averager), then 4 kohm (the selector) |
| vrefp, vrefn | 100 kohm from an ideal source, 20 fF on the tap |
| ibias | ideal 50 uA from a separate supply |
| clk, clkb | 50 ohm source with 100 ps edges into sky130_fd_sc_hd__inv_2 (clk) and buf_2 (clkb) |
| outp, outn | each loaded by sky130_fd_sc_hd__buf_2 |

The input side relies on the averager capacitor. C1 moves 3% of vin - vref onto the 2 pF node each cycle, which the averager recovers with its own 40 ns time constant. After a 200 mV decision the average is off by about 1 mV for three cycles. Through the 4 kohm selector and S1 the time constant onto C1 is about 0.6 ns, and S7 opens about 0.4 ns after S1 closes, so regeneration starts before the input has fully settled on the gates. A pure 20 kohm source with no capacitance does not work with this timing.

## Results

Bench benches/comp.sp, schematic, nominal (no mismatch), 20 decisions at +2, +2, -2, -2, +0.5, +0.5, -0.5, -0.5, +200, -0.5, -0.5, +0.5, -200, +0.5, +0.5, -0.5, +2, -2, +0.5, -0.5 mV with vinp - vinn = 20 mV at vdd/2, then a 15-step threshold search with six decisions at each input.

| Figure | tt | ss | ff |
|---|---|---|---|
| decisions_ok (of 20) | 17 | 17 | 15 |
| decisions wrong | -0.5 mV (3) | +0.5, -0.5, +0.5 mV | -0.5 (4), +0.5 mV |
| decision_delay_ns, worst | 8.9 | 7.7 | 6.9 |
| power_uw, vdd pin | 47 | 47 | 50 |
| gmN, uS | 191 | 166 | 222 |
| gmP, uS | 21.0 | 19.2 | 27.1 |
| R7, kohm | 32.1 | 65.5 | 17.2 |
| A_d from equation 2 | 4.6 | 14.6 | 2.5 |
| vos_mv | -0.50 | +0.51 | -0.73 |

Every ±2 mV and ±200 mV decision is right at all three corners. The ±0.5 mV failures match the nominal threshold shift. At tt with vinp - vinn = 0 (run with `--at vdin=0`) the threshold moves to -0.04 mV and 18 of 20 decisions are right, so most of the shift scales with the differential level of the inputs, a gain mismatch of about 2.5% between the vin and vref paths. The decision delay is measured from clk at vdd/2 to the first sense inverter at vdd/2. The worst case is a -0.5 mV decision that took 8.9 ns at tt, 1.1 ns before the end of the low phase. Typical delays are 5 to 6 ns.

Mismatch at tt, three samples (`signoff sim build/dev/comp.toml comp --corner tt --samples 3 -j 1`):

| Sample | vos_mv | decisions_ok |
|---|---|---|
| 1 | 8.05 | 11 |
| 2 | -0.13 | 17 |
| 3 | -0.02 | 18 |

Sample 1 misses the 1 mV limit of the specification by a factor of 8. The likely cause is that N1 and N2 are switched off for regeneration, so their current mismatch, which autozero stores on C1 and C2, becomes an error that is not divided by A_d. This has not been confirmed by a run.

The comparator has 50 transistors.

## Not done

- The comparator_formula row (V_OS1 / A_d + dV against the measured offset) is not computed. The bench prints gmN, gmP, R7 and A_d at the autozero point, which is the bias at which regeneration starts, but V_OS1 and dV are not simulated.
- Only three mismatch samples at tt were run. ss and ff were run without mismatch.
- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were not run.
- Noise is not simulated.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| S7 opened before S1 and S2 closed when every switch sat on clk or clkb | S1 at mid-rail needs the gate near 1.45 V, S7 at 0.67 V opens near 1.2 V on the same edge, so threshold order alone puts S7 first | S7 on its own node g7 with a starved fall |
| Decisions after large inputs were wrong, then ±2 mV decisions alternated wrong | the ladder code changed at the start of autozero and the tap charge-shared the old code onto C1 through 100 kohm | code changes at the falling clk edge |
| 20 mV hysteresis that passed an alternating test sequence | at the start of autozero S5, S6 connected G1, G2 to rail-level X, Y, the kick reached P and leaked through 100 kohm | S1, S2 held closed on a slow gs for the first 3 ns, test sequence with repeated signs |
| latch too slow to resolve within the low phase | N1, N2 left gmP near 10 uS, a 3 ns regeneration time constant | N1, N2 switched off with S7 |
| 2 mV systematic offset | the first equalizer was two devices in series and loaded Y only | symmetric three-device equalizer |
| ±5 mV decision-dependent error at ss | pbs recharging pb after each decision starved the gs ramp and the N1, N2 bias for 3 ns | 0.3 pF on pb, equalizer widened to 4 um, S5, S6 on the delayed g56 |
| N1, N2 at 8/2 for matching | 270 fF on pbs slowed the cut-off, delay reached 48 ns and decisions failed | reverted to 2/0.5 |
