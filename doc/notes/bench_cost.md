# Cost of the detector, whole and swing benches

A CI run took 163 CPU minutes against a budget of 150, and the detector's 20 mismatch samples, the five swing runs and the five whole runs were among its largest shares. We made each of the three benches cheaper where its figures allowed it, and held them to the figures of the decks before the change (signoff sim, schematic blocks with the extracted core).

We compared the settings by their accepted time points and Newton iterations (`rusage`), which do not depend on the load of the shared machine, and measured the CPU of the finished benches with GNU time around `signoff sim` (see the table at the end).

## Detector

The deck ran gear at 10 ps, which is 20 points a period of the 5 GHz tone, and the step sat on the limit. It now runs trapezoidal integration with xmu of 0.4 on a 12.5 ps limit, 16 points a period. The ratio error moves by less than 0.01 dB, and the run takes 19% fewer iterations (detector bench, typ, nominal, schematic):

| Setting | Accepted points | Newton iterations | ratio_error_signed_db | gain_true_db | settling_pct |
|---|---|---|---|---|---|
| gear, 10 ps (before) | 10034 | 29152 | -0.0202 | 10.934 | 0.119 |
| trapezoidal, xmu 0.4, 10 ps | 10034 | 29140 | -0.0223 | 10.932 | 0.120 |
| trapezoidal, xmu 0.4, 12.5 ps (after) | 8035 | 23575 | -0.0260 | 10.934 | 0.125 |
| trapezoidal, xmu 0.4, 13.3 ps | 7557 | 22445 | -0.0184 | 10.926 | 0.109 |
| trapezoidal, xmu 0.4, 20 ps | 5035 | 15091 | -0.0669 | 10.972 | 0.121 |
| trapezoidal, xmu 0.5 (plain), 20 ps | 5035 | 15314 | -0.0629 | 10.978 | 0.118 |

The step of a tenth of the tone's period that serves the selftest sequence does not serve here. On 20 ps the true gain read at the ports rose by 0.04 dB and the ratio error by 0.047 dB, with xmu of 0.4 or without it, so the error is the trapezoidal rule's own and not its damping. A run on 16.7 ps with a shorter run-up gave -0.064 dB, so the error does not grow smoothly between 13.3 and 16.7 ps, and we kept 12.5 ps for margin.

We also tried to shorten the 20 ns ahead of t0, in which the chain runs with the tone on as it would in the trial before. At typ a 5 ns run-up moved the ratio error by less than 0.001 dB, but at slow_cold the gain stages still remember the run-up when their muted offset is read (detector bench, slow_cold, nominal, trapezoidal on 12.5 ps, schematic):

| Run-up | ratio_error_signed_db | det_offset_mv | gs_offset_mv | settling_pct |
|---|---|---|---|---|
| 20 ns | -0.0407 | 0.975 | 9.65 | 0.081 |
| 10 ns | -0.0380 | 0.895 | 7.30 | 0.082 |
| 5 ns | -0.0359 | 0.808 | 4.83 | 0.084 |

The muted gain-stage offset halves with a 5 ns run-up, so the bench would no longer show the trial it stands for. The run-up stays at 20 ns and the run at 100 ns.

The finished bench holds the ratio error within 0.007 dB of the gear deck, nominal and on the first three mismatch samples (detector bench, schematic):

| Run | ratio_error_signed_db before | after | settling_pct before | after |
|---|---|---|---|---|
| typ, nominal | -0.0202 | -0.0260 | 0.119 | 0.125 |
| slow_cold, nominal | -0.0365 | -0.0407 | 0.073 | 0.081 |
| typ, sample 1 | -0.0027 | -0.0096 | 0.135 | 0.136 |
| typ, sample 2 | -0.1281 | -0.1352 | 0.053 | 0.055 |
| typ, sample 3 | 0.0917 | 0.0854 | 0.199 | 0.206 |

Both squarers read about 3% less tone under the trapezoidal rule, so the ratio holds but the sensitivity at the preamp moves from 3.662 to 3.550 mV per dB at typ and from 5.921 to 5.715 at slow_cold. Against the trapezoidal runs on 10, 12.5 and 20 ps, the sensitivity extrapolates to about 3.63 mV per dB at zero step, so gear on 10 ps read it 1% high and the new deck reads it 2% low. At fast_cold the new deck gives a ratio error of -0.0379 dB and 4.94 mV per dB.

## Whole

ngspice lowers trtol to 1 for the controller's bridges, and the whole deck's step fell to 3.8 ps on average under its 5 ps limit. With `set xtrtol=7` the step sits on the limit. The test_en pulse keeps its 25 ns length but starts at 10 ns, and the run ends 10 ns after test_en falls, at 45 ns. The power is now the mean over one clock period, 5 to 10 ns, which differed by 0.0003 mW from the mean over two in the run before the change. Together these cut the points from 14443 to 9136 (whole bench, typ, schematic).

Trapezoidal integration with xmu of 0.4 on 10 ps, five points a period of the 10 GHz tone, read a gain of 10.845 dB against 11.158 dB (whole bench, typ, schematic), so the whole deck stays on gear.

A shorter test_en pulse moves lv_vmax. The largest lv voltage comes at the rising edge, 1.2258 V on ten_b of kobra_bias 27 ps after it, and the falling edge lifts az_det to 1.2225 V. With test_en falling 10 ns after it rose, az_det reached 1.2339 V, because the controller's sequence stood at another step (whole bench, typ, gear with xtrtol 7, schematic). The pulse therefore keeps its length and its place against the clock, and only moves by one clock period.

| Corner | Version | gain_10g_db | pdc_mw | lv_vmax_v | Accepted points |
|---|---|---|---|---|---|
| typ | before | 11.1578 | 118.8059 | 1.22587 | 14443 |
| typ | after | 11.1474 | 118.8062 | 1.22579 | 9136 |
| fast_cold | before | 12.1090 | 130.7223 | 1.28247 | 14415 |
| fast_cold | after | 12.1048 | 130.7215 | 1.28271 | 9136 |

The gain falls by 0.010 dB at typ and 0.004 dB at fast_cold, the power moves by less than 0.001 mW and lv_vmax by less than 0.3 mV (whole bench, schematic). At slow_cold the new deck gives 10.79 dB, 108.3 mW and 1.1704 V.

## Swing

Neither the integration method nor the truncation tolerance may change in the 20 GHz runs. At 20 GHz the step control with trtol of 1 takes about 0.8 ps, 60 points a period, and these settings moved the figures (swing bench, typ, schematic):

| Run | Setting | Accepted points | Figure | Before | Trial |
|---|---|---|---|---|---|
| ramped | gear, xtrtol 7, 2.5 ps | 2594 | swing_op1db_20g_dbm | 6.858 | 6.742 |
| 20 GHz, test_en low | gear, xtrtol 7, 2.4 ps | 1508 | vce_max_v | 1.5072 | 1.5031 |
| 20 GHz, test_en low | trapezoidal, xmu 0.4, xtrtol 7, 2.4 ps | 1291 | vce_max_v | 1.5072 | 1.4973 |

Two smaller changes hold the figures.

- The ramp starts at -21 dBm, 1 dB below the first level, where it started at -22 dBm. The first window then begins 0.1 ns after the start. swing_op1db_20g_dbm moved from 6.8580 to 6.8572 dBm (swing bench, typ, ramped run alone, schematic).
- The 2 GHz runs take a 5 ps limit, 100 points a period, and record 622 points after the first nanosecond where they recorded 1213. The largest Vce moved by 0.04 mV on a 5 ps limit and by 0.26 mV on 10 ps (swing bench, typ, 2 GHz with test_en low, schematic).

The 20 GHz runs cannot be shorter either. The peak of Q2 in cell 1 rises through the whole run, from 1.496 V in the first periods to 1.5044 V at 2 ns and 1.5072 V at 3 ns (swing bench, typ, 20 GHz with test_en low, schematic), so the 20 GHz Vce figures have not reached their settled value when the run ends. At 2 GHz the peaks settle by 2.5 ns.

At typ and fast_cold, each at 27 or -20 C and at 85 C, no swing figure moved by more than 0.3 mV or 0.004 dB (swing bench, typ and fast_cold, schematic). The largest moves were stack_spread_v, 0.0779 to 0.0782 V, and swing_op1db_20g_dbm, 7.040 to 7.043 dBm, both at fast_cold and 85 C. vce_max_v stays 1.5073 V at typ, 1.5158 V at fast_cold and 1.5240 V at fast_cold and 85 C.

## CPU time

User CPU seconds of `signoff sim signoff/kobra.toml BENCH --corner C`, measured with GNU time on the shared machine with up to two other runs of ours going. The load moved from run to run, so a pair of figures can differ by 10% from load alone, and the accepted points and iterations above are the firmer comparison.

| Bench | Corner and runs | Before | After |
|---|---|---|---|
| detector | typ, nominal (`--samples 0`) | 124.5 | 114.0 |
| detector | slow_cold, nominal | 156.8 | 132.9 |
| detector | fast_cold, nominal | not run | 102.9 |
| detector | typ, samples 1 to 3 (`--samples 3 -j 2`) | 422.9 | 360.5 |
| whole | typ | 360.8 | 218.2 |
| whole | fast_cold | 414.2, the old deck run by ngspice alone in a copy of the run folder | 225.6 |
| whole | slow_cold | not run | 234.4 |
| swing | typ, at 27 and 85 C (`-j 1`) | 877.5 | 772.0 |
| swing | fast_cold, at -20 and 85 C (`-j 1`) | 1025.4 | 859.5 |
| swing | slow_cold, at -20 and 85 C (`-j 2`) | not run | 824.3 |

Taken over a CI run, the detector's 20 samples fall from about 46 to 40 CPU minutes, the five whole runs from about 32 to 19 and the five swing runs from about 39 to 34, about 24 minutes in all. The 163 CPU minutes of the last CI run would then become about 139.

## Linear solver

ngspice here is built with KLU, and the configuration's spice options now select it for every run. The noise and detnoise decks go back to Sparse with `.options sparse`, because ngspice refuses a noise analysis under KLU. We ran the same decks with both solvers, one at a time:

| Deck | Sparse | KLU | Largest difference in the written results |
|---|---|---|---|
| whole, first 12 ns, typ | 81.9 s | 69.0 s | lv_vmax 1.20602 V against 1.206 V |
| selftest sequence, first 100 ns, typ | 119.5 s | 103.5 s | 2.3e-15 |
| sp, typ | | 11.4 s | 6.9e-9 in any S-parameter |

The noise bench gave 5.648 dB at typ and detnoise 0.2686 dB rms, as under Sparse alone (both before the gain cell's Ce, Rs1 and Rbs changed). A CI run with KLU and the bench changes above took 132 CPU minutes and 21 minutes of wall time on 8 cores (`.ci/run` on a clean clone), against 163 and 26 before.
