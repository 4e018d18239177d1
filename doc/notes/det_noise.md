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

The third attempt, a 3.2 mA tail, and the analysis of repeated strobes have notes of their own (decision noise with a 3.2 mA detector tail, and with repeated strobes).

## Where the row stands

Three attempts are recorded: 0.32 dB at typ with the 0.8 mA tail, 0.27 dB with the 1.6 mA tail, and 0.26 dB at typ and 0.39 dB at slow_hot with the 3.2 mA tail. The product keeps the 1.6 mA tail. More tail current buys little once the units convert less, and repeated strobes within one trial leave the shared autozero sample in every decision. Each of these changes would reach 0.1 dB rms, and none lies inside the detector chain.

- A test tone about 4.3 dB stronger at typ and 6 dB stronger at slow_hot, since the figure goes as the inverse of the tone's power.
- A controller that repeats each whole trial about 25 times and takes the majority.

The estimate leaves out the noise that the tone mixes down in the squarer, which .noise cannot see because it linearizes about the muted operating point, and the latch's own noise.
