# Tests of the real-number model in Icarus and of its parameter files

import math
import subprocess

import numpy as np
import pytest

from conftest import CASES, FILE_FAULTS, ROOT
from etavolt import model_fit, model_run
from etavolt.cli import MeasurementError

BOLTZMANN = model_fit.BOLTZMANN
CHARGE = model_fit.CHARGE


# Python copy of the model's network, to check the SystemVerilog solver

def admittance_matrix(p, frequency, icc, ic2):
    omega = 2 * math.pi * frequency
    thermal = BOLTZMANN * (p["TEMP_FIT"] + 273.15) / CHARGE
    gm1 = icc / thermal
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


def reference_s(p, frequency, icc, ic2):
    z = np.linalg.inv(admittance_matrix(p, frequency, icc, ic2))
    return 2 * z[8, 0] / 50, 2 * z[0, 0] / 50 - 1, 2 * z[8, 8] / 50 - 1


def reference_nf(p, frequency, icc, ic2, celsius):
    """Noise figure from the same sources as the model, by full solves of the network."""
    omega = 2 * math.pi * frequency
    kelvin = celsius + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    gm1 = icc / thermal
    z = np.linalg.inv(admittance_matrix(p, frequency, icc, ic2))[8]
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


def reference_pout_dbm(p, frequency, icc, ic2, celsius, pin_dbm):
    """Output power with both stages' currents clipped at zero."""
    omega = 2 * math.pi * frequency
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    source = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    current = np.zeros(9, dtype=complex)
    current[0] = source / 50
    v = np.linalg.solve(admittance_matrix(p, frequency, icc, ic2), current)
    emitter = abs((p["K_E1"] * icc / thermal + 1j * omega * p["C_E1"]) * v[2])
    gain1 = clip_gain(emitter, icc)
    gain2 = clip_gain(abs(v[5] - v[6]) / p["R_O"] * gain1, ic2)
    return 10 * math.log10(abs(v[8] * gain1 * gain2) ** 2 / 100 / 1e-3)


def dac_step(p, code):
    return sum(p[f"DAC_W{bit}"] for bit in range(4) if code >> bit & 1)


def dac_icc(p, code):
    return p["IC1_CODE0"] * (1 + dac_step(p, code))


def law_ic2(p, code, vdd, vcc, celsius):
    """IC2 from the model's follower law, written out again."""
    x = dac_step(p, code)
    shift, step = celsius - p["TEMP_FIT"], vdd - p["VDD_FIT"]
    return (p["IC2_CODE0"] * (1 + p["KDAC_IC2"] * x + p["KDAC2_IC2"] * x ** 2)
            * (1 + p["TC1_IC2"] * shift + p["TC2_IC2"] * shift ** 2)
            * (1 + p["KVDD_IC2"] * step + p["KVDD2_IC2"] * step ** 2 + p["KVCC_IC2"] * (vcc - p["VCC_FIT"])))


@pytest.fixture(scope="module")
def fitted():
    return model_run.read_parameters(ROOT / "model" / "etavolt_lna_tt.svh")


def test_parameter_file_round_trip(tmp_path, fitted):
    path = tmp_path / "etavolt_lna_tt.svh"
    path.write_text(model_run.parameter_text(fitted, "tt"))
    assert path.read_text().startswith("// Generated by the model bench")
    assert model_run.read_parameters(path) == pytest.approx(fitted, rel=1e-8)


def test_parameter_file_with_a_missing_parameter_fails(tmp_path, fitted):
    path = tmp_path / "etavolt_lna_tt.svh"
    path.write_text("\n".join(line for line in model_run.parameter_text(fitted, "tt").splitlines()
                              if "C_TANK" not in line) + "\n")
    with pytest.raises(MeasurementError, match="C_TANK"):
        model_run.read_parameters(path)
    with pytest.raises(MeasurementError, match="C_TANK"):
        model_run.parameter_text({name: value for name, value in fitted.items() if name != "C_TANK"}, "tt")



# The SystemVerilog model in Icarus

def test_model_matches_its_equations(tmp_path, fitted):
    code = int(fitted["CODE_FIT"])
    frequencies = [20e9, 26e9, 28e9, 30e9, 40e9]
    points = [(code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], f, -60.0) for f in frequencies]
    rows = model_run.run_model(tmp_path, model_run.defparam_text(fitted), points)
    for frequency, row in zip(frequencies, rows):
        s21, s11, s22 = reference_s(fitted, frequency, row["icc"], row["ic2"])
        assert complex(row["s21_re"], row["s21_im"]) == pytest.approx(s21, rel=1e-6), frequency
        assert complex(row["s11_re"], row["s11_im"]) == pytest.approx(s11, rel=1e-6, abs=1e-9), frequency
        assert complex(row["s22_re"], row["s22_im"]) == pytest.approx(s22, rel=1e-6, abs=1e-9), frequency
        assert row["s21_db"] == pytest.approx(20 * math.log10(abs(s21)), abs=1e-6)
        nf = reference_nf(fitted, frequency, row["icc"], row["ic2"], row["temp_c"])
        assert row["nf_db"] == pytest.approx(nf, abs=1e-6)


# Listed miss: the model reads 3.59 dB against the noise bench's 3.98 dB.
@pytest.mark.xfail(strict=True, reason="the model's NF is 0.39 dB optimistic at tt, "
                   "beyond the 0.3 dB allowed; it is on the pending list")
def test_model_noise_figure_at_the_transistors_value(tmp_path, fitted):
    # The noise bench gives 3.98 dB at tt on the extracted core. RB1 is not fitted, so allow 0.3 dB.
    code = int(fitted["CODE_FIT"])
    point = (code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], 28e9, -60.0)
    row = model_run.run_model(tmp_path, model_run.defparam_text(fitted), [point])[0]
    assert row["nf_db"] == pytest.approx(3.98, abs=0.3)


def test_model_current_follows_code_skew_and_temperature(tmp_path, fitted):
    vdd, vcc, temp = fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"]
    points = [(code, vdd, vcc, temp, 28e9, -60.0) for code in (0, 1, 2, 4, 8, 15)]
    points.append((0, vdd, vcc, temp + 10, 28e9, -60.0))
    (tmp_path / "plain").mkdir()
    rows = model_run.run_model(tmp_path / "plain", model_run.defparam_text(fitted), points)
    for code, row in zip((0, 1, 2, 4, 8, 15), rows):
        assert row["icc"] == pytest.approx(dac_icc(fitted, code), rel=1e-9), code
    warm = fitted["IC1_CODE0"] * (1 + 10 * fitted["TC1_IC1"] + 100 * fitted["TC2_IC1"])
    assert rows[-1]["icc"] == pytest.approx(warm, rel=1e-9)

    # a die 5% high in IC1 carries it through every code
    (tmp_path / "skewed").mkdir()
    skewed = model_run.run_model(tmp_path / "skewed", model_run.defparam_text({**fitted, "IC1_SKEW": 0.05}),
                                 points[:1])
    assert skewed[0]["icc"] == pytest.approx(1.05 * rows[0]["icc"], rel=1e-9)
    assert skewed[0]["ic2"] == pytest.approx(rows[0]["ic2"], rel=1e-12)


def test_follower_current_has_its_own_law(tmp_path, fitted):
    vdd, vcc, temp = fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"]
    points = [(code, vdd, vcc, temp, 28e9, -60.0) for code in (0, 6, 15)]
    points += [(6, vdd + step, vcc, temp, 28e9, -60.0) for step in (-0.12, 0.12)]
    points += [(6, vdd, vcc, temp + shift, 28e9, -60.0) for shift in (-47.0, 58.0)]
    rows = model_run.run_model(tmp_path, model_run.defparam_text(fitted), points)
    for point, row in zip(points, rows):
        assert row["ic2"] == pytest.approx(law_ic2(fitted, point[0], point[1], point[2], point[3]), rel=1e-8), point

    # at the low supply IC2 falls by its own slope, far more than IC1
    # The fitted design's IC2 falls 12.7% at 1.08 V where IC1 falls 2.9%.
    nominal, low = rows[1], rows[3]
    assert low["ic2"] / nominal["ic2"] < low["icc"] / nominal["icc"] - 0.05


def test_clipping_gain_known_answers():
    assert clip_gain(0.5, 1.0) == 1.0
    # a current that swings to twice its bias keeps 0.5 + (pi/6 + sqrt(3)/4)/pi of its fundamental
    assert clip_gain(2.0, 1.0) == pytest.approx(0.5 + (math.pi / 6 + math.sqrt(3) / 4) / math.pi)
    assert clip_gain(1e9, 1.0) == pytest.approx(0.5, abs=1e-6)


def test_model_compresses_at_large_input(tmp_path, fitted):
    code = int(fitted["CODE_FIT"])
    base = (code, fitted["VDD_FIT"], fitted["VCC_FIT"], fitted["TEMP_FIT"], 28e9)
    levels = [-60.0, -22.0, -18.0, -10.0, -5.0]
    rows = model_run.run_model(tmp_path, model_run.defparam_text(fitted), [base + (level,) for level in levels])
    small, large = rows[0], rows[-1]
    assert small["pout_dbm"] - small["pin_dbm"] == pytest.approx(small["s21_db"], abs=1e-3)
    assert large["pout_dbm"] - large["pin_dbm"] < large["s21_db"] - 3
    for level, row in zip(levels, rows):
        assert row["pout_dbm"] == pytest.approx(
            reference_pout_dbm(fitted, 28e9, row["icc"], row["ic2"], row["temp_c"], level), abs=1e-6), level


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
        model_run.run_model(tmp_path, model_run.defparam_text(fitted), [(6, 1.2, 1.2, 27.0, 28e9)])


def test_model_results_are_read():
    rows = model_run.read_results(CASES / "model_results.txt", 17)
    assert rows[0]["code"] == 6
    assert rows[0]["freq_hz"] == 28e9


def test_model_results_with_fewer_rows_fail():
    with pytest.raises(MeasurementError, match="16 points"):
        model_run.read_results(CASES / "model_results.txt", 16)


def test_model_results_with_a_renamed_column_fail(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text((CASES / "model_results.txt").read_text().replace("s21_re", "s21_real", 1))
    with pytest.raises(MeasurementError, match="columns"):
        model_run.read_results(path, 17)


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_broken_model_results_fail(file_faults, fault):
    path = file_faults(CASES / "model_results.txt")[fault]
    with pytest.raises(MeasurementError):
        model_run.read_results(path, 17)
