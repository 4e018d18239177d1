KOBRA is a broadband gain block for the receive path of an optical link, built as hard IP in IHP SG13G2. It is a single-ended travelling-wave distributed amplifier: four Gm-boosted triple-cascode npn13G2 cells sit between two lumped 50 ohm synthetic lines and give 9 dB or more of gain to 70 GHz. A production self-test grades the amplifier's own gain from a 5 GHz tone and shifts out a 5-bit code, because a production tester cannot reach millimetre-wave frequencies.

## Block diagram

```
          input tap --> kobra_det (in) --> replica r0 ----------------+
          |                                                           |
 rfin -- Lin/2 --+-- Lin --+-- Lin --+-- Lin --+-- Lin/2 -- 50 ohm    |
                 |         |         |         |                      |
               cell 1    cell 2    cell 3    cell 4    kobra_core     |
                 |         |         |         |                      |
 vcc-Ct-50 ohm --+-- Lout -+-- Lout -+-- Lout -+-- Lout/2 --+-- rfout |
                                                            |         |
          6 dB output tap --> kobra_det (out) --> kobra_dac |         |
                                                   |                  |
                              kobra_preamp <-------+------------------+
                                   |
                              kobra_latch --> kobra_ctrl --> sdo, done

 kobra_bias: iref mirror, cascode divider, detector and comparator bias
```

## Results at typical

The amplifier rows below come from the drawn and extracted kobra_core (Magic, capacitance only) between the lumped lines, with every other block as its schematic (xschem leaf cells and SPICE levels), at the typical corner. They come from one run of `.ci/run` on a clean clone of this tree, whose `signoff run signoff/kobra.toml` simulates every bench at the four corners and the mismatch samples. The View column says whether the row's circuit includes the extracted core. The real-number model and the controller's flow are not built, so the model rows and the flow rows are open.

| Figure | Typical | Limit | Bench | View |
|---|---|---|---|---|
| S21 at 10 GHz | 11.30 dB | 9 dB or more | sp | extracted core |
| Upper -3 dB frequency | 98.6 GHz | 70 GHz or more | sp | extracted core |
| Lower -3 dB frequency, bench bias tees | 0.10 GHz or less | 1 GHz or less | sp | extracted core |
| Largest S11, 1 to 60 GHz | -16.4 dB | -8 dB or less | sp | extracted core |
| Largest S22, 1 to 60 GHz | -15.6 dB | -8 dB or less | sp | extracted core |
| Least Rollett K, 0.1 to 200 GHz, Lbr at 0 to 50 pH | 15.0 | above 1 (project row 1.2) | sp | extracted core |
| Largest delta, 0.1 to 200 GHz | 0.16 | below 1 | sp | extracted core |
| Gain of a 10 GHz tone, whole circuit | 11.25 dB | 9 dB or more | whole | extracted core |
| Supply power, test mode off | 118.8 mW | 170 mW or less | whole | extracted core |
| Largest sg13_lv terminal voltage, test_en toggle | 1.23 V | 1.32 V or less (project row) | whole | extracted core |
| Largest sg13_lv terminal voltage, supply ramps | 1.20 V | 1.32 V or less (project row) | powerup | extracted core |
| Self-test code at 5 GHz, -35 dBm | 14, read as 11.25 dB | | selftest | extracted core |
| S21 at 5 GHz, test_en low | 11.38 dB | | selftest | extracted core |
| Code against S21 at 5 GHz | 0.13 dB | 1 dB or less | selftest | extracted core |
| 20 log(1 + S11) at 5 GHz | 0.00 dB | | selftest | extracted core |
| S21 shift at 5 GHz, test_en high with mute low | 0.0001 dB | 0.1 dB or less (project row) | mute | extracted core |
| Detector-ratio error, worst of 20 samples | 0.20 dB | 1 dB or less | detector | extracted core as the bias load |
| Residual comparator offset, worst of 20 samples | 0.49 dB (3.70 mV per dB at the preamp) | 1 dB or less | comparator | schematic |
| Sum of the two, worst samples | 0.69 dB | 1 dB or less | detector, comparator | schematic |
| Decision noise referred to gain, estimate from .noise | 0.27 dB rms | 0.1 dB or less (project row, open) | detnoise | schematic |
| Largest HBT Vce at 1 dB compression, 20 and 2 GHz | 1.507 V (open) | 1.5 V or less | swing | extracted core |
| Output 1 dB compression at 20 GHz, transistors | 6.9 dBm | 0 dBm or more (model row), 3 dBm (project row) | swing | extracted core |
| Ringing 300 ps after an edge, Lbr 0 to 50 pH, fast_cold | 0.005 of the first | 0.1 or less (project row) | kick | extracted core |
| Cell current overshoot, 10% iref step | 2.8% | 10% or less | bias | extracted core |
| Noise figure at 20 GHz (stretch) | 5.6 dB | 7 dB or less | noise | extracted core |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic | RTL |

`signoff/core.toml` signs off the drawn core alone: zero DRC errors in the kit's deck, an LVS match, and S21 at 10 GHz of the core between the lumped lines at typ, slow_hot and fast_cold (SIGNOFF PASS).

At the other three corners (same run) every row above holds except these, which `signoff/pending` lists with their causes:

- The largest Vce, 1.504 to 1.516 V, on Q2 of the first cell at 20 GHz, and 1.506 V at fast process, 3.78 V and 85 C. The stack sum leaves no shift of the DC shares with margin in every case.
- The decision noise, 0.19 to 0.40 dB rms, an estimate.

S21 at 10 GHz spans 10.36 dB (slow_hot) to 12.24 dB (fast_cold). The upper -3 dB frequency is 70.2 GHz at slow_hot, 86.7 GHz at slow_cold and 128.0 GHz at fast_cold, where S21 peaks 1.33 dB above its 10 GHz value. The self-test code stays within 0.37 dB of S21 at every corner, worst at slow_cold (0.37 dB) and slow_hot (0.31 dB). A CI run took 132 CPU minutes and 21 minutes on 8 cores. Its longest bench is selftest, about 8 CPU minutes a corner (480 to 520 s of analysis).

## Running it

On a fresh machine with the tools below, from the repository root:

```
make typ     # S-parameters from 0.1 to 200 GHz and one self-test sequence, typical corner
make test    # builds from source and runs the measurement and script tests
```

Other targets:

| Target | What it runs |
|---|---|
| `make corners` | sp and selftest at typ, slow_hot, fast_cold and slow_cold |
| `make mc` | detector and comparator benches, 20 fixed-seed mismatch samples at typ |
| `make selftest TONE=5G LEVEL=-35` | one self-test at typ, printing the code next to S21 at the tone; TONE from 1 to 20 GHz, LEVEL from -50 to -20 dBm |
| `make signoff` | the whole sign-off, as CI runs it |
| `make build` | xschem netlists, the controller's Icarus image, the drawn core and the device lists of the benches |
| `make core` | draws kobra_core in Magic from layout/kobra_core.tcl, with the kit's npn13G2 PCells, into build/layout/ |
| `make pex` | extracts the drawn core and prints its S-parameter figures at typ next to the schematic core's |
| `make crossings` | sp, bias, mute, detector and comparator once at the corner crossings of bench/crossings.toml, outside CI |
| `make model` | the model bench at the four corners, which fits the real-number model to the block runs, copies each corner's parameters into model/fit/, and writes the model's long records (compression at 1, 10, 20 and 40 GHz) into build/model/ |
| `make model-codes` | the code against S21 from 4 to 19.5 dB through the whole model at each corner, into build/model/ |
| `make logic` | the logic bench: the controller with the self-test model at each corner's parameters, and the reset test |
| `make flow` | the kit's stock OpenROAD flow for kobra_ctrl, into build/flow/ |
| `make datasheet` | the datasheet's plots in doc/figures/, from the last `make signoff` run and the records of `make model` and `make model-codes` |

`.ci/run` installs what Debian supplies, builds, runs `make test`, then `signoff run` on signoff/core.toml and signoff/kobra.toml and prints `signoff/pending`.

## Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under `$FLOW_HOME` (for the controller's flow), Tcl 8.6 with tcllib, GNU make, a Python with the klayout module as `$PYTHON_EXE` (for the kit's npn13G2 PCell and the picture of the core), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `make datasheet` also needs gnuplot with its cairo terminals (Debian's gnuplot-nox). signoff judges every row of the specification over the corners and mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `signoff/pending` holds with the best figure of each open row.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: kobra_cell, kobra_bias, kobra_tap, kobra_det, kobra_dac (written by kobra_dac.tcl), kobra_preamp, kobra_latch |
| spice/ | kobra_lines (lumped lines, Le and Lbr), kobra_core (the LVS schematic of the drawn core), kobra_ctrl (co-simulation view), kobra_top |
| layout/ | kobra_core.tcl, the Magic script that draws the core, and kit_gds.py, which writes the kit's npn13G2 PCells and adds EXTBlock to Magic's rppd |
| rtl/ | kobra_ctrl.sv and its d_cosim wrapper |
| model/ | the real-number model (kobra_amp, kobra_selftest, kobra_model), its fit, and the fitted parameters of each corner (model/fit/, written by `make model`) |
| flow/ | the OpenROAD flow configuration, constraints and driver script of kobra_ctrl |
| bench/ | ngspice decks and the Tcl measurement scripts |
| signoff/ | the locked limits, the configurations of the whole circuit (kobra.toml) and of the drawn core (core.toml), and the pending list |
| tests/ | tests of the scripts (`*.test`), their inputs (cases/), logic benches (logic/) and planted faults (faults/) |
| doc/ | datasheet with its plots and their generator, design review, corner crossings, design notes |
