* Bitline precharge

.subckt precharge bl blb pre_n vdd
* pull-ups
xpu_bl  bl  pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ 105 uA/um at ss_cold (gmid_pmos_ss_cold), about 0.2 ns for 20 fF against 2.87 ns of precharge at 150 MHz
xpu_blb blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u

* equaliser
xeq bl pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u $ only evens out the last tens of mV between the sides
.ends precharge
