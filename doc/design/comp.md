# Monitor comparator

The comparator follows the fully differential autozeroed comparator of "A 6-bit 800 MSample/s A/D Converter Design for Hard Disk Drive Read Channels", section 3 (Figure 4, equations 1 and 2). C1 and C2 couple the plates P and Q to the gates G1 and G2 of the input pair M1, M2. The cross-coupled PMOS pair M3, M4 regenerates, S7 shorts its drains X and Y through R7 while the offset is stored, and S5, S6 close the gates onto the drains. While clk is high, the ladder taps reach P and Q through S3 and S4 and the preamplifier offset is stored on C1 and C2. While clk is low, vinp and vinn reach P and Q through S1 and S2, S7 opens and M3, M4 regenerate. outp is high when vinp - vinn > vrefp - vrefn, and a keeper latch holds the decision through the next autozero.

The circuit differs from the reference in five ways.

- A native source follower drives each plate. S1 to S4 switch the follower gate, so the monitor average and the ladder tap see about 4 fF instead of C1, and the input and the reference pass through the same follower, whose offset cancels.
- Cascodes on M1 and M2 keep the drain swing off the gates.
- N1 and N2 are PMOS current sources that carry three quarters of the current in both phases, so gmN/gmP is near 17 and the offset that autozero stores is the one that regenerates.
- R7 is a poly resistor in two halves with a native switch S7 between them. Poly reads high at ss, where gmP is low, and low at ff, where gmP is high, so gmP R7 stays between 1.39 and 1.54 at the three corners without mismatch.
- S1 and S2 switch on g56b and S3 and S4 on its inverse g3, so the follower gates never float at the start of a decision.

The comparator has 48 transistors (circuits/comp.sp). Every figure below is a schematic simulation. Nothing is extracted.

## Ports and timing

| Port | Use |
|---|---|
| vinp, vinn | monitor average through the selector, connected while clk is low and for the first 1.0 ns of autozero |
| vrefp, vrefn | ladder taps, sampled during the last 8.8 ns of autozero |
| clk, clkb | autozero while clk is high, decision while clk is low, from kit cells |
| outp, outn | decision, held until the next decision. In the slowest of the 20 decisions at tt, X and Y have split by 0.5 V 7.3 ns after the falling clk edge. |
| ibias | 50 uA into a diode-connected NMOS |
| vdd, vss | supply, 296 uW at tt (273 at ss, 320 at ff) |

You should change the ladder code at the falling clk edge, because the tap then settles during the decision and is sampled in the autozero after it. Sample outp at the rising clk edge that ends the low phase. In the closed-loop deck the clock is held with comp_clk high, which leaves the comparator in autozero with S7, S5, S6, S3 and S4 closed and all of its bias current flowing.

## Switch sequence

Every switch gate is derived from clk and clkb. g56 rises from a mirror on pb, t7 falls into a small MIM capacitor through a mirror of ibias, and inverters make g56b, g3, g7 and g7b. The table gives the times from bench comp_decide (second decision and the autozero after it, runs of 21 December from 21:58 with the 1.8 um S7 capacitor), each switch counted open or closed where its gate crosses the level given.

| Event | Gate crossing | tt (ns) | ss (ns) | ff (ns) |
|---|---|---|---|---|
| S5, S6 open, after clk falls | g56 1.5 V | 0.09 | 0.12 | 0.08 |
| S1, S2 close | g56b 1.05 V | 0.23 | 0.31 | 0.18 |
| S3, S4 open | g3 1.05 V | 0.25 | 0.34 | 0.20 |
| S7 opens | g7b 0.9 V | 3.56 | 3.63 | 3.26 |
| S7 closes, after clk rises | g7b 0.9 V | 0.25 | 0.35 | 0.19 |
| S1, S2 open | g56b 1.05 V | 1.02 | 1.24 | 0.87 |
| S3, S4 close | g3 1.05 V | 1.20 | 1.51 | 0.99 |
| S5, S6 close | g56 1.5 V | 1.26 | 1.74 | 1.03 |

At the end of autozero S5 and S6 open first, as in the reference. S1 closes 20 ps before S3 opens, so the charge of S3 goes into the 10 kohm selector, which clears it in 0.1 ns, rather than into a floating follower gate. S7 opens 3.6 ns into the decision, when the steps at its start have mostly died away in X - Y, whose time constant with S7 closed is near 1 ns. It opened at 4.9 ns with a 2.2 um capacitor on t7 until the crossings showed that this left too little time for regeneration with ss devices at -40 C (see Crossings). What is left of them is measured as the residue below. At the start of autozero S7 and the equalizer pull X and Y together, S1 opens before S3 closes, and S5 and S6 close last. The gates return their charge into the follower outputs, so neither the average nor the tap sees it.

## Sizing

Equation 2 gives A_d = gmN R7/(2 - gmP R7). M1 and M2 (40/0.5) run at 38 uA in weak to moderate inversion, and M3, M4 (low threshold 1.4/0.7) carry 9 uA, so gmN/gmP is 15 to 18. The operating points below come from the autozero point of the comparator without mismatch, and the two gains from bench comp without mismatch (runs outside signoff with the same deck and post script).

| Figure | tt | ss | ff |
|---|---|---|---|
| gmN (uS) | 747 | 588 | 875 |
| gmP (uS) | 43.6 | 38.3 | 48.2 |
| R7 (kohm) | 34.0 | 40.2 | 28.9 |
| gmP R7 | 1.48 | 1.54 | 1.39 |
| A_d | 49.0 | 51.2 | 41.7 |
| gain from the plates to the gates | 0.54 | 0.57 | 0.50 |
| gain from the input to the gates | 0.46 | 0.49 | 0.43 |
| X and Y at autozero (V) | 0.98 | 0.90 | 1.10 |

C1 = C2 = 167 fF at tt against about 145 fF on each gate. The gain from the input to the gates is the follower gain (0.84) times the plate coupling, and every offset on the gates is divided by it when it is referred to the input. The followers (native 4/0.9 at 20 uA, 190 uS) drive C1 in series with the gate with a time constant of 0.45 ns. The 74 kohm tap and its 20 fF with the follower gate have a time constant of 1.8 ns, so in the 8.8 ns that S3 is closed the gate settles to within 1%. kT/C noise is about 0.16 mV rms on each capacitor and is not simulated.

The A_d of equation 2 leaves out the output conductance of M3, N1 and the cascode, about 2.7 uS on each side. With S7 held closed, the gain from the gates to X - Y settles to 0.81 of A_d at tt (one mismatch draw, a run outside the benches). This stays within the formula row, because the stored offset V_OS1/A_d is at most 0.2 mV. M3 and M4 at l = 0.35 had three times the gds.

## Source assumptions

| Input | Bench comp_decide | Bench comp |
|---|---|---|
| vinp, vinn | ideal source, 50 kohm, 2 pF, 10 kohm | ideal source, 50 kohm, 2 pF, 10 kohm (parameters raverage, caverage, rselect) |
| vrefp, vrefn | ideal source, 74 kohm, 20 fF | ideal source, 74 kohm, 20 fF (parameters rladder, cladder) |
| ibias | ideal 50 uA from its own supply | same |
| clk, clkb | 50 ohm source with 100 ps edges into kit inv_2 and buf_2 | same |
| outp, outn | kit buf_2 each | same |

The rebuilt ladder has a tap impedance of about 64 kohm of string at mid scale plus up to 10 kohm of native tree, with about 20 fF, and the rebuilt monitor ends each average in 50 kohm and 2 pF behind a 10 kohm selector. Both benches use these values. The ideal source behind the 50 kohm stands in for the first filter section, which in the monitor is 1 pF behind 100 kohm, so the monitor average recovers more slowly from a kick than the benches show.

## Residual offset and the formula

Bench comp (benches/comp_offset.sp with benches/comp_offset.py) runs one mismatch sample per run. Each decision in it starts from the operating point and is read in the second cycle, so the sampled reference has come through one real autozero. The decision is the sign of X - Y at the end of the low phase (39.7 ns), which the output latch copies. The row comparator_formula compares V_OS with V_OS1/A_d + dV, and each term is simulated as follows.

| Term | What it is | How the bench finds it |
|---|---|---|
| V_OS | input (vinp - vinn - vrefp + vrefn) at which the decision changes, with autozero | nine halvings over plus and minus 4 mV, to 0.016 mV |
| V_OS1 | the same threshold without offset cancellation | both gates held at their autozero common level by ideal bench switches while g56 is high, released just after S5 and S6 open, seven halvings over plus and minus 16 mV, to 0.25 mV, which is under 0.01 mV after the division by A_d |
| A_d | gmN R7/(2 - gmP R7) | gmN and gmP are the mean gm of M1, M2 and of M3, M4 at the autozero point. R7 is the two poly halves plus 1/gds of the switch. The kit keeps the temperature coefficients of its poly body in the model, so the bench applies them to the element resistance. |
| dV, gate part | step that the charge of S5 and S6 leaves on G1 - G2 | change of G1 - G2 from the end of autozero (29.9 ns) to the opening of S7 (g7 rising through 0.1 V), less the plate coupling times the change of P - Q, divided by the gain from the input to the gates. Both gains come from two side runs 0.5 mV either side of V_OS. |
| dV, split part | step that the switches leave on X - Y when S7 opens | the residue is X - Y at the opening of S7 less the settled X - Y of a run at the same input with S7 held closed (g7 held low by a bench switch). The S7 step s comes from X - Y at the opening and 0.3 ns after g7b has fallen through 0.3 V in the two side runs, fitted as X - Y after = growth (X - Y before + s). Their sum, divided by the settled gain from the input to X - Y, is the split part. |

The residue holds what the steps at the start of the decision (S3 and S4 opening, the drain side of S5 and S6, the equalizer) leave in X - Y when S7 opens, together with what the preamplifier has not yet settled of the stored offset. The post script fails the run when a threshold lies at the edge of its range, when gmP R7 is 2 or more, when a gain lies outside 0 to 1, when X - Y does not fall with the input, when it does not grow as S7 opens, or when a side run is not 0.5 mV from V_OS.

In the first pass V_OS held 0.2 to 0.7 mV that the formula did not explain. A probe of that circuit at tt, sample 1, run outside the benches, traced it to the first two causes below, and the third appeared once the followers were in place.

- The 100 kohm tap charged P only 60% of the way in the 4.7 ns that S3 was closed, so the charge of S1 to S4 stayed on the plates. At a zero reference P - Q ended autozero at -0.32 mV, which is -0.5 mV at the input, and neither V_OS1/A_d nor the step on the gates contains it. The followers remove it, because the tap now drives only the follower gate.
- The bench read outp at 39.7 ns. Within 0.1 mV of the threshold X - Y had decided but the output latch had not yet flipped, which moved V_OS by 0.08 mV. The bench now reads X - Y.
- With followers in place, X - Y still held the response to the dip that S3 left on the floating follower gates when S7 opened, and the first formula took none of it. S1 now closes before S3 opens, S7 opens 4.9 ns into the decision instead of 3.3 ns, M3 and M4 are smaller, and the residue is measured.

## Results

Runs of 21 December from 21:58 with the 1.8 um S7 capacitor, schematic, one thread per run.

Bench comp_decide makes 20 decisions at +2, +2, -2, -2, +0.5, +0.5, -0.5, -0.5, +200, -0.5, -0.5, +0.5, -200, +0.5, +0.5, -0.5, +2, -2, +0.5, -0.5 mV with vinp - vinn = 20 mV at vdd/2, no mismatch. The 14 settled decisions are all but the three that follow each 200 mV step.

| Figure | tt | ss | ff |
|---|---|---|---|
| decisions_ok (of 20) | 20 | 20 | 20 |
| decisions_settled_ok (of 14) | 14 | 14 | 14 |
| decision_delay_ns, worst | 6.0 | 6.9 | 5.4 |
| power_uw | 293 | 271 | 317 |
| runtime_s | 16.7 | 16.6 | 17.2 |

Bench comp, ten samples at each corner (`signoff sim signoff/pll.toml comp --corner tt,ss,ff -j 3`):

| Figure | tt | ss | ff |
|---|---|---|---|
| largest magnitude of V_OS (mV) | 0.35 | 0.38 | 0.43 |
| samples above 1 mV | 0 | 0 | 0 |
| V_OS1, range (mV) | -2.9 to +7.6 | -3.1 to +8.1 | -3.1 to +7.9 |
| A_d, range | 45 to 58 | 49 to 56 | 38 to 51 |
| gmP R7, range | 1.44 to 1.56 | 1.52 to 1.58 | 1.34 to 1.50 |
| dV gate part, range (mV) | -0.01 to +0.09 | -0.01 to +0.07 | -0.01 to +0.10 |
| dV split part, range (mV) | -0.10 to +0.10 | -0.07 to +0.12 | -0.13 to +0.12 |
| largest formula error (mV) | 0.024 | 0.047 | 0.041 |
| samples with a formula error above 0.1 mV | 0 | 0 | 0 |
| runtime_s per sample | 31 to 34 | 29 to 34 | 30 to 32 |

The 30 samples took about 950 s of one thread and 5 minutes of wall time on three cores. The fourth sample has the largest V_OS at every corner. With the 2.2 um capacitor the largest V_OS was 0.30, 0.34 and 0.40 mV and the largest formula error 0.025, 0.064 and 0.036 mV, and without mismatch the formula error was 0.005 mV at tt, 0.010 at ss and 0.011 at ff. The run without mismatch was not repeated with the 1.8 um capacitor.

### Kickback into the monitor average

Each decision draws the charge of the follower gate and the switches, about 4 fF times the difference between the input and the sampled reference, from the monitor average. A copy of bench comp_decide that also writes the average, run outside the benches at each corner with the 2.2 um capacitor, shows the average 0.33 mV (tt), 0.35 mV (ss) and 0.32 mV (ff) away from its source in the decision after the +200 mV step. The first-pass circuit, which charged C1 from the average, left 1.9 mV. The error decays with the 100 ns of the last filter section. The -200 mV step started from the error that the +200 mV step had left, 0.10 mV the other way.

| Decisions after the step | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| error after +200 mV at tt (mV) | 0.33 | 0.27 | 0.22 | | | | |
| error after -200 mV at tt (mV) | 0.21 | 0.19 | 0.17 | 0.13 | 0.12 | 0.10 | 0.09 |

A decision that has to hold to 0.5 mV needs no wait after a large step. For 0.1 mV you should wait six cycles after a step of 200 mV in this bench, and longer in the monitor, whose first filter section recovers over its 0.37 us pole.

## Crossings

`make crossings` ran benches comp_decide and comp (its ten samples) once at each of the four crossings of the ranges (the table Block benches at the crossings, schematic). The first run, of 21 December from 20:41, found the decisions failing at slow and cold. The S7 capacitor was then changed, and both benches ran again at the four crossings from 22:03. The figures below are from that second run unless they say otherwise.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| decisions_ok (of 20) | 20 | 20 | 20 | 20 |
| decisions_settled_ok (of 14) | 14 | 14 | 14 | 14 |
| S7 opens (ns) | 4.61 | 2.69 | 2.55 | 4.60 |
| decision_delay_ns, worst | 7.35 | 6.75 | 6.12 | 6.31 |
| largest magnitude of V_OS, ten samples (mV) | 0.38 | 0.71 | 0.65 | 0.24 |
| largest formula error, ten samples (mV) | 0.029 | 0.173 (missed) | 0.043 | 0.062 |

With the 2.2 um capacitor, at slow and cold (ss, 1.71 V, -40 C) bench comp_decide got 13 of 20 decisions right and 11 of the 14 settled ones. Every wrong one was a 0.5 mV input (decisions 4, 5, 9, 11, 13, 15 and 18, counted from 0), and several outputs were only partly resolved when read 9.7 ns into the decision (0.5 to 0.76 V on the low side, or 1.51 against 1.23 V). X - Y reached 0.5 V 7.8 to 9.0 ns after the clock edge. S7 opened 6.23 ns into the decision there, against 4.5 to 5.0 ns at the three corners and 3.5 to 3.7 ns at the two hot crossings. S7's delay is the time that t7 takes to ramp on the 1.2/2 mirror of ibias into its MIM until the next inverter trips, and it grows in the cold. With ff devices and the passives high (1.89 V, -40 C) S7 also opened at 6.26 ns and all 20 decisions were right, so it was the late S7 together with the slow regeneration of ss devices in the cold that left too little of the decision. The bench feeds a fixed 50 uA, and bench bias gives the comparator 48.9 uA at slow and cold, so the bench's current is not the cause.

Scratch copies of the slow and cold deck with smaller capacitors on t7 gave 15 of 20 decisions at 2.0 um (S7 at 5.39 ns), and all 20 at 1.9 um (4.99 ns) and 1.8 um (4.61 ns). The circuit now has 1.8 um, which leaves some margin to the edge near 5 ns. At tt, ss and ff S7 now opens 3.3 to 3.6 ns into the decision, and every row of benches comp and comp_decide holds there (Results).

At fast and hot at low supply (ff, 1.71 V, 125 C) the formula still misses in one of ten samples, by 0.173 mV (sample 4, V_OS1 of 10.1 mV, A_d of 37.8). With the 2.2 um capacitor it missed in two, by 0.217 mV (sample 4) and 0.105 mV (sample 3). Sample 4 has the largest V_OS1 of any run so far, so its stored-offset term V_OS1/A_d is 0.27 mV. The A_d of equation 2 leaves out the output conductance of M3, N1 and the cascode (see Sizing), which is largest with ff devices at 125 C, and that is the likely cause. It was not probed further. With ss devices and the passives low, S7 opens even earlier (2.55 ns) and the formula holds (0.043 mV at worst), and the earlier S7 made the miss at fast and hot smaller, so the timing of S7 does not explain it. signoff/pending lists the case as crossing_comp_formula_hot.

## Attempts

The first pass recorded three attempts on each of the rows comparator_offset, comparator_formula and comparator_decisions, all with the 100 kohm tap, the 20 kohm average and C1 charged from the sources. This pass changed the circuit in the order below. Every attempt before the last was run on a few samples at tt with the same bench, outside signoff.

| Attempt | Result |
|---|---|
| followers, C1 of 75 fF, PMOS S7 with its gate at 0 V | gmP R7 spread from 0.61 to 1.97 over temperature at tt without mismatch, and A_d fell to 8 at ff over 40 mismatch draws |
| poly R7 with a native switch on the t7 ramp | gmP R7 within 1.48 to 1.53 at the three corners and decisions 20 of 20 at every corner, but S7 opened over 2 ns as t7 fell |
| poly R7 with a PMOS switch on g7, S7 at 2.3 ns | formula error of 0.21 mV on the one sample run at tt, from the dip that S3 left on the floating follower gates, which X - Y still held when S7 opened |
| M3, M4 of 1.1/0.5, S7 step fitted from the two side runs alone | formula errors of 0.01 to 0.35 mV on four samples at tt |
| S1 on g56b, native S7 on g7b at 4.3 ns, M3, M4 of 0.7/0.35 | formula errors of 0.001 to 0.21 mV and V_OS up to 0.74 mV on six samples at tt, the largest where V_OS1 was 10.9 mV, because the fit took the unsettled response to the stored offset for a step of S7 |
| M1 of 40/0.5, C1 of 170 fF, M3, M4 of 1.4/0.7 | formula errors of 0.008 to 0.103 mV on six samples at tt |
| as committed, with the residue from the held runs | all 30 samples within both rows |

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
| First pass: V_OS up to 2.10 mV on 4 of 30 samples, formula error up to 0.70 mV | The 100 kohm tap charged P only 60% of the way, so the gain from the input to the gates was 0.2 and the charge of S1 to S4 stayed on the plates. A_d was 10 to 26 at ss and ff. | plate followers, poly R7, larger M1 and C1 |
| First pass: the -0.5 mV decision three cycles after -200 mV failed | Each decision drew C1 times the step from the 2 pF average, 1.9 mV after a 200 mV decision | plate followers, 0.33 mV left after 200 mV |
| PMOS S7 with its gate at 0 V gave gmP R7 from 0.61 at 125 C to 1.97 at -40 C at tt | R7 followed X, which moves with the supply and the thresholds, and gmP followed the current of M3 | poly R7 with a native switch |
| gmP R7 spread 1.02 to 1.78 over 40 mismatch draws at tt | the current of M3 is the difference of the tail and N1, and the 1.2 um pb mirror had the kit's narrow-device mismatch | 4 um and wider pb mirrors, all NMOS mirrors at l = 2, poly R7 |
| Formula error of 0.21 mV | S3 opened on a floating follower gate, and the dip reached X - Y, which had not settled when S7 opened | S1 closes before S3 opens, S7 opens later, residue measured |
| 13 of 20 decisions at ss, 1.71 V, -40 C (crossings), every wrong one at 0.5 mV | S7 opened 6.2 ns into the decision, because the t7 ramp is slowest there, and the 0.5 mV decisions had not resolved when read at 9.7 ns. A 2.0 um capacitor (S7 at 5.4 ns) still gave 15 of 20. | 1.8 um MIM on t7, S7 at 4.6 ns there and 3.6 ns at tt |
| Decisions with outp high stuck at 0.67 V at ff | with M3, M4 of 0.7/0.35, X fell only to 0.49 V and the 0.84 um set PMOS could not overpower the keeper | 1.26 um set PMOS, 0.42/1.5 keeper |

## Not done

- The crossings of the specification's ranges (slow and cold, fast and hot at low supply) were run only as operating points without mismatch, where gmP R7 lies between 1.14 (ff, 125 C, 1.89 V) and 1.68 (ss, -40 C, 1.89 V). The benches were not run there.
- Noise is not simulated.
- The comparator has not been run with the ladder and monitor netlists, only with the source models above.
