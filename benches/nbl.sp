NBL floor and unselected-cell disturb at code 7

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

* strongest code
vcode_s code_s 0 {vdd}
xcode0_drv code0 code_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* stored data: the far cell holds 1, the cell at the driver 1, the other unselected cells 0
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

.csparam supply={vdd}
.tran 10p 6n

.control
save v(bl) v(xslice.nvss) v(xslice.xcell15_15.q) v(xslice.xcell0_15.q) v(xslice.xcell1_15.qb) v(xslice.xcell2_15.qb) v(xslice.xcell3_15.qb)
+ v(xslice.xcell4_15.qb) v(xslice.xcell5_15.qb) v(xslice.xcell6_15.qb) v(xslice.xcell7_15.qb)
+ v(xslice.xcell8_15.qb) v(xslice.xcell9_15.qb) v(xslice.xcell10_15.qb) v(xslice.xcell11_15.qb)
+ v(xslice.xcell12_15.qb) v(xslice.xcell13_15.qb) v(xslice.xcell14_15.qb)
run

* lowest written-bitline level at the driver
meas tran vbl_min min v(bl) from=1n to=6n

* deepest dip among the high nodes of the unselected cells
meas tran high0 min v(xslice.xcell0_15.q) from=1n to=6n
let lowest = high0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran high min v(xslice.xcell{$row}_15.qb) from=1n to=6n
  if high lt lowest
    let lowest = high
  end
end

* gate-oxide stress
* A gate at vdd over a drain or source on the boosted nodes (the driver's pull-down and
* pull-up, the precharge, the selected pass gate and the written cell's own devices) sees
* vdd plus the boost. The time is that during which nvss stays 50 mV below ground.
meas tran nvss_min min v(xslice.nvss) from=1n to=6n
meas tran q_min min v(xslice.xcell15_15.q) from=1n to=6n
let deepest = vbl_min
if nvss_min lt deepest
  let deepest = nvss_min
end
if q_min lt deepest
  let deepest = q_min
end
meas tran stress_on when v(xslice.nvss)=-0.05 fall=1
meas tran stress_off when v(xslice.nvss)=-0.05 rise=1

let vbl_min_mv = 1000 * vbl_min
let dip_mv = 1000 * (supply - lowest)
let oxide_peak_mv = 1000 * (supply - deepest)
let oxide_time_ns = 1e9 * (stress_off - stress_on)
print vbl_min_mv dip_mv oxide_peak_mv oxide_time_ns
.endc
