# npn13G2 units of an extracted netlist, written as drawn

import glob
import re
import tomllib

from collections import Counter, defaultdict

from etavolt.cli import ArgumentParser, MeasurementError, progress, run
from etavolt.parasitics import farads, logical_lines
from etavolt.table import read_text

MODEL = "npn13g2"


def schematic_paths(config, cell):
    """The schematic files that a configuration lists for a cell, in order."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except FileNotFoundError:
        raise MeasurementError(f"{config}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{config}: {error}") from None
    entry = next((one for one in settings.get("cell", []) if one.get("name") == cell), {})
    paths = entry.get("schematic", settings.get("library", {}).get("schematic"))
    if not paths:
        raise MeasurementError(f"{config} gives no schematic for {cell}")
    paths = [paths] if isinstance(paths, str) else paths
    found = []
    for path in (path.replace("{cell}", cell) for path in paths):
        if "$" in path:
            raise MeasurementError(f"{config}: cannot expand the schematic path {path}")
        found += sorted(glob.glob(path)) if "*" in path else [path]
    return found


def instance(fields, where):
    """An instance line's (nets, model, {parameter: text}), parameters in lower case."""
    words = [field for field in fields[1:] if "=" not in field]
    values = {}
    for field in fields[1:]:
        key, separator, text = field.partition("=")
        if separator:
            if not key or not text:
                raise MeasurementError(f"{where}: cannot read the parameter '{field}'")
            if key.lower() in values:
                raise MeasurementError(f"{where}: the parameter {key} is given twice")
            values[key.lower()] = text
    if len(words) < 2:
        raise MeasurementError(f"{where}: an instance needs its nets and a model: '{' '.join(fields)}'")
    return [word.lower() for word in words[:-1]], words[-1].lower(), values


def read_subcircuits(paths):
    """{name: (ports, [(instance, nets, model, parameters)])} over every file."""
    subcircuits, inside = {}, None
    for path in paths:
        for number, line in logical_lines(read_text(path)):
            fields, where = line.split(), f"{path}, line {number}"
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if inside or len(fields) < 2:
                    raise MeasurementError(f"{where}: a .subckt inside another or with no name")
                inside = fields[1].lower()
                subcircuits[inside] = ([field.lower() for field in fields[2:] if "=" not in field], [])
            elif keyword == ".ends":
                inside = None
            elif inside and not keyword.startswith("."):
                if keyword[0] == "x":
                    nets, model, values = instance(fields, where)
                else:
                    nets, model, values = [field.lower() for field in fields[1:3]], keyword[0], {}
                subcircuits[inside][1].append((keyword, nets, model, values))
        if inside:
            raise MeasurementError(f"{path}: .subckt {inside} has no .ends")
    return subcircuits


def flatten(subcircuits, cell):
    """The cell's leaf devices as (path, nets, model, parameters), nets named as signoff names them (x1/n is x1_n)."""
    if cell not in subcircuits:
        raise MeasurementError(f"the schematic has no subcircuit {cell}")
    devices = []

    def walk(name, nets, prefix, above):
        ports, elements = subcircuits[name]
        if len(ports) != len(nets):
            raise MeasurementError(f"{prefix.rstrip('_')} gives {name} {len(nets)} nets for its {len(ports)} ports")
        outside = dict(zip(ports, nets))
        for keyword, inner, model, values in elements:
            named = [outside.get(net) or re.sub(r"[^\w!\[\]]+", "_", prefix + net) for net in inner]
            if model in subcircuits:
                if model in above:
                    raise MeasurementError(f"{model} instantiates itself")
                walk(model, named, f"{prefix}{keyword}_", above | {model})
            else:
                devices.append((prefix + keyword, named, model, values))

    walk(cell, subcircuits[cell][0], "", {cell})
    return devices


def whole(text, where):
    value = farads(text)
    if value is None or value < 1 or value != int(value):
        raise MeasurementError(f"{where}: Nx must be a whole number from 1 up, not '{text}'")
    return int(value)


def schematic_units(devices):
    """{(collector, base, emitter, substrate): [(Nx, other parameters) of each npn13G2 on them]} of the flat
    schematic, and all its nets."""
    groups, nets = defaultdict(list), set()
    for path, found, model, values in devices:
        nets |= set(found)
        if model == MODEL:
            if len(found) != 4:
                raise MeasurementError(f"the schematic's {path} has {len(found)} nets, an npn13G2 has four")
            nx = whole(values.get("nx", "1"), f"the schematic's {path}")
            groups[tuple(found)].append((nx, tuple(sorted((key, text) for key, text in values.items() if key != "nx"))))
    return groups, nets


def extracted_unit(line, where):
    """An extracted npn13G2 line as (name, nets, nx, other parameters), or None for any other line."""
    fields = line.split()
    if not fields[0].lower().startswith("x") or MODEL not in (field.lower() for field in fields):
        return None
    if len(fields) < 6 or fields[5].lower() != MODEL:
        raise MeasurementError(f"{where}: an npn13G2 needs four nets before its model: '{line}'")
    _, _, values = instance(fields, where)
    if any("=" not in field for field in fields[6:]):
        raise MeasurementError(f"{where}: cannot read '{line}'")
    nx = whole(values.pop("nx", "1"), where)
    return fields[0], tuple(net.lower() for net in fields[1:5]), nx, values


def candidates(nets, schematic, schematic_nets, extracted_nets):
    """Schematic groups that an extracted group may be, where a net that the schematic does not hold stands for
    any schematic net that the extraction does not name."""
    return [key for key in schematic
            if all(net == other if net in schematic_nets else other not in extracted_nets for net, other in zip(nets, key))]


def netlist_nets(lines, path):
    """Every net that a netlist's ports and elements name, in lower case."""
    nets = set()
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            nets |= {field.lower() for field in fields[2:] if "=" not in field}
        elif keyword.startswith("x"):
            nets |= set(instance(fields, f"{path}, line {number}")[0])
        elif not keyword.startswith("."):
            nets |= {field.lower() for field in fields[1:3]}
    return nets


def listed(forms):
    counts = Counter(forms)
    return " + ".join(f"{counts[nx]} of nx={nx}" for nx in sorted(counts))


def as_drawn(text, devices, path="netlist"):
    """The netlist with each group of npn13G2 on the same four nets written as the schematic's devices, and
    (groups read, groups rewritten, devices written)."""
    lines = logical_lines(text)
    if not any(line.split()[0].lower() == ".subckt" for _, line in lines):
        raise MeasurementError(f"{path}: no .subckt")
    schematic, schematic_nets = schematic_units(devices)

    # gather the extracted groups in the order of their first line
    groups, output = defaultdict(list), []
    for number, line in lines:
        found = extracted_unit(line, f"{path}, line {number}")
        if found is None:
            output.append(line)
            continue
        if found[1] not in groups:
            output.append(found[1])
        groups[found[1]].append(found)

    extracted_nets = netlist_nets(lines, path)
    # match each group with its schematic group, or with the twins that netgen could not tell apart
    forms, rewritten = {}, 0
    for nets, units in groups.items():
        keys = [nets] if nets in schematic else candidates(nets, schematic, schematic_nets, extracted_nets)
        shown = " ".join(nets)
        if not keys:
            raise MeasurementError(f"{path}: the schematic holds no npn13G2 on {shown}")
        choices = {tuple(sorted(schematic[key])) for key in keys}
        if len(choices) > 1:
            raise MeasurementError(f"{path}: the npn13G2 on {shown} may be any of {len(keys)} schematic groups "
                                   f"of different forms")
        form = sorted(schematic[keys[0]])
        widths = [nx for nx, _ in form]
        emitters = sum(nx for *_, nx, _ in units)
        if sum(widths) != emitters:
            raise MeasurementError(f"{path}: the npn13G2 on {shown} have {emitters} emitters and the schematic's "
                                   f"{sum(widths)}")
        forms[nets] = form
        if widths != sorted(nx for *_, nx, _ in units):
            rewritten += 1
            progress(f"{shown}: {listed(nx for *_, nx, _ in units)} written as {listed(widths)}")

    # Compare the totals too, because twins may match one schematic group twice and another never.
    extracted_total = sum(nx for units in groups.values() for *_, nx, _ in units)
    schematic_total = sum(nx for form in schematic.values() for nx, _ in form)
    if extracted_total != schematic_total:
        raise MeasurementError(f"{path} holds {extracted_total} npn13G2 emitters and the schematic {schematic_total}")

    # write each group as its devices, names taken from its lines and numbered on
    taken = Counter(line.split()[0].lower() for _, line in lines)
    written = []
    for item in output:
        if isinstance(item, str):
            written.append(item)
            continue
        units, form = groups[item], forms[item]
        names = [name for name, *_ in units]
        while len(names) < len(form):
            name = f"{units[0][0]}_{len(names) + 1}"
            if taken[name.lower()]:
                raise MeasurementError(f"{path}: the name {name} is taken")
            names.append(name)
        # take each device's own parameters from the schematic, such as a dummy's selft=0
        for name, (nx, parameters) in zip(names, form):
            values = dict(units[0][3]) | dict(parameters)
            written.append(" ".join([name, *item, "npn13g2", f"nx={nx}", *(f"{key}={text}" for key, text in values.items())]))
    return "\n".join(written) + "\n", len(groups), rewritten, sum(len(form) for form in forms.values())


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.npn_units",
                            description="Write each group of npn13G2 on the same four nets of an extracted netlist as "
                                        "the devices of the cell's flat schematic; every other line is kept.")
    parser.add_argument("config", help="sign-off configuration whose [[cell]] lists the cell's schematic files")
    parser.add_argument("netlist", help="extracted netlist, one .subckt named after the cell")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)
    text = read_text(args.netlist)
    cells = [line.split()[1] for _, line in logical_lines(text) if line.split()[0].lower() == ".subckt" and len(line.split()) > 1]
    if len(cells) != 1:
        raise MeasurementError(f"{args.netlist}: {len(cells)} subcircuits, where one is the cell")
    cell = cells[0].lower()
    paths = schematic_paths(args.config, cell)
    devices = flatten(read_subcircuits(paths), cell)
    result, groups, rewritten, written = as_drawn(text, devices, args.netlist)

    # keep the input's title lines, which say what wrote it
    title = []
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        title.append(line + "\n")
    header = (f"* {args.output}: written by etavolt/npn_units.py from {args.netlist} and the schematic of {cell},\n"
              f"* its {groups} npn13G2 groups as {written} devices, {rewritten} groups rewritten\n")
    with open(args.output, "w") as handle:
        handle.write(header + "".join(title) + result)
    progress(f"{args.netlist}: {groups} npn13G2 groups as {written} devices, {rewritten} rewritten from the "
             f"schematic in {', '.join(paths)}, written to {args.output}")


if __name__ == "__main__":
    run(main)
