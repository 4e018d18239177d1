.subckt kobra_ctrl clk rst_n test_en cmp d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ mute az_det az_cmp strobe sdo done vddl gnd

* INPUT BRIDGES
ainputs [clk rst_n test_en cmp] [clk_d rst_n_d test_en_d cmp_d] kobra_ctrl_in
.model kobra_ctrl_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* delay stands for the clock-to-output time of the flip-flops
actrl [clk_d rst_n_d test_en_d cmp_d]
+ [dac_q31 dac_q30 dac_q29 dac_q28 dac_q27 dac_q26 dac_q25 dac_q24
+ dac_q23 dac_q22 dac_q21 dac_q20 dac_q19 dac_q18 dac_q17 dac_q16
+ dac_q15 dac_q14 dac_q13 dac_q12 dac_q11 dac_q10 dac_q9 dac_q8
+ dac_q7 dac_q6 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ mute_q az_det_n az_cmp_n strobe_q sdo_q done_q] kobra_ctrl_rtl
.model kobra_ctrl_rtl d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/kobra_ctrl_cosim.vvp"]

* OUTPUT BRIDGES
aoutputs [dac_q31 dac_q30 dac_q29 dac_q28 dac_q27 dac_q26 dac_q25 dac_q24
+ dac_q23 dac_q22 dac_q21 dac_q20 dac_q19 dac_q18 dac_q17 dac_q16
+ dac_q15 dac_q14 dac_q13 dac_q12 dac_q11 dac_q10 dac_q9 dac_q8
+ dac_q7 dac_q6 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0
+ mute_q az_det_n az_cmp_n strobe_q sdo_q done_q]
+ [dac_a31 dac_a30 dac_a29 dac_a28 dac_a27 dac_a26 dac_a25 dac_a24
+ dac_a23 dac_a22 dac_a21 dac_a20 dac_a19 dac_a18 dac_a17 dac_a16
+ dac_a15 dac_a14 dac_a13 dac_a12 dac_a11 dac_a10 dac_a9 dac_a8
+ dac_a7 dac_a6 dac_a5 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0
+ mute_a az_det_a az_cmp_a strobe_a sdo_a done_a] kobra_ctrl_out
.model kobra_ctrl_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=50p t_fall=50p

* OUTPUT DRIVERS
xbuf_d0 d0 dac_a0 vddl gnd sg13g2_buf_1
xbuf_d1 d1 dac_a1 vddl gnd sg13g2_buf_1
xbuf_d2 d2 dac_a2 vddl gnd sg13g2_buf_1
xbuf_d3 d3 dac_a3 vddl gnd sg13g2_buf_1
xbuf_d4 d4 dac_a4 vddl gnd sg13g2_buf_1
xbuf_d5 d5 dac_a5 vddl gnd sg13g2_buf_1
xbuf_d6 d6 dac_a6 vddl gnd sg13g2_buf_1
xbuf_d7 d7 dac_a7 vddl gnd sg13g2_buf_1
xbuf_d8 d8 dac_a8 vddl gnd sg13g2_buf_1
xbuf_d9 d9 dac_a9 vddl gnd sg13g2_buf_1
xbuf_d10 d10 dac_a10 vddl gnd sg13g2_buf_1
xbuf_d11 d11 dac_a11 vddl gnd sg13g2_buf_1
xbuf_d12 d12 dac_a12 vddl gnd sg13g2_buf_1
xbuf_d13 d13 dac_a13 vddl gnd sg13g2_buf_1
xbuf_d14 d14 dac_a14 vddl gnd sg13g2_buf_1
xbuf_d15 d15 dac_a15 vddl gnd sg13g2_buf_1
xbuf_d16 d16 dac_a16 vddl gnd sg13g2_buf_1
xbuf_d17 d17 dac_a17 vddl gnd sg13g2_buf_1
xbuf_d18 d18 dac_a18 vddl gnd sg13g2_buf_1
xbuf_d19 d19 dac_a19 vddl gnd sg13g2_buf_1
xbuf_d20 d20 dac_a20 vddl gnd sg13g2_buf_1
xbuf_d21 d21 dac_a21 vddl gnd sg13g2_buf_1
xbuf_d22 d22 dac_a22 vddl gnd sg13g2_buf_1
xbuf_d23 d23 dac_a23 vddl gnd sg13g2_buf_1
xbuf_d24 d24 dac_a24 vddl gnd sg13g2_buf_1
xbuf_d25 d25 dac_a25 vddl gnd sg13g2_buf_1
xbuf_d26 d26 dac_a26 vddl gnd sg13g2_buf_1
xbuf_d27 d27 dac_a27 vddl gnd sg13g2_buf_1
xbuf_d28 d28 dac_a28 vddl gnd sg13g2_buf_1
xbuf_d29 d29 dac_a29 vddl gnd sg13g2_buf_1
xbuf_d30 d30 dac_a30 vddl gnd sg13g2_buf_1
xbuf_d31 d31 dac_a31 vddl gnd sg13g2_buf_1
xbuf_mute mute mute_a vddl gnd sg13g2_buf_1
xinv_az_det az_det az_det_a vddl gnd sg13g2_inv_1
xinv_az_cmp az_cmp az_cmp_a vddl gnd sg13g2_inv_1
xbuf_strobe strobe strobe_a vddl gnd sg13g2_buf_1
xbuf_sdo sdo sdo_a vddl gnd sg13g2_buf_1
xbuf_done done done_a vddl gnd sg13g2_buf_1
.ends
