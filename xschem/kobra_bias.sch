v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {KOBRA_BIAS} -300 -520 0 0 0.4 0.4 {}
T {vb0 REPLICA
One gain cell has Q0 Nx=3 at 6.15 mA, Re 5 ohm rppd (w=40u l=0.5u)
and Rb 4 kohm rppd (w=1u l=15.2u). QREF is one emitter of it at the
same current density, 2.05 mA, with Re and Rb three times larger, so a
cell on vb0 carries three times the replica current. The split makes
the replica current 20.5 iref.
For a new cell: RER w = (cell Re w)/Nx, RBR = Nx Rb, and the split ratio
(I_cell/Nx)/iref in QS2 (Nx) and RS2.} -300 -900 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vcc}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vddl}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=gnd}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=test_en}
C {opin.sym} -300 -250 0 0 {name=p6 lab=vb0}
C {opin.sym} -300 -220 0 0 {name=p7 lab=vb1}
C {opin.sym} -300 -190 0 0 {name=p8 lab=vb2}
C {opin.sym} -300 -160 0 0 {name=p9 lab=vbdet}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=ibgs_i}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=ibgs_o}
C {iopin.sym} -300 -70 0 0 {name=p12 lab=ibpre}
C {opin.sym} -300 -40 0 0 {name=p13 lab=vrefl}
T {divider, 1 mA: vbs for the split;
vb1 and vb2 are no longer loaded,
the cells bias their cascodes} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD1 w=4e-6 l=3.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vb2}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RD2 w=2e-6 l=8.12e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=vb2}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vb1}
T {vbs 1.93 V at typ: base of the split,
low enough that QS1 keeps 0.6 V at
fast_cold, high enough for QREF at slow_cold} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RD3 w=4e-6 l=2.82e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vb1}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vbs}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RD4 w=2e-6 l=13.21e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=vbs}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=gnd}
T {1.4 pF each} 1000 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CD1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vb2}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CD2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=vb1}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CD3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l13 lab=vbs}
C {lab_pin.sym} 1560 30 0 0 {name=l14 lab=gnd}
T {vrefl = vddl/2 from 10k and 10k} 1780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=RR1 w=1e-6 l=38.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l15 lab=vddl}
C {lab_pin.sym} 1820 30 0 0 {name=l16 lab=vrefl}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=RR2 w=1e-6 l=38.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l17 lab=vrefl}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=gnd}
T {2.4 pF against the az_det resets} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 240 0 0 {name=CR model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 210 0 0 {name=l19 lab=vrefl}
C {lab_pin.sym} 260 270 0 0 {name=l20 lab=gnd}
T {two diodes drop the helper collector,
so its Vce stays near 1.1 V at 3.78 V} 480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 240 0 0 {name=QHD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 210 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 500 240 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 540 270 0 0 {name=l23 lab=hd}
C {lab_pin.sym} 540 240 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 240 0 0 {name=QHD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 210 0 0 {name=l25 lab=hd}
C {lab_pin.sym} 760 240 0 0 {name=l26 lab=hd}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=hc}
C {lab_pin.sym} 800 240 0 0 {name=l28 lab=gnd}
T {beta helper: supplies the four Q0
base currents, up to 160 uA} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 240 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 210 0 0 {name=l29 lab=hc}
C {lab_pin.sym} 1020 240 0 0 {name=l30 lab=iref}
C {lab_pin.sym} 1060 270 0 0 {name=l31 lab=vb0}
C {lab_pin.sym} 1060 240 0 0 {name=l32 lab=gnd}
T {bleed 20k keeps 50 uA in the helper} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 240 0 0 {name=RBL w=1e-6 l=77.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 210 0 0 {name=l33 lab=vb0}
C {lab_pin.sym} 1300 270 0 0 {name=l34 lab=gnd}
T {2 pF} 1520 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 240 0 0 {name=CB0 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 210 0 0 {name=l35 lab=vb0}
C {lab_pin.sym} 1560 270 0 0 {name=l36 lab=gnd}
T {dominant pole of the vb0 loop} 1780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 240 0 0 {name=CX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 1820 270 0 0 {name=l38 lab=gnd}
T {Rb of the replica, 3 x 4 kohm} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RBR w=1e-6 l=46.16e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l39 lab=vb0}
C {lab_pin.sym} 0 510 0 0 {name=l40 lab=bref}
T {replica, Nx=1 at 2.05 mA} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 480 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 450 0 0 {name=l41 lab=sn}
C {lab_pin.sym} 240 480 0 0 {name=l42 lab=bref}
C {lab_pin.sym} 280 510 0 0 {name=l43 lab=eref}
C {lab_pin.sym} 280 480 0 0 {name=l44 lab=gnd}
T {Re of the replica, 3 x 5 ohm:
rppd as in the cell, same l, w/3} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RER w=13.33e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l45 lab=eref}
C {lab_pin.sym} 520 510 0 0 {name=l46 lab=gnd}
T {split of the replica current: QS1 carries
1/20.5 of it and meets iref, QS2 19/20.5
less QS3; equal emitter density and
250 mV of degeneration set the ratio} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 480 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 450 0 0 {name=l47 lab=iref}
C {lab_pin.sym} 760 480 0 0 {name=l48 lab=vbs}
C {lab_pin.sym} 800 510 0 0 {name=l49 lab=es1}
C {lab_pin.sym} 800 480 0 0 {name=l50 lab=gnd}
T {2.5 kohm at 100 uA} 1000 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 480 0 0 {name=RS1 w=1e-6 l=9.46e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l51 lab=es1}
C {lab_pin.sym} 1040 510 0 0 {name=l52 lab=sn}
C {sg13g2_pr/npn13G2.sym} 1300 480 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=19}
C {lab_pin.sym} 1320 450 0 0 {name=l53 lab=cs2}
C {lab_pin.sym} 1280 480 0 0 {name=l54 lab=vbs}
C {lab_pin.sym} 1320 510 0 0 {name=l55 lab=es2}
C {lab_pin.sym} 1320 480 0 0 {name=l56 lab=gnd}
T {132 ohm at 1.9 mA} 1520 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 480 0 0 {name=RS2 w=4e-6 l=1.764e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 450 0 0 {name=l57 lab=es2}
C {lab_pin.sym} 1560 510 0 0 {name=l58 lab=sn}
T {collector drop 1.5 V} 1780 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 480 0 0 {name=RC2 w=2e-6 l=5.83e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 450 0 0 {name=l59 lab=vcc}
C {lab_pin.sym} 1820 510 0 0 {name=l60 lab=cs2}
T {split branch of 50 uA, exact} -40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 690 0 0 {name=l61 lab=na}
C {lab_pin.sym} -20 720 0 0 {name=l62 lab=vbs}
C {lab_pin.sym} 20 750 0 0 {name=l63 lab=es3}
C {lab_pin.sym} 20 720 0 0 {name=l64 lab=gnd}
T {5.36 kohm: 50 uA at half
the density of QS1} 220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 720 0 0 {name=RS3 w=1e-6 l=20.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 690 0 0 {name=l65 lab=es3}
C {lab_pin.sym} 260 750 0 0 {name=l66 lab=sn}
T {matched 26 kohm loads: QS3 and
the grounded reference QKD each pull
50 uA through one, and the pair
QDA, QDB servoes vk until they agree} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RA w=1e-6 l=100e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 690 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 520 750 0 0 {name=l68 lab=na}
C {sg13g2_pr/rppd.sym} 780 720 0 0 {name=RB w=1e-6 l=100e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 690 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 780 750 0 0 {name=l70 lab=nb}
T {cascode for QKD, Vce limit} 1000 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 720 0 0 {name=QKC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 690 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 1020 720 0 0 {name=l72 lab=vbs}
C {lab_pin.sym} 1060 750 0 0 {name=l73 lab=kc}
C {lab_pin.sym} 1060 720 0 0 {name=l74 lab=gnd}
T {grounded reference, 50 uA} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 720 0 0 {name=QKD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 690 0 0 {name=l75 lab=kc}
C {lab_pin.sym} 1280 720 0 0 {name=l76 lab=vk}
C {lab_pin.sym} 1320 750 0 0 {name=l77 lab=ekd}
C {lab_pin.sym} 1320 720 0 0 {name=l78 lab=gnd}
T {5 kohm} 1520 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 720 0 0 {name=RKD w=1e-6 l=19.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 690 0 0 {name=l79 lab=ekd}
C {lab_pin.sym} 1560 750 0 0 {name=l80 lab=skd}
T {always on: matches the sink switches} 1780 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 720 0 0 {name=MKD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 0 {name=l81 lab=skd}
C {lab_pin.sym} 1800 720 0 0 {name=l82 lab=vddl}
C {lab_pin.sym} 1840 750 0 0 {name=l83 lab=gnd}
C {lab_pin.sym} 1840 720 0 0 {name=l84 lab=gnd}
T {servo pair} -40 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=QDA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 930 0 0 {name=l85 lab=nm}
C {lab_pin.sym} -20 960 0 0 {name=l86 lab=na}
C {lab_pin.sym} 20 990 0 0 {name=l87 lab=nt}
C {lab_pin.sym} 20 960 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 960 0 0 {name=QDB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 930 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 240 960 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 280 990 0 0 {name=l91 lab=nt}
C {lab_pin.sym} 280 960 0 0 {name=l92 lab=gnd}
T {two diodes drop QDB collector} 480 870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 960 0 0 {name=QDD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 930 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 500 960 0 0 {name=l94 lab=vcc}
C {lab_pin.sym} 540 990 0 0 {name=l95 lab=ndd}
C {lab_pin.sym} 540 960 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 960 0 0 {name=QDD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 930 0 0 {name=l97 lab=ndd}
C {lab_pin.sym} 760 960 0 0 {name=l98 lab=ndd}
C {lab_pin.sym} 800 990 0 0 {name=l99 lab=nd}
C {lab_pin.sym} 800 960 0 0 {name=l100 lab=gnd}
T {tail 50 uA} 1000 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 960 0 0 {name=RT w=1e-6 l=117e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 930 0 0 {name=l101 lab=nt}
C {lab_pin.sym} 1040 990 0 0 {name=l102 lab=gnd}
T {40 kohm load} 1260 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 960 0 0 {name=RM w=1e-6 l=155e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 930 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 1300 990 0 0 {name=l104 lab=nm}
T {5.4 pF: dominant pole of the servo} 1520 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 960 0 0 {name=CM model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 930 0 0 {name=l105 lab=nm}
C {lab_pin.sym} 1560 990 0 0 {name=l106 lab=gnd}
T {collector drop 1.1 V at the 26 uA of the bleed} 1780 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 960 0 0 {name=RKHC w=1e-6 l=162.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 930 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 1820 990 0 0 {name=l108 lab=khc}
T {follower} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QKH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=khc}
C {lab_pin.sym} -20 1200 0 0 {name=l110 lab=nm}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=km}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=gnd}
T {level shift 0.4 vk by the ratio RKS/RKB:
a diode here would lift nm at cold and
take QDA past 1.4 V at slow_cold} 220 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RKS w=1e-6 l=61.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1170 0 0 {name=l113 lab=km}
C {lab_pin.sym} 260 1230 0 0 {name=l114 lab=vk}
T {bleed 25 uA} 480 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RKB w=1e-6 l=155e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1170 0 0 {name=l115 lab=vk}
C {lab_pin.sym} 520 1230 0 0 {name=l116 lab=gnd}
T {sinks, 50 uA with test_en high} 740 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1200 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1170 0 0 {name=l117 lab=ibgs_i}
C {lab_pin.sym} 760 1200 0 0 {name=l118 lab=vk}
C {lab_pin.sym} 800 1230 0 0 {name=l119 lab=ek1}
C {lab_pin.sym} 800 1200 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RK1 w=1e-6 l=19.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l121 lab=ek1}
C {lab_pin.sym} 1040 1230 0 0 {name=l122 lab=sk1}
T {emitter-leg switches, below 0.3 V} 1260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MK1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l123 lab=sk1}
C {lab_pin.sym} 1280 1200 0 0 {name=l124 lab=test_en}
C {lab_pin.sym} 1320 1230 0 0 {name=l125 lab=gnd}
C {lab_pin.sym} 1320 1200 0 0 {name=l126 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 1200 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 1170 0 0 {name=l127 lab=ibgs_o}
C {lab_pin.sym} 1540 1200 0 0 {name=l128 lab=vk}
C {lab_pin.sym} 1580 1230 0 0 {name=l129 lab=ek2}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RK2 w=1e-6 l=19.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l131 lab=ek2}
C {lab_pin.sym} 1820 1230 0 0 {name=l132 lab=sk2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MK2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l133 lab=sk2}
C {lab_pin.sym} -20 1440 0 0 {name=l134 lab=test_en}
C {lab_pin.sym} 20 1470 0 0 {name=l135 lab=gnd}
C {lab_pin.sym} 20 1440 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 1440 0 0 {name=QK3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1410 0 0 {name=l137 lab=ibpre}
C {lab_pin.sym} 240 1440 0 0 {name=l138 lab=vk}
C {lab_pin.sym} 280 1470 0 0 {name=l139 lab=ek3}
C {lab_pin.sym} 280 1440 0 0 {name=l140 lab=gnd}
C {sg13g2_pr/rppd.sym} 520 1440 0 0 {name=RK3 w=1e-6 l=19.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1410 0 0 {name=l141 lab=ek3}
C {lab_pin.sym} 520 1470 0 0 {name=l142 lab=sk3}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=MK3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1410 0 0 {name=l143 lab=sk3}
C {lab_pin.sym} 760 1440 0 0 {name=l144 lab=test_en}
C {lab_pin.sym} 800 1470 0 0 {name=l145 lab=gnd}
C {lab_pin.sym} 800 1440 0 0 {name=l146 lab=gnd}
T {vbdet reference current, always on} 1000 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1440 0 0 {name=QK4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1410 0 0 {name=l147 lab=pd}
C {lab_pin.sym} 1020 1440 0 0 {name=l148 lab=vk}
C {lab_pin.sym} 1060 1470 0 0 {name=l149 lab=ek4}
C {lab_pin.sym} 1060 1440 0 0 {name=l150 lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 1440 0 0 {name=RK4 w=1e-6 l=19.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1410 0 0 {name=l151 lab=ek4}
C {lab_pin.sym} 1300 1470 0 0 {name=l152 lab=sk4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1440 0 0 {name=MK4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1410 0 0 {name=l153 lab=sk4}
C {lab_pin.sym} 1540 1440 0 0 {name=l154 lab=vddl}
C {lab_pin.sym} 1580 1470 0 0 {name=l155 lab=gnd}
C {lab_pin.sym} 1580 1440 0 0 {name=l156 lab=gnd}
T {PMOS mirror 1 : 3.6 + 0.4} 1780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1440 0 0 {name=MPD l=2u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1410 0 0 {name=l157 lab=vddl}
C {lab_pin.sym} 1800 1440 0 0 {name=l158 lab=pd}
C {lab_pin.sym} 1840 1470 0 0 {name=l159 lab=pd}
C {lab_pin.sym} 1840 1440 0 0 {name=l160 lab=vddl}
T {180 uA, only with test_en high} -40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPA l=2u w=172.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l161 lab=vddl}
C {lab_pin.sym} -20 1680 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 20 1710 0 0 {name=l163 lab=pa}
C {lab_pin.sym} 20 1680 0 0 {name=l164 lab=vddl}
T {test_en switch, 30 mV drop} 220 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1680 0 0 {name=MPS l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 0 0 {name=l165 lab=pa}
C {lab_pin.sym} 240 1680 0 0 {name=l166 lab=ten_b}
C {lab_pin.sym} 280 1710 0 0 {name=l167 lab=vbdet}
C {lab_pin.sym} 280 1680 0 0 {name=l168 lab=vddl}
T {20 uA standby} 480 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=MPB l=2u w=19.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 0 {name=l169 lab=vddl}
C {lab_pin.sym} 500 1680 0 0 {name=l170 lab=pd}
C {lab_pin.sym} 540 1710 0 0 {name=l171 lab=vbdet}
C {lab_pin.sym} 540 1680 0 0 {name=l172 lab=vddl}
T {four copies of the detector tail unit:
50 uA each, 5 uA in standby} 740 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1680 0 0 {name=QU1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 1650 0 0 {name=l173 lab=vbdet}
C {lab_pin.sym} 760 1680 0 0 {name=l174 lab=vbdet}
C {lab_pin.sym} 800 1710 0 0 {name=l175 lab=eu1}
C {lab_pin.sym} 800 1680 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/rppd.sym} 1040 1680 0 0 {name=RU1 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1650 0 0 {name=l177 lab=eu1}
C {lab_pin.sym} 1040 1710 0 0 {name=l178 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 1680 0 0 {name=QU2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1650 0 0 {name=l179 lab=vbdet}
C {lab_pin.sym} 1280 1680 0 0 {name=l180 lab=vbdet}
C {lab_pin.sym} 1320 1710 0 0 {name=l181 lab=eu2}
C {lab_pin.sym} 1320 1680 0 0 {name=l182 lab=gnd}
C {sg13g2_pr/rppd.sym} 1560 1680 0 0 {name=RU2 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1650 0 0 {name=l183 lab=eu2}
C {lab_pin.sym} 1560 1710 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1820 1680 0 0 {name=QU3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 1650 0 0 {name=l185 lab=vbdet}
C {lab_pin.sym} 1800 1680 0 0 {name=l186 lab=vbdet}
C {lab_pin.sym} 1840 1710 0 0 {name=l187 lab=eu3}
C {lab_pin.sym} 1840 1680 0 0 {name=l188 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RU3 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l189 lab=eu3}
C {lab_pin.sym} 0 1950 0 0 {name=l190 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 1920 0 0 {name=QU4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 1890 0 0 {name=l191 lab=vbdet}
C {lab_pin.sym} 240 1920 0 0 {name=l192 lab=vbdet}
C {lab_pin.sym} 280 1950 0 0 {name=l193 lab=eu4}
C {lab_pin.sym} 280 1920 0 0 {name=l194 lab=gnd}
C {sg13g2_pr/rppd.sym} 520 1920 0 0 {name=RU4 w=1e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1890 0 0 {name=l195 lab=eu4}
C {lab_pin.sym} 520 1950 0 0 {name=l196 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 780 1920 0 0 {name=CDET model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1890 0 0 {name=l197 lab=vbdet}
C {lab_pin.sym} 780 1950 0 0 {name=l198 lab=gnd}
T {test_en inverter} 1000 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1920 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l199 lab=vddl}
C {lab_pin.sym} 1020 1920 0 0 {name=l200 lab=test_en}
C {lab_pin.sym} 1060 1950 0 0 {name=l201 lab=ten_b}
C {lab_pin.sym} 1060 1920 0 0 {name=l202 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1920 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1890 0 0 {name=l203 lab=ten_b}
C {lab_pin.sym} 1280 1920 0 0 {name=l204 lab=test_en}
C {lab_pin.sym} 1320 1950 0 0 {name=l205 lab=gnd}
C {lab_pin.sym} 1320 1920 0 0 {name=l206 lab=gnd}
T {SINK CLAMPS
With vcc up and vddl still at 0 V the servo drives vk high, and the
sink collectors follow through their base-collector junctions. These
PMOS are on only while vddl is low and hold the lines near 0.5 V.} 0 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 2280 0 0 {name=MCL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 2250 0 0 {name=l301 lab=ibgs_i}
C {lab_pin.sym} 20 2280 0 0 {name=l302 lab=vddl}
C {lab_pin.sym} 60 2310 0 0 {name=l303 lab=gnd}
C {lab_pin.sym} 60 2280 0 0 {name=l304 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2280 0 0 {name=MCL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l305 lab=ibgs_o}
C {lab_pin.sym} 280 2280 0 0 {name=l306 lab=vddl}
C {lab_pin.sym} 320 2310 0 0 {name=l307 lab=gnd}
C {lab_pin.sym} 320 2280 0 0 {name=l308 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2280 0 0 {name=MCL3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2250 0 0 {name=l309 lab=ibpre}
C {lab_pin.sym} 540 2280 0 0 {name=l310 lab=vddl}
C {lab_pin.sym} 580 2310 0 0 {name=l311 lab=gnd}
C {lab_pin.sym} 580 2280 0 0 {name=l312 lab=vddl}
T {SINK STANDBY
100 kohm across each emitter-leg switch keeps about 3 uA in the sinks
with test_en low. Without it a line charged above vddl during the vddl
ramp has no path back down.} 900 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 940 2280 0 0 {name=RSB1 w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 2250 0 0 {name=l313 lab=sk1}
C {lab_pin.sym} 940 2310 0 0 {name=l314 lab=gnd}
C {sg13g2_pr/rppd.sym} 1140 2280 0 0 {name=RSB2 w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2250 0 0 {name=l315 lab=sk2}
C {lab_pin.sym} 1140 2310 0 0 {name=l316 lab=gnd}
C {sg13g2_pr/rppd.sym} 1340 2280 0 0 {name=RSB3 w=0.5e-6 l=192e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 2250 0 0 {name=l317 lab=sk3}
C {lab_pin.sym} 1340 2310 0 0 {name=l318 lab=gnd}
