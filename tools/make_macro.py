#!/usr/bin/env python3
"""Macro netlist generator"""

import argparse
import pathlib

WORDS = 16
BITS = 16
ROOT = pathlib.Path(__file__).resolve().parent.parent

# gate widths of the leaf-cell inputs that the read slice lumps, in um
# Keep them in step with cells/, since the slice stands them in for cells it leaves out.
PASS_GATE = (0.15, 0.20)
DATA_GATE = {"pmos": 0.6, "nmos": 0.45}
WRITE_ENABLE_GATE = {"pmos": 0.6, "nmos": 0.6}
SENSE_GATE = {"pmos": 1.4, "nmos": 1.0}
CLOCK_WIRE = "15f"
GLOBAL_LINES = ("pre_b", "wl_b", "we_en", "fire", "sense", "c0", "c1", "c2", "foot", "plate0", "plate1", "plate2")


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width))


def clock_phases():
    """The clock buffer and the two clock phases that every register takes, with their wires."""
    return [
        "* clock buffer and phase generator, shared by the 24 registers",
        "* ck_n carries 24 x 2.35 um of register gate, the ck inverter's 15 um and its wire (about",
        "* 90 fF), and ck 24 x 1.55 um and its wire (about 65 fF). The second inverter is the skew",
        "* between the phases, 60 to 80 ps at ss_cold.",
        "xclk_buf clk_b clk vdd vss sg13g2_buf_8",
        "xck_n_gen ck_n clk_b vdd vss sg13g2_inv_16",
        "xck_gen ck ck_n vdd vss sg13g2_inv_8",
        "* clock lines along the 16 data registers at the column pitch and the 8 beside the",
        "* predecoder, about 80 um of Metal2 each",
        *(f"cwire_{net} {net} vss {CLOCK_WIRE}" for net in ("ck", "ck_n")),
    ]


def registers():
    lines = [*clock_phases(), ""]
    lines += ["* input registers"]
    for index in range(4):
        lines.append(f"xreg_addr{index} addr{index} ck ck_n a{index} a{index}_n vdd vss register")
    for index in range(BITS):
        lines.append(f"xreg_din{index} din{index} ck ck_n d{index} d{index}_n vdd vss register")
    lines.append("xreg_we we ck ck_n we_q we_n vdd vss register")
    for index in range(3):
        lines.append(f"xreg_code{index} code{index} ck ck_n c{index} c{index}_n vdd vss register")
    return lines + [""]


def predecoder():
    lines = ["* predecoder, one of four for each address pair"]
    for group, (low, high) in (("la", (0, 1)), ("lb", (2, 3))):
        for value in range(4):
            low_in = f"a{low}" if value & 1 == 0 else f"a{low}_n"
            high_in = f"a{high}" if value & 2 == 0 else f"a{high}_n"
            lines.append(f"xdec_{group}{value} {group}{value} {high_in} {low_in} vdd vss sg13g2_nor2_2")
    return lines + [""]


def phases():
    return [
        "* phase buffers and column gates",
        "xpre_buf pre_b pre_n vdd vss sg13g2_buf_8",
        "xwl_buf wl_b wl_en vdd vss sg13g2_buf_4",
        "* The driver enable takes pre_n ahead of its buffer, so that the drivers let go",
        "* before the precharge turns on.",
        "xwe_gate we_en_i we_q pre_n vdd vss sg13g2_and2_2",
        "xwe_buf we_en we_en_i vdd vss sg13g2_buf_8",
        "xfire_gate fire_i nbl_en we_q vdd vss sg13g2_and2_2",
        "xfire_buf fire fire_i vdd vss sg13g2_buf_4",
        "xsense_gate sense_i sa_en we_n vdd vss sg13g2_and2_2",
        "xsense_buf sense sense_i vdd vss sg13g2_buf_8",
        "",
        "* shared boost driver",
        "xdriver fire pre_b c0 c1 c2 foot plate0 plate1 plate2 vdd vdd vss boost_driver",
        "",
        "* global lines across 16 columns of 3.0 um in Metal3",
        *(f"cwire_{net} {net} vss 9f" for net in GLOBAL_LINES),
        "",
    ]


def rows():
    lines = ["* wordline drivers"]
    for row in range(WORDS):
        lines.append(f"xwl{row} la{row % 4} lb{row // 4} wl_b wl{row} vdd vss wl_driver")
    lines += ["", "* wordline wires, driver at column 0"]
    for row in range(WORDS):
        previous = f"wl{row}"
        for column in range(BITS):
            lines.append(f"xwlw{row}_{column} {previous} wl{row}_{column} vss wordline_wire")
            previous = f"wl{row}_{column}"
    return lines + [""]


def column(index):
    lines = [f"* column {index}"]
    lines.append(f"xpre{index} bp{index} bbp{index} pre_b vdd precharge")
    lines.append(f"xwd{index} bp{index} bbp{index} d{index} we_en nvss{index} vdd vss write_driver")
    lines.append(f"xbank{index} nvss{index} foot plate0 plate1 plate2 vss vss boost_bank")
    lines.append(f"xsa{index} bp{index} bbp{index} sense dout{index} vdd vss sense_amp")
    for row, wires in enumerate(bitline_segments(index)):
        lines += wires
        lines.append(f"xcell{row}_{index} bl{index}_{row} blb{index}_{row} wl{row}_{index} vdd vss bitcell")
    return lines + [""]


def bitline_segments(index):
    """The two wire segments of each row of column index, from the precharge outwards."""
    previous, previous_b = f"bp{index}", f"bbp{index}"
    for row in range(WORDS):
        here, here_b = f"bl{index}_{row}", f"blb{index}_{row}"
        yield [f"xblw{index}_{row} {previous} {here} vss bitline_wire", f"xblbw{index}_{row} {previous_b} {here_b} vss bitline_wire"]
        previous, previous_b = here, here_b


def columns():
    return [line for index in range(BITS) for line in column(index)]


def ports(outputs):
    return ["clk", bus("addr", 4), bus("din", BITS), "we", bus("code", 3), "pre_n wl_en sa_en nbl_en", outputs, "vdd vss"]


def netlist():
    lines = [
        "* gaiter_bitline macro",
        "* Generated by tools/make_macro.py, do not edit.",
        "",
        ".include wires.spice",
        "",
        ".subckt gaiter_bitline",
        *(f"+ {group}" for group in ports(bus("dout", BITS))),
        "",
        *registers(),
        *predecoder(),
        *phases(),
        *rows(),
        *columns(),
        ".ends gaiter_bitline",
    ]
    return "\n".join(lines) + "\n"


def lumped(name, kind, drain, gate, rail, width_um, length_um=0.13):
    """One device standing for several, its source and bulk on rail, with 0.24 um diffusions."""
    area = round(width_um * 0.24, 4)
    perimeter = round(2 * width_um + 0.48, 4)
    return (
        f"{name} {drain} {gate} {rail} {rail} sg13_lv_{kind} w={width_um:g}u l={length_um:g}u "
        f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
    )


def slice_rows():
    lines = rows()
    lines += [
        "* pass gates of the 15 near cells on the rows that are never read",
        "* Each row's 30 gates are lumped at column 7, about the middle of the wire.",
    ]
    for row in range(1, WORDS - 1):
        lines.append(lumped(f"xwl_load{row}", "nmos", "vss", f"wl{row}_7", "vss", 30 * PASS_GATE[0], PASS_GATE[1]))
    return lines + [""]


def side_columns():
    lines = [
        "* near columns, precharge and the cells of rows 0 and 15",
        "* They have no write driver, so their two cells keep the data they start with and only",
        "* load the two read wordlines. The 14 unselected pass gates on each bitline are lumped",
        "* at row 7, their sources low as in cells holding 0.",
    ]
    for column in range(BITS - 1):
        lines.append(f"xpre{column} bp{column} bbp{column} pre_b vdd precharge")
        for wires in bitline_segments(column):
            lines += wires
        for row in (0, WORDS - 1):
            lines.append(f"xcell{row}_{column} bl{column}_{row} blb{column}_{row} wl{row}_{column} vdd vss bitcell")
        lines.append(lumped(f"xpg_load{column}", "nmos", f"bl{column}_7", "vss", "vss", 14 * PASS_GATE[0], PASS_GATE[1]))
        lines.append(lumped(f"xpgb_load{column}", "nmos", f"blb{column}_7", "vss", "vss", 14 * PASS_GATE[0], PASS_GATE[1]))
        lines.append("")
    return lines


def column_loads():
    near = BITS - 1
    lines = ["* inputs of the 15 near write drivers and sense amplifiers"]
    for column in range(near):
        for kind, rail in (("pmos", "vdd"), ("nmos", "vss")):
            lines.append(lumped(f"xd_load_{kind[0]}{column}", kind, rail, f"d{column}", rail, DATA_GATE[kind]))
    for net, gate in (("we_en", WRITE_ENABLE_GATE), ("sense", SENSE_GATE)):
        for kind, rail in (("pmos", "vdd"), ("nmos", "vss")):
            lines.append(lumped(f"x{net.split('_')[0]}_load_{kind[0]}", kind, rail, net, rail, near * gate[kind]))
    lines += [
        "",
        "* banks of the 15 near columns on the shared lines",
        "* Their write drivers are left out, so each nvss carries its own bank alone.",
    ]
    for column in range(near):
        lines.append(f"xbank{column} nvss{column} foot plate0 plate1 plate2 vss vss boost_bank")
    return lines + [""]


def read_slice():
    lines = [
        "* gaiter_bitline read slice",
        "* Generated by tools/make_macro.py, do not edit.",
        "",
        ".include wires.spice",
        "",
        ".subckt read_slice",
        *(f"+ {group}" for group in ports(f"dout{BITS - 1}")),
        "",
        *registers(),
        *predecoder(),
        *phases(),
        *slice_rows(),
        *column(BITS - 1),
        *side_columns(),
        *column_loads(),
        ".ends read_slice",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "macro", type=pathlib.Path, help="folder of the generated netlists")
    folder = parser.parse_args().out
    for name, text in (("gaiter_bitline", netlist()), ("read_slice", read_slice())):
        path = folder / f"{name}.spice"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
