# Bias block and charge pump

## Bias block (circuits/bias.sp)

The bias block makes one reference current and copies it to five outputs. A divider of two equal res_high_po halves sets vref at half the supply. An NMOS-input amplifier forces the drain of the master PMOS (xmst) to vref, so the 36 kohm reference resistor (w = 1.41 um, the width of the loop filter's R2) carries 0.5 vdd / R, 25 uA at tt. The amplifier drives the gate of every PMOS in the mirror directly, and each output is twice the master, so every `ib_` pin sources 50 uA into the diode-connected NMOS of its block. Pump current times R2 then moves only with the supply.

The amplifier's tail is biased from vref, not from the loop, so the circuit has no zero-current state and needs no start-up device. With x at 0 V the amplifier pulls the mirror gate low and the current comes up.

A second string gives the preset level vpreset. It is separate from the vref divider, so a load on vpreset never moves the reference. Its eight taps run from 0.306 to 0.694 vdd in steps of vdd/18, and the 3-bit start code (start0 first) picks one of them through a tree of transmission gates. Tap 3 is at 0.472 vdd, 0.850 V at 1.8 V, the middle of the control window where band search runs. One step is 100 mV at 1.8 V, about 0.26% of frequency at the oscillator's gain of about 42 MHz/V. Both strings hang from one PMOS switch. When en is low, the switch opens, xoff pulls the mirror gate to vdd, and vpreset falls to vss.

| Start code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| vpreset, share of vdd | 0.306 | 0.361 | 0.417 | 0.472 | 0.528 | 0.583 | 0.639 | 0.694 |
| vpreset at 1.8 V | 0.550 V | 0.650 V | 0.750 V | 0.850 V | 0.950 V | 1.050 V | 1.150 V | 1.250 V |

The logic picks the tap after band search (see the loop design note), and holds it for 256 reference cycles before it counts or releases, because C1 follows a tap change through R2, the selector and the string. Their resistance at the output is 8 kohm at tap 3 and tt (9.8 kohm at ss), so C1 settles with a time constant near 1.1 us at tt.

| Sizing item | Value | Reason |
|---|---|---|
| Reference resistor | 36 kohm, l = 155.1 um | 0.9 V / 25 uA |
| Mirror | pfet_01v8_lvt, l = 2, master 10 um, outputs 20 um | lvt gives 0.85 V at the master drain, near the outputs' 1 V, so the copy is close |
| vref divider | 2 x 45 kohm | 20 uA, gate load only |
| Preset string | 8.56 kohm, seven steps of 1.56 kohm, 8.34 kohm, all w = 1.41 um | 64 uA, and a source of at most 7 kohm at the taps |
| Selector | nfet 8/0.15 and pfet 16/0.15 in each gate, three gates in series | 0.2 to 3 kohm over the taps and corners, small beside the string and R2 |
| Start inverters | minimum size | the code is static while a tap is held |
| Amplifier | lvt pair 2/1, tail about 4 uA | input at 0.9 V with room for the tail |
| Compensation | 0.8 pF MIM, mirror gate to vdd | keeps the pole at x (36 kohm) above the crossover |

The top resistor of the string is 0.22 kohm short of its share, because the enable switch drops 8 mV with both strings' current through it. The block has 49 MOSFETs, 34 of them in the selector and its inverters. Its core takes 0.206 mW at tt, and the five 50 uA outputs add 0.45 mW that is drawn from the bias supply pin (0.653 mW at the pin in total). Note that the 0.3 mW budget is met only if the outputs are counted in the blocks that use them.

## Charge pump (circuits/cp.sp)

The pump steers a PMOS source (xsrc) and an NMOS sink (xsink) between vcp and a replica node vrep. Neither source is ever switched off. Each current is a number of 50 uA units (m on the two mirrors) fed by ibias through the diode xdin. The pump was designed at ten units (500 uA) and now runs at eight (400 uA), scaled against the oscillator's measured Kvco. To scale it again, change m on xsink and xsrc together.

The switch gates do not swing to the rails. An output or replica switch that is on has its gate at vcn (sink side) or vlo (source side), so it works as the cascode of its current source and holds nd and pd about 0.4 V from their rails over most of the window. Each level comes from a tenth-size copy of the switch at one 50 uA unit, an eighth of the pump's current, on top of a res_high_po drop (0.38 V for vcn, 0.42 V for vlo) that follows the bias current and so the supply. The copy therefore runs 25% denser than the switch it biases, which puts the levels a few tens of mV further from the rails than a true tenth would. vcn sits near 1.35 V and vlo near 0.35 V at tt. This is what keeps up and down matched across the window without a matching loop: the current sources see almost the same drain voltage wherever vcp is, and only near the window's ends does the switch fall out of saturation.

The replica buffer holds vrep at vcp. It is two single-stage amplifiers with their outputs tied, an NMOS lvt pair that works above about 0.7 V and a PMOS lvt pair that works below about 0.9 V, so it follows over the whole window. A 5 pF MIM on vrep limits its excursion during one-sided pulses.

The drivers are one gate each (NAND, NOR or inverter), so the two switches of a pair see similar delays. Their pull-ups and pull-downs are ratioed so that an output switch closes before its replica switch opens. The sink drivers swing from vss to vcn, and their pull-ups are pfet_01v8_lvt with the well on vcn. A regular PMOS with its well on vdd has a threshold near 1.1 V there and only about 0.2 V of overdrive from vcn, so it starts to conduct only late in the fall of dnb. That is the cause of the corner spread of the static phase offset that the first closed loop showed (see Results). While preset is high, both output switches are held open and a transmission gate (about 0.3 kohm) ties vcp to vpreset. Note that the replica switches still follow up and dn during preset, so pd or nd can rise briefly while preset is high; vcp is held by vpreset then.

| Sizing item | Value | Reason |
|---|---|---|
| Sink unit | nfet_01v8 10.41/1, reference 10/1 | 0.15 V overdrive, saturated at 0.38 V; 4% wider because the sink runs at 0.38 V drain against the diode's 0.75 V |
| Source unit | pfet_01v8 103.3/2, reference 100/2 | l = 2 gives the sharpest knee at 0.4 V; 3% wider, trimmed at tt for equal currents at 0.85 V |
| Sink switches | nfet_01v8 10/0.15 | 0.1 V drop at 500 uA at the bottom of the window |
| Source switches | pfet_01v8 20/0.15 | about 50 fF of gate, switchable inside 200 ps |
| Replica buffer | 50 uA tails, 5 pF on vrep | 0.5 pC one-sided pulse moves vrep by 0.1 V |
| vlo decoupling | 4 pF | absorbs the gate charge of each source switch edge |
| Sink driver pull-ups | pfet_01v8_lvt 8/0.35 (gno), 3/0.35 (gnr), well on vcn | about 0.75 V of overdrive from vcn, so the sink turns on with a delay that follows the corner as the source side does |

The pump has 39 MOSFET instances (53 devices if the two m = 8 arrays are counted by unit). It takes 1.15 mW at tt, not counting the 50 uA input current.

The output is named vcp, as the loop filter's input port. The benches load it with a 40 pF MIM capacitor in place of the filter (its C1), because the filter's R2 and C2 were not part of these runs.

## Results

All figures are schematic simulations with estimated wire loads, from the runs `signoff sim signoff/pll.toml cp` and `bias` of 21 December with the cells as committed. Corners are the specification's: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff (1.89 V, -40 C, res and cap low). The column "tt 1.71 V" is the tt corner run with `--at vdd=1.71`, because the matching window is defined at 1.71 V.

Pump bench (benches/cp.sp, ibias from the bias block at start code 3), eight units. mismatch_pct_mid and mismatch_pct_window at tt are the rows pump_match_mid (at most 3%) and pump_match_window (at most 10%).

| Figure | tt | tt 1.71 V | ss | ff |
|---|---|---|---|---|
| i_up_ua at 0.85 V | 399.3 | 375.2 | 319.6 | 499.5 |
| i_dn_ua at 0.85 V | 401.5 | 379.5 | 320.1 | 503.4 |
| mismatch_pct_085 | 0.55 | 1.13 | 0.17 | 0.77 |
| mismatch_pct_mid (0.55 to 1.15 V) | 1.00 | 1.70 | 0.67 | 1.29 |
| mismatch_pct_window (0.35 to 1.35 V) | 2.29 | 3.32 | 3.45 | 1.77 |
| leak_max_na, both switches off | 0.002 | 0.002 | 0.063 | 0.003 |
| p_cp_mw | 1.15 | 1.03 | 0.88 | 1.52 |
| q_static_fc, equal 200 ps pulses from kit inverters | -9.8 | -11.1 | 1.5 | -21.8 |
| t_offset_ps, the same as a phase offset | -24.6 | -29.7 | 4.6 | -43.6 |
| pulse_gain_pct, up 100 ps wider | 107.9 | 109.4 | 124.2 | 100.8 |
| t_preset_ns, 0 V to within 10 mV, 40 pF | 1271 | 1289 | 1403 | 1026 |

The loop bench reads the pump again at each corner's lock voltage, the mean vtune of its last 20 cycles. Those currents are in the datasheet, Characteristics.

Bias bench (benches/bias.sp). The tap rows of signoff/pll.toml hold the steps between 5.0% and 6.1% of vdd, tap 0 at 0.35 V or more, tap 7 at 1.35 V or less, tap 3 between 0.465 and 0.480 of vdd, and the tracking ratio between 0.433 and 0.450.

| Figure | tt | ss | ff |
|---|---|---|---|
| iref_ua | 24.68 | 19.54 | 31.07 |
| each output, ua | 49.68 | 39.47 | 62.35 |
| track_ratio (ib_cp R2 / vdd) | 0.4416 | 0.4424 | 0.4409 |
| track_ratio at 1.71 V | 0.4405 | 0.4424 | 0.4385 |
| track_ratio at 1.89 V | 0.4426 | 0.4443 | 0.4409 |
| tap 0, tap 3, tap 7 | 0.550, 0.850, 1.250 V | 0.524, 0.808, 1.186 V | 0.576, 0.892, 1.314 V |
| tap_step_min_pct, tap_step_max_pct (of vdd) | 5.557, 5.557 | 5.531, 5.531 | 5.579, 5.579 |
| step between taps | 100.0 mV | 94.6 mV | 105.4 mV |
| tap3_ratio | 0.4723 | 0.4725 | 0.4721 |
| amp_offset_mv | -4.8 | -5.4 | -4.2 |
| p_bias_mw, at the pin | 0.653 | 0.492 | 0.864 |
| p_core_mw, without the outputs | 0.206 | 0.155 | 0.274 |
| i_off_na, en low | 2.7 | 52.3 | 0.7 |
| v_off_max_mv, highest output pin, en low | 130 | 137 | 185 |
| t_start_ns, en high to 99% | 276 | 392 | 172 |

The tracking ratio stays within plus or minus 0.7% over every corner and supply, while the current itself moves by minus 21% and plus 25%. The taps are a fixed share of vdd, so in frequency a step is about 0.26% at tt (42 MHz/V), 0.25% at ss and 0.21% at ff, from the gains that the settle bench fits at the chosen taps.

Read the pulse figures with care. pulse_gain_pct is the extra charge for 100 ps of extra up width, divided by the DC current times 100 ps. Above 100% it means that a 200 ps pulse delivers less than its share because the switches take part of it to settle, so near lock the pump acts about 8% (tt) to 24% (ss) stronger than its DC current. The loop model should take its pump gain from this figure rather than from i_up_ua. The preset settling is set by the string and the selector (8 kohm at tap 3 and tt), not by the switch; with the filter in place, C1 settles through R2 as well, with a time constant near 1.1 us.

q_static_fc drives up, upb, dn and dnb from four kit inverters whose edges coincide. The detector does not deliver such edges, because its dn path reaches the pump about 50 to 80 ps before its up path, so this figure is not the loop's static offset. The offset of the detector and pump together is below.

### Static phase offset

The first closed loop settled to a static phase offset of -47 ps at ff and +22 ps at ss. The cause was the sink drivers' pull-ups. They ran from vcn, near 1.35 V, through two series pfet_01v8 with their well on vdd, whose threshold there is near 1.1 V, so they turned the sink on only late in the fall of dnb, about 110 ps after dnb at every corner, while the source side and the detector's own delays scaled with the corner. The pull-ups are now lvt with their well on vcn.

The scratch runs below (not kept) drive the pfd and cp cells from ref_buf and from tspc_div8 on a 400 MHz clock, hold vcp at 1.0 V, and find the fb phase at which the net pump charge a cycle crosses zero, by interpolation between fb 20 ps early and 20 ps late. The step is at most 3.9 ps and no XSPICE device is present.

| Pump | tt | ss | ff | Spread |
|---|---|---|---|---|
| pull-ups regular, well on vdd (the first loop) | -21 ps | +6 ps | -37 ps | 43 ps |
| pull-ups lvt, well on vcn (committed) | -15.0 ps | -16.8 ps | -11.3 ps | 5.5 ps |
| the same, with a 4.5 um dnb driver PMOS in the detector | -33.8 ps | -38.3 ps | -28.6 ps | 9.7 ps |

The closed loops of 21 December on the earlier design settled to -4.0 ps (tt), -9.0 ps (ss) and -3.7 ps (ff), a spread of 5.3 ps, and the settle bench to -14.2, -22.1 and -13.5 ps (Closed loop on transistors, section Results). Note that these figures depend on the time step by several ps. The settle bench at tt moved from -14.2 to -9.0 ps when its trtol went from 1 to 7, and from -15.4 to -14.2 ps when its largest step went from 10 to 25 ps, so the loop bench, at trtol 7, reads about 10 ps less negative than the finer scratch runs. The loop bench's final offsets are in the datasheet, Characteristics.

## Crossings

`make crossings` ran benches bias and cp once at each of the four crossings of the ranges (the table Block benches at the crossings, run of 21 December from 20:41, schematic). Every bias row holds there. pump_match_window holds everywhere (5.2% at worst), and pump_match_mid holds except at slow and cold (ss, 1.71 V, -40 C), where it is 3.0006% against 3%.

| Figure, bench cp | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| i_up_ua at 0.85 V | 383.2 | 356.0 | 421.8 | 377.1 |
| i_dn_ua at 0.85 V | 393.1 | 354.4 | 423.7 | 379.0 |
| mismatch_pct_085 | 2.54 | 0.44 | 0.44 | 0.50 |
| mismatch_pct_mid | 3.00 | 1.41 | 1.20 | 0.97 |

At slow and cold the source runs 2.5% below the sink in the middle of the window, where the other crossings hold 0.5%. The balance rests on the two width corrections in the sizing table (source units 3% wider and sink units 4% wider than their references), which make up for the difference between each unit's drain voltage and its diode's and were set at tt. With ss devices in the cold that difference costs the source more than the correction gives, which is the likely cause. It was not probed further. The proposed mend is to take the drain-voltage difference out of the balance, for example with a reference for each unit that sits at the unit's own drain voltage, rather than to retune the widths for one crossing. It would move the loop's benches, so it was not made here. signoff/pending lists the case as crossing_pump_match_cold.

## Design failures

- Bias, first amplifier: a PMOS-input amplifier at 0.25 vdd drove an NMOS follower into the resistor. Its output cannot rise above the pair's tail node, about 1.1 V, while the follower's gate needed more, so the current came out 20% low. The amplifier now has an NMOS input at 0.5 vdd and drives the mirror gate directly.
- Bias, mirror: pfet_01v8 needs 1.36 V of gate drive at 20 uA per 5 squares, which left the follower in triode. The mirror uses pfet_01v8_lvt.
- Bias, shared divider: vref and vpreset came from one string, and the amplifier's tail was biased from vpreset. In the first pump transient the precharge of 40 pF from 0 V pulled vpreset, and with it vref and the tail, to ground. The bias block turned off and the pump with it. vpreset now has its own string, and the tail is biased from vref.
- Pump, source headroom: with a pfet_01v8_lvt l = 1 source and its switch at the rails, up fell 13% below down at 1.35 V and 1.71 V, because that source has a soft knee below 0.5 V. The source is now pfet_01v8 at l = 2, and the switches work as cascodes from vlo and vcn.
- Pump, pulse response: 40 um lvt source switches (0.14 pF of gate) could not switch inside a 200 ps pulse. The net charge did not change when up was made 100 ps wider. The switches are now 20 um pfet_01v8 at l = 0.15 with stronger drivers.
- Pump, switching order: the replica switch opened before the output switch closed, pd rose by 50 mV, and each up pulse started with a 20% current overshoot (pulse gain 117%). The driver ratios now close the output switch first (pulse gain 106% at tt).
- Pump, device bins: a single 1043 um PMOS is outside the kit's bins (1010 um at most), so the sources are written as units with m (ten then, eight now).
- Bench: with a 20 ps time-step limit ngspice stopped at a pulse edge with a timestep too small. The limit is 19 ps.
- Pump, static phase offset: the first closed loop settled at -47 ps at ff and +22 ps at ss. The sink drivers' pull-ups, pfet_01v8 from vcn with the well on vdd, had about 0.2 V of overdrive and turned the sink on about 110 ps after dnb at every corner, while everything else scaled with the corner. They are now pfet_01v8_lvt at l = 0.35 with the well on vcn, and the offset of the detector and pump spreads over 5.5 ps instead of 43 ps.
- Bias, selector: the first transmission gates (1 and 2 um) had about 4.5 kohm each at mid supply, and in the pump bench vpreset still sat at 0.78 V instead of 0.85 V 1.49 us after the preset began charging 40 pF from 0 V. The gates are now 8 and 16 um, 0.2 to 3 kohm for the three in series.
- Bias, band search tap: the first string put tap 4 at 0.472 vdd, while the logic runs band search and BIAS at tap 3. The string was moved down by a step, so that tap 3 is the middle of the control window.

## Not run and open

- The mismatch figures are schematic and without device mismatch. No mismatch samples were run.
- The bias amplifier's loop gain and phase margin were not measured. Only the start-up transient was run.
- The pump runs with the real detector and the loop filter in the loop and settle benches. No .noise run was made.
- The crossings ran once on benches bias and cp only (see Crossings). The loop benches were not run there.
- pulse_gain_pct at ss (124%) is the largest departure from the DC current and should be carried into the loop model.
- No bench switches the start code during a run, as START does when it moves from tap 0 to tap 7 and then to the chosen tap. Only the tap levels at DC and the loop at a fixed code have been simulated.
