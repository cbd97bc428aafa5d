* Negative-bitline boost bank

.subckt boost_bank nvss foot plate0 plate1 plate2 vfoot vss
* footer
xnfoot nvss foot vfoot vss sg13_lv_nmos w=2.0u l=0.13u as=0.48p ad=0.48p ps=4.48u pd=4.48u $ sinks a written bitline's charge in a few hundred ps

* bank, 1-2-4 units on the shared plate lines
xc0a nvss plate0 cap_cmim w=1.97u l=1.97u $ 3.9 um2, three times the MIM.f minimum, so the far cell's fight lifts nvss slowly
xc1a nvss plate1 cap_cmim w=1.97u l=1.97u
xc1b nvss plate1 cap_cmim w=1.97u l=1.97u
xc2a nvss plate2 cap_cmim w=1.97u l=1.97u
xc2b nvss plate2 cap_cmim w=1.97u l=1.97u
xc2c nvss plate2 cap_cmim w=1.97u l=1.97u
xc2d nvss plate2 cap_cmim w=1.97u l=1.97u

* ballast
xcbal nvss vss cap_cmim w=3.6u l=26.5u $ about 145 fF, keeps code 7 within the 1.6 V device rating at 1.32 V, -40 C
.ends boost_bank
