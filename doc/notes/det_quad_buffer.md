# Quad behind a follower

The first cut's quad devices were four units each, because more base load behind the 500 ohm tap would cut the 5 GHz tone. Over 20 samples at typ the detector-ratio error reached 0.57 dB and the detector chain gave 2.5 mV per dB at the preamp input (detector bench, typ, schematic), against 0.3 dB and 3.5 mV per dB in the budget.

Each detector now has an Nx=2 npn13G2 emitter follower between its DC block and the squarer, and the quad devices are 16 units each. The follower's base is biased from the quad base node at 0.82 vcc through 10 kohm, and its collector resistor is 0.22 of its emitter resistor, so the drop across it follows vcc and its Vce is 1.22 Vbe whatever the supply. It runs at 1.2 mA from a resistor sink in both test_en states, so its Vce does not move with the mode, and it has no sg13_lv terminal. Its Vce is 1.10 to 1.16 V DC at the four corners, and 1.10 V in standby at fast_cold (operating point of the detector bench deck, schematic).

With the base load off the tap, the rest of the squarer was resized.

- The tail is 16 Nx=2 units at 1.6 mA, twice the first cut's, which lowers the shot noise against the squared tone (see the note on detector noise). The loads are 1.2 kohm, a 0.95 V drop, which leaves the quad 0.355 V of Vce at slow_hot.
- The pair is four Nx=2 units a side, so its emitter resistance costs less of its gm.
- The DC blocks to the quad and the pair are 2 pF and 1 pF. With 3 pF and 2 pF their bottom plates loaded the follower, whose gain fell to 0.84 at 5 GHz. The input detector's quad bases now see 0.80 of the rfin voltage at 5 GHz (AC run of taps and detectors, typ, schematic).
- The input tap moved to 577 ohm to keep the two taps 6.02 dB apart (see the note on the tap ratio).

A first follower of Nx=1 at 0.6 mA with 1 pF blocks gave 4.2 mV per dB at typ with the first cut's gain stage. It lost 16% of the tone to its own output resistance once the blocks grew, which is why it became Nx=2 at 1.2 mA.

## Results

Over 20 mismatch samples at typ the detector-ratio error now spreads from -0.25 to +0.12 dB, 0.25 dB worst against 0.57 dB before, and the sensitivity from 3.56 to 3.96 mV per dB (detector bench, typ, 20 samples, schematic). With the comparator's 0.49 dB worst of 20 samples (see the note on the comparator offset), the sum is 0.74 dB, within the 1 dB limit but above the 0.6 dB aimed for. At the four corners without mismatch the bench gives the figures below (detector bench, schematic).

| Corner | Sensitivity at the preamp | Ratio error | Preamp input common mode | Settling at the strobe |
|---|---|---|---|---|
| typ | 3.70 mV per dB | -0.028 dB | 0.549 V | 0.12% |
| slow_hot | 2.46 mV per dB | -0.024 dB | 0.521 V | 0.10% |
| fast_cold | 5.10 mV per dB | -0.039 dB | 0.574 V | 0.084% |
| slow_cold | 6.00 mV per dB | -0.044 dB | 0.523 V | 0.074% |

With mute low at 5 GHz the input tap presents 940 - j2577 ohm at rfin and the output tap 1850 - j465 ohm at rfout. At 1 GHz they are 6157 - j5067 ohm and 1990 - j192 ohm, and the two taps' transfers to the quad bases stay 6.00 to 6.02 dB apart from 1 to 5 GHz (AC run of taps and detectors, typ, schematic).
