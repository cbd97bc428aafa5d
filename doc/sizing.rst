Sizing tables
=============

The leaf cells are sized by hand from small tables of the sg13_lv_nmos and
sg13_lv_pmos devices. The tables come from the kit's model cards in ngspice, so every
figure on this page is a schematic-level model figure with no layout parasitics. They
are kept in sizing/ and are small enough to read in a text editor.

Making the tables
-----------------

You make the tables with ``make tables``, which runs::

    python3 tools/sizing_tables.py

The script loads the models as the signoff benches do (the ``.lib`` sections of
cornerMOSlv.lib and the PSP OSDI files), runs ngspice in batch on one thread in a
scratch folder under /tmp and writes the tables into sizing/. It prints each step as it
goes and exits non-zero when a simulation fails, leaving the decks and logs in the
scratch folder. A whole run takes about 7 s. Every table begins with a comment line
saying that it is generated, so never edit one by hand. Run the script again after a
model update and commit the new tables with the cells that they change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - Supply (V)
     - Temperature (C)
   * - tt
     - mos_tt
     - 1.20
     - 27
   * - ss_cold
     - mos_ss
     - 1.08
     - -40
   * - ff_hot
     - mos_ff
     - 1.32
     - 125

Reading the gm/ID tables
------------------------

gmid_nmos_CORNER.csv and gmid_pmos_CORNER.csv sweep the gate from 0 V to the supply in
24 steps for a 1 um wide device at L = 0.13, 0.26 and 0.5 um. The drain sits at half
the supply and the source on the bulk. PMOS voltages and currents are given as
magnitudes. The row at 0 V gives the off current.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - l_um
     - drawn gate length
   * - vgs_v
     - gate-source voltage
   * - id_ua_per_um
     - drain current per um of width
   * - gm_id_per_v
     - gm/ID, the inversion level (about 25 in weak inversion, below 5 in strong)
   * - gm_gds
     - intrinsic gain
   * - ft_ghz
     - gm over 2 pi times the whole gate capacitance
   * - cgate_ff_per_um
     - whole gate capacitance per um, overlaps included

Note that ft_ghz and cgate_ff_per_um count the overlap capacitance, which at
L = 0.13 um is larger than the intrinsic part. Use cgate_ff_per_um at the full gate
voltage to add up gate loads.

Reading the delay tables
------------------------

delay_CORNER.csv times a single inverter with L = 0.13 um and Wp = 2 Wn, driven by a
100 ps input edge, into 5 to 40 fF. Delays are from input to output at half the supply,
and slews are from 10% to 90% of the output swing. fo4.csv gives the fanout-of-four
delay at each corner, timed on the second stage of a chain of 0.3/0.6 um inverters
scaled by four.

Figures the cells rest on
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Table
   * - NMOS current at full gate drive, L = 0.13 um
     - 206 uA/um
     - gmid_nmos_ss_cold
   * - NMOS current at full gate drive, L = 0.26 um
     - 209 uA/um
     - gmid_nmos_ss_cold
   * - PMOS current at full gate drive, L = 0.13 um
     - 105 uA/um
     - gmid_pmos_ss_cold
   * - NMOS gate capacitance at full gate drive, L = 0.13 um
     - 1.84 fF/um
     - gmid_nmos_ss_cold
   * - 1.2/2.4 um inverter into 20 fF, rising output
     - 82 ps
     - delay_ss_cold
   * - 0.3/0.6 um inverter into 10 fF, rising output
     - 122 ps
     - delay_ss_cold
   * - NMOS and PMOS off current at half supply
     - 4.5 and 9.4 nA/um
     - gmid_nmos_ff_hot, gmid_pmos_ff_hot
   * - FO4 delay at tt, ss_cold and ff_hot
     - 66, 103 and 49 ps
     - fo4

The PMOS carries about half the NMOS current per um at every corner, so inverters use
Wp = 2 Wn. The NMOS current falls by at most 15% from L = 0.13 to 0.26 um, and not at
all at ss_cold, because the short device has the higher threshold. A longer NMOS is
therefore hardly a weaker one. Width is the
only useful knob for the NMOS pass gate and pull-down.

The bitcell is sized by simulation rather than from these tables, because its write
margin comes from a fight between the pull-up and the pass gate under the real pulse
and boost (see the next section). The tables still explain why the pass-gate length
looks weak in the tables: a longer NMOS is hardly a weaker one at ss_cold. In the cell's
fight at high supply and hot it is not weak, and the grid runs below show that
shortening the pass gate from 0.25 to 0.20 um raises the far cell's margin at sf,
1.32 V, 125 C by more than 130 mV.

The wordline carries 32 pass gates (0.15/0.20 um each, about 9 fF) and 16 tiles whose
extracted wordline wiring is 1.23 fF each (about 20 fF). The 1.5/3.0 um output
inverter of the wordline driver lies between the 1.2 and 2.4 um rows of delay_ss_cold
and drives these 30 fF in about 100 ps. Each NAND3 pull-up sees about 8 fF of inverter
gate, close to the 0.3/0.6 um row into 10 fF. The three stacked 1.2 um NMOS act as one
0.4 um device, which at twice the PMOS current per um matches a single 0.6 um pull-up.

Each 1.0 um precharge PMOS gives about 105 uA at ss_cold and returns a 20 fF bitline
from ground in about 0.2 ns, well inside the 2.87 ns precharge of a 150 MHz cycle. The
0.5 um equaliser only removes the last tens of millivolts between the two sides.

Balancing the bitcell over the PVT grid
---------------------------------------

The negative bitline is there to carry the write of a cell sized for read stability, and
the cell must write with headroom at every point of the specified ranges, not only at the
locked corners. The grid is every process corner at 1.08 and 1.32 V and at -40 and
125 C, with tt at 1.2 V and 27 C. A pull-up much stronger than the pass gate makes the
write depend on the PMOS corner and the supply. The cell of the previous release
(pass gate 0.15/0.25 um, pull-up 0.47/0.13 um) was balanced at sf_cold alone, and at
sf, 1.32 V, 125 C its far cell is not written even at code 7. A weaker pull-up or a
shorter pass gate moves the write margin up at the hot, high-supply points, and costs
read SNM.

The candidates below keep the 0.40/0.13 um pull-down. The tile's contact row sets the
narrowest pull-up that it can draw at 0.37 um, so pull-ups from 0.37 to 0.47 um and pass
gates from 0.13 to 0.25 um were tried. Before a candidate was ranked, its ballast was
re-centred so that code 7 at ff, 1.32 V leaves every device within the 1.6 V rating
(about 1588 mV at -40 C with the smallest capacitor), which made it 24.8 to 25.5 um long
against 20 um before. Each candidate was then run over the whole grid, nominal, with the
ewm bench (wide bracket, default code 6) and at the 1.08 V points with the snm bench, on
its own drawn and extracted tile. The passive corners follow the locked corners: the
cold points take the smallest capacitor and the hot points the largest.

.. list-table::
   :header-rows: 1

   * - Pull-up, pass-gate length (um)
     - Tile (um)
     - Smallest headroom, nominal (mV)
     - Read SNM at 1.08 V, nominal (mV)
     - Notes
   * - 0.47, 0.25 (previous release)
     - 2.92 x 2.96
     - not written at sf, 1.32 V, 125 C; 59 at ff, 1.32 V, 125 C
     - 234.2 at fs, 1.08 V, 125 C
     - far cell written only above code 7 at sf, 1.32 V, 125 C
   * - 0.40, 0.25
     - 2.92 x 2.89
     - 45 at sf, 1.32 V, 125 C
     - 228.5 at fs, 1.08 V, 125 C
     -
   * - 0.47, 0.20
     - 2.82 x 2.96
     - 65 at sf, 1.32 V, 125 C
     - 220.2 at fs, 1.08 V, 125 C
     - two cold points stopped with "timestep too small" (gear)
   * - 0.40, 0.20
     - 2.82 x 2.89
     - 192 at sf, 1.32 V, 125 C
     - 214.4 at fs, 1.08 V, 125 C
     - finalist
   * - 0.43, 0.18
     - 2.78 x 2.92
     - 242 at sf, 1.32 V, 125 C
     - 211.4 at fs, 1.08 V, 125 C
     -
   * - 0.37, 0.20
     - 2.82 x 2.86
     - 302 at sf, 1.08 V, 125 C (303 at sf, 1.32 V, 125 C)
     - 211.7 at fs, 1.08 V, 125 C
     - finalist, chosen
   * - 0.40, 0.18
     - 2.78 x 2.89
     - 303 at sf, 1.08 V, 125 C
     - 208.8 at fs, 1.08 V, 125 C
     -
   * - 0.47, 0.16
     - 2.74 x 2.96
     - 275 at sf, 1.08 V, 125 C
     - 209.2 at fs, 1.08 V, 125 C
     -
   * - 0.47, 0.13
     - 2.68 x 2.96
     - 312 at sf, 1.08 V, 125 C
     - 201.3 at fs, 1.08 V, 125 C
     - writes without the boost at every point

The first six rows of the run order (0.47/0.25, 0.47/0.13, 0.47/0.16, 0.47/0.20,
0.40/0.25 and 0.43/0.18) were run before each plate got its own unit drivers, with the
code-4 boost about 0.1 ns later than today. The three rows 0.40/0.20, 0.37/0.20 and
0.40/0.18 were run on the final boost driver. A cell that still fights when the boost
fires lifts the floating nvss, so the headroom falls faster than the margin: at sf,
1.32 V, 125 C the 0.40/0.20 cell has a margin of +23 mV and a level of -169 mV, and the
0.37/0.20 cell +67 mV and -236 mV.

The two finalists were run with 30 mismatch samples at their worst write points and at
fs, 1.08 V, 125 C (mean - 3 sigma, ``signoff sim`` on the grid configuration, ewm and snm
benches):

.. list-table::
   :header-rows: 1

   * - Pull-up, pass gate (um)
     - Headroom at sf, 1.32 V, 125 C (mV)
     - Headroom at sf, 1.08 V, 125 C (mV)
     - Read SNM at fs, 1.08 V, 125 C (mV)
   * - 0.40, 0.20
     - 17.7 (sigma 62.5)
     - not run
     - 178.4 (sigma 9.4)
   * - 0.37, 0.20
     - 184.7 (sigma 36.5)
     - 235.6 (sigma 21.7)
     - 175.6 (sigma 9.4)

Thirty samples can't tell the two finalists apart on read SNM (the standard error of
mean - 3 sigma is about 5 mV), but the 0.40 um pull-up fails the 110 mV headroom
target, because its weak samples are still fighting when the boost fires. The chosen
cell is 0.37/0.13 um pull-up, 0.15/0.20 um pass gate and 0.40/0.13 um pull-down. Its
ballast is 3.6 x 26.5 um, one micrometre longer than the re-centred figure, which leaves
the largest device voltage at 1586 mV at ff, 1.32 V, -40 C with the largest capacitor.
Its figures on the sign-off configuration are given in the datasheet.

The margin screen needs the far cell's flip at ss_cold to move with the code. The chosen
cell writes without the boost at ss_cold, so the screen pulse must be short. The record
bench screen_ladder (``signoff sim benches/records.toml screen_ladder --corner ss_cold``)
times the far cell's flip at every code at the screen timing:

.. list-table::
   :header-rows: 1

   * - Wordline pulse (ns)
     - Weakest passing code
     - Flip at codes 7 to 3 (ps after the far wordline)
     - Mean step a code (ps)
   * - 0.22
     - none passes
     -
     -
   * - 0.23
     - 3
     - 158, 170, 181, 195, 280
     - 30.5
   * - 0.24
     - 0
     - 147, 152, 164, 175, 187 (201, 261, 454 at codes 2 to 0)
     - 43.8

At 0.23 ns the flip moves by 11 to 14 ps a code between codes 7 and 4 and by 85 ps
between codes 4 and 3, so the answer itself is well resolved, but the whole ladder
lies within 20 ps of pulse width. The tester must hold the pulse to a few picoseconds,
which is written in the datasheet.

Earlier candidates, balanced at sf_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous release sized the cell so that its extended write margin at sf_cold lay
between -100 and 0 mV at mean - 3 sigma, with a 0.15/0.25 um pass gate, and placed the
pull-up with the runs below. They are kept for reference. Their figures come from the
benches and boost driver of that release, at the locked corners only.

Nominal runs first placed the pull-up. Each row below is one ``signoff sim`` run at
1.08 V (ewm at sf_cold, snm at fs_hot, nbl at ff_hot) on the schematic with estimated
wires, with the first-cut bank (1.14 um units, 3.6 um square ballast) or a bank twice
its size (1.61 um units, 5.09 um square ballast).

.. list-table::
   :header-rows: 1

   * - Pull-up (um)
     - Bank
     - Read SNM (mV)
     - Margin (mV)
     - Default-code level (mV)
     - Headroom (mV)
     - Code 7 at ff_hot (mV)
   * - 0.40
     - first cut
     - 228.5
     - +113.8
     - -224.8
     - 338.6
     - -274.6
   * - 0.50
     - first cut
     - 236.4
     - +52.7
     - -224.5
     - 277.2
     - -192.4
   * - 0.55
     - first cut
     - 239.8
     - +25.6
     - -93.8
     - 119.3
     - -191.2
   * - 0.50
     - twice
     - 236.4
     - +52.9
     - -268.8
     - 321.7
     - -262.8
   * - 0.55
     - twice
     - 239.8
     - +25.8
     - -183.9
     - 209.6
     - -261.5

The 0.55 um rows show the effect that the extended write margin exists to catch. The
cell is still fighting when the boost fires, its current lifts the floating nvss, and
the level at the default code rises from about -225 to -94 mV.

The candidates were then run with 30 mismatch samples. Every figure is the mean - 3
sigma of the samples, from ``signoff sim signoff/gaiter_bitline.toml ewm`` (or snm) at
the corner named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pull-up (um)
     - Bank unit and ballast (um)
     - Read SNM, fs_hot (mV)
     - Margin, sf_cold (mV)
     - Headroom, sf_cold (mV)
     - Outcome
   * - 1
     - 0.50
     - 1.61 square, 5.09 square, plate drivers in every bank
     - 201.0
     - -62.5
     - 94.8
     - headroom below 110 mV, schematic with estimated wires
   * - 2
     - 0.45
     - 1.61 square, 5.09 square, shared driver
     - not run
     - -18.1
     - 223.3
     - code 7 reaches -378 mV at fast, 1.32 V, -40 C (review finding D1), schematic
   * - 3
     - 0.45
     - 1.97 square, 3.6 x 16.4, shared driver
     - not run
     - -8.5
     - 230.1
     - 15 of 30 samples run, margin close to the top of the window, schematic
   * - 4
     - 0.47
     - 1.97 square, 3.6 x 16.4, shared driver
     - not run
     - -26.8
     - 200.6
     - 24 of 30 samples run, code 7 at fast, 1.32 V, -40 C at -334 mV, schematic
   * - 5
     - 0.47
     - 1.97 square, 3.6 x 20, plates behind a buffered copy of foot
     - 202.3
     - -37.4
     - 92.5
     - late plates let weak samples lift nvss, extracted bitcell
   * - 6
     - 0.47
     - 1.97 square, 3.6 x 20, plates on foot
     - 202.3
     - -19.4
     - 148.3
     - chosen, extracted bitcell

Attempts 3 and 4 were stopped early once the trend was clear, and their figures are
over the samples named. The read SNM of attempts 5 and 6 is the same run, since the
cell did not change between them (snm bench, 30 samples, 202.3 mV at fs_hot and
209.8 mV at ff_hot). The cell of that release (attempt 6) had a margin of +58.7 mV mean and
26.0 mV sigma at sf_cold, so about one sample in eight needed the boost to write, and
its weakest sample wrote at +0.2 mV and kept 128 mV of headroom at sf_cold.

Shortening the write tail
-------------------------

The headroom's lower tail at the worst write point (sf, 1.32 V, 125 C) is set by the far
cells still fighting when the bank fires. Their current lifts the floating nvss, so their
level at the default code is about -150 mV against about -218 mV for a column whose cell
was written before fire, and their headroom falls faster than their margin. The pooled
records (``make records``, three fresh draws of 30 samples, doc/records.rst) hold the
mean - 3 sigma of each pool to 110 mV. Each attempt below is pooled over the same seeds
(21, 22 and 23), ewm bench at the worst write point with the widest bracket.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Weakest (mV)
     - Fighting at fire
   * - 0
     - nbl_en 0.5 ns wide from 1.8 ns (commit a2130c8)
     - 90
     - 273.7
     - 55.7
     - 106.6
     - 120.8
     - 16
   * - 1
     - nbl_en 0.5 ns wide from 1.5 ns, an earlier fire
     - 90
     - 251.9
     - 56.1
     - 83.6
     - 116.1
     - 42
   * - 2
     - nbl_en 0.5 ns wide from 2.1 ns, a later fire
     - 90
     - 276.8
     - 54.0
     - 114.7
     - 124.0
     - 12

Attempts 1 and 2 move nbl_en and keep its width, so the footers are back on the same
time after fire. Each was run on a copy of commit a025591, whose circuits and benches
are those of commit a2130c8, with only the pulse of benches/phases.spice changed.

An earlier fire made the tail worse. At 1.5 ns fewer far cells have flipped by the time
the footers let go, so 42 of the 90 samples were still fighting at fire against 16, and
each of them took the lifted level. A later fire leaves the far cell more time to flip
behind the plain driver: at 2.1 ns only 12 samples were still fighting, and the pool
reached 114.7 mV. The samples still fighting are the weakest ones either way, so the
weakest headroom moved by only 3 mV (120.8 to 124.0 mV), and the gain is in the number of
samples that take the lifted level. With the later fire the held far cell's bitline
stays below its code-0 level until the footers are back on at every point of the PVT
grid (window bench, 9.5 mV below at ff, 1.32 V, -40 C), and the pools at ss_cold and
sf_cold, on the same seeds, give 316.6 and 275.7 mV at mean - 3 sigma with no sample
fighting at fire (314.9 and 276.5 mV at the released timing).

Attempt 2 is not yet the design. It moves every write bench's timing, so it needs the
whole sign-off before it replaces the released timing, and the miss stays listed in
signoff/pending (records_headroom_pool) until then. The other levers, more capacitance on nvss at the same bank-to-total ratio
and a cell with more write margin at the worst point (a shorter pass gate, whose read SNM
must stay at least 140 mV at mean - 3 sigma at fs, 1.08 V, 125 C, 175.3 mV pooled
today), have not been tried.

Read noise margin of the bitcell
--------------------------------

benches/snm.sp measures the read static noise margin on the bitcell subcircuit itself,
so the extracted cell can replace the schematic without a change to the bench. The
wordline and both bitlines are held at the supply. Each half-cell curve is swept by
forcing one storage node (xc.q or xc.qb) through a source, and the other node is read.
Both curves come from the same instance in one run, so they share one mismatch sample.
The sweep runs along the rotated axis q - qb, and at each point the two curves are
compared along the diagonal. Half the largest gap on each side of the metastable point
is the side of that lobe's largest square. The bench prints the smaller lobe as
``read_mv``. A cell with no metastable point is monostable and prints 0. A sweep that
fails or does not reach past both stable points, or a read margin that is not below
the hold margin taken in the same run, prints no figure.

The chosen cell's read SNM at ff_hot and fs_hot, 30 samples each, is given in the
datasheet with the sign-off run that made it. The specification's row holds mean - 3
sigma of 30 samples at ff_hot and fs_hot to at least 100 mV.

tests/test_snm_bench.py runs the bench on an ideal cell (tests/cases/snm_ideal_bitcell.spice)
with step inverters, whose lobes are known in closed form. It checks a symmetric cell,
the smaller lobe on either side, a monostable cell and a cell whose storage nodes are
renamed.
