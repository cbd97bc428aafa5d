* Ideal bitcell with known noise margins

.subckt bitcell bl blb wl vdd vss
* inverters as steep tanh steps behind 1 kohm
bq  q_drive  vss v = v(vdd) * 0.5 * (1 - tanh((v(qb) - snm_q_trip) / 0.004))
rq  q_drive  q  1k
bqb qb_drive vss v = v(vdd) * 0.5 * (1 - tanh((v(q) - snm_qb_trip) / 0.004))
rqb qb_drive qb 1k

* pass gates as conductances to the bitlines while the wordline is high
* The conductance keeps a share snm_keep of the inverter swing, so the low level
* in the read condition is (1 - snm_keep) * vdd.
bpg_q  bl  q  i = (v(bl) - v(q)) * (1 / snm_keep - 1) / 1k * v(wl) / v(vdd)
bpg_qb blb qb i = (v(blb) - v(qb)) * (1 / snm_keep - 1) / 1k * v(wl) / v(vdd)
.ends bitcell
