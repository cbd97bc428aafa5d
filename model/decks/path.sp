Write path resistance

.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0

* write driver writing 0 into the footer-held bank
ifight 0 bl dc 0
vfoot foot_level 0 0
xdrv bl blb low high nvss vdd 0 write_driver
xbank nvss high low low low foot_level 0 boost_bank

.control
foreach current 0 1e-5 2e-5 4e-5
  alter ifight dc = $current
  op
  echo block path $current $&v(bl) $&v(nvss)
end

* the footer holding nvss at a boosted level, for the driver alone
alter vfoot dc = {boosted}
foreach current 0 1e-5 2e-5 4e-5
  alter ifight dc = $current
  op
  echo block path_boosted $current $&v(bl) $&v(nvss)
end
.endc
.end
