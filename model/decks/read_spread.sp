Bitcell read butterfly under mismatch

.include "{header}"
.include "{netlist}"

* cells in the read condition, each with its own force on q and on qb
* The 1 Tohm resistors park each force while the other curve is taken.
vdd vdd 0 {{vdd}}
vwl wl 0 {{vdd}}
vbl bl 0 {{vdd}}
voffset offset 0 0
{cells}

.control
save {saves}

* qb curves, q forced to qb + offset
{force_q}
dc voffset {low} {high} {step}
set wr_singlescale
wrdata {data_q} {saves}
{park_q}

* q curves, qb forced to q - offset
{force_qb}
dc voffset {low} {high} {step}
wrdata {data_qb} {saves}
echo block read_spread {count}
.endc
.end
