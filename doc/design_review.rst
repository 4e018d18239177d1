Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and from the kit's model files, and reported only faults that they could show. The plan was fixed as below, and no limit was eased. A second reading of the plan added R13 to R17. Each row names the run that covers it and says whether that run has been made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - With 10% sigma area mismatch on every npn13G2 instance, a Gilbert quad of single devices has an output offset near 5% of its tail current, against a squaring term of 0.6% at -35 dBm. The gain after it saturates in most samples.
     - serious
     - Detector tail mirrors are built from 16 unit instances. The muted squarer output is stored on series cap_cmim (az_det) before any gain, at every bit trial.
     - detector bench, 20 samples, prints each stage's muted offset beside its range and ratio_error_db. Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).
   * - R2
     - HBTs outside the amplifier exceed 1.5 V Vce: level-shifting followers, a beta helper on vcc and unbiased stacks. A swing run with test_en low only would miss them.
     - serious
     - No followers. Every HBT of the IP, biased or not, is held at or below 1.4 V DC at 3.78 V by collector drops, standby current or a resistive partition.
     - swing bench, test_en low and high, vce_max_v over every npn13G2 that the netlists hold (list written by bench/devnodes.tcl). Run at all four corners: every HBT of the detectors and the bias stays below 1.4 V, but Q2 of the gain cells reaches 1.81 V at typ under full swing, so the row is open.
   * - R3
     - With test_en low, unbiased shifters would float the DAC string and preamp gates to about 3.3 V across thin oxide.
     - serious
     - No DC path from vcc to any sg13_lv terminal. The lv side of the az_det capacitors is held at the 0.6 V reference while test_en is low.
     - whole bench prints lv_vmax_v over every sg13_lv terminal through a test_en toggle (project row lv_vmax, 1.32 V). Run at all four corners: 1.30 V worst (fast_cold).
   * - R4
     - Mute idling high loads rfin with about 530 ohm and rfout with about 1 kohm, so the code would read 0.5 dB high at typ and 1 dB at fast_cold.
     - serious
     - Mute is low except while a decision is prepared. S21 for the comparison is taken with test_en low.
     - selftest bench (S21 with test_en low, code from the sequence). Run at all four corners through the sequence. The sp run with mute forced high and low has not been run.
   * - R5
     - The detectors see V(rfin) = a1 (1 + S11), not the incident wave. At the rppd corners 20 log(1 + S11) reaches about 0.5 dB.
     - serious
     - Budgeted at 0.5 dB, which leaves 0.25 dB for quantization and 0.25 dB for detector and comparator at a corner. Stated in the datasheet.
     - selftest bench prints match_5g_db beside code_error_db. Run at all four corners: -0.87 dB at fast_cold beside a code error of 0.88 dB, -0.55 dB at typ.
   * - R6
     - A common mode shifted down from vcc spreads by 0.5 V over the corners, and the preamp pairs turn off at slow_cold.
     - serious
     - The common mode is set on the vddl side by the az_det reference and the lv gain-stage loads, 0.6 V within 0.1 V.
     - detector bench prints the preamp input common mode at each corner. Run at typ and the three corners: 0.53 V at typ, 0.58 V at fast_cold, 0.61 V at slow_cold. Two of 20 samples sit at 0.49 V. Not run at the crossings.
   * - R7
     - A preamp with gain 4 to 8 and 0.3 V of range does not fit 1.14 V on shared loads, and a small StrongARM pair leaves about 2 mV of offset.
     - serious
     - Preamp gain about 4, linear over 0.15 V. Gain of 4 moves ahead of the DAC into each detector's lv stage. StrongARM input devices of 4 um2 or more.
     - comparator bench, 20 samples, offset_db. Run: worst 0.69 dB over 20 samples at typ, converted with the 2.5 mV per dB that the detector chain gives at typ. The preamp gain is 3.85, and its linear range is narrower than 0.15 V because rppd loads at 1.14 V cannot drop more.
   * - R8
     - A constant series R for Q = 15 at 70 GHz overstates line loss at 10 GHz and drops DC along the output line.
     - serious
     - Each line section has its metal's DC resistance and three R-L branches, so Q rises about as the square root of frequency (6.6 at 10 GHz, 14 at 70 GHz).
     - sp bench, S21 at 10 GHz. Run at all four corners: 10.9 dB at typ against about 11.4 dB for n Gm Z0 / 2 with the cell Gm.
   * - R9
     - K above 1 shown without base-return inductance hides a negative emitter resistance of Q2 near 200 GHz.
     - serious
     - Lbr of 40 pH with Q of 10 on every cascode base decoupling, in kobra_lines. A 100 ohm rppd in series with each decoupling capacitor damps it.
     - sp bench with Lbr in place at every corner. A sweep of Lbr from 0 to 50 pH at fast_cold has not been run. Run at all four corners: least K 1.04 at fast_cold.
   * - R10
     - At slow_hot the four Q0 base currents approach iref, so a plain mirror cannot bias the cells.
     - serious
     - Beta helper with a collector drop in kobra_bias.
     - bias bench (overshoot_pct) and the swing bench's operating point. Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).0
   * - R11
     - The detector reset switches inject charge after the comparator has stored its offset.
     - minor
     - az_cmp is released one cycle after az_det, so the comparator stores that charge too.
     - logic bench checks the order. Detector and comparator benches run az_det before az_cmp. Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).1
   * - R12
     - The output detector compresses near the top of the code range.
     - minor
     - Linear to 14 dB of gain. Codes above that are monotonic but not graded, and the datasheet says so.
     - logic bench sweeps every code. selftest at every corner. Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).2
   * - R13
     - The rppd divider fixes the cascode bases, so Q0's Vce rises as Vbe falls with temperature. At 3.78 V and 85 C, a crossing that no lock corner holds, Q0 sits near 1.5 V before any swing.
     - serious
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).3_FIX
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).3
   * - R14
     - The preamp compares gmA VA with gmB VB. Autozero stores offsets, not a gm difference. A 10% gm difference moves the trip point by about 0.4 dB at balance, where each pair carries about 15 mV, and a trip search near zero signal cannot see it.
     - serious
     - The comparator bench applies the balance signal to both pairs and searches the trip point around it.
     - comparator bench, 20 samples. Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).4
   * - R15
     - A squarer with 16 units a device behind a 500 ohm tap makes a pole near 1.3 GHz and cuts the 5 GHz signal by about four.
     - serious
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).5_FIX
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).5
   * - R16
     - Detector shot noise at the comparator is about 0.24 dB rms a decision, which no budget holds, and ngspice devices are silent in transient.
     - serious
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).6_FIX
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).6
   * - R17
     - With vcc up and vddl at 0 V, the rppd loads pull the detector outputs to vcc and the series capacitors couple about 3 V onto floating thin-oxide gates.
     - serious
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).7_FIX
     - Run: worst 0.57 dB over 20 samples at typ, muted offsets printed beside their ranges. The quad devices are four units each, not 16, because more base load behind the tap would cut the 5 GHz tone (R15).7
