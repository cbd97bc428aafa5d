Far cell current against the bitline level

.include "{header}"
.include "{netlist}"

* two cells on one bitline source, one holding 1 (fighting) and one already written to 0
* The wordline rises as the far one does, and bl moves from the held level to the tried
* one with the plate edge, as on the far slice.
vdd vdd 0 {{vdd}}
vwl wl 0 pwl(0 0 {wl_start}n 0 {wl_end}n {{vdd}})
vblb blb 0 {{vdd}}
vlevel level 0 0
vgate gate 0 pwl(0 1 {step_start}n 1 {step_end}n 0)
bbl bl_src 0 v = v(level) + ({start_level} - v(level)) * v(gate)
vheld bl_src bl_held 0
vwritten bl_src bl_written 0
xheld bl_held blb wl vdd 0 bitcell
xwritten bl_written blb wl vdd 0 bitcell
.ic v(xheld.q)={{vdd}} v(xheld.qb)=0 v(xwritten.q)=0 v(xwritten.qb)={{vdd}}

.csparam t_sample={t_sample}
.tran 5p {stop}n

.control
save v(xheld.q) i(vheld) i(vwritten)

* current into bl at the end of the edge, positive when it lifts the bitline
foreach level {levels}
  alter vlevel dc = $level
  tran 5p {stop}n
  meas tran i_held find i(vheld) at=$&t_sample
  meas tran i_written find i(vwritten) at=$&t_sample
  meas tran q_held find v(xheld.q) at=$&t_sample
  let held = -i_held
  let written = -i_written
  echo block cell $level $&held $&written $&q_held
  setplot const
end
.endc
.end
