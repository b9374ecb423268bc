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
T {enable} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
T {enable inverter} 130 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 440 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {enable inverter} 550 -20 0 0 0.15 0.15 {}
T {TEST_EN into the VSSP..VB domain} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=R1 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 0 550 0 1 {name=l10 lab=en_hv}
T {about 110 kohm: 5 uA from VB while enabled, none while disabled} 130 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l11 lab=vddn}
C {lab_pin.sym} 440 550 0 1 {name=l12 lab=en_ref}
C {lab_pin.sym} 400 520 0 0 {name=l13 lab=en_ref}
C {lab_pin.sym} 440 520 0 1 {name=l14 lab=vddn}
T {a threshold below VDDN, so that the clamp stops en_hv near VDDN} 550 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l15 lab=en_ref}
C {lab_pin.sym} 860 550 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l17 lab=en}
C {lab_pin.sym} 860 520 0 1 {name=l18 lab=vss}
T {about 2 uA while enabled} 970 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l19 lab=en_hv}
C {lab_pin.sym} 1280 550 0 1 {name=l20 lab=en_mid}
C {lab_pin.sym} 1240 520 0 0 {name=l21 lab=en_ref}
C {lab_pin.sym} 1280 520 0 1 {name=l22 lab=vb}
T {clamp} 1390 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l23 lab=en_low}
C {lab_pin.sym} 1700 550 0 1 {name=l24 lab=en_mid}
C {lab_pin.sym} 1660 520 0 0 {name=l25 lab=vssp}
C {lab_pin.sym} 1700 520 0 1 {name=l26 lab=vss}
T {cascode: the switch sees at most VSSP} 1810 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l27 lab=en_low}
C {lab_pin.sym} 2120 550 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2080 520 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2120 520 0 1 {name=l30 lab=vss}
T {pulls en_hv down while enabled} 2230 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l31 lab=vddd}
C {lab_pin.sym} 2540 550 0 1 {name=l32 lab=en_low}
C {lab_pin.sym} 2500 520 0 0 {name=l33 lab=en_n}
C {lab_pin.sym} 2540 520 0 1 {name=l34 lab=vddd}
T {holds the switch node while disabled} 2650 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 490 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 2960 550 0 1 {name=l36 lab=hv_on}
C {lab_pin.sym} 2920 520 0 0 {name=l37 lab=en_hv}
C {lab_pin.sym} 2960 520 0 1 {name=l38 lab=vb}
T {wide against M8, so hv_on reaches VB within 1 ns at ss_cold} 3070 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 520 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 490 0 1 {name=l39 lab=hv_on}
C {lab_pin.sym} 3380 550 0 1 {name=l40 lab=vssp}
C {lab_pin.sym} 3340 520 0 0 {name=l41 lab=en_hv}
C {lab_pin.sym} 3380 520 0 1 {name=l42 lab=vss}
T {weak and long, so hv_on stays at VB} 3490 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 520 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 490 0 1 {name=l43 lab=vb}
C {lab_pin.sym} 3800 550 0 1 {name=l44 lab=dis_hv}
C {lab_pin.sym} 3760 520 0 0 {name=l45 lab=hv_on}
C {lab_pin.sym} 3800 520 0 1 {name=l46 lab=vb}
T {disable, VSSP while enabled} 3910 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=dis_hv}
C {lab_pin.sym} 20 810 0 1 {name=l48 lab=vssp}
C {lab_pin.sym} -20 780 0 0 {name=l49 lab=hv_on}
C {lab_pin.sym} 20 780 0 1 {name=l50 lab=vss}
T {disable inverter} 130 760 0 0 0.15 0.15 {}
T {middle of the PDR swing} 0 1180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l51 lab=vb}
C {lab_pin.sym} 20 1330 0 1 {name=l52 lab=p_div}
C {lab_pin.sym} -20 1300 0 0 {name=l53 lab=dis_hv}
C {lab_pin.sym} 20 1300 0 1 {name=l54 lab=vb}
T {divider only while enabled} 130 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 1300 0 0 {name=R2 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 1 {name=l55 lab=p_div}
C {lab_pin.sym} 420 1330 0 1 {name=l56 lab=p_mid}
T {2 x 110 kohm: 5 uA} 550 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 840 1300 0 0 {name=R3 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 1 {name=l57 lab=p_mid}
C {lab_pin.sym} 840 1330 0 1 {name=l58 lab=vssp}
T {equal leg puts p_mid at (VB + VSSP)/2} 970 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1300 0 0 {name=C1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l59 lab=p_mid}
C {lab_pin.sym} 1260 1330 0 1 {name=l60 lab=vssp}
T {holds p_mid against the pair} 1390 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=C2 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l61 lab=vb}
C {lab_pin.sym} 1680 1330 0 1 {name=l62 lab=p_mid}
T {and towards VB} 1810 1280 0 0 0.15 0.15 {}
T {PDR against p_mid} 0 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l63 lab=p_tail}
C {lab_pin.sym} 20 1850 0 1 {name=l64 lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l65 lab=en}
C {lab_pin.sym} 20 1820 0 1 {name=l66 lab=vss}
T {tail, about 20 uA} 130 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l67 lab=p_idle}
C {lab_pin.sym} 440 1850 0 1 {name=l68 lab=p_tail}
C {lab_pin.sym} 400 1820 0 0 {name=l69 lab=pdr}
C {lab_pin.sym} 440 1820 0 1 {name=l70 lab=vss}
T {pair, PDR above p_mid: 1 um steers the whole tail within 0.2 V of p_mid} 550 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l71 lab=p_event}
C {lab_pin.sym} 860 1850 0 1 {name=l72 lab=p_tail}
C {lab_pin.sym} 820 1820 0 0 {name=l73 lab=p_mid}
C {lab_pin.sym} 860 1820 0 1 {name=l74 lab=vss}
T {pair, PDR below p_mid} 970 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l75 lab=vb}
C {lab_pin.sym} 1280 1850 0 1 {name=l76 lab=p_idle}
C {lab_pin.sym} 1240 1820 0 0 {name=l77 lab=p_idle}
C {lab_pin.sym} 1280 1820 0 1 {name=l78 lab=vb}
T {diode load, the size of its mirror} 1390 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l79 lab=vb}
C {lab_pin.sym} 1700 1850 0 1 {name=l80 lab=p_event}
C {lab_pin.sym} 1660 1820 0 0 {name=l81 lab=p_event}
C {lab_pin.sym} 1700 1820 0 1 {name=l82 lab=vb}
T {diode load} 1810 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l83 lab=vb}
C {lab_pin.sym} 2120 1850 0 1 {name=l84 lab=p_idle_k}
C {lab_pin.sym} 2080 1820 0 0 {name=l85 lab=p_idle}
C {lab_pin.sym} 2120 1820 0 1 {name=l86 lab=vb}
T {1:1 down to the receiver: half width left the PDR path too slow at ss_cold} 2230 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1820 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 2540 1850 0 1 {name=l88 lab=p_event_k}
C {lab_pin.sym} 2500 1820 0 0 {name=l89 lab=p_event}
C {lab_pin.sym} 2540 1820 0 1 {name=l90 lab=vb}
T {1:1 down to the receiver} 2650 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1820 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1790 0 1 {name=l91 lab=vb}
C {lab_pin.sym} 2960 1850 0 1 {name=l92 lab=p_idle}
C {lab_pin.sym} 2920 1820 0 0 {name=l93 lab=hv_on}
C {lab_pin.sym} 2960 1820 0 1 {name=l94 lab=vb}
T {mirrors off while disabled} 3070 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1820 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1790 0 1 {name=l95 lab=vb}
C {lab_pin.sym} 3380 1850 0 1 {name=l96 lab=p_event}
C {lab_pin.sym} 3340 1820 0 0 {name=l97 lab=hv_on}
C {lab_pin.sym} 3380 1820 0 1 {name=l98 lab=vb}
T {mirrors off while disabled} 3490 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1820 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 1790 0 1 {name=l99 lab=p_idle_k}
C {lab_pin.sym} 3800 1850 0 1 {name=l100 lab=p_idle_d}
C {lab_pin.sym} 3760 1820 0 0 {name=l101 lab=vddn}
C {lab_pin.sym} 3800 1820 0 1 {name=l102 lab=vb}
T {cascode, the size of the mirror: the mirror sees at most VB - VDDN} 3910 1800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l103 lab=p_event_k}
C {lab_pin.sym} 20 2110 0 1 {name=l104 lab=p_event_d}
C {lab_pin.sym} -20 2080 0 0 {name=l105 lab=vddn}
C {lab_pin.sym} 20 2080 0 1 {name=l106 lab=vb}
T {cascode} 130 2060 0 0 0.15 0.15 {}
T {receiver, p} 0 2480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M25 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l107 lab=p_event_d}
C {lab_pin.sym} 20 2630 0 1 {name=l108 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l109 lab=p_event_d}
C {lab_pin.sym} 20 2600 0 1 {name=l110 lab=vss}
T {diode, longer than minimum for matching} 130 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=M26 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l111 lab=p_idle_d}
C {lab_pin.sym} 440 2630 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 400 2600 0 0 {name=l113 lab=p_idle_d}
C {lab_pin.sym} 440 2600 0 1 {name=l114 lab=vss}
T {diode, as the event diode} 550 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=M27 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l115 lab=p_low}
C {lab_pin.sym} 860 2630 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 820 2600 0 0 {name=l117 lab=p_event_d}
C {lab_pin.sym} 860 2600 0 1 {name=l118 lab=vss}
T {pulls the output low with the event current} 970 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=M28 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=l119 lab=p_c}
C {lab_pin.sym} 1280 2630 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 1240 2600 0 0 {name=l121 lab=p_idle_d}
C {lab_pin.sym} 1280 2600 0 1 {name=l122 lab=vss}
T {idle current, matched to the event mirror} 1390 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2600 0 0 {name=M29 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l123 lab=vddd}
C {lab_pin.sym} 1700 2630 0 1 {name=l124 lab=p_c}
C {lab_pin.sym} 1660 2600 0 0 {name=l125 lab=p_c}
C {lab_pin.sym} 1700 2600 0 1 {name=l126 lab=vddd}
T {PMOS diode, long as the NMOS for matching} 1810 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=M30 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l127 lab=vddd}
C {lab_pin.sym} 2120 2630 0 1 {name=l128 lab=p_low}
C {lab_pin.sym} 2080 2600 0 0 {name=l129 lab=p_c}
C {lab_pin.sym} 2120 2600 0 1 {name=l130 lab=vddd}
T {pulls the output high with the idle current} 2230 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2600 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 2570 0 1 {name=l131 lab=vddd}
C {lab_pin.sym} 2540 2630 0 1 {name=l132 lab=p_low}
C {lab_pin.sym} 2500 2600 0 0 {name=l133 lab=en}
C {lab_pin.sym} 2540 2600 0 1 {name=l134 lab=vddd}
T {output high while disabled} 2650 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2600 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2570 0 1 {name=l135 lab=p_event_d}
C {lab_pin.sym} 2960 2630 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2920 2600 0 0 {name=l137 lab=en_n}
C {lab_pin.sym} 2960 2600 0 1 {name=l138 lab=vss}
T {diodes off while disabled} 3070 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 2600 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 2570 0 1 {name=l139 lab=p_idle_d}
C {lab_pin.sym} 3380 2630 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 3340 2600 0 0 {name=l141 lab=en_n}
C {lab_pin.sym} 3380 2600 0 1 {name=l142 lab=vss}
T {diodes off while disabled} 3490 2580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3780 2600 0 0 {name=C30 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3780 2570 0 1 {name=l143 lab=p_low}
C {lab_pin.sym} 3780 2630 0 1 {name=l144 lab=vss}
T {wire} 3910 2580 0 0 0.15 0.15 {}
T {middle of the NDR swing} 0 3260 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 3380 0 0 {name=R4 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3350 0 1 {name=l145 lab=vddn}
C {lab_pin.sym} 0 3410 0 1 {name=l146 lab=n_mid}
T {2 x 110 kohm: 5 uA} 130 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 420 3380 0 0 {name=R5 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3350 0 1 {name=l147 lab=n_mid}
C {lab_pin.sym} 420 3410 0 1 {name=l148 lab=n_div}
T {equal leg puts n_mid at VDDN/2} 550 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3380 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3350 0 1 {name=l149 lab=n_div}
C {lab_pin.sym} 860 3410 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 820 3380 0 0 {name=l151 lab=en}
C {lab_pin.sym} 860 3380 0 1 {name=l152 lab=vss}
T {divider only while enabled} 970 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3380 0 0 {name=C4 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3350 0 1 {name=l153 lab=n_mid}
C {lab_pin.sym} 1260 3410 0 1 {name=l154 lab=vss}
T {holds n_mid against the pair} 1390 3360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3380 0 0 {name=C5 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3350 0 1 {name=l155 lab=vddn}
C {lab_pin.sym} 1680 3410 0 1 {name=l156 lab=n_mid}
T {and towards VDDN} 1810 3360 0 0 0.15 0.15 {}
T {NDR against n_mid} 0 3780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M35 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l157 lab=vb}
C {lab_pin.sym} 20 3930 0 1 {name=l158 lab=n_tail}
C {lab_pin.sym} -20 3900 0 0 {name=l159 lab=dis_hv}
C {lab_pin.sym} 20 3900 0 1 {name=l160 lab=vb}
T {tail from VB, about 25 uA: VDDN leaves no headroom at 2.2 V} 130 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3900 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3870 0 1 {name=l161 lab=n_tail}
C {lab_pin.sym} 440 3930 0 1 {name=l162 lab=n_idle_d}
C {lab_pin.sym} 400 3900 0 0 {name=l163 lab=ndr}
C {lab_pin.sym} 440 3900 0 1 {name=l164 lab=n_tail}
T {pair, NDR below n_mid: the same size as the PDR pair} 550 3880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3900 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3870 0 1 {name=l165 lab=n_tail}
C {lab_pin.sym} 860 3930 0 1 {name=l166 lab=n_event_d}
C {lab_pin.sym} 820 3900 0 0 {name=l167 lab=n_mid}
C {lab_pin.sym} 860 3900 0 1 {name=l168 lab=n_tail}
T {pair, NDR above n_mid} 970 3880 0 0 0.15 0.15 {}
T {receiver, n} 0 4300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=M38 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l169 lab=n_event_d}
C {lab_pin.sym} 20 4450 0 1 {name=l170 lab=vss}
C {lab_pin.sym} -20 4420 0 0 {name=l171 lab=n_event_d}
C {lab_pin.sym} 20 4420 0 1 {name=l172 lab=vss}
T {diode, longer than minimum for matching} 130 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 4420 0 0 {name=M39 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4390 0 1 {name=l173 lab=n_idle_d}
C {lab_pin.sym} 440 4450 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 400 4420 0 0 {name=l175 lab=n_idle_d}
C {lab_pin.sym} 440 4420 0 1 {name=l176 lab=vss}
T {diode, as the event diode} 550 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4420 0 0 {name=M40 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4390 0 1 {name=l177 lab=n_low}
C {lab_pin.sym} 860 4450 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 820 4420 0 0 {name=l179 lab=n_event_d}
C {lab_pin.sym} 860 4420 0 1 {name=l180 lab=vss}
T {pulls the output low with the event current} 970 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4420 0 0 {name=M41 l=0.18u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4390 0 1 {name=l181 lab=n_c}
C {lab_pin.sym} 1280 4450 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1240 4420 0 0 {name=l183 lab=n_idle_d}
C {lab_pin.sym} 1280 4420 0 1 {name=l184 lab=vss}
T {idle current, matched to the event mirror} 1390 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4420 0 0 {name=M42 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 4390 0 1 {name=l185 lab=vddd}
C {lab_pin.sym} 1700 4450 0 1 {name=l186 lab=n_c}
C {lab_pin.sym} 1660 4420 0 0 {name=l187 lab=n_c}
C {lab_pin.sym} 1700 4420 0 1 {name=l188 lab=vddd}
T {PMOS diode, long as the NMOS for matching} 1810 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4420 0 0 {name=M43 l=0.18u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4390 0 1 {name=l189 lab=vddd}
C {lab_pin.sym} 2120 4450 0 1 {name=l190 lab=n_low}
C {lab_pin.sym} 2080 4420 0 0 {name=l191 lab=n_c}
C {lab_pin.sym} 2120 4420 0 1 {name=l192 lab=vddd}
T {pulls the output high with the idle current} 2230 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 4420 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 4390 0 1 {name=l193 lab=vddd}
C {lab_pin.sym} 2540 4450 0 1 {name=l194 lab=n_low}
C {lab_pin.sym} 2500 4420 0 0 {name=l195 lab=en}
C {lab_pin.sym} 2540 4420 0 1 {name=l196 lab=vddd}
T {output high while disabled} 2650 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 4420 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 4390 0 1 {name=l197 lab=n_event_d}
C {lab_pin.sym} 2960 4450 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2920 4420 0 0 {name=l199 lab=en_n}
C {lab_pin.sym} 2960 4420 0 1 {name=l200 lab=vss}
T {diodes off while disabled} 3070 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 4420 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 4390 0 1 {name=l201 lab=n_idle_d}
C {lab_pin.sym} 3380 4450 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 3340 4420 0 0 {name=l203 lab=en_n}
C {lab_pin.sym} 3380 4420 0 1 {name=l204 lab=vss}
T {diodes off while disabled} 3490 4400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3780 4420 0 0 {name=C40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3780 4390 0 1 {name=l205 lab=n_low}
C {lab_pin.sym} 3780 4450 0 1 {name=l206 lab=vss}
T {wire} 3910 4400 0 0 0.15 0.15 {}
T {overlap} 0 5080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=M47 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l207 lab=vddd}
C {lab_pin.sym} 20 5230 0 1 {name=l208 lab=hit_a}
C {lab_pin.sym} -20 5200 0 0 {name=l209 lab=p_low}
C {lab_pin.sym} 20 5200 0 1 {name=l210 lab=vddd}
T {NOR of both outputs and the disable: three PMOS in series, each 6x the NMOS} 130 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5200 0 0 {name=M48 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5170 0 1 {name=l211 lab=hit_a}
C {lab_pin.sym} 440 5230 0 1 {name=l212 lab=hit_b}
C {lab_pin.sym} 400 5200 0 0 {name=l213 lab=n_low}
C {lab_pin.sym} 440 5200 0 1 {name=l214 lab=vddd}
T {NOR, series PMOS} 550 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 5200 0 0 {name=M49 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5170 0 1 {name=l215 lab=hit_b}
C {lab_pin.sym} 860 5230 0 1 {name=l216 lab=hit}
C {lab_pin.sym} 820 5200 0 0 {name=l217 lab=en_n}
C {lab_pin.sym} 860 5200 0 1 {name=l218 lab=vddd}
T {NOR, series PMOS} 970 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5200 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5170 0 1 {name=l219 lab=hit}
C {lab_pin.sym} 1280 5230 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1240 5200 0 0 {name=l221 lab=p_low}
C {lab_pin.sym} 1280 5200 0 1 {name=l222 lab=vss}
T {NOR, minimum NMOS} 1390 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 5200 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 5170 0 1 {name=l223 lab=hit}
C {lab_pin.sym} 1700 5230 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 1660 5200 0 0 {name=l225 lab=n_low}
C {lab_pin.sym} 1700 5200 0 1 {name=l226 lab=vss}
T {NOR, minimum NMOS} 1810 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5200 0 0 {name=M52 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5170 0 1 {name=l227 lab=hit}
C {lab_pin.sym} 2120 5230 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 2080 5200 0 0 {name=l229 lab=en_n}
C {lab_pin.sym} 2120 5200 0 1 {name=l230 lab=vss}
T {NOR, minimum NMOS} 2230 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 5200 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 5170 0 1 {name=l231 lab=vddd}
C {lab_pin.sym} 2540 5230 0 1 {name=l232 lab=hit_n}
C {lab_pin.sym} 2500 5200 0 0 {name=l233 lab=hit}
C {lab_pin.sym} 2540 5200 0 1 {name=l234 lab=vddd}
T {into the timer, minimum inverter} 2650 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5200 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 5170 0 1 {name=l235 lab=hit_n}
C {lab_pin.sym} 2960 5230 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 2920 5200 0 0 {name=l237 lab=hit}
C {lab_pin.sym} 2960 5200 0 1 {name=l238 lab=vss}
T {into the timer} 3070 5180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 5200 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3360 5170 0 1 {name=l239 lab=hit}
C {lab_pin.sym} 3360 5230 0 1 {name=l240 lab=vss}
T {wire} 3490 5180 0 0 0.15 0.15 {}
T {timer: NOR of the overlap and the disable, stretched by ten stages} 0 5600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5720 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 1 {name=l241 lab=vddd}
C {lab_pin.sym} 20 5750 0 1 {name=l242 lab=event_stack}
C {lab_pin.sym} -20 5720 0 0 {name=l243 lab=hit_n}
C {lab_pin.sym} 20 5720 0 1 {name=l244 lab=vddd}
T {event NOR, two PMOS in series} 130 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 5720 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5690 0 1 {name=l245 lab=event_stack}
C {lab_pin.sym} 440 5750 0 1 {name=l246 lab=event}
C {lab_pin.sym} 400 5720 0 0 {name=l247 lab=en_n}
C {lab_pin.sym} 440 5720 0 1 {name=l248 lab=vddd}
T {event NOR} 550 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 5720 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 5690 0 1 {name=l249 lab=event}
C {lab_pin.sym} 860 5750 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 820 5720 0 0 {name=l251 lab=hit_n}
C {lab_pin.sym} 860 5720 0 1 {name=l252 lab=vss}
T {event NOR, drives the stretch and the run gate} 970 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5720 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5690 0 1 {name=l253 lab=event}
C {lab_pin.sym} 1280 5750 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1240 5720 0 0 {name=l255 lab=en_n}
C {lab_pin.sym} 1280 5720 0 1 {name=l256 lab=vss}
T {event NOR} 1390 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5720 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5690 0 1 {name=l257 lab=vddd}
C {lab_pin.sym} 1700 5750 0 1 {name=l258 lab=stretch1}
C {lab_pin.sym} 1660 5720 0 0 {name=l259 lab=event}
C {lab_pin.sym} 1700 5720 0 1 {name=l260 lab=vddd}
T {stretch: run outlasts the event by ten stages, which cancel the timer gates} 1810 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5720 0 0 {name=M60 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5690 0 1 {name=l261 lab=stretch1}
C {lab_pin.sym} 2120 5750 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2080 5720 0 0 {name=l263 lab=event}
C {lab_pin.sym} 2120 5720 0 1 {name=l264 lab=vss}
T {stretch, minimum inverter} 2230 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 5720 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 5690 0 1 {name=l265 lab=vddd}
C {lab_pin.sym} 2540 5750 0 1 {name=l266 lab=stretch2}
C {lab_pin.sym} 2500 5720 0 0 {name=l267 lab=stretch1}
C {lab_pin.sym} 2540 5720 0 1 {name=l268 lab=vddd}
T {stretch, minimum inverter} 2650 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5720 0 0 {name=M62 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 5690 0 1 {name=l269 lab=stretch2}
C {lab_pin.sym} 2960 5750 0 1 {name=l270 lab=vss}
C {lab_pin.sym} 2920 5720 0 0 {name=l271 lab=stretch1}
C {lab_pin.sym} 2960 5720 0 1 {name=l272 lab=vss}
T {stretch, minimum inverter} 3070 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 5720 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 5690 0 1 {name=l273 lab=vddd}
C {lab_pin.sym} 3380 5750 0 1 {name=l274 lab=stretch3}
C {lab_pin.sym} 3340 5720 0 0 {name=l275 lab=stretch2}
C {lab_pin.sym} 3380 5720 0 1 {name=l276 lab=vddd}
T {stretch, minimum inverter} 3490 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 5720 0 0 {name=M64 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 5690 0 1 {name=l277 lab=stretch3}
C {lab_pin.sym} 3800 5750 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 3760 5720 0 0 {name=l279 lab=stretch2}
C {lab_pin.sym} 3800 5720 0 1 {name=l280 lab=vss}
T {stretch, minimum inverter} 3910 5700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5980 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l281 lab=vddd}
C {lab_pin.sym} 20 6010 0 1 {name=l282 lab=stretch4}
C {lab_pin.sym} -20 5980 0 0 {name=l283 lab=stretch3}
C {lab_pin.sym} 20 5980 0 1 {name=l284 lab=vddd}
T {stretch, minimum inverter} 130 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 5980 0 0 {name=M66 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5950 0 1 {name=l285 lab=stretch4}
C {lab_pin.sym} 440 6010 0 1 {name=l286 lab=vss}
C {lab_pin.sym} 400 5980 0 0 {name=l287 lab=stretch3}
C {lab_pin.sym} 440 5980 0 1 {name=l288 lab=vss}
T {stretch, minimum inverter} 550 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 5980 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5950 0 1 {name=l289 lab=vddd}
C {lab_pin.sym} 860 6010 0 1 {name=l290 lab=stretch5}
C {lab_pin.sym} 820 5980 0 0 {name=l291 lab=stretch4}
C {lab_pin.sym} 860 5980 0 1 {name=l292 lab=vddd}
T {stretch, minimum inverter} 970 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 5980 0 0 {name=M68 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5950 0 1 {name=l293 lab=stretch5}
C {lab_pin.sym} 1280 6010 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 1240 5980 0 0 {name=l295 lab=stretch4}
C {lab_pin.sym} 1280 5980 0 1 {name=l296 lab=vss}
T {stretch, minimum inverter} 1390 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 5980 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 5950 0 1 {name=l297 lab=vddd}
C {lab_pin.sym} 1700 6010 0 1 {name=l298 lab=stretch6}
C {lab_pin.sym} 1660 5980 0 0 {name=l299 lab=stretch5}
C {lab_pin.sym} 1700 5980 0 1 {name=l300 lab=vddd}
T {stretch, minimum inverter} 1810 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5980 0 0 {name=M70 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 5950 0 1 {name=l301 lab=stretch6}
C {lab_pin.sym} 2120 6010 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2080 5980 0 0 {name=l303 lab=stretch5}
C {lab_pin.sym} 2120 5980 0 1 {name=l304 lab=vss}
T {stretch, minimum inverter} 2230 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 5980 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 5950 0 1 {name=l305 lab=vddd}
C {lab_pin.sym} 2540 6010 0 1 {name=l306 lab=stretch7}
C {lab_pin.sym} 2500 5980 0 0 {name=l307 lab=stretch6}
C {lab_pin.sym} 2540 5980 0 1 {name=l308 lab=vddd}
T {stretch, minimum inverter} 2650 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 5980 0 0 {name=M72 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 5950 0 1 {name=l309 lab=stretch7}
C {lab_pin.sym} 2960 6010 0 1 {name=l310 lab=vss}
C {lab_pin.sym} 2920 5980 0 0 {name=l311 lab=stretch6}
C {lab_pin.sym} 2960 5980 0 1 {name=l312 lab=vss}
T {stretch, minimum inverter} 3070 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 5980 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 5950 0 1 {name=l313 lab=vddd}
C {lab_pin.sym} 3380 6010 0 1 {name=l314 lab=stretch8}
C {lab_pin.sym} 3340 5980 0 0 {name=l315 lab=stretch7}
C {lab_pin.sym} 3380 5980 0 1 {name=l316 lab=vddd}
T {stretch, minimum inverter} 3490 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 5980 0 0 {name=M74 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 5950 0 1 {name=l317 lab=stretch8}
C {lab_pin.sym} 3800 6010 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 3760 5980 0 0 {name=l319 lab=stretch7}
C {lab_pin.sym} 3800 5980 0 1 {name=l320 lab=vss}
T {stretch, minimum inverter} 3910 5960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6240 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6210 0 1 {name=l321 lab=vddd}
C {lab_pin.sym} 20 6270 0 1 {name=l322 lab=stretch9}
C {lab_pin.sym} -20 6240 0 0 {name=l323 lab=stretch8}
C {lab_pin.sym} 20 6240 0 1 {name=l324 lab=vddd}
T {stretch, minimum inverter} 130 6220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 6240 0 0 {name=M76 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 6210 0 1 {name=l325 lab=stretch9}
C {lab_pin.sym} 440 6270 0 1 {name=l326 lab=vss}
C {lab_pin.sym} 400 6240 0 0 {name=l327 lab=stretch8}
C {lab_pin.sym} 440 6240 0 1 {name=l328 lab=vss}
T {stretch, minimum inverter} 550 6220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 6240 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6210 0 1 {name=l329 lab=vddd}
C {lab_pin.sym} 860 6270 0 1 {name=l330 lab=event_late}
C {lab_pin.sym} 820 6240 0 0 {name=l331 lab=stretch9}
C {lab_pin.sym} 860 6240 0 1 {name=l332 lab=vddd}
T {stretch, minimum inverter} 970 6220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6240 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6210 0 1 {name=l333 lab=event_late}
C {lab_pin.sym} 1280 6270 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 1240 6240 0 0 {name=l335 lab=stretch9}
C {lab_pin.sym} 1280 6240 0 1 {name=l336 lab=vss}
T {stretch, minimum inverter} 1390 6220 0 0 0.15 0.15 {}
T {run} 0 6640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6760 0 0 {name=M79 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6730 0 1 {name=l337 lab=vddd}
C {lab_pin.sym} 20 6790 0 1 {name=l338 lab=run_stack}
C {lab_pin.sym} -20 6760 0 0 {name=l339 lab=event}
C {lab_pin.sym} 20 6760 0 1 {name=l340 lab=vddd}
T {run: event or its stretched copy} 130 6740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 6760 0 0 {name=M80 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6730 0 1 {name=l341 lab=run_stack}
C {lab_pin.sym} 440 6790 0 1 {name=l342 lab=run_n}
C {lab_pin.sym} 400 6760 0 0 {name=l343 lab=event_late}
C {lab_pin.sym} 440 6760 0 1 {name=l344 lab=vddd}
T {run NOR, series PMOS wide enough for the timer switches} 550 6740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 6760 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 6730 0 1 {name=l345 lab=run_n}
C {lab_pin.sym} 860 6790 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 820 6760 0 0 {name=l347 lab=event}
C {lab_pin.sym} 860 6760 0 1 {name=l348 lab=vss}
T {starts the run within one gate of the event} 970 6740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 6760 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6730 0 1 {name=l349 lab=run_n}
C {lab_pin.sym} 1280 6790 0 1 {name=l350 lab=vss}
C {lab_pin.sym} 1240 6760 0 0 {name=l351 lab=event_late}
C {lab_pin.sym} 1280 6760 0 1 {name=l352 lab=vss}
T {run NOR} 1390 6740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 6760 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 6730 0 1 {name=l353 lab=vddd}
C {lab_pin.sym} 1700 6790 0 1 {name=l354 lab=run}
C {lab_pin.sym} 1660 6760 0 0 {name=l355 lab=run_n}
C {lab_pin.sym} 1700 6760 0 1 {name=l356 lab=vddd}
T {run inverter} 1810 6740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 6760 0 0 {name=M84 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 6730 0 1 {name=l357 lab=run}
C {lab_pin.sym} 2120 6790 0 1 {name=l358 lab=vss}
C {lab_pin.sym} 2080 6760 0 0 {name=l359 lab=run_n}
C {lab_pin.sym} 2120 6760 0 1 {name=l360 lab=vss}
T {run inverter} 2230 6740 0 0 0.15 0.15 {}
T {timer, first half: t1 rises through R10 until it passes the trip of the t1_n inverter} 0 7160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7280 0 0 {name=M85 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7250 0 1 {name=l361 lab=vddd}
C {lab_pin.sym} 20 7310 0 1 {name=l362 lab=t1_top}
C {lab_pin.sym} -20 7280 0 0 {name=l363 lab=run_n}
C {lab_pin.sym} 20 7280 0 1 {name=l364 lab=vddd}
T {wide switch: R10 alone sets the slope} 130 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 7280 0 0 {name=R10 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 7250 0 1 {name=l365 lab=t1_top}
C {lab_pin.sym} 420 7310 0 1 {name=l366 lab=t1}
T {about 15 kohm, with R11 the threshold near 320 ps} 550 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 7280 0 0 {name=M86 l=1u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 7250 0 1 {name=l367 lab=vddd}
C {lab_pin.sym} 860 7310 0 1 {name=l368 lab=vddd}
C {lab_pin.sym} 820 7280 0 0 {name=l369 lab=t1}
C {lab_pin.sym} 860 7280 0 1 {name=l370 lab=vddd}
T {gate capacitor: flat over the passive corners, unlike a MIM} 970 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 7280 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 7250 0 1 {name=l371 lab=t1}
C {lab_pin.sym} 1280 7310 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 1240 7280 0 0 {name=l373 lab=run_n}
C {lab_pin.sym} 1280 7280 0 1 {name=l374 lab=vss}
T {reset} 1390 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 7280 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 7250 0 1 {name=l375 lab=vddd}
C {lab_pin.sym} 1700 7310 0 1 {name=l376 lab=t1_n}
C {lab_pin.sym} 1660 7280 0 0 {name=l377 lab=t1}
C {lab_pin.sym} 1700 7280 0 1 {name=l378 lab=vddd}
T {strong trip inverter, so the slow ramp is read quickly} 1810 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 7280 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 7250 0 1 {name=l379 lab=t1_n}
C {lab_pin.sym} 2120 7310 0 1 {name=l380 lab=vss}
C {lab_pin.sym} 2080 7280 0 0 {name=l381 lab=t1}
C {lab_pin.sym} 2120 7280 0 1 {name=l382 lab=vss}
T {trip} 2230 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 7280 0 0 {name=M90 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 7250 0 1 {name=l383 lab=vddd}
C {lab_pin.sym} 2540 7310 0 1 {name=l384 lab=t1_done}
C {lab_pin.sym} 2500 7280 0 0 {name=l385 lab=t1_n}
C {lab_pin.sym} 2540 7280 0 1 {name=l386 lab=vddd}
T {buffer} 2650 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 7280 0 0 {name=M91 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 7250 0 1 {name=l387 lab=t1_done}
C {lab_pin.sym} 2960 7310 0 1 {name=l388 lab=vss}
C {lab_pin.sym} 2920 7280 0 0 {name=l389 lab=t1_n}
C {lab_pin.sym} 2960 7280 0 1 {name=l390 lab=vss}
T {buffer} 3070 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 7280 0 0 {name=M92 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 7250 0 1 {name=l391 lab=t1_top}
C {lab_pin.sym} 3380 7310 0 1 {name=l392 lab=t1}
C {lab_pin.sym} 3340 7280 0 0 {name=l393 lab=t1_n}
C {lab_pin.sym} 3380 7280 0 1 {name=l394 lab=vddd}
T {snaps t1 up once tripped} 3490 7260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3780 7280 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3780 7250 0 1 {name=l395 lab=t1}
C {lab_pin.sym} 3780 7310 0 1 {name=l396 lab=vss}
T {timer wire} 3910 7260 0 0 0.15 0.15 {}
T {timer, second half: t2 falls through R11 until it passes the trip of the trip inverter} 0 7940 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8060 0 0 {name=M93 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8030 0 1 {name=l397 lab=vddd}
C {lab_pin.sym} 20 8090 0 1 {name=l398 lab=t2}
C {lab_pin.sym} -20 8060 0 0 {name=l399 lab=run}
C {lab_pin.sym} 20 8060 0 1 {name=l400 lab=vddd}
T {precharge} 130 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 8060 0 0 {name=R11 w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 8030 0 1 {name=l401 lab=t2}
C {lab_pin.sym} 420 8090 0 1 {name=l402 lab=t2_bottom}
T {equal to R10: the two halves cancel the trip levels} 550 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 8060 0 0 {name=M94 l=1u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 8030 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 860 8090 0 1 {name=l404 lab=vss}
C {lab_pin.sym} 820 8060 0 0 {name=l405 lab=t2}
C {lab_pin.sym} 860 8060 0 1 {name=l406 lab=vss}
T {gate capacitor} 970 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 8060 0 0 {name=M95 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 8030 0 1 {name=l407 lab=t2_bottom}
C {lab_pin.sym} 1280 8090 0 1 {name=l408 lab=t2_stack}
C {lab_pin.sym} 1240 8060 0 0 {name=l409 lab=t1_done}
C {lab_pin.sym} 1280 8060 0 1 {name=l410 lab=vss}
T {wide: R11 sets the slope} 1390 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 8060 0 0 {name=M96 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 8030 0 1 {name=l411 lab=t2_stack}
C {lab_pin.sym} 1700 8090 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 1660 8060 0 0 {name=l413 lab=run}
C {lab_pin.sym} 1700 8060 0 1 {name=l414 lab=vss}
T {wide, in series with the one above} 1810 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 8060 0 0 {name=M97 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 8030 0 1 {name=l415 lab=vddd}
C {lab_pin.sym} 2120 8090 0 1 {name=l416 lab=trip}
C {lab_pin.sym} 2080 8060 0 0 {name=l417 lab=t2}
C {lab_pin.sym} 2120 8060 0 1 {name=l418 lab=vddd}
T {the same trip inverter as on t1, so the trip levels cancel} 2230 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 8060 0 0 {name=M98 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 8030 0 1 {name=l419 lab=trip}
C {lab_pin.sym} 2540 8090 0 1 {name=l420 lab=vss}
C {lab_pin.sym} 2500 8060 0 0 {name=l421 lab=t2}
C {lab_pin.sym} 2540 8060 0 1 {name=l422 lab=vss}
T {trip} 2650 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 8060 0 0 {name=M99 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 8030 0 1 {name=l423 lab=t2}
C {lab_pin.sym} 2960 8090 0 1 {name=l424 lab=t2_stack}
C {lab_pin.sym} 2920 8060 0 0 {name=l425 lab=trip}
C {lab_pin.sym} 2960 8060 0 1 {name=l426 lab=vss}
T {snaps t2 down once tripped} 3070 8040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 8060 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3360 8030 0 1 {name=l427 lab=t2}
C {lab_pin.sym} 3360 8090 0 1 {name=l428 lab=vss}
T {timer wire} 3490 8040 0 0 0.15 0.15 {}
T {flag latch, held for the hold time and for the run} 0 8460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8580 0 0 {name=M100 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8550 0 1 {name=l429 lab=flag_n}
C {lab_pin.sym} 20 8610 0 1 {name=l430 lab=vss}
C {lab_pin.sym} -20 8580 0 0 {name=l431 lab=trip}
C {lab_pin.sym} 20 8580 0 1 {name=l432 lab=vss}
T {set, stronger than the latch pull-up} 130 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 8580 0 0 {name=M101 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 8550 0 1 {name=l433 lab=vddd}
C {lab_pin.sym} 440 8610 0 1 {name=l434 lab=flag_q}
C {lab_pin.sym} 400 8580 0 0 {name=l435 lab=flag_n}
C {lab_pin.sym} 440 8580 0 1 {name=l436 lab=vddd}
T {latch} 550 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 8580 0 0 {name=M102 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 8550 0 1 {name=l437 lab=flag_q}
C {lab_pin.sym} 860 8610 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 820 8580 0 0 {name=l439 lab=flag_n}
C {lab_pin.sym} 860 8580 0 1 {name=l440 lab=vss}
T {latch} 970 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 8580 0 0 {name=M103 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 8550 0 1 {name=l441 lab=vddd}
C {lab_pin.sym} 1280 8610 0 1 {name=l442 lab=flag_n}
C {lab_pin.sym} 1240 8580 0 0 {name=l443 lab=flag_q}
C {lab_pin.sym} 1280 8580 0 1 {name=l444 lab=vddd}
T {stronger than det_dio: releases the flag within 1 ns at ss_cold} 1390 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 8580 0 0 {name=M104 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 8550 0 1 {name=l445 lab=flag_n}
C {lab_pin.sym} 1700 8610 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 1660 8580 0 0 {name=l447 lab=flag_q}
C {lab_pin.sym} 1700 8580 0 1 {name=l448 lab=vss}
T {latch} 1810 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 8580 0 0 {name=M105 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 8550 0 1 {name=l449 lab=flag_q}
C {lab_pin.sym} 2120 8610 0 1 {name=l450 lab=reset_mid}
C {lab_pin.sym} 2080 8580 0 0 {name=l451 lab=run_n}
C {lab_pin.sym} 2120 8580 0 1 {name=l452 lab=vss}
T {reset after the run} 2230 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 8580 0 0 {name=M106 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 8550 0 1 {name=l453 lab=reset_mid}
C {lab_pin.sym} 2540 8610 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 2500 8580 0 0 {name=l455 lab=hold_done}
C {lab_pin.sym} 2540 8580 0 1 {name=l456 lab=vss}
T {and after the hold} 2650 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 8580 0 0 {name=M107 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 8550 0 1 {name=l457 lab=flag_q}
C {lab_pin.sym} 2960 8610 0 1 {name=l458 lab=vss}
C {lab_pin.sym} 2920 8580 0 0 {name=l459 lab=en_n}
C {lab_pin.sym} 2960 8580 0 1 {name=l460 lab=vss}
T {reset while disabled} 3070 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 8580 0 0 {name=M108 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 8550 0 1 {name=l461 lab=vddd}
C {lab_pin.sym} 3380 8610 0 1 {name=l462 lab=hold_top}
C {lab_pin.sym} 3340 8580 0 0 {name=l463 lab=flag_n}
C {lab_pin.sym} 3380 8580 0 1 {name=l464 lab=vddd}
T {hold timer} 3490 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3780 8580 0 0 {name=R12 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3780 8550 0 1 {name=l465 lab=hold_top}
C {lab_pin.sym} 3780 8610 0 1 {name=l466 lab=hold}
T {hold at least 300 ps at ff_hot} 3910 8560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 8840 0 0 {name=C14 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 8810 0 1 {name=l467 lab=hold}
C {lab_pin.sym} 0 8870 0 1 {name=l468 lab=vss}
T {hold} 130 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 8840 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 8810 0 1 {name=l469 lab=hold}
C {lab_pin.sym} 440 8870 0 1 {name=l470 lab=vss}
C {lab_pin.sym} 400 8840 0 0 {name=l471 lab=flag_n}
C {lab_pin.sym} 440 8840 0 1 {name=l472 lab=vss}
T {hold reset} 550 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 8840 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 8810 0 1 {name=l473 lab=vddd}
C {lab_pin.sym} 860 8870 0 1 {name=l474 lab=hold_n}
C {lab_pin.sym} 820 8840 0 0 {name=l475 lab=hold}
C {lab_pin.sym} 860 8840 0 1 {name=l476 lab=vddd}
T {buffer} 970 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 8840 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 8810 0 1 {name=l477 lab=hold_n}
C {lab_pin.sym} 1280 8870 0 1 {name=l478 lab=vss}
C {lab_pin.sym} 1240 8840 0 0 {name=l479 lab=hold}
C {lab_pin.sym} 1280 8840 0 1 {name=l480 lab=vss}
T {buffer} 1390 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 8840 0 0 {name=M112 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 8810 0 1 {name=l481 lab=vddd}
C {lab_pin.sym} 1700 8870 0 1 {name=l482 lab=hold_done}
C {lab_pin.sym} 1660 8840 0 0 {name=l483 lab=hold_n}
C {lab_pin.sym} 1700 8840 0 1 {name=l484 lab=vddd}
T {buffer} 1810 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 8840 0 0 {name=M113 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 8810 0 1 {name=l485 lab=hold_done}
C {lab_pin.sym} 2120 8870 0 1 {name=l486 lab=vss}
C {lab_pin.sym} 2080 8840 0 0 {name=l487 lab=hold_n}
C {lab_pin.sym} 2120 8840 0 1 {name=l488 lab=vss}
T {buffer} 2230 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 8840 0 0 {name=M114 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 8810 0 1 {name=l489 lab=vddd}
C {lab_pin.sym} 2540 8870 0 1 {name=l490 lab=flag}
C {lab_pin.sym} 2500 8840 0 0 {name=l491 lab=flag_n}
C {lab_pin.sym} 2540 8840 0 1 {name=l492 lab=vddd}
T {drives the test logic input and its wire} 2650 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 8840 0 0 {name=M115 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 8810 0 1 {name=l493 lab=flag}
C {lab_pin.sym} 2960 8870 0 1 {name=l494 lab=vss}
C {lab_pin.sym} 2920 8840 0 0 {name=l495 lab=flag_n}
C {lab_pin.sym} 2960 8840 0 1 {name=l496 lab=vss}
T {output} 3070 8820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 8840 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3360 8810 0 1 {name=l497 lab=flag}
C {lab_pin.sym} 3360 8870 0 1 {name=l498 lab=vss}
T {wire to the test logic} 3490 8820 0 0 0.15 0.15 {}
