# LNA core layout

import math
from functools import partial
from pathlib import Path

import draw
from draw import (BASE_HALF, CELL_HALF, COLLECTOR_HALF, CUTS, EMITTER, box, capacitor, cuts, fail, label, place,
                  require, resistor, resistor_cell_height, resistor_cell_width, snap, stack, stripes, tie, via_column)

SCHEMATICS = [("cb_stage", Path("design/cb_stage.sp")), ("ef_stage", Path("design/ef_stage.sp"))]

# Devices that the floorplan draws, by instance name with any _N suffix taken off
DRAWN = {
    "cb_stage": {"xc_dc": "cap_cmim", "xq1": "npn13G2", "xr_e1": "rppd", "xc_f1": "cap_cmim", "xr_b1": "rppd",
                 "xc_b1": "cap_cmim", "xqr1": "npn13G2", "xr_er1": "rppd", "xr_br1": "rppd", "xc_ref": "cap_cmim"},
    "ef_stage": {"xc_in": "cap_cmim", "xr_s": "rppd", "xq2": "npn13G2", "xr_o": "rppd", "xr_e2": "rppd",
                 "xc_f2": "cap_cmim", "xc_out": "cap_cmim", "xc_e2": "cap_cmim", "xr_b2": "rppd", "xqr2": "npn13G2", "xr_er2": "rppd",
                 "xr_br2": "rppd", "xc_ref": "cap_cmim", "xc_vdd": "cap_cmim"},
}
SCHEMATIC = draw.schematic_sizes(SCHEMATICS, DRAWN)


def units(subcircuit, name):
    _, count, (nx,) = SCHEMATIC[(subcircuit, name)]
    if nx != 1:
        fail(f"{name} has Nx={nx:g}; the floorplan draws the kit's Nx=1 cell, so repeat the instance instead")
    return count


def rppd(subcircuit, name, count=1):
    _, found, (width, length, bends) = SCHEMATIC[(subcircuit, name)]
    if found != count:
        fail(f"{subcircuit} has {found} {name}, the floorplan draws {count}")
    if bends:
        fail(f"{name} has b={bends:g}; give the schematic's straight length, the floorplan folds it")
    return width, length


def cmim(subcircuit, name):
    _, count, (width, length) = SCHEMATIC[(subcircuit, name)]
    if count != 1:
        fail(f"{subcircuit} has {count} {name}, the floorplan draws one")
    return width, length


# Sizes from the schematics (um)
Q1_UNITS = units("cb_stage", "xq1")
QR1_UNITS = units("cb_stage", "xqr1")
Q2_UNITS = units("ef_stage", "xq2")
QR2_UNITS = units("ef_stage", "xqr2")
C_DC = cmim("cb_stage", "xc_dc")
C_F1 = cmim("cb_stage", "xc_f1")
C_B1 = cmim("cb_stage", "xc_b1")
C_REF1 = cmim("cb_stage", "xc_ref")
C_IN = cmim("ef_stage", "xc_in")
C_OUT = cmim("ef_stage", "xc_out")
C_F2 = cmim("ef_stage", "xc_f2")
C_REF2 = cmim("ef_stage", "xc_ref")
C_VDD = cmim("ef_stage", "xc_vdd")
C_E2 = cmim("ef_stage", "xc_e2")
R_E1 = rppd("cb_stage", "xr_e1")
R_ER1 = rppd("cb_stage", "xr_er1", QR1_UNITS)
R_B1 = rppd("cb_stage", "xr_b1")
R_BR1 = rppd("cb_stage", "xr_br1")
R_S = rppd("ef_stage", "xr_s")
R_O = rppd("ef_stage", "xr_o")
R_E2 = rppd("ef_stage", "xr_e2")
R_B2 = rppd("ef_stage", "xr_b2")
R_ER2 = rppd("ef_stage", "xr_er2", QR2_UNITS)
R_BR2 = rppd("ef_stage", "xr_br2")
if QR1_UNITS % 2:
    fail(f"Qr1 has {QR1_UNITS} units; the floorplan splits them evenly over both ends of Q1")

# Floorplan (um)
PITCH = 4.9
GAP = 2.0
# Widest stripe of a wide low-value rppd, which is drawn as parallel stripes
STRIPE = 4.0
WIDE_STRIPE = 10.0
# Longest straight run of a folded bias resistor
FOLD = 20.0

OUTPUT = Path("build/layout/lna_core.gds")

# Input row: tank vias and strap above, emit1 strap on the emitters, buses below
# The tank vias sit 1.7 um up, so that the strap's lower edge clears the emitter pads and no emit1
# metal lies under the strap.
TANK_VIA = 1.7
TANK_STRAP = (TANK_VIA - 0.82, TANK_VIA + 0.82)
EMIT1_STRAP = (-0.3, 0.3)
REFERENCE_COLLECTOR = (1.01, 1.6)
BASE_BUS = (-5.8, -4.2)
REFERENCE_BASE_BUS = (-7.8, -6.6)
IREF_BUS = (-8.9, -8.3)
TIE_BOTTOM = (-10.8, -9.2)
RESISTOR_TOP = -11.7
RING_LEFT = (1.0, 3.0)
RING_WIDTH = 2.0
GROUND_BAR = 8.0


layout, top = draw.start("lna_core")
npn_unit = draw.npn_unit
folds = partial(draw.folds, longest=FOLD)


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


# Input stage row: Qr1 split over both ends of Q1, one orientation
# Move Qr1 off Q1's ends, by the same step on both sides, where R_E1 and R_B1 need more room
# beside C_B1 under the row than Q1's length leaves.
half = QR1_UNITS // 2
re1_span = R_E1[1] + 0.86
rb1 = resistor(R_B1)
room = max(re1_span + 1.0, resistor_cell_width(rb1) + 1.2) + (C_B1[0] + 1.2) / 2 + R_ER1[0] / 2 + 0.5
step = max(PITCH, math.ceil((room - (Q1_UNITS - 1) * PITCH / 2) * 100) / 100)
cb_kinds = ["R"] * half + ["Q"] * Q1_UNITS + ["R"] * half
CB_X0 = RING_LEFT[1] + 2.8 + max(C_DC[0], C_F1[0]) + 1.2 + 7.0
cb_xs = [CB_X0 + i * PITCH + (step - PITCH) * ((i >= half) + (i >= half + Q1_UNITS)) for i in range(len(cb_kinds))]
cb_main = [x for x, kind in zip(cb_xs, cb_kinds) if kind == "Q"]
left_refs, right_refs = cb_xs[:half], cb_xs[-half:]
cb_end = cb_xs[-1]
cb_centre = (cb_main[0] + cb_main[-1]) / 2
for x in cb_xs:
    npn_unit(x, 0)

# Take every Q1 collector up to the tank strap on one via of each level, clear of the emitters
for x in cb_main:
    box("Metal1", x - 0.15, 1.01, x + 0.15, TANK_VIA + 0.25)
    via_column("Metal1", "TopMetal1", x, TANK_VIA)
    box("Metal1", x - BASE_HALF, BASE_BUS[0], x + BASE_HALF, -1.02)
    cuts(*CUTS["Metal1"], x - BASE_HALF, BASE_BUS[0], x + BASE_HALF, BASE_BUS[1])

# Join each Qr1 pair's collectors and drop them to the iref_cb bus between the units
drops = []
for group in (left_refs, right_refs):
    box("Metal1", group[0] - COLLECTOR_HALF, REFERENCE_COLLECTOR[0], group[-1] + COLLECTOR_HALF, REFERENCE_COLLECTOR[1])
    middle = (group[0] + group[-1]) / 2 if len(group) > 1 else group[0] + CELL_HALF
    drops.append(middle)
    stack("Metal1", "Metal3", middle - 0.5, REFERENCE_COLLECTOR[0], middle + 0.5, REFERENCE_COLLECTOR[1])
    box("Metal3", middle - 0.5, IREF_BUS[0], middle + 0.5, REFERENCE_COLLECTOR[1])
    cuts(*CUTS["Metal3"], middle - 0.5, IREF_BUS[0], middle + 0.5, IREF_BUS[1])
    for x in group:
        box("Metal1", x - BASE_HALF, REFERENCE_BASE_BUS[0], x + BASE_HALF, -1.02)
label("Metal1", "iref_cb", left_refs[0], sum(REFERENCE_COLLECTOR) / 2)

# Join Q1's emitters on Metal2, and pass over the left Qr1 units on Metal4 to C_DC
emit1_step = cb_main[0] - CELL_HALF
box("Metal2", emit1_step - 0.4, EMIT1_STRAP[0], cb_main[-1], EMIT1_STRAP[1])
stack("Metal2", "Metal4", emit1_step - 0.4, EMIT1_STRAP[0], emit1_step + 0.4, EMIT1_STRAP[1])
box("Metal4", CB_X0 - 6.5, EMIT1_STRAP[0], emit1_step + 0.4, EMIT1_STRAP[1])

# Draw the tank strap over Q1's collectors, and the base buses
box("TopMetal1", cb_main[0] - 0.82, TANK_STRAP[0], cb_main[-1] + 0.82, TANK_STRAP[1])
box("Metal2", cb_main[0] - 1.0, BASE_BUS[0], cb_main[-1] + 1.0, BASE_BUS[1])
box("Metal1", cb_xs[0] - 1.0, REFERENCE_BASE_BUS[0], cb_end + 1.0, REFERENCE_BASE_BUS[1])
label("TopMetal1", "tank", cb_centre, sum(TANK_STRAP) / 2)

# Drop each Qr1 emitter to its own R_Er1
rer1 = resistor(R_ER1)
for x in left_refs + right_refs:
    box("Metal2", x + EMITTER[0], EMITTER[1], x + EMITTER[2], EMITTER[3])
    box("Metal3", x - 0.5, EMITTER[1], x + 0.5, EMITTER[3])
    cuts(*CUTS["Metal2"], x - 0.5, EMITTER[1], x + 0.5, EMITTER[3])
    reference_emitter(x, rer1, R_ER1[1])

# Draw C_DC left of the row, its bottom plate on emit1
dc_plate, dc_upper = capacitor(C_DC, CB_X0 - 7.0 - (C_DC[0] + 1.2), -(C_DC[1] + 1.2) / 2)
box("Metal5", dc_plate[2], -1.2, CB_X0 - 4.0, 1.2)
cuts(*CUTS["Metal4"], CB_X0 - 6.5, EMIT1_STRAP[0], CB_X0 - 4.0, EMIT1_STRAP[1])
label("TopMetal1", "rfin", (dc_upper[0] + dc_upper[2]) / 2, (dc_upper[1] + dc_upper[3]) / 2)
label("Metal4", "emit1", CB_X0 - 5.0, sum(EMIT1_STRAP) / 2)
require(left_refs[0] - CELL_HALF > CB_X0 - 4.0, "C_DC's strap runs into the row")

# Draw C_B1 under the middle of Q1, on a short drop from the base bus
b1_plate, b1_upper = capacitor(C_B1, cb_centre - (C_B1[0] + 1.2) / 2, TIE_BOTTOM[0] - 2.2 - (C_B1[1] + 1.2))
left_gap = (left_refs[-1] + R_ER1[0] / 2 + 0.5, b1_plate[0])
right_gap = (b1_plate[2], right_refs[0] - R_ER1[0] / 2 - 0.5)
base_stack = (cb_centre - 1.5, BASE_BUS[0] - 0.2, cb_centre + 1.5, BASE_BUS[1] + 0.2)
stack("Metal2", "TopMetal1", *base_stack)
box("TopMetal1", base_stack[0], b1_upper[3] - 1.0, base_stack[2], base_stack[3])

# Turn R_E1 on its side between the left Qr1 resistors and C_B1, ground end to the tie
re1 = resistor(R_E1)
re1_x = (left_gap[0] + left_gap[1] - re1_span) / 2
require(left_gap[1] - left_gap[0] >= re1_span + 1.0, "R_E1 does not fit between the left Qr1 resistors and C_B1")
pins = place(re1, re1_x + R_E1[1] + 0.43, RESISTOR_TOP - 0.6 - R_E1[0], 90)
foot, ground_pin = pins[0], pins[-1]
box("Metal1", ground_pin[0], ground_pin[1], ground_pin[2], TIE_BOTTOM[0])
efoot_y = foot[1] - 1.2
box("Metal1", foot[0] - 0.4, efoot_y, foot[2], foot[3])
cuts(*CUTS["Metal1"], foot[0] - 0.4, efoot_y, foot[2], efoot_y + 0.6)
label("Metal1", "efoot", (foot[0] + foot[2]) / 2, (foot[1] + foot[3]) / 2)

# Carry efoot on Metal2 under the left Qr1 resistors to C_F1's top plate
f1_plate, f1_upper = capacitor(C_F1, dc_plate[2] - (C_F1[0] + 1.2), dc_plate[1] - 4.2 - (C_F1[1] + 1.2))
require(efoot_y - 1.0 > f1_upper[1] + 1.0 and efoot_y + 1.6 < f1_upper[3], "R_E1's foot misses C_F1")
f1_stack = (f1_plate[2] + 0.6, efoot_y - 0.6, f1_plate[2] + 2.3, efoot_y + 1.2)
require(f1_stack[2] < left_refs[0] - R_ER1[0] / 2 - 0.6, "C_F1's feed runs into the left Qr1 resistors")
box("Metal2", f1_stack[0], efoot_y, foot[2], efoot_y + 0.6)
stack("Metal2", "TopMetal1", *f1_stack)
box("TopMetal1", f1_upper[2] - 3.0, f1_stack[1], f1_stack[2], f1_stack[3])

# Tie C_F1's bottom plate to the left ring
box("Metal5", RING_LEFT[0], f1_plate[1] + 2.0, f1_plate[0], f1_plate[3] - 2.0)
stack("Metal1", "Metal5", RING_LEFT[0], f1_plate[1] + 2.0, RING_LEFT[1], f1_plate[3] - 2.0)

# Hang R_B1 between C_B1 and the right Qr1 resistors, base end up on the base bus
rb1_x = (right_gap[0] + right_gap[1] - resistor_cell_width(rb1)) / 2
require(right_gap[1] - right_gap[0] >= resistor_cell_width(rb1) + 1.2, "R_B1 does not fit between C_B1 and R_Er1")
pins = place(rb1, rb1_x, BASE_BUS[0] - 0.3 - R_B1[1])
lower, upper_pin = min(pins, key=lambda b: b[1]), max(pins, key=lambda b: b[1])
box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], BASE_BUS[1])
box("Metal2", cb_main[-1], BASE_BUS[0], upper_pin[2], BASE_BUS[1])
cuts(*CUTS["Metal1"], upper_pin[0], BASE_BUS[0], upper_pin[2], BASE_BUS[1])
rb1_iref = ((lower[0] + lower[2]) / 2, lower[1] + 0.2)
via_column("Metal1", "Metal4", *rb1_iref)
box("Metal4", rb1_iref[0] - 0.25, rb1_iref[1], rb1_iref[0] + 0.25, IREF_BUS[1])
tie_gap = (rb1_x - 0.8, rb1_x + resistor_cell_width(rb1) + 0.8)

# Fold R_BR1 down beyond the row's right end, from the reference base to iref_cb
rbr1 = resistor(R_BR1, folds(R_BR1[1], ends_apart=False))
rbr1_x = cb_end + CELL_HALF + 0.6
rbr1_right = rbr1_x + resistor_cell_width(rbr1)
pins = place(rbr1, rbr1_right, TIE_BOTTOM[1] - 0.6, 180)
to_base, to_iref = pins[0], pins[-1]
box("Metal1", to_base[0], to_base[1], to_base[2], REFERENCE_BASE_BUS[1])
box("Metal1", cb_end, REFERENCE_BASE_BUS[0], to_base[2], REFERENCE_BASE_BUS[1])
box("Metal1", to_iref[0], to_iref[1], to_iref[2], IREF_BUS[1])
stack("Metal1", "Metal4", to_iref[0], IREF_BUS[0], to_iref[2], IREF_BUS[1])

# Run the iref_cb bus on Metal4 from the left pair to R_BR1, and hang C_REF1 under the left pair
box("Metal4", drops[0] - 0.5, IREF_BUS[0], to_iref[2], IREF_BUS[1])
ref1_top = RESISTOR_TOP - 0.43 - R_ER1[1] - 3.0
ref1_plate, ref1_upper = capacitor(C_REF1, drops[0] - (C_REF1[0] + 1.2) / 2, ref1_top - (C_REF1[1] + 1.2))
require(ref1_plate[0] > f1_plate[2] + GAP, "C_REF1 runs into C_F1")
iref_stack = (drops[0] - 0.85, IREF_BUS[0] - 1.0, drops[0] + 0.85, IREF_BUS[1])
require(iref_stack[0] > left_refs[0] + R_ER1[0] / 2 + 0.3 and iref_stack[2] < left_gap[0] - 0.3,
        "the iref_cb drop to C_REF1 runs into the left Qr1 resistors")
stack("Metal4", "TopMetal1", *iref_stack)
box("TopMetal1", iref_stack[0], ref1_upper[3] - 1.0, iref_stack[2], iref_stack[3])

# Draw C_IN over the row's right end, its top plate on a short rise from the tank strap
in_plate, in_upper = capacitor(C_IN, cb_main[-1] - 2.5, TANK_STRAP[1] + 1.1)
box("TopMetal1", cb_main[-1] - 0.82, TANK_STRAP[0], cb_main[-1] + 0.82, in_upper[1] + 1.0)
require(in_upper[0] < cb_main[-1] - 0.82, "C_IN's top plate misses the tank strap")

# Stand R_S's stripes against C_IN's bottom plate, turned so that the current runs outward
rs, rs_parts = stripes(R_S, STRIPE)
rs_width = resistor_cell_width(rs)
rb2 = resistor(R_B2, folds(R_B2[1], ends_apart=True))
# Move R_S out where needed so that R_B2, which hangs under it, clears R_BR1.
rs_x = max(in_plate[2] + 1.6 + R_S[1] + 0.43, rbr1_right + 0.6 + resistor_cell_width(rb2))
rs_y0 = in_plate[1] + 2.0
rs_left, rs_right = [], []
for k in range(rs_parts):
    pins = place(rs, rs_x, rs_y0 + k * (rs_width + 1.0), 90)
    rs_left.append(pins[0])
    rs_right.append(pins[-1])
rs_top = rs_left[-1][3]
rs_middle = (rs_y0 + rs_top) / 2
rs_feed = rs_left[0][0] - 0.35
box("Metal1", rs_feed - 0.3, rs_y0, rs_left[0][2], rs_top)
via_column("Metal1", "Metal5", rs_feed, rs_middle)
box("Metal5", in_plate[2] - 0.5, rs_middle - 0.4, rs_feed + 0.4, rs_middle + 0.4)

# Follower column: Q2 turned so that its bases face R_S, Qr2 below it
q2_x = rs_right[0][2] + 0.8 + CELL_HALF
q2_ys = [rs_y0 + rs_width / 2 + k * PITCH for k in range(Q2_UNITS)]
qr2_ys = [q2_ys[0] - (k + 1) * PITCH for k in range(QR2_UNITS)]
for y in q2_ys + qr2_ys:
    npn_unit(q2_x, y, 270)
q2_low, q2_high = q2_ys[0] - BASE_HALF, q2_ys[-1] + BASE_HALF
base_strap = (q2_x - 1.45, q2_low, q2_x - 1.02, q2_high)
box("Metal1", *base_strap)
box("Metal1", rs_right[0][0], rs_y0, rs_right[0][2] + 0.2, rs_top)
box("Metal1", rs_right[0][0], q2_ys[0] - 0.25, base_strap[2], q2_ys[0] + 0.25)
label("Metal1", "b2", (base_strap[0] + base_strap[2]) / 2, q2_ys[0])

# Strap Q2's emitters on Metal2 and its collectors on Metal1 (vdd)
emitter_top = q2_ys[-1] + CELL_HALF + 1.0
box("Metal2", q2_x - 0.3, q2_ys[0], q2_x + 0.3, emitter_top)
vdd_strap = (q2_x + 1.01, q2_low, q2_x + 2.2, q2_high)
box("Metal1", *vdd_strap)
label("Metal1", "vdd", (vdd_strap[0] + vdd_strap[2]) / 2, q2_ys[-1])

# Fold R_O's stripes into a stack above the column, like ends of neighbouring stripes sharing a bar
ro, ro_parts = stripes(R_O, WIDE_STRIPE)
ro_width = resistor_cell_width(ro)
ro_pitch = R_O[1] + 1.2
ro_x = q2_x - 0.785 + 1.6
ro_y0 = emitter_top + 0.43
ro_pins = []
for k in range(ro_parts):
    pins = place(ro, ro_x, ro_y0 + k * ro_pitch)
    ro_pins.append((min(pins, key=lambda b: b[1]), max(pins, key=lambda b: b[1])))
ro_top = ro_pins[-1][1][3]
e2_strap = (q2_x - 0.4, emitter_top - 0.6, ro_x - 0.3, ro_top)
emit_strap = (ro_x + ro_width + 0.3, ro_y0 - 0.43, ro_x + ro_width + 1.0, ro_top)
box("Metal1", *e2_strap)
cuts(*CUTS["Metal1"], q2_x - 0.3, e2_strap[1], q2_x + 0.3, e2_strap[1] + 0.6)
box("Metal1", *emit_strap)
for k in range(ro_parts + 1):
    ends = ([ro_pins[k - 1][1]] if k else []) + ([ro_pins[k][0]] if k < ro_parts else [])
    low, high = min(pin[1] for pin in ends), max(pin[3] for pin in ends)
    if k % 2:
        box("Metal1", ends[0][0], low, emit_strap[2], high)
    else:
        box("Metal1", e2_strap[0], low, ends[0][2], high)
label("Metal1", "e2", (e2_strap[0] + e2_strap[2]) / 2, (e2_strap[1] + e2_strap[3]) / 2)

ground_x = q2_x + max(10.6, 4.4 + R_ER2[1] + 0.86 + 1.2)

# Lay a substrate tie beside the column and take it down to ground past R_Er2
column_tie = (q2_x + 4.8, qr2_ys[0] + R_ER2[0] / 2 + 1.0, q2_x + 6.4, q2_high)
tie(*column_tie)

# Turn R_Er2 on its side right of Qr2, emitter end in, ground end joining the tie
rer2 = resistor(R_ER2)
rer2_ground = []
for y in qr2_ys:
    pins = place(rer2, q2_x + 4.4 + R_ER2[1] + 0.43, y - R_ER2[0] / 2, 90)
    inner, outer = pins[0], pins[-1]
    stack("Metal2", "Metal3", q2_x - 0.785, y - 0.925, q2_x + 0.77, y + 0.925)
    stack("Metal1", "Metal3", inner[0] - 0.6, inner[1], inner[2], inner[3])
    box("Metal3", q2_x - 0.5, y - 0.5, inner[2], y + 0.5)
    rer2_ground.append(outer)
ground_strap = (ground_x, qr2_ys[-1] - CELL_HALF - 2.0, ground_x + 2.0, column_tie[1] + 1.0)
box("Metal1", *ground_strap)
box("Metal1", column_tie[0], column_tie[1], ground_x + 2.0, column_tie[1] + 1.0)
for outer in rer2_ground:
    require(outer[2] < ground_x, "R_Er2 runs into the column's ground strap")
    box("Metal1", outer[0], outer[1], ground_x, outer[3])

# Join the follower's reference: Qr2's base left, its collector (iref_ef) right and down
for y in qr2_ys:
    box("Metal1", q2_x - 3.0, y - BASE_HALF, q2_x - 1.02, y + BASE_HALF)
    box("Metal1", q2_x + 1.01, y - COLLECTOR_HALF, q2_x + 1.8, y + COLLECTOR_HALF)
bias_top = qr2_ys[-1] - CELL_HALF - 1.5
box("Metal1", q2_x - 3.0, bias_top, q2_x - 2.4, qr2_ys[0] + BASE_HALF)
box("Metal1", q2_x + 1.01, bias_top - 1.2, q2_x + 1.8, qr2_ys[0] + COLLECTOR_HALF)
label("Metal1", "iref_ef", q2_x + 1.4, qr2_ys[-1])

# Fold R_BR2 under Qr2, pins up
# Fold it into longer runs where the usual runs would not fit across
rbr2_room = ground_x - 1.0 - (q2_x - 3.0)
rbr2_bends = folds(R_BR2[1], ends_apart=False)
while rbr2_bends > 1 and (rbr2_bends + 1) * R_BR2[0] + rbr2_bends * 0.18 > rbr2_room:
    rbr2_bends -= 2
rbr2 = resistor(R_BR2, rbr2_bends)
rbr2_width = resistor_cell_width(rbr2)
pins = place(rbr2, q2_x - 3.0 + rbr2_width, bias_top - 2.6, 180)
to_base2, to_iref2 = pins[0], pins[-1]
box("Metal1", q2_x - 3.0, to_base2[1], to_base2[2], bias_top + 0.6)
box("Metal1", to_base2[0], to_base2[1], to_base2[2], bias_top)
box("Metal1", q2_x + 1.01, bias_top - 1.2, to_iref2[2], bias_top - 0.6)
box("Metal1", to_iref2[0], to_iref2[1], to_iref2[2], bias_top - 0.6)
require(to_iref2[2] + 1.0 < ground_x, "R_BR2 runs into the column's ground strap")
rbr2_bottom = bias_top - 2.6 - resistor_cell_height(rbr2) - 0.5

# Hang R_B2 from the b2 bar left of Qr2, its iref_ef end joined on Metal2 under R_BR2
rb2_x = q2_x - CELL_HALF - 1.0 - resistor_cell_width(rb2)
require(rb2_x > in_plate[2] + 0.6, "R_B2 runs into C_IN")
rb2_top = rs_y0 - 0.9
pins = place(rb2, rb2_x, rb2_top - resistor_cell_height(rb2) - 0.43)
upper_pin, lower = max(pins, key=lambda b: b[1]), min(pins, key=lambda b: b[1])
box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], rs_y0 + 0.5)
require(upper_pin[0] < rs_right[0][2] + 0.2 and upper_pin[2] > rs_right[0][0], "R_B2 misses R_S's base end")
iref2_y = min(lower[1], rbr2_bottom) - 1.4
box("Metal1", lower[0], iref2_y, lower[2], lower[3])
box("Metal2", lower[0], iref2_y, q2_x + 1.8, iref2_y + 1.0)
cuts(*CUTS["Metal1"], lower[0], iref2_y, lower[2], iref2_y + 1.0)
box("Metal2", q2_x + 1.01, iref2_y, q2_x + 1.8, bias_top - 0.6)
cuts(*CUTS["Metal1"], q2_x + 1.01, bias_top - 1.2, q2_x + 1.8, bias_top - 0.6)

# Draw C_REF2 under the reference, its top plate on iref_ef
ref2_plate, ref2_upper = capacitor(C_REF2, lower[0] - 2.0, iref2_y - 2.6 - (C_REF2[1] + 1.2))
iref2_stack = (lower[0] - 0.5, iref2_y - 1.4, lower[0] + 1.4, iref2_y + 1.0)
stack("Metal2", "TopMetal1", *iref2_stack)
box("TopMetal1", iref2_stack[0], ref2_upper[3] - 1.0, iref2_stack[2], iref2_stack[3])
require(ref2_plate[0] > ref1_plate[2] + GAP, "C_REF2 runs into C_REF1")

# Bridge vdd from the collector strap to C_VDD on TopMetal1, below C_OUT
vdd_stack = (q2_x + 2.6, q2_ys[0] - 0.9, q2_x + 4.2, q2_ys[0] + 0.9)
box("Metal1", vdd_strap[0], vdd_stack[1], vdd_stack[2], vdd_stack[3])
stack("Metal1", "TopMetal1", *vdd_stack)
vdd_plate, vdd_upper = capacitor(C_VDD, max(ground_x + 3.0, ref2_plate[2] + GAP), vdd_stack[3] + 1.0 - (C_VDD[1] + 1.2))
box("TopMetal1", vdd_stack[0], vdd_stack[1], vdd_upper[0] + 1.0, vdd_stack[3])

# Draw C_OUT above C_VDD, its top plate on emit from R_O's strap, and land rfout on TopMetal2
# The gap to C_VDD is kept up to 8 um, because the two top plates couple emit to vdd along their edges.
emit_y = (emit_strap[1] + emit_strap[3]) / 2
out_plate, out_upper = capacitor(C_OUT, vdd_plate[0] + 1.0, max(vdd_plate[3] + GAP, min(vdd_plate[3] + 8.0, emit_y - 3.6)))
require(out_upper[1] + 1.0 < emit_y - 0.82, "C_OUT sits above R_O's strap")
box("Metal1", emit_strap[0], emit_y - 0.4, emit_strap[2] + 1.0, emit_y + 0.4)
via_column("Metal1", "TopMetal1", emit_strap[2] + 0.6, emit_y)
box("TopMetal1", emit_strap[2] + 0.6, emit_y - 0.82, out_upper[0] + 1.0, emit_y + 0.82)
label("TopMetal1", "emit", emit_strap[2] + 1.5, emit_y)
landing = (out_plate[2], (out_plate[1] + out_plate[3]) / 2 - 6.0, out_plate[2] + 8.0, (out_plate[1] + out_plate[3]) / 2 + 6.0)
box("Metal5", *landing)
stack("Metal5", "TopMetal2", landing[0] + 2.0, landing[1], landing[2], landing[3])
label("Metal5", "rfout", landing[0] + 1.0, (landing[1] + landing[3]) / 2)
stack("TopMetal1", "TopMetal2", dc_upper[0] + 1.0, dc_upper[1] + 1.0, dc_upper[2] - 1.0, dc_upper[3] - 1.0)

# Hang C_E2 under C_OUT right of C_VDD, top plates joined on emit and bottom plates on vss
e2_plate, e2_upper = capacitor(C_E2, vdd_plate[2] + GAP, out_plate[1] - GAP - (C_E2[1] + 1.2))
require(e2_plate[1] >= vdd_plate[1], "C_E2 leaves the room under C_OUT")
box("Metal5", vdd_plate[2] - 1.0, e2_plate[1] + 1.0, e2_plate[0] + 1.0, e2_plate[3] - 1.0)
if e2_upper[0] + 3.0 <= out_upper[2]:
    box("TopMetal1", e2_upper[0] + 1.0, e2_upper[3] - 1.0, min(e2_upper[2], out_upper[2]) - 1.0, out_upper[1] + 1.0)
else:
    # Reach back along C_OUT's lower edge where C_OUT is narrower than C_VDD and C_E2 together.
    join = (out_upper[2] - 3.0, out_upper[1] + 1.0, e2_upper[0] + 2.64, out_upper[1] + 2.64)
    require(join[3] + 1.64 < landing[1], "C_E2's strap runs into the rfout landing")
    box("TopMetal1", e2_upper[0] + 1.0, e2_upper[3] - 1.0, e2_upper[0] + 2.64, join[3])
    box("TopMetal1", *join)

# Stand R_E2's stripes under C_VDD, ground ends up on a tie, feet joined to C_F2 on TopMetal1
re2, re2_parts = stripes(R_E2, WIDE_STRIPE)
re2_width = resistor_cell_width(re2)
re2_tie = (ground_x, vdd_plate[1] - 3.6, vdd_plate[0] + re2_parts * (re2_width + 1.0) + 1.0, vdd_plate[1] - 2.0)
tie(*re2_tie)
box("Metal1", ground_x, re2_tie[1], ground_x + 2.0, ground_strap[1])
feet = []
for k in range(re2_parts):
    x = vdd_plate[0] + 1.0 + k * (re2_width + 1.0)
    pins = place(re2, x, re2_tie[1] - 0.8 - R_E2[1])
    upper_pin, foot = max(pins, key=lambda b: b[1]), min(pins, key=lambda b: b[1])
    box("Metal1", upper_pin[0], upper_pin[1], upper_pin[2], re2_tie[1])
    foot_stack = (foot[0], foot[1] - 2.2, foot[2], foot[1] - 0.2)
    box("Metal1", foot[0], foot_stack[1], foot[2], foot[3])
    stack("Metal1", "TopMetal1", *foot_stack)
    feet.append(foot_stack)
box("TopMetal1", feet[0][0], feet[0][1], feet[-1][2], feet[0][3])
label("Metal1", "efoot2", (feet[0][0] + feet[0][2]) / 2, (feet[0][1] + feet[0][3]) / 2)
f2_centre = (feet[0][0] + feet[-1][2]) / 2
f2_plate, f2_upper = capacitor(C_F2, f2_centre - (C_F2[0] + 1.2) / 2, feet[0][1] - 1.4 - (C_F2[1] + 1.2))
box("TopMetal1", f2_centre - 3.0, f2_upper[3] - 1.0, f2_centre + 3.0, feet[0][3])

# Take C_VDD's bottom plate to the R_E2 tie
box("Metal5", vdd_plate[0] + 1.0, re2_tie[1], vdd_plate[0] + 4.0, vdd_plate[1])
stack("Metal1", "Metal5", vdd_plate[0] + 1.0, re2_tie[1], vdd_plate[0] + 4.0, re2_tie[3])

# Lay the input row's tie and the ground ring below the lowest device
tie(RING_LEFT[1] + 0.5, TIE_BOTTOM[0], tie_gap[0], TIE_BOTTOM[1])
tie(tie_gap[1], TIE_BOTTOM[0], cb_end + 3.0, TIE_BOTTOM[1])
floor = snap(top.dbbox().bottom - 2.0)
RING_BOTTOM = (floor - RING_WIDTH, floor)
right_end = max(landing[2], f2_plate[2], re2_tie[2])
tie(RING_LEFT[0], RING_BOTTOM[0], RING_LEFT[1], TIE_BOTTOM[1])
box("Metal1", RING_LEFT[0], TIE_BOTTOM[0], RING_LEFT[1] + 1.0, TIE_BOTTOM[1])
tie(RING_LEFT[1] + 0.5, RING_BOTTOM[0], right_end, RING_BOTTOM[1])
for x in (cb_end + 1.0,):
    box("Metal1", x, RING_BOTTOM[0], x + 2.0, TIE_BOTTOM[1])
box("Metal1", ground_x, RING_BOTTOM[0], ground_x + 2.0, re2_tie[1])
label("Metal1", "vss", sum(RING_LEFT) / 2, TIE_BOTTOM[0])

# Tie the bottom plates of C_B1, C_REF1, C_REF2 and C_F2 to the ring
# Keep each strap under 30 um wide, beyond which Metal5 needs slits.
for plate in (b1_plate, ref1_plate, ref2_plate, f2_plate):
    middle, half_width = (plate[0] + plate[2]) / 2, min(10.0, (plate[2] - plate[0]) / 2 - 1.0)
    box("Metal5", middle - half_width, RING_BOTTOM[0], middle + half_width, plate[1])

# Run a TopMetal2 ground bar along the bottom ring for the ground bump
stack("Metal1", "TopMetal2", RING_LEFT[0], RING_BOTTOM[0], right_end, RING_BOTTOM[1])
box("TopMetal2", RING_LEFT[0], RING_BOTTOM[1] - GROUND_BAR, right_end, RING_BOTTOM[1])

draw.write(OUTPUT)
print(f"lna_core: {len(cb_kinds) + Q2_UNITS + QR2_UNITS} npn13G2 units, {top.dbbox().width():.1f} x "
      f"{top.dbbox().height():.1f} um, written to {OUTPUT}")
