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
T {Ra 6.6k, Rb 11.4k, Rc 18.0k: quad and buffer
bases at 0.82 vcc, pair bases at 0.50 vcc,
100 uA. With test_en low the tail units are off and
the tail rides the tone's peak at the pair bases less
a small Vbe, so the pair bases sit low enough to keep
the tail units below 1.47 V at 3.78 V, 85 C, full swing} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -230 0 0 {name=Rb w=1e-6 l=44.0e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -260 0 0 {name=l3 lab=nq}
C {lab_pin.sym} 0 -200 0 0 {name=l4 lab=np}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=Rc w=1e-6 l=69.99e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -110 0 0 {name=l5 lab=np}
C {lab_pin.sym} 0 -50 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 70 0 0 {name=Cnq model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 40 0 0 {name=l7 lab=nq}
C {lab_pin.sym} 0 100 0 0 {name=l8 lab=gnd}
T {2 pF: bias nodes quiet at 5 GHz} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cnp model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l9 lab=np}
C {lab_pin.sym} 0 250 0 0 {name=l10 lab=gnd}
T {BUFFER} 500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 500 -380 0 0 {name=Cbf model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -410 0 0 {name=l11 lab=in}
C {lab_pin.sym} 500 -350 0 0 {name=l12 lab=bf}
T {0.3 pF DC block: the tap sees the follower's
few fF in place of 64 quad bases} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -230 0 0 {name=Rbf w=0.5e-6 l=19.42e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -260 0 0 {name=l13 lab=nq}
C {lab_pin.sym} 500 -200 0 0 {name=l14 lab=bf}
T {10 kohm with 0.3 pF: 3 ns, so the base
settles after a mute edge} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -80 0 0 {name=Qf model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -110 0 0 {name=l15 lab=cf}
C {lab_pin.sym} 480 -80 0 0 {name=l16 lab=bf}
C {lab_pin.sym} 520 -50 0 0 {name=l17 lab=ef}
C {lab_pin.sym} 520 -80 0 0 {name=l18 lab=gnd}
T {Nx=2 follower at 1.2 mA: 36 ohm with its
emitter resistance, against about 0.5 pF
of coupling capacitors and bases at 5 GHz} 560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 70 0 0 {name=Rcf w=2e-6 l=3.47e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 40 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 500 100 0 0 {name=l20 lab=cf}
T {Rcf = 0.28 Ref with the base at 0.82 vcc:
Vce is 1.28 Vbe less 0.05 vcc, about 1.0 V,
so a full-swing 2 GHz output at the tap
leaves it under 1.5 V} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 220 0 0 {name=Ccf model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 190 0 0 {name=l21 lab=cf}
C {lab_pin.sym} 500 250 0 0 {name=l22 lab=gnd}
T {0.6 pF: collector quiet at 5 GHz} 560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 370 0 0 {name=Ref w=1e-6 l=6.42e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 340 0 0 {name=l23 lab=ef}
C {lab_pin.sym} 500 400 0 0 {name=l24 lab=gnd}
T {1.72 kohm sink, the same in both test_en
states, so no Vce moves with the mode} 560 330 0 0 0.2 0.2 {}
T {SQUARER INPUTS} 1000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -380 0 0 {name=Cbq model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -410 0 0 {name=l25 lab=ef}
C {lab_pin.sym} 1000 -350 0 0 {name=l26 lab=bq}
T {2 pF to the quad, whose 32 bases take about 0.26 pF,
and 1 pF to the pair. Larger blocks load the follower
with their bottom plates} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -230 0 0 {name=Cbp model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -260 0 0 {name=l27 lab=ef}
C {lab_pin.sym} 1000 -200 0 0 {name=l28 lab=bp}
C {sg13g2_pr/rppd.sym} 1000 -80 0 0 {name=Rq1 w=0.5e-6 l=2.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -110 0 0 {name=l29 lab=nq}
C {lab_pin.sym} 1000 -50 0 0 {name=l30 lab=bq}
T {1.5 kohm with 2 pF: 3 ns, so the bases settle
after a mute edge. Equal on both sides, so
base currents and their rectified part cancel} 1060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 70 0 0 {name=Rq2 w=0.5e-6 l=2.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 40 0 0 {name=l31 lab=nq}
C {lab_pin.sym} 1000 100 0 0 {name=l32 lab=bqn}
C {sg13g2_pr/rppd.sym} 1000 220 0 0 {name=Rp1 w=0.5e-6 l=2.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 190 0 0 {name=l33 lab=np}
C {lab_pin.sym} 1000 250 0 0 {name=l34 lab=bp}
C {sg13g2_pr/rppd.sym} 1000 370 0 0 {name=Rp2 w=0.5e-6 l=2.68e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 340 0 0 {name=l35 lab=np}
C {lab_pin.sym} 1000 400 0 0 {name=l36 lab=bpn}
C {sg13g2_pr/cap_cmim.sym} 1000 520 0 0 {name=Cqn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 490 0 0 {name=l37 lab=bqn}
C {lab_pin.sym} 1000 550 0 0 {name=l38 lab=gnd}
T {Same as the DC blocks, so both sides settle
together after a mute edge} 1060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 670 0 0 {name=Cpn model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 640 0 0 {name=l39 lab=bpn}
C {lab_pin.sym} 1000 700 0 0 {name=l40 lab=gnd}
T {PAIR AND LOADS} 1500 -500 0 0 0.4 0.4 {}
T {4 Nx=2 units a side at 200 uA each: the
pair's offset only enters the square law
at second order} 1560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -380 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -410 0 0 {name=l41 lab=e1}
C {lab_pin.sym} 1480 -380 0 0 {name=l42 lab=bp}
C {lab_pin.sym} 1520 -350 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 1520 -380 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -230 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -260 0 0 {name=l45 lab=e1}
C {lab_pin.sym} 1480 -230 0 0 {name=l46 lab=bp}
C {lab_pin.sym} 1520 -200 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1520 -230 0 0 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 -80 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -110 0 0 {name=l49 lab=e1}
C {lab_pin.sym} 1480 -80 0 0 {name=l50 lab=bp}
C {lab_pin.sym} 1520 -50 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 1520 -80 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 70 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 40 0 0 {name=l53 lab=e1}
C {lab_pin.sym} 1480 70 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 1520 100 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 1520 70 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 220 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 190 0 0 {name=l57 lab=e2}
C {lab_pin.sym} 1480 220 0 0 {name=l58 lab=bpn}
C {lab_pin.sym} 1520 250 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1520 220 0 0 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 370 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 340 0 0 {name=l61 lab=e2}
C {lab_pin.sym} 1480 370 0 0 {name=l62 lab=bpn}
C {lab_pin.sym} 1520 400 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1520 370 0 0 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 490 0 0 {name=l65 lab=e2}
C {lab_pin.sym} 1480 520 0 0 {name=l66 lab=bpn}
C {lab_pin.sym} 1520 550 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1520 520 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1500 670 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 640 0 0 {name=l69 lab=e2}
C {lab_pin.sym} 1480 670 0 0 {name=l70 lab=bpn}
C {lab_pin.sym} 1520 700 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 1520 670 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 820 0 0 {name=RLp w=4e-6 l=18.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 790 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1500 850 0 0 {name=l74 lab=sqp}
T {1.2 kohm: 0.95 V drop at 1.6 mA, the most
that leaves the quad 0.35 V Vce at slow_hot} 1560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 970 0 0 {name=RLn w=4e-6 l=18.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 940 0 0 {name=l75 lab=vcc}
C {lab_pin.sym} 1500 1000 0 0 {name=l76 lab=sqn}
C {sg13g2_pr/cap_cmim.sym} 1500 1120 0 0 {name=Cfp model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1090 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1500 1150 0 0 {name=l78 lab=sqp}
T {0.2 pF: with RL and the series capacitors
a ripple filter near 0.3 GHz} 1560 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1270 0 0 {name=Cfn model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1240 0 0 {name=l79 lab=vcc}
C {lab_pin.sym} 1500 1300 0 0 {name=l80 lab=sqn}
T {QUAD} 2000 -500 0 0 0.4 0.4 {}
T {16 units for each quad device, at 25.0 uA a unit. An offset
between the two halves of the quad bends the square law
(2.4% of gain for 2.5 mV), so the quad is built from many
units, behind the buffer that carries their base load} 2000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -380 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -410 0 0 {name=l81 lab=sqn}
C {lab_pin.sym} 1980 -380 0 0 {name=l82 lab=bq}
C {lab_pin.sym} 2020 -350 0 0 {name=l83 lab=e1}
C {lab_pin.sym} 2020 -380 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 -230 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -260 0 0 {name=l85 lab=sqn}
C {lab_pin.sym} 1980 -230 0 0 {name=l86 lab=bq}
C {lab_pin.sym} 2020 -200 0 0 {name=l87 lab=e1}
C {lab_pin.sym} 2020 -230 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 -80 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -110 0 0 {name=l89 lab=sqn}
C {lab_pin.sym} 1980 -80 0 0 {name=l90 lab=bq}
C {lab_pin.sym} 2020 -50 0 0 {name=l91 lab=e1}
C {lab_pin.sym} 2020 -80 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 70 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 40 0 0 {name=l93 lab=sqn}
C {lab_pin.sym} 1980 70 0 0 {name=l94 lab=bq}
C {lab_pin.sym} 2020 100 0 0 {name=l95 lab=e1}
C {lab_pin.sym} 2020 70 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 220 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 190 0 0 {name=l97 lab=sqn}
C {lab_pin.sym} 1980 220 0 0 {name=l98 lab=bq}
C {lab_pin.sym} 2020 250 0 0 {name=l99 lab=e1}
C {lab_pin.sym} 2020 220 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 370 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 340 0 0 {name=l101 lab=sqn}
C {lab_pin.sym} 1980 370 0 0 {name=l102 lab=bq}
C {lab_pin.sym} 2020 400 0 0 {name=l103 lab=e1}
C {lab_pin.sym} 2020 370 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 520 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 490 0 0 {name=l105 lab=sqn}
C {lab_pin.sym} 1980 520 0 0 {name=l106 lab=bq}
C {lab_pin.sym} 2020 550 0 0 {name=l107 lab=e1}
C {lab_pin.sym} 2020 520 0 0 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 670 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 640 0 0 {name=l109 lab=sqn}
C {lab_pin.sym} 1980 670 0 0 {name=l110 lab=bq}
C {lab_pin.sym} 2020 700 0 0 {name=l111 lab=e1}
C {lab_pin.sym} 2020 670 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 820 0 0 {name=QA9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 790 0 0 {name=l113 lab=sqn}
C {lab_pin.sym} 1980 820 0 0 {name=l114 lab=bq}
C {lab_pin.sym} 2020 850 0 0 {name=l115 lab=e1}
C {lab_pin.sym} 2020 820 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 970 0 0 {name=QA10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 940 0 0 {name=l117 lab=sqn}
C {lab_pin.sym} 1980 970 0 0 {name=l118 lab=bq}
C {lab_pin.sym} 2020 1000 0 0 {name=l119 lab=e1}
C {lab_pin.sym} 2020 970 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1120 0 0 {name=QA11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1090 0 0 {name=l121 lab=sqn}
C {lab_pin.sym} 1980 1120 0 0 {name=l122 lab=bq}
C {lab_pin.sym} 2020 1150 0 0 {name=l123 lab=e1}
C {lab_pin.sym} 2020 1120 0 0 {name=l124 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1270 0 0 {name=QA12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1240 0 0 {name=l125 lab=sqn}
C {lab_pin.sym} 1980 1270 0 0 {name=l126 lab=bq}
C {lab_pin.sym} 2020 1300 0 0 {name=l127 lab=e1}
C {lab_pin.sym} 2020 1270 0 0 {name=l128 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1420 0 0 {name=QA13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1390 0 0 {name=l129 lab=sqn}
C {lab_pin.sym} 1980 1420 0 0 {name=l130 lab=bq}
C {lab_pin.sym} 2020 1450 0 0 {name=l131 lab=e1}
C {lab_pin.sym} 2020 1420 0 0 {name=l132 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1570 0 0 {name=QA14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1540 0 0 {name=l133 lab=sqn}
C {lab_pin.sym} 1980 1570 0 0 {name=l134 lab=bq}
C {lab_pin.sym} 2020 1600 0 0 {name=l135 lab=e1}
C {lab_pin.sym} 2020 1570 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1720 0 0 {name=QA15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1690 0 0 {name=l137 lab=sqn}
C {lab_pin.sym} 1980 1720 0 0 {name=l138 lab=bq}
C {lab_pin.sym} 2020 1750 0 0 {name=l139 lab=e1}
C {lab_pin.sym} 2020 1720 0 0 {name=l140 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2000 1870 0 0 {name=QA16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1840 0 0 {name=l141 lab=sqn}
C {lab_pin.sym} 1980 1870 0 0 {name=l142 lab=bq}
C {lab_pin.sym} 2020 1900 0 0 {name=l143 lab=e1}
C {lab_pin.sym} 2020 1870 0 0 {name=l144 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 -380 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -410 0 0 {name=l145 lab=sqp}
C {lab_pin.sym} 2180 -380 0 0 {name=l146 lab=bqn}
C {lab_pin.sym} 2220 -350 0 0 {name=l147 lab=e1}
C {lab_pin.sym} 2220 -380 0 0 {name=l148 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 -230 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -260 0 0 {name=l149 lab=sqp}
C {lab_pin.sym} 2180 -230 0 0 {name=l150 lab=bqn}
C {lab_pin.sym} 2220 -200 0 0 {name=l151 lab=e1}
C {lab_pin.sym} 2220 -230 0 0 {name=l152 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 -80 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -110 0 0 {name=l153 lab=sqp}
C {lab_pin.sym} 2180 -80 0 0 {name=l154 lab=bqn}
C {lab_pin.sym} 2220 -50 0 0 {name=l155 lab=e1}
C {lab_pin.sym} 2220 -80 0 0 {name=l156 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 70 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 40 0 0 {name=l157 lab=sqp}
C {lab_pin.sym} 2180 70 0 0 {name=l158 lab=bqn}
C {lab_pin.sym} 2220 100 0 0 {name=l159 lab=e1}
C {lab_pin.sym} 2220 70 0 0 {name=l160 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 220 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 190 0 0 {name=l161 lab=sqp}
C {lab_pin.sym} 2180 220 0 0 {name=l162 lab=bqn}
C {lab_pin.sym} 2220 250 0 0 {name=l163 lab=e1}
C {lab_pin.sym} 2220 220 0 0 {name=l164 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 370 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 340 0 0 {name=l165 lab=sqp}
C {lab_pin.sym} 2180 370 0 0 {name=l166 lab=bqn}
C {lab_pin.sym} 2220 400 0 0 {name=l167 lab=e1}
C {lab_pin.sym} 2220 370 0 0 {name=l168 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 520 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 490 0 0 {name=l169 lab=sqp}
C {lab_pin.sym} 2180 520 0 0 {name=l170 lab=bqn}
C {lab_pin.sym} 2220 550 0 0 {name=l171 lab=e1}
C {lab_pin.sym} 2220 520 0 0 {name=l172 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 670 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 640 0 0 {name=l173 lab=sqp}
C {lab_pin.sym} 2180 670 0 0 {name=l174 lab=bqn}
C {lab_pin.sym} 2220 700 0 0 {name=l175 lab=e1}
C {lab_pin.sym} 2220 670 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 820 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 790 0 0 {name=l177 lab=sqp}
C {lab_pin.sym} 2180 820 0 0 {name=l178 lab=bqn}
C {lab_pin.sym} 2220 850 0 0 {name=l179 lab=e1}
C {lab_pin.sym} 2220 820 0 0 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 970 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 940 0 0 {name=l181 lab=sqp}
C {lab_pin.sym} 2180 970 0 0 {name=l182 lab=bqn}
C {lab_pin.sym} 2220 1000 0 0 {name=l183 lab=e1}
C {lab_pin.sym} 2220 970 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1120 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1090 0 0 {name=l185 lab=sqp}
C {lab_pin.sym} 2180 1120 0 0 {name=l186 lab=bqn}
C {lab_pin.sym} 2220 1150 0 0 {name=l187 lab=e1}
C {lab_pin.sym} 2220 1120 0 0 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1270 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1240 0 0 {name=l189 lab=sqp}
C {lab_pin.sym} 2180 1270 0 0 {name=l190 lab=bqn}
C {lab_pin.sym} 2220 1300 0 0 {name=l191 lab=e1}
C {lab_pin.sym} 2220 1270 0 0 {name=l192 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1420 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1390 0 0 {name=l193 lab=sqp}
C {lab_pin.sym} 2180 1420 0 0 {name=l194 lab=bqn}
C {lab_pin.sym} 2220 1450 0 0 {name=l195 lab=e1}
C {lab_pin.sym} 2220 1420 0 0 {name=l196 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1570 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1540 0 0 {name=l197 lab=sqp}
C {lab_pin.sym} 2180 1570 0 0 {name=l198 lab=bqn}
C {lab_pin.sym} 2220 1600 0 0 {name=l199 lab=e1}
C {lab_pin.sym} 2220 1570 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1720 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1690 0 0 {name=l201 lab=sqp}
C {lab_pin.sym} 2180 1720 0 0 {name=l202 lab=bqn}
C {lab_pin.sym} 2220 1750 0 0 {name=l203 lab=e1}
C {lab_pin.sym} 2220 1720 0 0 {name=l204 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2200 1870 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 1840 0 0 {name=l205 lab=sqp}
C {lab_pin.sym} 2180 1870 0 0 {name=l206 lab=bqn}
C {lab_pin.sym} 2220 1900 0 0 {name=l207 lab=e1}
C {lab_pin.sym} 2220 1870 0 0 {name=l208 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 -380 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -410 0 0 {name=l209 lab=sqn}
C {lab_pin.sym} 2380 -380 0 0 {name=l210 lab=bqn}
C {lab_pin.sym} 2420 -350 0 0 {name=l211 lab=e2}
C {lab_pin.sym} 2420 -380 0 0 {name=l212 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 -230 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -260 0 0 {name=l213 lab=sqn}
C {lab_pin.sym} 2380 -230 0 0 {name=l214 lab=bqn}
C {lab_pin.sym} 2420 -200 0 0 {name=l215 lab=e2}
C {lab_pin.sym} 2420 -230 0 0 {name=l216 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 -80 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -110 0 0 {name=l217 lab=sqn}
C {lab_pin.sym} 2380 -80 0 0 {name=l218 lab=bqn}
C {lab_pin.sym} 2420 -50 0 0 {name=l219 lab=e2}
C {lab_pin.sym} 2420 -80 0 0 {name=l220 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 70 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 40 0 0 {name=l221 lab=sqn}
C {lab_pin.sym} 2380 70 0 0 {name=l222 lab=bqn}
C {lab_pin.sym} 2420 100 0 0 {name=l223 lab=e2}
C {lab_pin.sym} 2420 70 0 0 {name=l224 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 220 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 190 0 0 {name=l225 lab=sqn}
C {lab_pin.sym} 2380 220 0 0 {name=l226 lab=bqn}
C {lab_pin.sym} 2420 250 0 0 {name=l227 lab=e2}
C {lab_pin.sym} 2420 220 0 0 {name=l228 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 370 0 0 {name=QC6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 340 0 0 {name=l229 lab=sqn}
C {lab_pin.sym} 2380 370 0 0 {name=l230 lab=bqn}
C {lab_pin.sym} 2420 400 0 0 {name=l231 lab=e2}
C {lab_pin.sym} 2420 370 0 0 {name=l232 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 520 0 0 {name=QC7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 490 0 0 {name=l233 lab=sqn}
C {lab_pin.sym} 2380 520 0 0 {name=l234 lab=bqn}
C {lab_pin.sym} 2420 550 0 0 {name=l235 lab=e2}
C {lab_pin.sym} 2420 520 0 0 {name=l236 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 670 0 0 {name=QC8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 640 0 0 {name=l237 lab=sqn}
C {lab_pin.sym} 2380 670 0 0 {name=l238 lab=bqn}
C {lab_pin.sym} 2420 700 0 0 {name=l239 lab=e2}
C {lab_pin.sym} 2420 670 0 0 {name=l240 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 820 0 0 {name=QC9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 790 0 0 {name=l241 lab=sqn}
C {lab_pin.sym} 2380 820 0 0 {name=l242 lab=bqn}
C {lab_pin.sym} 2420 850 0 0 {name=l243 lab=e2}
C {lab_pin.sym} 2420 820 0 0 {name=l244 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 970 0 0 {name=QC10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 940 0 0 {name=l245 lab=sqn}
C {lab_pin.sym} 2380 970 0 0 {name=l246 lab=bqn}
C {lab_pin.sym} 2420 1000 0 0 {name=l247 lab=e2}
C {lab_pin.sym} 2420 970 0 0 {name=l248 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1120 0 0 {name=QC11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1090 0 0 {name=l249 lab=sqn}
C {lab_pin.sym} 2380 1120 0 0 {name=l250 lab=bqn}
C {lab_pin.sym} 2420 1150 0 0 {name=l251 lab=e2}
C {lab_pin.sym} 2420 1120 0 0 {name=l252 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1270 0 0 {name=QC12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1240 0 0 {name=l253 lab=sqn}
C {lab_pin.sym} 2380 1270 0 0 {name=l254 lab=bqn}
C {lab_pin.sym} 2420 1300 0 0 {name=l255 lab=e2}
C {lab_pin.sym} 2420 1270 0 0 {name=l256 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1420 0 0 {name=QC13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1390 0 0 {name=l257 lab=sqn}
C {lab_pin.sym} 2380 1420 0 0 {name=l258 lab=bqn}
C {lab_pin.sym} 2420 1450 0 0 {name=l259 lab=e2}
C {lab_pin.sym} 2420 1420 0 0 {name=l260 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1570 0 0 {name=QC14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1540 0 0 {name=l261 lab=sqn}
C {lab_pin.sym} 2380 1570 0 0 {name=l262 lab=bqn}
C {lab_pin.sym} 2420 1600 0 0 {name=l263 lab=e2}
C {lab_pin.sym} 2420 1570 0 0 {name=l264 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1720 0 0 {name=QC15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1690 0 0 {name=l265 lab=sqn}
C {lab_pin.sym} 2380 1720 0 0 {name=l266 lab=bqn}
C {lab_pin.sym} 2420 1750 0 0 {name=l267 lab=e2}
C {lab_pin.sym} 2420 1720 0 0 {name=l268 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2400 1870 0 0 {name=QC16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1840 0 0 {name=l269 lab=sqn}
C {lab_pin.sym} 2380 1870 0 0 {name=l270 lab=bqn}
C {lab_pin.sym} 2420 1900 0 0 {name=l271 lab=e2}
C {lab_pin.sym} 2420 1870 0 0 {name=l272 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 -380 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -410 0 0 {name=l273 lab=sqp}
C {lab_pin.sym} 2580 -380 0 0 {name=l274 lab=bq}
C {lab_pin.sym} 2620 -350 0 0 {name=l275 lab=e2}
C {lab_pin.sym} 2620 -380 0 0 {name=l276 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 -230 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -260 0 0 {name=l277 lab=sqp}
C {lab_pin.sym} 2580 -230 0 0 {name=l278 lab=bq}
C {lab_pin.sym} 2620 -200 0 0 {name=l279 lab=e2}
C {lab_pin.sym} 2620 -230 0 0 {name=l280 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 -80 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -110 0 0 {name=l281 lab=sqp}
C {lab_pin.sym} 2580 -80 0 0 {name=l282 lab=bq}
C {lab_pin.sym} 2620 -50 0 0 {name=l283 lab=e2}
C {lab_pin.sym} 2620 -80 0 0 {name=l284 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 70 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 40 0 0 {name=l285 lab=sqp}
C {lab_pin.sym} 2580 70 0 0 {name=l286 lab=bq}
C {lab_pin.sym} 2620 100 0 0 {name=l287 lab=e2}
C {lab_pin.sym} 2620 70 0 0 {name=l288 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 220 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 190 0 0 {name=l289 lab=sqp}
C {lab_pin.sym} 2580 220 0 0 {name=l290 lab=bq}
C {lab_pin.sym} 2620 250 0 0 {name=l291 lab=e2}
C {lab_pin.sym} 2620 220 0 0 {name=l292 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 370 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 340 0 0 {name=l293 lab=sqp}
C {lab_pin.sym} 2580 370 0 0 {name=l294 lab=bq}
C {lab_pin.sym} 2620 400 0 0 {name=l295 lab=e2}
C {lab_pin.sym} 2620 370 0 0 {name=l296 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 520 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 490 0 0 {name=l297 lab=sqp}
C {lab_pin.sym} 2580 520 0 0 {name=l298 lab=bq}
C {lab_pin.sym} 2620 550 0 0 {name=l299 lab=e2}
C {lab_pin.sym} 2620 520 0 0 {name=l300 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 670 0 0 {name=QD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 640 0 0 {name=l301 lab=sqp}
C {lab_pin.sym} 2580 670 0 0 {name=l302 lab=bq}
C {lab_pin.sym} 2620 700 0 0 {name=l303 lab=e2}
C {lab_pin.sym} 2620 670 0 0 {name=l304 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 820 0 0 {name=QD9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 790 0 0 {name=l305 lab=sqp}
C {lab_pin.sym} 2580 820 0 0 {name=l306 lab=bq}
C {lab_pin.sym} 2620 850 0 0 {name=l307 lab=e2}
C {lab_pin.sym} 2620 820 0 0 {name=l308 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 970 0 0 {name=QD10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 940 0 0 {name=l309 lab=sqp}
C {lab_pin.sym} 2580 970 0 0 {name=l310 lab=bq}
C {lab_pin.sym} 2620 1000 0 0 {name=l311 lab=e2}
C {lab_pin.sym} 2620 970 0 0 {name=l312 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1120 0 0 {name=QD11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1090 0 0 {name=l313 lab=sqp}
C {lab_pin.sym} 2580 1120 0 0 {name=l314 lab=bq}
C {lab_pin.sym} 2620 1150 0 0 {name=l315 lab=e2}
C {lab_pin.sym} 2620 1120 0 0 {name=l316 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1270 0 0 {name=QD12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1240 0 0 {name=l317 lab=sqp}
C {lab_pin.sym} 2580 1270 0 0 {name=l318 lab=bq}
C {lab_pin.sym} 2620 1300 0 0 {name=l319 lab=e2}
C {lab_pin.sym} 2620 1270 0 0 {name=l320 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1420 0 0 {name=QD13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1390 0 0 {name=l321 lab=sqp}
C {lab_pin.sym} 2580 1420 0 0 {name=l322 lab=bq}
C {lab_pin.sym} 2620 1450 0 0 {name=l323 lab=e2}
C {lab_pin.sym} 2620 1420 0 0 {name=l324 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1570 0 0 {name=QD14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1540 0 0 {name=l325 lab=sqp}
C {lab_pin.sym} 2580 1570 0 0 {name=l326 lab=bq}
C {lab_pin.sym} 2620 1600 0 0 {name=l327 lab=e2}
C {lab_pin.sym} 2620 1570 0 0 {name=l328 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1720 0 0 {name=QD15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1690 0 0 {name=l329 lab=sqp}
C {lab_pin.sym} 2580 1720 0 0 {name=l330 lab=bq}
C {lab_pin.sym} 2620 1750 0 0 {name=l331 lab=e2}
C {lab_pin.sym} 2620 1720 0 0 {name=l332 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2600 1870 0 0 {name=QD16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 1840 0 0 {name=l333 lab=sqp}
C {lab_pin.sym} 2580 1870 0 0 {name=l334 lab=bq}
C {lab_pin.sym} 2620 1900 0 0 {name=l335 lab=e2}
C {lab_pin.sym} 2620 1870 0 0 {name=l336 lab=gnd}
T {TAIL} 3000 -500 0 0 0.4 0.4 {}
T {16 Nx=2 units at vbdet, each twice the bias diode's unit
with half its 1.1 kohm: 1.6 mA, so the shot noise falls
against the squared tone. The mismatch averages over the units} 3000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -380 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 -410 0 0 {name=l337 lab=tail}
C {lab_pin.sym} 2980 -380 0 0 {name=l338 lab=vbdet}
C {lab_pin.sym} 3020 -350 0 0 {name=l339 lab=et1}
C {lab_pin.sym} 3020 -380 0 0 {name=l340 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 -380 0 0 {name=RT1 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -410 0 0 {name=l341 lab=et1}
C {lab_pin.sym} 3200 -350 0 0 {name=l342 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 -230 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 -260 0 0 {name=l343 lab=tail}
C {lab_pin.sym} 2980 -230 0 0 {name=l344 lab=vbdet}
C {lab_pin.sym} 3020 -200 0 0 {name=l345 lab=et2}
C {lab_pin.sym} 3020 -230 0 0 {name=l346 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 -230 0 0 {name=RT2 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -260 0 0 {name=l347 lab=et2}
C {lab_pin.sym} 3200 -200 0 0 {name=l348 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 -80 0 0 {name=QT3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 -110 0 0 {name=l349 lab=tail}
C {lab_pin.sym} 2980 -80 0 0 {name=l350 lab=vbdet}
C {lab_pin.sym} 3020 -50 0 0 {name=l351 lab=et3}
C {lab_pin.sym} 3020 -80 0 0 {name=l352 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 -80 0 0 {name=RT3 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -110 0 0 {name=l353 lab=et3}
C {lab_pin.sym} 3200 -50 0 0 {name=l354 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 70 0 0 {name=QT4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 40 0 0 {name=l355 lab=tail}
C {lab_pin.sym} 2980 70 0 0 {name=l356 lab=vbdet}
C {lab_pin.sym} 3020 100 0 0 {name=l357 lab=et4}
C {lab_pin.sym} 3020 70 0 0 {name=l358 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 70 0 0 {name=RT4 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 40 0 0 {name=l359 lab=et4}
C {lab_pin.sym} 3200 100 0 0 {name=l360 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 220 0 0 {name=QT5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 190 0 0 {name=l361 lab=tail}
C {lab_pin.sym} 2980 220 0 0 {name=l362 lab=vbdet}
C {lab_pin.sym} 3020 250 0 0 {name=l363 lab=et5}
C {lab_pin.sym} 3020 220 0 0 {name=l364 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 220 0 0 {name=RT5 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 190 0 0 {name=l365 lab=et5}
C {lab_pin.sym} 3200 250 0 0 {name=l366 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 370 0 0 {name=QT6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 340 0 0 {name=l367 lab=tail}
C {lab_pin.sym} 2980 370 0 0 {name=l368 lab=vbdet}
C {lab_pin.sym} 3020 400 0 0 {name=l369 lab=et6}
C {lab_pin.sym} 3020 370 0 0 {name=l370 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 370 0 0 {name=RT6 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 340 0 0 {name=l371 lab=et6}
C {lab_pin.sym} 3200 400 0 0 {name=l372 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 520 0 0 {name=QT7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 490 0 0 {name=l373 lab=tail}
C {lab_pin.sym} 2980 520 0 0 {name=l374 lab=vbdet}
C {lab_pin.sym} 3020 550 0 0 {name=l375 lab=et7}
C {lab_pin.sym} 3020 520 0 0 {name=l376 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 520 0 0 {name=RT7 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 490 0 0 {name=l377 lab=et7}
C {lab_pin.sym} 3200 550 0 0 {name=l378 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 670 0 0 {name=QT8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 640 0 0 {name=l379 lab=tail}
C {lab_pin.sym} 2980 670 0 0 {name=l380 lab=vbdet}
C {lab_pin.sym} 3020 700 0 0 {name=l381 lab=et8}
C {lab_pin.sym} 3020 670 0 0 {name=l382 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 670 0 0 {name=RT8 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 640 0 0 {name=l383 lab=et8}
C {lab_pin.sym} 3200 700 0 0 {name=l384 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 820 0 0 {name=QT9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 790 0 0 {name=l385 lab=tail}
C {lab_pin.sym} 2980 820 0 0 {name=l386 lab=vbdet}
C {lab_pin.sym} 3020 850 0 0 {name=l387 lab=et9}
C {lab_pin.sym} 3020 820 0 0 {name=l388 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 820 0 0 {name=RT9 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 790 0 0 {name=l389 lab=et9}
C {lab_pin.sym} 3200 850 0 0 {name=l390 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 970 0 0 {name=QT10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 940 0 0 {name=l391 lab=tail}
C {lab_pin.sym} 2980 970 0 0 {name=l392 lab=vbdet}
C {lab_pin.sym} 3020 1000 0 0 {name=l393 lab=et10}
C {lab_pin.sym} 3020 970 0 0 {name=l394 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 970 0 0 {name=RT10 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 940 0 0 {name=l395 lab=et10}
C {lab_pin.sym} 3200 1000 0 0 {name=l396 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1120 0 0 {name=QT11 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1090 0 0 {name=l397 lab=tail}
C {lab_pin.sym} 2980 1120 0 0 {name=l398 lab=vbdet}
C {lab_pin.sym} 3020 1150 0 0 {name=l399 lab=et11}
C {lab_pin.sym} 3020 1120 0 0 {name=l400 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1120 0 0 {name=RT11 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1090 0 0 {name=l401 lab=et11}
C {lab_pin.sym} 3200 1150 0 0 {name=l402 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1270 0 0 {name=QT12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1240 0 0 {name=l403 lab=tail}
C {lab_pin.sym} 2980 1270 0 0 {name=l404 lab=vbdet}
C {lab_pin.sym} 3020 1300 0 0 {name=l405 lab=et12}
C {lab_pin.sym} 3020 1270 0 0 {name=l406 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1270 0 0 {name=RT12 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1240 0 0 {name=l407 lab=et12}
C {lab_pin.sym} 3200 1300 0 0 {name=l408 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1420 0 0 {name=QT13 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1390 0 0 {name=l409 lab=tail}
C {lab_pin.sym} 2980 1420 0 0 {name=l410 lab=vbdet}
C {lab_pin.sym} 3020 1450 0 0 {name=l411 lab=et13}
C {lab_pin.sym} 3020 1420 0 0 {name=l412 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1420 0 0 {name=RT13 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1390 0 0 {name=l413 lab=et13}
C {lab_pin.sym} 3200 1450 0 0 {name=l414 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1570 0 0 {name=QT14 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1540 0 0 {name=l415 lab=tail}
C {lab_pin.sym} 2980 1570 0 0 {name=l416 lab=vbdet}
C {lab_pin.sym} 3020 1600 0 0 {name=l417 lab=et14}
C {lab_pin.sym} 3020 1570 0 0 {name=l418 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1570 0 0 {name=RT14 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1540 0 0 {name=l419 lab=et14}
C {lab_pin.sym} 3200 1600 0 0 {name=l420 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1720 0 0 {name=QT15 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1690 0 0 {name=l421 lab=tail}
C {lab_pin.sym} 2980 1720 0 0 {name=l422 lab=vbdet}
C {lab_pin.sym} 3020 1750 0 0 {name=l423 lab=et15}
C {lab_pin.sym} 3020 1720 0 0 {name=l424 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1720 0 0 {name=RT15 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1690 0 0 {name=l425 lab=et15}
C {lab_pin.sym} 3200 1750 0 0 {name=l426 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 1870 0 0 {name=QT16 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3020 1840 0 0 {name=l427 lab=tail}
C {lab_pin.sym} 2980 1870 0 0 {name=l428 lab=vbdet}
C {lab_pin.sym} 3020 1900 0 0 {name=l429 lab=et16}
C {lab_pin.sym} 3020 1870 0 0 {name=l430 lab=gnd}
C {sg13g2_pr/rppd.sym} 3200 1870 0 0 {name=RT16 w=2e-6 l=4.00e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1840 0 0 {name=l431 lab=et16}
C {lab_pin.sym} 3200 1900 0 0 {name=l432 lab=gnd}
T {OFFSET STORAGE} 3500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -380 0 0 {name=Csp model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -410 0 0 {name=l433 lab=sqp}
C {lab_pin.sym} 3500 -350 0 0 {name=l434 lab=gp}
T {1.4 pF: (RL + Ron) Cs = 2.7 ns, muted output
settled to 0.1% when az_det falls, and four
times the gain stage's input} 3560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -230 0 0 {name=Csn model=cap_cmim w=30.5e-6 l=30.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -260 0 0 {name=l435 lab=sqn}
C {lab_pin.sym} 3500 -200 0 0 {name=l436 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -80 0 0 {name=Mrp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -110 0 0 {name=l437 lab=gp}
C {lab_pin.sym} 3480 -80 0 0 {name=l438 lab=az_det}
C {lab_pin.sym} 3520 -50 0 0 {name=l439 lab=vrefl}
C {lab_pin.sym} 3520 -80 0 0 {name=l440 lab=gnd}
T {8u: Ron near 0.7 kohm against RL} 3560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 70 0 0 {name=Mrn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 40 0 0 {name=l441 lab=gn}
C {lab_pin.sym} 3480 70 0 0 {name=l442 lab=az_det}
C {lab_pin.sym} 3520 100 0 0 {name=l443 lab=vrefl}
C {lab_pin.sym} 3520 70 0 0 {name=l444 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 220 0 0 {name=Mrpp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 190 0 0 {name=l445 lab=gp}
C {lab_pin.sym} 3480 220 0 0 {name=l446 lab=azb}
C {lab_pin.sym} 3520 250 0 0 {name=l447 lab=vrefl}
C {lab_pin.sym} 3520 220 0 0 {name=l448 lab=vddl}
T {PMOS halves of the reset switches. When vcc ramps
after vddl, the coupled step lifts gp and gn and
the NMOS alone, at 0.5 V of gate drive at slow_cold,
let them reach 1.33 V} 3560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 370 0 0 {name=Mrnp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 340 0 0 {name=l449 lab=gn}
C {lab_pin.sym} 3480 370 0 0 {name=l450 lab=azb}
C {lab_pin.sym} 3520 400 0 0 {name=l451 lab=vrefl}
C {lab_pin.sym} 3520 370 0 0 {name=l452 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 520 0 0 {name=Mia l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 490 0 0 {name=l453 lab=vddl}
C {lab_pin.sym} 3480 520 0 0 {name=l454 lab=az_det}
C {lab_pin.sym} 3520 550 0 0 {name=l455 lab=azb}
C {lab_pin.sym} 3520 520 0 0 {name=l456 lab=vddl}
T {Inverter for the PMOS gates} 3560 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 670 0 0 {name=Mib l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 640 0 0 {name=l457 lab=azb}
C {lab_pin.sym} 3480 670 0 0 {name=l458 lab=az_det}
C {lab_pin.sym} 3520 700 0 0 {name=l459 lab=gnd}
C {lab_pin.sym} 3520 670 0 0 {name=l460 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 820 0 0 {name=Mcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 790 0 0 {name=l461 lab=gp}
C {lab_pin.sym} 3480 820 0 0 {name=l462 lab=vddl}
C {lab_pin.sym} 3520 850 0 0 {name=l463 lab=gnd}
C {lab_pin.sym} 3520 820 0 0 {name=l464 lab=vddl}
T {Gate and well on vddl: holds gp, gn near 1 V
when vcc rises before vddl, off once vddl is up} 3560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 970 0 0 {name=Mcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 940 0 0 {name=l465 lab=gn}
C {lab_pin.sym} 3480 970 0 0 {name=l466 lab=vddl}
C {lab_pin.sym} 3520 1000 0 0 {name=l467 lab=gnd}
C {lab_pin.sym} 3520 970 0 0 {name=l468 lab=vddl}
T {GAIN STAGE} 4000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -380 0 0 {name=M1 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -410 0 0 {name=l469 lab=outn}
C {lab_pin.sym} 3980 -380 0 0 {name=l470 lab=gp}
C {lab_pin.sym} 4020 -350 0 0 {name=l471 lab=s1}
C {lab_pin.sym} 4020 -380 0 0 {name=l472 lab=gnd}
T {80u/0.3u at 150 uA: low Vgs for the 0.57 V
input at slow_cold; 0.3 um for output
resistance, gate still small against Cs} 4060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -230 0 0 {name=M2 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -260 0 0 {name=l473 lab=outp}
C {lab_pin.sym} 3980 -230 0 0 {name=l474 lab=gn}
C {lab_pin.sym} 4020 -200 0 0 {name=l475 lab=s2}
C {lab_pin.sym} 4020 -230 0 0 {name=l476 lab=gnd}
C {sg13g2_pr/rppd.sym} 4000 -80 0 0 {name=RS w=2e-6 l=0.50e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -110 0 0 {name=l477 lab=s1}
C {lab_pin.sym} 4000 -50 0 0 {name=l478 lab=s2}
T {100 ohm: gain near 5 into the loads and
the DAC's 10 kohm a side} 4060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 70 0 0 {name=M3 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 40 0 0 {name=l479 lab=s1}
C {lab_pin.sym} 3980 70 0 0 {name=l480 lab=nx}
C {lab_pin.sym} 4020 100 0 0 {name=l481 lab=gnd}
C {lab_pin.sym} 4020 70 0 0 {name=l482 lab=gnd}
T {Tails copy M8 at the same drain voltage, in
triode too at slow_cold} 4060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 220 0 0 {name=M4 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 190 0 0 {name=l483 lab=s2}
C {lab_pin.sym} 3980 220 0 0 {name=l484 lab=nx}
C {lab_pin.sym} 4020 250 0 0 {name=l485 lab=gnd}
C {lab_pin.sym} 4020 220 0 0 {name=l486 lab=gnd}
C {sg13g2_pr/rppd.sym} 4000 370 0 0 {name=Rup1 w=1e-6 l=70.14e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 340 0 0 {name=l487 lab=vddl}
C {lab_pin.sym} 4000 400 0 0 {name=l488 lab=outp}
T {18.1 and 16.0 kohm: output common mode 0.52
to 0.55 V at every corner, low enough that
the DAC switches conduct at slow_cold. Half
the earlier 34 kohm, so the current mismatch
of M5 and M7 moves it half as far} 4060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 520 0 0 {name=Rdn1 w=1e-6 l=62.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 490 0 0 {name=l489 lab=outp}
C {lab_pin.sym} 4000 550 0 0 {name=l490 lab=gnd}
C {sg13g2_pr/rppd.sym} 4000 670 0 0 {name=Rup2 w=1e-6 l=70.14e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 640 0 0 {name=l491 lab=vddl}
C {lab_pin.sym} 4000 700 0 0 {name=l492 lab=outn}
C {sg13g2_pr/rppd.sym} 4000 820 0 0 {name=Rdn2 w=1e-6 l=62.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 790 0 0 {name=l493 lab=outn}
C {lab_pin.sym} 4000 850 0 0 {name=l494 lab=gnd}
T {MIRRORS} 4500 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -380 0 0 {name=Md l=1u w=20u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -410 0 0 {name=l495 lab=vddl}
C {lab_pin.sym} 4480 -380 0 0 {name=l496 lab=ibgs}
C {lab_pin.sym} 4520 -350 0 0 {name=l497 lab=ibgs}
C {lab_pin.sym} 4520 -380 0 0 {name=l498 lab=vddl}
T {Diode for the 50 uA ibgs sink} 4560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -230 0 0 {name=M5 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -260 0 0 {name=l499 lab=vddl}
C {lab_pin.sym} 4480 -230 0 0 {name=l500 lab=ibgs}
C {lab_pin.sym} 4520 -200 0 0 {name=l501 lab=outn}
C {lab_pin.sym} 4520 -230 0 0 {name=l502 lab=vddl}
T {Three times Md: 150 uA into each output and
into the replica} 4560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -80 0 0 {name=M6 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -110 0 0 {name=l503 lab=vddl}
C {lab_pin.sym} 4480 -80 0 0 {name=l504 lab=ibgs}
C {lab_pin.sym} 4520 -50 0 0 {name=l505 lab=outp}
C {lab_pin.sym} 4520 -80 0 0 {name=l506 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 70 0 0 {name=M7 l=1u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 40 0 0 {name=l507 lab=vddl}
C {lab_pin.sym} 4480 70 0 0 {name=l508 lab=ibgs}
C {lab_pin.sym} 4520 100 0 0 {name=l509 lab=nx}
C {lab_pin.sym} 4520 70 0 0 {name=l510 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 220 0 0 {name=M9 l=0.3u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 190 0 0 {name=l511 lab=nx}
C {lab_pin.sym} 4480 220 0 0 {name=l512 lab=vrefl}
C {lab_pin.sym} 4520 250 0 0 {name=l513 lab=ny}
C {lab_pin.sym} 4520 220 0 0 {name=l514 lab=gnd}
T {Replica of M1 over M8: sets nx so the tails
sink what M7 sources, which holds the output
common mode} 4560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 370 0 0 {name=M8 l=2u w=60u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 340 0 0 {name=l515 lab=ny}
C {lab_pin.sym} 4480 370 0 0 {name=l516 lab=nx}
C {lab_pin.sym} 4520 400 0 0 {name=l517 lab=gnd}
C {lab_pin.sym} 4520 370 0 0 {name=l518 lab=gnd}
