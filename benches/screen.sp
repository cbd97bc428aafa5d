Margin screen of the far word, sequencer in d_cosim against the macro

.param tck_ns=10
.include design.spice
.include screen_phases.spice
.include ../macro/gaiter_bitline.spice

* supply
vdd vdd 0 {vdd}

* reset and test mode
* rst_n is released before the first clock edge, and test rises between edges, as a tester
* would.
vrst_s rst_s 0 pwl(0 0 {0.7*tck} 0 {0.7*tck+100p} {vdd})
vtest_s test_s 0 pwl(0 0 {1.3*tck} 0 {1.3*tck+100p} {vdd})

* sequencer
* The clock bridge's 0.3 ns stands for the sequencer's clock-to-output. The output bridges
* give 100 ps edges into kit buffers, as the pattern bench drives the macro pins.
aclk_bridge [clk rst_s test_s] [clk_d rst_d test_d] clock_bridge
aout_bridge [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15]
+ [dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d] data_bridge
asequencer [clk_d rst_d test_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d
+ dout8_d dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d]
+ [addr0_d addr1_d addr2_d addr3_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d
+ din8_d din9_d din10_d din11_d din12_d din13_d din14_d din15_d we_d code0_d code1_d code2_d
+ done_d fail_d result0_d result1_d result2_d] sequencer
ain_bridge [addr0_d addr1_d addr2_d addr3_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d
+ din8_d din9_d din10_d din11_d din12_d din13_d din14_d din15_d we_d code0_d code1_d code2_d
+ done_d fail_d result0_d result1_d result2_d]
+ [addr0_s addr1_s addr2_s addr3_s din0_s din1_s din2_s din3_s din4_s din5_s din6_s din7_s
+ din8_s din9_s din10_s din11_s din12_s din13_s din14_s din15_s we_s code0_s code1_s code2_s
+ screen_done screen_fail result0 result1 result2] pin_bridge
.model sequencer d_cosim simulation="ivlng" sim_args=["screen_cosim"]
.model clock_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.3n fall_delay=0.3n
.model data_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model pin_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* kit buffers into the macro pins
xaddr0_drv addr0 addr0_s vdd 0 sg13g2_buf_1
xaddr1_drv addr1 addr1_s vdd 0 sg13g2_buf_1
xaddr2_drv addr2 addr2_s vdd 0 sg13g2_buf_1
xaddr3_drv addr3 addr3_s vdd 0 sg13g2_buf_1
xdin0_drv din0 din0_s vdd 0 sg13g2_buf_1
xdin1_drv din1 din1_s vdd 0 sg13g2_buf_1
xdin2_drv din2 din2_s vdd 0 sg13g2_buf_1
xdin3_drv din3 din3_s vdd 0 sg13g2_buf_1
xdin4_drv din4 din4_s vdd 0 sg13g2_buf_1
xdin5_drv din5 din5_s vdd 0 sg13g2_buf_1
xdin6_drv din6 din6_s vdd 0 sg13g2_buf_1
xdin7_drv din7 din7_s vdd 0 sg13g2_buf_1
xdin8_drv din8 din8_s vdd 0 sg13g2_buf_1
xdin9_drv din9 din9_s vdd 0 sg13g2_buf_1
xdin10_drv din10 din10_s vdd 0 sg13g2_buf_1
xdin11_drv din11 din11_s vdd 0 sg13g2_buf_1
xdin12_drv din12 din12_s vdd 0 sg13g2_buf_1
xdin13_drv din13 din13_s vdd 0 sg13g2_buf_1
xdin14_drv din14 din14_s vdd 0 sg13g2_buf_1
xdin15_drv din15 din15_s vdd 0 sg13g2_buf_1
xwe_drv we we_s vdd 0 sg13g2_buf_1
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_1
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_1
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_1

* macro
xdut clk addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we code0 code1 code2 pre_n wl_en sa_en nbl_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 gaiter_bitline

* output loads, a kit inverter and 10 fF of routing each
.include output_loads.spice

* array content at start
.include array_start.spice

* solver as in the pattern bench
.option klu reltol=2e-3 trtol=20 method=gear

.csparam supply={vdd}
.csparam period={tck_ns*1n}

.control
save screen_done screen_fail result0 result1 result2 v(xdut.xcell15_15.q) v(code0) v(code1) v(code2) v(we)

* Run to the end of the screen, which stops the run. The longest screen, every code
* passing, needs about 54 cycles.
let half = supply / 2
let limit = 60 * period
stop when screen_done > $&half
tran 10p $&limit 0 1n

* result at the stop
let done_now = screen_done[length(screen_done) - 1] gt half
let fail_now = screen_fail[length(screen_fail) - 1] gt half
let code_now = (result0[length(result0) - 1] gt half) + 2 * (result1[length(result1) - 1] gt half) + 4 * (result2[length(result2) - 1] gt half)
let stop_ns = 1e9 * time[length(time) - 1]
echo screen stopped at $&stop_ns ns: done $&done_now, fail $&fail_now, code $&code_now
print done_now fail_now code_now
.endc
