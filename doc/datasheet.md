# KOBRA datasheet

KOBRA is a single-ended travelling-wave distributed amplifier in IHP SG13G2 for the receive path of an optical link, between the photodiode TIA and the sampler. Four Gm-boosted triple-cascode npn13G2 cells sit between two lumped 50 ohm synthetic lines and give 9 dB or more of gain at 10 GHz, with an upper -3 dB frequency, referred to that gain, of 70 GHz or more. A production self-test grades the amplifier's own gain from a 5 GHz tone at -35 dBm and shifts out a 5-bit code, because a production tester cannot reach millimetre-wave frequencies.

The gain cells and their local wiring are drawn (kobra_core) and every amplifier figure below is simulated with that layout extracted. The bias generator, taps, detectors, DAC, comparator and the controller's SPICE view are schematics. The controller is SystemVerilog, co-simulated at transistor level through d_cosim, and routed by the kit's stock OpenROAD flow.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin | input | RF | 50 ohm input, DC at 0 V through the input termination |
| rfout | output | RF | 50 ohm output, fed from vcc through the user's bias tee |
| vcc | supply | 3.6 V | gain cells, bias generator, detectors, and the return of the output back termination through Ct (see Operating conditions) |
| vddl | supply | 1.2 V | detector gain stages, DAC, comparator, controller |
| gnd | ground | | common ground and substrate |
| iref | input | vcc | 100 uA reference current, sourced into the pin |
| clk | input | vddl | 200 MHz test clock |
| rst_n | input | vddl | asynchronous reset, active low |
| test_en | input | vddl | starts the self-test while high, and may change at any time (two-flop synchroniser) |
| sdo | output | vddl | gain code, MSB first, one bit a clock cycle |
| done | output | vddl | rises with the MSB on sdo and stays high until test_en falls |

## Operating conditions

| Quantity | Range |
|---|---|
| vcc | 3.42 to 3.78 V |
| vddl | 1.14 to 1.26 V |
| Temperature | -20 to 85 C |
| Source and load | 50 ohm, with a bias tee from rfout to vcc |
| vcc at the pin | held at AC ground, because the output back termination returns to it through Ct. The IP holds no decoupling of its own on vcc, and every figure here assumes an ideal source at the pin. |
| Self-test tone | 5 GHz at -35 dBm at rfin, on for the whole sequence |

The corners are typ (tt, 3.6 V, 1.2 V, 27 C), slow_hot (ss, 3.42 V, 1.14 V, 85 C, slow passives), fast_cold (ff, 3.78 V, 1.26 V, -20 C, fast passives) and slow_cold (ss, 3.42 V, 1.14 V, -20 C, slow passives).

## Results

Every figure comes from one run of `.ci/run` on a clean clone of this tree, whose `signoff run signoff/kobra.toml` simulates every bench at the four corners, unless the row names another run. The Source column says what the figure was simulated on: the extracted core (kobra_core drawn and extracted, capacitance only, between the lumped lines, with every other block as its schematic), the schematic, the real-number model fitted at the corner, the RTL, or the controller's routed layout.

| Figure | typ | slow_hot | fast_cold | slow_cold | Limit | Source, bench |
|---|---|---|---|---|---|---|
| S21 at 10 GHz (dB) | 11.28 | 10.34 | 12.22 | 10.94 | 9 or more | extracted core, sp |
| Upper -3 dB frequency, referred to S21 at 10 GHz (GHz) | 98.1 | 70.1 | 127.5 | 86.3 | 70 or more (stretch 90) | extracted core, sp |
| Lower -3 dB frequency with the bench bias tees (GHz) | 0.10 | 0.12 | 0.10 | 0.10 | 1 or less | extracted core, sp |
| Largest S11, 1 to 60 GHz (dB) | -15.9 | -13.4 | -18.7 | -14.1 | -8 or less | extracted core, sp |
| Largest S22, 1 to 60 GHz (dB) | -15.6 | -17.1 | -13.9 | -17.1 | -8 or less | extracted core, sp |
| Least Rollett K, 0.1 to 200 GHz | 15.5 | 25.6 | 8.8 | 16.9 | above 1 | extracted core, sp |
| Largest delta, 0.1 to 200 GHz | 0.18 | 0.15 | 0.21 | 0.17 | below 1 | extracted core, sp |
| Least K with Lbr at 0, 30 and 50 pH | 14.4 | | 8.4 | | 1.2 or more (project row) | extracted core, sp |
| Peaking above S21 at 10 GHz (dB) | 0.00 | 0.00 | 1.46 | 0.00 | 1.5 or less (project row) | extracted core, sp |
| Ringing 300 ps after an edge, Lbr 0 to 50 pH, over the first | | | 0.005 | | 0.1 or less (project row) | extracted core, kick |
| Gain of a 10 GHz tone at -25 dBm, whole circuit (dB) | 11.23 | 10.28 | 12.18 | 10.89 | 9 or more | extracted core, whole |
| Supply power, test mode off (mW) | 118.8 | | | | 170 or less | extracted core, whole |
| Largest sg13_lv terminal voltage through a test_en toggle (V) | 1.226 | 1.169 | 1.283 | 1.170 | 1.32 or less (project row) | extracted core, whole |
| Largest sg13_lv terminal voltage while the supplies ramp over 1 us, one after the other, in both orders (V) | 1.200 | 1.140 | 1.261 | 1.141 | 1.32 or less (project row) | extracted core, powerup |
| Largest HBT Vce at full swing, 20 and 2 GHz (V) | 1.510 | 1.507 | 1.518 | 1.508 | 1.5 or less (open) | extracted core, swing |
| Largest HBT Vce at full swing, fast process, 3.78 V, 85 C (V) | | | 1.509 | | 1.5 or less (open) | extracted core, swing |
| Least DC Vce of Q0, Q1 and Q2 (V) | 1.143 | 1.044 | 1.197 | 1.048 | 1.0 or more (project row) | extracted core, swing |
| Largest DC Vce of Q0 to Q2, fast process, 3.78 V, 85 C (V) | | | 1.285 | | 1.4 or less (project row) | extracted core, swing |
| Output 1 dB compression at 20 GHz (dBm) | 6.63 | 5.55 | 7.48 | 6.67 | 0 or more | model fitted at the corner, model |
| Output 1 dB compression at 20 GHz, transistors (dBm) | 6.63 | 5.55 | 7.48 | 6.67 | | extracted core, model (20 GHz ramp) |
| Output 1 dB compression at 20 GHz, transistors, swing bench's reference (dBm) | 6.89 | 5.81 | 7.71 | 6.74 | 3 or more (project row) | extracted core, swing |
| Model against transistors, S21 at 10 GHz (dB) | 0.006 | 0.001 | 0.008 | 0.000 | 0.5 or less | model and extracted core, model |
| Self-test code at 5 GHz, -35 dBm | 14 | 12 | 16 | 13 | | extracted core, selftest |
| S21 at 5 GHz, test_en low (dB) | 11.37 | 10.55 | 12.19 | 11.11 | | extracted core, selftest |
| 20 log(1 + S11) at 5 GHz (dB) | 0.00 | 0.17 | -0.27 | 0.28 | | extracted core, selftest |
| Code against S21 at 5 GHz (dB) | 0.12 | 0.30 | 0.06 | 0.36 | 1 or less | extracted core, selftest |
| S21 shift at 5 GHz, test_en high and mute low (dB) | 0.0001 | 0.0012 | 0.0006 | 0.0003 | 0.1 or less (project row) | extracted core, mute |
| Cell current overshoot after a 10% iref step (%) | 2.8 | 0.0 | 8.2 | 0.7 | 10 or less | extracted core, bias |
| Detector-ratio error, worst of 20 samples (dB) | 0.20 | | | | | schematic, detector |
| Residual comparator offset, worst of 20 samples (dB) | 0.49 | | | | | schematic, comparator |
| Sum of the two (dB) | 0.69 | | | | 1 or less | schematic, detector and comparator |
| Decision noise referred to gain, estimate (dB rms) | 0.27 | 0.40 | 0.19 | 0.19 | 0.1 or less (project row, open) | schematic, detnoise |
| Noise figure at 20 GHz (dB) | 5.60 | | | | 7 or less (stretch) | extracted core, noise |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | | 0, 0 | RTL with the model at each corner's parameters, logic |
| Controller: routing and electrical violations | 0 | | | | 0 | routed layout of kobra_ctrl, flow |
| Controller: worst setup and hold slack, slow and fast, 5% derate (ns) | 0.192, 0.056 | | | | 0 or more | routed layout of kobra_ctrl, flow |

The mismatch rows take 20 fixed seeds at typ. The model bench's 1 dB point is referred to the small-signal gain at -30 dBm, the swing bench's to its gain at -20 to -12 dBm, where the 20 GHz ramp is already 0.02 to 0.12 dB compressed, so the swing bench reads 0.1 to 0.3 dB higher.

## Plots

Plots are drawn by doc/figures.tcl (`make datasheet`) from the same CI run and from the records of `make model`.

![S21, S11 and S22 at the four corners, extracted core](figures/s_parameters.png)

![Rollett K at the four corners and with Lbr at 0, 30 and 50 pH at fast_cold, extracted core](figures/rollett_k.png)

![Output against input power at 20 GHz: the model at each corner and the transistor points of the model bench's 20 GHz drive, extracted core](figures/compression_20g.png)

![Noise figure from 5 to 70 GHz at typ, extracted core](figures/noise_figure.png)

![Self-test code against S21 at 5 GHz: the model's sweep at each corner and the selftest bench's transistor points](figures/code_gain.png)

![The drawn kobra_core, four gain cells](figures/kobra_core.png)

## Self-test

The tester drives rfin with a 5 GHz tone at -35 dBm and raises test_en. Two matched squaring detectors sense the tone at rfin and behind a 6 dB tap at rfout, a 5-bit rppd DAC scales the output detector's signal by 10^(-0.05 n) against a fixed replica tap on the input detector, and an autozeroed comparator decides each trial. The controller waits 32 cycles for the bias to settle, runs five trials of 12 cycles, MSB first, and shifts the code out on sdo with done high. A whole sequence takes 99 cycles (495 ns at 200 MHz) from the first clock edge that samples test_en high, and its start moves by one cycle with the phase of test_en.

Code n means that S21 at 5 GHz lies between 4 + 0.5 n and 4.5 + 0.5 n dB, so it reads as 4.25 + 0.5 n dB. Codes are graded up to about 14 dB of gain. Above that the output detector compresses and the codes read low, by up to 2.25 dB at 19.5 dB in the model, while staying monotonic up to the highest code the corner reaches.

The detectors measure the voltage at rfin, which is the incident wave times (1 + S11), so 20 log|1 + S11| at 5 GHz enters the code in full. It is the largest corner error and nothing on the chip corrects it.

| Error term | Plan's budget | Figure | Source, bench |
|---|---|---|---|
| Quantization | 0.25 dB | 0.25 dB, the code read at the middle of its step | by design |
| 20 log(1 + S11) at 5 GHz | 0.5 dB at the rppd corners | 0.00 (typ), 0.17 (slow_hot), -0.27 (fast_cold), 0.28 dB (slow_cold) | extracted core, selftest |
| Detector-ratio error, systematic | 0.1 dB | -0.03 dB at typ, -0.02 dB at slow_hot | schematic, detector bench without mismatch, run outside CI |
| Detector-ratio error, worst of 20 seeds | 0.3 dB | 0.20 dB | schematic, detector |
| Residual comparator offset, nominal | | 0.07 dB at typ, 0.12 dB at slow_hot | schematic, comparator bench without mismatch, run outside CI |
| Residual comparator offset, worst of 20 seeds | 0.3 dB | 0.49 dB | schematic, comparator |
| Detector-ratio error plus comparator offset, 20 seeds | 0.6 dB | 0.69 dB (limit 1 dB) | schematic, detector and comparator |
| Total at a corner, without mismatch | 0.9 dB | 0.12 (typ), 0.30 (slow_hot), 0.06 (fast_cold), 0.36 dB (slow_cold) | extracted core, selftest |
| Decision noise, one decision, rms | 0.1 dB | 0.19 to 0.40 dB, an estimate | schematic, detnoise |

The model's code sweep at each corner's fitted parameters (`make model-codes`) gives the transistors' code at each corner's S21, and its codes hold their 0.5 dB steps up to about 14 dB of gain at every corner. In the full sequence on transistors the edge of code 12 at slow_hot lies about 0.15 dB above the model's. About 0.08 dB of it is the preamp, whose output settles with a time constant of about 9 ns at slow_hot, so it keeps 1.7% of the previous trial's output at the autozero and is still recovering from the step at mute low when the strobe comes. The model leaves the comparator's offset at 0 and has no preamp settling.

## Lumped passives

The kit has no inductor model, so the lines, Le and the base-return inductances Lbr are L, R and C elements with a stated Q in kobra_lines, outside the drawn core. They are the only ideal passives of the IP, and a user must replace them with drawn or modelled inductors.

| Element | Value | Q |
|---|---|---|
| Input and output line sections | 90 pH a section, half sections at the ends, with 15 fF of shunt capacitance at each output tap | 6.6 at 10 GHz, 14 at 70 GHz, 25 at 200 GHz (skin effect as three R-L branches) |
| Le, between Q0 and Q1 and between Q1 and Q2 of each cell | 20 pH | 10 at 70 GHz |
| Lbr, base return of each cascode base capacitor | 40 pH, and stability is shown with it at 0, 30 and 50 pH | 10 at 70 GHz |

The 50 ohm terminations, Ct and every other resistor and capacitor are the kit's rppd, rsil and cap_cmim devices.

## Controller

kobra_ctrl is one clocked state machine with a two-flop synchroniser on test_en. Every output is a flip-flop, reset is asynchronous and puts every output at its idle level (mute low, both autozeros high, no DAC line on, sdo and done low). In the transistor benches the RTL runs through d_cosim, and its outputs drive kit buffers and inverters on vddl.

The kit's stock OpenROAD flow (`make flow`) takes it to a routed and filled layout, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on cells and nets (flow bench, routed layout of kobra_ctrl, CI run).

| Figure | Value |
|---|---|
| Cells, without fillers | 338 (58 flip-flops) |
| Cell area, utilisation | 5688 um2, 60% of a 100 by 100 um core |
| Routing, antenna, slew, capacitance and fanout violations | 0 |
| Setup slack, slow and fast corner | 0.192 ns (cmp to dac[1]), 0.883 ns |
| Hold slack, slow and fast corner | 0.228 ns, 0.056 ns (removal of rst_n) |

The ports are timed against the registers' mean clock arrival: rst_n and every output with 1.0 ns outside the block, cmp with 2.5 ns (the latch that strobe fires takes the first half of the cycle), and test_en only to the first synchroniser flop. rst_n has no reset synchroniser, so its release must meet the 1.0 ns budget.

## Not met and not run

Open rows, each listed in signoff/pending with its best figure:

- The largest HBT collector-to-emitter voltage at full swing is 1.507 to 1.518 V against the specification's 1.5 V, on Q2 of the first cell with the 20 GHz drive, and 1.509 V at fast process, 3.78 V and 85 C. The stack sum at full swing is 4.31 V, so even equal shares would leave each device at 1.46 V, and no shift of the DC shares that we tried leaves margin at every corner. The 3 ns runs read the peak before it settles.
- The decision noise of the self-test, an estimate from .noise, is 0.19 to 0.40 dB rms against the project's budget of 0.1 dB. It is the squarers' shot noise over the bandwidth that the 20 ns settling needs, at the tone that -35 dBm gives.

Listed outside the rows:

- With slow devices and fast passives (ss, 3.42 V, 85 C, bcs passives), a crossing that no locked corner holds, S21 at 10 GHz is 8.95 dB, 0.05 dB below the specification's 9 dB (sp bench at the corner crossings, extracted core). The rppd terminations are about 10% low there.
- The margins are thin where the corners pull the cell apart: the upper -3 dB frequency at slow_hot and the peaking at fast_cold are within about 0.1 GHz and 0.05 dB of their rows. With Lbr at 50 pH the peaking at fast_cold reaches 1.53 dB and the slow_hot bandwidth 69.96 GHz (sp bench, extracted core, outside the rows).
- The codes are graded to about 14 dB of gain. Above that they read low (R12 of the design review).
- The lines, Le and Lbr are lumped models with a stated Q, not drawn.
- rst_n has no reset synchroniser in the controller.
- Supply ramps of 10 ns or less, with both supplies ramping together, take the input detector's thin-oxide devices above the power-up row's 1.32 V; the powerup bench runs only the ramps that its row names.

Not run:

- The bias, mute, detector and comparator benches at the corner crossings since the gain cell, the detector bias and the core's wiring last changed.
- A 20 GHz swing run long enough for the collector peaks to settle, at every corner.
- The self-test at tones other than 5 GHz since the KLU solver, the synchroniser and the selftest bench's xmu of 0.48 came in.
- Mismatch beyond the 20 fixed seeds of the detector and comparator benches, and mismatch in the amplifier.
- The noise figure on the schematic core, which the specification's stretch row names. The noise bench simulates the extracted core.
- The controller's routed layout through the kit's KLayout DRC and LVS decks, and a simulation of its routed netlist.
- The model against the transistors beyond S21 at 10 GHz, the 1 dB point at 20 GHz and the self-test code at each corner's own S21: its compression at 1, 10 and 40 GHz and its codes away from the corner's S21 are the model's alone.
