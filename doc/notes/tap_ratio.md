# Tap ratio off by 0.2 dB with the detectors in place

The input tap was first sized for the same Thevenin resistance as the divider, counting the 25 ohm that rfin presents (506 ohm against 531 ohm). With kobra_bias in the detector bench the ratio error at typical was -0.22 dB (schematic), and splitting the chain showed the gain stages and the DAC within 0.02 dB, so the two taps did not differ by 6.02 dB at 5 GHz. The first cut had hidden this because the bench bias let the tone onto vbdet, which changed the detectors' input impedance.

Seen from the port nodes, a series resistor R and a divider of 2R match for any detector load, but the DC block, the resistors' own capacitance and the detectors' tone-dependent input still moved the ratio. We trimmed the input tap on the bench to 550 ohm. The error at typical is now 0.02 dB, and 0.001 to 0.045 dB at the other three corners (detector bench, schematic).
