Checkerboard pattern on the whole macro

.param tck_ns=10
.include design.spice
.include phases.spice
.include pattern_stimulus.spice
.include ../macro/gaiter_bitline.spice

* supply
vdd vdd 0 {vdd}

* macro
xdut clk addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we code0 code1 code2 pre_n wl_en sa_en nbl_en
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 gaiter_bitline

* output loads, a kit inverter and 10 fF of routing each
.include output_loads.spice

* array content at start
.include array_start.spice

* solver for a 3,100-device run
* The macro runs with KLU, gear and a relative tolerance of 2e-3, with steps of up to 0.5 ns
* between edges. On 6-cycle runs this moved the dout edges by 14 to 32 ps at some corners
* against reltol 1e-4, far inside the strobe just before the next clock edge. Steps of up to
* 1 ns, trtol 20, reltol 3e-3 and the trapezoidal rule each stopped a run with "Timestep too
* small" in a kit input buffer (xpre_drv or xclk_drv). Keep the 10 ps print step, since it
* also sets the first step, and a larger one stalls gear integration near 0.55 ns.
* noinit keeps the 2,400-node initial solution out of run.log, so the log opens with progress.
.option klu reltol=2e-3 method=gear noinit

.csparam period_ns={tck_ns}
.csparam cycles_n={cycles}
.tran 10p {cycles*tck} 0 0.5n

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* progress in run.log
* The run stops at every fifth clock edge, prints the cycles done and the time of day, and
* resumes. The clock source already sets a breakpoint at each edge, so the stops add hardly a
* time point: on a 9-cycle run at tt the dout file had the same 1,420 rows as without stops,
* times within 3 fs and levels within 0.1 nV; the whole tt run had one row more in 10,253,
* dout within 1.5 uV, the same errors and settling, and took as long. At the first stop ngspice
* prints "doAnalyses: Too many iterations without convergence"; it is the stale message of the
* first Newton attempt at the operating point, which gmin stepping solved, and shows with a
* stop at 1 ps too (and with noopiter). The log says so before the run starts. A run that
* aborts says where it stopped and is not resumed, since a resume would start it again from
* time 0.
let tck_s = period_ns * 1e-9
let every = 5
let done = every
let t_stop = done * tck_s
stop when time > $&t_stop
echo "pattern: $&cycles_n cycles of $&period_ns ns, with a progress line every $&every cycles"
echo "pattern: ngspice reports each planned progress pause as 'simulation interrupted'"
echo "pattern: the first pause also repeats 'Too many iterations without convergence' from the operating point, which gmin stepping then solved"
run
let t_now = time[length(time) - 1]
while t_now > t_stop - tck_s / 2 and done < cycles_n
  echo pattern: $&done of $&cycles_n cycles simulated at `date +%T`
  delete all
  let done = done + every
  if done < cycles_n
    let t_stop = done * tck_s
    stop when time > $&t_stop
  else
    let done = cycles_n
    let t_stop = done * tck_s
  end
  resume
  let t_now = time[length(time) - 1]
end
if t_now > t_stop - tck_s / 2
  echo pattern: $&done of $&cycles_n cycles simulated at `date +%T`
else
  let cycle_now = floor(t_now / tck_s) + 1
  echo pattern: the run stopped in cycle $&cycle_now of $&cycles_n at $&t_now s
end

set wr_singlescale
set wr_vecnames
echo $&period_ns > period.txt
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
