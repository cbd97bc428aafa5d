* 6T bitcell

.subckt bitcell bl blb wl vdd vss
* pull-down pair
xpd_q  q  qb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.07325p ps=0.78u pd=0.81u $ 2.7 x the pass gate's drive, holds the read SNM near 200 mV at mean - 3 sigma
xpd_qb qb q  vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.07325p ps=0.78u pd=0.81u

* pass gates
xpg_q  bl  wl q  vss sg13_lv_nmos w=0.15u l=0.25u as=0.07325p ad=0.1005p ps=0.81u pd=1.34u $ long channel buys read SNM, the write margin hardly moves with length
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.25u as=0.07325p ad=0.1005p ps=0.81u pd=1.34u

* pull-up pair
xpu_q  q  qb vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.0893p ad=0.1598p ps=0.85u pd=1.62u $ 0.45 to 0.50 um trades write margin for headroom, see the sizing notes
xpu_qb qb q  vdd vdd sg13_lv_pmos w=0.47u l=0.13u as=0.0893p ad=0.1598p ps=0.85u pd=1.62u
.ends bitcell
