# Fits of the real-number model to the block runs

import math

import numpy as np

from .cli import MeasurementError
from .model_decks import BLOCK_ENTRIES, FIT_POINTS, PASSIVES, SUPPLY_STEPS, SWEEP_TEMPS, step_name, sweep_points
from .model_netlist import fixture_inductors, inductor_loss, pad_bump
from .table import check_line_end, parse_row, read_text

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
Z0 = 50.0

# The fit weighs the specification's band fully and the rest of the sweep lightly, because the
# tank's net conductance sets the gain at the peak and a plain fit over 20 to 40 GHz misses it
# by about 0.6 dB there.
BAND_START_HZ = 26e9
BAND_STOP_HZ = 30e9
OUTSIDE_WEIGHT = 0.05

# Q1's base resistance for the noise figure, rbx + rbi of one npn13G2 unit (Nx = 1) from the
# kit's model card at typical, over Q1's eight units. It is not fitted, so NF is an estimate.
RB1 = (6.93 + 22.0) * 4 ** 0.95 / 8


# Block run files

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


# Bias laws
#
# IC1 and IC2 follow separable laws about the fit point:
#
#     IC1 = IC1_CODE0 (1 + x) (1 + TC1 dT + TC2 dT^2) (1 + KVDD dv + KVDD2 dv^2 + KVCC dvcc)
#     IC2 = IC2_CODE0 (1 + KDAC x + KDAC2 x^2) (same temperature and supply factors, own values)
#
# with x = DAC_W0 b0 + DAC_W1 b1 + DAC_W2 b2 + DAC_W3 b3 the iref_cb DAC's own step from code 0,
# and dT, dv and dvcc the temperature and supplies less those of the fit. IC2 takes its own
# law because the follower's reference has its own headroom: its iref_ef cells leave saturation
# as their current rises or VDD falls, so IC2 grows less than the code asks and follows VDD.

def temperature_supply_law(currents, corner_temp):
    """TC1, TC2, KVDD, KVDD2 and KVCC of one current from its sweep points, by point name."""
    # quadratic in temperature through the sweep, pinned to 1 at the corner
    temps = np.array(SWEEP_TEMPS) - corner_temp
    values = np.array([currents[f"temp_{index}"] for index in range(len(SWEEP_TEMPS))])
    reference = np.interp(0.0, temps, values)
    keep = np.abs(temps) > 1e-6
    tc1, tc2 = np.linalg.lstsq(np.column_stack([temps[keep], temps[keep] ** 2]), values[keep] / reference - 1,
                               rcond=None)[0]

    # quadratic in VDD, linear in VCC, both through the fit point
    steps = np.array(SUPPLY_STEPS["vdd"])
    ratio = np.array([currents[step_name("vdd", step)] for step in steps]) / reference - 1
    kvdd, kvdd2 = np.linalg.lstsq(np.column_stack([steps, steps ** 2]), ratio, rcond=None)[0]
    low, high = min(SUPPLY_STEPS["vcc"]), max(SUPPLY_STEPS["vcc"])
    kvcc = (currents[step_name("vcc", high)] - currents[step_name("vcc", low)]) / ((high - low) * reference)
    return [float(tc1), float(tc2), float(kvdd), float(kvdd2), float(kvcc)]


def fit_bias(figures, corner_temp, beta):
    """IC1 and IC2 against code, temperature and supply from the bias sweeps."""
    points = list(sweep_points(0, 0.0, 0.0, 0.0))
    missing = [f"{kind}_{point}" for point in points for kind in ("bias", "ie2") if f"{kind}_{point}" not in figures]
    if missing:
        raise MeasurementError(f"the bias sweeps gave no {', '.join(missing)}")
    ic1 = {point: figures[f"bias_{point}"] for point in points}
    ic2 = {point: figures[f"ie2_{point}"] * beta / (beta + 1) for point in points}
    law = ["TC1", "TC2", "KVDD", "KVDD2", "KVCC"]

    # IC1 binary in the code
    weights = [ic1[f"code_{1 << bit}"] / ic1["code_0"] - 1 for bit in range(4)]
    parameters = {"IC1_CODE0": ic1["code_0"], **{f"DAC_W{bit}": weights[bit] for bit in range(4)}}
    parameters.update(zip([f"{name}_IC1" for name in law], temperature_supply_law(ic1, corner_temp)))

    # IC2 quadratic in the iref_cb DAC's step, over the single-bit codes
    steps = np.array(weights)
    ratio = np.array([ic2[f"code_{1 << bit}"] for bit in range(4)]) / ic2["code_0"] - 1
    kdac, kdac2 = np.linalg.lstsq(np.column_stack([steps, steps ** 2]), ratio, rcond=None)[0]
    parameters.update({"IC2_CODE0": ic2["code_0"], "KDAC_IC2": float(kdac), "KDAC2_IC2": float(kdac2)})
    parameters.update(zip([f"{name}_IC2" for name in law], temperature_supply_law(ic2, corner_temp)))
    return parameters


# All parameters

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


def fit_all(folder, figures, elements):
    """Every model parameter from the block run's files and figures."""
    thermal = BOLTZMANN * (figures["block_temp"] + 273.15) / CHARGE
    ic1 = figures["block_ic1"]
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
    ic2 = figures["block_ie2"] * beta1 / (beta1 + 1)
    parameters.update(fit_ef(frequency, y_ef, ic2 / thermal, parameters))
    parameters.update(fit_bias(figures, figures["block_temp"], beta1))
    parameters.update({"BETA1": beta1, "BETA2": beta1})
    return parameters
