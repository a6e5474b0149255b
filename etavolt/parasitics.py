# Wiring capacitance of the core's RF nodes

import os
import re

from etavolt.cli import ArgumentParser, MeasurementError, print_figures, progress, run
from etavolt.table import read_text

# Nets of each RF node, as signoff names them in the flat netlist (xef/b2 becomes xef_b2).
# The follower's base side is every net from C_IN's bottom plate to Q2's base, so R_S's two ends
# count as one node. The follower's output node is Q2's emitter on both sides of R_O.
NODES = {
    "tank_ff": ["tank"],
    "follower_base_ff": ["xef_b2_in", "xef_b2"],
    "follower_output_ff": ["xef_e2", "emit"],
    "emit1_ff": ["emit1"],
    "rfin_ff": ["rfin"],
    "rfout_ff": ["rfout"],
}
GROUNDS = {"vss", "0", "gnd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def farads(text):
    found = VALUE.fullmatch(text)
    if not found:
        return None
    number, scale = found.groups()
    return float(number) * (SCALE[scale.lower()] if scale else 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments dropped, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def read_subcircuit(path, cell):
    """Capacitors (name, net, net, farads) and every net named in the cell's subcircuit."""
    text = read_text(path)
    inside, found, ended = False, False, False
    capacitors, nets = [], set()
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"{path}, line {number}: .subckt without a name")
            inside = fields[1].lower() == cell
            if inside:
                if found:
                    raise MeasurementError(f"{path}: subcircuit {cell} is defined twice")
                found = True
                nets.update(name.lower() for name in fields[2:] if "=" not in name)
            continue
        if keyword == ".ends":
            if inside:
                ended = True
            inside = False
            continue
        if not inside:
            continue

        if keyword.startswith("c"):
            value = farads(fields[3]) if len(fields) == 4 else None
            if value is None or value < 0:
                raise MeasurementError(f"{path}, line {number}: cannot read capacitor line '{line}'")
            capacitors.append((fields[0], fields[1].lower(), fields[2].lower(), value))
            nets.update((fields[1].lower(), fields[2].lower()))
        elif not keyword.startswith("."):
            # Every other element's nets are its fields up to the first parameter or model name.
            nets.update(name.lower() for name in fields[1:] if "=" not in name)

    if not found:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise MeasurementError(f"{path}: subcircuit {cell} has no .ends, file is truncated")
    if not capacitors:
        raise MeasurementError(f"{path}: subcircuit {cell} holds no capacitor, so it was not extracted with capacitance")
    return capacitors, nets


def node_wiring(capacitors, members):
    """Sum of every capacitor with at least one end on the node, each counted once, with its part to ground."""
    total, to_ground, count = 0.0, 0.0, 0
    for _, first, second, value in capacitors:
        ends = {first, second}
        if not ends & members:
            continue
        total += value
        count += 1
        if ends & GROUNDS:
            to_ground += value
    return total, to_ground, count


def measure(path, cell="lna_core"):
    capacitors, nets = read_subcircuit(path, cell.lower())
    progress(f"{path}: {len(capacitors)} wiring capacitors in {cell}")
    figures = {}
    for name, members in NODES.items():
        members = {member.lower() for member in members}
        missing = sorted(members - nets)
        if missing:
            raise MeasurementError(f"{path}: no net {', '.join(missing)} in {cell}")
        total, to_ground, count = node_wiring(capacitors, members)
        if count == 0:
            raise MeasurementError(f"{path}: no wiring capacitor touches {'/'.join(sorted(members))}")
        progress(f"{name[:-3]} ({' '.join(sorted(members))}): {total * 1e15:.2f} fF from {count} capacitors, "
                 f"{to_ground * 1e15:.2f} fF of it to ground")
        figures[name] = total * 1e15
    return figures


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.parasitics",
                            description="Wiring capacitance at each RF node of the extracted core, in fF.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="lna_core", help="subcircuit to read")
    args = parser.parse_args(argv)
    if not args.netlist:
        raise MeasurementError("no --netlist given and no $SIGNOFF_NETLIST set")

    print_figures(measure(args.netlist, args.cell))


if __name__ == "__main__":
    run(main)
