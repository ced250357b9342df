# Hold and spur benches

Two command benches judge the loop in lock on transistors. The hold bench (benches/hold.py) runs the whole IP, every block of pll_top, for ten reference cycles started in lock, twice. The spur bench (benches/spur.py) runs the reference buffer, detector, pump and filter in lock and turns the ripple on vtune into the reference spur at the oscillator. Both simulate everything they need at the corner that signoff asks for, and share only code.

| Bench | Rows | Figure | Limit |
|---|---|---|---|
| hold | hold_ratio | hold.ratio | exactly 32 |
| hold | hold_sign | hold.correction_sign | at least 1 |
| hold | hold_locked | hold.locked | at least 1 |
| hold | power (tt only) | hold.power_mw | at most 40 mW |
| spur | reference_spur | spur.spur_dbc | at most -42 dBc |

## Hold bench

### Sequence

1. The oscillator bench's deck (benches/vco.py, oscillator, coil and cml_div2) picks the preset band, the band nearest 1.6 GHz at 0.85 V, by bisection over the codes in four or five runs of 32 ns. The chosen band then runs at seven control voltages from 0.45 to 1.35 V.
2. A preset probe runs the whole IP for 120 ns with preset held high and no reference. The oscillator's frequency and the mean of vtune over whole oscillator cycles from 80 to 120 ns give one point of the IP's own tuning curve. The bench fails if the frequencies of the two halves of that window differ by more than 100 ppm, because the oscillator would then still be settling from its start. The band's curve from step 1 is shifted through that point, and the lock voltage is read where the shifted curve crosses 1.6 GHz.
3. A balance run finds the phase offset at which the pump's net charge a cycle is zero at the lock voltage (below).
4. Push probes, at most three of 10 ns each, set the filter's starting voltages, and a start probe of 25 ns finds fb's first rising edge (below).
5. Two runs of the whole IP, late and early, each from time zero to 1 ns after the twentieth reference cycle that follows the first comparison. The first ten cycles are a warm-up in lock, and the ten after the reference's step are judged.

Step 2 matters because the oscillator bench does not carry the bias block's current, the quadrature divider's load or the loop filter on vtune. At tt the IP needs 1.021 V for 1.6 GHz where the oscillator bench gives 0.973 V, and a start 48 mV low would let fb drift by about 26 ps a cycle, more than the correction of 8 to 12 ps a cycle that the runs show. Two preset probes at tt, one without initial filter voltages (vtune at 0.870 V) and one with them (0.936 V), gave the same lock voltage within 0.1 mV.

### Start in lock

The runs start with preset low. C1 (the filter's node `zero`) starts at the lock voltage, and the detector's nodes upi_b and dni_b start high, so up and dn are low and the pump stays idle until the first comparison. Both are set with `.ic`. The reference source is placed so that the first clk_ref edge comes exactly at fb's first rising edge minus the balance point, so the loop runs at its balance point from the first comparison. After ten cycles of this warm-up every later rising edge of the reference moves by 100 ps, earlier for the late run (fb then lags by 100 ps more) and later for the early run. clk_ref's delay after its source is taken from the balance run, which loads clk_ref as the IP does.

The warm-up is there because the oscillator with the filtered tail gate (Oscillator, section Tail noise) is not at its final frequency when fb first rises. Its start lifts the tail gate, which then drains through the filter's short and the input diode over some tens of ns. A scratch run of the preset probe's deck at tt for 160 ns (not one of the benches) read 1.5987 GHz from 16 to 24 ns, 1.6024 GHz from 40 to 48 ns and 1.6035 GHz from 96 to 104 ns with vtune within 8 mV, while the tail gate fell by 5 mV. With the ten cycles judged from the first comparison, as before, the drift of about 0.3% swamped the correction: the late run at tt fell from +115 to -203 ps and the early run fell too, so correction_sign was 0 at tt and ff and locked was 0 at tt.

The oscillator starts from a 250 ps kick. As its swing grows over the first 5 ns the varactors move charge onto vtune, which would leave vtune and vcp 37 mV (ss) to 92 mV (ff) above the lock voltage at 10 ns and relax through R2 over several reference cycles. vcp and vtune therefore start below the lock voltage by an offset that the push probes find. Each probe runs the first 10 ns with the reference absent and measures how far the mean of vcp and vtune stands from the lock voltage between 6.5 and 10 ns. The next offset follows by the secant, and the search stops within 3 mV. The start probe then repeats the chosen start up to 25 ns, checks that up and dn stay low before fb's first edge and that this edge comes after 6 ns, and gives its time. The runs are identical to the start probe until their first reference edge, and to each other until the step.

### Monitor and converter

The IP is in READY with mon_en high and a conversion under way. No RTL converter exists yet, so the converter's outputs come from PWL sources through kit buffers (sky130_fd_sc_hd__buf_2) with a fixed sequence that a converter would produce. The comparator's clock is clk_ref through a kit inverter (comp_clk) and a kit buffer (comp_clkb), so it autozeroes while clk_ref is low and decides while it is high.

| Time | selp | seln | Ladder code |
|---|---|---|---|
| operating point | 0 | 0 | 256 |
| from 1 ns | 0 | 1 | 215, the last reading of the duty of tap0 |
| the step's comparison plus 0.5 ns, then every reference cycle | 0 | 1 | 256, 128, 192, 224, 208, 216, 212, 214, 215 (a 9-bit search) |
| ninth cycle plus 0.5 ns | 1 | 0 | 256, the swapped read begins |

The operating point is taken with the converter idle, because with code 215 and selectors 0 and 1 ngspice's operating point does not converge at ff. The sequence does not follow the comparator's decisions. The monitor's averagers start from the operating point, where the taps are static, and are far from their steady state during the runs. This affects the tap load a little but not the loop.

### Figures

| Figure | Meaning |
|---|---|
| ratio | oscillator rising edges (outp minus outn) after each fb rising edge up to the next, in each of the ten cycles of both runs; the count farthest from 32 |
| correction_sign | +1 when the late run's phase error falls and the early run's rises, each judged by the least-squares slope over the eleven comparisons from the step on, -1 when both move the wrong way, 0 otherwise |
| locked | 1 when every phase error of both runs lies within 150 ps of the balance point and lock_err, read 0.5 ns before each of the ten following clk_ref edges, stays below vdd/2 |
| power_mw | the IP's supply power averaged over the ten whole reference cycles, the larger of the two runs, with 200 fF on each clock output |
| first_late_ps, first_early_ps | fb minus clk_ref at the step's comparison |
| warmup_late_ps, warmup_early_ps | fb minus clk_ref minus the balance point at the last comparison before the step |
| last_late_ps, last_early_ps | fb minus clk_ref at the eleventh comparison from the step on |
| trend_late_ps, trend_early_ps | the slopes, in ps a cycle |
| common_trend_ps | their mean, which is the drift that both runs share |
| balance_ps, vlock_v, vlock_bench_v, push_mv | balance point, lock voltage of the IP and of the oscillator bench, and the start probe's residual push |
| transistors, deck_transistors | MOSFETs of pll_top, and of the deck with the bench's kit cells |

The lock window of 150 ps is the smallest phase error that lock_err flags at any corner (ff with fb leading, from "Reference receiver, feedback divider and detector", section Lock window). The phase error is fb minus clk_ref at vdd/2, positive when fb lags. The supply of the bench's kit cells is separate from the IP's, so the power is the IP's alone.

## Spur bench

The bias block, ref_buf, pfd, cp and lpf run with the oscillator, its coil and cml_div2 as the filter's load, so that vtune sees the varactors as they swing. fb comes from a PWL source with 100 ps edges through a kit buffer and 15 fF (the divider's wire load), and the reference from a 50 ohm source with 100 ps edges through ref_buf. The run has three steps.

1. The band and lock voltage come from the oscillator bench's deck as in the hold bench. The lock voltage of the oscillator bench is used here, and Kvco is the slope of the band's tuning at that voltage.
2. The balance run holds vcp at the lock voltage with a source and steps fb through six offsets, two cycles each after three cycles of settling. The current into the source, integrated from 5 ns before one clk_ref edge to 5 ns before the next, gives the net charge of each cycle. The balance point is interpolated between the two offsets whose charges bracket zero.
3. The spur run starts the filter at the lock voltage, places fb at the balance point and runs 19 reference cycles. The first ten let the oscillator's start and its push on vtune decay. Over the next eight whole cycles a straight line is removed from vtune, and a Hann window keeps the oscillator's own ripple at 3.2 GHz (about 85 mV) out of the harmonics of 50 MHz.

The sideband of narrow-band FM for a ripple of peak A at k times f_ref is Kvco A / (2 k f_ref). The bench prints spur_dbc as the largest of the first five harmonics. It also prints the up and dn edges in lock, each the mean time after the clk_ref edge nearest it over the eight cycles.

## Results

The final figures of the rows hold_ratio, hold_sign, hold_locked, power and reference_spur, from the CI run, are in the datasheet (Characteristics and Power). The runs below came before it, on the schematic with estimated wire loads. Hold: the runs `signoff sim signoff/pll.toml hold --corner C` of 21 December 2026 from 09:21, with the bench's warm-up and step, three at a time on one thread each while three loop runs shared the machine. Spur: the runs `signoff sim signoff/pll.toml spur --corner C` of the same day, made before the oscillator's tail filter was merged.

In the hold runs every hold row was met at every corner. The table keeps the figures that set the start in lock and the margins.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_err, highest sample | 0.00 V | 0.00 V | 0.00 V |
| band | 6 | 4 | 8 |
| lock voltage, oscillator bench | 0.7223 V | 0.9089 V | 0.9203 V |
| lock voltage, whole IP | 0.7415 V | 0.9185 V | 1.0313 V |
| mean vtune over the judged cycles | 0.7460 V | 0.9206 V | 1.0329 V |
| balance point | -28.09 ps | -33.56 ps | -17.92 ps |
| push at 10 ns from a start at the lock voltage | 64.3 mV | 50.1 mV | 56.5 mV |
| vcp and vtune start below the lock voltage by | 84.4 mV | 55.7 mV | 74.1 mV |
| fb's first rising edge | 14.26 ns | 16.38 ns | 12.76 ns |
| warm-up residual, last error before the step less the balance point | +57.4 ps | +41.2 ps | +34.0 ps |
| trend_late_ps | -17.00 | -14.09 | -15.76 |
| trend_early_ps | +2.84 | +8.09 | +6.51 |
| common_trend_ps | -7.08 | -3.00 | -4.63 |
| transistors (with the bench's kit cells) | 625 (737) | 625 (737) | 625 (737) |

The phase error fb minus clk_ref at each comparison, in ps. The warm-up is the same in both runs; comparison 0 is the step's.

| Run | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt warm-up | -18.7 | 47.1 | 66.9 | 73.4 | 72.6 | 67.4 | 60.1 | 50.9 | 40.5 | 29.3 | |
| tt late | 118.4 | 103.9 | 87.3 | 67.5 | 48.6 | 29.2 | 11.6 | -4.7 | -20.4 | -33.5 | -44.8 |
| tt early | -81.6 | -87.6 | -89.7 | -88.9 | -86.3 | -82.6 | -77.9 | -73.2 | -68.3 | -63.5 | -59.2 |
| ss warm-up | -21.8 | 13.9 | 25.4 | 30.1 | 30.5 | 28.3 | 24.2 | 19.0 | 13.5 | 7.6 | |
| ss late | 102.0 | 91.5 | 77.1 | 60.6 | 43.5 | 27.0 | 12.0 | -1.7 | -13.4 | -23.1 | -30.8 |
| ss early | -98.0 | -97.9 | -92.9 | -84.7 | -75.0 | -64.9 | -54.9 | -45.7 | -37.8 | -31.3 | -26.0 |
| ff warm-up | -10.3 | 35.5 | 46.7 | 49.3 | 47.1 | 42.7 | 35.8 | 29.5 | 23.2 | 16.1 | |
| ff late | 108.7 | 95.9 | 80.2 | 61.1 | 42.5 | 24.2 | 7.3 | -8.1 | -20.5 | -31.8 | -40.8 |
| ff early | -91.2 | -91.8 | -87.9 | -81.4 | -73.2 | -65.6 | -57.8 | -50.1 | -43.7 | -37.6 | -33.4 |

Through the warm-up fb first falls behind by 50 to 100 ps, because the oscillator runs slow while its start settles, and the loop is still pulling it back when the reference steps. That residual, 34 to 57 ps late and still falling, is shared by both runs. It is why the late run starts 127 to 147 ps from the balance point and the early run only 54 to 73 ps, and why the early run's trend is the smaller. The early run's trend at tt, +2.84 ps a cycle, is the thinnest margin of the hold rows. A longer warm-up would shrink the residual at the cost of about 50 s of CPU a cycle for each run. The power at tt in the CI run (datasheet, Power) is also within the plan's budget of 22.4 mW.

Spur bench, in which the first harmonic is the largest at every corner:

| Figure | tt | ss | ff |
|---|---|---|---|
| ripple at 50 MHz on vtune, peak | 37.1 uV | 53.7 uV | 64.2 uV |
| Kvco at the lock voltage | 43.43 MHz/V | 39.43 MHz/V | 33.89 MHz/V |
| band and lock voltage | 7, 0.9729 V | 3, 1.0068 V | 11, 0.8532 V |
| balance point | -31.98 ps | -9.41 ps | -45.68 ps |
| fb minus clk_ref over the measured cycles | -32.63 ps | -9.88 ps | -47.04 ps |
| up rises, falls (after clk_ref) | 183.9, 416.0 ps | 256.6, 557.2 ps | 133.5, 323.3 ps |
| dn rises, falls | 143.6, 404.5 ps | 237.3, 549.5 ps | 84.5, 310.6 ps |
| up and dn widths | 232.1, 260.9 ps | 300.6, 312.2 ps | 189.8, 226.1 ps |
| vtune drift over the measured cycles | -50.7 uV a cycle | -2.0 uV a cycle | -20.4 uV a cycle |

In lock dn is wider than up by 29 ps (tt), 12 ps (ss) and 36 ps (ff), because fb leads by the balance point. The balance point at the oscillator bench's lock voltage differs from the hold bench's at the IP's own lock voltage by under 1.5 ps. The drift over the measured cycles is the tail of the oscillator's push on vtune, which the straight line removes.

The spur is sensitive to the placement of fb. A run at tt with fb 2.7 ps from the balance point, about 1.3 fC of net charge a cycle, read 123 uV and -85.4 dBc, because each net charge steps vcp through R2 once a cycle. The margin to -42 dBc stays above 40 dB either way.

## Run time

The plan gives the hold bench about 4 minutes a corner on one thread. It takes 22 to 25 minutes with the warm-up, and it misses that budget.

| Step | tt | ss | ff |
|---|---|---|---|
| band search and tuning, oscillator bench's deck | 52 s | 41 s | 44 s |
| preset probe, 120 ns of the whole IP | 142 s | 146 s | 154 s |
| balance run, 15 cycles of detector and pump | 78 s | 77 s | 82 s |
| push probes of 10 ns and the start probe of 25 ns | 101 s | 74 s | 149 s |
| late and early runs, 415 ns each | 540 s and 466 s | 515 s and 449 s | 601 s and 487 s |
| whole bench, runtime_s | 1379 s | 1302 s | 1517 s |

The two runs alone simulate 2 x 415 ns at 1.1 to 1.5 s a nanosecond. That speed is set by the whole deck's size, not by this bench ("Closed loop on transistors", section Run time). The probes and the balance run add about 6 minutes.

The spur bench takes 125 s (tt), 121 s (ss) and 140 s (ff): about 25 s of tuning, 50 s of balance and 50 s for the 19 cycles of the spur run.

## Blocks that other work changes

The benches were built against the blocks on this branch and assume only their ports.

- The bias block is wired by port name. start0, start1 and start2 get code 3 from tie cells if they appear, as the loop bench ties them. Any other new port stops both benches with an error that names it.
- The detector's nodes upi_b and dni_b and the filter's node zero are named in `.ic` lines. ngspice only warns about an initial condition on a missing node, so the benches fail when that warning appears.
- The monitor takes mon_en high. Its averagers are not given initial conditions, so a monitor with other node names needs no change here.
- The ladder, selectors and comparator are driven through pll_top's ports. A rebuilt monitor or ladder changes the operating point, which may need the idle converter state at other codes.
- The oscillator and first divider are kicked at pll_top's nets outp, outn, d2p and d2n.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| The operating point failed at ff in the first hold deck. | With ladder code 215 and selectors 0 and 1, gmin and source stepping both ran the varactor model's cosh out of range. Code 256 with both selectors at 0 converges. | The converter is idle at the operating point and moves to its reading 1 ns later. |
| The preset probe's operating point failed at ff. | Without initial voltages on the filter, source stepping fails the same way. `.nodeset` did not help. | The preset probe starts the filter at the oscillator bench's lock voltage with `.ic`. |
| An early start probe at tt left vcp 57 mV above the lock voltage at fb's first edge. | The growing tank swing moves charge through the varactors onto vtune. | Push probes set the starting voltages of vcp and vtune below the lock voltage. |
| The push measurement stopped with 4 oscillator edges in its window. | A window of 2.5 ns holds only four cycles at 1.6 GHz. | The window runs from 6.5 to 10 ns and needs four edges, since it measures voltages, not frequency. |
| The balance point at tt came out 2.7 ps early, and the spur read 123 uV and -85.4 dBc instead of 37 uV and -95.9 dBc. | A straight line fitted to all six offsets averaged two slopes, 0.48 fC/ps near zero and 0.40 fC/ps beyond. | The balance point is interpolated between the two offsets that bracket zero. |
| A start at the oscillator bench's lock voltage would drift by tens of ps a cycle. | The oscillator bench lacks the bias block's current, the quadrature divider's load and the filter on vtune, and puts 1.6 GHz 48 mV (tt) to 93 mV (ff) low. | The preset probe measures the IP's own tuning point. |
| The hold rows failed with the filtered oscillator: correction_sign 0 at tt and ff, locked 0 at tt (CI run before this repair; late run at tt from +115 to -203 ps, early run falling too). | The oscillator's frequency settles by about 0.3% over its first 60 ns while its tail gate's start step drains. The preset probe read the lock voltage inside that settling, 75 mV high at tt, and the ten judged cycles began at the first comparison. | The preset probe reads from 80 to 120 ns and checks that the frequency has settled, and the runs hold the balance point for ten cycles of warm-up before the reference steps by 100 ps. |
