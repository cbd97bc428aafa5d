* Boost plate driver, shared by the 16 banks

.subckt boost_driver fire code0 code1 code2 foot plate0 plate1 plate2 vbst vdd vss
* footer gate, 16 footers of 2 um
xpf foot fire vdd vdd sg13_lv_pmos w=10.8u l=0.13u as=2.6p ad=2.6p ps=22.5u pd=22.5u $ about 90 fF of footer gate and 10 fF of Metal3
xnf foot fire vss vss sg13_lv_nmos w=5.4u l=0.13u as=1.3p ad=1.3p ps=11.3u pd=11.3u $ to vss, since a gate that tracks nvss dumps its charge there

* plate drivers
* The plates read foot at the driver, so they fall one NOR and one pull-down after the
* footers turn off. A buffered copy of foot cost 0.45 ns at sf_cold, while a fighting
* far cell lifted the floating nvss.
xplate0 plate0 foot code0 vbst vdd vss boost_plate
xplate1 plate1 foot code1 vbst vdd vss boost_plate
xplate2 plate2 foot code2 vbst vdd vss boost_plate
.ends boost_driver

* A plate rests at vbst and falls to vss while the footer is off and its code bit is set.
* Both gates are NORs of the footer gate, so the plate moves only after the footer has.
.subckt boost_plate plate foot code vbst vdd vss
* code bit
xpc code_n code vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnc code_n code vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u

* pull-down select on vdd
xps1 sel_m foot   vdd   vdd sg13_lv_pmos w=14.4u l=0.13u as=3.46p ad=3.46p ps=29.8u pd=29.8u $ drives 48 um of plate NMOS gate
xps2 sel   code_n sel_m vdd sg13_lv_pmos w=14.4u l=0.13u as=3.46p ad=3.46p ps=29.8u pd=29.8u
xns1 sel   foot   vss   vss sg13_lv_nmos w=3.6u l=0.13u as=0.86p ad=0.86p ps=7.7u pd=7.7u
xns2 sel   code_n vss   vss sg13_lv_nmos w=3.6u l=0.13u as=0.86p ad=0.86p ps=7.7u pd=7.7u

* pull-up release on vbst
xpr1 rel_m foot   vbst  vbst sg13_lv_pmos w=1.2u l=0.13u as=0.29p ad=0.29p ps=2.9u pd=2.9u $ its inputs reach only vdd, so with vbst above vdd it leaks a little
xpr2 rel   code_n rel_m vbst sg13_lv_pmos w=1.2u l=0.13u as=0.29p ad=0.29p ps=2.9u pd=2.9u
xnr1 rel   foot   vss   vss  sg13_lv_nmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xnr2 rel   code_n vss   vss  sg13_lv_nmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u

* plate driver, 16 banks
xp plate rel vbst vbst sg13_lv_pmos w=7.2u l=0.26u as=1.73p ad=1.73p ps=15.1u pd=15.1u $ weak, so the footers absorb the release edge
xn plate sel vss  vss  sg13_lv_nmos w=48.0u l=0.13u as=11.5p ad=11.5p ps=96.5u pd=96.5u $ 48 times the first one-bank driver, for 16 banks of triple units
.ends boost_plate
