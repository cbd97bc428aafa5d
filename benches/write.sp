Far-cell write at the default code

.param tck_ns=10
.include design.spice
.include phases.spice
.include ../macro/far_slice.spice

* supplies
vdd vdd 0 {vdd}
vbst vbst 0 {vdd}
vfoot vfoot 0 0

* data and write enable, registered at 0.2 ns
vd_s  d_s  0 pwl(0 {vdd} 0.15n {vdd} 0.25n 0)
vwe_s we_s 0 pwl(0 0 0.15n 0 0.25n {vdd})
xd_drv  d  d_s  vdd 0 sg13g2_buf_2
xwe_drv we we_s vdd 0 sg13g2_buf_2

* default code
vcode0_s code0_s 0 {vdd*(code_default-2*floor(code_default/2))}
vcode1_s code1_s 0 {vdd*(floor(code_default/2)-2*floor(code_default/4))}
vcode2_s code2_s 0 {vdd*floor(code_default/4)}
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* stored data: every cell of the far column holds 1, the far cell is written to 0
.ic v(xslice.xcell0_15.q)={vdd} v(xslice.xcell0_15.qb)=0
.ic v(xslice.xcell1_15.q)={vdd} v(xslice.xcell1_15.qb)=0
.ic v(xslice.xcell2_15.q)={vdd} v(xslice.xcell2_15.qb)=0
.ic v(xslice.xcell3_15.q)={vdd} v(xslice.xcell3_15.qb)=0
.ic v(xslice.xcell4_15.q)={vdd} v(xslice.xcell4_15.qb)=0
.ic v(xslice.xcell5_15.q)={vdd} v(xslice.xcell5_15.qb)=0
.ic v(xslice.xcell6_15.q)={vdd} v(xslice.xcell6_15.qb)=0
.ic v(xslice.xcell7_15.q)={vdd} v(xslice.xcell7_15.qb)=0
.ic v(xslice.xcell8_15.q)={vdd} v(xslice.xcell8_15.qb)=0
.ic v(xslice.xcell9_15.q)={vdd} v(xslice.xcell9_15.qb)=0
.ic v(xslice.xcell10_15.q)={vdd} v(xslice.xcell10_15.qb)=0
.ic v(xslice.xcell11_15.q)={vdd} v(xslice.xcell11_15.qb)=0
.ic v(xslice.xcell12_15.q)={vdd} v(xslice.xcell12_15.qb)=0
.ic v(xslice.xcell13_15.q)={vdd} v(xslice.xcell13_15.qb)=0
.ic v(xslice.xcell14_15.q)={vdd} v(xslice.xcell14_15.qb)=0
.ic v(xslice.xcell15_15.q)={vdd} v(xslice.xcell15_15.qb)=0

.save v(xslice.wl15_15) v(xslice.xcell15_15.q)
.tran 10p 5n

* far wordline at 50% to the far cell's low node at 90% of its swing
.meas tran flip trig v(xslice.wl15_15) val={vdd/2} rise=1 targ v(xslice.xcell15_15.q) val={vdd/10} fall=1
.meas tran flip_ns param='flip*1e9'
