* Device scan stand-in: kit transistors, none above 1.3 V until a stressed one is added

.subckt stage a y rail vss
xp y a rail rail sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
.ends stage

* two inverters on a 1.2 V rail
vrail rail 0 1.2
vdrive drive 0 pulse(0 1.2 1.5n 0.1n 0.1n 2n 5n)
xstage1 drive stage1 rail 0 stage
xstage2 stage1 stage2 rail 0 stage
xload stage2 rail 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* terminals of the stressed device: 1.0 V and -0.8 V from 2.1 to 3 ns, the rest at 0.1 V
vstress_high stress_high 0 pwl(0 0 2n 0 2.1n 1.0 3n 1.0 3.1n 0)
vstress_low stress_low 0 pwl(0 0 2n 0 2.1n -0.8 3n -0.8 3.1n 0)
vstress_mid stress_mid 0 0.1
