# Drawing primitives shared by the layout scripts

import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PRIMITIVES = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

SIZES = {"npn13G2": ["nx"], "rppd": ["w", "l", "b"], "cap_cmim": ["w", "l"],
         "sg13_lv_pmos": ["w", "l", "ng"], "sg13_lv_nmos": ["w", "l", "ng"]}
UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, "": 1.0}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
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
CELL_HALF = 3.35

layout = None
top = None
index = {}
npn = None


def fail(message):
    raise SystemExit(f"error: {message}")


def require(condition, message):
    if not condition:
        fail(f"{message}; the sizes no longer fit the floorplan")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def number(text, where):
    found = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)([unmp]?)", text.strip().lower())
    if not found:
        fail(f"{where}: cannot read the size '{text}'")
    return float(found.group(1)) * UNITS[found.group(2)]


def read_devices(path, subcircuit):
    """Instances of one subcircuit, grouped by name: {name: (model, count, sizes)}."""
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = []
    for count, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((count, line))

    groups, inside, found = {}, False, False
    for count, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == subcircuit
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        where = f"{path}:{count}"
        if not keyword.startswith("x"):
            fail(f"{where}: cannot draw '{fields[0]}', only kit devices as subcircuit instances")
        words = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if not words or words[-1] not in SIZES:
            fail(f"{where}: cannot parse '{line}', the floorplan knows only {', '.join(SIZES)}")
        model = words[-1]
        missing = [key for key in SIZES[model] if key not in parameters]
        if missing:
            fail(f"{where}: {fields[0]} has no {', '.join(missing)}")
        sizes = tuple(number(parameters[key], where) for key in SIZES[model])
        name = re.sub(r"_[0-9]+$", "", keyword)
        if name in groups:
            other_model, other_count, other_sizes = groups[name]
            if (other_model, other_sizes) != (model, sizes):
                fail(f"{where}: {fields[0]} differs from the other {name} units")
            groups[name] = (model, other_count + 1, sizes)
        else:
            groups[name] = (model, 1, sizes)
    if not found:
        fail(f"{path} has no subcircuit {subcircuit}")
    return groups


def schematic_sizes(schematics, drawn):
    """Sizes of every device that a floorplan draws: {(subcircuit, name): (model, count, sizes)}.

    schematics is a list of (subcircuit, path) and drawn maps each subcircuit to {name: model}.
    """
    sizes = {}
    for subcircuit, path in schematics:
        groups = read_devices(path, subcircuit)
        for name, model in drawn[subcircuit].items():
            if name not in groups:
                fail(f"{path}: no {name} ({model}) in {subcircuit}, which the floorplan draws")
            if groups[name][0] != model:
                fail(f"{path}: {name} is a {groups[name][0]}, the floorplan draws a {model}")
            sizes[(subcircuit, name)] = groups[name]
        extra = sorted(set(groups) - set(drawn[subcircuit]))
        if extra:
            fail(f"{path}: the floorplan has no place for {', '.join(extra)} in {subcircuit}")
    return sizes


def start(name, kit_npn=True):
    """Open a new layout with one top cell, and the kit's npn13G2 cell loaded unless kit_npn is False."""
    global layout, top, index, npn
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    index = {layer: layout.layer(*pair) for layer, pair in LAYERS.items()}
    npn = None
    if kit_npn:
        library = pya.Layout()
        library.read(str(PRIMITIVES))
        npn = layout.create_cell("npn13G2")
        npn.copy_tree(library.cell("npn13G2"))
    return layout, top


def write(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(index[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(layer, size, space, margin, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1
    rows = int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1
    if columns < 1 or rows < 1 or x2 - x1 < size + 2 * margin - 1e-9 or y2 - y1 < size + 2 * margin - 1e-9:
        fail(f"no room for {layer} in ({x1:g}, {y1:g}; {x2:g}, {y2:g})")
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


def via_column(low, high, x, y):
    """One via of each level from low to high on the least pads, centred on x, y."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        half = {"Metal1": 0.15, "Metal5": 0.31, "TopMetal1": 0.82}.get(metal, 0.19)
        box(metal, x - half, y - half, x + half, y + half)
    for metal in levels[:-1]:
        layer, size = CUTS[metal][:2]
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strip_active(x1, y1, x2, y2):
    """The 0.78 um active strip along the long side of a tie's Metal1 rail, 0.3 um in from its ends."""
    if x2 - x1 > y2 - y1:
        middle = (y1 + y2) / 2
        return (x1 + 0.3, middle - 0.39, x2 - 0.3, middle + 0.39)
    middle = (x1 + x2) / 2
    return (middle - 0.39, y1 + 0.3, middle + 0.39, y2 - 0.3)


def tie(x1, y1, x2, y2):
    """Substrate tie strip, 0.78 um of p+ active under a Metal1 rail."""
    active = strip_active(x1, y1, x2, y2)
    box("Activ", *active)
    box("pSD", active[0] - 0.03, active[1] - 0.03, active[2] + 0.03, active[3] + 0.03)
    cuts("Cont", 0.16, 0.2, 0.14, *active)
    box("Metal1", x1, y1, x2, y2)


def ntap(x1, y1, x2, y2, well_margin=0.31):
    """N-well tie strip, 0.78 um of n+ active under a Metal1 rail, in n-well well_margin beyond the active."""
    active = strip_active(x1, y1, x2, y2)
    box("Activ", *active)
    box("NWell", active[0] - well_margin, active[1] - well_margin, active[2] + well_margin, active[3] + well_margin)
    cuts("Cont", 0.16, 0.2, 0.14, *active)
    box("Metal1", x1, y1, x2, y2)


def via(layer, x, y):
    """One cut of a via layer centred on x, y."""
    size = next(entry[1] for entry in CUTS.values() if entry[0] == layer)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    layer_number, _ = LAYERS[layer]
    top.shapes(layout.layer(layer_number, 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                 for key, value in parameters.items()})
    if cell is None:
        fail(f"the kit's PCell {name} did not load")
    return cell


def mos(model, width, length, fingers):
    """The kit's PCell of an sg13_lv MOS, from the schematic's total width, length and finger count."""
    names = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
    if model not in names:
        fail(f"no MOS PCell for {model}")
    return pcell(names[model], w=width, l=length, ng=round(fingers))


def mos_parts(cell):
    """A MOS PCell's active box and its source or drain strips and gate fingers as x ranges, left to right."""
    def spans(layer):
        return sorted({(round(shape.dbox.left, 3), round(shape.dbox.right, 3))
                       for shape in cell.shapes(layout.layer(*LAYERS[layer])).each() if shape.is_box()})
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    return (active.left, active.bottom, active.right, active.top), spans("Metal1"), spans("GatPoly")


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
        require(length > 2 * width, f"a folded rppd of w={width:g} is too short for {bends} bends")
    return pcell("rppd", w=width, l=snap(length), b=bends, ps="0.18u")


def folds(length, ends_apart, longest):
    """Bends for runs of at most longest: an even count puts the pins at opposite ends, an odd one together."""
    bends = max(0, math.ceil(length / longest) - 1)
    if bends % 2 == ends_apart:
        bends += 1
    return bends


def stripes(size, widest):
    """A wide rppd as parallel stripes of at most widest: (stripe cell, count)."""
    width, length = size
    count = math.ceil(width / widest - 1e-9)
    require(abs(width / count - snap(width / count)) < 1e-9,
            f"an rppd of w={width:g} splits into {count} stripes off the 5 nm grid")
    return resistor((width / count, length)), count


def capacitor(size, x, y):
    """cap_cmim with its Metal5 plate's lower left corner at x, y: return (plate, top plate)."""
    width, length = size
    x, y = snap(x), snap(y)
    place(pcell("cmim", w=width, l=length), x + 0.6, y + 0.6)
    return (x, y, x + width + 1.2, y + length + 1.2), (x + 1.0, y + 1.0, x + width + 0.2, y + length + 0.2)


def resistor_cell_width(cell):
    return cell.dbbox_per_layer(layout.layer(128, 0)).width()


def resistor_cell_height(cell):
    return cell.dbbox_per_layer(layout.layer(128, 0)).height()


def npn_unit(x, y, rotation=0):
    top.insert(pya.DCellInstArray(npn.cell_index(), pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))


def mos_at(kind, w, l, ng, x, y):
    """Place an sg13_lv MOS PCell with its active's lower left corner at x, y.

    Return (active, strips, gates) in um: the active box, the source and drain Metal1 strips and the gate
    poly boxes, each sorted left to right. The PCell draws no gate contact.
    """
    cell = pcell(kind, w=w, l=l, ng=ng)
    active = cell.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
    x, y = snap(x - active.left), snap(y - active.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def boxes(pair):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*pair)))
        found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
        return sorted((b.left + x, b.bottom + y, b.right + x, b.top + y) for b in found)

    return ((active.left + x, active.bottom + y, active.right + x, active.top + y),
            boxes(LAYERS["Metal1"]), boxes((5, 0)))


def gate_bar(gates, height=0.48):
    """Poly bar joining the tops of gates, contacted under a Metal1 bar; return the Metal1 bar."""
    x1, x2 = gates[0][0], gates[-1][2]
    y = max(gate[3] for gate in gates)
    top.shapes(layout.layer(5, 0)).insert(pya.DBox(snap(x1), snap(y), snap(x2), snap(y + height)))
    cuts("Cont", 0.16, 0.2, 0.08, x1, y + 0.08, x2, y + height - 0.08)
    bar = (x1, y + 0.11, x2, y + height - 0.11)
    box("Metal1", *bar)
    return bar


def well(x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(31, 0)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


# Levels above the drawn blocks

VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
MIM = (36, 0)
# Metal pin purpose, on which the blocks' labels stand
PIN_PURPOSE = 25


def read_block(path, name):
    """A drawn block's GDS, read into a layout of its own and copied in as a new cell.

    Cells of the same name in different blocks (npn13G2, PCell variants) get names of their own here.
    """
    path = Path(path)
    if not path.exists():
        fail(f"{path} does not exist; draw {name} first")
    source = pya.Layout()
    source.read(str(path))
    found = source.cell(name)
    if found is None:
        fail(f"{path} has no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(found)
    return cell


def place_block(cell, x, y, mirror=False):
    """Place a block with its bounding box's lower left corner at x, y, mirrored left to right if asked."""
    bounds = cell.dbbox()
    if mirror:
        transform = pya.DCplxTrans(1.0, 180, True, snap(x + bounds.right), snap(y - bounds.bottom))
    else:
        transform = pya.DCplxTrans(1.0, 0, False, snap(x - bounds.left), snap(y - bounds.bottom))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return transform


def flat_region(cell, layer, transform=None):
    """Every shape of a layer in a cell and below it, merged, in um of the level above."""
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    if transform is not None:
        region.transform(transform.to_itrans(layout.dbu))
    return region


def labels(cell, transform=None):
    """The texts on the metals' pin purpose in a cell's own shapes: [(text, metal, point)]."""
    found = []
    for metal in METALS:
        number = LAYERS[metal][0]
        shapes = cell.shapes(layout.layer(number, PIN_PURPOSE))
        for shape in shapes.each(pya.Shapes.STexts):
            point = pya.DPoint(shape.dtext.x, shape.dtext.y)
            found.append((shape.dtext.string, metal, transform * point if transform is not None else point))
    return found


def net_region(cell, metal, point, transform=None):
    """The metal of the net under a point, traced through the vias: {metal: Region} in nm of the level above.

    A TopVia1 on a MIM plate joins the capacitor's top plate to TopMetal1, not to Metal5, so it is left out.
    """
    metals = [flat_region(cell, LAYERS[name], transform) for name in METALS]
    vias = [flat_region(cell, LAYERS[name], transform) for name in VIAS]
    vias[VIAS.index("TopVia1")] -= flat_region(cell, MIM, transform)
    probe = pya.Region(pya.Box(round(point.x / layout.dbu) - 1, round(point.y / layout.dbu) - 1,
                               round(point.x / layout.dbu) + 1, round(point.y / layout.dbu) + 1))
    net = [pya.Region() for _ in METALS]
    net[METALS.index(metal)] = metals[METALS.index(metal)].interacting(probe)
    changed = True
    while changed:
        changed = False
        for level in range(len(METALS)):
            grown = net[level].dup()
            if level > 0:
                grown += metals[level].interacting(vias[level - 1].interacting(net[level - 1]))
            if level < len(METALS) - 1:
                grown += metals[level].interacting(vias[level].interacting(net[level + 1]))
            grown.merge()
            if grown.area() != net[level].area():
                net[level], changed = grown, True
    return dict(zip(METALS, net))


def region_box(region):
    """Bounding box of a region in nm, in um as (x1, y1, x2, y2)."""
    bounds = region.bbox().to_dtype(layout.dbu)
    return (bounds.left, bounds.bottom, bounds.right, bounds.top)


def um_region(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
