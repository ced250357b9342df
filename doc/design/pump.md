# Bias block and charge pump

## Bias block (circuits/bias.sp)

The bias block makes one reference current and copies it to five outputs. A divider of two equal res_high_po halves sets vref at half the supply. An NMOS-input amplifier forces the drain of the master PMOS (xmst) to vref, so the 36 kohm reference resistor (w = 1.41 um, the width of the loop filter's R2) carries 0.5 vdd / R, 25 uA at tt. The amplifier drives the gate of every PMOS in the mirror directly, and each output is twice the master, so every `ib_` pin sources 50 uA into the diode-connected NMOS of its block. Pump current times R2 then moves only with the supply.

The amplifier's tail is biased from vref, not from the loop, so the circuit has no zero-current state and needs no start-up device. With x at 0 V the amplifier pulls the mirror gate low and the current comes up.

A second divider gives vpreset = 0.4722 vdd (0.850 V at 1.8 V) from a source of 7 kohm. It is separate from the vref divider, so a load on vpreset never moves the reference. Both dividers hang from one PMOS switch. When en is low, the switch opens, xoff pulls the mirror gate to vdd, and vpreset falls to vss.

| Sizing item | Value | Reason |
|---|---|---|
| Reference resistor | 36 kohm, l = 155.1 um | 0.9 V / 25 uA |
| Mirror | pfet_01v8_lvt, l = 2, master 10 um, outputs 20 um | lvt gives 0.85 V at the master drain, near the outputs' 1 V, so the copy is close |
| vref divider | 2 x 45 kohm | 20 uA, gate load only |
| vpreset divider | 14.6 and 13.3 kohm | 7 kohm source at 64 uA |
| Amplifier | lvt pair 2/1, tail about 4 uA | input at 0.9 V with room for the tail |
| Compensation | 0.8 pF MIM, mirror gate to vdd | keeps the pole at x (36 kohm) above the crossover |

The block has 15 MOSFETs. Its core takes 0.205 mW at tt, and the five 50 uA outputs add 0.45 mW that is drawn from the bias supply pin (0.652 mW at the pin in total). Note that the 0.3 mW budget is met only if the outputs are counted in the blocks that use them.

## Charge pump (circuits/cp.sp)

The pump steers a PMOS source (xsrc) and an NMOS sink (xsink) between vcp and a replica node vrep. Neither source is ever switched off. Each current is a number of 50 uA units (m on the two mirrors) fed by ibias through the diode xdin. The pump was designed at ten units (500 uA) and now runs at eight (400 uA), scaled against the oscillator's measured Kvco. To scale it again, change m on xsink and xsrc together.

The switch gates do not swing to the rails. An output or replica switch that is on has its gate at vcn (sink side) or vlo (source side), so it works as the cascode of its current source and holds nd and pd about 0.4 V from their rails over most of the window. Each level comes from a tenth-size copy of the switch at a tenth of the current, on top of a res_high_po drop (0.38 V for vcn, 0.42 V for vlo) that follows the bias current and so the supply. This is what keeps up and down matched across the window without a matching loop: the current sources see almost the same drain voltage wherever vcp is, and only near the window's ends does the switch fall out of saturation.

The replica buffer holds vrep at vcp. It is two single-stage amplifiers with their outputs tied, an NMOS lvt pair that works above about 0.7 V and a PMOS lvt pair that works below about 0.9 V, so it follows over the whole window. A 5 pF MIM on vrep limits its excursion during one-sided pulses.

The drivers are one gate each (NAND, NOR or inverter), so the two switches of a pair see similar delays. Their pull-ups and pull-downs are ratioed so that an output switch closes before its replica switch opens. While preset is high, both output switches are held open and a transmission gate (about 0.3 kohm) ties vcp to vpreset. Note that the replica switches still follow up and dn during preset, so pd or nd can rise briefly while preset is high; vcp is held by vpreset then.

| Sizing item | Value | Reason |
|---|---|---|
| Sink unit | nfet_01v8 10.41/1, reference 10/1 | 0.15 V overdrive, saturated at 0.38 V; 4% wider because the sink runs at 0.38 V drain against the diode's 0.75 V |
| Source unit | pfet_01v8 103.3/2, reference 100/2 | l = 2 gives the sharpest knee at 0.4 V; 3% wider, trimmed at tt for equal currents at 0.85 V |
| Sink switches | nfet_01v8 10/0.15 | 0.1 V drop at 500 uA at the bottom of the window |
| Source switches | pfet_01v8 20/0.15 | about 50 fF of gate, switchable inside 200 ps |
| Replica buffer | 50 uA tails, 5 pF on vrep | 0.5 pC one-sided pulse moves vrep by 0.1 V |
| vlo decoupling | 4 pF | absorbs the gate charge of each source switch edge |

The pump has 39 MOSFET instances (57 devices if the two m = 10 arrays are counted by unit). It takes 1.33 mW at tt, not counting the 50 uA input current.

The output is named vcp, as the loop filter's input port. The benches load it with a 40 pF MIM capacitor in place of the filter (its C1), because the filter's R2 and C2 were not part of these runs.

## Results

All figures are schematic simulations with estimated wire loads, run with `signoff sim` on the scratch configuration. Corners are the specification's: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff (1.89 V, -40 C, res and cap low). The row "tt 1.71 V" is the tt corner run with `--at vdd=1.71`, because the matching window is defined at 1.71 V.

Pump bench (benches/cp.sp, ibias from the bias block), at ten units (500 uA). One run at tt at eight units (400 uA), the current design, gives 399.3 uA up and 401.5 uA down at 0.85 V, mismatch_pct_mid 1.00% and mismatch_pct_window 2.29%, which are the rows pump_match_mid and pump_match_window of signoff/pll.toml. The other corners have not been rerun at eight units.

| Figure | tt | tt 1.71 V | ss | ff |
|---|---|---|---|---|
| i_up_ua at 0.85 V | 498.2 | 467.9 | 398.6 | 623.4 |
| i_dn_ua at 0.85 V | 500.2 | 472.7 | 398.7 | 627.5 |
| mismatch_pct_085 | 0.40 | 1.02 | 0.04 | 0.66 |
| mismatch_pct_mid (0.55 to 1.15 V) | 0.97 | 1.78 | 0.75 | 1.29 |
| mismatch_pct_window (0.35 to 1.35 V) | 2.78 | 4.47 | 4.24 | 1.95 |
| leak_max_na, both switches off | 0.002 | 0.002 | 0.065 | 0.003 |
| p_cp_mw | 1.33 | 1.19 | 1.01 | 1.75 |
| q_static_fc, equal 200 ps pulses | 1.55 | 3.88 | -3.78 | -3.63 |
| t_offset_ps, the same as a phase offset | 3.1 | 8.3 | -9.5 | -5.8 |
| pulse_gain_pct, up 100 ps wider | 105.7 | 107.5 | 122.2 | 103.3 |
| t_preset_ns, 0 V to within 10 mV, 40 pF | 1216 | 1227 | 1378 | 970 |

Bias bench (benches/bias.sp):

| Figure | tt | ss | ff |
|---|---|---|---|
| iref_ua | 24.68 | 19.54 | 31.07 |
| each output, ua | 49.68 | 39.47 | 62.35 |
| track_ratio (ib_cp R2 / vdd) | 0.4416 | 0.4425 | 0.4409 |
| track_ratio at 1.71 V | 0.4405 | 0.4425 | 0.4386 |
| track_ratio at 1.89 V | 0.4426 | 0.4443 | 0.4409 |
| vpreset_v | 0.8498 | 0.8074 | 0.8923 |
| amp_offset_mv | -4.8 | -5.4 | -4.2 |
| p_bias_mw, at the pin | 0.652 | 0.491 | 0.863 |
| p_core_mw, without the outputs | 0.205 | 0.154 | 0.273 |
| i_off_na, en low | 2.2 | 39.4 | 0.5 |
| v_off_max_mv, highest output pin, en low | 130 | 137 | 185 |
| t_start_ns, en high to 99% | 276 | 392 | 172 |

The tracking ratio stays within plus or minus 0.7% over every corner and supply, while the current itself moves by minus 21% and plus 25%.

Read the pulse figures with care. pulse_gain_pct is the extra charge for 100 ps of extra up width, divided by the DC current times 100 ps. Above 100% it means that a 200 ps pulse delivers less than its share because the switches take part of it to settle, so near lock the pump acts about 6% (tt) to 22% (ss) stronger than its DC current. The loop model should take its pump gain from this figure rather than from i_up_ua. The preset settling is set by the 7 kohm of vpreset, not by the switch; with the filter in place, C1 settles through R2 as well, with a time constant near 1 us.

## Design failures

- Bias, first amplifier: a PMOS-input amplifier at 0.25 vdd drove an NMOS follower into the resistor. Its output cannot rise above the pair's tail node, about 1.1 V, while the follower's gate needed more, so the current came out 20% low. The amplifier now has an NMOS input at 0.5 vdd and drives the mirror gate directly.
- Bias, mirror: pfet_01v8 needs 1.36 V of gate drive at 20 uA per 5 squares, which left the follower in triode. The mirror uses pfet_01v8_lvt.
- Bias, shared divider: vref and vpreset came from one string, and the amplifier's tail was biased from vpreset. In the first pump transient the precharge of 40 pF from 0 V pulled vpreset, and with it vref and the tail, to ground. The bias block turned off and the pump with it. vpreset now has its own string, and the tail is biased from vref.
- Pump, source headroom: with a pfet_01v8_lvt l = 1 source and its switch at the rails, up fell 13% below down at 1.35 V and 1.71 V, because that source has a soft knee below 0.5 V. The source is now pfet_01v8 at l = 2, and the switches work as cascodes from vlo and vcn.
- Pump, pulse response: 40 um lvt source switches (0.14 pF of gate) could not switch inside a 200 ps pulse. The net charge did not change when up was made 100 ps wider. The switches are now 20 um pfet_01v8 at l = 0.15 with stronger drivers.
- Pump, switching order: the replica switch opened before the output switch closed, pd rose by 50 mV, and each up pulse started with a 20% current overshoot (pulse gain 117%). The driver ratios now close the output switch first (pulse gain 106% at tt).
- Pump, device bins: a single 1043 um PMOS is outside the kit's bins (1010 um at most), so the sources are written as ten units with m = 10.
- Bench: with a 20 ps time-step limit ngspice stopped at a pulse edge with a timestep too small. The limit is 19 ps.

## Not run and open

- The mismatch figures are schematic and without device mismatch. No mismatch samples were run.
- The bias amplifier's loop gain and phase margin were not measured. Only the start-up transient was run.
- The pump was not run with the real detector or the loop filter, and no .noise run was made.
- The crossings outside the three corners (slow and cold, fast and hot at low supply) were not run.
- pulse_gain_pct at ss (122%) is the largest departure from the DC current and should be carried into the loop model.
