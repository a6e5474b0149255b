# LNA core layout

import math
import os
import sys
from pathlib import Path

# Unit counts, cap_cmim sides and rppd (w, l), as in design/cb_stage.sp and design/ef_stage.sp (um)
Q1_UNITS = 8
QR1_UNITS = 4
Q2_UNITS = 2
QR2_UNITS = 1
C_DC = 12.0
C_F1 = 25.82
C_B1 = 32.76
C_REF1 = 10.0
C_IN = 18.0
C_OUT = 48.0
C_E2 = 9.0
C_F2 = 25.82
C_REF2 = 20.0
C_VDD = 36.0
R_E1 = (4.0, 1.367)
R_ER1 = (1.0, 12.618)
R_B1 = (1.0, 7.468)
R_BR1 = (1.0, 38.421)
R_S = (7.6, 0.5)
R_O = (18.0, 0.5)
R_E2 = (40.0, 0.5)
R_B2 = (0.5, 19.189)
R_ER2 = (2.0, 3.8)
R_BR2 = (0.5, 266.35)

# Bends of the long bias resistors
R_BR1_BENDS = 1
R_B2_BENDS = 1
R_BR2_BENDS = 5

# Floorplan (um)
PITCH = 7.6
GAP = 2.0
# Widest stripe of R_S and R_E2, which are drawn as parallel stripes
STRIPE = 4.0
WIDE_STRIPE = 10.0

OUTPUT = Path("build/layout/lna_core.gds")
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut layer above each metal: size, space, margin to the metal's edge
CUTS = {"Metal1": ("Via1", 0.19, 0.29, 0.06), "Metal2": ("Via2", 0.19, 0.29, 0.06), "Metal3": ("Via3", 0.19, 0.29, 0.06),
        "Metal4": ("Via4", 0.19, 0.29, 0.06), "Metal5": ("TopVia1", 0.42, 0.42, 0.43),
        "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5)}
GRID = 0.005

# Unit npn13G2 pins, relative to the cell origin
COLLECTOR_HALF = 0.925
BASE_HALF = 0.975
EMITTER = (-0.925, -0.785, 0.925, 0.77)

# Bus rows above and below each transistor row
COLLECTOR_BUS = (4.2, 5.4)
REFERENCE_COLLECTOR_BUS = (6.4, 7.6)
BASE_BUS = (-5.8, -4.2)
REFERENCE_BASE_BUS = (-7.8, -6.6)
TIE_TOP = (9.2, 10.8)
TIE_BOTTOM = (-10.8, -9.2)
RESISTOR_TOP = -11.7
RING_LEFT = (1.0, 3.0)
RING_WIDTH = 2.0
CB_X0 = RING_LEFT[1] + 2.8 + max(C_DC, C_F1) + 1.2 + 7.0
GROUND_BAR = 8.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def require(condition, message):
    if not condition:
        raise SystemExit(f"error: {message}; move the floorplan numbers")


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(index[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(layer, size, space, margin, x1, y1, x2, y2):
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1
    rows = int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1
    if columns < 1 or rows < 1 or x2 - x1 < size + 2 * margin or y2 - y1 < size + 2 * margin:
        raise SystemExit(f"error: no room for {layer} in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    """Metal from low to high on one box, with the vias between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cuts(*CUTS[metal], x1, y1, x2, y2)


def tie(x1, y1, x2, y2):
    """Substrate tie strip, 0.78 um of p+ active under a Metal1 rail."""
    if x2 - x1 > y2 - y1:
        middle = (y1 + y2) / 2
        active = (x1 + 0.3, middle - 0.39, x2 - 0.3, middle + 0.39)
    else:
        middle = (x1 + x2) / 2
        active = (middle - 0.39, y1 + 0.3, middle + 0.39, y2 - 0.3)
    box("Activ", *active)
    box("pSD", active[0] - 0.03, active[1] - 0.03, active[2] + 0.03, active[3] + 0.03)
    cuts("Cont", 0.16, 0.2, 0.14, *active)
    box("Metal1", x1, y1, x2, y2)


def label(layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))


# Load the kit's npn13G2 cell
library = pya.Layout()
library.read(str(PRIMITIVES))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in parameters.items()})
    if cell is None:
        raise SystemExit(f"error: the kit's PCell {name} did not load")
    return cell


def place(cell, x, y, rotation=0):
    """Place a cell; return its Metal1 pin boxes in um, sorted left to right, then bottom to top."""
    transform = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    pins = layout.layer(8, 2)
    found = [transform * shape.dbox for shape in cell.shapes(pins).each()]
    return sorted(((b.left, b.bottom, b.right, b.top) for b in found), key=lambda b: (round(b[0], 2), b[1]))


def resistor(size, bends=0):
    width, length = size
    if bends:
        # The PCell's l is one stripe, so split the schematic's length over the stripes and turns.
        length = (length - bends * (2 * width + 0.18)) / (bends + 1)
    return pcell("rppd", w=width, l=snap(length), b=bends, ps="0.18u")


def capacitor(side, x, y):
    """cap_cmim with its Metal5 plate's lower left corner at x, y: return (plate, top plate)."""
    x, y = snap(x), snap(y)
    place(pcell("cmim", w=side, l=side), x + 0.6, y + 0.6)
    return (x, y, x + side + 1.2, y + side + 1.2), (x + 1.0, y + 1.0, x + side + 0.2, y + side + 0.2)


def interleaved(units, references):
    """Unit kinds along a row, with the reference units spread evenly among the others."""
    total = units + references
    spots = {round((k + 0.5) * total / references - 0.5) for k in range(references)}
    return ["R" if i in spots else "Q" for i in range(total)]


def transistor_row(x0, kinds):
    """One row of unit npn13G2 in one orientation with its emitter and collector stubs."""
    xs = [x0 + i * PITCH for i in range(len(kinds))]
    for x, kind in zip(xs, kinds):
        top.insert(pya.DCellInstArray(npn.cell_index(), pya.DCplxTrans(1.0, 0, False, x, 0)))
        emitter = (x + EMITTER[0], EMITTER[1], x + EMITTER[2], EMITTER[3])
        stack("Metal2", "Metal3", *emitter)
        if kind == "Q":
            box("Metal1", x - COLLECTOR_HALF, 1.01, x + COLLECTOR_HALF, COLLECTOR_BUS[1])
            cuts(*CUTS["Metal1"], x - COLLECTOR_HALF, COLLECTOR_BUS[0], x + COLLECTOR_HALF, COLLECTOR_BUS[1])
            box("Metal1", x - BASE_HALF, BASE_BUS[0], x + BASE_HALF, -1.02)
            cuts(*CUTS["Metal1"], x - BASE_HALF, BASE_BUS[0], x + BASE_HALF, BASE_BUS[1])
            cuts(*CUTS["Metal3"], *emitter)
        else:
            box("Metal1", x - COLLECTOR_HALF, 1.01, x + COLLECTOR_HALF, REFERENCE_COLLECTOR_BUS[1])
            box("Metal1", x - BASE_HALF, REFERENCE_BASE_BUS[0], x + BASE_HALF, -1.02)
    main = [x for x, kind in zip(xs, kinds) if kind == "Q"]
    references = [x for x, kind in zip(xs, kinds) if kind == "R"]
    return xs, main, references


def row_buses(xs, collector_end, base_start, base_end, emitter_start, emitter_end, reference_start, reference_end,
              reference_base_start, reference_base_end):
    box("Metal2", xs[0] - 1.0, COLLECTOR_BUS[0], collector_end, COLLECTOR_BUS[1])
    box("Metal2", base_start, BASE_BUS[0], base_end, BASE_BUS[1])
    box("Metal4", emitter_start, EMITTER[1], emitter_end, EMITTER[3])
    box("Metal1", reference_start, REFERENCE_COLLECTOR_BUS[0], reference_end, REFERENCE_COLLECTOR_BUS[1])
    box("Metal1", reference_base_start, REFERENCE_BASE_BUS[0], reference_base_end, REFERENCE_BASE_BUS[1])


def reference_emitter(x, resistor_cell, length):
    """Reference unit's degeneration resistor under it, ground end up, fed by Metal3 from the emitter."""
    width = resistor_cell_width(resistor_cell)
    y0 = RESISTOR_TOP - 0.43 - length
    pins = place(resistor_cell, x - width / 2, y0)
    upper, lower = max(pins, key=lambda b: b[1]), min(pins, key=lambda b: b[1])
    box("Metal1", upper[0], upper[1], upper[2], TIE_BOTTOM[0])
    bottom = lower[1] - 1.3
    stack("Metal1", "Metal3", lower[0], bottom, lower[2], lower[3])
    box("Metal3", x - 0.5, bottom, x + 0.5, EMITTER[3])
    return lower, bottom


def resistor_cell_width(cell):
    polyres = cell.dbbox_per_layer(layout.layer(128, 0))
    return polyres.width()


# Input stage row, with Q1 interleaved with Qr1
cb_kinds = interleaved(Q1_UNITS, QR1_UNITS)
cb_xs, cb_main, cb_refs = transistor_row(CB_X0, cb_kinds)
cb_end = cb_xs[-1]
cb_centre = (cb_xs[0] + cb_end) / 2

# Place R_B1 and R_BR1 right of the row
rb1_x = cb_end + 6.6
rbr1_x = rb1_x + 4.0
row_buses(cb_xs, collector_end=cb_end + 7.6, base_start=cb_xs[0] - 1.0, base_end=rb1_x + 1.5,
          emitter_start=CB_X0 - 6.5, emitter_end=cb_end + 1.0, reference_start=cb_refs[0] - 1.0,
          reference_end=rbr1_x + 2.2, reference_base_start=cb_refs[0] - 1.0, reference_base_end=rbr1_x + 0.98)

# Draw C_DC left of the row, its bottom plate on emit1
plate, upper = capacitor(C_DC, CB_X0 - 7.0 - (C_DC + 1.2), -(C_DC + 1.2) / 2)
box("Metal5", plate[2], -1.2, CB_X0 - 4.0, 1.2)
cuts(*CUTS["Metal4"], CB_X0 - 6.5, EMITTER[1], CB_X0 - 4.0, EMITTER[3])
label("TopMetal1", "rfin", (upper[0] + upper[2]) / 2, 0)
label("Metal4", "emit1", CB_X0 - 5.0, 0)
dc_plate = plate

# Draw C_F1 under C_DC, fed from R_E1's foot
f1_plate, f1_upper = capacitor(C_F1, dc_plate[2] - (C_F1 + 1.2), dc_plate[1] - 4.2 - (C_F1 + 1.2))

# Place the degeneration resistors alike, ground end up
re1 = resistor(R_E1)
pins = place(re1, cb_xs[0] - R_E1[0] / 2, RESISTOR_TOP - 0.43 - R_E1[1])
upper_pin, foot = max(pins, key=lambda b: b[1]), min(pins, key=lambda b: b[1])
box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], TIE_BOTTOM[0])
foot_stack = (foot[0] + 0.2, foot[1] - 3.3, foot[2] - 0.2, foot[1] - 1.1)
box("Metal1", foot[0], foot_stack[1], foot[2], foot[3])
stack("Metal1", "TopMetal1", *foot_stack)
require(foot_stack[0] > dc_plate[2] + 2.0, "R_E1's foot runs into C_DC")
box("TopMetal1", foot_stack[0], f1_upper[3] - 3.0, foot_stack[2], foot_stack[3])
box("TopMetal1", f1_upper[2] - 4.0, f1_upper[3] - 3.0, foot_stack[2], f1_upper[3])
label("Metal1", "efoot", (foot[0] + foot[2]) / 2, foot_stack[1] + 0.3)

rer1 = resistor(R_ER1)
for x in cb_refs:
    reference_emitter(x, rer1, R_ER1[1])

# Draw C_B1 under the row's middle, between the reference resistors
b1_plate, b1_upper = capacitor(C_B1, cb_centre - (C_B1 + 1.2) / 2, TIE_BOTTOM[0] - 2.2 - (C_B1 + 1.2))
base_stack = (cb_centre - 1.5, BASE_BUS[0] - 0.2, cb_centre + 1.5, BASE_BUS[1] + 0.2)
stack("Metal2", "TopMetal1", *base_stack)
box("TopMetal1", base_stack[0], b1_upper[3] - 1.0, base_stack[2], base_stack[3])

# Tie C_F1's bottom plate to the left ring
box("Metal5", RING_LEFT[0], f1_plate[1] + 2.0, f1_plate[0], f1_plate[3] - 2.0)
stack("Metal1", "Metal5", RING_LEFT[0], f1_plate[1] + 2.0, RING_LEFT[1], f1_plate[3] - 2.0)

# Bias feed R_B1 from iref_cb to the base bus
rb1 = resistor(R_B1)
pins = place(rb1, rb1_x, BASE_BUS[1] + 1.6)
lower, upper_pin = min(pins, key=lambda b: b[1]), max(pins, key=lambda b: b[1])
box("Metal1", lower[0], BASE_BUS[0], lower[2], lower[3])
cuts(*CUTS["Metal1"], lower[0], BASE_BUS[0], lower[2], BASE_BUS[1])
box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], REFERENCE_COLLECTOR_BUS[1])

# Fold R_BR1 downward from the reference base bus
rbr1 = resistor(R_BR1, R_BR1_BENDS)
pins = place(rbr1, rbr1_x + resistor_cell_width(rbr1), -9.4, 180)
left, right = pins[0], pins[-1]
box("Metal1", left[0], left[1], left[2], REFERENCE_BASE_BUS[1])
box("Metal1", right[0], right[1] - 1.4, right[2], right[3])
cuts(*CUTS["Metal1"], right[0], right[1] - 1.4, right[2], right[1] - 0.5)
box("Metal2", right[0], right[1] - 1.4, right[2], REFERENCE_COLLECTOR_BUS[1])
cuts(*CUTS["Metal1"], right[0], REFERENCE_COLLECTOR_BUS[0], right[2], REFERENCE_COLLECTOR_BUS[1])
label("Metal1", "iref_cb", cb_refs[0] + 3.0, sum(REFERENCE_COLLECTOR_BUS) / 2)

# Draw C_REF1 above the reference collector bus
ref1_x = cb_refs[0] + 4.8
ref1_plate, ref1_upper = capacitor(C_REF1, ref1_x, TIE_TOP[1] + 2.2)
iref_stack = (ref1_x + 4.0, REFERENCE_COLLECTOR_BUS[0] - 0.4, ref1_x + 7.0, REFERENCE_COLLECTOR_BUS[1] + 0.4)
stack("Metal1", "TopMetal1", *iref_stack)
box("TopMetal1", iref_stack[0], iref_stack[1], iref_stack[2], ref1_upper[1] + 1.0)
box("Metal5", ref1_plate[0], TIE_TOP[0], ref1_plate[0] + 2.8, ref1_plate[1])
stack("Metal1", "Metal5", ref1_plate[0], TIE_TOP[0], ref1_plate[0] + 2.8, TIE_TOP[1])

# Draw C_IN above the gap between the stages, its top plate on the tank bus
in_x = cb_end + 4.6
in_plate, in_upper = capacitor(C_IN, in_x - 1.0, TIE_TOP[1] + 2.2)
require(ref1_plate[2] + GAP <= in_plate[0], "C_REF1 runs into C_IN")
tank_stack = (in_x, COLLECTOR_BUS[0] - 0.3, in_x + 3.0, COLLECTOR_BUS[1] + 0.5)
stack("Metal2", "TopMetal1", *tank_stack)
box("TopMetal1", tank_stack[0], tank_stack[1], tank_stack[2], in_upper[1] + 1.0)
label("Metal2", "tank", cb_xs[0] + PITCH / 2, sum(COLLECTOR_BUS) / 2)

# Place R_BR2 beside R_BR1, folded the same way
rbr2 = resistor(R_BR2, R_BR2_BENDS)
rbr2_x = rbr1_x + resistor_cell_width(rbr1) + 0.82
pins = place(rbr2, rbr2_x + resistor_cell_width(rbr2), -9.4, 180)
rbr2_iref, rbr2_base = pins[0], pins[-1]

# Stand R_S's stripes on the follower's base bus
rs_parts = math.ceil(R_S[0] / STRIPE - 1e-9)
rs = resistor((R_S[0] / rs_parts, R_S[1]))
rs_x = rbr2_x + resistor_cell_width(rbr2) + 2.46
rs_pitch = resistor_cell_width(rs) + 1.0
for k in range(rs_parts):
    pins = place(rs, rs_x + k * rs_pitch, BASE_BUS[1] + 0.8)
    lower, upper_pin = min(pins, key=lambda b: b[1]), max(pins, key=lambda b: b[1])
    box("Metal1", lower[0], BASE_BUS[0], lower[2], lower[3])
    cuts(*CUTS["Metal1"], lower[0], BASE_BUS[0], lower[2], BASE_BUS[1])
rs_end = rs_x + (rs_parts - 1) * rs_pitch + resistor_cell_width(rs)

# Join their upper ends and rise on Metal5 to C_IN's bottom plate
rs_bar = (rs_x, upper_pin[1], rs_end, upper_pin[3] + 1.2)
box("Metal1", *rs_bar)
riser = (rs_x, rs_bar[1], rs_x + 1.4, rs_bar[3])
require(in_plate[0] + 1.0 <= riser[0] and riser[2] <= in_plate[2] - 1.0, "R_S's riser misses C_IN")
stack("Metal1", "Metal5", *riser)
box("Metal5", riser[0], riser[1], riser[2], in_plate[1] + 1.0)

# Follower row, with Q2 interleaved with Qr2
rb2_x = rs_end + 2.0
ef_x0 = rb2_x + 14.5
ef_kinds = interleaved(Q2_UNITS, QR2_UNITS)
ef_xs, ef_main, ef_refs = transistor_row(ef_x0, ef_kinds)
ef_end = ef_xs[-1]
ef_centre = (ef_xs[0] + ef_end) / 2

# Find room for R_E2's stripes under the row, clear of the references
e2_parts = math.ceil(R_E2[0] / WIDE_STRIPE - 1e-9)
re2 = resistor((R_E2[0] / e2_parts, R_E2[1]))
stripe = resistor_cell_width(re2)
keep_out = [(x - R_ER2[0] / 2 - 1.2, x + R_ER2[0] / 2 + 1.2) for x in ef_refs]
slots, x = [], rbr2_x + 8.0
while x + stripe <= ef_end + 3.0 + 2 * WIDE_STRIPE:
    blocked = [end for start, end in keep_out if x < end and start < x + stripe]
    if blocked:
        x = max(blocked)
        continue
    slots.append(x)
    x += stripe + 1.0
require(len(slots) >= e2_parts, "no room for R_E2 under the follower row")
slots = sorted(sorted(slots, key=lambda x: abs(x + stripe / 2 - ef_centre))[:e2_parts])
right_end = max(ef_end + 3.5, slots[-1] + stripe + 0.5)

# Place R_B2 between R_S and the row
ro_x = right_end + 3.6
row_buses(ef_xs, collector_end=ef_end + 1.6, base_start=rs_x - 0.5, base_end=ef_end + 1.0,
          emitter_start=ef_xs[0] - 1.0, emitter_end=ro_x - 1.5, reference_start=rb2_x - 1.0,
          reference_end=ef_refs[-1] + 1.0, reference_base_start=rbr2_base[0], reference_base_end=ef_refs[-1] + 1.0)
label("Metal1", "iref_ef", ef_refs[0] - 3.0, sum(REFERENCE_COLLECTOR_BUS) / 2)
label("Metal2", "vdd", ef_xs[0] + PITCH / 2, sum(COLLECTOR_BUS) / 2)

rb2 = resistor(R_B2, R_B2_BENDS)
pins = place(rb2, rb2_x, -2.0)
to_base, to_iref = pins[0], pins[-1]
box("Metal1", to_base[0], BASE_BUS[0], to_base[2], to_base[3])
cuts(*CUTS["Metal1"], to_base[0], BASE_BUS[0], to_base[2], BASE_BUS[1])
box("Metal1", to_iref[0], to_iref[1] - 0.85, to_iref[2], to_iref[3])
cuts(*CUTS["Metal1"], to_iref[0], to_iref[1] - 0.85, to_iref[2], to_iref[1] - 0.35)
box("Metal2", to_iref[0], to_iref[1] - 0.85, to_iref[2], REFERENCE_COLLECTOR_BUS[1])
cuts(*CUTS["Metal1"], to_iref[0], REFERENCE_COLLECTOR_BUS[0], to_iref[2], REFERENCE_COLLECTOR_BUS[1])

# Join R_BR2 to the follower's reference base and iref_ef
box("Metal1", rbr2_base[0], rbr2_base[1], rbr2_base[2], REFERENCE_BASE_BUS[1])
stack("Metal1", "Metal3", rbr2_iref[0], rbr2_iref[1] - 1.4, rbr2_iref[2], rbr2_iref[3])
box("Metal3", rbr2_iref[0], rbr2_iref[1] - 1.4, rbr2_iref[2], REFERENCE_COLLECTOR_BUS[1])
box("Metal3", rbr2_iref[0], REFERENCE_COLLECTOR_BUS[0], rb2_x + 2.5, REFERENCE_COLLECTOR_BUS[1])
stack("Metal1", "Metal3", rb2_x + 1.6, REFERENCE_COLLECTOR_BUS[0], rb2_x + 2.5, REFERENCE_COLLECTOR_BUS[1])

# Draw C_REF2 and C_VDD above the follower row
ref2_plate, ref2_upper = capacitor(C_REF2, in_plate[2] + GAP, TIE_TOP[1] + 5.2)
iref2_stack = (ref2_plate[0] + 2.0, REFERENCE_COLLECTOR_BUS[0] - 0.4, ref2_plate[0] + 5.0, REFERENCE_COLLECTOR_BUS[1] + 0.4)
stack("Metal1", "TopMetal1", *iref2_stack)
box("TopMetal1", iref2_stack[0], iref2_stack[1], iref2_stack[2], ref2_upper[1] + 1.0)
box("Metal5", ref2_plate[2] - 5.0, TIE_TOP[0], ref2_plate[2], ref2_plate[1])
stack("Metal1", "Metal5", ref2_plate[2] - 5.0, TIE_TOP[0], ref2_plate[2], TIE_TOP[1])

# Hold C_VDD over the row's end, where its ground strap lands
vdd_x = max(ref2_plate[2] + GAP, ef_end + 4.5 - (C_VDD + 1.2))
vdd_plate, vdd_upper = capacitor(C_VDD, vdd_x, TIE_TOP[1] + 5.2)
gap_x = ef_xs[-2] + PITCH / 2
vdd_stack = (gap_x - 1.5, COLLECTOR_BUS[0] - 0.3, gap_x + 1.5, COLLECTOR_BUS[1] + 0.5)
require(vdd_upper[0] + 1.0 <= vdd_stack[0] and vdd_stack[2] <= vdd_upper[2] - 1.0, "the vdd stack misses C_VDD")
require(iref2_stack[2] + 2.0 <= vdd_stack[0], "the iref_ef stack runs into the vdd stack")
stack("Metal2", "TopMetal1", *vdd_stack)
box("TopMetal1", vdd_stack[0], vdd_stack[1], vdd_stack[2], vdd_upper[1] + 1.0)
vdd_ground = (ef_end + 0.5, TIE_TOP[0], ef_end + 3.5, TIE_TOP[1])
box("Metal5", vdd_ground[0], vdd_ground[1], vdd_ground[2], vdd_plate[1])
stack("Metal1", "Metal5", *vdd_ground)

# Place R_O on its side at the row's end, then C_OUT
ro = resistor(R_O)
pins = place(ro, ro_x, -R_O[0] / 2, 90)
ro_in, ro_out = pins[0], pins[-1]
box("Metal1", ro_in[0] - 1.6, ro_in[1], ro_in[2], ro_in[3])
stack("Metal1", "Metal4", ro_in[0] - 1.6, ro_in[1], ro_in[0] - 0.2, ro_in[3])
box("Metal1", ro_out[0], ro_out[1], ro_out[2] + 2.3, ro_out[3])
emit_stack = (ro_out[0] + 0.2, ro_out[1], ro_out[2] + 2.3, ro_out[3])
stack("Metal1", "TopMetal1", *emit_stack)
# Keep C_OUT's plate clear of C_VDD's where they overlap in height
out_x = emit_stack[2] + 1.4
if (C_OUT + 1.2) / 2 > vdd_plate[1]:
    out_x = max(out_x, vdd_plate[2] + GAP)
out_plate, out_upper = capacitor(C_OUT, out_x, -(C_OUT + 1.2) / 2)
box("TopMetal1", emit_stack[0], emit_stack[1], out_upper[0] + 1.0, emit_stack[3])
label("TopMetal1", "emit", (emit_stack[0] + emit_stack[2]) / 2, 0)
label("Metal5", "rfout", out_plate[2] - 1.0, 0)

# Hang C_E2 under C_OUT, its top plate reached by the emit strap and its bottom plate dropped to the ring
e2_plate, e2_upper = capacitor(C_E2, out_x, out_plate[1] - GAP - (C_E2 + 1.2))
if e2_upper[1] < emit_stack[1]:
    box("TopMetal1", emit_stack[0], e2_upper[1], emit_stack[2], emit_stack[1])
    box("TopMetal1", emit_stack[0], e2_upper[1], e2_upper[0] + 1.0, e2_upper[3])

# Land rfin and rfout on TopMetal2 for the bumps
stack("TopMetal1", "TopMetal2", upper[0] + 1.0, upper[1] + 1.0, upper[2] - 1.0, upper[3] - 1.0)
box("Metal5", out_plate[2], -6.0, out_plate[2] + 8.0, 6.0)
stack("Metal5", "TopMetal2", out_plate[2] + 2.0, -6.0, out_plate[2] + 8.0, 6.0)

# Draw R_ER2 under every Qr2 unit
rer2 = resistor(R_ER2)
for x in ef_refs:
    ref_pin, ref_bottom = reference_emitter(x, rer2, R_ER2[1])

# Place R_E2's stripes ground end up, their feet stacked to TopMetal1
feet = []
for x in slots:
    pins = place(re2, x, RESISTOR_TOP - 0.43 - R_E2[1])
    upper_pin, foot = max(pins, key=lambda b: b[1]), min(pins, key=lambda b: b[1])
    box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], TIE_BOTTOM[0])
    feet_top = min(ref_bottom, foot[1]) - 0.6
    foot_stack = (foot[0], feet_top - 2.0, foot[2], feet_top)
    box("Metal1", foot[0], foot_stack[1], foot[2], foot[3])
    stack("Metal1", "TopMetal1", *foot_stack)
    feet.append(foot_stack)
label("Metal1", "efoot2", (feet[0][0] + feet[0][2]) / 2, (feet[0][1] + feet[0][3]) / 2)

# Draw C_F2 under the feet, its top plate on a bar joining them
box("TopMetal1", feet[0][0], feet[0][1], feet[-1][2], feet[0][3])
f2_centre = (feet[0][0] + feet[-1][2]) / 2
f2_plate, f2_upper = capacitor(C_F2, f2_centre - (C_F2 + 1.2) / 2, feet[0][1] - 1.4 - (C_F2 + 1.2))
box("TopMetal1", f2_centre - 3.0, f2_upper[3] - 1.0, f2_centre + 3.0, feet[0][3])

# Put the ground ring below the lowest device
floor = snap(top.dbbox().bottom - 2.0)
RING_BOTTOM = (floor - RING_WIDTH, floor)

# Tie C_B1's and C_F2's bottom plates to the ring
box("Metal5", b1_plate[0] + 1.0, RING_BOTTOM[0], b1_plate[2] - 1.0, b1_plate[1])
box("Metal5", f2_plate[0] + 1.0, RING_BOTTOM[0], f2_plate[2] - 1.0, f2_plate[1])
box("Metal5", e2_plate[0] + 1.0, RING_BOTTOM[0], e2_plate[2] - 1.0, e2_plate[1])

# Lay substrate ties and the ground ring
tie(RING_LEFT[0], RING_BOTTOM[0], RING_LEFT[1], TIE_TOP[1])
for y1, y2 in (TIE_TOP, TIE_BOTTOM, RING_BOTTOM):
    box("Metal1", RING_LEFT[0], y1, RING_LEFT[1] + 1.0, y2)
tie(RING_LEFT[1] + 0.5, TIE_TOP[0], right_end, TIE_TOP[1])
tie(RING_LEFT[1] + 0.5, TIE_BOTTOM[0], cb_end + 3.6, TIE_BOTTOM[1])
tie(rbr2_x + 5.0, TIE_BOTTOM[0], right_end, TIE_BOTTOM[1])
tie(RING_LEFT[1] + 0.5, RING_BOTTOM[0], out_plate[2], RING_BOTTOM[1])
for x in (cb_xs[0] + 4.0, cb_refs[-1] + 3.0, cb_end + 1.6):
    box("Metal1", x, RING_BOTTOM[0], x + 2.0, TIE_BOTTOM[1])
box("Metal1", rbr2_x + 5.0, RING_BOTTOM[0], rbr2_x + 7.0, TIE_BOTTOM[1])
label("Metal1", "vss", sum(RING_LEFT) / 2, 0)

# Run a TopMetal2 ground bar along the bottom ring for the ground bump
stack("Metal1", "TopMetal2", RING_LEFT[0], RING_BOTTOM[0], out_plate[2], RING_BOTTOM[1])
box("TopMetal2", RING_LEFT[0], RING_BOTTOM[1] - GROUND_BAR, out_plate[2], RING_BOTTOM[1])

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"lna_core: {len(cb_kinds) + len(ef_kinds)} npn13G2 units, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, "
      f"written to {OUTPUT}")
