* IWADS output stage: power path, drivers, shifters, input stage and decoupling

.subckt output_stage vb vssp vddn vddd vss pwm en vx pdr ndr

* command path
xin vddd vddn vss pwm en ack cmd_hs cmd_ls input_stage
xup vddd vddn vssp vb vss cmd_hs cmd_hv level_shifter
xdown vb vssp vddn vss arm ack down_shifter

* drivers and start-up device
xhd vb vssp cmd_hv pfb ndr pdr pds arm vss hs_driver
xms vb pdr pds vss hs_startup
xld vddn vss cmd_ls nfb ndr ls_driver

* switches: M2's gate on VDDN, M3's gate on VSSP
xhs vb pdr pfb vx vddn hs_switch
xls vx ndr nfb vss vssp ls_switch

* on-chip decoupling, MIM at 1.5 fF/um2
xcb vb vss cap_cmim w=30u l=30u m=30
xcbp vb vssp cap_cmim w=30u l=30u m=15
xcp vssp vss cap_cmim w=30u l=30u m=15
xcn vddn vss cap_cmim w=30u l=30u m=15
xcd vddd vss cap_cmim w=30u l=30u m=4

.ends output_stage
