# Quad mismatch moves the detector gain

The first detector drew each quad device as one Nx=2 instance, on the reasoning that the quad's offset is stored by az_det. Over 20 mismatch samples at typical the detector-ratio error spread from -1.15 to +0.72 dB (sigma 0.42 dB, detector bench, schematic), and the large errors came with large muted offsets at the squarer (up to 197 mV).

An offset between the two halves of the quad does more than shift the output. Each half is a tanh pair driven by the tone, and away from its centre the tanh has curvature, so each half squares the tone by itself. The two halves carry opposite signs, and their contributions cancel only when their offsets are equal. A DC sweep of the bare cell with 2.5 mV on one quad device moved the square-law coefficient by 2.4%, which is (d2 - d1)/2 with d the offsets in units of 2 Vt. With 10% area sigma per instance that is about 5% of gain per detector.

The quad devices are now four Nx=1 units each, which halves the offset. Over 20 samples the error now spreads from -0.57 to +0.44 dB (sigma 0.23 dB), of which the detectors carry 0.22 dB, the gain stages 0.05 dB and the DAC 0.01 dB, and each detector's error still follows its muted squarer offset. That meets the specification's 1 dB but not the 0.3 dB budgeted for the detector ratio.

Sixteen units would bring the quad below the tail's share, but 32 base loads behind the tap put a pole near 2 GHz, so they need a buffer between tap and quad. An NMOS follower on vddl lost 40% of the tone to its body effect and its load, which the better squarer could not win back, so it is not in this cut. A PMOS follower in its own well, or an HBT follower whose sink keeps its Vce in standby, are the next candidates.

The quad now sits behind an emitter follower with 16 units a device, as the note on the quad behind a follower describes.
