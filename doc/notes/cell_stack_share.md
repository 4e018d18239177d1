# Sharing the collector swing in the gain cell

The first cut held the bases of Q1 and Q2 at AC ground through 2 pF, so Q2 carried the whole output swing and reached 1.81 V at the 1 dB compression point (swing bench, typ, schematic). We tried three ways of sharing that swing before the cell took its present form. The figures of the first two come from a scratch deck of the amplifier alone (lines, four cells, terminations and an ideal replica for vb0), from the schematic.

## Cascode bases fed from a ratio string through several kohm

We built the ratio string of the plan in the scratch deck, with one diode-connected npn13G2 in each level, and fed the bases of Q1 and Q2 through rppd resistors, with small base capacitors and 60 ohm to the base returns.

- With Nx=3 devices at 6.5 mA, the base current of Q1 was 41.6 uA at slow_hot (beta near 160, because the cell runs close to the peak-fT density), 15.7 uA at typ and 5.6 uA at fast_cold. Through 5 kohm that is a 0.21 V drop at slow_hot, which left Q0 at 0.78 V DC there (scratch deck, slow_hot).
- A compensating base resistor on one string diode followed the drop only in part, because the string diodes ran at half the cell's current density and their beta moved differently over the corners.
- With 3 kohm feeds and 12 fF on the Q2 base, the feed shorted the base capacitor at 2 GHz, and Q2 reached 1.66 V at a 2 GHz drive at fast_cold, 85 C (scratch deck).

## Capacitor ladder from the output

A string of three 30 fF capacitors from the output to the base return, tapped at the bases of Q2 and Q1, sets each base to a fixed fraction of the output swing. It also moves the collector of Q0, whose Cbc then loads the input line with its Miller multiple. The upper -3 dB frequency fell to 33 GHz at typ, and Q0 took 0.71 of the output swing at 2 GHz (scratch deck, typ).

## Base string of each cell from its own output

Each cell now carries its own string from the output node, which sits at vcc, to gnd: two diodes and R1 up to the Q1 base, one diode and R2 up to the Q2 base, and R3 up to the output. Each level holds one Vbe and one rppd, so the three DC Vce follow the supply and not the Vbe, and the rppd sheet cancels. The string carries about 0.3 mA, ten times the base currents, so it needs no helper.

- The Q1 base stays at AC ground through Cd1 (2 pF and 60 ohm). R2 and R3 set the Q2 base to about half of the output swing from DC up, and Cd2 (10 fF and 60 ohm) holds that share above a few GHz. Q0 takes the swing of its own emitter.
- R1 is larger than R2 and R3 because Q0 takes the smallest share of the swing. A larger R1 also gives Q0 more of the supply span, so it cannot go far: with R1 at 1.45 kohm Q0 reached 1.53 V at fast_cold, 85 C (scratch deck).
- The output swing reaches D2 through R2 with an amplitude near its DC current, so D2 can rectify it onto Cd1. Cby (2 pF across D2) keeps the swing out of the diode. Without it the scratch deck did not converge on a 2 GHz drive past compression at fast_cold, 85 C.

With the swing bench (schematic), the largest Vce of the cells is 1.508 V at typ and 1.512 V at fast_cold, on Q2 of cell 1 at 20 GHz, and 1.44 V and 1.48 V with the 2 GHz drive. In the 20 GHz run at typ Q0, Q1 and Q2 reach 1.38, 1.46 and 1.51 V, and the stack sum reaches 4.17 V at typ and 4.31 V at fast_cold. Q2 of cell 1 takes more than in the other three cells (1.51 V against 1.39 V in cell 4 at typ). Cell 1 sits next to the back termination, and we take the cause to be the backward waves, which reach its collector out of phase with its own current. The sum leaves no room for that: even an equal share at fast_cold would put each device at 1.44 V, so the row stays open at 1.51 V.
