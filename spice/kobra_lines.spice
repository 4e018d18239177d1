* The kit has no inductor model, so the lines, Le and Lbr are L, R and C
* elements with a stated Q. They are the only ideal passives of the IP.

* LINE SECTION
* Series L with the metal's DC resistance and three R-L branches, so R rises
* about as the square root of frequency: Q is 6.6 at 10 GHz, 14 at 70 GHz and
* 25 at 200 GHz for any lsec. L falls from 0.95 to 0.81 lsec over the band as
* the skin effect takes the inner inductance away.
.subckt kobra_lsec a b lsec=90p cshunt=0
l0 a n1 {0.8*lsec}
rdc n1 n2 {0.1*lsec/90p}
r1 n2 n3 {0.7*lsec/90p}
l1 n2 n3 {0.7*lsec/90p/(6.2832*5e9)}
r2 n3 n4 {1.0*lsec/90p}
l2 n3 n4 {1.0*lsec/90p/(6.2832*25e9)}
r3 n4 b {2.6*lsec/90p}
l3 n4 b {2.6*lsec/90p/(6.2832*120e9)}
.ends

* INDUCTOR WITH Q 10 AT 70 GHZ
.subckt kobra_lq a b lval=10p
l1 a n1 {lval}
r1 n1 b {6.2832*70e9*lval/10}
.ends

* LINES
* Input line from rfin to its termination node iend, taps i1 to i4 at the
* cells. Output line from its back termination node oend to rfout, taps o1 to
* o4. cline is the output line's own capacitance at each tap, which brings it
* to 50 ohm with the cell's collector capacitance.
.subckt kobra_lines rfin iend oend rfout i1 i2 i3 i4 o1 o2 o3 o4
+ c0_1 e1_1 c1_1 e2_1 r1_1 r2_1
+ c0_2 e1_2 c1_2 e2_2 r1_2 r2_2
+ c0_3 e1_3 c1_3 e2_3 r1_3 r2_3
+ c0_4 e1_4 c1_4 e2_4 r1_4 r2_4 gnd
+ lin=90p lout=90p le=20p lbr=40p cline=15f

* input line
xi0 rfin i1 kobra_lsec lsec={lin/2}
xi1 i1 i2 kobra_lsec lsec={lin}
xi2 i2 i3 kobra_lsec lsec={lin}
xi3 i3 i4 kobra_lsec lsec={lin}
xi4 i4 iend kobra_lsec lsec={lin/2}

* output line
xo0 oend o1 kobra_lsec lsec={lout/2}
xo1 o1 o2 kobra_lsec lsec={lout}
xo2 o2 o3 kobra_lsec lsec={lout}
xo3 o3 o4 kobra_lsec lsec={lout}
xo4 o4 rfout kobra_lsec lsec={lout/2}
co1 o1 gnd {cline}
co2 o2 gnd {cline}
co3 o3 gnd {cline}
co4 o4 gnd {cline}

* Le between the stacked devices
xle1_1 e1_1 c0_1 kobra_lq lval={le}
xle2_1 e2_1 c1_1 kobra_lq lval={le}
xle1_2 e1_2 c0_2 kobra_lq lval={le}
xle2_2 e2_2 c1_2 kobra_lq lval={le}
xle1_3 e1_3 c0_3 kobra_lq lval={le}
xle2_3 e2_3 c1_3 kobra_lq lval={le}
xle1_4 e1_4 c0_4 kobra_lq lval={le}
xle2_4 e2_4 c1_4 kobra_lq lval={le}

* base returns of the cascode decoupling
xlb1_1 r1_1 gnd kobra_lq lval={lbr}
xlb2_1 r2_1 gnd kobra_lq lval={lbr}
xlb1_2 r1_2 gnd kobra_lq lval={lbr}
xlb2_2 r2_2 gnd kobra_lq lval={lbr}
xlb1_3 r1_3 gnd kobra_lq lval={lbr}
xlb2_3 r2_3 gnd kobra_lq lval={lbr}
xlb1_4 r1_4 gnd kobra_lq lval={lbr}
xlb2_4 r2_4 gnd kobra_lq lval={lbr}
.ends
