# Preamp output common mode followed the input common mode

The bleed PMOS first mirrored the ibpre diode. The tail devices run at only 0.15 to 0.35 V of drain voltage, so their current rose by several percent from 0.5 to 0.7 V of input common mode, and since the loads carry only the quarter of the current that the bleed leaves, the outputs fell by about 0.15 V. With the muted offsets stored on them the outputs swing 0.17 V more, and at slow_hot with 0.7 V of input common mode the input devices left saturation: gain 2.9 and a trip point of -3 mV, 0.87 dB (comparator bench, scratch runs with the common mode stepped, schematic). Moving the bleed only traded that case for 0.5 V of input common mode at slow_cold.

The bleed gates now sit on the output midpoint through two 100 kohm rppd resistors, with a 3 uA sink that lifts the outputs 0.15 V above the PMOS gate voltage. The outputs now move by 20 mV over the input range, and the trip point stays within 0.41 mV at 0.5, 0.6 and 0.7 V of input common mode at typ, slow_hot, slow_cold and fast_cold.
