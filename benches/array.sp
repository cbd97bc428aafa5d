Bitline capacitance of the far column

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* charge bl15 from 0 to vdd through 5 kohm with a 100 ps edge
vcharge charge 0 pwl(0 0 0.2n 0 0.3n {vdd})
rcharge charge bl15 5k

* hold the other bitlines at the precharge level
vpre pre 0 {vdd}
rbl0  bl0  pre 1k
rbl1  bl1  pre 1k
rbl2  bl2  pre 1k
rbl3  bl3  pre 1k
rbl4  bl4  pre 1k
rbl5  bl5  pre 1k
rbl6  bl6  pre 1k
rbl7  bl7  pre 1k
rbl8  bl8  pre 1k
rbl9  bl9  pre 1k
rbl10 bl10 pre 1k
rbl11 bl11 pre 1k
rbl12 bl12 pre 1k
rbl13 bl13 pre 1k
rbl14 bl14 pre 1k
rblb0  blb0  pre 1k
rblb1  blb1  pre 1k
rblb2  blb2  pre 1k
rblb3  blb3  pre 1k
rblb4  blb4  pre 1k
rblb5  blb5  pre 1k
rblb6  blb6  pre 1k
rblb7  blb7  pre 1k
rblb8  blb8  pre 1k
rblb9  blb9  pre 1k
rblb10 blb10 pre 1k
rblb11 blb11 pre 1k
rblb12 blb12 pre 1k
rblb13 blb13 pre 1k
rblb14 blb14 pre 1k
rblb15 blb15 pre 1k

* hold every wordline low through 2 kohm
vwl_off wl_off 0 0
rwl0  wl0  wl_off 2k
rwl1  wl1  wl_off 2k
rwl2  wl2  wl_off 2k
rwl3  wl3  wl_off 2k
rwl4  wl4  wl_off 2k
rwl5  wl5  wl_off 2k
rwl6  wl6  wl_off 2k
rwl7  wl7  wl_off 2k
rwl8  wl8  wl_off 2k
rwl9  wl9  wl_off 2k
rwl10 wl10 wl_off 2k
rwl11 wl11 wl_off 2k
rwl12 wl12 wl_off 2k
rwl13 wl13 wl_off 2k
rwl14 wl14 wl_off 2k
rwl15 wl15 wl_off 2k

* array
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss gaiter_array

* stored data, a checkerboard
* Every cell is set, because a symmetric cell sits at its metastable point in the operating
* point and would draw crowbar current through the whole run.
.ic v(xarray.xcell0_0.q)=0 v(xarray.xcell0_0.qb)={vdd}
.ic v(xarray.xcell0_1.q)={vdd} v(xarray.xcell0_1.qb)=0
.ic v(xarray.xcell0_2.q)=0 v(xarray.xcell0_2.qb)={vdd}
.ic v(xarray.xcell0_3.q)={vdd} v(xarray.xcell0_3.qb)=0
.ic v(xarray.xcell0_4.q)=0 v(xarray.xcell0_4.qb)={vdd}
.ic v(xarray.xcell0_5.q)={vdd} v(xarray.xcell0_5.qb)=0
.ic v(xarray.xcell0_6.q)=0 v(xarray.xcell0_6.qb)={vdd}
.ic v(xarray.xcell0_7.q)={vdd} v(xarray.xcell0_7.qb)=0
.ic v(xarray.xcell0_8.q)=0 v(xarray.xcell0_8.qb)={vdd}
.ic v(xarray.xcell0_9.q)={vdd} v(xarray.xcell0_9.qb)=0
.ic v(xarray.xcell0_10.q)=0 v(xarray.xcell0_10.qb)={vdd}
.ic v(xarray.xcell0_11.q)={vdd} v(xarray.xcell0_11.qb)=0
.ic v(xarray.xcell0_12.q)=0 v(xarray.xcell0_12.qb)={vdd}
.ic v(xarray.xcell0_13.q)={vdd} v(xarray.xcell0_13.qb)=0
.ic v(xarray.xcell0_14.q)=0 v(xarray.xcell0_14.qb)={vdd}
.ic v(xarray.xcell0_15.q)={vdd} v(xarray.xcell0_15.qb)=0
.ic v(xarray.xcell1_0.q)={vdd} v(xarray.xcell1_0.qb)=0
.ic v(xarray.xcell1_1.q)=0 v(xarray.xcell1_1.qb)={vdd}
.ic v(xarray.xcell1_2.q)={vdd} v(xarray.xcell1_2.qb)=0
.ic v(xarray.xcell1_3.q)=0 v(xarray.xcell1_3.qb)={vdd}
.ic v(xarray.xcell1_4.q)={vdd} v(xarray.xcell1_4.qb)=0
.ic v(xarray.xcell1_5.q)=0 v(xarray.xcell1_5.qb)={vdd}
.ic v(xarray.xcell1_6.q)={vdd} v(xarray.xcell1_6.qb)=0
.ic v(xarray.xcell1_7.q)=0 v(xarray.xcell1_7.qb)={vdd}
.ic v(xarray.xcell1_8.q)={vdd} v(xarray.xcell1_8.qb)=0
.ic v(xarray.xcell1_9.q)=0 v(xarray.xcell1_9.qb)={vdd}
.ic v(xarray.xcell1_10.q)={vdd} v(xarray.xcell1_10.qb)=0
.ic v(xarray.xcell1_11.q)=0 v(xarray.xcell1_11.qb)={vdd}
.ic v(xarray.xcell1_12.q)={vdd} v(xarray.xcell1_12.qb)=0
.ic v(xarray.xcell1_13.q)=0 v(xarray.xcell1_13.qb)={vdd}
.ic v(xarray.xcell1_14.q)={vdd} v(xarray.xcell1_14.qb)=0
.ic v(xarray.xcell1_15.q)=0 v(xarray.xcell1_15.qb)={vdd}
.ic v(xarray.xcell2_0.q)=0 v(xarray.xcell2_0.qb)={vdd}
.ic v(xarray.xcell2_1.q)={vdd} v(xarray.xcell2_1.qb)=0
.ic v(xarray.xcell2_2.q)=0 v(xarray.xcell2_2.qb)={vdd}
.ic v(xarray.xcell2_3.q)={vdd} v(xarray.xcell2_3.qb)=0
.ic v(xarray.xcell2_4.q)=0 v(xarray.xcell2_4.qb)={vdd}
.ic v(xarray.xcell2_5.q)={vdd} v(xarray.xcell2_5.qb)=0
.ic v(xarray.xcell2_6.q)=0 v(xarray.xcell2_6.qb)={vdd}
.ic v(xarray.xcell2_7.q)={vdd} v(xarray.xcell2_7.qb)=0
.ic v(xarray.xcell2_8.q)=0 v(xarray.xcell2_8.qb)={vdd}
.ic v(xarray.xcell2_9.q)={vdd} v(xarray.xcell2_9.qb)=0
.ic v(xarray.xcell2_10.q)=0 v(xarray.xcell2_10.qb)={vdd}
.ic v(xarray.xcell2_11.q)={vdd} v(xarray.xcell2_11.qb)=0
.ic v(xarray.xcell2_12.q)=0 v(xarray.xcell2_12.qb)={vdd}
.ic v(xarray.xcell2_13.q)={vdd} v(xarray.xcell2_13.qb)=0
.ic v(xarray.xcell2_14.q)=0 v(xarray.xcell2_14.qb)={vdd}
.ic v(xarray.xcell2_15.q)={vdd} v(xarray.xcell2_15.qb)=0
.ic v(xarray.xcell3_0.q)={vdd} v(xarray.xcell3_0.qb)=0
.ic v(xarray.xcell3_1.q)=0 v(xarray.xcell3_1.qb)={vdd}
.ic v(xarray.xcell3_2.q)={vdd} v(xarray.xcell3_2.qb)=0
.ic v(xarray.xcell3_3.q)=0 v(xarray.xcell3_3.qb)={vdd}
.ic v(xarray.xcell3_4.q)={vdd} v(xarray.xcell3_4.qb)=0
.ic v(xarray.xcell3_5.q)=0 v(xarray.xcell3_5.qb)={vdd}
.ic v(xarray.xcell3_6.q)={vdd} v(xarray.xcell3_6.qb)=0
.ic v(xarray.xcell3_7.q)=0 v(xarray.xcell3_7.qb)={vdd}
.ic v(xarray.xcell3_8.q)={vdd} v(xarray.xcell3_8.qb)=0
.ic v(xarray.xcell3_9.q)=0 v(xarray.xcell3_9.qb)={vdd}
.ic v(xarray.xcell3_10.q)={vdd} v(xarray.xcell3_10.qb)=0
.ic v(xarray.xcell3_11.q)=0 v(xarray.xcell3_11.qb)={vdd}
.ic v(xarray.xcell3_12.q)={vdd} v(xarray.xcell3_12.qb)=0
.ic v(xarray.xcell3_13.q)=0 v(xarray.xcell3_13.qb)={vdd}
.ic v(xarray.xcell3_14.q)={vdd} v(xarray.xcell3_14.qb)=0
.ic v(xarray.xcell3_15.q)=0 v(xarray.xcell3_15.qb)={vdd}
.ic v(xarray.xcell4_0.q)=0 v(xarray.xcell4_0.qb)={vdd}
.ic v(xarray.xcell4_1.q)={vdd} v(xarray.xcell4_1.qb)=0
.ic v(xarray.xcell4_2.q)=0 v(xarray.xcell4_2.qb)={vdd}
.ic v(xarray.xcell4_3.q)={vdd} v(xarray.xcell4_3.qb)=0
.ic v(xarray.xcell4_4.q)=0 v(xarray.xcell4_4.qb)={vdd}
.ic v(xarray.xcell4_5.q)={vdd} v(xarray.xcell4_5.qb)=0
.ic v(xarray.xcell4_6.q)=0 v(xarray.xcell4_6.qb)={vdd}
.ic v(xarray.xcell4_7.q)={vdd} v(xarray.xcell4_7.qb)=0
.ic v(xarray.xcell4_8.q)=0 v(xarray.xcell4_8.qb)={vdd}
.ic v(xarray.xcell4_9.q)={vdd} v(xarray.xcell4_9.qb)=0
.ic v(xarray.xcell4_10.q)=0 v(xarray.xcell4_10.qb)={vdd}
.ic v(xarray.xcell4_11.q)={vdd} v(xarray.xcell4_11.qb)=0
.ic v(xarray.xcell4_12.q)=0 v(xarray.xcell4_12.qb)={vdd}
.ic v(xarray.xcell4_13.q)={vdd} v(xarray.xcell4_13.qb)=0
.ic v(xarray.xcell4_14.q)=0 v(xarray.xcell4_14.qb)={vdd}
.ic v(xarray.xcell4_15.q)={vdd} v(xarray.xcell4_15.qb)=0
.ic v(xarray.xcell5_0.q)={vdd} v(xarray.xcell5_0.qb)=0
.ic v(xarray.xcell5_1.q)=0 v(xarray.xcell5_1.qb)={vdd}
.ic v(xarray.xcell5_2.q)={vdd} v(xarray.xcell5_2.qb)=0
.ic v(xarray.xcell5_3.q)=0 v(xarray.xcell5_3.qb)={vdd}
.ic v(xarray.xcell5_4.q)={vdd} v(xarray.xcell5_4.qb)=0
.ic v(xarray.xcell5_5.q)=0 v(xarray.xcell5_5.qb)={vdd}
.ic v(xarray.xcell5_6.q)={vdd} v(xarray.xcell5_6.qb)=0
.ic v(xarray.xcell5_7.q)=0 v(xarray.xcell5_7.qb)={vdd}
.ic v(xarray.xcell5_8.q)={vdd} v(xarray.xcell5_8.qb)=0
.ic v(xarray.xcell5_9.q)=0 v(xarray.xcell5_9.qb)={vdd}
.ic v(xarray.xcell5_10.q)={vdd} v(xarray.xcell5_10.qb)=0
.ic v(xarray.xcell5_11.q)=0 v(xarray.xcell5_11.qb)={vdd}
.ic v(xarray.xcell5_12.q)={vdd} v(xarray.xcell5_12.qb)=0
.ic v(xarray.xcell5_13.q)=0 v(xarray.xcell5_13.qb)={vdd}
.ic v(xarray.xcell5_14.q)={vdd} v(xarray.xcell5_14.qb)=0
.ic v(xarray.xcell5_15.q)=0 v(xarray.xcell5_15.qb)={vdd}
.ic v(xarray.xcell6_0.q)=0 v(xarray.xcell6_0.qb)={vdd}
.ic v(xarray.xcell6_1.q)={vdd} v(xarray.xcell6_1.qb)=0
.ic v(xarray.xcell6_2.q)=0 v(xarray.xcell6_2.qb)={vdd}
.ic v(xarray.xcell6_3.q)={vdd} v(xarray.xcell6_3.qb)=0
.ic v(xarray.xcell6_4.q)=0 v(xarray.xcell6_4.qb)={vdd}
.ic v(xarray.xcell6_5.q)={vdd} v(xarray.xcell6_5.qb)=0
.ic v(xarray.xcell6_6.q)=0 v(xarray.xcell6_6.qb)={vdd}
.ic v(xarray.xcell6_7.q)={vdd} v(xarray.xcell6_7.qb)=0
.ic v(xarray.xcell6_8.q)=0 v(xarray.xcell6_8.qb)={vdd}
.ic v(xarray.xcell6_9.q)={vdd} v(xarray.xcell6_9.qb)=0
.ic v(xarray.xcell6_10.q)=0 v(xarray.xcell6_10.qb)={vdd}
.ic v(xarray.xcell6_11.q)={vdd} v(xarray.xcell6_11.qb)=0
.ic v(xarray.xcell6_12.q)=0 v(xarray.xcell6_12.qb)={vdd}
.ic v(xarray.xcell6_13.q)={vdd} v(xarray.xcell6_13.qb)=0
.ic v(xarray.xcell6_14.q)=0 v(xarray.xcell6_14.qb)={vdd}
.ic v(xarray.xcell6_15.q)={vdd} v(xarray.xcell6_15.qb)=0
.ic v(xarray.xcell7_0.q)={vdd} v(xarray.xcell7_0.qb)=0
.ic v(xarray.xcell7_1.q)=0 v(xarray.xcell7_1.qb)={vdd}
.ic v(xarray.xcell7_2.q)={vdd} v(xarray.xcell7_2.qb)=0
.ic v(xarray.xcell7_3.q)=0 v(xarray.xcell7_3.qb)={vdd}
.ic v(xarray.xcell7_4.q)={vdd} v(xarray.xcell7_4.qb)=0
.ic v(xarray.xcell7_5.q)=0 v(xarray.xcell7_5.qb)={vdd}
.ic v(xarray.xcell7_6.q)={vdd} v(xarray.xcell7_6.qb)=0
.ic v(xarray.xcell7_7.q)=0 v(xarray.xcell7_7.qb)={vdd}
.ic v(xarray.xcell7_8.q)={vdd} v(xarray.xcell7_8.qb)=0
.ic v(xarray.xcell7_9.q)=0 v(xarray.xcell7_9.qb)={vdd}
.ic v(xarray.xcell7_10.q)={vdd} v(xarray.xcell7_10.qb)=0
.ic v(xarray.xcell7_11.q)=0 v(xarray.xcell7_11.qb)={vdd}
.ic v(xarray.xcell7_12.q)={vdd} v(xarray.xcell7_12.qb)=0
.ic v(xarray.xcell7_13.q)=0 v(xarray.xcell7_13.qb)={vdd}
.ic v(xarray.xcell7_14.q)={vdd} v(xarray.xcell7_14.qb)=0
.ic v(xarray.xcell7_15.q)=0 v(xarray.xcell7_15.qb)={vdd}
.ic v(xarray.xcell8_0.q)=0 v(xarray.xcell8_0.qb)={vdd}
.ic v(xarray.xcell8_1.q)={vdd} v(xarray.xcell8_1.qb)=0
.ic v(xarray.xcell8_2.q)=0 v(xarray.xcell8_2.qb)={vdd}
.ic v(xarray.xcell8_3.q)={vdd} v(xarray.xcell8_3.qb)=0
.ic v(xarray.xcell8_4.q)=0 v(xarray.xcell8_4.qb)={vdd}
.ic v(xarray.xcell8_5.q)={vdd} v(xarray.xcell8_5.qb)=0
.ic v(xarray.xcell8_6.q)=0 v(xarray.xcell8_6.qb)={vdd}
.ic v(xarray.xcell8_7.q)={vdd} v(xarray.xcell8_7.qb)=0
.ic v(xarray.xcell8_8.q)=0 v(xarray.xcell8_8.qb)={vdd}
.ic v(xarray.xcell8_9.q)={vdd} v(xarray.xcell8_9.qb)=0
.ic v(xarray.xcell8_10.q)=0 v(xarray.xcell8_10.qb)={vdd}
.ic v(xarray.xcell8_11.q)={vdd} v(xarray.xcell8_11.qb)=0
.ic v(xarray.xcell8_12.q)=0 v(xarray.xcell8_12.qb)={vdd}
.ic v(xarray.xcell8_13.q)={vdd} v(xarray.xcell8_13.qb)=0
.ic v(xarray.xcell8_14.q)=0 v(xarray.xcell8_14.qb)={vdd}
.ic v(xarray.xcell8_15.q)={vdd} v(xarray.xcell8_15.qb)=0
.ic v(xarray.xcell9_0.q)={vdd} v(xarray.xcell9_0.qb)=0
.ic v(xarray.xcell9_1.q)=0 v(xarray.xcell9_1.qb)={vdd}
.ic v(xarray.xcell9_2.q)={vdd} v(xarray.xcell9_2.qb)=0
.ic v(xarray.xcell9_3.q)=0 v(xarray.xcell9_3.qb)={vdd}
.ic v(xarray.xcell9_4.q)={vdd} v(xarray.xcell9_4.qb)=0
.ic v(xarray.xcell9_5.q)=0 v(xarray.xcell9_5.qb)={vdd}
.ic v(xarray.xcell9_6.q)={vdd} v(xarray.xcell9_6.qb)=0
.ic v(xarray.xcell9_7.q)=0 v(xarray.xcell9_7.qb)={vdd}
.ic v(xarray.xcell9_8.q)={vdd} v(xarray.xcell9_8.qb)=0
.ic v(xarray.xcell9_9.q)=0 v(xarray.xcell9_9.qb)={vdd}
.ic v(xarray.xcell9_10.q)={vdd} v(xarray.xcell9_10.qb)=0
.ic v(xarray.xcell9_11.q)=0 v(xarray.xcell9_11.qb)={vdd}
.ic v(xarray.xcell9_12.q)={vdd} v(xarray.xcell9_12.qb)=0
.ic v(xarray.xcell9_13.q)=0 v(xarray.xcell9_13.qb)={vdd}
.ic v(xarray.xcell9_14.q)={vdd} v(xarray.xcell9_14.qb)=0
.ic v(xarray.xcell9_15.q)=0 v(xarray.xcell9_15.qb)={vdd}
.ic v(xarray.xcell10_0.q)=0 v(xarray.xcell10_0.qb)={vdd}
.ic v(xarray.xcell10_1.q)={vdd} v(xarray.xcell10_1.qb)=0
.ic v(xarray.xcell10_2.q)=0 v(xarray.xcell10_2.qb)={vdd}
.ic v(xarray.xcell10_3.q)={vdd} v(xarray.xcell10_3.qb)=0
.ic v(xarray.xcell10_4.q)=0 v(xarray.xcell10_4.qb)={vdd}
.ic v(xarray.xcell10_5.q)={vdd} v(xarray.xcell10_5.qb)=0
.ic v(xarray.xcell10_6.q)=0 v(xarray.xcell10_6.qb)={vdd}
.ic v(xarray.xcell10_7.q)={vdd} v(xarray.xcell10_7.qb)=0
.ic v(xarray.xcell10_8.q)=0 v(xarray.xcell10_8.qb)={vdd}
.ic v(xarray.xcell10_9.q)={vdd} v(xarray.xcell10_9.qb)=0
.ic v(xarray.xcell10_10.q)=0 v(xarray.xcell10_10.qb)={vdd}
.ic v(xarray.xcell10_11.q)={vdd} v(xarray.xcell10_11.qb)=0
.ic v(xarray.xcell10_12.q)=0 v(xarray.xcell10_12.qb)={vdd}
.ic v(xarray.xcell10_13.q)={vdd} v(xarray.xcell10_13.qb)=0
.ic v(xarray.xcell10_14.q)=0 v(xarray.xcell10_14.qb)={vdd}
.ic v(xarray.xcell10_15.q)={vdd} v(xarray.xcell10_15.qb)=0
.ic v(xarray.xcell11_0.q)={vdd} v(xarray.xcell11_0.qb)=0
.ic v(xarray.xcell11_1.q)=0 v(xarray.xcell11_1.qb)={vdd}
.ic v(xarray.xcell11_2.q)={vdd} v(xarray.xcell11_2.qb)=0
.ic v(xarray.xcell11_3.q)=0 v(xarray.xcell11_3.qb)={vdd}
.ic v(xarray.xcell11_4.q)={vdd} v(xarray.xcell11_4.qb)=0
.ic v(xarray.xcell11_5.q)=0 v(xarray.xcell11_5.qb)={vdd}
.ic v(xarray.xcell11_6.q)={vdd} v(xarray.xcell11_6.qb)=0
.ic v(xarray.xcell11_7.q)=0 v(xarray.xcell11_7.qb)={vdd}
.ic v(xarray.xcell11_8.q)={vdd} v(xarray.xcell11_8.qb)=0
.ic v(xarray.xcell11_9.q)=0 v(xarray.xcell11_9.qb)={vdd}
.ic v(xarray.xcell11_10.q)={vdd} v(xarray.xcell11_10.qb)=0
.ic v(xarray.xcell11_11.q)=0 v(xarray.xcell11_11.qb)={vdd}
.ic v(xarray.xcell11_12.q)={vdd} v(xarray.xcell11_12.qb)=0
.ic v(xarray.xcell11_13.q)=0 v(xarray.xcell11_13.qb)={vdd}
.ic v(xarray.xcell11_14.q)={vdd} v(xarray.xcell11_14.qb)=0
.ic v(xarray.xcell11_15.q)=0 v(xarray.xcell11_15.qb)={vdd}
.ic v(xarray.xcell12_0.q)=0 v(xarray.xcell12_0.qb)={vdd}
.ic v(xarray.xcell12_1.q)={vdd} v(xarray.xcell12_1.qb)=0
.ic v(xarray.xcell12_2.q)=0 v(xarray.xcell12_2.qb)={vdd}
.ic v(xarray.xcell12_3.q)={vdd} v(xarray.xcell12_3.qb)=0
.ic v(xarray.xcell12_4.q)=0 v(xarray.xcell12_4.qb)={vdd}
.ic v(xarray.xcell12_5.q)={vdd} v(xarray.xcell12_5.qb)=0
.ic v(xarray.xcell12_6.q)=0 v(xarray.xcell12_6.qb)={vdd}
.ic v(xarray.xcell12_7.q)={vdd} v(xarray.xcell12_7.qb)=0
.ic v(xarray.xcell12_8.q)=0 v(xarray.xcell12_8.qb)={vdd}
.ic v(xarray.xcell12_9.q)={vdd} v(xarray.xcell12_9.qb)=0
.ic v(xarray.xcell12_10.q)=0 v(xarray.xcell12_10.qb)={vdd}
.ic v(xarray.xcell12_11.q)={vdd} v(xarray.xcell12_11.qb)=0
.ic v(xarray.xcell12_12.q)=0 v(xarray.xcell12_12.qb)={vdd}
.ic v(xarray.xcell12_13.q)={vdd} v(xarray.xcell12_13.qb)=0
.ic v(xarray.xcell12_14.q)=0 v(xarray.xcell12_14.qb)={vdd}
.ic v(xarray.xcell12_15.q)={vdd} v(xarray.xcell12_15.qb)=0
.ic v(xarray.xcell13_0.q)={vdd} v(xarray.xcell13_0.qb)=0
.ic v(xarray.xcell13_1.q)=0 v(xarray.xcell13_1.qb)={vdd}
.ic v(xarray.xcell13_2.q)={vdd} v(xarray.xcell13_2.qb)=0
.ic v(xarray.xcell13_3.q)=0 v(xarray.xcell13_3.qb)={vdd}
.ic v(xarray.xcell13_4.q)={vdd} v(xarray.xcell13_4.qb)=0
.ic v(xarray.xcell13_5.q)=0 v(xarray.xcell13_5.qb)={vdd}
.ic v(xarray.xcell13_6.q)={vdd} v(xarray.xcell13_6.qb)=0
.ic v(xarray.xcell13_7.q)=0 v(xarray.xcell13_7.qb)={vdd}
.ic v(xarray.xcell13_8.q)={vdd} v(xarray.xcell13_8.qb)=0
.ic v(xarray.xcell13_9.q)=0 v(xarray.xcell13_9.qb)={vdd}
.ic v(xarray.xcell13_10.q)={vdd} v(xarray.xcell13_10.qb)=0
.ic v(xarray.xcell13_11.q)=0 v(xarray.xcell13_11.qb)={vdd}
.ic v(xarray.xcell13_12.q)={vdd} v(xarray.xcell13_12.qb)=0
.ic v(xarray.xcell13_13.q)=0 v(xarray.xcell13_13.qb)={vdd}
.ic v(xarray.xcell13_14.q)={vdd} v(xarray.xcell13_14.qb)=0
.ic v(xarray.xcell13_15.q)=0 v(xarray.xcell13_15.qb)={vdd}
.ic v(xarray.xcell14_0.q)=0 v(xarray.xcell14_0.qb)={vdd}
.ic v(xarray.xcell14_1.q)={vdd} v(xarray.xcell14_1.qb)=0
.ic v(xarray.xcell14_2.q)=0 v(xarray.xcell14_2.qb)={vdd}
.ic v(xarray.xcell14_3.q)={vdd} v(xarray.xcell14_3.qb)=0
.ic v(xarray.xcell14_4.q)=0 v(xarray.xcell14_4.qb)={vdd}
.ic v(xarray.xcell14_5.q)={vdd} v(xarray.xcell14_5.qb)=0
.ic v(xarray.xcell14_6.q)=0 v(xarray.xcell14_6.qb)={vdd}
.ic v(xarray.xcell14_7.q)={vdd} v(xarray.xcell14_7.qb)=0
.ic v(xarray.xcell14_8.q)=0 v(xarray.xcell14_8.qb)={vdd}
.ic v(xarray.xcell14_9.q)={vdd} v(xarray.xcell14_9.qb)=0
.ic v(xarray.xcell14_10.q)=0 v(xarray.xcell14_10.qb)={vdd}
.ic v(xarray.xcell14_11.q)={vdd} v(xarray.xcell14_11.qb)=0
.ic v(xarray.xcell14_12.q)=0 v(xarray.xcell14_12.qb)={vdd}
.ic v(xarray.xcell14_13.q)={vdd} v(xarray.xcell14_13.qb)=0
.ic v(xarray.xcell14_14.q)=0 v(xarray.xcell14_14.qb)={vdd}
.ic v(xarray.xcell14_15.q)={vdd} v(xarray.xcell14_15.qb)=0
.ic v(xarray.xcell15_0.q)={vdd} v(xarray.xcell15_0.qb)=0
.ic v(xarray.xcell15_1.q)=0 v(xarray.xcell15_1.qb)={vdd}
.ic v(xarray.xcell15_2.q)={vdd} v(xarray.xcell15_2.qb)=0
.ic v(xarray.xcell15_3.q)=0 v(xarray.xcell15_3.qb)={vdd}
.ic v(xarray.xcell15_4.q)={vdd} v(xarray.xcell15_4.qb)=0
.ic v(xarray.xcell15_5.q)=0 v(xarray.xcell15_5.qb)={vdd}
.ic v(xarray.xcell15_6.q)={vdd} v(xarray.xcell15_6.qb)=0
.ic v(xarray.xcell15_7.q)=0 v(xarray.xcell15_7.qb)={vdd}
.ic v(xarray.xcell15_8.q)={vdd} v(xarray.xcell15_8.qb)=0
.ic v(xarray.xcell15_9.q)=0 v(xarray.xcell15_9.qb)={vdd}
.ic v(xarray.xcell15_10.q)={vdd} v(xarray.xcell15_10.qb)=0
.ic v(xarray.xcell15_11.q)=0 v(xarray.xcell15_11.qb)={vdd}
.ic v(xarray.xcell15_12.q)={vdd} v(xarray.xcell15_12.qb)=0
.ic v(xarray.xcell15_13.q)=0 v(xarray.xcell15_13.qb)={vdd}
.ic v(xarray.xcell15_14.q)={vdd} v(xarray.xcell15_14.qb)=0
.ic v(xarray.xcell15_15.q)=0 v(xarray.xcell15_15.qb)={vdd}

.tran 5p 1.6n

.control
save v(bl15) i(vcharge)
run

* charge drawn from the source over the step
meas tran charge integ i(vcharge) from=0.15n to=1.5n
meas tran bl_begin find v(bl15) at=0.15n
meas tran bl_final find v(bl15) at=1.5n

* charge leaked by the cells and the junctions once settled
meas tran leak avg i(vcharge) from=1.3n to=1.5n

* Take the settled leakage out from the edge's midpoint on, because hot and fast it
* is near 1% of the charge.
let stored = charge - leak * (1.5e-9 - 0.25e-9)
let settle = (bl_final - bl_begin) / @vdd[dc]
let bl_cap_ff = -1e15 * stored / (bl_final - bl_begin)
echo "bitline swing $&settle of vdd, settled current $&leak A"
print bl_cap_ff
.endc

.end
