KOBRA bias generator operating point, both test_en states

* SUPPLIES AND REFERENCE
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vten test_en 0 {vddl}
iiref vcc iref 100u

* GAIN CELL BIAS PATHS
* Q0 with its Re and Rb, the cascodes on the cell's own base string from vcc
.subckt cellbias vb0 vcc gnd
vrb vb0 rbt 0
xrb rbt b0 gnd rppd w=1e-6 l=15.2e-6 b=0 m=1
xq0 c0 b0 e0 gnd npn13G2 Nx=3
vre e0 ret 0
xre ret gnd gnd rppd w=40e-6 l=0.5e-6 b=0 m=1
xq1 c1 b1 c0 gnd npn13G2 Nx=3
xq2 vcc b2 c1 gnd npn13G2 Nx=3
xd0 a0 a0 gnd gnd npn13G2 Nx=1
xd1 a1 a1 a0 gnd npn13G2 Nx=1
xr1 a1 b1 gnd rppd w=1e-6 l=4.76e-6 b=0 m=1
xd2 a2 a2 b1 gnd npn13G2 Nx=1
xr2 a2 b2 gnd rppd w=1e-6 l=3.02e-6 b=0 m=1
xr3 b2 vcc gnd rppd w=1e-6 l=3.02e-6 b=0 m=1
.ends
xcell1 vb0 vcc 0 cellbias
xcell2 vb0 vcc 0 cellbias
xcell3 vb0 vcc 0 cellbias
xcell4 vb0 vcc 0 cellbias

* SINK LOADS, the PMOS diode that each lv block makes from vddl
.subckt lvdiode sink vddl
vsense pin sink 0
xmd pin pin vddl vddl sg13_lv_pmos w=48u l=1u ng=4 m=1
.ends
xload_i ibgs_i vddl lvdiode
xload_o ibgs_o vddl lvdiode
xload_p ibpre vddl lvdiode

* DETECTOR TAIL UNITS, 32 of them
* The collectors sit at 1.5 V as under a squarer. Fed from vcc through a resistor,
* they would pass BVceo in standby and push base current back into vbdet.
.subckt tailunit vbdet col tail gnd
xq col vbdet e gnd npn13G2 Nx=1
xr e tail gnd rppd w=1e-6 l=4e-6 b=0 m=1
.ends
xunit0 vbdet cunit runit 0 tailunit
xunit1 vbdet cunit runit 0 tailunit
xunit2 vbdet cunit runit 0 tailunit
xunit3 vbdet cunit runit 0 tailunit
xunit4 vbdet cunit runit 0 tailunit
xunit5 vbdet cunit runit 0 tailunit
xunit6 vbdet cunit runit 0 tailunit
xunit7 vbdet cunit runit 0 tailunit
xunit8 vbdet cunit runit 0 tailunit
xunit9 vbdet cunit runit 0 tailunit
xunit10 vbdet cunit runit 0 tailunit
xunit11 vbdet cunit runit 0 tailunit
xunit12 vbdet cunit runit 0 tailunit
xunit13 vbdet cunit runit 0 tailunit
xunit14 vbdet cunit runit 0 tailunit
xunit15 vbdet cunit runit 0 tailunit
xunit16 vbdet cunit runit 0 tailunit
xunit17 vbdet cunit runit 0 tailunit
xunit18 vbdet cunit runit 0 tailunit
xunit19 vbdet cunit runit 0 tailunit
xunit20 vbdet cunit runit 0 tailunit
xunit21 vbdet cunit runit 0 tailunit
xunit22 vbdet cunit runit 0 tailunit
xunit23 vbdet cunit runit 0 tailunit
xunit24 vbdet cunit runit 0 tailunit
xunit25 vbdet cunit runit 0 tailunit
xunit26 vbdet cunit runit 0 tailunit
xunit27 vbdet cunit runit 0 tailunit
xunit28 vbdet cunit runit 0 tailunit
xunit29 vbdet cunit runit 0 tailunit
xunit30 vbdet cunit runit 0 tailunit
xunit31 vbdet cunit runit 0 tailunit
vunit runit 0 0
vcunit cunit 0 1.5

xbias iref vcc vddl 0 test_en vb0 vb1 vb2 vbdet ibgs_i ibgs_o ibpre vrefl kobra_bias

.control
set num_threads=1
op
print v(vb0) v(vb1) v(vb2) v(vbdet) v(vrefl)
let q0 = vector(4)
let q0[0] = i(v.xcell1.vre)
let q0[1] = i(v.xcell2.vre)
let q0[2] = i(v.xcell3.vre)
let q0[3] = i(v.xcell4.vre)
let q0_min_ma = 1e3 * vecmin(q0)
let q0_max_ma = 1e3 * vecmax(q0)
let base_ua = 1e6 * i(v.xcell1.vrb)
print q0_min_ma q0_max_ma base_ua
let ibgs_i_on_ua = 1e6 * i(v.xload_i.vsense)
let ibgs_o_on_ua = 1e6 * i(v.xload_o.vsense)
let ibpre_on_ua = 1e6 * i(v.xload_p.vsense)
let unit_on_ua = 1e6 * i(vunit) / 32
print ibgs_i_on_ua ibgs_o_on_ua ibpre_on_ua unit_on_ua
let vb0_v = v(vb0)
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vbdet_on_v = v(vbdet)
let vrefl_v = v(vrefl)
print vb0_v vb1_v vb2_v vbdet_on_v vrefl_v

* HBT VCE, test_en high
* in order QHD1 QHD2 QH QREF QS1 QS2 QS3 QKC QKD QDA QDB QDD1 QDD2 QKH QK1 to QK4 QU1 to QU4
let vce_on = vector(22)
let vce_on[0] = v(vcc) - v(xbias.hd)
let vce_on[1] = v(xbias.hd) - v(xbias.hc)
let vce_on[2] = v(xbias.hc) - v(vb0)
let vce_on[3] = v(xbias.sn) - v(xbias.eref)
let vce_on[4] = v(iref) - v(xbias.es1)
let vce_on[5] = v(xbias.cs2) - v(xbias.es2)
let vce_on[6] = v(xbias.na) - v(xbias.es3)
let vce_on[7] = v(xbias.nb) - v(xbias.kc)
let vce_on[8] = v(xbias.kc) - v(xbias.ekd)
let vce_on[9] = v(xbias.nm) - v(xbias.nt)
let vce_on[10] = v(xbias.nd) - v(xbias.nt)
let vce_on[11] = v(vcc) - v(xbias.ndd)
let vce_on[12] = v(xbias.ndd) - v(xbias.nd)
let vce_on[13] = v(xbias.khc) - v(xbias.km)
let vce_on[14] = v(ibgs_i) - v(xbias.ek1)
let vce_on[15] = v(ibgs_o) - v(xbias.ek2)
let vce_on[16] = v(ibpre) - v(xbias.ek3)
let vce_on[17] = v(xbias.pd) - v(xbias.ek4)
let vce_on[18] = v(vbdet) - v(xbias.eu1)
let vce_on[19] = v(vbdet) - v(xbias.eu2)
let vce_on[20] = v(vbdet) - v(xbias.eu3)
let vce_on[21] = v(vbdet) - v(xbias.eu4)
let vce_max_on_v = vecmax(vce_on)
print vce_max_on_v

* TEST_EN LOW
alter vten dc = 0
op
let ibgs_i_off_ua = 1e6 * i(v.xload_i.vsense)
let ibgs_o_off_ua = 1e6 * i(v.xload_o.vsense)
let ibpre_off_ua = 1e6 * i(v.xload_p.vsense)
let unit_off_ua = 1e6 * i(vunit) / 32
let vbdet_off_v = v(vbdet)
print ibgs_i_off_ua ibgs_o_off_ua ibpre_off_ua unit_off_ua vbdet_off_v

let vce_off = vector(22)
let vce_off[0] = v(vcc) - v(xbias.hd)
let vce_off[1] = v(xbias.hd) - v(xbias.hc)
let vce_off[2] = v(xbias.hc) - v(vb0)
let vce_off[3] = v(xbias.sn) - v(xbias.eref)
let vce_off[4] = v(iref) - v(xbias.es1)
let vce_off[5] = v(xbias.cs2) - v(xbias.es2)
let vce_off[6] = v(xbias.na) - v(xbias.es3)
let vce_off[7] = v(xbias.nb) - v(xbias.kc)
let vce_off[8] = v(xbias.kc) - v(xbias.ekd)
let vce_off[9] = v(xbias.nm) - v(xbias.nt)
let vce_off[10] = v(xbias.nd) - v(xbias.nt)
let vce_off[11] = v(vcc) - v(xbias.ndd)
let vce_off[12] = v(xbias.ndd) - v(xbias.nd)
let vce_off[13] = v(xbias.khc) - v(xbias.km)
let vce_off[14] = v(ibgs_i) - v(xbias.ek1)
let vce_off[15] = v(ibgs_o) - v(xbias.ek2)
let vce_off[16] = v(ibpre) - v(xbias.ek3)
let vce_off[17] = v(xbias.pd) - v(xbias.ek4)
let vce_off[18] = v(vbdet) - v(xbias.eu1)
let vce_off[19] = v(vbdet) - v(xbias.eu2)
let vce_off[20] = v(vbdet) - v(xbias.eu3)
let vce_off[21] = v(vbdet) - v(xbias.eu4)
let vce_max_off_v = vecmax(vce_off)
let vce_max_v = vce_max_off_v
if op1.vce_max_on_v > vce_max_off_v
  let vce_max_v = op1.vce_max_on_v
end
print vce_max_off_v vce_max_v
.endc
.end
