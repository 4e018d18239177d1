# Bandwidth lost to the wiring of the drawn core

The first extracted core, simulated between the lumped lines in the core bench, gave an upper -3 dB frequency of 83.4 GHz at typ, against 102.6 GHz for the schematic core with its estimated wire loads (5 fF on each line tap, 2 fF on c0 and c1) in the same bench. S21 at 10 GHz fell from 11.97 to 11.48 dB.

We dropped the extracted capacitance of one net group at a time from the extracted netlist and reran the core bench at typ:

| Capacitance left out | Upper -3 dB frequency |
|---|---|
| none | 83.4 GHz |
| b1 (base of Q1) | 93.0 GHz |
| b0 (base of Q0) | 87.8 GHz |
| line taps i1 to i4 and o1 to o4 | 85.9 GHz |
| a2 (top plate of Cby) | 85.5 GHz |
| bs (bottom plate of Cb) | 85.0 GHz |
| c0, e1, c1, e2 | 84.5 GHz |
| all | 106.1 GHz |

- b1 carries 17 fF to the substrate, almost all of it the Metal5 bottom plate of Cby (36 um square). The kit's cap_cmim model has no bottom-plate capacitance, so the schematic never saw it. It shunts the base return of Q1 that Rs1, Cd1 and Lbr set, which is where most of the bandwidth goes. The layout cannot remove it while Cby stays 2 pF; a smaller Cby is a change to the cell.
- b0 ran 50 um from Rbs and Rb at the far side of the cell to the base of Q0. We moved Cb, Rbs and Rb beside Q0, which brought b0 from 7.2 to 3.3 fF and the frequency to 87.0 GHz.
- Single-cut via stacks under the Le, Lbr and output pins, with 2.2 um TopMetal2 pads, gave 87.7 GHz and S21 at 10 GHz of 11.60 dB.
- The line taps now carry 4.0 fF (input) and 4.9 fF (output) of wiring, under the 5 fF that the schematic estimated.

All figures are from the core bench at typ on the extracted core, except the 102.6 GHz and 11.97 dB of the schematic core with its estimated wire loads.
