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
