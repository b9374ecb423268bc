v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-side switch: cascode NMOS M3 over main NMOS M4} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=vx}
C {iopin.sym} 0 -450 0 1 {name=p2 lab=ndr}
C {iopin.sym} 0 -420 0 1 {name=p3 lab=nfb}
C {iopin.sym} 0 -390 0 1 {name=p4 lab=vss}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=vcas}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M3
l=0.13u
w=450u
ng=45
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {smaller than M4: its channel loads VX below 0.9 V on the rising edge,} 260 -420 0 0 0.2 0.2 {}
T {and VGS = VSSP gives it 1.3 V of drive against 1.1 V on M4} 260 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=vcas}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=vx}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=nfb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M4
l=0.13u
w=1200u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.6 ohm at VGS = 1.1 V: with M3, VX stays above -0.3 V at the 140 mA peak at sf_hot;} 260 -270 0 0 0.2 0.2 {}
T {it loads VX only through NFB while M3 conducts} 260 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -250 0 0 {name=l5 lab=ndr}
C {lab_pin.sym} 220 -280 0 1 {name=l6 lab=nfb}
C {lab_pin.sym} 220 -250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -220 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -400 0 0 {name=C1 model=cparasitic C=100f spiceprefix=X}
T {NDR: Metal2 over 120 gate fingers and the driver strap} 720 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -430 0 1 {name=l9 lab=ndr}
C {lab_pin.sym} 700 -370 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
T {NFB: strap between the stacks} 720 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -330 0 1 {name=l11 lab=nfb}
C {lab_pin.sym} 700 -270 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=C3 model=cparasitic C=150f spiceprefix=X}
T {VX: half of the switch-node bus} 720 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -230 0 1 {name=l13 lab=vx}
C {lab_pin.sym} 700 -170 0 1 {name=l14 lab=vss}
