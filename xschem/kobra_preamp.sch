v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {KOBRA_PREAMP} -300 -520 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=pap}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=pan}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=pbp}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=pbn}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=vddl}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=gnd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=ibpre}
C {ipin.sym} -300 -190 0 0 {name=p8 lab=az_cmp}
C {opin.sym} -300 -160 0 0 {name=p9 lab=outp}
C {opin.sym} -300 -130 0 0 {name=p10 lab=outn}
T {ibpre diode, 50 uA. Wide, so that
ibpre sits 0.5 V below vddl and the
sink collector stays out of saturation} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibpre}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibpre}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddl}
T {1:1 into the NMOS diode} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=vddl}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibpre}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vddl}
T {NMOS diode, 50 uA. 256 um2,
long L for matching at low Vds} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN0 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=gnd}
T {split tails, 50 uA each,
0.1 V of headroom at 0.5 V
input common mode} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MTA1 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sa1}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MTA2 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=sa2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTB1 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=sb1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MTB2 l=4u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l25 lab=sb2}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=gnd}
C {lab_pin.sym} 20 240 0 0 {name=l28 lab=gnd}
T {pair a, gm/Id near 17:
low Vgs leaves the tails
their headroom} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 240 0 0 {name=MA1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l29 lab=op}
C {lab_pin.sym} 240 240 0 0 {name=l30 lab=pap}
C {lab_pin.sym} 280 270 0 0 {name=l31 lab=sa1}
C {lab_pin.sym} 280 240 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MA2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l33 lab=on}
C {lab_pin.sym} 500 240 0 0 {name=l34 lab=pan}
C {lab_pin.sym} 540 270 0 0 {name=l35 lab=sa2}
C {lab_pin.sym} 540 240 0 0 {name=l36 lab=gnd}
T {Rs 2 kohm: gm 0.82 mS, so gmRs/2 = 0.8
linearizes each pair, because the
muted offsets put the pairs at
different points of their curves} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 240 0 0 {name=RA w=1e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 210 0 0 {name=l37 lab=sa1}
C {lab_pin.sym} 780 270 0 0 {name=l38 lab=sa2}
T {pair b, drains crossed:
outp - outn follows
(pbp - pbn) - (pap - pan)} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MB1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l39 lab=on}
C {lab_pin.sym} 1020 240 0 0 {name=l40 lab=pbp}
C {lab_pin.sym} 1060 270 0 0 {name=l41 lab=sb1}
C {lab_pin.sym} 1060 240 0 0 {name=l42 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MB2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l43 lab=op}
C {lab_pin.sym} 1280 240 0 0 {name=l44 lab=pbn}
C {lab_pin.sym} 1320 270 0 0 {name=l45 lab=sb2}
C {lab_pin.sym} 1320 240 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RB w=1e-6 l=7.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l47 lab=sb1}
C {lab_pin.sym} 0 510 0 0 {name=l48 lab=sb2}
T {loads 18 kohm, carrying about 25 uA
of the 100 uA on each side} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 480 0 0 {name=RLP w=1e-6 l=69.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l49 lab=vddl}
C {lab_pin.sym} 260 510 0 0 {name=l50 lab=op}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RLN w=1e-6 l=69.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l51 lab=vddl}
C {lab_pin.sym} 520 510 0 0 {name=l52 lab=on}
T {bleed about 75 uA, so that the loads
drop only 0.4 V at a gain of 4} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MPP l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l53 lab=vddl}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=ocm}
C {lab_pin.sym} 800 510 0 0 {name=l55 lab=op}
C {lab_pin.sym} 800 480 0 0 {name=l56 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MPN l=1u w=72u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=ocm}
C {lab_pin.sym} 1060 510 0 0 {name=l59 lab=on}
C {lab_pin.sym} 1060 480 0 0 {name=l60 lab=vddl}
T {common-mode feedback: the bleed gates sit
on the output midpoint, so op and on stay
near vddl - 0.45 V whatever the input
common mode. A bleed mirrored from
ibpre let them fall 0.15 V from 0.5 to 0.7 V
of input common mode, out of the window
that the stored offsets leave at 1.14 V} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 480 0 0 {name=RCP w=0.5e-6 l=193e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 450 0 0 {name=l61 lab=op}
C {lab_pin.sym} 1300 510 0 0 {name=l62 lab=ocm}
T {100 kohm each} -40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 720 0 0 {name=RCN w=0.5e-6 l=193e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 690 0 0 {name=l63 lab=on}
C {lab_pin.sym} 0 750 0 0 {name=l64 lab=ocm}
T {loop compensation} 220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 720 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 690 0 0 {name=l65 lab=ocm}
C {lab_pin.sym} 260 750 0 0 {name=l66 lab=vddl}
T {3 uA through 50 kohm lifts
the outputs by 0.15 V} 480 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MCS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l67 lab=ocm}
C {lab_pin.sym} 500 720 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 540 750 0 0 {name=l69 lab=gnd}
C {lab_pin.sym} 540 720 0 0 {name=l70 lab=gnd}
T {OOS 0.3 pF, top plate to the latch.
16 kohm loads settle it with
tau near 3 ns inside the 30 ns autozero} 740 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 720 0 0 {name=CP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 690 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 780 750 0 0 {name=l72 lab=op}
C {sg13g2_pr/cap_cmim.sym} 1040 720 0 0 {name=CN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1040 750 0 0 {name=l74 lab=on}
T {220 fF of linear load: the latch input
common mode moves by 0.2 V when it
fires, and the unequal junction loads
of op and on, which sit 0.3 V apart after
autozero, would turn that into an offset} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 720 0 0 {name=CLP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l75 lab=op}
C {lab_pin.sym} 1300 750 0 0 {name=l76 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CLN model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l77 lab=on}
C {lab_pin.sym} 0 990 0 0 {name=l78 lab=gnd}
T {latch common mode vcl = 0.58 vddl,
42k over 58k, 12 uA} 220 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 960 0 0 {name=RT w=0.5e-6 l=81e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 930 0 0 {name=l79 lab=vddl}
C {lab_pin.sym} 260 990 0 0 {name=l80 lab=vcl}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=RBT w=0.5e-6 l=112e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 930 0 0 {name=l81 lab=vcl}
C {lab_pin.sym} 520 990 0 0 {name=l82 lab=gnd}
T {holds vcl against switch charge} 740 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 960 0 0 {name=CV model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 930 0 0 {name=l83 lab=vcl}
C {lab_pin.sym} 780 990 0 0 {name=l84 lab=gnd}
T {az_cmp inverter for the PMOS halves} 1000 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=MIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 0 {name=l85 lab=vddl}
C {lab_pin.sym} 1020 960 0 0 {name=l86 lab=az_cmp}
C {lab_pin.sym} 1060 990 0 0 {name=l87 lab=azb}
C {lab_pin.sym} 1060 960 0 0 {name=l88 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 960 0 0 {name=MIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 0 {name=l89 lab=azb}
C {lab_pin.sym} 1280 960 0 0 {name=l90 lab=az_cmp}
C {lab_pin.sym} 1320 990 0 0 {name=l91 lab=gnd}
C {lab_pin.sym} 1320 960 0 0 {name=l92 lab=gnd}
T {transmission gates: vcl near 0.7 V
is too high for an NMOS alone at 1.14 V} -40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l93 lab=outp}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=az_cmp}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=vcl}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MSP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 0 {name=l97 lab=vcl}
C {lab_pin.sym} 240 1200 0 0 {name=l98 lab=azb}
C {lab_pin.sym} 280 1230 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 500 1200 0 0 {name=l102 lab=az_cmp}
C {lab_pin.sym} 540 1230 0 0 {name=l103 lab=vcl}
C {lab_pin.sym} 540 1200 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1200 0 0 {name=MSP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=vcl}
C {lab_pin.sym} 760 1200 0 0 {name=l106 lab=azb}
C {lab_pin.sym} 800 1230 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 800 1200 0 0 {name=l108 lab=vddl}
T {equalizer: the stored difference
settles through one gate, not two
in series with vcl} 1000 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 1020 1200 0 0 {name=l110 lab=az_cmp}
C {lab_pin.sym} 1060 1230 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 1060 1200 0 0 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1200 0 0 {name=MSP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1280 1200 0 0 {name=l114 lab=azb}
C {lab_pin.sym} 1320 1230 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 1320 1200 0 0 {name=l116 lab=vddl}
