Margin screen
=============

The margin screen tells the tester how much negative-bitline boost a die needs. The
sequencer (rtl/screen_sequencer.sv) sits in front of the macro. It is not built yet,
and this page is the description it will be built to.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - test
     - in
     - asynchronous, synchronised on clk, starts the screen
   * - rst_n
     - in
     - resets the sequencer
   * - screen_done
     - out
     - asserted when the result is ready
   * - screen_fail
     - out
     - asserted when code 7 fails
   * - screen_code[2:0]
     - out
     - weakest passing boost code

In test mode the sequencer drives addr, din, we and code of the macro.

Sequence
--------

The screen starts at code 7 and steps down to code 0. At every code it writes a
checkerboard to every word, reads it back, writes the inverse and reads that back. It
stops at the first code that fails and reports the code above it. When code 7 fails,
screen_fail is asserted, and when every code passes, code 0 is reported. The word range
is a parameter, every word by default.

Before the first checkerboard write at code 7, the sequencer writes the inverse to every
word at code 7. Without that write, data left in the array before the screen can hide a
cell that cannot be flipped towards the checkerboard at any code: the first write at
code 7 finds its value already stored and the read passes, and the failure only shows
at code 6, so code 7 would be reported as passing. The logic bench must include that
case, starting with the checkerboard stored and one cell that cannot be written in that
direction, and expect screen_fail.
