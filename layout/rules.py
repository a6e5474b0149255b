# Latch-up and wide-metal spacing measurements

import argparse
import math
import re
import sys

from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell block": (46, 21),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
OPTIONAL = {"GatPoly", "nSD block", "NWell", "PWell block"}
TIE_DISTANCE_UM = 20.0

# wide-metal rules: group, layers, (wider than, run above, least space) in um
SPACING = [
    ("m1", ["Metal1"], [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("mn", ["Metal2", "Metal3", "Metal4", "Metal5"], [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("tm2", ["TopMetal2"], [(5.0, 50.0, 5.0)]),
]
# how far from wide metal the least space is looked for, as a multiple of the group's smallest bound
WINDOW = 10.0
STEP_UM = 0.05


class Failure(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr)


def read(path, name, without=()):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Failure(f"{path} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Failure(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]

    regions = {}
    for key, (number, datatype) in LAYERS.items():
        found = db.Region()
        where = layout.find_layer(number, datatype)
        if where is not None:
            found = db.Region(cell.begin_shapes_rec(where))
            found.merge()
        if key in without:
            if not found.is_empty():
                raise Failure(f"{path} draws {key} ({number}/{datatype}) in {cell.name}, which --without says it does not")
        elif found.is_empty() and key not in OPTIONAL:
            raise Failure(f"{path} has no {key} ({number}/{datatype}) in {cell.name}")
        regions[key] = found
    return regions, layout, cell


def points_in(polygon, dbu):
    """Boundary and interior points of a polygon, STEP_UM apart, in um."""
    step = max(STEP_UM, math.sqrt(polygon.area() * dbu * dbu / 40000))
    points = []
    hull = list(polygon.each_point_hull())
    for a, b in zip(hull, hull[1:] + hull[:1]):
        count = max(1, math.ceil(a.distance(b) * dbu / step))
        points += [((a.x + (b.x - a.x) * k / count) * dbu, (a.y + (b.y - a.y) * k / count) * dbu) for k in range(count)]
    box = polygon.bbox()
    for x in np.arange(box.left * dbu, box.right * dbu, step):
        for y in np.arange(box.bottom * dbu, box.top * dbu, step):
            if polygon.inside(db.Point(round(x / dbu), round(y / dbu))):
                points.append((x, y))
    return np.array(points)


def distance_to_edges(points, edges):
    """Least distance from each point to a set of segments, all in um."""
    a, b = edges[:, :2], edges[:, 2:]
    span = b - a
    length2 = np.maximum((span * span).sum(axis=1), 1e-18)
    offset = points[:, None, :] - a[None, :, :]
    t = np.clip((offset * span[None]).sum(axis=2) / length2[None], 0.0, 1.0)
    nearest = a[None] + t[..., None] * span[None]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def latch_up(regions, dbu):
    """Greatest distance from any part of an N+ area outside a well to a contacted substrate tie (LU.b)."""
    outside = regions["NWell"] + regions["PWell block"]
    n_plus = regions["Activ"] - regions["pSD"] - regions["nSD block"] - outside
    ties = ((regions["Activ"] & regions["pSD"]) - outside).interacting(regions["Cont"])
    if n_plus.is_empty():
        raise Failure("no N+ area outside a well to measure")
    if ties.is_empty():
        raise Failure("no contacted substrate tie")
    edges = np.array([[e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu] for e in ties.edges().each()])
    worst, count = 0.0, 0
    for polygon in n_plus.each():
        points = points_in(polygon, dbu)
        worst = max(worst, float(distance_to_edges(points, edges).max()))
        count += 1
    progress(f"LU.b: {count} N+ areas, {ties.count()} substrate ties")
    return worst


def wide_spacing(regions, dbu, layers, rules):
    """(faults, least space beside wide metal or None) over the layers of one group."""
    faults, least, measured = 0, None, 0
    window = WINDOW * min(bound for *_, bound in rules)
    for layer in layers:
        metal = regions[layer]
        for width, run, bound in rules:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            measured += wide.count()
            # Check unshielded, because the wide line's own edges would otherwise hide every neighbour.
            pairs = metal.separation_check(wide, round(window / dbu), False, db.Metrics.Euclidian, None,
                                           round(run / dbu) + 1, None, False)
            distances = [pair.distance() * dbu for pair in pairs.each() if pair.distance() > 0]
            faults += sum(distance < bound - 1e-9 for distance in distances)
            if distances:
                least = min(distances) if least is None else min(least, min(distances))
        progress(f"{layer}: {metal.count()} shapes, {faults} spacing faults so far")
    if not measured:
        raise Failure(f"no line on {', '.join(layers)} is wider than {min(width for width, *_ in rules):g} um")
    return faults, least


def counted(text, model, parameter):
    """Instances of a model in a netlist, each counted as its parameter's whole number (1 where it is not given)."""
    total = 0
    for line in re.findall(rf"^x\S*\s.*\b{model}\b.*$", text, re.IGNORECASE | re.MULTILINE):
        found = re.search(rf"\b{parameter}=(\d+)\b", line, re.IGNORECASE)
        total += int(found.group(1)) if found else 1
    return total


def netlist_forms(text, netlist):
    """npn13G2 device lines of a netlist counted by their nx (1 where it is not given)."""
    forms = Counter()
    for line in re.findall(r"^x\S*\s.*\bnpn13g2\b.*$", text, re.IGNORECASE | re.MULTILINE):
        found = re.search(r"\bnx=(\S*)", line, re.IGNORECASE)
        try:
            value = float(found.group(1)) if found else 1.0
        except ValueError:
            value = 0.0
        if value < 1 or not value.is_integer():
            raise Failure(f"{netlist} has an npn13G2 whose nx is no whole number: '{line.strip()}'")
        forms[int(value)] += 1
    return forms


def drawn_forms(cell):
    """npn13G2 cells of a drawing counted by their Nx: the kit's unit is Nx 1, a static npn13G2_nxN copy is Nx N."""
    forms = Counter()
    for found in cell.begin_instances_rec():
        name = found.inst_cell().name
        # A parent layout that reads two blocks names the second block's copy npn13G2$1, and so on.
        if re.fullmatch(r"npn13G2(\$\d+)?", name):
            forms[1] += 1
        elif multiplier := re.fullmatch(r"npn13G2_nx(\d+)(\$\d+)?", name):
            forms[int(multiplier.group(1))] += 1
    return forms


def listed(forms):
    return " + ".join(f"{forms[nx]} of Nx={nx}" for nx in sorted(forms)) or "none"


def same_drawing(layout, cell, regions, netlist):
    """Fail unless the extracted netlist holds as many npn13G2 emitters and MOS fingers as the drawing places,
    and return how many npn13G2 devices differ between the two when each is counted by its Nx.

    Emitters must agree in every netlist. Devices are counted apart, because an extraction that writes parallel
    units as one wider device keeps the emitters and LVS but not the kit's model of the units.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Failure(f"cannot read {netlist}: {error.strerror}") from None
    drawn, extracted = drawn_forms(cell), netlist_forms(text, netlist)
    emitters = sum(nx * count for nx, count in drawn.items())
    extracted_emitters = sum(nx * count for nx, count in extracted.items())
    progress(f"npn13G2: {emitters} emitters drawn, {extracted_emitters} in {netlist}")
    progress(f"npn13G2 devices: {listed(drawn)} drawn, {listed(extracted)} in {netlist}")

    # Count each gate over active as one finger: Magic writes a device a finger, and a joined netlist gives ng.
    fingers = (regions["GatPoly"] & regions["Activ"]).count()
    transistors = counted(text, r"sg13_(?:lv|hv)_[np]mos", "ng")
    progress(f"MOS: {fingers} fingers drawn, {transistors} in {netlist}")
    if emitters + fingers == 0:
        raise Failure("the drawing places no npn13G2 and no MOS")
    if emitters != extracted_emitters:
        raise Failure(f"the drawing places {emitters} npn13G2 and {netlist} holds {extracted_emitters}")
    if fingers != transistors:
        raise Failure(f"the drawing has {fingers} MOS fingers and {netlist} holds {transistors}")
    return sum(abs(drawn[nx] - extracted[nx]) for nx in drawn.keys() | extracted.keys())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="extracted netlist whose npn13G2 emitters and MOS fingers the drawing must "
                                          "equal, and whose npn13G2 devices are compared with the drawing's by Nx")
    parser.add_argument("--without", action="append", default=[], metavar="METAL",
                        choices=[layer for _, layers, _ in SPACING for layer in layers],
                        help="a metal that the block must not draw, whose spacing group then counts no faults")
    args = parser.parse_args(argv)
    try:
        regions, layout, cell = read(args.gds, args.cell, args.without)
        dbu = layout.dbu
        results = [("npn_form_faults", same_drawing(layout, cell, regions, args.netlist))] if args.netlist else []
        results.append(("lub_max_um", round(latch_up(regions, dbu), 3)))
        for group, layers, rules in SPACING:
            drawn = [layer for layer in layers if layer not in args.without]
            if not drawn:
                progress(f"{group}: {', '.join(layers)} not drawn, so no spacing to measure")
                results.append((f"{group}_faults", 0))
                continue
            faults, least = wide_spacing(regions, dbu, drawn, rules)
            results.append((f"{group}_faults", faults))
            if least is None:
                progress(f"{group}: no metal within {WINDOW * min(b for *_, b in rules):g} um of wide metal")
            else:
                results.append((f"{group}_space_um", round(least, 3)))
    except Failure as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
