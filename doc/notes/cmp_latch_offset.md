# Latch offset from the cross-coupled devices

The first comparator met the 1 dB row only narrowly: 20 samples at typical gave 1.1 dB worst and a trip-point sigma of 1.3 mV (comparator bench, schematic). Offsets found for the latch alone (ideal inputs, eight seeds) were near 5 mV sigma, far above the 2 mV that its 8 um2 input pair explains. A 5 mV source in series with one gate showed why: the cross-coupled NMOS reach the input at 0.3 of their own offset, and at 2 by 0.13 um they carry over 10 mV of threshold sigma.

We made the input pair 16 um2 (32 by 0.5 um) and the cross-coupled NMOS 4 um2 (8 by 0.5 um), with 2 um2 PMOS. The same 20 samples then gave a trip-point sigma of about 0.48 mV.
