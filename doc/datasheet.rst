gaiter-bitline datasheet
========================

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM on IHP SG13G2 low-voltage
devices, with a negative-bitline write assist and a margin-screen test mode. It writes
and reads at 100 MHz from 1.08 to 1.32 V and -40 to 125 C.

Every figure on this page names its source and the run that made it. Transistor figures
come from ngspice. In every transistor bench the bitcell is the extracted netlist of the
drawn tile (capacitance only), and the periphery is simulated from its schematic with
estimated wire loads, so a transistor figure is marked "extracted bitcell". Model figures
come from the numpy and scipy model (model/), whose parameters are fitted to block runs
at the same corner. Unless a line says otherwise, the transistor figures are those of the
clean-clone CI run of ``signoff run`` that the README names (commit 63ee207).

Operation
---------

A rising clk edge registers addr, din, we and code. Four phase inputs from outside then
time the cycle. While pre_n is low the bitlines are precharged and equalised. While
wl_en is high the addressed wordline is on. In a write cycle the write driver of every
column pulls one bitline to the column's nvss node, and nbl_en fires the boost, which
drives every column's nvss below ground by an amount set by code. One boost driver
swings the three plate lines that all 16 banks share. In a read cycle sa_en fires the
sense amplifiers, and dout holds the read data until the next read.

The write driver is enabled by we and pre_n, so it is off whenever precharge is on. The
boost fires on nbl_en in a write cycle only, and the sense amplifiers on sa_en in a read
cycle only. Use the default code 6 in normal operation.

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

Times are from the clk rising edge. The benches drive every input through a kit buffer
with 100 ps edges and load each dout with a kit inverter and 10 fF. At 150 MHz the same
edges are used.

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

The benches change addr, din, we and code half a cycle before the clk edge. Setup and hold
times of the input registers were not characterised. wl_en must not rise before 1.2 ns,
because the address path settles about 1.2 ns after the clock edge at ss, 1.08 V, 125 C.

Margin screen
-------------

The screen sequencer (rtl/screen_sequencer.sv) sits between your logic and the macro and
drives addr, din, we and code in test mode. Raise test, and it writes and reads a
checkerboard and its inverse at every code from 7 down, stops at the first code that
fails, and reports the weakest passing code on screen_code (screen_fail when code 7
fails). Its ports, sequence and behavioural model are described in the Margin screen
document.

Run the screen at the tester timing below. The boost fires 0.2 ns before a short wordline
pulse, so that the far word needs part of the boost at the slow corner. At ss_cold the
boost reaches the far bitline about 0.8 ns after nbl_en rises and the far wordline rises
about 0.45 ns after wl_en, so the boosted level arrives as the far wordline reaches its
top (waveforms at codes 1 and 2 from a scratch copy of the screen bench's far-slice sweep
that saves them, extracted bitcell, not a committed run). The other phases
keep their normal edges.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises (ns)
     - Falls (ns)
   * - pre_n
     - 1.0
     - 4.8
   * - nbl_en
     - 1.8
     - 2.76
   * - wl_en
     - 2.0
     - 2.26
   * - sa_en
     - 2.6
     - 4.8

The code ladder is narrow. At ss_cold the far word fails at code 7 with a 0.245 ns pulse
and passes at code 0 with a 0.28 ns pulse (far-slice sweep of the screen bench, extracted
bitcell), so one code is a few picoseconds of pulse, and the tester must place the wl_en
edges to that accuracy.

.. list-table::
   :header-rows: 1

   * - wl_en pulse (ns)
     - 0.245
     - 0.25
     - 0.255
     - 0.26
     - 0.265
     - 0.27
     - 0.28
   * - weakest passing code, far slice, ss_cold
     - fails at 7
     - 6
     - 5
     - 3
     - 1
     - 1
     - 0

These sweeps were run at a relative tolerance of 1e-3. The screen bench runs both the macro
and the far slice at 2e-3, where the 0.26 ns pulse gives code 2.

Measured figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Source and run
   * - checkerboard and inverse, 256 cells
     - 0 bits
     - 0 bits at every corner, and at 150 MHz at ss_cold
     - extracted bitcell, pattern on the macro
   * - read access, far word and bit
     - 4.5 ns
     - 3.06 (tt), 3.38 (ss_cold), 3.22 (sf_cold), 3.18 (fs_hot), 2.91 (ff_hot)
     - extracted bitcell, read on the read slice, worst of -40 and 125 C
   * - far-cell write, default code 6
     - 3.0 ns
     - 0.89 (tt), 0.57 (ss_cold), 1.06 (sf_cold), 0.28 (fs_hot), 0.87 (ff_hot)
     - extracted bitcell, write on the far slice, worst of -40 and 125 C
   * - bitline low level at code 7
     - -350 mV or higher
     - -208 mV (ff_hot)
     - extracted bitcell, nbl on the far slice
   * - unselected high-node dip at code 7
     - 150 mV
     - 7.5 mV (ff_hot)
     - extracted bitcell, nbl on the far slice
   * - NBL headroom
     - 80 mV (mean - 3 sigma)
     - 268 mV (ss_cold), 150 mV (sf_cold), 30 samples each
     - extracted bitcell, ewm on the far slice
   * - extended write margin at sf_cold
     - none
     - +59.0 mV mean, 25.8 mV sigma, -18.5 mV at mean - 3 sigma
     - extracted bitcell, ewm, 30 samples
   * - read static noise margin at 1.08 V
     - 100 mV (mean - 3 sigma)
     - 209.8 mV (ff_hot), 202.3 mV (fs_hot), 30 samples each
     - extracted bitcell, snm on the tile
   * - supply power, alternating writes and reads
     - 600 uW
     - 392 uW (tt)
     - extracted bitcell, power on the macro
   * - weakest passing code of the screen, sequencer against transistors
     - within 1 code
     - sequencer 2, far slice 2 (ss_cold)
     - extracted bitcell, screen bench (sequencer in d_cosim against the macro, far-slice
       sweep)
   * - model extended write margin against transistors
     - 40 mV
     - 0.8 (ss_cold), 1.1 (sf_cold), 3.0 (tt), 12.8 (ff_hot), 3.0 (fs_hot)
     - model against the far slice (extracted bitcell), model bench
   * - screen sequencer checks, unknown outputs after reset
     - 0 and 0
     - 0 of 71 checks failed, 0 unknown bits in 1483 samples
     - RTL and behavioural model in Icarus, logic bench
   * - sequencer through the OpenROAD flow
     - 0 violations, slack of at least 0 ns
     - 0 violations, setup slack 3.22 ns, hold slack 0.12 ns (slow and fast corners,
       5% derate)
     - routed sequencer, flow bench
   * - standby leakage (stretch)
     - 1 uA
     - 14.5 uA (ff_hot), not met
     - extracted bitcell, leak on the macro

Model figures
-------------

The model gives the extended write margin from the far cell's static write trip, corrected
for the finite pulse and for the column's resistance and the fight current, and takes the
boost level as the driver swing times the selected share of the bank over the whole nvss
capacitance. Its parameters come from block runs of the leaf cells that the model bench
makes at each corner, and the far-slice margin is never one of them. The table gives the
model bench's figures at every corner (``make model-records``, runs under
build/records/model/, nominal).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, model (mV)
     - Margin, far slice (mV)
     - Code 6 level, model (mV)
     - Read access, model (ns)
   * - tt
     - 104.7
     - 107.7
     - -226
     - 2.99
   * - ss_cold
     - 133.5
     - 134.3
     - -209
     - 3.25
   * - sf_cold
     - 67.9
     - 69.0
     - -202
     - 3.13
   * - ff_hot
     - -94.7
     - -81.9
     - -232
     - 2.90
   * - fs_hot
     - 167.4
     - 164.4
     - -206
     - 3.09

The boost level at every code and corner, and the write and read failure probability from
4 to 6 sigma, are in the model records document. Note that the model's boost level is the
level just after the plate edge. At ff_hot the hot leakage lifts nvss by about 60 mV
during the pulse (-170 mV on the far slice at code 6), so the model's write headroom and
failure probability at ff_hot are optimistic. Read the transistor record of the write
headroom at ff_hot under Known limitations.

Gate-oxide stress
-----------------

During a boosted write, every device with a gate at vdd over a drain or source on the
boosted nodes sees vdd plus the boost across its gate oxide. These are the write driver's
pull-down and pull-up on the written bitline, the precharge and equaliser devices, the
selected cell's pass gate and the written cell's own devices, whose low node follows the
bitline below ground. The worst stress is at the fast corners with code 7.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest bitline (mV)
     - Lowest nvss (mV)
     - Peak oxide voltage (V)
     - Time above vdd + 50 mV in each write (ns)
     - Run
   * - ff, 1.32 V, 125 C, code 7
     - -208
     - -239
     - 1.56
     - 2.2
     - extracted bitcell, nbl at ff_hot
   * - ff, 1.32 V, -40 C, code 7
     - -301
     - -315
     - 1.64
     - 2.0
     - extracted bitcell, nbl at ff_hot with temp = -40

The peak is the supply minus the lowest of the written bitline, nvss and the written
cell's low node, and it lasts from the boost edge until the footer turns back on after
nbl_en falls. At the default code the stress is about one code step (about 40 mV) lower.
With a write in every cycle at 100 MHz, a device sees this stress for about 22% of the
time.

Standby leakage
---------------

With the clock stopped low, precharge on and every enable low, the macro draws 14.5 uA at
ff_hot (leak bench on the macro, extracted bitcell). The stretch limit of 1 uA is not met.
A block-by-block run at the same corner (``make leak-blocks``, extracted bitcell and
schematic blocks) shows where it goes.

.. list-table::
   :header-rows: 1

   * - Blocks
     - Count
     - Leakage (uA)
   * - bitcells, holding data
     - 256
     - 5.3
   * - boost driver, plate drivers off
     - 1
     - 3.7
   * - input registers (kit cells)
     - 24
     - 2.8
   * - precharge, write drivers and sense amplifiers
     - 16 each
     - 1.6
   * - wordline drivers
     - 16
     - 0.7
   * - clock, phase and predecode buffers (the rest of the macro total)
     -
     - about 0.4

Meeting 1 uA would need a power-gated periphery and higher-threshold devices in the
cells, which this design does not have.

Plots
-----

The plots are made by tools/plot_datasheet.py (``make plots``), which runs every bench
through signoff at the corners named and reads the figures from its summary lines. The
layout plots are made by ``make layout-plots``.

.. image:: plots/write_sf_cold.png

The far-cell write at the default code at sf_cold and 125 C (write bench on the far slice,
extracted bitcell). The nominal far cell does not flip while the written bitline sits at
about +30 mV behind the write driver and the footer. The boost arrives at about 2.3 ns
and takes the bitline to about -150 mV, and the cell flips 0.3 ns later, 1.06 ns after
its wordline rose.

.. image:: plots/nbl_ff_hot.png

Code 7 at ff_hot (nbl bench on the far slice, extracted bitcell). The written bitline
reaches -208 mV and the far cell flips with the boost. When the boost is released after
the wordline has fallen, nvss rises by about 0.12 V for a few hundred picoseconds, while
the footers are already on.

.. image:: plots/butterfly_fs_hot.png

Hold and read butterfly curves of the extracted bitcell at fs_hot and 1.08 V, nominal
(butterfly bench). The hold margin is 410 mV and the read margin 234 mV, with both lobes
alike. The read static noise margin row is judged at mean - 3 sigma over 30 samples
(202.3 mV at fs_hot).

.. image:: plots/nbl_code.png

Lowest written-bitline level against the code at every corner, nominal. The points are the
far slice (code_levels bench, extracted bitcell) at the normal timing, and the lines are
the model's level after the plate edge. Above code 1 each code step lowers the level by
30 to 47 mV on the far slice. At code 6 the model agrees within 13 mV except at ff_hot,
where the far slice reaches -170 mV and the model -232 mV, because the model leaves out
the leakage that pulls nvss back at 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Far slice, code 6 (mV)
     - Model, code 6 (mV)
   * - tt
     - -237.5
     - -225.6
   * - ss_cold
     - -208.2
     - -208.8
   * - sf_cold
     - -209.4
     - -201.7
   * - ff_hot
     - -169.7
     - -232.3
   * - fs_hot
     - -211.8
     - -205.5

.. image:: plots/ewm_corners.png

Extended write margin and NBL headroom at every corner, nominal, from the model and from
the far slice side by side. Both margins come from the model bench, and the headroom is
the margin minus the level at code 6 (the model's own, and the code_levels bench's for the
far slice). ff_hot has the least headroom (87.8 mV on the far slice, nominal).

.. image:: plots/read_access.png

Read access of the far word and bit at every corner at -40 and 125 C (read bench on the
read slice, extracted bitcell, nominal). The slowest point is ss_cold at -40 C with
3.38 ns, and temperature moves the access by less than 0.05 ns at every corner.

.. image:: plots/gaiter_array.png

The drawn 16 x 16 array (48.17 x 48.02 um), tiled from the mirrored bitcell tile of
2.92 x 3.68 um, which passes the kit's DRC and LVS on its own and in the array.

Known limitations
-----------------

The far cell's write headroom at the default code is thinnest at ff_hot, not at the slow
corner where the specification holds it. Over 30 samples at ff_hot (extracted bitcell, ``signoff sim benches/records.toml ewm
--corner ff_hot --samples 30 --at bracket_strong=-0.9 --at bracket_weak=0.1``) the headroom is 70.1 mV mean with
42.6 mV sigma, -57.7 mV at mean - 3 sigma, and one sample of the 30 was not written within
the pulse at code 6. Code 7 gives about 38 mV more. Until the cell is rebalanced for
ff_hot, expect write failures of weak far cells at fast, high-supply, hot conditions, and
use the margin screen at that corner to find them. The item is listed in signoff/pending.

The standby leakage misses its stretch limit of 1 uA at ff_hot (14.5 uA).

The sign-off takes more CPU time than its budget of 180 CPU minutes (see the README).
