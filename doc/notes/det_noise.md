# Detector shot noise against the 0.1 dB noise row

ngspice devices make no noise in a transient, so the detnoise bench estimates the noise of one decision from .noise. It runs the detector chain twice. A short transient with the tone gives the sensitivity at the preamp's b pair at the code under test (14, 11 dB of gain). A .noise run in the decision state (both autozeros released, mute low, no tone) gives the noise spectrum at the latch inputs. A decision compares the latch input at the strobe with what az_cmp stored 25 ns earlier, so the spectrum is weighted by 2 (1 - cos(2 pi f 25 ns)), which cancels slow noise and counts fast noise twice. A second .noise run with az_cmp high gives the noise that the OOS switches leave on the latch inputs when they open. The two variances add, and the sum is divided by the preamp gain from the b pair to the latch inputs and by the sensitivity.

The spectrum at the latch inputs is flat at about 0.5 uV/rtHz up to some 30 MHz, where the DAC and the preamp roll it off. That is the shot noise of the squarer, 2 q I across the loads, and most of it is the input detector's. Its tone is the weakest of the two, and the replica passes it at 0.63 where the DAC passes the output detector at 0.2.

- The noise referred to gain goes as the square root of the bandwidth over the tail current, divided by the squared tone at the squarer, as long as the squarer converts the same per unit of tail current.
- The bandwidth cannot fall much. Ahead of the preamp the tone-on step must settle to 0.1% in the 20 ns between mute low and the strobe, which needs a time constant of 2.9 ns or less. The roll-off near 30 MHz comes mostly from the preamp's output pole, and that pole must still let the muted step settle within the 30 ns before az_cmp falls, which allows about 5 ns.
- The tone at the squarer is set by the -35 dBm test level and the taps. The detectors already see 0.8 of the port voltage.

## Attempts 1 and 2: 0.8 mA and 1.6 mA tails

The first buffered detector, with an 0.8 mA tail, gave 0.32 dB rms at typ (detnoise bench, typ, schematic). With the tail at 1.6 mA, which the product keeps, it gives 0.27 dB rms at typ. That is less than the square root of two, because the quad's units carry more current and convert a little less. The figures of every corner are in the table below (detnoise bench, schematic). The typ and slow_hot rows were run again with the current netlists, and gave 0.269 and 0.403 dB rms with 3.47 and 3.30 mV rms at the latch inputs.

| Corner | Sensitivity | Decision noise at the latch inputs | Stored noise | Noise referred to gain |
|---|---|---|---|---|
| typ | 3.70 mV per dB | 3.47 mV rms | 0.34 mV rms | 0.268 dB rms |
| slow_hot | 2.46 mV per dB | 3.31 mV rms | 0.39 mV rms | 0.403 dB rms |
| fast_cold | 5.10 mV per dB | 3.48 mV rms | 0.30 mV rms | 0.189 dB rms |
| slow_cold | 6.00 mV per dB | 4.49 mV rms | 0.47 mV rms | 0.193 dB rms |

## Attempt 3: a 3.2 mA tail

We doubled the tail again by doubling the number of tail units, to 32 Nx=2 units at vbdet, each with its own 4 um rppd as before. The quad's loads were halved to 0.6 kohm (rppd 8 um wide in place of 4 um) so that their drop and the quad's DC levels hold, and the ripple-filter capacitors were doubled to 0.4 pF so that the filter's pole stays near 0.3 GHz. The quad and pair units were left as they are, so each quad unit runs at 50 uA and each pair unit at 400 uA. Both detectors carried the change. It was made in a scratch copy of the netlist only.

| Corner | Tail | Sensitivity | Decision noise at the latch inputs | Stored noise | Noise referred to gain |
|---|---|---|---|---|---|
| typ | 1.6 mA | 3.70 mV per dB | 3.47 mV rms | 0.34 mV rms | 0.269 dB rms |
| typ | 3.2 mA | 3.02 mV per dB | 2.73 mV rms | 0.33 mV rms | 0.260 dB rms |
| slow_hot | 1.6 mA | 2.46 mV per dB | 3.30 mV rms | 0.39 mV rms | 0.403 dB rms |
| slow_hot | 3.2 mA | 2.00 mV per dB | 2.58 mV rms | 0.38 mV rms | 0.389 dB rms |

All four rows come from the detnoise bench at that corner on the schematic, the 3.2 mA rows with the scratch netlist. The preamp gain from the b pair was 3.51 at typ and 3.36 at slow_hot in both.

The noise at the latch inputs fell by 21 to 22%, short of the 29% that shot noise alone would give, because the gain stages, DAC and preamp add noise of their own that the tail does not touch. The sensitivity fell by 18 to 19%, so the figure moved by only 3%. The loss is in the squarer itself. Its signal, tone on against muted, fell from 5.07 to 4.11 mV in the input detector and from 15.66 to 12.81 mV in the output detector, while the tone at the quad and pair bases fell by only 1% (scratch transient of the bench's signal deck with the squarers probed, typ, schematic). The tail current sags under the doubled base load on vbdet, by 2% at typ and 5% at slow_hot, so the tail is about 3.1 mA rather than 3.2 mA, but that explains little of it. We take the rest to be the units' emitter resistance, which costs more of their gm at twice the current (see the note on squarer conversion below the tanh law). We did not separate it further.

The change would cost the following, in test mode only.

- Supply current from vcc rises by 3.0 mA at typ (10.9 mW), 2.8 mA at slow_hot and 3.2 mA at fast_cold (11.9 mW at 3.78 V). These are operating points of the bench's fixture with the tone muted (scratch runs, schematic). The power row, with test mode off, does not move, because the tail units are then off and the loads carry no current.
- The sensitivity at typ drops below the 3.5 mV per dB budgeted. Scaled to 3.02 mV per dB, the comparator's 0.49 dB worst residual offset over 20 samples would become about 0.60 dB, and its sum with the detector-ratio error about 0.85 dB against the 1 dB limit (scaled, not run).

The DC Vce in test mode, with the tone muted, moves as shown below (same scratch operating points, schematic).

| Device | typ, 1.6 / 3.2 mA | slow_hot, 1.6 / 3.2 mA | fast_cold, 1.6 / 3.2 mA |
|---|---|---|---|
| Quad unit | 0.486 / 0.539 V | 0.365 / 0.477 V | 0.634 / 0.661 V |
| Pair unit | 1.177 / 1.186 V | 1.136 / 1.157 V | 1.225 / 1.228 V |
| Tail unit | 0.927 / 0.882 V | 0.830 / 0.744 V | 1.003 / 0.978 V |
| Follower Qf | 0.977 / 0.997 V | 1.011 / 1.062 V | 0.973 / 0.980 V |

The quad gains headroom at slow_hot, because the load drop falls with the sagging tail current, and the tail units lose 25 to 86 mV as the pair's Vbe rises. The follower rises by up to 51 mV, because the doubled base currents pull the shared bias nq down (by 42 mV at slow_hot), and the follower's emitter with it. Before the change could stand, the swing bench would need its test_en-high runs again for the follower and the quad at full drive, since the follower was sized to stay below 1.5 V with about 1.0 V of DC Vce, and its test_en-low runs for the tail node, which now carries 16 more idle units. The whole bench would need its test_en toggle again for lv_vmax_v, since vbdet now charges twice the tail bases. Neither was run, because the noise figure does not come close to 0.1 dB.

## Repeated strobes

We asked whether the controller could strobe the latch k times at the end of a trial, at 5 ns spacing, and take the majority, or average the analog decision. The decision at strobe j is the latch input noise x at t = 25 + 5 j ns after az_cmp falls, less x at the az_cmp release, plus the stored noise. Their covariance follows from the autocorrelation of x, the integral of S^2 cos(2 pi f tau) over the decision-state spectrum (each interval integrated exactly, as the bench does for its weighting), and from the stored variance. The average of k decisions then has a closed-form variance. For the majority we drew 100 000 correlated Gaussian sets with a fixed seed and took half the width between the 16% and 84% points of the probability of a 1 against the signal. With two strobes a tie needs a rule, and we kept the bit only when both strobes say 1, which moves the threshold.

The noise at the latch inputs is correlated by 0.48 over 5 ns at typ and by 0.55 at slow_hot, as a pole near 30 MHz would suggest. Two decisions 5 ns apart are correlated by 0.74 and 0.78, and no two decisions fall below 0.51, because the noise that az_cmp sampled and the stored noise are common to every strobe. That shared part is about half of each decision's variance, and no number of strobes removes it.

| Strobes | Sequence | Average, typ | Average, slow_hot | Majority, typ | Majority, slow_hot |
|---|---|---|---|---|---|
| 1 | 99 cycles | 0.269 dB rms | 0.403 dB rms | 0.269 dB rms | 0.403 dB rms |
| 2 | 104 cycles | 0.251 dB rms | 0.380 dB rms | 0.261 dB rms, threshold +0.08 dB | 0.394 dB rms, threshold +0.11 dB |
| 3 | 109 cycles | 0.240 dB rms | 0.364 dB rms | 0.248 dB rms | 0.377 dB rms |
| 5 | 119 cycles | 0.226 dB rms | 0.344 dB rms | 0.234 dB rms | 0.356 dB rms |
| 100 | | 0.194 dB rms | 0.293 dB rms | | |

The table is computed from the spectra and gains of the detnoise bench at typ and at slow_hot with the 1.6 mA tail (schematic). With the spectra of attempt 3, five averaged strobes give 0.218 dB at typ and 0.332 dB at slow_hot.

The first strobe stays in cycle 12, so the 0.1% settling before it is unchanged, and each later strobe waits one cycle more. Each trial grows from 12 to 11 + k cycles, and the sequence by 5 (k - 1) cycles, which lengthens the selftest transient by up to 100 ns. The controller would need a vote counter. Each strobe kicks the OOS nodes (see the note on the latch kick turned into offset), so the next strobe sees them disturbed unless the kick dies out within a cycle. That was not simulated. Strobing earlier than cycle 12 costs no cycles but strobes before the tone-on step has settled to 0.1%.

Repeating the whole trial (az_det, az_cmp and the strobe) makes the decisions independent. A majority of k independent decisions is steeper at the threshold by k C(k-1, (k-1)/2) / 2^(k-1), which reaches 0.099 dB at typ with 11 trials and 0.100 dB at slow_hot with 25. That would be 12 extra cycles a repeat, or about 1540 cycles for the whole sequence in place of 99.

## Where the row stands

Three attempts are recorded: 0.32 dB at typ with the 0.8 mA tail, 0.27 dB with the 1.6 mA tail, and 0.26 dB at typ and 0.39 dB at slow_hot with the 3.2 mA tail. The product keeps the 1.6 mA tail. More tail current buys little once the units convert less, and repeated strobes within one trial leave the shared autozero sample in every decision. Each of these changes would reach 0.1 dB rms, and none lies inside the detector chain.

- A test tone about 4.3 dB stronger at typ and 6 dB stronger at slow_hot, since the figure goes as the inverse of the tone's power.
- A controller that repeats each whole trial about 25 times and takes the majority.

The estimate leaves out the noise that the tone mixes down in the squarer, which .noise cannot see because it linearizes about the muted operating point, and the latch's own noise.
