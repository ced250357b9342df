# Duty and phase monitor, window ladder

The monitor turns the eight quadrature-divider taps into sixteen DC averages and hands a channel and its complement to the comparator. The ladder gives the comparator its differential reference. Both are hand-written SPICE (circuits/monitor.sp and circuits/ladder.sp). Every figure below is a schematic simulation of these blocks with estimated wire loads. Only the section Taps under mismatch also uses the extracted quadrature divider.

Both blocks sit still while the loop locks, yet the loop deck pays for every device and node they hold. They were therefore rebuilt with as few transistors as their function allows. The monitor went from 140 to 92 transistors and the ladder from 138 transistors and 162 res_high_po units to 36 transistors and 40 resistors.

## Monitor

### Ports

| Port | Use |
|---|---|
| tap0, tap0b .. tap270, tap270b | divider taps, each into one inverter of about 20 fF |
| selp3..selp0 | channel on vinp, by the code table below |
| seln0 | member of the same pair on vinn |
| seln3..seln1 | not used |
| mon_en | high to run, low to stop the buffers, XOR gates and averagers |
| vinp, vinn | held averages for the comparator |

### Tap buffers and enable

Each tap drives one inverter, so the divider sees about 20 fF of gate and the averagers draw their current from the monitor's own supply. The eight inverters share one footer transistor on mon_en. At any instant four of their outputs are low, so the footer carries a nearly constant current and its drop is the same for every low level, which cancels in a differential reading.

While mon_en is low the footer is cut and a small PMOS pulls the footer node to vdd. Every buffer output then rests high, the XOR gates pass a constant high and the averagers charge to vdd, so nothing in the block switches and it draws under 0.5 uW. A minimum PMOS on each buffer output, on only while mon_en is low, holds the outputs whose inputs are high, which would otherwise float with both devices off. The loop deck holds mon_en low. When you raise mon_en, the averagers start from vdd, and by the slow pole they need about 4 us before a reading that has to hold to 0.1 mV (not simulated).

### XOR gates

Each XOR gate is a transmission-gate mux. XOR(a, b) = b ? not a : a selects on b, and its complement XNOR(b, a) = a ? b : not b selects on a, so in the complement the two phases swap roles. A reading is the difference of the two averages, in which every edge of each phase passes once through a select path and once through a data path, so the difference between the two delays cancels. The earlier design reached the same cancellation with two mirrored gates in every average, which took twice the transistors. The pairs are 0-90, 90-180, 180-270 and 270-0.

### Averagers

Every channel has a two-section RC filter of res_high_po and cap_mim_m3_1: R1 = 100 kohm, C1 = 1 pF, R2 = 50 kohm and C2 = 2 pF.

| Constraint | Arithmetic | Result |
|---|---|---|
| Ripple | A 1.15 V fundamental at 400 MHz is attenuated by 1/(w^2 R1 C1 R2 C2) with R1 C1 R2 C2 = 1e-14 s^2. | 18 uV peak on each average |
| Settling | The poles are the roots of 1 + s (R1 C1 + R2 C2 + R1 C2) + s^2 R1 C1 R2 C2. | 0.37 us and 27 ns |
| Hold | A sampling capacitor Cs moves C2 by Cs/(Cs + C2) of its difference from the average. | 3% for the comparator's 60 fF |

### Selectors and code table

selp3..selp1 choose a pair, a channel and its complement, which differ only in bit 0. One tree of native switches carries the even member of the chosen pair and a second tree the odd member. A crossbar on selp0 and seln0 then hands the two held averages to vinp and vinn. Both trees share their select lines, so vinn can only take a member of the pair that selp3..selp1 chose. The reads that the converter makes, (c, c xor 1) and the swapped (c xor 1, c), are unchanged, and seln3..seln1 should simply be driven equal to selp3..selp1.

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

A reading converts as D = 0.5 + (vinp - vinn)/(2 vdd) for a duty and X = 0.5 + (vinp - vinn)/(2 vdd) for an XOR average, and the edge spacings follow from the measurement equations of the architecture description. Each path passes four 1/0.5 native switches, 10.3 kohm at tt, 16.8 kohm at ss and 6.3 kohm at ff (an operating point of four switches at vdd/2, outside the bench). The comparator therefore sees C2 (2 pF) behind about 10 kohm, with R2 and R1 (150 kohm) behind that.

### Reading sequence

After a change of selp3..selp1, the comparator's capacitors carry the old pair's levels and move the new averages by a few percent of the difference, which recovers with the 0.37 us pole. You must allow 2 us after every selector change, including a swap of selp0 and seln0, before a decision that has to hold to 0.1 mV. This is the same rule as before.

### Sizes

| Device | Size | Reason |
|---|---|---|
| tap buffer | 3.36/0.15 NMOS, 6.72/0.15 PMOS | four times what an averager's 9 uA needs, so mismatch moves the buffer delays by about 1 ps (see Taps under mismatch) |
| footer | 16/0.15 NMOS | about 30 ohm under the 80 uA of eight averager loads |
| footer park | 0.42/0.15 PMOS | holds the footer node at vdd only while mon_en is low |
| footer capacitor | 0.2 pF MIM | holds the footer node through each edge |
| XOR gates | 0.84/0.15 NMOS, 1.26/0.15 PMOS | pass 9 uA with about 10 mV lost at either rail, and load the buffers lightly (wider or longer gates under Spacing reading) |
| averager | 100 kohm, 1 pF, 50 kohm, 2 pF | ripple, settling and hold as above |
| selector switches | 1/0.5 native NMOS | the only device that conducts at mid supply from a 1.71 V gate at every corner |
| select inverters | 0.42/0.15, 0.84/0.15 | drive native gates only |

### Monitor results

Bench benches/monitor.sp, schematic. Each tap is a kit inv_2 fed through 50 ohm by a pulse with 100 ps edges. The clocks have duties of 48.0, 50.5, 48.0 and 49.5% and rise at 0, T/4 + 7 ps, T/2 + 10 ps and 3T/4 - 6 ps (T = 2.5 ns). vinp and vinn each carry 60 fF of MIM and 20 fF for the comparator's switch. The averages start at their ideal values and the run lasts 1.5 us at 200 steps a cycle before the readings, then 0.6 us on pair (8, 9) and 0.6 us on the swapped (9, 8). A second run of 20 ns starts from rest with mon_en low. The reference edges are the inverter inputs, because the differential average reads the instant where a tap and its complement cross.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty of clock 0, read (%) | 48.016 | 48.018 | 48.008 |
| Duty of tap0 at its own crossing (%) | 46.88 | 47.00 | 46.68 |
| Duty error, 0 (%) | +0.016 | +0.018 | +0.008 |
| Duty error, 90 (%) | -0.024 | -0.026 | -0.025 |
| Duty error, 180 (%) | +0.009 | +0.007 | +0.009 |
| Duty error, 270 (%) | -0.025 | -0.033 | -0.018 |
| Rise of 90 after 0, error (ps) | +2.40 | +2.83 | +2.04 |
| 0/180 spacing, error (ps) | -0.63 | -0.21 | -0.17 |
| Rise of 270 after 180, error (ps) | +1.05 | +1.00 | +0.58 |
| Rise of 0 after 270, error (ps) | -0.58 | -1.09 | -0.46 |
| vinp - vinn against the C2 difference (uV) | -0.2 | -0.1 | +0.1 |
| Drift of vinp - vinn over the last 200 ns (uV) | 30.8 | 43.1 | 15.3 |
| Ripple, duty0 - duty0b, peak to peak (uV) | 66 | 36 | 121 |
| Ripple on vinp, peak to peak (uV) | 13 | 6 | 38 |
| Pair (8, 9) 0.6 us after the change, error (mV) | -1.39 | -1.68 | -0.99 |
| Swap (9, 8) 0.6 us later, error (mV) | +1.82 | +2.45 | +1.17 |
| Power from vdd, mon_en high (uW) | 306 | 276 | 340 |
| Power drawn through the tap pins (uW) | 3.9 | 3.2 | 3.4 |
| XOR gate output swing, mon_en low (mV) | 7.6 | 5.9 | 10.2 |
| Buffer output swing, mon_en low (mV) | 167 | 154 | 173 |
| Power from vdd, mon_en low (uW) | 0.38 | 0.41 | 0.35 |
| Run time, one thread (s) | 328 | 327 | 321 |

Every duty reads within 0.033% and every edge spacing within 2.9 ps, against the specification's 0.3% and 1 degree (6.9 ps), and the 0/180 spacing within 0.7 ps against 3 ps. The edge errors have the same signs and sizes as those of the earlier mirrored design (+1.76, -0.14, +0.92 and -0.83 ps at tt), so most of them come from the test's inverters and edges, not from the gates. The monitor's power moved from the tap pins (222 uW before) to its own supply. While mon_en is low, the taps still couple up to 0.17 V peak to peak onto the buffer outputs through the gate-drain capacitance against the weak park devices, but no gate changes state and the XOR outputs stay within 11 mV. The three mon_en-low rows of the table come from the runs `signoff sim signoff/pll.toml monitor --corner C` of 21 December at 10:20, with the park devices; the rest of the table is from the runs before them. The runs with them gave rows monitor_duty_reading within 0.018% and monitor_spacing_reading of -0.62 ps (tt), -0.20 ps (ss) and -0.18 ps (ff). The whole table is from the 0.84/1.68 um buffers. With the 3.36/6.72 um buffers, the run `signoff sim signoff/pll.toml monitor --corner ss` of 21 December at 16:49 gave monitor_duty_reading -0.043%, monitor_spacing_reading -0.81 ps and monitor_idle 11.9 mV, with 354 uW from vdd while mon_en is high (276 uW before), 9.5 uW through the tap pins and 1.1 uW while mon_en is low. The present circuit, with these buffers and 0.84/1.26 um XOR gates, was run at all three corners on 21 December with `signoff sim signoff/pll.toml monitor --corner C` (tt at 21:50, ff at 21:43, ss at 21:56). An earlier run at tt at 21:37 gave the same three rows.

| Figure | tt | ss | ff |
|---|---|---|---|
| monitor_duty_reading, duty error of 0 (%) | -0.022 | -0.043 | -0.004 |
| Largest duty error of the four phases (%) | -0.025 | -0.043 | +0.024 |
| monitor_spacing_reading (ps) | -0.71 | -0.81 | -0.80 |
| Rise of 90 after 0, error (ps) | +0.97 | +1.09 | +0.66 |
| Rise of 270 after 180, error (ps) | +0.06 | -0.29 | +0.90 |
| Rise of 0 after 270, error (ps) | +0.50 | +0.80 | -0.15 |
| monitor_idle, XOR gate output swing with mon_en low (mV) | 15.2 | 11.9 | 19.0 |
| Buffer output swing, mon_en low (mV) | 270 | 232 | 280 |
| Power from vdd, mon_en high (uW) | 383 | 354 | 446 |
| Power drawn through the tap pins (uW) | 9.3 | 9.5 | 8.1 |
| Power from vdd, mon_en low (uW) | 1.12 | 1.13 | 1.03 |
| Run time, one thread (s) | 356 | 339 | 376 |

The three monitor rows are within their limits at every corner, although the configuration judges them at tt only. The wider buffers raise the monitor's power by 25 to 31% over the 0.84/1.68 um buffers of the first table.

### Taps under mismatch

The monitor reads each phase through a tap pair of the quadrature divider and its own buffers. With the kit's mismatch, the first sizes (minimum tap inverters of 0.42/0.84 um in the divider, 0.84/1.68 um buffers here) moved single edges by tens of picoseconds. In sample 1 at ss, tap0b fell 178 ps after clk0 rose and tap90b 125 ps after clk90, and the buffers added a further spread of up to 9 ps. The readings were up to 0.85% off on a duty and 39 ps off on the 0/180 spacing.

The taps are now sized as follows.

| Device | Size | Reason |
|---|---|---|
| tap inverter from p2 (tapK), NMOS | 3/0.15 | a tap edge within about 5 ps over the four phases with mismatch, against 50 ps for 0.42 um |
| tap inverter from p2 (tapK), PMOS | 4.5/0.15 | narrower than tapKb's, so tapK rises late enough to centre the drawn divider's duty reading between ss and ff |
| tap inverter from clk (tapKb) | 3/0.15 NMOS, 6/0.15 PMOS | a fast edge into the 20 fF buffer |
| tap buffer | 3.36/0.15 NMOS, 6.72/0.15 PMOS | four times the first size, which keeps the eight buffer delays within about 1 ps of each other |

#### How the readings were made

Each figure comes from the divider deck of the trim bench (Trim bench, analog side) at mid code on all eight DACs, run through a scratch configuration with `signoff sim` and five mismatch samples (seeds 1 to 5) at ss and ff. The deck holds cml_div2, qdiv with its 200 fF clock loads, tspc_div8 and this monitor, and the trim bench's loading correction gives the steady state of each averager. A reading is D = 0.5 + (v - vb)/(2 vdd) from a duty channel and its complement, and X the same from an XOR and its XNOR average, as the comparator would see them after a swapped pair of conversions. The comparator and ladder are not in these runs, and the note Trim bench, analog side shows them within one code of what the averages predict. Each reading is compared with the same share taken from the clock edges at vdd/2. The errors are then turned into the units of the specification's rows: the largest duty error of the four phases (%), the 0/180 spacing (X01 + X12 + D0 - D180) T/2 (ps), and the largest quadrature error (Xab + Da - Db) T/2 - T/4 of the four pairs (degrees).

#### Results

Runs of 21 December: the schematic with the first sizes at 16:05 and with a 3.5 um tapK PMOS at 16:42, the extracted divider before its re-centring with the 3.5 um PMOS at 16:48, and the re-centred extracted divider with these sizes at 17:11. The monitor is always its schematic. The extracted netlist holds qdiv's devices in another order than the schematic, so a seed draws other values for them, and only the monitor's draws are the same in every run. The rows allow 0.3% for the duty, 3 ps for the spacing and 1 degree for the quadrature.

| Figure | Run | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 |
|---|---|---|---|---|---|---|
| ss, duty error (%) | schematic, first sizes | 0.56 | 0.74 | 0.55 | 0.54 | 0.85 |
| ss, duty error (%) | schematic, tapK PMOS 3.5 um | 0.26 | 0.32 | 0.29 | 0.30 | 0.31 |
| ss, duty error (%) | extracted before re-centring, tapK PMOS 3.5 um | 0.60 | 0.63 | 0.69 | 0.62 | 0.58 |
| ss, duty error (%) | extracted, these sizes | 0.21 | 0.21 | 0.34 | 0.19 | 0.33 |
| ss, spacing error (ps) | schematic, first sizes | +2.48 | +39.33 | -21.55 | +10.39 | -32.84 |
| ss, spacing error (ps) | schematic, tapK PMOS 3.5 um | -0.87 | +4.06 | -1.10 | +0.78 | -1.05 |
| ss, spacing error (ps) | extracted before re-centring, tapK PMOS 3.5 um | -1.64 | +1.50 | +0.78 | -2.03 | -0.20 |
| ss, spacing error (ps) | extracted, these sizes | +1.37 | -4.45 | +0.93 | -1.36 | +1.76 |
| ss, quadrature error (deg) | schematic, first sizes | 5.74 | 4.54 | 3.22 | 5.54 | 4.32 |
| ss, quadrature error (deg) | schematic, tapK PMOS 3.5 um | 0.59 | 0.55 | 0.28 | 0.72 | 0.36 |
| ss, quadrature error (deg) | extracted before re-centring, tapK PMOS 3.5 um | 0.37 | 0.36 | 0.37 | 0.39 | 0.97 |
| ss, quadrature error (deg) | extracted, these sizes | 0.27 | 0.48 | 0.25 | 0.52 | 0.43 |
| ff, duty error (%) | schematic, first sizes | 0.70 | 0.72 | 0.64 | 0.76 | 0.52 |
| ff, duty error (%) | schematic, tapK PMOS 3.5 um | 0.37 | 0.32 | 0.34 | 0.36 | 0.34 |
| ff, duty error (%) | extracted before re-centring, tapK PMOS 3.5 um | 0.17 | 0.16 | 0.18 | 0.18 | 0.19 |
| ff, duty error (%) | extracted, these sizes | 0.43 | 0.44 | 0.40 | 0.47 | 0.48 |
| ff, spacing error (ps) | schematic, first sizes | +0.94 | +17.21 | -11.10 | +5.29 | -14.81 |
| ff, spacing error (ps) | schematic, tapK PMOS 3.5 um | -0.47 | +1.94 | -1.00 | +0.49 | -0.77 |
| ff, spacing error (ps) | extracted before re-centring, tapK PMOS 3.5 um | -0.63 | +0.40 | +0.39 | -1.29 | +0.27 |
| ff, spacing error (ps) | extracted, these sizes | +0.68 | -3.27 | +0.73 | -0.31 | +1.86 |
| ff, quadrature error (deg) | schematic, first sizes | 2.52 | 1.96 | 1.59 | 2.80 | 1.95 |
| ff, quadrature error (deg) | schematic, tapK PMOS 3.5 um | 0.33 | 0.27 | 0.21 | 0.43 | 0.19 |
| ff, quadrature error (deg) | extracted before re-centring, tapK PMOS 3.5 um | 0.15 | 0.13 | 0.22 | 0.29 | 0.50 |
| ff, quadrature error (deg) | extracted, these sizes | 0.25 | 0.48 | 0.14 | 0.28 | 0.32 |

A sample takes 54 to 58 s at ss and 73 to 102 s at ff on the schematic, and 74 to 84 s at ss and 100 to 116 s at ff on the re-centred extracted divider (three divider runs, one thread, two samples side by side on a shared machine).

On the re-centred extracted divider the quadrature row is met (at most 0.52 degree), the spacing row is met except for seed 2 (-4.45 ps at ss, -3.27 ps at ff), and the duty row is missed at both corners, by up to 0.34% at ss (seeds 3 and 5) and 0.40 to 0.48% at ff. The duty miss is mostly systematic, and the spacing miss is the mismatch that remains in the taps and the XOR gates.

#### Duty reading

A duty reading is the mean of two chains, clk through tapKb and its buffer, and p2 through tapK and its buffer. The tap and buffer rise and fall differences cancel between the two chains, but the last inverter of the divider (12/6 um into 200 fF) lies between p2 and clk, so half of its own rise and fall delay difference stays in the reading. With the minimum taps, whose slow edges partly hid it, the reading was 0.04% off at ss without mismatch (Trim bench, analog side) and about 0.45% high at ff. With wide taps and equal inverters on p2 and clk it read 0.30% high at ss and 0.67% high at ff for every sample. The offset is larger at ff because the cold PMOS of the last inverter is relatively weaker.

Every size that was tried moved the ss reading more than the ff reading, so none of them could remove a difference of about 0.56% between the corners. The table gives the mean duty error of the four phases in sample 1, with 3.36/6.72 buffers, on the schematic except where it says extracted. The drawn divider reads about 0.3% lower than the schematic at ss and 0.2% lower at ff, so the PMOS of tapK was centred on the extracted runs.

| tapK (from p2) P/N | tapKb (from clk) P/N | Tap source | ss (%) | ff (%) |
|---|---|---|---|---|
| 6/3 | 6/3 | p2 and clk | +0.30 | +0.66 |
| 6/3 | 8/2 | p2 and clk | -0.49 | +0.21 |
| 6/3 | 12/3 | p2 and clk | -0.33 | +0.32 |
| 3/1.5 | 6/3 | p2 and clk | +0.32 | +0.61 |
| 6/3 with 54 fF MIM on the tap | 6/3 | p2 and clk | +0.25 | +0.61 |
| 1.5/3 | 6/3 | p2 and clk | -1.56 | -0.64 |
| 4/3 | 6/3 | p2 and clk | -0.08 | +0.42 |
| 3/3 | 6/3 | p2 and clk | -0.42 | +0.18 |
| 3.5/3 | 6/3 | p2 and clk | -0.23 | +0.32 |
| 3.5/3, extracted before re-centring | 6/3 | p2 and clk | -0.52 | +0.13 |
| 4.5/3, extracted before re-centring | 6/3 | p2 and clk | -0.17 | +0.38 |
| 4.5/3 (these sizes), extracted | 6/3 | p2 and clk | -0.15 | +0.39 |
| 6/3, input from tapKb | 8/4 | clk only | -0.01 | +0.43 |
| 6/3, input from tapKb | 12/4 | clk only | -0.87 | -0.06 |

Taking tapK from tapKb instead of p2 puts one tap inverter's own asymmetry in the reading in place of the last inverter's, and it removed the offset at ss, but the spread between the corners stayed and tapKb's mismatch then entered both chains. The chosen sizes were centred on the drawn divider before its re-centring. On the re-centred divider they leave about -0.15% at ss and +0.39% at ff before mismatch, so a PMOS near 4.2 um would balance the two corners near 0.3% by the slopes in the table, which still misses the row once mismatch is added. Removing it needs a tap whose complement has the same edge as clk, which the divider does not have.

#### Spacing reading

On the schematic, the spacing error of seed 2 at ss came mostly from the XOR gates. The buffered edges of that sample predict X12 and X23 within 0.05%, while the averages read +0.22% and -0.13%, so the gates' own mismatch adds about 0.18% to each with opposite signs. X12 enters the spacing equation, which makes 2.2 ps of the 4.1 ps. On the extracted divider the same seed draws other values for qdiv's devices, because the extracted netlist holds them in another order, and there its error comes from the taps.

To split the error, each sample's XOR average is predicted from its edges as the mean of the XOR and the XNOR gate, each switching at the mean of the select line's true and complement edges and at the data line's own edge. The prediction from the tap edges, with ideal buffers and gates, is the part that no size in the monitor can remove. For seed 2 it is -4.68 ps at ss and -2.92 ps at ff, while the buffer outputs predict -4.85 and -3.30 ps and the readings are -4.43 and -3.17 ps. The 3 um tap NMOS still moves a tap edge by up to about 5 ps between phases, because it switches on the slow edge of a 200 fF clock, where a threshold offset costs time. Seed 2's gates add about +0.4 ps at ss, which partly offsets the taps.

XOR gates of three and four times the width and of twice the length were tried, with all four pairs alike. Each buffer output drives the select inputs of two gates and the data inputs of two more, which is about 10 fF at the present sizes and about 40 fF at four times the width (estimated from the device areas). The table gives the signed spacing error in ps and the largest duty and quadrature errors of each sample. The divider is the extracted layout and the monitor is its schematic. The runs are the study runs of 21 December at 21:20 (present sizes), 21:26 (four times the width), 21:31 (three times the width) and 21:37 (twice the length, one sample at a time beside the monitor bench).

| Figure | XOR gates, NMOS and PMOS | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 |
|---|---|---|---|---|---|---|
| ss, spacing error (ps) | tap edges alone, ideal buffers and gates | +1.55 | -4.68 | +0.32 | -0.34 | +2.19 |
| ss, spacing error (ps) | 0.84/0.15, 1.26/0.15 (these sizes) | +1.42 | -4.43 | +0.92 | -1.31 | +1.81 |
| ss, spacing error (ps) | 3.36/0.15, 5.04/0.15 | +3.04 | -4.02 | +0.98 | -1.82 | +1.52 |
| ss, spacing error (ps) | 2.52/0.15, 3.78/0.15 | +2.66 | -4.06 | +0.88 | -1.84 | +1.25 |
| ss, spacing error (ps) | 0.84/0.3, 1.26/0.3 | +2.03 | -5.20 | +0.52 | -1.51 | +2.11 |
| ss, duty error (%) | these sizes | 0.21 | 0.21 | 0.34 | 0.19 | 0.33 |
| ss, duty error (%) | 3.36/0.15, 5.04/0.15 | 0.19 | 0.17 | 0.33 | 0.19 | 0.33 |
| ss, duty error (%) | 2.52/0.15, 3.78/0.15 | 0.16 | 0.16 | 0.30 | 0.16 | 0.29 |
| ss, duty error (%) | 0.84/0.3, 1.26/0.3 | 0.22 | 0.23 | 0.37 | 0.21 | 0.35 |
| ss, quadrature error (deg) | these sizes | 0.27 | 0.48 | 0.25 | 0.51 | 0.44 |
| ss, quadrature error (deg) | 3.36/0.15, 5.04/0.15 | 0.50 | 0.39 | 0.46 | 0.53 | 0.56 |
| ss, quadrature error (deg) | 2.52/0.15, 3.78/0.15 | 0.43 | 0.34 | 0.39 | 0.55 | 0.49 |
| ss, quadrature error (deg) | 0.84/0.3, 1.26/0.3 | 0.31 | 0.54 | 0.25 | 0.45 | 0.43 |
| ff, spacing error (ps) | tap edges alone, ideal buffers and gates | +0.91 | -2.92 | +0.17 | -0.24 | +1.19 |
| ff, spacing error (ps) | 0.84/0.15, 1.26/0.15 (these sizes) | +0.66 | -3.17 | +0.68 | -0.23 | +1.80 |
| ff, spacing error (ps) | 3.36/0.15, 5.04/0.15 | +1.25 | -2.74 | +0.64 | -0.72 | +1.08 |
| ff, spacing error (ps) | 2.52/0.15, 3.78/0.15 | +1.33 | -3.19 | +0.32 | -0.54 | +1.55 |
| ff, spacing error (ps) | 0.84/0.3, 1.26/0.3 | +1.11 | -4.04 | +0.38 | +0.01 | +2.03 |
| ff, duty error (%) | these sizes | 0.43 | 0.44 | 0.40 | 0.48 | 0.48 |
| ff, duty error (%) | 3.36/0.15, 5.04/0.15 | 0.46 | 0.48 | 0.46 | 0.52 | 0.52 |
| ff, duty error (%) | 2.52/0.15, 3.78/0.15 | 0.46 | 0.48 | 0.45 | 0.51 | 0.53 |
| ff, duty error (%) | 0.84/0.3, 1.26/0.3 | 0.42 | 0.44 | 0.39 | 0.47 | 0.48 |
| ff, quadrature error (deg) | these sizes | 0.25 | 0.47 | 0.14 | 0.28 | 0.32 |
| ff, quadrature error (deg) | 3.36/0.15, 5.04/0.15 | 0.19 | 0.37 | 0.33 | 0.37 | 0.33 |
| ff, quadrature error (deg) | 2.52/0.15, 3.78/0.15 | 0.18 | 0.47 | 0.19 | 0.33 | 0.32 |
| ff, quadrature error (deg) | 0.84/0.3, 1.26/0.3 | 0.29 | 0.55 | 0.12 | 0.25 | 0.32 |

The run at 21:20 repeats the run at 17:11 within 0.1 ps. Four times the width brought seed 2 to -4.02 ps at ss and -2.74 ps at ff, and three times the width to -4.06 and -3.19 ps. Neither came under 3 ps at ss, where the taps alone give -4.68 ps. Both moved seed 1 at ss from +1.42 to +3.04 and +2.66 ps, raised the largest quadrature error at ss from 0.51 to 0.55 or 0.56 degrees and the largest duty error at ff from 0.48 to 0.52 or 0.53%. The split shows why. At four times the width the gates' own part fell in three of the five samples at ss (seed 1 from -1.28 to -0.28 ps), but the part of D0 - D180 that the buffer crossings do not predict grew in every sample at ss, from at most 0.56 to at most 0.92 ps. The heavier load slows the buffer edges, so most likely more of the buffers' mismatch reaches the averages through the shape of each edge. Twice the length made seed 2 itself worse (-5.20 ps at ss, -4.04 ps at ff), because its gates' own part changed sign and now adds to the taps' error. Every variant makes at least one sample worse, so the gates keep their sizes. With ideal buffers and gates seed 2 would still read about -4.7 ps at ss, so it needs better matched tap inverters in qdiv, whose NMOS switch on the slow clock edge. Wider tap inverters would load the clocks further.

A sample of these runs took 50 to 65 s at ss and 63 to 87 s at ff, on one thread each.

#### Load and power

By their gate area, tapK adds about 13 fF to p2 and tapKb about 16 fF to each clock, whose load is 200 fF. Each tap now drives about 20 fF of buffer gate, which is what the divider's benches already put on it. The run `signoff sim signoff/pll.toml qdiv --corner tt` of 21 December at 17:05, on the drawn divider before its re-centring and with a 3.5 um tapK PMOS, gave 8.25 mW for qdiv against 8.13 mW with the minimum taps (Quadrature divider layout), so the taps add about 0.1 mW to a divider that was already above its 8.0 mW budget. The monitor's own figures with the wider buffers are under Monitor results.

## Ladder

### Structure

The ladder has two R-2R strings of res_high_po, one for vrefp at code k and one for vrefn driven with the inverted code, which is tap 511 - k. In each string, code bit i drives a 2R leg into node i, R joins adjacent nodes, 2R terminates node 0 to vss, and node 8 is the output. The string alone gives k/512 of vdd behind R. Two resistors of 2R/3 from the output to vdd and to vss scale that by 1/4 about vdd/2, so the tap spans 0.375 to 0.625 vdd and vrefp - vrefn runs from -0.25 vdd to +0.25 vdd in 512 steps. One step is 1.76 mV differential at 1.8 V (0.88 mV on each output), which is 0.049% of a duty or 0.61 ps in the T/2 equations.

Each bit has two inverters, the first for the vrefn leg and the second for the vrefp leg, so both legs take their levels from the ladder's own supply. The strings carry no switch in series, so a code change never opens them and the settling is set by the poly's own capacitance.

| Device | Size | Reason |
|---|---|---|
| R | 150 kohm, 0.69 x 316.41 um | 37 kohm at the tap for about 50 uW |
| 2R termination | 300 kohm, 0.69 x 633.94 um | twice R |
| 2R leg | 0.69 x 633.09 um | twice R less the driver's 400 ohm |
| window resistors | 100 kohm, 0.69 x 210.57 um | 2R/3 to each rail |
| leg drivers | 2/0.15 NMOS, 8/0.15 PMOS | 390 and 405 ohm at tt, so the rest that moves with the corner shifts the mid-scale step by a few hundredths of a step |

Every resistor is a single res_high_po instance. Its head has no temperature coefficient, and the head is 409 ohm of each instance, so a 2R leg drifts against two R by about 0.01% at 125 C, which is negligible. With the kit's mismatch coefficient a 2R leg varies by about 0.1%, which gives an estimated sigma near 0.5 step for the mid-scale step of the two strings together, so a non-monotonic mid-scale step remains possible on a real die, as before.

### Source impedance

A tap's source impedance is R/4, the string's R in parallel with the two window resistors, which is 37.4 kohm at tt, 44.5 kohm at ss and 31.5 kohm at ff, measured with a 1 uA probe at mid code. Into the comparator's 60 fF and 20 fF of switch this is a time constant near 3 ns at tt. A code change moves every node of the string, which settles more slowly, as the results show. Change the code at the falling clk edge and allow the settling times below before a decision that has to hold.

### Ladder results

Bench benches/ladder.sp, schematic. The code comes from kit buf_2 cells fed with 100 ps edges, and each output carries 60 fF of MIM and 20 fF for the comparator's switch. Every one of the 512 codes is an operating point, the source impedance comes from a 1 uA probe at code 256, and the steps are 220 ns transients at 20 ps steps. A step is in units of the mean step from code 0 to 511, and a settling time is the last instant at which vrefp - vrefn is more than 0.1 step from its final value, counted from the code change.

| Figure | tt | ss | ff |
|---|---|---|---|
| Step, differential (mV) | 1.758 | 1.670 | 1.846 |
| Span vrefp - vrefn at code 511 (% of vdd) | 24.95 | 24.95 | 24.96 |
| Smallest step over all codes (steps) | 1.000 | 0.953 | 0.999 |
| Largest step over all codes (steps) | 1.001 | 1.001 | 1.033 |
| Step 255 to 256 (steps) | 1.000 | 0.953 | 1.033 |
| Largest deviation from the straight line (steps) | 0.0003 | 0.023 | 0.016 |
| Common mode at code 256, from vdd/2 (mV) | -0.44 | -0.39 | -0.48 |
| Source impedance at code 256 (kohm) | 37.4 | 44.5 | 31.5 |
| Power at code 256 (uW) | 50.5 | 38.5 | 66.2 |
| Largest power over all codes (uW) | 79.2 | 60.3 | 103.7 |
| Settling 255 to 256 (ns) | 96 | 137 | 65 |
| Settling 0 to 511 (ns) | 97 | 138 | 66 |
| Settling 271 to 272 (ns) | 84 | 120 | 57 |
| Settling 264 to 265 (ns) | 66 | 94 | 45 |
| Run time, one thread (s) | 19 | 19 | 35 |

The ladder is monotonic over all 512 codes at every corner, and its worst step is the mid-scale step at ss (0.953). Settling is more than 2.5 times faster than in the earlier segmented ladder, whose mid-scale step took 255 ns at tt. The power is above the 0.05 mW of the plan's table, because the lower tap impedance needs a lower R.

## Run time in the loop deck

The loop deck's run time follows the number of its devices and equations, not their activity. A 100 ns run with the monitor's buffer inputs tied to vss took 75.8 s against 74.6 s with live taps, both with the rest of the deck unchanged (a side-by-side pair outside the benches, not kept). Each sky130 transistor brings about five inner nodes, so the transistor count sets both the device load and the matrix.

Bench benches/deck_profile.py (`make profile`) takes the preset level, band and reference timing as the loop bench does and then runs 200 ns of two decks side by side, one thread each, at tt. The whole deck is the loop bench's deck with every block, and the core is the deck of benches/loop_core.py without the monitor, ladder and comparator.

| Run | Deck | Transistors | Equations | Time points | Iterations | CPU time (s) | Added to the core |
|---|---|---|---|---|---|---|---|
| earlier monitor and ladder | whole | 732 | 4,574 | 16,139 | 61,950 | 201.9 | 164% |
| earlier monitor and ladder | core | 404 | 2,432 | 16,139 | 61,946 | 76.5 | |
| this design, first run | whole | 582 | 3,487 | 16,139 | 62,317 | 147.3 | 90% |
| this design, first run | core | 404 | 2,432 | 16,139 | 61,949 | 77.6 | |
| this design, second run | whole | 582 | 3,487 | 16,139 | 62,317 | 202.7 | 82% |
| this design, second run | core | 404 | 2,432 | 16,139 | 61,949 | 111.3 | |

Measured against the core of the same run, the whole deck fell from 2.64 times the core's time to 1.82 to 1.90 times. Scaled by that ratio, the 2,939 s that 3 us of the loop took at tt would become about 2,100 s against the 1,500 s of the row loop_runtime, so the row stays missed (an estimate from the 200 ns runs, not a run of 3 us). The target of at most 25% over the core is out of reach with these blocks' function. The comparator's 50 transistors alone added 9% in a side-by-side run in which resistor dividers stood in for the monitor and ladder (not kept), and the monitor and ladder still hold 128 transistors and about 800 of the deck's equations. The absolute times vary by up to 40% from one pair to the next with the machine's load (77.6 s and 111.3 s for the same core), which is why both decks always run side by side and only their ratio is compared.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Transmission-gate selectors and ladder switches nearly open at mid supply (142 kohm for 2 um devices at 0.9 V, ss and -40 C) | Vtn + Vtp with body effect exceeds 1.71 V at the cold slow corner | Native 03v3 NMOS at L = 0.5 um, which conducts across the window at every corner |
| A native switch at L = 0.5 um leaks 0.6 nA per 10 um at 125 C (7.5 nA at ff and 125 C) | The shortest length bin has strong drain-induced barrier lowering | The selectors carry no DC current, so the leak moves an average by well under 1 uV. The R-2R ladder has no switch in its strings. |
| A mid-scale code change of the segmented ladder dragged the fine segment from 0.89 V to 0.53 V for 0.3 ns and the output took 500 ns to recover | Every code line switched its cell's closing switch after the opening one, so the string opened | Make-before-break line drivers, then the R-2R ladder, whose strings hold no switch |
| The segmented ladder took 480 ns to settle a mid-scale step | Wide arm switches (20 um) and a 511 kohm string gave a slow string mode near 65 ns | 8 um switches and a 254 kohm string, then the R-2R ladder at 96 ns |
| The first monitor bench read every duty 2% away from its reference | The reference was the tap's own crossing, which the inv_2 rise and fall delays move by 50 ps | The reference is the inverter input, which is what the differential reading measures |
| The loop deck took 2.6 times the core's time (201.9 s against 76.5 s for 200 ns) | 278 transistors and 202 resistors in two blocks that sit still during lock, and about 2,100 equations | R-2R ladder with two inverters a bit, single XOR and XNOR gates, trees that share their select lines, 128 transistors in all |
| The R-2R mid-scale step was 0.887 at ss and 1.039 at ff | 1/0.15 and 4/0.15 leg drivers (820 ohm) moved by about 30% with the corner, which changes each leg against 2R | 2/0.15 and 8/0.15 drivers (400 ohm) and legs shortened by 400 ohm |
| XOR and XNOR averages added to 87 mV less than vdd, and the rise of 90 after 0 read 3.7 ps late | Minimum transmission gates lost about 45 mV under the averager current | 0.84 um NMOS and 1.26 um PMOS in the gates and 0.84/1.68 buffers |
| With one second section behind each tree, a pair change was still 0.47 mV off after 2 us | The shared R2 and C2 had to charge from the old pair's average to the new one | A second section on every channel again, with the trees behind C2 |
| With mon_en low an XOR output still moved by 77 mV in the 50 ns after 0.1 us of rest | The footer node floated, so each buffer's NMOS shared charge with it as its input rose | A PMOS parks the footer node at vdd while mon_en is low, and the bench checks the rest state from an operating point with mon_en low |
| With the divider's mismatch, duty readings were up to 0.85% and the 0/180 spacing up to 39 ps off the clock edges (five samples at ss and ff, schematic) | qdiv's minimum tap inverters (0.42 um NMOS) moved a tap edge by up to 50 ps, and the 0.84/1.68 um buffers spread the tap delays by up to 9 ps | 3 um NMOS and 3.5 or 6 um PMOS in the tap inverters, 3.36/6.72 um buffers |
| With wide taps every duty reading sat 0.30% high at ss and 0.67% high at ff | half of the divider's last inverter's rise and fall difference stays in the reading, and the minimum taps had partly hidden it | tapK's PMOS narrowed to 4.5 um, which centres the offset of the drawn divider between the corners; 0.19 to 0.48% remains on the re-centred drawn divider, and the row stays missed (attempts under Duty reading) |
| Seed 2 read the spacing 4.1 ps off at ss (schematic) | mismatch in the XOR gates of pairs 90-180 and 180-270, about 0.18% on each average | not fixed, see the next row |
| Seed 2 read the spacing 4.43 ps off at ss and 3.17 ps off at ff on the extracted divider (study run of 21 December at 21:20) | its tap edges alone predict -4.68 and -2.92 ps, because a threshold offset in qdiv's 3 um tap NMOS costs several ps on the slow clock edge, and its XOR gates add only about +0.4 ps | not fixed in the monitor. XOR gates three and four times wider or twice as long were tried, and each made at least one sample worse (Spacing reading). The fix lies in qdiv's tap inverters |
| The loop deck's operating point failed at ff with mon_en low unless every node had a 10 Gohm shunt, and that shunt moved the oscillator 3% fast (1.648 against 1.600 GHz at tt in the probe), so the loops of 21 December from 09:04 did not lock at any corner | With the footer parked at vdd, a buffer whose input was high had both devices off, so its output, the XOR gates and the averagers behind it floated at rest. Newton's method, gmin stepping and source stepping then failed at ff | A minimum PMOS on each buffer output, on only while mon_en is low, holds it at vdd. The loop deck's operating point at ff then converges without the shunt (a scratch probe deck at ff, not one of the benches), and the shunt is gone from the loop deck |

## Not run

The ladder has not been run with mismatch, and the monitor only in the divider deck described under Taps under mismatch, without the comparator. Neither has been run at the specification's crossings (ss at -40 C, ff at 125 C and 1.71 V), with the comparator's switched sampling capacitors, or, except for that deck, with the quadrature divider's own taps. The monitor's wire loads are estimates and were not extracted. The loop bench itself (3 us at each corner) was not run with these blocks, so its lock figures and run time are not measured here.
