# Quadrature divider layout

qdiv is the one drawn block of the IP. layout/qdiv.py draws every device of circuits/qdiv.sp on the SKY130 layers with gdstk and writes build/layout/qdiv.gds, which is never committed. You build it with `make layout`, and `make signoff` builds it first, because signoff reads the GDS but does not make it. `make layout-png` also renders doc/qdiv_layout.png from the same polygons.

![qdiv layout](../qdiv_layout.png)

The block is 434.4 x 109.0 um. Its area, which signoff gives as qdiv.area_um2 for the stretch row qdiv_area, is in the datasheet, Characteristics.

## Floorplan

| Region | Place | Contents |
|---|---|---|
| Phase 0 slice | top left | converter, rising and falling trim with both DACs, output buffer, monitor taps, the ck400 inverter |
| Phase 180 slice | bottom left | the phase 0 slice mirrored about the centre line |
| Phase 90 slice | top right | the phase 0 slice mirrored about the vertical axis |
| Phase 270 slice | bottom right | the phase 0 slice rotated by 180 degrees |
| Core | centre | master latch row, slave latch row (drawn mirrored), bias row with its resistors and the nine larger MIM capacitors above it |
| Gaps | between core and slices | met3 risers and met4 links that join the slices' inner tracks to the core |
| Dummy loads | outer edge, phases 90, 180 and 270 | the 2.6 x 2.6 um MIM on each ck400 inverter |

All four slices are one cell, so each converter, trim stage, buffer and tap is drawn once and placed four times. Each slice faces the core with its inner edge, where the coupled inputs, ibias, vbt and the supplies leave it. The clock outputs, taps and trim codes leave on the outer edge, which is the block's left or right side. Phases 0 and 180 sit on the left and share the coupled I pair, and phases 90 and 270 sit on the right and share the Q pair. Because the two slices of a side are mirror images about the centre line, the route from cip to phase 0's second converter gate has the same length as the route from cim to phase 180's second gate, and the same holds for the first gates and for the Q side.

Inside a slice the devices stand in one row, from the inner edge outward: the converter, the pull-ups of both trim stages in one n-well, the rising trim's NMOS, the falling trim's NMOS, then the buffer and the taps next to the outer edge. Above the row runs a channel of met2 tracks, one a net, and above the channel the rising and the falling DAC stand side by side. The converter's own nets (cd, co, cs) take the three lowest tracks, so their stubs are short and cross no other net's track.

## Routing

Every device terminal rises on its own met1 stub to the track of its net, where a via drops onto the met2 track. Stubs are vertical and tracks horizontal, so no two nets can meet. Nets with the most stubs take the tracks nearest the devices, to keep the stubs short. Wires that reach a channel from above (DAC risers on met3, MIM leads on met4) land on their track through a via stack.

The core is laid out for two symmetries. The 0/180 spacing depends on each pair's members seeing the same surroundings, and the quadrature on the I side matching the Q side.

- The I pair's risers stand left of the core in the order cip, ip, ckp, im, cim, and the Q pair's right of it in the order cqp, qp, ckn, qm, cqm. Each order is a mirror about its clock that swaps the pair's members.
- The highest tracks of each core channel hold the same two groups, each mirrored about its clock. The master row has the I group nearest its devices and the slave row the Q group, so the stubs that climb past the lower group are shared out.
- The bias row is centred in the core and mirrored about its middle: loads, converter bias, clock bias and coupling capacitors of the I side on the left, those of the Q side on the right, the bias mirrors, the divider and the three 10 um capacitors in the middle.
- The slave row is drawn mirrored, so its clock pair and Q drains sit on the right, as the master's clock pair and I drains sit on the left.
- The two tracks of each pair, and the met4 links of cip and cim (cqp and cqm), have the same length.
- Between the slices and the core, the slice risers and met4 links stand in the order cip, vss, cim, vdd, ibias, vbt (cqp, vss, cqm, vdd, ibias, vbt on the right), so each member of a pair has only supplies beside it, and the bias lines, which ripple, cross both members alike.

The core channels use twice the slice pitch (0.92 um), because the latch outputs and clocks run side by side there. Resistors hang from the top of the bias row. Their upper head takes the sensitive net (ip, ckp, cip and so on) on a short stub, and the lower head's net, always a supply or a bias node, climbs beside the body.

## Matching

| Devices | Arrangement |
|---|---|
| Latch clock pairs (8 um) | four 2 um fingers a side, ABBAABBA |
| Latch data pairs (6 um) | four 1.5 um fingers a side, ABBAABBA |
| Latch hold pairs (3 um) | two 1.5 um fingers a side, ABBA |
| Latch loads | ip and im side by side at the bias row's left end, qm and qp at its right end |
| Converter pair | two single 2 um fingers, adjacent, in every slice |
| DAC bits 5 and 4 | whole rows of eight, mirrored about the middle row (rows 5, 4, 5 below and 5, 4, 5 above) |
| DAC bits 3 to 0 | one row of bit 3 and one middle row of 4 + 2 + 1 units in contiguous groups |
| DAC fixed units | the outer rows, two below and one above in the rising DAC, one at each end of the falling DAC |

The DAC unit pitch is 2.85 um along a row and 2.6 um between rows (3.6 um below the middle row, which carries three gate lines). The spacing is set by the kit's MIM rules rather than by matching: every unit has its own bottom plate, plates must be 1.2 um apart, and Magic wants 1.34 um between a capm and any metal3 of another net. One slot of the middle row is empty. There is no ring of dummy units around the arrays.

Every DAC unit has its own 0.42/0.15 um switch directly under its bottom plate. While a switch is open, any wiring on its node stays in series with the unit and shrinks the step, so the plate is joined straight to the drain. Units of one bit share a met2 line in their row, and the rows of bits 5 and 4 are joined by a met3 riser beside the array. The gate and vss lines run on met1 under each row, with a substrate tap at both ends. Top plates are strapped on met4 along each row to a spine at the array's left.

## Ports

Every port is labelled on met2 in the top cell (text on 69/5 and a pin square on 69/16).

| Ports | Where |
|---|---|
| clk0, tap0, tap0b, ck400, tr0_0 .. tr0_5, tf0_0 .. tf0_5 | left edge, upper half |
| clk180, tap180, tap180b, tr180_*, tf180_* | left edge, lower half |
| clk90, tap90, tap90b, tr90_*, tf90_* | right edge, upper half |
| clk270, tap270, tap270b, tr270_*, tf270_* | right edge, lower half |
| inp, inn | on their tracks in the bias row, under the clock coupling capacitors |
| ibias, vdd, vss | on their bias row tracks, beside the core |

## Schematic changes

circuits/qdiv.sp lost its cw_ wire loads, since the extraction now gives the wiring. Multi-finger transistors, the interleaved latch fingers and the unit switches are parallel devices that the LVS merges into the schematic's single devices and m values, so the schematic stays the LVS source as it is.

Five sizes of every phase were then re-set for the drawn wiring, so that the duty at mid code sits near 48% at every corner (see Duty on the extraction below). Everything else is as in the divider note.

| Device | Schematic | Drawn | Reason |
|---|---|---|---|
| converter tail (xct) | 8/0.5 um, 100 uA | 12/0.5 um, 150 uA | co carries 10 fF of wiring beside 8 fF of gates |
| w inverter (xpcv, xncv) | 2 and 1 um | 3 and 1.5 um | w carries 17 fF of wiring beside 30 fF of gates |
| wb inverter (xpwb, xnwb) | 4 and 2 um | 8 and 4 um | wb carries 30 fF of wiring beside 40 fF of gates |
| fixed units on x (xcrx) | 32 | 24 | x carries 45 fF of wiring, about 17 units |
| fixed units on y (xcfx) | 24 | 16 | y carries 44 fF of wiring, about 16 units |

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/qdiv.toml --only drc` | 0 errors on fcc329b, 21 December |
| LVS, Magic extraction and netgen | `signoff run signoff/qdiv.toml --only lvs` | match on fcc329b, 21 December |
| Planted fault | `signoff run signoff/qdiv.toml --only faults` | caught by lvs on fcc329b, 21 December |
| Extraction | `signoff extract signoff/qdiv.toml qdiv` | build/extracted/qdiv.spice in about 4 s |

The benches of signoff/pll.toml simulate build/layout/qdiv.spice, which `make layout` makes from signoff's extraction with layout/merge_devices.py. It merges the MOSFETs and MIM units that share all their nets and sizes into one device with m (a MOSFET's drain and source may be swapped), with the mean junction areas and perimeters, so the extraction's 893 transistors become the schematic's 215 and the wiring capacitors stay as extracted. Bench qdiv at tt (signoff sim, 21 December from 15:46, before the re-centring) gave the same duty, spacing and power from both netlists (47.105%, -1.386 ps, 8.1187 mW) in 54 s against 301 s.

The planted fault (tests/faults/qdiv_phase270_swapped.patch) wires phase 270's converter to the Q pair the same way round as phase 90, so clk270 would run in phase with clk90. LVS reports nets wired differently at cim, cqp and cqm.

## Extracted wiring

Capacitance from `signoff extract` (Magic, parasitics "c") on the layout of fcc329b, summed over each net's couplings. The last column is the schematic's former cw_ estimate.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| ip, im | 55.5, 57.4 | 10 |
| qp, qm | 55.9, 57.5 | 10 |
| cip, cim | 30.4, 32.9 | 6 |
| cqp, cqm | 31.4, 33.7 | 6 |
| ckp, ckn | 56.2, 56.7 | 5 |
| x0, y0 (trim nodes) | 45.4, 43.6 | 5 |
| cs0, cd0, co0 (converter) | 7.4, 6.5, 9.9 | none |
| w0, wb0 (trim drivers) | 17.7, 29.7 | none |
| clk0 | 13.1 | 5 |
| ck400, dummy ck400 load | 19.7, 22.2 (besides the 2.6 um MIM) | none |
| DAC bit nodes r0_0 .. r0_3 | 0.8, 1.6, 3.3, 6.4 | none |
| DAC bit nodes r0_4, r0_5 | 17.4, 31.9 | none |

The latch outputs and clocks carry five to eleven times the estimate, mostly in the three core channels and the risers between them. Note that the coupling capacitors of the converters (54 fF) and of the clock (135 fF) therefore drive more than in the schematic, so the swing at the converter and latch inputs is lower. The DAC bit nodes hold 0.8 to 1.1 fF a unit, part of it to the trim node itself. While a switch is open this stays in series with the 2.65 fF unit. The steps that bench qdiv_dac measures are in the datasheet, Characteristics. Bits 5 and 4 carry a little more a unit than the lower bits, because their rows are joined by a riser.

The extracted netlist holds 1602 devices (676 MIM units and capacitors, 913 transistors, 13 resistors) and 1504 wiring capacitors.

## Duty on the extraction

With the schematic's sizes the drawn divider came out at 49.74% (ss), 47.10% (tt) and 46.30% (ff) at mid code, from `signoff sim signoff/pll.toml qdiv` on the layout of 9de401f. The spread of 3.4% between ss and ff is twice the schematic's 1.8%, so no choice of fixed units could bring every corner near 48%. A fixed unit moves every corner in the same direction, by 2.4 ps at ss and 1.6 ps at ff.

The cause was found by deleting the wiring capacitors of one group of nets at a time from the extracted netlist. These are hand runs, not signoff's: the deck that `signoff sim signoff/pll.toml qdiv` writes was run in ngspice with one thread, with build/layout/qdiv.spice edited as each row says. On the same netlist they agree with signoff's runs within 0.01% at tt and 0.35% at ss and ff.

| Extracted netlist | duty0_pct, ss | tt | ff |
|---|---|---|---|
| schematic with its former wire loads | 49.11 | 47.98 | 47.33 |
| layout of 9de401f | 49.62 | 47.10 | 46.38 |
| the same, wiring of ip, im, qp, qm, the coupled nets and the clocks deleted | 49.44 | | |
| the same, wiring of x and y deleted | 52.24 | | |
| the same, wiring of cs, cd, co, w and wb deleted | 46.13 | 45.61 | 45.86 |
| the same, wiring of co deleted | 47.75 | | 46.10 |
| the same, converter tail 150 uA | 52.02 | 50.16 | 50.05 |
| the same, 24 fixed units on x | 50.39 | | 46.90 |

The lower swing behind the coupling capacitors is not the cause. The core's wiring cuts the swing at cip from 0.61 to 0.39 V at tt, but deleting it moves the duty at ss by under 0.2%. The spread comes from the slice's own wiring on the converter (cs, cd, co) and on the two inverters that drive the trim stage (w, wb). With it deleted the three corners lie within 0.6% of each other. The trim ramps follow R times C, while gate delays follow the transistor corner, so any gate delay that one edge's path gains over the other's moves the duty between corners. co carries 10 fF of wiring beside 8 fF of gates and slews at the converter's tail current, and wb carries 27 fF beside 40 fF and lies only in the falling edge's path.

The drivers were then sized for their wiring, and the fixed units re-set last (see Schematic changes):

| Step | duty0_pct, ss | tt | ff |
|---|---|---|---|
| converter nets on the lowest slice tracks | 49.41 | | 46.28 |
| and wb inverter 8/4 um | 46.12 | | 44.08 |
| and w inverter 3/1.5 um | 46.29 | | 44.55 |
| and converter tail 125 uA | 47.56 | | 46.18 |
| and tail 150 uA, fixed units 24 on x and 16 on y | 48.47 | 47.68 | 48.00 |
| the same, drawn (feddb4c) | 48.58 | 47.81 | 48.26 |
| the same with fixed units 16 on x and 8 on y, drawn (3e76180, signoff's bench qdiv), not kept | 48.69 | 47.91 | 48.01 |

The tail current raises the duty more at ff than at ss, which is what cancels the rest of the spread. The drivers and the larger tail raised the power at tt from 8.12 to 8.22 mW. Taking 8 more units from each node, so that units and wiring together gave the schematic's fixed capacitance, brought it to 7.98 mW (bench qdiv at tt) and moved the duty by about 0.1%, because a unit less on both nodes shifts both edges alike. It was not kept: with 8 units on y the falling DAC spanned only 34.7 ps below mid code at ff (bench qdiv_dac, 3e76180), against 38.3 ps above it, because y at code 0 then falls too soon after a. The drawn state (fcc329b) has 24 and 16 units again.

## Results on the extraction

The final figures of the row spacing_mid (bench qdiv_spacing, `signoff sim signoff/qdiv.toml qdiv_spacing --corner C`) and of the rows dac_step_rise, dac_step_fall, dac_span_rise and dac_span_fall (bench qdiv_dac, `signoff sim signoff/pll.toml qdiv_dac --corner C`) are in the datasheet, Characteristics, with qdiv's duty at mid code and power at tt.

The table gives bench qdiv at every corner (`signoff sim signoff/pll.toml qdiv --corner C`), signoff's own runs on the layout of fcc329b, 21 December, one thread. Benches qdiv and qdiv_dac simulate build/layout/qdiv.spice (the extraction with its parallel devices merged), and qdiv_spacing simulates signoff's plain extraction. cml_div2, tspc_div8 and the kit cells are schematics. In the same runs qdiv_spacing took 242, 192 and 193 s at ss, tt and ff, and qdiv_dac 7.4 and 8.1 min at ss and ff.

| Figure | ss | tt | ff |
|---|---|---|---|
| duty0_pct | 48.66 | 47.78 | 47.89 |
| duty180_pct | 48.76 | 47.98 | 48.12 |
| spacing_err_ps | -0.39 | -1.19 | -1.38 |
| gap_ps | 31.3 | 51.6 | 48.3 |
| quad_err_deg | 0.23 | 0.23 | 0.29 |
| ck400_mhz | 400.08 | 400.01 | 400.00 |
| power_mw (qdiv) | 7.73 | 8.22 | 8.66 |
| run time (s) | 91 | 73 | 77 |

The duty at mid code is within 0.7% of 48% at every corner, with the ss corner farthest at 0.66% and its gap of 31 ps the smallest. Power is 0.22 mW above the 8.0 mW of qdiv (Quadrature Sampling Clock PLL, section Blocks) at tt and 0.66 mW above it at ff. Run times were taken with other benches running beside them.

## Spacing on the extraction

The 0/180 spacing error at ss was -3.82 ps in bench qdiv_spacing on the layout of feddb4c, above the 3.0 ps of the row spacing_mid. Deleting the couplings of the core nets to vbt brought it to -0.37 ps in a hand run of the same deck, and deleting those to ibias to -2.24 ps. The met4 links and slice risers stood in the order ibias, vbt, cip, vss, cim, vdd, so cip ran beside vbt (4.6 fF against 0.8 fF on cim). vbt carries a ripple while the eight trim sources switch, and that ripple reached one member of the pair only. The links now stand in the order cip, vss, cim, vdd, ibias, vbt (and the same for the Q pair), so each member has only supplies beside it and the bias lines cross both alike. cip and cim then carry 1.07 and 0.81 fF to vbt, and the hand run gives -1.49 ps at ss (-0.88 ps with the ibias couplings also deleted).

## Hand runs before re-centring

These runs are not signoff's, and they show the layout of 9de401f with the schematic's former sizes. benches/qdiv.sp was run by hand in ngspice on 21 December with build/extracted/qdiv.spice in place of the schematic, cml_div2 and tspc_div8 as schematics and every DAC at code 32, one thread. The header held the kit's corner files, the supply and the temperature of each corner of signoff/qdiv.limits.toml. The schematic column is the same deck on the schematic with its former wire loads.

| Figure | Schematic, tt | Extracted, tt | Extracted, ss | Extracted, ff |
|---|---|---|---|---|
| spacing_err_ps | -0.005 | -1.41 | -3.06 | -1.14 |
| quad_err_deg | 0.002 | 0.43 | 0.46 | 0.43 |
| duty0_pct | 48.10 | 46.95 | 50.96 | 46.89 |
| duty180_pct | 48.11 | 47.07 | 51.12 | 47.06 |
| gap_ps | 47.4 | 74.6 | -26.9 | 74.5 |
| ck400_mhz | 400.00 | 400.00 | 400.02 | 400.00 |
| power_mw | 7.37 | 8.13 | 7.63 | 8.36 |
| run time (s) | 61 | 337 | 310 | 314 |

These runs took the unmerged extraction. signoff's bench qdiv on the merged netlist of the same layout gave 49.74% at ss rather than 50.96%, and the difference was not looked into. The extracted run took five to six times as long as the schematic.

The core's symmetry was reached in steps, each checked with the same hand run at tt:

| Layout state | spacing_err_ps | quad_err_deg |
|---|---|---|
| first drawing, tracks by stub count, latch channels at twice the pitch | -17.16 | 3.22 |
| all core channels at twice the pitch, risers 1.2 um apart (b07aca0) | -6.70 | 1.50 |
| the same netlist with its 19 clock-to-signal couplings deleted | +2.93 | 1.65 |
| core order mirrored about ckp (d047e06) | -3.00 | 4.75 |
| cip and cim links of equal length (83a9340) | -3.11 | 4.88 |
| the same without the bench's 10 fF on ck400 | -2.01 | 4.86 |
| I and Q sides alike (937fa1e), the drawn state | -1.41 | 0.43 |
| the same, quiet risers outside each group and the bias row's groups reversed | -2.09 | 0.36 |
| the same as 937fa1e, ip and qp tracks run on by 20 um so that they carry as much as im and qm | -1.30 | 0.40 |

The last two rows were tried for the ss corner, where the drawn state gives -3.06 ps. They gave -4.47 ps and -3.43 ps there, so neither was kept. Equal totals on ip and im did not remove the error, so what remains is not the sum of each net's wiring but how it is coupled, and the next step is to find the couplings that differ between the members of each pair while they switch. The deleted couplings showed that the clocks reaching one member of a pair more than the other set most of the early error. Mirroring about ckp alone left the I side next to ckp and the Q side far from ckn, which cost quadrature, until both sides were drawn alike.

## Failures

| Problem | Cause | Fix |
|---|---|---|
| Magic: 538 of capm.8 (via2 to capm under 0.1 um) | Magic measures from its via2 contact, which is larger than the cut, so a cut 0.1 um from the capm fails | each unit's via2 moved to 0.15 um from the capm, unit pitch 2.85 um |
| KLayout m3.6 and Magic met3.6 (area under 0.24 um²) | via stacks had 0.4 x 0.4 um met3 pads | 0.5 x 0.5 um pads |
| KLayout m3.3cd and Magic met3.3d (0.4 um beside wide metal3) | the MIM tongue was narrower than its via3 pad, which left a 0.35 um notch against the 10 um plates | tongue as wide as the pad |
| Magic capm.11 (1.34 um to unrelated metal3) | Magic counts a bottom plate's own via3 in its tongue as unrelated metal3 | via3 1.5 um clear of the capm |
| Magic rpm.3 (resistor to N+ diffusion) | resistors that hang below their row reached into the row beneath | the core rows are stacked by their lowest shape |
| KLayout m1.5 and Magic met1.5 (met1 around mcon) | the DAC gate and vss lines started flush with their first contact | lines start 0.07 to 0.08 um earlier |
| Magic LU.2 (N diffusion over 15 um from a P tap) | the DAC switches had one tap a row | a tap at each end of every row |
| Extracted bit 0 node 16 fF against a 2.65 fF unit | all unit switches stood in the slice row, so each bit node ran through a riser, the channel and a stub, and the open switches left most of each unit in place | a switch under every unit, plate lines only where a bit spans rows (bit 0 node now 0.8 fF) |
| Extracted qdiv by hand at tt: 0/180 spacing error -17.2 ps, then -6.7 ps | cip and ckn on neighbouring resistors and tracks (3.5 fF against 0.2 fF on cim), and a core order that treated the members of each pair differently | clock resistors and capacitors apart from the converter ones, core order mirrored about the clocks |
| Extracted qdiv by hand at tt: quadrature error 4.9 degrees | the I pair ran beside ckp and the Q pair far from ckn, and the core's I and Q routes differed in length | I side left, Q side right, bias row mirrored, slave row drawn mirrored (0.43 degrees) |
| Extracted qdiv, bench qdiv: duty at mid code 49.74% (ss), 47.10% (tt), 46.30% (ff), a spread of 3.4% that fixed units cannot take out | wiring on the converter (co 10 fF, cd and cs 8 fF) and on the trim drivers (w 17 fF, wb 25 fF) added gate delay to one edge's path, and gate delay follows the transistor corner while the trim ramps follow R times C | converter nets on the lowest slice tracks, tail 150 uA, w inverter 3/1.5 um, wb inverter 8/4 um, fixed units 24 on x and 16 on y (48.66, 47.78, 47.89% at ss, tt and ff) |
| Extracted qdiv, bench qdiv_spacing: 0/180 spacing error -3.82 ps at ss against 3.0 ps | cip's met4 link and slice riser ran beside vbt's (4.6 fF against 0.8 fF on cim), and vbt ripples while the trim sources switch | links in the order of the pair, the supplies, then ibias and vbt (1.49 ps at ss) |
| Extracted qdiv, bench qdiv: power 8.22 mW at tt against the 8.0 mW budget, after the tail and the trim drivers grew | every x and y node also swings its 44 fF of wiring, and the converters draw 50 uA more each | none kept: 8 fixed units fewer on each node gave 7.98 mW but cut the falling DAC's span below mid code to 34.7 ps at ff |
| Extracted qdiv, bench qdiv_dac at ff: dac_span_fall 34.68 ps against 35 ps, with 8 fixed units on y | y at code 0 carried 8 units and 42 fF of wiring and fell too soon after a | 16 fixed units on y again |
