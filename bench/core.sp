KOBRA core S-parameters between the lumped lines
.include $ROOT/spice/kobra_lines.spice
.include $ROOT/build/xschem/kobra_bias.spice

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iiref vcc iref 100u
vten test_en 0 0

* CORE BETWEEN THE LINES
xlines rfin iend oend rfout i1 i2 i3 i4 o1 o2 o3 o4
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 0 kobra_lines lbr=40p
xcore i1 i2 i3 i4 o1 o2 o3 o4 vb0
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 0 kobra_core
xbias iref vcc vddl 0 test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias

* TERMINATIONS
xrti iend 0 0 rppd w=10e-6 l=1.85e-6 m=1 b=0
xrto oback oend 0 rppd w=10e-6 l=1.65e-6 m=1 b=0
xct vcc oback cap_cmim w=74e-6 l=74e-6 m=1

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
.endc
.end
