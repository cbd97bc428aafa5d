* Wordline driver

.subckt wl_driver a b en wl vdd vss
* NAND3 of predecoded lines and enable
xpa sel_n a  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u $ one device alone ends the wordline, 8 fF of gate, about 120 ps at ss_cold (delay_ss_cold)
xpb sel_n b  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xpe sel_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xne sel_n en n2  vss sg13_lv_nmos w=1.2u l=0.13u as=0.288p ad=0.288p ps=2.88u pd=2.88u $ enable at the output end, since it arrives last
xnb n2    b  n1  vss sg13_lv_nmos w=1.2u l=0.13u as=0.288p ad=0.288p ps=2.88u pd=2.88u $ stack of three acts as 0.4 um at twice the PMOS drive per um
xna n1    a  vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.288p ad=0.288p ps=2.88u pd=2.88u

* output inverter
xpo wl sel_n vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=0.72p ad=0.72p ps=6.48u pd=6.48u $ 32 pass gates and 16 tiles of wordline, about 30 fF, about 100 ps at ss_cold (delay_ss_cold)
xno wl sel_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.36p ad=0.36p ps=3.48u pd=3.48u $ half the PMOS width at twice the drive per um
.ends wl_driver
