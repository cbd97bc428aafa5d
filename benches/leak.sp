Standby leakage of the macro

.param tck_ns=10
.param tck={tck_ns*1n}
.param trun=100n
.include design.spice
.include ../macro/gaiter_bitline.spice

* supplies
* The macro has a source of its own, so that the testbench buffers and loads on vdd stay out
* of its current.
vdd vdd 0 {vdd}
vmacro vdd_macro 0 {vdd}

* one read cycle, then clock and phases held low
* Each phase is a single pulse on the usual edges, since its period is longer than the run.
vclk_s clk_s 0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {2*trun})
vpre_s pre_s 0 pulse(0 {vdd} 0.95n 100p 100p 3.7n {2*trun})
vwl_s  wl_s  0 pulse(0 {vdd} 1.15n 100p 100p 2.9n {2*trun})
vnbl_s nbl_s 0 pulse(0 {vdd} 1.75n 100p 100p 2.8n {2*trun})
vsa_s  sa_s  0 pulse(0 {vdd} 2.55n 100p 100p 2.1n {2*trun})
xclk_drv clk    clk_s vdd 0 sg13g2_buf_4
xpre_drv pre_n  pre_s vdd 0 sg13g2_buf_2
xwl_drv  wl_en  wl_s  vdd 0 sg13g2_buf_2
xnbl_drv nbl_en nbl_s vdd 0 sg13g2_buf_2
xsa_drv  sa_en  sa_s  vdd 0 sg13g2_buf_2

* inputs held low through kit buffers
vlow_s low_s 0 0
xwe_drv we low_s vdd 0 sg13g2_buf_1
xaddr0_drv addr0 low_s vdd 0 sg13g2_buf_1
xaddr1_drv addr1 low_s vdd 0 sg13g2_buf_1
xaddr2_drv addr2 low_s vdd 0 sg13g2_buf_1
xaddr3_drv addr3 low_s vdd 0 sg13g2_buf_1
xdin0_drv din0 low_s vdd 0 sg13g2_buf_1
xdin1_drv din1 low_s vdd 0 sg13g2_buf_1
xdin2_drv din2 low_s vdd 0 sg13g2_buf_1
xdin3_drv din3 low_s vdd 0 sg13g2_buf_1
xdin4_drv din4 low_s vdd 0 sg13g2_buf_1
xdin5_drv din5 low_s vdd 0 sg13g2_buf_1
xdin6_drv din6 low_s vdd 0 sg13g2_buf_1
xdin7_drv din7 low_s vdd 0 sg13g2_buf_1
xdin8_drv din8 low_s vdd 0 sg13g2_buf_1
xdin9_drv din9 low_s vdd 0 sg13g2_buf_1
xdin10_drv din10 low_s vdd 0 sg13g2_buf_1
xdin11_drv din11 low_s vdd 0 sg13g2_buf_1
xdin12_drv din12 low_s vdd 0 sg13g2_buf_1
xdin13_drv din13 low_s vdd 0 sg13g2_buf_1
xdin14_drv din14 low_s vdd 0 sg13g2_buf_1
xdin15_drv din15 low_s vdd 0 sg13g2_buf_1

* boost code
vcode0_s code0_s 0 {(floor(code_default/1)-2*floor(code_default/2))*vdd}
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_1
vcode1_s code1_s 0 {(floor(code_default/2)-2*floor(code_default/4))*vdd}
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_1
vcode2_s code2_s 0 {(floor(code_default/4)-2*floor(code_default/8))*vdd}
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_1

* macro
xdut clk addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we code0 code1 code2 pre_n wl_en sa_en nbl_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_macro 0 gaiter_bitline

* output loads, a kit inverter and 10 fF of routing each
.include output_loads.spice

* array content at start
* Every cell is set, because a symmetric cell sits at its metastable point in the operating
* point. Each word holds its checkerboard.
.ic v(xdut.xcell0_0.q)=0 v(xdut.xcell0_1.qb)=0 v(xdut.xcell0_2.q)=0 v(xdut.xcell0_3.qb)=0 v(xdut.xcell0_4.q)=0 v(xdut.xcell0_5.qb)=0 v(xdut.xcell0_6.q)=0 v(xdut.xcell0_7.qb)=0
+ v(xdut.xcell0_8.q)=0 v(xdut.xcell0_9.qb)=0 v(xdut.xcell0_10.q)=0 v(xdut.xcell0_11.qb)=0 v(xdut.xcell0_12.q)=0 v(xdut.xcell0_13.qb)=0 v(xdut.xcell0_14.q)=0 v(xdut.xcell0_15.qb)=0
.ic v(xdut.xcell1_0.qb)=0 v(xdut.xcell1_1.q)=0 v(xdut.xcell1_2.qb)=0 v(xdut.xcell1_3.q)=0 v(xdut.xcell1_4.qb)=0 v(xdut.xcell1_5.q)=0 v(xdut.xcell1_6.qb)=0 v(xdut.xcell1_7.q)=0
+ v(xdut.xcell1_8.qb)=0 v(xdut.xcell1_9.q)=0 v(xdut.xcell1_10.qb)=0 v(xdut.xcell1_11.q)=0 v(xdut.xcell1_12.qb)=0 v(xdut.xcell1_13.q)=0 v(xdut.xcell1_14.qb)=0 v(xdut.xcell1_15.q)=0
.ic v(xdut.xcell2_0.q)=0 v(xdut.xcell2_1.qb)=0 v(xdut.xcell2_2.q)=0 v(xdut.xcell2_3.qb)=0 v(xdut.xcell2_4.q)=0 v(xdut.xcell2_5.qb)=0 v(xdut.xcell2_6.q)=0 v(xdut.xcell2_7.qb)=0
+ v(xdut.xcell2_8.q)=0 v(xdut.xcell2_9.qb)=0 v(xdut.xcell2_10.q)=0 v(xdut.xcell2_11.qb)=0 v(xdut.xcell2_12.q)=0 v(xdut.xcell2_13.qb)=0 v(xdut.xcell2_14.q)=0 v(xdut.xcell2_15.qb)=0
.ic v(xdut.xcell3_0.qb)=0 v(xdut.xcell3_1.q)=0 v(xdut.xcell3_2.qb)=0 v(xdut.xcell3_3.q)=0 v(xdut.xcell3_4.qb)=0 v(xdut.xcell3_5.q)=0 v(xdut.xcell3_6.qb)=0 v(xdut.xcell3_7.q)=0
+ v(xdut.xcell3_8.qb)=0 v(xdut.xcell3_9.q)=0 v(xdut.xcell3_10.qb)=0 v(xdut.xcell3_11.q)=0 v(xdut.xcell3_12.qb)=0 v(xdut.xcell3_13.q)=0 v(xdut.xcell3_14.qb)=0 v(xdut.xcell3_15.q)=0
.ic v(xdut.xcell4_0.q)=0 v(xdut.xcell4_1.qb)=0 v(xdut.xcell4_2.q)=0 v(xdut.xcell4_3.qb)=0 v(xdut.xcell4_4.q)=0 v(xdut.xcell4_5.qb)=0 v(xdut.xcell4_6.q)=0 v(xdut.xcell4_7.qb)=0
+ v(xdut.xcell4_8.q)=0 v(xdut.xcell4_9.qb)=0 v(xdut.xcell4_10.q)=0 v(xdut.xcell4_11.qb)=0 v(xdut.xcell4_12.q)=0 v(xdut.xcell4_13.qb)=0 v(xdut.xcell4_14.q)=0 v(xdut.xcell4_15.qb)=0
.ic v(xdut.xcell5_0.qb)=0 v(xdut.xcell5_1.q)=0 v(xdut.xcell5_2.qb)=0 v(xdut.xcell5_3.q)=0 v(xdut.xcell5_4.qb)=0 v(xdut.xcell5_5.q)=0 v(xdut.xcell5_6.qb)=0 v(xdut.xcell5_7.q)=0
+ v(xdut.xcell5_8.qb)=0 v(xdut.xcell5_9.q)=0 v(xdut.xcell5_10.qb)=0 v(xdut.xcell5_11.q)=0 v(xdut.xcell5_12.qb)=0 v(xdut.xcell5_13.q)=0 v(xdut.xcell5_14.qb)=0 v(xdut.xcell5_15.q)=0
.ic v(xdut.xcell6_0.q)=0 v(xdut.xcell6_1.qb)=0 v(xdut.xcell6_2.q)=0 v(xdut.xcell6_3.qb)=0 v(xdut.xcell6_4.q)=0 v(xdut.xcell6_5.qb)=0 v(xdut.xcell6_6.q)=0 v(xdut.xcell6_7.qb)=0
+ v(xdut.xcell6_8.q)=0 v(xdut.xcell6_9.qb)=0 v(xdut.xcell6_10.q)=0 v(xdut.xcell6_11.qb)=0 v(xdut.xcell6_12.q)=0 v(xdut.xcell6_13.qb)=0 v(xdut.xcell6_14.q)=0 v(xdut.xcell6_15.qb)=0
.ic v(xdut.xcell7_0.qb)=0 v(xdut.xcell7_1.q)=0 v(xdut.xcell7_2.qb)=0 v(xdut.xcell7_3.q)=0 v(xdut.xcell7_4.qb)=0 v(xdut.xcell7_5.q)=0 v(xdut.xcell7_6.qb)=0 v(xdut.xcell7_7.q)=0
+ v(xdut.xcell7_8.qb)=0 v(xdut.xcell7_9.q)=0 v(xdut.xcell7_10.qb)=0 v(xdut.xcell7_11.q)=0 v(xdut.xcell7_12.qb)=0 v(xdut.xcell7_13.q)=0 v(xdut.xcell7_14.qb)=0 v(xdut.xcell7_15.q)=0
.ic v(xdut.xcell8_0.q)=0 v(xdut.xcell8_1.qb)=0 v(xdut.xcell8_2.q)=0 v(xdut.xcell8_3.qb)=0 v(xdut.xcell8_4.q)=0 v(xdut.xcell8_5.qb)=0 v(xdut.xcell8_6.q)=0 v(xdut.xcell8_7.qb)=0
+ v(xdut.xcell8_8.q)=0 v(xdut.xcell8_9.qb)=0 v(xdut.xcell8_10.q)=0 v(xdut.xcell8_11.qb)=0 v(xdut.xcell8_12.q)=0 v(xdut.xcell8_13.qb)=0 v(xdut.xcell8_14.q)=0 v(xdut.xcell8_15.qb)=0
.ic v(xdut.xcell9_0.qb)=0 v(xdut.xcell9_1.q)=0 v(xdut.xcell9_2.qb)=0 v(xdut.xcell9_3.q)=0 v(xdut.xcell9_4.qb)=0 v(xdut.xcell9_5.q)=0 v(xdut.xcell9_6.qb)=0 v(xdut.xcell9_7.q)=0
+ v(xdut.xcell9_8.qb)=0 v(xdut.xcell9_9.q)=0 v(xdut.xcell9_10.qb)=0 v(xdut.xcell9_11.q)=0 v(xdut.xcell9_12.qb)=0 v(xdut.xcell9_13.q)=0 v(xdut.xcell9_14.qb)=0 v(xdut.xcell9_15.q)=0
.ic v(xdut.xcell10_0.q)=0 v(xdut.xcell10_1.qb)=0 v(xdut.xcell10_2.q)=0 v(xdut.xcell10_3.qb)=0 v(xdut.xcell10_4.q)=0 v(xdut.xcell10_5.qb)=0 v(xdut.xcell10_6.q)=0 v(xdut.xcell10_7.qb)=0
+ v(xdut.xcell10_8.q)=0 v(xdut.xcell10_9.qb)=0 v(xdut.xcell10_10.q)=0 v(xdut.xcell10_11.qb)=0 v(xdut.xcell10_12.q)=0 v(xdut.xcell10_13.qb)=0 v(xdut.xcell10_14.q)=0 v(xdut.xcell10_15.qb)=0
.ic v(xdut.xcell11_0.qb)=0 v(xdut.xcell11_1.q)=0 v(xdut.xcell11_2.qb)=0 v(xdut.xcell11_3.q)=0 v(xdut.xcell11_4.qb)=0 v(xdut.xcell11_5.q)=0 v(xdut.xcell11_6.qb)=0 v(xdut.xcell11_7.q)=0
+ v(xdut.xcell11_8.qb)=0 v(xdut.xcell11_9.q)=0 v(xdut.xcell11_10.qb)=0 v(xdut.xcell11_11.q)=0 v(xdut.xcell11_12.qb)=0 v(xdut.xcell11_13.q)=0 v(xdut.xcell11_14.qb)=0 v(xdut.xcell11_15.q)=0
.ic v(xdut.xcell12_0.q)=0 v(xdut.xcell12_1.qb)=0 v(xdut.xcell12_2.q)=0 v(xdut.xcell12_3.qb)=0 v(xdut.xcell12_4.q)=0 v(xdut.xcell12_5.qb)=0 v(xdut.xcell12_6.q)=0 v(xdut.xcell12_7.qb)=0
+ v(xdut.xcell12_8.q)=0 v(xdut.xcell12_9.qb)=0 v(xdut.xcell12_10.q)=0 v(xdut.xcell12_11.qb)=0 v(xdut.xcell12_12.q)=0 v(xdut.xcell12_13.qb)=0 v(xdut.xcell12_14.q)=0 v(xdut.xcell12_15.qb)=0
.ic v(xdut.xcell13_0.qb)=0 v(xdut.xcell13_1.q)=0 v(xdut.xcell13_2.qb)=0 v(xdut.xcell13_3.q)=0 v(xdut.xcell13_4.qb)=0 v(xdut.xcell13_5.q)=0 v(xdut.xcell13_6.qb)=0 v(xdut.xcell13_7.q)=0
+ v(xdut.xcell13_8.qb)=0 v(xdut.xcell13_9.q)=0 v(xdut.xcell13_10.qb)=0 v(xdut.xcell13_11.q)=0 v(xdut.xcell13_12.qb)=0 v(xdut.xcell13_13.q)=0 v(xdut.xcell13_14.qb)=0 v(xdut.xcell13_15.q)=0
.ic v(xdut.xcell14_0.q)=0 v(xdut.xcell14_1.qb)=0 v(xdut.xcell14_2.q)=0 v(xdut.xcell14_3.qb)=0 v(xdut.xcell14_4.q)=0 v(xdut.xcell14_5.qb)=0 v(xdut.xcell14_6.q)=0 v(xdut.xcell14_7.qb)=0
+ v(xdut.xcell14_8.q)=0 v(xdut.xcell14_9.qb)=0 v(xdut.xcell14_10.q)=0 v(xdut.xcell14_11.qb)=0 v(xdut.xcell14_12.q)=0 v(xdut.xcell14_13.qb)=0 v(xdut.xcell14_14.q)=0 v(xdut.xcell14_15.qb)=0
.ic v(xdut.xcell15_0.qb)=0 v(xdut.xcell15_1.q)=0 v(xdut.xcell15_2.qb)=0 v(xdut.xcell15_3.q)=0 v(xdut.xcell15_4.qb)=0 v(xdut.xcell15_5.q)=0 v(xdut.xcell15_6.qb)=0 v(xdut.xcell15_7.q)=0
+ v(xdut.xcell15_8.qb)=0 v(xdut.xcell15_9.q)=0 v(xdut.xcell15_10.qb)=0 v(xdut.xcell15_11.q)=0 v(xdut.xcell15_12.qb)=0 v(xdut.xcell15_13.q)=0 v(xdut.xcell15_14.qb)=0 v(xdut.xcell15_15.q)=0

* solver for a 3,800-device run
.option klu reltol=1e-3

.csparam settle_start={trun*0.6}
.csparam window_start={trun*0.8}
.csparam window_stop={trun}
.tran 100p {trun} 0 1n

.control
save i(vmacro)
run

* compare two late windows
* ngspice's avg measure runs past its window, so the charge is integrated and divided instead.
meas tran charge_settle integ i(vmacro) from=$&settle_start to=$&window_start
meas tran charge_late integ i(vmacro) from=$&window_start to=$&window_stop
let settle_ua = -charge_settle/(window_start-settle_start)*1e6
let late_ua = -charge_late/(window_stop-window_start)*1e6
echo leak: $&settle_ua uA over the fourth fifth of the run, $&late_ua uA over the last

* print only a settled current
if abs(settle_ua - late_ua) lt 0.01*abs(late_ua)
  let idle_ua = late_ua
  print idle_ua
else
  echo leak: no figure, the supply current is still moving by more than 1%
end
.endc
