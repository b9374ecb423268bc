v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN gating; the low side is released only after ack} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=vddd}
C {iopin.sym} 0 -10 0 1 {name=p2 lab=vddn}
C {iopin.sym} 0 20 0 1 {name=p3 lab=vss}
C {ipin.sym} 0 50 0 0 {name=p4 lab=pwm}
C {ipin.sym} 0 80 0 0 {name=p5 lab=en}
C {ipin.sym} 0 110 0 0 {name=p6 lab=ack}
C {opin.sym} 0 140 0 1 {name=p7 lab=cmd_hs}
C {opin.sym} 0 170 0 1 {name=p8 lab=cmd_ls}
T {cmd_hs = en and (pwm or pwm delayed): the falling edge is held back by the on-time extension} 360 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 380 60 0 0 {name=l2 lab=pwm}
C {lab_pin.sym} 420 90 0 1 {name=l3 lab=hp}
C {lab_pin.sym} 420 60 0 1 {name=l4 lab=vddd}
T {OAI21} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=hn}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vddd}
T {OAI21} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 310 0 1 {name=l9 lab=hn}
C {lab_pin.sym} 380 340 0 0 {name=l10 lab=pwm}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=hm}
C {lab_pin.sym} 420 340 0 1 {name=l12 lab=vss}
T {parallel with M3B on pwd} 510 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l13 lab=hm}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=en}
C {lab_pin.sym} 420 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l16 lab=vss}
T {stacked pair} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 620 0 0 {name=M5
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 590 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 380 620 0 0 {name=l18 lab=hn}
C {lab_pin.sym} 420 650 0 1 {name=l19 lab=cmd_hs}
C {lab_pin.sym} 420 620 0 1 {name=l20 lab=vddd}
T {drives level_shifter input (6 um) fast on the rising edge} 510 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 730 0 1 {name=l21 lab=cmd_hs}
C {lab_pin.sym} 380 760 0 0 {name=l22 lab=hn}
C {lab_pin.sym} 420 790 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 760 0 1 {name=l24 lab=vss}
T {falling edge} 510 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l25 lab=cmd_hs}
C {lab_pin.sym} 400 930 0 1 {name=l26 lab=vss}
T {wire to level_shifter} 510 880 0 0 0.2 0.2 {}
T {cmd_ls = not (pwm and ack or not en) (VDDN)} 1060 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 1 {name=l27 lab=vddn}
C {lab_pin.sym} 1080 60 0 0 {name=l28 lab=en}
C {lab_pin.sym} 1120 90 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 1120 60 0 1 {name=l30 lab=vddn}
T {en at VDDD levels, at most 0.12 V below VDDN (ss at 2.6 V), which keeps M7 off} 1210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=l31 lab=enb}
C {lab_pin.sym} 1080 200 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1120 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l34 lab=vss}
T {not timed} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=M9
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 310 0 1 {name=l35 lab=cmd_ls}
C {lab_pin.sym} 1080 340 0 0 {name=l36 lab=ack}
C {lab_pin.sym} 1120 370 0 1 {name=l37 lab=lm}
C {lab_pin.sym} 1120 340 0 1 {name=l38 lab=vss}
T {ack arrives last, so it sits next to the output} 1210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=M10
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 450 0 1 {name=l39 lab=lm}
C {lab_pin.sym} 1080 480 0 0 {name=l40 lab=pwm}
C {lab_pin.sym} 1120 510 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l42 lab=vss}
T {stack drives ls_driver cmd (6 um)} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 620 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 590 0 1 {name=l43 lab=cmd_ls}
C {lab_pin.sym} 1080 620 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 1120 650 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1120 620 0 1 {name=l46 lab=vss}
T {disable only} 1210 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=M12
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 730 0 1 {name=l47 lab=lp}
C {lab_pin.sym} 1080 760 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1120 790 0 1 {name=l49 lab=cmd_ls}
C {lab_pin.sym} 1120 760 0 1 {name=l50 lab=vddn}
T {in series with every rise} 1210 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=M13
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 870 0 1 {name=l51 lab=vddn}
C {lab_pin.sym} 1080 900 0 0 {name=l52 lab=pwm}
C {lab_pin.sym} 1120 930 0 1 {name=l53 lab=lp}
C {lab_pin.sym} 1120 900 0 1 {name=l54 lab=vddn}
T {falling PWM arms the low side at once} 1210 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1040 0 0 {name=M14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1010 0 1 {name=l55 lab=vddn}
C {lab_pin.sym} 1080 1040 0 0 {name=l56 lab=ack}
C {lab_pin.sym} 1120 1070 0 1 {name=l57 lab=lp}
C {lab_pin.sym} 1120 1040 0 1 {name=l58 lab=vddn}
T {ack falls later, not timed} 1210 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1180 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 1 {name=l59 lab=cmd_ls}
C {lab_pin.sym} 1100 1210 0 1 {name=l60 lab=vss}
T {wire to ls_driver} 1210 1160 0 0 0.2 0.2 {}
T {on-time extension: the high side is turned off about 0.7 ns later than PWM falls, which} 700 -40 0 0 0.3 0.3 {}
T {makes up for the volt-seconds lost while VX rises at the rising edge} 700 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 60 0 0 {name=M1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 30 0 1 {name=l101 lab=hp}
C {lab_pin.sym} 720 60 0 0 {name=l102 lab=pwd}
C {lab_pin.sym} 760 90 0 1 {name=l103 lab=hn}
C {lab_pin.sym} 760 60 0 1 {name=l104 lab=vddd}
T {in series with M1, both 2 um for the rising hn} 850 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=M3B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 170 0 1 {name=l105 lab=hn}
C {lab_pin.sym} 720 200 0 0 {name=l106 lab=pwd}
C {lab_pin.sym} 760 230 0 1 {name=l107 lab=hm}
C {lab_pin.sym} 760 200 0 1 {name=l108 lab=vss}
T {in parallel with M3} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 340 0 0 {name=M21
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 310 0 1 {name=l109 lab=vddd}
C {lab_pin.sym} 720 340 0 0 {name=l110 lab=pwm}
C {lab_pin.sym} 760 370 0 1 {name=l111 lab=dly1}
C {lab_pin.sym} 760 340 0 1 {name=l112 lab=vddd}
T {charges the RC on a falling PWM edge; 2 um so its own delay is small against RC} 850 320 0 0 0.2 0.2 {}
T {half the PMOS: the rising PWM edge is not timed} 850 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 480 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 450 0 1 {name=l113 lab=dly1}
C {lab_pin.sym} 720 480 0 0 {name=l114 lab=pwm}
C {lab_pin.sym} 760 510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 760 480 0 1 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 740 620 0 0 {name=R1
w=0.5u
l=13u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {6.8 kohm: with C3, 0.26 ns of RC delay. Set with MF in hs_driver for the VOUT window at} 850 600 0 0 0.2 0.2 {}
T {60 mA: 1.144 V at fs_hot and 1.248 V at sf_hot (20 um gave 1.250 V at tt)} 850 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 590 0 1 {name=l117 lab=dly1}
C {lab_pin.sym} 740 650 0 1 {name=l118 lab=dly2}
C {sg13g2_pr/cap_cmim.sym} 740 760 0 0 {name=C3
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X
}
T {54 fF} 850 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 730 0 1 {name=l119 lab=dly2}
C {lab_pin.sym} 740 790 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 900 0 0 {name=M23
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 870 0 1 {name=l121 lab=vddd}
C {lab_pin.sym} 720 900 0 0 {name=l122 lab=dly2}
C {lab_pin.sym} 760 930 0 1 {name=l123 lab=dly3}
C {lab_pin.sym} 760 900 0 1 {name=l124 lab=vddd}
T {2/1 um: threshold near VDDD/2, so the delay is about 0.7 RC} 850 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1040 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1010 0 1 {name=l125 lab=dly3}
C {lab_pin.sym} 720 1040 0 0 {name=l126 lab=dly2}
C {lab_pin.sym} 760 1070 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 760 1040 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1180 0 0 {name=M25
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 1150 0 1 {name=l129 lab=vddd}
C {lab_pin.sym} 720 1180 0 0 {name=l130 lab=dly3}
C {lab_pin.sym} 760 1210 0 1 {name=l131 lab=dly4}
C {lab_pin.sym} 760 1180 0 1 {name=l132 lab=vddd}
T {2/1 um inverters square up the slow ramp and drive only M1B and M3B} 850 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1320 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1290 0 1 {name=l133 lab=dly4}
C {lab_pin.sym} 720 1320 0 0 {name=l134 lab=dly3}
C {lab_pin.sym} 760 1350 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 760 1320 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1460 0 0 {name=M27
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 1430 0 1 {name=l137 lab=vddd}
C {lab_pin.sym} 720 1460 0 0 {name=l138 lab=dly4}
C {lab_pin.sym} 760 1490 0 1 {name=l139 lab=pwd}
C {lab_pin.sym} 760 1460 0 1 {name=l140 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1600 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1570 0 1 {name=l141 lab=pwd}
C {lab_pin.sym} 720 1600 0 0 {name=l142 lab=dly4}
C {lab_pin.sym} 760 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 760 1600 0 1 {name=l144 lab=vss}
