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
and boost (see the next section). The tables still explain two of its choices. A
longer NMOS is hardly a weaker one, so the 0.15/0.25 um pass gate gives up little
drive while it raises the read margin. The PMOS carries about half the NMOS current
per um, so a 0.47 um pull-up is needed before a weak sample stops writing without the
boost.

The wordline carries 32 pass gates (0.15/0.25 um each, about 10 fF) and 16 tiles whose
extracted wordline wiring is 1.27 fF each (about 20 fF). The 1.5/3.0 um output
inverter of the wordline driver lies between the 1.2 and 2.4 um rows of delay_ss_cold
and drives these 30 fF in about 100 ps. Each NAND3 pull-up sees about 8 fF of inverter
gate, close to the 0.3/0.6 um row into 10 fF. The three stacked 1.2 um NMOS act as one
0.4 um device, which at twice the PMOS current per um matches a single 0.6 um pull-up.

Each 1.0 um precharge PMOS gives about 105 uA at ss_cold and returns a 20 fF bitline
from ground in about 0.2 ns, well inside the 2.87 ns precharge of a 150 MHz cycle. The
0.5 um equaliser only removes the last tens of millivolts between the two sides.

Balancing the bitcell against the boost
---------------------------------------

The negative bitline is there to carry the write of a cell sized for read stability.
The cell is therefore sized so that its extended write margin at sf_cold lies between
-100 and 0 mV at mean - 3 sigma (a weak sample needs the boost), while the NBL headroom
stays at least 110 mV and the read SNM at 1.08 V at least 150 mV, both at mean - 3 sigma.
The pull-down stays 0.40/0.13 um and the pass gate is 0.15/0.25 um, since a longer pass
gate raises the read SNM and hardly moves the write margin. The pull-up then sets the
margin, and the bank and ballast set how deep the default code goes and how fast a
fighting cell lifts it.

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
209.8 mV at ff_hot). The chosen cell (attempt 6) has a margin of +58.7 mV mean and
26.0 mV sigma at sf_cold, so about one sample in eight needs the boost to write, and
its weakest sample writes at +0.2 mV and keeps 128 mV of headroom. The figures of the
chosen cell at every corner are those of the sign-off run in the README.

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

.. list-table::
   :header-rows: 1

   * - Corner, 1.08 V
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
   * - ff_hot
     - 30
     - 232.2
     - 7.5
     - 209.8
   * - fs_hot
     - 30
     - 225.8
     - 7.8
     - 202.3

These are the figures of the chosen cell on its extracted tile, from the snm runs of the
clean-clone CI sign-off (``signoff run signoff/gaiter_bitline.toml``). The
specification's row holds mean - 3 sigma of 30 samples at ff_hot and fs_hot to at
least 100 mV.

tests/test_snm_bench.py runs the bench on an ideal cell (tests/cases/snm_ideal_bitcell.spice)
with step inverters, whose lobes are known in closed form. It checks a symmetric cell,
the smaller lobe on either side, a monostable cell and a cell whose storage nodes are
renamed.
