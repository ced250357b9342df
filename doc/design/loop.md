# Closed loop on transistors

The loop bench (benches/loop.py) runs pll_top with every cell as transistors and the acquisition logic (rtl/acquire.sv) in Icarus through d_cosim. It starts the loop from the point that the logic's START state would choose, with 1 ns of phase error, and runs 3.5 us. It is a command bench: signoff hands it the corner's models and the cells' netlist, and the script simulates everything it needs at that corner itself.

## Start point

The preset level is one of the bias block's eight taps, chosen by the start code on start0 to start2 (see the pump design note). The bench chooses the band and the code as the logic does after BAND and START, from the oscillator's tuning at its own corner.

1. An operating point of the bias block at each start code gives the eight tap levels at the corner.
2. The oscillator with the coil and cml_div2 runs all 16 bands at tap 3, with the tuning function of the oscillator bench. Band search keeps the band nearest 1.6 GHz there.
3. The same function runs that band at the eight tap levels. A counter over 1024 reference cycles would read floor(f / 32 x 20.48 us) at taps 0 and 7, and the target is 1024.
4. The code is the tap t that minimises |7 e0 + t (e7 - e0)|, where e0 and e7 are the two count errors, with a tie going to the tap nearer the middle. This is the rule of the logic's start_select module.

The code drives start0 to start2 from kit tie cells, and the filter starts at that tap through `.ic`, because the logic holds each tap for 256 reference cycles before it releases the loop. The start offset that the bench prints is the tuning's frequency at the chosen tap against 1.6 GHz. The transistor loop runs about 0.1% slower than the tuning bench at the same control voltage (the bias block and the real divider load, see the loop swaps note), which the counts in the real START state would include.

## Sequence

1. The start point as above, and Icarus compiles rtl/acquire.sv.
2. A probe run of 50 ns holds preset with the reference still until 40 ns. It gives fb's rising edges, the state of the detector before them, and the delay of the reference path from the one reference edge at 40 ns.
3. The closed-loop run starts the reference so that clk_ref meets the second fb edge exactly 1 ns away. go rises 10 ns after the first reference edge, and the logic releases preset at the second.
4. ngspice stops at 3 us to report the CPU time so far, and goes on to 3.5 us.
5. measure/lock.py judges lock over the last 20 reference cycles. The settling time and the static offset are printed only for a run that is locked, and they are taken against the mean phase of those 20 cycles. The RTL's lock flag is printed beside them.
6. An operating point of the pump with its bias block, its output held at the mean vtune of the last 20 cycles, gives the up and down currents at the lock voltage.

The trim codes sit at mid code (32), the ladder at code 256 and the selectors at 0, all from kit tie cells (sky130_fd_sc_hd__conb_1), as a synthesised netlist drives a constant. The comparator's clock is held as in ACQUIRE (comp_clk high, comp_clkb low), and mon_en is low. Each clock output carries 200 fF.

The tank and cml_div2's outputs get a 250 ps current kick at time zero, as in their own benches, because a symmetric LC core and a CML latch otherwise rest at their balance point in simulation.

## Logic in the loop

The acquire module runs in Icarus (`simulation="ivlng"`) between adc_bridge and dac_bridge models whose delays are set to a few ps. Every logic input of the IP enters through a kit buffer (sky130_fd_sc_hd__buf_2), and the logic's own inputs are read behind kit buffers too, so that no bridge loads or drives an analog node directly.

| Port | Net in the deck | Source |
|---|---|---|
| clk | clk_ref through a kit buffer | ref_buf, with 25 fF standing for the rest of the logic's clock pins |
| reset_n | a source that falls at 15 ps and rises at 1 ns | stands for the sequencer |
| go | a source that rises 10 ns after the first reference edge | stands for the sequencer entering ACQUIRE |
| lock_err | lock_err through a kit buffer | the detector's lock window sampler |
| preset | kit buffer into pll_top's preset | the logic |
| locked, lost | recorded | the logic |
| timeout | left open | the logic, 4096 cycles after go |

reset_n starts high and falls at once, because Icarus sees no edge, and so no reset, in a level that holds from time zero. The preset output would then stay low until the first clock edge, and the pump would run from power-up.

Note that ngspice cuts the transient tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE device. The option xtrtol=7 keeps the tolerance that every loop run before the logic used.

## Detector state at release

The tri-state detector keeps whichever reading of the phase its first edges give it. tspc_div8 has no reset, so the detector's power-up state decides whether fb is seen 1 ns late or 19 ns early. The probe shows that state. When up is high before the first fb edge, the reference is placed so that fb lags by 1 ns, and otherwise so that it leads by 1 ns. At all three corners fb leads.

Because fb leads, the dn pulse of the release comparison has all but ended when preset falls, about 0.2 ns after the reference edge, so the pump does not act on it. The first comparison that the bench reports is therefore the next one, which still sees about 1 ns.

## Results

The final figures of the loop bench, from the CI run, are in the datasheet, Characteristics (lock, settling, static phase offset, model agreement and the pump currents at the lock voltage), and its run time rows loop_runtime and loop_minutes are in the README, Results. The runs of this section came before the CI run. They are kept for the start point, the failures and the attempts on the run-time rows.

Schematic with wire loads: the runs `signoff sim signoff/pll.toml loop --corner C` of 21 December at tt, ss and ff, all three at once on one thread each, with the deck as committed. The settling time counts from the reference edge of the first comparison after release, and it and the offset are taken against the mean phase of the last 20 cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| RTL lock flag set, after the first comparison | 1.740 us | 1.460 us | 2.220 us |
| band kept by band search at tap 3 | 7 | 3 | 11 |
| counts at tap 0 and tap 7 | 1013, 1032 | 1009, 1028 | 1018, 1036 |
| start code and level | 4, 0.950 V | 6, 1.092 V | 2, 0.787 V |
| start offset by the tuning | -0.065% | +0.210% | -0.142% |
| first phase error after release | -955 ps | -1022 ps | -929 ps |
| overshoot | 336 ps | 0 | 582 ps |
| settling to within 10 ps | 2.199 us | 1.536 us | 1.780 us |
| static phase offset, last 20 cycles | -4.00 ps | -8.97 ps | -3.74 ps |
| spread of fb edges, last 20 cycles | 0.79 ps | 0.39 ps | 0.15 ps |
| oscillator frequency error, last 20 cycles | 3.7 ppm | -1.9 ppm | 0.5 ppm |
| mean vtune, last 20 cycles | 1.017 V | 1.023 V | 0.949 V |
| pump up and down at that vtune | 398.8, 402.0 uA | 319.2, 320.5 uA | 499.2, 503.9 uA |
| transistors | 766 | 766 | 766 |
| CPU time of the first 3 us | 3,637 s | 3,399 s | 3,957 s |
| CPU time of the whole 3.5 us | 4,304 s | 4,049 s | 4,709 s |
| CPU time of the whole bench (loop_minutes) | 72.7 min | 68.5 min | 80.6 min |

Every corner locks within 3.5 us, and the RTL raises its lock flag 64 clean cycles after the error has come inside the detector's lock window. At ff the overshoot of 582 ps lies outside that window (under 150 ps with fb leading, about 225 ps lagging), so the flag comes last there.

At ss band search leaves the oscillator 0.52% slow at tap 3, and the counts move the start to tap 6, where the tuning puts it 0.21% fast. From there the loop settles in 1.54 us without overshoot. At tt and ff the start taps are 4 and 2, 0.07% and 0.14% from the target by the tuning. The transistor loop runs about 0.1% slower than the tuning bench at the same control voltage, which the first errors include.

The static phase offsets lie within 5.3 ps of each other. The first loop spread from -46.9 ps at ff to +21.6 ps at ss. The cause and the fix are in the pump design note (Static phase offset). Finer scratch runs there put the offsets at -11 to -17 ps, because the loop's time step and tolerance move them by several ps.

vtune carries a ripple of about 89 mV amplitude at twice the oscillator frequency in the tt run. It comes from the varactors and is also seen in the oscillator bench. The filter's third pole does not reach it, because C3 is mostly the varactor itself. The lock transient (doc/lock_transient.png) is the tt run's plot.

The first closed loop, of 20 December (a deck with a fixed preset level of 0.472 vdd, no logic and 3 us), gave the figures below. ss was not locked at 3 us, because its preset band left the oscillator 0.6% slow.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| settling to within 10 ps | 2.28 us | 2.54 us | 1.68 us |
| static phase offset | -28.4 ps | 21.6 ps | -46.9 ps |
| spread of fb edges | 3.2 ps | 10.26 ps | 0.48 ps |
| run time of the closed loop, 3 us | 2,939 s | 2,809 s | 3,087 s |

### Runs on the merged design

The runs `signoff sim signoff/pll.toml loop --corner C` of 21 December from 10:15, all three at once on one thread each, with the rebuilt monitor, ladder and comparator, the oscillator's filtered tail and the monitor's park devices (schematic with wire loads). The table above is from the earlier design.

Every corner locked, and the RTL's flag was set at the end.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, start code, start level | 6, 2, 0.750 V | 4, 4, 0.903 V | 8, 3, 0.892 V |
| first error after release | -986 ps | -977 ps | -917 ps |
| overshoot | 126 ps | 181 ps | 571 ps |
| settling to 10 ps, from the first comparison | 1.26 us | 1.96 us | 1.92 us |
| the RTL's lock flag set | 1.48 us | 1.40 us | 2.08 us |
| static phase offset | +3.19 ps | -2.56 ps | +3.89 ps |
| spread and frequency error at the end | 0.03 ps, 0.05 ppm | 0.56 ps, 2.7 ppm | 0.25 ps, 0.9 ppm |
| vtune at the end | 0.742 V | 0.913 V | 1.031 V |
| pump up and down at that vtune | 399.5, 401.1 uA | 319.5, 320.3 uA | 498.9, 504.3 uA |
| model_agreement, largest difference over the reference edges, share of the first error | 3.8% | 3.8% | 38.9% |
| loop_runtime, CPU of the first 3 us | 2207 s | 2138 s | 2470 s |
| loop_minutes, the whole bench | 46.2 | 44.5 | 51.2 |
| transistors in the deck's IP | 633 | 633 | 633 |

At ff the start point is 0.35% slow. The bench counts the taps on the oscillator bench's deck, as the model takes its lock point there, and at ff that deck puts 1.6 GHz at 0.921 V where the whole IP needs 1.031 V (the hold bench's preset probe finds 1.0313 V). The transistor loop therefore pulls in a frequency error as well as the 1 ns phase error and overshoots by 571 ps, which the model, started near the target, does not show. Counting the taps on the whole IP would remove the difference; it has not been tried.

## Settle bench

Where the loop run takes over 30 minutes a corner, the settling run with a behavioural oscillator and dividers serves in its place. The settle bench (benches/settle.py) runs ref_buf, pfd, cp, bias and lpf as transistors with the acquire RTL through d_cosim, and replaces vco, the coil, cml_div2, qdiv and tspc_div8 with a phase-domain oscillator fitted at its own corner.

1. The bench chooses the band and the start code exactly as the loop bench does, and tunes the band at 0.35 V, the eight taps and 1.35 V with the oscillator bench's function.
2. The oscillator's rate follows that tuning curve, linearly between the ten points. Its vtune load is the transistor oscillator's own capacitance while it oscillates, from the charge that a 50 mV step of vtune draws between tank edges of equal phase, less the charge of a run without the step.
3. fb is a 100 ps ramp at each whole cycle of the oscillator's phase, through a kit buffer and 10 fF of route.
4. A probe and the run follow the loop bench: the logic releases preset at the comparison that sees 1 ns of phase error, and the run lasts 3.5 us with steps of at most 25 ps.

The start offset is the fitted oscillator's at the chosen tap, and the row settle_start_offset holds it to 0.3%.

The final figures of the settle bench, from the CI run, are in the datasheet, Characteristics. The runs below, `signoff sim signoff/pll.toml settle --corner C` of 21 December, one thread each, schematic blocks around the fitted oscillator, are on the earlier design. Every corner locked, and the RTL's flag was set at the end.

| Figure | tt | ss | ff |
|---|---|---|---|
| RTL lock flag set, after the first comparison | 1.42 us | 1.48 us | 2.12 us |
| band, start code, level | 7, 4, 0.950 V | 3, 6, 1.092 V | 11, 2, 0.787 V |
| start offset of the fitted oscillator | -0.065% | +0.210% | -0.142% |
| Kvco at the start tap | 43.0 MHz/V | 41.5 MHz/V | 33.5 MHz/V |
| oscillator capacitance on vtune | 1.464 pF | 0.953 pF | 1.835 pF |
| first phase error after release | -975 ps | -1027 ps | -962 ps |
| overshoot | 196 ps | 0 | 336 ps |
| settling to within 10 ps | 1.982 us | 1.923 us | 1.594 us |
| static phase offset | -14.19 ps | -22.05 ps | -13.45 ps |
| spread of fb edges | 0.34 ps | 0.99 ps | 0.48 ps |
| frequency error | 1.4 ppm | -2.4 ppm | 1.2 ppm |
| CPU time of the settling run | 205 s | 191 s | 215 s |
| CPU time of the bench | 4.6 min | 4.3 min | 4.8 min |

The settle bench agrees with the transistor loop on the start point at every corner and within 0.4 us on the settling time. It overshoots less at tt and ff, where its oscillator runs at the tuning's frequency and the transistor loop about 0.1% slower. Its offsets are the detector's and pump's at a step of 25 ps and trtol 1 (see the pump design note for their sensitivity to the step).

## Run time

With the largest step at 12.5 ps the run takes 80,600 time points a microsecond, and ngspice needs 3.85 Newton iterations for each, or 1.09 million for 3.5 us at tt.

| Change | CPU time of 3 us at tt |
|---|---|
| default solver, estimate from a 0.3 us run | about 3,500 s |
| KLU (`.options klu`) | 2,958 s |
| KLU, the same deck, with the ss and ff runs beside it | 2,939 s |
| KLU, without the monitor, ladder and comp (benches/swap_oscillator.py) | 1,200 s |
| KLU, with the tap selector and the logic, trtol cut to 1 by ngspice | not run to 3 us; 375 s for the first 0.25 us |
| KLU, with the tap selector and the logic, xtrtol=7 (the committed deck) | 3,637 s |

Four attempts on the budget are recorded.

1. KLU halves the factor and solve time, which saves 20%.
2. Tolerances (reltol 2e-3, vntol 10 uV, abstol 1 nA) changed the iteration count by less than 6%, so they were left at their defaults.
3. ngspice's device bypass halved the load time but kept the oscillator from starting in a 20 ns probe. A second try in the whole deck, with the kick and gmin of 1e-10 S, cut a 30 ns run at tt from 15.5 s to 11.9 s, but the probe's first usable fb edge came at 24.0 ns instead of 13.6 ns, and at ff the operating point failed. It is not used.
4. ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE device. With the logic in the deck and trtol at 1, the ss run had used 2,485 s for its first 0.899 us (about 2,760 s/us) when it stopped. With xtrtol=7 the same corner took 3,399 s for 3 us (1,133 s/us). The time points differ by only 11%, so most of the cost was extra Newton iterations.

The deck of those runs needed 3,637 s for the first 3 us at tt against the 1,500 s of loop_runtime, and 69 to 81 minutes of CPU a corner for the whole bench against the 30 minutes of loop_minutes. It is slower than the first loop's 2,939 s because it holds 34 more transistors in the tap selector and the logic with its bridges, and because it takes 3.85 iterations a time point against about 3.5. Other benches ran on the machine beside the three corners (load average 5 to 6 on 8 cores), which may account for part of the difference.

A profile of 100 ns runs of the first loop deck at tt, all run at once on one thread each (not kept), splits the cost:

| Deck | Analysis time of 100 ns |
|---|---|
| whole loop | 75.9 s |
| without the ladder | 59.2 s |
| without the monitor | 63.9 s |
| without the comparator | 72.1 s |
| without all three | 33.5 s |

Every variant takes the same 8,079 steps and about 31,000 Newton iterations; the device load time is what grows. The monitor, the ladder and the comparator do nothing in this run, yet they take 56 to 60% of its time. Together they hold 328 transistors and about 2,200 of the deck's equations, most of them the ladder's 162 res_high_po units, each of which adds an inner node and two parasitic capacitors. The budget therefore rests on redrawing those blocks with far fewer devices and nodes, and the rows loop_runtime and loop_minutes must be run again on the loop deck once they are.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| The first closed-loop run started with a 20 ns down pulse that threw vcp far below the window. | The detector's power-up state had dn high, and the pump was live from time zero. | Hold preset, which keeps the pump off, until the detector has seen an fb and a reference edge, and read its state from a probe run. |
| A run stopped at the bench's 60 minute limit. | 3 us of the whole deck takes about 50 minutes on one thread. | The bench allows 150 minutes, since the runs with the logic took up to 82 minutes of wall time. The budget misses stand as the rows loop_runtime and loop_minutes. |
| The preset band search failed after the oscillator's tail was enlarged. | 1.6 GHz needed 0.97 V on the preset band, outside the 0.75 to 0.95 V that the tuning covered. | The tuning covers the whole window. The bench now tunes the kept band at every tap. |
| The operating point at ff failed with a singular matrix, and the probe run stopped. | Newton's first steps drove the varactor model's cosh out of range, and gmin and source stepping both failed. The oscillator bench's smaller deck converges at ff. | gmin is raised from 1e-12 to 1e-10 S in the loop deck, which leaks 0.1 nA a volt across each junction. Source stepping then completes. |
| The bench stopped a run whose operating point had converged. | The bench took ngspice's warning of a singular matrix during source stepping for a failure. | The bench fails on an aborted analysis or a failed operating point, not on that warning. |
| The probe's preset input had two equal time points. | The release time of 1 s was printed with six digits, so the 100 ps edge vanished. | The probe releases at twice its own length, printed with nine digits. |
| The first loop at ss was still settling at 3 us (spread 10.26 ps). | The fixed preset level left the oscillator 0.6% slow in the band that band search keeps, so the loop pulled in a large frequency error. | The selected start point: eight preset taps, the tap chosen from counts at taps 0 and 7, and a run of 3.5 us. ss now starts 0.21% fast and settles in 1.54 us. |
| The static phase offset spread from -46.9 ps at ff to +21.6 ps at ss. | The pump's sink drivers turned the sink on about 110 ps after dnb at every corner (see the pump design note). | lvt pull-ups with their well on vcn. The loop's offsets now lie within 5.3 ps. |
| With the logic in the deck, preset stayed low until the first clock edge, and the probe ran with the pump live. | reset_n was held low from time zero, which gives Icarus no edge, so the acquire module was never reset. | reset_n starts high and falls at 15 ps. |
| The first comparison saw 1.47 ns of phase error instead of 1 ns. | The reference was placed against fb without the reference path's delay of about 180 ps, and the oscillator drifted while preset was held. | The probe starts the reference at 40 ns and measures that delay, and the reference is placed against the fb edge of the release comparison itself. |
| The ss run with the logic stopped at 0.899 us with a timestep too small, after the varactor model's cosh went out of range. | A numerical failure of Newton's method; nothing in the waveforms was out of the ordinary. The run had trtol at 1, which ngspice sets for XSPICE devices. | With xtrtol=7 the same corner runs to 3.5 us. The failure may come back with another deck or corner, because the cause is numerical. |
| The loop with the logic took 375 s for its first 0.25 us at tt and 2,485 s for 0.899 us at ss. | ngspice cut trtol to 1 for the XSPICE devices, which more than doubled the CPU time of each time point. | xtrtol=7, recorded as the fourth attempt on the budget. |
| The settle bench took 599 s of CPU at tt. | A largest step of 10 ps, which set 101,000 time points a microsecond. | 25 ps, 205 s, which moved the offset by 1.2 ps and the settling time by 0.01 us. |
| The loop runs of 21 December from 09:04 with the filtered oscillator did not lock: vtune ran to the rail at tt and ff, and sat at 0.26 V at ss. | The shunt of 10 Gohm on every node (rshunt), added for the operating point at ff, moved the oscillator about 3% fast in the loop deck (probe at tt: 1.648 GHz with it, 1.600 GHz without it and 1.601 GHz with 1e12 ohm), so no tap or band brought it to 1.6 GHz. The hold deck, without the shunt, had shown the IP's lock voltage in range. | The floating nodes that the operating point needed the shunt for were in the disabled monitor, which now holds them (monitor note, Design failures). The shunt is gone. |

## Not run

The loop and settle benches ran only at tt, ss and ff, without mismatch and on schematics. The run-time table above is from the earlier design; the runs on the merged design give 2207, 2138 and 2470 s for 3 us.
