Read current and sense amplifier

.include "{header}"
.include "{netlist}"
.param tck_ns=10
.include "{root}/benches/phases.spice"

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}

* cell holding 0 on the bl side, read from a precharged bitline
vread read_bl 0 {{vdd}}
xcell read_bl high high vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={{vdd}}

* sense amplifier behind the phase buffer, bl below blb by the split
vsplit sense_bl 0 {{vdd-{split}}}
xsense sense_bl high sa_en dout vdd 0 sense_amp
* kit inverter input taken as 2 fF beside the 10 fF of routing
cload dout 0 12f
.ic v(dout)={{vdd}} v(xsense.q)={{vdd}} v(xsense.q_n)=0

.csparam supply={{vdd}}
.tran 10p 5n

.control
save i(vread) v(sa_en) v(dout)
run
let half = supply / 2
meas tran read_current find i(vread) at=0.9n
meas tran t_sense when v(sa_en)=$&half rise=1
meas tran t_out when v(dout)=$&half fall=1
echo block read $&read_current $&t_sense $&t_out
.endc
.end
