# Real-number model of the amplifier and its fit

kobra_amp gives the tone amplitude at rfin and at rfout for a tone frequency and an incident wave at rfin. Its small-signal S21 is a gain at 10 GHz times a product of poles and zeros, referred to its value at 10 GHz, and its output is compressed by Rapp's law on the output amplitude. The 1 dB point therefore lies at the same output power at every frequency, and the input 1 dB point follows from the gain there. The parameters are fitted at each corner by the model bench, which writes them to kobra_fit.svh. `make model` runs the bench at the four corners, copies the four files into model/fit/CORNER/, and writes the model's gain compression at 1, 10, 20 and 40 GHz (build/model/compression.csv) and the transistor points of the 20 GHz ramp (build/model/transistor_20g.csv).

## Equations

With x the frequency in GHz and each factor taken as a squared magnitude,

|H(x)|^2 = (x/fL)^2 / (1 + (x/fL)^2) · (1 + (x/fFz)^2) / (1 + (x/fFp)^2) · (1 + (x/fLz)^2) / (1 + (x/fLp)^2) · (1 + (x/fCe)^2) / (1 + (x/fC)^2) / ((1 - (x/f0)^2)^2 + (x/(f0 Q))^2)

S21 in dB is GAIN_10G_DB + 20 log(|H(x)| / |H(10)|). For an incident amplitude a, the linear output is L = a · 10^(S21/20), and the output is

rfout_v = L / (1 + (L / OUTPUT_SAT_V)^(2p))^(1/(2p)), p = SAT_SMOOTHNESS.

rfin_v is a · 10^(MATCH_5G_DB/20) at every tone, so |1 + S11| is taken as its 5 GHz value. The model's functions s21_db(hz) and output_v(hz, incident) serve a bench and the top model alike.

## Parameters

| Parameter | Stands for | Fitted from |
|---|---|---|
| GAIN_10G_DB | S21 at 10 GHz, dB | model_sp, S21 from 20 MHz to 110 GHz |
| LOW_CORNER_GHZ | high-pass of the coupling and the bench bias tees | model_sp |
| FEED_POLE_GHZ, FEED_ZERO_GHZ | shelf of the Q0 base feed below 1 GHz | model_sp |
| LOSS_POLE_GHZ, LOSS_ZERO_GHZ | shelf of the line loss | model_sp |
| CE_ZERO_GHZ | zero of Ce in the emitter network | model_sp |
| CELL_POLE_GHZ | pole of the cells and lines | model_sp |
| LINE_PAIR_GHZ, LINE_PAIR_Q | complex pole pair of the lines near their cutoff | model_sp |
| OUTPUT_SAT_V, SAT_SMOOTHNESS | Rapp's law at the output, V into 50 ohm | model_ramp |
| S21_5G_DB | S21 at 5 GHz, dB | model_sp |
| MATCH_5G_DB | 20 log\|1 + S11\| at 5 GHz | model_sp |
| TAP_IN_GAIN, TAP_OUT_GAIN | voltage at each detector input over the voltage at rfin or rfout, 5 GHz | model_sp, .ac at 5 GHz |
| DET_GAIN_PER_V2, DET_SAT_V | detector law at the gain stage's differential output | model_det |
| DET_TAU_S | time to 63% of the first step of the detector output | model_det |
| CMP_OFFSET_V | residual comparator offset, nominal | not measured, 0 |

The detector law is out = DET_GAIN_PER_V2 a^2 / (1 + (a/DET_SAT_V)^6)^(1/3), with a the tone amplitude at the detector input. The parameter file states it in its header comment.

## Runs and fits

The bench runs three decks through the run's header and netlist, so the core is the extracted one.

- model_sp is kobra_top with the DAC, comparator and controller taken out, test_en high, mute low and both detectors reset, between the bench bias tees. It runs .sp from 10 MHz to 200 GHz and an .ac at 5 GHz for the tap ratios. The deck is derived from spice/kobra_top.spice when the bench runs, so it follows the top level.
- model_ramp is the same amplifier without the detectors, test_en low, with the swing bench's ramped 20 GHz drive from -31 to +2 dBm, read at 23 levels.
- model_det is one kobra_det behind kobra_bias, its input driven at 5 GHz in nine steps from 2 to 30 mV, each held 6 ns, after az_det falls with the tone off.

S21 is fitted by Levenberg-Marquardt on dB from 20 MHz to 110 GHz, with the points from 1 to 70 GHz weighted three times. The compression law keeps the transistors' small-signal gain (the mean of the first three levels, -30 to -26 dBm) and their 1 dB point, and only SAT_SMOOTHNESS is fitted to the whole curve. The detector law is fitted to the relative error of its output.

The bench then compiles kobra_amp with the new file and drives it in Icarus. s21_error_db is |model S21 - transistor S21| at 10 GHz, and op1db_20g_dbm is the model's output at the 1 dB point of a drive stepped by 0.05 dB from -30 dBm at 20 GHz, referred to the model's own small-signal S21 there.

## Figures

Model bench, extracted core with its current-density wiring, one `signoff sim` run a corner (the runs of `make model`):

| Figure | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| op1db_20g_dbm, model | 6.629 | 5.552 | 7.484 | 6.667 |
| Output 1 dB point at 20 GHz, transistors (model_ramp) | 6.629 | 5.552 | 7.484 | 6.668 |
| s21_error_db | 0.0056 | 0.0008 | 0.0079 | 0.0003 |
| Worst model error, 1 to 70 GHz, dB | 0.057 | 0.041 | 0.044 | 0.056 |
| S21 at 10 GHz, transistors, dB | 11.290 | 10.345 | 12.225 | 10.951 |
| Worst error of the compression law over the ramp, dB | 0.127 | 0.081 | 0.192 | 0.136 |
| Worst error of the detector law, 2 to 30 mV | 1.4% | 0.6% | 3.6% | 2.8% |
| DET_TAU_S, ns | 1.10 | 1.25 | 0.98 | 1.28 |
| MATCH_5G_DB | -0.001 | 0.175 | -0.270 | 0.284 |

The runs before the core's current-density wiring gave figures within 0.02 dB of these (op1db_20g_dbm 6.643 dBm at typ, s21_error_db 0.0059 dB).

The transistor 1 dB point of model_ramp reads 0.2 to 0.3 dB below the swing bench's (6.9 dBm at typ). The swing bench refers its gain to its levels at -20, -16 and -12 dBm, where model_ramp already shows 0.02 to 0.12 dB of compression, so its reference is lower and its 1 dB point later.

At typ, slow_hot and slow_cold the fit puts the line-loss shelf's pole and zero within 2% of each other, so the shelf has no weight there and the droop from 1 to 60 GHz is carried by the cell pole and the Ce zero. At fast_cold the fit moves the shelf below 1 GHz, where its zero at 0.74 GHz cancels the feed zero and its pole at 1.0 GHz shapes the feed's roll-off. The names of these four parameters therefore say what they were meant for, not what each fit makes of them.

## CPU

User CPU seconds of `signoff sim signoff/kobra.toml model --corner C`, measured with GNU time, two runs of ours going at a time on the shared machine:

| Corner | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| CPU, s | 43.2 | 37.9 | 52.4 | 41.1 |

The S21 fit takes about 7 s of each run. A CI run spends about 3 CPU minutes on the four corners, and as much again on the planted fault. The bench's time-out is 5 minutes, about six times the longest run.

## Failures met

- The first sp deck stopped on a singular matrix at node sdo, which only a capacitor held. The deck now ends sdo and done in resistors (model bench, typ, extracted core).
- The ramp stalled at fast_cold and slow_cold with "Timestep too small" in the bias generator's sink QK1 at the first time point. Without the detectors the gain-stage bias lines ibgs_i and ibgs_o were open. They are now loaded by PMOS diodes as the gain stages load them, and the preamp's line ibpre as the preamp loads it (model bench, fast_cold and slow_cold, extracted core).
- The detector law gain a^2 / (1 + (a/sat)^2) missed the typ points by -10% to +12% from 2 to 30 mV, because the gain stage clips near 0.6 V and the knee is sharper than a squarer's own. The sixth-power law holds within 1.4% there (model bench, typ, extracted core).
- A Rapp law with its gain, saturation and smoothness all free put the model's 1 dB point 0.16 dB above the transistors' at typ (6.888 against 6.732 dBm), with the law within 0.10 dB of the ramp. The law now keeps the transistors' gain and 1 dB point and fits only its smoothness (model bench, typ, extracted core).
- With the first planted fault, RS2 of kobra_bias ten times too long, the law is soft enough to compress at -30 dBm already, and the model's stepped drive, referred to its first levels, read 1.41 dBm against the law's -0.12 dBm. The model's 1 dB point is now referred to its own small-signal S21 at the tone (model bench with the fault, typ, extracted core).
- With that fault at fast_cold the ramp stalls at 9.89 ns, near +2 dBm, on a 3e-24 s step in the bias generator's QS1, so the fault leaves the row unmeasured there and signoff counts it as an error, not a catch. The other three corners fail the row, with -0.234 dBm at typ, -3.587 dBm at slow_hot and -3.782 dBm at slow_cold (model bench with the fault, four corners, schematic with the extracted core). At typ it fails by 0.23 dB only.
- We looked for a milder slip that still fails the row but leaves a value at every corner, and found none. Each candidate below was patched alone and run on the model bench at the four corners (schematic with the extracted core). Figures are op1db_20g_dbm in the order typ, slow_hot, fast_cold, slow_cold.

| Slip | op1db_20g_dbm | What went wrong |
|---|---|---|
| RS2 l=4.764e-6, a wrong digit | 1.829, 0.712, stall, 1.418 | fast_cold stalls at 9.99 ns on QHD1, no corner below 0 |
| RBR l=4.616e-6, the replica's Rb ten times short | 4.756, 2.301, 6.563, 4.660 | every corner measured, none below 0 |
| RC2 l=8.53e-6, two digits swapped | 6.610, 5.326, 7.457, stall | slow_cold stalls at the first time point on QHD2 |
| RC2 w=1e-6, a wrong digit | stall, stall, 7.279, stall | QS2 saturates, three corners stall |
| xrto w=100e-6, back termination ten times low | 3.675, fit fails, 4.563, 3.599 | CELL_POLE_GHZ runs to infinity at slow_hot |
| xrto w=1e-6, back termination ten times high | 10.194, 8.841, fit fails, 9.975 | the 1 dB point rises |
| lout=9p, a dropped digit | 5.879, 4.838, 6.647, fit fails | CE_ZERO_GHZ runs to infinity at slow_cold |
| le=200p or le=2p | within 0.3 dB of the clean figures | |
| lbr=400p in kobra_top | 6.811, 5.986, fit fails, 6.842 | CE_ZERO_GHZ runs to infinity at fast_cold |

- A slip in the split scales the cells' current by a ratio of resistors, so it bites at every corner alike. The clean 1 dB points at slow_hot and fast_cold are only 1.9 dB apart, so a slip that takes slow_hot 1 dB below 0 leaves fast_cold near +1 dBm, and the ramp's +2 dBm drive then lies some 9 dB past its input 1 dB point. RS2 l=4.764e-6 already stalls there with slow_hot still at 0.712 dBm. With that slip the supply current at fast_cold falls from 31.0 to 16.9 mA (an .op of the fast_cold ramp deck run by hand). The same deck as a transient shows the output peaking at 0.22 V near 6.5 ns and falling to 0.08 V by 9.9 ns while the drive still rises, with vb0 steady within 4 mV, so the stall comes from the overdriven amplifier and not from the bias loop.
- A short replica base resistor (RBR) spares fast_cold, where beta is highest, but RBR ten times short already removes 90% of the replica's base drop and takes only 3.25 dB off at slow_hot. The slips in the terminations and the lines move the S21 shape enough that a pole or zero of the fit runs off at one corner, so the bench gives no value there.
- A pole or zero that a curve does not need ran off to infinity in the fit, and the parameter file refused it, so a rippled S21 gave no value. Each is now held between 1 MHz and 10 THz (the Q between 0.05 and 100), where it moves S21 below 200 GHz by less than 0.01 dB. The clean fits at the four corners are unchanged to the printed digits (model bench, extracted core).
- With that, the back termination ten times too wide (xrto w=100e-6 in kobra_top) gives a value at every corner and misses model_s21_error at two: 0.629 dB at typ, 0.461 at slow_hot, 0.794 at fast_cold and 0.440 at slow_cold, with S21 at 10 GHz falling to 2.5 to 4.5 dB (model bench with the fault, four corners, extracted core). It is the planted fault model_rto_width, and the row it names is model_s21_error. The split resistor slip, which failed op1db_20g at three corners but stalled at fast_cold, is no longer planted.
