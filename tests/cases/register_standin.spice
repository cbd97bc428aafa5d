Stand-in for the register bench's searches: behavioural sources on the bench's names

* The clock is the clk pin itself, and the data source drives the d pin directly. q samples d
* at three instants through ideal switches: after the first clock edge (the level at rest),
* setup_thr before the clk pin's 50% point of the edge under test, and hold_thr after it. q
* takes the new level 0.3 ns after that clock point only when both samples around the edge
* agree, so the searches must close on setup_thr and hold_thr at the pins. The test adds the
* two thresholds, in seconds, and the deck's own .param and .csparam lines (period, window,
* supply) after this file.
.param vdd=1.2

* clk pin, rising 0.5 ns and 0.5 ns + period, as the bench's clock source
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})

* d pin, moved by the searches
vd_s d 0 pulse(0 {vdd} {2.5n-50p} 100p 100p 100n 200n)

* sampling instants: the clk pin's 50% point of the edge under test is 0.5 ns + period + 50 ps
.model sample sw vt=0.5 vh=0 ron=1 roff=1e15
vrest rest_on 0 pwl(0 1 1n 1 1.001n 0)
vset set_on 0 pwl(0 1 {0.5n+period+50p-setup_thr} 1 {0.5n+period+50p-setup_thr+1p} 0)
vhold hold_on 0 pwl(0 1 {0.5n+period+50p+hold_thr} 1 {0.5n+period+50p+hold_thr+1p} 0)
srest d at_rest rest_on 0 sample
sset d at_set set_on 0 sample
shold d at_hold hold_on 0 sample
crest at_rest 0 1p
cset at_set 0 1p
chold at_hold 0 1p

* q: the level at rest, then the new level where both samples agree, in a 50 ps ramp whose
* middle is 0.3 ns after the clock's 50% point
brest_bit rest_bit 0 v = v(at_rest) > {vdd/2} ? {vdd} : 0
bset_bit set_bit 0 v = v(at_set) > {vdd/2} ? {vdd} : 0
bhold_bit hold_bit 0 v = v(at_hold) > {vdd/2} ? {vdd} : 0
bnew new 0 v = abs(v(set_bit) - v(hold_bit)) < {vdd/2} ? v(set_bit) : v(rest_bit)
bq q 0 v = v(rest_bit) + (v(new) - v(rest_bit)) * min(max((time - ({period} + 0.825e-9)) / 5e-11, 0), 1)

.tran 5p 7.5n 0 20p
