Standby leakage by block

* Each block sits in the macro's idle state (clock low, precharge on, every enable low)
* with a supply source of its own. The bitlines are held at vdd by sources that stand for
* the precharge, so their current is the leakage that the precharge supplies.
.param trun=20n

* supplies
vdd vdd 0 {vdd}

* bitcell, holding 1
vcell cell_vdd 0 {vdd}
vcell_bl cell_bl 0 {vdd}
vcell_blb cell_blb 0 {vdd}
xcell cell_bl cell_blb 0 cell_vdd 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* column periphery
vpre pre_vdd 0 {vdd}
xpre pre_bl pre_blb 0 pre_vdd precharge
vwd wd_vdd 0 {vdd}
vwd_bl wd_bl 0 {vdd}
vwd_blb wd_blb 0 {vdd}
xwd wd_bl wd_blb 0 0 0 wd_vdd 0 write_driver
vsa sa_vdd 0 {vdd}
vsa_bl sa_bl 0 {vdd}
vsa_blb sa_blb 0 {vdd}
xsa sa_bl sa_blb 0 sa_out sa_vdd 0 sense_amp
cload sa_out 0 10f
.ic v(xsa.q)={vdd} v(xsa.q_n)=0
vbank bank_foot 0 {vdd}
xbank bank_nvss bank_foot 0 0 0 0 0 boost_bank

* row and shared periphery
vwl wl_vdd 0 {vdd}
xwl 0 0 0 wl_row wl_vdd 0 wl_driver
vdrv drv_vdd 0 {vdd}
xdriver 0 drv_vdd 0 0 0 drv_foot drv_plate0 drv_plate1 drv_plate2 drv_vdd drv_vdd 0 boost_driver

* one input register, clock and data low, holding the 0 that it took last
* ck_n is on the register's own supply, so that its gate leakage counts with the register.
vreg reg_vdd 0 {vdd}
xreg 0 0 reg_vdd reg_q reg_qn reg_vdd 0 register
.ic v(reg_q)=0 v(reg_qn)={vdd}

* the clock buffer and phase generator that the 24 registers share, clock low
vclk clk_vdd 0 {vdd}
xclk_buf clk_b 0 clk_vdd 0 sg13g2_buf_8
xck_n_gen ck_n clk_b clk_vdd 0 sg13g2_inv_16
xck_gen ck ck_n clk_vdd 0 sg13g2_inv_8

.option reltol=1e-4
.tran 100p {trun}

* currents in the last nanosecond, each block's supply and its bitline sources
.meas tran i_cell avg par('-i(vcell)-i(vcell_bl)-i(vcell_blb)') from={trun-1n} to={trun}
.meas tran i_precharge avg par('-i(vpre)') from={trun-1n} to={trun}
.meas tran i_write_driver avg par('-i(vwd)-i(vwd_bl)-i(vwd_blb)') from={trun-1n} to={trun}
.meas tran i_sense_amp avg par('-i(vsa)-i(vsa_bl)-i(vsa_blb)') from={trun-1n} to={trun}
.meas tran i_bank_foot avg par('-i(vbank)') from={trun-1n} to={trun}
.meas tran i_wl_driver avg par('-i(vwl)') from={trun-1n} to={trun}
.meas tran i_boost_driver avg par('-i(vdrv)') from={trun-1n} to={trun}
.meas tran i_register avg par('-i(vreg)') from={trun-1n} to={trun}
.meas tran i_clock avg par('-i(vclk)') from={trun-1n} to={trun}

* macro totals in uA, by the number of each block
.meas tran cells_ua param='256 * i_cell * 1e6'
.meas tran columns_ua param='16 * (i_precharge + i_write_driver + i_sense_amp) * 1e6'
.meas tran rows_ua param='16 * i_wl_driver * 1e6'
.meas tran boost_ua param='(i_boost_driver + 16 * i_bank_foot) * 1e6'
.meas tran registers_ua param='24 * i_register * 1e6'
.meas tran clock_ua param='i_clock * 1e6'
