# Trim bench, analog side

The trim bench closes the SAR trim of the logic around the transistors of one mismatch sample. Its command bench (benches/trim.py) runs phase_trim and monitor_converter in Icarus and calls benches/trim_analog.py between its clock cycles for two kinds of short transient. A divider transient runs cml_div2, qdiv and the monitor at one set of trim codes until the phases are periodic, and takes the edges of clk0 to clk270 and the mean of every averager input. A comparator cycle runs the monitor's averagers and selectors, the ladder and the comparator for one autozero and one decision, with the averagers where the divider run left them. Every figure below comes from the schematic of each block with the kit's models. Nothing is extracted yet.

## Interface

| Call | What it does | Result |
|---|---|---|
| `TrimAnalog(folder)` | reads the corner, seed and cells from signoff's environment | |
| `set_codes(codes)` | eight codes 0 to 63 in the order tr0, tf0, tr90, tf90, tr180, tf180, tr270, tf270, one divider transient (more on the first call and after a large move, see below), nothing when the codes are those of the last run | |
| `phases()` | figures of the last divider run from the transistors' edges | duty_pct, spacing_err_ps, gap_ps, quad_err_deg, period_s, edges, readings_ideal |
| `compare(selp, seln, code)` | one comparator cycle at selectors 0 to 15 and ladder code 0 to 511 | (compp, compn) as bools |
| `dac_figures()` | codes 0, 32 and 63 of tr0 and tf0 against mid code | step and span of each DAC (ps) |
| `transients`, `seconds`, `transistor_counts` | counts, wall-clock seconds of ngspice and transistors of each deck | dicts keyed divider and compare |

Every call raises SpiceError when ngspice fails, prints an error or leaves out a value that a figure needs, and ValueError for a code or selector out of range. readings_ideal is what a perfect monitor would read: the high share of each phase (D0 to D270) and of the XOR of each adjacent pair (X01 to X30) over the judged cycles, in the order of the READ_* constants. spacing_err_ps is r180 - r0 - T/2, gap_ps the smaller non-overlap gap of 0 and 180 in the worst judged cycle, and the quadrature errors are the four adjacent spacings less T/4, in degrees.

## Decks

| Deck | Contents | Transistors | Run |
|---|---|---|---|
| divider | monitor (mon_en high and selectors low, each from a buf_2), cml_div2 from a 1.6 GHz sine of 1.2 V peak to peak a side through 130 ohm, qdiv with its 200 fF clock loads, tspc_div8 on ck400, trim codes from one conb_1 tie cell a phase | 377 (monitor 100, cml_div2 15, qdiv 215, tspc_div8 35, two buf_2 12) | ngspice batch, gear, at most 12.5 ps a step (200 a cycle) |
| compare | monitor, ladder, comparator, mon_en, five selector and nine code inputs through buf_2, the comparator clock through inv_2 and buf_2 from a 50 ohm source, buf_2 on each output, ideal 50 uA bias | 296 (monitor 100, ladder 36, comp 48, 19 kit cells 112) | one interactive ngspice process for each code set, gear, at most 200 ps a step |

The monitor is the first instance in both decks, so that its devices draw the same mismatch values from the sample's seed (see Mismatch). The codes of a divider run do not change during it, so tie cells serve, and the deck is written again for every code set.

## Divider transient

A run lasts a whole number of output periods, which is also a whole number of input periods, so the next run can start from the last one's final state with the source in phase. ngspice's wrnodev writes that state, and the next deck holds it as .ic lines, so a changed DAC starts with its bottom plates where the old code left them, as a code change in the chip does. The first run of a sample starts from rest with both dividers off balance and lasts 16 settling cycles. Every later run lasts 5. Each run then adds 4 judged cycles and 2 spare ones, so that every phase's last cycle closes inside the record.

The judged cycles give the edges at vdd/2 and the mean of each averager input (the 8 buffer outputs and 8 XOR and XNOR gate outputs) over whole cycles. The averagers are linear, so those means are their steady states, to within how the inputs lean on the averagers themselves. The gate outputs have some resistance in series with R1, and each buffer output also feeds two XOR averagers through the pass devices, so an input's mean moves by 5% (duty) to 10% (XOR) of a uniform move of the first sections. Each run therefore starts the first sections and the outputs at the last estimate of the steady state plus the ripple at that instant (a line through the cycle means, taken from the last run), and the estimate is corrected with each channel's loading slope. The slopes come from the first code set, which runs three times: from rest, then from the settled state with the averagers at the first means, then with every averager 30 mV higher. A uniform move is what the slope describes. After a code change the channels move unequally, and the check runs below showed errors of up to 1.3 mV after a move of 20 mV, so a code set whose estimate moves the averagers by more than 8 mV runs a second time from the new estimate. A smaller move leaves an error of about 0.5 mV at most, under a third of a ladder step.

### Settling

The settling was measured from a settled state at mid code with a large step on six codes at once (tr0 10, tf0 50, tr90 20, tf90 40, tr180 60, tf180 5, spacing +99.5 ps at ss and +61.0 ps at ff), without mismatch. Each entry is the largest difference of a cycle's edges (from the rising edge of 0) and input means from those of the last of 18 cycles.

| Cycles after the change | 1 | 2 | 4 | 6 | 8 | 12 |
|---|---|---|---|---|---|---|
| edges at ss (ps) | 0.28 | 0.19 | 0.12 | 0.08 | 0.05 | 0.04 |
| input means at ss (mV) | 0.37 | 0.33 | 0.28 | 0.23 | 0.18 | 0.09 |
| edges at ff (ps) | 0.31 | 0.04 | 0.05 | 0.04 | 0.04 | 0.04 |
| input means at ff (mV) | 0.46 | 0.20 | 0.16 | 0.13 | 0.10 | 0.05 |

The edges hold to 0.1 ps after about 5 cycles at ss and 2 at ff, even for this step, which is larger than any single SAR step. The remaining 0.04 ps at ff alternates from one cycle to the next, and 4 judged cycles average it. The means keep moving by 0.02 to 0.03 mV a cycle, because the averagers move towards the new steady state (100 ns first section) and the inputs lean on them. No number of divider cycles settles that part, which is why the estimate is corrected and a large move is run again. A run at the same codes from the corrected estimate read its means within 0.10 mV of the estimate at mid code (ss and ff, one sample each) and within 0.6 mV (ff) and 1.3 mV (ss) after a step on four codes (tr0 and tr90 by 16, tf180 and tf270 by 8) with no second run.

## Comparator cycle

A cycle starts from the operating point with the comparator's clock high, so the autozero is complete, as after the reference cycles of autozero (LADDER_CYCLES) that monitor_converter waits after a code change. The clock falls at 1 ns, stays low for one 20 ns reference cycle, and outp and outn are read at its end, as monitor_converter samples compp and compn at the next reference edge. The ladder code and the selectors are DC sources that the pipe alters before each cycle, so the ladder and the selectors start settled. An output between 0.2 and 0.8 vdd at the read raises SpiceError.

The averager inputs are held at their means from the divider run by bench sources on the gate outputs, and the first sections and outputs start there. The comparator then sees exactly the steady state of each average. A replay of the divider run's tap waveforms (one settled period repeated as PWL, with the first sections started at their ripple) keeps the monitor's buffers and gates switching as in operation, but its edges set thousands of time points in the 21 ns (7,441 in a trial with 50 ps steps) against 128 for the held inputs. Both ways were run on one code set (tr0 20, tr90 44, others 32) of seed 2 at ss, with a full direct search of D0 and X01 each.

| Figure | Held inputs | Replayed taps |
|---|---|---|
| D0 direct search result (code) | 225 | 225 |
| X01 direct search result (code) | 275 | 275 |
| drift of vinp - vinn over a cycle, median (uV) | 20 | 24 |
| drift of vinp - vinn over a cycle, largest (uV) | 334 | 325 |
| time a cycle (s) | 0.73 | 20.2 |

The largest drift is the comparator's kickback, which grows with the difference between the input and the sampled reference (the comparator note gives 0.33 mV after a 200 mV step). Every cycle starts from the operating point, so the kickback of one decision does not reach the next, while in the chip it decays with the 100 ns of the last filter section between decisions. The ripple on the averager outputs (under 0.07 mV peak to peak, from the monitor note) is absent with the held inputs.

A step limit of 200 ps against 10 ps and a read 10 ns instead of 20 ns after the clock falls moved the decision threshold of one channel by at most 0.015 mV (bisection of the D0 input in 0.005 mV steps, ss without mismatch, outside the benches).

## Mismatch

Each sample is one signoff run with its own seed, and each deck draws the sample's mismatch in the order of its instances. The monitor is first in both decks, so its devices draw the same values in each, and every divider run and every compare deck of a sample draws the same values again. The delvto of one monitor NMOS (xmon.xbuf0n) is printed in both decks at every run.

| Run | divider deck (V) | compare deck (V) |
|---|---|---|
| ss, seed 1 | 0.0448769 | 0.0448769 |
| ss, seed 2 | 0.0550046 | 0.0550046 |
| ff, seed 1 | -0.0323239 | -0.0323239 |
| ff, seed 2 | -0.0221962 | -0.0221962 |
| ss, no mismatch | 0.0386004 | 0.0386004 |

qdiv, cml_div2 and tspc_div8 come after the monitor in the divider deck, and the ladder and comparator after it in the compare deck, so each of them has one draw through the sample as well.

## Run time

Runs of 21 December between 15:41 and 15:55 with `signoff sim` on a scratch copy of the configuration, one thread a run, two runs side by side on a machine shared with other work (load average near 5 of 8 cores), so the times vary by up to about 40%.

| Transient | ss | ff |
|---|---|---|
| divider, first run from rest (22 cycles, 55 ns) | 21.6 to 23.5 s | 47.8 to 48.0 s |
| divider, from the last run's state (11 cycles, 27.5 ns) | 9.3 to 12.8 s | 11.8 to 15.0 s |
| comparator cycle, with the deck's load once a code set | 0.50 to 0.87 s | 1.06 to 1.88 s |
| comparator cycle with the taps replayed (check only, seed 2, 15:08) | 20.2 s | not run |

A sample's trim takes the first code set (three runs), about 35 code sets of which about a third run twice early in each SAR, five code sets for the DAC figures, and about 360 comparator cycles (two full conversions of 144 cycles and 35 decisions of two). That gives an estimate of about 15 minutes a sample at ss and 20 at ff on one thread, against the 8 minutes of the plan's budget. The divider runs are about two thirds of it. The estimate is made from the times above, not from a whole trim.

## Results of the first runs

Scratch sequences at ss and ff, two samples each (seeds 1 and 2), ran the first code set at mid code, five codes of tr180, a direct and a swapped 9-bit search of D0 and X01 as monitor_converter makes them, and the DAC figures. A reading is the code sum of monitor_converter, turned into a share as 0.5 + (reading - 511)/4096, against readings_ideal from the edges. These runs are the decks as committed. Earlier runs had a conb_1 tie where the divider deck now has two buf_2, which changed the draws of every instance after the monitor, so their qdiv figures differ.

| Figure | ss, seed 1 | ss, seed 2 | ff, seed 1 | ff, seed 2 |
|---|---|---|---|---|
| duty 0 at mid code (%) | 49.38 | 49.53 | 47.55 | 47.44 |
| spacing at mid code (ps) | +7.66 | -1.44 | +8.90 | -2.16 |
| gap at mid code (ps) | 4.4 | 10.3 | 57.0 | 60.8 |
| D0 read less D0 from the edges (%) | -0.24 | +0.54 | +0.40 | +0.73 |
| X01 read less X01 from the edges (%) | -2.22 | +0.84 | -1.02 | +0.40 |
| tr0 step (ps) | 1.98 | 2.02 | 1.18 | 1.16 |
| tr0 span either side of mid code (ps) | 56.5 | 57.9 | 35.5 | 35.0 |
| tf0 step (ps) | 2.12 | 2.11 | 1.17 | 1.13 |
| tf0 span either side of mid code (ps) | 63.2 | 63.5 | 36.7 | 34.4 |

Without mismatch the D0 reading at ss is within 0.04% of the edges, as in the monitor note. With mismatch the monitor's readings move by up to 0.7% for a duty and 2.2% for an XOR share, against the 0.3% of the monitor_duty row, and 2.2% of X01 is 55 ps in the spacing equations. The averager inputs themselves carry the error, and the comparator and ladder add under one code: each search ended within a code of what the averager means predict. In seed 1 at ss, tap0b (qdiv's minimum inverter from clk0) falls 180 ps after the rising edge of clk0 and tap90b 126 ps after clk90, while tap0 and tap90 both lead their clocks by 43 ps. The buffered s0 therefore rises 63 ps later against s90 than clk0 does against clk90, and XOR(s0, s90) loses that much high time while the XNOR average does not lose the same, so X01 reads low. Without mismatch these tap delays are 154 ps for every phase.

The DAC steps stay under 3 ps at ss, but the falling-edge span of seed 2 at ff is 34.4 ps, under the 35 ps either side that the plan asks of each DAC at ff (the dac_span_fall row holds it on the block bench without mismatch).

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A divider run of seed 1 at ss stalled at 2.77 ns, the step shrinking without end (trap) | trap's undamped step on the edges of this draw | gear in both decks; without mismatch the edges agree with trap within 0.01 ps and the means within 0.3 mV |
| The first run after a code change stalled near 1 ps at ss (seeds 1 and 2), and in seed 1 the selector tree nodes ran to -80 V within 0.4 ps | the monitor's selectors hung on a conb_1 tie, whose resistor can draw a negative value under mismatch (the last row of this table), in front of the native selector trees, which float between the averagers | the selectors and mon_en of the divider deck come from buf_2 cells, as in the comparator deck; the stalled deck of seed 1 then ran in 10 s, with or without the old bottom plates in its state |
| The loading slopes read 0.03 to 0.19 on the first try | they came from the run from rest, whose divider had not settled | the slopes come from two runs from the settled state, the second with every averager 30 mV off |
| After a code change the corrected estimate was 1.3 mV off in some channels | a buffer output also feeds two XOR averagers, so its mean follows several first sections, and one slope a channel only describes a uniform move | a second run from the new estimate when the averagers move by more than 8 mV |
| A comparator cycle with the taps replayed took 21 s | the PWL edges of eight taps at 400 MHz set 7,441 time points in 21 ns | the averager inputs are held at their means; the replay stays as a check (`replay=True`) |
| An idle comparator process stayed open during divider runs, so three ngspice processes ran at once | the pipe was kept until the next compare | the pipe is closed before every divider run |
| On the extracted qdiv (CI run of 21 December from 17:02), the divider run after a code change stopped with 'Timestep too small' within 11 ps of its start in samples 1, 3 and 4 at ss and sample 3 at ff | the trim codes came from one conb_1 tie cell a phase. The kit's conb_1 is two poly resistors whose mismatch term is 0.12/sqrt(w l) with w and l in metres, about 0.8 sigma, so some draws give a negative resistance. In the state that sample 3 at ss reached before stopping, hi0 and lo0 had run to -8.5 and -47 kV and dragged phase 0's DAC plates with them. The schematic qdiv ran the same samples through only because its draws fall differently after it | every tie of the divider deck is a buf_2 with its input on a rail. The four stalled decks of that CI run, changed only in their ties, ran through in 12 to 19 s each (21 December, 20:45) |

## Not run

Noise, supply coupling between the blocks (each deck has ideal supplies) and the kickback carried from one decision to the next are not simulated.

# Trim bench, logic side

The trim decisions come from the RTL itself. tb/trim_host.sv instances rtl/phase_trim.sv and rtl/monitor_converter.sv with the parameters that pll_logic gives them, a 50 MHz clk_ref and the trim code register, and runs them in Icarus. benches/trim.py starts the host under vvp with pipes and answers each comparator cycle through the analog side (benches/trim_analog.py), which simulates the divider, monitor, ladder and comparator on the corner's transistors. Python never decides a comparator cycle or a trim step.

A sample runs in this order:

1. All eight codes at 32 and one divider transient, which gives the figures before trim.
2. The host's reset, then the trim: a full reading, the 35 decisions of the five SARs and a second full reading, every comparator cycle a transient on transistors.
3. The divider at the final codes, which gives the figures after trim, and the monitor's reading after trim against the same edge times.

## Host protocol

The host writes one line to stdout for each event and flushes it. Every line is a keyword, the clk_ref cycle and integer fields.

| Line | Fields | When |
|---|---|---|
| preset | cycle | trim_preset, every code to 32 |
| load | cycle, index, value | trim_load, index in pll_logic_pkg's TRIM order |
| compare | cycle, eight codes, selp, seln, ladder code | comp_clk falls for a decision |
| reading | cycle, count, D0, D90, D180, D270, X01, X12, X23, X30 | read_done, count 0 before trim and 1 after |
| rail_hit | cycle | rail_hit |
| done | cycle, eight codes | done, after which the host ends |
| timeout | cycle | the cycle bound passed without done |

After a compare line the host reads one reply from stdin, "compp compn" as two digits (for example "1 0"), and drives both outputs half a cycle before the clk_ref edge at which the converter samples them. Both outputs are low at every other sample, so a decision taken at the wrong edge reads as undecided.

comp_clk also falls when the converter starts a reading or a decision, one cycle ahead of the first code change. That fall is not a decision and gets no request. The host tells the two apart by busy, which is already high before a decision's fall and rises with the starting fall.

The bench fails on a line that does not parse, a field out of range, a request whose codes differ from the loads so far, a reading out of order, a host that ends before done or with a non-zero status, and any simulation error of the analog side. The host ends with a fatal error on a missing or garbled reply and after 40,000 clk_ref cycles without done.

## Figures

The monitor's readings are converted with the equations of the architecture description. A reading is in half ladder steps, so an average is 0.5 + (reading - 511)/4096 of the period.

| Figure | Source | Printed as |
|---|---|---|
| duty0_raw_pct, duty180_raw_pct, gap_raw_ps | transistors' edges, codes at 32 | signed |
| spacing_raw_err_ps, quad_raw_err_deg | transistors' edges, codes at 32 | magnitude, worst pair for quadrature |
| duty0_pct, duty180_pct, gap_ps | transistors' edges, final codes | signed |
| spacing_err_ps, quad_err_deg | transistors' edges, final codes | magnitude, worst pair for quadrature |
| mon_duty_err_pct | reading after trim less the edges' duty | worst magnitude over the four phases |
| mon_spacing_err_ps | reading after trim less the edges' 0/180 spacing | magnitude |
| mon_quad_err_deg | reading after trim less the edges' quadrature | worst magnitude over the four pairs |

Spacing, quadrature and the monitor rows have a lone max, so their magnitudes are printed. The signed spacing is printed beside them (spacing_raw_signed_ps, spacing_signed_ps), as are the final codes, both readings, rail_hit, the DAC steps and spans of the analog side, the transient counts, ngspice seconds, transistor counts and runtime_s.

## Cost of a sample

The counts below come from the RTL's own sequence. The host gives the same sequence against the stand-in of the analog side in tests/test_trim_host.py and in the runs on transistors. Only the number of code sets depends on the sample.

| Item | Count |
|---|---|
| clk_ref cycles from reset to done | 17,987 |
| comparator cycles, two full readings | 288 (8 channels, direct and swapped, 9 bits each) |
| comparator cycles, trim decisions | 70 (35 decisions of one swapped pair) |
| code sets, codes at 32 included | 27 to 31 in the runs and the stand-in cases, at most 36 |

The analog side runs a divider transient only when the codes differ from the last run's, plus the extra runs of its first code set and of a large averager move, and one comparator transient per comparator cycle. The DAC figures add five code sets after the trim. The table gives what the samples of the results below cost on one thread, with two runs side by side on a machine shared with other work.

| Sample | Code sets | Divider transients, trim and DAC figures | Divider (s) | Comparator cycles | Comparator (s) | runtime_s |
|---|---|---|---|---|---|---|
| ss, sample 1 | 29 | 41 and 10 | 577 | 358 | 218 | 800 |
| ss, sample 2 | 29 | 41 and 10 | 622 | 358 | 366 | 993 |
| ff, sample 1 | 28 | 35 and 10 | 754 | 358 | 605 | 1365 |
| ff, sample 2 | 28 | 35 and 10 | 764 | 358 | 842 | 1612 |

A sample therefore costs 13 to 17 minutes at ss and 23 to 27 minutes at ff against the 8 minutes of the plan's budget. The divider transients take 11 to 17 s each and the comparator cycles 0.6 to 2.4 s each, about half the time each at ff. The RTL, Icarus and the pipe between them take under a second. The RTL's sequence fixes the number of comparator cycles and, within a few, the number of code sets, so the time of a sample follows the cost of each transient.

## Results on the schematic divider

Runs `signoff sim signoff/pll.toml trim --corner ss --samples 2 -j 1` and `--corner ff --samples 2 -j 2` of 21 December from 15:46 and 16:17, on the schematic of every block (qdiv is not extracted yet) with the kit's mismatch at fixed seeds. The figures before trim are at every code 32, and those after trim at the RTL's final codes, all from the edges of clk0 to clk270 at vdd/2. The monitor rows are the reading after trim against the same edges.

| Figure | ss, sample 1 | ss, sample 2 | ff, sample 1 | ff, sample 2 | Limit |
|---|---|---|---|---|---|
| Duty of 0 before trim (%) | 49.38 | 49.53 | 47.55 | 47.44 | 47.5 to 48.5, stretch |
| Duty of 180 before trim (%) | 49.52 | 49.59 | 47.36 | 47.64 | 47.5 to 48.5, stretch |
| 0/180 spacing before trim (ps) | +7.66 | -1.44 | +8.90 | -2.16 | at most 6, stretch |
| Gap before trim (ps) | 4.35 | 10.30 | 57.04 | 60.81 | at least 25, stretch |
| Worst quadrature error before trim (deg) | 1.75 | 0.65 | 1.81 | 0.40 | at most 2, stretch |
| Final codes tf0, tr90, tr180, tf180, tr270 | 19 44 27 16 42 | 8 23 14 5 16 | 33 35 24 32 39 | 29 27 18 24 23 |  |
| Duty of 0 after trim (%) | 48.19 | 47.43 | 47.57 | 47.30 | 47.5 to 48.5 |
| Duty of 180 after trim (%) | 48.57 | 48.78 | 47.75 | 47.86 | 47.5 to 48.5 |
| 0/180 spacing after trim (ps) | -3.41 | -39.15 | -0.72 | -17.38 | at most 6 |
| Gap after trim (ps) | 39.16 | 25.03 | 57.03 | 50.01 | at least 25 |
| Worst quadrature error after trim (deg) | 5.83 | 4.22 | 2.41 | 1.79 | at most 2 |
| Monitor duty error, worst phase (%) | 0.58 | 0.76 | 0.72 | 0.73 | at most 0.3 |
| Monitor spacing error (ps) | 3.72 | 39.45 | 1.33 | 17.38 | at most 3 |
| Monitor quadrature error, worst pair (deg) | 5.74 | 4.97 | 2.63 | 2.01 | at most 1 |
| tr0 step and span (ps) | 1.98, 56.5 | 2.02, 57.9 | 1.18, 35.6 | 1.16, 34.9 |  |
| tf0 step and span (ps) | 2.12, 63.4 | 2.11, 63.8 | 1.18, 36.6 | 1.13, 34.1 |  |
| runtime_s | 800.1 | 993.0 | 1365.1 | 1612.0 |  |

The conversion itself is accurate, and the trim does what the monitor tells it to. After trim the monitor reads every trimmed quantity within a unit or two of its target, yet in every sample the outputs' spacing or quadrature is worse after trim than before. The error lies between the outputs and the averagers. The table below splits it at the final codes of each sample, from the waveforms that the divider runs saved (an analysis outside the bench, with this bench's equations). The taps are read where each tap and its complement cross, and the averager inputs as the differential means of the buffer and gate outputs.

| Sample | Spacing at the outputs (ps) | at the taps | at the averager inputs | read after trim | Duty of 180 at the outputs (%) | at the taps | at the averager inputs | read after trim |
|---|---|---|---|---|---|---|---|---|
| ss, sample 1 | -3.41 | -7.91 | +0.09 | +0.31 | 48.570 | 48.114 | 48.005 | 47.998 |
| ss, sample 2 | -39.15 | -19.34 | -0.05 | +0.31 | 48.782 | 47.966 | 48.051 | 48.022 |
| ff, sample 1 | -0.72 | -3.38 | +0.29 | +0.61 | 47.747 | 47.480 | 47.980 | 47.974 |
| ff, sample 2 | -17.38 | -5.25 | +0.14 | +0.00 | 47.864 | 47.424 | 48.002 | 47.998 |

The tap inverters of qdiv (minimum devices, one for each tap and its complement) and the monitor's buffers and XOR gates each move the 0/180 spacing by up to about 20 ps under mismatch, and the trim then moves the outputs by that amount. The comparator, ladder and converter read the averager inputs within 0.03% of duty and 0.4 ps of spacing. The fix lies in the taps and the monitor, not in the logic.

With the wider taps and monitor buffers (monitor design note, Taps under mismatch) on the extracted divider, the trim runs of 21 December from 20:46 finished all ten samples. Their figures are in the datasheet, Characteristics. A sample took 1138 to 1352 s at ss and 1462 to 1737 s at ff on one thread, with nine to eleven ngspice processes sharing the 8 cores, so the 8 minutes of the plan's budget are still missed (row trim_runtime of signoff/pending). The DAC figures now reuse the sample's first run at mid code and skip the averagers' second run, which saves about six of the sample's 45 to 51 divider transients.
