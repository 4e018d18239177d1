# StrongARM internal nodes kicked above vddl

With 8 um2 input devices and nothing else on the drains of the input pair, the first latch drove x1 and x2 to 1.9 V at every strobe (latch alone, typical, schematic, scratch deck). When the tail pulls the common source down, the input devices build their channels within about 100 ps, and in the quasi-static charge model part of that charge comes out of the drain nodes, which hold only a few fF. The spike then passed through the cross-coupled NMOS onto a and b, which reached 1.4 V, above the 1.32 V that an sg13_lv terminal may see.

We put a cap_cmim of about 100 fF on each of x1 and x2 and cut the precharge devices to 0.3 um, which keeps the internal nodes below vddl + 30 mV at fast_cold. The caps are matched to 0.2% and add about 0.3 mV of latch offset.
