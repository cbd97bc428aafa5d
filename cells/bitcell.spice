* 6T bitcell

.subckt bitcell bl blb wl vdd vss
* pull-down pair
xpd_q  q  qb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.07325p ps=0.78u pd=0.81u $ holds the read SNM near 175 mV at mean - 3 sigma at fs, 1.08 V, 125 C
xpd_qb qb q  vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.076p ad=0.07325p ps=0.78u pd=0.81u

* pass gates
xpg_q  bl  wl q  vss sg13_lv_nmos w=0.15u l=0.20u as=0.07325p ad=0.1005p ps=0.81u pd=1.34u $ 0.20 um keeps 300 mV of nominal headroom at sf, 1.32 V, 125 C, where 0.25 um left the far cell unwritten
xpg_qb blb wl qb vss sg13_lv_nmos w=0.15u l=0.20u as=0.07325p ad=0.1005p ps=0.81u pd=1.34u

* pull-up pair
xpu_q  q  qb vdd vdd sg13_lv_pmos w=0.37u l=0.13u as=0.0703p ad=0.1258p ps=0.75u pd=1.42u $ narrowest that the tile's contact row allows, writes the far cell at high supply and hot
xpu_qb qb q  vdd vdd sg13_lv_pmos w=0.37u l=0.13u as=0.0703p ad=0.1258p ps=0.75u pd=1.42u
.ends bitcell
