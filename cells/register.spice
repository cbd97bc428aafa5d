* Input register

* The clock phases come from the macro's shared phase generator, so the cell has no clock
* inverter. q_n is the slave's storage node, and q follows it through one inverter.
.subckt register d ck ck_n q q_n vdd vss
* master transmission gate, on while ck is low
xtmn d ck_n m vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u $ drives only the master inverter's 3 um of gate, and loads the clock little
xtmp d ck   m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* master inverter
xmin mb m vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ drives q_n through the slave gate: 7.4 um of NOR2 gate and the slave inverter, about 15 fF
xmip mb m vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u $ twice the NMOS width, since q falls last (0.5/0.7 um gave 525 ps clock to q at ss_cold)

* master feedback, a clocked inverter on while ck is high
xmfn1 mfn mb   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u $ only holds m against leakage, and is off while the master gate drives m
xmfn2 m   ck   mfn vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xmfp2 m   ck_n mfp vdd sg13_lv_pmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xmfp1 mfp mb   vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u

* slave transmission gate, on while ck is high
xtsn mb ck   q_n vss sg13_lv_nmos w=0.8u l=0.13u as=0.192p ad=0.192p ps=2.08u pd=2.08u $ in series with the master inverter into q_n's 15 fF; the largest clock load of the cell
xtsp mb ck_n q_n vdd sg13_lv_pmos w=1.6u l=0.13u as=0.384p ad=0.384p ps=3.68u pd=3.68u $ passes the rising q_n, which sets the slower falling q

* slave inverter
xsin q q_n vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ drives q: 7.4 um of NOR2 gate on an address line, about 12 fF, within 30 ps of q_n's edge
xsip q q_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u

* slave feedback, a clocked inverter on while ck is low
xsfn1 sfn q    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u $ holds q_n and its load for the half cycle that the slave is shut, against coupling from the NOR2 outputs
xsfn2 q_n ck_n sfn vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xsfp2 q_n ck   sfp vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xsfp1 sfp q    vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
.ends register
