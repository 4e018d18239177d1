# Detector output not settled when az_det falls

With the far side of the series capacitors held by 2 um reset switches, the muted squarer output was still 4% of the step away from its final value when az_det fell, 25 ns after mute rose (detector bench, typical, schematic). The near side sees the load resistor in series with the capacitor and the switch resistance to vrefl, so it settles with (RL + Ron) Cs, about 10 ns with 1.4 pF and a few kohm of switch.

We widened the reset switches to 8 um (about 0.7 kohm) and cut the series capacitors to 0.9 pF and the filter capacitors to 0.1 pF. The time constant is now 2.8 ns, and the muted output settles within 0.1% about 12 ns after mute rises, well before az_det falls at 25 ns.
