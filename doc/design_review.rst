Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and from the kit's model files, and reported only faults that they could show. The plan was fixed as below, and no limit was eased. A second reading of the plan added R13 to R17. After the first cut ran at the four corners, the amplifier part of the plan was revised and read again, which added R18 to R24.

Each row names the run that covers it. Figures come from one run of `.ci/run` on a clean clone of this tree unless the row names an earlier run, and each says whether the circuit held the extracted core or only schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - With 10% sigma area mismatch on every npn13G2 instance, a Gilbert quad of single devices has an output offset near 5% of its tail current, against a squaring term of 0.6% at -35 dBm. The gain after it saturates in most samples.
     - serious
     - Each quad device is 16 unit instances and each tail 16 Nx=2 units, behind an emitter follower that keeps the quad's base load off the tap (R15). The muted squarer output is stored on series cap_cmim (az_det) before any gain, at every bit trial.
     - detector bench, 20 samples at typ, prints each stage's muted offset beside its range and ratio_error_db. Run: worst 0.20 dB over 20 samples at typ (detector bench with the four extracted cells as the vb0 load), muted offsets printed beside their ranges. The first cut's four-unit quad gave 0.57 dB.
   * - R2
     - HBTs outside the amplifier exceed 1.5 V Vce: level-shifting followers, a beta helper on vcc and unbiased stacks. A swing run with test_en low only would miss them.
     - serious
     - No followers shift into the vddl domain. Every HBT of the IP, biased or not, sits at 1.4 V DC or less by collector drops, standby current or a resistive partition. The detector's input follower has a collector resistor of 0.28 of its emitter resistor, so its Vce stays near 1.0 V at every supply and a full-swing output at the tap leaves it under 1.5 V. The detector's pair bases sit at 0.50 vcc, so its idle tail units stay below 1.47 V when the tone at the pair bases lifts the tail.
     - swing bench, test_en low and high, 20 GHz and 2 GHz drives, vce_max_v over every npn13G2 of the netlists. Run: at the four corners and at fast process, 3.78 V and 85 C. The detector follower first reached 1.575 V at fast_cold with the 2 GHz drive, which the larger collector resistor brought to 1.48 V. The output detector's tail units, idle with test_en low, rode the 2 GHz tone up to 1.524 V at 3.78 V and 85 C, and stay at 1.455 V with the pair bases at 0.50 vcc. Q2 of the first gain cell reaches 1.507 to 1.518 V at 20 GHz at the four corners and 1.509 V at 3.78 V and 85 C, so rows vce_max and vce_max_hot_high stay open (swing bench, extracted core).
   * - R3
     - With test_en low, unbiased shifters would float the DAC string and preamp gates to about 3.3 V across thin oxide.
     - serious
     - No DC path from vcc to any sg13_lv terminal. The lv side of the az_det capacitors is held at the 0.6 V reference while test_en is low.
     - whole bench prints lv_vmax_v over every sg13_lv terminal through a test_en toggle (project row lv_vmax). Run: at the four corners: 1.28 V worst, at fast_cold (whole bench, extracted core).
   * - R4
     - Mute idling high loads rfin with about 530 ohm and rfout with about 1 kohm, so the code would read 0.5 dB high at typ and 1 dB at fast_cold.
     - serious
     - Mute is low except while a decision is prepared. S21 for the comparison is taken with test_en low. The controller's co-simulation view now idles with mute low at an operating point too, which the first cut's did not, so its .sp runs had both taps shorted.
     - mute bench: .sp from 1 to 60 GHz with test_en low, and with test_en high and mute forced low and high (project row mute_low_shift). Run: at the four corners: S21 at 5 GHz moves by 0.0012 dB or less from test_en low to test_en high with mute low, and by -0.32 to -0.39 dB with mute high (mute bench, extracted core). Before the controller's view was mended, every .sp run had mute high, and the first cut's S21 read 0.24 dB low at typ.
   * - R5
     - The detectors see V(rfin) = a1 (1 + S11), not the incident wave. At the rppd corners 20 log(1 + S11) reaches about 0.5 dB.
     - serious
     - Budgeted at 0.5 dB, which leaves 0.25 dB for quantization and 0.25 dB for detector and comparator at a corner. The input termination is sized against the Rb feeds and the tap so that the term is centred at typ. Stated in the datasheet.
     - selftest bench prints match_5g_db beside code_error_db, and the sp bench prints match_5g_db. Run: at the four corners: 0.00 dB at typ, +0.17 dB at slow_hot, -0.27 dB at fast_cold and +0.28 dB at slow_cold (selftest bench, extracted core), and -0.44 dB at the crossing of slow devices with fast passives (sp bench, extracted core).
   * - R6
     - A common mode shifted down from vcc spreads by 0.5 V over the corners, and the preamp pairs turn off at slow_cold.
     - serious
     - The common mode is set on the vddl side by the az_det reference and the lv gain-stage loads, 0.6 V within 0.1 V.
     - detector bench prints the preamp input common mode at each corner. Run: at the four corners: 0.52 to 0.57 V, and 0.52 to 0.57 V at the four crossings (detector bench, schematic chain).
   * - R7
     - A preamp with gain 4 to 8 and 0.3 V of range does not fit 1.14 V on shared loads, and a small StrongARM pair leaves about 2 mV of offset.
     - serious
     - Preamp gain about 4, linear over 0.15 V. Gain of about 5 moves ahead of the DAC into each detector's lv stage. StrongARM input devices of 4 um2 or more.
     - comparator bench, 20 samples at typ, offset_db at each corner's sensitivity. Run: worst 0.49 dB over 20 samples at typ, at the measured 3.70 mV per dB (comparator bench, schematic). Preamp gain 3.83.
   * - R8
     - A constant series R for Q = 15 at 70 GHz overstates line loss at 10 GHz and drops DC along the output line.
     - serious
     - Each line section has its metal's DC resistance and three R-L branches, so Q rises about as the square root of frequency (6.6 at 10 GHz, 14 at 70 GHz).
     - sp bench, S21 at 10 GHz at every corner, and the swing bench's operating point of every stack. Run: at the four corners: 11.28 dB at typ, 10.34 to 12.22 dB over the corners (sp bench, extracted core). DC Vce of every stack device 1.04 to 1.28 V (swing bench).
   * - R9
     - K above 1 shown without base-return inductance hides a negative emitter resistance of Q2 near 200 GHz.
     - serious
     - Lbr of 40 pH with Q of 10 on every cascode base decoupling, in kobra_lines, as a parameter of kobra_top so that benches can sweep it.
     - sp bench at every corner with Lbr at 40 pH, and at typ and fast_cold with Lbr at 0, 30 and 50 pH (project row rollett_k_lbr, 1.2 or more). Run: least K 14.4 at typ and 8.4 at fast_cold over Lbr of 0, 30 and 50 pH (sp bench, extracted core). The first cut's K fell to 0.87 at fast_cold with 50 pH.
   * - R10
     - At slow_hot the four Q0 base currents approach iref, so a plain mirror cannot bias the cells.
     - serious
     - Beta helper with a collector drop in kobra_bias. The cascode bases no longer draw on iref, because each cell carries its own base string from its output.
     - bias bench (overshoot_pct) at every corner, and the swing bench's operating point. Run: overshoot 8.2% worst at fast_cold, 2.8% at typ (bias bench, extracted core).
   * - R11
     - The detector reset switches inject charge after the comparator has stored its offset.
     - minor
     - az_cmp is released one cycle after az_det, so the comparator stores that charge too. The reset switches gained PMOS halves, whose charge partly cancels that of the NMOS halves.
     - logic bench checks the order. The detector and comparator benches run az_det before az_cmp. Run: logic bench 0 failures. The detector and comparator benches run az_det ahead of az_cmp.
   * - R12
     - The output detector compresses near the top of the code range.
     - minor
     - Linear to 14 dB of gain. Codes above that are monotonic but not graded, and the datasheet says so.
     - selftest at every corner, and the model's code sweep from 4 to 19.5 dB at each corner (`make model-codes`). Run: selftest at the four corners gives codes 12 to 16, and the model gives the same code at each corner's transistor S21. In the model the codes hold their 0.5 dB steps up to about 14 dB at every corner (worst error -0.65 dB at slow_cold, with its 0.29 dB of 20 log(1 + S11)) and read low above it, by up to 2.25 dB at 19.5 dB (model, fitted on the extracted core).
   * - R13
     - The rppd divider fixes the cascode bases, so Q0's Vce rises as Vbe falls with temperature. At 3.78 V and 85 C, a crossing that no lock corner holds, Q0 sits near 1.5 V before any swing.
     - serious
     - Each cell's cascode bases come from its own string from the output node, with one diode-connected npn13G2 and one rppd in each level, so the three DC Vce follow the supply and the rppd sheet cancels (R18).
     - swing bench's operating point, project rows vce_dc_min at every corner and vce_dc_max_hot_high at fast process, 3.78 V and 85 C. Run: least DC Vce 1.04 V (slow_hot) and largest 1.28 V at fast process, 3.78 V and 85 C (swing bench, extracted core).
   * - R14
     - The preamp compares gmA VA with gmB VB. Autozero stores offsets, not a gm difference. A 10% gm difference moves the trip point by about 0.4 dB at balance, where each pair carries about 15 mV, and a trip search near zero signal cannot see it.
     - serious
     - The comparator bench applies the balance signal to both pairs and searches the trip point around it.
     - comparator bench, 20 samples at typ. Run: worst 0.49 dB over 20 samples at typ (comparator bench, schematic).
   * - R15
     - A squarer with 16 units a device behind a 500 ohm tap makes a pole near 1.3 GHz and cuts the 5 GHz signal by about four.
     - serious
     - An Nx=2 emitter follower at 1.2 mA sits between each tap's DC block and the squarer, so the tap sees a few fF in place of 64 quad bases. The quad is then 16 units a device. Its Vce and lv limits hold in both test_en states.
     - detector bench at every corner, and an AC run of the taps and detectors. Run: 3.70 mV per dB at the preamp at typ, 2.46 at slow_hot, 5.10 at fast_cold, 6.00 at slow_cold, and 1.7 to 2.1 at the hot crossings (detector bench, schematic chain). slow_hot and the hot crossings miss the 3.5 mV per dB budget, because the squarer's conversion falls as 1/T squared at a fixed tail current.
   * - R16
     - Detector shot noise at the comparator is about 0.24 dB rms a decision, which no budget holds, and ngspice devices are silent in transient.
     - serious
     - A noise bench estimates the noise of one decision from .noise, over the autozero and signal samples, and refers it to gain. The tail current was doubled. Doubling it again gave 0.26 dB at typ, because the squarer converts less at the higher current, and was not kept. Repeated strobes leave at least 0.19 dB, because the autozero sample is common to them. No change inside the detector chain reaches 0.1 dB rms while the chain settles to 0.1% in 20 ns, so the row stays open.
     - detnoise bench at every corner (project row detector_noise, 0.1 dB rms, an estimate). Run: 0.27 dB rms at typ, 0.40 at slow_hot, 0.19 at fast_cold and slow_cold, an estimate (detnoise bench, schematic). Open after the recorded attempts.
   * - R17
     - With vcc up and vddl at 0 V, the rppd loads pull the detector outputs to vcc and the series capacitors couple about 3 V onto floating thin-oxide gates.
     - serious
     - PMOS clamps in kobra_det and on the kobra_bias sink lines, a standby path of 3 uA, and PMOS halves on the reset switches, which hold the lv side of the offset capacitors when vcc ramps after vddl.
     - powerup bench, both supply orders, at every corner (project row lv_vmax_powerup). Run: at the four corners, both orders: 1.20 V at typ, 1.26 V at fast_cold, and 0.70 V on the offset capacitors' far side with vddl first at slow_cold, where the first cut reached 1.326 V (powerup bench, extracted core).
   * - R18
     - A cascode bias referred to ground leaves the whole supply span and the rppd spread on Q2: 1.49 to 1.61 V DC at fast_cold and 0.72 to 0.85 V at slow_hot.
     - serious
     - Each cell's own base string from its output node, one diode and one rppd a level, so each device takes a share of the supply span and the sheet cancels. The string carries about 0.3 mA, ten times the base currents, so it needs no helper.
     - swing bench's operating point at every corner and at 3.78 V and 85 C, every Vce of the stack printed. Run: DC Vce 1.04 to 1.28 V at the four corners and 1.19 to 1.28 V at 3.78 V and 85 C (swing bench, extracted core).
   * - R19
     - Swing sharing cannot hold 1.5 V by itself. The stack sum at 3.78 V and full swing is 4.35 to 4.57 V, and a share set by a base capacitor moves with fT and collapses below the frequency where the base feed stops being large against it.
     - serious
     - R2 and R3 of each string set the Q2 base to about half of the output swing from DC up, and a 10 fF capacitor through 60 ohm holds that share above a few GHz. The cell runs at 6.2 mA so the output 1 dB compression falls to 6 to 8 dBm. The Q1 base stays at AC ground.
     - swing bench at 20 GHz and 2 GHz, both test_en states, every corner and 3.78 V at 85 C, with the stack sum and shares. Run: stack sum 4.17 V at typ and 4.31 V at fast_cold, shares within 0.08 to 0.23 V, largest Vce of the stack 1.507 to 1.518 V, output 1 dB compression 5.8 to 7.7 dBm (swing bench, extracted core). Equal shares would put each device at 1.46 V at fast_cold, and no shift of the DC shares leaves margin in every case, so rows vce_max and vce_max_hot_high stay open. The 3 ns run at 20 GHz reads a few mV low, because the string nodes settle over several nanoseconds.
   * - R20
     - The gain budget of 10 dB at every corner ignores the first cut's spread of -1.5 and +1.5 dB about typical.
     - serious
     - Re is rppd in place of rsil, whose sheet rises 38% from -20 to 85 C, and the typical gain carries the remaining spread.
     - sp bench at every corner. Run: S21 at 10 GHz 10.34 dB at slow_hot and 12.22 dB at fast_cold about 11.28 dB at typ (sp bench, extracted core), and 8.95 dB at the crossing of slow devices with fast passives, which is listed.
   * - R21
     - Small base capacitors move the Q2 base-return mode above 200 GHz, with up to -74 ohm at its base, and K from 0.1 to 200 GHz passes it. A stability resistor under about 50 ohm oscillates.
     - serious
     - 60 ohm in series with the 10 fF of the Q2 base. The Q1 base has 2 pF behind 50 ohm, which gave the bandwidth at slow_hot with K of 8.4 or more.
     - kick bench at fast_cold with Lbr at 0, 30 and 50 pH (project row kick_decay), and the sp bench's K. Run: late ringing 0.005 of the early ringing at fast_cold for every Lbr, with Rs1 at 50 ohm as with 60 (kick bench, extracted core).
   * - R22
     - Five fixed single-emitter npn13G2 cells in place of an Nx=5 device add about 3 fF of collector-substrate capacitance on every collector.
     - serious
     - npn13G2 devices are made by the kit's KLayout PCell at the schematic's Nx, one at a time, and read into Magic after gds readonly true.
     - core configuration's LVS (device sizes within 1%) and the sp bench on the extracted core. Run: core configuration: zero DRC errors, LVS match with every device within 1%, SIGNOFF PASS. The drawn core first cost 0.4 dB at 10 GHz and 11 GHz of bandwidth at slow_hot against the schematic, mostly the plates of Cby and Cb, which load the Q1 and Q0 bases whichever way they are turned. With the cell's Ce at 0.39 pF, Rs1 at 50 ohm and Rbs at 3.6 ohm, and the DC path drawn within the kit's current-density limits, the extracted core reaches 70.1 GHz at slow_hot, 86.3 at slow_cold, 98.1 at typ and 127.5 at fast_cold, with 1.46 dB of peaking at fast_cold (sp bench, extracted core).
   * - R23
     - With the synchroniser the sequence is 99 cycles and its start moves by one cycle with the phase of test_en, so a 510 ns transient leaves under one cycle for the last sdo bit.
     - minor
     - The selftest transient runs 520 ns.
     - selftest bench at every corner, and the logic bench, which moves test_en from 2 ns before to 2 ns after a clock edge at each corner's fitted parameters. Run: done rises 94 edges after that edge when test_en leads it and 95 when it lags, with the same code (logic bench, Icarus, 0 failures). With the synchroniser, done rises at 486 ns at typ and the LSB is sampled at 510 ns, inside the 520 ns run (selftest bench, typ, extracted core).
   * - R24
     - With mute high the taps load rfin by about 500 ohm and rfout by about 1 kohm, against a plan that said 2 kohm in both states.
     - minor
     - The budget reads 2 kohm or more with mute low. Mute is high only while a decision is prepared, with both detectors muted.
     - mute bench (R4). Run: see R4: -0.32 to -0.39 dB of S21 at 5 GHz with mute high, 0.0013 dB or less with mute low.
