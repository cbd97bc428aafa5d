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
     - The macro has about 3,800 PSP devices, so one 64-cycle pattern run takes close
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
       sweep), and the logic bench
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
       the pattern run itself is cheaper.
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
       which brings code 7 to -301 mV at fast, 1.32 V, -40 C.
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
       the ladder's width, so that a tester sets the pulse to a few picoseconds.
     - screen bench at ss_cold
   * - S3
     - At ff_hot the far cell is the hardest to write of every corner, not the easiest:
       its nominal extended write margin is -82 mV (far-slice search of the model bench),
       and the default code reaches only about -170 mV there, because the hot pass-gate
       and junction leakage lifts nvss during the pulse. Over 30 samples the headroom is
       70.1 mV mean with 42.6 mV sigma, -57.7 mV at mean - 3 sigma, and one sample
       (-2.3 mV) is not written within the pulse at the default code. The specification's
       headroom row is held at the slow corner alone, so no locked row catches it.
     - high
     - Open. The cell was balanced at sf_cold, and the balance has to move to ff_hot,
       for example with a weaker pull-up, since the read SNM (202 mV at mean - 3 sigma
       against 100 mV) has room. Code 7 alone gives about 38 mV more. Listed in
       signoff/pending.
     - ewm bench at ff_hot, 30 samples, with the bracket widened to -0.9 and 0.1
       (record run, benches/records.toml)
