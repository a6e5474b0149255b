# Trim DAC layout

import math
from pathlib import Path

import draw
from draw import box, cuts, fail, label, mos, mos_parts, ntap, place, require, snap, stack, tie, via

SCHEMATIC = Path("design/trim_dac.sp")
OUTPUT = Path("build/layout/trim_dac.gds")

BITS = [3, 2, 1, 0]
CELLS = ["base"] + [f"bit{bit}" for bit in BITS]
GATES = {"base": "pbias"} | {f"bit{bit}": f"gate{bit}" for bit in BITS}
OUTPUTS = {"cb": "iref_cb", "ef": "iref_ef"}
SLICE = {"xmp_in": "sg13_lv_pmos", "xmn_in": "sg13_lv_nmos", "xmp_on": "sg13_lv_pmos", "xmn_on": "sg13_lv_nmos",
         "xmn_pass": "sg13_lv_nmos", "xmp_pass": "sg13_lv_pmos", "xmp_off": "sg13_lv_pmos"}

# Devices that the floorplan draws
DRAWN = {"trim_dac": {f"xm{output}_{name}": "sg13_lv_pmos" for output in OUTPUTS for name in CELLS}
         | {f"{name}{bit}": model for name, model in SLICE.items() for bit in BITS}}
SIZES = draw.schematic_sizes([("trim_dac", SCHEMATIC)], DRAWN)

# Rows and columns of each output's unit array, dummies not counted
ARRAY = {"cb": (3, 15), "ef": (9, 5)}

# Floorplan (um)
RAIL = 4.6
UNIT_GAP = 0.6
TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK = 0.5
TRUNK_PITCH = 1.0
PIN = 2.4
# Longest run of array rows between two n-well ties (LU.a allows 20 um to a tie)
TIE_RUN = 24.0
SLICE_PITCH = 9.0
GATE_ORDER = ["pbias"] + [f"gate{bit}" for bit in BITS]


def unit_of(output):
    """Unit PMOS of one output and each cell's unit count, read from the schematic."""
    sizes = {}
    for name in CELLS:
        _, count, (width, length, fingers) = SIZES[("trim_dac", f"xm{output}_{name}")]
        if count != 1:
            fail(f"{SCHEMATIC}: give xm{output}_{name} as one multi-finger device, not {count}")
        sizes[name] = (width, length, round(fingers))
    width, length, fingers = sizes["bit0"]
    finger = width / fingers
    require(abs(finger - snap(finger)) < 1e-6, f"xm{output}_bit0's finger of {finger:g} um is off the 5 nm grid")
    units = {}
    for name, (cell_width, cell_length, cell_fingers) in sizes.items():
        if cell_length != length or abs(cell_width / cell_fingers - finger) > 1e-6 or cell_fingers % fingers:
            fail(f"xm{output}_{name} (w={cell_width:g}u l={cell_length:g}u ng={cell_fingers}) is not a whole number "
                 f"of xm{output}_bit0 units (w={width:g}u l={length:g}u ng={fingers})")
        units[name] = cell_fingers // fingers
    for bit in BITS:
        if units[f"bit{bit}"] != 2 ** bit:
            fail(f"xm{output}_bit{bit} has {units[f'bit{bit}']} units; a binary cell needs {2 ** bit}")
    return (width, length, fingers), units


def centroid(rows, columns, units, pitch):
    """Point-symmetric assignment: the one odd cell at the centre, every other cell in mirrored pairs, nearest first."""
    require(rows % 2 and columns % 2, f"a {rows} x {columns} array has no centre unit")
    require(rows * columns == sum(units.values()), f"{sum(units.values())} units do not fill a {rows} x {columns} array")
    odd = [name for name, count in units.items() if count % 2]
    require(odd == ["bit0"] and units["bit0"] == 1, "only the one-unit cell may take the array's centre")
    centre = (rows // 2, columns // 2)
    pairs = {tuple(sorted([(row, column), (rows - 1 - row, columns - 1 - column)]))
             for row in range(rows) for column in range(columns) if (row, column) != centre}

    def distance(pair):
        (row, column), _ = pair
        return (math.hypot((row - centre[0]) * pitch[1], (column - centre[1]) * pitch[0]), pair)

    pattern = [[None] * columns for _ in range(rows)]
    pattern[centre[0]][centre[1]] = "bit0"
    order = iter(sorted(pairs, key=distance))
    for name in ["bit1", "bit2", "bit3", "base"]:
        for _ in range(units[name] // 2):
            for row, column in next(order):
                pattern[row][column] = name
    return pattern


def groups(rows):
    """Split the rows into runs of about equal length between n-well ties."""
    count = max(1, math.ceil(rows * 6.5 / TIE_RUN))
    sizes = [rows // count + (k < rows % count) for k in range(count)]
    sizes = sorted(sizes, key=lambda size: -size)
    middle = sizes[0::2] + sizes[1::2][::-1]
    return middle


# Read the units and lay out the patterns
UNITS = {}
for output in OUTPUTS:
    UNITS[output] = unit_of(output)

layout, top = draw.start("trim_dac")
CELL = {}
for output, ((width, length, fingers), units) in UNITS.items():
    cell = mos("sg13_lv_pmos", width, length, fingers)
    CELL[output] = (cell, *mos_parts(cell))

# Left trunks (M3): pbias and the four gate nets
TRUNK_X = {net: 1.0 + k * TRUNK_PITCH for k, net in enumerate(GATE_ORDER)}
ARRAY_X = TRUNK_X[GATE_ORDER[-1]] + 1.6

# Logic heights from the bottom edge
PTAP = (1.6, 2.6)
LOWER_TRACKS = {"pbias": 3.0, "gate": 3.6, "bit": 4.2, "trim_n": 4.8}
NMOS_Y = 5.6
MIDDLE_TRACKS = {net: NMOS_Y + offset for net, offset in (("trim", 2.1), ("trim_n", 2.7), ("bit", 3.3))}
NMOS_PAD = NMOS_Y + 1.5
PMOS_PAD = NMOS_Y + 3.95
PMOS_Y = NMOS_Y + 4.81
UPPER_TRACKS = {net: PMOS_Y + offset for net, offset in (("trim_n", 1.5), ("bit", 2.1), ("gate", 2.7), ("pbias", 3.3))}
LOGIC_TAP = (PMOS_Y + 4.0, PMOS_Y + 5.0)
LINK_TRACKS = {f"gate{bit}": LOGIC_TAP[1] + 0.8 + k * TRACK_PITCH for k, bit in enumerate(BITS)}
ARRAY_Y = max(LINK_TRACKS.values()) + TRACK + 0.6

# Column of each logic device in a slice, and of each net's riser (M3)
COLUMNS = {"xmp_in": 0.0, "xmp_on": 2.0, "xmp_off": 4.0, "xmp_pass": 6.0, "xmn_in": 0.0, "xmn_on": 2.0, "xmn_pass": 4.0}
TERMINALS = {"xmp_in": ("vdd", "trim", "trim_n"), "xmn_in": ("vss", "trim", "trim_n"),
             "xmp_on": ("vdd", "trim_n", "bit"), "xmn_on": ("vss", "trim_n", "bit"),
             "xmp_off": ("vdd", "bit", "gate"), "xmp_pass": ("pbias", "trim_n", "gate"), "xmn_pass": ("pbias", "bit", "gate")}
RISERS = {"trim": 1.5, "trim_n": 3.5, "bit": 5.5, "gate": 7.6}

# Array widths set the right trunks
widths = {output: (ARRAY[output][1] + 2) * (CELL[output][1][2] - CELL[output][1][0] + UNIT_GAP) for output in OUTPUTS}
logic_right = ARRAY_X + len(BITS) * SLICE_PITCH + 3.0
OUT_X = snap(max(ARRAY_X + 0.6 + max(widths.values()), logic_right) + 1.0)
VDD_X = OUT_X + 1.2
WIDTH = snap(VDD_X + 1.5)


def track(y, x1, x2, height=TRACK):
    box("Metal2", x1, y, x2, y + height)


def trunk_via(x, y, height=TRACK):
    via("Via2", x, y + height / 2)


def draw_array(output, y):
    """One output's unit array with its ties, dummies and tracks; return its top and its rows' span."""
    cell, active, strips, fingers = CELL[output]
    unit_width, unit_height = active[2] - active[0], active[3] - active[1]
    pitch_x = snap(unit_width + UNIT_GAP)
    rows, columns = ARRAY[output]
    pattern = centroid(rows, columns, UNITS[output][1], (pitch_x, unit_height + 2.4))
    x0 = snap(ARRAY_X + 0.6)
    x_end = x0 + (columns + 2) * pitch_x - UNIT_GAP
    net = OUTPUTS[output]
    vdd_spans, out_spans = [], []

    def tap(y_below):
        middle = snap(y_below + 1.3)
        ntap(x0 - 0.3, middle - 0.5, x_end + 0.3, middle + 0.5)
        box("Metal1", x_end, middle - 0.5, VDD_X + TRUNK / 2, middle + 0.5)
        stack("Metal1", "Metal3", VDD_X - TRUNK / 2, middle - 0.5, VDD_X + TRUNK / 2, middle + 0.5)
        return middle

    def unit_row(kinds, y0):
        nets = [name for name in GATE_ORDER if name in {GATES[kind] for kind in kinds if kind}]
        tracks = {name: snap(y0 + unit_height + 0.75 + k * TRACK_PITCH) for k, name in enumerate(nets)}
        vdd_y, out_y = y0 + 0.3, y0 + unit_height - 0.8
        for j, kind in enumerate(kinds):
            x = x0 + j * pitch_x
            place(cell, x - active[0], y0 - active[1])

            # Join the fingers by a poly bar above the unit
            bar = (x + fingers[0][0] - active[0], x + fingers[-1][1] - active[0])
            box("GatPoly", bar[0], y0 + unit_height + 0.14, bar[1], y0 + unit_height + 0.6)
            for left, right in fingers:
                centre = x + (left + right) / 2 - active[0]
                box("Cont", centre - 0.08, y0 + unit_height + 0.29, centre + 0.08, y0 + unit_height + 0.45)
            strip0 = (x + strips[0][0] - active[0], x + strips[0][1] - active[0])
            box("Metal1", strip0[0] if kind is None else bar[0], y0 + unit_height + 0.24, bar[1], y0 + unit_height + 0.5)

            # Take sources to vdd, drains to the output, and a dummy's every terminal to vdd
            for k, (left, right) in enumerate(strips):
                centre = x + (left + right) / 2 - active[0]
                y_pad = vdd_y + 0.25 if k % 2 == 0 or kind is None else out_y + 0.25
                box("Metal1", centre - 0.15, y_pad - 0.2, centre + 0.15, y_pad + 0.2)
                via("Via1", centre, y_pad)
            if kind is None:
                box("Metal1", strip0[0], y0 + unit_height - 0.3, strip0[1], y0 + unit_height + 0.3)
                continue

            # Drop the gate to its net's track
            gate_track = tracks[GATES[kind]]
            centre = snap(x + unit_width / 2)
            box("Metal1", centre - 0.15, y0 + unit_height + 0.24, centre + 0.15, gate_track + TRACK)
            via("Via1", centre, gate_track + TRACK / 2)

        # Run the row's tracks to the trunks
        track(vdd_y, x0, VDD_X + TRUNK / 2, 0.5)
        trunk_via(VDD_X, vdd_y, 0.5)
        vdd_spans.append(vdd_y)
        if any(kinds):
            track(out_y, x0, OUT_X + TRUNK / 2, 0.5)
            trunk_via(OUT_X, out_y, 0.5)
            out_spans.append(out_y)
        for name, y_track in tracks.items():
            last = max(j for j, kind in enumerate(kinds) if kind and GATES[kind] == name)
            track(y_track, TRUNK_X[name] - TRUNK / 2, x0 + last * pitch_x + unit_width / 2 + 0.3)
            trunk_via(TRUNK_X[name], y_track)
        top = y0 + unit_height + (0.75 + len(nets) * TRACK_PITCH - TRACK if nets else 0.6)
        return top, y0 + unit_height + 0.75

    # Stack ties, dummy rows and unit rows
    taps = [tap(y)]
    dummy = [None] * (columns + 2)
    y0 = snap(taps[-1] + 1.3)
    psd_start = y0 - 0.3
    row_groups = groups(rows)
    first_row = [0]
    for size in row_groups:
        first_row.append(first_row[-1] + size)
    for g, size in enumerate(row_groups):
        lines = [[None] + pattern[r] + [None] for r in range(first_row[g], first_row[g + 1])]
        if g == 0:
            lines = [dummy] + lines
        if g == len(row_groups) - 1:
            lines = lines + [dummy]
        for kinds in lines:
            top, psd_top = unit_row(kinds, y0)
            y0 = snap(max(top + 0.45, psd_top + 0.45))
        box("pSD", x0 - 0.18, psd_start, x_end + 0.18, psd_top)
        taps.append(tap(max(top, psd_top)))
        y0 = snap(taps[-1] + 1.3)
        psd_start = y0 - 0.3
    box("NWell", x0 - 0.6, taps[0] - 0.7, x_end + 0.6, taps[-1] + 0.7)

    # Join the rows' drains on the output trunk
    box("Metal3", OUT_X - TRUNK / 2, min(out_spans), OUT_X + TRUNK / 2, max(out_spans) + 0.5)
    return taps[-1] + 0.7, (taps[0], taps[-1]), (min(out_spans), max(out_spans) + 0.5), pattern


def logic_device(name, bit, x):
    """One buffer or switch device with its gate brought out on poly; return its terminals' x and y."""
    model, count, (width, length, fingers) = SIZES[("trim_dac", f"{name}{bit}")]
    require(count == 1 and fingers == 1, f"{name}{bit} must be one single-finger device")
    cell = mos(model, width, length, fingers)
    active, strips, gates = mos_parts(cell)
    pmos = model.endswith("pmos")
    y0 = PMOS_Y if pmos else NMOS_Y
    place(cell, x - active[0], y0 - active[1])
    height = active[3] - active[1]
    left, right = [(x + (a + b) / 2 - active[0]) for a, b in strips]
    gate = (x + gates[0][0] - active[0], x + gates[0][1] - active[0])
    centre = (gate[0] + gate[1]) / 2
    pad = PMOS_PAD if pmos else NMOS_PAD
    if pmos:
        box("GatPoly", gate[0], pad + 0.2, gate[1], y0)
    else:
        box("GatPoly", gate[0], y0 + height, gate[1], pad + 0.16)
    box("GatPoly", centre - 0.18, pad, centre + 0.18, pad + 0.36)
    box("Cont", centre - 0.08, pad + 0.1, centre + 0.08, pad + 0.26)
    box("Metal1", centre - 0.15, pad + 0.05, centre + 0.15, pad + 0.31)
    edge = y0 + height if pmos else y0
    return {"left": (left, edge), "gate": (centre, pad + 0.18), "right": (right, edge)}, pmos


def draw_logic():
    """Pin buffers and gate switches, one slice a bit, between the vss rail and the arrays."""
    for s, bit in enumerate(BITS):
        x_slice = ARRAY_X + 0.6 + s * SLICE_PITCH
        reach = {net: [] for net in ("trim", "trim_n", "bit", "gate", "pbias")}
        for name, column in COLUMNS.items():
            terminals, pmos = logic_device(name, bit, x_slice + column)
            for (where, (x, y)), net in zip(terminals.items(), TERMINALS[name]):
                if where == "gate":
                    target = MIDDLE_TRACKS[net]
                    box("Metal1", x - 0.15, min(y, target), x + 0.15, max(y, target + TRACK))
                    via("Via1", x, target + TRACK / 2)
                    reach[net].append(("middle", x))
                    continue
                if net in ("vdd", "vss"):
                    end = LOGIC_TAP[0] + 0.1 if net == "vdd" else PTAP[1] - 0.1
                    box("Metal1", x - 0.08, min(y, end), x + 0.08, max(y, end))
                    continue
                tracks = UPPER_TRACKS if pmos else LOWER_TRACKS
                target = tracks[net]
                box("Metal1", x - 0.08, min(y, target), x + 0.08, max(y, target + TRACK))
                box("Metal1", x - 0.15, target, x + 0.15, target + TRACK)
                via("Via1", x, target + TRACK / 2)
                reach[net].append(("upper" if pmos else "lower", x))

        # Run each slice net's tracks to its riser and join them on M3
        heights = {"upper": UPPER_TRACKS, "middle": MIDDLE_TRACKS, "lower": LOWER_TRACKS}
        for net in ("trim", "trim_n", "bit", "gate"):
            riser = x_slice + RISERS[net]
            ys = []
            for channel in ("lower", "middle", "upper"):
                xs = [x for where, x in reach[net] if where == channel]
                if not xs:
                    continue
                y = heights[channel][net]
                track(y, min(xs + [riser]) - 0.3, max(xs + [riser]) + 0.3)
                trunk_via(riser, y)
                ys.append(y)
            if net == "trim":
                ys.append(0.0)
                box("Metal2", riser - 0.6, 0.0, riser + 0.6, 1.2)
                via("Via2", riser, 0.6)
                label("Metal2", f"trim{bit}", riser, 0.6)
            if net == "gate":
                link = LINK_TRACKS[f"gate{bit}"]
                ys.append(link)
                track(link, TRUNK_X[f"gate{bit}"] - TRUNK / 2, riser + 0.3)
                trunk_via(riser, link)
                trunk_via(TRUNK_X[f"gate{bit}"], link)
            box("Metal3", riser - 0.2, min(ys), riser + 0.2, max(ys) + TRACK)

    # Run pbias along both switch channels to its trunk
    x_last = ARRAY_X + 0.6 + len(BITS) * SLICE_PITCH
    for y in (LOWER_TRACKS["pbias"], UPPER_TRACKS["pbias"]):
        track(y, TRUNK_X["pbias"] - TRUNK / 2, x_last)
        trunk_via(TRUNK_X["pbias"], y)

    # Tie the substrate under the NMOS and the PMOS well to vdd
    x_left = ARRAY_X + 0.2
    tie(x_left, PTAP[0], logic_right, PTAP[1])
    stack("Metal1", "Metal5", logic_right - 2.0, PTAP[0], logic_right, PTAP[1])
    box("Metal5", logic_right - 2.0, 0.0, logic_right, PTAP[1])
    ntap(x_left, LOGIC_TAP[0], logic_right, LOGIC_TAP[1])
    box("Metal1", logic_right, LOGIC_TAP[0], VDD_X + TRUNK / 2, LOGIC_TAP[1])
    stack("Metal1", "Metal3", VDD_X - TRUNK / 2, LOGIC_TAP[0], VDD_X + TRUNK / 2, LOGIC_TAP[1])
    box("NWell", x_left - 0.3, PMOS_Y - 0.45, logic_right + 0.3, LOGIC_TAP[1] + 0.3)
    return LOGIC_TAP


# Draw the logic, then the iref_ef array above it and the iref_cb array on top
logic_tap = draw_logic()
ef_top, ef_taps, ef_out, ef_pattern = draw_array("ef", ARRAY_Y)
cb_top, cb_taps, cb_out, cb_pattern = draw_array("cb", ef_top + 0.7)

# Close the block with the supply rails
HEIGHT = snap(cb_top + RAIL - 2.0)
box("Metal5", 0.0, 0.0, WIDTH, RAIL)
box("Metal5", 0.0, HEIGHT - RAIL, WIDTH, HEIGHT)
label("Metal5", "vss", WIDTH / 2, RAIL / 2)
label("Metal5", "vdd", WIDTH / 2, HEIGHT - RAIL / 2)
box("Metal3", VDD_X - TRUNK / 2, logic_tap[0], VDD_X + TRUNK / 2, HEIGHT - 0.5)
stack("Metal3", "Metal5", VDD_X - TRUNK / 2, HEIGHT - RAIL + 0.2, VDD_X + TRUNK / 2, HEIGHT - 0.5)

# Run the gate trunks up both arrays and land pbias on the left edge
for net, x in TRUNK_X.items():
    bottom = LOWER_TRACKS["pbias"] if net == "pbias" else LINK_TRACKS[net]
    box("Metal3", x - TRUNK / 2, bottom, x + TRUNK / 2, cb_taps[1])
pbias_y = snap((ef_taps[0] + ef_taps[1]) / 2 - PIN / 2)
box("Metal4", 0.0, pbias_y, PIN, pbias_y + PIN)
cuts("Via3", 0.19, 0.29, 0.06, TRUNK_X["pbias"] - TRUNK / 2, pbias_y, TRUNK_X["pbias"] + TRUNK / 2, pbias_y + PIN)
label("Metal4", "pbias", PIN / 2 - 0.6, pbias_y + PIN / 2)

# Land both outputs on the right edge
for net, span in (("iref_cb", cb_out), ("iref_ef", ef_out)):
    y = snap((span[0] + span[1]) / 2 - PIN / 2)
    box("Metal4", OUT_X - TRUNK / 2, y, WIDTH, y + PIN)
    cuts("Via3", 0.19, 0.29, 0.06, OUT_X - TRUNK / 2, y, OUT_X + TRUNK / 2, y + PIN)
    label("Metal4", net, WIDTH - PIN / 2, y + PIN / 2)

# Drop the npn13G2 cell that draw.start loads, which this block does not use
layout.prune_cell(draw.npn.cell_index(), -1)

bounds = top.dbbox()
require((round(bounds.left, 3), round(bounds.bottom, 3), round(bounds.right, 3), round(bounds.top, 3))
        == (0.0, 0.0, WIDTH, HEIGHT), f"the drawing spills past its rails ({bounds})")
draw.write(OUTPUT)
for output, pattern in (("cb", cb_pattern), ("ef", ef_pattern)):
    print(f"trim_dac: {OUTPUTS[output]} array, top row first (B base, 3 to 0 the binary cells, d dummy):")
    rows = [["d"] + [("B" if kind == "base" else kind[-1]) for kind in row] + ["d"] for row in pattern]
    for row in reversed(rows):
        print("  " + " ".join(row))
print(f"trim_dac: {WIDTH:.1f} x {HEIGHT:.1f} um, written to {OUTPUT}")
