# Tap ratio off by 0.2 dB with the detectors in place

The input tap was first sized for the same Thevenin resistance as the divider, counting the 25 ohm that rfin presents (506 ohm against 531 ohm). With kobra_bias in the detector bench the ratio error at typical was -0.22 dB (schematic), and splitting the chain showed the gain stages and the DAC within 0.02 dB, so the two taps did not differ by 6.02 dB at 5 GHz. The first cut had hidden this because the bench bias let the tone onto vbdet, which changed the detectors' input impedance.

Seen from the port nodes, a series resistor R and a divider of 2R match for any detector load, but the DC block, the resistors' own capacitance and the detectors' tone-dependent input still moved the ratio. We trimmed the input tap on the bench to 550 ohm. The error at typical is now 0.02 dB, and 0.001 to 0.045 dB at the other three corners (detector bench, schematic).

The buffered detector has a lighter and different input, so the trim moved. An AC run of the taps with both detectors at 5 GHz, mute low, gave 0.4023 for the output detector's quad base against the rfout port and 0.8009 for the input detector's against rfin with 612 ohm, 0.8058 with 565 ohm and 0.8078 with 545 ohm (typ, schematic, scratch deck). We set the input tap to 577 ohm, where the two differ by 6.02 dB within 0.001 dB. The large-signal ratio error at typ is now -0.03 dB (detector bench deck, typ, schematic).
