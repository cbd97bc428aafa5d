Wordline driver into the far row

.include "{header}"
.include "{netlist}"
.param tck_ns=10
.include "{root}/benches/phases.spice"
.include "{root}/macro/wires.spice"

vdd vdd 0 {{vdd}}

* enable buffer, its wire and the 16 drivers' enable inputs
xwl_buf wl_b wl_en vdd 0 sg13g2_buf_4
cwire_wl_b wl_b 0 9f
xidle0 0 vdd wl_b idle0 vdd 0 wl_driver
xidle1 0 vdd wl_b idle1 vdd 0 wl_driver
xidle2 0 vdd wl_b idle2 vdd 0 wl_driver
xidle3 0 vdd wl_b idle3 vdd 0 wl_driver
xidle4 0 vdd wl_b idle4 vdd 0 wl_driver
xidle5 0 vdd wl_b idle5 vdd 0 wl_driver
xidle6 0 vdd wl_b idle6 vdd 0 wl_driver
xidle7 0 vdd wl_b idle7 vdd 0 wl_driver
xidle8 0 vdd wl_b idle8 vdd 0 wl_driver
xidle9 0 vdd wl_b idle9 vdd 0 wl_driver
xidle10 0 vdd wl_b idle10 vdd 0 wl_driver
xidle11 0 vdd wl_b idle11 vdd 0 wl_driver
xidle12 0 vdd wl_b idle12 vdd 0 wl_driver
xidle13 0 vdd wl_b idle13 vdd 0 wl_driver
xidle14 0 vdd wl_b idle14 vdd 0 wl_driver

* selected driver and its row of 16 cells on bitlines at the supply
xwl vdd vdd wl_b wl vdd 0 wl_driver
{row}

.csparam supply={{vdd}}
.tran 10p 5.2n

.control
save v(wl_en) v(wl) v(row15)
run
let half = supply / 2
meas tran t_pin when v(wl_en)=$&half rise=1
meas tran t_on when v(row15)=$&half rise=1
meas tran t_off when v(row15)=$&half fall=1
meas tran t_near when v(wl)=$&half rise=1
let low = supply / 10
let high = supply * 9 / 10
meas tran t_low when v(row15)=$&low rise=1
meas tran t_high when v(row15)=$&high rise=1
let rise = t_high - t_low
echo block wordline $&t_pin $&t_near $&t_on $&t_off $&rise
.endc
.end
