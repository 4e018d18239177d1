KOBRA noise figure from 5 to 70 GHz, test mode off
.include $ROOT/spice/kobra_lines.spice
.include $ROOT/spice/kobra_ctrl.spice
.include $ROOT/spice/kobra_top.spice

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u

* CONTROL, held in reset with test mode off
vclk clk 0 0
vrst rst_n 0 0
vten test_en 0 0
csdo sdo 0 10f
cdone done 0 10f

xdut rfin rfout vcc vddl 0 iref clk rst_n test_en sdo done kobra_top

* SOURCE AND A NOISELESS LOAD THROUGH THE BENCH BIAS TEES
vrf src 0 dc 0 ac 1
rsrc src p1 50
cbin p1 rfin 10n
lbout vcc rfout 10u
cbout rfout pl 10n
rload pl 0 50 noisy=0

* KLU has no noise analysis
.options sparse

.control
set num_threads=1
noise v(pl) vrf lin 14 5e9 70e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
