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

Every figure below comes from the schematic (xschem leaf cells and SPICE levels with estimated wire loads), at the typical corner, from the sign-off run that CI makes (`signoff run signoff/kobra.toml`, 24 minutes on 8 cores, 133 CPU minutes). The bench that made it is named in each row. Nothing is drawn or extracted yet, and the real-number model and the controller's flow are not built, so the model rows and the flow rows are open.

| Figure | Typical | Limit | Bench |
|---|---|---|---|
| S21 at 10 GHz | 10.9 dB | 9 dB or more | sp |
| Upper -3 dB frequency | 84.7 GHz | 70 GHz or more | sp |
| Lower -3 dB frequency, bench bias tees | 0.10 GHz | 1 GHz or less | sp |
| Largest S11, 1 to 60 GHz | -15.8 dB | -8 dB or less | sp |
| Largest S22, 1 to 60 GHz | -11.1 dB | -8 dB or less | sp |
| Least Rollett K, 0.1 to 200 GHz | 2.45 | above 1 | sp |
| Largest delta, 0.1 to 200 GHz | 0.22 | below 1 | sp |
| Gain of a 10 GHz tone, whole circuit | 11.0 dB | 9 dB or more | whole |
| Supply power, test mode off | 123 mW | 170 mW or less | whole |
| Largest sg13_lv terminal voltage, test_en toggle | 1.24 V | 1.32 V or less | whole |
| Largest sg13_lv terminal voltage, supply ramps | 1.20 V | 1.32 V or less | powerup |
| Self-test code at 5 GHz, -35 dBm | 14, read as 11.25 dB | | selftest |
| S21 at 5 GHz, test_en low | 10.94 dB | | selftest |
| Code against S21 at 5 GHz | 0.31 dB | 1 dB or less | selftest |
| 20 log(1 + S11) at 5 GHz | -0.55 dB | | selftest |
| Detector-ratio error, worst of 20 samples | 0.57 dB | 1 dB or less | detector |
| Residual comparator offset, worst of 20 samples | 0.69 dB (2.5 mV per dB at the preamp) | 1 dB or less | comparator |
| Largest HBT Vce at 1 dB compression, 20 GHz | 1.81 V (open) | 1.5 V or less | swing |
| Output 1 dB compression at 20 GHz, transistors | 8.7 dBm | 0 dBm or more (model row) | swing |
| Cell current overshoot, 10% iref step | 2.7% | 10% or less | bias |
| Noise figure at 20 GHz (stretch) | 6.0 dB | 7 dB or less | noise |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic |

At the other three corners every row above holds except the upper -3 dB frequency at slow_hot (59.9 GHz), the largest Vce (1.78 to 1.92 V) and the power-up voltage at slow_cold (1.326 V). `signoff/pending` lists these with their causes. The self-test code stays within 0.88 dB of S21 at every corner (worst at fast_cold, where 20 log(1 + S11) is -0.87 dB).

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
| `make build` | xschem netlists, the controller's Icarus image and the device lists of the benches |

`.ci/run` installs what Debian supplies, builds, runs `make test`, then `signoff run signoff/kobra.toml` and prints `signoff/pending`.

## Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Tcl 8.6 with tcllib, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. signoff judges every row of the specification over the corners and mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `signoff/pending` holds with the best figure of each open row.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: kobra_cell, kobra_bias, kobra_tap, kobra_det, kobra_dac (written by kobra_dac.tcl), kobra_preamp, kobra_latch |
| spice/ | kobra_lines (lumped lines, Le and Lbr), kobra_core, kobra_ctrl (co-simulation view), kobra_top |
| rtl/ | kobra_ctrl.sv and its d_cosim wrapper |
| bench/ | ngspice decks and the Tcl measurement scripts |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | tests of the scripts (`*.test`), their inputs (cases/), logic benches (logic/) and planted faults (faults/) |
| doc/ | design review, design notes |
