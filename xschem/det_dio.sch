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
T {event stretch: the timer keeps running for two gate delays after the event} 0 660 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M100 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l501 lab=vddd}
C {lab_pin.sym} 20 810 0 1 {name=l502 lab=stretch1}
C {lab_pin.sym} -20 780 0 0 {name=l503 lab=event}
C {lab_pin.sym} 20 780 0 1 {name=l504 lab=vddd}
T {stretch stage, minimum size} 130 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M101 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l505 lab=stretch1}
C {lab_pin.sym} 440 810 0 1 {name=l506 lab=vss}
C {lab_pin.sym} 400 780 0 0 {name=l507 lab=event}
C {lab_pin.sym} 440 780 0 1 {name=l508 lab=vss}
T {stretch stage: its delay tracks the trip} 550 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M102 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l509 lab=vddd}
C {lab_pin.sym} 860 810 0 1 {name=l510 lab=event_late}
C {lab_pin.sym} 820 780 0 0 {name=l511 lab=stretch1}
C {lab_pin.sym} 860 780 0 1 {name=l512 lab=vddd}
T {stretch stage, minimum size} 970 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M103 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l513 lab=event_late}
C {lab_pin.sym} 1280 810 0 1 {name=l514 lab=vss}
C {lab_pin.sym} 1240 780 0 0 {name=l515 lab=stretch1}
C {lab_pin.sym} 1280 780 0 1 {name=l516 lab=vss}
T {stretch stage: its delay tracks the trip} 1390 760 0 0 0.15 0.15 {}
T {timer delay: t2 starts four gate delays after t1 trips} 0 920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M104 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l517 lab=vddd}
C {lab_pin.sym} 20 1070 0 1 {name=l518 lab=t1_delay1}
C {lab_pin.sym} -20 1040 0 0 {name=l519 lab=t1_done}
C {lab_pin.sym} 20 1040 0 1 {name=l520 lab=vddd}
T {delay stage, minimum size} 130 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M105 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l521 lab=t1_delay1}
C {lab_pin.sym} 440 1070 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 400 1040 0 0 {name=l523 lab=t1_done}
C {lab_pin.sym} 440 1040 0 1 {name=l524 lab=vss}
T {delay stage: grows at the slow corners, as the front end lengthens the event} 550 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l525 lab=vddd}
C {lab_pin.sym} 860 1070 0 1 {name=l526 lab=t1_delay2}
C {lab_pin.sym} 820 1040 0 0 {name=l527 lab=t1_delay1}
C {lab_pin.sym} 860 1040 0 1 {name=l528 lab=vddd}
T {delay stage, minimum size} 970 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M107 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l529 lab=t1_delay2}
C {lab_pin.sym} 1280 1070 0 1 {name=l530 lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l531 lab=t1_delay1}
C {lab_pin.sym} 1280 1040 0 1 {name=l532 lab=vss}
T {delay stage: grows at the slow corners, as the front end lengthens the event} 1390 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M108 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l533 lab=vddd}
C {lab_pin.sym} 1700 1070 0 1 {name=l534 lab=t1_delay3}
C {lab_pin.sym} 1660 1040 0 0 {name=l535 lab=t1_delay2}
C {lab_pin.sym} 1700 1040 0 1 {name=l536 lab=vddd}
T {delay stage, minimum size} 1810 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M109 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l537 lab=t1_delay3}
C {lab_pin.sym} 2120 1070 0 1 {name=l538 lab=vss}
C {lab_pin.sym} 2080 1040 0 0 {name=l539 lab=t1_delay2}
C {lab_pin.sym} 2120 1040 0 1 {name=l540 lab=vss}
T {delay stage: grows at the slow corners, as the front end lengthens the event} 2230 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1040 0 0 {name=M110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1010 0 1 {name=l541 lab=vddd}
C {lab_pin.sym} 2540 1070 0 1 {name=l542 lab=t1_late}
C {lab_pin.sym} 2500 1040 0 0 {name=l543 lab=t1_delay3}
C {lab_pin.sym} 2540 1040 0 1 {name=l544 lab=vddd}
T {delay stage, minimum size} 2650 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1040 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1010 0 1 {name=l545 lab=t1_late}
C {lab_pin.sym} 2960 1070 0 1 {name=l546 lab=vss}
C {lab_pin.sym} 2920 1040 0 0 {name=l547 lab=t1_delay3}
C {lab_pin.sym} 2960 1040 0 1 {name=l548 lab=vss}
T {delay stage: grows at the slow corners, as the front end lengthens the event} 3070 1020 0 0 0.15 0.15 {}
T {run: event or its stretched copy} 0 1460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=M130 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l581 lab=vddd}
C {lab_pin.sym} 20 1610 0 1 {name=l582 lab=run_stack}
C {lab_pin.sym} -20 1580 0 0 {name=l583 lab=event}
C {lab_pin.sym} 20 1580 0 1 {name=l584 lab=vddd}
T {NOR of event and event_late} 130 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1580 0 0 {name=M131 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1550 0 1 {name=l585 lab=run_stack}
C {lab_pin.sym} 440 1610 0 1 {name=l586 lab=run_n}
C {lab_pin.sym} 400 1580 0 0 {name=l587 lab=event_late}
C {lab_pin.sym} 440 1580 0 1 {name=l588 lab=vddd}
T {NOR} 550 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1580 0 0 {name=M132 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 1 {name=l589 lab=run_n}
C {lab_pin.sym} 860 1610 0 1 {name=l590 lab=vss}
C {lab_pin.sym} 820 1580 0 0 {name=l591 lab=event}
C {lab_pin.sym} 860 1580 0 1 {name=l592 lab=vss}
T {fast start of the run} 970 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1580 0 0 {name=M133 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 1 {name=l593 lab=run_n}
C {lab_pin.sym} 1280 1610 0 1 {name=l594 lab=vss}
C {lab_pin.sym} 1240 1580 0 0 {name=l595 lab=event_late}
C {lab_pin.sym} 1280 1580 0 1 {name=l596 lab=vss}
T {NOR} 1390 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1580 0 0 {name=M134 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1550 0 1 {name=l597 lab=vddd}
C {lab_pin.sym} 1700 1610 0 1 {name=l598 lab=run}
C {lab_pin.sym} 1660 1580 0 0 {name=l599 lab=run_n}
C {lab_pin.sym} 1700 1580 0 1 {name=l600 lab=vddd}
T {run buffer} 1810 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1580 0 0 {name=M135 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1550 0 1 {name=l601 lab=run}
C {lab_pin.sym} 2120 1610 0 1 {name=l602 lab=vss}
C {lab_pin.sym} 2080 1580 0 0 {name=l603 lab=run_n}
C {lab_pin.sym} 2120 1580 0 1 {name=l604 lab=vss}
T {run buffer} 2230 1560 0 0 0.15 0.15 {}
T {timer, first half: t1 charges through R10 until it passes the trip of M142-M143} 0 1860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M140 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l605 lab=vddd}
C {lab_pin.sym} 20 2010 0 1 {name=l606 lab=t1_top}
C {lab_pin.sym} -20 1980 0 0 {name=l607 lab=run_n}
C {lab_pin.sym} 20 1980 0 1 {name=l608 lab=vddd}
T {switch far below R10} 130 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1980 0 0 {name=R10 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1950 0 1 {name=l609 lab=t1_top}
C {lab_pin.sym} 420 2010 0 1 {name=l610 lab=t1}
T {about 8 kohm: with M153 and the equal R11 it puts the threshold at 265 to 335 ps over the nine corners} 550 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=M153 l=1u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l611 lab=vddd}
C {lab_pin.sym} 860 2010 0 1 {name=l612 lab=vddd}
C {lab_pin.sym} 820 1980 0 0 {name=l739 lab=t1}
C {lab_pin.sym} 860 1980 0 1 {name=l740 lab=vddd}
T {gate capacitor of about 13 fF in place of a MIM: its oxide moves 4 % over the corners, a MIM 10 %} 970 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1980 0 0 {name=M141 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l613 lab=t1}
C {lab_pin.sym} 1280 2010 0 1 {name=l614 lab=vss}
C {lab_pin.sym} 1240 1980 0 0 {name=l615 lab=run_n}
C {lab_pin.sym} 1280 1980 0 1 {name=l616 lab=vss}
T {clears t1 after the run} 1390 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1980 0 0 {name=M142 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 1 {name=l617 lab=vddd}
C {lab_pin.sym} 1700 2010 0 1 {name=l618 lab=t1_n}
C {lab_pin.sym} 1660 1980 0 0 {name=l619 lab=t1}
C {lab_pin.sym} 1700 1980 0 1 {name=l620 lab=vddd}
T {trip inverter, same as M150-M151} 1810 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1980 0 0 {name=M143 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 1 {name=l621 lab=t1_n}
C {lab_pin.sym} 2120 2010 0 1 {name=l622 lab=vss}
C {lab_pin.sym} 2080 1980 0 0 {name=l623 lab=t1}
C {lab_pin.sym} 2120 1980 0 1 {name=l624 lab=vss}
T {trip inverter} 2230 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1980 0 0 {name=M144 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1950 0 1 {name=l625 lab=vddd}
C {lab_pin.sym} 2540 2010 0 1 {name=l626 lab=t1_done}
C {lab_pin.sym} 2500 1980 0 0 {name=l627 lab=t1_n}
C {lab_pin.sym} 2540 1980 0 1 {name=l628 lab=vddd}
T {buffer} 2650 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1980 0 0 {name=M145 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 1950 0 1 {name=l629 lab=t1_done}
C {lab_pin.sym} 2960 2010 0 1 {name=l630 lab=vss}
C {lab_pin.sym} 2920 1980 0 0 {name=l631 lab=t1_n}
C {lab_pin.sym} 2960 1980 0 1 {name=l632 lab=vss}
T {buffer} 3070 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1980 0 0 {name=M146 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1950 0 1 {name=l633 lab=t1_top}
C {lab_pin.sym} 3380 2010 0 1 {name=l634 lab=t1}
C {lab_pin.sym} 3340 1980 0 0 {name=l635 lab=t1_n}
C {lab_pin.sym} 3380 1980 0 1 {name=l636 lab=vddd}
T {positive feedback sharpens the trip} 3490 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3780 1980 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3780 1950 0 1 {name=l637 lab=t1}
C {lab_pin.sym} 3780 2010 0 1 {name=l638 lab=vss}
T {timer wire} 3910 1960 0 0 0.15 0.15 {}
T {timer, second half: t2 falls through R11 until it passes the trip of M150-M151} 0 2380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M147 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l639 lab=vddd}
C {lab_pin.sym} 20 2530 0 1 {name=l640 lab=t2}
C {lab_pin.sym} -20 2500 0 0 {name=l641 lab=run}
C {lab_pin.sym} 20 2500 0 1 {name=l642 lab=vddd}
T {precharge between runs} 130 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2500 0 0 {name=R11 w=0.5u l=15.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2470 0 1 {name=l643 lab=t2}
C {lab_pin.sym} 420 2530 0 1 {name=l644 lab=t2_bottom}
T {equal to R10} 550 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2500 0 0 {name=M154 l=1u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2470 0 1 {name=l645 lab=vss}
C {lab_pin.sym} 860 2530 0 1 {name=l646 lab=vss}
C {lab_pin.sym} 820 2500 0 0 {name=l741 lab=t2}
C {lab_pin.sym} 860 2500 0 1 {name=l742 lab=vss}
T {as M153, to ground, so that t2 keeps it inverted} 970 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2500 0 0 {name=M148 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2470 0 1 {name=l647 lab=t2_bottom}
C {lab_pin.sym} 1280 2530 0 1 {name=l648 lab=t2_stack}
C {lab_pin.sym} 1240 2500 0 0 {name=l649 lab=t1_late}
C {lab_pin.sym} 1280 2500 0 1 {name=l650 lab=vss}
T {starts once t1 has tripped} 1390 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2500 0 0 {name=M149 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2470 0 1 {name=l651 lab=t2_stack}
C {lab_pin.sym} 1700 2530 0 1 {name=l652 lab=vss}
C {lab_pin.sym} 1660 2500 0 0 {name=l653 lab=run}
C {lab_pin.sym} 1700 2500 0 1 {name=l654 lab=vss}
T {stops with the run} 1810 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2500 0 0 {name=M150 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 1 {name=l655 lab=vddd}
C {lab_pin.sym} 2120 2530 0 1 {name=l656 lab=trip}
C {lab_pin.sym} 2080 2500 0 0 {name=l657 lab=t2}
C {lab_pin.sym} 2120 2500 0 1 {name=l658 lab=vddd}
T {trip inverter: a rising and a falling half cancel its trip level} 2230 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2500 0 0 {name=M151 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2470 0 1 {name=l659 lab=trip}
C {lab_pin.sym} 2540 2530 0 1 {name=l660 lab=vss}
C {lab_pin.sym} 2500 2500 0 0 {name=l661 lab=t2}
C {lab_pin.sym} 2540 2500 0 1 {name=l662 lab=vss}
T {trip inverter} 2650 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 2500 0 0 {name=M152 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2470 0 1 {name=l663 lab=t2}
C {lab_pin.sym} 2960 2530 0 1 {name=l664 lab=t2_stack}
C {lab_pin.sym} 2920 2500 0 0 {name=l665 lab=trip}
C {lab_pin.sym} 2960 2500 0 1 {name=l666 lab=vss}
T {positive feedback, only during the run} 3070 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3360 2500 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3360 2470 0 1 {name=l667 lab=t2}
C {lab_pin.sym} 3360 2530 0 1 {name=l668 lab=vss}
T {timer wire} 3490 2480 0 0 0.15 0.15 {}
T {flag latch: set by the trip, cleared after the run and the hold} 0 2900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3020 0 0 {name=M160 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l669 lab=flag_n}
C {lab_pin.sym} 20 3050 0 1 {name=l670 lab=vss}
C {lab_pin.sym} -20 3020 0 0 {name=l671 lab=trip}
C {lab_pin.sym} 20 3020 0 1 {name=l672 lab=vss}
T {set} 130 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3020 0 0 {name=M161 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2990 0 1 {name=l673 lab=vddd}
C {lab_pin.sym} 440 3050 0 1 {name=l674 lab=flag_q}
C {lab_pin.sym} 400 3020 0 0 {name=l675 lab=flag_n}
C {lab_pin.sym} 440 3020 0 1 {name=l676 lab=vddd}
T {weak latch half} 550 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3020 0 0 {name=M162 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2990 0 1 {name=l677 lab=flag_q}
C {lab_pin.sym} 860 3050 0 1 {name=l678 lab=vss}
C {lab_pin.sym} 820 3020 0 0 {name=l679 lab=flag_n}
C {lab_pin.sym} 860 3020 0 1 {name=l680 lab=vss}
T {latch half} 970 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3020 0 0 {name=M163 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2990 0 1 {name=l681 lab=vddd}
C {lab_pin.sym} 1280 3050 0 1 {name=l682 lab=flag_n}
C {lab_pin.sym} 1240 3020 0 0 {name=l683 lab=flag_q}
C {lab_pin.sym} 1280 3020 0 1 {name=l684 lab=vddd}
T {keeper, loses to M160} 1390 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3020 0 0 {name=M164 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2990 0 1 {name=l685 lab=flag_n}
C {lab_pin.sym} 1700 3050 0 1 {name=l686 lab=vss}
C {lab_pin.sym} 1660 3020 0 0 {name=l687 lab=flag_q}
C {lab_pin.sym} 1700 3020 0 1 {name=l688 lab=vss}
T {keeper} 1810 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3020 0 0 {name=M165 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2990 0 1 {name=l689 lab=flag_q}
C {lab_pin.sym} 2120 3050 0 1 {name=l690 lab=reset_mid}
C {lab_pin.sym} 2080 3020 0 0 {name=l691 lab=run_n}
C {lab_pin.sym} 2120 3020 0 1 {name=l692 lab=vss}
T {clear only after the run} 2230 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 3020 0 0 {name=M166 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2990 0 1 {name=l693 lab=reset_mid}
C {lab_pin.sym} 2540 3050 0 1 {name=l694 lab=vss}
C {lab_pin.sym} 2500 3020 0 0 {name=l695 lab=hold_done}
C {lab_pin.sym} 2540 3020 0 1 {name=l696 lab=vss}
T {and after the hold} 2650 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 3020 0 0 {name=M167 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 2990 0 1 {name=l697 lab=flag_q}
C {lab_pin.sym} 2960 3050 0 1 {name=l698 lab=vss}
C {lab_pin.sym} 2920 3020 0 0 {name=l699 lab=en_n}
C {lab_pin.sym} 2960 3020 0 1 {name=l700 lab=vss}
T {clear while disabled} 3070 3000 0 0 0.15 0.15 {}
T {hold} 0 3420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3540 0 0 {name=M170 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3510 0 1 {name=l701 lab=vddd}
C {lab_pin.sym} 20 3570 0 1 {name=l702 lab=hold_top}
C {lab_pin.sym} -20 3540 0 0 {name=l703 lab=flag_n}
C {lab_pin.sym} 20 3540 0 1 {name=l704 lab=vddd}
T {hold charge switch} 130 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 3540 0 0 {name=R12 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3510 0 1 {name=l705 lab=hold_top}
C {lab_pin.sym} 420 3570 0 1 {name=l706 lab=hold}
T {about 10 kohm, hold of 300 ps or more} 550 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 3540 0 0 {name=C14 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3510 0 1 {name=l707 lab=hold}
C {lab_pin.sym} 840 3570 0 1 {name=l708 lab=vss}
T {13.5 fF MIM} 970 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3540 0 0 {name=M171 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3510 0 1 {name=l709 lab=hold}
C {lab_pin.sym} 1280 3570 0 1 {name=l710 lab=vss}
C {lab_pin.sym} 1240 3540 0 0 {name=l711 lab=flag_n}
C {lab_pin.sym} 1280 3540 0 1 {name=l712 lab=vss}
T {fast hold reset} 1390 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3540 0 0 {name=M172 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3510 0 1 {name=l713 lab=vddd}
C {lab_pin.sym} 1700 3570 0 1 {name=l714 lab=hold_n}
C {lab_pin.sym} 1660 3540 0 0 {name=l715 lab=hold}
C {lab_pin.sym} 1700 3540 0 1 {name=l716 lab=vddd}
T {hold threshold near VDDD/2} 1810 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3540 0 0 {name=M173 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3510 0 1 {name=l717 lab=hold_n}
C {lab_pin.sym} 2120 3570 0 1 {name=l718 lab=vss}
C {lab_pin.sym} 2080 3540 0 0 {name=l719 lab=hold}
C {lab_pin.sym} 2120 3540 0 1 {name=l720 lab=vss}
T {hold inverter} 2230 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 3540 0 0 {name=M174 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 3510 0 1 {name=l721 lab=vddd}
C {lab_pin.sym} 2540 3570 0 1 {name=l722 lab=hold_done}
C {lab_pin.sym} 2500 3540 0 0 {name=l723 lab=hold_n}
C {lab_pin.sym} 2540 3540 0 1 {name=l724 lab=vddd}
T {hold buffer} 2650 3520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 3540 0 0 {name=M175 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 3510 0 1 {name=l725 lab=hold_done}
C {lab_pin.sym} 2960 3570 0 1 {name=l726 lab=vss}
C {lab_pin.sym} 2920 3540 0 0 {name=l727 lab=hold_n}
C {lab_pin.sym} 2960 3540 0 1 {name=l728 lab=vss}
T {hold buffer} 3070 3520 0 0 0.15 0.15 {}
T {output} 0 3680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=M180 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l729 lab=vddd}
C {lab_pin.sym} 20 3830 0 1 {name=l730 lab=flag}
C {lab_pin.sym} -20 3800 0 0 {name=l731 lab=flag_n}
C {lab_pin.sym} 20 3800 0 1 {name=l732 lab=vddd}
T {drives 5 fF logic input and wire in 20 ps} 130 3780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3800 0 0 {name=M181 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3770 0 1 {name=l733 lab=flag}
C {lab_pin.sym} 440 3830 0 1 {name=l734 lab=vss}
C {lab_pin.sym} 400 3800 0 0 {name=l735 lab=flag_n}
C {lab_pin.sym} 440 3800 0 1 {name=l736 lab=vss}
T {flag driver} 550 3780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 3800 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 3770 0 1 {name=l737 lab=flag}
C {lab_pin.sym} 840 3830 0 1 {name=l738 lab=vss}
T {wire to the test logic} 970 3780 0 0 0.15 0.15 {}
