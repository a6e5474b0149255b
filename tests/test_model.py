# Real-number model fit and comparison tests

import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, FILE_FAULTS, ROOT, cli_error
from etavolt import model, model_records
from etavolt.cli import MeasurementError

FREQUENCY = np.linspace(20e9, 40e9, 21)
OMEGA = 2 * np.pi * FREQUENCY
THERMAL = model.BOLTZMANN * 300.15 / model.CHARGE
BOLTZMANN = model.BOLTZMANN
CHARGE = model.CHARGE


# Python copy of the model's network, to check the SystemVerilog solver

def admittance_matrix(p, frequency, icc):
    omega = 2 * math.pi * frequency
    thermal = BOLTZMANN * (p["TEMP_FIT"] + 273.15) / CHARGE
    gm1 = icc / thermal
    ic2 = p["IC2_FIT"] * icc / p["IC1_RF"]
    gm2 = ic2 / (thermal + p["R_DEG2"] * ic2)
    y = np.zeros((9, 9), dtype=complex)
    pin, rfin, emit1, tank, b2, e2, emit, rfout, pout = range(9)

    def shunt(node, value):
        y[node, node] += value

    def series(a, b, value):
        y[a, a] += value
        y[b, b] += value
        y[a, b] -= value
        y[b, a] -= value

    shunt(pin, 1 / 50)
    shunt(pout, 1 / 50)
    series(pin, rfin, 1 / (1j * omega * p["L_BUMP"]))
    shunt(rfin, 1j * omega * (p["C_PAD"] + p["C_RFIN"]))
    series(rfin, emit1, 1j * omega * p["C_DC"])
    foot1 = p["R_E1"] / (1 + 1j * omega * p["R_E1"] * p["C_F1"])
    shunt(emit1, 1 / (p["R_LE1"] + 1j * omega * p["L_E1"] + foot1))
    shunt(emit1, p["K_E1"] * gm1 + 1j * omega * p["C_E1"])
    y[tank, emit1] += -gm1 * p["A0_1"] / (1 + 1j * frequency / p["F_A1"])
    y[emit1, tank] += p["G_EC1"] + 1j * omega * p["C_EC1"]
    shunt(tank, 1 / (p["R_LC1"] + 1j * omega * p["L_C1"]))
    shunt(tank, p["G_C1"] + 1j * omega * p["C_TANK"])
    series(tank, b2, 1 / (p["R_SB2"] + 1 / (1j * omega * p["C_IN"])))
    shunt(b2, p["G_B2"] + 1j * omega * p["C_B2"])
    series(b2, e2, p["G_PI2"] + 1j * omega * p["C_PI2"])
    y[e2, b2] -= gm2
    y[e2, e2] += gm2
    shunt(e2, p["G_E2"] + 1j * omega * p["C_E2"])
    series(e2, emit, 1 / p["R_O"])
    foot2 = p["R_E2"] / (1 + 1j * omega * p["R_E2"] * p["C_F2"])
    shunt(emit, 1 / (p["R_LE2"] + 1j * omega * p["L_E2"] + foot2))
    series(emit, rfout, 1j * omega * p["C_OUT"])
    shunt(rfout, 1j * omega * (p["C_PAD"] + p["C_RFOUT"]))
    series(rfout, pout, 1 / (1j * omega * p["L_BUMP"]))
    return y


def reference_s(p, frequency, icc):
    z = np.linalg.inv(admittance_matrix(p, frequency, icc))
    return 2 * z[8, 0] / 50, 2 * z[0, 0] / 50 - 1, 2 * z[8, 8] / 50 - 1


def reference_nf(p, frequency, icc, celsius):
    """Noise figure from the same sources as the model, by full solves of the network."""
    omega = 2 * math.pi * frequency
    kelvin = celsius + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    ic2 = p["IC2_FIT"] * icc / p["IC1_RF"]
    gm1 = icc / thermal
    z = np.linalg.inv(admittance_matrix(p, frequency, icc))[8]
    pin, emit1, tank, b2, e2, emit = 0, 2, 3, 4, 5, 6
    foot1 = p["R_E1"] / (1 + 1j * omega * p["R_E1"] * p["C_F1"])
    foot2 = p["R_E2"] / (1 + 1j * omega * p["R_E2"] * p["C_F2"])
    z_le1 = p["R_LE1"] + 1j * omega * p["L_E1"] + foot1
    z_lc1 = p["R_LC1"] + 1j * omega * p["L_C1"]
    z_le2 = p["R_LE2"] + 1j * omega * p["L_E2"] + foot2
    z_series = p["R_SB2"] + 1 / (1j * omega * p["C_IN"])
    transfer = -gm1 * p["A0_1"] / (1 + 1j * frequency / p["F_A1"])
    y_e1 = p["K_E1"] * gm1 + 1j * omega * p["C_E1"]
    four_kt = 4 * BOLTZMANN * kelvin
    source = 4 * BOLTZMANN * 290 / 50 * abs(z[pin]) ** 2
    terms = [
        2 * CHARGE * icc * abs(z[emit1] - z[tank]) ** 2,
        2 * CHARGE * icc / p["BETA1"] * abs(z[emit1]) ** 2,
        four_kt * p["RB1"] * abs(y_e1 * z[emit1] + transfer * z[tank]) ** 2,
        four_kt * p["R_LE1"] * abs(z[emit1] / z_le1) ** 2,
        four_kt * p["R_LC1"] * abs(z[tank] / z_lc1) ** 2,
        four_kt * p["R_LE2"] * abs(z[emit] / z_le2) ** 2,
        four_kt * p["R_SB2"] * abs((z[b2] - z[tank]) / z_series) ** 2,
        2 * CHARGE * ic2 * abs(z[e2]) ** 2,
        2 * CHARGE * ic2 / p["BETA2"] * abs(z[b2]) ** 2,
        four_kt / p["R_O"] * abs(z[emit] - z[e2]) ** 2,
    ]
    return 10 * math.log10((source + sum(terms)) / source)


def clip_gain(amplitude, bias):
    if amplitude <= bias:
        return 1.0
    ratio = bias / amplitude
    return 0.5 + (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2)) / math.pi


def reference_pout_dbm(p, frequency, icc, celsius, pin_dbm):
    """Output power with both stages' currents clipped at zero."""
    omega = 2 * math.pi * frequency
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    ic2 = p["IC2_FIT"] * icc / p["IC1_RF"]
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    current = np.zeros(9, dtype=complex)
    current[0] = source / 50
    v = np.linalg.solve(admittance_matrix(p, frequency, icc), current)
    emitter = abs((p["K_E1"] * icc / thermal + 1j * omega * p["C_E1"]) * v[2])
    gain1 = clip_gain(emitter, icc)
    gain2 = clip_gain(abs(v[5] - v[6]) / p["R_O"] * gain1, ic2)
    return 10 * math.log10(abs(v[8] * gain1 * gain2) ** 2 / 100 / 1e-3)


def dac_icc(p, code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return p["IC1_CODE0"] * (1 + sum(p[f"DAC_W{bit}"] * bits[bit] for bit in range(4)))


@pytest.fixture(scope="module")
def fitted():
    return model.read_parameters(ROOT / "model" / "etavolt_lna_tt.svh")


# S21 comparison

def test_s21_error_is_model_minus_transistors_in_db():
    assert model.s21_error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.s21_error_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_s21_error_ignores_phase():
    assert model.s21_error_db(2j, -1.0) == pytest.approx(6.0206, abs=1e-4)


def test_s21_error_of_zero_fails():
    with pytest.raises(MeasurementError, match="zero"):
        model.s21_error_db(0.0, 1.0)


# Extracted capacitance

@pytest.fixture(scope="module")
def owners():
    schematics = {stage: (ROOT / "design" / f"{stage}.sp").read_text() for stage in model.STAGES}
    return model.stage_owners((ROOT / "design" / "lna_core.sp").read_text(), schematics)


def test_core_nodes_map_to_the_stages(owners):
    assert owners["tank"] == {"cb_stage": "tank", "ef_stage": "tank"}
    assert owners["iref_cb"] == {"cb_stage": "iref"}
    assert owners["xcb_base"] == {"cb_stage": "base"}
    assert owners["xef_b2_in"] == {"ef_stage": "b2_in"}
    assert "vss" not in owners and "emitter_" not in owners


def test_capacitors_go_to_their_stage(owners):
    core = model.read_subcircuit((CASES / "model_core.spice").read_text(), "lna_core")
    stages = model.assign_capacitors(model.extracted_capacitors(core), owners)
    assert sorted(stages["cb_stage"]) == sorted([
        ("tank", "vss", 1.0e-14), ("emit1", "base", 3.0e-15), ("emit1", "vss", 5.0e-16), ("iref", "tank", 4.0e-15),
        ("iref", "vss", 5.0e-16)])
    assert sorted(stages["ef_stage"]) == sorted([
        ("tank", "b2_in", 2.0e-15), ("emit", "rfout", 8.0e-15), ("e2", "emit", 1.4e-14), ("b2", "vss", 7e-15),
        ("iref", "vss", 5.0e-16)])
    assert model.node_capacitance(stages["cb_stage"], "emit1") == pytest.approx(3.5e-15)


def test_core_with_an_unknown_stage_fails():
    core = ".subckt lna_core a b vss\nxq a b vss mystery_stage\n.ends lna_core\n"
    with pytest.raises(MeasurementError, match="mystery_stage"):
        model.stage_owners(core, {})


def test_stage_copy_carries_the_capacitors():
    schematic = (ROOT / "design" / "cb_stage.sp").read_text()
    text = model.stage_with_capacitors(schematic, "cb_stage", "cb_stage_extracted", [("tank", "vss", 1e-14)])
    lines = text.splitlines()
    assert lines[0] == ".subckt cb_stage_extracted rfin emit1 efoot tank iref vss"
    assert "cx0 tank vss 1e-14" in lines
    assert lines[-1] == ".ends cb_stage_extracted"


def test_core_without_capacitors_fails():
    core = [".subckt lna_core a b", "X1 a b cap_cmim l=1u w=1u", ".ends lna_core"]
    with pytest.raises(MeasurementError, match="no capacitors"):
        model.extracted_capacitors(core)


def test_garbled_capacitor_line_fails():
    core = [".subckt lna_core a b", "Cw0 a b", ".ends lna_core"]
    with pytest.raises(MeasurementError, match="unexpected capacitor line"):
        model.extracted_capacitors(core)


def test_missing_core_fails():
    with pytest.raises(MeasurementError, match="no complete subcircuit lna_core"):
        model.read_subcircuit("* nothing here\n", "lna_core")


def test_spice_numbers():
    assert model.parse_value("0.4145n") == pytest.approx(0.4145e-9)
    assert model.parse_value("40f") == pytest.approx(40e-15)
    assert model.parse_value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(MeasurementError):
        model.parse_value("n0.5")


# Fits

def cb_matrix(p, gm1):
    y = np.zeros((len(FREQUENCY), 3, 3), dtype=complex)
    foot = p["R_E1"] / (1 + 1j * OMEGA * p["R_E1"] * p["C_F1"])
    y[:, 0, 0] = 1j * OMEGA * (p["C_DC"] + p["C_RFIN"])
    y[:, 0, 1] = y[:, 1, 0] = -1j * OMEGA * p["C_DC"]
    y[:, 1, 1] = (1j * OMEGA * p["C_DC"] + 1 / (1j * OMEGA * p["L_E1"] + p["R_LE1"] + foot)
                  + p["K_E1"] * gm1 + 1j * OMEGA * p["C_E1"])
    y[:, 2, 1] = -gm1 * p["A0_1"] / (1 + 1j * FREQUENCY / p["F_A1"])
    y[:, 1, 2] = p["G_EC1"] + 1j * OMEGA * p["C_EC1"]
    y[:, 2, 2] = 1 / (1j * OMEGA * p["L_C1"] + p["R_LC1"]) + p["G_C1"] + 1j * OMEGA * p["C_TANK"]
    return y


CB = {"C_DC": 0.22e-12, "C_RFIN": 2.4e-15, "L_E1": 0.5e-9, "R_LE1": 8.8, "R_E1": 106.0, "C_F1": 1e-12,
      "K_E1": 0.89, "C_E1": 36e-15, "A0_1": 0.87, "F_A1": 460e9, "G_EC1": -1.3e-4, "C_EC1": -3.8e-15,
      "L_C1": 0.4145e-9, "R_LC1": 7.29, "G_C1": 3.3e-4, "C_TANK": 45e-15}


def test_cb_fit_recovers_its_parameters():
    gm1 = 513e-6 / THERMAL
    found = model.fit_cb(FREQUENCY, cb_matrix(CB, gm1), gm1, CB)
    for name, value in found.items():
        assert value == pytest.approx(CB[name], rel=1e-6), name


def test_cb_fit_follows_a_doubled_tank_capacitance():
    gm1 = 513e-6 / THERMAL
    found = model.fit_cb(FREQUENCY, cb_matrix({**CB, "C_TANK": 90e-15}, gm1), gm1, CB)
    assert found["C_TANK"] == pytest.approx(90e-15, rel=1e-6)


def test_cb_fit_refuses_an_inverted_transfer():
    gm1 = 513e-6 / THERMAL
    y = cb_matrix(CB, gm1)
    y[:, 2, 1] = -y[:, 2, 1]
    with pytest.raises(MeasurementError, match="transfer"):
        model.fit_cb(FREQUENCY, y, gm1, CB)


EF = {"C_IN": 0.49e-12, "R_SB2": 33.5, "GM": 0.056, "G_B2": -2e-4, "C_B2": 26e-15, "G_PI2": 1e-4,
      "C_PI2": 22e-15, "G_E2": 3e-4, "C_E2": 70e-15, "R_O": 2.5, "L_E2": 0.9e-9, "R_LE2": 15.8, "R_E2": 5.0,
      "C_F2": 1e-12, "C_OUT": 2.45e-12, "C_RFOUT": 19e-15}


def ef_matrix(p):
    """Three-port (input, emit, rfout) of the follower, by eliminating b2 and e2."""
    matrices = []
    for omega in OMEGA:
        y = np.zeros((5, 5), dtype=complex)

        def series(a, b, value):
            y[a, a] += value
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

        series(0, 3, 1 / (p["R_SB2"] + 1 / (1j * omega * p["C_IN"])))
        y[3, 3] += p["G_B2"] + 1j * omega * p["C_B2"]
        series(3, 4, p["G_PI2"] + 1j * omega * p["C_PI2"])
        y[4, 3] -= p["GM"]
        y[4, 4] += p["GM"] + p["G_E2"] + 1j * omega * p["C_E2"]
        series(4, 1, 1 / p["R_O"])
        foot = p["R_E2"] / (1 + 1j * omega * p["R_E2"] * p["C_F2"])
        y[1, 1] += 1 / (1j * omega * p["L_E2"] + p["R_LE2"] + foot)
        series(1, 2, 1j * omega * p["C_OUT"])
        y[2, 2] += 1j * omega * p["C_RFOUT"]
        ports, inner = y[:3, :3], y[3:, 3:]
        matrices.append(ports - y[:3, 3:] @ np.linalg.inv(inner) @ y[3:, :3])
    return np.array(matrices)


def test_follower_fit_recovers_its_parameters():
    gm2 = 4.67e-3 / THERMAL
    found = model.fit_ef(FREQUENCY, ef_matrix(EF), gm2, EF)
    for name in ("R_SB2", "G_B2", "C_B2", "G_PI2", "C_PI2", "G_E2", "C_E2", "C_OUT", "C_RFOUT"):
        assert found[name] == pytest.approx(EF[name], rel=1e-6, abs=1e-12), name
    assert 1 / (found["R_DEG2"] + 1 / gm2) == pytest.approx(EF["GM"], rel=1e-6)


def test_follower_fit_refuses_more_gain_than_its_current_gives():
    gm2 = 0.5 * EF["GM"]
    with pytest.raises(MeasurementError, match="effective gm"):
        model.fit_ef(FREQUENCY, ef_matrix(EF), gm2, EF)


def bias_figures(code0, weights, tc1, tc2, kvdd, kvcc, corner_temp):
    figures = {}
    for code in model.SWEEP_CODES:
        figures[f"bias_code_{code}"] = code0 * (1 + sum(weights[bit] for bit in range(4) if code >> bit & 1))
    nominal = code0 * (1 + weights[1] + weights[2])
    for index, temp in enumerate(model.SWEEP_TEMPS):
        shift = temp - corner_temp
        figures[f"bias_temp_{index}"] = nominal * (1 + tc1 * shift + tc2 * shift ** 2)
    for supply, slope in (("vdd", kvdd), ("vcc", kvcc)):
        figures[f"bias_{supply}_up"] = nominal * (1 + slope * model.SUPPLY_STEP)
        figures[f"bias_{supply}_down"] = nominal * (1 - slope * model.SUPPLY_STEP)
    return figures


@pytest.mark.parametrize("corner_temp", [27.0, -20.0, 85.0])
def test_bias_fit_recovers_code_temperature_and_supply(corner_temp):
    weights = [0.043, 0.086, 0.173, 0.349]
    figures = bias_figures(407e-6, weights, 3.6e-3, 1.3e-7, 0.2, 0.014, corner_temp)
    found = model.fit_bias(figures, corner_temp)
    assert found["IC1_CODE0"] == pytest.approx(407e-6)
    for bit in range(4):
        assert found[f"DAC_W{bit}"] == pytest.approx(weights[bit], rel=1e-9)
    assert found["TC1_IC1"] == pytest.approx(3.6e-3, rel=1e-6)
    assert found["TC2_IC1"] == pytest.approx(1.3e-7, rel=1e-4)
    assert found["KVDD_IC1"] == pytest.approx(0.2, rel=1e-9)
    assert found["KVCC_IC1"] == pytest.approx(0.014, rel=1e-9)


def test_bias_point_in_the_zero_state_fails():
    figures = bias_figures(407e-6, [0.043, 0.086, 0.173, 0.349], 3.6e-3, 0, 0.2, 0.014, 27.0)
    figures["block_ic1"] = 513e-6
    model.check_bias(figures)
    figures["bias_temp_0"] = 1e-9
    with pytest.raises(MeasurementError, match="bias_temp_0"):
        model.check_bias(figures)


def test_series_resistor_gives_its_y_matrix():
    # S of a 50 ohm series resistor between 50 ohm ports
    s = np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]])
    y = model.s_to_y(s)[0]
    assert y == pytest.approx(np.array([[0.02, -0.02], [-0.02, 0.02]]))


# Readers

def test_passives_from_their_currents():
    values = model.read_passives(CASES / "model_passives.txt")
    assert values["R_E1"] == pytest.approx(106.08, rel=1e-3)
    assert values["C_F1"] == pytest.approx(1.004e-12, rel=1e-3)
    assert values["C_IN"] == pytest.approx(0.4889e-12, rel=1e-3)
    assert values["R_O"] == pytest.approx(2.4997, rel=1e-3)


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_broken_passives_file_fails(file_faults, fault):
    path = file_faults(CASES / "model_passives.txt")[fault]
    with pytest.raises(MeasurementError):
        model.read_passives(path)


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "swapped.txt"
    lines = (CASES / "model_passives.txt").read_text().splitlines()
    lines[0] = lines[0].replace("i(vp_r_e1)", "i(vp_r_xx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        model.read_passives(path)


def test_lna_log_gives_its_figures():
    figures = model.read_figures((CASES / "model_lna.log").read_text(), ("lna_", "code", "ic1_ua"))
    model.require(figures, ["lna_s21_re", "lna_s21_im", "code", "ic1_ua"], "LNA")
    assert figures["code"] == 6
    assert abs(complex(figures["lna_s21_re"], figures["lna_s21_im"])) == pytest.approx(6.4477, rel=1e-4)


def test_lna_log_without_s21_fails():
    text = "\n".join(line for line in (CASES / "model_lna.log").read_text().splitlines()
                     if not line.startswith("lna_s21_im"))
    figures = model.read_figures(text, ("lna_", "code", "ic1_ua"))
    with pytest.raises(MeasurementError, match="lna_s21_im"):
        model.require(figures, ["lna_s21_re", "lna_s21_im", "code", "ic1_ua"], "LNA")


def test_lna_log_with_an_error_fails():
    text = (CASES / "model_lna.log").read_text() + "Error: the trim search met the core's zero state in 4 trials\n"
    with pytest.raises(MeasurementError, match="zero state"):
        model.read_figures(text, ("lna_", "code"))


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        model.read_figures("lna_s21_re = 6.3x\n", ("lna_",))


def test_corner_name_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.temp 85\n.param vdd=1.08\n.param vcc=1.08\n")
    assert model.corner_name(header) == "slow_hot"
    assert model.corner_supplies(header) == (1.08, 1.08)
    header.write_text(".temp 85\n")
    with pytest.raises(MeasurementError, match="corner"):
        model.corner_name(header)
    with pytest.raises(MeasurementError, match="vdd"):
        model.corner_supplies(header)


def test_parameter_file_round_trip(tmp_path, fitted):
    path = tmp_path / "etavolt_lna_tt.svh"
    path.write_text(model.parameter_text(fitted, "tt"))
    assert path.read_text().startswith("// Generated by the model bench")
    assert model.read_parameters(path) == pytest.approx(fitted, rel=1e-8)


def test_parameter_file_with_a_missing_parameter_fails(tmp_path, fitted):
    path = tmp_path / "etavolt_lna_tt.svh"
    path.write_text("\n".join(line for line in model.parameter_text(fitted, "tt").splitlines()
                              if "C_TANK" not in line) + "\n")
    with pytest.raises(MeasurementError, match="C_TANK"):
        model.read_parameters(path)
    with pytest.raises(MeasurementError, match="C_TANK"):
        model.parameter_text({name: value for name, value in fitted.items() if name != "C_TANK"}, "tt")


def test_bench_without_its_run_options_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert "no --dir" in cli_error(model.main, [])


# The SystemVerilog model in Icarus

def test_model_matches_its_equations(tmp_path, fitted):
    code = int(fitted["CODE_FIT"])
    frequencies = [20e9, 26e9, 28e9, 30e9, 40e9]
    points = [(code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], f, -60.0) for f in frequencies]
    rows = model.run_model(tmp_path, model.defparam_text(fitted), points)
    for frequency, row in zip(frequencies, rows):
        s21, s11, s22 = reference_s(fitted, frequency, row["icc"])
        assert complex(row["s21_re"], row["s21_im"]) == pytest.approx(s21, rel=1e-6), frequency
        assert complex(row["s11_re"], row["s11_im"]) == pytest.approx(s11, rel=1e-6, abs=1e-9), frequency
        assert complex(row["s22_re"], row["s22_im"]) == pytest.approx(s22, rel=1e-6, abs=1e-9), frequency
        assert row["s21_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-6)
        assert row["nf_db"] == pytest.approx(reference_nf(fitted, frequency, row["icc"], row["temp_c"]), abs=1e-6)


def test_model_noise_figure_at_the_transistors_value(tmp_path, fitted):
    # The noise bench gives 4.49 dB at tt on the extracted core. RB1 is not fitted, so allow 0.3 dB.
    code = int(fitted["CODE_FIT"])
    point = (code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], 28e9, -60.0)
    row = model.run_model(tmp_path, model.defparam_text(fitted), [point])[0]
    assert row["nf_db"] == pytest.approx(4.49, abs=0.3)


def test_model_current_follows_code_skew_and_temperature(tmp_path, fitted):
    vdd, vcc, temp = fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"]
    points = [(code, vdd, vcc, temp, 28e9, -60.0) for code in (0, 1, 2, 4, 8, 15)]
    points.append((0, vdd, vcc, temp + 10, 28e9, -60.0))
    (tmp_path / "plain").mkdir()
    rows = model.run_model(tmp_path / "plain", model.defparam_text(fitted), points)
    for code, row in zip((0, 1, 2, 4, 8, 15), rows):
        assert row["icc"] == pytest.approx(dac_icc(fitted, code), rel=1e-9), code
    warm = fitted["IC1_CODE0"] * (1 + 10 * fitted["TC1_IC1"] + 100 * fitted["TC2_IC1"])
    assert rows[-1]["icc"] == pytest.approx(warm, rel=1e-9)

    # a die 5% high in IC1 carries it through every code
    (tmp_path / "skewed").mkdir()
    skewed = model.run_model(tmp_path / "skewed", model.defparam_text({**fitted, "IC1_SKEW": 0.05}), points[:1])
    assert skewed[0]["icc"] == pytest.approx(1.05 * rows[0]["icc"], rel=1e-9)


def test_clipping_gain_known_answers():
    assert clip_gain(0.5, 1.0) == 1.0
    # a current that swings to twice its bias keeps 0.5 + (pi/6 + sqrt(3)/4)/pi of its fundamental
    assert clip_gain(2.0, 1.0) == pytest.approx(0.5 + (math.pi / 6 + math.sqrt(3) / 4) / math.pi)
    assert clip_gain(1e9, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_model_compresses_at_large_input(tmp_path, fitted):
    code = int(fitted["CODE_FIT"])
    base = (code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], 28e9)
    levels = [-60.0, -22.0, -18.0, -10.0, -5.0]
    rows = model.run_model(tmp_path, model.defparam_text(fitted), [base + (level,) for level in levels])
    small, large = rows[0], rows[-1]
    assert small["pout_dbm"] - small["pin_dbm"] == pytest.approx(small["s21_db"], abs=1e-3)
    assert large["pout_dbm"] - large["pin_dbm"] < large["s21_db"] - 3
    for level, row in zip(levels, rows):
        assert row["pout_dbm"] == pytest.approx(
            reference_pout_dbm(fitted, 28e9, row["icc"], row["temp_c"], level), abs=1e-6), level


def test_model_gives_nan_for_an_unknown_trim_word(tmp_path):
    compiled = tmp_path / "unknown.vvp"
    subprocess.run(["iverilog", "-g2012", "-grelative-include", "-o", str(compiled),
                    str(ROOT / "model" / "etavolt_lna.sv"), str(CASES / "model_unknown_tb.sv")],
                   check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    print(output)
    assert "unknown icc=nan s21_db=nan" in output
    known = [line for line in output.splitlines() if line.startswith("known")]
    assert known and "nan" not in known[0]


def test_short_point_line_fails_in_the_driver(tmp_path, fitted):
    with pytest.raises(MeasurementError, match="5 of 6 numbers"):
        model.run_model(tmp_path, model.defparam_text(fitted), [(6, 1.2, 1.2, 27.0, 28e9)])


def test_model_results_are_read():
    rows = model.read_results(CASES / "model_results.txt", 15)
    assert rows[0]["code"] == 6
    assert rows[0]["freq_hz"] == 28e9


def test_model_results_with_fewer_rows_fail():
    with pytest.raises(MeasurementError, match="14 points"):
        model.read_results(CASES / "model_results.txt", 14)


def test_model_results_with_a_renamed_column_fail(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text((CASES / "model_results.txt").read_text().replace("s21_re", "s21_real", 1))
    with pytest.raises(MeasurementError, match="columns"):
        model.read_results(path, 15)


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_broken_model_results_fail(file_faults, fault):
    path = file_faults(CASES / "model_results.txt")[fault]
    with pytest.raises(MeasurementError):
        model.read_results(path, 15)


def test_worst_current_error_in_either_order():
    assert model.worst_error_pct([(1.02, 1.0), (0.97, 1.0)]) == pytest.approx(3.0)
    assert model.worst_error_pct([(0.97, 1.0), (1.02, 1.0)]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        model.worst_error_pct([])


# Records

def compression_rows(levels, knee):
    rows = []
    for level in levels:
        compression = max(0.0, (level - knee) * 0.5)
        rows.append({"pin_dbm": level, "pout_dbm": level + 16.0 - compression})
    return rows


def test_input_1db_known_answer():
    rows = compression_rows(np.arange(-50.0, 0.1, 0.5), -20.0)
    assert model_records.input_1db(rows) == pytest.approx(-18.0, abs=1e-9)


def test_input_1db_moves_with_the_knee():
    rows = compression_rows(np.arange(-50.0, 0.1, 0.5), -30.0)
    assert model_records.input_1db(rows) == pytest.approx(-28.0, abs=1e-9)


def test_input_1db_beyond_the_sweep_is_none():
    rows = compression_rows(np.arange(-50.0, -20.0, 0.5), -20.0)
    assert model_records.input_1db(rows) is None


def test_input_1db_of_a_single_power_fails():
    with pytest.raises(MeasurementError, match="two powers"):
        model_records.input_1db(compression_rows([-50.0], -20.0))


def test_corner_from_the_parameter_file_name():
    assert model_records.corner_of("build/x/etavolt_lna_slow_hot.svh") == "slow_hot"
    with pytest.raises(MeasurementError, match="etavolt_lna_CORNER"):
        model_records.corner_of("params.svh")


def test_records_are_written(tmp_path):
    model_records.main([str(tmp_path)])
    band = (tmp_path / "model_band_tt.csv").read_text().splitlines()
    assert band[0] == "freq_ghz,s21_db,s21_re,s21_im,s11_db,s22_db,nf_db"
    assert len(band) == 1 + len(model_records.FREQUENCY_HZ)
    codes = (tmp_path / "model_ic1_code_tt.csv").read_text().splitlines()
    currents = [float(line.split(",")[1]) for line in codes[1:]]
    assert len(currents) == 16 and all(b > a for a, b in zip(currents, currents[1:]))
    for name in ("compression", "ic1_temperature"):
        assert (tmp_path / f"model_{name}_tt.csv").is_file()
    assert (tmp_path / "model_sources.csv").read_text().startswith("corner,code,")
