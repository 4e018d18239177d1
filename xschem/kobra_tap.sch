v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {INPUT TAP} 0 -340 0 0 0.4 0.4 {}
T {577 ohm: about half of the divider's
1.05 kohm, trimmed on the detector bench
at typical so that the two taps differ by
6.02 dB with the detectors, the DC block
and the resistors' own capacitance in
place. It also sets the input detector's
roll-off close to the output detector's} 60 -260 0 0 0.2 0.2 {}
T {6u in two fingers: Ron near 100 ohm,
so muting leaves 4% of the tone power;
off capacitance 6 fF beside the
detector's 35 fF} 60 -90 0 0 0.2 0.2 {}
T {OUTPUT TAP, 6 dB} 500 -340 0 0 0.4 0.4 {}
T {2 pF DC block: 16 ohm at 5 GHz
against 1 kohm, blocks vcc} 560 -270 0 0 0.2 0.2 {}
T {1.05 kohm each: 6 dB, and 2 kohm at
the port beside the detector's 10 kohm} 560 -160 0 0 0.2 0.2 {}
T {Same switch as the input tap} 760 -90 0 0 0.2 0.2 {}
T {With mute low each tap loads its port by more than 2 kohm. Mute high shorts
the tap nodes, so rfin then sees about 0.5 kohm and rfout 1 kohm. That is
allowed only while the detectors autozero, never in normal use.} 0 60 0 0 0.2 0.2 {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=rfin}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=rfout}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=mute}
C {opin.sym} -120 -400 0 0 {name=p4 lab=tapi}
C {opin.sym} -120 -370 0 0 {name=p5 lab=tapo}
C {iopin.sym} -120 -340 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=Rin w=2e-6 l=4.19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=rfin}
C {lab_pin.sym} 0 -210 0 0 {name=l2 lab=tapi}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Mi l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l3 lab=tapi}
C {lab_pin.sym} -20 -60 0 0 {name=l4 lab=mute}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=gnd}
C {lab_pin.sym} 20 -60 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 500 -260 0 0 {name=Cblk model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -290 0 0 {name=l7 lab=rfout}
C {lab_pin.sym} 500 -230 0 0 {name=l8 lab=blk}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=Rtop w=2e-6 l=7.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -190 0 0 {name=l9 lab=blk}
C {lab_pin.sym} 500 -130 0 0 {name=l10 lab=tapo}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=Rbot w=2e-6 l=7.85e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -90 0 0 {name=l11 lab=tapo}
C {lab_pin.sym} 500 -30 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=Mo l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l13 lab=tapo}
C {lab_pin.sym} 680 -60 0 0 {name=l14 lab=mute}
C {lab_pin.sym} 720 -30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 720 -60 0 0 {name=l16 lab=gnd}
