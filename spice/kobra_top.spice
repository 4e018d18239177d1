* rfout takes its DC from vcc through the user's bias tee, and iref is the
* 100 uA bench reference sourced into the pin.
.subckt kobra_top rfin rfout vcc vddl gnd iref clk rst_n test_en sdo done lbr=40p

* AMPLIFIER
xlines rfin iend oend rfout i1 i2 i3 i4 o1 o2 o3 o4
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd kobra_lines lbr={lbr}
xcore i1 i2 i3 i4 o1 o2 o3 o4 vb0
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd kobra_core

* TERMINATIONS
* The input termination is about 52 ohm, because the Rb feeds and the input
* tap load the line at 5 GHz. It centres 20 log(1 + S11) there at typ.
xrti iend gnd gnd rppd w=10e-6 l=1.72e-6 m=1 b=0
xrto oback oend gnd rppd w=10e-6 l=1.65e-6 m=1 b=0
* Ct 8 pF keeps S22 at 1 GHz near -14 dB at fast_cold, where cap_cmim is low
xct vcc oback cap_cmim w=74e-6 l=74e-6 m=1

* BIAS
xbias iref vcc vddl gnd test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias

* SELF-TEST
xtap rfin rfout mute tapi tapo gnd kobra_tap
xdeti tapi vcc vddl gnd vbdet ibgs_i vrefl az_det ap an kobra_det
xdeto tapo vcc vddl gnd vbdet ibgs_o vrefl az_det bp bn kobra_det
xdac ap an bp bn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 vddl gnd pap pan pbp pbn kobra_dac
xpre pap pan pbp pbn vddl gnd ibpre az_cmp cmpp cmpn kobra_preamp
xlatch cmpp cmpn strobe vddl gnd cmp kobra_latch

* CONTROLLER
xctrl clk rst_n test_en cmp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 mute az_det az_cmp strobe sdo done vddl gnd kobra_ctrl
.ends
