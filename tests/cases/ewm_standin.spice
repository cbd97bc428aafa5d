Stand-in for the extended write margin search: behavioural sources on the bench's names

* The bitline level follows the bank pins as a straight line, and the far cell's low node
* falls within the wordline pulse only when that level is below the threshold, so the
* search must close on the threshold. The test adds the threshold, in volts, and the deck's
* own .param and .csparam lines (bracket, number of tries, supply) after this file.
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

* far cell's low node: falls from 2.0 to 2.5 ns only when the bitline is below the threshold
bq xslice.xcell15_15.q 0 v = v(bl) < threshold ? {vdd} * (1 - min(max((time - 2n) / 0.5n, 0), 1)) : {vdd}

.tran 10p 5.2n 0 40p
