# Duty and phase monitor, window ladder

The monitor turns the eight quadrature-divider taps into sixteen DC averages and hands two of them at a time to the comparator. The ladder gives the comparator its differential reference. Both are hand-written SPICE (circuits/monitor.sp and circuits/ladder.sp), and every figure below is a schematic simulation with estimated wire loads. Nothing is extracted yet.

## Monitor

### Averagers

Each tap feeds a two-section RC filter of res_high_po and cap_mim_m3_1: R1 = 100 kohm, C1 = 1 pF, R2 = 50 kohm and C2 = 2 pF. You read a duty differentially, tap average against complement average, so the rise and fall asymmetry of the tap inverters and their droop into R1 cancel.

The sizes come from three constraints.

| Constraint | Arithmetic | Result |
|---|---|---|
| Ripple | A tap's 400 MHz fundamental is 1.15 V. The attenuation is 1/(w^2 R1 C1 R2 C2) with R1 C1 R2 C2 = 1e-14 s^2. | 18 uV peak on each average, 800 MHz ripple of the XOR averages four times lower |
| Settling | The poles sit at the roots of 1 + s (R1 C1 + R2 C2 + R1 C2) + s^2 R1 C1 R2 C2. | 0.37 us and 27 ns, so a 2.2 mV trim step settles to 0.05 mV in 1.4 us |
| Tap drive | R1 is about 50 times the on-resistance of a small tap inverter, and R1 for the XOR averages is two 200 kohm resistors in parallel. | about 28 uW drawn through each tap pin, see the results |

C2 is the hold capacitor for the comparator's sampling capacitor, since no passive filter can settle that charge within one 10 ns phase. A sampling capacitor Cs that connects at a voltage V_old moves the average by Cs/(Cs + C2) of (V_old - V), which is 9% for 0.2 pF and 3% for the comparator's actual 60 fF. About a third of that recovers with R2 against C1 in 33 ns, and the rest with the slow pole. Two cases follow from this.

- At a fixed selector code and ladder code, the kick on each side is proportional to that side's residual, so the differential kick is proportional to the difference that the comparator decides and never flips its sign.
- After a selector change the sampling capacitor carries the old average, and the kick is a fraction of the difference between the two averages. At tt the reading is still 3.5 mV off 0.6 us after a change from (duty0, duty0b) to (xor01, xnor01), so you must allow about 2 us after every selector change, including a swap of selp and seln, before a decision that has to hold to 0.1 mV.

### XOR averages

Each XOR gate is a transmission-gate mux (four minimum devices) that passes a tap or its complement, so it draws no supply current and swings rail to rail. XOR(a, b) = b ? not a : a selects on b, and its mirror XOR(b, a) = a ? not b : b selects on a. Both gates drive the same first section through equal 200 kohm resistors, so every edge of the average is half a select edge and half a data edge, and the difference between the two delays cancels to first order. The complement averages come from XNOR gates built the same way, XNOR(a, b) = b ? a : not a and XNOR(b, a) = a ? b : not b. The pairs are 0-90, 90-180, 180-270 and 270-0.

### Selectors

Two 16:1 trees of 1/0.5 native NMOS (nfet_03v3_nvt) pass the averages to vinp and vinn. Every average lies near mid supply, where a transmission gate of 1.8 V devices nearly turns off at ss and -40 C, and where only the native device conducts well from a 1.71 V gate. Four switches in series add about 10 kohm at tt. Eight inverters make the complements of the select lines. The table gives the code on selp3..0 or seln3..0 and the average that it selects. A complement always differs from its average in bit 0, so you read channel c with selp = c and seln = c xor 1, and the swapped read with the two exchanged.

| Code | Average | Code | Average |
|---|---|---|---|
| 0 | duty of tap0 | 8 | XOR of 0 and 90 |
| 1 | duty of tap0b | 9 | XNOR of 0 and 90 |
| 2 | duty of tap90 | 10 | XOR of 90 and 180 |
| 3 | duty of tap90b | 11 | XNOR of 90 and 180 |
| 4 | duty of tap180 | 12 | XOR of 180 and 270 |
| 5 | duty of tap180b | 13 | XNOR of 180 and 270 |
| 6 | duty of tap270 | 14 | XOR of 270 and 0 |
| 7 | duty of tap270b | 15 | XNOR of 270 and 0 |

A reading converts as D = 0.5 + (vinp - vinn)/(2 vdd) for a duty and X = 0.5 + (vinp - vinn)/(2 vdd) for an XOR average, and the edge spacings follow from the measurement equations of the architecture description.

The monitor holds 140 transistors: 64 in the XOR gates, 60 in the selectors and 16 in the select-line inverters. It draws almost nothing from vdd. Its power comes through the tap pins (averager resistors and input capacitance), 222 uW at tt, which the tap drivers supply.

### Monitor results

Bench benches/monitor.sp, schematic. Each tap is a kit inv_2 fed through 50 ohm by a pulse with 100 ps edges. The clocks have duties of 48.0, 50.5, 48.0 and 49.5% and rise at 0, T/4 + 7 ps, T/2 + 10 ps and 3T/4 - 6 ps (T = 2.5 ns). vinp and vinn carry 0.2 pF each. The averages start at their ideal values, and the run lasts 2 us (800 cycles, 5.4 slow time constants) at 200 steps a cycle before the readings, then 0.6 us at each of two further selector codes. The reference edges are the inverter inputs, because the differential average reads the instant where a tap and its complement cross. The taps themselves come out at 46.0% duty at tt, which shows the asymmetry that the differential reading removes.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty of clock 0, reference (%) | 48.00 | 48.00 | 48.00 |
| Duty of clock 0, read (%) | 48.035 | 48.034 | 48.034 |
| Duty of tap0 at its own crossing (%) | 45.96 | 45.88 | 45.96 |
| Duty error, 0 (%) | +0.035 | +0.034 | +0.034 |
| Duty error, 90 (%) | -0.020 | -0.022 | -0.021 |
| Duty error, 180 (%) | +0.032 | +0.026 | +0.030 |
| Duty error, 270 (%) | -0.022 | -0.025 | -0.020 |
| Rise of 90 after 0, reference (ps) | 632.0 | 632.0 | 632.0 |
| Rise of 90 after 0, error (ps) | +1.76 | +2.44 | +1.20 |
| 0/180 spacing, reference (ps) | 1260.0 | 1260.0 | 1260.0 |
| 0/180 spacing, error (ps) | -0.14 | +0.21 | -0.39 |
| Rise of 270 after 180, error (ps) | +0.92 | +0.67 | +1.34 |
| Rise of 0 after 270, error (ps) | -0.83 | -1.00 | -0.95 |
| Selector path, code (0, 1), error (uV) | -0.3 | -1.0 | -0.1 |
| Drift of duty0 reading over the last 200 ns (uV) | +15.7 | +29.0 | +5.9 |
| Drift of XOR 0-90 reading over the last 200 ns (uV) | +29.4 | +85.0 | +7.2 |
| Drift of XOR 270-0 reading over the last 200 ns (uV) | -2.5 | -11.5 | -1.1 |
| Ripple, duty0 - duty0b, peak to peak (uV) | 65 | 35 | 119 |
| Ripple, XOR 0-90 - XNOR 0-90, peak to peak (uV) | 18 | 9 | 34 |
| Ripple on vinp, peak to peak (uV) | 8 | 8 | 21 |
| Code (8, 9) 0.6 us after the change, error (mV) | -3.47 | -4.68 | -2.28 |
| Code (5, 4) 0.6 us after the swap, error (mV) | +0.21 | +0.33 | +0.08 |
| Power from vdd (uW) | 0.010 | 0.019 | 0.019 |
| Power drawn through the tap pins (uW) | 222 | 201 | 243 |

Every duty reads within 0.035% and every edge spacing within 2.5 ps, against the specification's 0.3% and 1 degree (6.9 ps). The spacing errors of 1 to 2.5 ps are systematic residues of the XOR gates, since the readings had settled to within about 0.1 ps (the largest drift is at ss, 85 uV in 200 ns, which leaves about 0.2 mV or 0.07 ps). The ripple is largest at ff, where R and C are low, at 119 uV peak to peak on the differential duty average. A comparator that samples at a fixed phase of the 400 MHz clock turns half of that into a constant error of at most 60 uV. The two dwell figures are the selector-change recovery described above, not static errors.

## Ladder

### Structure

The ladder has two identical strings, one for vrefp at tap k and one for vrefn driven with the inverted code, which is tap 511 - k. Each string runs from vss through an end resistor, a lower arm, a fine segment, an upper arm and a second end resistor to vdd.

- The lower arm holds five cells for bits 8 down to 4, with weights of 16, 8, 4, 2 and 1 units. A cell adds its weight while its bit is 1. The upper arm holds the same cells and adds a weight while its bit is 0, so the string current does not depend on the code.
- A cell is its weight in series with one native switch, bypassed by a second native switch. One switch of every cell is always in the path, so the switch resistance adds a constant offset instead of a code-dependent error.
- The fine segment is sixteen tapped units in parallel with 16/15 of a unit, which is exactly one unit, and a 16:1 native tree takes tap code3..0 to the output.
- Every weight is a chain of identical 2 kohm units (res_high_po, 1.41 x 7.47 um), because the poly heads have no temperature coefficient and a single long resistor would drift against a chain.

The tap voltage is the end resistor plus 16 c + f units below the tap, where c is code8..4 and f is code3..0. One unit is 16 LSB, so an LSB is 125 ohm, and the end resistors (94.25 kohm each, 0.35 um poly) put the window at 0.375 to 0.625 vdd. vrefp - vrefn then runs from -0.25 vdd to +0.25 vdd, and one code step is 1.76 mV differential at 1.8 V (0.88 mV on each output), which is 0.049% of a duty or 0.61 ps in the T/2 equations.

No tap path passes more than 14 switches (ten arm switches in its string and four in its tree). The ladder holds 138 transistors: 100 switches, eight for the fine-code inverters and 30 for the coarse-line drivers. The two strings of about 254 kohm draw 25 uW at tt.

### Switches and drivers

The window spans 0.64 to 1.18 V over the supply range. A transmission gate of 1.8 V devices rises to 142 kohm at 0.9 V at ss and -40 C, the low-threshold NMOS passes 100 kohm above 1.1 V at ss, and only the native NMOS passes the whole window from a 1.71 V gate, at 0.65 to 2.7 kohm for 2/0.5 over the corners and crossings. The arm switches are 8/0.5. Wider switches reduce the DNL at the major transitions, where the arm nodes move by up to 0.22 V and the switch resistance moves with them, but their capacitance slows the string (20/0.5 switches and 4 kohm units took 480 ns to settle).

The coarse lines are driven make before break. Each line has a 2 um pull-up and a 0.42 um pull-down, so it rises in about 0.2 ns and falls in about 1 ns, and a cell's closing switch is on before its opening switch lets go.

### Output impedance

A tap's output impedance is the string on either side in parallel, about 64 kohm at mid scale, plus up to 10 kohm of tree. Into a 0.2 pF sampling capacitor this is a time constant near 15 ns, but a coarse code change also moves every node of the string, which settles more slowly, as the results show. The comparator samples the ladder while clk is high, so you must change the code at the falling clk edge and allow the settling times below before the decision that has to hold.

### Ladder results

Bench benches/ladder.sp, schematic. The code comes from kit buf_2 cells fed with 100 ps edges, each output carries 0.2 pF, static codes are operating points and the steps are 600 ns transients at 20 ps steps. A step is in units of the average LSB from code 0 to 511, and a settling time is the last instant at which vrefp - vrefn is more than 0.1 LSB from its final value, counted from the code change.

| Figure | tt | ss | ff |
|---|---|---|---|
| LSB, differential (mV) | 1.760 | 1.689 | 1.825 |
| Span vrefp - vrefn at code 511 (% of vdd) | 24.99 | 25.23 | 24.68 |
| Step 0 to 1 (LSB) | 1.001 | 1.002 | 1.001 |
| Step 15 to 16 (LSB) | 0.988 | 0.978 | 0.996 |
| Step 31 to 32 (LSB) | 0.981 | 0.972 | 0.991 |
| Step 255 to 256 (LSB) | 0.868 | 0.835 | 0.900 |
| Step 510 to 511 (LSB) | 1.001 | 1.002 | 1.001 |
| Common mode at code 256, from vdd/2 (mV) | -0.91 | -1.02 | -0.82 |
| Power (uW) | 25.4 | 19.5 | 32.9 |
| Settling 255 to 256 (ns) | 255 | 333 | 195 |
| Settling 0 to 511 (ns) | 320 | 418 | 244 |
| Settling 271 to 272 (ns) | 137 | 180 | 104 |
| Settling 264 to 265, fine only (ns) | 62 | 83 | 46 |

The ss corner is 1.71 V, 125 C, res and cap high, and ff is 1.89 V, -40 C, res and cap low. Every listed step is positive, and the worst is the mid-scale step at ss (DNL of -0.16 LSB). Only the listed codes were solved, so monotonicity over all 512 codes is not shown by simulation. With the kit's mismatch coefficients a unit varies by about 16 ohm, which gives an estimated sigma of 0.5 LSB (differential) for the mid-scale step, so a non-monotonic step at that transition is possible on a real die.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Transmission-gate selectors and ladder switches nearly open at mid supply (142 kohm for 2 um devices at 0.9 V, ss and -40 C) | Vtn + Vtp with body effect exceeds 1.71 V at the cold slow corner | Native 03v3 NMOS at L = 0.5 um, which conducts across the window at every corner |
| A native switch at L = 0.5 um leaks 0.6 nA per 10 um at 125 C (7.5 nA at ff and 125 C) | The shortest length bin has strong drain-induced barrier lowering | Kept short for low and flat on-resistance. Only a bypass switch across a large weight sees a large drain voltage, and for the 8 um arm switches the error is estimated at 0.02 LSB at ss. The ff and 125 C crossing was not run. |
| A mid-scale code change dragged the fine segment from 0.89 V to 0.53 V for 0.3 ns and the output took 500 ns to recover | Every code line switched its cell's closing switch after the opening one, so the string opened | Make-before-break line drivers with fast pull-ups and slow pull-downs |
| The ladder took 480 ns to settle a mid-scale step | Wide arm switches (20 um) and a 511 kohm string gave a slow string mode near 65 ns | 8 um switches and a 254 kohm string, which halves the settling and keeps the DNL near -0.15 LSB |
| The first monitor bench read every duty 2% away from its reference | The reference was the tap's own crossing, which the inv_2 rise and fall delays move by 50 ps | The reference is the inverter input, which is what the differential reading measures |

## Not run

The monitor and ladder have not been run with mismatch, at the specification's crossings (ss at -40 C, ff at 125 C and 1.71 V), with the comparator's switched sampling capacitors, or with the quadrature divider's own taps. The tap load was estimated (about 20 fF of gates and junctions, 5 fF of wire and the resistive load of R1) and was not extracted.
