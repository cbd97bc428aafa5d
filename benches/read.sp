Read access of the far word and bit, and the address path's slack

.param tck_ns=10
.include design.spice
.include phases.spice
.include read_stimulus.spice
.include ../macro/read_slice.spice

* supply
vdd vdd 0 {vdd}

* read slice
xdut clk addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we code0 code1 code2 pre_n wl_en sa_en nbl_en dout15 vdd 0 read_slice

* output load, a kit inverter and 10 fF of routing
xload15 load_y15 dout15 vdd 0 sg13g2_inv_1
cload15 dout15 0 10f

* array content at start
* Every cell is set, because a symmetric cell sits at its metastable point in the operating
* point. Word 0 holds 0x5555 and every other word 0xAAAA, so both first writes flip the far
* bit and the first far read sees all unselected cells in the column pulling its high bitline down.
.ic v(xdut.xcell0_0.qb)=0 v(xdut.xcell0_1.q)=0 v(xdut.xcell0_2.qb)=0 v(xdut.xcell0_3.q)=0 v(xdut.xcell0_4.qb)=0 v(xdut.xcell0_5.q)=0 v(xdut.xcell0_6.qb)=0 v(xdut.xcell0_7.q)=0
+ v(xdut.xcell0_8.qb)=0 v(xdut.xcell0_9.q)=0 v(xdut.xcell0_10.qb)=0 v(xdut.xcell0_11.q)=0 v(xdut.xcell0_12.qb)=0 v(xdut.xcell0_13.q)=0 v(xdut.xcell0_14.qb)=0 v(xdut.xcell0_15.q)=0
.ic v(xdut.xcell15_0.q)=0 v(xdut.xcell15_1.qb)=0 v(xdut.xcell15_2.q)=0 v(xdut.xcell15_3.qb)=0 v(xdut.xcell15_4.q)=0 v(xdut.xcell15_5.qb)=0 v(xdut.xcell15_6.q)=0 v(xdut.xcell15_7.qb)=0
+ v(xdut.xcell15_8.q)=0 v(xdut.xcell15_9.qb)=0 v(xdut.xcell15_10.q)=0 v(xdut.xcell15_11.qb)=0 v(xdut.xcell15_12.q)=0 v(xdut.xcell15_13.qb)=0 v(xdut.xcell15_14.q)=0 v(xdut.xcell15_15.qb)=0
.ic v(xdut.xcell1_15.qb)=0 v(xdut.xcell2_15.qb)=0 v(xdut.xcell3_15.qb)=0 v(xdut.xcell4_15.qb)=0 v(xdut.xcell5_15.qb)=0 v(xdut.xcell6_15.qb)=0 v(xdut.xcell7_15.qb)=0
+ v(xdut.xcell8_15.qb)=0 v(xdut.xcell9_15.qb)=0 v(xdut.xcell10_15.qb)=0 v(xdut.xcell11_15.qb)=0 v(xdut.xcell12_15.qb)=0 v(xdut.xcell13_15.qb)=0 v(xdut.xcell14_15.qb)=0

* solver
* Steps of up to 1 ns between edges move the access by about 10 ps against 20 ps steps, and
* halve the run time.
.option klu reltol=1e-3

.csparam period_ns={tck_ns}
.tran 100p {cycles*tck} 0 1n

.control
* wl_b at the wordline drivers and the predecoded lines give the address path's slack
save v(clk) v(dout15) v(xdut.wl_b) v(xdut.la0) v(xdut.la1) v(xdut.la2) v(xdut.la3)
+ v(xdut.lb0) v(xdut.lb1) v(xdut.lb2) v(xdut.lb3)
run
set wr_singlescale
set wr_vecnames
echo $&period_ns > period.txt
wrdata read.txt v(clk) v(dout15)
wrdata address.txt v(xdut.wl_b) v(xdut.la0) v(xdut.la1) v(xdut.la2) v(xdut.la3)
+ v(xdut.lb0) v(xdut.lb1) v(xdut.lb2) v(xdut.lb3)
.endc
