Bitcell write trip under mismatch

.include "{header}"
.include "{netlist}"

* cells on one bitline pair, wordline on, each holding 1 on the bl side
* bl falls slowly enough that each cell flips close to its own static trip.
vdd vdd 0 {{vdd}}
vwl wl 0 {{vdd}}
vblb blb 0 {{vdd}}
vbl bl 0 pwl(0 {{vdd}} 1n {top} {end}n {bottom})
{cells}

* A tolerance of 1e-3 moves each trip by less than 1 mV against 1e-4, and saves a third of the run.
.option reltol=1e-3
.tran 0.1n {end}n

.control
save v(bl) {saves}
run
set wr_singlescale
wrdata {data} v(bl) {saves}
echo block write_spread {count}
.endc
.end
