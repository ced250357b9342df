# Monitor comparator

The comparator follows the fully differential autozeroed comparator of "A 6-bit 800 MSample/s A/D Converter Design for Hard Disk Drive Read Channels", section 3 (Figure 4, equations 1 and 2). C1 and C2 couple the plates P and Q to the gates G1 and G2 of the input pair M1, M2. The cross-coupled PMOS pair M3, M4 regenerates, S7 shorts its drains X and Y through R7 while the offset is stored, and S5, S6 close the gates onto the drains. While clk is high, P and Q take the ladder taps through S3 and S4 and the preamplifier offset is stored on C1 and C2. While clk is low, P and Q take vinp and vinn through S1 and S2, S7 opens and M3, M4 regenerate. outp is high when vinp - vinn > vrefp - vrefn, and a keeper latch holds the decision through the next autozero.

The circuit differs from the reference in three ways. Cascodes on M1 and M2 keep the drain swing off the gates. N1 and N2 are PMOS current sources that carry two thirds of the current in both phases, so gmN/gmP is near 12 and the offset that autozero stores is the one that regenerates. S7 is a low-threshold PMOS with its gate at 0 V, so its resistance follows the overdrive of M3 and M4 and gmP R7 stays between 0.9 and 1.7 over corners and mismatch. The comparator has 49 transistors (circuits/comp.sp). Every figure below is a schematic simulation. Nothing is extracted.

## Ports and timing

| Port | Use |
|---|---|
| vinp, vinn | monitor average through the selector, connected while clk is low and for the first 4 ns of autozero |
| vrefp, vrefn | ladder taps, sampled during the last 4.7 ns of autozero |
| clk, clkb | autozero while clk is high, decision while clk is low, from kit cells |
| outp, outn | decision, held until the next decision. In the slowest of the 20 decisions at tt, X and Y have split by 0.5 V 7.6 ns after the falling clk edge. |
| ibias | 50 uA into a diode-connected NMOS |
| vdd, vss | supply, 194 uW at tt (178 at ss, 219 at ff) |

You should change the ladder code at the falling clk edge, because the tap then settles during the decision and is sampled in the autozero after it. Sample outp at the rising clk edge that ends the low phase. In the closed-loop deck the clock is held with comp_clk high, which leaves the comparator in autozero with S7, S5, S6, S3 and S4 closed and all of its bias current flowing.

## Switch sequence

Every switch gate is derived from clk and clkb. Three ramps set the delays: g56 rises from a mirror on pb, gsb falls and t7 falls into small MIM capacitors through mirrors of ibias, and inverters square up g3 and g7. The table gives the times from bench comp_decide (second decision and the autozero after it), each switch counted open or closed where its gate crosses the level given.

| Event | Gate crossing | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|---|
| S5, S6 open, after clk falls | g56 1.5 V | 0.08 | 0.11 | 0.07 |
| S1, S2 close | gsb 1.05 V | 0.44 | 0.60 | 0.30 |
| S3, S4 open | g3 1.05 V | 0.58 | 0.79 | 0.41 |
| S7 opens | g7 0.3 V | 3.29 | 3.51 | 2.94 |
| S7 closes, after clk rises | g7 0.3 V | 0.27 | 0.39 | 0.20 |
| S5, S6 close | g56 1.5 V | 1.71 | 2.09 | 1.52 |
| S1, S2 open | gsb 1.05 V | 4.01 | 3.97 | 3.96 |
| S3, S4 close | g3 1.05 V | 5.29 | 5.34 | 4.95 |

At the end of autozero S5 and S6 open first, as in the reference. S1 and S2 close 0.14 ns before S3 and S4 open, which does no harm because the gates already float, and S7 opens 2.9 ns after S1 and S2 close, when P and the preamplifier have settled from the switch steps. At the start of autozero S7 and the equalizer pull X and Y together, S5 and S6 close, and S1 and S2 keep P on the input until the gates have settled, so the charge that the gates return goes into the monitor average and not into the tap. S3 and S4 then close on a floating P, and the dummies on P give back the share of their channel charge that the tap does not replace.

## Sizing

Equation 2 gives A_d = gmN R7/(2 - gmP R7). M1 and M2 (20/0.5) run at 37 uA near moderate inversion, and M3, M4 (low threshold 2.2/1) carry 11 uA, so gmN/gmP is 11 to 12.5. The operating points below come from bench comp at the autozero point, without mismatch.

| Figure | tt | ss | ff |
|---|---|---|---|
| gmN (uS) | 632 | 505 | 752 |
| gmP (uS) | 53.5 | 40.6 | 67.5 |
| R7 (kohm) | 26.6 | 29.0 | 16.7 |
| gmP R7 | 1.42 | 1.18 | 1.13 |
| A_d | 29.0 | 17.9 | 14.4 |
| gain from the plates to the gates | 0.36 | 0.40 | 0.32 |
| gain from the input to the gates at S7 opening | 0.22 | 0.20 | 0.22 |

C1 = C2 = 40 fF. The gain from the input to the gates is the plate coupling times the share of the step from the input to the reference that P covers through the 100 kohm tap in the 4.7 ns that S3 and S4 are closed. Every offset on the gates is divided by it when it is referred to the input. A larger C1 couples more of P onto the gates but covers less of the step, and it moves more charge into the monitor average at each decision. kT/C noise is about 0.3 mV rms on each capacitor and is not simulated.

## Source assumptions

| Input | Bench comp_decide | Bench comp |
|---|---|---|
| vinp, vinn | ideal source, 20 kohm, 2 pF, 4 kohm | ideal source, 50 kohm, 2 pF, 10 kohm (parameter rselect) |
| vrefp, vrefn | ideal source, 100 kohm, 20 fF | ideal source, 100 kohm, 20 fF (parameters rladder, cladder) |
| ibias | ideal 50 uA from its own supply | same |
| clk, clkb | 50 ohm source with 100 ps edges into kit inv_2 and buf_2 | same |
| outp, outn | kit buf_2 each | same |

100 kohm is the worst case of the present ladder tap, which is about 64 kohm of string and up to 10 kohm of tree at mid scale. The monitor side of bench comp is the last filter section of the monitor and its selector.

## Residual offset and the formula

Bench comp (benches/comp_offset.sp with benches/comp_offset.py) runs one mismatch sample per run. It reads gmN and gmP as the means over M1, M2 and M3, M4, and R7 as 1/gds of S7, at the autozero operating point, and computes A_d. It then finds three things at the sample's own threshold.

- The residual offset V_OS is the input (vinp - vinn - vrefp + vrefn) at which the decision changes, found by ten halvings over plus and minus 8 mV. Each step starts from the operating point and reads the second decision, so the reference has gone through one real autozero from the input that the first decision left.
- V_OS1, the offset without cancellation, is the threshold found the same way with both gates held at their autozero common level by ideal switches while g56 is high. These let go just after S5 and S6 open, so the gates start the decision equal and the charge of S5 and S6 is not counted. Eight halvings over plus and minus 32 mV give it to 0.25 mV, which is below 0.02 mV after the division by A_d.
- dV is the step that S5 and S6 leave on the gates. It is the change of G1 - G2 from the end of autozero to the opening of S7 at the threshold, less the plate coupling times the change of P - Q in that time, divided by the gain from the input to the gates. Both gains come from one more run at 2 mV further from zero than the threshold.

The row comparator_formula compares V_OS with V_OS1/A_d + dV. The post script fails the run when a threshold lies at the edge of its range, when gmP R7 is 2 or more, or when a gain lies outside 0 to 1.

## Results

Runs of 2026-12-21, schematic, one thread per run.

Bench comp_decide makes 20 decisions at +2, +2, -2, -2, +0.5, +0.5, -0.5, -0.5, +200, -0.5, -0.5, +0.5, -200, +0.5, +0.5, -0.5, +2, -2, +0.5, -0.5 mV with vinp - vinn = 20 mV at vdd/2, no mismatch. The 14 settled decisions are all but the three that follow each 200 mV step.

| Figure | tt | ss | ff |
|---|---|---|---|
| decisions_ok (of 20) | 19 | 16 | 19 |
| decisions wrong | -0.5 mV, 3 cycles after -200 mV | +0.5 mV (3), -0.5 mV after -200 mV | -0.5 mV, 3 cycles after -200 mV |
| decisions_settled_ok (of 14) | 14 | 11 | 14 |
| decision_delay_ns, worst | 7.6 | 9.6 | 6.3 |
| power_uw | 194 | 178 | 219 |
| runtime_s | 17.9 | 18.7 | 18.7 |

Bench comp, ten samples at each corner (`signoff sim signoff/pll.toml comp --corner tt,ss,ff --samples 10 -j 2`):

| Figure | tt | ss | ff |
|---|---|---|---|
| largest magnitude of V_OS (mV) | 1.49 | 1.66 | 2.10 |
| samples above 1 mV | 1 | 1 | 2 |
| V_OS without mismatch (mV) | -0.02 | +0.13 | -0.01 |
| V_OS1, range (mV) | -18.9 to +12.1 | -20.6 to +12.1 | -17.9 to +11.4 |
| A_d, range | 19 to 66 | 15 to 23 | 10 to 26 |
| gmP R7, range | 1.20 to 1.72 | 1.07 to 1.34 | 0.92 to 1.43 |
| largest formula error (mV) | 0.60 | 0.60 | 0.70 |
| samples with a formula error above 0.1 mV | 7 | 7 | 7 |
| runtime_s per sample | 32 to 34 | 31 to 34 | 32 to 35 |

The 30 samples took 992 s of one thread (16.5 core-minutes). The third sample is the worst at every corner, with V_OS1 near -19 mV. Without mismatch the formula error is 0.02 mV at tt and ff and 0.14 mV at ss.

A threshold search with four decisions at each input and the sources of bench comp_decide, run outside the benches, puts the threshold at -0.02 mV with vinp - vinn = 0 and -0.07 mV with vinp - vinn = 20 mV at tt (-0.13 and +0.08 mV at ss). The first cut moved it from -0.04 to -0.47 mV between the same two levels at tt.

## Why rows are missed

comparator_decisions misses only the -0.5 mV decision three cycles after the -200 mV one, at tt and ff. Each decision moves about C1 times the gate swing through S1 into the monitor average, so a 200 mV decision pulls the 2 pF average toward the reference by 1.9 mV. It decays with the average's own 40 ns, and three cycles later 0.7 mV is left, more than the 0.5 mV to be decided. With a stiff input source (20 ohm in place of 20 kohm, a run outside the benches) all 20 decisions are right at tt, and so are all 14 settled decisions with the bench's source. You should allow about five cycles after a large code step before a decision that has to hold to 0.5 mV. At ss the +0.5 mV decisions take longer than the 10 ns low phase, because S7 opens at 3.5 ns and M3, M4 regenerate more slowly.

comparator_offset misses on 4 of 30 samples. Every offset on the gates is divided by 0.2 when it is referred to the input, so V_OS1 spreads to 20 mV and A_d of 10 to 20 at ss and ff leaves up to 2 mV.

comparator_formula misses on 21 of 30 samples. On the four samples with offsets above 1 mV, V_OS and the formula agree in sign and within 0.3 mV, but on the others V_OS holds 0.2 to 0.7 mV that neither term explains. Autozero stores the balance of M1 to M4 with S7 closed. The likely cause is that S7's channel charge and the regeneration through mismatched M3, M4 and N1, N2 add a step at X and Y when S7 opens, which V_OS1 contains and autozero does not divide by A_d, so V_OS1/A_d + dV misses it. This is supported only in part: opening S7 over 1 ns instead of 0.2 ns moved V_OS by at most 0.1 mV on four samples.

## Attempts on the unmet rows

| Row | Attempt | Result |
|---|---|---|
| comparator_offset | S7 1.75/1, gmP R7 of 1.62 at tt, 30 samples | worst 1.48 mV (ss), 3 samples above 1 mV, but gmP R7 reached 1.95 on one sample at tt, too close to 2 |
| comparator_offset | S7 1.75/1 opening over 1 ns instead of 0.2 ns, four samples at tt | -0.20, -0.01, -1.00, -0.80 mV against -0.26, 0.00, -1.10, -0.78 mV |
| comparator_offset | S7 2/1 (as committed), 30 samples | worst 2.10 mV (ff), 4 samples above 1 mV |
| comparator_formula | earlier circuit (60 fF, neutralized gates), dV including the residue of the plate sample, with the share of the step that P covers taken from a 10 mV run | errors of 0.1 to 1.2 mV on four samples at tt |
| comparator_formula | dV from the gate step alone, gains from a run 2 mV above the threshold | errors of 0.25 and 0.29 mV on two samples at tt, and one run with too small a plate step to measure at ff |
| comparator_formula | as committed, coupling run 2 mV further from zero | worst 0.70 mV, 21 of 30 samples above 0.1 mV |
| comparator_decisions | S3 and S4 closing at the start of autozero while S1 and S2 held P | 18 of 20, the average 3.3 mV off after a 200 mV decision |
| comparator_decisions | S3 and S4 closing after S1 and S2 open, full-size dummies on P | 17 of 20, threshold -0.47 mV at a 20 mV level |
| comparator_decisions | half-charge dummies, C1 of 60, 40 and 30 fF | 19 of 20, the memory three cycles after -200 mV fell from 0.69 to 0.63 and 0.56 mV, still above 0.5 mV |

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| First cut: the plus and minus 0.5 mV decisions failed with a threshold of -0.47 mV at a 20 mV level and -0.04 mV at zero, 17 of 20 at tt | S3 and S4 closed 3 ns into autozero, after S1 and S2 had opened, so their channel charge (about 4 fF per volt for the 1 um transmission gates) came out of P and the 100 kohm tap, which settles only half way in the remaining 7 ns. At a 20 mV level P and the tap ended 0.27 to 0.49 mV below the reference source, against 0.07 mV at zero, and S7 opened 0.4 to 0.7 ns after S1 closed, while P was still settling. It was not a gain mismatch of the two paths. | native S1 to S4, S5 and S6 opening before S3 and S4, S3 and S4 closing 1.3 ns after S1 and S2 open with half-charge dummies on P, S7 opening 3.3 ns into the decision |
| First cut: 8.05 mV on one of three mismatch samples | N1 and N2 were switched off for regeneration, so the offset stored with them on was not the one that regenerated | N1 and N2 always on, speed from an 80 uA tail |
| M3, M4 of regular PMOS left X at 0.6 V and the tail in triode | the regular PMOS threshold is near 1 V at l = 1 | low threshold M3, M4 |
| NMOS S7 with its gate at vdd gave gmP R7 from 0.47 (ff) to 2.3 (ss) | R7 followed the NMOS overdrive at 125 C, gmP the PMOS one | low threshold PMOS S7 with its gate at 0 V |
| Regeneration took more than 6 ns | M1's gate-drain capacitance fed the drain swing back onto the floating gate | cascodes on M1 and M2 |
| Level error of 2.8% with S3 and S4 on the same edge as S5 and S6 | S3 opened a few ps before S5, so its charge on P was stored on C1 | S5 and S6 open first |
| Offsets of 0.5 to 1 mV on mismatch samples | the equalizer's outer devices switched on clk as S5 and S6 opened and kicked X and Y in common mode | outer devices on g56b, after S5 and S6 |
| S7 opened 7.5 ns into the decision on one mismatch sample | the 0.42 um ramp mirrors have the kit's narrow-device mismatch | 0.9 to 1.3 um mirrors at l = 1 |
| Decisions 11 and 15 failed after 200 mV steps | S3 and S4 closed while S1 and S2 still held P for 3 ns, so the 100 kohm ladder and its 20 fF drove the monitor average, 3.3 mV after a 200 mV decision | S3 and S4 close after S1 and S2 open, dummies on P |

## Not done

- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were not run.
- Noise is not simulated.
- The comparator has not been run with the redesigned ladder or monitor, only with the source models above.
