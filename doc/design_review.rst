Design review
=============

The plan was reviewed against the requirements before any circuit was designed, and each fault below was shown with a worked case. The fix went into the plan, and the last two columns give the test or run that covers it and its status. A second reading of the plan added cases S1 to S3. The first closed loop on transistors was then reviewed block by block (L1 to L10), and the changed plan once more (M1 to M5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 26 17 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The first-cut filter (500 uA, 27 kOhm, 11 pF, 0.9 pF, third pole at 15 MHz) gives 45 degrees at tt once the third pole and the detector's half-period delay are counted, and 3.3 to 3.6 MHz of closed-loop bandwidth. With R times C at 1.35 (ss) and Kvco 25% high the margin falls to 40 degrees, and ff reaches 4.9 MHz.
     - Blocks bandwidth and margin at every corner.
     - Bandwidth is the closed-loop -3 dB figure and margin counts the third pole and the sampling delay. The filter becomes 500 uA, 16 kOhm, 40 pF, 1.5 pF with the third pole near 20 MHz, and Kvco is held within 20%.
     - Rows bandwidth_low, bandwidth_high and phase_margin on the model at every corner, model_agreement against the transistor loop. Until then, rows filter_bandwidth_low, filter_bandwidth_high and filter_margin on the linear loop around the kit's filter at every corner.
     - Model rows met at tt, ss and ff (bench model). model_agreement waits for the loop bench's comparison in CI
   * - R2
     - Band search over 256 reference cycles resolves 0.43 of a band step, so a 4-decision SAR can end a whole step away, beyond the varactor's reach, and acquisition times out. A final code of 0000 is never counted, so a miss there gives lock_timeout instead of cal_fail.
     - Breaks cold start and relock.
     - Count over 1024 cycles (0.1 step), add a fifth count that keeps the nearer of the final band and its neighbour, count the final band itself for cal_fail, and make the varactor span at least 2 band steps.
     - Logic bench cases on the model (target 0.1 step below a band edge, beyond the top band, below band 0, relock). Row vco_overlap.
     - Logic cases band_edge, band_neighbour, above_band_0, below_band_15 and relock pass on the model (bench logic). vco_overlap met
   * - R3
     - Duty is trimmed before spacing, but the spacing trim moves rising edges of 0 or 180 and so spoils the duty. One quadrature code moving 90 and 270 together leaves 2.2 degrees when only 270 is late.
     - Blocks duty_180 and quadrature on mismatch samples.
     - Trim rising edges first (180 against 0, 90 against 0, 270 against 180), then the falling edges of 0 and 180 for duty. Five SARs.
     - Trim rows on the mismatch samples, and a logic bench case with 15 ps of spacing error and 270 late by 15 ps.
     - The trim order is in the logic, and the case trim_mismatch passes on the model. The trim rows wait for the trim bench
   * - R4
     - A 5-bit DAC cannot span 35 ps at ff and keep a 4 ps step at ss, because the MIM and the drive move the step by about 2.5 between the corners. A sign-only SAR ends up to a whole step from zero, so spacing reaches 7 ps against 6 ps.
     - Blocks spacing at ss.
     - 6-bit DACs, step at most 3 ps at ss, span at least 35 ps either side at ff, and a last decision that keeps the nearer of two codes.
     - Spacing rows at ss and ff. Rows dac_step_rise and dac_step_fall at ss and dac_span_rise and dac_span_fall at ff on the qdiv_dac bench.
     - DAC rows met, and the last nearer-code decision is in the logic. The spacing rows wait for the trim bench
   * - R5
     - With the MIM unit 12.7% low at ff and the bank 76% of the lowest band's tank, the lowest band reaches only 1.568 GHz, above the 1.56 GHz limit. ss at cap high keeps only 5 MHz at the top.
     - Blocks vco_low at ff.
     - Design 1.47 to 1.73 GHz at tt with a step of 1.0% and a varactor widened to match.
     - Rows vco_low, vco_high and vco_overlap at every corner.
     - Met at tt, ss and ff
   * - R6
     - The trim bench needs about 950 comparator cycles a sample with a 4,000-transistor ladder, which is hours a sample, and the loop deck passes 900 transistors, which is 45 minutes or more a corner.
     - CI cannot finish.
     - Segmented ladder under 200 transistors, one divider transient per code set, one swapped comparator pair per trim decision, full conversions only before and after trim, and a budget of transistors and run time for each bench.
     - Rows loop_transistors and loop_runtime on the loop bench. The README gives the CI wall time.
     - Ladder rebuilt (36 transistors) and monitor rebuilt (100). The loop still misses loop_runtime, which is pending with its time
   * - R7
     - The hold run starts 20 ps from alignment, which is the pump's own static offset, so the net charge is near zero and the sign can read -1 on a healthy loop.
     - Blocks hold_sign at a corner.
     - Start at the corner's balance point plus and minus 100 ps, require corrections of opposite sign, judge the sign from the trend, and match the pump within 3% at the lock voltage.
     - Rows hold_sign, hold_ratio, hold_locked at every corner. Row pump_match_mid on the pump bench (0.55 to 1.15 V, which holds the lock voltage).
     - hold_ratio, hold_sign and hold_locked met at tt, ss and ff (bench hold, runs of 21 December from 09:21), after ten cycles in lock at each corner's balance point and a 100 ps reference step each way; the early run's trend at tt, +2.8 ps a cycle, is the thinnest margin
   * - R8
     - The settle run starts 1% off in frequency, beyond the varactor's reach of 0.72% from the preset, where the behavioural oscillator has no fitted points.
     - Blocks settle_locked.
     - Start from the preset band and voltage with at most 0.3% frequency offset and a 1 ns phase error.
     - Row settle_locked at every corner. The behavioural loop and benches/swap_detector.sp start that way.
     - settle_locked met at tt, ss and ff (bench settle), from the selected start within 0.3%
   * - R9
     - One monitor code was stated as 1.2 ps in the T/2 equations. It is 0.61 ps.
     - A misstatement.
     - Corrected.
     - Monitor rows.
     - Corrected. The monitor rows wait for the trim bench
   * - S1
     - No configuration checks the drawn divider. Its DRC, LVS and the trim rows on its extracted netlist need a configuration of kind analog, and the trim bench never asks for the extracted netlist. A layout with 8 ps of unequal routing in the taps, or one that fails LVS, would pass every row.
     - Would let a broken layout reach a release.
     - A configuration of kind analog for qdiv with DRC, LVS and the trim rows on its extracted netlist, which the loop and hold benches also use.
     - That configuration, once qdiv is drawn.
     - signoff/qdiv.toml of kind analog is built with its row pending until the block is drawn
   * - S2
     - cal_fail is raised above half a band step (5.12 counts in 1024 at a 1.0% step). At cap high the step near 1.6 GHz grows to about 1.1%, so a target midway between two bands misses the nearer by 5.6 counts and can read 6, although the varactor reaches a whole step either way.
     - False cal_fail on good parts.
     - The cal_fail limit is half the largest corner step plus one count (7 counts).
     - A logic bench case with the target midway between two bands at the largest step.
     - cal_fail at 7 of 1024 counts, and the logic case band_midway (1.1% steps) passes on the model
   * - S3
     - A band chosen at -40 C with the control near the window's upper part can need more than 1.35 V at 125 C in lock, because the coil's loss and the devices drift by about 0.6% over temperature.
     - Loss of lock over temperature without a relock.
     - Size the varactor span for 0.6 of a step plus the whole temperature drift, and check the band chosen at one end of the range against the control needed at the other.
     - Rows drift_low and drift_high on the vco_drift bench.
     - drift_low and drift_high met at tt (0.783 to 1.008 V) for the bands that the search picks. A search that ends 0.6 of a step away is estimated from the drift curves to stay inside the window by 26 and 59 mV, but is not simulated, so that case is pending
   * - L1
     - The preset level was fixed at 0.47 vdd and band search leaves up to 0.6 of a step, so ss started 0.6% slow and the 3 us loop run ended unsettled.
     - Blocks lock_corners at ss.
     - Eight preset taps in the bias block on a 3-bit start code. The logic counts taps 0 and 7 after band search and starts from the interpolated tap.
     - lock_corners at every corner, lock_time on the model, logic cases residue_fast_end, residue_slow_end and far_tap.
     - lock_corners met at tt, ss and ff from starts within 0.21% (bench loop); lock_time met on the model; the logic cases pass
   * - L2
     - The loop run took 49 minutes a corner, 60% of it in the idle ladder, comparator and monitor, because the deck's time follows its size.
     - CI cannot grow to the other benches.
     - Monitor and ladder rebuilt with fewer devices, a monitor enable (mon_en) that stops the XOR gates, and the logic through d_cosim.
     - loop_runtime at tt, loop_minutes at every corner, the README's run-time table.
     - The three idle blocks now add 82 to 90% to the core's time instead of 164% (bench profile). loop_runtime and loop_minutes are missed and pending with their times, and the settle and hold runs stand beside the loop
   * - L3
     - The linear loop swept a fixed 42 MHz/V and left out the pump's pulse gain, so ss could reach 3.2 MHz and 48.6 deg and ff fall to 1.41 MHz.
     - May break bandwidth_high and phase_margin at ss and bandwidth_low at ff.
     - The model takes each corner's Kvco at 1.56, 1.60 and 1.64 GHz and the pump's measured charge per unit of phase error.
     - bandwidth_low, bandwidth_high and phase_margin at every corner.
     - Met at every corner without a rescale
   * - L4
     - The oscillator's start-up loop gain at ss in band 15 was about 1.5, and every bench kicked the tank.
     - The oscillator may fail to start on silicon at ss.
     - Wider cross-coupled pairs for a margin of at least 2, and a start-up case from a supply ramp with 1 mV of imbalance and no kick.
     - vco_startup and vco_startup_margin on the oscillator bench.
     - Margin 2.20 at ss, start-up swing at least 99% (bench vco)
   * - L5
     - Off bank plates sat at vdd through 40 kohm and carried the swing, about 2.6 V against a grounded switch gate at ff, and group b's gates saw more than 1.95 V to the well.
     - Thin-oxide overstress.
     - Varactor groups and bank plates biased from quiet levels near mid supply.
     - vco_stress at ff against the kit's thin-oxide rating of 2.071 V.
     - 1.947 V at ff (bench vco)
   * - L6
     - The tank's common mode and group b's bias followed vdd, for about -42 MHz/V of pushing.
     - Spur and jitter on a real supply.
     - Bias levels from transistor stacks above ground, the tail gate filtered.
     - Pushing printed by the oscillator bench and given in the datasheet.
     - +3.7, +3.2 and -0.1 MHz/V at tt, ss and ff (bench vco)
   * - L7
     - The comparator decided 17 of 20 at tt, with a threshold that moved with the input level, and one sample showed 8 mV of offset.
     - Blocks comparator_offset and every monitor row.
     - S3 and S4 now close after S1 and S2 open with dummies on the plates, followers drive the plates, R7 is poly with a native switch, and N1 and N2 are never switched.
     - comparator_decisions, comparator_offset and comparator_formula with ten samples at every corner.
     - All met at tt, ss and ff (benches comp_decide and comp)
   * - L8
     - The static phase offset moved from -47 ps at ff to +22 ps at ss, because the sink drivers' pull-ups had about 0.2 V of overdrive.
     - Lock window margin and spur.
     - Low-threshold pull-ups with their well on vcn. Settling and offset are printed only for a locked run.
     - The spur bench prints the up and dn edge times in lock.
     - Offsets of -4.0, -9.0 and -3.7 ps at tt, ss and ff (bench loop), a spread of 5.3 ps
   * - L9
     - cml_div2's data pair works in triode at ss, and slow and cold was not run.
     - The divider may fail at a crossing.
     - Shown or mended at the crossings.
     - The crossings run.
     - Pending with the crossings
   * - L10
     - Comments disagreed with devices, and wire loads on vtune, fb and clk_ref were counted twice.
     - Misleads the next designer.
     - Comments corrected and each wire load counted once.
     - Reading.
     - Done
   * - M1
     - START released the loop right after its second count, while C1 still followed the last tap.
     - Defeats START.
     - Each tap is held 256 reference cycles before a count and before release, and the model charges C1 through the switch.
     - Logic case far_tap, lock_time on the model.
     - The case passes and lock_time is met
   * - M2
     - From 0.25% and a 1 ns phase error the linear loop at ss needs up to 3.2 us, so a 3 us run could end unsettled.
     - Blocks lock_corners at ss.
     - The loop run lasts 3.5 us.
     - lock_corners at ss.
     - Met, settled in 1.54 us at ss
   * - M3
     - A loop deck without the ladder and comparator is not the loop with every analog block.
     - The lock rows would rest on the wrong run.
     - Every analog block stays in the loop deck, and the hold run is taken in READY with the monitor converting.
     - lock_typical and lock_corners on the whole deck, the hold and power rows.
     - Met. The hold run's conversion is a fixed sequence through kit buffers, not the RTL converter
   * - M4
     - The plan's benches came to about 300 core-minutes against a 45-minute CI.
     - CI misses its own budget.
     - CI within 60 minutes on 8 cores and 240 core-minutes, each bench's time in the README.
     - The README's CI table.
     - The loop misses its 30 minutes a corner. The CI run gives the totals
   * - M5
     - Counts at adjacent taps give the slope only within 2 counts, and taps 0 and 7 cannot tell ss from tt.
     - A wrong start tap, or a wrong loop gain if the gain were used.
     - Count at taps 0 and 7 only and report the chord gain without using it for the loop gain.
     - Logic cases with the residue at each end of the taps.
     - The cases pass, and CHORD is a register
