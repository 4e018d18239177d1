# Detector tail units with test_en low

The swing run at fast process, 3.78 V and 85 C with the 2 GHz drive and test_en low gave a largest HBT Vce of 1.524 V, and it was not in the gain cells. We printed every collector-emitter pair of that deck: all 16 tail units of the output detector sat at 1.524 V, while the core's largest was 1.473 V (swing bench, fast_cold at 85 C and 3.78 V, extracted core, schematic detector).

## Cause

With test_en low vbdet is low and the tail units carry no current. The pair's common emitter then follows the tone at the pair bases, which the always-on follower still drives, less a Vbe near zero current. The pair bases sit at np, 0.52 vcc or 1.96 V at 3.78 V, and the 2 GHz tone adds 0.25 V at its peaks, so the tail node rode up to 1.52 V with the tail units' emitters at gnd.

## Attempts

- A 40 kohm bleed from the tail to gnd (about 30 uA) lowered the peak by 6 mV only. The pair conducts hard at the tone's peaks and charges the tail node faster than any small bleed discharges it, so the node stays near the peak less a Vbe.
- Lowering np by 70 mV (Rb from 10.7 to 11.4 kohm, Rc from 18.7 to 18.0 kohm, the quad and follower bases unchanged) brought the tail units to 1.455 V in the same deck, where the largest Vce of the IP is now 1.473 V, on Q0 of the gain cells.

## Fix

np is now 0.50 vcc. In test mode the pair keeps 70 mV more Vce and the tail units 70 mV less, about 0.9 V at slow_hot. The detector bench on mismatch samples 1 and 2 at typ gave ratio errors of 0.0023 and 0.128 dB and sensitivities of 3.86 and 3.71 mV/dB, against 0.0027, 0.128, 3.86 and 3.71 before (detector bench, typ, schematic).
