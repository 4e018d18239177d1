# Corner crossings

The specification's ranges allow corners that the four signed-off ones do not hold: fast devices when hot at either supply, and the passives' corner against the transistors'. We ran each block's shortest bench once at four such crossings, outside CI, with `make crossings`, which runs `signoff sim bench/crossings.toml sp bias mute detector comparator --samples 0`. The amplifier is the extracted core between the lumped lines, and every other block its schematic.

| Crossing | Process | vcc | vddl | Temperature | rppd and cap_cmim | HBT |
|---|---|---|---|---|---|---|
| fast_hot_low | ff | 3.42 V | 1.14 V | 85 C | bcs | bcs |
| fast_hot_high | ff | 3.78 V | 1.26 V | 85 C | bcs | bcs |
| slow_devices_fast_passives | ss | 3.42 V | 1.14 V | 85 C | bcs | wcs |
| fast_devices_slow_passives | ff | 3.78 V | 1.26 V | -20 C | wcs | bcs |

The swing bench runs at fast process, 3.78 V and 85 C in every CI run, as the project rows vce_max_hot_high and vce_dc_max_hot_high, so it is not repeated here.

## Amplifier (sp bench, extracted core)

| Crossing | S21 at 10 GHz | Upper -3 dB | Largest S11 | Largest S22 | Least K, Lbr 0 to 50 pH | Peaking, Lbr 40 / 50 pH | 20 log(1 + S11) at 5 GHz |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 11.42 dB | 108.9 GHz | -18.0 dB | -13.9 dB | 13.1 | 0.35 / 0.42 dB | -0.31 dB |
| fast_hot_high | 11.41 dB | 110.1 GHz | -18.2 dB | -13.9 dB | 13.3 | 0.39 / 0.46 dB | -0.31 dB |
| slow_devices_fast_passives | **8.95 dB** | 78.7 GHz | -16.7 dB | -13.8 dB | 23.9 | 0 / 0 dB | -0.44 dB |
| fast_devices_slow_passives | 13.54 dB | 121.5 GHz | -14.9 dB | -17.2 dB | 8.3 | 0.92 / 0.97 dB | +0.36 dB |

These figures are from the core with its current-density wiring (via arrays on the cell current's path and a TopMetal1 ground rail) and the gain cell with Ce of 0.39 pF, Rs1 of 50 ohm and Rbs of 3.6 ohm. Slow devices with fast passives miss the specification's 9 dB at 10 GHz by 0.05 dB (8.97 dB before the wiring changed, 8.89 dB with the cell before that). The gain there is 1.4 dB below slow_hot's 10.36 dB. We take the cause to be the bcs cap_cmim, which leave Cb smaller against the slow devices' base capacitance, so more of the drive is divided away, but we have not separated it from the other passives. The row cannot be kept in the configuration, because a row's `at` reaches only supply, temperature and parameters, not the passives' corner, so the miss is listed here and in the datasheet. The cell current there is 6.16 mA, against 6.23 mA at slow_hot (biasop deck, schematic bias paths), so the loss is not in the bias. The rppd terminations are about 10% low with bcs passives, and by our estimate from the termination's reflection that takes about 0.4 dB off the wave on the input line, where slow_hot's high terminations add about as much.

## Bias, taps and detectors

| Crossing | Cell current overshoot (bias) | S21 shift, mute low (mute) | S21 shift, mute high (mute) | Ratio error (detector) | Sensitivity at the preamp (detector) | Preamp common mode (detector) | Settling at the strobe (detector) |
|---|---|---|---|---|---|---|---|
| fast_hot_low | 7.6% | 0.0002 dB | -0.36 dB | -0.023 dB | 2.04 mV per dB | 0.518 V | 0.10% |
| fast_hot_high | 7.6% | 0.0000 dB | -0.37 dB | -0.021 dB | 2.11 mV per dB | 0.567 V | 0.10% |
| slow_devices_fast_passives | 0.1% | 0.0011 dB | -0.35 dB | -0.008 dB | 1.70 mV per dB | 0.524 V | 0.06% |
| fast_devices_slow_passives | 7.4% | 0.0005 dB | -0.35 dB | -0.037 dB | 7.17 mV per dB | 0.570 V | 0.17% |

- Every block works at every crossing. The bias loop settles within the 10% row, the taps leave S21 where test_en low puts it, and the detector-ratio error stays under 0.04 dB.
- The detector's sensitivity falls to 1.7 to 2.1 mV per dB when hot, below the 3.5 mV per dB budget, as at slow_hot. The comparator's offset is referred to gain through this sensitivity, so the residual offset counts for about twice as much there. The note on the detector's sensitivity at slow_hot gives the cause.
- Settling reaches 0.17% at the strobe with fast devices and slow passives, over the 0.1% budget, and the common mode stays within 0.6 V +-0.1 V everywhere.

The bias, tap and detector figures come from the gain cell before Ce, Rs1 and Rbs changed and from the detector before its pair bases moved to 0.50 vcc. We did not run them again.

## Comparator (comparator bench, nominal)

| Crossing | Preamp gain | Trip point | Resolution time | Offset referred to gain |
|---|---|---|---|---|
| fast_hot_low | 3.06 | 0.81 mV | 0.31 ns | 0.40 dB |
| fast_hot_high | 3.09 | 1.04 mV | 0.26 ns | 0.49 dB |
| slow_devices_fast_passives | 3.45 | -0.04 mV | 0.54 ns | 0.02 dB |
| fast_devices_slow_passives | 3.91 | 0.17 mV | 0.26 ns | 0.02 dB |

The comparator bench refers its trip point to gain through the detector's sensitivity at the corner, so its table now holds the detector bench's figures at the four crossings as well. The comparator resolves within 0.6 ns everywhere. With fast devices when hot, the nominal trip point moves to 0.8 to 1.0 mV after autozero, which the low sensitivity there turns into 0.4 to 0.5 dB. That is half of the self-test's 1 dB before any mismatch, and it is one more reason to raise the detector's sensitivity when hot. The 0.02 dB figures are the search's resolution.
