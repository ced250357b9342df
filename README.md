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

You need the `signoff` command, ngspice with its d_cosim code model, Icarus Verilog (iverilog and vvp), and the SKY130 PDK under $PDK_ROOT. signoff is the project's sign-off tool and the project needs it: it runs the benches at each corner and judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. Python packages (numpy, scipy, matplotlib, pytest, cocotb and gdstk) go into a virtual environment under build/. Magic, netgen and KLayout are needed by signoff for the drawn divider.

```
make          # closed loop on transistors at tt, and its plot in doc/lock_transient.png
make test     # unit tests, then signoff run on signoff/pll.toml and signoff/qdiv.toml
```

`make layout` draws qdiv into build/layout/qdiv.gds, extracts it with `signoff extract` and merges its parallel devices into build/layout/qdiv.spice, which the benches of signoff/pll.toml simulate; `make test` runs it first, and `make layout-png` redraws doc/qdiv_layout.png. Other targets run one bench: `make vco` (tuning plot), `make noise` (jitter estimate and its plot), `make logic` (reset test and the logic's bench around the model), `make flow` (the logic through the stock OpenROAD flow, work files in build/flow), `make behavioural`, `make swaps` and `make profile` (the loop deck's run time with and without the idle blocks). Set CORNER=ss or CORNER=ff for another corner. `make crossings` runs each block's shortest bench once at the crossings of the supply and temperature ranges (slow and cold, fast and hot at low supply, and the passives against the transistors) and writes doc/crossings.md. It runs outside CI, on three cores, and takes about an hour. While you work, `signoff sim signoff/pll.toml BENCH --corner tt` runs one bench at one corner.

## Results

qdiv is simulated from its extracted layout in every bench of signoff/pll.toml (Magic's capacitance, parallel devices merged); the other blocks are schematics with estimated wire loads. Figures from the model or from estimates say so. The runs are those of 21 December named below, one ngspice thread each; "CI run" is the CI run of 21 December from 22:33 (commit a8c4c84).

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| vco_low, lowest frequency of band 15 | at most 1.56 GHz | 1.4744 | 1.4180 | 1.5048 | schematic, bench vco, CI run |
| vco_high, highest frequency of band 0 | at least 1.64 GHz | 1.7212 | 1.6904 | 1.7302 | schematic, bench vco, CI run |
| vco_overlap, smallest overlap of adjacent bands | at least 1 MHz | 22.70 | 24.72 | 22.48 | schematic, bench vco, CI run |
| bandwidth_low and bandwidth_high, closed-loop -3 dB at 1.56, 1.60 and 1.64 GHz | 1.3 to 2.8 MHz | 1.95 to 2.67 | 2.02 to 2.74 | 1.73 to 2.52 | model, bench model, CI run |
| phase_margin, smallest of the three lock points | at least 50 deg | 53.2 | 54.2 | 52.4 | model, bench model, CI run |
| lock_time, stretch, lock from the selected start | at most 10 us | 3.48 | 4.66 | 2.54 | model, bench model, CI run |
| lock_typical and lock_corners, lock from the selected start with a 1 ns phase error | locked | locked | locked | locked | schematic with extracted qdiv, bench loop, CI run |
| settling to within 10 ps of the final phase, from the first comparison | | 0.90 us | 1.95 us | 1.82 us | schematic with extracted qdiv, bench loop, CI run |
| static phase offset, fb against ref | | +25.0 ps | -1.6 ps | +22.8 ps | schematic with extracted qdiv, bench loop, CI run |
| model_agreement, largest difference of the phase error at each reference edge, share of the first error | at most 20% | 4.2% | 3.9% | 39.3% (missed) | schematic with extracted qdiv against the model, bench loop, CI run |
| settle_locked, behavioural oscillator and dividers | locked | locked | locked | locked | schematic, bench settle, CI run |
| hold_ratio, hold_sign, hold_locked, ten cycles after a 100 ps reference step from lock | 32, +1, locked | met | met | met | schematic with extracted qdiv, bench hold, CI run |
| power, whole IP in lock with a conversion running | at most 40 mW | 19.65 mW | 16.20 mW | 24.20 mW | schematic with extracted qdiv, bench hold, CI run |
| reference_spur | at most -42 dBc | -97.6 | -90.6 | -92.6 | schematic, bench spur, CI run |
| jitter, 10 kHz to 25 MHz, estimate | at most 1.5 ps | 0.63 ps | | | estimate, bench noise, CI run |
| comparator_offset, worst of ten samples | at most 1 mV | 0.35 | 0.38 | 0.43 | schematic, bench comp, CI run |
| comparator_formula, worst of ten samples | at most 0.1 mV | 0.024 | 0.047 | 0.041 | schematic, bench comp, CI run |
| logic_bench and logic_reset | 0 failures, 0 unknown bits | 0, 0 | | | RTL in Icarus around the model, bench logic, CI run |
| flow_violations, and setup and hold slack of the routed logic at the slow and fast Liberty corners | 0 violations, slack at least 0 | 0 violations; setup 0.832 and 7.274 ns, hold 0.280 and 0.105 ns (slow, fast) | | | routed layout with OpenRCX parasitics, bench flow, CI run |
| dac_step_rise and dac_step_fall, phase 0 | at most 3 ps at ss | | 2.14, 2.26 | | extracted qdiv, bench qdiv_dac, CI run |
| dac_span_rise and dac_span_fall, either side of mid code | at least 35 ps at ff | | | 43.4, 38.6 | extracted qdiv, bench qdiv_dac, CI run |
| spacing_mid, 0/180 spacing at mid code without mismatch (signoff/qdiv.toml) | at most 3 ps | 1.44 ps | 0.49 ps | 1.20 ps | extracted qdiv, bench qdiv_spacing, CI run |
| qdiv_area, stretch | | 47581 um2 | | | drawn layout, bounding box, CI run |
| duty_0 and duty_180 after trim, five samples | 47.5 to 48.5% | | 47.95 to 48.27% | 47.47 (missed, sample 5) to 47.67% | extracted qdiv, bench trim, CI run |
| spacing after trim, worst sample | at most 6 ps | | 7.79 (missed, sample 2) | 7.63 (missed, sample 2) | extracted qdiv, bench trim, CI run |
| gap after trim, smallest | at least 25 ps | | 40.2 | 53.2 | extracted qdiv, bench trim, CI run |
| quadrature after trim, worst | at most 2 deg | | 1.50 | 0.72 | extracted qdiv, bench trim, CI run |
| monitor_duty, monitor_spacing, monitor_quadrature after trim, worst | 0.3%, 3 ps, 1 deg | | 0.34% (missed), 4.44 ps (missed), 0.68 | 0.47% (missed), 3.05 ps (missed), 0.48 | extracted qdiv, bench trim, CI run |
| loop_runtime, CPU time of the first 3 us | at most 1500 s at tt | 2090 s (missed) | 1873 s | 2381 s | bench loop, CI run |
| loop_minutes, CPU time of the whole loop bench | at most 30 min | 44.5 (missed) | 39.4 (missed) | 52.2 (missed) | bench loop, CI run |

The trim bench runs the RTL's trim on the transistors of five mismatch samples at ss and at ff, and in the CI run every sample finished, with the same figures as the trim runs of 21 December from 20:46. The trim brings the monitor's readings to their targets, so what remains is the monitor's own error under mismatch. Sample 2 reads its 0/180 spacing 4.4 ps (ss) and 3.0 ps (ff) off, from qdiv's tap inverters, and misses spacing and monitor_spacing. At ff every duty reads 0.39 to 0.47% high, which leaves the clocks near 47.6% and sample 5's phase 0 at 47.47%. At ff the transistor loop starts about 0.35% slow, because the start point is counted on the oscillator bench's deck, which puts 1.6 GHz 110 mV lower than the whole IP does, and that is why model_agreement misses there. The loop's run time misses its budget. signoff/pending lists every open row with its reason.

signoff labels every row "on the schematic" in its table, also where qdiv is simulated from its extraction; the Source column above gives the netlist that each bench used.

## Blocks

doc/blocks.md lists the ports, conventions and budgets of every cell, and each block has a design note in doc/design/ with its sizing reasons, the design failures met on the way and what was not run. The results are in doc/datasheet.md. The logic (rtl/) is described in doc/design/logic.md, its registers in doc/registers.md and its place and route in doc/design/flow.md.

| Cell | Function | Transistors | Power at tt |
|---|---|---|---|
| bias | res_high_po reference current, five 50 uA outputs, eight preset taps on a 3-bit start code | 49 | 0.65 mW |
| ref_buf | reference receiver | 8 | 0.015 mW |
| pfd | tri-state detector of TSPC flops with a delayed reset, lock-window sampler | 59 | 0.027 mW |
| cp | current-steering pump, 400 uA, with replica buffer and preset switch | 39 | 1.15 mW |
| lpf | third-order filter of cap_mim_m3_1 and res_high_po | 0 | |
| vco | NMOS/PMOS cross-coupled LC core, 4-bit MIM bank, coupled MOS varactors, filtered tail | 29 | 6.48 mW |
| cml_div2 | CML divide-by-2 | 15 | 2.43 mW |
| qdiv (drawn) | CML latch pair, CML-to-CMOS converters, edge trim with two 6-bit DACs a phase, output buffers, monitor taps | 215 | 8.22 mW (extracted) |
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
| flow | command, benches/flow.py | the logic through the stock OpenROAD flow on sky130hd (flow/run.sh), the KLayout DRC and timing at the slow and fast Liberty corners, on two threads |
| loop_ac, behav_loop | deck | linear loop around the kit's filter, behavioural loop |
| trim | command, benches/trim.py | five mismatch samples at ss and ff: cml_div2 from a 1.6 GHz source, the extracted qdiv and the monitor, ladder and comparator on transistors, with the RTL's phase_trim and monitor_converter in Icarus deciding every step (tb/trim_host.sv) |
| bias, cp, ref_buf, pfd, tspc_div8, div2, div2_sense, qdiv, qdiv_dac, monitor, ladder, comp_decide | deck | one block with its neighbours as loads |
| qdiv_spacing (signoff/qdiv.toml) | deck | the extracted qdiv alone at mid code, driven through cml_div2's load resistors, 200 fF a phase |

Four planted faults (tests/faults/) are run by signoff on a copy of the project: a pump sink mirror with half its units, which the model's bandwidth row catches; a band search that keeps the faster neighbour, which the logic's bench catches; comparator switches that open late, which the decision row catches; and, in signoff/qdiv.toml, phase 270's converter wired to the Q pair the same way round as phase 90's in layout/qdiv.py, which LVS catches.

## Run time

CI must finish within 60 minutes on 8 cores and within 240 core-minutes in all. The last CI run (commit a8c4c84, `.ci/run` on a fresh clone beside ../shared with an empty HOME, 8 cores, 21 December from 22:33) ended in 4884 s, 81 minutes of wall time, with pll OPEN, qdiv PASS and exit 0, and used about 550 core-minutes. It misses both budgets, and signoff/pending says so (ci_budget). pll's spec took 3941 s of wall time and its faults 579 s; qdiv's checks took 5 minutes.

| Bench | Core-minutes in that run | Source of the time |
|---|---|---|
| trim, five samples at ss and five at ff | 192.5 (12.7 to 16.4 min a sample at ss, 18.7 to 25.4 at ff) | runtime_s |
| loop, tt, ss and ff | 138.0 (45.0, 39.5, 53.5) | runtime_s |
| hold, tt, ss and ff | 49.9 (16.0, 15.4, 18.5) | runtime_s |
| flow | 13.0 of wall time on two threads | runtime_s |
| comp, ten samples at each corner | 17.2 | runtime_s of its post |
| vco | 15.7 | runtime_s |
| settle | 13.8 | runtime_s |
| qdiv_dac, ss and ff | 13.6 | runtime_s of its post |
| model | 13.2 | runtime_s |
| spur | 7.9 | runtime_s |
| monitor | 6.6 | runtime_s of its post |
| div2_sense, pfd, cp, noise, vco_drift, div2, logic, qdiv, tspc_div8, behav_loop, ladder, comp_decide, ref_buf, bias, loop_ac | 24.7 together | runtime_s, of the post for the decks |
| pll faults: pump_sink_units (model at three corners), band_faster_neighbour (logic), comp_s5_late (comp_decide) | 17.0 | runtime_s |
| qdiv: drc, lvs, pex, qdiv_spacing at three corners, the layout fault | about 7 | signoff's own times |

Every bench prints runtime_s, its own wall time on one ngspice thread: the command benches from their own clock, and the deck benches from ngspice's elapsed time in their run log, which benches/deck_time.py reads after each run. Eight jobs shared the machine, which makes each bench slower than alone. The loop's 3 us took 2090 s at tt in this run, against 3454 s in the CI run of 21 December from 17:02, when other work shared the machine.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, the coil's pi model, pll_top |
| layout/ | the gdstk script of the drawn qdiv and the merge of its extracted netlist's parallel devices |
| rtl/ | the SystemVerilog logic |
| tb/ | the Icarus reset test, the cocotb bench and the trim bench's Icarus host |
| benches/ | ngspice decks and the scripts that run and measure them |
| model/ | the sampled z-domain loop model, its plant for the logic bench and the noise transfer |
| measure/ | Python measurement code (waveforms, edges, lock, phases, tuning, comparator, hold, spur, noise) and the flow's report parser |
| flow/ | the OpenROAD flow script, configuration and constraints of the logic |
| signoff/ | pll.toml, qdiv.toml, the copied limits and the pending list |
| doc/ | datasheet, block interfaces, registers, design notes, the design review and plots |
| tests/ | unit tests, tests/cases (written here), tests/faults (planted bugs as patches) |

Code that more than one bench needs is kept in shared modules in benches/ (oscillator.py, blocks.py, preset.py, closed_loop.py, loop_core.py, in_lock.py, spice.py and cosim.py), so no bench script imports another.
