# Extracted netlist and bench elements for the model bench

import math
import re
from pathlib import Path

from .cli import MeasurementError

GROUND_NAMES = {"0", "vss", "gnd"}
STAGES = ("cb_stage", "ef_stage")


# Subcircuits and numbers

def read_subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body = None
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if tokens and tokens[0].lower() == ".ends":
                return body
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")


def parse_value(token):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?\w*", token.lower())
    if not match:
        raise MeasurementError(f"'{token}' is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def instance_nodes(tokens):
    """Nodes of one instance line, without its name, model and parameters."""
    if tokens[0][0].lower() in "crl":
        return tokens[1:3]
    return [token for token in tokens[1:] if "=" not in token][:-1]


# Extracted capacitance

def extracted_capacitors(core_lines):
    """(node, node, farad) of every plain capacitor in the extracted core."""
    capacitors = []
    for line in core_lines[1:-1]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) != 4:
            raise MeasurementError(f"unexpected capacitor line in the extracted core: {line.strip()}")
        capacitors.append((tokens[1].lower(), tokens[2].lower(), parse_value(tokens[3])))
    if not capacitors:
        raise MeasurementError("the extracted core holds no capacitors; was it extracted with parasitics?")
    return capacitors


def stage_owners(core_text, schematics):
    """Each extracted node name of the core, with its local name in every stage that holds it.

    The extractor names a stage's own node INSTANCE_NODE (xcb_base), and a port of the core
    keeps its name. Ground, the bias nets that the stages do not name and floating nets own
    nothing.
    """
    owners = {}
    for line in read_subcircuit(core_text, "lna_core")[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        stage = tokens[-1].lower()
        if stage not in schematics:
            raise MeasurementError(f"lna_core holds {stage}, which has no schematic here")
        body = read_subcircuit(schematics[stage], stage)
        ports = [port.lower() for port in body[0].split()[2:]]
        if "vss" not in ports:
            raise MeasurementError(f"{stage} has no vss port")
        for core_node, port in zip(instance_nodes(tokens), ports):
            if core_node.lower() not in GROUND_NAMES:
                owners.setdefault(core_node.lower(), {})[stage] = port
        for inner in body[1:-1]:
            inner_tokens = inner.split()
            if not inner_tokens or inner_tokens[0].startswith("*"):
                continue
            for node in instance_nodes(inner_tokens):
                if node.lower() not in ports and node.lower() not in GROUND_NAMES:
                    owners.setdefault(f"{tokens[0].lower()}_{node.lower()}", {})[stage] = node.lower()
    return owners


def assign_capacitors(capacitors, owners):
    """Split the extracted capacitors between the stages.

    A capacitor whose two ends are both nodes of one stage stays a capacitor of that stage,
    so the tank's coupling to the follower's input lands in the follower. Otherwise each end
    that a stage holds is grounded in the first stage that holds it, and the tank's
    capacitance to ground is counted once, in the CB stage.
    """
    stages = {stage: [] for stage in STAGES}
    for first, second, value in capacitors:
        ends = [owners.get(first, {}), owners.get(second, {})]
        shared = [stage for stage in ends[0] if stage in ends[1]]
        if shared:
            stage = shared[0]
            stages[stage].append((ends[0][stage], ends[1][stage], value))
            continue
        for end in ends:
            if end:
                stage = next(iter(end))
                stages[stage].append((end[stage], "vss", value))
    return stages


def node_capacitance(assigned, node):
    return sum(value for first, second, value in assigned if node in (first, second))


def stage_with_capacitors(schematic_text, stage, name, assigned):
    """Copy of a schematic stage with the extracted capacitors placed on its nodes."""
    lines = read_subcircuit(schematic_text, stage)
    header = lines[0].split()
    copy = [f".subckt {name} {' '.join(header[2:])}"]
    copy += lines[1:-1]
    copy.append("* extracted capacitance")
    for index, (first, second, value) in enumerate(assigned):
        copy.append(f"cx{index} {first} {second} {value:.6g}")
    copy.append(f".ends {name}")
    return "\n".join(copy) + "\n"


# Bench elements

def fixture_inductors(text):
    """Inductance of each ind_q10 in the fixture, by instance name."""
    values = {}
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 5 and tokens[3].lower() == "ind_q10":
            match = re.fullmatch(r"l=(\S+)", tokens[4].lower())
            if match:
                values[tokens[0].lower()] = parse_value(match.group(1))
    for name in ("xle1", "xlc1", "xle2"):
        if name not in values:
            raise MeasurementError(f"the fixture has no inductor {name}")
    return values


def inductor_loss(inductance):
    """Series resistance of ind_q10, Q of 10 at 28 GHz."""
    return 2 * math.pi * 28e9 * inductance / 10


def deck_text(path, depth=0):
    """A deck's text with its .include files inlined, relative to each file."""
    path = Path(path)
    if depth > 5:
        raise MeasurementError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include":
            lines.append(deck_text(path.parent / tokens[1].strip('"'), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def pad_bump(text):
    capacitance = inductance = None
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].upper() == "C1":
            capacitance = parse_value(tokens[3])
        if len(tokens) == 4 and tokens[0].upper() == "L1":
            inductance = parse_value(tokens[3])
    if capacitance is None or inductance is None:
        raise MeasurementError("the pad and bump model has no C1 or L1")
    return capacitance, inductance


def instance_line(schematic_text, stage, name):
    for line in read_subcircuit(schematic_text, stage):
        tokens = line.split()
        if tokens and tokens[0].lower() == name:
            return tokens
    raise MeasurementError(f"{stage} has no instance {name}")


# Kit header

def corner_name(header):
    """The corner named on the header's first line, as signoff writes it, before any settings of a row."""
    lines = Path(header).read_text().splitlines()
    match = re.fullmatch(r"\*\s*(\w+)(\s+\w+=\S+)*\s*", lines[0]) if lines else None
    if not match:
        raise MeasurementError(f"{header}: the first line names no corner")
    return match.group(1)


def corner_supplies(header):
    values = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\.param\s+(vdd|vcc)\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            values[match.group(1).lower()] = parse_value(match.group(2))
    if "vdd" not in values or "vcc" not in values:
        raise MeasurementError(f"{header}: no .param vdd and vcc")
    return values["vdd"], values["vcc"]
