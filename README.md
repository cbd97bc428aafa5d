# gaiter-bitline

gaiter-bitline is a 16-word by 16-bit single-port 6T SRAM macro on IHP SG13G2 low-voltage devices, meant as the scratchpad of a small inference accelerator. It writes and reads at 100 MHz from 1.08 to 1.32 V and -40 to 125 C. A write pulls one bitline of each column to a column-local node (nvss), and a 3-bit bank of cap_cmim capacitors then drives that node below ground, so the cell farthest from both drivers flips within the wordline pulse. A read develops a differential on the bitlines, and a StrongARM latch resolves it into an SR latch that holds dout until the next read. A margin-screen test mode, which finds the weakest boost code that still writes, is planned (see the Margin screen document under doc/).

Every circuit is hand-written SPICE on the kit's sg13_lv devices and simulated in ngspice. The figures below are from the schematic with estimated wire loads. No layout has been drawn yet.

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
                                       | write_driver, boost_bank, sense_amp
                                       v
                                   dout[15:0]
```

## Results

Each figure is the worst over the corners, temperatures and samples of its row, from the schematic with estimated wire loads, as the CI `signoff run` printed it. The run column names the bench and the corner of the worst value.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, checkerboard and inverse in 256 cells | 0 bits | 0 bits | pattern, tt, schematic |
| function, at every corner | 0 bits | 0 bits | pattern, all five corners, schematic |
| read_access, far word and bit | at most 4.5 ns | 3.39 ns | read, ss_cold at -40 C, schematic |
| write_far, default code 6 | at most 3.0 ns | 0.14 ns | write, ss_cold at 125 C, schematic |
| nbl_headroom, mean - 3 sigma of 30 samples | at least 80 mV | 366 mV (sf_cold), 397 mV (ss_cold) | ewm, sf_cold and ss_cold, schematic |
| nbl_floor, code 7 | at least -350 mV | -296 mV | nbl, ff_hot, schematic |
| nbl_disturb, code 7 | at most 150 mV | 11.4 mV | nbl, ff_hot, schematic |
| rsnm at 1.08 V, mean - 3 sigma of 30 samples | at least 100 mV | 136 mV | snm, fs_hot, schematic |
| power, alternating writes and reads at 100 MHz | at most 600 uW | 324 uW | power, tt, schematic |
| standby_leakage (stretch) | at most 1 uA | 8.55 uA, not met | leak, ff_hot, schematic |
| clock_150mhz (stretch) | 0 bits | 0 bits | pattern, ss_cold at 6.667 ns, schematic |
| model_ewm, screen_code, logic and flow rows | | not built yet, listed in signoff/pending | |

The extended write margin at mean - 3 sigma is +152 mV at sf_cold and +186 mV at ss_cold, so the far cell writes without any boost at the slow corners. The project's datasheet gives the figures per corner and the known limitations.

## Tools

The project needs `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failures that are all listed in signoff/pending. The other tools (ngspice 45, the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with numpy and pytest) are found where the machine has them, and the Python packages are installed into build/venv by the Makefile.

## Bench times

Each time is one run on one core of this machine, from the schematic.

| Bench | Netlist | Runs in a sign-off | One run |
|---|---|---|---|
| pattern | macro, 65 cycles | 6 | about 30 min |
| read | macro, 9 cycles | 10 | 3.3 to 3.8 min |
| write | far slice | 10 | 9 s |
| ewm | far slice, bisection of 8 to 14 transients | 60 samples | 65 to 85 s |
| nbl | far slice | 1 | 10 s |
| snm | bitcell | 60 samples | 0.7 s |
| power | macro, 9 cycles | 1 | 3.5 min |
| leak | macro, idle | 1 | 46 s |

The whole CI run (unit tests and `signoff run` on 8 cores) took 57 minutes on a clean clone with an empty HOME, over the 30-minute aim. The five pattern runs take about 30 minutes side by side, and the 150 MHz pattern run is only started once a core is free, so it sets the end of the run.

## Quick start

Run the typical-corner pattern bench on the whole macro (about 30 minutes on one core for each of its two runs, 100 and 150 MHz):

```
make pattern
```

Run the unit tests and the whole sign-off, as CI does:

```
make check
```

Both commands set up build/venv first. To run one bench at one corner while you work, use `make bench BENCH=write CORNER=ss_cold`.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf cells, one subcircuit a file |
| macro/ | the whole macro (generated by tools/make_macro.py), the far slice and the wire estimates |
| benches/ | ngspice decks, one a bench, and their generated stimulus |
| gaiter/ | stimulus sequences and measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sizing/ | gm/ID and delay tables, generated by tools/sizing_tables.py |
| doc/ | design review, design failures, sizing notes and the margin screen description |
| tests/ | pytest tests of the measurement code and the generated files |
