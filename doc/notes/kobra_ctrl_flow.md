# Controller layout with the stock OpenROAD flow

kobra_ctrl goes from its SystemVerilog to a routed and filled layout in the platform ihp-sg13g2 of OpenROAD-flow-scripts, with no change to the flow's own scripts. `make flow` runs it in build/flow, and the flow bench runs it in its own run folder and prints the routing and electrical violations and the worst setup and hold slack over the slow and fast Liberty corners. Synthesis reads the RTL with Yosys's read_slang.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Clock | clk, 5 ns | 200 MHz test clock |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the flow repairs every corner it loads and one alone otherwise |
| Derate | 0.95 early, 1.05 late, cells and nets, in the SDC | 5% on both corners, kept by every stage's SDC |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| Hold margin | 0.05 ns | |
| Die and core | 140 by 140 um, core 100 by 100 um from (20, 20) | the power ring takes 17.5 um around the core |
| Clock tree | clusters of 8 at most, buffers every 40 um | Liberty's fanout limit of 8 holds on clock nets |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| Global routing | layer adjustment 0.3 on Metal2 to Metal5 | |
| Filler cells | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b |
| Metal fill | on | |
| Seed | detailed router seed 7 | the only seed the flow takes |
| Threads | NUM_CORES if set, else all that nproc gives | |

The stock flow repairs timing right after the clock tree. We skip that step and run it in a hook instead, which marks the tree as built, reads the SDC again and then repairs and legalises. The port delays count from the registers' mean clock arrival, which the sign-off tool's SDC helper finds only once the tree exists.

## Port timing

An integrator would clock this block from the same clk as its analog neighbours, so every port budget counts from the mean clock arrival at the registers. The inputs are driven by sg13g2_buf_4 and each output carries 10 fF.

| Port | Delay outside the block | Reason |
|---|---|---|
| rst_n | 0 to 1.0 ns | from the tester, like any input clocked by clk |
| cmp | 0 to 2.5 ns | the latch that strobe fires takes the first half of the cycle |
| test_en | no clocked budget, 1.0 ns at most to the first synchroniser flop, no hold check | asynchronous to clk |
| every output | 0 to 1.0 ns | the DAC, mute, autozero and strobe lines and the tester's sdo and done |

test_en reaches only the first flop of the synchroniser. The path needs a short wire so that the flop's settling time is the whole cycle, and no hold check, since the input may move at any time.

## Reading the reports

| Figure | Report | Line |
|---|---|---|
| Routing violations | the detailed router's report of the last iteration (5_route_drc.rpt) | one `violation type` entry each, and the router's last count in its log must agree |
| Antenna violations | the routing log (5_2_route.log) | the last `Found N net violations`, from the check after routing |
| Slew, capacitance and fanout violations | the final report (6_finish.rpt) | `max slew violation count`, `max cap violation count`, `max fanout violation count` |
| Setup and hold slack | a report that the flow writes after its final report (6_corners.rpt) | the worst path of each path group at each corner, with the final parasitics |

The router writes its report empty when it ends clean, so the count in its log stands beside it. The setup figure includes recovery and the test_en bound, and the hold figure includes removal. A missing report, a missing count or a number that does not parse stops the bench with a non-zero exit, as does a flow that stops.

## Results

All figures are from the routed and filled layout, run by `signoff sim signoff/kobra.toml flow --corner typ` with three threads. `make flow` with two threads gave the same figures.

| Figure | Value |
|---|---|
| Cells, without fillers | 338 (58 flip-flops, 170 gates, 16 inverters, 67 port and repair buffers, 21 clock buffers, 6 clock dummy loads) |
| Cell area | 5688 um2 |
| Utilisation | 60% |
| Routing violations | 0 |
| Antenna violations | 0 |
| Slew, capacitance and fanout violations | 0, 0, 0 |
| Setup slack, slow | 0.192 ns, cmp to dac[1] |
| Setup slack, fast | 0.883 ns, the test_en bound |
| Hold slack, slow | 0.228 ns, the synchroniser's second flop |
| Hold slack, fast | 0.056 ns, removal of rst_n at dac[12] |
| Bench figures | violations 0, setup_slack_ns 0.192, hold_slack_ns 0.056 |

| Run | Threads | CPU | Wall |
|---|---|---|---|
| `signoff sim signoff/kobra.toml flow --corner typ` | 3 | 118 s | 90 s |
| sign-off of the three flow rows alone | 3 | 148 s | 112 s |
| `make flow` | 2 | 139 s | 112 s |

Detailed routing takes about half of the CPU (59 s user), global routing 23 s and the clock tree 7 s. Two and three threads gave the same wall time. Most steps run on one thread, and the detailed router used 1.3 cores on average with three.

## Failures on the way

- The first run gave one fanout violation in the final report: the root clock buffer drove 16 leaf buffers against Liberty's limit of 8, with buffers every 100 um (flow bench, routed layout). The H-tree's branches on a 100 um core are shorter than that distance, so no buffer went between the root and the leaves. At 40 um the tree has three levels, 21 buffers and 0.52 ns of latency at the clock tree step, and the violation is gone. 20 um also cleared it, with five levels.
