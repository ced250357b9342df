# Closed loop on transistors

The loop bench (benches/loop.py) runs pll_top with every cell as transistors, from preset, for 3 us. It is a command bench: signoff hands it the corner's models and the cells' netlist, and the script simulates everything it needs at that corner itself.

## Sequence

1. An operating point of the bias block gives the preset level (vpreset) at the corner.
2. The oscillator with the coil and cml_div2 runs all 16 bands at 0.35 V, the preset level and 1.35 V (48 runs of 32 ns, the functions of the oscillator bench). The preset band is the one nearest 1.6 GHz at the preset level, as band search will choose it.
3. A probe run of 50 ns holds preset high with the reference still. It gives fb's rising edges and the state of the detector before them.
4. The closed-loop run holds preset until 5 ns after the first usable fb edge and then releases it. The reference is placed so that the first comparison after release sees 1 ns of phase error.
5. measure/lock.py judges lock over the last 20 reference cycles, and the script writes the lock transient.

The filter starts at the preset level through `.ic`, and the preset switch holds it there until release. The trim codes sit at mid code (32), the ladder at code 256 and the selectors at 0, all from kit tie cells (sky130_fd_sc_hd__conb_1), as a synthesised netlist drives a constant. The preset input comes through a kit buffer. Each clock output carries 200 fF.

The tank and cml_div2's outputs get a 250 ps current kick at time zero, as in their own benches, because a symmetric LC core and a CML latch otherwise rest at their balance point in simulation.

## Detector state at release

The tri-state detector keeps whichever reading of the phase its first edges give it. tspc_div8 has no reset, so the detector's power-up state decides whether fb is seen 1 ns late or 19 ns early. The probe shows that state. When up is high before the chosen fb edge, the reference is placed 1 ns ahead of fb, and otherwise 1 ns behind it, so the first comparison after release is 1 ns either way. At tt fb leads.

## Results

Schematic with wire loads: the runs `signoff sim signoff/pll.toml loop --corner C` of 20 December at tt, ss and ff, all three at once on one thread each, with the deck as committed. An earlier ss run's measurement had stopped because its record ended 0.04 ns after the last oscillator edge and before a reference edge, so the lock window did not fit; measure/lock.py now ends the window one reference cycle earlier in that case. The tt and ss phase figures of these runs equal those of the earlier runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 0 | 1 |
| preset band | 7 | 3 | 11 |
| preset level | 0.850 V | 0.807 V | 0.892 V |
| first phase error after release | -1220 ps | -1268 ps | -1186 ps |
| overshoot | 637 ps | 835 ps | 297 ps |
| settling to within 10 ps | 2.28 us | 2.54 us | 1.68 us |
| static phase offset, last 20 cycles | -28.4 ps | 21.6 ps | -46.9 ps |
| spread of fb edges, last 20 cycles | 3.2 ps | 10.26 ps | 0.48 ps |
| oscillator frequency error, last 20 cycles | 14.4 ppm | 46.8 ppm | 1.2 ppm |
| mean vtune, last 20 cycles | 1.018 V | 1.026 V | 0.949 V |
| transistors | 732 | 732 | 732 |
| wall time of the closed-loop run, three corners at once | 2939 s | 2809 s | 3087 s |

The settling time counts from the reference edge of the first comparison after release. At tt the bench printed 2.31 us from time zero before it counted that way, which is 2.28 us from the first comparison.

At ss the loop is still settling at 3 us. Its spread of 10.26 ps misses the 10 ps criterion and the frequency error of 46.8 ppm just meets 50 ppm, so lock_corners is not met there. The preset band at ss leaves the oscillator about 0.6% slow at the preset level, because the band step is 1.1% there, so the loop pulls in a larger frequency error, overshoots by 835 ps and then settles on the slow tail of the filter's zero (R2 C1 is near 0.95 us at ss). A longer run, or a start nearer the lock voltage, would show lock; the faster settling needs the loop model to weigh the zero against the margin.

At ff the loop locks: the preset band puts 1.6 GHz at 0.851 V, 0.04 V below the preset level, so the oscillator starts only about 0.1% fast, the overshoot is 297 ps and the error settles in 1.68 us. Its static offset of -46.9 ps is the largest of the three corners; the spur and hold benches, which are not built, will judge what it costs.

The first error is 1220 ps rather than 1000 ps because vtune moves while preset is held. The oscillator's start-up pumps the varactors' charge into vtune, and the preset switch, with vpreset's 7 kohm source, pulls it back only slowly. The probe and the closed-loop run are identical until the first reference edge, so the error is measured, not assumed.

The phase error crosses zero at 0.18 us and overshoots to +637 ps at 0.37 us. The preset band leaves the oscillator 0.3% slow, so the frequency error opposes the 1.2 ns lead. At 3 us the error still moves by about 0.35 ps a cycle, so -28 ps is not yet the static offset. With the behavioural oscillator (benches/swap_detector.sp) the detector and pump settle to -41 ps.

vtune carries a ripple of about 85 mV amplitude at twice the oscillator frequency. It comes from the varactors and is also seen in the oscillator bench. The filter's third pole does not reach it, because C3 is mostly the varactor itself.

## Run time

The deck has 4,530 equations, and ngspice needs about 3.5 Newton iterations for each 12.5 ps step, or 850,000 iterations for 3 us. Device evaluation takes two thirds of each iteration and the matrix the rest.

| Change | CPU time of 3 us at tt |
|---|---|
| default solver, estimate from a 0.3 us run | about 3,500 s |
| KLU (`.options klu`) | 2,958 s |
| KLU, the same deck, with the ss and ff runs beside it | 2,939 s |
| KLU, without the monitor, ladder and comp (benches/swap_oscillator.py) | 1,200 s |

KLU halves the factor and solve time, which saves 20%. Tolerances (reltol 2e-3, vntol 10 uV, abstol 1 nA) changed the iteration count by less than 6%, so they were left at their defaults. ngspice's device bypass halved the load time but kept the oscillator from starting in a 20 ns probe, so it is not used. A second try put bypass into the whole loop deck as it is now, with the kick and gmin of 1e-10 S. In a 30 ns run at tt it cut the analysis from 15.5 s to 11.9 s, but in the bench at tt the probe's first usable fb edge came at 24.0 ns instead of 13.6 ns, so bypass changes how the oscillator starts, and at ff the operating point failed. It is not used.

These three tries (KLU, tolerances, bypass) are the recorded attempts on the budget. A profile of 100 ns runs of the deck at tt, all run at once on one thread each (build/dev/prof, not kept), splits the cost:

| Deck | Analysis time of 100 ns |
|---|---|
| whole loop | 75.9 s |
| without the ladder | 59.2 s |
| without the monitor | 63.9 s |
| without the comparator | 72.1 s |
| without all three | 33.5 s |

Every variant takes the same 8,079 steps and about 31,000 Newton iterations; the device load time is what grows, from 5.4 s to 10.8 s in 30 ns. The core alone would need about 1,000 s for 3 us, so the budget asks the three idle blocks to cost less than half of what they cost now. That is a redesign of the ladder and the monitor, not a setting, and it is left for the issue that works on them.

The monitor, the ladder and the comparator do nothing in this run, yet they take 60% of its time by the 3 us runs (1,200 s against 2,958 s) and 56% by the 100 ns profile. Together they hold 328 transistors and about 2,200 of the deck's equations, most of them the ladder's 162 res_high_po units, each of which adds an inner node and two parasitic capacitors.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| The first closed-loop run started with a 20 ns down pulse that threw vcp far below the window. | The detector's power-up state had dn high, and the pump was live from time zero. | Hold preset, which keeps the pump off, until the detector has seen an fb and a reference edge, and read its state from a probe run. |
| A run stopped at the bench's 60 minute limit. | 3 us of the whole deck takes about 50 minutes on one thread. | The bench allows 120 minutes. The budget miss stands as the row loop_runtime. |
| The preset band search failed after the oscillator's tail was enlarged. | 1.6 GHz needed 0.97 V on the preset band, outside the 0.75 to 0.95 V that the tuning covered. | The tuning covers the whole window: 0.35 V, the preset level and 1.35 V. |
| The operating point at ff failed with a singular matrix, and the probe run stopped. | Newton's first steps drove the varactor model's cosh out of range, and gmin and source stepping both failed. The oscillator bench's smaller deck converges at ff. | gmin is raised from 1e-12 to 1e-10 S in the loop deck, which leaks 0.1 nA a volt across each junction. Source stepping then completes. |
| The bench stopped a run whose operating point had converged. | The bench took ngspice's warning of a singular matrix during source stepping for a failure. | The bench fails on an aborted analysis or a failed operating point, not on that warning. |
| The probe's preset input had two equal time points. | The release time of 1 s was printed with six digits, so the 100 ps edge vanished. | The probe releases at twice its own length, printed with nine digits. |
