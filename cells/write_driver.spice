* Write driver

.subckt write_driver bl blb d we_en nvss vdd vss
* data gating
* The two NANDs share their we_en devices, next to vss, and each data device sits next to its
* output. While we_en is low, the one data device that is on ties the shared node to a high
* output, so no falling input can kick it far below ground. Two separate stacks leave a floating
* node that a falling input kicks to about -260 mV, about 1.59 V across the device above it
* (nbl bench, ff_hot at -40 C, code 7).
xpdn   d_n    d     vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xndn   d_n    d     vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xpg1a  zero_n we_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpg1b  zero_n d_n   vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xng1a  g      we_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xng1b  zero_n d_n   g   vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpg2a  one_n  we_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpg2b  one_n  d     vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xng2a  g      we_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xng2b  one_n  d     g   vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* pull-down gate drivers
xpz0 pd_bl  zero_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
xnz0 pd_bl  zero_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u
xpz1 pd_blb one_n  vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
xnz1 pd_blb one_n  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u

* bitline pull-downs to nvss
xnbl  bl  pd_bl  nvss vss sg13_lv_nmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u $ about 1 kOhm, well below the far cell's pass gate
xnblb blb pd_blb nvss vss sg13_lv_nmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u

* bitline pull-ups to vdd
xpbl  bl  one_n  vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ holds the high side against pass-gate leakage into the boost
xpblb blb zero_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
.ends write_driver
