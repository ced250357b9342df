# Noise and jitter estimate

The noise bench (benches/noise.py, bench `noise`) estimates the integrated jitter of the outputs from 10 kHz to 25 MHz at the typical corner. ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an estimate built from simulated sensitivities and from .noise runs at operating points of the cycle. No transient run contains noise, and no figure here is the jitter of a noiseless run.

You run it with `signoff sim signoff/pll.toml noise --corner tt`. It takes its corner from `$SIGNOFF_HEADER` and its cells from `$SIGNOFF_NETLIST`, simulates everything it needs at that corner, prints `jitter_ps` and one figure for each source, and writes phase_noise.png in its run folder. doc/phase_noise.png is that plot from the typical run, copied unchanged.

## Method

Every source is measured where it acts, referred to the outputs as a time density through the loop's transfer, and integrated over the band. The sources are independent and add in power.

### Lock point

The bench first finds the lock point as the logic would. A 4-bit SAR on the frequency at the preset level, then a comparison with the neighbouring band, picks the band, using the oscillator bench's own deck. Secant steps on that band then find the vtune that gives 1.6 GHz, and two runs 50 mV either side give Kvco there.

### Oscillator

The impulse sensitivity function (ISF) comes from one transient of the oscillator at the lock point, with its coil, cml_div2 as its load and vtune fed through the lpf cell from a held vcp. 32 charge kicks of 16 fC land on outp at phases spread over the cycle, 5 cycles apart, then 16 kicks on the tail node and one of 13 fC on vtune. A second run without kicks gives the reference edges. After each kick the later edges move by a lasting shift plus the amplitude's recovery, which decays with one time constant for all kicks. A least-squares fit of all kicks together gives each lasting shift, and a Fourier fit over the kick phases gives the ISF in rad/C. outn's ISF is outp's shifted by half a cycle, because the core is symmetric.

Each device of the core (the two cross-coupled pairs and the tail source) is copied alone into a .noise deck with its terminals held at their levels from the reference run, at 32 phases of the cycle. This gives its drain noise density at each phase. Its white part converts to phase through the mean over the cycle of the ISF squared times the density, and its slow part above the white level through the square of the mean of the ISF times the root density. The tank's losses (coil, bank switches, varactors, the band resistors, the divider's input network and the filter behind vtune) come from a .noise run of the cell with the core devices taken out and both tank nodes held at their mean level. Harmonic n of the ISF converts the sum of the two node currents for even n and their difference for odd n.

The bench checks the ISF's mean on the tail against a run with a steady 50 uA into the tail, and fails if the two frequency shifts differ by more than 20% plus 10 kHz. It also checks the capacitance on vtune, from the decay of vtune after its kick with R3, against the charge over the step, within 20%.

### Oscillator bias and varactor levels

The oscillator's bias reaches its frequency along two paths. Slow noise of the tail current moves the frequency through the tail node's mean ISF. Slow noise on the varactor levels (vlow and vhigh) moves it through the varactors' C-V, and vlow also through the off bank plates that sit at it. The bench finds both paths in the oscillator cell's netlist, not by net names:

- The tail source is the transistor whose drain is the common source node of the cross-coupled pairs, and its gate is the tail gate.
- From the tail gate the bench follows resistors to the one port that they reach, the bias input (ibias_in). These resistors form the tail gate filter, and every transistor whose channel lies across that path is one of its switches.
- Each varactor's gate (its c0 terminal) must meet one resistor, whose other end is an internal node. That node is a level.

If the cell lacks any of these, the bench stops and names the missing part.

The levels' sensitivities come from the kicked deck's oscillator without kicks, in three more transients of 39 ns with a 5 ps step. Ideal sources hold both levels at their mean in the kicked deck's reference run, and in the second and third run one level is 25 mV higher. The frequency from 18 to 38 ns against the first run gives each level's slope in Hz/V. A level and vtune set the same gate-to-well voltage on the varactors, so the bench fails if the two slopes do not add to minus Kvco within 25%. Each varactor gate carries its level's slope divided by the number of gates on that level, because a gate alone moves the capacitance on its own side of the tank only.

Six copies of the oscillator then share one .noise deck. Each holds its tank nodes and tail node at their mean levels and adds two things into one frequency through noiseless controlled sources: its tail current times the tail's mean ISF over 2 pi, and each varactor gate's voltage times that gate's slope. A source that reaches both the tail and the levels, such as the filter resistor through the tail gate and the level stack's mirror, therefore adds its two paths before they are squared. Each copy holds one more node than the one before, so the difference between neighbours is one source's share.

| Copy | Bias input | Also held | Difference to the next copy |
|---|---|---|---|
| a | bias block | | bias block |
| b | noiseless copy of the bias block's current | | input diode of the tail mirror |
| c | ideal source | | tail gate filter (resistor and switches) |
| d | ideal source | tail gate | level stack |
| e | ideal source | tail gate, vlow and vhigh | varactor gate resistors |
| f | ideal source | tail gate, levels and varactor gates | |

Copy f holds the tail source's own noise alone, which the phase copies above already count, so it is not used. Every held node takes copy a's operating point. The filter's switches are in the state that this operating point gives them, with the tail node at its mean level in oscillation, which is their state in lock (both open). An AC run of copy c gives the filter's corner at the lock point from its transfer at 10 kHz, taken as first order. The bench fails if the corner lies above 100 kHz, because a switch across the filter would then conduct. It also fails if the six copies' tail currents differ by more than 0.1%, or if a copy holds more noise than the one before it by more than 5% at a frequency in the band, because the copies would then not nest. A held level is stiffer than the real one, which raises the gate resistors' noise on the gates by up to about 2% of the total near 25 MHz, so a smaller negative difference counts as zero.

### Pump

The pump is held at the lock level on vcp with up and dn high (the detector's reset pulse) and with both low, and .noise gives the current density into vcp in each state. The reset pulse lasts about 1.2% of the reference period, so the on-state density counts with its duty for the white part (the level at 1 GHz) and with the square of its duty for the slow part above it, because gating multiplies the noise by a window whose mean is the duty. A second pump fed by a noiseless copy of the bias current gives the pump's own share, and the difference is the bias block's.

### Filter

.noise of the lpf cell, with a capacitor for the varactor's load on vtune and the pump as an open current source, gives the open-loop noise on vtune from R2 and R3.

### Switching edges

The reference path, the detector and pump drivers, the feedback divider, cml_div2, qdiv's latches and converter, and qdiv's trim stage and output buffer add edge jitter. Each is run as a transient with real edges and its next stage as the load. From the output's edge the bench walks back along a list of nodes to the crossing of each one that leads to it. At that crossing every element on the node is copied alone with its nodes held at their levels, which gives the node's current, conductance and noise. The node starts its transition with kT/C and then integrates the white noise current for half its swing at the crossing's slew, up to the level that its conductance allows. The voltage variance over the slew squared is the edge's jitter. Slow noise moves the edge by the transition time over the current. A node behind a coupling capacitor (the clock inputs of cml_div2 and qdiv, qdiv's converter inputs) holds its stationary noise instead, from its own conductance and capacitance.

Three bias lines of the dividers are stepped by 2 uA, one after another in the same transient (ib_div2, ib_qdiv and qdiv's trim bias vbt). Each step's delay change against the tank's own edges, at clk0 and at ck400, gives the edge's sensitivity to that line, and .noise with the lines held gives their noise currents.

### Loop

The loop is the loop model's Loop (model/linear.py) at the bench's own lock point, the continuous form with the detector's half-period sampling delay and the divider's delay. Its parameters come from these runs at the corner:

| Parameter | Run |
|---|---|
| R2, C1, C2, R3, C3 | the model bench's admittance runs of the lpf cell (filter_values in benches/blocks.py) |
| varactor load | vtune's decay time after its kick over R3, less the cell's own C3 |
| Kvco, lock voltage | the lock point search |
| up and dn currents | the pump deck with up or dn high |
| divider delay | the feedback divider's run, from the clocking ck400 edge to fb (clocked_delay in benches/blocks.py) |

The pump enters as a charge table that grows at the up current for a positive phase error and at the dn current for a negative one, with no static error, so the loop's pump gain is the mean of the two currents. The bench fails if the filter's transimpedance in the model differs from the simulated cell's by more than 2%.

model/noise.py refers each source to the outputs through the loop's noise transfers (Loop model, section Noise transfer) and divides the output phase by 2 pi times 1.6 GHz to give time. L is the open loop.

| Source | Transfer to the outputs |
|---|---|
| oscillator, with its bias and levels | vco, high-pass 1/(1+L) |
| pump current | pump, low-pass L/(1+L) on the pump's time at the detector |
| filter noise on vtune | vtune, 2 pi Kvco/s, then high-pass |
| reference path, detector, feedback divider | reference, low-pass, with the time at the detector taken as reference phase |
| cml_div2, qdiv's latches and converter (before ck400) | vco, high-pass, with the stage's time taken as oscillator phase |
| qdiv's trim stage and output buffer | all-pass |

Independent edge jitter of variance s^2 at an edge rate r is a flat time density of 2 s^2/r up to r/2. The integration takes each segment between table points as a power law.

## Results

The final estimate for the rows jitter and jitter_stretch is in the datasheet, Characteristics. The shares below come from the run `signoff sim signoff/pll.toml noise --corner tt` on the schematic with its wire loads, with the bench that counts the tail filter, the varactor level stack and the gate resistors (run of 21 December, 09:01 to 09:05), and the oscillator whose tail gate is filtered (Oscillator, section Tail noise). It took 228 s on one thread. Every figure is an estimate.

| Source | Jitter (ps) | Largest parts |
|---|---|---|
| oscillator | 0.533 | tail filter resistor 0.432, tail source 0.254, varactor level stack 0.133, input diode of the tail mirror 0.066, core pairs 0.040 to 0.056 each, tank 0.039, varactor gate resistors 0.023 |
| dividers | 0.166 | bias lines 0.143, edges 0.084 |
| pump | 0.162 | |
| detector and pump drivers | 0.098 | |
| filter resistors | 0.089 | |
| feedback divider | 0.070 | |
| trim stage and output buffer | 0.065 | |
| reference path | 0.033 | |
| bias block | 0.024 | through the oscillator's tail 0.019, through the pump 0.016 |
| total | 0.605 | |

| Figure at tt | Value |
|---|---|
| lock band, vtune | 6, 0.719 V |
| Kvco at the lock point | 40.33 MHz/V |
| Kvco through vlow and vhigh | -28.21 and -9.57 MHz/V |
| tail filter corner | 9.27 kHz |
| pump current | 400.3 uA |
| varactor load on vtune | 1.51 pF |
| closed-loop bandwidth of the model | 2.00 MHz |
| divider delay, ck400 to fb | 414 ps |
| reset pulse (mean of up and dn) | 238 ps |
| frequency of the kicked deck | 1.6038 GHz |
| ISF fit residual | 0.56 fs |
| tail check, kicks against a steady current | 3.8% |
| Gamma_rms, on the differential tank's charge swing | 1.070 |
| free-running phase noise at 1 MHz, 1.6 GHz | -114.0 dBc/Hz |

The same bench on the oscillator before the filter gave 3.196 ps at tt, of which 3.025 ps came from the input diode and 0.917 ps from the bias block through the tail. The oscillator had widened its cross-coupled pairs for start-up margin, which made the frequency four times as sensitive to the tail current. Its tail gate now sits behind a 4 MOhm filter with a corner near 10 kHz. The filter's own resistor is now the largest part. An earlier version of this bench left the resistor and the level stack out and gave 0.402 ps; the oscillator's note had estimated them at 0.39 and 0.17 ps, and the bench now finds 0.43 and 0.13 ps.

### Other corners

The row holds at the typical corner alone. The earlier version of the bench, without the tail filter resistor and the level stack, was also run once at ss and at ff with the same netlist, for information. These figures judge no row, and the present bench has not been run at ss and ff.

| Figure | ss | tt | ff |
|---|---|---|---|
| jitter (ps) | 0.438 | 0.402 | 0.426 |
| oscillator (ps) | 0.159 | 0.278 | 0.355 |
| of which the tail source (ps) | 0.094 | 0.250 | 0.333 |
| of which the input diode (ps) | 0.016 | 0.063 | 0.085 |
| pump (ps) | 0.235 | 0.164 | 0.130 |
| dividers (ps) | 0.219 | 0.166 | 0.121 |
| tail check, kicks against a steady current (kHz) | 383.0 and 420.7 | 1120.2 and 1162.8 | 1388.0 and 1420.4 |
| closed-loop bandwidth of the model (MHz) | 2.26 | 2.00 | 2.09 |
| divider delay, ck400 to fb (ps) | 551 | 414 | 322 |
| run time (s) | 244 | 233 | 234 |

The tail source's own flicker noise is the oscillator's largest part at tt and ff, and it is largest at ff, where the frequency depends most on the tail current. At ss the frequency depends least on the tail current, and the core pairs weigh as much. At ss the delays after the bias-line steps still move by up to 4 ps within their 8 ns windows, so the dividers' bias-line share there is rougher than at tt.

## Budget

The architecture (Quadrature Sampling Clock PLL, section Budgets) splits 0.6 ps over five groups. The bias block's share through the tail is counted with the oscillator here and its share through the pump with the pump.

| Group | Allocation (ps) | Estimate at tt (ps) |
|---|---|---|
| oscillator | 0.30 | 0.894 |
| pump and detector | 0.35 | 0.200 |
| filter resistors | 0.15 | 0.093 |
| reference path | 0.10 | 0.034 |
| dividers, trims and buffers | 0.30 | 0.191 |
| total | 0.60 | 0.941 |

The oscillator exceeds its allocation three times over, and the total exceeds that 0.6 ps. The specification's limit of 1.5 ps and its stretch of 1.2 ps are met.

## Checks outside the bench

These runs were made once at tt from the bench's own decks and are not part of the bench.

| Check | Result |
|---|---|
| kicks doubled to 32 fC | lasting shifts within 1.3% rms (tank) and 5.4% rms (tail) of twice the 16 fC ones |
| steady 50 uA into outp against the ISF's mean on outp | 101.3 kHz simulated, 89.1 kHz predicted |
| steady 50 uA into the tail | 300.7 kHz simulated, 293.6 kHz predicted (the same check the bench makes) |

## Limits

You should read the estimate with these limits in mind.

- The device noise of the core is taken at 32 phases from copies with their terminals held, which is quasi-static. The tank's losses are taken at the tank's mean level.
- outn's ISF is outp's shifted by half a cycle. The tail ISF has 16 samples, so it holds harmonics up to the sixth.
- The kicked deck runs at 1.6015 GHz at the vtune that gives 1.6000 GHz in the oscillator bench, because the loop filter passes more of vtune's ripple than that bench's source.
- On a switching node only the elements connected to it are counted at the crossing. Noise from devices further down a stack reaches the edges only through the three stepped bias lines. The clock bias dividers (vck, vbc) were not stepped.
- The pump counts its DC current, not the 106% pulse gain of the pump note.
- The bias-line sensitivities come from one 2 uA step each, read after 8 ns. At tt the delay after the ib_qdiv step still moves by up to 2 ps in that time, which leaves that line's sensitivity uncertain by about a third.
- The detector runs with fb from a kit buffer placed 35 ps ahead of the reference path's delay, which leaves fb 2 ps from clk_ref.
- Only clk0 is traced. The other phases have the same structure and were not simulated here. The monitor taps are left unloaded in the divider deck.
- The reference source is ideal behind its 50 ohm, and the supply is ideal.
- The bias block's shares through the pump, the tail and the dividers' bias lines come from one circuit, but they are added in power.
- When qdiv is drawn, its extracted netlist must keep the names of the traced nodes (w0, x0, a0, bb0, p10, p20, co0, ip, im, cip, cim, ckp, ckn, vbt), or the bench stops with the missing node's name.

The rows rest on the tt run alone. No extracted netlist and no mismatch sample enters these figures, and no crossing of the corners (slow and cold, fast and hot at low supply) was run.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| A deck asked for vectors of cells that were not in it. | The flattened netlist kept the instances of every earlier deck. | Each deck builds on a fresh copy of the cells. |
| The walk along the divider chain lost the latch outputs. | An edge behind a coupling capacitor crosses a little before its source, because the coupling is a high-pass. | The node before a coupled node may cross up to 50 ps after it. |
| The 50 ohm input node gave 762 fs. | The first formula integrated the noise for the whole transition without the node's conductance, which settles the node to kT/C within a picosecond there. | The accumulated noise saturates at the level that the node's conductance allows. |
| The pump's off state would have added a white level larger than its on state's. | Its density rises towards 20 GHz through the switches' capacitance, and the white level was read at the top of the sweep. | The pump's white level is read at 1 GHz. |
| The first kick's shift was split with the fit's offset. | Only edges after the first kick were fitted, so the offset and the first shift were the same unknown. | The fit starts four periods before the first kick. |
| The oscillator's input diode was missing. | The tail source's copy holds its gate, so nothing fed the mirror's noise into the tail. | Three copies of the oscillator with different feeds give the bias block's and the diode's shares. |
| A current held into a bias line from time zero moved clk0 by half a cycle. | The dividers started in the other of their two phases. | The lines are stepped after start-up and read against the tank's edges. |
| ck400's delay alternated by 5.5 ps from edge to edge. | The feedback divider's first stage loads ck400 differently on alternate edges. | Each reading averages two successive edges. |
| At ss the bench found fewer than three clk0 edges before the first bias-line step. | The slow corner's dividers start about 3 ns later, behind their coupling capacitors. | The steps start at 22 ns instead of 18 ns. |
| At ss the tail check failed with -29.8 kHz against -37.8 kHz. | The tail's mean sensitivity is near zero there, where a 20% tolerance is a few kHz. | The check allows 10 kHz beside its 20%. |
| The varactor load came out at 1.54 pF. | It was read from the phase's slow settling after the vtune kick, which holds more than vtune's own time constant. | vtune's own decay gives 1.35 pF, which agrees with the charge over the step. |
