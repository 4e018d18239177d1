# Upper -3 dB frequency at slow_hot

The budget asks for 85 GHz or more at every corner with 1.5 dB or less of peaking. The stacked cell meets it at typ (103 GHz), fast_cold (144 GHz, 1.05 dB of peaking) and slow_cold (87 GHz), but reaches only 64 GHz at slow_hot (sp bench, schematic). The first cut gave 59.9 GHz there.

## Cause

At slow_hot S21 falls steadily from 20 GHz on, while at fast_cold it rises by about 1 dB towards 100 GHz. We drove one cell from an ideal source in a scratch deck and read its input admittance. Its real part at 63 GHz is 3.3 mS at slow_hot, 1.39 mS at typ and 0.38 mS at fast_cold, while its Gm stays flat to 63 GHz at every corner (schematic, scratch deck of one cell). The real part grows as the square of frequency through the series resistance of the base (Rbs, the intrinsic base resistance and Re) behind the input capacitance, and the cascode's inductive base return cancels less of it when fT is low. Four cells at 3.3 mS cost the input line about 3 dB at 63 GHz.

## Attempts

- Q0 to Q2 went from Nx=5 to Nx=3, which keeps them at 2 mA an emitter, below the peak-fT density at slow_hot (2.3 to 2.6 mA an emitter at 1.0 to 1.2 V, from an fT scan of one device), and cuts their capacitance. Rs1 went from 130 to 60 ohm, which the stacked cell's margin in K allows, and Le from 10 to 20 pH, which gave 3 GHz more at slow_hot in the scratch deck. With a 50 ohm input termination this gave 68.8 GHz at slow_hot (sp bench, slow_hot, schematic).
- Rs1 at 40 ohm gave 67.5 GHz at slow_hot but 2.0 dB of peaking at fast_cold, and 3.4 dB with K of 1.68 at Lbr of 50 pH (sp bench, fast_cold, schematic). The boost from the base return scales with fT, so it peaks the fast corner before it helps the slow one.
- The input termination went from 50 to 55.5 ohm to centre 20 log(1 + S11) at 5 GHz at typ (from -0.41 dB to -0.08 dB). A larger termination raises S21 below a few GHz only, where the Rb feeds and the taps load the line, and so costs 5 GHz at slow_hot: 63.8 GHz (sp bench, slow_hot, schematic).

- Cb from 250 to 170 fF, with Re from 5 to 4 ohm to keep the gain, left slow_hot at 63.7 GHz and typ at 102.8 GHz (sp bench, schematic). The lower Re raises the device's own input capacitance, Cpi/(1 + gm Re), which may offset the smaller Cb. We did not separate the two.

The row stays open at 63.8 GHz. Closing it needs a cell whose input loss does not grow as fT falls, or a gain slope that rises at slow_hot alone, and none of the attempts gave it.

## On the extracted core

The drawn core took the schematic's 63.8 GHz down to 52.5 GHz at slow_hot. We tried the following on the extracted core, each with the sp bench at all four corners or with the sp deck of that bench on an edited copy of the extracted netlist. The note on the core's parasitics gives the layout steps.

| Change | slow_hot upper -3 dB | fast_cold peaking, Lbr 40 / 50 pH | Kept |
|---|---|---|---|
| Cby turned over, wiring of the Q1 base, Q0 base and output shortened | 53.9 GHz | 0 dB | yes |
| Cby from a2 to the base return r1 in place of b1 | 70.8 GHz | 2.3 dB | no |
| The same with Rs1 at 108 ohm | 61.4 GHz | 1.5 dB | no |
| Ce from 25 fF to 0.39 pF, a zero near 80 GHz with Re | 65.0 GHz | 1.0 dB | yes |
| Rs1 from 60 to 50 ohm as well | 67.9 GHz | 1.2 / 1.3 dB | yes |
| Rs1 at 43 ohm | 70.1 GHz | 1.4 dB at 50 pH | no |
| Rbs from 5 to 3.6 ohm, with Ce and Rs1 as kept | 70.2 GHz | 1.3 / 1.4 dB | yes |

- Turning Cby over bought nothing, because Cby ties a2 to b1 at these frequencies and a plate on either node loads the Q1 base alike.
- Every change that lifts slow_hot peaks fast_cold by about as much. At 70 GHz S21 stands 3.0 dB below its 10 GHz value at slow_hot and 1.2 dB above it at fast_cold, so the spread between the corners uses 4.2 dB of the 4.5 dB that the 70 GHz row and the 1.5 dB peaking row leave together.
- With Ce at 0.39 pF, Rs1 at 50 ohm and Rbs at 3.6 ohm the sp bench gives 70.2 GHz at slow_hot, 98.6 GHz at typ, 86.7 GHz at slow_cold and 128.0 GHz at fast_cold, with 1.33 dB of peaking at fast_cold and least K of 8.8 with Lbr swept (sp bench, four corners, extracted core). The row is met with 0.2 GHz to spare.
- The DC path of the core was then drawn within the kit's current-density limits (the note on DC current density in the drawn core). Its via arrays and plates add capacitance on out, c0, c1 and between the stacked nodes, and the sp bench now gives 70.1 GHz at slow_hot, 98.1 GHz at typ, 86.3 GHz at slow_cold and 127.5 GHz at fast_cold, with 1.46 dB of peaking at fast_cold and least K of 8.4 with Lbr swept (sp bench, four corners, extracted core). The row is met with 0.1 GHz to spare, and the peaking row with 0.04 dB.
