Crossings
=========

The corners of the specification pair slow transistors with cold and fast ones with hot. The crossings below pair them the other way, and set the passive corner against the transistors, so that a block which only works at the paired corners is found before the corners count as closed. Each block's shortest bench is run once at each crossing and at the sign-off corner ss_cold, at exactly the crossing's own temperature and supply.

These runs are not part of CI. They are made with ``signoff sim`` on benches/crossings.toml, which includes the macro's sign-off configuration and adds the crossing corners. This page is written by tools/crossings.py, and you can repeat the runs with the command below. The output of each run is kept in build/crossings/, one log a bench and crossing (for example build/crossings/write_slow_hot.log).

.. code-block:: sh

   make crossings

Every figure is a nominal run without mismatch. The netlist column says which of the bench's cells signoff simulated from their extracted layout, and that the others were simulated from their schematics. The read margin limit of the specification is on the mean - 3 sigma of mismatch samples, so the nominal snm figure is compared with it here only as a first look, and its verdict is marked nominal. Every other result is signoff's own verdict on the specification's row at that crossing.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
   * - snm
     - bitcell
   * - write
     - write driver, boost bank and driver, wordline driver
   * - nbl
     - write driver, boost bank and driver at the strongest code (7)
   * - read
     - wordline driver, precharge, sense amplifier

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Condition
     - Bench
     - Figure
     - Value
     - Limit
     - Result
     - Netlist
   * - ss_cold
     - ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
     - snm
     - snm.read_mv
     - 267.4 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - ss_cold
     - ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
     - write
     - write.flip_ns
     - 0.326 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - ss_cold
     - ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.vbl_min_mv
     - -239.7 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - ss_cold
     - ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.dip_mv
     - 5.5 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - ss_cold
     - ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
     - read
     - read.access_ns
     - 3.383 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest
   * - slow_hot
     - ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs
     - snm
     - snm.read_mv
     - 267.3 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - slow_hot
     - ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs
     - write
     - write.flip_ns
     - 0.5744 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - slow_hot
     - ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.vbl_min_mv
     - -235.2 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - slow_hot
     - ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.dip_mv
     - 5.843 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - slow_hot
     - ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs
     - read
     - read.access_ns
     - 3.349 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res bcs, cap wcs, hbt bcs
     - snm
     - snm.read_mv
     - 240.3 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res bcs, cap wcs, hbt bcs
     - write
     - write.flip_ns
     - 0.4671 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.vbl_min_mv
     - -236.1 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.dip_mv
     - 6.015 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - fast_hot_low
     - ff, 1.08 V, 125 C, res bcs, cap wcs, hbt bcs
     - read
     - read.access_ns
     - 3.059 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res bcs, cap wcs, hbt bcs
     - snm
     - snm.read_mv
     - 315.6 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res bcs, cap wcs, hbt bcs
     - write
     - write.flip_ns
     - 0.2156 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.vbl_min_mv
     - -300.9 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.dip_mv
     - 7.694 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - fast_cold_high
     - ff, 1.32 V, -40 C, res bcs, cap wcs, hbt bcs
     - read
     - read.access_ns
     - 2.864 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest
   * - fast_small_cap
     - ff, 1.32 V, 125 C, res wcs, cap bcs, hbt wcs
     - snm
     - snm.read_mv
     - 300.4 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - fast_small_cap
     - ff, 1.32 V, 125 C, res wcs, cap bcs, hbt wcs
     - write
     - write.flip_ns
     - 0.8764 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - fast_small_cap
     - ff, 1.32 V, 125 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.vbl_min_mv
     - -195.1 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - fast_small_cap
     - ff, 1.32 V, 125 C, res wcs, cap bcs, hbt wcs
     - nbl
     - nbl.dip_mv
     - 7.363 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - fast_small_cap
     - ff, 1.32 V, 125 C, res wcs, cap bcs, hbt wcs
     - read
     - read.access_ns
     - 2.908 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest
   * - slow_large_cap
     - ss, 1.08 V, -40 C, res bcs, cap wcs, hbt bcs
     - snm
     - snm.read_mv
     - 267.4 mV
     - at least 100 mV (rsnm)
     - met (nominal)
     - extracted
   * - slow_large_cap
     - ss, 1.08 V, -40 C, res bcs, cap wcs, hbt bcs
     - write
     - write.flip_ns
     - 0.3276 ns
     - at most 3 ns (write_far)
     - met
     - extracted bitcell, schematic rest
   * - slow_large_cap
     - ss, 1.08 V, -40 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.vbl_min_mv
     - -245.8 mV
     - at least -350 mV (nbl_floor)
     - met
     - extracted bitcell, schematic rest
   * - slow_large_cap
     - ss, 1.08 V, -40 C, res bcs, cap wcs, hbt bcs
     - nbl
     - nbl.dip_mv
     - 5.601 mV
     - at most 150 mV (nbl_disturb)
     - met
     - extracted bitcell, schematic rest
   * - slow_large_cap
     - ss, 1.08 V, -40 C, res bcs, cap wcs, hbt bcs
     - read
     - read.access_ns
     - 3.383 ns
     - at most 4.5 ns (read_access)
     - met
     - extracted bitcell, schematic rest

Every row was met at every crossing.

Every run gave its figures.
