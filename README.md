KOBRA is a broadband gain block for the receive path of an optical link, built as hard IP in IHP SG13G2. It is a single-ended travelling-wave distributed amplifier: four Gm-boosted triple-cascode npn13G2 cells sit between two lumped 50 ohm synthetic lines and give 9 dB or more of gain at 10 GHz, with an upper -3 dB frequency, referred to that gain, of 70 GHz or more. A production self-test grades the amplifier's own gain from a 5 GHz tone and shifts out a 5-bit code, because a production tester cannot reach millimetre-wave frequencies.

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

## Results

The datasheet (doc/datasheet.md) gives every figure at the four corners, with its source and its run, the self-test's error budget, the plots, and what was not run. Its figures come from one run of `.ci/run` on a clean clone of this tree. In that run:

- S21 at 10 GHz is 10.34 dB (slow_hot) to 12.22 dB (fast_cold), and the upper -3 dB frequency 70.1 GHz at slow_hot, 86.3 at slow_cold, 98.1 at typ and 127.5 at fast_cold, where S21 peaks 1.46 dB above its 10 GHz value. S11 and S22 stay at -13.4 dB or less from 1 to 60 GHz, and K at 8.4 or more with Lbr from 0 to 50 pH (extracted core).
- The supply power with test mode off is 118.8 mW at typ (extracted core).
- The self-test code lies within 0.12 dB of S21 at 5 GHz at typ, 0.30 at slow_hot, 0.06 at fast_cold and 0.36 at slow_cold (extracted core), and the model gives the same codes. The detector-ratio error and residual comparator offset add to 0.69 dB over 20 mismatch samples (schematic).
- The real-number model, fitted at each corner to the extracted core's runs, gives an output 1 dB compression point at 20 GHz of 5.55 dBm or more, and its S21 at 10 GHz lies within 0.008 dB of the transistors'.
- The controller routes with no violation, with 0.192 ns of setup and 0.056 ns of hold slack over the slow and fast corners with a 5% derate.

`signoff/core.toml` signs off the drawn core alone: zero DRC errors in the kit's deck, an LVS match, and S21 at 10 GHz of the core between the lumped lines at typ, slow_hot and fast_cold (SIGNOFF PASS). `signoff/kobra.toml` ends SIGNOFF OPEN, and `signoff/pending` lists what fails, with its best figure:

- The largest HBT Vce at full swing, 1.507 to 1.518 V against 1.5 V, on Q2 of the first cell with the 20 GHz drive, and 1.509 V at fast process, 3.78 V and 85 C.
- The decision noise of the self-test, 0.19 to 0.40 dB rms against the project's 0.1 dB, an estimate from .noise.

The last CI run took 136 CPU minutes and 20 minutes of wall time on 8 cores. Its longest bench is selftest, about 9 CPU minutes a corner, and the OpenROAD flow of the controller takes about 2.5 CPU minutes.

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
| `make model` | the model bench at the four corners, which fits the real-number model to the block runs, copies each corner's parameters into model/fit/, and writes the model's long records (compression at 1, 10, 20 and 40 GHz, and the code against S21) into build/model/ |
| `make model-codes` | the code against S21 from 4 to 19.5 dB through the whole model at each corner, into build/model/ |
| `make logic` | the logic bench: the controller with the self-test model at each corner's parameters, and the reset test |
| `make flow` | the kit's stock OpenROAD flow for kobra_ctrl, into build/flow/ |
| `make datasheet` | the datasheet's plots in doc/figures/, from the last `make signoff` run and the records of `make model` |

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
