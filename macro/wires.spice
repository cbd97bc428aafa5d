* Estimated wire resistance

* The drawn bitcell tile carries the bitline and wordline capacitance, and extraction
* gives capacitance only, so these segments keep just the resistance of one pitch.

* bitline, one 2.86 um cell pitch of Metal2 at 2.54 ohm/um, the kit flow's figure
.subckt bitline_wire a b vss
rw a b 7.3
.ends bitline_wire

* wordline, one 2.82 um cell pitch of Metal3 at 1.54 ohm/um
.subckt wordline_wire a b vss
rw a b 4.3
.ends wordline_wire
