Bitline low level at every boost code

.param tck_ns=10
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

* code bits, set for each run below
vcode0_s code0_s 0 0
vcode1_s code1_s 0 0
vcode2_s code2_s 0 0
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* stored data as in the nbl bench
.ic v(xslice.xcell15_15.q)={vdd} v(xslice.xcell15_15.qb)=0
.ic v(xslice.xcell0_15.q)={vdd} v(xslice.xcell0_15.qb)=0
.ic v(xslice.xcell1_15.q)=0 v(xslice.xcell1_15.qb)={vdd}
.ic v(xslice.xcell2_15.q)=0 v(xslice.xcell2_15.qb)={vdd}
.ic v(xslice.xcell3_15.q)=0 v(xslice.xcell3_15.qb)={vdd}
.ic v(xslice.xcell4_15.q)=0 v(xslice.xcell4_15.qb)={vdd}
.ic v(xslice.xcell5_15.q)=0 v(xslice.xcell5_15.qb)={vdd}
.ic v(xslice.xcell6_15.q)=0 v(xslice.xcell6_15.qb)={vdd}
.ic v(xslice.xcell7_15.q)=0 v(xslice.xcell7_15.qb)={vdd}
.ic v(xslice.xcell8_15.q)=0 v(xslice.xcell8_15.qb)={vdd}
.ic v(xslice.xcell9_15.q)=0 v(xslice.xcell9_15.qb)={vdd}
.ic v(xslice.xcell10_15.q)=0 v(xslice.xcell10_15.qb)={vdd}
.ic v(xslice.xcell11_15.q)=0 v(xslice.xcell11_15.qb)={vdd}
.ic v(xslice.xcell12_15.q)=0 v(xslice.xcell12_15.qb)={vdd}
.ic v(xslice.xcell13_15.q)=0 v(xslice.xcell13_15.qb)={vdd}
.ic v(xslice.xcell14_15.q)=0 v(xslice.xcell14_15.qb)={vdd}

.control
save v(bl)
let supply = @vdd[dc]

* one write for each code, lowest bitline level at the driver over the pulse
foreach code 0 1 2 3 4 5 6 7
  let bit0 = supply * ($code % 2)
  let bit1 = supply * (floor($code / 2) % 2)
  let bit2 = supply * (floor($code / 4) % 2)
  alter vcode0_s dc = $&bit0
  alter vcode1_s dc = $&bit1
  alter vcode2_s dc = $&bit2
  tran 10p 6n
  meas tran vbl_min min v(bl) from=1n to=6n
  let level{$code} = 1000 * vbl_min
  print level{$code}
end
.endc

.end
