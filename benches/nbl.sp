NBL floor, unselected-cell disturb and device voltage

.param tck_ns=10
.param code=7
.param hold_far=0
.include phases.spice
.include ../macro/far_slice.spice

* supplies
vdd vdd 0 {vdd}
vbst vbst 0 {vdd}
vfoot vfoot 0 0

* data and write enable, registered at 0.2 ns
vd_s  d_s  0 pwl(0 {vdd} 0.15n {vdd} 0.25n 0)
vwe_s we_s 0 pwl(0 0 0.15n 0 0.25n {vdd})
xd_drv  d  d_s  vdd 0 sg13g2_buf_2
xwe_drv we we_s vdd 0 sg13g2_buf_2

* boost code, the strongest unless set
vcode0_s code0_s 0 {vdd*(code-2*floor(code/2))}
vcode1_s code1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2_s code2_s 0 {vdd*floor(code/4)}
xcode0_drv code0 code0_s vdd 0 sg13g2_buf_2
xcode1_drv code1 code1_s vdd 0 sg13g2_buf_2
xcode2_drv code2 code2_s vdd 0 sg13g2_buf_2

* far slice
xslice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd 0 far_slice

* far cell held unwritten, a bench variant only
* With hold_far=1 the far cell's qb is clamped to ground through 100 ohm, so its own pull-up
* keeps q high and fights the written bitline for the whole pulse, as in a failed write.
rhold_qb xslice.xcell15_15.qb 0 {hold_far > 0.5 ? 100 : 1e12}

* stored data: the far cell holds 1, the cell at the driver 1, the other unselected cells 0
.ic v(xslice.xcell15_15.q)={vdd} v(xslice.xcell15_15.qb)=0
.ic v(xslice.xcell0_15.q)={vdd} v(xslice.xcell0_15.qb)=0
.ic v(xslice.xcell1_15.q)=0 v(xslice.xcell1_15.qb)={vdd}
.ic v(xslice.xcell2_15.q)=0 v(xslice.xcell2_15.qb)={vdd}
.ic v(xslice.xcell3_15.q)=0 v(xslice.xcell3_15.qb)={vdd}
.ic v(xslice.xcell4_15.q)=0 v(xslice.xcell4_15.qb)={vdd}
.ic v(xslice.xcell5_15.q)=0 v(xslice.xcell5_15.qb)={vdd}
.ic v(xslice.xcell6_15.q)=0 v(xslice.xcell6_15.qb)={vdd}
.ic v(xslice.xcell7_15.q)=0 v(xslice.xcell7_15.qb)={vdd}
.ic v(xslice.xcell8_15.q)=0 v(xslice.xcell8_15.qb)={vdd}
.ic v(xslice.xcell9_15.q)=0 v(xslice.xcell9_15.qb)={vdd}
.ic v(xslice.xcell10_15.q)=0 v(xslice.xcell10_15.qb)={vdd}
.ic v(xslice.xcell11_15.q)=0 v(xslice.xcell11_15.qb)={vdd}
.ic v(xslice.xcell12_15.q)=0 v(xslice.xcell12_15.qb)={vdd}
.ic v(xslice.xcell13_15.q)=0 v(xslice.xcell13_15.qb)={vdd}
.ic v(xslice.xcell14_15.q)=0 v(xslice.xcell14_15.qb)={vdd}

.csparam supply={vdd}
.tran 10p 6n

.control
* list this run's transistors and their nodes
* An earlier run's files in this folder are removed first. The listing is removed once read,
* because the kit's model cards, one set for each instance, make it about 20 MB. The scan sets
* scan_nodes empty and later prints no device_mv when the listing is missing, empty or unreadable.
shell rm -f scan_listing.txt scan.raw
listing runnable > scan_listing.txt
shell python3 $ROOT/tools/device_scan.py nodes scan_listing.txt scan_devices.txt scan_saves.txt
shell rm -f scan_listing.txt
source scan_saves.txt

* save the measured nodes and every transistor node
save v(bl) v(xslice.nvss) v(xslice.bl15_15) v(xslice.wl15_15)
+ v(xslice.xcell0_15.q) v(xslice.xcell1_15.qb) v(xslice.xcell2_15.qb) v(xslice.xcell3_15.qb)
+ v(xslice.xcell4_15.qb) v(xslice.xcell5_15.qb) v(xslice.xcell6_15.qb) v(xslice.xcell7_15.qb)
+ v(xslice.xcell8_15.qb) v(xslice.xcell9_15.qb) v(xslice.xcell10_15.qb) v(xslice.xcell11_15.qb)
+ v(xslice.xcell12_15.qb) v(xslice.xcell13_15.qb) v(xslice.xcell14_15.qb) $scan_nodes
run

* scan every transistor at all six terminal pairs over the whole run
set filetype=binary
write scan.raw
shell python3 $ROOT/tools/device_scan.py scan scan_devices.txt scan.raw

* lowest written-bitline level at the driver
meas tran vbl_min min v(bl) from=1n to=6n

* written bitline when the far wordline falls, the higher of its two ends
let half = supply / 2
meas tran vbl_end find v(bl) when v(xslice.wl15_15)=$&half fall=1
meas tran vbl_far_end find v(xslice.bl15_15) when v(xslice.wl15_15)=$&half fall=1
if vbl_far_end gt vbl_end
  let vbl_end = vbl_far_end
end

* deepest dip among the high nodes of the unselected cells
meas tran high0 min v(xslice.xcell0_15.q) from=1n to=6n
let lowest = high0
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran high min v(xslice.xcell{$row}_15.qb) from=1n to=6n
  if high lt lowest
    let lowest = high
  end
end

* gate-oxide stress
* A gate at vdd over a drain or source on the boosted nodes sees vdd plus the boost. The
* time is that during which nvss stays 50 mV below ground, zero when it never does.
meas tran nvss_min min v(xslice.nvss) from=1n to=6n
let oxide_time_ns = 0
if nvss_min lt -0.05
  meas tran stress_on when v(xslice.nvss)=-0.05 fall=1
  meas tran stress_off when v(xslice.nvss)=-0.05 rise=1
  let oxide_time_ns = 1e9 * (stress_off - stress_on)
end

let vbl_min_mv = 1000 * vbl_min
let vbl_end_mv = 1000 * vbl_end
let dip_mv = 1000 * (supply - lowest)
print vbl_min_mv vbl_end_mv dip_mv oxide_time_ns
.endc
