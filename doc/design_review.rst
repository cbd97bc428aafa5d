Design review
=============

The plan was reviewed before any circuit was built, by reviewers who saw only the
specification and the plan. Each finding below was shown with a concrete failing case,
and the plan was changed before the circuits were written. A second reading of the
plan added finding S1. The covering run is the bench and corner that now exercises
each case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - The smallest cap_cmim (1.3 um2 under MIM.f, about 2.2 fF) makes the 1-2-4 bank
       about 15 fF against about 21 fF of bitline and junction capacitance on nvss.
       Code 7 at ff_hot then reaches about -0.58 V. The bitline junctions forward-bias
       at 125 C, and 15 unselected pass gates conduct with 0.58 V of gate drive.
     - high
     - A fixed cap_cmim ballast of about 30 fF on every column's nvss, inside
       boost_bank, sets code 7 near -0.30 V at ff_hot and about 30 mV a code at
       ss_cold.
     - nbl bench at ff_hot (nbl_floor, nbl_disturb), ewm bench at ss_cold and sf_cold
   * - R2
     - A write driver enabled by the registered we alone stays on until clock-to-q
       after the next edge and fights the precharge for about 6 ns. That costs 0.4 to
       0.9 mW, and a read of opposite data right after a write starts from a bitline
       near 0.2 V.
     - high
     - The macro enables the drivers with we AND pre_n, fires the bank with nbl_en AND
       we and fires the sense amplifiers with sa_en AND NOT we.
     - power bench at tt, read bench (write then read of opposite data), pattern bench
       (word 15 written, then word 0 read)
   * - R3
     - The address path (clock buffer, 24 registers, clock-to-q, predecoder) takes about
       1.2 ns at ss, 1.08 V, 125 C. A wordline enable at 0.6 ns opens the previous row
       while the drivers already carry the next word's data.
     - high
     - Phases at pre_n 1.0 ns, wl_en 1.2 to 4.2 ns, nbl_en 1.8 to 4.7 ns and sa_en
       2.6 ns, which benches/phases.spice applies to every macro bench.
     - read and write benches at every corner at -40 and 125 C, pattern bench
   * - R4
     - A margin bench that forces nvss from an ideal source from the wordline rise gives
       the far cell a stiff level for the whole 3 ns. The real level starts with the
       boost and floats up under the far cell's contention current, so such a bench
       printed 80 mV of headroom for a sample whose real write could fail.
     - medium
     - The ewm bench keeps the real bank, footer, ballast and phase timing and scales
       the boost through the bank's vbst and vfoot pins. The margin and the
       default-code level are both the lowest written-bitline level at the driver
       output.
     - ewm bench at ss_cold and sf_cold, write bench at every corner
   * - R5
     - One nbl run with every unselected cell holding the worst data gives neither worst
       case. Fifteen high cells lift the floor by 0.1 to 0.2 V, so the floor reads
       shallow. One high victim next to the driver gives the deep floor and the large
       dip.
     - medium
     - The nbl bench stores 1 on the driven side in the cell next to the driver and 0
       in the other 14. The ewm bench stores 1 in all 15.
     - nbl bench at ff_hot
   * - R6
     - A read bench that writes and reads one word may see no dout edge on a correct
       read, because the output latch starts wherever the operating point leaves it,
       and it times one polarity only.
     - medium
     - The read bench writes D to the far word and its inverse to word 0, reads word 0
       and then the far word, and repeats with the data swapped. It prints the slower
       read and no figure on a wrong value or a missing edge.
     - read bench at every corner
   * - R7
     - The macro has about 3,800 PSP devices, so one 65-cycle pattern run takes close
       to the tool's default limit of 30 minutes, and the benches add up to several
       CPU hours.
     - medium
     - minutes = 45 on the pattern bench, a kit inverter instead of a flip-flop as the
       dout load, circuit faults aimed at the far-slice rows, and the measured CI time
       written in the README.
     - CI run time in the README
   * - R8
     - A design built to exactly 80 mV of headroom passes the 30-sample mean - 3 sigma
       row only about half the time, since the estimate of mean - 3 sigma has a
       standard error of about 0.43 sigma (about 12 mV).
     - medium
     - The headroom budget is 110 mV at mean - 3 sigma, and the margin must sit above
       -75 mV at mean - 3 sigma at ss_cold and sf_cold.
     - ewm bench, 30 samples at ss_cold and sf_cold
   * - S1
     - A tester writes a checkerboard at 1.2 V, lowers the supply to 1.08 V and starts
       the screen. One cell can no longer be flipped from the inverse to the
       checkerboard value at any code. At code 7 the checkerboard write finds its value
       already stored and passes, and the inverse write flips the cell the easy way.
       At code 6 the checkerboard write fails, so the sequencer reports code 7 with
       screen_fail low, although that transition was never shown at code 7.
     - high
     - At code 7 the sequencer writes the inverse to every word before the first
       checkerboard write (see the margin screen description).
     - logic bench, case "checkerboard stored, cell stuck against it" (screen_fail), and
       the planted fault screen_preset_skipped, which leaves the preset out and is caught
       by logic_bench

Review after the first circuit
------------------------------

The first circuit was read at review (netlists, the nbl, ewm, snm and read benches with
their waveforms, and a code sweep at ff_hot), and the revised plan was worked through
by a reviewer who saw only the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - G1
     - The assist did no work. The first-cut far cell wrote at a driver level of +174 to
       +275 mV over 30 samples at sf_cold, 0.1 ns after its wordline and about 0.7 ns
       before the boost fired, while its read SNM at mean - 3 sigma (136 mV at fs_hot)
       was the thinnest margin of the design.
     - high
     - The bitcell is rebalanced (pass gate 0.15/0.25 um, pull-up 0.47/0.13 um), so that
       a weak sample needs the boost at sf_cold and the read SNM gains about 65 mV. The
       bank and ballast grew with it (see D1). The candidates are compared in the
       sizing notes.
     - ewm at ss_cold and sf_cold and snm at ff_hot and fs_hot, 30 samples each, in the
       sign-off run, and the trade table of the sizing notes
   * - G2
     - CI took 57 minutes on 8 cores. The read bench simulated the whole macro ten
       times, a margin sample took 8 to 14 transients, and the 150 MHz pattern run
       started last.
     - high
     - The read bench runs on a read slice, the margin search bisects from a fixed
       bracket in about 8 transients, and the locked rows list the longest runs first.
     - the clean-clone CI times in the README
   * - G3
     - At code 7 the write driver's pull-down and the selected pass gates see vdd plus
       the boost across their gate oxide (about 1.6 V at ff, 1.32 V) for about 0.5 ns a
       write, and no document states it.
     - medium
     - The datasheet states the peak oxide voltage and its duration at the fast corners
       (1.56 V for 2.2 ns a write at ff_hot, 1.64 V for 2.0 ns at fast, 1.32 V, -40 C).
     - nbl bench at ff_hot, figures oxide_peak_mv and oxide_time_ns, and the same bench
       at -40 C
   * - G4
     - A lone bitcell whose ties sit in separate tie rows has no substrate or well tie,
       so the kit deck flags LU.b and LU.a and LVS finds a floating well, and no bench
       could run on the extracted cell.
     - high
     - The tile carries its own substrate and NWell ties on its bottom and top edges,
       shared with the mirrored neighbour, so the lone tile passes DRC and LVS.
     - the bitcell and gaiter_array configurations (DRC, LVS), and the planted layout
       fault that drops the substrate tie
   * - G5
     - A cell that can't be written towards the inverse, with the checkerboard stored,
       is the mirror of S1 and needs its own logic-bench case.
     - medium
     - The logic bench holds both cases.
     - logic bench, case "checkerboard stored, cell stuck against the inverse"
       (screen_fail)
   * - G6
     - With a balanced cell the far cell still writes at code 0 at ss_cold at the
       nominal timing, so a sequencer stuck at code 0 would meet the screen row.
     - medium
     - The screen runs at a tester timing in which the boost fires at 1.8 ns and a
       0.26 ns wordline pulse opens at 2.0 ns, so that the weakest passing code at
       ss_cold is 2 (see S2). A sequencer stuck at one code, or one that never compares,
       is caught by the logic bench.
     - screen bench at ss_cold (sequencer in d_cosim against the macro, and the far-slice
       sweep), and the logic bench. The pulse was later set to 0.23 ns (S2), and the
       level-driven screen of finding L2 replaces this timing.
   * - G7
     - A read bench on a far slice with only the far wordline driver can't select word 0,
       so the two-polarity sequence can't run, and with 5 registers on the clock buffer
       instead of 24 the late-address hazard at ss, 1.08 V, 125 C can't show.
     - medium
     - The read slice keeps the clock buffer with all 24 registers, the predecoder and
       all 16 wordline drivers with their wordlines.
     - read bench at every corner at -40 and 125 C
   * - G8
     - The pattern bench's time-out was 1.5 times its one-core run. With a second load
       on the same cores, every corner pattern run passed its 45-minute limit and CI
       ended SIGNOFF FAIL after 96 minutes.
     - high
     - Every bench's time-out is at least three times its measured one-core time, and
       the pattern run itself is cheaper. The pattern bench's time-out is now 90 minutes,
       against 21.6 to 26.2 minutes a run on two cores (CI run of commit 367ab90).
     - the README's table of one-core times and time-outs, and a clean-clone CI run
   * - G9
     - The sign-off took about 300 CPU minutes, about 150 minutes on a 2-core machine,
       past CI's 120-minute limit.
     - high
     - A budget of 180 CPU minutes for the whole sign-off, with solver settings measured
       on a short run, one shared plate driver for the 16 banks (see D1 to D5), the read
       slice and a margin search of about 8 transients.
     - the README's table of one-core times and their sum, and a CI run limited to
       2 cores with taskset

Review of the shared boost driver
---------------------------------

Moving the plate drivers of the 16 banks into one boost_driver, and enlarging the bank
with the rebalanced cell, changed the architecture. The change was worked through by
hand by a reviewer who saw only the specification and the changed plan. Nothing was
simulated at that review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - The unit capacitor doubled while the ballast grew from 30 to 40 fF, so the bank's
       share of nvss rose. By charge sharing alone code 7 reaches -435 mV at ff, 1.32 V,
       largest capacitor, and only leakage brings it back at 125 C. At fast, 1.32 V,
       -40 C the leakage is gone, and the nbl bench gave -378 mV (schematic with estimated
       wires) against the -350 mV floor.
     - high
     - The ballast is 3.6 x 20 um (about 110 fF) against a 1-2-4 bank of 3.9 um2 units,
       which brings code 7 to -301 mV at fast, 1.32 V, -40 C. The rebalanced cell later
       took the ballast to 3.6 x 26.5 um (about 145 fF).
     - nbl at ff_hot in the sign-off run, and nbl at the fast-cold crossing
   * - D2
     - Sharing the plate drivers removes about 570 transistors, not 700. A pattern run
       would then take about 17 minutes of one core, over the 15-minute aim, and the
       sign-off about 200 CPU minutes.
     - medium
     - The pattern run keeps a relative tolerance of 2e-3, which passed whole runs at every
       corner, and drops trtol 20, which stopped two whole runs (see the failure notes). A
       pattern run takes 17 to 20 minutes of one core, and the sign-off about 199 CPU
       minutes with the screen, model and flow benches, so the budget stays unmet and is
       listed in signoff/pending.
     - the README's table of one-core times
   * - D3
     - The shared foot line carries 16 footer gates and the six NOR inputs of the plate
       logic, about 200 fF, and its order against the plates is a race between two
       thresholds on one net.
     - medium
     - One 10.8/5.4 um inverter drives foot from fire, and each plate's NOR reads foot
       at the driver, so the plates fall one NOR and one pull-down stage (about 0.2 ns
       at sf_cold) after the footers turn off, and rise through a weak pull-up well after
       they are back on. A buffered copy of foot for the NORs was tried first and delayed
       the plates by 0.45 ns at sf_cold (see the failure notes).
     - write at ss_cold and sf_cold, nbl at ff_hot, and the nvss waveform after fire
       falls
   * - D4
     - A driver 16 times the one-bank size drives about 32 times the old plate load, so
       the plate edge is about 1.7 times slower.
     - low
     - The plate pull-down is 48 um for 16 banks of 3.9 um2 units.
     - nbl and write
   * - D5
     - The far slice's 15 load banks had no bitline on their nvss, so they swing deeper
       and load the plate lines about 14% less than real columns.
     - low
     - Each load bank's nvss carries an estimated 21 fF of bitline and junction
       capacitance.
     - write, ewm and nbl on the far slice

Findings while building the screen and the model
------------------------------------------------

These were found in simulation while the sequencer, the screen bench and the model were
built. The screen timing stayed within the plan, and the write-headroom finding is open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S2
     - At ss_cold the far cell writes within tens of picoseconds of its wordline at any
       code, so a short pulse with the boost firing inside it gave no code ladder
       (0.28 ns: code 7 fails, 0.29 ns: code 0 passes). With the boost fired 0.2 ns
       before the wordline, so that it reaches the far bitline as the far wordline
       reaches its top, the ladder spans 0.245 to 0.28 ns of pulse, a few picoseconds a
       code, and the far-slice sweep moved by one code between relative tolerances of
       1e-3 and 2e-3.
     - medium
     - The boost fires at 1.8 ns and the wordline opens at 2.0 ns, the pulse is 0.26 ns,
       and the far-slice sweep runs with the macro run's tolerances. The datasheet gives
       the ladder's width, so that a tester sets the pulse to a few picoseconds. The
       rebalanced cell moved the pulse to 0.23 ns, and finding L2 shows that no tester
       can hold it, so the level-driven screen replaces it.
     - screen bench at ss_cold
   * - S3
     - At ff_hot the far cell was the hardest to write of every locked corner, not the
       easiest: its nominal extended write margin was -82 mV, and the default code
       reached only about -170 mV there. Over 30 samples the headroom was 70.1 mV mean
       with 42.6 mV sigma, -57.7 mV at mean - 3 sigma. The sample with the lowest
       headroom (-2.3 mV) lies inside the search's 5 mV closure, and its low node,
       probed, falls to -19 mV, so it is written. The level was lifted by the far cell's
       own fight current, not by leakage (see H3).
     - high
     - Closed by the cell rebalanced over the PVT grid (H1, H2).
     - ewm at ff_hot in the crossings, and the rows at the grid's worst write point

Review after corners, layout, model and logic
---------------------------------------------

The released design was read at review, run at PVT points outside the five locked
corners, compared with a 60-sample Monte Carlo whose samples 31 to 60 the design never
saw, and started from a fresh clone as a new user would. The changed plan was then
worked through by a reviewer who saw only the specification and the plan (K1 to K5).
Figures in the failing cases are those of the review, on the previous cell.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - H1
     - The far cell was not written at the default code inside the specified ranges. At
       sf, 1.32 V, 125 C with no mismatch the margin was -227 mV against a code-6 level
       of -191 mV, and the low node never fell below 0.96 V. At ss, 1.32 V, 125 C the
       headroom was -47.0 mV at mean - 3 sigma. No locked corner ran high supply and hot
       with a slow or typical NMOS.
     - high
     - The crossings run the whole PVT grid, and the cell is rebalanced over it (see the
       sizing notes). The worst write point (sf, 1.32 V, 125 C) and the deepest boost
       point (ff, 1.32 V, -40 C) get rows of the project's own configuration, and 30-sample
       records.
     - ``make crossings`` (doc/crossings.rst), rows headroom_worst_point,
       write_far_worst_point, device_voltage and nbl_floor_cold, ``make records``
   * - H2
     - The cell's write was set by its pull-up (0.47/0.13 um against a 0.15/0.25 um pass
       gate), so its nominal margin spread over 390 mV of PVT, because the balance had
       been set at sf_cold alone.
     - high
     - Pull-up 0.37/0.13 um, pass gate 0.15/0.20 um, chosen from a trade table over the
       grid with each candidate's ballast re-centred. Headroom at sf, 1.32 V, 125 C is
       184.7 mV at mean - 3 sigma of 30 samples, and read SNM at fs, 1.08 V, 125 C
       175.6 mV (finalist runs of the sizing notes).
     - trade table in the sizing notes, rsnm and nbl_headroom rows, headroom record
   * - H3
     - The shallow boost at high supply and hot was the far cell's own fight current (63
       to 84 uA at ff_hot) and not leakage. The model left that current out, so its level
       was 62 to 67 mV too deep at 1.32 V, 125 C and its failure probability two to three
       decades optimistic.
     - medium
     - The model's level follows the held cell's current until its flip and the written
       cell's after it, from a block run of two far cells. The model bench prints its
       level error against the far slice at the default code.
     - row model_level at every corner
   * - H4
     - The footer turned off on fire at every code, so the written bitline floated for
       about 2.4 ns of the pulse, and a fighting cell charged it to +0.28 V (code 6) and
       +0.40 V (code 0) at sf, 1.32 V, 125 C.
     - medium
     - Code 0 keeps the footers on. At the other codes the footers return when nbl_en
       falls at 3.7 ns, before the wordline falls at 4.2 ns, and the plates are held
       down until precharge so that their release does not bump the bitline.
     - nbl bench with ``hold_far=1`` at codes 0, 1 and 7 at the worst write point
       (crossings), row written_bitline_end
   * - H5
     - The kit's low-voltage model cards rate VGS, VGD, VGB, VDS, VDB and VSB at 1.6 V,
       but code 7 gave 1.64 V at ff, 1.32 V, -40 C, and the off driver NMOS on the other
       bitline saw 1.635 V.
     - medium
     - The ballast grows to 3.6 x 26.5 um, and the nbl bench prints the largest terminal
       voltage of the write driver, precharge, footer and pass gates.
     - row device_voltage at ff, 1.32 V, -40 and 125 C, and the crossings
   * - H6
     - A new user's first command failed, because only ``make check`` built the layout,
       and ``make pattern`` then ran 100 and 150 MHz for 38 minutes without a word.
     - medium
     - Every target that simulates builds the layout first, ``make pattern`` runs the
       100 MHz run alone, and the pattern run prints its cycles as it goes. The README
       opens with the IP and its two commands.
     - a fresh clone with an empty HOME running the README's two commands
   * - H7
     - The documents disagreed with each other and with the runs (transistor counts,
       the chosen cell's figures, the tile size, cycle counts, time-outs, stress times,
       leakage), several figures named no run, and the datasheet called one ff_hot
       sample unwritten.
     - low
     - Each figure stands once and names its run, and the unwritten-sample sentence is
       removed (see S3).
     - reading the documents against the CI run in the README
   * - H8
     - The margin search and the worst-case picks written inside decks had no
       known-answer test, and gaiter/screen.py had none for a missing or garbled input.
     - medium
     - tests/test_ewm_search.py runs the ewm search on a stand-in with known
       thresholds, tests/test_nbl_bench.py the nbl picks with unequal values in both
       orders, and tests/test_screen.py garbled and missing inputs.
     - unit tests in CI
   * - H9
     - A 2-core clean-clone CI took 101.3 minutes (197.5 CPU minutes), leaving no room for
       the drawn periphery.
     - high
     - The new rows name their one corner, new grid points are nominal rows with 30-sample
       records outside CI, and the solver settings were tried again (relative tolerance
       3e-3 stopped the pattern run, so 2e-3 stays). The time is given in the README.
     - the 2-core clean-clone CI time in the README
   * - H10
     - The function rows could not see an address-decoder fault: a copy whose upper
       predecoder ignores addr3 printed 0 errors at 100 and 150 MHz, since aliased words
       held the same checkerboard.
     - high
     - The pattern runs in march order, and a unit test of the stimulus shows that every
       single-bit alias (a bit ignored, stuck at 0 or stuck at 1) gives a wrong read.
     - tests/test_stimulus.py, pattern bench at every corner
   * - K1
     - With the footer returning only when nbl_en fell at 4.7 ns, the written bitline
       still floated to the end of the pulse, and at ff_hot code 1's step was smaller
       than a fighting cell's lift, so code 1 was no stronger than code 0.
     - high
     - The window ends at 3.7 ns, and the crossings check that the level deepens with
       every code at every grid point.
     - nbl at every code at every grid point in the crossings
   * - K2
     - The 1.6 V limit takes about 30 mV off the hot levels, so a trade table on the old
       bank overstated the headroom by 15 to 30 mV.
     - high
     - Every candidate's ballast was re-centred for the 1.6 V limit before it was ranked.
     - trade table in the sizing notes, row device_voltage
   * - K3
     - A cell strong enough for the hot points writes quickly at ss_cold, where one code
       moves the flip by only a few picoseconds, so the screen's answer follows small
       changes in wordline timing.
     - medium
     - The screen pulse is 0.23 ns, which puts the weakest passing code at 3 with a mean
       flip step of 30.5 ps a code (85 ps at the answer). The whole ladder still lies
       within 20 ps of pulse, and the datasheet gives that tolerance.
     - screen_ladder record bench, screen bench at ss_cold
   * - K4
     - The boost bank does not fit the 2.92 um column pitch under the MIM rules.
     - medium
     - Open. The periphery, the bank included, is still simulated from its schematic
       with estimated wire loads, and is drawn next.
     - none yet
   * - K5
     - A 2-core CI would end at or over its limit once the periphery is drawn.
     - medium
     - As H9. The measured time is in the README.
     - the 2-core clean-clone CI time in the README

Review of the rebalanced cell and the boost window
--------------------------------------------------

The changed plan (the rebalanced cell, code 0 as a plain driver, the footers' return at
3.7 ns, the plates held down until precharge, unit plate drivers, the larger ballast and
the 0.23 ns screen pulse) was worked through by a reviewer who saw only the specification
and the changed plan, by hand and with short copies of the nbl deck. The cases that held
were the 1.6 V rating at ss, sf and ff, 1.32 V, -40 C (at most 1586 mV), back-to-back
writes at 150 MHz, reads at the screen timing, code 0, the keep latch at start-up and
between cycles, the boost window at ss_cold and the boost power.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - B1
     - The screen resolves codes by pulse width alone. At ss_cold no code writes the far
       cell at a 0.22 ns pulse and every code does at 0.24 ns, because the cell writes
       without the boost there (margin about +190 mV nominal). Seven codes fit in 20 ps of
       pulse, and the macro and the far slice differ by one code at 0.23 ns.
     - high
     - Open. A level-driven screen needs a test pin on vfoot, or a cell with less margin
       at ss_cold, which the hot points can't afford. Listed in signoff/pending.
     - screen bench at ss_cold (sequencer 4, transistors 3), screen_ladder record bench
   * - B2
     - The margin search set levels above ground with vfoot at code 7, so the footers let
       go at fire and a fighting cell lifted the floating nvss up to 0.1 V above the
       recorded level, which made the margin read low.
     - medium
     - Levels above ground now run at code 0, with the footers on for the whole pulse.
       The search also closes on a knob step of 1/256, since a written cell pulls the
       bitline a few millivolts below the level of an unwritten one.
     - ewm bench at ss_cold and sf_cold, tests/test_ewm_search.py
   * - B3
     - With 185 mV of headroom at mean - 3 sigma at the worst write point, code 5 would
       hold about 150 mV by the step of one code (about 35 mV), so the default code is
       stronger than the weakest one that holds 110 mV.
     - low
     - Not changed. Code 5 was not run with mismatch samples, and code 6 keeps the margin
       against the 30-sample standard error and the model's low sigma at hot.
     - headroom record at sf, 1.32 V, 125 C
   * - B4
     - The tile shrank to 2.82 x 2.86 um, so a periphery drawn at 2.92 and 2.96 um would
       not abut, and 16 ballasts of 3.6 x 26.5 um take about 1,500 um2 of MIM.
     - low
     - The layout notes give the new pitches. The periphery is drawn at them next.
     - none yet

Review after the grid rebalance
-------------------------------

The rebalanced design was read at review, run at held-out points of the PVT grid and
from a fresh clone with an empty HOME, and timed in a clean-clone CI run limited to two
cores. The changed plan was then worked through by a reviewer who saw only the
specification and the plan (M findings). L2, M4 and M5 concern the margin screen and are
covered by the level-driven screen, which comes after the write tail.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - L1
     - The headroom record at the worst write point (sf, 1.32 V, 125 C) flattered its own
       tail. On the sign-off's seed 30 samples gave 176.6 mV at mean - 3 sigma (sigma 38.0
       mV), but three fresh draws of 30 gave 84.2, 107.0 and 151.7 mV (113.6 mV pooled over
       90, weakest sample 78.2 mV). 14 of the 90 were still fighting when the bank fired,
       and their levels were up to 75 mV shallower than a written column's, so the
       headroom fell faster than the margin. The cell had been chosen on the sign-off's
       draw.
     - high
     - `make records` (tools/records.py) pools three fresh draws of 30 samples (seeds 21,
       22 and 23, none of them the sign-off's) at the worst write point, ss_cold and
       sf_cold, with the widest bracket, and counts the samples still fighting at fire
       (the far cell's low node above half the supply as the footers let go).
       On commit a2130c8 the pools give 106.6 mV at the worst write point (mean 273.7,
       sigma 55.7, weakest 120.8 mV, 16 of 90 fighting at fire), 314.9 mV at ss_cold and
       276.5 mV at sf_cold, with no sample fighting at fire at either cold point. The worst
       point misses the 110 mV target by 3.4 mV, so records_headroom_pool is listed in
       signoff/pending until the tail is shortened (see the sizing notes).
     - doc/records.rst, `make records` on commit a2130c8
   * - L2
     - The margin screen measures a pulse width. At ss_cold the far cell writes without
       the boost, so the screen shortens the wordline to 0.23 ns, and its answer moves by
       one code per 2.5 ps of pulse, while on-chip shaping moves the pulse by about 20 ps.
       At sf_cold every code passes, so such a die always reports code 0.
     - high
     - A level-driven screen through a vfoot test pin at the normal timing. Not closed: it
       comes after the write tail, and screen_resolution stays in signoff/pending.
     - the screen bench at the normal timing, when built
   * - L3
     - A far cell that the boost does not write lifts the floating nvss above the level
       that code 0 holds. With the far cell held unwritten at sf, 1.32 V, 125 C, its
       bitline sat at +45.6 mV at code 0, but at code 6 it dipped to -140 mV and rose to
       +283 mV by the time the footers returned, 1.86 ns after fire. For the last
       nanosecond of the window every code left such a cell worse off than a plain driver.
     - medium
     - nbl_en is 0.5 ns wide (1.8 to 2.3 ns), so the footers are back on 0.51 to 0.57 ns
       after fire. The held cell's bitline then stays below its code-0 level from its
       lowest point after fire until the footers are back on, at the default code and
       code 7, at all 20 grid points and at tt, by at least 9.4 mV (ff, 1.32 V, -40 C). The
       rise of 3 to 21 mV as the footers let go, before the plates fall, is listed in
       signoff/pending (window_fire_rise). Codes 1 to 3 still rise above the code-0 level
       for such a cell (up to 80, 50 and 23 mV), which the datasheet says.
     - window bench: rows window_lift_worst_point and window_lift_slow in CI, the PVT grid
       and codes 1 to 4 on commit a2130c8, and the pooled records' samples fighting at
       fire
   * - L4
     - The device-voltage row missed the device nearest the rating. Of all 641 devices of
       the nbl bench at ff, 1.32 V, -40 C, code 7, the largest was 1590.0 mV, VDS of the
       write driver's data NAND (xng2a), whose stack node floated while we_en was low and
       was kicked to -271 mV when d fell. The row's own figure was 1586.1 mV, and nothing
       stated the supply at which code 7 crosses 1.6 V.
     - medium
     - The nbl bench lists every transistor from ngspice's own flattened deck (653 today)
       and takes the largest of all six terminal pairs over the whole run
       (tools/device_scan.py), with the device, pair and time printed. A stand-in with one
       device over the limit, placed first and then last, and a listing with no
       transistor are tested. The two data NANDs share their we_en devices next to vss,
       so one data device always ties the stack node to a high output, and the largest
       voltage is now VGS of the bitline pull-down, 1586.0 mV at ff, 1.32 V, -40 C. The
       row runs at code 0 and code 7. Code 7 crosses 1.6 V at 1.3316 V at ff, -40 C.
     - nbl bench, row device_voltage at ff_hot at -40 and 125 C and codes 0 and 7, and
       tests/test_nbl_bench.py and tests/test_device_scan.py
   * - L5
     - The model's failure probability at the worst write point was 2.3e-16 a far cell
       (headroom 275.9 mV, sigma 34.0 mV), while a Gaussian fit to the 90 fresh transistor
       samples (sigma 55.2 mV) gives about 2e-7: nine decades optimistic, because the
       model held every sample's level at its nominal value.
     - high
     - A block run of the far cell behind the held footer (model/decks/held.sp), with its
       write trip moved by a series source, gives its flip time against the shift, and
       each sample's flip time enters the boost-level integration, so a cell not written
       when the footers let go takes the lifted level. The model's headroom spread then
       has the fighting tail. Against the pooled records of commit a2130c8 (mean 273.7,
       sigma 55.7 mV, a Gaussian fit of 4.5e-7 a cell) the model gives 1.5e-6 a cell, 0.5 decade
       pessimistic, and 3.7e-4 for the 256-bit array. That is over the plan's 1e-6 a cell,
       which is listed in signoff/pending (model_write_fail).
     - model records page (doc/model_records.rst, ``make model-records`` on commit 59e6df3)
   * - L6
     - The README quoted a sign-off run that had ended SIGNOFF FAIL, the fix was checked
       with a partial run, and the chosen cell's figures stood in three or four sets.
       The Fix column here had stale values, the fault figures named no commit, and one
       circuit fault had moved a model figure only in an earlier release.
     - medium
     - The README and the datasheet take their sign-off figures from one clean-clone CI
       run of commit 59e6df3, each figure once and with its run. That run met 27 of the
       macro's 28 rows and ended SIGNOFF FAIL, because its pattern run at sf_cold stopped
       with "Timestep too small" in cycle 46, so this finding is not closed. The Fix column says what
       changed after each fix. The bank_unit_size fault moves the model's boost level on
       this release: on a patched copy of commit 59e6df3 the model bench gives a code-6
       level of -381.3 mV at ff_hot against -218.2 mV unpatched. model_level stays met
       (28.5 mV), since the far slice's level moves with it.
     - the README's results against the clean-clone CI run of commit 59e6df3
   * - L7
     - A clean-clone CI run of commit a85e1b9 with an empty HOME, limited to two cores,
       ended SIGNOFF PASS after 115.0 minutes and 227 CPU minutes, 5 minutes inside CI's
       limit of 120. The six pattern runs took 126.5 CPU minutes and the 61 margin
       searches 48.0. The drawn periphery and the one-clock mode would take it over.
     - high
     - The 24 kit registers (34 transistors each, with reset and both outputs) are
       replaced by a master-slave register of the project's own (16 transistors, no
       reset) on a shared clock phase generator, so the macro falls from 3,408 to 2,980
       transistors. The margin search takes fewer transients a sample, and each try
       starts from an operating-point guess of the far slice, which cut the searches by
       15%. The 2-core clean-clone run, alone on the machine, still took 141.0 minutes and
       280.0 CPU minutes, so the budget is listed in signoff/pending with what sets it:
       the six pattern runs take 145.7 CPU minutes, and the solver settings tried on them
       either stopped a corner or saved 5% or less. Not closed.
     - 2-core clean-clone CI runs of commits 489af11 and 367ab90, with the bench times in
       the README
   * - L8
     - ``make pattern`` printed "row clock_150mhz, met" for its 100 MHz run, its run.log
       opened with about 2,470 lines of operating point, and every progress stop printed
       "Too many iterations without convergence" and "simulation interrupted", which only
       a comment in the deck explained.
     - low
     - The target runs benches/typical.toml, which holds the tt corner and the
       function_typical row alone. The deck sets ``noinit``, so the initial solution is
       not printed, and it echoes what its stops print before the run starts.
     - ``make pattern`` on a fresh clone of commit 489af11 with an empty HOME, which printed
       the function_typical row alone (0 bits) and a log that opens with the progress notes
   * - L9
     - The rows at the worst write point run as sf_cold at 1.32 V and 125 C, so they take
       the cold corner's passives (res wcs, cap bcs), while the grid point has res bcs
       and cap wcs (far-cell flip 0.3957 against 0.3985 ns on commit a85e1b9).
     - low
     - The worst-point rows' about text and the configuration's comment name the
       passives they use, and so does the datasheet.
     - the rows headroom_worst_point, write_far_worst_point and window_lift_worst_point
   * - M1
     - The specification's headroom row is judged on the sign-off's 30 samples alone,
       and three fresh draws at the worst write point spread by about 35 mV in mean - 3
       sigma, more than the 30 mV guard band.
     - high
     - Pooled records of 90 fresh samples at the worst write point, ss_cold and sf_cold,
       each held to 110 mV (see L1).
     - doc/records.rst, `make records` on commit a2130c8
   * - M2
     - The one-clock mode adds about 250 devices (7%) to every macro run and self-timed
       slice rows, which would take the sign-off to about 256 CPU minutes, about 128
       minutes on two cores.
     - high
     - The one-clock mode waits until the pattern run is cheaper, and its devices and rows
       are counted against the budget of 170 CPU minutes before it is built.
       Not closed: the sign-off is over the budget before the one-clock mode is added
       (141.0 minutes and 280.0 CPU minutes on commit 367ab90).
     - 2-core clean-clone CI run of commit 367ab90, ci_cpu_budget in signoff/pending
   * - M3
     - A window sized on a held cell may be too long for real tail cells, whose 60 to 80
       uA on about 200 fF would lift nvss at 0.3 to 0.4 V/ns and pass the code-0 level 0.6
       to 0.7 ns after fire.
     - medium
     - The window is checked on the pooled samples still fighting at fire, at the default
       code and code 7. At the worst write point all 16 of 90 such samples were written
       by the boost, and their bitlines stayed at least 120.1 mV (default code) and 138.9
       mV (code 7) below their code-0 levels until the footers were back on. A first look
       at three other draws (seeds 31 to 33, 90 samples) with the earlier 1.9 ns window
       found 17 fighting at fire, all written by the boost and staying 84 to 115 mV below
       their code-0 levels until the footers were back at half the supply, so the held
       cell sets the window.
     - doc/records.rst; window bench rows in CI
   * - M4
     - vfoot can't be held by decoupling alone, and a one-column far slice sees about 9 mV
       of vfoot droop where the macro sees about 60 mV.
     - medium
     - Covered by the level-driven screen, which comes after the write tail.
     - the screen bench at the normal timing, when built
   * - M5
     - The screen's code range is too narrow at both ends: for a cell at its pass/fail
       edge codes 1 and 2 are no stronger than code 0, and the weakest of 256 cells sits 3
       to 5 codes below the nominal cell.
     - medium
     - The window fix makes no code weaker than code 0 for the default code and code 7,
       but codes 1 to 3 still rise above the code-0 level for a cell that the boost does
       not write at once (window bench). The screen level that puts the nominal far cell
       at code 3, and the model's 256-cell draws, come with the level-driven screen.
     - window bench with codes 1 to 4 on commit a2130c8; the screen bench when built
   * - L10
     - The datasheet claimed 1.6 V over the specified range; at 1.32 V, -40 C, the input
       registers (tt, ss, sf) and code-0 plate-hold stack (ss, fs) exceed it.
     - medium
     - Claim narrowed; listed as a known limitation.
     - none
