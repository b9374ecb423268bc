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
T {cmd_hs = es and (pwm or pwm delayed): the falling edge is held back by the on-time extension} 360 -40 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=es}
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
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=es}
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
T {cmd_ls = not (ack and (pwm or clr)) (VDDN)} 1060 -40 0 0 0.3 0.3 {}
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
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 590 0 1 {name=l43 lab=lm}
C {lab_pin.sym} 1080 620 0 0 {name=l44 lab=clr}
C {lab_pin.sym} 1120 650 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1120 620 0 1 {name=l46 lab=vss}
T {EN low for 10 to 35 ns: ack alone releases the low side, so an armed high side never meets it on; not timed} 1210 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 760 0 0 {name=M12
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 730 0 1 {name=l47 lab=lp}
C {lab_pin.sym} 1080 760 0 0 {name=l48 lab=clr}
C {lab_pin.sym} 1120 790 0 1 {name=l49 lab=cmd_ls}
C {lab_pin.sym} 1120 760 0 1 {name=l50 lab=vddn}
T {in series with the arming at a falling PWM edge} 1210 740 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1120 1070 0 1 {name=l57 lab=cmd_ls}
C {lab_pin.sym} 1120 1040 0 1 {name=l58 lab=vddn}
T {ack low arms the low side whatever ES is, so it stays on while disabled} 1210 1020 0 0 0.2 0.2 {}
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
T {EN latch: EN reaches es only while pwm and pwd are both low, so a disable always lets the} 1560 -40 0 0 0.3 0.3 {}
T {high phase under way finish and an enable waits for the next PWM rising edge} 1560 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 60 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l200 lab=vddd}
C {lab_pin.sym} 1580 60 0 0 {name=l201 lab=pwm}
C {lab_pin.sym} 1620 90 0 1 {name=l202 lab=ln}
C {lab_pin.sym} 1620 60 0 1 {name=l203 lab=vddd}
T {NOR of pwm and pwd: open only between high phases} 1710 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l204 lab=ln}
C {lab_pin.sym} 1580 200 0 0 {name=l205 lab=pwd}
C {lab_pin.sym} 1620 230 0 1 {name=l206 lab=open}
C {lab_pin.sym} 1620 200 0 1 {name=l207 lab=vddd}
T {series PMOS at twice the NMOS: the NOR is not timed} 1710 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 340 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 310 0 1 {name=l208 lab=open}
C {lab_pin.sym} 1580 340 0 0 {name=l209 lab=pwm}
C {lab_pin.sym} 1620 370 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1620 340 0 1 {name=l211 lab=vss}
T {minimum} 1710 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 450 0 1 {name=l212 lab=open}
C {lab_pin.sym} 1580 480 0 0 {name=l213 lab=pwd}
C {lab_pin.sym} 1620 510 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l215 lab=vss}
T {minimum} 1710 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 620 0 0 {name=M35
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 590 0 1 {name=l216 lab=vddd}
C {lab_pin.sym} 1580 620 0 0 {name=l217 lab=open}
C {lab_pin.sym} 1620 650 0 1 {name=l218 lab=closed}
C {lab_pin.sym} 1620 620 0 1 {name=l219 lab=vddd}
T {complement for the PMOS of the gate} 1710 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 760 0 0 {name=M36
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 730 0 1 {name=l220 lab=closed}
C {lab_pin.sym} 1580 760 0 0 {name=l221 lab=open}
C {lab_pin.sym} 1620 790 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l223 lab=vss}
T {minimum} 1710 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l224 lab=en}
C {lab_pin.sym} 1580 900 0 0 {name=l225 lab=open}
C {lab_pin.sym} 1620 930 0 1 {name=l226 lab=store}
C {lab_pin.sym} 1620 900 0 1 {name=l227 lab=vss}
T {transmission gate from EN} 1710 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1040 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1010 0 1 {name=l228 lab=en}
C {lab_pin.sym} 1580 1040 0 0 {name=l229 lab=closed}
C {lab_pin.sym} 1620 1070 0 1 {name=l230 lab=store}
C {lab_pin.sym} 1620 1040 0 1 {name=l231 lab=vddd}
T {equal to M37} 1710 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1180 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1150 0 1 {name=l232 lab=vddd}
C {lab_pin.sym} 1580 1180 0 0 {name=l233 lab=store}
C {lab_pin.sym} 1620 1210 0 1 {name=l234 lab=esb}
C {lab_pin.sym} 1620 1180 0 1 {name=l235 lab=vddd}
T {storage inverter, not timed} 1710 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1320 0 0 {name=M40
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1290 0 1 {name=l236 lab=esb}
C {lab_pin.sym} 1580 1320 0 0 {name=l237 lab=store}
C {lab_pin.sym} 1620 1350 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1620 1320 0 1 {name=l239 lab=vss}
T {minimum} 1710 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1460 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1430 0 1 {name=l240 lab=vddd}
C {lab_pin.sym} 1580 1460 0 0 {name=l241 lab=esb}
C {lab_pin.sym} 1620 1490 0 1 {name=l242 lab=es}
C {lab_pin.sym} 1620 1460 0 1 {name=l243 lab=vddd}
T {drives M2 and M4} 1710 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1570 0 1 {name=l244 lab=es}
C {lab_pin.sym} 1580 1600 0 0 {name=l245 lab=esb}
C {lab_pin.sym} 1620 1630 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l247 lab=vss}
T {half of M41} 1710 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1740 0 0 {name=M43
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1710 0 1 {name=l248 lab=vddd}
C {lab_pin.sym} 1580 1740 0 0 {name=l249 lab=esb}
C {lab_pin.sym} 1620 1770 0 1 {name=l250 lab=hold_p}
C {lab_pin.sym} 1620 1740 0 1 {name=l251 lab=vddd}
T {feedback, off while the gate is open} 1710 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1880 0 0 {name=M44
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1850 0 1 {name=l252 lab=hold_p}
C {lab_pin.sym} 1580 1880 0 0 {name=l253 lab=open}
C {lab_pin.sym} 1620 1910 0 1 {name=l254 lab=store}
C {lab_pin.sym} 1620 1880 0 1 {name=l255 lab=vddd}
T {weak, so the clear (M47) overrides it} 1710 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2020 0 0 {name=M45
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1990 0 1 {name=l256 lab=store}
C {lab_pin.sym} 1580 2020 0 0 {name=l257 lab=closed}
C {lab_pin.sym} 1620 2050 0 1 {name=l258 lab=hold_n}
C {lab_pin.sym} 1620 2020 0 1 {name=l259 lab=vss}
T {minimum} 1710 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2160 0 0 {name=M46
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2130 0 1 {name=l260 lab=hold_n}
C {lab_pin.sym} 1580 2160 0 0 {name=l261 lab=esb}
C {lab_pin.sym} 1620 2190 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1620 2160 0 1 {name=l263 lab=vss}
T {minimum} 1710 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2270 0 1 {name=l264 lab=es}
C {lab_pin.sym} 1600 2330 0 1 {name=l265 lab=vss}
T {wire to the two gates} 1710 2280 0 0 0.2 0.2 {}
T {clear after a long EN low} 2260 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=M47
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 30 0 1 {name=l300 lab=store}
C {lab_pin.sym} 2280 60 0 0 {name=l301 lab=clr}
C {lab_pin.sym} 2320 90 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2320 60 0 1 {name=l303 lab=vss}
T {clears the latch when EN has been low for 10 to 35 ns, so a PWM held high cannot keep the stage on} 2410 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=M49
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 170 0 1 {name=l304 lab=vddd}
C {lab_pin.sym} 2280 200 0 0 {name=l305 lab=en}
C {lab_pin.sym} 2320 230 0 1 {name=l306 lab=enn}
C {lab_pin.sym} 2320 200 0 1 {name=l307 lab=vddd}
T {minimum: only M48 and M51 load it} 2410 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 340 0 0 {name=M50
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 310 0 1 {name=l308 lab=enn}
C {lab_pin.sym} 2280 340 0 0 {name=l309 lab=en}
C {lab_pin.sym} 2320 370 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2320 340 0 1 {name=l311 lab=vss}
T {minimum} 2410 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 480 0 0 {name=M48
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 450 0 1 {name=l312 lab=vddd}
C {lab_pin.sym} 2280 480 0 0 {name=l313 lab=enn}
C {lab_pin.sym} 2320 510 0 1 {name=l314 lab=edl}
C {lab_pin.sym} 2320 480 0 1 {name=l315 lab=vddd}
T {charges 216 fF in about 0.3 ns once EN rises} 2410 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 620 0 0 {name=M51
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 590 0 1 {name=l316 lab=edl}
C {lab_pin.sym} 2280 620 0 0 {name=l317 lab=enn}
C {lab_pin.sym} 2320 650 0 1 {name=l318 lab=rtop}
C {lab_pin.sym} 2320 620 0 1 {name=l319 lab=vss}
T {minimum: R2 sets the discharge} 2410 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 760 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 730 0 1 {name=l320 lab=rtop}
C {lab_pin.sym} 2300 790 0 1 {name=l321 lab=vss}
T {about 60 kohm: with C5, edl reaches the inverter threshold well after the longest high phase with its extension (7.4 ns)} 2410 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 900 0 0 {name=C5 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 870 0 1 {name=l322 lab=edl}
C {lab_pin.sym} 2300 930 0 1 {name=l323 lab=vss}
T {216 fF} 2410 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=M52
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1010 0 1 {name=l324 lab=vddd}
C {lab_pin.sym} 2280 1040 0 0 {name=l325 lab=edl}
C {lab_pin.sym} 2320 1070 0 1 {name=l326 lab=clr}
C {lab_pin.sym} 2320 1040 0 1 {name=l327 lab=vddd}
T {minimum: clr is not timed} 2410 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1180 0 0 {name=M53
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 1150 0 1 {name=l328 lab=clr}
C {lab_pin.sym} 2280 1180 0 0 {name=l329 lab=edl}
C {lab_pin.sym} 2320 1210 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 2320 1180 0 1 {name=l331 lab=vss}
T {minimum} 2410 1160 0 0 0.2 0.2 {}
