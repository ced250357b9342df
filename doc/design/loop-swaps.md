# Loop swaps

The behavioural loop (benches/behav_loop.sp) and the whole transistor loop (benches/loop.py) are joined by three benches. Each one turns one more group of blocks into transistors at tt and keeps the rest of the bench as it was, so a change in settling, offset or run time can be put down to the blocks just swapped in. The first of them is also the starting point of the settle bench.

| Bench | Transistors (schematic) | Behavioural | Start |
|---|---|---|---|
| behav_loop | none (lpf has no transistors) | oscillator, dividers, detector, pump | filter at 0.85 V, oscillator 0.3% fast, fb 1.03 ns ahead |
| swap_detector | ref_buf, pfd, cp, bias, lpf | oscillator and dividers in the phase domain, fb through a kit buffer | as behav_loop |
| swap_feedback | as swap_detector, plus tspc_div8 | oscillator, cml_div2 and qdiv in the phase domain, ck400 through a kit buffer | as behav_loop, with the reference placed 0.85 ns after the first fb edge |
| swap_oscillator | ref_buf, pfd, cp, bias, lpf, vco with the coil, cml_div2, qdiv, tspc_div8 | none | as benches/loop.py |

## Benches

swap_detector (benches/swap_detector.sp) is the behavioural loop with the pfd, cp, bias and ref_buf cells in place of its detector and pump. The phase-domain oscillator (f0 = 1.6048 GHz at 0.85 V, Kvco = 42 MHz/V) and the 1.2 pF that stands for the varactor are those of behav_loop. Its fb ramp drives the pfd through sky130_fd_sc_hd__buf_2. The bias block's other outputs go into diode-connected NMOS stand-ins for the blocks that are not in the deck, lock_err drives a kit buffer, and the preset input is tied low by sky130_fd_sc_hd__conb_1. The filter nodes start at 0.85 V through .ic.

swap_feedback (benches/swap_feedback.sp) makes ck400 from the same phase at eight times the fb rate, as 100 ps ramps through a kit buffer, and tspc_div8 divides it. Because the divider has no reset, the deck first runs 30 ns with the reference held off, finds the first fb edge (9.51 ns at tt) and checks that up and dn are low before it. It then places the reference 0.85 ns after that edge and runs the loop.

swap_oscillator (benches/swap_oscillator.py) is the loop of pll_top without the monitor, ladder and comp. The script finds the preset level from the bias block and the preset band from the oscillator's tuning, with the functions of benches/preset.py (band 7 at tt, 1.6 GHz at about 0.97 V). It holds preset through a kit buffer, starts the filter at the preset level, kicks the tank and cml_div2's outputs for 250 ps, and times the reference from a 50 ns probe run as loop.py does. The trim codes are mid code (32) from a kit tie cell. Each clock output carries 200 fF and each monitor tap 20 fF, and a diode stands for the comparator's bias input. The wire loads between the blocks are those of pll_top, which leaves vtune, fb and clk_ref to the routes inside lpf, tspc_div8 and ref_buf.

`make swaps` runs the three benches at tt from benches/swaps.toml, a configuration of their own that includes the specification's limits and lists the cells they need. The two decks are measured by benches/swap_detector.py as their post script, and benches/swap_oscillator.py measures its own run.

Every run uses method trap on one thread with KLU. The decks take at most 5 ps a step, and swap_oscillator 12.5 ps, which is 50 steps of the 1.6 GHz cycle.

## Measurement

Edges are the rising crossings of vdd/2 on clk_ref and fb at the detector's inputs. measure/lock.py (lock_report) judges lock over the last 20 reference cycles: every fb edge within 10 ps of the window's mean against ref, and the oscillator at 32 times the reference within 50 ppm. A behavioural oscillator is counted from its phase, 32 (fref t + excess) whole turns. The transistor oscillator is counted on the rising zero crossings of outp minus outn.

| Figure | Meaning |
|---|---|
| locked | 1 when lock_report finds lock |
| settle_us | time from the reference edge of the first comparison (after release in swap_oscillator) until the error stays within 10 ps of the last window's mean |
| phase_offset_ps | mean of fb minus ref over the last window (negative when fb leads) |
| spread_ps | largest distance of the window's errors from that mean |
| frequency_error_ppm | oscillator against 32 times the reference over the window |
| initial_phase_ps | error of the first comparison |
| peak_phase_ps | largest error after the first comparison |
| overshoot_ps | largest error of the opposite sign to the first |
| vtune_final | time average of vtune over the last window |
| transistors | MOSFET instances in the IP blocks of the deck (measure/netlist.py count_files) |
| cpu_s_per_us | ngspice's transient analysis time of the closed-loop run per simulated microsecond |

The count leaves out the kit cells and the stand-in diodes, and it counts the pump's two m = 8 arrays as one instance each, as the loop bench does. The CPU time leaves out the probe and tuning runs.

## Results

tt (1.8 V, 27 C), schematic with wire loads, one thread.

| Figure | behav_loop | swap_detector | swap_feedback | swap_oscillator |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| settle_us | 1.674 | 1.570 | 1.604 | 2.280 |
| phase_offset_ps | -1.62 | -40.88 | -40.54 | -28.37 |
| spread_ps | 0.664 | 0.543 | 0.560 | 3.225 |
| frequency_error_ppm | -2.906 | -2.448 | -2.479 | 14.492 |
| initial_phase_ps | -1027.4 | -1059.8 | -1018.3 | -1220.1 |
| peak_phase_ps | 1027.4 | 1064.2 | 1020.5 | 1220.1 |
| overshoot_ps | 0 | 0 | 0 | 637 |
| vtune_final, V | 0.7356 | 0.7356 | 0.7356 | 1.0184 |
| transistors | 0 | 121 | 156 | 404 |
| simulated, us | 3.005 | 3.005 | 3.005 | 3.0 |
| cpu_s | 46 | 345 | 554 | 1200 |
| cpu_s_per_us | 15 | 115 | 184 | 400 |

The behav_loop column comes from a copy of benches/behav_loop.sp that also writes its clk_ref, fb and excess vectors, measured by the same script. The deck's own measures give the same settling time (1.674 us) and a static error of -1.59 ps.

CPU times vary with the load on the machine. Two identical runs of swap_detector took 401 s and 345 s, and two of swap_oscillator 1140 s and 1200 s.

## Each swap against the one before

### Detector and pump

With the detector and pump as transistors, the loop settles 0.1 us sooner and with the same shape, without overshoot. The new figure is a static phase offset of -41 ps (fb leads), where the behavioural pair has none. Its source was found in a scratch run with the oscillator's phase frozen and the pump's current into the filter measured through a 0 V source over eight cycles, with vtune at the lock voltage (build/runs/swap/offset.sp, tt).

| fb minus ref at the detector | net pump charge a cycle | up and dn pulse at the pump's inputs |
|---|---|---|
| 0 ps | +22.5 fC | 248 ps, 238 ps |
| -40.9 ps | -0.6 fC | 231 ps, 265 ps |

With the two inputs aligned, the pair delivers 22.5 fC of net up charge a cycle. The 10 ps difference in pulse width at the pump's inputs explains only about 4 fC of it, and the current between pulses is 37 nA (0.7 fC a cycle), so the rest comes from the pump's switching during the overlapping pulses. The loop cancels it by letting fb lead until dn is about 34 ps wider than up, which is the -41 ps. Note that the detector note expected an offset of the other sign from the slower up side (about 35 ps). The offset stays well inside the lock window (225 ps with fb leading at tt, under 150 ps at ff), but the window's margin at ff should be checked with this offset once the detector and pump run at ff.

The run time rose from 15 to 115 s/us (133 s/us in an earlier run of the same deck). A run of the same deck with a 2.5 ps maximum step moved no figure by more than 0.03 ps, 0.08 ppm or 1 ns of settling, so the 5 ps step is kept.

### Feedback divider

tspc_div8 changes nothing that the loop sees. The offset moves by 0.3 ps and the spread by 0.02 ps. The first error is 42 ps smaller because the reference is placed from the first fb edge rather than from the phase's initial value. The loop still settles 34 ns later. At 1.55 us its error trails the step before by 0.6 to 0.8 ps, and the slow tail closes on the 10 ps window at about 23 ps/us there, which accounts for the difference. The run time rose to 184 s/us, because the divider switches on every ck400 edge.

### Oscillator and dividers

The start is that of the whole loop bench and differs from the steps before in two ways. The preset holds vcp until 18.6 ns, and the reference source is placed 1 ns after an fb edge, so the first comparison after release sees 1220 ps once ref_buf's delay and half the edge are added. The oscillator at the preset level runs 0.3% slow (band 7 at 0.85 V), where the phase-domain oscillator ran 0.3% fast, so the frequency error now opposes the initial lead. The loop first pulls vtune down to 0.65 V (averaged over a reference cycle) to close the phase, then has to carry it up past the lock voltage to 1.05 V at 0.55 us, and the phase error overshoots to +637 ps at 0.37 us before it decays on the slow tail of the filter's zero. Settling takes 2.28 us against 1.60 us.

At 3 us the loop is locked by the criterion, but the error still moves by 0.35 ps a cycle (+14.5 ppm) toward the detector's offset. The -28.4 ps is the mean of that drifting window and not the static offset, which the steps before put near -41 ps.

vtune averages 1.018 V over the last window, where the tuning run put 1.6 GHz at about 0.97 V. Scratch runs of the oscillator and cml_div2 with vtune fed from a fixed 0.97 V (build/runs/swap/vtune_net.sp and vco_loopload.sp, tt, 40 ns each) give these frequencies.

| vtune network | Bias and divider load | Frequency at 0.97 V |
|---|---|---|
| 2.3 kohm and 0.5 pF, as in the tuning bench | 20 kohm bias resistor, 21 fF stand-ins | 1.59955 GHz |
| loop filter | 20 kohm bias resistor, 21 fF stand-ins | 1.60026 GHz |
| loop filter | bias block, qdiv and tspc_div8 with their loads | 1.59885 GHz |

The bias block and the real divider load slow the oscillator by about 1.4 MHz. With both, 1.6 GHz needs about 1.00 V at 42 MHz/V, and the remaining 0.02 V (about 0.9 MHz) was not traced. A loop model fitted on the tuning bench should allow for this shift of the lock voltage.

vtune also carries a ripple of 85 mV amplitude at 3.2 GHz, twice the oscillator frequency, which the tank's common mode couples through the varactors' wells. vcp carries 0.85 mV of it. The scratch runs of the oscillator alone show the same ripple (128 mV peak to peak with the tuning bench's network and 176 mV with the filter), so it belongs to the oscillator and the filter's last pole rather than to the loop.

The run time is 400 s/us with 404 transistors, so 3 us take 20 minutes of CPU. The whole command, with its tuning and probe runs, takes 22 minutes.

## Design failures

Every swap locked at its first full run.

The first run of swap_oscillator stopped before the loop run with "1.6000 GHz lies outside band 7 (1.5907 to 1.5989 GHz)". The preset band was then chosen from a tuning run at 0.1 V either side of the preset level, and at tt band 7 needs about 0.97 V. The bench then took the band from the tuning function that benches/preset.py now holds, which ran at 0.35 V, the preset level and 1.35 V. It now takes the band and the start code from that bench's start point.

## Not run

Only tt was run, and only schematics. No bench has run at ss or ff, with mismatch, or with the monitor, ladder and comp. The whole loop bench (benches/loop.py) was not run as part of this work, so its figures are not compared here. The offset runs are scratch runs and not benches of the project.

The decks have changed since these runs, and none of the three has been rerun. The bias cell gained its start code inputs (tied to code 3, the band search tap, in swap_detector and swap_feedback), the pump's sink drivers were changed, swap_oscillator now starts at the tap that the loop bench chooses and releases preset half a cycle after the reference's first edge, and the second wire load that each deck put on vtune, fb and clk_ref was removed. The figures above therefore belong to the earlier decks.
