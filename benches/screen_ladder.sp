Far-cell flip time at every code, screen timing

.param tck_ns=10
.include screen_phases.spice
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

* boost code, set by the sweep below
vcode0_s code0_s 0 {vdd}
vcode1_s code1_s 0 {vdd}
vcode2_s code2_s 0 {vdd}
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* stored data as the screen finds it in the far column
* The macro starts every cell at the inverse checkerboard, so the far column holds 1 in the
* even words and 0 in the odd ones, and the far cell is written from 1 to 0.
.ic v(xslice.xcell0_15.q)={vdd} v(xslice.xcell0_15.qb)=0
.ic v(xslice.xcell1_15.q)=0 v(xslice.xcell1_15.qb)={vdd}
.ic v(xslice.xcell2_15.q)={vdd} v(xslice.xcell2_15.qb)=0
.ic v(xslice.xcell3_15.q)=0 v(xslice.xcell3_15.qb)={vdd}
.ic v(xslice.xcell4_15.q)={vdd} v(xslice.xcell4_15.qb)=0
.ic v(xslice.xcell5_15.q)=0 v(xslice.xcell5_15.qb)={vdd}
.ic v(xslice.xcell6_15.q)={vdd} v(xslice.xcell6_15.qb)=0
.ic v(xslice.xcell7_15.q)=0 v(xslice.xcell7_15.qb)={vdd}
.ic v(xslice.xcell8_15.q)={vdd} v(xslice.xcell8_15.qb)=0
.ic v(xslice.xcell9_15.q)=0 v(xslice.xcell9_15.qb)={vdd}
.ic v(xslice.xcell10_15.q)={vdd} v(xslice.xcell10_15.qb)=0
.ic v(xslice.xcell11_15.q)=0 v(xslice.xcell11_15.qb)={vdd}
.ic v(xslice.xcell12_15.q)={vdd} v(xslice.xcell12_15.qb)=0
.ic v(xslice.xcell13_15.q)=0 v(xslice.xcell13_15.qb)={vdd}
.ic v(xslice.xcell14_15.q)={vdd} v(xslice.xcell14_15.qb)=0
.ic v(xslice.xcell15_15.q)={vdd} v(xslice.xcell15_15.qb)=0

.csparam supply={vdd}
* solver as in the screen run
.option reltol=2e-3 trtol=20 method=gear

.control
save v(xslice.wl15_15) v(xslice.xcell15_15.q)
let half = supply / 2
let tenth = supply / 10

* time the far cell's flip at each code, strongest first
let code = 7
let previous = 0
let smallest_step = 1
let strongest = 0
let step = 0
let written_codes = 0
while code ge 0
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let level0 = supply * bit0
  let level1 = supply * bit1
  let level2 = supply * bit2
  alter vcode0_s dc = $&level0
  alter vcode1_s dc = $&level1
  alter vcode2_s dc = $&level2
  tran 10p 5.2n 0 40p
  meas tran q_end find v(xslice.xcell15_15.q) at=5.2n
  set q_text = "$&q_end"
  set flip_text = "none"
  if q_end lt half
    meas tran t_on when v(xslice.wl15_15)=$&half rise=1
    meas tran t_flip when v(xslice.xcell15_15.q)=$&tenth fall=1
    let flip = t_flip - t_on
    set flip_text = "$&flip"
  end
  setplot const
  strcmp unwritten "$flip_text" "none"
  if $unwritten = 0
    echo code $&code: far cell not written, low node $q_text V at 5.2 ns
  else
    let flip = $flip_text
    echo code $&code: far cell flips $flip_text s after its wordline
    if written_codes gt 0
      let step = flip - previous
      if step lt smallest_step
        let smallest_step = step
      end
    else
      let strongest = flip
    end
    let previous = flip
    let written_codes = written_codes + 1
  end
  let code = code - 1
end

* figures, only with two written codes
* The step at the weakest written code sets how far the screen's answer moves with the
* pulse. The smallest step is negative when a weaker code flips sooner.
if written_codes ge 2
  let answer_step_ps = 1e12 * step
  let mean_step_ps = 1e12 * (previous - strongest) / (written_codes - 1)
  let smallest_step_ps = 1e12 * smallest_step
  let weakest = 8 - written_codes
  print answer_step_ps mean_step_ps smallest_step_ps weakest
else
  echo no figure: fewer than two codes write the far cell
end
.endc
