# Join the parallel MOS fingers of an extracted netlist into multi-finger devices
#
# Magic writes each finger of a drawn MOS as a device of its own, so the trim DAC's 45 unit
# cells come out as about 1,500 transistors, and a transient of the whole LNA spends most of its
# time in them. Fingers in parallel (same model, gate and bulk, the same two channel nets in
# either order, the same length and finger width) are one device of the kit's subcircuit with
# w the sum of their widths and ng their count, as the schematic writes them. The kit's model
# takes w as the whole width, w/ng as the finger's, and draws a mismatch of sigma over
# sqrt(w l) of the whole, so the joined device keeps the fingers' current and the spread of
# their sum. Junction areas and perimeters add up, each on its own net. Every other line, the
# wiring capacitors included, is written as it was read.

import re

from etavolt.cli import ArgumentParser, MeasurementError, progress, run
from etavolt.parasitics import farads, logical_lines
from etavolt.table import read_text

MOS = {"sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos"}
# Parameters that add up over the joined fingers, and the pairs that swap with drain and source
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parameters(fields, where):
    """key=value fields as {key: float}; every field must be one."""
    found = {}
    for field in fields:
        key, separator, text = field.partition("=")
        value = farads(text) if separator else None
        if not key or value is None:
            raise MeasurementError(f"{where}: cannot read the parameter '{field}'")
        if key.lower() in found:
            raise MeasurementError(f"{where}: the parameter {key} is given twice")
        found[key.lower()] = value
    return found


def device(line, where):
    """A MOS instance line as (name, drain, gate, source, bulk, model, {parameter: value}), or None for any other line."""
    fields = line.split()
    if not fields[0].lower().startswith("x"):
        return None
    models = [k for k, field in enumerate(fields) if field.lower() in MOS]
    if not models:
        return None
    if models[0] != 5:
        raise MeasurementError(f"{where}: a MOS needs four nets before its model: '{line}'")
    values = parameters(fields[6:], where)
    for key in ("w", "l"):
        if key not in values or not values[key] > 0:
            raise MeasurementError(f"{where}: the MOS has no positive {key}: '{line}'")
    values.setdefault("ng", 1.0)
    if values["ng"] < 1 or values["ng"] != int(values["ng"]):
        raise MeasurementError(f"{where}: ng must be a whole number of fingers: '{line}'")
    if values.get("m", 1.0) != 1.0:
        raise MeasurementError(f"{where}: the MOS has a multiplier, which the joining does not take: '{line}'")
    return fields[0], *(name.lower() for name in fields[1:5]), fields[5].lower(), values


def key(found):
    """What fingers must share to be one device: the channel's nets are taken in either order."""
    _, drain, gate, source, bulk, model, values = found
    finger = round(values["w"] / values["ng"] * 1e12)
    others = tuple(sorted((name, value) for name, value in values.items() if name not in SUMMED + ("ng",)))
    return model, gate, bulk, tuple(sorted((drain, source))), finger, others


def number(value):
    return f"{value:.9g}"


def merge(text, path="netlist"):
    """The netlist with its parallel fingers joined, and (fingers read, devices written)."""
    lines = logical_lines(text)
    if not any(line.split()[0].lower() == ".subckt" for _, line in lines):
        raise MeasurementError(f"{path}: no .subckt")
    groups, order, output = {}, [], []
    read = 0
    for number_, line in lines:
        found = device(line, f"{path}, line {number_}")
        if found is None:
            output.append(line)
            continue
        read += int(found[-1]["ng"])
        group = key(found)
        if group not in groups:
            groups[group] = [found]
            order.append(group)
            output.append(group)
        else:
            groups[group].append(found)

    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        fingers = groups[item]
        name, drain, gate, source, bulk, model, first = fingers[0]
        total = {name_: 0.0 for name_ in SUMMED}
        count = 0
        for _, other_drain, _, _, _, _, values in fingers:
            # take each finger's junctions to the first one's drain and source
            flipped = other_drain != drain
            for parameter in SUMMED:
                if parameter in values:
                    total[SWAPPED.get(parameter, parameter) if flipped else parameter] += values[parameter]
            count += int(values["ng"])
        fields = [name, drain, gate, source, bulk, model, f"w={number(total['w'])}", f"l={number(first['l'])}",
                  f"ng={count}"]
        fields += [f"{parameter}={number(total[parameter])}" for parameter in ("ad", "as", "pd", "ps")
                   if any(parameter in values or SWAPPED[parameter] in values for *_, values in fingers)]
        fields += [f"{name_}={number(value)}" for name_, value in first.items() if name_ not in SUMMED + ("ng", "l")]
        written.append(" ".join(fields))
    return "\n".join(written) + "\n", read, len(order)


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.merge_fingers",
                            description="Join the parallel MOS fingers of an extracted netlist into multi-finger "
                                        "devices; every other line is kept.")
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)
    text, read, written = merge(read_text(args.netlist), args.netlist)
    if read == 0:
        raise MeasurementError(f"{args.netlist}: no MOS to join")
    header = (f"* {args.output}: written by etavolt/merge_fingers.py from {args.netlist},\n"
              f"* its {read} MOS fingers joined into {written} devices\n")
    with open(args.output, "w") as handle:
        handle.write(header + text)
    progress(f"{args.netlist}: {read} MOS fingers joined into {written} devices, written to {args.output}")


if __name__ == "__main__":
    run(main)
