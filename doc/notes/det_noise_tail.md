# Decision noise with a 3.2 mA detector tail

This is the third attempt at the 0.1 dB decision-noise row. The bench and the first two attempts are in the note on detector shot noise.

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
