v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {High-side switch: main PMOS M1 under cascode M2} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -480 0 1 {name=p1 lab=vb}
C {iopin.sym} 0 -450 0 1 {name=p2 lab=pdr}
C {iopin.sym} 0 -420 0 1 {name=p3 lab=pfb}
C {iopin.sym} 0 -390 0 1 {name=p4 lab=vx}
C {iopin.sym} 0 -360 0 1 {name=p5 lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M1
l=0.13u
w=3000u
ng=300
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {W sets 0.8 ohm at VSG = 1.1 V; M1 carries the on-state loss} 260 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l1 lab=pdr}
C {lab_pin.sym} 220 -430 0 1 {name=l2 lab=vb}
C {lab_pin.sym} 220 -400 0 1 {name=l3 lab=vb}
C {lab_pin.sym} 220 -370 0 1 {name=l4 lab=pfb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M2
l=0.13u
w=1500u
ng=150
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {half of M1: VSG = 1.3 V, and its channel loads VX} 260 -270 0 0 0.2 0.2 {}
T {n-well on PFB keeps VTP2 free of body effect} 260 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -250 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 220 -280 0 1 {name=l6 lab=pfb}
C {lab_pin.sym} 220 -250 0 1 {name=l7 lab=pfb}
C {lab_pin.sym} 220 -220 0 1 {name=l8 lab=vx}
C {sg13g2_pr/cap_cpara.sym} 700 -400 0 0 {name=C1 model=cparasitic C=200f spiceprefix=X}
T {PDR: Metal2 over 300 gate fingers} 720 -400 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -430 0 1 {name=l9 lab=pdr}
C {lab_pin.sym} 700 -370 0 1 {name=l10 lab=vb}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=C2 model=cparasitic C=80f spiceprefix=X}
T {PFB: strap between the stacks} 720 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -330 0 1 {name=l11 lab=pfb}
C {lab_pin.sym} 700 -270 0 1 {name=l12 lab=vb}
C {sg13g2_pr/cap_cpara.sym} 700 -200 0 0 {name=C3 model=cparasitic C=150f spiceprefix=X}
T {VX: half of the switch-node bus} 720 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -230 0 1 {name=l13 lab=vx}
C {lab_pin.sym} 700 -170 0 1 {name=l14 lab=vb}
