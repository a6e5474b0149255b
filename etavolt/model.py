# Real-number model fit and check against the extracted LNA

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .cli import (ArgumentParser, MeasurementError, add_run_options, check_run_options, print_figures, progress,
                  run)
from .table import check_line_end, parse_row, read_text

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
Z0 = 50.0

# The row compares S21 at this frequency. The blocks are fitted over the records' band.
COMPARE_HZ = 28e9
FIT_START_HZ = 20e9
FIT_STOP_HZ = 40e9
FIT_POINTS = 21

# The fit weighs the specification's band fully and the rest of the sweep lightly, because the
# tank's net conductance sets the gain at the peak and a plain fit over 20 to 40 GHz misses it
# by about 0.6 dB there.
BAND_START_HZ = 26e9
BAND_STOP_HZ = 30e9
OUTSIDE_WEIGHT = 0.05

# bias sweeps around the corner, where codes 7 and 15 only check the fit
SWEEP_CODES = (0, 1, 2, 4, 8, 7, 15)
SWEEP_TEMPS = (-20.0, 27.0, 85.0)
SUPPLY_STEP = 0.06

# Q1's base resistance for the noise figure, rbx + rbi of one npn13G2 unit (Nx = 1) from the
# kit's model card at typical, over Q1's eight units. It is not fitted, so NF is an estimate.
RB1 = (6.93 + 22.0) * 4 ** 0.95 / 8

# the CB stage's ports 1 to 3 and the follower's ports 4 to 6, row by row
BLOCK_ENTRIES = ([f"S_{row}_{col}" for row in (1, 2, 3) for col in (1, 2, 3)]
                 + [f"S_{row}_{col}" for row in (4, 5, 6) for col in (4, 5, 6)])

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|timestep too small", re.I)

GROUND_NAMES = {"0", "vss", "gnd"}
STAGES = ("cb_stage", "ef_stage")


# Extracted capacitance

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


def instance_nodes(tokens):
    """Nodes of one instance line, without its name, model and parameters."""
    if tokens[0][0].lower() in "crl":
        return tokens[1:3]
    return [token for token in tokens[1:] if "=" not in token][:-1]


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


# Passives measured alone at the corner: model name, stage, instance
PASSIVES = [("R_E1", "cb_stage", "xr_e1"), ("C_F1", "cb_stage", "xc_f1"), ("C_IN", "ef_stage", "xc_in"),
            ("R_O", "ef_stage", "xr_o"), ("R_E2", "ef_stage", "xr_e2"), ("C_F2", "ef_stage", "xc_f2")]


def passive_lines(schematics):
    lines = []
    for name, stage, instance in PASSIVES:
        tokens = instance_line(schematics[stage], stage, instance)
        node = f"p_{name.lower()}"
        model = [token for token in tokens[1:] if "=" not in token][-1]
        parameters = [token for token in tokens if "=" in token]
        # rppd has a bulk pin, cap_cmim has none
        pins = f"{node} 0 0" if model.lower() == "rppd" else f"{node} 0"
        lines.append(f"{tokens[0]}_alone {pins} {model} {' '.join(parameters)}")
        lines.append(f"vp_{name.lower()} {node} 0 dc 0 ac 1")
    return "\n".join(lines)


# Decks

def code_levels(code, supply="$&const.corner_vdd"):
    return "\n".join(f"alter vtrim{bit} dc = {supply if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0))


def lna_deck(header, netlist):
    return f"""Etavolt model check, whole LNA
.include {header}
.include {netlist}
.include {ROOT / "bench" / "fixture.sp"}

* start the operating point near the bias point
.nodeset v(xdut.pbias)={{vdd-0.39}} v(xdut.xbias.base)=0.7 v(xdut.iref_cb)=0.84
+ v(xdut.iref_ef)={{vdd-0.13}}

* supplies, L_C1 on a pin of its own
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}

* 50 ohm ports outside the bumps
vport1 pin 0 dc 0 ac 1 portnum 1 z0 50
vport2 pout 0 dc 0 ac 0 portnum 2 z0 50

.control
.include {ROOT / "bench" / "trim_search.sp"}

* S21 at the code found
sp lin 1 {COMPARE_HZ:g} {COMPARE_HZ:g}
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
echo "lna_s21_re = $&s21_re"
echo "lna_s21_im = $&s21_im"
.endc
.end
"""


def blocks_deck(header, netlist, stages_file, inductors, code, schematics):
    sweeps = []
    for sweep_code in SWEEP_CODES:
        sweeps.append(f"""* code {sweep_code}
{code_levels(sweep_code)}
op
let const.ic1 = -i(vcc)
echo "bias_code_{sweep_code} = $&const.ic1"
""")
    sweeps.append(f"* back to the code found\n{code_levels(code)}\n")
    for index, temp in enumerate(SWEEP_TEMPS):
        sweeps.append(f"""option temp={temp:g}
op
let const.ic1 = -i(vcc)
echo "bias_temp_{index} = $&const.ic1"
""")
    sweeps.append("option temp=$&const.corner_temp\n")
    for label, source in (("vdd", "vdd"), ("vcc", "vcc")):
        for sign, name in ((1, "up"), (-1, "down")):
            sweeps.append(f"""let const.level = const.corner_{source} + {sign * SUPPLY_STEP}
alter {source} dc = $&const.level
op
let const.ic1 = -i(vcc)
echo "bias_{label}_{name} = $&const.ic1"
alter {source} dc = $&const.corner_{source}
""")
    entries = " ".join(BLOCK_ENTRIES)
    body = "\n".join(sweeps)
    return f"""Etavolt model blocks
.include {header}
.include {netlist}
.include {ROOT / "bench" / "models" / "ind_q10.sp"}
.include {stages_file}

.nodeset v(pbias)={{vdd-0.39}} v(xbias.base)=0.7 v(iref_cb)=0.84 v(iref_ef)={{vdd-0.13}}

* supplies and trim pins as in the fixture
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* bias chain with the top level's route loads
xbias pbias vdd 0 bias_ptat
xdac pbias trim3 trim2 trim1 trim0 iref_cb iref_ef vdd 0 trim_dac
cw_pbias pbias 0 10f
cw_iref_cb iref_cb 0 20f
cw_iref_ef iref_ef 0 20f

* CB stage with L_E1 and its tank, ports at rfin, emit1 and tank
xcb rfin emit1 efoot tank iref_cb 0 cb_stage_extracted
xle1 emit1 efoot ind_q10 l={inductors["xle1"]:g}
xlc1 vcc tank ind_q10 l={inductors["xlc1"]:g}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
cblock2 emit1 p2 1
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock3 tank p3 1
vport3 p3 0 dc 0 ac 0 portnum 3 z0 50

* follower with L_E2, ports at its input, emit and rfout
xef tank_ef emit efoot2 rfout iref_ef vdd 0 ef_stage_extracted
xle2 emit efoot2 ind_q10 l={inductors["xle2"]:g}
vport4 tank_ef 0 dc 0 ac 0 portnum 4 z0 50
cblock5 emit p5 1
vport5 p5 0 dc 0 ac 0 portnum 5 z0 50
vport6 rfout 0 dc 0 ac 0 portnum 6 z0 50

* corner temperature, read back by the control block
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* passives alone
{passive_lines(schematics)}

.control
set wr_vecnames
set wr_singlescale
setplot const
let corner_vdd = 0
let corner_vcc = 0
let corner_temp = 0
let ic1 = 0
let ie1 = 0
let ie2 = 0
let level = 0

* take the corner, then set the code found
op
let const.corner_vdd = @vdd[dc]
let const.corner_vcc = @vcc[dc]
let const.corner_temp = v(tsense)
{code_levels(code)}
op
let const.ic1 = -i(vcc)
let const.ie1 = l.xle1.l1#branch
let const.ie2 = l.xle2.l1#branch
echo "block_ic1 = $&const.ic1"
echo "block_ie1 = $&const.ie1"
echo "block_ie2 = $&const.ie2"
echo "block_temp = $&const.corner_temp"

* both stages over the band
sp lin {FIT_POINTS} {FIT_START_HZ:g} {FIT_STOP_HZ:g}
wrdata blocks_sp.txt {entries}

* passives at 28 GHz
ac lin 1 28e9 28e9
wrdata passives.txt {" ".join(f"i(vp_{name.lower()})" for name, _, _ in PASSIVES)}

{body}.endc
.end
"""


# Readers

def read_figures(text, prefixes):
    figures = {}
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise MeasurementError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1).lower().startswith(prefixes):
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unparsed figure line: {line.strip()}") from None
    return figures


def require(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"the {what} run printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"the {what} run printed {name} = {figures[name]}")


def read_complex_table(path, names):
    """Frequency and one complex column a name from ngspice wrdata with one scale."""
    text = read_text(path)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    check_line_end(text, path)

    # wrdata names a complex vector twice, once for each part
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if [token.lower() for token in rows[0]] != [name.lower() for name in expected]:
        raise MeasurementError(f"{path}: columns {' '.join(rows[0])}, expected {' '.join(expected)}")

    data = [parse_row(row, len(expected), path, number, expected) for number, row in enumerate(rows[1:], start=2)]
    if not data:
        raise MeasurementError(f"{path}: no data rows")
    array = np.array(data)
    return array[:, 0], array[:, 1::2] + 1j * array[:, 2::2]


def s_to_y(s, z0=Z0):
    identity = np.eye(s.shape[-1])
    return np.linalg.solve((identity + s).swapaxes(-1, -2), (identity - s).swapaxes(-1, -2)).swapaxes(-1, -2) / z0


def block_matrices(columns):
    cb = columns[:, :9].reshape(-1, 3, 3)
    ef = columns[:, 9:].reshape(-1, 3, 3)
    return s_to_y(cb), s_to_y(ef)


# Fits

def band_weights(frequency):
    inside = (frequency >= BAND_START_HZ * (1 - 1e-9)) & (frequency <= BAND_STOP_HZ * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no fit frequency lies from {BAND_START_HZ / 1e9:g} to {BAND_STOP_HZ / 1e9:g} GHz")
    return np.where(inside, 1.0, OUTSIDE_WEIGHT)


def average(values, weights):
    return float(np.sum(values * weights) / np.sum(weights))


def through_origin(values, scale, weights):
    """Slope of values against scale through the origin, weighted least squares."""
    return float(np.sum(weights * values * scale) / np.sum(weights * scale ** 2))


def fit_conductance_capacitance(omega, admittance):
    """G and C of G + jwC, weighted least squares."""
    weights = band_weights(omega / (2 * math.pi))
    return average(admittance.real, weights), through_origin(admittance.imag, omega, weights)


def foot_impedance(omega, resistance, capacitance):
    return resistance / (1 + 1j * omega * resistance * capacitance)


def fit_cb(frequency, y, gm1, elements):
    """CB stage parameters from its Y matrix (rfin, emit1, tank) with L_E1 and L_C1 in place."""
    omega = 2 * math.pi * frequency
    weights = band_weights(frequency)
    y_rr, y_re, y_ee = y[:, 0, 0], y[:, 0, 1], y[:, 1, 1]
    y_ce, y_ec, y_cc = y[:, 2, 1], y[:, 1, 2], y[:, 2, 2]

    c_dc = average(-y_re.imag / omega, weights)
    c_rfin = average((y_rr + y_re).imag / omega, weights)

    # emitter admittance without C_DC and the L_E1 branch
    branch = 1 / (1j * omega * elements["L_E1"] + elements["R_LE1"]
                  + foot_impedance(omega, elements["R_E1"], elements["C_F1"]))
    emitter = y_ee + y_re - branch
    g_e, c_e = fit_conductance_capacitance(omega, emitter)

    # transfer as a single pole: 1/alpha = (1 + jf/F)/A0
    inverse = 1 / (-y_ce / gm1)
    a0 = 1 / average(inverse.real, weights)
    slope = through_origin(inverse.imag, frequency, weights)
    if a0 <= 0 or slope <= 0:
        raise MeasurementError(f"Q1's transfer does not fall with frequency (A0 {a0:.3g}, slope {slope:.3g})")

    g_ec, c_ec = fit_conductance_capacitance(omega, y_ec)
    tank = y_cc - 1 / (1j * omega * elements["L_C1"] + elements["R_LC1"])
    g_c, c_tank = fit_conductance_capacitance(omega, tank)
    return {"C_DC": c_dc, "C_RFIN": c_rfin, "K_E1": g_e / gm1, "C_E1": c_e, "A0_1": a0,
            "F_A1": 1 / (slope * a0), "G_EC1": g_ec, "C_EC1": c_ec, "G_C1": g_c, "C_TANK": c_tank}


def fit_ef(frequency, y, gm2, elements):
    """Follower parameters from its Y matrix (input, emit, rfout) with L_E2 in place."""
    omega = 2 * math.pi * frequency
    weights = band_weights(frequency)
    y_of, y_ff = y[:, 1, 2], y[:, 2, 2]
    c_out = average(-y_of.imag / omega, weights)
    c_rfout = average((y_ff + y_of).imag / omega, weights)

    # two-port from the tank to e2: remove C_OUT, the L_E2 branch and R_O
    branch = 1 / (1j * omega * elements["L_E2"] + elements["R_LE2"]
                  + foot_impedance(omega, elements["R_E2"], elements["C_F2"]))
    two_port = y[:, :2, :2].copy()
    two_port[:, 1, 1] += y_of - branch
    z = np.linalg.inv(two_port)
    z[:, 1, 1] -= elements["R_O"]

    # Q2 as a hybrid-pi behind a series input impedance, whose reactance is C_IN's
    # Z_SER = A - B/gm from the two-port, so C_IN alone fixes the effective gm at each frequency.
    z11, z12, z21, z22 = z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1]
    scale = 1 / (z21 - z12)
    offset = z11 - z12 * (z12 * scale + 1) / (z22 * scale)
    slope = 1 / (z22 * scale)
    effective = slope.imag / (offset.imag + 1 / (omega * elements["C_IN"]))
    gm = average(effective, weights)
    if not 0 < gm < gm2:
        raise MeasurementError(f"Q2's effective gm came out as {gm:.4g} S against {gm2:.4g} S from IC2")

    delta = gm * scale
    base_total = z22 * delta
    y_pi = z12 * delta
    y_b = base_total - y_pi
    y_e = (delta + y_pi * (y_pi + gm)) / base_total - y_pi - gm
    series = offset - slope / gm

    g_pi, c_pi = fit_conductance_capacitance(omega, y_pi)
    g_b, c_b = fit_conductance_capacitance(omega, y_b)
    g_e, c_e = fit_conductance_capacitance(omega, y_e)
    if c_pi <= 0:
        raise MeasurementError(f"the follower fit gave C_PI2 {c_pi:.3g} F")
    return {"C_OUT": c_out, "C_RFOUT": c_rfout, "R_SB2": average(series.real, weights), "R_DEG2": 1 / gm - 1 / gm2,
            "G_B2": g_b, "C_B2": c_b, "G_PI2": g_pi, "C_PI2": c_pi, "G_E2": g_e, "C_E2": c_e}


def fit_bias(figures, corner_temp):
    """IC1 against code, temperature and supply from the bias sweeps."""
    code0 = figures["bias_code_0"]
    weights = {f"DAC_W{bit}": figures[f"bias_code_{1 << bit}"] / code0 - 1 for bit in range(4)}

    # quadratic in temperature through the sweep, pinned to 1 at the corner
    temps = np.array(SWEEP_TEMPS) - corner_temp
    reference = np.interp(0.0, temps, [figures[f"bias_temp_{index}"] for index in range(len(SWEEP_TEMPS))])
    ratio = np.array([figures[f"bias_temp_{index}"] for index in range(len(SWEEP_TEMPS))]) / reference - 1
    keep = np.abs(temps) > 1e-6
    matrix = np.column_stack([temps[keep], temps[keep] ** 2])
    tc1, tc2 = np.linalg.lstsq(matrix, ratio[keep], rcond=None)[0]

    kvdd = (figures["bias_vdd_up"] - figures["bias_vdd_down"]) / (2 * SUPPLY_STEP * reference)
    kvcc = (figures["bias_vcc_up"] - figures["bias_vcc_down"]) / (2 * SUPPLY_STEP * reference)
    return {"IC1_CODE0": code0, **weights, "TC1_IC1": float(tc1), "TC2_IC1": float(tc2),
            "KVDD_IC1": kvdd, "KVCC_IC1": kvcc}


def bias_names():
    return ([f"bias_code_{code}" for code in SWEEP_CODES] + [f"bias_temp_{index}" for index in range(len(SWEEP_TEMPS))]
            + [f"bias_{supply}_{step}" for supply in ("vdd", "vcc") for step in ("up", "down")])


def check_bias(figures, nominal_ua=520.0):
    # A sweep point in the core's zero state would pass every later step unnoticed.
    for name in bias_names() + ["block_ic1"]:
        if not 0.4 * nominal_ua * 1e-6 < figures[name] < 2.0 * nominal_ua * 1e-6:
            raise MeasurementError(f"{name} is {figures[name] * 1e6:.4g} uA, outside 40% to 200% of {nominal_ua} uA")


# S21 comparison

def s21_error_db(model, transistors):
    """Difference of |S21| in dB, model minus transistors."""
    if model == 0 or transistors == 0:
        raise MeasurementError("an S21 of exactly zero cannot be compared in dB")
    return 20 * math.log10(abs(model)) - 20 * math.log10(abs(transistors))


def worst_error_pct(pairs):
    """Largest error of (model, transistors) pairs, in percent of the transistors' value."""
    if not pairs:
        raise MeasurementError("no points to compare")
    return max(abs(model / transistors - 1) * 100 for model, transistors in pairs)


# Model output

ORDER = ["IC1_CODE0", "DAC_W0", "DAC_W1", "DAC_W2", "DAC_W3", "TC1_IC1", "TC2_IC1", "KVDD_IC1", "KVCC_IC1",
         "TEMP_FIT", "VDD_FIT", "VCC_FIT", "CODE_FIT", "IC1_RF", "IC2_FIT",
         "L_BUMP", "C_PAD", "C_RFIN", "C_DC", "L_E1", "R_LE1", "R_E1", "C_F1", "K_E1", "C_E1", "A0_1", "F_A1",
         "G_EC1", "C_EC1", "L_C1", "R_LC1", "G_C1", "C_TANK",
         "C_IN", "R_SB2", "R_DEG2", "G_B2", "C_B2", "G_PI2", "C_PI2", "G_E2", "C_E2", "R_O",
         "L_E2", "R_LE2", "R_E2", "C_F2", "C_OUT", "C_RFOUT", "BETA1", "BETA2", "RB1"]


def read_parameters(path):
    """Parameters from an include file that parameter_text wrote."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = re.fullmatch(r"\s*parameter real (\w+) = (\S+),\s*", line)
        if not match:
            raise MeasurementError(f"{path} line {number}: not a parameter line")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path} line {number}: '{match.group(2)}' is not a number") from None
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return parameters


def parameter_text(parameters, corner):
    missing = [name for name in ORDER if name not in parameters]
    if missing:
        raise MeasurementError(f"the fit gave no {', '.join(missing)}")
    lines = [f"// Generated by the model bench (python -m etavolt.model) at corner {corner}; do not edit", ""]
    lines += [f"  parameter real {name} = {parameters[name]:.9g}," for name in ORDER]
    return "\n".join(lines) + "\n"


def defparam_text(parameters, path="etavolt_lna_points.dut"):
    lines = ["// Generated by python -m etavolt.model", "module etavolt_lna_fit;"]
    names = ORDER + (["IC1_SKEW"] if "IC1_SKEW" in parameters else [])
    lines += [f"  defparam {path}.{name} = {parameters[name]:.9g};" for name in names]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def run_model(folder, defparams, points):
    """Run the model in Icarus over (code, vdd, vcc, temp_c, freq_hz, pin_dbm) rows."""
    folder = Path(folder)
    (folder / "etavolt_lna_fit.sv").write_text(defparams)
    (folder / "points.txt").write_text("".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in points))
    compiled = folder / "etavolt_lna_points.vvp"
    command = ["iverilog", "-g2012", "-grelative-include", "-o", str(compiled), str(MODEL / "etavolt_lna.sv"),
               str(MODEL / "etavolt_lna_points.sv"), str(folder / "etavolt_lna_fit.sv")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("iverilog is not installed") from None
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    results = folder / "results.txt"
    done = subprocess.run(["vvp", "-n", str(compiled), f"+points={folder / 'points.txt'}", f"+results={results}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "error:" in done.stdout:
        raise MeasurementError(f"the model run failed: {(done.stdout + done.stderr).strip()}")
    return read_results(results, len(points))


RESULT_NAMES = ["code", "vdd", "vcc", "temp_c", "freq_hz", "pin_dbm", "icc", "s21_re", "s21_im", "s21_db",
                "s22_re", "s22_im", "s11_re", "s11_im", "nf_db", "pout_dbm"]


def read_results(path, expected):
    text = read_text(path)
    lines = text.splitlines()
    check_line_end(text, path)
    names = lines[0].split()
    if names != RESULT_NAMES:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(RESULT_NAMES)}")
    rows = [dict(zip(names, parse_row(line.split(), len(names), path, number, names)))
            for number, line in enumerate(lines[1:], start=2)]
    if len(rows) != expected:
        raise MeasurementError(f"{path}: {len(rows)} results for {expected} points")
    return rows


# Corner

def corner_name(header):
    """The corner named on the header's first line, as signoff writes it."""
    lines = Path(header).read_text().splitlines()
    match = re.fullmatch(r"\*\s*(\w+)\s*", lines[0]) if lines else None
    if not match:
        raise MeasurementError(f"{header}: the first line names no corner")
    return match.group(1)


def bias_points(code, vdd, vcc, temp):
    """(code, vdd, vcc, temp_c) of each bias sweep point, by figure name."""
    points = {f"bias_code_{sweep}": (sweep, vdd, vcc, temp) for sweep in SWEEP_CODES}
    points.update({f"bias_temp_{index}": (code, vdd, vcc, sweep) for index, sweep in enumerate(SWEEP_TEMPS)})
    points.update({
        "bias_vdd_up": (code, vdd + SUPPLY_STEP, vcc, temp), "bias_vdd_down": (code, vdd - SUPPLY_STEP, vcc, temp),
        "bias_vcc_up": (code, vdd, vcc + SUPPLY_STEP, temp), "bias_vcc_down": (code, vdd, vcc - SUPPLY_STEP, temp),
    })
    return points


def corner_supplies(header):
    values = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"^\.param\s+(vdd|vcc)\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            values[match.group(1).lower()] = parse_value(match.group(2))
    if "vdd" not in values or "vcc" not in values:
        raise MeasurementError(f"{header}: no .param vdd and vcc")
    return values["vdd"], values["vcc"]


# Whole run

def ngspice(folder, deck_name, text):
    (folder / deck_name).write_text(text)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path = folder / deck_name.replace(".sp", ".log")
    log_path.write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode}; see {log_path}")
    return log


def fixed_elements(fixture_text, pad_text):
    inductors = fixture_inductors(fixture_text)
    c_pad, l_bump = pad_bump(pad_text)
    return inductors, {
        "L_BUMP": l_bump, "C_PAD": c_pad,
        "L_E1": inductors["xle1"], "R_LE1": inductor_loss(inductors["xle1"]),
        "L_C1": inductors["xlc1"], "R_LC1": inductor_loss(inductors["xlc1"]),
        "L_E2": inductors["xle2"], "R_LE2": inductor_loss(inductors["xle2"]),
        "RB1": RB1,
    }


def read_passives(path):
    frequency, currents = read_complex_table(path, [f"i(vp_{name.lower()})" for name, _, _ in PASSIVES])
    if len(frequency) != 1:
        raise MeasurementError(f"{path}: {len(frequency)} rows, expected one at 28 GHz")
    omega = 2 * math.pi * frequency[0]
    values = {}
    for index, (name, _, _) in enumerate(PASSIVES):
        # current of the source, which flows out of the element's node
        admittance = -currents[0, index]
        if name.startswith("R"):
            values[name] = float((1 / admittance).real)
        else:
            values[name] = float(admittance.imag / omega)
        if values[name] <= 0:
            raise MeasurementError(f"{name} measured as {values[name]:g}")
    return values


def fit_all(folder, figures, elements):
    """Every model parameter from the block run's files and figures."""
    thermal = BOLTZMANN * (figures["block_temp"] + 273.15) / CHARGE
    ic1 = figures["block_ic1"]
    ie2 = figures["block_ie2"]
    beta1 = ic1 / (figures["block_ie1"] - ic1)
    if not 5 < beta1 < 5000:
        raise MeasurementError(f"Q1's beta came out as {beta1:.4g}")
    parameters = dict(elements)
    parameters.update(read_passives(folder / "passives.txt"))
    frequency, columns = read_complex_table(folder / "blocks_sp.txt", BLOCK_ENTRIES)
    if len(frequency) != FIT_POINTS:
        raise MeasurementError(f"{folder / 'blocks_sp.txt'}: {len(frequency)} frequencies, expected {FIT_POINTS}")
    y_cb, y_ef = block_matrices(columns)
    parameters.update(fit_cb(frequency, y_cb, ic1 / thermal, parameters))
    ic2 = ie2 * beta1 / (beta1 + 1)
    parameters.update(fit_ef(frequency, y_ef, ic2 / thermal, parameters))
    parameters.update(fit_bias(figures, figures["block_temp"]))
    parameters.update({"IC1_RF": ic1, "IC2_FIT": ic2, "BETA1": beta1, "BETA2": beta1})
    return parameters


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.model",
                            description="Fit the real-number model from block runs and compare its S21 with the LNA.")
    add_run_options(parser)
    options = parser.parse_args(argv)
    check_run_options(options)
    folder = Path(options.dir).resolve()
    options.header = str(Path(options.header).resolve())
    options.netlist = str(Path(options.netlist).resolve())
    netlist_text = Path(options.netlist).read_text()

    # find the code and the transistors' S21 on the whole LNA
    progress(f"running the trim search and the LNA's S21 at {COMPARE_HZ / 1e9:g} GHz in {folder}")
    log = ngspice(folder, "model_lna.sp", lna_deck(options.header, options.netlist))
    lna = read_figures(log, ("lna_", "code", "ic1_ua", "ic2_ua"))
    require(lna, ["lna_s21_re", "lna_s21_im", "code", "ic1_ua"], "LNA")
    code = lna["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MeasurementError(f"the search returned code {code}")
    code = int(code)
    progress(f"code {code}, IC1 {lna['ic1_ua']:.1f} uA in the LNA")

    # stages with the extracted capacitance, and the bias chain, at the code found
    schematics = {stage: (ROOT / "design" / f"{stage}.sp").read_text() for stage in STAGES}
    owners = stage_owners((ROOT / "design" / "lna_core.sp").read_text(), schematics)
    assigned = assign_capacitors(extracted_capacitors(read_subcircuit(netlist_text, "lna_core")), owners)
    stages_file = folder / "model_stages.spice"
    copies = [stage_with_capacitors(schematics[stage], stage, f"{stage}_extracted", assigned[stage])
              for stage in STAGES]
    stages_file.write_text("".join(copies))
    for stage, nodes in (("cb_stage", ("emit1", "tank")), ("ef_stage", ("b2_in", "b2", "e2", "emit", "rfout"))):
        for node in nodes:
            progress(f"extracted capacitance on {node}: {node_capacitance(assigned[stage], node) * 1e15:.1f} fF "
                     f"({stage})")

    inductors, elements = fixed_elements(deck_text(ROOT / "bench" / "fixture.sp"),
                                         (ROOT / "bench" / "models" / "pad_bump.sp").read_text())
    progress("running the stages and the bias chain")
    log = ngspice(folder, "model_blocks.sp",
                  blocks_deck(options.header, options.netlist, stages_file, inductors, code, schematics))
    figures = read_figures(log, ("block_", "bias_"))
    require(figures, ["block_ic1", "block_ie1", "block_ie2", "block_temp"] + bias_names(), "block")
    check_bias(figures)
    progress(f"IC1 {figures['block_ic1'] * 1e6:.1f} uA, IE2 {figures['block_ie2'] * 1e3:.3f} mA in the block run")

    # fit, write the parameters and run the model
    parameters = fit_all(folder, figures, elements)
    corner_vdd, corner_vcc = corner_supplies(options.header)
    corner_temp = figures["block_temp"]
    parameters.update({"TEMP_FIT": corner_temp, "VDD_FIT": corner_vdd, "VCC_FIT": corner_vcc, "CODE_FIT": code})
    corner = corner_name(options.header)
    svh = folder / f"etavolt_lna_{corner}.svh"
    svh.write_text(parameter_text(parameters, corner))
    progress(f"fitted parameters written to {svh}")

    # the comparison point first, then every bias sweep point
    checks = bias_points(code, corner_vdd, corner_vcc, corner_temp)
    points = [(code, corner_vdd, corner_vcc, corner_temp, COMPARE_HZ, -40.0)]
    points += [(point[0], point[1], point[2], point[3], COMPARE_HZ, -40.0) for point in checks.values()]
    rows = run_model(folder, defparam_text(parameters), points)
    result = rows[0]
    ic1_error = worst_error_pct([(row["icc"], figures[name]) for name, row in zip(checks, rows[1:])])
    progress(f"model IC1 {result['icc'] * 1e6:.1f} uA against {figures['block_ic1'] * 1e6:.1f} uA in the block run, "
             f"worst {ic1_error:.2f}% over the bias sweeps")

    model_s21 = complex(result["s21_re"], result["s21_im"])
    lna_s21 = complex(lna["lna_s21_re"], lna["lna_s21_im"])
    error = s21_error_db(model_s21, lna_s21)
    print_figures({
        "s21_err_db": abs(error),
        "s21_model_db": 20 * math.log10(abs(model_s21)),
        "s21_lna_db": 20 * math.log10(abs(lna_s21)),
        "code": float(code),
        "ic1_ua": lna["ic1_ua"],
        "ic1_model_ua": result["icc"] * 1e6,
        "ic1_model_err_pct": ic1_error,
        "nf_model_db": result["nf_db"],
    })


if __name__ == "__main__":
    run(main)
