v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {High-side latch driver: M5 pulls PDR up, M6 (once PFB has risen) or MF (once NDR has fallen) pulls it down through M7} 0 -760 0 0 0.4 0.4 {}
T {The NMOS other than M6 and MF sit in the substrate (vss); their sources ride on VSSP.} 0 -720 0 0 0.25 0.25 {}
C {iopin.sym} 0 -660 0 1 {name=p1 lab=vb}
C {iopin.sym} 0 -630 0 1 {name=p2 lab=vssp}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=cmd}
C {ipin.sym} 0 -570 0 0 {name=p4 lab=pfb}
C {ipin.sym} 0 -390 0 0 {name=p9 lab=ndr}
C {iopin.sym} 0 -540 0 1 {name=p5 lab=pdr}
C {iopin.sym} 0 -510 0 1 {name=p6 lab=pds}
C {opin.sym} 0 -480 0 0 {name=p7 lab=arm}
C {iopin.sym} 0 -450 0 1 {name=p8 lab=vss}
T {taper from cmd, fan-out about 4} 200 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -560 0 0 {name=l1 lab=cmd}
C {lab_pin.sym} 220 -590 0 1 {name=l2 lab=vb}
C {lab_pin.sym} 220 -560 0 1 {name=l3 lab=vb}
C {lab_pin.sym} 220 -530 0 1 {name=l4 lab=a1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -460 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {input load seen by the level shifter} 120 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -460 0 0 {name=l5 lab=cmd}
C {lab_pin.sym} 220 -490 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 220 -460 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -430 0 1 {name=l8 lab=vssp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M13
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -560 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 420 -590 0 1 {name=l10 lab=vb}
C {lab_pin.sym} 420 -560 0 1 {name=l11 lab=vb}
C {lab_pin.sym} 420 -530 0 1 {name=l12 lab=a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -460 0 0 {name=M14
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -460 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 420 -490 0 1 {name=l14 lab=a2}
C {lab_pin.sym} 420 -460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -430 0 1 {name=l16 lab=vssp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M15
l=0.13u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -560 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 620 -590 0 1 {name=l18 lab=vb}
C {lab_pin.sym} 620 -560 0 1 {name=l19 lab=vb}
C {lab_pin.sym} 620 -530 0 1 {name=l20 lab=a3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -460 0 0 {name=M16
l=0.13u
w=30u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -460 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 620 -490 0 1 {name=l22 lab=a3}
C {lab_pin.sym} 620 -460 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -430 0 1 {name=l24 lab=vssp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M17
l=0.13u
w=220u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -560 0 0 {name=l25 lab=a3}
C {lab_pin.sym} 820 -590 0 1 {name=l26 lab=vb}
C {lab_pin.sym} 820 -560 0 1 {name=l27 lab=vb}
C {lab_pin.sym} 820 -530 0 1 {name=l28 lab=arm}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -460 0 0 {name=M18
l=0.13u
w=110u
ng=11
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives 1.7 pF of M5 and M7 gate} 740 -410 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -460 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 820 -490 0 1 {name=l30 lab=arm}
C {lab_pin.sym} 820 -460 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -430 0 1 {name=l32 lab=vssp}
T {output latch} 200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=M5
l=0.13u
w=600u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {turns M1 off: 4 ohm into 7 pF of PDR; 600 um makes up for MF's drain and well on PDR} 260 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -260 0 0 {name=l33 lab=arm}
C {lab_pin.sym} 220 -290 0 1 {name=l34 lab=vb}
C {lab_pin.sym} 220 -260 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 220 -230 0 1 {name=l36 lab=pdr}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=M6
l=0.5u
w=600u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {sense device in an isolated p-well on pds: no body effect, and L = 0.5 um} 260 -180 0 0 0.2 0.2 {}
T {lowers VTN6 further (reverse short-channel effect), so the trip comes early} 260 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -160 0 0 {name=l37 lab=pfb}
C {lab_pin.sym} 220 -190 0 1 {name=l38 lab=pdr}
C {lab_pin.sym} 220 -160 0 1 {name=l39 lab=pds}
C {lab_pin.sym} 220 -130 0 1 {name=l40 lab=pds}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=M7
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {arming switch, 4 ohm at VGS = 1.1 V} 260 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -60 0 0 {name=l41 lab=arm}
C {lab_pin.sym} 220 -90 0 1 {name=l42 lab=pds}
C {lab_pin.sym} 220 -60 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 -30 0 1 {name=l44 lab=vssp}
C {sg13g2_pr/isolbox.sym} 560 -100 0 0 {name=D1
model=isolbox
l=14u
w=70u
spiceprefix=X
}
T {isolation of M6: p-well on pds, n-ring and buried layer on VB} 600 -110 0 0 0.2 0.2 {}
T {70 x 14 um: a box around M6's 60 fingers of 10 um} 600 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -160 0 1 {name=l49 lab=pds}
C {lab_pin.sym} 560 -100 0 1 {name=l50 lab=vb}
C {lab_pin.sym} 560 -40 0 1 {name=l51 lab=vss}
T {second trigger: MF pulls PDR down shortly after NDR falls, armed through M7} 0 100 0 0 0.3 0.3 {}
T {NDR's fall reaches K through C3 only, so no DC path joins the low-side and high-side domains} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 220 0 0 {name=C3
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 190 0 1 {name=l_C3_p lab=ndr}
C {lab_pin.sym} 100 250 0 1 {name=l_C3_m lab=k}
T {1.0 pF from NDR into about 190 fF at K, so K swings 0.84 of NDR's fall;} 130 200 0 0 0.2 0.2 {}
T {the series pair adds about 0.16 pF to NDR while K moves; 26 um and M23 at 120 um meet the block row at ss_cold} 130 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=MR
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 220 0 0 {name=l_MR_g lab=arm}
C {lab_pin.sym} 320 190 0 1 {name=l_MR_s lab=vb}
C {lab_pin.sym} 320 220 0 1 {name=l_MR_b lab=vb}
C {lab_pin.sym} 320 250 0 1 {name=l_MR_d lab=k}
T {reset: K high while disarmed, and clamps K when NDR rises} 360 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MKP
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 280 340 0 0 {name=l_MKP_g lab=lsoff}
C {lab_pin.sym} 320 310 0 1 {name=l_MKP_s lab=vb}
C {lab_pin.sym} 320 340 0 1 {name=l_MKP_b lab=vb}
C {lab_pin.sym} 320 370 0 1 {name=l_MKP_d lab=k}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MKN
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 460 0 0 {name=l_MKN_g lab=lsoff}
C {lab_pin.sym} 320 430 0 1 {name=l_MKN_d lab=k}
C {lab_pin.sym} 320 460 0 1 {name=l_MKN_b lab=vss}
C {lab_pin.sym} 320 490 0 1 {name=l_MKN_s lab=vssp}
T {weak keeper: C3 moves K at several mA, the keeper holds it with a few uA} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M23
l=0.13u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 880 220 0 0 {name=l_M23_g lab=k}
C {lab_pin.sym} 920 190 0 1 {name=l_M23_s lab=vb}
C {lab_pin.sym} 920 220 0 1 {name=l_M23_b lab=vb}
C {lab_pin.sym} 920 250 0 1 {name=l_M23_d lab=lsoff}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M24
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 340 0 0 {name=l_M24_g lab=k}
C {lab_pin.sym} 920 310 0 1 {name=l_M24_d lab=lsoff}
C {lab_pin.sym} 920 340 0 1 {name=l_M24_b lab=vss}
C {lab_pin.sym} 920 370 0 1 {name=l_M24_s lab=vssp}
T {LSOFF: one inverter from K to MF's gate, the PMOS (no body effect) on the timed edge} 760 180 0 0 0.2 0.2 {}
T {and 30 times the NMOS, so it trips as soon as K is a threshold below VB; wider than 140 um it loads K more than it gains} 760 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 560 0 0 {name=MF
l=0.13u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 480 560 0 0 {name=l_MF_g lab=lsoff}
C {lab_pin.sym} 520 530 0 1 {name=l_MF_d lab=pdr}
C {lab_pin.sym} 520 560 0 1 {name=l_MF_b lab=pds}
C {lab_pin.sym} 520 590 0 1 {name=l_MF_s lab=pds}
T {PDR past M1's threshold (7 pF, 0.3 V) in about 50 ps through M7; body on pds} 560 540 0 0 0.2 0.2 {}
T {in its own isolated p-well, as M6, against the body effect of VSB near VSSP} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 800 620 0 0 {name=D2
model=isolbox
l=14u
w=26u
spiceprefix=X
}
C {lab_pin.sym} 800 560 0 1 {name=l_D2_w lab=pds}
C {lab_pin.sym} 800 620 0 1 {name=l_D2_n lab=vb}
C {lab_pin.sym} 800 680 0 1 {name=l_D2_s lab=vss}
T {isolation of MF: 26 x 14 um around 20 fingers of 10 um} 840 610 0 0 0.2 0.2 {}
