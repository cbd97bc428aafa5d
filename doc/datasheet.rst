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
clean-clone CI run of ``signoff run`` on commit 59e6df3 that the README describes. That run
met 27 of the macro's 28 rows, and its pattern run at sf_cold stopped before its end, so
the function row has no figure at sf_cold in that run.

Operation
---------

A rising clk edge registers addr, din, we and code. Four phase inputs from outside then
time the cycle. While pre_n is low the bitlines are precharged and equalised. While
wl_en is high the addressed wordline is on. In a write cycle the write driver of every
column pulls one bitline to the column's nvss node, and nbl_en fires the boost, which
drives every column's nvss below ground by an amount set by code. One boost driver
swings the three plate lines that all 16 banks share. When nbl_en falls, the footers
turn back on and hold nvss at ground until the wordline closes, and the plates return
only at the next precharge. In a read cycle sa_en fires the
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
     - 2.3
   * - sa_en
     - 2.6
     - 4.8

The boost acts between nbl_en rising and falling, and the footers hold the written
bitline at ground for the rest of the wordline pulse, so nbl_en must fall before wl_en.
At code 0 the boost never fires and the write driver is a plain pull-down to ground.

Keep nbl_en high for 0.5 ns. The footers are then back on 0.51 to 0.57 ns after the
boost fires, before a far cell that the boost has not yet written lifts the floating
nvss above the level that the footers hold at code 0. With the far cell held unwritten,
its bitline stays below that code-0 level from its lowest point after fire until the
footers are back on, at the default code and at code 7, at every point of the PVT grid
and at tt. The closest point is ff, 1.32 V, -40 C, at 9.4 mV below (window bench,
nominal, extracted bitcell, commit a2130c8). With nbl_en high for 1.9 ns, as in earlier
releases, the same cell's bitline rose 237 mV above its code-0 level at sf, 1.32 V,
125 C, so for the last nanosecond of the window the boost left it worse off than a plain
driver. As the footers let go, and before the plates fall about 50 ps later, that
bitline rises 3 to 21 mV above its code-0 level over the grid.

The low codes step less than a fighting cell lifts. With the far cell held unwritten,
its bitline rises above the code-0 level inside the window by up to 80 mV at code 1, 50 mV
at code 2 and 23 mV at code 3, while code 4 stays 2 to 25 mV below it (window bench at
ss_cold and sf_cold, each at 1.08 V and -40 C and at 1.32 V and 125 C, commit a2130c8).
For a cell that the boost does not write at once, codes 1 to 3 are therefore weaker than
code 0. Use code 0 or a code of 4 or more.

The benches change addr, din, we and code half a cycle before the clk edge and hold them
half a cycle after it. The input registers are static master-slave registers without
reset, clocked by two phases that one clock buffer and phase generator make for all 24 of
them. Their timing is taken at the pins, with the predecoder's gates as the load, at every
corner at -40 and 125 C (register bench, schematic). A negative setup means that the data
may arrive after the clk edge.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Worst
     - Worst corner
   * - clk to q
     - 0.27 ns
     - 0.42 ns
     - ss_cold at -40 C
   * - setup
     - -0.01 ns
     - 0.01 ns
     - ss_cold at -40 C
   * - hold
     - 0.10 ns
     - 0.15 ns
     - ss_cold at -40 C

The predecoded lines settle 0.77 ns before the buffered wl_en reaches the wordline
drivers' NAND3 at ss, 1.08 V, 125 C (read bench on the read slice, schematic periphery),
against the 0.3 ns that the design keeps. The benches raise wl_en 1.2 ns after the clk
edge, and earlier timings were not run.

Margin screen
-------------

The screen sequencer (rtl/screen_sequencer.sv) sits between your logic and the macro and
drives addr, din, we and code in test mode. Raise test, and it writes and reads a
checkerboard and its inverse at every code from 7 down, stops at the first code that
fails, and reports the weakest passing code on screen_code (screen_fail when code 7
fails). Its ports, sequence and behavioural model are described in the Margin screen
document.

Run the screen at the tester timing below. The boost fires 0.2 ns before a short wordline
pulse, so that the far word needs part of the boost at the slow corner. The other phases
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
     - 2.73
   * - wl_en
     - 2.0
     - 2.23
   * - sa_en
     - 2.6
     - 4.8

The cell writes the far word without the boost at ss_cold, so the code ladder is set by
the pulse width and is very narrow. The screen_ladder record bench
(``signoff sim benches/records.toml screen_ladder --corner ss_cold --at screen_wl_ns=W``,
far slice, extracted bitcell, nominal) gives:

.. list-table::
   :header-rows: 1

   * - wl_en pulse (ns)
     - 0.22
     - 0.23
     - 0.24
   * - weakest passing code, far slice, ss_cold
     - none (code 7 fails)
     - 3
     - 0

At 0.23 ns the far cell flips 158, 170, 181, 195 and 280 ps after its wordline at codes 7
to 3. The whole ladder lies within 20 ps of pulse width, so the tester must place the
wl_en edges to a few picoseconds, and a code reported by the screen is a relative measure
of the far word's write strength, not an absolute one. The screen bench runs the
sequencer on the macro and the far-slice sweep at the same timing. It gives code 3 on both
in the CI run of commit 59e6df3. The macro gave code 4 with the kit registers, so one
code moves with the clock path's timing, and the specification allows one code.

Measured figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Source and run
   * - checkerboard and inverse in march order, 256 cells
     - 0 bits
     - 0 bits at tt, ss_cold, ff_hot and fs_hot, and at 150 MHz at ss_cold; see the README
       for sf_cold
     - extracted bitcell, pattern on the macro
   * - read access, far word and bit
     - 4.5 ns
     - 3.37 ns (ss_cold, -40 C), 2.86 to 3.37 ns over the corners
     - extracted bitcell, read on the read slice, -40 and 125 C
   * - far-cell write, default code 6
     - 3.0 ns
     - 0.32 ns (sf_cold, 125 C), 0.12 to 0.32 ns over the corners; 0.39 ns at sf, 1.32 V,
       125 C
     - extracted bitcell, write on the far slice, -40 and 125 C
   * - bitline low level at code 7
     - -350 mV or higher
     - -248.5 mV (ff_hot), -255.4 mV (ff, 1.32 V, -40 C)
     - extracted bitcell, nbl on the far slice
   * - largest terminal voltage of any transistor, codes 0 and 7
     - 1.6 V (kit rating)
     - 1.586 V (ff, 1.32 V, -40 C, code 7), 1.583 V (ff_hot, code 7), on ff devices in the
       nbl deck, which holds no input register. Above 1.6 V at 1.32 V and -40 C in the
       input registers on tt, ss and sf devices, and at code 0 in the boost driver's
       plate-hold stack on ss and fs devices.
     - extracted bitcell, nbl on the far slice
   * - written bitline when the far wordline falls, code 7
     - 0 mV or lower
     - -2.4 mV (ff_hot)
     - extracted bitcell, nbl on the far slice
   * - unselected high-node dip at code 7
     - 150 mV
     - 9.4 mV (ff_hot)
     - extracted bitcell, nbl on the far slice
   * - NBL headroom, 30 samples
     - 80 mV (mean - 3 sigma)
     - 321.2 mV (ss_cold), 283.8 mV (sf_cold)
     - extracted bitcell, ewm on the far slice
   * - NBL headroom at sf, 1.32 V, 125 C
     - 80 mV
     - 289.9 mV nominal; 106.6 mV at mean - 3 sigma of 90 pooled fresh samples (273.7 mV
       mean, 55.7 mV sigma), not met against the 110 mV target of the pooled records
     - extracted bitcell, ewm on the far slice; pooled records of ``make records`` on
       commit a2130c8 (doc/records.rst)
   * - read static noise margin at 1.08 V, 30 samples
     - 100 mV (mean - 3 sigma)
     - 175.6 mV at fs_hot, the lower of ff_hot and fs_hot; 175.3 mV over 90 pooled fresh
       samples at fs_hot (doc/records.rst)
     - extracted bitcell, snm on the tile
   * - supply power, alternating writes and reads
     - 600 uW
     - 343.0 uW (tt)
     - extracted bitcell, power on the macro
   * - weakest passing code of the screen, sequencer against transistors
     - within 1 code
     - sequencer 3, far slice 3 (ss_cold)
     - extracted bitcell, screen bench (sequencer in d_cosim against the macro, far-slice
       sweep)
   * - model extended write margin against transistors
     - 40 mV
     - 13.8 mV (ss_cold), 0.2 to 13.8 mV over the corners
     - model against the far slice (extracted bitcell), model bench
   * - model boost level at code 6 against transistors
     - 30 mV
     - 8.6 mV (sf_cold), 4.1 to 8.6 mV over the corners
     - model against the far slice (extracted bitcell), model bench
   * - screen sequencer checks, unknown outputs after reset
     - 0 and 0
     - 0 failed checks, 0 unknown outputs
     - RTL and behavioural model in Icarus, logic bench
   * - sequencer through the OpenROAD flow
     - 0 violations, slack of at least 0 ns
     - 0 violations, setup slack 3.22 ns, hold slack 0.12 ns (slow and fast corners,
       5% derate)
     - routed sequencer, flow bench
   * - standby leakage (stretch)
     - 1 uA
     - 10.3 uA (ff_hot), not met
     - extracted bitcell, leak on the macro

The figures at sf, 1.32 V, 125 C run on the sf_cold corner with its supply and
temperature moved, so they take sf_cold's passives (res wcs, cap bcs), while that point of
the grid has res bcs and cap wcs.

Model figures
-------------

The model gives the extended write margin from the far cell's static write trip, corrected
for the finite pulse and for the column's resistance and the fight current. It takes the
boost level as the driver swing times the selected share of the bank over the whole nvss
capacitance, lifted during the pulse by the far cell's own current (the held cell's until
it flips, the written cell's after it) and the unselected pass gates' leakage. Its
parameters come from block runs that the model bench makes at each corner, and the
far-slice margin and level are never among them. A far cell that has not flipped when
the footers let go takes the lifted level: a block run of the far cell behind the held
footer, with its write trip moved, gives each mismatch sample's flip time, so the
headroom's spread has the tail of the cells still fighting at fire. The table gives the model bench's
figures at every corner at the default code (``make plots``, model runs under
build/plots/model/ of commit 59e6df3, nominal).

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, model (mV)
     - Margin, far slice (mV)
     - Code 6 level, model (mV)
     - Code 6 level, far slice (mV)
   * - tt
     - 236.4
     - 224.7
     - -196.3
     - -202.5
   * - ss_cold
     - 204.3
     - 190.5
     - -173.6
     - -179.5
   * - sf_cold
     - 157.6
     - 157.4
     - -174.5
     - -180.5
   * - ff_hot
     - 178.8
     - 189.2
     - -218.2
     - -220.4
   * - fs_hot
     - 287.7
     - 276.4
     - -177.0
     - -181.4

The model's write failure probability of one far cell is 6.4e-59 at tt, 1.7e-50 at
ss_cold, 2.0e-39 at ff_hot, 8.9e-34 at sf_cold and 2.8e-76 at fs_hot, and 1.5e-6 at sf,
1.32 V, 125 C (3.7e-4 for the 256-bit array), where the Gaussian fit to the pooled
transistor records gives 4.5e-7 (model records document, ``make model-records`` on
commit 59e6df3).

The far-slice levels in this table are those of the code_levels bench. The sign-off holds
the model's margin within 40 mV and its level within 30 mV of the far slice at every
corner (rows model_ewm and model_level). The boost level at every code and corner, and
the write and read failure probability from 4 to 6 sigma, are in the model records
document.

Gate-oxide stress
-----------------

During a boosted write, a device with one terminal at vdd and another on the boosted
nodes sees vdd plus the boost. The kit's low-voltage model cards rate every terminal pair
(VGS, VGD, VGB, VDS, VDB, VSB) at 1.6 V. The nbl bench lists every transistor of its deck
from ngspice's flattened netlist (653 in the far slice, its drivers and the bench's buffers).
The deck holds no input register, and the row runs on ff devices alone. The bench takes
the largest of the six pairs over the whole run, with the device, pair and time. The row
device_voltage holds it to 1.6 V at ff_hot at -40 and 125 C, at code 0 and code 7, and the
ballast is sized so that code 7 stays within it on ff devices. The deepest point is
fast, 1.32 V, -40 C with the largest capacitor, and the largest voltage is VGS of the
write driver's bitline pull-down as the boost lands.

.. list-table::
   :header-rows: 1

   * - Condition
     - Lowest bitline (mV)
     - Lowest nvss (mV)
     - Largest terminal voltage (mV)
     - Device and pair
     - Time with nvss below -50 mV in each write (ns)
   * - ff, 1.32 V, 125 C, code 7
     - -248.5
     - -264.8
     - 1582.7
     - bitline pull-down, VGS
     - 0.51
   * - ff, 1.32 V, -40 C, code 7
     - -255.4
     - -268.1
     - 1586.0
     - bitline pull-down, VGS
     - 0.49
   * - ff, 1.32 V, 125 C, code 0
     - -4.7
     - -0.9
     - 1495.1
     - boost driver's plate-hold stack, VDS
     - 0
   * - ff, 1.32 V, -40 C, code 0
     - -5.8
     - -1.0
     - 1576.4
     - boost driver's plate-hold stack, VDS
     - 0

These are the nbl runs of the clean-clone CI run of commit 59e6df3 (extracted bitcell,
schematic periphery). At code 0 the largest voltage is in the boost driver's plate-hold
gate, whose series node is kicked above vdd when pre_n rises, not on a boosted node.

The stress lasts from the boost edge until the footers turn back on after nbl_en falls.

Writes at code 7 keep every transistor of the nbl deck within 1.6 V up to a supply of
1.331 V at ff, -40 C (nbl bench: 1598.1 mV at 1.330 V, 1599.3 mV at 1.331 V, 1600.5 mV at
1.332 V, commit 59e6df3). At 1.32 V and -40 C, the input registers' slave feedback stack on
tt, ss and sf devices, on every capture of a 0, and at code 0 the boost driver's plate-hold
stack on ss and fs devices, exceed 1.6 V. The macro therefore does not keep every
transistor within the kit's rating over the specified range.

Standby leakage
---------------

With the clock stopped low, precharge on and every enable low, the macro draws 10.3 uA at
ff_hot (leak bench on the macro, extracted bitcell, CI run of commit 59e6df3). The stretch
limit of 1 uA is not met.
A block-by-block run at the same corner (``make leak-blocks`` on commit 59e6df3,
extracted bitcell and schematic blocks) shows where it goes.

.. list-table::
   :header-rows: 1

   * - Blocks
     - Count
     - Leakage (uA)
   * - bitcells, holding data
     - 256
     - 4.0
   * - input registers, holding 0
     - 24
     - 0.9
   * - clock buffer and phase generator, clock low
     - 1
     - 0.4
   * - precharge, write drivers and sense amplifiers
     - 16 each
     - 1.6
   * - boost driver and footers, plate drivers off
     - 1
     - 1.4
   * - wordline drivers
     - 16
     - 0.7
   * - phase and predecode buffers (the rest of the macro total)
     -
     - about 1.2

Meeting 1 uA would need a power-gated periphery and higher-threshold devices in the
cells, which this design does not have.

Plots
-----

The plots are made by tools/plot_datasheet.py (``make plots``, run on commit 59e6df3), which runs every bench
through signoff at the corners named and reads the figures from its summary lines. The
layout plots are made by ``make layout-plots``.

.. image:: plots/write_sf_cold.png

The far-cell write at the default code at sf_cold and 125 C (write bench on the far slice,
extracted bitcell). The far cell flips about 0.4 ns after its wordline rises, before the
boost, 0.33 ns after its wordline crosses half the supply. The boost then takes the
written bitline to about -0.18 V, the footers return when nbl_en falls, and the bitline
is back at ground before the wordline falls.

.. image:: plots/nbl_ff_hot.png

Code 7 at ff_hot (nbl bench on the far slice, extracted bitcell). The far cell flips
before the boost, and the written bitline reaches -248 mV. The footers return at about
2.6 ns, and the plates rise only after precharge starts, so their release bump (about
0.1 V on nvss) comes after the wordline has fallen.

.. image:: plots/butterfly_fs_hot.png

Hold and read butterfly curves of the extracted bitcell at fs_hot and 1.08 V, nominal
(butterfly bench). The hold margin is 407 mV and the read margin 212 mV, with both lobes
alike. The read static noise margin row is judged at mean - 3 sigma over 30 samples.

.. image:: plots/nbl_code.png

Lowest written-bitline level against the code at every corner, nominal. The points are the
far slice (code_levels bench, extracted bitcell) at the normal timing, and the lines are
the model. Every code step lowers the level by 24 to 44 mV on the far slice, and the
model agrees within 11 mV at every code from 1 up.

.. image:: plots/ewm_corners.png

Extended write margin and NBL headroom at every corner, nominal, from the model and from
the far slice side by side (model bench, with the code_levels bench's level for the far
slice). sf_cold has the least headroom of the locked corners (329.6 mV on the far slice,
nominal). The least of the whole PVT grid is at sf, 1.32 V, 125 C (see the crossings).

.. image:: plots/read_access.png

Read access of the far word and bit at every corner at -40 and 125 C (read bench on the
read slice, extracted bitcell, nominal). The slowest point is ss_cold at -40 C, and
temperature moves the access by less than 0.05 ns at every corner.

.. image:: plots/gaiter_array.png

The drawn 16 x 16 array, tiled from the mirrored bitcell tile of 2.82 x 2.86 um pitch,
which passes the kit's DRC and LVS on its own and in the array.

Known limitations
-----------------

The margin screen resolves codes by the wordline pulse width at ss_cold, not by the boost
level, because the cell writes without the boost there. Seven codes lie within 20 ps of
pulse width, so treat the screen's code as a relative measure and hold the tester's
wl_en edges to a few picoseconds. The item is listed in signoff/pending.

The pooled headroom record at the worst write point (sf, 1.32 V, 125 C) is 106.6 mV at
mean - 3 sigma over 90 fresh samples, under its 110 mV target, because the far cells still
fighting when the bank fires take a level about 70 mV shallower. A later fire reached
114.7 mV on the same seeds (sizing notes) and awaits the whole sign-off. The model's
failure probability there, 1.5e-6 a cell, is above the plan's 1e-6. As the footers let go
at fire, and before the plates fall, a far cell that the boost has not written sees its
bitline rise 3 to 21 mV above its code-0 level for about 50 ps. Each item is listed in
signoff/pending.

The standby leakage misses its stretch limit of 1 uA at ff_hot.

At 1.32 V and -40 C, the input registers on tt, ss and sf devices and, at code 0, the boost
driver's plate-hold stack on ss and fs devices exceed the kit's 1.6 V rating.

The sign-off takes more CPU time than its budget (see the README).
