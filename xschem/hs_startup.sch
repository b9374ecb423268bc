v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up device MS: pulls PDR towards pds while the high side is armed} 0 -360 0 0 0.4 0.4 {}
C {iopin.sym} 0 -280 0 1 {name=p1 lab=vb}
C {iopin.sym} 0 -250 0 1 {name=p2 lab=pdr}
C {iopin.sym} 0 -220 0 1 {name=p3 lab=pds}
C {iopin.sym} 0 -190 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MS
l=0.5u
w=7.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak: PDR from VB to VB - 0.5 V in 1.6 ns at ff_hot, 1.4 ns at ss with 2.6 V and -20 C, 2.9 ns at ss_cold (1.3 to 4 ns),} 260 -220 0 0 0.2 0.2 {}
T {so M6 wins the race in normal switching} 260 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -200 0 0 {name=l1 lab=vb}
C {lab_pin.sym} 220 -230 0 1 {name=l2 lab=pdr}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -170 0 1 {name=l4 lab=pds}
