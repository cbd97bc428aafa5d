Boost window on a held far cell

.param tck_ns=10
.include design.spice
.include phases.spice
.include ../macro/far_slice.spice
.include ../macro/far_slice_nodeset.spice

* supplies
vdd vdd 0 {vdd}
vbst vbst 0 {vdd}
vfoot vfoot 0 0

* data and write enable, registered at 0.2 ns
vd_s  d_s  0 pwl(0 {vdd} 0.15n {vdd} 0.25n 0)
vwe_s we_s 0 pwl(0 0 0.15n 0 0.25n {vdd})
xd_drv  d  d_s  vdd 0 sg13g2_buf_2
xwe_drv we we_s vdd 0 sg13g2_buf_2

* boost code, set below
vcode0_s code0_s 0 0
vcode1_s code1_s 0 0
vcode2_s code2_s 0 0
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* far cell held unwritten
* Its qb is clamped to ground through 100 ohm, so its own pull-up keeps q high and fights
* the written bitline for the whole pulse, as a cell that the boost does not write.
rhold_qb xslice.xcell15_15.qb 0 100

* stored data: every cell of the far column holds 1, the worst case for pass-gate current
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

.csparam supply={vdd}
.csparam code_default={code_default}
.option reltol=1e-3 method=trap rshunt=1e12
.tran 10p 5.2n 0 40p

.control
save v(xslice.bl15_15) v(xslice.foot) v(nbl_en)
let half = supply / 2
let on = 0.9 * supply
let lift_mv = -1e3
let lift_code = 0

* run the default code, then code 7
* The footers hold the far bitline at its code-0 level until fire, so that level is read
* just before fire in the same run. The lift is the bitline's top above it from its lowest
* point after fire until the footers are back on (their gate at 90% of the supply). The
* short rise as the footers let go, before the plates fall, comes ahead of that lowest point
* and is printed apart.
foreach code $&code_default 7
  let bit0 = supply * ($code - 2 * floor($code / 2))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = supply * floor($code / 4)
  alter vcode0_s dc = $&bit0
  alter vcode1_s dc = $&bit1
  alter vcode2_s dc = $&bit2
  tran 10p 5.2n 0 40p
  meas tran t_arm when v(nbl_en)=$&half rise=1
  meas tran t_fire when v(xslice.foot)=$&half fall=1 td=$&t_arm
  meas tran t_back when v(xslice.foot)=$&on rise=1 td=$&t_fire
  meas tran held_level find v(xslice.bl15_15) at=$&t_arm
  meas tran t_boost min_at v(xslice.bl15_15) from=$&t_fire to=$&t_back
  meas tran far_low min v(xslice.bl15_15) from=$&t_fire to=$&t_back
  meas tran far_top max v(xslice.bl15_15) from=$&t_boost to=$&t_back
  meas tran fire_top max v(xslice.bl15_15) from=$&t_fire to=$&t_boost
  set lift_text = "$&far_top"
  set level_text = "$&held_level"
  set low_text = "$&far_low"
  set bump_text = "$&fire_top"
  set back_text = "$&t_back"
  set fire_text = "$&t_fire"
  setplot const
  let lift = 1000 * ($lift_text - $level_text)
  let bump = 1000 * ($bump_text - $level_text)
  let window = 1e9 * ($back_text - $fire_text)
  echo code $code: code-0 level $level_text V, lowest $low_text V, lift $&lift mV, rise at fire $&bump mV, window $&window ns
  if lift gt lift_mv
    let lift_mv = lift
    let lift_code = $code
  end
end

print lift_mv lift_code
.endc
