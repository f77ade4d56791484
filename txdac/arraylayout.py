# =============================================================================================
# arraylayout.py: gdstk drawing of the source and cascode array
# =============================================================================================
"""Usage: python3 -m txdac.arraylayout [--out build/gds/txdac_array.gds]"""

import argparse
from pathlib import Path

import gdstk

from txdac.arraynet import BINARY_SITE, SIZE, unary_sites

# ---------------------------------------------------------------------------------------------
# Kit layers (libs.tech/klayout/tech/sg13g2.map), label purpose 25
# ---------------------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
PSD      = (14, 0)
METAL2   = (10, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
TOPVIA1  = (125, 0)
TOPMETAL = (126, 0)
TOPVIA2  = (133, 0)
TOPMETAL2 = (134, 0)
LABEL    = 25
TEXT     = (63, 0)

# ---------------------------------------------------------------------------------------------
# Device geometry, as the kit's nmos PCell draws it
# ---------------------------------------------------------------------------------------------

END      = 0.34     # outer source/drain, contact 0.11 from the gate
MIDDLE   = 0.38     # shared source/drain between fingers
ENDCAP   = 0.18     # poly past the active
BAR_GAP  = 0.25     # active to gate bar
BAR      = 0.50     # gate bar height
CONTACT  = 0.16
PITCH    = 0.36     # contact pitch along a column
COLUMN   = 0.26     # Metal1 over a source/drain column, wide enough for Via1
VIA      = 0.19
STRAP    = 0.30     # Metal1 over a gate bar

# unit 15u/1.25u in two 7.5 um fingers; cascodes in 7 um fingers at L 0.5u
UNIT_W, UNIT_L, UNIT_NG              = 7.5, 1.25, 2
CASCODE_W, CASCODE_L, CASCODE_NG     = 7.0, 0.5, 8
LSB1_NG, LSB2_NG                     = 2, 4

# ---------------------------------------------------------------------------------------------
# Site plan (um, site origin at its lower left)
# ---------------------------------------------------------------------------------------------

SITE_X, SITE_Y = 18.5, 18.7
RAIL_Y         = (0.2, 0.8)          # substrate tie and avss rail
STRAP_X        = (0.3, 0.9)          # Metal2 avss strap at the site's left edge
UNIT_Y         = 1.5
UNIT_X0, UNIT_STEP = 1.5, 4.16       # four units side by side, 0.6 apart
CASCODE_Y      = 10.4
CASCODE_X0     = 5.58                # centred under the units
LSB2_X0        = 8.3
SOURCE_BAR_Y   = (8.1, 8.5)          # unit drains, node s
CASCODE_S_Y    = (10.7, 11.1)        # cascode sources
CASCODE_D_Y    = (16.7, 17.1)        # cascode drains, node d
LSB1_D_Y       = (16.0, 16.4)        # 1-LSB drain bar, clear of the 2-LSB one
TRACK_X0       = 0.6                 # Metal3 tracks: avss shield over the strap, then drains
TRACK_PITCH    = 1.85                # ten to a site, so the pattern repeats across columns
TRACK_WIDTH    = 0.3
LAST_TRACK     = 9                   # dl1 in the binary column, an avss shield elsewhere
VBN_STACK_X    = TRACK_X0 + 0.5 * TRACK_PITCH
VCAS_STACK_X   = TRACK_X0 + 8.5 * TRACK_PITCH
LINE_WIDTH     = 0.6                 # Metal4 gate lines and Metal3 spines

RING = 1                             # dummy sites on each side
RING_TAP = 1.0                       # substrate tap ring width

# ---------------------------------------------------------------------------------------------
# avss grid: a via stack on every site's rail, TopMetal1 straps over the columns, bars at the
# bottom and top edges (um; the stack and straps from the site origin, the rest in the array's)
# ---------------------------------------------------------------------------------------------

# Via1 to Via4 on one array, 0.29 apart as arrays over 3 x 3 cuts need (V1.b1 to V4.b1). It
# sits on the strap over the rail, clear of the first unit's source column in Metal1, of the
# drain tracks in Metal3 and, in Metal4, of the vcas line below and the vbn line above.
CUT_PITCH       = 0.48
STACK_CUTS      = (4, 12)            # columns, rows at every level
STACK_ORIGIN    = (-0.29, 0.08)      # first cut's centre, 0.29 clear of the ring's Via1
PAD_ENCLOSURE   = 0.05               # endcap enclosure on every side
TOP_CUT         = 0.42               # TopVia1, exactly this square
TOP_CUT_PITCH   = 0.84
TOP_CUTS        = (2, 7)             # centred on the Via1 to Via4 array
TOP_ENCLOSURE   = (0.10, 0.42)       # Metal5, TopMetal1
TOP_STRAP_X     = (-0.65, 15.85)     # TopMetal1 strap over each site column, 2.0 apart

SITES = SIZE + 2 * RING
WIDTH, HEIGHT = SITES * SITE_X, SITES * SITE_Y
RING_BOX = (-RING_TAP, -1.0, WIDTH + RING_TAP, HEIGHT + RAIL_Y[0] + RING_TAP)

# TopMetal1 bars over the dummy rows and the tap ring, each under 30 um so needing no slits
BARS = ((RING_BOX[0], RING_BOX[1], RING_BOX[2], RING * SITE_Y),
        (RING_BOX[0], (SIZE + RING) * SITE_Y, RING_BOX[2], RING_BOX[3]))

# The macro's avss pin: a TopMetal2 strap over each bar on a field of TopVia2 cuts, so the chip's
# ground, which lands on the strap's two ends, reaches the bar along its whole length
# (TV2.a to TV2.d: 0.90 um cuts, 1.06 um apart, 0.50 um enclosed on both metals).
TOP2_CUT       = 0.90
TOP2_CUT_PITCH = 1.96
TOP2_ENCLOSURE = 0.50


def bar_cuts(bar):
    """TopVia2 cut centres over one bar, as many as fit inside its enclosure, centred."""
    x0, y0, x1, y1 = bar
    counts = [int((high - low - 2 * TOP2_ENCLOSURE - TOP2_CUT) // TOP2_CUT_PITCH) + 1
              for low, high in ((x0, x1), (y0, y1))]
    first = [(low + high) / 2 - (count - 1) * TOP2_CUT_PITCH / 2 for (low, high), count in zip(((x0, x1), (y0, y1)), counts)]
    return cut_array(first, counts, TOP2_CUT_PITCH)


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_array(origin, counts, pitch):
    """Centres of a columns x rows array of cuts from its first cut."""
    return [(origin[0] + column * pitch, origin[1] + row * pitch)
            for row in range(counts[1]) for column in range(counts[0])]


def extent(centres, size, margin):
    xs, ys = [x for x, _ in centres], [y for _, y in centres]
    half = size / 2 + margin
    return min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half


def stack_cuts():
    """Via1 to Via4 cut centres and TopVia1 cut centres of the avss stack, site's own um."""
    lower = cut_array(STACK_ORIGIN, STACK_CUTS, CUT_PITCH)
    centre = [sum(values) / len(values) for values in zip(*lower)]
    first = [middle - (count - 1) * TOP_CUT_PITCH / 2 for middle, count in zip(centre, TOP_CUTS)]
    return lower, cut_array(first, TOP_CUTS, TOP_CUT_PITCH)


def avss_stack(cell):
    """Rail to TopMetal1 on the site's strap: a pad on Metal1 to Metal4, a larger one on Metal5."""
    lower, upper = stack_cuts()
    pad = extent(lower, VIA, PAD_ENCLOSURE)
    for metal in (METAL1, METAL2, METAL3, METAL4):
        rect(cell, metal, *pad)
    top_pad = extent(upper, TOP_CUT, TOP_ENCLOSURE[0])
    rect(cell, METAL5, min(pad[0], top_pad[0]), min(pad[1], top_pad[1]), max(pad[2], top_pad[2]), max(pad[3], top_pad[3]))
    for via in (VIA1, VIA2, VIA3, VIA4):
        for x, y in lower:
            square(cell, via, x, y, VIA)
    for x, y in upper:
        square(cell, TOPVIA1, x, y, TOP_CUT)


def via_stack(cell, x, y, top):
    """Via1 up to the metal named by top (2, 3 or 4), with pads on the metals between."""
    for level, (via, metal) in enumerate([(VIA1, METAL2), (VIA2, METAL3), (VIA3, METAL4)], start=2):
        if level > top:
            break
        square(cell, via, x, y, VIA)
        if level < top:
            square(cell, metal, x, y, 0.5)


# ---------------------------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------------------------

def columns(length, fingers):
    """Centres of the source/drain columns of a device whose active starts at 0."""
    width = 2 * END + fingers * length + (fingers - 1) * MIDDLE
    inner = [END + (index + 1) * length + index * MIDDLE + MIDDLE / 2 for index in range(fingers - 1)]
    return [END - 0.19] + inner + [width - END + 0.19], width


def gates(length, fingers):
    return [END + index * (length + MIDDLE) for index in range(fingers)]


def transistor(name, width, length, fingers):
    """One device: active, poly fingers up to the gate bar, contacted Metal1 columns."""
    cell = gdstk.Cell(name)
    centres, extent = columns(length, fingers)
    rect(cell, ACTIV, 0, 0, extent, width)
    for x in gates(length, fingers):
        rect(cell, GATPOLY, x, -ENDCAP, x + length, width + BAR_GAP)
    count = int((width - 2 * 0.07 - CONTACT) / PITCH) + 1
    first = (width - (count - 1) * PITCH - CONTACT) / 2
    for x in centres:
        rect(cell, METAL1, x - COLUMN / 2, 0, x + COLUMN / 2, width)
        for index in range(count):
            y = first + index * PITCH
            rect(cell, CONT, x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    return cell


def gate_bar(cell, x0, length, fingers, y, strap_from, strap_to):
    """Poly bar over the fingers' tops, a contact above each finger, Metal1 strap."""
    left = x0 + gates(length, fingers)[0]
    right = x0 + gates(length, fingers)[-1] + length
    rect(cell, GATPOLY, left, y, right, y + BAR)
    for x in gates(length, fingers):
        square(cell, CONT, x0 + x + length / 2, y + BAR / 2, CONTACT)
    rect(cell, METAL1, strap_from, y + (BAR - STRAP) / 2, strap_to, y + (BAR + STRAP) / 2)


def horizontal(cell, layer, span, x0, x1):
    rect(cell, layer, x0, span[0], x1, span[1])


def vias_on(cell, xs, span, via=VIA1):
    for x in xs:
        square(cell, via, x, (span[0] + span[1]) / 2, VIA)


# ---------------------------------------------------------------------------------------------
# Sites
# ---------------------------------------------------------------------------------------------

UNIT = transistor("txdac_array_unit", UNIT_W, UNIT_L, UNIT_NG)
CASCODE = transistor("txdac_array_cascode", CASCODE_W, CASCODE_L, CASCODE_NG)
CASCODE_LSB1 = transistor("txdac_array_cascode_lsb1", CASCODE_W, CASCODE_L, LSB1_NG)
CASCODE_LSB2 = transistor("txdac_array_cascode_lsb2", CASCODE_W, CASCODE_L, LSB2_NG)

UNIT_COLUMNS, UNIT_EXTENT = columns(UNIT_L, UNIT_NG)
CASCODE_COLUMNS, CASCODE_EXTENT = columns(CASCODE_L, CASCODE_NG)
UNIT_XS = [UNIT_X0 + index * UNIT_STEP for index in range(4)]
UNIT_DRAINS = [x + UNIT_COLUMNS[1] for x in UNIT_XS]
VBN_BAR_Y = UNIT_Y + UNIT_W + BAR_GAP
VCAS_BAR_Y = CASCODE_Y + CASCODE_W + BAR_GAP
VBN_STRAP_Y = VBN_BAR_Y + BAR / 2
VCAS_STRAP_Y = VCAS_BAR_Y + BAR / 2


def site_common(name):
    """Rail, avss strap and the four unit sources that every site shares."""
    cell = gdstk.Cell(name)
    rect(cell, ACTIV, 0, RAIL_Y[0], SITE_X, RAIL_Y[1])
    rect(cell, PSD, 0, RAIL_Y[0] - 0.03, SITE_X, RAIL_Y[1] + 0.03)
    rect(cell, METAL1, 0, RAIL_Y[0], SITE_X, RAIL_Y[1])
    x = 0.1
    while x + CONTACT <= SITE_X - 0.1:
        rect(cell, CONT, x, 0.42, x + CONTACT, 0.58)
        x += PITCH
    rect(cell, METAL2, STRAP_X[0], 0, STRAP_X[1], SITE_Y)
    avss_stack(cell)
    for x in UNIT_XS:
        cell.add(gdstk.Reference(UNIT, (x, UNIT_Y)))
        # outer columns are the sources, down to the rail
        for column in (UNIT_COLUMNS[0], UNIT_COLUMNS[-1]):
            rect(cell, METAL1, x + column - COLUMN / 2, RAIL_Y[0], x + column + COLUMN / 2, UNIT_Y)
    return cell


def cascode_wiring(cell, x0, centres, drain_span, drain_from, drain_to):
    """Source and drain bars of one cascode in Metal2."""
    sources, drains = [x0 + x for x in centres[0::2]], [x0 + x for x in centres[1::2]]
    horizontal(cell, METAL2, CASCODE_S_Y, sources[0] - 0.2, sources[-1] + 0.2)
    vias_on(cell, sources, CASCODE_S_Y)
    horizontal(cell, METAL2, drain_span, drain_from, drain_to)
    vias_on(cell, drains, drain_span)


def unary_site(name="txdac_array_site", dummy=False):
    cell = site_common(name)
    cell.add(gdstk.Reference(CASCODE, (CASCODE_X0, CASCODE_Y)))
    riser = CASCODE_X0 + CASCODE_COLUMNS[4]

    # node s: unit drains to cascode sources
    horizontal(cell, METAL2, SOURCE_BAR_Y, UNIT_DRAINS[0] - 0.2, UNIT_DRAINS[-1] + 0.2)
    vias_on(cell, UNIT_DRAINS, SOURCE_BAR_Y)
    rect(cell, METAL2, riser - 0.2, SOURCE_BAR_Y[0], riser + 0.2, CASCODE_S_Y[1])
    # drain bar under the tracks of rows 0 to 7
    cascode_wiring(cell, CASCODE_X0, CASCODE_COLUMNS, CASCODE_D_Y,
                   STRAP_X[0] if dummy else track_offset(1) - 0.3, track_offset(SIZE) + 0.3)

    # gate bars
    strap_from = STRAP_X[0] if dummy else VBN_STACK_X - 0.25
    gate_bar_units(cell, UNIT_XS, strap_from, UNIT_XS[-1] + UNIT_EXTENT)
    gate_bar(cell, CASCODE_X0, CASCODE_L, CASCODE_NG, VCAS_BAR_Y,
             STRAP_X[0] if dummy else CASCODE_X0, CASCODE_X0 + CASCODE_EXTENT if dummy else VCAS_STACK_X + 0.25)
    if dummy:
        # every terminal on avss: unit drains to the rail, gate straps onto the avss strap
        for x in UNIT_DRAINS:
            rect(cell, METAL1, x - COLUMN / 2, RAIL_Y[0], x + COLUMN / 2, UNIT_Y)
        for y in (VBN_STRAP_Y, VCAS_STRAP_Y):
            square(cell, VIA1, sum(STRAP_X) / 2, y, VIA)
    else:
        via_stack(cell, VBN_STACK_X, VBN_STRAP_Y, 4)
        via_stack(cell, VCAS_STACK_X, VCAS_STRAP_Y, 4)
    return cell


def gate_bar_units(cell, xs, strap_from, strap_to):
    """One poly bar over the tops of the units at xs."""
    left = xs[0] + gates(UNIT_L, UNIT_NG)[0]
    right = xs[-1] + gates(UNIT_L, UNIT_NG)[-1] + UNIT_L
    rect(cell, GATPOLY, left, VBN_BAR_Y, right, VBN_BAR_Y + BAR)
    for x in xs:
        for gate in gates(UNIT_L, UNIT_NG):
            square(cell, CONT, x + gate + UNIT_L / 2, VBN_STRAP_Y, CONTACT)
    rect(cell, METAL1, strap_from, VBN_STRAP_Y - STRAP / 2, strap_to, VBN_STRAP_Y + STRAP / 2)


def binary_site():
    """1-LSB source on unit 0, 2-LSB source on units 1 and 2, unit 3 a dummy."""
    cell = site_common("txdac_array_site_binary")
    lsb1_columns, _ = columns(CASCODE_L, LSB1_NG)
    lsb2_columns, _ = columns(CASCODE_L, LSB2_NG)
    cell.add(gdstk.Reference(CASCODE_LSB1, (CASCODE_X0, CASCODE_Y)))
    cell.add(gdstk.Reference(CASCODE_LSB2, (LSB2_X0, CASCODE_Y)))

    # s0: unit 0 to the 1-LSB cascode
    riser0 = CASCODE_X0 + lsb1_columns[0]
    horizontal(cell, METAL2, SOURCE_BAR_Y, UNIT_DRAINS[0] - 0.2, riser0 + 0.2)
    vias_on(cell, UNIT_DRAINS[:1], SOURCE_BAR_Y)
    rect(cell, METAL2, riser0 - 0.2, SOURCE_BAR_Y[0], riser0 + 0.2, CASCODE_S_Y[1])
    # s1: units 1 and 2 to the 2-LSB cascode
    riser1 = LSB2_X0 + lsb2_columns[2]
    horizontal(cell, METAL2, SOURCE_BAR_Y, UNIT_DRAINS[1] - 0.2, UNIT_DRAINS[2] + 0.2)
    vias_on(cell, UNIT_DRAINS[1:3], SOURCE_BAR_Y)
    rect(cell, METAL2, riser1 - 0.2, SOURCE_BAR_Y[0], riser1 + 0.2, CASCODE_S_Y[1])

    # drains to the row's own track (dl0) and the last track (dl1)
    cascode_wiring(cell, CASCODE_X0, lsb1_columns, LSB1_D_Y, CASCODE_X0 + lsb1_columns[1] - 0.2,
                   track_offset(BINARY_SITE[0] + 1) + 0.3)
    cascode_wiring(cell, LSB2_X0, lsb2_columns, CASCODE_D_Y, LSB2_X0 + lsb2_columns[1] - 0.2,
                   track_offset(LAST_TRACK) + 0.3)

    # gates: units 0 to 2 on vbn, the dummy unit's own bar on avss
    gate_bar_units(cell, UNIT_XS[:3], VBN_STACK_X - 0.25, UNIT_XS[2] + UNIT_EXTENT)
    dummy = UNIT_XS[3]
    rect(cell, GATPOLY, dummy + gates(UNIT_L, UNIT_NG)[0], VBN_BAR_Y, dummy + gates(UNIT_L, UNIT_NG)[-1] + UNIT_L, VBN_BAR_Y + BAR)
    for gate in gates(UNIT_L, UNIT_NG):
        square(cell, CONT, dummy + gate + UNIT_L / 2, VBN_STRAP_Y, CONTACT)
    source = dummy + UNIT_COLUMNS[-1]
    rect(cell, METAL1, dummy + UNIT_COLUMNS[0], VBN_STRAP_Y - STRAP / 2, source + COLUMN / 2, VBN_STRAP_Y + STRAP / 2)
    rect(cell, METAL1, source - COLUMN / 2, UNIT_Y, source + COLUMN / 2, VBN_STRAP_Y + STRAP / 2)
    rect(cell, METAL1, UNIT_DRAINS[3] - COLUMN / 2, RAIL_Y[0], UNIT_DRAINS[3] + COLUMN / 2, UNIT_Y)

    vcas_from = CASCODE_X0 + gates(CASCODE_L, LSB1_NG)[0]
    vcas_to = LSB2_X0 + gates(CASCODE_L, LSB2_NG)[-1] + CASCODE_L
    rect(cell, GATPOLY, vcas_from, VCAS_BAR_Y, vcas_to, VCAS_BAR_Y + BAR)
    for x0, fingers in ((CASCODE_X0, LSB1_NG), (LSB2_X0, LSB2_NG)):
        for gate in gates(CASCODE_L, fingers):
            square(cell, CONT, x0 + gate + CASCODE_L / 2, VCAS_STRAP_Y, CONTACT)
    rect(cell, METAL1, CASCODE_X0, VCAS_STRAP_Y - STRAP / 2, VCAS_STACK_X + 0.25, VCAS_STRAP_Y + STRAP / 2)
    via_stack(cell, VBN_STACK_X, VBN_STRAP_Y, 4)
    via_stack(cell, VCAS_STACK_X, VCAS_STRAP_Y, 4)
    return cell


# ---------------------------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------------------------

def track_offset(track):
    return TRACK_X0 + track * TRACK_PITCH


def track_x(column, track):
    return (column + RING) * SITE_X + track_offset(track)


def layout():
    library = gdstk.Library("txdac_array", unit=1e-6, precision=1e-9)
    unary, dummy, binary = unary_site(), unary_site("txdac_array_site_dummy", dummy=True), binary_site()
    top = gdstk.Cell("txdac_array")
    width = WIDTH

    for row in range(-RING, SIZE + RING):
        for column in range(-RING, SIZE + RING):
            inside = 0 <= row < SIZE and 0 <= column < SIZE
            cell = binary if (row, column) == BINARY_SITE else unary if inside else dummy
            top.add(gdstk.Reference(cell, ((column + RING) * SITE_X, (row + RING) * SITE_Y)))

    # substrate tap ring, joined by the rails and the avss straps
    left, bottom, right, ring_top = RING_BOX
    top_edge = ring_top - RING_TAP
    for x0, y0, x1, y1 in ((left, bottom, right, RAIL_Y[0]), (left, top_edge, right, top_edge + RING_TAP),
                           (left, bottom, 0, top_edge + RING_TAP), (width, bottom, right, top_edge + RING_TAP)):
        rect(top, ACTIV, x0, y0, x1, y1)
        rect(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        rect(top, METAL1, x0, y0, x1, y1)
    ring_contacts(top, left, bottom, right, top_edge + RING_TAP)
    for column in range(SITES):
        x = column * SITE_X + sum(STRAP_X) / 2
        rect(top, METAL2, column * SITE_X + STRAP_X[0], bottom, column * SITE_X + STRAP_X[1], top_edge + RING_TAP)
        square(top, VIA1, x, (bottom + RAIL_Y[0]) / 2, VIA)
        square(top, VIA1, x, top_edge + RING_TAP / 2, VIA)

    # drain tracks: every one from the bottom of the first real row to the switch edge, each
    # between two others or an avss shield at the same pitch
    edge = top_edge + RING_TAP + 0.8
    start = RING * SITE_Y
    for column, track in avss_shields():
        x = track_x(column, track)
        rect(top, METAL3, x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, top_edge + RING_TAP)
        for y in ((bottom + RAIL_Y[0]) / 2, top_edge + RING_TAP / 2):
            via_stack(top, x, y, 3)
    slots = {site: slot for slot, site in enumerate(unary_sites())}
    for row in range(SIZE):
        for column in range(SIZE):
            y = (row + RING) * SITE_Y + sum(CASCODE_D_Y) / 2
            if (row, column) == BINARY_SITE:
                ends = [(row + 1, "dl0", (row + RING) * SITE_Y + sum(LSB1_D_Y) / 2), (LAST_TRACK, "dl1", y)]
            else:
                ends = [(row + 1, f"d{slots[(row, column)]}", y)]
            for track, port, via_y in ends:
                x = track_x(column, track)
                rect(top, METAL3, x - TRACK_WIDTH / 2, start, x + TRACK_WIDTH / 2, edge)
                square(top, VIA2, x, via_y, VIA)
                label(top, METAL3, port, x, edge - 0.3)

    # gate lines along the rows in Metal4, strapped to Metal3 spines on both sides
    spines = {"vbn": (-4.0, width + 3.8), "vcas": (-3.0, width + 2.8)}
    lowest, highest = RING * SITE_Y + VBN_STRAP_Y, (SIZE + RING - 1) * SITE_Y + VCAS_STRAP_Y
    for name, (west, east) in spines.items():
        rect(top, METAL3, west - LINE_WIDTH / 2, lowest - LINE_WIDTH / 2, west + LINE_WIDTH / 2, edge)
        rect(top, METAL3, east - LINE_WIDTH / 2, lowest - LINE_WIDTH / 2, east + LINE_WIDTH / 2, highest + LINE_WIDTH / 2)
        label(top, METAL3, name, west, edge - 0.3)
        for row in range(SIZE):
            y = (row + RING) * SITE_Y + (VBN_STRAP_Y if name == "vbn" else VCAS_STRAP_Y)
            rect(top, METAL4, spines["vbn"][0] - LINE_WIDTH / 2, y - LINE_WIDTH / 2, spines["vbn"][1] + LINE_WIDTH / 2, y + LINE_WIDTH / 2)
            square(top, VIA3, west, y, VIA)
            square(top, VIA3, east, y, VIA)

    # avss in the top metals: a strap over every site column, tied by the two bars
    for column in range(SITES):
        rect(top, TOPMETAL, column * SITE_X + TOP_STRAP_X[0], bottom, column * SITE_X + TOP_STRAP_X[1], ring_top)
    for bar in BARS:
        rect(top, TOPMETAL, *bar)
        label(top, TOPMETAL, "avss", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        for x, y in bar_cuts(bar):
            square(top, TOPVIA2, x, y, TOP2_CUT)
        rect(top, TOPMETAL2, *bar)
        label(top, TOPMETAL2, "avss", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    top.add(gdstk.Label("generated by txdac/arraylayout.py", (left, bottom - 1.0), layer=TEXT[0], texttype=TEXT[1]))

    library.add(top, *top.dependencies(True))
    return library


def avss_shields():
    """(column, track) of the Metal3 avss shields: the first track of every real column and of
    the right dummy column, and the last track of every real column but the binary one."""
    shields = [(column, 0) for column in range(SIZE + RING)]
    return shields + [(column, LAST_TRACK) for column in range(SIZE) if column != BINARY_SITE[1]]


def ring_contacts(cell, left, bottom, right, top):
    """One row of contacts along the middle of each side of the tap ring."""
    middle = RING_TAP / 2
    low, high = bottom + 0.6, top - middle
    x = left + 0.3
    while x + CONTACT <= right - 0.3:
        for y in (low, high):
            square(cell, CONT, x + CONTACT / 2, y, CONTACT)
        x += PITCH
    y = low + 2 * PITCH
    while y + CONTACT <= high - PITCH:
        for x in (left + middle, right - middle):
            square(cell, CONT, x, y, CONTACT)
        y += PITCH


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL))


def main():
    parser = argparse.ArgumentParser(description="Draws txdac_array with gdstk.")
    parser.add_argument("--out", default="build/gds/txdac_array.gds")
    arguments = parser.parse_args()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    layout().write_gds(arguments.out)


if __name__ == "__main__":
    main()
