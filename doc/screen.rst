Margin screen
=============

The margin screen tells the tester how much negative-bitline boost a die needs. The
sequencer (rtl/screen_sequencer.sv) sits between your logic and the macro. In normal
mode it passes your address, data, write enable and boost code straight through. When
you raise test, it takes over the macro, writes and reads a checkerboard at every boost
code from 7 down to 0, and reports the weakest code at which every cell of its word range
still writes. Every register is clocked on the rising edge of clk.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the macro clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test
     - in
     - starts the screen while high, asynchronous, synchronised by two flip-flops
   * - addr_in[3:0], din_in[15:0], we_in, code_in[2:0]
     - in
     - your macro inputs, passed through in normal mode
   * - addr[3:0], din[15:0], we, code[2:0]
     - out
     - to the macro
   * - dout[15:0]
     - in
     - from the macro
   * - screen_done
     - out
     - high while a result is held
   * - screen_fail
     - out
     - high when code 7 fails
   * - screen_code[2:0]
     - out
     - weakest passing boost code

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - FIRST_WORD
     - 0
     - first word screened
   * - LAST_WORD
     - 15
     - last word screened, at least FIRST_WORD

After reset the sequencer is in normal mode and screen_done, screen_fail and screen_code
are 0.

Normal mode
-----------

While test is low, addr, din, we and code equal addr_in, din_in, we_in and code_in
through a multiplexer, with no register in the path. The sequencer ignores dout.

Running a screen
----------------

Raise test and hold it high. The sequencer takes over at the third rising clk edge after
test rises (two edges in the synchroniser, one in the state register). The macro still
executes the command of yours that it registers at that edge, and ignores every later one
until test falls. In test mode the macro inputs come from registers in the sequencer.

The screen uses a checkerboard in which an even word holds 16'h5555 and an odd word
16'hAAAA. The inverse is its complement. The sequence is:

1. Write the inverse to every word of the range at code 7.
2. At the current code, starting at 7, write the checkerboard to every word, then read
   every word and compare it with the checkerboard.
3. At the same code, write the inverse to every word, then read and compare.
4. If every read matched, step the code down by one and repeat from step 2. After code 0
   the screen ends.

The first write of the inverse is there because the array may already hold the
checkerboard when you start. A cell that can never be written towards the checkerboard
would then read correctly at code 7, and the failure would only show at code 6, so the
die would pass at code 7 instead of failing.

A read launched at one rising edge is registered by the macro at the next edge and
compared with dout at the edge after that. Reads go back to back, and the sequencer
waits one more cycle after the last read of each pass, so that every compare of a code is
done before anything is written at the next code. The screen therefore stops at the first
failing code, and nothing is ever written at a lower one. A dout bit that is unknown in
simulation counts as a miss.

With W words in the range, screen_done rises at the (3 + W + 8(4W + 2))th rising edge
after test rises when every code passes, the 547th (5.47 us at 100 MHz) for all 16
words. Cycles in test mode that write nothing are reads.

Result
------

The result is valid from the cycle in which screen_done rises, and is held for as long as
test stays high.

.. list-table::
   :header-rows: 1

   * - Outcome
     - screen_done
     - screen_fail
     - screen_code
   * - every code passes
     - 1
     - 0
     - 0
   * - code c fails first, c from 6 down to 0
     - 1
     - 0
     - c + 1
   * - code 7 fails
     - 1
     - 1
     - 7
   * - screen running, or normal mode
     - 0
     - 0
     - 0

Mode changes
------------

When test falls, the sequencer returns to normal mode at the third rising edge after the
fall, whether the screen is running or done. It clears screen_done, screen_fail and
screen_code at that edge and passes your inputs again. A screen cut short leaves no
result. The macro registers up to three more screen commands after test falls, so keep
your own commands until the outputs are back in normal mode. If you raise test again,
the screen starts afresh with the inverse preset.

When test rises in the middle of your traffic, your commands up to the takeover edge are
executed as described above. A read of yours still in flight returns its data in the
first screen cycle, but the screen overwrites dout right after, so collect it before you
raise test. Every word in the range holds screen data afterwards, so reload it. Words
outside the range are never addressed in test mode.

Macro model
-----------

rtl/gaiter_bitline_model.sv is a behavioural model of the macro for the logic testbench
and for your SoC simulations. It has the macro's ports without the supplies, and it needs
the four phases from your testbench at the following times after each rising clk edge
(100 MHz).

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises (ns)
     - Falls (ns)
   * - pre_n
     - 1.0
     - 4.8
   * - wl_en
     - 1.2
     - 4.2
   * - nbl_en
     - 1.8
     - 3.7
   * - sa_en
     - 2.6
     - 4.8

The model registers addr, din, we and code at the rising clk edge. A write is applied
when wl_en falls, if the registered we is 1. A read latches dout at the rising sa_en if
the registered we is 0, and dout holds until the next read. The array and dout are
unknown at power-up.

Each cell has two passing codes, one for writing a 1 and one for writing a 0. A bit of a
write changes the cell only when the boost code is at least the passing code for the
value written. The boost code is the registered code when nbl_en was high during the
wordline pulse, else 0. Every passing code is 0 at the start, and 8 means that the cell
can never be written to that value.

.. list-table::
   :header-rows: 1

   * - Task or function
     - Action
   * - set_pass_code(word, bit, value, code)
     - set the code that the cell needs to take value (0 or 1)
   * - set_every_pass_code(code)
     - set one code for every cell and both values
   * - preload(word, data)
     - store a word without a write cycle
   * - peek(word)
     - return a word without a read cycle

Call them by hierarchical name, for example macro.set_pass_code(10, 3, 0, 8) before the
first clock edge or between cycles.

The model checks its own timing assumptions and makes data unknown where the circuit would
be undefined:

- sa_en rising in a read while pre_n or wl_en is low gives an unknown dout, because the
  bitlines have no differential.
- pre_n low at any time while wl_en is high in a write leaves the addressed word unknown,
  because precharge and write driver fight.
- wl_en high at a rising clk edge leaves the previous word unknown after a write and is
  reported, because the address changes under an open wordline.
- An unknown we, address or data bit at the clock edge makes the affected cells (the whole
  array for an unknown address) or dout unknown.

Screen on transistors
---------------------

Run the screen at the tester timing given in the datasheet, in which the boost fires 0.2 ns
before a 0.23 ns wordline pulse. At the normal timing the far word writes at code 0
at the slow corner, so every die would report code 0. At the screen timing the far
slice and the sequencer on the macro both report code 3 at ss_cold (screen bench, CI run
of commit 489af11; the macro gave code 4 with the kit registers),
and the whole code ladder lies within 20 ps of pulse width (see the datasheet).

The screen bench (gaiter/screen.py, the command bench screen) checks the sequencer
against the transistors at ss_cold. It compiles the sequencer with a wrapper
(benches/screen/screen_cosim.sv, range word 15 alone) and runs it in ngspice's d_cosim
(Icarus, one input vector and one output vector) against the whole transistor macro at
the screen timing (benches/screen.sp). The run stops when screen_done rises. It then finds
the transistor result with a code sweep of the far slice at the same timing, stepping
down from code 7 to the first code that leaves the far cell unwritten
(benches/screen_sweep.sp), and prints both codes and their difference (code_error).

Verification
------------

The logic bench (gaiter/logic_bench.py, the command bench logic) compiles
benches/logic/screen_tb.sv and benches/logic/reset_tb.sv with the sequencer and the model
in Icarus (-g2012) and runs them. The screen testbench prints each check as pass or FAIL
as it goes, and the runner prints the number of failed checks (failures) and of unknown
output bits (reset_unknowns) for the rows logic_bench and logic_reset. Every check failed counts, and none is removed. The
screen testbench holds these cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Expected result
   * - every cell passes at every code, array unknown at the start
     - code 0
   * - one cell passes only at codes 5 to 7
     - code 5
   * - one cell never writable
     - screen_fail
   * - checkerboard stored, one cell never writable towards it
     - screen_fail
   * - checkerboard stored, one cell never writable towards the inverse
     - screen_fail
   * - one cell needs code 6 towards the checkerboard and 3 towards the inverse
     - code 6
   * - one cell needs code 2 towards the checkerboard and 4 towards the inverse
     - code 4
   * - range of word 9 alone, cell never writable in word 4
     - code 0
   * - range of word 9 alone, cell needing code 4 in word 9
     - code 4
   * - test raised during random user traffic, full range and word 9 alone
     - the right code, the preset as the first screen command and, for word 9 alone, the last user write before the takeover kept in word 2
   * - test dropped 150 cycles into a screen, then raised again
     - normal mode with no result and no screen command after three edges, then the right code

For every screen the testbench also counts the writes at each code and checks that the
last code written is the failing one (or 0), that no lower code is written, that the
result holds for 20 cycles and that normal mode returns three edges after test falls. It
also checks the pass-through of your inputs in normal mode and the model's write below
and at a passing code and its unknown dout for a sense during precharge.

The reset test resets the sequencer with every input driven, first with no clock, then
with test low for 40 cycles and with test high through a whole screen against the model,
and counts the unknown bits of the 29 output bits (the macro side included) after every
edge and in the middle of every cycle.

The run `signoff sim` of the logic bench at tt on the sequencer and the behavioural model
(RTL, no transistors) gave failures = 0 over 71 checks and reset_unknowns = 0 over 1483
samples, in about 1 s of one core. The planted fault screen_preset_skipped, which leaves
the preset out, gave failures = 15 in the same bench, including the case of the
checkerboard stored, which then reports code 7 without screen_fail.
