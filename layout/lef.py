# LEF abstract writer

LAYER_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND"}


class LefError(ValueError):
    pass


def number(value):
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".")


def rectangle(layer, box, width, height):
    x1, y1, x2, y2 = box
    if layer not in LAYER_NAMES:
        raise LefError(f"no routing layer {layer}")
    if not (x1 < x2 and y1 < y2):
        raise LefError(f"the {layer} box {box} is empty")
    if x1 < -1e-6 or y1 < -1e-6 or x2 > width + 1e-6 or y2 > height + 1e-6:
        raise LefError(f"the {layer} box {box} lies outside the macro's {number(width)} by {number(height)} um")
    return f"RECT {number(x1)} {number(y1)} {number(x2)} {number(y2)} ;"


def macro_text(name, width, height, pins, obstructions):
    """A CLASS BLOCK macro with its origin at the lower left corner.

    pins is a list of (name, direction, use, [(layer, box)]) and obstructions maps a layer to boxes, in um.
    """
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;"]
    seen = set()
    for pin, direction, use, shapes in pins:
        if pin in seen:
            raise LefError(f"the pin {pin} is given twice")
        seen.add(pin)
        if direction not in DIRECTIONS or use not in USES:
            raise LefError(f"the pin {pin} has direction {direction} and use {use}")
        if not shapes:
            raise LefError(f"the pin {pin} has no shape")
        unknown = {layer for layer, _ in shapes} - set(LAYER_NAMES)
        if unknown:
            raise LefError(f"no routing layer {', '.join(sorted(unknown))} for the pin {pin}")
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in LAYER_NAMES:
            boxes = [box for shape_layer, box in shapes if shape_layer == layer]
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rectangle(layer, box, width, height)}" for box in boxes]
        lines += ["    END", f"  END {pin}"]
    unknown = set(obstructions) - set(LAYER_NAMES)
    if unknown:
        raise LefError(f"no routing layer {', '.join(sorted(unknown))}")
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer in LAYER_NAMES:
            if obstructions.get(layer):
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rectangle(layer, box, width, height)}" for box in obstructions[layer]]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
