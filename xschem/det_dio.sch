v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 1 {name=p1 lab=vddd}
C {iopin.sym} -400 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=vx}
C {opin.sym} -400 -440 0 1 {name=p5 lab=flag}
T {enable and reference} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {enable inverter} 130 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {enable inverter} 550 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vddd}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=ref_top}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=en_n}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vddd}
T {reference on only when enabled} 970 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=R1 w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l13 lab=ref_top}
C {lab_pin.sym} 1260 30 0 1 {name=l14 lab=ref_gate}
T {about 47 kohm, 8 uA into M2} 1390 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 lab=ref_gate}
C {lab_pin.sym} 1700 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=ref_gate}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vss}
T {diode at the trip density of M4 (20 uA/um)} 1810 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=R2 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 lab=ref_gate}
C {lab_pin.sym} 2100 30 0 1 {name=l20 lab=sense_gate}
T {divider 0.4: trip near VX = -0.6 VGS} 2230 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2520 0 0 0 {name=R3 w=0.5u l=13u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=sense_gate}
C {lab_pin.sym} 2520 30 0 1 {name=l22 lab=vss}
T {lower leg} 2650 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l23 lab=sense_gate}
C {lab_pin.sym} 2940 30 0 1 {name=l24 lab=vss}
T {37 fF holds the gate against M4 coupling} 3070 -20 0 0 0.15 0.15 {}
T {sense} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vx}
C {lab_pin.sym} 20 290 0 1 {name=l26 lab=sense_source}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {cascode: VX to 3.1 V leaves M4 below 0.8 V} 130 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=sense}
C {lab_pin.sym} 440 290 0 1 {name=l30 lab=sense_source}
C {lab_pin.sym} 400 260 0 0 {name=l31 lab=sense_gate}
C {lab_pin.sym} 440 260 0 1 {name=l32 lab=vss}
T {conducts when VX falls 0.3 V below ground} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 lab=vddd}
C {lab_pin.sym} 860 290 0 1 {name=l34 lab=sense}
C {lab_pin.sym} 820 260 0 0 {name=l35 lab=en_n}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=vddd}
T {about 100 uA load, flows only while VX is low} 970 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l37 lab=vx}
C {lab_pin.sym} 1260 290 0 1 {name=l38 lab=vss}
T {wire from the switch node} 1390 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 1680 290 0 1 {name=l40 lab=vss}
T {wire} 1810 240 0 0 0.15 0.15 {}
T {event: VX low and enabled} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 20 550 0 1 {name=l42 lab=event_stack}
C {lab_pin.sym} -20 520 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 20 520 0 1 {name=l44 lab=vddd}
T {NOR of sense and en_n} 130 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l45 lab=event_stack}
C {lab_pin.sym} 440 550 0 1 {name=l46 lab=event}
C {lab_pin.sym} 400 520 0 0 {name=l47 lab=en_n}
C {lab_pin.sym} 440 520 0 1 {name=l48 lab=vddd}
T {NOR} 550 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l49 lab=event}
C {lab_pin.sym} 860 550 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l51 lab=sense}
C {lab_pin.sym} 860 520 0 1 {name=l52 lab=vss}
T {NOR} 970 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l53 lab=event}
C {lab_pin.sym} 1280 550 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1240 520 0 0 {name=l55 lab=en_n}
C {lab_pin.sym} 1280 520 0 1 {name=l56 lab=vss}
T {NOR} 1390 500 0 0 0.15 0.15 {}
T {event stretch} 0 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vddd}
C {lab_pin.sym} 20 810 0 1 {name=l58 lab=event_n}
C {lab_pin.sym} -20 780 0 0 {name=l59 lab=event}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vddd}
T {event inverter, 2:1 for equal edges} 130 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l61 lab=event_n}
C {lab_pin.sym} 440 810 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=event}
C {lab_pin.sym} 440 780 0 1 {name=l64 lab=vss}
T {event inverter} 550 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l65 lab=vddd}
C {lab_pin.sym} 860 810 0 1 {name=l66 lab=stretch_mid}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=event_n}
C {lab_pin.sym} 860 780 0 1 {name=l68 lab=vddd}
T {two gate delays keep the timer charging after the event} 970 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l69 lab=stretch_mid}
C {lab_pin.sym} 1280 810 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1240 780 0 0 {name=l71 lab=event_n}
C {lab_pin.sym} 1280 780 0 1 {name=l72 lab=vss}
T {stretch stage} 1390 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l73 lab=vddd}
C {lab_pin.sym} 1700 810 0 1 {name=l74 lab=event_late_n}
C {lab_pin.sym} 1660 780 0 0 {name=l75 lab=stretch_mid}
C {lab_pin.sym} 1700 780 0 1 {name=l76 lab=vddd}
T {stretch stage} 1810 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l77 lab=event_late_n}
C {lab_pin.sym} 2120 810 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l79 lab=stretch_mid}
C {lab_pin.sym} 2120 780 0 1 {name=l80 lab=vss}
T {stretch stage} 2230 760 0 0 0.15 0.15 {}
T {timer} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} 20 1070 0 1 {name=l82 lab=timer_top}
C {lab_pin.sym} -20 1040 0 0 {name=l83 lab=event_n}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vddd}
T {switch well below R30 so the rppd sets the slope} 130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l85 lab=vddd}
C {lab_pin.sym} 440 1070 0 1 {name=l86 lab=timer_top}
C {lab_pin.sym} 400 1040 0 0 {name=l87 lab=event_late_n}
C {lab_pin.sym} 440 1040 0 1 {name=l88 lab=vddd}
T {keeps charging through the stretch} 550 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R30 w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 1 {name=l89 lab=timer_top}
C {lab_pin.sym} 840 1070 0 1 {name=l90 lab=timer}
T {about 24 kohm, with C30 sets the 300 ps trip at tt} 970 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=C30 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=l91 lab=timer}
C {lab_pin.sym} 1260 1070 0 1 {name=l92 lab=vss}
T {13.5 fF MIM, well above the gate and junction load} 1390 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l93 lab=timer}
C {lab_pin.sym} 1700 1070 0 1 {name=l94 lab=reset_mid}
C {lab_pin.sym} 1660 1040 0 0 {name=l95 lab=trip_n}
C {lab_pin.sym} 1700 1040 0 1 {name=l96 lab=vss}
T {reset before a trip} 1810 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l97 lab=timer}
C {lab_pin.sym} 2120 1070 0 1 {name=l98 lab=reset_mid}
C {lab_pin.sym} 2080 1040 0 0 {name=l99 lab=hold_done}
C {lab_pin.sym} 2120 1040 0 1 {name=l100 lab=vss}
T {reset after the hold, beats M35} 2230 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1040 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1010 0 1 {name=l101 lab=reset_mid}
C {lab_pin.sym} 2540 1070 0 1 {name=l102 lab=reset_low}
C {lab_pin.sym} 2500 1040 0 0 {name=l103 lab=event_n}
C {lab_pin.sym} 2540 1040 0 1 {name=l104 lab=vss}
T {reset only with no event} 2650 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1040 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1010 0 1 {name=l105 lab=reset_low}
C {lab_pin.sym} 2960 1070 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2920 1040 0 0 {name=l107 lab=event_late_n}
C {lab_pin.sym} 2960 1040 0 1 {name=l108 lab=vss}
T {and no stretched event} 3070 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1040 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 1010 0 1 {name=l109 lab=timer}
C {lab_pin.sym} 3380 1070 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 3340 1040 0 0 {name=l111 lab=en_n}
C {lab_pin.sym} 3380 1040 0 1 {name=l112 lab=vss}
T {clears the timer while disabled} 3490 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1040 0 0 {name=M35 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1010 0 1 {name=l113 lab=vddd}
C {lab_pin.sym} 3800 1070 0 1 {name=l114 lab=timer}
C {lab_pin.sym} 3760 1040 0 0 {name=l115 lab=trip_n}
C {lab_pin.sym} 3800 1040 0 1 {name=l116 lab=vddd}
T {weak latch-up of the timer after a trip} 3910 1020 0 0 0.15 0.15 {}
T {trip and hold} 0 1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l117 lab=vddd}
C {lab_pin.sym} 20 1330 0 1 {name=l118 lab=trip_n}
C {lab_pin.sym} -20 1300 0 0 {name=l119 lab=timer}
C {lab_pin.sym} 20 1300 0 1 {name=l120 lab=vddd}
T {trip inverter, 1:1 puts the trip a little below VDDD/2} 130 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l121 lab=trip_n}
C {lab_pin.sym} 440 1330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 400 1300 0 0 {name=l123 lab=timer}
C {lab_pin.sym} 440 1300 0 1 {name=l124 lab=vss}
T {trip inverter} 550 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 860 1330 0 1 {name=l126 lab=trip}
C {lab_pin.sym} 820 1300 0 0 {name=l127 lab=trip_n}
C {lab_pin.sym} 860 1300 0 1 {name=l128 lab=vddd}
T {small load on trip_n} 970 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l129 lab=trip}
C {lab_pin.sym} 1280 1330 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1240 1300 0 0 {name=l131 lab=trip_n}
C {lab_pin.sym} 1280 1300 0 1 {name=l132 lab=vss}
T {buffer} 1390 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l133 lab=vddd}
C {lab_pin.sym} 1700 1330 0 1 {name=l134 lab=trip_late_n}
C {lab_pin.sym} 1660 1300 0 0 {name=l135 lab=trip}
C {lab_pin.sym} 1700 1300 0 1 {name=l136 lab=vddd}
T {drives hold switch and output} 1810 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l137 lab=trip_late_n}
C {lab_pin.sym} 2120 1330 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l139 lab=trip}
C {lab_pin.sym} 2120 1300 0 1 {name=l140 lab=vss}
T {buffer} 2230 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1300 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1270 0 1 {name=l141 lab=vddd}
C {lab_pin.sym} 2540 1330 0 1 {name=l142 lab=hold_top}
C {lab_pin.sym} 2500 1300 0 0 {name=l143 lab=trip_late_n}
C {lab_pin.sym} 2540 1300 0 1 {name=l144 lab=vddd}
T {hold charge switch} 2650 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2940 1300 0 0 {name=R46 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2940 1270 0 1 {name=l145 lab=hold_top}
C {lab_pin.sym} 2940 1330 0 1 {name=l146 lab=hold}
T {about 26 kohm, hold of 400 ps or more} 3070 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3360 1300 0 0 {name=C46 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 3360 1270 0 1 {name=l147 lab=hold}
C {lab_pin.sym} 3360 1330 0 1 {name=l148 lab=vss}
T {13.5 fF MIM} 3490 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1300 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 1270 0 1 {name=l149 lab=hold}
C {lab_pin.sym} 3800 1330 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 3760 1300 0 0 {name=l151 lab=trip_late_n}
C {lab_pin.sym} 3800 1300 0 1 {name=l152 lab=vss}
T {fast hold reset} 3910 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1300 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1270 0 1 {name=l153 lab=vddd}
C {lab_pin.sym} 4220 1330 0 1 {name=l154 lab=hold_n}
C {lab_pin.sym} 4180 1300 0 0 {name=l155 lab=hold}
C {lab_pin.sym} 4220 1300 0 1 {name=l156 lab=vddd}
T {hold threshold near VDDD/2} 4330 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1300 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 1270 0 1 {name=l157 lab=hold_n}
C {lab_pin.sym} 4640 1330 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 4600 1300 0 0 {name=l159 lab=hold}
C {lab_pin.sym} 4640 1300 0 1 {name=l160 lab=vss}
T {hold inverter} 4750 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 1300 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 1270 0 1 {name=l161 lab=vddd}
C {lab_pin.sym} 5060 1330 0 1 {name=l162 lab=hold_done}
C {lab_pin.sym} 5020 1300 0 0 {name=l163 lab=hold_n}
C {lab_pin.sym} 5060 1300 0 1 {name=l164 lab=vddd}
T {hold buffer} 5170 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 1300 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5480 1270 0 1 {name=l165 lab=hold_done}
C {lab_pin.sym} 5480 1330 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 5440 1300 0 0 {name=l167 lab=hold_n}
C {lab_pin.sym} 5480 1300 0 1 {name=l168 lab=vss}
T {hold buffer} 5590 1280 0 0 0.15 0.15 {}
T {output} 0 1440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l169 lab=vddd}
C {lab_pin.sym} 20 1590 0 1 {name=l170 lab=flag}
C {lab_pin.sym} -20 1560 0 0 {name=l171 lab=trip_late_n}
C {lab_pin.sym} 20 1560 0 1 {name=l172 lab=vddd}
T {drives 5 fF logic input and wire in 20 ps} 130 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M53 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l173 lab=flag}
C {lab_pin.sym} 440 1590 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 400 1560 0 0 {name=l175 lab=trip_late_n}
C {lab_pin.sym} 440 1560 0 1 {name=l176 lab=vss}
T {flag driver} 550 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=C52 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l177 lab=flag}
C {lab_pin.sym} 840 1590 0 1 {name=l178 lab=vss}
T {wire to the test logic} 970 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=C30P model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l179 lab=timer}
C {lab_pin.sym} 1260 1590 0 1 {name=l180 lab=vss}
T {timer wire} 1390 1540 0 0 0.15 0.15 {}
