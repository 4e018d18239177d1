# Self-test controller

kobra_ctrl is one clocked state machine (idle, settle, trial, shift, hold) with a cycle counter, a trial bit index and a 5-bit code register that holds the kept bits and the bit on trial. Every output is a flip-flop loaded from the decoded next state, so each line changes on the clock edge that starts its cycle and no output comes from a gate. Reset is asynchronous and active low, and puts every output at its idle level.

## Ports

| Port | Direction | Reset level | Function |
|---|---|---|---|
| clk | input | | 200 MHz test clock |
| rst_n | input | | asynchronous reset, active low |
| test_en | input | | starts the sequence while high, returns to idle when low |
| cmp | input | | latch output q, sampled on the edge that ends a strobe cycle |
| dac[31:0] | output | 0 | one-hot trial code, dac[n] selects code n |
| mute | output | 0 | taps muted |
| az_det | output | 1 | detector capacitors reset |
| az_cmp | output | 1 | comparator offset storage reset |
| strobe | output | 0 | latch clock |
| sdo | output | 0 | gain code, MSB first |
| done | output | 0 | high from the MSB until test_en falls |

The SPICE view `spice/kobra_ctrl.spice` has the ports clk rst_n test_en cmp d0 to d31 mute az_det az_cmp strobe sdo done vddl gnd, in that order.

## Timing

We count steps from the first rising edge on which the state machine sees test_en high (step 0), which is the third edge that samples it high. The settle takes steps 0 to 31, and trial t (0 for the MSB) takes steps 32 + 12t to 43 + 12t in the order of the sequence table. cmp is sampled on the edge that ends the strobe cycle, which is also the edge that starts the next trial or the shift. The MSB and done appear in step 92 and the LSB in step 96, so the sequence takes 97 cycles after the synchroniser and 99 in all.

- test_en passes two flip-flops before the state machine sees it, so the tester may move it at any time, and the sequence starts two cycles after the first edge that samples it high.
- Dropping test_en at any step returns every output to its idle level on the third edge that samples it low.
- A receiver samples sdo on the five rising edges after done rises, because each bit is put out just after the edge that starts its cycle.

## SPICE view

The RTL runs in ngspice through d_cosim and Icarus. `make rtl` builds `build/rtl/kobra_ctrl_cosim.vvp`, and the model line names it as `$ROOT/build/rtl/kobra_ctrl_cosim.vvp`. signoff replaces $ROOT in the deck and in every file that the deck includes. ngspice lowers the case of a path in sim_args, so signoff links the file into the run folder and passes the link.

- The inputs pass through adc_bridge with a threshold of half of vddl and 10 ps of delay. They present no load, so a bench that needs the latch loaded must add that load itself.
- The d_cosim delay of 100 ps stands for the clock-to-output time of the flip-flops.
- Every output leaves through dac_bridge (0 V to vddl, 50 ps edges) and one kit cell at transistor level on vddl, sg13g2_buf_1 or, for the two autozero lines, sg13g2_inv_1. The wrapper inverts those two lines, so the pins carry the true levels.
- A deck that instantiates a kit cell gets its netlist from signoff in cells.spice, so no configuration names the standard-cell file. `[spice] include` of that file also works, but ngspice then warns that sg13g2_inv_1 is defined twice, and every deck of the project would load the whole library.

## Results

| Run | Figure | Value |
|---|---|---|
| logic bench, Icarus | failures, all three benches and four corners | 0 |
| logic bench, Icarus | reset_unknowns | 0 |
| logic bench, Icarus | user CPU, whole bench | 0.96 s |
| logic bench with the sdo order fault, Icarus | failures | 393 |
| ctrl bench, typ, schematic | code (cmp high for codes of 21 or less) | 21 |
| ctrl bench, slow_hot, schematic | code | 21 |
| ctrl bench, fast_cold, schematic | code | 21 |
| ctrl bench, slow_cold, schematic | code | 21 |

The logic bench runs the controller three ways. tb_kobra_ctrl checks every line in every cycle against the sequence table with an ideal comparator, tb_reset checks the outputs in and after reset, and tb_model runs the controller with the real-number self-test path at each corner's fitted parameters, either side of every code edge, with test_en moved across the clock edge and dropped mid-sequence. The note "Self-test model" gives its checks and figures. With test_en 2, 0.5 or 0.01 ns before a rising edge done rose 94 edges after it, with test_en 0.01 to 2 ns after the edge 95, and with test_en at the edge itself 94 in Icarus, with the same code every time (logic bench, fitted parameters at each corner).

The ctrl bench takes 75 to 90 s of CPU at each corner. At transistor level sdo and done follow the clock edge by 0.18 ns at typ.
