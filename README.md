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

RESULTS_TABLE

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
