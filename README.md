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

The amplifier rows below come from the drawn and extracted kobra_core (Magic, capacitance only) between the lumped lines, with every other block as its schematic (xschem leaf cells and SPICE levels), at the typical corner. They were made by `signoff sim signoff/kobra.toml BENCH --corner typ` on this tree, and the same runs are part of the sign-off that CI makes (`signoff run signoff/kobra.toml`). The View column says whether the row's circuit includes the extracted core. The real-number model and the controller's flow are not built, so the model rows and the flow rows are open.

| Figure | Typical | Limit | Bench | View |
|---|---|---|---|---|
@ROWS@

`signoff/core.toml` signs off the drawn core alone: zero DRC errors in the kit's deck, an LVS match, and S21 at 10 GHz of the core between the lumped lines at typ, slow_hot and fast_cold (SIGNOFF PASS).

@CORNERS@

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
| `make crossings` | sp, bias, mute and detector once at the corner crossings of bench/crossings.toml, outside CI (doc/crossings.md) |

`.ci/run` installs what Debian supplies, builds, runs `make test`, then `signoff run` on signoff/core.toml and signoff/kobra.toml and prints `signoff/pending`.

## Tools

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog 13, Magic, Tcl 8.6 with tcllib, GNU make, a Python with the klayout module as `$PYTHON_EXE` (for the kit's npn13G2 PCell), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. signoff judges every row of the specification over the corners and mismatch samples. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which `signoff/pending` holds with the best figure of each open row.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: kobra_cell, kobra_bias, kobra_tap, kobra_det, kobra_dac (written by kobra_dac.tcl), kobra_preamp, kobra_latch |
| spice/ | kobra_lines (lumped lines, Le and Lbr), kobra_core (the LVS schematic of the drawn core), kobra_ctrl (co-simulation view), kobra_top |
| layout/ | kobra_core.tcl, the Magic script that draws the core, and kit_gds.py, which writes the kit's npn13G2 PCells and adds EXTBlock to Magic's rppd |
| rtl/ | kobra_ctrl.sv and its d_cosim wrapper |
| bench/ | ngspice decks and the Tcl measurement scripts |
| signoff/ | the locked limits, the configurations of the whole circuit (kobra.toml) and of the drawn core (core.toml), and the pending list |
| tests/ | tests of the scripts (`*.test`), their inputs (cases/), logic benches (logic/) and planted faults (faults/) |
| doc/ | design review, corner crossings, design notes |
