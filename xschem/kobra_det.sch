v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vcc}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vddl}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=gnd}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vbdet}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=ibgs}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vrefl}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=az_det}
C {opin.sym} -400 -360 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -330 0 0 {name=p10 lab=outn}
T {BASE BIAS} 0 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=Ra w=1e-6 l=25.30e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -350 0 0 {name=l2 lab=nq}
T {Ra 6.6k, Rb 10.7k, Rc 18.7k: quad bases at
0.82 vcc, pair bases at 0.52 vcc, 100 uA.
Keeps every HBT below 1.4 V Vce at 3.78 V in
standby and above 0.35 V at slow_hot} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=Rb w=1e-6 l=41.41e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 0 {name=l3 lab=nq}
C {lab_pin.sym} 0 -200 0 0 {name=l4 lab=np}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=Rc w=1e-6 l=72.59e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l5 lab=np}
C {lab_pin.sym} 0 -50 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 70 0 0 {name=Cnq model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 40 0 0 {name=l7 lab=nq}
C {lab_pin.sym} 0 100 0 0 {name=l8 lab=gnd}
T {2 pF: bias nodes quiet at 5 GHz} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cnp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=np}
C {lab_pin.sym} 0 250 0 0 {name=l10 lab=gnd}
T {INPUT} 500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 500 -380 0 0 {name=Cbq model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -410 0 0 {name=l11 lab=in}
C {lab_pin.sym} 500 -350 0 0 {name=l12 lab=bq}
T {0.2 pF DC blocks, 20 times the base
capacitance} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -230 0 0 {name=Cbp model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -260 0 0 {name=l13 lab=in}
C {lab_pin.sym} 500 -200 0 0 {name=l14 lab=bp}
C {sg13g2_pr/rppd.sym} 500 -80 0 0 {name=Rq1 w=0.5e-6 l=39.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -110 0 0 {name=l15 lab=nq}
C {lab_pin.sym} 500 -50 0 0 {name=l16 lab=bq}
T {20 kohm: a 5% load on the tap. Equal on both
sides, so base currents and their rectified
part cancel} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 70 0 0 {name=Rq2 w=0.5e-6 l=39.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 40 0 0 {name=l17 lab=nq}
C {lab_pin.sym} 500 100 0 0 {name=l18 lab=bqn}
C {sg13g2_pr/rppd.sym} 500 220 0 0 {name=Rp1 w=0.5e-6 l=39.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 190 0 0 {name=l19 lab=np}
C {lab_pin.sym} 500 250 0 0 {name=l20 lab=bp}
C {sg13g2_pr/rppd.sym} 500 370 0 0 {name=Rp2 w=0.5e-6 l=39.11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 340 0 0 {name=l21 lab=np}
C {lab_pin.sym} 500 400 0 0 {name=l22 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 500 520 0 0 {name=Cqn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 490 0 0 {name=l23 lab=bqn}
C {lab_pin.sym} 500 550 0 0 {name=l24 lab=gnd}
T {Same 0.2 pF as the DC blocks, so both sides
settle together (4 ns) after a mute edge} 560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 670 0 0 {name=Cpn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 640 0 0 {name=l25 lab=bpn}
C {lab_pin.sym} 500 700 0 0 {name=l26 lab=gnd}
T {SQUARER} 1000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1000 -380 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 -410 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 980 -380 0 0 {name=l28 lab=bp}
C {lab_pin.sym} 1020 -350 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1020 -380 0 0 {name=l30 lab=gnd}
T {Pair Nx=2 at 400 uA: its offset only enters
the square law at second order} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 -230 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 -260 0 0 {name=l31 lab=e2}
C {lab_pin.sym} 980 -230 0 0 {name=l32 lab=bpn}
C {lab_pin.sym} 1020 -200 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 1020 -230 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/rppd.sym} 1000 -80 0 0 {name=RLp w=4e-6 l=35.99e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -110 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 1000 -50 0 0 {name=l36 lab=sqp}
T {2.35 kohm: 0.94 V drop, the most that leaves
the quad 0.35 V Vce at slow_hot} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 70 0 0 {name=RLn w=4e-6 l=35.99e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 40 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1000 100 0 0 {name=l38 lab=sqn}
C {sg13g2_pr/cap_cmim.sym} 1000 220 0 0 {name=Cfp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 1000 250 0 0 {name=l40 lab=sqp}
T {0.1 pF: with RL and the series capacitors a
ripple filter near 0.3 GHz} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 370 0 0 {name=Cfn model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 340 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1000 400 0 0 {name=l42 lab=sqn}
T {QUAD} 1500 -500 0 0 0.4 0.4 {}
T {4 units for each quad device, at 50 uA. An
offset between the two halves of the quad
bends the square law (2.4% of gain for 2.5
mV), so the quad is built from units like
the tail. More units would load the tap
further} 1500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -230 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -260 0 0 {name=l43 lab=sqn}
C {lab_pin.sym} 1480 -230 0 0 {name=l44 lab=bq}
C {lab_pin.sym} 1520 -200 0 0 {name=l45 lab=e1}
C {lab_pin.sym} 1520 -230 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -80 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -110 0 0 {name=l47 lab=sqn}
C {lab_pin.sym} 1480 -80 0 0 {name=l48 lab=bq}
C {lab_pin.sym} 1520 -50 0 0 {name=l49 lab=e1}
C {lab_pin.sym} 1520 -80 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 70 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 40 0 0 {name=l51 lab=sqn}
C {lab_pin.sym} 1480 70 0 0 {name=l52 lab=bq}
C {lab_pin.sym} 1520 100 0 0 {name=l53 lab=e1}
C {lab_pin.sym} 1520 70 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 220 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 190 0 0 {name=l55 lab=sqn}
C {lab_pin.sym} 1480 220 0 0 {name=l56 lab=bq}
C {lab_pin.sym} 1520 250 0 0 {name=l57 lab=e1}
C {lab_pin.sym} 1520 220 0 0 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 370 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 340 0 0 {name=l59 lab=sqp}
C {lab_pin.sym} 1480 370 0 0 {name=l60 lab=bqn}
C {lab_pin.sym} 1520 400 0 0 {name=l61 lab=e1}
C {lab_pin.sym} 1520 370 0 0 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 490 0 0 {name=l63 lab=sqp}
C {lab_pin.sym} 1480 520 0 0 {name=l64 lab=bqn}
C {lab_pin.sym} 1520 550 0 0 {name=l65 lab=e1}
C {lab_pin.sym} 1520 520 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 670 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 640 0 0 {name=l67 lab=sqp}
C {lab_pin.sym} 1480 670 0 0 {name=l68 lab=bqn}
C {lab_pin.sym} 1520 700 0 0 {name=l69 lab=e1}
C {lab_pin.sym} 1520 670 0 0 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 820 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 790 0 0 {name=l71 lab=sqp}
C {lab_pin.sym} 1480 820 0 0 {name=l72 lab=bqn}
C {lab_pin.sym} 1520 850 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 1520 820 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 970 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 940 0 0 {name=l75 lab=sqn}
C {lab_pin.sym} 1480 970 0 0 {name=l76 lab=bqn}
C {lab_pin.sym} 1520 1000 0 0 {name=l77 lab=e2}
C {lab_pin.sym} 1520 970 0 0 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1120 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1090 0 0 {name=l79 lab=sqn}
C {lab_pin.sym} 1480 1120 0 0 {name=l80 lab=bqn}
C {lab_pin.sym} 1520 1150 0 0 {name=l81 lab=e2}
C {lab_pin.sym} 1520 1120 0 0 {name=l82 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1270 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1240 0 0 {name=l83 lab=sqn}
C {lab_pin.sym} 1480 1270 0 0 {name=l84 lab=bqn}
C {lab_pin.sym} 1520 1300 0 0 {name=l85 lab=e2}
C {lab_pin.sym} 1520 1270 0 0 {name=l86 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1420 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1390 0 0 {name=l87 lab=sqn}
C {lab_pin.sym} 1480 1420 0 0 {name=l88 lab=bqn}
C {lab_pin.sym} 1520 1450 0 0 {name=l89 lab=e2}
C {lab_pin.sym} 1520 1420 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1570 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1540 0 0 {name=l91 lab=sqp}
C {lab_pin.sym} 1480 1570 0 0 {name=l92 lab=bq}
C {lab_pin.sym} 1520 1600 0 0 {name=l93 lab=e2}
C {lab_pin.sym} 1520 1570 0 0 {name=l94 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1720 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1690 0 0 {name=l95 lab=sqp}
C {lab_pin.sym} 1480 1720 0 0 {name=l96 lab=bq}
C {lab_pin.sym} 1520 1750 0 0 {name=l97 lab=e2}
C {lab_pin.sym} 1520 1720 0 0 {name=l98 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 1870 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1840 0 0 {name=l99 lab=sqp}
C {lab_pin.sym} 1480 1870 0 0 {name=l100 lab=bq}
C {lab_pin.sym} 1520 1900 0 0 {name=l101 lab=e2}
C {lab_pin.sym} 1520 1870 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 2020 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1990 0 0 {name=l103 lab=sqp}
C {lab_pin.sym} 1480 2020 0 0 {name=l104 lab=bq}
C {lab_pin.sym} 1520 2050 0 0 {name=l105 lab=e2}
C {lab_pin.sym} 1520 2020 0 0 {name=l106 lab=gnd}
T {TAIL} 2000 -500 0 0 0.4 0.4 {}
T {16 units at vbdet, 800 uA: the tail mismatch
averages over the units} 2000 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -230 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -260 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 1980 -230 0 0 {name=l108 lab=vbdet}
C {lab_pin.sym} 2020 -200 0 0 {name=l109 lab=et1}
C {lab_pin.sym} 2020 -230 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 -80 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -110 0 0 {name=l111 lab=tail}
C {lab_pin.sym} 1980 -80 0 0 {name=l112 lab=vbdet}
C {lab_pin.sym} 2020 -50 0 0 {name=l113 lab=et2}
C {lab_pin.sym} 2020 -80 0 0 {name=l114 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 70 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 40 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 1980 70 0 0 {name=l116 lab=vbdet}
C {lab_pin.sym} 2020 100 0 0 {name=l117 lab=et3}
C {lab_pin.sym} 2020 70 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 220 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 190 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 1980 220 0 0 {name=l120 lab=vbdet}
C {lab_pin.sym} 2020 250 0 0 {name=l121 lab=et4}
C {lab_pin.sym} 2020 220 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 370 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 340 0 0 {name=l123 lab=tail}
C {lab_pin.sym} 1980 370 0 0 {name=l124 lab=vbdet}
C {lab_pin.sym} 2020 400 0 0 {name=l125 lab=et5}
C {lab_pin.sym} 2020 370 0 0 {name=l126 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 520 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 490 0 0 {name=l127 lab=tail}
C {lab_pin.sym} 1980 520 0 0 {name=l128 lab=vbdet}
C {lab_pin.sym} 2020 550 0 0 {name=l129 lab=et6}
C {lab_pin.sym} 2020 520 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 670 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 640 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 1980 670 0 0 {name=l132 lab=vbdet}
C {lab_pin.sym} 2020 700 0 0 {name=l133 lab=et7}
C {lab_pin.sym} 2020 670 0 0 {name=l134 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 820 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 790 0 0 {name=l135 lab=tail}
C {lab_pin.sym} 1980 820 0 0 {name=l136 lab=vbdet}
C {lab_pin.sym} 2020 850 0 0 {name=l137 lab=et8}
C {lab_pin.sym} 2020 820 0 0 {name=l138 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 970 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 940 0 0 {name=l139 lab=tail}
C {lab_pin.sym} 1980 970 0 0 {name=l140 lab=vbdet}
C {lab_pin.sym} 2020 1000 0 0 {name=l141 lab=et9}
C {lab_pin.sym} 2020 970 0 0 {name=l142 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1120 0 0 {name=QT10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1090 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 1980 1120 0 0 {name=l144 lab=vbdet}
C {lab_pin.sym} 2020 1150 0 0 {name=l145 lab=et10}
C {lab_pin.sym} 2020 1120 0 0 {name=l146 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1270 0 0 {name=QT11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1240 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 1980 1270 0 0 {name=l148 lab=vbdet}
C {lab_pin.sym} 2020 1300 0 0 {name=l149 lab=et11}
C {lab_pin.sym} 2020 1270 0 0 {name=l150 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1420 0 0 {name=QT12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1390 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 1980 1420 0 0 {name=l152 lab=vbdet}
C {lab_pin.sym} 2020 1450 0 0 {name=l153 lab=et12}
C {lab_pin.sym} 2020 1420 0 0 {name=l154 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1570 0 0 {name=QT13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1540 0 0 {name=l155 lab=tail}
C {lab_pin.sym} 1980 1570 0 0 {name=l156 lab=vbdet}
C {lab_pin.sym} 2020 1600 0 0 {name=l157 lab=et13}
C {lab_pin.sym} 2020 1570 0 0 {name=l158 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1720 0 0 {name=QT14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1690 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 1980 1720 0 0 {name=l160 lab=vbdet}
C {lab_pin.sym} 2020 1750 0 0 {name=l161 lab=et14}
C {lab_pin.sym} 2020 1720 0 0 {name=l162 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1870 0 0 {name=QT15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1840 0 0 {name=l163 lab=tail}
C {lab_pin.sym} 1980 1870 0 0 {name=l164 lab=vbdet}
C {lab_pin.sym} 2020 1900 0 0 {name=l165 lab=et15}
C {lab_pin.sym} 2020 1870 0 0 {name=l166 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 2020 0 0 {name=QT16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1990 0 0 {name=l167 lab=tail}
C {lab_pin.sym} 1980 2020 0 0 {name=l168 lab=vbdet}
C {lab_pin.sym} 2020 2050 0 0 {name=l169 lab=et16}
C {lab_pin.sym} 2020 2020 0 0 {name=l170 lab=gnd}
T {TAIL R} 2500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2500 -380 0 0 {name=RT1 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -410 0 0 {name=l171 lab=et1}
C {lab_pin.sym} 2500 -350 0 0 {name=l172 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 -230 0 0 {name=RT2 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -260 0 0 {name=l173 lab=et2}
C {lab_pin.sym} 2500 -200 0 0 {name=l174 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 -80 0 0 {name=RT3 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -110 0 0 {name=l175 lab=et3}
C {lab_pin.sym} 2500 -50 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 70 0 0 {name=RT4 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 40 0 0 {name=l177 lab=et4}
C {lab_pin.sym} 2500 100 0 0 {name=l178 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 220 0 0 {name=RT5 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 190 0 0 {name=l179 lab=et5}
C {lab_pin.sym} 2500 250 0 0 {name=l180 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 370 0 0 {name=RT6 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 340 0 0 {name=l181 lab=et6}
C {lab_pin.sym} 2500 400 0 0 {name=l182 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 520 0 0 {name=RT7 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 490 0 0 {name=l183 lab=et7}
C {lab_pin.sym} 2500 550 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 670 0 0 {name=RT8 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 640 0 0 {name=l185 lab=et8}
C {lab_pin.sym} 2500 700 0 0 {name=l186 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 820 0 0 {name=RT9 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 790 0 0 {name=l187 lab=et9}
C {lab_pin.sym} 2500 850 0 0 {name=l188 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 970 0 0 {name=RT10 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 940 0 0 {name=l189 lab=et10}
C {lab_pin.sym} 2500 1000 0 0 {name=l190 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1120 0 0 {name=RT11 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1090 0 0 {name=l191 lab=et11}
C {lab_pin.sym} 2500 1150 0 0 {name=l192 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1270 0 0 {name=RT12 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1240 0 0 {name=l193 lab=et12}
C {lab_pin.sym} 2500 1300 0 0 {name=l194 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1420 0 0 {name=RT13 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1390 0 0 {name=l195 lab=et13}
C {lab_pin.sym} 2500 1450 0 0 {name=l196 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1570 0 0 {name=RT14 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1540 0 0 {name=l197 lab=et14}
C {lab_pin.sym} 2500 1600 0 0 {name=l198 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1720 0 0 {name=RT15 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1690 0 0 {name=l199 lab=et15}
C {lab_pin.sym} 2500 1750 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/rppd.sym} 2500 1870 0 0 {name=RT16 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1840 0 0 {name=l201 lab=et16}
C {lab_pin.sym} 2500 1900 0 0 {name=l202 lab=gnd}
T {OFFSET STORAGE} 3000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -380 0 0 {name=Csp model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -410 0 0 {name=l203 lab=sqp}
C {lab_pin.sym} 3000 -350 0 0 {name=l204 lab=gp}
T {0.9 pF: (RL + Ron) Cs = 2.8 ns, muted output
settled to 0.1% when az_det falls} 3060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -230 0 0 {name=Csn model=cap_cmim w=24.5e-6 l=24.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -260 0 0 {name=l205 lab=sqn}
C {lab_pin.sym} 3000 -200 0 0 {name=l206 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -80 0 0 {name=Mrp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 0 {name=l207 lab=gp}
C {lab_pin.sym} 2980 -80 0 0 {name=l208 lab=az_det}
C {lab_pin.sym} 3020 -50 0 0 {name=l209 lab=vrefl}
C {lab_pin.sym} 3020 -80 0 0 {name=l210 lab=gnd}
T {8u: Ron near 0.7 kohm against RL} 3060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 70 0 0 {name=Mrn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 40 0 0 {name=l211 lab=gn}
C {lab_pin.sym} 2980 70 0 0 {name=l212 lab=az_det}
C {lab_pin.sym} 3020 100 0 0 {name=l213 lab=vrefl}
C {lab_pin.sym} 3020 70 0 0 {name=l214 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=Mcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l215 lab=gp}
C {lab_pin.sym} 2980 220 0 0 {name=l216 lab=vddl}
C {lab_pin.sym} 3020 250 0 0 {name=l217 lab=gnd}
C {lab_pin.sym} 3020 220 0 0 {name=l218 lab=vddl}
T {Gate and well on vddl: holds gp, gn near 1 V
when vcc rises before vddl, off once vddl is
up} 3060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 370 0 0 {name=Mcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 340 0 0 {name=l219 lab=gn}
C {lab_pin.sym} 2980 370 0 0 {name=l220 lab=vddl}
C {lab_pin.sym} 3020 400 0 0 {name=l221 lab=gnd}
C {lab_pin.sym} 3020 370 0 0 {name=l222 lab=vddl}
T {GAIN STAGE} 3500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -380 0 0 {name=M1 l=0.15u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -410 0 0 {name=l223 lab=outn}
C {lab_pin.sym} 3480 -380 0 0 {name=l224 lab=gp}
C {lab_pin.sym} 3520 -350 0 0 {name=l225 lab=s1}
C {lab_pin.sym} 3520 -380 0 0 {name=l226 lab=gnd}
T {40u/0.15u at 150 uA: low Vgs for the 0.57 V
input at slow_cold, gate small against Cs} 3560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -230 0 0 {name=M2 l=0.15u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -260 0 0 {name=l227 lab=outp}
C {lab_pin.sym} 3480 -230 0 0 {name=l228 lab=gn}
C {lab_pin.sym} 3520 -200 0 0 {name=l229 lab=s2}
C {lab_pin.sym} 3520 -230 0 0 {name=l230 lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 -80 0 0 {name=RS w=2e-6 l=2.82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 -110 0 0 {name=l231 lab=s1}
C {lab_pin.sym} 3500 -50 0 0 {name=l232 lab=s2}
T {400 ohm degeneration: gain near 7 into the
DAC} 3560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 70 0 0 {name=M3 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 40 0 0 {name=l233 lab=s1}
C {lab_pin.sym} 3480 70 0 0 {name=l234 lab=nx}
C {lab_pin.sym} 3520 100 0 0 {name=l235 lab=gnd}
C {lab_pin.sym} 3520 70 0 0 {name=l236 lab=gnd}
T {Tails copy M8 at the same drain voltage, in
triode too at slow_cold} 3560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 220 0 0 {name=M4 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 190 0 0 {name=l237 lab=s2}
C {lab_pin.sym} 3480 220 0 0 {name=l238 lab=nx}
C {lab_pin.sym} 3520 250 0 0 {name=l239 lab=gnd}
C {lab_pin.sym} 3520 220 0 0 {name=l240 lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 370 0 0 {name=Rup1 w=1e-6 l=133.40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 340 0 0 {name=l241 lab=vddl}
C {lab_pin.sym} 3500 400 0 0 {name=l242 lab=outp}
T {34.3 and 33.7 kohm: output common mode just
under vddl/2, low enough that the DAC
switches conduct at slow_cold; 17 kohm
beside the 40 kohm DAC} 3560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 520 0 0 {name=Rdn1 w=1e-6 l=130.76e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 490 0 0 {name=l243 lab=outp}
C {lab_pin.sym} 3500 550 0 0 {name=l244 lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 670 0 0 {name=Rup2 w=1e-6 l=133.40e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 640 0 0 {name=l245 lab=vddl}
C {lab_pin.sym} 3500 700 0 0 {name=l246 lab=outn}
C {sg13g2_pr/rppd.sym} 3500 820 0 0 {name=Rdn2 w=1e-6 l=130.76e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 790 0 0 {name=l247 lab=outn}
C {lab_pin.sym} 3500 850 0 0 {name=l248 lab=gnd}
T {MIRRORS} 4000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -380 0 0 {name=Md l=1u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -410 0 0 {name=l249 lab=vddl}
C {lab_pin.sym} 3980 -380 0 0 {name=l250 lab=ibgs}
C {lab_pin.sym} 4020 -350 0 0 {name=l251 lab=ibgs}
C {lab_pin.sym} 4020 -380 0 0 {name=l252 lab=vddl}
T {Diode for the 50 uA ibgs sink} 4060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -230 0 0 {name=M5 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -260 0 0 {name=l253 lab=vddl}
C {lab_pin.sym} 3980 -230 0 0 {name=l254 lab=ibgs}
C {lab_pin.sym} 4020 -200 0 0 {name=l255 lab=outn}
C {lab_pin.sym} 4020 -230 0 0 {name=l256 lab=vddl}
T {Three times Md: 150 uA into each output and
into the replica} 4060 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -80 0 0 {name=M6 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -110 0 0 {name=l257 lab=vddl}
C {lab_pin.sym} 3980 -80 0 0 {name=l258 lab=ibgs}
C {lab_pin.sym} 4020 -50 0 0 {name=l259 lab=outp}
C {lab_pin.sym} 4020 -80 0 0 {name=l260 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 70 0 0 {name=M7 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 40 0 0 {name=l261 lab=vddl}
C {lab_pin.sym} 3980 70 0 0 {name=l262 lab=ibgs}
C {lab_pin.sym} 4020 100 0 0 {name=l263 lab=nx}
C {lab_pin.sym} 4020 70 0 0 {name=l264 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 220 0 0 {name=M9 l=0.15u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 190 0 0 {name=l265 lab=nx}
C {lab_pin.sym} 3980 220 0 0 {name=l266 lab=vrefl}
C {lab_pin.sym} 4020 250 0 0 {name=l267 lab=ny}
C {lab_pin.sym} 4020 220 0 0 {name=l268 lab=gnd}
T {Replica of M1 over M8: sets nx so the tails
sink what M7 sources, which holds the output
common mode} 4060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 370 0 0 {name=M8 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 340 0 0 {name=l269 lab=ny}
C {lab_pin.sym} 3980 370 0 0 {name=l270 lab=nx}
C {lab_pin.sym} 4020 400 0 0 {name=l271 lab=gnd}
C {lab_pin.sym} 4020 370 0 0 {name=l272 lab=gnd}
