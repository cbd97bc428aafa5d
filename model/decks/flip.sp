Bitcell flip time against a bitline level

.include "{header}"
.include "{netlist}"

* one cell, q at 1; the wordline rises as the far one does, and bl moves from its
* starting level to the tried one with the boost's edge
vdd vdd 0 {{vdd}}
vwl wl 0 pwl(0 0 {wl_start}n 0 {wl_end}n {{vdd}})
vblb blb 0 {{vdd}}
vlevel level 0 0
vgate gate 0 pwl(0 1 {step_start}n 1 {step_end}n 0)
bbl bl_src 0 v = v(level) + ({start_level} - v(level)) * v(gate)
vbl bl_src bl 0
xcell bl blb wl vdd 0 bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

.csparam supply={{vdd}}
.csparam t_ref={t_ref}
.tran 10p {stop}n

.control
save v(xcell.q) i(vbl)
let tenth = supply / 10
foreach level {levels}
  alter vlevel dc = $level
  tran 10p {stop}n
  meas tran q_low min v(xcell.q)
  if q_low lt tenth
    meas tran t_written when v(xcell.q)=$&tenth fall=1
    meas tran charge integ i(vbl) from=$&t_ref to=$&t_written
    meas tran i_start find i(vbl) at=$&t_ref
    let flip = t_written - t_ref
    echo block flip $level $&flip $&charge $&i_start
  else
    echo block flip $level none 0 0
  end
  setplot const
end
.endc
.end
