v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-side latch driver: M8 arms, M9 waits for NFB to fall, M10 releases} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -660 0 1 {name=p1 lab=vddn}
C {iopin.sym} 0 -630 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=cmd}
C {ipin.sym} 0 -570 0 0 {name=p4 lab=nfb}
C {iopin.sym} 0 -540 0 1 {name=p5 lab=ndr}
T {taper from cmd; g is low while the low side is commanded on} 200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -560 0 0 {name=l1 lab=cmd}
C {lab_pin.sym} 220 -590 0 1 {name=l2 lab=vddn}
C {lab_pin.sym} 220 -560 0 1 {name=l3 lab=vddn}
C {lab_pin.sym} 220 -530 0 1 {name=l4 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input load seen by input_stage} 120 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -460 0 0 {name=l5 lab=cmd}
C {lab_pin.sym} 220 -490 0 1 {name=l6 lab=b1}
C {lab_pin.sym} 220 -460 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -430 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M13
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -560 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 420 -590 0 1 {name=l10 lab=vddn}
C {lab_pin.sym} 420 -560 0 1 {name=l11 lab=vddn}
C {lab_pin.sym} 420 -530 0 1 {name=l12 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -460 0 0 {name=M14
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -460 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 420 -490 0 1 {name=l14 lab=b2}
C {lab_pin.sym} 420 -460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -430 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M15
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -560 0 0 {name=l17 lab=b2}
C {lab_pin.sym} 620 -590 0 1 {name=l18 lab=vddn}
C {lab_pin.sym} 620 -560 0 1 {name=l19 lab=vddn}
C {lab_pin.sym} 620 -530 0 1 {name=l20 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=M16
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives 1.6 pF of M8 and M10 gate} 540 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -460 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 620 -490 0 1 {name=l22 lab=g}
C {lab_pin.sym} 620 -460 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -430 0 1 {name=l24 lab=vss}
T {output latch} 200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=M8
l=0.13u
w=800u
ng=80
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {arming switch, wide so that M9 alone sets the drive into 1.9 pF of M4 gate;} 260 -280 0 0 0.2 0.2 {}
T {at 400 um VX stayed below -0.25 V a little too long at 2.6 V (stress bench)} 260 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l25 lab=g}
C {lab_pin.sym} 220 -290 0 1 {name=l26 lab=vddn}
C {lab_pin.sym} 220 -260 0 1 {name=l27 lab=vddn}
C {lab_pin.sym} 220 -230 0 1 {name=l28 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=M9
l=0.13u
w=250u
ng=25
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {sense device, n-well on its source for the lowest VTP9 and an early trip;} 260 -180 0 0 0.2 0.2 {}
T {W kept small because its gate loads NFB, and so VX on the rising edge} 260 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l29 lab=nfb}
C {lab_pin.sym} 220 -190 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 220 -160 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 220 -130 0 1 {name=l32 lab=ndr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M10
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {turns M4 off: 4 ohm into 1.9 pF} 260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l33 lab=g}
C {lab_pin.sym} 220 -90 0 1 {name=l34 lab=ndr}
C {lab_pin.sym} 220 -60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l36 lab=vss}
