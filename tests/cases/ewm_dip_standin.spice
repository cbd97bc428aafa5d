Stand-in for the extended write margin search whose far cell slows down near its trip point

* The bitline level follows the bank pins as a straight line, as in ewm_standin.spice. Below
* the threshold the far cell's low node falls later the nearer the level is to the threshold
* (0.2 ns more for each e-fold, 1.1 ns at 1 mV). Above it the low node dips and recovers, the
* deeper the nearer (to 0.3 V, with 10 mV to each e-fold), so that it never reaches a tenth of
* the supply unwritten. The test adds the threshold, in volts, and the deck's own .param and
* .csparam lines (bracket, number of tries, supply) after this file.
.param vdd=1.2
.param code_default=6

* the bank's two pins and the code inputs, set by the search
vbst vbst 0 {vdd}
vfoot vfoot 0 0
vcode0_s code0_s 0 {vdd}
vcode1_s code1_s 0 {vdd}
vcode2_s code2_s 0 {vdd}
rcode0 code0_s 0 1meg
rcode1 code1_s 0 1meg
rcode2 code2_s 0 1meg

* bitline level: vfoot raises it, vbst drives it below ground
bbl bl 0 v = v(vfoot) - 0.3 * v(vbst)

* far wordline, as phases.spice times wl_en
vwl xslice.wl15_15 0 pwl(0 0 1.15n 0 1.25n {vdd} 4.05n {vdd} 4.15n 0)

* written: the low node falls over 0.5 ns from 1.7 ns plus the delay; unwritten: it dips from
* 1.5 to 3.5 ns, deepest at 2.5 ns
bdelay delay 0 v = 0.2 * ln(max(0.2 / max(threshold - v(bl), 1e-6), 1))
bq xslice.xcell15_15.q 0 v = v(bl) < threshold
+ ? {vdd} * (1 - min(max((time - 1.7n - 1n * v(delay)) / 0.5n, 0), 1))
+ : {vdd} - ({vdd} - 0.3) * exp(-(v(bl) - threshold) / 0.01) * max(1 - abs(time - 2.5n) / 1n, 0)

.tran 10p 5.2n 0 40p
