# Comparator offset at the new sensitivity

With the detector chain at 3.70 mV per dB at typ, the comparator bench drives each pair with 16.1 mV at balance and refers the trip point to that sensitivity. Over 20 samples at typ the residual offset is 0.49 dB worst (trip points from -0.26 to +1.82 mV, sigma 0.54 mV), against the 0.3 dB budgeted (comparator bench, typ, 20 samples, schematic). Without mismatch the trip point is 0.09 mV, within one search step, but over the samples it averages +0.52 mV, so part of the spread does not average out.

We tried the pair degeneration both ways, on the same 20 samples.

- 3.5 kohm in place of 2 kohm: preamp gain 3.1, worst 0.54 dB, sigma 0.60 mV. The latch offset then counts for more.
- 1 kohm: preamp gain 4.4, worst 0.45 dB, sigma 0.49 mV. The pairs are then less linear against the 40 mV muted offsets that the bench applies, and at the other corners their operating points were not checked, so we kept 2 kohm.

Neither closes the budget. The mean shift under mismatch points at the kick that the latch sends back through the OOS capacitors, whose conversion depends on the 0.3 V stored on them, which we have not yet taken apart.
