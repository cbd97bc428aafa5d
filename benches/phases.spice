* Clock and phase sources

* phase sources, 100 ps edges
.param tck={tck_ns*1n}
* The boost window ends before a far cell that the boost has not written lifts the floating
* nvss above the level that the footers hold at code 0 (window bench).
.param nbl_ns=0.4
vclk_s  clk_s  0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
vpre_s  pre_s  0 pulse(0 {vdd} 0.95n 100p 100p 3.7n {tck})
vwl_s   wl_s   0 pulse(0 {vdd} 1.15n 100p 100p 2.9n {tck})
vnbl_s  nbl_s  0 pulse(0 {vdd} 1.75n 100p 100p {nbl_ns*1n} {tck})
vsa_s   sa_s   0 pulse(0 {vdd} 2.55n 100p 100p 2.1n {tck})

* kit buffers into the macro pins
xclk_drv clk    clk_s vdd 0 sg13g2_buf_4
xpre_drv pre_n  pre_s vdd 0 sg13g2_buf_2
xwl_drv  wl_en  wl_s  vdd 0 sg13g2_buf_2
xnbl_drv nbl_en nbl_s vdd 0 sg13g2_buf_2
xsa_drv  sa_en  sa_s  vdd 0 sg13g2_buf_2
