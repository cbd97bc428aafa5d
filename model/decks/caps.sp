Column and bank capacitance

.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0

* one ramp for every block, above ground so that no pass gate conducts
vcell cell_bl 0 pwl(0 0.2 0.5n 0.2 0.6n 0)
vdrv drv_bl 0 pwl(0 0.2 0.5n 0.2 0.6n 0)
vpre pre_bl 0 pwl(0 0.2 0.5n 0.2 0.6n 0)
vsense sense_bl 0 pwl(0 0.2 0.5n 0.2 0.6n 0)
vbank bank_nvss 0 pwl(0 0.2 0.5n 0.2 0.6n 0)

* unselected cell holding 1 on the bl side
xcell cell_bl high low vdd 0 bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

* write driver writing 0, bl and nvss on one node
xdrv drv_bl drv_blb low high drv_bl vdd 0 write_driver

* precharge off and sense amplifier idle
xpre pre_bl high high vdd precharge
xsense sense_bl high low sense_out vdd 0 sense_amp

* bank with its footer off and every plate held
vplate0 plate0 0 0
vplate1 plate1 0 0
vplate2 plate2 0 0
xbank bank_nvss low plate0 plate1 plate2 low 0 boost_bank

.tran 2p 0.8n

.control
save i(vcell) i(vdrv) i(vpre) i(vsense) i(vbank) i(vplate0) i(vplate1) i(vplate2)
run
meas tran q_cell integ i(vcell) from=0.45n to=0.8n
meas tran q_drv integ i(vdrv) from=0.45n to=0.8n
meas tran q_pre integ i(vpre) from=0.45n to=0.8n
meas tran q_sense integ i(vsense) from=0.45n to=0.8n
meas tran q_bank integ i(vbank) from=0.45n to=0.8n
meas tran q_plate0 integ i(vplate0) from=0.45n to=0.8n
meas tran q_plate1 integ i(vplate1) from=0.45n to=0.8n
meas tran q_plate2 integ i(vplate2) from=0.45n to=0.8n
echo block caps $&q_cell $&q_drv $&q_pre $&q_sense $&q_bank $&q_plate0 $&q_plate1 $&q_plate2
.endc
.end
