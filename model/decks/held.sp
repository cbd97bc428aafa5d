Far cell flip behind the footer-held write path

.include "{header}"
.include "{netlist}"
.param tck_ns=10
.include "{root}/benches/phases.spice"

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
vlow low 0 0

* precharge, write enable and their lines as in the far slice
xpre_buf pre_b pre_n vdd 0 sg13g2_buf_8
xwe_gate we_en_i high pre_n vdd 0 sg13g2_and2_2
xwe_buf we_en we_en_i vdd 0 sg13g2_buf_8
cwire_pre_b pre_b 0 9f
cwire_we_en we_en 0 9f
xwe_load_p vdd we_en vdd vdd sg13_lv_pmos w=9.0u l=0.13u as=2.16p ad=2.16p ps=19.8u pd=19.8u
xwe_load_n 0 we_en 0 0 sg13_lv_nmos w=9.0u l=0.13u as=2.16p ad=2.16p ps=19.8u pd=19.8u

* The write driver pulls the precharged bitline into the bank with its footer on. Its
* charge still lifts nvss by a few tens of mV as the far wordline rises, which slows the flip.
xpre bl blb pre_b vdd precharge
xdrv bl blb low we_en nvss vdd 0 write_driver
xbank nvss high low low low low 0 boost_bank

* 16 pitches of bitline to the far cell, and the rest of the column as its capacitance
rcolumn bl far {r_column}
ccolumn bl 0 {c_rest}

* The series source moves the far cell's write trip: the cell sees the bitline minus the
* shift, so a positive shift makes it easier to write. The far wordline is a ramp with the
* far row's 10-90% rise, centred on its 50% time.
vshift far cell_bl 0
vwl wl 0 pwl(0 0 {wl_start}n 0 {wl_end}n {{vdd}})
xcell cell_bl blb wl vdd 0 bitcell
.ic v(xcell.q)={{vdd}} v(xcell.qb)=0

* A tolerance of 1e-3 moves each flip by less than 1.5 ps against 1e-4 (sf, 1.32 V, 125 C).
.option reltol=1e-3
.csparam supply={{vdd}}
.csparam t_ref={t_ref}
.tran 10p {stop}n

.control
save v(xcell.q)
let tenth = supply / 10
foreach shift {shifts}
  alter vshift dc = $shift
  tran 10p {stop}n
  meas tran q_low min v(xcell.q)
  if q_low lt tenth
    meas tran t_written when v(xcell.q)=$&tenth fall=1
    let flip = t_written - t_ref
    echo block held $shift $&flip
  else
    echo block held $shift none
  end
  setplot const
end
.endc
.end
