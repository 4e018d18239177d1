KOBRA controller through reset and one self-test sequence

.include $ROOT/spice/kobra_ctrl.spice

* SUPPLY
vvddl vddl 0 {vddl}

* CLOCK AND CONTROLS
* Rising clock edges sit at 2.5 ns + k 5 ns, so the first edge with test_en high is at 22.5 ns
vclk clk_src 0 pulse(0 {vddl} 2.475n 50p 50p 2.45n 5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 8n 0 8.05n {vddl})
rrst rst_src rst_n 50
vtest test_src 0 pwl(0 0 20n 0 20.05n {vddl} 525n {vddl} 525.05n 0)
rtest test_src test_en 50

* COMPARATOR ANSWER
* cmp is high while the code on the d lines is 21 or less, so the search must end at 21.
* The step is rounded to a 50 ps edge by 50 ohm and 1 pF.
bcmp cmp_step 0 v = {vddl} * u(
+ v(d0)+v(d1)+v(d2)+v(d3)+v(d4)+v(d5)+v(d6)+v(d7)+
+ v(d8)+v(d9)+v(d10)+v(d11)+v(d12)+v(d13)+v(d14)+v(d15)+
+ v(d16)+v(d17)+v(d18)+v(d19)+v(d20)+v(d21)
+ - {vddl / 2})
rcmp cmp_step cmp 50
ccmp cmp 0 1p

* CONTROLLER
xctrl clk rst_n test_en cmp d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ mute az_det az_cmp strobe sdo done vddl 0
+ kobra_ctrl

* OUTPUT LOADS
* 5 fF stands for a DAC switch gate and its wire
cload_d0 d0 0 5f
cload_d1 d1 0 5f
cload_d2 d2 0 5f
cload_d3 d3 0 5f
cload_d4 d4 0 5f
cload_d5 d5 0 5f
cload_d6 d6 0 5f
cload_d7 d7 0 5f
cload_d8 d8 0 5f
cload_d9 d9 0 5f
cload_d10 d10 0 5f
cload_d11 d11 0 5f
cload_d12 d12 0 5f
cload_d13 d13 0 5f
cload_d14 d14 0 5f
cload_d15 d15 0 5f
cload_d16 d16 0 5f
cload_d17 d17 0 5f
cload_d18 d18 0 5f
cload_d19 d19 0 5f
cload_d20 d20 0 5f
cload_d21 d21 0 5f
cload_d22 d22 0 5f
cload_d23 d23 0 5f
cload_d24 d24 0 5f
cload_d25 d25 0 5f
cload_d26 d26 0 5f
cload_d27 d27 0 5f
cload_d28 d28 0 5f
cload_d29 d29 0 5f
cload_d30 d30 0 5f
cload_d31 d31 0 5f
cload_mute mute 0 5f
cload_az_det az_det 0 5f
cload_az_cmp az_cmp 0 5f
cload_strobe strobe 0 5f
cload_sdo sdo 0 5f
cload_done done 0 5f

.control
set num_threads=1
tran 10p 540n
wrdata ctrl_waves.txt v(clk) v(sdo) v(done)
.endc

.end
