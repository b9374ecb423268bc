v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vddd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vddn}
C {iopin.sym} -400 -520 0 1 {name=p3 lab=vssp}
C {iopin.sym} -400 -480 0 1 {name=p4 lab=vb}
C {iopin.sym} -400 -440 0 1 {name=p5 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=pdr}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=ndr}
C {opin.sym} -400 -280 0 1 {name=p9 lab=flag}
T {high-side input (VSSP..VB)} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=hs_sense}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=pdr}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vb}
T {2:1 puts the trip at (VB+VSSP)/2, PDR load 1.5 um} 130 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=hs_sense}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vssp}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=pdr}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input inverter} 550 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=hs_high}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=hs_sense}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vb}
T {drives C3 with a fast edge} 970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=hs_high}
C {lab_pin.sym} 1280 30 0 1 {name=l14 lab=vssp}
C {lab_pin.sym} 1240 0 0 0 {name=l15 lab=hs_sense}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {complement for C3} 1390 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vb}
C {lab_pin.sym} 1700 30 0 1 {name=l18 lab=hs_low}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=hs_high}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vb}
T {drives C1 with a fast edge} 1810 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=hs_low}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=vssp}
C {lab_pin.sym} 2080 0 0 0 {name=l23 lab=hs_high}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {driver for C1} 2230 -20 0 0 0.15 0.15 {}
T {capacitive down-shift into a weak latch} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l25 lab=hs_low}
C {lab_pin.sym} 0 290 0 1 {name=l26 lab=pdr_low}
T {13.5 fF couples the 1.1 V edge into the latch} 130 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=hs_high}
C {lab_pin.sym} 420 290 0 1 {name=l28 lab=pdr_low_n}
T {complement, same size} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l29 lab=pdr_low}
C {lab_pin.sym} 860 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=pdr_low_n}
C {lab_pin.sym} 860 260 0 1 {name=l32 lab=vss}
T {weak latch, coupled charge flips it} 970 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l33 lab=pdr_low_n}
C {lab_pin.sym} 1280 290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=pdr_low}
C {lab_pin.sym} 1280 260 0 1 {name=l36 lab=vss}
T {weak latch} 1390 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l37 lab=vddd}
C {lab_pin.sym} 1700 290 0 1 {name=l38 lab=pdr_low}
C {lab_pin.sym} 1660 260 0 0 {name=l39 lab=pdr_low_n}
C {lab_pin.sym} 1700 260 0 1 {name=l40 lab=vddd}
T {weak latch} 1810 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 2120 290 0 1 {name=l42 lab=pdr_low_n}
C {lab_pin.sym} 2080 260 0 0 {name=l43 lab=pdr_low}
C {lab_pin.sym} 2120 260 0 1 {name=l44 lab=vddd}
T {weak latch} 2230 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l45 lab=pdr_low}
C {lab_pin.sym} 2540 290 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2500 260 0 0 {name=l47 lab=en_n}
C {lab_pin.sym} 2540 260 0 1 {name=l48 lab=vss}
T {holds the safe state while disabled} 2650 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2940 260 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2940 230 0 1 {name=l49 lab=pdr_low}
C {lab_pin.sym} 2940 290 0 1 {name=l50 lab=vss}
T {MIM bottom plate and wire} 3070 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 260 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3360 230 0 1 {name=l51 lab=pdr_low_n}
C {lab_pin.sym} 3360 290 0 1 {name=l52 lab=vss}
T {MIM bottom plate and wire} 3490 240 0 0 0.15 0.15 {}
T {enable and low-side input} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=vddd}
C {lab_pin.sym} 20 550 0 1 {name=l54 lab=en_n}
C {lab_pin.sym} -20 520 0 0 {name=l55 lab=en}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=vddd}
T {enable inverter} 130 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l57 lab=en_n}
C {lab_pin.sym} 440 550 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 400 520 0 0 {name=l59 lab=en}
C {lab_pin.sym} 440 520 0 1 {name=l60 lab=vss}
T {enable inverter} 550 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l61 lab=vddn}
C {lab_pin.sym} 860 550 0 1 {name=l62 lab=ndr_low}
C {lab_pin.sym} 820 520 0 0 {name=l63 lab=ndr}
C {lab_pin.sym} 860 520 0 1 {name=l64 lab=vddn}
T {NAND on VDDN trips near VDDN/2} 970 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l65 lab=vddn}
C {lab_pin.sym} 1280 550 0 1 {name=l66 lab=ndr_low}
C {lab_pin.sym} 1240 520 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1280 520 0 1 {name=l68 lab=vddn}
T {holds ndr_low high when disabled} 1390 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l69 lab=ndr_low}
C {lab_pin.sym} 1700 550 0 1 {name=l70 lab=ndr_stack}
C {lab_pin.sym} 1660 520 0 0 {name=l71 lab=ndr}
C {lab_pin.sym} 1700 520 0 1 {name=l72 lab=vss}
T {series pair twice as wide, NDR load 0.9 um} 1810 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l73 lab=ndr_stack}
C {lab_pin.sym} 2120 550 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2080 520 0 0 {name=l75 lab=en}
C {lab_pin.sym} 2120 520 0 1 {name=l76 lab=vss}
T {enable leg} 2230 500 0 0 0.15 0.15 {}
T {event: PDR low and NDR high} 0 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l77 lab=vddd}
C {lab_pin.sym} 20 810 0 1 {name=l78 lab=pdr_high}
C {lab_pin.sym} -20 780 0 0 {name=l79 lab=pdr_low}
C {lab_pin.sym} 20 780 0 1 {name=l80 lab=vddd}
T {squares up the slowly settling latch} 130 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l81 lab=pdr_high}
C {lab_pin.sym} 440 810 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l83 lab=pdr_low}
C {lab_pin.sym} 440 780 0 1 {name=l84 lab=vss}
T {latch buffer} 550 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l85 lab=vddd}
C {lab_pin.sym} 860 810 0 1 {name=l86 lab=event_stack}
C {lab_pin.sym} 820 780 0 0 {name=l87 lab=pdr_high}
C {lab_pin.sym} 860 780 0 1 {name=l88 lab=vddd}
T {NOR of the two active-low conditions} 970 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l89 lab=event_stack}
C {lab_pin.sym} 1280 810 0 1 {name=l90 lab=event}
C {lab_pin.sym} 1240 780 0 0 {name=l91 lab=ndr_low}
C {lab_pin.sym} 1280 780 0 1 {name=l92 lab=vddd}
T {NOR, ndr_low reaches only VDDN} 1390 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l93 lab=event}
C {lab_pin.sym} 1700 810 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1660 780 0 0 {name=l95 lab=pdr_high}
C {lab_pin.sym} 1700 780 0 1 {name=l96 lab=vss}
T {NOR} 1810 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l97 lab=event}
C {lab_pin.sym} 2120 810 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l99 lab=ndr_low}
C {lab_pin.sym} 2120 780 0 1 {name=l100 lab=vss}
T {NOR} 2230 760 0 0 0.15 0.15 {}
T {event stretch} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l101 lab=vddd}
C {lab_pin.sym} 20 1070 0 1 {name=l102 lab=event_n}
C {lab_pin.sym} -20 1040 0 0 {name=l103 lab=event}
C {lab_pin.sym} 20 1040 0 1 {name=l104 lab=vddd}
T {event inverter, 2:1 for equal edges} 130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l105 lab=event_n}
C {lab_pin.sym} 440 1070 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 400 1040 0 0 {name=l107 lab=event}
C {lab_pin.sym} 440 1040 0 1 {name=l108 lab=vss}
T {event inverter} 550 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l109 lab=vddd}
C {lab_pin.sym} 860 1070 0 1 {name=l110 lab=stretch_mid}
C {lab_pin.sym} 820 1040 0 0 {name=l111 lab=event_n}
C {lab_pin.sym} 860 1040 0 1 {name=l112 lab=vddd}
T {two gate delays keep the timer charging after the event} 970 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l113 lab=stretch_mid}
C {lab_pin.sym} 1280 1070 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l115 lab=event_n}
C {lab_pin.sym} 1280 1040 0 1 {name=l116 lab=vss}
T {stretch stage} 1390 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l117 lab=vddd}
C {lab_pin.sym} 1700 1070 0 1 {name=l118 lab=event_late_n}
C {lab_pin.sym} 1660 1040 0 0 {name=l119 lab=stretch_mid}
C {lab_pin.sym} 1700 1040 0 1 {name=l120 lab=vddd}
T {stretch stage} 1810 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l121 lab=event_late_n}
C {lab_pin.sym} 2120 1070 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2080 1040 0 0 {name=l123 lab=stretch_mid}
C {lab_pin.sym} 2120 1040 0 1 {name=l124 lab=vss}
T {stretch stage} 2230 1020 0 0 0.15 0.15 {}
T {timer} 0 1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 20 1330 0 1 {name=l126 lab=timer_top}
C {lab_pin.sym} -20 1300 0 0 {name=l127 lab=event_n}
C {lab_pin.sym} 20 1300 0 1 {name=l128 lab=vddd}
T {switch well below R30 so the rppd sets the slope} 130 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l129 lab=vddd}
C {lab_pin.sym} 440 1330 0 1 {name=l130 lab=timer_top}
C {lab_pin.sym} 400 1300 0 0 {name=l131 lab=event_late_n}
C {lab_pin.sym} 440 1300 0 1 {name=l132 lab=vddd}
T {keeps charging through the stretch} 550 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=R30 w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 1 {name=l133 lab=timer_top}
C {lab_pin.sym} 840 1330 0 1 {name=l134 lab=timer}
T {about 24 kohm, with C30 sets the 300 ps trip at tt} 970 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1300 0 0 {name=C30 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l135 lab=timer}
C {lab_pin.sym} 1260 1330 0 1 {name=l136 lab=vss}
T {13.5 fF MIM, well above the gate and junction load} 1390 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l137 lab=timer}
C {lab_pin.sym} 1700 1330 0 1 {name=l138 lab=reset_mid}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 lab=trip_n}
C {lab_pin.sym} 1700 1300 0 1 {name=l140 lab=vss}
T {reset before a trip} 1810 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l141 lab=timer}
C {lab_pin.sym} 2120 1330 0 1 {name=l142 lab=reset_mid}
C {lab_pin.sym} 2080 1300 0 0 {name=l143 lab=hold_done}
C {lab_pin.sym} 2120 1300 0 1 {name=l144 lab=vss}
T {reset after the hold, beats M35} 2230 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1300 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1270 0 1 {name=l145 lab=reset_mid}
C {lab_pin.sym} 2540 1330 0 1 {name=l146 lab=reset_low}
C {lab_pin.sym} 2500 1300 0 0 {name=l147 lab=event_n}
C {lab_pin.sym} 2540 1300 0 1 {name=l148 lab=vss}
T {reset only with no event} 2650 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1300 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1270 0 1 {name=l149 lab=reset_low}
C {lab_pin.sym} 2960 1330 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2920 1300 0 0 {name=l151 lab=event_late_n}
C {lab_pin.sym} 2960 1300 0 1 {name=l152 lab=vss}
T {and no stretched event} 3070 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1300 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1270 0 1 {name=l153 lab=timer}
C {lab_pin.sym} 3380 1330 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3340 1300 0 0 {name=l155 lab=en_n}
C {lab_pin.sym} 3380 1300 0 1 {name=l156 lab=vss}
T {clears the timer while disabled} 3490 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1300 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1270 0 1 {name=l157 lab=vddd}
C {lab_pin.sym} 3800 1330 0 1 {name=l158 lab=timer}
C {lab_pin.sym} 3760 1300 0 0 {name=l159 lab=trip_n}
C {lab_pin.sym} 3800 1300 0 1 {name=l160 lab=vddd}
T {weak latch-up of the timer after a trip} 3910 1280 0 0 0.15 0.15 {}
T {trip and hold} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l161 lab=vddd}
C {lab_pin.sym} 20 1590 0 1 {name=l162 lab=trip_n}
C {lab_pin.sym} -20 1560 0 0 {name=l163 lab=timer}
C {lab_pin.sym} 20 1560 0 1 {name=l164 lab=vddd}
T {trip inverter, 1:1 puts the trip a little below VDDD/2} 130 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l165 lab=trip_n}
C {lab_pin.sym} 440 1590 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 400 1560 0 0 {name=l167 lab=timer}
C {lab_pin.sym} 440 1560 0 1 {name=l168 lab=vss}
T {trip inverter} 550 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l169 lab=vddd}
C {lab_pin.sym} 860 1590 0 1 {name=l170 lab=trip}
C {lab_pin.sym} 820 1560 0 0 {name=l171 lab=trip_n}
C {lab_pin.sym} 860 1560 0 1 {name=l172 lab=vddd}
T {small load on trip_n} 970 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l173 lab=trip}
C {lab_pin.sym} 1280 1590 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1240 1560 0 0 {name=l175 lab=trip_n}
C {lab_pin.sym} 1280 1560 0 1 {name=l176 lab=vss}
T {buffer} 1390 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l177 lab=vddd}
C {lab_pin.sym} 1700 1590 0 1 {name=l178 lab=trip_late_n}
C {lab_pin.sym} 1660 1560 0 0 {name=l179 lab=trip}
C {lab_pin.sym} 1700 1560 0 1 {name=l180 lab=vddd}
T {drives hold switch and output} 1810 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l181 lab=trip_late_n}
C {lab_pin.sym} 2120 1590 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2080 1560 0 0 {name=l183 lab=trip}
C {lab_pin.sym} 2120 1560 0 1 {name=l184 lab=vss}
T {buffer} 2230 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1560 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1530 0 1 {name=l185 lab=vddd}
C {lab_pin.sym} 2540 1590 0 1 {name=l186 lab=hold_top}
C {lab_pin.sym} 2500 1560 0 0 {name=l187 lab=trip_late_n}
C {lab_pin.sym} 2540 1560 0 1 {name=l188 lab=vddd}
T {hold charge switch} 2650 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2940 1560 0 0 {name=R46 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1530 0 1 {name=l189 lab=hold_top}
C {lab_pin.sym} 2940 1590 0 1 {name=l190 lab=hold}
T {about 26 kohm, hold of 400 ps or more} 3070 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3360 1560 0 0 {name=C46 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 1530 0 1 {name=l191 lab=hold}
C {lab_pin.sym} 3360 1590 0 1 {name=l192 lab=vss}
T {13.5 fF MIM} 3490 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1560 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1530 0 1 {name=l193 lab=hold}
C {lab_pin.sym} 3800 1590 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 3760 1560 0 0 {name=l195 lab=trip_late_n}
C {lab_pin.sym} 3800 1560 0 1 {name=l196 lab=vss}
T {fast hold reset} 3910 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1560 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1530 0 1 {name=l197 lab=vddd}
C {lab_pin.sym} 4220 1590 0 1 {name=l198 lab=hold_n}
C {lab_pin.sym} 4180 1560 0 0 {name=l199 lab=hold}
C {lab_pin.sym} 4220 1560 0 1 {name=l200 lab=vddd}
T {hold threshold near VDDD/2} 4330 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1560 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 1530 0 1 {name=l201 lab=hold_n}
C {lab_pin.sym} 4640 1590 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 4600 1560 0 0 {name=l203 lab=hold}
C {lab_pin.sym} 4640 1560 0 1 {name=l204 lab=vss}
T {hold inverter} 4750 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1560 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1530 0 1 {name=l205 lab=vddd}
C {lab_pin.sym} 5060 1590 0 1 {name=l206 lab=hold_done}
C {lab_pin.sym} 5020 1560 0 0 {name=l207 lab=hold_n}
C {lab_pin.sym} 5060 1560 0 1 {name=l208 lab=vddd}
T {hold buffer} 5170 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 1560 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 1530 0 1 {name=l209 lab=hold_done}
C {lab_pin.sym} 5480 1590 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 5440 1560 0 0 {name=l211 lab=hold_n}
C {lab_pin.sym} 5480 1560 0 1 {name=l212 lab=vss}
T {hold buffer} 5590 1540 0 0 0.15 0.15 {}
T {output} 0 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l213 lab=vddd}
C {lab_pin.sym} 20 1850 0 1 {name=l214 lab=flag}
C {lab_pin.sym} -20 1820 0 0 {name=l215 lab=trip_late_n}
C {lab_pin.sym} 20 1820 0 1 {name=l216 lab=vddd}
T {drives 5 fF logic input and wire in 20 ps} 130 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M53 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l217 lab=flag}
C {lab_pin.sym} 440 1850 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 400 1820 0 0 {name=l219 lab=trip_late_n}
C {lab_pin.sym} 440 1820 0 1 {name=l220 lab=vss}
T {flag driver} 550 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 1820 0 0 {name=C52 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l221 lab=flag}
C {lab_pin.sym} 840 1850 0 1 {name=l222 lab=vss}
T {wire to the test logic} 970 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1820 0 0 {name=C30P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l223 lab=timer}
C {lab_pin.sym} 1260 1850 0 1 {name=l224 lab=vss}
T {timer wire} 1390 1800 0 0 0.15 0.15 {}
