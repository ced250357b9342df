# Trim bench

## Logic side

The trim decisions come from the RTL itself. tb/trim_host.sv instances rtl/phase_trim.sv and rtl/monitor_converter.sv with the parameters that pll_logic gives them, a 50 MHz clk_ref and the trim code register, and runs them in Icarus. benches/trim.py starts the host under vvp with pipes and answers each comparator cycle through the analog side (benches/trim_analog.py), which simulates the divider, monitor, ladder and comparator on the corner's transistors. Python never decides a comparator cycle or a trim step.

A sample runs in this order:

1. All eight codes at 32 and one divider transient, which gives the figures before trim.
2. The host's reset, then the trim: a full reading, the 35 decisions of the five SARs and a second full reading, every comparator cycle a transient on transistors.
3. The divider at the final codes, which gives the figures after trim, and the monitor's reading after trim against the same edge times.

### Host protocol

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

### Figures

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

### Cost of a sample

The counts below come from the RTL's own sequence, run in the host against a stand-in of the analog side in tests/test_trim_host.py. They do not depend on the sample, except for the code sets.

| Item | Count |
|---|---|
| clk_ref cycles from reset to done | 17,987 |
| comparator cycles, two full readings | 288 (8 channels, direct and swapped, 9 bits each) |
| comparator cycles, trim decisions | 70 (35 decisions of one swapped pair) |
| divider transients, codes at 32 included | 28 to 31 in the stand-in cases, at most 36 |

The analog side runs a divider transient only when the codes differ from the last run's, so a sample costs one divider transient per code set and one comparator transient per comparator cycle, 358 in all.
