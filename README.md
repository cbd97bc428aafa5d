# gaiter-bitline

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 low-voltage devices, meant as the scratchpad of a small inference accelerator. It writes and reads at 100 MHz from 1.08 to 1.32 V and -40 to 125 C. A write pulls one bitline of each column to a column-local node (nvss), and a 3-bit bank of cap_cmim capacitors then drives that node below ground, so the cell farthest from both drivers flips within the wordline pulse. A read develops a differential on the bitlines, and a StrongARM latch resolves it into an SR latch that holds dout until the next read. A margin-screen sequencer in SystemVerilog sits in front of the macro and, in test mode, finds the weakest boost code that still writes every cell (see the Margin screen document under doc/). A numpy and scipy model predicts the write margin, boost level, access time and failure probability from block runs at each corner.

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

## Results

Each figure is the worst over the corners, temperatures and samples of its row, as `signoff run` printed it in the clean-clone CI run of commit 63ee207 on 6 cores (taskset -c 2-7), which ended SIGNOFF PASS for all three configurations. Later commits change only comments and documents. The array's bitline capacitance is from the earlier CI run of commit b65e743, whose array and benches are the same. The run column names the bench and the corner of the worst value. In every bench the bitcell is the extracted tile (capacitance only) and the rest of the circuit is the schematic. signoff labels such mixed rows "schematic", since the periphery has no layout, and the snm rows "configured" or "layout", since that bench holds the extracted tile alone.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, checkerboard and inverse in 256 cells | 0 bits | 0 bits | pattern, tt |
| function, at every corner | 0 bits | 0 bits | pattern, all five corners |
| read_access, far word and bit | at most 4.5 ns | 3.38 ns | read (read slice), ss_cold at -40 C |
| write_far, default code 6 | at most 3.0 ns | 1.06 ns | write (far slice), sf_cold at 125 C |
| nbl_headroom, mean - 3 sigma of 30 samples | at least 80 mV | 150 mV (sf_cold), 268 mV (ss_cold) | ewm (far slice), sf_cold and ss_cold |
| nbl_floor, code 7 | at least -350 mV | -208 mV | nbl (far slice), ff_hot |
| nbl_disturb, code 7 | at most 150 mV | 7.5 mV | nbl (far slice), ff_hot |
| rsnm at 1.08 V, mean - 3 sigma of 30 samples | at least 100 mV | 202 mV | snm, fs_hot |
| power, alternating writes and reads at 100 MHz | at most 600 uW | 392 uW | power, tt |
| standby_leakage (stretch) | at most 1 uA | 14.5 uA, not met | leak, ff_hot |
| clock_150mhz (stretch) | 0 bits | 0 bits | pattern, ss_cold at 6.667 ns |
| bitcell area (drawn block) | at most 14.1 um2 | 10.75 um2 | bitcell configuration, layout |
| array area (drawn block) | at most 3040 um2 | 2313 um2 | gaiter_array configuration, layout |
| array bitline capacitance, bl15 with 16 cells | at most 25 fF | 10.5 fF | array bench, ss_cold, extracted array |
| model_ewm, model against transistors | at most 40 mV | 12.8 mV (0.8 to 3.0 mV at the other corners) | model (model and far slice), ff_hot |
| screen_code, sequencer against transistors | at most 1 code | 0 codes (both 2) | screen (sequencer in d_cosim with the macro, far-slice sweep), ss_cold |
| logic_bench, failed checks | 0 | 0 of 71 | logic (RTL and behavioural model in Icarus) |
| logic_reset, unknown outputs after reset | 0 | 0 | logic (Icarus) |
| flow_routed, router violations | 0 | 0 | flow (sequencer through the OpenROAD flow) |
| flow_setup, slow and fast corners, 5% derate | at least 0 ns | 3.22 ns | flow |
| flow_hold, slow and fast corners, 5% derate | at least 0 ns | 0.12 ns | flow |

The bitcell is balanced against the boost. At sf_cold its extended write margin is +59.0 mV mean with 25.8 mV sigma, -18.5 mV at mean - 3 sigma, so a weak sample needs the negative bitline to write. At ff_hot, which no locked row holds, the far cell is harder still to write: a 30-sample record run gave a headroom of -57.7 mV at mean - 3 sigma at the default code, with one sample unwritten. This is the open design item write_headroom_ff_hot in signoff/pending, described in the datasheet's known limitations. The sizing notes under doc/ give the candidates that were tried. The datasheet gives the figures per corner, and doc/crossings.rst the shortest benches at the crossings of the corners (none missed).

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, and each must fail the row named.

| Fault | Slip | Caught by | Figure with the fault |
|---|---|---|---|
| ballast_unit_size | the ballast capacitor drawn at the bank's unit size | nbl_floor | code 7 below -350 mV at ff_hot |
| bank_unit_size | the bank units drawn at 2.97 um in place of 1.97 um | nbl_floor | -387.7 mV at ff_hot (nbl bench); it moves the model's code-6 boost level at ff_hot from -232 to -431 mV and its nvss capacitance from 191 to 249 fF (model bench on the patched copy) |
| layout_tie_gap | the tile's substrate tie left out | bitcell DRC (LU.b) | |
| screen_preset_skipped | the sequencer starts at the checkerboard writes without the inverse preset | logic_bench | 15 failed checks, and the stored-checkerboard case reports code 7 without screen_fail |

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in signoff/pending. The other tools (ngspice 45 with its d_cosim code model and Icarus Verilog, Magic, Netgen and KLayout for the drawn blocks, OpenROAD, Yosys and the OpenROAD flow scripts under $FLOW_HOME, the IHP SG13G2 PDK under $PDK_ROOT, Python 3) are found where the machine has them. .ci/run installs Icarus Verilog from the distribution when it is missing, and the Python packages (numpy, scipy, pytest, matplotlib, gdstk, klayout) are installed into build/venv by the Makefile.

## Bench times

Each time is the wall time of one run, with one core of its own, in the clean-clone CI run of commit 63ee207 on 6 cores. The whole sign-off runs every row as the specification asks, and each time-out is at least three times the run it bounds (`minutes = 90` on the pattern bench, 60 on the screen bench, 10 on the model and flow benches, signoff's default of 30 minutes on the others).

| Bench | Netlist | Runs | One run | Sum | Time-out |
|---|---|---|---|---|---|
| pattern | macro, 65 cycles | 6 | 17.0 to 20.0 min | 112 min | 90 min |
| ewm | far slice, bisection of 6 to 7 transients and the default-code run | 60 samples | 29 to 47 s | 37 min | 30 min |
| screen | macro with the sequencer in d_cosim, 44 cycles, and the far-slice code sweep | 1 | 21.6 min | 22 min | 60 min |
| read | read slice, 9 cycles | 10 | 83 to 105 s | 15 min | 30 min |
| model | block runs, 48-cell mismatch runs and the far-slice margin search | 5 | 56 to 64 s | 5.1 min | 10 min |
| power | macro, 9 cycles | 1 | 3.8 min | 3.8 min | 30 min |
| write | far slice | 10 | 8 to 14 s | 1.7 min | 30 min |
| flow | sequencer through the OpenROAD flow on one core | 1 | 92 s | 1.5 min | 10 min |
| snm | bitcell | 60 samples | 1 s | 0.7 min | 30 min |
| leak | macro, idle | 1 | 40 s | 0.7 min | 30 min |
| nbl | far slice | 1 | 10 s | 0.2 min | 30 min |
| logic | Icarus, screen testbench and reset test | 1 | 0.4 s | 0 min | 30 min |
| array, snm on the tile, DRC, LVS, faults | drawn blocks | | | about 2 min | |

The benches add up to about 199 CPU minutes, against a budget of 180, so the budget stays unmet and is listed in signoff/pending. The six pattern runs and the screen run set it. These were tried:

- A relative tolerance of 2e-3 in the pattern bench took a run from about 26 to about 19 minutes of one core, with 0 errors at every corner, and is kept.
- trtol 20 with it took a run to about 14 minutes, but the whole runs at tt and ff_hot stopped with "Timestep too small" in a kit input buffer (CI run of commit 12605ab), and trtol 20 alone stopped at tt too, so it was dropped. The same settings stay in the screen bench, whose only corner (ss_cold) ran through in every run.
- Gear integration of order 3 or 4 saved nothing on a 6-cycle run, and stopping each passing margin transient early took longer.
- Sharing one plate driver among the 16 boost banks removed about 490 transistors. The macro has 3,312, of which 1,536 are cells, 816 the 24 kit registers, 368 sense amplifiers and 288 write drivers.
- The screen run costs about 25 s a cycle against about 17 s for the pattern run, because the d_cosim bridges more than double the time points. Its thresholds and its stop at screen_done did not change the count.

The whole CI run (unit tests, layout, rule script and `signoff run` on the three configurations) of commit 63ee207, on a clean clone with an empty HOME, took 108.4 minutes (6502 s) limited to 2 cores with `taskset -c 0,1`, within CI's limit of 120 minutes, and 40.2 minutes (2411 s) on the other 6 cores (`taskset -c 2-7`) at the same time. Both ended SIGNOFF PASS on the bitcell, gaiter_array and gaiter_bitline configurations with exit 0 and the same figures. The two runs shared the machine's memory, so each is somewhat slower than it would be alone, and on 2 cores the benches added up to about 209 CPU minutes. The last 8-core run, of commit 12605ab, took 23.5 minutes but is not a full run, because two pattern runs stopped early (see the failure notes).

## Quick start

Run the typical-corner pattern bench on the whole macro (about 19 minutes on one core for each of its two runs, 100 and 150 MHz):

```
make pattern
```

Run the unit tests and the whole sign-off, as CI does:

```
make check
```

Both commands set up build/venv first. To run one bench at one corner while you work, use `make bench BENCH=write CORNER=ss_cold`.

The drawn core and its checks have targets of their own:

| Target | What it does |
|---|---|
| `make layout` | writes build/layout/bitcell.gds and gaiter_array.gds, and macro/gaiter_array.spice |
| `make rules` | measures LU.b and the wide-metal spacing on the array |
| `make layout-plots` | redraws doc/plots/bitcell_tile.png and gaiter_array.png |
| `make crossings` | runs the shortest bench of each block at the crossings of the corners, outside CI, into doc/crossings.rst |
| `make plots` | redraws the datasheet's plots (waveforms, butterfly, code levels, margins, read access) |
| `make flow` | runs the sequencer through the OpenROAD flow under build/flow |
| `make model-records` | runs the model at every corner into doc/model_records.rst |
| `make leak-blocks` | measures the standby leakage block by block at ff_hot |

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
