# Logic place and route

The control logic (pll_logic, rtl/) goes through the stock OpenROAD flow for sky130hd that is installed in /opt/orfs/flow. Yosys reads the SystemVerilog with its built-in read_slang, and the flow's own Makefile and platform files take the netlist through floorplan, placement, clock tree, global and detailed routing and fill. Nothing is copied from the flow into the project, and every work file goes to build/flow/.

| File | Use |
|---|---|
| flow/run.sh | the script: the flow to 6_final, the platform's KLayout DRC, then timing at each corner |
| flow/config.mk | design configuration for the flow (sources, corners, margins, floorplan, threads) |
| flow/constraints.sdc | clocks, port delays, derates and the clock crossings |
| flow/pad_ties.tcl | padding of the tie cell, sourced before every placement step |
| flow/corner_timing.tcl | one OpenROAD session on 6_final.odb with one corner's Liberty |
| benches/flow.py | the flow bench: runs the script and prints the figures |
| measure/flow_reports.py | parser of the flow's reports |

You run the script with `make flow`, or through signoff with `signoff sim signoff/pll.toml flow`, which also prints the figures. The flow runs on two threads (NUM_CORES = 2), and the KLayout deck is run from a copy in build/flow whose only change is two threads in place of four.

## Constraints

| Item | Value | Reason |
|---|---|---|
| clk_ref | 19.5 ns | the fastest reference, 51.25 MHz |
| fb | 16.0 ns | shorter than the top band's fb period, 18.5 ns (1.73 GHz divided by 32) |
| uncertainty | 0.25 ns setup, 0.05 ns hold | |
| derate | 0.95 early, 1.05 late, cells and nets | |
| input delay | 0.5 to 4.0 ns against clk_ref, every input but the clocks | |
| output delay | 0 to 4.0 ns against clk_ref, every output | |
| input drive | sky130_fd_sc_hd__buf_2 | |
| output load | 10 fF | |
| clk_ref to fb and back | max delay 8 ns without clock latency, no hold check | see below |

The frequency counter is the only logic on fb, and fb follows clk_ref only once the loop is locked. During the band search its frequency is any band's, so fb is a clock of its own. Every path between the two domains ends in a two-flop synchroniser, reads a count that a handshake holds still, or is the reset of fb flops that hold their value while the window is shut. Each such path therefore keeps a bound of half an fb period on its wire and has no hold check.

The port delays count from the edge of clk_ref at its port. Once the tree is built, the clock's insertion delay therefore adds to every output path and helps every input's hold check.

## Corners

The flow repairs timing at both corners at once (CORNERS = slow fast) with a hold margin of 0.1 ns and a setup margin of 0.1 ns. Synthesis uses the platform's typical Liberty.

| Corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

After the flow, flow/corner_timing.tcl opens 6_final.odb once for each corner with that corner's Liberty alone, reads flow/constraints.sdc and the flow's own OpenRCX parasitics (6_final.spef), propagates the clocks and reports the three worst endpoints of each path group for setup and for hold, OpenSTA's worst slack and check_setup. The timing at one corner is thus never mixed with the other's clock latencies. The parasitics come from the platform's one OpenRCX rule file, so both corners use nominal wire RC.

## Bench

The bench `flow` in signoff/pll.toml runs the script and parses the flow's reports. A missing report, a line that the parser does not understand (a check_setup warning among them) or two reports that disagree fail the bench.

| Figure | Source |
|---|---|
| routing_violations | 5_route_drc.rpt, checked against the router's last count in its log |
| antenna_violations | the last antenna check in the detailed route log, nets plus pins |
| drc_violations | markers in 6_drc.lyrdb from the platform's KLayout deck |
| violations | the sum of the three above |
| setup_slack_slow_ns, hold_slack_slow_ns | timing_slow.rpt, least slack over every path group |
| setup_slack_fast_ns, hold_slack_fast_ns | timing_fast.rpt, the same |
| cells, cell_area_um2 | cell type table of 6_report.log, without fill and tap cells |
| die_area_um2 | DIEAREA of 6_final.def |
| runtime_s | the whole bench |

## Results

The figures below come from the bench run by `signoff sim signoff/pll.toml flow` on 21 December from 21:43, at commit 2811dba. The run from 21:12 at commit aed6527, whose constraints differ only in comments, gave the same figures in 694 s. Every figure is from the routed layout, timed with the flow's OpenRCX extraction.

| Figure | Value | Limit |
|---|---|---|
| routing violations | 0 | 0 |
| antenna violations | 0 | 0 |
| KLayout DRC markers | 0 | 0 |
| setup slack, slow | 0.832 ns | at least 0 |
| hold slack, slow | 0.280 ns | at least 0 |
| setup slack, fast | 7.274 ns | at least 0 |
| hold slack, fast | 0.105 ns | at least 0 |
| logic cells (without fill and taps) | 4319 | |
| logic cell area | 42452 um2 | |
| die | 310 x 310 um (96122 um2) | |
| run time | 645 s on two threads | |

The worst setup path at the slow corner ends at start_select's best_miss register, behind the miss that it computes for each candidate tap. The worst hold check at both corners is the removal check of the reset at the monitor converter's direct_code registers. Detailed routing takes 366 s and global routing 140 s of the run time, and the KLayout deck 58 s. A trial with the core at 30% in place of 40% met about as many router violations in the first iterations (1930 against 2117), so it was stopped, and the denser core was kept. A whole trial run with met1's capacity in global routing cut by half in place of a fifth moved wires to met3 but took 395 s in detailed routing, so the platform's setting was kept.

## Not run

The flow's own `make lvs` does not work as installed, so the script leaves it out and the routed logic has no LVS (the target was not run here). The platform's KLayout deck checks the metal layers only (its FEOL section is off), so npc.2 next to the tie cell is not checked in the GDS. The tie cell is padded by one site on each side because that rule is known to break there. A copy of the deck with the FEOL section on ran for more than 10 minutes on this layout without finishing and was stopped. Magic's DRC was not run on the logic. The routed logic is not yet placed beside the analog blocks, and the benches simulate the RTL, not the routed netlist.

## Failures

No design failure was met. The first run of the flow, with clk_ref at 20 ns, routed clean with no negative slack, and the period was then set to that of the fastest reference.
