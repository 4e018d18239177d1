# Swing bench stalling past compression

With the stacked cell, the stepped 20 GHz drive of the swing bench (17 steps from -24 to 8 dBm, 0.6 ns each, 20 ps between steps) stopped with "Timestep too small" at the step to 2 dBm, naming Q1 of cell 4 (swing bench, typ, schematic). Q1 was saturated there at 0.35 V, and its base rose by 0.4 V on each cycle as Q0 cut off. With 80 ps between steps the run went on to 1 dBm and then stopped on the replica QREF in the bias block. At fast_cold it stopped on QS1 or QREF at -1 dBm whatever the step shape, although the bias nodes had not moved by 10 mV up to that point. A run stopped on a timestep of about 1e-24 s in every case.

The stall comes from the HBT model far past compression, where the cells saturate on one half cycle and cut off on the other. The 1 dB point lies at -3.7 to -3.0 dBm of drive at every corner, so the bench does not need to go further.

- The drive now rises smoothly by 1 dB every 0.3 ns from -22 dBm, with no breakpoints, and the gain at a level is read over the 8 periods centred where the drive passes it. Levels run from -20 to -2 dBm in steps of 0.5 dB near compression. A cell that compresses above -2 dBm fails the bench with a message, and does not pass.
- The operating-point run takes a 10 ps step, because a 1 ps step stalled at 4 ps into the run at fast_cold, 85 C.
- The clock is held low in the ramped run, where test_en is low.

The bench now runs at 2 GHz as well as at 20 GHz, both with test_en low and high, and costs about 5 CPU minutes a corner (swing bench, typ and fast_cold, schematic).

## Stall at a run's last time point

After the core's DC path was drawn within the kit's current-density limits, the 2 GHz run with test_en high stopped with "Timestep too small" on its 5 ps limit, at its last time point (4 ns) at typ on QA1 of the input detector, and at 1 ns at slow_hot on the bias generator's QK3 (swing bench in CI, extracted core). Run by hand at typ, the same deck went through on 4 ps and on 6 ps and with its stop moved to 4.01 ns, and vce_max moved by 0.1 mV or less (1.4431 V). The stall is the step control's, not the circuit's. Every full-swing run now goes again on a shorter limit when it stalls (2.25 ps at 20 GHz, 5 and 4 ps at 2 GHz), through the same retry that the selftest bench uses, and the next CI run gave every corner a value. That run still stalled on 5 ps at typ and slow_hot and spent a wasted 2 GHz run at each. The 2 GHz runs now start on 6 ps, 83 points a period. All ten 2 GHz runs of the CI run's decks went through on 6 ps, and each largest Vce moved by 0.3 mV or less (1.4430 against 1.4431 V at typ with test_en high, run by hand). The 20 GHz runs set vce_max, and they keep their 2.5 ps.
