#!/usr/bin/env python3
"""Bitcell tile and 16 x 16 array"""

import math
import pathlib

import gdstk

# Device sizes, um, as in the bitcell schematic
PD_W, PD_L = 0.40, 0.13
PG_W, PG_L = 0.15, 0.20
PU_W, PU_L = 0.37, 0.13

WORDS = 16
BITS = 16

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
ARRAY_NETLIST = ROOT / "macro" / "gaiter_array.spice"

# SG13G2 layers (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Logic rules, um
GRID = 0.005
CONT_SIZE = 0.16        # Cnt.a
CONT_ENCLOSURE = 0.07   # Cnt.c, Cnt.d
CONT_TO_GATE = 0.11     # Cnt.f
POLY_CONT_TO_ACTIV = 0.14  # Cnt.e
POLY_TO_ACTIV = 0.07    # Gat.d
POLY_ENDCAP = 0.18      # Gat.c
METAL_ENDCAP = 0.05     # M1.c1, V1.c1, M2.c1
POLY_SPACE = 0.18       # Gat.b
M1_SPACE = 0.18         # M1.b
M2_SPACE = 0.21         # M2.b
ACTIV_SPACE = 0.21      # Act.b
VIA_SIZE = 0.19         # V1.a, V2.a
VIA1_ENCLOSURE = 0.01   # V1.c
WELL_ENCLOSURE = 0.31   # NW.c, NW.d
TIE_ENCLOSURE = 0.24    # NW.e
PSD_GATE_ENCLOSURE = 0.30  # pSD.i
PSD_ACTIV_ENCLOSURE = 0.18  # pSD.c
PSD_TO_NTAP = 0.03      # pSD.d1

HALF_CONT = CONT_SIZE / 2
CONT_PAD = CONT_SIZE + 2 * CONT_ENCLOSURE
TIE_HALF = CONT_PAD / 2
RAIL_HALF = 0.12
WIRE_HALF = 0.13        # q and qb cross-couple wires, contact plus endcaps


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def draw_bitcell():
    assert PD_L == PU_L, "the inverter gates are one poly line"
    cell = gdstk.Cell("bitcell")

    # Place the columns from the centre line, left half
    inverter_gate = -(HALF_CONT + CONT_TO_GATE + PD_L / 2)
    q_x = inverter_gate - PD_L / 2 - CONT_TO_GATE - HALF_CONT
    pull_down_edge = q_x - HALF_CONT - CONT_ENCLOSURE
    pass_right = pull_down_edge - POLY_TO_ACTIV
    pass_gate = pass_right - PG_L / 2
    pass_left = pass_right - PG_L
    flare_right = pass_left - POLY_TO_ACTIV
    bl_x = flare_right - CONT_PAD / 2
    flare_left = bl_x - CONT_PAD / 2
    half_width = snap(max(-flare_left + ACTIV_SPACE / 2,
                          -(bl_x - HALF_CONT - METAL_ENDCAP) + M1_SPACE / 2) + 0.005)
    width = 2 * half_width
    centre = half_width

    # Stack the rows from the bottom edge
    wl_y = RAIL_HALF + M1_SPACE + VIA_SIZE / 2 + VIA1_ENCLOSURE
    wl_wire_top = wl_y + VIA_SIZE / 2 + VIA1_ENCLOSURE
    nmos_bottom = snap(max(wl_y + HALF_CONT + POLY_CONT_TO_ACTIV, wl_wire_top + M1_SPACE))
    nmos_cont_y = nmos_bottom + CONT_PAD / 2
    nmos_top = nmos_bottom + PD_W
    vss_top = nmos_cont_y + HALF_CONT + METAL_ENDCAP
    q_wire_y = max(nmos_top + POLY_CONT_TO_ACTIV + HALF_CONT, vss_top + M1_SPACE + WIRE_HALF)
    qb_wire_y = q_wire_y + CONT_PAD + POLY_SPACE
    pmos_bottom = qb_wire_y + HALF_CONT + POLY_CONT_TO_ACTIV
    pmos_cont_y = max(qb_wire_y + WIRE_HALF + M1_SPACE + METAL_ENDCAP + HALF_CONT,
                      pmos_bottom + CONT_PAD / 2)
    pmos_top = pmos_bottom + PU_W
    assert pmos_cont_y + HALF_CONT + CONT_ENCLOSURE <= pmos_top + 1e-9, "pull-up too narrow"
    gate_top = pmos_top + POLY_ENDCAP
    psd_bottom = pmos_bottom - PSD_GATE_ENCLOSURE
    psd_top = pmos_top + PSD_GATE_ENCLOSURE
    ntap_bottom = max(psd_top + PSD_TO_NTAP, gate_top + POLY_TO_ACTIV,
                      pmos_cont_y + HALF_CONT + METAL_ENDCAP + M1_SPACE + RAIL_HALF - TIE_HALF)
    height = snap(ntap_bottom + TIE_HALF)
    well_bottom = snap((nmos_top + WELL_ENCLOSURE + pmos_bottom - WELL_ENCLOSURE) / 2)
    assert well_bottom - nmos_top >= WELL_ENCLOSURE - 1e-9, "no room for the well edge"

    def pair(layer, x0, y0, x1, y1):
        box(cell, layer, centre + x0, y0, centre + x1, y1)
        box(cell, layer, centre - x1, y0, centre - x0, y1)

    def pair_square(layer, x, y, size):
        square(cell, layer, centre + x, y, size)
        square(cell, layer, centre - x, y, size)

    # Draw the NMOS diffusion, flared at the contacts
    pair(ACTIV, flare_left, nmos_bottom, flare_right, nmos_bottom + CONT_PAD)
    pair(ACTIV, flare_right, nmos_bottom, pull_down_edge, nmos_bottom + PG_W)
    box(cell, ACTIV, centre + pull_down_edge, nmos_bottom, centre - pull_down_edge, nmos_top)

    # Draw the PMOS diffusion
    box(cell, ACTIV, centre + pull_down_edge, pmos_bottom, centre - pull_down_edge, pmos_top)
    box(cell, PSD, centre + pull_down_edge - PSD_ACTIV_ENCLOSURE, psd_bottom,
        centre - pull_down_edge + PSD_ACTIV_ENCLOSURE, psd_top)

    # Run the pass gates down to their contacts
    poly_pad_bottom = wl_y - CONT_PAD / 2
    pair(GATPOLY, pass_left, poly_pad_bottom, pass_right, nmos_bottom + PG_W + POLY_ENDCAP)
    pair(GATPOLY, pass_gate - CONT_PAD / 2, poly_pad_bottom, pass_gate + CONT_PAD / 2, wl_y + CONT_PAD / 2)
    pair_square(CONT, pass_gate, wl_y, CONT_SIZE)

    # Contact each inverter gate beside the other node
    gate_bottom = nmos_bottom - POLY_ENDCAP
    pair(GATPOLY, inverter_gate - PD_L / 2, gate_bottom, inverter_gate + PD_L / 2, gate_top)
    couple_x = q_x + HALF_CONT + M1_SPACE + HALF_CONT
    box(cell, GATPOLY, centre + inverter_gate - PD_L / 2, qb_wire_y - CONT_PAD / 2,
        centre + couple_x + HALF_CONT + CONT_ENCLOSURE, qb_wire_y + CONT_PAD / 2)
    box(cell, GATPOLY, centre - couple_x - HALF_CONT - CONT_ENCLOSURE, q_wire_y - CONT_PAD / 2,
        centre - inverter_gate + PD_L / 2, q_wire_y + CONT_PAD / 2)
    square(cell, CONT, centre + couple_x, qb_wire_y, CONT_SIZE)
    square(cell, CONT, centre - couple_x, q_wire_y, CONT_SIZE)

    # Place the diffusion contacts
    pair_square(CONT, bl_x, nmos_cont_y, CONT_SIZE)
    pair_square(CONT, q_x, nmos_cont_y, CONT_SIZE)
    square(cell, CONT, centre, nmos_cont_y, CONT_SIZE)
    pair_square(CONT, q_x, pmos_cont_y, CONT_SIZE)
    square(cell, CONT, centre, pmos_cont_y, CONT_SIZE)

    # Wire the storage nodes
    pair(METAL1, q_x - HALF_CONT, nmos_cont_y - HALF_CONT - METAL_ENDCAP,
         q_x + HALF_CONT, pmos_cont_y + HALF_CONT + METAL_ENDCAP)
    box(cell, METAL1, centre + q_x - HALF_CONT, q_wire_y - WIRE_HALF,
        centre - couple_x + HALF_CONT, q_wire_y + WIRE_HALF)
    box(cell, METAL1, centre + couple_x - HALF_CONT, qb_wire_y - WIRE_HALF,
        centre - q_x + HALF_CONT, qb_wire_y + WIRE_HALF)

    # Strap the supplies to the rails
    box(cell, METAL1, centre - HALF_CONT, -RAIL_HALF, centre + HALF_CONT, vss_top)
    box(cell, METAL1, centre - HALF_CONT, pmos_cont_y - HALF_CONT - METAL_ENDCAP, centre + HALF_CONT, height)

    # Keep each bitline as far in from the tile edge as its contact pad allows. The
    # mirrored column's bitline lies beyond that edge, so this cuts their coupling.
    via_half = VIA_SIZE / 2
    bitline_half = via_half + 0.005
    bitline_x = q_x - HALF_CONT - M1_SPACE - METAL_ENDCAP - via_half
    pair(METAL1, bl_x - HALF_CONT - METAL_ENDCAP, nmos_cont_y - via_half - VIA1_ENCLOSURE,
         bitline_x + via_half + METAL_ENDCAP, nmos_cont_y + via_half + VIA1_ENCLOSURE)
    pair_square(VIA1, bitline_x, nmos_cont_y, VIA_SIZE)
    pair(METAL2, bitline_x - bitline_half, 0, bitline_x + bitline_half, height)

    # Bridge the wordline over the vss strap to Metal3
    bridge_via = -(HALF_CONT + M1_SPACE + METAL_ENDCAP + via_half)
    pair(METAL1, pass_gate - HALF_CONT - METAL_ENDCAP, wl_y - via_half - VIA1_ENCLOSURE,
         bridge_via + via_half + METAL_ENDCAP, wl_y + via_half + VIA1_ENCLOSURE)
    pair_square(VIA1, bridge_via, wl_y, VIA_SIZE)
    box(cell, METAL2, centre + bridge_via - via_half - METAL_ENDCAP, wl_y - bitline_half,
        centre - bridge_via + via_half + METAL_ENDCAP, wl_y + bitline_half)
    square(cell, VIA2, centre, wl_y, VIA_SIZE)
    box(cell, METAL3, 0, wl_y - 0.10, width, wl_y + 0.10)

    # Centre the ties and rails on the tile edges, to be shared with the mirrored neighbour
    tie_left, tie_right = TIE_ENCLOSURE, width - TIE_ENCLOSURE
    for y, is_ptap in ((0.0, True), (height, False)):
        box(cell, ACTIV, tie_left, y - TIE_HALF, tie_right, y + TIE_HALF)
        box(cell, METAL1, 0, y - RAIL_HALF, width, y + RAIL_HALF)
        count = int((tie_right - tie_left - CONT_PAD) // 0.5) + 1
        pitch = (tie_right - tie_left - CONT_PAD) / max(count - 1, 1)
        for index in range(count):
            square(cell, CONT, tie_left + CONT_PAD / 2 + index * pitch, y, CONT_SIZE)
        if is_ptap:
            box(cell, PSD, 0, y - TIE_HALF - PSD_ACTIV_ENCLOSURE, width, y + TIE_HALF + PSD_ACTIV_ENCLOSURE)
    box(cell, NWELL, 0, well_bottom, width, height + TIE_HALF + TIE_ENCLOSURE)

    return cell, width, height, {
        "bl": (centre + bitline_x, nmos_cont_y),
        "blb": (centre - bitline_x, nmos_cont_y),
        "wl": (centre, wl_y),
        "vss": (centre, 0.0),
        "vdd": (centre, height),
        "q": (centre + q_x, (q_wire_y + qb_wire_y) / 2),
        "qb": (centre - q_x, (q_wire_y + qb_wire_y) / 2),
    }


def label_bitcell(cell, pins):
    for name in ("bl", "blb"):
        label(cell, METAL2, name, *pins[name])
    label(cell, METAL3, "wl", *pins["wl"])
    for name in ("vdd", "vss", "q", "qb"):
        label(cell, METAL1, name, *pins[name])


def draw_array(tile, width, height, pins):
    array = gdstk.Cell("gaiter_array")

    # Mirror every other column and row
    for row in range(WORDS):
        for column in range(BITS):
            flip_x = column % 2 == 1
            flip_y = row % 2 == 1
            x = (column + flip_x) * width
            y = (row + flip_y) * height
            if flip_x and flip_y:
                reference = gdstk.Reference(tile, (x, y), rotation=math.pi)
            elif flip_x:
                reference = gdstk.Reference(tile, (x, y), rotation=math.pi, x_reflection=True)
            elif flip_y:
                reference = gdstk.Reference(tile, (x, y), x_reflection=True)
            else:
                reference = gdstk.Reference(tile, (x, y))
            array.add(reference)

    # Join the rails with straps on the left
    strap_half = 0.15
    vss_strap, vdd_strap = -0.7, -1.3
    top = WORDS * height
    box(array, METAL2, vss_strap - strap_half, -RAIL_HALF, vss_strap + strap_half, top + RAIL_HALF)
    box(array, METAL2, vdd_strap - strap_half, height - RAIL_HALF, vdd_strap + strap_half,
        (WORDS - 1) * height + RAIL_HALF)
    for row in range(0, WORDS + 1):
        y = row * height
        is_vdd = row % 2 == 1
        strap = vdd_strap if is_vdd else vss_strap
        box(array, METAL1, strap - strap_half, y - RAIL_HALF, 0, y + RAIL_HALF)
        square(array, VIA1, strap, y, VIA_SIZE)
    label(array, METAL2, "vss", vss_strap, height)
    label(array, METAL2, "vdd", vdd_strap, 2 * height)

    # Label the columns and rows
    bl_offset = pins["bl"][0]
    wl_offset = pins["wl"][1]
    for column in range(BITS):
        left = column * width
        if column % 2 == 0:
            bl_x, blb_x = left + bl_offset, left + width - bl_offset
        else:
            bl_x, blb_x = left + width - bl_offset, left + bl_offset
        label(array, METAL2, f"bl{column}", bl_x, height / 2)
        label(array, METAL2, f"blb{column}", blb_x, height / 2)
    for row in range(WORDS):
        y = row * height + wl_offset if row % 2 == 0 else (row + 1) * height - wl_offset
        label(array, METAL3, f"wl{row}", width / 2, y)
    return array


def write_netlist(path):
    ports = " ".join([f"bl{c}" for c in range(BITS)] + [f"blb{c}" for c in range(BITS)]
                     + [f"wl{r}" for r in range(WORDS)] + ["vdd", "vss"])
    lines = ["* gaiter_array, 16 words by 16 bits",
             "* Generated by layout/array.py, do not edit.",
             "",
             f".subckt gaiter_array {ports}"]
    for row in range(WORDS):
        for column in range(BITS):
            lines.append(f"xcell{row}_{column} bl{column} blb{column} wl{row} vdd vss bitcell")
    lines += [".ends gaiter_array", ""]
    path.write_text("\n".join(lines))


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    # Draw and label the tile
    tile, width, height, pins = draw_bitcell()
    label_bitcell(tile, pins)
    library = gdstk.Library("bitcell", unit=1e-6, precision=1e-9)
    library.add(tile)
    library.write_gds(OUT / "bitcell.gds")
    print(f"bitcell: {width:.3f} x {height:.3f} um pitch, {OUT / 'bitcell.gds'}")

    # Tile the array from the same cell
    array = draw_array(tile, width, height, pins)
    library = gdstk.Library("gaiter_array", unit=1e-6, precision=1e-9)
    library.add(tile, array)
    library.write_gds(OUT / "gaiter_array.gds")
    print(f"gaiter_array: {BITS * width:.3f} x {WORDS * height:.3f} um pitch, {OUT / 'gaiter_array.gds'}")

    # Write the array schematic
    write_netlist(ARRAY_NETLIST)
    print(f"netlist: {ARRAY_NETLIST}")


if __name__ == "__main__":
    main()
