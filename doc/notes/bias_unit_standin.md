# Detector unit stand-in in standby

The first stand-in for the detector tail units in the bias op deck fed their collectors from vcc through a resistor. In standby the current fell, the collectors rose to 3 V, past BVceo, and avalanche reversed the base current, which pushed vbdet up until the units carried 14 uA instead of 5 uA (bias op, typical, schematic).

The bias block was not at fault. The stand-in's collectors now sit at 1.5 V, as they do under a squarer, and the units carry 5.1 uA in standby.
