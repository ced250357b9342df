# Quadrature divider layout

qdiv is the one drawn block of the IP. layout/qdiv.py draws every device of circuits/qdiv.sp on the SKY130 layers with gdstk and writes build/layout/qdiv.gds, which is never committed. You build it with `make layout`, and `make signoff` builds it first, because signoff reads the GDS but does not make it. `make layout-png` also renders doc/qdiv_layout.png from the same polygons.

![qdiv layout](../qdiv_layout.png)

The block is 428.2 x 114.2 um. signoff gives its area as qdiv.area_um2 = 48922 um² (the stretch row qdiv_area).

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

Inside a slice the devices stand in one row, from the inner edge outward: the converter, the pull-ups of both trim stages in one n-well, the rising trim's NMOS, the falling trim's NMOS, then the buffer and the taps next to the outer edge. Above the row runs a channel of met2 tracks, one a net, and above the channel the rising and the falling DAC stand side by side.

## Routing

Every device terminal rises on its own met1 stub to the track of its net, where a via drops onto the met2 track. Stubs are vertical and tracks horizontal, so no two nets can meet. Nets with the most stubs take the tracks nearest the devices, to keep the stubs short. Wires that reach a channel from above (DAC risers on met3, MIM leads on met4) land on their track through a via stack.

The core is laid out for two symmetries. The 0/180 spacing depends on each pair's members seeing the same surroundings, and the quadrature on the I side matching the Q side.

- The I pair's risers stand left of the core in the order cip, ip, ckp, im, cim, and the Q pair's right of it in the order cqp, qp, ckn, qm, cqm. Each order is a mirror about its clock that swaps the pair's members.
- The highest tracks of each core channel hold the same two groups, each mirrored about its clock. The master row has the I group nearest its devices and the slave row the Q group, so the stubs that climb past the lower group are shared out.
- The bias row is centred in the core and mirrored about its middle: loads, converter bias, clock bias and coupling capacitors of the I side on the left, those of the Q side on the right, the bias mirrors, the divider and the three 10 um capacitors in the middle.
- The slave row is drawn mirrored, so its clock pair and Q drains sit on the right, as the master's clock pair and I drains sit on the left.
- The two tracks of each pair, and the met4 links of cip and cim (cqp and cqm), have the same length.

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
| DAC fixed units | the outer rows, two at each end of the rising DAC; in the falling DAC one row at each end and one above the middle row |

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

circuits/qdiv.sp lost its cw_ wire loads, since the extraction now gives the wiring. No device changed. Multi-finger transistors, the interleaved latch fingers and the unit switches are parallel devices that the LVS merges into the schematic's single devices and m values, so the schematic stays the LVS source as it is.

## Checks

| Check | Command | Result |
|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/qdiv.toml --only drc` | 0 errors, 21 December |
| LVS, Magic extraction and netgen | `signoff run signoff/qdiv.toml --only lvs` | match, 21 December |
| Planted fault | `signoff run signoff/qdiv.toml --only faults` | caught by lvs, 21 December |
| Extraction | `signoff extract signoff/qdiv.toml qdiv` | build/extracted/qdiv.spice in about 4 s |

The planted fault (tests/faults/qdiv_phase270_swapped.patch) wires phase 270's converter to the Q pair the same way round as phase 90, so clk270 would run in phase with clk90. LVS reports nets wired differently at cim, cqp and cqm.

## Extracted wiring

Capacitance from `signoff extract` (Magic, parasitics "c") on the layout of 21 December, summed over each net's couplings. The last column is the schematic's former cw_ estimate.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| ip, im | 55.4, 57.3 | 10 |
| qp, qm | 55.9, 57.5 | 10 |
| cip, cim | 32.3, 32.0 | 6 |
| cqp, cqm | 33.3, 32.8 | 6 |
| ckp, ckn | 56.2, 56.7 | 5 |
| x0, y0 (trim nodes) | 46.4, 43.9 | 5 |
| clk0 | 11.7 | 5 |
| ck400, dummy ck400 load | 19.3, 21.8 (besides the 2.6 um MIM) | none |
| DAC bit nodes r0_0 .. r0_3 | 0.8, 1.6, 3.3, 6.4 | none |
| DAC bit nodes r0_4, r0_5 | 17.4, 31.9 | none |

The latch outputs and clocks carry five to eleven times the estimate, mostly in the three core channels and the risers between them. Note that the coupling capacitors of the converters (54 fF) and of the clock (135 fF) therefore drive more than in the schematic, so the swing at the converter and latch inputs is lower. The DAC bit nodes hold 0.8 to 1.1 fF a unit, part of it to the trim node itself. While a switch is open this stays in series with the 2.65 fF unit, so by this estimate the drawn step is up to a quarter below the schematic's. Bench qdiv_dac has not been run on the extraction. Bits 5 and 4 carry a little more a unit than the lower bits, because their rows are joined by a riser.

The extracted netlist holds 1646 devices (740 MIM units and capacitors, 893 transistors, 13 resistors) and 1520 wiring capacitors.

## Extracted divider in simulation

These runs are not signoff's. benches/qdiv.sp was run by hand in ngspice on 21 December with build/extracted/qdiv.spice in place of the schematic, cml_div2 and tspc_div8 as schematics and every DAC at code 32, one thread. The header held the kit's corner files, the supply and the temperature of each corner of signoff/qdiv.limits.toml. The schematic column is the same deck on the schematic with its former wire loads.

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

The spacing error is the figure of the specification's row spacing_mid, whose bench is not built yet, so these runs stand in for it only as an estimate. At ss it is 3.06 ps against the row's 3.0 ps, so the row is likely to miss there by a small margin. The untrimmed duty at ss moved from 49.2% (schematic, bench qdiv of the divider note) to 51.0%, which is 75 ps above the 48% target, and the falling DAC spans 65 ps below mid code at ss in the schematic, less up to a quarter that the bit nodes' wiring takes. Whether trim still reaches 48% at ss needs the trim bench. The fixed units (32 on x, 24 on y) were set with the former wire loads and are unchanged here. The extracted run takes five to six times as long as the schematic. Power is above the 8.0 mW budget of qdiv (Quadrature Sampling Clock PLL, section Blocks), because every clock and trim node now carries its wiring.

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
