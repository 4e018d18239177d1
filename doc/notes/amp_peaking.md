# Gain cell peaking and K below 1

The first cut of the gain cell used Le of 40 pH, Ce of 100 fF across a 22 ohm Re, 20 ohm in series with each cascode base decoupling, and no extra capacitance on the output line. With ideal bias at typ it gave 6.8 dB at 10 GHz rising to 26 dB at 120 GHz, and K fell to -3.7 near 140 GHz.

Cause: the cell's Gm was already flat to 100 GHz, so Le and Ce only added peaking. With Lbr of 40 pH in the base return, the input admittance of a cell turned negative near 150 GHz (-12.5 mS). The output line, loaded only by the Q2 collectors, sat well above 50 ohm, so S22 was -6.5 dB.

Fix: Le of 10 pH, Ce of 25 fF, 100 ohm rppd in series with each decoupling capacitor, and 15 fF of line capacitance at each output tap. Cb went from 80 to 250 fF and Re from 22 to 12 ohm to bring S21 at 10 GHz back to 11 dB. With ideal bias this gave 11.0 dB at 10 GHz, an upper -3 dB frequency of 119 GHz, K of 1.18 and S22 of -10.7 dB (schematic, typ, scratch runs of the amplifier alone).
