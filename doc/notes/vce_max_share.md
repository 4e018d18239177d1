# Largest Vce of the gain cells at full swing

The row asks 1.5 V or less for every HBT. Q2 of cell 1 reaches 1.516 V at fast_cold with the 20 GHz drive (swing bench, extracted core), and Q0 1.477 V at fast process, 3.78 V and 85 C. The stack sum is 4.30 to 4.31 V at both, the plan's budget of 4.3 V.

## Where the stack stands

We wrote out the waveforms of cell 1 at fast_cold, 20 GHz, test_en low, at the drive of the CI run (a copy of the swing bench's deck, extracted core):

| Device | Mean Vce | Peak Vce | Peak less mean |
|---|---|---|---|
| Q0 | 1.258 V | 1.440 V | 0.182 V |
| Q1 | 1.193 V | 1.431 V | 0.238 V |
| Q2 | 1.269 V | 1.516 V | 0.247 V |

The means add up to the output's mean less the emitter's, which the supply fixes. If the peaks were equal they would be 1.462 V. The Q2 base carries 0.42 of the output's swing rather than half, and its Vbe moves by 0.25 V peak to peak as the cell runs into cut-off at the 1 dB point.

## Attempts

- Cd2 smaller, so the Q2 base follows the output further at 20 GHz. With 2.6, 2.2 and 1.8 um sides Q2 reached 1.516, 1.510 and 1.509 V, while Q1 rose from 1.431 to 1.449 and 1.464 V (same deck). At 1.8 um the upper -3 dB frequency fell from 66.8 to 63.1 GHz at slow_hot (sp bench, slow_hot, extracted netlist edited).
- Moving DC from Q2 to Q0 and Q1 through R1, R2 and R3. Q0 already reaches 1.477 V at 3.78 V and 85 C with the 20 GHz drive, and Q1 1.467 V there with the 2 GHz drive (swing bench). The largest shift that keeps all three below 1.49 V in the three cases is 10 mV onto Q0, 20 mV onto Q1 and 30 mV off Q2, which leaves about 3 mV of margin on each, within the spread of the corners, so we did not build it.
- Ce from 4 to 16 um sides, for bandwidth, left Q2 at 1.518 V (same deck).

## What would close it

The sum has to come down, and the swing at the 1 dB point is set by the cell's current. We estimate that 5% less current takes some 30 mV off the sum and, with the DC shift above, would leave 10 to 15 mV of margin at the cost of about 0.25 dB of gain, which slow_hot cannot spare against its 10 dB budget. The row stays open at 1.516 V.

## Length of the 20 GHz run

The swing bench's 20 GHz runs end at 3 ns, before the peaks settle. In an 8 ns copy of the deck, Q2 of cell 1 reached 1.5159 V by 3 ns and 1.5192 V by 8 ns, still rising by about 0.3 mV a nanosecond, while Q0 fell from 1.443 to 1.416 V (swing bench deck, fast_cold, test_en low, extracted core). The string nodes behind Cd1 and Cby settle over several nanoseconds. The bench's 20 GHz figures therefore read a few millivolts low; a run long enough to settle would cost more than the whole swing bench does now.
