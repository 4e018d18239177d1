# Kick bench stall on a 1 ps supply edge

The kick bench first stepped vcc by 20 mV in 1 ps, on a 0.2 ps step limit. At fast_cold the transient stopped with "Timestep too small", naming QS1 of kobra_bias, at 30 ps on the 0.2 ps limit and at the supply edge on a 0.5 ps limit (kick bench, fast_cold, schematic). Reltol of 1e-4, trapezoidal integration and an initial condition from uic did not help.

The supply edge now takes 5 ps, and the step limit is 0.5 ps, which still gives about seven points a period at the 290 GHz that the base-return mode reaches. The rfin edge keeps its 1 ps. With Lbr at 0, 30 and 50 pH the late ringing is 0.005 of the early one at fast_cold, set by the output line after the supply edge (kick bench, fast_cold, schematic).
