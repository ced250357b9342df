Design review
=============

The plan was reviewed against the requirements before any circuit was designed, and each fault below was shown with a worked case. The fix went into the plan, and the last two columns give the test or run that covers it and whether that test exists yet. A second reading of the plan added cases S1 to S3.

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
     - Filter rows built and met, model not yet built
   * - R2
     - Band search over 256 reference cycles resolves 0.43 of a band step, so a 4-decision SAR can end a whole step away, beyond the varactor's reach, and acquisition times out. A final code of 0000 is never counted, so a miss there gives lock_timeout instead of cal_fail.
     - Breaks cold start and relock.
     - Count over 1024 cycles (0.1 step), add a fifth count that keeps the nearer of the final band and its neighbour, count the final band itself for cal_fail, and make the varactor span at least 2 band steps.
     - Logic bench cases on the model (target 0.1 step below a band edge, beyond the top band, below band 0, relock). Row vco_overlap.
     - vco_overlap built, logic not yet built
   * - R3
     - Duty is trimmed before spacing, but the spacing trim moves rising edges of 0 or 180 and so spoils the duty. One quadrature code moving 90 and 270 together leaves 2.2 degrees when only 270 is late.
     - Blocks duty_180 and quadrature on mismatch samples.
     - Trim rising edges first (180 against 0, 90 against 0, 270 against 180), then the falling edges of 0 and 180 for duty. Five SARs.
     - Trim rows on the mismatch samples, and a logic bench case with 15 ps of spacing error and 270 late by 15 ps.
     - Not yet built
   * - R4
     - A 5-bit DAC cannot span 35 ps at ff and keep a 4 ps step at ss, because the MIM and the drive move the step by about 2.5 between the corners. A sign-only SAR ends up to a whole step from zero, so spacing reaches 7 ps against 6 ps.
     - Blocks spacing at ss.
     - 6-bit DACs, step at most 3 ps at ss, span at least 35 ps either side at ff, and a last decision that keeps the nearer of two codes.
     - Spacing rows at ss and ff. Rows dac_step_rise and dac_step_fall at ss and dac_span_rise and dac_span_fall at ff on the qdiv_dac bench.
     - DAC rows built and met, trim not yet built
   * - R5
     - With the MIM unit 12.7% low at ff and the bank 76% of the lowest band's tank, the lowest band reaches only 1.568 GHz, above the 1.56 GHz limit. ss at cap high keeps only 5 MHz at the top.
     - Blocks vco_low at ff.
     - Design 1.47 to 1.73 GHz at tt with a step of 1.0% and a varactor widened to match.
     - Rows vco_low, vco_high and vco_overlap at every corner.
     - Built and met
   * - R6
     - The trim bench needs about 950 comparator cycles a sample with a 4,000-transistor ladder, which is hours a sample, and the loop deck passes 900 transistors, which is 45 minutes or more a corner.
     - CI cannot finish.
     - Segmented ladder under 200 transistors, one divider transient per code set, one swapped comparator pair per trim decision, full conversions only before and after trim, and a budget of transistors and run time for each bench.
     - Rows loop_transistors and loop_runtime on the loop bench. The README gives the CI wall time.
     - Built. 732 transistors, but 2939 s against 1500 s at tt, so loop_runtime is pending
   * - R7
     - The hold run starts 20 ps from alignment, which is the pump's own static offset, so the net charge is near zero and the sign can read -1 on a healthy loop.
     - Blocks hold_sign at a corner.
     - Start at the corner's balance point plus and minus 100 ps, require corrections of opposite sign, judge the sign from the trend, and match the pump within 3% at the lock voltage.
     - Rows hold_sign, hold_ratio, hold_locked at every corner. Row pump_match_mid on the pump bench (0.55 to 1.15 V, which holds the lock voltage).
     - Pump row built and met at tt, hold bench not yet built
   * - R8
     - The settle run starts 1% off in frequency, beyond the varactor's reach of 0.72% from the preset, where the behavioural oscillator has no fitted points.
     - Blocks settle_locked.
     - Start from the preset band and voltage with at most 0.3% frequency offset and a 1 ns phase error.
     - Row settle_locked at every corner. The behavioural loop and benches/swap_detector.sp start that way.
     - Decks built, settle bench not yet built
   * - R9
     - One monitor code was stated as 1.2 ps in the T/2 equations. It is 0.61 ps.
     - A misstatement.
     - Corrected.
     - Monitor rows.
     - Not yet built
   * - S1
     - No configuration checks the drawn divider. Its DRC, LVS and the trim rows on its extracted netlist need a configuration of kind analog, and the trim bench never asks for the extracted netlist. A layout with 8 ps of unequal routing in the taps, or one that fails LVS, would pass every row.
     - Would let a broken layout reach a release.
     - A configuration of kind analog for qdiv with DRC, LVS and the trim rows on its extracted netlist, which the loop and hold benches also use.
     - That configuration, once qdiv is drawn.
     - Not yet built
   * - S2
     - cal_fail is raised above half a band step (5.12 counts in 1024 at a 1.0% step). At cap high the step near 1.6 GHz grows to about 1.1%, so a target midway between two bands misses the nearer by 5.6 counts and can read 6, although the varactor reaches a whole step either way.
     - False cal_fail on good parts.
     - The cal_fail limit is half the largest corner step plus one count (7 counts).
     - A logic bench case with the target midway between two bands at the largest step.
     - Not yet built
   * - S3
     - A band chosen at -40 C with the control near the window's upper part can need more than 1.35 V at 125 C in lock, because the coil's loss and the devices drift by about 0.6% over temperature.
     - Loss of lock over temperature without a relock.
     - Size the varactor span for 0.6 of a step plus the whole temperature drift, and check the band chosen at one end of the range against the control needed at the other.
     - Rows drift_low and drift_high on the vco_drift bench.
     - Built and met at tt (0.544 to 1.105 V) for the bands that the search picks. A search that ends 0.6 of a step away is estimated to need more reach than the band has at the bottom of the window, so that case is pending
