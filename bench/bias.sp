KOBRA bias loop, gain-cell current after a 10 percent step of iref
.include $ROOT/spice/kobra_lines.spice
.include $ROOT/spice/kobra_ctrl.spice
.include $ROOT/spice/kobra_top.spice

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref pwl(0 100u 2n 100u 2.1n 110u)

* CONTROL, held in reset with test mode off
vclk clk 0 0
vrst rst_n 0 0
vten test_en 0 0
csdo sdo 0 10f
cdone done 0 10f

xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top

* PORTS THROUGH THE BENCH BIAS TEES
rsrc rfin 0 50
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50

* emitter of Q0 of cell 1, as the extracted core names it
.save v(xdut.xcore.x1_e0)
.control
set num_threads=1
tran 10p 40n 0 50p
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(xdut.xcore.x1_e0)
.endc
.end
