# Detector follower at a full-swing 2 GHz output

With the gain cell's swing shared, the swing bench's 2 GHz drive at the 1 dB compression level put 1.535 V on the output detector's emitter follower at typ with test_en high, and 1.56 and 1.57 V at fast_cold with test_en low and high (swing bench, schematic). The follower sat at 1.13 to 1.16 V DC, and at 2 GHz the 0.3 pF DC block passes the tap's whole swing, about 0.39 V at fast_cold, to its base.

Fix: the collector resistor went from 0.22 to 0.28 of the emitter resistor, so the follower's Vce is 1.28 Vbe less 0.05 vcc, about 1.0 V, in place of 1.22 Vbe. The 2 GHz runs then gave 1.48 V at fast_cold in both test_en states (swing bench, fast_cold, schematic). At slow_hot the follower sits near 0.85 V DC, which still leaves its base-collector junction reverse biased without a tone, and at full swing it only approaches saturation on the peaks of a signal that the self-test never applies.
