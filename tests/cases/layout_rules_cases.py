# Small layouts with known rule figures

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(boxes, units=0, wide_units=0, copied_units=0):
    """Layout of one top cell from (layer, x1, y1, x2, y2) boxes in um, with units empty npn13G2 cells,
    wide_units empty npn13G2_nx8 cells and copied_units empty npn13G2$1 cells, as a parent layout names a copy."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    for name, *corners in boxes:
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*corners))
    for cell_name, count, y in (("npn13G2", units, 0), ("npn13G2_nx8", wide_units, 10),
                                ("npn13G2$1", copied_units, 20)):
        if count:
            unit = layout.create_cell(cell_name)
            unit.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
            for k in range(count):
                top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(200 + 5 * k, y)))
    return layout


def tie_and_wells(far_below=True):
    """A tie strip, N+ areas at 12 and 15 um from it, and a well tap and an open P+ strip that LU.b leaves out."""
    far, near = (0.0, 20.0) if far_below else (20.0, 0.0)
    return [("Activ", 0, 0, 1, 30), ("pSD", 0, 0, 1, 30), ("Cont", 0.3, 0.3, 0.46, 0.46),
            ("Activ", 11, near, 13, near + 2), ("Activ", 14, far, 16, far + 2),
            ("NWell", 40, 0, 45, 5), ("Activ", 41, 1, 44, 4),
            ("Activ", 17, 0, 18, 30), ("pSD", 17, 0, 18, 30)]


def metal1(space=0.25, wide_space=0.6):
    """A 1 um line with a neighbour at space, a 12 um block with one at wide_space, and pairs outside the rule."""
    return [("Metal1", 0, 40, 5, 41), ("Metal1", 0, 41 + space, 5, 41.25 + space),
            ("Metal1", 0, 45, 5, 45.3), ("Metal1", 0, 45.5, 5, 45.8),
            ("Metal1", 10, 40, 15, 41), ("Metal1", 10, 41.2, 10.9, 41.45),
            ("Metal1", 20, 40, 32, 52), ("Metal1", 20, 52 + wide_space, 32, 52.25 + wide_space),
            ("Metal1", 40, 40, 52, 52), ("Metal1", 40, 52.5, 49, 52.75)]


def metals2_5(metal2_space=0.30, metal3_space=0.40, metal4_space=0.26):
    """A 0.5 um line with a 0.3 um neighbour on Metal2 to Metal4, and a lone line on Metal5."""
    boxes = []
    for layer, space, y in (("Metal2", metal2_space, 60), ("Metal3", metal3_space, 65), ("Metal4", metal4_space, 70)):
        boxes += [(layer, 0, y, 5, y + 0.5), (layer, 0, y + 0.5 + space, 5, y + 0.8 + space)]
    return boxes + [("Metal5", 0, 75, 5, 76)]


def top_metal2(space=5.2):
    """A 6 um line with a 4 um neighbour over 60 um, and a short run at 3 um."""
    return [("TopMetal2", 0, 100, 60, 106), ("TopMetal2", 0, 106 + space, 60, 110 + space),
            ("TopMetal2", 70, 100, 130, 106), ("TopMetal2", 70, 109, 110, 113)]


CASES = {
    "clean": tie_and_wells() + metal1() + metals2_5() + top_metal2(),
    "clean_swapped": tie_and_wells(False) + metal1() + metals2_5(0.26, 0.40, 0.30) + top_metal2(),
    "tie_far": [box for box in tie_and_wells() if box[1:] != (14, 0.0, 16, 2.0)]
               + [("Activ", 21, 0, 23.5, 2)] + metal1() + metals2_5() + top_metal2(),
    "metal1_close": tie_and_wells() + metal1(space=0.20) + metals2_5() + top_metal2(),
    "metal1_wide_close": tie_and_wells() + metal1(wide_space=0.5) + metals2_5() + top_metal2(),
    "metal3_close": tie_and_wells() + metal1() + metals2_5(metal3_space=0.22) + top_metal2(),
    "top_metal2_close": tie_and_wells() + metal1() + metals2_5() + top_metal2(space=4.5),
    "clean_wide": tie_and_wells() + metal1() + metals2_5() + top_metal2(),
    "no_top_metal2": tie_and_wells() + metal1() + metals2_5(),
    "two_gates": tie_and_wells() + metal1() + metals2_5() + top_metal2()
                 + [("GatPoly", 11.5, 19.8, 11.63, 22.2), ("GatPoly", 12.5, 19.8, 12.63, 22.2)],
    "narrow_top_metal2": tie_and_wells() + metal1() + metals2_5() + [("TopMetal2", 0, 100, 60, 104)],
    "no_n_plus": [box for box in tie_and_wells() if box[0] != "Activ" or box[1] in (0, 17, 41)]
                 + metal1() + metals2_5() + top_metal2(),
}


# Write every case into the folder given
folder = Path(sys.argv[1])
folder.mkdir(parents=True, exist_ok=True)
for name, boxes in CASES.items():
    draw(boxes, units={"clean": 2, "clean_wide": 1}.get(name, 0), wide_units=2 if name == "clean_wide" else 0,
         copied_units=3 if name == "clean_wide" else 0).write(
        str(folder / f"{name}.gds"))
(folder / "unreadable.gds").write_text("this is not a GDS stream\n")
print(f"wrote {len(CASES) + 1} layouts to {folder}")
