# CPU time of the benches and their time-outs

signoff stops a run after 30 minutes unless its bench sets `minutes`. We give a bench its own time-out when its longest run, taken twice as slow as we measured it, would use more than half of the default. A loaded or 2-core machine runs a bench about twice as slow as an idle one, so the time-out is at least four times the longest run.

We measured each bench at typ, fast_cold and slow_cold, one signoff run at a time (`signoff sim ... -j 1`, schematic). The machine is shared, so up to one other run of ours and the other designers' runs were going, and the figures read above an idle machine's. detector and comparator ran one nominal run a corner (`--samples 0`).

| Bench | typ | fast_cold | slow_cold | Runs in a CI run |
|---|---|---|---|---|
| sp | 0.08 | 0.11 | 0.08 | 4 corners |
| whole | 3.64 | 3.76 | 3.91 | 4 corners and the planted cell fault at typ |
| swing | 12.9 | 14.3 | 13.7 | 4 corners and fast_cold at 85 C |
| bias | 0.22 | 0.19 | 0.23 | 4 corners |
| selftest | 5.01 | 5.36 | 5.57 | 4 corners |
| detector | 1.90 | 1.71 | 2.22 | 20 mismatch samples at typ |
| comparator | 0.26 | 0.19 | 0.23 | 20 mismatch samples at typ |
| noise | 0.07 | 0.07 | 0.07 | typ |
| powerup | 0.64 | 0.55 | 0.55 | 4 corners |

All figures are CPU minutes. The whole, swing and detector rows were measured again after the changes that the note on the cost of those benches describes, with up to two other runs of ours going. Each swing figure covers two runs, the corner and the same corner at 85 C, so a swing run takes 6 to 8.3 minutes. The powerup run at slow_cold and the swing runs exit 1 after a full run, because rows on the pending list miss there.

## Time-outs

| Bench | Longest run | minutes |
|---|---|---|
| whole | 3.9 at slow_cold | 20 |
| swing | 8.3 at fast_cold and 85 C | 40 |
| selftest | 18.0 for `make selftest TONE=20G LEVEL=-35` at typ, 5.6 at 5 GHz, both before xmu was set (see the note on the selftest stall); 8.9 at 5 GHz with it | 120 |
| detector | 2.2 at slow_cold | 10 |

The selftest time-out is set by the highest tone that `make selftest` accepts, whose run takes 3.6 times the CPU of the 5 GHz run. The other benches stay on the default of 30 minutes, with their longest run under 1 minute.

## CI run

A CI run adds up to about 115 CPU minutes against the budget of 150, taking slow_hot as the slowest measured corner of each bench except selftest, which we ran there in 5.5 minutes. detector's 20 samples (about 34 minutes) and the five swing runs (33 minutes) are now the largest shares, and selftest takes about 22 minutes for its four corners, where the 13.7 and 15.3 minutes measured before at typ and fast_cold would make about 58.

That estimate fell short: the last CI run took 163 CPU minutes. The changes to the detector, whole and swing benches take an estimated 24 minutes off it (see the note on the cost of those benches). The next CI run, with those changes and the KLU solver, took 132 CPU minutes and 21 minutes of wall time on 8 cores, with 477 to 518 s of analysis in each selftest run (`.ci/run` on a clean clone).

## Detector bench after the buffered detector

The buffered detector has about 2.5 times the HBTs of the first cut, and its bench runs to 100 ns, so one run took about 3 CPU minutes and 20 samples at typ took 73 (detector bench, typ, schematic, gear at reltol 1e-4 on a 5 ps step). The bench then went to gear at the default reltol of 1e-3 on a 10 ps step, 20 points a period of the tone. The nominal ratio error at typ was 0.020 dB, against 0.018 dB on a 5 ps step at the same reltol and 0.028 dB before, and one run took 1.9 CPU minutes on the loaded machine. Trapezoidal runs of the same deck stalled in kobra_bias, and gear at reltol 1e-4 on a 10 ps step gave 0.085 dB, so the reltol matters more than the step there. With xmu of 0.4 the trapezoidal rule no longer stalls there, and the bench now runs it on a 12.5 ps step, as the note on the cost of the detector, whole and swing benches describes.

## Model, flow and the selftest's xmu

| Bench | Longest run | minutes |
|---|---|---|
| model | about 52 s of CPU at fast_cold (model bench alone, two runs at once) | 5 |
| flow | 112 s of wall time with two threads (`make flow`) | 12 |
| selftest | about 9.6 CPU minutes at slow_hot with xmu of 0.48 | 120 |

The model bench runs at the four corners and again under its planted fault, about 6 CPU minutes in all, and the flow about 2.5. With them and the selftest's xmu of 0.48, which costs about a minute more a corner, a CI run took 146 to 150 CPU minutes on 8 cores, two of its 2 GHz swing runs stalling and running again. With the 2 GHz runs on 6 ps the next took 136 CPU minutes and 1200 s of wall time (`.ci/run` on a clean clone).
