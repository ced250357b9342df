# Quadrature sampling clock PLL datasheet

The IP locks a 1.6 GHz LC oscillator to a 50 MHz reference (N = 32) and gives four 400 MHz phases for an 800 MS/s two-way interleaved flash ADC. Phases 0 and 180 sample the two sub-ADCs on their rising edges, and phases 90 and 270 release the comparators' autozero. Every figure on this page is from the schematic with estimated wire loads, and each names the bench that made it. Nothing is extracted yet, and the loop model that will give bandwidth, margin and jitter is not built, so those rows are open.

## Pins

These are the ports of pll_top (circuits/pll_top.sp). Every logic input must be driven by a standard cell (a buffer, or a tie cell for a constant).

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | 50 MHz reference, 0 to vdd, from a 50 ohm source |
| en | in | bias enable, high to run |
| preset | in | high holds the pump off and the control at the preset level |
| band0 .. band3 | in | oscillator band, code 0 fastest |
| trK_0 .. trK_5, tfK_0 .. tfK_5 | in | rising and falling edge trim of phase K (0, 90, 180, 270), bit 0 first, 32 is mid code |
| code0 .. code8 | in | monitor ladder code |
| selp0 .. selp3, seln0 .. seln3 | in | monitor average on the comparator's positive and negative input |
| comp_clk, comp_clkb | in | comparator clock, autozero while comp_clk is high |
| clk0, clk90, clk180, clk270 | out | 400 MHz phases, 200 fF load each |
| clk_ref | out | buffered reference for the logic |
| fb | out | divided oscillator, 50 MHz |
| lock_err | out | high for a reference cycle whose phase error exceeds the lock window |
| compp, compn | out | comparator decision |
| vdd, vss | supply | 1.8 V plus or minus 5%, ground |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 125 C |
| Reference | 50 MHz, 50 ohm source, 100 ps edges |
| Output load | 200 fF on each phase |

## Characteristics

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

| Parameter | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Oscillator, lowest frequency of band 15 | 1.4705 GHz | 1.3951 GHz | 1.5353 GHz | at most 1.56 GHz | vco |
| Oscillator, highest frequency of band 0 | 1.7391 GHz | 1.6731 GHz | 1.7972 GHz | at least 1.64 GHz | vco |
| Smallest overlap of adjacent bands | 22.22 MHz | 21.63 MHz | 22.58 MHz | at least 1 MHz | vco |
| Kvco at 0.85 V, preset band | 41.7 MHz/V | 45.3 MHz/V | 35.4 MHz/V | | vco |
| Oscillator power, largest run | 6.26 mW | 4.76 mW | 8.00 mW | | vco |
| Smallest tank swing, peak differential | 1.02 V | 0.49 V | 1.52 V | | vco |
| cml_div2 sensitivity at 1.6 GHz, peak differential | 0.12 V | 0.13 V | 0.13 V | | div2_sense |
| Control for 1.6 GHz, band chosen at the other temperature end | 0.544 to 1.105 V | | | 0.35 to 1.35 V | vco_drift |
| Closed loop locks from preset with a 1 ns phase error, within 3 us | yes | no, still settling | yes | | loop |
| Settling to within 10 ps, from the first comparison | 2.28 us | 2.54 us | 1.68 us | | loop |
| Static phase offset, fb against ref | -28.4 ps | 21.6 ps | -46.9 ps | | loop |
| Closed-loop bandwidth, linear loop around the filter, Kvco within 20% | 1.57 to 2.52 MHz | 1.49 to 2.37 MHz | 1.67 to 2.68 MHz | 1.3 to 2.8 MHz | loop_ac |
| Phase margin, same loop | 54.7 deg | 53.8 deg | 54.8 deg | at least 50 deg | loop_ac |
| Pump current, up and down at 0.85 V | 399 / 401 uA | | | | cp |
| Pump mismatch over 0.55 to 1.15 V | 1.00% | | | at most 3% | cp |
| Detector reset pulse | 229 ps | | | | pfd |
| Duty of phases 0 and 180 at mid code, before trim | 47.98% | 49.17% | 47.31% | 47.5 to 48.5% after trim | qdiv |
| 0/180 spacing error at mid code, before trim | 0.01 ps | -0.03 ps | 0.05 ps | 6 ps after trim | qdiv |
| Non-overlap gap at mid code, before trim | 50.6 ps | 20.8 ps | 67.1 ps | at least 25 ps after trim | qdiv |
| Trim step, phase 0 | 1.72 ps | 2.14 ps | 1.25 ps | at most 3 ps at ss | qdiv_dac |
| Trim span either side of mid code, phase 0 | 52 ps | 58 ps | 37 ps | at least 35 ps at ff | qdiv_dac |
| Monitor duty reading error, phase 0 | 0.035% | 0.034% | 0.034% | 0.3% | monitor |
| Ladder span, share of vdd | 24.99% | 25.23% | 24.68% | | ladder |

The trim, spacing and gap limits apply after trim, which is not built yet. The qdiv figures at ss and ff, the monitor and ladder figures at ss and ff, and the oscillator figures come from single runs of those benches during design, recorded in the block's design note. The tt figures of the rows in signoff/pll.toml are those that signoff prints.

Jitter, reference spur, whole-IP power, the trimmed phase rows and the monitor's readings on the trim bench are not characterised yet. Jitter and phase noise will be estimates from .noise and the oscillator's impulse sensitivity through the loop model, because ngspice has no periodic noise analysis.

## Power

The whole IP in lock has not been measured. The block benches at tt give oscillator 6.26 mW, cml_div2 2.43 mW, qdiv with its 200 fF loads 6.96 mW, pump 1.15 mW and bias 0.65 mW, and every other block less than 0.05 mW, about 17.5 mW in all against the 40 mW limit. This sum is an estimate from separate block runs, not a measurement of the IP.
