gaiter-bitline datasheet
========================

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM on IHP SG13G2 low-voltage
devices, with a negative-bitline write assist. Every figure on this page is from
ngspice on the schematic with estimated wire loads (no layout has been drawn), and
names the bench and corner that produced it. The runs are `signoff sim` runs of the
project's configuration unless a line says otherwise.

Operation
---------

A rising clk edge registers addr, din, we and code. Four phase inputs from outside then
time the cycle. While pre_n is low the bitlines are precharged and equalised. While
wl_en is high the addressed wordline is on. In a write cycle the write driver of every
column pulls one bitline to the column's nvss node, and nbl_en fires the column's boost
bank, which drives nvss below ground by an amount set by code. In a read cycle sa_en
fires the sense amplifiers, and dout holds the read data until the next read.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - rising edge registers addr, din, we and code
   * - addr[3:0]
     - in
     - word address
   * - din[15:0]
     - in
     - write data
   * - we
     - in
     - 1 writes, 0 reads
   * - code[2:0]
     - in
     - boost code, 7 strongest, default 6
   * - pre_n
     - in
     - precharge and equalise while low
   * - wl_en
     - in
     - wordline enable, its high time is the wordline pulse
   * - sa_en
     - in
     - sense enable, acts only in a read cycle
   * - nbl_en
     - in
     - boost fire, acts only in a write cycle
   * - dout[15:0]
     - out
     - read data, held until the next read
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Timing at 100 MHz
-----------------

Times are from the clk rising edge. At 150 MHz the same edges are used.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises (ns)
     - Falls (ns)
   * - clk
     - 0
     - half the period
   * - pre_n
     - 1.0
     - 4.8
   * - wl_en
     - 1.2
     - 4.2
   * - nbl_en
     - 1.8
     - 4.7
   * - sa_en
     - 2.6
     - 4.8

Measured figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Run
   * - checkerboard and inverse, 256 cells, 100 and 150 MHz
     - 0 bits
     - 0 bits
     - pattern, tt, schematic
   * - read access, far word and bit
     - 4.5 ns
     - 3.06 (tt), 3.39 (ss_cold), 3.21 (sf_cold), 3.18 (fs_hot), 2.91 (ff_hot)
     - read, worst of -40 and 125 C, schematic
   * - far-cell write, default code
     - 3.0 ns
     - 0.09 (tt), 0.14 (ss_cold), 0.12 (sf_cold), 0.07 (ff_hot), 0.10 (fs_hot)
     - write, worst of -40 and 125 C, schematic, CI sign-off run
   * - bitline low level at code 7
     - -350 mV or higher
     - -278 mV (tt), -296 mV (ff_hot)
     - nbl, schematic
   * - unselected high-node dip at code 7
     - 150 mV
     - 11.4 mV (ff_hot)
     - nbl, ff_hot, schematic
   * - NBL headroom
     - 80 mV (mean - 3 sigma)
     - 397 mV (ss_cold), 366 mV (sf_cold), 30 samples each
     - ewm, mean - 3 sigma, schematic, CI sign-off run
   * - NBL headroom, nominal
     -
     - 466 mV (ss_cold), 432 mV (sf_cold)
     - ewm, no mismatch, schematic
   * - extended write margin, nominal
     -
     - +259 mV (ss_cold), +222 mV (sf_cold)
     - ewm, no mismatch, schematic
   * - bitline level at the default code, nominal
     -
     - -207 mV (ss_cold), -211 mV (sf_cold)
     - ewm, no mismatch, schematic
   * - read static noise margin at 1.08 V
     - 100 mV (mean - 3 sigma)
     - 144 mV (ff_hot), 136 mV (fs_hot), 190 mV (tt)
     - snm, 30 samples each, schematic, CI sign-off run (tt from a bench run)
   * - supply power, alternating writes and reads
     - 600 uW
     - 324 uW
     - power, tt, schematic
   * - standby leakage (stretch)
     - 1 uA
     - 8.6 uA, not met
     - leak, ff_hot, schematic

Boost levels
------------

The boost level at one code is the driver swing times the selected share of the bank over
the whole nvss capacitance. A scratch sweep of the nbl bench over codes 0 to 7 at ss_cold
(not a bench of the configuration) gave -17 to -237 mV, about 31.5 mV a code, with the
default code 6 at -207 mV. At ff_hot code 7 reaches -296 mV, about 40 mV a code.

Waveforms
---------

The two plots are made by tools/plot_datasheet.py (`make plots`), which reruns the write
bench at ss_cold, -40 C and the nbl bench at ff_hot on the schematic with the plotted
nodes saved.

.. image:: plots/write_ss_cold.png

At ss_cold the far cell flips about 0.1 ns after its wordline rises, before the boost
arrives at about 2.5 ns, so the default code adds margin but is not needed at the
nominal point. The boost then decays in about 0.3 ns, because the written cell drains
the bitline through its pass gate and pull-down.

.. image:: plots/nbl_ff_hot.png

At ff_hot code 7 takes the written bitline to -296 mV. When the boost is released, nvss
rises by about 0.2 V for a few hundred picoseconds, after the wordline is off.

Known limitations
-----------------

The first-cut bitcell writes the far cell without any boost at every corner, with an
extended write margin of about +220 mV at sf_cold. The weakest passing code of the margin
screen would then be 0 on every good die. The standby leakage misses its stretch limit,
mostly through the array's own leakage at 125 C.
