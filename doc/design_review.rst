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
     - not run: the sequencer is not built yet, and the case is on the pending list as
       a logic-bench case that starts with the checkerboard stored and one cell
       unwritable in that direction
