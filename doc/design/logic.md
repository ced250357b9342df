# Control logic

The control logic (pll_logic, rtl/) is synthesisable SystemVerilog clocked by clk_ref at the reference frequency. It brings the PLL up from reset, finds the oscillator band and the preset tap, releases the loop, trims the four output phases from the monitor's comparator decisions, and then watches the lock. A small second clock domain on fb counts the feedback clock. The register block gives you control and every result (see the register map, Registers).

| Module | File | Function |
|---|---|---|
| pll_logic | pll_logic.sv | top level, reset synchroniser, registered band and tap outputs |
| sequencer | sequencer.sv | state machine, flags, monitor enable |
| acquire | acquire.sv | preset release, lock, loss of lock and lock_timeout |
| frequency_counter | frequency_counter.sv | fb count over 1024 reference cycles |
| band_search | band_search.sv | 4-bit band SAR, fifth count, cal_fail |
| start_select | start_select.sv | tap counts, interpolation, hold before release |
| monitor_converter | monitor_converter.sv | comparator clock, ladder code, selectors, readings, single decisions |
| phase_trim | phase_trim.sv | five 6-bit SARs with a last nearer-code decision |
| registers | registers.sv | register port, codes, flags, refused writes |

## Ports

The analog-side ports carry the names of pll_top's logic ports, and every output is a flop.

| Port | Direction | Width | Use |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 48.75 to 51.25 MHz |
| reset_n | in | 1 | asynchronous reset, released through two flops on clk_ref |
| fb | in | 1 | feedback clock, counted in its own domain |
| lock_err | in | 1 | detector's flag of a cycle outside the lock window, sampled on clk_ref |
| compp, compn | in | 1 each | comparator outputs, sampled one clk_ref cycle after comp_clk falls |
| reg_address | in | 5 | register address |
| reg_write_data | in | 8 | write data |
| reg_write | in | 1 | write strobe, one cycle |
| reg_read_data | out | 8 | read data, one cycle after the address |
| en | out | 1 | bias enable |
| preset | out | 1 | holds the filter at the preset tap with the pump off |
| band | out | 4 | oscillator band, code 0 the fastest |
| start | out | 3 | preset tap |
| tr0, tf0, tr90, tf90, tr180, tf180, tr270, tf270 | out | 6 each | rising and falling trim codes, 32 the middle |
| code | out | 9 | ladder code |
| selp, seln | out | 4 each | monitor selectors |
| comp_clk, comp_clkb | out | 1 each | comparator clock and its complement |
| mon_en | out | 1 | monitor enable |

While the monitor is idle, comp_clk is high, comp_clkb low, code 256 and both selectors 0, which are the levels that the loop deck ties.

## Sequence

| State | Action | Leaves when |
|---|---|---|
| RESET | en low, preset high, codes held | enable set |
| BIAS | en high, preset at tap 3 | 100 cycles (2 us) |
| BAND | band search at tap 3 | five counts, or FAULT with cal_fail |
| START | tap 0 and tap 7 counted, the chosen tap held | 256 cycles after the choice |
| ACQUIRE | preset released | 64 clean cycles, or FAULT with lock_timeout after 4096 cycles |
| TRIM | mon_en high, reading, five SARs, reading | 35 decisions and two readings |
| READY | loop locked, readings on request | 4 wide cycles give lost, and with auto_relock the sequence returns to BAND |
| FAULT | en high, preset high | enable cleared |

Cycles are clk_ref cycles. A manual bit in CONTROL skips its step, so with manual_band, manual_start and manual_trim set the sequence runs BIAS, ACQUIRE and READY. A relock runs BAND, START and ACQUIRE again but keeps the trim codes, because the band does not move the divider's edges. Without auto_relock a loss of lock leaves the sequencer in READY with lost set and the loop running, and a loss during TRIM ends the trim there.

mon_en is high only in TRIM and while a requested reading runs in READY. It is low from RESET to the end of ACQUIRE, so the monitor's XOR gates are stopped while the loop acquires.

## Band search and start point

The frequency counter opens a window of exactly 1024 clk_ref cycles. The window's enable reaches the fb domain through two flops, and the fb counter counts every fb edge while it is high. When the window closes, the clk_ref side waits until the fb side's synchronised counting flag has fallen, so that every bit of the held count is still when it is taken. A toggle that the fb side returns when it starts counting shows that fb answered the window. A window that fb never answered, or whose count is still running 64 cycles after the window closes, reads as 0. The target is 1024 counts, and one count is 0.098% of frequency.

Band search holds the preset at tap 3 and waits 256 cycles for the filter before its first count, and 64 cycles after each band change. Each of the four SAR decisions keeps its bit while the count is at least 1024, since a larger code is slower. The search then ends on a band c that is at or above the target, with c + 1 below it. Whichever of c and c + 1 the SAR has not counted gets a fifth count, and the band whose count is nearer 1024 is kept. That band's own count is judged, so band 0 is counted whenever it is kept, and cal_fail is raised when it misses by more than 7 counts (half the largest corner step of 1.1% plus one count).

Start selection counts the kept band at tap 0 and at tap 7, each after 256 cycles at the tap, and interpolates linearly between the two counts. It takes the tap t that minimises |7 e0 + t (e7 - e0)|, where e0 and e7 are the count errors. The candidates are tried from the middle outwards, so a tie keeps the tap nearer the middle. The chosen tap is then held for 256 cycles before release, because C1 follows a tap change through R2 and the preset switch with a time constant near 1 us. COUNT0, COUNT7 and CHORD report the two counts and their difference.

## Monitor converter

Every comparator cycle of the converter has the same shape. comp_clk falls, the comparator decides during one clk_ref cycle, and the logic takes compp and compn at the next rising edge of clk_ref. The next ladder code and selectors are set on that edge while comp_clk is still low, and comp_clk rises a cycle later, so the ladder never moves while the comparator samples it. comp_clk then stays high for the wait of the next decision, which is 24 cycles (480 ns) after a ladder step and 104 cycles (2.08 us at 50 MHz, 2.03 us at 51.25 MHz) after a change of selector or trim code. After mon_en rises, the first decision also waits 400 cycles for the averages to start. A decision counts only when compp and compn differ.

A full reading of one channel is a 9-bit SAR with selp on the channel and seln on its complement, then a second SAR with the two swapped. The reading is the direct code plus 511 less the swapped code, in half ladder steps, so the comparator's offset cancels. The sum of the two codes plus one is kept for each channel as twice the offset plus 511, since each SAR rounds down.

A single decision at a threshold T (in reading units) is one direct and one swapped comparator cycle. The direct code is T plus the offset sum less 511, halved and rounded up, and the swapped code is 511 less T plus the offset sum, halved and rounded up. The pair reads above when the direct cycle is above and the swapped cycle below, below in the reverse case, and undecided otherwise. This is the decision at a ladder code computed from the previous reading.

## Phase trim

The trim sets all eight codes to 32, takes a full reading of the eight channels, and runs five SARs in this order:

| Step | Code | Channel | Target in reading units |
|---|---|---|---|
| 1 | tr180 | X12 | (X12 - X01 - D0 + D180 + 1022)/2, spacing of half a period |
| 2 | tr90 | X01 | (X01 - D0 + D90 + 511)/2, 90 a quarter period after 0 |
| 3 | tr270 | X23 | (X23 - D180 + D270 + 511)/2, 270 a quarter period after 180 |
| 4 | tf0 | D0 | 429, a duty of 48% |
| 5 | tf180 | D180 | 429 |

The targets come from the reading before trim. Moving a rising edge of 180 by d moves X12 up and D180 down by d each, so the spacing moves by 2d while X12 moves by d, which gives step 1's target. Step 3's target also holds after step 1 has moved the 180 edge, because that move changes X23 and D180 by the same amount. The duty steps move only falling edges of 0 and 180, so they leave every rising edge and the first three results in place. A larger code delays its edge, so every reading rises with its code.

Each SAR tries bit 5 down to bit 0, keeping a bit unless the decision reads above the target, and ends with a code c at or below the target and c + 1 above it. The seventh decision keeps the nearer of the two. It is taken at the code last tried, against the target plus one unit if that code was above the target, or the target less one unit if it was at or below, and an undecided pair keeps the code last tried. A threshold between two ladder codes leaves an undecided band of one ladder step, so the margin that the decision applies is one unit or one ladder step (0.6 or 1.2 ps of edge), which brackets half a trim step at every corner (0.6 ps at ff to 1.1 ps at ss). If the last code tried was 1 and read above, the seventh decision is taken at code 0 itself. trim_sat is set when code 63 still reads more than one unit below the target, or code 0 more than one unit above it. Finally a second full reading fills the reading registers.

Every trim decision waits 104 cycles after the code change and again after the selector swap, so a trim takes 35 decisions of about 210 cycles and two readings of about 5,000 cycles, near 18,000 cycles (0.36 ms) in all.

## Verification

### Reset test

tb/reset_tb.sv instantiates pll_logic in Icarus, drives reset_n from unknown to low at 2 ns, holds it for five cycles, releases it and writes enable eight cycles later. It samples all 85 output bits 1 ns after every clk_ref edge during reset and for 64 cycles after release, and prints the number of bits that were ever unknown or floating as reset_unknowns. A unit test removes the reset of reg_read_data in a copy of the RTL and checks that the test then counts those 8 bits.

### Logic bench

benches/logic.py runs the reset test and then 15 cocotb cases in Icarus around the loop model's plant (model.plant). The harness (tb/logic_harness.sv) generates clk_ref at the plant's reference frequency. At each rising edge of clk_ref the bench reads en, preset, band and start, steps the plant one reference period, and schedules the fb edges that the plant returns at their times after that edge. lock_err from the plant changes half a period later, as the detector's sampler does. At each falling edge of comp_clk the bench asks the plant for the comparator's decision from the monitor averages of the plant's edge times at the present trim codes, selectors and ladder code. The harness holds the old decision for 1 ns and drives both outputs low until 9 ns after the edge, so that an early sample reads as no decision.

Besides each case's own checks, the bench fails a case when the logic:

- opens a count less than 256 cycles after a tap change or 64 cycles after a band change,
- releases the preset less than 256 cycles after a tap change, or more than 0.3% from the target, measured from the fb edges before release (half a tap of about 0.3%, plus a count at each of the two taps),
- takes a decision less than 2 us after a trim or selector change, less than 0.4 us after a ladder change, or with the ladder moved during autozero,
- raises mon_en during BAND, START or ACQUIRE, or clocks the comparator with mon_en low.

| Case | Plant | Checks |
|---|---|---|
| cold_start_1560, cold_start_1600, cold_start_1640 | reference 48.75, 50 and 51.25 MHz | READY, locked, no flag, nearest band, tap within one of the best, chord equal to COUNT7 less COUNT0, trim rows on the plant's edges, D0 and D180 readings within 0.3%. At 50 MHz also a reading on request, which must repeat the last within one unit and leave mon_en low |
| band_edge | target 0.1 of a step below band 9 | band 9 kept, locked |
| band_neighbour | target 0.1 of a step above band 10 | the fifth count moves to band 10, locked |
| band_midway | steps of 1.1%, target midway between bands 7 and 8 | no cal_fail, locked |
| above_band_0, below_band_15 | target 1.76 GHz (reference 55 MHz) or 1.44 GHz (45 MHz) | FAULT with cal_fail, band 0 or 15, preset never released |
| residue_fast_end, residue_slow_end | target 0.45 of a step above band 7 or below band 6 | nearest band, tap within one of the best, release within 0.3%, locked |
| far_tap | band 8 by hand, target at its tap 0 | tap 0 chosen after counting tap 7, release within 0.3% |
| relock | in READY with auto_relock, the plant restarted from rest at a target of band 5's frequency | lost set, BAND again, locked, trim codes kept |
| trim_mismatch | 180 and 270 late by 15 ps, comparator offset 10 mV | duty 48.0 ± 0.5%, spacing within 6 ps, quadrature within 2 degrees, gap at least 25 ps, readings within 0.3% |
| trim_saturates | 180 early by 90 ps | trim_sat alone, tr180 at a rail |
| bad_register_write | none | each refused write sets refused and changes no other register, accepted manual codes reach the ports |

The trim figures are taken from the plant's edge equations, which the monitor reads, so they show the logic's search and not the transistors' accuracy.

### Results

Run `signoff sim signoff/pll.toml logic --corner tt`, the RTL in Icarus 13.0 with cocotb 2.1.0 around the model's plant and its parameter sets (plant_nominal at tt and those built on it). Every figure comes from the model and the RTL, and nothing here is simulated on transistors. The figures of the rows logic_reset and logic_bench, from the CI run, are in the README, Results. In this run the reset test found no unknown output bit and all 15 cases passed. The whole bench took 106 s on one thread, of which the reset test took 0.4 s.

| Case | Result | Band (count error), tap | Release from the target | Trim and other figures |
|---|---|---|---|---|
| cold_start_1560 | pass | 9 (+2), 2 | -0.017% | every code 32, duty 47.98% and 47.98%, spacing 0.00 ps, gap 51.8 ps |
| cold_start_1600 | pass | 7 (-4), 4 | -0.189% | every code 32, gap 50.5 ps, reading on request in 5,376 cycles, unchanged |
| cold_start_1640 | pass | 4 (-1), 3 | -0.021% | every code 32, gap 49.3 ps |
| band_edge | pass | 9 (+1), 2 | -0.153% | |
| band_neighbour | pass | 10 (-1), 3 | -0.087% | |
| band_midway | pass | 7 (+5), 1 | +0.050% | |
| above_band_0 | pass | 0 (-30) | none | cal_fail, FAULT after 5,830 cycles |
| below_band_15 | pass | 15 (+31) | none | cal_fail, FAULT after 5,829 cycles |
| residue_fast_end | pass | 7 (-4), 4 | -0.163% | |
| residue_slow_end | pass | 6 (+4), 1 | -0.076% | |
| far_tap | pass | 8 by hand, 0 | +0.005% | |
| relock | pass | 7 (-4), 4, then 5 (0), 3 | -0.189%, then +0.004% | lost set, trim codes kept |
| trim_mismatch | pass | 7 (-4), 4 | -0.189% | tr180 23, tr270 23, duty 47.98% and 47.99%, spacing -0.48 ps, quadrature 0.00 degrees, gap 50.0 ps |
| trim_saturates | pass | 7 (-4), 4 | -0.189% | trim_sat, tr180 63, spacing -36.7 ps left |
| bad_register_write | pass | | | |

A cold start with trim takes about 26,900 reference cycles (0.54 ms at 50 MHz) and 358 comparator decisions, and one without trim about 8,900 cycles.

The planted bug (tests/faults/band_faster_neighbour.patch) sends the fifth count of band search to the faster neighbour. The same bench on a copy with the bug applied kept band 9 in band_neighbour with 8 counts of error and ended in FAULT with cal_fail, so failures = 1 and the logic_bench row is missed, while every other case passed.

## Synthesis

A unit test reads the RTL into Yosys with read_slang, runs proc and synth, and checks that no latch is inferred and that check finds no undriven or multiply driven net. The design has no latch, and every flop has an asynchronous reset from the synchronised reset.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| With an ideal plant, the seventh decision moved each rising-edge code one step away from a perfect start, 1.7 ps of spacing | Each SAR of a full reading rounds down, so the offset sum was one low and a decision's direct and swapped codes left a band of one ladder step where the pair read undecided | The offset sum is kept one above the two codes |
| With the offset sum mended, every trimmed code still ended one above the nearest, and D0 read 48.05% where code 32 gave 47.98% | The seventh decision's margin of 2 units (1.2 ps) plus the undecided band of an odd threshold came to 1.5 ladder steps, more than half a trim step of 1.7 ps | A margin of one unit. The ideal plant now keeps every code at 32 |
| After a requested reading in READY, a second reading started at once and mon_en stayed high | The register block clears the request a cycle after the sequencer's done pulse, and the sequencer saw the request still pending | No reading begins while the done pulse is out |
| cold_start_1640 released 0.256% from the target against a first bench limit of 0.25% | The tap is interpolated from the tap 0 and tap 7 counts, each with one count of quantisation, and the varactor's curvature is not on the chord | The bench limit is half a tap plus one count at each end, 0.3%, which still tells a settled release from the 1.8% of an unsettled one |

## Not run

The logic goes through the stock OpenROAD flow (Logic place and route), but the bench drives the RTL, not the synthesised or routed netlist, and its comparator is the plant's ideal decision with a fixed offset, without noise or the recovery after a selector change beyond the 2 us wait that the bench enforces.
