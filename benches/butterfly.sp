Hold and read butterfly curves of the bitcell

* cell with both bitlines held at the supply
xc bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* storage-node forces
* Each force is parked behind 1 Tohm while the other half-cell is swept.
vq_force q_force 0 0
rq_force q_force xc.q 1e12
vqb_force qb_force 0 0
rqb_force qb_force xc.qb 1e12

.control
save xc.q xc.qb
let supply = @vdd[dc]
set top = $&supply
set wr_singlescale
set wr_vecnames

* sweep both half-cells with the wordline off, then on
foreach wordline 0 1
  let level = $wordline * supply
  alter vwl dc = $&level
  if $wordline = 0
    set state = hold
  else
    set state = read
  end

  * qb against a forced q
  alter rq_force = 1e-3
  dc vq_force 0 $top 2m
  alter rq_force = 1e12
  wrdata butterfly_{$state}_q.txt v(xc.q) v(xc.qb)

  * q against a forced qb
  alter rqb_force = 1e-3
  dc vqb_force 0 $top 2m
  alter rqb_force = 1e12
  wrdata butterfly_{$state}_qb.txt v(xc.q) v(xc.qb)

  * low node with the other node forced to the supply
  let last = length(v(xc.q)) - 1
  let {$state}_low_mv = 1000 * v(xc.q)[last]
  print {$state}_low_mv
end
.endc

.end
