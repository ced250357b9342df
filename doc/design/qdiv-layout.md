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
| Core | centre | master latch row, slave latch row, bias row with its resistors and the eleven larger MIM capacitors above it |
| Gaps | between core and slices | met3 risers and met4 links that join the slices' inner tracks to the core |
| Dummy loads | outer edge, phases 90, 180 and 270 | the 2.6 x 2.6 um MIM on each ck400 inverter |

All four slices are one cell, so each converter, trim stage, buffer and tap is drawn once and placed four times. Each slice faces the core with its inner edge, where the coupled inputs, ibias, vbt and the supplies leave it. The clock outputs, taps and trim codes leave on the outer edge, which is the block's left or right side. Phases 0 and 180 sit on the left and share the coupled I pair, and phases 90 and 270 sit on the right and share the Q pair. Because the two slices of a side are mirror images about the centre line, the route from cip to phase 0's second converter gate has the same length as the route from cim to phase 180's second gate, and the same holds for the first gates and for the Q side.

Inside a slice the devices stand in one row, from the inner edge outward: the converter, the pull-ups of both trim stages in one n-well, the rising trim's NMOS, the falling trim's NMOS, then the buffer and the taps next to the outer edge. Above the row runs a channel of met2 tracks, one a net, and above the channel the rising and the falling DAC stand side by side.

## Routing

Every device terminal rises on its own met1 stub to the track of its net, where a via drops onto the met2 track. Stubs are vertical and tracks horizontal, so no two nets can meet. Nets with the most stubs take the tracks nearest the devices, to keep the stubs short. Wires that reach a channel from above (DAC risers on met3, MIM leads on met4) land on their track through a via stack.

In the core, the channels use twice the slice pitch (0.92 um). The risers beside the core and the highest tracks of each core channel follow one order, mirrored about ckp so that each pair's members swap places (cqp, cip, qp, ip, ckp, im, qm, cim, cqm). That mirror is the symmetry that sets the 0/180 spacing, so ip and im see the same neighbours, and so do cip and cim. ckn, inp and inn are kept several tracks away. The two tracks of each pair also have the same length.

Resistors hang from the top of the bias row. Their upper head takes the sensitive net (ip, ckp, cip and so on) on a short stub, and the lower head's net, always a supply or a bias node, climbs beside the body.

## Matching

| Devices | Arrangement |
|---|---|
| Latch clock pairs (8 um) | four 2 um fingers a side, ABBAABBA |
| Latch data pairs (6 um) | four 1.5 um fingers a side, ABBAABBA |
| Latch hold pairs (3 um) | two 1.5 um fingers a side, ABBA |
| Latch loads | four res_high_po side by side in the bias row |
| Converter pair | two single 2 um fingers, adjacent, in every slice |
| DAC bits 5 and 4 | whole rows of eight, mirrored about the middle row (rows 5, 4, 5 below and 5, 4, 5 above) |
| DAC bits 3 to 0 | one row of bit 3 and one middle row of 4 + 2 + 1 units in contiguous groups |
| DAC fixed units | the outer rows, two at each end of the rising DAC; in the falling DAC one row at each end and one above the middle row |

The DAC unit pitch is 2.85 x 2.5 um (x 3.5 um for the middle row). The spacing is set by the kit's MIM rules rather than by matching: every unit has its own bottom plate, plates must be 1.2 um apart, and Magic wants 1.34 um between a capm and any metal3 of another net. One slot of the middle row is empty. There is no ring of dummy units around the arrays.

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

Capacitance from `signoff extract` (Magic, parasitics "c"), summed over each net's couplings. The last column is the schematic's former cw_ estimate.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| ip, im | 67.2, 68.6 | 10 |
| qp, qm | 65.0, 67.8 | 10 |
| cip, cim | 37.9, 36.7 | 6 |
| cqp, cqm | 32.7, 31.7 | 6 |
| ckp, ckn | 55.8, 57.5 | 5 |
| x0, y0 | 46.4, 43.9 | 5 |
| DAC bit nodes r0_0 .. r0_3 | 0.8 to 6.4 | none |
| DAC bit nodes r0_4, r0_5 | 17.4, 31.9 | none |
| ck400, dummy ck400 loads | RESULT_CK400 | 10, none |

The latch outputs and clock nodes carry six to eleven times the estimate, mostly in the three core channels and the risers between them. Note that the coupling capacitors of the converters (54 fF) and of the clock (135 fF) now drive about 37 fF and 56 fF of wiring besides the gates, so the swing at the converter and latch inputs is lower than in the schematic.

RESULT_SIM

## Failures

| Problem | Cause | Fix |
|---|---|---|
| Magic: 538 of capm.8 (via2 to capm under 0.1 um) | Magic measures from its via2 contact, which is larger than the cut, so a cut 0.1 um from the capm fails | each unit's via2 moved to 0.15 um from the capm, unit pitch 2.85 um |
| KLayout m3.6 and Magic met3.6 (area under 0.24 um²) | via stacks had 0.4 x 0.4 um met3 pads | 0.5 x 0.5 um pads |
| KLayout m3.3cd and Magic met3.3d (0.4 um beside wide metal3) | the MIM tongue was narrower than its via3 pad, which left a 0.35 um notch against the 10 um plates | tongue as wide as the pad |
| Magic capm.11 (1.34 um to unrelated metal3) | Magic counts a bottom plate's own via3 in its tongue as unrelated metal3 | via3 1.5 um clear of the capm |
| Magic rpm.3 (resistor to N+ diffusion) | resistors that hang below their row reached into the row beneath | the core rows are stacked by their lowest shape |
| KLayout m1.5 and Magic met1.5 (met1 around mcon) | the DAC gate and vss lines started flush with their first contact | lines start 0.125 um earlier |
| Magic LU.2 (N diffusion over 15 um from a P tap) | the DAC switches had one tap a row | a tap at each end of every row |
| Extracted bit 0 node 16 fF against a 2.65 fF unit | all unit switches stood in the slice row, so each bit node ran through a riser, the channel and a stub, and the open switches left most of each unit in place | a switch under every unit, plate lines only where a bit spans rows (bit 0 node now 0.8 fF) |
| Extracted qdiv, 0/180 spacing error RESULT_FIRST | cip and ckn on neighbouring resistors and tracks (3.5 fF against 0.2 fF on cim), and an unmirrored core order | core order mirrored about ckp, clock resistors and capacitors moved away from the converter ones |
