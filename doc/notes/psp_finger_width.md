# Threshold of wide single-finger sg13_lv devices

A PMOS mirror with a 20 um diode and 40 um outputs, all drawn as one finger, gave half the expected output current. The PSP model of the kit bins on finger width, and a 40 um finger had a threshold 130 mV above that of a 10 um one (0.51 V against 0.37 V at typical). NMOS devices shifted too, by about 40 mV.

Every mirror and the input pair of the gain stage in kobra_det now use 2.5 um fingers, so a ratio is set by the finger count alone.
