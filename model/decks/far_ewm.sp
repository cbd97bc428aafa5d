Far-slice extended write margin

* The search below is the one of the ewm bench, nominal, with its bracket set per corner
* by the model bench (knob_strong, knob_weak), because one bracket can't hold all five corners.
* A last run at the default code gives the far slice's lowest level for the model's boost level.
.include "{header}"
.include "{netlist}"
.param tck_ns=10
.include "{root}/benches/design.spice"
.include "{root}/benches/phases.spice"
.include "{root}/macro/far_slice.spice"

* supplies, the bank's two pins set by the search below
vdd vdd 0 {{vdd}}
vbst vbst 0 {{vdd}}
vfoot vfoot 0 0

* data and write enable, registered at 0.2 ns
vd_s  d_s  0 pwl(0 {{vdd}} 0.15n {{vdd}} 0.25n 0)
vwe_s we_s 0 pwl(0 0 0.15n 0 0.25n {{vdd}})
xd_drv  d  d_s  vdd 0 sg13g2_buf_2
xwe_drv we we_s vdd 0 sg13g2_buf_2

* boost code, set by the search below
vcode0_s code0_s 0 {{vdd}}
vcode1_s code1_s 0 {{vdd}}
vcode2_s code2_s 0 {{vdd}}
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* stored data: every cell of the far column holds 1, the far cell is written to 0
{initial}

.csparam supply={{vdd}}
.csparam knob_strong={knob_strong}
.csparam knob_weak={knob_weak}
.csparam code_default={code}
* Gear integration stopped with "timestep too small" on pre_n at 0.34 ns in the first search
* transient (model bench at sf, 1.32 V, 125 C, with the write driver's NANDs sharing their
* we_en devices). The ewm bench runs its search with these options for the same failure.
.option reltol=1e-3 method=trap rshunt=1e12
.tran 10p 5.2n 0 40p

.control
save v(bl) v(xslice.wl15_15) v(xslice.xcell15_15.q)

* knob from -1 (vbst at 1.45 V, code 7) through 0 to +1 (vfoot at 0.4 V)
let vbst_top = 1.45
let vfoot_top = 0.4
let halvings = 7
let tries = 12
let resolution = 0.005
let knob_step = 1 / 256
let half = supply / 2
let tenth = supply / 10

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

while done = 0
  * pick the next setting
  let knob = (knob_pass + knob_fail) / 2
  if count ge halvings
    if seen_pass = 0
      let knob = knob_strong
    end
    if seen_fail = 0
      let knob = knob_weak
    end
  end

  * apply it to the bank pins
  * Levels above ground run at code 0, so that the footers hold nvss at vfoot for the whole
  * pulse, as in the ewm bench. At code 7 they let go at fire, and the far cell's fight moved
  * the fs_hot margin from 276.4 to 266.1 mV (model bench at fs_hot).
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

  * take the level up to the write only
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
    * millivolts apart however close the settings (model bench at ff_hot: 6.4 mV at a knob
    * step of 1/2048).
    * A knob step of 1/256 also closes the search, as in the ewm bench.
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

* bitline level at the default code with the full boost, as in the ewm bench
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
setplot const
let far_level_mv = 1000 * $default_text
print far_level_mv

if bracketed * closed
  let far_margin_mv = 1000 * pass_level
  let far_fail_mv = 1000 * fail_level
  print far_margin_mv far_fail_mv
else
  echo no figure: the search found no bracket or did not close
end
.endc
.end
