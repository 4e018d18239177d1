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
