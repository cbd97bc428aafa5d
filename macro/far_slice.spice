* Far write slice

.include wires.spice

.subckt far_slice bl blb d we pre_n wl_en nbl_en code0 code1 code2 vbst vfoot vdd vss
* phase buffers and column gates
xpre_buf pre_b pre_n vdd vss sg13g2_buf_8
xwl_buf wl_b wl_en vdd vss sg13g2_buf_4
xwe_gate we_en_i we pre_n vdd vss sg13g2_and2_2
xwe_buf we_en we_en_i vdd vss sg13g2_buf_8
xfire_gate fire_i nbl_en we vdd vss sg13g2_and2_2
xfire_buf fire fire_i vdd vss sg13g2_buf_4

* global lines across 16 columns
cwire_pre_b pre_b vss 9f
cwire_wl_b wl_b vss 9f
cwire_we_en we_en vss 9f
cwire_fire fire vss 9f
cwire_foot foot vss 9f
cwire_plate0 plate0 vss 9f
cwire_plate1 plate1 vss 9f
cwire_plate2 plate2 vss 9f

* inputs of the 15 write drivers left out
xwe_load_p vdd we_en vdd vdd sg13_lv_pmos w=9.0u l=0.13u as=2.16p ad=2.16p ps=19.8u pd=19.8u $ 0.6 um of each type for each of 15 drivers
xwe_load_n vss we_en vss vss sg13_lv_nmos w=9.0u l=0.13u as=2.16p ad=2.16p ps=19.8u pd=19.8u

* far column periphery
xpre bl blb pre_b vdd precharge
xwd bl blb d we_en nvss vdd vss write_driver
xdriver fire pre_b code0 code1 code2 foot plate0 plate1 plate2 vbst vdd vss boost_driver
xbank nvss foot plate0 plate1 plate2 vfoot vss boost_bank

* banks of the other 15 columns on the shared lines
* Each written bitline is an estimated 21 fF on its nvss, as the bitline and junctions of a
* 16-cell column.
xbank_load0 nvss_load0 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load0 nvss_load0 vss 21f
xbank_load1 nvss_load1 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load1 nvss_load1 vss 21f
xbank_load2 nvss_load2 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load2 nvss_load2 vss 21f
xbank_load3 nvss_load3 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load3 nvss_load3 vss 21f
xbank_load4 nvss_load4 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load4 nvss_load4 vss 21f
xbank_load5 nvss_load5 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load5 nvss_load5 vss 21f
xbank_load6 nvss_load6 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load6 nvss_load6 vss 21f
xbank_load7 nvss_load7 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load7 nvss_load7 vss 21f
xbank_load8 nvss_load8 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load8 nvss_load8 vss 21f
xbank_load9 nvss_load9 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load9 nvss_load9 vss 21f
xbank_load10 nvss_load10 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load10 nvss_load10 vss 21f
xbank_load11 nvss_load11 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load11 nvss_load11 vss 21f
xbank_load12 nvss_load12 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load12 nvss_load12 vss 21f
xbank_load13 nvss_load13 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load13 nvss_load13 vss 21f
xbank_load14 nvss_load14 foot plate0 plate1 plate2 vss vss boost_bank
cbl_load14 nvss_load14 vss 21f
xsa bl blb vss sa_out vdd vss sense_amp $ sense enable held low, as in a write cycle

* far column, row 0 next to the periphery
xblw0 bl bl15_0 vss bitline_wire
xblbw0 blb blb15_0 vss bitline_wire
xcell0_15 bl15_0 blb15_0 wl0_15 vdd vss bitcell
xblw1 bl15_0 bl15_1 vss bitline_wire
xblbw1 blb15_0 blb15_1 vss bitline_wire
xcell1_15 bl15_1 blb15_1 wl1_15 vdd vss bitcell
xblw2 bl15_1 bl15_2 vss bitline_wire
xblbw2 blb15_1 blb15_2 vss bitline_wire
xcell2_15 bl15_2 blb15_2 wl2_15 vdd vss bitcell
xblw3 bl15_2 bl15_3 vss bitline_wire
xblbw3 blb15_2 blb15_3 vss bitline_wire
xcell3_15 bl15_3 blb15_3 wl3_15 vdd vss bitcell
xblw4 bl15_3 bl15_4 vss bitline_wire
xblbw4 blb15_3 blb15_4 vss bitline_wire
xcell4_15 bl15_4 blb15_4 wl4_15 vdd vss bitcell
xblw5 bl15_4 bl15_5 vss bitline_wire
xblbw5 blb15_4 blb15_5 vss bitline_wire
xcell5_15 bl15_5 blb15_5 wl5_15 vdd vss bitcell
xblw6 bl15_5 bl15_6 vss bitline_wire
xblbw6 blb15_5 blb15_6 vss bitline_wire
xcell6_15 bl15_6 blb15_6 wl6_15 vdd vss bitcell
xblw7 bl15_6 bl15_7 vss bitline_wire
xblbw7 blb15_6 blb15_7 vss bitline_wire
xcell7_15 bl15_7 blb15_7 wl7_15 vdd vss bitcell
xblw8 bl15_7 bl15_8 vss bitline_wire
xblbw8 blb15_7 blb15_8 vss bitline_wire
xcell8_15 bl15_8 blb15_8 wl8_15 vdd vss bitcell
xblw9 bl15_8 bl15_9 vss bitline_wire
xblbw9 blb15_8 blb15_9 vss bitline_wire
xcell9_15 bl15_9 blb15_9 wl9_15 vdd vss bitcell
xblw10 bl15_9 bl15_10 vss bitline_wire
xblbw10 blb15_9 blb15_10 vss bitline_wire
xcell10_15 bl15_10 blb15_10 wl10_15 vdd vss bitcell
xblw11 bl15_10 bl15_11 vss bitline_wire
xblbw11 blb15_10 blb15_11 vss bitline_wire
xcell11_15 bl15_11 blb15_11 wl11_15 vdd vss bitcell
xblw12 bl15_11 bl15_12 vss bitline_wire
xblbw12 blb15_11 blb15_12 vss bitline_wire
xcell12_15 bl15_12 blb15_12 wl12_15 vdd vss bitcell
xblw13 bl15_12 bl15_13 vss bitline_wire
xblbw13 blb15_12 blb15_13 vss bitline_wire
xcell13_15 bl15_13 blb15_13 wl13_15 vdd vss bitcell
xblw14 bl15_13 bl15_14 vss bitline_wire
xblbw14 blb15_13 blb15_14 vss bitline_wire
xcell14_15 bl15_14 blb15_14 wl14_15 vdd vss bitcell
xblw15 bl15_14 bl15_15 vss bitline_wire
xblbw15 blb15_14 blb15_15 vss bitline_wire
xcell15_15 bl15_15 blb15_15 wl15_15 vdd vss bitcell

* unselected wordlines of the far column
* Each runs 16 pitches to the far column, without the gates of its other cells, since
* only the driver's pull-down holds it low against the bitline's coupling.
xwl0 vss vdd wl_b wl0 vdd vss wl_driver
xwlw0 wl0 wl0_15 vss wordline_run
xwl1 vss vdd wl_b wl1 vdd vss wl_driver
xwlw1 wl1 wl1_15 vss wordline_run
xwl2 vss vdd wl_b wl2 vdd vss wl_driver
xwlw2 wl2 wl2_15 vss wordline_run
xwl3 vss vdd wl_b wl3 vdd vss wl_driver
xwlw3 wl3 wl3_15 vss wordline_run
xwl4 vss vdd wl_b wl4 vdd vss wl_driver
xwlw4 wl4 wl4_15 vss wordline_run
xwl5 vss vdd wl_b wl5 vdd vss wl_driver
xwlw5 wl5 wl5_15 vss wordline_run
xwl6 vss vdd wl_b wl6 vdd vss wl_driver
xwlw6 wl6 wl6_15 vss wordline_run
xwl7 vss vdd wl_b wl7 vdd vss wl_driver
xwlw7 wl7 wl7_15 vss wordline_run
xwl8 vss vdd wl_b wl8 vdd vss wl_driver
xwlw8 wl8 wl8_15 vss wordline_run
xwl9 vss vdd wl_b wl9 vdd vss wl_driver
xwlw9 wl9 wl9_15 vss wordline_run
xwl10 vss vdd wl_b wl10 vdd vss wl_driver
xwlw10 wl10 wl10_15 vss wordline_run
xwl11 vss vdd wl_b wl11 vdd vss wl_driver
xwlw11 wl11 wl11_15 vss wordline_run
xwl12 vss vdd wl_b wl12 vdd vss wl_driver
xwlw12 wl12 wl12_15 vss wordline_run
xwl13 vss vdd wl_b wl13 vdd vss wl_driver
xwlw13 wl13 wl13_15 vss wordline_run
xwl14 vss vdd wl_b wl14 vdd vss wl_driver
xwlw14 wl14 wl14_15 vss wordline_run

* far row
xwl15 vdd vdd wl_b wl15 vdd vss wl_driver
xwlw15_0 wl15 wl15_0 vss wordline_wire
xwlw15_1 wl15_0 wl15_1 vss wordline_wire
xwlw15_2 wl15_1 wl15_2 vss wordline_wire
xwlw15_3 wl15_2 wl15_3 vss wordline_wire
xwlw15_4 wl15_3 wl15_4 vss wordline_wire
xwlw15_5 wl15_4 wl15_5 vss wordline_wire
xwlw15_6 wl15_5 wl15_6 vss wordline_wire
xwlw15_7 wl15_6 wl15_7 vss wordline_wire
xwlw15_8 wl15_7 wl15_8 vss wordline_wire
xwlw15_9 wl15_8 wl15_9 vss wordline_wire
xwlw15_10 wl15_9 wl15_10 vss wordline_wire
xwlw15_11 wl15_10 wl15_11 vss wordline_wire
xwlw15_12 wl15_11 wl15_12 vss wordline_wire
xwlw15_13 wl15_12 wl15_13 vss wordline_wire
xwlw15_14 wl15_13 wl15_14 vss wordline_wire
xwlw15_15 wl15_14 wl15_15 vss wordline_wire

* far-row cells of the other columns
xcell15_0 bl0_15 blb0_15 wl15_0 vdd vss bitcell
xcol0 bl0_15 blb0_15 pre_b vdd vss side_column
xcell15_1 bl1_15 blb1_15 wl15_1 vdd vss bitcell
xcol1 bl1_15 blb1_15 pre_b vdd vss side_column
xcell15_2 bl2_15 blb2_15 wl15_2 vdd vss bitcell
xcol2 bl2_15 blb2_15 pre_b vdd vss side_column
xcell15_3 bl3_15 blb3_15 wl15_3 vdd vss bitcell
xcol3 bl3_15 blb3_15 pre_b vdd vss side_column
xcell15_4 bl4_15 blb4_15 wl15_4 vdd vss bitcell
xcol4 bl4_15 blb4_15 pre_b vdd vss side_column
xcell15_5 bl5_15 blb5_15 wl15_5 vdd vss bitcell
xcol5 bl5_15 blb5_15 pre_b vdd vss side_column
xcell15_6 bl6_15 blb6_15 wl15_6 vdd vss bitcell
xcol6 bl6_15 blb6_15 pre_b vdd vss side_column
xcell15_7 bl7_15 blb7_15 wl15_7 vdd vss bitcell
xcol7 bl7_15 blb7_15 pre_b vdd vss side_column
xcell15_8 bl8_15 blb8_15 wl15_8 vdd vss bitcell
xcol8 bl8_15 blb8_15 pre_b vdd vss side_column
xcell15_9 bl9_15 blb9_15 wl15_9 vdd vss bitcell
xcol9 bl9_15 blb9_15 pre_b vdd vss side_column
xcell15_10 bl10_15 blb10_15 wl15_10 vdd vss bitcell
xcol10 bl10_15 blb10_15 pre_b vdd vss side_column
xcell15_11 bl11_15 blb11_15 wl15_11 vdd vss bitcell
xcol11 bl11_15 blb11_15 pre_b vdd vss side_column
xcell15_12 bl12_15 blb12_15 wl15_12 vdd vss bitcell
xcol12 bl12_15 blb12_15 pre_b vdd vss side_column
xcell15_13 bl13_15 blb13_15 wl15_13 vdd vss bitcell
xcol13 bl13_15 blb13_15 pre_b vdd vss side_column
xcell15_14 bl14_15 blb14_15 wl15_14 vdd vss bitcell
xcol14 bl14_15 blb14_15 pre_b vdd vss side_column
.ends far_slice

* One column beside the far one, from its precharge to its row-15 cell. The write driver,
* bank and sense amplifier are left out, since they act on the far row only through the
* wordline, and a cell loads its wordline alike whether it is read or written.
.subckt side_column bl blb pre_b vdd vss
xpre top_bl top_blb pre_b vdd precharge
xblw top_bl bl vss bitline_run
xblbw top_blb blb vss bitline_run

* pass gates of the 15 unselected cells, their sources low as in cells holding 0
xpg_bl  bl  vss vss vss sg13_lv_nmos w=2.25u l=0.20u as=1.099p ad=1.508p ps=12.15u pd=20.1u $ 15 pass gates of 0.15/0.20 with the cell's junctions
xpg_blb blb vss vss vss sg13_lv_nmos w=2.25u l=0.20u as=1.099p ad=1.508p ps=12.15u pd=20.1u
.ends side_column

* 16 bitline pitches, each with the wiring capacitance of one extracted tile (0.46 fF)
.subckt bitline_run a b vss
xw0 a n0 vss bitline_wire
cw0 n0 vss 0.46f
xw1 n0 n1 vss bitline_wire
cw1 n1 vss 0.46f
xw2 n1 n2 vss bitline_wire
cw2 n2 vss 0.46f
xw3 n2 n3 vss bitline_wire
cw3 n3 vss 0.46f
xw4 n3 n4 vss bitline_wire
cw4 n4 vss 0.46f
xw5 n4 n5 vss bitline_wire
cw5 n5 vss 0.46f
xw6 n5 n6 vss bitline_wire
cw6 n6 vss 0.46f
xw7 n6 n7 vss bitline_wire
cw7 n7 vss 0.46f
xw8 n7 n8 vss bitline_wire
cw8 n8 vss 0.46f
xw9 n8 n9 vss bitline_wire
cw9 n9 vss 0.46f
xw10 n9 n10 vss bitline_wire
cw10 n10 vss 0.46f
xw11 n10 n11 vss bitline_wire
cw11 n11 vss 0.46f
xw12 n11 n12 vss bitline_wire
cw12 n12 vss 0.46f
xw13 n12 n13 vss bitline_wire
cw13 n13 vss 0.46f
xw14 n13 n14 vss bitline_wire
cw14 n14 vss 0.46f
xw15 n14 b vss bitline_wire
cw15 b vss 0.46f
.ends bitline_run

* 16 wordline pitches, each with the wiring capacitance of one extracted tile (1.23 fF)
.subckt wordline_run a b vss
xw0 a n0 vss wordline_wire
cw0 n0 vss 1.23f
xw1 n0 n1 vss wordline_wire
cw1 n1 vss 1.23f
xw2 n1 n2 vss wordline_wire
cw2 n2 vss 1.23f
xw3 n2 n3 vss wordline_wire
cw3 n3 vss 1.23f
xw4 n3 n4 vss wordline_wire
cw4 n4 vss 1.23f
xw5 n4 n5 vss wordline_wire
cw5 n5 vss 1.23f
xw6 n5 n6 vss wordline_wire
cw6 n6 vss 1.23f
xw7 n6 n7 vss wordline_wire
cw7 n7 vss 1.23f
xw8 n7 n8 vss wordline_wire
cw8 n8 vss 1.23f
xw9 n8 n9 vss wordline_wire
cw9 n9 vss 1.23f
xw10 n9 n10 vss wordline_wire
cw10 n10 vss 1.23f
xw11 n10 n11 vss wordline_wire
cw11 n11 vss 1.23f
xw12 n11 n12 vss wordline_wire
cw12 n12 vss 1.23f
xw13 n12 n13 vss wordline_wire
cw13 n13 vss 1.23f
xw14 n13 n14 vss wordline_wire
cw14 n14 vss 1.23f
xw15 n14 b vss wordline_wire
cw15 b vss 1.23f
.ends wordline_run
