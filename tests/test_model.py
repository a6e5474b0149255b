# Model bench tests

import math

import pytest

from conftest import CASES, cli_error
from etavolt import model
from etavolt.cli import MeasurementError


# S21 comparison

def test_s21_error_is_model_minus_transistors_in_db():
    assert model.s21_error_db(2.0, 1.0) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model.s21_error_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_s21_error_ignores_phase():
    assert model.s21_error_db(2j, -1.0) == pytest.approx(6.0206, abs=1e-4)


def test_s21_error_of_zero_fails():
    with pytest.raises(MeasurementError, match="zero"):
        model.s21_error_db(0.0, 1.0)


# Run logs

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


def test_bias_point_in_the_zero_state_fails():
    figures = {name: 500e-6 for name in model.bias_names()}
    figures["block_ic1"] = 513e-6
    model.check_bias(figures)
    figures["bias_temp_0"] = 1e-9
    with pytest.raises(MeasurementError, match="bias_temp_0"):
        model.check_bias(figures)
    figures["bias_temp_0"] = 500e-6
    figures["bias_vdd_down120"] = 1.2e-3
    with pytest.raises(MeasurementError, match="bias_vdd_down120"):
        model.check_bias(figures)


# Bench

def test_bench_without_its_run_options_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert "no --dir" in cli_error(model.main, [])


def test_worst_current_error_in_either_order():
    assert model.worst_error_pct([(1.02, 1.0), (0.97, 1.0)]) == pytest.approx(3.0)
    assert model.worst_error_pct([(0.97, 1.0), (1.02, 1.0)]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        model.worst_error_pct([])


def test_fit_supply_out_of_range_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.08\n.param vcc=1.08\n")
    arguments = ["--dir", str(tmp_path), "--header", str(header), "--netlist", str(header)]
    assert "--fit-supply" in cli_error(model.main, [*arguments, "--fit-supply", "12"])
