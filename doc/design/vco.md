# Oscillator

The oscillator is an NMOS/PMOS cross-coupled LC core on a 2.4 nH differential coil, with a tail source mirrored from the input current through a low-pass filter, a fixed MIM capacitor, a 4-bit binary MIM bank and two groups of cap_var_lvt varactors on vtune. Both varactor groups sit behind coupling capacitors, and their gates are biased from two levels, vlow and vhigh, that a small stack inside the cell builds above vss from a copy of the filtered tail bias. The off plates of the bank sit at vlow as well. Neither the varactors nor the bank therefore see vdd, which keeps the frequency off the supply and keeps every thin-oxide device within the kit's rating. The tank nodes are the outputs (outp, outn) and drive cml_div2 directly. Frequency rises with vtune, and the band code counts the unit capacitors switched in, so code 0 is the fastest band. The cell has 29 MOSFET instances and no m=, against a budget of 30.

| Port | Direction | Description |
|---|---|---|
| outp, outn | out | tank nodes, coil between them |
| vtune | in | control, the varactors' n-wells |
| band0 .. band3 | in | band code, CMOS levels, bit 0 first |
| ibias_in | in | 50 uA sourced into a diode-connected NMOS |
| vdd, vss | supply | 1.8 V and ground |

## Coil

The coil is a pi model in circuits/coil.sp, outside every cell, and the decks include it by path. It is 2.4 nH in series with 1.93 ohm between p and n, and each end has 200 fF of oxide capacitance in series with 786 ohm of substrate loss to vss. The series resistance carries the temperature coefficients of the kit's thick top metal (tc1 3.5e-3, tc2 -7.5e-7 around 30 C). An ngspice AC run of the coil alone, on its differential impedance at 1.6 GHz, gives these Q values.

| Temperature | -40 C | 27 C | 125 C |
|---|---|---|---|
| Q at 1.6 GHz | 14.0 | 11.0 | 8.5 |

## Tank

At 1.6 GHz, 2.4 nH resonates with 4.12 pF differential, and the coil alone gives a parallel resistance of Q times omega L, or 11 x 24.1 = 265 ohm. The band plan asks for 1.47 to 1.73 GHz at tt, which is 3.52 to 4.88 pF, a ratio of 1.385. Fifteen steps of about 0.9% and a varactor span of about 2.9 steps fill that ratio.

| Part | Sizing | Differential capacitance |
|---|---|---|
| fixed MIM | one 31.23 um plate between outp and outn | 1.97 pF |
| bank unit | two 9.35 um plates (180 fF each) in series through a 40 um switch | 73 fF step at tt (from the band step) |
| varactor group a | 32 fingers a side behind 1.2 pF, gates at vlow | |
| varactor group b | 34 fingers a side behind 1.2 pF, gates at vhigh | |
| varactor span over the window | both groups | about 0.21 pF, 2.88 band steps at tt |
| everything else | core transistors, coil shunt, divider input, wires | the remainder |

The fixed MIM is 0.8 pF smaller than the first design's 2.77 pF, because the wider pairs (below) add device capacitance and group a now sits behind a coupling capacitor.

### Varactors and their bias

The kit's varactor changes from about 4.3 to 22 fF a finger (5 x 0.5 um) over a gate-to-well voltage of 0 to 0.5 V. A single group gives a gain that changes by more than two to one over the window, so two groups are used whose C-V steps lie about 0.65 V apart. Group a has its gates at vlow (about 0.85 V) and group b at vhigh (about 1.5 V), each through 3.2 kohm behind a 1.2 pF MIM. The gain at the preset band is then within 6% of its centre value from 0.6 to 1.1 V at tt.

vlow and vhigh are the gate-source voltages of a 5.8 by 1 um NMOS diode and a 40 um low-threshold NMOS diode stacked above vss. A PMOS mirror of L = 2 feeds the stack with about 51 uA from a 26 uA copy taken from the filtered tail gate. The levels therefore follow temperature and process as a gate-source voltage does, and vdd only through the mirror's output conductance. Each level carries about 30 pF of NMOS gate capacitance, because the tank's common mode rises by about 0.25 V when oscillation starts and pushes charge through the coupling capacitors into the levels. With 0.45 pF in their place the levels rose by 50 mV and took over 80 ns to return.

| Operating point at rest, band 15 at 0.35 V (bench vco) | tt | ss | ff |
|---|---|---|---|
| vlow | 0.845 V | 0.814 V | 0.869 V |
| vhigh | 1.512 V | 1.439 V | 1.564 V |
| tank common mode | 0.908 V | 0.965 V | 0.929 V |

### Bank

A unit is two 9.35 um plates in series through a 40 um switch (19 ohm at tt, Q near 58). The band bit's inverter drives the plates through 40 kohm each. Its PMOS is low-threshold and runs from vlow in its own well, so an off unit's plates sit at vlow and an on unit's at 0 V. An off switch with its gate at 0 V then sees the plates' swing about mid supply and its junctions stay reverse biased. Each band line carries 1 pF of MIM to vss, because an on switch couples the tank's common-mode step onto its gate, which the band buffer holds only through its output resistance.

## Bias and swing

The tail is 69 times the 10 um diode (692 um at 1 um), so 50 uA gives 3.2 mA at rest and about 3.4 mA in oscillation at tt, where the tail's drain sits higher. Its gate is the filtered node described under Tail noise. The NMOS pair is low-threshold, 360 um at 0.18 um, and the PMOS pair is regular-threshold, 720 um at 0.18 um. The tank sits at 0.91 V at rest and 1.16 V in oscillation at tt. With the coil's 265 ohm, (4/pi) I R gives about 1.15 V peak differential, and the bench measures 1.07 to 1.24 V at tt.

The oscillator runs current-limited at tt and ss, so its swing follows the tail current and the tank's parallel resistance. Both fall at ss. The bias block's current is a fixed fraction of vdd across res_high_po, so ibias, and with it the tail, is about 21% lower at ss (1.71 V, res high). The coil's Q falls to 8.5 at 125 C, and the coil's parallel resistance falls with the square of frequency, so the slowest band at the bottom of the window has the smallest swing and the least start-up margin. The tail takes as much of the 6.5 mW budget at tt as the bias levels leave.

## Tail noise

Low-frequency noise of the tail current moves the frequency, because the swing follows the tail current and the average capacitance of the large cross-coupled pairs follows the swing. At the lock point at tt the bench gives -0.82 MHz per percent of ibias, about 22 MHz/mA of tail current. Removing the varactors or the pairs' junction areas from a scratch copy of the bench's deck changes it by less than 10%, while the first design's narrower pairs gave 0.31 MHz/% without varactors, so it comes mostly from the gate capacitance of the pairs that were widened for start-up margin. The input diode's flicker noise, the bias block's output noise and the tail's own flicker noise all reach the frequency this way.

The tail's gate is therefore fed from the input diode through 4 MOhm of res_high_po, and the tail's own 4 pF of gate capacitance sets a corner near 10 kHz. Its time constant is about 17 us, far longer than any start-up or bench run, so two switches short the resistor whenever the oscillator is not running.

| Device | Role | On while |
|---|---|---|
| xmbypass | PMOS short, gate on vhigh | vhigh is below about 0.42 V, after power-up or bias enable |
| xmshort | NMOS short, gate on rest | rest is high, while the oscillator is at rest |
| xmsense | discharges rest | the tail node is high, in oscillation or with the bias off |
| xmpull, xcrest | hold rest at vdd, also through a supply ramp | always |

The tail node sits between 0.23 and 0.31 V at rest and between 0.49 and 0.65 V on average in oscillation at every corner (scratch runs at tt, ss and ff in bands 0, 7 and 15). xmsense is sized so that it wins against xmpull at the oscillating mean and loses at rest, so an operating point with the tail node held at its mean, as the noise bench's .noise decks use, also has the short open. The rest short is needed because the tail's gate charge changes when the tail leaves triode and its drain rises by 0.4 V at the start of oscillation. With the gate isolated, that step lifts the gate by about 18 mV and the tail current by 0.6 mA for the filter's 17 us, which the first tt run with only xmbypass showed as 7.7 mW and a kicked swing 12% too large. With the rest short, the step drains into the input diode with a time constant near 12 ns, and xcrest keeps the short on for about 0.1 us at tt and ss and 0.35 us at ff. With the bias off the tail node floats near 1.5 V, so rest is low, and xmbypass alone shorts the filter when the bias comes on. A scratch run with the bias supply ramped in 20 ns after the supply had settled had the oscillator at full swing 60 ns after the ramp at tt and 110 ns at ss.

The varactor levels carry their own noise. A current step into vlow and vhigh in the oscillator bench's deck gives -15.8 and -26.7 MHz/V at the lock point at tt, so the stack's current moves the frequency about four times as much per ampere as the tail current. The stack's mirror now runs from the filtered tail gate at 26 uA with devices of L = 2, and vlow's diode is 5.8 by 1 um instead of 4 by 0.5 um. The levels stay within 11 mV of their previous values at every corner.

### Jitter

The noise bench (bench noise, an estimate from .noise and the impulse sensitivity through the loop model) gives these figures on the schematic. The run before the change is the same bench on the previous netlist at tt, and every run is one `signoff sim` on the same day.

| Source (ps, 10 kHz to 25 MHz) | tt before | tt | ss | ff |
|---|---|---|---|---|
| jitter_ps (rows jitter at most 1.5, jitter_stretch at most 1.2) | 3.196 | 0.402 | 0.438 | 0.426 |
| oscillator | 3.047 | 0.278 | 0.159 | 0.355 |
| of which the input diode | 3.025 | 0.063 | 0.016 | 0.085 |
| of which the tail source | 0.353 | 0.250 | 0.094 | 0.333 |
| bias block | 0.917 | 0.024 | 0.025 | 0.025 |
| pump | 0.171 | 0.164 | 0.235 | 0.130 |
| dividers | 0.170 | 0.166 | 0.219 | 0.121 |
| lock band, vtune | 7, 0.971 V | 6, 0.719 V | 4, 0.908 V | 8, 0.921 V |
| closed-loop bandwidth of the model | 2.25 MHz | 2.00 MHz | 2.26 MHz | 2.09 MHz |
| run time | 168 s | 233 s | 244 s | 234 s |

These runs left the tail filter's resistor and the varactor level stack out. The noise bench now counts them, and its tt run of 21 December gives 0.432 ps from the filter resistor and 0.133 ps from the level stack (Noise and jitter estimate, section Results). It has not been run again at ss and ff. The final estimate is in the datasheet, Characteristics.

In the bench's figure the oscillator meets its 0.30 ps share of the plan's budget (Quadrature Sampling Clock PLL, section Budgets) at tt and ss but not at ff, and the total stays below the plan's 0.6 ps at every corner. The tail source's own flicker noise is the largest part that the bench counts.

The bench cannot see two sources, because its tail deck takes everything behind the input port as the tail source's own noise and then leaves it out. Both were estimated once at tt outside the benches, from a .noise run of the cell fed by the bias block with the tank and tail held at the noise bench's levels, the level sensitivities above, the bench's tail sensitivity and the loop at the bench's lock point. The same run reproduces the bench's diode and bias shares within 2 fs.

| Estimate at tt outside the benches | Before | After |
|---|---|---|
| filter resistor and the two shorts | none | 0.39 ps |
| varactor levels | 0.59 ps | 0.17 ps |
| oscillator and the bias block through its tail, with the bench's parts | about 3.4 ps | about 0.52 ps |
| total with the bench's figure | about 3.4 ps | about 0.59 ps |

ngspice gives the body of res_xhigh_po no thermal noise, because the kit writes it as a voltage-dependent resistor. A 543 um res_xhigh_po of the same 4 MOhm showed 0.02 ps in place of 0.36 ps, so the filter uses res_high_po, whose noise the simulator models.

## Start-up

The small-signal start-up margin is the negative conductance of the cross-coupled pairs, the sum of their four gm over four, divided by the tank's loss at resonance. The loss is the pairs' negative conductance plus the real part of the admittance that the whole tank, pairs included, shows across outp and outn. The bench takes the gm from an operating point in band 15 at 0.35 V and the admittance from an AC run of the same deck, where the susceptance rises through zero. Band 15 at the bottom of the window at ss is the worst case, and the row vco_startup_margin requires at least 2 there and at every corner.

| Start-up margin, band 15 at 0.35 V (bench vco) | tt | ss | ff |
|---|---|---|---|
| negative conductance of the pairs | 25.51 mS | 17.47 mS | 36.44 mS |
| tank, coil and device loss | 6.43 mS | 7.93 mS | 6.15 mS |
| margin | 3.97 | 2.20 | 5.93 |
| margin before the tail filter | 3.89 | 2.14 | 5.86 |

The bench also starts the oscillator from rest without a kick. The supplies, the bias supply and the band bits rise from 0 V to their levels in 100 ns, the tank starts with 1 mV across it, and neither the tank nor the divider is kicked. The run lasts 200 ns at 0.35 V, in band 15 at ss, in band 0 at ff, and in both at tt. The figure startup_swing_pct is the swing over the last 8 cycles as a percentage of the kicked run's swing in the same band and at the same control voltage, and the row vco_startup requires at least 90%.

| Start-up from a supply ramp (bench vco) | tt, band 0 | tt, band 15 | ss, band 15 | ff, band 0 |
|---|---|---|---|---|
| swing at the end of the run, of the kicked run's | 100.3% | 99.5% | 103.0% | 99.2% |
| time to 90% of the kicked run's swing | 109.3 ns | 115.3 ns | 135.0 ns | 101.5 ns |
| before the tail filter, swing and time | 102.4%, 90.5 ns | 102.6%, 101.6 ns | 108.9%, 108.0 ns | 99.9%, 88.5 ns |

The oscillator starts while the supply is still rising, 13 to 27 ns later than before because ibias now also charges the larger tail gate through xmbypass. Note that vlow and vhigh charge their 30 pF from the 51 uA stack, so they are still low when the run ends (at ss vlow is 0.22 V and vhigh 0.36 V). A 3 us scratch run from the supply ramp at ss in band 4 at 0.849 V put the frequency within 1 MHz of its final value after 1.45 us and within 0.2 MHz after 2.2 us, against 1.25 us and 1.8 us before the change. While they are low the varactors sit nearer their minimum and the swing is a little larger than the kicked run's, which is why the ss figure exceeds 100%. The start-up sequencer must let the levels settle before band search counts, and one count of 1024 reference cycles lasts 20 us.

## Device stress

The kit on this machine states the rating of its thin gate oxide in the safe-operating-area statements of its thin-oxide varactor model (SKY130 primitive device models, sky130_fd_pr__cap_var_lvt, statements MODEL_OOB_VG_1, MODEL_OOB_VG_2 and MODEL_OOB_VG). They flag a gate-to-well voltage beyond 2.071 V for longer than 100 ns, beyond 2.161 V for longer than 20 ns, and beyond 2.301 V at any time. The varactor's oxide (41.65 A in the same model) is the 1.8 V transistors' oxide (sw_tox_lv_nom of 4.148 nm in the kit's global model parameters). No other statement of a voltage rating for the 1.8 V devices was found under the PDK root. An oscillator repeats its peaks every cycle for the life of the part, so the row vco_stress holds every thin-oxide device to the lowest of the three, 2.071 V, for every terminal pair (gate to drain, gate to source, gate to bulk, drain to source, and a varactor's gate to well).

The bench records every net of every thin-oxide device in bands 0, 7 and 15 at all five control voltages and in the start-up runs, and prints the largest voltage across any pair as stress_max_v. The supply and the swing are largest at ff, which is where the row applies.

| Largest thin-oxide voltage (bench vco) | tt | ss | ff |
|---|---|---|---|
| stress_max_v | 1.843 V | 1.731 V | 1.947 V |
| where | band line 3, gate to source of xmi3n | band line 3, gate to source of xmi3n | band line 3, gate to source of xmi3n |
| before the tail filter | 1.843 V | 1.730 V | 1.947 V |

At ff the band line of an on bit reaches 1.947 V for a few nanoseconds when oscillation starts, and 1.92 V in steady oscillation. The tank nodes reach 1.92 V against vss, which the NMOS pair sees from gate to bulk. Every pair therefore stays below 1.95 V as well.

## Supply pushing

The bench moves the oscillator's own supply by 50 mV either way at the lock point, the band that band search would pick for 1.6 GHz at the control voltage that gives 1.6 GHz there, with the bias current held, and prints the slope as pushing_mhz_v. It then moves only the bias resistor's supply by 50 mV either way, and prints the frequency change per percent of ibias as bias_sensitivity_mhz_pct.

| At the lock point (bench vco) | tt | ss | ff |
|---|---|---|---|
| band, control voltage | 6, 0.721 V | 4, 0.907 V | 8, 0.915 V |
| pushing_mhz_v, oscillator supply | +3.68 MHz/V | +3.23 MHz/V | -0.07 MHz/V |
| bias_sensitivity_mhz_pct | -0.82 MHz/% | -0.30 MHz/% | -1.22 MHz/% |
| before the tail filter, pushing_mhz_v | -0.10 MHz/V | +6.56 MHz/V | -8.37 MHz/V |
| before the tail filter, bias_sensitivity_mhz_pct | -0.82 MHz/% | -0.26 MHz/% | -1.08 MHz/% |

The pushing runs last 200 ns and are read from 170 ns, because every run starts from rest and the start of oscillation leaves a step on the tail gate that drains into the input diode with a time constant near 12 ns. The step differs with the supply, so a pair read from 18 ns, as the tuning runs are, gave +16.2 MHz/V at tt and +9.2 MHz/V at ss with a first version of the rest short. The bias current still moves the frequency through the swing at DC, and the tail filter holds it from about 10 kHz up, so the bias block's supply dependence no longer reaches the frequency at the loop's frequencies.

## Results

The bench benches/vco.py runs the oscillator with the coil and the cml_div2 cell as its load, the divider's outputs on 21 fF MIM stand-ins for the quadrature latches. The band bits come through sky130_fd_sc_hd__buf_2 cells. vtune comes through 2.3 kohm of res_high_po with a 0.5 pF MIM on the node (the filter's last capacitor), and ibias comes from a 20 kohm res_high_po to its own supply, which gives 50 uA at tt and moves with supply and resistor corner as the bias block does. A 0.3 pC differential current pulse at time zero starts the symmetric core, and a smaller one starts the divider. Each of the 80 runs (16 bands at 0.35, 0.6, 0.85, 1.1 and 1.35 V) is 38 ns with an 8 ps step. Frequency counts 24 cycles of outp minus outn from the first rising crossing after 18 ns, and the power is that of the oscillator's supply and its bias current over the same cycles. The four pushing runs last 200 ns and are read from 170 ns. The start-up and margin runs follow, as described above.

The final figures of the rows vco_low, vco_high, vco_overlap, vco_startup, vco_startup_margin and vco_stress, and the oscillator's power, are in the datasheet, Characteristics. The table below holds the bench's other figures, from one run of each corner with `signoff sim` on 21 December 2026, schematic. The figures before the tail filter are the same benches' runs on the netlist before this change, on the same day.

| Figure | tt | ss | ff |
|---|---|---|---|
| divider_fail_runs (row vco_divides, at most 0) | 0 | 0 | 0 |
| runtime_s | 436 | 363 | 443 |
| preset band, preset vtune (V) | 6, 0.721 | 4, 0.907 | 8, 0.915 |
| kvco_mhz_v at 0.85 V, preset band | 42.89 | 45.86 | 38.42 |
| Kvco from 0.6 to 1.1 V (MHz/V) | 40.5 to 45.3 | 43.7 to 48.0 | 34.2 to 42.6 |
| band_step_pct at the preset band | 0.883 | 1.047 | 0.754 |
| span in band steps | 2.87 | 2.67 | 3.15 |
| swing (V, peak differential) | 1.07 to 1.24 | 0.64 to 0.90 | 1.46 to 1.57 |
| tank common mode in oscillation (V) | 1.16 | 1.13 | 1.16 |
| largest frequency change between the two halves of a run | 1096 ppm | 601 ppm | 777 ppm |

In these runs the band edges cleared vco_low by 55 MHz at ff and vco_high by 50 MHz at ss, against 52 MHz and 56 MHz before the tail filter. The frequency change between the two halves of a run rose from 193 ppm, because the start's step on the tail gate still drains into the input diode during the window. The longer pushing runs add 60 to 90 s to each run, and other benches shared the machine during these runs.

The bench writes the tuning curves as vco_tuning.png in its run folder, and `make vco` copies the tt plot to doc/vco_tuning.png.

### Kvco at the lock points

The loop model takes Kvco at 1.56, 1.60 and 1.64 GHz, each in the band that band search would pick (nearest the target at 0.85 V) and at the control voltage that gives the target in that band. The bench prints them as kvco_1560_mhz_v, kvco_1600_mhz_v and kvco_1640_mhz_v, with the band and voltage. The gain is the slope of the segment of the 0.25 V grid that holds the lock voltage, or the central difference at a grid point.

| Kvco (MHz/V), band, vtune | tt | ss | ff |
|---|---|---|---|
| 1.56 GHz | 38.51, 9, 0.738 V | 41.09, 6, 0.735 V | 32.70, 11, 0.787 V |
| 1.60 GHz | 40.46, 6, 0.721 V | 48.02, 4, 0.907 V | 42.60, 8, 0.915 V |
| 1.64 GHz | 47.72, 4, 0.969 V | 49.59, 2, 1.018 V | 45.79, 5, 0.966 V |
| before the tail filter, 1.56, 1.60, 1.64 GHz | 41.45, 44.58, 48.22 | 41.44, 44.18, 52.21 | 32.54, 34.48, 45.84 |

Kvco at the lock points spans 32.7 to 49.6 MHz/V over the corners, against 32.5 to 52.2 MHz/V before, which is -22% to +18% around the 42 MHz/V that the pump current and filter were scaled for. The lock points moved, by one band at tt and by 60 to 90 mV of vtune at ss and ff, so the tuning curves sit a few MHz lower than before. Part of that is the start's step on the tail gate, which the tuning runs still see, about 3 MHz at tt in band 0 at 1.35 V. The model bench at ss (bench model, `signoff sim signoff/pll.toml model --corner ss`, 330 s) took 39.9, 47.4 and 49.9 MHz/V from its own tuning runs. Its widest bandwidth at ss was 2.537 MHz against 2.69 MHz before the tail filter, so the margin to the 2.8 MHz of bandwidth_high grew. The final figures of the loop rows are in the datasheet, Characteristics.

## Temperature drift

Band search picks a band at one temperature with vtune at 0.85 V, and the loop may then see the whole temperature range in lock. The bench benches/vco_drift.py sets the temperature itself and runs at tt process and 1.8 V. It picks the band nearest 1.6 GHz at 0.85 V at -40 C and finds the vtune that gives 1.6 GHz with that band at 125 C, and then the reverse. The lock voltages come from a tuning curve over 0.15 to 1.55 V, so that a voltage outside the window is still found.

| Case (bench vco_drift, tt) | Band | Frequency at 0.85 V where chosen | vtune for 1.6 GHz |
|---|---|---|---|
| chosen at -40 C, locked at 125 C | 6 | 1.5932 GHz | 0.783 V |
| chosen at 125 C, locked at -40 C | 6 | 1.6030 GHz | 1.008 V |

The control stays inside the window, 0.43 V above its bottom and 0.34 V below its top (rows drift_low and drift_high). The run took 183 s. Frequency rises with temperature at a fixed band and control voltage, by 9.8 MHz from -40 to 125 C in band 6 at 0.85 V, which is 0.7 of a band step (14.1 MHz), because vlow and vhigh fall as the gate-source voltages of their stack do. Before the tail filter the same bench chose bands 6 and 7 and needed 0.613 and 1.190 V.

A band left by band search 0.6 of a step below the target when hot would need about 18 MHz above its 0.85 V frequency when cold, and a band left 0.6 of a step above the target when cold about 18 MHz below it when hot. With 40 to 45 MHz/V over the middle of the window, both need about 0.43 V from 0.85 V and stay inside the window by about 70 mV. These worst cases are estimates and have not been simulated.

## Crossings

`make crossings` ran bench vco once at each of the four crossings of the ranges (the table Block benches at the crossings, run of 21 December from 20:41, schematic). Every row holds there except vco_startup at slow and cold (ss, 1.71 V, -40 C). The tuning margins are thinnest with the passives against the transistors: vco_low is 1.539 GHz at ss with the passives low and vco_high is 1.662 GHz at ff with them high, about 20 MHz inside the rows against 50 to 55 MHz at the three corners.

At slow and cold the start-up run reaches 81.5% of the kicked run's swing in band 15 and 85.5% in band 0. The oscillator does start, within 30 ns of the end of the supply ramp, and its swing levels off by 140 ns and then falls slowly to the end, so the figure is not a slow start. The kicked run's swing is the largest of any corner here (1.53 V at its smallest), because the coil's Q is high in the cold and the swing is set by the supply rather than by the tail. In the start-up run vlow and vhigh are still at 0.23 and 0.43 V when the run ends, against 0.86 and 1.58 V settled. The swing probably settles lower because the pairs' gates and the varactors sit on those low levels, which was not probed further. At ss, where the kicked swing is tail-limited, the same low levels give a little more swing instead.

The proposed mend is to charge vlow and vhigh quickly at start-up, for example with a short across the stack's resistors while the oscillator rests, as xmbypass does for the tail gate, and then to rerun bench vco at every corner. It was not made, because the levels also set the tuning curves, the pushing and the noise estimate. signoff/pending lists the case as crossing_vco_startup_cold.

The same supply-limited swing shows in the pushing run at slow and cold, which gives +220 MHz/V at band 5 and 1.004 V, against -3.8 to +8.4 MHz/V at the other three crossings. No row reads it. A 50 mV step of the supply at slow and cold would move the frequency by 11 MHz, which the loop must follow.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The supply current (4.1 mA) exceeded the tail's. | The first coil had its substrate resistors straight to vss, so 0.85 mA a side flowed through them at DC. | An oxide capacitance in series with each substrate resistor keeps the loss off the bias. |
| Band 15 at 0.35 V decayed at ss. | Low-threshold PMOS at 80 um and 0.35 um ran at 0.4 V overdrive and 5.5 mS, and a wider one raised the tank to 1.2 V and bent the gain curve. | Regular-threshold PMOS, then 200 um at 0.15 um. |
| One varactor group gave a gain that changed by more than two to one over the window. | The C-V step of a group lies in a 0.5 V range of gate-to-well voltage. | A second group with its step about 0.65 V higher (an estimate from the kit's C-V curve at first, then the tuning runs). |
| The frequency drifted by 0.14% within a run. | An .ic imbalance moved the tank's common mode at time zero and kicked vtune and the varactor gates. | A differential current pulse at the operating point starts the core. |
| The tail gave 10% less current than drawn. | 70 copies of the 5 um diode carry the narrow-width threshold shift. | One wide device at the measured ratio. |
| The drift case left the control 21 mV inside the window. | A span of 2.1 band steps (33 MHz/V). | Both groups widened by about a third. |
| The divider did not toggle. | Its symmetric latches rest at their balance point. | A start-up pulse of its own on the bench. |
| cml_div2 did not divide in 57 of 80 runs at ss. | A tank swing of 0.40 to 0.72 V with a tail of 63. | A tail of 72 and a divider sensitive down to 0.13 V. |
| Start-up margin of 1.52 at ss in band 15 at 0.35 V (12.4 mS against 8.2 mS). | The tail falls 21% at ss, and the pairs (90 and 200 um at 0.15 um) ran at 12 and 8 mS/mA at rest. | Pairs of 360 and 720 um at 0.18 um, with the fixed MIM reduced by the added device capacitance. The margin is 2.14. |
| Off bank plates reached about 2.6 V at ff against a switch gate at 0 V. | The plates sat at vdd through 40 kohm and carried the tank swing. | The plates sit at vlow through the bit inverter, whose PMOS runs from vlow. A first fix with an 80 kohm divider to vss at each plate drew about 70 uA at band 0. |
| Group b's gates reached more than 1.95 V to the well. | The gates sat at vdd behind the coupling capacitor and carried the swing. | Gates at vhigh (about 1.5 V), and group a behind a coupling capacitor at vlow. |
| Supply pushing of -41 MHz/V at tt. | The tank's common mode, on which group a's gates sat, and group b's bias both followed vdd. | Both groups' gates on vlow and vhigh. Pushing is -0.1 MHz/V at tt. |
| The tuning runs read up to 2 MHz low. | First stacks of 15 uA and 50 uA with 1 pF or less on each level were too soft. The tank's common-mode step at start-up raised the levels by 50 to 110 mV, and they settled over 80 ns. | A 50 uA stack, 30 pF of gate capacitance on each level, and a frequency window from 18 ns. |
| A PMOS tail source was tried, so that the tank's common mode would be an NMOS gate-source voltage above vss. | The tank then sat at 0.55 V and the tail node at 1.2 V in oscillation, which moved group a's step to the bottom of the window, and the levels moved 0.34 V between rest and oscillation, so the gates settled over 20 ns. | Not kept. The NMOS tail stays, with the varactors on their own levels. |
| A band line reached 2.02 V at ff when oscillation started. | An on switch couples the tank's common-mode step onto its gate. | 1 pF of MIM on each band line (1.947 V). |
| The jitter estimate rose from 0.94 to 3.20 ps at tt, 3.02 ps of it from the tail mirror's input diode and 0.92 ps from the bias block. | The pairs widened for start-up margin raised the frequency's dependence on the tail current from -0.21 to -0.82 MHz per percent of ibias, and the tail copied the diode's and the bias block's low-frequency noise 69 times. | The tail gate behind 4 MOhm with its 4 pF of gate, shorted while the oscillator rests or the levels are low, and tail and diode at L = 1. The estimate is 0.40 ps. |
| A filtered tail gate held only by the resistor and xmbypass gave 7.7 mW and a swing 12% too large at tt. | The tail's gate charge changes when its drain rises at the start of oscillation, which lifted the isolated gate by 18 mV for 17 us in every run that starts from rest. | The rest short, opened by the tail node's peaks once the oscillator runs. |
| A 5 to 6 pF capacitor beside the tail gate delayed the ss start-up to 230 ns. | ibias alone charges the gate through the short. | No capacitor beside the gate. The tail's own 4 pF at L = 1 is the filter's capacitor. |
| The noise bench gave 3.04 ps at ff with a sense device of 2 by 0.5 um regular threshold. | At ff the tail node's mean in oscillation (0.49 to 0.55 V) stayed below the cold threshold, so the .noise operating point kept the short on, and the transient discharged rest only slowly on the peaks. | A low-threshold 1 by 0.5 um sense device and a pull-up of 30 to 56 nA with its gate on vlow, checked at the mean of each corner. ff gives 0.43 ps. |
| With that sense device and 0.29 pF on rest, the short opened 30 ns after the start and froze 5 mV on the tail gate. | The step on the gate had not yet drained. | 1.35 pF on rest. |
| A bypass with its gate on vlow leaked into the filter. | With the diode at L = 1, vlow sits only 70 mV above ibias at tt. | The gate of xmbypass on vhigh, 0.7 V above its source. |
| A filtered copy that drove a second, long diode on the tail gate gave 3.7 ps. | Its NMOS copy, PMOS mirror and diode each carried flicker noise comparable to the first diode's, none of it filtered. | Not kept. |
| The noise bench stopped on an unknown net tailgate. | It holds the tail source's gate at the top-level ibias net. | The filtered node keeps the name ibias, and the port is ibias_in. |
| The varactor levels added an estimated 0.59 ps of jitter that no bench counts. | The stack's current, copied by a 1 by 0.5 um NMOS and 2 by 0.5 um PMOS, moves both levels. | The stack copied from the filtered gate at 26 uA with L = 2 devices, vlow's diode at L = 1 (0.17 ps). |

## What was not run

Nothing here is extracted. No mismatch sample has been run on this cell. The crossings are under Crossings above. The filter resistor's and the varactor levels' jitter are single estimates at tt outside the benches, because the noise bench leaves them out. The settling of the tail filter after band switching, where the swing and so the tail's gate charge change a little, has not been simulated, nor has a bias disable and enable shorter than the time that vhigh takes to fall. The tuning runs of 38 ns start from rest, so their frequency and power figures still carry the decay of the start-up step on the tail gate, about 3 MHz and 2.6% at tt in band 0 at 1.35 V against a 400 ns scratch run. The drift case ran at tt process only.
