# Trim DAC step tests

import numpy as np
import pytest

from conftest import CASES, FILE_FAULTS, cli, cli_error, cli_figures, figures, write_wrdata
from etavolt import dac

CODES = np.arange(16.0)
ARGS = ["--output", "cb=i(vcb)", "--output", "ef=i(vef)"]
CASE = CASES / "dac_steps.txt"


def ramp(lsb=2.84e-6, start=85e-6):
    return start + lsb * CODES


def with_step(step, size, lsb=1e-6):
    """A ramp whose step into code step is size LSB instead of 1."""
    return lsb * (CODES + np.where(CODES >= step, size - 1, 0.0))


def write_sweep(path, cb, ef, codes=CODES):
    return write_wrdata(path, ["v-sweep", "i(vcb)", "i(vef)"], [codes, cb, ef], digits=10)


def test_ideal_ramp_gives_exactly_zero():
    values = dac.dac_figures({"cb": ramp()})
    assert values["cb_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["cb_lsb_ua"] == pytest.approx(2.84, rel=1e-9)
    assert values["cb_falling_steps"] == 0


def test_case_file_gives_its_known_step(capsys):
    # The ef column's step into code 8 is 1.5 nominal steps, so the mean step is 15.5/15 of
    # nominal and that step's error is 1.5 * 15 / 15.5 - 1 = 7 / 15.5 LSB.
    values = cli_figures(dac.main, [CASE, *ARGS], capsys)
    assert values["cb_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert values["ef_step_error_lsb"] == pytest.approx(7 / 15.5, rel=1e-9)
    assert values["ef_lsb_ua"] == pytest.approx(8.0 * 15.5 / 15, rel=1e-9)
    assert values["step_error_lsb"] == pytest.approx(7 / 15.5, rel=1e-9)


def test_short_step_reads_negative_error_as_its_size():
    # A step of half the nominal: the mean step is 14.5/15 of nominal, the error 0.5 * 15 / 14.5 - 1.
    errors, _ = dac.step_errors(with_step(8, 0.5))
    assert errors[7] == pytest.approx(0.5 * 15 / 14.5 - 1, rel=1e-9)
    values = dac.dac_figures({"cb": with_step(8, 0.5)})
    assert values["cb_step_error_lsb"] == pytest.approx(1 - 0.5 * 15 / 14.5, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.6, 0.2), (0.2, 1.6), (1.3, 0.4), (0.4, 1.3)])
def test_worst_step_in_either_order(first, second):
    current = with_step(4, first) + with_step(11, second) - with_step(0, 1)
    span = 13 + first + second
    expected = max(abs(first * 15 / span - 1), abs(second * 15 / span - 1))
    assert dac.dac_figures({"cb": current})["cb_step_error_lsb"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("order", [("cb", "ef"), ("ef", "cb")])
def test_worst_output_in_either_order(order):
    worse, better = order
    values = dac.dac_figures({worse: with_step(8, 1.4), better: with_step(8, 1.1)})
    assert values["step_error_lsb"] == values[f"{worse}_step_error_lsb"]
    assert values[f"{worse}_step_error_lsb"] > values[f"{better}_step_error_lsb"] > 0


def test_falling_step_is_counted_and_fails_the_bound():
    values = dac.dac_figures({"cb": with_step(8, -0.5)})
    assert values["cb_falling_steps"] == 1
    assert values["cb_step_error_lsb"] > 1


def test_falling_output_is_refused():
    assert "does not rise" in str(pytest.raises(dac.MeasurementError, dac.step_errors, -ramp()).value)


def test_swapped_columns_give_the_other_answer(capsys):
    values = cli_figures(dac.main, [CASE, "--output", "cb=i(vef)", "--output", "ef=i(vcb)"], capsys)
    assert values["cb_step_error_lsb"] == pytest.approx(7 / 15.5, rel=1e-9)
    assert values["ef_step_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_command_prints_every_figure():
    result = cli("dac", CASE, *ARGS)
    assert result.returncode == 0
    assert set(figures(result.stdout)) == {"cb_lsb_ua", "cb_step_error_lsb", "cb_falling_steps", "ef_lsb_ua",
                                           "ef_step_error_lsb", "ef_falling_steps", "step_error_lsb"}


def test_fifteen_codes_fail(tmp_path):
    path = write_sweep(tmp_path / "short.txt", ramp()[:15], ramp()[:15], CODES[:15])
    assert "not codes 0 to 15" in cli_error(dac.main, [path, *ARGS])


def test_codes_out_of_order_fail(tmp_path):
    path = write_sweep(tmp_path / "order.txt", ramp(), ramp(), CODES[::-1])
    assert "not codes 0 to 15" in cli_error(dac.main, [path, *ARGS])


def test_missing_column_fails():
    assert "no column" in cli_error(dac.main, [CASE, "--output", "cb=i(vxx)"])


def test_garbled_output_option_fails():
    assert "NAME=COLUMN" in cli_error(dac.main, [CASE, "--output", "i(vcb)"])


def test_no_output_option_fails():
    result = cli("dac", CASE)
    assert result.returncode != 0


@pytest.mark.parametrize("fault", FILE_FAULTS)
def test_file_faults(file_faults, fault):
    path = file_faults(CASE)[fault]
    print(f"{fault}: {cli_error(dac.main, [path, *ARGS])}")
