Boost driver and bank

.include "{header}"
.include "{netlist}"
.param tck_ns=10
.include "{root}/benches/phases.spice"

vdd vdd 0 {{vdd}}
vbst vbst 0 {{vdd}}
vwe we 0 {{vdd}}

* fire gate and its wire
xfire_gate fire_i nbl_en we vdd 0 sg13g2_and2_2
xfire_buf fire fire_i vdd 0 sg13g2_buf_4
cwire_fire fire 0 9f
cwire_foot foot 0 9f
cwire_plate0 plate0 0 9f
cwire_plate1 plate1 0 9f
cwire_plate2 plate2 0 9f

* code 7
vcode_s code_s 0 {{vdd}}
xcode0_drv code0 code_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code_s vdd 0 sg13g2_buf_2
xdriver fire pre_n code0 code1 code2 foot plate0 plate1 plate2 vbst vdd 0 boost_driver

* 16 banks, each nvss with its column
{banks}

.csparam supply={{vdd}}
.tran 10p 5.2n

.control
save v(nbl_en) v(foot) v(plate0) v(plate1) v(plate2) v(nvss0)
foreach swing {swings}
  alter vbst dc = $swing
  tran 10p 5.2n
  let level = $swing / 2
  let half = supply / 2
  meas tran t_plate when v(plate2)=$&level fall=1
  meas tran t_foot when v(foot)=$&half fall=1
  meas tran t_return when v(foot)=$&half rise=1
  meas tran t_nbl_off when v(nbl_en)=$&half fall=1
  meas tran top0 find v(plate0) at=1.5n
  meas tran top1 find v(plate1) at=1.5n
  meas tran top2 find v(plate2) at=1.5n
  meas tran low0 min v(plate0) from=1.5n to=4.5n
  meas tran low1 min v(plate1) from=1.5n to=4.5n
  meas tran low2 min v(plate2) from=1.5n to=4.5n
  let tenth = $swing * 0.9
  let ninth = $swing * 0.1
  meas tran t_start when v(plate2)=$&tenth fall=1
  meas tran t_end when v(plate2)=$&ninth fall=1
  let edge = t_end - t_start
  * nvss after the footers' own turn-off step, before the plates move
  let t_quiet = (t_foot + t_start) / 2
  meas tran foot_step find v(nvss0) at=$&t_quiet
  echo block boost $swing $&t_plate $&edge $&top0 $&low0 $&top1 $&low1 $&top2 $&low2 $&t_foot $&t_return $&foot_step $&t_nbl_off
end
.endc
.end
