# Self-test model

kobra_selftest is the self-test half of the real-number model. It takes the tone amplitudes at rfin and rfout and the controller's lines, and gives the latch output cmp. kobra_model joins it to the amplifier model kobra_amp and to the controller's RTL itself, so a sequence through kobra_model runs the same state machine as the chip. Every fitted value comes from the corner's kobra_fit.svh, included in the module body, and every other value is a named design parameter in kobra_selftest.

## Equations

The taps give each detector a tone amplitude a_in = TAP_IN_GAIN V(rfin) and a_out = TAP_OUT_GAIN V(rfout). Mute scales them by the switch's leak, MUTE_LEAK_IN or MUTE_LEAK_OUT, rather than to zero.

Each squarer output, referred to its gain-stage output, follows

F(a) = DET_GAIN_PER_V2 a² / (1 + (a / DET_SAT_V)⁶)^(1/3)

The fit reads this law at the gain stage's output, so it carries the stage's own compression, and the model adds no limit of its own.

and moves toward F of its present input with the single time constant DET_TAU_S. The settling is computed in closed form from the time of the last input change, so the model needs no time step. The taps hold their 5 GHz ratios whatever the tone, because the fit gives them at 5 GHz only.

- az_det stores both squarer outputs on its falling edge. While az_det is high the gain stages see no signal. After it falls each stage gives F(t) less the stored value plus its own offset.
- The DAC takes the output stage through r(n) = 10^(-0.05 n) and the replica takes the input stage through r(4) = 10^(-0.2), because the replica string is a copy of the DAC string with tap 4 on.
- The preamp sees v = r(n) V(out stage) - r(4) V(in stage), the order in which kobra_top wires the output detector to the DAC, the input detector to the replica, and the preamp's crossed pair b.
- az_cmp stores v on its falling edge, at the code under test. The latch turns cmp high 1 ns after the strobe's rising edge when v less the stored value exceeds CMP_OFFSET_V, so a positive offset raises every edge.
- A strobe while az_cmp is high, with no single DAC line on, or with no number at the preamp leaves cmp unknown, so the controller's code shows it.

With the square term alone, balance is r(n) TAP_OUT_GAIN² V(rfout)² = r(4) TAP_IN_GAIN² V(rfin)², which gives a voltage gain of 0.5 n - 2 + 20 log(TAP_IN_GAIN / TAP_OUT_GAIN) dB. Taps 6.02 dB apart put balance at 4.02 + 0.5 n dB, the plan's 4 + 0.5 n within 0.02 dB. The detectors see V(rfin) = a1 (1 + S11), so in S21 the edge of code n lies near 4.02 + 0.5 n + MATCH_5G_DB. The offset, the difference of the two leaks and the compression move it from there, and the model keeps each of them.

The DAC generator's drawn segment lengths, rounded to 0.01 um and run through its own sheet and head model, put every tap within 0.0045 dB of 10^(-0.05 n) in detector output, 0.002 dB in gain, at the typical sheet and at 234 and 286 ohm/sq. That is a calculation on the generator's geometry, not a simulation, and the model uses the exact ratios.

## Parameters

| Parameter | Value | Source |
|---|---|---|
| S21_5G_DB, MATCH_5G_DB | per corner | fit |
| TAP_IN_GAIN, TAP_OUT_GAIN | per corner | fit |
| DET_GAIN_PER_V2, DET_SAT_V, DET_TAU_S | per corner | fit |
| CMP_OFFSET_V | 0 at every corner | fit file; not measured, the nominal comparator is symmetric |
| GAIN_STEP_DB | 0.5 dB | DAC generator, 10^(-0.05) a code on a squared signal |
| REPLICA_CODE | 4 | DAC generator, replica tap |
| MUTE_LEAK_IN | 0.177 | mute switch near 100 ohm against 577 ohm and the port's 25 ohm, over the unmuted 0.806 |
| MUTE_LEAK_OUT | 0.195 | mute switch near 100 ohm against the divider's 537 ohm, over the unmuted 0.403; 3.8% of the power, the tap's "4%" |
| GAIN_STAGE_OFFSET_IN_V, GAIN_STAGE_OFFSET_OUT_V | +40 mV, -40 mV | the muted offsets that the comparator bench applies, opposite signs |
| LATCH_DELAY_NS | 1 ns | the latch's resolve time at slow_cold |

## Logic bench

The logic bench runs three Icarus benches and adds their failures. tb_kobra_ctrl checks every line of the controller in every cycle against the sequence table with an ideal comparator, and tb_reset checks that no output is unknown in or after reset. tb_model runs the controller with kobra_selftest once for each corner's kobra_fit.svh.

| tb_model check | How |
|---|---|
| Code edges | The S21 at which each code's trial turns high, found by bisection on the model's own static equations at the corner's parameters, with a -35 dBm tone. Each edge must lie above the one below. |
| Edges against the plan | Every edge below 10 dB within 0.5 dB of 4 + 0.5 n + MATCH_5G_DB, which catches a wrong step, ratio or sign in the model |
| Either side of every edge | S21 0.1 dB below and 0.1 dB above each edge that a tone can reach, the code read from sdo after done and compared with the search run on the static equations at that S21 |
| Ends of the range | S21 of -10, 3, 19.5 and 30 dB |
| test_en across the clock edge | test_en rising 2, 0.5 and 0.01 ns before, at, and 0.01, 0.5 and 2 ns after a rising edge. done must rise 94 edges after that edge when test_en comes before it, 95 when it comes after, and either at the edge, and the code must not change. |
| test_en dropped | in the settle, with the taps muted, at the last strobe and in the shift, each with a 19 dB tone, then every output idle and a whole run at 6 dB giving its code |

The sequence is checked through done and sdo alone, mid-cycle, as a receiver would read them. An unknown done or sdo bit is a failure. Each failure prints a FAIL line, and a bench that prints no count stops the script with a non-zero exit.

## Results

The figures below use the fitted files in model/fit, from the model bench's runs on the extracted core with its current-density wiring.

| Run (Icarus, fitted parameters) | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| logic bench, tb_model, sequences | 73 | 77 | 69 | 69 |
| logic bench, tb_model, failures | 0 | 0 | 0 | 0 |
| edge of code 1, S21 | 4.554 dB | 4.742 dB | 4.275 dB | 4.844 dB |
| edge of code 10 | 9.055 dB | 9.242 dB | 8.779 dB | 9.348 dB |
| edge of code 20 | 14.105 dB | 14.257 dB | 13.898 dB | 14.462 dB |
| highest code reached, its edge | 28, 19.26 dB | 30, 19.83 dB | 26, 18.39 dB | 26, 18.83 dB |
| model-codes, centre of the error band | -0.025 dB | -0.100 dB | +0.225 dB | -0.150 dB |
| model-codes, worst error of the graded codes | -0.30 dB | -0.50 dB | +0.45 dB | -0.65 dB |
| model-codes, worst error to 19.5 dB | -1.50 dB | -0.85 dB | -2.25 dB | -2.25 dB |
| model code at the transistors' S21 at 5 GHz | 14 at 11.37 dB | 12 at 10.55 dB | 16 at 12.19 dB | 13 at 11.11 dB |
| selftest bench code, transistors | 14 | 12 | 16 | 13 |

The transistor codes and S21 come from the selftest bench in the last CI run (extracted core, with the bench's xmu of 0.48 and the core's current-density wiring). At each corner the model gives the transistors' code at the transistors' S21.

The edges sit above 4 + 0.5 n dB by MATCH_5G_DB and about 0.06 dB more, because the self-test reads the voltage at rfin. The band is left where an error lies more than 0.25 dB and one 0.05 dB step from the centre of the errors up to 10 dB (bench/code_band.tcl on build/model/codes_CORNER.csv). At slow_hot and slow_cold, where MATCH_5G_DB is 0.18 and 0.29 dB, the first codes already lie beyond that band, so the tool reports the band left at 4 dB there, while every error up to 14 dB stays within 0.65 dB.

Near the top the output detector compresses (R12 of the design review), which stretches the steps from about 14 dB and reads the gain low, and above 30 dB of gain the squarers saturate so far that the code falls back. Below 14 dB every code follows its 0.5 dB step.

The logic bench took 0.96 s of user CPU and 1.05 s of wall time on the shared machine, all three benches and four corners, and model-codes 2.9 s for the four sweeps of 311 points.

The planted fault that sends sdo LSB first, applied to a copy, gave 352 failures. Four other changes to a copy of the controller gave failures at every corner: mute released before az_det, az_cmp released after mute, the settle one cycle short and cmp inverted. A fifth, the strobe moved to the cycle after mute falls, gave only two failures a corner in tb_model, though tb_kobra_ctrl's cycle checks catch it. Both squarers settle with the same time constant from their muted levels, so their ratio holds and only the offsets show the early strobe.

## Failures met

The first runs used stand-in parameter files made from schematic figures, before the fit existed. They were never committed.

- **Every code 0 through the top model.** model-codes at every corner, stand-in parameters. Real nets read NaN at time zero before their drivers run, and the output squarer's settling state kept the NaN from then on. The squarer now restarts settled at its new target when it holds a NaN, and the latch leaves cmp unknown when the preamp holds one, so a NaN that persists shows as a failure.
- **No edge above code 5.** logic bench, typ, stand-in parameters. The balance search ran up to 10 V at rfout, where F(a) - F(leak a) falls again because both terms meet at DET_GAIN_PER_V2 DET_SAT_V², and the search read that end as "no balance". It spanned 20 dB below to 40 dB above V(rfin), and with the fitted law, whose knee is sharper, 20 dB either side.
- **Code 24 at 30 dB, 28 expected.** logic bench, typ, fitted parameters. Far above the range the squarers saturate and the code falls back, which the expected code, taken as the largest code whose edge lies below S21, did not allow for. The expected code now comes from the search itself on the static equations.
- **Band left at 4.05 dB at typ.** The first band measure took its centre from the errors up to 14 dB, where compression already widens the steps, so the centre moved 0.05 dB and the first steps fell outside. The centre now comes from the points up to 10 dB, and a point counts as outside only beyond one sweep step, the sweep's own resolution.
