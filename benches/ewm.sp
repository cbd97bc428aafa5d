Extended write margin and NBL headroom

.param tck_ns=10
.include design.spice
.include phases.spice
.include ../macro/far_slice.spice
* operating-point guess, made by tools/make_nodeset.py: each try's operating point converges
* in a few iterations, where gmin stepping took about 350, a third of the try's time.
* It also starts the far row's other cells holding 1 and the sense amplifier's latch holding
* a read 0, which gmin stepping left at their metastable points.
.include ../macro/far_slice_nodeset.spice

* supplies, the bank's two pins set by the search below
vdd vdd 0 {vdd}
vbst vbst 0 {vdd}
vfoot vfoot 0 0

* data and write enable, registered at 0.2 ns
vd_s  d_s  0 pwl(0 {vdd} 0.15n {vdd} 0.25n 0)
vwe_s we_s 0 pwl(0 0 0.15n 0 0.25n {vdd})
xd_drv  d  d_s  vdd 0 sg13g2_buf_2
xwe_drv we we_s vdd 0 sg13g2_buf_2

* boost code, set by the search below
vcode0_s code0_s 0 {vdd}
vcode1_s code1_s 0 {vdd}
vcode2_s code2_s 0 {vdd}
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

* The default bracket, vfoot 75 to 275 mV, lies about 4 sigma outside the margins of
* ss_cold and sf_cold (197.2 and 149.1 mV nominal, sigma about 20 and 16 mV), which the deck
* can't tell apart. Its ends are multiples of 1/16, so the search tries the knobs of the
* 0 to 400 mV bisection and gives its margin, because near the threshold a late write moved
* the level by 5.8 mV for 0.1 mV of vfoot. When every try falls on one side, the search
* reaches on to 0 and 400 mV, since the worst write point (sf, 1.32 V, 125 C) has its margin
* near 65 mV.
.param bracket_strong=0.1875
.param bracket_weak=0.6875
.param reach_strong=0
.param reach_weak=1
.param search_tries=14
.csparam supply={vdd}
.csparam code_default={code_default}
.csparam bracket_strong={bracket_strong}
.csparam bracket_weak={bracket_weak}
.csparam reach_strong={reach_strong}
.csparam reach_weak={reach_weak}
.csparam search_tries={search_tries}
* solver
* Steps of up to 40 ps and a relative tolerance of 1e-3 move the margin by about 1 mV
* against 10 ps and 1e-4, and cut the run time by about a third. Gear integration stopped
* with "timestep too small" in a kit input buffer near 0.5 ns in some searches at 1.32 V,
* -40 C, depending on the transients before. Trapezoidal integration ran those searches
* through and moved the margin by 0.2 to 10 mV, inside the search's 5 mV steps at the cell's
* slope, for the same run time.
* The 1 Tohm shunt on every node lets the operating point converge at the few footer levels
* where it failed for one mismatch sample (ss_cold, vfoot 0.1625 V at code 0).
.option reltol=1e-3 method=trap rshunt=1e12

* The run ends 1 ns after wl_en falls, because a slow sample's far wordline can fall after 4.7 ns.
.tran 10p 5.2n 0 40p

.control
save v(bl) v(xslice.wl15_15) v(xslice.xcell15_15.q) v(xslice.bl15_15) v(xslice.foot) v(nbl_en)

* One knob runs from -1 (vbst at 1.45 V, code 7) through 0 (no boost) to +1 (vfoot at 0.4 V).
* A run elsewhere sets bracket_strong and bracket_weak (the crossings run -1 to +1); the
* search never reaches past a bracket that is wider than the reach.
* The ends are simulated only when every midpoint fell on one side, which proves the bracket.
let vbst_top = 1.45
let vfoot_top = 0.4
let knob_strong = bracket_strong
let knob_weak = bracket_weak
let far_strong = reach_strong
let far_weak = reach_weak
if far_strong gt knob_strong
  let far_strong = knob_strong
end
if far_weak lt knob_weak
  let far_weak = knob_weak
end
let tries = search_tries
let resolution = 0.005
let knob_step = 1 / 256
* A gap of 1/128 (3.1 mV of vfoot) leaves the two sides' levels 1.9 mV to differ by within
* the 5 mV closure. Where they differ more, one more halving reaches the knob step of 1/256.
let knob_gap = 1 / 128
let half = supply / 2
let tenth = supply / 10
let on = 0.9 * supply

* search state
let knob_pass = knob_strong
let knob_fail = knob_weak
let seen_pass = 0
let seen_fail = 0
let pass_level = 0
let fail_level = 0
let bracketed = 1
let closed = 0
let count = 0
let done = 0

* count the halvings that bring the bracket to the gap
let stage_end = 0
let span = abs(knob_fail - knob_pass)
while span gt knob_gap + 1e-9
  let span = span / 2
  let stage_end = stage_end + 1
end

while done = 0
  * pick the next setting
  let knob = (knob_pass + knob_fail) / 2
  if count ge stage_end
    * reach on past an end that every try fell short of, or else simulate that end
    let reached = 0
    if seen_pass = 0
      if knob_strong gt far_strong
        let knob_strong = far_strong
        let knob_pass = far_strong
        let reached = 1
      else
        let knob = knob_strong
      end
    end
    if seen_fail = 0
      if knob_weak lt far_weak
        let knob_weak = far_weak
        let knob_fail = far_weak
        let reached = 1
      else
        let knob = knob_weak
      end
    end
    if reached
      let span = abs(knob_fail - knob_pass)
      while span gt knob_gap + 1e-9
        let span = span / 2
        let stage_end = stage_end + 1
      end
      let knob = (knob_pass + knob_fail) / 2
    end
  end

  * apply it to the bank pins
  * Levels above ground run at code 0, so the footers hold nvss at vfoot for the whole
  * pulse. At code 7 they let go at fire, and a fighting cell lifted the floating nvss up
  * to 0.1 V above the level that the search records.
  if knob lt 0
    let vbst_level = -knob * vbst_top
    alter vbst dc = $&vbst_level
    alter vfoot dc = 0
    alter vcode0_s dc = $&supply
    alter vcode1_s dc = $&supply
    alter vcode2_s dc = $&supply
  else
    let vfoot_level = knob * vfoot_top
    alter vbst dc = 0
    alter vfoot dc = $&vfoot_level
    alter vcode0_s dc = 0
    alter vcode1_s dc = 0
    alter vcode2_s dc = 0
  end

  * simulate and judge the far cell
  tran 10p 5.2n 0 40p
  meas tran t_on when v(xslice.wl15_15)=$&half rise=1
  meas tran t_off when v(xslice.wl15_15)=$&half fall=1
  meas tran q_low min v(xslice.xcell15_15.q) from=$&t_on to=$&t_off
  set q_text = "$&q_low"

  * The level is taken up to the write only, because a written cell pulls the floating bitline down.
  if q_low lt tenth
    meas tran t_written when v(xslice.xcell15_15.q)=$&tenth fall=1 td=$&t_on
    meas tran level min v(bl) from=$&t_on to=$&t_written
  else
    meas tran level min v(bl) from=$&t_on to=$&t_off
  end
  set level_text = "$&level"
  setplot const
  let level = $level_text
  let written = $q_text lt tenth
  let count = count + 1
  echo step $&count: knob $&knob, level $level_text V, far low node $q_text V

  * narrow the bracket
  if written
    if knob = knob_weak
      echo no bracket: the far cell is written at the weakest setting
      let bracketed = 0
    end
    let knob_pass = knob
    let pass_level = level
    let seen_pass = 1
  else
    if knob = knob_strong
      echo no bracket: the far cell is not written at the strongest setting
      let bracketed = 0
    end
    let knob_fail = knob
    let fail_level = level
    let seen_fail = 1
  end
  if seen_pass * seen_fail
    * A written cell pulls the bitline down, so the two sides' levels can stay a few
    * millivolts apart however close the settings. A knob step of 1/256 (1.6 mV of vfoot)
    * also closes the search.
    if fail_level - pass_level le resolution
      let closed = 1
    end
    if abs(knob_fail - knob_pass) le knob_step
      let closed = 1
    end
  end
  if closed + (1 - bracketed) + (count ge tries)
    let done = 1
  end
end

* bitline level at the default code with the full boost
let code_bit0 = code_default - 2 * floor(code_default / 2)
let code_bit1 = floor(code_default / 2) - 2 * floor(code_default / 4)
let code_bit2 = floor(code_default / 4)
let code0_level = supply * code_bit0
let code1_level = supply * code_bit1
let code2_level = supply * code_bit2
alter vbst dc = $&supply
alter vfoot dc = 0
alter vcode0_s dc = $&code0_level
alter vcode1_s dc = $&code1_level
alter vcode2_s dc = $&code2_level
tran 10p 5.2n 0 40p
meas tran t_on when v(xslice.wl15_15)=$&half rise=1
meas tran t_off when v(xslice.wl15_15)=$&half fall=1
meas tran default_level min v(bl) from=$&t_on to=$&t_off
set default_text = "$&default_level"

* far cell's fight when the bank fires
* The footers hold the far bitline at its code-0 level until fire. A cell still fighting
* then lifts the floating nvss, so the bitline's top from its lowest point after fire to
* the footers' return is compared with that level.
if code_default gt 0
  meas tran t_arm when v(nbl_en)=$&half rise=1
  meas tran t_fire when v(xslice.foot)=$&half fall=1 td=$&t_arm
  meas tran t_back when v(xslice.foot)=$&on rise=1 td=$&t_fire
  meas tran q_fire find v(xslice.xcell15_15.q) at=$&t_fire
  meas tran held_level find v(xslice.bl15_15) at=$&t_arm
  meas tran t_boost min_at v(xslice.bl15_15) from=$&t_fire to=$&t_back
  meas tran far_top max v(xslice.bl15_15) from=$&t_boost to=$&t_back
  let lift = far_top - held_level
  let cross = t_back - t_fire
  if lift gt 0
    meas tran t_cross when v(xslice.bl15_15)=$&held_level rise=1 td=$&t_boost
    let cross = t_cross - t_fire
  end
  set q_fire_text = "$&q_fire"
  set lift_text = "$&lift"
  set cross_text = "$&cross"
end
setplot const
let default_level = $default_text

* A cell whose low node is still above half the supply at fire is fighting the boost.
* cross_ns is the time from fire to the far bitline's return above its code-0 level, or
* to the footers' return when it stays below.
if code_default gt 0
  let fire_q_mv = 1000 * $q_fire_text
  let fighting = $q_fire_text gt half
  let lift_mv = 1000 * $lift_text
  let cross_ns = 1e9 * $cross_text
  print fire_q_mv fighting lift_mv cross_ns
end

* figures, only from a closed search
if bracketed * closed
  let margin_mv = 1000 * pass_level
  let level_mv = 1000 * default_level
  let headroom_mv = margin_mv - level_mv
  print margin_mv level_mv headroom_mv
else
  echo no figure: the search found no bracket or did not close to 5 mV
end
.endc
