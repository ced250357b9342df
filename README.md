# Quadrature sampling clock PLL

This IP is an integer-N LC PLL in SKY130 at 1.8 V. It locks a 1.6 GHz LC oscillator to a 50 MHz reference and divides it into four 400 MHz phases (clk0, clk90, clk180, clk270) for an 800 MS/s two-way interleaved flash ADC. Phases 0 and 180 sample the two sub-ADCs on their rising edges, and phases 90 and 270 release the comparators' autozero. A monitor averages each phase and each adjacent XOR pair on RC filters and converts them with an autozeroed comparator and a resistor ladder, so that the control logic can trim duty, 0/180 spacing and quadrature.

Every analog block is a first-cut transistor circuit, and the closed loop locks on transistors at the typical corner. The control logic, the loop model, the trim and the layout are not built yet, and signoff/pending lists every part and row still open.

```
 ref_in 50 MHz -- ref_buf --+-- pfd -- cp -- lpf -- vtune -- vco == coil (pi model, outside the blocks)
                            |    ^                             ||  1.6 GHz differential
                            |    | fb 50 MHz                   cml_div2 == 800 MHz
                            |    +--- tspc_div8 <-- ck400 --- qdiv == clk0 clk90 clk180 clk270 (200 fF each)
                            |                                  | taps
                            +-- clk_ref -- logic <-- comp <-- monitor, ladder
```

## Getting started

You need the `signoff` command, ngspice and the SKY130 PDK under $PDK_ROOT. signoff is the project's sign-off tool: it runs the benches at each corner and judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make          # closed loop on transistors at tt, and its plot in doc/lock_transient.png
make test     # unit tests, then signoff run signoff/pll.toml
```

`make vco` runs the oscillator bench and writes doc/vco_tuning.png. `make behavioural` runs the behavioural loop and the loop's AC deck, and `make swaps` runs the three steps between the behavioural and the transistor loop (doc/design/loop-swaps.md). Set CORNER=ss or CORNER=ff for another corner. Python packages go into a virtual environment under build/.

## Results

Every figure below is from the schematic with estimated wire loads. Nothing is extracted and nothing comes from the model yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| vco_low, lowest frequency of band 15 | at most 1.56 GHz | 1.4705 | 1.3951 | 1.5353 | bench vco |
| vco_high, highest frequency of band 0 | at least 1.64 GHz | 1.7391 | 1.6731 | 1.7972 | bench vco |
| vco_overlap, smallest overlap of adjacent bands | at least 1 MHz | 22.22 | 21.63 | 22.58 | bench vco |
| lock_typical and lock_corners, lock from preset with a 1 ns phase error | 1 | 1 | 0 | 1 | bench loop |
| settling to within 10 ps of the final phase, from the first comparison | | 2.28 us | 2.54 us | 1.68 us | bench loop |
| static phase offset, fb against ref | | -28.4 ps | 21.6 ps | -46.9 ps | bench loop |
| transistors in the loop deck | at most 900 | 732 | | | bench loop |
| wall time of 3 us of the loop, one thread | at most 1500 s | 2939 s | 2809 s | 3087 s | bench loop |
| Kvco at 0.85 V on the preset band | | 41.7 MHz/V | 45.3 MHz/V | 35.4 MHz/V | bench vco |
| closed-loop bandwidth of the linear loop around the filter, Kvco within 20% | 1.3 to 2.8 MHz | 1.57 to 2.52 | 1.49 to 2.37 | 1.67 to 2.68 | bench loop_ac |
| phase margin of the same loop | at least 50 deg | 54.7 | 53.8 | 54.8 | bench loop_ac |

The oscillator figures are one run of the vco bench at each corner. The tuning curves at tt are in doc/vco_tuning.png, and the lock transient at tt is in doc/lock_transient.png, both written by the benches. The loop's run time misses its budget of 1500 s; in a whole `signoff run`, where the other benches run beside it, the closed-loop run at tt took 3271 s in one such run and 3004 s in the next. A whole `signoff run` took 58 minutes on this machine (the CI run of 20 December on a clean clone), most of it the loop bench at the three corners side by side. The loop without the monitor, ladder and comparator runs in 1200 s (doc/design/loop-swaps.md), so those three blocks, which do nothing in this run, take 60% of it (doc/design/loop.md).

The bandwidth and margin rows of the specification are judged on the loop model, which is not built yet. The linear loop around the kit's filter (benches/loop_ac.sp) stands in for it. doc/datasheet.md gives the block figures, and the block's design note in doc/design/ gives each result by run.

## Blocks

doc/blocks.md lists the ports, conventions and budgets of every cell. Each block has a design note in doc/design/ with its sizing, its results by run and the design failures met on the way.

| Cell | Function | Transistors | Power at tt |
|---|---|---|---|
| bias | res_high_po reference current, five 50 uA outputs, preset level | 15 | 0.65 mW |
| ref_buf | reference receiver | 8 | 0.015 mW |
| pfd | tri-state detector of TSPC flops with a delayed reset, lock-window sampler | 59 | 0.027 mW |
| cp | current-steering pump, 400 uA, with replica buffer and preset switch | 39 | 1.15 mW |
| lpf | third-order filter of cap_mim_m3_1 and res_high_po | 0 | |
| vco | NMOS/PMOS cross-coupled LC core, 4-bit MIM bank, MOS varactors | 18 | 6.26 mW |
| cml_div2 | CML divide-by-2 | 15 | 2.43 mW |
| qdiv | CML latch pair, CML-to-CMOS converters, edge trim with two 6-bit DACs a phase, output buffers, monitor taps | 215 | 6.96 mW |
| tspc_div8 | three TSPC divide-by-2 stages | 35 | 0.023 mW |
| monitor | RC averagers, mirrored XOR pairs, two 16:1 selectors | 140 | 0.22 mW from the taps |
| ladder | 512-step window ladder, mirror taps | 138 | 0.025 mW |
| comp | fully differential autozeroed comparator | 50 | 0.047 mW |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| vco | command, benches/vco.py | oscillator with the coil and cml_div2 as its load, 16 bands at five control voltages |
| loop | command, benches/loop.py | preset level and band from the corner's own bias and oscillator runs, then the whole transistor loop from preset with a 1 ns phase error for 3 us |
| vco_drift | command, benches/vco_drift.py | band chosen at -40 C and locked at 125 C, and the reverse |
| loop_ac | deck | linear phase-domain loop around the kit's filter, Kvco within 20% |
| behav_loop | deck | behavioural oscillator, divider, detector and pump around the kit's filter |
| bias, cp, ref_buf, pfd, tspc_div8, div2, div2_sense, qdiv, qdiv_dac, monitor, ladder, comp_decide | deck | one block with its neighbours as loads, figures for the rows of signoff/pll.toml; no row reads the bias bench's figures yet, so `signoff run` skips it and says so, and `signoff sim signoff/pll.toml bias` runs it |

The loop bench took 51 minutes at tt on one thread, of which 49 were the closed-loop run (the run of 20 December, with the ss and ff runs beside it). `signoff run signoff/pll.toml` runs every bench at the corners that its rows need, with the loop at all three corners.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, the coil's pi model, pll_top |
| benches/ | ngspice decks and the scripts that run and measure them |
| measure/ | Python measurement code (waveforms, edges, lock, phases, tuning, device counts) |
| signoff/ | pll.toml, the copied limits and the pending list |
| doc/ | block interfaces, design notes, the design review and plots |
| tests/ | unit tests, tests/cases (written here) and tests/fixtures (from elsewhere) |
