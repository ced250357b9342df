# Oscillator

The oscillator is an NMOS/PMOS cross-coupled LC core on a 2.4 nH differential coil, with a tail source mirrored from ibias, a fixed MIM capacitor, a 4-bit binary MIM bank and two groups of cap_var_lvt varactors on vtune. Both varactor groups sit behind coupling capacitors, and their gates are biased from two levels, vlow and vhigh, that a small stack inside the cell builds above vss from a copy of ibias. The off plates of the bank sit at vlow as well. Neither the varactors nor the bank therefore see vdd, which keeps the frequency off the supply and keeps every thin-oxide device within the kit's rating. The tank nodes are the outputs (outp, outn) and drive cml_div2 directly. Frequency rises with vtune, and the band code counts the unit capacitors switched in, so code 0 is the fastest band. The cell has 25 MOSFET instances, 27 devices once the kit's m= is expanded, against a budget of 30.

| Port | Direction | Description |
|---|---|---|
| outp, outn | out | tank nodes, coil between them |
| vtune | in | control, the varactors' n-wells |
| band0 .. band3 | in | band code, CMOS levels, bit 0 first |
| ibias | in | 50 uA sourced into a diode-connected NMOS |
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

vlow and vhigh are the gate-source voltages of a 4 um NMOS diode and a 40 um low-threshold NMOS diode stacked above vss. A PMOS mirror feeds the stack with about 50 uA from a 7 uA copy of ibias. The levels therefore follow temperature and process as a gate-source voltage does, and vdd only through the mirror's output conductance. Each level carries about 30 pF of NMOS gate capacitance, because the tank's common mode rises by about 0.25 V when oscillation starts and pushes charge through the coupling capacitors into the levels. With 0.45 pF in their place the levels rose by 50 mV and took over 80 ns to return.

| Operating point at rest, band 15 at 0.35 V (bench vco) | tt | ss | ff |
|---|---|---|---|
| vlow | 0.845 V | 0.814 V | 0.869 V |
| vhigh | 1.512 V | 1.439 V | 1.564 V |
| tank common mode | 0.908 V | 0.965 V | 0.929 V |

### Bank

A unit is two 9.35 um plates in series through a 40 um switch (19 ohm at tt, Q near 58). The band bit's inverter drives the plates through 40 kohm each. Its PMOS is low-threshold and runs from vlow in its own well, so an off unit's plates sit at vlow and an on unit's at 0 V. An off switch with its gate at 0 V then sees the plates' swing about mid supply and its junctions stay reverse biased. Each band line carries 1 pF of MIM to vss, because an on switch couples the tank's common-mode step onto its gate, which the band buffer holds only through its output resistance.

## Bias and swing

The tail is 69 times the 5 um diode (345 um at 0.5 um), so 50 uA gives 3.1 mA at rest and about 3.4 mA in oscillation at tt, where the tail's drain sits higher. The NMOS pair is low-threshold, 360 um at 0.18 um, and the PMOS pair is regular-threshold, 720 um at 0.18 um. The tank sits at 0.91 V at rest and 1.16 V in oscillation at tt. With the coil's 265 ohm, (4/pi) I R gives about 1.15 V peak differential, and the bench measures 1.03 to 1.21 V at tt.

The oscillator runs current-limited at tt and ss, so its swing follows the tail current and the tank's parallel resistance. Both fall at ss. The bias block's current is a fixed fraction of vdd across res_high_po, so ibias, and with it the tail, is about 21% lower at ss (1.71 V, res high). The coil's Q falls to 8.5 at 125 C, and the coil's parallel resistance falls with the square of frequency, so the slowest band at the bottom of the window has the smallest swing and the least start-up margin. The tail takes as much of the 6.5 mW budget at tt as the bias levels leave.

## Start-up

The small-signal start-up margin is the negative conductance of the cross-coupled pairs, the sum of their four gm over four, divided by the tank's loss at resonance. The loss is the pairs' negative conductance plus the real part of the admittance that the whole tank, pairs included, shows across outp and outn. The bench takes the gm from an operating point in band 15 at 0.35 V and the admittance from an AC run of the same deck, where the susceptance rises through zero. Band 15 at the bottom of the window at ss is the worst case, and the row vco_startup_margin requires at least 2 there and at every corner.

| Start-up margin, band 15 at 0.35 V (bench vco) | tt | ss | ff |
|---|---|---|---|
| negative conductance of the pairs | 24.9 mS | 16.9 mS | 35.7 mS |
| tank, coil and device loss | 6.39 mS | 7.91 mS | 6.09 mS |
| margin | 3.89 | 2.14 | 5.86 |
| margin of the previous netlist | 2.50 | 1.52 | 3.21 |

The bench also starts the oscillator from rest without a kick. The supplies, the bias supply and the band bits rise from 0 V to their levels in 100 ns, the tank starts with 1 mV across it, and neither the tank nor the divider is kicked. The run lasts 200 ns at 0.35 V, in band 15 at ss, in band 0 at ff, and in both at tt. The figure startup_swing_pct is the swing over the last 8 cycles as a percentage of the kicked run's swing in the same band and at the same control voltage, and the row vco_startup requires at least 90%.

| Start-up from a supply ramp (bench vco) | tt, band 0 | tt, band 15 | ss, band 15 | ff, band 0 |
|---|---|---|---|---|
| swing at the end of the run, of the kicked run's | 102.4% | 102.6% | 108.9% | 99.9% |
| time to 90% of the kicked run's swing | 90.5 ns | 101.6 ns | 108.0 ns | 88.5 ns |
| previous netlist, swing and time | 99.4%, 97.4 ns | 99.3%, 104.0 ns | 97.2%, 133.3 ns | 99.8%, 92.4 ns |

The oscillator starts while the supply is still rising. Note that vlow and vhigh charge their 30 pF from the 50 uA stack, so they are still low when the run ends (at ss vlow is 0.22 V and vhigh 0.48 V). From their charging rate they take about 1.2 us to settle at ss, which is an estimate and has not been simulated. While they are low the varactors sit nearer their minimum and the swing is a little larger than the kicked run's, which is why the ss figure exceeds 100%. The start-up sequencer must let the levels settle before band search counts, and one count of 1024 reference cycles lasts 20 us.

## Device stress

The kit on this machine states the rating of its thin gate oxide in the safe-operating-area statements of its thin-oxide varactor model (SKY130 primitive device models, sky130_fd_pr__cap_var_lvt, statements MODEL_OOB_VG_1, MODEL_OOB_VG_2 and MODEL_OOB_VG). They flag a gate-to-well voltage beyond 2.071 V for longer than 100 ns, beyond 2.161 V for longer than 20 ns, and beyond 2.301 V at any time. The varactor's oxide (41.65 A in the same model) is the 1.8 V transistors' oxide (sw_tox_lv_nom of 4.148 nm in the kit's global model parameters). No other statement of a voltage rating for the 1.8 V devices was found under the PDK root. An oscillator repeats its peaks every cycle for the life of the part, so the row vco_stress holds every thin-oxide device to the lowest of the three, 2.071 V, for every terminal pair (gate to drain, gate to source, gate to bulk, drain to source, and a varactor's gate to well).

The bench records every net of every thin-oxide device in bands 0, 7 and 15 at all five control voltages and in the start-up runs, and prints the largest voltage across any pair as stress_max_v. The supply and the swing are largest at ff, which is where the row applies.

| Largest thin-oxide voltage (bench vco) | tt | ss | ff |
|---|---|---|---|
| stress_max_v | 1.843 V | 1.730 V | 1.947 V |
| where | band line 3, gate to source of xmi3n | plate of bank bit 0, gate to drain of xms0 | band line 3, gate to source of xmi3n |
| previous netlist | | | 2.723 V, gate to source of xms3 |

At ff the band line of an on bit reaches 1.947 V for a few nanoseconds when oscillation starts, and 1.92 V in steady oscillation. The tank nodes reach 1.92 V against vss, which the NMOS pair sees from gate to bulk. Every pair therefore stays below 1.95 V as well.

## Supply pushing

The bench moves the oscillator's own supply by 50 mV either way at the lock point, the band that band search would pick for 1.6 GHz at the control voltage that gives 1.6 GHz there, with the bias current held, and prints the slope as pushing_mhz_v. It then moves only the bias resistor's supply by 50 mV either way, and prints the frequency change per percent of ibias as bias_sensitivity_mhz_pct.

| At the lock point (bench vco) | tt | ss | ff |
|---|---|---|---|
| band, control voltage | 7, 0.967 V | 4, 0.849 V | 8, 0.828 V |
| pushing_mhz_v, oscillator supply | -0.10 MHz/V | +6.56 MHz/V | -8.37 MHz/V |
| bias_sensitivity_mhz_pct | -0.82 MHz/% | -0.26 MHz/% | -1.08 MHz/% |
| both, with ibias following vdd as the bias block makes it | -45.7 MHz/V | -8.5 MHz/V | -65.6 MHz/V |
| previous netlist, pushing_mhz_v | -41.90 MHz/V | -31.86 MHz/V | -36.97 MHz/V |
| previous netlist, bias_sensitivity_mhz_pct | -0.21 MHz/% | -0.01 MHz/% | -0.25 MHz/% |
| previous netlist, both | -53.6 MHz/V | -32.6 MHz/V | -50.3 MHz/V |

The last line adds 100/vdd percent of ibias per volt to the oscillator's own pushing. It is an estimate from the two simulated figures, and assumes that the bias block's current follows vdd exactly at DC. The bias current now dominates the oscillator's response to the supply. It acts through the swing, because the average capacitance of the varactors and of the large cross-coupled pairs depends on the swing, and the pairs are the larger part. A bias current that does not follow vdd, or a filter on ib_vco, would remove most of what is left.

## Results

The bench benches/vco.py runs the oscillator with the coil and the cml_div2 cell as its load, the divider's outputs on 21 fF MIM stand-ins for the quadrature latches. The band bits come through sky130_fd_sc_hd__buf_2 cells. vtune comes through 2.3 kohm of res_high_po with a 0.5 pF MIM on the node (the filter's last capacitor), and ibias comes from a 20 kohm res_high_po to its own supply, which gives 50 uA at tt and moves with supply and resistor corner as the bias block does. A 0.3 pC differential current pulse at time zero starts the symmetric core, and a smaller one starts the divider. Each of the 80 runs (16 bands at 0.35, 0.6, 0.85, 1.1 and 1.35 V) is 38 ns with an 8 ps step. Frequency counts 24 cycles of outp minus outn from the first rising crossing after 18 ns, and the power is that of the oscillator's supply and its bias current over the same cycles. The pushing, start-up and margin runs follow, as described above.

All figures are schematic, one run of each bench at each corner with `signoff sim` on 21 December 2026. The figures of the previous netlist come from the same bench run on the first landing's circuits/vco.sp with each corner's header from signoff, on the same day. Its runs at tt and ss stopped at the bias levels that it lacks, so its margin there comes from a scratch deck that computes the margin the same way (it gives the same 3.21 at ff), and its stress was measured at ff only.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (row vco_low, at most 1.56) | 1.4766 | 1.4172 | 1.5075 |
| fmax_ghz (row vco_high, at least 1.64) | 1.7260 | 1.6959 | 1.7349 |
| overlap_mhz (row vco_overlap, at least 1) | 23.13 | 25.83 | 22.62 |
| divider_fail_runs (row vco_divides, at most 0) | 0 | 0 | 0 |
| startup_swing_pct (row vco_startup, at least 90) | 102.4 | 108.9 | 99.9 |
| startup_margin (row vco_startup_margin, at least 2) | 3.89 | 2.14 | 5.86 |
| stress_max_v (row vco_stress at ff, at most 2.071) | 1.843 | 1.730 | 1.947 |
| runtime_s (row vco_runtime at tt, at most 480) | 370 | 264 | 276 |
| preset band, preset vtune (V) | 7, 0.967 | 4, 0.849 | 8, 0.828 |
| kvco_mhz_v at 0.85 V, preset band | 42.42 | 47.44 | 38.56 |
| Kvco from 0.6 to 1.1 V (MHz/V) | 40.3 to 44.6 | 44.2 to 50.7 | 34.5 to 42.7 |
| band_step_pct at the preset band | 0.876 | 1.070 | 0.761 |
| span in band steps | 2.88 | 2.74 | 3.14 |
| power_mw (largest run) | 6.26 | 4.80 | 8.01 |
| swing (V, peak differential) | 1.03 to 1.21 | 0.58 to 0.85 | 1.44 to 1.56 |
| tank common mode in oscillation (V) | 1.16 | 1.12 | 1.17 |

The rows hold at the three corners with margins of 52 MHz (vco_low at ff) and 56 MHz (vco_high at ss), against 25 MHz and 33 MHz before. The largest frequency change between the two halves of a run is 193 ppm, at tt, where the varactor gates are still settling after the kick.

The bench writes the tuning curves as vco_tuning.png in its run folder, and `make vco` copies the tt plot to doc/vco_tuning.png.

### Kvco at the lock points

The loop model takes Kvco at 1.56, 1.60 and 1.64 GHz, each in the band that band search would pick (nearest the target at 0.85 V) and at the control voltage that gives the target in that band. The bench prints them as kvco_1560_mhz_v, kvco_1600_mhz_v and kvco_1640_mhz_v, with the band and voltage. The gain is the slope of the segment of the 0.25 V grid that holds the lock voltage, or the central difference at a grid point.

| Kvco (MHz/V), band, vtune | tt | ss | ff |
|---|---|---|---|
| 1.56 GHz | 41.45, 10, 0.985 V | 41.44, 6, 0.686 V | 32.54, 11, 0.691 V |
| 1.60 GHz | 44.58, 7, 0.967 V | 44.18, 4, 0.849 V | 34.48, 8, 0.828 V |
| 1.64 GHz | 48.22, 4, 0.888 V | 52.21, 2, 0.941 V | 45.84, 5, 0.883 V |
| previous netlist, 1.56, 1.60, 1.64 GHz | 38.95, 44.45, 42.67 | 37.02, 41.19, 54.75 | 31.25, 38.25, 35.09 |

Kvco at the lock points now spans 32.5 to 52.2 MHz/V over the corners, against 31.3 to 54.8 MHz/V before, which is -23% to +24% around the 42 MHz/V that the pump current and filter were scaled for. At 1.60 GHz it is 44.6 MHz/V at tt as before, 7% higher at ss (44.2 against 41.2) and 10% lower at ff (34.5 against 38.3). At 1.64 GHz it rose by 13% at tt and 31% at ff and fell by 5% at ss. The tuning range at tt is 1.4766 to 1.7260 GHz against 1.4705 to 1.7391 GHz, with a band step of 0.876% against 0.944% and a span of 2.88 steps against 2.75. The corners moved less than before, so the rows hold with more margin at ss and ff.

## Temperature drift

Band search picks a band at one temperature with vtune at 0.85 V, and the loop may then see the whole temperature range in lock. The bench benches/vco_drift.py sets the temperature itself and runs at tt process and 1.8 V. It picks the band nearest 1.6 GHz at 0.85 V at -40 C and finds the vtune that gives 1.6 GHz with that band at 125 C, and then the reverse. The lock voltages come from a tuning curve over 0.15 to 1.55 V, so that a voltage outside the window is still found.

| Case (bench vco_drift, tt) | Band | Frequency at 0.85 V where chosen | vtune for 1.6 GHz |
|---|---|---|---|
| chosen at -40 C, locked at 125 C | 6 | 1.5997 GHz | 0.613 V |
| chosen at 125 C, locked at -40 C | 7 | 1.5966 GHz | 1.190 V |

The control stays inside the window, 0.26 V above its bottom and 0.16 V below its top (drift_vtune_min_v = 0.613, drift_vtune_max_v = 1.190, rows drift_low and drift_high). Frequency now rises with temperature at a fixed band and control voltage, by 11 MHz from -40 to 125 C in bands 6 and 7 at 0.85 V, which is 0.8 of a band step (14.2 MHz). The reason is that vlow and vhigh fall as the gate-source voltages of their stack do (an operating-point run at tt process gives 0.1 V less at vhigh and 18 mV less at vlow at 125 C than at -40 C). Before, the tank's common mode rose with temperature and the frequency fell by 8.8 MHz.

A band left by band search 0.6 of a step below the target when hot would need 19.4 MHz above its 0.85 V frequency when cold, which band 7's cold curve reaches at 1.32 V. A band left 0.6 of a step above the target when cold would need 19.9 MHz below it when hot, which band 6's hot curve reaches at 0.41 V. Both stay inside the window, by 26 mV and 59 mV. These worst cases are estimates from the curves of the two runs above and have not been simulated.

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

## What was not run

Nothing here is extracted. No mismatch sample, no noise or impulse-sensitivity run, and no crossing of the corners (slow and cold, fast and hot at low supply) has been run on this cell, so the phase noise of the wider pairs is not known. The tail current and the swing are as before, and the wider pairs have the larger gate area, which lowers their flicker noise. The drift case ran at tt process only. The settling of vlow and vhigh after power-up beyond the 200 ns start-up run has not been simulated. The power at tt leaves 0.24 mW of the budget, and no supply or mismatch spread of it has been run.
