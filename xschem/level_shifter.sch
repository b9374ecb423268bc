v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VDDD to VSSP..VB: coupled edges, level-sensitive chains, keeper latch} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=vddd}
C {iopin.sym} 0 -10 0 1 {name=p2 lab=vddn}
C {iopin.sym} 0 20 0 1 {name=p3 lab=vssp}
C {iopin.sym} 0 50 0 1 {name=p4 lab=vb}
C {iopin.sym} 0 80 0 1 {name=p5 lab=vss}
C {ipin.sym} 0 110 0 0 {name=p6 lab=in}
C {opin.sym} 0 140 0 1 {name=p7 lab=out}
T {input drivers (VDDD)} 360 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 380 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 420 60 0 1 {name=l4 lab=vddd}
T {drives C1 (54 fF) and chain A} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
T {pulls C1 down in 30 ps at tt} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 310 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 380 340 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=ind}
C {lab_pin.sym} 420 340 0 1 {name=l12 lab=vddd}
T {drives C2 (54 fF) and chain B} 510 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l13 lab=ind}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 420 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 480 0 1 {name=l16 lab=vss}
T {as M2} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 620 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l17 lab=a}
C {lab_pin.sym} 400 650 0 1 {name=l18 lab=inb}
T {54 fF: moves A about 0.6 V, bottom plate on the driven side} 510 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 730 0 1 {name=l19 lab=b}
C {lab_pin.sym} 400 790 0 1 {name=l20 lab=ind}
T {as C1} 510 740 0 0 0.2 0.2 {}
T {chains (hold the state at DC)} 1060 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 1 {name=l21 lab=na2}
C {lab_pin.sym} 1080 60 0 0 {name=l22 lab=vssp}
C {lab_pin.sym} 1120 90 0 1 {name=l23 lab=inb}
C {lab_pin.sym} 1120 60 0 1 {name=l24 lab=vss}
T {cascode, gate VSSP keeps inb side near 1 V} 1210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M6
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=l25 lab=a}
C {lab_pin.sym} 1080 200 0 0 {name=l26 lab=vddn}
C {lab_pin.sym} 1120 230 0 1 {name=l27 lab=na2}
C {lab_pin.sym} 1120 200 0 1 {name=l28 lab=vb}
T {clamp, gate VDDN: A down to VDDN+Vtp, off at A = VSSP} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 310 0 1 {name=l29 lab=nb2}
C {lab_pin.sym} 1080 340 0 0 {name=l30 lab=vssp}
C {lab_pin.sym} 1120 370 0 1 {name=l31 lab=ind}
C {lab_pin.sym} 1120 340 0 1 {name=l32 lab=vss}
T {as M5; only beats the keeper} 1210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=M8
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 450 0 1 {name=l33 lab=b}
C {lab_pin.sym} 1080 480 0 0 {name=l34 lab=vddn}
C {lab_pin.sym} 1120 510 0 1 {name=l35 lab=nb2}
C {lab_pin.sym} 1120 480 0 1 {name=l36 lab=vb}
T {as M6; n-well on VB cuts leakage at ff_hot} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 620 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 590 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1100 650 0 1 {name=l38 lab=vssp}
T {wire} 1210 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 760 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=l39 lab=b}
C {lab_pin.sym} 1100 790 0 1 {name=l40 lab=vssp}
T {wire} 1210 740 0 0 0.2 0.2 {}
T {latch, A side} 1760 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 60 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l41 lab=vb}
C {lab_pin.sym} 1780 60 0 0 {name=l42 lab=a}
C {lab_pin.sym} 1820 90 0 1 {name=l43 lab=pa}
C {lab_pin.sym} 1820 60 0 1 {name=l44 lab=vb}
T {lifts B once A falls} 1910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l45 lab=pa}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=bd}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=b}
C {lab_pin.sym} 1820 200 0 1 {name=l48 lab=vb}
T {armed only while B has been low, so no fight} 1910 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=M11
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 310 0 1 {name=l49 lab=vb}
C {lab_pin.sym} 1780 340 0 0 {name=l50 lab=a}
C {lab_pin.sym} 1820 370 0 1 {name=l51 lab=b}
C {lab_pin.sym} 1820 340 0 1 {name=l52 lab=vb}
T {keeper, weak so chain B wins at ss_cold} 1910 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 450 0 1 {name=l53 lab=b}
C {lab_pin.sym} 1780 480 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1820 510 0 1 {name=l55 lab=vssp}
C {lab_pin.sym} 1820 480 0 1 {name=l56 lab=vss}
T {narrow: keeps the A trip high} 1910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 620 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 590 0 1 {name=l57 lab=vb}
C {lab_pin.sym} 1780 620 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1820 650 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 1820 620 0 1 {name=l60 lab=vb}
T {lifts A once B falls} 1910 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 760 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 730 0 1 {name=l61 lab=pb}
C {lab_pin.sym} 1780 760 0 0 {name=l62 lab=ad}
C {lab_pin.sym} 1820 790 0 1 {name=l63 lab=a}
C {lab_pin.sym} 1820 760 0 1 {name=l64 lab=vb}
T {armed only while A has been low} 1910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M15
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 870 0 1 {name=l65 lab=vb}
C {lab_pin.sym} 1780 900 0 0 {name=l66 lab=b}
C {lab_pin.sym} 1820 930 0 1 {name=l67 lab=a}
C {lab_pin.sym} 1820 900 0 1 {name=l68 lab=vb}
T {keeper, as M11} 1910 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1010 0 1 {name=l69 lab=a}
C {lab_pin.sym} 1780 1040 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1820 1070 0 1 {name=l71 lab=vssp}
C {lab_pin.sym} 1820 1040 0 1 {name=l72 lab=vss}
T {as M12} 1910 1020 0 0 0.2 0.2 {}
T {arming delays} 2460 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 60 0 0 {name=M17
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 30 0 1 {name=l73 lab=vb}
C {lab_pin.sym} 2480 60 0 0 {name=l74 lab=a}
C {lab_pin.sym} 2520 90 0 1 {name=l75 lab=an}
C {lab_pin.sym} 2520 60 0 1 {name=l76 lab=vb}
T {long L: arming waits until the node has settled} 2610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M18
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 170 0 1 {name=l77 lab=an}
C {lab_pin.sym} 2480 200 0 0 {name=l78 lab=a}
C {lab_pin.sym} 2520 230 0 1 {name=l79 lab=vssp}
C {lab_pin.sym} 2520 200 0 1 {name=l80 lab=vss}
T {long L} 2610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 340 0 0 {name=M19
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 310 0 1 {name=l81 lab=vb}
C {lab_pin.sym} 2480 340 0 0 {name=l82 lab=an}
C {lab_pin.sym} 2520 370 0 1 {name=l83 lab=ad}
C {lab_pin.sym} 2520 340 0 1 {name=l84 lab=vb}
T {long L keeps M14 armed until A reaches VB (0.8 um left A 70 mV short at ss, 2.6 V, -20 C)} 2610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=M20
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 450 0 1 {name=l85 lab=ad}
C {lab_pin.sym} 2480 480 0 0 {name=l86 lab=an}
C {lab_pin.sym} 2520 510 0 1 {name=l87 lab=vssp}
C {lab_pin.sym} 2520 480 0 1 {name=l88 lab=vss}
T {long L} 2610 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 620 0 0 {name=M21
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 590 0 1 {name=l89 lab=vb}
C {lab_pin.sym} 2480 620 0 0 {name=l90 lab=b}
C {lab_pin.sym} 2520 650 0 1 {name=l91 lab=bn}
C {lab_pin.sym} 2520 620 0 1 {name=l92 lab=vb}
T {long L} 2610 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 760 0 0 {name=M22
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 730 0 1 {name=l93 lab=bn}
C {lab_pin.sym} 2480 760 0 0 {name=l94 lab=b}
C {lab_pin.sym} 2520 790 0 1 {name=l95 lab=vssp}
C {lab_pin.sym} 2520 760 0 1 {name=l96 lab=vss}
T {long L} 2610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=M23
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 870 0 1 {name=l97 lab=vb}
C {lab_pin.sym} 2480 900 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 2520 930 0 1 {name=l99 lab=bd}
C {lab_pin.sym} 2520 900 0 1 {name=l100 lab=vb}
T {as M19, for M10 and B} 2610 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1040 0 0 {name=M24
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 1010 0 1 {name=l101 lab=bd}
C {lab_pin.sym} 2480 1040 0 0 {name=l102 lab=bn}
C {lab_pin.sym} 2520 1070 0 1 {name=l103 lab=vssp}
C {lab_pin.sym} 2520 1040 0 1 {name=l104 lab=vss}
T {long L} 2610 1020 0 0 0.2 0.2 {}
T {output (VSSP..VB)} 3160 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 60 0 0 {name=M25
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 30 0 1 {name=l105 lab=vb}
C {lab_pin.sym} 3180 60 0 0 {name=l106 lab=b}
C {lab_pin.sym} 3220 90 0 1 {name=l107 lab=bo}
C {lab_pin.sym} 3220 60 0 1 {name=l108 lab=vb}
T {small load on B} 3310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M26
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 1 {name=l109 lab=bo}
C {lab_pin.sym} 3180 200 0 0 {name=l110 lab=b}
C {lab_pin.sym} 3220 230 0 1 {name=l111 lab=vssp}
C {lab_pin.sym} 3220 200 0 1 {name=l112 lab=vss}
T {wide: VSB = VSSP raises Vtn by 0.2 V} 3310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 340 0 0 {name=M27
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 310 0 1 {name=l113 lab=vb}
C {lab_pin.sym} 3180 340 0 0 {name=l114 lab=bo}
C {lab_pin.sym} 3220 370 0 1 {name=l115 lab=out}
C {lab_pin.sym} 3220 340 0 1 {name=l116 lab=vb}
T {drives hs_driver cmd (6 um of gate)} 3310 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=M28
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 450 0 1 {name=l117 lab=out}
C {lab_pin.sym} 3180 480 0 0 {name=l118 lab=bo}
C {lab_pin.sym} 3220 510 0 1 {name=l119 lab=vssp}
C {lab_pin.sym} 3220 480 0 1 {name=l120 lab=vss}
T {wide: body effect, 1.0 V swing at ss_cold} 3310 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 620 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 590 0 1 {name=l121 lab=out}
C {lab_pin.sym} 3200 650 0 1 {name=l122 lab=vssp}
T {wire to hs_driver} 3310 600 0 0 0.2 0.2 {}
