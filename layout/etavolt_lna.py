# Etavolt top level layout

import re
from pathlib import Path

import draw
import lef
from draw import CUTS, LAYERS, box, cuts, fail, label, pya, require, snap, stack

BLOCKS = Path("build/layout")
SCHEMATIC = Path("design/etavolt_lna.sp")
OUTPUT = Path("build/layout/etavolt_lna.gds")
ABSTRACT = Path("build/layout/etavolt_lna.lef")

# Pin contract of the leaves, in their own orientation: port, metal, edge, least depth (um)
CONTRACT = {
    "bias_ptat": [("vdd", "Metal5", "top", 4.0), ("vss", "Metal5", "bottom", 4.0), ("pbias", "Metal4", "right", 2.0)],
    "trim_dac": [("vdd", "Metal5", "top", 2.0), ("vss", "Metal5", "bottom", 2.0), ("pbias", "Metal4", "left", 2.0),
                 ("iref_cb", "Metal4", "right", 2.0), ("iref_ef", "Metal4", "right", 2.0)]
                + [(f"trim{bit}", "Metal2", "bottom", 1.0) for bit in (3, 2, 1, 0)],
}
RAILS = ("vdd", "vss")

# Ports of the macro: direction and use in the abstract
PORTS = {"rfin": ("INPUT", "ANALOG"), "rfout": ("OUTPUT", "ANALOG"), "emit1": ("INOUT", "ANALOG"),
         "efoot": ("INOUT", "ANALOG"), "tank": ("INOUT", "ANALOG"), "emit": ("INOUT", "ANALOG"),
         "efoot2": ("INOUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
PORTS.update({f"trim{bit}": ("INPUT", "SIGNAL") for bit in range(4)})

# Floorplan (um)
# The leaves sit under the core, mirrored so that the DAC's outputs face a strip along the macro's
# left edge, which carries iref_cb, iref_ef and vdd up to the core's lower left corner.
STRIP = 20.0
LEAF_GAP = 10.0
CHANNEL = 12.0
VDD_TRACK = (2.0, 6.0)
IREF_TRACKS = {"iref_ef": 10.0, "iref_cb": 15.0}
TURN = 1.2
LANDING = 30.0
RF_ROUTE = 2.0
PAD = 3.0
# TopMetal2 beside a line wider than 5 um over a run above 50 um keeps 5 um away.
WIDE_SPACE = 5.5
LINE_SPACE = 3.0
VDD_LINE = 4.0
IREF_LINE = 2.0


def ports_of(path, subcircuit):
    text = re.sub(r"\n\+", " ", path.read_text())
    found = re.search(rf"(?im)^\.subckt\s+{subcircuit}\s+(.*)$", text)
    if not found:
        fail(f"{path} has no subcircuit {subcircuit}")
    return found.group(1).split()


def probe(point):
    x, y = round(point.x / layout.dbu), round(point.y / layout.dbu)
    return pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))


def leaf_pins(cell, name):
    """Pin boxes of a leaf from its labels, in its own coordinates, checked against the contract."""
    bounds = cell.dbbox()
    texts = {}
    for text, metal, point in draw.labels(cell):
        texts.setdefault(text, []).append((metal, point))
    pins = {}
    for port, metal, edge, depth in CONTRACT[name]:
        found = [point for label_metal, point in texts.get(port, []) if label_metal == metal]
        if not found:
            fail(f"{name}: no {port} label on {metal}'s pin purpose ({LAYERS[metal][0]}/{draw.PIN_PURPOSE})")
        piece = draw.flat_region(cell, LAYERS[metal]).interacting(probe(found[0]))
        if piece.is_empty():
            fail(f"{name}: no {metal} under the {port} label at ({found[0].x:g}, {found[0].y:g})")
        band = {"top": (bounds.left, bounds.top - depth, bounds.right, bounds.top),
                "bottom": (bounds.left, bounds.bottom, bounds.right, bounds.bottom + depth),
                "left": (bounds.left, bounds.bottom, bounds.left + depth, bounds.top),
                "right": (bounds.right - depth, bounds.bottom, bounds.right, bounds.top)}[edge]
        part = piece & draw.um_region(*band)
        if part.is_empty():
            fail(f"{name}: {port} does not reach the {edge} edge on {metal}")
        pin = part.bbox().to_dtype(layout.dbu)
        if port in RAILS:
            # Take the rail at its full width, up to 10 um, where the contract gives only its least.
            for deeper in (10.0 - 0.25 * step for step in range(int((10.0 - depth) / 0.25))):
                inner = {"top": (pin.left, pin.top - deeper, pin.right, pin.top),
                         "bottom": (pin.left, pin.bottom, pin.right, pin.bottom + deeper)}[edge]
                if (draw.um_region(*inner) - piece).is_empty():
                    pin = pya.DBox(*inner)
                    break
        across = pin.width() if edge in ("top", "bottom") else pin.height()
        deep = pin.height() if edge in ("top", "bottom") else pin.width()
        if deep < depth - 1e-6 or across < depth - 1e-6:
            fail(f"{name}: {port} is {pin.width():g} by {pin.height():g} um at the {edge} edge, under {depth:g} um")
        if port in RAILS and across < 0.9 * bounds.width():
            fail(f"{name}: the {port} rail covers {across:g} of the {bounds.width():g} um {edge} edge")
        pins[port] = pin
        print(f"{name}: {port} on {metal} at the {edge} edge, {pin.width():g} by {pin.height():g} um")
    return pins


def corner(region, half, keys):
    """Centre of the least-eroded pad inside a region, pushed to one corner: keys name the directions."""
    eroded = region.sized(-round(half / layout.dbu))
    if eroded.is_empty():
        fail(f"no room for a {2 * half:g} um pad inside the net's metal at {draw.region_box(region)}")
    signs = {"right": (1, 0), "left": (-1, 0), "top": (0, 1), "bottom": (0, -1)}

    def rank(point):
        return tuple(signs[key][0] * point.x + signs[key][1] * point.y for key in keys)

    points = [point for polygon in eroded.each() for point in polygon.each_point_hull()]
    best = max(points, key=rank)
    return best.x * layout.dbu, best.y * layout.dbu


def centre(region, half):
    eroded = region.sized(-round(half / layout.dbu))
    if eroded.is_empty():
        fail(f"no room for a {2 * half:g} um landing inside the net's metal at {draw.region_box(region)}")
    largest = max(eroded.each(), key=lambda polygon: polygon.area())
    middle = largest.bbox().center()
    return snap(middle.x * layout.dbu), snap(middle.y * layout.dbu)


def drop(x, y, size=PAD):
    """TopMetal2 pad on TopMetal1 below, with TopVia2 cuts."""
    half = size / 2
    box("TopMetal2", x - half, y - half, x + half, y + half)
    cuts(*CUTS["TopMetal1"], x - half, y - half, x + half, y + half)
    return (x - half, y - half, x + half, y + half)


def clear(metal, area, net, blocks):
    """Stop when a box of a route touches another net's metal in the blocks."""
    space = {"TopMetal1": 1.64, "TopMetal2": 2.0}.get(metal, 0.3)
    others = blocks[metal] - net.get(metal, pya.Region())
    grown = draw.um_region(area[0] - space, area[1] - space, area[2] + space, area[3] + space)
    if not (others & grown).is_empty():
        fail(f"the {metal} route at {tuple(round(value, 3) for value in area)} runs into another net's metal")


layout, top = draw.start("etavolt_lna", kit_npn=False)
schematic_ports = ports_of(SCHEMATIC, "etavolt_lna")
require(set(schematic_ports) == set(PORTS), f"{SCHEMATIC} has the ports {' '.join(schematic_ports)}")

# Read the blocks, each into a cell of its own
core = draw.read_block(BLOCKS / "lna_core.gds", "lna_core")
dac = draw.read_block(BLOCKS / "trim_dac.gds", "trim_dac")
bias = draw.read_block(BLOCKS / "bias_ptat.gds", "bias_ptat")
dac_pins = leaf_pins(dac, "trim_dac")
bias_pins = leaf_pins(bias, "bias_ptat")

# Place the leaves side by side on the bottom edge, mirrored, and the core above them
dac_box, bias_box, core_box = dac.dbbox(), bias.dbbox(), core.dbbox()
dac_at = draw.place_block(dac, STRIP, 0.0, mirror=True)
bias_left = STRIP + dac_box.width() + LEAF_GAP
bias_at = draw.place_block(bias, bias_left, 0.0, mirror=True)
leaves_top = max(dac_box.height(), bias_box.height())
core_bottom = snap(leaves_top + CHANNEL)
core_at = draw.place_block(core, STRIP, core_bottom)
dac_pins = {port: dac_at * pin for port, pin in dac_pins.items()}
bias_pins = {port: bias_at * pin for port, pin in bias_pins.items()}
core_left, core_right = STRIP, STRIP + core_box.width()
height = snap(core_bottom + core_box.height())

# Metal of the blocks, and the core's nets traced from its labels
blocks = {metal: pya.Region() for metal in draw.METALS}
for cell, transform in ((core, core_at), (dac, dac_at), (bias, bias_at)):
    for metal in draw.METALS:
        blocks[metal] += draw.flat_region(cell, LAYERS[metal], transform)
core_labels = {}
for text, metal, point in draw.labels(core, core_at):
    core_labels.setdefault(text, (metal, point))
core_nets = {}
for net in ("rfin", "emit1", "efoot", "tank", "emit", "efoot2", "rfout", "iref_cb", "iref_ef", "vdd", "vss"):
    if net not in core_labels:
        fail(f"lna_core has no {net} label")
    core_nets[net] = draw.net_region(core, *core_labels[net], core_at)
for metal in ("TopMetal1", "TopMetal2"):
    for cell, transform, name in ((dac, dac_at, "trim_dac"), (bias, bias_at, "bias_ptat")):
        require(draw.flat_region(cell, LAYERS[metal], transform).is_empty(),
                f"{name} draws {metal}, which the top level keeps for its own routes")
pins = {}

# Find the core's ground bar and stack the route lines above it
bar = max(core_nets["vss"]["TopMetal2"].each(), key=lambda polygon: polygon.bbox().width()).bbox().to_dtype(layout.dbu)
vdd_line = (bar.top + WIDE_SPACE, bar.top + WIDE_SPACE + VDD_LINE)
ef_line = (vdd_line[1] + LINE_SPACE, vdd_line[1] + LINE_SPACE + IREF_LINE)
cb_line = (ef_line[1] + LINE_SPACE, ef_line[1] + LINE_SPACE + IREF_LINE)

# Join the leaves' rails across the gap, and pbias with a jog in the middle of the gap
gap = (STRIP + dac_box.width(), bias_left)
for port in RAILS:
    low, high = sorted((dac_pins[port], bias_pins[port]), key=lambda pin: pin.bottom)
    box("Metal5", gap[0], dac_pins[port].bottom, gap[0] + 1.0, dac_pins[port].top)
    box("Metal5", gap[1] - 1.0, bias_pins[port].bottom, gap[1], bias_pins[port].top)
    box("Metal5", gap[0] + 0.5, low.bottom, gap[1] - 0.5, high.top)
    require(gap[1] - gap[0] >= 3.0, "the leaves stand too close for their rails' jumper")
middle = (gap[0] + gap[1]) / 2
for pin in (dac_pins["pbias"], bias_pins["pbias"]):
    centre_y = pin.center().y
    box("Metal4", min(middle - 0.5, pin.left), centre_y - 0.5, max(middle + 0.5, pin.right), centre_y + 0.5)
box("Metal4", middle - 0.5, min(dac_pins["pbias"].center().y, bias_pins["pbias"].center().y) - 0.5,
    middle + 0.5, max(dac_pins["pbias"].center().y, bias_pins["pbias"].center().y) + 0.5)

# Take iref_cb and iref_ef from the DAC's left edge up the strip and over the core to its reference capacitors
require(abs(dac_pins["iref_cb"].center().y - dac_pins["iref_ef"].center().y) >= 3.0,
        "the DAC's iref_cb and iref_ef pins lie too close for the strip's tracks")
for port, line in (("iref_cb", cb_line), ("iref_ef", ef_line)):
    pin, x = dac_pins[port], IREF_TRACKS[port]
    y_pin, y_line = pin.center().y, (line[0] + line[1]) / 2
    require(y_pin < y_line, f"the DAC's {port} pin lies above the core's entry")
    box("Metal4", x - 0.5, y_pin - 0.5, pin.left + 0.5, y_pin + 0.5)
    cuts(*CUTS["Metal3"], x - 0.5, y_pin - 0.5, x + 0.5, y_pin + 0.5)
    box("Metal3", x - 0.5, y_pin - 0.5, x + 0.5, y_line)
    stack("Metal3", "TopMetal2", x - TURN, y_line - TURN, x + TURN, y_line + TURN)
    net = core_nets[port]
    pad_x, pad_y = corner(net["TopMetal1"], PAD / 2, ("bottom", "left"))
    pad = drop(pad_x, pad_y)
    route = (x - TURN, line[0], pad_x + IREF_LINE / 2, line[1])
    rise = (pad_x - IREF_LINE / 2, line[0], pad_x + IREF_LINE / 2, pad[1])
    for part in (route, rise):
        clear("TopMetal2", part, net, blocks)
        box("TopMetal2", *part)
    print(f"{port}: DAC pin at y {y_pin:g}, core entry at y {y_line:g}, capacitor pad at ({pad_x:g}, {pad_y:g})")

# Land vdd on TopMetal2 over C_VDD, and feed the leaves' rails from it up the strip
vdd_net = core_nets["vdd"]
land_x, land_y = centre(vdd_net["TopMetal1"], LANDING / 2)
vdd_landing = (land_x - LANDING / 2, land_y - LANDING / 2, land_x + LANDING / 2, land_y + LANDING / 2)
clear("TopMetal2", vdd_landing, vdd_net, blocks)
box("TopMetal2", *vdd_landing)
cuts(*CUTS["TopMetal1"], *vdd_landing)
pins["vdd"] = [("TopMetal2", vdd_landing)]
rise = (vdd_landing[0], vdd_line[0], vdd_landing[0] + VDD_LINE, vdd_landing[1])
route = (VDD_TRACK[0], vdd_line[0], rise[2], vdd_line[1])
rail = dac_pins["vdd"]
feed = (VDD_TRACK[0], rail.bottom, VDD_TRACK[1], vdd_line[1])
for part in (rise, route):
    clear("TopMetal2", part, vdd_net, blocks)
box("TopMetal2", *rise)
box("TopMetal2", *route)
box("TopMetal2", *feed)
box("TopMetal2", VDD_TRACK[0], rail.bottom, STRIP + 12.0, rail.top)
stack("Metal5", "TopMetal2", STRIP + 1.0, rail.bottom, STRIP + 12.0, rail.top)

# Land rfin on TopMetal2 over C_DC, reaching left towards the macro's edge
rfin_stack = max(core_nets["rfin"]["TopMetal2"].each(), key=lambda polygon: polygon.area()).bbox().to_dtype(layout.dbu)
rfin_landing = (rfin_stack.right - LANDING, rfin_stack.bottom - 5.0, rfin_stack.right, rfin_stack.bottom - 5.0 + LANDING)
clear("TopMetal2", rfin_landing, core_nets["rfin"], blocks)
box("TopMetal2", *rfin_landing)
pins["rfin"] = [("TopMetal2", rfin_landing)]

# Land rfout right of the core's own landing, and vss right of the ground bar
rfout_stack = max(core_nets["rfout"]["TopMetal2"].each(), key=lambda polygon: polygon.area()).bbox().to_dtype(layout.dbu)
require(abs(rfout_stack.right - core_right) < 0.01, "the core's rfout landing no longer reaches its right edge")
rfout_landing = (rfout_stack.right - 2.0, rfout_stack.center().y - LANDING / 2, rfout_stack.right - 2.0 + LANDING,
                 rfout_stack.center().y + LANDING / 2)
box("TopMetal2", *rfout_landing)
pins["rfout"] = [("TopMetal2", rfout_landing)]
require(abs(bar.right - core_right) < 0.01, "the core's ground bar no longer reaches its right edge")
vss_landing = (bar.right - 2.0, bar.bottom, bar.right - 2.0 + LANDING, bar.bottom + LANDING)
box("TopMetal2", *vss_landing)
pins["vss"] = [("TopMetal2", vss_landing)]
require(vss_landing[3] + 2.0 < rfout_landing[1], "the vss and rfout landings run into each other")

# Drop vss from its landing to the leaves' bottom rails
rails = pya.Region()
for pin in (dac_pins["vss"], bias_pins["vss"]):
    rails += draw.um_region(pin.left, pin.bottom, pin.right, pin.top)
rails += draw.um_region(gap[0], min(dac_pins["vss"].bottom, bias_pins["vss"].bottom), gap[1],
                        max(dac_pins["vss"].top, bias_pins["vss"].top))
rails.merge()
strap = (vss_landing[0] + 2.0, 0.0, vss_landing[2], vss_landing[1])
foot = (rails & draw.um_region(strap[0], strap[1], strap[2], min(pin.top for pin in (dac_pins["vss"], bias_pins["vss"]))))
require(not foot.is_empty() and foot.bbox().width() * layout.dbu >= 2.4, "the vss strap misses the leaves' bottom rails")
box("TopMetal2", *strap)
stack("Metal5", "TopMetal2", *draw.region_box(foot))

# Bring the inductor pins to the edges: emit1 and efoot left, tank and emit up, efoot2 right
emit1 = core_nets["emit1"]["Metal4"].bbox().to_dtype(layout.dbu)
emit1_y = emit1.center().y
emit1_route = (0.0, emit1_y - 0.5, emit1.left + 1.0, emit1_y + 0.5)
clear("Metal4", emit1_route, core_nets["emit1"], blocks)
box("Metal4", *emit1_route)
pins["emit1"] = [("Metal4", (0.0, emit1_y - 0.5, 2.0, emit1_y + 0.5))]

pad_x, upper = corner(core_nets["efoot"]["TopMetal1"], PAD / 2, ("left", "top"))
pad_y = snap((upper + corner(core_nets["efoot"]["TopMetal1"], PAD / 2, ("left", "bottom"))[1]) / 2)
drop(pad_x, pad_y)
efoot_route = (0.0, pad_y - RF_ROUTE / 2, pad_x, pad_y + RF_ROUTE / 2)
clear("TopMetal2", efoot_route, core_nets["efoot"], blocks)
box("TopMetal2", *efoot_route)
pins["efoot"] = [("TopMetal2", (0.0, pad_y - RF_ROUTE / 2, 2.0, pad_y + RF_ROUTE / 2))]
require(efoot_route[1] > cb_line[1] + LINE_SPACE, "efoot's route runs into iref_cb's line")

for port in ("tank", "emit"):
    pad_x, pad_y = corner(core_nets[port]["TopMetal1"], PAD / 2, ("top", "right"))
    drop(pad_x, pad_y)
    route = (pad_x - RF_ROUTE / 2, pad_y, pad_x + RF_ROUTE / 2, height)
    clear("TopMetal2", route, core_nets[port], blocks)
    box("TopMetal2", *route)
    pins[port] = [("TopMetal2", (route[0], height - 2.0, route[2], height))]

width = snap(max(rfout_landing[2], vss_landing[2], bias_left + bias_box.width()))
pad_x, pad_y = corner(core_nets["efoot2"]["TopMetal1"], PAD / 2, ("right", "top"))
drop(pad_x, pad_y)
efoot2_route = (pad_x, pad_y - RF_ROUTE / 2, width, pad_y + RF_ROUTE / 2)
clear("TopMetal2", efoot2_route, core_nets["efoot2"], blocks)
box("TopMetal2", *efoot2_route)
require(efoot2_route[1] > vss_landing[3] + 2.0 and efoot2_route[3] < rfout_landing[1] - 2.0,
        "efoot2's route runs into a landing")
pins["efoot2"] = [("TopMetal2", (width - 2.0, efoot2_route[1], width, efoot2_route[3]))]

# Bring the trim pins out where the DAC puts them, on the bottom edge
for bit in range(4):
    pin = dac_pins[f"trim{bit}"]
    require(pin.bottom < 0.01, f"trim{bit} misses the macro's bottom edge")
    pins[f"trim{bit}"] = [("Metal2", (pin.left, 0.0, pin.right, pin.top))]

# Label every port on its pin shapes
for port, shapes in pins.items():
    for metal, area in shapes:
        box(metal, *area)
    metal, area = shapes[0]
    label(metal, port, (area[0] + area[2]) / 2, (area[1] + area[3]) / 2)
missing = sorted(set(PORTS) - set(pins))
require(not missing, f"no pin drawn for {', '.join(missing)}")

outside = [metal for metal in draw.METALS
           if not (draw.flat_region(top, LAYERS[metal]) - draw.um_region(0, 0, width, height)).is_empty()]
require(not outside, f"{', '.join(outside)} lies outside the macro's {width:g} by {height:g} um")
draw.write(OUTPUT)

# Write the abstract: pins as labelled, every other piece of metal as an obstruction
pin_regions = {metal: pya.Region() for metal in draw.METALS}
for shapes in pins.values():
    for metal, area in shapes:
        pin_regions[metal] += draw.um_region(*area)
obstructions = {}
for metal in draw.METALS:
    covered = draw.flat_region(top, LAYERS[metal]).sized(round(0.5 / layout.dbu))
    covered = (covered & draw.um_region(0, 0, width, height)) - pin_regions[metal]
    covered.merge()
    obstructions[metal] = [draw.region_box(pya.Region(piece)) for piece in covered.decompose_trapezoids_to_region(0).each()]
abstract_pins = [(port, *PORTS[port], pins[port]) for port in schematic_ports]
ABSTRACT.write_text(lef.macro_text("etavolt_lna", width, height, abstract_pins, obstructions))
print(f"etavolt_lna: {width:.1f} x {height:.1f} um, {len(pins)} pins, written to {OUTPUT} and {ABSTRACT}")
