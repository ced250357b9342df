# Dividers

Two cells divide the 1.6 GHz tank swing down to the four 400 MHz phases. cml_div2 halves the tank frequency with two CML latches in a loop and hands an 800 MHz CML pair to qdiv. qdiv halves it again with a master-slave CML latch pair, which gives I and Q a quarter period apart, and turns each of the four phases into a CMOS clock through a converter, an edge-trim stage and an output buffer. It also gives ck400 to the feedback divider and a tap pair of every phase to the monitor.

Every figure in this note comes from schematic simulations with the kit's models, the cells' own cw_ wire loads and junction areas, and no mismatch sample has been run. qdiv is now drawn (see the note Quadrature divider layout), and its schematic has lost its cw_ wire loads, because the extraction gives the wiring. The qdiv figures below were taken before that, with the estimated loads. The drawn qdiv has a larger converter tail, larger inverters ahead of the trim stage and fewer fixed units than this note gives, because its wiring moved the duty. The note Quadrature divider layout lists them with their reasons.

| Cell | Transistors | Budget | Power at tt | Budget |
|---|---|---|---|---|
| cml_div2 | 15 | 20 | 2.43 mW | 3.5 mW |
| qdiv | 215 | 220 | 6.96 mW | 8.0 mW |

Each DAC switch of qdiv is one kit device with m equal to its bit weight, so the 215 are simulator devices. The drawn block holds 504 unit switches in their place, one under every DAC unit, and the LVS merges them back into the schematic's devices. Power includes each cell's own 50 uA reference and, for qdiv, the four 200 fF loads.

## cml_div2

The input is AC-coupled. The tank sits near vdd/2, and a clock pair stacked under the data pair and over a tail needs its gates near 1.1 V or more, because the NMOS threshold is about 0.7 V. Each input goes through a 100 fF MIM capacitor (7 x 7 um) onto a clock node of about 20 fF that is held at 0.65 vdd through 20 kohm of res_high_po, so 0.84 of the tank swing reaches the clock gates. The bias divider draws 50 uA. The high-pass corner is near 65 MHz. The small-signal input capacitance at 1.6 GHz is 16.8 fF a side with 32.7 kohm in parallel (a scratch AC run of the cell alone at tt with both inputs at 0.9 V, not one of the benches below), which is what the tank sees. That is about 0.1% of the tank's capacitance.

Each latch has a tail of 12 x 50 uA = 0.6 mA (48/0.5 um against the 4/0.5 um diode at ibias). The clock, data and hold pairs are low-Vt devices, because with regular devices the three-high stack starved at ss and the divider stopped (see the failures below). The loads are res_high_po of w = 0.69 um and l = 2 um, about 1.06 kohm of body and 0.41 kohm of head, so 1.47 kohm x 0.6 mA would give 0.9 V, and bench div2 measures 0.91 to 0.95 V peak-to-peak at tt. The 10 um hold pairs add an estimated 15 fF to each output, which puts the time constant near 70 ps against a half period of 312 ps at 1.6 GHz.

### Sensitivity

The clock pairs are 8 um and the hold pairs 10 um, wider than the 6 um data pairs. A small clock steers the tails only partly, so during the hold phase part of the tail still flows through the transparent pair. With a weak hold the two latches then run as a two-stage ring, and its own oscillation wins over the input. With the clock balanced, the ring runs at 3.9 GHz at ss with the old 3 um clock and hold pairs and at 2.1 GHz with the present sizes (scratch runs with 21 fF on the outputs). The wide clock pair steers the tail on a smaller swing, and the strong hold keeps each latch where it was through the hold phase.

The sensitivity is the smallest peak differential input at 1.6 GHz at which the cell still divides, from bench div2_sense. The source has 130 ohm a side, qdiv is the load, and both cells take their 50 uA through res_high_po from their rail, so the bias falls at ss as the bias block's does. A search by halving from 0.64 V takes seven runs. A run divides when 16 output periods after 10 ns span 32 input periods within 0.1%, which rejects a free-running or slipping divider.

| Figure | tt | ss | ff |
|---|---|---|---|
| sense_v (V) | 0.12 | 0.13 | 0.13 |
| smallest oscillator swing, bench vco (V) | 1.02 | 0.49 | 1.52 |
| two thirds of that swing (V) | 0.68 | 0.33 | 1.01 |

Scratch sweeps of the cell with a 21 fF stand-in load, 1.35 to 1.9 GHz and 0.1 to 2.0 V, divided at every frequency from 0.16 V up at ss, tt and ff (tried up to 2.0 V at ss and ff, and to 0.2 V at tt). With the old sizes bench div2_sense gives 0.47 V at ss.

## qdiv

### Latch pair

The master latch is transparent while ckp is high and inverts. The slave is transparent while ckn is high and follows the master, so Q lags I by half an 800 MHz period, a quarter of the output period, and clk90 rises a quarter period after clk0. The clock is AC-coupled from cml_div2 (135 fF onto vck at 0.65 vdd through 20 kohm), because cml_div2's output sits high (about 1.4 V) and would leave a clock pair no room under the data pair. Each latch has a tail of 10 x 50 uA = 0.5 mA and loads of 1.28 kohm (w = 0.69, l = 1.6), for a swing of 0.64 V. The clock pair is 8 um, so that it switches fully on 0.5 V differential.

### Converters

Each latch output is AC-coupled again (54 fF onto vbc at 0.56 vdd through about 65 kohm of res_xhigh_po, 3.5 ns) into a five-transistor amplifier. Its pair (2 um low-Vt) steers a 100 uA tail into a 1 um PMOS mirror, and an inverter (1/2 um) restores the edge. With the input near 1 V, the pair's common source stays below 0.4 V (0.05 to 0.36 V at tt), so the output swings from 0.06 V to vdd, well through the inverter's threshold. Phases 0 and 180 share the coupled I pair with their inputs swapped, and phases 90 and 270 the Q pair. The 0/180 spacing is therefore set by symmetry, and stays under 0.05 ps at every corner.

ck400 is taken from phase 0's converter through a small inverter (0.42/0.84 um). Phases 90, 180 and 270 carry the same inverter with a 17 fF MIM capacitor on its output in place of the TSPC input and its route.

### Edge trim

Each phase has two trim nodes, x and y. Both fall at a constant current from a 27/0.5 um (x) or 30/0.5 um (y) source on vbt, the gate of a 1/0.5 um diode fed with a 50 uA copy of ibias. That is 1.35 and 1.5 mA. A unit capacitor therefore adds C V / I to the edge whatever the corner's drive. Because ibias is a fixed share of vdd across a res_high_po resistor, I follows vdd over R, and the step moves with R times C (the resistor and MIM corners together) rather than with the MIM alone.

| Node | Falls when | Moves | DAC |
|---|---|---|---|
| x | w rises | the rising edge of clk | trK |
| y | w falls (wb rises) | the falling edge of clk | tfK |

Both trim nodes have slow falling edges, where the architecture (Quadrature Sampling Clock PLL, section Blocks) puts the rising-edge DAC on a node with a slow rising edge. A starved PMOS for the rising node would need about 70 um to carry 1.3 mA, and two NMOS sources from one bias track each other over the corners, which keeps the duty at mid code steady. A NOR of wb and x gives a, which rises when x falls and resets as soon as wb rises. An AOI gives bb = not (a or (y and wb)). The y term is enabled by wb alone, so the recharge of y during the rising edge never reaches the output, and the falling edge waits for y. Three inverters (1/2, 2.5/5, 6/12 um) then drive the 200 fF load.

The DAC unit is a 1 x 1 um cap_mim_m3_1, the smallest the rules allow. It is 2.65 fF at tt, 3.46 fF at cap high and 1.98 fF at cap low, a ratio of 1.75 that the step must absorb. With the NOR's trip near 0.8 V, x falls about 1 V to trip, so one unit costs 2.65 fF x 1 V / 1.35 mA, about 2 ps, and measures 1.72 ps at tt. Each unit has a 0.42 um switch to vss, so the switch RC is the same for every bit.

The fixed capacitors set the 48%. The fall path passes the wb inverter where the rise path passes the NOR, and the AOI's pull-up is slower than its pull-down, so with 8 fixed units on each node an early version came out at 50.6%. 32 fixed units on x against 24 on y delay the rising edge by 8 units more (and x's source is 10% weaker), which brings the high time to 48.0% at tt. One unit moves the duty by about 0.06% at tt. The 24 units on y keep y falling after a at code 0, or else the lowest fall codes would follow a and do nothing.

### Monitor taps

Every phase has two tap inverters. The one from p2, the buffer node before the last inverter, gives tapK (3 um NMOS, 4.5 um PMOS), and the one from clkK gives tapKb (3 um NMOS, 6 um PMOS). Both see the same pair of edges from opposite sides, so their own rise and fall difference cancels in the monitor's differential reading. What remains is half of the last buffer inverter's own asymmetry, which is larger at ff than at ss. The first design used minimum inverters (0.42/0.84 um), whose edges moved by up to 50 ps with mismatch. The sizes and the readings of five mismatch samples are in the monitor note (Duty and phase monitor, window ladder, section Taps under mismatch). Note that the two taps are complements but not aligned in time: tapK follows p2 and tapKb follows clkK, so tapK switches about 100 ps ahead of tapKb at ss. Each tap is assumed to drive 20 fF, the monitor's buffer, and the benches load it so. The results below were run with the minimum inverters.

## Results

All at mid code (32) on every DAC, cml_div2 driving qdiv from a 1.2 V peak-to-peak differential sine at 1.6 GHz through 130 ohm a side, the TSPC divide-by-8 on ck400, 200 fF on each clock and 20 fF on each tap. Bench qdiv, schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty0_pct | 47.98 | 49.17 | 47.31 |
| duty180_pct | 47.98 | 49.16 | 47.31 |
| spacing_err_ps | 0.01 | -0.03 | 0.05 |
| gap_ps | 50.6 | 20.8 | 67.1 |
| quad_err_deg | 0.002 | 0.012 | 0.008 |
| ck400_mhz | 400.00 | 400.01 | 400.00 |
| power_mw (qdiv) | 6.96 | 6.70 | 7.22 |

These figures come from the cml_div2 with 8 um clock and 10 um hold pairs. Against the old sizes the gap grew by 0.4 to 1.5 ps, and the spacing and quadrature errors moved by no more than 0.01 ps and 0.001 degree. The duty moves by 1.9% between ss and ff before trim, which is 46 ps. The falling DAC spans 65 ps below mid code at ss and 38 ps above it at ff, so both ends can be trimmed to 48.0%. The gap at ss is below 25 ps only before trim.

Phase 0's DACs, bench qdiv_dac, schematic. Each DAC is swept with the other at 32, and the edge is taken against ck400's edge of the same cycle.

| Figure | tt | ss | ff |
|---|---|---|---|
| dac_step_rise_ps | 1.72 | 2.14 | 1.25 |
| dac_span_rise_ps | 53.0 | 58.1 | 37.1 |
| dac_step_fall_ps | 1.69 | 2.25 | 1.27 |
| dac_span_fall_ps | 51.8 | 64.8 | 38.1 |
| rise_from_fall_ps | 0.96 | 1.50 | 0.61 |
| fall_from_rise_ps | 0.06 | 0.12 | 0.08 |

The step is the largest of the 31 to 32 step, the 32 to 33 step and the mean step from 0 to 63. The span is the smaller of the two halves. rise_from_fall_ps is how far the rising edge moves when the falling DAC goes from 32 to 0 or 63, and fall_from_rise_ps the converse. Both stay well under one step, so trimming the falling edges after the rising edges leaves the rising edges in place.

cml_div2 over the oscillator's range, bench div2, schematic, with qdiv as its load:

| Figure | tt | ss | ff |
|---|---|---|---|
| div2_ratio_min | 1.99993 | 1.99989 | 1.99998 |
| div2_ratio_max | 1.99996 | 1.99992 | 1.99999 |
| div2_swing_min_v | 0.91 | 0.93 | 0.84 |
| div2_power_mw | 2.43 | 2.16 | 2.63 |

The ratio is input cycles per output cycle over eight output cycles from 10 ns, in five runs: 1.47 and 1.73 GHz with 1.0 and 1.6 V peak-to-peak a side, and 1.6 GHz with 1.2 V. It misses 2 by under 1.1e-4 because the couplings are still settling at 10 ns. The swing is the peak-to-peak of one output, and the power is taken at 1.6 GHz. The 8 um clock pairs leave the tails more headroom than the 3 um pairs did, so the tails carry more of their current, and the swing and power are higher than with the old sizes (0.69 to 0.77 V, 1.73 to 2.53 mW).

## Testbenches

| Bench | Deck | Simulated | Run time, one thread |
|---|---|---|---|
| qdiv | benches/qdiv.sp | 55 ns at 3 ps | 40 s |
| qdiv_dac | benches/qdiv_dac.sp | 9 x 34 ns at 3 ps | 4.5 to 5 min |
| div2 | benches/div2.sp | 5 x 24 ns at 2.5 ps | 1.5 min |
| div2_sense | benches/div2_sense.sp | 7 x 32 ns at 2.5 ps | 3 min |

Every edge time is an ngspice measure at vdd/2, and every figure rests on measures that signoff checks for failure. The qdiv bench takes one cycle after 30 ns and picks each phase's first edge after clk0's rising edge, so the figures do not depend on which phase crosses first. The qdiv_dac bench takes each delay modulo 2.5 ns, which holds because the source runs at exactly 1.6 GHz. The dividers start slightly off balance through .ic, as noise would start them. The AC couplings need about 30 ns to settle at ss, which is why the qdiv bench measures after 30 ns.

To run a bench at one corner, list cml_div2, qdiv and tspc_div8 as cells in a scratch configuration that includes signoff/pll.limits.toml, and use `signoff sim CONFIG qdiv --corner tt`.

## Crossings

`make crossings` ran benches div2, div2_sense, qdiv and qdiv_dac once at each of the four crossings of the ranges, and bench vco drove cml_div2 from the transistor tank there (the table Block benches at the crossings, run of 21 December from 20:41, schematic cml_div2 and extracted qdiv). Every divider row holds at slow and cold, fast and hot at low supply, and ff with the passives high. At ss with the passives low qdiv stops dividing, which is described below. Note that the DAC step at ff with the passives high is 2.79 ps rising and 2.66 ps falling, close to the 3 ps that the specification allows at ss, because the MIM units are large and the trim current is small there.

### cml_div2 at slow and cold (review fault L9)

The data pair works in triode and leaves little across the clock pair at ss, and the review asked whether the cell still divides at slow and cold. It does, so no change was made. The headroom figures below come from scratch runs of bench div2's deck at 1.6 GHz with 1.2 V peak-to-peak a side, outside the benches. The clock pair's drain-source voltage is taken on the side that carries the tail.

| Figure | tt | ss | slow_cold |
|---|---|---|---|
| div2_ratio_min, bench div2 | 1.99993 | 1.99989 | 1.99992 |
| sense_v, bench div2_sense (V) | 0.12 | 0.13 | 0.09 |
| runs without division, bench vco (of 80) | 0 | 0 | 0 |
| tail drain, mean (V) | 0.46 | 0.31 | 0.36 |
| clock pair drain-source while on, mean and least (V) | 0.25, 0.13 | 0.22, 0.14 | 0.24, 0.11 |

The tt and ss ratios and sensitivities are those of the Results above. At -40 C the thresholds rise, but the loads and the tail hold the output common mode near where it is at ss, so the stack keeps about the same room. The sensitivity is better than at ss, probably because the devices are faster in the cold.

### qdiv at ss with the passives low

At ss devices with res_high_po and the MIM both low (1.71 V, 125 C), benches qdiv and qdiv_dac see no edge on clk0 or ck400 after 25 ns. cml_div2 still divides there (bench div2 gives 1.99997, and its output swings 1.46 V peak-to-peak differential in qdiv_dac's deck), and 0.88 V peak-to-peak of differential clock reaches qdiv's clock pair. qdiv's latches, however, sit balanced, with ip and im both at 1.456 V and 4.8 mV of ripple between them. This is the DC loop of the early qdiv failure at ss, now brought on by the hold pairs. They are 3 um and give the latch a loop gain near 3 with its 1.28 kohm loads. Low res_high_po takes about 15% off the loads, and the hold pairs have their least gm at ss and 125 C, so the latch no longer keeps its state through the hold phase.

The bench's fixed 50 uA is not the cause. With both cells biased through 20.5 um of res_high_po from their rails, as bench div2_sense does, so that the current rises as the resistors fall, the latches stay balanced as well (4.4 mV of ripple). Bench bias gives each divider 52.4 uA at this crossing, so the product's current lies on that side of 50 uA.

Widening the hold pairs to 4.5 um (three 1.5 um fingers a side in place of two) in a scratch copy of the extracted netlist makes qdiv divide at that crossing. It also leaves the nominal corners almost where they were. These are scratch runs of bench qdiv's deck, outside the benches, and no other bench was rerun.

| Figure, bench qdiv's deck | tt, 3 um | tt, 4.5 um | ss, 3 um | ss, 4.5 um | ff, 3 um | ff, 4.5 um | ss passives low, 4.5 um |
|---|---|---|---|---|---|---|---|
| ck400_mhz | 400.01 | 400.01 | 400.075 | 400.071 | 400.00 | 400.00 | 400.02 |
| duty0_pct | 47.78 | 47.80 | 48.66 | 48.62 | 47.89 | 47.92 | 50.10 |
| gap_ps | 51.6 | 51.0 | 31.3 | 32.3 | 48.3 | 47.4 | -6.9 |
| quad_err_deg | 0.23 | 0.25 | 0.23 | 0.17 | 0.29 | 0.30 | 0.28 |

The change was not made, because qdiv is drawn. The hold rows of layout/qdiv.py (ABBA, two fingers a side) would have to grow, and the drawn block must then pass its DRC, LVS and extraction in signoff/qdiv.toml, and the trim bench must be rerun. Note that at this crossing the untrimmed duty is 50.1% and phases 0 and 180 overlap by 6.9 ps, so the trim must pull the falling edges in by about 52 ps there. The falling DAC spans 65 ps below mid code at ss with the MIM high, and its units are 43% smaller with the MIM low, so the trim may not reach 48% at this crossing even with the wider hold pairs. The trim was not simulated there. signoff/pending lists the case as crossing_qdiv_passives_low.

## Design failures

- With the input DC-coupled from the tank at 0.9 V, cml_div2's tails sat at 0.05 to 0.15 V and the divider did not toggle. The clock pair over a tail has no room below 1.1 V with a 0.7 V threshold. The input is now AC-coupled onto 0.65 vdd.
- With regular-Vt latch devices cml_div2 settled to a balanced, non-toggling state at ss, because the data pair, clock pair and tail did not fit under the output common mode. Low-Vt clock, data and hold pairs and a 48 um tail fixed it.
- qdiv's latches stayed balanced at ss and ff while they divided at tt. A 3 um clock pair on about 0.57 V peak-to-peak a side of coupled clock never switched fully, so both latches were partly transparent and the loop settled as a DC feedback loop. The clock pair went to 8 um, the coupling capacitors to 135 fF and cml_div2's loads from 1.1 to 1.47 kohm.
- cml_div2 did not divide in 57 of the oscillator bench's 80 runs at ss, where the tank swing fell to 0.40 V peak differential and the cell needed about 0.6 V there (0.47 V in bench div2_sense, with qdiv as its load). With 3 um clock and hold pairs a partly steered clock let the latches run as a ring near 4 GHz. Clock pairs of 8 um, hold pairs of 10 um and 100 fF couplings brought the sensitivity to 0.13 V at ss, and the oscillator's tail was raised as well.
- At ss with res_high_po and the MIM low, qdiv's latches sat balanced and qdiv did not divide (table Block benches at the crossings). The 3 um hold pairs lose their loop gain with the low loads and the weak devices at 125 C. Hold pairs of 4.5 um restore division in a scratch run of the extracted netlist. Not yet drawn.
- The first trim stage gated y through a second NOR after an inverter of a. The fall path then held two more inverters than the rise path, and the high time came out at 52.3% with no fixed capacitors. Driving y from wb and gating it in an AOI evens the paths.
- The fall DAC's upper half was short (32 ps at tt against 44 ps below mid code), because y's 3 um pull-up could not recharge the DAC within the half period and y started each fall below vdd. It is 6 um now, as is x's.
- Phase 0 came out 2 ps early against the others, because only its ck400 inverter drove a load. The other phases got matching dummy capacitors.
- With a 0.5/0.5 um trim diode the sources ran with about 0.8 V of overdrive at ss, which probably took them out of saturation near the trip, and the step moved by a factor of 2.05 between ss and ff and the ff span was 28 ps. A 1/0.5 um diode with 27 and 30 um sources brought the ratio to 1.7 to 1.8 and the ff spans to 37 and 38 ps.

## Not run yet

No mismatch samples have been run on these benches. The crossings are under Crossings above. cml_div2 is driven by the transistor oscillator only in the oscillator's bench (see the oscillator note), where its load is a stand-in for qdiv. qdiv_dac was not rerun after the cml_div2 change. The trim bench of the specification, with the monitor and the trim logic, does not exist yet.

Every bench except div2_sense feeds both cells a fixed 50 uA. The bias block's current follows vdd over a res_high_po resistor, so it will be lower at ss (res high) and higher at ff. The trim step scales with the inverse of that current, which widens the ss to ff ratio beyond the 1.7 to 1.8 measured here. The ss step (2.25 ps) leaves 33% before the 3 ps limit and the ff spans (37 and 38 ps) leave 6 to 9%, so the ff span is the one to watch once the bench runs from the bias block.
