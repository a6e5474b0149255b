# Fit tests for the model bench

import numpy as np
import pytest

from conftest import CASES, FILE_FAULTS
from etavolt import model_decks, model_fit
from etavolt.cli import MeasurementError

FREQUENCY = np.linspace(20e9, 40e9, 21)
OMEGA = 2 * np.pi * FREQUENCY
THERMAL = model_fit.BOLTZMANN * 300.15 / model_fit.CHARGE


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
    found = model_fit.fit_cb(FREQUENCY, cb_matrix(CB, gm1), gm1, CB)
    for name, value in found.items():
        assert value == pytest.approx(CB[name], rel=1e-6), name


def test_cb_fit_follows_a_doubled_tank_capacitance():
    gm1 = 513e-6 / THERMAL
    found = model_fit.fit_cb(FREQUENCY, cb_matrix({**CB, "C_TANK": 90e-15}, gm1), gm1, CB)
    assert found["C_TANK"] == pytest.approx(90e-15, rel=1e-6)


def test_cb_fit_refuses_an_inverted_transfer():
    gm1 = 513e-6 / THERMAL
    y = cb_matrix(CB, gm1)
    y[:, 2, 1] = -y[:, 2, 1]
    with pytest.raises(MeasurementError, match="transfer"):
        model_fit.fit_cb(FREQUENCY, y, gm1, CB)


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
    found = model_fit.fit_ef(FREQUENCY, ef_matrix(EF), gm2, EF)
    for name in ("R_SB2", "G_B2", "C_B2", "G_PI2", "C_PI2", "G_E2", "C_E2", "C_OUT", "C_RFOUT"):
        assert found[name] == pytest.approx(EF[name], rel=1e-6, abs=1e-12), name
    assert 1 / (found["R_DEG2"] + 1 / gm2) == pytest.approx(EF["GM"], rel=1e-6)


def test_follower_fit_refuses_more_gain_than_its_current_gives():
    gm2 = 0.5 * EF["GM"]
    with pytest.raises(MeasurementError, match="effective gm"):
        model_fit.fit_ef(FREQUENCY, ef_matrix(EF), gm2, EF)


IC1_LAW = {"IC1_CODE0": 407e-6, "DAC_W0": 0.043, "DAC_W1": 0.086, "DAC_W2": 0.173, "DAC_W3": 0.349,
           "TC1_IC1": 3.6e-3, "TC2_IC1": 1.3e-7, "KVDD_IC1": 0.2, "KVDD2_IC1": -0.26, "KVCC_IC1": 0.014}
IC2_LAW = {"IC2_CODE0": 4.0e-3, "KDAC_IC2": 0.72, "KDAC2_IC2": -0.39, "TC1_IC2": 1.3e-3, "TC2_IC2": -8.8e-6,
           "KVDD_IC2": 1.2, "KVDD2_IC2": -6.0, "KVCC_IC2": 0.0}
BETA = 800.0


def law_current(law, suffix, code, shift, step, collector_step):
    """A current from the model's bias law, with the iref_cb DAC's weights for the code."""
    x = sum(IC1_LAW[f"DAC_W{bit}"] for bit in range(4) if code >> bit & 1)
    if suffix == "IC1":
        scale = law["IC1_CODE0"] * (1 + x)
    else:
        scale = law["IC2_CODE0"] * (1 + law["KDAC_IC2"] * x + law["KDAC2_IC2"] * x ** 2)
    return (scale * (1 + law[f"TC1_{suffix}"] * shift + law[f"TC2_{suffix}"] * shift ** 2)
            * (1 + law[f"KVDD_{suffix}"] * step + law[f"KVDD2_{suffix}"] * step ** 2
               + law[f"KVCC_{suffix}"] * collector_step))


def bias_figures(corner_temp, ic1_law=IC1_LAW, ic2_law=IC2_LAW):
    """Sweep figures as the block run prints them, IE2 from IC2 with a beta of BETA."""
    figures = {}
    for name, (code, vdd, vcc, temp) in model_decks.sweep_points(6, 1.2, 1.2, corner_temp).items():
        arguments = (code, temp - corner_temp, vdd - 1.2, vcc - 1.2)
        figures[f"bias_{name}"] = law_current(ic1_law, "IC1", *arguments)
        figures[f"ie2_{name}"] = law_current(ic2_law, "IC2", *arguments) * (BETA + 1) / BETA
    return figures


@pytest.mark.parametrize("corner_temp", [27.0, -20.0, 85.0])
def test_bias_fit_recovers_both_laws(corner_temp):
    found = model_fit.fit_bias(bias_figures(corner_temp), corner_temp, BETA)
    assert set(found) == set(IC1_LAW) | set(IC2_LAW)
    for name, value in {**IC1_LAW, **IC2_LAW}.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_ic2_law_is_its_own():
    # IC2 at a tenth of the supply slope must not inherit IC1's
    ic2_law = {**IC2_LAW, "KVDD_IC2": 0.12, "KVDD2_IC2": 0.0}
    found = model_fit.fit_bias(bias_figures(27.0, ic2_law=ic2_law), 27.0, BETA)
    assert found["KVDD_IC2"] == pytest.approx(0.12, rel=1e-6)
    assert found["KVDD_IC1"] == pytest.approx(0.2, rel=1e-6)


def test_ic2_comes_from_the_emitter_current():
    found = model_fit.fit_bias(bias_figures(27.0), 27.0, 2 * BETA)
    assert found["IC2_CODE0"] == pytest.approx(4.0e-3 * (BETA + 1) / BETA * 2 * BETA / (2 * BETA + 1), rel=1e-9)


def test_bias_fit_without_a_sweep_point_fails():
    figures = bias_figures(27.0)
    del figures["ie2_vdd_down120"]
    with pytest.raises(MeasurementError, match="ie2_vdd_down120"):
        model_fit.fit_bias(figures, 27.0, BETA)


def test_series_resistor_gives_its_y_matrix():
    # S of a 50 ohm series resistor between 50 ohm ports
    s = np.array([[[1 / 3, 2 / 3], [2 / 3, 1 / 3]]])
    y = model_fit.s_to_y(s)[0]
    assert y == pytest.approx(np.array([[0.02, -0.02], [-0.02, 0.02]]))


# Readers

def test_passives_from_their_currents():
    values = model_fit.read_passives(CASES / "model_passives.txt")
    assert values["R_E1"] == pytest.approx(106.08, rel=1e-3)
    assert values["C_F1"] == pytest.approx(1.004e-12, rel=1e-3)
    assert values["C_IN"] == pytest.approx(0.4889e-12, rel=1e-3)
    assert values["R_O"] == pytest.approx(2.4997, rel=1e-3)


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_broken_passives_file_fails(file_faults, fault):
    path = file_faults(CASES / "model_passives.txt")[fault]
    with pytest.raises(MeasurementError):
        model_fit.read_passives(path)


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "swapped.txt"
    lines = (CASES / "model_passives.txt").read_text().splitlines()
    lines[0] = lines[0].replace("i(vp_r_e1)", "i(vp_r_xx)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="columns"):
        model_fit.read_passives(path)
