* Screen clock and phase sources

* tester timing of the margin screen
* The wordline pulse and the boost are cut short, and the boost fires 0.2 ns ahead of the
* wordline, so that it reaches the far bitline as the far wordline reaches its top and the
* far word needs part of the boost at ss_cold. The other phases keep their normal edges.
* A 0.23 ns pulse puts the weakest passing code at 3 in the far-slice sweep. At 0.22 ns no
* code writes the far cell and at 0.24 ns every code does, so the pulse must be held to a
* few picoseconds.
.param tck={tck_ns*1n}
.param screen_wl_start_ns=2.0
.param screen_wl_ns=0.23
.param screen_nbl_start_ns=1.8
.param screen_hold_ns=0.5
vclk_s  clk_s  0 pulse(0 {vdd} 0 100p 100p {tck/2-100p} {tck})
vpre_s  pre_s  0 pulse(0 {vdd} 0.95n 100p 100p 3.7n {tck})
vwl_s   wl_s   0 pulse(0 {vdd} {screen_wl_start_ns*1n-50p} 100p 100p {screen_wl_ns*1n-100p} {tck})
vnbl_s  nbl_s  0 pulse(0 {vdd} {screen_nbl_start_ns*1n-50p} 100p 100p {(screen_wl_start_ns+screen_wl_ns+screen_hold_ns-screen_nbl_start_ns)*1n-100p} {tck})
vsa_s   sa_s   0 pulse(0 {vdd} 2.55n 100p 100p 2.1n {tck})

* kit buffers into the macro pins
xclk_drv clk    clk_s vdd 0 sg13g2_buf_4
xpre_drv pre_n  pre_s vdd 0 sg13g2_buf_2
xwl_drv  wl_en  wl_s  vdd 0 sg13g2_buf_2
xnbl_drv nbl_en nbl_s vdd 0 sg13g2_buf_2
xsa_drv  sa_en  sa_s  vdd 0 sg13g2_buf_2
