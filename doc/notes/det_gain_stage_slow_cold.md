# Detector gain stage at slow_cold

The lv gain stage takes its 0.57 V input common mode from vrefl at slow_cold, so its NMOS sources sit only 20 to 50 mV above ground there and the tail devices run in triode. With plain NMOS mirrors the tail current then fell short of what the PMOS loads sourced, the outputs rose to 0.72 V and the stage stopped amplifying at slow_cold (detector bench, pa_diff of 0.03 mV). At typical the same mismatch of mirror drain voltages moved the output common mode by 50 mV.

We bias the tails from a replica: M9, a copy of the input device with its gate on vrefl, sits on M8, a copy of the tail, and M8's gate closes the loop so that the pair carries exactly what M7 sources. The tails then match at any drain voltage, triode included. We also cut the current to 150 uA a side, where the 40/0.15 um input devices still leave the tails some drain voltage at slow_cold. The loads were later set just under vddl/2 to help the DAC switches. The common mode at the preamp inputs is now 0.53 V at typical, 0.55 V at slow_hot, 0.58 V at fast_cold and 0.61 V at slow_cold, and 0.49 to 0.58 V over 20 mismatch samples at typical (detector bench, schematic). The replica loop has its second pole at the small node between M9 and M8, and the detector bench shows no ringing at the gain-stage outputs when az_det or mute moves.
