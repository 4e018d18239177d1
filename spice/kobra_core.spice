* Wire loads are estimates for the schematic (5 fF on the line taps, 2 fF on
* the stack nodes) until the drawn core is extracted.
.subckt kobra_core i1 i2 i3 i4 o1 o2 o3 o4 vb0
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1
+ c0_2 e1_2 c1_2 e2_2 r1_2 r2_2
+ c0_3 e1_3 c1_3 e2_3 r1_3 r2_3
+ c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd

x1 i1 o1 vb0 c0_1 e1_1 c1_1 e2_1 r1_1 r2_1 gnd kobra_cell
x2 i2 o2 vb0 c0_2 e1_2 c1_2 e2_2 r1_2 r2_2 gnd kobra_cell
x3 i3 o3 vb0 c0_3 e1_3 c1_3 e2_3 r1_3 r2_3 gnd kobra_cell
x4 i4 o4 vb0 c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd kobra_cell

* wire load estimates
cwi1 i1 gnd 5f
cwi2 i2 gnd 5f
cwi3 i3 gnd 5f
cwi4 i4 gnd 5f
cwo1 o1 gnd 5f
cwo2 o2 gnd 5f
cwo3 o3 gnd 5f
cwo4 o4 gnd 5f
cws1 c0_1 gnd 2f
cws2 c1_1 gnd 2f
cws3 c0_2 gnd 2f
cws4 c1_2 gnd 2f
cws5 c0_3 gnd 2f
cws6 c1_3 gnd 2f
cws7 c0_4 gnd 2f
cws8 c1_4 gnd 2f
.ends
