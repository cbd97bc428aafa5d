# gaiter-bitline

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 low-voltage devices, meant as the scratchpad of a small inference accelerator. It writes and reads at 100 MHz from 1.08 to 1.32 V and -40 to 125 C. A write pulls one bitline of each column to a column-local node (nvss), and a 3-bit bank of cap_cmim capacitors then drives that node below ground, so that the cell farthest from both drivers flips within the wordline pulse at every point of the specified ranges. A read develops a differential on the bitlines, and a StrongARM latch resolves it into an SR latch that holds dout until the next read. A margin-screen sequencer in SystemVerilog sits in front of the macro and, in test mode, finds the weakest boost code that still writes every cell (see the Margin screen document under doc/). A numpy and scipy model predicts the write margin, boost level, access time and failure probability from block runs at each corner.

Every circuit is hand-written SPICE on the kit's sg13_lv devices and simulated in ngspice. The bitcell is drawn (layout/array.py, gdstk) and every bench simulates its extracted netlist, with its share of the bitline and wordline capacitance. The periphery is still simulated from its schematic, with estimated wire loads and the bitline and wordline resistance.

```
          clk addr[3:0] din[15:0] we code[2:0]        pre_n wl_en sa_en nbl_en
            |      |       |       |     |               |     |     |     |
   +--------v------v-------v-------v-----v-------+       |     |     |     |
   | input registers and predecoder (kit cells)  |<------+-----+-----+-----+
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

runs the checkerboard and its inverse, in march order, on the whole macro at the typical corner at 100 MHz, one run of 65 cycles (about 20 minutes of one core). It prints its cycles done into the run's run.log as it goes (the command echoes the path) and ends with the row's verdict.

```
make check
```

runs what CI runs: the unit tests, the layout and its rule script, then `signoff run` on the bitcell, gaiter_array and gaiter_bitline configurations, and prints signoff/pending. It took 112.6 minutes on 2 cores in the last measured run (see Bench times). Only a run whose last line is SIGNOFF PASS is signed off.

To run one bench at one corner while you work, use `make bench BENCH=write CORNER=ss_cold`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes build/layout/bitcell.gds and gaiter_array.gds, and macro/gaiter_array.spice |
| `make rules` | measures LU.b and the wide-metal spacing on the array |
| `make layout-plots` | redraws doc/plots/bitcell_tile.png and gaiter_array.png |
| `make crossings` | runs the shortest benches at every point of the PVT grid, outside CI, into doc/crossings.rst (about 25 minutes on 2 cores) |
| `make records` | runs the 30-sample records at the grid's worst write and read points, outside CI (about 10 minutes on 2 cores) |
| `make plots` | redraws the datasheet's plots (waveforms, butterfly, code levels, margins, read access) |
| `make flow` | runs the sequencer through the OpenROAD flow under build/flow |
| `make model-records` | runs the model at every corner into doc/model_records.rst |
| `make leak-blocks` | measures the standby leakage block by block at ff_hot |

## Results

Each figure is the worst over the corners, temperatures and samples of its row, as `signoff run` printed it in the clean-clone CI run of commit 781829e on 6 cores (taskset -c 2-7), which ended SIGNOFF PASS on the bitcell and gaiter_array configurations and passed 21 of the 22 rows of gaiter_bitline. The 22nd, nbl_headroom, gave no value for 2 of its 60 samples, whose margin search stopped at a failed operating point. Commit 3b35023 adds a 1 Tohm shunt on every node of that search, and a verification run of the same 60 samples on it (`signoff sim signoff/gaiter_bitline.toml ewm --corner ss_cold,sf_cold --samples 30`) gave a figure for every sample; its figures stand in the nbl_headroom row below. Later commits change only documents. In every bench the bitcell is the extracted tile (capacitance only) and the rest of the circuit is the schematic, which signoff labels "schematic". The run column names the bench and the corner of the worst value.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, checkerboard and inverse in march order, 256 cells | 0 bits | 0 bits | pattern, tt |
| function, at every corner | 0 bits | 0 bits | pattern, all five corners |
| read_access, far word and bit | at most 4.5 ns | 3.38 ns | read (read slice), ss_cold at -40 C |
| write_far, default code 6 | at most 3.0 ns | 0.33 ns | write (far slice), sf_cold at 125 C |
| nbl_headroom, mean - 3 sigma of 30 samples | at least 80 mV | 282.9 mV (sf_cold), 317.1 mV (ss_cold) | ewm (far slice), verification run of 3b35023 |
| nbl_floor, code 7 | at least -350 mV | -248.5 mV | nbl (far slice), ff_hot |
| nbl_disturb, code 7 | at most 150 mV | 9.1 mV | nbl (far slice), ff_hot |
| rsnm at 1.08 V, mean - 3 sigma of 30 samples | at least 100 mV | 175.6 mV | snm, fs_hot |
| power, alternating writes and reads at 100 MHz | at most 600 uW | 373.8 uW | power, tt |
| standby_leakage (stretch) | at most 1 uA | 11.1 uA, not met | leak, ff_hot |
| clock_150mhz (stretch) | 0 bits | 0 bits | pattern, ss_cold at 6.667 ns |
| screen_code, sequencer against transistors | at most 1 code | 1 code (sequencer 4, transistors 3) | screen, ss_cold |
| model_ewm, model against transistors | at most 40 mV | 9.3 mV | model, ff_hot |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | logic (RTL and behavioural model in Icarus) |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 3.22 ns, 0.12 ns | flow (sequencer through the OpenROAD flow) |
| bitcell area (drawn block) | at most 14.1 um2 | 10.10 um2 | bitcell configuration, layout |
| array area (drawn block) | at most 3040 um2 | 2161.8 um2 | gaiter_array configuration, layout |
| array bitline capacitance, bl15 with 16 cells | at most 25 fF | 10.2 fF | array bench, extracted array |

The project's own rows hold the extreme points of the PVT grid, which the crossings found (doc/crossings.rst, every process corner at 1.08 and 1.32 V and at -40 and 125 C, nominal):

| Row | Limit | Figure | Run |
|---|---|---|---|
| headroom_worst_point, nominal | at least 80 mV | 289.1 mV | ewm, sf_cold at 1.32 V and 125 C |
| write_far_worst_point | at most 3.0 ns | 0.40 ns | write, sf_cold at 1.32 V and 125 C |
| device_voltage, code 7, the kit's 1.6 V rating | at most 1600 mV | 1586.1 mV | nbl, ff_hot at -40 C |
| nbl_floor_cold, code 7 | at least -350 mV | -255.4 mV | nbl, ff_hot at -40 C |
| written_bitline_end, code 7 | at most 0 mV | -2.5 mV | nbl, ff_hot |
| model_level, code 6 | at most 30 mV | 6.6 mV | model, ss_cold |

The 30-sample records at the grid's worst points (`make records`, commit 84ffd14) give a headroom of 176.6 mV at mean - 3 sigma at sf, 1.32 V, 125 C (290.6 mV mean, 38.0 mV sigma), and a read SNM of 175.6 mV at fs, 1.08 V, 125 C. The cell (pull-up 0.37/0.13 um, pass gate 0.15/0.20 um, pull-down 0.40/0.13 um) was chosen from a trade table over the whole grid in the sizing notes. The open items (the screen's resolution at ss_cold, the bitline end level with a fighting cell, the leakage stretch row and the CPU budget) are in signoff/pending and the datasheet's known limitations.
## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must fail the row named.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| ballast_unit_size | the ballast capacitor drawn at the bank's unit size | nbl_floor | -508.5 mV at ff_hot |
| bank_unit_size | the bank units drawn at 2.97 um in place of 1.97 um | nbl_floor | -399.9 mV at ff_hot (nbl bench); in the previous release it moved the model's code-6 boost level at ff_hot from -232 to -431 mV (model bench on the patched copy, not rerun on this release) |
| layout_tie_gap | the tile's substrate tie left out | bitcell DRC (LU.b) | |
| screen_preset_skipped | the sequencer starts at the checkerboard writes without the inverse preset | logic_bench | 15 failed checks |

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in signoff/pending. The other tools (ngspice 45 with its d_cosim code model and Icarus Verilog, Magic, Netgen and KLayout for the drawn blocks, OpenROAD, Yosys and the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, Python 3) are found where the machine has them. .ci/run installs Icarus Verilog from the distribution when it is missing, and the Python packages (numpy, scipy, pytest, matplotlib, gdstk, klayout) are installed into build/venv by the Makefile.

## Bench times

Each time is the wall time of one run on one core in the clean-clone CI run of commit 781829e limited to 2 cores (`taskset -c 0,1`), while a second CI run, the crossings and the plots ran on the other 6 cores of the machine, so every run shared the memory bandwidth and is slower than it would be alone. Each time-out is at least three times the run it bounds (`minutes = 90` on the pattern bench, 60 on the screen bench, 10 on the model and flow benches, signoff's default of 30 minutes on the others).

| Bench | Netlist | Runs | One run | Sum | Time-out |
|---|---|---|---|---|---|
| pattern | macro, 65 cycles in march order | 6 | 19.4 to 26.4 min | 141.5 min | 90 min |
| ewm | far slice, bisection of 6 to 8 transients and the default-code run | 61 | 0.3 to 1.2 min | 35.0 min | 30 min |
| screen | macro with the sequencer in d_cosim, stopping at screen_done, and the far-slice code sweep | 1 | 15.9 min | 15.9 min | 60 min |
| read | read slice, 9 cycles | 10 | 1.2 to 1.5 min | 13.3 min | 30 min |
| model | block runs, 48-cell mismatch runs, the far-slice margin search and the default-code level | 5 | 1.0 to 1.3 min | 5.6 min | 10 min |
| power | macro, 9 cycles | 1 | 3.3 min | 3.3 min | 30 min |
| flow | sequencer through the OpenROAD flow on one core | 1 | 1.5 min | 1.5 min | 10 min |
| write | far slice | 11 | 7 to 10 s | 1.5 min | 30 min |
| array, snm on the tile, DRC, LVS, faults | drawn blocks | | | about 3 min | |
| snm | bitcell | 120 | 1 to 4 s | 1.2 min | 30 min |
| nbl | far slice | 3 | 11 to 13 s | 0.6 min | 30 min |
| leak | macro, idle | 1 | 34 s | 0.6 min | 30 min |
| logic | Icarus, screen testbench and reset test | 1 | 0.4 s | 0 min | 30 min |

The benches add up to about 221 CPU minutes, against the budget of 170 that leaves room for the drawn periphery. That run took 112.6 minutes (6756 s) on 2 cores, within CI's limit of 120 minutes but over the 95-minute budget, so the budget stays unmet and is listed in signoff/pending. It ended SIGNOFF PASS on the bitcell and gaiter_array configurations and SIGNOFF FAIL on gaiter_bitline, only because two margin-search samples stopped at their operating point (fixed in commit 3b35023, see Results). The 6-core run of the same commit took 77.6 minutes (4653 s), with its six pattern runs at 48 to 51 minutes each beside the crossings and plots. The six pattern runs set the time. These were tried:

- A relative tolerance of 3e-3 in the pattern bench stopped the tt run at 31.6 ns with "Timestep too small", twice, so 2e-3 stays (see the failure notes). trtol 20 had stopped two whole runs in an earlier release.
- The screen run fell from 22 to 16 minutes, because the sequencer now stops at code 3 instead of code 1.
- The new rows at the grid's worst points are nominal and name one corner each (about 1 CPU minute together). Their 30-sample records run outside CI (`make records`).
- What would cut it further: fewer devices in the macro (the 24 kit registers are 816 of its devices), or a shorter pattern (the specification asks for the checkerboard and its inverse, which the 65 cycles are).
## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file |
| macro/ | the whole macro and the read slice (generated by tools/make_macro.py), the far slice, the array netlist (generated by layout/array.py) and the wire estimates |
| benches/ | ngspice decks, one a bench, and their generated stimulus |
| gaiter/ | stimulus sequences, measurement code, and the logic and screen benches' commands |
| rtl/ | the margin-screen sequencer and the behavioural model of the macro |
| model/ | the numpy and scipy model, its block decks and the records generator |
| flow/ | the OpenROAD flow script and constraints of the sequencer |
| layout/ | the gdstk script of the bitcell tile and array, its plots, and the LU.b and wide-metal rule script |
| signoff/ | the macro's sign-off configuration, the locked limits, the configurations of the drawn bitcell and array, and the pending list |
| sizing/ | gm/ID and delay tables, generated by tools/sizing_tables.py |
| doc/ | datasheet, margin screen, model records, design review, design failures, sizing notes, layout notes and crossings |
| tests/ | pytest tests of the measurement code, the rule script and the generated files, and the planted faults |
