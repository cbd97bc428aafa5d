Design failures
===============

Each entry is a failure met while the circuits and benches were built, with its cause
and the fix that was made.

Macro transient too slow for the pattern bench
----------------------------------------------

The first whole-macro runs took about 100 s of one core for each 10 ns cycle at tt, so
the 65-cycle pattern bench would have needed close to two hours. Two causes were found
by timing one- and two-cycle runs. The transient's print step of 20 ps also capped the
internal step, so quiet parts of every cycle were solved at 20 ps. The relative
tolerance of 1e-4 doubled the Newton iterations. The macro benches now set KLU, the
default relative tolerance of 1e-3 and a 100 ps print step with a 1 ns largest step.
A two-cycle run dropped from about 100 s to about 25 s a cycle on one core.

Gear integration stalls at the start of a long macro run
--------------------------------------------------------

With a 100 ps print step, every whole-macro run of more than a few nanoseconds stopped
at 0.553 ns with "Timestep too small" on the pre_n input, whatever the largest step
and the solver. Runs of 3 ns, and runs with a 10 ps print step, passed. The print step
also sets the first internal step, and the larger one left the gear integrator stuck
while the registers switched after the first clock edge. The macro benches keep a
10 ps print step. Trapezoidal integration ran the 65 cycles in 23 minutes of one core
against 30 minutes for gear, with the same result (0 errors at tt), but it stalled later
at 150 MHz (see below), so the pattern bench keeps gear.

Noise margin sweeps compared against the wrong plot
---------------------------------------------------

The first read noise margin bench built its sweep ranges as vectors before the first
analysis. They were gone from the current plot after it, so the first sweep failed and
the lobe read 0 against the previous plot. The ranges are now kept in control
variables, and the first sweep's vectors are named through their plot. A failed sweep
also leaves the previous plot current, so one curve could be compared with itself.
The bench now compares the two plot names with strcmp, because `if $a eq $b` gave a
wrong answer for equal names, and prints no figure when they match.

Bitcell writes without the negative bitline at the slow corners
---------------------------------------------------------------

The margin screen wants a cell whose weakest passing boost code at ss_cold lies between 1 and
3, so that the screen tells a good die from a marginal one. The first-cut cell (pull-down
0.40/0.13, pass gate 0.22/0.14, pull-up 0.15/0.13) trips at +274 mV of bitline at ss_cold
and +237 mV at sf_cold in a DC write sweep, so it writes at code 0 and the screen would
report 0 on every good die. The cause is the weak pull-up against a pass gate whose
current per micrometre hardly falls with length in this kit. A stronger pull-up
(0.45/0.13) with a 0.15/0.40 pass gate needs the boost, but sf_cold then writes 70 to
110 mV harder than ss_cold, and the estimated headroom at sf_cold falls to about the
specification's 80 mV. The cell was rebalanced later (see the next entries and the sizing
notes).

Weak samples lift their own boost
---------------------------------

The first balanced candidate (pass gate 0.15/0.25, pull-up 0.50/0.13) with a bank of twice
the first-cut size gave a margin of -62 mV at mean - 3 sigma at sf_cold, inside the target
window, but only 95 mV of headroom against the 110 mV budget (30 samples, ewm bench,
schematic). A strong sample wrote before the boost fired and saw a default-code level near
-271 mV. A weak sample was still fighting when the boost fired, and its pull-up current
through the pass gate lifted the floating nvss to about -164 mV, so the headroom fell
with the margin. The cure was a larger bank and ballast at the same ratio, which lifts
more slowly, and a 0.47 um pull-up, which leaves fewer samples fighting.

Code 7 past the floor when fast and cold
----------------------------------------

With the unit capacitor doubled and a 40 fF ballast, the nbl bench gave -255 mV at ff_hot
but -378 mV at ff_hot moved to -40 C, past the -350 mV floor (scratch runs on the schematic
with estimated wires). Charge sharing alone takes
code 7 to about -435 mV at fast, 1.32 V, and at 125 C the junction and pass-gate leakage
brings it back during the plate edge, which hid the fault at the sign-off corner. The
ballast grew to 3.6 x 20 um (about 110 fF) against 3.9 um2 units, which gives -301 mV
there (nbl bench at ff_hot with temp = -40, extracted bitcell).

Boost arrived late and fell short at small vbst
-----------------------------------------------

In the first-cut bank the plates fell 0.55 ns after nbl_en, through seven gate stages,
and the plate pull-down gate swung only to vbst, so at a small vbst the plates hardly
fell. Each plate is now driven by two NOR gates of the footer gate and the inverted code
bit, three stages from nbl_en, with the pull-down gate on vdd and only the pull-up gate
on vbst.

Footer gate tied to nvss kicked the node up
-------------------------------------------

Pulling the footer gate down to nvss during the boost, to keep the footer off below
ground, dumped the gate's charge onto nvss (+139 mV), and code 7 reached only -42 mV at
tt. The footer gate returns to vss. A 0.15 um footer showed the same decay of the boost,
so footer leakage is not what lifts the level.

Ballast too large for the real nvss capacitance
-----------------------------------------------

The nvss capacitance of bitline, junctions and bank came out near 80 fF against the
estimated 66 fF, so a 30 fF ballast gave only -264 mV at code 7 at ff_hot. The ballast
was cut to about 20 fF (3.6 x 3.6 um), which gives -296 mV there (nbl bench, ff_hot,
schematic).

nvss kicked above ground when the boost is released
---------------------------------------------------

At ff_hot nvss rose to +0.33 V when nbl_en fell. Most of it is the short overlap of the
precharge with a write driver that is still on. The plate pull-up was weakened to
0.15/0.26 um, which brought the kick to +0.20 V, and the write driver enable now takes
pre_n ahead of its buffer, so the drivers let go before the precharge turns on. The
wordline is off by then, so no cell sees the kick.

Margin search did not close
---------------------------

Taking the written-bitline level over the whole pulse included the written cell pulling
the floating bitline down after it flipped, so the level jumped by 0.36 V between a pass
and a fail and the bisection could not close to 5 mV. The level is now taken up to the
moment the far cell's low node reaches 10% of vdd.

Cells start at their metastable point
-------------------------------------

In the operating point all 256 cells sat at q = qb = 0.56 V and drew about 2 mA, and they
stay there until a bitline difference pushes them. The read, power and leakage benches
set one node of every cell with .ic, so the array starts with defined data. The pattern
bench writes every cell before it reads it, so its metastable start only costs current
in the first cycle.

Average measure runs past its window
------------------------------------

ngspice's avg measure gave 5.024 for a ramp whose average over the window is 5.15. The
power and leakage benches integrate the supply charge over the window and divide by its
length instead.

Write driver overlaps the precharge
-----------------------------------

With the driver enable taken from the buffered pre_n, the driver let go about 200 ps after
the precharge turned on. The bitline sat at 0.3 to 0.4 V, which cost about 1 pC a write,
and the supply power was 364 uW at tt. Taking pre_n ahead of its buffer cut the fight to
about 100 ps and the power to 324 uW (power bench, tt, schematic). A full interlock that
holds the precharge off until the driver enable has fallen removed the fight in a scratch
run (316 uW) and is left for later, since it moves every write and read timing.

Leakage at ff_hot is mostly periphery
-------------------------------------

The standby current is 8.55 uA at ff_hot (leak bench, schematic) against the 1 uA stretch
limit. Single-block transients split it into about 2.7 uA for the 24 registers, 2.0 uA for
the array, 1.3 uA for the boost banks, 1.1 uA for the write drivers, 0.7 uA for the
wordline drivers, 0.6 uA for the sense amplifiers and 0.9 uA for the other kit gates. The
registers alone exceed the limit, so the stretch row needs power gating of the periphery
or higher-threshold devices. An operating point reports 837 uA, because latches and
cells sit at their metastable points there, so only transient currents are used.

Margin bench ended before a slow far wordline fell
--------------------------------------------------

In the first whole sign-off run, sample 14 of the ewm bench at ss_cold printed no figure.
Its far wordline crossed half of vdd on the way down at just over 4.7 ns, where the
transient ended, so the pulse had no end and every measure that rests on it failed. The
bench now runs to 5.2 ns, and the 16 first samples at ss_cold all give a figure (the
latest fall was at 4.700 ns).

Trapezoidal integration stalls at 150 MHz
-----------------------------------------

The pattern bench at ss_cold with a 6.667 ns clock stopped at 30.6 ns with "Timestep too
small" under trapezoidal integration, in the first whole sign-off run. The macro benches
went back to gear integration, which had run the typical corner in about 30 minutes.

Late plates let a fighting cell lift nvss
-----------------------------------------

The shared boost driver first gave its plate logic a buffered copy of the footer gate,
so that the plates could only fall after the footers were off. At sf_cold this put the
plates 0.45 ns behind the footers. In that time a weak far cell, still fighting the
write, lifted the floating nvss from +30 to +90 mV, and the boost then reached only
-100 mV instead of about -210 mV. The headroom of such samples fell to 97 mV, and the
30-sample headroom at mean - 3 sigma to 92.5 mV (ewm bench, sf_cold, extracted bitcell).
The plate logic now reads foot at the driver, which puts the plates about 0.2 ns behind
the footers, and the weakest sample's default-code level is -160 mV (the same sample in
a scratch run with the default code).

Pattern run stalls once the wire capacitance moves into the tile
-----------------------------------------------------------------

With the estimated wire capacitance taken out of macro/wires.spice, a 6-cycle copy of the
pattern bench at tt stopped at 0.56 ns with "Timestep too small" on pre_n. The pattern
bench had no .ic lines, so all 256 cells started at their metastable point, and the
bitlines no longer carried the capacitance that had damped them. The pattern bench now
starts every cell at the inverse of the checkerboard, so that the first pass flips every
cell, and it ran at every corner and at 150 MHz in the CI run.

Array configuration had no bench
--------------------------------

The array's configuration of kind analog passed DRC and LVS, but signoff failed its spec
check with "no binding row is measured by a bench", because an area row alone is not
measured by a bench. The array now has benches/array.sp, which measures the capacitance
of its far bitline. Its first version set only the far column's cells, and the other
240 cells settled at their metastable point and drew 2.9 mA, so every cell is now set
with .ic.

Read failure at one crossing, not reproduced
--------------------------------------------

In the first crossing runs, the read bench at fast_small_cap (ff, 1.32 V, 125 C, smallest
capacitor, highest resistance) read the old data in both reads of the far bit. Those
runs were made while the read slice and the boost bank were being changed, and the
bench saves only clk and dout15, so the cause was not found. With the final netlists the
same crossing read correctly. The grid crossings of the present release do not run the
read bench, which is listed in signoff/pending.

Screen timing with the boost inside a short wordline pulse
----------------------------------------------------------

The first screen timing kept the wordline at its normal rise (1.2 ns) and shortened its
pulse, with the boost firing 0.1 to 0.2 ns into it. At ss_cold the far-word code sweep
(screen bench's far-slice sweep, schematic periphery and extracted bitcell) then had no
code ladder at all: with a 0.28 ns wl_en pulse every code failed, and with 0.29 ns code 0
passed. The far cell at ss_cold writes within tens of picoseconds once its wordline is up,
so a pulse long enough to open the far wordline writes it at any level, and the part of
the pulse before the boost does most of the work. The screen timing now fires the boost at
1.8 ns and opens the wordline at 2.0 ns. The boost takes about 0.8 ns from nbl_en to the
far bitline at ss_cold and the far wordline about 0.45 ns from wl_en, so the boosted level
arrives as the far wordline reaches its top. The ladder then runs from code 7 failing at
0.245 ns to code 0 passing at 0.28 ns, about 2.5 to 5 ps of pulse a code, and a 0.26 ns
pulse puts the weakest passing code at 3 (relative tolerance 1e-3) or 2 (2e-3, the
screen bench's setting).

Stale pass gates on the far slice's side columns
------------------------------------------------

The far slice's side columns stood for their 15 unselected cells with one pass gate of
3.3/0.14 um, the first-cut cell's 0.22/0.14 um pass gate repeated 15 times. The balanced
cell's pass gate is 0.15/0.25 um, so those bitlines carried the wrong junction and gate
load. The side columns now have 2.25/0.25 um with the cell's junction areas. They load
only the side columns' bitlines, which the far row's cells see, and the far column itself
was always built from real cells.

Sense amplifier draws current in a block leakage run
----------------------------------------------------

The first block-by-block leakage run (leak_blocks bench at ff_hot) gave 52 uA for one
sense amplifier. The SR latch started at its metastable point, since nothing drives it
while sa_en is low. The run now starts the latch with .ic, as the macro holds the last
read, and the sense amplifier leaks 34 nA.

A unit test rewrote the crossings document
------------------------------------------

One test of tools/crossings.py called its report writer without pointing it at a
temporary folder, so every `make test` replaced doc/crossings.rst with a one-row table.
The test now writes into its own temporary folder, as the other report test does.

Pattern runs stop with trtol 20
-------------------------------

The pattern bench first took a relative tolerance of 2e-3 and trtol 20, measured on a
6-cycle run at tt. In the clean-clone CI run of commit 12605ab the whole 65-cycle runs at
tt and ff_hot stopped with "Timestep too small" at 493 ns and 352 ns, on the internal node
of a kit buffer that drives pre_n or clk, while the other four runs passed. Each setting
was then run alone over the whole pattern. trtol 20 with the default tolerance stopped at
tt again, and the relative tolerance of 2e-3 alone passed at every corner with 0 errors,
so the bench keeps that. A 6-cycle run does not show the hazard, so a solver setting is
only taken after whole runs at every corner.

Cell balanced at one corner
---------------------------

The previous cell (pull-up 0.47/0.13 um, pass gate 0.15/0.25 um) was balanced so that a
weak sample needed the boost at sf_cold, on the expectation that slow and cold is the
hardest write. Its write was set by the pull-up, so it moved with the PMOS corner and
the supply. At sf, 1.32 V, 125 C the far cell was not written even at code 7, and at
ff_hot the headroom was -57.7 mV at mean - 3 sigma, while every locked row passed. The
cell is now chosen over the whole PVT grid (pull-up 0.37 um, pass gate 0.20 um), with
the crossings and two rows of the project's own at the grid's worst points.

Code 4 boosted later than code 3
--------------------------------

With one plate driver for each plate, sized to its plate, plate2 (four units) fell
about 0.11 ns after plate0 and plate1 at ss_cold. Even the scaled driver was slower,
because the wide devices are slower for their width. The far cell then flipped sooner
at code 3 than at code 4 in the screen ladder, so a sequencer would have seen a code
ladder that is not monotonic. Every bank unit now has its own unit plate driver, and
the three plates fall within a picosecond of each other.

Plate release at the end of the pulse
-------------------------------------

When the footers were first made to return inside the pulse, the plates rose with
them. Their charge passed through the footers and left the written bitline 15 to 24 mV
above ground when the far wordline fell, at ff, 1.32 V, with the cell already written.
The plates are now held down by a latch until precharge, and the bitline ends the pulse
at about -2.5 mV.

Margin search stopped at 1.32 V and -40 C
-----------------------------------------

Some ewm searches at 1.32 V and -40 C stopped with "timestep too small" near 0.5 ns in
the kit buffer that drives pre_n. The same transient passed when it was run alone, so
the failure depended on the transients before it in the search. A 1 Tohm shunt on every
node did not clear it in every case. Trapezoidal integration and a 20 ps largest step
both ran the failing searches through, and the bench now uses the trapezoidal rule,
which kept the run time and moved the margin by 0.2 to 10 mV. One search still stops the
same way under the trapezoidal rule, at ff, 1.32 V, -40 C in the grid crossings, and is
listed in signoff/pending.

Relative tolerance of 3e-3 in the pattern run
---------------------------------------------

A relative tolerance of 3e-3 had cut a 6-cycle profile run by 18%. On the whole 65-cycle
run at tt it stopped at 31.6 ns with "timestep too small" in the kit buffer that drives
pre_n, twice. The pattern run keeps 2e-3.

Margin search operating point at one footer level
-------------------------------------------------

In the clean-clone CI run of commit 781829e, two of the 60 nbl_headroom samples at
ss_cold gave no figure. The search's transient at vfoot 0.1625 V (code 0) failed its
operating point after gmin and source stepping, and the same setting failed alone, while
0.1626 V passed. A 1 Tohm shunt on every node lets that operating point converge, and a
rerun of all 60 samples with it gave every figure (317.1 and 282.9 mV at mean - 3 sigma).

Pattern run at ff_hot with the new registers
--------------------------------------------

With the project's own registers in the macro, the pattern run at ff_hot stopped at
301.6 ns (cycle 31) with "timestep too small" on xpre_drv.net1, the kit buffer in the
bench that drives pre_n. The other five runs passed. Copies of the ff_hot run with the
trapezoidal rule stopped at 241.5 ns on xclk_drv.net1, while steps of up to 0.5 ns in
place of 1 ns, and a run without the progress stops, went through all 65 cycles. The
bench now takes steps of up to 0.5 ns, and all six pattern runs gave 0 bits with it
(``signoff sim signoff/gaiter_bitline.toml pattern`` on commit 489af11).

Sign-off within 5 minutes of CI's limit
---------------------------------------

A clean-clone CI run of commit a85e1b9, limited to two cores with ``taskset -c 0,1``,
ended SIGNOFF PASS after 115.0 minutes against CI's limit of 120, with 227 CPU minutes
of simulation. The six pattern runs took 126.5 of them (20.3 to 22.1 minutes each) and
the 61 margin searches 48.0, the screen 17.8, the read slice 14.7, the model 7.0 and the
power run 3.7. Each pattern run spent 92% of its time evaluating PSP devices, and a
quarter of the macro's devices were the 24 kit registers. The registers are now the
project's own (16 transistors against 34) and the margin search takes fewer transients a
sample. The clean-clone run of commit 489af11 on the same two cores still took 145.2
minutes and 288.4 CPU minutes on another machine, over CI's limit. Its pattern runs
were 6% faster than the old ones side by side, and its screen run 10% slower. With an
operating-point guess for the margin search, the clean-clone run of commit 367ab90,
alone on the machine, took 141.0 minutes and 280.0 CPU minutes: the pattern runs took
as long as beside other runs (145.7 CPU minutes), so this machine is slower for them than
the review's. The miss is listed in signoff/pending.

Pattern run at ss_cold with a truncation-error tolerance of 10
--------------------------------------------------------------

A truncation-error tolerance (trtol) of 10 in place of ngspice's 7 cut a 6-cycle pattern
run at tt by 12% (1,125 time points and 4,633 Newton iterations against 1,283 and 5,113).
On the whole 65-cycle runs, with the six of them side by side on a copy of commit cb7dd1b,
the ss_cold run stopped at 373.1 ns (cycle 38) with "timestep too small" on
xpre_drv.net1, the kit buffer in the bench that drives pre_n, as before with trtol 20. The
other five were stopped at cycles 50 to 55, since the setting could not be kept. The
pattern bench keeps ngspice's default. On the same 6-cycle run, steps of up to 1 ns in
place of 0.5 ns saved only 1% (1,269 time points against 1,283), so the 0.5 ns step is not
what kept the pattern run from falling with its devices.

Far row's cells metastable at the slice's operating point
---------------------------------------------------------

The far-slice benches set the far column's 16 cells with .ic but not the far row's 15
other cells, whose wordline the write raises. In the nominal runs, gmin stepping left
those cells and the sense amplifier's output latch at their metastable points (q and qb
both at 0.47 of the supply at tt, 1.32 V, 125 C). The mismatch samples left most of them
there too: at ss_cold 353 of the 450 such cells of the 30 samples sat within 0.03 of half
the supply and 97 were set one way or the other by the draw, and the latch was low in 26
samples, high in 2 and metastable in 2. They resolve in the transient and sit on other
bitlines than the far column's, so they touch the write only through the far wordline's
load. It was
found when the margin search was given an operating-point guess (tools/make_nodeset.py),
whose guess now starts them holding 1, with the latch holding a read 0. On the sign-off's
30 samples at ss_cold the margins moved by -4.8 to +7.5 mV (mean +1.6 mV) and the headroom
at mean - 3 sigma from 317.1 to 320.4 mV, against a search closure of 5 mV, 7 of them by
more than 5 mV (``signoff sim signoff/gaiter_bitline.toml ewm --corner ss_cold`` on
commits cb7dd1b and 367ab90). A copy of commit 367ab90 without the guess, with those cells
and the latch set by .ic in the same states, solved each operating point by gmin stepping
and gave all 30 margins of the guessed run to 0.01 mV, so the move comes from the start
state alone and the guess changes no answer. The write, nbl, code-level and screen-ladder benches still start those cells
from gmin stepping.

Cell chosen on one mismatch draw
--------------------------------

The rebalanced cell (pull-up 0.37/0.13, pass gate 0.15/0.20) was chosen with the margin
search's 30 samples on the sign-off's own seed, which gave 176.6 mV of headroom at mean -
3 sigma at the worst write point (sf, 1.32 V, 125 C, sigma 38.0 mV). Three fresh draws of
30 samples at the same point, on seeds the design had never seen, gave 84.2, 107.0 and
151.7 mV (sigma 62.3, 57.3 and 45.2 mV), 113.6 mV pooled over 90. In 14 of the 90 the far
cell was still fighting when the bank fired, and those samples' levels were up to 75 mV
shallower than a written column's, so the headroom's lower tail is heavier than a Gaussian
fit to one draw shows, and a draw that the cell was chosen on flatters that tail. The
records now pool three fresh draws at each point (`make records`, doc/records.rst), and
the sign-off's seed is used for the sign-off alone.

Boost window sized on the nominal cell
--------------------------------------

The footers returned when nbl_en fell, 1.86 ns after fire. The nominal far cell is written
before fire at the worst write point and at ss_cold, so it never showed what the window
does to a cell that the boost has not written. With the far cell held unwritten at sf,
1.32 V, 125 C, its bitline sat at +45.6 mV at code 0, but at code 6 it dipped to -140 mV
and then rose at about 0.3 V/ns as the cell's current charged the floating nvss, crossing
the code-0 level about 0.75 ns after fire and reaching +283 mV when the footers returned
(window bench, 237.3 mV above the code-0 level from the bitline's lowest point). For the
last 1.1 ns of the window the boost left such a cell worse off than a plain driver. nbl_en
is now 0.5 ns wide, so the footers are back on 0.61 ns after fire, and the held cell's
bitline stays 31.2 mV below its code-0 level at the default code at that point.

Device that the voltage row did not list
----------------------------------------

The nbl bench took its largest terminal voltage from a list of device pairs written into
the deck: the write driver's pull-downs and pull-ups, the precharge, the footer and the
pass gates on the boosted column. Scanning every device that ngspice listed in the same
run at ff, 1.32 V, -40 C, code 7 found a larger one, 1590.0 mV across xng2a, the we_en
device of the write driver's data NAND, against the row's 1586.1 mV. The NAND had we_en
next to its output and the data input next to vss, so its stack node floated near ground
while we_en was low, and a falling d kicked it to -271 mV. Putting we_en next to vss alone
moved the kick to the falling we_en edge of the other NAND (-258 mV, 1592.6 mV across its
data device). The two NANDs now share their we_en devices at one stack node, which the
data device that is on ties to a high output, and the node dips only to -60.6 mV as we_en
falls. The bench now lists every transistor of the run from ngspice's flattened deck and
scans all six terminal pairs (tools/device_scan.py), and its largest voltage is VGS of the
bitline pull-down, 1586.0 mV (nbl bench at ff_hot and -40 C, commit a2130c8).

Pattern run at sf_cold stopped after the boost window was shortened
-------------------------------------------------------------------

The clean-clone CI run of commit 59e6df3, the first with nbl_en 0.5 ns wide and the write
driver's shared NAND stack, stopped the pattern run at sf_cold with "Timestep too small" at
453.0 ns, 3.0 ns into cycle 46 and just after the run's progress stop at 450 ns, on
xpre_drv.net1, the internal node of the kit buffer in the bench that drives pre_n. The
same node had stopped the ss_cold run at 373.1 ns with trtol 10, also about 3 ns into a
cycle, when no phase input moves. The other four corners and the 150 MHz run gave 0 bits.
The bench's solver settings were then tried on copies of commit 59e6df3. A 1 Tohm shunt
on every node (rshunt 1e12, as in the margin search) stopped the ff_hot run in cycle 13
(121.5 ns) before the sf_cold run had reached cycle 46, so it was dropped. A gmin of 1e-11
stopped the sf_cold run at the same 453.0 ns. A relative tolerance of 1.5e-3 in place of
2e-3 ran the sf_cold run through all 65 cycles with 0 wrong bits (the bench's own post step,
run by hand on that folder). Its runs at the other corners were not through when this note
was written, so the setting is not yet the bench's, and the row's stop is listed in
signoff/pending.
