* StrongARM sense amplifier

.subckt sense_amp bl blb sa_en dout vdd vss
* tail and input pair
xtail tail sa_en vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
xin_a xa bl  tail vss sg13_lv_nmos w=1.0u l=0.26u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ long channel for offset, 3 sigma well below the 150 mV split
xin_b xb blb tail vss sg13_lv_nmos w=1.0u l=0.26u as=0.24p ad=0.24p ps=2.48u pd=2.48u

* cross-coupled pair
xna oa ob xa vss sg13_lv_nmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xnb ob oa xb vss sg13_lv_nmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xpa oa ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xpb ob oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u

* reset of outputs and internal nodes
xra oa sa_en vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u
xrb ob sa_en vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.096p ad=0.096p ps=1.28u pd=1.28u
xrxa xa sa_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xrxb xb sa_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* SR latch, set by oa falling when bl is the higher side
xps1 q   oa  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xps2 q   q_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xns1 q   oa  ns  vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xns2 ns  q_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpr1 q_n ob  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpr2 q_n q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr1 q_n ob  nr  vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr2 nr  q   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* output buffer
xpo1 dout_n q      vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xno1 dout_n q      vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpo2 dout   dout_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.288p ad=0.288p ps=2.88u pd=2.88u $ kit inverter and 10 fF of routing
xno2 dout   dout_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
.ends sense_amp
