Unselected cell against a negative bitline

.include "{header}"
.include "{netlist}"

* one cell holding 1 on the bl side, wordline grounded
vdd vdd 0 {{vdd}}
vwl wl 0 0
vblb blb 0 {{vdd}}
vbl bl 0 0
xcell bl blb wl vdd 0 bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

.tran 10p 2n

.control
save i(vbl) v(xcell.q)
foreach level {levels}
  alter vbl dc = $level
  tran 10p 2n
  meas tran drain avg i(vbl) from=1.5n to=2n
  meas tran q_end find v(xcell.q) at=1.95n
  echo block leak $level $&drain $&q_end
  setplot const
end
.endc
.end
