v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {GAIN STAGE} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3, 2 mA an emitter, below the peak-fT density at slow_hot} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Re w=40e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Re 5 ohm sets Gm, rppd because rsil rises 38% from -20 to 85 C} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=e0}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Ce model=cap_cmim w=32e-6 l=8e-6 m=1 spiceprefix=X}
T {Ce 0.39 pF puts a zero near 80 GHz with Re, which lifts
slow_hot more than it peaks fast_cold (1.4 dB with Lbr at 50 pH)} 240 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=l7 lab=e0}
C {lab_pin.sym} 200 430 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Cb model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
T {Cb 250 fF, series with Cin so the input line sees about 20 fF} -160 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=bs}
C {sg13g2_pr/rsil.sym} -200 200 0 0 {name=Rbs w=4e-6 l=0.8e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {Rbs 3.6 ohm, small because its loss on the input line
grows as fT falls; the stacked cell keeps K above 8} -160 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l11 lab=bs}
C {lab_pin.sym} -200 230 0 0 {name=l12 lab=b0}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=Rb w=1e-6 l=15.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rb 4 kohm with Cb puts the low corner near 0.15 GHz and loads the input line little at 5 GHz} -360 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -230 0 0 {name=l13 lab=vb0}
C {lab_pin.sym} -400 -170 0 0 {name=l14 lab=b0}
T {CASCODE 1} 600 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3 as Q0} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 620 30 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 620 0 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rs1 w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rs1 50 ohm damps the base return with Lbr} 840 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=d1}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cd1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {Cd1 2 pF, this base stays at AC ground} 840 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 800 230 0 0 {name=l22 lab=r1}
T {CASCODE 2} 1200 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
T {Nx=3 as Q0, collector on the output line} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=b2}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=e2}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rs2 w=4e-6 l=0.655e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rs2 60 ohm, above the 50 ohm that the Lbr mode needs} 1440 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=b2}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=d2}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=Cd2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
T {Cd2 10 fF, sets the Q2 share above a few GHz} 1440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 1400 230 0 0 {name=l30 lab=r2}
T {BASE STRING} 0 600 0 0 0.4 0.4 {}
T {Each level holds one Vbe and one rppd, so the three Vce follow the output DC level and no Vbe.} 0 640 0 0 0.2 0.2 {}
T {Q1 and Q2 draw their base current from the string, which carries ten times as much.} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=D0 model=npn13G2 spiceprefix=X Nx=1}
T {stands for the Vbe of Q0} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=a0}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=a0}
C {lab_pin.sym} 20 830 0 0 {name=l33 lab=gnd}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=D1 model=npn13G2 spiceprefix=X Nx=1}
T {Vbe of the Q0 level} 340 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 280 800 0 0 {name=l36 lab=a1}
C {lab_pin.sym} 320 830 0 0 {name=l37 lab=a0}
C {lab_pin.sym} 320 800 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=R1 w=1e-6 l=4.76e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {R1 1.3 kohm, Q0 takes the least swing and the most DC} 640 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 600 830 0 0 {name=l40 lab=b1}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=D2 model=npn13G2 spiceprefix=X Nx=1}
T {Vbe of the Q1 level} 940 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 0 0 {name=l41 lab=a2}
C {lab_pin.sym} 880 800 0 0 {name=l42 lab=a2}
C {lab_pin.sym} 920 830 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 920 800 0 0 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=Cby model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {Cby 2 pF across D2 keeps the output swing out of the diode, which would rectify it onto Cd1} 940 960 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 970 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 900 1030 0 0 {name=l46 lab=a2}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R2 w=1e-6 l=3.02e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {R2 850 ohm} 1240 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 770 0 0 {name=l47 lab=a2}
C {lab_pin.sym} 1200 830 0 0 {name=l48 lab=b2}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=R3 w=1e-6 l=3.02e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {R3 850 ohm, with R2 splits the output swing between Q1 and Q2 below a few GHz} 1540 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 770 0 0 {name=l49 lab=b2}
C {lab_pin.sym} 1500 830 0 0 {name=l50 lab=out}
T {PORTS} 1800 -420 0 0 0.4 0.4 {}
T {Le sits outside between e1 and c0 and between e2 and c1, Lbr from r1 and r2 to gnd} 1800 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1800 -300 0 0 {name=p1 lab=in}
C {opin.sym} 1800 -260 0 0 {name=p2 lab=out}
C {ipin.sym} 1800 -220 0 0 {name=p3 lab=vb0}
C {iopin.sym} 1800 -180 0 0 {name=p4 lab=c0}
C {iopin.sym} 1800 -140 0 0 {name=p5 lab=e1}
C {iopin.sym} 1800 -100 0 0 {name=p6 lab=c1}
C {iopin.sym} 1800 -60 0 0 {name=p7 lab=e2}
C {iopin.sym} 1800 -20 0 0 {name=p8 lab=r1}
C {iopin.sym} 1800 20 0 0 {name=p9 lab=r2}
C {iopin.sym} 1800 60 0 0 {name=p10 lab=gnd}
