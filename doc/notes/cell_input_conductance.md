# Negative input conductance of the gain cell at fast_cold

With the kit bias in place and Q0 at Nx=5, the sp bench gave K of 0.94 at typ and 0.50 at fast_cold (delta 1.39), with S11 near -5 dB around 90 GHz (schematic). Removing Ce or halving Le and Lbr did not move K at fast_cold.

Cause: the series resistors in the cascode base decoupling make the Q1 emitter look inductive, so Q0 drives an inductive collector load through its Cbc. A single cell driven from an ideal source showed a real input admittance of -1.0 mS at 63 GHz at typ and -2.7 mS at 100 GHz at fast_cold.

Fix: Rbs, 16 ohm of rsil between Cb and the Q0 base, with the base damping at 100 ohm and Le at 10 pH. K is now 2.45 at typ and 1.04 at fast_cold. The price is bandwidth at the slow corners (59.9 GHz at slow_hot), which stays open in signoff/pending. 30 ohm gave K above 2 everywhere but only 66 GHz at typ.
