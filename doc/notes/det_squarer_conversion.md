# Detector squarer conversion below the tanh law

The first squarer used Nx=1 devices for the quad and the pair, with 800 uA of tail current and 1.75 kohm loads. At -35 dBm it gave 1.35 mV at the offset capacitors, a third of the ideal `R I (A / 2 Vt)^2 / 2`. A DC sweep of the bare cell showed the same factor, so it was not the 5 GHz path. An Nx=1 npn13G2 has 28 ohm of emitter resistance and its high-injection knee near 2 mA, which cost most of the gm at 200 and 400 uA per device.

We moved the pair to Nx=2, built each quad device from four Nx=1 units at 50 uA, and raised the load drop to 0.94 V, the most that the quad's Vce allows at slow_hot. Larger or more devices convert better still, but their base capacitance rolls the tap off at 5 GHz. The input detector now gives about 3.0 mV at typical (schematic, detector bench), against the 6 mV budgeted. The lv gain stage carries part of the difference with a gain near 7 instead of 4, and the sensitivity at the preamp is 2.5 mV per dB.
