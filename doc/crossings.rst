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
   * - fast_hot_low
     - ff, 1.08 V, 125 C
     - snm
     - snm.read_mv
     - 96 mV
     - at least 100 mV (rsnm)
     - missed (nominal)
     - schematic

The following rows were missed:

- snm.read_mv at fast_hot_low: 96 mV, limit at least 100 mV (rsnm)

Every run gave its figures.
