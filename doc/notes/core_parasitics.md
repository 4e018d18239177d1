# Wiring capacitance of the gain cell

The drawn core loses bandwidth to capacitance that the schematic cell does not have. We listed it node by node from Magic's extraction (`signoff extract signoff/core.toml kobra_core`, capacitance only), measured what each node's share costs, and re-routed the cell where the wiring could be made shorter. Device sizes, the cell's topology and the pins are unchanged, and the four cells stay identical instances in one orientation.

## Capacitance by node

Capacitance to gnd on the signal nodes of one cell (all four cells extract alike), before and after the changes below. The first ten rows are the ten largest before. The Now column is the drawn core as it stands, with the later Ce, Rs1 and Rbs of the slow_hot bandwidth work and the via arrays that the note on DC current density describes.

| Node | Before | After | Now | What carries it |
|---|---|---|---|---|
| b1 | 17.48 fF | 7.15 fF | 6.25 fF | before the Metal5 bottom plate of Cby, after its TopMetal1 top plate |
| e0 | 15.81 fF | 15.90 fF | 24.43 fF | the 40 um contacts of Re and the Metal2 up to the Q0 emitter |
| a2 | 6.45 fF | 15.10 fF | 15.01 fF | before the top plate of Cby, after its Metal5 bottom plate |
| d1 | 5.98 fF | 6.68 fF | 6.69 fF | TopMetal1 top plate of Cd1 and the riser from Rs1 |
| bs | 5.15 fF | 5.09 fF | 4.70 fF | Metal5 bottom plate of Cb |
| out | 4.12 fF | 3.72 fF | 4.27 fF | output pin on TopMetal2, Q2 collector riser, R3 |
| b2 | 3.25 fF | 3.04 fF | 3.04 fF | Metal2 from Rs2 and R2 to the Q2 base |
| in | 2.58 fF | 2.59 fF | 2.62 fF | input pin and the top plate of Cb |
| e1 | 2.58 fF | 2.60 fF | 2.28 fF | Q1 emitter to its Le pin |
| e2 | 2.55 fF | 2.17 fF | 2.18 fF | Q2 emitter to its Le pin |
| c0 | 2.27 fF | 2.27 fF | 2.89 fF | Q0 collector to its Le pin |
| c1 | 2.26 fF | 1.82 fF | 2.66 fF | Q1 collector to its Le pin |
| b0 | 1.97 fF | 1.52 fF | 1.52 fF | Rb, Rbs and the Q0 base |
| d2 | 1.97 fF | 1.97 fF | 1.97 fF | top plate of Cd2 |

The table below lists the largest couplings between these nodes.

| Nodes | Before | After | Now | Across |
|---|---|---|---|---|
| a2, b1 | 3.64 fF | 3.34 fF | 3.34 fF | Cby |
| b1, d1 | 0.50 fF | 1.59 fF | 1.69 fF | Rs1 |
| a2, d1 | 1.15 fF | 0.33 fF | 0.33 fF | |
| bs, in | 1.13 fF | 1.09 fF | 1.08 fF | Cb |
| b0, e0 | 0.75 fF | 0.66 fF | 0.79 fF | Q0 base and emitter |
| c1, e1 | 0.69 fF | 0.58 fF | 1.69 fF | Q1 collector and emitter |
| b2, d2 | 0.51 fF | 0.51 fF | 0.51 fF | Rs2 |
| e2, out | 0.50 fF | 0.54 fF | 1.68 fF | Q2 emitter and collector |
| b2, e2 | 0.45 fF | 0.45 fF | 0.50 fF | Q2 base and emitter |
| c0, e0 | 0.44 fF | 0.44 fF | 1.20 fF | Q0 collector and emitter |

Outside this list, d1 and r1 share 2.97 fF of fringe between the plates of Cd1 and e0 couples 1.34 fF to vb0 (6.09 fF now, under the vb0 rail). The whole core extracts 521.97 fF of wiring before, 508.28 fF after and 590.61 fF now.

## What each node costs

We took the extracted netlist of the drawn core as it was, set the capacitance to gnd of one node to zero in all four cells, and ran the sp bench's deck at slow_hot again. The extracted core gives 52.48 GHz there.

| Left out | Upper -3 dB frequency |
|---|---|
| nothing | 52.48 GHz |
| b1, 17.5 fF | 59.30 GHz |
| out, 4.1 fF | 54.95 GHz |
| bs, 5.2 fF | 54.59 GHz |
| in, 2.6 fF | 54.30 GHz |
| a2, 6.5 fF | 54.14 GHz |
| e2, 2.6 fF | 53.91 GHz |
| b0, 2.0 fF | 53.82 GHz |
| c1, 2.3 fF | 53.11 GHz |
| d1, r1 or r2 | 52.44 to 52.47 GHz |
| e0, 15.8 fF | 52.11 GHz |
| e1, 2.6 fF | 51.91 GHz |
| b2, 3.3 fF | 51.79 GHz |
| c0, 2.3 fF | 51.40 GHz |
| d2, 2.0 fF | 51.36 GHz |
| in, out, b0, e2 and c1 | 59.61 GHz |
| those, b1, a2 and bs | 71.39 GHz |

- Moving the 17.5 fF of b1 onto a2 in the same netlist, which is what turning Cby over does, gave 52.54 GHz at slow_hot and 86.58 GHz at typ, against 52.48 and 86.52 GHz. Cby ties a2 to b1 with 2 pF, about 1 ohm at 80 GHz, so a plate on a2 loads the Q1 base just as one on b1 does. Only a smaller Cby would take its plate off the Q1 base.
- The capacitance on c0, e1, b2 and d2 helps: it belongs to the Le sections and to the Q2 base network. We did not add any.
- Most of what is left is the plates of Cby and Cb, which the layout cannot change. Without any capacitance on b1, a2 and bs as well as on the pins, b0, e2 and c1, slow_hot would reach 71.4 GHz.
- A Metal4 shield under Cby tied to e1 would carry the plate's current to the Q1 emitter instead of the substrate. In the extracted netlist after step 3 below, with the 15 fF from a2 to gnd replaced by 60 fF from a2 to e1 and 15 fF from e1 to gnd, typ fell from 87.5 to 68.4 GHz, because the shield adds to the base-emitter capacitance of Q1. We did not draw it.

## Changes to the layout

Each step was built with `make core`, checked with `signoff run signoff/core.toml --only drc,lvs`, extracted, and run in the sp bench's deck at typ and slow_hot on the extracted core.

| Step | typ | slow_hot |
|---|---|---|
| Drawn core as it was | 86.52 GHz | 52.48 GHz |
| 1. Cby turned over, Rs1 and R1 on the b1 wire | 86.87 GHz | 52.86 GHz |
| 2. Rb and Rbs beside the Q0 base, R3 above Q2 | 87.23 GHz | 53.52 GHz |
| 3. Q1 collector and Q2 emitter on TopMetal2 to their Le pins | 87.54 GHz | 53.85 GHz |

1. The top plate of Cby is now b1 and its Metal5 bottom plate a2, and the schematic lists Cby's plates in that order, which LVS checks. Rs1 and R1 sit with one contact on the b1 wire, so the 10 um riser up to Rs1 and the 5 um link down to R1 are gone. The wire from Rs1 to Cd1 grew instead, on d1, where capacitance costs nothing. b1 and a2 together fell from 23.9 to 22.3 fF, all of it wiring.
2. Rbs stands above Cb with its bs contact on a via stack into the bottom plate, and Rb moved right so that its top contact meets Rbs beside the Q0 base. b0 fell from 1.97 to 1.52 fF. R3 stands above Q2 at the b2 wire, and the output via stack moved down to the Q2 collector, so out fell from 4.12 to 3.72 fF.
3. The Q1 collector and the Q2 emitter rise on a single-cut stack beside Q1 and Q2 and run on TopMetal2 to their Le pins, in place of Metal1 and Metal2 around the cell's edge. c1 fell from 2.26 to 1.82 fF and e2 from 2.55 to 2.17 fF.

- In step 1, Rs1 first sat 0.30 um below D2, and the kit's deck (`signoff run signoff/core.toml --only drc,lvs`) gave four pSD.b and four EXTB.c errors (pSD and EXTBlock closer than 0.31 um to the pSD of D2). Rs1 moved down by 0.05 um, and the deck ran clean.
- The Le and output stacks were single-cut before these changes and stayed so after them, though they carry the cell current. The note on DC current density replaces them with via arrays.

## Result

The drawn core after step 3 passes its own sign-off (`signoff run signoff/core.toml`) with no DRC errors, an LVS match, both planted faults caught, and the core row at 10.70 dB at slow_hot (12.57 dB at most over its three corners). The table compares the sp bench on the extracted core (`signoff sim signoff/kobra.toml sp --corner CORNER`) before and after.

| Figure | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| S21 at 10 GHz, before | 11.20 dB | 10.25 dB | 12.15 dB | 10.85 dB |
| S21 at 10 GHz, after | 11.24 dB | 10.28 dB | 12.18 dB | 10.89 dB |
| Upper -3 dB frequency, before | 86.5 GHz | 52.5 GHz | 121.7 GHz | 72.0 GHz |
| Upper -3 dB frequency, after | 87.5 GHz | 53.9 GHz | 121.2 GHz | 73.1 GHz |
| Largest S11, 1 to 60 GHz, before | -17.1 dB | -14.2 dB | -20.8 dB | -15.2 dB |
| Largest S11, 1 to 60 GHz, after | -17.4 dB | -14.4 dB | -21.2 dB | -15.5 dB |
| Largest S22, 1 to 60 GHz, before | -15.6 dB | -17.1 dB | -13.9 dB | -17.1 dB |
| Largest S22, 1 to 60 GHz, after | -15.6 dB | -17.2 dB | -13.9 dB | -17.2 dB |
| Least K, Lbr at 40 pH, before | 22.0 | 33.6 | 13.6 | 23.2 |
| Least K, Lbr at 40 pH, after | 20.6 | 31.9 | 12.5 | 21.9 |
| Peaking, before | 0 dB | 0 dB | 0 dB | 0 dB |
| Peaking, after | 0 dB | 0 dB | 0 dB | 0 dB |

With Lbr at 0, 30 and 50 pH the least K at fast_cold is 16.9, 13.4 and 12.1 (17.9, 14.4 and 13.2 before), and the upper -3 dB frequency 134.4, 127.3 and 115.9 GHz. At 50 pH S21 peaks 0.01 dB above its 10 GHz value.

- The re-routing wins 1.0 GHz at typ, 1.4 GHz at slow_hot and 1.2 GHz at slow_cold, and loses 0.6 GHz at fast_cold, where the bandwidth is 121 GHz. The 70 GHz row at slow_hot stays open at 53.9 GHz.
- K fell by 1.0 to 1.7 at the four corners and stays far above 1.2. The base return of Q1 sets it. Leaving out all of b1's capacitance, as in the study above but at typ, took K from 22.0 to 13.0.
- The kick bench at fast_cold (`signoff sim signoff/kobra.toml kick --corner fast_cold`, extracted core) gives a ring ratio of 0.0050 with Lbr at 0 pH and 0.0048 at 30 and 50 pH, against 0.005 in the last sign-off run.
- The swing bench at fast_cold (`signoff sim signoff/kobra.toml swing --corner fast_cold`, extracted core) gives a largest Vce of 1.515 V at 20 GHz and 1.524 V at 85 C with the 2 GHz drive, against 1.516 and 1.524 V in the last sign-off run. Both rows stay open as before.
