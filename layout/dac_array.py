# dac_array layout

import os
import re

import pya

KIT_LIBRARY = "SG13_dev"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "layout", "dac_array.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
layer = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
pin_layer = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}
text_layer = {name: layout.layer(LAYERS[name][0], 25) for name in METALS}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def device(cell, name, x, y, **params):
    variant = layout.create_cell(name, KIT_LIBRARY, params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))


def label(cell, metal, text, x1, y1, x2, y2):
    cell.shapes(pin_layer[metal]).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(text_layer[metal]).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def via(cell, lower, x, y):
    cut = ["Via1", "Via2", "Via3", "Via4"][lower - 1]
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (METALS[lower - 1], METALS[lower]):
        box(cell, metal, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def contacts(cell, x1, y1, x2, y2):
    pitch = 0.36
    nx = max(1, int((x2 - x1 - 0.3) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 0.3) / pitch + 1e-6) + 1)
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + 0.16) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + 0.16) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, "Cont", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.16, y0 + j * pitch + 0.16)


def tap(cell, x1, y1, x2, y2, p_type):
    box(cell, "Activ", x1, y1, x2, y2)
    if p_type:
        box(cell, "pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(cell, x1, y1, x2, y2)
    box(cell, "Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def gate_contact(cell, x1, x2, y_end, down):
    """Poly pad and contact past the gate end at y_end; returns the pad centre."""
    xc = (x1 + x2) / 2
    if down:
        box(cell, "GatPoly", x1, y_end - 0.47, x2, y_end)
        yc = y_end - 0.29
    else:
        box(cell, "GatPoly", x1, y_end, x2, y_end + 0.47)
        yc = y_end + 0.29
    box(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    box(cell, "Metal1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    return xc, yc


# Switch row frame
# Every cell of a row carries the same rails, wells and Metal3 buses, so the cells abut.
ROW_HEIGHT = 16.5
BUS_Y = {"PHZ": 2.0, "PHC_H": 7.79, "PHS_H": 8.53, "SB": 10.9, "VMAX": 12.5, "PHSB_H": 14.47, "GC": 15.2}
RAIL_Y = {"VSS": 0.59, "VDD": 6.25}
PLATE_X = 2.45
PB_X = 1.025


def row_frame(cell, width):
    tap(cell, 0.3, 0.2, width - 0.3, 0.98, True)
    box(cell, "Metal1", 0, 0.25, width, 0.93)
    box(cell, "NWell", 0, 3.0, width, 7.1)
    tap(cell, 0.3, 5.9, width - 0.3, 6.6, False)
    box(cell, "Metal1", 0, 5.95, width, 6.55)
    for y in BUS_Y.values():
        box(cell, "Metal3", 0, y - 0.17, width, y + 0.17)
    box(cell, "NWell", 0, 11.1, width, 15.6)
    box(cell, "ThickGateOx", 0, 7.9, width, 16.0)


def plate_switch():
    width = 6.4
    cell = layout.create_cell("plate_switch")
    row_frame(cell, width)

    # plate inverter
    device(cell, "nmos", 1.0, 1.6, w="1u", l="0.13u", ng="1")
    device(cell, "pmos", 1.0, 3.4, w="2u", l="0.13u", ng="1")
    box(cell, "Metal1", 1.07, 0.9, 1.23, 1.6)
    box(cell, "Metal1", 1.07, 5.4, 1.23, 6.0)
    box(cell, "GatPoly", 1.34, 2.7, 1.47, 3.3)
    box(cell, "GatPoly", 0.9, 2.85, 1.47, 3.15)
    box(cell, "Cont", 0.98, 2.92, 1.14, 3.08)
    box(cell, "Metal1", 0.85, 2.88, 1.25, 3.12)
    box(cell, "Via1", 0.93, 2.905, 1.12, 3.095)
    box(cell, "Metal2", 0.88, 0.0, 1.17, 3.15)
    box(cell, "Metal1", 1.58, 1.6, 1.74, 5.4)
    box(cell, "Metal1", 1.58, 4.16, 4.755, 4.54)
    via(cell, 1, 4.565, 4.35)

    # sample and reference gates, NMOS
    device(cell, "nmosHV", 0.5, 9.0, w="1.4u", l="0.6u", ng="1")
    device(cell, "nmosHV", 3.2, 9.0, w="1.4u", l="0.6u", ng="1")
    x, y = gate_contact(cell, 0.84, 1.44, 8.82, True)
    stack(cell, 1, 3, x, y)
    x, y = gate_contact(cell, 3.54, 4.14, 8.82, True)
    via(cell, 1, x, y)
    box(cell, "Metal2", x - 0.15, 7.6, x + 0.15, y + 0.19)
    via(cell, 2, x, BUS_Y["PHC_H"])
    box(cell, "Metal1", 1.55, 9.5, 3.43, 9.8)
    via(cell, 1, PLATE_X, 9.65)
    box(cell, "Metal1", 4.25, 9.46, 4.755, 9.84)
    via(cell, 1, 4.565, 9.65)
    box(cell, "Metal1", 0.57, 9.0, 0.73, 14.0)
    box(cell, "Metal1", 0.5, 10.75, 0.8, 11.05)
    stack(cell, 1, 3, 0.65, BUS_Y["SB"])

    # sample and reference gates, PMOS
    device(cell, "pmosHV", 0.5, 11.8, w="2.2u", l="0.5u", ng="1")
    device(cell, "pmosHV", 3.2, 11.8, w="2.2u", l="0.5u", ng="1")
    box(cell, "Metal1", 1.45, 12.9, 3.43, 13.2)
    via(cell, 1, PLATE_X, 13.05)
    box(cell, "Metal1", 4.15, 12.86, 4.755, 13.24)
    via(cell, 1, 4.565, 13.05)
    box(cell, "Metal2", 4.42, 4.15, 4.71, 13.25)
    box(cell, "Metal2", PLATE_X - 0.15, 9.45, PLATE_X + 0.15, ROW_HEIGHT)
    x, y = gate_contact(cell, 0.84, 1.34, 14.18, False)
    stack(cell, 1, 3, x, y)
    x, y = gate_contact(cell, 3.54, 4.04, 14.18, False)
    via(cell, 1, x, y)
    box(cell, "Metal2", x - 0.15, y - 0.19, x + 0.15, 15.4)
    via(cell, 2, x, BUS_Y["GC"])

    # well tie of the plate-side PMOS
    tap(cell, 5.1, 11.9, 5.7, 13.7, False)
    stack(cell, 1, 3, 5.4, BUS_Y["VMAX"])
    return cell, width


def zero_switch():
    """Bridge-node zero switch, placed in the row between the sub-DAC and main-array switches."""
    width = 4.4
    cell = layout.create_cell("zero_switch")
    row_frame(cell, width)
    device(cell, "nmosHV", 1.0, 9.0, w="1.4u", l="0.6u", ng="1")
    x, y = gate_contact(cell, 1.34, 1.94, 8.82, True)
    via(cell, 1, x, y)
    box(cell, "Metal2", x - 0.15, BUS_Y["PHZ"] - 0.19, x + 0.15, y + 0.19)
    via(cell, 2, x, BUS_Y["PHZ"])
    box(cell, "Metal1", 0.8, 9.11, 1.23, 9.49)
    via(cell, 1, 0.8, 9.3)
    box(cell, "Metal2", 0.65, RAIL_Y["VSS"] - 0.19, 0.95, 9.49)
    via(cell, 1, 0.8, RAIL_Y["VSS"])
    box(cell, "Metal1", 2.05, 9.5, 3.34, 9.88)
    via(cell, 1, 3.15, 9.69)
    box(cell, "Metal2", 3.0, 9.5, 3.3, ROW_HEIGHT)
    return cell, width, 3.15


plate_cell, PLATE_WIDTH = plate_switch()
zero_cell, ZERO_WIDTH, ZERO_DRAIN_X = zero_switch()
top = layout.create_cell("dac_array")

# Capacitor sizes
# The coupling capacitor is drawn at the size that the schematic gives it.
schematic = open(os.path.join(ROOT, "spice", "dac_array.spice")).read()
cc_side = float(re.search(r"^XCC T B cap_cmim w=([\d.]+)u", schematic, re.M).group(1))
UNIT = 4.0
PITCH = 6.0


def capacitor(x_site, y_site, side=UNIT):
    origin = snap((PITCH - side) / 2)
    device(top, "cmim", x_site + origin, y_site + origin, w=f"{side:g}u", l=f"{side:g}u")


def plate(x_site, y_site):
    return x_site + 1.11, y_site + 1.11, x_site + 4.89, y_site + 4.89


def bottom_via(x_track, y_site):
    via(top, 4, x_track, y_site + 3.0)


def track_x(column, index):
    return column * PITCH + 1.0 + 0.8 * index


# Floorplan
# Site columns 0 to 5 hold the sub-DAC blocks, 6 to 13 the main core with its ring.
# DAC1 switches sit above and DAC2 switches below, each behind a routing channel.
CORE_COLUMN = 6
CHANNEL = 6.4
DAC1_ROW_Y = 48 + CHANNEL
DAC2_ROW_Y = -CHANNEL - ROW_HEIGHT
channel_y = {1: [48 + 0.8 + 0.8 * i for i in range(7)], 2: [-0.8 - 0.8 * i for i in range(7)]}

# Core assignment, DAC1 at (row from top, column); DAC2 mirrors it left to right
DAC1_CORE = {
    (2, 2): 5, (3, 3): 9,
    (4, 0): 10, (1, 5): 10,
    (2, 0): 8,
    (2, 1): 11, (3, 4): 11, (0, 2): 11, (5, 3): 11,
    (4, 2): 7, (1, 3): 7, (0, 1): 7, (5, 4): 7,
    (4, 1): 6, (1, 4): 6,
}
DUMMIES = {(0, 0), (5, 5), (3, 5)}
core = {}
for (r, c), bit in DAC1_CORE.items():
    core[(r, c)] = (1, bit)
    core[(r, 5 - c)] = (2, bit)
core_dummies = DUMMIES | {(r, 5 - c) for r, c in DUMMIES}

# channel slot of each bit
SLOT = {11: 0, 10: 1, 9: 2, 8: 3, 7: 4, 6: 5, 5: 6, 4: 0, 3: 1, 2: 2, 1: 3, 0: 4}
channel_span = {}


def reach(dac, bit, x):
    low, high = channel_span.get((dac, bit), (x, x))
    channel_span[(dac, bit)] = (min(low, x), max(high, x))


def drop(dac, bit, x_track, y_site):
    """Take a unit's bottom plate down its track to the bit's channel line."""
    bottom_via(x_track, y_site)
    y_line = channel_y[dac][SLOT[bit]]
    if dac == 1:
        box(top, "Metal4", x_track - 0.15, y_site + 3.0, x_track + 0.15, y_line + 0.19)
    else:
        box(top, "Metal4", x_track - 0.15, y_line - 0.19, x_track + 0.15, y_site + 3.0)
    via(top, 3, x_track, y_line)
    reach(dac, bit, x_track)


# Main core and its ring of dummies
for r in range(6):
    for c in range(6):
        column, y_site = CORE_COLUMN + 1 + c, (6 - r) * PITCH
        capacitor(column * PITCH, y_site)
        if (r, c) in core_dummies:
            continue
        dac, bit = core[(r, c)]
        x_track = track_x(column, r)
        drop(dac, bit, x_track, y_site)

for k in range(8):
    for m in range(8):
        if k in (0, 7) or m in (0, 7):
            capacitor((CORE_COLUMN + k) * PITCH, m * PITCH)
ring_left, ring_right = CORE_COLUMN * PITCH, (CORE_COLUMN + 8) * PITCH
for y_site in (0, 7 * PITCH):
    box(top, "Metal5", ring_left + 0.4, y_site + 0.4, ring_right - 0.4, y_site + 5.6)
    box(top, "TopMetal1", ring_left + 1.11, y_site + 1.11, ring_right - 1.11, y_site + 4.89)
for x_site in (ring_left, ring_right - PITCH):
    box(top, "Metal5", x_site + 0.4, 0.4, x_site + 5.6, 48 - 0.4)
    box(top, "TopMetal1", x_site + 1.11, 1.11, x_site + 4.89, 48 - 1.11)

# tie each core dummy to the ring beside it
for r, c in core_dummies:
    y_site = (6 - r) * PITCH
    if c == 0:
        x1, x2 = ring_left, ring_left + 2 * PITCH
    else:
        x1, x2 = ring_right - 2 * PITCH, ring_right
    box(top, "Metal5", x1 + 0.4, y_site + 0.4, x2 - 0.4, y_site + 5.6)
    box(top, "TopMetal1", x1 + 1.11, y_site + 1.11, x2 - 1.11, y_site + 4.89)

# tie the ring's plates together, one via on each side
for x, y in [(ring_left + 3.0, 24.0), (ring_right - 3.0, 24.0), (ring_left + 24.0, 3.0), (ring_left + 24.0, 45.0)]:
    box(top, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

# top-plate strips, one for each half row
T_VIA_X = {"left": (ring_left + 14.6, ring_left + 18.6), "right": (ring_left + 33.4, ring_left + 29.4)}
t_lines = {}
for r in range(6):
    y_site = (6 - r) * PITCH
    for half, columns in (("left", range(0, 3)), ("right", range(3, 6))):
        active = [c for c in columns if (r, c) not in core_dummies]
        dac = core[(r, active[0])][0]
        x1 = (CORE_COLUMN + 1 + min(active)) * PITCH + 1.11
        x2 = (CORE_COLUMN + 1 + max(active)) * PITCH + 4.89
        box(top, "TopMetal1", x1, y_site + 1.11, x2, y_site + 4.89)
        outer, inner = T_VIA_X[half]
        x_via = (inner if dac == 1 else outer) if half == "left" else (outer if dac == 1 else inner)
        box(top, "TopVia2", x_via - 0.45, y_site + 2.55, x_via + 0.45, y_site + 3.45)
        t_lines.setdefault((dac, x_via), []).append(y_site + 3.0)

# Sub-DAC blocks
SUB_ROWS = [[4, 3, 4, 3, 4, "cc"], [2, 4, 1, 0, 2, "tab"], [4, 3, 4, 3, 4, 4]]
sub_sites = {}
for dac, rows in ((1, [7, 6, 5]), (2, [0, 1, 2])):
    for row, m in zip(SUB_ROWS, rows):
        for column, what in enumerate(row):
            sub_sites[(dac, column, m)] = what

for (dac, column, m), what in sub_sites.items():
    x_site, y_site = column * PITCH, m * PITCH
    if what == "cc":
        capacitor(x_site, y_site, cc_side)
        continue
    if what == "tab":
        continue
    capacitor(x_site, y_site)
    index = 7 - m if dac == 1 else m
    x_track = track_x(column, index)
    drop(dac, what, x_track, y_site)

# bridge sheet on the sub-DAC top plates, joined to the coupling capacitor's bottom plate
for (dac, column, m), what in sub_sites.items():
    if what == "cc":
        continue
    box(top, "TopMetal1", *plate(column * PITCH, m * PITCH))
    for dx, dy in ((1, 0), (0, 1)):
        other = sub_sites.get((dac, column + dx, m + dy))
        if other is None or other == "cc":
            continue
        x1, y1, x2, y2 = plate(column * PITCH, m * PITCH)
        box(top, "TopMetal1", x1, y1, x2 + dx * PITCH, y2 + dy * PITCH)
    if what == "tab":
        x_site, y_site = column * PITCH, m * PITCH
        y_cc = y_site + (PITCH if dac == 1 else -PITCH)
        box(top, "Metal5", x_site + 0.4, min(y_site, y_cc) + 0.4, x_site + 5.6, max(y_site, y_cc) + 5.6)
        for dx in (2.4, 3.6):
            for dy in (2.4, 3.6):
                box(top, "TopVia1", x_site + dx - 0.21, y_site + dy - 0.21, x_site + dx + 0.21, y_site + dy + 0.21)

# Switch rows
cells = {}
for dac, y_row, mirror in ((1, DAC1_ROW_Y + ROW_HEIGHT, True), (2, DAC2_ROW_Y, False)):
    transform = (lambda x, y=y_row: pya.DTrans(pya.DTrans.M0, x, y)) if mirror else (lambda x, y=y_row: pya.DTrans(x, y))
    x = 0.0
    for bit in [4, 3, 2, 1, 0, "zero", 11, 10, 9, 8, 7, 6, 5]:
        if bit == "zero":
            top.insert(pya.DCellInstArray(zero_cell.cell_index(), transform(x)))
            cells[(dac, "zero")] = x
            x += ZERO_WIDTH
            continue
        top.insert(pya.DCellInstArray(plate_cell.cell_index(), transform(x)))
        cells[(dac, bit)] = x
        x += PLATE_WIDTH
    cells[(dac, "end")] = x


def row_y(dac, local_y):
    return DAC1_ROW_Y + ROW_HEIGHT - local_y if dac == 1 else DAC2_ROW_Y + local_y


# plate drives and channel lines
for dac in (1, 2):
    edge = row_y(dac, ROW_HEIGHT)
    for bit in range(12):
        x = cells[(dac, bit)] + PLATE_X
        y_line = channel_y[dac][SLOT[bit]]
        box(top, "Metal2", x - 0.15, min(edge, y_line - 0.19), x + 0.15, max(edge, y_line + 0.19))
        via(top, 2, x, y_line)
        reach(dac, bit, x)
        x_pb = cells[(dac, bit)] + PB_X
        y_pb = row_y(dac, 0)
        label(top, "Metal2", f"P{dac}B_{bit}", x_pb - 0.145, min(y_pb, row_y(dac, 0.4)), x_pb + 0.145, max(y_pb, row_y(dac, 0.4)))
for (dac, bit), (x1, x2) in channel_span.items():
    y_line = channel_y[dac][SLOT[bit]]
    box(top, "Metal3", x1 - 0.19, y_line - 0.15, x2 + 0.19, y_line + 0.15)

# bridge nodes down to their zero switches
for dac in (1, 2):
    x = cells[(dac, "zero")] + ZERO_DRAIN_X
    y_tab = 6 * PITCH + 1.5 if dac == 1 else PITCH + 4.5
    edge = row_y(dac, ROW_HEIGHT)
    box(top, "Metal2", x - 0.15, min(edge, y_tab) - 0.19, x + 0.15, max(edge, y_tab) + 0.19)
    stack(top, 2, 5, x, y_tab)

# Well decoupling over the main-array switches
# Each row carries one MIM from VMAX to VSS, drawn at the size that the schematic gives it. Its
# bottom plate is on VSS to screen the switches from the top plate, and the MIM starts 2 um past
# the zero switch, where the bridge node comes down. The MIM also starts 1.2 um into the row, so
# that its bottom plate takes in the via pads on the VSS rail.
decoupling = re.findall(r"^XCV\d VMAX VSS cap_cmim w=([\d.]+)u l=([\d.]+)u", schematic, re.M)
assert len(decoupling) == 2, "expected one decoupling capacitor for each switch row"
for dac, (width, length) in zip((1, 2), decoupling):
    width, length = float(width), float(length)
    x1 = cells[(dac, 11)] + 2.0
    x2 = x1 + width
    y1, y2 = sorted((row_y(dac, 1.2), row_y(dac, 1.2 + length)))
    device(top, "cmim", x1, y1, w=f"{width:g}u", l=f"{length:g}u")

    # drop the bottom plate onto the VSS rail in every switch cell below it
    for bit in range(5, 12):
        x = cells[(dac, bit)] + 3.2
        if x1 - 0.4 < x < x2 + 0.4:
            stack(top, 1, 5, x, row_y(dac, RAIL_Y["VSS"]))

    # take the top plate past the bottom plate's east end and down to the VMAX bus
    x_tie, y_tie = x2 + 1.8, row_y(dac, BUS_Y["VMAX"])
    box(top, "TopMetal1", x2 - 2.0, y_tie - 1.0, x_tie + 1.0, y_tie + 1.0)
    box(top, "TopVia1", x_tie - 0.21, y_tie - 0.21, x_tie + 0.21, y_tie + 0.21)
    box(top, "Metal5", x_tie - 0.4, y_tie - 0.4, x_tie + 0.4, y_tie + 0.4)
    stack(top, 3, 5, x_tie, y_tie)

# East column
# Each net runs down its own Metal4 column, and each device terminal reaches it on a Metal2 stub.
NETS = ["VSS", "VDD", "VMAX", "VDD2X", "PHZ", "VIN", "SB", "PHS_H", "PHC_H", "GC", "GS", "PHC",
        "PHSER_H", "PHSERB_H", "T1", "T2"]
COLUMN_X = {net: 90.0 + 0.8 * i for i, net in enumerate(NETS)}
column_span = {}


def column_reach(net, y):
    low, high = column_span.get(net, (y, y))
    column_span[net] = (min(low, y), max(high, y))


def run_to_column(net, x, y):
    box(top, "Metal2", x, y - 0.15, COLUMN_X[net] + 0.19, y + 0.15)
    stack(top, 2, 4, COLUMN_X[net], y)
    column_reach(net, y)


def stub(net, x, y):
    """Metal2 from a via on Metal1 at (x, y) to the net's column."""
    via(top, 1, x, y)
    run_to_column(net, x, y)


EAST_X = 86.0
cursor = 53.4


def fet(kind, w, l, ng, nets):
    """Place a device under the cursor; nets are (outer strips, inner strip, gate)."""
    global cursor
    height = float(w.rstrip("u")) / ng
    y = cursor - height
    device(top, kind, EAST_X, y, w=w, l=l, ng=str(ng))
    gate = 0.6 if kind == "nmosHV" else 0.5
    finger = 0.98 if kind == "nmosHV" else 0.88
    strips = [EAST_X + 0.15 + i * finger for i in range(ng + 1)]
    outer, inner, gate_net = nets
    y_a, y_b = cursor - 0.3, cursor - 0.9
    for i, x in enumerate(strips):
        if i % 2 == 0:
            via(top, 1, x, y_a)
        else:
            via(top, 1, x, y_b)
    run_to_column(outer, strips[0], y_a)
    run_to_column(inner, strips[1], y_b)
    x_gate, y_gate = gate_contact(top, EAST_X + 0.34, EAST_X + 0.34 + gate + (ng - 1) * finger, y - 0.18, True)
    stub(gate_net, x_gate, y_gate)
    cursor = y - 1.4


def substrate_tie():
    global cursor
    tap(top, EAST_X, cursor - 0.8, EAST_X + 2.4, cursor, True)
    stub("VSS", EAST_X + 1.2, cursor - 0.4)
    cursor -= 1.6


def well(net, devices):
    """An n-well around the devices that follow, with its tie at the bottom."""
    global cursor
    top_edge = cursor
    cursor -= 0.8
    for kind, w, l, ng, nets in devices:
        fet(kind, w, l, ng, nets)
    tap(top, EAST_X, cursor - 0.6, EAST_X + 2.0, cursor, False)
    stub(net, EAST_X + 1.0, cursor - 0.3)
    box(top, "NWell", EAST_X - 0.8, cursor - 1.4, EAST_X + 3.0, top_edge)
    cursor -= 1.4 + 1.8


substrate_tie()
fet("nmosHV", "5.4u", "0.6u", 2, ("VIN", "SB", "PHS_H"))
fet("nmosHV", "1.4u", "0.6u", 1, ("VSS", "SB", "PHC"))
fet("nmosHV", "1.4u", "0.6u", 1, ("VSS", "GS", "PHS_H"))
fet("nmosHV", "1.4u", "0.6u", 1, ("VSS", "GC", "PHC_H"))
cursor -= 0.6
well("VIN", [("pmosHV", "9u", "0.5u", 2, ("VIN", "SB", "GS")),
             ("pmosHV", "1.1u", "0.5u", 1, ("VIN", "GS", "PHS_H")),
             ("pmosHV", "1.1u", "0.5u", 1, ("VIN", "GC", "PHC_H"))])
well("VMAX", [("pmosHV", "1.1u", "0.5u", 1, ("VDD2X", "VMAX", "VIN")),
              ("pmosHV", "1.1u", "0.5u", 1, ("VIN", "VMAX", "VDD2X"))])
cursor += 0.6
substrate_tie()
fet("nmosHV", "2.7u", "0.6u", 1, ("T1", "T2", "PHSER_H"))
fet("nmosHV", "1.4u", "0.6u", 1, ("VSS", "T1", "PHZ"))
fet("nmosHV", "1.4u", "0.6u", 1, ("VSS", "T2", "PHZ"))
substrate_tie()
cursor -= 0.6
well("VDD2X", [("pmosHV", "2.2u", "0.5u", 1, ("T1", "T2", "PHSERB_H"))])
print(f"dac_array: east column ends at y = {cursor:.2f}")
box(top, "ThickGateOx", EAST_X - 1.1, cursor + 1.0, EAST_X + 3.3, 54.0)

# row buses and rails into the columns
ROW_TIES = {1: {"PHZ": "PHZ", "PHC_H": "PHC_H", "PHS_H": "PHS_H", "SB": "SB", "VMAX": "VMAX", "GC": "GC"},
            2: {"PHZ": "PHZ", "PHC_H": "VDD2X", "PHS_H": "VSS", "SB": "VSS", "VMAX": "VMAX",
                "PHSB_H": "VDD2X", "GC": "VSS"}}
for dac in (1, 2):
    x_end = cells[(dac, "end")]
    for bus, net in ROW_TIES[dac].items():
        y = row_y(dac, BUS_Y[bus])
        box(top, "Metal3", x_end, y - 0.17, COLUMN_X[net] + 0.19, y + 0.17)
        via(top, 3, COLUMN_X[net], y)
        column_reach(net, y)
    for rail, y_local in RAIL_Y.items():
        y = row_y(dac, y_local)
        box(top, "Metal1", x_end, y - 0.3, COLUMN_X[rail] + 0.19, y + 0.3)
        stack(top, 1, 4, COLUMN_X[rail], y)
        column_reach(rail, y)

# dummy ring to ground
y_tie = 24.0
via(top, 4, ring_right - 3.0, y_tie)
box(top, "Metal4", ring_right - 3.0, y_tie - 0.2, COLUMN_X["VSS"] + 0.19, y_tie + 0.2)
column_reach("VSS", y_tie)

# Top-plate routing on TopMetal2
# T1 and T2 drop onto alternate half rows, meet above and below the core, and reach the coupling
# capacitors and the series switch without crossing each other.
for (dac, x_via), ys in t_lines.items():
    y_end = 45.0 if dac == 1 else 3.0
    box(top, "TopMetal2", x_via - 1.0, min(ys + [y_end]) - 1.1, x_via + 1.0, max(ys + [y_end]) + 1.1)
cc_x = 5 * PITCH + 3.0
t1_lines = [x for dac, x in t_lines if dac == 1]
t2_lines = [x for dac, x in t_lines if dac == 2]
box(top, "TopMetal2", cc_x - 1.1, 45.0 - 1.1, max(t1_lines) + 1.0, 45.0 + 1.1)
box(top, "TopMetal2", cc_x - 1.1, 3.0 - 1.1, COLUMN_X["T2"] + 1.1, 3.0 + 1.1)
for y in (3.0, 45.0):
    box(top, "TopVia2", cc_x - 0.45, y - 0.45, cc_x + 0.45, y + 0.45)
t1_exit = min(t_lines[(1, max(t1_lines))])
box(top, "TopMetal2", max(t1_lines) - 1.0, t1_exit - 1.1, COLUMN_X["T1"] + 1.1, t1_exit + 1.1)
for net, y in (("T1", t1_exit), ("T2", 3.0)):
    x = COLUMN_X[net]
    box(top, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(top, "TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    box(top, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(top, "Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    via(top, 4, x, y)
    column_reach(net, y)

# Metal4 columns and port labels
PORT_COLUMNS = ["VSS", "VDD", "VDD2X", "PHZ", "VIN", "PHC", "PHSER_H", "PHSERB_H"]
for net, (low, high) in column_span.items():
    x = COLUMN_X[net]
    box(top, "Metal4", x - 0.15, low - 0.19, x + 0.15, high + 0.19)
    if net in PORT_COLUMNS:
        label(top, "Metal4", net, x - 0.15, high - 0.19, x + 0.15, high + 0.19)
for bus in ("PHS_H", "PHSB_H", "PHC_H"):
    y = row_y(1, BUS_Y[bus])
    label(top, "Metal3", bus, 0.0, y - 0.17, 0.4, y + 0.17)
label(top, "TopMetal2", "T1", cc_x - 1.1, 43.9, cc_x + 1.1, 46.1)
label(top, "TopMetal2", "T2", cc_x - 1.1, 1.9, cc_x + 1.1, 4.1)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"dac_array: wrote {OUTPUT}, {bbox.width():.1f} x {bbox.height():.1f} um")
