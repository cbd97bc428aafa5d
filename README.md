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

Each figure is the worst over the corners, temperatures and samples of its row, as `signoff run` printed it in the clean-clone CI run on 8 cores (commit b65e743, which has the same circuits and benches as this one). The run column names the bench and the corner of the worst value. In every bench the bitcell is the extracted tile (capacitance only) and the rest of the circuit is the schematic. signoff labels such mixed rows "schematic", since the periphery has no layout, and the snm rows "configured" or "layout", since that bench holds the extracted tile alone.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, checkerboard and inverse in 256 cells | 0 bits | 0 bits | pattern, tt |
| function, at every corner | 0 bits | 0 bits | pattern, all five corners |
| read_access, far word and bit | at most 4.5 ns | 3.38 ns | read (read slice), ss_cold at -40 C |
| write_far, default code 6 | at most 3.0 ns | 1.06 ns | write (far slice), sf_cold at 125 C |
| nbl_headroom, mean - 3 sigma of 30 samples | at least 80 mV | 148 mV (sf_cold), 267 mV (ss_cold) | ewm (far slice), sf_cold and ss_cold |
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

The bitcell is balanced against the boost. At sf_cold its extended write margin is +58.7 mV mean with 26.0 mV sigma, -19.4 mV at mean - 3 sigma, so a weak sample needs the negative bitline to write. The sizing notes under doc/ give the candidates that were tried. The datasheet gives the figures per corner, and doc/crossings.rst the shortest benches at the crossings of the corners (none missed).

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

Each time is the wall time of one run in the clean-clone CI run on 8 cores, where every run has one core of its own and eight runs go side by side. The whole sign-off runs every row as the specification asks, and each time-out is at least three times the run it bounds (`minutes = 90` on the pattern bench, signoff's default of 30 minutes on the others).

| Bench | Netlist | Runs | One run | Sum | Time-out |
|---|---|---|---|---|---|
| pattern | macro, 65 cycles | 6 | 25.3 to 27.0 min | 157 min | 90 min |
| ewm | far slice, bisection of 6 to 7 transients and the default-code run | 60 samples | 43 s (63 s at most) | 43 min | 30 min |
| read | read slice, 9 cycles | 10 | 105 s (132 s at most) | 18 min | 30 min |
| power | macro, 9 cycles | 1 | 4.0 min | 4 min | 30 min |
| write | far slice | 10 | 10 s | 1.7 min | 30 min |
| snm | bitcell | 60 samples | 1 s | 0.8 min | 30 min |
| leak | macro, idle | 1 | 41 s | 0.7 min | 30 min |
| nbl | far slice | 1 | 14 s | 0.2 min | 30 min |
| array, snm on the tile, DRC, LVS, faults | drawn blocks | | | about 2 min | |

The benches add up to about 227 CPU minutes, against a budget of 180, and each pattern run takes about 26 minutes of one core against an aim of 15. The six pattern runs set both. The macro has 3,312 transistors, of which 1,536 are cells, 816 are the 24 kit registers, 368 are sense amplifiers and 288 are write drivers, and a pattern cycle costs about 960 Newton iterations. Sharing one plate driver among the 16 boost banks removed about 490 transistors. Looser solver settings (trtol 10 and 20, relative tolerance 2e-3, trapezoidal integration) were measured on a 6-cycle run at tt, ss_cold, ff_hot and 150 MHz, and each moved the dout edges by 14 to 32 ps at some corner, so none was kept. Gear integration of order 3 or 4 saved nothing on the same run (163, 167 and 162 s of one core for orders 2, 3 and 4 at tt). Stopping each passing margin transient once the far cell is written gave the same figures on three sf_cold samples but took longer (43 to 51 s against 39 to 45 s), so the margin bench keeps its whole transients. The budget is listed as unmet in signoff/pending.

The whole CI run (unit tests, layout, rule script and `signoff run` on the three configurations) took 32.7 minutes (1961 s) on 8 cores, on a clean clone with an empty HOME, and ended SIGNOFF OPEN with exit 0. A repeat on commit ec71526, which only adds documents and an output-identical change to the macro generator, took 30.0 minutes (1801 s) with the same verdicts and figures. The six pattern runs start first and end after about 26 minutes, and the margin samples and read runs fill the other two cores meanwhile. A second clean-clone run limited to 2 cores with `taskset -c 0,1` (commit 4214a86, the same circuits and benches) took 108.1 minutes (6484 s) and ended with the same verdicts (bitcell and gaiter_array SIGNOFF PASS, gaiter_bitline SIGNOFF OPEN, exit 0) and the same figures. That is over the 90-minute aim for a 2-core machine and 12 minutes inside CI's limit of 120 minutes, so any bench added to the sign-off must first make the pattern runs cheaper. On 2 cores the pattern runs go in three pairs of about 25 minutes, and the margin samples, read runs and the rest take about 33 minutes after them.

## Quick start

Run the typical-corner pattern bench on the whole macro (about 26 minutes on one core for each of its two runs, 100 and 150 MHz):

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
