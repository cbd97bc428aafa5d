* Negative-bitline boost bank

.subckt boost_bank nvss fire code0 code1 code2 vbst vfoot vdd vss
* footer gate
xpf foot fire vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.192p ad=0.192p ps=2.08u pd=2.08u
xnf foot fire vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u $ to vss, since a gate that tracks nvss dumps its charge there

* footer
xnfoot nvss foot vfoot vss sg13_lv_nmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u $ sinks a written bitline's charge in a few hundred ps

* plate drivers
xplate0 plate0 foot code0 vbst vdd vss boost_plate
xplate1 plate1 foot code1 vbst vdd vss boost_plate
xplate2 plate2 foot code2 vbst vdd vss boost_plate

* bank
xc0a nvss plate0 cap_cmim w=1.14u l=1.14u $ 1.30 um2, the MIM.f minimum, about 2.1 fF
xc1a nvss plate1 cap_cmim w=1.14u l=1.14u
xc1b nvss plate1 cap_cmim w=1.14u l=1.14u
xc2a nvss plate2 cap_cmim w=1.14u l=1.14u
xc2b nvss plate2 cap_cmim w=1.14u l=1.14u
xc2c nvss plate2 cap_cmim w=1.14u l=1.14u
xc2d nvss plate2 cap_cmim w=1.14u l=1.14u

* ballast
xcbal nvss vss cap_cmim w=3.6u l=3.6u $ about 20 fF, keeps code 7 above -350 mV fast and hot
.ends boost_bank

* A plate rests at vbst and falls to vss while the footer is off and its code bit is set.
* Both gates are NORs of the footer gate, so the plate moves only after the footer has.
.subckt boost_plate plate foot code vbst vdd vss
* code bit
xpc code_n code vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnc code_n code vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u

* pull-down select on vdd
xps1 sel_m foot   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xps2 sel   code_n sel_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xns1 sel   foot   vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xns2 sel   code_n vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* pull-up release on vbst
xpr1 rel_m foot   vbst  vbst sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u $ its inputs reach only vdd, so with vbst above vdd it leaks a little
xpr2 rel   code_n rel_m vbst sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xnr1 rel   foot   vss   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr2 rel   code_n vss   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* plate driver
xp plate rel vbst vbst sg13_lv_pmos w=0.15u l=0.26u as=0.036p ad=0.036p ps=0.78u pd=0.78u $ weak, so the footer absorbs the release edge
xn plate sel vss  vss  sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ gate on vdd, so the plate falls fast at any vbst
.ends boost_plate
