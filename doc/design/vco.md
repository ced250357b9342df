# Oscillator

The oscillator is an NMOS/PMOS cross-coupled LC core on a 2.4 nH differential coil, with a tail source mirrored from ibias, a fixed MIM capacitor, a 4-bit binary MIM bank and two groups of cap_var_lvt varactors on vtune. The tank nodes are the outputs (outp, outn) and drive cml_div2 directly. Frequency rises with vtune, and the band code counts the unit capacitors switched in, so code 0 is the fastest band. The cell has 18 MOSFETs, every one a single instance without m=.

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

## Tank arithmetic

At 1.6 GHz, 2.4 nH resonates with 4.12 pF differential, and the coil alone gives a parallel resistance of Q times omega L, or 11 x 24.1 = 265 ohm. The band plan asks for 1.47 to 1.73 GHz at tt, which is 3.52 to 4.88 pF, a ratio of 1.385. A step of 1% in frequency is 2% of the capacitance, or 82 fF at 1.6 GHz. Fifteen steps and a varactor span of two steps fill the ratio with a step of 0.97%. The varactor was then widened to 2.8 steps for the temperature drift case below, which also widens the range.

| Part | Sizing | Differential capacitance |
|---|---|---|
| fixed MIM | one 37.05 um plate between outp and outn | 2.77 pF |
| bank unit | two 9.35 um plates (180 fF each) in series through a 40 um switch | 90 fF on, 78 fF step (measured), so about 12 fF off |
| bank at band 7 | 7 units on, 8 off | 0.73 pF |
| varactors | group a 23 fingers a side, group b 24 fingers a side behind 2.5 pF | 220 fF span over the window (measured) |
| everything else | core transistors, varactor minimum, coil shunt, divider input, wires | about 0.65 pF (the remainder) |
| total at band 7, 0.85 V | | 4.15 pF (from 1.595 GHz at tt) |

The bank's unit plates sit at vdd through 40 kohm from the bit's inverter while off, so that the switch and its junctions stay reverse biased through the swing, and at 0 V while on. A 40 um switch has 19 ohm at tt, which gives the unit a Q near 58 at 1.6 GHz.

The kit's varactor changes from about 4.3 to 22 fF a finger (5 x 0.5 um) over a gate-to-well voltage of 0 to 0.5 V. The swing spreads that step, but an estimate from the kit's C-V curve averaged over a sine of 0.3 to 0.6 V amplitude still showed a single group's gain changing by more than two to one over the middle of the window. Group a therefore has its gates on the tank (about 1.0 V in oscillation) and group b has its gates at vdd through 3.2 kohm, behind a 2.5 pF coupling plate, so that its step lies about 0.8 V higher. The two steps together give a gain within 2% of its centre value from 0.6 to 1.1 V at tt.

## Bias and swing

The tail is 72 times the 5 um diode (360 um at 0.5 um), so 50 uA gives 3.43 mA at tt (band 7 at 0.85 V, bench vco). The current ratio is near 69 rather than 72 because the tail's drain sits well below the diode's 0.8 V. The NMOS pair is low-threshold and 90 um wide to leave the tail room. The PMOS pair is regular-threshold, 200 um at 0.15 um, and holds the tank near 0.92 V at rest and 1.07 V in oscillation. With the coil's 265 ohm, (4/pi) I R gives about 1.15 V peak differential, and the bench measures 1.02 to 1.29 V at tt.

The oscillator runs current-limited at tt and ss, so its swing follows the tail current and the tank's parallel resistance. Both fall at ss. The bias block's current is a fixed fraction of vdd across res_high_po, so ibias, and with it the tail, is about 21% lower at ss (1.71 V, res high). The coil's Q falls to 8.5 at 125 C, and the parallel resistance of the coil falls with the square of frequency, so the slowest band at the bottom of the window has the smallest swing. The tail is therefore nearly as large as the 6.5 mW budget allows at tt. At the ss operating point the pairs give gm of 14.3 mS (NMOS) and 9.4 mS (PMOS).

## Results

The bench benches/vco.py runs the oscillator with the coil and the cml_div2 cell as its load, the divider's outputs on 21 fF MIM stand-ins for the quadrature latches. The band bits come through sky130_fd_sc_hd__buf_2 cells. vtune comes through 2.3 kohm of res_high_po with a 0.5 pF MIM on the node (the filter's last capacitor), and ibias comes from a 20 kohm res_high_po to vdd, which gives 50 uA at tt and moves with supply and resistor corner as the bias block does. A 0.3 pC differential current pulse at time zero starts the symmetric core, and a smaller one starts the divider. Each of the 80 runs (16 bands at 0.35, 0.6, 0.85, 1.1 and 1.35 V) is 32 ns with an 8 ps step. Frequency counts 24 cycles of outp minus outn from the first rising crossing after 12 ns, and the power is that of the oscillator's supply and its bias current over the same cycles.

All figures are schematic, one run of the bench at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (row vco_low, at most 1.56) | 1.4705 | 1.3951 | 1.5353 |
| fmax_ghz (row vco_high, at least 1.64) | 1.7391 | 1.6731 | 1.7972 |
| overlap_mhz (row vco_overlap, at least 1) | 22.22 | 21.63 | 22.58 |
| preset band | 7 | 3 | 11 |
| preset vtune (V) | 0.971 | 1.008 | 0.854 |
| kvco_mhz_v at 0.85 V, preset band | 41.68 | 45.33 | 35.44 |
| Kvco from 0.6 to 1.1 V (MHz/V) | 39.8 to 43.6 | 40.3 to 50.4 | 33.0 to 37.9 |
| band_step_pct at the preset band | 0.944 | 1.106 | 0.822 |
| span in band steps | 2.75 | 2.62 | 2.86 |
| power_mw (largest run) | 6.26 | 4.76 | 8.00 |
| swing (V, peak differential) | 1.02 to 1.29 | 0.49 to 0.83 | 1.52 to 1.72 |
| tank common mode (V) | 1.07 | 1.02 | 1.07 |
| divider_fail_runs (cml_div2 does not divide by 2) | 0 | 0 | 0 |
| run time (s) | 171 | 144 | 175 |

swing_min_v is the low end of the swing row, and it is always band 15 at 0.35 V. The high end was read from the same runs' waveforms with the bench's own measurement. The rows hold at the three corners with margins of 25 MHz (vco_low at ff) and 33 MHz (vco_high at ss). The largest frequency change between the two halves of a run is 444 ppm, at the top of the window, where the varactor bias is still settling after start-up.

The larger swing lowers Kvco at the preset band by 5.8% at tt (44.26 to 41.68 MHz/V), by 1.3% at ss and by 4.6% at ff, against the tail of 63 that the pump current of 350 uA was scaled for. cml_div2 divides in every run, and its sensitivity at 1.6 GHz (0.12 to 0.13 V, see the dividers note) is under a third of the smallest swing at each corner.

The bench writes the tuning curves as vco_tuning.png in its run folder.

## Temperature drift

Band search picks a band at one temperature with vtune at 0.85 V, and the loop may then see the whole temperature range in lock. The bench benches/vco_drift.py sets the temperature itself and runs at tt process and 1.8 V. It picks the band nearest 1.6 GHz at 0.85 V at -40 C and finds the vtune that gives 1.6 GHz with that band at 125 C, and then the reverse. The lock voltages come from a tuning curve over 0.15 to 1.55 V, so that a voltage outside the window is still found.

| Case | Band | Frequency at 0.85 V where chosen | vtune for 1.6 GHz |
|---|---|---|---|
| chosen at -40 C, locked at 125 C | 7 | 1.5954 GHz | 1.105 V |
| chosen at 125 C, locked at -40 C | 6 | 1.6019 GHz | 0.544 V |

The control stays inside the window, 0.19 V above its bottom and 0.25 V below its top (drift_vtune_min_v = 0.544, drift_vtune_max_v = 1.105, bench vco_drift, schematic, with the tail of 72). At a fixed band and 0.85 V, the frequency falls by 8.8 MHz from -40 to 125 C, about 0.58 of a band step (15.2 MHz). At -40 C, band 6 reaches 16.7 MHz below its 0.85 V frequency at 0.35 V, and at 125 C band 7 reaches 26.2 MHz above it at 1.35 V. The downward reach is the smaller because the gain falls below 0.6 V. A band left by band search 0.6 of a step above the target when hot would need about 18.0 MHz when cold, which is 1.3 MHz beyond the window's bottom. This worst case is an estimate from the two runs above and has not been simulated.

## Design failures

- The first coil had its substrate resistors straight to vss, so 0.85 mA a side flowed through them at DC and the supply current (4.1 mA) exceeded the tail's. An oxide capacitance in series with each substrate resistor keeps the loss off the bias.
- With low-threshold PMOS at 80 um and 0.35 um (the shortest lvt length), the PMOS ran at 0.4 V overdrive and 5.5 mS at ss, and band 15 at 0.35 V decayed at ss. Widening the lvt PMOS raised the tank's common mode to 1.2 V, which moved varactor group a and bent the gain curve. Regular-threshold PMOS at 200 um and 0.15 um give 9.4 mS at ss with the tank at 0.95 V.
- A single varactor group with its gates on the tank gives a gain that changes by more than two to one over the middle of the window (an estimate from the kit's C-V curve, not a run of the cell). The second group, biased at vdd, flattens it.
- Starting the runs with an .ic imbalance of the tank moved its common mode at time zero, which kicked vtune by 60 mV and the group b gates by 120 mV. They relaxed over more than 10 ns and the frequency drifted by 0.14% within a run. A differential current pulse at the operating point starts the core without moving its common mode. The group b bias resistors were also lowered from 5.1 to 3.2 kohm to settle faster.
- The tail written as 70 copies of the 5 um diode gave about 10% less current than one 350 um device, most likely from the narrow-width threshold shift of the 5 um devices. It is now one 315 um device at the measured ratio.
- With a varactor span of 2.1 band steps (Kvco 33 MHz/V at tt), the drift case left the control at 0.371 V when cold, 21 mV inside the window. Both groups were widened by about a third (17 to 23 and 19 to 24 fingers a side), which gives 2.8 steps and 44 MHz/V at tt, and moves that case to 0.440 V.
- The divider, once it replaced the stand-in load, would not toggle at all without a start-up pulse of its own, because the symmetric latches rest at their balance point.
- At ss, cml_div2 did not divide in 57 of the 80 runs. The tank swing there was only 0.40 to 0.72 V peak differential with a tail of 63, because the tail fell by 21% with ibias and the hot coil lost a quarter of its Q, while the divider needed about 0.6 V. The tail went to 72 (6.26 mW at tt against the 6.5 mW budget), which raised the smallest swing at ss to 0.49 V, and cml_div2 was made sensitive down to 0.13 V. No run fails now.

## What was not run

Nothing here is extracted. No mismatch sample, no noise or impulse-sensitivity run, and no crossing of the corners (slow and cold, fast and hot at low supply) has been run on this cell. The drift case ran at tt process only. The power at tt leaves 0.24 mW of the budget, and no supply or mismatch spread of it has been run.
