v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VSSP..VB to 0..VDDN: coupled edges, level-sensitive chains, keeper latch} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=vb}
C {iopin.sym} 0 -10 0 1 {name=p2 lab=vssp}
C {iopin.sym} 0 20 0 1 {name=p3 lab=vddn}
C {iopin.sym} 0 50 0 1 {name=p4 lab=vss}
C {ipin.sym} 0 80 0 0 {name=p5 lab=in}
C {opin.sym} 0 110 0 1 {name=p6 lab=out}
T {input (VSSP..VB)} 360 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 60 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=vb}
C {lab_pin.sym} 380 60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l3 lab=armb}
C {lab_pin.sym} 420 60 0 1 {name=l4 lab=vb}
T {slow: the falling arm edge is not timed} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=armb}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=vssp}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
T {fast armb fall into C1; 4.5 um on arm} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 340 0 0 {name=M3
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 310 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 380 340 0 0 {name=l10 lab=armb}
C {lab_pin.sym} 420 370 0 1 {name=l11 lab=armd}
C {lab_pin.sym} 420 340 0 1 {name=l12 lab=vb}
T {drives C2 and chain P} 510 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 1 {name=l13 lab=armd}
C {lab_pin.sym} 380 480 0 0 {name=l14 lab=armb}
C {lab_pin.sym} 420 510 0 1 {name=l15 lab=vssp}
C {lab_pin.sym} 420 480 0 1 {name=l16 lab=vss}
T {small load on armb} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 620 0 0 {name=C1 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l17 lab=q}
C {lab_pin.sym} 400 650 0 1 {name=l18 lab=armb}
T {120 fF: falling armb pulls Q below the ack trip} 510 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 730 0 1 {name=l19 lab=p}
C {lab_pin.sym} 400 790 0 1 {name=l20 lab=armd}
T {24 fF: lifts P} 510 740 0 0 0.2 0.2 {}
T {chains (hold the state at DC)} 1060 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 60 0 0 {name=M5
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 30 0 1 {name=l21 lab=armd}
C {lab_pin.sym} 1080 60 0 0 {name=l22 lab=vddn}
C {lab_pin.sym} 1120 90 0 1 {name=l23 lab=mp}
C {lab_pin.sym} 1120 60 0 1 {name=l24 lab=vb}
T {cascode, gate VDDN: oxide under 1.4 V} 1210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M6
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 170 0 1 {name=l25 lab=mp}
C {lab_pin.sym} 1080 200 0 0 {name=l26 lab=vssp}
C {lab_pin.sym} 1120 230 0 1 {name=l27 lab=p}
C {lab_pin.sym} 1120 200 0 1 {name=l28 lab=vss}
T {clamp, gate VSSP: P up to VSSP-Vtn, off at VDDN} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 340 0 0 {name=M7
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 310 0 1 {name=l29 lab=armb}
C {lab_pin.sym} 1080 340 0 0 {name=l30 lab=vddn}
C {lab_pin.sym} 1120 370 0 1 {name=l31 lab=mq}
C {lab_pin.sym} 1120 340 0 1 {name=l32 lab=vb}
T {as M5} 1210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=M8
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 450 0 1 {name=l33 lab=mq}
C {lab_pin.sym} 1080 480 0 0 {name=l34 lab=vssp}
C {lab_pin.sym} 1120 510 0 1 {name=l35 lab=q}
C {lab_pin.sym} 1120 480 0 1 {name=l36 lab=vss}
T {as M6} 1210 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 620 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 590 0 1 {name=l37 lab=q}
C {lab_pin.sym} 1100 650 0 1 {name=l38 lab=vss}
T {wire} 1210 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 760 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 730 0 1 {name=l39 lab=p}
C {lab_pin.sym} 1100 790 0 1 {name=l40 lab=vss}
T {wire} 1210 740 0 0 0.2 0.2 {}
T {latch} 1760 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M9
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 1 {name=l41 lab=nq}
C {lab_pin.sym} 1780 60 0 0 {name=l42 lab=p}
C {lab_pin.sym} 1820 90 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 60 0 1 {name=l44 lab=vss}
T {pulls Q down once P rises} 1910 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 1 {name=l45 lab=q}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=qd}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=nq}
C {lab_pin.sym} 1820 200 0 1 {name=l48 lab=vss}
T {armed only while Q has been high} 1910 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 340 0 0 {name=M11
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 310 0 1 {name=l49 lab=q}
C {lab_pin.sym} 1780 340 0 0 {name=l50 lab=p}
C {lab_pin.sym} 1820 370 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 340 0 1 {name=l52 lab=vss}
T {keeper, weak so chain Q wins} 1910 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 480 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 450 0 1 {name=l53 lab=vddn}
C {lab_pin.sym} 1780 480 0 0 {name=l54 lab=p}
C {lab_pin.sym} 1820 510 0 1 {name=l55 lab=q}
C {lab_pin.sym} 1820 480 0 1 {name=l56 lab=vddn}
T {narrow: keeps the P trip low} 1910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=M13
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 590 0 1 {name=l57 lab=np}
C {lab_pin.sym} 1780 620 0 0 {name=l58 lab=q}
C {lab_pin.sym} 1820 650 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 620 0 1 {name=l60 lab=vss}
T {pulls P down once Q rises} 1910 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 760 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 730 0 1 {name=l61 lab=p}
C {lab_pin.sym} 1780 760 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1820 790 0 1 {name=l63 lab=np}
C {lab_pin.sym} 1820 760 0 1 {name=l64 lab=vss}
T {armed only while P has been high} 1910 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M15
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 870 0 1 {name=l65 lab=p}
C {lab_pin.sym} 1780 900 0 0 {name=l66 lab=q}
C {lab_pin.sym} 1820 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l68 lab=vss}
T {keeper, as M11} 1910 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=M16
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1010 0 1 {name=l69 lab=vddn}
C {lab_pin.sym} 1780 1040 0 0 {name=l70 lab=q}
C {lab_pin.sym} 1820 1070 0 1 {name=l71 lab=p}
C {lab_pin.sym} 1820 1040 0 1 {name=l72 lab=vddn}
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
C {lab_pin.sym} 2520 30 0 1 {name=l73 lab=vddn}
C {lab_pin.sym} 2480 60 0 0 {name=l74 lab=p}
C {lab_pin.sym} 2520 90 0 1 {name=l75 lab=pn}
C {lab_pin.sym} 2520 60 0 1 {name=l76 lab=vddn}
T {long L: arming waits until the node has settled} 2610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M18
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 170 0 1 {name=l77 lab=pn}
C {lab_pin.sym} 2480 200 0 0 {name=l78 lab=p}
C {lab_pin.sym} 2520 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l80 lab=vss}
T {long L} 2610 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 340 0 0 {name=M19
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 310 0 1 {name=l81 lab=vddn}
C {lab_pin.sym} 2480 340 0 0 {name=l82 lab=pn}
C {lab_pin.sym} 2520 370 0 1 {name=l83 lab=pd}
C {lab_pin.sym} 2520 340 0 1 {name=l84 lab=vddn}
T {long L} 2610 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=M20
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 450 0 1 {name=l85 lab=pd}
C {lab_pin.sym} 2480 480 0 0 {name=l86 lab=pn}
C {lab_pin.sym} 2520 510 0 1 {name=l87 lab=vss}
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
C {lab_pin.sym} 2520 590 0 1 {name=l89 lab=vddn}
C {lab_pin.sym} 2480 620 0 0 {name=l90 lab=q}
C {lab_pin.sym} 2520 650 0 1 {name=l91 lab=qn}
C {lab_pin.sym} 2520 620 0 1 {name=l92 lab=vddn}
T {long L} 2610 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 760 0 0 {name=M22
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 730 0 1 {name=l93 lab=qn}
C {lab_pin.sym} 2480 760 0 0 {name=l94 lab=q}
C {lab_pin.sym} 2520 790 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2520 760 0 1 {name=l96 lab=vss}
T {long L} 2610 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=M23
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 870 0 1 {name=l97 lab=vddn}
C {lab_pin.sym} 2480 900 0 0 {name=l98 lab=qn}
C {lab_pin.sym} 2520 930 0 1 {name=l99 lab=qd}
C {lab_pin.sym} 2520 900 0 1 {name=l100 lab=vddn}
T {long L} 2610 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1040 0 0 {name=M24
l=0.8u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 1010 0 1 {name=l101 lab=qd}
C {lab_pin.sym} 2480 1040 0 0 {name=l102 lab=qn}
C {lab_pin.sym} 2520 1070 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2520 1040 0 1 {name=l104 lab=vss}
T {long L} 2610 1020 0 0 0.2 0.2 {}
T {output (0..VDDN)} 3160 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 60 0 0 {name=M25
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3220 30 0 1 {name=l105 lab=vddn}
C {lab_pin.sym} 3180 60 0 0 {name=l106 lab=q}
C {lab_pin.sym} 3220 90 0 1 {name=l107 lab=out}
C {lab_pin.sym} 3220 60 0 1 {name=l108 lab=vddn}
T {fast ack rise as Q falls} 3310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=M26
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 3180 200 0 0 {name=l110 lab=q}
C {lab_pin.sym} 3220 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3220 200 0 1 {name=l112 lab=vss}
T {ack fall is not timed; high trip} 3310 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 340 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 310 0 1 {name=l113 lab=out}
C {lab_pin.sym} 3200 370 0 1 {name=l114 lab=vss}
T {wire to input_stage} 3310 320 0 0 0.2 0.2 {}
