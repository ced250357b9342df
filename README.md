# Quadrature sampling clock PLL

This IP is an integer-N LC PLL in SKY130 at 1.8 V. It locks a 1.6 GHz LC oscillator to a 50 MHz reference and divides it into four 400 MHz phases (clk0, clk90, clk180, clk270) for an 800 MS/s two-way interleaved flash ADC. Phases 0 and 180 sample the two sub-ADCs on their rising edges, and phases 90 and 270 release the comparators' autozero. A monitor averages each phase and each adjacent XOR pair on RC filters and converts them with an autozeroed comparator and an R-2R ladder. The control logic, clocked by the reference, finds the oscillator band, picks the loop's starting point, releases the loop, trims duty, 0/180 spacing and quadrature from the comparator's decisions, and watches the lock.

```
 ref_in 50 MHz -- ref_buf --+-- pfd -- cp -- lpf -- vtune -- vco == coil (pi model, outside the blocks)
                            |    ^                             ||  1.6 GHz differential
                            |    | fb 50 MHz                   cml_div2 == 800 MHz
                            |    +--- tspc_div8 <-- ck400 --- qdiv == clk0 clk90 clk180 clk270 (200 fF each)
                            |                                  | taps
                            +-- clk_ref -- pll_logic <-- comp <-- monitor, ladder
```

## Selective starting point

The technique that sets this design apart is the loop's selective starting point, after the fast-lock DLL reference ("A Fast Lock-on Time Delay-Locked Loop with Selective Starting Point", section III). Band search alone leaves the oscillator up to 0.6 of a band step off, which at the slow corner is too far for the loop to settle in time. So the bias block gives the filter eight preset taps, and after band search the logic counts the oscillator at taps 0 and 7, interpolates the tap whose frequency is nearest the target, holds it for 256 reference cycles so that C1 follows, and only then releases the loop. By the counts on the oscillator bench's deck every corner starts within about 0.25% of the target (the whole IP at ff starts 0.35% slow, because that deck puts 1.6 GHz 110 mV lower than the IP does), and every corner settles to 10 ps on transistors within 2 us of the first comparison after release. The loop bench chooses its band and tap exactly as the logic does, from counts at its own corner.

## Getting started

You need the `signoff` command, ngspice with its d_cosim code model, Icarus Verilog (iverilog and vvp), and the SKY130 PDK under $PDK_ROOT. signoff is the project's sign-off tool and the project needs it: it runs the benches at each corner and judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. Python packages (numpy, scipy, matplotlib, pytest and cocotb) go into a virtual environment under build/.

```
make          # closed loop on transistors at tt, and its plot in doc/lock_transient.png
make test     # unit tests, then signoff run on signoff/pll.toml and signoff/qdiv.toml
```

Other targets run one bench: `make vco` (tuning plot), `make noise` (jitter estimate and its plot), `make logic` (reset test and the logic's bench around the model), `make behavioural`, `make swaps` and `make profile` (the loop deck's run time with and without the idle blocks). Set CORNER=ss or CORNER=ff for another corner. While you work, `signoff sim signoff/pll.toml BENCH --corner tt` runs one bench at one corner.

## Results

Every figure is from the schematic with estimated wire loads, from the model fed by the corner's block runs, or an estimate where it says so. Nothing is extracted yet. The runs are those of 21 December named beside each row, one ngspice thread each.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| vco_low, lowest frequency of band 15 | at most 1.56 GHz | 1.4744 | 1.4180 | 1.5048 | schematic, bench vco |
| vco_high, highest frequency of band 0 | at least 1.64 GHz | 1.7212 | 1.6904 | 1.7302 | schematic, bench vco |
| vco_overlap, smallest overlap of adjacent bands | at least 1 MHz | 22.70 | 24.72 | 22.48 | schematic, bench vco |
| bandwidth_low and bandwidth_high, closed-loop -3 dB at 1.56, 1.60 and 1.64 GHz | 1.3 to 2.8 MHz | 1.95 to 2.67 | 2.02 to 2.74 | 1.73 to 2.52 | model, bench model, CI run |
| phase_margin, smallest of the three lock points | at least 50 deg | 53.2 | 54.2 | 52.4 | model, bench model, CI run |
| lock_time, stretch, lock from the selected start | at most 10 us | 3.48 | 4.66 | 2.54 | model, bench model, CI run |
| lock_typical and lock_corners, lock from the selected start with a 1 ns phase error | locked | locked | locked | locked | schematic, bench loop |
| settling to within 10 ps of the final phase, from the first comparison | | 1.26 us | 1.96 us | 1.92 us | schematic, bench loop |
| static phase offset, fb against ref | | +3.2 ps | -2.6 ps | +3.9 ps | schematic, bench loop |
| model_agreement, largest difference of the phase error at each reference edge, share of the first error | at most 20% | 3.8% | 3.8% | 38.9% (missed) | schematic against model, bench loop |
| settle_locked, behavioural oscillator and dividers | locked | locked (1.62 us) | locked (2.15 us) | locked (1.60 us) | schematic, bench settle, CI run |
| hold_ratio, hold_sign, hold_locked, ten cycles after a 100 ps reference step from lock | 32, +1, locked | met | met | met | schematic, bench hold |
| power, whole IP in lock with a conversion running | at most 40 mW | 17.96 mW | 14.77 mW | 22.22 mW | schematic, bench hold |
| reference_spur | at most -42 dBc | -97.6 | -90.6 | -92.6 | schematic, bench spur, CI run |
| jitter, 10 kHz to 25 MHz, estimate | at most 1.5 ps | 0.61 ps | | | estimate, bench noise |
| comparator_offset, worst of ten samples | at most 1 mV | 0.30 | 0.34 | 0.40 | schematic, bench comp |
| comparator_formula, worst of ten samples | at most 0.1 mV | 0.025 | 0.064 | 0.036 | schematic, bench comp |
| logic_bench and logic_reset | 0 failures, 0 unknown bits | 0, 0 | | | RTL in Icarus around the model, bench logic |
| loop_runtime, CPU time of the first 3 us | at most 1500 s at tt | 2207 s | 2138 s | 2470 s | bench loop, three corners side by side |
| loop_minutes, CPU time of the whole loop bench | at most 30 min | 46.2 | 44.5 | 51.2 | bench loop |

The loop figures come from the runs of 21 December from 10:15 and the hold figures from those from 09:21, both on the merged design. The model, settle and spur figures come from the CI run of 21 December from 11:10 (commit d4d9439), which also repeated the loop and hold rows with the same verdicts. At ff the transistor loop starts about 0.35% slow, because the start point is counted on the oscillator bench's deck, which puts 1.6 GHz 110 mV lower than the whole IP does, and that is why model_agreement misses there. The trim rows, the monitor's readings on the trim bench and the logic's flow are not built yet, and the loop's run time misses its budget. signoff/pending lists every one with its reason.

## Blocks

doc/blocks.md lists the ports, conventions and budgets of every cell, and each block has a design note in doc/design/ with its sizing, its results by run and the design failures met on the way. The logic (rtl/) is described in doc/design/logic.md and its registers in doc/registers.md.

| Cell | Function | Transistors | Power at tt |
|---|---|---|---|
| bias | res_high_po reference current, five 50 uA outputs, eight preset taps on a 3-bit start code | 49 | 0.65 mW |
| ref_buf | reference receiver | 8 | 0.015 mW |
| pfd | tri-state detector of TSPC flops with a delayed reset, lock-window sampler | 59 | 0.027 mW |
| cp | current-steering pump, 400 uA, with replica buffer and preset switch | 39 | 1.15 mW |
| lpf | third-order filter of cap_mim_m3_1 and res_high_po | 0 | |
| vco | NMOS/PMOS cross-coupled LC core, 4-bit MIM bank, coupled MOS varactors, filtered tail | 29 | 6.48 mW |
| cml_div2 | CML divide-by-2 | 15 | 2.43 mW |
| qdiv | CML latch pair, CML-to-CMOS converters, edge trim with two 6-bit DACs a phase, output buffers, monitor taps | 215 | 6.96 mW |
| tspc_div8 | three TSPC divide-by-2 stages | 35 | 0.023 mW |
| monitor | tap buffers, XOR gates, RC averagers, native selector trees, enable | 100 | 0.31 mW while enabled |
| ladder | two R-2R strings, vrefp at code k and vrefn at 511 minus k | 36 | 0.05 mW |
| comp | fully differential autozeroed comparator with plate followers | 48 | 0.30 mW |
| pll_logic | sequencer, lock detector, band search, start select, converter, SAR trim, registers (SystemVerilog) | | |

## Benches

| Bench | Kind | What it runs |
|---|---|---|
| vco | command, benches/vco.py | oscillator with the coil and cml_div2 as its load, 16 bands at five control voltages, start-up without a kick, device stress, supply pushing |
| vco_drift | command | band chosen at -40 C and locked at 125 C, and the reverse |
| model | command, benches/model.py | pump, filter, oscillator and dividers at the corner, then the sampled loop model |
| loop | command, benches/loop.py | start point as the logic picks it, then the whole transistor loop with the acquisition RTL through d_cosim for 3.5 us, and the model from the same start |
| settle | command | transistor reference path, detector, pump and filter with the RTL, around a behavioural oscillator and dividers fitted at the corner |
| hold | command | the whole IP in READY with the monitor enabled and a conversion running, ten reference cycles in lock at the balance point, then a reference step of plus and minus 100 ps and ten judged cycles each |
| spur | command | reference buffer, detector, pump and filter in lock, ripple times Kvco |
| noise | command | .noise at the cycle's bias points and the oscillator's impulse sensitivity, through the model's noise transfer (an estimate) |
| comp | deck and script | comparator with the ladder's and the monitor's source impedances, ten mismatch samples a corner, residual offset and its formula |
| logic | command | Icarus reset test, then the cocotb bench of the RTL around the loop model |
| loop_ac, behav_loop | deck | linear loop around the kit's filter, behavioural loop |
| bias, cp, ref_buf, pfd, tspc_div8, div2, div2_sense, qdiv, qdiv_dac, monitor, ladder, comp_decide | deck | one block with its neighbours as loads |

Three planted faults (tests/faults/) are run by signoff on a copy of the project: a pump sink mirror with half its units, which the model's bandwidth row catches; a band search that keeps the faster neighbour, which the logic's bench catches; and comparator switches that open late, which the decision row catches.

## Run time

CI must finish within 60 minutes on 8 cores and within 240 core-minutes in all. The last CI run (commit d4d9439, `.ci/run` on a fresh clone beside ../shared with an empty HOME, 8 cores, 21 December from 11:10) ended in 4690 s, 78 minutes of wall time, with both configurations OPEN and exit 0, and used about 370 core-minutes. It misses both budgets, and signoff/pending says so (ci_budget). The loop bench at each corner is the longest path: spec took 3958 s of wall time, and the faults that follow it 696 s.

| Bench | Core-minutes in that run | Source of the time |
|---|---|---|
| loop, tt, ss and ff | 164.8 (53.7, 49.6, 61.5) | runtime_s |
| hold, tt, ss and ff | 60.4 (20.1, 18.3, 22.0) | runtime_s |
| comp, ten samples at each corner | 22.3 | file times of its runs |
| vco | 16.4 | runtime_s |
| settle | 14.2 | runtime_s |
| model | 13.8 | runtime_s |
| qdiv_dac | 11.7 | file times |
| spur | 9.4 | runtime_s |
| monitor | 8.2 | file times |
| pfd, cp, div2_sense, div2, behav_loop, tspc_div8, qdiv, ladder, comp_decide, bias, ref_buf, loop_ac | 17.0 together | file times |
| noise | 3.2 | runtime_s |
| vco_drift | 2.7 | runtime_s |
| logic | 2.5 | runtime_s |
| faults: pump_sink_units (model at three corners), band_faster_neighbour (logic), comp_s5_late (comp_decide) | 20.4 | runtime_s and file times |

The command benches print runtime_s, their own wall time on one ngspice thread. The deck benches print no time of their own, so their figures are the spread of their run folder's file times. Eight jobs shared the machine, which makes each bench slower than alone: the loop's 3 us took 2547 s at tt in CI against 2207 s with the three loop runs alone.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, the coil's pi model, pll_top |
| rtl/ | the SystemVerilog logic |
| tb/ | the Icarus reset test and the cocotb bench |
| benches/ | ngspice decks and the scripts that run and measure them |
| model/ | the sampled z-domain loop model, its plant for the logic bench and the noise transfer |
| measure/ | Python measurement code (waveforms, edges, lock, phases, tuning, comparator, hold, spur, noise) |
| signoff/ | pll.toml, qdiv.toml, the copied limits and the pending list |
| doc/ | datasheet, block interfaces, registers, design notes, the design review and plots |
| tests/ | unit tests, tests/cases (written here), tests/faults (planted bugs as patches) |
