# Sinks taken from vb0 moved 25% over the corners

Before the servo we tried 50 uA sinks with their bases on vb0 and emitter rppd chosen for 50 uA at typical. The replica runs at 1.5 mA an emitter and the sinks at 50 uA, and the replica's emitter drop is rsil while the sinks' is rppd, so the difference of the two Vbe and of the two resistor corners reached the sinks unscaled. They carried 41 uA at fast_cold and 63 uA at slow_hot (bias op, schematic, scratch deck), which would move the preamp and gain-stage common modes by about 0.1 V.

With the servo the grounded reference is set by a branch of the split, so the sinks now carry 50.3 to 51.9 uA at the four corners.
