Bitcell write trip and fight current

.include "{header}"
.include "{netlist}"

* one cell, wordline on, q at 1 and written towards bl
vdd vdd 0 {{vdd}}
vwl wl 0 {{vdd}}
vblb blb 0 {{vdd}}
vbl bl 0 0
xcell bl blb wl vdd 0 bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

.csparam supply={{vdd}}
.tran 20p 20n

.control
save v(xcell.q) i(vbl)

* bisect the level that flips the cell within 20 ns
let written_level = -0.4
let held_level = 0.6
let step = 0
while step lt 13
  let level = (written_level + held_level) / 2
  alter vbl dc = $&level
  tran 20p 20n
  meas tran q_end find v(xcell.q) at=19.9n
  set q_text = "$&q_end"
  setplot const
  let step = step + 1
  if $q_text lt supply / 2
    let written_level = level
  else
    let held_level = level
  end
end
echo block trip $&held_level $&written_level

* fight current of a held cell above the trip level
foreach rise {fight_steps}
  let level = held_level + $rise
  alter vbl dc = $&level
  tran 20p 5n
  meas tran fight find i(vbl) at=4.9n
  meas tran q_end find v(xcell.q) at=4.9n
  echo block fight $&level $&fight $&q_end
  setplot const
end
.endc
.end
