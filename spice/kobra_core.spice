* The drawn core's extraction carries the wiring capacitance, so this view has
* none.
.subckt kobra_core i1 i2 i3 i4 o1 o2 o3 o4 vb0
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1
+ c0_2 e1_2 c1_2 e2_2 r1_2 r2_2
+ c0_3 e1_3 c1_3 e2_3 r1_3 r2_3
+ c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd

x1 i1 o1 vb0 c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 gnd kobra_cell
x2 i2 o2 vb0 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 gnd kobra_cell
x3 i3 o3 vb0 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 gnd kobra_cell
x4 i4 o4 vb0 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd kobra_cell

.ends
