v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {GAIN STAGE} 0 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=5}
T {Nx=5, 1.5 mA an emitter, near peak fT} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=Re w=10e-6 l=14.4e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {Re 11 ohm sets Gm near 40 mS, kobra_bias has a copy 5 times narrower} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=e0}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Ce model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
T {Ce 25 fF, a mild Gm lift only, more peaks past 100 GHz} 240 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=e0}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=Cb model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
T {Cb 250 fF, series with Cin so the input line sees about 20 fF} -420 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=bs}
C {sg13g2_pr/rsil.sym} -200 200 0 0 {name=Rbs w=4e-6 l=8e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
T {Rbs 30 ohm keeps the input conductance positive above 40 GHz} -420 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l33 lab=bs}
C {lab_pin.sym} -200 230 0 0 {name=l34 lab=b0}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=Rb w=1e-6 l=7.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rb 2 kohm with Cb puts the low corner near 0.3 GHz} -620 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 -230 0 0 {name=l11 lab=vb0}
C {lab_pin.sym} -400 -170 0 0 {name=l12 lab=b0}
T {CASCODE 1} 600 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=5}
T {Nx=5 as Q0} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=e1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=Rf1 w=1e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rf1 1 kohm isolates this base from the shared divider} 640 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -230 0 0 {name=l17 lab=vb1}
C {lab_pin.sym} 600 -170 0 0 {name=l18 lab=b1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rs1 w=4e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rs1 130 ohm damps the base return, K above 1 with Lbr 40 pH} 840 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=b1}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=d1}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cd1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {Cd1 2 pF, base grounded well below 1 GHz} 840 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 800 230 0 0 {name=l22 lab=r1}
T {CASCODE 2} 1200 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
T {Nx=5 as Q0, collector on the output line} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=b2}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=e2}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=Rf2 w=1e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rf2 as Rf1} 1240 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -230 0 0 {name=l27 lab=vb2}
C {lab_pin.sym} 1200 -170 0 0 {name=l28 lab=b2}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rs2 w=4e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
T {Rs2 as Rs1} 1440 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=d2}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=Cd2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {Cd2 as Cd1} 1440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 170 0 0 {name=l31 lab=d2}
C {lab_pin.sym} 1400 230 0 0 {name=l32 lab=r2}
T {PORTS} 1800 -420 0 0 0.4 0.4 {}
T {Le sits outside between e1 and c0 and between e2 and c1, Lbr from r1 and r2 to gnd} 1800 -380 0 0 0.2 0.2 {}
C {ipin.sym} 1800 -300 0 0 {name=p1 lab=in}
C {opin.sym} 1800 -260 0 0 {name=p2 lab=out}
C {ipin.sym} 1800 -220 0 0 {name=p3 lab=vb0}
C {ipin.sym} 1800 -180 0 0 {name=p4 lab=vb1}
C {ipin.sym} 1800 -140 0 0 {name=p5 lab=vb2}
C {iopin.sym} 1800 -100 0 0 {name=p6 lab=c0}
C {iopin.sym} 1800 -60 0 0 {name=p7 lab=e1}
C {iopin.sym} 1800 -20 0 0 {name=p8 lab=c1}
C {iopin.sym} 1800 20 0 0 {name=p9 lab=e2}
C {iopin.sym} 1800 60 0 0 {name=p10 lab=r1}
C {iopin.sym} 1800 100 0 0 {name=p11 lab=r2}
C {iopin.sym} 1800 140 0 0 {name=p12 lab=gnd}
