KOBRA S-parameters through the bench bias tees
.include $ROOT/spice/kobra_lines.spice
.include $ROOT/spice/kobra_ctrl.spice
.include $ROOT/spice/kobra_top.spice

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u

* CONTROL, test mode off with the clock running
vclk clks 0 pulse(0 {vddl} 1n 50p 50p 2.45n 5n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 2n 0 2.05n {vddl})
rrst rsts rst_n 50
vten tens 0 0
rten tens test_en 50
csdo sdo 0 10f
cdone done 0 10f

* base-return inductance, 40 pH unless a run sweeps it
.param lbr=40p
xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top lbr={lbr}

* BENCH BIAS TEES
cbin p1 rfin 10n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
lbout vcc rfout 10u
cbout p2 rfout 10n
v2 p2 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp dec 40 0.1e9 250e9
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2

* PEAKING AND INPUT MATCH
* The detectors see a1 (1 + S11) at rfin, so the self-test reads S21 off by
* 20 log(1 + S11) at its 5 GHz tone.
let s21_db = db(s_2_1)
let match_db = db(1 + s_1_1)
meas sp s21_ref_db find s21_db at=10e9
meas sp s21_peak_db max s21_db from=10e9 to=200e9
meas sp match_5g_db find match_db at=5e9
let peaking_db = s21_peak_db - s21_ref_db
print peaking_db
.endc
.end
