# Quadrature sampling clock PLL datasheet

The IP locks a 1.6 GHz LC oscillator to a 50 MHz reference (N = 32) and gives four 400 MHz phases for an 800 MS/s two-way interleaved flash ADC. Phases 0 and 180 sample the two sub-ADCs on their rising edges, and phases 90 and 270 release the comparators' autozero. The control logic finds the band, starts the loop from a selected preset tap, and trims the phases from the on-chip monitor.

Each figure on this page names the bench that made it and whether it comes from the schematic (with estimated wire loads), from the loop model fed by the corner's block runs, or is an estimate. Jitter and phase noise are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. qdiv is simulated from its extracted layout (Magic's capacitance, parallel devices merged) in every bench that holds it; the other blocks are schematics. The runs are those of 21 December, named under the table.

## Pins

These are the ports of pll_top (circuits/pll_top.sp). Every logic input must be driven by a standard cell (a buffer, or a tie cell for a constant). In simulations with the kit's mismatch, drive constants from a buffer with its input on a rail, because the model of conb_1 draws its resistors' mismatch as 0.12/sqrt(w l) with w and l in metres and some samples give it a negative resistance (Trim bench, analog side, Design failures). pll_logic (rtl/pll_logic.sv) drives every one of them under the names below.

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | 50 MHz reference, 0 to vdd, from a 50 ohm source |
| en | in | bias enable, high to run |
| start0 .. start2 | in | preset tap, 0 to 7, tap 3 is the middle of the control window |
| preset | in | high holds the pump off and the filter at the preset tap |
| band0 .. band3 | in | oscillator band, code 0 fastest |
| trK_0 .. trK_5, tfK_0 .. tfK_5 | in | rising and falling edge trim of phase K (0, 90, 180, 270), bit 0 first, 32 is mid code |
| code0 .. code8 | in | monitor ladder code |
| selp0 .. selp3, seln0 .. seln3 | in | selp3..selp1 choose a pair of averages, selp0 and seln0 the member on the comparator's positive and negative input; drive seln3..seln1 equal to selp3..selp1 |
| mon_en | in | monitor enable, low stops the tap buffers and XOR gates |
| comp_clk, comp_clkb | in | comparator clock, autozero while comp_clk is high |
| clk0, clk90, clk180, clk270 | out | 400 MHz phases, 200 fF load each |
| clk_ref | out | buffered reference for the logic |
| fb | out | divided oscillator, 50 MHz |
| lock_err | out | high for a reference cycle whose phase error exceeds the lock window |
| compp, compn | out | comparator decision |
| vdd, vss | supply | 1.8 V plus or minus 5%, ground |

The logic's own ports (reset, register port) are in doc/design/logic.md and its registers in doc/registers.md.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |
| Reference | 48.75 to 51.25 MHz, 50 ohm source, 100 ps edges |
| Output load | 200 fF on each phase |

## Characteristics

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

| Parameter | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Oscillator, lowest frequency of band 15 | 1.4744 GHz | 1.4180 GHz | 1.5048 GHz | at most 1.56 GHz | schematic, vco |
| Oscillator, highest frequency of band 0 | 1.7212 GHz | 1.6904 GHz | 1.7302 GHz | at least 1.64 GHz | schematic, vco |
| Smallest overlap of adjacent bands | 22.70 MHz | 24.72 MHz | 22.48 MHz | at least 1 MHz | schematic, vco |
| Kvco at 1.56, 1.60 and 1.64 GHz | 38.5, 40.5, 47.7 MHz/V | 41.1, 48.0, 49.6 MHz/V | 32.7, 42.6, 45.8 MHz/V | | schematic, vco |
| Supply pushing of the oscillator at its lock point | +3.7 MHz/V | +3.2 MHz/V | -0.1 MHz/V | | schematic, vco |
| Start-up margin, band 15 at 0.35 V | 3.97 | 2.20 | 5.93 | at least 2 | schematic, vco |
| Start-up swing without a kick, share of the kicked run | 99.5% | 103.0% | 99.2% | at least 90% | schematic, vco |
| Largest thin-oxide voltage in the oscillator | 1.843 V | 1.731 V | 1.947 V | at most 2.071 V at ff | schematic, vco |
| Oscillator power | 6.48 mW | 5.14 mW | 8.12 mW | | schematic, vco |
| Control for 1.6 GHz, band chosen at the other temperature end | 0.783 to 1.008 V | | | 0.35 to 1.35 V | schematic, vco_drift |
| Closed-loop bandwidth at 1.56 to 1.64 GHz | 1.95 to 2.67 MHz | 2.02 to 2.74 MHz | 1.73 to 2.52 MHz | 1.3 to 2.8 MHz | model, model |
| Phase margin, smallest lock point | 53.2 deg | 54.2 deg | 52.4 deg | at least 50 deg | model, model |
| Lock from the selected start on the model | 3.48 us | 4.66 us | 2.54 us | at most 10 us (stretch) | model, model |
| Closed loop on transistors locks from the selected start with a 1 ns phase error | yes | yes | yes | | schematic with extracted qdiv, loop |
| Settling to within 10 ps, from the first comparison | 0.90 us | 1.95 us | 1.82 us | | schematic with extracted qdiv, loop |
| Static phase offset, fb against ref | +25.0 ps | -1.6 ps | +22.8 ps | | schematic with extracted qdiv, loop |
| Model against transistors, phase error at each reference edge | 4.2% | 3.9% | 39.3% | at most 20% | schematic with extracted qdiv and model, loop |
| Preset taps (tap 0 to tap 7) | 0.550 to 1.250 V | 0.524 to 1.186 V | 0.576 to 1.314 V | | schematic, loop |
| Settling with the behavioural oscillator and dividers | 1.62 us | 2.15 us | 1.60 us | locked | schematic, settle |
| Oscillator cycles per reference cycle, started in lock | 32 | 32 | 32 | exactly 32 | schematic with extracted qdiv, hold |
| Reference spur at the oscillator | -97.6 dBc | -90.6 dBc | -92.6 dBc | at most -42 dBc | schematic, spur |
| Integrated jitter, 10 kHz to 25 MHz | 0.63 ps | | | at most 1.5 ps | estimate, noise, schematic at tt |
| Pump current, up and down at the lock voltage | 399.5 / 401.2 uA | 319.5 / 320.3 uA | 498.7 / 504.5 uA | | schematic with extracted qdiv, loop |
| Detector reset pulse | 229 ps | | | | schematic, pfd |
| Duty of phases 0 and 180 at mid code, before trim, without mismatch | 47.89 / 48.10% | | | 47.5 to 48.5% after trim | extracted qdiv, qdiv |
| 0/180 spacing at mid code without mismatch | 1.44 ps | 0.49 ps | 1.20 ps | at most 3 ps | extracted qdiv, qdiv_spacing (signoff/qdiv.toml) |
| qdiv power | 8.36 mW | | | | extracted qdiv, qdiv |
| qdiv area | 47581 um2 | | | | drawn layout, bounding box |
| Control logic, routed on sky130hd | 4319 cells, 42452 um2 of cells, 310 x 310 um die | | | | routed layout, flow |
| Control logic, routing, antenna and KLayout DRC violations | 0 | | | 0 | routed layout, flow |
| Control logic, worst setup and hold slack | | 0.832 / 0.280 ns | 7.274 / 0.105 ns | at least 0, 5% derate | routed layout with OpenRCX parasitics, Liberty ss 100 C 1.60 V and ff -40 C 1.95 V, flow |
| Trim step, phase 0, rising and falling | | 2.14 / 2.26 ps | 1.48 / 1.30 ps | at most 3 ps at ss | extracted qdiv, qdiv_dac |
| Trim span either side of mid code, phase 0, rising and falling | | 51.4 / 64.9 ps | 43.4 / 38.6 ps | at least 35 ps at ff | extracted qdiv, qdiv_dac |
| Monitor duty reading error, phase 0, without mismatch | -0.022% | | | 0.3% | schematic, monitor |
| Duty of phase 0 after trim, five mismatch samples | | 47.95 to 48.18% | 47.47 to 47.64% | 47.5 to 48.5% | extracted qdiv, trim |
| Duty of phase 180 after trim, five mismatch samples | | 48.08 to 48.27% | 47.57 to 47.67% | 47.5 to 48.5% | extracted qdiv, trim |
| 0/180 spacing after trim, worst of five samples | | 7.79 ps | 7.63 ps | at most 6 ps | extracted qdiv, trim |
| Non-overlap gap of 0 and 180 after trim, smallest of five samples | | 40.2 ps | 53.2 ps | at least 25 ps | extracted qdiv, trim |
| Quadrature error after trim, worst of five samples | | 1.50 deg | 0.72 deg | at most 2 deg | extracted qdiv, trim |
| Monitor duty error after trim, worst of five samples | | 0.34% | 0.47% | at most 0.3% | extracted qdiv, trim |
| Monitor spacing error after trim, worst of five samples | | 4.44 ps | 3.05 ps | at most 3 ps | extracted qdiv, trim |
| Monitor quadrature error after trim, worst of five samples | | 0.68 deg | 0.48 deg | at most 1 deg | extracted qdiv, trim |
| Before trim, codes at 32: duty of 0 and 180, spacing, gap, quadrature, worst of five samples | | 47.55 to 49.54%, 27.6 ps, 4.3 ps, 5.60 deg | 46.97 to 48.76%, 16.8 ps, 35.6 ps, 5.25 deg | the same limits, stretch | extracted qdiv, trim |
| Ladder span, share of vdd | 24.95% | 24.95% | 24.95% | | schematic, ladder |
| Comparator residual offset, worst of ten samples | 0.35 mV | 0.38 mV | 0.43 mV | at most 1 mV | schematic, comp |
| Comparator offset against V_OS1/A_d + dV, worst of ten samples | 0.024 mV | 0.047 mV | 0.041 mV | at most 0.1 mV | schematic, comp |

The figures of this table come from the CI run of 21 December from 22:33 (commit a8c4c84, `.ci/run` on a fresh clone), except the preset taps, which are from the loop runs of 21 December from 10:15 on the same bias block. The trim rows are those of the CI run, in which the RTL's trim decides every step on the transistors of each of five mismatch samples at ss and at ff. They equal those of the trim runs of 21 December from 20:46 to the last printed digit. Sample 2 misses the spacing at both corners and sample 5 the duty of phase 0 at ff, both because the monitor reads those samples off by more than its own rows allow (the trim follows the monitor).

## Range crossings

The corners above pair slow devices with the hot end and low supply, and fast devices with the cold end and high supply. Each block's shortest bench was also run once at four crossings of the ranges (`make crossings`, run of 21 December from 20:41, comparator again from 22:03, schematics except the extracted qdiv): slow devices cold (1.71 V, -40 C), fast devices hot at low supply (1.71 V, 125 C), slow devices with resistors and capacitors low (1.71 V, 125 C), and fast devices with them high (1.89 V, -40 C). doc/crossings.md gives every figure. These cases miss there and stay open in signoff/pending.

| Crossing | Block | Figure | Limit |
|---|---|---|---|
| slow devices, resistors and capacitors low | qdiv | does not divide, latches balanced | divides |
| slow devices, cold | vco | start-up swing 81.5% of the kicked run | at least 90% |
| slow devices, cold | cp | pump_match_mid 3.0006% | at most 3% |
| fast devices, hot, low supply | comp | comparator_formula 0.173 mV in one of ten samples | at most 0.1 mV |

## Power

The whole IP in lock, with the monitor enabled and a conversion running and each output loaded with 200 fF, draws 19.65 mW at tt, 16.20 mW at ss and 24.20 mW at ff (bench hold, schematic with extracted qdiv, CI run of 21 December from 22:33), against the 40 mW limit.

## Jitter

The jitter figure is an estimate. The noise bench takes .noise of the pump, filter, bias block, reference path and buffers at the operating points of the reference cycle, and the oscillator's impulse sensitivity function from small charge kicks in one transient, and refers each source to the outputs through the model's noise transfer. doc/design/noise.md gives the method and each source's share, and doc/phase_noise.png the phase noise by source at tt.
