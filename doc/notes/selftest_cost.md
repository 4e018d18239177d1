# Cost of the selftest transient

The selftest bench took 13.7 CPU minutes at typ and 15.3 at fast_cold on the shared 8-core machine (selftest bench, 5 GHz, schematic), so a loaded CI run could pass signoff's 30 minute time-out. A higher tone cost more in proportion.

## Profile

We profiled the first 60 ns of the sequence deck at typ (schematic, `rusage all`, perf):

| Quantity | Value |
|---|---|
| Accepted time points | 6453 |
| Rejected time points | 2475 |
| Newton iterations | 27869 |
| Mean step | 9.3 ps, the same in every part of the clock cycle |
| Matrix load share of CPU | 80% (PSP 37%, VBIC and the rest of ngspice 36%, libm 12%, r3_cmc 6%) |
| Factor and solve share | 14% |

Three things set the cost:

- The log says "Reducing trtol to 1 for xspice 'A' devices". With the controller's bridges in the circuit ngspice cuts the truncation tolerance from 7 to 1, so its step control held the step near 9.5 ps all through the run, about 21 points a period of the 5 GHz tone, and rejected over a quarter of the steps it tried.
- The tone, not the clock, sets the step. The clock's four breakpoints a cycle add about 16 short steps to some 535 a cycle. The bridges add a few more at each controller output change.
- At a higher tone the same control cuts the step in proportion, and the fixed 20 ps limit does not enter. The cost grows with the tone.

## Integration accuracy

The quantity the code rests on is the ratio of the two squarer outputs, since the DAC compares the output detector with the input detector. We measured it, and the squarer levels, between 30 and 40 ns of the sequence deck at typ (schematic) under each setting, against a reference with a 2.5 ps step (1 ps at 20 GHz):

| Tone | Setting | Accepted points in 40 ns | Rejected | Squarer ratio error | Input squarer level error |
|---|---|---|---|---|---|
| 5 GHz | gear, trtol 1, 20 ps limit (before) | 4313 | 1669 | +0.028 dB | -4.5% |
| 5 GHz | gear, xtrtol 7, 20 ps limit | 2326 | 587 | -0.087 dB | -12% |
| 5 GHz | gear, fixed 20 ps | 2100 | 0 | -0.143 dB | -12% |
| 5 GHz | gear, xtrtol 7, 10 ps limit | 4120 | 0 | -0.022 dB | -2.4% |
| 5 GHz | trapezoidal, xtrtol 7, 20 ps limit | 2101 | 0 | -0.005 dB | -1.7% |
| 20 GHz | gear, xtrtol 7, 5 ps limit | 8662 | 1771 | -0.364 dB | -22% |
| 20 GHz | trapezoidal, xtrtol 7, 5 ps limit | 8120 | 0 | +0.021 dB | -4.7% |

At ten points a period (omega h = 0.63) gear's derivative of a tone is off by about (omega h)²/3, 13%, and it adds damping. The trapezoidal rule is off by (omega h)²/12, 3%, with no damping. So gear needs about 20 points a period to hold the ratio to a few hundredths of a dB, and the trapezoidal rule holds it within 0.02 dB on ten at both tones.

## Change

The sequence deck now runs trapezoidal integration with `set xtrtol=7`, and its step limit is a tenth of the tone's period, at most 20 ps. At these settings the step stays on the limit, and no steps are rejected. The run ends at 520 ns, which leaves room for one more cycle of synchroniser latency and the last sdo bit.

The clock of both selftest decks is now a sine between 0 and vddl that crosses vddl/2 at the instants where the 50 ps pulse edges did, so it sets no breakpoints. The controller's input bridge is the only load on clk. With the pulse clock the trapezoidal transient stalled at typ at the start of a falling edge, as the note "Selftest transient stall at a falling clock edge" describes. The bench still tries a stalled run again on a step 4% and then 8% shorter, and keeps the stalled log under its step.

## Results

Both versions give the same code and figures at typ and fast_cold (selftest bench, 5 GHz, -35 dBm, schematic). S21 and 1 + S11 come from the S-parameter deck, where only the clock's shape changed.

| Corner | Version | Code | s21_5g_db | match_5g_db | code_error_db | CPU minutes |
|---|---|---|---|---|---|---|
| typ | before | 14 | 10.94 | -0.5495 | 0.3114 | 13.7 |
| typ | after | 14 | 10.94 | -0.5495 | 0.3114 | 5.0 |
| fast_cold | before | 18 | 12.37 | -0.8671 | 0.8787 | 15.3 |
| fast_cold | after | 18 | 12.37 | -0.8671 | 0.8787 | 5.4 |
| slow_cold | after | 14 | 11.34 | -0.2511 | 0.0934 | 5.6 |
| slow_hot | after | 11 | 9.461 | -0.2924 | 0.2894 | 5.5 |

The CPU minutes were measured on the shared 8-core machine with other runs going, so they read above an idle machine's. The sequence deck at typ now takes 26107 time points with none rejected and 92988 Newton iterations. done rises at 476.2 ns, as before, and sdo_code reads 14 from the five clock edges up to 501 ns, 19 ns ahead of the end of the run.

Runs of `make selftest` at typ and -35 dBm:

| Tone | Code | S21 at the tone | 20 log(1 + S11) | Code error | Time points | CPU minutes |
|---|---|---|---|---|---|---|
| 20 GHz | 14 | 10.91 dB | -0.63 dB | 0.34 dB | 104094 | 18.0 |
| 8 GHz | 14 | 10.93 dB | -0.50 dB | 0.32 dB | 41700 | 8.3 |

The bench still prints S21 at the tone under the name s21_5g_db.
