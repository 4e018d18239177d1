# Benches on the extracted core

Every bench now simulates kobra_core as Magic extracts it from the drawn layout, capacitance only, in place of the schematic core with its estimated wire loads. We ran each bench once at typ, and sp at all four corners, before and after the change (`signoff sim signoff/kobra.toml BENCH --corner CORNER -j 1`). The schematic column is the schematic core with 5 fF on each line tap and 2 fF on c0 and c1.

| Figure | Schematic | Extracted | Bench, corner |
|---|---|---|---|
| S21 at 10 GHz | 11.46 dB | 11.09 dB | sp, typ |
| Upper -3 dB frequency | 102.9 GHz | 87.7 GHz | sp, typ |
| Largest S11, 1 to 60 GHz | -18.4 dB | -15.6 dB | sp, typ |
| Largest S22, 1 to 60 GHz | -15.7 dB | -15.6 dB | sp, typ |
| Least Rollett K | 8.8 | 22.2 | sp, typ |
| Least K with Lbr at 0, 30 and 50 pH | 7.9 | 21.0 | sp, typ |
| S21 at 10 GHz | 10.55 dB | 10.19 dB | sp, slow_hot |
| Upper -3 dB frequency | 63.8 GHz | 52.6 GHz | sp, slow_hot |
| S21 at 10 GHz | 12.37 dB | 11.98 dB | sp, fast_cold |
| Upper -3 dB frequency | 143.7 GHz | 123.1 GHz | sp, fast_cold |
| Peaking above S21 at 10 GHz | 1.05 dB | 0.03 dB | sp, fast_cold |
| Least K with Lbr at 0, 30 and 50 pH | 2.96 | 13.3 | sp, fast_cold |
| S21 at 10 GHz | 11.13 dB | 10.77 dB | sp, slow_cold |
| Upper -3 dB frequency | 86.8 GHz | 73.1 GHz | sp, slow_cold |
| Gain of a 10 GHz tone | 11.50 dB | 11.12 dB | whole, typ |
| Supply power, test mode off | 109.5 mW | 109.5 mW | whole, typ |
| Largest sg13_lv voltage, test_en toggle | 1.2445 V | 1.2446 V | whole, typ |
| Output 1 dB compression at 20 GHz | 6.92 dBm | 6.82 dBm | swing, typ |
| Largest HBT Vce at 20 GHz | 1.508 V | 1.505 V | swing, typ |
| Least DC Vce of Q0, Q1 and Q2 | 1.143 V | 1.143 V | swing, typ |
| Cell current overshoot, 10% iref step | 2.71% | 2.76% | bias, typ |
| Noise figure at 20 GHz | 5.54 dB | 5.69 dB | noise, typ |
| Self-test code at 5 GHz, -35 dBm | 15 | 14 | selftest, typ |
| S21 at 5 GHz | 11.5 dB | 11.2 dB | selftest, typ |
| Code against S21 at 5 GHz | 0.26 dB | 0.05 dB | selftest, typ |
| Largest sg13_lv voltage, supply ramps | 1.2005 V | 1.2005 V | powerup, typ |

- The core costs about 0.37 dB of gain and 15 GHz of bandwidth at typ. Most of it is the bottom plate of Cby on the base of Q1, as the note on the core's wiring describes.
- The upper -3 dB frequency at slow_hot falls from 63.8 to 52.6 GHz, further below the 70 GHz row.
- The comparator and detector benches hold no part of the core, so the table leaves them out.

Both columns were run before the controller's outputs took their reset state at the operating point (see the note on the controller outputs), with the first detector chain and the 55 ohm input termination, so the taps were shorted in every .sp run. The differences between the columns stand. With the controller mended and the termination re-centred, the extracted core gives 11.20 dB at 10 GHz and 86.5 GHz at typ, 52.5 GHz at slow_hot, 121.8 GHz at fast_cold and 72.0 GHz at slow_cold (sp bench, extracted).
