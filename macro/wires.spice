* Estimated wire segments

* bitline, one cell pitch of Metal2
* 2.0 um at 2.54 ohm/um and 0.169 fF/um, the kit flow's Metal2 figures
.subckt bitline_wire a b vss
rw a b 5.1
cw1 a vss 0.17f
cw2 b vss 0.17f
.ends bitline_wire

* wordline, one cell pitch of Metal3
* 3.0 um at 1.54 ohm/um and 0.183 fF/um
.subckt wordline_wire a b vss
rw a b 4.6
cw1 a vss 0.275f
cw2 b vss 0.275f
.ends wordline_wire
