* Array content at start

* Every cell holds the inverse of the checkerboard, so that the first pass flips every cell.
* A cell left at its metastable point stalls gear integration near 0.56 ns.
.ic v(xdut.xcell0_0.qb)=0 v(xdut.xcell0_1.q)=0 v(xdut.xcell0_2.qb)=0 v(xdut.xcell0_3.q)=0 v(xdut.xcell0_4.qb)=0 v(xdut.xcell0_5.q)=0 v(xdut.xcell0_6.qb)=0 v(xdut.xcell0_7.q)=0
+ v(xdut.xcell0_8.qb)=0 v(xdut.xcell0_9.q)=0 v(xdut.xcell0_10.qb)=0 v(xdut.xcell0_11.q)=0 v(xdut.xcell0_12.qb)=0 v(xdut.xcell0_13.q)=0 v(xdut.xcell0_14.qb)=0 v(xdut.xcell0_15.q)=0
.ic v(xdut.xcell1_0.q)=0 v(xdut.xcell1_1.qb)=0 v(xdut.xcell1_2.q)=0 v(xdut.xcell1_3.qb)=0 v(xdut.xcell1_4.q)=0 v(xdut.xcell1_5.qb)=0 v(xdut.xcell1_6.q)=0 v(xdut.xcell1_7.qb)=0
+ v(xdut.xcell1_8.q)=0 v(xdut.xcell1_9.qb)=0 v(xdut.xcell1_10.q)=0 v(xdut.xcell1_11.qb)=0 v(xdut.xcell1_12.q)=0 v(xdut.xcell1_13.qb)=0 v(xdut.xcell1_14.q)=0 v(xdut.xcell1_15.qb)=0
.ic v(xdut.xcell2_0.qb)=0 v(xdut.xcell2_1.q)=0 v(xdut.xcell2_2.qb)=0 v(xdut.xcell2_3.q)=0 v(xdut.xcell2_4.qb)=0 v(xdut.xcell2_5.q)=0 v(xdut.xcell2_6.qb)=0 v(xdut.xcell2_7.q)=0
+ v(xdut.xcell2_8.qb)=0 v(xdut.xcell2_9.q)=0 v(xdut.xcell2_10.qb)=0 v(xdut.xcell2_11.q)=0 v(xdut.xcell2_12.qb)=0 v(xdut.xcell2_13.q)=0 v(xdut.xcell2_14.qb)=0 v(xdut.xcell2_15.q)=0
.ic v(xdut.xcell3_0.q)=0 v(xdut.xcell3_1.qb)=0 v(xdut.xcell3_2.q)=0 v(xdut.xcell3_3.qb)=0 v(xdut.xcell3_4.q)=0 v(xdut.xcell3_5.qb)=0 v(xdut.xcell3_6.q)=0 v(xdut.xcell3_7.qb)=0
+ v(xdut.xcell3_8.q)=0 v(xdut.xcell3_9.qb)=0 v(xdut.xcell3_10.q)=0 v(xdut.xcell3_11.qb)=0 v(xdut.xcell3_12.q)=0 v(xdut.xcell3_13.qb)=0 v(xdut.xcell3_14.q)=0 v(xdut.xcell3_15.qb)=0
.ic v(xdut.xcell4_0.qb)=0 v(xdut.xcell4_1.q)=0 v(xdut.xcell4_2.qb)=0 v(xdut.xcell4_3.q)=0 v(xdut.xcell4_4.qb)=0 v(xdut.xcell4_5.q)=0 v(xdut.xcell4_6.qb)=0 v(xdut.xcell4_7.q)=0
+ v(xdut.xcell4_8.qb)=0 v(xdut.xcell4_9.q)=0 v(xdut.xcell4_10.qb)=0 v(xdut.xcell4_11.q)=0 v(xdut.xcell4_12.qb)=0 v(xdut.xcell4_13.q)=0 v(xdut.xcell4_14.qb)=0 v(xdut.xcell4_15.q)=0
.ic v(xdut.xcell5_0.q)=0 v(xdut.xcell5_1.qb)=0 v(xdut.xcell5_2.q)=0 v(xdut.xcell5_3.qb)=0 v(xdut.xcell5_4.q)=0 v(xdut.xcell5_5.qb)=0 v(xdut.xcell5_6.q)=0 v(xdut.xcell5_7.qb)=0
+ v(xdut.xcell5_8.q)=0 v(xdut.xcell5_9.qb)=0 v(xdut.xcell5_10.q)=0 v(xdut.xcell5_11.qb)=0 v(xdut.xcell5_12.q)=0 v(xdut.xcell5_13.qb)=0 v(xdut.xcell5_14.q)=0 v(xdut.xcell5_15.qb)=0
.ic v(xdut.xcell6_0.qb)=0 v(xdut.xcell6_1.q)=0 v(xdut.xcell6_2.qb)=0 v(xdut.xcell6_3.q)=0 v(xdut.xcell6_4.qb)=0 v(xdut.xcell6_5.q)=0 v(xdut.xcell6_6.qb)=0 v(xdut.xcell6_7.q)=0
+ v(xdut.xcell6_8.qb)=0 v(xdut.xcell6_9.q)=0 v(xdut.xcell6_10.qb)=0 v(xdut.xcell6_11.q)=0 v(xdut.xcell6_12.qb)=0 v(xdut.xcell6_13.q)=0 v(xdut.xcell6_14.qb)=0 v(xdut.xcell6_15.q)=0
.ic v(xdut.xcell7_0.q)=0 v(xdut.xcell7_1.qb)=0 v(xdut.xcell7_2.q)=0 v(xdut.xcell7_3.qb)=0 v(xdut.xcell7_4.q)=0 v(xdut.xcell7_5.qb)=0 v(xdut.xcell7_6.q)=0 v(xdut.xcell7_7.qb)=0
+ v(xdut.xcell7_8.q)=0 v(xdut.xcell7_9.qb)=0 v(xdut.xcell7_10.q)=0 v(xdut.xcell7_11.qb)=0 v(xdut.xcell7_12.q)=0 v(xdut.xcell7_13.qb)=0 v(xdut.xcell7_14.q)=0 v(xdut.xcell7_15.qb)=0
.ic v(xdut.xcell8_0.qb)=0 v(xdut.xcell8_1.q)=0 v(xdut.xcell8_2.qb)=0 v(xdut.xcell8_3.q)=0 v(xdut.xcell8_4.qb)=0 v(xdut.xcell8_5.q)=0 v(xdut.xcell8_6.qb)=0 v(xdut.xcell8_7.q)=0
+ v(xdut.xcell8_8.qb)=0 v(xdut.xcell8_9.q)=0 v(xdut.xcell8_10.qb)=0 v(xdut.xcell8_11.q)=0 v(xdut.xcell8_12.qb)=0 v(xdut.xcell8_13.q)=0 v(xdut.xcell8_14.qb)=0 v(xdut.xcell8_15.q)=0
.ic v(xdut.xcell9_0.q)=0 v(xdut.xcell9_1.qb)=0 v(xdut.xcell9_2.q)=0 v(xdut.xcell9_3.qb)=0 v(xdut.xcell9_4.q)=0 v(xdut.xcell9_5.qb)=0 v(xdut.xcell9_6.q)=0 v(xdut.xcell9_7.qb)=0
+ v(xdut.xcell9_8.q)=0 v(xdut.xcell9_9.qb)=0 v(xdut.xcell9_10.q)=0 v(xdut.xcell9_11.qb)=0 v(xdut.xcell9_12.q)=0 v(xdut.xcell9_13.qb)=0 v(xdut.xcell9_14.q)=0 v(xdut.xcell9_15.qb)=0
.ic v(xdut.xcell10_0.qb)=0 v(xdut.xcell10_1.q)=0 v(xdut.xcell10_2.qb)=0 v(xdut.xcell10_3.q)=0 v(xdut.xcell10_4.qb)=0 v(xdut.xcell10_5.q)=0 v(xdut.xcell10_6.qb)=0 v(xdut.xcell10_7.q)=0
+ v(xdut.xcell10_8.qb)=0 v(xdut.xcell10_9.q)=0 v(xdut.xcell10_10.qb)=0 v(xdut.xcell10_11.q)=0 v(xdut.xcell10_12.qb)=0 v(xdut.xcell10_13.q)=0 v(xdut.xcell10_14.qb)=0 v(xdut.xcell10_15.q)=0
.ic v(xdut.xcell11_0.q)=0 v(xdut.xcell11_1.qb)=0 v(xdut.xcell11_2.q)=0 v(xdut.xcell11_3.qb)=0 v(xdut.xcell11_4.q)=0 v(xdut.xcell11_5.qb)=0 v(xdut.xcell11_6.q)=0 v(xdut.xcell11_7.qb)=0
+ v(xdut.xcell11_8.q)=0 v(xdut.xcell11_9.qb)=0 v(xdut.xcell11_10.q)=0 v(xdut.xcell11_11.qb)=0 v(xdut.xcell11_12.q)=0 v(xdut.xcell11_13.qb)=0 v(xdut.xcell11_14.q)=0 v(xdut.xcell11_15.qb)=0
.ic v(xdut.xcell12_0.qb)=0 v(xdut.xcell12_1.q)=0 v(xdut.xcell12_2.qb)=0 v(xdut.xcell12_3.q)=0 v(xdut.xcell12_4.qb)=0 v(xdut.xcell12_5.q)=0 v(xdut.xcell12_6.qb)=0 v(xdut.xcell12_7.q)=0
+ v(xdut.xcell12_8.qb)=0 v(xdut.xcell12_9.q)=0 v(xdut.xcell12_10.qb)=0 v(xdut.xcell12_11.q)=0 v(xdut.xcell12_12.qb)=0 v(xdut.xcell12_13.q)=0 v(xdut.xcell12_14.qb)=0 v(xdut.xcell12_15.q)=0
.ic v(xdut.xcell13_0.q)=0 v(xdut.xcell13_1.qb)=0 v(xdut.xcell13_2.q)=0 v(xdut.xcell13_3.qb)=0 v(xdut.xcell13_4.q)=0 v(xdut.xcell13_5.qb)=0 v(xdut.xcell13_6.q)=0 v(xdut.xcell13_7.qb)=0
+ v(xdut.xcell13_8.q)=0 v(xdut.xcell13_9.qb)=0 v(xdut.xcell13_10.q)=0 v(xdut.xcell13_11.qb)=0 v(xdut.xcell13_12.q)=0 v(xdut.xcell13_13.qb)=0 v(xdut.xcell13_14.q)=0 v(xdut.xcell13_15.qb)=0
.ic v(xdut.xcell14_0.qb)=0 v(xdut.xcell14_1.q)=0 v(xdut.xcell14_2.qb)=0 v(xdut.xcell14_3.q)=0 v(xdut.xcell14_4.qb)=0 v(xdut.xcell14_5.q)=0 v(xdut.xcell14_6.qb)=0 v(xdut.xcell14_7.q)=0
+ v(xdut.xcell14_8.qb)=0 v(xdut.xcell14_9.q)=0 v(xdut.xcell14_10.qb)=0 v(xdut.xcell14_11.q)=0 v(xdut.xcell14_12.qb)=0 v(xdut.xcell14_13.q)=0 v(xdut.xcell14_14.qb)=0 v(xdut.xcell14_15.q)=0
.ic v(xdut.xcell15_0.q)=0 v(xdut.xcell15_1.qb)=0 v(xdut.xcell15_2.q)=0 v(xdut.xcell15_3.qb)=0 v(xdut.xcell15_4.q)=0 v(xdut.xcell15_5.qb)=0 v(xdut.xcell15_6.q)=0 v(xdut.xcell15_7.qb)=0
+ v(xdut.xcell15_8.q)=0 v(xdut.xcell15_9.qb)=0 v(xdut.xcell15_10.q)=0 v(xdut.xcell15_11.qb)=0 v(xdut.xcell15_12.q)=0 v(xdut.xcell15_13.qb)=0 v(xdut.xcell15_14.q)=0 v(xdut.xcell15_15.qb)=0

