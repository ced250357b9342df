# Loop model

The loop model is a sampled model of the charge-pump loop at the reference rate, written in Python under model/. It follows the loop's own equations, and every block figure it uses comes from a simulation of the corner's transistors that the model bench (benches/model.py) makes. It gives the open-loop gain, the closed-loop bandwidth and the phase margin at 1.56, 1.60 and 1.64 GHz, the lock from the selected starting point, the phase-step response and the noise transfer of each source. The same equations, fed from a parameter file, are the plant of the logic's cocotb bench.

| Module | Contents |
|---|---|
| model/params.py | LoopParams, one lock point of the loop, with its checks and its TOML form |
| model/linear.py | Loop: filter impedance, sampled and continuous open loop, figures, noise transfers |
| model/transient.py | the filter in time, the detector and pump event by event, the oscillator and divider |
| model/response.py | phase-step response, lock from preset, settling time |
| model/plant.py | the plant of the logic's bench, with the monitor modelled from edge times |
| model/compare.py | the model against the transistor loop on the phase-step response |

## Equations

### Detector and pump

The phase error te is the fb edge minus the reference edge at the detector's inputs, positive while fb lags. The tri-state detector sets up on a reference edge and dn on an fb edge, and resets both a time t_rst after the later of the two. An edge that arrives while its flop is still set is lost, which is the detector's frequency action and counts as a slip.

The pump gives each cycle a charge Q(te) into vcp. The model builds it from the DC currents and corrects it to the charge that the bench measured at seven phase errors:

    Q(te) = I_up (te+ + t_rst) - I_dn (te- + t_rst) + dQ(te)

Here te+ and te- are the positive and negative parts of te, and dQ is interpolated in the measured table and held at its ends, so a long pulse adds charge at the DC current. The static phase error te0 is the zero of Q, and the small-signal pump gain Kq (in A, charge per unit of phase error in seconds) is the slope of the table's segment that holds te0. Near zero error Kq is well above the DC current, by 16% at tt and 28% at ff, because the short pulses lose part of their charge to switching.

### Filter

With v1 on C1, vcp on C2 and vtune on C3, and a current i from the pump:

    C1 dv1/dt    = (vcp - v1) / R2
    C2 dvcp/dt   = i - (vcp - v1) / R2 - (vcp - vtune) / R3
    C3 dvtune/dt = (vcp - vtune) / R3

C3 is the lpf cell's own plate and wire plus the varactor's capacitance at vtune. The transimpedance from pump current to vtune is

    Z(s) = (1 + s tz) / (s (Ct + b s + g s^2))

with tz = R2 C1, t3 = R3 C3, Ct = C1 + C2 + C3, b = C2 tz + (C1 + C2) t3 + C3 tz and g = C2 tz t3. While preset is high the pump is off and vcp connects to the tap level through the preset path's resistance Rp, which adds (vtap - vcp)/Rp to the vcp equation.

### Oscillator and divider

The oscillator runs at f = f_lock + Kvco (vtune - v_lock) around its lock point, and the fb phase advances at f/N with N = 32. An fb edge leaves the divider t_d after the oscillator's phase completes a whole fb cycle.

### Loop gain

The sampled open loop takes each cycle's charge as an impulse at the reference edge and reads the fb phase at the following edges:

    L(z) = Kq Kvco T / N  sum_{k>=1} g(kT - t_d) z^-k

Here T is the reference period and g(t), the inverse Laplace transform of Z(s)/s, is the integral of vtune after a unit charge. It expands as t/Ct + A0 + sum R_i exp(-r_i t) over the two filter poles, so the sum has a closed form. The continuous loop counts the detector's half-period sampling delay instead:

    L(s) = Kq Kvco / N  Z(s)/s  exp(-s (T/2 + t_d))

The closed loop from reference phase to output phase is N L / (1 + L). The crossover is the last fall of |L| through 1, the phase margin is 180 degrees plus the phase of L there, and the bandwidth is the last fall of |L/(1 + L)| through -3 dB. The sampled loop, which the time response below reproduces, shows 4 to 5 degrees more margin and about 7% less bandwidth than the continuous one. The rows take the worse of the two forms, so the plan's definition with the half-period delay is always met.

### Time response

model/transient.py runs the same detector, pump, filter, oscillator and divider event by event. Between events the filter is advanced exactly through its modes under a constant current, and the fb edge is found by Newton's method on the fb phase. For a 20 ps step the phase errors agree with the sampled L(z) to within 0.01 ps, which is how the two halves of the model check each other.

### Noise transfer

Loop.noise_transfer(source, f_hz) returns the complex transfer of a source to the oscillator's output phase, from the continuous loop with the half-period delay. It is valid up to half the reference frequency. The pump noise must be weighted by the share of each cycle in which the pump conducts.

| Source | Unit of the source | Transfer to output phase |
|---|---|---|
| reference | rad of reference phase | N L / (1 + L) |
| vco | rad of free-running oscillator phase | 1 / (1 + L) |
| pump | A into vcp | Z(s) 2 pi Kvco / s / (1 + L) |
| r2 | V in series with R2 | Z(s) / (R2 + 1/(s C1)) 2 pi Kvco / s / (1 + L) |
| r3 | V in series with R3 | (s C2 + 1/(R2 + 1/(s C1))) Z(s) 2 pi Kvco / s / (1 + L) |
| vtune | V of open-loop noise on vtune | 2 pi Kvco / s / (1 + L) |

The same functions are the methods reference_to_output, vco_to_output, pump_to_output, r2_to_output, r3_to_output and vtune_to_output, and NOISE_SOURCES lists the names with their units. Output phase is in radians at the oscillator, so you divide by 2 pi f_out to get time.

## Parameters and the benches that measure them

The model bench is a command bench with every block in its cell list. At its corner it runs the steps below and then the model, one ngspice process at a time on one thread. Nothing is taken from another bench.

| Parameter | Symbol | How the model bench measures it |
|---|---|---|
| R2, C1, C2, R3, C3 | | port admittances of the lpf cell: DC for R3, 1 kHz for C1 + C2, 300 MHz for R2 and C2, 1 kHz from vtune for C3 |
| lock band and voltage | v_lock | the oscillator as the vco bench runs it: 16 bands at 0.85 V pick the band that band search keeps for each frequency, then that band at 0.35 to 1.35 V gives the lock voltage |
| Kvco | Kvco | two runs 0.05 V either side of the lock voltage on the same band |
| varactor load | Cvar | the oscillating core at the lock point, vtune fed through R3's geometry and stepped by plus and minus 25 mV, charge averaged over whole oscillator cycles 30 ns later |
| pump DC currents | I_up, I_dn | pump with the bias block, vcp held at each lock voltage, up or dn on |
| pump charge table | Q(te) | reference, detector, pump and lpf cell at each lock voltage, fb moved through -1000, -100, -40, 0, 40, 100 and 1000 ps in successive cycles, charge into the filter over each period |
| reset pulse | t_rst | the shorter of up and dn in the cycle at zero error of the same run |
| preset path | Rp | preset high and a current of plus and minus 10 uA forced into vcp, with the bias block's preset level |
| divider delay | t_d | tspc_div8 from a 400 MHz clock, from the clocking ck400 edge to fb's rising edge |

The pump's inputs, the clocks and the preset come from 50 ohm sources through kit inverters, the bias block is wired by its port names, and every bias output that the pump does not use feeds a diode load. The charge runs measure the phase error at the detector's pins, because the two input inverters carry different loads and move it by about 20 ps. The delay of cml_div2 and of the quadrature latches ahead of ck400 is not measured. It adds to t_d, which costs 0.5 degrees of margin for each nanosecond at the crossover.

The noise bench builds its own loop with filter_values() and with clocked_delay() on its own run of the feedback divider (Noise and jitter estimate, section Loop).

The bench prints these figures:

| Figure | Meaning |
|---|---|
| bw_min_mhz | smallest closed-loop bandwidth over the three lock points and both forms of the loop (row bandwidth_low) |
| bw_max_mhz | largest closed-loop bandwidth, the same way (row bandwidth_high) |
| pm_deg | smallest phase margin, the same way (row phase_margin) |
| lock_us | worst lock from the selected starting point (stretch row lock_time) |
| lock_slips | most edges that the detector lost in one of those runs |
| band_F, lock_v_F, kvco_F_mhz_v, pump_gain_F_ua, static_error_F_ps, varactor_F_pf | the lock point at F = 156, 160 and 164 (tens of MHz) |
| crossover_F_mhz, bw_F_mhz, pm_F_deg | continuous loop at that point |
| bw_sampled_F_mhz, pm_sampled_F_deg | sampled loop at that point |
| r2_kohm, c1_pf, c2_pf, r3_kohm, c3_pf, reset_ps, divider_delay_ps, preset_kohm | block values at 1.60 GHz |
| runtime_s | the bench's run time |

Each lock point's LoopParams is written to the run folder as model_params_F.toml, which model.params.load() reads back.

## Lock from preset

The logic counts fb at taps 0 and 7, picks the tap nearest the target and holds it for 256 reference cycles before release. The model starts every filter node at the level of the tap counted last, seven tap steps (0.3% of frequency each) beyond the chosen tap, holds the chosen tap through Rp for 256 cycles and releases the pump. The chosen tap leaves the oscillator 0.25% off its lock frequency, on either side, and the fb phase at the start takes eight values across the period. lock_us is the longest time from release until the phase error stays within 10 ps of its mean over the last 20 cycles, over the three lock points, both signs and the eight phases, each run 600 cycles (12 us) long. A run that has not settled by then prints 12 us.

## Plant for the logic's bench

model/plant.py holds the detector, pump, filter, oscillator and dividers of the model, with the band tuning table in place of the linear oscillator, and the monitor and comparator computed from edge times. You load a parameter set and step the plant once for each reference cycle.

| Call | Returns |
|---|---|
| load(path) | PlantParams from a TOML file; a top-level base = "file.toml" names a file whose values it overrides |
| Plant(params) | a plant with every node at 0 V and the oscillator stopped |
| Plant.step(band, start, preset, enable) | Outputs(fb_edges, lock_err) for one reference period |
| Plant.decide(trim, sel_p, sel_n, code) | the comparator's decision, True when vinp - vinn plus the offset exceeds vrefp - vrefn |
| Plant.edges(trim), Plant.averages(trim) | each phase's rising and falling edge in the output period, and the 16 channel averages as fractions of vdd |
| Plant.vtune_v, vcp_v, c1_v | the filter's node voltages |

step() takes band 0 to 15 (0 the fastest), start 0 to 7 (the preset tap) and preset and enable as 0 or 1. fb_edges holds the fb rising edges in seconds after this reference edge, inside the period, so an fb edge that leads the next reference edge appears near the end of the period. lock_err is what the detector's sampler gives for this cycle: high when an up or dn pulse that reaches past this reference edge is wider than lock_window_s by half a period later. While preset is high the pump is off and vcp follows the selected tap through preset_ohm, so C1 follows through R2. With enable low the bias is off, the oscillator and the pump stop, and the tap level is 0 V. The pump stops at the rails, and the oscillator holds its frequency at the table's end values outside 0.35 to 1.35 V.

decide() takes the eight trim codes as a dict (tr0, tf0, tr90, tf90, tr180, tf180, tr270, tf270), each 0 to 63. A rising edge lies at its nominal place plus rise_error_s plus (code - 32) times trim_step_rise_s, and a falling edge at the nominal place plus duty times the period plus fall_error_s plus (code - 32) times trim_step_fall_s, so a larger code delays its edge. Channels 0 to 7 are the duties of tap0, tap0b, tap90, tap90b and so on, and channels 8 to 15 the XOR and XNOR of adjacent phases, as in the monitor's table. The ladder gives vrefp - vrefn = 0.25 vdd (2 code - 511) / 511.

| File in tests/cases | Contents |
|---|---|
| plant_nominal.toml | tt: the vco bench's band table, the model bench's filter, pump and preset path, the qdiv benches' duty and trim steps, eight taps 0.5 to 1.2 V |
| plant_skew.toml | phases 180 and 270 each 15 ps late at every code |
| plant_offset.toml | 10 mV of comparator offset |
| plant_ss.toml | ss: the largest band step (1.1%), with the ss filter, pump, duty and trim steps |
| plant_above.toml, plant_below.toml | a reference that puts the target above the fastest band or below the slowest |

## Agreement with the transistors

model/compare.py compares the model with the transistor loop on the phase-step response. The loop bench runs 3.5 us from the selected starting point with a 1 ns phase error. compare(params, ref_s, transistor_error_s, start_v) starts the model with every filter node at the preset level start_v and fb at the first measured error, runs it for as many cycles, and returns a Comparison with the figure and both records. params must describe the loop's own band and lock point, which measure(where, [lock_point(where, band, 1.6e9)]) in benches/blocks.py gives. plot_model(axes, comparison) adds the model's curve to the lower axes of the lock transient.

The figure is the largest difference between the two phase errors at any reference edge, over the whole record, in percent of the first transistor error. An RMS over the record was tried first, but the settled tail dilutes it so much that a loop gain off by a factor of 2 read only 12%. With the peak, a factor of 2 either way reads 29 to 38% and 25% of gain reads 10 to 12%, from the model against itself with 0 and 0.2% of starting frequency error. The specification's row allows 20%.

## Results

The final figures of the rows bandwidth_low, bandwidth_high, phase_margin and lock_time are in the datasheet, Characteristics. The runs of this section are `signoff sim signoff/pll.toml model --corner C`, one corner at a time on one thread, with the blocks and the bench as committed then, and they are not the CI run. They are kept because the decision not to rescale the loop rests on them.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_slips | 0 | 1 | 1 |
| runtime_s | 224 | 220 | 249 |

Each lock point, continuous loop (sampled loop in brackets):

| Corner, frequency | Band | Lock voltage | Kvco (MHz/V) | Kq (uA) | Static error (ps) | Cvar (pF) | Crossover (MHz) | Bandwidth (MHz) | Margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.56 GHz | 9 | 0.710 V | 38.40 | 465.6 | -3.2 | 1.622 | 1.255 | 2.219 (2.051) | 55.07 (59.56) |
| tt, 1.60 GHz | 7 | 0.974 V | 43.30 | 465.2 | 1.3 | 1.456 | 1.408 | 2.510 (2.309) | 54.85 (59.75) |
| tt, 1.64 GHz | 4 | 0.811 V | 43.32 | 466.6 | -1.4 | 1.576 | 1.401 | 2.500 (2.313) | 54.05 (58.83) |
| ss, 1.56 GHz | 5 | 0.867 V | 40.35 | 345.1 | 34.1 | 1.215 | 1.180 | 2.061 (1.901) | 57.70 (61.95) |
| ss, 1.60 GHz | 3 | 1.006 V | 38.73 | 341.7 | 36.9 | 1.074 | 1.137 | 1.949 (1.794) | 59.54 (63.53) |
| ss, 1.64 GHz | 0 | 0.682 V | 55.12 | 344.2 | 30.8 | 1.378 | 1.526 | 2.742 (2.560) | 51.53 (56.78) |
| ff, 1.56 GHz | 14 | 0.792 V | 31.65 | 643.0 | -20.7 | 1.805 | 1.219 | 2.131 (1.971) | 54.40 (58.72) |
| ff, 1.60 GHz | 11 | 0.854 V | 34.24 | 641.2 | -19.7 | 1.779 | 1.304 | 2.299 (2.122) | 54.14 (58.64) |
| ff, 1.64 GHz | 8 | 0.825 V | 36.04 | 642.1 | -20.2 | 1.788 | 1.366 | 2.420 (2.235) | 53.75 (58.36) |

Block values at 1.60 GHz from the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| R2 (kohm) | 15.501 | 18.569 | 12.946 |
| C1 (pF) | 45.46 | 51.00 | 40.20 |
| C2 (pF) | 0.811 | 0.912 | 0.715 |
| R3 (kohm) | 5.000 | 5.915 | 4.226 |
| C3, the cell's plate and wire (pF) | 0.110 | 0.124 | 0.096 |
| I_up, I_dn (uA) | 399.0, 401.9 | 319.3, 320.5 | 499.5, 503.4 |
| reset pulse (ps) | 229.3 | 283.9 | 189.2 |
| divider delay (ps) | 370.2 | 496.5 | 286.0 |
| preset path (kohm) | 8.545 | 10.161 | 6.596 |

In these runs every row holds at the three corners. The narrowest margins are at ss and 1.64 GHz, 2% under the bandwidth limit and 1.5 degrees over the margin limit. Band search keeps band 0 there, whose lock voltage of 0.68 V lies on the steep part of its curve (55 MHz/V against 39 to 40 MHz/V at the other two points), so that point has the highest loop gain of all nine. The pump's gain near zero error adds 8% at ss over its DC current of 320 uA. The loop was therefore not rescaled. If a later pump or oscillator raises the gain at that point, the model gives these choices from the same runs:

| Change | tt | ss | ff |
|---|---|---|---|
| none | 2.051 to 2.510 MHz, 54.05 deg | 1.794 to 2.742 MHz, 51.53 deg | 1.971 to 2.420 MHz, 53.75 deg |
| pump at 350 uA (m = 7) | 1.794 to 2.190, 55.74 | 1.556 to 2.429, 53.96 | 1.728 to 2.112, 54.75 |
| R2 x 0.9, C1 x 1.11 | 1.841 to 2.265, 56.71 | 1.591 to 2.528, 54.95 | 1.771 to 2.179, 55.73 |

These scale the measured gain and filter values in the model and are not bench runs. A lower loop gain slows the settling of the transistor loop, whose ss run is already the slowest.

As a check on the dynamics, the model was started from the transistor loop's own state at tt (preset at 0.850 V on band 7, whose lock voltage is 0.974 V, and a first error of -1220 ps, from the loop bench's run of 20 December described in the loop's design note). It crosses zero at 0.16 us, overshoots to +546 ps at 0.36 us and settles to within 10 ps in 2.22 us, against 0.18 us, +637 ps at 0.37 us and 2.28 us on transistors. That model run is a script on the committed tt parameters, not a bench, and it is not the model_agreement row, which needs the loop bench's record.

## Planted fault

tests/faults/pump_sink_units.patch sets m = 4 on the pump's sink mirror (xsink) and leaves m = 8 on the source, as if the pump had been scaled on one side only. On a copy of the project with the patch, the model bench at tt measured 202 uA down against 399 uA up, a static error of -1.1 to -1.2 ns and a pump gain of 202 uA, and bw_min_mhz fell to 0.903 MHz against 2.051 MHz without it, so bandwidth_low fails. The [[fault]] entry pump_sink_units holds it to that row. Only tt was run with the patch.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The first fault, a sink unit drawn at 1.041 um instead of 10.41 um, stopped the bench instead of failing a row. | The starved sink left the charge table falling between -1 ns and -100 ps, which the parameter check refuses. | The fault halves the sink instead, which keeps the table rising and moves bandwidth_low. |
| The charge table first ran from -300 to 300 ps, and its zero point sat at -21 ps, so the segment that held the static error spanned the detector's kink. | The reference and fb inverters carry different loads, and the pump's gain near zero error is not the gain 100 ps away. | Points at 40 ps either side of zero, and the error taken at the detector's pins. |
| The first agreement figure, an RMS over the record, read 12% for a loop gain off by a factor of 2. | The settled tail of the record dilutes an RMS. | The figure is the peak difference. |

## What was not run

Nothing is extracted. The model bench was not run at the crossings of the corners. The delay of cml_div2 and the quadrature latches is left out of t_d. The varactor's load is a charge after a step, which is its capacitance at low frequency, and the loop sees it up to the third pole. No noise figure is computed here. The noise bench refers its sources to the outputs through the transfers above (Noise and jitter estimate, section Loop). The comparison with the transistor loop's phase-step record is made by the loop bench, and its model_agreement figures are in the datasheet, Characteristics.
