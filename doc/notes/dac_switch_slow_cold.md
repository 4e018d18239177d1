# DAC switches at slow_cold

The first DAC used 1 um switches. Their gates swing to vddl and their channels sit at the gain stages' output common mode, so at slow_cold (1.14 V, -20 C, ss) they have only about 0.55 V of gate drive against a threshold near 0.5 V. One switch measured 200 kohm there (11 kohm at typical). Behind the preamp's 0.12 pF input the DAC outputs then moved by a few percent over a 20 ns decision (detector bench, slow_cold, schematic).

The switches then became 6 um in two fingers, and the gain stages' loads set their output common mode just under vddl/2 to give the switches more drive. At slow_cold the tone-on step at pa and pb still settled with a time constant near 8 ns. With the detector bench run on to 80 ns after the trial start, the step at pa was 8.0% short of its final value at the strobe (slow_cold, schematic, before the changes below), although both paths lagged alike and the ratio error stayed at 0.04 dB.

The cause was the common mode, not the string. It sat at 0.59 to 0.60 V at slow_cold, the highest of the four corners, and a 6u switch with 1 mV across it measured 13 kohm at 0.59 V and 18 kohm at 0.60 V there, against 1.8 kohm at 0.50 V (scratch deck, slow_cold, one switch). The common mode is highest at slow_cold because the gain stage's PMOS loads M5 and M6 and the replica source M7 sit at different drain voltages, and the current difference flows into the resistive loads.

- We halved the gain stage's resistive loads (18.1 and 16.0 kohm, ratio 0.47 of vddl), so the current difference moves the common mode half as far. The preamp input common mode is now 0.549 V at typ, 0.521 V at slow_hot, 0.574 V at fast_cold and 0.523 V at slow_cold (detector bench, schematic), and 0.527 to 0.561 V over 20 mismatch samples at typ.
- We halved the string to 20 kohm, so the replica tap, the slowest, sees about 4 kohm, and widened the switches to 12u in four fingers, 1.2 kohm at slow_cold and 0.52 V.
- The lower loads cost gain stage gain, which the larger squarer signal and a 100 ohm degeneration resistor in place of 400 ohm win back.

The tone-on step at the preamp inputs is now short of its final value at the strobe by 0.074% at slow_cold, 0.084% at fast_cold, 0.10% at slow_hot and 0.12% at typ (settling_pct, detector bench, schematic), and by 0.04 to 0.40% over 20 mismatch samples at typ. The DAC is no longer the slow part. What remains is a slow tail of about 0.2% of the step that starts at the squarer output and decays over some 20 ns. It did not move when we made the base bias decoupling ten times larger (scratch deck, typ), so it is not the bias nodes, and it varies from sample to sample. We have not found its source yet. At typ, and in most mismatch samples, it misses the 0.1% budget. Both detectors lag alike, so the ratio error does not show it.
