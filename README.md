# gaiter-bitline

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 low-voltage devices, meant as the scratchpad of a small inference accelerator. It writes and reads at 100 MHz from 1.08 to 1.32 V and -40 to 125 C. A write pulls one bitline of each column to a column-local node (nvss), and a 3-bit bank of cap_cmim capacitors then drives that node below ground, so that the cell farthest from both drivers flips within the wordline pulse at every point of the specified ranges. A read develops a differential on the bitlines, and a StrongARM latch resolves it into an SR latch that holds dout until the next read. A margin-screen sequencer in SystemVerilog sits in front of the macro and, in test mode, finds the weakest boost code that still writes every cell (see the Margin screen document under doc/). A numpy and scipy model predicts the write margin, boost level, access time and failure probability from block runs at each corner.

Every circuit is hand-written SPICE on the kit's sg13_lv devices and simulated in ngspice. The bitcell is drawn (layout/array.py, gdstk) and every bench simulates its extracted netlist, with its share of the bitline and wordline capacitance. The periphery is still simulated from its schematic, with estimated wire loads and the bitline and wordline resistance.

```
          clk addr[3:0] din[15:0] we code[2:0]        pre_n wl_en sa_en nbl_en
            |      |       |       |     |               |     |     |     |
   +--------v------v-------v-------v-----v-------+       |     |     |     |
   | input registers, predecoder, phase buffers  |<------+-----+-----+-----+
   +----+------------------------------+---------+
        | 4 + 4 predecoded lines       | d, we_en, fire, sense, code
   +----v----------+   wl[15:0]   +----v---------------------------------+
   | wl_driver x16 |------------->| bitcell x 256 (16 x 16)              |
   | NAND3 + INV   |              | bl, blb for each column              |
   +---------------+              +----+---------------------------------+
                                       | 16 columns, each with precharge,
                                       | write_driver, boost_bank, sense_amp,
                                       | and one boost_driver for all banks
                                       v
                                   dout[15:0]
```

## Quick start

Two commands cover the design. Both set up build/venv and draw the layout first.

```
make pattern
```

runs the checkerboard and its inverse, in march order, on the whole macro at the typical corner at 100 MHz, one run of 65 cycles (29.1 minutes of one core in the clean-clone CI run of commit 59e6df3, with other simulations on the machine's other cores). It prints its cycles done into the run's run.log as it goes (the command echoes the path) and ends with the verdict of its one row, function_typical. ngspice writes "simulation interrupted" at each progress line, and the first one also repeats a convergence message from the operating point; the log says so before the run starts.

```
make check
```

runs what CI runs: the unit tests, the layout and its rule script, then `signoff run` on the bitcell, gaiter_array and gaiter_bitline configurations, and prints signoff/pending. It took 151.7 minutes on 2 cores in the last measured run, with other simulations on the machine's other cores, over CI's limit of 120 (see Bench times). Only a run whose last line is SIGNOFF PASS is signed off.

To run one bench at one corner while you work, use `make bench BENCH=write CORNER=ss_cold`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes build/layout/bitcell.gds and gaiter_array.gds, and macro/gaiter_array.spice |
| `make rules` | measures LU.b and the wide-metal spacing on the array |
| `make layout-plots` | redraws doc/plots/bitcell_tile.png and gaiter_array.png |
| `make crossings` | runs the shortest benches at every point of the PVT grid, outside CI, into doc/crossings.rst (about 25 minutes on 2 cores) |
| `make records` | pools three fresh 30-sample draws of the headroom at the worst write point, ss_cold and sf_cold, and of the read SNM at fs_hot, outside CI, into doc/records.rst (about 6 CPU hours; `CORES=6` by default) |
| `make plots` | redraws the datasheet's plots (waveforms, butterfly, code levels, margins, read access) |
| `make flow` | runs the sequencer through the OpenROAD flow under build/flow |
| `make model-records` | runs the model at every corner into doc/model_records.rst |
| `make leak-blocks` | measures the standby leakage block by block at ff_hot |
| `make nodeset` | rewrites macro/far_slice_nodeset.spice, the far slice's operating-point guess that the margin search starts from, from the ewm bench's nominal run at tt; run it after a change to the far slice (about a minute) |

## Results

Each figure is the worst over the corners, temperatures and samples of its row, as `signoff run` printed it in the clean-clone CI run of commit 59e6df3 on 2 cores (`taskset -c 0,1`, empty HOME), which ended SIGNOFF PASS on the bitcell and gaiter_array configurations and SIGNOFF FAIL on gaiter_bitline: 27 of its 28 rows were met, but the pattern run at sf_cold stopped with "Timestep too small" in cycle 46 (at 453.0 ns, on the internal node of the kit buffer that drives pre_n), so the function row had no value there. Its other four corners, function_typical and clock_150mhz gave 0 bits. The stop is listed in signoff/pending (gaiter_bitline:spec:function) with the solver settings tried since. Other simulations ran on the machine's other six cores during that run. In every bench the bitcell is the extracted tile (capacitance only) and the rest of the circuit is the schematic, which signoff labels "schematic". The run column names the bench and the corner of the worst value.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, checkerboard and inverse in march order, 256 cells | 0 bits | 0 bits | pattern, tt |
| function, at every corner | 0 bits | 0 bits at tt, ss_cold, ff_hot and fs_hot; no value at sf_cold (the run stopped) | pattern, all five corners |
| read_access, far word and bit | at most 4.5 ns | 3.37 ns | read (read slice), ss_cold at -40 C |
| write_far, default code 6 | at most 3.0 ns | 0.32 ns | write (far slice), sf_cold at 125 C |
| nbl_headroom, mean - 3 sigma of 30 samples | at least 80 mV | 283.8 mV | ewm (far slice), sf_cold |
| nbl_floor, code 7 | at least -350 mV | -248.5 mV | nbl (far slice), ff_hot |
| nbl_disturb, code 7 | at most 150 mV | 9.4 mV | nbl (far slice), ff_hot |
| rsnm at 1.08 V, mean - 3 sigma of 30 samples | at least 100 mV | 175.6 mV | snm, fs_hot |
| power, alternating writes and reads at 100 MHz | at most 600 uW | 343.0 uW | power, tt |
| standby_leakage (stretch) | at most 1 uA | 10.3 uA, not met | leak, ff_hot |
| clock_150mhz (stretch) | 0 bits | 0 bits | pattern, ss_cold at 6.667 ns |
| screen_code, sequencer against transistors | at most 1 code | 0 codes (sequencer 3, transistors 3) | screen, ss_cold |
| model_ewm, model against transistors | at most 40 mV | 13.8 mV | model, ss_cold |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | logic (RTL and behavioural model in Icarus) |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 3.22 ns, 0.12 ns | flow (sequencer through the OpenROAD flow) |
| bitcell area (drawn block) | at most 14.1 um2 | 10.10 um2 | bitcell configuration, layout |
| array area (drawn block) | at most 3040 um2 | 2161.8 um2 | gaiter_array configuration, layout |
| array bitline capacitance, bl15 with 16 cells | at most 25 fF | 10.2 fF | array bench, extracted array |

The project's own rows hold the extreme points of the PVT grid, which the crossings found (doc/crossings.rst, every process corner at 1.08 and 1.32 V and at -40 and 125 C, nominal), and the input register's timing and the address path's slack:

| Row | Limit | Figure | Run |
|---|---|---|---|
| headroom_worst_point, nominal | at least 80 mV | 289.9 mV | ewm, sf_cold at 1.32 V and 125 C (sf_cold's passives) |
| write_far_worst_point | at most 3.0 ns | 0.39 ns | write, sf_cold at 1.32 V and 125 C (sf_cold's passives) |
| device_voltage, every transistor of the nbl deck (no input register) at all six pairs, ff devices, codes 0 and 7, the kit's 1.6 V rating | at most 1600 mV | 1586.0 mV | nbl, ff_hot at -40 C, code 7 |
| nbl_floor_cold, code 7 | at least -350 mV | -255.4 mV | nbl, ff_hot at -40 C |
| written_bitline_end, code 7 | at most 0 mV | -2.4 mV | nbl, ff_hot |
| window_lift_worst_point, far cell held unwritten, default code and code 7 | at most 0 mV | -52.1 mV | window, sf_cold at 1.32 V and 125 C |
| window_lift_slow, far cell held unwritten, default code and code 7 | at most 0 mV | -67.2 mV | window, ss_cold |
| model_level, code 6 | at most 30 mV | 8.6 mV | model, sf_cold |
| register_clk_q, clk pin to q | at most 0.6 ns | 0.42 ns | register, ss_cold at -40 C |
| register_setup, at the pins | -0.5 to 0.5 ns | -0.01 to 0.01 ns | register, every corner |
| register_hold, at the pins | at most 0.5 ns | 0.15 ns | register, ss_cold at -40 C |
| address_slack, predecoded lines settled before wl_b rises | at least 0.3 ns | 0.77 ns | read (read slice), ss_cold at 125 C |

The pooled records (`make records`, doc/records.rst, commit a2130c8) take three fresh draws of 30 samples on seeds 21, 22 and 23, none of them the sign-off's. The headroom at mean - 3 sigma is 106.6 mV at sf, 1.32 V, 125 C (mean 273.7, sigma 55.7 mV, 16 of 90 samples still fighting when the bank fires), 314.9 mV at ss_cold and 276.5 mV at sf_cold, and the read SNM is 175.3 mV at fs, 1.08 V, 125 C. The worst point misses the 110 mV target, and the attempts to shorten its tail are in the sizing notes. The cell (pull-up 0.37/0.13 um, pass gate 0.15/0.20 um, pull-down 0.40/0.13 um) was chosen from a trade table over the whole grid in the sizing notes. The open items are in signoff/pending and the datasheet's known limitations.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must fail the row named.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| ballast_unit_size | the ballast capacitor drawn at the bank's unit size | nbl_floor | -508.5 mV at ff_hot |
| bank_unit_size | the bank units drawn at 2.97 um in place of 1.97 um | nbl_floor | -399.9 mV at ff_hot (nbl bench); on a patched copy of commit 59e6df3 the model's code-6 boost level at ff_hot moves from -218.2 to -381.3 mV (model bench), while model_level stays met (28.5 mV) because the far slice moves with it |
| layout_tie_gap | the tile's substrate tie left out | bitcell DRC (LU.b) | |
| screen_preset_skipped | the sequencer starts at the checkerboard writes without the inverse preset | logic_bench | 15 failed checks |

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in signoff/pending. The other tools (ngspice 45 with its d_cosim code model and Icarus Verilog, Magic, Netgen and KLayout for the drawn blocks, OpenROAD, Yosys and the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, Python 3) are found where the machine has them. .ci/run installs Icarus Verilog from the distribution when it is missing, and the Python packages (numpy, scipy, pytest, matplotlib, gdstk, klayout) are installed into build/venv by the Makefile.

## Bench times

Each time is the wall time of one run on one core in the clean-clone CI run of commit 59e6df3, limited to 2 cores (`taskset -c 0,1`) with an empty HOME, while the pooled records' attempts and the datasheet plots ran on the machine's other six cores. Each time-out is at least three times the run it bounds (`minutes = 90` on the pattern bench, 60 on the screen bench, 10 on the model and flow benches, signoff's default of 30 minutes on the others).

| Bench | Netlist | Runs | One run | Sum | Time-out |
|---|---|---|---|---|---|
| pattern | macro, 65 cycles in march order | 6 | 23.6 to 33.8 min (sf_cold stopped in cycle 46) | 175.4 min | 90 min |
| ewm | far slice, bisection of 6 to 7 transients and the default-code run | 61 | 27 to 63 s | 41.2 min | 30 min |
| screen | macro with the sequencer in d_cosim, stopping at screen_done, and the far-slice code sweep | 1 | 28.1 min | 28.1 min | 60 min |
| read | read slice, 9 cycles | 10 | 1.7 to 1.8 min | 17.5 min | 30 min |
| model | block runs, 48-cell mismatch runs, the held-footer flip runs, the far-slice margin search and the default-code level | 5 | 1.7 to 2.6 min | 10.5 min | 10 min |
| register | one register with its predecoder load, setup and hold searches | 10 | 0.5 to 0.7 min | 6.0 min | 30 min |
| power | macro, 9 cycles | 1 | 5.0 min | 5.0 min | 30 min |
| write | far slice | 11 | 15 to 24 s | 3.2 min | 30 min |
| flow | sequencer through the OpenROAD flow on one core | 1 | 2.8 min | 2.8 min | 10 min |
| nbl | far slice, with the scan of every transistor | 6 | 20 to 26 s | 2.2 min | 30 min |
| window | far slice, far cell held, default code and code 7 | 2 | 15 s | 0.5 min | 30 min |
| snm | bitcell | 60 | 1 s | 0.8 min | 30 min |
| leak | macro, idle | 1 | 48 s | 0.8 min | 30 min |
| logic | Icarus, screen testbench and reset test | 1 | 1 s | 0 min | 30 min |

The whole CI run of commit 59e6df3 took 151.7 minutes on 2 cores and 300.8 CPU minutes (user and system time of .ci/run, with the unit tests, layout, DRC, LVS and faults), with other simulations on the machine's other six cores, and ended SIGNOFF FAIL on gaiter_bitline with the pattern run's stop at sf_cold. The run of commit 367ab90, alone on the machine, took 141.0 minutes and 280.0 CPU minutes, with 145.7 CPU minutes in the pattern runs against 175.4 here, so the runs beside it slowed this one. Both are over CI's limit of 120 minutes as well as the budgets of 95 minutes and 170 CPU minutes, so ci_cpu_budget stays in signoff/pending. The same sign-off took 115.0 minutes and 227 CPU minutes on commit a85e1b9 in a clean-clone run on another machine, where the pattern runs took 126.5 CPU minutes; this machine is slower for them.

These changes were made to cut it:

- The 24 input registers are the project's own, a static master-slave register of 16 transistors without reset on two clock phases that one phase generator makes, in place of the kit's sg13g2_dfrbp_1 of 34. The macro falls from 3,408 to 2,980 transistors (`python3 tools/count_devices.py`, kit cells expanded, the 128 cap_cmim units not counted). Side by side on one core each, beside a CI run, the tt pattern run took 27.4 minutes on commit a85e1b9 and 25.8 minutes from a fresh clone of 489af11 (`make pattern`), 6% less. The pattern bench takes steps of at most 0.5 ns since the ff_hot run stopped at 1 ns (see the failure notes), but on a 6-cycle run at tt that costs only 1% (1,283 time points against 1,269), so the step is not why the run fell by less than its devices.
- The margin search starts from a bracket half as wide on the old search's knobs. On the sign-off's 30 samples at ss_cold it took 7.87 transients a sample against 8.87, and gave every margin of the old search to 0.01 mV. A step guided by the far cell's low node was tried and dropped, because the unwritten low node stays at 0.84 to 0.92 V until the level is within about 4 mV of the threshold, so it gives no slope before the bisection has closed.
- Each try of the margin search starts from an operating-point guess of the far slice (macro/far_slice_nodeset.spice, made by `make nodeset`). Without it, ngspice's direct Newton iteration failed after 100 iterations at every try and gmin stepping took about 250 more, a third of the try's time; with it the operating point takes about 4 iterations, and one ss_cold sample took 68 s against 87 s side by side. The 61 searches fell from 62.3 to 52.8 minutes; 13 of their 463 transients still fell back to gmin stepping. The guess also sets the far row's other cells and the sense amplifier's latch, which gmin stepping had left at their metastable points, and so moved the margins of the 30 ss_cold samples by -4.8 to +7.5 mV, 7 of them by more than the search's 5 mV closure. With the same start state set by .ic and no guess, gmin stepping gave all 30 margins of the guessed run to 0.01 mV, so the guess itself changes no answer (see the failure notes).

What sets the time: the six pattern runs, 145.7 of the 280 CPU minutes, are 73 minutes of the two cores on their own, and each of them is about 55,000 Newton iterations over 3,100 PSP devices (extrapolated from 5,113 in a 6-cycle profile at tt), 92% of its time in device evaluation. Tried on a 6-cycle run at tt and dropped: a truncation-error tolerance of 10 (12% fewer iterations, but the whole ss_cold run stopped with "timestep too small", see the failure notes), looser absolute tolerances (2% fewer iterations), phase sources with smooth edges and no breakpoints (half the accepted time points, but 7% more iterations and no time saved), a Newton limit of 30 a time point (no change), and the PSP model card at the top level rather than inside each transistor's subcircuit (5% faster with the same iterations, but it means editing the kit's model files). Operating points by source stepping save 19 s of each pattern run but failed on the far slice. What would cut it next: fewer whole-macro runs or cycles, which the function rows at every corner and the 150 MHz row set; operating-point guesses for the macro (about 45 s of each pattern run and 6 s of each read run); margin brackets that follow each corner's nominal margin (about one try in seven); and a simulator that skips devices whose terminals have not moved, which ngspice does not do for OSDI devices.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file |
| macro/ | the whole macro and the read slice (generated by tools/make_macro.py), the far slice and its operating-point guess (generated by tools/make_nodeset.py), the array netlist (generated by layout/array.py) and the wire estimates |
| benches/ | ngspice decks, one a bench, their generated stimulus, the macro's cells and benches (macro.toml, which the sign-off configuration includes) and the typical-corner configuration that `make pattern` runs (typical.toml) |
| tools/ | the macro netlist generator, the far slice's operating-point guess, the crossings, the pooled records, the nbl bench's device scan, the datasheet plots, the sizing tables and the device count (count_devices.py) |
| gaiter/ | stimulus sequences, measurement code, and the logic and screen benches' commands |
| rtl/ | the margin-screen sequencer and the behavioural model of the macro |
| model/ | the numpy and scipy model, its block decks and the records generator |
| flow/ | the OpenROAD flow script and constraints of the sequencer |
| layout/ | the gdstk script of the bitcell tile and array, its plots, and the LU.b and wide-metal rule script |
| signoff/ | the macro's sign-off configuration, the locked limits, the configurations of the drawn bitcell and array, and the pending list |
| sizing/ | gm/ID and delay tables, generated by tools/sizing_tables.py |
| doc/ | datasheet, margin screen, pooled records, model records, design review, design failures, sizing notes, layout notes and crossings |
| tests/ | pytest tests of the measurement code, the rule script and the generated files, and the planted faults |
