# Quad mismatch moves the detector gain

The first detector drew each quad device as one Nx=2 instance, on the reasoning that the quad's offset is stored by az_det. Over 20 mismatch samples at typical the detector-ratio error spread from -1.15 to +0.72 dB (sigma 0.42 dB, detector bench, schematic), and the large errors came with large muted offsets at the squarer (up to 197 mV).

An offset between the two halves of the quad does more than shift the output. Each half is a tanh pair driven by the tone, and away from its centre the tanh has curvature, so each half squares the tone by itself. The two halves carry opposite signs, and their contributions cancel only when their offsets are equal. A DC sweep of the bare cell with 2.5 mV on one quad device moved the square-law coefficient by 2.4%, which is (d2 - d1)/2 with d the offsets in units of 2 Vt. With 10% area sigma per instance that is about 5% of gain per detector.

The quad devices are now four Nx=1 units each, which halves the offset. Sixteen units would bring the quad below the tail's share, but 32 base loads behind the 531 ohm tap put a pole near 2 GHz. That needs a buffer between tap and quad, and an NMOS follower on vddl lost 40% of the tone to its body effect and its load, so it is not in this cut.
