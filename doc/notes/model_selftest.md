# Self-test model

kobra_selftest is the self-test half of the real-number model. It takes the tone amplitudes at rfin and rfout and the controller's lines, and gives the latch output cmp. kobra_model joins it to the amplifier model kobra_amp and to the controller's RTL itself, so a sequence through kobra_model runs the same state machine as the chip. Every fitted value comes from the corner's kobra_fit.svh, included in the module body, and every other value is a named design parameter in kobra_selftest.

## Equations

The taps give each detector a tone amplitude a_in = TAP_IN_GAIN V(rfin) and a_out = TAP_OUT_GAIN V(rfout). Mute scales them by the switch's leak, MUTE_LEAK_IN or MUTE_LEAK_OUT, rather than to zero.

Each squarer output, referred to its gain-stage output, follows

F(a) = DET_GAIN_PER_V2 a² / (1 + (a / DET_SAT_V)²)

and moves toward F of its present input with the single time constant DET_TAU_S. The settling is computed in closed form from the time of the last input change, so the model needs no time step. The taps hold their 5 GHz ratios whatever the tone, because the fit gives them at 5 GHz only.

- az_det stores both squarer outputs on its falling edge. While az_det is high the gain stages see no signal. After it falls each stage gives F(t) less the stored value plus its own offset, held within plus or minus GAIN_STAGE_LINEAR_V.
- The DAC takes the output stage through r(n) = 10^(-0.05 n) and the replica takes the input stage through r(4) = 10^(-0.2), because the replica string is a copy of the DAC string with tap 4 on.
- The preamp sees v = r(n) V(out stage) - r(4) V(in stage), the order in which kobra_top wires the output detector to the DAC, the input detector to the replica, and the preamp's crossed pair b.
- az_cmp stores v on its falling edge, at the code under test. The latch turns cmp high 1 ns after the strobe's rising edge when v less the stored value exceeds CMP_OFFSET_V, so a positive offset raises every edge.
- A strobe while az_cmp is high, with no single DAC line on, or with no number at the preamp leaves cmp unknown, so the controller's code shows it.

With the square term alone, balance is r(n) TAP_OUT_GAIN² V(rfout)² = r(4) TAP_IN_GAIN² V(rfin)², which gives a voltage gain of 0.5 n - 2 + 20 log(TAP_IN_GAIN / TAP_OUT_GAIN) dB. Taps 6.02 dB apart put balance at 4.02 + 0.5 n dB, the plan's 4 + 0.5 n within 0.02 dB. The detectors see V(rfin) = a1 (1 + S11), so in S21 the edge of code n lies near 4.02 + 0.5 n + MATCH_5G_DB. The offset, the difference of the two leaks, the compression and the gain stage's range move it from there, and the model keeps each of them.

The DAC generator's drawn segment lengths, rounded to 0.01 um and run through its own sheet and head model, put every tap within 0.0045 dB of 10^(-0.05 n) in detector output, 0.002 dB in gain, at the typical sheet and at 234 and 286 ohm/sq. That is a calculation on the generator's geometry, not a simulation, and the model uses the exact ratios.

## Parameters

| Parameter | Value | Source |
|---|---|---|
| S21_5G_DB, MATCH_5G_DB | per corner | fit |
| TAP_IN_GAIN, TAP_OUT_GAIN | per corner | fit |
| DET_GAIN_PER_V2, DET_SAT_V, DET_TAU_S | per corner | fit |
| CMP_OFFSET_V | per corner | fit |
| GAIN_STEP_DB | 0.5 dB | DAC generator, 10^(-0.05) a code on a squared signal |
| REPLICA_CODE | 4 | DAC generator, replica tap |
| MUTE_LEAK_IN | 0.177 | mute switch near 100 ohm against 577 ohm and the port's 25 ohm, over the unmuted 0.806 |
| MUTE_LEAK_OUT | 0.195 | mute switch near 100 ohm against the divider's 537 ohm, over the unmuted 0.403; 3.8% of the power, the tap's "4%" |
| GAIN_STAGE_LINEAR_V | 0.3 V | the gain stages' budgeted linear range |
| GAIN_STAGE_OFFSET_IN_V, GAIN_STAGE_OFFSET_OUT_V | +40 mV, -40 mV | the muted offsets that the comparator bench applies, opposite signs |
| LATCH_DELAY_NS | 1 ns | the latch's resolve time at slow_cold |

The gain stage is held at 0.3 V because its behaviour beyond the budgeted range has not been characterised. The real stage bends further out, so the model's top codes are a floor for the chip's.

## Logic bench

The logic bench runs three Icarus benches and adds their failures. tb_kobra_ctrl checks every line of the controller in every cycle against the sequence table with an ideal comparator, and tb_reset checks that no output is unknown in or after reset. tb_model runs the controller with kobra_selftest once for each corner's kobra_fit.svh.

| tb_model check | How |
|---|---|
| Code edges | The S21 at which each code's trial turns high, found by bisection on the model's own static equations at the corner's parameters, with a -35 dBm tone. Each edge must lie above the one below. |
| Edges against the plan | Every edge below 10 dB within 0.5 dB of 4 + 0.5 n + MATCH_5G_DB, which catches a wrong step, ratio or sign in the model |
| Either side of every edge | S21 0.1 dB below and 0.1 dB above each edge that a tone can reach, the code read from sdo after done and compared with the largest code whose edge lies at or below S21 |
| Ends of the range | S21 of -10, 3, 19.5 and 30 dB |
| test_en across the clock edge | test_en rising 2, 0.5 and 0.01 ns before, at, and 0.01, 0.5 and 2 ns after a rising edge. done must rise 94 edges after that edge when test_en comes before it, 95 when it comes after, and either at the edge, and the code must not change. |
| test_en dropped | in the settle, with the taps muted, at the last strobe and in the shift, each with a 19 dB tone, then every output idle and a whole run at 6 dB giving its code |

The sequence is checked through done and sdo alone, mid-cycle, as a receiver would read them. An unknown done or sdo bit is a failure. Each failure prints a FAIL line, and a bench that prints no count stops the script with a non-zero exit.

## Results

Until the fit is merged, the runs below used stand-in parameter files that are not committed. Their values come from schematic runs: S21 and 20 log(1 + S11) from the selftest bench at each corner, the tap ratios 0.806 and 0.403 from the AC run in the note "Tap ratio off by 0.2 dB with the detectors in place", DET_GAIN_PER_V2 from the 16.1 mV that the comparator bench takes at balance at typ (1412 V/V²), scaled by each corner's sensitivity from the detector bench, DET_TAU_S of 2.8 ns from the detector's reset settling, and CMP_OFFSET_V of 0.09 mV from the comparator bench without mismatch. DET_SAT_V of 60 mV is a guess near the 54 mV that R12 of the design review implies (27 mV at x = 0.5). The figures must be run again with the fitted files.

| Run (Icarus, stand-in parameters from schematic runs) | typ | slow_hot | fast_cold | slow_cold |
|---|---|---|---|---|
| logic bench, tb_model, sequences | 69 | 75 | 65 | 59 |
| logic bench, tb_model, failures | 0 | 0 | 0 | 0 |
| edge of code 1, S21 | 4.020 dB | 4.290 dB | 3.695 dB | 4.308 dB |
| edge of code 10 | 8.549 dB | 8.821 dB | 8.222 dB | 8.840 dB |
| edge of code 20 | 13.650 dB | 13.929 dB | 13.315 dB | 13.948 dB |
| highest code reached | 26 | 29 | 24 | 21 |
| edge of the highest code | 16.80 dB | 18.73 dB | 15.40 dB | 14.47 dB |
| model-codes, centre of the error band | +0.45 dB | +0.20 dB | +0.80 dB | +0.15 dB |
| model-codes, band left at S21 | 13.65 dB | 13.40 dB | 12.80 dB | 14.45 dB |
| model-codes, worst error up to 14 dB | +0.70 dB | +0.45 dB | +1.05 dB | +0.40 dB |
| model-codes, worst error to 19.5 dB | -2.25 dB | -0.75 dB | -3.25 dB | -4.75 dB |

The centre of the band is the middle of the errors up to 10 dB, and it is nearly the negative of MATCH_5G_DB, since the self-test reads the voltage at rfin. The band is left where the error lies more than 0.25 dB and one 0.05 dB step from that centre (bench/code_band.tcl on build/model/codes_CORNER.csv).

Near the top the codes leave the quantization band for two reasons. The output detector compresses (R12 of the design review), which stretches the steps from about 13 dB and reads the gain low. Then the output gain stage reaches its 0.3 V range, and the code stops at the last code whose edge lies below that: 21 at slow_cold, where the detector gain is highest, and 29 at slow_hot. Below those points every code follows its 0.5 dB step.

The logic bench took 0.96 s of user CPU and 1.05 s of wall time on the shared machine, all three benches and four corners, and model-codes 2.9 s for the four sweeps of 311 points.

The planted fault that sends sdo LSB first, applied to a copy, gave 352 failures. Four other changes to a copy of the controller gave failures at every corner: mute released before az_det, az_cmp released after mute, the settle one cycle short and cmp inverted. A fifth, the strobe moved to the cycle after mute falls, gave only two failures a corner in tb_model, though tb_kobra_ctrl's cycle checks catch it. Both squarers settle with the same time constant from their muted levels, so their ratio holds and only the offsets show the early strobe.

## Failures met

- **Every code 0 through the top model.** model-codes at every corner, stand-in parameters. Real nets read NaN at time zero before their drivers run, and the output squarer's settling state kept the NaN from then on. The squarer now restarts settled at its new target when it holds a NaN, and the latch leaves cmp unknown when the preamp holds one, so a NaN that persists shows as a failure.
- **No edge above code 5.** logic bench, typ, stand-in parameters. The balance search ran up to 10 V at rfout, where F(a) - F(leak a) falls again because both terms meet at DET_GAIN_PER_V2 DET_SAT_V², and the search read that end as "no balance". It now spans 20 dB below to 40 dB above V(rfin).
- **Band left at 4.05 dB at typ.** The first band measure took its centre from the errors up to 14 dB, where compression already widens the steps, so the centre moved 0.05 dB and the first steps fell outside. The centre now comes from the points up to 10 dB, and a point counts as outside only beyond one sweep step, the sweep's own resolution.
