Bitcell and array layout
========================

The array core is drawn by layout/array.py with gdstk, on the SG13G2 layers and under
the kit's ordinary logic rules. The script draws one bitcell tile and places it 16 x 16
times with mirroring. It copies no kit cell and uses no PCell, so every shape in the
GDS comes from the script.

.. image:: plots/bitcell_tile.png
   :width: 60%

The tile
--------

The tile holds the six transistors of cells/bitcell.spice at exactly their schematic
sizes. The device sizes are named parameters at the top of layout/array.py, and the
vertical positions above each diffusion follow them, so you can change a width there
and rebuild.

The NMOS diffusion runs across the lower half. Each pass gate sits on a narrow
0.15 um section between a bitline contact and the shared storage-node contact. The
diffusion widens 0.07 um from each side of that gate, to 0.30 um around the bitline
contact and to the pull-down's 0.40 um on the storage-node side.
Both pull-downs share one vss contact in the middle. The PMOS diffusion lies in the
upper half, in an NWell band that runs across the whole tile. The two inverter gates
are vertical poly lines through both diffusions, and each is contacted beside the
other inverter's storage node wire, so the q and qb wires on Metal1 never cross.

The routing layers are used as follows:

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - bl, blb
     - Metal2, full tile height
     - vertical
   * - wl
     - Metal3, full tile width, reached from each pass gate through Metal1 and a
       Metal2 bridge over the vss strap
     - horizontal
   * - vss
     - Metal1 rail centred on the bottom edge, over the substrate tie
     - horizontal
   * - vdd
     - Metal1 rail centred on the top edge, over the NWell tie
     - horizontal
   * - q, qb
     - Metal1 storage-node wires
     - inside the tile

The substrate tie (P+ Activ in pSD) and the NWell tie (N+ Activ in NWell) are centred
on the bottom and top edges. A tile mirrored about that edge lands its own tie exactly
on top, so neighbouring rows share one tie and one rail. A lone tile therefore carries
everything that the latch-up rules LU.a and LU.b need, and its NMOS and PMOS bodies
are tied for LVS. The centre line of each bitline is 0.545 um inside the tile edge,
as far in as the bitline's Metal1 contact pad allows, to reduce its coupling to the
next column's bitline, which the mirroring places on the other side of that edge.

The top cell of the tile is labelled bl, blb, wl, vdd and vss on metal, and q and qb on
the storage-node Metal1, so that the extracted netlist keeps those two names for the
testbenches that probe xcell.q and xcell.qb.

The array
---------

.. image:: plots/gaiter_array.png
   :width: 70%

Cell xcellR_C of macro/gaiter_array.spice (row R, column C) is the tile at column C and
row R. Odd columns are mirrored about the vertical axis and odd rows about the
horizontal one. Rows 2k and 2k+1 share a vdd rail, and each vss rail is shared by the
rows on both sides of it. Two Metal2 straps on the left of the array join the nine vss
rails and the eight vdd rails. The array places the same labelled tile cell as the
bitcell GDS, and its top cell carries the port labels below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - bl0 to bl15, blb0 to blb15
     - Metal2
     - bitline pair of column C
   * - wl0 to wl15
     - Metal3
     - wordline of row R
   * - vdd, vss
     - Metal2 straps
     - supplies, joining every rail

macro/gaiter_array.spice is written by the same script and must not be edited.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Pitch (um)
     - Bounding box (um)
     - Area (um2)
   * - bitcell
     - 2.82 x 2.86
     - 2.82 x 3.58
     - 10.10
   * - gaiter_array
     - 45.12 x 45.76
     - 46.57 x 46.42
     - 2161.8

The bounding box of the tile includes the halves of the NWell and pSD that lie beyond
the shared edges. The area is the figure CELL.area_um2 of the configurations below.

Devices and junctions
---------------------

The junction areas and perimeters below are the drawn ones, read from the extracted
netlist of the tile (Magic, through ``signoff extract signoff/bitcell.toml bitcell``).
A perimeter includes the edge along the gate. Where two devices share a diffusion
(the storage node of a pass gate and a pull-down, or the middle vss and vdd contacts),
Magic gives each device half of it. cells/bitcell.spice carries the same values, so
the schematic and the extracted cell have the same junction capacitance. If a device
width is changed, you must copy the new values from the extraction.

.. list-table::
   :header-rows: 1

   * - Device
     - w / l (um)
     - ad (um2)
     - pd (um)
     - as (um2)
     - ps (um)
   * - xpd_q, xpd_qb (drain q or qb, source vss)
     - 0.40 / 0.13
     - 0.07325
     - 0.81
     - 0.076
     - 0.78
   * - xpg_q, xpg_qb (drain bl or blb, source q or qb)
     - 0.15 / 0.20
     - 0.1005
     - 1.34
     - 0.07325
     - 0.81
   * - xpu_q, xpu_qb (drain q or qb, source vdd)
     - 0.37 / 0.13
     - 0.1258
     - 1.42
     - 0.0703
     - 0.75

Extracted capacitance
---------------------

These are wiring capacitances from Magic's extraction of the drawn layout, made by
``signoff extract signoff/bitcell.toml bitcell`` and ``signoff extract
signoff/gaiter_array.toml gaiter_array``. Each figure is the sum of every capacitor on
the net in build/extracted/, to every other net. The junction capacitance of the pass
gates comes on top, through ad and pd in the device model.

.. list-table::
   :header-rows: 1

   * - Net
     - Cells
     - Capacitance (fF)
   * - bl of the tile
     - 1
     - 0.462
   * - wl of the tile
     - 1
     - 1.23
   * - bl15 of the array (right edge)
     - 16
     - 7.21
   * - bl1 to bl14 and every blb of the array
     - 16
     - 8.88
   * - bl0 of the array (left edge, beside the supply straps)
     - 16
     - 8.08
   * - wl1 to wl14 of the array
     - 16
     - 21.3
   * - wl0 and wl15 of the array
     - 16
     - 18.8

Sixteen tiles give 7.39 fF, and bl15, which has no column on its right, is 2.4% below
that. Every inner bitline couples to the same-polarity bitline of the mirrored column
beside it, so use 8.88 fF for a bitline inside the array. The far slice and the read
slice put the extracted tile on the far column, whose bitline has no neighbour on its
right, so the tile's own 0.462 fF a cell is the right figure there.

Latch-up and wide-metal rules
-----------------------------

Two of the kit's rules are also measured by a script of the project's own,
layout/rules.py, which ``make rules`` runs on the array and CI runs before the sign-off.
For LU.b it takes N+ active as Activ without pSD or nSD.block outside NWell, and a
substrate tie as Activ under pSD outside NWell. It finds the largest straight-line
distance from any point of N+ active to the nearest tie by bisection, growing the
nearby ties by a polygon inscribed in a circle until the N+ is covered, so a far
corner or the middle of a strip between two ties is never missed. The figure is never
low and at most 0.003 um high. For each wide-metal rule the parts of a layer wider
than the rule's width are kept by an opening of half that width, as the kit's deck
does, and the space from them to any shape on the same layer is measured where the
facing edges run together for more than the rule's run. The script prints the worst
LU.b distance and the smallest space beside a wide line on each layer, and exits
non-zero on a violation, an unreadable file, a missing cell or N+ active with no tie.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Array
   * - LU.b, N+ active outside NWell to a substrate tie
     - at most 20 um
     - 0.94 um
   * - Metal1 beside a line wider than 0.3 um, run above 1 um
     - at least 0.22 um
     - no wide line drawn
   * - Metal2 to Metal5 beside a line wider than 0.39 um, run above 1 um
     - at least 0.24 um
     - no wide line drawn
   * - Metal1 to Metal5, width and run above 10 um
     - at least 0.6 um
     - no wide line drawn
   * - TopMetal2 beside a line wider than 5 um, run above 50 um
     - at least 5 um
     - no TopMetal2 drawn

The figures come from ``python3 layout/rules.py build/layout/gaiter_array.gds`` on the
drawn array. The array draws no line wide enough to bring in a wide-metal rule, so
those rules are measured only on the test layouts of tests/test_layout_rules.py, which
place wide lines with neighbours just inside and just outside each limit. The kit's
deck takes the run condition on Metal1 too (M1.e), and the script follows it.

Building and checking
---------------------

You build the layout with:

.. code-block:: sh

   make layout          # build/layout/bitcell.gds, gaiter_array.gds, macro/gaiter_array.spice
   make layout-plots    # doc/plots/bitcell_tile.png and gaiter_array.png

The GDS files stay under build/ and are never committed. The tile and the array each
have a configuration of kind analog, which you run one at a time:

.. code-block:: sh

   signoff run signoff/bitcell.toml
   signoff run signoff/gaiter_array.toml

The results of those runs in the clean-clone CI run of commit 781829e on 6 cores are:

.. list-table::
   :header-rows: 1

   * - Check
     - bitcell
     - gaiter_array
   * - DRC, kit KLayout deck
     - no violation
     - no violation
   * - LVS
     - 6 devices and 5 ports match
     - 1536 devices and 50 ports match
   * - area row
     - 10.10 um2, at most 14.1
     - 2161.8 um2, at most 3040
   * - read SNM of the extracted tile, 1.08 V, mean - 3 sigma of 30 samples
     - 175.6 mV at fs_hot, the lower of ff_hot and fs_hot, at least 100
     - not run
   * - bitline capacitance of bl15 with its 16 cells (array bench)
     - not run
     - 10.04 to 10.24 fF (ss_cold), at most 25
   * - planted fault layout_tie_gap
     - caught by DRC (LU.b)
     - not listed
   * - verdict
     - SIGNOFF PASS
     - SIGNOFF PASS

The bitcell configuration holds the specification's read static noise margin row on
the extracted tile, using benches/snm.sp, because signoff requires a configuration of
kind analog to have a binding row measured by a bench. The array's own bench,
benches/array.sp, charges bl15 from 0 to vdd through 5 kohm with every wordline held
low, and divides the charge by the swing. Its limit of 25 fF guards the boost bank's
ratio, which assumes about 21 fF of bitline and junction capacitance on nvss. The
figure is an average over the 0 to vdd swing, so the larger junction capacitance below
0 V, where nvss works, is not measured by it. Density and antenna rules were not run.

The planted fault tests/faults/layout_tie_gap.patch leaves the substrate tie off the
tile and keeps the vss rail. The kit's DRC then reports LU.b on the lone tile.
