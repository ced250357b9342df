# Behavioural loop

The deck benches/behav_loop.sp closes the loop around the real lpf cell with behavioural blocks, and runs it from the control preset through settling. It is a model of the loop and not the IP, so ideal sources stand in for the oscillator, divider, detector and pump. It is also the starting point of the settle bench, in which the detector, pump and logic become transistors and only the oscillator and dividers stay behavioural.

## Contents

| Part | Model |
|---|---|
| reference | 50 MHz pulse from 50 ohm with 100 ps edges into 10 fF (the reference buffer's input, estimated) |
| oscillator and divider | phase domain: node excess integrates (f0 + Kvco (vtune - 0.85 V)) / 32 - fref, so it holds the fb phase less fref times time, in fb cycles |
| fb | a 100 ps ramp from 0 to vdd at each whole fb cycle, shaped like the reference |
| detector | tri-state, two master-slave flops with data tied high, reset 100 ps after both outputs are high |
| pump | ideal, 400 uA times (up - dn) into vcp |
| filter | the lpf cell, kit models at the corner |
| varactor | 1.2 pF on vtune, the oscillator's capacitance at 0.85 V and tt |

The oscillator runs at f0 = 1.6048 GHz at the preset (0.3% fast) with Kvco = 42 MHz/V, so it locks near 0.74 V. The filter nodes start at the 0.85 V preset, and the first fb edge comes 1.03 ns ahead of the reference. The fast oscillator widens the initial lead, so the two offsets add.

Each flop state is a 0-to-1 node on a 1 pF capacitor, driven with a 5 ps time constant. The master opens below 0.3 vdd and the slave above vdd/2, and a holding latch regenerates to the nearer rail. The reset goes through a matched lossless line of 100 ps.

The deck runs 3.005 us with a step of at most 2 ps and method trap. It then pairs the 150 reference and fb rising edges by count and measures each fb edge against its reference edge at vdd/2. The error is taken as a trig-targ interval, because a meas result keeps seven digits and an absolute time near 3 us would resolve only 1 ps. Any edge that is not found stops the run with an error.

## Figures

| Figure | Meaning |
|---|---|
| settle_us | time of the first reference edge after which every fb edge stays within 10 ps of the static error |
| static_error_ps | mean of fb minus reference over the last 20 edges |
| spread_ps | largest distance of those 20 edges from their mean |
| frequency_error_ppm | mean fb frequency over the last 20 cycles against the reference's |
| locked | 1 when spread_ps is at most 10 and the frequency error is within 50 ppm |
| peak_error_ps | largest edge error in the run |
| vtune_final | vtune at the last reference edge |

The deck also writes behav_loop.dat in its run folder, with the time of each reference edge in us, vtune at that edge and the edge's phase error in ps. Run it as a deck bench of a configuration whose library holds lpf, for example `signoff sim CONFIG behav_loop --corner tt`.

## Results

With 400 uA and 42 MHz/V, the values of the pump and oscillator as now designed, one run at tt gives settle_us 1.69, static_error_ps -1.59, spread_ps 0.61, frequency_error_ppm -2.8, locked 1 and vtune_final 0.736 V. This is the row behavioural_lock of signoff/pll.toml.

The table below is from the first values, 500 uA and 32 MHz/V. Schematic filter at each corner, behavioural blocks, one thread.

| Figure | tt | ss | ff |
|---|---|---|---|
| settle_us | 1.71 | 2.17 | 0.77 |
| static_error_ps | -1.5 | -8.6 | 0.04 |
| spread_ps | 0.61 | 2.1 | 0.04 |
| frequency_error_ppm | -2.8 | -10.4 | 0.16 |
| locked | 1 | 1 | 1 |
| peak_error_ps | 1028 | 1030 | 1028 |
| vtune_final, V | 0.700 | 0.700 | 0.700 |
| wall time, s | 59 | 56 | 51 |

Only tt is a target of this deck. At ss and ff the pump stays at its tt value instead of following R2, so those columns show the filter's corner alone. The static error is the tail of the settling and not an offset: a linear continuous-time model of the same loop with the tt element values gives -1.5 ps at 2.81 us, as the deck does, and the slow tail comes from the zero at 226 kHz. That model and the deck agree within 1 ps from 1 us on and within 20 ps at 0.4 us, where the first large pump pulses are sampled. The comparison was a separate calculation and is not part of the project.

## Design failures

The first detector held each flop state on a capacitor with no restoring force. A state left between 0 and 1 after a reset stayed there and pumped a steady fraction of the current for a whole cycle, so the pump charge stopped matching the phase error and the loop slipped cycles. A holding latch now regenerates to the nearer rail.

With both latches switching at vdd/2, the dn slave was still open when its master opened on the falling edge of fb, so dn rose on a falling edge. The master now opens only below 0.3 vdd, which never overlaps the slave.

At a 20 ps maximum step the fb ramp, which places no breakpoints, got five points, and the pump charge per cycle was off by up to 10 ps of phase. The deck now uses 2 ps, which keeps the run near one minute. A 5 ps step runs in 21 s but moves the settled phase error by 1.1 ps against the 2 ps run. Absolute edge times from meas were also rounded to 1 ps, which is why the error is taken as a trig-targ interval.

## Use in the settle bench

The settle bench (benches/settle.py, described in the loop design note) grew from this deck. It replaces the detector and the ideal pump with the pfd, cp and bias cells and the acquisition RTL, keeps the reference, the phase-domain oscillator and the filter, and passes the fb ramp through a kit buffer. Its oscillator is fitted at each corner to the oscillator bench's tuning of the band that band search keeps, instead of the fixed f0 and Kvco of this deck, and its vtune capacitance is measured on the oscillating transistor core.
