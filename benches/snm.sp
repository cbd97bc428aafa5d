Read static noise margin of the bitcell

* cell in the read condition
xc bl blb wl vdd 0 bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* force q to qb + offset
* Each half-cell curve is taken by overriding one storage node of the same instance,
* so both curves share one mismatch sample. The 1 Tohm resistor parks the force when idle.
eq q_copy 0 xc.qb 0 1
vq_offset q_force q_copy 0
rq_force q_force xc.q 1e12

* force qb to q - offset
eqb qb_copy 0 xc.q 0 1
vqb_offset qb_copy qb_force 0
rqb_force qb_force xc.qb 1e12

.control
save xc.q xc.qb

* set the offset range past both stable points
let supply = @vdd[dc]
let reach = 1.1 * supply
let reach_low = -reach
set high = $&reach
set low = $&reach_low
set hold_mv = 0
set read_mv = 0
set faults = 0

* measure the hold butterfly, then the read one
foreach wordline 0 1
  let level = $wordline * supply
  alter vwl dc = $&level

  * sweep the qb curve with q forced
  set before = $curplot
  alter rq_force = 1e-3
  dc vq_offset $low $high 2m
  alter rq_force = 1e12
  set forced_q = $curplot
  let sum_forced_q = v(xc.q) + v(xc.qb)

  * sweep the q curve with qb forced
  alter rqb_force = 1e-3
  dc vqb_offset $low $high 2m
  alter rqb_force = 1e12
  set forced_qb = $curplot

  * stop on a sweep that left no plot of its own
  strcmp same_a "$forced_q" "$before"
  strcmp same_b "$forced_qb" "$forced_q"
  if $same_a = 0 or $same_b = 0
    echo "error: a sweep at wordline $&level V failed"
    set faults = 1
  end

  * take the gap between the curves along the diagonal at equal q - qb
  let gap = {$forced_q}.sum_forced_q - (v(xc.q) + v(xc.qb))
  let points = length(gap)

  * check that both tails lie outside the stable points
  if gap[0] >= 0 or gap[points - 1] <= 0
    echo "error: the offset sweep does not bracket both stable points"
    set faults = 1
  end

  * find the metastable point, the one crossing from positive to negative
  let falling = 0
  let meta = 0
  let i = 1
  while i < points
    if gap[i - 1] > 0 and gap[i] <= 0
      let falling = falling + 1
      let meta = i
    end
    let i = i + 1
  end

  * size each lobe as half the largest diagonal gap on its side
  * A monostable cell has no metastable point and gets a margin of 0.
  let margin = 0
  if falling = 1
    let lobe_q_low = 500 * vecmax(gap[0, meta - 1])
    let lobe_q_high = 500 * vecmax(-gap[meta, points - 1])
    let margin = lobe_q_low
    if lobe_q_high < lobe_q_low
      let margin = lobe_q_high
    end
    echo "wordline $&level V: lobes $&lobe_q_low mV (q low) and $&lobe_q_high mV (q high)"
  end
  if falling = 0
    echo "wordline $&level V: monostable, no metastable point"
  end
  if falling > 1
    echo "error: the curves cross more than three times"
    set faults = 1
  end

  if $wordline = 0
    set hold_mv = $&margin
  else
    set read_mv = $&margin
  end
end

* print the read margin only if the measurement is sound
echo "hold margin $hold_mv mV"
if $read_mv >= $hold_mv
  echo "error: the read margin is not below the hold margin"
  set faults = 1
end
if $faults = 0
  let read_mv = $read_mv
  print read_mv
else
  echo "error: no figure printed"
end
.endc

.end
