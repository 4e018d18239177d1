v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {KOBRA_LATCH} -300 -520 0 0 0.4 0.4 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=strobe}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=vddl}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=gnd}
C {opin.sym} -300 -250 0 0 {name=p6 lab=q}
T {clocked tail, wide for a resolve time
under 1 ns at slow_cold} -40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {input pair, 16 um2 each:
1 mV sigma a device} 220 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=gnd}
T {100 fF: absorbs the channel charge
that the input pair draws from x1 and x2
when it turns on, which would otherwise
kick them far above vddl} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 780 30 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 1040 30 0 0 {name=l16 lab=gnd}
T {cross-coupled NMOS, 4 um2: their offset
reaches the input at about 0.3} 1260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=b}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l21 lab=b}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 20 240 0 0 {name=l24 lab=gnd}
T {cross-coupled PMOS, 2 um2} 220 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=l25 lab=vddl}
C {lab_pin.sym} 240 240 0 0 {name=l26 lab=b}
C {lab_pin.sym} 280 270 0 0 {name=l27 lab=a}
C {lab_pin.sym} 280 240 0 0 {name=l28 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 240 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 0 {name=l29 lab=vddl}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=a}
C {lab_pin.sym} 540 270 0 0 {name=l31 lab=b}
C {lab_pin.sym} 540 240 0 0 {name=l32 lab=vddl}
T {precharge, small to keep
the strobe kick off a and b} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 0 {name=l33 lab=vddl}
C {lab_pin.sym} 760 240 0 0 {name=l34 lab=strobe}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=a}
C {lab_pin.sym} 800 240 0 0 {name=l36 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 240 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 0 {name=l37 lab=vddl}
C {lab_pin.sym} 1020 240 0 0 {name=l38 lab=strobe}
C {lab_pin.sym} 1060 270 0 0 {name=l39 lab=b}
C {lab_pin.sym} 1060 240 0 0 {name=l40 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=l41 lab=vddl}
C {lab_pin.sym} 1280 240 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 1320 270 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 1320 240 0 0 {name=l44 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l45 lab=vddl}
C {lab_pin.sym} -20 480 0 0 {name=l46 lab=strobe}
C {lab_pin.sym} 20 510 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 20 480 0 0 {name=l48 lab=vddl}
T {equal buffers on a and b: the SR
latch gates load them the same way
whatever q was, so no memory offset} 220 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l49 lab=vddl}
C {lab_pin.sym} 240 480 0 0 {name=l50 lab=a}
C {lab_pin.sym} 280 510 0 0 {name=l51 lab=s}
C {lab_pin.sym} 280 480 0 0 {name=l52 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l53 lab=s}
C {lab_pin.sym} 500 480 0 0 {name=l54 lab=a}
C {lab_pin.sym} 540 510 0 0 {name=l55 lab=gnd}
C {lab_pin.sym} 540 480 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l57 lab=vddl}
C {lab_pin.sym} 760 480 0 0 {name=l58 lab=b}
C {lab_pin.sym} 800 510 0 0 {name=l59 lab=r}
C {lab_pin.sym} 800 480 0 0 {name=l60 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l61 lab=r}
C {lab_pin.sym} 1020 480 0 0 {name=l62 lab=b}
C {lab_pin.sym} 1060 510 0 0 {name=l63 lab=gnd}
C {lab_pin.sym} 1060 480 0 0 {name=l64 lab=gnd}
T {NOR SR latch:
q = nor(r, qb), qb = nor(s, q)} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 480 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l65 lab=vddl}
C {lab_pin.sym} 1280 480 0 0 {name=l66 lab=r}
C {lab_pin.sym} 1320 510 0 0 {name=l67 lab=nq}
C {lab_pin.sym} 1320 480 0 0 {name=l68 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l69 lab=nq}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=q}
C {lab_pin.sym} 20 720 0 0 {name=l72 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 0 {name=l73 lab=q}
C {lab_pin.sym} 240 720 0 0 {name=l74 lab=r}
C {lab_pin.sym} 280 750 0 0 {name=l75 lab=gnd}
C {lab_pin.sym} 280 720 0 0 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 720 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 0 {name=l77 lab=q}
C {lab_pin.sym} 500 720 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 540 750 0 0 {name=l79 lab=gnd}
C {lab_pin.sym} 540 720 0 0 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 720 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 0 {name=l81 lab=vddl}
C {lab_pin.sym} 760 720 0 0 {name=l82 lab=s}
C {lab_pin.sym} 800 750 0 0 {name=l83 lab=nr}
C {lab_pin.sym} 800 720 0 0 {name=l84 lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 720 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l85 lab=nr}
C {lab_pin.sym} 1020 720 0 0 {name=l86 lab=q}
C {lab_pin.sym} 1060 750 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 1060 720 0 0 {name=l88 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1280 720 0 0 {name=l90 lab=s}
C {lab_pin.sym} 1320 750 0 0 {name=l91 lab=gnd}
C {lab_pin.sym} 1320 720 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l93 lab=qb}
C {lab_pin.sym} -20 960 0 0 {name=l94 lab=q}
C {lab_pin.sym} 20 990 0 0 {name=l95 lab=gnd}
C {lab_pin.sym} 20 960 0 0 {name=l96 lab=gnd}
