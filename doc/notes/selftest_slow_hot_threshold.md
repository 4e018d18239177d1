# Self-test code-12 threshold at slow_hot

At slow_hot the selftest bench gave code 11 at an S21 of 10.55 dB (code error 0.80 dB), because the trial of code 12 was rejected. The model puts the edge of code 12 at 10.245 dB and gives code 12 at that S21. Before the core's current-density wiring the bench gave code 12 at 10.56 dB (selftest bench in CI, extracted core). The transistors' edge therefore sat near 10.55 dB, about 0.3 dB above the model's, while the block benches at slow_hot account for about 0.1 dB of it (comparator bench trip 0.29 mV or 0.12 dB, detector bench ratio error -0.02 dB, both nominal on the schematic).

We found three parts. Most of it, about 0.19 dB, is the selftest bench's own numerical damping of the 5 GHz tone, which the S21 from the .sp analysis does not see. About 0.08 dB is the comparator in the sequence, where the preamp has not settled. The last 0.05 to 0.06 dB lies between the detector chain and the model's law and was not taken apart. All figures are from the extracted core with the self-test blocks from the schematic.

## Where the decision lies

We ran the bench's sequence deck at slow_hot with the preamp inputs, the gain-stage outputs, the preamp outputs, the latch inputs and the ports saved (scratch copies of the bench's deck, same header and step). Each figure below is the mean over the last 0.2 ns before the az_cmp fall and before the strobe of trial 3, the trial of code 12. Tone amplitudes are fundamentals fitted over the last 10 ns before the strobe.

| Trial 3, code 12 | -35 dBm, xmu 0.4 | -33 dBm, xmu 0.4 | -35 dBm, xmu 0.48 |
|---|---|---|---|
| V(rfout) over the incident wave, the transient's S21 | 10.334 dB | 10.334 dB | 10.503 dB |
| V(rfin) over the incident wave | 0.144 dB | 0.144 dB | 0.166 dB |
| Input gain-stage step, muted to tone on | 17.01 mV | 26.93 mV | 18.34 mV |
| Output gain-stage step | 43.44 mV | 68.65 mV | 48.37 mV |
| Replica and DAC ratios of those steps | 0.6314, 0.2509 | 0.6312, 0.2510 | 0.6314, 0.2509 |
| Preamp input at the strobe less at the az_cmp fall | +0.159 mV | +0.231 mV | +0.555 mV |
| the same in gain, at 2.32 mV per dB | +0.069 dB | +0.100 dB | +0.239 dB |
| Chain margin, 10 log of the two scaled steps | +0.064 dB | +0.059 dB | +0.203 dB |
| Preamp output at the az_cmp fall and at the strobe | 0.417, 0.392 mV | 0.650, 0.745 mV | 0.501, 1.924 mV |
| Latch input at the strobe | -0.034 mV | +0.063 mV | +1.212 mV |
| Decision, code read on sdo | 0, code 11 | 1, code 12 | 1, code 12 |

The DAC and the replica scale the gain-stage steps within 0.12% of 10^(-0.05 n). The muted leaks are 0.182 at the input tap and 0.194 at the output tap, against the model's 0.177 and 0.195, which moves the balance by about 0.01 dB. The gain stages' muted offsets are under 0.2 mV in the sequence.

At -35 dBm the detector chain put the tone 0.064 dB above its balance for code 12, so its balance lay at 10.49 dB of the bench's S21. The comparator then needed between +0.16 and +0.23 mV at the preamp input to turn high, about +0.08 dB, which puts the decision itself near 10.56 dB.

## Damping of the tone by the bench's integration

The bench runs trapezoidal integration with xmu of 0.4 on a 20 ps step, ten points a period of the tone. We ran 14 ns of the bench's fixture with test_en low and read the fundamentals over the last 4 ns. At slow_hot the rule took 0.216 dB off V(rfout) and 0.030 dB off V(rfin), so the gain that the detectors see read 0.186 dB low. The sequence deck gave the same figures, with the taps live and mute low. Gear on 1 ps and plain trapezoidal integration on 20 ps both agree with the .sp analysis.

| Integration, 14 ns run at slow_hot | S21 from V(rfout) | against the .sp S21 of 10.550 dB | V(rfout) over V(rfin), against the .sp |
|---|---|---|---|
| trap, xmu 0.4, 20 ps (the bench) | 10.334 dB | -0.216 dB | -0.186 dB |
| trap, xmu 0.45, 20 ps | 10.439 dB | -0.111 dB | -0.094 dB |
| trap, xmu 0.48, 20 ps | 10.502 dB | -0.048 dB | -0.040 dB |
| trap, xmu 0.5, 20 ps | 10.545 dB | -0.005 dB | -0.002 dB |
| trap, xmu 0.4, 5 ps | 10.498 dB | -0.052 dB | -0.045 dB |
| gear, 1 ps | 10.549 dB | -0.001 dB | 0.000 dB |

The same 14 ns runs at the other corners, with each corner's models, temperature and supplies, read the gain low by a similar amount on the bench's setting.

| Corner | .sp S21 | S21 and ratio, xmu 0.4 on 20 ps | S21 and ratio, xmu 0.5 on 20 ps |
|---|---|---|---|
| typ | 11.365 dB | -0.173 dB, -0.158 dB | -0.001 dB, -0.003 dB |
| fast_cold | 12.193 dB | -0.139 dB, -0.140 dB | +0.001 dB, -0.005 dB |
| slow_cold | 11.107 dB | -0.191 dB, -0.164 dB | -0.003 dB, -0.002 dB |

The damping builds up along the lines, section by section. The detector bench and the model's detector fit drive the taps from sources at the ports, with no lines in the path and a step of 12.5 ps or less, and the model's tap ratios come from an .ac run, so neither carries it. The error is a property of the bench, not of the chip, and it moves every transistor code edge up by 0.14 to 0.19 dB against the model and against the S21 that the code is graded on.

Plain trapezoidal integration is not open. On 20 ps it stalled in the whole sequence at 76 ns, naming Q1 of cell 3, and in the 14 ns fixture run on 2 ps it stalled at 0.42 ns in the bias generator. With xmu at 0.48 the damping leaves 0.048 dB at slow_hot, and the whole sequence ran through without a stall and gave code 12 (last column of the first table).

## Comparator settling in the sequence

The preamp output settles with a time constant of about 9 ns at slow_hot, from 0.728 mV to 0.419 mV in the 5 ns before the az_cmp fall of trial 3 with its inputs still. Two things follow in the sequence that the comparator bench does not have.

- At the az_cmp fall the preamp output still holds 1.7% of the previous trial's tone-on output, which decays after the OOS capacitors have stored it. Before trial 3, which follows code 8 at +24 mV, that was +0.42 mV at the output, counted against a decision to turn high. After code 16 at -15 mV it was -0.33 mV.
- When mute falls the input detector's path steps about 2.5 ns ahead of the output's, and the preamp input dips to -3.5 mV. The output follows to -6.5 mV and is still rising by about 0.27 mV in the last 2.5 ns before the strobe.

Together they left the latch input about 0.6 mV below the settled output in trial 3, about 0.17 mV at the preamp input. That matches the +0.16 to +0.23 mV needed to turn high, and is of the size of the comparator bench's 0.29 mV trip. The memory term follows the previous trial, so its sign and size change from trial to trial. Both would shrink with a faster preamp. The 220 fF load on op and on that slows it keeps the latch kick from turning into offset, as the note "Latch kick turned into offset by the stored preamp offset" describes, so we did not change the circuit.

## Fix

We set xmu to 0.48 in the selftest bench. Every corner then ran the whole sequence without a stall, and each gives the code that the model gives at its S21.

| Selftest bench, xmu 0.48, extracted core | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 at 5 GHz | 11.37 dB | 10.55 dB | 12.19 dB | 11.11 dB |
| code | 14 | 12 | 16 | 13 |
| code error | 0.12 dB | 0.30 dB | 0.06 dB | 0.36 dB |
| CPU, shared machine | 9.4 min | 9.6 min | 8.8 min | 8.6 min |

With the damping down to about 0.05 dB, the transistors' edge of code 12 at slow_hot still lies about 0.06 dB above the model's from the chain and about 0.08 dB more from the comparator. The model keeps CMP_OFFSET_V at 0 and has no preamp settling, so it reads that edge about 0.15 dB low against the transistors.

## Runs

| Run, slow_hot unless named | CPU |
|---|---|
| selftest bench, xmu 0.4 (code 11, S21 10.55 dB, code error 0.80 dB) | 6.3 min |
| sequence deck with saved nodes, -35 dBm and -33 dBm, xmu 0.4 | 6.2 min each |
| sequence deck with saved nodes, -35 dBm, xmu 0.48 | 7.7 min |
| sequence deck, xmu 0.5, stalled at 76 ns | 1.2 min |
| 14 ns fixture runs, six settings at slow_hot, two at each other corner | 7.4 min |
| selftest bench at the four corners, xmu 0.48 | 36.4 min |
