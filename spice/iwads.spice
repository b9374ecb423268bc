* IWADS: output stage and the two production-test detectors

.include output_stage.spice

.subckt iwads vb vssp vddn vddd vss pwm en test_en vx pdr ndr xc_flag dio_flag
xstage vb vssp vddn vddd vss pwm en vx pdr ndr output_stage
xxc vddd vddn vssp vb vss test_en pdr ndr xc_flag det_xc
xdio vddd vss test_en vx dio_flag det_dio
.ends iwads
