gaiter-bitline datasheet
========================

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM on IHP SG13G2 low-voltage
devices, with a negative-bitline write assist. Every figure on this page is from ngspice
and names the bench and corner that produced it. The bitcell in every bench is the
extracted netlist of the drawn tile (capacitance only), and the periphery is simulated
from its schematic with estimated wire loads. Unless a line says otherwise, the figures
come from the clean-clone CI run of ``signoff run`` on 8 cores.

Operation
---------

A rising clk edge registers addr, din, we and code. Four phase inputs from outside then
time the cycle. While pre_n is low the bitlines are precharged and equalised. While
wl_en is high the addressed wordline is on. In a write cycle the write driver of every
column pulls one bitline to the column's nvss node, and nbl_en fires the boost, which
drives every column's nvss below ground by an amount set by code. One boost driver
swings the three plate lines that all 16 banks share. In a read cycle sa_en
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
   * - checkerboard and inverse, 256 cells
     - 0 bits
     - 0 bits at every corner, and at 150 MHz at ss_cold
     - pattern
   * - read access, far word and bit
     - 4.5 ns
     - 3.06 (tt), 3.38 (ss_cold), 3.22 (sf_cold), 3.18 (fs_hot), 2.91 (ff_hot)
     - read on the read slice, worst of -40 and 125 C
   * - far-cell write, default code 6
     - 3.0 ns
     - 0.89 (tt), 0.57 (ss_cold), 1.06 (sf_cold), 0.28 (fs_hot), 0.87 (ff_hot)
     - write on the far slice, worst of -40 and 125 C
   * - bitline low level at code 7
     - -350 mV or higher
     - -208 mV (ff_hot)
     - nbl on the far slice
   * - unselected high-node dip at code 7
     - 150 mV
     - 7.5 mV (ff_hot)
     - nbl on the far slice
   * - NBL headroom
     - 80 mV (mean - 3 sigma)
     - 267 mV (ss_cold), 148 mV (sf_cold), 30 samples each
     - ewm on the far slice
   * - extended write margin at sf_cold
     - none (the target is -100 to 0 mV at mean - 3 sigma)
     - +58.7 mV mean, 26.0 mV sigma, -19.4 mV at mean - 3 sigma
     - ewm, 30 samples
   * - bitline level at the default code, sf_cold
     -
     - -202.6 mV mean, -128 mV in the weakest sample
     - ewm, 30 samples
   * - read static noise margin at 1.08 V
     - 100 mV (mean - 3 sigma)
     - 209.8 mV (ff_hot), 202.3 mV (fs_hot), 30 samples each
     - snm on the extracted tile
   * - supply power, alternating writes and reads
     - 600 uW
     - 392 uW (tt)
     - power
   * - standby leakage (stretch)
     - 1 uA
     - 14.5 uA (ff_hot), not met
     - leak

Boost levels
------------

The boost level at one code is the driver swing times the selected share of the bank over
the whole nvss capacitance (bank, 110 fF ballast, bitline and junctions). Each bank has
1-2-4 units of 3.9 um2 on the shared plate lines. At ff_hot code 7 reaches -208 mV on the
far slice while the far cell is being written, because the pass-gate and junction leakage
at 125 C pulls nvss back during the plate edge. Charge sharing alone would go deeper,
and at fast, 1.32 V, -40 C, where that leakage is gone, code 7 reaches -301 mV (nbl bench
with temp = -40, listed in the crossings). A sweep of every code at every corner is not
recorded yet.

Waveforms
---------

The two plots are made by tools/plot_datasheet.py (`make plots`), which reruns the write
bench at sf_cold, 125 C and the nbl bench at ff_hot with the plotted nodes saved.

.. image:: plots/write_sf_cold.png

At sf_cold and 125 C the nominal far cell does not flip while the written bitline sits at
about +30 mV behind the write driver and the footer. The boost arrives at about 2.3 ns
and takes the bitline to about -150 mV, and the cell flips 0.3 ns later, 1.06 ns after
its wordline rose. The boost then decays towards ground, since the footer is off and the
bitline junctions leak at 125 C.

.. image:: plots/nbl_ff_hot.png

At ff_hot code 7 takes the written bitline to -208 mV, and the far cell flips with the
boost. When the boost is released after the wordline has fallen, nvss rises by about
0.12 V for a few hundred picoseconds, while the footers are already on.

Known limitations
-----------------

The standby leakage misses its stretch limit of 1 uA at ff_hot (14.5 uA). The 24 kit
registers alone leak about 2.7 uA, so the stretch row needs power gating of the periphery
or higher-threshold devices. The margin screen, the model and the peak oxide voltage at
code 7 are not built or stated yet, and are on the pending list.
