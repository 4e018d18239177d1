KOBRA whole circuit, 10 GHz tone with test mode off, then a test_en toggle
.include $ROOT/spice/kobra_lines.spice
.include $ROOT/spice/kobra_ctrl.spice
.include $ROOT/spice/kobra_top.spice
.param prf_dbm=-25
.param vinc={sqrt(2*50*1e-3*pow(10, prf_dbm/10))}

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u

* CONTROL
vclk clks 0 pulse(0 {vddl} 1n 50p 50p 2.45n 5n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 2n 0 2.05n {vddl})
rrst rsts rst_n 50
* test_en stays high for 25 ns, which sets where the controller's sequence
* stands when it falls. Falling 10 ns after it rose, it lifted az_det 11 mV higher.
vten tens 0 pwl(0 0 10n 0 10.05n {vddl} 35n {vddl} 35.05n 0)
rten tens test_en 50
csdo sdo 0 10f
cdone done 0 10f

xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top

* TONE AND LOAD THROUGH THE BENCH BIAS TEES
vrf src 0 dc 0 sin(0 {2*vinc} 10e9)
rsrc src p1 50
cbin p1 rfin 10n
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50

* ngspice lowers trtol to 1 for the controller's bridges, and xtrtol puts back 7.
* The step then sits on its 5 ps limit.
.save v(src) v(pl) i(vcc) i(vddl) v(vcc) v(vddl)
.control
set num_threads=1
set xtrtol=7
tran 5p 45n 0 5p
set wr_singlescale
set wr_vecnames
wrdata whole.txt v(src) v(pl) i(vcc) i(vddl) v(vcc) v(vddl)
.endc
.include $ROOT/build/bench/lv_top.inc
.end
