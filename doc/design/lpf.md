# Loop filter

The loop filter is a passive third-order network between the charge pump output (vcp) and the oscillator's control node (vtune). C1 in series with R2 gives the integrating path and the stabilising zero, C2 on vcp takes the pump's current pulses, and R3 into C3 adds a third pole against the reference ripple. Most of C3 is the oscillator's varactor, so the cell holds only a small MIM plate on vtune. Every resistor is res_high_po and every capacitor is cap_mim_m3_1 with its bottom plate (c1) on vss, which shorts the plate's substrate parasitic. The cell has no transistors and draws no power.

| Port | Direction | Description |
|---|---|---|
| vcp | in | pump output, C2 and the R2-C1 branch |
| vtune | out | oscillator control, R3 and C3 |
| vss | supply | ground, bottom plates and resistor bodies |

## Values

| Element | Device | Size | Value at tt | Reason |
|---|---|---|---|---|
| R2 | res_high_po | w 1.41, l 66.1 | 15.50 kohm | sets the crossover near 1.1 MHz, at the width of the bias reference resistor |
| C1 | cap_mim_m3_1 | 25 plates of 30 x 30 | 45.5 pF | puts the zero at 226 kHz, a fifth of the crossover |
| C2 | cap_mim_m3_1 | 19.85 x 19.85 | 0.81 pF | ripple pole, kept small because the varactor behind R3 acts in parallel near the crossover |
| R3 | res_high_po | w 0.69, l 9.5 | 5.00 kohm | third pole at 20 to 40 MHz with the varactor |
| C3 | cap_mim_m3_1 | 6.9 x 6.9 | 0.11 pF | keeps vtune defined without the oscillator |
| cw_vcp | wire | 50 um | 5 fF | route from the pump |
| cw_vtune | wire | 100 um | 10 fF | route to the varactor wells |

The pump current is a copy of a fixed fraction of vdd across a res_high_po resistor of R2's width, so the product of pump current and R2 moves only with the supply. The filter's zero and poles still move with the R times C corner.

## Sizing

With the pump at 500 uA, N = 32 and Kvco = 32 MHz/V, the loop gain well above the zero is Icp R2 Kvco / (N w), which crosses unity at w = 500 uA x 15.5 kohm x 32 MHz/V / 32 = 7.75 Mrad/s, or 1.23 MHz. The third pole, the ripple pole and the detector's half-period delay (10 ns) pull the simulated crossover down to 1.16 MHz at tt. The zero is 1/(2 pi R2 C1) = 226 kHz, and it gives about 79 degrees at the crossover. The delay costs 4 degrees, and the ripple and third poles cost the rest of the 20 degrees lost down to the 59 degrees measured at tt.

The oscillator loads vtune with 1.2 pF at tt and 0.85 V while it oscillates, and with 0.7 to 1.5 pF over the corners and the middle of the control window (table below). With the 0.1 pF plate and 10 fF of wire, R3 = 5 kohm puts the third pole at 1/(2 pi x 5 kohm x 1.31 pF) = 24 MHz at tt, and between 20 and 39 MHz over that range.

C1 takes about 0.023 mm2 of MIM before spacing. Its plates are 30 um, the largest that the kit's device generator draws.

R2 was first set to 16 kohm with 40 pF. That met every corner but left the bandwidth 3.5% under its 2.8 MHz limit at ff with Kvco 20% high. R2 was then lowered and C1 raised to centre the bandwidth in its window at a constant zero.

## Element values by corner

The bench benches/lpf.sp reads each element from port admittances of the lpf cell, so c2_pf includes cw_vcp and the resistors' body capacitance at vcp, and c3_pf includes cw_vtune. Schematic, kit models at each corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| r2_kohm | 15.50 | 18.57 | 12.95 |
| c1_pf | 45.46 | 51.00 | 40.20 |
| c2_pf | 0.811 | 0.912 | 0.715 |
| r3_kohm | 5.00 | 5.91 | 4.23 |
| c3_pf | 0.110 | 0.124 | 0.096 |

R2 times C1 moves by 1.344 at ss and 0.738 at ff.

## Loop response by corner

The bench benches/loop_ac.sp is a linear phase-domain model of the loop around the lpf cell: pump gain Icp/(2 pi), oscillator 2 pi Kvco/s, divider 1/N and the detector's sampling delay exp(-s Tref/2) as a lossless line. The pump current follows a res_high_po replica of R2 and vdd, as the bias block sets it (500 uA at tt, 397 uA at ss, 629 uA at ff). Kvco is swept over 32 MHz/V and plus and minus 20%, and the varactor load over 1.2, 0.7 and 1.5 pF. Nominal figures are at 32 MHz/V and 1.2 pF, and the worst cases are over all nine combinations. Schematic filter, ideal model elsewhere.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fc_mhz, crossover | 1.16 | 1.09 | 1.24 | |
| pm_deg, nominal | 59.3 | 59.3 | 58.4 | |
| bw_mhz, nominal | 1.96 | 1.85 | 2.08 | |
| bw_min_mhz | 1.49 | 1.41 | 1.59 | at least 1.3 |
| bw_max_mhz | 2.39 | 2.25 | 2.54 | at most 2.8 |
| pm_min_deg | 55.3 | 54.5 | 55.3 | at least 50 |
| peak_max_db, closed-loop peaking | 1.63 | 1.36 | 1.97 | |
| ripple_max_kohm, vtune per pump current at 50 MHz | 1.55 | 1.36 | 1.73 | |

The worst margin is 54.5 degrees at ss with Kvco 20% high and 1.5 pF of varactor. Over all three corners the bandwidth spans 1.41 to 2.54 MHz, which leaves about 8% to either limit.

As an estimate of the reference spur, a 5% pump mismatch over a 200 ps reset overlap leaves 5 fC a cycle, whose 50 MHz component is 0.5 uA. Through 1.55 kohm that is 0.77 mV on vtune, and with 32 MHz/V the sidebands are near -72 dBc. The spur bench with the real detector and pump must confirm this.

## Rescaled for the measured Kvco

The oscillator bench later measured Kvco at 41.7 MHz/V at tt (45.3 at ss and 35.4 at ff) instead of 32 MHz/V, so the pump was cut from 500 to 400 uA (m = 8 on its mirrors) to keep Icp times Kvco near the values above. benches/loop_ac.sp now sweeps Kvco over 42 MHz/V and plus and minus 20% with 400 uA at tt (317 uA at ss and 503 uA at ff, following R2). A first scaling to 350 uA left bw_min_mhz at 1.28 MHz at ss, below its limit, so 400 uA was kept.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_mhz, nominal | 2.07 | 1.95 | 2.19 | |
| bw_min_mhz | 1.57 | 1.49 | 1.67 | at least 1.3 |
| bw_max_mhz | 2.52 | 2.37 | 2.68 | at most 2.8 |
| pm_min_deg | 54.7 | 53.8 | 54.8 | at least 50 |

These are the rows filter_bandwidth_low, filter_bandwidth_high and filter_margin of signoff/pll.toml, one run of benches/loop_ac.sp at each corner, schematic filter and ideal model elsewhere.

## Varactor load

The capacitance at vtune was measured on circuits/vco.sp with its coil and band code 8, oscillating, by a 10 mV sine on vtune at 4 and 20 MHz. The in-phase current over one period of the sine was compared with the same run without it. These probe runs are not a bench of the project yet.

| vtune | tt, 4 MHz | tt, 20 MHz | ss, 20 MHz | ff, 20 MHz |
|---|---|---|---|---|
| 0.55 V | 1.40 pF | 1.33 pF | 1.12 pF | 1.37 pF |
| 0.85 V | 1.25 pF | 1.19 pF | 0.90 pF | 1.25 pF |
| 1.15 V | 1.01 pF | 0.93 pF | 0.68 pF | 0.67 pF |

The ff figures at 4 MHz scattered between 0.5 and 1.65 pF, because the cold oscillator's amplitude was still settling inside the single probe period, so they are left out. The sweep of 0.7 to 1.5 pF in the loop bench covers the table to within 0.03 pF at the low end, where less load only raises the third pole.

## Design failures

The first values took 0.3 pF as the varactor's share of C3, with R3 = 15.9 kohm, C2 = 1.5 pF and a 0.2 pF plate for C3. The probe above then showed about 1.2 pF at vtune, because the varactors are sized for a span of two band steps and their wells sit on vtune. With that load the third pole fell to about 7 MHz, and the worst phase margin over the corners fell to 43 degrees. R3 was cut to 5 kohm and C3 to a 0.1 pF plate. C2 was cut to 0.8 pF to take back part of the capacitance that the varactor adds on vcp near the crossover. R2 rose to 15.5 kohm to keep the bandwidth centred. The filter now passes more of the 50 MHz ripple than the first values would with the same varactor (1.55 kohm against 0.42 kohm at tt with 0.7 pF), which the spur estimate above allows for.

## What was not run

Nothing is extracted. Kvco is taken as 42 MHz/V plus and minus 20% and is not read from the oscillator bench at the corner. The filter has had no noise run, no mismatch run and no run at the crossed corners (slow and cold, fast and hot at low supply). The loop figures come from a linear model with an ideal detector and pump, not from the model that the corner's block benches feed.
