# PTAT bias core layout

from pathlib import Path

import draw
from draw import (BASE_HALF, COLLECTOR_HALF, CUTS, box, cuts, fail, gate_bar, label, mos_at, place, require, resistor,
                  ntap, snap, stack, tie, via_column, well)

SCHEMATIC_FILE = Path("design/bias_ptat.sp")

# Devices that the floorplan draws, by instance name with any _N suffix taken off
DRAWN = {"bias_ptat": {"xmp_base": "sg13_lv_pmos", "xmp_diode": "sg13_lv_pmos", "xq1": "npn13G2", "xq2": "npn13G2",
                       "xq_dummy": "npn13G2", "xr_ptat": "rppd", "xmp_sense": "sg13_lv_pmos",
                       "xmn_pulldown": "sg13_lv_nmos", "xmp_invert": "sg13_lv_pmos", "xmn_invert": "sg13_lv_nmos",
                       "xmn_kick": "sg13_lv_nmos"}}
SCHEMATIC = draw.schematic_sizes([("bias_ptat", SCHEMATIC_FILE)], DRAWN)

# Floorplan (um)
NPN_ROWS = 4
MOS_ROWS = 4
UNIT_FINGERS = 8
NPN_ROW_PITCH = 9.6
MOS_ROW_PITCH = 6.6
UNIT_GAP = 1.2
RESISTOR_PITCH = 5.0
RAIL = 4.5
# Heights in an npn row, from the row's centre line
PBIAS_BUS = (1.05, 1.6)
EMITTER_BUS = (-0.6, 0.6)
BASE_BUS = (-4.1, -3.6)
ROW_TIE = (-5.4, -4.5)
# Heights in a PMOS row, from the bottom of its active
MOS_RAIL = (-1.6, -0.5)
DRAIN_PAD = (0.3, 3.7)
BASE_LANE = (0.3, 1.5)
PBIAS_LANE = (2.5, 3.7)

OUTPUT = Path("build/layout/bias_ptat.gds")


def count(name):
    _, found, sizes = SCHEMATIC[("bias_ptat", name)]
    return found, sizes


def single(name):
    found, sizes = count(name)
    if found != 1:
        fail(f"bias_ptat has {found} {name}, the floorplan draws one")
    return sizes


# Sizes from the schematic
Q1_UNITS, (q1_nx,) = count("xq1")
Q2_UNITS, (Q2_NX,) = count("xq2")
if q1_nx != 1:
    fail(f"xq1 has Nx={q1_nx:g}; the floorplan draws the kit's Nx=1 cell, so repeat the instance instead")
if Q2_NX != int(Q2_NX) or not 1 <= Q2_NX <= 10:
    fail(f"xq2 has Nx={Q2_NX:g}; the kit's npn13G2 PCell takes a whole Nx from 1 to 10")
if Q1_UNITS != Q2_UNITS or Q1_UNITS % (2 * NPN_ROWS):
    fail(f"xq1 and xq2 have {Q1_UNITS} and {Q2_UNITS} units; the common centroid needs equal counts "
         f"that split evenly over both halves of {NPN_ROWS} rows")
DUMMY_UNITS, (dummy_nx,) = count("xq_dummy")
if DUMMY_UNITS != 2 * NPN_ROWS or dummy_nx != 1:
    fail(f"xq_dummy has {DUMMY_UNITS} units of Nx={dummy_nx:g}; the floorplan draws one unit cell at each end "
         f"of {NPN_ROWS} rows")
SEGMENTS, (R_WIDTH, R_LENGTH, r_bends) = count("xr_ptat")
if r_bends:
    fail(f"xr_ptat has b={r_bends:g}; the floorplan draws straight segments")
MIRROR = single("xmp_diode")
if single("xmp_base") != MIRROR:
    fail("xmp_base and xmp_diode differ in size; the interdigitated mirror needs equal devices")
MIRROR_WIDTH, MIRROR_LENGTH, MIRROR_FINGERS = MIRROR
if MIRROR_FINGERS % UNIT_FINGERS:
    fail(f"the mirror devices have ng={MIRROR_FINGERS:g}; the floorplan draws units of {UNIT_FINGERS} fingers")
MIRROR_UNITS = int(MIRROR_FINGERS) // UNIT_FINGERS
if 2 * MIRROR_UNITS % MOS_ROWS or (2 * MIRROR_UNITS // MOS_ROWS) % 2:
    fail(f"{2 * MIRROR_UNITS} mirror units do not fill {MOS_ROWS} rows of an even length")
MOS_COLUMNS = 2 * MIRROR_UNITS // MOS_ROWS
UNIT_WIDTH = snap(MIRROR_WIDTH / MIRROR_FINGERS * UNIT_FINGERS)
SENSE = single("xmp_sense")
PULLDOWN = single("xmn_pulldown")
INVERT_P = single("xmp_invert")
INVERT_N = single("xmn_invert")
KICK = single("xmn_kick")
for name in ("xmn_pulldown", "xmp_invert", "xmn_invert", "xmn_kick"):
    if single(name)[2] != 1:
        fail(f"{name} has ng={single(name)[2]:g}; the floorplan draws one finger")
require(SENSE[0] / SENSE[2] <= MIRROR_WIDTH / MIRROR_FINGERS, "the sense PMOS's fingers outgrow the mirror's rows")

layout, top = draw.start("bias_ptat")


def npn_rows():
    """Kinds along each npn row: D dummy, A unit side, B eight-times side, mirrored about the row's middle."""
    half = Q1_UNITS // NPN_ROWS // 2
    rows = []
    for row in range(NPN_ROWS):
        first, second = ("B", "A") if row in (0, NPN_ROWS - 1) else ("A", "B")
        part = [first, second] * half
        rows.append(["D"] + part + part[::-1] + ["D"])
    return rows


# Load the eight-times cell and measure both kinds of npn13G2 along a row
# The PCell is copied to a static cell named after its Nx, so that the rules bench can count its emitters.
wide_npn = layout.cell(layout.convert_cell_to_static(draw.pcell("npn13G2", Nx=int(Q2_NX)).cell_index()))
wide_npn.name = f"npn13G2_nx{int(Q2_NX)}"
marker = layout.layer(26, 0)
unit_extent = draw.npn.dbbox_per_layer(marker)
wide_extent = wide_npn.dbbox_per_layer(marker)
EXTENT = {"A": (-unit_extent.left, unit_extent.right), "D": (-unit_extent.left, unit_extent.right),
          "B": (-wide_extent.left, wide_extent.right)}
STRIP = (Q2_NX - 1) * 1.85

# Columns left of the npn array: ring tie, base riser, emitter riser
RING_LEFT = (0.0, 1.2)
BASE_X = 2.1
EMITTER_X = 3.7
NPN_X0 = EMITTER_X + 0.5 + 0.6 + 3.35

# Place the npn rows, each with its substrate tie below it
rows = npn_rows()
row_ys = [k * NPN_ROW_PITCH for k in range(NPN_ROWS)]
placed = []
for kinds, y in zip(rows, row_ys):
    x, units = NPN_X0 - EXTENT["D"][0], []
    for kind in kinds:
        x += EXTENT[kind][0]
        if kind == "B":
            place(wide_npn, x, y)
        else:
            draw.npn_unit(x, y)
        units.append((kind, x))
        x += EXTENT[kind][1]
    placed.append(units)
npn_right = max(units[-1][1] + 3.35 for units in placed)



def active_width(kind, size):
    width, length, fingers = size
    return draw.pcell(kind, w=width, l=length, ng=int(fingers)).dbbox_per_layer(layout.layer(1, 0)).width()


# Size the PMOS array and the start-up devices to find the right-hand columns
mos_x0 = EMITTER_X + 0.5 + 2.4
unit_active = active_width("pmos", (UNIT_WIDTH, MIRROR_LENGTH, UNIT_FINGERS))
unit_pitch = snap(unit_active + UNIT_GAP)
sense_x = mos_x0 + (MOS_COLUMNS + 2) * unit_pitch
invert_x = snap(sense_x + active_width("pmos", SENSE) + 1.0)
kick_lane = snap(invert_x + active_width("pmos", INVERT_P) + 0.4)
invert_n_x = snap(kick_lane - active_width("nmos", INVERT_N) - 0.45)
kick_x = snap(kick_lane + 0.8)
mos_right = kick_x + active_width("nmos", KICK)
PBIAS_X = snap(max(npn_right, mos_right + 2.1) + 0.9)
RING_RIGHT = (PBIAS_X + 1.0, PBIAS_X + 2.2)

# Join the npn units along each row
for units, y in zip(placed, row_ys):
    active = [x for kind, x in units if kind != "D"]
    wides = [x for kind, x in units if kind == "B"]
    for kind, x in units:
        if kind in "AD":
            # Strap the collector to the base on the left, and drop the emitter to the tie.
            box("Metal1", x - 1.55, y - 1.26, x - 1.25, y + 1.25)
            box("Metal1", x - 1.55, y + 1.01, x - COLLECTOR_HALF, y + 1.25)
            box("Metal1", x - 1.55, y - 1.26, x - BASE_HALF, y - 1.02)
            box("Metal2", x - 0.3, y + ROW_TIE[0], x + 0.3, y - 0.6)
            cuts(*CUTS["Metal1"], x - 0.3, y + ROW_TIE[0], x + 0.3, y + ROW_TIE[1])
        if kind == "A":
            box("Metal1", x - BASE_HALF, y + BASE_BUS[0], x + BASE_HALF, y - 1.02)
        if kind == "D":
            box("Via1", x - 0.095, y - 1.235, x + 0.095, y - 1.045)
        if kind == "B":
            box("Metal1", x - BASE_HALF, y + BASE_BUS[0], x + STRIP + BASE_HALF, y - 1.02)
            cuts(*CUTS["Metal1"], x - COLLECTOR_HALF, y + 1.02, x + STRIP + COLLECTOR_HALF, y + 1.46)
            cuts(*CUTS["Metal2"], x - COLLECTOR_HALF, y + EMITTER_BUS[0], x + STRIP + COLLECTOR_HALF, y + EMITTER_BUS[1])

    # Run the base, emitter and pbias buses, with risers at the ends
    box("Metal1", BASE_X - 0.5, y + BASE_BUS[0], active[-1] + BASE_HALF, y + BASE_BUS[1])
    stack("Metal1", "Metal4", BASE_X - 0.5, y + BASE_BUS[0], BASE_X + 0.5, y + BASE_BUS[1])
    box("Metal3", EMITTER_X - 0.5, y + EMITTER_BUS[0], wides[-1] + STRIP + COLLECTOR_HALF, y + EMITTER_BUS[1])
    cuts(*CUTS["Metal3"], EMITTER_X - 0.5, y + EMITTER_BUS[0], EMITTER_X + 0.5, y + EMITTER_BUS[1])
    box("Metal4", EMITTER_X - 0.5, y + EMITTER_BUS[0], EMITTER_X + 0.5, y + EMITTER_BUS[1])
    box("Metal2", wides[0] - COLLECTOR_HALF, y + PBIAS_BUS[0], PBIAS_X + 0.5, y + PBIAS_BUS[1])
    stack("Metal2", "Metal4", PBIAS_X - 0.5, y + PBIAS_BUS[0], PBIAS_X + 0.5, y + PBIAS_BUS[1])
    tie(RING_LEFT[1] + 0.3, y + ROW_TIE[0], RING_RIGHT[0] - 0.3, y + ROW_TIE[1])
    box("Metal1", RING_LEFT[0], y + ROW_TIE[0], RING_RIGHT[1], y + ROW_TIE[1])

# Channel between the arrays: substrate tie, resistor segments and start-up NMOS
channel = row_ys[-1] + 4.3
channel_tie = (channel, channel + 0.9)
tie(RING_LEFT[1] + 0.3, channel_tie[0], RING_RIGHT[0] - 0.3, channel_tie[1])
box("Metal1", RING_LEFT[0], channel_tie[0], RING_RIGHT[1], channel_tie[1])

# Lay the PTAT segments side by side between two dummies, chained top and bottom in turn
segment = resistor((R_WIDTH, R_LENGTH))
resistor_y = channel + 2.3
resistor_x0 = EMITTER_X + 1.2
ends = []
for k in range(SEGMENTS + 2):
    pins = place(segment, resistor_x0 + k * RESISTOR_PITCH, resistor_y)
    ends.append((min(pins, key=lambda b: b[1]), max(pins, key=lambda b: b[1])))
for k in (0, SEGMENTS + 1):
    lower, upper = ends[k]
    box("Metal1", lower[0], channel_tie[1] - 0.2, lower[2], upper[3])
for k in range(1, SEGMENTS + 1):
    side = 0 if k % 2 else 1
    if k < SEGMENTS:
        box("Metal1", ends[k][side][0], ends[k][side][1], ends[k + 1][side][2], ends[k][side][3])
last_top = ends[SEGMENTS][1]
if SEGMENTS % 2:
    fail(f"xr_ptat has {SEGMENTS} segments; the chain needs an even count to end beside the right dummy's top")
box("Metal1", last_top[0], last_top[1], ends[SEGMENTS + 1][1][2], last_top[3])
first_top = ends[1][1]
emitter_drop = ((first_top[0] + first_top[2]) / 2 - 0.5, first_top[1], (first_top[0] + first_top[2]) / 2 + 0.5,
                first_top[3] + 0.7)
box("Metal1", *emitter_drop)
stack("Metal1", "Metal4", emitter_drop[0], emitter_drop[3] - 0.6, emitter_drop[2], emitter_drop[3])
box("Metal4", EMITTER_X - 0.5, emitter_drop[3] - 0.6, emitter_drop[2], emitter_drop[3])
box("Metal4", EMITTER_X - 0.5, row_ys[0] + EMITTER_BUS[0], EMITTER_X + 0.5, emitter_drop[3])
label("Metal4", "emitter", EMITTER_X, row_ys[0])
for k in range(1, SEGMENTS):
    joint = ends[k][0 if k % 2 else 1]
    label("Metal1", f"ptat{k}", (joint[0] + joint[2]) / 2, (joint[1] + joint[3]) / 2)
require(emitter_drop[3] < channel + 6.3, "the resistor segments run into the PMOS array")

def source_and_drains(strips, y):
    """Drop a PMOS row's even strips (sources) to the vdd rail, and give each odd strip (a drain) a pad for Via1."""
    for k, strip in enumerate(strips):
        if k % 2 == 0:
            box("Metal1", strip[0], y + MOS_RAIL[1], strip[2], strip[1] + 0.1)
        else:
            middle = (strip[0] + strip[2]) / 2
            box("Metal1", middle - 0.17, y + DRAIN_PAD[0], middle + 0.17, y + DRAIN_PAD[1])
            cuts(*CUTS["Metal1"], middle - 0.17, y + DRAIN_PAD[0], middle + 0.17, y + DRAIN_PAD[1])


# PMOS array: rows of units between dummy columns, diode and base units in a checkerboard
mos_y0 = channel + 8.0
mos_ys = [mos_y0 + k * MOS_ROW_PITCH for k in range(MOS_ROWS)]
for row, y in enumerate(mos_ys):
    flip = row in (1, MOS_ROWS - 2)
    bars = []
    for column in range(MOS_COLUMNS + 2):
        x = mos_x0 + column * unit_pitch
        active, strips, gates = mos_at("pmos", UNIT_WIDTH, MIRROR_LENGTH, UNIT_FINGERS, x, y)
        bar = gate_bar(gates)
        dummy = column in (0, MOS_COLUMNS + 1)
        if dummy:
            for strip in strips:
                box("Metal1", strip[0], y + MOS_RAIL[1], strip[2], bar[3])
        else:
            source_and_drains(strips, y)
        if dummy:
            box("Metal1", strips[0][0], bar[1], strips[-1][2], bar[3])
            continue
        drains = [(s[0] + s[2]) / 2 for k, s in enumerate(strips) if k % 2]
        plate = (drains[0] - 0.3, y + DRAIN_PAD[0], drains[-1] + 0.3, y + DRAIN_PAD[1])
        box("Metal2", *plate)
        diode = (column % 2 == 1) != flip
        lane = PBIAS_LANE if diode else BASE_LANE
        cuts(*CUTS["Metal2"], plate[0], y + lane[0], plate[2], y + lane[1])
        middle = (active[0] + active[2]) / 2
        via_column("Metal1", "Metal3", middle, (bar[1] + bar[3]) / 2)
        box("Metal3", middle - 0.19, y + PBIAS_LANE[1] - 0.1, middle + 0.19, (bar[1] + bar[3]) / 2)
        bars.append(bar)
    box("Metal1", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])

    # Run the base lane to the left riser and the pbias lane to the right one
    last_unit = mos_x0 + MOS_COLUMNS * unit_pitch + unit_active
    box("Metal3", BASE_X - 0.5, y + BASE_LANE[0], last_unit, y + BASE_LANE[1])
    cuts(*CUTS["Metal3"], BASE_X - 0.5, y + BASE_LANE[0], BASE_X + 0.5, y + BASE_LANE[1])
    box("Metal4", BASE_X - 0.5, y + BASE_LANE[0], BASE_X + 0.5, y + BASE_LANE[1])
    box("Metal3", mos_x0 + unit_pitch, y + PBIAS_LANE[0], PBIAS_X + 0.5, y + PBIAS_LANE[1])
    cuts(*CUTS["Metal3"], PBIAS_X - 0.5, y + PBIAS_LANE[0], PBIAS_X + 0.5, y + PBIAS_LANE[1])
    box("Metal4", PBIAS_X - 0.5, y + PBIAS_LANE[0], PBIAS_X + 0.5, y + PBIAS_LANE[1])

    # Lay the n-well tie rail under the row
    right = (mos_right if row == 0 else last_unit) + 0.6
    ntap(mos_x0 - 0.6, y + MOS_RAIL[0], right, y + MOS_RAIL[1], well_margin=0.3)

# Draw the sense PMOS and the inverter PMOS at the right of the first row
y = mos_ys[0]
active, strips, gates = mos_at("pmos", SENSE[0], SENSE[1], int(SENSE[2]), sense_x, y)
bar = gate_bar(gates)
source_and_drains(strips, y)
drains = [(s[0] + s[2]) / 2 for k, s in enumerate(strips) if k % 2]
sense_plate = (drains[0] - 0.3, y + DRAIN_PAD[0], drains[-1] + 0.3, y + DRAIN_PAD[1])
box("Metal2", *sense_plate)
middle = (active[0] + active[2]) / 2
via_column("Metal1", "Metal3", middle, (bar[1] + bar[3]) / 2)
box("Metal3", middle - 0.19, y + PBIAS_LANE[1] - 0.1, middle + 0.19, (bar[1] + bar[3]) / 2)

active, strips, gates = mos_at("pmos", INVERT_P[0], INVERT_P[1], 1, invert_x, y)
bar = gate_bar(gates)
box("Metal1", strips[0][0], y + MOS_RAIL[1], strips[0][2], strips[0][3])
box("Metal1", strips[-1][0], strips[-1][1], kick_lane + 0.15, strips[-1][3])
via_column("Metal1", "Metal3", kick_lane, (strips[-1][1] + strips[-1][3]) / 2)
invert_gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
via_column("Metal1", "Metal2", *invert_gate)
box("Metal2", sense_plate[2] - 0.3, invert_gate[1] - 0.25, invert_gate[0] + 0.19, invert_gate[1] + 0.25)
label("Metal2", "sense", (sense_plate[0] + sense_plate[2]) / 2, (sense_plate[1] + sense_plate[3]) / 2)

# Draw the start-up NMOS under them: the long pull-down, the inverter and the kick device
nmos_y = channel + 2.0
pad = (channel + 1.25, channel + 1.9)
pulldown_x = sense_x - 1.0 - active_width("nmos", PULLDOWN)
require(pulldown_x > resistor_x0 + (SEGMENTS + 2) * RESISTOR_PITCH, "the pull-down runs into the PTAT segments")
active, strips, gates = mos_at("nmos", PULLDOWN[0], PULLDOWN[1], 1, pulldown_x, nmos_y)
pulldown_bar = gate_bar(gates)
box("Metal1", strips[0][0], channel_tie[1] - 0.2, strips[0][2], strips[0][3])
box("Metal1", strips[-1][0] - 0.2, pad[0], strips[-1][2], strips[-1][3])
sense_x_drop = strips[-1][2] - 0.3
cuts(*CUTS["Metal1"], strips[-1][0] - 0.2, pad[0], strips[-1][2], pad[1])
sense_run = (channel + 4.0, channel + 4.5)
box("Metal2", strips[-1][0] - 0.2, pad[0], strips[-1][2], sense_run[1])

# Tie the pull-down's gate to the first row's well rail
gate_x = pulldown_bar[0] + 1.0
via_column("Metal1", "Metal2", gate_x, (pulldown_bar[1] + pulldown_bar[3]) / 2)
box("Metal2", gate_x - 0.19, pulldown_bar[1], gate_x + 0.19, mos_y0 + MOS_RAIL[1])
cuts(*CUTS["Metal1"], gate_x - 0.3, mos_y0 + MOS_RAIL[0], gate_x + 0.3, mos_y0 + MOS_RAIL[1])
box("Metal2", gate_x - 0.3, mos_y0 + MOS_RAIL[0], gate_x + 0.3, mos_y0 + MOS_RAIL[1])

active, strips, gates = mos_at("nmos", INVERT_N[0], INVERT_N[1], 1, invert_n_x, nmos_y)
bar = gate_bar(gates)
box("Metal1", strips[0][0], channel_tie[1] - 0.2, strips[0][2], strips[0][3])
box("Metal1", strips[-1][0], pad[0], strips[-1][2], strips[-1][3])
box("Metal1", strips[-1][0], pad[0], kick_lane + 0.15, pad[1])
via_column("Metal1", "Metal3", kick_lane, (pad[0] + pad[1]) / 2)
box("Metal3", kick_lane - 0.19, (pad[0] + pad[1]) / 2, kick_lane + 0.19, mos_y0 + 0.15)
invert_n_gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
via_column("Metal1", "Metal2", *invert_n_gate)
box("Metal2", invert_n_gate[0] - 0.19, invert_n_gate[1], invert_n_gate[0] + 0.19, sense_run[1])
box("Metal2", sense_x_drop, sense_run[0], invert_n_gate[0] + 0.19, sense_run[1])
box("Metal2", sense_plate[0], sense_run[0], sense_plate[0] + 0.6, sense_plate[3])

active, strips, gates = mos_at("nmos", KICK[0], KICK[1], 1, kick_x, nmos_y)
bar = gate_bar(gates)
box("Metal1", strips[0][0], channel_tie[1] - 0.2, strips[0][2], strips[0][3])
box("Metal1", strips[-1][0], pad[0], strips[-1][2], strips[-1][3])
box("Metal1", strips[-1][0], pad[0], PBIAS_X + 0.5, pad[1])
stack("Metal1", "Metal4", PBIAS_X - 0.5, pad[0], PBIAS_X + 0.5, pad[1])
kick_gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
via_column("Metal1", "Metal3", *kick_gate)
box("Metal3", kick_lane - 0.19, kick_gate[1] - 0.19, kick_gate[0], kick_gate[1] + 0.19)
label("Metal3", "kick", kick_lane, mos_y0 - 1.0)

# Join the ring ties and the n-well ties on each side
top_row = mos_ys[-1]
for x1, x2 in (RING_LEFT, RING_RIGHT):
    tie(x1, row_ys[0] + ROW_TIE[0] - 0.5, x2, channel_tie[1])
well_left = (mos_x0 - 2.1, mos_x0 - 0.9)
well_right = (mos_right + 0.9, mos_right + 2.1)
rail_top = (top_row + 5.0, top_row + 5.0 + RAIL)
for x1, x2 in (well_left, well_right):
    ntap(x1, mos_y0 + MOS_RAIL[0], x2, rail_top[0] + 1.0, well_margin=0.3)
for y in mos_ys:
    box("Metal1", well_left[0], y + MOS_RAIL[0], mos_x0 - 0.3, y + MOS_RAIL[1])
    box("Metal1", mos_x0 + MOS_COLUMNS * unit_pitch + unit_active, y + MOS_RAIL[0], well_right[1], y + MOS_RAIL[1])
well(well_left[0] - 0.3, mos_y0 + MOS_RAIL[0] - 0.3, well_right[1] + 0.3, rail_top[1])

# Run the risers: base on the left, emitter beside it, pbias on the right
box("Metal4", BASE_X - 0.5, row_ys[0] + BASE_BUS[0], BASE_X + 0.5, top_row + BASE_LANE[1])
box("Metal4", PBIAS_X - 0.5, row_ys[0] + PBIAS_BUS[0], PBIAS_X + 0.5, top_row + PBIAS_LANE[1])
label("Metal4", "base", BASE_X, row_ys[0] + BASE_BUS[0] + 0.25)

# Lay both supply rails over the whole width, and the pbias pin on the right edge
extent = top.dbbox()
left, right = extent.left, extent.right
bottom_rail = (row_ys[0] + ROW_TIE[0] - RAIL - 0.5, row_ys[0] + ROW_TIE[0] - 0.5)
tie(left, bottom_rail[0], right, bottom_rail[1])
stack("Metal1", "Metal5", left, bottom_rail[0], right, bottom_rail[1])
for x1, x2 in (RING_LEFT, RING_RIGHT):
    box("Metal1", x1, bottom_rail[0], x2, row_ys[0] + ROW_TIE[1])
ntap(left, rail_top[0], right, rail_top[1], well_margin=0.3)
stack("Metal1", "Metal5", left, rail_top[0], right, rail_top[1])
pin = (PBIAS_X - 0.5, channel + 2.5, right, channel + 5.0)
box("Metal4", *pin)
label("Metal5", "vss", (left + right) / 2, sum(bottom_rail) / 2)
label("Metal5", "vdd", (left + right) / 2, sum(rail_top) / 2)
label("Metal4", "pbias", right - 1.0, (pin[1] + pin[3]) / 2)

# Move the origin to the lower left corner, and drop the cells that were only measured
extent = top.dbbox()
top.transform(draw.pya.DTrans(-extent.left, -extent.bottom))
for cell in list(layout.top_cells()):
    if cell.cell_index() != top.cell_index():
        layout.prune_cell(cell.cell_index(), -1)
draw.write(OUTPUT)
print(f"bias_ptat: {Q1_UNITS} + {Q2_UNITS} npn13G2 units and {DUMMY_UNITS} dummies, {2 * MIRROR_UNITS} mirror units, "
      f"{top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")
