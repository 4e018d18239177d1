# Controller outputs at the operating point

The sp bench and the self-test's S-parameters at the tone were taken with mute high and every DAC line high, although the controller idles with mute low and the DAC lines low after reset. A mute bench that forced the mute net showed it: with the net forced low, S21 at 5 GHz rose by 0.24 dB at typ and by 0.30 dB at fast_cold over the sp bench's figure (schematic, first cut).

Cause: d_cosim holds its outputs low through an operating point, because Icarus only runs once the transient starts. Each output was followed by a kit inverter, so all-low came out as mute, DAC lines, strobe, sdo and done high. Any .sp or .noise analysis sees that state, and the first cut's S21 was measured with both taps shorted to ground (R4).

Fix: the co-simulation view now drives a kit buffer on every output that idles low and a kit inverter on az_det and az_cmp, which idle high, so all-low is the reset state. The mute bench now shows 0.0005 dB between test_en low and test_en high with mute low, and -0.24 dB with mute high, at typ. S21 at 10 GHz from the sp bench moved from 10.92 to 11.01 dB and the largest S22 from -11.10 to -10.88 dB (typ, schematic).

The stacked gain cell's input termination had been sized with the taps shorted, at about 55 ohm. With mute low at the operating point 20 log(1 + S11) at 5 GHz read +0.22 dB at typ, so the termination went to about 52 ohm (rppd 10 um by 1.72 um), which gives +0.006 dB at typ, +0.18 dB at slow_hot, -0.26 dB at fast_cold and +0.29 dB at slow_cold (sp bench, schematic).
