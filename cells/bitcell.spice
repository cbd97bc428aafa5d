* 6T bitcell

.subckt bitcell bl blb wl vdd vss
* pull-down pair
xpd_q  q  qb vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.096p ad=0.058p ps=1.28u pd=0.69u $ 1.8 x the pass gate at equal current per um, mean read SNM 169 mV at fs_hot and 1.08 V
xpd_qb qb q  vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.096p ad=0.058p ps=1.28u pd=0.69u

* pass gates
xpg_q  bl  wl q  vss sg13_lv_nmos w=0.22u l=0.14u as=0.026p ad=0.032p ps=0.46u pd=0.51u $ bitline contact shared with the mirrored neighbour, 0.14 um costs no drive (gmid_nmos_ss_cold)
xpg_qb blb wl qb vss sg13_lv_nmos w=0.22u l=0.14u as=0.026p ad=0.032p ps=0.46u pd=0.51u

* pull-up pair
xpu_q  q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u $ minimum, 105 against 206 uA/um for the NMOS at ss_cold (gmid tables), so the write driver wins
xpu_qb qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
.ends bitcell
