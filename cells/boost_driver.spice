* Boost plate driver, shared by the 16 banks

.subckt boost_driver fire pre code0 code1 code2 foot plate0 plate1 plate2 vbst vdd vss
* any code bit set
xpa1 any_n1 code0 vdd    vdd sg13_lv_pmos w=0.9u l=0.13u as=0.216p ad=0.216p ps=2.28u pd=2.28u
xpa2 any_n2 code1 any_n1 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.216p ad=0.216p ps=2.28u pd=2.28u
xpa3 none   code2 any_n2 vdd sg13_lv_pmos w=0.9u l=0.13u as=0.216p ad=0.216p ps=2.28u pd=2.28u
xna1 none   code0 vss    vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xna2 none   code1 vss    vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xna3 none   code2 vss    vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xpi  any    none  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xni  any    none  vss    vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u

* footer gate, 16 footers of 2 um
* Code 0 keeps the footers on, so the bank never fires and the write driver is a plain
* pull-down to ground for the whole pulse.
xpf  foot fire vdd    vdd sg13_lv_pmos w=10.8u l=0.13u as=2.6p ad=2.6p ps=22.5u pd=22.5u $ about 120 fF of footer and plate-gate load and 10 fF of Metal3
xpfa foot any  vdd    vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ static hold at code 0
xnf  foot fire foot_m vss sg13_lv_nmos w=10.8u l=0.13u as=2.6p ad=2.6p ps=22.5u pd=22.5u $ two in series act as the former 5.4 um pull-down
xnfa foot_m any vss   vss sg13_lv_nmos w=10.8u l=0.13u as=2.6p ad=2.6p ps=22.5u pd=22.5u

* plate hold until precharge
* The footers return when fire falls, inside the wordline pulse, but the plates stay down
* until precharge, so their release edge never reaches a bitline that a cell still sees.
* keep = foot and (keep or not pre), low from the boost to the next precharge.
xpp  pre_n pre    vdd    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnp  pre_n pre    vss    vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xpk1 keep_n foot  vdd    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpk2 keep_n keep  keep_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xpk3 keep_m pre_n vdd    vdd sg13_lv_pmos w=0.6u l=0.13u as=0.144p ad=0.144p ps=1.68u pd=1.68u
xnk1 keep_n foot  keep_s vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnk2 keep_s keep  vss    vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnk3 keep_s pre_n vss    vss sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xpkb keep keep_n  vdd    vdd sg13_lv_pmos w=1.0u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ 18 um of plate-gate load, which only moves 1.9 ns after the footers
xnkb keep keep_n  vss    vss sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u

* plate drivers, one unit driver for each bank unit on a plate
* A single driver scaled to its plate fell 110 ps later on plate2 than on plate0 at
* ss_cold, because the wide devices are slower for their width, so code 4 boosted later
* than code 3. Repeated unit drivers make every plate fall together.
xplate0a plate0 foot keep code0 vbst vdd vss boost_plate
xplate1a plate1 foot keep code1 vbst vdd vss boost_plate
xplate1b plate1 foot keep code1 vbst vdd vss boost_plate
xplate2a plate2 foot keep code2 vbst vdd vss boost_plate
xplate2b plate2 foot keep code2 vbst vdd vss boost_plate
xplate2c plate2 foot keep code2 vbst vdd vss boost_plate
xplate2d plate2 foot keep code2 vbst vdd vss boost_plate
.ends boost_driver

* A unit plate driver rests at vbst and pulls its plate to vss once the footer is off and
* its code bit is set. It holds it down until keep returns at precharge. Both gates take
* foot directly, so the plate moves only after the footer has.
.subckt boost_plate plate foot keep code vbst vdd vss
* code bit
xpc code_n code vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnc code_n code vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u

* pull-down select on vdd, sel = code and not (foot and keep)
xps1 sel_m foot   vdd   vdd sg13_lv_pmos w=3.6u l=0.13u as=0.864p ad=0.864p ps=7.44u pd=7.44u $ drives the 12 um plate NMOS
xps3 sel_m keep   vdd   vdd sg13_lv_pmos w=0.25u l=0.13u as=0.06p ad=0.06p ps=0.98u pd=0.98u $ holds sel after the footers return
xps2 sel   code_n sel_m vdd sg13_lv_pmos w=3.6u l=0.13u as=0.864p ad=0.864p ps=7.44u pd=7.44u
xns1 sel   foot   sel_s vss sg13_lv_nmos w=1.8u l=0.13u as=0.432p ad=0.432p ps=3.96u pd=3.96u $ two in series act as one 0.9 um device
xns3 sel_s keep   vss   vss sg13_lv_nmos w=1.8u l=0.13u as=0.432p ad=0.432p ps=3.96u pd=3.96u
xns2 sel   code_n vss   vss sg13_lv_nmos w=0.9u l=0.13u as=0.216p ad=0.216p ps=2.28u pd=2.28u

* pull-up release on vbst, rel = code and not (foot and keep)
xpr1 rel_m foot   vbst  vbst sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u $ its inputs reach only vdd, so with vbst above vdd it leaks a little
xpr3 rel_m keep   vbst  vbst sg13_lv_pmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u
xpr2 rel   code_n rel_m vbst sg13_lv_pmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr1 rel   foot   rel_s vss  sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr3 rel_s keep   vss   vss  sg13_lv_nmos w=0.3u l=0.13u as=0.072p ad=0.072p ps=1.08u pd=1.08u
xnr2 rel   code_n vss   vss  sg13_lv_nmos w=0.15u l=0.13u as=0.036p ad=0.036p ps=0.78u pd=0.78u

* plate driver, 16 banks
xp plate rel vbst vbst sg13_lv_pmos w=1.8u l=0.26u as=0.432p ad=0.432p ps=3.96u pd=3.96u $ weak, so the footers absorb the release edge
xn plate sel vss  vss  sg13_lv_nmos w=12u l=0.13u as=2.88p ad=2.88p ps=24.5u pd=24.5u $ 12 um for one unit in each of the 16 banks
.ends boost_plate
