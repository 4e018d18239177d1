# DC current density in the drawn core

Each gain cell carries its whole bias current from its output pin down the stack to gnd: into o through the Q2 collector, out of the Q2 emitter at e2, back in at c1 after the off-core Le, through Q1 to e1, back in at c0, through Q0, its emitter and Re to the ground rail. The four cells share one gnd pin. The drawn core took this current through single-cut via stacks, Metal1 risers 0.7 um wide and a 0.375 um Metal2 head along Re, and returned it along a 2.2 um Metal2 rail. We now take it up through via arrays on every level, over the devices, on wires sized for the cell budget of 8 mA, and return it on a TopMetal1 rail.

## Currents

We ran an operating point of the sp bench's deck on the extracted core, with the sweep replaced by `op` and 0 V sources in series with the core's o, e2 and e1 pins and with R3 and R1 of cell 1. The four cells agree within 3 uA.

| Corner | o pin | e2 and e1 pins | Base string (R3) | gnd, four cells |
|---|---|---|---|---|
| typ | 6.64 mA | 6.27 to 6.28 mA | | 26.6 mA |
| slow_hot | 6.49 mA | 6.16 to 6.19 mA | | 25.9 mA |
| fast_cold | 6.88 mA | 6.44 to 6.45 mA | 0.44 mA | 27.5 mA |
| fast_cold at 85 C | 6.87 mA | 6.35 to 6.36 mA | 0.53 mA | 27.5 mA |

The o pin carries the collector current of Q2 and the base string, which leaves through R3 and returns to gnd through D0. Q0 and Re carry the e1 current and the base current of Q0, about 6.5 mA. We sized the path for the 8 mA of the plan's cell budget, and the ground return for four cells, 32 mA.

## Limits

The limits are the average DC current densities of the kit's technology LEF for the SG13G2 standard cells: 1 mA per um of width on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1 and 16 mA/um on TopMetal2, 0.4 mA a cut on Via1 to Via4, 1.4 mA a cut on TopVia1 and 10 mA a cut on TopVia2.

## Path elements

Ratios are the measured worst current over the limit: 6.88 mA on the output path, 6.45 mA on the Le paths, 6.5 mA on Q0 and Re, 27.5 mA on the ground rail and 0.53 mA on the base string. At 8 mA a cell every ratio in the table after the change stays at 0.95 or less.

| Path | Element | Before | After | Limit after | Ratio before | Ratio after |
|---|---|---|---|---|---|---|
| o, Q2 collector | Metal1 from the bar | 0.7 um riser | none | | 9.8 | |
| | Via1 | 1 cut | 36 cuts on the bar | 14.4 mA | 17.2 | 0.48 |
| | Metal2 plate | | 4.2 um | 8.4 mA | | 0.82 |
| | Via2, Via3, Via4 | 1 cut each | 27 cuts each | 10.8 mA | 17.2 | 0.64 |
| | TopVia1 | 1 cut | 6 cuts | 8.4 mA | 4.9 | 0.82 |
| | TopVia2 | 1 cut | 1 cut | 10 mA | 0.69 | 0.69 |
| | TopMetal2 to the pin | 2.0 um | 2.0 um | 32 mA | 0.21 | 0.21 |
| e2, Q2 emitter | Metal2 | 1.4 um stub beside the strap | none | | 2.3 | |
| | Via2, Via3, Via4 | 1 cut each | 27 cuts each on the strap | 10.8 mA | 16.1 | 0.60 |
| | Metal5 plate | | 4.2 um | 8.4 mA | | 0.77 |
| | TopVia1 | 1 cut | 6 cuts | 8.4 mA | 4.6 | 0.77 |
| | TopVia2 | 1 cut | 1 cut | 10 mA | 0.65 | 0.65 |
| c1, Q1 collector | Metal1 bar to a stub | 0.44 um | none | | 14.7 | |
| | Via1 to TopVia2 | 1 cut each level | as at o | | 16.1 | 0.45 to 0.77 |
| e1, Q1 emitter | Metal2 run and riser | 1.4 um and 0.6 um | none | | 5.4 | |
| | Via2 to TopVia2 | 1 cut each level | as at e2 | | 16.1 | 0.60 to 0.77 |
| c0, Q0 collector | Metal1 bar extension and riser | 0.44 um and 0.7 um | none | | 14.7 | |
| | Via1 to TopVia2 | 1 cut each level | as at o | | 16.1 | 0.45 to 0.77 |
| e0, Q0 emitter and Re | Metal2 from the strap | 4.7 um | 11.8 um | 23.6 mA | 0.69 | 0.28 |
| | e0 head of Re, sideways | 0.375 um with 5.1 mA | sheet, 4.2 um in two paths past Rb with 4.4 mA | 8.4 mA | 6.8 | 0.52 |
| | Via1 on each head of Re | 97 cuts | 97 cuts | 38.8 mA | 0.17 | 0.17 |
| gnd | Metal2 rail, sideways | 2.2 um with 27.5 mA | 2.2 um with 2.0 mA | 4.4 mA | 6.3 | 0.45 |
| | Via2, Via3, Via4 | | 54 cuts each in two stacks | 21.6 mA | | 0.32 |
| | TopVia1 | | 12 cuts in two stacks | 16.8 mA | | 0.41 |
| | TopMetal1 rail at the pin | | 2.6 um with 27.5 mA | 39 mA | | 0.71 |
| Base string | Via1 at a0 | 1 cut | 4 cuts | 1.6 mA | 1.33 | 0.33 |
| | Metal1 at a1 | 0.35 um | 0.9 um | 0.9 mA | 1.51 | 0.59 |
| | Metal2 from D2 to R1 on b1 | 0.3 um | 0.3 um | 0.6 mA | 0.88 | 0.88 |

- Each collector array has three rows of Via1 cuts along the collector bar. The first row overlaps the contact strips, so its share goes straight up. The other two rows draw theirs across the 5.55 um bar: if the rows share equally, that is 4.6 mA, or 0.83 mA per um of Metal1, and 0.96 at 8 mA.
- The emitter arrays sit on the device's own Metal2 strap, which takes the three emitters through 24 Via1 cuts (0.67 of their limit).
- The e0 sheet is 5 um tall along most of Re and steps round the Metal2 pad of Rb, above and below it. Its narrowest section carries the current of the 27 um of Re to its left.
- Two stacks under Re take each cell's current up to the TopMetal1 rail of the core, so the Metal2 rail carries no more than the current between two stacks. The core no longer draws a Metal2 rail between the cells, so the Metal2 of each cell carries none of its neighbours' current. The gnd pin is on the TopMetal1 rail at the left end.
- The base string keeps the 0.3 um Metal2 of the b1 wire and of the D2 emitter, at 0.88 of the limit, because any width added there is capacitance on the Q1 base.

## Capacitance added on the RF nodes

Capacitance of cell 2 from `signoff extract signoff/core.toml kobra_core` (Magic, capacitance only), before and after. The four cells extract alike.

| Node | Before | After |
|---|---|---|
| out to gnd | 3.72 fF | 4.27 fF |
| e2 to gnd | 2.17 fF | 2.18 fF |
| c1 to gnd | 1.82 fF | 2.66 fF |
| e1 to gnd | 2.60 fF | 2.28 fF |
| c0 to gnd | 2.27 fF | 2.89 fF |
| e0 to gnd | 19.39 fF | 24.43 fF |
| in to gnd | 2.37 fF | 2.62 fF |
| e2 to out | 0.54 fF | 1.68 fF |
| c1 to e1 | 0.58 fF | 1.69 fF |
| c0 to e0 | 0.44 fF | 1.20 fF |
| e0 to vb0 | 1.47 fF | 6.09 fF |
| e0 to bs | 0.79 fF | 1.55 fF |
| in to e0 | 0.45 fF | 0.72 fF |

The whole core extracts 526.8 fF before and 590.6 fF after. Most of the growth is on e0, under the vb0 rail and the Cb plate, where it costs neither bandwidth nor peaking. Each output tap gains 0.55 fF, against the 5 fF that the schematic estimated for a tap, and cline stays at 15 fF.

## S-parameters

The sp bench on the extracted core (`signoff sim signoff/kobra.toml sp --corner CORNER`), with Lbr at 40 pH unless a row says otherwise.

| Figure | slow_hot before | slow_hot after | typ before | typ after | fast_cold before | fast_cold after |
|---|---|---|---|---|---|---|
| S21 at 10 GHz | 10.36 dB | 10.34 dB | 11.30 dB | 11.28 dB | 12.24 dB | 12.22 dB |
| Upper -3 dB frequency | 70.21 GHz | 70.10 GHz | 98.56 GHz | 98.13 GHz | 128.0 GHz | 127.5 GHz |
| Peaking | 0 dB | 0 dB | 0 dB | 0 dB | 1.33 dB | 1.46 dB |
| Peaking, Lbr at 50 pH | 0 dB | 0 dB | 0 dB | 0 dB | 1.39 dB | 1.53 dB |
| Largest S11, 1 to 60 GHz | -13.7 dB | -13.4 dB | -16.4 dB | -15.9 dB | -19.2 dB | -18.7 dB |
| Largest S22, 1 to 60 GHz | -17.2 dB | -17.1 dB | -15.6 dB | -15.6 dB | -13.9 dB | -13.9 dB |
| Least K | 26.8 | 25.6 | 16.3 | 15.5 | 9.3 | 8.8 |
| Least K, Lbr 0 to 50 pH | 24.8 | 23.8 | 15.0 | 14.4 | 8.8 | 8.4 |

- The upper -3 dB frequency at slow_hot stays above 70 GHz with 0.10 GHz to spare, and with Lbr at 30 and 50 pH it is 69.93 and 69.96 GHz (70.02 and 70.09 GHz before).
- Peaking at fast_cold rose by 0.13 dB and stays under its 1.5 dB row with Lbr at 40 pH. With Lbr at 50 pH it is 1.53 dB.
- The core's own sign-off (`signoff run signoff/core.toml`) passes: no DRC errors, an LVS match, both planted faults caught, and the core row at 10.76 dB at slow_hot (10.78 dB before).
- The kick bench at fast_cold (`signoff sim signoff/kobra.toml kick --corner fast_cold`, extracted core) gives a ring ratio of 0.0048 with Lbr at 0, 30 and 50 pH (0.005 in the last sign-off run).

## Failures on the way

Each step was built with `make core`, checked with `signoff run signoff/core.toml --only drc,lvs` (clean at every step), extracted and run in the sp bench at slow_hot and fast_cold on the extracted core.

| Step | slow_hot upper -3 dB | fast_cold peaking | Kept |
|---|---|---|---|
| Core before the change | 70.21 GHz | 1.33 dB | |
| 1. Full arrays from Metal1 to TopMetal2 on every collector bar and emitter strap, TopMetal2 runs to the right and down | 69.93 GHz | | no |
| 2. Collectors step 2.5 um up on a Metal2 plate before they rise | 70.02 GHz | | yes |
| 3. The e1 and e2 runs go straight down from their stacks | 70.12 GHz | 1.61 dB | yes |
| 4. The emitters step 2.5 um down on a Metal5 plate, Q0's collector as Q1's | 70.06 GHz | 1.56 dB | yes |
| 5. Compact arrays (Via2 to Via4 at 27 cuts, TopVia1 at 6), 4.2 um plates, Via1 arrays 0.1 um further from the emitter | 70.20 GHz | 1.51 dB | yes |
| 6. Collector plates start inside the Metal2 of the Via1 array, which is turned to need no Metal2 beyond its cuts towards the emitter | 70.07 GHz | 1.45 dB | yes |
| 7. The e0 sheet cut to 2.3 um under the input pin | 70.05 GHz | 1.45 dB | no |
| 8. The first Via1 row of each collector 0.1 um lower, over the contact strips | 70.10 GHz | 1.46 dB | yes |

- Step 1 missed 70 GHz. Extraction showed 4.05 fF more between c1 and e1 and 3.56 fF more between e2 and out, from the sides of the collector and emitter stacks, which stood 0.23 um apart on Metal2 to Metal5 over each device. Steps 2 to 4 pulled the stacks apart.
- Step 3 gave 1.61 dB of peaking at fast_cold. We took the increase of one capacitance at a time out of the extracted netlist in all four cells and ran the sp deck again. The c0 to e0 coupling was worth 0.12 dB, c1 to e1 0.08 dB, e2 to out 0.06 dB and c0 to gnd 0.05 dB. On the netlist of step 4, the increase of c1 to gnd cost 0.40 GHz at slow_hot and 0.01 dB of peaking. The e0 sheet did not matter: with the old 4.7 um e0 column in its place the peaking was 1.59 dB.
- In step 5 the Metal2 plate of each collector still began 0.23 um from the emitter strap, and adding it to a minimal stack alone raised e2 to out from 0.78 to 1.49 fF. Step 6 starts the plate inside the array's Metal2, which now stands 0.37 um from the strap.
- Moving the collector's upper stack 0.8 um down towards the device raised c1 to gnd from 2.66 to 2.81 fF in extraction, so we left it.
- Step 7 saved 0.03 fF on the input tap, but the e0 capacitance it removed helps the bandwidth at slow_hot, so we kept the full sheet.
- Reducing cline by the 0.55 fF that each output tap gained gave 70.12 GHz at slow_hot and 1.46 dB at fast_cold in the sp deck of step 6. The bandwidth is met without it, so cline stays at 15 fF.
- Before the change the base string left the cell through a single Via1 cut at a0 and a 0.35 um Metal1 link at a1, 1.33 and 1.51 times their limits at 0.53 mA (fast_cold at 85 C). Four cuts and a 0.9 um link bring them to 0.33 and 0.59.
